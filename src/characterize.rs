use crate::config::{CellSpec, Config};
use crate::error::{Error, Result, read_text};
use crate::function;
use crate::kit::Kit;
use crate::model::{Arc, CellModel, Edge, Header, InputPin, LeakageState, OutputPin, Point, Sense, State, Table};
use crate::spice::deck::number;
use crate::spice::measure::Output;
use crate::spice::{Deck, Simulator, Template};
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

// Leakage operating points
pub const GMIN: f64 = 1e-15;
pub const GMIN_CHECK: f64 = 1e-18;
pub const GMIN_TOLERANCE: f64 = 0.05;
pub const GMIN_TOLERANCE_W: f64 = 1e-12;

// Grid growth
pub const CENTRE_TOLERANCE: f64 = 0.025;
pub const CENTRE_TOLERANCE_NS: f64 = 0.001;
pub const GROWTH_ROUNDS: usize = 3;

// Transient set-up
pub const START_S: f64 = 10e-12;
pub const STEP_FRACTION: f64 = 0.05;
pub const STEP_MARGIN: f64 = 2.0;
pub const EDGE_S: f64 = 60e-12;
pub const EDGE_S_PER_F: f64 = 20e-9 / 1e-12;
pub const SETTLE_EDGES: f64 = 8.0;
pub const SETTLED_FRACTION: f64 = 0.02;

// Reference grid point, the fourth slew and fourth load of the kit's index
pub const REFERENCE_INDEX: usize = 3;

/// One simulated point of one side state and input edge.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Sample {
    pub delay: f64,
    pub transition: f64,
    pub energy: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
struct Key {
    pin: usize,
    state: usize,
    input_edge: Edge,
    slew: u64,
    load: u64,
}

/// The side states of one related pin, over every output.
#[derive(Debug, Clone)]
struct PinPlan {
    pin: String,
    states: Vec<(State, String, Sense)>,
}

/// One timing table pair (delay and transition) with its own index.
#[derive(Debug, Clone, Serialize)]
pub struct TablePlan {
    pub output: String,
    pub related_pin: String,
    pub sense: Sense,
    pub edge: Edge,
    #[serde(skip)]
    pin: usize,
    #[serde(skip)]
    states: Vec<usize>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub grown_slews: Vec<f64>,
    pub grown_loads: Vec<f64>,
    /// worst centre error of the last round, percent of ngspice
    pub centre_error_pct: f64,
    pub centre_error_ns: f64,
}

impl TablePlan {
    fn input_edge(&self) -> Edge {
        match self.sense {
            Sense::PositiveUnate => self.edge,
            Sense::NegativeUnate => self.edge.opposite(),
        }
    }
}

pub struct Job<'a> {
    pub config: &'a Config,
    pub kit: &'a Kit,
    pub point: &'a Point,
    pub cell: &'a CellSpec,
    pub netlist: PathBuf,
    pub decks: PathBuf,
    pub work: PathBuf,
    pub step_fraction: f64,
}

#[derive(Debug, Serialize)]
pub struct StateRecord {
    pub state: State,
    pub points_set: usize,
    /// lowest and highest delay of this state against the table, percent
    pub spread_pct: (f64, f64),
}

#[derive(Debug, Serialize)]
pub struct TableRecord {
    pub output: String,
    pub related_pin: String,
    pub sense: Sense,
    pub edge: Edge,
    /// the state that set most entries of the table
    pub state: State,
    pub states: Vec<StateRecord>,
    pub grown_slews: Vec<f64>,
    pub grown_loads: Vec<f64>,
    pub centre_error_pct: f64,
    pub centre_error_ns: f64,
}

#[derive(Debug, Serialize)]
pub struct Sidecar {
    pub generator: String,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub note: Option<String>,
    pub cell: String,
    pub point: Point,
    pub tables: Vec<TableRecord>,
}

pub struct Characterized {
    pub model: CellModel,
    pub sidecar: Sidecar,
    /// points run again at a finer step
    pub refined: usize,
}

/// Port order of the cell's subcircuit, checked against the configuration.
pub fn subckt_ports(netlist: &Path, cell: &CellSpec) -> Result<Vec<String>> {
    let text = read_text(netlist)?;
    let line = text
        .lines()
        .find(|l| {
            let mut w = l.split_whitespace();
            w.next().map(|s| s.eq_ignore_ascii_case(".subckt")).unwrap_or(false) && w.next() == Some(cell.name.as_str())
        })
        .ok_or_else(|| Error::Parse {
            path: netlist.to_path_buf(),
            message: format!("no .subckt {}", cell.name),
        })?;
    let ports: Vec<String> = line.split_whitespace().skip(2).map(str::to_string).collect();
    let mut expected: BTreeSet<String> = ["VPWR", "VGND", "VPB", "VNB"].iter().map(|s| s.to_string()).collect();
    expected.extend(cell.inputs.iter().cloned());
    expected.extend(cell.outputs.iter().map(|o| o.name.clone()));
    let found: BTreeSet<String> = ports.iter().cloned().collect();
    if found != expected || found.len() != ports.len() {
        return Err(Error::Parse {
            path: netlist.to_path_buf(),
            message: format!("ports {ports:?} do not match the configuration's {expected:?}"),
        });
    }
    Ok(ports)
}

/// Index of the slowest value; the first wins a tie.
pub fn slowest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, v) in values.iter().enumerate() {
        match best {
            Some(b) if values[b] >= *v => {}
            _ => best = Some(i),
        }
    }
    best
}

/// True where bilinear interpolation misses the simulated centre by more than
/// 2.5% or 1 ps, whichever is larger.
pub fn centre_misses(interpolated: f64, simulated: f64) -> bool {
    let limit = (CENTRE_TOLERANCE * simulated.abs()).max(CENTRE_TOLERANCE_NS);
    (interpolated - simulated).abs() > limit
}

/// True where the two leakage figures differ by more than 5% or 1 pW, whichever is larger.
pub fn gmin_sensitive(at_gmin: f64, at_check: f64) -> bool {
    let limit = (GMIN_TOLERANCE * at_gmin.abs()).max(GMIN_TOLERANCE_W);
    (at_gmin - at_check).abs() > limit
}

/// Second divided difference times h^2/8: the bilinear error that the curvature
/// along one axis gives at the middle of the interval [i, i+1].
pub fn curvature_error(index: &[f64], values: &[f64], i: usize) -> f64 {
    if index.len() < 3 {
        return 0.0;
    }
    let k = if i + 2 < index.len() { i } else { index.len() - 3 };
    let (x0, x1, x2) = (index[k], index[k + 1], index[k + 2]);
    let (f0, f1, f2) = (values[k], values[k + 1], values[k + 2]);
    let second = 2.0 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0);
    let h = index[i + 1] - index[i];
    (second * h * h / 8.0).abs()
}

/// Chooses which axes of a missed grid cell gain their midpoint.
pub fn grow_axes(slews: &[f64], loads: &[f64], values: &[Vec<f64>], i: usize, j: usize) -> (bool, bool) {
    let column: Vec<f64> = values.iter().map(|row| 0.5 * (row[j] + row[j + 1])).collect();
    let row: Vec<f64> = (0..loads.len())
        .map(|c| 0.5 * (values[i][c] + values[i + 1][c]))
        .collect();
    let along_slew = curvature_error(slews, &column, i);
    let along_load = curvature_error(loads, &row, j);
    let limit = (CENTRE_TOLERANCE * values[i][j].abs()).max(CENTRE_TOLERANCE_NS);
    if along_slew > limit && along_load > limit {
        (true, true)
    } else if along_slew >= along_load {
        (true, false)
    } else {
        (false, true)
    }
}

fn bits(v: f64) -> u64 {
    v.to_bits()
}

fn insert_sorted(index: &mut Vec<f64>, value: f64) {
    if !index
        .iter()
        .any(|v| (v - value).abs() <= 1e-12 * value.abs().max(1e-30))
    {
        index.push(value);
        index.sort_by(|a, b| a.partial_cmp(b).expect("finite index"));
    }
}

fn centres(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect()
}

fn bilinear(slews: &[f64], loads: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> f64 {
    let table = Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: values.to_vec(),
    };
    table.interpolate(slew, load)
}

struct Geometry {
    ramp: f64,
    step: f64,
    stop: f64,
}

/// Output edge of a weak cell at 25 C and 1.80 V.
fn nominal_edge(load_pf: f64) -> f64 {
    EDGE_S + EDGE_S_PER_F * load_pf * 1e-12
}

/// Expected output edge, generous on purpose: it sets the stop time, and a run whose
/// output has not settled by then fails rather than being measured short.
fn expected_edge(point: &Point, load_pf: f64) -> f64 {
    let slowdown = (1.8 / point.vdd).powi(3) * (1.0 + (point.temp - 25.0).abs() / 65.0);
    nominal_edge(load_pf) * slowdown
}

fn geometry(header: &Header, point: &Point, slew_ns: f64, load_pf: f64, step_fraction: f64) -> Geometry {
    let span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    let ramp = slew_ns * 1e-9 * header.slew_derate_from_library / span;
    Geometry {
        ramp,
        step: step_fraction * ramp.min(nominal_edge(load_pf)),
        stop: START_S + ramp + SETTLE_EDGES * expected_edge(point, load_pf),
    }
}

/// Full rail-to-rail time of an output edge whose threshold-to-threshold time was measured.
fn measured_edge(header: &Header, transition_ns: f64) -> f64 {
    let span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    transition_ns * 1e-9 * header.slew_derate_from_library / span
}

/// A run whose step is more than twice the wanted fraction of the output edge that it
/// measured has too few time points on that edge and must run again.
pub fn step_too_coarse(step: f64, edge: f64, step_fraction: f64) -> bool {
    step > STEP_MARGIN * step_fraction * edge
}

fn level(value: bool, vdd: f64) -> String {
    if value { number(vdd) } else { number(0.0) }
}

fn constant(pin: &str, value: bool, vdd: f64) -> String {
    let v = level(value, vdd);
    format!("alter @vin_{pin}[pulse] = [ {v} {v} 0 1e-12 1e-12 1 2 ]")
}

struct Templates {
    cell: Template,
    timing: Template,
    leakage: Template,
    capacitance: Template,
}

pub struct Characterizer<'a> {
    job: &'a Job<'a>,
    simulator: &'a Simulator,
    templates: Templates,
    ports: Vec<String>,
    pins: Vec<PinPlan>,
    samples: HashMap<Key, Sample>,
    finer_steps: HashMap<Key, f64>,
    refined: usize,
    leakage_w: BTreeMap<Vec<bool>, f64>,
}

impl<'a> Characterizer<'a> {
    pub fn new(job: &'a Job<'a>, simulator: &'a Simulator) -> Result<Characterizer<'a>> {
        let templates = Templates {
            cell: Template::load(&job.decks, "cell.sp")?,
            timing: Template::load(&job.decks, "timing_run.sp")?,
            leakage: Template::load(&job.decks, "leakage_run.sp")?,
            capacitance: Template::load(&job.decks, "capacitance_run.sp")?,
        };
        let ports = subckt_ports(&job.netlist, job.cell)?;
        let mut pins = Vec::new();
        for pin in &job.cell.inputs {
            let mut states = Vec::new();
            for output in &job.cell.outputs {
                let expr = function::parse(&output.function)
                    .map_err(|e| Error::Config(format!("{} {}: {e}", job.cell.name, output.name)))?;
                for (state, sense) in function::side_states(&expr, &job.cell.inputs, pin) {
                    states.push((state, output.name.clone(), sense));
                }
            }
            pins.push(PinPlan {
                pin: pin.clone(),
                states,
            });
        }
        Ok(Characterizer {
            job,
            simulator,
            templates,
            ports,
            pins,
            samples: HashMap::new(),
            finer_steps: HashMap::new(),
            refined: 0,
            leakage_w: BTreeMap::new(),
        })
    }

    fn base(&self, purpose: &str, runs: String) -> Result<String> {
        let job = self.job;
        let sources: Vec<String> = job
            .cell
            .inputs
            .iter()
            .map(|p| format!("vin_{p} {p} 0 pulse(0 0 0 1e-12 1e-12 1 2)"))
            .collect();
        let loads: Vec<String> = job
            .cell
            .outputs
            .iter()
            .map(|o| format!("cload_{0} {0} 0 1e-15", o.name))
            .collect();
        let mut fields = BTreeMap::new();
        fields.insert("purpose", purpose.to_string());
        fields.insert("cell", job.cell.name.clone());
        fields.insert("point", job.point.name.clone());
        fields.insert("models", job.config.kit.models.display().to_string());
        fields.insert("process", job.point.process.clone());
        fields.insert("netlist", absolute(&job.netlist)?.display().to_string());
        fields.insert("temp", format!("{}", job.point.temp));
        fields.insert("vdd", number(job.point.vdd));
        fields.insert("sources", sources.join("\n"));
        fields.insert("ports", self.ports.join(" "));
        fields.insert("loads", loads.join("\n"));
        fields.insert("runs", runs);
        self.templates.cell.fill(&fields)
    }

    fn deck(&self, name: &str, purpose: &str, runs: Vec<String>, tags: Vec<(String, usize)>) -> Result<Deck> {
        let analyses = runs.len();
        let text = self.base(purpose, runs.join(""))?;
        Ok(Deck {
            path: self.job.work.join(format!("{name}.sp")),
            text,
            includes: vec![self.job.netlist.clone()],
            tags,
            analyses,
        })
    }

    fn run(&self, decks: &[Deck], label: &str) -> Result<Vec<Output>> {
        let results = self.simulator.run_all(decks, label);
        results
            .into_iter()
            .map(|r| r.map_err(|e| Error::Other(format!("{} at {}: {e}", self.job.cell.name, self.job.point.name))))
            .collect()
    }

    // Leakage

    fn leakage(&mut self) -> Result<Vec<LeakageState>> {
        let job = self.job;
        let vdd = job.point.vdd;
        let n = job.cell.inputs.len();
        let mut terms = vec![
            "v(VPWR)*i(vpwr)".to_string(),
            "v(VPB)*i(vpb)".to_string(),
            "v(VGND)*i(vgnd)".to_string(),
            "v(VNB)*i(vnb)".to_string(),
        ];
        terms.extend(job.cell.inputs.iter().map(|p| format!("v({p})*i(vin_{p})")));
        let mut runs = Vec::new();
        let mut tags = Vec::new();
        for code in 0..(1usize << n) {
            let values: Vec<bool> = (0..n).map(|k| code >> (n - 1 - k) & 1 == 1).collect();
            let levels: Vec<String> = job
                .cell
                .inputs
                .iter()
                .zip(&values)
                .map(|(p, v)| constant(p, *v, vdd))
                .collect();
            for (gmin_name, gmin) in [("a", GMIN), ("b", GMIN_CHECK)] {
                let tag = format!("s{code}{gmin_name}");
                let mut fields = BTreeMap::new();
                fields.insert("tag", tag.clone());
                fields.insert("levels", levels.join("\n"));
                fields.insert("gmin", format!("{gmin:e}"));
                fields.insert("power_terms", terms.join(" + "));
                runs.push(self.templates.leakage.fill(&fields)?);
                tags.push((tag, 1));
            }
        }
        let deck = self.deck("leakage", "leakage", runs, tags)?;
        let output = self.run(std::slice::from_ref(&deck), "leakage")?.remove(0);
        let mut states = Vec::new();
        for code in 0..(1usize << n) {
            let values: Vec<bool> = (0..n).map(|k| code >> (n - 1 - k) & 1 == 1).collect();
            let at_gmin = output[&format!("s{code}a")][0];
            let at_check = output[&format!("s{code}b")][0];
            let state: State = job.cell.inputs.iter().cloned().zip(values.iter().copied()).collect();
            let when = function::when(&state, &job.cell.inputs);
            if gmin_sensitive(at_gmin, at_check) {
                return Err(Error::Simulation {
                    cell: job.cell.name.clone(),
                    point: job.point.name.clone(),
                    deck: deck.path.clone(),
                    message: format!(
                        "leakage of {when} moves from {at_gmin:e} W at gmin {GMIN:e} to {at_check:e} W at {GMIN_CHECK:e}"
                    ),
                });
            }
            self.leakage_w.insert(values, at_gmin);
            states.push(LeakageState {
                when,
                value: at_gmin * 1e9,
            });
        }
        Ok(states)
    }

    fn leakage_of(&self, state: &State, pin: &str, value: bool) -> f64 {
        let values: Vec<bool> = self
            .job
            .cell
            .inputs
            .iter()
            .map(|p| if p == pin { value } else { state[p] })
            .collect();
        self.leakage_w[&values]
    }

    // Timing and energy

    fn timing_run(&self, key: &Key) -> Result<(String, String)> {
        let (pin, state, input_edge) = (key.pin, key.state, key.input_edge);
        let (slew, load) = (f64::from_bits(key.slew), f64::from_bits(key.load));
        let job = self.job;
        let header = &job.kit.header;
        let vdd = job.point.vdd;
        let plan = &self.pins[pin];
        let (side, output, sense) = &plan.states[state];
        let output_edge = match sense {
            Sense::PositiveUnate => input_edge,
            Sense::NegativeUnate => input_edge.opposite(),
        };
        let g = geometry(header, job.point, slew, load, job.step_fraction);
        let step = self.step_of(key);
        let (from, to) = match input_edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        let (input_mid, output_mid, lower, upper) = match output_edge {
            Edge::Rise => (
                header.input_threshold_pct_rise,
                header.output_threshold_pct_rise,
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            ),
            Edge::Fall => (
                header.input_threshold_pct_fall,
                header.output_threshold_pct_fall,
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            ),
        };
        let (first, last) = match output_edge {
            Edge::Rise => (lower, upper),
            Edge::Fall => (upper, lower),
        };
        let tag = format!("p{pin}s{state}{}_{}_{}", input_edge.name(), bits(slew), bits(load));
        let levels: Vec<String> = side.iter().map(|(p, v)| constant(p, *v, vdd)).collect();
        let mut fields = BTreeMap::new();
        fields.insert("tag", tag.clone());
        fields.insert("levels", levels.join("\n"));
        fields.insert("pin", plan.pin.clone());
        fields.insert("from", number(from));
        fields.insert("to", number(to));
        fields.insert("start", number(START_S));
        fields.insert("ramp", number(g.ramp));
        fields.insert("width", number(2.0 * g.stop));
        fields.insert("period", number(4.0 * g.stop));
        fields.insert("output", output.clone());
        fields.insert("load", number(load * 1e-12));
        fields.insert("step", number(step));
        fields.insert("stop", number(g.stop));
        fields.insert("input_mid", number(vdd * input_mid / 100.0));
        fields.insert("input_edge", input_edge.name().to_string());
        fields.insert("output_mid", number(vdd * output_mid / 100.0));
        fields.insert("output_edge", output_edge.name().to_string());
        fields.insert("first_level", number(vdd * first / 100.0));
        fields.insert("last_level", number(vdd * last / 100.0));
        Ok((tag, self.templates.timing.fill(&fields)?))
    }

    fn sample_from(&self, key: &Key, values: &[f64], deck: &Path) -> Result<Sample> {
        let job = self.job;
        let header = &job.kit.header;
        let vdd = job.point.vdd;
        let plan = &self.pins[key.pin];
        let (side, _output, sense) = &plan.states[key.state];
        let output_edge = match sense {
            Sense::PositiveUnate => key.input_edge,
            Sense::NegativeUnate => key.input_edge.opposite(),
        };
        let slew = f64::from_bits(key.slew);
        let load = f64::from_bits(key.load);
        let g = geometry(header, job.point, slew, load, job.step_fraction);
        let [delay, first, last, charge_vpwr, charge_vpb, settled] = values else {
            return Err(Error::Other(format!("deck {}: wrong value count", deck.display())));
        };
        let target = match output_edge {
            Edge::Rise => vdd,
            Edge::Fall => 0.0,
        };
        if (settled - target).abs() > SETTLED_FRACTION * vdd {
            return Err(Error::Simulation {
                cell: job.cell.name.clone(),
                point: job.point.name.clone(),
                deck: deck.to_path_buf(),
                message: format!(
                    "{} {} output at {settled} V at the stop time {:e} s, not settled",
                    plan.pin,
                    key.input_edge.name(),
                    g.stop
                ),
            });
        }
        let input_before = key.input_edge == Edge::Fall;
        let leakage =
            0.5 * (self.leakage_of(side, &plan.pin, input_before) + self.leakage_of(side, &plan.pin, !input_before));
        let supply = -vdd * (charge_vpwr + charge_vpb);
        let load_energy = match output_edge {
            Edge::Rise => load * 1e-12 * vdd * vdd,
            Edge::Fall => 0.0,
        };
        let energy = supply - leakage * g.stop - load_energy;
        Ok(Sample {
            delay: delay * 1e9,
            transition: (last - first).abs() * 1e9 / header.slew_derate_from_library,
            energy: energy * 1e12,
        })
    }

    fn step_of(&self, key: &Key) -> f64 {
        self.finer_steps.get(key).copied().unwrap_or_else(|| {
            let (slew, load) = (f64::from_bits(key.slew), f64::from_bits(key.load));
            geometry(&self.job.kit.header, self.job.point, slew, load, self.job.step_fraction).step
        })
    }

    fn too_coarse(&self, key: &Key) -> bool {
        let edge = measured_edge(&self.job.kit.header, self.samples[key].transition);
        step_too_coarse(self.step_of(key), edge, self.job.step_fraction)
    }

    /// Simulates every listed point not yet sampled, one deck per related pin. A point
    /// whose output edge turned out too fast for its step runs again in a deck of its own.
    fn simulate(&mut self, wanted: BTreeSet<Key>, round: &str) -> Result<()> {
        let fresh: Vec<Key> = wanted.into_iter().filter(|k| !self.samples.contains_key(k)).collect();
        self.run_keys(&fresh, round)?;

        let coarse: Vec<Key> = fresh.iter().filter(|k| self.too_coarse(k)).copied().collect();
        for key in &coarse {
            let edge = measured_edge(&self.job.kit.header, self.samples[key].transition);
            self.finer_steps.insert(*key, self.job.step_fraction * edge);
        }
        self.run_keys(&coarse, &format!("{round}_fine"))?;
        if let Some(key) = coarse.iter().find(|k| self.too_coarse(k)) {
            let plan = &self.pins[key.pin];
            return Err(Error::Simulation {
                cell: self.job.cell.name.clone(),
                point: self.job.point.name.clone(),
                deck: self.job.work.join(format!("timing_{}_{round}_fine.sp", plan.pin)),
                message: format!(
                    "{} {} at slew {} ns and load {} pF: the output edge is still too fast for the finer step",
                    plan.pin,
                    key.input_edge.name(),
                    f64::from_bits(key.slew),
                    f64::from_bits(key.load)
                ),
            });
        }
        self.refined += coarse.len();
        Ok(())
    }

    fn run_keys(&mut self, keys: &[Key], round: &str) -> Result<()> {
        let mut by_pin: BTreeMap<usize, Vec<Key>> = BTreeMap::new();
        for key in keys {
            by_pin.entry(key.pin).or_default().push(*key);
        }
        if by_pin.is_empty() {
            return Ok(());
        }
        let mut decks = Vec::new();
        let mut groups = Vec::new();
        for (pin, list) in &by_pin {
            let mut runs = Vec::new();
            let mut tags = Vec::new();
            for key in list {
                let (tag, text) = self.timing_run(key)?;
                runs.push(text);
                tags.push((tag, 6));
            }
            let name = format!("timing_{}_{round}", self.pins[*pin].pin);
            decks.push(self.deck(&name, "timing and energy", runs, tags.clone())?);
            groups.push((list.clone(), tags));
        }
        let outputs = self.run(&decks, &format!("{} {round}", self.job.cell.name))?;
        for ((list, tags), (output, deck)) in groups.into_iter().zip(outputs.iter().zip(&decks)) {
            for (key, (tag, _)) in list.into_iter().zip(tags) {
                let sample = self.sample_from(&key, &output[&tag], &deck.path)?;
                self.samples.insert(key, sample);
            }
        }
        Ok(())
    }

    fn grid(&self, output: &str) -> Result<&(Vec<f64>, Vec<f64>)> {
        self.job.kit.grid(&self.job.cell.name, output).map_err(Error::Kit)
    }

    fn tables(&self) -> Result<Vec<TablePlan>> {
        let mut plans = Vec::new();
        for output in &self.job.cell.outputs {
            let (slews, loads) = self.grid(&output.name)?;
            for (pin, plan) in self.pins.iter().enumerate() {
                for sense in [Sense::PositiveUnate, Sense::NegativeUnate] {
                    let states: Vec<usize> = plan
                        .states
                        .iter()
                        .enumerate()
                        .filter(|(_, (_, o, s))| *o == output.name && *s == sense)
                        .map(|(k, _)| k)
                        .collect();
                    if states.is_empty() {
                        continue;
                    }
                    for edge in [Edge::Rise, Edge::Fall] {
                        plans.push(TablePlan {
                            output: output.name.clone(),
                            related_pin: plan.pin.clone(),
                            sense,
                            edge,
                            pin,
                            states: states.clone(),
                            slews: slews.clone(),
                            loads: loads.clone(),
                            grown_slews: Vec::new(),
                            grown_loads: Vec::new(),
                            centre_error_pct: 0.0,
                            centre_error_ns: 0.0,
                        });
                    }
                }
            }
        }
        Ok(plans)
    }

    fn key(&self, table: &TablePlan, state: usize, slew: f64, load: f64) -> Key {
        Key {
            pin: table.pin,
            state,
            input_edge: table.input_edge(),
            slew: bits(slew),
            load: bits(load),
        }
    }

    fn wanted(&self, table: &TablePlan) -> BTreeSet<Key> {
        let mut keys = BTreeSet::new();
        let centre_slews = centres(&table.slews);
        let centre_loads = centres(&table.loads);
        for &state in &table.states {
            for &s in &table.slews {
                for &l in &table.loads {
                    keys.insert(self.key(table, state, s, l));
                }
            }
            for &s in &centre_slews {
                for &l in &centre_loads {
                    keys.insert(self.key(table, state, s, l));
                }
            }
        }
        keys
    }

    /// The slowest state's sample at one point, with that state.
    fn slowest_at(&self, table: &TablePlan, slew: f64, load: f64) -> (usize, Sample) {
        let samples: Vec<Sample> = table
            .states
            .iter()
            .map(|&s| self.samples[&self.key(table, s, slew, load)])
            .collect();
        let delays: Vec<f64> = samples.iter().map(|s| s.delay).collect();
        let k = slowest(&delays).expect("a table has a state");
        (table.states[k], samples[k])
    }

    fn matrix(&self, table: &TablePlan, pick: impl Fn(&Sample) -> f64) -> Vec<Vec<f64>> {
        table
            .slews
            .iter()
            .map(|&s| {
                table
                    .loads
                    .iter()
                    .map(|&l| pick(&self.slowest_at(table, s, l).1))
                    .collect()
            })
            .collect()
    }

    /// Checks every centre; grows the table where one misses. True when all centres hold.
    fn check_centres(&self, table: &mut TablePlan) -> bool {
        let delay = self.matrix(table, |s| s.delay);
        let transition = self.matrix(table, |s| s.transition);
        let mut grow_slew = Vec::new();
        let mut grow_load = Vec::new();
        let mut worst_pct: f64 = 0.0;
        let mut worst_ns: f64 = 0.0;
        for i in 0..table.slews.len() - 1 {
            for j in 0..table.loads.len() - 1 {
                let s = 0.5 * (table.slews[i] + table.slews[i + 1]);
                let l = 0.5 * (table.loads[j] + table.loads[j + 1]);
                let (_, centre) = self.slowest_at(table, s, l);
                for (values, simulated) in [(&delay, centre.delay), (&transition, centre.transition)] {
                    let interpolated = bilinear(&table.slews, &table.loads, values, s, l);
                    let error = (interpolated - simulated).abs();
                    if error > worst_ns {
                        worst_ns = error;
                    }
                    worst_pct = worst_pct.max(100.0 * error / simulated.abs().max(1e-9));
                    if centre_misses(interpolated, simulated) {
                        let (on_slew, on_load) = grow_axes(&table.slews, &table.loads, values, i, j);
                        if on_slew {
                            grow_slew.push(s);
                        }
                        if on_load {
                            grow_load.push(l);
                        }
                    }
                }
            }
        }
        table.centre_error_pct = worst_pct;
        table.centre_error_ns = worst_ns;
        if grow_slew.is_empty() && grow_load.is_empty() {
            return true;
        }
        for s in grow_slew {
            insert_sorted(&mut table.slews, s);
            insert_sorted(&mut table.grown_slews, s);
        }
        for l in grow_load {
            insert_sorted(&mut table.loads, l);
            insert_sorted(&mut table.grown_loads, l);
        }
        false
    }

    // Pin capacitance

    fn capacitance(&self) -> Result<Vec<InputPin>> {
        let job = self.job;
        let vdd = job.point.vdd;
        let mut runs = Vec::new();
        let mut tags = Vec::new();
        let mut plan = Vec::new();
        for (p, pin) in self.pins.iter().enumerate() {
            if pin.states.is_empty() {
                return Err(Error::Config(format!(
                    "{} has no side state that makes it switch an output",
                    pin.pin
                )));
            }
            for (s, (side, output, _)) in pin.states.iter().enumerate() {
                let (slews, loads) = self.grid(output)?;
                let slew = slews[REFERENCE_INDEX.min(slews.len() - 1)];
                let load = loads[REFERENCE_INDEX.min(loads.len() - 1)];
                let g = geometry(&job.kit.header, job.point, slew, load, job.step_fraction);
                for edge in [Edge::Rise, Edge::Fall] {
                    let tag = format!("c{p}s{s}{}", edge.name());
                    let (from, to) = match edge {
                        Edge::Rise => (0.0, vdd),
                        Edge::Fall => (vdd, 0.0),
                    };
                    let levels: Vec<String> = side.iter().map(|(q, v)| constant(q, *v, vdd)).collect();
                    let mut fields = BTreeMap::new();
                    fields.insert("tag", tag.clone());
                    fields.insert("levels", levels.join("\n"));
                    fields.insert("pin", pin.pin.clone());
                    fields.insert("from", number(from));
                    fields.insert("to", number(to));
                    fields.insert("start", number(START_S));
                    fields.insert("ramp", number(g.ramp));
                    fields.insert("width", number(2.0 * g.stop));
                    fields.insert("period", number(4.0 * g.stop));
                    fields.insert("output", output.clone());
                    fields.insert("load", number(load * 1e-12));
                    fields.insert("step", number(g.step));
                    fields.insert("stop", number(g.stop));
                    runs.push(self.templates.capacitance.fill(&fields)?);
                    tags.push((tag.clone(), 1));
                    plan.push((p, edge, tag));
                }
            }
        }
        let deck = self.deck("capacitance", "pin capacitance", runs, tags)?;
        let output = self.run(std::slice::from_ref(&deck), "capacitance")?.remove(0);
        let mut pins = Vec::new();
        for (p, pin) in self.pins.iter().enumerate() {
            let mut rise = Vec::new();
            let mut fall = Vec::new();
            for (q, edge, tag) in &plan {
                if *q != p {
                    continue;
                }
                let charge = output[tag][0];
                let farads = charge.abs() / vdd;
                match edge {
                    Edge::Rise => rise.push(farads * 1e12),
                    Edge::Fall => fall.push(farads * 1e12),
                }
            }
            pins.push(InputPin {
                name: pin.pin.clone(),
                rise_capacitance: mean(&rise),
                fall_capacitance: mean(&fall),
            });
        }
        Ok(pins)
    }

    pub fn run_all(mut self) -> Result<Characterized> {
        let job = self.job;
        let leakage = self.leakage()?;
        let inputs = self.capacitance()?;

        let mut tables = self.tables()?;
        let mut wanted = BTreeSet::new();
        for t in &tables {
            wanted.extend(self.wanted(t));
        }
        self.simulate(wanted, "grid")?;

        let mut open: Vec<usize> = (0..tables.len()).collect();
        for round in 1..=GROWTH_ROUNDS + 1 {
            let mut still = Vec::new();
            for &k in &open {
                if !self.check_centres(&mut tables[k]) {
                    still.push(k);
                }
            }
            open = still;
            if open.is_empty() || round > GROWTH_ROUNDS {
                break;
            }
            let mut wanted = BTreeSet::new();
            for &k in &open {
                wanted.extend(self.wanted(&tables[k]));
            }
            self.simulate(wanted, &format!("grown{round}"))?;
        }
        if !open.is_empty() {
            let names: Vec<String> = open
                .iter()
                .map(|&k| {
                    let t = &tables[k];
                    format!(
                        "{} to {} {} ({}): centre error {:.2}% ({:.2} ps)",
                        t.related_pin,
                        t.output,
                        t.edge.name(),
                        t.sense.liberty_name(),
                        t.centre_error_pct,
                        t.centre_error_ns * 1e3
                    )
                })
                .collect();
            return Err(Error::Simulation {
                cell: job.cell.name.clone(),
                point: job.point.name.clone(),
                deck: job.work.clone(),
                message: format!(
                    "after {GROWTH_ROUNDS} growth rounds these tables still miss a centre: {}",
                    names.join("; ")
                ),
            });
        }

        let (outputs, records) = self.assemble(&tables)?;
        let model = CellModel {
            name: job.cell.name.clone(),
            area: *job
                .kit
                .areas
                .get(&job.cell.name)
                .ok_or_else(|| Error::Kit(format!("no LEF area for {}", job.cell.name)))?,
            leakage,
            inputs,
            outputs,
        };
        let sidecar = Sidecar {
            generator: format!("Generated by uxtc characterize {}", env!("CARGO_PKG_VERSION")),
            note: crate::extrapolation_note(job.point).map(str::to_string),
            cell: job.cell.name.clone(),
            point: job.point.clone(),
            tables: records,
        };
        Ok(Characterized {
            model,
            sidecar,
            refined: self.refined,
        })
    }

    fn assemble(&self, tables: &[TablePlan]) -> Result<(Vec<OutputPin>, Vec<TableRecord>)> {
        let job = self.job;
        let mut outputs = Vec::new();
        let mut records = Vec::new();
        for output in &job.cell.outputs {
            let (_, loads) = self.grid(&output.name)?;
            let mut arcs = Vec::new();
            for pair in tables.chunks(2) {
                let (rise, fall) = (&pair[0], &pair[1]);
                if rise.output != output.name {
                    continue;
                }
                let table = |t: &TablePlan, pick: fn(&Sample) -> f64| Table {
                    index_1: t.slews.clone(),
                    index_2: t.loads.clone(),
                    values: self.matrix(t, pick),
                };
                arcs.push(Arc {
                    related_pin: rise.related_pin.clone(),
                    sense: rise.sense,
                    cell_rise: table(rise, |s| s.delay),
                    rise_transition: table(rise, |s| s.transition),
                    cell_fall: table(fall, |s| s.delay),
                    fall_transition: table(fall, |s| s.transition),
                    rise_power: table(rise, |s| s.energy),
                    fall_power: table(fall, |s| s.energy),
                });
                for t in [rise, fall] {
                    records.push(self.record(t));
                }
            }
            outputs.push(OutputPin {
                name: output.name.clone(),
                function: output.function.clone(),
                max_capacitance: *loads.last().expect("grid has loads"),
                arcs,
            });
        }
        Ok((outputs, records))
    }

    fn record(&self, table: &TablePlan) -> TableRecord {
        let mut set = vec![0usize; table.states.len()];
        let mut spread = vec![(f64::INFINITY, f64::NEG_INFINITY); table.states.len()];
        for &s in &table.slews {
            for &l in &table.loads {
                let (winner, best) = self.slowest_at(table, s, l);
                for (k, &state) in table.states.iter().enumerate() {
                    if state == winner {
                        set[k] += 1;
                    }
                    let d = self.samples[&self.key(table, state, s, l)].delay;
                    let pct = 100.0 * (d - best.delay) / best.delay.abs().max(1e-9);
                    spread[k].0 = spread[k].0.min(pct);
                    spread[k].1 = spread[k].1.max(pct);
                }
            }
        }
        let counts: Vec<f64> = set.iter().map(|&c| c as f64).collect();
        let main = slowest(&counts).expect("a table has a state");
        let plan = &self.pins[table.pin];
        TableRecord {
            output: table.output.clone(),
            related_pin: table.related_pin.clone(),
            sense: table.sense,
            edge: table.edge,
            state: plan.states[table.states[main]].0.clone(),
            states: table
                .states
                .iter()
                .enumerate()
                .map(|(k, &state)| StateRecord {
                    state: plan.states[state].0.clone(),
                    points_set: set[k],
                    spread_pct: (round(spread[k].0, 1), round(spread[k].1, 1)),
                })
                .collect(),
            grown_slews: table.grown_slews.clone(),
            grown_loads: table.grown_loads.clone(),
            centre_error_pct: round(table.centre_error_pct, 2),
            centre_error_ns: round(table.centre_error_ns, 5),
        }
    }
}

/// Sidecar figures are rounded so that the last digits of a rerun on another host
/// cannot make a committed sidecar differ from the rebuilt one.
fn round(value: f64, decimals: i32) -> f64 {
    let scale = 10f64.powi(decimals);
    (value * scale).round() / scale
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })
}

/// Largest delay change between two step settings, in ns, with its run name.
pub fn largest_change(coarse: &[(String, f64)], fine: &[(String, f64)]) -> Result<(String, f64)> {
    if coarse.len() != fine.len() || coarse.is_empty() {
        return Err(Error::Other("the two step settings gave different runs".into()));
    }
    let mut worst = (String::new(), -1.0);
    for ((name, a), (other, b)) in coarse.iter().zip(fine) {
        if name != other {
            return Err(Error::Other(format!("run {name} has no partner ({other})")));
        }
        let change = (a - b).abs();
        if change > worst.1 {
            worst = (name.clone(), change);
        }
    }
    Ok(worst)
}

/// Limit on the delay change when the time step is halved.
pub const STEP_CHANGE_NS: f64 = 0.0005;

impl Characterizer<'_> {
    /// Delays of every side state, edge and load at the smallest slew of the grid.
    pub fn smallest_slew_delays(&mut self) -> Result<Vec<(String, f64)>> {
        let tables = self.tables()?;
        let mut wanted = BTreeSet::new();
        for t in &tables {
            let slew = t.slews[0];
            for &state in &t.states {
                for &load in &t.loads {
                    wanted.insert(self.key(t, state, slew, load));
                }
            }
        }
        let keys: Vec<Key> = wanted.iter().copied().collect();
        let n = self.job.cell.inputs.len();
        for code in 0..(1usize << n) {
            let values: Vec<bool> = (0..n).map(|k| code >> (n - 1 - k) & 1 == 1).collect();
            // Energy is not compared here; a zero leakage keeps the sample builder whole.
            self.leakage_w.insert(values, 0.0);
        }
        self.simulate(wanted, "step")?;
        Ok(keys
            .iter()
            .map(|k| {
                let plan = &self.pins[k.pin];
                let name = format!(
                    "{} {} {:?} load {}",
                    plan.pin,
                    k.input_edge.name(),
                    plan.states[k.state].0,
                    f64::from_bits(k.load)
                );
                (name, self.samples[k].delay)
            })
            .collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn a21oi() -> (crate::config::Config, std::path::PathBuf) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = crate::config::Config::load(&root.join("config")).unwrap();
        let scratch = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/netlists");
        std::fs::create_dir_all(&scratch).unwrap();
        (config, scratch)
    }

    #[test]
    fn extracted_netlist_gives_the_port_order() {
        let (config, _) = a21oi();
        let cell = config.cell("a21oi_1").unwrap();
        let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sky130_fd_sc_hd__a21oi_1.spice");
        let ports = subckt_ports(&netlist, cell).unwrap();
        assert_eq!(ports.len(), 8);
    }

    #[test]
    fn missing_netlist_fails_naming_it() {
        let (config, scratch) = a21oi();
        let cell = config.cell("a21oi_1").unwrap();
        let error = subckt_ports(&scratch.join("absent.spice"), cell)
            .unwrap_err()
            .to_string();
        assert!(error.contains("absent.spice"), "{error}");
    }

    #[test]
    fn garbled_netlists_fail() {
        let (config, scratch) = a21oi();
        let cell = config.cell("a21oi_1").unwrap();
        let cases = [
            (
                "other_cell.spice",
                ".subckt sky130_fd_sc_hd__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X\n.ends\n",
            ),
            (
                "missing_port.spice",
                ".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR\n.ends\n",
            ),
            (
                "extra_port.spice",
                ".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y\n.ends\n",
            ),
            (
                "repeated_port.spice",
                ".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y Y\n.ends\n",
            ),
            ("empty.spice", ""),
        ];
        for (name, text) in cases {
            let path = scratch.join(name);
            std::fs::write(&path, text).unwrap();
            assert!(subckt_ports(&path, cell).is_err(), "{name} was accepted");
        }
    }

    #[test]
    fn slowest_picks_the_largest_in_either_order() {
        assert_eq!(slowest(&[0.10, 0.12]), Some(1));
        assert_eq!(slowest(&[0.12, 0.10]), Some(0));
        assert_eq!(slowest(&[0.11, 0.11]), Some(0));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn centre_rule_is_2_5_percent_or_1_ps() {
        // 2.5% of 0.2 ns is 5 ps
        assert!(!centre_misses(0.2049, 0.2));
        assert!(centre_misses(0.2051, 0.2));
        assert!(centre_misses(0.1949, 0.2));
        // below 40 ps the 1 ps floor rules
        assert!(!centre_misses(0.0209, 0.02));
        assert!(centre_misses(0.0211, 0.02));
        assert!(centre_misses(0.0189, 0.02));
    }

    #[test]
    fn gmin_rule_is_5_percent_or_1_pw() {
        // 5% of 100 pW is 5 pW
        assert!(!gmin_sensitive(100e-12, 104.9e-12));
        assert!(gmin_sensitive(100e-12, 105.1e-12));
        assert!(!gmin_sensitive(100e-12, 95.1e-12));
        assert!(gmin_sensitive(100e-12, 94.9e-12));
        // below 20 pW the 1 pW floor rules
        assert!(!gmin_sensitive(2.0e-12, 2.9e-12));
        assert!(gmin_sensitive(2.0e-12, 3.1e-12));
        assert!(gmin_sensitive(3.1e-12, 2.0e-12));
    }

    #[test]
    fn curvature_picks_the_bent_axis() {
        let slews = vec![0.0, 1.0, 2.0];
        let loads = vec![0.0, 1.0, 2.0];
        // quadratic along slew, linear along load
        let bent_slew: Vec<Vec<f64>> = slews
            .iter()
            .map(|s| loads.iter().map(|l| 0.1 * s * s + 0.01 * l).collect())
            .collect();
        assert_eq!(grow_axes(&slews, &loads, &bent_slew, 0, 0), (true, false));
        let bent_load: Vec<Vec<f64>> = slews
            .iter()
            .map(|s| loads.iter().map(|l| 0.01 * s + 0.1 * l * l).collect())
            .collect();
        assert_eq!(grow_axes(&slews, &loads, &bent_load, 1, 1), (false, true));
        // h^2/8 times the second derivative 0.2 is 0.025
        assert!((curvature_error(&slews, &[0.0, 0.1, 0.4], 1) - 0.025).abs() < 1e-12);
    }

    #[test]
    fn growth_inserts_each_midpoint_once() {
        let mut index = vec![0.01, 0.05, 0.2];
        insert_sorted(&mut index, 0.03);
        insert_sorted(&mut index, 0.03);
        assert_eq!(index, vec![0.01, 0.03, 0.05, 0.2]);
        assert_eq!(centres(&[0.0, 1.0, 3.0]), vec![0.5, 2.0]);
    }

    #[test]
    fn step_change_picks_the_largest_in_either_order() {
        let a = vec![("r1".to_string(), 0.100), ("r2".to_string(), 0.200)];
        let b = vec![("r1".to_string(), 0.1004), ("r2".to_string(), 0.2001)];
        assert_eq!(largest_change(&a, &b).unwrap().0, "r1");
        let a2 = vec![("r1".to_string(), 0.100), ("r2".to_string(), 0.200)];
        let b2 = vec![("r1".to_string(), 0.1001), ("r2".to_string(), 0.2004)];
        assert_eq!(largest_change(&a2, &b2).unwrap().0, "r2");
        assert!(largest_change(&a, &b[..1]).is_err());
        assert!(largest_change(&[], &[]).is_err());
    }

    fn header() -> Header {
        Header {
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            leakage_power_unit: "1nW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
        }
    }

    #[test]
    fn stop_time_covers_the_ramp_and_the_edge() {
        let header = header();
        let point = Point {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
        };
        // a 60 ps slew from 20 to 80% is a 100 ps ramp from rail to rail
        let g = geometry(&header, &point, 0.06, 0.001, STEP_FRACTION);
        assert!((g.ramp - 100e-12).abs() < 1e-18);
        assert!((g.step - STEP_FRACTION * 80e-12).abs() < 1e-18);
        assert!(g.stop > START_S + g.ramp + 5.0 * 80e-12);

        // the step follows the nominal edge, and the stop time the slow one at -40 C
        let cold = Point { temp: -40.0, ..point };
        let slow = geometry(&header, &cold, 1.5, 0.1, STEP_FRACTION);
        assert!((slow.step - STEP_FRACTION * nominal_edge(0.1)).abs() < 1e-18);
        assert!(slow.stop > START_S + slow.ramp + SETTLE_EDGES * 2.0 * nominal_edge(0.1) * 0.999);
    }

    #[test]
    fn step_rule_is_twice_the_fraction_of_the_measured_edge() {
        let edge = 400e-12;
        let limit = STEP_MARGIN * STEP_FRACTION * edge;
        assert!(!step_too_coarse(limit * 0.999, edge, STEP_FRACTION));
        assert!(step_too_coarse(limit * 1.001, edge, STEP_FRACTION));
        assert!(step_too_coarse(limit, edge * 0.999, STEP_FRACTION));
    }

    #[test]
    fn measured_edge_spans_rail_to_rail() {
        let header = header();
        assert!((measured_edge(&header, 0.06) - 100e-12).abs() < 1e-18);
    }
}
