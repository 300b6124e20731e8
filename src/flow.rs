use crate::error::{Error, Result, workers_refused, write_text};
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

/// A pool of `workers` threads, each running one tool or deck at a time
pub fn worker_pool(workers: usize) -> Result<rayon::ThreadPool> {
    rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .map_err(|e| workers_refused(workers, e))
}

/// The release that ngspice's banner names, such as "ngspice 45" for
/// "** ngspice-45 : Circuit level simulation program"
pub fn ngspice_release(banner: &str) -> std::result::Result<String, String> {
    banner
        .split_whitespace()
        .find_map(|word| word.strip_prefix("ngspice-"))
        .filter(|release| !release.is_empty() && release.chars().all(|c| c.is_ascii_alphanumeric() || c == '.'))
        .map(|release| format!("ngspice {release}"))
        .ok_or_else(|| format!("no ngspice release in: {banner}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_release_is_read_from_the_banner() {
        assert_eq!(
            ngspice_release("** ngspice-45 : Circuit level simulation program").unwrap(),
            "ngspice 45"
        );
        assert_eq!(ngspice_release("ngspice-44.2 : x").unwrap(), "ngspice 44.2");
        assert!(ngspice_release("** ngspice : Circuit level simulation program").is_err());
        assert!(ngspice_release("** ngspice- : x").is_err());
        assert!(ngspice_release("").is_err());
    }

    #[test]
    fn a_cell_name_loses_the_library_prefix_only() {
        assert_eq!(short("sky130_fd_sc_hd__fa_1"), "fa_1");
        assert_eq!(short("fa_1"), "fa_1");
    }
}
