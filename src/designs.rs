use crate::config::Config;
use crate::error::{Error, Result, read_text};
use crate::flow::{CELL_PREFIX, MINIMUM_STAGES, run_tool, short, worker_pool};
use crate::liberty::{parser, reader};
use rayon::prelude::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

// Cells that ABC needs in any library, which it stops without
pub const ABC_CELLS: [&str; 2] = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"];

// Cells that a design is written to exercise, which its mapping must use wherever the
// library has them
pub const EXERCISED: [(&str, &[&str]); 2] = [
    (
        "comparator",
        &["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__o2bb2ai_1"],
    ),
    ("mux_tree", &["sky130_fd_sc_hd__mux2_2"]),
];

pub const READ_BACK_SHARE: f64 = 0.001;

/// One RTL file of `tests/cases/designs`, whose top module is named after the file
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub name: String,
    pub rtl: PathBuf,
    /// library cells that the RTL instantiates by name
    pub instantiated: BTreeSet<String>,
    /// behavioural model in `reference/`, for a design whose RTL instantiates cells
    pub reference: Option<PathBuf>,
}

impl Design {
    /// The instantiated cells and those that ABC needs
    pub fn needs(&self) -> BTreeSet<String> {
        let mut cells = self.instantiated.clone();
        cells.extend(ABC_CELLS.iter().map(|c| c.to_string()));
        cells
    }
}

pub fn designs(folder: &Path) -> Result<Vec<Design>> {
    let entries = std::fs::read_dir(folder).map_err(|source| Error::Io {
        path: folder.to_path_buf(),
        source,
    })?;
    let mut paths: Vec<PathBuf> = entries
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|e| e == "v"))
        .collect();
    paths.sort();
    if paths.is_empty() {
        return Err(Error::Other(format!("{}: no Verilog designs", folder.display())));
    }
    paths
        .into_iter()
        .map(|rtl| {
            let text = read_text(&rtl)?;
            let name = rtl
                .file_stem()
                .map(|s| s.to_string_lossy().into_owned())
                .unwrap_or_default();
            let reference = folder.join("reference").join(format!("{name}.v"));
            Ok(Design {
                instantiated: instantiated_cells(&text),
                reference: reference.is_file().then_some(reference),
                name,
                rtl,
            })
        })
        .collect()
}

/// Words of the RTL outside comments that name a kit cell
pub fn instantiated_cells(text: &str) -> BTreeSet<String> {
    statements(text)
        .iter()
        .flat_map(|s| s.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')))
        .filter(|word| word.starts_with(CELL_PREFIX))
        .map(String::from)
        .collect()
}

/// Verilog statements without comments, split at semicolons
fn statements(text: &str) -> Vec<String> {
    // comments out
    let mut plain = String::new();
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(after) = rest.strip_prefix("//") {
            rest = after.find('\n').map_or("", |end| &after[end..]);
        } else if let Some(after) = rest.strip_prefix("/*") {
            rest = after.find("*/").map_or("", |end| &after[end + 2..]);
            plain.push(' ');
        } else {
            let c = rest.chars().next().expect("text left");
            plain.push(c);
            rest = &rest[c.len_utf8()..];
        }
    }

    // module header and body statements
    plain
        .split(';')
        .map(|s| s.split_whitespace().collect::<Vec<_>>().join(" "))
        .filter(|s| !s.is_empty())
        .collect()
}

/// The cells of a merged library
pub fn library_cells(path: &Path) -> Result<BTreeSet<String>> {
    let group = parser::read_file(path)?;
    let cells = reader::cells_from_library(&group).map_err(|message| Error::Parse {
        path: path.to_path_buf(),
        message,
    })?;
    Ok(cells.into_iter().map(|c| c.name).collect())
}

/// Instances of each cell in a netlist that `write_verilog -noattr` wrote. Logic that is
/// still a Verilog expression, a generic Yosys cell or a cell outside the library fails.
pub fn mapped_cells(text: &str, library: &BTreeSet<String>) -> std::result::Result<BTreeMap<String, usize>, String> {
    let mut counts = BTreeMap::new();
    for statement in statements(text) {
        let first = statement.split_whitespace().next().unwrap_or("");
        match first {
            "module" | "input" | "output" | "inout" | "wire" | "reg" | "endmodule" => {}
            "assign" => {
                let (_, value) = statement
                    .split_once('=')
                    .ok_or_else(|| format!("an assignment without a value: {statement}"))?;
                if value.chars().any(|c| "&|^~!?+-*/<>%".contains(c)) {
                    return Err(format!("generic logic left in the netlist: {statement}"));
                }
            }
            cell if library.contains(cell) => *counts.entry(cell.to_string()).or_insert(0) += 1,
            other => return Err(format!("{other} is not a cell of the library: {statement}")),
        }
    }
    if counts.is_empty() {
        return Err("the netlist holds no cell".to_string());
    }
    Ok(counts)
}

/// The critical path that an OpenSTA script printed
#[derive(Debug, Clone, PartialEq)]
pub struct Critical {
    pub arrival_ns: f64,
    pub stages: usize,
    pub startpoint: String,
    pub endpoint: String,
}

/// What an OpenSTA script printed of one variant
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub critical: Critical,
    /// latest arrival at each output port and edge, in ns
    pub endpoints: BTreeMap<String, f64>,
    /// pins past max_capacitance and past max_transition
    pub violations: (usize, usize),
}

/// Reads the one `UXTC_CRITICAL` line and the `UXTC_ENDPOINT` lines of OpenSTA's output.
/// Any other line, a warning among them, fails.
pub fn timing(output: &str) -> std::result::Result<Timing, String> {
    let number = |word: &str, line: &str| {
        word.parse::<f64>()
            .ok()
            .filter(|a| a.is_finite() && *a >= 0.0)
            .ok_or_else(|| format!("garbled arrival in: {line}"))
    };
    let mut critical = None;
    let mut endpoints = BTreeMap::new();
    let mut violations = None;
    for line in output.lines().map(str::trim).filter(|l| !l.is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["UXTC_CRITICAL", arrival, stages, start, end] if critical.is_none() => {
                let arrival_ns = number(arrival, line)?;
                if arrival_ns == 0.0 {
                    return Err(format!("a critical path without delay: {line}"));
                }
                let stages = stages
                    .parse::<usize>()
                    .map_err(|_| format!("garbled stage count in: {line}"))?;
                critical = Some(Critical {
                    arrival_ns,
                    stages,
                    startpoint: start.to_string(),
                    endpoint: end.to_string(),
                });
            }
            ["UXTC_ENDPOINT", port, arrival] if !endpoints.contains_key(port) => {
                endpoints.insert(port.to_string(), number(arrival, line)?);
            }
            ["UXTC_LIMITS", capacitance, slew] if violations.is_none() => {
                let count = |word: &str| {
                    word.parse::<usize>()
                        .map_err(|_| format!("garbled violation count in: {line}"))
                };
                violations = Some((count(capacitance)?, count(slew)?));
            }
            _ => return Err(format!("unexpected line from OpenSTA: {line}")),
        }
    }
    let critical = critical.ok_or_else(|| "OpenSTA printed no critical path".to_string())?;
    if endpoints.is_empty() {
        return Err("OpenSTA printed no endpoint".to_string());
    }
    let violations = violations.ok_or_else(|| "OpenSTA printed no limit check".to_string())?;
    Ok(Timing {
        critical,
        endpoints,
        violations,
    })
}

/// The largest share by which an endpoint's arrival moved in the read-back. An endpoint
/// that only one side timed fails.
pub fn read_back_change(written: &Timing, read: &Timing) -> std::result::Result<f64, String> {
    let mut largest = 0.0f64;
    for (port, &arrival) in &written.endpoints {
        let &again = read
            .endpoints
            .get(port)
            .ok_or_else(|| format!("{port} has no arrival after the read-back"))?;
        if arrival > 0.0 {
            largest = largest.max((again - arrival).abs() / arrival);
        } else if again != 0.0 {
            return Err(format!("{port} moved from no delay to {again} ns"));
        }
    }
    if let Some(port) = read.endpoints.keys().find(|p| !written.endpoints.contains_key(*p)) {
        return Err(format!("{port} has an arrival only after the read-back"));
    }
    Ok(largest)
}

/// The cells that `design` is written to exercise, that its library has and that its
/// mapping does not use
pub fn unexercised(design: &str, counts: &BTreeMap<String, usize>, library: &BTreeSet<String>) -> Vec<String> {
    EXERCISED
        .iter()
        .filter(|(name, _)| *name == design)
        .flat_map(|(_, cells)| cells.iter())
        .filter(|cell| library.contains(**cell) && !counts.contains_key(**cell))
        .map(|cell| cell.to_string())
        .collect()
}

pub fn enough_stages(stages: usize) -> bool {
    stages >= MINIMUM_STAGES
}

/// An endpoint's read-back arrival within 0.1% of the written one
pub fn read_back_holds(change: f64) -> bool {
    change <= READ_BACK_SHARE
}

/// What became of one design at one point
#[derive(Debug, Clone, PartialEq)]
pub enum Outcome {
    Mapped(Variant),
    /// cells of the design that the point's library lacks
    Withheld(Vec<String>),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Variant {
    pub cells: BTreeMap<String, usize>,
    pub critical: Critical,
    pub read_back_ns: f64,
    /// largest share by which an endpoint moved in the read-back
    pub read_back_change: f64,
}

/// Folders of the design step
pub struct Folders {
    pub libraries: PathBuf,
    pub designs: PathBuf,
    pub scripts: PathBuf,
    pub build: PathBuf,
}

/// Files of one design at one point, under `build/designs/DESIGN`
pub struct Files {
    pub library: PathBuf,
    pub mapped: PathBuf,
    pub sdf: PathBuf,
    pub logs: PathBuf,
}

impl Files {
    pub fn new(design: &Design, point: &str, folders: &Folders) -> Files {
        let folder = folders.build.join("designs").join(&design.name);
        Files {
            library: folders.libraries.join(format!("{point}.lib")),
            mapped: folder.join(format!("{point}.v")),
            sdf: folder.join(format!("{point}.sdf")),
            logs: folder.join(point),
        }
    }

    fn log(&self, step: &str) -> PathBuf {
        self.logs.with_extension(format!("{step}.log"))
    }
}

/// Yosys and ABC map the design, and the netlist must hold only the library's cells.
pub fn map(
    design: &Design,
    files: &Files,
    cells: &BTreeSet<String>,
    scripts: &Path,
) -> Result<BTreeMap<String, usize>> {
    let top = PathBuf::from(&design.name);
    run_tool(
        "yosys",
        &["-q", "-c", &scripts.join("map.tcl").to_string_lossy()],
        &[
            ("UXTC_LIBERTY", &files.library),
            ("UXTC_DESIGN", &design.rtl),
            ("UXTC_TOP", &top),
            ("UXTC_OUTPUT", &files.mapped),
        ],
        &files.log("map"),
    )?;
    mapped_cells(&read_text(&files.mapped)?, cells).map_err(|m| Error::Parse {
        path: files.mapped.clone(),
        message: m,
    })
}

/// Yosys proves the mapped netlist equal to the RTL and to its behavioural reference, and
/// anything but a proof fails.
pub fn prove(design: &Design, files: &Files, scripts: &Path) -> Result<()> {
    prove_against(design, &design.rtl, files, scripts, "equiv")?;
    match &design.reference {
        Some(reference) => prove_against(design, reference, files, scripts, "reference"),
        None => Ok(()),
    }
}

fn prove_against(design: &Design, gold: &Path, files: &Files, scripts: &Path, step: &str) -> Result<()> {
    let top = PathBuf::from(&design.name);
    let proof = run_tool(
        "yosys",
        &["-q", "-c", &scripts.join("equiv.tcl").to_string_lossy()],
        &[
            ("UXTC_LIBERTY", &files.library),
            ("UXTC_DESIGN", gold),
            ("UXTC_TOP", &top),
            ("UXTC_MAPPED", &files.mapped),
        ],
        &files.log(step),
    )?;
    let proved = format!("UXTC_EQUIVALENT {}", design.name);
    if !proof.lines().any(|l| l.trim() == proved) {
        return Err(Error::Other(format!(
            "{}: the equivalence proof against {} did not end in a proof, see {}",
            files.mapped.display(),
            gold.display(),
            files.log(step).display()
        )));
    }
    Ok(())
}

/// OpenSTA times the mapped netlist with `script`, which either writes the SDF or reads
/// it back.
pub fn time(design: &Design, files: &Files, script: &Path, step: &str) -> Result<Timing> {
    let top = PathBuf::from(&design.name);
    let printed = run_tool(
        "sta",
        &["-no_splash", "-exit", &script.to_string_lossy()],
        &[
            ("UXTC_LIBERTY", files.library.as_path()),
            ("UXTC_NETLIST", files.mapped.as_path()),
            ("UXTC_TOP", top.as_path()),
            ("UXTC_SDF", files.sdf.as_path()),
        ],
        &files.log(step),
    )?;
    timing(&printed).map_err(|m| {
        Error::Other(format!(
            "{}: {m}, see {}",
            files.mapped.display(),
            files.log(step).display()
        ))
    })
}

/// Maps, proves and times one design with one point's library.
pub fn variant(design: &Design, point: &str, folders: &Folders) -> Result<Outcome> {
    let files = Files::new(design, point, folders);
    let cells = library_cells(&files.library)?;

    // A design that needs a left-out cell leaves no netlist or SDF of an earlier run
    // behind, so that no later stage takes them for this library's.
    let missing: Vec<String> = design.needs().into_iter().filter(|c| !cells.contains(c)).collect();
    if !missing.is_empty() {
        for old in [&files.mapped, &files.sdf] {
            if old.exists() {
                std::fs::remove_file(old).map_err(|source| Error::Io {
                    path: old.clone(),
                    source,
                })?;
            }
        }
        return Ok(Outcome::Withheld(missing));
    }
    let fail = |message: String| Error::Other(format!("{} at {point}: {message}", design.name));

    // mapping and proof
    let counts = map(design, &files, &cells, &folders.scripts)?;
    let unused = unexercised(&design.name, &counts, &cells);
    if !unused.is_empty() {
        return Err(fail(format!("the mapping uses no {}", unused.join(" and "))));
    }
    prove(design, &files, &folders.scripts)?;

    // timing and SDF, then the read-back
    let written = time(design, &files, &folders.scripts.join("sta_time.tcl"), "sta")?;
    if !enough_stages(written.critical.stages) {
        return Err(fail(format!(
            "the critical path has {} cell stages, fewer than {MINIMUM_STAGES}",
            written.critical.stages
        )));
    }
    if written.violations != (0, 0) {
        return Err(fail(format!(
            "{} pins exceed their max_capacitance and {} their max_transition, where the tables end",
            written.violations.0, written.violations.1
        )));
    }
    let read = time(design, &files, &folders.scripts.join("sta_read_sdf.tcl"), "sdf")?;
    let change = read_back_change(&written, &read).map_err(fail)?;
    if !read_back_holds(change) {
        return Err(fail(format!(
            "an endpoint's arrival moves by {:.3}% when the SDF is read back, against {:.1}% allowed",
            100.0 * change,
            100.0 * READ_BACK_SHARE
        )));
    }
    Ok(Outcome::Mapped(Variant {
        cells: counts,
        critical: written.critical,
        read_back_ns: read.critical.arrival_ns,
        read_back_change: change,
    }))
}

/// Every design at every point of the configuration, one tool run a worker
pub fn run_all(config: &Config, folders: &Folders, workers: usize) -> Result<Vec<(String, String, Outcome)>> {
    let designs = designs(&folders.designs)?;
    let mut jobs = Vec::new();
    for design in &designs {
        for point in &config.points {
            jobs.push((design, point.name.clone()));
        }
    }
    let pool = worker_pool(workers)?;
    pool.install(|| {
        jobs.par_iter()
            .map(|(design, point)| Ok((design.name.clone(), point.clone(), variant(design, point, folders)?)))
            .collect()
    })
}

/// The version lines of Yosys and OpenSTA
pub fn tool_versions() -> Result<String> {
    let version = |program: &str, flag: &str| -> Result<String> {
        let output = Command::new(program)
            .arg(flag)
            .output()
            .map_err(|e| Error::Other(format!("{program} did not start: {e}")))?;
        let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
        if !output.status.success() || text.is_empty() || text.contains('\n') {
            return Err(Error::Other(format!("{program} {flag} printed no version line")));
        }
        Ok(text)
    };
    Ok(format!(
        "{} and OpenSTA {}",
        version("yosys", "-V")?,
        version("sta", "-version")?
    ))
}

/// Key of the pending row that a withheld design stands on
pub fn pending_key(design: &str, point: &str) -> String {
    format!("uxtc-designs:{design}/{point}")
}

/// Every withheld design must stand on the pending list, and no design row may stand
/// where the design was mapped.
pub fn check_pending(outcomes: &[(String, String, Outcome)], pending: &str) -> std::result::Result<(), String> {
    let rows: BTreeSet<&str> = pending
        .lines()
        .filter_map(|l| l.split_whitespace().next())
        .filter(|key| key.starts_with("uxtc-designs:"))
        .collect();
    let withheld: BTreeSet<String> = outcomes
        .iter()
        .filter(|(_, _, o)| matches!(o, Outcome::Withheld(_)))
        .map(|(d, p, _)| pending_key(d, p))
        .collect();
    let mut problems = Vec::new();
    for key in &withheld {
        if !rows.contains(key.as_str()) {
            problems.push(format!("{key} is withheld and has no pending row"));
        }
    }
    for key in &rows {
        if !withheld.contains(*key) {
            problems.push(format!(
                "{key} stands on the pending list, but nothing is withheld there"
            ));
        }
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems.join("; "))
    }
}

/// The report, which names the run that made it
pub fn report(outcomes: &[(String, String, Outcome)], commit: &str, command: &str, tools: &str) -> String {
    let mut text = String::new();
    text.push_str("<!-- Generated by uxtc designs from Yosys and OpenSTA runs -->\n");
    text.push_str("# Designs\n\n");
    text.push_str(&format!(
        "Run at commit {commit} with `{command}`, under {tools}.\n\n\
         Yosys maps each design with ABC to each merged library and proves the mapped netlist \
         equal to its RTL. OpenSTA times it with a virtual clock, a 0.1 ns input transition and \
         10 fF on every output, writes its SDF, and a fresh OpenSTA reads the SDF back. Wires are \
         ideal. A stage is one cell on the critical path. The read-back must hold the latest \
         arrival at every output within 0.1%.\n\n"
    ));
    text.push_str("| design | point | cells | cell count | critical arrival (ns) | stages | SDF read back (ns) | largest endpoint change |\n");
    text.push_str("|---|---|---|---|---|---|---|---|\n");
    let mut withheld = Vec::new();
    for (design, point, outcome) in outcomes {
        match outcome {
            Outcome::Mapped(v) => {
                let cells: Vec<String> = v.cells.iter().map(|(c, n)| format!("{} {n}", short(c))).collect();
                text.push_str(&format!(
                    "| {design} | {point} | {} | {} | {:.6} | {} | {:.6} | {:.4}% |\n",
                    cells.join(", "),
                    v.cells.values().sum::<usize>(),
                    v.critical.arrival_ns,
                    v.critical.stages,
                    v.read_back_ns,
                    100.0 * v.read_back_change
                ));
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
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library(names: &[&str]) -> BTreeSet<String> {
        names.iter().map(|n| format!("{CELL_PREFIX}{n}")).collect()
    }

    const MAPPED: &str = "/* Generated by Yosys */\n\
        module t(a, b, y);\n  input a;\n  wire a;\n  input b;\n  wire b;\n  output y;\n  wire y;\n  wire _0_;\n\
        sky130_fd_sc_hd__nand2_1 _1_ (\n    .A(a),\n    .B(b),\n    .Y(_0_)\n  );\n\
        sky130_fd_sc_hd__inv_1 _2_ (\n    .A(_0_),\n    .Y(y)\n  );\nendmodule\n";

    #[test]
    fn a_mapped_netlist_counts_its_library_cells() {
        let counts = mapped_cells(MAPPED, &library(&["nand2_1", "inv_1"])).unwrap();
        assert_eq!(counts.len(), 2);
        assert_eq!(counts["sky130_fd_sc_hd__nand2_1"], 1);

        // a plain connection and a constant are no logic
        let with_assign = MAPPED.replace("endmodule", "assign z = y;\n  assign c = 1'b0;\nendmodule");
        assert!(mapped_cells(&with_assign, &library(&["nand2_1", "inv_1"])).is_ok());
    }

    #[test]
    fn a_generic_gate_or_a_foreign_cell_fails_the_mapping() {
        let cells = library(&["nand2_1", "inv_1"]);

        // an expression that Yosys left
        let generic = MAPPED.replace("endmodule", "assign z = a & b;\nendmodule");
        assert!(mapped_cells(&generic, &cells).unwrap_err().contains("generic logic"));

        // a generic cell and a cell of another library
        let yosys_cell = MAPPED.replace("sky130_fd_sc_hd__inv_1 _2_", "\\$_NOT_ _2_");
        assert!(
            mapped_cells(&yosys_cell, &cells)
                .unwrap_err()
                .contains("not a cell of the library")
        );
        let foreign = MAPPED.replace("sky130_fd_sc_hd__inv_1 _2_", "nokit__inv_1 _2_");
        assert!(mapped_cells(&foreign, &cells).unwrap_err().contains("nokit__inv_1"));

        // a cell that the point's library left out
        assert!(mapped_cells(MAPPED, &library(&["nand2_1"])).is_err());

        // no cell at all
        assert!(mapped_cells("module t(a);\n input a;\nendmodule\n", &cells).is_err());
    }

    #[test]
    fn the_rtl_names_the_cells_it_instantiates() {
        let rtl = "// sky130_fd_sc_hd__mux2_2 in a comment\nmodule adder(input a, output y);\n\
            sky130_fd_sc_hd__fa_1 bit0 (.A(a), .B(a), .CIN(a), .COUT(), .SUM(y));\n\
            /* sky130_fd_sc_hd__inv_1 */ sky130_fd_sc_hd__clkbuf_8 drive (.A(a), .X());\nendmodule\n";
        let cells: Vec<String> = instantiated_cells(rtl).into_iter().collect();
        assert_eq!(cells, ["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__fa_1"]);
    }

    #[test]
    fn the_six_stage_rule() {
        assert!(!enough_stages(5));
        assert!(enough_stages(6));
    }

    const LIMITS: &str = "UXTC_LIMITS 0 0\n";

    fn timed(lines: &str) -> Timing {
        timing(&format!("{lines}{LIMITS}")).unwrap()
    }

    #[test]
    fn the_read_back_holds_every_endpoint_to_a_thousandth_either_way() {
        let written = timed(
            "UXTC_CRITICAL 3.58165 15 s overflow\nUXTC_ENDPOINT overflow/rise 3.58165\nUXTC_ENDPOINT sum[7]/fall 3.4\n",
        );
        let read = |overflow: f64, sum: f64| {
            timed(&format!(
                "UXTC_CRITICAL {overflow} 15 s overflow\nUXTC_ENDPOINT overflow/rise {overflow}\nUXTC_ENDPOINT sum[7]/fall {sum}\n"
            ))
        };
        let holds = |overflow, sum| read_back_holds(read_back_change(&written, &read(overflow, sum)).unwrap());
        assert!(holds(3.58165 * 1.000999, 3.4));
        assert!(!holds(3.58165 * 1.001001, 3.4));
        assert!(holds(3.58165, 3.4 * 0.999001));
        assert!(!holds(3.58165, 3.4 * 0.998999));
        // the overwritten sense of R21
        assert!(!holds(3.508, 3.4));

        // an endpoint on one side only
        let fewer = timed("UXTC_CRITICAL 3.58165 15 s overflow\nUXTC_ENDPOINT overflow/rise 3.58165\n");
        assert!(read_back_change(&written, &fewer).is_err());
        assert!(read_back_change(&fewer, &written).is_err());
    }

    #[test]
    fn opensta_output_gives_one_critical_path_or_fails() {
        let report = timed("UXTC_CRITICAL 0.623469 4 a[1] gt\nUXTC_ENDPOINT gt/rise 0.623469\n");
        assert_eq!(report.critical.stages, 4);
        assert_eq!(report.critical.endpoint, "gt");
        assert!((report.critical.arrival_ns - 0.623469).abs() < 1e-12);
        assert_eq!(report.violations, (0, 0));

        // a warning, garbled figures, a second path, no endpoint, no limits and no path
        let endpoint = "UXTC_ENDPOINT gt/rise 0.6\n";
        let path = "UXTC_CRITICAL 0.6 4 a gt\n";
        assert!(
            timing(&format!(
                "Warning: sdf.sdf line 3, unknown cell\n{path}{endpoint}{LIMITS}"
            ))
            .is_err()
        );
        assert!(timing(&format!("UXTC_CRITICAL nan 4 a gt\n{endpoint}{LIMITS}")).is_err());
        assert!(timing(&format!("UXTC_CRITICAL 0.6 four a gt\n{endpoint}{LIMITS}")).is_err());
        assert!(timing(&format!("{path}UXTC_ENDPOINT gt/rise -1\n{LIMITS}")).is_err());
        assert!(timing(&format!("{path}{endpoint}UXTC_LIMITS 0 x\n")).is_err());
        assert!(timing(&format!("{path}UXTC_CRITICAL 0.7 5 a gt\n{endpoint}{LIMITS}")).is_err());
        assert!(timing(&format!("{path}{LIMITS}")).is_err());
        assert!(timing(&format!("{path}{endpoint}")).is_err());
        assert!(timing(&format!("{endpoint}{LIMITS}")).is_err());
        assert!(timing("").is_err());

        // a count of pins past their limits
        let over = timing(&format!("{path}{endpoint}UXTC_LIMITS 1 0\n")).unwrap();
        assert_eq!(over.violations, (1, 0));
    }

    #[test]
    fn a_mapping_must_use_the_cells_that_its_design_exercises() {
        let cells = library(&["a21oi_1", "o2bb2ai_1", "inv_1", "nand2_1"]);
        let used = |names: &[&str]| -> BTreeMap<String, usize> {
            names.iter().map(|n| (format!("{CELL_PREFIX}{n}"), 1)).collect()
        };
        assert!(unexercised("comparator", &used(&["a21oi_1", "o2bb2ai_1", "inv_1"]), &cells).is_empty());
        assert_eq!(
            unexercised("comparator", &used(&["a21oi_1", "inv_1"]), &cells),
            ["sky130_fd_sc_hd__o2bb2ai_1"]
        );

        // a cell that the library lacks is not asked for
        let without = library(&["a21oi_1", "inv_1", "nand2_1"]);
        assert!(unexercised("comparator", &used(&["a21oi_1"]), &without).is_empty());
        assert!(unexercised("ripple_adder", &used(&["inv_1"]), &cells).is_empty());
    }

    #[test]
    fn the_report_gives_every_column_and_the_withheld_pairs() {
        let timing = timed("UXTC_CRITICAL 2.5 7 a gt\nUXTC_ENDPOINT gt/rise 2.5\n");
        let outcomes = [
            (
                "comparator".to_string(),
                "tt_025C_1v80".to_string(),
                Outcome::Mapped(Variant {
                    cells: [("sky130_fd_sc_hd__a21oi_1".to_string(), 3)].into(),
                    critical: timing.critical,
                    read_back_ns: 2.5,
                    read_back_change: 0.0,
                }),
            ),
            (
                "ripple_adder".to_string(),
                "tt_n40C_1v20".to_string(),
                Outcome::Withheld(vec!["sky130_fd_sc_hd__fa_1".into()]),
            ),
        ];
        let text = report(&outcomes, "abc", "uxtc designs", "Yosys and OpenSTA");
        assert!(text.starts_with("<!-- Generated by uxtc designs"));
        let rows: Vec<&str> = text.lines().filter(|l| l.starts_with('|')).collect();
        let columns = |row: &str| row.matches('|').count();
        assert!(rows.iter().all(|r| columns(r) == columns(rows[0])), "{text}");
        assert!(text.contains("| comparator | tt_025C_1v80 | a21oi_1 3 | 3 | 2.500000 | 7 | 2.500000 | 0.0000% |"));
        assert!(text.contains("Withheld: ripple_adder at tt_n40C_1v20, whose library lacks fa_1."));
    }

    #[test]
    fn each_withheld_design_stands_on_the_pending_list_and_no_other() {
        let withheld = (
            "ripple_adder".to_string(),
            "tt_n40C_1v20".to_string(),
            Outcome::Withheld(vec!["sky130_fd_sc_hd__fa_1".into()]),
        );
        let row = "uxtc-designs:ripple_adder/tt_n40C_1v20    withheld: fa_1 is left out there\n";
        assert!(check_pending(std::slice::from_ref(&withheld), row).is_ok());
        assert!(
            check_pending(std::slice::from_ref(&withheld), "")
                .unwrap_err()
                .contains("no pending row")
        );
        assert!(check_pending(&[], row).unwrap_err().contains("nothing is withheld"));
    }
}
