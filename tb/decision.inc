* decision: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload, vcm and vod. Trim code 0; reference difference 0.
* Each trial is one transient of one clock period: reset for the first half, evaluation for the second.
* A bisection of vd over +-20 mV finds the trip point; two timed trials follow at trip + vod and trip - vod.
* A trial that leaves both outputs low is undecided: its vd is taken as the trip point, and the timed trials
* then show whether the comparator decides at all. The first trial sits 1.37 mV above the middle of the window.
* The decision time runs from the clock's rising 50 % crossing to the right output's last rising 50 % crossing,
* since a common-mode move may first lift both outputs; the wrong output must stay below 0.2 vdd throughout.
* Prints tdec_ps (worse sign, ps), trip_mv and cycles. A run that fails a check prints no tdec_ps.
.param dec_vd=0
.csparam dec_per = {1 / fclk}
.csparam dec_vdd = {vdd}
.csparam dec_vod = {vod}

Vdd vdd 0 {vdd}
* 20 ps edges: the rising 50 % point is at half the period and the falling one at the period.
Vclk clk 0 PULSE(0 {vdd} {0.5 / fclk - 10p} 20p 20p {0.5 / fclk - 20p} {1 / fclk})
Vinp inp 0 {vcm + dec_vd / 2}
Vinn inn 0 {vcm - dec_vd / 2}
Vrefp refp 0 {vcm}
Vrefn refn 0 {vcm}
Vtrimneg trim_neg 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
* Comparisons are written gt, lt and eq: in a let line, > would redirect the output to a file.
* Every vector of the search lives in the const plot, so that it outlives each trial's plot.
setplot const
let window = 20e-3
let resolution = 0.15e-3
let first_skew = 1.37e-3
let skew_now = first_skew
let vhalf = dec_vdd / 2
let vglitch = 0.2 * dec_vdd
let t_read = dec_per - 10e-12
* A trial must reach the full period, to within 0.1 ps.
let t_full = dec_per - 0.1e-12
* A step of at most a 200th of the period: the decision time moved by under 1 ps against a 1000th (tt, 2026-12-19).
let t_max = dec_per / 200
let lo = -window
let hi = window
let n_low = 0
let n_high = 0
let cycles = 0
let ok = 1
let vd = 0
let t_end = 0
let up_p = 0
let up_n = 0
let trip = 0
let metastable = 0
let tdec = 0
let td = 0
let t_clk = 0
let v_start = 0
let v_end = 0
let v_wrong = 0
let t_rise = 0

* The bisection: outp high means vd > vos, so the trip point lies below vd.
while ok gt 0 and hi - lo gt resolution
  let vd = (lo + hi) / 2
  * The first trial sits 1.37 mV above the window's middle, so that no trial falls on the exact trip point of a
  * symmetric schematic.
  if n_low + n_high + metastable eq 0
    let vd = vd + skew_now
  end
  alterparam dec_vd = $&vd
  reset
  tran $&t_max $&dec_per 0 $&t_max
  let cycles = cycles + 1
  let t_end = time[length(time) - 1]
  if t_end lt t_full
    echo "decision: a trial stopped before its stop time; no figure"
    let ok = 0
    break
  end
  * A measure that fails leaves its sentinel, which fails the check below.
  let up_p = -1
  let up_n = -1
  meas tran m_vp find v(outp) at=$&t_read > /dev/null
  meas tran m_vn find v(outn) at=$&t_read > /dev/null
  let up_p = m_vp gt vhalf
  let up_n = m_vn gt vhalf
  if up_p + up_n gt 1
    echo "decision: a trial at vd $&vd V gave both outputs high; no figure"
    let ok = 0
    break
  end
  * Neither output high: the comparator is still undecided at this vd, which is the trip point to within
  * the search's resolution. The timed trials then show whether it decides at all.
  if up_p + up_n lt 1
    let metastable = 1
    let lo = vd
    let hi = vd
    break
  end
  if up_p gt 0
    let hi = vd
    let n_high = n_high + 1
  else
    let lo = vd
    let n_low = n_low + 1
  end
end

* Convergence: both ends of the bracket are held by decisions, not by the window's edges.
if ok gt 0
  if n_low gt 0 and n_high gt 0 or metastable gt 0
    let trip = (lo + hi) / 2
    let trip_mv = 1000 * trip
    print trip_mv
  else
    echo "decision: every trial decided the same way, so the trip point lies outside the window; no figure"
    let ok = 0
  end
end

* The timed trials: +vod must raise outp and -vod must raise outn.
foreach sign 1 -1
  if ok gt 0
    if $sign gt 0
      set right = outp
      set wrong = outn
    else
      set right = outn
      set wrong = outp
    end
    let vd = trip + $sign * dec_vod
    alterparam dec_vd = $&vd
    reset
    tran $&t_max $&dec_per 0 $&t_max
    let cycles = cycles + 1
    let t_end = time[length(time) - 1]
    if t_end lt t_full
      echo "decision: a timed trial stopped before its stop time; no figure"
      let ok = 0
    end
  end
  if ok gt 0
    * Each reading starts at a sentinel that fails its check, should its measure fail.
    let t_clk = -1
    let v_start = 10 * dec_vdd
    let v_end = -1
    let v_wrong = 10 * dec_vdd
    let t_rise = -1
    meas tran m_tclk when v(clk)=$&vhalf rise=1 > /dev/null
    let t_clk = m_tclk
    meas tran m_start find v($right) at=$&t_clk > /dev/null
    let v_start = m_start
    meas tran m_end find v($right) at=$&t_read > /dev/null
    let v_end = m_end
    meas tran m_wrong max v($wrong) from=$&t_clk to=$&t_read > /dev/null
    let v_wrong = m_wrong
    if t_clk lt 0 or v_start gt vhalf or v_end lt vhalf
      echo "decision: at vd $&vd V the right output $right did not rise during evaluation; no figure"
      let ok = 0
    end
  end
  if ok gt 0
    if v_wrong gt vglitch
      echo "decision: at vd $&vd V the wrong output $wrong rose above 0.2 vdd during evaluation; no figure"
      let ok = 0
    end
  end
  if ok gt 0
    meas tran m_trise when v($right)=$&vhalf rise=last from=$&t_clk to=$&t_read > /dev/null
    let t_rise = m_trise
    let td = t_rise - t_clk
    if td le 0
      echo "decision: at vd $&vd V no rising crossing of $right was found; no figure"
      let ok = 0
    end
    if td gt tdec
      let tdec = td
    end
  end
end

print cycles
if ok gt 0
  let tdec_ps = 1e12 * tdec
  print tdec_ps
end
.endc
