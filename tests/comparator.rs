//! Tests of the comparator's description (src/comparator.rs): the branch nodes' precharge and equaliser.

use renvik::comparator::{comparator_design, COMPARATOR_DEFAULT};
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
