use super::Characterizer;
use super::growth::{GROWTH_ROUNDS, Tolerance, bilinear, centres, grow_axes_within, insert_sorted};
use super::states::{Key, TablePlan};
use crate::error::{Error, Result};
use crate::model::Edge;
use serde::Serialize;
use std::collections::BTreeSet;

// A grid cell's centre is not its worst place, so an energy table grows at half the
// specification's bound of 5% or 1 fJ.
pub const ENERGY_TOLERANCE: Tolerance = Tolerance {
    share: 0.025,
    floor: 0.0005,
    unit: "pJ",
};

/// The grid of one output's energy table of one related pin and output edge, over every
/// side state of either sense. It starts on the kit's grid of the output and grows apart
/// from the timing tables.
#[derive(Debug, Clone, Serialize)]
pub struct PowerPlan {
    pub output: String,
    pub related_pin: String,
    pub edge: Edge,
    #[serde(skip)]
    pub pin: usize,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub grown_slews: Vec<f64>,
    pub grown_loads: Vec<f64>,
    /// worst centre error, percent of ngspice
    pub centre_error_pct: f64,
    pub centre_error_fj: f64,
}

impl PowerPlan {
    pub fn name(&self) -> String {
        format!("{} to {} {}_power", self.related_pin, self.output, self.edge.name())
    }

    /// Grid points and centres, the places that a round reads
    fn places(&self) -> Vec<(f64, f64)> {
        let mut places = Vec::new();
        for &s in &self.slews {
            for &l in &self.loads {
                places.push((s, l));
            }
        }
        for &s in &centres(&self.slews) {
            for &l in &centres(&self.loads) {
                places.push((s, l));
            }
        }
        places
    }
}

/// Checks every centre of the table against its bilinear value, grows the axes of each
/// cell that misses, and gives true when every centre holds. `entry` is the table's entry
/// at any slew and load in pJ.
pub(crate) fn check_energy(
    plan: &mut PowerPlan,
    entry: impl Fn(f64, f64) -> Result<f64>,
    fail: impl Fn(String) -> Error,
) -> Result<bool> {
    // grid values
    let mut values = Vec::new();
    for &s in &plan.slews {
        let row = plan.loads.iter().map(|&l| entry(s, l)).collect::<Result<Vec<f64>>>()?;
        values.push(row);
    }

    // each centre against the interpolation
    let mut grow_slew = Vec::new();
    let mut grow_load = Vec::new();
    let mut worst_pct: f64 = 0.0;
    let mut worst_pj: f64 = 0.0;
    for i in 0..plan.slews.len() - 1 {
        for j in 0..plan.loads.len() - 1 {
            let s = 0.5 * (plan.slews[i] + plan.slews[i + 1]);
            let l = 0.5 * (plan.loads[j] + plan.loads[j + 1]);
            let failed = |message: String| {
                fail(format!(
                    "{}: energy at the centre slew {s} ns and load {l} pF: {message}",
                    plan.name()
                ))
            };
            let simulated = entry(s, l)?;
            let interpolated = bilinear(&plan.slews, &plan.loads, &values, s, l);
            let misses = ENERGY_TOLERANCE.misses(interpolated, simulated).map_err(failed)?;

            // worst error so far
            let error = (interpolated - simulated).abs();
            worst_pj = worst_pj.max(error);
            worst_pct = worst_pct.max(100.0 * error / simulated.abs().max(1e-9));

            // axes to grow
            if misses {
                let (on_slew, on_load) =
                    grow_axes_within(&plan.slews, &plan.loads, &values, i, j, ENERGY_TOLERANCE).map_err(failed)?;
                if on_slew {
                    grow_slew.push(s);
                }
                if on_load {
                    grow_load.push(l);
                }
            }
        }
    }

    // worst error of this round
    plan.centre_error_pct = worst_pct;
    plan.centre_error_fj = worst_pj * 1e3;
    if grow_slew.is_empty() && grow_load.is_empty() {
        return Ok(true);
    }

    // midpoints into the index
    for s in grow_slew {
        insert_sorted(&mut plan.slews, s);
        insert_sorted(&mut plan.grown_slews, s);
    }
    for l in grow_load {
        insert_sorted(&mut plan.loads, l);
        insert_sorted(&mut plan.grown_loads, l);
    }
    Ok(false)
}

impl Characterizer<'_> {
    /// One plan for each output, pin that switches it and output edge, on the kit's grid
    pub(crate) fn power_plans(&self) -> Result<Vec<PowerPlan>> {
        let mut plans = Vec::new();
        for output in &self.job.cell.outputs {
            let (slews, loads) = self.kit_grid(&output.name)?.clone();
            for (pin, plan) in self.pins.iter().enumerate() {
                if !plan.states.iter().any(|(_, o, _)| o == &output.name) {
                    continue;
                }
                for edge in [Edge::Rise, Edge::Fall] {
                    plans.push(PowerPlan {
                        output: output.name.clone(),
                        related_pin: plan.pin.clone(),
                        edge,
                        pin,
                        slews: slews.clone(),
                        loads: loads.clone(),
                        grown_slews: Vec::new(),
                        grown_loads: Vec::new(),
                        centre_error_pct: 0.0,
                        centre_error_fj: 0.0,
                    });
                }
            }
        }
        Ok(plans)
    }

    fn entry(&self, plan: &PowerPlan, slew: f64, load: f64) -> Result<f64> {
        self.power_entry(plan.pin, &plan.output, plan.edge, slew, load, true)
    }

    /// Each round measures what the open tables read at their grid points and centres, from
    /// the measured cells of the timing tables, and then checks them. A table that still
    /// misses a centre after the last round fails the cell, named with its centre error.
    pub(crate) fn grow_power(&mut self, tables: &[TablePlan], plans: &mut [PowerPlan]) -> Result<()> {
        let mut open: Vec<usize> = (0..plans.len()).collect();
        for round in 0..=GROWTH_ROUNDS {
            // runs that the open tables read
            let mut wanted: BTreeSet<Key> = BTreeSet::new();
            for &k in &open {
                let plan = &plans[k];
                for (s, l) in plan.places() {
                    wanted.extend(self.entry_keys(plan.pin, &plan.output, plan.edge, s, l, true)?);
                }
            }
            let label = match round {
                0 => "energy centres".to_string(),
                _ => format!("energy grown {round}"),
            };
            self.measure_inside(tables, wanted, &label)?;

            // centres of every open table
            let mut missing = Vec::new();
            for k in open {
                let mut plan = plans[k].clone();
                let holds = check_energy(&mut plan, |s, l| self.entry(&plans[k], s, l), |m| self.failure(m))?;
                plans[k] = plan;
                if !holds {
                    missing.push(k);
                }
            }
            open = missing;
            if open.is_empty() || round == GROWTH_ROUNDS {
                break;
            }
        }

        // tables that still miss
        if open.is_empty() {
            return Ok(());
        }
        let names: Vec<String> = open
            .iter()
            .map(|&k| {
                let plan = &plans[k];
                format!(
                    "{}: centre error {:.2}% ({:.3} fJ)",
                    plan.name(),
                    plan.centre_error_pct,
                    plan.centre_error_fj
                )
            })
            .collect();
        Err(self.failure(format!(
            "after {GROWTH_ROUNDS} growth rounds these energy tables still miss a centre: {}",
            names.join("; ")
        )))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plan(slews: Vec<f64>, loads: Vec<f64>) -> PowerPlan {
        PowerPlan {
            output: "Y".into(),
            related_pin: "A".into(),
            edge: Edge::Fall,
            pin: 0,
            slews,
            loads,
            grown_slews: Vec::new(),
            grown_loads: Vec::new(),
            centre_error_pct: 0.0,
            centre_error_fj: 0.0,
        }
    }

    fn fail(message: String) -> Error {
        Error::Other(message)
    }

    #[test]
    fn energy_rule_is_2_5_percent_or_half_a_femtojoule() {
        let misses = |interpolated: f64, simulated: f64| ENERGY_TOLERANCE.misses(interpolated, simulated).unwrap();
        // 1 fJ limit at 40 fJ
        assert!(!misses(0.04099, 0.04));
        assert!(misses(0.04101, 0.04));
        assert!(misses(0.03899, 0.04));
        // 0.5 fJ floor below 20 fJ
        assert!(!misses(0.01049, 0.01));
        assert!(misses(0.01051, 0.01));
        assert!(misses(0.00949, 0.01));
        // a value that is not a number fails
        assert!(ENERGY_TOLERANCE.misses(f64::NAN, 0.01).is_err());
        assert!(ENERGY_TOLERANCE.misses(0.01, f64::INFINITY).is_err());
    }

    #[test]
    fn a_bilinear_energy_holds_and_a_bent_one_grows_the_bent_axis() {
        let slews = vec![0.01, 0.5, 1.5];
        let loads = vec![0.001, 0.05, 0.25];

        // bilinear with unequal corners
        let mut flat = plan(slews.clone(), loads.clone());
        let bilinear = |s: f64, l: f64| Ok(0.01 + 0.002 * s + 0.03 * l + 0.01 * s * l);
        assert!(check_energy(&mut flat, bilinear, fail).unwrap());
        assert!(flat.grown_slews.is_empty() && flat.grown_loads.is_empty());
        assert!(flat.centre_error_fj < 1e-9);

        // bent along the slew in the last interval, flat in load
        let mut bent = plan(slews.clone(), loads.clone());
        let curve = |s: f64, l: f64| Ok(0.01 + 0.004 * s * s + 0.03 * l);
        assert!(!check_energy(&mut bent, curve, fail).unwrap());
        assert_eq!(bent.grown_slews, vec![1.0]);
        assert!(bent.grown_loads.is_empty());
        assert_eq!(bent.slews, vec![0.01, 0.5, 1.0, 1.5]);
        assert_eq!(bent.loads, loads);
        assert!((bent.centre_error_fj - 1.0).abs() < 1e-6, "{}", bent.centre_error_fj);

        // the same bend along the load
        let mut across = plan(loads.clone(), slews.clone());
        let swapped = |s: f64, l: f64| Ok(0.01 + 0.03 * s + 0.004 * l * l);
        assert!(!check_energy(&mut across, swapped, fail).unwrap());
        assert!(across.grown_slews.is_empty());
        assert_eq!(across.grown_loads, vec![1.0]);

        // the grown grid holds a quarter of the error, inside the rule
        assert!(check_energy(&mut bent, curve, fail).unwrap());
        assert!((bent.centre_error_fj - 0.25).abs() < 1e-6, "{}", bent.centre_error_fj);
    }

    #[test]
    fn an_energy_that_is_not_a_number_fails_naming_the_table_and_centre() {
        let mut table = plan(vec![0.01, 0.5, 1.5], vec![0.001, 0.05, 0.25]);
        let broken = |s: f64, _: f64| Ok(if s == 0.255 { f64::NAN } else { 0.01 });
        let message = check_energy(&mut table, broken, fail).unwrap_err().to_string();
        assert!(message.contains("A to Y fall_power"), "{message}");
        assert!(message.contains("centre slew 0.255 ns and load 0.0255"), "{message}");

        // an entry that fails passes its message on
        let missing = |_: f64, _: f64| Err(Error::Other("no run of A".to_string()));
        let message = check_energy(&mut table, missing, fail).unwrap_err().to_string();
        assert!(message.contains("no run of A"), "{message}");
    }
}
