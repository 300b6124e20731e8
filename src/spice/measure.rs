pub const TAG: &str = "UXTC";

/// A run prints exactly one of its outcomes, a tag with its count of finite numbers. We
/// return the outcome's position and values.
pub fn parse(text: &str, outcomes: &[(String, usize)]) -> Result<(usize, Vec<f64>), String> {
    let mut found: Option<(usize, Vec<f64>)> = None;
    for (number, line) in text.lines().enumerate() {
        // tagged lines only
        let mut words = line.split_whitespace();
        if words.next() != Some(TAG) {
            continue;
        }

        // tag among the outcomes
        let tag = words
            .next()
            .ok_or_else(|| format!("line {}: tagged line without a name", number + 1))?;
        let (position, count) = outcomes
            .iter()
            .enumerate()
            .find(|(_, (t, _))| t == tag)
            .map(|(k, (_, n))| (k, *n))
            .ok_or_else(|| format!("line {}: unexpected tag {tag}", number + 1))?;

        // as many finite numbers as expected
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

        // one outcome only
        if found.is_some() {
            return Err(format!("line {}: a second outcome {tag}", number + 1));
        }
        found = Some((position, values));
    }

    // and at least one
    found.ok_or_else(|| {
        let names: Vec<&str> = outcomes.iter().map(|(t, _)| t.as_str()).collect();
        format!("no values printed for {}", names.join(" or "))
    })
}

/// What the cache keeps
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

/// The warning that ngspice prints when neither gmin nor source stepping found an operating
/// point. It then falls back on a transient, whose result we never take. At 1.20 V and
/// -40 C that gave -9.5 nW of leakage for a cell that leaks 7.5 fW.
pub fn unconverged(text: &str) -> Option<&str> {
    text.lines()
        .map(str::trim)
        .find(|l| l.contains("source stepping failed") || l.contains("Transient op started"))
}

/// The first error lines of an ngspice log. ngspice writes "Error:", "ERROR," and
/// "ERROR:" by turns, so the match ignores case.
pub fn error_lines(text: &str) -> String {
    text.lines()
        .filter(|l| {
            let lower = l.to_ascii_lowercase();
            lower.contains("error") || lower.contains("failed")
        })
        .take(4)
        .map(str::trim)
        .collect::<Vec<_>>()
        .join(" | ")
}

/// A failure never reads with an empty reason.
pub fn reason(text: &str) -> String {
    // error lines first
    let errors = error_lines(text);
    if !errors.is_empty() {
        return errors;
    }

    // else the last four printed
    let printed: Vec<&str> = text.lines().map(str::trim).filter(|l| !l.is_empty()).collect();
    if printed.is_empty() {
        return "ngspice printed nothing".to_string();
    }
    let last = &printed[printed.len().saturating_sub(4)..];
    format!("no error line, last printed: {}", last.join(" | "))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outcomes(list: &[(&str, usize)]) -> Vec<(String, usize)> {
        list.iter().map(|(t, n)| (t.to_string(), *n)).collect()
    }

    #[test]
    fn reads_tagged_values() {
        let text = "Circuit: x\nUXTC r1 5.81594E-11 1.8\nnoise\n";
        let out = parse(text, &outcomes(&[("r1", 2)])).unwrap();
        assert_eq!(out, (0, vec![5.81594e-11, 1.8]));
    }

    #[test]
    fn reads_the_outcome_that_was_printed() {
        let list = outcomes(&[("r1", 2), ("r1.still", 1)]);
        assert_eq!(parse("UXTC r1.still 0.3\n", &list).unwrap(), (1, vec![0.3]));
        assert_eq!(parse("UXTC r1 1 2\n", &list).unwrap(), (0, vec![1.0, 2.0]));
        assert!(parse("UXTC r1 1 2\nUXTC r1.still 0.3\n", &list).is_err());
    }

    #[test]
    fn failed_measure_fails() {
        // ngspice prints nothing for $&delay when the measure failed
        let text = "Error: measure  delay  trig(TARG) : out of interval\nUXTC r1  1.8\n";
        let err = parse(text, &outcomes(&[("r1", 2)])).unwrap_err();
        assert!(err.contains("1 values where 2"), "{err}");
    }

    #[test]
    fn missing_tag_fails() {
        let err = parse("UXTC_END r1\n", &outcomes(&[("r1", 2)])).unwrap_err();
        assert!(err.contains("r1"), "{err}");
        assert!(parse("", &outcomes(&[("r1", 2)])).is_err());
    }

    #[test]
    fn garbled_value_fails() {
        assert!(parse("UXTC r1 1 $&delay\n", &outcomes(&[("r1", 2)])).is_err());
        assert!(parse("UXTC r1 1 nan\n", &outcomes(&[("r1", 2)])).is_err());
    }

    #[test]
    fn unexpected_or_repeated_tag_fails() {
        assert!(parse("UXTC r9 1\n", &outcomes(&[("r1", 1)])).is_err());
        assert!(parse("UXTC r1 1\nUXTC r1 1\n", &outcomes(&[("r1", 1)])).is_err());
        assert!(parse("UXTC\n", &outcomes(&[("r1", 1)])).is_err());
    }

    #[test]
    fn error_lines_keep_the_first_four() {
        let text = "ok\nError: a\nwarning\n Error: b\nmeas failed\nError: c\nError: d\n";
        assert_eq!(error_lines(text), "Error: a | Error: b | meas failed | Error: c");
        assert_eq!(error_lines("all well\n"), "");
    }

    /// What ngspice 45 printed in pipe mode when sourcing a circuit whose `.lib` line named
    /// the section xx, which the kit's combined models do not hold.
    const MISSING_SECTION: &str = "\
source /tmp/cli-scratch/build/decks/xx_025C_1v80/sky130_fd_sc_hd__inv_1/circuit.sp
ERROR, library file /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice, section definition xx not found

ERROR: fatal error in ngspice, exit(1)
";

    #[test]
    fn error_lines_keep_ngspice_capital_errors() {
        assert_eq!(
            error_lines(MISSING_SECTION),
            "ERROR, library file /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice, section definition xx not found | ERROR: fatal error in ngspice, exit(1)"
        );
        assert_eq!(reason(MISSING_SECTION), error_lines(MISSING_SECTION));
    }

    #[test]
    fn a_reason_is_never_empty() {
        assert_eq!(
            reason("Circuit: x\n\n one\ntwo\nthree\nfour\nfive\n\n"),
            "no error line, last printed: two | three | four | five"
        );
        assert_eq!(reason("only\n"), "no error line, last printed: only");
        assert_eq!(reason(""), "ngspice printed nothing");
        assert_eq!(reason("\n  \n"), "ngspice printed nothing");
        assert_eq!(reason("note\nError: a\nlast\n"), "Error: a");
    }

    #[test]
    fn failed_source_stepping_is_unconverged() {
        let text = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op finished successfully\n";
        assert_eq!(unconverged(text), Some("Warning: source stepping failed"));
        assert_eq!(
            unconverged("Note: Transient op started\n"),
            Some("Note: Transient op started")
        );
        assert_eq!(unconverged("Note: Starting dynamic gmin stepping\nUXTC r1 1\n"), None);
    }

    #[test]
    fn keeps_only_tagged_lines() {
        assert_eq!(tagged_lines("a\n  UXTC r1 1 \nb\nUXTC_END r1\n"), "UXTC r1 1\n");
    }
}
