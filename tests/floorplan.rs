//! Tests of the comparator's floor plan (src/layout/floorplan.rs) against its description, and of the layout that
//! it gives: every device and pair placed once, every port pinned once, every net routed.

use std::collections::BTreeMap;

use renvik::comparator::{comparator_design, COMPARATOR_DEFAULT};
use renvik::device::{Design, Model};
use renvik::layout::comparator::routed_layout;
use renvik::layout::floorplan::{Middle, Part, Slot, PINS, QUIET_ROWS, ROWS};
use renvik::layout::geom::Rect;
use renvik::layout::row::{strip, Side, StripSpec};
use renvik::layout::tech::{ACTIV, METAL1, NWELL, NW_PACT_ENC, NW_TIE_ENC};

fn design() -> Design {
    comparator_design("comparator", &COMPARATOR_DEFAULT).unwrap()
}

/// Each part of a slot, with whether it is a side-1 device whose image is the side-2 device.
fn slot_parts(slot: &Slot, out: &mut Vec<(Part, bool)>) {
    match slot {
        Slot::Side(p) => out.push((*p, true)),
        Slot::Split(p) => out.push((*p, false)),
        Slot::Stack(inner) => inner.iter().for_each(|s| slot_parts(s, out)),
    }
}

/// How many times the floor plan draws each device and pair instance, a side-1 device's image counted as the
/// side-2 device of the same name with 2 for 1 (ML1N and ML2N, MDS1_0 and MDS2_0). An equaliser's half stands
/// for the whole device.
fn placed_names() -> BTreeMap<String, usize> {
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for row in &ROWS {
        let mut parts: Vec<(Part, bool)> = Vec::new();
        match row.middle {
            Middle::Empty => {}
            Middle::Strips(middle) => parts.extend(middle.iter().map(|p| (*p, false))),
            Middle::Pair { instance, .. } => *count.entry(instance.to_string()).or_default() += 1,
        }
        row.sides.iter().for_each(|s| slot_parts(s, &mut parts));
        for (part, side) in parts {
            *count.entry(part.device.to_string()).or_default() += 1;
            if side && part.device.contains('1') {
                *count.entry(part.device.replacen('1', "2", 1)).or_default() += 1;
            }
        }
    }
    count
}

#[test]
fn every_device_and_pair_is_placed_once() {
    let design = design();
    let top = design.top();
    let mut wanted: Vec<String> = top.devices.iter().map(|d| d.name.clone()).collect();
    wanted.extend(top.instances.iter().map(|i| i.name.clone()));
    wanted.sort();
    let placed = placed_names();
    let twice: Vec<&String> = placed.iter().filter(|(_, n)| **n > 1).map(|(d, _)| d).collect();
    assert!(twice.is_empty(), "placed more than once: {twice:?}");
    assert_eq!(placed.keys().cloned().collect::<Vec<_>>(), wanted);
}

#[test]
fn every_port_has_one_pin_place_and_quiet_rows_exist() {
    let design = design();
    let mut pinned: Vec<&str> = PINS.iter().map(|p| p.port).collect();
    pinned.sort();
    let mut ports: Vec<&str> = design.top().ports.iter().map(String::as_str).collect();
    ports.sort();
    assert_eq!(pinned, ports);
    for name in QUIET_ROWS {
        assert!(ROWS.iter().any(|r| r.name == name), "no row {name}");
    }
}

#[test]
fn comparator_routes_every_net_and_twice_alike() {
    let design = design();
    let first = routed_layout(&design).unwrap();
    assert!(first.failed.is_empty(), "unrouted: {:?}", first.failed);
    let second = routed_layout(&design).unwrap();
    assert_eq!(first.layout, second.layout);
}

#[test]
fn matched_devices_are_mirror_images() {
    // Each Activ of the top cell that does not straddle the axis has its mirror image about the block's axis, but
    // for the middle strips of single devices (the sign and trim-bit inverters) and their PMOS's well ties, which
    // stand side by side on the axis. The pairs' middles are instances, not strips.
    let routed = routed_layout(&design()).unwrap();
    let top = routed.layout.top();
    let block = routed.layout.flat_bbox(top).unwrap();
    let activ: Vec<Rect> = top.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
    let axis = (block.x0 + block.x1) / 2;
    let straddles = |r: &Rect| r.x0 < axis && r.x1 > axis;
    let lonely: Vec<&Rect> = activ.iter().filter(|r| !straddles(r) && !activ.contains(&r.mirror_x(axis))).collect();
    let middle_strips: usize = ROWS
        .iter()
        .map(|r| match r.middle {
            Middle::Strips(parts) => parts.iter().map(|p| if p.own_well { 2 } else { 1 }).sum(),
            _ => 0,
        })
        .sum();
    assert!(lonely.len() <= middle_strips, "Activ without a mirror image: {lonely:?}");
}

#[test]
fn a_strip_in_its_own_well_has_a_tie_and_the_well_encloses_both() {
    let spec = StripSpec {
        model: Model::LvPmos,
        w: 300,
        l: 130,
        gates: vec![("g".into(), Side::Top)],
        diffs: vec![Some("s".into()), Some("d".into())],
        flip: false,
    };
    let plain = strip(&spec, 0, 0).unwrap();
    let well = plain.clone().in_own_well("vdd");
    let nwell: Vec<Rect> = well.shapes.iter().filter(|s| s.layer == NWELL).map(|s| s.rect).collect();
    assert_eq!(nwell.len(), 1);
    let tie = well.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).find(|r| *r != plain.activ).unwrap();
    let n = nwell[0];
    assert!(n.x0 <= plain.activ.x0 - NW_PACT_ENC && n.x1 >= plain.activ.x1 + NW_PACT_ENC && n.y0 <= plain.activ.y0 - NW_PACT_ENC);
    assert!(n.y1 >= tie.y1 + NW_TIE_ENC && tie.y0 > plain.outline.y1 - 500);
    assert!(well.terminals.iter().any(|t| t.net == "vdd"));
    assert!(well.shapes.iter().any(|s| s.layer == METAL1 && s.rect.y0 >= plain.activ.y1));
    assert!(well.outline.x0 <= n.x0 && well.outline.y1 >= n.y1);
}
