use super::rounds::{Judged, Pilot, Verdict, finished};
use super::states::{Key, TablePlan};
use super::{Characterizer, constant};
use crate::error::Result;
use crate::model::{Edge, Header};
use crate::spice::Run;
use crate::spice::deck::number;
use crate::spice::pool::Outcome;
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet, HashMap};

// Input ramp, cut into segments whose corners are breakpoints for ngspice
pub const START_S: f64 = 10e-12;
pub const RAMP_SEGMENTS: usize = 16;

// Step and window, from the output edge
pub const STEP_FRACTION: f64 = 0.015;
pub const STEP_MARGIN: f64 = 1.1;
pub const WINDOW_EDGES: f64 = 3.0;
pub const MINIMUM_WINDOW_S: f64 = 0.25e-9;
pub const STOP_MARGIN: f64 = 1.2;
pub const SETTLED_FRACTION: f64 = 0.02;
pub const TRANSIENT_GMIN: f64 = 1e-12;
pub const INTEGRATION: &str = "gear";

// ngspice's truncation error control, tighter than its defaults (reltol 1e-3, trtol 7).
// At the defaults, a two-stage cell's fast inner edge under a slow output edge left a
// 1.4 ns delay scattered by 2 ps and a 15 fJ energy by 1 fJ between a step and its half.
pub const TRANSIENT_RELTOL: f64 = 1e-4;
pub const TRANSIENT_TRTOL: f64 = 1.0;
pub const MAX_TIME_POINTS: f64 = 400_000.0;

// Pilot runs at the smallest slew
pub const PILOT_SPAN_S: f64 = 20e-9;
pub const PILOT_POINTS: f64 = 200.0;
pub const PILOT_FRACTION: f64 = 0.25;
pub const PILOT_ROUNDS: usize = 4;
pub const STILL_STRETCH: f64 = 4.0;

// Estimates between measured points
pub const ESTIMATE_SHARE: f64 = 0.95;

// Energy tail beyond the window
pub const TAIL_FACTOR: f64 = 10.0;

// ngspice's echo keeps six digits, so a printed time may sit this share below the stop
pub const PRINTED_PRECISION: f64 = 1e-5;

// Values that a switching run prints before its outputs, and for each output
const SWITCHED_VALUES: usize = 9;
const EDGE_VALUES: usize = 3;
const STILL_VALUES: usize = 2;

/// One table entry in Liberty units: ns and pJ.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Sample {
    pub delay: f64,
    pub transition: f64,
    pub energy: f64,
}

/// The edge of one output in a switching run, in seconds and volts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct OutputEdge {
    /// time between the two slew thresholds, printed whole so that it keeps its digits
    pub transition: f64,
    /// time of the last slew threshold crossing
    pub last: f64,
    /// voltage at the stop time
    pub settled: f64,
    /// share of the swing between the slew thresholds of this edge
    pub span: f64,
}

/// What a switching run printed, in seconds, volts and coulombs. The first output is the
/// table's, and the others are every other output that the edge switches.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Measured {
    pub delay: f64,
    pub window: f64,
    pub charge_vpwr: f64,
    pub charge_vpb: f64,
    pub charge_input: f64,
    pub total_vpwr: f64,
    pub total_vpb: f64,
    pub end_time: f64,
    pub points: f64,
    pub outputs: Vec<OutputEdge>,
}

impl Measured {
    /// The values of a switching run, with the slew span of each output edge that it
    /// printed, in the order of the printed edges.
    pub fn from_values(v: &[f64], spans: &[f64]) -> std::result::Result<Measured, String> {
        if v.len() != SWITCHED_VALUES + EDGE_VALUES * spans.len() {
            return Err(format!(
                "the run printed {} values where {} output edges give {}",
                v.len(),
                spans.len(),
                SWITCHED_VALUES + EDGE_VALUES * spans.len()
            ));
        }
        Ok(Measured {
            delay: v[0],
            window: v[1],
            charge_vpwr: v[2],
            charge_vpb: v[3],
            charge_input: v[4],
            total_vpwr: v[5],
            total_vpb: v[6],
            end_time: v[7],
            points: v[8],
            outputs: v[SWITCHED_VALUES..]
                .chunks(EDGE_VALUES)
                .zip(spans)
                .map(|(e, &span)| OutputEdge {
                    transition: e[0],
                    last: e[1],
                    settled: e[2],
                    span,
                })
                .collect(),
        })
    }

    /// The table output's edge.
    pub fn table_edge(&self) -> &OutputEdge {
        &self.outputs[0]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Printed {
    Switched(Measured),
    /// an output had not passed its last slew threshold by the stop time; the run also
    /// prints each output's voltage, which only the deck's reader needs
    Still {
        end_time: f64,
        points: f64,
    },
}

/// Maximum time step and stop time of one transient, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Setting {
    pub step: f64,
    pub stop: f64,
}

impl Setting {
    pub fn points(&self) -> f64 {
        self.stop / self.step
    }
}

/// Expected output edge (rail to rail) and window end of a run, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct Estimate {
    pub edge: f64,
    pub window: f64,
}

impl Estimate {
    pub fn setting(&self) -> Setting {
        Setting {
            step: STEP_FRACTION * self.edge,
            stop: STOP_MARGIN * self.window,
        }
    }
}

#[derive(Debug, Clone)]
pub(crate) struct Sampled {
    pub sample: Sample,
    pub measured: Measured,
}

impl Sampled {
    pub fn estimate(&self) -> Estimate {
        Estimate {
            edge: shortest_edge(&self.measured),
            window: self.measured.window,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) enum Miss {
    CoarseStep,
    ShortWindow,
}

/// The options, step and stop that every transient run sets, so that none depends on
/// what ran before it in the same ngspice process.
pub(crate) fn transient_fields(fields: &mut BTreeMap<&str, String>, setting: &Setting) {
    fields.insert("gmin", format!("{TRANSIENT_GMIN:e}"));
    fields.insert("method", INTEGRATION.to_string());
    fields.insert("reltol", format!("{TRANSIENT_RELTOL:e}"));
    fields.insert("trtol", number(TRANSIENT_TRTOL));
    fields.insert("itl1", super::DC_ITERATIONS.to_string());
    fields.insert("step", number(setting.step));
    fields.insert("stop", number(setting.stop));
}

/// Rail-to-rail time of a straight ramp of one edge whose threshold-to-threshold time is
/// the slew.
pub fn ramp(header: &Header, edge: Edge, slew_ns: f64) -> f64 {
    slew_ns * 1e-9 * header.slew_derate_from_library / header.slew_span(edge)
}

/// Every delay threshold must lie inside the swing, and every upper slew threshold above
/// its lower one.
pub fn thresholds_hold(header: &Header) -> std::result::Result<(), String> {
    for edge in [Edge::Rise, Edge::Fall] {
        let (lower, upper) = match edge {
            Edge::Rise => (
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            ),
            Edge::Fall => (
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            ),
        };
        let levels = [
            ("input threshold", header.input_threshold(edge)),
            ("output threshold", header.output_threshold(edge)),
            ("lower slew threshold", lower),
            ("upper slew threshold", upper),
        ];
        for (name, value) in levels {
            if !(value > 0.0 && value < 100.0) {
                return Err(format!(
                    "the kit's {} {name} is {value}%, not inside the swing",
                    edge.name()
                ));
            }
        }
        if upper <= lower {
            return Err(format!(
                "the kit's {} slew thresholds run from {lower}% to {upper}%, with no span between them",
                edge.name()
            ));
        }
    }
    Ok(())
}

/// PWL corners of a straight ramp from one rail to the other that starts at 10 ps. The
/// corners inside the ramp are breakpoints, so that a slow ramp gets time points along
/// its length while the maximum step follows the output edge.
pub fn ramp_points(from: f64, to: f64, ramp: f64) -> String {
    let mut points = vec![(0.0, from)];
    for k in 0..=RAMP_SEGMENTS {
        let share = k as f64 / RAMP_SEGMENTS as f64;
        points.push((START_S + share * ramp, from + share * (to - from)));
    }
    points
        .iter()
        .map(|(t, v)| format!("{} {}", number(*t), number(*v)))
        .collect::<Vec<_>>()
        .join(" ")
}

/// Rail-to-rail time of one output edge: its threshold-to-threshold time over its span.
pub(crate) fn rail_to_rail(edge: &OutputEdge) -> f64 {
    edge.transition.abs() / edge.span
}

/// The shortest rail-to-rail edge over the outputs that switch, which sets the step.
pub(crate) fn shortest_edge(measured: &Measured) -> f64 {
    measured.outputs.iter().map(rail_to_rail).fold(f64::INFINITY, f64::min)
}

/// The latest window end over the outputs that switch.
pub(crate) fn latest_window(measured: &Measured, ramp_end: f64) -> f64 {
    measured
        .outputs
        .iter()
        .map(|e| window_end(ramp_end, e.last, rail_to_rail(e)))
        .fold(window_end(ramp_end, 0.0, 0.0), f64::max)
}

/// End of the energy window: the latest of the ramp's end, the last slew threshold
/// crossing plus a fixed number of output edges, and a fixed minimum time.
pub fn window_end(ramp_end: f64, last_crossing: f64, edge: f64) -> f64 {
    ramp_end.max(last_crossing + WINDOW_EDGES * edge).max(MINIMUM_WINDOW_S)
}

/// A run whose maximum step exceeds the margin times the wanted fraction of the edge
/// that it measured has too few points on that edge.
pub fn step_too_coarse(step: f64, edge: f64) -> bool {
    step > STEP_MARGIN * STEP_FRACTION * edge
}

pub fn window_too_short(window: f64, stop: f64) -> bool {
    window > stop
}

/// Why a transient that ended at `end_time` stopped before its stop time, if it did. The
/// printed time may sit within the printed precision below the stop.
pub(crate) fn stopped_early(end_time: f64, setting: &Setting) -> Option<String> {
    (end_time < setting.stop * (1.0 - PRINTED_PRECISION)).then(|| {
        format!(
            "the transient stopped at {end_time:e} s, before its stop time {:e} s",
            setting.stop
        )
    })
}

/// Why the window end that ngspice printed is not the one that the rule gives, if it is not,
/// beyond ten times the printed precision.
pub(crate) fn window_off_rule(window: f64, expected: f64) -> Option<String> {
    ((expected - window).abs() > 10.0 * PRINTED_PRECISION * expected)
        .then(|| format!("ngspice put the window end at {window:e} s where the rule gives {expected:e} s"))
}

/// Judges what a table run printed. `switching` holds each output that the edge switches,
/// the table's first. A miss of the step or window rule asks for a rerun at the measured
/// edges; anything else that is wrong fails the cell.
pub(crate) fn judge(
    printed: &Printed,
    setting: &Setting,
    ramp_end: f64,
    vdd: f64,
    switching: &[(String, Edge)],
) -> Verdict<Measured> {
    let measured = match printed {
        Printed::Still { end_time, .. } => {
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
    if let Some(message) = stopped_early(measured.end_time, setting) {
        return Verdict::Fail(message);
    }
    if measured.outputs.len() != switching.len() {
        return Verdict::Fail(format!(
            "the run printed the edges of {} outputs where {} switch",
            measured.outputs.len(),
            switching.len()
        ));
    }
    let edge = shortest_edge(measured);
    if let Some(message) = window_off_rule(measured.window, latest_window(measured, ramp_end)) {
        return Verdict::Fail(message);
    }
    if window_too_short(measured.window, setting.stop) {
        return Verdict::Rerun(
            Setting {
                step: setting.step.min(STEP_FRACTION * edge),
                stop: STOP_MARGIN * measured.window,
            },
            Miss::ShortWindow,
        );
    }
    if step_too_coarse(setting.step, edge) {
        return Verdict::Rerun(
            Setting {
                step: STEP_FRACTION * edge,
                stop: setting.stop,
            },
            Miss::CoarseStep,
        );
    }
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

/// Judges a pilot: it is done once its window fits and its step resolves the edge coarsely.
pub(crate) fn judge_pilot(printed: &Printed, setting: &Setting) -> Option<Setting> {
    match printed {
        Printed::Still { .. } => Some(Setting {
            step: STILL_STRETCH * setting.step,
            stop: STILL_STRETCH * setting.stop,
        }),
        Printed::Switched(m) => {
            let edge = shortest_edge(m);
            if !window_too_short(m.window, setting.stop) && setting.step <= PILOT_FRACTION * edge {
                return None;
            }
            let stop = STOP_MARGIN * m.window;
            Some(Setting {
                step: (stop / PILOT_POINTS).min(0.5 * PILOT_FRACTION * edge),
                stop,
            })
        }
    }
}

/// The internal energy that one output's table takes from an event, in joules: the supply
/// energy less the leakage energy and the load energy of every rising output, divided among
/// the outputs that switch. OpenSTA adds the internal power of every output pin, so that
/// the sum over the outputs counts the event once. `outputs` holds the edge and load in
/// farads of each output that switches.
pub fn internal_share(supply: f64, leakage: f64, outputs: &[(Edge, f64)], vdd: f64) -> f64 {
    let loads: f64 = outputs
        .iter()
        .filter(|(edge, _)| *edge == Edge::Rise)
        .map(|(_, farads)| farads * vdd * vdd)
        .sum();
    (supply - leakage - loads) / outputs.len() as f64
}

/// Bilinear estimate at a point from the four corners of the grid cell that holds it,
/// given as [low slew and low load, low slew and high load, high slew and low load, high
/// both]. The edge is taken a share below the interpolated one, so that the step errs fine.
pub(crate) fn between(slews: (f64, f64), loads: (f64, f64), corners: [Estimate; 4], slew: f64, load: f64) -> Estimate {
    let weight = |(a, b): (f64, f64), x: f64| if b > a { (x - a) / (b - a) } else { 0.0 };
    let (u, v) = (weight(slews, slew), weight(loads, load));
    let blend = |pick: fn(&Estimate) -> f64| {
        let [c00, c01, c10, c11] = corners.map(|c| pick(&c));
        (1.0 - u) * ((1.0 - v) * c00 + v * c01) + u * ((1.0 - v) * c10 + v * c11)
    };
    Estimate {
        edge: ESTIMATE_SHARE * blend(|e| e.edge),
        window: blend(|e| e.window),
    }
}

/// The index values on either side of a value; the same one twice where it lies on it.
pub(crate) fn bracket(index: &[f64], value: f64) -> Option<(f64, f64)> {
    let lower = index.iter().copied().filter(|v| *v <= value).max_by(f64::total_cmp)?;
    let upper = index.iter().copied().filter(|v| *v >= value).min_by(f64::total_cmp)?;
    Some((lower, upper))
}

impl Characterizer<'_> {
    /// Every output that the edge of a point switches, with its edge, the table's output
    /// first.
    pub(crate) fn switching(&self, key: &Key) -> Vec<(String, Edge)> {
        let (_, output, sense) = self.state_of(key);
        let mut outputs = vec![(output.clone(), sense.across(key.input_edge))];
        for (other, sense) in &self.pins[key.pin].others[key.state] {
            outputs.push((other.clone(), sense.across(key.input_edge)));
        }
        outputs
    }

    /// Load of an output in a point's run, in farads: the table's load on the table's
    /// output, and the fixed load on every other output.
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
        if setting.points() > MAX_TIME_POINTS {
            return Err(self.failure(format!(
                "{}: a stop of {:e} s at a step of {:e} s needs more than {MAX_TIME_POINTS} time points",
                self.describe(key),
                setting.stop,
                setting.step
            )));
        }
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
            fields.remove("short_of");
            fields.insert("first_level", number(vdd * first / 100.0));
            fields.insert("output_edge", edge.name().to_string());
            fields.insert("window_edges", number(WINDOW_EDGES));
            fields.insert("slew_span", number(header.slew_span(*edge)));
            edges.push(self.templates.timing_edge.fill(&fields)?);
            edge_values.push(format!("$&transition_{vector} $&last_{vector} $&settled_{vector}"));
            settled_values.push(format!("$&settled_{vector}"));
        }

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
        fields.insert("edge_values", edge_values.join(" "));
        fields.insert("settled_values", settled_values.join(" "));
        Ok(Run {
            tag: tag.to_string(),
            text: self.templates.timing.fill(&fields)?,
            outcomes: vec![
                (tag.to_string(), SWITCHED_VALUES + EDGE_VALUES * switching.len()),
                (format!("{tag}.still"), STILL_VALUES + switching.len()),
            ],
            cost: setting.points(),
        })
    }

    /// What a point's run printed. Each output edge takes the slew span of its own edge.
    pub(crate) fn printed(&mut self, key: &Key, outcome: &Outcome) -> Result<Printed> {
        let (which, values) = outcome;
        self.counts.transients += 1;
        if *which == 0 {
            let header = &self.job.kit.header;
            let spans: Vec<f64> = self
                .switching(key)
                .iter()
                .map(|(_, edge)| header.slew_span(*edge))
                .collect();
            let measured = Measured::from_values(values, &spans)
                .map_err(|message| self.failure(format!("{}: {message}", self.describe(key))))?;
            self.counts.time_points += measured.points as usize;
            Ok(Printed::Switched(measured))
        } else {
            self.counts.time_points += values[1] as usize;
            Ok(Printed::Still {
                end_time: values[0],
                points: values[1],
            })
        }
    }

    pub(crate) fn sample_from(&self, key: &Key, measured: &Measured) -> Sample {
        let vdd = self.job.point.vdd;
        let (side, _, _) = self.state_of(key);
        let pin = &self.pins[key.pin].pin;
        let input_before = key.input_edge == Edge::Fall;
        let leakage = 0.5 * (self.leakage_of(side, pin, input_before) + self.leakage_of(side, pin, !input_before));
        let supply = -vdd * (measured.charge_vpwr + measured.charge_vpb);
        let outputs: Vec<(Edge, f64)> = self
            .switching(key)
            .iter()
            .map(|(name, edge)| (*edge, self.load_of(key, name)))
            .collect();
        let energy = internal_share(supply, leakage * measured.window, &outputs, vdd);
        let edge = measured.table_edge();
        Sample {
            delay: measured.delay * 1e9,
            transition: edge.transition.abs() * 1e9 / self.job.kit.header.slew_derate_from_library,
            energy: energy * 1e12,
        }
    }

    fn judge(&self, key: &Key, printed: &Printed, setting: &Setting) -> Verdict<Measured> {
        judge(
            printed,
            setting,
            self.ramp_end(key),
            self.job.point.vdd,
            &self.switching(key),
        )
    }

    /// Runs the table points that have no sample yet, under the step and window rules.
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

    /// Pilots that find the edge and window of each point.
    pub(crate) fn pilots(&mut self, keys: &[Key]) -> Result<HashMap<Key, Estimate>> {
        Ok(self.pilot_rounds(keys)?.into_iter().collect())
    }

    /// The kit's grid of every table, each point estimated between pilots at the smallest
    /// and the largest slew of its load.
    pub(crate) fn grid(&mut self, tables: &[TablePlan]) -> Result<()> {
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

    /// Points inside the measured index of their table, each estimated between the corners
    /// of the grid cell that holds it.
    pub(crate) fn measure_inside(&mut self, tables: &[TablePlan], keys: BTreeSet<Key>, label: &str) -> Result<()> {
        let mut jobs = Vec::new();
        for key in keys {
            if self.samples.contains_key(&key) {
                continue;
            }
            let table = tables
                .iter()
                .find(|t| t.pin == key.pin && t.states.contains(&key.state) && t.input_edge() == key.input_edge)
                .expect("every point belongs to a table");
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

    fn estimate_inside(
        &self,
        slews: &[f64],
        loads: &[f64],
        key: &Key,
        lookup: impl Fn(&Key) -> Option<Estimate>,
    ) -> Option<Estimate> {
        let (s0, s1) = bracket(slews, key.slew())?;
        let (l0, l1) = bracket(loads, key.load())?;
        let corners = [
            lookup(&key.at(s0, l0))?,
            lookup(&key.at(s0, l1))?,
            lookup(&key.at(s1, l0))?,
            lookup(&key.at(s1, l1))?,
        ];
        Some(between((s0, s1), (l0, l1), corners, key.slew(), key.load()))
    }
}

impl Judged for Key {
    type Measured = Measured;
    type Estimate = Estimate;

    const PREFIXES: [&'static str; 2] = ["t", "r"];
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

    fn header() -> Header {
        Header::sky130_hd()
    }

    // the window of a 100 ps edge whose last crossing is at 0.26 ns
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
    fn ramp_spans_rail_to_rail() {
        // a 60 ps slew from 20 to 80% is a 100 ps ramp
        assert!((ramp(&header(), Edge::Rise, 0.06) - 100e-12).abs() < 1e-18);
    }

    #[test]
    fn ramp_points_run_straight_from_rail_to_rail() {
        let text = ramp_points(1.8, 0.0, 160e-12);
        let values: Vec<f64> = text.split_whitespace().map(|w| w.parse().unwrap()).collect();
        assert_eq!(values.len(), 2 * (RAMP_SEGMENTS + 2));
        assert_eq!(&values[..4], &[0.0, 1.8, START_S, 1.8]);
        // the middle corner is at half the swing, half way through the ramp
        let middle = 2 * (1 + RAMP_SEGMENTS / 2);
        assert!((values[middle] - (START_S + 80e-12)).abs() < 1e-18);
        assert!((values[middle + 1] - 0.9).abs() < 1e-12);
        let end = values.len() - 2;
        assert!((values[end] - (START_S + 160e-12)).abs() < 1e-18);
        assert_eq!(values[end + 1], 0.0);
    }

    #[test]
    fn window_ends_at_the_latest_of_its_three_bounds() {
        // a fixed number of edges after the last crossing
        assert!((window_end(0.1e-9, 0.3e-9, 0.1e-9) - (0.3e-9 + WINDOW_EDGES * 0.1e-9)).abs() < 1e-18);
        // the ramp ends later than that
        assert!((window_end(2.6e-9, 0.3e-9, 0.1e-9) - 2.6e-9).abs() < 1e-18);
        // a fast edge still gets the minimum time
        assert!((window_end(0.02e-9, 0.05e-9, 0.01e-9) - MINIMUM_WINDOW_S).abs() < 1e-18);
        // just past the minimum by the edge term alone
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
    fn a_cut_transient_a_wrong_window_or_an_unsettled_output_fails() {
        let setting = Setting {
            step: STEP_FRACTION * 100e-12,
            stop: 1.6e-9,
        };
        let cut = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.2e-9);
        assert!(matches!(judged(cut, setting), Verdict::Fail(_)));
        let wrong = measured(0.2e-9, 0.26e-9, WINDOW * 1.0002, 1.8, 1.6e-9);
        assert!(matches!(judged(wrong, setting), Verdict::Fail(_)));
        // 2% of 1.8 V is 36 mV
        let unsettled = measured(0.2e-9, 0.26e-9, WINDOW, 1.8 - 0.037, 1.6e-9);
        assert!(matches!(judged(unsettled, setting), Verdict::Fail(_)));
        let settled = measured(0.2e-9, 0.26e-9, WINDOW, 1.8 - 0.035, 1.6e-9);
        assert!(matches!(judged(settled, setting), Verdict::Accept(_)));
    }

    #[test]
    fn a_pilot_is_done_once_it_resolves_the_edge() {
        let m = measured(0.2e-9, 0.26e-9, WINDOW, 1.8, 1.6e-9);
        let fine = Setting {
            step: PILOT_FRACTION * 100e-12 * 0.999,
            stop: 1.6e-9,
        };
        assert_eq!(judge_pilot(&Printed::Switched(m.clone()), &fine), None);
        let coarse = Setting {
            step: PILOT_FRACTION * 100e-12 * 1.01,
            stop: 1.6e-9,
        };
        let next = judge_pilot(&Printed::Switched(m), &coarse).expect("another pilot");
        assert!((next.stop - STOP_MARGIN * WINDOW).abs() < 1e-21);
        assert!(next.step <= 0.5 * PILOT_FRACTION * 100e-12);
        let still = Printed::Still {
            end_time: 1.6e-9,
            points: 200.0,
        };
        assert_eq!(judge_pilot(&still, &fine).map(|s| s.stop), Some(STILL_STRETCH * 1.6e-9));
    }

    fn estimate(edge_ps: f64, window_ns: f64) -> Estimate {
        Estimate {
            edge: edge_ps * 1e-12,
            window: window_ns * 1e-9,
        }
    }

    #[test]
    fn between_is_bilinear_off_the_grid_and_in_the_last_interval() {
        // corners that all differ: edge 100, 140, 300 and 420 ps, window 1, 2, 3 and 5 ns
        let corners = [
            estimate(100.0, 1.0),
            estimate(140.0, 2.0),
            estimate(300.0, 3.0),
            estimate(420.0, 5.0),
        ];
        let slews = (0.65, 1.5);
        let loads = (0.02, 0.07);
        // a quarter along the slew and three fifths along the load
        let e = between(slews, loads, corners, 0.8625, 0.05);
        let edge = 0.75 * (0.4 * 100.0 + 0.6 * 140.0) + 0.25 * (0.4 * 300.0 + 0.6 * 420.0);
        let window = 0.75 * (0.4 * 1.0 + 0.6 * 2.0) + 0.25 * (0.4 * 3.0 + 0.6 * 5.0);
        assert!((e.edge - ESTIMATE_SHARE * edge * 1e-12).abs() < 1e-21, "{e:?}");
        assert!((e.window - window * 1e-9).abs() < 1e-18, "{e:?}");
        // the corners themselves
        let top = between(slews, loads, corners, 1.5, 0.07);
        assert!((top.edge - ESTIMATE_SHARE * 420e-12).abs() < 1e-21);
        assert!((top.window - 5e-9).abs() < 1e-18);
        // a point on a grid line has the same slew twice
        let on = between((1.5, 1.5), loads, corners, 1.5, 0.045);
        assert!((on.window - 1.5e-9).abs() < 1e-18);
    }

    #[test]
    fn a_pilot_on_a_fast_edge_refines_past_its_stop_share() {
        // a 12.5 ps edge under the minimum window: stop / 200 alone would stay above a
        // quarter of the edge, so the next step follows the edge instead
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

    const FEMTO: f64 = 1e-15;

    #[test]
    fn a_two_output_event_is_split_once_in_either_order_of_its_edges() {
        // 49.8 fJ from the supplies and 0.1 fJ of leakage; the rising output's load takes
        // C VDD^2 and the two outputs share what is left
        let rise_then_fall = internal_share(
            49.8 * FEMTO,
            0.1 * FEMTO,
            &[(Edge::Rise, 10.0 * FEMTO), (Edge::Fall, 8.0 * FEMTO)],
            1.8,
        );
        assert!(
            (rise_then_fall - (49.7 - 32.4) / 2.0 * FEMTO).abs() < 1e-21,
            "{rise_then_fall:e}"
        );
        let fall_then_rise = internal_share(
            49.8 * FEMTO,
            0.1 * FEMTO,
            &[(Edge::Fall, 10.0 * FEMTO), (Edge::Rise, 8.0 * FEMTO)],
            1.8,
        );
        assert!(
            (fall_then_rise - (49.7 - 25.92) / 2.0 * FEMTO).abs() < 1e-21,
            "{fall_then_rise:e}"
        );
        // both outputs rising take both loads
        let both = internal_share(
            80.0 * FEMTO,
            0.0,
            &[(Edge::Rise, 10.0 * FEMTO), (Edge::Rise, 8.0 * FEMTO)],
            1.8,
        );
        assert!((both - (80.0 - 58.32) / 2.0 * FEMTO).abs() < 1e-21, "{both:e}");
    }

    #[test]
    fn a_one_output_event_keeps_the_whole_energy_for_either_edge() {
        let rise = internal_share(49.8 * FEMTO, 0.1 * FEMTO, &[(Edge::Rise, 10.0 * FEMTO)], 1.8);
        assert!((rise - 17.3 * FEMTO).abs() < 1e-21, "{rise:e}");
        let fall = internal_share(49.8 * FEMTO, 0.1 * FEMTO, &[(Edge::Fall, 10.0 * FEMTO)], 1.8);
        assert!((fall - 49.7 * FEMTO).abs() < 1e-21, "{fall:e}");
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
            let fine = Setting {
                step: STEP_FRACTION * 40e-12,
                stop: 1.6e-9,
            };
            assert_eq!(
                judge(&Printed::Switched(m.clone()), &fine, 0.11e-9, 1.8, &switching),
                Verdict::Accept(m.clone())
            );
            // fine for the table's 100 ps edge, coarse for the 40 ps one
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
            // a stop that holds the first output's window but not the second's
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
            // a window taken from the table's output alone breaks the rule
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
        // 2% of 1.8 V is 36 mV
        m.outputs[1].settled = 0.035;
        assert!(matches!(
            judge(&Printed::Switched(m.clone()), &fine, 0.11e-9, 1.8, &switching),
            Verdict::Accept(_)
        ));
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
        assert!(matches!(
            judge(&Printed::Switched(m.clone()), &fine, 0.11e-9, 1.8, &switching[..1]),
            Verdict::Fail(_)
        ));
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
    fn printed_values_give_the_edge_of_every_output() {
        let mut values = vec![1e-10, 6e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 1.6e-9, 500.0];
        values.extend([6e-11, 2.6e-10, 1.8, 2.4e-11, 5e-10, 0.0]);
        let m = Measured::from_values(&values, &[0.6, 0.4]).unwrap();
        assert_eq!(m.outputs.len(), 2);
        assert_eq!(
            m.table_edge(),
            &OutputEdge {
                transition: 6e-11,
                last: 2.6e-10,
                settled: 1.8,
                span: 0.6,
            }
        );
        assert_eq!(m.outputs[1].span, 0.4);
        assert_eq!(m.outputs[1].settled, 0.0);
        assert_eq!(m.end_time, 1.6e-9);
    }

    #[test]
    fn bracket_finds_the_neighbours_or_the_value_itself() {
        let index = [0.01, 0.05, 0.2];
        assert_eq!(bracket(&index, 0.03), Some((0.01, 0.05)));
        assert_eq!(bracket(&index, 0.05), Some((0.05, 0.05)));
        assert_eq!(bracket(&index, 0.3), None);
        assert_eq!(bracket(&[], 0.3), None);
    }

    #[test]
    fn bracket_holds_the_last_interval_and_the_last_value() {
        let index = [0.01, 0.05, 0.2];
        assert_eq!(bracket(&index, 0.1), Some((0.05, 0.2)));
        assert_eq!(bracket(&index, 0.2 * (1.0 - 1e-12)), Some((0.05, 0.2)));
        assert_eq!(bracket(&index, 0.2), Some((0.2, 0.2)));
        assert_eq!(bracket(&index, 0.2 * (1.0 + 1e-12)), None);
        // and the first value, from either side
        assert_eq!(bracket(&index, 0.01), Some((0.01, 0.01)));
        assert_eq!(bracket(&index, 0.01 * (1.0 - 1e-12)), None);
        // in any order of the index
        assert_eq!(bracket(&[0.2, 0.01, 0.05], 0.1), Some((0.05, 0.2)));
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

        // an output that never crossed runs again longer, unless the run stopped early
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

        // and the same bound for a run that switched
        let switched = |end_time: f64| measured(0.2e-9, 0.26e-9, WINDOW, 1.8, end_time);
        assert!(matches!(judged(switched(just_in), setting), Verdict::Accept(_)));
        assert!(matches!(judged(switched(just_past), setting), Verdict::Fail(_)));
    }

    #[test]
    fn printed_values_that_do_not_match_the_edges_fail() {
        let values = vec![
            1e-10, 6e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 1.6e-9, 500.0, 6e-11, 2.6e-10, 1.8,
        ];
        assert!(Measured::from_values(&values, &[0.6]).is_ok());
        assert!(Measured::from_values(&values, &[0.6, 0.4]).is_err());
        assert!(Measured::from_values(&values, &[]).is_err());
        assert!(Measured::from_values(&values[..11], &[0.6]).is_err());
    }

    #[test]
    fn thresholds_must_lie_inside_the_swing_with_a_span_between_the_slew_levels() {
        assert_eq!(thresholds_hold(&Header::sky130_hd()), Ok(()));
        assert_eq!(thresholds_hold(&Header::unequal_thresholds()), Ok(()));
        let with = |change: fn(&mut Header)| {
            let mut header = Header::sky130_hd();
            change(&mut header);
            thresholds_hold(&header)
        };
        assert!(with(|h| h.slew_upper_threshold_pct_fall = 20.0).is_err());
        assert!(with(|h| h.slew_upper_threshold_pct_fall = 20.001).is_ok());
        assert!(with(|h| h.slew_lower_threshold_pct_rise = 80.0).is_err());
        assert!(with(|h| h.slew_lower_threshold_pct_rise = 79.999).is_ok());
        assert!(with(|h| h.input_threshold_pct_rise = 0.0).is_err());
        assert!(with(|h| h.input_threshold_pct_rise = 0.001).is_ok());
        assert!(with(|h| h.output_threshold_pct_fall = 100.0).is_err());
        assert!(with(|h| h.output_threshold_pct_fall = 99.999).is_ok());
        assert!(with(|h| h.slew_lower_threshold_pct_fall = f64::NAN).is_err());
    }

    #[test]
    fn a_ramp_spans_the_slew_thresholds_of_its_own_edge() {
        // 100 ps between 10 and 90% is a 125 ps ramp, and between 70 and 30% a 250 ps one
        let header = Header::unequal_thresholds();
        assert!((ramp(&header, Edge::Rise, 0.1) - 125e-12).abs() < 1e-21);
        assert!((ramp(&header, Edge::Fall, 0.1) - 250e-12).abs() < 1e-21);
    }

    /// inv_1 at tt_025C_1v80 under a header whose thresholds differ by edge. Its arc is
    /// negative unate, so each run's input and output edges differ. No run is simulated.
    #[test]
    fn each_edge_of_a_timing_run_takes_its_own_thresholds() {
        super::super::tests::with_header(
            Header::unequal_thresholds(),
            "inv_1",
            "unequal_thresholds",
            |characterizer, kit| {
                // input edge, its delay level and ramp end; output edge, its delay level, first and
                // last slew levels and span, at 1.8 V and a slew of 100 ps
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

                    // the printed output edge takes the span of its own edge
                    let mut values = vec![1e-10, 6e-10, -2e-14, 0.0, 1e-15, -2.1e-14, 0.0, 2e-9, 500.0];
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
