* kickback: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg
* trim4..trim0). Needs the parameters vdd, fclk, cload, vcm, vod, rsrc and chold. Reference difference 0.
* Each input is driven from an ideal source through rsrc and held by chold to ground. In one continuous transient,
* after one cycle at +32 mV, at each trim code in turn: the trip point, then 5 cycles at +vod and 5 at -vod about
* it. For each of the first 4 cycles of each group, whose next cycle keeps the same input, the excursion of inp
* and of inn from its value 10 ps before the clock's rising 50 % point is read over the evaluation and the reset
* that follows it.
* The codes are 0 alone, or those of the vector kick_code_list when a control block before the include sets the
* variable kick_codes. At code 0 the trip point is a bisection (+-16 mV in 8 trials); at another code it is a
* growing search from zero (first edge 4 mV, bracket 0.0625 mV, reach 160 mV), which first spends a cycle at the
* new code.
* Prints peak_mv (the largest excursion over every code) and cycles, and says each code's peak. No figure unless
* every cycle decides the way of its overdrive.
.csparam kick_vod = {vod}
.control
setplot const
let t_max = cont_per / 100
if $?kick_codes
  let n_codes = length(kick_code_list)
else
  let kick_code_list = vector(2) * 0
  let n_codes = 1
end

* Item 0 is a cycle at +32 mV, so that the first trial follows a decision rather than the operating point. Each
* code adds its search and its 10 cycles.
let n_plan = 2 + 11 * n_codes
let item_kind = vector(n_plan) * 0 + 1
let item_kind[n_plan - 1] = -1
let item_cond = vector(n_plan) * 0
let item_centre = vector(n_plan) * 0
let item_centre[0] = 32e-3
let item_base = vector(n_plan) * 0 - 1
let item_base2 = vector(n_plan) * 0 - 1
let item_half = vector(n_plan) * 0
let item_trials = vector(n_plan) * 0
let item_dref = vector(n_plan) * 0
let item_code = vector(n_plan) * 0
let item_code[0] = kick_code_list[0]
let item_widen = vector(n_plan) * 0
let cycle_budget = 1
let q = 0
let s = 0
let j = 0
while q lt n_codes
  let s = 1 + 11 * q
  let item_code[s] = kick_code_list[q]
  if kick_code_list[q] eq 0
    let item_kind[s] = 0
    let item_half[s] = 16e-3
    let item_trials[s] = 8
    let cycle_budget = cycle_budget + 19
  else
    let item_kind[s] = 6
    let item_half[s] = 4e-3
    let item_trials[s] = 6
    let item_widen[s] = 0.16
    let cycle_budget = cycle_budget + 30
  end
  let j = 1
  while j le 10
    let item_centre[s + j] = kick_vod * (1 - 2 * (j gt 5))
    let item_base[s + j] = s
    let item_code[s + j] = kick_code_list[q]
    let j = j + 1
  end
  let q = q + 1
end
.endc
.include continuous.inc
.param cont_rsrc={rsrc} cont_chold={chold}
.control
let peak = 0
let code_peak = 0
let code_now = 0
let code_peak_mv = 0
let t_edge = 0
let t_end = 0
let want = 0
let vd_now = 0
let q = 0
let s = 0
let j = 0
while q lt n_codes and ok gt 0
  let s = 1 + 11 * q
  let code_now = kick_code_list[q]
  let code_peak = 0
  let j = 1
  while j le 10
    let want = 1 - 2 * (j gt 5)
    if item_dec[s + j] ne want
      let vd_now = item_vd[s + j]
      echo "kickback: at code $&code_now a cycle at vd $&vd_now V did not decide as its overdrive; no figure"
      let ok = 0
      break
    end
    if j ne 5 and j ne 10
      let t_edge = (item_cycle[s + j] + 0.5) * cont_per
      let t_end = t_edge + cont_per
      let t_edge = t_edge - 10e-12
      foreach node inp inn
        meas tran v_before find v($node) at=$&t_edge > /dev/null
        meas tran v_high max v($node) from=$&t_edge to=$&t_end > /dev/null
        meas tran v_low min v($node) from=$&t_edge to=$&t_end > /dev/null
        if v_high - v_before gt code_peak
          let code_peak = v_high - v_before
        end
        if v_before - v_low gt code_peak
          let code_peak = v_before - v_low
        end
      end
    end
    let j = j + 1
  end
  if ok gt 0
    let code_peak_mv = 1000 * code_peak
    echo "kickback: code $&code_now peak $&code_peak_mv mV"
    if code_peak gt peak
      let peak = code_peak
    end
  end
  let q = q + 1
end
if ok gt 0
  let peak_mv = 1000 * peak
  print peak_mv
end
.endc
