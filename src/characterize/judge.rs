use super::Characterizer;
use super::estimate::Estimate;
use super::grid::Sample;
use super::printed::{Measured, Printed, rail_to_rail, shortest_edge};
use super::rounds::{Judged, Pilot, RERUNS, Verdict, finished};
use super::states::Key;
use super::transient::{PRINTED_PRECISION, Setting, stopped_early};
use crate::error::Result;
use crate::model::Edge;
use crate::spice::Run;
use crate::spice::pool::Outcome;

// Step and window, from the output edge
pub const STEP_FRACTION: f64 = 0.015;
pub const STEP_MARGIN: f64 = 1.1;
pub const WINDOW_EDGES: f64 = 3.0;
pub const MINIMUM_WINDOW_S: f64 = 0.25e-9;
pub const QUIET_FRACTION: f64 = 0.01;
pub const STOP_MARGIN: f64 = 1.2;
pub const SETTLED_FRACTION: f64 = 0.02;

// Pilot runs at the smallest slew
pub const PILOT_SPAN_S: f64 = 20e-9;
pub const PILOT_POINTS: f64 = 200.0;
pub const PILOT_FRACTION: f64 = 0.25;
pub const PILOT_ROUNDS: usize = 4;
pub const STILL_STRETCH: f64 = 4.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) enum Miss {
    CoarseStep,
    ShortWindow,
}

/// The latest window end of the outputs, and never before the supply current is quiet
pub(crate) fn latest_window(measured: &Measured, ramp_end: f64) -> f64 {
    measured
        .outputs
        .iter()
        .map(|e| window_end(ramp_end, e.last, rail_to_rail(e)))
        .fold(window_end(ramp_end, 0.0, 0.0).max(measured.quiet), f64::max)
}

pub fn window_end(ramp_end: f64, last_crossing: f64, edge: f64) -> f64 {
    ramp_end.max(last_crossing + WINDOW_EDGES * edge).max(MINIMUM_WINDOW_S)
}

pub fn step_too_coarse(step: f64, edge: f64) -> bool {
    step > STEP_MARGIN * STEP_FRACTION * edge
}

pub fn window_too_short(window: f64, stop: f64) -> bool {
    window > stop
}

pub(crate) fn window_off_rule(window: f64, expected: f64) -> Option<String> {
    ((expected - window).abs() > 10.0 * PRINTED_PRECISION * expected)
        .then(|| format!("ngspice put the window end at {window:e} s where the rule gives {expected:e} s"))
}

/// `switching` holds each output that the edge switches, the table's output first. A miss
/// of the step or window rule asks for a rerun at the measured edges, and any other fault
/// fails the cell.
pub(crate) fn judge(
    printed: &Printed,
    setting: &Setting,
    ramp_end: f64,
    vdd: f64,
    switching: &[(String, Edge)],
) -> Verdict<Measured> {
    // no crossing or a busy supply, run longer
    let measured = match printed {
        Printed::Still { end_time, .. } | Printed::Busy { end_time, .. } => {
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
        Printed::Switched(m) => m,
    };

    // ran up to the stop
    if let Some(message) = stopped_early(measured.end_time, setting) {
        return Verdict::Fail(message);
    }

    // one edge per switching output
    if measured.outputs.len() != switching.len() {
        return Verdict::Fail(format!(
            "the run printed the edges of {} outputs where {} switch",
            measured.outputs.len(),
            switching.len()
        ));
    }

    // window end by the rule
    let edge = shortest_edge(measured);
    if let Some(message) = window_off_rule(measured.window, latest_window(measured, ramp_end)) {
        return Verdict::Fail(message);
    }

    // window inside the stop
    if window_too_short(measured.window, setting.stop) {
        return Verdict::Rerun(
            Setting {
                step: setting.step.min(STEP_FRACTION * edge),
                stop: STOP_MARGIN * measured.window,
            },
            Miss::ShortWindow,
        );
    }

    // step against the shortest edge
    if step_too_coarse(setting.step, edge) {
        return Verdict::Rerun(
            Setting {
                step: STEP_FRACTION * edge,
                stop: setting.stop,
            },
            Miss::CoarseStep,
        );
    }

    // each output settled on its rail
    for (output, (name, edge)) in measured.outputs.iter().zip(switching) {
        let rail = match edge {
            Edge::Rise => vdd,
            Edge::Fall => 0.0,
        };
        if (output.settled - rail).abs() > SETTLED_FRACTION * vdd {
            return Verdict::Fail(format!(
                "{name} is at {} V at the stop time {:e} s, not settled",
                output.settled, setting.stop
            ));
        }
    }
    Verdict::Accept(measured.clone())
}

/// None once the pilot's window fits and its step resolves the edge coarsely, or else the
/// setting of the next pilot.
pub(crate) fn judge_pilot(printed: &Printed, setting: &Setting) -> Option<Setting> {
    match printed {
        // no crossing or a busy supply, stretch both
        Printed::Still { .. } | Printed::Busy { .. } => Some(Setting {
            step: STILL_STRETCH * setting.step,
            stop: STILL_STRETCH * setting.stop,
        }),
        Printed::Switched(m) => {
            let edge = shortest_edge(m);
            if !window_too_short(m.window, setting.stop) && setting.step <= PILOT_FRACTION * edge {
                return None;
            }

            // next pilot from this run
            let stop = STOP_MARGIN * m.window;
            Some(Setting {
                step: (stop / PILOT_POINTS).min(0.5 * PILOT_FRACTION * edge),
                stop,
            })
        }
    }
}

impl Characterizer<'_> {
    fn judge(&self, key: &Key, printed: &Printed, setting: &Setting) -> Verdict<Measured> {
        judge(
            printed,
            setting,
            self.ramp_end(key),
            self.job.point.vdd,
            &self.switching(key),
        )
    }
}

impl Judged for Key {
    type Measured = Measured;
    type Estimate = Estimate;

    // tags and message wording
    const PREFIXES: [&'static str; RERUNS + 1] = ["t", "r", "rr"];
    const PILOT_PREFIX: &'static str = "pilot";
    const PILOT_LABEL: &'static str = "pilots";
    const EVENT: &'static str = "edge";
    const UNRESOLVED: &'static str = "an output that the edge switches has still not crossed its last slew threshold by the stop, or its edge is still not resolved";

    fn ramp_end(&self, c: &Characterizer<'_>) -> f64 {
        c.ramp_end(self)
    }

    fn run(&self, c: &Characterizer<'_>, setting: &Setting, prefix: &str) -> Result<Run> {
        c.timing_run(self, setting, &c.tag(prefix, self))
    }

    fn judge(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting) -> Result<Verdict<Measured>> {
        let printed = c.printed(self, outcome)?;
        Ok(c.judge(self, &printed, setting))
    }

    fn judge_pilot(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting) -> Result<Pilot<Estimate>> {
        let printed = c.printed(self, outcome)?;
        Ok(match judge_pilot(&printed, setting) {
            None => {
                let Printed::Switched(m) = printed else {
                    unreachable!("a pilot is done only once its output switched")
                };
                Pilot::Done(Estimate {
                    edge: shortest_edge(&m),
                    window: m.window,
                })
            }
            Some(next) => Pilot::Again(next),
        })
    }

    fn describe(&self, c: &Characterizer<'_>) -> String {
        c.describe(self)
    }

    // step check runs
    const STEP_PREFIXES: [&'static str; 2] = ["coarse", "half"];

    fn coarsest(&self, _: &Characterizer<'_>, measured: &Measured) -> Setting {
        Setting {
            step: STEP_MARGIN * STEP_FRACTION * shortest_edge(measured),
            stop: STOP_MARGIN * measured.window,
        }
    }

    fn figures(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting) -> Result<Option<Sample>> {
        Ok(match c.printed(self, outcome)? {
            Printed::Switched(m) if finished(m.window, m.end_time, setting) => Some(c.sample_from(self, &m)),
            _ => None,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::printed::OutputEdge;

    // window of a 100 ps edge
    const WINDOW: f64 = 0.26e-9 + WINDOW_EDGES * 100e-12;

    fn edge(first: f64, last: f64, settled: f64) -> OutputEdge {
        OutputEdge {
            transition: last - first,
            last,
            settled,
            span: 0.6,
        }
    }

    fn measured(first: f64, last: f64, window: f64, settled: f64, end_time: f64) -> Measured {
        Measured {
            delay: 100e-12,
            window,
            quiet: 0.0,
            charge_vpwr: -1e-15,
            charge_vpb: 0.0,
            charge_input: 1e-15,
            total_vpwr: -1e-15,
            total_vpb: 0.0,
            end_time,
            points: 500.0,
            outputs: vec![edge(first, last, settled)],
        }
    }

    fn rising() -> Vec<(String, Edge)> {
        vec![("Y".to_string(), Edge::Rise)]
    }

    #[test]
    fn window_ends_at_the_latest_of_its_three_bounds() {
        // edges after the last crossing
        assert!((window_end(0.1e-9, 0.3e-9, 0.1e-9) - (0.3e-9 + WINDOW_EDGES * 0.1e-9)).abs() < 1e-18);
        // the ramp ends later than that
        assert!((window_end(2.6e-9, 0.3e-9, 0.1e-9) - 2.6e-9).abs() < 1e-18);
        // fast edge gets the minimum
        assert!((window_end(0.02e-9, 0.05e-9, 0.01e-9) - MINIMUM_WINDOW_S).abs() < 1e-18);
        // just past the minimum
        let edge = 0.01e-9;
        let last = MINIMUM_WINDOW_S - WINDOW_EDGES * edge + 1e-15;
        assert!(window_end(0.0, last, edge) > MINIMUM_WINDOW_S);
    }

    #[test]
    fn step_rule_is_the_margin_times_the_fraction_of_the_edge() {
        let edge = 400e-12;
        let limit = STEP_MARGIN * STEP_FRACTION * edge;
        assert!(!step_too_coarse(limit * 0.999, edge));
        assert!(step_too_coarse(limit * 1.001, edge));
        assert!(step_too_coarse(limit, edge * 0.999));
    }

    #[test]
    fn window_rule_is_the_stop_time() {
        assert!(!window_too_short(1e-9, 1e-9));
        assert!(window_too_short(1.001e-9, 1e-9));
    }

    fn judged(m: Measured, setting: Setting) -> Verdict<Measured> {
        judge(&Printed::Switched(m), &setting, 0.11e-9, 1.8, &rising())
    }

    #[test]
    fn a_run_within_both_rules_is_accepted() {
        // 60 ps from 20 to 80% is a 100 ps edge
        let m = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.6e-9);
        let setting = Setting {
            step: STEP_FRACTION * 100e-12,
            stop: 1.6e-9,
        };
        assert_eq!(judged(m.clone(), setting), Verdict::Accept(m));
    }

    #[test]
    fn a_coarse_step_runs_again_at_the_measured_edge() {
        let m = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.6e-9);
        let setting = Setting {
            step: STEP_MARGIN * STEP_FRACTION * 100e-12 * 1.01,
            stop: 1.6e-9,
        };
        let Verdict::Rerun(next, Miss::CoarseStep) = judged(m, setting) else {
            panic!("not a coarse step")
        };
        assert!((next.step - STEP_FRACTION * 100e-12).abs() < 1e-21);
        assert_eq!(next.stop, 1.6e-9);
    }

    #[test]
    fn a_short_window_runs_again_with_a_longer_stop() {
        let m = measured(0.2e-9, 0.26e-9, WINDOW, 1.7, 0.5e-9);
        let setting = Setting {
            step: 1e-12,
            stop: 0.5e-9,
        };
        let Verdict::Rerun(next, Miss::ShortWindow) = judged(m, setting) else {
            panic!("not a short window")
        };
        assert!((next.stop - STOP_MARGIN * WINDOW).abs() < 1e-21);
        assert_eq!(next.step, 1e-12);
    }

    #[test]
    fn an_output_that_never_crossed_runs_again_longer() {
        let setting = Setting {
            step: 1e-12,
            stop: 1e-9,
        };
        let printed = Printed::Still {
            end_time: 1e-9,
            points: 900.0,
        };
        let verdict = judge(&printed, &setting, 0.11e-9, 1.8, &rising());
        assert_eq!(
            verdict,
            Verdict::Rerun(
                Setting {
                    step: 1e-12,
                    stop: STILL_STRETCH * 1e-9
                },
                Miss::ShortWindow
            )
        );
    }

    #[test]
    fn a_supply_still_busy_at_the_stop_runs_again_longer() {
        let setting = Setting {
            step: 1e-12,
            stop: 1e-9,
        };
        let printed = Printed::Busy {
            end_time: 1e-9,
            points: 900.0,
        };
        let Verdict::Rerun(next, Miss::ShortWindow) = judge(&printed, &setting, 0.11e-9, 1.8, &rising()) else {
            panic!("a busy supply was not run again")
        };
        assert_eq!(next.stop, STILL_STRETCH * 1e-9);

        // cut before the stop
        let cut = Printed::Busy {
            end_time: 0.5e-9,
            points: 400.0,
        };
        assert!(matches!(
            judge(&cut, &setting, 0.11e-9, 1.8, &rising()),
            Verdict::Fail(_)
        ));
    }

    #[test]
    fn the_window_waits_for_a_quiet_supply_in_either_order() {
        // quiet after the edges' end
        let mut late = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.6e-9);
        late.quiet = WINDOW + 0.2e-9;
        assert!((latest_window(&late, 0.11e-9) - late.quiet).abs() < 1e-21);
        late.window = late.quiet;
        let setting = Setting {
            step: STEP_FRACTION * 100e-12,
            stop: 1.6e-9,
        };
        assert!(matches!(judged(late.clone(), setting), Verdict::Accept(_)));

        // the edges' end printed where the quiet time is later
        late.window = WINDOW;
        assert!(matches!(judged(late, setting), Verdict::Fail(_)));

        // quiet before the edges' end
        let mut early = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.6e-9);
        early.quiet = WINDOW - 0.2e-9;
        assert!((latest_window(&early, 0.11e-9) - WINDOW).abs() < 1e-21);
        assert!(matches!(judged(early, setting), Verdict::Accept(_)));

        // a quiet time past the stop asks for a longer stop
        let mut past = measured(0.2e-9, 0.26e-9, 2e-9, 1.8, 1.6e-9);
        past.quiet = 2e-9;
        let Verdict::Rerun(next, Miss::ShortWindow) = judged(past, setting) else {
            panic!("not a short window")
        };
        assert!((next.stop - STOP_MARGIN * 2e-9).abs() < 1e-21);
    }

    #[test]
    fn a_cut_transient_a_wrong_window_or_an_unsettled_output_fails() {
        let setting = Setting {
            step: STEP_FRACTION * 100e-12,
            stop: 1.6e-9,
        };

        // cut before the stop
        let cut = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.2e-9);
        assert!(matches!(judged(cut, setting), Verdict::Fail(_)));

        // window off the rule
        let wrong = measured(0.2e-9, 0.26e-9, WINDOW * 1.0002, 1.8, 1.6e-9);
        assert!(matches!(judged(wrong, setting), Verdict::Fail(_)));

        // 36 mV limit at 1.8 V
        let unsettled = measured(0.2e-9, 0.26e-9, WINDOW, 1.8 - 0.037, 1.6e-9);
        assert!(matches!(judged(unsettled, setting), Verdict::Fail(_)));
        let settled = measured(0.2e-9, 0.26e-9, WINDOW, 1.8 - 0.035, 1.6e-9);
        assert!(matches!(judged(settled, setting), Verdict::Accept(_)));
    }

    #[test]
    fn a_pilot_is_done_once_it_resolves_the_edge() {
        // fine step, done
        let m = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.6e-9);
        let fine = Setting {
            step: PILOT_FRACTION * 100e-12 * 0.999,
            stop: 1.6e-9,
        };
        assert_eq!(judge_pilot(&Printed::Switched(m.clone()), &fine), None);

        // coarse step, refined
        let coarse = Setting {
            step: PILOT_FRACTION * 100e-12 * 1.01,
            stop: 1.6e-9,
        };
        let next = judge_pilot(&Printed::Switched(m), &coarse).expect("another pilot");
        assert!((next.stop - STOP_MARGIN * WINDOW).abs() < 1e-21);
        assert!(next.step <= 0.5 * PILOT_FRACTION * 100e-12);

        // no crossing, stretched
        let still = Printed::Still {
            end_time: 1.6e-9,
            points: 200.0,
        };
        assert_eq!(judge_pilot(&still, &fine).map(|s| s.stop), Some(STILL_STRETCH * 1.6e-9));
    }

    #[test]
    fn a_pilot_on_a_fast_edge_refines_past_its_stop_share() {
        // A 12.5 ps edge under the minimum window. Stop / 200 alone would stay above a
        // quarter of the edge, so the next step follows the edge instead.
        let last = 0.05e-9;
        let fast = 12.5e-12;
        let m = measured(last - 0.6 * fast, last, window_end(0.027e-9, last, fast), 1.8, 0.75e-9);
        let coarse = Setting {
            step: 3.75e-12,
            stop: 0.75e-9,
        };
        let next = judge_pilot(&Printed::Switched(m.clone()), &coarse).expect("another pilot");
        assert!(next.step <= PILOT_FRACTION * fast, "{next:?}");
        assert_eq!(judge_pilot(&Printed::Switched(m), &next), None);
    }

    // A 100 ps table edge that crosses its last threshold at 0.26 ns, and a 40 ps edge of
    // the other output at 0.5 ns, whose window ends later.
    fn two_edges(table_first: bool) -> (Measured, Vec<(String, Edge)>) {
        let table = edge(0.2e-9, 0.26e-9, 1.8);
        let other = edge(0.476e-9, 0.5e-9, 0.0);
        let window = 0.5e-9 + WINDOW_EDGES * 40e-12;
        let mut m = measured(0.2e-9, 0.26e-9, window, 1.8, 1.6e-9);
        let mut switching = vec![("COUT".to_string(), Edge::Rise), ("SUM".to_string(), Edge::Fall)];
        m.outputs = vec![table, other];
        if !table_first {
            m.outputs.reverse();
            switching.reverse();
        }
        (m, switching)
    }

    #[test]
    fn a_two_output_run_takes_the_shorter_edge_and_the_later_window_in_either_order() {
        for table_first in [true, false] {
            let (m, switching) = two_edges(table_first);
            assert!((shortest_edge(&m) - 40e-12).abs() < 1e-21);
            assert!((latest_window(&m, 0.11e-9) - m.window).abs() < 1e-21);

            // fine for both edges
            let fine = Setting {
                step: STEP_FRACTION * 40e-12,
                stop: 1.6e-9,
            };
            assert_eq!(
                judge(&Printed::Switched(m.clone()), &fine, 0.11e-9, 1.8, &switching),
                Verdict::Accept(m.clone())
            );

            // coarse for the 40 ps edge
            let coarse = Setting {
                step: STEP_FRACTION * 100e-12,
                stop: 1.6e-9,
            };
            let Verdict::Rerun(next, Miss::CoarseStep) =
                judge(&Printed::Switched(m.clone()), &coarse, 0.11e-9, 1.8, &switching)
            else {
                panic!("not a coarse step")
            };
            assert!((next.step - STEP_FRACTION * 40e-12).abs() < 1e-24);

            // stop that cuts the second window
            let short = Setting {
                step: STEP_FRACTION * 40e-12,
                stop: 0.6e-9,
            };
            let cut = Measured {
                end_time: 0.6e-9,
                ..m.clone()
            };
            assert!(matches!(
                judge(&Printed::Switched(cut), &short, 0.11e-9, 1.8, &switching),
                Verdict::Rerun(_, Miss::ShortWindow)
            ));

            // window of the table output alone
            let early = Measured {
                window: 0.26e-9 + WINDOW_EDGES * 100e-12,
                ..m
            };
            assert!(matches!(
                judge(&Printed::Switched(early), &fine, 0.11e-9, 1.8, &switching),
                Verdict::Fail(_)
            ));
        }
    }

    #[test]
    fn an_other_output_left_off_its_rail_fails_naming_it() {
        let (mut m, switching) = two_edges(true);
        let fine = Setting {
            step: STEP_FRACTION * 40e-12,
            stop: 1.6e-9,
        };
        // 36 mV limit at 1.8 V
        m.outputs[1].settled = 0.035;
        assert!(matches!(
            judge(&Printed::Switched(m.clone()), &fine, 0.11e-9, 1.8, &switching),
            Verdict::Accept(_)
        ));

        // just past the limit
        m.outputs[1].settled = 0.037;
        let Verdict::Fail(message) = judge(&Printed::Switched(m), &fine, 0.11e-9, 1.8, &switching) else {
            panic!("an unsettled output was accepted")
        };
        assert!(message.contains("SUM"), "{message}");
    }

    #[test]
    fn a_run_that_printed_another_count_of_edges_fails() {
        let (m, switching) = two_edges(true);
        let fine = Setting {
            step: STEP_FRACTION * 40e-12,
            stop: 1.6e-9,
        };

        // one output short
        assert!(matches!(
            judge(&Printed::Switched(m.clone()), &fine, 0.11e-9, 1.8, &switching[..1]),
            Verdict::Fail(_)
        ));

        // one edge short
        let one = Measured {
            outputs: m.outputs[..1].to_vec(),
            ..m
        };
        assert!(matches!(
            judge(&Printed::Switched(one), &fine, 0.11e-9, 1.8, &switching),
            Verdict::Fail(_)
        ));
    }

    #[test]
    fn a_window_off_the_rule_fails_past_ten_printed_digits_on_either_side() {
        let setting = Setting {
            step: STEP_FRACTION * 100e-12,
            stop: 1.6e-9,
        };
        let bound = 10.0 * PRINTED_PRECISION;
        for (share, taken) in [
            (1.0 + 0.99 * bound, true),
            (1.0 + 1.01 * bound, false),
            (1.0 - 0.99 * bound, true),
            (1.0 - 1.01 * bound, false),
        ] {
            let m = measured(0.2e-9, 0.26e-9, WINDOW * share, 1.8, 1.6e-9);
            match judged(m, setting) {
                Verdict::Accept(_) => assert!(taken, "window at {share} of the rule was accepted"),
                Verdict::Fail(message) => {
                    assert!(!taken, "window at {share} of the rule failed: {message}");
                    assert!(message.contains("window end"), "{message}");
                }
                other => panic!("window at {share} of the rule: {other:?}"),
            }
        }
    }

    #[test]
    fn a_run_that_stops_early_fails_past_the_printed_precision() {
        let setting = Setting {
            step: STEP_FRACTION * 100e-12,
            stop: 1.6e-9,
        };
        let just_in = 1.6e-9 * (1.0 - 0.99 * PRINTED_PRECISION);
        let just_past = 1.6e-9 * (1.0 - 1.01 * PRINTED_PRECISION);

        // output that never crossed
        let still = |end_time: f64| Printed::Still {
            end_time,
            points: 900.0,
        };
        assert!(matches!(
            judge(&still(just_in), &setting, 0.11e-9, 1.8, &rising()),
            Verdict::Rerun(_, Miss::ShortWindow)
        ));
        let Verdict::Fail(message) = judge(&still(just_past), &setting, 0.11e-9, 1.8, &rising()) else {
            panic!("a still run that stopped early was not failed")
        };
        assert!(message.contains("before its stop time"), "{message}");

        // run that switched
        let switched = |end_time: f64| measured(0.2e-9, 0.26e-9, WINDOW, 1.8, end_time);
        assert!(matches!(judged(switched(just_in), setting), Verdict::Accept(_)));
        assert!(matches!(judged(switched(just_past), setting), Verdict::Fail(_)));
    }
}
