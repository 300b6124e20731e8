use std::path::Path;
use uxtempcorrelate::spice::pool::Simulator;
use uxtempcorrelate::spice::{Circuit, Run};

/// The former swap variable names `false`, which prints no version and solves nothing, so a
/// simulator that still read it would fail to start.
#[test]
fn the_simulator_runs_ngspice_from_the_path() {
    // This is the only test of its binary, so no other thread reads the environment.
    unsafe { std::env::set_var("UXTC_NGSPICE", "false") };

    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ngspice_path");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("models")).unwrap();
    std::fs::write(folder.join("models/models.lib"), "* stand-in models\n").unwrap();
    let simulator = Simulator::new(
        &folder.join("run"),
        &folder.join("cache"),
        &folder.join("models/models.lib"),
        1,
    )
    .unwrap();

    let circuit = Circuit {
        path: folder.join("decks/circuit.sp"),
        text: "* divider\nv1 in 0 dc 1.8\nr1 in out 1k\nr2 out 0 3k\n.end\n".to_string(),
        includes: Vec::new(),
    };
    let run = Run {
        tag: "divider".to_string(),
        text: "op\necho \"UXTC divider $&v(out)\"\ndestroy all\n".to_string(),
        outcomes: vec![("divider".to_string(), 1)],
        cost: 1.0,
    };
    let outcomes = simulator.run_all(&circuit, &[run], "test").unwrap();
    assert!((outcomes[0].1[0] - 1.35).abs() < 1e-9, "{outcomes:?}");
}
