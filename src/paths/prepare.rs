use super::Folders;
use super::deck::{self, Boundary, Cell, Cells, Operating, PathDeck, Templates};
use super::netlist::Linked;
use super::report::{self, PathReport};
use super::retime::{retime_script, same_path};
use super::side::SideTable;
use crate::characterize::subckt_ports;
use crate::config::{CellSpec, Config};
use crate::designs::{self, Design, Withheld, check_mapping, library_cells, past_limits};
use crate::error::{Error, Result, read_text, write_text};
use crate::flow::{MINIMUM_STAGES, check_library_point, run_opensta};
use crate::function;
use crate::kit;
use crate::liberty::{parser, reader};
use crate::model::{CellModel, Header, Point};
use crate::spice::Template;
use serde::Deserialize;
use std::path::{Path, PathBuf};

// Paths that OpenSTA reports per variant, one an endpoint, and the longest of six stages
// or more that we keep
pub const REPORTED: usize = 20;
pub const KEPT: usize = 2;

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
/// Each must be set exactly once, on every input or every output. Every other line must be
/// a comment or a constraint that leaves the path delay alone, so that a per-port
/// transition, a driving cell or an input delay fails rather than being passed over.
pub fn boundary(constraints: &str) -> std::result::Result<Boundary, String> {
    let positive = |word: &str, line: &str| {
        word.parse::<f64>()
            .ok()
            .filter(|v| v.is_finite() && *v > 0.0)
            .ok_or_else(|| format!("{word} is not a positive number in: {line}"))
    };
    let mut clocks = Vec::new();
    let mut input_delays = Vec::new();
    let mut transitions = Vec::new();
    let mut loads = Vec::new();
    for line in constraints.lines().map(str::trim) {
        // Tcl carries a comment or command past a trailing backslash, and runs two commands
        // on a line split by a semicolon.
        if line.ends_with('\\') || line.contains(';') {
            return Err(format!("the path step reads one command a line: {line}"));
        }
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["create_clock", "-name", name, "-period", period] => {
                positive(period, line)?;
                clocks.push(name);
            }
            ["set_input_delay", delay, "-clock", clock, "[all_inputs]"] => {
                if delay.parse::<f64>().ok() != Some(0.0) {
                    return Err(format!(
                        "the path delay starts at the input's crossing, so the input delay must be 0: {line}"
                    ));
                }
                input_delays.push(clock);
            }
            ["set_output_delay", delay, "-clock", _, "[all_outputs]"]
                if delay.parse::<f64>().is_ok_and(f64::is_finite) => {}
            ["set_input_transition", value, "[all_inputs]"] => transitions.push(positive(value, line)?),
            ["set_load", value, "[all_outputs]"] => loads.push(positive(value, line)?),
            _ => return Err(format!("the path step does not read this constraint: {line}")),
        }
    }

    // one clock, one input delay on it, one transition and one load
    let once = |values: &[f64], what: &str| match values {
        [one] => Ok(*one),
        [] => Err(format!("the constraints have no {what}")),
        _ => Err(format!("the constraints set {what} {} times", values.len())),
    };
    match (&clocks[..], &input_delays[..]) {
        ([clock], [delayed]) if clock == delayed => {}
        _ => {
            return Err(format!(
                "the constraints must create one clock and set the input delay once on it, where they create {clocks:?} and delay the inputs on {input_delays:?}"
            ));
        }
    }
    Ok(Boundary {
        input_slew_ns: once(&transitions, "set_input_transition [all_inputs]")?,
        output_load_pf: once(&loads, "set_load [all_outputs]")?,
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
    /// the library and the netlist that the design step mapped with it
    mapping: designs::Files,
    folder: PathBuf,
    point: String,
}

impl Files {
    fn new(design: &Design, point: &str, folders: &Folders) -> Files {
        Files {
            mapping: designs::Files::new(design, point, &folders.of_designs()),
            folder: folders.build.join("paths").join(&design.name),
            point: point.to_string(),
        }
    }

    fn file(&self, suffix: &str) -> PathBuf {
        self.folder.join(format!("{}.{suffix}", self.point))
    }
}

/// A kept path ready to simulate
pub(super) struct Prepared {
    pub(super) design: String,
    pub(super) point: String,
    pub(super) header: Header,
    pub(super) vdd: f64,
    pub(super) rank: usize,
    pub(super) kept: PathReport,
    pub(super) retimed: PathReport,
    pub(super) deck: PathDeck,
}

pub(super) enum Prepare {
    Decks(Vec<Prepared>),
    Withheld(Withheld),
}

pub(super) fn templates(decks: &Path) -> Result<Templates> {
    Ok(Templates {
        circuit: Template::load(decks, "path.sp")?,
        run: Template::load(decks, "path_run.sp")?,
        crossing: Template::load(decks, "path_crossing.sp")?,
    })
}

/// OpenSTA's paths and their retiming, and a deck for each kept path
pub(super) fn prepare(
    config: &Config,
    design: &Design,
    point: &Point,
    folders: &Folders,
    boundary: &Boundary,
) -> Result<Prepare> {
    let files = Files::new(design, &point.name, folders);
    check_library_point(&files.mapping.library, point)?;
    let library = library_cells(&files.mapping.library)?;
    let missing: Vec<String> = design.needs().into_iter().filter(|c| !library.contains(c)).collect();
    if !missing.is_empty() {
        return Ok(Prepare::Withheld(Withheld::Lacking(missing)));
    }
    if let Some(violations) = past_limits(&files.mapping)? {
        return Ok(Prepare::Withheld(Withheld::PastLimits(violations)));
    }
    let fail = |message: String| Error::Other(format!("{} at {}: {message}", design.name, point.name));
    if !files.mapping.mapped.is_file() {
        return Err(fail(format!(
            "no mapped netlist {}, which uxtc designs writes",
            files.mapping.mapped.display()
        )));
    }
    check_mapping(&files.mapping)?;
    let (cells, header) = cells(config, &files.mapping.library, &folders.netlists)?;

    // longest paths and the linked netlist
    std::fs::create_dir_all(&files.folder).map_err(|source| Error::Io {
        path: files.folder.clone(),
        source,
    })?;
    let top = PathBuf::from(&design.name);
    let report_file = files.file("paths.rpt");
    let count = PathBuf::from(REPORTED.to_string());
    let environment = [
        ("UXTC_LIBERTY", files.mapping.library.as_path()),
        ("UXTC_NETLIST", files.mapping.mapped.as_path()),
        ("UXTC_TOP", top.as_path()),
        ("UXTC_REPORT", report_file.as_path()),
        ("UXTC_PATH_COUNT", count.as_path()),
    ];
    let script = folders.scripts.join("sta_paths.tcl");
    let printed = run_opensta(&script, &environment, &files.file("paths.log"))?;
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
    let printed = run_opensta(
        &script,
        &[
            ("UXTC_LIBERTY", files.mapping.library.as_path()),
            ("UXTC_NETLIST", files.mapping.mapped.as_path()),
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

/// A cell as the committed tt_025C_1v80 files give it
#[cfg(test)]
pub(crate) fn committed_cell(name: &str) -> Cell {
    let config = Config::load(Path::new("config")).unwrap();
    let spec = config.cell(name).unwrap().clone();
    let stem = format!("liberty/tt_025C_1v80/sky130_fd_sc_hd__{name}");
    let group = parser::read_file(Path::new(&format!("{stem}.lib"))).unwrap();
    let model = reader::cells_from_library(&group).unwrap().remove(0);
    let sidecar: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(format!("{stem}.json")).unwrap()).unwrap();
    let tables: Vec<SideTable> = serde_json::from_value(sidecar["tables"].clone()).unwrap();
    cell(spec, &model, tables, Path::new("tests/cases")).unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;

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
        let empty = constraints.replace("set_input_transition 0.1 [all_inputs]", "");
        assert!(boundary(&empty).unwrap_err().contains("no set_input_transition"));
    }

    #[test]
    fn a_constraint_that_the_reader_does_not_know_fails() {
        let constraints = std::fs::read_to_string("scripts/sta_constraints.tcl").unwrap();
        let refused = |extra: &str| boundary(&format!("{constraints}{extra}\n")).unwrap_err();

        // another form of a known command, or another command
        assert!(refused("set_input_transition 0.3 [get_ports a]").contains("does not read"));
        assert!(refused("set_load 0.02 [get_ports cout]").contains("does not read"));
        assert!(refused("set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]").contains("does not read"));
        assert!(refused("set_input_transition 0.1 \\").contains("one command a line"));
        assert!(refused("# an old load \\\nset_load 0.05 [all_outputs]").contains("one command a line"));
        assert!(refused("set_load 0.02 [all_outputs]; set_load 0.03 [all_outputs]").contains("one command a line"));

        // an input delay other than 0, or on another clock
        let delayed = constraints.replace("set_input_delay 0 ", "set_input_delay 0.05 ");
        assert!(boundary(&delayed).unwrap_err().contains("must be 0"));
        let other = constraints.replace("-clock vclk [all_inputs]", "-clock other [all_inputs]");
        assert!(boundary(&other).unwrap_err().contains("one clock"));
        let unclocked = constraints.replace("create_clock -name vclk -period 100", "");
        assert!(boundary(&unclocked).unwrap_err().contains("one clock"));
    }

    #[test]
    fn the_longest_paths_of_six_stages_or_more_are_kept() {
        let paths = super::report::ripple_adder_reports();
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
}
