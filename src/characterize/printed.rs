use super::Characterizer;
use super::states::Key;
use crate::error::Result;
use crate::spice::pool::Outcome;

// Values that a switching run prints before its outputs, and for each output
pub(crate) const SWITCHED_VALUES: usize = 9;
pub(crate) const EDGE_VALUES: usize = 3;
pub(crate) const STILL_VALUES: usize = 2;

/// The edge of one output in a switching run, in seconds and volts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct OutputEdge {
    /// time between the two slew thresholds, printed whole so that it keeps its digits
    pub transition: f64,
    /// time of the last slew threshold crossing
    pub last: f64,
    /// voltage at the stop time
    pub settled: f64,
    /// share of the swing between the slew thresholds of this edge
    pub span: f64,
}

/// What a switching run printed, in seconds, volts and coulombs. The first output is the
/// table's, and the others are every other output that the edge switches.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Measured {
    pub delay: f64,
    pub window: f64,
    pub charge_vpwr: f64,
    pub charge_vpb: f64,
    pub charge_input: f64,
    pub total_vpwr: f64,
    pub total_vpb: f64,
    pub end_time: f64,
    pub points: f64,
    pub outputs: Vec<OutputEdge>,
}

impl Measured {
    /// The values of a switching run, with the slew span of each output edge that it
    /// printed, in the order of the printed edges.
    pub fn from_values(v: &[f64], spans: &[f64]) -> std::result::Result<Measured, String> {
        if v.len() != SWITCHED_VALUES + EDGE_VALUES * spans.len() {
            return Err(format!(
                "the run printed {} values where {} output edges give {}",
                v.len(),
                spans.len(),
                SWITCHED_VALUES + EDGE_VALUES * spans.len()
            ));
        }
        Ok(Measured {
            delay: v[0],
            window: v[1],
            charge_vpwr: v[2],
            charge_vpb: v[3],
            charge_input: v[4],
            total_vpwr: v[5],
            total_vpb: v[6],
            end_time: v[7],
            points: v[8],
            outputs: v[SWITCHED_VALUES..]
                .chunks(EDGE_VALUES)
                .zip(spans)
                .map(|(e, &span)| OutputEdge {
                    transition: e[0],
                    last: e[1],
                    settled: e[2],
                    span,
                })
                .collect(),
        })
    }

    /// The table output's edge.
    pub fn table_edge(&self) -> &OutputEdge {
        &self.outputs[0]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Printed {
    Switched(Measured),
    /// an output had not passed its last slew threshold by the stop time; the run also
    /// prints each output's voltage, which only the deck's reader needs
    Still {
        end_time: f64,
        points: f64,
    },
}

/// Rail-to-rail time of one output edge: its threshold-to-threshold time over its span.
pub(crate) fn rail_to_rail(edge: &OutputEdge) -> f64 {
    edge.transition.abs() / edge.span
}

/// The shortest rail-to-rail edge over the outputs that switch, which sets the step.
pub(crate) fn shortest_edge(measured: &Measured) -> f64 {
    measured.outputs.iter().map(rail_to_rail).fold(f64::INFINITY, f64::min)
}

impl Characterizer<'_> {
    /// What a point's run printed. Each output edge takes the slew span of its own edge.
    pub(crate) fn printed(&mut self, key: &Key, outcome: &Outcome) -> Result<Printed> {
        let (which, values) = outcome;
        self.counts.transients += 1;
        if *which == 0 {
            let header = &self.job.kit.header;
            let spans: Vec<f64> = self
                .switching(key)
                .iter()
                .map(|(_, edge)| header.slew_span(*edge))
                .collect();
            let measured = Measured::from_values(values, &spans)
                .map_err(|message| self.failure(format!("{}: {message}", self.describe(key))))?;
            self.counts.time_points += measured.points as usize;
            Ok(Printed::Switched(measured))
        } else {
            self.counts.time_points += values[1] as usize;
            Ok(Printed::Still {
                end_time: values[0],
                points: values[1],
            })
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_values_give_the_edge_of_every_output() {
        let mut values = vec![1e-10, 6e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 1.6e-9, 500.0];
        values.extend([6e-11, 2.6e-10, 1.8, 2.4e-11, 5e-10, 0.0]);
        let m = Measured::from_values(&values, &[0.6, 0.4]).unwrap();
        assert_eq!(m.outputs.len(), 2);
        assert_eq!(
            m.table_edge(),
            &OutputEdge {
                transition: 6e-11,
                last: 2.6e-10,
                settled: 1.8,
                span: 0.6,
            }
        );
        assert_eq!(m.outputs[1].span, 0.4);
        assert_eq!(m.outputs[1].settled, 0.0);
        assert_eq!(m.end_time, 1.6e-9);
    }

    #[test]
    fn printed_values_that_do_not_match_the_edges_fail() {
        let values = vec![
            1e-10, 6e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 1.6e-9, 500.0, 6e-11, 2.6e-10, 1.8,
        ];
        assert!(Measured::from_values(&values, &[0.6]).is_ok());
        assert!(Measured::from_values(&values, &[0.6, 0.4]).is_err());
        assert!(Measured::from_values(&values, &[]).is_err());
        assert!(Measured::from_values(&values[..11], &[0.6]).is_err());
    }
}
