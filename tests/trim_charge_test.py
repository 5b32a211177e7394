#!/usr/bin/env python3
"""Tests of char/trim_charge.sh: it refuses a netlist that it cannot probe, before any simulation."""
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
XMDU1_0 b1 refp f1_0 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 m=1
XMDU1_4 b1 refp f1_4 vss sg13_lv_nmos w=4.8u l=0.6u ng=16 m=1
XMDU2_0 b2 refn f2_0 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 m=1
XMDU2_4 b2 refn f2_4 vss sg13_lv_nmos w=4.8u l=0.6u ng=16 m=1
XXIN b2 b1 inp inn tail_in vss pair
.ends comparator
"""


def run(netlist):
    with tempfile.TemporaryDirectory() as root:
        os.makedirs(os.path.join(root, "char"))
        shutil.copy(SCRIPT, os.path.join(root, "char"))
        if netlist is not None:
            os.makedirs(os.path.join(root, "build", "comparator"))
            with open(os.path.join(root, "build", "comparator", "comparator.spice"), "w") as f:
                f.write(netlist)
        # No ngspice on PATH: a case that passed the checks would fail there, not silently
        env = dict(os.environ, PATH="/usr/bin:/bin")
        p = subprocess.run(["bash", "char/trim_charge.sh"], cwd=root, env=env, capture_output=True, text=True)
        return p.returncode, p.stderr


CASES = [
    ("missing netlist", None, "is missing"),
    ("no largest unit on side 2", GOOD.replace("XMDU2_4 ", "XMDQ2_4 "), "has no XMDU2_4"),
    ("no input pair", GOOD.replace("XXIN ", "XXQ "), "has no XXIN"),
    ("a unit's drain off the branch", GOOD.replace("XMDU1_4 b1 ", "XMDU1_4 dac1_4 "), "the drain of MDU1_4 is not its branch node"),
    ("a unit's drain on the other branch", GOOD.replace("XMDU2_0 b2 ", "XMDU2_0 b1 "), "the drain of MDU2_0 is not its branch node"),
]


def main():
    failed = 0
    for name, netlist, message in CASES:
        code, err = run(netlist)
        ok = code != 0 and message in err
        failed += not ok
        print(f"{'pass' if ok else 'FAIL'}  trim_charge: {name}" + ("" if ok else f" (exit {code}: {err.strip()})"))
    # The good netlist gets past every check and fails only where ngspice is missing
    code, err = run(GOOD)
    ok = code != 0 and "ngspice failed" in err
    failed += not ok
    print(f"{'pass' if ok else 'FAIL'}  trim_charge: a netlist that it can probe reaches the simulation" + ("" if ok else f" (exit {code}: {err.strip()})"))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
