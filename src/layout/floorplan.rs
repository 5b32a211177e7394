//! The comparator's floor plan (architecture section 6), as data: the rows from the bottom, each with its
//! middle and its side slots from the middle outwards, and the edge of each pin.
//!
//! A side slot holds a side-1 device, drawn left of the axis; its mirror image right of the axis carries side 2's
//! nets (b2, x2, outp, refn, trim_neg, dac2_*). A split slot holds half of a middle device; its mirror image is the
//! other half. The trim DAC's rows and slots are kept apart (`DAC_LOGIC`, `DAC_SWITCHES`, `UNITS_IN`, `UNITS_REF`),
//! so that a new DAC is an edit of those alone.

/// How much of a device a slot draws.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Draw {
    /// All its fingers side by side.
    Whole,
    /// Half its fingers, or one finger of half its width.
    Half,
}

/// A device, or half of one, as one strip: its fingers side by side with the gate pad at the left end.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Part {
    pub device: &'static str,
    pub draw: Draw,
    /// The gate pad at the right end: next to the axis on the left side.
    pub flipped: bool,
    /// Each finger drawn as this many fingers of a fraction of its width, which lowers a tall strip.
    pub fold: u32,
    /// A PMOS in an NMOS row, in an NWell of its own with its own tie.
    pub own_well: bool,
}

const fn whole(device: &'static str) -> Part {
    Part { device, draw: Draw::Whole, flipped: false, fold: 1, own_well: false }
}

const fn half(device: &'static str) -> Part {
    Part { device, draw: Draw::Half, flipped: false, fold: 1, own_well: false }
}

const fn flipped(device: &'static str) -> Part {
    whole(device).flipped()
}

impl Part {
    const fn flipped(self) -> Part {
        Part { flipped: true, ..self }
    }

    const fn folded(self, fold: u32) -> Part {
        Part { fold, ..self }
    }

    const fn in_own_well(self) -> Part {
        Part { own_well: true, ..self }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    /// A side-1 device, or an equaliser's half on side 1; its image carries the other side's nets.
    Side(Part),
    /// Half of a middle device; its image is the other half.
    Split(Part),
    /// Slots stacked bottom to top in one column, whose top meets the row's top.
    Stack(&'static [Slot]),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Middle {
    Empty,
    /// Strips on the axis, left to right; the group is its own mirror image.
    Strips(&'static [Part]),
    /// A pair instance centred on the axis; `flipped` draws it upside down, drains above gates.
    Pair { instance: &'static str, flipped: bool },
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Row {
    pub name: &'static str,
    pub middle: Middle,
    pub sides: &'static [Slot],
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Bottom,
    Top,
    Left,
    Right,
}

/// Where along its edge a pin may sit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Along {
    /// A supply's strap along the whole bottom edge, over the substrate tie.
    Strap,
    /// On the bottom or top edge, this many routing pitches right of the axis.
    Pitches(i64),
    /// On the left or right edge, anywhere beside this row.
    Row(&'static str),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PinPlace {
    pub port: &'static str,
    pub edge: Edge,
    pub along: Along,
}

use Slot::{Side, Split, Stack};

/// The trim logic's row: the sign inverter and the trim bits' inverters on the axis, each PMOS in an NWell of its
/// own, and each side's reference switches.
pub const DAC_LOGIC: Row = Row {
    name: "dac logic",
    middle: Middle::Strips(&[
        whole("MIN0"),
        whole("MIP0").in_own_well(),
        whole("MIN1"),
        whole("MIP1").in_own_well(),
        whole("MSN"),
        whole("MSP").in_own_well(),
        whole("MIN2"),
        whole("MIP2").in_own_well(),
        whole("MIN3"),
        whole("MIP3").in_own_well(),
        whole("MIN4"),
        whole("MIP4").in_own_well(),
    ]),
    sides: &[Side(whole("MDB1a")), Side(whole("MDB1b")), Stack(&[Side(whole("MDZ1a")), Side(whole("MDZ1b"))])],
};

/// The gates' passes and pull-downs, the widest passes nearest the axis and the rest in columns of about their
/// height.
pub const DAC_SWITCHES: Row = Row {
    name: "dac switches",
    middle: Middle::Empty,
    sides: &[
        Side(whole("MDP1_4a")),
        Side(whole("MDP1_4b")),
        Side(whole("MDP1_3a")),
        Side(whole("MDP1_3b")),
        Stack(&[Side(whole("MDN1_2a")), Side(whole("MDP1_2a"))]),
        Stack(&[Side(whole("MDN1_2b")), Side(whole("MDP1_2b"))]),
        Stack(&[Side(whole("MDP1_0a")), Side(whole("MDP1_1a"))]),
        Stack(&[Side(whole("MDN1_0a")), Side(whole("MDP1_1b"))]),
        Stack(&[Side(whole("MDN1_1a")), Side(whole("MDN1_3a")), Side(whole("MDN1_4a"))]),
        Stack(&[Side(whole("MDN1_1b")), Side(whole("MDN1_3b")), Side(whole("MDN1_4b"))]),
    ],
};

/// Each side's half units of one reference, beside the pair whose tail they share: the two largest in one column,
/// the smaller ones in the next.
pub const UNITS_IN: [Slot; 2] = [
    Stack(&[Side(whole("MDU1_3a")), Side(whole("MDU1_4a"))]),
    Stack(&[Side(whole("MDU1_0a")), Side(whole("MDU1_1a")), Side(whole("MDU1_2a"))]),
];
pub const UNITS_REF: [Slot; 2] = [
    Stack(&[Side(whole("MDU1_3b")), Side(whole("MDU1_4b"))]),
    Stack(&[Side(whole("MDU1_1b")), Side(whole("MDU1_2b"))]),
];

/// The rows from the bottom. Both pairs stand upside down, so that their drain straps (the branch nodes) face
/// the latch; each tail is split beside its pair's source strap, so that the two tails' nets are drawn alike.
/// The clock buffer sits on the axis between the tails and the resets, each stage split about it.
pub const ROWS: [Row; 7] = [
    DAC_LOGIC,
    DAC_SWITCHES,
    Row {
        name: "reference pair",
        middle: Middle::Pair { instance: "XREF", flipped: true },
        sides: &[Split(half("MTR").folded(2).flipped()), UNITS_REF[0], UNITS_REF[1]],
    },
    Row {
        name: "input pair",
        middle: Middle::Pair { instance: "XIN", flipped: true },
        sides: &[Split(half("MTI").folded(2).flipped()), UNITS_IN[0], UNITS_IN[1]],
    },
    // Both clock inverters are split about the axis, so that clk, clkb and ck are drawn as their own mirror images
    // and the latch nodes see the same clock: 0.4 fF more of ck on x2 than on x1 gave 13 mV of offset.
    Row {
        name: "latch",
        middle: Middle::Empty,
        sides: &[Split(half("MC1N")), Split(half("MC2N")), Side(flipped("ML1N")), Stack(&[Side(whole("MEN1")), Side(whole("MO1N"))])],
    },
    // The equalisers' halves meet at the axis, and the latch's PMOS sit over its NMOS with the cross-coupled gates
    // facing the axis.
    Row {
        name: "pmos lower",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(whole("MEB1")), Side(whole("MEX1"))]),
            Side(flipped("ML1P")),
        ],
    },
    Row {
        name: "pmos upper",
        middle: Middle::Empty,
        sides: &[Split(half("MC1P")), Split(half("MC2P")), Side(whole("MRX1")), Side(whole("MO1P"))],
    },
];

/// The rows of the latch, its resets and the clock buffer, which the static nets (the trim bits, the DAC's nodes,
/// the inputs and references) cross only at a cost, since every net there switches each cycle.
pub const QUIET_ROWS: [&str; 3] = ["latch", "pmos lower", "pmos upper"];

/// Each port's edge: the clock on the axis, each other signal beside its devices. The supplies' straps run
/// along the bottom (vss) and top (vdd) edges.
pub const PINS: [PinPlace; 15] = [
    PinPlace { port: "vss", edge: Edge::Bottom, along: Along::Strap },
    PinPlace { port: "vdd", edge: Edge::Top, along: Along::Pitches(-6) },
    PinPlace { port: "clk", edge: Edge::Top, along: Along::Pitches(0) },
    PinPlace { port: "inn", edge: Edge::Left, along: Along::Row("input pair") },
    PinPlace { port: "inp", edge: Edge::Right, along: Along::Row("input pair") },
    PinPlace { port: "refp", edge: Edge::Left, along: Along::Row("reference pair") },
    PinPlace { port: "refn", edge: Edge::Right, along: Along::Row("reference pair") },
    PinPlace { port: "outn", edge: Edge::Left, along: Along::Row("latch") },
    PinPlace { port: "outp", edge: Edge::Right, along: Along::Row("latch") },
    PinPlace { port: "trim0", edge: Edge::Left, along: Along::Row("dac switches") },
    PinPlace { port: "trim1", edge: Edge::Right, along: Along::Row("dac switches") },
    PinPlace { port: "trim2", edge: Edge::Left, along: Along::Row("dac switches") },
    PinPlace { port: "trim3", edge: Edge::Right, along: Along::Row("dac switches") },
    PinPlace { port: "trim4", edge: Edge::Left, along: Along::Row("dac logic") },
    PinPlace { port: "trim_neg", edge: Edge::Right, along: Along::Row("dac logic") },
];
