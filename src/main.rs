// helva command line

use anyhow::{Context, Result, bail};
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;

use helva::acm;
use helva::effort::{self, Plan, tau};
use helva::engine::{Deck, Engine, Models};
use helva::extract::{self, Extractor};
use helva::kit::{Kit, pdk_root, read_thresholds};
use helva::liberty;
use helva::nldm;
use helva::paths;
use helva::threshold::figures::Outcome;
use helva::threshold::probe;

#[derive(Parser)]
#[command(name = "helva", version, about = "Characterise sky130_fd_sc_hd cells and devices with ngspice")]
struct Cli {
    /// Folder for run folders, the cache and results
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,
    /// Parallel ngspice runs (default: the number of cores)
    #[arg(long, global = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    command: Command,
}

/// The cells of a table run, the corners where each runs, and the pending list of its misses.
#[derive(Args)]
struct Cells {
    /// Corner to take; every corner of the kit when none is given
    #[arg(long)]
    corner: Vec<String>,
    /// Cell to take at every corner chosen; every cell of the kit when no cell is given
    #[arg(long)]
    cell: Vec<String>,
    /// Cell to take at the signed corners alone ([liberty] corners of the kit) among those chosen
    #[arg(long)]
    signed_cell: Vec<String>,
    /// Pending list whose helva-nldm and helva-unseen rows name the misses, which are left out
    #[arg(long, default_value = "signoff/pending")]
    pending: PathBuf,
    /// Kit description under kit/
    #[arg(long, default_value = "sky130hd")]
    kit: String,
}

impl Cells {
    // The helva-nldm and helva-unseen rows of the pending list
    fn listed(&self) -> Result<Vec<nldm::Listed>> {
        let text = std::fs::read_to_string(&self.pending).with_context(|| format!("pending list {} can't be read", self.pending.display()))?;
        nldm::listed_misses(&text)
    }
}

#[derive(Subcommand)]
enum Command {
    /// Extract Vth, n and IS of the kit's devices by the gm/ID methods
    Probe {
        /// Corner to run; every corner of the kit when none is given
        #[arg(long)]
        corner: Vec<String>,
        /// Include this sign-off header instead of the kit's model library (one corner, from --corner or SIGNOFF_CORNER)
        #[arg(long)]
        header: Option<PathBuf>,
        /// Kit description under kit/
        #[arg(long, default_value = "sky130hd")]
        kit: String,
    },
    /// Solve the ACM model of the first reference paper, apply the probe's criteria to it and compare with the paper
    Acm {
        /// Settings under kit/
        #[arg(long, default_value = "acm")]
        settings: String,
    },
    /// Extract cells from the kit's layout with Magic, and check the written netlists with netgen
    Extract {
        /// Cell to extract; every cell of the kit when none is given
        #[arg(long)]
        cell: Vec<String>,
        /// Compare each written netlist, resistors shorted and capacitors dropped, with the kit's schematic
        #[arg(long)]
        check: bool,
        /// Kit description under kit/
        #[arg(long, default_value = "sky130hd")]
        kit: String,
    },
    /// Fit logical effort, parasitic delay and tau to fanout sweeps of every arc, and play the fit back
    /// at the fanouts that it left out
    Effort {
        /// Corner to run; every corner of the kit when none is given
        #[arg(long)]
        corner: Vec<String>,
        /// Cell to run; every cell of the kit when none is given (inv_2 always runs, for tau)
        #[arg(long)]
        cell: Vec<String>,
        /// Include this sign-off header's text instead of the kit's model library, and print one cell's
        /// bench figures (one corner, from --corner or SIGNOFF_CORNER)
        #[arg(long)]
        header: Option<PathBuf>,
        /// Sign-off netlist that includes the cell's checked extraction (with --header)
        #[arg(long, requires = "header")]
        netlist: Option<PathBuf>,
        /// Pending list whose helva-effort rows the bench's worst figure leaves out (with --header)
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Kit description under kit/
        #[arg(long, default_value = "sky130hd")]
        kit: String,
    },
    /// Explain the change of tau between corners from the probe's Vth, n and IS, and from the devices'
    /// on-current, against the tau that inv_2's effort sweep measures
    Tau {
        /// Kit description under kit/
        #[arg(long, default_value = "sky130hd")]
        kit: String,
    },
    /// Measure the NLDM delay and slew tables and the pin capacitances of cells, refining each grid
    /// where interpolation misses between its points
    Nldm {
        #[command(flatten)]
        cells: Cells,
    },
    /// Judge each corner's tables in build/nldm against ngspice at the unseen-point lattice, and print
    /// the worst error over its bound. A sign-off bench with no --corner judges SIGNOFF_CORNER.
    Unseen {
        #[command(flatten)]
        cells: Cells,
    },
    /// Write each cell's Liberty file from its tables in build/nldm, and join each corner's files into
    /// one library
    Lib {
        /// Corner to write; the kit's [liberty] corners, those that sign-off is given, when none is given
        #[arg(long)]
        corner: Vec<String>,
        /// Cell to write; every cell of the kit when none is given
        #[arg(long)]
        cell: Vec<String>,
        /// Write the kit's corners that sign-off is given no library at, for the corner study
        #[arg(long, conflicts_with = "corner", requires = "out")]
        left_out: bool,
        /// Folder that gets CORNER/cells/CELL.lib and CORNER/helva_CORNER.lib (default: BUILD/lib)
        #[arg(long)]
        out: Option<PathBuf>,
        /// Pending list whose helva-nldm rows name the groups left out
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Kit description under kit/
        #[arg(long, default_value = "sky130hd")]
        kit: String,
    },
    /// Map a design onto the joined library of every signed corner with Yosys, and prove the netlist
    /// equal to the design
    Map {
        /// Library to map onto instead of the signed corners'
        #[arg(long, conflicts_with = "left_out")]
        lib: Vec<PathBuf>,
        /// Map onto the libraries of the corners that sign-off is given none at, as helva lib --left-out
        /// writes them
        #[arg(long, requires = "out")]
        left_out: bool,
        /// Folder that holds CORNER/helva_CORNER.lib (default: BUILD/lib)
        #[arg(long)]
        out: Option<PathBuf>,
        /// Design to map, whose top module is named as the file
        #[arg(long, default_value = "tests/cases/map/alu4.v")]
        design: PathBuf,
        /// Kit description under kit/
        #[arg(long, default_value = "sky130hd")]
        kit: String,
    },
    /// Time the path cases under tests/cases/paths with ngspice, with OpenSTA on HELVA's and the kit's
    /// Liberty, and with the effort model, and judge HELVA's library against ngspice. A sign-off bench
    /// with no --corner judges SIGNOFF_CORNER.
    Paths {
        /// Case to time; every case of the kit's [paths] settings when none is given
        #[arg(long)]
        case: Vec<String>,
        /// Corner to time; every corner of the kit when none is given and SIGNOFF_CORNER is unset
        #[arg(long)]
        corner: Vec<String>,
        /// Write every case of the kit's [paths] settings under tests/cases/paths from its seed, choosing
        /// side states from the tt tables in BUILD/nldm, and time nothing
        #[arg(long, conflicts_with_all = ["case", "corner"])]
        generate: bool,
        /// Pending list whose rows name the arcs and effort edges left out
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Kit description under kit/
        #[arg(long, default_value = "sky130hd")]
        kit: String,
    },
    /// Compare the corner rows of the pending list with the kit medians of a corner study's sign-off report
    Study {
        /// report.json of `signoff run signoff/corner_study.toml`
        #[arg(long, default_value = "build/signoff/helva-study/report.json")]
        report: PathBuf,
        /// Pending list whose helva:liberty:CORNER/present rows quote the medians
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Run plain decks through the engine and print their measures
    Run {
        /// Decks to run; each must have a .control section
        decks: Vec<PathBuf>,
        /// Measures that every deck must print, separated by commas
        #[arg(long, value_delimiter = ',', required = true)]
        measure: Vec<String>,
    },
}

fn main() {
    let cli = Cli::parse();
    let status = match run(cli) {
        Ok(code) => code,
        Err(err) => {
            eprintln!("helva: {err:#}");
            2
        }
    };
    std::process::exit(status);
}

fn run(cli: Cli) -> Result<i32> {
    let engine = Engine::new(&cli.build, cli.jobs);
    match cli.command {
        Command::Probe { corner, header, kit } => probe_command(&engine, &kit, corner, header),
        Command::Acm { settings } => acm_command(&engine, &settings),
        Command::Extract { cell, check, kit } => extract_command(&engine, &kit, cell, check),
        Command::Effort { corner, cell, header, netlist, pending, kit } => match header {
            Some(header) => effort_bench(&engine, &kit, corner, cell, &header, netlist, &pending),
            None => effort_command(&engine, &kit, corner, cell),
        },
        Command::Tau { kit } => tau_command(&engine, &kit),
        Command::Nldm { cells } => nldm_command(&engine, &cells),
        Command::Unseen { mut cells } => {
            if let (true, Ok(corner)) = (cells.corner.is_empty(), std::env::var("SIGNOFF_CORNER")) {
                cells.corner.push(corner);
            }
            unseen_command(&engine, &cells)
        }
        Command::Lib { corner, cell, left_out, out, pending, kit } => lib_command(&engine, &kit, corner, cell, left_out, out, &pending),
        Command::Map { lib, left_out, out, design, kit } => map_command(&engine, &kit, lib, left_out, out, &design),
        Command::Paths { case, corner, generate, pending, kit } => match generate {
            true => generate_command(&engine, &kit),
            false => paths_command(&engine, &kit, case, corner, &pending),
        },
        Command::Study { report, pending } => study_command(&report, &pending),
        Command::Run { decks, measure } => run_command(&engine, &decks, &measure),
    }
}

fn lib_command(engine: &Engine, kit_name: &str, corners: Vec<String>, cells: Vec<String>, left_out: bool, out: Option<PathBuf>, pending: &std::path::Path) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;
    let signed = corners.is_empty() && out.is_none();
    let corners = if left_out {
        kit.corners.iter().map(|c| c.name.clone()).filter(|name| !kit.liberty.corners.contains(name)).collect()
    } else if corners.is_empty() {
        kit.liberty.corners.clone()
    } else {
        corners
    };
    if corners.is_empty() {
        bail!("there is no corner to write");
    }
    let corners = corners.iter().map(|name| kit.corner(name).cloned()).collect::<Result<Vec<_>>>()?;
    let cells = if cells.is_empty() { kit.cells.iter().collect() } else { cells.iter().map(|name| kit.cell(name)).collect::<Result<Vec<_>>>()? };
    let listed_text = std::fs::read_to_string(pending).with_context(|| format!("pending list {} can't be read", pending.display()))?;
    let listed = liberty::flow::listed_groups(&listed_text)?;
    let sources = liberty::flow::Sources::load(&kit)?;
    let out = out.unwrap_or_else(|| engine.build.join("lib"));

    // The library flow writes only the signed corners, so it removes any other corner's library
    if signed {
        for corner in &kit.corners {
            let folder = out.join(&corner.name);
            if !kit.liberty.corners.contains(&corner.name) && folder.exists() {
                std::fs::remove_dir_all(&folder).with_context(|| format!("can't remove {}", folder.display()))?;
                eprintln!("removed {}, because sign-off is given no library at {}", folder.display(), corner.name);
            }
        }
    }
    // Remove a corner's folder that failed, so that no stale library stands in for it
    let discard = |corner: &str, errors: &[String], why: &str| -> Result<()> {
        for err in errors {
            eprintln!("helva: {err}");
        }
        let folder = out.join(corner);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("can't remove {}", folder.display()))?;
            eprintln!("removed {}, {why}", folder.display());
        }
        Ok(())
    };

    let mut failed = 0;
    for corner in &corners {
        let tables = engine.build.join("nldm").join(&corner.name);
        let output = match liberty::flow::write_corner(&kit, &sources, corner, &cells, &tables, &out, &listed) {
            Ok(output) => output,
            Err(err) => {
                failed += 1;
                discard(&corner.name, &[format!("{err:#}")], "so that no stale library stands in for it")?;
                continue;
            }
        };
        for path in output.cells.iter().chain([&output.joined]) {
            eprintln!("wrote {}", path.display());
        }
        let unread: Vec<String> = output.cells.iter().chain([&output.joined]).filter_map(|path| liberty::sta::read_quietly(path).err()).map(|err| format!("{err:#}")).collect();
        if !unread.is_empty() {
            failed += 1;
            discard(&corner.name, &unread, "because OpenSTA did not read it cleanly")?;
            continue;
        }
        eprintln!("OpenSTA read the {} files of {} with no message", output.cells.len() + 1, corner.name);
        let prefix = format!("{}__", kit.library.name);
        let written: Vec<String> = output.cells.iter().filter_map(|path| Some(path.file_stem()?.to_str()?.to_string())).collect();
        match liberty::read::check_tables(&output.joined, &tables, &corner.name, &prefix, nldm::bound(&kit.nldm), &listed, &written) {
            Ok(count) => eprintln!("{} holds the {count} tables of {} as they stand", output.joined.display(), tables.display()),
            Err(err) => {
                failed += 1;
                discard(&corner.name, &[format!("{err:#}")], "because it does not read back as its tables")?;
                continue;
            }
        }
        for key in &output.left_out {
            eprintln!("left out {key}, which signoff/pending lists");
        }
    }
    Ok(if failed == 0 { 0 } else { 1 })
}

fn map_command(engine: &Engine, kit_name: &str, libraries: Vec<PathBuf>, left_out: bool, out: Option<PathBuf>, design: &std::path::Path) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;

    // Name each library by its corner, the signed ones or those left out, or by its file for one given
    let out = out.unwrap_or_else(|| engine.build.join("lib"));
    let corners: Vec<String> = kit.corners.iter().map(|c| c.name.clone()).filter(|name| kit.liberty.corners.contains(name) != left_out).collect();
    let libraries: Vec<(String, PathBuf)> = if libraries.is_empty() {
        corners.iter().map(|corner| (corner.clone(), out.join(corner).join(format!("helva_{corner}.lib")))).collect()
    } else {
        libraries.into_iter().map(|path| (liberty::map::label(&path), path)).collect()
    };
    if libraries.is_empty() {
        bail!("there is no library to map onto");
    }
    for (index, (label, path)) in libraries.iter().enumerate() {
        if libraries[..index].iter().any(|(other, _)| other == label) {
            bail!("two libraries would print their figures as {label}, {} among them", path.display());
        }
    }

    let mapper = liberty::map::Mapper::new(&root, &kit)?;
    let prefix = format!("{}__", kit.library.name);
    let mut failed = 0;
    for (label, path) in &libraries {
        match mapper.map(path, design) {
            Ok(mapping) => {
                for (name, value) in mapping.figures(label, &prefix) {
                    println!("{name} = {value}");
                }
                eprintln!("mapped {} onto {} in {:.1} s: {} cells, {} signals proven equal under the library's functions and under the kit's models", design.display(), path.display(), mapping.seconds, mapping.total, mapping.proven);
            }
            Err(err) => {
                eprintln!("helva: {err:#}");
                failed += 1;
            }
        }
    }
    println!("failures = {failed}");
    Ok(if failed == 0 { 0 } else { 1 })
}

// Write every path case from its seed
fn generate_command(engine: &Engine, kit_name: &str) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;
    let cells = kit.cells.iter().map(|c| c.name.clone()).collect();
    let tables = paths::load_tables(&engine.build.join("nldm"), "tt", &cells, nldm::bound(&kit.nldm))?;
    let cases = paths::generate_all(&kit, &tables)?;
    let folder = root.join(paths::CASES);
    for case in &cases {
        for path in case.write(&kit, &folder)? {
            eprintln!("wrote {}", path.display());
        }
        let stages = case.stages(&kit)?;
        let labels: Vec<String> = stages.iter().map(|s| format!("{} {}", s.cell, s.label)).collect();
        println!("{}: {} stages, {} side loads: {}", case.name, stages.len(), case.side_loads().count(), labels.join(", "));
    }
    Ok(0)
}

// Time the cases at each corner; a sign-off bench with no --corner judges SIGNOFF_CORNER and prints its figure
fn paths_command(engine: &Engine, kit_name: &str, names: Vec<String>, corners: Vec<String>, pending: &std::path::Path) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;
    kit.paths.check(&kit.cells)?;
    let names = if names.is_empty() { kit.paths.cases.iter().map(|c| c.name.clone()).collect() } else { names };
    let mut cases = Vec::new();
    for name in &names {
        kit.paths.case(name)?;
        cases.push(paths::case::Case::read(&kit, &root.join(paths::CASES), name)?);
    }
    let signoff_corner = std::env::var("SIGNOFF_CORNER").ok().filter(|c| !c.is_empty());
    let bench = corners.is_empty() && signoff_corner.is_some();
    let corners = match (corners.is_empty(), signoff_corner) {
        (false, _) => corners,
        (true, Some(corner)) => vec![corner],
        (true, None) => kit.corners.iter().map(|c| c.name.clone()).collect(),
    };
    let pending_text = std::fs::read_to_string(pending).with_context(|| format!("pending list {} can't be read", pending.display()))?;

    let mut failed = 0;
    for corner in &corners {
        eprintln!("paths at {corner}: {}", names.join(", "));
        let run = match paths::time_corner(&root, &kit, engine, corner, &cases, &pending_text) {
            Ok(run) => run,
            Err(err) => {
                eprintln!("helva: paths at {corner} can't be timed: {err:#}");
                failed += 1;
                continue;
            }
        };
        let path = engine.build.join("paths").join(format!("{corner}.csv"));
        helva::engine::write_whole(&path, &paths::gate::csv(&run.verdict), &std::process::id().to_string())?;
        eprintln!("wrote {}", path.display());
        for check in &run.states {
            eprintln!("side state of {} {} ({} {}) {}: own {:.2} ps against the written {:.2} ps, {:.3} of the 1% limit", check.case, check.instance, check.cell, check.label, if check.rising { "rise" } else { "fall" }, check.own * 1e3, check.written * 1e3, check.ratio());
        }
        for line in &run.state_faults {
            eprintln!("helva: {line}");
            failed += 1;
        }
        // A sign-off bench leaves the verdict to its row; a run of its own fails on a miss
        let summary = paths::gate::summary(&run.verdict);
        if bench {
            print!("{}", paths::gate::figures(&run.verdict));
            eprint!("{summary}");
        } else {
            print!("{summary}");
            if !run.verdict.passes() {
                eprintln!("helva: a path at {corner} misses the {}% bound", kit.paths.error_pct);
                failed += 1;
            }
        }
    }
    Ok(if failed == 0 { 0 } else { 1 })
}

fn study_command(report: &std::path::Path, pending: &std::path::Path) -> Result<i32> {
    let pending_text = std::fs::read_to_string(pending).with_context(|| format!("pending list {} can't be read", pending.display()))?;
    let report_text = std::fs::read_to_string(report).with_context(|| format!("corner study report {} can't be read (run make corner-study)", report.display()))?;
    let lines = liberty::flow::compare_study(&pending_text, &report_text, &report.display().to_string())?;
    for (corner, median) in liberty::flow::left_out_rows(&pending_text)? {
        eprintln!("helva:liberty:{corner}/present quotes a kit median of {median}%");
    }
    if lines.is_empty() {
        eprintln!("every corner row quotes the study's median within {}%", liberty::flow::MEDIAN_SLACK * 100.0);
        return Ok(0);
    }
    for line in &lines {
        eprintln!("helva: {line}");
    }
    Ok(1)
}

fn acm_command(engine: &Engine, name: &str) -> Result<i32> {
    let root = std::env::current_dir()?;
    let settings = acm::Settings::load(&root, name)?;
    let result = acm::run::run(&root, &settings, engine)?;
    for (name, value) in acm::run::figure_lines(&result)? {
        println!("{name} = {value:.6e}");
    }
    for path in acm::run::write(&engine.build, &result, settings.sweep())? {
        eprintln!("wrote {}", path.display());
    }
    Ok(0)
}

fn extract_command(engine: &Engine, kit_name: &str, mut cells: Vec<String>, check: bool) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;
    if cells.is_empty() {
        cells = kit.cells.iter().map(|c| c.name.clone()).collect();
    }
    let extractor = Extractor::new(engine, &root, &kit)?;
    let results = extractor.run(&cells, check)?;

    // Figures of every cell that reached its netlists; the others say why not. A failed check is a
    // measured figure, so only a cell that could not be extracted or checked sets the exit status.
    let mut failed = 0;
    let mut reports = Vec::new();
    for (cell, result) in cells.iter().zip(results) {
        match result {
            Ok(report) => {
                for (name, value) in report.figure_lines() {
                    println!("{name} = {}", if value.fract() == 0.0 { format!("{value}") } else { format!("{value:.5}") });
                }
                if check && !report.passed() {
                    let first = report.checked.iter().find_map(|c| c.verdict.first.as_deref()).unwrap_or("none given");
                    eprintln!("helva: {cell} fails the extraction check ({} mismatches), so its netlists are removed; first difference: {first}", report.mismatches());
                }
                reports.push(report);
            }
            Err(err) => {
                eprintln!("helva: {err:#}");
                failed += 1;
            }
        }
    }
    let summary = extract::write_summary(&extractor.output_folder(), &reports)?;
    eprintln!("wrote {}", summary.display());
    Ok(if failed == 0 { 0 } else { 1 })
}

fn effort_command(engine: &Engine, kit_name: &str, corners: Vec<String>, cells: Vec<String>) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;
    let thresholds = read_thresholds(&pdk_root()?.join(&kit.effort.thresholds))?;
    let corners = if corners.is_empty() { kit.corners.clone() } else { corners.iter().map(|name| kit.corner(name).cloned()).collect::<Result<Vec<_>>>()? };
    let cells = if cells.is_empty() { kit.cells.iter().collect() } else { cells.iter().map(|name| kit.cell(name)).collect::<Result<Vec<_>>>()? };
    let folder = engine.build.join("effort");
    std::fs::create_dir_all(&folder)?;

    // Read the listed misses to compare with, which only the sign-off bench enforces
    let listed = std::fs::read_to_string("signoff/pending")
        .map_err(anyhow::Error::from)
        .and_then(|text| effort::listed_misses(&text))
        .and_then(|listed| effort::check_listed(&kit, &listed).map(|()| listed));
    let listed = listed.unwrap_or_else(|err| {
        eprintln!("helva: the misses are not compared with signoff/pending: {err:#}");
        Vec::new()
    });

    let mut failed = 0;
    for corner in &corners {
        let models = kit.corner_models(corner)?;
        let plan = Plan { kit: &kit, corner, thresholds: &thresholds, models: &models, folder: engine.build.join("extracted"), cells: cells.clone() };
        let result = effort::run(&root, &plan, engine)?;
        for path in effort::write(&folder, &result, &kit, engine)? {
            eprintln!("wrote {}", path.display());
        }
        print!("{}", effort::summary(&result));
        for line in effort::compare_listed(&result, &listed) {
            eprintln!("helva: {line}");
        }
        for run in result.failures() {
            eprintln!("helva: effort run of {} {} at {} failed: {:#}", run.cell, run.label, corner.name, run.error.as_ref().unwrap());
            failed += 1;
        }
    }
    Ok(if failed == 0 { 0 } else { 1 })
}

// One cell at one corner under sign-off: the bench's figures as `name = value` lines
fn effort_bench(engine: &Engine, kit_name: &str, corners: Vec<String>, cells: Vec<String>, header: &std::path::Path, netlist: Option<PathBuf>, pending: &std::path::Path) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;
    let corner_name = header_corner(&corners)?;
    let corner = kit.corner(&corner_name)?;
    let [cell_name] = cells.as_slice() else { bail!("--header serves exactly one --cell") };
    let cell = kit.cell(cell_name)?;
    probe::check_header(header, corner)?;
    let thresholds = read_thresholds(&pdk_root()?.join(&kit.effort.thresholds))?;
    let listed_text = std::fs::read_to_string(pending).with_context(|| format!("pending list {} can't be read", pending.display()))?;
    let listed = effort::listed_misses(&listed_text)?;
    effort::check_listed(&kit, &listed)?;

    let folder = match netlist {
        Some(file) => effort::signoff_folder(&file, cell_name, &kit)?,
        None => engine.build.join("extracted"),
    };
    let models = Models::inline(header)?;
    let plan = Plan { kit: &kit, corner, thresholds: &thresholds, models: &models, folder, cells: vec![cell] };
    let result = effort::run(&root, &plan, engine)?;
    eprint!("{}", effort::summary(&result));
    if result.failures().count() > 0 {
        for run in result.failures() {
            eprintln!("helva: effort run of {} {} at {corner_name} failed: {:#}", run.cell, run.label, run.error.as_ref().unwrap());
        }
        return Ok(1);
    }
    for (name, value) in effort::bench_figures(&result, cell_name, &listed)? {
        println!("{name} = {value:.6e}");
    }
    Ok(0)
}

// The one corner that a sign-off header serves: the one given, or sign-off's own
fn header_corner(corners: &[String]) -> Result<String> {
    match corners {
        [] => std::env::var("SIGNOFF_CORNER").context("--header needs --corner or SIGNOFF_CORNER"),
        [one] => Ok(one.clone()),
        _ => bail!("--header serves exactly one corner"),
    }
}

// Each chosen corner with the cells that run there
fn cell_plan<'a>(kit: &'a Kit, choice: &Cells) -> Result<Vec<(helva::kit::Corner, Vec<&'a helva::kit::Cell>)>> {
    let corners = if choice.corner.is_empty() { kit.corners.clone() } else { choice.corner.iter().map(|name| kit.corner(name).cloned()).collect::<Result<Vec<_>>>()? };
    let signed_cells = choice.signed_cell.iter().map(|name| kit.cell(name)).collect::<Result<Vec<_>>>()?;
    let cells: Vec<&helva::kit::Cell> = if choice.cell.is_empty() && signed_cells.is_empty() { kit.cells.iter().collect() } else { choice.cell.iter().map(|name| kit.cell(name)).collect::<Result<Vec<_>>>()? };
    nldm::corner_plan(&corners, &cells, &signed_cells, &kit.liberty.corners)
}

fn nldm_command(engine: &Engine, choice: &Cells) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, &choice.kit)?;
    let thresholds = read_thresholds(&pdk_root()?.join(&kit.effort.thresholds))?;
    let plan = cell_plan(&kit, choice)?;
    let listed = choice.listed()?;

    // Measure and refine
    let setup = nldm::Setup { kit: &kit, thresholds: &thresholds, folder: engine.build.join("extracted") };
    let results = nldm::run(&root, &setup, &plan, engine)?;
    for path in nldm::write(&engine.build, &results)? {
        eprintln!("wrote {}", path.display());
    }

    // Report the tables, their cost and their misses
    let mut failed = 0;
    for result in &results {
        if let Some(err) = &result.error {
            eprintln!("helva: tables of {} at {} failed: {err:#}", result.cell.name, result.corner.name);
            failed += 1;
        }
    }
    let loads = nldm::time_loads(&root, &results, &setup, engine);
    eprintln!();
    eprint!("{}", nldm::cost_summary(&results, &loads));
    eprintln!();
    eprint!("{}", nldm::summary(&results));
    for result in &results {
        for group in &result.groups {
            for row in [nldm::miss_row(result, group), nldm::lattice_miss_row(result, group)].into_iter().flatten() {
                eprintln!("{row}");
            }
        }
    }
    for line in nldm::compare_listed(&results, &listed) {
        eprintln!("helva: {line}");
        failed += 1;
    }
    Ok(if failed == 0 { 0 } else { 1 })
}

fn unseen_command(engine: &Engine, choice: &Cells) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, &choice.kit)?;
    let plan = cell_plan(&kit, choice)?;
    let listed = choice.listed()?;

    // One verdict per corner; the figures go to stdout for sign-off, the worst point to stderr
    let bound = nldm::bound(&kit.nldm);
    let mut failed = 0;
    for (corner, chosen) in &plan {
        let names: Vec<&str> = chosen.iter().map(|c| c.name.as_str()).collect();
        let folder = engine.build.join("nldm").join(&corner.name);
        match nldm::unseen::judge_corner(&corner.name, &names, &folder, bound, &listed) {
            Ok(verdict) => {
                if plan.len() == 1 {
                    print!("{}", nldm::unseen::figures(&verdict));
                }
                eprint!("{}", nldm::unseen::report(&verdict));
            }
            Err(err) => {
                eprintln!("helva: unseen points at {} can't be judged: {err:#}", corner.name);
                failed += 1;
            }
        }
    }
    Ok(if failed == 0 { 0 } else { 1 })
}

fn tau_command(engine: &Engine, kit_name: &str) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;
    let thresholds = read_thresholds(&pdk_root()?.join(&kit.effort.thresholds))?;
    let report = tau::run(&root, &kit, &thresholds, engine)?;
    for (name, value) in report.figures() {
        println!("{name} = {value:.6e}");
    }
    eprint!("{}", report.summary());
    eprintln!("wrote {}", tau::write(&engine.build, &report, &kit)?.display());
    Ok(0)
}

fn probe_command(engine: &Engine, kit_name: &str, mut corners: Vec<String>, header: Option<PathBuf>) -> Result<i32> {
    let root = std::env::current_dir()?;
    let kit = Kit::load(&root, kit_name)?;

    // Pick the corners
    if header.is_some() {
        corners = vec![header_corner(&corners)?];
    }
    let chosen = if corners.is_empty() {
        kit.corners.clone()
    } else {
        corners.iter().map(|name| kit.corner(name).cloned()).collect::<Result<Vec<_>>>()?
    };

    let results = probe::run(&root, &kit, engine, &chosen, header.as_deref(), &engine.build.join("probe"))?;
    let mut failed = 0;
    for (corner, result) in chosen.iter().zip(results) {
        let result = match result {
            Ok(result) => result,
            Err(err) => {
                eprintln!("helva: probe at {} failed: {err:#}", corner.name);
                failed += 1;
                continue;
            }
        };
        if header.is_none() {
            println!("# corner {}", corner.name);
        }
        for (dev, outcome) in &result.outcomes {
            match outcome {
                Outcome::Reported(figures) => {
                    for (name, value) in probe::figure_lines(dev, figures) {
                        println!("{name} = {value:.6e}");
                    }
                    for (method, reason) in &figures.missing {
                        eprintln!("{} {}: no {method} figures at {}, because {reason}", dev.device, dev.geometry, corner.name);
                    }
                }
                Outcome::NoPlateau(reason) => {
                    eprintln!("{} {}: no Vth figures at {}, because {reason}", dev.device, dev.geometry, corner.name);
                }
            }
        }
        eprintln!("wrote {}", engine.build.join("probe").join(format!("{}.csv", corner.name)).display());
        if header.is_none() {
            eprint!("{}", probe::summary(&result));
        }
    }
    Ok(if failed == 0 { 0 } else { 1 })
}

fn run_command(engine: &Engine, paths: &[PathBuf], measures: &[String]) -> Result<i32> {
    if paths.is_empty() {
        bail!("no deck is given");
    }
    let mut decks = Vec::new();
    for path in paths {
        let text = std::fs::read_to_string(path).with_context(|| format!("deck {} can't be read", path.display()))?;
        let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("deck");
        decks.push(Deck::new(stem, &text, measures.to_vec())?);
    }
    let mut failed = 0;
    for (path, result) in paths.iter().zip(engine.run(&decks)) {
        match result {
            Ok(values) => {
                for name in measures {
                    println!("{} {} = {:e}", path.display(), name, values[&name.to_ascii_lowercase()]);
                }
            }
            Err(err) => {
                eprintln!("helva: {err:#}");
                failed += 1;
            }
        }
    }
    Ok(if failed == 0 { 0 } else { 1 })
}
