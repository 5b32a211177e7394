//! The trim DAC in the comparator's description: binary units, both sides alike, each bit and side to its own foot.

use renvik::comparator::{comparator_design, dac_bit, ComparatorSizes, Size, COMPARATOR_DEFAULT, SIDES};
use renvik::device::{Design, Device};

fn design(sizes: &ComparatorSizes) -> Design {
    comparator_design("comparator", sizes).expect("the comparator validates")
}

fn find<'a>(design: &'a Design, name: &str) -> &'a Device {
    design.top().devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
}

fn total_width(d: &Device) -> i64 {
    d.w_nm * i64::from(d.fingers)
}

#[test]
fn each_bit_holds_two_to_the_bit_unit_fingers_on_each_side() {
    let d = design(&COMPARATOR_DEFAULT);
    let unit = COMPARATOR_DEFAULT.dac_unit;
    for s in 1..=2 {
        for bit in 0..5u32 {
            let u = find(&d, &format!("MDU{s}_{bit}"));
            assert_eq!(u.fingers, 1 << bit, "{}", u.name);
            assert_eq!((u.w_nm, u.l_nm), (unit.w_nm, unit.l_nm), "{}", u.name);
        }
    }
}

#[test]
fn switches_and_feet_scale_with_their_units() {
    let d = design(&COMPARATOR_DEFAULT);
    let sz = COMPARATOR_DEFAULT;
    let per_unit = |s: Size| s.w_nm * i64::from(s.fingers);
    for bit in 0..5u32 {
        for s in 1..=2 {
            assert_eq!(total_width(find(&d, &format!("MDS{s}_{bit}"))), per_unit(sz.dac_switch) << bit);
            assert_eq!(total_width(find(&d, &format!("MDG{s}_{bit}"))), per_unit(sz.dac_sign) << bit);
            assert_eq!(total_width(find(&d, &format!("MDF{s}_{bit}"))), per_unit(sz.dac_foot) << bit);
        }
    }
}

#[test]
fn both_sides_hold_the_same_sizes() {
    let d = design(&COMPARATOR_DEFAULT);
    let side1: Vec<&Device> = d.top().devices.iter().filter(|x| x.name.starts_with("MD") && x.name[3..].starts_with("1_")).collect();
    assert_eq!(side1.len(), 20);
    for one in side1 {
        let two = find(&d, &one.name.replacen("1_", "2_", 1));
        assert_eq!((one.model, one.w_nm, one.l_nm, one.fingers), (two.model, two.w_nm, two.l_nm, two.fingers), "{}", one.name);
    }
}

#[test]
fn each_chain_runs_from_its_branch_through_both_switches_to_its_own_clocked_foot() {
    let d = design(&COMPARATOR_DEFAULT);
    for (k, side) in SIDES.iter().enumerate() {
        let s = k + 1;
        for bit in 0..5u32 {
            let (u, m) = (find(&d, &format!("MDU{s}_{bit}")), find(&d, &format!("MDS{s}_{bit}")));
            let (g, f) = (find(&d, &format!("MDG{s}_{bit}")), find(&d, &format!("MDF{s}_{bit}")));
            assert_eq!((u.drain.as_str(), u.gate.as_str()), (side.b, side.reference));
            assert_eq!((m.drain.as_str(), m.gate.clone()), (u.source.as_str(), format!("trim{bit}")));
            assert_eq!((g.drain.as_str(), g.gate.as_str()), (m.source.as_str(), side.sign));
            assert_eq!(g.source, format!("{}_f{bit}", side.dac));
            assert_eq!((f.drain.as_str(), f.gate.as_str(), f.source.as_str()), (g.source.as_str(), "ck", "vss"));
        }
    }
}

#[test]
fn every_bit_keeps_one_finger_a_unit_finger() {
    let per_unit = Size { w_nm: 300, l_nm: 130, fingers: 1 };
    assert_eq!(dac_bit(per_unit, 0), per_unit);
    assert_eq!(dac_bit(per_unit, 4), Size { w_nm: 300, l_nm: 130, fingers: 16 });
    assert_eq!(dac_bit(Size { fingers: 2, ..per_unit }, 3), Size { w_nm: 300, l_nm: 130, fingers: 16 });
}
