use clap::builder::RangedU64ValueParser;
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::time::Instant;
use uxtempcorrelate::characterize::step_check::{Quantity, worst};
use uxtempcorrelate::characterize::{
    Characterizer, Counts, Job, Provenance, command_line, run_commit, write_cell_point,
};
use uxtempcorrelate::committed;
use uxtempcorrelate::config::Config;
use uxtempcorrelate::designs;
use uxtempcorrelate::error::{Error, Result, read_text, with_worker_count, write_text};
use uxtempcorrelate::flow;
use uxtempcorrelate::kit;
use uxtempcorrelate::paths;
use uxtempcorrelate::spice::Simulator;
use uxtempcorrelate::supply;
use uxtempcorrelate::verify_power;

// Workers of one command, at the most. A thousand threads or ngspice processes are far
// past any machine that we run on, and a count beyond what the machine can start fails
// part way through starting them.
const MOST_WORKERS: usize = 1024;

#[derive(Parser)]
#[command(
    name = "uxtc",
    version,
    about = "Re-characterises extracted sky130_fd_sc_hd cells with ngspice"
)]
struct Cli {
    /// folder with kit.toml, points.toml and cells.toml
    #[arg(long, default_value = "config", global = true)]
    config: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Print the points and cells of the configuration
    List,
    /// Characterise one cell at one point
    Characterize {
        /// point name from points.toml
        #[arg(long)]
        point: String,
        /// cell name from cells.toml, with or without the kit prefix
        #[arg(long)]
        cell: String,
        /// ngspice workers
        #[arg(short = 'j', long, default_value_t = 2, value_parser = RangedU64ValueParser::<usize>::new().range(1..=MOST_WORKERS as u64))]
        jobs: usize,
        /// accept a point below -40 C, which is a model extrapolation
        #[arg(long)]
        cold_study: bool,
        /// folder for run folders, the ngspice result cache, decks and the written library
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// folder with the extracted cell netlists
        #[arg(long, default_value = "tests/cases")]
        netlists: PathBuf,
        /// folder with the deck templates
        #[arg(long, default_value = "decks")]
        decks: PathBuf,
    },
    /// Show that halving the time step at the grid's corners moves no delay or slew by more
    /// than 0.5 ps or 0.1%, and no energy by more than 1% or 0.2 fJ
    StepCheck {
        /// point name from points.toml
        #[arg(long)]
        point: String,
        /// cell name from cells.toml, with or without the kit prefix
        #[arg(long)]
        cell: String,
        /// ngspice workers
        #[arg(short = 'j', long, default_value_t = 2, value_parser = RangedU64ValueParser::<usize>::new().range(1..=MOST_WORKERS as u64))]
        jobs: usize,
        /// folder for run folders, the ngspice result cache and decks
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// folder with the extracted cell netlists
        #[arg(long, default_value = "tests/cases")]
        netlists: PathBuf,
        /// folder with the deck templates
        #[arg(long, default_value = "decks")]
        decks: PathBuf,
    },
    /// Simulate the supply sweep of nand3_4 and inv_1 and write its report
    SupplySweep {
        /// ngspice workers, each running one cell point
        #[arg(short = 'j', long, default_value_t = 2, value_parser = RangedU64ValueParser::<usize>::new().range(1..=MOST_WORKERS as u64))]
        jobs: usize,
        /// report to write
        #[arg(long, default_value = "reports/supply.md")]
        output: PathBuf,
        /// folder for run folders, the ngspice result cache and decks
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// folder with the extracted cell netlists
        #[arg(long, default_value = "tests/cases")]
        netlists: PathBuf,
        /// folder with the deck templates
        #[arg(long, default_value = "decks")]
        decks: PathBuf,
    },
    /// Map every design with every merged library, prove it equal to its RTL, time it and
    /// read its SDF back
    Designs {
        /// designs mapped at once, each running one tool at a time
        #[arg(short = 'j', long, default_value_t = 2, value_parser = RangedU64ValueParser::<usize>::new().range(1..=MOST_WORKERS as u64))]
        jobs: usize,
        /// report to write
        #[arg(long, default_value = "reports/designs.md")]
        output: PathBuf,
        /// folder with the merged libraries POINT.lib
        #[arg(long, default_value = "build/lib")]
        libraries: PathBuf,
        /// folder with the designs' Verilog
        #[arg(long, default_value = "tests/cases/designs")]
        designs: PathBuf,
        /// folder with the Yosys and OpenSTA scripts
        #[arg(long, default_value = "scripts")]
        scripts: PathBuf,
        /// folder for the mapped netlists, SDF and tool logs
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// pending list, which must name each withheld design
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Time the longest paths of every mapped design in OpenSTA, simulate each as one
    /// ngspice deck of the extracted cells, and hold the two within 10%
    Paths {
        /// ngspice and OpenSTA workers, each running one deck or one tool at a time
        #[arg(short = 'j', long, default_value_t = 2, value_parser = RangedU64ValueParser::<usize>::new().range(1..=MOST_WORKERS as u64))]
        jobs: usize,
        /// report to write
        #[arg(long, default_value = "reports/paths.md")]
        output: PathBuf,
        /// folder with the merged libraries POINT.lib and their sidecars
        #[arg(long, default_value = "build/lib")]
        libraries: PathBuf,
        /// folder with the designs' Verilog
        #[arg(long, default_value = "tests/cases/designs")]
        designs: PathBuf,
        /// folder with the OpenSTA scripts
        #[arg(long, default_value = "scripts")]
        scripts: PathBuf,
        /// folder with the path deck templates
        #[arg(long, default_value = "decks/paths")]
        decks: PathBuf,
        /// folder with the extracted cell netlists
        #[arg(long, default_value = "tests/cases")]
        netlists: PathBuf,
        /// folder with the mapped netlists of uxtc designs, for run folders, the ngspice
        /// result cache, decks and reports
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// pending list, which may hold no row of the timed paths
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Simulate leakage and internal energy of every cell in one point's merged library
    /// with our own decks, and hold them within 5% or 1 pW and 5% or 1 fJ
    VerifyPower {
        /// point name from points.toml
        #[arg(long)]
        point: String,
        /// cells to check, with or without the kit prefix; every cell of the library if none
        #[arg(long)]
        cell: Vec<String>,
        /// ngspice workers
        #[arg(short = 'j', long, default_value_t = 2, value_parser = RangedU64ValueParser::<usize>::new().range(1..=MOST_WORKERS as u64))]
        jobs: usize,
        /// folder with the merged libraries POINT.lib and their sidecars
        #[arg(long, default_value = "build/lib")]
        libraries: PathBuf,
        /// folder with the power check's deck templates
        #[arg(long, default_value = "decks/power")]
        decks: PathBuf,
        /// folder with the extracted cell netlists
        #[arg(long, default_value = "tests/cases")]
        netlists: PathBuf,
        /// folder for run folders, the ngspice result cache and the results POINT.json
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// pending list, which may hold no row of the power check
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Write the accuracy report from the power check's results at every point and from
    /// sign-off's report
    Accuracy {
        /// report to write
        #[arg(long, default_value = "reports/accuracy.md")]
        output: PathBuf,
        /// folder with the power check's results POINT.json
        #[arg(long, default_value = "build/power")]
        results: PathBuf,
        /// sign-off's report.json
        #[arg(long, default_value = "build/signoff/uxtc/report.json")]
        signoff: PathBuf,
    },
    /// Merge per-cell libraries of one point into one library
    Merge {
        /// point name from points.toml, which every per-cell file must carry
        #[arg(long)]
        point: String,
        /// merged Liberty file to write, with its sidecar JSON beside it
        #[arg(long)]
        output: PathBuf,
        /// accept a point below -40 C, which is a model extrapolation
        #[arg(long)]
        cold_study: bool,
        /// per-cell Liberty files, each with its sidecar JSON beside it
        files: Vec<PathBuf>,
    },
    /// Show that committed per-cell libraries were made by this tree's sources, decks,
    /// configuration and netlists
    CheckInputs {
        /// folder with the extracted cell netlists
        #[arg(long, default_value = "tests/cases")]
        netlists: PathBuf,
        /// folder with the deck templates
        #[arg(long, default_value = "decks")]
        decks: PathBuf,
        /// per-cell Liberty files, each with its sidecar JSON beside it
        files: Vec<PathBuf>,
    },
}

fn main() {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::List => list(&cli.config),
        Command::Characterize {
            point,
            cell,
            jobs,
            cold_study,
            build,
            netlists,
            decks,
        } => characterize(&cli.config, point, cell, *jobs, *cold_study, build, netlists, decks),
        Command::StepCheck {
            point,
            cell,
            jobs,
            build,
            netlists,
            decks,
        } => step_check(&cli.config, point, cell, *jobs, build, netlists, decks),
        Command::SupplySweep {
            jobs,
            output,
            build,
            netlists,
            decks,
        } => supply_sweep(&cli.config, *jobs, output, build, netlists, decks),
        Command::Designs {
            jobs,
            output,
            libraries,
            designs,
            scripts,
            build,
            pending,
        } => {
            let folders = designs::Folders {
                libraries: libraries.clone(),
                designs: designs.clone(),
                scripts: scripts.clone(),
                build: build.clone(),
            };
            run_designs(&cli.config, *jobs, output, &folders, pending)
        }
        Command::Paths {
            jobs,
            output,
            libraries,
            designs,
            scripts,
            decks,
            netlists,
            build,
            pending,
        } => {
            let folders = paths::Folders {
                libraries: libraries.clone(),
                designs: designs.clone(),
                scripts: scripts.clone(),
                decks: decks.clone(),
                netlists: netlists.clone(),
                build: build.clone(),
            };
            run_paths(&cli.config, *jobs, output, &folders, pending)
        }
        Command::VerifyPower {
            point,
            cell,
            jobs,
            libraries,
            decks,
            netlists,
            build,
            pending,
        } => {
            let folders = verify_power::Folders {
                libraries: libraries.clone(),
                decks: decks.clone(),
                netlists: netlists.clone(),
                build: build.clone(),
            };
            run_verify_power(&cli.config, point, cell, *jobs, &folders, pending)
        }
        Command::Accuracy {
            output,
            results,
            signoff,
        } => accuracy(&cli.config, output, results, signoff),
        Command::Merge {
            point,
            output,
            cold_study,
            files,
        } => merge(&cli.config, point, *cold_study, output, files),
        Command::CheckInputs { netlists, decks, files } => committed::check_inputs(&cli.config, netlists, decks, files),
    };
    if let Err(e) = result {
        eprintln!("uxtc: error: {e}");
        std::process::exit(1);
    }
}

fn list(config_dir: &Path) -> Result<()> {
    let config = Config::load(config_dir)?;
    print!("{}", listing(&config));
    Ok(())
}

fn listing(config: &Config) -> String {
    // one row per point
    let points: Vec<Vec<String>> = config
        .points
        .iter()
        .map(|point| {
            vec![
                point.name.clone(),
                point.process.clone(),
                point.vdd.to_string(),
                point.temp.to_string(),
            ]
        })
        .collect();

    // one row per cell
    let cells: Vec<Vec<String>> = config
        .cells
        .iter()
        .map(|cell| {
            let outputs: Vec<&str> = cell.outputs.iter().map(|output| output.name.as_str()).collect();
            vec![cell.name.clone(), cell.inputs.join(", "), outputs.join(", ")]
        })
        .collect();

    format!(
        "{}\n{}",
        table(&["point", "process", "vdd (V)", "temperature (C)"], &[2, 3], &points),
        table(&["cell", "inputs", "outputs"], &[], &cells)
    )
}

fn table(header: &[&str], right_aligned: &[usize], rows: &[Vec<String>]) -> String {
    // widest entry of each column
    let header: Vec<String> = header.iter().map(|name| name.to_string()).collect();
    let mut widths: Vec<usize> = header.iter().map(|name| name.len()).collect();
    for row in rows {
        for (width, entry) in widths.iter_mut().zip(row) {
            *width = (*width).max(entry.len());
        }
    }
    let rule: Vec<String> = widths.iter().map(|width| "-".repeat(*width)).collect();

    // header, rule and rows
    let mut text = String::new();
    for row in [&header, &rule].into_iter().chain(rows) {
        let entries: Vec<String> = row
            .iter()
            .zip(&widths)
            .enumerate()
            .map(|(column, (entry, width))| {
                if right_aligned.contains(&column) {
                    format!("{entry:>width$}")
                } else {
                    format!("{entry:<width$}")
                }
            })
            .collect();
        text.push_str(entries.join("  ").trim_end());
        text.push('\n');
    }
    text
}

#[allow(clippy::too_many_arguments)]
fn characterize(
    config_dir: &Path,
    point: &str,
    cell: &str,
    jobs: usize,
    cold_study: bool,
    build: &Path,
    netlists: &Path,
    decks: &Path,
) -> Result<()> {
    let started = Instant::now();

    // point, cell and kit
    let config = Config::load(config_dir)?;
    let point = config.point(point, cold_study)?;
    let cell = config.cell(cell)?;
    let kit = kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name))?;

    // every run of the cell
    let simulator = Simulator::new(&build.join("run"), &build.join("cache"), &config.kit.models, jobs)
        .map_err(|e| with_worker_count(jobs, e))?;
    let work = build.join("decks").join(&point.name).join(&cell.name);
    let job = Job::new(&config, &kit, point, cell, netlists, decks, work);
    let result = Characterizer::new(&job, &simulator)?.run_all()?;
    simulator.finish()?;

    let provenance = Provenance::gather(&job, &simulator, cold_study)?;

    // summary and library
    let grown: usize = result
        .tables
        .iter()
        .map(|t| t.grown_slews.len() + t.grown_loads.len())
        .sum();
    let grown_energy: usize = result
        .power_tables
        .iter()
        .map(|t| t.grown_slews.len() + t.grown_loads.len())
        .sum();
    let summary = format!(
        "{} at {}: {}, {grown} grown axis points over {} tables and {grown_energy} over {} energy tables, {}",
        cell.name,
        point.name,
        counts_line(&result.counts),
        result.tables.len(),
        result.power_tables.len(),
        time_line(&simulator, started.elapsed().as_secs_f64()),
    );
    let folder = build.join("lib").join(&point.name);
    write_cell_point(&folder, &kit.header, point, &result, &provenance, &summary)?;
    println!("{summary}");
    Ok(())
}

fn counts_line(counts: &Counts) -> String {
    format!(
        "{} transients ({} pilots) and {} operating points, {} time points, {} reruns for a coarse step and {} for a short window",
        counts.transients,
        counts.pilots,
        counts.operating_points,
        counts.time_points,
        counts.coarse_step_reruns,
        counts.short_window_reruns,
    )
}

/// The busy share is the CPU time of the ngspice processes over the wall time times the
/// workers.
fn time_line(simulator: &Simulator, wall: f64) -> String {
    let cpu = simulator.cpu_seconds();
    format!(
        "{}, {wall:.1} s wall, {cpu:.1} s ngspice CPU, {:.0}% busy on {} workers",
        simulator.summary.line(),
        100.0 * cpu / (wall * simulator.workers() as f64),
        simulator.workers()
    )
}

fn step_check(
    config_dir: &Path,
    point: &str,
    cell: &str,
    jobs: usize,
    build: &Path,
    netlists: &Path,
    decks: &Path,
) -> Result<()> {
    let started = Instant::now();

    // point, cell and kit
    let config = Config::load(config_dir)?;
    let point = config.point(point, false)?;
    let cell = config.cell(cell)?;
    let kit = kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name))?;

    // step pairs at the corners
    let simulator = Simulator::new(&build.join("run"), &build.join("cache"), &config.kit.models, jobs)
        .map_err(|e| with_worker_count(jobs, e))?;
    let work = build.join("decks").join(&point.name).join(&cell.name).join("step");
    let job = Job::new(&config, &kit, point, cell, netlists, decks, work);
    let pairs = Characterizer::new(&job, &simulator)?.step_pairs()?;
    simulator.finish()?;

    // worst of each quantity
    let mut failed = Vec::new();
    for quantity in [Quantity::Delay, Quantity::Transition, Quantity::Energy] {
        let w = worst(&pairs, quantity)
            .ok_or_else(|| Error::Other(format!("{} at {}: the step check ran no point", cell.name, point.name)))?;
        let (unit, scale) = match quantity {
            Quantity::Energy => ("fJ", 1e3),
            _ => ("ps", 1e3),
        };
        let line = format!(
            "{} at {}: halving the step moves {} by at most {:.3} {unit} ({:.3} to {:.3}, {:.0}% of its limit), {}",
            cell.name,
            point.name,
            quantity.name(),
            (w.coarse - w.half).abs() * scale,
            w.coarse * scale,
            w.half * scale,
            100.0 * w.share_of_limit,
            w.name
        );
        println!("{line}");
        if !w.passes() {
            failed.push(line);
        }
    }

    // corner count and time
    println!(
        "{} at {}: {} corner points, {}",
        cell.name,
        point.name,
        pairs.len(),
        time_line(&simulator, started.elapsed().as_secs_f64())
    );
    if !failed.is_empty() {
        return Err(Error::Other(format!("over the limit: {}", failed.join("; "))));
    }
    Ok(())
}

fn supply_sweep(
    config_dir: &Path,
    jobs: usize,
    output: &Path,
    build: &Path,
    netlists: &Path,
    decks: &Path,
) -> Result<()> {
    let config = Config::load(config_dir)?;

    // the run that the report names
    let commit = run_commit(&["src/supply.rs", "src/main.rs"], &config.folder, netlists, decks);
    let mut words = vec!["uxtc", "supply-sweep", "--netlists"];
    let (netlists_text, decks_text) = (netlists.display().to_string(), decks.display().to_string());
    words.extend([netlists_text.as_str(), "--decks", decks_text.as_str()]);
    let command = command_line(&words.into_iter().map(String::from).collect::<Vec<_>>());

    supply::write_report(&config, build, netlists, decks, jobs, output, &commit, &command)
        .map_err(|e| with_worker_count(jobs, e))?;
    println!("wrote {}", output.display());
    Ok(())
}

fn run_designs(
    config_dir: &Path,
    jobs: usize,
    output: &Path,
    folders: &designs::Folders,
    pending: &Path,
) -> Result<()> {
    let config = Config::load(config_dir)?;
    let outcomes = designs::run_all(&config, folders, jobs)?;
    designs::check_pending(&outcomes, &read_text(pending)?)
        .map_err(|m| Error::Other(format!("{}: {m}", pending.display())))?;

    // the run that the report names
    let commit = run_commit(
        &[
            "src/designs",
            "src/flow.rs",
            "src/main.rs",
            "scripts",
            "tests/cases/designs",
            "liberty",
        ],
        &config.folder,
        Path::new("tests/cases"),
        Path::new("decks"),
    );
    let mut words = vec!["uxtc".to_string(), "designs".to_string()];
    for (flag, value) in [
        ("--libraries", &folders.libraries),
        ("--designs", &folders.designs),
        ("--scripts", &folders.scripts),
    ] {
        words.extend([flag.to_string(), value.display().to_string()]);
    }
    let tools = designs::tool_versions()?;
    write_text(
        output,
        &designs::report(&outcomes, &commit, &command_line(&words), &tools),
    )?;

    // one line a variant
    for (design, point, outcome) in &outcomes {
        match outcome {
            designs::Outcome::Mapped(v) => println!(
                "{design} at {point}: {} cells, critical arrival {} ns over {} stages, {} ns from the SDF",
                v.cells.values().sum::<usize>(),
                v.critical.arrival_ns,
                v.critical.stages,
                v.read_back_ns
            ),
            designs::Outcome::Withheld(why) => println!("{design} at {point}: withheld, since {}", why.reason()),
        }
    }
    println!("wrote {}", output.display());
    Ok(())
}

fn run_paths(config_dir: &Path, jobs: usize, output: &Path, folders: &paths::Folders, pending: &Path) -> Result<()> {
    // no pending row for an accuracy gate
    let rows = paths::pending_rows(&read_text(pending)?);
    if !rows.is_empty() {
        return Err(Error::Other(format!(
            "{}: the timed paths are an accuracy gate and may not stand on the pending list ({})",
            pending.display(),
            rows.join(", ")
        )));
    }

    let config = Config::load(config_dir)?;
    let outcomes = paths::run_all(&config, folders, jobs)?;
    paths::withheld_rows(&outcomes, &read_text(pending)?)
        .map_err(|m| Error::Other(format!("{}: {m}", pending.display())))?;

    // the run that the report names
    let commit = run_commit(
        &[
            "src/paths",
            "src/designs",
            "src/flow.rs",
            "src/main.rs",
            "scripts",
            "decks",
            "tests/cases/designs",
            "liberty",
        ],
        &config.folder,
        &folders.netlists,
        Path::new("decks"),
    );
    let mut words = vec!["uxtc".to_string(), "paths".to_string()];
    for (flag, value) in [
        ("--libraries", &folders.libraries),
        ("--designs", &folders.designs),
        ("--scripts", &folders.scripts),
        ("--decks", &folders.decks),
        ("--netlists", &folders.netlists),
    ] {
        words.extend([flag.to_string(), value.display().to_string()]);
    }
    let tools = format!(
        "{} and {}",
        designs::tool_versions()?,
        flow::ngspice_release(&uxtempcorrelate::spice::pool::ngspice_version()?).map_err(Error::Other)?
    );
    let boundary = paths::boundary(&read_text(&folders.scripts.join("sta_constraints.tcl"))?).map_err(Error::Config)?;
    write_text(
        output,
        &paths::report(&outcomes, &boundary, &commit, &command_line(&words), &tools),
    )?;
    write_text(
        &folders.build.join("paths").join("paths.json"),
        &paths::results_json(&outcomes),
    )?;

    // one line a path
    for (design, point, outcome) in &outcomes {
        match outcome {
            paths::Outcome::Timed(timed) => {
                for t in timed {
                    println!(
                        "{design} at {point}, path {}: {} stages, ngspice {:.4} ns, retimed {:.4} ns ({:+.2}%), ordinary {:.4} ns",
                        t.rank,
                        t.stages.len(),
                        t.ngspice_ns,
                        t.retimed_ns,
                        100.0 * t.retimed_error(),
                        t.ordinary_ns
                    );
                }
            }
            paths::Outcome::Withheld(why) => println!("{design} at {point}: withheld, since {}", why.reason()),
        }
    }
    println!("wrote {}", output.display());

    // the gate
    let misses = paths::misses(&outcomes);
    if !misses.is_empty() {
        return Err(Error::Other(format!("timed paths off the gate: {}", misses.join("; "))));
    }
    Ok(())
}

fn run_verify_power(
    config_dir: &Path,
    point: &str,
    cells: &[String],
    jobs: usize,
    folders: &verify_power::Folders,
    pending: &Path,
) -> Result<()> {
    // no pending row for an accuracy gate
    let rows = verify_power::pending_rows(&read_text(pending)?);
    if !rows.is_empty() {
        return Err(Error::Other(format!(
            "{}: the power check is an accuracy gate and may not stand on the pending list ({})",
            pending.display(),
            rows.join(", ")
        )));
    }

    let config = Config::load(config_dir)?;
    let point = config.point(point, false)?;
    let started = Instant::now();
    let (checks, summary) =
        verify_power::run(&config, point, folders, cells, jobs).map_err(|e| with_worker_count(jobs, e))?;
    write_text(
        &folders.build.join("power").join(format!("{}.json", point.name)),
        &serde_json::to_string_pretty(&checks).map_err(|e| Error::Other(e.to_string()))?,
    )?;

    // worst of each cell
    for cell in &checks.cells {
        for quantity in [verify_power::Quantity::Leakage, verify_power::Quantity::Energy] {
            if let Some(c) = verify_power::worst(&cell.checks, quantity) {
                println!(
                    "{} at {}, {}: worst {} {:+.2}% (use {:.2}) at {}, {}",
                    flow::short(&cell.cell),
                    point.name,
                    cell.class,
                    quantity.name(),
                    c.error_pct(),
                    c.used(),
                    c.table,
                    c.place
                );
            }
        }
    }
    println!(
        "{} checks at {} in {:.0} s: {summary}",
        checks.cells.iter().map(|c| c.checks.len()).sum::<usize>(),
        point.name,
        started.elapsed().as_secs_f64()
    );

    // the gate
    let misses = checks.misses();
    if !misses.is_empty() {
        let lines: Vec<String> = misses
            .iter()
            .map(|c| {
                format!(
                    "{} misses the bound in {}, {}, {}: library {:e} against ngspice {:e} ({:+.2}%)",
                    c.quantity.name(),
                    c.cell,
                    c.table,
                    c.place,
                    c.library,
                    c.measured,
                    c.error_pct()
                )
            })
            .collect();
        return Err(Error::Other(format!(
            "power check of {}: {} of its figures off the bound:\n{}",
            point.name,
            misses.len(),
            lines.join("\n")
        )));
    }
    Ok(())
}

fn accuracy(config_dir: &Path, output: &Path, results: &Path, signoff: &Path) -> Result<()> {
    let config = Config::load(config_dir)?;
    let mut points = Vec::new();
    for point in &config.points {
        if point.temp < uxtempcorrelate::config::COLDEST_TEMPERATURE {
            continue;
        }
        let path = results.join(format!("{}.json", point.name));
        let checks: verify_power::PointChecks = serde_json::from_str(&read_text(&path)?).map_err(|e| Error::Parse {
            path: path.clone(),
            message: e.to_string(),
        })?;
        points.push(checks);
    }
    let median = verify_power::kit_median(&read_text(signoff)?).map_err(|message| Error::Parse {
        path: signoff.to_path_buf(),
        message,
    })?;
    let commit = run_commit(
        &["src/verify_power", "src/main.rs", "decks/power", "liberty"],
        &config.folder,
        Path::new("tests/cases"),
        Path::new("decks"),
    );
    let mut words = vec!["uxtc".to_string(), "accuracy".to_string()];
    for (flag, value) in [("--results", results), ("--signoff", signoff)] {
        words.extend([flag.to_string(), value.display().to_string()]);
    }
    write_text(
        output,
        &verify_power::accuracy_report(
            &points,
            median,
            &commit,
            &command_line(&words),
            "signoff run signoff/uxtc.toml",
        ),
    )?;
    println!("wrote {}", output.display());
    Ok(())
}

fn merge(config_dir: &Path, point: &str, cold_study: bool, output: &Path, files: &[PathBuf]) -> Result<()> {
    let config = Config::load(config_dir)?;
    let point = config.point(point, cold_study)?;
    committed::merge(&config, point, output, files)
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::CommandFactory;

    #[test]
    fn every_option_has_help() {
        let command = Cli::command();
        let mut missing = Vec::new();
        for subcommand in command.get_subcommands() {
            for argument in subcommand.get_arguments() {
                let name = argument.get_long().unwrap_or(argument.get_id().as_str());
                if !["help", "version"].contains(&name) && argument.get_help().is_none() {
                    missing.push(format!("{} --{name}", subcommand.get_name()));
                }
            }
        }
        assert!(missing.is_empty(), "no help for {}", missing.join(", "));
        assert!(command.get_subcommands().count() >= 4);
    }

    #[test]
    fn listing_of_the_real_configuration() {
        let config = Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config")).unwrap();
        let text = listing(&config);
        let (points, cells) = text.split_once("\n\n").unwrap();
        assert_eq!(
            points,
            "\
point         process  vdd (V)  temperature (C)
------------  -------  -------  ---------------
tt_n40C_1v80  tt           1.8              -40
tt_025C_1v80  tt           1.8               25
tt_125C_1v80  tt           1.8              125
tt_n40C_1v20  tt           1.2              -40
tt_025C_1v20  tt           1.2               25
tt_125C_1v20  tt           1.2              125"
        );

        assert_eq!(
            cells,
            "\
cell                        inputs              outputs
--------------------------  ------------------  ---------
sky130_fd_sc_hd__a21oi_1    A1, A2, B1          Y
sky130_fd_sc_hd__mux2_2     A0, A1, S           X
sky130_fd_sc_hd__fa_1       A, B, CIN           COUT, SUM
sky130_fd_sc_hd__nand3_4    A, B, C             Y
sky130_fd_sc_hd__o2bb2ai_1  A1_N, A2_N, B1, B2  Y
sky130_fd_sc_hd__clkbuf_8   A                   X
sky130_fd_sc_hd__inv_1      A                   Y
sky130_fd_sc_hd__nand2_1    A, B                Y
"
        );
    }

    #[test]
    fn table_width_is_that_of_the_longest_entry_in_either_order() {
        let rows = |first: &str, second: &str| {
            vec![
                vec![first.to_string(), "1".to_string()],
                vec![second.to_string(), "22".to_string()],
            ]
        };
        let longest_first = table(&["name", "n"], &[1], &rows("abcdefg", "ab"));
        let longest_last = table(&["name", "n"], &[1], &rows("ab", "abcdefg"));
        assert_eq!(longest_first, "name      n\n-------  --\nabcdefg   1\nab       22\n");
        assert_eq!(longest_last, "name      n\n-------  --\nab        1\nabcdefg  22\n");

        // header wider than every entry
        let header_longest = table(&["a long header", "n"], &[1], &rows("ab", "abc"));
        assert!(
            header_longest.starts_with("a long header   n\n-------------  --\nab              1\n"),
            "{header_longest}"
        );
    }

    fn parse(words: &[&str]) -> std::result::Result<Cli, clap::Error> {
        Cli::try_parse_from(std::iter::once("uxtc").chain(words.iter().copied()))
    }

    fn jobs_of(words: &[&str]) -> usize {
        match parse(words).unwrap().command {
            Command::Characterize { jobs, .. }
            | Command::StepCheck { jobs, .. }
            | Command::SupplySweep { jobs, .. }
            | Command::Designs { jobs, .. }
            | Command::VerifyPower { jobs, .. }
            | Command::Paths { jobs, .. } => jobs,
            _ => panic!("no -j in {words:?}"),
        }
    }

    #[test]
    fn workers_start_at_one() {
        // subcommands that take -j
        let with_jobs: Vec<String> = Cli::command()
            .get_subcommands()
            .filter(|subcommand| subcommand.get_arguments().any(|a| a.get_short() == Some('j')))
            .map(|subcommand| subcommand.get_name().to_string())
            .collect();
        assert_eq!(
            with_jobs,
            [
                "characterize",
                "step-check",
                "supply-sweep",
                "designs",
                "paths",
                "verify-power"
            ]
        );

        for subcommand in &with_jobs {
            let base: &[&str] = match subcommand.as_str() {
                "supply-sweep" | "designs" | "paths" => &[subcommand.as_str()],
                _ => &[subcommand.as_str(), "--point", "tt_025C_1v80", "--cell", "inv_1"],
            };
            let with = |jobs: &'static str| [base, &["-j", jobs]].concat();

            // one and more, and the default
            assert_eq!(jobs_of(&with("1")), 1);
            assert_eq!(jobs_of(&with("3")), 3);
            assert_eq!(jobs_of(base), 2);

            // the most, and one past it
            assert_eq!(jobs_of(&with("1024")), MOST_WORKERS);
            let refused = parse(&with("1025")).err().expect("-j 1025 is refused");
            assert!(refused.to_string().contains("1..=1024"), "{refused}");

            // zero and garbled counts
            let refused = parse(&with("0")).err().expect("-j 0 is refused");
            assert_eq!(refused.kind(), clap::error::ErrorKind::ValueValidation);
            assert!(refused.to_string().contains("--jobs"), "{refused}");
            for garbled in ["-1", "x", "1.5", ""] {
                assert!(parse(&with(garbled)).is_err(), "{subcommand} -j {garbled:?}");
            }
        }
    }
}
