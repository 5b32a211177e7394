#!/usr/bin/env python3
"""Energy breakdown and kickback hand check of the extracted comparator at tt, code 0.

Runs char/energy_breakdown.sp (the energy bench with node swings), char/kickback_hand.sp (the kickback bench with
the input pair's waveforms) and an operating point of the comparator in reset and of one input device at the start
of evaluation, one ngspice thread each. Prints the breakdown, the hand sum against the bench's e0_fj, and the
kickback predicted from the input device's capacitances against the bench's peak. Run from the project's root
after a sign-off or `signoff sim` has extracted the netlist; a missing input, an unparsed figure or a failed run
stops it with exit 1.
"""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"
VDD = 1.2
PARAMS = {"vdd": VDD, "fclk": 5e8, "cload": 1e-14, "vcm": 0.6, "vod": 0.002, "rsrc": 500, "chold": 2e-13}
PORTS = "vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0"
CAPS = ["cgg", "cgsol", "cgdol", "cdd", "css", "cjd", "cjs", "cgs", "cgd"]
SWUNG = ["x1", "x2", "b1", "b2", "tail_in", "tail_ref", "dac_foot", "dac1", "dac2"]


def fail(message):
    print(f"energy_breakdown: {message}", file=sys.stderr)
    sys.exit(1)


def header():
    libs = [
        ("cornerMOSlv.lib", "mos_tt"),
        ("cornerMOShv.lib", "mos_tt"),
        ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"),
        ("cornerHBT.lib", "hbt_typ"),
        ("cornerDIO.lib", "dio_tt"),
    ]
    lines = [f".lib {MODELS}/models/{name} {section}" for name, section in libs]
    lines += [".option seed=1 klu", ".temp 27"]
    lines += [f".param {key}={value}" for key, value in PARAMS.items()]
    return lines


def spiceinit(folder):
    osdi = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {MODELS}/osdi/{name}.osdi" for name in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}/tb' '{ROOT}/char' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run(folder, name, lines):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder))
    # Warnings go to their own file, since ngspice writes them into the middle of an output line
    with open(os.path.join(folder, f"{name}.log"), "w") as log, open(os.path.join(folder, f"{name}.err"), "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err, env=env)
    text = open(os.path.join(folder, f"{name}.log")).read()
    if done.returncode != 0:
        fail(f"ngspice failed on {deck} (exit {done.returncode}); see {name}.log and {name}.err")
    return text


def base(net):
    return net.split("__")[0]


def devices(netlist):
    """Each device of the extracted netlist: name, the base nets of drain, gate, source, bulk, model and its line."""
    found = []
    for line in open(netlist):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        model = fields[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fail(f"unknown device model {model} in {netlist}")
        found.append((fields[0].lower(), [base(n) for n in fields[1:5]], model, fields))
    if not found:
        fail(f"no devices in {netlist}")
    return found


def is_dac(nets):
    drain, gate, source, _ = nets
    return any(n.startswith("dac") for n in (drain, source)) or re.fullmatch(r"trim\d|trim_pos", gate) is not None


def wiring(netlist):
    renvik = os.path.join(ROOT, os.environ.get("CARGO_TARGET_DIR", "build/cargo"), "release", "renvik")
    done = subprocess.run([renvik, "wiring", netlist], capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"renvik wiring failed: {done.stderr.strip()}")
    table = {}
    for line in done.stdout.splitlines():
        m = re.fullmatch(r"(\S+)\s+([0-9.]+)", line.strip())
        if m:
            table[m.group(1)] = float(m.group(2)) * 1e-15
    if "x1" not in table:
        fail("renvik wiring printed no table")
    return table


def number(text, pattern, what):
    m = re.search(pattern, text, re.M)
    if not m:
        fail(f"no {what} in the log")
    return float(m.group(1))


SOURCE_GRID = [0.05 * k for k in range(10)]
DRAIN_GRID = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]


def operating_point(folder, netlist, devs):
    """Device capacitances of the comparator in reset, and of copies of the input devices (gate inp) over a grid
    of their source and drain voltages, with the gate at vcm."""
    lines = ["* energy_breakdown: operating point in reset"] + header()
    lines += [f".include {netlist}", f"XDUT {PORTS} comparator"]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vclk clk 0 0",
        "Vinp inp 0 {vcm}",
        "Vinn inn 0 {vcm}",
        "Vrefp refp 0 {vcm}",
        "Vrefn refn 0 {vcm}",
    ]
    lines += [f"V{t} {t} 0 0" for t in ["trim_neg", "trim4", "trim3", "trim2", "trim1", "trim0"]]
    lines += ["Cloadp outp 0 {cload}", "Cloadn outn 0 {cload}"]
    inputs = [d for d in devs if d[1][1] == "inp"]
    if len(inputs) == 0:
        fail("no input device (gate inp) in the netlist")
    for k, (_, _, model, fields) in enumerate(inputs):
        lines.append(f"XK{k} kd kg ks 0 {model} " + " ".join(fields[6:]))
    lines += ["Vkd kd 0 {vdd}", "Vkg kg 0 {vcm}", "Vks ks 0 0"]
    lines.append(".control")
    lines.append("op")
    for name, _, model, _ in devs:
        for cap in CAPS:
            lines.append(f"let c = @n.xdut.{name}.n{model}[{cap}]")
            lines.append(f'echo "cap {name} {cap} $&c"')
    for vs in SOURCE_GRID:
        for vd in DRAIN_GRID:
            lines += [f"alter Vks dc = {vs:.3f}", f"alter Vkd dc = {vd:.3f}", "op"]
            for k, (_, _, model, _) in enumerate(inputs):
                for cap in CAPS:
                    lines.append(f"let c = @n.xk{k}.n{model}[{cap}]")
                    lines.append(f'echo "kick {vs:.3f} {vd:.3f} {cap} $&c"')
    lines.append(".endc")
    text = run(folder, "op", lines)
    caps = {}
    for m in re.finditer(r"^cap (\S+) (\S+) (\S+)$", text, re.M):
        caps.setdefault(m.group(1), {})[m.group(2)] = float(m.group(3))
    for name, _, _, _ in devs:
        if set(caps.get(name, {})) != set(CAPS):
            fail(f"the operating point printed no capacitances of {name}")
    grid = {}
    for m in re.finditer(r"^kick (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        point = grid.setdefault((round(float(m.group(1)), 3), round(float(m.group(2)), 3)), {c: 0.0 for c in CAPS})
        point[m.group(3)] += float(m.group(4))
    if len(grid) != len(SOURCE_GRID) * len(DRAIN_GRID):
        fail("the operating point printed no capacitances of the input devices over the grid")
    return caps, grid, len(inputs)


def kick_caps(grid, vs, vd):
    """The input devices' gate-source and gate-drain capacitance at (vs, vd), bilinear in the grid."""
    vs = min(max(vs, SOURCE_GRID[0]), SOURCE_GRID[-1])
    vd = min(max(vd, DRAIN_GRID[0]), DRAIN_GRID[-1])
    i = min(int(vs / 0.05), len(SOURCE_GRID) - 2)
    j = max(k for k in range(len(DRAIN_GRID) - 1) if DRAIN_GRID[k] <= vd)
    s0, s1 = SOURCE_GRID[i], SOURCE_GRID[i + 1]
    d0, d1 = DRAIN_GRID[j], DRAIN_GRID[j + 1]
    a = (vs - s0) / (s1 - s0)
    b = (vd - d0) / (d1 - d0)
    result = []
    for pair in (("cgs", "cgsol"), ("cgd", "cgdol")):
        at = lambda s, d: sum(grid[(round(s, 3), round(d, 3))][c] for c in pair)
        result.append((1 - a) * (1 - b) * at(s0, d0) + a * (1 - b) * at(s1, d0) + (1 - a) * b * at(s0, d1)
                      + a * b * at(s1, d1))
    return result


def node_capacitance(devs, caps):
    """Each base net's device-terminal capacitance, split into the DAC's devices and the rest."""
    own, dac = {}, {}
    for name, nets, _, _ in devs:
        c = caps[name]
        parts = [
            (nets[0], c["cdd"] + c["cgdol"] + c["cjd"]),
            (nets[1], c["cgg"] + c["cgsol"] + c["cgdol"]),
            (nets[2], c["css"] + c["cgsol"] + c["cjs"]),
        ]
        table = dac if is_dac(nets) else own
        for net, value in parts:
            table[net] = table.get(net, 0.0) + value
    return own, dac


def energy(folder, netlist):
    lines = ["* energy_breakdown at tt, code 0"] + header()
    lines += [f".include {netlist}", f"XDUT {PORTS} comparator", f".include {ROOT}/char/energy_breakdown.sp"]
    text = run(folder, "energy", lines)
    e0 = number(text, r"^e0_fj\s*=\s*(\S+)", "e0_fj")
    cycles = [m.groups() for m in re.finditer(
        r"^cycle (\d+) decision (\S+) t90_ps (\S+) q_post_fc (\S+) e_fj (\S+)$", text, re.M)]
    if len(cycles) != 8:
        fail(f"{len(cycles)} decisions in the energy log, not 8")
    swings, dips = {}, {}
    for m in re.finditer(r"^swing (\d+) (\S+) (\S+)$", text, re.M):
        swings.setdefault(m.group(2), []).append(float(m.group(3)))
    for m in re.finditer(r"^dip (\d+) (\S+) (\S+)$", text, re.M):
        dips.setdefault(m.group(2), []).append(float(m.group(3)))
    for node in SWUNG:
        if len(swings.get(node, [])) != 8 or len(dips.get(node, [])) != 8:
            fail(f"no swing of {node} in each decision")
    mean = lambda values: sum(values) / len(values)
    return {
        "e0_fj": e0,
        "q_post": mean([float(c[3]) for c in cycles]) * 1e-15,
        "t90_ps": mean([float(c[2]) for c in cycles]),
        "swing": {node: mean(values) for node, values in swings.items()},
        "dip": {node: mean(values) for node, values in dips.items()},
    }


def kickback(folder, netlist):
    lines = ["* kickback_hand at tt"] + header()
    lines += [f".include {netlist}", f"XDUT {PORTS} comparator", f".include {ROOT}/char/kickback_hand.sp"]
    text = run(folder, "kickback", lines)
    peak = number(text, r"^peak_mv\s*=\s*(\S+)", "peak_mv")
    m = re.search(r"^largest (\S+) mV in item (\S+) on inp (\S+) from (\S+)$", text, re.M)
    if not m:
        fail("no largest excursion in the kickback log")
    t_edge = float(m.group(4))
    rows = []
    for line in open(os.path.join(folder, "kickback_wave.txt")):
        values = [float(v) for v in line.split()]
        if len(values) != 10:
            fail("kickback_wave.txt: a line without five waveforms")
        rows.append((values[0], values[1], values[3], values[5], values[7], values[9]))
    window = [r for r in rows if t_edge <= r[0] <= t_edge + 1 / PARAMS["fclk"]]
    if len(window) < 20:
        fail("kickback_wave.txt: too few points in the cycle")
    return peak, float(m.group(1)), m.group(3) == "1", window


def predict(window, grid, c_node, c_cross=0.0):
    """The input node's excursion from the input devices' gate-source and gate-drain charge, with the
    capacitances of the operating point at each step's source and drain voltages, through rsrc against c_node;
    c_cross is a neutralising capacitor from the input to the other branch node."""
    r = PARAMS["rsrc"]
    tau = r * c_node
    v = 0.0
    peak = 0.0
    for (t0, _, s0, d0, _, o0), (t1, _, s1, d1, _, o1) in zip(window, window[1:]):
        dt = t1 - t0
        if dt <= 0:
            continue
        c_gs, c_gd = kick_caps(grid, (s0 + s1) / 2, (d0 + d1) / 2)
        # Exact step of c_node dv/dt = i - v / r for the current injected over the step
        i = (c_gs * (s1 - s0) + c_gd * (d1 - d0) + c_cross * (o1 - o0)) / dt
        v = i * r + (v - i * r) * math.exp(-dt / tau)
        peak = max(peak, abs(v))
    return peak


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default="build/signoff/comparator/netlists/comparator.spice")
    parser.add_argument("--out", default="build/char/energy")
    args = parser.parse_args()
    netlist = os.path.abspath(args.netlist)
    if not os.path.isfile(netlist):
        fail(f"no extracted netlist at {args.netlist}")
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)

    devs = devices(netlist)
    wires = wiring(netlist)
    measured = energy(folder, netlist)
    peak, largest, on_inp, window = kickback(folder, netlist)
    caps, grid, n_inputs = operating_point(folder, netlist, devs)
    own, dac = node_capacitance(devs, caps)

    def c_of(net):
        return wires.get(net, 0.0) + own.get(net, 0.0)

    swing = measured["swing"]
    groups = []
    # Clock buffer: the clk pin (delivered by the clock source), clkb and ck, each once a cycle over the full swing
    clock = [(net, c_of(net), VDD) for net in ("clk", "clkb", "ck")]
    groups.append(("clock buffer", clock))
    latch = [(net, c_of(net), swing[net]) for net in ("x1", "x2", "b1", "b2", "tail_in", "tail_ref")]
    # The latch node that stays high dips with the other before the latch regenerates, and is charged back from vdd
    latch += [(f"{net} dip", c_of(net), measured["dip"][net]) for net in ("x1", "x2")]
    groups.append(("latch and branch nodes", latch))
    # One output rises a cycle: the mean of the two, with its load
    c_out = (c_of("outp") + c_of("outn")) / 2 + PARAMS["cload"]
    groups.append(("output inverters and loads", [("outp/outn", c_out, VDD)]))
    dac_nodes = [(f"DAC on {net}", dac.get(net, 0.0), swing[net]) for net in ("b1", "b2")]
    dac_nodes.append(("DAC on ck", dac.get("ck", 0.0), VDD))
    dac_nodes += [(net, wires.get(net, 0.0) + dac.get(net, 0.0), swing[net]) for net in ("dac_foot", "dac1", "dac2")]
    groups.append(("DAC", dac_nodes))

    print(f"# energy breakdown, tt, code 0, netlist {args.netlist}")
    print("| group | node | C (fF) | swing (V) | C swing vdd (fJ) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for group, nodes in groups:
        subtotal = 0.0
        for node, c, v in nodes:
            e = c * v * VDD
            subtotal += e
            print(f"| {group} | {node} | {c * 1e15:.2f} | {v:.3f} | {e * 1e15:.1f} |")
        print(f"| {group} | sum | | | {subtotal * 1e15:.1f} |")
        total += subtotal
    e_post = VDD * measured["q_post"]
    print(f"| after the decision | vdd x {measured['q_post'] * 1e15:.1f} fC | | | {e_post * 1e15:.1f} |")
    total += e_post
    ratio = total * 1e15 / measured["e0_fj"]
    print(f"hand_sum_fj {total * 1e15:.1f}")
    print(f"bench_e0_fj {measured['e0_fj']:.1f}")
    print(f"hand_over_bench {ratio:.3f}")
    print(f"output_90_percent_ps {measured['t90_ps']:.0f}")

    # The input node: the hold capacitor, its wiring and the input devices' gate at the start of evaluation
    source_start, drain_start = window[0][2], window[0][3]
    source_low, drain_low = min(p[2] for p in window), min(p[3] for p in window)
    nearest = lambda values, v: round(min(values, key=lambda g: abs(g - v)), 3)
    start = grid[(nearest(SOURCE_GRID, source_start), nearest(DRAIN_GRID, drain_start))]
    c_node = PARAMS["chold"] + wires.get("inp", 0.0) + start["cgg"] + start["cgsol"] + start["cgdol"]
    predicted = predict(window, grid, c_node)
    on = "inp" if on_inp else "inn"
    print("# kickback hand check, tt")
    print(f"input_devices {n_inputs} (gate inp); the input of the largest excursion is {on}")
    print(f"source_v {source_start:.3f} to {source_low:.3f} drain_v {drain_start:.3f} to {drain_low:.3f}")
    print("| source (V) | drain (V) | cgs + cgsol (fF) | cgd + cgdol (fF) |")
    print("|---|---|---|---|")
    for vs, vd in ((source_start, drain_start), (0.2, drain_start), (source_low, drain_start), (source_low, 0.0)):
        c_gs, c_gd = kick_caps(grid, vs, vd)
        print(f"| {vs:.2f} | {vd:.1f} | {c_gs * 1e15:.2f} | {c_gd * 1e15:.2f} |")
    print(f"c_node_ff {c_node * 1e15:.1f} tau_ps {PARAMS['rsrc'] * c_node * 1e12:.0f}")
    print(f"predicted_mv {predicted * 1e3:.2f}")
    print(f"bench_largest_mv {largest:.2f} bench_peak_mv {peak:.2f}")
    print(f"predicted_over_bench {predicted * 1e3 / peak:.3f}")
    # Cross-coupled neutralisation: a capacitor equal to the gate-drain overlap from the input to the other
    # branch node, and the node's capacitance grown by as much
    c_cross = start["cgdol"]
    neutralised = predict(window, grid, c_node + c_cross, c_cross)
    print(f"neutralised_mv {neutralised * 1e3:.2f} (with {c_cross * 1e15:.2f} fF to the other branch node)")


if __name__ == "__main__":
    main()
