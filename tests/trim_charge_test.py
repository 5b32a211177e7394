#!/usr/bin/env python3
"""Tests of char/trim_charge.sh: the netlists that it refuses before any simulation, and its arithmetic on results
that a stand-in for ngspice prints."""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "char", "trim_charge.sh")

# The devices that the script probes or copies, with each unit's drain on its branch node
GOOD = """.subckt comparator vdd vss clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0
XMTI tail_in ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMDU1_0a b1 dac1_g0a tail_in vss sg13_lv_nmos w=0.3u l=0.45u ng=1 m=1
XMDU1_4a b1 dac1_g4a tail_in vss sg13_lv_nmos w=2.4u l=0.45u ng=8 m=1
XMDU1_4b b1 dac1_g4b tail_ref vss sg13_lv_nmos w=2.4u l=0.45u ng=8 m=1
XMDU2_0a b2 dac2_g0a tail_in vss sg13_lv_nmos w=0.3u l=0.45u ng=1 m=1
XMDU2_4a b2 dac2_g4a tail_in vss sg13_lv_nmos w=2.4u l=0.45u ng=8 m=1
XMDU2_4b b2 dac2_g4b tail_ref vss sg13_lv_nmos w=2.4u l=0.45u ng=8 m=1
XXIN b2 b1 inp inn tail_in vss pair
.ends comparator
"""


def run(netlist, result=None, wiring=None):
    with tempfile.TemporaryDirectory() as root:
        os.makedirs(os.path.join(root, "char"))
        shutil.copy(SCRIPT, os.path.join(root, "char"))
        if netlist is not None:
            os.makedirs(os.path.join(root, "build", "comparator"))
            with open(os.path.join(root, "build", "comparator", "comparator.spice"), "w") as f:
                f.write(netlist)
        # Without a result, no ngspice on PATH: a case that passed the checks fails there, not silently
        path = "/usr/bin:/bin"
        if result is not None:
            fake = os.path.join(root, "fake")
            os.makedirs(fake)
            with open(os.path.join(fake, "ngspice"), "w") as f:
                f.write(f"#!/bin/sh\necho 'result {result}'\n")
            os.chmod(os.path.join(fake, "ngspice"), 0o755)
            path = f"{fake}:{path}"
        arguments = []
        if wiring is not None:
            arguments = ["wiring.txt"]
            if wiring is not False:
                with open(os.path.join(root, "wiring.txt"), "w") as f:
                    f.write(wiring)
        p = subprocess.run(["bash", "char/trim_charge.sh", *arguments], cwd=root, env=dict(os.environ, PATH=path),
                           capture_output=True, text=True)
        cells = os.path.join(root, "build", "studies", "trim_charge", "cells.spice")
        added = [line for line in open(cells).read().splitlines() if line.startswith("Cwiring")] if os.path.exists(cells) else []
        return p.returncode, p.stdout, p.stderr, added


CASES = [
    ("missing netlist", None, "is missing"),
    ("no largest unit on side 2", GOOD.replace("XMDU2_4a ", "XMDQ2_4a "), "has no XMDU2_4a"),
    ("no second half of side 1's largest unit", GOOD.replace("XMDU1_4b ", "XMDQ1_4b "), "has no XMDU1_4b"),
    ("no input pair", GOOD.replace("XXIN ", "XXQ "), "has no XXIN"),
    ("a unit's drain off the branch", GOOD.replace("XMDU1_4b b1 ", "XMDU1_4b dac1_4 "), "the drain of MDU1_4b is not its branch node"),
    ("a unit's drain on the other branch", GOOD.replace("XMDU2_0a b2 ", "XMDU2_0a b1 "), "the drain of MDU2_0a is not its branch node"),
]


# `renvik wiring` output, in part
WIRING = """wiring of comparator (2449 capacitors)

net                fF
b1              25.04
b2              24.90
tail_in         16.54
tail_ref        16.23
x1               9.83
"""
WIRING_CASES = [
    ("missing wiring file", False, "wiring file wiring.txt is missing"),
    ("wiring without tail_ref", WIRING.replace("tail_ref        16.23\n", ""), "gives no capacitance for tail_ref"),
    ("garbled wiring figure", WIRING.replace("24.90", "24,90"), "gives no capacitance for b2"),
]


def result(q10, q14, q20, q24, pair, window="1.0e-10"):
    return f"window={window} q_10={q10} q_14={q14} q_20={q20} q_24={q24} q_pair={pair}"


# Hand figures: side 1 active; bit 4 draws 1.6 fC more than the idle side's, so 0.1 fC a finger; the pair gives
# 0.05 fC per mV, so a step of 2.0 mV; bit 4 over bit 0 is 1.6 over 0.1 fC, 16.
ARITHMETIC = [
    ("hand figures of one corner", result("-0.9e-16", "-0.4e-15", "-1.9e-16", "-2.0e-15", "5e-17"),
     ["0.1000", "0.0500", "2.000", "16.00", "100"]),
    ("the idle side's charge taken off, not added", result("1.1e-16", "2.0e-15", "0.1e-16", "0.4e-15", "5e-17"),
     ["0.1000", "0.0500", "2.000", "16.00", "100"]),
    ("unit charge just positive", result("1e-18", "1.6e-20", "0", "0", "5e-17"),
     ["0.0000", "0.0500", "0.000", "0.02", "100"]),
    ("unit charge zero fails", result("1e-17", "1e-15", "0", "1e-15", "5e-17"), None),
    ("side 2 drawing more than the active side fails", result("1e-17", "1.0e-15", "0", "1.1e-15", "5e-17"), None),
    ("pair charge zero fails", result("1e-17", "1.6e-15", "0", "0", "0"), None),
    ("garbled figure fails", result("1e-17", "1.6e-15", "0", "0", "five"), None),
    ("failed measurement fails", "window=failed q_10=1e-17", None),
]


def main():
    failed = 0
    for name, netlist, message in CASES:
        code, _, err, _ = run(netlist)
        ok = code != 0 and message in err
        failed += not ok
        print(f"{'pass' if ok else 'FAIL'}  trim_charge: {name}" + ("" if ok else f" (exit {code}: {err.strip()})"))
    # The good netlist gets past every check and fails only where ngspice is missing
    code, _, err, _ = run(GOOD)
    ok = code != 0 and "ngspice failed" in err
    failed += not ok
    print(f"{'pass' if ok else 'FAIL'}  trim_charge: a netlist that it can probe reaches the simulation" + ("" if ok else f" (exit {code}: {err.strip()})"))

    for name, wiring, message in WIRING_CASES:
        code, _, err, _ = run(GOOD, wiring=wiring)
        ok = code != 0 and message in err
        failed += not ok
        print(f"{'pass' if ok else 'FAIL'}  trim_charge: {name}" + ("" if ok else f" (exit {code}: {err.strip()})"))
    # Each of the four nets gets its own capacitor to vss, and no other net does
    code, _, err, added = run(GOOD, wiring=WIRING)
    want = ["Cwiring_b1 b1 vss 25.04f", "Cwiring_b2 b2 vss 24.90f", "Cwiring_tail_in tail_in vss 16.54f",
            "Cwiring_tail_ref tail_ref vss 16.23f"]
    ok = code != 0 and "ngspice failed" in err and added == want
    failed += not ok
    print(f"{'pass' if ok else 'FAIL'}  trim_charge: wiring added on the branch nodes and tails" + ("" if ok else f" (exit {code}: {added} {err.strip()})"))

    for name, result, want in ARITHMETIC:
        code, out, err, _ = run(GOOD, result)
        if want is None:
            ok = code != 0 and ("must be positive" in err or "measured nothing" in err)
        else:
            rows = [line.split() for line in out.splitlines()[1:]]
            ok = code == 0 and len(rows) == 3 and all(r[1:] == want for r in rows)
        failed += not ok
        print(f"{'pass' if ok else 'FAIL'}  trim_charge: {name}" + ("" if ok else f" (exit {code}: {out.strip()} {err.strip()})"))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
