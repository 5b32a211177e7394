//! The comparator's topology: sizes in, device description out. For now the matched pair subcell.

use crate::device::{device, Cell, Design, DeviceError, Instance, KIT};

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

/// Ports of the comparator, in order (architecture section 1).
pub const COMPARATOR_PORTS: [&str; 15] = [
    "vdd", "vss", "clk", "inp", "inn", "refp", "refn", "outp", "outn", "trim_neg", "trim4", "trim3", "trim2", "trim1", "trim0",
];

/// A port's direction, as an abstract view declares it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// What a port carries, as an abstract view's use declares it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Usage {
    Signal,
    Analog,
    Clock,
    Power,
    Ground,
}

/// The direction and use of a port.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Role {
    pub direction: Direction,
    pub usage: Usage,
}

const fn role(direction: Direction, usage: Usage) -> Role {
    Role { direction, usage }
}

/// The role of every port of the comparator and the pair. The inputs and references carry the analog voltages
/// that the pairs compare, so they are analog; the trim bits are static logic levels. In the pair, the drains
/// carry its output current and the common source meets the tail.
pub const PORT_ROLES: [(&str, Role); 20] = {
    use Direction::*;
    use Usage::*;
    [
        ("vdd", role(Inout, Power)),
        ("vss", role(Inout, Ground)),
        ("clk", role(Input, Clock)),
        ("inp", role(Input, Analog)),
        ("inn", role(Input, Analog)),
        ("refp", role(Input, Analog)),
        ("refn", role(Input, Analog)),
        ("outp", role(Output, Signal)),
        ("outn", role(Output, Signal)),
        ("trim_neg", role(Input, Signal)),
        ("trim4", role(Input, Signal)),
        ("trim3", role(Input, Signal)),
        ("trim2", role(Input, Signal)),
        ("trim1", role(Input, Signal)),
        ("trim0", role(Input, Signal)),
        ("da", role(Output, Analog)),
        ("db", role(Output, Analog)),
        ("ga", role(Input, Analog)),
        ("gb", role(Input, Analog)),
        ("s", role(Inout, Analog)),
    ]
};

/// Each of `ports` with its role, in order; a port without a role fails.
pub fn port_roles(ports: &[String]) -> Result<Vec<(String, Role)>, String> {
    ports
        .iter()
        .map(|port| {
            let found = PORT_ROLES.iter().find(|(name, _)| name == port);
            found.map(|(_, r)| (port.clone(), *r)).ok_or_else(|| format!("port {port} has no direction and use"))
        })
        .collect()
}

/// One device's size: W of one finger, L and the finger count, in nm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Size {
    pub w_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
}

const fn size(w_nm: i64, l_nm: i64, fingers: u32) -> Size {
    Size { w_nm, l_nm, fingers }
}

/// The hand sizes of the comparator, in one place.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ComparatorSizes {
    pub pair: PairSize,
    pub tail: Size,
    pub latch_n: Size,
    pub latch_p: Size,
    pub reset_x: Size,
    pub reset_b: Size,
    /// Equalisers between x1 and x2 and between b1 and b2 during reset; the layout draws each as two halves.
    pub equalise_x: Size,
    pub equalise_b: Size,
    pub kick: Size,
    pub out_n: Size,
    pub out_p: Size,
    pub clk1_n: Size,
    pub clk1_p: Size,
    pub clk2_n: Size,
    pub clk2_p: Size,
    pub sign_n: Size,
    pub sign_p: Size,
    /// The least DAC unit; unit k holds 2^k such fingers.
    pub dac_unit: Size,
    /// The magnitude and sign switches and the clocked foot, per unit finger: bit k's are 2^k times as wide, so
    /// that every unit finger sees the same source degeneration (see `dac_bit`).
    pub dac_switch: Size,
    pub dac_sign: Size,
    pub dac_foot: Size,
}

/// Bit `bit`'s device of a DAC size given per unit finger: 2^bit times its fingers. The switches and feet keep
/// one finger a unit finger: bit 4's switches drawn as 4 fingers of 1.2 um made the step from code 15 to 16 read
/// 6.3 mV against a mean of 2.9 mV (schematic, tt), since a wide finger's smaller junction per unit lets its
/// unit's source fall sooner.
pub fn dac_bit(per_unit: Size, bit: u32) -> Size {
    Size { fingers: per_unit.fingers << bit, ..per_unit }
}

/// Hand sizes, chosen with `signoff sim signoff/comparator.toml decision` on the extracted netlist: 681 ps at
/// ss_hot against the 700 ps limit (2026-12-20, commit 083abf0). The latch nodes' wiring (about 13 fF each) and
/// the clock buffer's delay (about 100 ps at ss_hot) set most of it.
pub const COMPARATOR_DEFAULT: ComparatorSizes = ComparatorSizes {
    // Each pair device: 4 fingers of 2 um at L 0.25 um, so W L is 2 um2 as in the signed-off pair cell (the same
    // threshold mismatch) with four times its W/L.
    pair: PairSize { w_nm: 2000, l_nm: 250, fingers: 4 },
    tail: size(3000, 130, 2),
    latch_n: size(2000, 130, 2),
    latch_p: size(2000, 130, 1),
    reset_x: size(500, 130, 1),
    // The branch nodes carry both pairs' drains: at 0.5 um their reset left 0.2 mV of memory at ss_hot.
    reset_b: size(1000, 130, 1),
    // Two fingers of the narrowest contacted width, one in each mirror-image half.
    equalise_x: size(300, 130, 2),
    equalise_b: size(300, 130, 2),
    kick: size(300, 130, 1),
    // Output inverters: a weak PMOS against a strong NMOS puts the threshold below the latch's common-mode dip.
    out_n: size(1500, 130, 1),
    out_p: size(750, 130, 1),
    // clkb's falling edge starts evaluation and drives the second stage's 12 um of gates.
    clk1_n: size(1600, 130, 2),
    clk1_p: size(3200, 130, 1),
    clk2_n: size(2000, 130, 2),
    clk2_p: size(2000, 130, 4),
    sign_n: size(300, 130, 1),
    sign_p: size(300, 130, 1),
    // The unit: the narrowest contacted width; its length sets the step.
    dac_unit: size(300, 600, 1),
    dac_switch: size(300, 130, 1),
    dac_sign: size(300, 130, 1),
    dac_foot: size(300, 130, 1),
};

/// The two sides of the comparator: b1 carries the currents of inn and refp, b2 those of inp and refn.
pub const SIDES: [Side; 2] = [
    Side { b: "b1", x: "x1", other_x: "x2", out: "outn", reference: "refp", sign: "trim_pos", dac: "dac1" },
    Side { b: "b2", x: "x2", other_x: "x1", out: "outp", reference: "refn", sign: "trim_neg", dac: "dac2" },
];

/// The nets of one side of the comparator.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Side {
    /// Branch node: pair drains and the latch NMOS's source.
    pub b: &'static str,
    /// Latch node of this side and of the other.
    pub x: &'static str,
    pub other_x: &'static str,
    /// The output that this side's latch node drives through an inverter.
    pub out: &'static str,
    /// Gate of this side's DAC units: the reference input of this branch, at the common mode.
    pub reference: &'static str,
    /// The sign bit that selects this side's DAC.
    pub sign: &'static str,
    /// Prefix of this side's DAC nodes: dac1_u0 below unit 0, dac1_s0 below its magnitude switch, dac1_f0 its foot.
    pub dac: &'static str,
}

/// The comparator of architecture section 1, as a design with the `pair` subcell.
pub fn comparator_design(name: &str, sz: &ComparatorSizes) -> Result<Design, DeviceError> {
    let mut devices = Vec::new();
    let mut add = |dev: &str, model: &str, s: Size, nets: [&str; 4]| -> Result<(), DeviceError> {
        devices.push(device(KIT, name, dev, model, (s.w_nm, s.l_nm), s.fingers, nets)?);
        Ok(())
    };
    let (n, p) = ("sg13_lv_nmos", "sg13_lv_pmos");
    // Clock buffer on vdd: clk -> clkb -> ck.
    add("MC1N", n, sz.clk1_n, ["clkb", "clk", "vss", "vss"])?;
    add("MC1P", p, sz.clk1_p, ["clkb", "clk", "vdd", "vdd"])?;
    add("MC2N", n, sz.clk2_n, ["ck", "clkb", "vss", "vss"])?;
    add("MC2P", p, sz.clk2_p, ["ck", "clkb", "vdd", "vdd"])?;
    // Clock-switched tails of the input and reference pairs.
    add("MTI", n, sz.tail, ["tail_in", "ck", "vss", "vss"])?;
    add("MTR", n, sz.tail, ["tail_ref", "ck", "vss", "vss"])?;
    // Sign inverter: trim_pos = not trim_neg.
    add("MSN", n, sz.sign_n, ["trim_pos", "trim_neg", "vss", "vss"])?;
    add("MSP", p, sz.sign_p, ["trim_pos", "trim_neg", "vdd", "vdd"])?;
    // Equalisers: the reset alone leaves the last decision on the latch and branch nodes at ss_hot.
    add("MEX", p, sz.equalise_x, ["x2", "ck", "x1", "vdd"])?;
    add("MEB", p, sz.equalise_b, ["b2", "ck", "b1", "vdd"])?;
    for (k, side) in SIDES.iter().enumerate() {
        let s = k + 1;
        // Cross-coupled latch, reset and kickback path.
        add(&format!("ML{s}N"), n, sz.latch_n, [side.x, side.other_x, side.b, "vss"])?;
        add(&format!("ML{s}P"), p, sz.latch_p, [side.x, side.other_x, "vdd", "vdd"])?;
        add(&format!("MRX{s}"), p, sz.reset_x, [side.x, "ck", "vdd", "vdd"])?;
        add(&format!("MRB{s}"), p, sz.reset_b, [side.b, "ck", "vdd", "vdd"])?;
        // The kickback path: once the other latch node falls, this branch draws its current from vdd.
        add(&format!("MK{s}"), p, sz.kick, [side.b, side.other_x, "vdd", "vdd"])?;
        // Output inverter.
        add(&format!("MO{s}N"), n, sz.out_n, [side.out, side.x, "vss", "vss"])?;
        add(&format!("MO{s}P"), p, sz.out_p, [side.out, side.x, "vdd", "vdd"])?;
        // DAC: for each bit a unit (gate at the reference input) from the branch node, its magnitude switch, its
        // sign switch and its clocked foot. Each bit and side has a foot of its own, so that the foot's wiring
        // stays short and its node scales with the bit: a foot shared by the sides carried 11 fF of wiring even
        // for bit 0, whose step then read 1 mV against 2.4 mV (extracted, tt).
        for bit in 0..5u32 {
            let below_unit = format!("{}_u{bit}", side.dac);
            let below_switch = format!("{}_s{bit}", side.dac);
            let foot = format!("{}_f{bit}", side.dac);
            add(&format!("MDU{s}_{bit}"), n, dac_bit(sz.dac_unit, bit), [side.b, side.reference, &below_unit, "vss"])?;
            add(&format!("MDS{s}_{bit}"), n, dac_bit(sz.dac_switch, bit), [&below_unit, &format!("trim{bit}"), &below_switch, "vss"])?;
            add(&format!("MDG{s}_{bit}"), n, dac_bit(sz.dac_sign, bit), [&below_switch, side.sign, &foot, "vss"])?;
            add(&format!("MDF{s}_{bit}"), n, dac_bit(sz.dac_foot, bit), [&foot, "ck", "vss", "vss"])?;
        }
    }
    let pair = pair_cell("pair", sz.pair)?;
    let top = Cell {
        name: name.to_string(),
        ports: COMPARATOR_PORTS.iter().map(|p| p.to_string()).collect(),
        devices,
        instances: vec![
            // Input pair: inp (A) pulls b2, inn (B) pulls b1.
            Instance { name: "XIN".into(), cell: "pair".into(), nets: nets(&["b2", "b1", "inp", "inn", "tail_in", "vss"]) },
            // Reference pair: refp (A) pulls b1, refn (B) pulls b2.
            Instance { name: "XREF".into(), cell: "pair".into(), nets: nets(&["b1", "b2", "refp", "refn", "tail_ref", "vss"]) },
        ],
    };
    let design = Design { kit: KIT.to_string(), cells: vec![pair, top] };
    design.validate()?;
    Ok(design)
}

fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}
