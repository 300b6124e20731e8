use super::cache::{Cache, model_digest};
use super::deck::{Circuit, Run};
use super::measure;
use super::session::{NGSPICE, Session};
use crate::error::{Error, Result, write_text};
use indicatif::{ProgressBar, ProgressStyle};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicU64, AtomicUsize, Ordering};

/// Printed outcome's position and values
pub type Outcome = (usize, Vec<f64>);

#[derive(Debug, Default)]
pub struct Summary {
    pub runs: AtomicUsize,
    pub cached_runs: AtomicUsize,
    pub model_loads: AtomicUsize,
    /// clock ticks of closed ngspice processes
    pub cpu_ticks: AtomicU64,
}

impl Summary {
    pub fn line(&self) -> String {
        format!(
            "{} runs simulated, {} taken from the cache, {} model loads",
            self.runs.load(Ordering::Relaxed),
            self.cached_runs.load(Ordering::Relaxed),
            self.model_loads.load(Ordering::Relaxed),
        )
    }
}

/// Run folder and session per worker
pub struct Simulator {
    pool: rayon::ThreadPool,
    workers: usize,
    run_root: PathBuf,
    cache: Cache,
    sessions: Vec<Mutex<Option<Session>>>,
    ticks_per_second: f64,
    pub summary: Summary,
    /// ngspice's version line
    pub version: String,
    /// of the models and every file they reach
    pub model_digest: String,
}

pub fn ngspice_version() -> Result<String> {
    let output = Command::new(NGSPICE)
        .arg("--version")
        .output()
        .map_err(|e| Error::Other(format!("cannot start {NGSPICE}: {e}")))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|l| l.contains("ngspice-"))
        .map(|l| l.trim().to_string())
        .ok_or_else(|| Error::Other(format!("{NGSPICE} --version printed no version line")))
}

fn clock_ticks_per_second() -> Result<f64> {
    let output = Command::new("getconf")
        .arg("CLK_TCK")
        .output()
        .map_err(|e| Error::Other(format!("cannot start getconf: {e}")))?;
    String::from_utf8_lossy(&output.stdout)
        .trim()
        .parse::<f64>()
        .ok()
        .filter(|v| *v > 0.0)
        .ok_or_else(|| Error::Other("getconf CLK_TCK printed no tick rate".into()))
}

impl Simulator {
    pub fn new(run_root: &Path, cache_dir: &Path, models: &Path, workers: usize) -> Result<Simulator> {
        if workers == 0 {
            return Err(Error::Other("the simulator needs at least one worker".into()));
        }

        // Environment of the cache keys
        let version = ngspice_version()?;
        let model_digest = model_digest(models)?;
        let environment = format!("{model_digest}\n{version}");

        // Pool and run folders
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(workers)
            .build()
            .map_err(|e| Error::Other(format!("thread pool: {e}")))?;
        for worker in 0..workers {
            let folder = run_root.join(format!("w{worker}"));
            // ngspice starts two threads per process unless told otherwise
            write_text(&folder.join(".spiceinit"), "set num_threads=1\n")?;
        }
        Ok(Simulator {
            pool,
            workers,
            run_root: run_root.to_path_buf(),
            cache: Cache::new(cache_dir, environment),
            sessions: (0..workers).map(|_| Mutex::new(None)).collect(),
            ticks_per_second: clock_ticks_per_second()?,
            summary: Summary::default(),
            version,
            model_digest,
        })
    }

    pub fn workers(&self) -> usize {
        self.workers
    }

    pub fn cpu_seconds(&self) -> f64 {
        self.summary.cpu_ticks.load(Ordering::Relaxed) as f64 / self.ticks_per_second
    }

    /// Gives the values of each run in input order. We hand the runs out longest first from
    /// one shared counter so that no worker idles while another still has a queue. The
    /// first failure stops the hand-out and is returned.
    pub fn run_all(&self, circuit: &Circuit, runs: &[Run], label: &str) -> Result<Vec<Outcome>> {
        if runs.is_empty() {
            return Ok(Vec::new());
        }
        write_text(&circuit.path, &circuit.text)?;
        let circuit_key = blake3::hash(circuit.text.as_bytes()).to_hex().to_string();
        let costs: Vec<f64> = runs.iter().map(|r| r.cost).collect();
        self.hand_out(&costs, label, "runs", |worker, index| {
            self.run_one(worker, circuit, &circuit_key, &runs[index])
        })
    }

    /// Gives the values of each deck's one run in input order, for decks that share no
    /// circuit, such as the timed paths. They are handed out as in `run_all`.
    pub fn run_each(&self, decks: &[(Circuit, Run)], label: &str) -> Result<Vec<Outcome>> {
        let mut keys = Vec::new();
        for (circuit, _) in decks {
            write_text(&circuit.path, &circuit.text)?;
            keys.push(blake3::hash(circuit.text.as_bytes()).to_hex().to_string());
        }
        let costs: Vec<f64> = decks.iter().map(|(_, r)| r.cost).collect();
        self.hand_out(&costs, label, "decks", |worker, index| {
            let (circuit, run) = &decks[index];
            self.run_one(worker, circuit, &keys[index], run)
        })
    }

    fn hand_out<F>(&self, costs: &[f64], label: &str, unit: &str, run: F) -> Result<Vec<Outcome>>
    where
        F: Fn(usize, usize) -> Result<Outcome> + Sync,
    {
        let mut order: Vec<usize> = (0..costs.len()).collect();
        order.sort_by(|a, b| costs[*b].total_cmp(&costs[*a]));

        // Progress bar
        let bar = ProgressBar::new(costs.len() as u64);
        bar.set_style(
            ProgressStyle::with_template(&format!("{{prefix}} [{{bar:30}}] {{pos}}/{{len}} {unit} {{elapsed}}"))
                .expect("valid progress template")
                .progress_chars("=> "),
        );
        bar.set_prefix(label.to_string());

        // Hand-out from one counter
        let next = AtomicUsize::new(0);
        let failed = AtomicBool::new(false);
        let results: Mutex<Vec<Option<Result<Outcome>>>> = Mutex::new((0..costs.len()).map(|_| None).collect());
        self.pool.broadcast(|context| {
            let worker = context.index();
            while !failed.load(Ordering::Relaxed) {
                let position = next.fetch_add(1, Ordering::Relaxed);
                let Some(&index) = order.get(position) else {
                    break;
                };
                let result = run(worker, index);
                if result.is_err() {
                    failed.store(true, Ordering::Relaxed);
                }
                results.lock().expect("results lock")[index] = Some(result);
                bar.inc(1);
            }
        });
        bar.finish_and_clear();

        // First failure, else every outcome
        let results = results.into_inner().expect("results lock");
        if let Some(error) = results.iter().flatten().find_map(|r| r.as_ref().err()) {
            return Err(Error::Other(error.to_string()));
        }
        results
            .into_iter()
            .map(|r| r.ok_or_else(|| Error::Other(format!("one of the {unit} was never handed out")))?)
            .collect()
    }

    fn run_one(&self, worker: usize, circuit: &Circuit, circuit_key: &str, run: &Run) -> Result<Outcome> {
        // Cached outcome
        let key = self.cache.key(&circuit.text, &run.text, &circuit.includes)?;
        if let Some(lines) = self.cache.get(&key) {
            match measure::parse(&lines, &run.outcomes) {
                Ok(outcome) => {
                    self.summary.cached_runs.fetch_add(1, Ordering::Relaxed);
                    return Ok(outcome);
                }
                Err(_) => self.cache.remove(&key),
            }
        }

        // Session that holds this circuit
        let mut slot = self.sessions[worker].lock().expect("session lock");
        if slot.as_ref().map(|s| s.circuit.as_str()) != Some(circuit_key) {
            if let Some(mut old) = slot.take() {
                self.close(&mut old)?;
            }
            let folder = self.run_root.join(format!("w{worker}"));
            let path = std::fs::canonicalize(&circuit.path).map_err(|source| Error::Io {
                path: circuit.path.clone(),
                source,
            })?;
            self.summary.model_loads.fetch_add(1, Ordering::Relaxed);
            *slot = Some(Session::start(&folder, &path, circuit_key)?);
        }

        // Run and its convergence
        let session = slot.as_mut().expect("a session");
        self.summary.runs.fetch_add(1, Ordering::Relaxed);
        let text = match session.run(&run.tag, &run.text) {
            Ok(text) => text,
            Err(error) => {
                // A session that stopped answering is not reused.
                *slot = None;
                return Err(self.failed(circuit, run, &error.to_string(), ""));
            }
        };
        if let Some(line) = measure::unconverged(&text) {
            return Err(self.failed(
                circuit,
                run,
                &format!("the operating point did not converge ({line})"),
                &text,
            ));
        }

        // Values into the cache
        match measure::parse(&text, &run.outcomes) {
            Ok(outcome) => {
                self.cache
                    .put(&key, &format!("{}\n{}", circuit.title(), measure::tagged_lines(&text)))?;
                Ok(outcome)
            }
            Err(message) => Err(self.failed(circuit, run, &format!("{message}; {}", measure::reason(&text)), &text)),
        }
    }

    fn failed(&self, circuit: &Circuit, run: &Run, message: &str, printed: &str) -> Error {
        match circuit.write_failed(run, printed) {
            Ok(deck) => Error::Other(format!("run {}: {message} (deck {})", run.tag, deck.display())),
            Err(e) => Error::Other(format!("run {}: {message} (deck not written: {e})", run.tag)),
        }
    }

    fn close(&self, session: &mut Session) -> Result<()> {
        let ticks = session.cpu_ticks();
        session.close();
        self.summary.cpu_ticks.fetch_add(ticks?, Ordering::Relaxed);
        Ok(())
    }

    /// Also counts each session's CPU time
    pub fn finish(&self) -> Result<()> {
        let mut result = Ok(());
        for slot in &self.sessions {
            if let Some(mut session) = slot.lock().expect("session lock").take() {
                let closed = self.close(&mut session);
                if result.is_ok() {
                    result = closed;
                }
            }
        }
        result
    }
}

impl Drop for Simulator {
    fn drop(&mut self) {
        let _ = self.finish();
    }
}
