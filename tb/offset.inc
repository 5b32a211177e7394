* offset: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm, and offset_fs_move, the predicted move of the trip point from code
* 0 to full scale (V, positive). Reference difference 0.
* The calibration of one sample in one continuous transient of three integrator loops (tb/continuous.inc), 13 cycles
* each: the loop at code 0 gives vos0; the loop at the full-scale code kfs of the needed sign (-31 when vos0 > 0,
* else +31), started offset_fs_move from vos0 towards kfs, gives vfs; the loop at k = kfs vos0 / (vos0 - vfs),
* rounded and held within -31 and +31, gives the residual offset. The pick uses only this sample's two measured points.
* Prints vos_mv (the offset at code 0), code, residual_mv (the magnitude of the offset at that code) and cycles. A
* loop that did not converge ends the run without the figures that depend on it.
.csparam fs_move = {offset_fs_move}
.control
setplot const
* A step of at most a 100th of the period: the trip point moved by 0.01 mV against an 800th (tt).
let t_max = cont_per / 100
let cycle_budget = 40
compose item_kind values 2 4 5 (-1)
compose item_cond values 0 0 0 0
let item_centre = vector(4) * 0
let item_centre[1] = fs_move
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
