use crate::model::{Edge, Header};
use crate::spice::deck::number;

// Input ramp start and segments
pub const START_S: f64 = 10e-12;
pub const RAMP_SEGMENTS: usize = 16;

/// Rail-to-rail seconds of a slew
pub fn ramp(header: &Header, edge: Edge, slew_ns: f64) -> f64 {
    slew_ns * 1e-9 * header.slew_derate_from_library / header.slew_span(edge)
}

pub fn thresholds_hold(header: &Header) -> std::result::Result<(), String> {
    for edge in [Edge::Rise, Edge::Fall] {
        // slew thresholds of the edge
        let (lower, upper) = match edge {
            Edge::Rise => (
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            ),
            Edge::Fall => (
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            ),
        };

        // every level inside the swing
        let levels = [
            ("input threshold", header.input_threshold(edge)),
            ("output threshold", header.output_threshold(edge)),
            ("lower slew threshold", lower),
            ("upper slew threshold", upper),
        ];
        for (name, value) in levels {
            if !(value > 0.0 && value < 100.0) {
                return Err(format!(
                    "the kit's {} {name} is {value}%, not inside the swing",
                    edge.name()
                ));
            }
        }

        // a span between the slew levels
        if upper <= lower {
            return Err(format!(
                "the kit's {} slew thresholds run from {lower}% to {upper}%, with no span between them",
                edge.name()
            ));
        }
    }
    Ok(())
}

/// Each corner inside the ramp is a breakpoint, so that a slow ramp gets time points along
/// its length while the maximum step follows the output edge.
pub fn ramp_points(from: f64, to: f64, ramp: f64) -> String {
    let mut points = vec![(0.0, from)];
    for k in 0..=RAMP_SEGMENTS {
        let share = k as f64 / RAMP_SEGMENTS as f64;
        points.push((START_S + share * ramp, from + share * (to - from)));
    }
    points
        .iter()
        .map(|(t, v)| format!("{} {}", number(*t), number(*v)))
        .collect::<Vec<_>>()
        .join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn header() -> Header {
        Header::sky130_hd()
    }

    #[test]
    fn ramp_spans_rail_to_rail() {
        // a 60 ps slew from 20 to 80% is a 100 ps ramp
        assert!((ramp(&header(), Edge::Rise, 0.06) - 100e-12).abs() < 1e-18);
    }

    #[test]
    fn ramp_points_run_straight_from_rail_to_rail() {
        let text = ramp_points(1.8, 0.0, 160e-12);
        let values: Vec<f64> = text.split_whitespace().map(|w| w.parse().unwrap()).collect();
        assert_eq!(values.len(), 2 * (RAMP_SEGMENTS + 2));
        assert_eq!(&values[..4], &[0.0, 1.8, START_S, 1.8]);
        // the middle corner at half way
        let middle = 2 * (1 + RAMP_SEGMENTS / 2);
        assert!((values[middle] - (START_S + 80e-12)).abs() < 1e-18);
        assert!((values[middle + 1] - 0.9).abs() < 1e-12);
        let end = values.len() - 2;
        assert!((values[end] - (START_S + 160e-12)).abs() < 1e-18);
        assert_eq!(values[end + 1], 0.0);
    }

    #[test]
    fn thresholds_must_lie_inside_the_swing_with_a_span_between_the_slew_levels() {
        assert_eq!(thresholds_hold(&Header::sky130_hd()), Ok(()));
        assert_eq!(thresholds_hold(&Header::unequal_thresholds()), Ok(()));
        let with = |change: fn(&mut Header)| {
            let mut header = Header::sky130_hd();
            change(&mut header);
            thresholds_hold(&header)
        };
        assert!(with(|h| h.slew_upper_threshold_pct_fall = 20.0).is_err());
        assert!(with(|h| h.slew_upper_threshold_pct_fall = 20.001).is_ok());
        assert!(with(|h| h.slew_lower_threshold_pct_rise = 80.0).is_err());
        assert!(with(|h| h.slew_lower_threshold_pct_rise = 79.999).is_ok());
        assert!(with(|h| h.input_threshold_pct_rise = 0.0).is_err());
        assert!(with(|h| h.input_threshold_pct_rise = 0.001).is_ok());
        assert!(with(|h| h.output_threshold_pct_fall = 100.0).is_err());
        assert!(with(|h| h.output_threshold_pct_fall = 99.999).is_ok());
        assert!(with(|h| h.slew_lower_threshold_pct_fall = f64::NAN).is_err());
    }

    #[test]
    fn a_ramp_spans_the_slew_thresholds_of_its_own_edge() {
        // 100 ps between 10 and 90% is a 125 ps ramp, and between 70 and 30% a 250 ps one
        let header = Header::unequal_thresholds();
        assert!((ramp(&header, Edge::Rise, 0.1) - 125e-12).abs() < 1e-21);
        assert!((ramp(&header, Edge::Fall, 0.1) - 250e-12).abs() < 1e-21);
    }
}
