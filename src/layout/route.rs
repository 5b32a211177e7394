//! Small routing pieces: via stacks and straps.

use super::geom::{Rect, Shape};
use super::tech::*;

/// A Via1 at (x, y) with a Metal1 pad under it and a Metal2 pad over it.
pub fn via1(x: i64, y: i64) -> Vec<Shape> {
    vec![
        Shape { layer: METAL1, rect: Rect::centred(x, y, M1_PAD, M1_PAD) },
        Shape { layer: VIA1, rect: Rect::centred(x, y, VIA_SIZE, VIA_SIZE) },
        Shape { layer: METAL2, rect: Rect::centred(x, y, STRAP_WIDTH, STRAP_WIDTH) },
    ]
}

/// A Via2 at (x, y) with Metal2 and Metal3 pads.
pub fn via2(x: i64, y: i64) -> Vec<Shape> {
    vec![
        Shape { layer: METAL2, rect: Rect::centred(x, y, STRAP_WIDTH, STRAP_WIDTH) },
        Shape { layer: VIA2, rect: Rect::centred(x, y, VIA_SIZE, VIA_SIZE) },
        Shape { layer: METAL3, rect: Rect::centred(x, y, STRAP_WIDTH, STRAP_WIDTH) },
    ]
}

/// A horizontal strap on `layer` from x0 to x1 centred on y, reaching a via's endcap beyond both ends.
pub fn hstrap(layer: Layer, x0: i64, x1: i64, y: i64) -> Shape {
    let half = STRAP_WIDTH / 2;
    Shape { layer, rect: Rect::new(x0 - half, y - half, x1 + half, y - half + STRAP_WIDTH) }
}

/// A vertical strap on `layer` from y0 to y1 centred on x.
pub fn vstrap(layer: Layer, x: i64, y0: i64, y1: i64) -> Shape {
    let half = STRAP_WIDTH / 2;
    Shape { layer, rect: Rect::new(x - half, y0 - half, x - half + STRAP_WIDTH, y1 + half) }
}
