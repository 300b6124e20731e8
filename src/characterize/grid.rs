use super::Characterizer;
use super::estimate::Estimate;
use super::printed::Measured;
use super::states::{Key, TablePlan};
use super::transient::Setting;
use crate::error::Result;
use serde::Serialize;
use std::collections::{BTreeSet, HashMap};

/// Table entry in ns and pJ
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Sample {
    pub delay: f64,
    pub transition: f64,
    pub energy: f64,
}

#[derive(Debug, Clone)]
pub(crate) struct Sampled {
    pub sample: Sample,
    pub measured: Measured,
}

impl Characterizer<'_> {
    /// Runs only points without a sample
    pub(crate) fn measure(&mut self, jobs: Vec<(Key, Setting)>, label: &str) -> Result<()> {
        let jobs: Vec<(Key, Setting)> = jobs
            .into_iter()
            .filter(|(k, _)| !self.samples.contains_key(k))
            .collect();
        for (key, _, measured) in self.judged_runs(jobs, label)? {
            let sample = self.sample_from(&key, &measured);
            self.samples.insert(key, Sampled { sample, measured });
        }
        Ok(())
    }

    /// Edge and window of each point
    pub(crate) fn pilots(&mut self, keys: &[Key]) -> Result<HashMap<Key, Estimate>> {
        Ok(self.pilot_rounds(keys)?.into_iter().collect())
    }

    pub(crate) fn grid(&mut self, tables: &[TablePlan]) -> Result<()> {
        // pilots at both slew ends
        let mut ends = Vec::new();
        for t in tables {
            let slews = [t.slews[0], *t.slews.last().expect("slews")];
            for &s in &t.states {
                for slew in slews {
                    for &l in &t.loads {
                        ends.push(t.key(s, slew, l));
                    }
                }
            }
        }

        // every grid point between them
        let pilots = self.pilots(&ends)?;
        let mut jobs = Vec::new();
        for t in tables {
            let slews = [t.slews[0], *t.slews.last().expect("slews")];
            for &s in &t.states {
                for &slew in &t.slews {
                    for &l in &t.loads {
                        let key = t.key(s, slew, l);
                        let estimate = self
                            .estimate_inside(&slews, &t.loads, &key, |k| pilots.get(k).copied())
                            .expect("pilots at both ends of every load");
                        jobs.push((key, estimate.setting()));
                    }
                }
            }
        }
        self.measure(jobs, "grid")
    }

    pub(crate) fn measure_inside(&mut self, tables: &[TablePlan], keys: BTreeSet<Key>, label: &str) -> Result<()> {
        let mut jobs = Vec::new();
        for key in keys {
            if self.samples.contains_key(&key) {
                continue;
            }

            // table of the point
            let table = tables
                .iter()
                .find(|t| t.pin == key.pin && t.states.contains(&key.state) && t.input_edge() == key.input_edge)
                .expect("every point belongs to a table");

            // slews and loads measured throughout
            let measured = |s: f64, l: f64| self.samples.contains_key(&key.at(s, l));
            let slews: Vec<f64> = table
                .slews
                .iter()
                .copied()
                .filter(|&s| table.loads.iter().all(|&l| measured(s, l)))
                .collect();
            let loads: Vec<f64> = table
                .loads
                .iter()
                .copied()
                .filter(|&l| slews.iter().all(|&s| measured(s, l)))
                .collect();

            // estimate from the measured cell
            let estimate = self
                .estimate_inside(&slews, &loads, &key, |k| self.samples.get(k).map(Sampled::estimate))
                .ok_or_else(|| {
                    self.failure(format!(
                        "{}: no measured grid cell around it to estimate its edge",
                        self.describe(&key)
                    ))
                })?;
            jobs.push((key, estimate.setting()));
        }
        self.measure(jobs, label)
    }
}
