* offset_check: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg
* trim4..trim0). Needs the parameters vdd, fclk, cload and vcm. Trim code 0.
* Holds the offset bench's loop against a second measurement and its sense, in one continuous transient:
*   1. the loop, started at 0, at refp - refn = 0 (vos_mv);
*   2. a bisection whose trials follow a decision at +32 mV (+-16 mV in 8 trials), then one whose trials follow a
*      decision at -32 mV (+-2 mV about the first in 5 trials); their middle is bisect_mv;
*   3. the loop again, started at 0, at refp - refn = +5 mV, which must move the figure by +5 mV (vos_ref_mv).
* Prints vos_mv, bisect_mv, vos_ref_mv, loop_bisect_mv = |vos_mv - bisect_mv|, sense_err_mv =
* |vos_ref_mv - vos_mv - 5| and cycles. A run that fails a check prints none of the last two.
.control
setplot const
let t_max = cont_per / 100
let cycle_budget = 60
let dref_check = 5e-3
compose item_kind values 2 0 0 2 (-1)
compose item_cond values 0 1 (-1) 0 0
compose item_centre values 0 0 0 0 0
compose item_base values (-1) (-1) 1 (-1) (-1)
compose item_base2 values (-1) (-1) (-1) (-1) (-1)
compose item_half values 0 16e-3 2e-3 0 0
compose item_trials values 0 8 5 0 0
compose item_dref values 0 0 0 5e-3 0
compose item_code values 0 0 0 0 0
compose item_widen values 0 0 0 0 0
.endc
.include continuous.inc
.control
if ok gt 0
  let vos_mv = 1000 * item_trip[0]
  let bisect_mv = 500 * (item_trip[1] + item_trip[2])
  let vos_ref_mv = 1000 * item_trip[3]
  let loop_bisect_mv = abs(vos_mv - bisect_mv)
  let sense_err_mv = abs(vos_ref_mv - vos_mv - 1000 * dref_check)
  print vos_mv
  print bisect_mv
  print vos_ref_mv
  print loop_bisect_mv
  print sense_err_mv
end
.endc
