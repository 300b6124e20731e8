mod common;

use std::path::{Path, PathBuf};
use std::process::Command;
use uxtempcorrelate::committed;
use uxtempcorrelate::config::Config;
use uxtempcorrelate::designs::{self, Design, Files, Folders, Limit, Outcome, Withheld};
use uxtempcorrelate::flow::MINIMUM_STAGES;
use uxtempcorrelate::liberty::parser;
use uxtempcorrelate::model::Point;
use uxtempcorrelate::paths;

const POINT: &str = "tt_025C_1v80";

// The cold low point, where fa_1 is left out and the comparator's slews are longest
const COLD: &str = "tt_n40C_1v20";

// The kit's default_max_transition, ns
const SLEW_LIMIT: f64 = 1.5;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Merges the committed per-cell files of tt_025C_1v80 without the `left_out` cells into
/// the scratch folder's libraries.
fn folders(scratch: &str, left_out: &[&str]) -> Folders {
    folders_at(scratch, POINT, left_out)
}

/// Merges the committed per-cell files of `at` without the `left_out` cells into the
/// scratch folder's libraries.
fn folders_at(scratch: &str, at: &str, left_out: &[&str]) -> Folders {
    let config = Config::load(&root().join("config")).unwrap();
    let point = config.point(at, false).unwrap();
    let folder = root().join("target/tmp").join(scratch);
    let _ = std::fs::remove_dir_all(&folder);
    let files: Vec<PathBuf> = config
        .cells
        .iter()
        .filter(|c| !left_out.iter().any(|l| c.name.ends_with(l)))
        .map(|c| root().join("liberty").join(at).join(format!("{}.lib", c.name)))
        .collect();
    committed::merge(&config, point, &folder.join("lib").join(format!("{at}.lib")), &files).unwrap();
    Folders {
        libraries: folder.join("lib"),
        designs: root().join("tests/cases/designs"),
        scripts: root().join("scripts"),
        build: folder.join("build"),
    }
}

fn point() -> Point {
    point_named(POINT)
}

fn point_named(name: &str) -> Point {
    let config = Config::load(&root().join("config")).unwrap();
    config.point(name, false).unwrap().clone()
}

fn design(name: &str) -> Design {
    designs::designs(&root().join("tests/cases/designs"))
        .unwrap()
        .into_iter()
        .find(|d| d.name == name)
        .unwrap()
}

#[test]
fn every_design_maps_proves_and_reads_its_sdf_back_at_one_point() {
    let folders = folders("designs_full", &[]);
    for name in ["comparator", "mux_tree", "ripple_adder"] {
        let Outcome::Mapped(variant) = designs::variant(&design(name), &point(), &folders).unwrap() else {
            panic!("{name} was withheld")
        };
        assert!(variant.critical.stages >= MINIMUM_STAGES, "{name}");
        assert!(variant.read_back_change <= designs::READ_BACK_SHARE, "{name}");
        designs::check_mapping(&Files::new(&design(name), POINT, &folders)).unwrap();
    }

    // the same netlists against a library of other text
    let library = folders.libraries.join(format!("{POINT}.lib"));
    let text = std::fs::read_to_string(&library).unwrap();
    std::fs::write(&library, format!("{text}/* edited */\n")).unwrap();
    let error = designs::check_mapping(&Files::new(&design("comparator"), POINT, &folders)).unwrap_err();
    assert!(error.to_string().contains("mapped from another library"), "{error}");
}

#[test]
fn a_run_that_fails_leaves_no_output_of_an_earlier_one() {
    let folders = folders("designs_stale", &[]);
    let comparator = design("comparator");
    let files = Files::new(&comparator, POINT, &folders);
    std::fs::create_dir_all(files.mapped.parent().unwrap()).unwrap();
    for old in [&files.mapped, &files.sdf, &files.record] {
        std::fs::write(old, "from an earlier run\n").unwrap();
    }

    // a library whose nominal temperature is another point's
    let library = folders.libraries.join(format!("{POINT}.lib"));
    let text = std::fs::read_to_string(&library).unwrap();
    let hot = text.replace("  nom_temperature : 25.000000;", "  nom_temperature : 125.000000;");
    assert_ne!(hot, text);
    std::fs::write(&library, hot).unwrap();
    let error = designs::variant(&comparator, &point(), &folders)
        .unwrap_err()
        .to_string();
    assert!(error.contains("does not stand for tt_025C_1v80"), "{error}");
    for old in [&files.mapped, &files.sdf, &files.record] {
        assert!(!old.exists(), "{}", old.display());
    }
    assert!(designs::check_mapping(&files).is_err());
}

#[test]
fn a_library_without_fa_1_withholds_the_adder_only() {
    let folders = folders("designs_no_fa_1", &["fa_1"]);
    assert_eq!(
        designs::variant(&design("ripple_adder"), &point(), &folders).unwrap(),
        Outcome::Withheld(Withheld::Lacking(vec!["sky130_fd_sc_hd__fa_1".into()]))
    );
    assert!(matches!(
        designs::variant(&design("comparator"), &point(), &folders).unwrap(),
        Outcome::Mapped(_)
    ));
}

#[test]
fn a_library_without_nand2_1_withholds_every_design() {
    let folders = folders("designs_no_nand2_1", &["nand2_1"]);
    for name in ["comparator", "mux_tree", "ripple_adder"] {
        let outcome = designs::variant(&design(name), &point(), &folders).unwrap();
        let Outcome::Withheld(Withheld::Lacking(missing)) = outcome else {
            panic!("{name} was mapped without nand2_1")
        };
        assert!(missing.contains(&"sky130_fd_sc_hd__nand2_1".to_string()), "{name}");
    }
}

#[test]
fn the_proof_fails_on_two_swapped_inputs_and_on_a_missing_library() {
    let folders = folders("designs_swapped", &[]);
    let comparator = design("comparator");
    let files = Files::new(&comparator, POINT, &folders);
    let cells = designs::library_cells(&files.library).unwrap();
    designs::map(&comparator, &files, &cells, &folders.scripts).unwrap();
    designs::prove(&comparator, &files, &folders.scripts).unwrap();

    // the deliberate bug, applied to the mapped netlist
    let patch = root().join("tests/cases/designs_faults/comparator_swapped_inputs.patch");
    let status = Command::new("patch")
        .arg(&files.mapped)
        .arg(&patch)
        .output()
        .expect("patch runs");
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stdout));
    assert!(designs::prove(&comparator, &files, &folders.scripts).is_err());
    let log = files.logs.with_extension("equiv.log");
    let log = std::fs::read_to_string(log).unwrap();
    assert!(log.contains("proof did fail"), "{log}");

    // no library to read
    let missing = Files {
        library: files.library.with_file_name("absent.lib"),
        ..Files::new(&comparator, POINT, &folders)
    };
    assert!(designs::prove(&comparator, &missing, &folders.scripts).is_err());
}

#[test]
fn a_garbled_sdf_fails_the_read_back() {
    let folders = folders("designs_garbled_sdf", &[]);
    let comparator = design("comparator");
    let files = Files::new(&comparator, POINT, &folders);
    let cells = designs::library_cells(&files.library).unwrap();
    designs::map(&comparator, &files, &cells, &folders.scripts).unwrap();
    designs::time(&comparator, &files, &folders.scripts.join("sta_time.tcl"), "sta").unwrap();

    // the file cut in the middle of a cell
    let text = std::fs::read_to_string(&files.sdf).unwrap();
    std::fs::write(&files.sdf, &text[..text.len() / 2]).unwrap();
    let error = designs::time(&comparator, &files, &folders.scripts.join("sta_read_sdf.tcl"), "sdf").unwrap_err();
    let log = std::fs::read_to_string(files.logs.with_extension("sdf.log")).unwrap();
    assert!(log.contains("syntax error"), "{error}: {log}");
}

/// OpenSTA on the committed mux2_2 file, S to X with each sense's side state held by case
/// analysis, against a deck of our own at a 0.1 ns slew and 10 fF. The two senses differ
/// by a third or more, so a swapped sense fails.
#[test]
fn mux2_2_keeps_both_senses_of_its_s_arc_against_ngspice() {
    let output = Command::new("sta")
        .args(["-no_splash", "-exit"])
        .arg(root().join("tests/cases/opensta/mux2_2_senses.tcl"))
        .env(
            "UXTC_LIBERTY",
            root().join("liberty/tt_025C_1v80/sky130_fd_sc_hd__mux2_2.lib"),
        )
        .env("UXTC_NETLIST", root().join("tests/cases/opensta/mux2_2_one.v"))
        .output()
        .expect("sta runs");
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success() && output.stderr.is_empty(), "{printed}");

    // OpenSTA's arrivals and the deck's delays, in ns
    let mut opensta = Vec::new();
    for line in printed.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let ["UXTC", name, arrival] = words[..] else {
            panic!("unexpected line from OpenSTA: {line}")
        };
        opensta.push((name.to_string(), arrival.parse::<f64>().unwrap()));
    }
    let names: Vec<&str> = opensta.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(
        names,
        ["positive_rise", "positive_fall", "negative_fall", "negative_rise"]
    );
    let second = common::second_simulation("mux2_2_s_senses.sp", "SECOND", 4);
    for ((name, arrival), seconds) in opensta.iter().zip(second) {
        let deck = seconds * 1e9;
        assert!(
            (arrival - deck).abs() < 0.02 * deck,
            "{name}: OpenSTA {arrival} ns against {deck} ns"
        );
    }
}

/// One mux2_2 driven by ports, its SDF written and read back. With the committed file's
/// conditions both senses of S keep their delays. Without them the second IOPATH line
/// overwrites the first, and X's latest arrival falls from 0.3638 to 0.3104 ns.
#[test]
fn both_senses_of_mux2_2_survive_the_sdf_read_back_only_with_their_conditions() {
    let folder = root().join("target/tmp/mux2_2_sdf");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let committed = root().join("liberty/tt_025C_1v80/sky130_fd_sc_hd__mux2_2.lib");
    let text = std::fs::read_to_string(&committed).unwrap();
    // each timing group's when stands on the line above its sdf_cond
    let lines: Vec<&str> = text.lines().collect();
    let conditioned = |k: usize| {
        let is_cond = |k: usize| lines.get(k).is_some_and(|l| l.trim_start().starts_with("sdf_cond"));
        is_cond(k) || (lines[k].trim_start().starts_with("when") && is_cond(k + 1))
    };
    let bare: String = (0..lines.len())
        .filter(|&k| !conditioned(k))
        .map(|k| format!("{}\n", lines[k]))
        .collect();
    assert_eq!(lines.len() - bare.lines().count(), 4);
    let stripped = folder.join("bare.lib");
    std::fs::write(&stripped, bare).unwrap();

    let one = Design {
        name: "mux2_2_one".into(),
        rtl: root().join("tests/cases/opensta/mux2_2_one.v"),
        instantiated: Default::default(),
        reference: None,
    };
    let scripts = root().join("scripts");
    let change = |library: &Path, name: &str| {
        let files = Files {
            library: library.to_path_buf(),
            mapped: one.rtl.clone(),
            sdf: folder.join(format!("{name}.sdf")),
            record: folder.join(format!("{name}.library")),
            logs: folder.join(name),
        };
        let written = designs::time(&one, &files, &scripts.join("sta_time.tcl"), "sta").unwrap();
        let read = designs::time(&one, &files, &scripts.join("sta_read_sdf.tcl"), "sdf").unwrap();
        designs::read_back_change(&written, &read).unwrap()
    };
    assert!(designs::read_back_holds(change(&committed, "conditions")));
    let lost = change(&stripped, "bare");
    assert!(lost > 0.1, "X moved by {lost} without conditions");
}

/// Both sides of the adder's RTL proof read the same fa_1 model, so a miswired carry or a
/// wrong SUM function in the library would pass it. The proof against the behavioural
/// reference must fail on either.
#[test]
fn the_reference_proof_fails_on_a_miswired_carry_and_on_a_wrong_sum_function() {
    let folders = folders("designs_reference", &[]);
    let adder = design("ripple_adder");
    assert!(adder.reference.is_some());
    let cells = designs::library_cells(&folders.libraries.join(format!("{POINT}.lib"))).unwrap();
    // the RTL proof passes, and only the reference catches the bug
    let reference_failed = |files: &Files| {
        let rtl = std::fs::read_to_string(files.logs.with_extension("equiv.log")).unwrap();
        let log = std::fs::read_to_string(files.logs.with_extension("reference.log")).unwrap();
        rtl.contains("UXTC_EQUIVALENT ripple_adder") && log.contains("proof did fail")
    };

    // the deliberate bug, applied to a copy of the RTL
    let folder = folders.build.join("miswired");
    std::fs::create_dir_all(&folder).unwrap();
    let rtl = folder.join("ripple_adder.v");
    std::fs::copy(&adder.rtl, &rtl).unwrap();
    let patch = root().join("tests/cases/designs_faults/ripple_adder_carry_from_sum.patch");
    let status = Command::new("patch")
        .arg(&rtl)
        .arg(&patch)
        .output()
        .expect("patch runs");
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stdout));
    let miswired = Design { rtl, ..adder.clone() };
    let files = Files {
        mapped: folder.join("mapped.v"),
        logs: folder.join("miswired"),
        ..Files::new(&miswired, POINT, &folders)
    };
    designs::map(&miswired, &files, &cells, &folders.scripts).unwrap();
    assert!(designs::prove(&miswired, &files, &folders.scripts).is_err());
    assert!(reference_failed(&files));

    // a library whose fa_1 sums with XNOR
    let library = folders.libraries.join(format!("{POINT}.lib"));
    let text = std::fs::read_to_string(&library).unwrap();
    assert_eq!(text.matches("function : \"A^B^CIN\";").count(), 1);
    let wrong = folder.join("wrong_sum.lib");
    std::fs::write(
        &wrong,
        text.replace("function : \"A^B^CIN\";", "function : \"!(A^B^CIN)\";"),
    )
    .unwrap();
    let files = Files {
        library: wrong,
        mapped: folder.join("wrong_sum.v"),
        logs: folder.join("wrong_sum"),
        ..Files::new(&adder, POINT, &folders)
    };
    designs::map(&adder, &files, &cells, &folders.scripts).unwrap();
    assert!(designs::prove(&adder, &files, &folders.scripts).is_err());
    assert!(reference_failed(&files));
}

/// One inv_1 driving nand2_1 inputs, whose committed max_capacitance at tt_025C_1v80 is
/// 0.1813 pF. 72 inputs stay inside it, and 74 exceed it by 2.5 fF, which OpenSTA lists.
/// At 73 the excess of 2.3 aF lies inside OpenSTA's own tolerance. So heavy a load also
/// slows the driver past its max_transition, which this test leaves to its own tests.
#[test]
fn a_driver_past_its_max_capacitance_is_listed() {
    let folders = folders("designs_fanout", &[]);
    let folder = folders.build.join("fanout");
    std::fs::create_dir_all(&folder).unwrap();
    let listed = |fanout: usize| {
        let name = format!("inv_1_fanout_{fanout}");
        let netlist = Design {
            name: name.clone(),
            rtl: root().join(format!("tests/cases/opensta/{name}.v")),
            instantiated: Default::default(),
            reference: None,
        };
        let files = Files {
            library: folders.libraries.join(format!("{POINT}.lib")),
            mapped: netlist.rtl.clone(),
            sdf: folder.join(format!("{name}.sdf")),
            record: folder.join(format!("{name}.library")),
            logs: folder.join(&name),
        };
        designs::time(&netlist, &files, &folders.scripts.join("sta_time.tcl"), "sta")
            .unwrap()
            .violations
            .into_iter()
            .filter(|v| v.limit == Limit::Capacitance)
            .collect::<Vec<_>>()
    };
    assert!(listed(72).is_empty());
    let past = listed(74);
    assert_eq!(past.len(), 1, "{past:?}");
    assert_eq!(past[0].limit, Limit::Capacitance);
    assert_eq!(past[0].pin, "driver/Y");
    assert!((past[0].bound - 0.181284).abs() < 5e-7, "{past:?}");
    assert!((past[0].value - 0.183829).abs() < 5e-7, "{past:?}");
}

/// The header's default_max_transition and the max_transition of every input and output
/// pin of one library
fn slew_limits(library: &Path) -> Result<(), String> {
    let group = parser::read_file(library).map_err(|e| e.to_string())?;
    let mut problems = Vec::new();
    match group.simple("default_max_transition").map(str::parse::<f64>) {
        Some(Ok(limit)) if limit == SLEW_LIMIT => {}
        found => problems.push(format!("the header's default_max_transition is {found:?}")),
    }
    let pins = group.groups_of("cell").flat_map(|c| c.groups_of("pin")).count();
    if pins == 0 {
        problems.push("the library holds no pin".to_string());
    }
    for cell in group.groups_of("cell") {
        for pin in cell.groups_of("pin") {
            let direction = pin.simple("direction").unwrap_or("none");
            if !["input", "output"].contains(&direction) {
                problems.push(format!(
                    "{} {} has the direction {direction}",
                    cell.label(),
                    pin.label()
                ));
                continue;
            }
            if !pin.number("max_transition").is_ok_and(|t| t > 0.0) {
                problems.push(format!("{} {} has no max_transition", cell.label(), pin.label()));
            }
        }
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(format!("{}: {}", library.display(), problems.join("; ")))
    }
}

/// The merge of every point's committed per-cell files, as `make libraries` writes them,
/// must carry the kit's slew limit, since OpenSTA checks no slew that the library does
/// not limit.
#[test]
fn every_merged_library_carries_the_kits_slew_limit() {
    let config = Config::load(&root().join("config")).unwrap();
    let mut problems = Vec::new();
    for point in &config.points {
        let folders = folders_at(
            &format!("designs_slew_limit/{}", point.name),
            &point.name,
            left_out_at(&point.name),
        );
        if let Err(problem) = slew_limits(&folders.libraries.join(format!("{}.lib", point.name))) {
            problems.push(problem);
        }
    }
    assert_eq!(config.points.len(), 6);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn the_slew_limit_check_refuses_a_library_without_it() {
    let folders = folders("designs_slew_limit_check", &[]);
    let library = folders.libraries.join(format!("{POINT}.lib"));
    let limited = with_slew_limit(&std::fs::read_to_string(&library).unwrap());
    let check = |text: &str| {
        std::fs::write(&library, text).unwrap();
        slew_limits(&library)
    };
    assert!(check(&limited).is_ok());

    // the header's limit just off 1.5 either way or missing, a pin without its own, no pin,
    // or no file
    let edited = |starts: &str, to: Option<&str>| {
        let mut done = false;
        let mut text = String::new();
        for line in limited.lines() {
            if !done && line.trim_start().starts_with(starts) {
                done = true;
                if let Some(to) = to {
                    text.push_str(&format!("{to}\n"));
                }
            } else {
                text.push_str(&format!("{line}\n"));
            }
        }
        assert!(done, "{starts}");
        text
    };
    let above = edited("default_max_transition :", Some("  default_max_transition : 1.501;"));
    let message = check(&above).unwrap_err();
    assert!(
        message.contains("default_max_transition is Some(Ok(1.501))"),
        "{message}"
    );
    let below = edited("default_max_transition :", Some("  default_max_transition : 1.499;"));
    assert!(check(&below).is_err());
    assert!(check(&edited("default_max_transition :", None)).is_err());
    let unlimited = edited("max_transition :", None);
    assert!(check(&unlimited).unwrap_err().contains("has no max_transition"));
    let empty = check("library (empty) {\n  default_max_transition : 1.5;\n}\n").unwrap_err();
    assert!(empty.contains("holds no pin"), "{empty}");
    std::fs::remove_file(&library).unwrap();
    assert!(slew_limits(&library).is_err());
}

/// Cells that no committed file holds at `point`, each on the pending list
fn left_out_at(point: &str) -> &'static [&'static str] {
    if point == COLD { &["fa_1"] } else { &[] }
}

/// A library's text with the kit's slew limit in its header and on every input and output
/// pin, where the writer has not put it
fn with_slew_limit(text: &str) -> String {
    if text.contains("default_max_transition") {
        return text.to_string();
    }
    let mut limited = String::new();
    for line in text.lines() {
        limited.push_str(line);
        limited.push('\n');
        let trimmed = line.trim_start();
        if trimmed.starts_with("library (") {
            limited.push_str("  default_max_transition : 1.5;\n");
        }
        if trimmed == "direction : \"input\";" || trimmed == "direction : \"output\";" {
            let indent = &line[..line.len() - trimmed.len()];
            limited.push_str(&format!("{indent}max_transition : 1.5;\n"));
        }
    }
    limited
}

/// The comparator at the cold low point, timed with `folders`' library
fn comparator_cold(folders: &Folders) -> Outcome {
    designs::variant(&design("comparator"), &point_named(COLD), folders).unwrap()
}

/// The pins of the comparator past 1.5 ns at the cold low point, with the slews that
/// OpenSTA printed for them, to the three decimals that the pending row names. The slew of
/// _57_/Y reaches the input _62_/A of nand3_4 as well, which has a limit of its own.
fn holds_the_comparators_slews(outcome: &Outcome) {
    let Outcome::Withheld(Withheld::PastLimits(past)) = outcome else {
        panic!(
            "the comparator at {COLD} came out {outcome:?}, where _57_/Y and _80_/Y pass 1.5 ns, so its library sets no slew limit"
        )
    };
    let found: Vec<(&str, String)> = past.iter().map(|v| (v.pin.as_str(), v.figure(v.value))).collect();
    let due = [("_57_/Y", "1.683 ns"), ("_62_/A", "1.683 ns"), ("_80_/Y", "1.919 ns")];
    assert_eq!(found, due.map(|(pin, slew)| (pin, slew.to_string())), "{past:?}");
    assert!(past.iter().all(|v| v.limit == Limit::Transition), "{past:?}");
}

/// The comparator at the cold low point with the merged library as the writer writes it.
/// It must come out withheld once the library carries the kit's slew limit.
#[test]
fn the_comparator_at_the_cold_low_point_is_withheld_for_its_slews() {
    let folders = folders_at("designs_cold_comparator", COLD, left_out_at(COLD));
    holds_the_comparators_slews(&comparator_cold(&folders));
}

/// The same with the kit's slew limit put into a copy of the library, through the
/// pending list and the path step
#[test]
fn a_variant_past_the_slew_limit_is_withheld_by_both_steps_and_stands_on_the_pending_list() {
    let folders = folders_at("designs_cold_limited", COLD, left_out_at(COLD));
    let library = folders.libraries.join(format!("{COLD}.lib"));
    let text = std::fs::read_to_string(&library).unwrap();
    std::fs::write(&library, with_slew_limit(&text)).unwrap();

    // the design step, which leaves its record in place of the netlist and SDF
    let comparator = design("comparator");
    let outcome = comparator_cold(&folders);
    holds_the_comparators_slews(&outcome);
    let Outcome::Withheld(Withheld::PastLimits(past)) = &outcome else {
        unreachable!()
    };
    assert!(past.iter().all(|v| v.bound == SLEW_LIMIT), "{past:?}");
    let files = Files::new(&comparator, COLD, &folders);
    for gone in [&files.mapped, &files.sdf, &files.record] {
        assert!(!gone.exists(), "{}", gone.display());
    }
    assert!(files.withheld().is_file());
    assert!(designs::check_mapping(&files).is_err());

    // the committed pending row, which must name both pins and slews
    let adder = designs::variant(&design("ripple_adder"), &point_named(COLD), &folders).unwrap();
    let outcomes = vec![
        ("comparator".to_string(), COLD.to_string(), outcome.clone()),
        ("ripple_adder".to_string(), COLD.to_string(), adder),
    ];
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    designs::check_pending(&outcomes, &pending).unwrap();
    let key = designs::pending_key("comparator", COLD);
    let without: String = pending
        .lines()
        .filter(|l| !l.starts_with(&key))
        .map(|l| format!("{l}\n"))
        .collect();
    let message = designs::check_pending(&outcomes, &without).unwrap_err();
    assert!(message.contains("has no pending row"), "{message}");

    // the report
    let report = designs::report(&outcomes, "abc", "uxtc designs", "Yosys and OpenSTA");
    assert!(
        report.contains("| comparator | tt_n40C_1v20 | _80_/Y | max_transition | 1.918778 | 1.500000 |"),
        "{report}"
    );

    // the path step, from the design step's record
    let mut config = Config::load(&root().join("config")).unwrap();
    config.points.retain(|p| p.name == COLD);
    let rtl = folders.build.join("rtl");
    std::fs::create_dir_all(&rtl).unwrap();
    std::fs::copy(&comparator.rtl, rtl.join("comparator.v")).unwrap();
    let timed = paths::Folders {
        libraries: folders.libraries.clone(),
        designs: rtl,
        scripts: folders.scripts.clone(),
        decks: root().join("decks/paths"),
        netlists: root().join("tests/cases"),
        build: folders.build.clone(),
    };
    let Outcome::Withheld(why) = outcome else {
        unreachable!()
    };
    let withheld = vec![(
        "comparator".to_string(),
        COLD.to_string(),
        paths::Outcome::Withheld(why),
    )];
    assert_eq!(paths::run_all(&config, &timed, 1).unwrap(), withheld);
    paths::withheld_rows(&withheld, &pending).unwrap();

    // a library written again after the design step
    std::fs::write(&library, format!("{}/* edited */\n", with_slew_limit(&text))).unwrap();
    let error = paths::run_all(&config, &timed, 1).unwrap_err().to_string();
    assert!(error.contains("was written for another library"), "{error}");
}
