mod common;

use common::second_simulation;
use std::path::{Path, PathBuf};
use std::process::Command;
use uxtempcorrelate::committed;
use uxtempcorrelate::config::Config;
use uxtempcorrelate::designs;
use uxtempcorrelate::paths::{self, Folders, Outcome, report};

const POINT: &str = "tt_025C_1v80";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The configuration at tt_025C_1v80 alone, and its library merged from the committed
/// per-cell files into a scratch folder
fn merged(scratch: &str) -> (Config, PathBuf) {
    merged_from(scratch, POINT, &[])
}

/// The configuration at tt_025C_1v80 alone, and the committed per-cell files of `source`
/// without the `left_out` cells merged into the scratch folder's tt_025C_1v80 library
fn merged_from(scratch: &str, source: &str, left_out: &[&str]) -> (Config, PathBuf) {
    let mut config = Config::load(&root().join("config")).unwrap();
    let folder = root().join("target/tmp").join(scratch);
    let _ = std::fs::remove_dir_all(&folder);
    let files: Vec<PathBuf> = config
        .cells
        .iter()
        .filter(|c| !left_out.iter().any(|l| c.name.ends_with(l)))
        .map(|c| root().join("liberty").join(source).join(format!("{}.lib", c.name)))
        .collect();
    let point = config.point(source, false).unwrap();
    let merged = folder.join("lib").join(format!("{source}.lib"));
    committed::merge(&config, point, &merged, &files).unwrap();
    for extension in ["lib", "json"] {
        let from = merged.with_extension(extension);
        std::fs::rename(&from, from.with_file_name(format!("{POINT}.{extension}"))).unwrap();
    }
    config.points.retain(|p| p.name == POINT);
    (config, folder)
}

/// Folders for the designs `names` alone, with the committed comparator mapping at tt_025C_1v80
fn comparator_folders(folder: &Path, names: &[&str], recorded: bool) -> Folders {
    let rtl = folder.join("designs");
    std::fs::create_dir_all(&rtl).unwrap();
    for name in names {
        std::fs::copy(
            root().join(format!("tests/cases/designs/{name}.v")),
            rtl.join(format!("{name}.v")),
        )
        .unwrap();
    }
    let mapping = designs::Folders {
        libraries: folder.join("lib"),
        designs: rtl.clone(),
        scripts: root().join("scripts"),
        build: folder.join("build"),
    };
    let mapped = folder.join("build/designs/comparator");
    std::fs::create_dir_all(&mapped).unwrap();
    std::fs::copy(
        root().join("tests/cases/paths/comparator_tt_025C_1v80.v"),
        mapped.join(format!("{POINT}.v")),
    )
    .unwrap();

    // The committed netlist stands for a finished mapping with this library.
    if recorded {
        let files = designs::Files::new(&designs::designs(&rtl).unwrap()[0], POINT, &mapping);
        std::fs::write(&files.record, designs::mapping_record(&files).unwrap()).unwrap();
    }
    Folders {
        libraries: folder.join("lib"),
        designs: rtl,
        scripts: root().join("scripts"),
        decks: root().join("decks/paths"),
        netlists: root().join("tests/cases"),
        build: folder.join("build"),
    }
}

fn sta(script: &Path, environment: &[(&str, &Path)]) -> String {
    let output = Command::new("sta")
        .args(["-no_splash", "-exit"])
        .arg(script)
        .envs(environment.iter().map(|(k, v)| (*k, v.as_os_str())))
        .output()
        .expect("sta runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.stderr.is_empty(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

#[test]
fn the_retiming_removes_the_slew_that_opensta_merges_from_other_arcs() {
    let (config, folder) = merged("paths_two_stage");
    let library = folder.join("lib").join(format!("{POINT}.lib"));
    let netlist = root().join("tests/cases/paths/o2bb2ai_1_two_stage.v");
    let (cells, _) = paths::cells(&config, &library, &root().join("tests/cases")).unwrap();

    // A1_N rising through Y rising, as OpenSTA times it
    let ordinary_tcl = folder.join("ordinary.tcl");
    let ordinary_report = folder.join("ordinary.rpt");
    std::fs::write(
        &ordinary_tcl,
        format!(
            "report_checks -rise_from [get_ports a1_n] -rise_through [get_pins first/Y] -fields {{slew cap input_pins}} -digits 6 > {{{}}}\n",
            ordinary_report.display()
        ),
    )
    .unwrap();
    let top = PathBuf::from("two_stage");
    let run = |retime: &Path| {
        sta(
            &root().join("scripts/sta_retime.tcl"),
            &[
                ("UXTC_LIBERTY", &library),
                ("UXTC_NETLIST", &netlist),
                ("UXTC_TOP", &top),
                ("UXTC_RETIME", retime),
            ],
        )
    };
    run(&ordinary_tcl);
    let ordinary = report::parse(&std::fs::read_to_string(&ordinary_report).unwrap()).unwrap();

    // the same path with the B arcs and A2_N disabled
    let retimed_report = folder.join("retimed.rpt");
    let retime_tcl = folder.join("retime.tcl");
    std::fs::write(
        &retime_tcl,
        paths::retime_script(&ordinary, &cells, std::slice::from_ref(&retimed_report)).unwrap(),
    )
    .unwrap();
    run(&retime_tcl);
    let retimed = report::parse(&std::fs::read_to_string(&retimed_report).unwrap()).unwrap();
    assert!(paths::same_path(&ordinary[0], &retimed[0]));

    // a faster edge at Y and a shorter inverter delay after it
    let first = |r: &report::PathReport| r.stages().unwrap()[0].clone();
    let second = |r: &report::PathReport| r.stages().unwrap()[1].clone();
    let (slow, fast) = (first(&ordinary[0]), first(&retimed[0]));
    assert_eq!(slow.delay_ns, fast.delay_ns, "the arc's own delay does not move");
    assert!(
        fast.slew_ns < 0.8 * slow.slew_ns,
        "{} against {} ns",
        fast.slew_ns,
        slow.slew_ns
    );
    assert!(second(&retimed[0]).delay_ns < second(&ordinary[0]).delay_ns);
}

#[test]
fn a_comparator_path_matches_a_second_deck_of_its_own() {
    let (config, folder) = merged("paths_comparator");

    // the comparator alone, with its committed mapping at tt_025C_1v80
    let folders = comparator_folders(&folder, &["comparator"], true);
    let outcomes = paths::run_all(&config, &folders, 2).unwrap();
    let Outcome::Timed(timed) = &outcomes[0].2 else {
        panic!("the comparator was not timed");
    };
    assert!(paths::misses(&outcomes).is_empty(), "{:?}", paths::misses(&outcomes));
    let path = &timed[0];
    assert_eq!((path.startpoint.as_str(), path.endpoint.as_str()), ("a[3]", "eq"));

    // the second deck's delay within 0.5%
    let printed = second_simulation("comparator_path.sp", "path_delay", 9);
    let second = printed[0] * 1e9;
    let share = (path.ngspice_ns - second).abs() / second;
    assert!(
        share < 0.005,
        "the harness gives {} ns and the second deck {second} ns",
        path.ngspice_ns
    );

    // and each stage's within 1% or 1 ps, from the crossing times that it prints after it
    let crossings = &printed[1..];
    let mut previous = crossings[7] - second * 1e-9;
    assert_eq!(path.stages.len(), crossings.len());
    for (stage, &crossing) in path.stages.iter().zip(crossings) {
        let delay = (crossing - previous) * 1e9;
        previous = crossing;
        let off = (stage.ngspice_ns - delay).abs();
        assert!(
            off < 0.01 * delay || off < 1e-3,
            "{}: the harness gives {} ns and the second deck {delay} ns",
            stage.instance,
            stage.ngspice_ns
        );
    }
}

#[test]
fn a_timed_path_row_on_the_pending_list_fails_the_run() {
    let folder = root().join("target/tmp/paths_pending");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for row in ["uxtc-plan:paths", "uxtc-paths:comparator/tt_025C_1v80"] {
        let pending = folder.join("pending");
        std::fs::write(&pending, format!("{row}    not yet\n")).unwrap();
        let output = Command::new(env!("CARGO_BIN_EXE_uxtc"))
            .current_dir(root())
            .args(["paths", "--pending"])
            .arg(&pending)
            .args(["--output"])
            .arg(folder.join("paths.md"))
            .output()
            .unwrap();
        assert!(!output.status.success());
        let error = String::from_utf8_lossy(&output.stderr);
        assert!(error.contains("accuracy gate") && error.contains(row), "{error}");
        assert!(!folder.join("paths.md").exists());
    }
}

#[test]
fn a_library_without_its_sidecar_fails() {
    let (config, folder) = merged("paths_sidecar");
    let library = folder.join("lib").join(format!("{POINT}.lib"));
    std::fs::remove_file(library.with_extension("json")).unwrap();
    let error = paths::cells(&config, &library, &root().join("tests/cases")).unwrap_err();
    assert!(error.to_string().contains(".json"), "{error}");
}

#[test]
fn a_mapped_design_without_its_netlist_fails() {
    let (config, folder) = merged("paths_no_netlist");
    let designs = folder.join("designs");
    std::fs::create_dir_all(&designs).unwrap();
    std::fs::copy(
        root().join("tests/cases/designs/comparator.v"),
        designs.join("comparator.v"),
    )
    .unwrap();
    let folders = Folders {
        libraries: folder.join("lib"),
        designs,
        scripts: root().join("scripts"),
        decks: root().join("decks/paths"),
        netlists: root().join("tests/cases"),
        build: folder.join("build"),
    };
    let error = paths::run_all(&config, &folders, 1).unwrap_err().to_string();
    assert!(error.contains("no mapped netlist"), "{error}");
}

#[test]
fn a_netlist_without_the_record_of_its_library_fails() {
    let (config, folder) = merged("paths_unrecorded");
    let folders = comparator_folders(&folder, &["comparator"], false);
    let error = paths::run_all(&config, &folders, 1).unwrap_err().to_string();
    assert!(error.contains("no record of a finished uxtc designs run"), "{error}");

    // a record of another library text, and a netlist changed after its record
    let record = folder.join(format!("build/designs/comparator/{POINT}.library"));
    let netlist = record.with_extension("v");
    let files = designs::Files::new(
        &designs::designs(&folders.designs).unwrap()[0],
        POINT,
        &folders.of_designs(),
    );
    let recorded = designs::mapping_record(&files).unwrap();
    let (library, _) = recorded.split_once('\n').unwrap();
    std::fs::write(&record, recorded.replace(library, "library blake3 0000")).unwrap();
    let error = paths::run_all(&config, &folders, 1).unwrap_err().to_string();
    assert!(error.contains("mapped from another library"), "{error}");
    std::fs::write(&record, &recorded).unwrap();
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&netlist, format!("{text}// edited\n")).unwrap();
    let error = paths::run_all(&config, &folders, 1).unwrap_err().to_string();
    assert!(error.contains("has changed since it was mapped"), "{error}");
}

#[test]
fn a_library_of_another_point_fails() {
    let (config, folder) = merged_from("paths_other_point", "tt_125C_1v80", &[]);
    let folders = comparator_folders(&folder, &["comparator"], true);
    let error = paths::run_all(&config, &folders, 1).unwrap_err().to_string();
    assert!(error.contains("operating conditions are tt_125C_1v80"), "{error}");
    assert!(error.contains("does not stand for tt_025C_1v80"), "{error}");
}

#[test]
fn a_withheld_design_needs_the_design_step_row() {
    let (config, folder) = merged_from("paths_withheld", POINT, &["mux2_2"]);
    let folders = comparator_folders(&folder, &["mux_tree"], false);
    let outcomes = paths::run_all(&config, &folders, 1).unwrap();
    assert_eq!(
        outcomes,
        [(
            "mux_tree".to_string(),
            POINT.to_string(),
            Outcome::Withheld(designs::Withheld::Lacking(vec!["sky130_fd_sc_hd__mux2_2".to_string()]))
        )]
    );

    // the design step's row, and no other
    let message = paths::withheld_rows(&outcomes, "").unwrap_err();
    assert!(message.contains("uxtc-designs:mux_tree/tt_025C_1v80"), "{message}");
    assert!(message.contains("lacks mux2_2"), "{message}");
    assert!(paths::withheld_rows(&outcomes, "uxtc-paths:mux_tree/tt_025C_1v80   withheld\n").is_err());
    assert!(paths::withheld_rows(&outcomes, "uxtc-designs:mux_tree/tt_025C_1v80   withheld\n").is_ok());
}
