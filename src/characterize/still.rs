use super::grid::Sample;
use super::judge::{
    MINIMUM_WINDOW_S, Miss, SETTLED_FRACTION, STEP_FRACTION, STEP_MARGIN, STILL_STRETCH, STOP_MARGIN, step_too_coarse,
    window_off_rule, window_too_short,
};
use super::ramp::{START_S, ramp, ramp_points};
use super::rounds::{Judged, Pilot, Verdict, finished};
use super::transient::{MAX_TIME_POINTS, Setting, stopped_early, transient_fields};
use super::{Characterizer, constant};
use crate::config::CellSpec;
use crate::error::{Error, Result};
use crate::function;
use crate::model::{Edge, InputPower, State, Table};
use crate::spice::Run;
use crate::spice::deck::number;
use crate::spice::pool::Outcome;
use std::collections::BTreeMap;

// Quiet current and output glitch
pub const QUIET_FRACTION: f64 = 0.01;
pub const GLITCH_FRACTION: f64 = 0.5;

// Load on every output
pub const STILL_LOAD_F: f64 = 1e-15;

// Values that a still run prints
const QUIET_VALUES: usize = 6;
const OUTPUT_VALUES: usize = 3;
const BUSY_VALUES: usize = 2;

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

/// `levels` holds the static voltage of each output. A miss of the step or window rule asks
/// for a rerun, and an output that moves or a window off the rule fails the cell.
pub(crate) fn judge_still(
    printed: &StillPrinted,
    setting: &Setting,
    ramp_end: f64,
    levels: &[f64],
    vdd: f64,
) -> Verdict<StillMeasured> {
    // supply still busy, run longer
    let measured = match printed {
        StillPrinted::Busy { end_time, .. } => {
            if let Some(message) = stopped_early(*end_time, setting) {
                return Verdict::Fail(message);
            }
            return Verdict::Rerun(
                Setting {
                    step: setting.step,
                    stop: STILL_STRETCH * setting.stop,
                },
                Miss::ShortWindow,
            );
        }
        StillPrinted::Quiet(m) => m,
    };

    // ran up to the stop
    if let Some(message) = stopped_early(measured.end_time, setting) {
        return Verdict::Fail(message);
    }

    // window end by the rule
    if let Some(message) = window_off_rule(measured.window, still_window(ramp_end, measured.quiet)) {
        return Verdict::Fail(message);
    }

    // one entry per output
    if measured.outputs.len() != levels.len() {
        return Verdict::Fail(format!(
            "the run printed {} outputs where the cell has {}",
            measured.outputs.len(),
            levels.len()
        ));
    }

    // each output stays at its level
    for (k, (&(low, high, last), &level)) in measured.outputs.iter().zip(levels).enumerate() {
        let moved = (low - level).abs().max((high - level).abs());
        if moved > GLITCH_FRACTION * vdd {
            return Verdict::Fail(format!(
                "output {} leaves its level of {level} V by {moved} V, so the edge switches it",
                k + 1
            ));
        }
        if (last - level).abs() > SETTLED_FRACTION * vdd {
            return Verdict::Fail(format!(
                "output {} is at {last} V at the stop time, not back at {level} V",
                k + 1
            ));
        }
    }

    // window inside the stop
    let event = still_event(ramp_end, measured.quiet);
    if window_too_short(measured.window, setting.stop) {
        return Verdict::Rerun(
            Setting {
                step: setting.step.min(STEP_FRACTION * event),
                stop: STOP_MARGIN * measured.window,
            },
            Miss::ShortWindow,
        );
    }

    // step against the event
    if step_too_coarse(setting.step, event) {
        return Verdict::Rerun(
            Setting {
                step: STEP_FRACTION * event,
                stop: setting.stop,
            },
            Miss::CoarseStep,
        );
    }
    Verdict::Accept(measured.clone())
}

pub(crate) fn still_setting(ramp_end: f64, quiet: f64) -> Setting {
    Setting {
        step: STEP_FRACTION * still_event(ramp_end, quiet),
        stop: STOP_MARGIN * still_window(ramp_end, quiet),
    }
}

/// Still states of each input pin, in the cell's input order.
pub(crate) type StillPlan = Vec<Vec<State>>;

impl Characterizer<'_> {
    fn describe_still(&self, key: &StillKey) -> String {
        let pin = &self.job.cell.inputs[key.pin];
        format!(
            "{pin} {} with {}, switching no output, at slew {} ns",
            key.input_edge.name(),
            function::when(&self.still[key.pin][key.state], &self.job.cell.inputs),
            key.slew()
        )
    }

    fn still_ramp_end(&self, key: &StillKey) -> f64 {
        START_S + ramp(&self.job.kit.header, key.input_edge, key.slew())
    }

    /// In volts, with the pin low.
    fn still_levels(&self, key: &StillKey) -> Result<Vec<f64>> {
        let mut values = self.still[key.pin][key.state].clone();
        values.insert(self.job.cell.inputs[key.pin].clone(), false);
        self.job
            .cell
            .outputs
            .iter()
            .map(|o| {
                let expression = function::parse(&o.function).map_err(Error::Config)?;
                let high = expression.eval(&values).map_err(Error::Config)?;
                Ok(if high { self.job.point.vdd } else { 0.0 })
            })
            .collect()
    }

    fn still_run(&self, key: &StillKey, setting: &Setting, tag: &str) -> Result<Run> {
        let job = self.job;
        let vdd = job.point.vdd;

        // time point limit
        if setting.points() > MAX_TIME_POINTS {
            return Err(self.failure(format!(
                "{}: a stop of {:e} s at a step of {:e} s needs more than {MAX_TIME_POINTS} time points",
                self.describe_still(key),
                setting.stop,
                setting.step
            )));
        }

        // side inputs, loads and ramp
        let pin = &job.cell.inputs[key.pin];
        let levels: Vec<String> = self.still[key.pin][key.state]
            .iter()
            .map(|(p, v)| constant(p, *v, vdd))
            .collect();
        let loads: Vec<String> = job
            .cell
            .outputs
            .iter()
            .map(|o| format!("alter cload_{} {}", o.name, number(STILL_LOAD_F)))
            .collect();
        let (from, to) = match key.input_edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };

        // range and end of each output
        let mut measures = Vec::new();
        let mut values = Vec::new();
        for o in &job.cell.outputs {
            let name = o.name.to_lowercase();
            measures.push(format!("meas tran low_{name} min v({}) from=0 to=$&end_time", o.name));
            measures.push(format!("meas tran high_{name} max v({}) from=0 to=$&end_time", o.name));
            measures.push(format!("let last_{name} = v({})[points - 1]", o.name));
            values.push(format!("$&low_{name} $&high_{name} $&last_{name}"));
        }

        // deck fields
        let mut fields = BTreeMap::new();
        fields.insert("tag", tag.to_string());
        fields.insert("levels", levels.join("\n"));
        fields.insert("pin", pin.clone());
        fields.insert(
            "ramp_points",
            ramp_points(from, to, ramp(&job.kit.header, key.input_edge, key.slew())),
        );
        fields.insert("loads", loads.join("\n"));
        transient_fields(&mut fields, setting);
        fields.insert("quiet_fraction", number(QUIET_FRACTION));
        fields.insert("ramp_end", number(self.still_ramp_end(key)));
        fields.insert("minimum_window", number(MINIMUM_WINDOW_S));
        fields.insert("output_measures", measures.join("\n"));
        fields.insert("output_values", values.join(" "));

        // quiet or busy outcome
        Ok(Run {
            tag: tag.to_string(),
            text: self.templates.still.fill(&fields)?,
            outcomes: vec![
                (tag.to_string(), QUIET_VALUES + OUTPUT_VALUES * job.cell.outputs.len()),
                (format!("{tag}.busy"), BUSY_VALUES),
            ],
            cost: setting.points(),
        })
    }

    fn still_tag(&self, prefix: &str, key: &StillKey) -> String {
        format!(
            "{prefix}p{}s{}{}_{:x}",
            key.pin,
            key.state,
            key.input_edge.name(),
            key.slew
        )
    }

    fn still_printed(&mut self, outcome: &Outcome) -> StillPrinted {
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

    /// Internal energy in pJ. We take the supply energy over the window, less the window
    /// times the mean leakage of the states before and after the edge.
    fn still_energy(&self, key: &StillKey, measured: &StillMeasured) -> f64 {
        let vdd = self.job.point.vdd;
        let state = &self.still[key.pin][key.state];
        let pin = &self.job.cell.inputs[key.pin];
        let leakage = 0.5 * (self.leakage_of(state, pin, false) + self.leakage_of(state, pin, true));
        let supply = -vdd * (measured.charge_vpwr + measured.charge_vpb);
        (supply - leakage * measured.window) * 1e12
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

impl Judged for StillKey {
    type Measured = StillMeasured;
    type Estimate = Setting;

    // tags and message wording
    const PREFIXES: [&'static str; 2] = ["still", "stillagain"];
    const PILOT_PREFIX: &'static str = "stillpilot";
    const PILOT_LABEL: &'static str = "still pilots";
    const EVENT: &'static str = "event";
    const UNRESOLVED: &'static str = "the supply current is still not quiet";

    fn ramp_end(&self, c: &Characterizer<'_>) -> f64 {
        c.still_ramp_end(self)
    }

    fn run(&self, c: &Characterizer<'_>, setting: &Setting, prefix: &str) -> Result<Run> {
        c.still_run(self, setting, &c.still_tag(prefix, self))
    }

    fn judge(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting) -> Result<Verdict<StillMeasured>> {
        let printed = c.still_printed(outcome);
        let levels = c.still_levels(self)?;
        Ok(judge_still(
            &printed,
            setting,
            c.still_ramp_end(self),
            &levels,
            c.job.point.vdd,
        ))
    }

    fn judge_pilot(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting) -> Result<Pilot<Setting>> {
        Ok(match c.still_printed(outcome) {
            StillPrinted::Quiet(m) => Pilot::Done(still_setting(c.still_ramp_end(self), m.quiet)),
            StillPrinted::Busy { .. } => Pilot::Again(Setting {
                step: STILL_STRETCH * setting.step,
                stop: STILL_STRETCH * setting.stop,
            }),
        })
    }

    fn describe(&self, c: &Characterizer<'_>) -> String {
        c.describe_still(self)
    }

    // step check runs
    const STEP_PREFIXES: [&'static str; 2] = ["stillcoarse", "stillhalf"];

    fn coarsest(&self, c: &Characterizer<'_>, measured: &StillMeasured) -> Setting {
        Setting {
            step: STEP_MARGIN * STEP_FRACTION * still_event(c.still_ramp_end(self), measured.quiet),
            stop: STOP_MARGIN * measured.window,
        }
    }

    /// Energy alone, since a still run has no delay or transition.
    fn figures(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting) -> Result<Option<Sample>> {
        Ok(match c.still_printed(outcome) {
            StillPrinted::Quiet(m) if finished(m.window, m.end_time, setting) => Some(Sample {
                delay: 0.0,
                transition: 0.0,
                energy: c.still_energy(self, &m),
            }),
            _ => None,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::transient::PRINTED_PRECISION;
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

    fn quiet(quiet: f64, window: f64, outputs: Vec<(f64, f64, f64)>) -> StillPrinted {
        StillPrinted::Quiet(StillMeasured {
            quiet,
            window,
            charge_vpwr: -1e-15,
            charge_vpb: 0.0,
            end_time: 2e-9,
            points: 500.0,
            outputs,
        })
    }

    const RAMP_END: f64 = 0.1e-9;

    fn fitting() -> Setting {
        // 0.3 ns from the ramp's start to quiet gives a step of 4.5 ps
        Setting {
            step: 4.5e-12,
            stop: 2e-9,
        }
    }

    #[test]
    fn window_is_the_latest_of_quiet_ramp_end_and_minimum() {
        assert_eq!(still_window(1e-9, 0.3e-9), 1e-9);
        assert_eq!(still_window(0.1e-9, 0.3e-9), 0.3e-9);
        assert_eq!(still_window(0.1e-9, 0.2e-9), MINIMUM_WINDOW_S);
        assert!((still_event(0.1e-9, 0.31e-9) - 0.3e-9).abs() < 1e-21);
    }

    #[test]
    fn a_still_output_is_accepted() {
        let printed = quiet(0.31e-9, 0.31e-9, vec![(1.75, 1.81, 1.8)]);
        let verdict = judge_still(&printed, &fitting(), RAMP_END, &[1.8], 1.8);
        assert!(matches!(verdict, Verdict::Accept(_)), "{verdict:?}");
    }

    #[test]
    fn an_output_that_moves_past_half_the_swing_fails() {
        // high output, just inside
        let just_in = quiet(0.31e-9, 0.31e-9, vec![(0.91, 1.8, 1.8)]);
        assert!(matches!(
            judge_still(&just_in, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Accept(_)
        ));

        // high output, just past
        let past = quiet(0.31e-9, 0.31e-9, vec![(0.89, 1.8, 1.8)]);
        assert!(matches!(
            judge_still(&past, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Fail(_)
        ));

        // low output, just past
        let low_past = quiet(0.31e-9, 0.31e-9, vec![(0.0, 0.91, 0.0)]);
        assert!(matches!(
            judge_still(&low_past, &fitting(), RAMP_END, &[0.0], 1.8),
            Verdict::Fail(_)
        ));
    }

    #[test]
    fn an_output_not_back_at_its_level_fails() {
        // 36 mV limit at 1.8 V
        let back = quiet(0.31e-9, 0.31e-9, vec![(1.7, 1.8, 1.765)]);
        assert!(matches!(
            judge_still(&back, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Accept(_)
        ));
        let away = quiet(0.31e-9, 0.31e-9, vec![(1.7, 1.8, 1.763)]);
        assert!(matches!(
            judge_still(&away, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Fail(_)
        ));
    }

    #[test]
    fn a_busy_supply_or_a_late_window_runs_again() {
        // busy at the stop
        let busy = StillPrinted::Busy {
            end_time: 2e-9,
            points: 100.0,
        };
        assert!(matches!(
            judge_still(&busy, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Rerun(_, Miss::ShortWindow)
        ));

        // quiet after the stop
        let late = StillPrinted::Quiet(StillMeasured {
            end_time: 2e-9,
            ..match quiet(2.1e-9, 2.1e-9, vec![(1.8, 1.8, 1.8)]) {
                StillPrinted::Quiet(m) => m,
                _ => unreachable!(),
            }
        });
        assert!(matches!(
            judge_still(&late, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Rerun(_, Miss::ShortWindow)
        ));
    }

    #[test]
    fn a_step_just_past_the_margin_runs_again() {
        // 1.1 times 1.5% of 0.3 ns is 4.95 ps
        let printed = quiet(0.31e-9, 0.31e-9, vec![(1.8, 1.8, 1.8)]);
        let at = |step: f64| judge_still(&printed, &Setting { step, stop: 2e-9 }, RAMP_END, &[1.8], 1.8);
        assert!(matches!(at(4.94e-12), Verdict::Accept(_)));
        assert!(matches!(at(4.96e-12), Verdict::Rerun(_, Miss::CoarseStep)));
    }

    #[test]
    fn a_quiet_or_busy_run_that_stops_early_fails_past_the_printed_precision() {
        let stop = fitting().stop;
        let just_in = stop * (1.0 - 0.99 * PRINTED_PRECISION);
        let just_past = stop * (1.0 - 1.01 * PRINTED_PRECISION);

        // quiet run
        let ended = |end_time: f64| match quiet(0.31e-9, 0.31e-9, vec![(1.8, 1.8, 1.8)]) {
            StillPrinted::Quiet(m) => StillPrinted::Quiet(StillMeasured { end_time, ..m }),
            busy => busy,
        };
        assert!(matches!(
            judge_still(&ended(just_in), &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Accept(_)
        ));
        let Verdict::Fail(message) = judge_still(&ended(just_past), &fitting(), RAMP_END, &[1.8], 1.8) else {
            panic!("a quiet run that stopped early was not failed")
        };
        assert!(message.contains("before its stop time"), "{message}");

        // busy run
        let busy = |end_time: f64| StillPrinted::Busy {
            end_time,
            points: 100.0,
        };
        assert!(matches!(
            judge_still(&busy(just_in), &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Rerun(_, Miss::ShortWindow)
        ));
        assert!(matches!(
            judge_still(&busy(just_past), &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Fail(_)
        ));
    }

    #[test]
    fn a_still_window_off_the_rule_fails_past_ten_printed_digits_on_either_side() {
        // the rule gives 0.31 ns
        let bound = 10.0 * PRINTED_PRECISION;
        for (share, taken) in [
            (1.0 + 0.99 * bound, true),
            (1.0 + 1.01 * bound, false),
            (1.0 - 0.99 * bound, true),
            (1.0 - 1.01 * bound, false),
        ] {
            let printed = quiet(0.31e-9, 0.31e-9 * share, vec![(1.8, 1.8, 1.8)]);
            match judge_still(&printed, &fitting(), RAMP_END, &[1.8], 1.8) {
                Verdict::Accept(_) => assert!(taken, "window at {share} of the rule was accepted"),
                Verdict::Fail(message) => {
                    assert!(!taken, "window at {share} of the rule failed: {message}");
                    assert!(message.contains("window end"), "{message}");
                }
                other => panic!("window at {share} of the rule: {other:?}"),
            }
        }
    }

    /// a21oi_1 at tt_025C_1v80. We read the deck text and simulate no run.
    #[test]
    fn a_still_ramp_spans_the_slew_thresholds_of_its_input_edge() {
        let header = crate::model::Header::unequal_thresholds();
        super::super::tests::with_header(header, "a21oi_1", "unequal_still", |characterizer, _| {
            // 100 ps between 10 and 90% is a 125 ps ramp, and between 70 and 30% a 250 ps one
            for (input_edge, ramp_end) in [(Edge::Rise, "1.350000e-10"), (Edge::Fall, "2.600000e-10")] {
                let key = StillKey {
                    pin: 0,
                    state: 0,
                    input_edge,
                    slew: 0.1f64.to_bits(),
                };
                let setting = Setting {
                    step: 1e-12,
                    stop: 2e-9,
                };
                let text = characterizer.still_run(&key, &setting, "s").unwrap().text;
                let window = format!("if window lt {ramp_end}\n");
                assert!(text.contains(&window), "no `{window}` in\n{text}");
                let alter = text.lines().find(|l| l.starts_with("alter @vin_A1[pwl]")).unwrap();
                let corners: Vec<&str> = alter.trim_end_matches(" ]").split_whitespace().collect();
                assert_eq!(corners[corners.len() - 2], ramp_end, "{alter}");
            }
        });
    }

    #[test]
    fn a_short_run_or_a_wrong_window_fails() {
        // busy run cut short
        let short = StillPrinted::Busy {
            end_time: 1e-9,
            points: 100.0,
        };
        assert!(matches!(
            judge_still(&short, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Fail(_)
        ));

        // window off the rule
        let wrong = quiet(0.31e-9, 0.5e-9, vec![(1.8, 1.8, 1.8)]);
        assert!(matches!(
            judge_still(&wrong, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Fail(_)
        ));

        // no output values
        let missing = quiet(0.31e-9, 0.31e-9, vec![]);
        assert!(matches!(
            judge_still(&missing, &fitting(), RAMP_END, &[1.8], 1.8),
            Verdict::Fail(_)
        ));
    }
}
