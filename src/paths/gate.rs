use super::{Outcome, Timed};
use crate::designs::{design_rows, pending_key, pending_problem};

// The gate
pub const RETIMED_SHARE: f64 = 0.10;
pub const ORDINARY_SHARE: f64 = 0.10;

pub fn retimed_error(retimed: f64, ngspice: f64) -> f64 {
    (retimed - ngspice) / retimed
}

pub fn ordinary_error(ordinary: f64, ngspice: f64) -> f64 {
    (ordinary - ngspice) / ngspice
}

/// ngspice within 10% of the retimed arrival, and the ordinary arrival at most 10% below
/// ngspice
pub fn passes(retimed: f64, ordinary: f64, ngspice: f64) -> bool {
    retimed_error(retimed, ngspice).abs() <= RETIMED_SHARE && ordinary_error(ordinary, ngspice) >= -ORDINARY_SHARE
}

/// The path whose retimed arrival lies furthest from ngspice, the first of equals
pub fn worst(paths: &[Timed]) -> Option<&Timed> {
    paths.iter().fold(None, |worst: Option<&Timed>, path| match worst {
        Some(w) if w.retimed_error().abs() >= path.retimed_error().abs() => Some(w),
        _ => Some(path),
    })
}

/// Paths that miss the gate, each with its figures
pub fn misses(outcomes: &[(String, String, Outcome)]) -> Vec<String> {
    let mut misses = Vec::new();
    for (design, point, outcome) in outcomes {
        if let Outcome::Timed(paths) = outcome {
            if paths.is_empty() {
                misses.push(format!("{design} at {point}: no kept path"));
            }
            for t in paths {
                if !passes(t.retimed_ns, t.ordinary_ns, t.ngspice_ns) {
                    misses.push(format!(
                        "{design} at {point}, path {} ({} to {}): ngspice {:.4} ns, retimed {:.4} ns ({:+.2}%), ordinary {:.4} ns ({:+.2}% against ngspice)",
                        t.rank,
                        t.startpoint,
                        t.endpoint,
                        t.ngspice_ns,
                        t.retimed_ns,
                        100.0 * t.retimed_error(),
                        t.ordinary_ns,
                        100.0 * t.ordinary_error()
                    ));
                }
            }
        }
    }
    misses
}

/// Rows of the timed paths are never pending, since the paths are an accuracy gate.
pub fn pending_rows(pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|l| l.split_whitespace().next())
        .filter(|key| key.starts_with("uxtc-paths") || *key == "uxtc-plan:paths" || key.starts_with("uxtc-plan:paths:"))
        .map(String::from)
        .collect()
}

/// Every design that the path step withholds must stand on the pending list under the
/// design step's key, with the row that the design step asks for.
pub fn withheld_rows(outcomes: &[(String, String, Outcome)], pending: &str) -> Result<(), String> {
    let rows = design_rows(pending);
    let missing: Vec<String> = outcomes
        .iter()
        .filter_map(|(design, point, outcome)| match outcome {
            Outcome::Withheld(why) => {
                let key = pending_key(design, point);
                pending_problem(&key, why, rows.get(key.as_str()).copied())
            }
            Outcome::Timed(_) => None,
        })
        .collect();
    if missing.is_empty() {
        Ok(())
    } else {
        Err(missing.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::designs::{Limit, Violation, Withheld};

    /// A path whose arrivals are set apart from its stages
    fn timed(rank: usize, retimed: f64, ngspice: f64) -> Timed {
        Timed {
            point: "tt_025C_1v80".into(),
            ordinary_ns: retimed,
            retimed_ns: retimed,
            ngspice_ns: ngspice,
            ..crate::paths::test_path(rank, Vec::new())
        }
    }

    #[test]
    fn the_gate_holds_ngspice_within_a_tenth_of_the_retimed_arrival_either_way() {
        // ngspice below and above the retimed arrival of 1 ns
        assert!(passes(1.0, 1.0, 0.9001));
        assert!(!passes(1.0, 1.0, 0.8999));
        assert!(passes(1.0, 1.0, 1.0999));
        assert!(!passes(1.0, 1.0, 1.1001));

        // the ordinary arrival at most 10% below ngspice, and any pessimism
        assert!(passes(1.0, 0.9001, 1.0));
        assert!(!passes(1.0, 0.8999, 1.0));
        assert!(passes(1.0, 1.5, 1.0));

        // a share of the retimed arrival, not of ngspice's delay
        assert!(!passes(0.905, 0.905, 1.0));
        assert!(passes(0.9091, 0.9091, 1.0));
    }

    #[test]
    fn the_worst_path_is_the_furthest_from_ngspice_in_either_order() {
        let near = timed(1, 1.0, 0.98);
        let far = timed(2, 1.0, 1.05);
        assert_eq!(worst(&[near.clone(), far.clone()]).unwrap().rank, 2);
        assert_eq!(worst(&[far.clone(), near.clone()]).unwrap().rank, 2);

        // the first of equals, and none of none
        let same = timed(3, 1.0, 0.95);
        assert_eq!(worst(&[far.clone(), same.clone()]).unwrap().rank, 2);
        assert_eq!(worst(&[same, far]).unwrap().rank, 3);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_path_off_the_gate_is_listed_with_its_figures() {
        let outcomes = [
            (
                "comparator".to_string(),
                "tt_025C_1v80".to_string(),
                Outcome::Timed(vec![timed(1, 1.0, 0.98), timed(2, 1.0, 1.2)]),
            ),
            (
                "mux_tree".to_string(),
                "tt_025C_1v80".to_string(),
                Outcome::Timed(Vec::new()),
            ),
            (
                "ripple_adder".to_string(),
                "tt_n40C_1v20".to_string(),
                Outcome::Withheld(Withheld::Lacking(vec!["sky130_fd_sc_hd__fa_1".into()])),
            ),
        ];
        let listed = misses(&outcomes);
        assert_eq!(listed.len(), 2, "{listed:?}");
        assert!(
            listed[0].contains("path 2") && listed[0].contains("-20.00%"),
            "{}",
            listed[0]
        );
        assert!(listed[1].contains("no kept path"));
    }

    #[test]
    fn no_row_of_the_timed_paths_may_stand_on_the_pending_list() {
        let pending = "uxtc-designs:ripple_adder/tt_n40C_1v20   withheld\n\
                       uxtc-plan:paths   not built\n\
                       uxtc-paths:comparator/tt_025C_1v80   off by 12%\n\
                       uxtc-plan:pathsfinder   another row\n";
        assert_eq!(
            pending_rows(pending),
            ["uxtc-plan:paths", "uxtc-paths:comparator/tt_025C_1v80"]
        );
        assert!(pending_rows("uxtc-plan:inversion   not run\n").is_empty());
    }

    #[test]
    fn a_withheld_design_needs_the_design_step_row() {
        let withheld = |design: &str, cells: &[&str]| {
            (
                design.to_string(),
                "tt_025C_1v80".to_string(),
                Outcome::Withheld(Withheld::Lacking(
                    cells.iter().map(|c| format!("sky130_fd_sc_hd__{c}")).collect(),
                )),
            )
        };
        let outcomes = [
            withheld("mux_tree", &["mux2_2"]),
            (
                "comparator".to_string(),
                "tt_025C_1v80".to_string(),
                Outcome::Timed(Vec::new()),
            ),
        ];
        let row = "uxtc-designs:mux_tree/tt_025C_1v80   withheld: the library lacks mux2_2\n";
        assert!(withheld_rows(&outcomes, row).is_ok());

        // no row, a row of another point, or only the row's words elsewhere
        let message = withheld_rows(&outcomes, "").unwrap_err();
        assert!(message.contains("uxtc-designs:mux_tree/tt_025C_1v80"), "{message}");
        assert!(message.contains("lacks mux2_2"), "{message}");
        assert!(withheld_rows(&outcomes, "uxtc-designs:mux_tree/tt_125C_1v80   withheld\n").is_err());
        assert!(withheld_rows(&outcomes, "# uxtc-designs:mux_tree/tt_025C_1v80\n").is_err());

        // every withheld design is named
        let two = [
            withheld("mux_tree", &["mux2_2"]),
            withheld("ripple_adder", &["fa_1", "inv_1"]),
        ];
        let message = withheld_rows(&two, row).unwrap_err();
        assert!(
            message
                .contains("uxtc-designs:ripple_adder/tt_025C_1v80 is withheld, since the library lacks fa_1 and inv_1"),
            "{message}"
        );
        assert!(!message.contains("mux_tree"), "{message}");

        // a design withheld for a pin past its limit, whose row must name the pin and slew
        let past = [(
            "comparator".to_string(),
            "tt_n40C_1v20".to_string(),
            Outcome::Withheld(Withheld::PastLimits(vec![Violation {
                limit: Limit::Transition,
                pin: "_80_/Y".into(),
                value: 1.918778,
                bound: 1.5,
            }])),
        )];
        let row = "uxtc-designs:comparator/tt_n40C_1v20   withheld: _80_/Y reaches 1.919 ns\n";
        assert!(withheld_rows(&past, row).is_ok());
        let message = withheld_rows(&past, "uxtc-designs:comparator/tt_n40C_1v20   withheld\n").unwrap_err();
        assert!(message.contains("does not name _80_/Y and 1.919"), "{message}");
        let message = withheld_rows(&past, "").unwrap_err();
        assert!(message.contains("_80_/Y has a slew of 1.919 ns"), "{message}");
    }
}
