use super::{Job, TEMPLATES};
use crate::digest;
use crate::spice::Simulator;
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Record beyond the sidecar's digests
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Provenance {
    pub ngspice: String,
    pub models: String,
    pub models_blake3: String,
    pub netlist: String,
    pub netlist_blake3: String,
    /// last commit changing the inputs
    pub commit: String,
    pub command: String,
}

impl Provenance {
    pub fn gather(job: &Job, simulator: &Simulator, cold_study: bool) -> crate::error::Result<Provenance> {
        // netlist text for its digest
        let netlist = std::fs::read_to_string(&job.netlist).map_err(|source| crate::error::Error::Io {
            path: job.netlist.clone(),
            source,
        })?;

        // files whose last commit we record
        let mut inputs: Vec<PathBuf> = digest::sources().iter().map(PathBuf::from).collect();
        inputs.extend(TEMPLATES.iter().map(|name| job.decks.join(name)));
        inputs.push(job.config.folder.clone());
        inputs.push(job.netlist.clone());

        Ok(Provenance {
            ngspice: version_line(&simulator.version),
            models: under_pdk_root(&job.config.kit.models, std::env::var("PDK_ROOT").ok().as_deref()),
            models_blake3: simulator.model_digest.clone(),
            netlist: below_work_tree(&job.netlist).display().to_string(),
            netlist_blake3: digest::text(&netlist),
            commit: inputs_commit(Path::new("."), &inputs),
            command: command_line(&characterize_command(
                &job.point.name,
                &job.cell.name,
                cold_study,
                job.netlist.parent().unwrap_or(Path::new("")),
                &job.decks,
            )),
        })
    }

    /// One fact a header line
    pub fn comment_lines(&self) -> Vec<String> {
        vec![
            format!("ngspice: {}", self.ngspice),
            format!("models: {} (blake3 {})", self.models, self.models_blake3),
            format!("netlist: {} (blake3 {})", self.netlist, self.netlist_blake3),
            format!("commit: {}", self.commit),
            format!("command: {}", self.command),
        ]
    }
}

/// The last commit that changed the library sources, deck templates, configuration or
/// netlists of a run made outside the characteriser, or the run's own `sources`
pub fn run_commit(sources: &[&str], config: &Path, netlists: &Path, decks: &Path) -> String {
    let mut inputs: Vec<PathBuf> = digest::sources().iter().chain(sources).map(PathBuf::from).collect();
    inputs.extend(TEMPLATES.iter().map(|name| decks.join(name)));
    inputs.push(config.to_path_buf());
    inputs.push(netlists.to_path_buf());
    inputs_commit(Path::new("."), &inputs)
}

/// Without ngspice's leading stars
pub fn version_line(printed: &str) -> String {
    printed.trim_start_matches(['*', ' ']).to_string()
}

/// Writes a path under the kit's root with `$PDK_ROOT`, so that the record reads the same
/// wherever the kit is installed.
fn under_pdk_root(path: &Path, pdk_root: Option<&str>) -> String {
    match pdk_root.and_then(|root| path.strip_prefix(root).ok()) {
        Some(rest) => format!("$PDK_ROOT/{}", rest.display()),
        None => path.display().to_string(),
    }
}

/// A path inside the current folder, given relative to it, so that clones in other
/// folders record the same netlist.
fn below_work_tree(path: &Path) -> PathBuf {
    std::env::current_dir()
        .ok()
        .and_then(|here| path.strip_prefix(here).ok().map(Path::to_path_buf))
        .unwrap_or_else(|| path.to_path_buf())
}

/// The characterise command that makes the library again. It leaves out the workers and
/// the build folder, which do not change the library.
fn characterize_command(point: &str, cell: &str, cold_study: bool, netlists: &Path, decks: &Path) -> Vec<String> {
    let mut words = vec!["uxtc", "characterize", "--point", point, "--cell", cell];
    if cold_study {
        words.push("--cold-study");
    }
    let (netlists, decks) = (netlists.display().to_string(), decks.display().to_string());
    words.extend(["--netlists", &netlists, "--decks", &decks]);
    words.into_iter().map(String::from).collect()
}

/// Words quoted for a POSIX shell
pub fn command_line(arguments: &[String]) -> String {
    arguments
        .iter()
        .map(|word| {
            if !word.is_empty()
                && word
                    .chars()
                    .all(|c| c.is_ascii_alphanumeric() || "-_./=:,+@%$".contains(c))
            {
                word.clone()
            } else {
                format!("'{}'", word.replace('\'', r"'\''"))
            }
        })
        .collect::<Vec<_>>()
        .join(" ")
}

/// The last commit that changed any of the inputs, marked where the work tree has changed
/// them since. We take the inputs' commit rather than the head so that a later commit that
/// leaves the inputs alone makes the same sidecar.
fn inputs_commit(work_tree: &Path, inputs: &[PathBuf]) -> String {
    // git in the work tree, read only, whoever owns its files
    let git = |arguments: &[&str], paths: &[PathBuf]| -> Option<String> {
        let output = Command::new("git")
            .args(["-c", "safe.directory=*"])
            .args(arguments)
            .args(paths)
            .current_dir(work_tree)
            .output()
            .ok()?;
        output
            .status
            .success()
            .then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };

    // A copy of the project inside another work tree, such as a fault build's, would
    // otherwise take that tree's history.
    let root = git(&["rev-parse", "--show-toplevel"], &[]).map(PathBuf::from);
    let here = work_tree.canonicalize().ok();
    if root.is_none() || root.and_then(|r| r.canonicalize().ok()) != here {
        return "none, not at the root of a git work tree".to_string();
    }
    if git(&["rev-parse", "--is-shallow-repository"], &[]).as_deref() != Some("false") {
        return "none, a shallow clone lacks the history".to_string();
    }

    // last commit, then local changes
    let mut inputs_only = vec![PathBuf::from("--")];
    inputs_only.extend(inputs.iter().cloned());
    let Some(commit) = git(&["log", "-1", "--format=%H"], &inputs_only).filter(|c| !c.is_empty()) else {
        return "none, no commit holds the inputs".to_string();
    };
    match git(&["status", "--porcelain"], &inputs_only) {
        Some(changes) if changes.is_empty() => commit,
        Some(_) => format!("{commit} with uncommitted changes to the inputs"),
        None => format!("{commit}, with the work tree's state unknown"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn model_path_is_written_under_the_kit_root() {
        let path = Path::new("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
        assert_eq!(
            under_pdk_root(path, Some("/opt/pdk")),
            "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
        );
        assert_eq!(under_pdk_root(path, Some("/opt/pd")), path.display().to_string());
        assert_eq!(under_pdk_root(path, None), path.display().to_string());
    }

    #[test]
    fn the_command_names_what_changes_the_library_and_nothing_else() {
        let command = characterize_command(
            "tt_n55C_1v80",
            "sky130_fd_sc_hd__inv_1",
            true,
            Path::new("tests/cases"),
            Path::new("my decks"),
        );
        assert_eq!(
            command_line(&command),
            "uxtc characterize --point tt_n55C_1v80 --cell sky130_fd_sc_hd__inv_1 --cold-study \
             --netlists tests/cases --decks 'my decks'"
        );
        let plain = characterize_command("tt_025C_1v80", "inv_1", false, Path::new("n"), Path::new("d"));
        assert!(!plain.iter().any(|w| w == "--cold-study" || w == "-j" || w == "--build"));
    }

    #[test]
    fn command_line_quotes_what_a_shell_would_split() {
        let words = [
            "uxtc",
            "characterize",
            "--point",
            "tt_025C_1v80",
            "--build",
            "a b",
            "it's",
            "",
        ];
        let words: Vec<String> = words.iter().map(|w| w.to_string()).collect();
        assert_eq!(
            command_line(&words),
            r"uxtc characterize --point tt_025C_1v80 --build 'a b' 'it'\''s' ''"
        );
    }

    fn git(folder: &Path, arguments: &[&str]) -> String {
        let output = Command::new("git")
            .args(["-c", "user.name=uxtc", "-c", "user.email=uxtc@localhost"])
            .args(arguments)
            .current_dir(folder)
            .output()
            .expect("git runs");
        assert!(
            output.status.success(),
            "git {arguments:?}: {}",
            String::from_utf8_lossy(&output.stderr)
        );
        String::from_utf8_lossy(&output.stdout).trim().to_string()
    }

    #[test]
    fn the_commit_is_the_last_one_that_changed_the_inputs() {
        let folder = std::env::temp_dir().join(format!("uxtc_provenance_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let inputs = [PathBuf::from("cell.spice")];

        // no repository
        assert!(inputs_commit(&folder, &inputs).starts_with("none"));

        // input commit, then another file
        git(&folder, &["init", "-q"]);
        std::fs::write(folder.join("cell.spice"), "* first\n").unwrap();
        git(&folder, &["add", "cell.spice"]);
        git(&folder, &["commit", "-q", "-m", "input"]);
        let input_commit = git(&folder, &["rev-parse", "HEAD"]);
        std::fs::write(folder.join("notes.txt"), "other\n").unwrap();
        git(&folder, &["add", "notes.txt"]);
        git(&folder, &["commit", "-q", "-m", "other"]);
        assert_eq!(inputs_commit(&folder, &inputs), input_commit);

        // an uncommitted change to the input
        std::fs::write(folder.join("cell.spice"), "* second\n").unwrap();
        assert_eq!(
            inputs_commit(&folder, &inputs),
            format!("{input_commit} with uncommitted changes to the inputs")
        );

        // a folder inside the work tree
        let inner = folder.join("copy");
        std::fs::create_dir_all(&inner).unwrap();
        std::fs::write(inner.join("cell.spice"), "* copy\n").unwrap();
        assert_eq!(
            inputs_commit(&inner, &inputs),
            "none, not at the root of a git work tree"
        );

        // a full clone, as CI makes
        let full = std::env::temp_dir().join(format!("uxtc_provenance_full_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&full);
        git(
            &folder,
            &[
                "clone",
                "-q",
                &format!("file://{}", folder.display()),
                full.to_str().unwrap(),
            ],
        );
        assert_eq!(inputs_commit(&full, &inputs), input_commit);
        std::fs::remove_dir_all(&full).unwrap();

        // a shallow clone of the repository
        let shallow = std::env::temp_dir().join(format!("uxtc_provenance_shallow_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&shallow);
        git(
            &folder,
            &[
                "clone",
                "-q",
                "--depth",
                "1",
                &format!("file://{}", folder.display()),
                shallow.to_str().unwrap(),
            ],
        );
        assert!(
            inputs_commit(&shallow, &inputs).contains("shallow"),
            "{}",
            inputs_commit(&shallow, &inputs)
        );
        std::fs::remove_dir_all(&shallow).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
