//! Layers and rules of IHP SG13G2 that the generators use, in nm. Each rule cites its name in the
//! SG13G2 layout rules document; a value above the rule's minimum says why.

/// A drawn GDS layer: (layer, datatype).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Layer {
    pub name: &'static str,
    pub gds: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, gds: i16, datatype: i16) -> Layer {
    Layer { name, gds, datatype }
}

// SG13G2 layout rules, section 2 (layer table).
pub const ACTIV: Layer = layer("Activ", 1, 0);
pub const GATPOLY: Layer = layer("GatPoly", 5, 0);
pub const CONT: Layer = layer("Cont", 6, 0);
pub const METAL1: Layer = layer("Metal1", 8, 0);
pub const METAL1_PIN: Layer = layer("Metal1.pin", 8, 2);
pub const METAL2: Layer = layer("Metal2", 10, 0);
pub const METAL2_PIN: Layer = layer("Metal2.pin", 10, 2);
pub const PSD: Layer = layer("pSD", 14, 0);
pub const VIA1: Layer = layer("Via1", 19, 0);
pub const VIA2: Layer = layer("Via2", 29, 0);
pub const METAL3: Layer = layer("Metal3", 30, 0);
pub const METAL3_PIN: Layer = layer("Metal3.pin", 30, 2);
pub const NWELL: Layer = layer("NWell", 31, 0);

/// The pin layer that carries a port label on a drawn metal.
pub fn pin_layer(metal: Layer) -> Layer {
    match metal {
        METAL1 => METAL1_PIN,
        METAL2 => METAL2_PIN,
        METAL3 => METAL3_PIN,
        other => panic!("{} is not a routing metal", other.name),
    }
}

// Activ.
pub const ACT_WIDTH: i64 = 150; // Act.a
pub const ACT_SPACE: i64 = 210; // Act.b
pub const ACT_SD_EXT: i64 = 230; // Act.c

// GatPoly.
pub const GAT_SPACE: i64 = 180; // Gat.b
pub const GAT_ENDCAP: i64 = 180; // Gat.c
pub const GAT_TO_ACT: i64 = 70; // Gat.d

// Cont.
pub const CNT_SIZE: i64 = 160; // Cnt.a
pub const CNT_SPACE: i64 = 180; // Cnt.b (arrays here are one contact wide, so Cnt.b1 does not apply)
pub const CNT_ACT_ENC: i64 = 70; // Cnt.c
pub const CNT_POLY_ENC: i64 = 70; // Cnt.d
pub const CNT_POLY_TO_ACT: i64 = 140; // Cnt.e
pub const CNT_ACT_TO_POLY: i64 = 110; // Cnt.f
pub const CNT_PSD_ENC: i64 = 90; // Cnt.g2

// pSD.
pub const PSD_ACT_ENC_PWELL: i64 = 30; // pSD.c1
pub const PSD_ACT_ENC_NWELL: i64 = 180; // pSD.c
pub const PSD_GATE_ENC: i64 = 300; // pSD.i
pub const PSD_TO_NFET_GATE: i64 = 300; // pSD.j
pub const PSD_TO_NACT: i64 = 180; // pSD.d

// NWell.
pub const NW_PACT_ENC: i64 = 310; // NW.c
pub const NW_TO_NACT: i64 = 310; // NW.d
pub const NW_TIE_ENC: i64 = 240; // NW.e

// Metal1.
pub const M1_WIDTH: i64 = 160; // M1.a
pub const M1_SPACE: i64 = 180; // M1.b
pub const M1_ENDCAP: i64 = 50; // M1.c1
pub const M1_AREA: i64 = 90_000; // M1.d, nm2

// Via1 and upper metals.
pub const VIA_SIZE: i64 = 190; // V1.a, Vn.a
pub const VIA_SPACE: i64 = 220; // V1.b, Vn.b
pub const VIA_M1_ENDCAP: i64 = 50; // V1.c1
pub const MN_WIDTH: i64 = 200; // Mn.a
pub const MN_SPACE: i64 = 210; // Mn.b
pub const MN_ENDCAP: i64 = 50; // Mn.c1 and Vn.c1
pub const MN_AREA: i64 = 144_000; // Mn.d, nm2

/// Width of a Metal2 or Metal3 strap: a Via1 with its endcap enclosure on both sides (Vn.c1), so that a
/// via may sit anywhere on it.
pub const STRAP_WIDTH: i64 = VIA_SIZE + 2 * MN_ENDCAP;
/// Side of a square Metal1 pad under a Via1 or over a gate contact: V1.c1 on every side, area over M1.d.
pub const M1_PAD: i64 = 310;
/// Width of a tie ring's Activ: one contact with Cnt.c on both sides.
pub const RING_ACT_WIDTH: i64 = CNT_SIZE + 2 * CNT_ACT_ENC;
/// Implant margin of a ptap ring beyond its Activ: pSD.c1 and Cnt.g2 both hold (70 + 50 over 90).
pub const RING_PSD_EXT: i64 = 50;
/// Space between the devices' outline and a tie ring's Activ: over pSD.d + RING_PSD_EXT, M1.b and Gat.d.
pub const RING_CLEARANCE: i64 = 300;
