use super::{Characterizer, mean};
use crate::error::Result;
use crate::model::{Edge, InputPin};

// Reference grid point, the fourth slew and fourth load of the kit's index
pub const REFERENCE_INDEX: usize = 3;

impl Characterizer<'_> {
    /// The kit's reference slew and load of an output, which growth never removes.
    pub(crate) fn reference(&self, output: &str) -> Result<(f64, f64)> {
        let (slews, loads) = self.kit_grid(output)?;
        Ok((
            slews[REFERENCE_INDEX.min(slews.len() - 1)],
            loads[REFERENCE_INDEX.min(loads.len() - 1)],
        ))
    }

    /// Input charge over a full swing divided by VDD, from the timing runs at the reference
    /// point, rise and fall apart, as the mean over the pin's side states.
    pub(crate) fn capacitance(&self) -> Result<Vec<InputPin>> {
        let vdd = self.job.point.vdd;
        let mut pins = Vec::new();
        for (p, plan) in self.pins.iter().enumerate() {
            let mut rise = Vec::new();
            let mut fall = Vec::new();
            for (s, (_, output, _)) in plan.states.iter().enumerate() {
                let (slew, load) = self.reference(output)?;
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
            pins.push(InputPin {
                name: plan.pin.clone(),
                rise_capacitance: mean(&rise),
                fall_capacitance: mean(&fall),
                internal_power: Vec::new(),
            });
        }
        Ok(pins)
    }
}
