//! The comparator's topology: sizes in, device description out. For now the matched pair subcell.

use crate::device::{device, Cell, Design, DeviceError, KIT};

/// Ports of the matched pair, in order.
pub const PAIR_PORTS: [&str; 6] = ["da", "db", "ga", "gb", "s", "vss"];

/// Size of each device of a matched pair.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PairSize {
    /// Width of one finger, in nm.
    pub w_nm: i64,
    /// Channel length, in nm.
    pub l_nm: i64,
    /// Fingers of each device; the layout interleaves them common-centroid.
    pub fingers: u32,
}

/// The pair of issue 2: W 2 um per finger, 2 fingers a device, L 0.5 um.
pub const PAIR_DEFAULT: PairSize = PairSize { w_nm: 2000, l_nm: 500, fingers: 2 };

/// Two NMOS of equal size on a common source `s`, with their bodies on `vss`.
pub fn pair_cell(name: &str, size: PairSize) -> Result<Cell, DeviceError> {
    let mk = |dev: &str, d: &str, g: &str| {
        device(KIT, name, dev, "sg13_lv_nmos", (size.w_nm, size.l_nm), size.fingers, [d, g, "s", "vss"])
    };
    Ok(Cell {
        name: name.to_string(),
        ports: PAIR_PORTS.iter().map(|p| p.to_string()).collect(),
        devices: vec![mk("MA", "da", "ga")?, mk("MB", "db", "gb")?],
        instances: vec![],
    })
}

/// The pair alone, as a design of its own.
pub fn pair_design(size: PairSize) -> Result<Design, DeviceError> {
    let design = Design { kit: KIT.to_string(), cells: vec![pair_cell("pair", size)?] };
    design.validate()?;
    Ok(design)
}
