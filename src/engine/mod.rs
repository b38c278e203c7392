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

/// A rendered deck, the measures that it must print and those that it prints only where a stage ran.
#[derive(Clone, Debug)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub measures: Vec<String>,
    pub optional: Vec<String>,
}

impl Deck {
    /// Close the deck's control section with a block that prints every declared measure.
    pub fn new(name: &str, rendered: &str, measures: Vec<String>) -> Result<Deck> {
        Deck::with_optional(name, rendered, measures, Vec::new())
    }

    /// A deck some of whose measures may be absent, because the deck itself decides not to take them.
    /// Such a measure is never given a value; where it is printed it must be finite.
    pub fn with_optional(name: &str, rendered: &str, measures: Vec<String>, optional: Vec<String>) -> Result<Deck> {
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
        for name in measures.iter().chain(&optional) {
            block.push_str("\nprint ");
            block.push_str(name);
        }
        block.push_str("\necho ");
        block.push_str(measure::BLOCK_END);

        let mut text = String::with_capacity(rendered.len() + block.len());
        text.push_str(&rendered[..end]);
        text.push_str(&block);
        text.push_str(&rendered[end..]);
        Ok(Deck { name: name.to_string(), text, measures, optional })
    }

    /// The cache key: SHA-256 of the whole deck text.
    pub fn key(&self) -> String {
        fingerprint::hex(&Sha256::digest(self.text.as_bytes()))
    }
}

/// Wall and CPU seconds of one ngspice run; a deck served by the cache has none.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Cost {
    pub wall: f64,
    pub cpu: f64,
}

/// Runs decks on a pool of workers, each in a run folder of its own.
pub struct Engine {
    pub build: PathBuf,
    pub jobs: usize,
    pub ngspice: String,
    label: String,
    serial: AtomicUsize,
}

impl Engine {
    pub fn new(build: &Path, jobs: Option<usize>) -> Engine {
        let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1);

        let host = std::fs::read_to_string("/proc/sys/kernel/hostname").map(|h| h.trim().to_string()).unwrap_or_else(|_| "host".into());
        let label = format!("{host}-{}", std::process::id());
        Engine { build: build.to_path_buf(), jobs, ngspice: "ngspice".into(), label, serial: AtomicUsize::new(0) }
    }

    // Claim a run folder of this batch's own; creation fails where another process holds the name
    pub fn claim_runs(&self) -> Result<PathBuf> {
        let parent = self.build.join("runs");
        std::fs::create_dir_all(&parent).with_context(|| format!("can't create {}", parent.display()))?;
        for serial in 0..10_000 {
            let folder = parent.join(format!("{}-{serial}", self.label));
            match std::fs::create_dir(&folder) {
                Ok(()) => return Ok(folder),
                Err(err) if err.kind() == std::io::ErrorKind::AlreadyExists => continue,
                Err(err) => return Err(err).with_context(|| format!("can't create {}", folder.display())),
            }
        }
        bail!("no free run folder under {}", parent.display())
    }

    pub fn cache_path(&self, key: &str) -> PathBuf {
        self.build.join("cache").join(&key[..2]).join(format!("{key}.meas"))
    }

    /// Run every deck; each result stands alone, so one failed deck leaves the others.
    pub fn run(&self, decks: &[Deck]) -> Vec<Result<Measures>> {
        self.run_costed(decks).into_iter().map(|result| result.map(|(measures, _)| measures)).collect()
    }

    /// Run every deck as `run` does, with the cost of each deck that ngspice ran.
    pub fn run_costed(&self, decks: &[Deck]) -> Vec<Result<(Measures, Option<Cost>)>> {
        let mut names: Vec<&str> = decks.iter().map(|d| d.name.as_str()).collect();
        names.sort();
        if let Some(pair) = names.windows(2).find(|w| w[0] == w[1]) {
            return decks.iter().map(|_| Err(anyhow!("two decks are named {}", pair[0]))).collect();
        }

        let runs = match self.claim_runs() {
            Ok(runs) => runs,
            Err(err) => return decks.iter().map(|_| Err(anyhow!("{err:#}"))).collect(),
        };
        let progress = Progress::new(decks.len());
        let pool = match rayon::ThreadPoolBuilder::new().num_threads(self.jobs).build() {
            Ok(pool) => pool,
            Err(err) => return decks.iter().map(|_| Err(anyhow!("worker pool: {err}"))).collect(),
        };
        let results: Vec<Result<(Measures, Option<Cost>)>> = pool.install(|| {
            decks
                .par_iter()
                .map(|deck| {
                    let worker = rayon::current_thread_index().unwrap_or(0);
                    progress.start(&deck.name, worker);
                    let started = Instant::now();
                    let result = self.run_one(deck, worker, &runs);
                    progress.finish(&deck.name, &result, started);
                    result
                })
                .collect()
        });
        progress.done();

        // Keep the run folders only where a run failed, because its message names them
        if results.iter().all(Result::is_ok) {
            let _ = std::fs::remove_dir_all(&runs);
        }
        results
    }

    /// Run one deck past the cache and return its cost, for timing a deck whose result is known.
    pub fn time(&self, deck: &Deck) -> Result<Cost> {
        let runs = self.claim_runs()?;
        let (_, cost) = self.simulate(deck, 0, &runs)?;
        let _ = std::fs::remove_dir_all(&runs);
        Ok(cost)
    }

    fn run_one(&self, deck: &Deck, worker: usize, runs: &Path) -> Result<(Measures, Option<Cost>)> {
        let key = deck.key();
        let cached = self.cache_path(&key);
        if cached.exists() {
            let text = std::fs::read_to_string(&cached).with_context(|| format!("can't read cache entry {}", cached.display()))?;
            return match read_cached(&text, deck) {
                Ok(measures) => Ok((measures, None)),
                Err(err) => Err(anyhow!(
                    "cache entry {} is unusable: {err:#}\n  deleting that entry makes the next run simulate the deck again",
                    cached.display()
                )),
            };
        }
        let (measures, cost) = self.simulate(deck, worker, runs)?;
        self.store(&cached, &measures, runs)?;
        Ok((measures, Some(cost)))
    }

    fn simulate(&self, deck: &Deck, worker: usize, runs: &Path) -> Result<(Measures, Cost)> {
        // Prepare the worker's run folder
        let folder = runs.join(format!("worker-{worker}"));
        std::fs::create_dir_all(&folder).with_context(|| format!("can't create {}", folder.display()))?;
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n")?;
        let deck_path = folder.join(format!("{}.sp", deck.name));
        let log_path = folder.join(format!("{}.log", deck.name));
        let err_path = folder.join(format!("{}.err", deck.name));
        std::fs::write(&deck_path, &deck.text)?;

        // Run ngspice with its two streams in files of their own, because they interleave mid-line
        let started = Instant::now();
        let child = Command::new(&self.ngspice)
            .arg("-b")
            .arg(deck_path.file_name().unwrap())
            .current_dir(&folder)
            .stdin(Stdio::null())
            .stdout(std::fs::File::create(&log_path)?)
            .stderr(std::fs::File::create(&err_path)?)
            .spawn()
            .with_context(|| format!("can't start {} for deck {}", self.ngspice, deck_path.display()))?;
        let (status, cpu) = wait_with_cpu(child).with_context(|| format!("can't wait for {} on deck {}", self.ngspice, deck_path.display()))?;
        let cost = Cost { wall: started.elapsed().as_secs_f64(), cpu };
        let text = std::fs::read_to_string(&log_path).unwrap_or_default();
        let errors = std::fs::read_to_string(&err_path).unwrap_or_default();
        let fail = |why: String| -> anyhow::Error {
            anyhow!("ngspice run failed: {why}\n  deck: {}\n  log:  {} and {}", deck_path.display(), log_path.display(), err_path.display())
        };

        let first = first_error(&errors).or_else(|| first_error(&text));
        if !status.success() {
            return Err(fail(format!("{status}; first error: {}", first.as_deref().unwrap_or("none printed"))));
        }
        if let Some(report) = first {
            return Err(fail(format!("log holds an error: {report}")));
        }
        let measures = measure::parse_block(&text).map_err(|err| fail(err.to_string()))?;
        measure::check_declared(&measures, &deck.measures, &deck.optional).map_err(|err| fail(err.to_string()))?;
        Ok((measures, cost))
    }

    // Write to a name of this process's own, then rename, so that no reader sees half a file
    fn store(&self, path: &Path, measures: &Measures, runs: &Path) -> Result<()> {
        std::fs::create_dir_all(path.parent().unwrap())?;
        let serial = self.serial.fetch_add(1, Ordering::Relaxed);
        let text: String = measures.iter().map(|(k, v)| format!("{k} = {v:e}\n")).collect();
        write_whole(path, &text, &format!("{}-{serial}", runs.file_name().unwrap().to_string_lossy()))
    }
}

// Wait for a child and take its user and system seconds from wait4, because std keeps a child's
// resource use to itself
fn wait_with_cpu(child: std::process::Child) -> Result<(std::process::ExitStatus, f64)> {
    use std::os::unix::process::ExitStatusExt;
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        // SAFETY: status and usage are valid for writes, and pid is this process's own unreaped child
        let reaped = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if reaped == pid {
            break;
        }
        let err = std::io::Error::last_os_error();
        if reaped == -1 && err.kind() == std::io::ErrorKind::Interrupted {
            continue;
        }
        return Err(err.into());
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    Ok((std::process::ExitStatus::from_raw(status), seconds(usage.ru_utime) + seconds(usage.ru_stime)))
}

/// Write a file through a temporary name that carries `unique`, then rename it over `path`, so that
/// no reader, in this process or another, sees half a file.
pub fn write_whole(path: &Path, contents: &str, unique: &str) -> Result<()> {
    let temporary = path.with_extension(format!("{unique}.tmp"));
    std::fs::write(&temporary, contents).with_context(|| format!("can't write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("can't write {}", path.display()))
}

// Check a cache entry as strictly as a fresh run. The store ends every line with a newline, so a last
// line without one was cut short and may still parse as a wrong number.
fn read_cached(text: &str, deck: &Deck) -> Result<Measures> {
    let measures = measure::parse_plain(text)?;
    measure::check_declared(&measures, &deck.measures, &deck.optional)?;
    if !text.ends_with('\n') {
        bail!("its last line has no newline, so the entry was cut short");
    }
    Ok(measures)
}

/// Most lines of an error report that a message shows.
const ERROR_LINES: usize = 10;

/// The first error report of an ngspice log: the line that names the error and the lines below it
/// up to the next blank line, at most ERROR_LINES of them, each after the first on an indented line.
/// ngspice often names the cause only on a later line, as in "could not find a valid modelname".
pub fn first_error(log: &str) -> Option<String> {
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    let start = lines.iter().position(|line| {
        let lower = line.to_ascii_lowercase();
        lower.starts_with("error") || lower.contains("error:") || lower.contains(" failed!") || lower.starts_with("fatal")
    })?;
    let report: Vec<&str> = lines[start..].iter().copied().take_while(|line| !line.is_empty()).collect();

    // Join at most ERROR_LINES
    let mut text = report[..report.len().min(ERROR_LINES)].join("\n    ");
    if report.len() > ERROR_LINES {
        let rest = report.len() - ERROR_LINES;
        text.push_str(&format!("\n    (cut after {ERROR_LINES} lines; {rest} more up to the next blank line are in the log)"));
    }
    Some(text)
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

    fn finish(&self, name: &str, result: &Result<(Measures, Option<Cost>)>, started: Instant) {
        let line = match result {
            Ok((_, None)) => format!("cached {name}"),
            Ok((_, Some(_))) => format!("done   {name} in {:.1} s", started.elapsed().as_secs_f64()),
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn claimed_run_folders_differ() {
        let build = std::env::temp_dir().join(format!("helva-claim-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let engine = Engine::new(&build, Some(1));

        // A folder that another process holds under the same name is passed over
        std::fs::create_dir_all(build.join("runs").join(format!("{}-0", engine.label))).unwrap();
        let first = engine.claim_runs().unwrap();
        let second = engine.claim_runs().unwrap();
        assert!(first.ends_with(format!("{}-1", engine.label)));
        assert_ne!(first, second);
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn error_report_runs_to_the_blank_line() {
        // Gather lines below the error
        let log = "Circuit: nobin\n\nError on line 770 or its substitute:\n  m.xm1 d g 0 0 xm1:nshort_model l=0.15 w=0.05\ncould not find a valid modelname\n\nError: incomplete or empty netlist\n";
        let report = first_error(log).unwrap();
        println!("{report}");
        assert_eq!(report, "Error on line 770 or its substitute:\n    m.xm1 d g 0 0 xm1:nshort_model l=0.15 w=0.05\n    could not find a valid modelname");

        // Take an error on the last line
        assert_eq!(first_error("Circuit: sweep\n\nError: measure cross failed!").unwrap(), "Error: measure cross failed!");
        assert_eq!(first_error("Circuit: sweep\n\nError: measure cross failed!\n").unwrap(), "Error: measure cross failed!");
        assert_eq!(first_error("Circuit: divider\n\nvb = 0.25\n"), None);

        // Cut a long report
        let long: String = std::iter::once("Error: too many\n".to_string()).chain((1..=14).map(|k| format!("line {k}\n"))).collect();
        let report = first_error(&long).unwrap();
        println!("{report}");
        assert_eq!(report.lines().count(), ERROR_LINES + 1);
        assert!(report.contains("line 9\n") && !report.contains("line 10"), "{report}");
        assert!(report.ends_with("(cut after 10 lines; 5 more up to the next blank line are in the log)"), "{report}");
    }
}
