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
    /// Equalisers between x1 and x2 and between b1 and b2 during reset; the layout draws each as two halves.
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
    /// One finger of a DAC unit; unit k holds 2^k such fingers (see `dac_bit`). Extracted, the step depends less
    /// on its length than on the charge that an enabled unit's foot node takes from the branch node during reset,
    /// while the foot is off.
    pub dac_unit: Size,
    /// A unit's clocked foot, per unit finger, so that every unit finger sees the same foot.
    pub dac_foot: Size,
    /// The two series passes from the reference input to a unit's gate, gated by the trim bit and the side's sign
    /// bit, per unit finger.
    pub dac_pass: Size,
    /// The two parallel pull-downs of a unit's gate, gated by the inverse trim bit and the other side's sign bit.
    pub dac_pull: Size,
    /// The five trim-bit inverters, shared by both sides.
    pub trim_inv_n: Size,
    pub trim_inv_p: Size,
}

/// Bit `bit`'s device of a DAC size given per unit finger: 2^bit times its fingers.
pub fn dac_bit(per_unit: Size, bit: u32) -> Size {
    Size { fingers: per_unit.fingers << bit, ..per_unit }
}

/// Most fingers in one DAC unit device: bit 4's unit is described as two devices of 8 fingers (MDU1_4a and
/// MDU1_4b), so that each fits in a strip beside the axis.
pub const DAC_UNIT_FINGERS: u32 = 8;

/// The device names and sizes of side `side`'s unit of bit `bit`, in parts of at most `DAC_UNIT_FINGERS`.
pub fn dac_units(per_unit: Size, side: usize, bit: u32) -> Vec<(String, Size)> {
    let whole = dac_bit(per_unit, bit);
    if whole.fingers <= DAC_UNIT_FINGERS {
        return vec![(format!("MDU{side}_{bit}"), whole)];
    }
    let parts = whole.fingers.div_ceil(DAC_UNIT_FINGERS);
    (0..parts)
        .map(|i| {
            let name = format!("MDU{side}_{bit}{}", char::from(b'a' + i as u8));
            (name, Size { fingers: whole.fingers / parts, ..whole })
        })
        .collect()
}

/// Hand sizes, chosen with `signoff sim signoff/comparator.toml decision` on the extracted netlist: 592 ps at
/// ss_hot against the 700 ps limit (2026-12-20, the commit that removed the branch nodes' reset). The latch
/// nodes' wiring (about 10 fF each) and the clock buffer's delay set most of it.
pub const COMPARATOR_DEFAULT: ComparatorSizes = ComparatorSizes {
    // Each pair device: 4 fingers of 2 um at L 0.25 um, so W L is 2 um2 as in the signed-off pair cell (the same
    // threshold mismatch) with four times its W/L.
    pair: PairSize { w_nm: 2000, l_nm: 250, fingers: 4 },
    tail: size(2000, 130, 2),
    latch_n: size(2000, 130, 2),
    latch_p: size(2000, 130, 1),
    reset_x: size(1000, 130, 1),
    // Two fingers, one in each mirror-image half. With the branch nodes precharged through the latch, 0.3 um
    // fingers left 0.30 mV of memory at ss_hot, and an NMOS equaliser of 2 x 1.5 um left 0.71 mV.
    equalise_x: size(600, 130, 2),
    equalise_b: size(300, 130, 2),
    equalise_bn: size(3000, 130, 2),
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
    dac_unit: size(300, 1000, 1),
    dac_foot: size(300, 130, 1),
    dac_pass: size(600, 130, 1),
    dac_pull: size(300, 130, 1),
    trim_inv_n: size(300, 130, 1),
    trim_inv_p: size(300, 130, 1),
};

/// The two sides of the comparator: b1 carries the currents of inn and refp, b2 those of inp and refn.
pub const SIDES: [Side; 2] = [
    Side {
        b: "b1",
        x: "x1",
        other_x: "x2",
        out: "outn",
        reference: "refp",
        sign: "trim_pos",
        other_sign: "trim_neg",
        gate: "g1",
        pass: "p1",
        foot: "f1",
    },
    Side {
        b: "b2",
        x: "x2",
        other_x: "x1",
        out: "outp",
        reference: "refn",
        sign: "trim_neg",
        other_sign: "trim_pos",
        gate: "g2",
        pass: "p2",
        foot: "f2",
    },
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
    /// The reference input of this branch, at the common mode: the enabled DAC units' gate bias.
    pub reference: &'static str,
    /// The sign bit that selects this side's DAC, and its inverse.
    pub sign: &'static str,
    pub other_sign: &'static str,
    /// Prefixes of the per-bit DAC nodes: unit gate (g1_0), between the two passes (p1_0) and unit source (f1_0).
    pub gate: &'static str,
    pub pass: &'static str,
    pub foot: &'static str,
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
    // Trim-bit inverters: trimKb = not trimK.
    for bit in 0..5 {
        let (trim, inverse) = (format!("trim{bit}"), format!("trim{bit}b"));
        add(&format!("MBN{bit}"), n, sz.trim_inv_n, [&inverse, &trim, "vss", "vss"])?;
        add(&format!("MBP{bit}"), p, sz.trim_inv_p, [&inverse, &trim, "vdd", "vdd"])?;
    }
    // Equalisers: the reset alone leaves the last decision on the latch and branch nodes at ss_hot.
    add("MEX", p, sz.equalise_x, ["x2", "ck", "x1", "vdd"])?;
    add("MEB", p, sz.equalise_b, ["b2", "ck", "b1", "vdd"])?;
    add("MEN", n, sz.equalise_bn, ["b2", "clkb", "b1", "vss"])?;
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
        // DAC: each unit's drain stays on the branch node at every code, so both branch nodes see the same
        // capacitance, and only its gate is switched: to the reference when its trim bit and this side's sign bit
        // are high, else to vss. Nothing but the clocked foot is in series with the unit.
        for bit in 0..5u32 {
            let node = |prefix: &str| format!("{prefix}_{bit}");
            let (gate, pass, foot) = (node(side.gate), node(side.pass), node(side.foot));
            let (trim, inverse) = (format!("trim{bit}"), format!("trim{bit}b"));
            for (unit, size) in dac_units(sz.dac_unit, s, bit) {
                add(&unit, n, size, [side.b, &gate, &foot, "vss"])?;
            }
            add(&format!("MDF{s}_{bit}"), n, dac_bit(sz.dac_foot, bit), [&foot, "ck", "vss", "vss"])?;
            add(&format!("MDS{s}_{bit}"), n, dac_bit(sz.dac_pass, bit), [&pass, side.sign, side.reference, "vss"])?;
            add(&format!("MDT{s}_{bit}"), n, dac_bit(sz.dac_pass, bit), [&gate, &trim, &pass, "vss"])?;
            add(&format!("MDN{s}_{bit}"), n, sz.dac_pull, [&gate, &inverse, "vss", "vss"])?;
            add(&format!("MDO{s}_{bit}"), n, sz.dac_pull, [&gate, side.other_sign, "vss", "vss"])?;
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
