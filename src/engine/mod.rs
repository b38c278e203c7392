// Deck engine

pub mod fingerprint;
pub mod measure;
pub mod template;

use anyhow::{Context, Result, anyhow, bail};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

pub use fingerprint::Models;
pub use measure::Measures;

/// A rendered deck and the measures that it must print.
#[derive(Clone, Debug)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub measures: Vec<String>,
}

impl Deck {
    /// Close the deck's control section with a block that prints every declared measure.
    pub fn new(name: &str, rendered: &str, measures: Vec<String>) -> Result<Deck> {
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '-' || c == '_') {
            bail!("deck name {name:?} must be letters, digits, '-' and '_'");
        }
        if measures.is_empty() {
            bail!("deck {name} declares no measure");
        }
        let end = rendered
            .to_ascii_lowercase()
            .rfind("\n.endc")
            .ok_or_else(|| anyhow!("deck {name} has no .control section ending in .endc"))?;

        let mut block = String::from("\nset numdgt=12\necho ");
        block.push_str(measure::BLOCK_BEGIN);
        for name in &measures {
            block.push_str("\nprint ");
            block.push_str(name);
        }
        block.push_str("\necho ");
        block.push_str(measure::BLOCK_END);

        let mut text = String::with_capacity(rendered.len() + block.len());
        text.push_str(&rendered[..end]);
        text.push_str(&block);
        text.push_str(&rendered[end..]);
        Ok(Deck { name: name.to_string(), text, measures })
    }

    /// The cache key: SHA-256 of the whole deck text.
    pub fn key(&self) -> String {
        fingerprint::hex(&Sha256::digest(self.text.as_bytes()))
    }
}

/// Runs decks on a pool of workers, each in a run folder of its own.
pub struct Engine {
    pub build: PathBuf,
    pub jobs: usize,
    pub ngspice: String,
    run_root: PathBuf,
    serial: AtomicUsize,
}

impl Engine {
    pub fn new(build: &Path, jobs: Option<usize>) -> Engine {
        let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1);

        // Name run folders by host and process, so that parallel helva processes never share one
        let host = std::fs::read_to_string("/proc/sys/kernel/hostname").map(|h| h.trim().to_string()).unwrap_or_else(|_| "host".into());
        static ENGINES: AtomicUsize = AtomicUsize::new(0);
        let engine = ENGINES.fetch_add(1, Ordering::Relaxed);
        let run_root = build.join("runs").join(format!("{host}-{}-{engine}", std::process::id()));
        Engine { build: build.to_path_buf(), jobs, ngspice: "ngspice".into(), run_root, serial: AtomicUsize::new(0) }
    }

    pub fn cache_path(&self, key: &str) -> PathBuf {
        self.build.join("cache").join(&key[..2]).join(format!("{key}.meas"))
    }

    /// Run every deck; each result stands alone, so one failed deck leaves the others.
    pub fn run(&self, decks: &[Deck]) -> Vec<Result<Measures>> {
        let mut names: Vec<&str> = decks.iter().map(|d| d.name.as_str()).collect();
        names.sort();
        if let Some(pair) = names.windows(2).find(|w| w[0] == w[1]) {
            return decks.iter().map(|_| Err(anyhow!("two decks are named {}", pair[0]))).collect();
        }

        let progress = Progress::new(decks.len());
        let pool = match rayon::ThreadPoolBuilder::new().num_threads(self.jobs).build() {
            Ok(pool) => pool,
            Err(err) => return decks.iter().map(|_| Err(anyhow!("worker pool: {err}"))).collect(),
        };
        let results: Vec<Result<Measures>> = pool.install(|| {
            decks
                .par_iter()
                .map(|deck| {
                    let worker = rayon::current_thread_index().unwrap_or(0);
                    progress.start(&deck.name, worker);
                    let started = Instant::now();
                    let result = self.run_one(deck, worker);
                    progress.finish(&deck.name, &result, started);
                    result.map(|(measures, _)| measures)
                })
                .collect()
        });
        progress.done();

        // Keep the run folders only where a run failed, because its message names them
        if results.iter().all(Result::is_ok) {
            let _ = std::fs::remove_dir_all(&self.run_root);
        }
        results
    }

    fn run_one(&self, deck: &Deck, worker: usize) -> Result<(Measures, bool)> {
        let key = deck.key();
        let cached = self.cache_path(&key);
        if cached.exists() {
            let text = std::fs::read_to_string(&cached)?;
            let measures = measure::parse_plain(&text).with_context(|| format!("cache entry {} is garbled", cached.display()))?;
            measure::check_declared(&measures, &deck.measures).with_context(|| format!("cache entry {}", cached.display()))?;
            return Ok((measures, true));
        }

        // Prepare the worker's run folder
        let folder = self.run_root.join(format!("worker-{worker}"));
        std::fs::create_dir_all(&folder).with_context(|| format!("can't create {}", folder.display()))?;
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n")?;
        let deck_path = folder.join(format!("{}.sp", deck.name));
        let log_path = folder.join(format!("{}.log", deck.name));
        std::fs::write(&deck_path, &deck.text)?;

        // Run ngspice with its output in the log
        let log = std::fs::File::create(&log_path)?;
        let status = Command::new(&self.ngspice)
            .arg("-b")
            .arg(deck_path.file_name().unwrap())
            .current_dir(&folder)
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log)
            .status()
            .with_context(|| format!("can't start {} for deck {}", self.ngspice, deck_path.display()))?;
        let text = std::fs::read_to_string(&log_path).unwrap_or_default();
        let fail = |why: String| -> anyhow::Error {
            anyhow!("ngspice run failed: {why}\n  deck: {}\n  log:  {}", deck_path.display(), log_path.display())
        };

        if !status.success() {
            return Err(fail(format!("exit status {status}; first error: {}", first_error(&text).unwrap_or("none printed"))));
        }
        if let Some(line) = first_error(&text) {
            return Err(fail(format!("log holds an error: {line}")));
        }
        let measures = measure::parse_block(&text).map_err(|err| fail(err.to_string()))?;
        measure::check_declared(&measures, &deck.measures).map_err(|err| fail(err.to_string()))?;

        self.store(&cached, &measures)?;
        Ok((measures, false))
    }

    // Write to a name of this process's own, then rename, so that no reader sees half a file
    fn store(&self, path: &Path, measures: &Measures) -> Result<()> {
        std::fs::create_dir_all(path.parent().unwrap())?;
        let serial = self.serial.fetch_add(1, Ordering::Relaxed);
        let temporary = path.with_extension(format!("{}-{}.tmp", self.run_root.file_name().unwrap().to_string_lossy(), serial));
        let text: String = measures.iter().map(|(k, v)| format!("{k} = {v:e}\n")).collect();
        std::fs::write(&temporary, text)?;
        std::fs::rename(&temporary, path).with_context(|| format!("can't store cache entry {}", path.display()))?;
        Ok(())
    }
}

/// The first line of an ngspice log that reports an error.
pub fn first_error(log: &str) -> Option<&str> {
    log.lines().map(str::trim).find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.starts_with("error") || lower.contains("error:") || lower.contains(" failed!") || lower.starts_with("fatal")
    })
}

// Progress as runs start and finish
struct Progress {
    bar: Option<ProgressBar>,
}

impl Progress {
    fn new(total: usize) -> Progress {
        let bar = std::io::stderr().is_terminal().then(|| {
            let bar = ProgressBar::new(total as u64);
            bar.set_style(ProgressStyle::with_template("{elapsed:>4} [{bar:30}] {pos}/{len} {msg}").unwrap());
            bar
        });
        Progress { bar }
    }

    fn start(&self, name: &str, worker: usize) {
        match &self.bar {
            Some(bar) => bar.set_message(format!("running {name}")),
            None => eprintln!("start  {name} (worker {worker})"),
        }
    }

    fn finish(&self, name: &str, result: &Result<(Measures, bool)>, started: Instant) {
        let line = match result {
            Ok((_, true)) => format!("cached {name}"),
            Ok((_, false)) => format!("done   {name} in {:.1} s", started.elapsed().as_secs_f64()),
            Err(_) => format!("FAILED {name} after {:.1} s", started.elapsed().as_secs_f64()),
        };
        match &self.bar {
            Some(bar) => {
                bar.println(line);
                bar.inc(1);
            }
            None => eprintln!("{line}"),
        }
    }

    fn done(&self) {
        if let Some(bar) = &self.bar {
            bar.finish_and_clear();
        }
    }
}
