//! Tests of the specification reader on the locked limits files and on edited copies of them.

use std::path::{Path, PathBuf};

use renvik::spec::{render_table, Limit, RowName, Spec};

const LOCKED: &str = "signoff/comparator.limits.toml";

#[test]
fn locked_comparator_reads() {
    let spec = Spec::read(LOCKED).unwrap();
    assert_eq!((spec.rows.len(), spec.corners.len()), (11, 3));
    assert!(spec
        .corners
        .iter()
        .all(|c| c.fclk == 5e8 && c.cload == 1e-14 && c.vcm == 0.6));
    let decision = spec.row(RowName::DecisionTime);
    assert_eq!(
        (decision.limit, decision.unit.as_str()),
        (Limit::Max(700.0), "ps")
    );
    let energy = spec.row(RowName::Energy);
    assert_eq!(
        (energy.limit, energy.unit.as_str()),
        (Limit::Max(250.0), "fJ")
    );
    assert_eq!(energy.corners, Some(vec!["tt".to_string()]));
    assert_eq!(spec.row(RowName::TrimRange).limit, Limit::Min(40.0));
    assert_eq!(decision.at["temp"], vec![-40.0, 27.0, 125.0]);
    assert_eq!(decision.at["vod"], vec![0.002]);
    assert_eq!((decision.at["rsrc"].clone(), decision.at["chold"].clone()), (vec![500.0], vec![2e-13]));
    assert_eq!(spec.row(RowName::Kickback).at["vod"], vec![0.002, 0.2, 0.4]);
    let cold = spec.row(RowName::TrimMonotonicSsCold);
    assert_eq!((cold.limit, cold.unit.as_str()), (Limit::Min(0.0), "mV"));
    assert_eq!(cold.corners, Some(vec!["ss_hot".to_string()]));
    assert_eq!(cold.at["temp"], vec![-40.0]);
}

#[test]
fn condition_of_text_fails() {
    let text = locked();
    let (path, message) = fails("condition", &text.replacen("temp = [-40, 27, 125]", "temp = [\"cold\", 27, 125]", 1));
    assert_names(
        &message,
        &path,
        Some(line_of(&text, "temp = [-40, 27, 125]")),
        &["not a valid limits file"],
    );
}

#[test]
fn locked_comparator_le200_reads() {
    let spec = Spec::read("signoff/comparator_le200.limits.toml").unwrap();
    assert_eq!((spec.rows.len(), spec.corners.len()), (11, 3));
    assert!(spec.corners.iter().all(|c| c.fclk == 2e8));
    assert_eq!(spec.row(RowName::DecisionTime).limit, Limit::Max(1750.0));
    assert_eq!(spec.row(RowName::Energy).limit, Limit::Max(125.0));
}

#[test]
fn table_has_every_corner_and_row() {
    let table = render_table(&Spec::read(LOCKED).unwrap());
    assert_eq!(table.lines().filter(|l| !l.is_empty()).count(), 1 + 4 + 12);
    let kickback = table.lines().find(|l| l.starts_with("kickback ")).unwrap();
    assert!(kickback.contains("vod=0.002, 0.2, 0.4"), "{kickback}");
    let energy = table.lines().find(|l| l.starts_with("energy ")).unwrap();
    assert!(energy.contains("max 250") && energy.contains("fJ") && energy.contains("at tt"));
}

fn locked() -> String {
    std::fs::read_to_string(LOCKED).unwrap()
}

/// 1-based line of the first `needle` in `text`.
fn line_of(text: &str, needle: &str) -> usize {
    text[..text.find(needle).expect("needle in text")]
        .matches('\n')
        .count()
        + 1
}

/// Writes `text` to a temporary limits file and returns its path and the reader's error.
fn fails(case: &str, text: &str) -> (PathBuf, String) {
    let dir = std::env::temp_dir().join("renvik-spec");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{}-{case}.limits.toml", std::process::id()));
    std::fs::write(&path, text).unwrap();
    let message = Spec::read(&path).unwrap_err().to_string();
    std::fs::remove_file(&path).unwrap();
    (path, message)
}

/// The message starts with the file and the line, and the text after them holds every word.
fn assert_names(message: &str, path: &Path, line: Option<usize>, words: &[&str]) {
    let place = match line {
        Some(line) => format!("{}:{line}: ", path.display()),
        None => format!("{}: ", path.display()),
    };
    let text = message.strip_prefix(&place).unwrap_or_else(|| panic!("{message}"));
    assert!(words.iter().all(|w| text.contains(w)), "{message}");
}

#[test]
fn missing_row_fails() {
    let text = locked();
    let (path, message) = fails(
        "missing_row",
        &text[..text.find("[[spec]]\nname = \"area\"").unwrap()],
    );
    assert_names(&message, &path, None, &["row `area` is missing"]);
}

#[test]
fn unknown_row_fails() {
    let text = locked();
    let (path, message) = fails(
        "unknown_row",
        &text.replacen("\"kickback\"", "\"kickbak\"", 1),
    );
    let line = line_of(&text, "name = \"kickback\"");
    assert_names(&message, &path, Some(line), &["unknown row `kickbak`"]);
}

#[test]
fn row_named_twice_fails() {
    let text = locked();
    let (path, message) = fails(
        "twice",
        &text.replacen("name = \"area\"", "name = \"noise\"", 1),
    );
    let line = line_of(&text, "name = \"area\"");
    assert_names(&message, &path, Some(line), &["row `noise` is named twice"]);
}

#[test]
fn wrong_unit_fails() {
    let text = locked();
    let (path, message) = fails(
        "wrong_unit",
        &text.replacen("unit = \"fJ\"", "unit = \"pJ\"", 1),
    );
    let line = line_of(&text, "unit = \"fJ\"");
    assert_names(
        &message,
        &path,
        Some(line),
        &["row `energy`", "`pJ`", "expected `fJ`"],
    );
}

#[test]
fn limit_on_wrong_side_fails() {
    let text = locked();
    let (path, message) = fails("wrong_side", &text.replacen("max = 700", "min = 700", 1));
    let line = line_of(&text, "max = 700");
    assert_names(
        &message,
        &path,
        Some(line),
        &["row `decision_time`", "`min`", "only `max`"],
    );
}

#[test]
fn garbled_toml_fails() {
    let text = locked();
    let (path, message) = fails("garbled", &text.replacen("max = 250", "max = 250 fJ", 1));
    assert_names(
        &message,
        &path,
        Some(line_of(&text, "max = 250")),
        &["not a valid limits file"],
    );
}

#[test]
fn corner_without_param_fails() {
    let text = locked();
    let (path, message) = fails("no_vcm", &text.replacen(", vcm = 0.6", "", 1));
    let line = line_of(&text, "[[corner]]");
    assert_names(
        &message,
        &path,
        Some(line),
        &["corner `tt` has no param `vcm`"],
    );
}

#[test]
fn other_kit_fails() {
    let text = locked();
    let (path, message) = fails("nokit", &text.replacen("\"ihp-sg13g2\"", "\"nokit\"", 1));
    assert_names(
        &message,
        &path,
        Some(line_of(&text, "kit = ")),
        &["`nokit`"],
    );
}

#[test]
fn missing_file_fails() {
    let path = Path::new("tests/cases/spec/absent.limits.toml");
    let message = Spec::read(path).unwrap_err().to_string();
    assert_names(&message, path, None, &["cannot read"]);
}

#[test]
fn limit_not_finite_fails() {
    let text = locked();
    let (path, message) = fails("nan", &text.replacen("max = 700", "max = nan", 1));
    let line = line_of(&text, "max = 700");
    assert_names(&message, &path, Some(line), &["row `decision_time`", "not a finite number"]);
}

#[test]
fn row_naming_unknown_corner_fails() {
    let text = locked();
    let (path, message) = fails("unknown_corner", &text.replacen("corners = [\"tt\"]", "corners = [\"nokit_hot\"]", 1));
    let line = line_of(&text, "corners = [\"tt\"]");
    assert_names(&message, &path, Some(line), &["row `energy`", "corner `nokit_hot`"]);
}

#[test]
fn corner_named_twice_fails() {
    let text = locked();
    let (path, message) = fails("corner_twice", &text.replacen("name = \"ff_cold\"", "name = \"tt\"", 1));
    let line = line_of(&text, "name = \"ff_cold\"");
    assert_names(&message, &path, Some(line), &["corner `tt` is named twice"]);
}

#[test]
fn no_corner_fails() {
    let text = locked();
    let (start, end) = (text.find("[[corner]]").unwrap(), text.find("[[spec]]").unwrap());
    let (path, message) = fails("no_corner", &format!("{}{}", &text[..start], &text[end..]));
    assert_names(&message, &path, None, &["no [[corner]]"]);
}

#[test]
fn min_and_max_on_one_row_fails() {
    let text = locked();
    let (path, message) = fails("both_sides", &text.replacen("max = 700", "max = 700\nmin = 0", 1));
    let line = line_of(&text, "max = 700");
    assert_names(&message, &path, Some(line), &["row `decision_time` has a limit `min and max`, expected only `max`"]);
}

#[test]
fn row_without_figure_fails() {
    let text = locked();
    let (path, message) = fails("bare_row", &text.replacen("figure = \"decision.tdec_ps\"\n", "", 1));
    let line = line_of(&text, "[[spec]]\nname = \"decision_time\"");
    assert_names(&message, &path, Some(line), &["row `decision_time` has no `figure`"]);
}
