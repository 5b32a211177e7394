//! Tests of the comparator's description (src/comparator.rs): the branch nodes' precharge and equaliser, and
//! the trim DAC's units and logic.

use std::collections::{BTreeMap, BTreeSet};

use renvik::comparator::{comparator_design, half_fingers, COMPARATOR_DEFAULT, DAC_HALVES, SIDES, TRIM_BITS};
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

/// The logic level of each static net at a signed trim code: the pins, then each inverter's output.
fn levels(all: &[Device], code: i32, sign_set: bool) -> BTreeMap<String, bool> {
    let mut level = BTreeMap::from([("vdd".to_string(), true), ("vss".to_string(), false)]);
    level.insert("trim_neg".into(), code < 0 || sign_set);
    for (bit, trim) in TRIM_BITS.iter().enumerate() {
        level.insert(trim.to_string(), code.unsigned_abs() >> bit & 1 == 1);
    }
    // Inverters: an NMOS to vss and a PMOS to vdd that share gate and drain.
    loop {
        let before = level.len();
        for d in all.iter().filter(|d| d.model == Model::LvNmos && d.source == "vss") {
            let inverter = all.iter().any(|p| p.model == Model::LvPmos && p.source == "vdd" && p.gate == d.gate && p.drain == d.drain);
            if let (true, Some(&input)) = (inverter, level.get(&d.gate)) {
                level.entry(d.drain.clone()).or_insert(!input);
            }
        }
        if level.len() == before {
            return level;
        }
    }
}

/// The nets that `net` reaches through devices that conduct at these levels: an NMOS whose gate is high, a PMOS
/// whose gate is low; the supplies and the reference inputs end a path.
fn reached(all: &[Device], level: &BTreeMap<String, bool>, net: &str) -> BTreeSet<String> {
    let ends = ["vss", "vdd", "refp", "refn"];
    let mut seen = BTreeSet::from([net.to_string()]);
    let mut todo = vec![net.to_string()];
    while let Some(n) = todo.pop() {
        if ends.contains(&n.as_str()) {
            continue;
        }
        for d in all {
            let on = match (d.model, level.get(&d.gate)) {
                (Model::LvNmos, Some(&g)) => g,
                (Model::LvPmos, Some(&g)) => !g,
                _ => false,
            };
            for (a, b) in [(&d.drain, &d.source), (&d.source, &d.drain)] {
                if on && *a == n && seen.insert(b.clone()) {
                    todo.push(b.clone());
                }
            }
        }
    }
    seen
}

/// At every code, and at code 0 with the sign bit set as well, each half unit's gate reaches its own reference
/// input when its bit is set and the sign bit chooses its side, and vss otherwise, never both and never neither.
#[test]
fn every_half_units_gate_follows_its_bit_and_side_at_every_code() {
    let all = devices();
    for (code, sign_set) in (-31..=31).map(|c| (c, false)).chain([(0, true)]) {
        let level = levels(&all, code, sign_set);
        for (s, side) in SIDES.iter().enumerate() {
            let chosen = if s == 0 { code > 0 } else { code < 0 };
            for (bit, _) in TRIM_BITS.iter().enumerate() {
                for (half, _) in DAC_HALVES {
                    if half_fingers(bit, half).is_none() {
                        continue;
                    }
                    let reference = side.half_reference(half);
                    let gate = format!("{}_g{bit}{half}", side.dac);
                    let on = chosen && code.unsigned_abs() >> bit & 1 == 1;
                    let reach = reached(&all, &level, &gate);
                    let want: BTreeSet<String> = [if on { reference } else { "vss" }].iter().map(|s| s.to_string()).collect();
                    let ends: BTreeSet<String> = reach.iter().filter(|n| ["vss", "vdd", "refp", "refn"].contains(&n.as_str())).cloned().collect();
                    assert_eq!(ends, want, "code {code} (sign bit set: {sign_set}): {gate} reaches {ends:?}");
                }
            }
        }
    }
}

/// Every unit hangs from its branch node on its half's tail, so both branch nodes carry the same DAC at every code,
/// and bit k's halves together hold 2^k times bit 0's fingers, all of one size.
#[test]
fn each_units_drain_is_its_branch_node_and_its_source_the_tail() {
    let all = devices();
    let unit = COMPARATOR_DEFAULT.dac.unit;
    for side in SIDES {
        for (bit, _) in TRIM_BITS.iter().enumerate() {
            let mut fingers = 0;
            for (half, tail) in DAC_HALVES {
                let gate = format!("{}_g{bit}{half}", side.dac);
                let units: Vec<&Device> = all.iter().filter(|d| d.gate == gate && touches(d, side.b)).collect();
                assert_eq!(units.len(), usize::from(half_fingers(bit, half).is_some()), "{gate}: {} units on {}", units.len(), side.b);
                for u in units {
                    assert_eq!((u.drain.as_str(), u.source.as_str()), (side.b, tail), "{}", u.name);
                    assert_eq!((u.w_nm, u.l_nm), (unit.w_nm, unit.l_nm), "{}", u.name);
                    fingers += u.fingers;
                }
            }
            assert_eq!(fingers, unit.fingers << bit, "bit {bit} of {}", side.b);
        }
    }
}

/// Side 2's devices are side 1's with the nets of the other side: the same model, size and fingers.
#[test]
fn both_sides_of_the_dac_are_drawn_alike() {
    let all = devices();
    let dac: Vec<&Device> = all.iter().filter(|d| d.name.starts_with("MD") && d.name[3..].starts_with('1')).collect();
    assert!(dac.len() > 30, "only {} side-1 DAC devices", dac.len());
    for one in dac {
        let name = format!("{}2{}", &one.name[..3], &one.name[4..]);
        let two = all.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no {name} for {}", one.name));
        assert_eq!((one.model, one.w_nm, one.l_nm, one.fingers), (two.model, two.w_nm, two.l_nm, two.fingers), "{name}");
    }
}
