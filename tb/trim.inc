* trim: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm. Reference difference 0.
* The trip point at every trim code from -31 to +31 in one continuous transient, after one cycle at -32 mV, each by
* successive approximation:
* code -31 over +-64 mV about zero (10 trials), code -30 over +-2 mV about the trip point of -31 moved by 1.5 mV,
* a step of the size that the residual row asks for, and every later code over +-2 mV about the code before it
* plus the mean step so far (6 trials each). A window whose decisions all go one way is widened once, on that side,
* to 6 mV from its middle (7 trials). Each trip point is known to 0.05 mV, code -31's to 0.07 mV.
* Prints range_mv (the smaller of the moves from code 0 to +31 and to -31), min_step_mv (the smallest signed step
* between neighbouring codes, so a step backwards reads negative), trip0_mv and cycles, and writes the 63 trip points
* to trim_curve.csv in the run folder. A search that fails ends the run without a figure.
.control
setplot const
let t_max = cont_per / 100
let cycle_budget = 400
* Item 0 is a cycle at -32 mV, so that the first trial follows a decision rather than the operating point; items 1
* to 63 are the codes -31 to +31.
let item_kind = vector(65) * 0
let item_kind[0] = 1
let item_kind[64] = -1
let item_cond = vector(65) * 0
let item_centre = vector(65) * 0
let item_centre[0] = -32e-3
let item_base = vector(65) * 0 - 2
let item_base[0] = -1
let item_base[1] = -1
let item_base[2] = 1
let item_centre[2] = 1.5e-3
let item_base2 = vector(65) * 0 + 1
let item_half = vector(65) * 0 + 2e-3
let item_half[1] = 64e-3
let item_trials = vector(65) * 0 + 6
let item_trials[1] = 10
let item_dref = vector(65) * 0
let item_code = vector(65) - 32
let item_code[0] = -31
let item_code[64] = 0
let item_widen = vector(65) * 0 + 6e-3
let item_widen[1] = 0
.endc
.include continuous.inc
.control
let k = 0
let step = 0
let trip_k = 0
let code_k = 0
if ok gt 0
  let trip0_mv = 1000 * item_trip[32]
  let range_up = 1000 * (item_trip[63] - item_trip[32])
  let range_down = 1000 * (item_trip[32] - item_trip[1])
  let range_mv = range_up
  if range_down lt range_up
    let range_mv = range_down
  end
  let min_step_mv = 1000 * (item_trip[2] - item_trip[1])
  echo "code,trip_mv" > trim_curve.csv
  let k = 1
  while k le 63
    let code_k = k - 32
    let trip_k = 1000 * item_trip[k]
    echo "$&code_k,$&trip_k" >> trim_curve.csv
    if k gt 1
      let step = 1000 * (item_trip[k] - item_trip[k - 1])
      if step lt min_step_mv
        let min_step_mv = step
      end
    end
    let k = k + 1
  end
  print trip0_mv
  print range_mv
  print min_step_mv
end
.endc
