use super::Characterizer;
use super::grid::Sample;
use super::states::{Key, TablePlan};
use crate::error::{Error, Result};
use crate::model::Table;
use std::collections::BTreeSet;

// Centre tolerance and growth rounds
pub const CENTRE_TOLERANCE: f64 = 0.025;
pub const CENTRE_TOLERANCE_NS: f64 = 0.001;
pub const GROWTH_ROUNDS: usize = 3;

/// How far a table may stray from a centre, as a share of the value or a floor in the
/// table's unit, whichever is larger
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tolerance {
    pub share: f64,
    pub floor: f64,
    pub unit: &'static str,
}

pub const TIMING_TOLERANCE: Tolerance = Tolerance {
    share: CENTRE_TOLERANCE,
    floor: CENTRE_TOLERANCE_NS,
    unit: "ns",
};

impl Tolerance {
    pub fn limit(&self, value: f64) -> f64 {
        (self.share * value.abs()).max(self.floor)
    }

    /// A value that is not a finite number fails.
    pub fn misses(&self, interpolated: f64, simulated: f64) -> std::result::Result<bool, String> {
        if !interpolated.is_finite() || !simulated.is_finite() {
            return Err(format!(
                "the table gives {interpolated} {unit} where ngspice gives {simulated} {unit}",
                unit = self.unit
            ));
        }
        Ok((interpolated - simulated).abs() > self.limit(simulated))
    }
}

/// Times in ns
pub fn centre_misses(interpolated: f64, simulated: f64) -> std::result::Result<bool, String> {
    TIMING_TOLERANCE.misses(interpolated, simulated)
}

/// The bilinear error that the curvature along one axis gives at the middle of the interval
/// [i, i+1], the second divided difference times h^2/8. An index of fewer than three values
/// has no curvature and fails.
pub fn curvature_error(index: &[f64], values: &[f64], i: usize) -> std::result::Result<f64, String> {
    // index and values agree
    if index.len() < 3 {
        return Err(format!("an index of {} values has no curvature", index.len()));
    }
    if values.len() != index.len() || i + 1 >= index.len() {
        return Err(format!(
            "interval {i} of an index of {} values with {} table values",
            index.len(),
            values.len()
        ));
    }

    // second divided difference
    let k = if i + 2 < index.len() { i } else { index.len() - 3 };
    let (x0, x1, x2) = (index[k], index[k + 1], index[k + 2]);
    let (f0, f1, f2) = (values[k], values[k + 1], values[k + 2]);
    let second = 2.0 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0);

    // error at the interval's middle
    let h = index[i + 1] - index[i];
    let error = (second * h * h / 8.0).abs();
    if !error.is_finite() {
        return Err(format!("the curvature of interval {i} is {error}"));
    }
    Ok(error)
}

/// The axes of a missed grid cell of a timing table
pub fn grow_axes(
    slews: &[f64],
    loads: &[f64],
    values: &[Vec<f64>],
    i: usize,
    j: usize,
) -> std::result::Result<(bool, bool), String> {
    grow_axes_within(slews, loads, values, i, j, TIMING_TOLERANCE)
}

/// Both axes of a missed grid cell gain their midpoint where both bends pass the limit,
/// and otherwise the more bent one, slew on a tie.
pub fn grow_axes_within(
    slews: &[f64],
    loads: &[f64],
    values: &[Vec<f64>],
    i: usize,
    j: usize,
    tolerance: Tolerance,
) -> std::result::Result<(bool, bool), String> {
    // lines through the cell's middle
    let column: Vec<f64> = values.iter().map(|row| 0.5 * (row[j] + row[j + 1])).collect();
    let row: Vec<f64> = (0..loads.len())
        .map(|c| 0.5 * (values[i][c] + values[i + 1][c]))
        .collect();

    // bend along each axis
    let along_slew = curvature_error(slews, &column, i).map_err(|e| format!("along the slew: {e}"))?;
    let along_load = curvature_error(loads, &row, j).map_err(|e| format!("along the load: {e}"))?;

    // both, or the more bent
    let limit = tolerance.limit(values[i][j]);
    Ok(if along_slew > limit && along_load > limit {
        (true, true)
    } else if along_slew >= along_load {
        (true, false)
    } else {
        (false, true)
    })
}

pub(crate) fn insert_sorted(index: &mut Vec<f64>, value: f64) {
    if !index
        .iter()
        .any(|v| (v - value).abs() <= 1e-12 * value.abs().max(1e-30))
    {
        index.push(value);
        index.sort_by(|a, b| a.partial_cmp(b).expect("finite index"));
    }
}

pub(crate) fn centres(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect()
}

pub(crate) fn bilinear(slews: &[f64], loads: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> f64 {
    let table = Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: values.to_vec(),
    };
    table.interpolate(slew, load)
}

/// What the growth rounds ask of the characteriser. It is a trait of its own so that tests
/// run the rounds without ngspice.
pub(crate) trait Centres {
    fn entry(&self, table: &TablePlan, slew: f64, load: f64) -> Sample;

    fn measure_grown(&mut self, before: &[TablePlan], grown: &[&TablePlan], round: usize) -> Result<()>;

    fn fail(&self, message: String) -> Error;
}

/// Grows the table where a centre misses, and gives true when every centre holds.
pub(crate) fn check_centres(centres: &impl Centres, table: &mut TablePlan) -> Result<bool> {
    // grid values
    let matrix = |pick: fn(&Sample) -> f64| -> Vec<Vec<f64>> {
        table
            .slews
            .iter()
            .map(|&s| table.loads.iter().map(|&l| pick(&centres.entry(table, s, l))).collect())
            .collect()
    };
    let delay = matrix(|s| s.delay);
    let transition = matrix(|s| s.transition);

    // each centre against the interpolation
    let mut grow_slew = Vec::new();
    let mut grow_load = Vec::new();
    let mut worst_pct: f64 = 0.0;
    let mut worst_ns: f64 = 0.0;
    for i in 0..table.slews.len() - 1 {
        for j in 0..table.loads.len() - 1 {
            let s = 0.5 * (table.slews[i] + table.slews[i + 1]);
            let l = 0.5 * (table.loads[j] + table.loads[j + 1]);
            let centre = centres.entry(table, s, l);
            for (name, values, simulated) in [
                ("delay", &delay, centre.delay),
                ("transition", &transition, centre.transition),
            ] {
                let failed = |message: String| {
                    centres.fail(format!(
                        "{}: {name} at the centre slew {s} ns and load {l} pF: {message}",
                        table.name()
                    ))
                };
                let interpolated = bilinear(&table.slews, &table.loads, values, s, l);
                let misses = centre_misses(interpolated, simulated).map_err(failed)?;

                // worst error so far
                let error = (interpolated - simulated).abs();
                worst_ns = worst_ns.max(error);
                worst_pct = worst_pct.max(100.0 * error / simulated.abs().max(1e-9));

                // axes to grow
                if misses {
                    let (on_slew, on_load) = grow_axes(&table.slews, &table.loads, values, i, j).map_err(failed)?;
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

    // worst error of this round
    table.centre_error_pct = worst_pct;
    table.centre_error_ns = worst_ns;
    if grow_slew.is_empty() && grow_load.is_empty() {
        return Ok(true);
    }

    // midpoints into the index
    for s in grow_slew {
        insert_sorted(&mut table.slews, s);
        insert_sorted(&mut table.grown_slews, s);
    }
    for l in grow_load {
        insert_sorted(&mut table.loads, l);
        insert_sorted(&mut table.grown_loads, l);
    }
    Ok(false)
}

/// The new grid points and centres of a round are all estimated from the index measured
/// before it. A table that still misses a centre after the last round fails the cell, named
/// with its centre error.
pub(crate) fn grow_rounds(centres: &mut impl Centres, tables: &mut [TablePlan]) -> Result<()> {
    let mut open: Vec<usize> = (0..tables.len()).collect();

    // The last pass only checks what the last round grew, so the loop runs once more than
    // there are rounds.
    for round in 1..=GROWTH_ROUNDS + 1 {
        // check every open table
        let before: Vec<TablePlan> = tables.to_vec();
        let mut missing = Vec::new();
        for k in open {
            if !check_centres(centres, &mut tables[k])? {
                missing.push(k);
            }
        }
        open = missing;
        if open.is_empty() || round > GROWTH_ROUNDS {
            break;
        }

        // measure the grown ones
        let grown: Vec<&TablePlan> = open.iter().map(|&k| &tables[k]).collect();
        centres.measure_grown(&before, &grown, round)?;
    }

    // tables that still miss
    if open.is_empty() {
        return Ok(());
    }
    let names: Vec<String> = open
        .iter()
        .map(|&k| {
            let t = &tables[k];
            format!(
                "{}: centre error {:.2}% ({:.2} ps)",
                t.name(),
                t.centre_error_pct,
                t.centre_error_ns * 1e3
            )
        })
        .collect();
    Err(centres.fail(format!(
        "after {GROWTH_ROUNDS} growth rounds these tables still miss a centre: {}",
        names.join("; ")
    )))
}

impl Characterizer<'_> {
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

    pub(crate) fn grow(&mut self, tables: &mut [TablePlan]) -> Result<()> {
        grow_rounds(self, tables)
    }
}

impl Centres for Characterizer<'_> {
    fn entry(&self, table: &TablePlan, slew: f64, load: f64) -> Sample {
        self.worst_at(table, slew, load).1
    }

    fn measure_grown(&mut self, before: &[TablePlan], grown: &[&TablePlan], round: usize) -> Result<()> {
        let mut wanted = BTreeSet::new();
        for table in grown {
            wanted.extend(self.grid_keys(table));
            wanted.extend(self.centre_keys(table));
        }
        self.measure_inside(before, wanted, &format!("grown {round}"))
    }

    fn fail(&self, message: String) -> Error {
        self.failure(message)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{Edge, Sense};

    #[test]
    fn centre_rule_is_2_5_percent_or_1_ps() {
        let misses = |interpolated: f64, simulated: f64| centre_misses(interpolated, simulated).unwrap();
        // 5 ps limit at 0.2 ns
        assert!(!misses(0.2049, 0.2));
        assert!(misses(0.2051, 0.2));
        assert!(misses(0.1949, 0.2));
        // 1 ps floor below 40 ps
        assert!(!misses(0.0209, 0.02));
        assert!(misses(0.0211, 0.02));
        assert!(misses(0.0189, 0.02));
    }

    #[test]
    fn a_centre_that_is_not_a_number_fails() {
        assert!(centre_misses(0.2, f64::NAN).is_err());
        assert!(centre_misses(f64::NAN, 0.2).is_err());
        assert!(centre_misses(0.2, f64::INFINITY).is_err());
        assert!(centre_misses(f64::NEG_INFINITY, 0.2).is_err());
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
        assert_eq!(grow_axes(&slews, &loads, &bent_slew, 0, 0), Ok((true, false)));

        // quadratic along load
        let bent_load: Vec<Vec<f64>> = slews
            .iter()
            .map(|s| loads.iter().map(|l| 0.01 * s + 0.1 * l * l).collect())
            .collect();
        assert_eq!(grow_axes(&slews, &loads, &bent_load, 1, 1), Ok((false, true)));

        // h^2/8 times the second derivative 0.2 is 0.025
        assert!((curvature_error(&slews, &[0.0, 0.1, 0.4], 1).unwrap() - 0.025).abs() < 1e-12);
    }

    #[test]
    fn an_index_of_fewer_than_three_values_has_no_curvature() {
        assert!(curvature_error(&[0.0, 1.0, 2.0], &[0.0, 0.1, 0.4], 0).is_ok());
        assert!(curvature_error(&[0.0, 1.0], &[0.0, 0.1], 0).is_err());
        assert!(curvature_error(&[], &[], 0).is_err());

        // wrong value count or interval
        assert!(curvature_error(&[0.0, 1.0, 2.0], &[0.0, 0.1], 0).is_err());
        assert!(curvature_error(&[0.0, 1.0, 2.0], &[0.0, 0.1, 0.4], 2).is_err());
        let short = vec![vec![1.0, 1.1], vec![1.2, 1.3]];
        assert!(grow_axes(&[0.0, 1.0], &[0.0, 1.0], &short, 0, 0).is_err());
    }

    /// 1 + a s^2 + b l^2 on a unit grid. At the first interval the bend along slew gives a / 4
    /// and along load b / 4, against a limit of 2.5% of 1.
    fn bent(a: f64, b: f64) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let index = vec![0.0, 1.0, 2.0];
        let values = index
            .iter()
            .map(|s| index.iter().map(|l| 1.0 + a * s * s + b * l * l).collect())
            .collect();
        (index.clone(), index, values)
    }

    #[test]
    fn both_axes_grow_only_when_both_bends_pass_the_limit() {
        let past = 0.1 * 1.004;
        let inside = 0.1 * 0.996;
        let axes = |a: f64, b: f64| {
            let (slews, loads, values) = bent(a, b);
            grow_axes(&slews, &loads, &values, 0, 0).unwrap()
        };

        // past on either or both axes
        assert_eq!(axes(past, past), (true, true));
        assert_eq!(axes(past, inside), (true, false));
        assert_eq!(axes(inside, past), (false, true));

        // both inside, the larger alone
        assert_eq!(axes(inside, 0.099), (true, false));
        assert_eq!(axes(0.099, inside), (false, true));
    }

    #[test]
    fn growth_inserts_each_midpoint_once() {
        let mut index = vec![0.01, 0.05, 0.2];
        insert_sorted(&mut index, 0.03);
        insert_sorted(&mut index, 0.03);
        assert_eq!(index, vec![0.01, 0.03, 0.05, 0.2]);

        // centres of an uneven index
        assert_eq!(centres(&[0.0, 1.0, 3.0]), vec![0.5, 2.0]);
    }

    struct Fake {
        value: fn(&TablePlan, f64, f64) -> f64,
        rounds: Vec<usize>,
    }

    impl Centres for Fake {
        fn entry(&self, table: &TablePlan, slew: f64, load: f64) -> Sample {
            let value = (self.value)(table, slew, load);
            Sample {
                delay: value,
                transition: value,
                energy: 0.0,
            }
        }

        fn measure_grown(&mut self, _: &[TablePlan], _: &[&TablePlan], round: usize) -> Result<()> {
            self.rounds.push(round);
            Ok(())
        }

        fn fail(&self, message: String) -> Error {
            Error::Other(message)
        }
    }

    fn plan(related_pin: &str, edge: Edge, sense: Sense) -> TablePlan {
        TablePlan {
            output: "Y".into(),
            related_pin: related_pin.into(),
            sense,
            edge,
            pin: 0,
            states: vec![0],
            slews: vec![0.01, 0.05, 0.1, 0.2],
            loads: vec![0.001, 0.005, 0.01, 0.05],
            grown_slews: Vec::new(),
            grown_loads: Vec::new(),
            centre_error_pct: 0.0,
            centre_error_ns: 0.0,
        }
    }

    fn on_index(table: &TablePlan, slew: f64, load: f64) -> bool {
        table.slews.contains(&slew) && table.loads.contains(&load)
    }

    fn flat(slew: f64, load: f64) -> f64 {
        0.1 + slew + 2.0 * load
    }

    fn three_tables() -> Vec<TablePlan> {
        vec![
            plan("A", Edge::Rise, Sense::NegativeUnate),
            plan("B", Edge::Fall, Sense::NegativeUnate),
            plan("C", Edge::Rise, Sense::PositiveUnate),
        ]
    }

    #[test]
    fn growth_still_missing_after_three_rounds_fails_naming_each_table() {
        // A is bilinear and holds. Every centre of B lies 10% above the grid's plane and
        // every centre of C 5% above it, whatever the index grows to.
        let mut fake = Fake {
            value: |table, slew, load| {
                let step = match (table.related_pin.as_str(), on_index(table, slew, load)) {
                    (_, true) | ("A", _) => 1.0,
                    ("B", false) => 1.1,
                    _ => 1.05,
                };
                step * flat(slew, load)
            },
            rounds: Vec::new(),
        };
        let mut tables = three_tables();
        let message = grow_rounds(&mut fake, &mut tables).unwrap_err().to_string();
        assert_eq!(fake.rounds, vec![1, 2, 3]);
        assert!(message.contains("after 3 growth rounds"), "{message}");
        assert!(
            message.contains("B to Y fall (negative_unate): centre error 9.09%"),
            "{message}"
        );
        assert!(
            message.contains("C to Y rise (positive_unate): centre error 4.76%"),
            "{message}"
        );
        assert!(!message.contains("A to Y"), "{message}");
        assert!(tables[0].grown_slews.is_empty() && tables[0].grown_loads.is_empty());
    }

    #[test]
    fn growth_that_holds_after_one_round_measures_once() {
        // misses only on the kit's index
        let mut fake = Fake {
            value: |table, slew, load| {
                let first = table.slews.len() + table.loads.len() == 8;
                let step = if first && !on_index(table, slew, load) {
                    1.1
                } else {
                    1.0
                };
                step * flat(slew, load)
            },
            rounds: Vec::new(),
        };
        let mut tables = three_tables();
        grow_rounds(&mut fake, &mut tables).unwrap();
        assert_eq!(fake.rounds, vec![1]);
        assert!(
            tables
                .iter()
                .all(|t| !t.grown_slews.is_empty() || !t.grown_loads.is_empty())
        );
    }

    #[test]
    fn a_centre_that_is_not_a_number_fails_naming_the_table() {
        let mut fake = Fake {
            value: |table, slew, load| {
                if table.related_pin == "B" && !on_index(table, slew, load) {
                    f64::NAN
                } else {
                    flat(slew, load)
                }
            },
            rounds: Vec::new(),
        };
        let mut tables = three_tables();
        let message = grow_rounds(&mut fake, &mut tables).unwrap_err().to_string();
        assert!(message.contains("B to Y fall (negative_unate)"), "{message}");
        assert!(
            message.contains("centre slew 0.03") && message.contains("load 0.003 pF"),
            "{message}"
        );
        assert!(fake.rounds.is_empty());
    }

    #[test]
    fn a_centre_bent_on_both_axes_grows_both() {
        let fake = Fake {
            value: |_, slew, load| 1.0 + 0.2 * slew * slew + 0.2 * load * load,
            rounds: Vec::new(),
        };
        let mut table = plan("A", Edge::Rise, Sense::NegativeUnate);
        table.slews = vec![0.0, 1.0, 2.0];
        table.loads = vec![0.0, 1.0, 2.0];
        assert!(!check_centres(&fake, &mut table).unwrap());
        assert_eq!(table.grown_slews, vec![0.5, 1.5]);
        assert_eq!(table.grown_loads, vec![0.5, 1.5]);
        assert_eq!(table.slews, vec![0.0, 0.5, 1.0, 1.5, 2.0]);
    }
}
