use super::judge::{MINIMUM_WINDOW_S, QUIET_FRACTION, WINDOW_EDGES};
use super::printed::{BUSY_VALUES, EDGE_VALUES, STILL_VALUES, SWITCHED_VALUES};
use super::ramp::{START_S, ramp, ramp_points};
use super::states::Key;
use super::transient::{MAX_TIME_POINTS, Setting, transient_fields};
use super::{Characterizer, constant};
use crate::error::Result;
use crate::model::Edge;
use crate::spice::Run;
use crate::spice::deck::number;
use std::collections::BTreeMap;

impl Characterizer<'_> {
    /// The table's output first
    pub(crate) fn switching(&self, key: &Key) -> Vec<(String, Edge)> {
        let (_, output, sense) = self.state_of(key);
        let mut outputs = vec![(output.clone(), sense.across(key.input_edge))];
        for (other, sense) in &self.pins[key.pin].others[key.state] {
            outputs.push((other.clone(), sense.across(key.input_edge)));
        }
        outputs
    }

    /// In farads, the table's load on the table's output and the fixed load on every other
    /// output.
    pub(crate) fn load_of(&self, key: &Key, output: &str) -> f64 {
        if output == self.state_of(key).1 {
            key.load() * 1e-12
        } else {
            self.fixed_loads[output]
        }
    }

    pub(crate) fn ramp_end(&self, key: &Key) -> f64 {
        START_S + ramp(&self.job.kit.header, key.input_edge, key.slew())
    }

    pub(crate) fn tag(&self, prefix: &str, key: &Key) -> String {
        format!(
            "{prefix}p{}s{}{}_{:x}_{:x}",
            key.pin,
            key.state,
            key.input_edge.name(),
            key.slew,
            key.load
        )
    }

    pub(crate) fn timing_run(&self, key: &Key, setting: &Setting, tag: &str) -> Result<Run> {
        let job = self.job;
        let header = &job.kit.header;
        let vdd = job.point.vdd;

        // time point limit
        if setting.points() > MAX_TIME_POINTS {
            return Err(self.failure(format!(
                "{}: a stop of {:e} s at a step of {:e} s needs more than {MAX_TIME_POINTS} time points",
                self.describe(key),
                setting.stop,
                setting.step
            )));
        }

        // side levels, ramp and loads
        let plan = &self.pins[key.pin];
        let (side, output, _) = self.state_of(key);
        let switching = self.switching(key);
        let (from, to) = match key.input_edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        let levels: Vec<String> = side.iter().map(|(p, v)| constant(p, *v, vdd)).collect();
        let loads: Vec<String> = job
            .cell
            .outputs
            .iter()
            .map(|o| format!("alter cload_{} {}", o.name, number(self.load_of(key, &o.name))))
            .collect();

        // each output that switches
        let mut crossings = Vec::new();
        let mut edges = Vec::new();
        let mut edge_values = Vec::new();
        let mut settled_values = Vec::new();
        for (name, edge) in &switching {
            let (first, last) = header.slew_levels(*edge);
            let vector = name.to_lowercase();

            // crossing check
            let mut fields = BTreeMap::new();
            fields.insert("name", vector.clone());
            fields.insert("output", name.clone());
            fields.insert("last_level", number(vdd * last / 100.0));
            fields.insert(
                "short_of",
                match edge {
                    Edge::Rise => "le",
                    Edge::Fall => "ge",
                }
                .to_string(),
            );
            crossings.push(self.templates.timing_crossing.fill(&fields)?);

            // edge measures
            fields.remove("short_of");
            fields.insert("first_level", number(vdd * first / 100.0));
            fields.insert("output_edge", edge.name().to_string());
            fields.insert("window_edges", number(WINDOW_EDGES));
            fields.insert("slew_span", number(header.slew_span(*edge)));
            edges.push(self.templates.timing_edge.fill(&fields)?);
            edge_values.push(format!("$&transition_{vector} $&last_{vector} $&settled_{vector}"));
            settled_values.push(format!("$&settled_{vector}"));
        }

        // run fields
        let output_edge = switching[0].1;
        let ramp = ramp(header, key.input_edge, key.slew());
        let mut fields = BTreeMap::new();
        fields.insert("tag", tag.to_string());
        fields.insert("levels", levels.join("\n"));
        fields.insert("pin", plan.pin.clone());
        fields.insert("ramp_points", ramp_points(from, to, ramp));
        fields.insert("loads", loads.join("\n"));
        transient_fields(&mut fields, setting);
        fields.insert("crossings", crossings.join(""));
        fields.insert("output", output.clone());
        fields.insert(
            "input_mid",
            number(vdd * header.input_threshold(key.input_edge) / 100.0),
        );
        fields.insert("input_edge", key.input_edge.name().to_string());
        fields.insert("output_mid", number(vdd * header.output_threshold(output_edge) / 100.0));
        fields.insert("output_edge", output_edge.name().to_string());
        fields.insert("ramp_end", number(START_S + ramp));
        fields.insert("edges", edges.join(""));
        fields.insert("minimum_window", number(MINIMUM_WINDOW_S));
        fields.insert("quiet_fraction", number(QUIET_FRACTION));
        fields.insert("edge_values", edge_values.join(" "));
        fields.insert("settled_values", settled_values.join(" "));
        Ok(Run {
            tag: tag.to_string(),
            text: self.templates.timing.fill(&fields)?,
            outcomes: vec![
                (tag.to_string(), SWITCHED_VALUES + EDGE_VALUES * switching.len()),
                (format!("{tag}.still"), STILL_VALUES + switching.len()),
                (format!("{tag}.busy"), BUSY_VALUES),
            ],
            cost: setting.points(),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::printed::{Printed, rail_to_rail};
    use crate::model::Header;

    /// inv_1 at tt_025C_1v80 under a header whose thresholds differ by edge. Its arc is
    /// negative unate, so each run's input and output edges differ. No run is simulated.
    #[test]
    fn each_edge_of_a_timing_run_takes_its_own_thresholds() {
        super::super::tests::with_header(
            Header::unequal_thresholds(),
            "inv_1",
            "unequal_thresholds",
            |characterizer, kit| {
                // Each case gives the input edge with its delay level and ramp end, then the output
                // edge with its delay level, first and last slew levels and span, at 1.8 V and a
                // 100 ps slew.
                let cases = [
                    (
                        Edge::Rise,
                        "7.200000e-1",
                        "1.350000e-10",
                        "fall",
                        "1.080000e0",
                        "1.260000e0",
                        "5.400000e-1",
                        0.4,
                    ),
                    (
                        Edge::Fall,
                        "1.080000e0",
                        "2.600000e-10",
                        "rise",
                        "7.200000e-1",
                        "1.800000e-1",
                        "1.620000e0",
                        0.8,
                    ),
                ];
                for (input_edge, input_mid, ramp_end, output_edge, output_mid, first, last, span) in cases {
                    let key = Key {
                        pin: 0,
                        state: 0,
                        input_edge,
                        slew: 0.1f64.to_bits(),
                        load: 0.005f64.to_bits(),
                    };
                    assert_eq!(
                        characterizer.ramp_end(&key),
                        START_S + ramp(&kit.header, input_edge, 0.1)
                    );

                    // levels in the deck text
                    let setting = Setting {
                        step: 1e-12,
                        stop: 2e-9,
                    };
                    let text = characterizer.timing_run(&key, &setting, "t").unwrap().text;
                    let input = input_edge.name();
                    let lines = [
                        format!(
                            "meas tran delay trig v(A) val={input_mid} {input}=1 targ v(Y) val={output_mid} {output_edge}=1"
                        ),
                        format!("let window = {ramp_end}\n"),
                        format!("meas tran first_y when v(Y)={first} {output_edge}=1"),
                        format!("meas tran last_y when v(Y)={last} {output_edge}=1"),
                        format!("let reach_y = last_y + 3.000000e0 * transition_y / {}", number(span)),
                    ];
                    for line in lines {
                        assert!(text.contains(&line), "{input} input: no `{line}` in\n{text}");
                    }
                    let short_of = if output_edge == "fall" { "ge" } else { "le" };
                    let crossing = format!("if settled_y {short_of} {last}");
                    assert!(text.contains(&crossing), "{input} input: no `{crossing}` in\n{text}");

                    // the ramp's last corner
                    let alter = text.lines().find(|l| l.starts_with("alter @vin_A[pwl]")).unwrap();
                    let corners: Vec<&str> = alter.trim_end_matches(" ]").split_whitespace().collect();
                    assert_eq!(corners[corners.len() - 2], ramp_end, "{alter}");

                    // printed edge with its own span
                    let mut values = vec![1e-10, 6e-10, 5e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 2e-9, 500.0];
                    values.extend([8e-11, 3e-10, 0.0]);
                    let Printed::Switched(m) = characterizer.printed(&key, &(0, values)).unwrap() else {
                        panic!("not a switching run")
                    };
                    assert_eq!(m.table_edge().span, span);
                    assert!((rail_to_rail(m.table_edge()) - 8e-11 / span).abs() < 1e-21);
                }
            },
        );
    }
}
