use crate::error::{Error, Result, write_text};
use std::path::Path;
use std::process::Command;

pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

// Cell stages of a timed path, at the least
pub const MINIMUM_STAGES: usize = 6;

/// A cell's name without the library's prefix
pub fn short(cell: &str) -> &str {
    cell.strip_prefix(CELL_PREFIX).unwrap_or(cell)
}

/// A tool's run, with its log written beside the outputs. A tool that cannot start or
/// exits non-zero fails naming the log.
pub fn run_tool(program: &str, arguments: &[&str], environment: &[(&str, &Path)], log: &Path) -> Result<String> {
    let output = Command::new(program)
        .args(arguments)
        .envs(environment.iter().map(|(k, v)| (*k, v.as_os_str())))
        .output()
        .map_err(|e| Error::Other(format!("{program} did not start: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    if let Some(folder) = log.parent() {
        std::fs::create_dir_all(folder).map_err(|source| Error::Io {
            path: folder.to_path_buf(),
            source,
        })?;
    }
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

/// The refusal of a worker count that the machine cannot start
pub fn workers_refused(workers: usize, cause: &dyn std::fmt::Display) -> Error {
    Error::Other(format!(
        "-j {workers}: cannot start {workers} workers ({cause}); give a smaller -j"
    ))
}

/// A pool of `workers` threads, each running one tool or deck at a time
pub fn worker_pool(workers: usize) -> Result<rayon::ThreadPool> {
    rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .map_err(|e| workers_refused(workers, &e))
}
