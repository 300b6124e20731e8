use super::Characterizer;
use super::grid::Sample;
use super::judge::{Miss, PILOT_POINTS, PILOT_ROUNDS, PILOT_SPAN_S};
use super::transient::{Setting, stopped_early};
use crate::error::Result;
use crate::spice::Run;
use crate::spice::pool::Outcome;

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Verdict<M> {
    Accept(M),
    Rerun(Setting, Miss),
    Fail(String),
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Pilot<E> {
    Done(E),
    Again(Setting),
}

/// A point that runs under the step and window rules, either a table point or an input edge
/// that switches no output.
pub(crate) trait Judged: Copy {
    type Measured;
    type Estimate;

    /// first run and rerun tags
    const PREFIXES: [&'static str; RERUNS + 1];
    const PILOT_PREFIX: &'static str;
    const PILOT_LABEL: &'static str;
    /// what sets the step, in messages
    const EVENT: &'static str;
    /// message when pilots run out
    const UNRESOLVED: &'static str;
    /// coarse and half run tags
    const STEP_PREFIXES: [&'static str; 2];

    fn ramp_end(&self, c: &Characterizer<'_>) -> f64;
    fn run(&self, c: &Characterizer<'_>, setting: &Setting, prefix: &str) -> Result<Run>;
    fn judge(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting)
    -> Result<Verdict<Self::Measured>>;
    fn judge_pilot(
        &self,
        c: &mut Characterizer<'_>,
        outcome: &Outcome,
        setting: &Setting,
    ) -> Result<Pilot<Self::Estimate>>;
    fn describe(&self, c: &Characterizer<'_>) -> String;

    fn coarsest(&self, c: &Characterizer<'_>, measured: &Self::Measured) -> Setting;

    /// The figures of a step-check run, or none where it did not finish within its stop.
    fn figures(&self, c: &mut Characterizer<'_>, outcome: &Outcome, setting: &Setting) -> Result<Option<Sample>>;
}

pub(crate) fn finished(window: f64, end_time: f64, setting: &Setting) -> bool {
    window <= setting.stop && stopped_early(end_time, setting).is_none()
}

pub(crate) struct Pilots<K: Judged> {
    pub estimates: Vec<(K, K::Estimate)>,
    pub unresolved: Vec<(K, Run, Outcome)>,
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Next<M> {
    Accept(M),
    Again(Setting, Miss),
    Fail(String),
}

// Reruns of a run that misses the step or window rule. A second one is needed where the
// finer step of the first rerun moves the measured event by more than the step margin, as
// a still edge of o2bb2ai_1 at tt_n40C_1v20 does.
pub const RERUNS: usize = 2;

/// A run that misses the step or window rule runs again up to `RERUNS` times, and a last
/// rerun that misses fails naming the rule. `event` names what sets the step.
pub(crate) fn after_verdict<M>(verdict: Verdict<M>, attempt: usize, event: &str) -> Next<M> {
    match verdict {
        Verdict::Accept(measured) => Next::Accept(measured),
        Verdict::Rerun(setting, miss) if attempt < RERUNS => Next::Again(setting, miss),
        Verdict::Rerun(_, miss) => Next::Fail(match miss {
            Miss::CoarseStep => format!("after {RERUNS} reruns its step is still too coarse for the measured {event}"),
            Miss::ShortWindow => format!("after {RERUNS} reruns its window still ends after the stop time"),
        }),
        Verdict::Fail(message) => Next::Fail(message),
    }
}

impl Characterizer<'_> {
    /// Coarse runs that find the estimate of each point, repeated at the setting that the
    /// judge asks for. Their values go into no table, and a point out of tries fails the cell.
    pub(crate) fn pilot_rounds<K: Judged>(&mut self, keys: &[K]) -> Result<Vec<(K, K::Estimate)>> {
        let pilots = self.pilot_attempts(keys)?;
        if let Some((key, run, _)) = pilots.unresolved.first() {
            return Err(self.failed_run(
                run,
                format!(
                    "{}: after {PILOT_ROUNDS} pilot runs, {}",
                    key.describe(self),
                    K::UNRESOLVED
                ),
            ));
        }
        Ok(pilots.estimates)
    }

    /// The pilot rounds, with each point that is still unresolved after the last round and
    /// that round's run and outcome.
    pub(crate) fn pilot_attempts<K: Judged>(&mut self, keys: &[K]) -> Result<Pilots<K>> {
        let mut estimates = Vec::new();

        // first pilot of each point
        let mut pending: Vec<(K, Setting)> = keys
            .iter()
            .map(|k| {
                let stop = k.ramp_end(self) + PILOT_SPAN_S;
                (
                    *k,
                    Setting {
                        step: stop / PILOT_POINTS,
                        stop,
                    },
                )
            })
            .collect();

        // rounds until every pilot is done
        let mut last_runs = Vec::new();
        for round in 0..PILOT_ROUNDS {
            if pending.is_empty() {
                break;
            }
            let prefix = format!("{}{round}", K::PILOT_PREFIX);
            let runs = pending
                .iter()
                .map(|(k, s)| k.run(self, s, &prefix))
                .collect::<Result<Vec<_>>>()?;
            let outcomes = self.run(&runs, &format!("{} {}", K::PILOT_LABEL, round + 1))?;

            // judge each pilot
            let mut next = Vec::new();
            last_runs.clear();
            for (((key, setting), outcome), run) in pending.iter().zip(outcomes).zip(runs) {
                self.counts.pilots += 1;
                match key.judge_pilot(self, &outcome, setting)? {
                    Pilot::Done(estimate) => estimates.push((*key, estimate)),
                    Pilot::Again(setting) => {
                        next.push((*key, setting));
                        last_runs.push((*key, run, outcome));
                    }
                }
            }
            pending = next;
        }

        // points out of tries
        let unresolved = if pending.is_empty() { Vec::new() } else { last_runs };
        Ok(Pilots { estimates, unresolved })
    }

    /// Runs each point once more where it missed the step or window rule, and fails the cell
    /// when a rerun misses too or a run breaks another rule. The failed run is written out as
    /// a deck of its own.
    pub(crate) fn judged_runs<K: Judged>(
        &mut self,
        jobs: Vec<(K, Setting)>,
        label: &str,
    ) -> Result<Vec<(K, Setting, K::Measured)>> {
        let mut accepted = Vec::new();
        let mut pending = jobs;

        // first runs, then reruns
        for (attempt, prefix) in K::PREFIXES.iter().enumerate() {
            if pending.is_empty() {
                break;
            }
            let runs = pending
                .iter()
                .map(|(k, s)| k.run(self, s, prefix))
                .collect::<Result<Vec<_>>>()?;
            let name = if attempt == 0 {
                label.to_string()
            } else {
                format!("{label} again")
            };
            let outcomes = self.run(&runs, &name)?;

            // judge each run
            let mut again = Vec::new();
            for (((key, setting), outcome), run) in pending.iter().zip(&outcomes).zip(&runs) {
                let verdict = key.judge(self, outcome, setting)?;
                match after_verdict(verdict, attempt, K::EVENT) {
                    Next::Accept(measured) => accepted.push((*key, *setting, measured)),
                    Next::Again(next, miss) => {
                        match miss {
                            Miss::CoarseStep => self.counts.coarse_step_reruns += 1,
                            Miss::ShortWindow => self.counts.short_window_reruns += 1,
                        }
                        again.push((*key, next));
                    }
                    Next::Fail(message) => {
                        return Err(self.failed_run(run, format!("{}: {message}", key.describe(self))));
                    }
                }
            }
            pending = again;
        }
        Ok(accepted)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_run_finishes_with_its_window_inside_and_its_end_at_the_stop() {
        let setting = Setting {
            step: 1e-12,
            stop: 2e-9,
        };

        // window against the stop
        assert!(finished(2e-9, 2e-9, &setting));
        assert!(!finished(2.001e-9, 2e-9, &setting));

        // ngspice prints six digits, so the end may sit just below the stop
        assert!(finished(1e-9, 1.99999e-9, &setting));
        assert!(!finished(1e-9, 1.9999e-9, &setting));
    }

    #[test]
    fn a_miss_runs_again_twice_and_a_third_fails_naming_the_rule() {
        let next = Setting {
            step: 1e-12,
            stop: 2e-9,
        };

        // first and second misses run again
        for attempt in [0, 1] {
            for miss in [Miss::CoarseStep, Miss::ShortWindow] {
                assert_eq!(
                    after_verdict(Verdict::<()>::Rerun(next, miss), attempt, "edge"),
                    Next::Again(next, miss)
                );
            }
        }

        // third miss fails
        let Next::Fail(coarse) = after_verdict(Verdict::<()>::Rerun(next, Miss::CoarseStep), 2, "edge") else {
            panic!("a third coarse step was not failed")
        };
        assert_eq!(
            coarse,
            "after 2 reruns its step is still too coarse for the measured edge"
        );
        let Next::Fail(short) = after_verdict(Verdict::<()>::Rerun(next, Miss::ShortWindow), 2, "event") else {
            panic!("a third short window was not failed")
        };
        assert_eq!(short, "after 2 reruns its window still ends after the stop time");
    }

    #[test]
    fn an_accepted_or_failed_run_is_decided_at_either_attempt() {
        for attempt in [0, 1, 2] {
            assert_eq!(after_verdict(Verdict::Accept(7), attempt, "edge"), Next::Accept(7));
            assert_eq!(
                after_verdict(Verdict::<u8>::Fail("broken".into()), attempt, "edge"),
                Next::Fail("broken".into())
            );
        }
    }
}
