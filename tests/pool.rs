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
    assert!(simulator.cpu_seconds() >= 0.0);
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
