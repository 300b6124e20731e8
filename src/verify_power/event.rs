use crate::function::{self, Expr};
use crate::model::{CellModel, Edge, State};

/// One edge of one input pin with the other inputs held
#[derive(Debug, Clone, PartialEq)]
pub struct Event {
    pub pin: String,
    /// levels of the other inputs
    pub state: State,
    pub input_edge: Edge,
    /// outputs that switch, with their edges, in the cell's output order
    pub outputs: Vec<(String, Edge)>,
}

impl Event {
    /// Every input with the pin at its level before the edge, or after it
    pub fn levels(&self, after: bool) -> State {
        let mut levels = self.state.clone();
        let high = (self.input_edge == Edge::Rise) == after;
        levels.insert(self.pin.clone(), high);
        levels
    }
}

/// The cell's input names and output functions, parsed once
pub struct Logic {
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expr)>,
}

impl Logic {
    /// Every function may name the cell's inputs only.
    pub fn of(cell: &CellModel) -> Result<Logic, String> {
        let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.name.clone()).collect();
        let mut outputs = Vec::new();
        for output in &cell.outputs {
            let expr = function::parse(&output.function).map_err(|e| format!("pin ({}): {e}", output.name))?;
            if let Some(name) = expr.variables().iter().find(|name| !inputs.contains(name)) {
                return Err(format!(
                    "pin ({}): function \"{}\" names {name}, which is not an input of the cell",
                    output.name, output.function
                ));
            }
            outputs.push((output.name.clone(), expr));
        }
        Ok(Logic { inputs, outputs })
    }

    /// The outputs that an edge of `pin` switches in `state`, with their edges
    pub fn switched(&self, pin: &str, state: &State, input_edge: Edge) -> Vec<(String, Edge)> {
        let mut switched = Vec::new();
        for (name, expr) in &self.outputs {
            for (side, sense) in function::side_states(expr, &self.inputs, pin) {
                if &side == state {
                    switched.push((name.clone(), sense.across(input_edge)));
                }
            }
        }
        switched
    }

    /// The events that one output table of `pin` averages: every state of the other inputs
    /// in which the pin switches the output, each with the input edge that gives the
    /// table's output edge. Other outputs that switch in the same event come with it.
    pub fn table_events(&self, output: &str, pin: &str, output_edge: Edge) -> Result<Vec<Event>, String> {
        let (_, expr) = self
            .outputs
            .iter()
            .find(|(name, _)| name == output)
            .ok_or_else(|| format!("the cell has no output {output}"))?;
        if !self.inputs.iter().any(|name| name == pin) {
            return Err(format!("the cell has no input {pin}"));
        }
        let events: Vec<Event> = function::side_states(expr, &self.inputs, pin)
            .into_iter()
            .map(|(state, sense)| {
                let input_edge = sense.across(output_edge);
                Event {
                    pin: pin.to_string(),
                    outputs: self.switched(pin, &state, input_edge),
                    state,
                    input_edge,
                }
            })
            .collect();
        if events.is_empty() {
            return Err(format!("{pin} never switches {output}"));
        }
        Ok(events)
    }

    /// The one state of `names` that a `when` expression allows
    pub fn state_of(&self, when: &str, names: &[String]) -> Result<State, String> {
        let expr = function::parse(when).map_err(|e| format!("when {e}"))?;
        if let Some(name) = expr.variables().iter().find(|name| !names.contains(name)) {
            return Err(format!("when \"{when}\" names {name}, which the state does not have"));
        }
        let allowed: Vec<State> = function::every_state(names)
            .into_iter()
            .filter(|state| expr.eval(state).unwrap_or(false))
            .collect();
        match &allowed[..] {
            [state] => Ok(state.clone()),
            _ => Err(format!(
                "when \"{when}\" allows {} states of {}, not one",
                allowed.len(),
                names.join(", ")
            )),
        }
    }

    /// The event of an input-pin table with `when`, which must switch no output
    pub fn still_event(&self, pin: &str, when: &str, input_edge: Edge) -> Result<Event, String> {
        let others: Vec<String> = self.inputs.iter().filter(|name| *name != pin).cloned().collect();
        let state = self.state_of(when, &others)?;
        let outputs = self.switched(pin, &state, input_edge);
        if let Some((output, _)) = outputs.first() {
            return Err(format!(
                "{pin} switches {output} when {when}, so the state is not still"
            ));
        }
        Ok(Event {
            pin: pin.to_string(),
            state,
            input_edge,
            outputs,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::fixtures::{inverter, mux};
    use crate::model::OutputPin;

    fn full_adder() -> CellModel {
        let mut cell = inverter();
        cell.name = "sky130_fd_sc_hd__fa_1".into();
        let mut input = cell.inputs[0].clone();
        input.internal_power.clear();
        cell.inputs = ["A", "B", "CIN"]
            .iter()
            .map(|name| {
                let mut pin = input.clone();
                pin.name = name.to_string();
                pin
            })
            .collect();
        let output = |name: &str, function: &str| OutputPin {
            name: name.into(),
            function: function.into(),
            ..cell.outputs[0].clone()
        };
        cell.outputs = vec![output("COUT", "(A&B) | (A&CIN) | (B&CIN)"), output("SUM", "(A^B^CIN)")];
        cell
    }

    #[test]
    fn a_sum_table_holds_every_state_and_carries_the_carry_where_it_moves() {
        let logic = Logic::of(&full_adder()).unwrap();
        let events = logic.table_events("SUM", "A", Edge::Rise).unwrap();
        assert_eq!(events.len(), 4);
        for event in &events {
            let differ = event.state["B"] != event.state["CIN"];
            // SUM rises with A where B equals CIN, and falls with it where they differ
            let expected_input = if differ { Edge::Fall } else { Edge::Rise };
            assert_eq!(event.input_edge, expected_input, "{event:?}");
            let mut outputs = vec![("SUM".to_string(), Edge::Rise)];
            if differ {
                outputs.insert(0, ("COUT".to_string(), Edge::Fall));
            }
            assert_eq!(event.outputs, outputs, "{event:?}");
        }
        let carry = logic.table_events("COUT", "A", Edge::Rise).unwrap();
        assert_eq!(carry.len(), 2);
        assert!(carry.iter().all(|e| e.input_edge == Edge::Rise));
    }

    #[test]
    fn levels_before_and_after_follow_the_input_edge() {
        let logic = Logic::of(&inverter()).unwrap();
        let [event] = &logic.table_events("Y", "A", Edge::Rise).unwrap()[..] else {
            panic!("one event");
        };
        assert_eq!(event.input_edge, Edge::Fall);
        assert!(event.levels(false)["A"]);
        assert!(!event.levels(true)["A"]);
    }

    #[test]
    fn a_when_must_name_one_state_of_the_cells_own_pins() {
        let logic = Logic::of(&mux()).unwrap();
        let names: Vec<String> = ["A0", "A1", "S"].iter().map(|s| s.to_string()).collect();
        let state = logic.state_of("A0&!A1&S", &names).unwrap();
        assert_eq!(
            state,
            [("A0".into(), true), ("A1".into(), false), ("S".into(), true)].into()
        );
        assert!(logic.state_of("A0&!A1&S&B", &names).unwrap_err().contains("names B"));
        assert!(
            logic
                .state_of("A0&!A1", &names)
                .unwrap_err()
                .contains("allows 2 states")
        );
        assert!(
            logic
                .state_of("A0&!A0&S&A1", &names)
                .unwrap_err()
                .contains("allows 0 states")
        );
        assert!(logic.state_of("A0&&S", &names).is_err());
    }

    #[test]
    fn a_still_table_in_a_state_that_switches_the_output_fails() {
        let logic = Logic::of(&mux()).unwrap();
        logic.still_event("A0", "!A1&S", Edge::Rise).unwrap();
        let message = logic.still_event("A0", "!A1&!S", Edge::Rise).unwrap_err();
        assert!(message.contains("switches X"), "{message}");
    }

    #[test]
    fn a_function_that_names_another_pin_fails() {
        let mut cell = inverter();
        cell.outputs[0].function = "!B".into();
        assert!(Logic::of(&cell).err().unwrap().contains("names B"));
    }
}
