use super::Characterizer;
use super::printed::Printed;
use super::rounds::{Judged, finished};
use super::states::Key;
use super::transient::Setting;
use crate::error::Result;
use crate::model::Edge;

/// One arc's output edge and its delay, which is None where the output does not switch
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcDelay {
    pub output_edge: Edge,
    pub delay: Option<Delay>,
}

/// A delay in ns, with its move between the coarsest accepted step and half of it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delay {
    pub delay_ns: f64,
    pub resolution_ns: f64,
}

impl Characterizer<'_> {
    /// The delay of one arc at one slew and load, under the step and window rules of the
    /// tables. It is None where the output has not crossed its last slew threshold by the
    /// stop of the last pilot. The pin must have one side state that switches the output.
    pub fn arc_delay(&mut self, pin: &str, input_edge: Edge, slew_ns: f64, load_pf: f64) -> Result<ArcDelay> {
        // the arc's key
        let index = self
            .pins
            .iter()
            .position(|p| p.pin == pin)
            .ok_or_else(|| self.failure(format!("{pin} is no input of the cell")))?;
        let states = self.pins[index].states.len();
        if states != 1 {
            return Err(self.failure(format!(
                "{pin} has {states} side states that switch an output, where an arc delay takes one"
            )));
        }
        let output_edge = self.pins[index].states[0].2.across(input_edge);
        let key = Key {
            pin: index,
            state: 0,
            input_edge,
            slew: slew_ns.to_bits(),
            load: load_pf.to_bits(),
        };

        // pilots, which tell an output that never crosses
        let pilots = self.pilot_attempts(&[key])?;
        if let Some((key, run, outcome)) = pilots.unresolved.into_iter().next() {
            return match self.printed(&key, &outcome)? {
                Printed::Still { .. } => Ok(ArcDelay {
                    output_edge,
                    delay: None,
                }),
                Printed::Switched(_) | Printed::Busy { .. } => Err(self.failed_run(
                    &run,
                    format!("{}: the pilots did not resolve its edge", self.describe(&key)),
                )),
            };
        }
        let [(_, estimate)] = pilots.estimates[..] else {
            return Err(self.failure(format!("{}: no pilot estimate", self.describe(&key))));
        };

        // accepted run
        let jobs = vec![(key, estimate.setting())];
        let Some((_, _, measured)) = self.judged_runs(jobs, "arc")?.into_iter().next() else {
            return Err(self.failure(format!("{}: no accepted run", self.describe(&key))));
        };

        // Delay of the coarsest accepted step and of half that step. We read the delay alone,
        // since energy would need the cell's leakage, which an arc study does not run.
        let coarse = key.coarsest(self, &measured);
        let half = Setting {
            step: 0.5 * coarse.step,
            ..coarse
        };
        let runs = [
            key.run(self, &coarse, Key::STEP_PREFIXES[0])?,
            key.run(self, &half, Key::STEP_PREFIXES[1])?,
        ];
        let outcomes = self.run(&runs, "arc step")?;
        let mut delays = Vec::new();
        for ((outcome, run), setting) in outcomes.iter().zip(&runs).zip([coarse, half]) {
            match self.printed(&key, outcome)? {
                Printed::Switched(m) if finished(m.window, m.end_time, &setting) => delays.push(m.delay * 1e9),
                _ => {
                    return Err(self.failed_run(
                        run,
                        format!(
                            "{}: a step pair run did not finish within its stop of {:e} s",
                            self.describe(&key),
                            setting.stop
                        ),
                    ));
                }
            }
        }
        Ok(ArcDelay {
            output_edge,
            delay: Some(Delay {
                delay_ns: measured.delay * 1e9,
                resolution_ns: (delays[0] - delays[1]).abs(),
            }),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{Config, kit_point};
    use crate::spice::Simulator;
    use std::path::Path;

    /// inv_1 at 0.6 V and -40 C. Its output falls in about 130 ns, while its rise takes
    /// longer than the last pilot's stop of 1.28 us, which is read as no switching.
    #[test]
    fn an_edge_that_does_not_cross_by_the_last_pilot_gives_no_delay() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(&root.join("config")).unwrap();
        let point = kit_point("tt", 0.6, -40.0).unwrap();
        let cell = config.cell("inv_1").unwrap();
        let kit = crate::kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name)).unwrap();
        let folder = root.join("target/tmp/not_switching");
        let _ = std::fs::remove_dir_all(&folder);
        let simulator = Simulator::new(&folder.join("run"), &folder.join("cache"), &config.kit.models, 2).unwrap();
        let job = super::super::Job::new(
            &config,
            &kit,
            &point,
            cell,
            &root.join("tests/cases"),
            &root.join("decks"),
            folder.join("decks"),
        );
        let mut characterizer = Characterizer::new(&job, &simulator).unwrap();

        // output rise
        let rise = characterizer.arc_delay("A", Edge::Fall, 0.06, 0.01).unwrap();
        assert_eq!(rise.output_edge, Edge::Rise);
        assert_eq!(rise.delay, None);

        // output fall
        let fall = characterizer.arc_delay("A", Edge::Rise, 0.06, 0.01).unwrap();
        assert_eq!(fall.output_edge, Edge::Fall);
        let delay = fall.delay.unwrap();
        assert!(delay.delay_ns > 50.0 && delay.delay_ns < 500.0, "{delay:?}");
        assert!(delay.resolution_ns < 0.01 * delay.delay_ns, "{delay:?}");

        // a pin that is not an input
        assert!(characterizer.arc_delay("Y", Edge::Rise, 0.06, 0.01).is_err());
        simulator.finish().unwrap();
    }
}
