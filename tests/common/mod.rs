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
    tagged_values(&text, prefix, count).unwrap_or_else(|e| panic!("{deck}: {e}"))
}

/// The `count` values of the first line whose first word is `prefix`. Rust parses nan and
/// inf as numbers, so a value that is not finite is refused by name.
pub fn tagged_values(text: &str, prefix: &str, count: usize) -> Result<Vec<f64>, String> {
    let line = text
        .lines()
        .find(|l| l.split_whitespace().next() == Some(prefix))
        .ok_or_else(|| format!("no {prefix} line in:\n{text}"))?;
    let values = line
        .split_whitespace()
        .skip(1)
        .map(|w| match w.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(format!("garbled value {w} in: {line}")),
        })
        .collect::<Result<Vec<f64>, String>>()?;
    if values.len() != count {
        return Err(format!("{} values where {count} are due in: {line}", values.len()));
    }
    Ok(values)
}
