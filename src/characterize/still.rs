use super::Characterizer;
use super::judge::MINIMUM_WINDOW_S;
use super::ramp::START_S;
use crate::config::CellSpec;
use crate::error::{Error, Result};
use crate::function;
use crate::model::{Edge, State};

// Output glitch
pub const GLITCH_FRACTION: f64 = 0.5;

// Load on every output
pub const STILL_LOAD_F: f64 = 1e-15;

/// States of the other inputs under which an edge of `pin` switches no output. They come in
/// binary count order, with the first of the other inputs as the most significant bit.
pub fn still_states(cell: &CellSpec, pin: &str) -> Result<Vec<State>> {
    // output functions
    let expressions = cell
        .outputs
        .iter()
        .map(|o| function::parse(&o.function).map_err(|e| Error::Config(format!("{} {}: {e}", cell.name, o.name))))
        .collect::<Result<Vec<_>>>()?;

    // each state of the other inputs
    let others: Vec<&String> = cell.inputs.iter().filter(|p| *p != pin).collect();
    let mut states = Vec::new();
    for count in 0..(1u64 << others.len()) {
        let state: State = others
            .iter()
            .enumerate()
            .map(|(bit, name)| ((*name).clone(), (count >> (others.len() - 1 - bit)) & 1 == 1))
            .collect();

        // no output follows the pin
        let mut still = true;
        for expression in &expressions {
            let mut values = state.clone();
            values.insert(pin.to_string(), false);
            let low = expression.eval(&values).map_err(Error::Config)?;
            values.insert(pin.to_string(), true);
            let high = expression.eval(&values).map_err(Error::Config)?;
            still &= low == high;
        }
        if still {
            states.push(state);
        }
    }
    Ok(states)
}

/// `quiet` is the last time that the supply current falls through its quiet share of the peak.
pub fn still_window(ramp_end: f64, quiet: f64) -> f64 {
    quiet.max(ramp_end).max(MINIMUM_WINDOW_S)
}

pub fn still_event(ramp_end: f64, quiet: f64) -> f64 {
    quiet.max(ramp_end) - START_S
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub(crate) struct StillKey {
    pub pin: usize,
    pub state: usize,
    pub input_edge: Edge,
    pub slew: u64,
}

impl StillKey {
    pub fn slew(&self) -> f64 {
        f64::from_bits(self.slew)
    }
}

/// Still states of each input pin, in the cell's input order.
pub(crate) type StillPlan = Vec<Vec<State>>;

impl Characterizer<'_> {
    pub(crate) fn describe_still(&self, key: &StillKey) -> String {
        let pin = &self.job.cell.inputs[key.pin];
        format!(
            "{pin} {} with {}, switching no output, at slew {} ns",
            key.input_edge.name(),
            function::when(&self.still[key.pin][key.state], &self.job.cell.inputs),
            key.slew()
        )
    }

    pub(crate) fn still_keys(&self, slews: &[f64]) -> Vec<StillKey> {
        let mut keys = Vec::new();
        for (pin, states) in self.still.iter().enumerate() {
            for state in 0..states.len() {
                for input_edge in [Edge::Rise, Edge::Fall] {
                    for &slew in slews {
                        keys.push(StillKey {
                            pin,
                            state,
                            input_edge,
                            slew: slew.to_bits(),
                        });
                    }
                }
            }
        }
        keys
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{CellSpec, OutputSpec};

    fn cell(inputs: &[&str], outputs: &[(&str, &str)]) -> CellSpec {
        CellSpec {
            name: "sky130_fd_sc_hd__nokit_1".into(),
            class: "complex inverting".into(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: outputs
                .iter()
                .map(|(n, f)| OutputSpec {
                    name: n.to_string(),
                    function: f.to_string(),
                })
                .collect(),
        }
    }

    fn state(pairs: &[(&str, bool)]) -> State {
        pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    #[test]
    fn o2bb2ai_a1_n_is_still_in_five_states() {
        let o2bb2ai = cell(&["A1_N", "A2_N", "B1", "B2"], &[("Y", "!(!(A1_N&A2_N) & (B1|B2))")]);
        let states = still_states(&o2bb2ai, "A1_N").unwrap();
        assert_eq!(states.len(), 5);
        assert!(states.contains(&state(&[("A2_N", true), ("B1", false), ("B2", false)])));
        assert!(states.iter().filter(|s| !s["A2_N"]).count() == 4);
    }

    #[test]
    fn mux_select_is_still_where_both_data_inputs_agree() {
        let mux = cell(&["A0", "A1", "S"], &[("X", "(A0&!S) | (A1&S)")]);
        let states = still_states(&mux, "S").unwrap();
        assert_eq!(
            states,
            vec![
                state(&[("A0", false), ("A1", false)]),
                state(&[("A0", true), ("A1", true)])
            ]
        );
    }

    #[test]
    fn a_pin_that_always_switches_some_output_has_no_still_state() {
        // full adder
        let adder = cell(
            &["A", "B", "CIN"],
            &[("COUT", "(A&B) | (A&CIN) | (B&CIN)"), ("SUM", "A^B^CIN")],
        );
        for pin in ["A", "B", "CIN"] {
            assert!(still_states(&adder, pin).unwrap().is_empty(), "{pin}");
        }

        // an inverter
        let inverter = cell(&["A"], &[("Y", "!A")]);
        assert!(still_states(&inverter, "A").unwrap().is_empty());
    }

    #[test]
    fn a_garbled_function_fails() {
        let broken = cell(&["A", "B"], &[("Y", "!(A&")]);
        assert!(still_states(&broken, "A").is_err());
    }

    #[test]
    fn window_is_the_latest_of_quiet_ramp_end_and_minimum() {
        assert_eq!(still_window(1e-9, 0.3e-9), 1e-9);
        assert_eq!(still_window(0.1e-9, 0.3e-9), 0.3e-9);
        assert_eq!(still_window(0.1e-9, 0.2e-9), MINIMUM_WINDOW_S);
        assert!((still_event(0.1e-9, 0.31e-9) - 0.3e-9).abs() < 1e-21);
    }
}
