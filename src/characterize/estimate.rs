use super::Characterizer;
use super::grid::Sampled;
use super::judge::{STEP_FRACTION, STOP_MARGIN};
use super::printed::shortest_edge;
use super::states::Key;
use super::transient::Setting;
use crate::liberty::table::neighbours;
use crate::model::Table;

// Estimates between measured points
pub const ESTIMATE_SHARE: f64 = 0.95;

/// Rail-to-rail edge and window, in seconds
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Estimate {
    pub edge: f64,
    pub window: f64,
}

impl Estimate {
    pub fn setting(&self) -> Setting {
        Setting {
            step: STEP_FRACTION * self.edge,
            stop: STOP_MARGIN * self.window,
        }
    }
}

impl Sampled {
    pub fn estimate(&self) -> Estimate {
        Estimate {
            edge: shortest_edge(&self.measured),
            window: self.measured.window,
        }
    }
}

/// Bilinear estimate from the four corners of the grid cell that holds the point, in the
/// order low slew and low load, low slew and high load, high slew and low load, high both.
/// A point on a grid line has the same index value twice. We take the edge a share below
/// the interpolated one so that the step errs fine.
pub(crate) fn between(slews: (f64, f64), loads: (f64, f64), corners: [Estimate; 4], slew: f64, load: f64) -> Estimate {
    // axes of the grid cell
    let axis = |(low, high): (f64, f64)| if high > low { vec![low, high] } else { vec![low] };
    let (index_1, index_2) = (axis(slews), axis(loads));

    // each quantity over the corners
    let blend = |pick: fn(&Estimate) -> f64| {
        let values = (0..index_1.len())
            .map(|i| (0..index_2.len()).map(|j| pick(&corners[2 * i + j])).collect())
            .collect();
        let table = Table {
            index_1: index_1.clone(),
            index_2: index_2.clone(),
            values,
        };
        table.interpolate(slew, load)
    };

    Estimate {
        edge: ESTIMATE_SHARE * blend(|e| e.edge),
        window: blend(|e| e.window),
    }
}

impl Characterizer<'_> {
    pub(crate) fn estimate_inside(
        &self,
        slews: &[f64],
        loads: &[f64],
        key: &Key,
        lookup: impl Fn(&Key) -> Option<Estimate>,
    ) -> Option<Estimate> {
        // corners around the point
        let (s0, s1) = neighbours(slews, key.slew())?;
        let (l0, l1) = neighbours(loads, key.load())?;
        let corners = [
            lookup(&key.at(s0, l0))?,
            lookup(&key.at(s0, l1))?,
            lookup(&key.at(s1, l0))?,
            lookup(&key.at(s1, l1))?,
        ];
        Some(between((s0, s1), (l0, l1), corners, key.slew(), key.load()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn estimate(edge_ps: f64, window_ns: f64) -> Estimate {
        Estimate {
            edge: edge_ps * 1e-12,
            window: window_ns * 1e-9,
        }
    }

    #[test]
    fn between_is_bilinear_off_the_grid_and_in_the_last_interval() {
        // corners that all differ
        let corners = [
            estimate(100.0, 1.0),
            estimate(140.0, 2.0),
            estimate(300.0, 3.0),
            estimate(420.0, 5.0),
        ];
        let slews = (0.65, 1.5);
        let loads = (0.02, 0.07);
        // a quarter along the slew and three fifths along the load
        let e = between(slews, loads, corners, 0.8625, 0.05);
        let edge = 0.75 * (0.4 * 100.0 + 0.6 * 140.0) + 0.25 * (0.4 * 300.0 + 0.6 * 420.0);
        let window = 0.75 * (0.4 * 1.0 + 0.6 * 2.0) + 0.25 * (0.4 * 3.0 + 0.6 * 5.0);
        assert!((e.edge - ESTIMATE_SHARE * edge * 1e-12).abs() < 1e-21, "{e:?}");
        assert!((e.window - window * 1e-9).abs() < 1e-18, "{e:?}");
        // the corners themselves
        let top = between(slews, loads, corners, 1.5, 0.07);
        assert!((top.edge - ESTIMATE_SHARE * 420e-12).abs() < 1e-21);
        assert!((top.window - 5e-9).abs() < 1e-18);
        // a point on a grid line
        let on = between((1.5, 1.5), loads, corners, 1.5, 0.045);
        assert!((on.window - 1.5e-9).abs() < 1e-18);
    }
}
