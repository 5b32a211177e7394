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
/// Extra cost of a node on a track beside a sensitive net's wiring, for any other net, and beside any other
/// net's wiring or terminal: a wire one track away couples about three times as much as one two tracks away.
const BESIDE_SENSITIVE_COST: u32 = 25;
/// Extra cost of a node in one of a net's quiet regions.
const QUIET_COST: u32 = 40;
const BESIDE_OTHER_COST: u32 = 20;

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
    /// Each terminal's candidates. They lie on one piece of metal (a bar or a strap), so that the net may reach
    /// the terminal at several of them, except for the terminals listed in `alternatives`.
    pub terminals: Vec<Vec<Candidate>>,
    /// Terminals whose candidates are places to choose one from (a pin's), not one piece of metal.
    pub alternatives: Vec<usize>,
    pub symmetry: Symmetry,
    /// A node whose capacitance matters (a latch or branch node): other nets keep off the tracks beside it.
    pub sensitive: bool,
    /// Regions that this net crosses only at a cost, on the level given: the inside of a pair that it does not
    /// reach, say, whose straps run along Metal2.
    pub quiet: Vec<(Level, Rect)>,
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
    /// Keep to the left half and the axis, on nodes whose mirror image this net can take; the image follows.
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

/// A net's wiring while it is being routed.
struct Growing {
    tree: HashSet<Node>,
    edges: Vec<Edge>,
    chosen: Vec<Option<Candidate>>,
    /// Further candidates of joined terminals where the wiring meets them too.
    taps: Vec<Candidate>,
}

impl Growing {
    /// Terminal t is joined at node n: the first such node is its chosen candidate and later ones are taps. The
    /// terminal's other free candidates lie on the same metal, so they join the tree.
    fn reach(&mut self, net: &Net, t: usize, n: Node, grid: &Grid, k: usize) {
        let Some(c) = net.terminals[t].iter().find(|c| node_of(c) == n).copied() else { return };
        match self.chosen[t] {
            None => self.chosen[t] = Some(c),
            Some(first) if first != c && !self.taps.contains(&c) => self.taps.push(c),
            Some(_) => {}
        }
        if !net.alternatives.contains(&t) {
            self.tree.extend(net.terminals[t].iter().map(node_of).filter(|m| grid.usable(m, k)));
        }
    }

    /// A path that leaves the tree from a joined terminal's candidate taps that terminal there.
    fn tap_at(&mut self, net: &Net, n: Node, grid: &Grid, k: usize) {
        let joined: Vec<usize> = (0..net.terminals.len()).filter(|&t| self.chosen[t].is_some()).collect();
        for t in joined {
            if !net.alternatives.contains(&t) && net.terminals[t].iter().any(|c| node_of(c) == n) {
                self.reach(net, t, n, grid, k);
            }
        }
    }

    fn add(&mut self, path: &[Node], grid: &mut Grid, k: usize) {
        for w in path.windows(2) {
            self.edges.push((w[0], w[1]));
        }
        for n in path {
            grid.claim(*n, Some(k));
            self.tree.insert(*n);
        }
    }
}

/// Drops each via whose wire on one side is missing, which would leave a pad under Mn.d, until none is left.
fn wired_vias_only(mut edges: Vec<Edge>, own: &HashSet<Node>) -> Vec<Edge> {
    loop {
        let wired: HashSet<Node> = edges.iter().filter(|(a, b)| a.0 == b.0).flat_map(|(a, b)| [*a, *b]).collect();
        let before = edges.len();
        edges.retain(|(a, b)| a.0 == b.0 || [a, b].iter().all(|n| wired.contains(n) || own.contains(n)));
        if edges.len() == before {
            return edges;
        }
    }
}

/// Routes one net; returns the candidates used and its wiring.
///
/// A net of the middle is routed on the left half and the axis first, then drawn with its mirror image; a
/// terminal that the image does not reach is then joined by a path of its own.
fn route_net(
    grid: &mut Grid,
    k: usize,
    net: &Net,
    plan: &Plan,
    sensitive: &HashSet<Node>,
    out: &mut Routed,
) -> Result<(Vec<Candidate>, Vec<Edge>), String> {
    // No Via2 on a Via1 pin, a Metal3 pin or a pin's pad, whose Metal2 would then be a pad alone, under Mn.d.
    let pins: Vec<&Candidate> = net.alternatives.iter().flat_map(|&t| &net.terminals[t]).collect();
    let no_via2: HashSet<(i64, i64)> = net
        .terminals
        .iter()
        .flatten()
        .filter(|c| c.via1 || c.level == Level::M3 || pins.contains(c))
        .map(|c| (c.x / PITCH, c.y / PITCH))
        .collect();
    let own: HashSet<Node> = net.terminals.iter().flatten().map(node_of).collect();
    let usable = |grid: &Grid, c: &Candidate| grid.usable(&node_of(c), k);
    let half = matches!(plan, Plan::SelfMirror);
    let mut g = Growing { tree: HashSet::new(), edges: Vec::new(), chosen: vec![None; net.terminals.len()], taps: Vec::new() };
    // Pieces still to be joined: each terminal's free candidates, and for a follower the pieces of its image.
    let mut pieces: Vec<(Option<usize>, Vec<Node>)> = Vec::new();
    if let Plan::Follow(image) = plan {
        let kept: Vec<Edge> = image
            .iter()
            .filter(|(a, b)| grid.usable(a, k) && grid.usable(b, k) && (a.0 == b.0 || !no_via2.contains(&(a.1, a.2))))
            .copied()
            .collect();
        let kept = wired_vias_only(kept, &own);
        for component in components(&kept) {
            pieces.push((None, component));
        }
        g.edges.extend(kept);
    }
    // A self-mirrored net's terminals right of the axis wait for the mirror image.
    let mut right: Vec<usize> = Vec::new();
    for (t, candidates) in net.terminals.iter().enumerate() {
        let nodes: Vec<Node> = candidates.iter().filter(|c| usable(grid, c) && (!half || c.x <= 0)).map(node_of).collect();
        if half && nodes.is_empty() && candidates.iter().any(|c| c.x > 0) {
            right.push(t);
        } else {
            pieces.push((Some(t), nodes));
        }
    }
    // The first piece is the tree: a follower's largest piece of image, else the first terminal (undecided
    // among its candidates until a path reaches one).
    let mut first_open: Option<usize> = None;
    if let Some(p) = pieces.iter().position(|(t, _)| t.is_none()) {
        let (_, nodes) = pieces.remove(p);
        g.tree.extend(nodes);
    } else if !pieces.is_empty() {
        let (t, nodes) = pieces.remove(0);
        if nodes.is_empty() {
            return Err(format!("net {}: terminal {} has no free node", net.name, t.map_or(0, |t| t + 1)));
        }
        g.tree.extend(nodes);
        first_open = t;
    }
    let search = Search { no_via2: &no_via2, own: &own, sensitive, quiet: &net.quiet };
    join(grid, k, net, &mut g, pieces, &mut first_open, plan, &search, out)?;

    if half {
        // The left half meets the axis, then the image is drawn where it is free.
        if !g.tree.iter().any(|n| n.1 == 0) {
            let axis: HashSet<Node> =
                (grid.j0..=grid.j1).flat_map(|j| [(Level::M2, 0, j), (Level::M3, 0, j)]).filter(|n| grid.usable(n, k)).collect();
            let sources: Vec<Node> = g.tree.iter().copied().collect();
            if let Some(path) = shortest(grid, k, &sources, &axis, plan, &search) {
                g.add(&path, grid, k);
            }
        }
        let image: Vec<Edge> = mirrorable(&g.edges)
            .iter()
            .map(|(a, b)| (mirrored(a), mirrored(b)))
            .filter(|(a, b)| grid.usable(a, k) && grid.usable(b, k) && (a.0 == b.0 || !no_via2.contains(&(a.1, a.2))))
            .collect();
        let image = without_dead_ends(wired_vias_only(image, &own), &g.tree, &own);
        for (a, b) in &image {
            g.edges.push((*a, *b));
            grid.claim(*a, Some(k));
            grid.claim(*b, Some(k));
        }
        // The image joins the tree only where it meets it, through wiring or a terminal's metal; a piece that
        // does not (where part of the image was blocked) is joined like a terminal.
        let mut rest: Vec<(Option<usize>, Vec<Node>)> = Vec::new();
        for group in groups(&g.edges, net) {
            if group.iter().any(|n| g.tree.contains(n)) {
                g.tree.extend(group);
            } else {
                rest.push((None, group));
            }
        }
        rest.extend(right.into_iter().map(|t| (Some(t), net.terminals[t].iter().filter(|c| usable(grid, c)).map(node_of).collect())));
        if g.tree.is_empty() {
            return Err(format!("net {}: no terminal left of the axis", net.name));
        }
        join(grid, k, net, &mut g, rest, &mut None, &Plan::Free, &search, out)?;
    }

    // A wire that ends on a terminal's bar away from the chosen candidate (the mirror image's, say) taps it there.
    let mut degree: HashMap<Node, usize> = HashMap::new();
    for (a, b) in &g.edges {
        *degree.entry(*a).or_default() += 1;
        *degree.entry(*b).or_default() += 1;
    }
    for (t, candidates) in net.terminals.iter().enumerate() {
        if net.alternatives.contains(&t) {
            continue;
        }
        for c in candidates {
            if c.via1 && degree.get(&node_of(c)) == Some(&1) && g.chosen[t] != Some(*c) && !g.taps.contains(c) {
                if g.chosen[t].is_none() {
                    g.chosen[t] = Some(*c);
                } else {
                    g.taps.push(*c);
                }
            }
        }
    }
    let Growing { tree, edges, mut chosen, taps } = g;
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
    // Free the candidates that were not used; keep the chosen ones, the taps and the wiring.
    let kept: HashSet<Node> = chosen.iter().chain(&taps).map(node_of).chain(edges.iter().flat_map(|(a, b)| [*a, *b])).collect();
    for c in net.terminals.iter().flatten() {
        let n = node_of(c);
        if !kept.contains(&n) && grid.get(&n) == Owner::Net(k) {
            let drawn = *grid.drawn.get(&n).unwrap_or(&Owner::Free);
            grid.owner.insert(n, drawn);
        }
    }
    let used: Vec<Candidate> = chosen.iter().chain(&taps).copied().collect();
    draw(net, &used, &edges, out);
    Ok((chosen, edges))
}

/// The left half's wiring whose mirror image closes no loop: each piece off the axis that meets the axis once.
/// A piece that meets it at two nodes would form a loop with its own image.
fn mirrorable(edges: &[Edge]) -> Vec<Edge> {
    let off_axis: Vec<Edge> = edges.iter().filter(|(a, b)| a.1 != 0 || b.1 != 0).copied().collect();
    // Pieces joined through nodes left of the axis only; the axis nodes they touch are counted apart.
    let left: Vec<Edge> = off_axis.iter().filter(|(a, b)| a.1 < 0 && b.1 < 0).copied().collect();
    let mut piece_of: HashMap<Node, usize> = HashMap::new();
    for (p, nodes) in components(&left).into_iter().enumerate() {
        for n in nodes {
            piece_of.insert(n, p);
        }
    }
    let mut lone = piece_of.len();
    let mut touches: HashMap<usize, HashSet<Node>> = HashMap::new();
    let mut piece_of_edge = Vec::new();
    for (a, b) in &off_axis {
        let inner = if a.1 < 0 { a } else { b };
        let p = *piece_of.entry(*inner).or_insert_with(|| {
            lone += 1;
            lone
        });
        for n in [a, b] {
            if n.1 == 0 {
                touches.entry(p).or_default().insert(*n);
            }
        }
        piece_of_edge.push(p);
    }
    off_axis.into_iter().zip(piece_of_edge).filter(|(_, p)| touches.get(p).map_or(0, |t| t.len()) < 2).map(|(e, _)| e).collect()
}

/// The image without its branches that end on no terminal and off the tree, pruned leaf by leaf.
fn without_dead_ends(mut image: Vec<Edge>, tree: &HashSet<Node>, own: &HashSet<Node>) -> Vec<Edge> {
    loop {
        let mut degree: HashMap<Node, usize> = HashMap::new();
        for (a, b) in &image {
            *degree.entry(*a).or_default() += 1;
            *degree.entry(*b).or_default() += 1;
        }
        let dead = |n: &Node| degree[n] == 1 && !tree.contains(n) && !own.contains(n);
        let before = image.len();
        image.retain(|(a, b)| !dead(a) && !dead(b));
        if image.len() == before {
            return image;
        }
    }
}

/// What every search of one net shares.
#[derive(Clone, Copy)]
struct Search<'a> {
    no_via2: &'a HashSet<(i64, i64)>,
    own: &'a HashSet<Node>,
    sensitive: &'a HashSet<Node>,
    /// The net's quiet regions.
    quiet: &'a [(Level, Rect)],
}

/// Joins the pieces to the tree, nearest first: each step takes the cheapest path from the tree to any piece.
#[allow(clippy::too_many_arguments)]
fn join(
    grid: &mut Grid,
    k: usize,
    net: &Net,
    g: &mut Growing,
    mut pieces: Vec<(Option<usize>, Vec<Node>)>,
    first_open: &mut Option<usize>,
    plan: &Plan,
    search: &Search,
    out: &mut Routed,
) -> Result<(), String> {
    loop {
        // Pieces on the tree already: a strap that another terminal shares, or the follower's image.
        let mut left = Vec::new();
        for (t, nodes) in pieces {
            match (nodes.iter().find(|n| g.tree.contains(n)), t) {
                (Some(n), Some(t)) => g.reach(net, t, *n, grid, k),
                (Some(_), None) => g.tree.extend(nodes.iter().copied()),
                (None, _) => left.push((t, nodes)),
            }
        }
        pieces = left;
        if pieces.is_empty() {
            return Ok(());
        }
        let targets: HashMap<Node, usize> = pieces.iter().enumerate().flat_map(|(p, (_, nodes))| nodes.iter().map(move |n| (*n, p))).collect();
        let target_set: HashSet<Node> = targets.keys().copied().collect();
        let mut sources: Vec<Node> = g.tree.iter().copied().collect();
        sources.sort();
        let found = if target_set.is_empty() {
            None
        } else {
            shortest(grid, k, &sources, &target_set, plan, search)
        };
        let Some(path) = found else {
            let (t, nodes) = pieces.iter().find(|(_, n)| n.is_empty()).unwrap_or(&pieces[0]);
            let what = t.map(|t| format!("terminal {} of {}", t + 1, net.terminals.len())).unwrap_or("a piece of its mirror image".into());
            let at = nodes.first().map(|n| format!(" (near {}, {} nm)", n.1 * PITCH, n.2 * PITCH)).unwrap_or_default();
            draw(net, &g.chosen.iter().flatten().copied().collect::<Vec<_>>(), &g.edges, out);
            return Err(format!("net {}: {what}{at} cannot be reached", net.name));
        };
        let (start, end) = (path[0], *path.last().unwrap());
        let (t, nodes) = pieces.remove(targets[&end]);
        if let Some(t0) = first_open.take() {
            // The first terminal is decided by where the first path left it.
            g.tree = [start].into_iter().collect();
            g.reach(net, t0, start, grid, k);
        } else {
            g.tap_at(net, start, grid, k);
        }
        g.add(&path, grid, k);
        if let Some(t) = t {
            g.reach(net, t, end, grid, k);
        }
        if t.is_none() {
            // A piece of the image joins whole.
            g.tree.extend(nodes.iter().copied());
        }
    }
}

/// The connected groups of a net's wiring, joined through its edges and through each terminal's metal (the
/// candidates of one bar or strap that the wiring meets); in a fixed order.
fn groups(edges: &[Edge], net: &Net) -> Vec<Vec<Node>> {
    let mut parent: HashMap<Node, Node> = HashMap::new();
    fn root(parent: &mut HashMap<Node, Node>, n: Node) -> Node {
        let mut r = n;
        while let Some(&p) = parent.get(&r) {
            if p == r {
                break;
            }
            r = p;
        }
        parent.insert(n, r);
        r
    }
    let unite = |a: Node, b: Node, parent: &mut HashMap<Node, Node>| {
        let (ra, rb) = (root(parent, a), root(parent, b));
        if ra != rb {
            parent.insert(ra.max(rb), ra.min(rb));
        }
    };
    for (a, b) in edges {
        parent.entry(*a).or_insert(*a);
        parent.entry(*b).or_insert(*b);
        unite(*a, *b, &mut parent);
    }
    for (t, candidates) in net.terminals.iter().enumerate() {
        if net.alternatives.contains(&t) {
            continue;
        }
        let on: Vec<Node> = candidates.iter().map(node_of).filter(|n| parent.contains_key(n)).collect();
        for w in on.windows(2) {
            unite(w[0], w[1], &mut parent);
        }
    }
    let mut by_root: BTreeMap<Node, Vec<Node>> = BTreeMap::new();
    let mut nodes: Vec<Node> = parent.keys().copied().collect();
    nodes.sort();
    for n in nodes {
        let r = root(&mut parent, n);
        by_root.entry(r).or_default().push(n);
    }
    by_root.into_values().collect()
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

fn shortest(grid: &Grid, k: usize, sources: &[Node], tree: &HashSet<Node>, plan: &Plan, search: &Search) -> Option<Vec<Node>> {
    let Search { no_via2, own, sensitive, quiet } = *search;
    let hush = |m: &Node| -> u32 {
        let (x, y) = (m.1 * PITCH, m.2 * PITCH);
        if quiet.iter().any(|(l, r)| *l == m.0 && r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1) {
            QUIET_COST
        } else {
            0
        }
    };
    // Tracks beside a sensitive net: the rows above and below on Metal2, the columns either side on Metal3.
    let beside = |m: &Node| -> u32 {
        let (l, i, j) = *m;
        let near = match l {
            Level::M2 => [(l, i, j - 1), (l, i, j + 1)],
            Level::M3 => [(l, i - 1, j), (l, i + 1, j)],
        };
        if near.iter().any(|n| sensitive.contains(n) && grid.get(n) != Owner::Net(k)) {
            BESIDE_SENSITIVE_COST
        } else if near.iter().any(|n| matches!(grid.get(n), Owner::Net(j) if j != k)) {
            BESIDE_OTHER_COST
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
            Plan::SelfMirror if m.1 > 0 => None,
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
            let nd = d + cost + extra + beside(&m) + hush(&m);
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
