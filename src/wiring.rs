//! `renvik wiring`: the wiring capacitance of each net of an extracted netlist, as signoff's pex check writes it.
//!
//! The extraction names each piece of a net after the net: `NET`, `NET__label...` for a labelled piece and
//! `NET__a_...` for a device pin, so a node's net is the text before its first `__`. Nodes `0` and `gnd` are
//! ground. A capacitor adds its value to the total of each net at its ends; one whose other end is ground adds
//! to its one net only.
//!
//! A coupling capacitor between two signal nets therefore counts in full in each net's total, since either net
//! charges all of it while the other holds still. A total over a set of nets counts each capacitor that touches
//! the set once, so the switched total and the grand total are not sums of the net totals. The grand total is
//! every capacitor once, which is how signoff's `CELL.wiring_fF` counts: on the comparator at commit ea249d2
//! (`signoff run signoff/comparator.toml --only lvs,pex`, 2026-12-20) both read 271.99 fF from
//! build/signoff/comparator/netlists/comparator.spice, while the sum of the net totals would read 449.4 fF.

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

/// The matched pairs of nets, side 1 first; the DAC's inner nets `dac1_*`/`dac2_*` follow them when present.
pub const MATCHED: [(&str, &str); 6] = [
    ("x1", "x2"),
    ("b1", "b2"),
    ("outp", "outn"),
    ("inp", "inn"),
    ("refp", "refn"),
    ("tail_in", "tail_ref"),
];
/// The nets that switch every cycle: the clock, the internal clock nets, the branch and latch nodes, the outputs.
pub const SWITCHED: [&str; 9] = ["clk", "clkb", "ck", "b1", "b2", "x1", "x2", "outp", "outn"];
const GROUND: [&str; 2] = ["0", "gnd"];

/// One capacitor: the nets at its ends (`None` for ground) and its value in fF.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub ends: [Option<String>; 2],
    pub ff: f64,
}

/// The capacitors of a netlist's one subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Wiring {
    pub subckt: String,
    pub capacitors: Vec<Capacitor>,
}

/// One matched pair and the difference of its totals, first less second.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub first: (String, f64),
    pub second: (String, f64),
    pub difference: f64,
}

/// The net of an extracted node, or `None` for ground.
pub fn net_of(node: &str) -> Option<String> {
    if GROUND.iter().any(|g| node.eq_ignore_ascii_case(g)) {
        return None;
    }
    Some(node.split("__").next().unwrap_or(node).to_string())
}

/// A SPICE number with an optional scale factor (`1.5e-15`, `1.5f`, `2meg`), in its own unit.
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    digits.parse::<f64>().ok().filter(|v| v.is_finite()).map(|v| v * scale)
}

/// Reads the capacitors of `path`, a flat netlist of exactly one subcircuit.
pub fn read(path: &Path) -> Result<Wiring, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Parses netlist text; `source` names it in messages, which give the line of each fault.
pub fn parse(text: &str, source: &str) -> Result<Wiring, String> {
    // Continuation lines joined to the line that they continue, which keeps its number
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest);
            }
            (Some(_), None) => return Err(format!("{source}:{}: a continuation line with no line before it", index + 1)),
            _ => lines.push((index + 1, line.to_string())),
        }
    }

    let mut subckt: Option<String> = None;
    let mut open = false;
    let mut capacitors = Vec::new();
    for (number, line) in &lines {
        let at = format!("{source}:{number}");
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        if keyword.starts_with('*') {
            continue;
        }
        if keyword == ".subckt" {
            if let Some(name) = &subckt {
                return Err(format!("{at}: a second subcircuit after {name}; renvik wiring reads a flat netlist"));
            }
            let name = words.get(1).ok_or_else(|| format!("{at}: .subckt without a name"))?;
            subckt = Some(name.to_string());
            open = true;
        } else if keyword == ".ends" {
            if !open {
                return Err(format!("{at}: .ends outside a subcircuit"));
            }
            open = false;
        } else if keyword.starts_with('c') {
            if !open {
                return Err(format!("{at}: capacitor {first} outside a subcircuit"));
            }
            capacitors.push(capacitor(&words).map_err(|e| format!("{at}: {e}: {line}"))?);
        }
    }
    let subckt = subckt.ok_or_else(|| format!("{source}: no .subckt in the netlist"))?;
    if open {
        return Err(format!("{source}: subcircuit {subckt} has no .ends"));
    }
    Ok(Wiring { subckt, capacitors })
}

/// `Cname node node value`, with nothing after the value.
fn capacitor(words: &[&str]) -> Result<Capacitor, String> {
    let [_, a, b, value] = words else {
        return Err(format!("a capacitor needs two nodes and a value, not {} words", words.len()));
    };
    let farads = spice_number(value).ok_or_else(|| format!("value {value:?} is not a number"))?;
    Ok(Capacitor { ends: [net_of(a), net_of(b)], ff: farads * 1e15 })
}

impl Wiring {
    /// Each net's total in fF, by net name.
    pub fn nets(&self) -> BTreeMap<String, f64> {
        let mut totals = BTreeMap::new();
        for c in &self.capacitors {
            let [a, b] = &c.ends;
            for net in [a, b].into_iter().flatten() {
                *totals.entry(net.clone()).or_insert(0.0) += c.ff;
            }
        }
        totals
    }

    /// The capacitors that touch any of `nets`, each once, in fF.
    pub fn total_over(&self, nets: &[&str]) -> f64 {
        self.capacitors
            .iter()
            .filter(|c| c.ends.iter().flatten().any(|n| nets.contains(&n.as_str())))
            .map(|c| c.ff)
            .sum()
    }

    /// Every capacitor once, in fF.
    pub fn total(&self) -> f64 {
        self.capacitors.iter().map(|c| c.ff).sum()
    }

    /// The matched pairs of which both nets carry capacitance. A pair with only one such net fails, since its
    /// difference can't be told.
    pub fn pairs(&self) -> Result<Vec<Pair>, String> {
        let nets = self.nets();
        let mut names: Vec<(String, String)> = MATCHED.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
        for net in nets.keys() {
            if let Some(bit) = net.strip_prefix("dac1_") {
                names.push((net.clone(), format!("dac2_{bit}")));
            }
        }
        for net in nets.keys() {
            if let Some(bit) = net.strip_prefix("dac2_") {
                if !nets.contains_key(&format!("dac1_{bit}")) {
                    names.push((format!("dac1_{bit}"), net.clone()));
                }
            }
        }

        let mut pairs = Vec::new();
        for (a, b) in names {
            match (nets.get(&a), nets.get(&b)) {
                (Some(&x), Some(&y)) => pairs.push(Pair { first: (a, x), second: (b, y), difference: x - y }),
                (None, None) => {}
                (Some(_), None) => return Err(format!("matched net {a} has capacitance and {b} has none")),
                (None, Some(_)) => return Err(format!("matched net {b} has capacitance and {a} has none")),
            }
        }
        Ok(pairs)
    }

    /// The report: each net, the matched pairs, the switched total and the grand total, in fF.
    pub fn table(&self) -> Result<String, String> {
        let pairs = self.pairs()?;
        let mut out = format!("wiring of {} ({} capacitors)\n\n", self.subckt, self.capacitors.len());
        out += &format!("{:<12} {:>8}\n", "net", "fF");
        for (net, ff) in self.nets() {
            out += &format!("{net:<12} {ff:>8.2}\n");
        }

        out += &format!("\n{:<20} {:>8} {:>8} {:>11}\n", "matched pair", "fF", "fF", "difference");
        for p in &pairs {
            let names = format!("{}/{}", p.first.0, p.second.0);
            out += &format!("{names:<20} {:>8.2} {:>8.2} {:>+11.2}\n", p.first.1, p.second.1, p.difference);
        }

        let switched = format!("switched ({})", SWITCHED.join(" "));
        out += &format!("\n{switched:<50} {:>8.2} fF\n", self.total_over(&SWITCHED));
        out += &format!("{:<50} {:>8.2} fF\n", "total", self.total());
        Ok(out)
    }
}
