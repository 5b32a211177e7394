* memory: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm. Trim code 0; reference difference 0.
* Finds the trip point after an outp decision and after an outn decision, in one continuous transient: each trial
* follows a cycle at +32 mV (or -32 mV) about the window's middle. The first search covers +-16 mV in 8 trials; the
* second, +-2 mV about the first's trip point in 5 trials. Each trip point is the middle of a final bracket of at
* most 0.14 mV held by decisions of both signs.
* Prints trip_after_outp_mv, trip_after_outn_mv, memory_mv (the magnitude of their difference) and cycles. A memory
* over about 2 mV leaves the second search without a bracket, so the run prints no memory_mv.
.control
setplot const
* A step of at most a 100th of the period: the bench reads decisions, not times.
let t_max = cont_per / 100
let cycle_budget = 26
compose item_kind values 0 0 (-1)
compose item_cond values 1 (-1) 0
compose item_centre values 0 0 0
compose item_base values (-1) 0 0
compose item_base2 values (-1) (-1) 0
compose item_half values 16e-3 2e-3 0
compose item_trials values 8 5 0
compose item_dref values 0 0 0
compose item_code values 0 0 0
compose item_widen values 0 0 0
.endc
.include continuous.inc
.control
if ok gt 0
  let trip_after_outp_mv = 1000 * item_trip[0]
  let trip_after_outn_mv = 1000 * item_trip[1]
  let memory_mv = abs(trip_after_outn_mv - trip_after_outp_mv)
  print trip_after_outp_mv
  print trip_after_outn_mv
  print memory_mv
end
.endc
