//! Tests of the typed device description and its rules, on the pair cell and on edited copies of it.

use renvik::comparator::{pair_design, PairSize, PAIR_DEFAULT};
use renvik::device::{device, Design, Device, DeviceError, KIT};

fn pair() -> Design {
    pair_design(PAIR_DEFAULT).unwrap()
}

/// The pair with its second device (MB) edited, so that an error must name MB and not the first device.
fn pair_with_mb(edit: impl FnOnce(&mut Device)) -> Design {
    let mut design = pair();
    edit(&mut design.cells[0].devices[1]);
    design
}

fn pair_with_ports(edit: impl FnOnce(&mut Vec<String>)) -> Design {
    let mut design = pair();
    edit(&mut design.cells[0].ports);
    design
}

#[test]
fn pair_design_validates() {
    assert_eq!(pair().validate(), Ok(()));
}

#[test]
fn width_just_under_minimum_fails_naming_device() {
    let err = pair_with_mb(|d| d.w_nm = 145).validate().unwrap_err();
    assert_eq!(
        err,
        DeviceError::UnderMinimum {
            cell: "pair".into(),
            device: "MB".into(),
            what: "W",
            value_nm: 145,
            min_nm: 150
        }
    );
    assert!(err.to_string().contains("device MB"), "{err}");
}

#[test]
fn length_just_under_minimum_fails_naming_device() {
    let err = pair_with_mb(|d| d.l_nm = 125).validate().unwrap_err();
    assert_eq!(
        err,
        DeviceError::UnderMinimum {
            cell: "pair".into(),
            device: "MB".into(),
            what: "L",
            value_nm: 125,
            min_nm: 130
        }
    );
    assert!(err.to_string().contains("device MB"), "{err}");
}

#[test]
fn width_and_length_at_minimum_pass() {
    let design = pair_design(PairSize {
        w_nm: 150,
        l_nm: 130,
        fingers: 2,
    })
    .unwrap();
    assert_eq!(design.validate(), Ok(()));
}

#[test]
fn width_off_grid_fails() {
    let err = pair_with_mb(|d| d.w_nm = 152).validate().unwrap_err();
    assert_eq!(
        err,
        DeviceError::OffGrid {
            cell: "pair".into(),
            device: "MB".into(),
            what: "W",
            value_nm: 152
        }
    );
}

#[test]
fn length_off_grid_fails() {
    let err = pair_with_mb(|d| d.l_nm = 502).validate().unwrap_err();
    assert_eq!(
        err,
        DeviceError::OffGrid {
            cell: "pair".into(),
            device: "MB".into(),
            what: "L",
            value_nm: 502
        }
    );
}

#[test]
fn unknown_model_fails_naming_device() {
    let err = device(
        KIT,
        "pair",
        "MB",
        "sg13_hv_nmos",
        (2000, 500),
        2,
        ["db", "gb", "s", "vss"],
    )
    .unwrap_err();
    assert_eq!(
        err,
        DeviceError::UnknownModel {
            cell: "pair".into(),
            device: "MB".into(),
            model: "sg13_hv_nmos".into()
        }
    );
    assert!(err.to_string().contains("device MB"), "{err}");
}

#[test]
fn unknown_kit_fails_in_design() {
    let mut design = pair();
    design.kit = "nokit".into();
    assert_eq!(
        design.validate(),
        Err(DeviceError::UnknownKit("nokit".into()))
    );
}

#[test]
fn unknown_kit_fails_in_device() {
    let err = device(
        "nokit",
        "pair",
        "MB",
        "sg13_lv_nmos",
        (2000, 500),
        2,
        ["db", "gb", "s", "vss"],
    )
    .unwrap_err();
    assert_eq!(err, DeviceError::UnknownKit("nokit".into()));
}

#[test]
fn port_named_twice_fails() {
    let err = pair_with_ports(|p| p.push("s".into()))
        .validate()
        .unwrap_err();
    assert_eq!(
        err,
        DeviceError::PortTwice {
            cell: "pair".into(),
            port: "s".into()
        }
    );
}

#[test]
fn dangling_port_fails_naming_port() {
    let err = pair_with_ports(|p| p.push("vdd".into()))
        .validate()
        .unwrap_err();
    assert_eq!(
        err,
        DeviceError::DanglingPort {
            cell: "pair".into(),
            port: "vdd".into()
        }
    );
    assert!(err.to_string().contains("port vdd"), "{err}");
}

#[test]
fn device_named_twice_fails() {
    let err = pair_with_mb(|d| d.name = "MA".into())
        .validate()
        .unwrap_err();
    assert_eq!(
        err,
        DeviceError::NameTwice {
            cell: "pair".into(),
            device: "MA".into()
        }
    );
}

#[test]
fn zero_fingers_fails() {
    let err = pair_with_mb(|d| d.fingers = 0).validate().unwrap_err();
    assert_eq!(
        err,
        DeviceError::ZeroCount {
            cell: "pair".into(),
            device: "MB".into(),
            what: "fingers"
        }
    );
}

#[test]
fn zero_multiplier_fails() {
    let err = pair_with_mb(|d| d.mult = 0).validate().unwrap_err();
    assert_eq!(
        err,
        DeviceError::ZeroCount {
            cell: "pair".into(),
            device: "MB".into(),
            what: "multiplier"
        }
    );
}
