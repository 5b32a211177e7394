//! The typed device description: the one source of the SPICE, GDS and LEF views.
//!
//! Sizes are held in nanometres, on the kit's 5 nm grid, so that every view sees the same numbers.

use std::collections::BTreeSet;
use std::fmt;

use thiserror::Error;

/// The only kit that Renvik draws for.
pub const KIT: &str = "ihp-sg13g2";
/// Layout grid of the kit, in nm (SG13G2 layout rules, section "General rules": 5 nm grid).
pub const GRID_NM: i64 = 5;
/// Least drawn width of a thin-oxide MOS, in nm (SG13G2 layout rules, Act.a).
pub const W_MIN_NM: i64 = 150;
/// Least drawn length of a 1.2 V MOS, in nm (SG13G2 layout rules, Gat.a1 and Gat.a2).
pub const L_MIN_NM: i64 = 130;

#[derive(Debug, Error, PartialEq)]
pub enum DeviceError {
    #[error("kit {0:?} is not known; Renvik draws only for {KIT}")]
    UnknownKit(String),
    #[error("cell {cell}, device {device}: model {model:?} is not sg13_lv_nmos or sg13_lv_pmos")]
    UnknownModel { cell: String, device: String, model: String },
    #[error("cell {cell}, device {device}: {what} {value_nm} nm is under the kit minimum {min_nm} nm")]
    UnderMinimum { cell: String, device: String, what: &'static str, value_nm: i64, min_nm: i64 },
    #[error("cell {cell}, device {device}: {what} {value_nm} nm is off the kit's {GRID_NM} nm grid")]
    OffGrid { cell: String, device: String, what: &'static str, value_nm: i64 },
    #[error("cell {cell}, device {device}: {what} must be at least 1")]
    ZeroCount { cell: String, device: String, what: &'static str },
    #[error("cell {cell}: port {port} is named twice")]
    PortTwice { cell: String, port: String },
    #[error("cell {cell}: device or instance {device} is named twice")]
    NameTwice { cell: String, device: String },
    #[error("cell {cell}: port {port} is connected to no device or instance")]
    DanglingPort { cell: String, port: String },
    #[error("cell {cell}, instance {device}: cell {subcell} is not described")]
    UnknownSubcell { cell: String, device: String, subcell: String },
    #[error("cell {cell}, instance {device}: {given} nets given for the {wanted} ports of {subcell}")]
    PortCount { cell: String, device: String, subcell: String, given: usize, wanted: usize },
}

/// The two thin-oxide devices of SG13G2 that Renvik uses.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Model {
    LvNmos,
    LvPmos,
}

impl Model {
    pub fn name(self) -> &'static str {
        match self {
            Model::LvNmos => "sg13_lv_nmos",
            Model::LvPmos => "sg13_lv_pmos",
        }
    }

    /// Reads a model name; the kit must be SG13G2.
    pub fn parse(kit: &str, name: &str) -> Result<Model, String> {
        if kit != KIT {
            return Err(format!("kit {kit:?}"));
        }
        match name {
            "sg13_lv_nmos" => Ok(Model::LvNmos),
            "sg13_lv_pmos" => Ok(Model::LvPmos),
            other => Err(format!("model {other:?}")),
        }
    }
}

impl fmt::Display for Model {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// One MOS device: `w_nm` is the width of one finger; `fingers` share one diffusion strip.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: Model,
    pub w_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
    pub mult: u32,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

impl Device {
    pub fn nets(&self) -> [&str; 4] {
        [&self.drain, &self.gate, &self.source, &self.bulk]
    }

    /// Total drawn width over all fingers and multiples, in nm.
    pub fn total_width_nm(&self) -> i64 {
        self.w_nm * i64::from(self.fingers) * i64::from(self.mult)
    }
}

/// An instance of another described cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

/// A cell: ordered ports, devices and instances of subcells.
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
}

/// A described design: its kit and its cells, leaves first, the top cell last.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub kit: String,
    pub cells: Vec<Cell>,
}

impl Design {
    /// Checks every rule of the description; nothing is to be written from a design that fails.
    pub fn validate(&self) -> Result<(), DeviceError> {
        if self.kit != KIT {
            return Err(DeviceError::UnknownKit(self.kit.clone()));
        }
        for (index, cell) in self.cells.iter().enumerate() {
            validate_cell(cell, &self.cells[..index])?;
        }
        Ok(())
    }

    pub fn top(&self) -> &Cell {
        self.cells.last().expect("a design has at least one cell")
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}

fn validate_cell(cell: &Cell, described: &[Cell]) -> Result<(), DeviceError> {
    let mut ports = BTreeSet::new();
    for port in &cell.ports {
        if !ports.insert(port.as_str()) {
            return Err(DeviceError::PortTwice { cell: cell.name.clone(), port: port.clone() });
        }
    }
    let mut names = BTreeSet::new();
    let mut used: BTreeSet<&str> = BTreeSet::new();
    for device in &cell.devices {
        let fail = |what| (cell.name.clone(), device.name.clone(), what);
        if !names.insert(device.name.as_str()) {
            return Err(DeviceError::NameTwice { cell: cell.name.clone(), device: device.name.clone() });
        }
        for (what, value, min) in [("W", device.w_nm, W_MIN_NM), ("L", device.l_nm, L_MIN_NM)] {
            let (cell, device, what) = fail(what);
            if value < min {
                return Err(DeviceError::UnderMinimum { cell, device, what, value_nm: value, min_nm: min });
            }
            if value % GRID_NM != 0 {
                return Err(DeviceError::OffGrid { cell, device, what, value_nm: value });
            }
        }
        for (what, count) in [("fingers", device.fingers), ("multiplier", device.mult)] {
            if count == 0 {
                let (cell, device, what) = fail(what);
                return Err(DeviceError::ZeroCount { cell, device, what });
            }
        }
        used.extend(device.nets());
    }
    for instance in &cell.instances {
        if !names.insert(instance.name.as_str()) {
            return Err(DeviceError::NameTwice { cell: cell.name.clone(), device: instance.name.clone() });
        }
        let Some(sub) = described.iter().find(|c| c.name == instance.cell) else {
            return Err(DeviceError::UnknownSubcell {
                cell: cell.name.clone(),
                device: instance.name.clone(),
                subcell: instance.cell.clone(),
            });
        };
        if sub.ports.len() != instance.nets.len() {
            return Err(DeviceError::PortCount {
                cell: cell.name.clone(),
                device: instance.name.clone(),
                subcell: sub.name.clone(),
                given: instance.nets.len(),
                wanted: sub.ports.len(),
            });
        }
        used.extend(instance.nets.iter().map(String::as_str));
    }
    if let Some(port) = cell.ports.iter().find(|p| !used.contains(p.as_str())) {
        return Err(DeviceError::DanglingPort { cell: cell.name.clone(), port: port.clone() });
    }
    Ok(())
}

/// Builds a device from a model name as written in a description; an unknown kit or model names the device.
pub fn device(
    kit: &str,
    cell: &str,
    name: &str,
    model: &str,
    size_nm: (i64, i64),
    fingers: u32,
    nets: [&str; 4],
) -> Result<Device, DeviceError> {
    let model = Model::parse(kit, model).map_err(|_| {
        if kit != KIT {
            DeviceError::UnknownKit(kit.to_string())
        } else {
            DeviceError::UnknownModel { cell: cell.into(), device: name.into(), model: model.into() }
        }
    })?;
    Ok(Device {
        name: name.into(),
        model,
        w_nm: size_nm.0,
        l_nm: size_nm.1,
        fingers,
        mult: 1,
        drain: nets[0].into(),
        gate: nets[1].into(),
        source: nets[2].into(),
        bulk: nets[3].into(),
    })
}
