"""Tests of the guard-ring rule (rules/guard_ring.py).

Run: $PYTHON_EXE tests/guard_ring_test.py
Each case writes its own GDS with klayout.db into a temporary folder, runs the rule on it and checks the exit status
and the output. The last line reads "N passed, M failed"; the exit status is non-zero when a case fails.
"""

import os
import random
import subprocess
import sys
import tempfile

import klayout.db as db

RULE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rules", "guard_ring.py")

ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)

# The test ring follows the generator's ptap ring: Activ and Metal1 300 nm wide, pSD 50 nm past the Activ on both
# edges, 160 nm contacts 70 nm inside the Activ on a 340 nm pitch.
INNER = db.Box(0, 0, 6000, 3000)
RING_WIDTH = 300
PSD_EXT = 50
CNT_SIZE, CNT_SPACE, CNT_ENC = 160, 180, 70
PITCH = CNT_SIZE + CNT_SPACE
GATE_XS = (1500, 2300, 3100, 3900)
# Bottom-row contacts sit at x = -230 + 340 k; x = 2500 lies between two of them.
CUT_X = 2500
CUT_NM = 5

# The start of the rule's verdict line for a gap; the fault guard_ring_gap in signoff/comparator.toml says it.
GAP_VERDICT = "guard_ring: verdict: gap in the guard ring of"

# Runs the rule with gap_pieces replaced by a function that raises, as a crash inside the gap search would.
CRASH_RUNNER = """
import importlib.util, sys
spec = importlib.util.spec_from_file_location("guard_ring", sys.argv[1])
rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule)
def crash(*args):
    raise ValueError("gap_pieces: a crash planted by the test")
rule.gap_pieces = crash
sys.exit(rule.run(["guard_ring.py", sys.argv[2]]))
"""


def sides(inner, width):
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def contact_positions(a, b):
    """Contacts from a to b on the contact pitch, centred on a 5 nm grid, as the generator draws them."""
    count = max((b - a + CNT_SPACE) // PITCH, 0)
    span = count * PITCH - CNT_SPACE
    start = a + ((b - a - span) // 2) // 5 * 5
    return [start + k * PITCH for k in range(count)]


def pair_layers(left_contacts_y=None):
    """Layer -> Region of a closed pair ring around four gates, in the pair cell's coordinates."""
    outer = INNER.enlarged(RING_WIDTH, RING_WIDTH)
    layers = {layer: db.Region() for layer in (ACTIV, GATPOLY, CONT, METAL1, PSD)}
    for box in sides(INNER, RING_WIDTH):
        layers[ACTIV].insert(box)
        layers[METAL1].insert(box)
    for box in sides(INNER.enlarged(-PSD_EXT, -PSD_EXT), RING_WIDTH + 2 * PSD_EXT):
        layers[PSD].insert(box)
    square = lambda x, y: db.Box(x, y, x + CNT_SIZE, y + CNT_SIZE)
    for y in (outer.bottom + CNT_ENC, INNER.top + CNT_ENC):
        for x in contact_positions(outer.left + CNT_ENC, outer.right - CNT_ENC):
            layers[CONT].insert(square(x, y))
    side_ys = contact_positions(INNER.bottom + CNT_SPACE - CNT_ENC, INNER.top - CNT_SPACE + CNT_ENC)
    for x in (outer.left + CNT_ENC, INNER.right + CNT_ENC):
        ys = left_contacts_y if (left_contacts_y is not None and x < 0) else side_ys
        for y in ys:
            layers[CONT].insert(square(x, y))
    return layers


def device_layers():
    """One diffusion with four gates, and source/drain contacts under Metal1, clear of the ring."""
    layers = {layer: db.Region() for layer in (ACTIV, GATPOLY, CONT, METAL1)}
    layers[ACTIV].insert(db.Box(1000, 1000, 5000, 2000))
    for x in GATE_XS:
        layers[GATPOLY].insert(db.Box(x, 820, x + 150, 2180))
        layers[CONT].insert(db.Box(x - 280, 1400, x - 120, 1560))
        layers[METAL1].insert(db.Box(x - 300, 1380, x - 100, 1580))
    return layers


def cut(layers, box, names):
    for name in names:
        layers[name] -= db.Region(box)


def bottom_cut():
    """A 5 nm slot across the bottom side of every ring layer, between two contacts."""
    return db.Box(CUT_X, -1000, CUT_X + CUT_NM, 500)


def draw(layout, cell, layers):
    for (layer, datatype), region in layers.items():
        cell.shapes(layout.layer(layer, datatype)).insert(region)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def pair_cell(layout, name, ring_layers):
    """A pair cell holding the ring, with its devices one level down, as the generator's hierarchy may."""
    cell = layout.create_cell(name)
    draw(layout, cell, ring_layers)
    # The child's name must not start with "pair", or the rule would check it as a pair cell too.
    devices = layout.create_cell("mos_" + name)
    draw(layout, devices, device_layers())
    cell.insert(db.CellInstArray(devices.cell_index(), db.Trans()))
    return cell


def write_pair(folder, ring_layers, name="pair"):
    layout = new_layout()
    pair_cell(layout, name, ring_layers)
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def write_two_pairs(folder, broken):
    """A top cell holding pair_in and pair_ref (pair_ref moved and rotated); the pair named `broken` has a cut."""
    layout = new_layout()
    top = layout.create_cell("comparator")
    for name, trans in (("pair_in", db.Trans(0, 0)), ("pair_ref", db.Trans(db.Trans.R90, 20000, 8000))):
        layers = pair_layers()
        if name == broken:
            cut(layers, bottom_cut(), (ACTIV, PSD, METAL1, CONT))
        cell = pair_cell(layout, name, layers)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
    path = os.path.join(folder, "comparator.gds")
    layout.write(path)
    return path


def run_rule(path, runner=None):
    command = [sys.executable, RULE, path] if runner is None else [sys.executable, "-c", runner, RULE, path]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def um(x, y):
    return f"({x / 1000:.4f}, {y / 1000:.4f}) um"


# Each case returns a list of problems; an empty list is a pass.

def expect(status, output, want_status, present=(), absent=()):
    problems = []
    if status != want_status:
        problems.append(f"exit status {status}, wanted {want_status}")
    problems += [f"no {text!r} in output" for text in present if text not in output]
    problems += [f"{text!r} in output" for text in absent if text in output]
    if problems:
        problems.append("output: " + output.strip().replace("\n", " | "))
    return problems


def case_closed_ring_passes(folder):
    status, output = run_rule(write_pair(folder, pair_layers()))
    return expect(status, output, 0, ["pair: ring closed (Activ, pSD, Cont, Metal1), encloses 4 gates"])


def case_gap_across_whole_ring_fails(folder):
    layers = pair_layers()
    cut(layers, bottom_cut(), (ACTIV, PSD, METAL1, CONT))
    status, output = run_rule(write_pair(folder, layers))
    centre_x = CUT_X + CUT_NM / 2
    return expect(status, output, 1, [
        "gap",
        f"Activ gap at {um(centre_x, -RING_WIDTH / 2)}",
        f"pSD gap at {um(centre_x, -(RING_WIDTH + 2 * PSD_EXT) / 2 + PSD_EXT)}",
        f"Metal1 gap at {um(centre_x, -RING_WIDTH / 2)}",
        f"{GAP_VERDICT} pair (Activ, pSD, Metal1)",
    ], ["ring closed"])


def case_activ_gap_under_whole_metal1_fails(folder):
    layers = pair_layers()
    # Left-side contacts sit at y = 230 + 340 k; y = 1600 lies between two of them.
    cut(layers, db.Box(-1000, 1600, 500, 1600 + CUT_NM), (ACTIV,))
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 1, [f"Activ gap at {um(-RING_WIDTH / 2, 1600 + CUT_NM / 2)}", f"{GAP_VERDICT} pair (Activ)"],
                  ["Metal1 gap", "pSD gap", "Cont gap", "ring closed"])


def case_two_pairs_first_broken(folder):
    return two_pairs(folder, broken="pair_in", whole="pair_ref")


def case_two_pairs_second_broken(folder):
    return two_pairs(folder, broken="pair_ref", whole="pair_in")


def two_pairs(folder, broken, whole):
    status, output = run_rule(write_two_pairs(folder, broken))
    problems = expect(status, output, 1, [
        f"{broken}: ring fails: Activ gap",
        f"{whole}: ring closed",
        f"{GAP_VERDICT} {broken} (Activ, pSD, Metal1)",
    ])
    failing = [line for line in output.splitlines() if "gap" in line or "fails" in line]
    problems += [f"a failure line names {whole}: {line}" for line in failing if whole in line]
    return problems


def case_two_closed_pairs_pass(folder):
    status, output = run_rule(write_two_pairs(folder, broken=None))
    return expect(status, output, 0, ["pair_in: ring closed", "pair_ref: ring closed"], ["fails", GAP_VERDICT])


def left_contacts(gaps):
    """Left-side contact rows from y = 230 on the contact pitch, with the given gaps after the first contacts."""
    ys = [230]
    for gap in gaps:
        ys.append(ys[-1] + CNT_SIZE + gap)
    while ys[-1] + PITCH + CNT_SIZE <= INNER.top - CNT_SPACE + CNT_ENC:
        ys.append(ys[-1] + PITCH)
    return ys


def case_contact_gap_at_limit_passes(folder):
    status, output = run_rule(write_pair(folder, pair_layers(left_contacts([PITCH - CNT_SIZE, 500]))))
    return expect(status, output, 0, ["pair: ring closed"])


def case_contact_gap_past_limit_fails(folder):
    status, output = run_rule(write_pair(folder, pair_layers(left_contacts([PITCH - CNT_SIZE, 505]))))
    top_of_gap = 230 + 2 * CNT_SIZE + CNT_SPACE + 505
    return expect(status, output, 1, [
        f"Cont gap of 0.5050 um at {um(-RING_WIDTH / 2, top_of_gap - 505 / 2)}",
        f"{GAP_VERDICT} pair (Cont)",
    ])


def case_widest_contact_gap_named_smaller_first(folder):
    status, output = run_rule(write_pair(folder, pair_layers(left_contacts([600, 800]))))
    return expect(status, output, 1, [f"Cont gap of 0.8000 um at {um(-RING_WIDTH / 2, 1150 + 400)}"], ["0.6000"])


def case_widest_contact_gap_named_larger_first(folder):
    status, output = run_rule(write_pair(folder, pair_layers(left_contacts([800, 600]))))
    return expect(status, output, 1, [f"Cont gap of 0.8000 um at {um(-RING_WIDTH / 2, 390 + 400)}"], ["0.6000"])


def psd_right_outer_edge(layers, x):
    """Trims the pSD ring's right edge back to x."""
    layers[PSD] -= db.Region(db.Box(x, -1000, 8000, 4000))
    return layers


def case_psd_flush_with_activ_passes(folder):
    layers = psd_right_outer_edge(pair_layers(), INNER.right + RING_WIDTH)
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 0, ["pair: ring closed"])


def case_psd_short_of_activ_fails(folder):
    layers = psd_right_outer_edge(pair_layers(), INNER.right + RING_WIDTH - CUT_NM)
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 1, ["pSD does not cover the Activ ring"], ["pSD gap", GAP_VERDICT])


def metal1_bottom_outer_edge(layers, y):
    layers[METAL1] -= db.Region(db.Box(-1000, -1000, 8000, y))
    return layers


def case_metal1_flush_with_contacts_passes(folder):
    layers = metal1_bottom_outer_edge(pair_layers(), -RING_WIDTH + CNT_ENC)
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 0, ["pair: ring closed"])


def case_metal1_short_of_contacts_fails(folder):
    layers = metal1_bottom_outer_edge(pair_layers(), -RING_WIDTH + CNT_ENC + CUT_NM)
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 1, ["Metal1 ring does not cover the contact"], ["Metal1 gap", GAP_VERDICT])


def case_top_side_missing_fails(folder):
    layers = pair_layers()
    # From the pSD's inner edge up, so that no sliver of the top pSD side stays behind as a closed ring.
    cut(layers, db.Box(-1000, INNER.top - PSD_EXT, 8000, 4000), (ACTIV, PSD, METAL1, CONT))
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 1, ["Activ gap", "Metal1 gap", "pSD gap"])


def case_gate_outside_ring_fails(folder):
    layers = pair_layers()
    layers[ACTIV].insert(db.Box(7000, 1000, 8000, 2000))
    layers[GATPOLY].insert(db.Box(7400, 820, 7550, 2180))
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 1, [f"Activ ring does not enclose the gate at {um(7475, 1500)}"], [GAP_VERDICT])


def case_tie_inside_ring_is_no_part_of_it(folder):
    layers = pair_layers()
    # A substrate tie inside the ring, with a contact under its own Metal1 and not under the ring's.
    layers[ACTIV].insert(db.Box(300, 300, 600, 600))
    layers[CONT].insert(db.Box(370, 370, 530, 530))
    layers[METAL1].insert(db.Box(320, 320, 580, 580))
    status, output = run_rule(write_pair(folder, layers))
    return expect(status, output, 0, ["pair: ring closed (Activ, pSD, Cont, Metal1), encloses 4 gates"])


def case_missing_file_fails(folder):
    status, output = run_rule(os.path.join(folder, "absent.gds"))
    return expect(status, output, 2, ["no such file"], ["ring closed"])


def case_garbled_gds_fails(folder):
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(random.Random(1).randbytes(4096))
    status, output = run_rule(path)
    return expect(status, output, 2, ["not a GDS file"], ["ring closed", "gap"])


def case_garbled_after_gds_header_fails(folder):
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + random.Random(2).randbytes(4096))
    status, output = run_rule(path)
    return expect(status, output, 2, ["unreadable GDS"], ["ring closed", "gap"])


def case_truncated_gds_fails(folder):
    path = write_pair(folder, pair_layers())
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])
    status, output = run_rule(path)
    return expect(status, output, 2, ["unreadable GDS"], ["ring closed"])


def case_no_pair_cell_fails(folder):
    status, output = run_rule(write_pair(folder, pair_layers(), name="latch"))
    return expect(status, output, 2, ["no pair cell"], ["ring closed"])


def case_pair_without_ring_fails(folder):
    layout = new_layout()
    draw(layout, layout.create_cell("pair"), device_layers())
    path = os.path.join(folder, "pair.gds")
    layout.write(path)
    status, output = run_rule(path)
    return expect(status, output, 2, ["pair: error: no guard ring"], ["ring closed"])


def case_pair_without_gate_fails(folder):
    layout = new_layout()
    draw(layout, layout.create_cell("pair"), pair_layers())
    path = os.path.join(folder, "pair.gds")
    layout.write(path)
    status, output = run_rule(path)
    return expect(status, output, 2, ["pair: error: no gate"], ["ring closed"])


def case_crash_in_gap_search_exits_2_without_gap(folder):
    layers = pair_layers()
    cut(layers, bottom_cut(), (ACTIV, PSD, METAL1, CONT))
    status, output = run_rule(write_pair(folder, layers), runner=CRASH_RUNNER)
    problems = expect(status, output, 2, ["guard_ring: error: the rule crashed (ValueError at line "], ["ring closed"])
    if "gap" in output.lower():
        problems.append("'gap' in output: " + output.strip().replace("\n", " | "))
    return problems


CASES = [(name[len("case_"):], case) for name, case in list(globals().items()) if name.startswith("case_")]


def main():
    passed = failed = 0
    for name, case in CASES:
        with tempfile.TemporaryDirectory() as folder:
            try:
                problems = case(folder)
            except Exception as error:  # A case that crashes is a failure, not a skip.
                problems = [f"crashed: {error!r}"]
        if problems:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(problems))
        else:
            passed += 1
            print(f"ok   {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
