//! The comparator's floor plan and routing (architecture section 6): mirror-symmetric about x = 0, rows from
//! the bottom: a substrate tie; the DAC's units, sign switches and foot; the tails; input pair; reference pair;
//! the DAC's switches; latch NMOS with the clock buffer's, sign inverter's and output inverters' NMOS; then the
//! PMOS rows in one NWell with an ntap ring. Side 1 (b1, x1, outn) lies left, side 2 its mirror image on the
//! right. Metal1 is local; Metal2 runs horizontally and Metal3 vertically, placed by the grid router. The supplies'
//! pins are Metal3 straps along the bottom (vss) and top (vdd) edges.

use std::collections::BTreeMap;

use super::geom::{Layout, LayoutCell, Pin, Placement, Rect, Shape};
use super::pair::pair_layout;
use super::ring::ntap_ring;
use super::route::{via1, via2};
use super::router::{self, Candidate, Level, Obstacle, PITCH};
use super::row::{strip, Side, Strip, StripSpec, Terminal};
use super::tech::*;
use crate::comparator::SIDES;
use crate::device::{Design, Device, GRID_NM};

/// Space between the outlines of two strips in a row, over pSD.b (310 nm) for PMOS implants.
const STRIP_GAP: i64 = 400;
/// Space between two rows' outlines.
const ROW_GAP: i64 = 500;
/// Nets of the middle whose wiring is drawn with its mirror image.
const SELF_MIRRORED: [&str; 10] = ["vdd", "vss", "clk", "ck", "clkb", "dac_foot", "trim0", "trim1", "trim2", "trim3"];
/// The latch and branch nodes: their wiring sets the decision time and the offset.
const SENSITIVE: [&str; 4] = ["x1", "x2", "b1", "b2"];
/// Routings tried, each with the nets that failed before moved to the front.
const ROUTING_ROUNDS: usize = 12;
/// Width of the supplies' pin straps along the bottom and top edges.
const SUPPLY_STRAP_WIDTH: i64 = 600;

fn ceil_to(v: i64, step: i64) -> i64 {
    -((-v).div_euclid(step)) * step
}

/// Side 1's net names mapped to side 2's.
fn to_side2(net: &str) -> String {
    let [a, b] = SIDES;
    for (one, two) in [(a.b, b.b), (a.x, b.x), (a.out, b.out), (a.reference, b.reference), (a.sign, b.sign), (a.dac, b.dac)] {
        if net == one {
            return two.to_string();
        }
        if net == two {
            return one.to_string();
        }
    }
    // The middle node of each DAC bit is named after its side's DAC foot: dac1_I and dac2_I.
    if let Some(bit) = net.strip_prefix(&format!("{}_", a.dac)) {
        return format!("{}_{bit}", b.dac);
    }
    match net {
        "tail_in" => "tail_ref".into(),
        _ => net.to_string(),
    }
}

fn dev<'a>(design: &'a Design, name: &str) -> Result<&'a Device, String> {
    design.top().devices.iter().find(|d| d.name == name).ok_or_else(|| format!("the description has no device {name}"))
}

/// The strip spec of one device: fingers side by side, sources and drains alternating from the left.
fn single(d: &Device) -> StripSpec {
    let n = d.fingers as usize;
    StripSpec {
        model: d.model,
        w: d.w_nm,
        l: d.l_nm,
        gates: vec![(d.gate.clone(), Side::Top); n],
        diffs: (0..=n).map(|j| Some(if j % 2 == 0 { d.source.clone() } else { d.drain.clone() })).collect(),
        flip: false,
    }
}

/// As `single`, drawn with its gate pad at the right end (next to the middle on side 1).
fn flipped(d: &Device) -> StripSpec {
    StripSpec { flip: true, ..single(d) }
}

/// A strip placed left of the middle with its mirror image right of it.
#[derive(Clone)]
enum Entry {
    /// A side-1 device, or half of an equaliser between the sides; its image carries the other side's nets.
    Side(StripSpec),
    /// Half of a middle device; its image is the other half, so that the device is its own mirror image.
    Split(StripSpec),
}

/// One row: strips on the axis, then pairs of mirror images outwards.
struct RowPlan {
    centre: Vec<StripSpec>,
    sides: Vec<Entry>,
}

/// Half of a device: half its fingers, or one finger of half its width.
fn half(d: &Device) -> Result<StripSpec, String> {
    let mut spec = single(d);
    if d.fingers.is_multiple_of(2) {
        let n = d.fingers as usize / 2;
        spec.gates.truncate(n);
        spec.diffs.truncate(n + 1);
    } else if d.fingers == 1 && (d.w_nm / 2) % crate::device::GRID_NM == 0 {
        spec.w = d.w_nm / 2;
    } else {
        return Err(format!("device {} cannot be split into two mirror-image halves", d.name));
    }
    Ok(spec)
}

/// Draws a strip whose outline starts at or right of `left` (x0 = Activ's left edge is searched, since the
/// gate pads snap to the grid and move the outline).
fn strip_from(spec: &StripSpec, left: i64, row_y: i64) -> Result<Strip, String> {
    let mut x0 = left;
    loop {
        let s = strip(spec, x0, row_y)?;
        if s.outline.x0 >= left {
            return Ok(s);
        }
        x0 += (left - s.outline.x0 + 4) / 5 * 5;
    }
}

/// Draws a strip whose outline ends at or left of `right`.
fn strip_to(spec: &StripSpec, right: i64, row_y: i64) -> Result<Strip, String> {
    if spec.flip {
        // The mirror image of a strip that starts right of -right.
        return Ok(strip_from(&StripSpec { flip: false, ..spec.clone() }, -right, row_y)?.mirrored());
    }
    let mut x0 = right;
    loop {
        let s = strip(spec, x0, row_y)?;
        if s.outline.x1 <= right {
            return Ok(s);
        }
        x0 -= (s.outline.x1 - right + 4) / 5 * 5;
    }
}

/// Places a row with its top poly bars on `row_y`; returns the strips.
fn place_row(plan: &RowPlan, row_y: i64) -> Result<Vec<Strip>, String> {
    // The middle group is drawn from x = 0 and then moved by whole pitches, which keeps its pads on the grid.
    let mut middle: Vec<Strip> = Vec::new();
    for s in &plan.centre {
        let left = middle.last().map(|m: &Strip| m.outline.x1 + STRIP_GAP).unwrap_or(0);
        middle.push(strip_from(s, left, row_y)?);
    }
    let mut left_edge = -STRIP_GAP / 2;
    if let (Some(a), Some(b)) = (middle.first(), middle.last()) {
        let shift = -((a.outline.x0 + b.outline.x1) / 2 / PITCH) * PITCH;
        middle = middle.into_iter().map(|m| m.shifted(shift)).collect();
        left_edge = middle[0].outline.x0.min(-middle.last().unwrap().outline.x1) - STRIP_GAP;
    }
    let mut out = middle;
    for entry in &plan.sides {
        let (spec, rename) = match entry {
            Entry::Side(s) => (s, true),
            Entry::Split(s) => (s, false),
        };
        let one = strip_to(spec, left_edge, row_y)?;
        left_edge = one.outline.x0 - STRIP_GAP;
        let two = if rename { one.mirrored().renamed(to_side2) } else { one.mirrored() };
        out.push(one);
        out.push(two);
    }
    Ok(out)
}

/// The vertical extent of a row's outlines when its poly bars sit at row_y = 0.
fn row_extent(plan: &RowPlan) -> Result<(i64, i64), String> {
    let strips = place_row(plan, 0)?;
    let b = strips.iter().map(|s| s.outline).reduce(|a, b| a.union(&b)).ok_or("an empty row")?;
    Ok((b.y0, b.y1))
}

/// A horizontal ptap tie along a grid row: Activ, pSD, a contact row and Metal1.
fn tie_row(x0: i64, x1: i64, y: i64) -> (Vec<Shape>, Rect) {
    let h = RING_ACT_WIDTH / 2;
    let act = Rect::new(x0, y - h, x1, y + h);
    let mut shapes = vec![
        Shape { layer: ACTIV, rect: act },
        // As wide as a via's Metal1 pad, so that a via leaves no notch.
        Shape { layer: METAL1, rect: Rect::new(x0, y - M1_PAD / 2, x1, y - M1_PAD / 2 + M1_PAD) },
        Shape { layer: PSD, rect: act.grow(RING_PSD_EXT) },
    ];
    let pitch = CNT_SIZE + CNT_SPACE;
    let count = (x1 - x0 - 2 * CNT_ACT_ENC + CNT_SPACE) / pitch;
    let start = x0 + (x1 - x0 - (count * pitch - CNT_SPACE)) / 2 / 5 * 5;
    for k in 0..count {
        let cx = start + k * pitch;
        shapes.push(Shape { layer: CONT, rect: Rect::new(cx, y - CNT_SIZE / 2, cx + CNT_SIZE, y + CNT_SIZE / 2) });
    }
    (shapes, act)
}

/// Via sites along a horizontal Metal1 piece whose middle is on a grid row.
fn sites_along(r: &Rect) -> Vec<Candidate> {
    let y = (r.y0 + r.y1) / 2;
    let first = ceil_to(r.x0 + M1_PAD / 2, PITCH);
    (first..=r.x1 - M1_PAD / 2).step_by(PITCH as usize).map(|x| Candidate { level: Level::M2, x, y, via1: true }).collect()
}

/// Lays out the comparator described by `design` (whose first cell is the pair).
/// Also returns the nets that the router could not finish; a layout with any is a draft, not a view.
pub fn comparator_layout(design: &Design) -> Result<(Layout, Vec<String>), String> {
    let top = design.top();
    let d = |name: &str| dev(design, name);

    // Rows, bottom to top.
    let mut units = Vec::new();
    let mut switches = Vec::new();
    for bit in 0..5 {
        units.push(single(d(&format!("MDU1_{bit}"))?));
        switches.push(single(d(&format!("MDS1_{bit}"))?));
    }
    use Entry::{Side as S, Split as H};
    let rows: Vec<(&str, RowPlan)> = vec![
        ("dac_lo", RowPlan { centre: vec![], sides: units[..3].iter().cloned().map(S).collect() }),
        (
            "dac_hi",
            RowPlan {
                centre: vec![],
                sides: [vec![H(half(d("MDF")?)?), S(single(d("MDG1")?))], units[3..].iter().cloned().map(S).collect()].concat(),
            },
        ),
        ("dac_sw", RowPlan { centre: vec![], sides: switches.into_iter().map(S).collect() }),
        ("tails", RowPlan { centre: vec![], sides: vec![S(single(d("MTI")?))] }),
        // The latch NMOS with the NMOS of the clock buffer, the sign inverter and the output inverters, which
        // keeps the latch and output nodes short. Devices whose gate is the other side's latch node are
        // flipped, so that the cross-coupling meets near the middle.
        (
            "latch_n",
            RowPlan {
                centre: vec![single(d("MSN")?)],
                sides: vec![S(flipped(d("ML1N")?)), S(single(d("MO1N")?)), H(half(d("MC2N")?)?), H(half(d("MC1N")?)?)],
            },
        ),
        (
            "pmos_1",
            RowPlan {
                centre: vec![],
                sides: vec![
                    S(half(d("MEX")?)?),
                    S(flipped(d("ML1P")?)),
                    S(flipped(d("MK1")?)),
                    S(single(d("MRX1")?)),
                    S(single(d("MRB1")?)),
                ],
            },
        ),
        (
            "pmos_2",
            RowPlan {
                centre: vec![single(d("MSP")?)],
                sides: vec![S(half(d("MEB")?)?), S(single(d("MO1P")?)), H(half(d("MC1P")?)?), H(half(d("MC2P")?)?)],
            },
        ),
    ];
    let plan = |name: &str| &rows.iter().find(|(n, _)| *n == name).unwrap().1;

    let pair_cell = design.cell("pair").ok_or("the description has no pair cell")?;
    let pair = pair_layout(pair_cell);
    let pair_box = pair.bbox().ok_or("empty pair")?;
    let pair_axis = pair_box.x0 + pair_box.width() / 2;
    // The pair's straps lie a whole number of pitches apart; one of them sets the pair's height on the grid.
    let strap_y = pair.pins.iter().find(|p| p.layer == METAL2).ok_or("pair without straps")?.rect.centre().1;

    let mut cell = LayoutCell::new(&top.name);
    let mut strips: Vec<Strip> = Vec::new();
    let mut obstacles: Vec<Obstacle> = Vec::new();
    let mut terminals: BTreeMap<String, Vec<Vec<Candidate>>> = BTreeMap::new();
    let mut add_terminal = |net: &str, c: Vec<Candidate>| terminals.entry(net.to_string()).or_default().push(c);

    // Bottom tie, then the DAC row; `cursor` is the top of what is placed so far.
    let tie_y0 = 0;
    let mut cursor = tie_y0 + RING_ACT_WIDTH / 2 + RING_PSD_EXT;
    let tie_rows = vec![tie_y0];
    // Rows stacked upwards from `cursor`, each `gap` above the last one's outline.
    let stack = |names: &[&str], cursor: &mut i64, gap: i64| -> Result<Vec<Strip>, String> {
        let mut out = Vec::new();
        for name in names {
            let (lo, _) = row_extent(plan(name))?;
            let placed = place_row(plan(name), ceil_to(*cursor + gap - lo, PITCH))?;
            *cursor = placed.iter().map(|s| s.outline.y1).max().unwrap();
            out.extend(placed);
        }
        Ok(out)
    };
    strips.extend(stack(&["dac_lo", "dac_hi", "tails"], &mut cursor, ROW_GAP)?);
    // The input pair, then the reference pair.
    let mut pair_origins = Vec::new();
    for _ in 0..2 {
        // The strap rows land on the grid: y + strap_y is a multiple of the pitch.
        let y = ceil_to(cursor + ROW_GAP - pair_box.y0 + strap_y, PITCH) - strap_y;
        pair_origins.push((-pair_axis, y));
        cursor = y + pair_box.y1;
    }
    // The DAC's switches next to the latch, which keeps the branch nodes short (the units stay at the
    // bottom), then the latch NMOS, then the PMOS rows.
    strips.extend(stack(&["dac_sw", "latch_n"], &mut cursor, ROW_GAP)?);
    // The NWell ring's bottom side: NW.d from the latch row's Activ, NW.e, then the ring's Activ on a grid row.
    // The latch row needs no tie of its own: the pairs' rings lie within LU.b of it.
    let ring_mid = ceil_to(cursor + NW_TO_NACT + NW_TIE_ENC + RING_ACT_WIDTH / 2, PITCH);
    cursor = ring_mid + RING_ACT_WIDTH / 2;
    let pmos = stack(&["pmos_1", "pmos_2"], &mut cursor, RING_CLEARANCE)?;
    let pmos_box = pmos.iter().map(|s| s.outline).reduce(|a, b| a.union(&b)).unwrap();
    strips.extend(pmos);

    // Width of the block: the widest row, the pairs and the rings.
    let mut body = strips.iter().map(|s| s.outline).reduce(|a, b| a.union(&b)).unwrap();
    for (x, y) in &pair_origins {
        body = body.union(&pair_box.shift(*x, *y));
    }
    let half = ceil_to(body.x1.max(-body.x0) + ROW_GAP, PITCH);
    let ring_half = ceil_to(pmos_box.x1.max(-pmos_box.x0) + RING_CLEARANCE, PITCH);
    let ring_inner = Rect::new(-ring_half, ring_mid + RING_ACT_WIDTH / 2, ring_half, pmos_box.y1 + RING_CLEARANCE);
    let nring = ntap_ring(ring_inner);
    cell.add_all(nring.shapes.iter().cloned());
    add_terminal("vdd", sites_along(&nring.metal[0]));
    let mut tie_metal = Vec::new();
    for y in &tie_rows {
        let (shapes, act) = tie_row(-half, half, *y);
        tie_metal.extend(shapes.iter().filter(|s| s.layer == METAL1).map(|s| s.rect));
        cell.add_all(shapes);
        add_terminal("vss", sites_along(&act));
    }

    // Strips and their terminals.
    for s in &strips {
        cell.add_all(s.shapes.iter().cloned());
        for Terminal { net, y, sites } in &s.terminals {
            add_terminal(net, sites.iter().map(|&x| Candidate { level: Level::M2, x, y: *y, via1: true }).collect());
        }
    }
    // Pairs: their straps are their terminals and obstacles; the ring's bottom side takes vias for vss.
    for (inst, (x, y)) in top.instances.iter().zip(&pair_origins) {
        let map: BTreeMap<&str, &str> = pair_cell.ports.iter().map(String::as_str).zip(inst.nets.iter().map(String::as_str)).collect();
        for pin in &pair.pins {
            let net = map[pin.net.as_str()];
            let r = pin.rect.shift(*x, *y);
            if pin.layer == METAL2 {
                // The strap is carried on to the grid nodes just past its ends, with a pad's reach, so that a wire
                // leaving an end meets the next pad without a notch (Mn.b).
                let (n0, n1) = (r.x0.div_euclid(PITCH) * PITCH, ceil_to(r.x1, PITCH));
                let r = Rect::new(n0 - STRAP_WIDTH / 2, r.y0, n1 + STRAP_WIDTH / 2, r.y1);
                cell.add(METAL2, r);
                obstacles.push(Obstacle { level: Level::M2, rect: r, net: Some(net.to_string()) });
                let cy = (r.y0 + r.y1) / 2;
                add_terminal(net, (n0..=n1).step_by(PITCH as usize).map(|cx| Candidate { level: Level::M2, x: cx, y: cy, via1: false }).collect());
            } else {
                add_terminal(net, sites_along(&r));
            }
        }
        cell.placements.push(Placement { cell: pair_cell.name.clone(), x: *x, y: *y, mirror_x: false });
    }

    // Ports on Metal3 at the bottom and top edges.
    let bottom_row = -2 * PITCH;
    let top_row = ceil_to(nring.outer.y1 + 2 * PITCH, PITCH);
    // Matched inputs at mirror-image places.
    // The clock and the supply enter on the axis; matched ports lie at mirror-image places (in pitches).
    let bottom_ports = [
        ("clk", 0), ("inn", -2), ("inp", 2), ("refp", -4), ("refn", 4), ("trim0", -6), ("trim_neg", 6),
        ("trim2", -8), ("trim1", 8), ("trim4", -10), ("trim3", 10), ("vss", -12),
    ];
    let top_ports = [("vdd", 0), ("outn", -4), ("outp", 4)];
    for (ports, y) in [(&bottom_ports[..], bottom_row), (&top_ports[..], top_row)] {
        for (p, k) in ports {
            add_terminal(p, vec![Candidate { level: Level::M3, x: k * PITCH, y, via1: false }]);
        }
    }
    for port in &top.ports {
        if !terminals.contains_key(port.as_str()) {
            return Err(format!("port {port} has no place in the layout"));
        }
    }

    // Route: branch and latch nodes first, supplies last.
    // The supplies and the clock nets first, since each is its own mirror image and any asymmetry of theirs
    // couples into the matched nodes; then the matched nodes.
    let first = ["x1", "x2", "b1", "b2", "vss", "vdd", "clk", "clkb", "ck", "outn", "outp", "tail_in", "tail_ref", "dac1", "dac2", "dac_foot"];
    let mut order: Vec<String> = first.iter().map(|s| s.to_string()).filter(|n| terminals.contains_key(n)).collect();
    order.extend(terminals.keys().filter(|n| !first.contains(&n.as_str())).cloned());
    let area = Rect::new(-half - 2 * PITCH, bottom_row - PITCH, half + 2 * PITCH, top_row + PITCH);
    // A net that fails is moved to the front and the whole routing done again, a bounded number of times.
    let mut routed = router::Routed::default();
    for _ in 0..ROUTING_ROUNDS {
        let nets: Vec<router::Net> = order
            .iter()
            .map(|n| {
                // A net of one side mirrors its partner on the other; a net of the middle mirrors itself.
                let partner = to_side2(n);
                let symmetry = if partner != *n && terminals.contains_key(&partner) {
                    router::Symmetry::Mirror { partner }
                } else if SELF_MIRRORED.contains(&n.as_str()) {
                    router::Symmetry::SelfMirror
                } else {
                    router::Symmetry::None
                };
                router::Net { name: n.clone(), terminals: terminals[n].clone(), symmetry, sensitive: SENSITIVE.contains(&n.as_str()) }
            })
            .collect();
        routed = router::route(area, &obstacles, &nets)?;
        if routed.failed.is_empty() {
            break;
        }
        let failed: Vec<String> = order.iter().filter(|n| routed.failed.iter().any(|f| f.starts_with(&format!("net {n}:")))).cloned().collect();
        order.retain(|n| !failed.contains(n));
        order.splice(0..0, failed);
    }
    for (_, shape) in &routed.shapes {
        cell.add(shape.layer, shape.rect);
    }

    // The supplies' pin straps, drawn after routing so that no net's wiring moves: vss along the bottom edge
    // over the tie row, vdd along the top edge over the ntap ring's top side.
    let mut block = cell.bbox().ok_or("an empty block")?;
    for (x, y) in &pair_origins {
        block = block.union(&pair_box.shift(*x, *y));
    }
    let mut drawn: Vec<Shape> = routed.shapes.iter().map(|(_, s)| s.clone()).collect();
    drawn.extend(obstacles.iter().map(|o| Shape { layer: o.level.layer(), rect: o.rect }));
    let keep_out = |ports: &[(&str, i64)]| (ports.iter().map(|(_, k)| k.abs()).max().unwrap_or(0) + 2) * PITCH;
    let vss_rail = *tie_metal.first().ok_or("no tie row")?;
    let supplies = [
        Supply { net: "vss", rail: vss_rail, port_row: bottom_row, keep_out: keep_out(&bottom_ports), top: false },
        Supply { net: "vdd", rail: nring.metal[1], port_row: top_row, keep_out: keep_out(&top_ports), top: true },
    ];
    let mut straps = BTreeMap::new();
    for supply in &supplies {
        let port = routed.chosen.get(supply.net).and_then(|c| c.iter().find(|c| c.level == Level::M3).copied());
        let port = port.ok_or_else(|| format!("port {} was not placed", supply.net))?;
        let (shapes, strap) = supply_strap(supply, (block.x0, block.x1), port.x, &drawn);
        cell.add_all(shapes);
        straps.insert(supply.net, strap);
    }

    for port in &top.ports {
        if let Some(strap) = straps.get(port.as_str()) {
            cell.pins.push(Pin { net: port.clone(), layer: METAL3, rect: *strap });
            continue;
        }
        let Some(chosen) = routed.chosen.get(port.as_str()) else { continue };
        let c = chosen.iter().find(|c| c.level == Level::M3).ok_or_else(|| format!("port {port} was not placed"))?;
        cell.pins.push(Pin { net: port.clone(), layer: METAL3, rect: Rect::centred(c.x, c.y, STRAP_WIDTH, STRAP_WIDTH) });
    }
    let mut layout = Layout { cells: vec![pair, cell] };
    normalise(&mut layout);
    Ok((layout, routed.failed))
}

/// A supply's pin strap: the Metal1 that it taps, the row of port pads that it runs beyond, the half-width about
/// the axis that holds no tap, and its edge.
struct Supply {
    net: &'static str,
    rail: Rect,
    port_row: i64,
    keep_out: i64,
    top: bool,
}

/// The strap on Metal3 along the edge, one Mn.b beyond the port pads, across the block's width; a wire from the
/// supply's port pad; and a tap (Via1, Via2, a Metal3 wire) from the rail at each grid column outside the keep-out
/// whose tap and mirror image keep Mn.b from all routed metal, the supply's own too, which leaves no notch.
/// Returns the shapes and the strap.
fn supply_strap(supply: &Supply, span: (i64, i64), port_x: i64, drawn: &[Shape]) -> (Vec<Shape>, Rect) {
    let edge = supply.port_row + if supply.top { 1 } else { -1 } * (STRAP_WIDTH / 2 + MN_SPACE);
    let far = edge + if supply.top { 1 } else { -1 } * SUPPLY_STRAP_WIDTH;
    let strap = Rect::new(span.0, edge, span.1, far);
    let middle = (edge + far) / 2;
    let half = STRAP_WIDTH / 2;
    let mut shapes = vec![Shape { layer: METAL3, rect: strap }];
    shapes.push(Shape { layer: METAL3, rect: Rect::new(port_x - half, supply.port_row, port_x + half, middle) });

    let rail_y = supply.rail.centre().1;
    // Via1 and Via2 share a node here, so their Metal2 pad is drawn long enough for Mn.d: along the rail where
    // that is clear, else across it.
    let pad_length = ceil_to(MN_AREA.div_euclid(STRAP_WIDTH) + 1, 2 * GRID_NM);
    let tap = |x: i64, along: bool| {
        let (w, h) = if along { (pad_length, STRAP_WIDTH) } else { (STRAP_WIDTH, pad_length) };
        let mut stack = via1(x, rail_y);
        stack.extend(via2(x, rail_y));
        stack.push(Shape { layer: METAL2, rect: Rect::centred(x, rail_y, w, h) });
        stack.push(Shape { layer: METAL3, rect: Rect::new(x - half, rail_y, x + half, middle) });
        stack
    };
    let mut taken: Vec<Shape> = drawn.to_vec();
    let first = supply.keep_out;
    let last = supply.rail.x1.min(-supply.rail.x0) - M1_PAD / 2;
    for x in (first..=last).step_by(PITCH as usize) {
        for along in [true, false] {
            let (right, left) = (tap(x, along), tap(-x, along));
            if clear(&right, &taken) && clear(&left, &taken) {
                taken.extend(right.iter().chain(&left).cloned());
                shapes.extend(right.into_iter().chain(left));
                break;
            }
        }
    }
    (shapes, strap)
}

/// Whether the Metal2 and Metal3 of `stack` keep Mn.b from every shape of `drawn`.
fn clear(stack: &[Shape], drawn: &[Shape]) -> bool {
    stack.iter().filter(|s| s.layer == METAL2 || s.layer == METAL3).all(|s| {
        let reach = s.rect.grow(MN_SPACE);
        drawn.iter().all(|o| o.layer != s.layer || !reach.overlaps(&o.rect))
    })
}

/// Moves the top cell so that its bounding box, placements included, starts at the origin, on the grid.
fn normalise(layout: &mut Layout) {
    let b = layout.flat_bbox(layout.top()).expect("a drawn block");
    let top = layout.cells.last_mut().unwrap();
    let (sx, sy) = (-b.x0, -b.y0);
    for s in &mut top.shapes {
        s.rect = s.rect.shift(sx, sy);
    }
    for p in &mut top.pins {
        p.rect = p.rect.shift(sx, sy);
    }
    for p in &mut top.placements {
        p.x += sx;
        p.y += sy;
    }
}
