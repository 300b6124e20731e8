use super::judge::{MINIMUM_WINDOW_S, QUIET_FRACTION};
use super::printed::{BUSY_VALUES, OUTPUT_VALUES, QUIET_VALUES};
use super::ramp::{START_S, ramp, ramp_points};
use super::still::{STILL_LOAD_F, StillKey};
use super::transient::{MAX_TIME_POINTS, Setting, transient_fields};
use super::{Characterizer, constant};
use crate::error::{Error, Result};
use crate::function;
use crate::model::Edge;
use crate::spice::Run;
use crate::spice::deck::number;
use std::collections::BTreeMap;

impl Characterizer<'_> {
    pub(crate) fn still_ramp_end(&self, key: &StillKey) -> f64 {
        START_S + ramp(&self.job.kit.header, key.input_edge, key.slew())
    }

    /// In volts, with the pin low.
    pub(crate) fn still_levels(&self, key: &StillKey) -> Result<Vec<f64>> {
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

    pub(crate) fn still_run(&self, key: &StillKey, setting: &Setting, tag: &str) -> Result<Run> {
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

    pub(crate) fn still_tag(&self, prefix: &str, key: &StillKey) -> String {
        format!(
            "{prefix}p{}s{}{}_{:x}",
            key.pin,
            key.state,
            key.input_edge.name(),
            key.slew
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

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
}
