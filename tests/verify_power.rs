mod common;

use common::second_simulation;
use serde_json::Value;
use std::path::{Path, PathBuf};
use std::process::Command;
use uxtempcorrelate::config::Config;
use uxtempcorrelate::flow::check_library_point;
use uxtempcorrelate::liberty::{cells_from_library, read_file};
use uxtempcorrelate::model::{CellModel, Table};

const POINT: &str = "tt_025C_1v80";
const INV: &str = "sky130_fd_sc_hd__inv_1";
const NAND: &str = "sky130_fd_sc_hd__nand2_1";
const A21OI: &str = "sky130_fd_sc_hd__a21oi_1";

// nand2_1's group for A while B is low, the one state in which A switches no output
const STILL_A: &str = "internal_power () {\n        when : \"!B\";";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Runs uxtc from the project's root; gives its success and everything that it printed.
fn uxtc<I, S>(args: I) -> (bool, String)
where
    I: IntoIterator<Item = S>,
    S: AsRef<std::ffi::OsStr>,
{
    let output = Command::new(env!("CARGO_BIN_EXE_uxtc"))
        .current_dir(root())
        .args(args)
        .output()
        .expect("uxtc runs");
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output.status.success(), text)
}

/// A fresh scratch folder holding the library of `cells` merged from the committed
/// per-cell files, with its sidecar beside it
fn merged(name: &str, cells: &[&str]) -> PathBuf {
    merged_at(name, POINT, cells)
}

fn merged_at(name: &str, point: &str, cells: &[&str]) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("verify_power").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = folder.join(format!("{point}.lib"));
    let mut args = vec![
        "merge".into(),
        "--point".into(),
        point.into(),
        "--output".into(),
        output.clone().into_os_string(),
    ];
    args.extend(
        cells
            .iter()
            .map(|cell| root().join(format!("liberty/{point}/{cell}.lib")).into_os_string()),
    );
    let (ok, text) = uxtc(args);
    assert!(ok, "{text}");
    assert!(output.with_extension("json").is_file(), "{text}");
    folder
}

fn library(folder: &Path) -> PathBuf {
    folder.join(format!("{POINT}.lib"))
}

fn results(folder: &Path) -> PathBuf {
    folder.join("build").join("power").join(format!("{POINT}.json"))
}

/// Where the cell's group starts in the merged text
fn cell_start(text: &str, cell: &str) -> usize {
    text.find(&format!("cell (\"{cell}\")"))
        .unwrap_or_else(|| panic!("the merged library has no {cell}"))
}

/// Replaces the first `old` inside the cell's group of the merged library.
fn edit(folder: &Path, cell: &str, old: &str, new: &str) {
    let path = library(folder);
    let mut text = std::fs::read_to_string(&path).unwrap();
    let start = cell_start(&text, cell);
    let at = start
        + text[start..]
            .find(old)
            .unwrap_or_else(|| panic!("{cell} holds no {old:?}"));
    text.replace_range(at..at + old.len(), new);
    std::fs::write(&path, text).unwrap();
}

/// The lines of the whole group that the first `opening` inside the cell begins
fn group_lines(text: &str, cell: &str, opening: &str) -> std::ops::Range<usize> {
    let start = cell_start(text, cell);
    let at = start
        + text[start..]
            .find(opening)
            .unwrap_or_else(|| panic!("{cell} holds no {opening:?}"));
    let line = text[..at].rfind('\n').map_or(0, |k| k + 1);
    let mut depth = 0;
    let mut end = None;
    for (k, c) in text[at..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    end = Some(at + k + 1);
                    break;
                }
            }
            _ => {}
        }
    }
    let end = end.expect("the group closes");
    let end = if text[end..].starts_with('\n') { end + 1 } else { end };
    line..end
}

fn cut_group(folder: &Path, cell: &str, opening: &str) {
    let path = library(folder);
    let mut text = std::fs::read_to_string(&path).unwrap();
    let lines = group_lines(&text, cell, opening);
    text.replace_range(lines, "");
    std::fs::write(&path, text).unwrap();
}

/// Writes a second copy of the group right after it.
fn double_group(folder: &Path, cell: &str, opening: &str) {
    let path = library(folder);
    let mut text = std::fs::read_to_string(&path).unwrap();
    let lines = group_lines(&text, cell, opening);
    let copy = text[lines.clone()].to_string();
    text.insert_str(lines.end, &copy);
    std::fs::write(&path, text).unwrap();
}

/// Runs the power check of one cell on the scratch folder's library, with its own build.
fn verify(folder: &Path, cell: &str, extra: &[&str]) -> (bool, String) {
    verify_at(folder, POINT, cell, extra)
}

fn verify_at(folder: &Path, point: &str, cell: &str, extra: &[&str]) -> (bool, String) {
    let mut args: Vec<std::ffi::OsString> = ["verify-power", "--point", point, "--cell", cell, "-j", "2"]
        .iter()
        .map(|s| s.into())
        .collect();
    args.extend(["--libraries".into(), folder.as_os_str().to_owned()]);
    args.extend(["--build".into(), folder.join("build").into_os_string()]);
    if !extra.contains(&"--pending") {
        args.extend(["--pending".into(), "/dev/null".into()]);
    }
    args.extend(extra.iter().map(|s| s.into()));
    uxtc(args)
}

fn refused(folder: &Path, cell: &str, extra: &[&str]) -> String {
    let (ok, text) = verify(folder, cell, extra);
    assert!(!ok, "the power check passed:\n{text}");
    assert!(
        !results(folder).exists(),
        "a failed check wrote {}",
        results(folder).display()
    );
    text
}

fn checks_of(folder: &Path) -> Vec<Value> {
    let path = results(folder);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let value: Value = serde_json::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert_eq!(value["point"], POINT);
    let cells = value["cells"].as_array().expect("cells");
    assert_eq!(cells.len(), 1, "{value}");
    assert_eq!(cells[0]["cell"], INV);
    cells[0]["checks"].as_array().expect("checks").clone()
}

fn check<'a>(checks: &'a [Value], table: &str, place: &str) -> &'a Value {
    checks
        .iter()
        .find(|c| c["table"] == table && c["place"].as_str().is_some_and(|p| p.starts_with(place)))
        .unwrap_or_else(|| panic!("no check of {table} at {place} in {checks:?}"))
}

fn figure(check: &Value, name: &str) -> f64 {
    check[name]
        .as_f64()
        .filter(|v| v.is_finite())
        .unwrap_or_else(|| panic!("{name} is no number in {check}"))
}

fn relative(ours: f64, second: f64) -> f64 {
    (ours - second).abs() / second.abs()
}

fn committed_inverter() -> CellModel {
    let path = root().join(format!("liberty/{POINT}/{INV}.lib"));
    let group = read_file(&path).unwrap_or_else(|e| panic!("{e}"));
    cells_from_library(&group).expect("the committed file reads").remove(0)
}

/// Bilinear interpolation inside the first cell of a table, in pJ
fn first_cell(table: &Table, slew: f64, load: f64) -> f64 {
    let across = (slew - table.index_1[0]) / (table.index_1[1] - table.index_1[0]);
    let down = (load - table.index_2[0]) / (table.index_2[1] - table.index_2[0]);
    let value = |i: usize, j: usize| table.values[i][j];
    let near = value(0, 0) + down * (value(0, 1) - value(0, 0));
    let far = value(1, 0) + down * (value(1, 1) - value(1, 0));
    near + across * (far - near)
}

#[test]
fn inv_1_passes_and_writes_every_check() {
    let folder = merged("pass", &[INV]);
    let (ok, text) = verify(&folder, "inv_1", &[]);
    assert!(ok, "{text}");
    assert!(text.contains(&format!("9 checks at {POINT}")), "{text}");

    // two states, the mean and six energy places
    let checks = checks_of(&folder);
    assert_eq!(checks.len(), 9, "{checks:?}");
    for c in &checks {
        assert_eq!(c["cell"], INV, "{c}");
        figure(c, "library");
        figure(c, "measured");
    }
    let leakage: Vec<&Value> = checks.iter().filter(|c| c["quantity"] == "leakage").collect();
    let energy: Vec<&Value> = checks.iter().filter(|c| c["quantity"] == "energy").collect();
    assert_eq!((leakage.len(), energy.len()), (3, 6), "{checks:?}");
    for edge in ["rise", "fall"] {
        for place in ["first cell", "middle cell", "last cell"] {
            check(&checks, &format!("pin (Y) internal_power of A, {edge}_power"), place);
        }
    }

    // the library's side, read from the committed file
    let cell = committed_inverter();
    let states: Vec<f64> = ["!A", "A"]
        .iter()
        .map(|when| {
            let state = cell.leakage.iter().find(|s| s.when == *when).expect("both states");
            let found = check(&checks, &format!("leakage_power when {when}"), "static");
            assert!(
                relative(figure(found, "library"), state.value * 1e-9) < 1e-6,
                "{found} against {} nW",
                state.value
            );
            state.value * 1e-9
        })
        .collect();
    let mean = check(&checks, "cell_leakage_power", "mean of 2 states");
    assert!(
        relative(figure(mean, "library"), 0.5 * (states[0] + states[1])) < 1e-6,
        "{mean}"
    );
    let power = &cell.outputs[0].internal_power[0];
    let slew = (power.rise_power.index_1[0] * power.rise_power.index_1[1]).sqrt();
    let load = (power.rise_power.index_2[0] * power.rise_power.index_2[1]).sqrt();
    for (edge, table) in [("rise", &power.rise_power), ("fall", &power.fall_power)] {
        let found = check(
            &checks,
            &format!("pin (Y) internal_power of A, {edge}_power"),
            "first cell",
        );
        let by_hand = first_cell(table, slew, load) * 1e-12;
        assert!(
            (figure(found, "library") - by_hand).abs() < 1e-6 * by_hand.abs(),
            "{found} against {by_hand} J"
        );
    }
}

#[test]
fn a_values_row_cut_short_names_the_cell_and_table() {
    let folder = merged("cut_row", &[INV]);

    // second row of the first rise_power table, cut to three entries
    let text = std::fs::read_to_string(library(&folder)).unwrap();
    let start = cell_start(&text, INV);
    let table = start
        + text[start..]
            .find("rise_power (")
            .expect("inv_1 has a rise_power table");
    let values = table + text[table..].find("values (").unwrap();
    let row_start = values + text[values..].find('\n').unwrap() + 1;
    let row = text[row_start..]
        .lines()
        .next()
        .unwrap()
        .trim()
        .trim_end_matches('\\')
        .trim();
    let entries: Vec<&str> = row.trim_end_matches(',').trim_matches('"').split(", ").collect();
    assert_eq!(entries.len(), 7, "{row}");
    let cut = format!("\"{}\"", entries[..3].join(", "));
    edit(&folder, INV, row.trim_end_matches(','), &cut);
    let text = refused(&folder, "inv_1", &[]);
    assert!(
        text.contains(INV) && text.contains("pin (Y)") && text.contains("internal_power of A: rise_power"),
        "{text}"
    );
}

#[test]
fn a_missing_internal_power_names_the_cell_and_pin() {
    let folder = merged("no_internal_power", &[INV]);
    cut_group(&folder, INV, "internal_power () {");
    let text = refused(&folder, "inv_1", &[]);
    assert!(
        text.contains(INV) && text.contains("pin (Y)") && text.contains("no internal_power"),
        "{text}"
    );
}

#[test]
fn a_missing_leakage_state_names_the_cell_and_its_count() {
    let state = "    leakage_power () {\n      when : \"A\";\n      value : 0.0027110100;\n    }\n";

    // the mean left as it was
    let folder = merged("no_leakage_state", &[INV]);
    edit(&folder, INV, state, "");
    let text = refused(&folder, "inv_1", &[]);
    assert!(text.contains(INV) && text.contains("cell_leakage_power"), "{text}");

    // the mean of the one state left
    let folder = merged("one_leakage_state", &[INV]);
    edit(&folder, INV, state, "");
    edit(
        &folder,
        INV,
        "cell_leakage_power : 0.0014595710;",
        "cell_leakage_power : 0.00020813200;",
    );
    let text = refused(&folder, "inv_1", &[]);
    assert!(
        text.contains(INV) && text.contains("leakage_power has 1 of the 2 input states"),
        "{text}"
    );
}

#[test]
fn a_leakage_state_of_another_pin_names_the_cell() {
    let folder = merged("foreign_pin", &[INV]);
    edit(&folder, INV, "when : \"A\";", "when : \"A&B\";");
    let text = refused(&folder, "inv_1", &[]);
    assert!(
        text.contains(INV) && text.contains("leakage_power when \"A&B\" names B"),
        "{text}"
    );
}

#[test]
fn an_input_table_in_a_switching_state_names_the_table() {
    let folder = merged("switching_still", &[NAND]);
    edit(&folder, NAND, "when : \"!B\";", "when : \"B\";");
    let text = refused(&folder, "nand2_1", &[]);
    assert!(
        text.contains(NAND) && text.contains("pin (A) internal_power when B") && text.contains("switches Y"),
        "{text}"
    );
}

#[test]
fn a_missing_still_group_names_the_pin_and_state() {
    let folder = merged("no_still_group", &[NAND]);
    cut_group(&folder, NAND, STILL_A);
    let text = refused(&folder, "nand2_1", &[]);
    assert!(
        text.contains(NAND) && text.contains("pin (A) has no internal_power when !B"),
        "{text}"
    );
}

#[test]
fn a_still_group_given_twice_names_the_pin_and_state() {
    let folder = merged("still_group_twice", &[NAND]);
    double_group(&folder, NAND, STILL_A);
    let text = refused(&folder, "nand2_1", &[]);
    assert!(
        text.contains(NAND) && text.contains("pin (A) internal_power when !B stands twice"),
        "{text}"
    );
}

#[test]
fn a_missing_measurement_names_the_cell_and_table() {
    let folder = merged("short_echo", &[INV]);
    let decks = folder.join("decks");
    std::fs::create_dir_all(&decks).unwrap();
    for entry in std::fs::read_dir(root().join("decks/power")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, decks.join(path.file_name().unwrap())).unwrap();
    }
    let energy = decks.join("energy.sp");
    let text = std::fs::read_to_string(&energy).unwrap();
    let echo = "echo \"UXTC {tag} $&energy $&window\"";
    assert!(text.contains(echo), "{text}");
    std::fs::write(&energy, text.replace(echo, "echo \"UXTC {tag} $&energy\"")).unwrap();

    let text = refused(&folder, "inv_1", &["--decks", decks.to_str().unwrap()]);
    assert!(
        text.contains(INV)
            && (text.contains("pin (Y) internal_power of A, rise_power")
                || text.contains("pin (Y) internal_power of A, fall_power"))
            && text.contains("1 values where 2"),
        "{text}"
    );
}

/// Leakage of A low and the energy of Y rising at the first cell, against a deck that
/// shares only the netlist and the models with the power check
#[test]
fn inv_1_leakage_and_energy_match_a_second_simulation() {
    // The deck runs beside the power check to save its seconds of model loading.
    let deck = std::thread::spawn(|| second_simulation("inv_1_power.sp", "POWER", 4));
    let folder = merged("second", &[INV]);
    let (ok, text) = verify(&folder, "inv_1", &[]);
    assert!(ok, "{text}");
    let checks = checks_of(&folder);
    let [low, high, rising, window] = deck.join().expect("the second deck runs")[..] else {
        unreachable!()
    };
    assert!(window >= 0.25e-9, "window {window} s");

    // leakage of both states
    let low_check = check(&checks, "leakage_power when !A", "static");
    let high_check = check(&checks, "leakage_power when A", "static");
    let measured_low = figure(low_check, "measured");
    let measured_high = figure(high_check, "measured");
    assert!(relative(measured_low, low) < 0.01, "{low_check} against {low} W");
    assert!(relative(measured_high, high) < 0.01, "{high_check} against {high} W");
    assert!(relative(measured_high, low) > 0.5, "the states are alike");
    let mean = check(&checks, "cell_leakage_power", "mean of 2 states");
    assert!(
        relative(figure(mean, "measured"), 0.5 * (low + high)) < 0.01,
        "{mean} against {low} and {high} W"
    );

    // energy of Y rising, the place that the deck assumes
    let table = "pin (Y) internal_power of A, rise_power";
    let rise = check(&checks, table, "first cell");
    assert_eq!(rise["place"], "first cell, slew 0.015182 ns, load 0.00081706 pF");
    let measured = figure(rise, "measured");
    assert!(relative(measured, rising) < 0.01, "{rise} against {rising} J");

    // a swapped edge or a factor of 2 stands far outside 1%
    let fall = check(&checks, "pin (Y) internal_power of A, fall_power", "first cell");
    assert!(
        relative(figure(fall, "measured"), rising) > 0.5,
        "{fall} against {rising} J"
    );
    assert!(relative(2.0 * measured, rising) > 0.5 && relative(0.5 * measured, rising) > 0.3);
    assert!(relative(2.0 * measured_low, low) > 0.5 && relative(0.5 * measured_low, low) > 0.3);
}

#[test]
fn a_pending_row_fails_before_any_simulation() {
    let folder = merged("pending", &[INV]);
    let pending = root().join("tests/cases/verify_power/pending");
    let row = "uxtc-plan:verify-power";
    assert!(std::fs::read_to_string(&pending).unwrap().starts_with(row));
    let text = refused(&folder, "inv_1", &["--pending", pending.to_str().unwrap()]);
    assert!(text.contains("accuracy gate") && text.contains(row), "{text}");
    assert!(!folder.join("build").exists(), "the refused check simulated");
}

/// The 125 C a21oi_1 data relabelled for -40 C pass the point check, so that only our
/// comparison of the figures can catch them.
#[test]
fn hot_figures_under_cold_conditions_miss_the_leakage_bound() {
    let hot = "tt_125C_1v80";
    let cold = "tt_n40C_1v80";
    let folder = merged_at("hot_as_cold", hot, &[A21OI]);
    let hot_library = folder.join(format!("{hot}.lib"));
    let cold_library = folder.join(format!("{cold}.lib"));

    // the library text at the cold point
    let mut text = std::fs::read_to_string(&hot_library).unwrap();
    for (from, to) in [
        ("  nom_temperature : 125.00000;", "  nom_temperature : -40.000000;"),
        ("    temperature : 125.00000;", "    temperature : -40.000000;"),
        ("(1.8 V, 125 C)", "(1.8 V, -40 C)"),
        (hot, cold),
    ] {
        assert!(text.contains(from), "the merged library holds no {from:?}");
        text = text.replace(from, to);
    }
    std::fs::write(&cold_library, text).unwrap();

    // the sidecar at the cold point
    let sidecar = std::fs::read_to_string(hot_library.with_extension("json")).unwrap();
    let mut value: Value = serde_json::from_str(&sidecar.replace(hot, cold)).unwrap();
    for cell in value["cells"].as_array_mut().expect("cells") {
        assert_eq!(cell["point"]["name"], cold, "{cell}");
        cell["point"]["temp"] = (-40.0).into();
    }
    std::fs::write(
        cold_library.with_extension("json"),
        serde_json::to_string_pretty(&value).unwrap(),
    )
    .unwrap();
    std::fs::remove_file(&hot_library).unwrap();
    std::fs::remove_file(hot_library.with_extension("json")).unwrap();

    // the point check lets it through
    let config = Config::load(&root().join("config")).unwrap();
    let point = config.point(cold, false).unwrap();
    assert_eq!(point.temp, -40.0);
    check_library_point(&cold_library, point).unwrap_or_else(|e| panic!("{e}"));

    // the power check at -40 C
    let (ok, text) = verify_at(&folder, cold, "a21oi_1", &[]);
    assert!(!ok, "the power check passed:\n{text}");
    let line = format!("leakage misses the bound in {A21OI}");
    assert!(text.lines().any(|l| l.starts_with(&line)), "{text}");

    // the library's mean stands far above ours, as hot leakage would
    let results = folder.join("build").join("power").join(format!("{cold}.json"));
    let value: Value = serde_json::from_str(&std::fs::read_to_string(&results).unwrap()).unwrap();
    let checks = value["cells"][0]["checks"].as_array().expect("checks");
    let mean = check(checks, "cell_leakage_power", "mean of 8 states");
    assert!(figure(mean, "library") > 10.0 * figure(mean, "measured"), "{mean}");
}
