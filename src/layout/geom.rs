//! Rectangles, labels and cells of a layout, in nm.

use super::tech::Layer;
use crate::device::GRID_NM;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from any two corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    /// The centre, snapped down to the 5 nm grid so that whatever is placed on it is on the grid too.
    pub fn centre(&self) -> (i64, i64) {
        let snap = |v: i64| v.div_euclid(2 * GRID_NM) * GRID_NM;
        (snap(self.x0 + self.x1), snap(self.y0 + self.y1))
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The mirror image about the vertical line x = axis.
    pub fn mirror_x(&self, axis: i64) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    /// The mirror image about the horizontal line y = axis.
    pub fn mirror_y(&self, axis: i64) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port: its label sits at the centre of `rect`, which is drawn on `layer` and on its pin layer.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A placed instance of another layout cell, with its origin at (x, y), mirrored about x = 0 or turned upside
/// down (mirrored about y = 0) first if asked.
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub mirror_x: bool,
    pub mirror_y: bool,
}

impl Placement {
    /// A rectangle of the placed cell, in the frame of the cell that places it.
    pub fn place(&self, r: &Rect) -> Rect {
        let r = if self.mirror_x { r.mirror_x(0) } else { *r };
        let r = if self.mirror_y { r.mirror_y(0) } else { r };
        r.shift(self.x, self.y)
    }
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct LayoutCell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub placements: Vec<Placement>,
}

impl LayoutCell {
    pub fn new(name: &str) -> LayoutCell {
        LayoutCell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_all(&mut self, shapes: impl IntoIterator<Item = Shape>) {
        self.shapes.extend(shapes);
    }

    /// Bounding box of the cell's own shapes (placements are not followed).
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
}

/// A whole layout: leaf cells first, the top cell last.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Layout {
    pub cells: Vec<LayoutCell>,
}

impl Layout {
    pub fn top(&self) -> &LayoutCell {
        self.cells.last().expect("a layout has at least one cell")
    }

    pub fn cell(&self, name: &str) -> Option<&LayoutCell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// Every shape of a cell with its placements followed, in the cell's frame.
    pub fn flat_shapes(&self, cell: &LayoutCell) -> Vec<Shape> {
        let mut out = cell.shapes.clone();
        for p in &cell.placements {
            if let Some(sub) = self.cell(&p.cell) {
                for s in self.flat_shapes(sub) {
                    out.push(Shape { layer: s.layer, rect: p.place(&s.rect) });
                }
                for pin in &sub.pins {
                    out.push(Shape { layer: pin.layer, rect: p.place(&pin.rect) });
                }
            }
        }
        out
    }

    /// Bounding box of a cell with its placements followed.
    pub fn flat_bbox(&self, cell: &LayoutCell) -> Option<Rect> {
        let own = cell.bbox();
        cell.placements.iter().fold(own, |acc, p| {
            let sub = self.cell(&p.cell).and_then(|c| self.flat_bbox(c)).map(|r| p.place(&r));
            match (acc, sub) {
                (Some(a), Some(b)) => Some(a.union(&b)),
                (a, b) => a.or(b),
            }
        })
    }
}

impl LayoutCell {
    /// The cell moved so that the lower-left corner of its bounding box is the origin.
    pub fn at_origin(mut self) -> LayoutCell {
        let Some(b) = self.bbox() else { return self };
        for s in &mut self.shapes {
            s.rect = s.rect.shift(-b.x0, -b.y0);
        }
        for p in &mut self.pins {
            p.rect = p.rect.shift(-b.x0, -b.y0);
        }
        for p in &mut self.placements {
            p.x -= b.x0;
            p.y -= b.y0;
        }
        self
    }
}
