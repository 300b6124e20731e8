use super::Characterizer;
use super::grid::Sample;
use super::printed::{Measured, StillMeasured};
use super::states::Key;
use super::still::StillKey;
use crate::error::Result;
use crate::function;
use crate::model::{Edge, InputPower, Table};
use std::collections::BTreeMap;

// Energy tail beyond the window
pub const TAIL_FACTOR: f64 = 10.0;

/// Internal energy of one event in joules: the supply energy less the leakage energy and
/// the load energy of every rising output. `outputs` holds the edge and load in farads of
/// each output that switches. The output tables share an event of several outputs.
pub fn internal_energy(supply: f64, leakage: f64, outputs: &[(Edge, f64)], vdd: f64) -> f64 {
    let loads: f64 = outputs
        .iter()
        .filter(|(edge, _)| *edge == Edge::Rise)
        .map(|(_, farads)| farads * vdd * vdd)
        .sum();
    supply - leakage - loads
}

/// One output's table entry from the events that switch it. `alone` holds the energies of
/// the side states where it switches alone, and `shared` the energy of each other event
/// with what the other outputs' tables give for it. The alone states win where there are
/// any, so that each event counts once in the sum over outputs.
pub fn output_entry(alone: &[f64], shared: &[(f64, f64)]) -> Option<f64> {
    if alone.is_empty() {
        let rests: Vec<f64> = shared.iter().map(|(event, others)| event - others).collect();
        super::mean(&rests)
    } else {
        super::mean(alone)
    }
}

impl Characterizer<'_> {
    pub(crate) fn sample_from(&self, key: &Key, measured: &Measured) -> Sample {
        let vdd = self.job.point.vdd;
        let (side, _, _) = self.state_of(key);
        let pin = &self.pins[key.pin].pin;

        // leakage at both input levels
        let input_before = key.input_edge == Edge::Fall;
        let leakage = 0.5 * (self.leakage_of(side, pin, input_before) + self.leakage_of(side, pin, !input_before));

        // internal energy of the event
        let supply = -vdd * (measured.charge_vpwr + measured.charge_vpb);
        let outputs: Vec<(Edge, f64)> = self
            .switching(key)
            .iter()
            .map(|(name, edge)| (*edge, self.load_of(key, name)))
            .collect();
        let energy = internal_energy(supply, leakage * measured.window, &outputs, vdd);

        // entry in ns and pJ
        let edge = measured.table_edge();
        Sample {
            delay: measured.delay * 1e9,
            transition: edge.transition.abs() * 1e9 / self.job.kit.header.slew_derate_from_library,
            energy: energy * 1e12,
        }
    }

    /// Internal energy in pJ. We take the supply energy over the window, less the window
    /// times the mean leakage of the states before and after the edge.
    pub(crate) fn still_energy(&self, key: &StillKey, measured: &StillMeasured) -> f64 {
        let vdd = self.job.point.vdd;
        let state = &self.still[key.pin][key.state];
        let pin = &self.job.cell.inputs[key.pin];
        let leakage = 0.5 * (self.leakage_of(state, pin, false) + self.leakage_of(state, pin, true));
        let supply = -vdd * (measured.charge_vpwr + measured.charge_vpb);
        (supply - leakage * measured.window) * 1e12
    }

    /// One list per input pin in the cell's order, with one entry per still state.
    pub(crate) fn still_power(&mut self) -> Result<Vec<Vec<InputPower>>> {
        // still runs over the kit's slews
        let first = &self.job.cell.outputs[0].name;
        let slews = self.kit_grid(first)?.0.clone();
        let keys = self.still_keys(&slews);
        let jobs = self.pilot_rounds(&keys)?;
        let energies: BTreeMap<StillKey, f64> = self
            .judged_runs(jobs, "still edges")?
            .into_iter()
            .map(|(key, _, measured)| (key, self.still_energy(&key, &measured)))
            .collect();

        // power group of each still state
        let mut pins = Vec::new();
        for (pin, states) in self.still.iter().enumerate() {
            let mut powers = Vec::new();
            for (state, side) in states.iter().enumerate() {
                let table = |edge: Edge| Table {
                    index_1: slews.clone(),
                    index_2: Vec::new(),
                    values: slews
                        .iter()
                        .map(|&slew| {
                            let key = StillKey {
                                pin,
                                state,
                                input_edge: edge,
                                slew: slew.to_bits(),
                            };
                            vec![energies[&key]]
                        })
                        .collect(),
                };
                powers.push(InputPower {
                    when: function::when(side, &self.job.cell.inputs),
                    rise_power: table(Edge::Rise),
                    fall_power: table(Edge::Fall),
                });
            }
            pins.push(powers);
        }
        Ok(pins)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FEMTO: f64 = 1e-15;

    #[test]
    fn a_two_output_event_takes_the_load_of_its_rising_output_in_either_order() {
        // 49.8 fJ from the supplies and 0.1 fJ of leakage. The rising output's load takes
        // C VDD^2.
        let rise_then_fall = internal_energy(
            49.8 * FEMTO,
            0.1 * FEMTO,
            &[(Edge::Rise, 10.0 * FEMTO), (Edge::Fall, 8.0 * FEMTO)],
            1.8,
        );
        assert!(
            (rise_then_fall - (49.7 - 32.4) * FEMTO).abs() < 1e-21,
            "{rise_then_fall:e}"
        );
        // edges in the other order
        let fall_then_rise = internal_energy(
            49.8 * FEMTO,
            0.1 * FEMTO,
            &[(Edge::Fall, 10.0 * FEMTO), (Edge::Rise, 8.0 * FEMTO)],
            1.8,
        );
        assert!(
            (fall_then_rise - (49.7 - 25.92) * FEMTO).abs() < 1e-21,
            "{fall_then_rise:e}"
        );
        // both outputs rising take both loads
        let both = internal_energy(
            80.0 * FEMTO,
            0.0,
            &[(Edge::Rise, 10.0 * FEMTO), (Edge::Rise, 8.0 * FEMTO)],
            1.8,
        );
        assert!((both - (80.0 - 58.32) * FEMTO).abs() < 1e-21, "{both:e}");
    }

    #[test]
    fn a_one_output_event_keeps_the_whole_energy_for_either_edge() {
        let rise = internal_energy(49.8 * FEMTO, 0.1 * FEMTO, &[(Edge::Rise, 10.0 * FEMTO)], 1.8);
        assert!((rise - 17.3 * FEMTO).abs() < 1e-21, "{rise:e}");
        let fall = internal_energy(49.8 * FEMTO, 0.1 * FEMTO, &[(Edge::Fall, 10.0 * FEMTO)], 1.8);
        assert!((fall - 49.7 * FEMTO).abs() < 1e-21, "{fall:e}");
    }

    #[test]
    fn a_full_adders_tables_add_up_to_its_events_on_each_tables_mean() {
        // A rising in each state of B and CIN, in fJ. SUM switches alone with B equal to
        // CIN, and with COUT where they differ.
        let sum_alone = [13.0, 17.0];
        let both = [36.0, 41.0];
        let sum = output_entry(&sum_alone, &[]).unwrap();
        assert!((sum - 15.0).abs() < 1e-12);
        let carry = output_entry(&[], &[(both[0], sum), (both[1], sum)]).unwrap();
        assert!((carry - 23.5).abs() < 1e-12);

        // the carry's events, both outputs switching
        assert!((carry + sum - 38.5).abs() < 1e-12);
        // the sum's four events, two of them with the carry
        let library = (sum + sum + (sum + carry) + (sum + carry)) / 4.0;
        let events = (sum_alone.iter().sum::<f64>() + both.iter().sum::<f64>()) / 4.0;
        assert!((library - events).abs() < 1e-12, "{library} against {events}");
    }

    #[test]
    fn an_output_without_events_or_with_a_value_that_is_not_a_number_has_no_entry() {
        assert_eq!(output_entry(&[], &[]), None);
        assert_eq!(output_entry(&[f64::NAN], &[]), None);
        assert_eq!(output_entry(&[], &[(f64::INFINITY, 1.0)]), None);
        // an alone state wins over shared ones in either order of the lists' lengths
        assert_eq!(output_entry(&[2.0], &[(9.0, 1.0)]), Some(2.0));
        assert_eq!(output_entry(&[2.0, 4.0], &[(9.0, 1.0)]), Some(3.0));
    }
}
