"""Tests of the decision and reference bench bodies (tb/decision.inc, tb/reference.inc) on a behavioural comparator.

Run from the project root: python3 tests/bench_test.py
Each deck in tests/cases/bench/ sets the corner's parameters, includes the behavioural comparator and the bench
body as it is, and runs with plain ngspice -b in an empty temporary folder. One line a check; the last line reads
"N passed, M failed"; the exit status is non-zero when a check fails.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
import time

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "bench")

# The behavioural comparator drives each output with the delayed clock's ramp through R_out * C_out.
CLOCK_EDGE_S = 20e-12
OUTPUT_TAU_S = 1e3 * 20e-15
DELAY_TOLERANCE_PS = 5.0
TRIP_TOLERANCE_MV = 0.15
CYCLE_BUDGET = 30
# The bisection from 40 mV to 0.15 mV takes at most 9 trials (the first sits 1.37 mV off the middle); 2 timed
# trials follow.
CYCLES_OF_A_FULL_RUN = 11
# The reference bench: three bisections of at most 9 trials each, at reference differences of 0, +100 mV and
# -100 mV.
REFERENCE_STEP_MV = 100.0
REFERENCE_CYCLES_OF_A_FULL_RUN = 27
# Each trip lies within half the final bracket of the true one, so a difference of two within the whole bracket.
FOLLOW_TOLERANCE_MV = 2 * TRIP_TOLERANCE_MV

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def filtered_ramp(t):
    """Fraction of its final value that an RC output reaches t after a linear ramp of CLOCK_EDGE_S starts."""
    tau, tr = OUTPUT_TAU_S, CLOCK_EDGE_S
    if t <= 0:
        return 0.0
    if t <= tr:
        return (t - tau * (1 - math.exp(-t / tau))) / tr
    return 1 - tau / tr * (math.exp(tr / tau) - 1) * math.exp(-t / tau)


def known_delay_ps(tdelay_s):
    """Clock's 50 % crossing to the output's 50 % crossing: the line's delay plus the RC's 50 % point on the
    delayed ramp, less the clock's own 50 % point, which lies half an edge after the ramp starts."""
    lo, hi = 0.0, CLOCK_EDGE_S + 20 * OUTPUT_TAU_S
    for _ in range(200):
        mid = (lo + hi) / 2
        if filtered_ramp(mid) < 0.5:
            lo = mid
        else:
            hi = mid
    return 1e12 * (tdelay_s + (lo + hi) / 2 - CLOCK_EDGE_S / 2)


def run(deck):
    """Runs one deck; returns (figures, stdout and stderr, transients run, seconds, stray files)."""
    path = os.path.join(CASES, deck)
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with tempfile.TemporaryDirectory() as folder:
        start = time.monotonic()
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=300)
        seconds = time.monotonic() - start
        stray = sorted(os.listdir(folder))
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), match.group(2)
            figures.setdefault(name, []).append(float(value))
    transients = sum(1 for line in done.stdout.splitlines() if line.startswith("No. of Data Rows"))
    return figures, done.stdout + done.stderr, transients, seconds, stray


def one_figure(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise AssertionError(f"{name} printed {len(values)} times, not once")
    return values[0]


def expect_figure(tdelay_s, trip_mv):
    def check(figures, log, transients):
        tdec = one_figure(figures, "tdec_ps")
        trip = one_figure(figures, "trip_mv")
        want = known_delay_ps(tdelay_s)
        if abs(tdec - want) > DELAY_TOLERANCE_PS:
            raise AssertionError(f"tdec_ps {tdec:.3f}, expected {want:.3f} within {DELAY_TOLERANCE_PS}")
        if abs(trip - trip_mv) > TRIP_TOLERANCE_MV:
            raise AssertionError(f"trip_mv {trip:.4f}, expected {trip_mv} within {TRIP_TOLERANCE_MV}")
        return f"tdec_ps {tdec:.3f} (expected {want:.3f}), trip_mv {trip:.4f}"
    return check


def expect_no_figure(reason):
    """The bench ran to its end (it printed cycles), printed no tdec_ps and said why."""
    def check(figures, log, transients):
        if "tdec_ps" in figures:
            raise AssertionError(f"tdec_ps printed: {figures['tdec_ps']}")
        one_figure(figures, "cycles")
        # Only the bench's own lines count: the deck's title, which ngspice echoes, may hold the same words.
        if not any(line.startswith("decision: ") and reason in line for line in log.splitlines()):
            raise AssertionError(f"no line of the bench says '{reason}'")
        return f"no tdec_ps; says '{reason}'"
    return check


def expect_ngspice_error(figures, log, transients):
    """A deck that ngspice cannot read: no figure at all, and ngspice says so."""
    if figures:
        raise AssertionError(f"figures printed: {sorted(figures)}")
    if "error" not in log.lower():
        raise AssertionError("ngspice reported no error")
    return "no figure; ngspice reports an error"


def expect_cycles_in_budget(figures, log, transients):
    cycles = one_figure(figures, "cycles")
    if cycles > CYCLE_BUDGET:
        raise AssertionError(f"cycles {cycles:g} over the budget of {CYCLE_BUDGET}")
    if cycles != transients or cycles > CYCLES_OF_A_FULL_RUN:
        raise AssertionError(f"cycles {cycles:g}, transients run {transients}, expected {CYCLES_OF_A_FULL_RUN}")
    return f"cycles {cycles:g} of {CYCLE_BUDGET}"


def reference_trips_mv(vos_mv, refgain=1.0, refbend=0.0):
    """The behavioural comparator's trip points of inp - inn at reference differences 0, +100 mV and -100 mV,
    and the follow error that the reference bench should print."""
    trip0, trip_pos, trip_neg = (vos_mv + refgain * dref + refbend * abs(dref)
                                 for dref in (0.0, REFERENCE_STEP_MV, -REFERENCE_STEP_MV))
    follow_err = max(abs(trip_pos - trip0 - REFERENCE_STEP_MV), abs(trip_neg - trip0 + REFERENCE_STEP_MV))
    return trip0, trip_pos, trip_neg, follow_err


def expect_follow(vos_mv, refgain=1.0, refbend=0.0):
    def check(figures, log, transients):
        want = reference_trips_mv(vos_mv, refgain, refbend)
        names = ("trip0_mv", "trip_pos_mv", "trip_neg_mv", "follow_err_mv")
        tolerances = (TRIP_TOLERANCE_MV, TRIP_TOLERANCE_MV, TRIP_TOLERANCE_MV, FOLLOW_TOLERANCE_MV)
        got = [one_figure(figures, name) for name in names]
        for name, value, expected, tolerance in zip(names, got, want, tolerances):
            if abs(value - expected) > tolerance:
                raise AssertionError(f"{name} {value:.4f}, expected {expected:.4f} within {tolerance}")
        return ", ".join(f"{name} {value:.4f} (expected {expected:.4f})" for name, value, expected in zip(names, got, want))
    return check


def expect_no_follow(reasons, trips=()):
    """The reference bench ran to its end (it printed cycles), printed no follow_err_mv, printed just the named
    trips, and said each reason in a line of its own."""
    def check(figures, log, transients):
        if "follow_err_mv" in figures:
            raise AssertionError(f"follow_err_mv printed: {figures['follow_err_mv']}")
        one_figure(figures, "cycles")
        printed = sorted(name for name in figures if name.startswith("trip"))
        if printed != sorted(trips):
            raise AssertionError(f"trips printed: {printed}, expected {sorted(trips)}")
        for reason in reasons:
            # Only the bench's own lines count: the deck's title, which ngspice echoes, may hold the same words.
            if not any(line.startswith("reference: ") and reason in line for line in log.splitlines()):
                raise AssertionError(f"no line of the bench says '{reason}'")
        return "no follow_err_mv; says " + "; ".join(f"'{reason}'" for reason in reasons)
    return check


def expect_reference_cycles_in_budget(figures, log, transients):
    cycles = one_figure(figures, "cycles")
    if cycles > CYCLE_BUDGET:
        raise AssertionError(f"cycles {cycles:g} over the budget of {CYCLE_BUDGET}")
    if cycles != transients or cycles > REFERENCE_CYCLES_OF_A_FULL_RUN:
        raise AssertionError(
            f"cycles {cycles:g}, transients run {transients}, expected {REFERENCE_CYCLES_OF_A_FULL_RUN}")
    return f"cycles {cycles:g} of {CYCLE_BUDGET}"


CHECKS = [
    ("a known offset 1 mV, delay 300 ps", "known_offset.sp", expect_figure(300e-12, 1.0)),
    ("f cycles within the budget", "known_offset.sp", expect_cycles_in_budget),
    ("g known offset at 200 MHz", "known_offset_200mhz.sp", expect_figure(300e-12, 1.0)),
    ("g cycles within the budget at 200 MHz", "known_offset_200mhz.sp", expect_cycles_in_budget),
    ("known offset -1 mV, delay 500 ps", "negative_offset.sp", expect_figure(500e-12, -1.0)),
    ("worst of both signs: outn slower", "outn_slower.sp", expect_figure(400e-12, 1.0)),
    ("worst of both signs: outp slower", "outp_slower.sp", expect_figure(400e-12, 1.0)),
    ("offset 19.5 mV, inside the window", "offset_inside_window.sp", expect_figure(300e-12, 19.5)),
    ("delay 900 ps, output high before evaluation ends", "late_inside.sp", expect_figure(900e-12, 1.0)),
    ("wrong output glitch peak 0.19 vdd, inside the limit", "glitch_inside.sp", expect_figure(300e-12, 1.0)),
    ("right output glitches first: last crossing timed", "glitch_right.sp", expect_figure(300e-12, 1.0)),
    ("b swapped outputs", "swapped.sp", expect_no_figure("outside the window")),
    ("c wrong output glitches to 0.6 vdd", "glitch.sp", expect_no_figure("wrong output outn rose above 0.2 vdd")),
    ("wrong output glitch peak 0.21 vdd, past the limit", "glitch_past.sp",
     expect_no_figure("wrong output outn rose above 0.2 vdd")),
    ("both outputs high at the end of evaluation", "both_high.sp", expect_no_figure("both outputs high")),
    ("d offset 45 mV", "offset_45mv.sp", expect_no_figure("outside the window")),
    ("offset 20.5 mV, just past the window", "offset_past_window.sp", expect_no_figure("outside the window")),
    ("offset -20.5 mV, just past the window", "offset_past_window_neg.sp", expect_no_figure("outside the window")),
    ("e transient aborted at 1.5 ns", "cut_short.sp", expect_no_figure("stopped before its stop time")),
    ("e delay 1000 ps, no rise within evaluation", "late_past.sp", expect_no_figure("did not rise during evaluation")),
    ("negative vod: the wrong output rises", "negative_vod.sp", expect_no_figure("right output outp did not rise")),
    ("missing comparator subcircuit", "no_comparator.sp", expect_ngspice_error),
    ("missing vod parameter", "no_vod.sp", expect_ngspice_error),
    ("reference a: known offset 1 mV", "reference_known_offset.sp", expect_follow(1.0)),
    ("reference d: cycles within the budget", "reference_known_offset.sp", expect_reference_cycles_in_budget),
    ("reference b: swapped reference pair", "reference_swapped.sp",
     expect_no_follow(["outside the window"], ("trip0_mv",))),
    ("reference c: dead reference pair", "reference_dead.sp",
     expect_no_follow(["outside the window"], ("trip0_mv",))),
    ("reference e: offset 45 mV", "reference_offset_45mv.sp", expect_no_follow(["outside the window"])),
    ("reference: offset 19.5 mV, inside the window", "reference_offset_inside.sp", expect_follow(19.5)),
    ("reference: offset -20.5 mV, just past the window", "reference_offset_past_neg.sp",
     expect_no_follow(["outside the window"])),
    ("reference: trip at +100 mV 19.5 mV high, inside", "reference_pos_high_inside.sp", expect_follow(1.0, 1.1, 0.095)),
    ("reference: trip at +100 mV 20.5 mV high, past", "reference_pos_high_past.sp",
     expect_no_follow(["outside the window"], ("trip0_mv", "trip_neg_mv"))),
    ("reference: trip at +100 mV 19.5 mV low, inside", "reference_pos_low_inside.sp", expect_follow(1.0, 0.9, -0.095)),
    ("reference: trip at +100 mV 20.5 mV low, past", "reference_pos_low_past.sp",
     expect_no_follow(["outside the window"], ("trip0_mv", "trip_neg_mv"))),
    ("reference: trip at -100 mV 19.5 mV high, inside", "reference_neg_high_inside.sp", expect_follow(1.0, 0.9, 0.095)),
    ("reference: trip at -100 mV 20.5 mV high, past", "reference_neg_high_past.sp",
     expect_no_follow(["outside the window"], ("trip0_mv", "trip_pos_mv"))),
    ("reference: trip at -100 mV 19.5 mV low, inside", "reference_neg_low_inside.sp", expect_follow(1.0, 1.1, -0.095)),
    ("reference: trip at -100 mV 20.5 mV low, past", "reference_neg_low_past.sp",
     expect_no_follow(["outside the window"], ("trip0_mv", "trip_pos_mv"))),
    ("reference: larger error at +100 mV (-8 mV against +4 mV)", "reference_pos_worse.sp",
     expect_follow(1.0, 0.94, -0.02)),
    ("reference: larger error at -100 mV (-8 mV against +4 mV)", "reference_neg_worse.sp",
     expect_follow(1.0, 1.06, -0.02)),
    ("reference: transient aborted at 1.5 ns", "reference_cut_short.sp",
     expect_no_follow(["stopped before its stop time"])),
    ("reference: both outputs high at the end of evaluation", "reference_both_high.sp",
     expect_no_follow(["both outputs high"])),
    ("reference: delay 1000 ps, never decides", "reference_undecided.sp", expect_no_follow(["decided nothing"])),
    ("reference: missing comparator subcircuit", "reference_no_comparator.sp", expect_ngspice_error),
    ("reference: missing vcm parameter", "reference_no_vcm.sp", expect_ngspice_error),
]


def main():
    runs = {}
    passed = failed = 0
    for name, deck, check in CHECKS:
        try:
            if deck not in runs:
                runs[deck] = run(deck)
            figures, log, transients, seconds, stray = runs[deck]
            if stray:
                raise AssertionError(f"the run left files behind: {stray}")
            note = check(figures, log, transients)
            passed += 1
            print(f"PASS {name} [{deck}, {seconds:.2f} s]: {note}")
        except Exception as error:  # a crash, a missing deck or a time-out fails the check
            failed += 1
            print(f"FAIL {name} [{deck}]: {type(error).__name__}: {error}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
