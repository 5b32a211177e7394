//! The comparator's floor plan (architecture section 6), as data: the rows from the bottom, each with its
//! middle and its side slots from the middle outwards, and the edge of each pin.
//!
//! A side slot holds a side-1 device, drawn left of the axis; its mirror image right of the axis carries side 2's
//! nets (b2, x2, outp, refn, trim_neg, g2_0). A split slot holds half of a middle device; its mirror image is the
//! other half. The trim DAC's rows and slots are kept apart (`DAC_ROWS`, `DAC_PULLS`), so that a new DAC is an
//! edit of those alone.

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

/// The trim DAC's rows, from the bottom. Each bit's foot lies under its unit, so that the node between them
/// carries little wiring; the passes and pull-downs that set the units' gates lie above, with the trim-bit and
/// sign inverters on the axis.
pub const DAC_ROWS: [Row; 6] = [
    Row {
        name: "dac bit 4",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(whole("MDF1_4")), Side(whole("MDU1_4a")), Side(whole("MDU1_4b"))]),
            Stack(&[Side(whole("MDF1_0")), Side(whole("MDU1_0")), Side(whole("MDN1_0"))]),
        ],
    },
    Row {
        name: "dac bit 3",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(whole("MDF1_3")), Side(whole("MDU1_3"))]),
            Stack(&[Side(whole("MDF1_1")), Side(whole("MDU1_1"))]),
        ],
    },
    Row {
        name: "dac passes 4",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(whole("MDS1_4")), Side(whole("MDT1_4"))]),
            Stack(&[Side(whole("MDO1_0")), Side(whole("MDN1_1"))]),
        ],
    },
    Row {
        name: "dac bit 2",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(whole("MDF1_2")), Side(whole("MDU1_2"))]),
            Stack(&[Side(whole("MDS1_3")), Side(whole("MDT1_3"))]),
        ],
    },
    Row {
        name: "dac logic",
        middle: Middle::Strips(&[
            whole("MBN0"),
            whole("MBN1"),
            whole("MBN2"),
            whole("MBN3"),
            whole("MBN4"),
            whole("MSN"),
        ]),
        sides: &[
            Stack(&[Side(whole("MDS1_2")), Side(whole("MDT1_2"))]),
            Stack(&[Side(whole("MDS1_1")), Side(whole("MDT1_1"))]),
        ],
    },
    Row {
        name: "dac inverters",
        middle: Middle::Strips(&[
            whole("MBP0").in_own_well(),
            whole("MBP1").in_own_well(),
            whole("MBP2").in_own_well(),
            whole("MBP3").in_own_well(),
            whole("MBP4").in_own_well(),
            whole("MSP").in_own_well(),
        ]),
        sides: &[
            Stack(&[Side(whole("MDS1_0")), Side(whole("MDT1_0"))]),
            Stack(&[Side(whole("MDO1_1")), Side(whole("MDN1_2"))]),
        ],
    },
];

/// The last pull-downs, beside the reference and input pairs.
pub const DAC_PULLS: [Slot; 2] = [
    Stack(&[Side(whole("MDO1_2")), Side(whole("MDN1_3")), Side(whole("MDO1_3"))]),
    Stack(&[Side(whole("MDN1_4")), Side(whole("MDO1_4"))]),
];

/// The rows from the bottom. Both pairs stand upside down, so that their drain straps (the branch nodes) face
/// the latch; each tail is split beside its pair's source strap, so that the two tails' nets are drawn alike.
/// The clock buffer sits on the axis between the tails and the resets, each inverter's first stage whole and
/// its second split about it.
pub const ROWS: [Row; 11] = [
    DAC_ROWS[0],
    DAC_ROWS[1],
    DAC_ROWS[2],
    DAC_ROWS[3],
    DAC_ROWS[4],
    DAC_ROWS[5],
    Row {
        name: "reference pair",
        middle: Middle::Pair { instance: "XREF", flipped: true },
        sides: &[Split(half("MTR").folded(2).flipped()), DAC_PULLS[0]],
    },
    Row {
        name: "input pair",
        middle: Middle::Pair { instance: "XIN", flipped: true },
        sides: &[Split(half("MTI").folded(2).flipped()), DAC_PULLS[1]],
    },
    Row {
        name: "latch",
        middle: Middle::Strips(&[whole("MC1N")]),
        sides: &[Split(half("MC2N")), Side(flipped("ML1N")), Stack(&[Side(half("MEN")), Side(whole("MO1N"))])],
    },
    // The equalisers' halves meet at the axis, and the latch's PMOS sit over its NMOS with the cross-coupled gates
    // facing the axis.
    Row {
        name: "pmos lower",
        middle: Middle::Empty,
        sides: &[
            Stack(&[Side(half("MEB")), Side(half("MEX"))]),
            Side(flipped("ML1P")),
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
    PinPlace { port: "refp", edge: Edge::Left, along: Along::Row("dac passes 4") },
    PinPlace { port: "refn", edge: Edge::Right, along: Along::Row("dac passes 4") },
    PinPlace { port: "outn", edge: Edge::Left, along: Along::Row("latch") },
    PinPlace { port: "outp", edge: Edge::Right, along: Along::Row("latch") },
    PinPlace { port: "trim0", edge: Edge::Left, along: Along::Row("dac logic") },
    PinPlace { port: "trim1", edge: Edge::Right, along: Along::Row("dac logic") },
    PinPlace { port: "trim2", edge: Edge::Left, along: Along::Row("dac inverters") },
    PinPlace { port: "trim3", edge: Edge::Right, along: Along::Row("dac inverters") },
    PinPlace { port: "trim4", edge: Edge::Left, along: Along::Row("dac bit 2") },
    PinPlace { port: "trim_neg", edge: Edge::Right, along: Along::Row("dac bit 2") },
];
