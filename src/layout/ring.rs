//! Guard-ring generators: a ptap ring (Activ, pSD, Cont, Metal1) and an ntap ring in NWell.

use super::geom::{Rect, Shape};
use super::tech::*;

/// A closed tie ring whose Activ's inner edge is `inner`.
#[derive(Debug, Clone)]
pub struct Ring {
    pub shapes: Vec<Shape>,
    /// Outer edge of the ring's Activ and Metal1.
    pub outer: Rect,
    /// The four Metal1 sides: bottom, top, left, right.
    pub metal: [Rect; 4],
}

fn sides(inner: Rect, width: i64) -> [Rect; 4] {
    let o = inner.grow(width);
    [
        Rect::new(o.x0, o.y0, o.x1, inner.y0),
        Rect::new(o.x0, inner.y1, o.x1, o.y1),
        Rect::new(o.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, o.x1, inner.y1),
    ]
}

/// Contacts along a line from `a` to `b` (one coordinate), on a pitch of Cnt.a + Cnt.b, centred.
fn contact_positions(a: i64, b: i64) -> Vec<i64> {
    let pitch = CNT_SIZE + CNT_SPACE;
    let count = ((b - a + CNT_SPACE) / pitch).max(0);
    if count == 0 {
        return Vec::new();
    }
    let span = count * pitch - CNT_SPACE;
    let start = a + ((b - a - span) / 2) / 5 * 5;
    (0..count).map(|k| start + k * pitch).collect()
}

fn tie_ring(inner: Rect) -> (Vec<Shape>, [Rect; 4]) {
    let w = RING_ACT_WIDTH;
    let activ = sides(inner, w);
    let mut shapes: Vec<Shape> = activ.iter().map(|&r| Shape { layer: ACTIV, rect: r }).collect();
    // Metal1 is as wide as a via's Metal1 pad, so that a via on the ring leaves no notch.
    let metal = sides(inner.grow(-(M1_PAD - w) / 2), M1_PAD);
    shapes.extend(metal.iter().map(|&r| Shape { layer: METAL1, rect: r }));
    let o = inner.grow(w);
    let c = CNT_ACT_ENC;
    // Bottom and top run corner to corner; left and right stop a contact space short of them.
    for y in [o.y0 + c, inner.y1 + c] {
        for x in contact_positions(o.x0 + c, o.x1 - c) {
            shapes.push(Shape { layer: CONT, rect: Rect::new(x, y, x + CNT_SIZE, y + CNT_SIZE) });
        }
    }
    for x in [o.x0 + c, inner.x1 + c] {
        for y in contact_positions(inner.y0 + CNT_SPACE - c, inner.y1 - CNT_SPACE + c) {
            shapes.push(Shape { layer: CONT, rect: Rect::new(x, y, x + CNT_SIZE, y + CNT_SIZE) });
        }
    }
    (shapes, metal)
}

/// A ptap ring: substrate ties in pSD around `inner`.
pub fn ptap_ring(inner: Rect) -> Ring {
    let (mut shapes, metal) = tie_ring(inner);
    let implant = sides(inner.grow(-RING_PSD_EXT), RING_ACT_WIDTH + 2 * RING_PSD_EXT);
    shapes.extend(implant.iter().map(|&r| Shape { layer: PSD, rect: r }));
    Ring { shapes, outer: inner.grow(RING_ACT_WIDTH), metal }
}

/// An ntap ring: NWell ties around `inner`, with the NWell over the ring and everything inside it (NW.e).
pub fn ntap_ring(inner: Rect) -> Ring {
    let (mut shapes, metal) = tie_ring(inner);
    let outer = inner.grow(RING_ACT_WIDTH);
    shapes.push(Shape { layer: NWELL, rect: outer.grow(NW_TIE_ENC) });
    Ring { shapes, outer, metal }
}
