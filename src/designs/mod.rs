mod markdown;
mod opensta;

pub use markdown::report;
pub use opensta::{Critical, Limit, READ_BACK_SHARE, Timing, Violation, read_back_change, read_back_holds, timing};

use crate::config::Config;
use crate::digest;
use crate::error::{Error, Result, read_text, write_text};
use crate::flow::{CELL_PREFIX, MINIMUM_STAGES, check_library_point, lacking, run_opensta, run_tool, worker_pool};
use crate::liberty::{parser, reader};
use crate::model::Point;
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

/// What became of one design at one point
#[derive(Debug, Clone, PartialEq)]
pub enum Outcome {
    Mapped(Variant),
    Withheld(Withheld),
}

/// Why a design is withheld at a point
#[derive(Debug, Clone, PartialEq)]
pub enum Withheld {
    /// cells of the design that the point's library lacks
    Lacking(Vec<String>),
    /// pins of the timed variant past their limits, by limit and pin
    PastLimits(Vec<Violation>),
}

impl Withheld {
    /// Such as "the library lacks fa_1"
    pub fn reason(&self) -> String {
        match self {
            Withheld::Lacking(cells) => format!("the library lacks {}", lacking(cells)),
            Withheld::PastLimits(violations) => {
                let mut reasons: Vec<String> = violations.iter().map(Violation::reason).collect();
                let last = reasons.pop().unwrap_or_default();
                if reasons.is_empty() {
                    last
                } else {
                    format!("{} and {last}", reasons.join(", "))
                }
            }
        }
    }

    /// The pins and values that a pending row must name and that `row` leaves out
    pub fn unnamed(&self, row: &str) -> Vec<String> {
        let Withheld::PastLimits(violations) = self else {
            return Vec::new();
        };
        let words: BTreeSet<&str> = row
            .split_whitespace()
            .map(|w| w.trim_matches(|c: char| ",;:()".contains(c)).trim_end_matches('.'))
            .collect();
        let mut unnamed = Vec::new();
        for v in violations {
            let figure = v.figure(v.value);
            let number = figure.split_whitespace().next().unwrap_or_default();
            for word in [v.pin.as_str(), number] {
                if !words.contains(word) {
                    unnamed.push(word.to_string());
                }
            }
        }
        unnamed
    }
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
    /// digest of the library that a finished run mapped with
    pub record: PathBuf,
    pub logs: PathBuf,
}

impl Files {
    pub fn new(design: &Design, point: &str, folders: &Folders) -> Files {
        let folder = folders.build.join("designs").join(&design.name);
        Files {
            library: folders.libraries.join(format!("{point}.lib")),
            mapped: folder.join(format!("{point}.v")),
            sdf: folder.join(format!("{point}.sdf")),
            record: folder.join(format!("{point}.library")),
            logs: folder.join(point),
        }
    }

    fn log(&self, step: &str) -> PathBuf {
        self.logs.with_extension(format!("{step}.log"))
    }

    /// The record that a run leaves in place of its netlist and SDF where it withholds the
    /// variant for its pins past their limits
    pub fn withheld(&self) -> PathBuf {
        self.record.with_extension("withheld")
    }
}

/// The record of a variant withheld for its pins past their limits: the digest of the
/// library that it was timed with, then one line a pin with its limit, value and bound
pub fn withheld_record(files: &Files, violations: &[Violation]) -> Result<String> {
    let mut text = format!("library blake3 {}\n", digest::text(&read_text(&files.library)?));
    for v in violations {
        text.push_str(&format!("{} {} {} {}\n", v.limit.attribute(), v.pin, v.value, v.bound));
    }
    Ok(text)
}

/// The pins past their limits that a finished run of this step recorded for the variant,
/// or none where it left no such record. A record of another library, a garbled record,
/// or a record beside a netlist fails.
pub fn past_limits(files: &Files) -> Result<Option<Vec<Violation>>> {
    let path = files.withheld();
    if !path.is_file() {
        return Ok(None);
    }
    let refuse = |message: String| {
        Error::Other(format!(
            "{} {message}, so run uxtc designs with {} first",
            path.display(),
            files.library.display()
        ))
    };
    if files.mapped.exists() {
        return Err(refuse(format!("stands beside the netlist {}", files.mapped.display())));
    }
    let text = read_text(&path)?;
    let mut lines = text.lines();
    let library = format!("library blake3 {}", digest::text(&read_text(&files.library)?));
    if lines.next() != Some(library.as_str()) {
        return Err(refuse("was written for another library".to_string()));
    }
    let mut violations = Vec::new();
    for line in lines {
        let number = |word: &str| word.parse::<f64>().ok().filter(|v| v.is_finite());
        let violation = match line.split_whitespace().collect::<Vec<_>>()[..] {
            [attribute, pin, value, bound] => Limit::from_attribute(attribute)
                .zip(number(value).zip(number(bound)))
                .map(|(limit, (value, bound))| Violation {
                    limit,
                    pin: pin.to_string(),
                    value,
                    bound,
                }),
            _ => None,
        };
        violations.push(violation.ok_or_else(|| refuse(format!("holds a garbled line: {line}")))?);
    }
    if violations.is_empty() {
        return Err(refuse("names no pin".to_string()));
    }
    Ok(Some(violations))
}

/// The record that a finished run leaves beside its netlist: the digests of the library
/// text that it mapped, proved and timed with, and of the netlist that it wrote
pub fn mapping_record(files: &Files) -> Result<String> {
    Ok(format!(
        "library blake3 {}\nnetlist blake3 {}\n",
        digest::text(&read_text(&files.library)?),
        digest::text(&read_text(&files.mapped)?)
    ))
}

/// A mapped netlist may serve a later stage only as a finished run of this step left it,
/// and only with the library that it was mapped with.
pub fn check_mapping(files: &Files) -> Result<()> {
    let refuse = |message: &str| {
        Error::Other(format!(
            "{} {message}, so run uxtc designs with {} first",
            files.mapped.display(),
            files.library.display()
        ))
    };
    if !files.record.is_file() {
        return Err(refuse("has no record of a finished uxtc designs run"));
    }
    let recorded = read_text(&files.record)?;
    let now = mapping_record(files)?;
    let line = |text: &str, kind: &str| text.lines().find(|l| l.starts_with(kind)).map(String::from);
    if line(&recorded, "library ").is_none() || line(&recorded, "library ") != line(&now, "library ") {
        return Err(refuse("was mapped from another library"));
    }
    if recorded != now {
        return Err(refuse("has changed since it was mapped"));
    }
    Ok(())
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
    let printed = run_opensta(
        script,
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
pub fn variant(design: &Design, point: &Point, folders: &Folders) -> Result<Outcome> {
    let files = Files::new(design, &point.name, folders);

    // Outputs of an earlier run go first, so that a run that fails or withholds the design
    // leaves no netlist or SDF that a later stage could take for this library's.
    remove(&[&files.mapped, &files.sdf, &files.record, &files.withheld()])?;
    check_library_point(&files.library, point)?;
    let cells = library_cells(&files.library)?;
    let missing: Vec<String> = design.needs().into_iter().filter(|c| !cells.contains(c)).collect();
    if !missing.is_empty() {
        return Ok(Outcome::Withheld(Withheld::Lacking(missing)));
    }
    let point = &point.name;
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

    // A pin past its limit withholds the variant, and its record takes the place of the
    // netlist and SDF.
    if !written.violations.is_empty() {
        remove(&[&files.mapped, &files.sdf])?;
        write_text(&files.withheld(), &withheld_record(&files, &written.violations)?)?;
        return Ok(Outcome::Withheld(Withheld::PastLimits(written.violations)));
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
    write_text(&files.record, &mapping_record(&files)?)?;
    Ok(Outcome::Mapped(Variant {
        cells: counts,
        critical: written.critical,
        read_back_ns: read.critical.arrival_ns,
        read_back_change: change,
    }))
}

fn remove(files: &[&PathBuf]) -> Result<()> {
    for file in files {
        if file.exists() {
            std::fs::remove_file(file).map_err(|source| Error::Io {
                path: file.to_path_buf(),
                source,
            })?;
        }
    }
    Ok(())
}

/// Every design at every point of the configuration, one tool run a worker
pub fn run_all(config: &Config, folders: &Folders, workers: usize) -> Result<Vec<(String, String, Outcome)>> {
    let designs = designs(&folders.designs)?;
    let mut jobs = Vec::new();
    for design in &designs {
        for point in &config.points {
            jobs.push((design, point));
        }
    }
    let pool = worker_pool(workers)?;
    pool.install(|| {
        jobs.par_iter()
            .map(|(design, point)| {
                Ok((
                    design.name.clone(),
                    point.name.clone(),
                    variant(design, point, folders)?,
                ))
            })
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

/// Every withheld design must stand on the pending list, with a row that names each pin
/// past its limit and its value, and no design row may stand where the design was mapped.
pub fn check_pending(outcomes: &[(String, String, Outcome)], pending: &str) -> std::result::Result<(), String> {
    let rows = design_rows(pending);
    let withheld: BTreeMap<String, &Withheld> = outcomes
        .iter()
        .filter_map(|(d, p, o)| match o {
            Outcome::Withheld(why) => Some((pending_key(d, p), why)),
            Outcome::Mapped(_) => None,
        })
        .collect();
    let mut problems = Vec::new();
    for (key, why) in &withheld {
        problems.extend(pending_problem(key, why, rows.get(key.as_str()).copied()));
    }
    for key in rows.keys() {
        if !withheld.contains_key(*key) {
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

/// The rows of the design step on the pending list, by key
pub fn design_rows(pending: &str) -> BTreeMap<&str, &str> {
    pending
        .lines()
        .filter_map(|line| Some((line.split_whitespace().next()?, line)))
        .filter(|(key, _)| key.starts_with("uxtc-designs:"))
        .collect()
}

/// What is wrong with the pending row of a withheld design, if anything
pub fn pending_problem(key: &str, why: &Withheld, row: Option<&str>) -> Option<String> {
    let Some(row) = row else {
        return Some(format!(
            "{key} is withheld, since {}, and has no pending row",
            why.reason()
        ));
    };
    let unnamed = why.unnamed(row);
    (!unnamed.is_empty()).then(|| {
        format!(
            "{key} is withheld, since {}, and its pending row does not name {}",
            why.reason(),
            unnamed.join(" and ")
        )
    })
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
    fn each_withheld_design_stands_on_the_pending_list_and_no_other() {
        let withheld = (
            "ripple_adder".to_string(),
            "tt_n40C_1v20".to_string(),
            Outcome::Withheld(Withheld::Lacking(vec!["sky130_fd_sc_hd__fa_1".into()])),
        );
        let row = "uxtc-designs:ripple_adder/tt_n40C_1v20    withheld: fa_1 is left out there\n";
        assert!(check_pending(std::slice::from_ref(&withheld), row).is_ok());
        let message = check_pending(std::slice::from_ref(&withheld), "").unwrap_err();
        assert!(
            message.contains("uxtc-designs:ripple_adder/tt_n40C_1v20 is withheld, since the library lacks fa_1, and has no pending row"),
            "{message}"
        );
        assert!(check_pending(&[], row).unwrap_err().contains("nothing is withheld"));
    }

    fn slew(pin: &str, value: f64) -> Violation {
        Violation {
            limit: Limit::Transition,
            pin: pin.into(),
            value,
            bound: 1.5,
        }
    }

    #[test]
    fn a_variant_past_its_limits_stands_on_the_pending_list_by_pin_and_value() {
        let past = |violations: Vec<Violation>| {
            [(
                "comparator".to_string(),
                "tt_n40C_1v20".to_string(),
                Outcome::Withheld(Withheld::PastLimits(violations)),
            )]
        };
        let two = past(vec![slew("_57_/Y", 1.683215), slew("_80_/Y", 1.918778)]);
        let row = "uxtc-designs:comparator/tt_n40C_1v20   withheld: _57_/Y reaches 1.683 ns and _80_/Y 1.919 ns, past 1.5 ns.\n";
        assert!(check_pending(&two, row).is_ok());

        // no row, or a row that leaves out a pin or a value
        let message = check_pending(&two, "").unwrap_err();
        assert!(
            message.contains(
                "since _57_/Y has a slew of 1.683 ns over its max_transition of 1.500 ns and _80_/Y has a slew of 1.919 ns"
            ),
            "{message}"
        );
        let message = check_pending(&two, &row.replace("_80_/Y 1.919", "_80_/Y 1.92")).unwrap_err();
        assert!(message.ends_with("its pending row does not name 1.919"), "{message}");
        let message = check_pending(&two, &row.replace("_57_/Y", "_57_")).unwrap_err();
        assert!(message.ends_with("does not name _57_/Y"), "{message}");

        // a row where nothing past a limit is withheld
        assert!(check_pending(&[], row).unwrap_err().contains("nothing is withheld"));

        // three pins in one reason
        let three = Withheld::PastLimits(vec![slew("a/Y", 1.6), slew("b/A", 1.6), slew("c/Y", 1.7)]);
        assert_eq!(
            three.reason(),
            "a/Y has a slew of 1.600 ns over its max_transition of 1.500 ns, \
             b/A has a slew of 1.600 ns over its max_transition of 1.500 ns \
             and c/Y has a slew of 1.700 ns over its max_transition of 1.500 ns"
        );
    }

    #[test]
    fn the_record_of_a_withheld_variant_reads_back_for_its_own_library_only() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/designs_withheld_record");
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let files = Files {
            library: folder.join("tt_n40C_1v20.lib"),
            mapped: folder.join("tt_n40C_1v20.v"),
            sdf: folder.join("tt_n40C_1v20.sdf"),
            record: folder.join("tt_n40C_1v20.library"),
            logs: folder.join("tt_n40C_1v20"),
        };
        std::fs::write(&files.library, "library (a) { }\n").unwrap();
        assert_eq!(past_limits(&files).unwrap(), None);

        // the values as OpenSTA printed them, in the order of the run
        let violations = vec![slew("_57_/Y", 1.683215), slew("_80_/Y", 1.918778)];
        let record = withheld_record(&files, &violations).unwrap();
        std::fs::write(files.withheld(), &record).unwrap();
        assert_eq!(past_limits(&files).unwrap(), Some(violations));

        // a garbled line, no pin, or a record beside a netlist
        let refused = |text: &str| {
            std::fs::write(files.withheld(), text).unwrap();
            past_limits(&files).unwrap_err().to_string()
        };
        assert!(refused(&record.replace("1.683215", "1.68x")).contains("garbled line"));
        assert!(refused(&record.replace("max_transition _57_", "max_fanout _57_")).contains("garbled line"));
        assert!(refused(&record.replace(" 1.5\n", "\n")).contains("garbled line"));
        let head = record.lines().next().unwrap();
        assert!(refused(&format!("{head}\n")).contains("names no pin"));
        std::fs::write(&files.mapped, "module t; endmodule\n").unwrap();
        assert!(refused(&record).contains("beside the netlist"));
        std::fs::remove_file(&files.mapped).unwrap();

        // the library written again
        std::fs::write(files.withheld(), &record).unwrap();
        std::fs::write(&files.library, "library (b) { }\n").unwrap();
        assert!(past_limits(&files).unwrap_err().to_string().contains("another library"));
    }
}
