//! The GDS view, written with gds21: 1 nm database unit; port labels as text on each metal's pin layer.

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStrans, GdsStructRef, GdsTextElem, GdsUnits};

use crate::layout::geom::{Layout, Rect};
use crate::layout::tech::pin_layer;

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

/// The layout as a gds21 library.
pub fn library(layout: &Layout) -> GdsLibrary {
    let mut lib = GdsLibrary::new("renvik");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for cell in &layout.cells {
        let mut s = GdsStruct::new(cell.name.clone());
        for shape in &cell.shapes {
            s.elems.push(boundary(shape.layer.gds, shape.layer.datatype, &shape.rect));
        }
        for pin in &cell.pins {
            let pl = pin_layer(pin.layer);
            s.elems.push(boundary(pl.gds, pl.datatype, &pin.rect));
            let (x, y) = pin.rect.centre();
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer: pl.gds,
                texttype: pl.datatype,
                xy: GdsPoint::new(x as i32, y as i32),
                ..Default::default()
            }));
        }
        for p in &cell.placements {
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: p.cell.clone(),
                xy: GdsPoint::new(p.x as i32, p.y as i32),
                // GDS reflects about the x axis (upside down); a mirror about the y axis is that turned by 180
                // degrees, and both together are a turn alone.
                strans: match (p.mirror_x, p.mirror_y) {
                    (false, false) => None,
                    (true, false) => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
                    (false, true) => Some(GdsStrans { reflected: true, ..Default::default() }),
                    (true, true) => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
                },
                ..Default::default()
            }));
        }
        lib.structs.push(s);
    }
    lib
}

pub fn write_gds(layout: &Layout, path: &Path) -> Result<(), String> {
    library(layout).save(path).map_err(|e| format!("{}: {e}", path.display()))
}
