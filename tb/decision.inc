* decision: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload, vcm, vod, rsrc and chold. Trim code 0; reference difference 0. Each input is
* driven through rsrc and held by chold, as in the kickback bench.
* In one continuous transient it finds the trip point after an outp decision (+-16 mV in 8 trials) and after an
* outn decision (+-4 mV about the first in 5 trials), and takes their middle, where an integrator loop settles. Two timed cycles follow: +vod about
* the middle after a decision at -32 mV, then -vod after one at +32 mV, so each overdrive must undo the decision
* before it. A comparator whose memory exceeds twice vod then leaves the second search without a bracket, or decides
* wrongly, and the run prints no tdec_ps.
* The decision time runs from the clock pin's rising 50 % crossing to the right output's last rising 50 % crossing,
* since a common-mode move may first lift both outputs; the wrong output must stay below 0.2 vdd throughout the
* evaluation, and the right output must start it low.
* The pin is the node clk unless a control block before the include names a driven pin in the variable clock_pin.
* Prints tdec_ps (the worse sign, ps), trip_mv (the middle), memory_mv and cycles.
.csparam dec_vod = {vod}
.control
setplot const
if $?clock_pin
  save v($clock_pin)
else
  set clock_pin = clk
end
* A step of at most a 200th of the period: the decision time moved by under 1 ps against an 800th
* (first layout, tt).
let t_max = cont_per / 200
* The plan takes 30 cycles; a dead band about the trip point (ss, -40 C) adds up to 10 conditioned trials a search.
let cycle_budget = 70
compose item_kind values 0 0 1 1 (-1)
compose item_cond values 1 (-1) (-1) 1 0
let item_centre = vector(5) * 0
let item_centre[2] = dec_vod
let item_centre[3] = -dec_vod
compose item_base values (-1) 0 0 0 0
compose item_base2 values (-1) (-1) 1 1 0
compose item_half values 16e-3 4e-3 0 0 0
compose item_trials values 8 5 1 1 0
compose item_dref values 0 0 0 0 0
compose item_code values 0 0 0 0 0
compose item_widen values 0 0 0 0 0
.endc
.include continuous.inc
.param cont_rsrc={rsrc} cont_chold={chold}
.control
let vglitch = 0.2 * cont_vdd
let tdec = 0
let td = 0
let j = 0
let t_from = 0
let t_to = 0
let t_clk = 0
let v_start = 0
let v_end = 0
let v_wrong = 0
let t_rise = 0
let vd_timed = 0
if ok gt 0
  let trip_mv = 500 * (item_trip[0] + item_trip[1])
  let memory_mv = 1000 * abs(item_trip[1] - item_trip[0])
  print trip_mv
  print memory_mv
end

* The timed cycles: +vod must raise outp and -vod must raise outn
foreach sign 1 -1
  if ok gt 0
    if $sign gt 0
      set right = outp
      set wrong = outn
      let j = 2
    else
      set right = outn
      set wrong = outp
      let j = 3
    end
    let vd_timed = item_vd[j]
    let t_from = item_cycle[j] * cont_per
    let t_to = t_from + cont_per - t_before_edge
    * Each reading starts at a sentinel that fails its check, should its measure fail.
    let t_clk = -1
    let v_start = 10 * cont_vdd
    let v_end = -1
    let v_wrong = 10 * cont_vdd
    let t_rise = -1
    meas tran m_tclk when v($clock_pin)=$&vhalf rise=1 from=$&t_from to=$&t_to > /dev/null
    let t_clk = m_tclk
    meas tran m_start find v($right) at=$&t_clk > /dev/null
    let v_start = m_start
    meas tran m_end find v($right) at=$&t_to > /dev/null
    let v_end = m_end
    meas tran m_wrong max v($wrong) from=$&t_clk to=$&t_to > /dev/null
    let v_wrong = m_wrong
    if t_clk lt 0 or v_start gt vhalf or v_end lt vhalf
      echo "decision: at vd $&vd_timed V the right output $right did not rise during evaluation; no figure"
      let ok = 0
    end
  end
  if ok gt 0
    if v_wrong gt vglitch
      echo "decision: at vd $&vd_timed V the wrong output $wrong rose above 0.2 vdd during evaluation; no figure"
      let ok = 0
    end
  end
  if ok gt 0
    meas tran m_trise when v($right)=$&vhalf rise=last from=$&t_clk to=$&t_to > /dev/null
    let t_rise = m_trise
    let td = t_rise - t_clk
    if td le 0
      echo "decision: at vd $&vd_timed V no rising crossing of $right was found; no figure"
      let ok = 0
    end
    if td gt tdec
      let tdec = td
    end
  end
end

if ok gt 0
  let tdec_ps = 1e12 * tdec
  print tdec_ps
end
.endc
