mod arc_delay;
mod capacitance;
mod energy;
mod estimate;
mod grid;
mod growth;
mod judge;
mod leakage;
mod output;
mod power_growth;
mod printed;
mod provenance;
mod ramp;
mod rounds;
mod sidecar;
mod states;
pub mod step_check;
mod still;
mod still_deck;
mod still_judge;
mod timing_deck;
mod transient;

pub use arc_delay::{ArcDelay, Delay};
pub use growth::{centre_misses, curvature_error, grow_axes};
pub use judge::{
    MINIMUM_WINDOW_S, PILOT_ROUNDS, QUIET_FRACTION, SETTLED_FRACTION, STEP_FRACTION, STEP_MARGIN, STOP_MARGIN,
    WINDOW_EDGES, step_too_coarse, window_end, window_too_short,
};
pub use leakage::gmin_sensitive;
pub use output::{Written, generated_json, header_comment, write_cell_point};
pub use power_growth::{ENERGY_TOLERANCE, PowerPlan};
pub use provenance::{Provenance, command_line, run_commit, version_line};
pub use ramp::{START_S, ramp, ramp_points};
pub use sidecar::{Sidecar, StateRecord, TableRecord, Tail};
pub use states::{slowest, subckt_ports, worst};
pub use still::{still_states, still_window};
pub use transient::{Setting, stopped_early, transient_fields};

use crate::config::{CellSpec, Config};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::model::{CellModel, Point};
use crate::spice::deck::number;
use crate::spice::pool::Outcome;
use crate::spice::{Circuit, Run, Simulator, Template};
use grid::Sampled;
use states::{Key, PinPlan};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

// We allow 1000 Newton iterations for an operating point in every run, against ngspice's
// default of 100. At 100, mux2_2 with A0 and A1 high and S low at tt_n40C_1v80 and gmin
// 1e-18 does not converge, as gmin and source stepping both fail, and at 1000 it does
// (mux2_2_leakage_converges_at_the_cold_point, run once with 100).
pub const DC_ITERATIONS: usize = 1000;

pub struct Job<'a> {
    pub config: &'a Config,
    pub kit: &'a Kit,
    pub point: &'a Point,
    pub cell: &'a CellSpec,
    pub netlist: PathBuf,
    pub decks: PathBuf,
    pub work: PathBuf,
}

impl<'a> Job<'a> {
    /// Netlist is CELL.spice in `netlists`
    pub fn new(
        config: &'a Config,
        kit: &'a Kit,
        point: &'a Point,
        cell: &'a CellSpec,
        netlists: &Path,
        decks: &Path,
        work: PathBuf,
    ) -> Job<'a> {
        Job {
            config,
            kit,
            point,
            cell,
            netlist: netlists.join(format!("{}.spice", cell.name)),
            decks: decks.to_path_buf(),
            work,
        }
    }
}

/// Run summary of one cell point
#[derive(Debug, Default, Clone)]
pub struct Counts {
    pub transients: usize,
    pub operating_points: usize,
    pub time_points: usize,
    pub pilots: usize,
    pub coarse_step_reruns: usize,
    pub short_window_reruns: usize,
}

/// A cell point ready to write
pub struct Characterized {
    pub model: CellModel,
    pub tables: Vec<TableRecord>,
    pub power_tables: Vec<PowerPlan>,
    /// digest of the model's inputs
    pub inputs: String,
    pub counts: Counts,
}

/// Deck templates under the library digest
pub const TEMPLATES: [&str; 6] = [
    "cell.sp",
    "timing_run.sp",
    "timing_edge.sp",
    "timing_crossing.sp",
    "leakage_run.sp",
    "still_run.sp",
];

struct Templates {
    cell: Template,
    timing: Template,
    timing_edge: Template,
    timing_crossing: Template,
    leakage: Template,
    still: Template,
}

pub struct Characterizer<'a> {
    job: &'a Job<'a>,
    simulator: &'a Simulator,
    templates: Templates,
    circuit: Circuit,
    pins: Vec<PinPlan>,
    /// Load in farads on an output while another output's table runs. We take the smallest
    /// of its own index, where the other output's table is slowest.
    fixed_loads: BTreeMap<String, f64>,
    still: still::StillPlan,
    samples: HashMap<Key, Sampled>,
    leakage_w: BTreeMap<Vec<bool>, f64>,
    counts: Counts,
}

impl<'a> Characterizer<'a> {
    pub fn new(job: &'a Job<'a>, simulator: &'a Simulator) -> Result<Characterizer<'a>> {
        // templates and threshold check
        let [cell, timing, timing_edge, timing_crossing, leakage, still] = TEMPLATES;
        let templates = Templates {
            cell: Template::load(&job.decks, cell)?,
            timing: Template::load(&job.decks, timing)?,
            timing_edge: Template::load(&job.decks, timing_edge)?,
            timing_crossing: Template::load(&job.decks, timing_crossing)?,
            leakage: Template::load(&job.decks, leakage)?,
            still: Template::load(&job.decks, still)?,
        };
        ramp::thresholds_hold(&job.kit.header)
            .map_err(|message| Error::Kit(format!("{} at {}: {message}", job.cell.name, job.point.name)))?;

        // ports, circuit and fixed loads
        let ports = subckt_ports(&job.netlist, job.cell)?;
        let pins = states::pin_plans(job.cell)?;
        let circuit = circuit(job, &templates.cell, &ports)?;
        let fixed_loads = job
            .cell
            .outputs
            .iter()
            .map(|o| {
                let (_, loads) = job.kit.grid(&job.cell.name, &o.name).map_err(Error::Kit)?;
                let smallest = smallest_load(loads).ok_or_else(|| Error::Kit(format!("{} has no loads", o.name)))?;
                Ok((o.name.clone(), smallest * 1e-12))
            })
            .collect::<Result<BTreeMap<_, _>>>()?;

        // still states of each input
        let still = job
            .cell
            .inputs
            .iter()
            .map(|pin| still_states(job.cell, pin))
            .collect::<Result<Vec<_>>>()?;

        Ok(Characterizer {
            job,
            simulator,
            templates,
            circuit,
            pins,
            fixed_loads,
            still,
            samples: HashMap::new(),
            leakage_w: BTreeMap::new(),
            counts: Counts::default(),
        })
    }

    /// Failures name cell, point and deck
    fn run(&self, runs: &[Run], label: &str) -> Result<Vec<Outcome>> {
        self.simulator
            .run_all(&self.circuit, runs, &format!("{} {label}", self.job.cell.short_name()))
            .map_err(|e| self.failure(e.to_string()))
    }

    fn failure(&self, message: String) -> Error {
        Error::Simulation {
            cell: self.job.cell.name.clone(),
            point: self.job.point.name.clone(),
            circuit: self.circuit.path.clone(),
            message,
        }
    }

    /// Failure with the run's own deck
    fn failed_run(&self, run: &Run, message: String) -> Error {
        match self.circuit.write_failed(run, "") {
            Ok(deck) => self.failure(format!("{message} (deck {})", deck.display())),
            Err(e) => self.failure(format!("{message} (deck not written: {e})")),
        }
    }

    pub fn run_all(mut self) -> Result<Characterized> {
        let job = self.job;

        // leakage states
        let leakage = self.leakage()?;

        // timing tables
        let mut tables = self.tables()?;
        self.grid(&tables)?;
        let centres: BTreeSet<Key> = tables.iter().flat_map(|t| self.centre_keys(t)).collect();
        self.measure_inside(&tables, centres, "centres")?;
        self.grow(&mut tables)?;

        // energy tables
        let mut power_tables = self.power_plans()?;
        self.grow_power(&tables, &mut power_tables)?;

        // energy tails
        let tails = self.tails(&tables)?;

        // input capacitance and still power
        let mut inputs = self.capacitance()?;
        for (input, powers) in inputs.iter_mut().zip(self.still_power()?) {
            input.internal_power = powers;
        }

        // cell model
        let (outputs, records) = self.assemble(&tables, &tails, &power_tables)?;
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
        Ok(Characterized {
            model,
            tables: records,
            power_tables,
            inputs: crate::digest::inputs(&job.config.folder, &job.decks, &job.netlist)?,
            counts: self.counts,
        })
    }
}

fn circuit(job: &Job, template: &Template, ports: &[String]) -> Result<Circuit> {
    // placeholders that each run sets again
    let sources: Vec<String> = job
        .cell
        .inputs
        .iter()
        .map(|p| format!("vin_{p} {p} 0 pwl(0 0 1 0)"))
        .collect();
    let loads: Vec<String> = job
        .cell
        .outputs
        .iter()
        .map(|o| format!("cload_{0} {0} 0 1e-15", o.name))
        .collect();

    // template fields
    let mut fields = BTreeMap::new();
    fields.insert("cell", job.cell.name.clone());
    // title carries the cold mark
    fields.insert(
        "point",
        format!("{}{}", job.point.name, job.point.extrapolation_suffix()),
    );
    fields.insert("models", job.config.kit.models.display().to_string());
    fields.insert("process", job.point.process.clone());
    fields.insert("netlist", absolute(&job.netlist)?.display().to_string());
    fields.insert("temp", format!("{}", job.point.temp));
    fields.insert("vdd", number(job.point.vdd));
    fields.insert("sources", sources.join("\n"));
    fields.insert("ports", ports.join(" "));
    fields.insert("loads", loads.join("\n"));
    Ok(Circuit {
        path: job.work.join("circuit.sp"),
        text: template.fill(&fields)?,
        includes: vec![job.netlist.clone()],
    })
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })
}

fn level(value: bool, vdd: f64) -> String {
    if value { number(vdd) } else { number(0.0) }
}

/// Written as a PWL so that a later run can alter the source again.
fn constant(pin: &str, value: bool, vdd: f64) -> String {
    let v = level(value, vdd);
    format!("alter @vin_{pin}[pwl] = [ 0 {v} 1 {v} ]")
}

fn smallest_load(loads: &[f64]) -> Option<f64> {
    loads.iter().copied().min_by(f64::total_cmp)
}

/// None when empty or not finite
fn mean(values: &[f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    mean.is_finite().then_some(mean)
}

#[cfg(test)]
mod tests {
    use super::transient::Setting;
    use super::*;
    use crate::model::Edge;

    /// Case R19 of the Design review. a21oi_1 A1 falling at tt_n40C_1v20 into 0.5 fF gives
    /// 502.6 ps at ngspice's default gmin, and 528.8 ps after a leakage run has left gmin at
    /// 1e-18. The run must give the same output alone and after such a run in the same process.
    #[test]
    fn a_run_gives_the_same_output_alone_and_after_a_leakage_run() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(&root.join("config")).unwrap();
        let point = config.point("tt_n40C_1v20", false).unwrap();
        let cell = config.cell("a21oi_1").unwrap();
        let kit = crate::kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name)).unwrap();
        let scratch = root.join("target/tmp/independence");
        let _ = std::fs::remove_dir_all(&scratch);

        // alone, then after a leakage run
        let mut outputs = Vec::new();
        for group in ["alone", "grouped"] {
            let folder = scratch.join(group);
            let simulator = Simulator::new(&folder.join("run"), &folder.join("cache"), &config.kit.models, 1).unwrap();
            let job = Job {
                config: &config,
                kit: &kit,
                point,
                cell,
                netlist: root.join("tests/cases/sky130_fd_sc_hd__a21oi_1.spice"),
                decks: root.join("decks"),
                work: folder.join("decks"),
            };
            let characterizer = Characterizer::new(&job, &simulator).unwrap();
            let key = Key {
                pin: 0,
                state: 0,
                input_edge: Edge::Fall,
                slew: 0.01f64.to_bits(),
                load: 0.0005f64.to_bits(),
            };
            let setting = Setting {
                step: 2e-12,
                stop: 3e-9,
            };
            let timing = characterizer.timing_run(&key, &setting, "a1_fall").unwrap();

            // leakage run first
            let mut runs = Vec::new();
            if group == "grouped" {
                let mut fields = BTreeMap::new();
                fields.insert("tag", "leak".to_string());
                fields.insert("levels", constant("A1", false, point.vdd));
                fields.insert("gmin", "1e-18".to_string());
                fields.insert("reltol", "1e-3".to_string());
                fields.insert("itl1", DC_ITERATIONS.to_string());
                fields.insert("power_terms", "v(VPWR)*i(vpwr)".to_string());
                runs.push(Run {
                    tag: "leak".into(),
                    text: characterizer.templates.leakage.fill(&fields).unwrap(),
                    outcomes: vec![("leak".into(), 1)],
                    // the largest cost puts the leakage run first on the one worker
                    cost: 2e9,
                });
            }

            // run, loading the models once
            runs.push(timing);
            let results = characterizer.run(&runs, group).unwrap();
            assert_eq!(
                simulator.summary.model_loads.load(std::sync::atomic::Ordering::Relaxed),
                1
            );
            outputs.push(results.last().unwrap().clone());
        }

        // same output, near 502.6 ps
        assert_eq!(outputs[0], outputs[1]);
        let delay_ps = outputs[0].1[0] * 1e12;
        assert!((delay_ps - 502.6).abs() < 2.0, "A1 fall delay {delay_ps} ps");
    }

    /// The first line of the circuit heads every deck and printed output that a run writes,
    /// and every cache entry, so a point below -40 C names its mark in each of them.
    #[test]
    fn the_circuit_of_a_point_below_minus_40_carries_the_mark() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(&root.join("tests/cases/config_cold")).unwrap();
        let cell = config.cell("inv_1").unwrap();
        let kit = crate::kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name)).unwrap();
        for (name, marked) in [("tt_n41C_1v80", true), ("tt_n40C_1v80", false)] {
            let point = config.point(name, true).unwrap();
            let job = Job::new(
                &config,
                &kit,
                point,
                cell,
                &root.join("tests/cases"),
                &root.join("decks"),
                root.join("target/tmp/cold_circuit").join(name),
            );
            let template = Template::load(&job.decks, TEMPLATES[0]).unwrap();
            let ports = subckt_ports(&job.netlist, cell).unwrap();
            let circuit = circuit(&job, &template, &ports).unwrap();
            assert_eq!(
                circuit.title().contains("model extrapolation below -40 C"),
                marked,
                "{}",
                circuit.title()
            );
            let run = Run {
                tag: "probe".into(),
                text: "op\n".into(),
                outcomes: vec![("probe".into(), 1)],
                cost: 1.0,
            };
            let deck = circuit.write_failed(&run, "printed\n").unwrap();
            for file in [deck.clone(), deck.with_extension("out")] {
                let text = std::fs::read_to_string(&file).unwrap();
                assert_eq!(
                    text.contains("model extrapolation below -40 C"),
                    marked,
                    "{}",
                    file.display()
                );
            }
        }
    }

    #[test]
    fn a_mean_of_nothing_or_of_a_value_that_is_not_a_number_is_none() {
        assert_eq!(mean(&[1.0, 2.0]), Some(1.5));
        assert_eq!(mean(&[-2.0]), Some(-2.0));
        assert_eq!(mean(&[]), None);
        assert_eq!(mean(&[1.0, f64::NAN]), None);
        assert_eq!(mean(&[f64::INFINITY, 1.0]), None);
    }

    #[test]
    fn the_fixed_load_is_the_smallest_of_the_index_in_either_order() {
        assert_eq!(smallest_load(&[0.0005, 0.0013, 0.15]), Some(0.0005));
        assert_eq!(smallest_load(&[0.15, 0.0013, 0.0005]), Some(0.0005));
        assert_eq!(smallest_load(&[]), None);
    }

    /// Characteriser in its own scratch folder
    fn with_characterizer(
        point: &str,
        cell: &str,
        netlists: &str,
        scratch: &str,
        check: impl FnOnce(&mut Characterizer),
    ) {
        with_kit(point, cell, netlists, scratch, None, |characterizer, _| {
            check(characterizer)
        });
    }

    /// At tt_025C_1v80 under another kit header
    pub(super) fn with_header(
        header: crate::model::Header,
        cell: &str,
        scratch: &str,
        check: impl FnOnce(&mut Characterizer, &Kit),
    ) {
        with_kit("tt_025C_1v80", cell, "tests/cases", scratch, Some(header), check);
    }

    fn with_kit(
        point: &str,
        cell: &str,
        netlists: &str,
        scratch: &str,
        header: Option<crate::model::Header>,
        check: impl FnOnce(&mut Characterizer, &Kit),
    ) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(&root.join("config")).unwrap();
        let point = config.point(point, false).unwrap();
        let cell = config.cell(cell).unwrap();
        let mut kit = crate::kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name)).unwrap();
        if let Some(header) = header {
            kit.header = header;
        }
        let folder = root.join("target/tmp").join(scratch);
        let _ = std::fs::remove_dir_all(&folder);
        let simulator = Simulator::new(&folder.join("run"), &folder.join("cache"), &config.kit.models, 2).unwrap();
        let job = Job::new(
            &config,
            &kit,
            point,
            cell,
            &root.join(netlists),
            &root.join("decks"),
            folder.join("decks"),
        );
        let mut characterizer = Characterizer::new(&job, &simulator).unwrap();
        check(&mut characterizer, &kit);
        simulator.finish().unwrap();
    }

    #[test]
    fn a_header_without_a_fall_slew_span_fails_the_cell_point() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(&root.join("config")).unwrap();
        let point = config.point("tt_025C_1v80", false).unwrap();
        let cell = config.cell("inv_1").unwrap();
        let mut kit = crate::kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name)).unwrap();
        kit.header.slew_upper_threshold_pct_fall = kit.header.slew_lower_threshold_pct_fall;
        let folder = root.join("target/tmp/no_span");
        let simulator = Simulator::new(&folder.join("run"), &folder.join("cache"), &config.kit.models, 1).unwrap();
        let job = Job::new(
            &config,
            &kit,
            point,
            cell,
            &root.join("tests/cases"),
            &root.join("decks"),
            folder.join("decks"),
        );
        let Err(error) = Characterizer::new(&job, &simulator) else {
            panic!("a header without a fall slew span was taken")
        };
        let error = error.to_string();
        assert!(error.contains("sky130_fd_sc_hd__inv_1 at tt_025C_1v80"), "{error}");
        assert!(error.contains("fall slew thresholds"), "{error}");
    }

    /// At 100 Newton iterations, mux2_2's operating point with A0 and A1 high and S low at
    /// gmin 1e-18 does not converge at tt_n40C_1v80, as gmin and source stepping both fail.
    /// At 1000 every state must converge and pass the gmin rule.
    #[test]
    fn mux2_2_leakage_converges_at_the_cold_point() {
        with_characterizer(
            "tt_n40C_1v80",
            "mux2_2",
            "tests/cases",
            "cold_leakage",
            |characterizer| {
                let states = characterizer.leakage().unwrap();
                let state = states.iter().find(|s| s.when == "A0&A1&!S").unwrap();
                // nW, between 4 and 7 pW
                assert!(state.value > 0.004 && state.value < 0.007, "{}", state.value);
            },
        );
    }

    /// With A, B and CIN high, every PMOS device of fa_1 is off, and the four nodes between
    /// them in the series stacks kept Newton from converging at gmin 1e-18 at tt_n40C_1v80,
    /// where ngspice's transient fallback printed about 1 uW. The circuit's 1e-18 S shunt
    /// gives them a DC path, and the state must converge near its 12.24 pW at 1e-15.
    #[test]
    fn fa_1_leakage_converges_at_the_cold_point_with_the_shunt() {
        with_characterizer("tt_n40C_1v80", "fa_1", "tests/cases", "cold_fa_1", |characterizer| {
            let states = characterizer.leakage().unwrap();
            let state = states.iter().find(|s| s.when == "A&B&CIN").unwrap();
            // nW, between 11 and 13 pW
            assert!(state.value > 0.011 && state.value < 0.013, "{}", state.value);
        });
    }

    /// With Sparse 1.3 the operating point of a21oi_1 with every input high at gmin 1e-18
    /// does not converge at tt_n40C_1v20, and ngspice's transient fallback gives a value that
    /// the gmin rule refuses. The leakage deck takes KLU, which converges it.
    #[test]
    fn a21oi_1_leakage_converges_at_the_cold_low_point() {
        with_characterizer(
            "tt_n40C_1v20",
            "a21oi_1",
            "tests/cases",
            "cold_low_leakage",
            |characterizer| {
                let states = characterizer.leakage().unwrap();
                let state = states.iter().find(|s| s.when == "A1&A2&B1").unwrap();
                // nW, between 4 and 8 fW
                assert!(state.value > 4e-6 && state.value < 8e-6, "{}", state.value);
            },
        );
    }

    /// fa_1 is left out at tt_n40C_1v20. Neither the shunt nor KLU converges its operating
    /// point with A, B and CIN high at gmin 1e-18 there.
    #[test]
    fn fa_1_cold_low_leakage_fails_with_the_deck() {
        with_characterizer(
            "tt_n40C_1v20",
            "fa_1",
            "tests/cases",
            "cold_low_fa_1",
            |characterizer| {
                let error = characterizer.leakage().unwrap_err().to_string();
                assert!(error.contains("did not converge"), "{error}");
                assert!(error.contains("failed/leak7b.sp"), "{error}");
            },
        );
    }

    /// In this fa_1 netlist SUM is held low. An edge of A with B high and CIN low must switch
    /// SUM as well as COUT, so the run fails the cell with its deck.
    #[test]
    fn an_output_that_should_switch_and_stays_still_fails_with_the_deck() {
        with_characterizer(
            "tt_025C_1v80",
            "fa_1",
            "tests/cases/stuck_sum",
            "stuck_sum",
            |characterizer| {
                let state = characterizer.pins[0]
                    .states
                    .iter()
                    .position(|(side, output, _)| output == "COUT" && side["B"] && !side["CIN"])
                    .unwrap();
                for input_edge in [Edge::Rise, Edge::Fall] {
                    let key = Key {
                        pin: 0,
                        state,
                        input_edge,
                        slew: 0.1f64.to_bits(),
                        load: 0.01f64.to_bits(),
                    };
                    let error = characterizer.pilots(&[key]).unwrap_err().to_string();
                    let deck = error
                        .split("(deck ")
                        .nth(1)
                        .and_then(|rest| rest.split(')').next())
                        .unwrap_or_else(|| panic!("no deck in: {error}"));
                    assert!(Path::new(deck).exists(), "{error}");
                    assert!(error.contains("sky130_fd_sc_hd__fa_1"), "{error}");
                    // SUM should fall to where it is held, so its measures find no crossing. A
                    // SUM that should rise never crosses, and the pilots run out of tries.
                    let reason = match input_edge {
                        Edge::Rise => "failed measure",
                        Edge::Fall => "still not crossed",
                    };
                    assert!(error.contains(reason), "{error}");
                }
            },
        );
    }
}
