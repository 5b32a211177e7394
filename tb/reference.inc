* reference: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm. Trim code 0.
* No row of the specification applies a reference difference, so a swapped or dead reference pair passes them all.
* This bench finds the trip point of inp - inn at reference differences dref of 0, +100 mV and -100 mV.
* The trip point must follow dref in sign and size: the trip at dref lies near dref plus the trip at dref 0.
* Each trial is one transient of one clock period: reset for the first half, evaluation for the second.
* Each search is the decision bench's bisection: a window of +-20 mV about the expected point, a bracket of at
* most 0.15 mV, both ends held by decisions. The expected point is 0 at dref 0, and dref plus the trip at dref 0
* otherwise. A trial that leaves both outputs low is undecided: its input difference is taken as the trip point.
* Prints trip0_mv, trip_pos_mv, trip_neg_mv, cycles and follow_err_mv, the larger of |trip_pos - trip0 - 100 mV|
* and |trip_neg - trip0 + 100 mV|. A run that fails a check prints no follow_err_mv.
.param ref_vin=0 ref_dref=0
.csparam ref_per = {1 / fclk}
.csparam ref_vdd = {vdd}

Vdd vdd 0 {vdd}
* 20 ps edges: the rising 50 % point is at half the period and the falling one at the period.
Vclk clk 0 PULSE(0 {vdd} {0.5 / fclk - 10p} 20p 20p {0.5 / fclk - 20p} {1 / fclk})
Vinp inp 0 {vcm + ref_vin / 2}
Vinn inn 0 {vcm - ref_vin / 2}
Vrefp refp 0 {vcm + ref_dref / 2}
Vrefn refn 0 {vcm - ref_dref / 2}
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
let retry = 0
let skew_now = first_skew
let undecided_first = 0
let dref_step = 100e-3
let vhalf = ref_vdd / 2
let t_read = ref_per - 10e-12
* A trial must reach the full period, to within 0.1 ps.
let t_full = ref_per - 0.1e-12
* A step of at most a 100th of the period: the bench reads decisions, not times.
let t_max = ref_per / 100
let ok = 1
let found = 0
let found_all = 1
let dref = 0
let centre = 0
let lo = 0
let hi = 0
let n_low = 0
let n_high = 0
let metastable = 0
let cycles = 0
let vin = 0
let t_end = 0
let up_p = 0
let up_n = 0
let trip = 0
let trip0 = 0
let trip_pos = 0
let trip_neg = 0
let err_pos = 0
let err_neg = 0
let follow_err = 0

* The searches at dref 0, +100 mV and -100 mV, in that order: the last two are centred on the first's trip point.
foreach sign 0 1 -1
  * A hard failure (a cut transient, both outputs high) or a lost trip at dref 0 ends all searches.
  if ok gt 0
    let dref = $sign * dref_step
    let centre = dref + trip0
    let lo = centre - window
    let hi = centre + window
    let n_low = 0
    let n_high = 0
    let undecided_first = 0
    let skew_now = first_skew
    let metastable = 0
    let found = 0
    alterparam ref_dref = $&dref
  end
  * The bisection: outp high means vd > vos, so the trip point lies below the trial's input difference.
  while ok gt 0 and hi - lo gt resolution
    let vin = (lo + hi) / 2
    * The first trial sits 1.37 mV above the window's middle, so that no trial falls on the exact trip point of a
    * symmetric schematic.
    if n_low + n_high + metastable eq 0
      let vin = vin + skew_now
    end
    alterparam ref_vin = $&vin
    reset
    tran $&t_max $&ref_per 0 $&t_max
    let cycles = cycles + 1
    let t_end = time[length(time) - 1]
    if t_end lt t_full
      echo "reference: a trial stopped before its stop time; no figure"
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
      echo "reference: a trial at dref $&dref V and inp - inn $&vin V gave both outputs high; no figure"
      let ok = 0
      break
    end
    * Neither output high: the comparator is undecided at this input difference, which is the trip point to
    * within the search's resolution, once at least one trial of this search has decided.
    * A first trial that decides nothing is tried once more, 1.37 mV below the middle: the trip point may lie
    * just at the first one. A comparator that decides neither is dead.
    if up_p + up_n lt 1 and n_low + n_high eq 0 and undecided_first gt 0
      echo "reference: at dref $&dref V the first two trials decided nothing; no figure"
      let ok = 0
      break
    end
    * (An if chain stands in for continue: in a probe, continue here did not go on with this while loop.)
    let retry = up_p + up_n lt 1 and n_low + n_high eq 0
    if retry gt 0
      let undecided_first = 1
      let skew_now = -first_skew
    else
      if up_p + up_n lt 1
        let metastable = 1
        let lo = vin
        let hi = vin
        break
      end
      if up_p gt 0
        let hi = vin
        let n_high = n_high + 1
      else
        let lo = vin
        let n_low = n_low + 1
      end
    end
  end
  * Convergence: both ends of the bracket are held by decisions, not by the window's edges.
  if ok gt 0
    if n_low gt 0 and n_high gt 0 or metastable gt 0
      let found = 1
      let trip = (lo + hi) / 2
    else
      echo "reference: at dref $&dref V every trial decided the same way, so the trip point lies outside the window; no figure"
      let found_all = 0
    end
  end
  if ok gt 0 and found gt 0
    if $sign eq 0
      let trip0 = trip
      let trip0_mv = 1000 * trip0
      print trip0_mv
    end
    if $sign gt 0
      let trip_pos = trip
      let trip_pos_mv = 1000 * trip_pos
      print trip_pos_mv
    end
    if $sign lt 0
      let trip_neg = trip
      let trip_neg_mv = 1000 * trip_neg
      print trip_neg_mv
    end
  end
  * Without the trip at dref 0 there is no expected point for the other two searches.
  if $sign eq 0 and found eq 0
    let ok = 0
  end
end

print cycles
if ok gt 0 and found_all gt 0
  let err_pos = abs(trip_pos - trip0 - dref_step)
  let err_neg = abs(trip_neg - trip0 + dref_step)
  let follow_err = err_pos
  if err_neg gt err_pos
    let follow_err = err_neg
  end
  let follow_err_mv = 1000 * follow_err
  print follow_err_mv
end
.endc
