use super::deck::Cell;
use super::report::Stage;
use crate::function;
use crate::model::{Edge, Sense, State};
use serde::Deserialize;
use std::collections::BTreeSet;

/// One table's side states in the merged sidecar
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct SideTable {
    pub output: String,
    pub related_pin: String,
    pub sense: Sense,
    pub edge: Edge,
    /// state that set most delays
    pub state: State,
    pub states: Vec<StateEntry>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct StateEntry {
    pub state: State,
}

/// Side state of the arc, sense and edge of one stage, as the sidecar names it for its
/// delay. A sidecar without that table, or whose states for it differ from those that the
/// cell's function sensitises, fails.
pub fn side_state(cell: &Cell, stage: &Stage) -> Result<State, String> {
    let sense = if stage.input_edge == stage.output_edge {
        Sense::PositiveUnate
    } else {
        Sense::NegativeUnate
    };
    let label = format!(
        "{} {} {} to {} {} ({})",
        stage.cell,
        stage.input,
        stage.input_edge.name(),
        stage.output,
        stage.output_edge.name(),
        sense.liberty_name()
    );

    // states that the function sensitises
    let (_, expr) = cell
        .functions
        .iter()
        .find(|(output, _)| *output == stage.output)
        .ok_or_else(|| format!("{label}: {} has no output {}", stage.cell, stage.output))?;
    if !cell.is_input(&stage.input) {
        return Err(format!("{label}: {} has no input {}", stage.cell, stage.input));
    }
    let expected: Vec<State> = function::side_states(expr, &cell.spec.inputs, &stage.input)
        .into_iter()
        .filter(|(_, s)| *s == sense)
        .map(|(state, _)| state)
        .collect();
    if expected.is_empty() {
        return Err(format!("{label}: the function has no such sense"));
    }

    // the sidecar's table
    let tables: Vec<&SideTable> = cell
        .tables
        .iter()
        .filter(|t| {
            t.output == stage.output && t.related_pin == stage.input && t.sense == sense && t.edge == stage.output_edge
        })
        .collect();
    let table = match tables[..] {
        [table] => table,
        [] => return Err(format!("{label}: the sidecar has no table")),
        _ => return Err(format!("{label}: the sidecar has {} tables", tables.len())),
    };
    let named: Vec<State> = table.states.iter().map(|s| s.state.clone()).collect();
    if named != expected {
        return Err(format!(
            "{label}: the sidecar names the states {named:?}, where the function gives {expected:?}"
        ));
    }
    if !expected.contains(&table.state) {
        return Err(format!(
            "{label}: the sidecar's delay state {:?} is not among its states",
            table.state
        ));
    }
    Ok(table.state.clone())
}

/// Levels of the pins that are not `connected`, in binary count order, that hold the most
/// outputs still whatever the connected pins do. Returns the levels and the outputs that
/// still switch.
pub fn hold(cell: &Cell, connected: &BTreeSet<String>) -> Result<(State, Vec<String>), String> {
    let held: Vec<String> = cell
        .spec
        .inputs
        .iter()
        .filter(|p| !connected.contains(*p))
        .cloned()
        .collect();
    let moving: Vec<String> = cell
        .spec
        .inputs
        .iter()
        .filter(|p| connected.contains(*p))
        .cloned()
        .collect();
    let mut best: Option<(State, Vec<String>)> = None;
    for levels in function::every_state(&held) {
        // outputs that any connected level moves
        let mut switching = Vec::new();
        for (output, expr) in &cell.functions {
            let mut values = BTreeSet::new();
            for moved in function::every_state(&moving) {
                let mut all = levels.clone();
                all.extend(moved);
                values.insert(expr.eval(&all)?);
            }
            if values.len() > 1 {
                switching.push(output.clone());
            }
        }
        if best.as_ref().is_none_or(|(_, s)| switching.len() < s.len()) {
            best = Some((levels, switching));
        }
    }
    best.ok_or_else(|| format!("{} has no input levels to hold", cell.spec.name))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::paths::prepare::committed_cell as cell;

    fn stage(cell: &str, input: &str, input_edge: Edge, output: &str, output_edge: Edge) -> Stage {
        Stage {
            instance: "_1_".into(),
            cell: format!("sky130_fd_sc_hd__{cell}"),
            input: input.into(),
            input_edge,
            output: output.into(),
            output_edge,
            delay_ns: 0.1,
            slew_ns: 0.05,
            load_pf: 0.002,
        }
    }

    fn state(levels: &[(&str, bool)]) -> State {
        levels.iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    #[test]
    fn each_stage_takes_the_delay_state_of_its_arc_sense_and_edge() {
        use Edge::{Fall, Rise};

        // a unate arc
        let a21oi = cell("a21oi_1");
        let side = side_state(&a21oi, &stage("a21oi_1", "A1", Fall, "Y", Rise)).unwrap();
        assert_eq!(side, state(&[("A2", true), ("B1", false)]));

        // both senses of mux2_2's S
        let mux = cell("mux2_2");
        let positive = side_state(&mux, &stage("mux2_2", "S", Rise, "X", Rise)).unwrap();
        assert_eq!(positive, state(&[("A0", false), ("A1", true)]));
        let negative = side_state(&mux, &stage("mux2_2", "S", Rise, "X", Fall)).unwrap();
        assert_eq!(negative, state(&[("A0", true), ("A1", false)]));

        // an fa_1 arc
        let adder = cell("fa_1");
        let carry = side_state(&adder, &stage("fa_1", "CIN", Rise, "COUT", Rise)).unwrap();
        assert_eq!(carry, state(&[("A", false), ("B", true)]));
        let sum = side_state(&adder, &stage("fa_1", "A", Fall, "SUM", Rise)).unwrap();
        assert_eq!(sum, state(&[("B", false), ("CIN", true)]));

        // no sense of a unate arc against its function
        assert!(side_state(&a21oi, &stage("a21oi_1", "A1", Rise, "Y", Rise)).is_err());
    }

    #[test]
    fn a_sidecar_without_the_table_or_with_other_states_fails() {
        use Edge::{Fall, Rise};
        let arc = stage("mux2_2", "S", Rise, "X", Fall);

        // no table
        let mut missing = cell("mux2_2");
        missing.tables.clear();
        assert!(side_state(&missing, &arc).unwrap_err().contains("no table"));

        // another state list, and a delay state outside it
        let mut other = cell("mux2_2");
        for table in other.tables.iter_mut().filter(|t| t.related_pin == "S") {
            table.states = vec![StateEntry {
                state: state(&[("A0", false), ("A1", true)]),
            }];
        }
        assert!(side_state(&other, &arc).unwrap_err().contains("names the states"));
        let mut outside = cell("mux2_2");
        for table in outside.tables.iter_mut().filter(|t| t.related_pin == "S") {
            table.state = state(&[("A0", true), ("A1", true)]);
        }
        assert!(side_state(&outside, &arc).unwrap_err().contains("not among its states"));
    }

    #[test]
    fn a_fanout_is_held_still_where_some_level_can_and_switches_otherwise() {
        let names = |pins: &[&str]| pins.iter().map(|p| p.to_string()).collect::<BTreeSet<String>>();

        // B low holds a nand2_1 high
        let (held, switching) = hold(&cell("nand2_1"), &names(&["A"])).unwrap();
        assert_eq!(held, state(&[("B", false)]));
        assert!(switching.is_empty());

        // no level holds an inverter, a nand2_1 with both inputs on the path, or SUM
        assert_eq!(hold(&cell("inv_1"), &names(&["A"])).unwrap().1, ["Y"]);
        assert_eq!(hold(&cell("nand2_1"), &names(&["A", "B"])).unwrap().1, ["Y"]);
        let (held, switching) = hold(&cell("fa_1"), &names(&["A"])).unwrap();
        assert_eq!(switching, ["SUM"]);
        assert_eq!(held["B"], held["CIN"], "COUT is held by equal B and CIN");
    }
}
