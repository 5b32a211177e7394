* reference: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm, and trim_step, the predicted move of the trip point for one code
* (V, positive).
* No row of the specification applies a reference difference, so a swapped or dead reference pair passes them all.
* This bench finds the trip point of inp - inn at reference differences dref of 0, +100 mV and -100 mV, each as the
* middle of the trip points after an outp and after an outn decision, in one continuous transient, as the decision
* bench does. At dref 0 the first search covers +-16 mV in 8 trials and the second +-4 mV in 5. At +-100 mV the
* first covers +-16 mV about dref plus the trip at dref 0 in 6 trials and the second +-4 mV in 5, so each trip
* point is known to 0.3 mV. These are at code 0. Then, at dref +100 mV and -100 mV, the trip points at codes +31 and
* -31, each by a growing search (tb/continuous.inc) about that dref's trip point at code 0 moved by 31 trim_step,
* bisected to 0.0625 mV.
* Prints trip0_mv, trip_pos_mv, trip_neg_mv, cycles and follow_err_mv, the larger of |trip_pos - trip0 - 100 mV| and
* |trip_neg - trip0 + 100 mV|; then range_ref_pos_mv and range_ref_neg_mv, the smaller of the moves from code 0 to
* +31 and to -31 at dref +100 mV and -100 mV, and range_ref_mv, the smaller of the two. A run that fails a check
* prints none of the figures.
.csparam trim_step_v = {trim_step}
.control
setplot const
* A step of at most a 100th of the period: the bench reads decisions, not times.
let t_max = cont_per / 100
let cycle_budget = 210
let dref_step = 100e-3
let full_scale = 31 * trim_step_v
compose item_kind values 0 0 0 0 0 0 6 6 6 6 (-1)
compose item_cond values 1 (-1) 1 (-1) 1 (-1) 0 0 0 0 0
compose item_centre values 0 0 100e-3 0 (-100e-3) 0 0 0 0 0 0
let item_centre[6] = full_scale
let item_centre[7] = 0 - full_scale
let item_centre[8] = full_scale
let item_centre[9] = 0 - full_scale
compose item_base values (-1) 0 0 2 0 4 2 2 4 4 0
compose item_base2 values (-1) (-1) 1 (-1) 1 (-1) 3 3 5 5 0
compose item_half values 16e-3 4e-3 16e-3 4e-3 16e-3 4e-3 2e-3 2e-3 2e-3 2e-3 0
compose item_trials values 8 5 6 5 6 5 5 5 5 5 0
compose item_dref values 0 0 100e-3 100e-3 (-100e-3) (-100e-3) 100e-3 100e-3 (-100e-3) (-100e-3) 0
compose item_code values 0 0 0 0 0 0 31 (-31) 31 (-31) 0
compose item_widen values 0 0 0 0 0 0 160e-3 160e-3 160e-3 160e-3 0
.endc
.include continuous.inc
.control
if ok gt 0
  let trip0_mv = 500 * (item_trip[0] + item_trip[1])
  let trip_pos_mv = 500 * (item_trip[2] + item_trip[3])
  let trip_neg_mv = 500 * (item_trip[4] + item_trip[5])
  let err_pos = abs(trip_pos_mv - trip0_mv - 1000 * dref_step)
  let err_neg = abs(trip_neg_mv - trip0_mv + 1000 * dref_step)
  let follow_err_mv = err_pos
  if err_neg gt err_pos
    let follow_err_mv = err_neg
  end

  * The trim range at each reference difference
  let range_ref_pos_mv = 1000 * item_trip[6] - trip_pos_mv
  if trip_pos_mv - 1000 * item_trip[7] lt range_ref_pos_mv
    let range_ref_pos_mv = trip_pos_mv - 1000 * item_trip[7]
  end
  let range_ref_neg_mv = 1000 * item_trip[8] - trip_neg_mv
  if trip_neg_mv - 1000 * item_trip[9] lt range_ref_neg_mv
    let range_ref_neg_mv = trip_neg_mv - 1000 * item_trip[9]
  end
  let range_ref_mv = range_ref_pos_mv
  if range_ref_neg_mv lt range_ref_pos_mv
    let range_ref_mv = range_ref_neg_mv
  end

  print trip0_mv
  print trip_pos_mv
  print trip_neg_mv
  print follow_err_mv
  print range_ref_pos_mv
  print range_ref_neg_mv
  print range_ref_mv
end
.endc
