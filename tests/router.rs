//! Tests of the grid router on small made-up cases: mirror images, a net of the middle, a bar reached twice, a
//! pin's pad and a quiet region.

use renvik::layout::geom::{Rect, Shape};
use renvik::layout::router::{route, Candidate, Level, Net, Symmetry, PITCH};
use renvik::layout::tech::{METAL2, METAL3, VIA1, VIA2};

fn area() -> Rect {
    Rect::new(-12 * PITCH, -12 * PITCH, 12 * PITCH, 12 * PITCH)
}

/// A bar of Metal1 reachable by a Via1 at grid columns x0..=x1 (in pitches) on row y.
fn bar(x0: i64, x1: i64, y: i64) -> Vec<Candidate> {
    (x0..=x1).map(|i| Candidate { level: Level::M2, x: i * PITCH, y: y * PITCH, via1: true }).collect()
}

fn net(name: &str, terminals: Vec<Vec<Candidate>>, symmetry: Symmetry) -> Net {
    Net { name: name.into(), terminals, alternatives: vec![], symmetry, sensitive: false, quiet: vec![] }
}

fn shapes_of<'a>(shapes: &'a [(String, Shape)], name: &str) -> Vec<&'a Shape> {
    shapes.iter().filter(|(n, _)| n == name).map(|(_, s)| s).collect()
}

fn mirrored(s: &Shape) -> Shape {
    Shape { layer: s.layer, rect: s.rect.mirror_x(0) }
}

#[test]
fn a_net_of_the_middle_is_its_own_mirror_image() {
    let clock = net("clk", vec![bar(-6, -5, 4), bar(5, 6, 4), bar(-1, 1, -3)], Symmetry::SelfMirror);
    let routed = route(area(), &[], &[clock]).unwrap();
    assert!(routed.failed.is_empty(), "{:?}", routed.failed);
    let drawn = shapes_of(&routed.shapes, "clk");
    let missing: Vec<&&Shape> = drawn.iter().filter(|s| !drawn.contains(&&mirrored(s))).collect();
    assert!(missing.is_empty(), "shapes without a mirror image: {missing:?}");
}

#[test]
fn a_mirror_pair_is_drawn_as_mirror_images_in_both_orders() {
    for (first, second) in [("x1", "x2"), ("x2", "x1")] {
        let left = |name: &str| net(name, vec![bar(-8, -7, 3), bar(-4, -3, -2)], Symmetry::Mirror { partner: if name == "x1" { "x2" } else { "x1" }.into() });
        let right = |name: &str| net(name, vec![bar(7, 8, 3), bar(3, 4, -2)], Symmetry::Mirror { partner: if name == "x1" { "x2" } else { "x1" }.into() });
        let (a, b) = if first == "x1" { (left(first), right(second)) } else { (right(first), left(second)) };
        let routed = route(area(), &[], &[a, b]).unwrap();
        assert!(routed.failed.is_empty(), "{:?}", routed.failed);
        let mut one: Vec<Shape> = shapes_of(&routed.shapes, first).into_iter().map(mirrored).collect();
        let mut two: Vec<Shape> = shapes_of(&routed.shapes, second).into_iter().cloned().collect();
        let key = |s: &Shape| (s.layer.gds, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1);
        one.sort_by_key(key);
        two.sort_by_key(key);
        assert_eq!(one, two, "{first} routed first");
    }
}

#[test]
fn a_bar_reached_at_two_sites_takes_a_via_at_each() {
    // The long bar is one terminal; the two short ones lie beyond its ends, so that the nearest way to each is
    // to the bar's own end.
    let n = net("b1", vec![bar(-6, 6, 0), bar(-9, -9, 5), bar(9, 9, 5)], Symmetry::None);
    let routed = route(area(), &[], &[n]).unwrap();
    assert!(routed.failed.is_empty(), "{:?}", routed.failed);
    let vias: Vec<Rect> = shapes_of(&routed.shapes, "b1").into_iter().filter(|s| s.layer == VIA1).map(|s| s.rect).collect();
    let on_bar = vias.iter().filter(|r| r.centre().1 == 0).count();
    assert_eq!(on_bar, 2, "vias on the long bar: {vias:?}");
}

#[test]
fn a_pin_pad_on_metal2_takes_no_via2() {
    let pin = (-10..=10).map(|j| Candidate { level: Level::M2, x: -10 * PITCH, y: j * PITCH, via1: false }).collect();
    let mut n = net("inn", vec![bar(4, 5, 8), pin], Symmetry::None);
    n.alternatives = vec![1];
    let routed = route(area(), &[], &[n]).unwrap();
    assert!(routed.failed.is_empty(), "{:?}", routed.failed);
    let chosen = routed.chosen["inn"][1];
    let at_pin = shapes_of(&routed.shapes, "inn").into_iter().filter(|s| s.layer == VIA2 && s.rect.centre() == (chosen.x, chosen.y)).count();
    assert_eq!(at_pin, 0);
    let pad = shapes_of(&routed.shapes, "inn").into_iter().any(|s| s.layer == METAL2 && s.rect.centre() == (chosen.x, chosen.y));
    assert!(pad);
}

#[test]
fn a_quiet_region_is_crossed_only_when_no_way_round_is_cheaper() {
    let terminals = vec![bar(-8, -8, 0), bar(8, 8, 0)];
    let plain = route(area(), &[], &[net("trim0", terminals.clone(), Symmetry::None)]).unwrap();
    let mut quiet = net("trim0", terminals, Symmetry::None);
    quiet.quiet = vec![(Level::M2, Rect::new(-4 * PITCH, -2 * PITCH, 4 * PITCH, 2 * PITCH)), (Level::M3, Rect::new(-4 * PITCH, -2 * PITCH, 4 * PITCH, 2 * PITCH))];
    let hushed = route(area(), &[], &[quiet]).unwrap();
    let inside = |shapes: &[(String, Shape)]| {
        shapes.iter().filter(|(_, s)| s.layer == METAL2 || s.layer == METAL3).any(|(_, s)| s.rect.y0 < 2 * PITCH && s.rect.y1 > -2 * PITCH && s.rect.x0 < 4 * PITCH && s.rect.x1 > -4 * PITCH)
    };
    assert!(inside(&plain.shapes), "the straight way crosses the region");
    assert!(!inside(&hushed.shapes), "the quiet net goes round it");
}
