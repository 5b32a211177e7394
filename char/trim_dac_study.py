#!/usr/bin/env python3
"""Schematic study of the gate-switched trim DAC (doc/studies/trim_dac.md).

    python3 char/trim_dac_study.py [VARIANT ...] [--jobs N] [--list]

Each variant rewrites the DAC devices of the description's netlist (build/study/comparator/comparator.spice, from
`renvik netlist comparator --build build/study`), runs the trim bench at every corner on the schematic, writes the
trim curve at tt as the offset deck's include, then runs offset (40 samples), reference and energy at tt and
memory and decision at ss_hot, all through `signoff sim --schematic`. It prints one row a variant and writes
everything under build/study/trim_dac/VARIANT/.
"""

import argparse
import csv
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BASE = os.path.join("build", "study", "comparator", "comparator.spice")
STUDY = os.path.join("build", "study", "trim_dac")
BENCHES = ["trim", "offset", "reference", "memory", "decision", "energy"]

# Sizes in um: each half unit's finger (W, L) and its fingers at bit 0, or with single each half unit as one
# finger of W times its fingers; the tail ("split": the description's, half a on tail_in and half b on tail_ref);
# per finger of a half unit the pass and the pull-down, each drawn in fingers of at most pass_finger_max and the
# pull-down at least 0.3; the side's reference passes and pull-down whole. bias "references" feeds the halves from
# the side's own and the other reference input; "divider" feeds every half from the middle of two long NMOS
# between refp and refn, held by a MOS capacitor; "cm" drops the b halves, gives each a half twice the fingers and
# feeds it from the middle of two short NMOS between refp and refn (divider_w, divider_l, no capacitor). lean: bit
# 0 is one finger in half a alone and bit k two halves of 2^(k-1) fingers, all of W 2 unit_w.
DEFAULT = dict(unit_w=0.15, unit_l=0.45, fingers=1, single=False, lean=False, tail="split", pass_n=0.6,
               pull_down=0.15, pass_finger_max=2.4, side_pass=8.0, side_pull_down=0.3, bias="references",
               divider_w=0.3, divider_l=0.3)
VARIANTS = {
    # The block with its placeholder DAC, as committed before the new DAC, for the DAC's cost
    "placeholder": dict(netlist="1d57581:views/comparator/comparator.spice"),
    "base": {},
    "l035": dict(unit_l=0.35),
    "l042": dict(unit_l=0.42),
    "tail_in": dict(tail="tail_in"),
    "divider": dict(bias="divider"),
    "cm": dict(bias="cm"),
    "single": dict(single=True),
    "single_l042": dict(single=True, unit_l=0.42),
    "single_pass03": dict(single=True, pass_n=0.3, pass_finger_max=4.8),
    "single_pass48": dict(single=True, pass_finger_max=4.8),
    "single_lean": dict(single=True, pass_finger_max=4.8, pull_down=0),
    "lean_l045": dict(lean=True, pass_finger_max=4.8, pull_down=0),
    "lean_l05": dict(lean=True, unit_l=0.5, pass_finger_max=4.8, pull_down=0),
    "lean_l055": dict(lean=True, unit_l=0.55, pass_finger_max=4.8, pull_down=0),
    "single03_l09": dict(single=True, unit_w=0.3, unit_l=0.9, pass_finger_max=4.8, pull_down=0),
    "single03_l08": dict(single=True, unit_w=0.3, unit_l=0.8, pass_finger_max=4.8, pull_down=0),
    "single03_l09_pass": dict(single=True, unit_w=0.3, unit_l=0.9, pass_n=1.2, pass_finger_max=4.8, pull_down=0),
}
# The divider of the "divider" variant: about 1 Mohm between refp and refn, 0.1 uA at 100 mV
DIVIDER = ["XMDV1 dac_bias vdd refp vss sg13_lv_nmos w=0.15u l=5u ng=1 m=1",
           "XMDV2 dac_bias vdd refn vss sg13_lv_nmos w=0.15u l=5u ng=1 m=1",
           "XMDC vss dac_bias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1"]

DEVICE = re.compile(r"^(XMD([A-Z])([12])(?:_(\d))?([ab])?) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) ng=(\d+) m=1$")
FIGURE = re.compile(r"^(\w+) (\w+)(?: \S+)*: (.*)$")


def um(value):
    return f"{round(value * 1000) / 1000:g}u"


def folded(total, finger_max):
    count = -(-round(total * 1000) // round(finger_max * 1000))
    return count, total / count


def netlist(variant):
    """The base netlist with the DAC's devices resized as the variant says."""
    v = {**DEFAULT, **variant}
    if "netlist" in v:
        return subprocess.run(["git", "show", v["netlist"]], cwd=ROOT, check=True, capture_output=True, text=True).stdout
    out = []
    with open(os.path.join(ROOT, BASE)) as base:
        for line in base.read().splitlines():
            m = DEVICE.match(line)
            if not m:
                out.append(line)
                continue
            name, kind, _side, bit, half, d, g, s, b, model, _w, _l, _ng = m.groups()
            nets = [d, g, s, b]
            cm = v["bias"] == "cm"
            if cm and half == "b":
                continue
            if v["lean"] and half == "b" and bit == "0":
                continue
            if kind == "B" and v["bias"] != "references":
                nets[2] = "dac_bias" if v["bias"] == "divider" else "dac_cm"
            if kind in "UPN" and bit is not None:
                units = (v["fingers"] << int(bit)) * (2 if cm else 1)
                if v["lean"]:
                    units = max(1, units // 2)
                if kind == "U":
                    fingers, width = (1, v["unit_w"] * units) if v["single"] else (units, v["unit_w"])
                    if v["lean"]:
                        width *= 2
                    length = v["unit_l"]
                    if v["tail"] != "split":
                        nets[2] = v["tail"]
                else:
                    total = (v["pass_n"] if kind == "P" else v["pull_down"]) * units * (2 if v["lean"] else 1)
                    fingers, width = folded(max(total, 0.3), v["pass_finger_max"])
                    length = 0.13
            elif kind == "B":
                fingers, width, length = folded(v["side_pass"], 2.0) + (0.13,)
            elif kind == "Z":
                fingers, width, length = 1, v["side_pull_down"], 0.13
            else:
                out.append(line)
                continue
            out.append(f"{name} {' '.join(nets)} {model} w={um(width * fingers)} l={um(length)} ng={fingers} m=1")
    divider = {"divider": DIVIDER, "cm": [
        f"XMDV{k} dac_cm vdd {ref} vss sg13_lv_nmos w={um(v['divider_w'])} l={um(v['divider_l'])} ng=1 m=1"
        for k, ref in ((1, "refp"), (2, "refn"))]}.get(v["bias"], [])
    out[out.index(".ends comparator"):out.index(".ends comparator")] = divider
    return "\n".join(out) + "\n"


def config(folder, name):
    benches = "".join(f'[[bench]]\nname = "{b}"\ndeck = "{folder}/decks/{b}.sp"\n' for b in BENCHES)
    return (f'include = "signoff/comparator.limits.toml"\nname = "{name}"\n[library]\ncells = ["comparator"]\n'
            f'layout = "build/{{cell}}/{{cell}}.gds"\nschematic = "{folder}/comparator.spice"\n'
            f'lef = ["views/{{cell}}/{{cell}}.lef"]\nparasitics = "rc"\n[spice]\noptions = "klu"\n'
            f'init = ["set num_threads=1"]\n{benches}')


def decks(folder):
    """Copies of the comparator's thin decks whose body includes reach tb/ from the study folder."""
    os.makedirs(os.path.join(folder, "decks"), exist_ok=True)
    up = os.path.relpath(os.path.join(ROOT, "tb"), os.path.join(ROOT, folder, "decks"))
    for bench in BENCHES:
        with open(os.path.join(ROOT, "tb", "comparator", f"{bench}.sp")) as deck:
            text = deck.read().replace("../", up + "/")
        with open(os.path.join(folder, "decks", f"{bench}.sp"), "w") as out:
            out.write(text)


def sim(folder, name, benches, jobs, corner=None, tag=""):
    out = os.path.join(folder, "runs", tag or "_".join(benches))
    command = ["signoff", "sim", os.path.join(folder, "config.toml"), *benches, "--schematic", "-j", str(jobs),
               "--out", out]
    if corner:
        command += ["--corner", corner]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, f"{tag or '_'.join(benches)}.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        m = FIGURE.match(line)
        if m and "=" in m.group(3):
            for pair in m.group(3).split(", "):
                key, _, value = pair.partition("=")
                try:
                    figures.setdefault((m.group(1), m.group(2), key), []).append(float(value))
                except ValueError:
                    pass
    return figures, out


def one(figures, bench, corner, key):
    values = figures.get((bench, corner, key), [])
    return values[0] if len(values) == 1 else None


def run(name, variant, jobs):
    folder = os.path.join(STUDY, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, folder, "comparator.spice"), "w") as out:
        out.write(netlist(variant))
    with open(os.path.join(ROOT, folder, "config.toml"), "w") as out:
        out.write(config(folder, f"study_{name}"))
    decks(os.path.join(ROOT, folder))
    row = {"variant": name}
    writer = os.path.join(ROOT, "char", "trim_curve.py")
    include = os.path.join(ROOT, folder, "decks", "trim_curve.inc")

    trim, trim_out = sim(folder, name, ["trim"], jobs, tag="trim")
    for corner in ("tt", "ss_hot", "ff_cold"):
        for key in ("range_mv", "min_step_mv", "inl_mv", "cycles"):
            row[f"{key}_{corner}"] = one(trim, "trim", corner, key)
    curve = os.path.join(ROOT, trim_out, "spec", "trim", "tt", "trim_curve.csv")
    if subprocess.run([sys.executable, writer, "--csv", curve, "--include", include], capture_output=True).returncode != 0:
        print(f"{name}: no trim curve at tt; the other benches are not run", file=sys.stderr)
        return row

    tt, tt_out = sim(folder, name, ["offset", "reference", "energy"], jobs, corner="tt", tag="tt")
    row["follow_err_mv"] = one(tt, "reference", "tt", "follow_err_mv")
    row["range_ref_mv"] = one(tt, "reference", "tt", "range_ref_mv")
    row["e_fj"] = one(tt, "energy", "tt", "e_fj")
    row["e_pos_fj"] = one(tt, "energy", "tt", "e_pos_fj")
    row["e_neg_fj"] = one(tt, "energy", "tt", "e_neg_fj")
    samples = {"vos_mv": [], "residual_mv": []}
    with open(os.path.join(ROOT, tt_out, "spec", "values.csv")) as table:
        for r in csv.DictReader(table):
            if r["row"] == "offset_sigma":
                row["offset_sigma_mv"] = float(r["value"])
            if r["row"] == "residual":
                samples["residual_mv"].append(float(r["value"]))
    row["residual_mv"] = max(samples["residual_mv"]) if len(samples["residual_mv"]) == 40 else None
    row["residual_over_2"] = sum(v > 2 for v in samples["residual_mv"])

    hot, _ = sim(folder, name, ["memory", "decision"], jobs, corner="ss_hot", tag="ss_hot")
    row["memory_ss_hot_mv"] = one(hot, "memory", "ss_hot", "memory_mv")
    row["tdec_ss_hot_ps"] = one(hot, "decision", "ss_hot", "tdec_ps")
    return row


COLUMNS = ["variant", "range_mv_tt", "range_mv_ss_hot", "range_mv_ff_cold", "min_step_mv_tt", "min_step_mv_ss_hot",
           "min_step_mv_ff_cold", "inl_mv_tt", "inl_mv_ss_hot", "inl_mv_ff_cold", "offset_sigma_mv", "residual_mv",
           "residual_over_2", "follow_err_mv", "range_ref_mv", "memory_ss_hot_mv", "e_fj", "tdec_ss_hot_ps"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--list", action="store_true", help="print each variant's sizes and stop")
    arguments = parser.parse_args(argv)
    unknown = [v for v in arguments.variants if v not in VARIANTS]
    if unknown:
        print(f"trim_dac_study: no variant {', '.join(unknown)}", file=sys.stderr)
        return 2
    if arguments.list:
        for name in arguments.variants:
            print(name, {**DEFAULT, **VARIANTS[name]})
        return 0
    if not os.path.exists(os.path.join(ROOT, BASE)):
        print(f"trim_dac_study: {BASE} is missing; run renvik netlist comparator --build build/study", file=sys.stderr)
        return 1
    print(",".join(COLUMNS), flush=True)
    for name in arguments.variants:
        row = run(name, VARIANTS[name], arguments.jobs)
        print(",".join("" if row.get(c) is None else (f"{row[c]:.4g}" if isinstance(row[c], float) else str(row[c]))
                       for c in COLUMNS), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
