use super::{StageTiming, Timed};

/// The stage of a path whose retimed delay lies furthest from ngspice, the first of equals
pub fn worst_stage(path: &Timed) -> Option<&StageTiming> {
    path.stages
        .iter()
        .fold(None, |worst: Option<&StageTiming>, stage| match worst {
            Some(w) if w.error().abs() >= stage.error().abs() => Some(w),
            _ => Some(stage),
        })
}

/// A stage error is a share of the retimed stage delay, so every stage needs a positive
/// one. OpenSTA can give a stage a negative delay after a slow input transition, and its
/// share would then read with the wrong sign.
pub fn defined_errors(stages: &[StageTiming]) -> Result<(), String> {
    match stages
        .iter()
        .find(|s| !(s.retimed_ns > 0.0 && s.ngspice_ns.is_finite()))
    {
        Some(s) => Err(format!(
            "stage {} has a retimed delay of {} ns and {} ns in ngspice, which give no stage error",
            s.instance, s.retimed_ns, s.ngspice_ns
        )),
        None => Ok(()),
    }
}

/// Stage errors over every stage of every kept path at one point
#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub stages: usize,
    pub median_absolute: f64,
    /// the stage furthest from ngspice, with its path
    pub worst: (f64, String),
}

/// The median of the absolute values, the mean of the middle two for an even count
pub fn median_absolute(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().map(|v| v.abs()).collect();
    if sorted.iter().any(|v| !v.is_finite()) {
        return None;
    }
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => None,
        n if n % 2 == 1 => Some(sorted[middle]),
        _ => Some(0.5 * (sorted[middle - 1] + sorted[middle])),
    }
}

/// The spread of the stage errors of `paths`, none where they hold no stage
pub fn spread(paths: &[&Timed]) -> Option<Spread> {
    let errors: Vec<f64> = paths
        .iter()
        .flat_map(|p| p.stages.iter().map(StageTiming::error))
        .collect();
    let median_absolute = median_absolute(&errors)?;
    let mut worst: Option<(f64, String)> = None;
    for path in paths {
        if let Some(stage) = worst_stage(path) {
            let error = stage.error();
            if worst.as_ref().is_none_or(|(w, _)| error.abs() > w.abs()) {
                worst = Some((error, format!("{} path {}, {}", path.design, path.rank, stage.instance)));
            }
        }
    }
    Some(Spread {
        stages: errors.len(),
        median_absolute,
        worst: worst?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::paths::{test_path as path, test_stage as stage};

    #[test]
    fn a_stage_error_is_a_share_of_the_retimed_delay() {
        // the comparator's first inv_1 stage at tt_n40C_1v80
        let first = stage("_44_", 0.0554, 0.0489);
        assert!((first.error() - 0.0065 / 0.0554).abs() < 1e-12);
        assert!(stage("_1_", 0.1, 0.12).error() < 0.0);
    }

    #[test]
    fn the_worst_stage_is_the_furthest_from_ngspice_in_either_order() {
        let pessimistic = stage("_1_", 0.1, 0.09);
        let optimistic = stage("_2_", 0.1, 0.115);
        let worst = |stages: Vec<StageTiming>| worst_stage(&path(1, stages)).map(|s| s.instance.clone());
        assert_eq!(worst(vec![pessimistic.clone(), optimistic.clone()]).unwrap(), "_2_");
        assert_eq!(worst(vec![optimistic.clone(), pessimistic.clone()]).unwrap(), "_2_");

        // the first of equals, and none of none
        let mirror = stage("_3_", 0.1, 0.085);
        assert_eq!(worst(vec![optimistic.clone(), mirror.clone()]).unwrap(), "_2_");
        assert_eq!(worst(vec![mirror, optimistic]).unwrap(), "_3_");
        assert!(worst(Vec::new()).is_none());
    }

    #[test]
    fn the_median_takes_the_middle_of_the_absolute_values() {
        assert_eq!(median_absolute(&[0.03, -0.01, 0.02]), Some(0.02));
        assert_eq!(median_absolute(&[-0.04, 0.01, 0.02, -0.03]), Some(0.025));
        assert_eq!(median_absolute(&[-0.05]), Some(0.05));
        assert_eq!(median_absolute(&[]), None);
        assert_eq!(median_absolute(&[0.01, f64::NAN]), None);
    }

    #[test]
    fn the_spread_of_a_point_covers_every_stage_of_every_path() {
        let first = path(1, vec![stage("_1_", 0.1, 0.098), stage("_2_", 0.2, 0.17)]);
        let second = path(2, vec![stage("_3_", 0.1, 0.12), stage("_4_", 0.3, 0.297)]);
        for order in [[&first, &second], [&second, &first]] {
            let found = spread(&order).unwrap();
            assert_eq!(found.stages, 4);
            assert!((found.median_absolute - 0.5 * (0.02 + 0.15)).abs() < 1e-12, "{found:?}");
            assert!((found.worst.0 + 0.2).abs() < 1e-12, "{found:?}");
            assert_eq!(found.worst.1, "comparator path 2, _3_");
        }
        assert!(spread(&[&path(1, Vec::new())]).is_none());
        assert!(spread(&[]).is_none());
    }

    #[test]
    fn a_stage_without_a_positive_retimed_delay_fails() {
        assert!(defined_errors(&[stage("_1_", 1e-6, 0.01), stage("_2_", 0.1, -0.002)]).is_ok());
        for (retimed, ngspice) in [(0.0, 0.01), (-0.0741, -0.0871), (f64::NAN, 0.01), (0.1, f64::NAN)] {
            let message = defined_errors(&[stage("_1_", 0.1, 0.1), stage("_2_", retimed, ngspice)]).unwrap_err();
            assert!(message.contains("stage _2_"), "{message}");
        }
    }
}
