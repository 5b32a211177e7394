//! Tests of the comparator's floor plan (src/layout/floorplan.rs) against its description, and of the layout that
//! it gives: every device and pair placed once, every port pinned once, every net routed.

use std::collections::BTreeMap;

use renvik::comparator::{comparator_design, COMPARATOR_DEFAULT};
use renvik::device::{Design, Model};
use renvik::layout::comparator::routed_layout;
use renvik::layout::floorplan::{Middle, Part, Slot, DAC_LOGIC, PINS, QUIET_ROWS, ROWS};
use renvik::layout::geom::Rect;
use renvik::layout::row::{strip, Side, StripSpec};
use renvik::layout::mos::W_CONTACTED;
use renvik::layout::tech::{ACTIV, CNT_ACT_ENC, CONT, GATPOLY, GAT_ENDCAP, GAT_TO_ACT, METAL1, NWELL, NW_PACT_ENC, NW_TIE_ENC};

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
/// side-2 device of the same name with 2 for 1 (ML1N and ML2N, MDS1_0 and MDS2_0, MEX1 and MEX2).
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
    // for the trim logic's inverters in the middle of the dac logic row, each PMOS with its well tie, which are
    // static and serve both sides.
    let logic = match DAC_LOGIC.middle {
        Middle::Strips(strips) => strips.len() + strips.iter().filter(|p| p.own_well).count(),
        _ => 0,
    };
    let routed = routed_layout(&design()).unwrap();
    let top = routed.layout.top();
    let block = routed.layout.flat_bbox(top).unwrap();
    let activ: Vec<Rect> = top.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
    let axis = (block.x0 + block.x1) / 2;
    let straddles = |r: &Rect| r.x0 < axis && r.x1 > axis;
    let lonely: Vec<&Rect> = activ.iter().filter(|r| !straddles(r) && !activ.contains(&r.mirror_x(axis))).collect();
    assert!(lonely.len() <= logic, "Activ without a mirror image: {lonely:?}");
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

#[test]
fn a_narrow_channel_gets_a_pad_at_each_contact_gat_d_from_its_gates() {
    let spec = StripSpec {
        model: Model::LvNmos,
        w: 150,
        l: 420,
        gates: vec![("g".into(), Side::Top); 2],
        diffs: vec![Some("s".into()), Some("d".into()), Some("s".into())],
        flip: false,
    };
    let narrow = strip(&spec, 0, 0).unwrap();
    let activ: Vec<Rect> = narrow.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
    let gates: Vec<Rect> = narrow.shapes.iter().filter(|s| s.layer == GATPOLY && s.rect.width() == 420).map(|s| s.rect).collect();
    let contacts: Vec<Rect> = narrow.shapes.iter().filter(|s| s.layer == CONT && s.rect.y1 < narrow.activ.y1 + 1).map(|s| s.rect).collect();
    assert_eq!((activ.len(), gates.len(), contacts.len()), (4, 2, 3), "a channel, three pads, two gates, three contacts");
    let channel = activ[0];
    assert_eq!(channel.height(), 150);
    for pad in &activ[1..] {
        assert_eq!((pad.width(), pad.height()), (W_CONTACTED, W_CONTACTED));
        assert_eq!(pad.y0 + pad.y1, channel.y0 + channel.y1, "pad centred on the channel");
        assert!(contacts.iter().any(|c| c.x0 - pad.x0 == CNT_ACT_ENC && c.y0 - pad.y0 == CNT_ACT_ENC), "contact Cnt.c inside its pad");
        for gate in &gates {
            let gap = (gate.x0 - pad.x1).max(pad.x0 - gate.x1);
            assert!(gap >= GAT_TO_ACT, "pad {gap} nm from a gate");
        }
    }
    for gate in &gates {
        assert!(gate.y0 <= channel.y0 - GAT_ENDCAP, "gate end cap under the channel");
    }
    let wide = strip(&StripSpec { w: 300, ..spec.clone() }, 0, 0).unwrap();
    assert_eq!(wide.shapes.iter().filter(|s| s.layer == ACTIV).count(), 1, "a contacted channel needs no pads");
    assert!(strip(&StripSpec { w: 140, ..spec.clone() }, 0, 0).is_err(), "under Act.a");
    assert!(strip(&StripSpec { w: 155, ..spec }, 0, 0).is_err(), "a channel that does not centre on the grid");
}
