use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use uxtempcorrelate::spice::deck::Deck;
use uxtempcorrelate::spice::pool::Simulator;

const DIVIDER: &str = "* divider
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 3k
.control
op
echo \"UXTC divider $&v(out)\"
.endc
.end
";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pool").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(folder.join("models")).unwrap();
    fs::write(folder.join("models/models.lib"), "* stand-in model tree\n").unwrap();
    folder
}

fn simulator(folder: &Path) -> Simulator {
    Simulator::new(
        &folder.join("run"),
        &folder.join("cache"),
        &folder.join("models/models.lib"),
        1,
    )
    .unwrap()
}

fn deck(folder: &Path, text: &str) -> Deck {
    Deck {
        path: folder.join("decks/divider.sp"),
        text: text.to_string(),
        includes: Vec::new(),
        tags: vec![("divider".to_string(), 1)],
        analyses: 1,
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
    let simulator = simulator(&folder);
    let deck = deck(&folder, DIVIDER);

    let first = simulator.run(&deck).unwrap();
    assert!((first["divider"][0] - 1.35).abs() < 1e-9);
    let second = simulator.run(&deck).unwrap();
    assert_eq!(first, second);
    assert_eq!(simulator.summary.model_loads.load(Ordering::Relaxed), 1);
    assert_eq!(simulator.summary.cache_hits.load(Ordering::Relaxed), 1);
}

#[test]
fn garbled_cache_entry_is_run_again() {
    let folder = scratch("garbled");
    let simulator = simulator(&folder);
    let deck = deck(&folder, DIVIDER);
    simulator.run(&deck).unwrap();

    let entries = cache_entries(&folder);
    assert_eq!(entries.len(), 1);
    fs::write(&entries[0], "UXTC divider 1.3x5\n").unwrap();

    let again = simulator.run(&deck).unwrap();
    assert!((again["divider"][0] - 1.35).abs() < 1e-9);
    assert_eq!(simulator.summary.model_loads.load(Ordering::Relaxed), 2);
    assert_eq!(simulator.summary.cache_hits.load(Ordering::Relaxed), 0);
}

/// Runs a deck that must fail, and checks that the error names it and nothing was cached.
fn fails_naming_the_deck(name: &str, text: &str) {
    let folder = scratch(name);
    let simulator = simulator(&folder);
    let error = simulator.run(&deck(&folder, text)).unwrap_err().to_string();
    assert!(error.contains("divider.sp"), "{error}");
    assert!(cache_entries(&folder).is_empty());
}

#[test]
fn failed_measure_fails_naming_the_deck() {
    fails_naming_the_deck(
        "measure",
        "* failed measure
v1 in 0 pwl 0 0 1n 1.8
r1 in out 1k
c1 out 0 1p
.control
tran 10p 2n
meas tran late when v(out)=5 rise=1
echo \"UXTC divider $&late\"
.endc
.end
",
    );
}

#[test]
fn ngspice_error_fails_naming_the_deck() {
    fails_naming_the_deck(
        "exit",
        "* unknown subcircuit
x1 a b nosuchcell
.control
op
echo \"UXTC divider 1\"
.endc
.end
",
    );
}

#[test]
fn missing_tag_fails() {
    fails_naming_the_deck("tag", &DIVIDER.replace("UXTC divider", "UXTC other"));
}
