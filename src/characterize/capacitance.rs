use super::{Characterizer, mean};
use crate::error::Result;
use crate::model::{Edge, InputPin};

// Reference point, fourth slew and load
pub const REFERENCE_INDEX: usize = 3;

/// No fallback for a short index
pub(crate) fn reference_point(slews: &[f64], loads: &[f64]) -> std::result::Result<(f64, f64), String> {
    let at = |index: &[f64], name: &str| {
        index.get(REFERENCE_INDEX).copied().ok_or_else(|| {
            format!(
                "the kit's {name} index has {} values, too few for the reference at position {}",
                index.len(),
                REFERENCE_INDEX + 1
            )
        })
    };
    Ok((at(slews, "slew")?, at(loads, "load")?))
}

impl Characterizer<'_> {
    /// Growth never removes the reference point. `user` names the pin or table in messages.
    pub(crate) fn reference(&self, output: &str, user: &str) -> Result<(f64, f64)> {
        let (slews, loads) = self.kit_grid(output)?;
        reference_point(slews, loads).map_err(|message| self.failure(format!("{user}: output {output}: {message}")))
    }

    /// Input charge over a full swing divided by VDD at the reference point, rise and fall
    /// apart, averaged over the pin's side states.
    pub(crate) fn capacitance(&self) -> Result<Vec<InputPin>> {
        let vdd = self.job.point.vdd;
        let mut pins = Vec::new();
        for (p, plan) in self.pins.iter().enumerate() {
            // charge at each side state
            let mut rise = Vec::new();
            let mut fall = Vec::new();
            for (s, (_, output, _)) in plan.states.iter().enumerate() {
                let (slew, load) = self.reference(output, &format!("capacitance of pin {}", plan.pin))?;
                for edge in [Edge::Rise, Edge::Fall] {
                    let key = super::states::Key {
                        pin: p,
                        state: s,
                        input_edge: edge,
                        slew: slew.to_bits(),
                        load: load.to_bits(),
                    };
                    let sampled = self.samples.get(&key).ok_or_else(|| {
                        self.failure(format!("{}: no timing run at the reference point", self.describe(&key)))
                    })?;
                    let farads = sampled.measured.charge_input.abs() / vdd;
                    match edge {
                        Edge::Rise => rise.push(farads * 1e12),
                        Edge::Fall => fall.push(farads * 1e12),
                    }
                }
            }

            // mean over the side states
            let average = |values: &[f64], edge: Edge| {
                mean(values).ok_or_else(|| {
                    self.failure(format!(
                        "{} capacitance of pin {}: the mean over {} side states is not a number",
                        edge.name(),
                        plan.pin,
                        values.len()
                    ))
                })
            };
            pins.push(InputPin {
                name: plan.pin.clone(),
                rise_capacitance: average(&rise, Edge::Rise)?,
                fall_capacitance: average(&fall, Edge::Fall)?,
                internal_power: Vec::new(),
            });
        }
        Ok(pins)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_reference_is_the_fourth_value_and_a_shorter_index_fails() {
        let four = [0.01, 0.02, 0.05, 0.1];
        let three = [0.01, 0.02, 0.05];
        assert_eq!(reference_point(&four, &four), Ok((0.1, 0.1)));
        let slew = reference_point(&three, &four).unwrap_err();
        assert!(slew.contains("slew index has 3 values"), "{slew}");
        let load = reference_point(&four, &three).unwrap_err();
        assert!(load.contains("load index has 3 values"), "{load}");
        assert!(reference_point(&[], &[]).is_err());
    }
}
