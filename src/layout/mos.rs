//! The MOS generator: one diffusion strip of gates side by side, with source/drain contacts and a contacted
//! gate head above the strip.

use super::geom::{Rect, Shape};
use super::tech::*;
use crate::device::Model;

/// Diffusion beyond the outer gates: Cnt.f, a contact, Cnt.c (over Act.c).
pub const END_DIFF: i64 = CNT_ACT_TO_POLY + CNT_SIZE + CNT_ACT_ENC;
/// Diffusion between two gates: Cnt.f, a contact, Cnt.f.
pub const INNER_DIFF: i64 = 2 * CNT_ACT_TO_POLY + CNT_SIZE;
/// Least Activ width that holds a source/drain contact.
pub const W_CONTACTED: i64 = CNT_SIZE + 2 * CNT_ACT_ENC;
/// In a channel narrower than that, each contact sits on a pad of Activ W_CONTACTED square, Gat.d from the gates:
/// the diffusion beyond the outer gates and between two gates.
pub const END_DIFF_NARROW: i64 = GAT_TO_ACT + W_CONTACTED;
pub const INNER_DIFF_NARROW: i64 = 2 * GAT_TO_ACT + W_CONTACTED;

/// A generated strip, in its own frame: Activ from (0, 0) to (width, w).
#[derive(Debug, Clone)]
pub struct MosStrip {
    pub shapes: Vec<Shape>,
    pub activ: Rect,
    /// Metal1 column on each source/drain, left to right.
    pub sd: Vec<Rect>,
    /// Poly of each gate over the Activ, left to right.
    pub gates: Vec<Rect>,
    /// Metal1 pad on each gate's contact.
    pub gate_pads: Vec<Rect>,
    /// Everything drawn, implants included.
    pub outline: Rect,
}

/// Draws `fingers` gates of length `l` over an Activ of width `w`.
pub fn strip(model: Model, w: i64, l: i64, fingers: usize) -> MosStrip {
    assert!(fingers >= 1, "a strip has at least one gate");
    assert!(w >= W_CONTACTED, "W {w} nm is under the {W_CONTACTED} nm that holds a contact");
    let width = 2 * END_DIFF + fingers as i64 * l + (fingers as i64 - 1) * INNER_DIFF;
    let activ = Rect::new(0, 0, width, w);
    let mut shapes = vec![Shape { layer: ACTIV, rect: activ }];

    // Contacts of one source/drain column, centred in W on the 5 nm grid.
    let count = ((w - 2 * CNT_ACT_ENC + CNT_SPACE) / (CNT_SIZE + CNT_SPACE)).max(1);
    let span = count * CNT_SIZE + (count - 1) * CNT_SPACE;
    let first = ((w - span) / 2) / GRID * GRID;
    let column_top = first + span + M1_ENDCAP;

    let gate_x0 = |i: usize| END_DIFF + i as i64 * (l + INNER_DIFF);
    let mut sd = Vec::new();
    for j in 0..=fingers {
        let x = if j == 0 { END_DIFF - CNT_ACT_TO_POLY - CNT_SIZE / 2 } else { gate_x0(j - 1) + l + CNT_ACT_TO_POLY + CNT_SIZE / 2 };
        for k in 0..count {
            let y0 = first + k * (CNT_SIZE + CNT_SPACE);
            shapes.push(Shape { layer: CONT, rect: Rect::new(x - CNT_SIZE / 2, y0, x + CNT_SIZE / 2, y0 + CNT_SIZE) });
        }
        let column = Rect::new(x - M1_WIDTH / 2, first - M1_ENDCAP, x + M1_WIDTH / 2, column_top);
        shapes.push(Shape { layer: METAL1, rect: column });
        sd.push(column);
    }

    // Gate head: its Metal1 pad clears the source/drain columns by M1.b in y alone, whatever L is.
    let pad_y0 = column_top + M1_SPACE;
    let contact_y0 = pad_y0 + (M1_PAD - CNT_SIZE) / 2;
    let head_y1 = contact_y0 + CNT_SIZE + CNT_POLY_ENC;
    let head_width = l.max(CNT_SIZE + 2 * CNT_POLY_ENC);
    let mut gates = Vec::new();
    let mut gate_pads = Vec::new();
    for i in 0..fingers {
        let x0 = gate_x0(i);
        // The gate head is centred on the 5 nm grid; for an odd multiple of 5 nm it sits 2.5 nm off the middle.
        let xc = x0 + l / 2 / GRID * GRID;
        shapes.push(Shape { layer: GATPOLY, rect: Rect::new(x0, -GAT_ENDCAP, x0 + l, head_y1) });
        if head_width > l {
            // The widened head starts Gat.d above the Activ.
            let hx0 = xc - head_width / 2;
            shapes.push(Shape { layer: GATPOLY, rect: Rect::new(hx0, w + GAT_TO_ACT, hx0 + head_width, head_y1) });
        }
        shapes.push(Shape { layer: CONT, rect: Rect::new(xc - CNT_SIZE / 2, contact_y0, xc + CNT_SIZE / 2, contact_y0 + CNT_SIZE) });
        let pad = Rect::new(xc - M1_PAD / 2, pad_y0, xc - M1_PAD / 2 + M1_PAD, pad_y0 + M1_PAD);
        shapes.push(Shape { layer: METAL1, rect: pad });
        gates.push(Rect::new(x0, 0, x0 + l, w));
        gate_pads.push(pad);
    }

    if model == Model::LvPmos {
        // pSD.c around the Activ, pSD.i around the gates.
        let implant = Rect::new(-PSD_ACT_ENC_NWELL, -PSD_GATE_ENC, width + PSD_ACT_ENC_NWELL, w + PSD_GATE_ENC);
        shapes.push(Shape { layer: PSD, rect: implant });
    }
    let outline = shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).expect("a strip has shapes");
    MosStrip { shapes, activ, sd, gates, gate_pads, outline }
}

const GRID: i64 = crate::device::GRID_NM;

impl MosStrip {
    /// The strip moved by (dx, dy).
    pub fn shifted(&self, dx: i64, dy: i64) -> MosStrip {
        let mv = |r: &Rect| r.shift(dx, dy);
        MosStrip {
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, rect: mv(&s.rect) }).collect(),
            activ: mv(&self.activ),
            sd: self.sd.iter().map(mv).collect(),
            gates: self.gates.iter().map(mv).collect(),
            gate_pads: self.gate_pads.iter().map(mv).collect(),
            outline: mv(&self.outline),
        }
    }
}
