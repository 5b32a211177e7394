* continuous: runs a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0) as a
* converter does, one decision after another in one transient, and carries out a bench's plan. A bench body sets
* its plan in a control block of its own, then includes this file; a control block after the include turns the
* results into figures.
* Needs the parameters vdd, fclk, cload and vcm. Each period is reset (clock low) then evaluation (clock high). The
* transient stops 50 ps after each falling clock edge; the script reads the decision of the evaluation just past,
* sets the sources for the next cycle, and resumes. Nothing starts from an operating point but the first cycle.
*
* The offset loop is the thesis's integrator feedback bench (section 3.3.5, Figure 3-8, with the switch-resistor
* stages of Figure 5-14), done in the script: the decision sampled at the end of each evaluation, taken as +1 for
* outp and -1 otherwise, moves the input difference against itself by the loop's step during the next reset. The
* steps are 16 mV for four cycles, then each half the one before down to 0.125 mV, which repeats once, as the
* attenuation stages switched at fixed cycle counts give them. The script does the stages' and the integrator's
* arithmetic because ngspice's KLU solver made no progress on a transient of the extracted comparator whose inputs
* a controlled source drove (VCVS, VCCS or B-source), while sources changed by alter run at full speed.
*
* The plan, vectors of one entry an item, in the const plot (compose needs a negative value in parentheses):
*   item_kind    0: a search for the trip point, by bisection; 1: one cycle at a given input difference;
*                2: the integrator loop; 3: a slow ramp; 4: the loop at full scale; 5: the loop at the
*                calibration code; 6: a search whose window grows until it holds the trip point; -1 ends the plan
*                (ngspice cannot index a vector of one entry, so every plan has at least two)
*   item_cond    +1 or -1: every trial of a search (or the cycle) follows a full-scale decision of that sign; 0: none
*   item_centre  middle of a search window or ramp, a cycle's input difference, or a loop's starting point (V)
*   item_base    index of an earlier item whose result is added to item_centre, or -1; -2 adds the last
*                result and the mean step of the results from item item_base2 on, so one odd step misleads one
*                search; -3 adds the trim prediction (below) about the code-0 search item_base2
*   item_base2   a second such index (the two results are averaged), or -1
*   item_half    half a search window or ramp (V); for a growing search, the distance of its first edge
*   item_trials  trials of a search; for a growing search, the halvings of item_half that its final bracket is
*   item_dref    refp - refn (V)
*   item_code    signed trim code, -31 to 31
*   item_widen   how far (V) from its middle a search whose decisions all went one way looks once more, on
*                that side, with one more trial; or 0; for a growing search, its reach (V) about its anchor
* and t_max, the transient's maximum step, and cycle_budget, the most cycles that the run may take. Results, per
* item: item_trip (a search's or a ramp's trip point, a loop's figure, V), item_vd (a cycle's input difference),
* item_cycle (the index of the cycle that carried it, from 0), item_dec (its decision: 1 outp, -1 outn, 0 neither
* output high), item_used_code; ok is 0 after any failed check, with a line that says why. Prints cycles.
*
* The full-scale loop (4) runs at kfs = -31 when the trip point of item_base (vos0) is above zero and +31
* otherwise, and starts at vos0 plus item_centre plus the curve's move from code 0 to kfs. The calibration loop (5)
* scales the curve so that its move from 0 to kfs equals vfs - vos0, with vos0 from item_base and vfs from the
* full-scale loop item_base2, and runs at the code from 0 to kfs whose scaled move brings vos0 nearest to zero (on
* a tie, the larger code), starting where that move puts the trip point. With a straight curve the code is
* kfs vos0 / (vos0 - vfs), rounded and held within 0 and kfs. Both record their code in item_used_code.
* A growing search (6) tries its middle first, then the edge item_half away on the side that the middle's decision
* leaves open. An edge that decides the same way as the middle moves twice as far out, and so on, until decisions of
* both signs hold a bracket, which it then bisects to item_half / 2^item_trials; its trip point is the bracket's
* middle. No trial lies farther than item_widen from its anchor: the result of item_base, else of item_base2, else
* its own middle; an edge at that limit that still decides the same way ends the run. Its middle is item_centre
* plus the anchor, or with item_base -3 the trim prediction: the code-0 trip point of item_base2 plus the sum of
* the measured moves of the code's bits (the growing searches of the single-bit codes of its sign), scaled by the
* ratio of measured move to that sum at the last code of the same sign searched before it. A growing search at
* another code than the cycle before it first spends one cycle at its middle whose decision it does not use.
* The trim curve: the full-scale and calibration loops read trim_curve_code (-31 to 31 in order) and
* trim_curve_mv (the trip point at each code, mV), which the deck includes; a curve that is missing, short or out
* of order ends the run before its first cycle.
* A search converges when decisions of both signs hold the ends of its final bracket. A trial that decides nothing
* lies close to the trip point, or in a dead band: the next trials sit item_half / 2^item_trials below it, then as
* far above it, each twice as far as the one before while they decide nothing, to at most 1 mV from it. If they
* decide outn and outp, the trip point is their middle; if one decides the other way, the search goes on from the
* bracket that it leaves; if a trial 1 mV away decides nothing, the run ends with ok = 0.
* The loop runs 13 cycles from 1.3125 mV above its given point, and its figure is the input difference held during
* its last evaluation. It converges when decisions of both signs bracket that figure within 0.25 mV and no held
* value lies more than 64 mV from its start. A ramp runs from item_half below its middle to item_half above it in
* steps of 0.1 mV; its trip point is the middle of its highest outn and lowest outp decisions, and it must show both.
* Loop and ramp cycles that decide nothing count as neither sign (the loop steps them as outn). A conditioning
* decision of the wrong sign, both outputs high, or a transient that stops early ends the run with ok = 0.
.csparam cont_per = {1 / fclk}
.csparam cont_vdd = {vdd}
.csparam cont_vcm = {vcm}

Vdd vdd 0 {vdd}
* 20 ps edges: the rising 50 % point is at half the period and the falling one at the period.
Vclk clk 0 PULSE(0 {vdd} {0.5 / fclk - 10p} 20p 20p {0.5 / fclk - 20p} {1 / fclk})
* Each input is driven through cont_rsrc and held by cont_chold; a bench that measures kickback sets them after
* its include, since the last .param wins.
.param cont_rsrc=1m cont_chold=1a
Vinp inp_source 0 dc {vcm}
Vinn inn_source 0 dc {vcm}
Rsourcep inp_source inp {cont_rsrc}
Rsourcen inn_source inn {cont_rsrc}
Choldp inp 0 {cont_chold}
Choldn inn 0 {cont_chold}
Vrefp refp 0 dc {vcm}
Vrefn refn 0 dc {vcm}
Vtrimneg trim_neg 0 dc 0
Vtrim4 trim4 0 dc 0
Vtrim3 trim3 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
* Comparisons are written gt, lt and eq: in a let line, > would redirect the output to a file.
* Every vector of the engine lives in the const plot, so that a let made while the transient's plot is current
* changes it there.
setplot const
save v(clk) v(outp) v(outn) v(inp) v(inn)
let full_scale = 32e-3
let vhalf = cont_vdd / 2
let t_change = 50e-12
let t_before_edge = 10e-12
* Trials about an undecided one step out, doubling, to at most this far from it
let dead_reach = 1e-3
* The first trial of a search sits this fraction of the half window above its middle, so that no trial falls
* on the exact trip point of a symmetric schematic.
let first_skew = 0.0857
let loop_cycles = 13
let loop_coarse = 4
let loop_reach = 64e-3
let coarse_step = 16e-3
let loop_bracket = 0.25e-3
* A loop starts 10.5 of its finest steps above its given point, so that its points fall halfway between multiples
* of that step and never on the exact trip point of a symmetric schematic.
let loop_skew = 1.3125e-3
let ramp_step = 0.1e-3
let tiny = 1e-9
let n_items = 0
while item_kind[n_items] ge 0
  let n_items = n_items + 1
end
let item_trip = item_kind * 0
let item_vd = item_kind * 0
let item_cycle = item_kind * 0 - 1
let item_dec = item_kind * 0
let item_used_code = item_code * 1
let ok = 1
let cycles = 0

* The transient runs to the budget; a search in a dead band or a growing search takes more cycles than its plan.
let t_final = (cycle_budget + 5) * cont_per
let curve_needed = 0
let i = 0
while i lt n_items
  if item_kind[i] eq 4 or item_kind[i] eq 5
    let curve_needed = 1
  end
  let i = i + 1
end

* The trim curve. A vector that is missing or that a garbled value left unmade fails the length test, so its else
* branch is the failure.
let curve_points = 0
if curve_needed gt 0
  if length(trim_curve_code) eq 63 and length(trim_curve_mv) eq 63
    let curve_points = 63
    let i = 0
    while i lt 63
      if trim_curve_code[i] ne i - 31
        let curve_points = 0
      end
      let i = i + 1
    end
  end
  if curve_points ne 63
    echo "continuous: the trim curve does not hold the 63 codes -31 to 31 in order; no figure"
    let ok = 0
  end
end

let item = 0
let entered = 0
let phase = 0
let trial = 0
let count = 0
let n_ramp = 0
let centre = 0
let lo = 0
let hi = 0
let n_lo = 0
let n_hi = 0
let vd = 0
let want = 0
let dec = 0
let held = 0
let code = 0
let magnitude = 0
let bit = 0
let t_stop = 0
let t_end = 0
let t_read = 0
let v_inp = 0
let v_inn = 0
let v_refp = 0
let v_refn = 0
let v_neg = 0
let v_b4 = 0
let v_b3 = 0
let v_b2 = 0
let v_b1 = 0
let v_b0 = 0
let up_p = 0
let up_n = 0
let loop_held = vector(13) * 0
let loop_vd = 0
let loop_step = 0
let loop_dec = vector(13) * 0
let ramp_top_n = 0
let ramp_bottom_p = 0
let seen_n = 0
let seen_p = 0
let far = 0
let found = 0
let k = 0
let m = 0
let kind = 0
let vos0 = 0
let vfs = 0
let kfs = 0
let kcal = 0
let widened = 0
let half_now = 0
let trials_now = 0
let confirm = 0
let margin = 0
let undecided_at = 0
let step_below = 0
let step_above = 0
let start = 0
let anchor = 0
let reach_lo = 0
let reach_hi = 0
let d_lo = 0
let d_hi = 0
let edge = 0
let edge_limit = 0
let done = 0
let pass = 0
let pass_code = 0
let pass_sign = 0
let pass_sum = 0
let bit_value = 0
let bit_item = 0
let settle = 0
let last_code = 0
let code_sum = 0
let ratio = 1
let ratio_item = 0
let bit_missing = 0
let search_item = 0
let curve_scale = 0
let curve_step = 0
let moved = 0
let best = 0
let kcal_sign = 0

while ok gt 0 and item lt n_items
  * An item's middle, from its base
  if entered eq 0
    let centre = item_centre[item]
    if item_base[item] ge 0 and item_base2[item] ge 0
      let centre = centre + (item_trip[item_base[item]] + item_trip[item_base2[item]]) / 2
    end
    if item_base[item] ge 0 and item_base2[item] lt 0 and (item_kind[item] lt 4 or item_kind[item] eq 6)
      let centre = centre + item_trip[item_base[item]]
    end
    if item_base[item] eq -2
      let centre = centre + item_trip[item - 1] + (item_trip[item - 1] - item_trip[item_base2[item]]) / (item - 1 - item_base2[item])
    end
    if item_base[item] eq -3
      * The ratio at the last code of this sign (pass 0), then this code's sum of bits (pass 1)
      let ratio = 1
      let bit_missing = 0
      let ratio_item = -1
      let search_item = item - 1
      while search_item gt item_base2[item] and ratio_item lt 0
        if item_kind[search_item] eq 6 and item_code[search_item] * item_code[item] gt 0
          let ratio_item = search_item
        end
        let search_item = search_item - 1
      end
      let pass = 0
      while pass lt 2
        let pass_code = item_code[item]
        if pass eq 0
          let pass_code = 0
          if ratio_item ge 0
            let pass_code = item_code[ratio_item]
          end
        end
        let pass_sign = (pass_code gt 0) - (pass_code lt 0)
        let magnitude = abs(pass_code)
        let bit_value = 16
        let pass_sum = 0
        while bit_value ge 1
          if magnitude ge bit_value
            let magnitude = magnitude - bit_value
            let bit_item = -1
            let search_item = item_base2[item] + 1
            while search_item lt item
              if item_kind[search_item] eq 6 and item_code[search_item] eq pass_sign * bit_value
                let bit_item = search_item
              end
              let search_item = search_item + 1
            end
            if bit_item lt 0
              let bit_missing = pass_sign * bit_value
            else
              let pass_sum = pass_sum + item_trip[bit_item] - item_trip[item_base2[item]]
            end
          end
          let bit_value = bit_value / 2
        end
        if pass eq 0 and ratio_item ge 0 and abs(pass_sum) gt tiny
          let ratio = (item_trip[ratio_item] - item_trip[item_base2[item]]) / pass_sum
        end
        if pass eq 1
          let code_sum = pass_sum
        end
        let pass = pass + 1
      end
      if bit_missing ne 0
        echo "continuous: the plan searches no single-bit code $&bit_missing before a code that holds it; no figure"
        let ok = 0
        break
      end
      let centre = centre + item_trip[item_base2[item]] + ratio * code_sum
    end
    if item_kind[item] eq 6
      let anchor = centre
      if item_base[item] ge 0
        let anchor = item_trip[item_base[item]]
      end
      if item_base[item] lt 0 and item_base2[item] ge 0
        let anchor = item_trip[item_base2[item]]
      end
      let reach_lo = anchor - item_widen[item]
      let reach_hi = anchor + item_widen[item]
      let start = centre + first_skew * item_half[item]
      if start lt reach_lo
        let start = reach_lo
      end
      if start gt reach_hi
        let start = reach_hi
      end
      let d_lo = item_half[item]
      let d_hi = item_half[item]
      let done = 0
    end
    if item_kind[item] eq 4
      let vos0 = item_trip[item_base[item]]
      let item_used_code[item] = 31 - 62 * (vos0 gt 0)
      let centre = vos0 + item_centre[item] + (trim_curve_mv[item_used_code[item] + 31] - trim_curve_mv[31]) / 1000
    end
    if item_kind[item] eq 5
      let vos0 = item_trip[item_base[item]]
      let vfs = item_trip[item_base2[item]]
      let kfs = item_used_code[item_base2[item]]
      if vos0 eq vfs
        echo "continuous: the full-scale loop left the trip point at $&vos0 V; no figure"
        let ok = 0
        break
      end
      if trim_curve_mv[kfs + 31] eq trim_curve_mv[31]
        echo "continuous: the trim curve does not move from code 0 to $&kfs; no figure"
        let ok = 0
        break
      end
      * The curve scaled to this sample, mV of the curve to V of the sample
      let curve_scale = (vfs - vos0) / (trim_curve_mv[kfs + 31] - trim_curve_mv[31])
      let kcal_sign = (kfs gt 0) - (kfs lt 0)
      let kcal = 0
      let best = abs(vos0)
      let curve_step = 1
      while curve_step le 31
        let moved = vos0 + curve_scale * (trim_curve_mv[kcal_sign * curve_step + 31] - trim_curve_mv[31])
        if abs(moved) le best
          let best = abs(moved)
          let kcal = kcal_sign * curve_step
        end
        let curve_step = curve_step + 1
      end
      let item_used_code[item] = kcal
      let centre = item_centre[item] + vos0 + curve_scale * (trim_curve_mv[kcal + 31] - trim_curve_mv[31])
    end
    let widened = 0
    let half_now = item_half[item]
    let lo = centre - item_half[item]
    let hi = centre + item_half[item]
    let n_lo = 0
    let n_hi = 0
    let trial = 0
    let confirm = 0
    let margin = item_half[item]
    let k = 0
    while k lt item_trials[item]
      let margin = margin / 2
      let k = k + 1
    end
    let count = 0
    let phase = 0
    let n_ramp = 1 + floor(2 * item_half[item] / ramp_step + 0.5)
    let seen_n = 0
    let seen_p = 0
    let entered = 1
    if item_kind[item] eq 6
      let settle = item_used_code[item] ne last_code
    end
  end

  * This cycle's input difference, and the decision it must give (0: any)
  let want = 0
  if phase eq 0 and item_cond[item] ne 0
    let vd = centre + item_cond[item] * full_scale
    let want = item_cond[item]
  else
    if item_kind[item] eq 0
      let vd = (lo + hi) / 2
      if trial eq 0
        let vd = vd + first_skew * half_now
      end
      if confirm eq 1
        let vd = undecided_at - step_below
      end
      if confirm eq 2
        let vd = undecided_at + step_above
      end
    end
    if item_kind[item] eq 1
      let vd = centre
    end
    if item_kind[item] eq 6
      let edge = 0
      let edge_limit = 0
      if trial eq 0
        let vd = start
      else
        if n_lo eq 0
          let edge = -1
          let vd = start - d_lo
          if vd le reach_lo
            let vd = reach_lo
            let edge_limit = 1
          end
        else
          if n_hi eq 0
            let edge = 1
            let vd = start + d_hi
            if vd ge reach_hi
              let vd = reach_hi
              let edge_limit = 1
            end
          else
            let vd = (lo + hi) / 2
          end
        end
      end
      if confirm eq 1
        let edge = 0
        let vd = undecided_at - step_below
      end
      if confirm eq 2
        let edge = 0
        let vd = undecided_at + step_above
      end
    end
    if item_kind[item] eq 2 or item_kind[item] eq 4 or item_kind[item] eq 5
      let vd = loop_vd
      if count eq 0
        let vd = centre + loop_skew
      end
    end
    if item_kind[item] eq 3
      let vd = lo + count * ramp_step
    end
  end

  * Sources
  let v_inp = cont_vcm + vd / 2
  let v_inn = cont_vcm - vd / 2
  alter Vinp dc = $&v_inp
  alter Vinn dc = $&v_inn
  let v_refp = cont_vcm + item_dref[item] / 2
  let v_refn = cont_vcm - item_dref[item] / 2
  let code = item_used_code[item]
  let v_neg = cont_vdd * (code lt 0)
  let magnitude = abs(code)
  let bit = floor(magnitude / 16)
  let v_b4 = cont_vdd * bit
  let magnitude = magnitude - 16 * bit
  let bit = floor(magnitude / 8)
  let v_b3 = cont_vdd * bit
  let magnitude = magnitude - 8 * bit
  let bit = floor(magnitude / 4)
  let v_b2 = cont_vdd * bit
  let magnitude = magnitude - 4 * bit
  let bit = floor(magnitude / 2)
  let v_b1 = cont_vdd * bit
  let v_b0 = cont_vdd * (magnitude - 2 * bit)
  alter Vrefp dc = $&v_refp
  alter Vrefn dc = $&v_refn
  alter Vtrimneg dc = $&v_neg
  alter Vtrim4 dc = $&v_b4
  alter Vtrim3 dc = $&v_b3
  alter Vtrim2 dc = $&v_b2
  alter Vtrim1 dc = $&v_b1
  alter Vtrim0 dc = $&v_b0
  let last_code = code

  * One cycle, to just past the next falling clock edge
  if cycles ge cycle_budget
    echo "continuous: the run reached its budget of $&cycle_budget cycles; no figure"
    let ok = 0
    break
  end
  let t_stop = (cycles + 1) * cont_per + t_change
  delete all
  stop when time > $&t_stop
  if cycles eq 0
    tran $&t_max $&t_final 0 $&t_max
  else
    resume
  end
  let t_end = time[length(time) - 1]
  if t_end lt t_stop
    echo "continuous: the transient stopped before its stop time, in cycle $&cycles; no figure"
    let ok = 0
    break
  end

  * The decision at the end of the evaluation
  let t_read = (cycles + 1) * cont_per - t_before_edge
  let up_p = -1
  let up_n = -1
  meas tran cont_vp find v(outp) at=$&t_read > /dev/null
  meas tran cont_vn find v(outn) at=$&t_read > /dev/null
  let held = vd
  let up_p = cont_vp gt vhalf
  let up_n = cont_vn gt vhalf
  let cycles = cycles + 1
  if up_p + up_n gt 1
    echo "continuous: the cycle at vd $&held V gave both outputs high; no figure"
    let ok = 0
    break
  end
  let dec = up_p - up_n
  let kind = item_kind[item]
  if kind eq 4 or kind eq 5
    let kind = 2
  end

  * Judge the cycle. The first cycle of a growing search at a new code only settles the block: the tails and
  * branch nodes start its evaluation lower than in the cycles after it, so its decision is not used.
  if settle eq 1
    let settle = 0
  else
    if want ne 0
      if dec ne want
        echo "continuous: the full-scale cycle at vd $&held V did not decide as its sign; no figure"
        let ok = 0
        break
      end
      let phase = 1
    else
      * A cycle
      if kind eq 1
        let item_vd[item] = held
        let item_cycle[item] = cycles - 1
        let item_dec[item] = dec
        let item = item + 1
        let entered = 0
      end

      * A search trial that decides nothing lies in the band about the trip point where the latch has not resolved
      * by the end of evaluation: at ss, -40 C an output 0.25 mV from the trip point reached only 0.55 V by then.
      * The next trials step below it and then above it, twice as far each time they decide nothing, and the trip
      * point is the middle of the two that decide.
      if (kind eq 0 or kind eq 6) and dec eq 0
        if confirm eq 0
          let undecided_at = vd
          let confirm = 1
          let step_below = margin
          let step_above = margin
        else
          if confirm eq 1
            let step_below = 2 * step_below
            let far = step_below
          else
            let step_above = 2 * step_above
            let far = step_above
          end
          if far gt dead_reach + tiny
            echo "continuous: trials from vd $&undecided_at V to $&held V decided nothing; no figure"
            let ok = 0
            break
          end
        end
        let trial = trial + 1
        let phase = 0
        let kind = -1
      end
      if kind eq 0
        if dec gt 0
          if vd lt hi
            let hi = vd
          end
          let n_hi = n_hi + 1
        else
          if vd gt lo
            let lo = vd
          end
          let n_lo = n_lo + 1
        end
        let trial = trial + 1
        let phase = 0
        if confirm eq 2
          let confirm = 0
          if dec gt 0
            let item_trip[item] = undecided_at + (step_above - step_below) / 2
            let item = item + 1
            let entered = 0
            let kind = -1
          end
        end
        if confirm eq 1
          let confirm = 2 * (dec lt 0)
        end
      end
      if kind eq 0 and confirm eq 0
        let trials_now = item_trials[item] + widened
        if trial ge trials_now
          if (n_lo eq 0 or n_hi eq 0) and widened eq 0 and item_widen[item] gt 0
            let widened = 1
            if n_lo eq 0
              let lo = centre - item_widen[item]
            end
            if n_hi eq 0
              let hi = centre + item_widen[item]
            end
            let half_now = (hi - lo) / 2
            let trial = 0
            let trials_now = -1
          end
        end
        if trial ge trials_now and trials_now ge 0
          if n_lo eq 0 or n_hi eq 0
            echo "continuous: every trial of a search about $&centre V decided the same way, so the trip point lies outside its window; no figure"
            let ok = 0
            break
          end
          let item_trip[item] = (lo + hi) / 2
          let item = item + 1
          let entered = 0
        end
      end

      * A growing search's trial
      if kind eq 6
        let done = 0
        if dec gt 0
          if n_hi eq 0 or vd lt hi
            let hi = vd
          end
          let n_hi = n_hi + 1
          if edge lt 0
            let d_lo = 2 * d_lo
          end
        else
          if n_lo eq 0 or vd gt lo
            let lo = vd
          end
          let n_lo = n_lo + 1
          if edge gt 0
            let d_hi = 2 * d_hi
          end
        end
        if edge ne 0 and edge_limit gt 0 and dec * edge lt 0
          echo "continuous: a search about $&centre V found every trial to one side up to its reach at $&held V, so the trip point lies outside its reach; no figure"
          let ok = 0
          break
        end
        let trial = trial + 1
        let phase = 0
        if confirm eq 2
          let confirm = 0
          if dec gt 0
            let item_trip[item] = undecided_at + (step_above - step_below) / 2
            let done = 1
          end
        end
        if confirm eq 1
          let confirm = 2 * (dec lt 0)
        end
        * Only a confirming trial can fall outside the bracket. If it decides against it, the bracket turns over by at
        * most a final bracket's width about the undecided trial, which is then the trip point.
        if done eq 0 and confirm eq 0 and n_lo gt 0 and n_hi gt 0
          if hi - lo le margin + tiny
            let item_trip[item] = (lo + hi) / 2
            let done = 1
          end
        end
        if done gt 0
          let item = item + 1
          let entered = 0
        end
      end

      * A loop cycle: the step after it, or the loop's judgement
      if kind eq 2
        let loop_held[count] = held
        let loop_dec[count] = dec
        let count = count + 1
        if count lt loop_cycles
          let loop_step = coarse_step
          let k = loop_coarse
          while k lt count and k lt loop_cycles - 2
            let loop_step = loop_step / 2
            let k = k + 1
          end
          let loop_vd = vd - loop_step * (2 * (dec gt 0) - 1)
        else
          let far = 0
          let found = 0
          let k = 0
          while k lt loop_cycles
            if abs(loop_held[k] - centre - loop_skew) gt loop_reach + tiny
              let far = 1
            end
            let m = 0
            while m lt loop_cycles
              if loop_dec[k] lt 0 and loop_dec[m] gt 0 and loop_held[k] le held + tiny and loop_held[m] ge held - tiny
                if loop_held[m] - loop_held[k] le loop_bracket + tiny
                  let found = 1
                end
              end
              let m = m + 1
            end
            let k = k + 1
          end
          if far gt 0
            echo "continuous: the loop started at $&centre V reached the end of its range; no figure"
            let ok = 0
            break
          end
          if found eq 0
            echo "continuous: no decisions of both signs bracket the loop's figure $&held V within 0.25 mV; no figure"
            let ok = 0
            break
          end
          let item_trip[item] = held
          let item_cycle[item] = cycles - 1
          let item = item + 1
          let entered = 0
        end
      end

      * A ramp point
      if kind eq 3
        if dec lt 0 and (seen_n eq 0 or held gt ramp_top_n)
          let ramp_top_n = held
          let seen_n = 1
        end
        if dec gt 0 and (seen_p eq 0 or held lt ramp_bottom_p)
          let ramp_bottom_p = held
          let seen_p = 1
        end
        let count = count + 1
        if count ge n_ramp
          if seen_n eq 0 or seen_p eq 0
            echo "continuous: the ramp about $&centre V did not show both decisions; no figure"
            let ok = 0
            break
          end
          let item_trip[item] = (ramp_top_n + ramp_bottom_p) / 2
          let item = item + 1
          let entered = 0
        end
      end
    end
  end

end

print cycles
.endc
