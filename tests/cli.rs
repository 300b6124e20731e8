use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cli").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs the built uxtc in the project folder and gives its success, standard output and
/// standard error.
fn uxtc(args: &[&str]) -> (bool, String, String) {
    uxtc_with(args, &[])
}

fn uxtc_with(args: &[&str], environment: &[(&str, String)]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_uxtc"))
        .args(args)
        .envs(environment.iter().map(|(k, v)| (*k, v.as_str())))
        .current_dir(root())
        .output()
        .expect("uxtc runs");
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

#[test]
fn list_prints_every_point_and_cell() {
    let (success, printed, errors) = uxtc(&["list"]);
    assert!(success, "{errors}");
    for point in [
        "tt_n40C_1v80",
        "tt_025C_1v80",
        "tt_125C_1v80",
        "tt_n40C_1v20",
        "tt_025C_1v20",
        "tt_125C_1v20",
    ] {
        assert_eq!(
            printed.lines().filter(|l| l.starts_with(point)).count(),
            1,
            "{point} in\n{printed}"
        );
    }
    for cell in [
        "a21oi_1",
        "mux2_2",
        "fa_1",
        "nand3_4",
        "o2bb2ai_1",
        "clkbuf_8",
        "inv_1",
        "nand2_1",
    ] {
        let name = format!("sky130_fd_sc_hd__{cell} ");
        assert_eq!(
            printed.lines().filter(|l| l.starts_with(&name)).count(),
            1,
            "{cell} in\n{printed}"
        );
    }
}

#[test]
fn list_of_a_missing_or_garbled_configuration_fails() {
    let missing = scratch("missing");
    let (success, printed, errors) = uxtc(&["--config", missing.to_str().unwrap(), "list"]);
    assert!(!success);
    assert!(printed.is_empty(), "{printed}");
    assert!(errors.contains("kit.toml"), "{errors}");

    let garbled = scratch("garbled");
    for name in ["kit.toml", "cells.toml"] {
        std::fs::copy(root().join("config").join(name), garbled.join(name)).unwrap();
    }
    std::fs::write(
        garbled.join("points.toml"),
        "[[point]]\nname = \"tt_025C_1v80\"\nvdd = ",
    )
    .unwrap();
    let (success, printed, errors) = uxtc(&["--config", garbled.to_str().unwrap(), "list"]);
    assert!(!success);
    assert!(printed.is_empty(), "{printed}");
    assert!(errors.contains("points.toml"), "{errors}");
}

#[test]
fn an_unknown_point_names_the_known_points() {
    let (success, _, errors) = uxtc(&["characterize", "--point", "tt_025C_1v50", "--cell", "inv_1"]);
    assert!(!success);
    assert!(errors.contains("unknown point tt_025C_1v50"), "{errors}");
    assert!(
        errors.contains("tt_n40C_1v80, tt_025C_1v80, tt_125C_1v80, tt_n40C_1v20"),
        "{errors}"
    );
}

#[test]
fn an_unknown_process_fails_with_ngspice_own_message() {
    let build = scratch("process_xx");
    let (success, printed, errors) = uxtc(&[
        "--config",
        "tests/cases/config_process_xx",
        "characterize",
        "--point",
        "xx_025C_1v80",
        "--cell",
        "inv_1",
        "-j",
        "1",
        "--build",
        build.to_str().unwrap(),
    ]);
    assert!(!success, "{printed}");
    assert!(
        errors.contains("ngspice ended during source: ERROR, library file"),
        "{errors}"
    );
    assert!(errors.contains("section definition xx not found"), "{errors}");
}

/// RUST_MIN_STACK asks 1 PiB of stack for each thread that uxtc starts, more than any
/// address space holds, so the pool's first thread fails as a thread does past the
/// machine's limit. The test thus takes none of the shared machine's process slots.
fn uxtc_without_threads(args: &[&str]) -> (bool, String, String) {
    uxtc_with(args, &[("RUST_MIN_STACK", (1u64 << 50).to_string())])
}

#[test]
fn a_worker_count_that_cannot_start_names_the_count() {
    let build = scratch("workers");
    let report = build.join("report.md").display().to_string();
    let build = build.display().to_string();
    let cell_point = ["--point", "tt_025C_1v80", "--cell", "inv_1"];
    for command in [
        [&["characterize"][..], &cell_point].concat(),
        [&["step-check"][..], &cell_point].concat(),
        vec!["supply-sweep", "--output", &report],
        vec!["designs", "--output", &report],
        vec!["paths", "--output", &report],
    ] {
        let args = [&command[..], &["-j", "64", "--build", &build]].concat();
        let (success, printed, errors) = uxtc_without_threads(&args);
        assert!(!success, "{}: {printed}", command[0]);
        assert_eq!(
            errors,
            "uxtc: error: -j 64: cannot start 64 workers \
             (Resource temporarily unavailable (os error 11)); give a smaller -j\n",
            "{}",
            command[0]
        );
    }
}
