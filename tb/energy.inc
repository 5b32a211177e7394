* energy: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload, vcm and vod. Reference difference 0.
* After one cycle at +32 mV, at codes 0, +31 and -31 in turn, in one continuous transient: the trip point by bisection (+-16 mV about zero in
* 8 trials at code 0, +-96 mV about the trip at code 0 in 11 trials at full scale), then 8 cycles alternating +vod
* and -vod about it. The energy of a decision is the charge drawn from vdd times vdd, plus the charge delivered into
* the clk pin while it flows inwards times vdd, as a clock driver on the same supply would draw it, over those 8
* cycles, divided by 8.
* Prints e0_fj, e_pos_fj, e_neg_fj (the three codes), e_fj (the worst) and cycles. No figure unless every one of the
* 8 decisions at every code goes the way of its overdrive.
.csparam en_vod = {vod}
.control
setplot const
let t_max = cont_per / 100
let cycle_budget = 60
* Item 0 is a cycle at +32 mV, so that the first trial follows a decision rather than the operating point.
let item_kind = vector(29) * 0 + 1
let item_kind[28] = -1
let item_cond = vector(29) * 0
let item_centre = vector(29) * 0
let item_centre[0] = 32e-3
let item_base = vector(29) * 0 - 1
let item_base2 = vector(29) * 0 - 1
let item_half = vector(29) * 0
let item_trials = vector(29) * 0
let item_dref = vector(29) * 0
let item_code = vector(29) * 0
let item_widen = vector(29) * 0
let group = 0
let j = 0
while group lt 3
  let first = 9 * group + 1
  let item_kind[first] = 0
  let item_half[first] = 16e-3 + 80e-3 * (group gt 0)
  let item_trials[first] = 8 + 3 * (group gt 0)
  let item_base[first] = 1 - 2 * (group eq 0)
  let item_code[first] = 31 * (group eq 1) - 31 * (group eq 2)
  let j = 1
  while j le 8
    let item_base[first + j] = first
    let item_code[first + j] = item_code[first]
    let item_centre[first + j] = en_vod * (1 - 2 * (j - 2 * floor(j / 2) eq 0))
    let j = j + 1
  end
  let group = group + 1
end
save i(vdd) i(vclk)
.endc
.include continuous.inc
.control
let energies = vector(3) * 0
let e_group = 0
let t_from = 0
let t_to = 0
let group = 0
let j = 0
let want = 0
let iclk_in = 0
let iclk_pos = 0
let code_now = 0
let vd_now = 0
if ok gt 0
  let iclk_in = -i(vclk)
  let iclk_pos = iclk_in * (iclk_in gt 0)
  while group lt 3
    let first = 9 * group + 1
    let j = 1
    while j le 8
      let want = 1 - 2 * (j - 2 * floor(j / 2) eq 0)
      if item_dec[first + j] ne want
        let code_now = item_code[first]
        let vd_now = item_vd[first + j]
        echo "energy: at code $&code_now a cycle at vd $&vd_now V did not decide as its overdrive; no figure"
        let ok = 0
        break
      end
      let j = j + 1
    end
    let t_from = item_cycle[first + 1] * cont_per
    let t_to = (item_cycle[first + 8] + 1) * cont_per
    meas tran q_vdd integ i(vdd) from=$&t_from to=$&t_to > /dev/null
    meas tran q_clk integ iclk_pos from=$&t_from to=$&t_to > /dev/null
    let e_group = 1e15 * cont_vdd * (-q_vdd + q_clk) / 8
    let energies[group] = e_group
    let group = group + 1
  end
end
if ok gt 0
  let e0_fj = energies[0]
  let e_pos_fj = energies[1]
  let e_neg_fj = energies[2]
  let e_fj = e0_fj
  if e_pos_fj gt e_fj
    let e_fj = e_pos_fj
  end
  if e_neg_fj gt e_fj
    let e_fj = e_neg_fj
  end
  print e0_fj
  print e_pos_fj
  print e_neg_fj
  print e_fj
end
.endc
