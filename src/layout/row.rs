//! Routable strips: one diffusion strip of one or more devices in series or in parallel, with every outside
//! net brought to a Metal1 bar whose middle lies on a row of the routing grid.
//!
//! Above the Activ: the top gates' poly bar, contacted at its left end, then the bar of the drain-side net.
//! Below it: the bottom gates' poly bar (if any), contacted at its right end, then the bar of the source-side net.
//! Source/drain columns cross the poly bars in Metal1 only. A channel narrower than a contact's Activ gets a pad of
//! Activ at each contact, as the kit's own narrow devices are drawn.

use super::geom::{Rect, Shape};
use super::mos::{END_DIFF, END_DIFF_NARROW, INNER_DIFF, INNER_DIFF_NARROW, W_CONTACTED};
use super::router::PITCH;
use super::tech::*;
use crate::device::{Model, GRID_NM};

/// Which poly bar a gate joins.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

/// What a strip holds: gates left to right with their nets and sides, and the net of each diffusion between
/// them (one more than the gates). A diffusion net that no other strip shares may be `None`: it gets no contact.
#[derive(Debug, Clone)]
pub struct StripSpec {
    pub model: Model,
    pub w: i64,
    pub l: i64,
    pub gates: Vec<(String, Side)>,
    pub diffs: Vec<Option<String>>,
    /// Drawn mirrored, so that the top gate's pad is at the right end: a side-1 device whose gate is the
    /// other side's net then has its gate pad next to the middle.
    pub flip: bool,
}

/// A Metal1 bar that a via may reach at any of `sites` (grid x positions) on grid row `y`.
#[derive(Debug, Clone)]
pub struct Terminal {
    pub net: String,
    pub y: i64,
    pub sites: Vec<i64>,
}

#[derive(Debug, Clone)]
pub struct Strip {
    pub shapes: Vec<Shape>,
    pub terminals: Vec<Terminal>,
    pub outline: Rect,
    pub activ: Rect,
}

fn ceil_to(v: i64, step: i64) -> i64 {
    v.div_euclid(step) * step + if v.rem_euclid(step) == 0 { 0 } else { step }
}

fn floor_to(v: i64, step: i64) -> i64 {
    v.div_euclid(step) * step
}

/// A Metal1 bar over [x0, x1] on row y, widened to reach at least one grid site; returns the bar and its sites.
fn bar(x0: i64, x1: i64, y: i64) -> (Rect, Vec<i64>) {
    let half = M1_PAD / 2;
    let (mut a, mut b) = (x0 - half, x1 + half);
    let mut sites: Vec<i64> = (ceil_to(a + half, PITCH)..=floor_to(b - half, PITCH)).step_by(PITCH as usize).collect();
    if sites.is_empty() {
        let mid = (x0 + x1) / 2;
        let nearest = floor_to(mid + PITCH / 2, PITCH);
        a = a.min(nearest - half);
        b = b.max(nearest + half);
        sites.push(nearest);
    }
    (Rect::new(a, y - half, b, y - half + M1_PAD), sites)
}

/// Draws a strip with its Activ's lower-left corner at x = `x0` and its top poly bar on grid row `row_y`.
pub fn strip(spec: &StripSpec, x0: i64, row_y: i64) -> Result<Strip, String> {
    let (w, l, n) = (spec.w, spec.l, spec.gates.len());
    if n == 0 || spec.diffs.len() != n + 1 {
        return Err(format!("a strip of {n} gates needs {} diffusion nets, not {}", n + 1, spec.diffs.len()));
    }
    if w < ACT_WIDTH {
        return Err(format!("W {w} nm is under the Activ's least width of {ACT_WIDTH} nm"));
    }
    let narrow = w < W_CONTACTED;
    if narrow && (W_CONTACTED - w) % (2 * GRID_NM) != 0 {
        return Err(format!("a narrow channel of W {w} nm does not centre on its pads on the grid"));
    }
    let (end_diff, inner_diff) = if narrow { (END_DIFF_NARROW, INNER_DIFF_NARROW) } else { (END_DIFF, INNER_DIFF) };
    if row_y % PITCH != 0 {
        return Err(format!("row {row_y} nm is off the {PITCH} nm routing grid"));
    }
    let top: Vec<usize> = (0..n).filter(|&i| spec.gates[i].1 == Side::Top).collect();
    let bottom: Vec<usize> = (0..n).filter(|&i| spec.gates[i].1 == Side::Bottom).collect();
    if top.is_empty() || bottom.iter().any(|&b| top.iter().any(|&t| t > b)) {
        return Err("a strip needs its top gates left of its bottom gates".into());
    }
    let nets = |side: &[usize]| -> Vec<&String> {
        let mut v: Vec<&String> = side.iter().map(|&i| &spec.gates[i].0).collect();
        v.dedup();
        v
    };
    if nets(&top).len() != 1 || nets(&bottom).len() > 1 {
        return Err("the gates on one side of a strip share one net".into());
    }

    // Frame: Activ from y0 to y1, W or a pad's height; the top poly bar's middle is row_y, the drain bar one pitch
    // above it. The channel runs from c0 to c1 in the frame's middle.
    let poly_half = (CNT_SIZE + 2 * CNT_POLY_ENC) / 2;
    let frame = w.max(W_CONTACTED);
    // The top poly bar lies Gat.d above the Activ.
    let y1 = row_y - poly_half - GAT_TO_ACT;
    let y0 = y1 - frame;
    let (c0, c1) = (y0 + (frame - w) / 2, y0 + (frame + w) / 2);
    let width = 2 * end_diff + n as i64 * l + (n as i64 - 1) * inner_diff;
    let activ = Rect::new(x0, y0, x0 + width, y1);
    let mut shapes = vec![Shape { layer: ACTIV, rect: Rect::new(x0, c0, x0 + width, c1) }];
    let gate_x = |i: usize| x0 + end_diff + i as i64 * (l + inner_diff);

    // Bottom poly bar (if any), the source bar below it.
    let gb_y = floor_to(y0 - GAT_ENDCAP - GAT_SPACE - poly_half, PITCH);
    let s_y = if bottom.is_empty() { floor_to(y0 + CNT_ACT_ENC - M1_ENDCAP - M1_SPACE - M1_PAD / 2, PITCH) } else { gb_y - PITCH };

    // Source/drain columns: contacts, a Metal1 column, and a run to their bar.
    let count = ((frame - 2 * CNT_ACT_ENC + CNT_SPACE) / (CNT_SIZE + CNT_SPACE)).max(1);
    let span = count * (CNT_SIZE + CNT_SPACE) - CNT_SPACE;
    let first = y0 + ((frame - span) / 2) / 5 * 5;
    let to_gate = (inner_diff - CNT_SIZE) / 2;
    let mut columns: Vec<(String, i64)> = Vec::new();
    for j in 0..=n {
        let Some(net) = &spec.diffs[j] else { continue };
        let x = if j == 0 { x0 + end_diff - to_gate - CNT_SIZE / 2 } else { gate_x(j - 1) + l + to_gate + CNT_SIZE / 2 };
        if narrow {
            shapes.push(Shape { layer: ACTIV, rect: Rect::new(x - W_CONTACTED / 2, y0, x + W_CONTACTED / 2, y1) });
        }
        for k in 0..count {
            let cy = first + k * (CNT_SIZE + CNT_SPACE);
            shapes.push(Shape { layer: CONT, rect: Rect::new(x - CNT_SIZE / 2, cy, x + CNT_SIZE / 2, cy + CNT_SIZE) });
        }
        columns.push((net.clone(), x));
    }
    let mut outside: Vec<&String> = columns.iter().map(|(n, _)| n).collect();
    outside.sort();
    outside.dedup();
    if outside.len() > 2 {
        return Err(format!("a strip brings out at most two diffusion nets, not {}", outside.len()));
    }
    // The first column's net goes down to the source bar; the other one up to the drain bar.
    let down = columns.first().map(|(n, _)| n.clone());
    let d_y = row_y + PITCH;
    let mut terminals = Vec::new();
    for (net, bar_y) in [(down.clone(), s_y), (outside.iter().find(|n| Some((**n).clone()) != down).map(|n| (*n).clone()), d_y)] {
        let Some(net) = net else { continue };
        let xs: Vec<i64> = columns.iter().filter(|(c, _)| *c == net).map(|(_, x)| *x).collect();
        for &x in &xs {
            let (c0, c1) = (first - M1_ENDCAP, first + span + M1_ENDCAP);
            let run = if bar_y < y0 { Rect::new(x - M1_WIDTH / 2, bar_y, x + M1_WIDTH / 2, c1) } else { Rect::new(x - M1_WIDTH / 2, c0, x + M1_WIDTH / 2, bar_y) };
            shapes.push(Shape { layer: METAL1, rect: run });
        }
        let (b, sites) = bar(*xs.iter().min().unwrap(), *xs.iter().max().unwrap(), bar_y);
        shapes.push(Shape { layer: METAL1, rect: b });
        terminals.push(Terminal { net, y: bar_y, sites });
    }
    // Columns of a net that is neither brought out nor shared (an inner node): contacted diffusion only.

    // Gates.
    for (i, (_, side)) in spec.gates.iter().enumerate() {
        let x = gate_x(i);
        let finger = match side {
            Side::Top => Rect::new(x, c0 - GAT_ENDCAP, x + l, row_y + poly_half),
            Side::Bottom => Rect::new(x, gb_y - poly_half, x + l, c1 + GAT_ENDCAP),
        };
        shapes.push(Shape { layer: GATPOLY, rect: finger });
    }
    // Top bar and its contact: the pad clears the first column by M1.b and the contact clears the Activ by Cnt.e.
    let pad_x = floor_to(x0 - (M1_PAD / 2 + M1_SPACE + CNT_ACT_ENC), PITCH);
    let right = gate_x(*top.last().unwrap()) + l;
    shapes.push(Shape { layer: GATPOLY, rect: Rect::new(pad_x - poly_half, row_y - poly_half, right, row_y + poly_half) });
    shapes.push(Shape { layer: CONT, rect: Rect::centred(pad_x, row_y, CNT_SIZE, CNT_SIZE) });
    let (pad, sites) = bar(pad_x, pad_x, row_y);
    shapes.push(Shape { layer: METAL1, rect: pad });
    terminals.push(Terminal { net: spec.gates[top[0]].0.clone(), y: row_y, sites });
    if let Some(&first_bottom) = bottom.first() {
        let pad_x = ceil_to(x0 + width + M1_PAD / 2 + M1_SPACE + CNT_ACT_ENC, PITCH);
        let left = gate_x(first_bottom);
        shapes.push(Shape { layer: GATPOLY, rect: Rect::new(left, gb_y - poly_half, pad_x + poly_half, gb_y + poly_half) });
        shapes.push(Shape { layer: CONT, rect: Rect::centred(pad_x, gb_y, CNT_SIZE, CNT_SIZE) });
        let (pad, sites) = bar(pad_x, pad_x, gb_y);
        shapes.push(Shape { layer: METAL1, rect: pad });
        terminals.push(Terminal { net: spec.gates[first_bottom].0.clone(), y: gb_y, sites });
    }

    if spec.model == Model::LvPmos {
        // pSD.c around the Activ and pSD.i around the gates.
        shapes.push(Shape {
            layer: PSD,
            rect: Rect::new(activ.x0 - PSD_ACT_ENC_NWELL, activ.y0 - PSD_GATE_ENC, activ.x1 + PSD_ACT_ENC_NWELL, activ.y1 + PSD_GATE_ENC),
        });
    }
    let outline = shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).expect("shapes");
    Ok(Strip { shapes, terminals, outline, activ })
}

impl Strip {
    /// A PMOS strip in an NWell of its own within an NMOS row: an ntap tie on the grid row above the drain bar,
    /// joined to `bulk`, with NW.c around the Activ and NW.e around the tie. The outline covers the NWell, so
    /// that the row's gap keeps NW.d from the next strip.
    pub fn in_own_well(mut self, bulk: &str) -> Strip {
        let top_bar = self.terminals.iter().map(|t| t.y).max().expect("a strip has terminals");
        let tie_y = top_bar + PITCH;
        let half = RING_ACT_WIDTH / 2;
        let tie = Rect::new(self.activ.x0, tie_y - half, self.activ.x1, tie_y + half);
        self.shapes.push(Shape { layer: ACTIV, rect: tie });
        let pitch = CNT_SIZE + CNT_SPACE;
        let count = ((tie.width() - 2 * CNT_ACT_ENC + CNT_SPACE) / pitch).max(1);
        let start = tie.x0 + (tie.width() - (count * pitch - CNT_SPACE)) / 2 / 5 * 5;
        for k in 0..count {
            let cx = start + k * pitch;
            self.shapes.push(Shape { layer: CONT, rect: Rect::new(cx, tie_y - CNT_SIZE / 2, cx + CNT_SIZE, tie_y + CNT_SIZE / 2) });
        }
        let (bar, sites) = bar(tie.x0 + CNT_ACT_ENC, tie.x1 - CNT_ACT_ENC, tie_y);
        self.shapes.push(Shape { layer: METAL1, rect: bar });
        self.terminals.push(Terminal { net: bulk.to_string(), y: tie_y, sites });
        let well = Rect::new(
            (self.activ.x0 - NW_PACT_ENC).min(tie.x0 - NW_TIE_ENC),
            self.activ.y0 - NW_PACT_ENC,
            (self.activ.x1 + NW_PACT_ENC).max(tie.x1 + NW_TIE_ENC),
            tie.y1 + NW_TIE_ENC,
        );
        self.shapes.push(Shape { layer: NWELL, rect: well });
        self.outline = self.outline.union(&well).union(&bar);
        self
    }

    /// The strip mirrored about x = 0; terminals keep their rows and their sites mirror with it.
    pub fn mirrored(&self) -> Strip {
        Strip {
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, rect: s.rect.mirror_x(0) }).collect(),
            terminals: self
                .terminals
                .iter()
                .map(|t| Terminal { net: t.net.clone(), y: t.y, sites: t.sites.iter().map(|x| -x).rev().collect() })
                .collect(),
            outline: self.outline.mirror_x(0),
            activ: self.activ.mirror_x(0),
        }
    }

    /// The strip moved by `dx`, a whole number of pitches.
    pub fn shifted(&self, dx: i64) -> Strip {
        assert!(dx % PITCH == 0, "a strip moves by whole pitches, so that its pads stay on the grid");
        Strip {
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, rect: s.rect.shift(dx, 0) }).collect(),
            terminals: self.terminals.iter().map(|t| Terminal { net: t.net.clone(), y: t.y, sites: t.sites.iter().map(|x| x + dx).collect() }).collect(),
            outline: self.outline.shift(dx, 0),
            activ: self.activ.shift(dx, 0),
        }
    }

    /// The strip with each net renamed by `map`.
    pub fn renamed(mut self, map: impl Fn(&str) -> String) -> Strip {
        for t in &mut self.terminals {
            t.net = map(&t.net);
        }
        self
    }
}
