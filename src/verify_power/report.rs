use super::bound::{Check, Quantity, worst};
use super::{PointChecks, short_number};
use serde_json::Value;

// Sign-off's figure of the kit median
pub const KIT_MEDIAN_FIGURE: &str = "kit_median_error_tt_025C_1v80_extracted_pct";

/// The kit median at tt_025C_1v80 from sign-off's report.json, in percent
pub fn kit_median(report: &str) -> Result<f64, String> {
    let value: Value = serde_json::from_str(report).map_err(|e| format!("report.json does not read: {e}"))?;
    value["figures"][KIT_MEDIAN_FIGURE]
        .as_f64()
        .filter(|v| v.is_finite())
        .ok_or_else(|| format!("report.json has no figure {KIT_MEDIAN_FIGURE}"))
}

fn cell_of(check: &Check) -> &str {
    crate::flow::short(&check.cell)
}

fn worst_cell(check: Option<&Check>, quantity: Quantity) -> [String; 3] {
    match check {
        Some(c) => [
            format!("{:+.2}%", c.error_pct()),
            format!("{:.2}", c.used()),
            format!("{}, {}, {}", cell_of(c), c.table, c.place),
        ],
        None => [format!("no {} figure", quantity.name()), String::new(), String::new()],
    }
}

/// reports/accuracy.md
pub fn accuracy_report(points: &[PointChecks], median_pct: f64, commit: &str, command: &str, signoff: &str) -> String {
    let mut text = String::new();
    text.push_str("# Accuracy of the libraries\n\n");
    text.push_str(&format!(
        "Written by `{command}` from the runs of `uxtc verify-power` at every point and from sign-off's \
         report of `{signoff}`, at commit {commit}.\n\n"
    ));

    // kit median
    text.push_str("## Kit median\n\n");
    text.push_str(&format!(
        "Sign-off's reference check gives a median error of {median_pct:.2}% for the timing tables \
         at tt_025C_1v80 against the kit's own library (limit 10%).\n\n"
    ));

    // own power check
    text.push_str("## Power check of our own\n\n");
    text.push_str(
        "Each library figure is held to our own ngspice figure within 5% or 1 pW for leakage and \
         5% or 1 fJ for internal energy, whichever is larger. The error is the library's figure less \
         ours, as a share of ours. The use is the difference as a share of the bound, so a use above \
         1 misses. Each row gives the check of its class and point that comes nearest its bound.\n\n",
    );
    text.push_str(
        "| point | class | cells | checks | misses | leakage error | use | set by | energy error | use | set by |\n",
    );
    text.push_str("|---|---|---|---:|---:|---:|---:|---|---:|---:|---|\n");
    for point in points {
        let mut classes: Vec<&str> = point.cells.iter().map(|c| c.class.as_str()).collect();
        classes.dedup();
        let mut seen = Vec::new();
        for class in classes {
            if seen.contains(&class) {
                continue;
            }
            seen.push(class);
            let cells: Vec<&super::CellChecks> = point.cells.iter().filter(|c| c.class == class).collect();
            let checks: Vec<Check> = cells.iter().flat_map(|c| c.checks.iter().cloned()).collect();
            let misses = checks.iter().filter(|c| !c.passes()).count();
            let names: Vec<&str> = cells.iter().map(|c| crate::flow::short(&c.cell)).collect();
            let [leak_error, leak_use, leak_place] = worst_cell(worst(&checks, Quantity::Leakage), Quantity::Leakage);
            let [energy_error, energy_use, energy_place] =
                worst_cell(worst(&checks, Quantity::Energy), Quantity::Energy);
            text.push_str(&format!(
                "| {} | {class} | {} | {} | {misses} | {leak_error} | {leak_use} | {leak_place} | {energy_error} | {energy_use} | {energy_place} |\n",
                point.point,
                names.join(", "),
                checks.len()
            ));
        }
    }
    text.push('\n');

    // misses by name
    let misses: Vec<(&str, &Check)> = points
        .iter()
        .flat_map(|p| p.misses().into_iter().map(move |c| (p.point.as_str(), c)))
        .collect();
    text.push_str("## Misses\n\n");
    if misses.is_empty() {
        text.push_str("No check misses its bound.\n");
    } else {
        for (point, check) in misses {
            text.push_str(&format!(
                "- {} at {point}, {}, {}: library {} against ngspice {} ({:+.2}%)\n",
                cell_of(check),
                check.table,
                check.place,
                short_number(check.library),
                short_number(check.measured),
                check.error_pct()
            ));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_kit_median_comes_from_the_figures() {
        let report = format!(r#"{{"figures": {{"{KIT_MEDIAN_FIGURE}": 6.2151}}}}"#);
        assert!((kit_median(&report).unwrap() - 6.2151).abs() < 1e-12);
        assert!(kit_median(r#"{"figures": {}}"#).unwrap_err().contains("no figure"));
        assert!(kit_median("{\"figures\": ").is_err());
        assert!(kit_median(&format!(r#"{{"figures": {{"{KIT_MEDIAN_FIGURE}": "6.2"}}}}"#)).is_err());
    }
}
