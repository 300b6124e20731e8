use super::Characterizer;
use super::grid::Sample;
use crate::config::CellSpec;
use crate::error::{Error, Result, read_text};
use crate::function;
use crate::model::{Condition, Edge, Sense, State};
use serde::Serialize;
use std::collections::BTreeSet;
use std::path::Path;

/// `slew` and `load` hold the bits of the slew in ns and the load in pF, so that the key can
/// be ordered and hashed.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub(crate) struct Key {
    pub pin: usize,
    pub state: usize,
    pub input_edge: Edge,
    pub slew: u64,
    pub load: u64,
}

impl Key {
    pub fn slew(&self) -> f64 {
        f64::from_bits(self.slew)
    }

    pub fn load(&self) -> f64 {
        f64::from_bits(self.load)
    }

    pub fn at(&self, slew: f64, load: f64) -> Key {
        Key {
            slew: slew.to_bits(),
            load: load.to_bits(),
            ..*self
        }
    }
}

/// Side states of one related pin over every output. For each state, `others` lists every
/// other output that the same edge switches, with its sense.
#[derive(Debug, Clone)]
pub(crate) struct PinPlan {
    pub pin: String,
    pub states: Vec<(State, String, Sense)>,
    pub others: Vec<Vec<(String, Sense)>>,
}

#[derive(Debug, Clone, Serialize)]
pub(crate) struct TablePlan {
    pub output: String,
    pub related_pin: String,
    pub sense: Sense,
    pub edge: Edge,
    #[serde(skip)]
    pub pin: usize,
    #[serde(skip)]
    pub states: Vec<usize>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub grown_slews: Vec<f64>,
    pub grown_loads: Vec<f64>,
    /// worst centre error, percent of ngspice
    pub centre_error_pct: f64,
    pub centre_error_ns: f64,
}

impl TablePlan {
    pub fn name(&self) -> String {
        format!(
            "{} to {} {} ({})",
            self.related_pin,
            self.output,
            self.edge.name(),
            self.sense.liberty_name()
        )
    }

    pub fn input_edge(&self) -> Edge {
        self.sense.across(self.edge)
    }

    pub fn key(&self, state: usize, slew: f64, load: f64) -> Key {
        Key {
            pin: self.pin,
            state,
            input_edge: self.input_edge(),
            slew: slew.to_bits(),
            load: load.to_bits(),
        }
    }
}

pub fn subckt_ports(netlist: &Path, cell: &CellSpec) -> Result<Vec<String>> {
    // the cell's subcircuit line
    let text = read_text(netlist)?;
    let line = text
        .lines()
        .find(|l| {
            let mut w = l.split_whitespace();
            w.next().map(|s| s.eq_ignore_ascii_case(".subckt")).unwrap_or(false) && w.next() == Some(cell.name.as_str())
        })
        .ok_or_else(|| Error::Parse {
            path: netlist.to_path_buf(),
            message: format!("no .subckt {}", cell.name),
        })?;

    // each configured port once
    let ports: Vec<String> = line.split_whitespace().skip(2).map(str::to_string).collect();
    let mut expected: BTreeSet<String> = ["VPWR", "VGND", "VPB", "VNB"].iter().map(|s| s.to_string()).collect();
    expected.extend(cell.inputs.iter().cloned());
    expected.extend(cell.outputs.iter().map(|o| o.name.clone()));
    let found: BTreeSet<String> = ports.iter().cloned().collect();
    if found != expected || found.len() != ports.len() {
        return Err(Error::Parse {
            path: netlist.to_path_buf(),
            message: format!("ports {ports:?} do not match the configuration's {expected:?}"),
        });
    }
    Ok(ports)
}

/// The first wins a tie.
pub fn slowest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, v) in values.iter().enumerate() {
        match best {
            Some(b) if values[b] >= *v => {}
            _ => best = Some(i),
        }
    }
    best
}

/// The table entry at one point takes the delay and energy of the slowest side state, with
/// its index, and the largest transition of any state. We keep the transition apart because
/// the slowest state's own transition would step where the slowest state changes, and no
/// index growth can follow a step. The first state wins a tie.
pub fn worst(samples: &[Sample]) -> Option<(usize, Sample)> {
    let delays: Vec<f64> = samples.iter().map(|s| s.delay).collect();
    let transitions: Vec<f64> = samples.iter().map(|s| s.transition).collect();
    let k = slowest(&delays)?;
    let t = slowest(&transitions)?;
    Some((
        k,
        Sample {
            transition: samples[t].transition,
            ..samples[k]
        },
    ))
}

pub(crate) fn sense_states(plan: &PinPlan, output: &str, sense: Sense) -> Vec<usize> {
    plan.states
        .iter()
        .enumerate()
        .filter(|(_, (_, o, s))| o == output && *s == sense)
        .map(|(k, _)| k)
        .collect()
}

/// The side states behind one sense of an arc whose output moves either way, which OpenSTA
/// needs to keep both senses apart in SDF. An arc of one sense gets none.
pub(crate) fn condition(plan: &PinPlan, output: &str, sense: Sense, inputs: &[String]) -> Option<Condition> {
    if sense_states(plan, output, sense.opposite()).is_empty() {
        return None;
    }
    let states: Vec<State> = sense_states(plan, output, sense)
        .into_iter()
        .map(|k| plan.states[k].0.clone())
        .collect();
    Some(function::condition(&states, inputs))
}

/// Side states of every related pin, by the Boolean difference of each output.
pub(crate) fn pin_plans(cell: &CellSpec) -> Result<Vec<PinPlan>> {
    let mut pins = Vec::new();
    for pin in &cell.inputs {
        // states that switch each output
        let mut states = Vec::new();
        for output in &cell.outputs {
            let expr = function::parse(&output.function)
                .map_err(|e| Error::Config(format!("{} {}: {e}", cell.name, output.name)))?;
            for (state, sense) in function::side_states(&expr, &cell.inputs, pin) {
                states.push((state, output.name.clone(), sense));
            }
        }

        // a pin that switches nothing
        if states.is_empty() {
            return Err(Error::Config(format!(
                "{} of {} has no side state that makes it switch an output",
                pin, cell.name
            )));
        }

        // other outputs of the same state
        let others = states
            .iter()
            .map(|(state, output, _)| {
                states
                    .iter()
                    .filter(|(s, o, _)| s == state && o != output)
                    .map(|(_, o, sense)| (o.clone(), *sense))
                    .collect()
            })
            .collect();
        pins.push(PinPlan {
            pin: pin.clone(),
            states,
            others,
        });
    }
    Ok(pins)
}

impl Characterizer<'_> {
    pub(crate) fn kit_grid(&self, output: &str) -> Result<&(Vec<f64>, Vec<f64>)> {
        self.job.kit.grid(&self.job.cell.name, output).map_err(Error::Kit)
    }

    pub(crate) fn tables(&self) -> Result<Vec<TablePlan>> {
        // each output, pin, sense and edge
        let mut plans = Vec::new();
        for output in &self.job.cell.outputs {
            let (slews, loads) = self.kit_grid(&output.name)?;
            for (pin, plan) in self.pins.iter().enumerate() {
                for sense in [Sense::PositiveUnate, Sense::NegativeUnate] {
                    let states = sense_states(plan, &output.name, sense);
                    if states.is_empty() {
                        continue;
                    }
                    for edge in [Edge::Rise, Edge::Fall] {
                        plans.push(TablePlan {
                            output: output.name.clone(),
                            related_pin: plan.pin.clone(),
                            sense,
                            edge,
                            pin,
                            states: states.clone(),
                            slews: slews.clone(),
                            loads: loads.clone(),
                            grown_slews: Vec::new(),
                            grown_loads: Vec::new(),
                            centre_error_pct: 0.0,
                            centre_error_ns: 0.0,
                        });
                    }
                }
            }
        }
        Ok(plans)
    }

    /// The table entry at one point, with the state that set its delay.
    pub(crate) fn worst_at(&self, table: &TablePlan, slew: f64, load: f64) -> (usize, Sample) {
        let samples: Vec<Sample> = table
            .states
            .iter()
            .map(|&s| self.samples[&table.key(s, slew, load)].sample)
            .collect();
        let (k, sample) = worst(&samples).expect("a table has a state");
        (table.states[k], sample)
    }

    pub(crate) fn matrix(&self, table: &TablePlan, pick: impl Fn(&Sample) -> f64) -> Vec<Vec<f64>> {
        table
            .slews
            .iter()
            .map(|&s| {
                table
                    .loads
                    .iter()
                    .map(|&l| pick(&self.worst_at(table, s, l).1))
                    .collect()
            })
            .collect()
    }

    pub(crate) fn state_of(&self, key: &Key) -> &(State, String, Sense) {
        &self.pins[key.pin].states[key.state]
    }

    pub(crate) fn describe(&self, key: &Key) -> String {
        let (side, output, _) = self.state_of(key);
        let when = function::when(side, &self.job.cell.inputs);
        format!(
            "{} {} to {}{} at slew {} ns and load {} pF",
            self.pins[key.pin].pin,
            key.input_edge.name(),
            output,
            if when.is_empty() {
                String::new()
            } else {
                format!(" with {when}")
            },
            key.slew(),
            key.load()
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn a21oi() -> (crate::config::Config, std::path::PathBuf) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = crate::config::Config::load(&root.join("config")).unwrap();
        let scratch = root.join("target/tmp/netlists");
        std::fs::create_dir_all(&scratch).unwrap();
        (config, scratch)
    }

    #[test]
    fn extracted_netlist_gives_the_port_order() {
        let (config, _) = a21oi();
        let cell = config.cell("a21oi_1").unwrap();
        let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sky130_fd_sc_hd__a21oi_1.spice");
        let ports = subckt_ports(&netlist, cell).unwrap();
        assert_eq!(ports.len(), 8);
    }

    #[test]
    fn missing_netlist_fails_naming_it() {
        let (config, scratch) = a21oi();
        let cell = config.cell("a21oi_1").unwrap();
        let error = subckt_ports(&scratch.join("absent.spice"), cell)
            .unwrap_err()
            .to_string();
        assert!(error.contains("absent.spice"), "{error}");
    }

    #[test]
    fn garbled_netlists_fail() {
        let (config, scratch) = a21oi();
        let cell = config.cell("a21oi_1").unwrap();
        let cases = [
            (
                "other_cell.spice",
                ".subckt sky130_fd_sc_hd__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X\n.ends\n",
            ),
            (
                "missing_port.spice",
                ".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR\n.ends\n",
            ),
            (
                "extra_port.spice",
                ".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y\n.ends\n",
            ),
            (
                "repeated_port.spice",
                ".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y Y\n.ends\n",
            ),
            ("empty.spice", ""),
        ];
        for (name, text) in cases {
            let path = scratch.join(name);
            std::fs::write(&path, text).unwrap();
            assert!(subckt_ports(&path, cell).is_err(), "{name} was accepted");
        }
    }

    #[test]
    fn slowest_picks_the_largest_in_either_order() {
        assert_eq!(slowest(&[0.10, 0.12]), Some(1));
        assert_eq!(slowest(&[0.12, 0.10]), Some(0));
        assert_eq!(slowest(&[0.11, 0.11]), Some(0));
        assert_eq!(slowest(&[]), None);
    }

    fn sample(delay: f64, transition: f64, energy: f64) -> Sample {
        Sample {
            delay,
            transition,
            energy,
        }
    }

    #[test]
    fn worst_takes_the_slowest_delay_and_the_largest_transition_in_either_order() {
        let slow = sample(0.25, 0.20, 0.004);
        let steep = sample(0.24, 0.23, 0.003);

        // slow state first
        let (k, entry) = worst(&[slow, steep]).unwrap();
        assert_eq!(k, 0);
        assert_eq!(entry, sample(0.25, 0.23, 0.004));

        // steep state first
        let (k, entry) = worst(&[steep, slow]).unwrap();
        assert_eq!(k, 1);
        assert_eq!(entry, sample(0.25, 0.23, 0.004));
        assert_eq!(worst(&[]), None);
    }

    fn plan_of(cell: &CellSpec, pin: &str) -> PinPlan {
        pin_plans(cell).unwrap().into_iter().find(|p| p.pin == pin).unwrap()
    }

    #[test]
    fn mux_select_has_one_state_for_each_sense() {
        let (config, _) = a21oi();
        let plan = plan_of(config.cell("mux2_2").unwrap(), "S");
        let positive = sense_states(&plan, "X", Sense::PositiveUnate);
        let negative = sense_states(&plan, "X", Sense::NegativeUnate);
        assert_eq!(positive.len(), 1);
        assert_eq!(negative.len(), 1);
        let a0_a1 = |k: usize| (plan.states[k].0["A0"], plan.states[k].0["A1"]);
        assert_eq!(a0_a1(positive[0]), (false, true));
        assert_eq!(a0_a1(negative[0]), (true, false));
    }

    #[test]
    fn each_sense_of_a_non_unate_arc_takes_its_own_slowest_state() {
        let cell = CellSpec {
            name: "sky130_fd_sc_hd__nokit_1".into(),
            class: "arithmetic".into(),
            inputs: vec!["A".into(), "B".into(), "C".into()],
            outputs: vec![crate::config::OutputSpec {
                name: "X".into(),
                function: "A^B^C".into(),
            }],
        };
        let plan = plan_of(&cell, "A");
        let positive = sense_states(&plan, "X", Sense::PositiveUnate);
        let negative = sense_states(&plan, "X", Sense::NegativeUnate);
        assert_eq!((positive.len(), negative.len()), (2, 2));

        // The slowest state over all four is negative unate, in either order of the values,
        // and the positive table must still take the slower of its own two.
        for delays in [[0.10, 0.12, 0.30, 0.20], [0.12, 0.10, 0.20, 0.30]] {
            let of = |states: &[usize]| {
                let samples: Vec<Sample> = states
                    .iter()
                    .map(|&k| {
                        let rank = positive.iter().chain(&negative).position(|&s| s == k).unwrap();
                        sample(delays[rank], 0.05, 0.001)
                    })
                    .collect();
                let (k, entry) = worst(&samples).unwrap();
                (states[k], entry.delay)
            };
            let (state, delay) = of(&positive);
            assert_eq!(delay, 0.12);
            assert!(positive.contains(&state));
            let (state, delay) = of(&negative);
            assert_eq!(delay, 0.30);
            assert!(negative.contains(&state));
        }
    }

    #[test]
    fn fa_1_lists_every_output_that_the_same_edge_switches() {
        let (config, _) = a21oi();
        let plan = plan_of(config.cell("fa_1").unwrap(), "A");
        assert_eq!(plan.states.len(), 6);
        for ((state, output, sense), others) in plan.states.iter().zip(&plan.others) {
            let carry = state["B"] != state["CIN"];
            match (output.as_str(), carry) {
                ("COUT", true) => {
                    assert_eq!(*sense, Sense::PositiveUnate);
                    assert_eq!(others, &vec![("SUM".to_string(), Sense::NegativeUnate)]);
                }
                ("SUM", true) => {
                    assert_eq!(*sense, Sense::NegativeUnate);
                    assert_eq!(others, &vec![("COUT".to_string(), Sense::PositiveUnate)]);
                }
                ("SUM", false) => {
                    assert_eq!(*sense, Sense::PositiveUnate);
                    assert!(others.is_empty());
                }
                _ => panic!("{output} switches with {state:?}"),
            }
        }

        // a single-output cell
        let single = plan_of(config.cell("a21oi_1").unwrap(), "B1");
        assert!(single.others.iter().all(|o| o.is_empty()));
    }

    #[test]
    fn each_output_takes_its_own_slowest_state_where_the_two_differ() {
        let (config, _) = a21oi();
        let plan = plan_of(config.cell("fa_1").unwrap(), "A");
        let carry = sense_states(&plan, "COUT", Sense::PositiveUnate);
        let sum = sense_states(&plan, "SUM", Sense::NegativeUnate);
        assert_eq!((carry.len(), sum.len()), (2, 2));
        let side = |k: usize| (plan.states[k].0["B"], plan.states[k].0["CIN"]);

        // One rising A switches both outputs in both states. COUT is slowest with CIN high,
        // SUM with B high, in either order of the values.
        for swap in [false, true] {
            let delay = |k: usize| {
                let (b, cin) = side(k);
                let (carry_slow, sum_slow) = if swap { (b, cin) } else { (cin, b) };
                match plan.states[k].1.as_str() {
                    "COUT" => {
                        if carry_slow {
                            0.30
                        } else {
                            0.20
                        }
                    }
                    _ => {
                        if sum_slow {
                            0.25
                        } else {
                            0.15
                        }
                    }
                }
            };
            let pick = |states: &[usize]| {
                let samples: Vec<Sample> = states.iter().map(|&k| sample(delay(k), 0.05, 0.001)).collect();
                let (k, entry) = worst(&samples).unwrap();
                (side(states[k]), entry.delay)
            };
            let (carry_side, carry_delay) = pick(&carry);
            let (sum_side, sum_delay) = pick(&sum);
            assert_eq!(carry_delay, 0.30);
            assert_eq!(sum_delay, 0.25);
            if swap {
                assert_eq!((carry_side, sum_side), ((true, false), (false, true)));
            } else {
                assert_eq!((carry_side, sum_side), ((false, true), (true, false)));
            }
        }
    }

    #[test]
    fn both_senses_of_the_mux_select_name_their_own_state() {
        let (config, _) = a21oi();
        let cell = config.cell("mux2_2").unwrap();
        let plan = plan_of(cell, "S");
        let positive = condition(&plan, "X", Sense::PositiveUnate, &cell.inputs).unwrap();
        assert_eq!(positive.when, "!A0&A1");
        assert_eq!(positive.sdf_cond, "A0 == 1'b0 && A1 == 1'b1");
        let negative = condition(&plan, "X", Sense::NegativeUnate, &cell.inputs).unwrap();
        assert_eq!(negative.when, "A0&!A1");
        assert_eq!(negative.sdf_cond, "A0 == 1'b1 && A1 == 1'b0");
    }

    #[test]
    fn each_sense_of_a_sum_arc_names_its_two_states() {
        let (config, _) = a21oi();
        let cell = config.cell("fa_1").unwrap();
        let plan = plan_of(cell, "CIN");
        let positive = condition(&plan, "SUM", Sense::PositiveUnate, &cell.inputs).unwrap();
        assert_eq!(positive.when, "!A&!B|A&B");
        assert_eq!(
            positive.sdf_cond,
            "(A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)"
        );
        let negative = condition(&plan, "SUM", Sense::NegativeUnate, &cell.inputs).unwrap();
        assert_eq!(negative.when, "!A&B|A&!B");
        assert_eq!(
            negative.sdf_cond,
            "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)"
        );
    }

    #[test]
    fn a_unate_arc_gets_no_condition() {
        let (config, _) = a21oi();
        let fa = config.cell("fa_1").unwrap();
        assert_eq!(
            condition(&plan_of(fa, "CIN"), "COUT", Sense::PositiveUnate, &fa.inputs),
            None
        );
        let mux = config.cell("mux2_2").unwrap();
        assert_eq!(
            condition(&plan_of(mux, "A0"), "X", Sense::PositiveUnate, &mux.inputs),
            None
        );
        let a21oi = config.cell("a21oi_1").unwrap();
        assert_eq!(
            condition(&plan_of(a21oi, "B1"), "Y", Sense::NegativeUnate, &a21oi.inputs),
            None
        );
    }

    #[test]
    fn every_pin_of_the_configured_cells_has_a_side_state() {
        let (config, _) = a21oi();
        for cell in &config.cells {
            let plans = pin_plans(cell).unwrap();
            assert_eq!(plans.len(), cell.inputs.len(), "{}", cell.name);
        }
        let a21oi = pin_plans(config.cell("a21oi_1").unwrap()).unwrap();
        let counts: Vec<usize> = a21oi.iter().map(|p| p.states.len()).collect();
        assert_eq!(counts, vec![1, 1, 3]);
    }

    #[test]
    fn a_pin_that_switches_nothing_fails() {
        let cell = CellSpec {
            name: "sky130_fd_sc_hd__nokit_1".into(),
            class: "buffer".into(),
            inputs: vec!["A".into(), "B".into()],
            outputs: vec![crate::config::OutputSpec {
                name: "X".into(),
                function: "A".into(),
            }],
        };
        let error = pin_plans(&cell).unwrap_err().to_string();
        assert!(error.contains("B of"), "{error}");
    }
}
