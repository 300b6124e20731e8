use crate::config::Config;
use crate::error::{Error, Result, read_text, write_text};
use crate::liberty::{parser, reader};
use rayon::prelude::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

// Cells that ABC needs in any library, which it stops without
pub const ABC_CELLS: [&str; 2] = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"];

pub const MINIMUM_STAGES: usize = 6;
pub const READ_BACK_SHARE: f64 = 0.001;
pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

/// One RTL file of `tests/cases/designs`, whose top module is named after the file
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub name: String,
    pub rtl: PathBuf,
    /// library cells that the RTL instantiates by name
    pub instantiated: BTreeSet<String>,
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
            Ok(Design {
                instantiated: instantiated_cells(&text),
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

/// Reads the one `UXTC_CRITICAL` line of OpenSTA's output. Any other line, a warning
/// among them, fails.
pub fn critical_path(output: &str) -> std::result::Result<Critical, String> {
    let mut found = None;
    for line in output.lines().map(str::trim).filter(|l| !l.is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["UXTC_CRITICAL", arrival, stages, start, end] if found.is_none() => {
                let arrival_ns = arrival
                    .parse::<f64>()
                    .ok()
                    .filter(|a| a.is_finite() && *a > 0.0)
                    .ok_or_else(|| format!("garbled arrival in: {line}"))?;
                let stages = stages
                    .parse::<usize>()
                    .map_err(|_| format!("garbled stage count in: {line}"))?;
                found = Some(Critical {
                    arrival_ns,
                    stages,
                    startpoint: start.to_string(),
                    endpoint: end.to_string(),
                });
            }
            _ => return Err(format!("unexpected line from OpenSTA: {line}")),
        }
    }
    found.ok_or_else(|| "OpenSTA printed no critical path".to_string())
}

pub fn enough_stages(stages: usize) -> bool {
    stages >= MINIMUM_STAGES
}

/// The read-back arrival within 0.1% of the written one
pub fn read_back_holds(written_ns: f64, read_ns: f64) -> bool {
    (read_ns - written_ns).abs() <= READ_BACK_SHARE * written_ns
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
}

/// Folders and files of the design step
pub struct Paths {
    pub libraries: PathBuf,
    pub designs: PathBuf,
    pub scripts: PathBuf,
    pub build: PathBuf,
}

/// A tool's run, with its log written beside the outputs. A tool that cannot start or
/// exits non-zero fails naming the log.
fn run_tool(program: &str, arguments: &[&str], environment: &[(&str, &Path)], log: &Path) -> Result<String> {
    let output = Command::new(program)
        .args(arguments)
        .envs(environment.iter().map(|(k, v)| (*k, v.as_os_str())))
        .output()
        .map_err(|e| Error::Other(format!("{program} did not start: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    write_text(log, &format!("{stdout}{stderr}"))?;
    if !output.status.success() {
        return Err(Error::Other(format!(
            "{program} failed ({}), see {}",
            output.status,
            log.display()
        )));
    }
    if !stderr.trim().is_empty() {
        return Err(Error::Other(format!(
            "{program} wrote to stderr, see {}",
            log.display()
        )));
    }
    Ok(stdout)
}

/// Maps, proves and times one design with one point's library.
pub fn variant(design: &Design, point: &str, paths: &Paths) -> Result<Outcome> {
    let library = paths.libraries.join(format!("{point}.lib"));
    let cells = library_cells(&library)?;

    // a design that needs a left-out cell
    let missing: Vec<String> = design.needs().into_iter().filter(|c| !cells.contains(c)).collect();
    if !missing.is_empty() {
        return Ok(Outcome::Withheld(missing));
    }

    let folder = paths.build.join("designs").join(&design.name);
    std::fs::create_dir_all(&folder).map_err(|source| Error::Io {
        path: folder.clone(),
        source,
    })?;
    let mapped = folder.join(format!("{point}.v"));
    let sdf = folder.join(format!("{point}.sdf"));
    let fail = |message: String| Error::Other(format!("{} at {point}: {message}", design.name));
    let top = PathBuf::from(&design.name);

    // mapping
    let map_script = paths.scripts.join("map.tcl");
    run_tool(
        "yosys",
        &["-q", "-c", &map_script.to_string_lossy()],
        &[
            ("UXTC_LIBERTY", &library),
            ("UXTC_DESIGN", &design.rtl),
            ("UXTC_TOP", &top),
            ("UXTC_OUTPUT", &mapped),
        ],
        &folder.join(format!("{point}.map.log")),
    )?;
    let counts = mapped_cells(&read_text(&mapped)?, &cells).map_err(|m| fail(format!("{}: {m}", mapped.display())))?;

    // equivalence with the RTL
    let equiv_script = paths.scripts.join("equiv.tcl");
    let proof = run_tool(
        "yosys",
        &["-c", &equiv_script.to_string_lossy()],
        &[
            ("UXTC_LIBERTY", &library),
            ("UXTC_DESIGN", &design.rtl),
            ("UXTC_TOP", &top),
            ("UXTC_MAPPED", &mapped),
        ],
        &folder.join(format!("{point}.equiv.log")),
    )?;
    if !proof.lines().any(|l| l.trim() == "UXTC_EQUIVALENT") {
        return Err(fail("the equivalence proof did not end in a proof".to_string()));
    }

    // timing and SDF, then the read-back
    let environment = [
        ("UXTC_LIBERTY", library.as_path()),
        ("UXTC_NETLIST", mapped.as_path()),
        ("UXTC_TOP", top.as_path()),
        ("UXTC_SDF", sdf.as_path()),
    ];
    let timed = run_tool(
        "sta",
        &[
            "-no_splash",
            "-exit",
            &paths.scripts.join("sta_time.tcl").to_string_lossy(),
        ],
        &environment,
        &folder.join(format!("{point}.sta.log")),
    )?;
    let critical = critical_path(&timed).map_err(fail)?;
    if !enough_stages(critical.stages) {
        return Err(fail(format!(
            "the critical path has {} cell stages, fewer than {MINIMUM_STAGES}",
            critical.stages
        )));
    }
    let read = run_tool(
        "sta",
        &[
            "-no_splash",
            "-exit",
            &paths.scripts.join("sta_read_sdf.tcl").to_string_lossy(),
        ],
        &environment,
        &folder.join(format!("{point}.sdf.log")),
    )?;
    let read_back = critical_path(&read).map_err(fail)?;
    if !read_back_holds(critical.arrival_ns, read_back.arrival_ns) {
        return Err(fail(format!(
            "the SDF read back gives {} ns against {} ns written",
            read_back.arrival_ns, critical.arrival_ns
        )));
    }
    Ok(Outcome::Mapped(Variant {
        cells: counts,
        critical,
        read_back_ns: read_back.arrival_ns,
    }))
}

/// Every design at every point of the configuration, one tool run a worker
pub fn run_all(config: &Config, paths: &Paths, workers: usize) -> Result<Vec<(String, String, Outcome)>> {
    let designs = designs(&paths.designs)?;
    let mut jobs = Vec::new();
    for design in &designs {
        for point in &config.points {
            jobs.push((design, point.name.clone()));
        }
    }
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .map_err(|e| Error::Other(format!("thread pool: {e}")))?;
    pool.install(|| {
        jobs.par_iter()
            .map(|(design, point)| Ok((design.name.clone(), point.clone(), variant(design, point, paths)?)))
            .collect()
    })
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

fn short(cell: &str) -> &str {
    cell.strip_prefix(CELL_PREFIX).unwrap_or(cell)
}

/// The report, which names the run that made it
pub fn report(outcomes: &[(String, String, Outcome)], commit: &str, command: &str) -> String {
    let mut text = String::new();
    text.push_str("<!-- Generated by uxtc designs from Yosys and OpenSTA runs -->\n");
    text.push_str("# Designs\n\n");
    text.push_str(&format!(
        "Run at commit {commit} with `{command}`.\n\n\
         Yosys maps each design with ABC to each merged library and proves the mapped netlist \
         equal to its RTL. OpenSTA times it with a virtual clock, a 0.1 ns input transition and \
         10 fF on every output, writes its SDF, and a fresh OpenSTA reads the SDF back. Wires are \
         ideal. A stage is one cell on the critical path.\n\n"
    ));
    text.push_str("| design | point | cells | cell count | critical arrival (ns) | stages | SDF read back (ns) |\n");
    text.push_str("|---|---|---|---|---|---|---|\n");
    let mut withheld = Vec::new();
    for (design, point, outcome) in outcomes {
        match outcome {
            Outcome::Mapped(v) => {
                let cells: Vec<String> = v.cells.iter().map(|(c, n)| format!("{} {n}", short(c))).collect();
                text.push_str(&format!(
                    "| {design} | {point} | {} | {} | {:.6} | {} | {:.6} |\n",
                    cells.join(", "),
                    v.cells.values().sum::<usize>(),
                    v.critical.arrival_ns,
                    v.critical.stages,
                    v.read_back_ns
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

    #[test]
    fn the_read_back_holds_to_a_thousandth_either_way() {
        assert!(read_back_holds(3.58165, 3.58165 * 1.000999));
        assert!(!read_back_holds(3.58165, 3.58165 * 1.001001));
        assert!(read_back_holds(3.58165, 3.58165 * 0.999001));
        assert!(!read_back_holds(3.58165, 3.58165 * 0.998999));
        // the overwritten sense of R21
        assert!(!read_back_holds(3.58165, 3.508));
    }

    #[test]
    fn opensta_output_gives_one_critical_path_or_fails() {
        let critical = critical_path("UXTC_CRITICAL 0.623469 4 a[1] gt\n").unwrap();
        assert_eq!(critical.stages, 4);
        assert_eq!(critical.endpoint, "gt");
        assert!((critical.arrival_ns - 0.623469).abs() < 1e-12);

        // a warning, a garbled figure, a second path and no path
        assert!(critical_path("Warning: sdf.sdf line 3, unknown cell\nUXTC_CRITICAL 0.6 4 a gt\n").is_err());
        assert!(critical_path("UXTC_CRITICAL nan 4 a gt\n").is_err());
        assert!(critical_path("UXTC_CRITICAL 0.6 four a gt\n").is_err());
        assert!(critical_path("UXTC_CRITICAL 0.6 4 a gt\nUXTC_CRITICAL 0.7 5 a gt\n").is_err());
        assert!(critical_path("").is_err());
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
