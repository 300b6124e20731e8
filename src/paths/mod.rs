pub mod deck;
pub mod netlist;
pub mod report;

use crate::characterize::{SETTLED_FRACTION, STEP_FRACTION, Setting, step_too_coarse, stopped_early, subckt_ports};
use crate::config::{CellSpec, Config};
use crate::designs::{self, Design, MINIMUM_STAGES, library_cells, run_tool, short};
use crate::error::{Error, Result, read_text, write_text};
use crate::function;
use crate::kit;
use crate::liberty::{parser, reader};
use crate::model::{CellModel, Edge, Header, Point};
use crate::spice::{Simulator, Template};
use deck::{Boundary, Cell, Cells, Operating, PathDeck, SideTable, Templates};
use netlist::Linked;
use rayon::prelude::*;
use report::PathReport;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// Paths that OpenSTA reports per variant, one an endpoint, and the longest of six stages
// or more that we keep
pub const REPORTED: usize = 20;
pub const KEPT: usize = 2;

// The deck's input transition against OpenSTA's
pub const INPUT_SLEW_SHARE: f64 = 0.01;

// The gate
pub const RETIMED_SHARE: f64 = 0.10;
pub const ORDINARY_SHARE: f64 = 0.10;

/// Folders of the path step
pub struct Folders {
    pub libraries: PathBuf,
    pub designs: PathBuf,
    pub scripts: PathBuf,
    pub decks: PathBuf,
    pub netlists: PathBuf,
    pub build: PathBuf,
}

/// One stage of a timed path in both tools, ns
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct StageTiming {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub input_edge: Edge,
    pub output: String,
    pub output_edge: Edge,
    pub ordinary_ns: f64,
    pub retimed_ns: f64,
    pub ngspice_ns: f64,
}

/// One kept path in both tools, ns
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Timed {
    pub design: String,
    pub point: String,
    /// rank by OpenSTA's arrival among the kept paths
    pub rank: usize,
    pub startpoint: String,
    pub start_edge: Edge,
    pub endpoint: String,
    pub end_edge: Edge,
    pub ordinary_ns: f64,
    pub retimed_ns: f64,
    pub ngspice_ns: f64,
    pub stages: Vec<StageTiming>,
    /// other fanouts of the path nets, and those of them that switch
    pub fanouts: usize,
    pub switching: Vec<String>,
    /// deck time step, s
    pub step_s: f64,
}

impl Timed {
    /// OpenSTA's retimed arrival against ngspice, as a share of the arrival
    pub fn retimed_error(&self) -> f64 {
        retimed_error(self.retimed_ns, self.ngspice_ns)
    }

    /// OpenSTA's ordinary arrival against ngspice, as a share of ngspice
    pub fn ordinary_error(&self) -> f64 {
        ordinary_error(self.ordinary_ns, self.ngspice_ns)
    }
}

pub fn retimed_error(retimed: f64, ngspice: f64) -> f64 {
    (retimed - ngspice) / retimed
}

pub fn ordinary_error(ordinary: f64, ngspice: f64) -> f64 {
    (ordinary - ngspice) / ngspice
}

/// ngspice within 10% of the retimed arrival, and the ordinary arrival at most 10% below
/// ngspice
pub fn passes(retimed: f64, ordinary: f64, ngspice: f64) -> bool {
    retimed_error(retimed, ngspice).abs() <= RETIMED_SHARE && ordinary_error(ordinary, ngspice) >= -ORDINARY_SHARE
}

/// The path whose retimed arrival lies furthest from ngspice, the first of equals
pub fn worst(paths: &[Timed]) -> Option<&Timed> {
    paths.iter().fold(None, |worst: Option<&Timed>, path| match worst {
        Some(w) if w.retimed_error().abs() >= path.retimed_error().abs() => Some(w),
        _ => Some(path),
    })
}

/// What became of one design at one point
#[derive(Debug, Clone, PartialEq)]
pub enum Outcome {
    Timed(Vec<Timed>),
    /// cells of the design that the point's library lacks
    Withheld(Vec<String>),
}

/// Paths of six stages or more, the longest first, at most `KEPT`
pub fn keep(paths: Vec<PathReport>) -> Result<Vec<PathReport>> {
    let mut long: Vec<(usize, PathReport)> = Vec::new();
    for path in paths {
        let stages = path.stages().map_err(Error::Other)?.len();
        if stages >= MINIMUM_STAGES {
            long.push((stages, path));
        }
    }
    long.sort_by(|a, b| b.1.arrival_ns.total_cmp(&a.1.arrival_ns));
    Ok(long.into_iter().take(KEPT).map(|(_, p)| p).collect())
}

/// The input transition and output load that `sta_constraints.tcl` sets, in ns and pF.
/// Each must be set exactly once.
pub fn boundary(constraints: &str) -> std::result::Result<Boundary, String> {
    let value = |command: &str, target: &str| -> std::result::Result<f64, String> {
        let values: Vec<&str> = constraints
            .lines()
            .map(str::trim)
            .filter_map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                (words.len() == 3 && words[0] == command && words[2] == target).then(|| words[1])
            })
            .collect();
        match values[..] {
            [one] => one
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite() && *v > 0.0)
                .ok_or_else(|| format!("{command} {one} is not a positive number")),
            [] => Err(format!("the constraints have no {command} {target}")),
            _ => Err(format!("the constraints set {command} {target} {} times", values.len())),
        }
    };
    Ok(Boundary {
        input_slew_ns: value("set_input_transition", "[all_inputs]")?,
        output_load_pf: value("set_load", "[all_outputs]")?,
    })
}

#[derive(Deserialize)]
struct MergedSidecar {
    cells: Vec<CellSidecar>,
}

#[derive(Deserialize)]
struct CellSidecar {
    cell: String,
    tables: Vec<SideTable>,
}

/// The cells of one merged library with their netlists, pin capacitances and the side
/// states of the library's sidecar
pub fn cells(config: &Config, library: &Path, netlists: &Path) -> Result<(Cells, Header)> {
    let group = parser::read_file(library)?;
    let parse_error = |message: String| Error::Parse {
        path: library.to_path_buf(),
        message,
    };
    let header = kit::header(&group).map_err(parse_error)?;
    if header.time_unit != "1ns" || header.capacitive_load_unit != (1.0, "pf".to_string()) {
        return Err(parse_error(format!(
            "the path step reads ns and pF, where the library has {} and {:?}",
            header.time_unit, header.capacitive_load_unit
        )));
    }
    let models = reader::cells_from_library(&group).map_err(parse_error)?;

    // side states from the sidecar beside the library
    let sidecar_path = library.with_extension("json");
    let sidecar: MergedSidecar = serde_json::from_str(&read_text(&sidecar_path)?).map_err(|e| Error::Parse {
        path: sidecar_path.clone(),
        message: e.to_string(),
    })?;
    let mut cells = Cells::new();
    for model in models {
        let spec = config.cell(&model.name)?.clone();
        let tables = sidecar
            .cells
            .iter()
            .find(|c| c.cell == model.name)
            .map(|c| c.tables.clone())
            .ok_or_else(|| Error::Parse {
                path: sidecar_path.clone(),
                message: format!("no side states for {}", model.name),
            })?;
        cells.insert(model.name.clone(), cell(spec, &model, tables, netlists)?);
    }
    Ok((cells, header))
}

/// One cell with its functions, netlist ports and pin capacitances
pub fn cell(spec: CellSpec, model: &CellModel, tables: Vec<SideTable>, netlists: &Path) -> Result<Cell> {
    let functions = spec
        .outputs
        .iter()
        .map(|o| function::parse(&o.function).map(|e| (o.name.clone(), e)))
        .collect::<std::result::Result<Vec<_>, _>>()
        .map_err(Error::Config)?;
    let netlist = netlists.join(format!("{}.spice", spec.name));
    let ports = subckt_ports(&netlist, &spec)?;
    let netlist = std::fs::canonicalize(&netlist).map_err(|source| Error::Io {
        path: netlist.clone(),
        source,
    })?;
    let capacitance = model
        .inputs
        .iter()
        .map(|p| (p.name.clone(), (p.rise_capacitance, p.fall_capacitance)))
        .collect();
    Ok(Cell {
        spec,
        functions,
        ports,
        netlist,
        capacitance,
        tables,
    })
}

/// Files of one design at one point, under `build/paths/DESIGN`
struct Files {
    library: PathBuf,
    mapped: PathBuf,
    folder: PathBuf,
    point: String,
}

impl Files {
    fn new(design: &Design, point: &str, folders: &Folders) -> Files {
        Files {
            library: folders.libraries.join(format!("{point}.lib")),
            mapped: folders
                .build
                .join("designs")
                .join(&design.name)
                .join(format!("{point}.v")),
            folder: folders.build.join("paths").join(&design.name),
            point: point.to_string(),
        }
    }

    fn file(&self, suffix: &str) -> PathBuf {
        self.folder.join(format!("{}.{suffix}", self.point))
    }
}

fn tcl_name(name: &str) -> String {
    format!("{{{name}}}")
}

/// The Tcl that times each kept path again with every other arc into its stages disabled.
/// Each report goes to its own file.
pub fn retime_script(paths: &[PathReport], cells: &Cells, reports: &[PathBuf]) -> std::result::Result<String, String> {
    let mut text = String::new();
    for (path, report) in paths.iter().zip(reports) {
        let stages = path.stages()?;
        let mut disabled = Vec::new();
        for stage in &stages {
            let cell = cells
                .get(&stage.cell)
                .ok_or_else(|| format!("{} is a {}, which the library lacks", stage.instance, stage.cell))?;
            for pin in cell.spec.inputs.iter().filter(|p| **p != stage.input) {
                disabled.push(format!(
                    "-from {pin} -to {} [get_cells {}]",
                    stage.output,
                    tcl_name(&stage.instance)
                ));
            }
        }

        // the path's own pins and edges
        let mut words = vec!["report_checks".to_string()];
        for (k, point) in path.points.iter().enumerate() {
            let object = match point.port {
                Some(_) => format!("[get_ports {}]", tcl_name(&point.pin)),
                None => format!("[get_pins {}]", tcl_name(&point.pin)),
            };
            let place = if k == 0 {
                "from"
            } else if k + 1 == path.points.len() {
                "to"
            } else {
                "through"
            };
            words.push(format!("-{}_{place} {object}", point.edge.name()));
        }
        words.push("-fields {slew cap input_pins} -digits 6".to_string());
        words.push(format!("> {}", tcl_name(&report.display().to_string())));

        text.push_str(&format!(
            "# {} {} to {} {}\n",
            path.startpoint,
            path.points[0].edge.name(),
            path.endpoint,
            path.points[path.points.len() - 1].edge.name()
        ));
        for arc in &disabled {
            text.push_str(&format!("set_disable_timing {arc}\n"));
        }
        text.push_str(&words.join(" "));
        text.push('\n');
        for arc in &disabled {
            text.push_str(&format!("unset_disable_timing {arc}\n"));
        }
    }
    Ok(text)
}

/// The same pins and edges in the same order
pub fn same_path(kept: &PathReport, retimed: &PathReport) -> bool {
    kept.points.len() == retimed.points.len()
        && kept
            .points
            .iter()
            .zip(&retimed.points)
            .all(|(a, b)| a.pin == b.pin && a.edge == b.edge)
}

/// A kept path ready to simulate
struct Prepared {
    design: String,
    point: String,
    header: Header,
    vdd: f64,
    rank: usize,
    kept: PathReport,
    retimed: PathReport,
    deck: PathDeck,
}

enum Prepare {
    Decks(Vec<Prepared>),
    Withheld(Vec<String>),
}

fn templates(decks: &Path) -> Result<Templates> {
    Ok(Templates {
        circuit: Template::load(decks, "path.sp")?,
        run: Template::load(decks, "path_run.sp")?,
        crossing: Template::load(decks, "path_crossing.sp")?,
    })
}

/// OpenSTA's paths and their retiming, and a deck for each kept path
fn prepare(config: &Config, design: &Design, point: &Point, folders: &Folders, boundary: &Boundary) -> Result<Prepare> {
    let files = Files::new(design, &point.name, folders);
    let library = library_cells(&files.library)?;
    let missing: Vec<String> = design.needs().into_iter().filter(|c| !library.contains(c)).collect();
    if !missing.is_empty() {
        return Ok(Prepare::Withheld(missing));
    }
    let fail = |message: String| Error::Other(format!("{} at {}: {message}", design.name, point.name));
    if !files.mapped.is_file() {
        return Err(fail(format!(
            "no mapped netlist {}, which uxtc designs writes",
            files.mapped.display()
        )));
    }
    let (cells, header) = cells(config, &files.library, &folders.netlists)?;

    // longest paths and the linked netlist
    std::fs::create_dir_all(&files.folder).map_err(|source| Error::Io {
        path: files.folder.clone(),
        source,
    })?;
    let top = PathBuf::from(&design.name);
    let report_file = files.file("paths.rpt");
    let count = PathBuf::from(REPORTED.to_string());
    let environment = [
        ("UXTC_LIBERTY", files.library.as_path()),
        ("UXTC_NETLIST", files.mapped.as_path()),
        ("UXTC_TOP", top.as_path()),
        ("UXTC_REPORT", report_file.as_path()),
        ("UXTC_PATH_COUNT", count.as_path()),
    ];
    let script = folders.scripts.join("sta_paths.tcl");
    let printed = run_tool(
        "sta",
        &["-no_splash", "-exit", &script.to_string_lossy()],
        &environment,
        &files.file("paths.log"),
    )?;
    let linked =
        Linked::parse(&printed).map_err(|m| fail(format!("{m}, see {}", files.file("paths.log").display())))?;
    let reported =
        report::parse(&read_text(&report_file)?).map_err(|m| fail(format!("{}: {m}", report_file.display())))?;
    let kept = keep(reported)?;
    if kept.is_empty() {
        return Err(fail(format!(
            "OpenSTA reports no path of {MINIMUM_STAGES} stages or more"
        )));
    }

    // retiming
    let reports: Vec<PathBuf> = (1..=kept.len()).map(|k| files.file(&format!("path{k}.rpt"))).collect();
    let retime = files.file("retime.tcl");
    write_text(&retime, &retime_script(&kept, &cells, &reports).map_err(fail)?)?;
    let script = folders.scripts.join("sta_retime.tcl");
    let printed = run_tool(
        "sta",
        &["-no_splash", "-exit", &script.to_string_lossy()],
        &[
            ("UXTC_LIBERTY", files.library.as_path()),
            ("UXTC_NETLIST", files.mapped.as_path()),
            ("UXTC_TOP", top.as_path()),
            ("UXTC_RETIME", retime.as_path()),
        ],
        &files.file("retime.log"),
    )?;
    if !printed.trim().is_empty() {
        return Err(fail(format!(
            "OpenSTA printed while retiming, see {}",
            files.file("retime.log").display()
        )));
    }

    // one deck a kept path
    let templates = templates(&folders.decks)?;
    let operating = Operating {
        point: format!("{}{}", point.name, point.extrapolation_suffix()),
        process: point.process.clone(),
        vdd: point.vdd,
        temp: point.temp,
        models: config.kit.models.clone(),
    };
    let mut prepared = Vec::new();
    for (k, (path, file)) in kept.into_iter().zip(&reports).enumerate() {
        let again = report::parse(&read_text(file)?).map_err(|m| fail(format!("{}: {m}", file.display())))?;
        let retimed = match <[PathReport; 1]>::try_from(again) {
            Ok([one]) if same_path(&path, &one) => one,
            _ => {
                return Err(fail(format!("{} does not hold the kept path alone", file.display())));
            }
        };
        let name = format!("{}_path{}", point.name, k + 1);
        let deck = deck::build(
            &name,
            &design.name,
            &path,
            &retimed,
            &linked,
            &cells,
            &header,
            boundary,
            &operating,
            &templates,
            &files.folder,
        )
        .map_err(|m| fail(format!("path {}: {m}", k + 1)))?;
        prepared.push(Prepared {
            design: design.name.clone(),
            point: point.name.clone(),
            header: header.clone(),
            vdd: point.vdd,
            rank: k + 1,
            kept: path,
            retimed,
            deck,
        });
    }
    Ok(Prepare::Decks(prepared))
}

/// Crossings of every path net that one run printed, s
#[derive(Debug)]
struct Crossings {
    middle: Vec<f64>,
    /// rail to rail, from the slew levels
    edges: Vec<f64>,
}

fn crossings(
    values: &[f64],
    deck: &PathDeck,
    setting: &Setting,
    header: &Header,
    vdd: f64,
    input_slew_ns: f64,
) -> std::result::Result<Crossings, String> {
    let (&end_time, nodes) = values.split_first().ok_or("the run printed nothing")?;
    if let Some(message) = stopped_early(end_time, setting) {
        return Err(message);
    }
    let mut middle = Vec::new();
    let mut edges = Vec::new();
    for (k, (chunk, edge)) in nodes.chunks(deck::PER_NODE).zip(&deck.edges).enumerate() {
        let [at, first, last, settled] = chunk[..] else {
            return Err(format!("p{k}: too few values"));
        };
        let rail = match edge {
            Edge::Rise => vdd,
            Edge::Fall => 0.0,
        };
        if (settled - rail).abs() > SETTLED_FRACTION * vdd {
            return Err(format!(
                "path net p{k} ends at {settled:.4} V, short of its {} rail",
                edge.name()
            ));
        }
        middle.push(at);
        edges.push((last - first).abs() / header.slew_span(*edge));
    }
    if middle.len() != deck.edges.len() {
        return Err("too few crossings".to_string());
    }

    // the ramp that OpenSTA's input transition gives
    let slew = edges[0] * header.slew_span(deck.edges[0]) / header.slew_derate_from_library * 1e9;
    if (slew - input_slew_ns).abs() > INPUT_SLEW_SHARE * input_slew_ns {
        return Err(format!(
            "the input switches with a {slew:.6} ns transition, where OpenSTA is given {input_slew_ns} ns"
        ));
    }
    Ok(Crossings { middle, edges })
}

/// Every design at every point where it is mapped
pub fn run_all(config: &Config, folders: &Folders, workers: usize) -> Result<Vec<(String, String, Outcome)>> {
    let designs = designs::designs(&folders.designs)?;
    let boundary = boundary(&read_text(&folders.scripts.join("sta_constraints.tcl"))?).map_err(Error::Config)?;
    let mut jobs = Vec::new();
    for design in &designs {
        for point in &config.points {
            jobs.push((design, point));
        }
    }

    // OpenSTA, one run a worker
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .map_err(|e| Error::Other(format!("thread pool: {e}")))?;
    let prepared: Vec<Prepare> = pool.install(|| {
        jobs.par_iter()
            .map(|(design, point)| prepare(config, design, point, folders, &boundary))
            .collect::<Result<Vec<_>>>()
    })?;

    // ngspice, one deck a worker, with one rerun at a finer step
    let simulator = Simulator::new(
        &folders.build.join("paths").join("run"),
        &folders.build.join("cache"),
        &config.kit.models,
        workers,
    )?;
    let templates = templates(&folders.decks)?;
    let decks: Vec<&Prepared> = prepared
        .iter()
        .flat_map(|p| match p {
            Prepare::Decks(d) => d.iter().collect(),
            Prepare::Withheld(_) => Vec::new(),
        })
        .collect();
    let mut settings: Vec<Setting> = decks.iter().map(|p| p.deck.setting).collect();
    let mut measured: Vec<Option<Crossings>> = decks.iter().map(|_| None).collect();
    for round in 0..2 {
        let open: Vec<usize> = (0..decks.len()).filter(|k| measured[*k].is_none()).collect();
        let mut runs = Vec::new();
        for &k in &open {
            let p = decks[k];
            let tag = format!(
                "{}_{}_r{round}",
                p.design,
                p.deck
                    .circuit
                    .path
                    .file_stem()
                    .map_or(String::new(), |s| s.to_string_lossy().into_owned())
            );
            let run = deck::run(&p.deck, &tag, &settings[k], &p.header, p.vdd, &templates).map_err(Error::Other)?;
            runs.push((p.deck.circuit.clone(), run));
        }
        let outcomes = simulator.run_each(&runs, "paths")?;
        for (&k, (_, values)) in open.iter().zip(outcomes) {
            let p = decks[k];
            let found = crossings(&values, &p.deck, &settings[k], &p.header, p.vdd, boundary.input_slew_ns)
                .map_err(|m| Error::Other(format!("{} at {}, path {}: {m}", p.design, p.point, p.rank)))?;
            let shortest = found.edges.iter().copied().fold(f64::INFINITY, f64::min);
            if step_too_coarse(settings[k].step, shortest) {
                if round == 1 {
                    return Err(Error::Other(format!(
                        "{} at {}, path {}: the step is still coarser than the edges after a rerun",
                        p.design, p.point, p.rank
                    )));
                }
                settings[k].step = STEP_FRACTION * shortest;
            } else {
                measured[k] = Some(found);
            }
        }
        if measured.iter().all(Option::is_some) {
            break;
        }
    }
    simulator.finish()?;

    // both tools per path
    let mut timed: BTreeMap<(String, String), Vec<Timed>> = BTreeMap::new();
    for ((p, found), setting) in decks.iter().zip(measured).zip(&settings) {
        let found = found.expect("every deck measured");
        let ordinary = p.kept.stages().map_err(Error::Other)?;
        let retimed = p.retimed.stages().map_err(Error::Other)?;
        let stages = p
            .deck
            .stages
            .iter()
            .enumerate()
            .map(|(k, s)| StageTiming {
                instance: s.stage.instance.clone(),
                cell: s.stage.cell.clone(),
                input: s.stage.input.clone(),
                input_edge: s.stage.input_edge,
                output: s.stage.output.clone(),
                output_edge: s.stage.output_edge,
                ordinary_ns: ordinary[k].delay_ns,
                retimed_ns: retimed[k].delay_ns,
                ngspice_ns: (found.middle[k + 1] - found.middle[k]) * 1e9,
            })
            .collect();
        let last = found.middle.len() - 1;
        timed
            .entry((p.design.clone(), p.point.clone()))
            .or_default()
            .push(Timed {
                design: p.design.clone(),
                point: p.point.clone(),
                rank: p.rank,
                startpoint: p.kept.startpoint.clone(),
                start_edge: p.kept.points[0].edge,
                endpoint: p.kept.endpoint.clone(),
                end_edge: p.kept.points[p.kept.points.len() - 1].edge,
                ordinary_ns: p.kept.arrival_ns,
                retimed_ns: p.retimed.arrival_ns,
                ngspice_ns: (found.middle[last] - found.middle[0]) * 1e9,
                stages,
                fanouts: p.deck.fanouts.len(),
                switching: p
                    .deck
                    .fanouts
                    .iter()
                    .filter(|f| !f.switching.is_empty())
                    .map(|f| format!("{} {}", f.instance, short(&f.cell)))
                    .collect(),
                step_s: setting.step,
            });
    }

    // outcomes in job order
    let mut outcomes = Vec::new();
    for ((design, point), prepare) in jobs.iter().zip(prepared) {
        let outcome = match prepare {
            Prepare::Withheld(missing) => Outcome::Withheld(missing),
            Prepare::Decks(_) => Outcome::Timed(
                timed
                    .remove(&(design.name.clone(), point.name.clone()))
                    .unwrap_or_default(),
            ),
        };
        outcomes.push((design.name.clone(), point.name.clone(), outcome));
    }
    Ok(outcomes)
}

/// Paths that miss the gate, each with its figures
pub fn misses(outcomes: &[(String, String, Outcome)]) -> Vec<String> {
    let mut misses = Vec::new();
    for (design, point, outcome) in outcomes {
        if let Outcome::Timed(paths) = outcome {
            if paths.is_empty() {
                misses.push(format!("{design} at {point}: no kept path"));
            }
            for t in paths {
                if !passes(t.retimed_ns, t.ordinary_ns, t.ngspice_ns) {
                    misses.push(format!(
                        "{design} at {point}, path {} ({} to {}): ngspice {:.4} ns, retimed {:.4} ns ({:+.2}%), ordinary {:.4} ns ({:+.2}% against ngspice)",
                        t.rank,
                        t.startpoint,
                        t.endpoint,
                        t.ngspice_ns,
                        t.retimed_ns,
                        100.0 * t.retimed_error(),
                        t.ordinary_ns,
                        100.0 * t.ordinary_error()
                    ));
                }
            }
        }
    }
    misses
}

/// Rows of the timed paths are never pending, since the paths are an accuracy gate.
pub fn pending_rows(pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|l| l.split_whitespace().next())
        .filter(|key| key.starts_with("uxtc-paths") || *key == "uxtc-plan:paths" || key.starts_with("uxtc-plan:paths:"))
        .map(String::from)
        .collect()
}

/// The report, which names the run that made it
pub fn report(
    outcomes: &[(String, String, Outcome)],
    boundary: &Boundary,
    commit: &str,
    command: &str,
    tools: &str,
) -> String {
    let mut text = String::new();
    text.push_str("<!-- Generated by uxtc paths from OpenSTA and ngspice runs -->\n");
    text.push_str("# Timed paths\n\n");
    text.push_str(&format!(
        "Run at commit {commit} with `{command}`, under {tools}.\n\n\
         OpenSTA reports the longest path to each output of each mapped design, and we keep the \
         {KEPT} longest of {MINIMUM_STAGES} stages or more. Each kept path is timed again with \
         `set_disable_timing` on every other arc into its stages (retimed), and simulated as one \
         ngspice deck of the extracted cells. A stage's side inputs are tied to the state that the \
         sidecar names for the delay of its arc, sense and edge. Every other cell on a path net is \
         in the deck, held still where some level of its other inputs can, and otherwise switching \
         with the pin capacitance of its own fanout on its output. Wires are ideal in both tools. \
         The input switches with a {} ns transition and the endpoint drives {} pF, as OpenSTA is \
         told. The retimed error is the retimed arrival less ngspice's delay, as a share of the \
         arrival, and it must stay within 10% either way. The ordinary error is the ordinary \
         arrival less ngspice's delay, as a share of ngspice's, and it must not fall below -10%. \
         A positive error is pessimistic.\n\n",
        boundary.input_slew_ns, boundary.output_load_pf
    ));
    text.push_str("| design | point | path | from | to | stages | ordinary (ns) | retimed (ns) | ngspice (ns) | retimed error | ordinary error | switching fanouts |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    let mut withheld = Vec::new();
    let mut points: Vec<&str> = Vec::new();
    for (design, point, outcome) in outcomes {
        if !points.contains(&point.as_str()) {
            points.push(point);
        }
        match outcome {
            Outcome::Timed(paths) => {
                for t in paths {
                    text.push_str(&format!(
                        "| {design} | {point} | {} | {} {} | {} {} | {} | {:.4} | {:.4} | {:.4} | {:+.2}% | {:+.2}% | {} of {} |\n",
                        t.rank,
                        t.startpoint,
                        t.start_edge.name(),
                        t.endpoint,
                        t.end_edge.name(),
                        t.stages.len(),
                        t.ordinary_ns,
                        t.retimed_ns,
                        t.ngspice_ns,
                        100.0 * t.retimed_error(),
                        100.0 * t.ordinary_error(),
                        t.switching.len(),
                        t.fanouts
                    ));
                }
            }
            Outcome::Withheld(missing) => {
                let names: Vec<&str> = missing.iter().map(|c| short(c)).collect();
                withheld.push(format!(
                    "{design} at {point}, whose library lacks {}",
                    names.join(" and ")
                ));
            }
        }
    }
    if !withheld.is_empty() {
        text.push_str(&format!("\nWithheld: {}.\n", withheld.join("; ")));
    }

    // stage by stage
    text.push_str("\n## Worst path of each point\n\n");
    for point in points {
        let at: Vec<Timed> = outcomes
            .iter()
            .filter(|(_, p, _)| p == point)
            .flat_map(|(_, _, o)| match o {
                Outcome::Timed(paths) => paths.clone(),
                Outcome::Withheld(_) => Vec::new(),
            })
            .collect();
        let Some(w) = worst(&at) else {
            continue;
        };
        text.push_str(&format!(
            "### {} at {}, path {}\n\n{} {} to {} {}, retimed error {:+.2}%, switching fanouts: {}.\n\n",
            w.design,
            w.point,
            w.rank,
            w.startpoint,
            w.start_edge.name(),
            w.endpoint,
            w.end_edge.name(),
            100.0 * w.retimed_error(),
            if w.switching.is_empty() {
                "none".to_string()
            } else {
                w.switching.join(", ")
            }
        ));
        text.push_str("| stage | instance | cell | arc | ordinary (ns) | retimed (ns) | ngspice (ns) |\n");
        text.push_str("|---|---|---|---|---|---|---|\n");
        for (k, s) in w.stages.iter().enumerate() {
            text.push_str(&format!(
                "| {} | {} | {} | {} {} to {} {} | {:.4} | {:.4} | {:.4} |\n",
                k + 1,
                s.instance,
                short(&s.cell),
                s.input,
                s.input_edge.name(),
                s.output,
                s.output_edge.name(),
                s.ordinary_ns,
                s.retimed_ns,
                s.ngspice_ns
            ));
        }
        text.push('\n');
    }
    text
}

/// Every path as JSON, for later stages
pub fn results_json(outcomes: &[(String, String, Outcome)]) -> String {
    let paths: Vec<&Timed> = outcomes
        .iter()
        .flat_map(|(_, _, o)| match o {
            Outcome::Timed(p) => p.iter().collect(),
            Outcome::Withheld(_) => Vec::new(),
        })
        .collect();
    let value = serde_json::json!({
        "generator": "Generated by uxtc paths",
        "paths": paths,
    });
    serde_json::to_string_pretty(&value).expect("paths serialise")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn timed(rank: usize, retimed: f64, ngspice: f64) -> Timed {
        Timed {
            design: "comparator".into(),
            point: "tt_025C_1v80".into(),
            rank,
            startpoint: "a[3]".into(),
            start_edge: Edge::Rise,
            endpoint: "eq".into(),
            end_edge: Edge::Rise,
            ordinary_ns: retimed,
            retimed_ns: retimed,
            ngspice_ns: ngspice,
            stages: Vec::new(),
            fanouts: 0,
            switching: Vec::new(),
            step_s: 1e-12,
        }
    }

    #[test]
    fn the_gate_holds_ngspice_within_a_tenth_of_the_retimed_arrival_either_way() {
        // ngspice below and above the retimed arrival of 1 ns
        assert!(passes(1.0, 1.0, 0.9001));
        assert!(!passes(1.0, 1.0, 0.8999));
        assert!(passes(1.0, 1.0, 1.0999));
        assert!(!passes(1.0, 1.0, 1.1001));

        // the ordinary arrival at most 10% below ngspice, and any pessimism
        assert!(passes(1.0, 0.9001, 1.0));
        assert!(!passes(1.0, 0.8999, 1.0));
        assert!(passes(1.0, 1.5, 1.0));

        // a share of the retimed arrival, not of ngspice's delay
        assert!(!passes(0.905, 0.905, 1.0));
        assert!(passes(0.9091, 0.9091, 1.0));
    }

    #[test]
    fn the_worst_path_is_the_furthest_from_ngspice_in_either_order() {
        let near = timed(1, 1.0, 0.98);
        let far = timed(2, 1.0, 1.05);
        assert_eq!(worst(&[near.clone(), far.clone()]).unwrap().rank, 2);
        assert_eq!(worst(&[far.clone(), near.clone()]).unwrap().rank, 2);

        // the first of equals, and none of none
        let same = timed(3, 1.0, 0.95);
        assert_eq!(worst(&[far.clone(), same.clone()]).unwrap().rank, 2);
        assert_eq!(worst(&[same, far]).unwrap().rank, 3);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_path_off_the_gate_is_listed_with_its_figures() {
        let outcomes = [
            (
                "comparator".to_string(),
                "tt_025C_1v80".to_string(),
                Outcome::Timed(vec![timed(1, 1.0, 0.98), timed(2, 1.0, 1.2)]),
            ),
            (
                "mux_tree".to_string(),
                "tt_025C_1v80".to_string(),
                Outcome::Timed(Vec::new()),
            ),
            (
                "ripple_adder".to_string(),
                "tt_n40C_1v20".to_string(),
                Outcome::Withheld(vec!["sky130_fd_sc_hd__fa_1".into()]),
            ),
        ];
        let listed = misses(&outcomes);
        assert_eq!(listed.len(), 2, "{listed:?}");
        assert!(
            listed[0].contains("path 2") && listed[0].contains("-20.00%"),
            "{}",
            listed[0]
        );
        assert!(listed[1].contains("no kept path"));
    }

    fn two_nets() -> PathDeck {
        PathDeck {
            circuit: crate::spice::Circuit {
                path: PathBuf::from("t.sp"),
                text: String::new(),
                includes: Vec::new(),
            },
            stages: Vec::new(),
            fanouts: Vec::new(),
            edges: vec![Edge::Rise, Edge::Fall],
            setting: Setting {
                step: 1e-12,
                stop: 2e-9,
            },
            loads: Vec::new(),
        }
    }

    /// A 0.1 ns input from 20 to 80%, and p1 falling to `settled`
    fn printed(end: f64, input_slew: f64, settled: f64) -> Vec<f64> {
        vec![
            end,
            93e-12,
            10e-12,
            10e-12 + input_slew,
            1.8,
            150e-12,
            140e-12,
            160e-12,
            settled,
        ]
    }

    #[test]
    fn a_deck_must_reach_its_stop_settle_and_switch_its_input_as_opensta_does() {
        let deck = two_nets();
        let header = Header::sky130_hd();
        let read = |values: &[f64]| crossings(values, &deck, &deck.setting, &header, 1.8, 0.1);
        let found = read(&printed(2e-9, 100e-12, 0.0)).unwrap();
        assert_eq!(found.middle, [93e-12, 150e-12]);
        assert!((found.edges[1] - 20e-12 / 0.6).abs() < 1e-18);

        // settled within 2% of the supply either side of the rail
        assert!(read(&printed(2e-9, 100e-12, 0.0359)).is_ok());
        assert!(
            read(&printed(2e-9, 100e-12, 0.0361))
                .unwrap_err()
                .contains("short of its fall rail")
        );
        assert!(read(&printed(2e-9, 100e-12, -0.0361)).is_err());

        // the input transition within 1%
        assert!(read(&printed(2e-9, 100.9e-12, 0.0)).is_ok());
        assert!(
            read(&printed(2e-9, 101.1e-12, 0.0))
                .unwrap_err()
                .contains("input switches")
        );
        assert!(read(&printed(2e-9, 98.9e-12, 0.0)).is_err());

        // stopped early, or too few values
        assert!(read(&printed(1.9e-9, 100e-12, 0.0)).unwrap_err().contains("stopped"));
        assert!(read(&printed(2e-9, 100e-12, 0.0)[..6]).is_err());
        assert!(read(&[]).is_err());
    }

    #[test]
    fn the_constraints_give_one_input_transition_and_one_output_load() {
        let constraints = std::fs::read_to_string("scripts/sta_constraints.tcl").unwrap();
        let found = boundary(&constraints).unwrap();
        assert_eq!(found.input_slew_ns, 0.1);
        assert_eq!(found.output_load_pf, 0.010);

        // missing, twice, or not a number
        let without = constraints.replace("set_load 0.010 [all_outputs]", "");
        assert!(boundary(&without).unwrap_err().contains("no set_load"));
        let twice = format!("{constraints}set_load 0.020 [all_outputs]\n");
        assert!(boundary(&twice).unwrap_err().contains("2 times"));
        let garbled = constraints.replace("set_input_transition 0.1", "set_input_transition fast");
        assert!(boundary(&garbled).unwrap_err().contains("not a positive number"));
    }

    #[test]
    fn no_row_of_the_timed_paths_may_stand_on_the_pending_list() {
        let pending = "uxtc-designs:ripple_adder/tt_n40C_1v20   withheld\n\
                       uxtc-plan:paths   not built\n\
                       uxtc-paths:comparator/tt_025C_1v80   off by 12%\n\
                       uxtc-plan:pathsfinder   another row\n";
        assert_eq!(
            pending_rows(pending),
            ["uxtc-plan:paths", "uxtc-paths:comparator/tt_025C_1v80"]
        );
        assert!(pending_rows("uxtc-plan:inversion   not run\n").is_empty());
    }

    fn reports() -> Vec<PathReport> {
        let text = std::fs::read_to_string("tests/cases/paths/ripple_adder_tt_025C_1v80.rpt").unwrap();
        let (_, body) = text.split_once('\n').unwrap();
        report::parse(body).unwrap()
    }

    #[test]
    fn the_longest_paths_of_six_stages_or_more_are_kept() {
        let paths = reports();
        assert_eq!(paths.len(), 3);

        // two of three, the longest first, whatever the report's order
        let mut reversed = paths.clone();
        reversed.reverse();
        let kept = keep(reversed).unwrap();
        assert_eq!(kept.len(), KEPT);
        assert_eq!(kept[0].endpoint, "overflow");
        assert_eq!(kept[1].endpoint, "sum[7]");

        // a path of five stages is dropped, one of six kept
        let mut short = paths[0].clone();
        short.points.drain(3..3 + 2 * (short.stages().unwrap().len() - 5));
        assert_eq!(short.stages().unwrap().len(), 5);
        assert!(keep(vec![short.clone()]).unwrap().is_empty());
        let mut six = paths[0].clone();
        six.points.drain(3..3 + 2 * (six.stages().unwrap().len() - 6));
        assert_eq!(keep(vec![six]).unwrap().len(), 1);
    }

    #[test]
    fn the_retiming_disables_every_other_arc_into_each_stage() {
        let paths = reports();
        let config = Config::load(Path::new("config")).unwrap();
        let mut cells = Cells::new();
        for name in ["clkbuf_8", "inv_1", "nand2_1", "fa_1"] {
            let stem = format!("liberty/tt_025C_1v80/sky130_fd_sc_hd__{name}");
            let group = parser::read_file(Path::new(&format!("{stem}.lib"))).unwrap();
            let model = reader::cells_from_library(&group).unwrap().remove(0);
            let spec = config.cell(name).unwrap().clone();
            cells.insert(
                model.name.clone(),
                cell(spec, &model, Vec::new(), Path::new("tests/cases")).unwrap(),
            );
        }
        let script = retime_script(&paths[..1], &cells, &[PathBuf::from("p1.rpt")]).unwrap();

        // the other inputs of a nand2_1 and of an fa_1 stage
        assert!(
            script.contains("set_disable_timing -from B -to Y [get_cells {_53_}]\n"),
            "{script}"
        );
        assert!(script.contains("set_disable_timing -from A -to COUT [get_cells {bit_[0].adder}]\n"));
        assert!(script.contains("set_disable_timing -from CIN -to COUT [get_cells {bit_[0].adder}]\n"));
        assert!(!script.contains("-from B -to COUT [get_cells {bit_[0].adder}]"));
        assert!(script.contains("unset_disable_timing -from B -to Y [get_cells {_53_}]\n"));

        // the path's own pins and edges, then its report file
        assert!(
            script.contains("report_checks -rise_from [get_ports {subtract}] -rise_through [get_pins {sub_drive/A}]")
        );
        assert!(script.contains("-fall_through [get_pins {bit_[0].adder/COUT}]"));
        assert!(
            script.contains("-rise_to [get_ports {overflow}] -fields {slew cap input_pins} -digits 6 > {p1.rpt}\n")
        );

        // a stage of a cell that the library lacks
        cells.remove("sky130_fd_sc_hd__fa_1");
        assert!(retime_script(&paths[..1], &cells, &[PathBuf::from("p1.rpt")]).is_err());
    }

    #[test]
    fn a_retimed_report_must_hold_the_same_pins_and_edges() {
        let paths = reports();
        assert!(same_path(&paths[0], &paths[0].clone()));
        assert!(!same_path(&paths[0], &paths[1]));
        let mut flipped = paths[0].clone();
        flipped.points[3].edge = Edge::Fall;
        assert!(!same_path(&paths[0], &flipped));
    }
}
