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

/// The hand sizes of the comparator, in one place. The trim DAC's sizes are placeholders until it is sized and
/// benched.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ComparatorSizes {
    pub pair: PairSize,
    pub tail: Size,
    pub latch_n: Size,
    pub latch_p: Size,
    pub reset_x: Size,
    /// Equalisers between x1 and x2 and between b1 and b2 during reset, each of two mirror-image halves: one half's
    /// drain is the other's source, so that neither side carries more junction.
    pub equalise_x: Size,
    pub equalise_b: Size,
    /// NMOS equaliser between b1 and b2 while clkb is high: the branch nodes precharge to about a threshold below
    /// vdd, where the PMOS equaliser conducts little.
    pub equalise_bn: Size,
    pub out_n: Size,
    pub out_p: Size,
    pub clk1_n: Size,
    pub clk1_p: Size,
    pub clk2_n: Size,
    pub clk2_p: Size,
    pub sign_n: Size,
    pub sign_p: Size,
    /// Width of the least DAC unit; unit i is 2^i times as wide.
    pub dac_unit: Size,
    /// Each unit's switch: small, so that the branch node sees little of the DAC while the code is 0.
    pub dac_switch: Size,
    pub dac_sign: Size,
    pub dac_foot: Size,
}

/// Hand sizes, chosen with `signoff sim signoff/comparator.toml decision` on the extracted netlist: 592 ps at
/// ss_hot against the 700 ps limit (2026-12-20, commit 6f6b0af, which removed the branch nodes' reset). The latch
/// nodes' wiring (about 10 fF each) and the clock buffer's delay set most of it.
pub const COMPARATOR_DEFAULT: ComparatorSizes = ComparatorSizes {
    // Each pair device: 4 fingers of 2 um at L 0.25 um, so W L is 2 um2 as in the signed-off pair cell (the same
    // threshold mismatch) with four times its W/L.
    pair: PairSize { w_nm: 2000, l_nm: 250, fingers: 4 },
    tail: size(2000, 130, 2),
    latch_n: size(2000, 130, 2),
    latch_p: size(2000, 130, 1),
    reset_x: size(1000, 130, 1),
    // Each half. With the branch nodes precharged through the latch, 0.3 um halves left 0.30 mV of memory at
    // ss_hot, and NMOS halves of 1.5 um left 0.71 mV.
    equalise_x: size(600, 130, 1),
    equalise_b: size(300, 130, 1),
    equalise_bn: size(3000, 130, 1),
    // Output inverters: a weak PMOS against a strong NMOS puts the threshold below the latch's common-mode dip.
    out_n: size(1500, 130, 1),
    out_p: size(750, 130, 1),
    // clkb's falling edge and ck's rising edge start evaluation; the other two edges start the reset, which has
    // the whole low half-period, so their devices are narrower.
    clk1_n: size(1200, 130, 2),
    clk1_p: size(1600, 130, 1),
    clk2_n: size(1000, 130, 2),
    clk2_p: size(1500, 130, 4),
    sign_n: size(300, 130, 1),
    sign_p: size(300, 130, 1),
    dac_unit: size(300, 750, 1),
    dac_switch: size(300, 130, 1),
    dac_sign: size(1000, 130, 1),
    dac_foot: size(2000, 130, 1),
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
    /// Foot node of this side's DAC units.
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
    // DAC foot, clocked.
    add("MDF", n, sz.dac_foot, ["dac_foot", "ck", "vss", "vss"])?;
    // Equalisers: the reset alone leaves the last decision on the latch and branch nodes at ss_hot. Described as
    // one two-finger device, each put both drain junctions on one node, which gave the schematic -13.1 mV of offset at tt.
    add("MEX1", p, sz.equalise_x, ["x2", "ck", "x1", "vdd"])?;
    add("MEX2", p, sz.equalise_x, ["x1", "ck", "x2", "vdd"])?;
    add("MEB1", p, sz.equalise_b, ["b2", "ck", "b1", "vdd"])?;
    add("MEB2", p, sz.equalise_b, ["b1", "ck", "b2", "vdd"])?;
    add("MEN1", n, sz.equalise_bn, ["b2", "clkb", "b1", "vss"])?;
    add("MEN2", n, sz.equalise_bn, ["b1", "clkb", "b2", "vss"])?;
    for (k, side) in SIDES.iter().enumerate() {
        let s = k + 1;
        // Cross-coupled latch and the latch nodes' reset. The branch nodes have no reset of their own: the latch
        // NMOS precharge them from the latch nodes to about a threshold below vdd, so they swing less, which saves
        // energy and the drain's share of the kickback. Both branch nodes fall to vss early in evaluation, so a
        // kickback path from vdd to the branch (thesis section 3.3.6) would carry current only after the decision.
        add(&format!("ML{s}N"), n, sz.latch_n, [side.x, side.other_x, side.b, "vss"])?;
        add(&format!("ML{s}P"), p, sz.latch_p, [side.x, side.other_x, "vdd", "vdd"])?;
        add(&format!("MRX{s}"), p, sz.reset_x, [side.x, "ck", "vdd", "vdd"])?;
        // Output inverter.
        add(&format!("MO{s}N"), n, sz.out_n, [side.out, side.x, "vss", "vss"])?;
        add(&format!("MO{s}P"), p, sz.out_p, [side.out, side.x, "vdd", "vdd"])?;
        // DAC: for each bit a switch (gate trimI) over a unit (gate at the reference input), then the sign switch.
        for bit in 0..5u32 {
            let unit = Size { w_nm: sz.dac_unit.w_nm << bit, ..sz.dac_unit };
            let mid = format!("dac{s}_{bit}");
            add(&format!("MDS{s}_{bit}"), n, sz.dac_switch, [side.b, &format!("trim{bit}"), &mid, "vss"])?;
            add(&format!("MDU{s}_{bit}"), n, unit, [&mid, side.reference, side.dac, "vss"])?;
        }
        add(&format!("MDG{s}"), n, sz.dac_sign, [side.dac, side.sign, "dac_foot", "vss"])?;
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
