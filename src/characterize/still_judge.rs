use super::Characterizer;
use super::grid::Sample;
use super::judge::{
    Miss, SETTLED_FRACTION, STEP_FRACTION, STEP_MARGIN, STILL_STRETCH, STOP_MARGIN, step_too_coarse, window_off_rule,
    window_too_short,
};
use super::printed::{StillMeasured, StillPrinted};
use super::rounds::{Judged, Pilot, RERUNS, Verdict, finished};
use super::still::{GLITCH_FRACTION, StillKey, still_event, still_window};
use super::transient::{Setting, stopped_early};
use crate::error::Result;
use crate::spice::Run;
use crate::spice::pool::Outcome;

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

impl Judged for StillKey {
    type Measured = StillMeasured;
    type Estimate = Setting;

    // tags and message wording
    const PREFIXES: [&'static str; RERUNS + 1] = ["still", "stillagain", "stillthird"];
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
