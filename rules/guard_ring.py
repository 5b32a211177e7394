"""Guard-ring rule (architecture, section 6): in each pair subcell a closed ring of Activ, pSD, Cont and Metal1
encloses every device of the pair, with no gap.

Usage: $PYTHON_EXE rules/guard_ring.py FILE.gds

A pair subcell is a cell whose name starts with "pair". A device is a gate region: GatPoly AND Activ. The ring is
the merged Activ that does not touch a gate region. Each pair cell is checked in its own coordinates, with only its
own hierarchy flattened. The rule prints one line per pair cell, and a last line that starts with GAP_VERDICT when a
ring has a gap. It exits 0 when every ring is closed, 1 when a ring fails and 2 when the check cannot run (missing or
garbled file, no pair cell, no ring, no gate, an unexpected exception).
"""

import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError as error:
    print(f"guard_ring: error: the klayout module cannot be imported ({error}); no verdict")
    sys.exit(2)

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)

# Largest gap between consecutive ring contacts, along the ring's centre line.
CONT_GAP_MAX_UM = 0.5

# The start of the verdict line for a gap, which no other line prints.
GAP_VERDICT = "guard_ring: verdict: gap in the guard ring of"

# Every GDS stream opens with a HEADER record: length 6, record type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"


class CannotCheck(Exception):
    """The input cannot be checked; this is never a pass."""


def read_layout(path):
    if not os.path.isfile(path):
        raise CannotCheck(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CannotCheck(f"{path}: not a GDS file (no GDS HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"{path}: unreadable GDS: {error}")
    return layout


def layer_region(layout, cell, gds):
    """The merged shapes of one GDS layer in `cell` and below, in `cell`'s coordinates."""
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == gds:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


class PairCheck:
    def __init__(self, layout, cell):
        self.name = cell.name
        self.dbu = layout.dbu
        activ = layer_region(layout, cell, ACTIV)
        self.gates = (layer_region(layout, cell, GATPOLY) & activ).merged()
        self.activ_ring = activ.not_interacting(self.gates)
        self.cont = layer_region(layout, cell, CONT)
        self.psd = layer_region(layout, cell, PSD)
        self.metal1 = layer_region(layout, cell, METAL1)
        self.gap_layers = []

    def at(self, x, y):
        return f"({x * self.dbu:.4f}, {y * self.dbu:.4f}) um"

    def centre_of(self, polygon):
        box = polygon.bbox()
        return self.at((box.left + box.right) / 2, (box.bottom + box.top) / 2)

    def run(self):
        """Returns (passed, line)."""
        if self.gates.is_empty():
            raise CannotCheck("no gate (GatPoly over Activ); nothing for a ring to enclose")
        if self.activ_ring.is_empty():
            raise CannotCheck("no guard ring (no Activ apart from the devices' diffusions)")
        findings = []

        activ_loop, finding = self.loop("Activ", self.activ_ring)
        findings += finding
        # Once the loop is found, other tie Activ (inside or outside it) is no part of the ring.
        ring = self.activ_ring if activ_loop is None else activ_loop
        contacts = self.cont.interacting(ring)

        _, finding = self.loop("pSD", self.psd.overlapping(ring))
        findings += finding
        uncovered = sorted(ring - self.psd, key=bottom_left)
        if uncovered:
            findings.append(f"pSD does not cover the Activ ring at {self.centre_of(uncovered[0])}")

        findings += self.contact_row(activ_loop, contacts)

        metal_loop, finding = self.loop("Metal1", self.metal1.overlapping(ring))
        findings += finding
        if metal_loop is not None:
            bare = sorted(contacts - metal_loop, key=bottom_left)
            if bare:
                findings.append(f"Metal1 ring does not cover the contact at {self.centre_of(bare[0])}")

        if findings:
            return False, f"{self.name}: ring fails: " + "; ".join(findings)
        gates = self.gates.count()
        return True, f"{self.name}: ring closed (Activ, pSD, Cont, Metal1), encloses {gates} gate{'s' * (gates != 1)}"

    def loop(self, layer, candidates):
        """The candidate polygon that is a closed loop around every gate, and the findings when there is none."""
        if candidates.is_empty():
            return None, [f"{layer} ring missing"]
        for polygon in candidates.each():
            ring = db.Region(polygon)
            # A gate inside the loop's outer edge and not wholly under the loop lies in one of its holes.
            if polygon.holes() and (self.gates - ring.hulls()).is_empty() and self.gates.inside(ring).is_empty():
                return ring, []
        frame = estimate_frame(candidates)
        if frame is not None:
            gaps = gap_pieces(candidates, *frame)
            if gaps:
                more = f" (first of {len(gaps)} gaps)" if len(gaps) > 1 else ""
                self.gap_layers.append(layer)
                return None, [f"{layer} gap at {self.centre_of(gaps[0])}{more}"]
        outside = sorted(self.gates - candidates.hulls(), key=bottom_left)
        if outside:
            return None, [f"{layer} ring does not enclose the gate at {self.centre_of(outside[0])}"]
        covered = sorted(self.gates.inside(candidates), key=bottom_left)
        if covered:
            return None, [f"{layer} ring covers the gate at {self.centre_of(covered[0])}"]
        return None, [f"{layer}: no one closed ring encloses every gate"]

    def contact_row(self, activ_loop, contacts):
        """Findings on the contacts along the Activ ring, walked round its centre line."""
        if contacts.is_empty():
            return ["Cont ring missing: no contact on the Activ ring"]
        if activ_loop is not None:
            frame = estimate_frame(activ_loop)
            drawn = db.Region(frame[0]) - db.Region(frame[1]) if frame else None
            if drawn is None or not (drawn ^ activ_loop).is_empty():
                return ["Cont not checked: the Activ ring is not a rectangular frame"]
        else:
            frame = estimate_frame(self.activ_ring)
            if frame is None:
                return ["Cont not checked: the Activ ring has no frame to walk"]
        walk = CentreLine(*frame)
        intervals, sides = [], {side: 0 for side in CentreLine.SIDES}
        for contact in contacts.each():
            for side, interval in walk.intervals(contact.bbox()):
                sides[side] += 1
                intervals.append(interval)
        findings = [f"Cont missing on the {side} side" for side, count in sides.items() if count == 0]
        if intervals:
            start, end = widest_gap(intervals, walk.length)
            if end - start > CONT_GAP_MAX_UM / self.dbu:
                x, y = walk.point((start + end) / 2)
                self.gap_layers.append("Cont")
                findings.append(f"Cont gap of {(end - start) * self.dbu:.4f} um at {self.at(x, y)}")
        return findings


def bottom_left(polygon):
    box = polygon.bbox()
    return (box.bottom + box.top, box.left + box.right)


def estimate_frame(ring):
    """(outer, inner) boxes of the rectangular frame the ring is drawn as; None when it has no inner edge.

    Each side's inner edge is the line that carries the greatest length of the ring's inward-facing edges, so a cut
    or a strap joined to the ring does not move it. Edges run with the ring's inside on their right."""
    outer = ring.bbox()
    mid_x, mid_y = (outer.left + outer.right) / 2, (outer.bottom + outer.top) / 2
    lengths = {side: {} for side in ("bottom", "top", "left", "right")}
    for edge in ring.edges().each():
        dx, dy, x, y = edge.dx(), edge.dy(), edge.p1.x, edge.p1.y
        if dy == 0 and dx > 0 and outer.bottom < y <= mid_y:
            side, at = "bottom", y
        elif dy == 0 and dx < 0 and mid_y <= y < outer.top:
            side, at = "top", y
        elif dx == 0 and dy < 0 and outer.left < x <= mid_x:
            side, at = "left", x
        elif dx == 0 and dy > 0 and mid_x <= x < outer.right:
            side, at = "right", x
        else:
            continue
        lengths[side][at] = lengths[side].get(at, 0) + abs(dx + dy)
    inner_edge = {side: max(found, key=found.get) for side, found in lengths.items() if found}
    widths = {
        "bottom": inner_edge.get("bottom", outer.bottom) - outer.bottom,
        "top": outer.top - inner_edge.get("top", outer.top),
        "left": inner_edge.get("left", outer.left) - outer.left,
        "right": outer.right - inner_edge.get("right", outer.right),
    }
    widest = max(widths.values())
    if widest == 0:
        return None
    # A side that is missing altogether takes the widest drawn width.
    widths = {side: width or widest for side, width in widths.items()}
    inner = db.Box(
        outer.left + widths["left"], outer.bottom + widths["bottom"],
        outer.right - widths["right"], outer.top - widths["top"],
    )
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        return None
    return outer, inner


def gap_pieces(ring, outer, inner):
    """Pieces of the frame that the drawn ring lacks and that cross the frame from its outer to its inner edge."""
    missing = (db.Region(outer) - db.Region(inner)) - ring
    beyond = db.Region(outer.enlarged(1, 1)) - db.Region(outer)
    hole = db.Region(inner)
    gaps = []
    for piece in missing.each():
        grown = db.Region(piece).sized(1)
        if not (grown & beyond).is_empty() and not (grown & hole).is_empty():
            gaps.append(piece)
    return sorted(gaps, key=bottom_left)


class CentreLine:
    """The centre line of a rectangular frame, walked anticlockwise from its bottom-left corner."""

    SIDES = ("bottom", "right", "top", "left")

    def __init__(self, outer, inner):
        self.inner = inner
        self.x0 = (outer.left + inner.left) / 2
        self.x1 = (outer.right + inner.right) / 2
        self.y0 = (outer.bottom + inner.bottom) / 2
        self.y1 = (outer.top + inner.top) / 2
        self.dx = self.x1 - self.x0
        self.dy = self.y1 - self.y0
        self.length = 2 * (self.dx + self.dy)

    def intervals(self, box):
        """(side, (start, end)) along the walk for each side band the contact's centre lies in."""
        cx, cy = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        found = []
        along_x = (max(box.left, self.x0), min(box.right, self.x1))
        along_y = (max(box.bottom, self.y0), min(box.top, self.y1))
        if cy < self.inner.bottom and along_x[0] < along_x[1]:
            found.append(("bottom", (along_x[0] - self.x0, along_x[1] - self.x0)))
        if cx > self.inner.right and along_y[0] < along_y[1]:
            found.append(("right", (self.dx + along_y[0] - self.y0, self.dx + along_y[1] - self.y0)))
        if cy > self.inner.top and along_x[0] < along_x[1]:
            base = self.dx + self.dy
            found.append(("top", (base + self.x1 - along_x[1], base + self.x1 - along_x[0])))
        if cx < self.inner.left and along_y[0] < along_y[1]:
            base = 2 * self.dx + self.dy
            found.append(("left", (base + self.y1 - along_y[1], base + self.y1 - along_y[0])))
        return found

    def point(self, s):
        s %= self.length
        if s <= self.dx:
            return self.x0 + s, self.y0
        s -= self.dx
        if s <= self.dy:
            return self.x1, self.y0 + s
        s -= self.dy
        if s <= self.dx:
            return self.x1 - s, self.y1
        s -= self.dx
        return self.x0, self.y1 - s


def widest_gap(intervals, length):
    """(start, end) of the widest stretch of a closed walk of `length` that no interval covers."""
    intervals = sorted(intervals)
    widest = (0.0, 0.0)
    reach = intervals[0][1]
    for start, end in intervals[1:]:
        if start - reach > widest[1] - widest[0]:
            widest = (reach, start)
        reach = max(reach, end)
    # The stretch from the last interval round to the first.
    if intervals[0][0] + length - reach > widest[1] - widest[0]:
        widest = (reach, intervals[0][0] + length)
    return widest


def main(argv):
    if len(argv) != 2:
        print("usage: guard_ring.py FILE.gds", file=sys.stderr)
        return 2
    path = argv[1]
    try:
        layout = read_layout(path)
    except CannotCheck as error:
        print(f"guard_ring: error: {error}")
        return 2
    cells = sorted((cell for cell in layout.each_cell() if cell.name.startswith("pair")), key=lambda c: c.name)
    if not cells:
        print(f"guard_ring: error: {path}: no pair cell (no cell name starts with 'pair')")
        return 2
    status = 0
    open_rings = []
    for cell in cells:
        check = PairCheck(layout, cell)
        try:
            passed, line = check.run()
        except CannotCheck as error:
            print(f"{cell.name}: error: {error}")
            status = 2
            continue
        print(line)
        if not passed:
            status = max(status, 1)
        if check.gap_layers:
            open_rings.append(f"{cell.name} ({', '.join(check.gap_layers)})")
    if open_rings:
        print(f"{GAP_VERDICT} {'; '.join(open_rings)}")
    return status


def run(argv):
    """main, with an unexpected exception turned into exit 2 and a line that names no function or layer."""
    try:
        return main(argv)
    except Exception as error:
        # Only the exception's type and line number are printed, because a message or a traceback can hold
        # the names of this rule's functions, and a fault that looks for a gap must not match a crash.
        own = [frame for frame in traceback.extract_tb(error.__traceback__) if frame.filename == __file__]
        where = f" at line {own[-1].lineno} of the rule" if own else ""
        print(f"guard_ring: error: the rule crashed ({type(error).__name__}{where}); no verdict")
        return 2


if __name__ == "__main__":
    sys.exit(run(sys.argv))
