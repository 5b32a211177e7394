//! The LEF view, written with lef21: the top cell's size, each port on its own metal with its direction and use,
//! the other metal as OBS.

use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint,
    LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::comparator::{Direction, Role, Usage};
use crate::layout::geom::{Layout, Rect};
use crate::layout::tech::{METAL1, METAL2, METAL3};

fn dec(nm: i64) -> Decimal {
    Decimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn on_layer(name: &str, rects: Vec<&Rect>) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.to_string(), geometries: rects.into_iter().map(rect).collect(), ..Default::default() }
}

fn direction(d: Direction) -> LefPinDirection {
    match d {
        Direction::Input => LefPinDirection::Input,
        Direction::Output => LefPinDirection::Output { tristate: false },
        Direction::Inout => LefPinDirection::Inout,
    }
}

fn usage(u: Usage) -> LefPinUse {
    match u {
        Usage::Signal => LefPinUse::Signal,
        Usage::Analog => LefPinUse::Analog,
        Usage::Clock => LefPinUse::Clock,
        Usage::Power => LefPinUse::Power,
        Usage::Ground => LefPinUse::Ground,
    }
}

/// The abstract of the top cell, whose bounding box must start at the origin. Metal of subcells is flattened
/// into the obstructions.
pub fn library(layout: &Layout, ports: &[(String, Role)]) -> Result<LefLibrary, String> {
    let top = layout.top();
    let bbox = layout.flat_bbox(top).ok_or("the top cell is empty")?;
    if (bbox.x0, bbox.y0) != (0, 0) {
        return Err(format!("cell {}: its bounding box starts at ({}, {}), not at the origin", top.name, bbox.x0, bbox.y0));
    }
    let mut mac = LefMacro::new(top.name.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(dec(0), dec(0)));
    mac.size = Some((dec(bbox.x1), dec(bbox.y1)));
    for (port, role) in ports {
        let pins: Vec<_> = top.pins.iter().filter(|p| &p.net == port).collect();
        if pins.is_empty() {
            return Err(format!("cell {}: port {port} has no pin in the layout", top.name));
        }
        let mut lef_port = LefPort::default();
        for metal in [METAL1, METAL2, METAL3] {
            let rects: Vec<_> = pins.iter().filter(|p| p.layer == metal).map(|p| &p.rect).collect();
            if !rects.is_empty() {
                lef_port.layers.push(on_layer(metal.name, rects));
            }
        }
        mac.pins.push(LefPin {
            name: port.clone(),
            ports: vec![lef_port],
            direction: Some(direction(role.direction)),
            use_: Some(usage(role.usage)),
            ..Default::default()
        });
    }
    for metal in [METAL1, METAL2, METAL3] {
        let pinned: Vec<&Rect> = top.pins.iter().filter(|p| p.layer == metal).map(|p| &p.rect).collect();
        let flat = layout.flat_shapes(top);
        let rects: Vec<&Rect> = flat.iter().filter(|s| s.layer == metal && !pinned.contains(&&s.rect)).map(|s| &s.rect).collect();
        if !rects.is_empty() {
            mac.obs.push(on_layer(metal.name, rects));
        }
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.macros.push(mac);
    Ok(lib)
}

/// The LEF text. lef21 3.0.0-pre.2 writes `MACRO name ;`, which LEF 5.8 and lef21's own reader refuse, so the
/// semicolon is taken off that line.
pub fn text(layout: &Layout, ports: &[(String, Role)]) -> Result<String, String> {
    let written = library(layout, ports)?.to_string().map_err(|e| e.to_string())?;
    Ok(written.lines().map(|line| fix_macro_line(line) + "\n").collect())
}

fn fix_macro_line(line: &str) -> String {
    match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(';')) {
        Some(name) => format!("MACRO {}", name.trim()),
        None => line.to_string(),
    }
}
