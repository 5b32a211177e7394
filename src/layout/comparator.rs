//! The comparator's layout from its floor plan (`floorplan.rs`, architecture section 6): a substrate tie along the
//! bottom, then the rows from the bottom, mirror-symmetric about x = 0, the PMOS rows last in one NWell with an
//! ntap ring. Side 1 (b1, x1, outn) lies left, side 2 its mirror image on the right. Metal1 is local; Metal2 runs
//! horizontally and Metal3 vertically, placed by the grid router. The supplies' pins are Metal3 straps along the
//! bottom (vss) and top (vdd) edges; the other pins sit on the edges that the floor plan names.

use std::collections::BTreeMap;

use super::floorplan::{Along, Draw, Edge, Middle, Part, Row, Slot, PINS, QUIET_ROWS, ROWS};
use super::geom::{Layout, LayoutCell, Pin, Placement, Rect, Shape};
use super::pair::pair_layout;
use super::ring::ntap_ring;
use super::route::{via1, via2};
use super::router::{self, Candidate, Level, Obstacle, PITCH};
use super::row::{strip, Side, Strip, StripSpec, Terminal};
use super::tech::*;
use crate::comparator::SIDES;
use crate::device::{Design, Device, Model, GRID_NM};

/// Space between the outlines of two strips in a row, over pSD.b (310 nm) for PMOS implants.
const STRIP_GAP: i64 = 400;
/// Space between two rows' outlines.
const ROW_GAP: i64 = 500;
/// Nets of the middle whose wiring is drawn with its mirror image.
const SELF_MIRRORED: [&str; 7] = ["vdd", "vss", "clk", "ck", "clkb", "tail_in", "tail_ref"];
/// The matched nets: their wiring sets the decision time and the offset, so other nets keep off the tracks
/// beside it.
const SENSITIVE: [&str; 12] = ["x1", "x2", "b1", "b2", "inp", "inn", "refp", "refn", "tail_in", "tail_ref", "outp", "outn"];
/// Routings tried, each with the nets that failed before moved to the front.
const ROUTING_ROUNDS: usize = 12;
/// Width of the supplies' pin straps along the bottom and top edges.
const SUPPLY_STRAP_WIDTH: i64 = 600;
/// Half the height of a strap over its rail: it reaches the pads of the next grid rows, so that the supply's own
/// wiring there meets it and leaves no notch (Mn.b).
const RAIL_STRAP_HALF: i64 = PITCH - STRAP_WIDTH / 2;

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
    // Each side's DAC nets carry its prefix: dac1_g0p and dac2_g0p.
    if let Some(rest) = net.strip_prefix(&format!("{}_", a.dac)) {
        return format!("{}_{rest}", b.dac);
    }
    if let Some(rest) = net.strip_prefix(&format!("{}_", b.dac)) {
        return format!("{}_{rest}", a.dac);
    }
    net.to_string()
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

/// The strip spec of a part of the floor plan.
fn spec_of(design: &Design, part: &Part) -> Result<StripSpec, String> {
    let d = dev(design, part.device)?;
    let spec = match part.draw {
        Draw::Whole => single(d),
        Draw::Half => half(d)?,
    };
    let spec = fold(spec, part.fold).map_err(|e| format!("device {}: {e}", d.name))?;
    Ok(StripSpec { flip: part.flipped, ..spec })
}

/// Each finger of a one-device strip drawn as `n` fingers of 1/n of its width, sources and drains alternating.
fn fold(spec: StripSpec, n: u32) -> Result<StripSpec, String> {
    if n == 1 {
        return Ok(spec);
    }
    let w = spec.w / i64::from(n);
    if w * i64::from(n) != spec.w || w % GRID_NM != 0 {
        return Err(format!("W {} nm does not fold into {n} fingers on the grid", spec.w));
    }
    let m = spec.gates.len() * n as usize;
    let (source, drain) = (spec.diffs[0].clone(), spec.diffs[1].clone());
    Ok(StripSpec {
        w,
        gates: vec![spec.gates[0].clone(); m],
        diffs: (0..=m).map(|j| if j % 2 == 0 { source.clone() } else { drain.clone() }).collect(),
        ..spec
    })
}

/// A middle strip in its own NWell, moved right by whole pitches until the well's outline starts at `left`.
fn in_own_well(design: &Design, part: &Part, strip: Strip, left: i64) -> Result<Strip, String> {
    let d = dev(design, part.device)?;
    if d.model != Model::LvPmos {
        return Err(format!("device {}: only a PMOS takes a well of its own", d.name));
    }
    let well = strip.in_own_well(&d.bulk);
    let shift = ceil_to(left - well.outline.x0, PITCH).max(0);
    Ok(well.shifted(shift))
}

/// The height of a strip's outline above its top poly bar's row.
fn top_offset(spec: &StripSpec) -> Result<i64, String> {
    Ok(strip(spec, 0, 0)?.outline.y1)
}

/// A pair instance as placed: its origin and whether it is upside down.
struct PairPlace {
    instance: String,
    x: i64,
    y: i64,
    flipped: bool,
}

/// What one row places: strips with their mirror images, and the pair on its axis if any.
#[derive(Default)]
struct PlacedRow {
    strips: Vec<Strip>,
    pair: Option<PairPlace>,
    /// Lowest and highest edge of every outline in the row.
    extent: (i64, i64),
}

/// The drawn pair cell and the numbers that place it.
struct PairCell {
    layout: LayoutCell,
    bbox: Rect,
    /// x of the cell's axis in its own frame.
    axis: i64,
    /// y of one of its straps in its own frame; the straps lie a whole number of pitches apart.
    strap_y: i64,
}

/// The pair's origin whose box's top is at most `top` and whose straps land on grid rows.
fn pair_origin_y(pair: &PairCell, flipped: bool, top: i64) -> i64 {
    if flipped {
        // A strap at y lands at origin - y; the box's top is origin - bbox.y0.
        (top + pair.bbox.y0 - pair.strap_y).div_euclid(PITCH) * PITCH + pair.strap_y
    } else {
        (top - pair.bbox.y1 + pair.strap_y).div_euclid(PITCH) * PITCH - pair.strap_y
    }
}

/// Places one row whose slots' tops meet `top`: the middle on the axis, then each side slot outwards, with its
/// mirror image.
fn place_row(design: &Design, pair: &PairCell, row: &Row, top: i64) -> Result<PlacedRow, String> {
    let mut out = PlacedRow::default();
    let row_y_for = |spec: &StripSpec, limit: i64| -> Result<i64, String> { Ok((limit - top_offset(spec)?).div_euclid(PITCH) * PITCH) };
    let mut left_edge = -STRIP_GAP / 2;
    match row.middle {
        Middle::Empty => {}
        Middle::Strips(parts) => {
            // The group is drawn from x = 0 and then moved by whole pitches, which keeps its pads on the grid.
            let mut middle: Vec<Strip> = Vec::new();
            for part in parts {
                let spec = spec_of(design, part)?;
                let left = middle.last().map(|m| m.outline.x1 + STRIP_GAP).unwrap_or(0);
                let drawn = strip_from(&spec, left, row_y_for(&spec, top)?)?;
                middle.push(if part.own_well { in_own_well(design, part, drawn, left)? } else { drawn });
            }
            if let (Some(a), Some(b)) = (middle.first(), middle.last()) {
                let shift = -((a.outline.x0 + b.outline.x1) / 2 / PITCH) * PITCH;
                middle = middle.into_iter().map(|m| m.shifted(shift)).collect();
                left_edge = middle[0].outline.x0.min(-middle.last().unwrap().outline.x1) - STRIP_GAP;
            }
            out.strips.extend(middle);
        }
        Middle::Pair { instance, flipped } => {
            let y = pair_origin_y(pair, flipped, top);
            let x = -pair.axis;
            let placement = Placement { cell: String::new(), x, y, mirror_x: false, mirror_y: flipped };
            left_edge = placement.place(&pair.bbox).x0 - STRIP_GAP;
            out.pair = Some(PairPlace { instance: instance.to_string(), x, y, flipped });
        }
    }
    for slot in row.sides {
        let members: Vec<&Slot> = match slot {
            Slot::Stack(inner) => inner.iter().rev().collect(),
            one => vec![one],
        };
        // From the top down; a stack's members share its inner edge.
        let mut limit = top;
        let mut next_edge = left_edge;
        for member in members {
            let (part, rename) = match member {
                Slot::Side(p) => (p, true),
                Slot::Split(p) => (p, false),
                Slot::Stack(_) => return Err(format!("row {}: a stack within a stack", row.name)),
            };
            let spec = spec_of(design, part)?;
            let one = strip_to(&spec, left_edge, row_y_for(&spec, limit)?)?;
            limit = one.outline.y0 - ROW_GAP;
            next_edge = next_edge.min(one.outline.x0 - STRIP_GAP);
            let two = if rename { one.mirrored().renamed(to_side2) } else { one.mirrored() };
            out.strips.push(one);
            out.strips.push(two);
        }
        left_edge = next_edge;
    }
    let mut boxes: Vec<Rect> = out.strips.iter().map(|s| s.outline).collect();
    if let Some(p) = &out.pair {
        boxes.push(Placement { cell: String::new(), x: p.x, y: p.y, mirror_x: false, mirror_y: p.flipped }.place(&pair.bbox));
    }
    let all = boxes.into_iter().reduce(|a, b| a.union(&b)).ok_or_else(|| format!("row {} is empty", row.name))?;
    out.extent = (all.y0, all.y1);
    Ok(out)
}

/// The regions that a net crosses only at a cost: the Metal2 inside a pair that it does not reach, whose straps
/// run along Metal2, and for a static net the band of the quiet rows.
fn quiet_regions(net: &str, pairs: &[(Rect, Vec<String>)], quiet: &[Rect]) -> Vec<(Level, Rect)> {
    let mut out: Vec<(Level, Rect)> = pairs.iter().filter(|(_, nets)| !nets.iter().any(|n| n == net)).map(|(b, _)| (Level::M2, *b)).collect();
    let is_static = net.starts_with("trim") || net.starts_with("dac") || ["inp", "inn", "refp", "refn"].contains(&net);
    if is_static {
        for b in quiet {
            out.push((Level::M2, *b));
            out.push((Level::M3, *b));
        }
    }
    out
}

/// Whether every device of a row is a PMOS; a row that mixes the two fails.
fn is_pmos_row(design: &Design, row: &Row) -> Result<bool, String> {
    let mut parts: Vec<&Part> = Vec::new();
    if let Middle::Strips(middle) = &row.middle {
        parts.extend(middle.iter());
    }
    let mut pending: Vec<&Slot> = row.sides.iter().collect();
    while let Some(slot) = pending.pop() {
        match slot {
            Slot::Side(p) | Slot::Split(p) => parts.push(p),
            Slot::Stack(inner) => pending.extend(inner.iter()),
        }
    }
    let mut models = parts.iter().filter(|p| !p.own_well).map(|p| dev(design, p.device).map(|d| d.model)).collect::<Result<Vec<_>, _>>()?;
    if matches!(row.middle, Middle::Pair { .. }) {
        models.push(Model::LvNmos);
    }
    models.dedup();
    match models.as_slice() {
        [Model::LvPmos] => Ok(true),
        [Model::LvNmos] => Ok(false),
        _ => Err(format!("row {} mixes NMOS and PMOS", row.name)),
    }
}

/// Lays out the comparator described by `design` (whose first cell is the pair) after the floor plan.
/// Also returns the nets that the router could not finish; a layout with any is a draft, not a view.
pub fn comparator_layout(design: &Design) -> Result<(Layout, Vec<String>), String> {
    let routed = routed_layout(design)?;
    Ok((routed.layout, routed.failed))
}

/// The comparator's layout with its routing.
pub struct RoutedLayout {
    pub layout: Layout,
    /// The nets that the router could not finish.
    pub failed: Vec<String>,
    /// Each routed shape with its net, in the frame of the layout's top cell.
    pub wiring: Vec<(String, Shape)>,
}

/// As `comparator_layout`, with the routed wiring of each net.
pub fn routed_layout(design: &Design) -> Result<RoutedLayout, String> {
    let top = design.top();
    let pair_design = design.cell("pair").ok_or("the description has no pair cell")?;
    let pair = {
        let layout = pair_layout(pair_design);
        let bbox = layout.bbox().ok_or("empty pair")?;
        let axis = bbox.x0 + bbox.width() / 2;
        let strap_y = layout.pins.iter().find(|p| p.layer == METAL2).ok_or("pair without straps")?.rect.centre().1;
        PairCell { layout, bbox, axis, strap_y }
    };

    // Rows, bottom to top, above the substrate tie; the PMOS rows come last, inside the NWell ring.
    let tie_y = 0;
    let mut cursor = tie_y + RING_ACT_WIDTH / 2 + RING_PSD_EXT;
    let mut placed: Vec<(&Row, PlacedRow)> = Vec::new();
    let mut ring_mid = None;
    for row in &ROWS {
        let pmos = is_pmos_row(design, row)?;
        let mut gap = ROW_GAP;
        match (pmos, ring_mid) {
            (true, None) => {
                // The ring's bottom side: NW.d from the last NMOS Activ, NW.e, then the ring's Activ on a grid row.
                let mid = ceil_to(cursor + NW_TO_NACT + NW_TIE_ENC + RING_ACT_WIDTH / 2, PITCH);
                ring_mid = Some(mid);
                cursor = mid + RING_ACT_WIDTH / 2;
                gap = RING_CLEARANCE;
            }
            (true, Some(_)) => {}
            (false, Some(_)) => return Err(format!("row {}: an NMOS row above the PMOS rows", row.name)),
            (false, None) => {}
        }
        let (lo, _) = place_row(design, &pair, row, 0)?.extent;
        let shift = ceil_to(cursor + gap - lo, PITCH);
        let this = place_row(design, &pair, row, shift)?;
        cursor = this.extent.1;
        placed.push((row, this));
    }
    let ring_mid = ring_mid.ok_or("the floor plan has no PMOS row")?;
    let strips: Vec<&Strip> = placed.iter().flat_map(|(_, p)| &p.strips).collect();
    let pmos_box = placed
        .iter()
        .filter(|(_, p)| p.extent.0 > ring_mid)
        .flat_map(|(_, p)| p.strips.iter().map(|s| s.outline))
        .reduce(|a, b| a.union(&b))
        .ok_or("no PMOS strip")?;
    let pair_boxes: Vec<(&PairPlace, Rect)> = placed
        .iter()
        .filter_map(|(_, p)| p.pair.as_ref())
        .map(|p| (p, Placement { cell: String::new(), x: p.x, y: p.y, mirror_x: false, mirror_y: p.flipped }.place(&pair.bbox)))
        .collect();

    let mut cell = LayoutCell::new(&top.name);
    let mut obstacles: Vec<Obstacle> = Vec::new();
    let mut terminals: BTreeMap<String, Vec<Vec<Candidate>>> = BTreeMap::new();
    let mut add_terminal = |net: &str, c: Vec<Candidate>| -> usize {
        let list = terminals.entry(net.to_string()).or_default();
        list.push(c);
        list.len() - 1
    };

    // The NWell ring, and the block's half-width: the widest row, the pairs and the ring.
    let ring_half = ceil_to(pmos_box.x1.max(-pmos_box.x0) + RING_CLEARANCE, PITCH);
    let ring_inner = Rect::new(-ring_half, ring_mid + RING_ACT_WIDTH / 2, ring_half, pmos_box.y1 + RING_CLEARANCE);
    let nring = ntap_ring(ring_inner);
    let mut body = strips.iter().map(|s| s.outline).reduce(|a, b| a.union(&b)).unwrap();
    for (_, b) in &pair_boxes {
        body = body.union(b);
    }
    body = body.union(&nring.outer.grow(NW_TIE_ENC));
    // The side pins' column lies just clear of the body: their pads are Metal2, the body's edges Metal1 and below.
    let half = ceil_to(body.x1.max(-body.x0) + STRAP_WIDTH / 2, PITCH);
    cell.add_all(nring.shapes.iter().cloned());
    add_terminal("vdd", sites_along(&nring.metal[0]));
    let (tie_shapes, tie_act) = tie_row(-half, half, tie_y);
    let vss_rail = tie_shapes.iter().find(|s| s.layer == METAL1).map(|s| s.rect).ok_or("no tie row")?;
    cell.add_all(tie_shapes);
    add_terminal("vss", sites_along(&tie_act));

    // Strips and their terminals.
    for s in &strips {
        cell.add_all(s.shapes.iter().cloned());
        for Terminal { net, y, sites } in &s.terminals {
            add_terminal(net, sites.iter().map(|&x| Candidate { level: Level::M2, x, y: *y, via1: true }).collect());
        }
    }
    // Pairs: their straps are their terminals and obstacles; the ring's bottom side takes vias for vss.
    for (place, _) in &pair_boxes {
        let inst = top.instances.iter().find(|i| i.name == place.instance).ok_or_else(|| format!("no instance {}", place.instance))?;
        let map: BTreeMap<&str, &str> = pair_design.ports.iter().map(String::as_str).zip(inst.nets.iter().map(String::as_str)).collect();
        let placement = Placement { cell: pair_design.name.clone(), x: place.x, y: place.y, mirror_x: false, mirror_y: place.flipped };
        for pin in &pair.layout.pins {
            let net = map[pin.net.as_str()];
            let r = placement.place(&pin.rect);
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
        cell.placements.push(placement);
    }

    // Pins: pads on Metal3 at the bottom and top edges, on Metal2 at the left and right edges.
    let top_row = ceil_to(nring.outer.y1 + 2 * PITCH, PITCH);
    let side_column = half;
    // The vss strap lies over the tie row, and any pin on the bottom edge below it.
    let bottom_row = -ceil_to(SUPPLY_STRAP_WIDTH / 2 + MN_SPACE + STRAP_WIDTH / 2, PITCH);
    let vss_strap = Rect::new(-side_column - STRAP_WIDTH / 2, tie_y - RAIL_STRAP_HALF, side_column + STRAP_WIDTH / 2, tie_y + RAIL_STRAP_HALF);
    obstacles.push(Obstacle { level: Level::M3, rect: vss_strap, net: Some("vss".into()) });
    let mut pin_terminals: BTreeMap<&str, usize> = BTreeMap::new();
    for place in &PINS {
        let candidates = match (place.edge, place.along) {
            (Edge::Bottom, Along::Strap) => continue,
            (Edge::Bottom, Along::Pitches(k)) => vec![Candidate { level: Level::M3, x: k * PITCH, y: bottom_row, via1: false }],
            (Edge::Top, Along::Pitches(k)) => vec![Candidate { level: Level::M3, x: k * PITCH, y: top_row, via1: false }],
            (Edge::Left | Edge::Right, Along::Row(name)) => {
                let (_, row) = placed.iter().find(|(r, _)| r.name == name).ok_or_else(|| format!("pin {}: no row {name}", place.port))?;
                let x = if place.edge == Edge::Left { -side_column } else { side_column };
                // Pins that share an edge beside one row share its grid rows out, bottom to top in their order.
                let sharing: Vec<&str> = PINS.iter().filter(|p| p.edge == place.edge && p.along == place.along).map(|p| p.port).collect();
                let share = sharing.iter().position(|p| *p == place.port).unwrap_or(0);
                let rows: Vec<i64> = (ceil_to(row.extent.0, PITCH)..=row.extent.1.div_euclid(PITCH) * PITCH).step_by(PITCH as usize).collect();
                let chunk = rows.len() / sharing.len();
                if chunk == 0 {
                    return Err(format!("pin {}: row {name} is too low for {} pins", place.port, sharing.len()));
                }
                rows[share * chunk..(share + 1) * chunk].iter().map(|&y| Candidate { level: Level::M2, x, y, via1: false }).collect()
            }
            _ => return Err(format!("pin {}: a place along the wrong edge", place.port)),
        };
        pin_terminals.insert(place.port, add_terminal(place.port, candidates));
    }
    for port in &top.ports {
        if !PINS.iter().any(|p| p.port == port) {
            return Err(format!("port {port} has no place in the floor plan"));
        }
    }

    // Route: the nets that switch every cycle first, shortest where it matters most, then the tails and inputs,
    // then the static nets, the supplies last, since they have the most terminals to choose from. The clocks go
    // first, as exact mirror images. The latch nodes and the branch nodes each cross the axis, where the second net
    // of a pair cannot take the first's image and is mended; x1 and b2 lead, from opposite sides, so that the two
    // crossings' leftover coupling to the clocks cancels: with x1 and b1 leading the code-0 trip point was +5.3 mV
    // at tt, with x2 and b2 -6.9 mV, and with x1 and b2 +0.6 mV (capacitance-only extraction).
    let first = ["clkb", "clk", "ck", "x1", "x2", "b2", "b1", "outn", "outp", "tail_in", "tail_ref", "inp", "inn", "refp", "refn"];
    let last = ["vss", "vdd"];
    let mut order: Vec<String> = first.iter().map(|s| s.to_string()).filter(|n| terminals.contains_key(n)).collect();
    order.extend(terminals.keys().filter(|n| !first.contains(&n.as_str()) && !last.contains(&n.as_str())).cloned());
    order.extend(last.iter().map(|s| s.to_string()));
    // The outermost routing columns are the side pins' and the outermost rows the top and bottom pins'.
    let lowest = if PINS.iter().any(|p| p.edge == Edge::Bottom && p.along != Along::Strap) { bottom_row } else { tie_y };
    let area = Rect::new(-side_column - PITCH, lowest - PITCH, side_column + PITCH, top_row + PITCH);
    // Each pair's box with its nets, and the quiet rows' band across the block.
    let mut pair_nets: Vec<(Rect, Vec<String>)> = Vec::new();
    for (place, b) in &pair_boxes {
        let inst = top.instances.iter().find(|i| i.name == place.instance).ok_or_else(|| format!("no instance {}", place.instance))?;
        pair_nets.push((*b, inst.nets.clone()));
    }
    let quiet_rows = placed.iter().filter(|(r, _)| QUIET_ROWS.contains(&r.name)).map(|(_, p)| Rect::new(area.x0, p.extent.0, area.x1, p.extent.1));
    let quiet_band: Vec<Rect> = quiet_rows.reduce(|a, b| a.union(&b)).into_iter().collect();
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
                let alternatives = pin_terminals.get(n.as_str()).copied().into_iter().collect();
                let quiet = quiet_regions(n, &pair_nets, &quiet_band);
                router::Net {
                    name: n.clone(),
                    terminals: terminals[n].clone(),
                    alternatives,
                    symmetry,
                    sensitive: SENSITIVE.contains(&n.as_str()),
                    quiet,
                }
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
    for (_, b) in &pair_boxes {
        block = block.union(b);
    }
    let mut drawn: Vec<(Option<String>, Shape)> = routed.shapes.iter().map(|(n, s)| (Some(n.clone()), s.clone())).collect();
    drawn.extend(obstacles.iter().map(|o| (o.net.clone(), Shape { layer: o.level.layer(), rect: o.rect })));
    let keep_out = |edge: Edge| {
        let reach = PINS.iter().filter(|p| p.edge == edge).filter_map(|p| match p.along {
            Along::Pitches(k) => Some(k.abs()),
            Along::Row(_) | Along::Strap => None,
        });
        (reach.max().unwrap_or(0) + 2) * PITCH
    };
    let supplies = [
        Supply { net: "vss", rail: vss_rail, port_row: None, keep_out: keep_out(Edge::Bottom), top: false },
        Supply { net: "vdd", rail: nring.metal[1], port_row: Some(top_row), keep_out: keep_out(Edge::Top), top: true },
    ];
    let chosen_pin = |port: &str| -> Result<Candidate, String> {
        let index = pin_terminals.get(port).ok_or_else(|| format!("port {port} has no pin terminal"))?;
        routed.chosen.get(port).and_then(|c| c.get(*index)).copied().ok_or_else(|| format!("port {port} was not placed"))
    };
    let mut straps = BTreeMap::new();
    for supply in &supplies {
        let port_x = match supply.port_row {
            Some(_) => Some(chosen_pin(supply.net)?.x),
            None => None,
        };
        let (shapes, strap) = supply_strap(supply, (block.x0, block.x1), port_x, &drawn);
        cell.add_all(shapes);
        straps.insert(supply.net, strap);
    }

    for port in &top.ports {
        if let Some(strap) = straps.get(port.as_str()) {
            cell.pins.push(Pin { net: port.clone(), layer: METAL3, rect: *strap });
            continue;
        }
        if !routed.chosen.contains_key(port.as_str()) {
            continue;
        }
        let c = chosen_pin(port)?;
        cell.pins.push(Pin { net: port.clone(), layer: c.level.layer(), rect: Rect::centred(c.x, c.y, STRAP_WIDTH, STRAP_WIDTH) });
    }
    let mut layout = Layout { cells: vec![pair.layout, cell] };
    let (dx, dy) = normalise(&mut layout);
    let wiring = routed.shapes.into_iter().map(|(net, s)| (net, Shape { layer: s.layer, rect: s.rect.shift(dx, dy) })).collect();
    Ok(RoutedLayout { layout, failed: routed.failed, wiring })
}

/// A supply's pin strap: the Metal1 that it taps, the row of port pads that it runs beyond (none: the strap lies
/// over the Metal1 itself), the half-width about the axis that holds no tap, and its edge.
struct Supply {
    net: &'static str,
    rail: Rect,
    port_row: Option<i64>,
    keep_out: i64,
    top: bool,
}

/// The strap on Metal3 along the edge across the block's width, either over its rail or one Mn.b beyond the port
/// pads with a wire from the supply's port pad; and a tap (Via1, Via2, a Metal3 wire to the strap) from the rail at
/// each grid column outside the keep-out whose tap and mirror image keep Mn.b from all metal of other nets and
/// from the supply's own routed wiring, which leaves no notch. Returns the shapes and the strap.
fn supply_strap(supply: &Supply, span: (i64, i64), port_x: Option<i64>, drawn: &[(Option<String>, Shape)]) -> (Vec<Shape>, Rect) {
    let rail_y = supply.rail.centre().1;
    let half = STRAP_WIDTH / 2;
    let (strap, middle) = match supply.port_row {
        Some(row) => {
            let edge = row + if supply.top { 1 } else { -1 } * (STRAP_WIDTH / 2 + MN_SPACE);
            let far = edge + if supply.top { 1 } else { -1 } * SUPPLY_STRAP_WIDTH;
            (Rect::new(span.0, edge, span.1, far), (edge + far) / 2)
        }
        None => (Rect::new(span.0, rail_y - RAIL_STRAP_HALF, span.1, rail_y + RAIL_STRAP_HALF), rail_y),
    };
    let mut shapes = vec![Shape { layer: METAL3, rect: strap }];
    if let (Some(row), Some(x)) = (supply.port_row, port_x) {
        shapes.push(Shape { layer: METAL3, rect: Rect::new(x - half, row, x + half, middle) });
    }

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
    // Metal that a tap must keep clear of: other nets' and the supply's own routed wiring (not its strap).
    let own_strap = |net: &Option<String>, s: &Shape| net.as_deref() == Some(supply.net) && s.layer == METAL3 && s.rect.y0 >= strap.y0 && s.rect.y1 <= strap.y1;
    let mut taken: Vec<Shape> = drawn.iter().filter(|(net, s)| !own_strap(net, s)).map(|(_, s)| s.clone()).collect();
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

/// Moves the top cell so that its bounding box, placements included, starts at the origin, on the grid; returns
/// the move.
fn normalise(layout: &mut Layout) -> (i64, i64) {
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
    (sx, sy)
}
