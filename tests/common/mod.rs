use std::path::Path;
use std::process::Command;

/// Runs one deck from its folder, whose .spiceinit keeps ngspice on one thread.
pub fn ngspice(folder: &Path, deck: &str) -> String {
    assert!(
        folder.join(".spiceinit").is_file(),
        "{} has no .spiceinit",
        folder.display()
    );
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(folder)
        .output()
        .expect("ngspice runs");
    assert!(output.status.success(), "ngspice failed on {deck}");
    String::from_utf8_lossy(&output.stdout).into_owned()
}

/// The values of the line that a deck in `tests/cases/second_simulation` tags with `prefix`.
pub fn second_simulation(deck: &str, prefix: &str, count: usize) -> Vec<f64> {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/second_simulation");
    let text = ngspice(&folder, deck);
    let line = text
        .lines()
        .find(|l| l.split_whitespace().next() == Some(prefix))
        .unwrap_or_else(|| panic!("no {prefix} line in:\n{text}"));
    let values: Vec<f64> = line
        .split_whitespace()
        .skip(1)
        .map(|w| w.parse().unwrap_or_else(|_| panic!("garbled value {w} in {line}")))
        .collect();
    assert_eq!(values.len(), count, "{line}");
    values
}
