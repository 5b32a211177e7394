//! Trim DAC sizing from charge: hand figures, each limit just met and just missed, and bad inputs.

use renvik::sizing::trim::{size_trim, TrimCorner, TrimTargets, TRIM_TARGETS};

fn corner(name: &str, unit: f64, pair: f64) -> TrimCorner {
    TrimCorner { name: name.into(), unit_charge_fc: unit, pair_charge_fc_per_mv: pair }
}

// tt: 0.16 fC / 0.08 fC/mV = 2.0 mV a finger; ss_hot: 0.12 / 0.077 = 1.5584 mV, 31 steps 48.31 mV.
fn corners() -> Vec<TrimCorner> {
    vec![corner("tt", 0.16, 0.08), corner("ss_hot", 0.12, 0.077), corner("ff_cold", 0.2, 0.075)]
}

#[test]
fn hand_figures_of_one_finger() {
    let s = size_trim(&corners(), "tt", &TRIM_TARGETS).unwrap();
    assert_eq!(s.fingers, 1);
    assert_eq!(s.weakest, "ss_hot");
    assert!((s.range_mv - 31.0 * 0.12 / 0.077).abs() < 1e-9, "{}", s.range_mv);
    // Half of 2.0 mV, plus 0.3 mV of step error and the loop's 0.25 mV.
    assert!((s.residual_mv - 1.55).abs() < 1e-9, "{}", s.residual_mv);
    assert!((s.step_mv[0].1 - 2.0).abs() < 1e-9);
}

#[test]
fn range_just_met_and_just_missed() {
    // 31 steps of 48.0 / 31 mV at ss_hot: exactly the target.
    let pair = 0.12 * 31.0 / 48.0;
    let met = vec![corner("tt", 0.16, 0.08), corner("ss_hot", 0.12, pair)];
    assert_eq!(size_trim(&met, "tt", &TRIM_TARGETS).unwrap().fingers, 1);
    // 0.01 mV short: two fingers would leave 2.55 mV of residual at tt, so nothing fits.
    let missed = vec![corner("tt", 0.16, 0.08), corner("ss_hot", 0.12, 0.12 * 31.0 / 47.99)];
    let e = size_trim(&missed, "tt", &TRIM_TARGETS).unwrap_err();
    assert!(e.contains("47.99 mV of range at ss_hot") && e.contains("2.55 mV of residual at tt"), "{e}");
}

#[test]
fn residual_just_met_and_just_missed() {
    // A step of 2.1 mV at tt leaves 1.05 + 0.3 + 0.25 = 1.6 mV, exactly the target.
    let met = vec![corner("tt", 0.168, 0.08), corner("ss_hot", 0.12, 0.077)];
    assert_eq!(size_trim(&met, "tt", &TRIM_TARGETS).unwrap().fingers, 1);
    let missed = vec![corner("tt", 0.1681, 0.08), corner("ss_hot", 0.12, 0.077)];
    let e = size_trim(&missed, "tt", &TRIM_TARGETS).unwrap_err();
    assert!(e.contains("1.60 mV of residual at tt, over 1.60 mV"), "{e}");
}

#[test]
fn weakest_corner_in_both_orders() {
    let a = vec![corner("tt", 0.16, 0.08), corner("ss_hot", 0.12, 0.077), corner("ff_cold", 0.11, 0.07)];
    let b = vec![corner("ff_cold", 0.11, 0.07), corner("ss_hot", 0.12, 0.077), corner("tt", 0.16, 0.08)];
    for list in [a, b] {
        let s = size_trim(&list, "tt", &TRIM_TARGETS).unwrap();
        assert_eq!(s.weakest, "ss_hot");
    }
    let c = vec![corner("tt", 0.16, 0.08), corner("ss_hot", 0.12, 0.077), corner("ff_cold", 0.1195, 0.077)];
    assert_eq!(size_trim(&c, "tt", &TRIM_TARGETS).unwrap().weakest, "ff_cold");
}

#[test]
fn more_fingers_when_one_is_short() {
    // 0.5 mV a finger everywhere: 31 steps give 15.5 mV, so four fingers (62 mV, residual 1.55 mV).
    let list = vec![corner("tt", 0.04, 0.08), corner("ss_hot", 0.04, 0.08)];
    let s = size_trim(&list, "tt", &TRIM_TARGETS).unwrap();
    assert_eq!(s.fingers, 4);
}

#[test]
fn bad_inputs_fail() {
    assert!(size_trim(&[], "tt", &TRIM_TARGETS).unwrap_err().contains("no corner"));
    let e = size_trim(&corners(), "nokit_corner", &TRIM_TARGETS).unwrap_err();
    assert!(e.contains("typical corner nokit_corner"), "{e}");
    for (u, p) in [(0.0, 0.08), (0.16, -0.08), (f64::NAN, 0.08), (0.16, f64::INFINITY)] {
        let e = size_trim(&[corner("tt", u, p)], "tt", &TRIM_TARGETS).unwrap_err();
        assert!(e.contains("charges must be positive"), "{e}");
    }
}

#[test]
fn targets_are_the_limits_less_the_margin() {
    let t: TrimTargets = TRIM_TARGETS;
    assert_eq!((t.range_mv, t.residual_mv), (40.0 * 1.2, 2.0 * 0.8));
}

#[test]
fn the_drawn_dac_from_its_measured_charges() {
    // char/trim_charge.sh on the description with the extracted block's wiring on b1, b2 and the tails
    let wired = vec![corner("tt", 0.2143, 0.1148), corner("ss_hot", 0.1902, 0.1048), corner("ff_cold", 0.2385, 0.1181)];
    let s = size_trim(&wired, "tt", &TRIM_TARGETS).unwrap();
    assert_eq!(s.fingers, 1);
    assert_eq!(s.weakest, "ss_hot");
    assert!((s.range_mv - 56.26).abs() < 0.01, "{}", s.range_mv);
    assert!((s.residual_mv - 1.483).abs() < 0.001, "{}", s.residual_mv);
    // The extracted trim bench's mean step at tt, 1.937 mV: the hand step is within 30 % of it
    assert!((s.step_mv[0].1 / 1.937 - 1.0).abs() < 0.3, "{}", s.step_mv[0].1);

    // Without the wiring the window is shorter and the step smaller: one finger misses the range target at
    // ss_hot and two miss the residual at tt
    let bare = vec![corner("tt", 0.0700, 0.0579), corner("ss_hot", 0.0626, 0.0531), corner("ff_cold", 0.0730, 0.0588)];
    let e = size_trim(&bare, "tt", &TRIM_TARGETS).unwrap_err();
    assert!(e.contains("1 finger: 36.55 mV of range at ss_hot") && e.contains("2 fingers: 1.76 mV of residual"), "{e}");
}
