use super::cache::{Cache, tree_digest};
use super::deck::Deck;
use super::measure::{self, Output};
use crate::error::{Error, Result, write_text};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

#[derive(Debug, Default)]
pub struct Summary {
    pub decks: AtomicUsize,
    pub analyses: AtomicUsize,
    pub model_loads: AtomicUsize,
    pub cache_hits: AtomicUsize,
    pub cached_analyses: AtomicUsize,
}

impl Summary {
    pub fn line(&self) -> String {
        format!(
            "{} decks, {} model loads, {} analyses simulated, {} cache hits ({} analyses)",
            self.decks.load(Ordering::Relaxed),
            self.model_loads.load(Ordering::Relaxed),
            self.analyses.load(Ordering::Relaxed),
            self.cache_hits.load(Ordering::Relaxed),
            self.cached_analyses.load(Ordering::Relaxed),
        )
    }
}

/// Runs decks on a fixed number of workers, each in its own run folder.
pub struct Simulator {
    pool: rayon::ThreadPool,
    run_root: PathBuf,
    cache: Cache,
    pub summary: Summary,
    pub program: String,
}

pub fn ngspice_version(program: &str) -> Result<String> {
    let output = Command::new(program)
        .arg("--version")
        .output()
        .map_err(|e| Error::Other(format!("cannot start {program}: {e}")))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|l| l.contains("ngspice-"))
        .map(|l| l.trim().to_string())
        .ok_or_else(|| Error::Other(format!("{program} --version printed no version line")))
}

impl Simulator {
    pub fn new(run_root: &Path, cache_dir: &Path, models: &Path, workers: usize) -> Result<Simulator> {
        let program = std::env::var("UXTC_NGSPICE").unwrap_or_else(|_| "ngspice".to_string());
        let version = ngspice_version(&program)?;
        let model_tree = models
            .parent()
            .ok_or_else(|| Error::Kit(format!("{} has no folder", models.display())))?;
        let environment = format!("{}\n{}", tree_digest(model_tree)?, version);
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(workers.max(1))
            .build()
            .map_err(|e| Error::Other(format!("thread pool: {e}")))?;
        for worker in 0..workers.max(1) {
            let folder = run_root.join(format!("w{worker}"));
            // ngspice starts two threads per process unless told otherwise
            write_text(&folder.join(".spiceinit"), "set num_threads=1\n")?;
        }
        Ok(Simulator {
            pool,
            run_root: run_root.to_path_buf(),
            cache: Cache::new(cache_dir, environment),
            summary: Summary::default(),
            program,
        })
    }

    /// Runs every deck; the results keep the order of the input.
    pub fn run_all(&self, decks: &[Deck], label: &str) -> Vec<Result<Output>> {
        let bar = ProgressBar::new(decks.len() as u64);
        bar.set_style(
            ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} decks {elapsed}")
                .expect("valid progress template")
                .progress_chars("=> "),
        );
        bar.set_prefix(label.to_string());
        let results = self.pool.install(|| {
            decks
                .par_iter()
                .map(|deck| {
                    let result = self.run(deck);
                    bar.inc(1);
                    result
                })
                .collect()
        });
        bar.finish_and_clear();
        results
    }

    pub fn run(&self, deck: &Deck) -> Result<Output> {
        self.summary.decks.fetch_add(1, Ordering::Relaxed);
        let fail = |message: String| Error::Other(format!("deck {}: {message}", deck.path.display()));
        let key = self.cache.key(&deck.text, &deck.includes)?;
        if let Some(lines) = self.cache.get(&key) {
            match measure::parse(&lines, &deck.tags) {
                Ok(output) => {
                    self.summary.cache_hits.fetch_add(1, Ordering::Relaxed);
                    self.summary.cached_analyses.fetch_add(deck.analyses, Ordering::Relaxed);
                    return Ok(output);
                }
                Err(_) => self.cache.remove(&key),
            }
        }

        write_text(&deck.path, &deck.text)?;
        let worker = rayon::current_thread_index().unwrap_or(0);
        let folder = self.run_root.join(format!("w{worker}"));
        let deck_path = std::fs::canonicalize(&deck.path).map_err(|source| Error::Io {
            path: deck.path.clone(),
            source,
        })?;
        self.summary.model_loads.fetch_add(1, Ordering::Relaxed);
        self.summary.analyses.fetch_add(deck.analyses, Ordering::Relaxed);
        let output = Command::new(&self.program)
            .arg("-b")
            .arg(&deck_path)
            .current_dir(&folder)
            .output()
            .map_err(|e| fail(format!("cannot start {}: {e}", self.program)))?;
        let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
        log.push_str(&String::from_utf8_lossy(&output.stderr));
        write_text(&deck.path.with_extension("log"), &log)?;
        if !output.status.success() {
            return Err(fail(format!(
                "ngspice exited with {}: {}",
                output.status,
                measure::error_lines(&log)
            )));
        }
        let values =
            measure::parse(&log, &deck.tags).map_err(|e| fail(format!("{e}; {}", measure::error_lines(&log))))?;
        self.cache.put(&key, &measure::tagged_lines(&log))?;
        Ok(values)
    }
}
