//! Tests of the comparator's description (src/comparator.rs): the branch nodes' precharge and equaliser, and the
//! trim DAC's units and gate switches.

use std::collections::BTreeMap;

use renvik::comparator::{comparator_design, dac_bit, dac_units, Size, COMPARATOR_DEFAULT, DAC_UNIT_FINGERS, SIDES};
use renvik::device::{Device, Model};

fn devices() -> Vec<Device> {
    let design = comparator_design("comparator", &COMPARATOR_DEFAULT).unwrap();
    design.cells.into_iter().find(|c| c.name == "comparator").unwrap().devices
}

fn touches(d: &Device, net: &str) -> bool {
    d.drain == net || d.source == net
}

/// A path from vdd to a branch node would carry the pairs' current after the decision and lift the node back to
/// vdd, which costs energy and a full drain swing of kickback.
#[test]
fn no_device_joins_vdd_and_a_branch_node() {
    for d in devices() {
        for b in ["b1", "b2"] {
            assert!(!(touches(&d, "vdd") && touches(&d, b)), "{} joins vdd and {b}", d.name);
        }
    }
}

/// The latch NMOS precharge each branch node from its latch node.
#[test]
fn each_branch_node_meets_its_latch_node_through_a_latch_nmos() {
    let all = devices();
    for (b, x, other) in [("b1", "x1", "x2"), ("b2", "x2", "x1")] {
        let found = all.iter().any(|d| d.model == Model::LvNmos && touches(d, b) && touches(d, x) && d.gate == other);
        assert!(found, "no latch NMOS between {b} and {x} with its gate on {other}");
    }
}

#[test]
fn an_nmos_on_clkb_equalises_the_branch_nodes() {
    let found = devices()
        .iter()
        .any(|d| d.model == Model::LvNmos && d.gate == "clkb" && touches(d, "b1") && touches(d, "b2"));
    assert!(found, "no NMOS on clkb between b1 and b2");
}

fn find<'a>(all: &'a [Device], name: &str) -> &'a Device {
    all.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
}

fn units(all: &[Device], side: usize, bit: u32) -> Vec<&Device> {
    let prefix = format!("MDU{side}_{bit}");
    let part = |d: &&Device| d.name == prefix || (d.name.starts_with(&prefix) && d.name.len() == prefix.len() + 1);
    all.iter().filter(part).collect()
}

#[test]
fn each_bit_holds_two_to_the_bit_unit_fingers_on_each_side() {
    let all = devices();
    let unit = COMPARATOR_DEFAULT.dac_unit;
    for s in 1..=2 {
        for bit in 0..5u32 {
            let parts = units(&all, s, bit);
            assert_eq!(parts.iter().map(|u| u.fingers).sum::<u32>(), 1 << bit, "MDU{s}_{bit}");
            for u in parts {
                assert!(u.fingers <= DAC_UNIT_FINGERS, "{}", u.name);
                assert_eq!((u.w_nm, u.l_nm), (unit.w_nm, unit.l_nm), "{}", u.name);
            }
        }
    }
}

#[test]
fn feet_and_passes_scale_with_their_units_and_pull_downs_do_not() {
    let all = devices();
    let sz = COMPARATOR_DEFAULT;
    for s in 1..=2 {
        for bit in 0..5u32 {
            assert_eq!(find(&all, &format!("MDF{s}_{bit}")).total_width_nm(), sz.dac_foot.w_nm << bit);
            assert_eq!(find(&all, &format!("MDS{s}_{bit}")).total_width_nm(), sz.dac_pass.w_nm << bit);
            assert_eq!(find(&all, &format!("MDT{s}_{bit}")).total_width_nm(), sz.dac_pass.w_nm << bit);
            assert_eq!(find(&all, &format!("MDN{s}_{bit}")).total_width_nm(), sz.dac_pull.w_nm);
            assert_eq!(find(&all, &format!("MDO{s}_{bit}")).total_width_nm(), sz.dac_pull.w_nm);
        }
    }
}

#[test]
fn both_sides_hold_the_same_dac_sizes() {
    let all = devices();
    let side1: Vec<&Device> =
        all.iter().filter(|d| d.name.starts_with("MD") && d.name[3..].starts_with("1_")).collect();
    assert_eq!(side1.len(), 31);
    for one in side1 {
        let two = find(&all, &one.name.replacen("1_", "2_", 1));
        let size = |d: &Device| (d.model, d.w_nm, d.l_nm, d.fingers);
        assert_eq!(size(one), size(two), "{}", one.name);
    }
}

#[test]
fn every_unit_drains_its_branch_through_nothing_but_its_clocked_foot() {
    let all = devices();
    for (k, side) in SIDES.iter().enumerate() {
        for bit in 0..5u32 {
            let (gate, foot) = (format!("{}_{bit}", side.gate), format!("{}_{bit}", side.foot));
            for u in units(&all, k + 1, bit) {
                let nets = (u.drain.as_str(), u.gate.as_str(), u.source.as_str());
                assert_eq!(nets, (side.b, gate.as_str(), foot.as_str()), "{}", u.name);
            }
            let f = find(&all, &format!("MDF{}_{bit}", k + 1));
            assert_eq!((f.drain.as_str(), f.gate.as_str(), f.source.as_str()), (foot.as_str(), "ck", "vss"));
            let on_foot: Vec<&str> = all.iter().filter(|d| touches(d, &foot)).map(|d| d.name.as_str()).collect();
            assert_eq!(on_foot.len(), units(&all, k + 1, bit).len() + 1, "{foot}: {on_foot:?}");
        }
    }
}

/// Nets joined through the gate-control NMOS that conduct at the given logic levels, one label a group.
fn joined(all: &[Device], high: &BTreeMap<String, bool>) -> BTreeMap<String, String> {
    let mut group: BTreeMap<String, String> = BTreeMap::new();
    let control = all.iter().filter(|d| ["MDS", "MDT", "MDN", "MDO"].iter().any(|p| d.name.starts_with(p)));
    let conducts = |d: &&Device| d.model == Model::LvNmos && high.get(&d.gate).copied().unwrap_or(false);
    let on: Vec<&Device> = control.filter(conducts).collect();
    for d in all {
        for n in [&d.drain, &d.source] {
            group.insert(n.clone(), n.clone());
        }
    }
    let root = |g: &BTreeMap<String, String>, mut n: String| {
        while g[&n] != n {
            n = g[&n].clone();
        }
        n
    };
    for d in on {
        let (a, b) = (root(&group, d.drain.clone()), root(&group, d.source.clone()));
        group.insert(a, b);
    }
    group.keys().cloned().collect::<Vec<_>>().into_iter().map(|n| (n.clone(), root(&group, n))).collect()
}

#[test]
fn each_units_gate_follows_its_bit_and_sign_at_every_code() {
    let all = devices();
    for code in -31i32..=31 {
        let magnitude = code.unsigned_abs();
        let mut high: BTreeMap<String, bool> = BTreeMap::new();
        high.insert("trim_neg".into(), code < 0);
        high.insert("trim_pos".into(), code >= 0);
        for bit in 0..5 {
            let set = magnitude >> bit & 1 == 1;
            high.insert(format!("trim{bit}"), set);
            high.insert(format!("trim{bit}b"), !set);
        }
        let groups = joined(&all, &high);
        assert_ne!(groups["vss"], groups["refp"], "code {code}: refp shorted to vss");
        assert_ne!(groups["vss"], groups["refn"], "code {code}: refn shorted to vss");
        for (k, side) in SIDES.iter().enumerate() {
            let enabled_side = if k == 0 { code > 0 } else { code < 0 };
            for bit in 0..5 {
                let gate = format!("{}_{bit}", side.gate);
                let on = enabled_side && magnitude >> bit & 1 == 1;
                let want = if on { side.reference } else { "vss" };
                assert_eq!(groups[&gate], groups[want], "code {code}: {gate} is not on {want}");
            }
        }
    }
}

#[test]
fn inverters_give_each_trim_bit_and_the_sign_their_inverse() {
    let all = devices();
    for (input, output) in [("trim_neg", "trim_pos"), ("trim0", "trim0b"), ("trim4", "trim4b")] {
        for model in [Model::LvNmos, Model::LvPmos] {
            let rail = if model == Model::LvNmos { "vss" } else { "vdd" };
            let inverting = |d: &Device| d.model == model && d.gate == input && d.drain == output && d.source == rail;
            let found = all.iter().any(inverting);
            assert!(found, "no {model:?} from {output} to {rail} on {input}");
        }
    }
}

#[test]
fn bit_four_is_two_unit_devices_and_the_others_one() {
    let per_unit = Size { w_nm: 300, l_nm: 520, fingers: 1 };
    assert_eq!(dac_bit(per_unit, 4).fingers, 16);
    let names = |bit| dac_units(per_unit, 1, bit).into_iter().map(|(n, s)| (n, s.fingers)).collect::<Vec<_>>();
    assert_eq!(names(0), vec![("MDU1_0".to_string(), 1)]);
    assert_eq!(names(3), vec![("MDU1_3".to_string(), 8)]);
    assert_eq!(names(4), vec![("MDU1_4a".to_string(), 8), ("MDU1_4b".to_string(), 8)]);
}
