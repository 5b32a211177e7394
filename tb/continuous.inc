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
*                calibration code; -1 ends the plan (ngspice cannot index a vector of one entry, so every plan has
*                at least two)
*   item_cond    +1 or -1: every trial of a search (or the cycle) follows a full-scale decision of that sign; 0: none
*   item_centre  middle of a search window or ramp, a cycle's input difference, or a loop's starting point (V)
*   item_base    index of an earlier item whose result is added to item_centre, or -1; -2 adds the last
*                result and the mean step of the results from item item_base2 on, so one odd step misleads one
*                search
*   item_base2   a second such index (the two results are averaged), or -1
*   item_half    half a search window or ramp (V)
*   item_trials  trials of a search
*   item_dref    refp - refn (V)
*   item_code    signed trim code, -31 to 31
*   item_widen   how far (V) from its middle a search whose decisions all went one way looks once more, on
*                that side, with one more trial; or 0
* and t_max, the transient's maximum step, and cycle_budget, the most cycles that the run may take. Results, per
* item: item_trip (a search's or a ramp's trip point, a loop's figure, V), item_vd (a cycle's input difference),
* item_cycle (the index of the cycle that carried it, from 0), item_dec (its decision: 1 outp, -1 outn, 0 neither
* output high), item_used_code; ok is 0 after any failed check, with a line that says why. Prints cycles.
*
* The full-scale loop (4) runs at kfs = -31 when the trip point of item_base (vos0) is above zero and +31
* otherwise, and starts at vos0 moved by item_centre towards kfs: the predicted full-scale move. The calibration
* loop (5) runs at k = kfs vos0 / (vos0 - vfs), rounded and held within -31 and +31, with vos0 from item_base and
* vfs from the full-scale loop item_base2, and starts at the point between them that k predicts. Both record their
* code in item_used_code.
* A search converges when decisions of both signs hold the ends of its final bracket. A trial that decides nothing
* lies close to the trip point, or in a dead band: the next trials sit item_half / 2^item_trials below and above it.
* If they decide outn and outp, it is the trip point; if one decides the other way, the search goes on from the
* bracket that it leaves; if one decides nothing, the run ends with ok = 0.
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

* Cycles of the whole plan
let n_total = 0
let n_spare = 0
let i = 0
while i lt n_items
  let per_trial = 1 + (item_cond[i] ne 0)
  if item_kind[i] eq 0
    let n_total = n_total + per_trial * item_trials[i]
  end
  if item_kind[i] eq 1
    let n_total = n_total + per_trial
  end
  if item_kind[i] ge 2 and item_kind[i] ne 3
    let n_total = n_total + loop_cycles
  end
  if item_kind[i] eq 0 and item_widen[i] gt 0
    let n_spare = n_spare + per_trial * (item_trials[i] + 1)
  end
  if item_kind[i] eq 3
    let n_total = n_total + 1 + floor(2 * item_half[i] / ramp_step + 0.5)
  end
  let i = i + 1
end
* Two confirming trials of a search may follow its last one.
let t_final = (n_total + n_spare + 5) * cont_per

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

while ok gt 0 and item lt n_items
  * An item's middle, from its base
  if entered eq 0
    let centre = item_centre[item]
    if item_base[item] ge 0 and item_base2[item] ge 0
      let centre = centre + (item_trip[item_base[item]] + item_trip[item_base2[item]]) / 2
    end
    if item_base[item] ge 0 and item_base2[item] lt 0 and item_kind[item] lt 4
      let centre = centre + item_trip[item_base[item]]
    end
    if item_base[item] eq -2
      let centre = centre + item_trip[item - 1] + (item_trip[item - 1] - item_trip[item_base2[item]]) / (item - 1 - item_base2[item])
    end
    if item_kind[item] eq 4
      let vos0 = item_trip[item_base[item]]
      let item_used_code[item] = 31 - 62 * (vos0 gt 0)
      let centre = vos0 + item_centre[item] * ((item_used_code[item] gt 0) - (item_used_code[item] lt 0))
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
      let kcal = kfs * vos0 / (vos0 - vfs)
      let kcal = ((kcal gt 0) - (kcal lt 0)) * floor(abs(kcal) + 0.5)
      if kcal gt 31
        let kcal = 31
      end
      if kcal lt -31
        let kcal = -31
      end
      let item_used_code[item] = kcal
      let centre = item_centre[item] + vos0 + (vfs - vos0) * kcal / kfs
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
        let vd = undecided_at - margin
      end
      if confirm eq 2
        let vd = undecided_at + margin
      end
    end
    if item_kind[item] eq 1
      let vd = centre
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

  * Judge the cycle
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

    * A search trial that decides nothing: the next trials sit just below and just above it
    if kind eq 0 and dec eq 0
      if confirm gt 0
        echo "continuous: trials at vd $&undecided_at V and $&held V decided nothing; no figure"
        let ok = 0
        break
      end
      let undecided_at = vd
      let confirm = 1
      let trial = trial + 1
      let phase = 0
      let kind = -1
    end
    if kind eq 0
      if dec gt 0
        let hi = vd
        let n_hi = n_hi + 1
      else
        let lo = vd
        let n_lo = n_lo + 1
      end
      let trial = trial + 1
      let phase = 0
      if confirm eq 2
        let confirm = 0
        if dec gt 0
          let item_trip[item] = undecided_at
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

print cycles
.endc
