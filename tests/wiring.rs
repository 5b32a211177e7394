//! Tests of `renvik wiring` on small netlists in tests/cases/wiring/.

use std::path::{Path, PathBuf};
use std::process::Command;

use renvik::wiring::{self, spice_number, Wiring};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wiring").join(name)
}

fn read(name: &str) -> Wiring {
    wiring::read(&case(name)).unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn error(name: &str) -> String {
    wiring::read(&case(name)).expect_err(&format!("{name} must fail"))
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}

fn has_row(table: &str, row: &[&str]) -> bool {
    table.lines().any(|l| l.split_whitespace().eq(row.iter().copied()))
}

/// The pair of `first`, with its totals and difference.
fn pair(w: &Wiring, first: &str) -> (f64, f64, f64) {
    let p = w.pairs().unwrap().into_iter().find(|p| p.first.0 == first).unwrap_or_else(|| panic!("no pair {first}"));
    (p.first.1, p.second.1, p.difference)
}

// Four capacitors (fF): C0 x1-ground 1.5, C1 x1-x2 2, C2 x2-vss 0.25, C3 vss-trim0 0.5.
// x1 = 1.5 + 2 = 3.5, x2 = 2 + 0.25 = 2.25, vss = 0.25 + 0.5 = 0.75, trim0 = 0.5.
// Total, each capacitor once: 1.5 + 2 + 0.25 + 0.5 = 4.25. Switched (x1, x2): C0 + C1 + C2 = 3.75.
// x1/x2 differ by 3.5 - 2.25 = 1.25.
#[test]
fn hand_check() {
    let w = read("hand.spice");
    let nets = w.nets();
    assert_eq!(nets.keys().collect::<Vec<_>>(), ["trim0", "vss", "x1", "x2"]);
    assert!(near(nets["x1"], 3.5), "x1 {}", nets["x1"]);
    assert!(near(nets["x2"], 2.25), "x2 {}", nets["x2"]);
    assert!(near(nets["vss"], 0.75), "vss {}", nets["vss"]);
    assert!(near(nets["trim0"], 0.5), "trim0 {}", nets["trim0"]);
    assert!(near(w.total(), 4.25), "total {}", w.total());
    assert!(near(w.total_over(&wiring::SWITCHED), 3.75), "switched {}", w.total_over(&wiring::SWITCHED));
    let (x1, x2, difference) = pair(&w, "x1");
    assert!(near(x1, 3.5) && near(x2, 2.25) && near(difference, 1.25));
}

#[test]
fn net_in_pieces_sums() {
    let w = read("pieces.spice");
    let nets = w.nets();
    // Every capacitor touches vdd: 1 + 2 + 3 + 4 + 5; vss takes C0, C1 and C3; ground (0, GND) is no net.
    assert!(near(nets["vdd"], 15.0), "vdd {}", nets["vdd"]);
    assert!(near(nets["vss"], 7.0), "vss {}", nets["vss"]);
    assert_eq!(nets.len(), 2, "nets {nets:?}");
    assert!(near(w.total(), 15.0));
}

#[test]
fn matched_nets_first_larger() {
    let w = read("first_larger.spice");
    let (x1, x2, difference) = pair(&w, "x1");
    assert!(near(x1, 3.0) && near(x2, 2.0) && near(difference, 1.0), "x1/x2 {x1} {x2} {difference}");
    let (refp, refn, difference) = pair(&w, "refp");
    assert!(near(refp, 1.5) && near(refn, 1.25) && near(difference, 0.25), "refp/refn {refp} {refn} {difference}");
    let table = w.table().unwrap();
    assert!(has_row(&table, &["x1/x2", "3.00", "2.00", "+1.00"]), "{table}");
    assert!(has_row(&table, &["refp/refn", "1.50", "1.25", "+0.25"]), "{table}");
}

#[test]
fn matched_nets_second_larger() {
    let w = read("second_larger.spice");
    let (x1, x2, difference) = pair(&w, "x1");
    assert!(near(x1, 2.0) && near(x2, 3.0) && near(difference, -1.0), "x1/x2 {x1} {x2} {difference}");
    let (refp, refn, difference) = pair(&w, "refp");
    assert!(near(refp, 1.25) && near(refn, 1.5) && near(difference, -0.25), "refp/refn {refp} {refn} {difference}");
    let table = w.table().unwrap();
    assert!(has_row(&table, &["x1/x2", "2.00", "3.00", "-1.00"]), "{table}");
    assert!(has_row(&table, &["refp/refn", "1.25", "1.50", "-0.25"]), "{table}");
}

#[test]
fn matched_net_without_partner_fails() {
    let e = read("half_pair.spice").table().expect_err("b1 without b2 must fail");
    assert!(e.contains("b1") && e.contains("b2"), "{e}");
}

#[test]
fn missing_file_fails() {
    let e = error("nofile.spice");
    assert!(e.contains("nofile.spice"), "{e}");
}

#[test]
fn non_numeric_value_fails_with_its_line() {
    let e = error("bad_value.spice");
    assert!(e.contains("bad_value.spice:4:") && e.contains("\"one\""), "{e}");
}

#[test]
fn missing_node_fails_with_its_line() {
    let e = error("missing_node.spice");
    assert!(e.contains("missing_node.spice:5:") && e.contains("two nodes"), "{e}");
}

#[test]
fn netlist_without_subckt_fails() {
    let e = error("no_subckt.spice");
    assert!(e.contains("no_subckt.spice:2:") && e.contains("outside a subcircuit"), "{e}");
    let e = wiring::parse("* no subcircuit\n.end\n", "empty.spice").expect_err("no subckt must fail");
    assert!(e.contains("empty.spice") && e.contains("no .subckt"), "{e}");
}

#[test]
fn second_subckt_and_open_subckt_fail() {
    let two = ".subckt a x\nC0 x 0 1f\n.ends a\n.subckt b y\n.ends b\n";
    assert!(wiring::parse(two, "two.spice").unwrap_err().contains("two.spice:4:"));
    assert!(wiring::parse(".subckt a x\nC0 x 0 1f\n", "open.spice").unwrap_err().contains("no .ends"));
}

#[test]
fn continued_capacitor_line() {
    let w = wiring::parse(".subckt a x\nC0 x\n+ 0 2f\n.ends a\n", "continued.spice").unwrap();
    assert!(near(w.nets()["x"], 2.0));
}

#[test]
fn spice_numbers() {
    assert_eq!(spice_number("1.5e-15"), Some(1.5e-15));
    assert!(near(spice_number("2f").unwrap() * 1e15, 2.0));
    assert!(near(spice_number("2MEG").unwrap(), 2e6));
    assert!(near(spice_number("3m").unwrap(), 3e-3));
    for bad in ["one", "1.5x", "", "f", "1e", "nan", "inf"] {
        assert_eq!(spice_number(bad), None, "{bad}");
    }
}

#[test]
fn command_prints_the_table_and_fails_on_a_missing_file() {
    let renvik = env!("CARGO_BIN_EXE_renvik");
    let out = Command::new(renvik).arg("wiring").arg(case("hand.spice")).output().unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let table = String::from_utf8(out.stdout).unwrap();
    for row in [
        vec!["x1", "3.50"],
        vec!["x1/x2", "3.50", "2.25", "+1.25"],
        vec!["switched", "(clk", "clkb", "ck", "b1", "b2", "x1", "x2", "outp", "outn)", "3.75", "fF"],
        vec!["total", "4.25", "fF"],
    ] {
        assert!(has_row(&table, &row), "no row {row:?} in\n{table}");
    }

    let out = Command::new(renvik).arg("wiring").arg(case("nofile.spice")).output().unwrap();
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("nofile.spice"));
}
