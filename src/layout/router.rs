//! A grid router for Metal2 (horizontal) and Metal3 (vertical), one net at a time, by least cost from each
//! terminal to the net's tree.
//!
//! The grid's pitch holds a via pad and Mn.b beside a pad or a wire, so that any two nodes of different nets are
//! clear of each other. A terminal is a set of candidate nodes, of which one is used. A Via1 pin takes no Via2
//! on its own node, so that its Metal2 always leaves sideways and meets Mn.d.
//!
//! Symmetry: matched nets are routed as mirror images about x = 0, so that they see the same wiring and the
//! same neighbours. The first of a pair keeps to nodes whose mirror image the second can take; the second
//! takes that image and mends it only where it must. A net of the middle is drawn with its own mirror image.

use std::cmp::Reverse;
use std::collections::{BTreeMap, BinaryHeap, HashMap, HashSet};

use super::geom::{Rect, Shape};
use super::route::{via1, via2};
use super::tech::*;

/// Pitch of the routing grid, in nm: a via pad (290 nm) and Mn.b (210 nm).
pub const PITCH: i64 = 500;
/// Width of a routed wire: Mn.a.
pub const WIRE: i64 = MN_WIDTH;
/// Cost of one step along a track, and of one Via2.
const STEP_COST: u32 = 10;
const VIA_COST: u32 = 30;
/// Extra cost of a node on the axis for the first net of a pair whose nets must cross it, and of a node
/// whose mirror image the other net of the pair, or a net of the middle itself, could not take.
const AXIS_COST: u32 = 200;
const ASYMMETRY_COST: u32 = 100;
/// Extra cost of a node on a track beside a sensitive net's wiring, for any other net.
const BESIDE_SENSITIVE_COST: u32 = 25;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Level {
    M2,
    M3,
}

impl Level {
    pub fn layer(self) -> Layer {
        match self {
            Level::M2 => METAL2,
            Level::M3 => METAL3,
        }
    }
}

/// A node where a terminal may be reached. `via1` asks for a Via1 from the Metal1 below.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Candidate {
    pub level: Level,
    pub x: i64,
    pub y: i64,
    pub via1: bool,
}

/// How a net's wiring mirrors about x = 0.
#[derive(Debug, Clone, PartialEq)]
pub enum Symmetry {
    None,
    /// The mirror image of `partner`, which is routed next to it.
    Mirror { partner: String },
    /// Its own mirror image.
    SelfMirror,
}

#[derive(Debug, Clone)]
pub struct Net {
    pub name: String,
    pub terminals: Vec<Vec<Candidate>>,
    pub symmetry: Symmetry,
    /// A node whose capacitance matters (a latch or branch node): other nets keep off the tracks beside it.
    pub sensitive: bool,
}

/// Metal already drawn: no other net's wire may come near it.
#[derive(Debug, Clone)]
pub struct Obstacle {
    pub level: Level,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Default)]
pub struct Routed {
    /// Drawn shapes with their nets.
    pub shapes: Vec<(String, Shape)>,
    /// The candidate used for each terminal of each net, in the order given.
    pub chosen: BTreeMap<String, Vec<Candidate>>,
    /// Nets that could not be routed whole, with the reason; their wiring so far is drawn.
    pub failed: Vec<String>,
}

type Node = (Level, i64, i64);
type Edge = (Node, Node);

fn mirrored(n: &Node) -> Node {
    (n.0, -n.1, n.2)
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Owner {
    Free,
    Net(usize),
    Blocked,
}

struct Grid {
    i0: i64,
    i1: i64,
    j0: i64,
    j1: i64,
    owner: HashMap<Node, Owner>,
    /// The owners that drawn metal gives, before any terminal is claimed: what a freed node returns to.
    drawn: HashMap<Node, Owner>,
}

impl Grid {
    fn inside(&self, n: &Node) -> bool {
        (self.i0..=self.i1).contains(&n.1) && (self.j0..=self.j1).contains(&n.2)
    }

    fn get(&self, n: &Node) -> Owner {
        *self.owner.get(n).unwrap_or(&Owner::Free)
    }

    fn claim(&mut self, n: Node, net: Option<usize>) {
        let next = match (self.get(&n), net) {
            (Owner::Blocked, _) | (_, None) => Owner::Blocked,
            (Owner::Free, Some(k)) => Owner::Net(k),
            (Owner::Net(m), Some(k)) if m == k => Owner::Net(k),
            _ => Owner::Blocked,
        };
        self.owner.insert(n, next);
    }

    fn usable(&self, n: &Node, net: usize) -> bool {
        self.inside(n) && (matches!(self.get(n), Owner::Free) || matches!(self.get(n), Owner::Net(k) if k == net))
    }
}

fn node_of(c: &Candidate) -> Node {
    (c.level, c.x / PITCH, c.y / PITCH)
}

/// What symmetry asks of one net's search.
enum Plan {
    Free,
    /// Keep to nodes whose mirror image the partner (an index) can take; `cross` lets the net use the axis.
    Lead { partner: usize, cross: bool },
    /// Start from this wiring (the partner's, mirrored) and mend it.
    Follow(Vec<Edge>),
    /// Keep to nodes whose mirror image this net can take; draw each path with its mirror image.
    SelfMirror,
}

/// Routes the nets in the order given, inside `area`. Nets that cannot be finished are listed in `failed`.
pub fn route(area: Rect, obstacles: &[Obstacle], nets: &[Net]) -> Result<Routed, String> {
    let mut grid = Grid {
        i0: area.x0.div_euclid(PITCH) + 1,
        i1: area.x1.div_euclid(PITCH) - 1,
        j0: area.y0.div_euclid(PITCH) + 1,
        j1: area.y1.div_euclid(PITCH) - 1,
        owner: HashMap::new(),
        drawn: HashMap::new(),
    };
    let index: HashMap<&str, usize> = nets.iter().enumerate().map(|(k, n)| (n.name.as_str(), k)).collect();
    // A node is near a shape when its pad, grown by Mn.b, meets the shape.
    let reach = STRAP_WIDTH / 2 + MN_SPACE;
    // Drawn metal of a sensitive net (a pair's strap) is kept clear like its wiring.
    let mut sensitive: HashSet<Node> = HashSet::new();
    for ob in obstacles {
        let owner = ob.net.as_deref().and_then(|n| index.get(n).copied());
        if ob.net.is_some() && owner.is_none() {
            return Err(format!("an obstacle names net {:?}, which is not routed", ob.net));
        }
        for i in (ob.rect.x0 - reach).div_euclid(PITCH)..=(ob.rect.x1 + reach).div_euclid(PITCH) + 1 {
            for j in (ob.rect.y0 - reach).div_euclid(PITCH)..=(ob.rect.y1 + reach).div_euclid(PITCH) + 1 {
                if Rect::centred(i * PITCH, j * PITCH, 2 * reach, 2 * reach).overlaps(&ob.rect) {
                    grid.claim((ob.level, i, j), owner);
                    if owner.is_some_and(|k| nets[k].sensitive) {
                        sensitive.insert((ob.level, i, j));
                    }
                }
            }
        }
    }
    grid.drawn = grid.owner.clone();
    for (k, net) in nets.iter().enumerate() {
        for c in net.terminals.iter().flatten() {
            if c.x % PITCH != 0 || c.y % PITCH != 0 {
                return Err(format!("net {}: a terminal's node ({}, {}) is off the grid", net.name, c.x, c.y));
            }
            grid.claim(node_of(c), Some(k));
        }
    }

    let mut out = Routed::default();
    let mut wiring: HashMap<String, Vec<Edge>> = HashMap::new();
    for (k, net) in nets.iter().enumerate() {
        let plan = match &net.symmetry {
            Symmetry::None => Plan::Free,
            Symmetry::SelfMirror => Plan::SelfMirror,
            Symmetry::Mirror { partner } => match wiring.get(partner) {
                Some(edges) => Plan::Follow(edges.iter().map(|(a, b)| (mirrored(a), mirrored(b))).collect()),
                None => match index.get(partner.as_str()) {
                    Some(&p) => {
                        let cross = net.terminals.iter().flatten().any(|c| c.x > 0) && net.terminals.iter().flatten().any(|c| c.x < 0)
                            && !net.terminals.iter().any(|t| t.iter().any(|c| c.x < 0) && t.iter().any(|c| c.x > 0));
                        Plan::Lead { partner: p, cross }
                    }
                    None => Plan::Free,
                },
            },
        };
        match route_net(&mut grid, k, net, &plan, &sensitive, &mut out) {
            Ok((chosen, edges)) => {
                if net.sensitive {
                    sensitive.extend(edges.iter().flat_map(|(a, b)| [*a, *b]));
                }
                out.chosen.insert(net.name.clone(), chosen);
                wiring.insert(net.name.clone(), edges);
            }
            Err(e) => out.failed.push(e),
        }
    }
    Ok(out)
}

/// Routes one net; returns the candidates used and its wiring.
fn route_net(
    grid: &mut Grid,
    k: usize,
    net: &Net,
    plan: &Plan,
    sensitive: &HashSet<Node>,
    out: &mut Routed,
) -> Result<(Vec<Candidate>, Vec<Edge>), String> {
    let no_via2: HashSet<(i64, i64)> =
        net.terminals.iter().flatten().filter(|c| c.via1 || c.level == Level::M3).map(|c| (c.x / PITCH, c.y / PITCH)).collect();
    let own: HashSet<Node> = net.terminals.iter().flatten().map(node_of).collect();
    let usable = |grid: &Grid, c: &Candidate| grid.usable(&node_of(c), k);
    let mut tree: HashSet<Node> = HashSet::new();
    let mut edges: Vec<Edge> = Vec::new();
    let mut chosen: Vec<Option<Candidate>> = vec![None; net.terminals.len()];
    // Pieces still to be joined: each terminal's free candidates, and for a follower the pieces of its image.
    let mut pieces: Vec<(Option<usize>, Vec<Node>)> = Vec::new();
    if let Plan::Follow(image) = plan {
        let mut kept: Vec<Edge> = image
            .iter()
            .filter(|(a, b)| grid.usable(a, k) && grid.usable(b, k) && (a.0 == b.0 || !no_via2.contains(&(a.1, a.2))))
            .copied()
            .collect();
        // A via whose wire on one side was lost would leave a pad under Mn.d: drop it, and repeat.
        loop {
            let wired: HashSet<Node> = kept.iter().filter(|(a, b)| a.0 == b.0).flat_map(|(a, b)| [*a, *b]).collect();
            let before = kept.len();
            kept.retain(|(a, b)| a.0 == b.0 || [a, b].iter().all(|n| wired.contains(n) || own.contains(n)));
            if kept.len() == before {
                break;
            }
        }
        for component in components(&kept) {
            pieces.push((None, component));
        }
        edges.extend(kept);
    }
    for (t, candidates) in net.terminals.iter().enumerate() {
        pieces.push((Some(t), candidates.iter().filter(|c| usable(grid, c)).map(node_of).collect()));
    }
    // The first piece is the tree: a follower's largest piece of image, else the first terminal (undecided
    // among its candidates until a path reaches one).
    let mut first_open: Option<usize> = None;
    if let Some(p) = pieces.iter().position(|(t, _)| t.is_none()) {
        let (_, nodes) = pieces.remove(p);
        tree.extend(nodes);
    } else {
        let (t, nodes) = pieces.remove(0);
        if nodes.is_empty() {
            return Err(format!("net {}: terminal 1 has no free node", net.name));
        }
        tree.extend(nodes);
        first_open = t;
    }
    for (t, nodes) in pieces {
        if let Some(n) = nodes.iter().find(|n| tree.contains(n)) {
            // Already on the tree: a strap that another terminal shares, or the follower's image.
            match t {
                Some(t) => chosen[t] = net.terminals[t].iter().find(|c| node_of(c) == *n).copied(),
                None => tree.extend(nodes.iter().copied()),
            }
            continue;
        }
        let Some(path) = shortest(grid, k, &nodes, &tree, &no_via2, plan, &own, sensitive) else {
            let what = t.map(|t| format!("terminal {} of {}", t + 1, net.terminals.len())).unwrap_or("a piece of its mirror image".into());
            let at = nodes.first().map(|n| format!(" (near {}, {} nm)", n.1 * PITCH, n.2 * PITCH)).unwrap_or_default();
            draw(net, &chosen.iter().flatten().copied().collect::<Vec<_>>(), &edges, out);
            return Err(format!("net {}: {what}{at} cannot be reached", net.name));
        };
        let (start, end) = (path[0], *path.last().unwrap());
        if let Some(t) = t {
            chosen[t] = net.terminals[t].iter().find(|c| node_of(c) == start).copied();
        }
        if let Some(t0) = first_open.take() {
            // The first terminal is decided by where the first path met it.
            chosen[t0] = net.terminals[t0].iter().find(|c| node_of(c) == end).copied();
            tree = [end].into_iter().collect();
        }
        let add = |p: &[Node], grid: &mut Grid, tree: &mut HashSet<Node>, edges: &mut Vec<Edge>| {
            for w in p.windows(2) {
                edges.push((w[0], w[1]));
            }
            for n in p {
                grid.claim(*n, Some(k));
                tree.insert(*n);
            }
        };
        add(&path, grid, &mut tree, &mut edges);
        if t.is_none() {
            // A piece of the image joins whole.
            tree.extend(nodes.iter().copied());
        }
        if matches!(plan, Plan::SelfMirror) {
            // The mirror image of the path, where it is free and ends on the tree.
            let image: Vec<Node> = path.iter().map(mirrored).collect();
            let vias_allowed = image.windows(2).all(|w| w[0].0 == w[1].0 || !no_via2.contains(&(w[0].1, w[0].2)));
            let joined = image.last().is_some_and(|n| tree.contains(n));
            if image != path && vias_allowed && joined && image.iter().all(|n| grid.usable(n, k)) {
                add(&image, grid, &mut tree, &mut edges);
            }
        }
    }
    for (t, c) in chosen.iter_mut().enumerate() {
        if c.is_none() {
            *c = net.terminals[t].iter().find(|c| tree.contains(&node_of(c))).copied();
        }
    }
    let chosen: Vec<Candidate> = chosen
        .into_iter()
        .enumerate()
        .map(|(t, c)| c.ok_or_else(|| format!("net {}: terminal {} was not joined", net.name, t + 1)))
        .collect::<Result<_, _>>()?;
    for (a, b) in &edges {
        grid.claim(*a, Some(k));
        grid.claim(*b, Some(k));
    }
    // Free the candidates that were not used; keep the chosen ones and the wiring.
    let kept: HashSet<Node> = chosen.iter().map(node_of).chain(edges.iter().flat_map(|(a, b)| [*a, *b])).collect();
    for c in net.terminals.iter().flatten() {
        let n = node_of(c);
        if !kept.contains(&n) && grid.get(&n) == Owner::Net(k) && !tree.contains(&n) {
            let drawn = *grid.drawn.get(&n).unwrap_or(&Owner::Free);
            grid.owner.insert(n, drawn);
        }
    }
    draw(net, &chosen, &edges, out);
    Ok((chosen, edges))
}

/// The connected pieces of a set of edges, largest first.
fn components(edges: &[Edge]) -> Vec<Vec<Node>> {
    let mut adjacent: HashMap<Node, Vec<Node>> = HashMap::new();
    for (a, b) in edges {
        adjacent.entry(*a).or_default().push(*b);
        adjacent.entry(*b).or_default().push(*a);
    }
    let mut seen: HashSet<Node> = HashSet::new();
    let mut out = Vec::new();
    let mut starts: Vec<Node> = adjacent.keys().copied().collect();
    starts.sort();
    for start in starts {
        if !seen.insert(start) {
            continue;
        }
        let mut piece = vec![start];
        let mut todo = vec![start];
        while let Some(n) = todo.pop() {
            for m in &adjacent[&n] {
                if seen.insert(*m) {
                    piece.push(*m);
                    todo.push(*m);
                }
            }
        }
        out.push(piece);
    }
    out.sort_by_key(|p| Reverse(p.len()));
    out
}

fn shortest(
    grid: &Grid,
    k: usize,
    sources: &[Node],
    tree: &HashSet<Node>,
    no_via2: &HashSet<(i64, i64)>,
    plan: &Plan,
    own: &HashSet<Node>,
    sensitive: &HashSet<Node>,
) -> Option<Vec<Node>> {
    // Tracks beside a sensitive net: the rows above and below on Metal2, the columns either side on Metal3.
    let beside = |m: &Node| -> u32 {
        let (l, i, j) = *m;
        let near = match l {
            Level::M2 => [(l, i, j - 1), (l, i, j + 1)],
            Level::M3 => [(l, i - 1, j), (l, i + 1, j)],
        };
        if near.iter().any(|n| sensitive.contains(n) && grid.get(n) != Owner::Net(k)) {
            BESIDE_SENSITIVE_COST
        } else {
            0
        }
    };
    // None: the node may not be entered; Some(extra): its added cost.
    let admit = |m: &Node| -> Option<u32> {
        if own.contains(m) {
            return Some(0);
        }
        match plan {
            Plan::Free | Plan::Follow(_) => Some(0),
            Plan::Lead { partner, cross } => {
                if m.1 == 0 {
                    cross.then_some(AXIS_COST)
                } else if grid.usable(&mirrored(m), *partner) {
                    Some(0)
                } else {
                    Some(ASYMMETRY_COST)
                }
            }
            Plan::SelfMirror => Some(if grid.usable(&mirrored(m), k) { 0 } else { ASYMMETRY_COST }),
        }
    };
    let mut dist: HashMap<Node, u32> = HashMap::new();
    let mut from: HashMap<Node, Node> = HashMap::new();
    let mut heap = BinaryHeap::new();
    for n in sources {
        dist.insert(*n, 0);
        heap.push(Reverse((0u32, *n)));
    }
    while let Some(Reverse((d, n))) = heap.pop() {
        if d > *dist.get(&n).unwrap_or(&u32::MAX) {
            continue;
        }
        if tree.contains(&n) {
            let mut path = vec![n];
            let mut at = n;
            while let Some(p) = from.get(&at) {
                path.push(*p);
                at = *p;
            }
            path.reverse();
            return Some(path);
        }
        let (level, i, j) = n;
        let mut next: Vec<(Node, u32)> = match level {
            Level::M2 => vec![((level, i - 1, j), STEP_COST), ((level, i + 1, j), STEP_COST)],
            Level::M3 => vec![((level, i, j - 1), STEP_COST), ((level, i, j + 1), STEP_COST)],
        };
        if !no_via2.contains(&(i, j)) {
            let other = if level == Level::M2 { Level::M3 } else { Level::M2 };
            next.push(((other, i, j), VIA_COST));
        }
        for (m, cost) in next {
            if !grid.usable(&m, k) {
                continue;
            }
            let Some(extra) = admit(&m) else { continue };
            let nd = d + cost + extra + beside(&m);
            if nd < *dist.get(&m).unwrap_or(&u32::MAX) {
                dist.insert(m, nd);
                from.insert(m, n);
                heap.push(Reverse((nd, m)));
            }
        }
    }
    None
}

fn draw(net: &Net, chosen: &[Candidate], edges: &[Edge], out: &mut Routed) {
    let mut push = |shape: Shape| out.shapes.push((net.name.clone(), shape));
    let half = WIRE / 2;
    for (a, b) in edges {
        let (xa, ya, xb, yb) = (a.1 * PITCH, a.2 * PITCH, b.1 * PITCH, b.2 * PITCH);
        if a.0 == b.0 {
            push(Shape { layer: a.0.layer(), rect: Rect::new(xa.min(xb), ya.min(yb), xa.max(xb), ya.max(yb)).grow(half) });
        } else {
            via2(xa, ya).into_iter().for_each(&mut push);
        }
    }
    for c in chosen {
        if c.via1 {
            via1(c.x, c.y).into_iter().for_each(&mut push);
        } else {
            push(Shape { layer: c.level.layer(), rect: Rect::centred(c.x, c.y, STRAP_WIDTH, STRAP_WIDTH) });
        }
    }
}
