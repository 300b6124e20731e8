use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use uxtempcorrelate::spice::pool::Simulator;
use uxtempcorrelate::spice::{Circuit, Run};

const DIVIDER: &str = "* divider
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 3k
.end
";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pool").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(folder.join("models")).unwrap();
    fs::write(folder.join("models/models.lib"), "* stand-in models\n").unwrap();
    folder
}

fn simulator(folder: &Path, workers: usize) -> Simulator {
    Simulator::new(
        &folder.join("run"),
        &folder.join("cache"),
        &folder.join("models/models.lib"),
        workers,
    )
    .unwrap()
}

fn circuit(folder: &Path, text: &str) -> Circuit {
    Circuit {
        path: folder.join("decks/circuit.sp"),
        text: text.to_string(),
        includes: Vec::new(),
    }
}

/// A run that sets the supply, solves the operating point and prints the output node.
fn divider_run(tag: &str, supply: f64) -> Run {
    Run {
        tag: tag.to_string(),
        text: format!("alter v1 dc {supply}\nop\necho \"UXTC {tag} $&v(out)\"\ndestroy all\n"),
        outcomes: vec![(tag.to_string(), 1)],
        cost: supply,
    }
}

fn cache_entries(folder: &Path) -> Vec<PathBuf> {
    let mut files = Vec::new();
    let mut stack = vec![folder.join("cache")];
    while let Some(dir) = stack.pop() {
        if !dir.exists() {
            continue;
        }
        for entry in fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                stack.push(path);
            } else {
                files.push(path);
            }
        }
    }
    files
}

#[test]
fn second_run_is_a_cache_hit() {
    let folder = scratch("hit");
    let simulator = simulator(&folder, 1);
    let circuit = circuit(&folder, DIVIDER);
    let run = divider_run("divider", 1.8);

    let first = simulator.run_all(&circuit, std::slice::from_ref(&run), "test").unwrap();
    assert!((first[0].1[0] - 1.35).abs() < 1e-9);
    let second = simulator.run_all(&circuit, &[run], "test").unwrap();
    assert_eq!(first, second);
    assert_eq!(simulator.summary.model_loads.load(Ordering::Relaxed), 1);
    assert_eq!(simulator.summary.runs.load(Ordering::Relaxed), 1);
    assert_eq!(simulator.summary.cached_runs.load(Ordering::Relaxed), 1);
}

/// A cache entry begins with the circuit's title, which names the cell and the point and
/// carries the mark of a point below -40 C.
#[test]
fn a_cache_entry_begins_with_the_circuit_title() {
    let folder = scratch("title");
    let simulator = simulator(&folder, 1);
    let text = DIVIDER.replacen(
        "* divider",
        "* divider at tt_n55C_1v80, model extrapolation below -40 C",
        1,
    );
    let circuit = circuit(&folder, &text);
    simulator
        .run_all(&circuit, &[divider_run("divider", 1.8)], "test")
        .unwrap();
    let entries = cache_entries(&folder);
    assert_eq!(entries.len(), 1);
    let entry = fs::read_to_string(&entries[0]).unwrap();
    assert!(
        entry.starts_with("* divider at tt_n55C_1v80, model extrapolation below -40 C\n"),
        "{entry}"
    );
}

#[test]
fn garbled_cache_entry_is_run_again() {
    let folder = scratch("garbled");
    let simulator = simulator(&folder, 1);
    let circuit = circuit(&folder, DIVIDER);
    let run = divider_run("divider", 1.8);
    simulator.run_all(&circuit, std::slice::from_ref(&run), "test").unwrap();

    let entries = cache_entries(&folder);
    assert_eq!(entries.len(), 1);
    fs::write(&entries[0], "UXTC divider 1.3x5\n").unwrap();

    let again = simulator.run_all(&circuit, &[run], "test").unwrap();
    assert!((again[0].1[0] - 1.35).abs() < 1e-9);
    assert_eq!(simulator.summary.runs.load(Ordering::Relaxed), 2);
    assert_eq!(simulator.summary.cached_runs.load(Ordering::Relaxed), 0);
}

#[test]
fn results_keep_the_input_order_on_two_workers() {
    let folder = scratch("order");
    let simulator = simulator(&folder, 2);
    let circuit = circuit(&folder, DIVIDER);
    // the costs put the runs out of order; the results must not follow them
    let runs: Vec<Run> = [0.4, 1.8, 1.2, 0.8, 1.6, 0.2]
        .iter()
        .enumerate()
        .map(|(k, v)| divider_run(&format!("d{k}"), *v))
        .collect();
    let results = simulator.run_all(&circuit, &runs, "test").unwrap();
    for (result, supply) in results.iter().zip([0.4, 1.8, 1.2, 0.8, 1.6, 0.2]) {
        assert!((result.1[0] - 0.75 * supply).abs() < 1e-9, "{result:?} for {supply} V");
    }
    assert_eq!(simulator.summary.model_loads.load(Ordering::Relaxed), 2);
    simulator.finish().unwrap();
}

/// The ngspice process that a worker keeps, found by its working folder.
fn ngspice_in(folder: &Path) -> u32 {
    let folder = fs::canonicalize(folder).unwrap();
    let found: Vec<u32> = fs::read_dir("/proc")
        .unwrap()
        .filter_map(|e| e.ok()?.file_name().to_str()?.parse::<u32>().ok())
        .filter(|pid| fs::read_link(format!("/proc/{pid}/cwd")).ok().as_deref() == Some(folder.as_path()))
        .filter(|pid| fs::read_to_string(format!("/proc/{pid}/comm")).is_ok_and(|c| c.trim() == "ngspice"))
        .collect();
    assert_eq!(found.len(), 1, "ngspice processes in {}: {found:?}", folder.display());
    found[0]
}

/// User plus system time of a process in clock ticks, fields 14 and 15 of its stat file.
fn own_ticks(pid: u32) -> u64 {
    let stat = fs::read_to_string(format!("/proc/{pid}/stat")).unwrap();
    let fields: Vec<&str> = stat[stat.rfind(')').unwrap() + 2..].split(' ').collect();
    fields[11].parse::<u64>().unwrap() + fields[12].parse::<u64>().unwrap()
}

fn ticks_per_second() -> f64 {
    let output = std::process::Command::new("getconf").arg("CLK_TCK").output().unwrap();
    String::from_utf8_lossy(&output.stdout).trim().parse().unwrap()
}

// Time points of the long run
const LONG_RUN_POINTS: usize = 300_000;

// The run must take at least this many ticks, so that a count of zero, a wrong field or a
// wrong tick rate cannot come within the two ticks of slack below.
const LEAST_TICKS: u64 = 20;

/// The CPU time that the simulator reports is that of its ngspice process, read once the
/// session closes, and nothing before it closes.
#[test]
fn cpu_time_is_that_of_the_closed_ngspice_process() {
    let folder = scratch("cpu");
    let simulator = simulator(&folder, 1);
    let circuit = circuit(&folder, DIVIDER);
    let step_ps = 10;
    let run = Run {
        tag: "long".into(),
        text: format!(
            "tran {step_ps}p {}p 0 {step_ps}p\nmeas tran mean avg v(out)\necho \"UXTC long $&mean\"\ndestroy all\n",
            step_ps * LONG_RUN_POINTS
        ),
        outcomes: vec![("long".into(), 1)],
        cost: 1.0,
    };
    let result = simulator.run_all(&circuit, &[run], "test").unwrap();
    assert!((result[0].1[0] - 1.35).abs() < 1e-6, "{result:?}");
    assert_eq!(
        simulator.cpu_seconds(),
        0.0,
        "CPU time counted before the session closed"
    );

    let ticks = own_ticks(ngspice_in(&folder.join("run/w0")));
    assert!(ticks >= LEAST_TICKS, "the long run took only {ticks} ticks");
    simulator.finish().unwrap();
    let reported = simulator.cpu_seconds() * ticks_per_second();
    eprintln!("ngspice took {ticks} ticks, and the simulator reports {reported}");
    // The process waits idle between the two readings, but the kernel samples CPU time
    // by the tick, so two ticks of slack are allowed.
    assert!(
        reported >= ticks as f64 - 1e-9 && reported <= ticks as f64 + 2.0,
        "the simulator reports {reported} ticks where ngspice took {ticks}"
    );
}

#[test]
fn a_run_that_sets_its_source_does_not_see_the_run_before() {
    let folder = scratch("independent");
    let simulator = simulator(&folder, 1);
    let circuit = circuit(&folder, DIVIDER);
    let alone = simulator.run_all(&circuit, &[divider_run("a", 0.9)], "test").unwrap();
    let other = scratch("independent_group");
    let grouped = self::simulator(&other, 1);
    let circuit = self::circuit(&other, DIVIDER);
    let after = grouped
        .run_all(&circuit, &[divider_run("b", 1.8), divider_run("a", 0.9)], "test")
        .unwrap();
    assert_eq!(alone[0], after[1]);
    assert_eq!(grouped.summary.model_loads.load(Ordering::Relaxed), 1);
}

/// Runs one failing run and checks that the error names a standalone deck holding the run
/// and that nothing was cached.
fn fails_naming_the_deck(name: &str, circuit_text: &str, run: Run) -> String {
    let folder = scratch(name);
    let simulator = simulator(&folder, 1);
    let circuit = circuit(&folder, circuit_text);
    let error = simulator.run_all(&circuit, &[run], "test").unwrap_err().to_string();
    assert!(cache_entries(&folder).is_empty());
    error
}

#[test]
fn failed_measure_fails_naming_the_deck() {
    let run = Run {
        tag: "late".into(),
        text: "tran 10p 2n\nmeas tran late when v(out)=5 rise=1\necho \"UXTC late $&late\"\ndestroy all\n".into(),
        outcomes: vec![("late".into(), 1)],
        cost: 1.0,
    };
    let error = fails_naming_the_deck("measure", DIVIDER, run);
    assert!(error.contains("failed/late.sp"), "{error}");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pool/measure");
    let deck = fs::read_to_string(folder.join("decks/failed/late.sp")).unwrap();
    assert!(
        deck.contains("v1 in 0 dc 1.8") && deck.contains("meas tran late"),
        "{deck}"
    );
    assert!(deck.trim_end().ends_with(".end"), "{deck}");
}

#[test]
fn circuit_error_fails_naming_the_circuit() {
    let text = "* unknown subcircuit\nx1 a b nosuchcell\n.end\n";
    let error = fails_naming_the_deck("circuit", text, divider_run("divider", 1.8));
    assert!(error.contains("circuit.sp"), "{error}");
}

#[test]
fn missing_tag_fails() {
    let mut run = divider_run("divider", 1.8);
    run.outcomes = vec![("other".into(), 1)];
    let error = fails_naming_the_deck("tag", DIVIDER, run);
    assert!(error.contains("failed/divider.sp"), "{error}");
}

#[test]
fn no_workers_is_refused() {
    let folder = scratch("no_workers");
    let models = folder.join("models/models.lib");
    let error = Simulator::new(&folder.join("run"), &folder.join("cache"), &models, 0)
        .err()
        .expect("zero workers is refused");
    assert!(error.to_string().contains("at least one worker"), "{error}");
    assert!(Simulator::new(&folder.join("run"), &folder.join("cache"), &models, 1).is_ok());
}

#[test]
fn each_deck_runs_its_own_circuit_and_keeps_the_input_order() {
    let folder = scratch("each");
    let simulator = simulator(&folder, 2);

    // circuits of other ratios, whose costs put them out of order
    let ratios = [(1.0, 3.0), (3.0, 1.0), (1.0, 1.0), (2.0, 3.0)];
    let decks: Vec<(Circuit, Run)> = ratios
        .iter()
        .enumerate()
        .map(|(k, (upper, lower))| {
            let text = DIVIDER
                .replace("r1 in out 1k", &format!("r1 in out {upper}k"))
                .replace("r2 out 0 3k", &format!("r2 out 0 {lower}k"));
            let mut circuit = circuit(&folder, &text);
            circuit.path = folder.join(format!("decks/circuit{k}.sp"));
            let mut run = divider_run(&format!("d{k}"), 1.8);
            run.cost = [0.2, 1.0, 0.6, 0.4][k];
            (circuit, run)
        })
        .collect();
    let results = simulator.run_each(&decks, "test").unwrap();
    for (result, (upper, lower)) in results.iter().zip(ratios) {
        assert!((result.1[0] - 1.8 * lower / (upper + lower)).abs() < 1e-9, "{result:?}");
    }
    assert_eq!(simulator.summary.model_loads.load(Ordering::Relaxed), 4);
    simulator.finish().unwrap();
}
