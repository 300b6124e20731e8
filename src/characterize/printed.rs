use super::Characterizer;
use super::states::Key;
use crate::error::Result;
use crate::spice::pool::Outcome;

// Counts of printed values
pub(crate) const SWITCHED_VALUES: usize = 10;
pub(crate) const EDGE_VALUES: usize = 3;
pub(crate) const STILL_VALUES: usize = 2;

// Values that a still run prints
pub(crate) const QUIET_VALUES: usize = 6;
pub(crate) const OUTPUT_VALUES: usize = 3;
pub(crate) const BUSY_VALUES: usize = 2;

/// Output edge in seconds and volts
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct OutputEdge {
    /// time between the two slew thresholds, printed whole so that it keeps its digits
    pub transition: f64,
    /// last slew threshold crossing
    pub last: f64,
    /// voltage at the stop time
    pub settled: f64,
    /// swing share between its slew thresholds
    pub span: f64,
}

/// Values of a switching run in seconds, volts and coulombs. The first output is the
/// table's, and the others are the other outputs that the edge switches.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Measured {
    pub delay: f64,
    pub window: f64,
    /// last fall of the supply current through its quiet share of the peak
    pub quiet: f64,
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
    /// One span per printed output edge
    pub fn from_values(v: &[f64], spans: &[f64]) -> std::result::Result<Measured, String> {
        // one edge for each span
        if v.len() != SWITCHED_VALUES + EDGE_VALUES * spans.len() {
            return Err(format!(
                "the run printed {} values where {} output edges give {}",
                v.len(),
                spans.len(),
                SWITCHED_VALUES + EDGE_VALUES * spans.len()
            ));
        }

        // values in printed order
        Ok(Measured {
            delay: v[0],
            window: v[1],
            quiet: v[2],
            charge_vpwr: v[3],
            charge_vpb: v[4],
            charge_input: v[5],
            total_vpwr: v[6],
            total_vpb: v[7],
            end_time: v[8],
            points: v[9],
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

    pub fn table_edge(&self) -> &OutputEdge {
        &self.outputs[0]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Printed {
    Switched(Measured),
    /// An output had not passed its last slew threshold by the stop time. The run also
    /// prints each output's voltage, which only a reader of the deck needs.
    Still {
        end_time: f64,
        points: f64,
    },
    /// Every output crossed, but the supply current was still above its quiet share of
    /// the peak at the stop time.
    Busy {
        end_time: f64,
        points: f64,
    },
}

pub(crate) fn rail_to_rail(edge: &OutputEdge) -> f64 {
    edge.transition.abs() / edge.span
}

/// The shortest edge sets the step
pub(crate) fn shortest_edge(measured: &Measured) -> f64 {
    measured.outputs.iter().map(rail_to_rail).fold(f64::INFINITY, f64::min)
}

/// What a still run printed, in seconds, volts and coulombs.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct StillMeasured {
    pub quiet: f64,
    pub window: f64,
    pub charge_vpwr: f64,
    pub charge_vpb: f64,
    pub end_time: f64,
    pub points: f64,
    /// lowest, highest and last voltages
    pub outputs: Vec<(f64, f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum StillPrinted {
    Quiet(StillMeasured),
    /// current above quiet at the stop
    Busy {
        end_time: f64,
        points: f64,
    },
}

impl Characterizer<'_> {
    /// Each edge with its own span
    pub(crate) fn printed(&mut self, key: &Key, outcome: &Outcome) -> Result<Printed> {
        let (which, values) = outcome;
        self.counts.transients += 1;
        match which {
            0 => {
                // a switching run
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
            }
            1 => {
                // still short of its threshold
                self.counts.time_points += values[1] as usize;
                Ok(Printed::Still {
                    end_time: values[0],
                    points: values[1],
                })
            }
            _ => {
                // supply not yet quiet
                self.counts.time_points += values[1] as usize;
                Ok(Printed::Busy {
                    end_time: values[0],
                    points: values[1],
                })
            }
        }
    }

    pub(crate) fn still_printed(&mut self, outcome: &Outcome) -> StillPrinted {
        let (which, v) = outcome;
        self.counts.transients += 1;
        if *which == 0 {
            // quiet outcome
            self.counts.time_points += v[5] as usize;
            StillPrinted::Quiet(StillMeasured {
                quiet: v[0],
                window: v[1],
                charge_vpwr: v[2],
                charge_vpb: v[3],
                end_time: v[4],
                points: v[5],
                outputs: v[QUIET_VALUES..]
                    .chunks(OUTPUT_VALUES)
                    .map(|c| (c[0], c[1], c[2]))
                    .collect(),
            })
        } else {
            // busy outcome
            self.counts.time_points += v[1] as usize;
            StillPrinted::Busy {
                end_time: v[0],
                points: v[1],
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_values_give_the_edge_of_every_output() {
        let mut values = vec![1e-10, 6e-10, 5e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 1.6e-9, 500.0];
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
        assert_eq!(m.quiet, 5e-10);
        assert_eq!(m.end_time, 1.6e-9);
    }

    #[test]
    fn printed_values_that_do_not_match_the_edges_fail() {
        let values = vec![
            1e-10, 6e-10, 5e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 1.6e-9, 500.0, 6e-11, 2.6e-10, 1.8,
        ];
        assert!(Measured::from_values(&values, &[0.6]).is_ok());
        assert!(Measured::from_values(&values, &[0.6, 0.4]).is_err());
        assert!(Measured::from_values(&values, &[]).is_err());
        assert!(Measured::from_values(&values[..12], &[0.6]).is_err());
    }
}
