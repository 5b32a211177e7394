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

/// The two halves of each unit: half a takes its gate level from the side's own reference input (refp on side 1)
/// and draws its current through the input pair's tail, half b from the other reference input through the
/// reference pair's tail. So each side's unit follows the references' common mode, both tails carry the same DAC,
/// and side 2 is side 1's mirror image. With every unit on tail_in, the input pair's tail slowed against the
/// reference pair's and the trip point followed refp - refn 10.5 % short.
pub const DAC_HALVES: [(&str, &str); 2] = [("a", "tail_in"), ("b", "tail_ref")];

/// The trim DAC's sizes (architecture section 1). Each bit of each side but the least is a unit in two halves,
/// one whose gates are passed from refp and one from refn (`DAC_HALVES`), so that the unit's current follows the
/// references' common mode and not their difference. The least bit is one finger in half a alone. Each half is one
/// device whose fingers, all alike, share the drain on the branch node and the source on the tail; only its gate is
/// switched.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DacSizes {
    /// One unit finger: bit 0 holds one, and each half of bit k 2^(k-1).
    pub unit: Size,
    /// The pass from the side's reference node to a half's gates, W per unit finger of the half and L, drawn in
    /// fingers of at most `finger_max_nm`; the pull-down to vss, one device for every half.
    pub pass: Size,
    pub pull_down: Size,
    pub finger_max_nm: i64,
    /// Each side's reference switches: a pass from refp (and one from refn) while the sign bit chooses the side,
    /// and a pull-down to vss otherwise.
    pub side_pass: Size,
    pub side_pull_down: Size,
    /// The trim bits' inverters.
    pub bit_n: Size,
    pub bit_p: Size,
}

/// The hand sizes of the comparator, in one place.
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
    pub dac: DacSizes,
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
    // Output inverters: a PMOS narrower than the NMOS puts the threshold below the latch's common-mode dip, which
    // reaches 0.6 V. At 0.75 um it raised the output too slowly at ss, -40 C. At 1.5 um as one finger the router
    // gives x2 a detour, and as two fingers it reroutes the DAC's gates.
    out_n: size(1500, 130, 1),
    out_p: size(1300, 130, 1),
    // clkb's falling edge and ck's rising edge start evaluation; the other two edges start the reset, which has
    // the whole low half-period, so their devices are narrower. The evaluation edge sets the decision time at ss,
    // -40 C, the slowest crossing at 1.2 V.
    clk1_n: size(1600, 130, 2),
    clk1_p: size(1600, 130, 1),
    clk2_n: size(1000, 130, 2),
    clk2_p: size(2000, 130, 4),
    // The sign inverter drives the gates of side 1's reference switches, which the evaluation kicks: at 0.3 um it
    // let trim_pos droop, and side 1's carries stepped backwards at ss_hot after extraction.
    sign_n: size(1200, 130, 1),
    sign_p: size(2400, 130, 1),
    dac: DacSizes {
        unit: size(300, 500, 1),
        pass: size(1200, 130, 1),
        pull_down: size(300, 130, 1),
        finger_max_nm: 4800,
        // Four fingers of 2 um: the side's node feeds every enabled gate of its side, and a narrower pass left the
        // first cycle after a code change weaker than the rest.
        side_pass: size(2000, 130, 4),
        side_pull_down: size(300, 130, 1),
        bit_n: size(300, 130, 1),
        bit_p: size(300, 130, 1),
    },
};

/// The two sides of the comparator: b1 carries the currents of inn and refp, b2 those of inp and refn.
pub const SIDES: [Side; 2] = [
    Side { b: "b1", x: "x1", other_x: "x2", out: "outn", reference: "refp", other_reference: "refn", sign: "trim_pos", other_sign: "trim_neg", dac: "dac1" },
    Side { b: "b2", x: "x2", other_x: "x1", out: "outp", reference: "refn", other_reference: "refp", sign: "trim_neg", other_sign: "trim_pos", dac: "dac2" },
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
    /// The reference input whose device pulls this branch, and the other one.
    pub reference: &'static str,
    pub other_reference: &'static str,
    /// The sign bit that selects this side's DAC, and the other one. A positive code draws from b1, which raises
    /// the trip point.
    pub sign: &'static str,
    pub other_sign: &'static str,
    /// Prefix of this side's DAC nets: its reference nodes (dac1_refa, dac1_refb) and each half unit's gates
    /// (dac1_g0a, dac1_g0b to dac1_g4b).
    pub dac: &'static str,
}

impl Side {
    /// The reference input that feeds half `half` of this side's units.
    pub fn half_reference(&self, half: &str) -> &'static str {
        if half == DAC_HALVES[0].0 {
            self.reference
        } else {
            self.other_reference
        }
    }
}

/// The trim bits, least significant first.
pub const TRIM_BITS: [&str; 5] = ["trim0", "trim1", "trim2", "trim3", "trim4"];

/// The unit fingers of half `half` of bit `bit`, in units of bit 0's: bit 0 is half a alone, and each half of bit k
/// holds 2^(k-1). None where the half has no device.
pub fn half_fingers(bit: usize, half: &str) -> Option<u32> {
    match (bit, half == DAC_HALVES[0].0) {
        (0, true) => Some(1),
        (0, false) => None,
        (bit, _) => Some(1 << (bit - 1)),
    }
}

/// The inverse of trim bit `bit`.
pub fn trim_bar(bit: usize) -> String {
    format!("{}_b", TRIM_BITS[bit])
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
    // Trim logic: trim_pos = not trim_neg, and each bit's inverse.
    add("MSN", n, sz.sign_n, ["trim_pos", "trim_neg", "vss", "vss"])?;
    add("MSP", p, sz.sign_p, ["trim_pos", "trim_neg", "vdd", "vdd"])?;
    let dac = &sz.dac;
    for (bit, trim) in TRIM_BITS.iter().enumerate() {
        add(&format!("MIN{bit}"), n, dac.bit_n, [&trim_bar(bit), trim, "vss", "vss"])?;
        add(&format!("MIP{bit}"), p, dac.bit_p, [&trim_bar(bit), trim, "vdd", "vdd"])?;
    }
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
        // DAC: each reference node of the side follows its reference input while the sign bit chooses the side,
        // and sits at vss otherwise. Each half unit hangs from the branch node on the tail, with its gate passed to
        // the side's reference node while the bit is set and pulled to vss otherwise, so a disabled half is firmly
        // off and both branch nodes carry the same DAC at every code. The passes are wide enough that a gate
        // settles to its reference within the reset after each evaluation's kick.
        for (half, tail) in DAC_HALVES {
            let reference = side.half_reference(half);
            let node = format!("{}_ref{half}", side.dac);
            add(&format!("MDB{s}{half}"), n, dac.side_pass, [&node, side.sign, reference, "vss"])?;
            add(&format!("MDZ{s}{half}"), n, dac.side_pull_down, [&node, side.other_sign, "vss", "vss"])?;
            for (bit, trim) in TRIM_BITS.iter().enumerate() {
                let Some(fingers) = half_fingers(bit, half) else { continue };
                let fingers = fingers * dac.unit.fingers;
                let gate = format!("{}_g{bit}{half}", side.dac);
                let bar = trim_bar(bit);
                add(&format!("MDU{s}_{bit}{half}"), n, Size { fingers, ..dac.unit }, [side.b, &gate, tail, "vss"])?;
                add(&format!("MDP{s}_{bit}{half}"), n, folded(dac.pass, fingers, dac.finger_max_nm), [&gate, trim, &node, "vss"])?;
                add(&format!("MDN{s}_{bit}{half}"), n, dac.pull_down, [&gate, &bar, "vss", "vss"])?;
            }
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

/// A device of `per_finger.w_nm` for each of `fingers` unit fingers, drawn in the fewest fingers of at most
/// `finger_max_nm`.
pub fn folded(per_finger: Size, fingers: u32, finger_max_nm: i64) -> Size {
    let total = per_finger.w_nm * i64::from(fingers);
    let count = (total + finger_max_nm - 1) / finger_max_nm;
    Size { w_nm: total / count, l_nm: per_finger.l_nm, fingers: count as u32 }
}

fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}
