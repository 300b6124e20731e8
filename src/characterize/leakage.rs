use super::{Characterizer, constant};
use crate::error::Result;
use crate::function;
use crate::model::{LeakageState, State};
use crate::spice::Run;
use std::collections::BTreeMap;

// Gmin and the gmin rule
pub const GMIN: f64 = 1e-15;
pub const GMIN_CHECK: f64 = 1e-18;
pub const GMIN_TOLERANCE: f64 = 0.05;
pub const GMIN_TOLERANCE_W: f64 = 1e-12;

// ngspice's default, set in every run because a transient before it tightens it
pub const LEAKAGE_RELTOL: f64 = 1e-3;

/// True where the two leakage figures differ by more than 5% or 1 pW, whichever is larger.
pub fn gmin_sensitive(at_gmin: f64, at_check: f64) -> bool {
    let limit = (GMIN_TOLERANCE * at_gmin.abs()).max(GMIN_TOLERANCE_W);
    (at_gmin - at_check).abs() > limit
}

/// First input is the top bit
fn input_values(code: usize, count: usize) -> Vec<bool> {
    (0..count).map(|k| code >> (count - 1 - k) & 1 == 1).collect()
}

impl Characterizer<'_> {
    /// At gmin 1e-15, checked at 1e-18
    pub(crate) fn leakage(&mut self) -> Result<Vec<LeakageState>> {
        self.leakage_runs(true)
    }

    /// At gmin 1e-15 alone, for a check that only needs leakage to form internal energy the
    /// same way in two runs and reports no leakage figure.
    pub(crate) fn leakage_unchecked(&mut self) -> Result<()> {
        self.leakage_runs(false).map(|_| ())
    }

    fn leakage_runs(&mut self, check: bool) -> Result<Vec<LeakageState>> {
        let job = self.job;
        let vdd = job.point.vdd;
        let n = job.cell.inputs.len();

        // power of every source
        let mut terms = vec![
            "v(VPWR)*i(vpwr)".to_string(),
            "v(VPB)*i(vpb)".to_string(),
            "v(VGND)*i(vgnd)".to_string(),
            "v(VNB)*i(vnb)".to_string(),
        ];
        terms.extend(job.cell.inputs.iter().map(|p| format!("v({p})*i(vin_{p})")));

        // runs at each input state
        let mut runs = Vec::new();
        for code in 0..(1usize << n) {
            let levels: Vec<String> = job
                .cell
                .inputs
                .iter()
                .zip(input_values(code, n))
                .map(|(p, v)| constant(p, v, vdd))
                .collect();

            // one run per gmin
            let gmins: &[(&str, f64)] = if check {
                &[("a", GMIN), ("b", GMIN_CHECK)]
            } else {
                &[("a", GMIN)]
            };
            for &(suffix, gmin) in gmins {
                let tag = format!("leak{code}{suffix}");
                let mut fields = BTreeMap::new();
                fields.insert("tag", tag.clone());
                fields.insert("levels", levels.join("\n"));
                fields.insert("gmin", format!("{gmin:e}"));
                fields.insert("reltol", format!("{LEAKAGE_RELTOL:e}"));
                fields.insert("itl1", super::DC_ITERATIONS.to_string());
                fields.insert("power_terms", terms.join(" + "));
                runs.push(Run {
                    text: self.templates.leakage.fill(&fields)?,
                    outcomes: vec![(tag.clone(), 1)],
                    tag,
                    cost: 1.0,
                });
            }
        }

        // operating points
        let outcomes = self.run(&runs, "leakage")?;
        self.counts.operating_points += runs.len();

        // each state against the gmin rule
        let per_state = if check { 2 } else { 1 };
        let mut states = Vec::new();
        for code in 0..(1usize << n) {
            let values = input_values(code, n);
            let at_gmin = outcomes[per_state * code].1[0];
            let at_check = if check { outcomes[2 * code + 1].1[0] } else { at_gmin };
            let state: State = job.cell.inputs.iter().cloned().zip(values.iter().copied()).collect();
            let when = function::when(&state, &job.cell.inputs);
            if gmin_sensitive(at_gmin, at_check) {
                return Err(self.failed_run(
                    &runs[2 * code + 1],
                    format!("leakage of {when} moves from {at_gmin:e} W at gmin {GMIN:e} to {at_check:e} W at {GMIN_CHECK:e}"),
                ));
            }
            self.leakage_w.insert(values, at_gmin);
            states.push(LeakageState {
                when,
                value: at_gmin * 1e9,
            });
        }
        Ok(states)
    }

    /// Watts, the related pin at `value`
    pub(crate) fn leakage_of(&self, state: &State, pin: &str, value: bool) -> f64 {
        let values: Vec<bool> = self
            .job
            .cell
            .inputs
            .iter()
            .map(|p| if p == pin { value } else { state[p] })
            .collect();
        self.leakage_w[&values]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gmin_rule_is_5_percent_or_1_pw() {
        // 5 pW around 100 pW
        assert!(!gmin_sensitive(100e-12, 104.9e-12));
        assert!(gmin_sensitive(100e-12, 105.1e-12));
        assert!(!gmin_sensitive(100e-12, 95.1e-12));
        assert!(gmin_sensitive(100e-12, 94.9e-12));
        // 1 pW floor below 20 pW
        assert!(!gmin_sensitive(2.0e-12, 2.9e-12));
        assert!(gmin_sensitive(2.0e-12, 3.1e-12));
        assert!(gmin_sensitive(3.1e-12, 2.0e-12));
    }

    #[test]
    fn state_numbers_put_the_first_input_first() {
        assert_eq!(input_values(4, 3), vec![true, false, false]);
        assert_eq!(input_values(1, 3), vec![false, false, true]);
    }
}
