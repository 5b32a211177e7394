* trim: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm, and trim_step, the predicted move of the trip point for one code
* (V, positive). Reference difference 0.
* The trip point at every trim code from -31 to +31 in one continuous transient, after one cycle at -32 mV, each by
* a growing search (tb/continuous.inc): code 0 about zero first, then the single-bit codes +-1, +-2, +-4, +-8 and
* +-16 about code 0's trip point moved by the code times trim_step, then the other codes, by magnitude and each
* sign in turn, about the sum of their bits' measured moves scaled by the ratio of measured move to that sum at the
* last code of the same sign. Each search starts 2 mV either side of its prediction, grows on the side that does
* not hold the trip point, and bisects to a bracket of 0.0625 mV, so a step between codes reads within 0.0625 mV of
* its size. No trial lies more than 160 mV from code 0's trip point.
* Prints trip0_mv, range_up_mv and range_down_mv (the moves from code 0 to +31 and to -31), range_mv (the smaller),
* min_step_mv (the smallest signed step between neighbouring codes, so a step backwards reads negative), inl_pos_mv
* and inl_neg_mv (the largest distance of a code's trip point from the straight line through code 0 and the
* full-scale code of its sign), inl_mv (the larger) and cycles, and writes the 63 trip points to trim_curve.csv in
* the run folder. A search that fails ends the run without a figure.
.csparam trim_step_v = {trim_step}
.control
setplot const
* A step of at most a 100th of the period: the bench reads decisions, not times.
let t_max = cont_per / 100
let cycle_budget = 600

* Item 0 is a cycle at -32 mV, so that the first trial follows a decision rather than the operating point; item 1
* is code 0, items 2 to 11 the single-bit codes, items 12 to 63 the others.
let item_kind = vector(65) * 0 + 6
let item_kind[0] = 1
let item_kind[64] = -1
let item_cond = vector(65) * 0
let item_centre = vector(65) * 0
let item_centre[0] = -32e-3
let item_base = vector(65) * 0 - 3
let item_base[0] = -1
let item_base[1] = -1
let item_base2 = vector(65) * 0 + 1
let item_base2[0] = -1
let item_base2[1] = -1
let item_half = vector(65) * 0 + 2e-3
let item_trials = vector(65) * 0 + 5
let item_dref = vector(65) * 0
let item_code = vector(65) * 0
let item_widen = vector(65) * 0 + 160e-3

* Single-bit codes
let plan_item = 2
let plan_bit = 1
while plan_bit le 16
  let item_code[plan_item] = plan_bit
  let item_code[plan_item + 1] = 0 - plan_bit
  let item_centre[plan_item] = plan_bit * trim_step_v
  let item_centre[plan_item + 1] = 0 - plan_bit * trim_step_v
  let item_base[plan_item] = 1
  let item_base[plan_item + 1] = 1
  let item_base2[plan_item] = -1
  let item_base2[plan_item + 1] = -1
  let plan_item = plan_item + 2
  let plan_bit = 2 * plan_bit
end

* The other codes
let plan_code = 3
while plan_code le 31
  if plan_code ne 4 and plan_code ne 8 and plan_code ne 16
    let item_code[plan_item] = plan_code
    let item_code[plan_item + 1] = 0 - plan_code
    let plan_item = plan_item + 2
  end
  let plan_code = plan_code + 1
end
.endc
.include continuous.inc
.control
let trip_code = vector(63) * 0
let trip_k = 0
let code_k = 0
let k = 0
let step = 0
let line = 0
let distance = 0
if ok gt 0
  * Trip points by code
  let k = 1
  while k lt 64
    let code_k = item_code[k] + 31
    let trip_code[code_k] = item_trip[k]
    let k = k + 1
  end
  let trip0_mv = 1000 * trip_code[31]
  let range_up_mv = 1000 * (trip_code[62] - trip_code[31])
  let range_down_mv = 1000 * (trip_code[31] - trip_code[0])
  let range_mv = range_up_mv
  if range_down_mv lt range_up_mv
    let range_mv = range_down_mv
  end

  * Steps and the curve file
  let min_step_mv = 1000 * (trip_code[1] - trip_code[0])
  echo "code,trip_mv" > trim_curve.csv
  let k = 0
  while k lt 63
    let code_k = k - 31
    let trip_k = 1000 * trip_code[k]
    echo "$&code_k,$&trip_k" >> trim_curve.csv
    if k gt 0
      let step = 1000 * (trip_code[k] - trip_code[k - 1])
      if step lt min_step_mv
        let min_step_mv = step
      end
    end
    let k = k + 1
  end

  * INL about the line through code 0 and full scale, each sign
  let inl_pos_mv = 0
  let inl_neg_mv = 0
  let k = 1
  while k le 31
    let line = trip_code[31] + (trip_code[62] - trip_code[31]) * k / 31
    let distance = 1000 * abs(trip_code[31 + k] - line)
    if distance gt inl_pos_mv
      let inl_pos_mv = distance
    end
    let line = trip_code[31] + (trip_code[0] - trip_code[31]) * k / 31
    let distance = 1000 * abs(trip_code[31 - k] - line)
    if distance gt inl_neg_mv
      let inl_neg_mv = distance
    end
    let k = k + 1
  end
  let inl_mv = inl_pos_mv
  if inl_neg_mv gt inl_pos_mv
    let inl_mv = inl_neg_mv
  end

  print trip0_mv
  print range_up_mv
  print range_down_mv
  print range_mv
  print min_step_mv
  print inl_pos_mv
  print inl_neg_mv
  print inl_mv
end
.endc
