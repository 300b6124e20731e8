use super::measure::{error_lines, reason};
use crate::error::{Error, Result};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

// Program and end marker
pub const NGSPICE: &str = "ngspice";
const END: &str = "UXTC_END";

/// ngspice in pipe mode
pub struct Session {
    child: Child,
    input: Option<ChildStdin>,
    output: BufReader<ChildStdout>,
    /// cache key of the sourced circuit
    pub circuit: String,
    pub circuit_path: PathBuf,
}

impl Session {
    /// Starts in `folder` for its `.spiceinit`. Standard error joins standard output so
    /// that a run's errors stay with its lines.
    pub fn start(folder: &Path, circuit_path: &Path, circuit: &str) -> Result<Session> {
        // Process in the run folder
        let mut child = Command::new("sh")
            .arg("-c")
            .arg("exec \"$0\" -p 2>&1")
            .arg(NGSPICE)
            .current_dir(folder)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .map_err(|e| Error::Other(format!("cannot start {NGSPICE}: {e}")))?;
        let input = child.stdin.take();
        let output = BufReader::new(child.stdout.take().expect("piped standard output"));
        let mut session = Session {
            child,
            input,
            output,
            circuit: circuit.to_string(),
            circuit_path: circuit_path.to_path_buf(),
        };

        // Circuit sourced without errors
        let text = session.exchange("source", &format!("source {}", circuit_path.display()))?;
        let errors = error_lines(&text);
        if !errors.is_empty() {
            session.close();
            return Err(Error::Other(format!("circuit {}: {errors}", circuit_path.display())));
        }
        Ok(session)
    }

    pub fn run(&mut self, tag: &str, commands: &str) -> Result<String> {
        self.exchange(tag, commands)
    }

    fn exchange(&mut self, tag: &str, commands: &str) -> Result<String> {
        let ended = |e: std::io::Error| Error::Other(format!("ngspice stopped during {tag}: {e}"));
        let input = self
            .input
            .as_mut()
            .ok_or_else(|| Error::Other(format!("ngspice was closed before {tag}")))?;

        // Commands, then the end marker
        write!(input, "{}\necho \"{END} {tag}\"\n", commands.trim_end()).map_err(ended)?;
        input.flush().map_err(ended)?;

        // Lines up to the marker
        let mut text = String::new();
        let mut line = String::new();
        loop {
            line.clear();
            let read = self.output.read_line(&mut line).map_err(ended)?;
            if read == 0 {
                return Err(Error::Other(format!("ngspice ended during {tag}: {}", reason(&text))));
            }
            let mut words = line.split_whitespace();
            if words.next() == Some(END) && words.next() == Some(tag) {
                return Ok(text);
            }
            text.push_str(&line);
        }
    }

    /// clock ticks so far, from /proc
    pub fn cpu_ticks(&self) -> Result<u64> {
        let path = PathBuf::from(format!("/proc/{}/stat", self.child.id()));
        let stat = std::fs::read_to_string(&path).map_err(|source| Error::Io {
            path: path.clone(),
            source,
        })?;
        process_ticks(&stat).ok_or_else(|| Error::Parse {
            path,
            message: "no user and system times".into(),
        })
    }

    /// Quits after pending input and waits
    pub fn close(&mut self) {
        if let Some(mut input) = self.input.take() {
            let _ = writeln!(input, "quit");
        }
        let mut rest = String::new();
        while self.output.read_line(&mut rest).map(|n| n > 0).unwrap_or(false) {
            rest.clear();
        }
        let _ = self.child.wait();
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if !matches!(self.child.try_wait(), Ok(Some(_))) {
            let _ = self.child.kill();
            let _ = self.child.wait();
        }
    }
}

/// User plus system time from the text of /proc/PID/stat. The command name in
/// parentheses may hold spaces, so the fields are counted after its closing one.
pub fn process_ticks(stat: &str) -> Option<u64> {
    let rest = &stat[stat.rfind(')')? + 1..];
    let fields: Vec<&str> = rest.split_whitespace().collect();
    // State is the first field after the name, and utime and stime are the 12th and 13th.
    let user: u64 = fields.get(11)?.parse().ok()?;
    let system: u64 = fields.get(12)?.parse().ok()?;
    Some(user + system)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ticks_are_user_plus_system() {
        let stat = "4242 (ngspice) S 1 2 3 4 5 6 7 8 9 10 250 31 0 0 20 0 1 0";
        assert_eq!(process_ticks(stat), Some(281));
        // name with spaces and a parenthesis
        let odd = "4242 (ng spice) x) S 1 2 3 4 5 6 7 8 9 10 250 31 0 0";
        assert_eq!(process_ticks(odd), Some(281));
    }

    #[test]
    fn garbled_stat_gives_no_ticks() {
        assert_eq!(process_ticks(""), None);
        assert_eq!(process_ticks("4242 (ngspice) S 1 2 3"), None);
        assert_eq!(process_ticks("4242 (ngspice) S 1 2 3 4 5 6 7 8 9 10 x 31"), None);
    }
}
