//! Tests of `renvik pending` on a copy of the lead's locked list, in temporary project folders.

use std::fs;
use std::path::PathBuf;

use renvik::pending::{check, condition, Outcome};

/// The lead's locked pending list (a copy of the locked file).
const LIST: &str = "tests/fixtures/locked_pending";

/// Own keys that the locked list no longer holds, since they are met in the project. An empty project misses them.
const MET_IN_PROJECT: &[&str] = &["renvik:rule:guard_ring", "renvik:fault:latch_output_short", "renvik:fault:guard_ring_gap"];

/// An empty project folder under the temporary folder, removed when dropped.
struct Project(PathBuf);

impl Project {
    fn new(name: &str) -> Project {
        let root = std::env::temp_dir().join(format!("renvik-pending-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&root);
        fs::create_dir_all(&root).unwrap();
        Project(root)
    }

    fn write(&self, path: &str, text: &str) -> &Project {
        let path = self.0.join(path);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(path, text).unwrap();
        self
    }

    /// Runs the check with `list` as the project's list.
    fn check(&self, list: &str) -> Outcome {
        self.write(LIST, list);
        check(&self.0.join(LIST), &self.0)
    }

    fn condition(&self, key: &str) -> Result<(), String> {
        condition(key).unwrap()(&self.0)
    }
}

impl Drop for Project {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

fn locked() -> String {
    fs::read_to_string(LIST).unwrap()
}

/// The locked list with a row for each key of [`MET_IN_PROJECT`]: every own key of an empty project is listed.
fn listed() -> String {
    let rows: String = MET_IN_PROJECT.iter().map(|key| format!("{key}  not met in this test project\n")).collect();
    locked() + &rows
}

/// [`listed`] without the row of `key`.
fn without(key: &str) -> String {
    let list = listed();
    let kept: Vec<&str> = list.lines().filter(|l| l.split_whitespace().next() != Some(key)).collect();
    assert_eq!(kept.len() + 1, list.lines().count(), "{key} is a row of the list");
    kept.join("\n")
}

/// The outcome's code, and whether a line holds `text`.
fn says(outcome: &Outcome, text: &str) -> (u8, bool) {
    (outcome.code, outcome.lines.iter().any(|line| line.contains(text)))
}

#[test]
fn locked_list_on_empty_project_misses_the_keys_met_since() {
    let outcome = Project::new("locked").check(&locked());
    assert_eq!((outcome.code, outcome.lines.len()), (1, MET_IN_PROJECT.len()), "{:?}", outcome.lines);
    for (line, key) in outcome.lines.iter().zip(MET_IN_PROJECT) {
        assert!(line.starts_with(&format!("unlisted miss {key}: ")), "{line}");
    }
}

#[test]
fn listed_empty_project_passes() {
    let outcome = Project::new("empty").check(&listed());
    assert_eq!(outcome.code, 0, "{:?}", outcome.lines);
    assert_eq!(outcome.lines.iter().filter(|l| l.starts_with("open ")).count(), 19);
    assert_eq!(
        outcome.lines.last().unwrap(),
        "renvik pending: 19 own keys, 19 open, all listed; 22 keys left to signoff"
    );
}

#[test]
fn stale_row_fails() {
    let project = Project::new("stale");
    project.write("doc/studies/worst_case.md", "# Worst case\n");
    let outcome = project.check(&listed());
    assert_eq!(says(&outcome, "stale row renvik:study:worst_case"), (1, true));
}

#[test]
fn unlisted_miss_fails() {
    let outcome = Project::new("unlisted").check(&without("renvik:view:symbol"));
    assert_eq!(says(&outcome, "unlisted miss renvik:view:symbol"), (1, true));
}

#[test]
fn unknown_own_key_fails() {
    let list = listed() + "renvik:view:nokit_symbol  a symbol of no kit\n";
    let outcome = Project::new("unknown").check(&list);
    assert_eq!(says(&outcome, "renvik:view:nokit_symbol is a key that renvik does not know"), (2, true));
}

#[test]
fn unknown_name_fails() {
    let list = listed() + "nokit:drc  a configuration of no kit\n";
    assert_eq!(says(&Project::new("name").check(&list), "nokit:drc"), (2, true));
}

#[test]
fn key_without_reason_fails() {
    let list = without("renvik:view:symbol") + "\nrenvik:view:symbol\n";
    assert_eq!(says(&Project::new("reason").check(&list), "renvik:view:symbol has no reason"), (2, true));
}

#[test]
fn key_of_wrong_form_fails() {
    for key in ["renvik", "renvik:view:symbol:extra", "renvik::symbol"] {
        let list = without("renvik:view:symbol") + &format!("\n{key}  the xschem symbol is not written\n");
        assert_eq!(says(&Project::new("form").check(&list), "is not a key of the form"), (2, true), "{key}");
    }
}

#[test]
fn key_listed_twice_fails() {
    let list = listed() + "renvik:view:symbol  the symbol again\n";
    assert_eq!(says(&Project::new("twice").check(&list), "listed twice"), (2, true));
}

#[test]
fn missing_list_fails() {
    let project = Project::new("missing");
    assert_eq!(check(&project.0.join(LIST), &project.0).code, 2);
}

/// A project that plants guard_ring_gap, with signoff's faults item of it at `status`.
fn faulted(name: &str, status: &str) -> Project {
    let project = Project::new(name);
    project.write("signoff/comparator.toml", "[[fault]]\nname = \"guard_ring_gap\"\npatch = \"tests/faults/gap.patch\"\n");
    let item = format!(r#"{{"name": "guard_ring_gap", "status": "{status}", "text": "caught"}}"#);
    project.write(
        "build/signoff/comparator/report.json",
        &format!(r#"{{"checks": {{"faults": {{"status": "{status}", "items": [{item}]}}}}}}"#),
    );
    project
}

const GAP: &str = "renvik:fault:guard_ring_gap";

#[test]
fn fault_met_listed_is_stale_and_unlisted_is_met() {
    assert_eq!(says(&faulted("met-listed", "pass").check(&listed()), &format!("stale row {GAP}")), (1, true));
    assert_eq!(says(&faulted("met-unlisted", "pass").check(&without(GAP)), &format!("met {GAP}")), (0, true));
}

#[test]
fn fault_unmet_listed_is_open_and_unlisted_is_a_miss() {
    let open = faulted("unmet-listed", "fail").check(&listed());
    assert_eq!(says(&open, &format!("open {GAP}: build/signoff/comparator/report.json: the faults item")), (0, true));
    assert_eq!(says(&faulted("unmet-unlisted", "fail").check(&without(GAP)), &format!("unlisted miss {GAP}")), (1, true));
}

#[test]
fn fault_needs_its_fault_entry() {
    let project = faulted("entry", "pass");
    project.write("signoff/comparator.toml", "[[fault]]\nname = \"trim_msb_open\"\n");
    assert!(project.condition(GAP).unwrap_err().contains("no [[fault]] named guard_ring_gap"));
}

#[test]
fn report_not_json_leaves_faults_unmet() {
    let project = faulted("garbled", "pass");
    project.write("build/signoff/comparator/report.json", "{\"checks\": ");
    let outcome = project.check(&listed());
    assert_eq!(says(&outcome, &format!("open {GAP}: build/signoff/comparator/report.json is not JSON")), (0, true));
    assert!(project.condition("renvik:rule:guard_ring").is_err());
}

const RULE: &str = "renvik:rule:guard_ring";

/// A stand-in for the guard-ring rule that prints `line` and exits with `code`.
fn rule_stub(project: &Project, line: &str, code: u8) {
    project.write("rules/guard_ring.py", &format!("import sys\nprint({line:?})\nsys.exit({code})\n"));
}

#[test]
fn guard_ring_rule_runs_the_rule_on_the_gds() {
    let project = faulted("rule", "pass");
    assert!(project.condition(RULE).unwrap_err().contains("rules/guard_ring.py does not exist"));
    rule_stub(&project, "pair: ring closed", 0);
    assert!(project.condition(RULE).unwrap_err().contains("build/comparator/comparator.gds does not exist"));
    project.write("build/comparator/comparator.gds", "a stand-in; the stub rule does not read it\n");
    assert_eq!(project.condition(RULE), Ok(()));

    rule_stub(&project, "guard_ring: verdict: gap in the guard ring of pair (Activ)", 1);
    let gap = project.condition(RULE).unwrap_err();
    assert!(gap.contains("exit status: 1") && gap.ends_with("gap in the guard ring of pair (Activ)"), "{gap}");
    rule_stub(&project, "guard_ring: error: the rule crashed (ValueError at line 7 of the rule); no verdict", 2);
    assert!(project.condition(RULE).unwrap_err().contains("exit status: 2"));
    project.write("rules/guard_ring.py", "raise RuntimeError('a crash before any verdict')\n");
    assert!(project.condition(RULE).unwrap_err().contains("exit status: 1"));
}

#[test]
fn guard_ring_rule_needs_the_caught_fault() {
    let project = faulted("rule-fault", "fail");
    rule_stub(&project, "pair: ring closed", 0);
    project.write("build/comparator/comparator.gds", "a stand-in; the stub rule does not read it\n");
    assert!(project.condition(RULE).unwrap_err().contains("the faults item guard_ring_gap is fail"));
}

#[test]
fn guard_ring_rule_fails_on_a_file_that_is_not_gds() {
    let project = faulted("rule-real", "pass");
    project.write("rules/guard_ring.py", &fs::read_to_string("rules/guard_ring.py").unwrap());
    project.write("build/comparator/comparator.gds", "not a GDS stream\n");
    let error = project.condition(RULE).unwrap_err();
    assert!(error.contains("exit status: 2") && !error.contains("gap"), "{error}");
}

#[test]
fn reason_of_two_words_fails_and_of_three_passes() {
    let two = without("renvik:view:symbol") + "\nrenvik:view:symbol  not written\n";
    let outcome = Project::new("two-words").check(&two);
    assert_eq!(says(&outcome, "renvik:view:symbol has a reason of fewer than 3 words"), (2, true));
    let signoff_two = without("comparator:spec:energy") + "\ncomparator:spec:energy  not built\n";
    assert_eq!(Project::new("two-words-signoff").check(&signoff_two).code, 2);
    let three = without("renvik:view:symbol") + "\nrenvik:view:symbol  not written yet\n";
    assert_eq!(Project::new("three-words").check(&three).code, 0);
}

#[test]
fn noise_needs_a_bench_named_noise() {
    const KEY: &str = "renvik:stretch:noise";
    let project = Project::new("noise");
    assert!(project.condition(KEY).unwrap_err().contains("signoff/comparator.toml does not exist"));
    project.write("signoff/comparator.toml", "[[bench]]\nname = \"noise_floor\"\n[[spec]]\nname = \"noise\"\n");
    assert!(project.condition(KEY).unwrap_err().contains("no [[bench]] named noise"));
    project.write("signoff/comparator.toml", "[[bench]]\nname = \"decision\"\n[[bench]]\nname = \"noise\"\n");
    assert_eq!(project.condition(KEY), Ok(()));
    project.write("signoff/comparator.toml", "[[bench]\nname = \"noise\"\n");
    assert!(project.condition(KEY).unwrap_err().contains("is not TOML"));
}

/// A project whose signoff report of the comparator holds `figures` (JSON members).
fn area_project(name: &str, figures: &str) -> Project {
    let project = Project::new(name);
    project.write("build/signoff/comparator/report.json", &format!(r#"{{"figures": {{{figures}}}, "checks": {{}}}}"#));
    project
}

#[test]
fn area_is_a_miss_above_400_um2() {
    const KEY: &str = "renvik:stretch:area";
    assert_eq!(area_project("area-at", r#""comparator.area_um2": 400.0"#).condition(KEY), Ok(()));
    let past = area_project("area-past", r#""comparator.area_um2": 400.01"#).condition(KEY).unwrap_err();
    assert_eq!(past, "comparator.area_um2 is 400.01 um2, above 400 um2");
    let other = area_project("area-other", r#""comparator.wiring_fF": 242.4, "pair.area_um2": 50"#);
    assert!(other.condition(KEY).unwrap_err().ends_with("has no figure comparator.area_um2"));
    let text = area_project("area-text", r#""comparator.area_um2": "350""#);
    assert!(text.condition(KEY).unwrap_err().ends_with("has no figure comparator.area_um2"));
    assert!(area_project("area-zero", r#""comparator.area_um2": 0"#).condition(KEY).unwrap_err().contains("not an area"));
    assert!(Project::new("area-missing").condition(KEY).unwrap_err().contains("report.json does not exist"));
}

const HEADER: &str = "vgs,vds,l,id_w,gm_id,gds_id,cgg_w,cgd_w,cdd_w\n";
const ROW: &str = "0.6,0.6,1.3e-7,1e-6,12,0.1,1e-9,2e-10,3e-10\n";

fn gmid_project(name: &str, last: &str) -> Project {
    let project = Project::new(name);
    for table in ["sg13_lv_nmos_tt", "sg13_lv_nmos_ss", "sg13_lv_nmos_ff", "sg13_lv_pmos_tt", "sg13_lv_pmos_ss"] {
        project.write(&format!("build/gmid/{table}.csv"), &format!("{HEADER}{ROW}"));
    }
    project.write("build/gmid/sg13_lv_pmos_ff.csv", last);
    project
}

#[test]
fn gmid_tables_need_every_column_and_a_row() {
    const KEY: &str = "renvik:sizing:gmid_tables";
    assert_eq!(gmid_project("gmid", &format!("{HEADER}{ROW}")).condition(KEY), Ok(()));
    let no_cdd = format!("{}{ROW}", HEADER.replace(",cdd_w", ""));
    assert!(gmid_project("gmid-cdd", &no_cdd).condition(KEY).unwrap_err().contains("lacks the columns cdd_w"));
    assert!(gmid_project("gmid-head", HEADER).condition(KEY).unwrap_err().contains("no data row"));
    let garbled = format!("{HEADER}0.6,0.6,x,1e-6,12,0.1,1e-9,2e-10,3e-10\n");
    assert!(gmid_project("gmid-row", &garbled).condition(KEY).unwrap_err().contains("garbled"));
    assert!(gmid_project("gmid-one", "").condition(KEY).unwrap_err().starts_with("1 of 6"));
}

#[test]
fn avt_fit_needs_four_numbers() {
    let project = Project::new("avt");
    let fit = r#"{"nmos": {"avt_mv_um": 3.5, "abeta_pct_um": 1.0}, "pmos": {"avt_mv_um": 4.0, "abeta_pct_um": 1.2}}"#;
    project.write("build/mismatch/avt.json", fit);
    assert_eq!(project.condition("renvik:sizing:avt_fit"), Ok(()));
    project.write("build/mismatch/avt.json", &fit.replace("4.0", "\"4.0\""));
    assert!(project.condition("renvik:sizing:avt_fit").unwrap_err().contains("pmos.avt_mv_um"));
}

#[test]
fn prediction_needs_pass_true() {
    let project = Project::new("prediction");
    project.write("build/comparator/prediction_check.json", r#"{"pass": true}"#);
    assert_eq!(project.condition("renvik:prediction:comparator"), Ok(()));
    project.write("build/comparator/prediction_check.json", r#"{"pass": false}"#);
    assert!(project.condition("renvik:prediction:comparator").is_err());
    assert!(project.condition("renvik:prediction:comparator_le200").is_err());
}

#[test]
fn flash3_subckt_needs_its_exact_name() {
    let project = Project::new("flash3");
    project.write("views/flash3/flash3.spice", ".subckt encoder_buf a y\n.ends\n.SUBCKT bubble_correction a y\n.ends\n");
    assert_eq!(project.condition("flash3:bubble_correction"), Ok(()));
    assert!(project.condition("flash3:encoder").is_err());
}
