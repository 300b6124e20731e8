use super::Characterizer;
use super::grid::Sample;
use super::printed::{Measured, StillMeasured};
use super::rounds::Judged;
use super::states::Key;
use super::still::StillKey;
use super::transient::Setting;
use crate::error::Result;
use std::collections::BTreeSet;

// Change limits at half step
pub const DELAY_LIMIT_NS: f64 = 0.0005;
pub const DELAY_LIMIT_SHARE: f64 = 0.001;
pub const ENERGY_LIMIT_PJ: f64 = 0.0002;
pub const ENERGY_LIMIT_SHARE: f64 = 0.01;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Quantity {
    Delay,
    Transition,
    Energy,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Transition => "transition",
            Quantity::Energy => "internal energy",
        }
    }

    /// Largest change allowed at the half-step value, in ns or pJ.
    pub fn limit(self, value: f64) -> f64 {
        match self {
            Quantity::Delay | Quantity::Transition => (DELAY_LIMIT_SHARE * value.abs()).max(DELAY_LIMIT_NS),
            Quantity::Energy => (ENERGY_LIMIT_SHARE * value.abs()).max(ENERGY_LIMIT_PJ),
        }
    }

    fn of(self, sample: &Sample) -> f64 {
        match self {
            Quantity::Delay => sample.delay,
            Quantity::Transition => sample.transition,
            Quantity::Energy => sample.energy,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub name: String,
    pub coarse: Sample,
    pub half: Sample,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub quantity: Quantity,
    pub name: String,
    pub coarse: f64,
    pub half: f64,
    pub share_of_limit: f64,
}

impl Worst {
    /// A share that is not a finite number never passes.
    pub fn passes(&self) -> bool {
        self.share_of_limit <= 1.0
    }
}

/// The pair whose change uses the largest share of its limit, the first on a tie. The first
/// pair whose share is not a finite number stays the worst whatever follows, since no
/// comparison can rank it, and it fails.
pub fn worst(pairs: &[Pair], quantity: Quantity) -> Option<Worst> {
    let mut best: Option<Worst> = None;
    for pair in pairs {
        // share of the limit
        let (coarse, half) = (quantity.of(&pair.coarse), quantity.of(&pair.half));
        let share = (coarse - half).abs() / quantity.limit(half);
        let share = if share.is_finite() { share } else { f64::NAN };

        // larger share or first NaN
        let replaces = match &best {
            None => true,
            Some(b) if b.share_of_limit.is_nan() => false,
            Some(b) => share.is_nan() || share > b.share_of_limit,
        };
        if replaces {
            best = Some(Worst {
                quantity,
                name: pair.name.clone(),
                coarse,
                half,
                share_of_limit: share,
            });
        }
    }
    best
}

impl Characterizer<'_> {
    /// Every side state of every arc at the four corners of the kit's grid, each run at
    /// the coarsest step that a table run accepts and at half of it, with one stop.
    pub fn step_pairs(&mut self) -> Result<Vec<Pair>> {
        // leakage for the energy split
        self.leakage_unchecked()?;

        // corners of every table
        let tables = self.tables()?;
        let mut corners = BTreeSet::new();
        for t in &tables {
            let slews = [t.slews[0], *t.slews.last().expect("slews")];
            let loads = [t.loads[0], *t.loads.last().expect("loads")];
            for &state in &t.states {
                for s in slews {
                    for l in loads {
                        corners.insert(t.key(state, s, l));
                    }
                }
            }
        }

        // measure the corners
        let keys: Vec<Key> = corners.into_iter().collect();
        let pilots = self.pilots(&keys)?;
        let jobs = keys.iter().map(|k| (*k, pilots[k].setting())).collect();
        self.measure(jobs, "corners")?;

        // coarse and half runs
        let measured: Vec<(Key, Measured)> = keys.iter().map(|k| (*k, self.samples[k].measured.clone())).collect();
        let mut pairs = self.halved(&measured, "step check")?;
        pairs.extend(self.still_pairs()?);
        Ok(pairs)
    }

    /// Edges that switch no output, at both ends of the slew index, for energy alone.
    fn still_pairs(&mut self) -> Result<Vec<Pair>> {
        let first = &self.job.cell.outputs[0].name;
        let slews = self.kit_grid(first)?.0.clone();
        let ends = [slews[0], *slews.last().expect("slews")];
        let keys = self.still_keys(&ends);
        let jobs = self.pilot_rounds(&keys)?;
        let measured: Vec<(StillKey, StillMeasured)> = self
            .judged_runs(jobs, "still corners")?
            .into_iter()
            .map(|(key, _, m)| (key, m))
            .collect();
        self.halved(&measured, "still step check")
    }

    fn halved<K: Judged>(&mut self, measured: &[(K, K::Measured)], label: &str) -> Result<Vec<Pair>> {
        // coarse and half settings
        let mut settings = Vec::new();
        for (key, m) in measured {
            let coarse = key.coarsest(self, m);
            let half = Setting {
                step: 0.5 * coarse.step,
                ..coarse
            };
            settings.push((*key, coarse, K::STEP_PREFIXES[0]));
            settings.push((*key, half, K::STEP_PREFIXES[1]));
        }

        // run every setting
        let runs = settings
            .iter()
            .map(|(key, setting, prefix)| key.run(self, setting, prefix))
            .collect::<Result<Vec<_>>>()?;
        let outcomes = self.run(&runs, label)?;

        // figures of every run
        let mut samples = Vec::new();
        for (((key, setting, _), outcome), run) in settings.iter().zip(&outcomes).zip(&runs) {
            let Some(sample) = key.figures(self, outcome, setting)? else {
                return Err(self.failed_run(
                    run,
                    format!(
                        "{}: a step check run did not finish within its stop of {:e} s",
                        key.describe(self),
                        setting.stop
                    ),
                ));
            };
            samples.push(sample);
        }

        // one pair per point
        Ok(measured
            .iter()
            .zip(samples.chunks(2))
            .map(|((key, _), pair)| Pair {
                name: key.describe(self),
                coarse: pair[0],
                half: pair[1],
            })
            .collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(delay: f64, transition: f64, energy: f64) -> Sample {
        Sample {
            delay,
            transition,
            energy,
        }
    }

    fn pair(name: &str, coarse: Sample, half: Sample) -> Pair {
        Pair {
            name: name.into(),
            coarse,
            half,
        }
    }

    #[test]
    fn time_limit_is_half_a_picosecond_or_a_thousandth() {
        // 0.5 ps floor below 0.5 ns
        assert_eq!(Quantity::Delay.limit(0.2), DELAY_LIMIT_NS);
        // 10.4 ps limit at 10.444 ns
        assert!((Quantity::Transition.limit(10.444) - 0.010444).abs() < 1e-12);

        // just inside and past each limit
        let at = |coarse: f64, half: f64| {
            worst(
                &[pair("p", sample(coarse, 1.0, 1.0), sample(half, 1.0, 1.0))],
                Quantity::Delay,
            )
            .unwrap()
            .passes()
        };
        assert!(at(0.2004, 0.2));
        assert!(!at(0.2006, 0.2));
        assert!(at(10.0099, 10.0));
        assert!(!at(10.0101, 10.0));
    }

    #[test]
    fn energy_limit_is_one_percent_or_a_fifth_of_a_femtojoule() {
        let at = |coarse: f64, half: f64| {
            worst(
                &[pair("p", sample(1.0, 1.0, coarse), sample(1.0, 1.0, half))],
                Quantity::Energy,
            )
            .unwrap()
            .passes()
        };
        // 0.5 fJ limit at 0.05 pJ
        assert!(at(0.05049, 0.05));
        assert!(!at(0.05051, 0.05));
        // 0.2 fJ floor below 20 fJ
        assert!(at(0.00519, 0.005));
        assert!(!at(0.00521, 0.005));
        assert!(!at(0.00479, 0.005));
    }

    #[test]
    fn worst_picks_the_largest_share_in_either_order() {
        let small = pair("small", sample(0.2001, 1.0, 1.0), sample(0.2, 1.0, 1.0));
        let large = pair("large", sample(0.2003, 1.0, 1.0), sample(0.2, 1.0, 1.0));
        let first = worst(&[small.clone(), large.clone()], Quantity::Delay).unwrap();
        let second = worst(&[large, small], Quantity::Delay).unwrap();
        assert_eq!(first.name, "large");
        assert_eq!(second.name, "large");
        assert!((first.share_of_limit - 0.6).abs() < 1e-6);
        assert_eq!(worst(&[], Quantity::Energy), None);
    }

    #[test]
    fn a_figure_that_is_not_a_number_fails_naming_its_pair_in_either_order() {
        let finite = pair("finite", sample(0.2002, 1.0, 1.0), sample(0.2, 1.0, 1.0));
        for broken in [
            pair("nan", sample(f64::NAN, 1.0, 1.0), sample(0.2, 1.0, 1.0)),
            pair("nan", sample(0.2, 1.0, 1.0), sample(f64::NAN, 1.0, 1.0)),
            pair("infinite", sample(f64::INFINITY, 1.0, 1.0), sample(0.2, 1.0, 1.0)),
            pair("infinite", sample(0.2, 1.0, 1.0), sample(f64::INFINITY, 1.0, 1.0)),
        ] {
            for pairs in [
                vec![finite.clone(), broken.clone()],
                vec![broken.clone(), finite.clone()],
            ] {
                let w = worst(&pairs, Quantity::Delay).unwrap();
                assert_eq!(w.name, broken.name);
                assert!(!w.passes(), "{w:?}");
            }
        }

        // first of two NaN shares
        let first = pair("first", sample(f64::NAN, 1.0, 1.0), sample(0.2, 1.0, 1.0));
        let second = pair("second", sample(f64::NAN, 1.0, 1.0), sample(0.2, 1.0, 1.0));
        assert_eq!(worst(&[first, second, finite], Quantity::Delay).unwrap().name, "first");
    }

    #[test]
    fn a_change_is_judged_against_the_half_step_value() {
        // 1% of the half-step value
        let p = pair("p", sample(1.0, 1.0, 0.04039), sample(1.0, 1.0, 0.04));
        assert!(worst(&[p], Quantity::Energy).unwrap().passes());
        let q = pair("q", sample(1.0, 1.0, 0.04), sample(1.0, 1.0, 0.0396));
        assert!(!worst(&[q], Quantity::Energy).unwrap().passes());
    }
}
