use super::Characterizer;
use super::energy::{TAIL_FACTOR, output_entry};
use super::grid::Sample;
use super::judge::STEP_FRACTION;
use super::power_growth::PowerPlan;
use super::printed::{Measured, Printed, shortest_edge};
use super::provenance::Provenance;
use super::smallest_load;
use super::states::{Key, TablePlan, condition, slowest};
use super::transient::{Setting, stopped_early};
use crate::error::Result;
use crate::model::{Arc, Edge, OutputPin, OutputPower, Point, Sense, State, Table};
use serde::Serialize;
use std::collections::BTreeSet;

#[derive(Debug, Clone, Serialize)]
pub struct StateRecord {
    pub state: State,
    pub points_set: usize,
    /// entries whose transition this state set
    pub transitions_set: usize,
    /// lowest and highest delay against the table, percent
    pub spread_pct: (f64, f64),
}

/// Supply energy beyond the window at the reference point, in the state that set it, for
/// the whole event where the edge switches more than one output.
#[derive(Debug, Clone, Serialize)]
pub struct Tail {
    pub window_ns: f64,
    pub extended_to_ns: f64,
    pub energy_fj: f64,
    /// share of the event's internal energy, the entry times the outputs that switch, percent
    pub share_pct: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct TableRecord {
    pub output: String,
    pub related_pin: String,
    pub sense: Sense,
    pub edge: Edge,
    /// state that set most delays
    pub state: State,
    /// state that set most transitions
    pub transition_state: State,
    pub states: Vec<StateRecord>,
    pub grown_slews: Vec<f64>,
    pub grown_loads: Vec<f64>,
    pub centre_error_pct: f64,
    pub centre_error_ns: f64,
    pub tail: Tail,
}

#[derive(Debug, Serialize)]
pub struct Sidecar {
    pub generator: String,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub note: Option<String>,
    pub cell: String,
    pub point: Point,
    /// digest of the sources, decks, configuration and netlist that made the library
    pub inputs: String,
    /// digest of the written Liberty text
    pub liberty: String,
    pub provenance: Provenance,
    pub tables: Vec<TableRecord>,
    /// grown index and centre error of every output energy table
    pub power_tables: Vec<PowerPlan>,
}

/// We round sidecar figures so that the last digits of a rerun on another host cannot make
/// a committed sidecar differ from the rebuilt one.
fn round(value: f64, decimals: i32) -> f64 {
    let scale = 10f64.powi(decimals);
    (value * scale).round() / scale
}

pub(crate) fn tail_measured<'a>(printed: &'a Printed, setting: &Setting) -> std::result::Result<&'a Measured, String> {
    // output switched
    let m = match printed {
        Printed::Switched(m) => m,
        Printed::Still { .. } => return Err("the tail run did not switch".to_string()),
        Printed::Busy { .. } => return Err("the tail run's supply current was not quiet at its stop".to_string()),
    };

    // ran up to the stop
    if let Some(message) = stopped_early(m.end_time, setting) {
        return Err(format!("tail run: {message}"));
    }

    // window before the last point
    if m.window > m.end_time {
        return Err(format!(
            "the tail run's window ends at {:e} s, past its end at {:e} s",
            m.window, m.end_time
        ));
    }
    Ok(m)
}

impl Characterizer<'_> {
    /// One run per table at the reference point, in the state that set that entry, to ten
    /// times its window. The energy between the window's end and the stop is the tail.
    pub(crate) fn tails(&mut self, tables: &[TablePlan]) -> Result<Vec<Tail>> {
        let vdd = self.job.point.vdd;

        // reference point of each table
        let mut jobs = Vec::new();
        for table in tables {
            let (slew, load) = self.reference(&table.output, &format!("tail of {}", table.name()))?;
            let (state, _) = self.worst_at(table, slew, load);
            let key = table.key(state, slew, load);
            let sampled = &self.samples[&key];
            let setting = Setting {
                step: STEP_FRACTION * shortest_edge(&sampled.measured),
                stop: TAIL_FACTOR * sampled.measured.window,
            };
            jobs.push((table, key, setting, sampled.sample));
        }

        // tail runs
        let runs = jobs
            .iter()
            .map(|(_, k, s, _)| self.timing_run(k, s, &self.tag("tail", k)))
            .collect::<Result<Vec<_>>>()?;
        let outcomes = self.run(&runs, "tails")?;

        // energy past the window
        let mut tails = Vec::new();
        for (((table, key, setting, sample), outcome), run) in jobs.iter().zip(&outcomes).zip(&runs) {
            let printed = self.printed(key, outcome)?;
            let m = tail_measured(&printed, setting).map_err(|message| {
                self.failed_run(
                    run,
                    format!("tail of {}, {}: {message}", table.name(), self.describe(key)),
                )
            })?;

            // leakage after the edge
            let (side, _, _) = self.state_of(key);
            let pin = &self.pins[key.pin].pin;
            let after = key.input_edge == Edge::Rise;
            let leakage = self.leakage_of(side, pin, after);

            // tail energy and share
            let beyond = -vdd * ((m.total_vpwr + m.total_vpb) - (m.charge_vpwr + m.charge_vpb));
            let energy = beyond - leakage * (m.end_time - m.window);
            let event = sample.energy;
            tails.push(Tail {
                window_ns: round(m.window * 1e9, 4),
                extended_to_ns: round(m.end_time * 1e9, 4),
                energy_fj: round(energy * 1e15, 3),
                share_pct: round(100.0 * energy * 1e12 / event.abs().max(1e-9), 1),
            });
        }
        Ok(tails)
    }

    pub(crate) fn assemble(
        &self,
        tables: &[TablePlan],
        tails: &[Tail],
        plans: &[PowerPlan],
    ) -> Result<(Vec<OutputPin>, Vec<TableRecord>)> {
        let job = self.job;
        let mut outputs = Vec::new();
        let mut records = Vec::new();
        for output in &job.cell.outputs {
            // rise and fall table pairs
            let (_, loads) = self.kit_grid(&output.name)?;
            let mut arcs = Vec::new();
            for (pair, tail) in tables.chunks(2).zip(tails.chunks(2)) {
                let (rise, fall) = (&pair[0], &pair[1]);
                if rise.output != output.name {
                    continue;
                }
                let table = |t: &TablePlan, pick: fn(&Sample) -> f64| Table {
                    index_1: t.slews.clone(),
                    index_2: t.loads.clone(),
                    values: self.matrix(t, pick),
                };
                arcs.push(Arc {
                    related_pin: rise.related_pin.clone(),
                    sense: rise.sense,
                    condition: condition(&self.pins[rise.pin], &output.name, rise.sense, &job.cell.inputs),
                    cell_rise: table(rise, |s| s.delay),
                    rise_transition: table(rise, |s| s.transition),
                    cell_fall: table(fall, |s| s.delay),
                    fall_transition: table(fall, |s| s.transition),
                });
                for (t, tail) in pair.iter().zip(tail) {
                    records.push(self.record(t, tail.clone()));
                }
            }

            // the output pin
            outputs.push(OutputPin {
                name: output.name.clone(),
                function: output.function.clone(),
                max_capacitance: *loads.last().expect("grid has loads"),
                arcs,
                internal_power: self.output_power(&output.name, plans)?,
            });
        }
        Ok((outputs, records))
    }

    /// Internal energy of each related pin on the grown grid of its energy table, of either
    /// sense, since OpenSTA weighs one group per related pin and knows no state. OpenSTA adds
    /// the table of every output that an event switches, so an event of two outputs must not
    /// count twice. Where the pin switches this output alone in some side states, an entry
    /// is the mean energy of those states. Where it never does, as with fa_1's COUT, an entry
    /// is the mean over its states of the event's energy less the other outputs' entries at
    /// their fixed loads. Both outputs' tables then add up to the events on the mean over
    /// the states that each table holds.
    fn output_power(&self, output: &str, plans: &[PowerPlan]) -> Result<Vec<OutputPower>> {
        let mut powers = Vec::new();
        for (pin, plan) in self.pins.iter().enumerate() {
            // pins that switch this output
            if !plan.states.iter().any(|(_, o, _)| o == output) {
                continue;
            }

            // one entry per grid point of the edge's plan
            let table = |output_edge: Edge| -> Result<Table> {
                let power = plans
                    .iter()
                    .find(|p| p.pin == pin && p.output == output && p.edge == output_edge)
                    .ok_or_else(|| {
                        self.failure(format!(
                            "no energy table of {} to {output} {}",
                            plan.pin,
                            output_edge.name()
                        ))
                    })?;
                let mut values = Vec::new();
                for &slew in &power.slews {
                    let mut row = Vec::new();
                    for &load in &power.loads {
                        row.push(self.power_entry(pin, output, output_edge, slew, load, true)?);
                    }
                    values.push(row);
                }
                Ok(Table {
                    index_1: power.slews.clone(),
                    index_2: power.loads.clone(),
                    values,
                })
            };

            // rise and fall groups
            powers.push(OutputPower {
                related_pin: plan.pin.clone(),
                rise_power: table(Edge::Rise)?,
                fall_power: table(Edge::Fall)?,
            });
        }
        Ok(powers)
    }

    /// One entry of `output_power`, pJ. `others_too` allows the second rule, which takes the
    /// other outputs' entries by the first rule only.
    pub(crate) fn power_entry(
        &self,
        pin: usize,
        output: &str,
        output_edge: Edge,
        slew: f64,
        load: f64,
        others_too: bool,
    ) -> Result<f64> {
        let energy = |key: &Key| self.samples.get(key).map(|s| s.sample.energy);
        self.entry_from(pin, output, output_edge, slew, load, others_too, &mut |key| energy(key))
    }

    /// The runs that one entry reads
    pub(crate) fn entry_keys(
        &self,
        pin: usize,
        output: &str,
        output_edge: Edge,
        slew: f64,
        load: f64,
        others_too: bool,
    ) -> Result<BTreeSet<Key>> {
        let mut keys = BTreeSet::new();
        self.entry_from(pin, output, output_edge, slew, load, others_too, &mut |key| {
            keys.insert(*key);
            Some(0.0)
        })?;
        Ok(keys)
    }

    /// An entry from the energy that `energy` gives for each run that it reads
    #[allow(clippy::too_many_arguments)]
    fn entry_from(
        &self,
        pin: usize,
        output: &str,
        output_edge: Edge,
        slew: f64,
        load: f64,
        others_too: bool,
        energy: &mut dyn FnMut(&Key) -> Option<f64>,
    ) -> Result<f64> {
        let plan = &self.pins[pin];
        let failure = |message: String| {
            self.failure(format!(
                "{} internal_power of {output} from {} at slew {slew} ns and load {load} pF: {message}",
                output_edge.name(),
                plan.pin
            ))
        };

        // energy of each state that switches this output
        let mut alone = Vec::new();
        let mut shared = Vec::new();
        for (state, (_, o, sense)) in plan.states.iter().enumerate() {
            if o != output {
                continue;
            }
            let key = Key {
                pin,
                state,
                input_edge: sense.across(output_edge),
                slew: slew.to_bits(),
                load: load.to_bits(),
            };
            let value = energy(&key).ok_or_else(|| failure(format!("no run of {}", self.describe(&key))))?;
            if plan.others[state].is_empty() {
                alone.push(value);
            } else {
                shared.push((key, value));
            }
        }

        // the rest of each shared event, where the output never switches alone
        let mut rests = Vec::new();
        if alone.is_empty() {
            if !others_too {
                return Err(failure("the pin never switches this output alone".to_string()));
            }
            for (key, value) in shared {
                let mut others = 0.0;
                for (other, sense) in &plan.others[key.state] {
                    let (_, other_loads) = self.kit_grid(other)?;
                    let fixed = smallest_load(other_loads).ok_or_else(|| failure(format!("{other} has no loads")))?;
                    others += self.entry_from(pin, other, sense.across(key.input_edge), slew, fixed, false, energy)?;
                }
                rests.push((value, others));
            }
        }
        output_entry(&alone, &rests).ok_or_else(|| failure("the mean over its side states is not a number".to_string()))
    }

    fn record(&self, table: &TablePlan, tail: Tail) -> TableRecord {
        // states that set each entry
        let mut set = vec![0usize; table.states.len()];
        let mut transitions_set = vec![0usize; table.states.len()];
        let mut spread = vec![(f64::INFINITY, f64::NEG_INFINITY); table.states.len()];
        for &s in &table.slews {
            for &l in &table.loads {
                let (winner, best) = self.worst_at(table, s, l);
                let transitions: Vec<f64> = table
                    .states
                    .iter()
                    .map(|&state| self.samples[&table.key(state, s, l)].sample.transition)
                    .collect();
                transitions_set[slowest(&transitions).expect("a table has a state")] += 1;
                for (k, &state) in table.states.iter().enumerate() {
                    if state == winner {
                        set[k] += 1;
                    }
                    let d = self.samples[&table.key(state, s, l)].sample.delay;
                    let pct = 100.0 * (d - best.delay) / best.delay.abs().max(1e-9);
                    spread[k].0 = spread[k].0.min(pct);
                    spread[k].1 = spread[k].1.max(pct);
                }
            }
        }

        // state of most entries
        let counts: Vec<f64> = set.iter().map(|&c| c as f64).collect();
        let main = slowest(&counts).expect("a table has a state");
        let transition_counts: Vec<f64> = transitions_set.iter().map(|&c| c as f64).collect();
        let transition_main = slowest(&transition_counts).expect("a table has a state");

        // record of the table
        let plan = &self.pins[table.pin];
        TableRecord {
            output: table.output.clone(),
            related_pin: table.related_pin.clone(),
            sense: table.sense,
            edge: table.edge,
            state: plan.states[table.states[main]].0.clone(),
            transition_state: plan.states[table.states[transition_main]].0.clone(),
            states: table
                .states
                .iter()
                .enumerate()
                .map(|(k, &state)| StateRecord {
                    state: plan.states[state].0.clone(),
                    points_set: set[k],
                    transitions_set: transitions_set[k],
                    spread_pct: (round(spread[k].0, 1), round(spread[k].1, 1)),
                })
                .collect(),
            grown_slews: table.grown_slews.clone(),
            grown_loads: table.grown_loads.clone(),
            centre_error_pct: round(table.centre_error_pct, 2),
            centre_error_ns: round(table.centre_error_ns, 5),
            tail,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::printed::OutputEdge;
    use crate::characterize::transient::PRINTED_PRECISION;

    // ten windows of 0.56 ns
    const STOP: f64 = 5.6e-9;
    const WINDOW: f64 = 0.56e-9;

    fn switched(window: f64, end_time: f64) -> Printed {
        Printed::Switched(Measured {
            delay: 100e-12,
            window,
            quiet: 0.0,
            charge_vpwr: -1e-15,
            charge_vpb: 0.0,
            charge_input: 1e-15,
            total_vpwr: -1.1e-15,
            total_vpb: 0.0,
            end_time,
            points: 5000.0,
            outputs: vec![OutputEdge {
                transition: 60e-12,
                last: 0.26e-9,
                settled: 1.8,
                span: 0.6,
            }],
        })
    }

    fn setting() -> Setting {
        Setting {
            step: 1.5e-12,
            stop: STOP,
        }
    }

    #[test]
    fn a_tail_run_that_ran_to_its_stop_is_taken() {
        let printed = switched(WINDOW, STOP);
        assert_eq!(tail_measured(&printed, &setting()).unwrap().window, WINDOW);
    }

    #[test]
    fn a_tail_run_that_did_not_switch_fails() {
        let still = Printed::Still {
            end_time: STOP,
            points: 5000.0,
        };
        let message = tail_measured(&still, &setting()).unwrap_err();
        assert!(message.contains("did not switch"), "{message}");
    }

    #[test]
    fn a_tail_run_that_stopped_early_fails_past_the_printed_precision() {
        // just inside
        let just_in = switched(WINDOW, STOP * (1.0 - 0.99 * PRINTED_PRECISION));
        assert!(tail_measured(&just_in, &setting()).is_ok());

        // just past
        let just_past = switched(WINDOW, STOP * (1.0 - 1.01 * PRINTED_PRECISION));
        let message = tail_measured(&just_past, &setting()).unwrap_err();
        assert!(message.contains("before its stop time"), "{message}");
    }

    #[test]
    fn a_tail_window_past_the_run_end_fails() {
        // window at the end
        let at_end = switched(STOP, STOP);
        assert!(tail_measured(&at_end, &setting()).is_ok());

        // window just past it
        let past = switched(STOP * (1.0 + 1e-9), STOP);
        let message = tail_measured(&past, &setting()).unwrap_err();
        assert!(message.contains("past its end"), "{message}");
    }
}
