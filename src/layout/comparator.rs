//! The comparator's floor plan and routing (architecture section 6): mirror-symmetric about x = 0, rows from
//! the bottom: DAC; tails, clock buffer and output inverters' NMOS; input pair; reference pair; latch NMOS; then the
//! PMOS rows in one NWell with an ntap ring. Side 1 (b1, x1, outn) lies left, side 2 its mirror image on the right.
//! Metal1 is local; Metal2 runs horizontally and Metal3 vertically, placed by the grid router.

use std::collections::BTreeMap;

use super::geom::{Layout, LayoutCell, Pin, Placement, Rect, Shape};
use super::pair::pair_layout;
use super::ring::ntap_ring;
use super::router::{self, Candidate, Level, Obstacle, PITCH};
use super::row::{strip, Side, Strip, StripSpec, Terminal};
use super::tech::*;
use crate::comparator::SIDES;
use crate::device::{Design, Device};

/// Space between the outlines of two strips in a row, over pSD.b (310 nm) for PMOS implants.
const STRIP_GAP: i64 = 400;
/// Space between two rows' outlines.
const ROW_GAP: i64 = 500;
/// Routings tried, each with the nets that failed before moved to the front.
const ROUTING_ROUNDS: usize = 12;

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
    }
}

/// A DAC bit: the switch (top gate) and the unit (bottom gate) in series on one strip.
fn stack(switch: &Device, unit: &Device) -> StripSpec {
    StripSpec {
        model: switch.model,
        w: switch.w_nm,
        l: switch.l_nm,
        gates: vec![(switch.gate.clone(), Side::Top), (unit.gate.clone(), Side::Bottom)],
        diffs: vec![Some(switch.drain.clone()), None, Some(unit.source.clone())],
    }
}

/// One row: strips in the middle, then side-1 strips leftwards with their side-2 mirror images.
struct RowPlan {
    centre: Vec<StripSpec>,
    sides: Vec<StripSpec>,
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
    for s in &plan.sides {
        let one = strip_to(s, left_edge, row_y)?;
        left_edge = one.outline.x0 - STRIP_GAP;
        let two = one.mirrored().renamed(to_side2);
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
    let mut dac_bits = Vec::new();
    for bit in 0..5 {
        dac_bits.push(stack(d(&format!("MDS1_{bit}"))?, d(&format!("MDU1_{bit}"))?));
    }
    let rows: Vec<(&str, RowPlan)> = vec![
        ("dac_lo", RowPlan { centre: vec![], sides: dac_bits[..3].to_vec() }),
        ("dac_hi", RowPlan { centre: vec![single(d("MDF")?)], sides: [vec![single(d("MDG1")?)], dac_bits[3..].to_vec()].concat() }),
        (
            "tails",
            RowPlan {
                centre: vec![single(d("MC1N")?), single(d("MC2N")?), single(d("MSN")?)],
                sides: vec![single(d("MTI")?), single(d("MO1N")?)],
            },
        ),
        ("latch_n", RowPlan { centre: vec![], sides: vec![single(d("ML1N")?)] }),
        (
            "pmos_1",
            RowPlan {
                centre: vec![],
                sides: vec![single(d("ML1P")?), single(d("MRX1")?), single(d("MRB1")?), single(d("MK1")?)],
            },
        ),
        (
            "pmos_2",
            RowPlan { centre: vec![single(d("MC1P")?), single(d("MC2P")?), single(d("MSP")?)], sides: vec![single(d("MO1P")?)] },
        ),
    ];
    let plan = |name: &str| &rows.iter().find(|(n, _)| *n == name).unwrap().1;

    let pair_cell = design.cell("pair").ok_or("the description has no pair cell")?;
    let pair = pair_layout(pair_cell);
    let pair_box = pair.bbox().ok_or("empty pair")?;
    let pair_axis = pair_box.x0 + pair_box.width() / 2;
    // The pair's straps lie on its own grid rows offset by `pair_phase`.
    let strap_y = pair.pins.iter().find(|p| p.layer == METAL2).ok_or("pair without straps")?.rect.centre().1;

    let mut cell = LayoutCell::new(&top.name);
    let mut strips: Vec<Strip> = Vec::new();
    let mut obstacles: Vec<Obstacle> = Vec::new();
    let mut terminals: BTreeMap<String, Vec<Vec<Candidate>>> = BTreeMap::new();
    let mut add_terminal = |net: &str, c: Vec<Candidate>| terminals.entry(net.to_string()).or_default().push(c);

    // Bottom tie, then the DAC row; `cursor` is the top of what is placed so far.
    let tie_y0 = 0;
    let mut cursor = tie_y0 + RING_ACT_WIDTH / 2 + RING_PSD_EXT;
    let mut tie_rows = vec![tie_y0];
    for name in ["dac_lo", "dac_hi", "tails"] {
        let (lo, _) = row_extent(plan(name))?;
        let row_y = ceil_to(cursor + ROW_GAP - lo, PITCH);
        let placed = place_row(plan(name), row_y)?;
        cursor = placed.iter().map(|s| s.outline.y1).max().unwrap();
        strips.extend(placed);
    }
    // The input pair, then the reference pair.
    let mut pair_origins = Vec::new();
    for _ in 0..2 {
        // The strap rows land on the grid: y + strap_y is a multiple of the pitch.
        let y = ceil_to(cursor + ROW_GAP - pair_box.y0 + strap_y, PITCH) - strap_y;
        pair_origins.push((-pair_axis, y));
        cursor = y + pair_box.y1;
    }
    // Latch NMOS, a tie, then the PMOS rows.
    {
        let (lo, _) = row_extent(plan("latch_n"))?;
        let row_y = ceil_to(cursor + ROW_GAP - lo, PITCH);
        let placed = place_row(plan("latch_n"), row_y)?;
        cursor = placed.iter().map(|s| s.outline.y1).max().unwrap();
        strips.extend(placed);
    }
    let tie_y1 = ceil_to(cursor + ROW_GAP + RING_ACT_WIDTH / 2 + RING_PSD_EXT, PITCH);
    tie_rows.push(tie_y1);
    cursor = tie_y1 + RING_ACT_WIDTH / 2 + RING_PSD_EXT;
    // The NWell ring's bottom side: NW.f from the tie, then the ring's Activ on a grid row.
    let ring_mid = ceil_to(cursor + NW_TIE_ENC + NW_TO_NACT + RING_ACT_WIDTH / 2 + 300, PITCH);
    cursor = ring_mid + RING_ACT_WIDTH / 2;
    let mut pmos = Vec::new();
    for name in ["pmos_1", "pmos_2"] {
        let (lo, _) = row_extent(plan(name))?;
        let row_y = ceil_to(cursor + RING_CLEARANCE + ROW_GAP - lo, PITCH);
        let placed = place_row(plan(name), row_y)?;
        cursor = placed.iter().map(|s| s.outline.y1).max().unwrap();
        pmos.extend(placed);
    }
    let pmos_box = pmos.iter().map(|s| s.outline).reduce(|a, b| a.union(&b)).unwrap();
    strips.extend(pmos);

    // Width of the block: the widest row, the pairs and the rings.
    let mut body = strips.iter().map(|s| s.outline).reduce(|a, b| a.union(&b)).unwrap();
    for (x, y) in &pair_origins {
        body = body.union(&pair_box.shift(*x, *y));
    }
    let half = ceil_to(body.x1.max(-body.x0) + ROW_GAP, PITCH);
    let ring_half = ceil_to(pmos_box.x1.max(-pmos_box.x0) + RING_CLEARANCE + ROW_GAP, PITCH);
    let ring_inner = Rect::new(-ring_half, ring_mid + RING_ACT_WIDTH / 2, ring_half, pmos_box.y1 + RING_CLEARANCE + ROW_GAP);
    let nring = ntap_ring(ring_inner);
    cell.add_all(nring.shapes.iter().cloned());
    add_terminal("vdd", sites_along(&nring.metal[0]));
    for y in &tie_rows {
        let (shapes, act) = tie_row(-half, half, *y);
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
                obstacles.push(Obstacle { level: Level::M2, rect: r, net: Some(net.to_string()) });
                let cy = (r.y0 + r.y1) / 2;
                let first = ceil_to(r.x0, PITCH);
                add_terminal(net, (first..=r.x1).step_by(PITCH as usize).map(|cx| Candidate { level: Level::M2, x: cx, y: cy, via1: false }).collect());
            } else {
                add_terminal(net, sites_along(&r));
            }
        }
        cell.placements.push(Placement { cell: pair_cell.name.clone(), x: *x, y: *y, mirror_x: false });
    }

    // Ports on Metal3 at the bottom and top edges.
    let bottom_row = -2 * PITCH;
    let top_row = ceil_to(nring.outer.y1 + 2 * PITCH, PITCH);
    let bottom_ports = ["trim_neg", "trim4", "trim3", "trim2", "trim1", "trim0", "refp", "inn", "vss", "clk", "inp", "refn"];
    let top_ports = ["outn", "vdd", "outp"];
    for (ports, y, step) in [(&bottom_ports[..], bottom_row, 2 * PITCH), (&top_ports[..], top_row, 4 * PITCH)] {
        let x0 = -(ports.len() as i64 - 1) * step / 2;
        for (k, p) in ports.iter().enumerate() {
            let x = ceil_to(x0 + k as i64 * step, PITCH);
            add_terminal(p, vec![Candidate { level: Level::M3, x, y, via1: false }]);
        }
    }
    for port in &top.ports {
        if !terminals.contains_key(port.as_str()) {
            return Err(format!("port {port} has no place in the layout"));
        }
    }

    // Route: branch and latch nodes first, supplies last.
    let first = ["b1", "b2", "x1", "x2", "tail_in", "tail_ref", "ck", "clkb", "dac1", "dac2", "dac_foot"];
    let mut order: Vec<String> = first.iter().map(|s| s.to_string()).filter(|n| terminals.contains_key(n)).collect();
    order.extend(terminals.keys().filter(|n| !first.contains(&n.as_str()) && *n != "vdd" && *n != "vss").cloned());
    order.extend(["vss".to_string(), "vdd".to_string()]);
    let area = Rect::new(-half - 2 * PITCH, bottom_row - PITCH, half + 2 * PITCH, top_row + PITCH);
    // A net that fails is moved to the front and the whole routing done again, a bounded number of times.
    let mut routed = router::Routed::default();
    for _ in 0..ROUTING_ROUNDS {
        let nets: Vec<router::Net> = order.iter().map(|n| router::Net { name: n.clone(), terminals: terminals[n].clone() }).collect();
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
    for port in &top.ports {
        let Some(chosen) = routed.chosen.get(port.as_str()) else { continue };
        let c = chosen.iter().find(|c| c.level == Level::M3).ok_or_else(|| format!("port {port} was not placed"))?;
        cell.pins.push(Pin { net: port.clone(), layer: METAL3, rect: Rect::centred(c.x, c.y, STRAP_WIDTH, STRAP_WIDTH) });
    }
    let mut layout = Layout { cells: vec![pair, cell] };
    normalise(&mut layout);
    Ok((layout, routed.failed))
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
