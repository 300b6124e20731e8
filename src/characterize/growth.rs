use super::Characterizer;
use super::states::{Key, TablePlan};
use crate::error::Result;
use crate::model::Table;
use std::collections::BTreeSet;

pub const CENTRE_TOLERANCE: f64 = 0.025;
pub const CENTRE_TOLERANCE_NS: f64 = 0.001;
pub const GROWTH_ROUNDS: usize = 3;

/// True where bilinear interpolation misses the simulated centre by more than
/// 2.5% or 1 ps, whichever is larger.
pub fn centre_misses(interpolated: f64, simulated: f64) -> bool {
    let limit = (CENTRE_TOLERANCE * simulated.abs()).max(CENTRE_TOLERANCE_NS);
    (interpolated - simulated).abs() > limit
}

/// Second divided difference times h^2/8: the bilinear error that the curvature
/// along one axis gives at the middle of the interval [i, i+1].
pub fn curvature_error(index: &[f64], values: &[f64], i: usize) -> f64 {
    if index.len() < 3 {
        return 0.0;
    }
    let k = if i + 2 < index.len() { i } else { index.len() - 3 };
    let (x0, x1, x2) = (index[k], index[k + 1], index[k + 2]);
    let (f0, f1, f2) = (values[k], values[k + 1], values[k + 2]);
    let second = 2.0 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0);
    let h = index[i + 1] - index[i];
    (second * h * h / 8.0).abs()
}

/// Chooses which axes of a missed grid cell gain their midpoint.
pub fn grow_axes(slews: &[f64], loads: &[f64], values: &[Vec<f64>], i: usize, j: usize) -> (bool, bool) {
    let column: Vec<f64> = values.iter().map(|row| 0.5 * (row[j] + row[j + 1])).collect();
    let row: Vec<f64> = (0..loads.len())
        .map(|c| 0.5 * (values[i][c] + values[i + 1][c]))
        .collect();
    let along_slew = curvature_error(slews, &column, i);
    let along_load = curvature_error(loads, &row, j);
    let limit = (CENTRE_TOLERANCE * values[i][j].abs()).max(CENTRE_TOLERANCE_NS);
    if along_slew > limit && along_load > limit {
        (true, true)
    } else if along_slew >= along_load {
        (true, false)
    } else {
        (false, true)
    }
}

fn insert_sorted(index: &mut Vec<f64>, value: f64) {
    if !index
        .iter()
        .any(|v| (v - value).abs() <= 1e-12 * value.abs().max(1e-30))
    {
        index.push(value);
        index.sort_by(|a, b| a.partial_cmp(b).expect("finite index"));
    }
}

fn centres(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect()
}

fn bilinear(slews: &[f64], loads: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> f64 {
    let table = Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: values.to_vec(),
    };
    table.interpolate(slew, load)
}

impl Characterizer<'_> {
    /// The centre of every grid cell, for every side state of the table.
    pub(crate) fn centre_keys(&self, table: &TablePlan) -> BTreeSet<Key> {
        let mut keys = BTreeSet::new();
        for &state in &table.states {
            for &s in &centres(&table.slews) {
                for &l in &centres(&table.loads) {
                    keys.insert(table.key(state, s, l));
                }
            }
        }
        keys
    }

    fn grid_keys(&self, table: &TablePlan) -> BTreeSet<Key> {
        let mut keys = BTreeSet::new();
        for &state in &table.states {
            for &s in &table.slews {
                for &l in &table.loads {
                    keys.insert(table.key(state, s, l));
                }
            }
        }
        keys
    }

    /// Checks every centre; grows the table where one misses. True when all centres hold.
    fn check_centres(&self, table: &mut TablePlan) -> bool {
        let delay = self.matrix(table, |s| s.delay);
        let transition = self.matrix(table, |s| s.transition);
        let mut grow_slew = Vec::new();
        let mut grow_load = Vec::new();
        let mut worst_pct: f64 = 0.0;
        let mut worst_ns: f64 = 0.0;
        for i in 0..table.slews.len() - 1 {
            for j in 0..table.loads.len() - 1 {
                let s = 0.5 * (table.slews[i] + table.slews[i + 1]);
                let l = 0.5 * (table.loads[j] + table.loads[j + 1]);
                let (_, centre) = self.worst_at(table, s, l);
                for (values, simulated) in [(&delay, centre.delay), (&transition, centre.transition)] {
                    let interpolated = bilinear(&table.slews, &table.loads, values, s, l);
                    let error = (interpolated - simulated).abs();
                    worst_ns = worst_ns.max(error);
                    worst_pct = worst_pct.max(100.0 * error / simulated.abs().max(1e-9));
                    if centre_misses(interpolated, simulated) {
                        let (on_slew, on_load) = grow_axes(&table.slews, &table.loads, values, i, j);
                        if on_slew {
                            grow_slew.push(s);
                        }
                        if on_load {
                            grow_load.push(l);
                        }
                    }
                }
            }
        }
        table.centre_error_pct = worst_pct;
        table.centre_error_ns = worst_ns;
        if grow_slew.is_empty() && grow_load.is_empty() {
            return true;
        }
        for s in grow_slew {
            insert_sorted(&mut table.slews, s);
            insert_sorted(&mut table.grown_slews, s);
        }
        for l in grow_load {
            insert_sorted(&mut table.loads, l);
            insert_sorted(&mut table.grown_loads, l);
        }
        false
    }

    /// Grows every table whose centres miss, for at most three rounds. The new grid points
    /// and centres of a round are all estimated from the index measured before it.
    pub(crate) fn grow(&mut self, tables: &mut [TablePlan]) -> Result<()> {
        let mut open: Vec<usize> = (0..tables.len()).collect();
        for round in 1..=GROWTH_ROUNDS + 1 {
            let before: Vec<TablePlan> = tables.to_vec();
            open.retain(|&k| !self.check_centres(&mut tables[k]));
            if open.is_empty() || round > GROWTH_ROUNDS {
                break;
            }
            let mut wanted = BTreeSet::new();
            for &k in &open {
                wanted.extend(self.grid_keys(&tables[k]));
                wanted.extend(self.centre_keys(&tables[k]));
            }
            self.measure_inside(&before, wanted, &format!("grown {round}"))?;
        }
        if open.is_empty() {
            return Ok(());
        }
        let names: Vec<String> = open
            .iter()
            .map(|&k| {
                let t = &tables[k];
                format!(
                    "{} to {} {} ({}): centre error {:.2}% ({:.2} ps)",
                    t.related_pin,
                    t.output,
                    t.edge.name(),
                    t.sense.liberty_name(),
                    t.centre_error_pct,
                    t.centre_error_ns * 1e3
                )
            })
            .collect();
        Err(self.failure(format!(
            "after {GROWTH_ROUNDS} growth rounds these tables still miss a centre: {}",
            names.join("; ")
        )))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn centre_rule_is_2_5_percent_or_1_ps() {
        // 2.5% of 0.2 ns is 5 ps
        assert!(!centre_misses(0.2049, 0.2));
        assert!(centre_misses(0.2051, 0.2));
        assert!(centre_misses(0.1949, 0.2));
        // below 40 ps the 1 ps floor rules
        assert!(!centre_misses(0.0209, 0.02));
        assert!(centre_misses(0.0211, 0.02));
        assert!(centre_misses(0.0189, 0.02));
    }

    #[test]
    fn curvature_picks_the_bent_axis() {
        let slews = vec![0.0, 1.0, 2.0];
        let loads = vec![0.0, 1.0, 2.0];
        // quadratic along slew, linear along load
        let bent_slew: Vec<Vec<f64>> = slews
            .iter()
            .map(|s| loads.iter().map(|l| 0.1 * s * s + 0.01 * l).collect())
            .collect();
        assert_eq!(grow_axes(&slews, &loads, &bent_slew, 0, 0), (true, false));
        let bent_load: Vec<Vec<f64>> = slews
            .iter()
            .map(|s| loads.iter().map(|l| 0.01 * s + 0.1 * l * l).collect())
            .collect();
        assert_eq!(grow_axes(&slews, &loads, &bent_load, 1, 1), (false, true));
        // h^2/8 times the second derivative 0.2 is 0.025
        assert!((curvature_error(&slews, &[0.0, 0.1, 0.4], 1) - 0.025).abs() < 1e-12);
    }

    #[test]
    fn growth_inserts_each_midpoint_once() {
        let mut index = vec![0.01, 0.05, 0.2];
        insert_sorted(&mut index, 0.03);
        insert_sorted(&mut index, 0.03);
        assert_eq!(index, vec![0.01, 0.03, 0.05, 0.2]);
        assert_eq!(centres(&[0.0, 1.0, 3.0]), vec![0.5, 2.0]);
    }
}
