//! The comparator's floor plan (architecture section 6), as data: the rows from the bottom, each with its
//! middle and its side slots from the middle outwards, and the edge of each pin.
//!
//! A side slot holds a side-1 device, drawn left of the axis; its mirror image right of the axis carries side 2's
//! nets (b2, x2, outp, refn, trim_neg, dac2_*). A split slot holds half of a middle device; its mirror image is the
//! other half. The trim DAC's rows are kept apart (`DAC_ROWS`), so that a new DAC is an edit of those alone.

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
    /// A side-1 device, or half of an equaliser between the sides; its image carries the other side's nets.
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

/// The trim DAC's rows: the sign inverter on the axis, its PMOS in an NWell of its own, beside the largest unit;
/// the switches and feet of the two largest bits; the other units; the switches and feet of the three least bits.
/// Each bit's magnitude switch, sign switch and foot are stacked from the top down, as its current flows.
pub const DAC_ROWS: [Row; 4] = [
    Row { name: "dac", middle: Middle::Strips(&[whole("MSN"), whole("MSP").in_own_well()]), sides: &[Side(whole("MDU1_4"))] },
    Row {
        name: "dac msb switches",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(whole("MDF1_4")), Side(whole("MDG1_4")), Side(whole("MDS1_4"))]),
            Stack(&[Side(whole("MDF1_3")), Side(whole("MDG1_3")), Side(whole("MDS1_3"))]),
        ],
    },
    Row {
        name: "dac units",
        middle: Middle::Empty,
        sides: &[Side(whole("MDU1_3")), Side(whole("MDU1_2")), Stack(&[Side(whole("MDU1_0")), Side(whole("MDU1_1"))])],
    },
    Row {
        name: "dac switches",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(whole("MDF1_2")), Side(whole("MDG1_2")), Side(whole("MDS1_2"))]),
            Stack(&[Side(whole("MDF1_1")), Side(whole("MDG1_1")), Side(whole("MDS1_1"))]),
            Stack(&[Side(whole("MDF1_0")), Side(whole("MDG1_0")), Side(whole("MDS1_0"))]),
        ],
    },
];

/// The rows from the bottom. Both pairs stand upside down, so that their drain straps (the branch nodes) face
/// the latch; each tail is split beside its pair's source strap, so that the two tails' nets are drawn alike.
/// The clock buffer sits on the axis between the tails and the resets, each inverter's first stage whole and
/// its second split about it.
pub const ROWS: [Row; 9] = [
    DAC_ROWS[0],
    DAC_ROWS[1],
    DAC_ROWS[2],
    DAC_ROWS[3],
    Row {
        name: "reference pair",
        middle: Middle::Pair { instance: "XREF", flipped: true },
        sides: &[Split(half("MTR").folded(2).flipped())],
    },
    Row {
        name: "input pair",
        middle: Middle::Pair { instance: "XIN", flipped: true },
        sides: &[Split(half("MTI").folded(2).flipped())],
    },
    Row {
        name: "latch",
        middle: Middle::Strips(&[whole("MC1N")]),
        sides: &[Split(half("MC2N")), Side(flipped("ML1N")), Side(whole("MO1N"))],
    },
    // The equalisers' halves meet at the axis, the latch's PMOS sit over its NMOS with the cross-coupled gates
    // facing the axis, and the devices that pull the branch node share a column.
    Row {
        name: "pmos lower",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(half("MEB")), Side(half("MEX"))]),
            Side(flipped("ML1P")),
            Stack(&[Side(flipped("MK1")), Side(whole("MRB1"))]),
        ],
    },
    Row {
        name: "pmos upper",
        middle: Middle::Strips(&[whole("MC1P").folded(2)]),
        sides: &[Split(half("MC2P")), Side(whole("MRX1")), Side(whole("MO1P"))],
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
    PinPlace { port: "refp", edge: Edge::Left, along: Along::Row("dac units") },
    PinPlace { port: "refn", edge: Edge::Right, along: Along::Row("dac units") },
    PinPlace { port: "outn", edge: Edge::Left, along: Along::Row("latch") },
    PinPlace { port: "outp", edge: Edge::Right, along: Along::Row("latch") },
    PinPlace { port: "trim0", edge: Edge::Left, along: Along::Row("dac switches") },
    PinPlace { port: "trim1", edge: Edge::Right, along: Along::Row("dac switches") },
    PinPlace { port: "trim2", edge: Edge::Left, along: Along::Row("dac switches") },
    PinPlace { port: "trim3", edge: Edge::Right, along: Along::Row("dac msb switches") },
    PinPlace { port: "trim4", edge: Edge::Left, along: Along::Row("dac msb switches") },
    PinPlace { port: "trim_neg", edge: Edge::Right, along: Along::Row("dac units") },
];
