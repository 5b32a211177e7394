//! The matched pair: fingers A B B A common-centroid on one strip, a dummy strip at each end, and a closed
//! ptap guard ring around all of it.
//!
//! Above the strip, Metal2 straps join the gates (ga, then gb); below it, Metal2 straps join the drain da, the
//! sources (s) and the drain db. Dummies have gate, source and drain on the ring (vss).

use super::geom::{LayoutCell, Pin, Rect, Shape};
use super::mos::{strip, MosStrip};
use super::ring::ptap_ring;
use super::route::via1;
use super::tech::*;
use crate::device::{Cell, Device};

/// Pitch between the centres of two straps on one metal: a strap and Mn.b. It is the routing grid's pitch, so
/// that the comparator's router can reach every strap.
const STRAP_PITCH: i64 = super::router::PITCH;

fn metal1(rect: Rect) -> Shape {
    Shape { layer: METAL1, rect }
}

/// A Metal2 strap of Mn.a from x0 to x1 on row y, reaching Mn.c1 beyond its end vias. It encloses a Via1 by
/// (Mn.a - V1.a) / 2 across it, over M2.c, and narrower than a via pad it couples less to the next strap.
fn strap(x0: i64, x1: i64, y: i64) -> Shape {
    let reach = VIA_SIZE / 2 + MN_ENDCAP;
    Shape { layer: METAL2, rect: Rect::new(x0 - reach, y - MN_WIDTH / 2, x1 + reach, y + MN_WIDTH / 2) }
}

/// A Via1 on a strap: its Metal1 pad and the cut; the strap is its Metal2.
fn strap_via(x: i64, y: i64) -> Vec<Shape> {
    via1(x, y).into_iter().filter(|s| s.layer != METAL2).collect()
}

/// Lays out a pair cell whose two devices are equal; the finger order is A B B A.
pub fn pair_layout(cell: &Cell) -> LayoutCell {
    let [a, b] = [&cell.devices[0], &cell.devices[1]];
    assert!(a.model == b.model && a.w_nm == b.w_nm && a.l_nm == b.l_nm && a.fingers == b.fingers);
    assert!(a.fingers % 2 == 0, "common-centroid needs an even finger count");
    let (w, l, n) = (a.w_nm, a.l_nm, a.fingers as usize * 2);
    // Finger k belongs to A when it is in the outer quarters of each group of four: A B B A A B B A ...
    let owner = |k: usize| -> &Device { if k.is_multiple_of(4) || k % 4 == 3 { a } else { b } };

    let main = strip(a.model, w, l, n);
    let dummy = strip(a.model, w, l, 1);
    let left = dummy.shifted(-(ACT_SPACE + dummy.activ.width()), 0);
    let right = dummy.shifted(main.activ.width() + ACT_SPACE, 0);

    let mut out = LayoutCell::new(&cell.name);
    for s in [&main, &left, &right] {
        out.add_all(s.shapes.iter().cloned());
    }

    // Diffusion j lies between fingers j-1 and j: sources where the fingers either side of it are A|B or B|A.
    let diff_net = |j: usize| -> &str {
        let f = if j < n { j } else { n - 1 };
        let d = owner(f);
        if j == 0 || j == n || owner(j - 1).name == owner(j).name { &d.drain } else { &d.source }
    };

    // Gates: ga strap through the A pads, gb strap above it reached by a Metal1 riser from each B pad.
    let pad_y = main.gate_pads[0].centre().1;
    let ga_y = pad_y;
    let gb_y = pad_y + STRAP_PITCH;
    let gx = |k: usize| main.gate_pads[k].centre().0;
    let (gx0, gx1) = (gx(0), gx(n - 1));
    for k in 0..n {
        let x = gx(k);
        if owner(k).name == a.name {
            out.add_all(strap_via(x, ga_y));
        } else {
            out.add(METAL1, Rect::new(x - M1_PAD / 2, main.gate_pads[k].y0, x - M1_PAD / 2 + M1_PAD, gb_y + M1_PAD / 2));
            out.add_all(strap_via(x, gb_y));
        }
    }
    let ga = strap(gx0, gx1, ga_y);
    let gb = strap(gx0, gx1, gb_y);

    // Sources and drains: one row of Metal2 straps below the strip for each net.
    let sx = |j: usize| main.sd[j].centre().0;
    // The first strap sits a whole number of pitches below the gate straps, below the poly's end caps.
    let s_y = ga_y - STRAP_PITCH * ((ga_y + GAT_ENDCAP + STRAP_WIDTH / 2 + 100 + STRAP_PITCH - 1) / STRAP_PITCH);
    // The common source lies between the drains, so that the two drain straps are not neighbours.
    let rows = [(&a.drain, s_y), (&a.source, s_y - STRAP_PITCH), (&b.drain, s_y - 2 * STRAP_PITCH)];
    let mut straps = Vec::new();
    for (net, y) in rows {
        for j in (0..=n).filter(|&j| diff_net(j) == net.as_str()) {
            out.add(METAL1, Rect::new(main.sd[j].x0, y, main.sd[j].x1, main.sd[j].y1));
            out.add_all(strap_via(sx(j), y));
        }
        // Straps of every row span all source/drain columns, so that da and db see equal Metal2.
        straps.push((net.clone(), strap(sx(0), sx(n), y)));
    }
    let bottom = s_y - 2 * STRAP_PITCH - STRAP_WIDTH / 2;

    // The ring, clear of everything inside it, with the middle of its bottom side a whole number of pitches below
    // the straps, so that a via can reach it from the routing grid.
    let mut inner = out.bbox().expect("shapes").union(&Rect::new(gx0, bottom, gx1, gb_y + STRAP_WIDTH / 2)).grow(RING_CLEARANCE);
    let ring_mid = inner.y0 - RING_ACT_WIDTH / 2;
    inner.y0 -= (ring_mid - s_y).rem_euclid(STRAP_PITCH);
    let ring = ptap_ring(inner);
    let [ring_bottom, ring_top, _, _] = ring.metal;

    // Dummies: each source/drain column down to the ring, each gate pad up to it.
    for d in [&left, &right] {
        for col in &d.sd {
            out.add_all([metal1(Rect::new(col.x0, ring_bottom.y1 - 5, col.x1, col.y1))]);
        }
        let pad = d.gate_pads[0];
        out.add_all([metal1(Rect::new(pad.x0, pad.y0, pad.x1, ring_top.y0 + 5))]);
    }
    out.add_all(ring.shapes.iter().cloned());

    for (net, strap) in straps.into_iter().chain([(a.gate.clone(), ga), (b.gate.clone(), gb)]) {
        out.add(strap.layer, strap.rect);
        out.pins.push(Pin { net, layer: METAL2, rect: strap.rect });
    }
    let vss = &a.bulk;
    out.pins.push(Pin { net: vss.clone(), layer: METAL1, rect: ring_bottom });
    out
}

/// Strips of a pair layout, for tests: the main strip and the two dummies.
pub fn strips(cell: &Cell) -> [MosStrip; 2] {
    let a = &cell.devices[0];
    [strip(a.model, a.w_nm, a.l_nm, a.fingers as usize * 2), strip(a.model, a.w_nm, a.l_nm, 1)]
}
