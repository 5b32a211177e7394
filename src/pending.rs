//! `renvik pending`: holds Renvik's own keys in the pending list against their conditions.
//!
//! The list has one row a line, `KEY  reason words`, with `#` comments and blank lines. A key is
//! `NAME:CHECK[:ITEM]`, and its reason has at least [`REASON_WORDS`] words, as signoff asks. Keys under a
//! signoff configuration (`comparator`, `comparator_le200`) are signoff's, which judges them itself. Keys
//! under `renvik`, `comparator_ti4` and `flash3` are Renvik's own; each has one condition in [`CONDITIONS`].
//!
//! Exit codes: 0 when every unmet own condition is listed and every listed own key is unmet; 1 on an
//! unlisted miss or a stale row; 2 when the check can't run (missing list, garbled line, unknown key).

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;

use serde_json::Value;

/// An own condition: `Ok` when met, else the reason that it is unmet. Paths are relative to the root.
pub type Condition = fn(&Path) -> Result<(), String>;

/// Every own key and its condition, in the order that `renvik pending` prints them.
pub const CONDITIONS: &[(&str, Condition)] = &[
    ("renvik:sizing:gmid_tables", gmid_tables),
    ("renvik:sizing:avt_fit", avt_fit),
    ("renvik:prediction:comparator", |root| prediction(root, "comparator")),
    ("renvik:prediction:comparator_le200", |root| prediction(root, "comparator_le200")),
    ("renvik:rule:guard_ring", guard_ring_rule),
    ("renvik:view:symbol", |root| exists(root, "views/comparator/comparator.sym")),
    ("renvik:view:veriloga", |root| {
        exists(root, "views/comparator/comparator.va")?;
        exists(root, "build/comparator/comparator.osdi")
    }),
    ("renvik:view:datasheet", |root| {
        exists(root, "doc/datasheets/comparator.md")?;
        exists(root, "doc/datasheets/comparator_le200.md")
    }),
    ("renvik:study:worst_case", |root| exists(root, "doc/studies/worst_case.md")),
    ("renvik:stretch:noise", |root| bench(root, "signoff/comparator.toml", "noise")),
    ("renvik:stretch:area", |root| area(root, "comparator", AREA_MAX_UM2)),
    ("renvik:fault:trim_msb_open", |root| fault(root, "trim_msb_open")),
    ("renvik:fault:tail_length_doubled", |root| fault(root, "tail_length_doubled")),
    ("renvik:fault:latch_output_short", |root| fault(root, "latch_output_short")),
    ("renvik:fault:guard_ring_gap", |root| fault(root, "guard_ring_gap")),
    ("comparator_ti4:design", |root| exists(root, "signoff/comparator_ti4.toml")),
    ("flash3:design", |root| exists(root, "signoff/flash3.toml")),
    ("flash3:bubble_correction", |root| subckt(root, FLASH3_NETLIST, "bubble_correction")),
    ("flash3:encoder", |root| subckt(root, FLASH3_NETLIST, "encoder")),
];

/// Key names whose keys are Renvik's own.
pub const OWN_NAMES: &[&str] = &["renvik", "comparator_ti4", "flash3"];
/// Signoff configurations, whose keys signoff judges.
pub const SIGNOFF_NAMES: &[&str] = &["comparator", "comparator_le200"];

const GMID_DEVICES: &[&str] = &["sg13_lv_nmos", "sg13_lv_pmos"];
const GMID_CORNERS: &[&str] = &["tt", "ss", "ff"];
const GMID_COLUMNS: &[&str] = &["vgs", "vds", "l", "id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "cdd_w"];
const AVT_NUMBERS: &[&str] = &["nmos.avt_mv_um", "nmos.abeta_pct_um", "pmos.avt_mv_um", "pmos.abeta_pct_um"];
const FLASH3_NETLIST: &str = "views/flash3/flash3.spice";
const GUARD_RING_RULE: &str = "rules/guard_ring.py";
const COMPARATOR_GDS: &str = "build/comparator/comparator.gds";
/// The stretch row's area, in um2.
const AREA_MAX_UM2: f64 = 400.0;
/// Fewest words in a reason.
pub const REASON_WORDS: usize = 3;

/// The condition of an own key, if Renvik knows the key.
pub fn condition(key: &str) -> Option<Condition> {
    CONDITIONS.iter().find(|(known, _)| *known == key).map(|(_, condition)| *condition)
}

/// What `renvik pending` prints and its exit code.
#[derive(Debug)]
pub struct Outcome {
    pub code: u8,
    pub lines: Vec<String>,
}

/// One row of the list.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// The rows of a list, or one error a garbled line.
pub fn parse(text: &str) -> Result<Vec<Row>, Vec<String>> {
    let mut rows: Vec<Row> = Vec::new();
    let mut errors = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let number = index + 1;
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let parts: Vec<&str> = key.split(':').collect();
        if !(2..=3).contains(&parts.len()) || parts.iter().any(|part| part.is_empty()) {
            errors.push(format!("line {number}: {key} is not a key of the form NAME:CHECK[:ITEM]"));
        } else if reason.trim().is_empty() {
            errors.push(format!("line {number}: {key} has no reason"));
        } else if reason.split_whitespace().count() < REASON_WORDS {
            errors.push(format!("line {number}: {key} has a reason of fewer than {REASON_WORDS} words"));
        } else if let Some(first) = rows.iter().find(|row| row.key == key) {
            errors.push(format!("line {number}: {key} is listed twice (also line {})", first.line));
        } else {
            rows.push(Row { line: number, key: key.to_string(), reason: reason.trim().to_string() });
        }
    }
    if errors.is_empty() { Ok(rows) } else { Err(errors) }
}

/// Holds the list at `list` against the own conditions under `root`.
pub fn check(list: &Path, root: &Path) -> Outcome {
    let cannot = |lines: Vec<String>| Outcome { code: 2, lines };
    if !root.is_dir() {
        return cannot(vec![format!("{} is not a folder", root.display())]);
    }
    let text = match fs::read_to_string(list) {
        Ok(text) => text,
        Err(e) => return cannot(vec![format!("{}: {e}", list.display())]),
    };
    let rows = match parse(&text) {
        Ok(rows) => rows,
        Err(errors) => return cannot(errors.into_iter().map(|e| format!("{}: {e}", list.display())).collect()),
    };

    let mut own = BTreeMap::new();
    let mut left_to_signoff = 0;
    let mut unknown = Vec::new();
    for row in &rows {
        let name = row.key.split(':').next().unwrap_or_default();
        if SIGNOFF_NAMES.contains(&name) {
            left_to_signoff += 1;
        } else if OWN_NAMES.contains(&name) && condition(&row.key).is_some() {
            own.insert(row.key.as_str(), row);
        } else {
            unknown.push(format!("{}: line {}: {} is a key that renvik does not know", list.display(), row.line, row.key));
        }
    }
    if !unknown.is_empty() {
        return cannot(unknown);
    }

    let (mut report, mut problems, mut open) = (Vec::new(), Vec::new(), 0);
    for (key, condition) in CONDITIONS {
        match (condition(root), own.contains_key(key)) {
            (Err(reason), true) => {
                open += 1;
                report.push(format!("open {key}: {reason}"));
            }
            (Err(reason), false) => problems.push(format!("unlisted miss {key}: {reason}")),
            (Ok(()), true) => problems.push(format!("stale row {key}: nothing fails under it; drop it")),
            (Ok(()), false) => report.push(format!("met {key}")),
        }
    }
    if !problems.is_empty() {
        return Outcome { code: 1, lines: problems };
    }
    report.push(format!(
        "renvik pending: {} own keys, {open} open, all listed; {left_to_signoff} keys left to signoff",
        CONDITIONS.len()
    ));
    Outcome { code: 0, lines: report }
}

fn exists(root: &Path, path: &str) -> Result<(), String> {
    if root.join(path).is_file() { Ok(()) } else { Err(format!("{path} does not exist")) }
}

fn read(root: &Path, path: &str) -> Result<String, String> {
    fs::read_to_string(root.join(path)).map_err(|e| match e.kind() {
        std::io::ErrorKind::NotFound => format!("{path} does not exist"),
        _ => format!("{path} can't be read: {e}"),
    })
}

fn json(root: &Path, path: &str) -> Result<Value, String> {
    serde_json::from_str(&read(root, path)?).map_err(|e| format!("{path} is not JSON: {e}"))
}

/// Every item named `item` of `check` in signoff's report of `config` passes, and there is one.
fn report_item(root: &Path, config: &str, check: &str, item: &str) -> Result<(), String> {
    let path = format!("build/signoff/{config}/report.json");
    let report = json(root, &path)?;
    let items = report
        .pointer(&format!("/checks/{check}/items"))
        .and_then(Value::as_array)
        .ok_or(format!("{path} has no items of a {check} check"))?;
    let named: Vec<&Value> = items.iter().filter(|entry| entry["name"] == item).collect();
    if named.is_empty() {
        return Err(format!("{path} has no {check} item {item}"));
    }
    match named.iter().find(|entry| entry["status"] != "pass") {
        Some(entry) => Err(format!("{path}: the {check} item {item} is {}", entry["status"].as_str().unwrap_or("without a status"))),
        None => Ok(()),
    }
}

fn gmid_tables(root: &Path) -> Result<(), String> {
    let mut unmet = Vec::new();
    for device in GMID_DEVICES {
        for corner in GMID_CORNERS {
            if let Err(reason) = gmid_table(root, &format!("build/gmid/{device}_{corner}.csv")) {
                unmet.push(reason);
            }
        }
    }
    match unmet.first() {
        None => Ok(()),
        Some(first) => Err(format!(
            "{} of {} gm/ID tables are unmet; first: {first}",
            unmet.len(),
            GMID_DEVICES.len() * GMID_CORNERS.len()
        )),
    }
}

/// A table with every column of [`GMID_COLUMNS`] and at least one data row, each a number in those columns.
fn gmid_table(root: &Path, path: &str) -> Result<(), String> {
    let text = read(root, path)?;
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines.next().unwrap_or_default().split(',').map(|c| c.trim().trim_matches('"')).collect();
    let missing: Vec<&str> = GMID_COLUMNS.iter().copied().filter(|c| !header.contains(c)).collect();
    if !missing.is_empty() {
        return Err(format!("{path} lacks the columns {}", missing.join(", ")));
    }
    let mut rows = 0;
    for line in lines {
        rows += 1;
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let numeric = fields.len() == header.len()
            && GMID_COLUMNS.iter().all(|c| {
                let at = header.iter().position(|h| h == c).unwrap_or_default();
                fields[at].parse::<f64>().is_ok()
            });
        if !numeric {
            return Err(format!("{path}: data row {rows} is garbled: {line}"));
        }
    }
    if rows == 0 { Err(format!("{path} has no data row")) } else { Ok(()) }
}

fn avt_fit(root: &Path) -> Result<(), String> {
    let path = "build/mismatch/avt.json";
    let fit = json(root, path)?;
    for name in AVT_NUMBERS {
        if !fit.pointer(&format!("/{}", name.replace('.', "/"))).is_some_and(Value::is_number) {
            return Err(format!("{path} lacks the number {name}"));
        }
    }
    Ok(())
}

fn prediction(root: &Path, config: &str) -> Result<(), String> {
    let path = format!("build/{config}/prediction_check.json");
    match json(root, &path)?.get("pass") {
        Some(Value::Bool(true)) => Ok(()),
        _ => Err(format!("{path} does not say \"pass\": true")),
    }
}

/// The guard-ring rule passes on the built comparator, and signoff's faults check catches its planted gap.
fn guard_ring_rule(root: &Path) -> Result<(), String> {
    exists(root, GUARD_RING_RULE)?;
    exists(root, COMPARATOR_GDS)?;
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string());
    let run = Command::new(&python)
        .args([GUARD_RING_RULE, COMPARATOR_GDS])
        .current_dir(root)
        .output()
        .map_err(|e| format!("{python} can't run {GUARD_RING_RULE}: {e}"))?;
    if !run.status.success() {
        let output = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        let last = output.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no output");
        return Err(format!("{GUARD_RING_RULE} {COMPARATOR_GDS} ends with {}: {last}", run.status));
    }
    report_item(root, "comparator", "faults", "guard_ring_gap")
}

/// The configuration at `path`, read as TOML.
fn config(root: &Path, path: &str) -> Result<toml::Table, String> {
    read(root, path)?.parse().map_err(|e| format!("{path} is not TOML: {e}"))
}

/// The configuration holds an entry of the array `table` (`[[table]]`) named `name`.
fn entry(config: &toml::Table, table: &str, name: &str) -> bool {
    config
        .get(table)
        .and_then(toml::Value::as_array)
        .is_some_and(|entries| entries.iter().any(|e| e.get("name").and_then(toml::Value::as_str) == Some(name)))
}

/// signoff/comparator.toml plants the fault `name`, and signoff's faults check catches it.
fn fault(root: &Path, name: &str) -> Result<(), String> {
    let path = "signoff/comparator.toml";
    if !entry(&config(root, path)?, "fault", name) {
        return Err(format!("{path} has no [[fault]] named {name}"));
    }
    report_item(root, "comparator", "faults", name)
}

/// The configuration at `path` runs a bench named `name`.
fn bench(root: &Path, path: &str, name: &str) -> Result<(), String> {
    if entry(&config(root, path)?, "bench", name) { Ok(()) } else { Err(format!("{path} has no [[bench]] named {name}")) }
}

/// signoff's figure `CELL.area_um2` of `cell` is a positive number of at most `max` um2.
fn area(root: &Path, cell: &str, max: f64) -> Result<(), String> {
    let path = format!("build/signoff/{cell}/report.json");
    let name = format!("{cell}.area_um2");
    let figure = json(root, &path)?
        .get("figures")
        .and_then(|figures| figures.get(&name))
        .and_then(Value::as_f64)
        .ok_or(format!("{path} has no figure {name}"))?;
    if figure <= 0.0 {
        Err(format!("{path}: {name} is {figure}, not an area"))
    } else if figure > max {
        Err(format!("{name} is {figure} um2, above {max} um2"))
    } else {
        Ok(())
    }
}

/// The netlist holds a `.subckt NAME` line.
fn subckt(root: &Path, path: &str, name: &str) -> Result<(), String> {
    let found = read(root, path)?.lines().any(|line| {
        let mut words = line.split_whitespace();
        words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(name)
    });
    if found { Ok(()) } else { Err(format!("{path} has no .subckt {name}")) }
}
