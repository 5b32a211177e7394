//! A grid router for Metal2 (horizontal) and Metal3 (vertical), one net at a time, by least cost from each
//! terminal to the net's tree.
//!
//! The grid's pitch holds a via pad and Mn.b beside a pad or a wire, so that any two nodes of different nets are
//! clear of each other. A terminal is a set of candidate nodes, of which one is used. A Via1 pin takes no Via2
//! on its own node, so that its Metal2 always leaves sideways and meets Mn.d.

use std::cmp::Reverse;
use std::collections::{BTreeMap, BinaryHeap, HashMap, HashSet};

use super::geom::{Rect, Shape};
use super::route::{via1, via2};
use super::tech::*;

/// Pitch of the routing grid, in nm: a via pad (290 nm) and Mn.b (210 nm).
pub const PITCH: i64 = 500;
/// Width of a routed wire: Mn.a.
pub const WIRE: i64 = MN_WIDTH;
/// Cost of a Via2 against one step along a track.
const VIA_COST: u32 = 3;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Level {
    M2,
    M3,
}

impl Level {
    fn layer(self) -> Layer {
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

#[derive(Debug, Clone)]
pub struct Net {
    pub name: String,
    pub terminals: Vec<Vec<Candidate>>,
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
    /// Nets that could not be routed whole, with the reason; their wires so far are drawn.
    pub failed: Vec<String>,
}

type Node = (Level, i64, i64);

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
}

impl Grid {
    fn inside(&self, n: &Node) -> bool {
        (self.i0..=self.i1).contains(&n.1) && (self.j0..=self.j1).contains(&n.2)
    }

    fn get(&self, n: &Node) -> Owner {
        *self.owner.get(n).unwrap_or(&Owner::Free)
    }

    fn claim(&mut self, n: Node, net: Option<usize>) {
        let now = self.get(&n);
        let next = match (now, net) {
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

/// Routes the nets in the order given, inside `area`. An unroutable terminal is an error that names it.
pub fn route(area: Rect, obstacles: &[Obstacle], nets: &[Net]) -> Result<Routed, String> {
    let mut grid = Grid {
        i0: area.x0.div_euclid(PITCH) + 1,
        i1: area.x1.div_euclid(PITCH) - 1,
        j0: area.y0.div_euclid(PITCH) + 1,
        j1: area.y1.div_euclid(PITCH) - 1,
        owner: HashMap::new(),
    };
    let index: HashMap<&str, usize> = nets.iter().enumerate().map(|(k, n)| (n.name.as_str(), k)).collect();
    // A node is near a shape when its pad, grown by Mn.b, meets the shape.
    let reach = STRAP_WIDTH / 2 + MN_SPACE;
    for ob in obstacles {
        let owner = ob.net.as_deref().and_then(|n| index.get(n).copied());
        if ob.net.is_some() && owner.is_none() {
            return Err(format!("an obstacle names net {:?}, which is not routed", ob.net));
        }
        for i in (ob.rect.x0 - reach).div_euclid(PITCH)..=(ob.rect.x1 + reach).div_euclid(PITCH) + 1 {
            for j in (ob.rect.y0 - reach).div_euclid(PITCH)..=(ob.rect.y1 + reach).div_euclid(PITCH) + 1 {
                if Rect::centred(i * PITCH, j * PITCH, 2 * reach, 2 * reach).overlaps(&ob.rect) {
                    grid.claim((ob.level, i, j), owner);
                }
            }
        }
    }
    for (k, net) in nets.iter().enumerate() {
        for c in net.terminals.iter().flatten() {
            if c.x % PITCH != 0 || c.y % PITCH != 0 {
                return Err(format!("net {}: a terminal's node ({}, {}) is off the grid", net.name, c.x, c.y));
            }
            let before = grid.get(&node_of(c));
            grid.claim(node_of(c), Some(k));
            if grid.get(&node_of(c)) == Owner::Blocked && before != Owner::Blocked {
                let other = match before { Owner::Net(m) => nets[m].name.clone(), _ => "?".into() };
                eprintln!("DEBUG node ({}, {}) {:?} of {} also {}", c.x, c.y, c.level, net.name, other);
            }
        }
    }

    let mut out = Routed::default();
    for (k, net) in nets.iter().enumerate() {
        match route_net(&mut grid, k, net, &mut out) {
            Ok(chosen) => {
                out.chosen.insert(net.name.clone(), chosen);
            }
            Err(e) => out.failed.push(e),
        }
    }
    Ok(out)
}

fn route_net(grid: &mut Grid, k: usize, net: &Net, out: &mut Routed) -> Result<Vec<Candidate>, String> {
    let no_via2: HashSet<(i64, i64)> =
        net.terminals.iter().flatten().filter(|c| c.via1 || c.level == Level::M3).map(|c| (c.x / PITCH, c.y / PITCH)).collect();
    let usable = |grid: &Grid, c: &Candidate| grid.usable(&node_of(c), k);
    let first: Vec<Candidate> = net.terminals[0].iter().filter(|c| usable(grid, c)).copied().collect();
    if first.is_empty() {
        return Err(format!("net {}: terminal 1 has no free node", net.name));
    }
    let mut tree: HashSet<Node> = first.iter().map(node_of).collect();
    let mut chosen: Vec<Option<Candidate>> = vec![None; net.terminals.len()];
    if net.terminals.len() == 1 {
        chosen[0] = Some(first[0]);
    }
    let mut edges: Vec<(Node, Node)> = Vec::new();
    for (t, candidates) in net.terminals.iter().enumerate().skip(1) {
        let sources: Vec<Candidate> = candidates.iter().filter(|c| usable(grid, c)).copied().collect();
        if let Some(c) = sources.iter().find(|c| tree.contains(&node_of(c))) {
            // Already on the tree (a strap that another terminal shares).
            chosen[t] = Some(*c);
            continue;
        }
        let Some(path) = shortest(grid, k, &sources, &tree, &no_via2) else {
            let at = sources.first().map(|c| format!(" (near {}, {} nm)", c.x, c.y)).unwrap_or_default();
            let chosen: Vec<Candidate> = chosen.iter().flatten().copied().collect();
            draw(net, &chosen, &edges, out);
            return Err(format!("net {}: terminal {} of {}{at} cannot be reached", net.name, t + 1, net.terminals.len()));
        };
        let (start, end) = (path[0], *path.last().unwrap());
        chosen[t] = sources.iter().find(|c| node_of(c) == start).copied();
        if chosen[0].is_none() {
            if let Some(c) = first.iter().find(|c| node_of(c) == end) {
                chosen[0] = Some(*c);
                tree = [end].into_iter().collect();
            }
        }
        for pair in path.windows(2) {
            edges.push((pair[0], pair[1]));
        }
        for n in &path {
            grid.claim(*n, Some(k));
            tree.insert(*n);
        }
    }
    let chosen: Vec<Candidate> = chosen
        .into_iter()
        .enumerate()
        .map(|(t, c)| c.ok_or_else(|| format!("net {}: terminal {} was not joined", net.name, t + 1)))
        .collect::<Result<_, _>>()?;
    // Free the candidates that were not used; keep the chosen ones and the wires.
    let kept: HashSet<Node> = chosen.iter().map(node_of).chain(edges.iter().flat_map(|(a, b)| [*a, *b])).collect();
    for c in net.terminals.iter().flatten() {
        let n = node_of(c);
        if !kept.contains(&n) && grid.get(&n) == Owner::Net(k) && !tree.contains(&n) {
            grid.owner.insert(n, Owner::Free);
        }
    }
    draw(net, &chosen, &edges, out);
    Ok(chosen)
}

fn shortest(grid: &Grid, k: usize, sources: &[Candidate], tree: &HashSet<Node>, no_via2: &HashSet<(i64, i64)>) -> Option<Vec<Node>> {
    let mut dist: HashMap<Node, u32> = HashMap::new();
    let mut from: HashMap<Node, Node> = HashMap::new();
    let mut heap = BinaryHeap::new();
    for c in sources {
        let n = node_of(c);
        dist.insert(n, 0);
        heap.push(Reverse((0u32, n)));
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
            Level::M2 => vec![((level, i - 1, j), 1), ((level, i + 1, j), 1)],
            Level::M3 => vec![((level, i, j - 1), 1), ((level, i, j + 1), 1)],
        };
        if !no_via2.contains(&(i, j)) {
            let other = if level == Level::M2 { Level::M3 } else { Level::M2 };
            next.push(((other, i, j), VIA_COST));
        }
        for (m, cost) in next {
            if !grid.usable(&m, k) {
                continue;
            }
            let nd = d + cost;
            if nd < *dist.get(&m).unwrap_or(&u32::MAX) {
                dist.insert(m, nd);
                from.insert(m, n);
                heap.push(Reverse((nd, m)));
            }
        }
    }
    None
}

fn draw(net: &Net, chosen: &[Candidate], edges: &[(Node, Node)], out: &mut Routed) {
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
