//! Tests of the SPICE, GDS and LEF writers on the pair cell: each view is written, read back with its own
//! reader (gds21, lef21) and checked against the device description and the layout.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsStruct};
use lef21::{LefGeometry, LefLibrary, LefMacro, LefShape};
use rust_decimal::prelude::ToPrimitive;
use rust_decimal::Decimal;

use renvik::comparator::{pair_design, port_roles, Direction, PairSize, Role, Usage, PAIR_DEFAULT, PAIR_PORTS};
use renvik::device::{Design, GRID_NM};
use renvik::layout::geom::{Layout, Rect};
use renvik::layout::pair::pair_layout;
use renvik::layout::tech::{Layer, ACTIV, GATPOLY, METAL1, METAL2, METAL3, PSD};
use renvik::write::{gds::write_gds, lef, spice::spice};

/// Datatype of every pin layer in SG13G2 (Metal1.pin 8/2, Metal2.pin 10/2, ...).
const PIN_DATATYPE: i16 = 2;

fn repo(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn read(relative: &str) -> String {
    let path = repo(relative);
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn design() -> Design {
    pair_design(PAIR_DEFAULT).unwrap()
}

fn layout_of(design: &Design) -> Layout {
    Layout {
        cells: vec![pair_layout(design.top()).at_origin()],
    }
}

/// A folder of its own under the system's temporary folder, removed when the test ends.
struct Scratch(PathBuf);

impl Scratch {
    fn new(test: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("renvik-views-{}-{test}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        Scratch(dir)
    }

    fn path(&self, file: &str) -> PathBuf {
        self.0.join(file)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

/// Writes the GDS of `layout` and reads it back.
fn gds_round_trip(layout: &Layout, test: &str) -> GdsLibrary {
    let scratch = Scratch::new(test);
    let path = scratch.path("pair.gds");
    write_gds(layout, &path).unwrap();
    GdsLibrary::open(&path).unwrap()
}

fn pair_gds(test: &str) -> GdsLibrary {
    gds_round_trip(&layout_of(&design()), test)
}

fn cell<'a>(lib: &'a GdsLibrary, name: &str) -> &'a GdsStruct {
    lib.structs
        .iter()
        .find(|s| s.name == name)
        .unwrap_or_else(|| panic!("no cell {name} in the GDS"))
}

/// Every boundary of the cell on (layer, datatype), each checked to be an axis-parallel rectangle.
fn rects_on(cell: &GdsStruct, layer: i16, datatype: i16) -> Vec<Rect> {
    cell.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == datatype => Some(b),
            _ => None,
        })
        .map(|b| {
            let xs: Vec<i64> = b.xy.iter().map(|p| i64::from(p.x)).collect();
            let ys: Vec<i64> = b.xy.iter().map(|p| i64::from(p.y)).collect();
            let r = Rect::new(
                *xs.iter().min().unwrap(),
                *ys.iter().min().unwrap(),
                *xs.iter().max().unwrap(),
                *ys.iter().max().unwrap(),
            );
            assert!(
                b.xy.len() == 5
                    && b.xy.iter().all(|p| [r.x0, r.x1].contains(&p.x.into())
                        && [r.y0, r.y1].contains(&p.y.into())),
                "boundary on {layer}/{datatype} is not a rectangle: {:?}",
                b.xy
            );
            r
        })
        .collect()
}

fn drawn(cell: &GdsStruct, layer: Layer) -> Vec<Rect> {
    rects_on(cell, layer.gds, layer.datatype)
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1
}

/// A gate crosses an Activ when it lies within it in x and passes both of its edges in y.
fn crosses(gate: &Rect, activ: &Rect) -> bool {
    activ.x0 <= gate.x0 && gate.x1 <= activ.x1 && gate.y0 < activ.y0 && activ.y1 < gate.y1
}

/// For each Activ rectangle, the GatPoly rectangles that cross it.
fn gates_by_activ(cell: &GdsStruct) -> Vec<(Rect, Vec<Rect>)> {
    let poly = drawn(cell, GATPOLY);
    drawn(cell, ACTIV)
        .into_iter()
        .map(|a| (a, poly.iter().filter(|g| crosses(g, &a)).copied().collect()))
        .collect()
}

/// Bounding box of the Activ rectangles that carry a gate: the main strip and the dummies.
fn device_activ(cell: &GdsStruct) -> Rect {
    gates_by_activ(cell)
        .into_iter()
        .filter(|(_, g)| !g.is_empty())
        .map(|(a, _)| a)
        .reduce(|a, b| a.union(&b))
        .unwrap()
}

/// The one rectangle of `rects` that lies wholly on one side of `inner` and spans all of it the other way.
fn side(rects: &[Rect], inner: &Rect, which: &str, layer: &str) -> Rect {
    let found: Vec<&Rect> = rects
        .iter()
        .filter(|r| match which {
            "bottom" => r.y1 <= inner.y0 && r.x0 <= inner.x0 && inner.x1 <= r.x1,
            "top" => inner.y1 <= r.y0 && r.x0 <= inner.x0 && inner.x1 <= r.x1,
            "left" => r.x1 <= inner.x0 && r.y0 <= inner.y0 && inner.y1 <= r.y1,
            "right" => inner.x1 <= r.x0 && r.y0 <= inner.y0 && inner.y1 <= r.y1,
            _ => unreachable!(),
        })
        .collect();
    assert_eq!(
        found.len(),
        1,
        "{layer}: {} rectangles form the {which} side of the ring: {found:?}",
        found.len()
    );
    *found[0]
}

/// A horizontal and a vertical side join with no gap: the horizontal one covers the whole width of the
/// vertical one, and they touch or overlap in y.
fn joined(horizontal: &Rect, vertical: &Rect) -> bool {
    horizontal.x0 <= vertical.x0
        && vertical.x1 <= horizontal.x1
        && vertical.y0 <= horizontal.y1
        && horizontal.y0 <= vertical.y1
}

fn layer_named(name: &str) -> Layer {
    [METAL1, METAL2, METAL3]
        .into_iter()
        .find(|m| m.name == name)
        .unwrap_or_else(|| panic!("{name} is no routing metal"))
}

/// A LEF length in um as whole nm; a fraction of a nm fails.
fn nm(um: Decimal) -> i64 {
    let nm = um * Decimal::ONE_THOUSAND;
    assert!(nm.fract().is_zero(), "{um} um is not a whole number of nm");
    nm.to_i64().unwrap()
}

fn roles(ports: &[String]) -> Vec<(String, Role)> {
    port_roles(ports).unwrap()
}

fn lef_text(layout: &Layout, ports: &[String]) -> String {
    lef::text(layout, &roles(ports)).unwrap()
}

/// The pair's LEF library as the writer makes it, before it becomes text.
fn pair_lef_library() -> LefLibrary {
    let d = design();
    lef::library(&layout_of(&d), &roles(&d.top().ports)).unwrap()
}

/// The pair's macro. It is taken from the writer's library, not read back from the text: lef21 cannot read the
/// text that it writes (see `lef_text_reads_back_as_written`).
fn pair_lef() -> LefMacro {
    let mut lib = pair_lef_library();
    assert_eq!(lib.macros.len(), 1);
    lib.macros.remove(0)
}

// SPICE.

#[test]
fn spice_of_pair_is_expected_text() {
    assert_eq!(spice(&design()), read("tests/cases/views/pair.spice"));
}

#[test]
fn committed_spice_view_is_current() {
    assert_eq!(
        read("views/pair/pair.spice"),
        read("tests/cases/views/pair.spice")
    );
}

// GDS.

#[test]
fn gds_has_pair_cell_in_nm_units() {
    let lib = pair_gds("cell");
    cell(&lib, "pair");
    assert_eq!((lib.units.0, lib.units.1), (1e-3, 1e-9));
}

#[test]
fn gds_has_four_fingers_on_one_strip_and_two_single_gate_dummies() {
    let lib = pair_gds("gates");
    let mut counts: Vec<usize> = gates_by_activ(cell(&lib, "pair"))
        .iter()
        .map(|(_, g)| g.len())
        .filter(|&n| n > 0)
        .collect();
    counts.sort_unstable();
    assert_eq!(counts, [1, 1, 4], "gates on each Activ that has any");
    assert_eq!(counts.iter().sum::<usize>(), 6);
}

#[test]
fn gds_gates_have_the_described_length_and_width() {
    let lib = pair_gds("gate-size");
    for (activ, gates) in gates_by_activ(cell(&lib, "pair"))
        .iter()
        .filter(|(_, g)| !g.is_empty())
    {
        assert_eq!(
            activ.height(),
            PAIR_DEFAULT.w_nm,
            "W of the strip at {activ:?}"
        );
        assert!(
            gates.iter().all(|g| g.width() == PAIR_DEFAULT.l_nm),
            "L of the gates {gates:?}"
        );
    }
}

#[test]
fn gds_ring_is_closed_on_activ_psd_and_metal1() {
    let lib = pair_gds("ring");
    let pair = cell(&lib, "pair");
    let devices = device_activ(pair);
    let ring_activ = gates_by_activ(pair)
        .into_iter()
        .filter(|(_, g)| g.is_empty())
        .count();
    assert_eq!(ring_activ, 4, "Activ rectangles outside the devices");
    for layer in [ACTIV, PSD, METAL1] {
        let rects = drawn(pair, layer);
        let [bottom, top, left, right] =
            ["bottom", "top", "left", "right"].map(|w| side(&rects, &devices, w, layer.name));
        for (h, v) in [(bottom, left), (bottom, right), (top, left), (top, right)] {
            assert!(
                joined(&h, &v),
                "{}: the ring has a gap between {h:?} and {v:?}",
                layer.name
            );
        }
    }
}

#[test]
fn gds_labels_every_port_inside_its_pin() {
    let lib = pair_gds("labels");
    let pair = cell(&lib, "pair");
    for port in PAIR_PORTS {
        let labels: Vec<_> = pair
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) if t.string == port && t.texttype == PIN_DATATYPE => {
                    Some(t)
                }
                _ => None,
            })
            .collect();
        assert!(
            !labels.is_empty(),
            "port {port} has no label on a pin layer"
        );
        for t in labels {
            let at = Rect::new(t.xy.x.into(), t.xy.y.into(), t.xy.x.into(), t.xy.y.into());
            assert!(
                rects_on(pair, t.layer, PIN_DATATYPE)
                    .iter()
                    .any(|pin| contains(pin, &at)),
                "label {port} at {at:?} lies in no pin on {}/{PIN_DATATYPE}",
                t.layer
            );
        }
    }
}

/// Every point of every element, in database units.
fn all_points(lib: &GdsLibrary) -> Vec<(i64, i64)> {
    let mut points = Vec::new();
    for s in &lib.structs {
        for e in &s.elems {
            let xy = match e {
                GdsElement::GdsBoundary(b) => b.xy.clone(),
                GdsElement::GdsPath(p) => p.xy.clone(),
                GdsElement::GdsStructRef(r) => vec![r.xy.clone()],
                GdsElement::GdsArrayRef(r) => r.xy.to_vec(),
                GdsElement::GdsTextElem(t) => vec![t.xy.clone()],
                GdsElement::GdsNode(n) => n.xy.clone(),
                GdsElement::GdsBox(b) => b.xy.to_vec(),
            };
            points.extend(xy.iter().map(|p| (i64::from(p.x), i64::from(p.y))));
        }
    }
    points
}

fn off_grid(lib: &GdsLibrary) -> Vec<(i64, i64)> {
    all_points(lib)
        .into_iter()
        .filter(|(x, y)| x % GRID_NM != 0 || y % GRID_NM != 0)
        .collect()
}

#[test]
fn gds_coordinates_are_on_5_nm_grid() {
    let lib = pair_gds("grid");
    assert!(!all_points(&lib).is_empty());
    assert_eq!(off_grid(&lib), []);
}

#[test]
fn gds_coordinates_are_on_5_nm_grid_for_odd_length() {
    let d = pair_design(PairSize {
        l_nm: 505,
        ..PAIR_DEFAULT
    })
    .unwrap();
    let lib = gds_round_trip(&layout_of(&d), "grid-odd-length");
    assert_eq!(off_grid(&lib), []);
}

#[test]
fn gds_writer_fails_in_missing_folder() {
    let scratch = Scratch::new("missing-folder");
    let path = scratch.path("absent").join("pair.gds");
    let error = write_gds(&layout_of(&design()), &path).unwrap_err();
    let place = format!("{}: ", path.display());
    assert!(error.starts_with(&place) && error.len() > place.len(), "{error}");
    assert!(!path.exists());
}

#[test]
fn gds_writer_fails_on_a_folder_of_the_same_name() {
    let scratch = Scratch::new("folder");
    let path = scratch.path("pair.gds");
    fs::create_dir_all(&path).unwrap();
    let error = write_gds(&layout_of(&design()), &path).unwrap_err();
    let place = format!("{}: ", path.display());
    assert!(error.starts_with(&place) && error.len() > place.len(), "{error}");
}

// LEF.

#[test]
fn lef_size_is_gds_bounding_box() {
    let lib = pair_gds("lef-size");
    let pair = cell(&lib, "pair");
    let mut layers = Vec::new();
    for e in &pair.elems {
        if let GdsElement::GdsBoundary(b) = e {
            layers.push((b.layer, b.datatype));
        }
    }
    let bbox = layers
        .iter()
        .flat_map(|&(l, d)| rects_on(pair, l, d))
        .reduce(|a, b| a.union(&b))
        .unwrap();
    assert_eq!(
        (bbox.x0, bbox.y0),
        (0, 0),
        "the layout starts at the origin"
    );
    let mac = pair_lef();
    assert_eq!(mac.name, "pair");
    let (w, h) = mac.size.expect("a SIZE");
    assert_eq!((nm(w), nm(h)), (bbox.x1, bbox.y1));
}

#[test]
fn lef_pins_lie_on_their_layout_metal_inside_drawn_gds_shapes() {
    let d = design();
    let layout = layout_of(&d);
    let lib = gds_round_trip(&layout, "lef-pins");
    let pair = cell(&lib, "pair");
    let mac = pair_lef();
    let names: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, PAIR_PORTS);
    let mut metal_of: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for pin in &layout.top().pins {
        metal_of
            .entry(pin.net.as_str())
            .or_default()
            .push(pin.layer.name);
    }
    for pin in &mac.pins {
        let mut rects = 0;
        for geometries in pin.ports.iter().flat_map(|p| &p.layers) {
            assert!(
                metal_of[pin.name.as_str()].contains(&geometries.layer_name.as_str()),
                "pin {} on {}",
                pin.name,
                geometries.layer_name
            );
            let shapes = drawn(pair, layer_named(&geometries.layer_name));
            for g in &geometries.geometries {
                let LefGeometry::Shape(LefShape::Rect(p0, p1)) = g else {
                    panic!("pin {} has a shape other than RECT", pin.name)
                };
                let r = Rect::new(nm(p0.x), nm(p0.y), nm(p1.x), nm(p1.y));
                assert!(
                    shapes.iter().any(|s| contains(s, &r)),
                    "pin {} at {r:?} lies in no drawn {}",
                    pin.name,
                    geometries.layer_name
                );
                rects += 1;
            }
        }
        assert!(rects > 0, "pin {} has no rectangle", pin.name);
    }
}

#[test]
fn lef_text_reads_back_as_written() {
    let lib = pair_lef_library();
    let scratch = Scratch::new("lef-read-back");
    let path = scratch.path("pair.lef");
    let d = design();
    let layout = Layout { cells: vec![pair_layout(d.top()).at_origin()] };
    fs::write(&path, renvik::write::lef::text(&layout, &roles(&d.top().ports)).unwrap()).unwrap();
    // lef21 reads only from files.
    let back = LefLibrary::open(&path).unwrap();
    assert_eq!(back, lib);
}

#[test]
fn lef_fails_for_port_without_pin() {
    let d = design();
    let mut ports = d.top().ports.clone();
    ports.push("vdd".into());
    let err = lef::library(&layout_of(&d), &roles(&ports)).unwrap_err();
    assert!(err.contains("port vdd"), "{err}");
}

#[test]
fn lef_pins_of_pair_have_their_direction_and_use() {
    let mac = pair_lef();
    let written: Vec<(&str, String, String)> = mac
        .pins
        .iter()
        .map(|p| (p.name.as_str(), p.direction.as_ref().unwrap().to_string(), p.use_.as_ref().unwrap().to_string()))
        .collect();
    let expected = [
        ("da", "OUTPUT", "ANALOG"),
        ("db", "OUTPUT", "ANALOG"),
        ("ga", "INPUT", "ANALOG"),
        ("gb", "INPUT", "ANALOG"),
        ("s", "INOUT", "ANALOG"),
        ("vss", "INOUT", "GROUND"),
    ];
    let expected: Vec<(&str, String, String)> = expected.iter().map(|(n, d, u)| (*n, d.to_string(), u.to_string())).collect();
    assert_eq!(written, expected);
}

#[test]
fn port_without_role_fails() {
    let err = port_roles(&["da".to_string(), "nokit_port".to_string()]).unwrap_err();
    assert!(err.contains("port nokit_port"), "{err}");
    assert_eq!(port_roles(&["vdd".to_string()]).unwrap()[0].1, Role { direction: Direction::Inout, usage: Usage::Power });
}

#[test]
fn committed_lef_view_is_current() {
    let d = design();
    assert_eq!(
        read("views/pair/pair.lef"),
        lef_text(&layout_of(&d), &d.top().ports)
    );
}
