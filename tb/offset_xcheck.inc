* offset_xcheck: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg
* trim4..trim0). Needs the parameters vdd, fclk, cload and vcm. Trim code 0; reference difference 0.
* The integrator loop at code 0 (13 cycles), then, in the same transient, a slow ramp from 2 mV below the loop's
* figure to 2 mV above it at 0.1 mV a cycle (41 cycles), which must show both decisions. The ramp's trip point is
* the middle of its highest outn and its lowest outp decision.
* Prints vos_mv, ramp_mv, diff_mv (the magnitude of their difference) and cycles. A loop that did not converge or a
* ramp that did not show both decisions prints no diff_mv.
.control
setplot const
let t_max = cont_per / 100
let cycle_budget = 60
compose item_kind values 2 3 (-1)
compose item_cond values 0 0 0
compose item_centre values 0 0 0
compose item_base values (-1) 0 (-1)
compose item_base2 values (-1) (-1) (-1)
compose item_half values 0 2e-3 0
compose item_trials values 0 0 0
compose item_dref values 0 0 0
compose item_code values 0 0 0
compose item_widen values 0 0 0
.endc
.include continuous.inc
.control
if ok gt 0
  let vos_mv = 1000 * item_trip[0]
  let ramp_mv = 1000 * item_trip[1]
  let diff_mv = abs(ramp_mv - vos_mv)
  print vos_mv
  print ramp_mv
  print diff_mv
end
.endc
