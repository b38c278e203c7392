// Cell extraction with Magic, checked by netgen

pub mod cell;
pub mod netgen;
pub mod netlist;

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use crate::engine::{Engine, fingerprint, write_whole};
use crate::kit::{Kit, Library};
use netlist::{Counts, Subckt};

pub use cell::{Netlist, read_netlist};

/// The two netlists written for every cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// Capacitance only, the netlist that the later stages simulate
    C,
    /// Resistance and capacitance, from extresist
    Rc,
}

pub const KINDS: [Kind; 2] = [Kind::C, Kind::Rc];

impl Kind {
    pub fn tag(self) -> &'static str {
        match self {
            Kind::C => "c",
            Kind::Rc => "rc",
        }
    }

    /// File name ending under build/extracted
    pub fn suffix(self) -> &'static str {
        match self {
            Kind::C => ".spice",
            Kind::Rc => ".rc.spice",
        }
    }

    fn describe(self) -> &'static str {
        match self {
            Kind::C => "capacitance only",
            Kind::Rc => "resistance and capacitance",
        }
    }
}

/// The files that extraction reads, resolved under the PDK root and the project root.
#[derive(Clone, Debug)]
pub struct Setup {
    pub library: String,
    pub layout: PathBuf,
    pub schematic: PathBuf,
    pub magicrc: PathBuf,
    pub tech: PathBuf,
    pub netgen_setup: PathBuf,
    pub script: PathBuf,
}

impl Setup {
    pub fn new(root: &Path, pdk: &Path, library: &Library) -> Setup {
        Setup {
            library: library.name.clone(),
            layout: pdk.join(&library.layout),
            schematic: pdk.join(&library.schematic),
            magicrc: pdk.join(&library.magicrc),
            tech: pdk.join(&library.tech),
            netgen_setup: pdk.join(&library.netgen_setup),
            script: root.join("tcl/extract.tcl"),
        }
    }

    /// Every file must be there before anything runs.
    pub fn check(&self) -> Result<()> {
        let files = [
            ("Magic start-up file", &self.magicrc),
            ("Magic tech file", &self.tech),
            ("netgen setup file", &self.netgen_setup),
            ("kit schematic", &self.schematic),
            ("extraction script", &self.script),
        ];
        for (what, path) in files {
            if !path.is_file() {
                bail!("the {what} {} is missing", path.display());
            }
        }
        if !self.layout.is_dir() {
            bail!("the kit's layout folder {} is missing", self.layout.display());
        }
        Ok(())
    }

    pub fn full_name(&self, cell: &str) -> String {
        format!("{}__{cell}", self.library)
    }

    pub fn layout_of(&self, cell: &str) -> PathBuf {
        self.layout.join(format!("{}.mag", self.full_name(cell)))
    }
}

/// The programs that extraction starts.
#[derive(Clone, Debug)]
pub struct Tools {
    pub magic: String,
    pub netgen: String,
}

impl Default for Tools {
    fn default() -> Tools {
        Tools { magic: "magic".into(), netgen: "netgen".into() }
    }
}

/// Find a program as the shell would: a path as given, else on PATH.
pub fn find_program(name: &str) -> Option<PathBuf> {
    if name.contains('/') {
        return Path::new(name).is_file().then(|| PathBuf::from(name));
    }
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path).map(|dir| dir.join(name)).find(|candidate| candidate.is_file())
}

impl Tools {
    /// Magic is always needed, netgen only for the check. Returns Magic's version.
    pub fn find(&self, check: bool) -> Result<String> {
        if find_program(&self.magic).is_none() {
            bail!("Magic ({}) is not on PATH; extraction needs Magic 8.3", self.magic);
        }
        if check && find_program(&self.netgen).is_none() {
            bail!("netgen ({}) is not on PATH; the extraction check needs it", self.netgen);
        }
        let output = Command::new(&self.magic).arg("--version").stdin(Stdio::null()).output().with_context(|| format!("can't start {}", self.magic))?;
        let version = String::from_utf8_lossy(&output.stdout).trim().to_string();
        if !output.status.success() || version.is_empty() {
            bail!("{} --version printed no version", self.magic);
        }
        Ok(version)
    }
}

/// One netlist as written under build/extracted.
#[derive(Clone, Debug)]
pub struct Written {
    pub kind: Kind,
    pub path: PathBuf,
    pub counts: Counts,
    /// Capacitance from the output net to every other net, after shorting the resistors
    pub output_farads: f64,
    /// Magic's run time, from the run that made the cache entry
    pub seconds: f64,
    pub cached: bool,
}

/// The check of one written netlist.
#[derive(Clone, Debug)]
pub struct Checked {
    pub kind: Kind,
    /// netgen's mismatches and HELVA's own together; the first difference is HELVA's where it has one
    pub verdict: netgen::Verdict,
    pub log: PathBuf,
}

/// Everything found for one cell.
#[derive(Clone, Debug)]
pub struct CellReport {
    pub cell: String,
    pub schematic_devices: usize,
    pub written: Vec<Written>,
    pub checked: Vec<Checked>,
}

impl CellReport {
    pub fn mismatches(&self) -> usize {
        self.checked.iter().map(|c| c.verdict.mismatches).sum()
    }

    pub fn passed(&self) -> bool {
        self.checked.len() == KINDS.len() && self.mismatches() == 0
    }

    fn written(&self, kind: Kind) -> Option<&Written> {
        self.written.iter().find(|w| w.kind == kind)
    }

    /// `name = value` figures, in a fixed order.
    pub fn figure_lines(&self) -> Vec<(String, f64)> {
        let mut lines = Vec::new();
        let cell = &self.cell;
        for kind in KINDS {
            if let Some(written) = self.written(kind) {
                lines.push((format!("{cell}_devices_{}", kind.tag()), written.counts.devices as f64));
            }
        }
        lines.push((format!("{cell}_devices_schematic"), self.schematic_devices as f64));
        if !self.checked.is_empty() {
            lines.push((format!("{cell}_mismatches"), self.mismatches() as f64));
            for checked in &self.checked {
                lines.push((format!("{cell}_mismatches_{}", checked.kind.tag()), checked.verdict.mismatches as f64));
            }
        }
        for kind in KINDS {
            if let Some(written) = self.written(kind) {
                lines.push((format!("{cell}_capacitors_{}", kind.tag()), written.counts.capacitors as f64));
                if kind == Kind::Rc {
                    lines.push((format!("{cell}_resistors_rc"), written.counts.resistors as f64));
                }
                lines.push((format!("{cell}_output_cap_ff_{}", kind.tag()), written.output_farads * 1e15));
            }
        }
        lines
    }
}

/// Cut one `.subckt` out of a library file, continuation lines and all.
pub fn subckt_text(library: &str, cell: &str) -> Option<String> {
    let mut text = String::new();
    let mut inside = false;
    for line in library.lines() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        if !inside && first == ".subckt" && words.next() == Some(cell) {
            inside = true;
        }
        if inside {
            text.push_str(line);
            text.push('\n');
            if first.starts_with(".ends") {
                return Some(text);
            }
        }
    }
    None
}

/// Runs Magic and netgen for a list of cells.
pub struct Extractor<'a> {
    pub engine: &'a Engine,
    pub setup: Setup,
    pub tools: Tools,
    pub kit: &'a Kit,
}

// One Magic run's result, fresh or from the cache
struct Extraction {
    raw: String,
    seconds: f64,
    cached: bool,
    /// The cache entry that holds this netlist
    entry: PathBuf,
}

const CACHE_TAG: &str = "* helva extraction cache:";

impl<'a> Extractor<'a> {
    pub fn new(engine: &'a Engine, root: &Path, kit: &'a Kit) -> Result<Extractor<'a>> {
        let setup = Setup::new(root, &crate::kit::pdk_root()?, &kit.library);
        Ok(Extractor { engine, setup, tools: Tools::default(), kit })
    }

    pub fn output_folder(&self) -> PathBuf {
        self.engine.build.join("extracted")
    }

    /// Extract every cell in both kinds, write the netlists and, where asked, check them. A cell that
    /// fails its check loses both netlists. Inputs are checked before any run starts.
    pub fn run(&self, cells: &[String], check: bool) -> Result<Vec<Result<CellReport>>> {
        // Check the inputs
        if let Some(twice) = cells.iter().enumerate().find_map(|(i, c)| cells[..i].contains(c).then_some(c)) {
            bail!("cell {twice} is named twice");
        }
        self.setup.check()?;
        let version = self.tools.find(check)?;
        let library = std::fs::read_to_string(&self.setup.schematic).with_context(|| format!("kit schematic {}", self.setup.schematic.display()))?;
        let mut schematics = Vec::new();
        for cell in cells {
            let known = self.kit.cell(cell)?;
            let layout = self.setup.layout_of(cell);
            if !layout.is_file() {
                bail!("the kit has no layout of cell {cell}: {} is missing", layout.display());
            }
            let full = self.setup.full_name(cell);
            let text = subckt_text(&library, &full).ok_or_else(|| anyhow!("the kit's schematic {} has no .subckt {full}", self.setup.schematic.display()))?;
            let subckt = netlist::read_subckt(&text, &full).with_context(|| format!("the kit's schematic of {cell}"))?;
            if !subckt.ports.contains(&known.output) {
                bail!("cell {cell} has no output {} in the kit's schematic", known.output);
            }
            schematics.push((text, subckt));
        }

        // Run Magic, one run per cell and kind
        let runs = self.engine.claim_runs()?;
        let jobs: Vec<(usize, Kind)> = (0..cells.len()).flat_map(|i| KINDS.map(|k| (i, k))).collect();
        let pool = rayon::ThreadPoolBuilder::new().num_threads(self.engine.jobs).build().map_err(|err| anyhow!("worker pool: {err}"))?;
        let extractions: Vec<Result<Extraction>> = pool.install(|| jobs.par_iter().map(|&(i, kind)| self.extract_one(&cells[i], kind, &version, &runs)).collect());

        // Hold the output folder while writing and checking, because a failed check removes netlists
        // that a second helva process would be checking
        let output = self.output_folder();
        std::fs::create_dir_all(&output).with_context(|| format!("can't create {}", output.display()))?;
        let _lock = hold(&output, false)?;

        // Write the netlists, then check them
        let mut reports: Vec<Result<CellReport>> = Vec::new();
        let mut pending = extractions.into_iter();
        for (i, cell) in cells.iter().enumerate() {
            self.clear_check(cell);
            let mut written = Vec::new();
            let mut failure = None;
            for kind in KINDS {
                let extraction = pending.next().unwrap();
                let result = extraction.and_then(|e| self.write_one(cell, kind, &e, &schematics[i].1, &version));
                match result {
                    Ok(w) => written.push(w),
                    Err(err) => {
                        failure.get_or_insert(err.context(format!("{cell} ({})", kind.describe())));
                    }
                }
            }
            reports.push(match failure {
                Some(err) => {
                    self.remove(cell);
                    Err(err)
                }
                None => Ok(CellReport { cell: cell.clone(), schematic_devices: schematics[i].1.count().devices, written, checked: Vec::new() }),
            });
        }
        if check {
            let checks: Vec<Result<Checked>> = pool.install(|| {
                jobs.par_iter()
                    .map(|&(i, kind)| match &reports[i] {
                        Ok(_) => self.check_one(&cells[i], kind, &schematics[i].0, &schematics[i].1, &runs),
                        Err(_) => Err(anyhow!("not checked")),
                    })
                    .collect()
            });
            for ((i, _), result) in jobs.iter().zip(checks) {
                let Ok(report) = &mut reports[*i] else { continue };
                match result {
                    Ok(checked) => report.checked.push(checked),
                    Err(err) => reports[*i] = Err(err.context(format!("check of {}", cells[*i]))),
                }
            }
            for (cell, report) in cells.iter().zip(reports.iter_mut()) {
                if !report.as_ref().is_ok_and(CellReport::passed) {
                    self.remove(cell);
                } else if let Err(err) = self.stamp(cell) {
                    self.remove(cell);
                    *report = Err(err.context(format!("stamp of {cell}")));
                }
            }
        }

        // Keep the run folders only where something failed
        if reports.iter().all(|r| r.as_ref().is_ok_and(|r| !check || r.passed())) {
            let _ = std::fs::remove_dir_all(&runs);
        }
        Ok(reports)
    }

    fn cache_key(&self, cell: &str, kind: Kind, version: &str) -> Result<String> {
        let mut hash = Sha256::new();
        hash.update(format!("helva extraction 1\nkind {}\nmagic {version}\n", kind.tag()).as_bytes());
        let files = [("script", &self.setup.script), ("layout", &self.setup.layout_of(cell)), ("tech", &self.setup.tech), ("magicrc", &self.setup.magicrc)];
        for (role, path) in files {
            let bytes = std::fs::read(path).with_context(|| format!("{} can't be read", path.display()))?;
            hash.update(format!("{role} {}\n", bytes.len()).as_bytes());
            hash.update(&bytes);
        }
        Ok(fingerprint::hex(&hash.finalize()))
    }

    fn extract_one(&self, cell: &str, kind: Kind, version: &str, runs: &Path) -> Result<Extraction> {
        let label = format!("{cell} {}", kind.tag());
        let key = self.cache_key(cell, kind, version)?;
        let cached = self.engine.build.join("cache").join(&key[..2]).join(format!("{key}.spice"));
        if cached.exists() {
            let text = std::fs::read_to_string(&cached)?;
            let (first, raw) = text.split_once('\n').unwrap_or((&text, ""));
            let seconds = first
                .strip_prefix(CACHE_TAG)
                .and_then(|rest| rest.trim().strip_suffix(" s"))
                .and_then(|s| s.parse::<f64>().ok())
                .ok_or_else(|| anyhow!("cache entry {} is garbled; delete it and the next run extracts the cell again", cached.display()))?;
            eprintln!("cached magic {label}");
            return Ok(Extraction { raw: raw.to_string(), seconds, cached: true, entry: cached });
        }

        // Copy the layout into a run folder of its own, so Magic reads exactly the hashed file
        let folder = runs.join(format!("magic-{cell}-{}", kind.tag()));
        std::fs::create_dir_all(&folder).with_context(|| format!("can't create {}", folder.display()))?;
        let full = self.setup.full_name(cell);
        std::fs::copy(self.setup.layout_of(cell), folder.join(format!("{full}.mag")))?;
        let log_path = folder.join("magic.log");
        let log = std::fs::File::create(&log_path)?;

        eprintln!("start  magic {label}");
        let started = Instant::now();
        let status = Command::new(&self.tools.magic)
            .args(["-dnull", "-noconsole", "-rcfile"])
            .arg(&self.setup.magicrc)
            .arg(&self.setup.script)
            .env("HELVA_CELL", &full)
            .env("HELVA_KIND", kind.tag())
            .current_dir(&folder)
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log)
            .status()
            .with_context(|| format!("can't start {}", self.tools.magic))?;
        let seconds = started.elapsed().as_secs_f64();

        // Judge the run by its own marker and netlist, because Magic exits 0 after most errors
        let text = std::fs::read_to_string(&log_path).unwrap_or_default();
        let fail = |why: String| anyhow!("Magic failed on {label}: {why}\n  log: {}", log_path.display());
        if let Some(line) = text.lines().find(|l| l.starts_with("helva-extract-error:") || l.contains("contained format error")) {
            return Err(fail(line.to_string()));
        }
        if !status.success() {
            return Err(fail(format!("exit status {status}")));
        }
        if !text.lines().any(|l| l.trim() == "helva-extract-done") {
            return Err(fail("the script did not finish".into()));
        }
        let raw = std::fs::read_to_string(folder.join(format!("{full}.spice"))).map_err(|_| fail("no netlist was written".into()))?;
        eprintln!("done   magic {label} in {seconds:.1} s");

        // Store as the deck cache does
        std::fs::create_dir_all(cached.parent().unwrap())?;
        let unique = format!("{}-{cell}-{}", runs.file_name().unwrap().to_string_lossy(), kind.tag());
        write_whole(&cached, &format!("{CACHE_TAG} {seconds:.6} s\n{raw}"), &unique)?;
        Ok(Extraction { raw, seconds, cached: false, entry: cached })
    }

    fn write_one(&self, cell: &str, kind: Kind, extraction: &Extraction, schematic: &Subckt, version: &str) -> Result<Written> {
        let full = self.setup.full_name(cell);
        let raw = netlist::read_subckt(&extraction.raw, &full).with_context(|| {
            format!("Magic's netlist in cache entry {}; deleting that entry makes the next run extract the cell again", extraction.entry.display())
        })?;
        if raw.count().devices == 0 {
            bail!("Magic's netlist of {cell} holds no device");
        }
        let header = [
            format!("{full}, {}, extracted by Magic {version} from {}.mag", kind.describe(), full),
            "Generated by helva extract (src/extract.rs, tcl/extract.tcl); sizes in microns for scale=1.0u".to_string(),
        ];
        let text = netlist::write(&raw, &schematic.ports, &header)?;

        // Read back what was written, as every later reader will
        let written = netlist::read_subckt(&text, &full).context("the written netlist")?;
        let output = &self.kit.cell(cell)?.output;
        let output_farads = netlist::net_capacitance(&written, output)?;
        let path = self.netlist_path(cell, kind);
        write_whole(&path, &text, &std::process::id().to_string())?;
        Ok(Written { kind, path, counts: written.count(), output_farads, seconds: extraction.seconds, cached: extraction.cached })
    }

    fn check_one(&self, cell: &str, kind: Kind, schematic_text: &str, schematic: &Subckt, runs: &Path) -> Result<Checked> {
        let full = self.setup.full_name(cell);
        let path = self.netlist_path(cell, kind);
        let text = std::fs::read_to_string(&path).with_context(|| format!("{} can't be read", path.display()))?;
        let written = netlist::read_subckt(&text, &full).with_context(|| format!("{} can't be read", path.display()))?;

        // Check devices, parameters and resistors here, each failure one mismatch
        let mut own = Vec::new();
        if let Err(err) = netlist::validate(&written) {
            own.push(format!("{err:#}"));
        }
        own.extend(netlist::unmatched_devices(&written, schematic)?);
        let shorted = match netlist::short(&written) {
            Ok(shorted) => Some(shorted),
            Err(err) => {
                own.push(format!("{err:#}"));
                None
            }
        };

        // Compare what could be shorted with the schematic
        let mut report = String::new();
        let mut verdict = netgen::Verdict { mismatches: 0, first: None };
        if let Some(shorted) = shorted {
            let folder = runs.join(format!("netgen-{cell}-{}", kind.tag()));
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join("layout.spice"), shorted.to_spice())?;
            std::fs::write(folder.join("schematic.spice"), schematic_text)?;
            verdict = netgen::compare(&self.tools.netgen, &self.setup.netgen_setup, &folder, Path::new("layout.spice"), Path::new("schematic.spice"), &full)?;
            report = std::fs::read_to_string(folder.join("report.out"))?;
        } else {
            report.push_str("netgen was not run, because the netlist could not be shorted\n");
        }
        report.push_str("\nHELVA's own checks of devices, parameters and resistors:\n");
        if own.is_empty() {
            report.push_str("no failure\n");
        }
        for line in &own {
            report.push_str(&format!("{line}\n"));
        }
        let log = self.log_path(cell, kind);
        std::fs::write(&log, report)?;

        verdict.mismatches += own.len();
        verdict.first = own.into_iter().next().or(verdict.first);
        match &verdict.first {
            Some(first) => eprintln!("FAILED check {cell} {}: {} mismatches, first {first}", kind.tag(), verdict.mismatches),
            None => eprintln!("passed check {cell} {}", kind.tag()),
        }
        Ok(Checked { kind, verdict, log })
    }

    // Stamp the netlists of a cell that passed with their hashes, so a reader can tell a checked netlist
    fn stamp(&self, cell: &str) -> Result<()> {
        let mut text = String::from("# helva extract --check passed these netlists; SHA-256 of each as checked\n");
        for kind in KINDS {
            let bytes = std::fs::read(self.netlist_path(cell, kind))?;
            text.push_str(&format!("{cell}{} {}\n", kind.suffix(), fingerprint::hex(&Sha256::digest(&bytes))));
        }
        write_whole(&self.output_folder().join(format!("{cell}.checked")), &text, &std::process::id().to_string())
    }

    // Forget an earlier check of a cell before its netlists are written again
    fn clear_check(&self, cell: &str) {
        let _ = std::fs::remove_file(self.output_folder().join(format!("{cell}.checked")));
        for kind in KINDS {
            let _ = std::fs::remove_file(self.log_path(cell, kind));
        }
    }

    pub fn netlist_path(&self, cell: &str, kind: Kind) -> PathBuf {
        self.output_folder().join(format!("{cell}{}", kind.suffix()))
    }

    fn log_path(&self, cell: &str, kind: Kind) -> PathBuf {
        self.output_folder().join(format!("{cell}{}", kind.suffix().replace(".spice", ".lvs.log")))
    }

    fn remove(&self, cell: &str) {
        for kind in KINDS {
            let path = self.netlist_path(cell, kind);
            if path.exists() && std::fs::remove_file(&path).is_ok() {
                eprintln!("removed {}", path.display());
            }
        }
    }
}

/// Hold the extraction folder against a `helva extract` run while netlists are read from it, since an
/// extraction removes each cell's stamp before it writes the cell again. Dropping the file releases it.
pub fn hold_shared(folder: &Path) -> Result<std::fs::File> {
    if !folder.is_dir() {
        bail!("there is no extraction folder {}; run helva extract --check", folder.display());
    }
    hold(folder, true)
}

// Lock the folder's .lock file, shared for readers and exclusive for a writer, and say so when waiting
fn hold(folder: &Path, shared: bool) -> Result<std::fs::File> {
    let lock_path = folder.join(".lock");
    let lock = std::fs::File::options().create(true).truncate(false).write(true).open(&lock_path).with_context(|| format!("can't open {}", lock_path.display()))?;
    let attempt = if shared { lock.try_lock_shared() } else { lock.try_lock() };
    match attempt {
        Ok(()) => {}
        Err(std::fs::TryLockError::WouldBlock) => {
            eprintln!("waiting for another helva process to finish with {}", folder.display());
            if shared { lock.lock_shared() } else { lock.lock() }.with_context(|| format!("can't lock {}", lock_path.display()))?;
        }
        Err(std::fs::TryLockError::Error(err)) => return Err(err).with_context(|| format!("can't lock {}", lock_path.display())),
    }
    Ok(lock)
}

/// A netlist under `folder` that `helva extract --check` passed and that has not changed since. Every
/// stage that simulates an extracted cell reads it through here.
pub fn checked_netlist(folder: &Path, cell: &str, kind: Kind) -> Result<PathBuf> {
    let name = format!("{cell}{}", kind.suffix());
    let path = folder.join(&name);
    let stamp = folder.join(format!("{cell}.checked"));
    let text = std::fs::read_to_string(&stamp).map_err(|_| anyhow!("{} has not passed the extraction check (no {}); run helva extract --check", path.display(), stamp.display()))?;
    let hash = text
        .lines()
        .find_map(|line| line.strip_prefix(&format!("{name} ")))
        .ok_or_else(|| anyhow!("{} names no {name}; run helva extract --check", stamp.display()))?;
    let bytes = std::fs::read(&path).with_context(|| format!("{} is missing", path.display()))?;
    if fingerprint::hex(&Sha256::digest(&bytes)) != hash.trim() {
        bail!("{} has changed since it passed the extraction check; run helva extract --check", path.display());
    }
    Ok(path)
}

/// Write the summary through a name of this process's own, so a second helva process never sees half
/// a file.
pub fn write_summary(folder: &Path, reports: &[CellReport]) -> Result<PathBuf> {
    let path = folder.join("summary.csv");
    write_whole(&path, &summary_csv(reports), &std::process::id().to_string())?;
    Ok(path)
}

/// A CSV of every cell's figures, one row per cell and kind.
pub fn summary_csv(reports: &[CellReport]) -> String {
    let mut text = String::from("cell,kind,devices,schematic_devices,capacitors,resistors,output_cap_ff,mismatches,magic_s,cached\n");
    for report in reports {
        for written in &report.written {
            let mismatches = report.checked.iter().find(|c| c.kind == written.kind).map(|c| c.verdict.mismatches.to_string()).unwrap_or_default();
            text.push_str(&format!(
                "{},{},{},{},{},{},{:.4},{},{:.2},{}\n",
                report.cell,
                written.kind.tag(),
                written.counts.devices,
                report.schematic_devices,
                written.counts.capacitors,
                written.counts.resistors,
                written.output_farads * 1e15,
                mismatches,
                written.seconds,
                written.cached
            ));
        }
    }
    text
}
