//! `renvik`: reads the specification and writes the views of Renvik's cells.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use renvik::comparator::{comparator_design, pair_design, port_roles, COMPARATOR_DEFAULT, PAIR_DEFAULT};
use renvik::layout::comparator::comparator_layout;
use renvik::layout::geom::Layout;
use renvik::layout::pair::pair_layout;
use renvik::pending;
use renvik::spec::{render_table, Spec};
use renvik::wiring;
use renvik::write::{gds::write_gds, lef, spice::spice};

#[derive(Parser)]
#[command(name = "renvik", about = "Sizes, lays out and writes the views of Renvik's comparators")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Reads a limits file and prints the typed specification.
    Spec { file: PathBuf },
    /// Writes the SPICE, LEF and GDS views of a cell into BUILD/CELL/.
    Build {
        /// The cell: pair.
        cell: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// On a routing failure, still write BUILD/CELL/CELL_draft.gds to look at.
        #[arg(long)]
        draft: bool,
    },
    /// Writes only the SPICE view of a cell into BUILD/CELL/, a schematic to simulate before its layout exists.
    Netlist {
        /// The cell: pair or comparator.
        cell: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Holds Renvik's own keys in the pending list against their conditions.
    Pending {
        /// The pending list (default ROOT/signoff/pending).
        #[arg(long)]
        list: Option<PathBuf>,
        /// The project's root folder.
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Prints each net's wiring capacitance in an extracted netlist, the matched pairs and the totals.
    Wiring { netlist: PathBuf },
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn netlist(cell: &str, build: &Path) -> Result<(), String> {
    let design = match cell {
        "pair" => pair_design(PAIR_DEFAULT),
        "comparator" => comparator_design("comparator", &COMPARATOR_DEFAULT),
        other => return Err(format!("cell {other:?} is not one that renvik builds (pair, comparator)")),
    }
    .map_err(|e| e.to_string())?;
    let dir = build.join(cell);
    fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    write(&dir.join(format!("{cell}.spice")), &spice(&design))
}

fn build(cell: &str, build: &Path, draft: bool) -> Result<(), String> {
    let (design, layout) = match cell {
        "pair" => {
            let design = pair_design(PAIR_DEFAULT).map_err(|e| e.to_string())?;
            let layout = Layout { cells: vec![pair_layout(design.top()).at_origin()] };
            (design, layout)
        }
        "comparator" => {
            let design = comparator_design("comparator", &COMPARATOR_DEFAULT).map_err(|e| e.to_string())?;
            let (layout, failed) = comparator_layout(&design)?;
            if !failed.is_empty() {
                if draft {
                    let dir = build.join(cell);
                    fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
                    write_gds(&layout, &dir.join(format!("{cell}_draft.gds")))?;
                }
                return Err(format!("{} nets are not routed: {}", failed.len(), failed.join("; ")));
            }
            (design, layout)
        }
        other => return Err(format!("cell {other:?} is not one that renvik builds (pair, comparator)")),
    };
    // Every view is made before any is written, so that an error leaves nothing half written.
    let netlist = spice(&design);
    let abstract_view = lef::text(&layout, &port_roles(&design.top().ports)?)?;
    let dir = build.join(cell);
    fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    write(&dir.join(format!("{cell}.spice")), &netlist)?;
    write(&dir.join(format!("{cell}.lef")), &abstract_view)?;
    write_gds(&layout, &dir.join(format!("{cell}.gds")))
}

fn main() -> ExitCode {
    let result = match Cli::parse().command {
        Command::Spec { file } => Spec::read(&file).map(|s| print!("{}", render_table(&s))).map_err(|e| e.to_string()),
        Command::Build { cell, build: b, draft } => build(&cell, &b, draft),
        Command::Netlist { cell, build: b } => netlist(&cell, &b),
        Command::Wiring { netlist } => wiring::read(&netlist).and_then(|w| w.table()).map(|t| print!("{t}")),
        Command::Pending { list, root } => {
            let outcome = pending::check(&list.unwrap_or_else(|| root.join("signoff/pending")), &root);
            for line in &outcome.lines {
                if outcome.code == 0 { println!("{line}") } else { eprintln!("renvik pending: {line}") }
            }
            return ExitCode::from(outcome.code);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("renvik: {e}");
            ExitCode::FAILURE
        }
    }
}
