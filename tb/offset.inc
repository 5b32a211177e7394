* offset: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm, and the trim curve (trim_curve_code, trim_curve_mv), which the deck
* includes before this body. Reference difference 0.
* The calibration of one sample in one continuous transient of three integrator loops (tb/continuous.inc), 13 cycles
* each: the loop at code 0 gives vos0; the loop at the full-scale code kfs of the needed sign (-31 when vos0 > 0,
* else +31), started where the curve's full-scale move puts it, gives vfs; the curve, scaled so that its move from 0
* to kfs equals vfs - vos0, gives the code whose move best cancels vos0, and the loop at that code gives the residual
* offset. So the curve's shape removes the DAC's systematic INL and the scale this sample's own gain.
* Prints vos_mv (the offset at code 0), code, residual_mv (the magnitude of the offset at that code) and cycles. A
* loop that did not converge ends the run without the figures that depend on it; a curve that is missing or
* garbled ends it before the first loop.
.control
setplot const
* A step of at most a 100th of the period: the trip point moved by 0.01 mV against an 800th (tt).
let t_max = cont_per / 100
let cycle_budget = 40
compose item_kind values 2 4 5 (-1)
compose item_cond values 0 0 0 0
compose item_centre values 0 0 0 0
compose item_base values (-1) 0 0 (-1)
compose item_base2 values (-1) (-1) 1 (-1)
compose item_half values 0 0 0 0
compose item_trials values 0 0 0 0
compose item_dref values 0 0 0 0
compose item_code values 0 0 0 0
compose item_widen values 0 0 0 0
.endc
.include continuous.inc
.control
* The offset at code 0 stands even when a later loop fails.
if item_cycle[0] ge 0
  let vos_mv = 1000 * item_trip[0]
  print vos_mv
end
if ok gt 0
  let code = item_used_code[2]
  let residual_mv = 1000 * abs(item_trip[2])
  print code
  print residual_mv
end
.endc
