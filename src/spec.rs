//! The typed specification, read from a locked limits file (`signoff/NAME.limits.toml`).
//!
//! `[[corner]]` tables give process, supply, temperature and the conditions `fclk`, `cload` and
//! `vcm`. Each `[[spec]]` table gives one row: a limit, its unit and its conditions. Every known
//! row must be present once, with its expected unit and its limit on its expected side.

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

/// The only kit Renvik designs for.
pub const KIT: &str = "ihp-sg13g2";

/// The side of a row's limit: a figure at most `max`, or at least `min`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Max,
    Min,
}

impl fmt::Display for Side {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Side::Max => "max",
            Side::Min => "min",
        })
    }
}

/// A row's limit, in the row's unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Limit {
    Max(f64),
    Min(f64),
    /// `Between(min, max)`.
    Between(f64, f64),
}

impl fmt::Display for Limit {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Limit::Max(max) => write!(f, "max {}", number(*max)),
            Limit::Min(min) => write!(f, "min {}", number(*min)),
            Limit::Between(min, max) => write!(f, "between {} and {}", number(*min), number(*max)),
        }
    }
}

/// The rows Renvik knows, each with its unit and the side of its limit.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum RowName {
    DecisionTime,
    OffsetSigma,
    TrimRange,
    TrimMonotonic,
    Residual,
    Energy,
    Kickback,
    OffsetAgreement,
    Noise,
    Area,
    TrimMonotonicSsCold,
}

impl RowName {
    pub const ALL: [RowName; 11] = [
        RowName::DecisionTime,
        RowName::OffsetSigma,
        RowName::TrimRange,
        RowName::TrimMonotonic,
        RowName::Residual,
        RowName::Energy,
        RowName::Kickback,
        RowName::OffsetAgreement,
        RowName::Noise,
        RowName::Area,
        RowName::TrimMonotonicSsCold,
    ];

    /// The name as the limits file spells it.
    pub fn as_str(self) -> &'static str {
        match self {
            RowName::DecisionTime => "decision_time",
            RowName::OffsetSigma => "offset_sigma",
            RowName::TrimRange => "trim_range",
            RowName::TrimMonotonic => "trim_monotonic",
            RowName::Residual => "residual",
            RowName::Energy => "energy",
            RowName::Kickback => "kickback",
            RowName::OffsetAgreement => "offset_agreement",
            RowName::Noise => "noise",
            RowName::Area => "area",
            RowName::TrimMonotonicSsCold => "trim_monotonic_ss_cold",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            RowName::DecisionTime => "ps",
            RowName::Energy => "fJ",
            RowName::Area => "um2",
            RowName::OffsetSigma
            | RowName::TrimRange
            | RowName::TrimMonotonic
            | RowName::TrimMonotonicSsCold
            | RowName::Residual
            | RowName::Kickback
            | RowName::OffsetAgreement
            | RowName::Noise => "mV",
        }
    }

    pub fn side(self) -> Side {
        match self {
            RowName::TrimRange | RowName::TrimMonotonic | RowName::TrimMonotonicSsCold => Side::Min,
            _ => Side::Max,
        }
    }

    /// The known row of this name, if there is one.
    pub fn from_name(name: &str) -> Option<RowName> {
        RowName::ALL.into_iter().find(|row| row.as_str() == name)
    }
}

impl fmt::Display for RowName {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.as_str())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    /// Supply in V.
    pub vdd: f64,
    /// Temperature in degrees C.
    pub temp: f64,
    /// Clock frequency in Hz.
    pub fclk: f64,
    /// Load on each output in F.
    pub cload: f64,
    /// Input and reference common mode in V.
    pub vcm: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: RowName,
    pub limit: Limit,
    pub unit: String,
    pub samples: Option<u32>,
    pub statistic: Option<String>,
    pub stretch: bool,
    /// The corners the row is judged at; `None` means every corner.
    pub corners: Option<Vec<String>>,
    /// Bench conditions of the row, such as `vod`, in SI units; a condition with several values is judged at
    /// each of them.
    pub at: BTreeMap<String, Vec<f64>>,
    /// The bench figure, `BENCH.NAME`.
    pub figure: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub path: PathBuf,
    pub kind: String,
    pub kit: String,
    pub corners: Vec<Corner>,
    /// Rows in file order.
    pub rows: Vec<Row>,
}

/// Every error names the file; those about one place also name its line (1-based).
#[derive(Debug, thiserror::Error)]
pub enum SpecError {
    #[error("{}: cannot read the limits file: {source}", file.display())]
    Read {
        file: PathBuf,
        source: std::io::Error,
    },
    #[error("{}: not a valid limits file: {message}", place(file, *line))]
    Toml {
        file: PathBuf,
        line: Option<usize>,
        message: String,
    },
    #[error("{}:{line}: kit is `{found}`, expected `{KIT}`", file.display())]
    WrongKit {
        file: PathBuf,
        line: usize,
        found: String,
    },
    #[error("{}: no [[corner]]", file.display())]
    NoCorner { file: PathBuf },
    #[error("{}:{line}: corner `{corner}` is named twice", file.display())]
    DuplicateCorner {
        file: PathBuf,
        line: usize,
        corner: String,
    },
    #[error("{}:{line}: corner `{corner}` has no param `{param}`", file.display())]
    MissingParam {
        file: PathBuf,
        line: usize,
        corner: String,
        param: &'static str,
    },
    #[error("{}:{line}: unknown row `{row}`", file.display())]
    UnknownRow {
        file: PathBuf,
        line: usize,
        row: String,
    },
    #[error("{}:{line}: row `{row}` is named twice", file.display())]
    DuplicateRow {
        file: PathBuf,
        line: usize,
        row: String,
    },
    #[error("{}:{line}: row `{row}` has no `{key}`", file.display())]
    MissingKey {
        file: PathBuf,
        line: usize,
        row: String,
        key: &'static str,
    },
    #[error("{}:{line}: row `{row}` has unit `{found}`, expected `{expected}`", file.display())]
    WrongUnit {
        file: PathBuf,
        line: usize,
        row: String,
        found: String,
        expected: &'static str,
    },
    #[error("{}:{line}: row `{row}` has a limit `{found}`, expected only `{expected}`", file.display())]
    WrongSide {
        file: PathBuf,
        line: usize,
        row: String,
        found: &'static str,
        expected: Side,
    },
    #[error("{}:{line}: row `{row}` has a limit that is not a finite number", file.display())]
    NotFinite {
        file: PathBuf,
        line: usize,
        row: String,
    },
    #[error("{}:{line}: row `{row}` names corner `{corner}`, which is not a [[corner]]", file.display())]
    UnknownCorner {
        file: PathBuf,
        line: usize,
        row: String,
        corner: String,
    },
    #[error("{}: row `{row}` is missing", file.display())]
    MissingRow { file: PathBuf, row: RowName },
}

fn place(file: &Path, line: Option<usize>) -> String {
    match line {
        Some(line) => format!("{}:{line}", file.display()),
        None => file.display().to_string(),
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSpec {
    kind: String,
    kit: Spanned<String>,
    #[serde(default)]
    corner: Vec<Spanned<RawCorner>>,
    #[serde(default)]
    spec: Vec<Spanned<RawRow>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCorner {
    name: Spanned<String>,
    process: String,
    vdd: f64,
    temp: f64,
    #[serde(default)]
    params: RawParams,
}

#[derive(Default, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawParams {
    fclk: Option<f64>,
    cload: Option<f64>,
    vcm: Option<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRow {
    name: Spanned<String>,
    figure: Option<String>,
    max: Option<Spanned<f64>>,
    min: Option<Spanned<f64>>,
    unit: Option<Spanned<String>>,
    samples: Option<u32>,
    statistic: Option<String>,
    #[serde(default)]
    stretch: bool,
    corners: Option<Spanned<Vec<String>>>,
    #[serde(default)]
    at: BTreeMap<String, Condition>,
    // Prose for readers; accepted so that deny_unknown_fields still catches misspelt keys.
    #[allow(dead_code)]
    reason: Option<String>,
    #[allow(dead_code)]
    about: Option<String>,
}

/// A bench condition: one value, or a list of them.
#[derive(Deserialize)]
#[serde(untagged)]
enum Condition {
    One(f64),
    Each(Vec<f64>),
}

impl Condition {
    fn values(self) -> Vec<f64> {
        match self {
            Condition::One(value) => vec![value],
            Condition::Each(values) => values,
        }
    }
}

impl Spec {
    /// Reads and checks a limits file. The first problem found is the error.
    pub fn read(path: impl AsRef<Path>) -> Result<Spec, SpecError> {
        let file = path.as_ref().to_path_buf();
        let text = std::fs::read_to_string(&file).map_err(|source| SpecError::Read {
            file: file.clone(),
            source,
        })?;
        Spec::parse(&text, file)
    }

    /// Checks the text of a limits file; `file` names it in errors.
    pub fn parse(text: &str, file: PathBuf) -> Result<Spec, SpecError> {
        let source = Source { file: &file, text };
        let raw: RawSpec = toml::from_str(text).map_err(|err| SpecError::Toml {
            file: file.clone(),
            line: err.span().map(|span| source.line(span.start)),
            message: err.message().to_string(),
        })?;

        if raw.kit.get_ref() != KIT {
            return Err(SpecError::WrongKit {
                file: file.clone(),
                line: source.line(raw.kit.span().start),
                found: raw.kit.into_inner(),
            });
        }

        if raw.corner.is_empty() {
            return Err(SpecError::NoCorner { file: file.clone() });
        }
        let mut corners = Vec::new();
        for spanned in raw.corner {
            let corner = source.corner(spanned, &corners)?;
            corners.push(corner);
        }

        let mut rows = Vec::new();
        for spanned in raw.spec {
            let row = source.row(spanned, &rows, &corners)?;
            rows.push(row);
        }
        if let Some(row) = RowName::ALL
            .into_iter()
            .find(|name| !rows.iter().any(|row: &Row| row.name == *name))
        {
            return Err(SpecError::MissingRow { file, row });
        }

        Ok(Spec {
            path: file,
            kind: raw.kind,
            kit: raw.kit.into_inner(),
            corners,
            rows,
        })
    }

    /// The row of this name. `Spec::read` holds every known row, so the lookup cannot miss.
    pub fn row(&self, name: RowName) -> &Row {
        self.rows
            .iter()
            .find(|row| row.name == name)
            .expect("Spec::read holds every known row")
    }
}

/// The file being read, for the file name and line of each error.
struct Source<'a> {
    file: &'a Path,
    text: &'a str,
}

impl Source<'_> {
    /// 1-based line of a byte offset.
    fn line(&self, offset: usize) -> usize {
        self.text[..offset.min(self.text.len())]
            .matches('\n')
            .count()
            + 1
    }

    fn corner(&self, spanned: Spanned<RawCorner>, before: &[Corner]) -> Result<Corner, SpecError> {
        let line = self.line(spanned.span().start);
        let raw = spanned.into_inner();
        let name = raw.name.get_ref().clone();
        if before.iter().any(|corner| corner.name == name) {
            return Err(SpecError::DuplicateCorner {
                file: self.file.to_path_buf(),
                line: self.line(raw.name.span().start),
                corner: name,
            });
        }
        let param = |value: Option<f64>, param| {
            value.ok_or_else(|| SpecError::MissingParam {
                file: self.file.to_path_buf(),
                line,
                corner: name.clone(),
                param,
            })
        };
        Ok(Corner {
            fclk: param(raw.params.fclk, "fclk")?,
            cload: param(raw.params.cload, "cload")?,
            vcm: param(raw.params.vcm, "vcm")?,
            process: raw.process,
            vdd: raw.vdd,
            temp: raw.temp,
            name,
        })
    }

    fn row(
        &self,
        spanned: Spanned<RawRow>,
        before: &[Row],
        corners: &[Corner],
    ) -> Result<Row, SpecError> {
        let file = || self.file.to_path_buf();
        let row_line = self.line(spanned.span().start);
        let raw = spanned.into_inner();
        let found = raw.name.get_ref().clone();
        let name_line = self.line(raw.name.span().start);
        let Some(name) = RowName::from_name(&found) else {
            return Err(SpecError::UnknownRow {
                file: file(),
                line: name_line,
                row: found,
            });
        };
        if before.iter().any(|row| row.name == name) {
            return Err(SpecError::DuplicateRow {
                file: file(),
                line: name_line,
                row: found,
            });
        }
        let missing = |key| SpecError::MissingKey {
            file: file(),
            line: row_line,
            row: found.clone(),
            key,
        };

        let unit = raw.unit.ok_or_else(|| missing("unit"))?;
        if unit.get_ref() != name.unit() {
            return Err(SpecError::WrongUnit {
                file: file(),
                line: self.line(unit.span().start),
                row: found,
                found: unit.into_inner(),
                expected: name.unit(),
            });
        }
        let figure = raw.figure.ok_or_else(|| missing("figure"))?;

        let wrong_side = |value: &Spanned<f64>, found_side| SpecError::WrongSide {
            file: file(),
            line: self.line(value.span().start),
            row: found.clone(),
            found: found_side,
            expected: name.side(),
        };
        let (value, limit) = match (&raw.max, &raw.min, name.side()) {
            (None, None, _) => return Err(missing("max or min")),
            (Some(max), Some(min), _) => {
                let first = if max.span().start < min.span().start {
                    max
                } else {
                    min
                };
                return Err(wrong_side(first, "min and max"));
            }
            (Some(max), None, Side::Max) => (max, Limit::Max(*max.get_ref())),
            (None, Some(min), Side::Min) => (min, Limit::Min(*min.get_ref())),
            (Some(max), None, Side::Min) => return Err(wrong_side(max, "max")),
            (None, Some(min), Side::Max) => return Err(wrong_side(min, "min")),
        };
        if !value.get_ref().is_finite() {
            return Err(SpecError::NotFinite {
                file: file(),
                line: self.line(value.span().start),
                row: found,
            });
        }

        if let Some(named) = &raw.corners {
            let known = |wanted: &&String| corners.iter().any(|c| &c.name == *wanted);
            if let Some(unknown) = named.get_ref().iter().find(|wanted| !known(wanted)) {
                return Err(SpecError::UnknownCorner {
                    file: file(),
                    line: self.line(named.span().start),
                    row: found,
                    corner: unknown.clone(),
                });
            }
        }

        Ok(Row {
            name,
            limit,
            unit: unit.into_inner(),
            samples: raw.samples,
            statistic: raw.statistic,
            stretch: raw.stretch,
            corners: raw.corners.map(Spanned::into_inner),
            at: raw.at.into_iter().map(|(key, condition)| (key, condition.values())).collect(),
            figure,
        })
    }
}

/// Plain decimals, but exponent form for very small or large values such as 1e-14 F or 5e8 Hz.
fn number(value: f64) -> String {
    if value != 0.0 && !(1e-3..1e6).contains(&value.abs()) {
        format!("{value:e}")
    } else {
        format!("{value}")
    }
}

/// The corners, then the rows, as plain text with aligned columns.
pub fn render_table(spec: &Spec) -> String {
    let mut corners = vec![[
        "corner", "process", "vdd V", "temp C", "fclk Hz", "cload F", "vcm V",
    ]
    .map(String::from)
    .to_vec()];
    for c in &spec.corners {
        corners.push(vec![
            c.name.clone(),
            c.process.clone(),
            number(c.vdd),
            number(c.temp),
            number(c.fclk),
            number(c.cload),
            number(c.vcm),
        ]);
    }

    let mut rows = vec![["row", "limit", "unit", "samples", "conditions", "stretch"]
        .map(String::from)
        .to_vec()];
    for row in &spec.rows {
        // Mismatch samples are drawn at the typical corner (signoff help spec: samples).
        let mut conditions = vec![match (&row.corners, row.samples) {
            (Some(names), _) => format!("at {}", names.join(", ")),
            (None, Some(_)) => "at the typical corner".to_string(),
            (None, None) => "every corner".to_string(),
        }];
        if let Some(statistic) = &row.statistic {
            conditions.push(format!("statistic {statistic}"));
        }
        conditions.extend(
            row.at
                .iter()
                .map(|(key, values)| format!("{key}={}", values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", "))),
        );
        rows.push(vec![
            row.name.to_string(),
            row.limit.to_string(),
            row.unit.clone(),
            row.samples
                .map_or_else(|| "-".to_string(), |n| n.to_string()),
            conditions.join("; "),
            if row.stretch { "yes" } else { "no" }.to_string(),
        ]);
    }

    format!(
        "{} ({}, kit {})\n\n{}\n{}",
        spec.path.display(),
        spec.kind,
        spec.kit,
        aligned(&corners),
        aligned(&rows)
    )
}

fn aligned(table: &[Vec<String>]) -> String {
    let columns = table.iter().map(Vec::len).max().unwrap_or(0);
    let widths: Vec<usize> = (0..columns)
        .map(|i| {
            table
                .iter()
                .filter_map(|cells| cells.get(i))
                .map(|cell| cell.chars().count())
                .max()
                .unwrap_or(0)
        })
        .collect();
    let mut out = String::new();
    for cells in table {
        let line: Vec<String> = cells
            .iter()
            .zip(&widths)
            .map(|(cell, width)| format!("{cell:<width$}"))
            .collect();
        out.push_str(line.join("  ").trim_end());
        out.push('\n');
    }
    out
}
