"""Tests of the energy breakdown's runner (char/energy_breakdown.py): its kickback prediction against the closed form
of an RC node, the capacitance grid's interpolation, and its refusal of a missing or garbled netlist.

Run from the project root: python3 tests/energy_breakdown_test.py
"""

import importlib.util
import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "char", "energy_breakdown.py")
spec = importlib.util.spec_from_file_location("energy_breakdown", RUNNER)
eb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(eb)

results = []


def check(name, ok, detail=""):
    results.append(ok)
    print(f"{'pass' if ok else 'FAIL'} {name} {detail}")


def grid_of(c_gs, c_gd):
    """A grid whose gate-source and gate-drain capacitances are constant, split unequally between the intrinsic
    and overlap parts."""
    point = {cap: 0.0 for cap in eb.CAPS}
    point.update(cgs=0.75 * c_gs, cgsol=0.25 * c_gs, cgd=0.4 * c_gd, cgdol=0.6 * c_gd)
    return {(round(s, 3), round(d, 3)): dict(point) for s in eb.SOURCE_GRID for d in eb.DRAIN_GRID}


def waveform(source, drain, other=lambda t: 1.2, t_end=1e-9, step=1e-12):
    """Rows of (time, input, source, drain, ck, other branch node) from functions of time."""
    n = int(round(t_end / step))
    return [(k * step, 0.0, source(k * step), drain(k * step), 0.0, other(k * step)) for k in range(n + 1)]


def ramp(start, stop, t0, length):
    return lambda t: start + (stop - start) * min(max((t - t0) / length, 0.0), 1.0)


c_node = 200e-15
tau = eb.PARAMS["rsrc"] * c_node

# A source step of 0.4 V in 1 ps through 10 fF: the node jumps by C dV / c_node at once
grid = grid_of(10e-15, 4e-15)
rows = waveform(ramp(0.4, 0.0, 100e-12, 1e-12), lambda t: 1.2)
expected = 10e-15 * 0.4 / c_node * math.exp(-0.5e-12 / tau)
got = eb.predict(rows, grid, c_node)
check("source step", abs(got / expected - 1) < 0.01, f"{got * 1e3:.3f} mV against {expected * 1e3:.3f} mV")

# A drain ramp of 1.2 V over 200 ps through 4 fF: the peak of an RC node fed a constant current for T
length = 200e-12
rows = waveform(lambda t: 0.0, ramp(1.2, 0.0, 100e-12, length))
expected = 4e-15 * 1.2 / c_node * (tau / length) * (1 - math.exp(-length / tau))
got = eb.predict(rows, grid, c_node)
check("drain ramp", abs(got / expected - 1) < 0.01, f"{got * 1e3:.3f} mV against {expected * 1e3:.3f} mV")

# Swapped capacitances give the other figure: a predictor that took cgd for cgs would pass one case only
swapped = eb.predict(rows, grid_of(4e-15, 10e-15), c_node)
check("drain ramp, capacitances swapped", abs(swapped / got - 2.5) < 0.01, f"{swapped / got:.3f} against 2.5")

# A neutralising capacitor on the other branch node cancels a drain ramp that the other node mirrors, and
# doubles one that it follows
mirrored = eb.predict(waveform(lambda t: 0.0, ramp(1.2, 0.0, 100e-12, length), ramp(0.0, 1.2, 100e-12, length)),
                      grid_of(10e-15, 4e-15), c_node, 4e-15)
followed = eb.predict(waveform(lambda t: 0.0, ramp(1.2, 0.0, 100e-12, length), ramp(1.2, 0.0, 100e-12, length)),
                      grid_of(10e-15, 4e-15), c_node, 4e-15)
check("neutralised differential ramp", mirrored < 1e-6, f"{mirrored * 1e3:.4f} mV")
check("neutralised common ramp", abs(followed / got - 2) < 0.01, f"{followed / got:.3f} against 2")

# Interpolation between unequal grid points, in both directions
grid = grid_of(1e-15, 1e-15)
for (s, d), point in grid.items():
    point["cgs"] = (1 + 10 * s) * 1e-15
    point["cgd"] = (1 + d) * 1e-15
c_gs, c_gd = eb.kick_caps(grid, 0.125, 0.7)
check("interpolation", abs(c_gs - (2.25e-15 + 0.25e-15)) < 1e-20 and abs(c_gd - (1.7e-15 + 0.6e-15)) < 1e-20,
      f"{c_gs * 1e15:.4f} fF, {c_gd * 1e15:.4f} fF")
c_gs_low, _ = eb.kick_caps(grid, 0.025, 0.9)
c_gs_high, _ = eb.kick_caps(grid, 0.425, 0.9)
check("interpolation follows the source", c_gs_low < c_gs < c_gs_high)


def run_runner(netlist):
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run([sys.executable, RUNNER, "--netlist", netlist, "--out", folder],
                              capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stderr


code, err = run_runner("/nonexistent/comparator.spice")
check("missing netlist fails", code == 1 and "no extracted netlist" in err, err.strip())

with tempfile.TemporaryDirectory() as folder:
    garbled = os.path.join(folder, "garbled.spice")
    with open(garbled, "w") as f:
        f.write(".subckt comparator vdd vss\nX0 a b c d nokit_nmos w=1u l=1u\n.ends\n")
    code, err = run_runner(garbled)
    check("unknown device model fails", code == 1 and "unknown device model" in err, err.strip())
    with open(garbled, "w") as f:
        f.write(".subckt comparator vdd vss\nR0 a b 1\n.ends\n")
    code, err = run_runner(garbled)
    check("netlist without devices fails", code == 1 and "no devices" in err, err.strip())

failed = results.count(False)
print(f"{len(results) - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
