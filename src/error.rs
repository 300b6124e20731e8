use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("{path}: {source}")]
    Io { path: PathBuf, source: std::io::Error },
    #[error("{path}: {message}")]
    Parse { path: PathBuf, message: String },
    #[error("configuration: {0}")]
    Config(String),
    #[error("kit: {0}")]
    Kit(String),
    #[error("{cell} at {point}: {message} (circuit {circuit})")]
    Simulation {
        cell: String,
        point: String,
        circuit: PathBuf,
        message: String,
    },
    #[error("{0}")]
    Other(String),
}

pub type Result<T> = std::result::Result<T, Error>;

/// A worker count that the machine cannot start, with the cause and the remedy
pub fn workers_refused(jobs: usize, cause: impl std::fmt::Display) -> Error {
    Error::Other(format!(
        "-j {jobs}: cannot start {jobs} workers ({cause}); give a smaller -j"
    ))
}

/// Names the worker count in the error of a thread pool that did not start. Every pool
/// reports that error as "thread pool: CAUSE", with the cause only as text, so we match
/// the text, which tests/cli.rs holds.
pub fn with_worker_count(jobs: usize, error: Error) -> Error {
    match error {
        Error::Other(message) => match message.strip_prefix("thread pool: ") {
            Some(cause) => workers_refused(jobs, cause),
            None => Error::Other(message),
        },
        error => error,
    }
}

pub fn read_text(path: &std::path::Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })
}

/// Writes to a temporary file beside the target and renames it, so that a killed run
/// never leaves a file that looks whole.
pub fn write_text(path: &std::path::Path, text: &str) -> Result<()> {
    let io = |path: &std::path::Path| {
        let path = path.to_path_buf();
        move |source| Error::Io { path, source }
    };

    // parent folder
    let parent = path.parent().filter(|p| !p.as_os_str().is_empty());
    if let Some(parent) = parent {
        std::fs::create_dir_all(parent).map_err(io(parent))?;
    }

    // temporary name per process and thread
    let name = path
        .file_name()
        .ok_or_else(|| Error::Other(format!("{} names no file", path.display())))?;
    let temporary = path.with_file_name(format!(
        ".{}.{}.{:?}.tmp",
        name.to_string_lossy(),
        std::process::id(),
        std::thread::current().id()
    ));

    // Write, then rename over the target. A failed write names the target, since the
    // temporary's name means nothing to whoever asked for the file.
    if let Err(source) = std::fs::write(&temporary, text) {
        let _ = std::fs::remove_file(&temporary);
        return Err(io(path)(source));
    }
    std::fs::rename(&temporary, path).map_err(|source| {
        let _ = std::fs::remove_file(&temporary);
        Error::Io {
            path: path.to_path_buf(),
            source,
        }
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};

    fn scratch(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("target/tmp/write_text")
            .join(name);
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder)
            .unwrap()
            .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        names.sort();
        names
    }

    #[test]
    fn a_refused_worker_count_names_the_count_the_cause_and_the_remedy() {
        assert_eq!(
            workers_refused(100000, "Resource temporarily unavailable (os error 11)").to_string(),
            "-j 100000: cannot start 100000 workers (Resource temporarily unavailable (os error 11)); give a smaller -j"
        );
    }

    #[test]
    fn only_a_pool_that_did_not_start_names_the_worker_count() {
        let pool = Error::Other("thread pool: Resource temporarily unavailable (os error 11)".to_string());
        assert_eq!(
            with_worker_count(64, pool).to_string(),
            "-j 64: cannot start 64 workers (Resource temporarily unavailable (os error 11)); give a smaller -j"
        );

        // every other error as it was
        for message in [
            "cannot start ngspice: Resource temporarily unavailable",
            "a thread pool: x",
            "",
        ] {
            let error = with_worker_count(64, Error::Other(message.to_string()));
            assert_eq!(error.to_string(), message);
        }
        let io = Error::Io {
            path: PathBuf::from("thread pool: x"),
            source: std::io::Error::from(std::io::ErrorKind::PermissionDenied),
        };
        assert!(matches!(with_worker_count(64, io), Error::Io { .. }));
    }

    #[test]
    fn a_written_file_replaces_the_old_one_and_leaves_no_temporary() {
        let folder = scratch("replace");
        let path = folder.join("cell.lib");
        write_text(&path, "first\n").unwrap();
        write_text(&path, "second\n").unwrap();
        assert_eq!(read_text(&path).unwrap(), "second\n");
        assert_eq!(names(&folder), vec!["cell.lib"]);
    }

    /// A reader that opened the old file keeps reading the whole old text, since the new
    /// text arrives by rename and never overwrites the old file in place.
    #[test]
    fn a_reader_of_the_old_file_never_sees_the_new_text_in_it() {
        use std::io::Read;
        let folder = scratch("reader");
        let path = folder.join("cell.lib");
        write_text(&path, "old text\n").unwrap();
        let mut old = std::fs::File::open(&path).unwrap();
        write_text(&path, "new\n").unwrap();
        let mut text = String::new();
        old.read_to_string(&mut text).unwrap();
        assert_eq!(text, "old text\n");
        assert_eq!(read_text(&path).unwrap(), "new\n");
    }

    #[test]
    fn a_failed_write_leaves_the_old_file_whole_and_no_temporary() {
        let folder = scratch("failed");
        let path = folder.join("cell.lib");
        write_text(&path, "whole\n").unwrap();
        // a folder blocks the rename
        let blocked = folder.join("blocked.lib");
        std::fs::create_dir_all(blocked.join("inside")).unwrap();
        let error = write_text(&blocked, "text\n").unwrap_err().to_string();
        assert!(error.contains("blocked.lib"), "{error}");
        assert_eq!(read_text(&path).unwrap(), "whole\n");
        assert_eq!(names(&folder), vec!["blocked.lib", "cell.lib"]);
    }

    #[test]
    fn a_failed_write_names_the_target_with_its_cause() {
        let folder = scratch("unwritable");
        let path = folder.join("cell.lib");
        // a folder in the temporary's place blocks the write
        let temporary = folder.join(format!(
            ".cell.lib.{}.{:?}.tmp",
            std::process::id(),
            std::thread::current().id()
        ));
        std::fs::create_dir_all(&temporary).unwrap();
        let error = write_text(&path, "text\n").expect_err("the write is blocked");
        let Error::Io { path: named, source } = &error else {
            panic!("{error:?}")
        };
        assert_eq!(named, &path);
        assert_eq!(source.kind(), std::io::ErrorKind::IsADirectory, "{error}");
        assert_eq!(error.to_string(), format!("{}: {source}", path.display()));
        assert!(!path.exists());
    }
}
