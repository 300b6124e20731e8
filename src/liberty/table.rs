use super::parser::Group;
use crate::model::Table;

impl Table {
    /// A table without `index_2` is one-dimensional and keeps one value per row.
    pub fn from_group(g: &Group) -> Result<Table, String> {
        let label = g.label();

        // Index and value lists
        let index_1 = match g.complex("index_1") {
            Some(args) => numbers(args).map_err(|e| format!("{label}: index_1: {e}"))?,
            None => return Err(format!("{label} has no index_1")),
        };
        let index_2 = match g.complex("index_2") {
            Some(args) => numbers(args).map_err(|e| format!("{label}: index_2: {e}"))?,
            None => Vec::new(),
        };
        let rows = g.complex("values").ok_or_else(|| format!("{label} has no values"))?;

        // Numbers of each row
        let values = if index_2.is_empty() {
            numbers(rows)
                .map_err(|e| format!("{label}: values: {e}"))?
                .into_iter()
                .map(|v| vec![v])
                .collect()
        } else {
            rows.iter()
                .map(|row| numbers(std::slice::from_ref(row)))
                .collect::<Result<Vec<_>, _>>()
                .map_err(|e| format!("{label}: values: {e}"))?
        };

        // Shape and finite entries
        let table = Table {
            index_1,
            index_2,
            values,
        };
        table.check().map_err(|e| format!("{label}: {e}"))?;
        Ok(table)
    }

    /// Bilinear interpolation inside the grid. Outside it the nearest
    /// interval of each axis is extended linearly, as OpenSTA does.
    pub fn interpolate(&self, slew: f64, load: f64) -> f64 {
        let (i0, i1, u) = bracket(&self.index_1, slew);
        let (j0, j1, v) = bracket(&self.index_2, load);
        let y = |i: usize, j: usize| self.values[i][j];
        (1.0 - u) * ((1.0 - v) * y(i0, j0) + v * y(i0, j1)) + u * ((1.0 - v) * y(i1, j0) + v * y(i1, j1))
    }

    pub fn check(&self) -> Result<(), String> {
        // Strictly increasing indexes
        if self.index_1.is_empty() {
            return Err("index_1 is empty".to_string());
        }
        increasing(&self.index_1).map_err(|e| format!("index_1 {e}"))?;
        increasing(&self.index_2).map_err(|e| format!("index_2 {e}"))?;

        // One row per index_1 entry
        if self.values.len() != self.index_1.len() {
            return Err(format!(
                "values has {} rows for {} index_1 entries",
                self.values.len(),
                self.index_1.len()
            ));
        }

        // Row lengths and finite entries
        let columns = self.index_2.len().max(1);
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != columns {
                return Err(format!(
                    "values row {} has {} entries for {} columns",
                    i + 1,
                    row.len(),
                    columns
                ));
            }
            if let Some(j) = row.iter().position(|v| !v.is_finite()) {
                return Err(format!("values row {} entry {} is {}", i + 1, j + 1, row[j]));
            }
        }
        Ok(())
    }

    pub fn rows(&self) -> usize {
        self.index_1.len()
    }

    pub fn columns(&self) -> usize {
        self.index_2.len()
    }
}

fn increasing(index: &[f64]) -> Result<(), String> {
    if let Some(k) = index.iter().position(|v| !v.is_finite()) {
        return Err(format!("entry {} is {}", k + 1, index[k]));
    }
    for (k, pair) in index.windows(2).enumerate() {
        if pair[1] <= pair[0] {
            return Err(format!(
                "is not strictly increasing at entry {}: {} after {}",
                k + 2,
                pair[1],
                pair[0]
            ));
        }
    }
    Ok(())
}

/// Lower and upper position on an axis and the fraction between them. An axis of one
/// entry or none gives a constant along that axis.
fn bracket(axis: &[f64], x: f64) -> (usize, usize, f64) {
    let n = axis.len();
    if n < 2 {
        return (0, 0, 0.0);
    }

    // Interval around x
    let lower = if x <= axis[0] {
        0
    } else if x >= axis[n - 1] {
        n - 2
    } else {
        (axis.partition_point(|&a| a <= x) - 1).min(n - 2)
    };
    let fraction = (x - axis[lower]) / (axis[lower + 1] - axis[lower]);
    (lower, lower + 1, fraction)
}

/// The index values on either side of a value; the same one twice where it lies on it.
/// Outside the index there are none, since an estimate there would be an extrapolation.
pub fn neighbours(index: &[f64], value: f64) -> Option<(f64, f64)> {
    let lower = index.iter().copied().filter(|v| *v <= value).max_by(f64::total_cmp)?;
    let upper = index.iter().copied().filter(|v| *v >= value).min_by(f64::total_cmp)?;
    Some((lower, upper))
}

/// Liberty lists such as `"0.01, 0.02"`
pub fn numbers(args: &[String]) -> Result<Vec<f64>, String> {
    let mut out = Vec::new();
    for arg in args {
        for word in arg.split([',', ' ', '\t', '\n', '\r']).filter(|w| !w.is_empty()) {
            let value: f64 = word.parse().map_err(|_| format!("{word:?} is not a number"))?;
            if !value.is_finite() {
                return Err(format!("{word:?} is not finite"));
            }
            out.push(value);
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * (1.0 + a.abs().max(b.abs()))
    }

    // Three by three, all corners different
    fn table() -> Table {
        Table {
            index_1: vec![0.01, 0.05, 0.25],
            index_2: vec![0.001, 0.004, 0.016],
            values: vec![
                vec![0.020, 0.050, 0.170],
                vec![0.030, 0.064, 0.190],
                vec![0.070, 0.110, 0.260],
            ],
        }
    }

    #[test]
    fn on_grid_points() {
        let t = table();
        for (i, &s) in t.index_1.iter().enumerate() {
            for (j, &c) in t.index_2.iter().enumerate() {
                assert!(close(t.interpolate(s, c), t.values[i][j]));
            }
        }
    }

    #[test]
    fn inside_a_cell_with_four_different_corners() {
        let t = table();
        // Slew 0.03 is halfway from 0.01 to 0.05, load 0.0025 halfway from 0.001 to 0.004.
        let expected = 0.25 * (0.020 + 0.050 + 0.030 + 0.064);
        assert!(close(expected, 0.041));
        assert!(close(t.interpolate(0.03, 0.0025), expected));

        // A quarter along slew and three quarters along load.
        let expected = 0.1875 * 0.020 + 0.0625 * 0.030 + 0.5625 * 0.050 + 0.1875 * 0.064;
        assert!(close(expected, 0.04575));
        assert!(close(t.interpolate(0.02, 0.00325), expected));
    }

    #[test]
    fn in_the_last_interval_of_each_axis() {
        let t = table();
        // Slew 0.20 is 0.75 of the way from 0.05 to 0.25, load 0.013 is 0.75 from 0.004 to 0.016.
        let expected = 0.0625 * 0.064 + 0.1875 * 0.110 + 0.1875 * 0.190 + 0.5625 * 0.260;
        assert!(close(expected, 0.2065));
        assert!(close(t.interpolate(0.20, 0.013), expected));
    }

    #[test]
    fn extrapolates_above_both_axes() {
        let t = table();
        // Slew 0.35 and load 0.022 both lie half an interval past the last interval.
        let expected = 0.25 * 0.064 - 0.75 * 0.110 - 0.75 * 0.190 + 2.25 * 0.260;
        assert!(close(expected, 0.376));
        assert!(close(t.interpolate(0.35, 0.022), expected));
    }

    #[test]
    fn extrapolates_below_both_axes() {
        let t = table();
        // Slew 0.0 lies a quarter of the first interval below 0.01, load 0.0 a third below 0.001.
        let expected = (20.0 * 0.020 - 4.0 * 0.030 - 5.0 * 0.050 + 0.064) / 12.0;
        assert!(close(expected, 0.094 / 12.0));
        assert!(close(t.interpolate(0.0, 0.0), expected));
    }

    #[test]
    fn extrapolates_one_axis_and_interpolates_the_other() {
        let t = table();
        // Slew above the grid by half the last interval, load halfway along the first interval.
        let expected = -0.25 * 0.030 + 0.75 * 0.070 - 0.25 * 0.064 + 0.75 * 0.110;
        assert!(close(expected, 0.1115));
        assert!(close(t.interpolate(0.35, 0.0025), expected));

        // Load below the grid by half the first interval, slew on the middle index.
        let expected = 1.5 * 0.030 - 0.5 * 0.064;
        assert!(close(expected, 0.013));
        assert!(close(t.interpolate(0.05, -0.0005), expected));
    }

    #[test]
    fn one_dimensional_table() {
        let g = parse("t () { index_1 (\"0.1, 0.2, 0.4\"); values (\"1.0, 3.0, 4.0\"); }").unwrap();
        let t = Table::from_group(&g).unwrap();
        assert!(t.index_2.is_empty());
        assert_eq!(t.values, vec![vec![1.0], vec![3.0], vec![4.0]]);
        assert!(close(t.interpolate(0.3, 123.0), 3.5));
        assert!(close(t.interpolate(0.6, 0.0), 5.0));
        assert!(close(t.interpolate(0.05, 0.0), 0.0));
    }

    #[test]
    fn reads_a_two_dimensional_group() {
        let g = parse(
            "cell_rise (del_1_2_3) { index_1 (\"0.01, 0.1\"); index_2 (\"1, 2, 3\"); \
             values (\"1, 2, 3\", \"4, 5, 6\"); }",
        )
        .unwrap();
        let t = Table::from_group(&g).unwrap();
        assert_eq!(t.index_1, vec![0.01, 0.1]);
        assert_eq!(t.index_2, vec![1.0, 2.0, 3.0]);
        assert_eq!(t.values, vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]);
    }

    #[test]
    fn garbled_groups_fail() {
        let cases = [
            // one row short
            "t () { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\"); }",
            // one row long
            "t () { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\", \"5, 6\"); }",
            // short row
            "t () { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3\"); }",
            // repeated index
            "t () { index_1 (\"1, 1\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }",
            // decreasing index
            "t () { index_1 (\"1, 2\"); index_2 (\"2, 1\"); values (\"1, 2\", \"3, 4\"); }",
            // not a number
            "t () { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, x\", \"3, 4\"); }",
            // NaN value
            "t () { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, NaN\", \"3, 4\"); }",
            // no index_1
            "t () { values (\"1, 2\"); }",
            // no values
            "t () { index_1 (\"1, 2\"); }",
            // one-dimensional with a missing value
            "t () { index_1 (\"1, 2, 3\"); values (\"1, 2\"); }",
        ];
        // The reader already refuses a word that is not a number, and the table the rest.
        for text in cases {
            if let Ok(g) = parse(text) {
                assert!(Table::from_group(&g).is_err(), "{text}");
            }
        }
    }

    #[test]
    fn check_rejects_garbled_tables() {
        let mut t = table();
        t.values.pop();
        assert!(t.check().unwrap_err().contains("rows"));

        let mut t = table();
        t.values[1].push(0.3);
        assert!(t.check().is_err());

        let mut t = table();
        t.index_1[1] = t.index_1[0];
        assert!(t.check().unwrap_err().contains("index_1"));

        let mut t = table();
        t.index_2.swap(1, 2);
        assert!(t.check().unwrap_err().contains("index_2"));

        let mut t = table();
        t.values[2][1] = f64::NAN;
        assert!(t.check().is_err());

        let mut t = table();
        t.values[0][0] = f64::INFINITY;
        assert!(t.check().is_err());

        let mut t = table();
        t.index_1[2] = f64::NAN;
        assert!(t.check().is_err());

        assert!(table().check().is_ok());
    }

    #[test]
    fn neighbours_finds_the_neighbours_or_the_value_itself() {
        let index = [0.01, 0.05, 0.2];
        assert_eq!(neighbours(&index, 0.03), Some((0.01, 0.05)));
        assert_eq!(neighbours(&index, 0.05), Some((0.05, 0.05)));
        assert_eq!(neighbours(&index, 0.3), None);
        assert_eq!(neighbours(&[], 0.3), None);
    }

    #[test]
    fn neighbours_holds_the_last_interval_and_the_last_value() {
        let index = [0.01, 0.05, 0.2];
        assert_eq!(neighbours(&index, 0.1), Some((0.05, 0.2)));
        assert_eq!(neighbours(&index, 0.2 * (1.0 - 1e-12)), Some((0.05, 0.2)));
        assert_eq!(neighbours(&index, 0.2), Some((0.2, 0.2)));
        assert_eq!(neighbours(&index, 0.2 * (1.0 + 1e-12)), None);
        // and the first value, both sides
        assert_eq!(neighbours(&index, 0.01), Some((0.01, 0.01)));
        assert_eq!(neighbours(&index, 0.01 * (1.0 - 1e-12)), None);
        // in any order of the index
        assert_eq!(neighbours(&[0.2, 0.01, 0.05], 0.1), Some((0.05, 0.2)));
    }
}
