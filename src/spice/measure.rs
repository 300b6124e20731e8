use std::collections::BTreeMap;

pub const TAG: &str = "UXTC";

/// Values printed by a deck, by tag.
pub type Output = BTreeMap<String, Vec<f64>>;

/// Reads the tagged `echo` lines of a run. Every expected tag must appear once with
/// its count of finite numbers, and no other tagged line may appear.
pub fn parse(text: &str, tags: &[(String, usize)]) -> Result<Output, String> {
    let expected: BTreeMap<&str, usize> = tags.iter().map(|(t, n)| (t.as_str(), *n)).collect();
    let mut output = Output::new();
    for (number, line) in text.lines().enumerate() {
        let mut words = line.split_whitespace();
        if words.next() != Some(TAG) {
            continue;
        }
        let tag = words
            .next()
            .ok_or_else(|| format!("line {}: tagged line without a name", number + 1))?;
        let count = *expected
            .get(tag)
            .ok_or_else(|| format!("line {}: unexpected tag {tag}", number + 1))?;
        let values: Vec<f64> = words
            .map(|w| {
                w.parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite())
                    .ok_or_else(|| format!("line {}: {tag}: '{w}' is not a number", number + 1))
            })
            .collect::<Result<_, _>>()?;
        if values.len() != count {
            return Err(format!(
                "line {}: {tag}: {} values where {count} were expected (a failed measure prints none)",
                number + 1,
                values.len()
            ));
        }
        if output.insert(tag.to_string(), values).is_some() {
            return Err(format!("line {}: {tag} printed twice", number + 1));
        }
    }
    let missing: Vec<&str> = expected.keys().filter(|t| !output.contains_key(**t)).copied().collect();
    if !missing.is_empty() {
        return Err(format!(
            "no values for {} of {} runs, first {}",
            missing.len(),
            expected.len(),
            missing[0]
        ));
    }
    Ok(output)
}

/// The tagged lines alone, which is what the cache keeps.
pub fn tagged_lines(text: &str) -> String {
    let mut out = String::new();
    for line in text.lines() {
        if line.split_whitespace().next() == Some(TAG) {
            out.push_str(line.trim());
            out.push('\n');
        }
    }
    out
}

/// The first error lines of an ngspice log, for a failure message.
pub fn error_lines(text: &str) -> String {
    text.lines()
        .filter(|l| l.contains("Error") || l.contains("error:") || l.contains("failed"))
        .take(4)
        .collect::<Vec<_>>()
        .join(" | ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tags(list: &[(&str, usize)]) -> Vec<(String, usize)> {
        list.iter().map(|(t, n)| (t.to_string(), *n)).collect()
    }

    #[test]
    fn reads_tagged_values() {
        let text = "Circuit: x\nUXTC r1 5.81594E-11 1.8\nnoise\nUXTC r2 -1e-15 0\n";
        let out = parse(text, &tags(&[("r1", 2), ("r2", 2)])).unwrap();
        assert_eq!(out["r1"], vec![5.81594e-11, 1.8]);
        assert_eq!(out["r2"], vec![-1e-15, 0.0]);
    }

    #[test]
    fn failed_measure_fails() {
        // ngspice prints nothing for $&delay when the measure failed
        let text = "Error: measure  delay  trig(TARG) : out of interval\nUXTC r1  1.8\n";
        let err = parse(text, &tags(&[("r1", 2)])).unwrap_err();
        assert!(err.contains("1 values where 2"), "{err}");
    }

    #[test]
    fn missing_tag_fails() {
        let err = parse("UXTC r1 1 2\n", &tags(&[("r1", 2), ("r2", 2)])).unwrap_err();
        assert!(err.contains("r2"), "{err}");
    }

    #[test]
    fn garbled_value_fails() {
        assert!(parse("UXTC r1 1 $&delay\n", &tags(&[("r1", 2)])).is_err());
        assert!(parse("UXTC r1 1 nan\n", &tags(&[("r1", 2)])).is_err());
    }

    #[test]
    fn unexpected_or_repeated_tag_fails() {
        assert!(parse("UXTC r9 1\n", &tags(&[("r1", 1)])).is_err());
        assert!(parse("UXTC r1 1\nUXTC r1 1\n", &tags(&[("r1", 1)])).is_err());
        assert!(parse("UXTC\n", &tags(&[("r1", 1)])).is_err());
    }

    #[test]
    fn keeps_only_tagged_lines() {
        assert_eq!(tagged_lines("a\n  UXTC r1 1 \nb\n"), "UXTC r1 1\n");
    }
}
