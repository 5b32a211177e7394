//! Reads the LEF views with OpenROAD's `read_lef` after the kit's technology LEF (tests/lef_pins.tcl) and checks
//! each pin's direction, use and box and the macro's class and size against the layout.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use renvik::comparator::{comparator_design, pair_design, port_roles, Direction, Role, Usage, COMPARATOR_DEFAULT, PAIR_DEFAULT};
use renvik::layout::comparator::comparator_layout;
use renvik::layout::geom::{Layout, Rect};
use renvik::layout::pair::pair_layout;
use renvik::write::lef;

const SCRIPT: &str = "tests/lef_pins.tcl";
const PROGRAM: &str = "openroad";
/// The technology LEF under $PDK_ROOT, else under $FLOW_HOME.
const TECH_UNDER_PDK: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
const TECH_UNDER_FLOW: &str = "platforms/ihp-sg13g2/lef/sg13g2_tech.lef";

fn repo(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// A folder of its own under the system's temporary folder, removed when the test ends.
struct Scratch(PathBuf);

impl Scratch {
    fn new(test: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("renvik-lef-openroad-{}-{test}", std::process::id()));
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

/// A macro as OpenROAD reads it, lengths in nm.
#[derive(Debug, Clone, PartialEq)]
struct Read {
    name: String,
    class: String,
    width: i64,
    height: i64,
    pins: Vec<PinRead>,
}

#[derive(Debug, Clone, PartialEq)]
struct PinRead {
    name: String,
    direction: String,
    usage: String,
    bbox: Rect,
}

fn tech_lef(pdk_root: Option<&str>, flow_home: Option<&str>) -> Result<PathBuf, String> {
    let candidates: Vec<PathBuf> = [(pdk_root, TECH_UNDER_PDK), (flow_home, TECH_UNDER_FLOW)]
        .into_iter()
        .filter_map(|(root, under)| Some(Path::new(root?).join(under)))
        .collect();
    candidates.iter().find(|p| p.is_file()).cloned().ok_or_else(|| format!("no technology LEF among {candidates:?}"))
}

fn kit_tech_lef() -> PathBuf {
    let (pdk, flow) = (std::env::var("PDK_ROOT").ok(), std::env::var("FLOW_HOME").ok());
    tech_lef(pdk.as_deref(), flow.as_deref()).unwrap()
}

fn nm(dbu: &str, per_um: i64) -> Result<i64, String> {
    let dbu: i64 = dbu.parse().map_err(|_| format!("{dbu:?} is not a length in database units"))?;
    if (dbu * 1000) % per_um != 0 {
        return Err(format!("{dbu} database units is not a whole number of nm"));
    }
    Ok(dbu * 1000 / per_um)
}

/// Runs `program` on the script; any warning, error, failed exit or unparsed line fails.
fn read_with_openroad(program: &Path, tech: &Path, cell_lef: &Path, name: &str) -> Result<Read, String> {
    let out = Command::new(program)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(repo(SCRIPT))
        .env("TECH_LEF", tech)
        .env("CELL_LEF", cell_lef)
        .env("MACRO", name)
        .output()
        .map_err(|e| format!("{}: {e}", program.display()))?;
    let (stdout, stderr) = (String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    if !out.status.success() {
        return Err(format!("{} exited with {}: {stderr}{stdout}", program.display(), out.status));
    }

    let mut read: Option<Read> = None;
    let mut per_um = 0;
    for line in stdout.lines().chain(stderr.lines()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [] => {}
            [first, ..] if first.starts_with("[INFO") => {}
            ["macro", macro_name, class, width, height, units] => {
                per_um = units.parse().map_err(|_| format!("unparsed line: {line}"))?;
                if per_um <= 0 {
                    return Err(format!("unparsed line: {line}"));
                }
                read = Some(Read {
                    name: macro_name.to_string(),
                    class: class.to_string(),
                    width: nm(width, per_um)?,
                    height: nm(height, per_um)?,
                    pins: vec![],
                });
            }
            ["pin", pin, direction, usage, x0, y0, x1, y1] => {
                let bbox = Rect::new(nm(x0, per_um)?, nm(y0, per_um)?, nm(x1, per_um)?, nm(y1, per_um)?);
                let pins = &mut read.as_mut().ok_or_else(|| format!("a pin before the macro: {line}"))?.pins;
                pins.push(PinRead { name: pin.to_string(), direction: direction.to_string(), usage: usage.to_string(), bbox });
            }
            _ => return Err(format!("unparsed line: {line}")),
        }
    }
    read.ok_or_else(|| format!("no macro in the output: {stdout}"))
}

fn direction_name(d: Direction) -> &'static str {
    match d {
        Direction::Input => "INPUT",
        Direction::Output => "OUTPUT",
        Direction::Inout => "INOUT",
    }
}

fn usage_name(u: Usage) -> &'static str {
    match u {
        Usage::Signal => "SIGNAL",
        Usage::Analog => "ANALOG",
        Usage::Clock => "CLOCK",
        Usage::Power => "POWER",
        Usage::Ground => "GROUND",
    }
}

/// Every difference between what OpenROAD read and the layout with its ports' roles.
fn mismatches(read: &Read, layout: &Layout, roles: &[(String, Role)]) -> Vec<String> {
    let top = layout.top();
    let bbox = layout.flat_bbox(top).unwrap();
    let mut out = Vec::new();
    if (read.name.as_str(), read.class.as_str()) != (top.name.as_str(), "BLOCK") {
        out.push(format!("macro {} of class {}, not {} of class BLOCK", read.name, read.class, top.name));
    }
    if (read.width, read.height) != (bbox.x1, bbox.y1) || (bbox.x0, bbox.y0) != (0, 0) {
        out.push(format!("size {} by {} nm, layout {bbox:?}", read.width, read.height));
    }
    let names: Vec<&str> = read.pins.iter().map(|p| p.name.as_str()).collect();
    let ports: Vec<&str> = roles.iter().map(|(p, _)| p.as_str()).collect();
    if names != ports {
        out.push(format!("pins {names:?}, ports {ports:?}"));
    }
    for (port, role) in roles {
        let Some(pin) = read.pins.iter().find(|p| &p.name == port) else { continue };
        let expected = (direction_name(role.direction), usage_name(role.usage));
        if (pin.direction.as_str(), pin.usage.as_str()) != expected {
            out.push(format!("pin {port}: {} {}, not {} {}", pin.direction, pin.usage, expected.0, expected.1));
        }
        let drawn = top.pins.iter().filter(|p| &p.net == port).map(|p| p.rect).reduce(|a, b| a.union(&b));
        if drawn != Some(pin.bbox) {
            out.push(format!("pin {port}: box {:?}, layout {drawn:?}", pin.bbox));
        }
    }
    out
}

fn comparator() -> (Layout, Vec<(String, Role)>) {
    let design = comparator_design("comparator", &COMPARATOR_DEFAULT).unwrap();
    let (layout, failed) = comparator_layout(&design).unwrap();
    assert!(failed.is_empty(), "unrouted nets: {failed:?}");
    (layout, port_roles(&design.top().ports).unwrap())
}

fn pair() -> (Layout, Vec<(String, Role)>) {
    let design = pair_design(PAIR_DEFAULT).unwrap();
    let layout = Layout { cells: vec![pair_layout(design.top()).at_origin()] };
    (layout, port_roles(&design.top().ports).unwrap())
}

/// Writes the cell's LEF, then reads it and the committed view with OpenROAD; both must match the layout.
fn written_and_committed_read_clean(cell: &str, layout: &Layout, roles: &[(String, Role)]) -> Read {
    let scratch = Scratch::new(cell);
    let written = scratch.path(&format!("{cell}.lef"));
    fs::write(&written, lef::text(layout, roles).unwrap()).unwrap();
    let committed = repo(&format!("views/{cell}/{cell}.lef"));
    let mut reads = Vec::new();
    for file in [&written, &committed] {
        let read = read_with_openroad(Path::new(PROGRAM), &kit_tech_lef(), file, cell).unwrap();
        let found = mismatches(&read, layout, roles);
        assert!(found.is_empty(), "{}:\n{}", file.display(), found.join("\n"));
        reads.push(read);
    }
    reads.remove(0)
}

#[test]
fn comparator_lef_reads_in_openroad_with_supply_straps_on_its_edges() {
    let (layout, roles) = comparator();
    let read = written_and_committed_read_clean("comparator", &layout, &roles);
    let pin = |name: &str| read.pins.iter().find(|p| p.name == name).unwrap().bbox;
    let (vdd, vss) = (pin("vdd"), pin("vss"));
    assert_eq!((vdd.x0, vdd.x1, vdd.y1), (0, read.width, read.height), "vdd {vdd:?} runs along the top edge");
    assert_eq!((vss.x0, vss.x1, vss.y0), (0, read.width, 0), "vss {vss:?} runs along the bottom edge");
}

#[test]
fn pair_lef_reads_in_openroad() {
    let (layout, roles) = pair();
    written_and_committed_read_clean("pair", &layout, &roles);
}

#[test]
fn mismatched_direction_use_size_and_pins_are_found() {
    let (layout, roles) = pair();
    let read = read_with_openroad(Path::new(PROGRAM), &kit_tech_lef(), &repo("views/pair/pair.lef"), "pair").unwrap();
    assert!(mismatches(&read, &layout, &roles).is_empty());

    let mut wrong = roles.clone();
    wrong[0].1 = Role { direction: Direction::Input, usage: Usage::Analog };
    wrong[5].1 = Role { direction: Direction::Inout, usage: Usage::Power };
    let found = mismatches(&read, &layout, &wrong).join("\n");
    assert!(found.contains("pin da: OUTPUT ANALOG, not INPUT ANALOG"), "{found}");
    assert!(found.contains("pin vss: INOUT GROUND, not INOUT POWER"), "{found}");

    let mut short = read.clone();
    short.height -= 5;
    short.pins.pop();
    let found = mismatches(&short, &layout, &roles).join("\n");
    assert!(found.contains("size") && found.contains("pins"), "{found}");
}

#[test]
fn garbled_lef_fails() {
    let e = read_with_openroad(Path::new(PROGRAM), &kit_tech_lef(), &repo("tests/cases/lef/garbled.lef"), "garbled").unwrap_err();
    assert!(e.contains("read_lef"), "{e}");
}

#[test]
fn missing_lef_macro_and_program_fail() {
    let scratch = Scratch::new("missing");
    let tech = kit_tech_lef();
    let e = read_with_openroad(Path::new(PROGRAM), &tech, &scratch.path("none.lef"), "none").unwrap_err();
    assert!(e.contains("none.lef"), "{e}");
    let e = read_with_openroad(Path::new(PROGRAM), &tech, &repo("views/pair/pair.lef"), "comparator").unwrap_err();
    assert!(e.contains("no macro comparator"), "{e}");
    let e = read_with_openroad(&scratch.path(PROGRAM), &tech, &repo("views/pair/pair.lef"), "pair").unwrap_err();
    assert!(e.contains(PROGRAM), "{e}");
}

#[test]
fn missing_technology_lef_fails() {
    assert!(tech_lef(None, None).is_err());
    assert!(tech_lef(Some("nokit"), Some("nokit")).is_err());
}
