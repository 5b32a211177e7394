* kickback: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg
* trim4..trim0). Needs the parameters vdd, fclk, cload, vcm, vod, rsrc and chold. Trim code 0; reference
* difference 0.
* Each input is driven from an ideal source through rsrc and held by chold to ground. In one continuous transient,
* after one cycle at +32 mV: the trip point by bisection (+-16 mV in 8 trials), then 5 cycles at +vod and 5 at -vod about it. For each of the
* first 4 cycles of each group, whose next cycle keeps the same input, the excursion of inp and of inn from its value
* 10 ps before the clock's rising 50 % point is read over the evaluation and the reset that follows it.
* Prints peak_mv (the largest excursion) and cycles. No figure unless every cycle decides the way of its overdrive.
.csparam kick_vod = {vod}
.control
setplot const
let t_max = cont_per / 100
let cycle_budget = 20
* Item 0 is a cycle at +32 mV, so that the first trial follows a decision rather than the operating point.
compose item_kind values 1 0 1 1 1 1 1 1 1 1 1 1 (-1)
compose item_cond values 0 0 0 0 0 0 0 0 0 0 0 0 0
let item_centre = vector(13) * 0
let item_centre[0] = 32e-3
let item_base = vector(13) * 0 + 1
let item_base[0] = -1
let item_base[1] = -1
let item_base2 = vector(13) * 0 - 1
let item_half = vector(13) * 0
let item_half[1] = 16e-3
let item_trials = vector(13) * 0
let item_trials[1] = 8
let item_dref = vector(13) * 0
let item_code = vector(13) * 0
let item_widen = vector(13) * 0
let j = 2
while j le 11
  let item_centre[j] = kick_vod * (1 - 2 * (j gt 6))
  let j = j + 1
end
.endc
.include continuous.inc
.param cont_rsrc={rsrc} cont_chold={chold}
.control
let peak = 0
let t_edge = 0
let t_end = 0
let want = 0
let vd_now = 0
let j = 2
if ok gt 0
  while j le 11
    let want = 1 - 2 * (j gt 6)
    if item_dec[j] ne want
      let vd_now = item_vd[j]
      echo "kickback: a cycle at vd $&vd_now V did not decide as its overdrive; no figure"
      let ok = 0
      break
    end
    if j ne 6 and j ne 11
      let t_edge = (item_cycle[j] + 0.5) * cont_per
      let t_end = t_edge + cont_per
      let t_edge = t_edge - 10e-12
      foreach node inp inn
        meas tran v_before find v($node) at=$&t_edge > /dev/null
        meas tran v_high max v($node) from=$&t_edge to=$&t_end > /dev/null
        meas tran v_low min v($node) from=$&t_edge to=$&t_end > /dev/null
        if v_high - v_before gt peak
          let peak = v_high - v_before
        end
        if v_before - v_low gt peak
          let peak = v_before - v_low
        end
      end
    end
    let j = j + 1
  end
end
if ok gt 0
  let peak_mv = 1000 * peak
  print peak_mv
end
.endc
