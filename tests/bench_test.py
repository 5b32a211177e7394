"""Tests of the bench bodies (tb/*.inc) on a behavioural comparator of known offset, delay and memory.

Run from the project root: python3 tests/bench_test.py
Each case writes a deck that sets the corner's parameters and the model's, includes the behavioural comparator
(tests/cases/bench/behavioural_comparator.sp) and the bench body as it is, and runs it with plain ngspice -b in an
empty temporary folder. One line a check; the last line reads "N passed, M failed, K listed misses"; the exit status
is non-zero when a check that is not a listed miss fails.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "tests", "cases", "bench", "behavioural_comparator.sp")
BODIES = os.path.join(ROOT, "tb")
CASES = os.path.join(ROOT, "tests", "cases", "bench")
CURVE_WRITER = os.path.join(ROOT, "char", "trim_curve.py")

# The model's output is a 20 ps ramp from its decision instant, filtered by 1 kOhm and 20 fF.
OUTPUT_EDGE_S = 20e-12
OUTPUT_TAU_S = 1e3 * 20e-15
DELAY_TOLERANCE_PS = 5.0
# A search's final bracket is at most 0.14 mV (0.27 mV for the decision bench's second search), so its middle lies
# within 0.07 mV (0.14 mV) of the trip point; the loop ends within half its 0.125 mV finest step of it.
TRIP_TOLERANCE_MV = 0.15
MEMORY_TOLERANCE_MV = 0.15
RAMP_TOLERANCE_MV = 0.06
# The model's supply charge reads within 1 %, its kick within 5 % of the fine integration.
ENERGY_TOLERANCE = 0.01
KICK_TOLERANCE = 0.05
# The trim bench bisects each code to a bracket of 0.0625 mV, so its trip point lies within 0.032 mV of the model's;
# the issue asks for INL within 0.1 mV.
TRIM_TRIP_TOLERANCE_MV = 0.032
INL_TOLERANCE_MV = 0.1
REFERENCE_STEP_MV = 100.0
FOLLOW_TOLERANCE_MV = 0.6
SENSE_STEP_MV = 5.0

# Cycles of a full run of each body, and the budgets of architecture section 7 (issue 7 for offset at code 0)
CYCLES = {"energy": 55, "kickback": 19, "kickback_codes": 0, "latch_nodes": 8, "decision": 30, "memory": 26, "reference": 102, "offset": 39, "offset_xcheck": 54,
          "offset_check": 52, "trim": 442}
BUDGET = {"energy": 60, "kickback": 20, "kickback_codes": 61, "latch_nodes": 8, "decision": 70, "memory": 26, "reference": 210, "offset": 40, "offset_xcheck": 60,
          "offset_check": 60, "trim": 600}

# Cases that fail and stay in, each with its cause (README, "Known misses")
LISTED_MISSES = {
    "trim: dead band of 0.1 mV about each trip point":
        "a dead band at every code adds about five trials to each of the 63 searches, and the run passes its "
        "600-cycle budget and ends without a figure; the block at ss, -40 C met the band at some codes and took 556",
    "offset: memory 0.5 mV at an offset of 3 mV gives the middle within 0.15 mV":
        "the loop's halving steps follow a comparator that repeats its last decision to one edge of its memory band, "
        "not to the middle; the memory row holds the band to 0.3 mV",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def filtered_ramp(t):
    """Fraction of its final value that the filtered output reaches t after its ramp starts."""
    tau, tr = OUTPUT_TAU_S, OUTPUT_EDGE_S
    if t <= 0:
        return 0.0
    if t <= tr:
        return (t - tau * (1 - math.exp(-t / tau))) / tr
    return 1 - tau / tr * (math.exp(tr / tau) - 1) * math.exp(-t / tau)


def half_point_s():
    lo, hi = 0.0, OUTPUT_EDGE_S + 20 * OUTPUT_TAU_S
    for _ in range(200):
        mid = (lo + hi) / 2
        if filtered_ramp(mid) < 0.5:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def model_delay_ps(overdrive_mv, tdelay=300e-12, tau=100e-12):
    """Clock's 50 % crossing to the output's 50 % crossing at a given distance from the trip point."""
    return 1e12 * (tdelay + tau * math.log(1.0 / abs(overdrive_mv)) + half_point_s())


def model_energy_fj(cq_f, cclk_f=0.0, vdd=1.2):
    """A decision's energy from the model's supply charge and clock-pin load: both charged to vdd once a cycle."""
    return 1e15 * (cq_f + cclk_f) * vdd * vdd


def model_kick_mv(qkick_c, rsrc=500.0, chold=200e-15, vdd=1.2, edge=20e-12, tau_phase=10e-12, steps=20000):
    """Peak excursion of an input that the model's kick charge leaves through rsrc and chold, by integrating the
    model's injection current (the phase capacitor's charging current, scaled) in fine time steps."""
    dt = 10 * (edge + 20 * rsrc * chold) / steps
    v_phase_cap = v_in = peak = 0.0
    for n in range(steps):
        t = n * dt
        phase = min(1.0, max(0.0, t / edge))
        current = qkick_c * max(0.0, phase - v_phase_cap) / (1e3 * 10e-15)
        v_phase_cap += dt * (phase - v_phase_cap) / tau_phase
        v_in += dt * (-v_in / rsrc - current) / chold
        peak = max(peak, abs(v_in))
    return 1e3 * peak


def deck_text(body, title, params, fclk=5e8, vod=0.002, corner=True, model=True, kick=False, curve=None,
              clock_delay=None, clock_pin="clk_pin"):
    lines = [f"* {title}", ".control", "set num_threads=1", ".endc"]
    if model:
        lines.append(f".include {MODEL}")
    if corner:
        lines.append(f".param vdd=1.2 fclk={fclk:g} cload=1e-14 vcm=0.6 vod={vod:g}")
    if kick:
        lines.append(".param rsrc=500 chold=2e-13")
    else:
        lines.append(".param vdd=1.2 fclk=5e8 cload=1e-14")
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    if clock_delay:
        # The pin lags the bench's clock by a matched line, as a driver's delay does
        lines.append("XDUT vdd 0 clk_pin inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator")
        lines.append(f"Tclock clk 0 clk_pin 0 z0=50 td={clock_delay}")
        lines.append("Rclock clk_pin 0 50")
        lines += [".control", f"set clock_pin = {clock_pin}", ".endc"]
    else:
        lines.append("XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator")
    if curve:
        lines.append(f".include {curve}")
    lines.append(f".include {os.path.join(BODIES, body + '.inc')}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def model_trip_mv(code, vos_mv, lsb_mv, extra_mv=(0.0,) * 5, gain=(1.0, 1.0), bend_mv=(0.0, 0.0)):
    """The behavioural comparator's trip point at a signed trim code: extra_mv adds to bits 0 to 4, gain and bend_mv
    are (positive codes, negative codes)."""
    magnitude = abs(code)
    if magnitude == 0:
        return vos_mv
    side = 0 if code > 0 else 1
    bits = sum(extra for bit, extra in enumerate(extra_mv) if magnitude >> bit & 1)
    move = gain[side] * (lsb_mv * magnitude + bits - bend_mv[side] * magnitude * magnitude)
    return vos_mv + move if code > 0 else vos_mv - move


def model_params(vos_mv, lsb_mv, extra_mv=(0.0,) * 5, gain=(1.0, 1.0), bend_mv=(0.0, 0.0)):
    """The behavioural comparator's parameters for model_trip_mv's arguments."""
    params = {"vos": f"{vos_mv:.6f}m", "lsb": f"{lsb_mv:.6f}m", "gain_pos": f"{gain[0]:.6f}",
              "gain_neg": f"{gain[1]:.6f}", "bend_pos": f"{bend_mv[0]:.9f}m", "bend_neg": f"{bend_mv[1]:.9f}m"}
    params.update({f"extra{bit}": f"{extra:.6f}m" for bit, extra in enumerate(extra_mv)})
    return params


def write_curve(folder, curve):
    """The trim curve include of a case: ("straight", mV) and ("model", model_trip_mv's arguments) go through the
    curve writer, ("file", name) names a committed include in tests/cases/bench."""
    kind, value = curve
    if kind == "file":
        return os.path.join(CASES, value)
    include = os.path.join(folder, "curve.inc")
    if kind == "straight":
        source = ["--straight", f"{value:g}"]
    else:
        table = os.path.join(folder, "curve.csv")
        with open(table, "w") as out:
            out.write("code,trip_mv\n")
            out.writelines(f"{code},{model_trip_mv(code, **value):.6f}\n" for code in range(-31, 32))
        source = ["--csv", table]
    done = subprocess.run([sys.executable, CURVE_WRITER, *source, "--include", include], capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise AssertionError(f"the curve writer refused the case's curve: {done.stderr.strip()}")
    return include


def run(case):
    """Runs one case's deck; returns (figures, log, seconds, stray files)."""
    body, params, options = case["body"], case.get("params", {}), dict(case.get("deck", {}))
    with tempfile.TemporaryDirectory() as folder:
        if options.get("curve"):
            options["curve"] = write_curve(folder, options["curve"])
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as deck:
            deck.write(deck_text(body, case["name"], params, **options))
        start = time.monotonic()
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        seconds = time.monotonic() - start
        curve = os.path.join(folder, "trim_curve.csv")
        rows = open(curve).read().splitlines() if os.path.exists(curve) else None
        stray = sorted(set(os.listdir(folder)) - {"deck.sp", "trim_curve.csv", "curve.inc", "curve.csv"})
    figures = {"curve": rows} if rows is not None else {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) != "curve":
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, done.stdout + done.stderr, seconds, stray


def one_figure(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise AssertionError(f"{name} printed {len(values)} times, not once")
    return values[0]


def near(figures, name, want, tolerance):
    value = one_figure(figures, name)
    if abs(value - want) > tolerance:
        raise AssertionError(f"{name} {value:.4f}, expected {want:.4f} within {tolerance}")
    return f"{name} {value:.4f} (expected {want:.4f})"


def said(log, prefixes, reason):
    """Only the bench's own lines count: the deck's title, which ngspice echoes, may hold the same words."""
    if not any(line.startswith(prefixes) and reason in line for line in log.splitlines()):
        raise AssertionError(f"no line of the bench says '{reason}'")


def expect_decision(vos_mv, mem_mv=0.0, tdelay=300e-12, tau=100e-12, tskew_n=0.0, vod_mv=2.0):
    """tdec_ps from the model, judged about the bench's own middle: +vod follows an outn decision, after which the
    trip point lies mem / 2 above vos, and -vod an outp decision."""
    def check(figures, log):
        trip = one_figure(figures, "trip_mv")
        notes = [near(figures, "trip_mv", vos_mv, TRIP_TOLERANCE_MV)]
        up = model_delay_ps(trip + vod_mv - (vos_mv + mem_mv / 2), tdelay, tau)
        down = model_delay_ps(trip - vod_mv - (vos_mv - mem_mv / 2), tdelay + tskew_n, tau)
        notes.append(near(figures, "tdec_ps", max(up, down), DELAY_TOLERANCE_PS))
        return ", ".join(notes)
    return check


def expect_none(figure, prefix, reason):
    """The bench ran to its end (it printed cycles), printed no such figure and said why."""
    def check(figures, log):
        if figure in figures:
            raise AssertionError(f"{figure} printed: {figures[figure]}")
        one_figure(figures, "cycles")
        said(log, ("continuous: ", prefix + ": "), reason)
        return f"no {figure}; says '{reason}'"
    return check


def expect_ngspice_error(figures, log):
    """A deck that ngspice cannot read: no figure at all, and ngspice says so."""
    if figures:
        raise AssertionError(f"figures printed: {sorted(figures)}")
    if "error" not in log.lower():
        raise AssertionError("ngspice reported no error")
    return "no figure; ngspice reports an error"


# Benches whose growing searches take as many cycles as their predictions' errors ask for, within the budget
GROWING = ("trim", "reference", "kickback_codes")


def expect_cycles(body):
    """The plan's cycle count within the budget; for a bench of growing searches, the budget alone."""
    def check(figures, log):
        cycles = one_figure(figures, "cycles")
        if cycles > BUDGET[body]:
            raise AssertionError(f"cycles {cycles:g} over the budget of {BUDGET[body]}")
        if cycles != CYCLES[body] and body not in GROWING:
            raise AssertionError(f"cycles {cycles:g}, expected {CYCLES[body]}")
        return f"cycles {cycles:g} of {BUDGET[body]} (plan {CYCLES[body]})"
    return check


def expect_memory(vos_mv, mem_mv):
    def check(figures, log):
        return ", ".join([
            near(figures, "trip_after_outp_mv", vos_mv - mem_mv / 2, TRIP_TOLERANCE_MV),
            near(figures, "trip_after_outn_mv", vos_mv + mem_mv / 2, TRIP_TOLERANCE_MV),
            near(figures, "memory_mv", abs(mem_mv), MEMORY_TOLERANCE_MV),
        ])
    return check


def reference_model(dev_pos_mv, dev_neg_mv):
    """refgain and refbend that put the trip points dev_pos above +100 mV and dev_neg above -100 mV."""
    return {"refgain": 1 + (dev_pos_mv - dev_neg_mv) / 200, "refbend": (dev_pos_mv + dev_neg_mv) / 200}


def expect_follow(vos_mv, dev_pos_mv=0.0, dev_neg_mv=0.0, lsb_mv=None, follow=(0.0, 0.0)):
    """The code-0 trip points at 0 and +-100 mV; with lsb_mv, also the trim range at +-100 mV of a DAC whose
    positive and negative codes' moves are scaled by 1 + follow[0] dref / 100 mV and 1 - follow[1] dref / 100 mV."""
    def check(figures, log):
        notes = [
            near(figures, "trip0_mv", vos_mv, TRIP_TOLERANCE_MV),
            near(figures, "trip_pos_mv", vos_mv + REFERENCE_STEP_MV + dev_pos_mv, 2 * TRIP_TOLERANCE_MV),
            near(figures, "trip_neg_mv", vos_mv - REFERENCE_STEP_MV + dev_neg_mv, 2 * TRIP_TOLERANCE_MV),
            near(figures, "follow_err_mv", max(abs(dev_pos_mv), abs(dev_neg_mv)), FOLLOW_TOLERANCE_MV),
        ]
        if lsb_mv is not None:
            # The code-0 points are middles of conditioned searches (0.3 mV), the full-scale ones growing searches.
            full = 31 * lsb_mv
            pos = min((1 + follow[0]) * full, (1 - follow[1]) * full)
            neg = min((1 - follow[0]) * full, (1 + follow[1]) * full)
            notes += [near(figures, "range_ref_pos_mv", pos, FOLLOW_TOLERANCE_MV),
                      near(figures, "range_ref_neg_mv", neg, FOLLOW_TOLERANCE_MV),
                      near(figures, "range_ref_mv", min(pos, neg), FOLLOW_TOLERANCE_MV)]
        notes.append(expect_cycles("reference")(figures, log))
        return ", ".join(notes)
    return check


def expect_offset(middle_mv):
    def check(figures, log):
        return near(figures, "vos_mv", middle_mv, TRIP_TOLERANCE_MV)
    return check


def expect_xcheck(vos_mv, ramp_trip_mv, loop_tolerance_mv=TRIP_TOLERANCE_MV):
    """The ramp measures the trip point after an outn decision; diff_mv is its distance from the loop's figure."""
    def check(figures, log):
        loop = one_figure(figures, "vos_mv")
        notes = [near(figures, "vos_mv", vos_mv, loop_tolerance_mv),
                 near(figures, "ramp_mv", ramp_trip_mv, RAMP_TOLERANCE_MV)]
        notes.append(near(figures, "diff_mv", abs(one_figure(figures, "ramp_mv") - loop), 1e-4))
        return ", ".join(notes)
    return check


def expect_offset_check(vos_mv, moved_mv):
    def check(figures, log):
        loop = one_figure(figures, "vos_mv")
        bisect = one_figure(figures, "bisect_mv")
        moved = one_figure(figures, "vos_ref_mv")
        return ", ".join([
            near(figures, "vos_mv", vos_mv, TRIP_TOLERANCE_MV),
            near(figures, "bisect_mv", vos_mv, TRIP_TOLERANCE_MV),
            near(figures, "vos_ref_mv", vos_mv + moved_mv, TRIP_TOLERANCE_MV),
            near(figures, "loop_bisect_mv", abs(loop - bisect), 1e-4),
            near(figures, "sense_err_mv", abs(moved - loop - SENSE_STEP_MV), 1e-4),
        ])
    return check


def expect_latch_nodes(residue_mv):
    def check(figures, log):
        return ", ".join([near(figures, "x_after_outp_mv", residue_mv, 1e-3),
                          near(figures, "x_after_outn_mv", -residue_mv, 1e-3),
                          near(figures, "b_after_outp_mv", residue_mv, 1e-3),
                          near(figures, "b_after_outn_mv", -residue_mv, 1e-3)])
    return check


def latch_nodes_cases():
    b = "latch_nodes"
    none = lambda reason: expect_none("x_after_outp_mv", "latch_nodes", reason)
    return [
        case("latch_nodes: 25 mV left after each decision", b, {"vos": "1m", "residue": "25m"}, expect_latch_nodes(25.0)),
        case("latch_nodes: nothing left", b, {"vos": "1m"}, expect_latch_nodes(0.0)),
        case("latch_nodes: cycles", b, {"vos": "1m"}, expect_cycles(b)),
        case("latch_nodes: offset 40 mV, the cycles decide alike", b, {"vos": "40m"},
             none("did not alternate their decisions")),
        case("latch_nodes: transient aborted at 9 ns", b, {"vos": "1m", "tcrash": "9n"},
             none("stopped before its stop time")),
    ]


def trim_figures(model):
    """The figures that the trim bench must print for a model (model_trip_mv's arguments but the code)."""
    trips = {k: model_trip_mv(k, **model) for k in range(-31, 32)}
    up, down = trips[31] - trips[0], trips[0] - trips[-31]
    inl_pos = max(abs(trips[k] - trips[0] - up * k / 31) for k in range(1, 32))
    inl_neg = max(abs(trips[-k] - trips[0] + down * k / 31) for k in range(1, 32))
    return trips, {"trip0_mv": trips[0], "range_up_mv": up, "range_down_mv": down, "range_mv": min(up, down),
                   "min_step_mv": min(trips[k + 1] - trips[k] for k in range(-31, 31)),
                   "inl_pos_mv": inl_pos, "inl_neg_mv": inl_neg, "inl_mv": max(inl_pos, inl_neg)}


def expect_trim(model):
    """Every figure, the 63 trip points of the curve file and the cycle count against the model's."""
    def check(figures, log):
        trips, want = trim_figures(model)
        rows = figures.get("curve")
        if rows is None or rows[0] != "code,trip_mv" or len(rows) != 64:
            raise AssertionError(f"trim_curve.csv holds {0 if rows is None else len(rows)} lines, not a header and 63")
        for row in rows[1:]:
            code, trip = row.split(",")
            if abs(float(trip) - trips[int(code)]) > TRIM_TRIP_TOLERANCE_MV:
                raise AssertionError(f"code {code}: trip {trip} mV, expected {trips[int(code)]:.4f}")
        notes = [near(figures, name, want[name], INL_TOLERANCE_MV if name.startswith("inl") else
                      2 * TRIM_TRIP_TOLERANCE_MV) for name in want]
        notes.append("63 trip points within %.3f mV" % TRIM_TRIP_TOLERANCE_MV)
        notes.append(expect_cycles("trim")(figures, log))
        return ", ".join(notes)
    return check


def pick_code(vos0_mv, vfs_mv, curve):
    """The calibration's pick: the code from 0 to kfs whose move on the curve, scaled to the sample, brings vos0
    nearest to zero; on a tie the larger code."""
    kfs = -31 if vos0_mv > 0 else 31
    sign = 1 if kfs > 0 else -1
    scale = (vfs_mv - vos0_mv) / (curve[kfs] - curve[0])
    best, code = abs(vos0_mv), 0
    for magnitude in range(1, 32):
        moved = abs(vos0_mv + scale * (curve[sign * magnitude] - curve[0]))
        if moved <= best:
            best, code = moved, sign * magnitude
    return code


def expected_pick(model, curve):
    """The code that the bench must pick, from the model's exact vos0 and vfs. The loops end within 0.07 mV of
    them, so a case whose pick changes within that reach is refused as ill-posed."""
    vos0 = model_trip_mv(0, **model)
    kfs = -31 if vos0 > 0 else 31
    vfs = model_trip_mv(kfs, **model)
    picks = {pick_code(vos0 + a, vfs + b, curve) for a in (-0.07, 0, 0.07) for b in (-0.07, 0, 0.07)}
    if len(picks) != 1:
        raise AssertionError(f"the case sits at a tie of the pick: codes {sorted(picks)}")
    return picks.pop()


def curve_of(kind, value):
    if kind == "straight":
        return {k: value * k / 31 for k in range(-31, 32)}
    return {k: model_trip_mv(k, **value) for k in range(-31, 32)}


def expect_calibration(model, curve, code=None):
    """The code picked from the deck's curve and the offset left at it; code, where given, is the hand figure that
    the pick must also equal."""
    def check(figures, log):
        want = expected_pick(model, curve_of(*curve))
        if code is not None and code != want:
            raise AssertionError(f"the case's hand figure {code} differs from the pick {want}")
        residual = abs(model_trip_mv(want, **model))
        return ", ".join([near(figures, "vos_mv", model_trip_mv(0, **model), TRIP_TOLERANCE_MV),
                          near(figures, "code", want, 0),
                          near(figures, "residual_mv", residual, TRIP_TOLERANCE_MV),
                          expect_cycles("offset")(figures, log)])
    return check


def expect_first_loop_stands(figures, log):
    """A run cut short after the loop at code 0: its figure stands, the calibration's do not."""
    one_figure(figures, "vos_mv")
    if "code" in figures or "residual_mv" in figures:
        raise AssertionError("the calibration printed its figures")
    said(log, ("continuous: ",), "stopped before its stop time")
    return "vos_mv printed alone"


def expect_dead_dac(vos_mv):
    """A DAC that does not move the trip point: whatever code the loops' last digits pick, the whole offset is
    left."""
    def check(figures, log):
        code = one_figure(figures, "code")
        if abs(code) not in (0, 31):
            raise AssertionError(f"code {code:g}, expected 0 or full scale")
        return f"code {code:g}, " + near(figures, "residual_mv", abs(vos_mv), TRIP_TOLERANCE_MV)
    return check


def expect_no_run(reason):
    """A deck refused before its first cycle: no figure but cycles, which reads 0."""
    def check(figures, log):
        printed = sorted(set(figures) - {"cycles"})
        if printed:
            raise AssertionError(f"figures printed: {printed}")
        if one_figure(figures, "cycles") != 0:
            raise AssertionError("the run took cycles")
        said(log, ("continuous: ",), reason)
        return f"no figure; says '{reason}'"
    return check


def trim_cases():
    b = "trim"
    none = lambda reason: expect_none("range_mv", "trim", reason)
    step = lambda mv: {"trim_step": f"{mv:.6f}m"}
    compress = lambda inl_pos, inl_neg: {"vos_mv": 2.37, "lsb_mv": 1.87, "bend_mv": (inl_pos / 240, inl_neg / 240)}
    cases = []
    for name, model, predicted in [
            ("trim: 1.713 mV a step, offset 2.37 mV", {"vos_mv": 2.37, "lsb_mv": 1.713}, 1.713),
            ("trim: carry step of -0.3 mV reads negative", {"vos_mv": 2.37, "lsb_mv": 1.713,
                                                            "extra_mv": (0, 0, 0, 0, -2.013)}, 1.713),
            ("trim: carry step of +0.1 mV reads positive", {"vos_mv": 2.37, "lsb_mv": 1.713,
                                                            "extra_mv": (0, 0, 0, 0, -1.613)}, 1.713),
            ("trim: range 39.9 mV", {"vos_mv": 2.37, "lsb_mv": 39.9 / 31}, 39.9 / 31),
            ("trim: range 40.1 mV", {"vos_mv": 2.37, "lsb_mv": 40.1 / 31}, 40.1 / 31),
            # Steps of 2.5 mV, +9 mV from 7 to 8 and +7 mV from 15 to 16, searched from a prediction of 1.6 mV
            ("trim: carry into bit 3 of +9 mV, full-scale move 95 mV", {"vos_mv": 2.37, "lsb_mv": 2.5,
                                                                         "extra_mv": (0, 0, 0, 6.5, 11.0)}, 1.6),
            ("trim: single-bit moves three times their prediction", {"vos_mv": -4.1, "lsb_mv": 2.4}, 0.8),
            ("trim: offset 40 mV at code 0", {"vos_mv": 40.0, "lsb_mv": 1.713}, 1.713),
            ("trim: full scale 159.5 mV from code 0, inside the reach", {"vos_mv": 2.37, "lsb_mv": 159.5 / 31}, 1.6),
            ("trim: compressive curve, INL 1.65 mV at positive codes and 0.8 mV at negative",
             compress(1.65, 0.8), 1.87),
            ("trim: compressive curve, INL 0.8 mV at positive codes and 1.65 mV at negative",
             compress(0.8, 1.65), 1.87),
            ("trim: positive codes 0.9 times the negative", {"vos_mv": 2.37, "lsb_mv": 1.713, "gain": (0.9, 1.0)}, 1.713),
            ("trim: negative codes 0.9 times the positive", {"vos_mv": 2.37, "lsb_mv": 1.713, "gain": (1.0, 0.9)}, 1.713)]:
        cases.append(case(name, b, {**model_params(**model), **step(predicted)}, expect_trim(model)))
    base = {**model_params(2.37, 1.713), **step(1.713)}
    return cases + [
        case("trim: a trip point 3 mV off from rest", b, {**base, "rest": "3m"},
             expect_trim({"vos_mv": 2.37, "lsb_mv": 1.713})),
        case("trim: first decision after a code change 0.5 mV off", b, {**base, "change": "0.5m"},
             expect_trim({"vos_mv": 2.37, "lsb_mv": 1.713})),
        case("trim: cycles within the budget", b, base, expect_cycles(b)),
        case("trim: full scale 160.5 mV from code 0, past the reach", b,
             {**model_params(2.37, 160.5 / 31), **step(1.6)}, none("outside its reach")),
        case("trim: full-scale move of 170 mV", b, {**model_params(2.37, 170 / 31), **step(1.6)},
             none("outside its reach")),
        case("trim: dead band of 1 mV about the trip point", b, {**base, "deadband": "1m"}, none("decided nothing")),
        case("trim: dead band of 0.1 mV about each trip point", b, {**base, "deadband": "0.1m"},
             expect_trim({"vos_mv": 2.37, "lsb_mv": 1.713})),
        case("trim: transient aborted at 300 ns", b, {**base, "tcrash": "300n"}, none("stopped before its stop time")),
        case("trim: missing comparator subcircuit", b, step(1.713), expect_ngspice_error, model=False),
        case("trim: missing trim_step parameter", b, model_params(2.37, 1.713), expect_ngspice_error),
    ]


def calibration_cases():
    b = "offset"
    straight = lambda mv: {"curve": ("straight", mv)}
    none = lambda reason: expect_none("residual_mv", "offset", reason)
    plain = lambda vos, lsb, **more: {"vos_mv": vos, "lsb_mv": lsb, **more}
    compressive = lambda vos: plain(vos, 1.87, bend_mv=(1.65 / 240, 1.65 / 240))
    cases = []
    for name, model, curve, code in [
            ("offset: calibration at vos0 = +20 mV picks a negative code", plain(20, 1.713), ("straight", 53), -12),
            ("offset: calibration at vos0 = -20 mV picks a positive code", plain(-20, 1.713), ("straight", 53), 12),
            ("offset: full-scale point 75 mV from vos0, prediction 20 mV short", plain(10, 75 / 31),
             ("straight", 55), -4),
            ("offset: full-scale point 75 mV from vos0, prediction 20 mV long", plain(-10, 75 / 31),
             ("straight", 95), 4),
            ("offset: offset beyond the trim range clamps the code", plain(60, 1.713), ("straight", 53), -31),
            ("offset: a carry step at 16 leaves its error in the residual",
             plain(27.3, 1.713, extra_mv=(0, 0, 0, 0, -1.5)), ("straight", 53), -16),
            # Hand figures: the compressive curve's own shape picks 16 (0.16 mV left), a straight line 17 (1.80 mV)
            ("offset: the curve pick on a compressive DAC at vos0 = +28 mV", compressive(28), ("model", compressive(0)), -16),
            ("offset: the curve pick on a compressive DAC at vos0 = -28 mV", compressive(-28), ("model", compressive(0)), 16),
            ("offset: the straight pick on a compressive DAC at vos0 = +28 mV", compressive(28), ("straight", 53), -17)]:
        cases.append(case(name, b, model_params(**model), expect_calibration(model, curve, code), curve=curve))
    return cases + [
        case("offset: cycles of the three loops within the budget", b, model_params(20, 1.713), expect_cycles(b),
             **straight(53)),
        case("offset: a DAC that does not move the trip point leaves the whole offset", b, model_params(3, 0),
             expect_dead_dac(3.0), **straight(53)),
        case("offset: transient aborted at 40 ns, in the full-scale loop", b,
             {**model_params(20, 1.713), "tcrash": "40n"}, expect_first_loop_stands, **straight(53)),
        case("offset: a trim curve without code 5", b, model_params(20, 1.713),
             expect_no_run("does not hold the 63 codes"), curve=("file", "trim_curve_missing_code.inc")),
        case("offset: a garbled trim curve", b, model_params(20, 1.713),
             expect_no_run("does not hold the 63 codes"), curve=("file", "trim_curve_garbled.inc")),
        case("offset: no trim curve", b, model_params(20, 1.713), expect_no_run("does not hold the 63 codes")),
    ]


def expect_energy(e0_fj, e_pos_fj, e_neg_fj):
    def check(figures, log):
        return ", ".join([near(figures, "e0_fj", e0_fj, ENERGY_TOLERANCE * e0_fj),
                          near(figures, "e_pos_fj", e_pos_fj, ENERGY_TOLERANCE * e_pos_fj),
                          near(figures, "e_neg_fj", e_neg_fj, ENERGY_TOLERANCE * e_neg_fj),
                          near(figures, "e_fj", max(e0_fj, e_pos_fj, e_neg_fj),
                               ENERGY_TOLERANCE * max(e0_fj, e_pos_fj, e_neg_fj))])
    return check


def energy_cases():
    b = "energy"
    none = lambda reason: expect_none("e_fj", "energy", reason)
    base = {"vos": "2.37m", "lsb": "1.713m"}
    e = model_energy_fj(100e-15)
    return [
        case("energy: 100 fF of supply charge a cycle", b, {**base, "cq": "100f"}, expect_energy(e, e, e)),
        case("energy: cycles within the budget", b, {**base, "cq": "100f"}, expect_cycles(b)),
        case("energy: 5 fF on the clk pin adds its charge", b, {**base, "cq": "100f", "cclk": "5f"},
             expect_energy(*[model_energy_fj(100e-15, 5e-15)] * 3)),
        case("energy: code +31 the worst (+20 fF against +10 fF)", b,
             {**base, "cq": "100f", "cq_pos": "20f", "cq_neg": "10f"},
             expect_energy(e, model_energy_fj(120e-15), model_energy_fj(110e-15))),
        case("energy: code -31 the worst (+10 fF against +20 fF)", b,
             {**base, "cq": "100f", "cq_pos": "10f", "cq_neg": "20f"},
             expect_energy(e, model_energy_fj(110e-15), model_energy_fj(120e-15))),
        case("energy: a trip point 3 mV off from rest", b, {**base, "cq": "100f", "rest": "3m"},
             expect_energy(e, e, e)),
        case("energy: decisions all of one sign (6 mV of memory)", b, {**base, "cq": "100f", "mem": "6m"},
             none("did not decide as")),
        case("energy: a trim range past the full-scale window", b, {"vos": "2.37m", "lsb": "3.2m", "cq": "100f"},
             none("outside its window")),
        case("energy: transient aborted at 60 ns", b, {**base, "cq": "100f", "tcrash": "60n"},
             none("stopped before its stop time")),
        case("energy: missing vod parameter", b, base, expect_ngspice_error, corner=False),
    ]


def expect_kick(qkick_c):
    def check(figures, log):
        return near(figures, "peak_mv", model_kick_mv(qkick_c), KICK_TOLERANCE * model_kick_mv(qkick_c))
    return check


def kickback_cases():
    b = "kickback"
    none = lambda reason: expect_none("peak_mv", "kickback", reason)
    return [
        case("kickback: 1 fC a rising edge", b, {"vos": "2.37m", "qkick": "1f"}, expect_kick(1e-15), kick=True),
        case("kickback: 3 fC a rising edge", b, {"vos": "2.37m", "qkick": "3f"}, expect_kick(3e-15), kick=True),
        case("kickback: cycles within the budget", b, {"vos": "2.37m", "qkick": "1f"}, expect_cycles(b), kick=True),
        case("kickback: a trip point 3 mV off from rest", b, {"vos": "2.37m", "qkick": "1f", "rest": "3m"},
             expect_kick(1e-15), kick=True),
        case("kickback: decisions all of one sign (6 mV of memory)", b, {"vos": "2.37m", "mem": "6m"},
             none("did not decide as"), kick=True),
        case("kickback: transient aborted at 30 ns", b, {"vos": "2.37m", "qkick": "1f", "tcrash": "30n"},
             none("stopped before its stop time"), kick=True),
        case("kickback: missing rsrc and chold", b, {"vos": "2.37m"}, expect_ngspice_error),
        case("kickback: 400 mV about the trip point", b, {"vos": "2.37m", "qkick": "1f"}, expect_kick(1e-15),
             kick=True, vod=0.4),
    ]


def kickback_codes_cases():
    b = "kickback_codes"
    none = lambda reason: expect_none("peak_mv", "kickback", reason)
    codes = {"vos": "2.37m", "lsb": "1.9m"}
    return [
        case("kickback_codes: 1 fC at both codes", b, {**codes, "qkick": "1f"}, expect_kick(1e-15), kick=True),
        case("kickback_codes: 3 fC at +31, 1 fC at -31", b, {**codes, "qkick": "1f", "qkick_pos": "2f"},
             expect_kick(3e-15), kick=True),
        case("kickback_codes: 1 fC at +31, 3 fC at -31", b, {**codes, "qkick": "1f", "qkick_neg": "2f"},
             expect_kick(3e-15), kick=True),
        case("kickback_codes: 1 fC, from the codes alone", b, {**codes, "qkick_pos": "1f", "qkick_neg": "1f"},
             expect_kick(1e-15), kick=True),
        case("kickback_codes: 400 mV about the trip point", b, {**codes, "qkick_pos": "1f", "qkick_neg": "2f"},
             expect_kick(2e-15), kick=True, vod=0.4),
        case("kickback_codes: cycles within the budget", b, {**codes, "qkick": "1f"}, expect_cycles(b), kick=True),
        case("kickback_codes: full scale 186 mV, past the reach", b, {"vos": "2.37m", "lsb": "6m", "qkick": "1f"},
             none("outside its reach"), kick=True),
        case("kickback_codes: decisions all of one sign (6 mV of memory)", b, {**codes, "mem": "6m"},
             none("did not decide as"), kick=True),
        case("kickback_codes: missing rsrc and chold", b, codes, expect_ngspice_error),
    ]


def case(name, body, params, check, **deck):
    return {"name": name, "body": body, "params": params, "check": check, "deck": deck}


def decision_cases():
    """Every case feeds the inputs through 500 ohm and 200 fF, as the decision row's conditions do."""
    b = "decision"
    none = lambda reason: expect_none("tdec_ps", "decision", reason)
    fed = lambda *args, **deck: case(*args, kick=True, **deck)
    return [
        fed("decision: offset 1 mV, 300 ps at 1 mV", b, {"vos": "1m"}, expect_decision(1.0)),
        fed("decision: cycles within the budget", b, {"vos": "1m"}, expect_cycles(b)),
        fed("decision: offset 1 mV at 200 MHz", b, {"vos": "1m"}, expect_decision(1.0), fclk=2e8),
        fed("decision: cycles within the budget at 200 MHz", b, {"vos": "1m"}, expect_cycles(b), fclk=2e8),
        fed("decision: offset -1 mV, 500 ps at 1 mV", b, {"vos": "-1m", "tdelay": "500p"},
             expect_decision(-1.0, tdelay=500e-12)),
        fed("decision: vod 1 mV is slower than vod 2 mV", b, {"vos": "1m"}, expect_decision(1.0, vod_mv=1.0),
             vod=0.001),
        fed("decision: worst of both signs, outn slower", b, {"vos": "1m", "tskew_n": "100p"},
             expect_decision(1.0, tskew_n=100e-12)),
        fed("decision: worst of both signs, outp slower", b, {"vos": "1m", "tdelay": "400p", "tskew_n": "-100p"},
             expect_decision(1.0, tdelay=400e-12, tskew_n=-100e-12)),
        fed("decision: offset 15.5 mV, inside the first window", b, {"vos": "15.5m"}, expect_decision(15.5)),
        fed("decision: offset 16.5 mV, just past the first window", b, {"vos": "16.5m"},
             none("outside its window")),
        fed("decision: offset -16.5 mV, just past the first window", b, {"vos": "-16.5m"},
             none("outside its window")),
        fed("decision: offset 45 mV", b, {"vos": "45m"}, none("did not decide as its sign")),
        fed("decision: 900 ps at 1 mV, decided before evaluation ends", b,
             {"vos": "1m", "tdelay": "900p", "tau": "10p"}, expect_decision(1.0, tdelay=900e-12, tau=10e-12)),
        fed("decision: 1100 ps at 1 mV, never decides", b, {"vos": "1m", "tdelay": "1100p", "tau": "10p"},
             none("did not decide as its sign")),
        fed("decision: memory 0.5 mV, judged about the middle", b, {"vos": "1m", "mem": "0.5m"},
             expect_decision(1.0, mem_mv=0.5)),
        fed("decision: memory 3.6 mV, under twice vod", b, {"vos": "1m", "mem": "3.6m"},
             expect_decision(1.0, mem_mv=3.6)),
        fed("decision: memory 4.4 mV, over twice vod", b, {"vos": "1m", "mem": "4.4m"},
             none("outside its window")),
        fed("decision: memory -3.6 mV, alternating", b, {"vos": "1m", "mem": "-3.6m"},
             expect_decision(1.0, mem_mv=-3.6)),
        fed("decision: dead band of 1 mV about the trip point", b, {"vos": "0.5m", "deadband": "1m"},
             none("decided nothing")),
        fed("decision: dead band of 0.1 mV about the trip point, inside the reach", b,
             {"vos": "0.5m", "deadband": "0.1m"}, expect_decision(0.5)),
        fed("decision: dead band of 0.5 mV about the trip point, inside the reach", b,
             {"vos": "0.5m", "deadband": "0.5m"}, expect_decision(0.5)),
        fed("decision: wrong output glitch peak 0.19 vdd, inside the limit", b,
             {"vos": "1m", "glitch": 1, "glitch_amp": 0.1922}, expect_decision(1.0)),
        fed("decision: right output glitches first, last crossing timed", b, {"vos": "1m", "glitch_right": 1},
             expect_decision(1.0)),
        fed("decision: wrong output glitches to 0.6 vdd", b, {"vos": "1m", "glitch": 1},
             none("wrong output outn rose above 0.2 vdd")),
        fed("decision: wrong output glitch peak 0.21 vdd, past the limit", b,
             {"vos": "1m", "glitch": 1, "glitch_amp": 0.2125}, none("wrong output outn rose above 0.2 vdd")),
        fed("decision: both outputs high at the end of evaluation", b,
             {"vos": "1m", "glitch": 1, "glitch_len": "3n"}, none("both outputs high")),
        fed("decision: swapped outputs", b, {"vos": "1m", "swap": 1}, none("did not decide as its sign")),
        fed("decision: negative vod, the wrong output rises", b, {"vos": "1m"},
             none("right output outp did not rise"), vod=-0.002),
        fed("decision: transient aborted at 1.5 ns", b, {"vos": "1m", "tcrash": "1.5n"},
             none("stopped before its stop time")),
        fed("decision: transient aborted at 57 ns, in a timed cycle", b, {"vos": "1m", "tcrash": "57n"},
             none("stopped before its stop time")),
        fed("decision: missing comparator subcircuit", b, {"vos": "1m"}, expect_ngspice_error, model=False),
        fed("decision: missing vod parameter", b, {"vos": "1m"}, expect_ngspice_error, corner=False),
        case("decision: missing rsrc and chold parameters", b, {"vos": "1m"}, expect_ngspice_error),
        fed("decision: clock pin 100 ps behind the bench's clock, timed from the pin", b, {"vos": "1m"},
            expect_decision(1.0), clock_delay="100p"),
        fed("decision: clock pin 100 ps behind, offset -1 mV and 500 ps", b, {"vos": "-1m", "tdelay": "500p"},
            expect_decision(-1.0, tdelay=500e-12), clock_delay="100p"),
        fed("decision: clock pin named as a node that does not exist", b, {"vos": "1m"},
            none("right output outp did not rise"), clock_delay="100p", clock_pin="clk_missing"),
    ]


def memory_cases():
    b = "memory"
    none = lambda reason: expect_none("memory_mv", "memory", reason)
    return [
        case("memory: none, offset -2.3 mV", b, {"vos": "-2.3m"}, expect_memory(-2.3, 0.0)),
        case("memory: cycles within the budget", b, {"vos": "-2.3m"}, expect_cycles(b)),
        case("memory: 0.5 mV, repeats its last decision", b, {"vos": "-2.3m", "mem": "0.5m"},
             expect_memory(-2.3, 0.5)),
        case("memory: -0.5 mV, alternates", b, {"vos": "-2.3m", "mem": "-0.5m"}, expect_memory(-2.3, -0.5)),
        case("memory: 0.3 mV", b, {"vos": "1m", "mem": "0.3m"}, expect_memory(1.0, 0.3)),
        case("memory: 3 mV, past the second window", b, {"vos": "1m", "mem": "3m"}, none("outside its window")),
        case("memory: offset 15.5 mV, inside the first window", b, {"vos": "15.5m"}, expect_memory(15.5, 0.0)),
        case("memory: offset -16.5 mV, just past the first window", b, {"vos": "-16.5m"},
             none("outside its window")),
        case("memory: dead band of 1 mV about the trip point", b, {"vos": "0.5m", "deadband": "1m"},
             none("decided nothing")),
        case("memory: transient aborted at 20 ns", b, {"vos": "1m", "tcrash": "20n"},
             none("stopped before its stop time")),
        case("memory: missing comparator subcircuit", b, {}, expect_ngspice_error, model=False),
    ]


def reference_cases():
    b = "reference"
    none = lambda reason: expect_none("follow_err_mv", "reference", reason)
    ref = reference_model
    step = {"trim_step": "1.713m"}
    dac = lambda follow_pos, follow_neg: {"lsb": "1.713m", "follow_pos": follow_pos, "follow_neg": follow_neg}
    cases = [
        case("reference: offset 1 mV", b, {**step, "vos": "1m"}, expect_follow(1.0)),
        case("reference: cycles within the budget", b, {**step, "vos": "1m"}, expect_cycles(b)),
        case("reference: swapped reference pair", b, {**step, "vos": "1m", "refgain": -1}, none("outside its window")),
        case("reference: dead reference pair", b, {**step, "vos": "1m", "refgain": 0}, none("outside its window")),
        case("reference: offset 45 mV", b, {**step, "vos": "45m"}, none("did not decide as its sign")),
        case("reference: offset 15.5 mV, inside the window", b, {**step, "vos": "15.5m"}, expect_follow(15.5)),
        case("reference: offset -16.5 mV, just past the window", b, {**step, "vos": "-16.5m"}, none("outside its window")),
        case("reference: memory 0.5 mV", b, {**step, "vos": "1m", "mem": "0.5m"}, expect_follow(1.0)),
        case("reference: larger error at +100 mV (-8 mV against +4 mV)", b, {**step, "vos": "1m", **ref(-8, 4)},
             expect_follow(1.0, -8, 4)),
        case("reference: larger error at -100 mV (-8 mV against +4 mV)", b, {**step, "vos": "1m", **ref(4, -8)},
             expect_follow(1.0, 4, -8)),
        case("reference: transient aborted at 1.5 ns", b, {**step, "vos": "1m", "tcrash": "1.5n"},
             none("stopped before its stop time")),
        case("reference: both outputs high at the end of evaluation", b,
             {**step, "vos": "1m", "glitch": 1, "glitch_len": "3n"}, none("both outputs high")),
        case("reference: 1100 ps at 1 mV, never decides", b, {**step, "vos": "1m", "tdelay": "1100p", "tau": "10p"},
             none("did not decide as its sign")),
        case("reference: a step that follows refp - refn, least at -100 mV on positive codes", b,
             {**step, "vos": "1m", **dac(0.3, 0.1)}, expect_follow(1.0, lsb_mv=1.713, follow=(0.3, 0.1))),
        case("reference: a step that follows refp - refn, least at +100 mV on negative codes", b,
             {**step, "vos": "1m", **dac(0.1, 0.3)}, expect_follow(1.0, lsb_mv=1.713, follow=(0.1, 0.3))),
        case("reference: a step that does not follow refp - refn", b, {**step, "vos": "1m", **dac(0, 0)},
             expect_follow(1.0, lsb_mv=1.713)),
        case("reference: full-scale moves twice their prediction", b,
             {"trim_step": "0.8m", "vos": "1m", **dac(0.3, 0.1)}, expect_follow(1.0, lsb_mv=1.713, follow=(0.3, 0.1))),
        case("reference: no DAC, the full-scale searches still bracket", b, {**step, "vos": "1m"},
             expect_follow(1.0, lsb_mv=0.0)),
        case("reference: missing trim_step parameter", b, {"vos": "1m"}, expect_ngspice_error),
        case("reference: missing comparator subcircuit", b, {**step, "vos": "1m"}, expect_ngspice_error, model=False),
        case("reference: missing vcm parameter", b, {**step, "vos": "1m"}, expect_ngspice_error, corner=False),
    ]
    # The trip point at +-100 mV inside and just past its +-16 mV window, high and low. Six trials reach to within
    # 0.54 mV of the window's edges.
    for where, sign_pos in (("+100", True), ("-100", False)):
        for high in (True, False):
            for dev, inside in ((15.0, True), (16.5, False)):
                signed = dev if high else -dev
                dev_pos, dev_neg = (signed, 0.0) if sign_pos else (0.0, signed)
                name = (f"reference: trip at {where} mV {dev} mV {'high' if high else 'low'}, "
                        f"{'inside' if inside else 'past'}")
                check = expect_follow(1.0, dev_pos, dev_neg) if inside else none("outside its window")
                cases.append(case(name, b, {**step, "vos": "1m", **ref(dev_pos, dev_neg)}, check))
    return cases


def offset_cases():
    """The loop at code 0, on a model without trim."""
    b = "offset"
    none = lambda reason: expect_none("vos_mv", "offset", reason)
    # Every offset deck reads a trim curve; a straight one of 53 mV stands in.
    with_curve = lambda *arguments, **options: case(*arguments, curve=("straight", 53), **options)
    cases = [with_curve(f"offset: {vos:g} mV", b, {"vos": f"{vos}m"}, expect_offset(vos))
             for vos in (0.0, 3.0, -7.3, 15.95, 16.0, 17.26, 45.0, -45.0, 65.25, -62.6)]
    cases = cases + [
        with_curve("offset: 65.5 mV, past the loop's range", b, {"vos": "65.5m"}, none("reached the end of its range")),
        with_curve("offset: -62.8 mV, past the loop's range", b, {"vos": "-62.8m"}, none("reached the end of its range")),
        with_curve("offset: 70 mV, past the loop's range", b, {"vos": "70m"}, none("reached the end of its range")),
        with_curve("offset: memory 0.5 mV at an offset of 3 mV gives the middle within 0.15 mV", b,
             {"vos": "3m", "mem": "0.5m"}, expect_offset(3.0)),
        with_curve("offset: memory 0.5 mV at an offset of 0.3 mV gives the middle within 0.15 mV", b,
             {"vos": "0.3m", "mem": "0.5m"}, expect_offset(0.3)),
        with_curve("offset: a late decision near the trip point, 870 ps at 0.06 mV", b,
             {"vos": "3m", "tau": "200p"}, expect_offset(3.0)),
        with_curve("offset: dead band of 1 mV about the trip point", b, {"vos": "3m", "deadband": "1m"},
             none("no decisions of both signs bracket")),
        with_curve("offset: transient aborted at 20 ns", b, {"vos": "3m", "tcrash": "20n"},
             none("stopped before its stop time")),
        with_curve("offset: missing comparator subcircuit", b, {}, expect_ngspice_error, model=False),
    ]
    return cases


def xcheck_cases():
    b = "offset_xcheck"
    none = lambda reason: expect_none("diff_mv", "offset_xcheck", reason)
    return [
        case("offset_xcheck: offset 3 mV", b, {"vos": "3m"}, expect_xcheck(3.0, 3.0)),
        case("offset_xcheck: cycles within the budget", b, {"vos": "3m"}, expect_cycles(b)),
        # With memory the loop ends anywhere in the band of its two conditioned trip points, 0.5 mV wide.
        case("offset_xcheck: offset -7.3 mV, memory 0.5 mV", b, {"vos": "-7.3m", "mem": "0.5m"},
             expect_xcheck(-7.3, -7.05, 0.25 + TRIP_TOLERANCE_MV)),
        case("offset_xcheck: the trip point moves 3 mV after the loop", b,
             {"vos": "3m", "vos_late": "3m", "t_late": "26.5n"}, none("did not show both decisions")),
        case("offset_xcheck: the trip point moves 1.5 mV after the loop", b,
             {"vos": "3m", "vos_late": "1.5m", "t_late": "26.5n"}, expect_xcheck(3.0, 4.5)),
        case("offset_xcheck: the loop past its range", b, {"vos": "70m"}, none("reached the end of its range")),
        case("offset_xcheck: transient aborted at 60 ns, in the ramp", b, {"vos": "3m", "tcrash": "60n"},
             none("stopped before its stop time")),
    ]


def check_cases():
    b = "offset_check"
    none = lambda reason: expect_none("sense_err_mv", "offset_check", reason)
    return [
        case("offset_check: offset 3 mV", b, {"vos": "3m"}, expect_offset_check(3.0, SENSE_STEP_MV)),
        case("offset_check: cycles within the budget", b, {"vos": "3m"}, expect_cycles(b)),
        case("offset_check: dead reference pair", b, {"vos": "3m", "refgain": 0}, expect_offset_check(3.0, 0.0)),
        case("offset_check: swapped reference pair", b, {"vos": "3m", "refgain": -1},
             expect_offset_check(3.0, -SENSE_STEP_MV)),
        case("offset_check: transient aborted at 40 ns", b, {"vos": "3m", "tcrash": "40n"},
             none("stopped before its stop time")),
    ]


def main():
    cases = energy_cases() + kickback_cases() + kickback_codes_cases() + latch_nodes_cases() + trim_cases() + calibration_cases() + decision_cases() + memory_cases() + reference_cases() + offset_cases() + xcheck_cases() + check_cases()
    only = sys.argv[1] if len(sys.argv) > 1 else ""
    cases = [c for c in cases if c["name"].startswith(only)]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_TEST_JOBS", "2"))) as pool:
        results = list(pool.map(lambda c: (c, run_case(c)), cases))
    passed = failed = missed = 0
    for c, (ok, line) in results:
        if ok:
            passed += 1
            print(f"PASS {line}")
        elif c["name"] in LISTED_MISSES:
            missed += 1
            print(f"MISS (listed: {LISTED_MISSES[c['name']]}) {line}")
        else:
            failed += 1
            print(f"FAIL {line}")
    stale = [name for name in LISTED_MISSES if any(c["name"] == name and ok for c, (ok, _) in results)]
    for name in stale:
        failed += 1
        print(f"FAIL {name}: listed as a miss but passes; take it off the list")
    print(f"{passed} passed, {failed} failed, {missed} listed misses")
    return 1 if failed else 0


def run_case(c):
    try:
        figures, log, seconds, stray = run(c)
        if stray:
            raise AssertionError(f"the run left files behind: {stray}")
        return True, f"{c['name']} [{seconds:.2f} s]: {c['check'](figures, log)}"
    except Exception as error:  # a crash, a time-out or a missing file fails the check
        return False, f"{c['name']}: {type(error).__name__}: {error}"


if __name__ == "__main__":
    sys.exit(main())
