// Mapping a design onto a library with Yosys

use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::io::Read;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::{Duration, Instant};

use crate::kit::Kit;
use crate::kit::verilog::Verilog;

/// The Yosys binary.
pub const YOSYS: &str = "yosys";

/// Longest that one mapping may run before it is stopped and fails.
pub const TIME_LIMIT: Duration = Duration::from_secs(300);

// Lines that the script logs ahead of each section it prints
const MAPPED: &str = "helva-map: mapped";
const DONE: &str = "helva-map: done";

// The two proofs, in the script's order, each with the cell models that it flattens the netlist against
const PROOFS: [(&str, &str); 2] = [("liberty", "the library's functions"), ("kit", "the kit's Verilog models")];

// ABC warns about every library without a buffer cell, and synth's own ABC run about every
// combinational design; any other ABC warning fails
const ABC_EXPECTED: [&str; 2] = ["genlib library reader cannot detect the buffer gate", "The network is combinational"];

// Yosys's storage cells, by the start of their type name without `$` and `_`
const SEQUENTIAL: [&str; 9] = ["dff", "adff", "sdff", "aldff", "dlatch", "adlatch", "sr", "ff", "mem"];

static RUNS: AtomicUsize = AtomicUsize::new(0);

/// A design mapped onto one library and proven equal to it.
#[derive(Debug, Clone, PartialEq)]
pub struct Mapping {
    /// Every cell of the library, with the number of them in the netlist (0 where unused)
    pub cells: BTreeMap<String, usize>,
    pub total: usize,
    /// Signals proven equal in each proof ($equiv cells)
    pub proven: usize,
    /// Wall time of the Yosys run (s)
    pub seconds: f64,
}

impl Mapping {
    /// Sign-off's figures of one library: the cell count and each cell's, named as in the kit
    /// (`cells_tt`, `xnor2_1_tt`).
    pub fn figures(&self, label: &str, prefix: &str) -> Vec<(String, usize)> {
        let cells = self.cells.iter().map(|(name, &count)| (format!("{}_{label}", name.strip_prefix(prefix).unwrap_or(name)), count));
        std::iter::once((format!("cells_{label}"), self.total)).chain(cells).collect()
    }
}

/// The name that a library's figures carry: its file's name without `helva_`, in letters, digits and
/// underscores (`ss` for build/report/ss/helva_ss.lib).
pub fn label(library: &Path) -> String {
    let stem = library.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let stem = stem.strip_prefix("helva_").unwrap_or(&stem);
    stem.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

/// Runs `tcl/map.tcl` and judges its log.
pub struct Mapper {
    pub yosys: PathBuf,
    pub script: PathBuf,
    pub time_limit: Duration,
    prefix: String,
    verilog: Verilog,
}

impl Mapper {
    /// The mapper of a kit's library, which reads the kit's Verilog models once.
    pub fn new(root: &Path, kit: &Kit) -> Result<Mapper> {
        Ok(Mapper {
            yosys: PathBuf::from(YOSYS),
            script: root.join("tcl/map.tcl"),
            time_limit: TIME_LIMIT,
            prefix: format!("{}__", kit.library.name),
            verilog: Verilog::load(kit)?,
        })
    }

    /// Map one design onto one library, and prove the netlist equal to the design with each cell
    /// taken as the library's function and as the kit's model. The top module is named as the
    /// design's file.
    pub fn map(&self, library: &Path, design: &Path) -> Result<Mapping> {
        self.run(library, design).with_context(|| format!("mapping {} onto {}", design.display(), library.display()))
    }

    fn run(&self, library: &Path, design: &Path) -> Result<Mapping> {
        if !library.is_file() {
            bail!("library {} is missing", library.display());
        }
        if !design.is_file() {
            bail!("design {} is missing", design.display());
        }
        if !self.script.is_file() {
            bail!("Yosys script {} is missing", self.script.display());
        }
        let top = design.file_stem().and_then(|s| s.to_str()).with_context(|| format!("{} has no file name to take the top module from", design.display()))?;
        let text = std::fs::read_to_string(library).with_context(|| format!("can't read {}", library.display()))?;
        let cells = library_cells(&text);
        if cells.is_empty() {
            bail!("library {} defines no cell", library.display());
        }
        let models = self.cell_models(&cells)?;

        // Write the kit's models outside the project, where Yosys runs
        let folder = std::env::temp_dir().join(format!("helva-map-{}-{}", std::process::id(), RUNS.fetch_add(1, Ordering::Relaxed)));
        std::fs::create_dir_all(&folder).with_context(|| format!("can't create {}", folder.display()))?;
        let models_path = folder.join("cells.v");
        std::fs::write(&models_path, models).with_context(|| format!("can't write {}", models_path.display()))?;
        let absolute = |path: &Path| path.canonicalize().with_context(|| format!("can't resolve {}", path.display()));
        let mut command = Command::new(&self.yosys);
        command
            .arg("-c")
            .arg(absolute(&self.script)?)
            .env("HELVA_LIBERTY", absolute(library)?)
            .env("HELVA_DESIGN", absolute(design)?)
            .env("HELVA_TOP", top)
            .env("HELVA_MODELS", &models_path)
            .env("TMPDIR", "/tmp")
            .current_dir(&folder);
        let started = Instant::now();
        let outcome = run_limited(command, self.time_limit);
        let _ = std::fs::remove_dir_all(&folder);
        let (status, log) = outcome.with_context(|| format!("running {}", self.yosys.display()))?;
        let seconds = started.elapsed().as_secs_f64();

        // Judge the log first, because it names the fault better than the exit status does
        let mut mapping = read_log(&log, &cells).map_err(|err| if status.success() { err } else { anyhow!("{err:#} (Yosys ended with {status})") })?;
        if !status.success() {
            bail!("Yosys ended with {status}, though its log reads clean");
        }
        mapping.seconds = seconds;
        Ok(mapping)
    }

    // Each library cell as a truth table of the kit's Verilog model, named and pinned as in the library
    fn cell_models(&self, cells: &[String]) -> Result<String> {
        let mut text = String::from("// Cell models from the kit's Verilog, written by HELVA as truth tables\n");
        for name in cells {
            let short = name.strip_prefix(&self.prefix).with_context(|| format!("library cell {name} is not named as a cell of the kit ({}*)", self.prefix))?;
            let module = self.verilog.module(short)?;
            let [output] = module.outputs.as_slice() else { bail!("kit model {name} has {} outputs; the mapping check takes one", module.outputs.len()) };
            let inputs = &module.inputs;
            let count = inputs.len();

            // Most significant bit first, so bit m is the output for the inputs' levels read as m
            let truth: String = module.truth_table(output)?.iter().rev().map(|&one| if one { '1' } else { '0' }).collect();
            let pins = inputs.join(", ");
            text.push_str(&format!(
                "\nmodule {name} ({pins}, {output});\n    input {pins};\n    output {output};\n    wire [{}:0] truth = {}'b{truth};\n    assign {output} = truth[{{{pins}}}];\nendmodule\n",
                (1 << count) - 1,
                1 << count
            ));
        }
        Ok(text)
    }
}

/// The names of the cell groups of a Liberty text, in file order.
pub fn library_cells(text: &str) -> Vec<String> {
    let mut cells = Vec::new();
    for line in text.lines() {
        let line = line.trim_start();
        let Some(rest) = line.strip_prefix("cell") else { continue };
        let Some(rest) = rest.trim_start().strip_prefix('(') else { continue };
        let Some(name) = rest.split(')').next() else { continue };
        let name = name.trim().trim_matches('"').trim();
        if !name.is_empty() {
            cells.push(name.to_string());
        }
    }
    cells
}

// Run a command with its output captured, and stop its whole process group at the time limit
pub(crate) fn run_limited(mut command: Command, limit: Duration) -> Result<(ExitStatus, String)> {
    let mut child = command.stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped()).process_group(0).spawn().context("can't start")?;
    let mut stdout = child.stdout.take().expect("piped stdout");
    let mut stderr = child.stderr.take().expect("piped stderr");
    let out = std::thread::spawn(move || {
        let mut bytes = Vec::new();
        stdout.read_to_end(&mut bytes).map(|_| bytes)
    });
    let err = std::thread::spawn(move || {
        let mut bytes = Vec::new();
        stderr.read_to_end(&mut bytes).map(|_| bytes)
    });

    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().context("can't wait")? {
            break status;
        }
        if started.elapsed() > limit {
            // SAFETY: the child leads a process group of its own, which holds ABC as well
            unsafe { libc::kill(-(child.id() as libc::pid_t), libc::SIGKILL) };
            let _ = child.wait();
            bail!("did not finish within {} s and was stopped", limit.as_secs());
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    let out = out.join().expect("stdout reader").context("can't read the log")?;
    let err = err.join().expect("stderr reader").context("can't read the error stream")?;
    Ok((status, format!("{}{}", String::from_utf8_lossy(&out), String::from_utf8_lossy(&err))))
}

/// Read the log of `tcl/map.tcl`: the cell counts of the mapped netlist, each of which must be a cell
/// of `library`, and both proofs, in which every signal must be proven. A warning, an error, an
/// unproven signal and a missing or garbled section fail.
pub fn read_log(log: &str, library: &[String]) -> Result<Mapping> {
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    // Yosys puts a frontend's error after the file and line (`alu4.v:2: ERROR: syntax error`)
    let first_error = lines.iter().find(|line| line.starts_with("ERROR") || line.contains(": ERROR:")).copied();

    // ABC's own reasons, which Yosys's error line leaves out
    let mut abc: Vec<&str> = Vec::new();
    for line in lines.iter().filter_map(|line| line.strip_prefix("ABC:").map(str::trim)) {
        let reason = line.starts_with("Error") || line.starts_with("Please") || line.contains("Warning");
        if reason && !ABC_EXPECTED.iter().any(|known| line.contains(known)) && !abc.contains(&line) && abc.len() < 4 {
            abc.push(line);
        }
    }
    let reasons = if abc.is_empty() { String::new() } else { format!(" (ABC: {})", abc.join(" / ")) };
    let stopped = |what: &str| match first_error {
        Some(error) => anyhow!("Yosys stopped before {what}: {error}{reasons}"),
        None => anyhow!("the Yosys log does not reach {what}{reasons}"),
    };
    let section = |marker: &str| -> Option<&[&str]> {
        let start = lines.iter().position(|line| *line == marker)? + 1;
        let end = lines[start..].iter().position(|line| line.starts_with("helva-map:")).map_or(lines.len(), |n| start + n);
        Some(&lines[start..end])
    };

    // Cell counts of the mapped netlist
    let counts = section(MAPPED).ok_or_else(|| stopped("the cell counts of the mapped netlist"))?;
    let (total, used) = read_counts(counts)?;
    let sequential: Vec<String> = used.iter().filter(|(name, _)| is_sequential(name)).map(|(name, count)| format!("{count} {name}")).collect();
    if !sequential.is_empty() {
        bail!("the design holds sequential cells ({}), which the library can't map: the check maps combinational logic onto combinational cells alone", sequential.join(", "));
    }
    let internal: Vec<String> = used.iter().filter(|(name, _)| name.starts_with('$')).map(|(name, count)| format!("{count} {name}")).collect();
    if !internal.is_empty() {
        bail!("Yosys's own cells are left in the mapped netlist ({}), which are no cells of the library", internal.join(", "));
    }
    let foreign: Vec<String> = used.iter().filter(|(name, _)| !library.contains(name)).map(|(name, count)| format!("{count} {name}")).collect();
    if !foreign.is_empty() {
        bail!("the mapped netlist holds cells that the library does not define ({})", foreign.join(", "));
    }

    // Warnings of Yosys, and of ABC beyond the expected two
    let warnings: Vec<&str> = lines
        .iter()
        .filter(|line| {
            line.starts_with("Warning") || line.strip_prefix("ABC:").is_some_and(|abc| (abc.contains("Warning") || abc.to_lowercase().contains("error")) && !ABC_EXPECTED.iter().any(|known| abc.contains(known)))
        })
        .copied()
        .collect();
    let unique: Vec<&str> = warnings.iter().enumerate().filter(|(index, line)| !warnings[..*index].contains(line)).map(|(_, line)| *line).take(3).collect();
    let warned = format!("Yosys printed {} warnings: {}", warnings.len(), unique.join(" / "));

    // Both proofs, every signal proven; a failed proof names the warnings too, which often explain it
    let mut proven = 0;
    for (name, models) in PROOFS {
        let what = format!("the proof under {models}");
        let status = section(&format!("helva-map: proof {name}")).ok_or_else(|| stopped(&what));
        let counted = status.and_then(|status| read_status(status).with_context(|| what.clone()));
        let (found, here, unproven) = match counted {
            Ok(counted) => counted,
            Err(err) if warnings.is_empty() => return Err(err),
            Err(err) => bail!("{err:#}; {warned}"),
        };
        if !unproven.is_empty() {
            let listed = unproven.iter().take(6).cloned().collect::<Vec<_>>().join(", ");
            let more = if unproven.len() > 6 { ", ..." } else { "" };
            let why = if name == "kit" {
                "though it is proven under the library's functions, so a function in the library differs from the kit's model of its cell"
            } else {
                "so ABC or Yosys mapped it wrongly"
            };
            let also = if warnings.is_empty() { String::new() } else { format!("; {warned}") };
            bail!("the mapped netlist differs from the design under {models}, {why}: {} of {found} signals unproven ({listed}{more}){also}", found - here);
        }
        if name == "kit" && here != proven {
            bail!("the proof under {models} compared {here} signals, and the one under the library's functions {proven}");
        }
        proven = here;
    }
    if !warnings.is_empty() {
        bail!("{warned}");
    }
    if !lines.contains(&DONE) {
        return Err(stopped("the end of the script"));
    }
    if let Some(error) = first_error {
        bail!("Yosys reported an error: {error}");
    }

    let cells = library.iter().map(|name| (name.clone(), used.get(name).copied().unwrap_or(0))).collect();
    Ok(Mapping { cells, total, proven, seconds: 0.0 })
}

fn is_sequential(name: &str) -> bool {
    let bare = name.trim_start_matches(['$', '_']).to_lowercase();
    name.starts_with('$') && SEQUENTIAL.iter().any(|start| bare.starts_with(start))
}

// The first module's `stat` table: its cell count and the count of each cell type, which must add up
fn read_counts(lines: &[&str]) -> Result<(usize, BTreeMap<String, usize>)> {
    let start = lines.iter().position(|line| line.starts_with("===")).context("the cell counts of the mapped netlist have no module heading")?;
    let mut total = None;
    let mut used = BTreeMap::new();
    for line in &lines[start + 1..] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let count = words.first().and_then(|word| word.parse::<usize>().ok());
        match (total, count, words.last()) {
            (None, Some(count), Some(&"cells")) => total = Some(count),
            (None, _, _) => {}
            (Some(_), Some(count), Some(name)) if (2..=3).contains(&words.len()) => {
                if used.insert(name.to_string(), count).is_some() {
                    bail!("cell {name} is counted twice in the mapped netlist");
                }
            }
            (Some(_), _, _) => break,
        }
    }
    let total = total.context("the cell counts of the mapped netlist have no total")?;
    let sum: usize = used.values().sum();
    if total == 0 || sum != total {
        bail!("the mapped netlist counts {total} cells, and its cell types add up to {sum}");
    }
    Ok((total, used))
}

// equiv_status: the $equiv cells found, those proven, and the gold signal of each unproven one
fn read_status(lines: &[&str]) -> Result<(usize, usize, Vec<String>)> {
    if let Some(line) = lines.iter().find(|line| line.starts_with("No $equiv cells found")) {
        bail!("nothing was compared ({line})");
    }
    let found = lines.iter().find_map(|line| line.strip_prefix("Found ")?.strip_suffix(" $equiv cells in equiv:")?.parse::<usize>().ok());
    let counts = lines.iter().find_map(|line| {
        let rest = line.strip_prefix("Of those cells ")?.strip_suffix(" are unproven.")?;
        let (proven, unproven) = rest.split_once(" are proven and ")?;
        Some((proven.parse::<usize>().ok()?, unproven.parse::<usize>().ok()?))
    });
    let (Some(found), Some((proven, unproven))) = (found, counts) else { bail!("equiv_status printed no counts") };
    if found == 0 || proven + unproven != found {
        bail!("equiv_status counts {found} signals, {proven} proven and {unproven} unproven");
    }
    let mut names: Vec<String> = lines
        .iter()
        .filter_map(|line| line.strip_prefix("Unproven $equiv "))
        .filter_map(|rest| {
            let words: Vec<&str> = rest.split_whitespace().collect();
            let gold = words.get(1)?.trim_start_matches('\\').strip_suffix("_gold")?;
            Some(match words.get(2).filter(|bit| bit.starts_with('[')) {
                Some(bit) => format!("{gold}{bit}"),
                None => gold.to_string(),
            })
        })
        .collect();
    if unproven > 0 && names.is_empty() {
        names.push(format!("{unproven} unnamed"));
    }
    if unproven == 0 && !names.is_empty() {
        bail!("equiv_status counts no unproven signal but lists {}", names.join(", "));
    }
    Ok((found, proven, if unproven > 0 { names } else { Vec::new() }))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: [&str; 3] = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__xnor2_1"];

    fn library() -> Vec<String> {
        LIBRARY.iter().map(|name| name.to_string()).collect()
    }

    fn counts(cells: &str) -> String {
        format!("helva-map: mapped\n\n8. Printing statistics.\n\n=== alu4 ===\n\n        +----------Local Count, excluding submodules.\n        |        +-Local Area, excluding submodules.\n        | \n       42        - wires\n        7        - ports\n{cells}\n   Chip area for module '\\alu4': 289.027200\n")
    }

    const CELLS: &str = "       12   81.328 cells\n        6   22.522   sky130_fd_sc_hd__inv_2\n        2   10.010   sky130_fd_sc_hd__nand3_1\n        4   35.034   sky130_fd_sc_hd__xnor2_1";

    fn proof(name: &str, proven: usize, unproven: &[&str]) -> String {
        let mut text = format!("helva-map: proof {name}\n\n15. Executing EQUIV_STATUS pass.\nFound {} $equiv cells in equiv:\n  Of those cells {proven} are proven and {} are unproven.\n", proven + unproven.len(), unproven.len());
        for signal in unproven {
            let (name, bit) = signal.split_once(' ').map_or((*signal, String::new()), |(name, bit)| (name, format!(" {bit}")));
            text.push_str(&format!("  Unproven $equiv $auto$equiv_make.cc:258:find_same_wires$316: \\{name}_gold{bit} \\{name}_gate{bit}\n"));
        }
        if unproven.is_empty() {
            text.push_str("  Equivalence successfully proven!\n");
        }
        text
    }

    fn clean() -> String {
        format!(
            "1. Executing Verilog-2005 frontend: alu4.v\nABC: Warnings: genlib library reader cannot detect the buffer gate.\nABC: Some parts of the supergate-based technology mapper may not work correctly.\n{}{}{}helva-map: done\n\nEnd of script.\n",
            counts(CELLS),
            proof("liberty", 7, &[]),
            proof("kit", 7, &[])
        )
    }

    #[test]
    fn a_clean_log_gives_every_library_cell_its_count() {
        println!("reading a clean log");
        let mapping = read_log(&clean(), &library()).unwrap();
        assert_eq!(mapping.total, 12);
        assert_eq!(mapping.proven, 7);
        assert_eq!(mapping.cells.values().copied().collect::<Vec<_>>(), vec![6, 2, 4]);

        // A cell that the netlist does not use counts 0
        let wider: Vec<String> = library().into_iter().chain(["sky130_fd_sc_hd__nor2_4".to_string()]).collect();
        assert_eq!(read_log(&clean(), &wider).unwrap().cells["sky130_fd_sc_hd__nor2_4"], 0);

        // stat without -liberty prints no area column
        let plain = clean().replace(CELLS, "       12 cells\n        6   sky130_fd_sc_hd__inv_2\n        2   sky130_fd_sc_hd__nand3_1\n        4   sky130_fd_sc_hd__xnor2_1");
        assert_eq!(read_log(&plain, &library()).unwrap().total, 12);
    }

    #[test]
    fn a_warning_fails() {
        println!("reading logs with warnings");
        for warning in ["Warning: Replacing memory \\x with list of registers.", "ABC: Warning: Some other library problem.", "ABC: Error: the library has no inverter."] {
            let log = clean().replace("helva-map: done", &format!("{warning}\nhelva-map: done"));
            let err = format!("{:#}", read_log(&log, &library()).unwrap_err());
            assert!(err.contains("warnings") && err.contains(warning), "{err}");
        }
    }

    #[test]
    fn an_unproven_signal_fails() {
        println!("reading logs with unproven signals");
        let kit = clean().replace(&proof("kit", 7, &[]), &proof("kit", 5, &["result [3]", "equal"]));
        let err = format!("{:#}", read_log(&kit, &library()).unwrap_err());
        assert!(err.contains("kit's Verilog models") && err.contains("2 of 7") && err.contains("result[3], equal"), "{err}");

        let liberty = clean().replace(&proof("liberty", 7, &[]), &proof("liberty", 6, &["carry_out"]));
        let err = format!("{:#}", read_log(&liberty, &library()).unwrap_err());
        assert!(err.contains("library's functions") && err.contains("carry_out"), "{err}");

        // ABC's warning about a missing inverter comes with the failed proof that it explains
        let inverter = liberty.replace("helva-map: mapped", "ABC: Warnings: genlib library reader cannot detect the invertor gate.\nhelva-map: mapped");
        let err = format!("{:#}", read_log(&inverter, &library()).unwrap_err());
        assert!(err.contains("mapped it wrongly") && err.contains("invertor gate"), "{err}");

        // Counts that do not add up, and no signal compared at all
        let garbled = clean().replace("Of those cells 7 are proven and 0", "Of those cells 6 are proven and 0");
        assert!(read_log(&garbled, &library()).is_err());
        let empty = clean().replace(&proof("kit", 7, &[]), "helva-map: proof kit\nNo $equiv cells found in equiv.\n");
        assert!(format!("{:#}", read_log(&empty, &library()).unwrap_err()).contains("nothing was compared"));
    }

    #[test]
    fn a_missing_section_fails() {
        println!("reading logs with a section missing");
        let log = clean();
        for (section, named) in [(counts(CELLS), "cell counts"), (proof("liberty", 7, &[]), "library's functions"), (proof("kit", 7, &[]), "kit's Verilog models"), ("helva-map: done\n".to_string(), "end of the script")] {
            let err = format!("{:#}", read_log(&log.replace(&section, ""), &library()).unwrap_err());
            assert!(err.contains(named), "{err}");
        }

        // An error that stopped Yosys is quoted, with ABC's reasons
        let stopped = log.replace(&log[log.find("helva-map: mapped").unwrap()..], "ERROR: Parser error in line 612: syntax error\n");
        let err = format!("{:#}", read_log(&stopped, &library()).unwrap_err());
        assert!(err.contains("stopped before") && err.contains("line 612"), "{err}");
        let syntax = log.replace(&log[log.find("helva-map: mapped").unwrap()..], "Parsing Verilog input from `/tmp/x/alu4.v' to AST representation.\n/tmp/x/alu4.v:2: ERROR: syntax error, unexpected ';'\n");
        let err = format!("{:#}", read_log(&syntax, &library()).unwrap_err());
        assert!(err.contains("stopped before") && err.contains("alu4.v:2: ERROR: syntax error, unexpected ';'"), "{err}");
        let unmapped = log.replace(
            &log[log.find("helva-map: mapped").unwrap()..],
            "ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.\nABC: Error: Mapping has failed.\nERROR: ABC script did not complete successfully\n",
        );
        let err = format!("{:#}", read_log(&unmapped, &library()).unwrap_err());
        assert!(err.contains("did not complete") && err.contains("NAND2") && err.contains("Mapping has failed"), "{err}");

        // A counts section without its total, or whose types don't add up
        assert!(read_log(&log.replace("12   81.328 cells", "12   81.328 things"), &library()).is_err());
        assert!(read_log(&log.replace("12   81.328 cells", "13   81.328 cells"), &library()).is_err());
        assert!(read_log("", &library()).is_err());
    }

    #[test]
    fn a_cell_outside_the_library_fails() {
        println!("reading logs with cells outside the library");
        let foreign = clean().replace("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nand2_1");
        let err = format!("{:#}", read_log(&foreign, &library()).unwrap_err());
        assert!(err.contains("does not define") && err.contains("nand2_1"), "{err}");

        let internal = clean().replace("sky130_fd_sc_hd__nand3_1", "$_XOR_");
        let err = format!("{:#}", read_log(&internal, &library()).unwrap_err());
        assert!(err.contains("Yosys's own cells") && err.contains("$_XOR_"), "{err}");

        let flop = clean().replace("2   10.010   sky130_fd_sc_hd__nand3_1", "2        -   $_DFF_P_");
        let err = format!("{:#}", read_log(&flop, &library()).unwrap_err());
        assert!(err.contains("sequential") && err.contains("2 $_DFF_P_"), "{err}");
    }

    #[test]
    fn cell_names_come_from_the_cell_groups() {
        println!("reading cell names from a Liberty text");
        let text = "library (x) {\n  cell (\"sky130_fd_sc_hd__inv_2\") {\n    cell_footprint : \"inv\";\n    timing () { cell_rise (\"t\") { } }\n  }\n  cell(plain) {\n  }\n}\n";
        assert_eq!(library_cells(text), vec!["sky130_fd_sc_hd__inv_2", "plain"]);
    }
}
