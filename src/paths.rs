// Path correlation: cases of 8 to 12 stages timed by ngspice, by OpenSTA with HELVA's and the kit's
// Liberty, and by the effort model

pub mod case;
pub mod deck;
pub mod effort;
pub mod gate;
pub mod generate;
pub mod spef;
pub mod sta;
pub mod state;

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::kit::Kit;
use crate::nldm::grid::Bound;
use crate::nldm::tables::{self, CellTables};
use case::{Case, Stage};

/// Folder of the committed cases, below the project root.
pub const CASES: &str = "tests/cases/paths";

/// The tables of some cells at one corner, from `folder/CORNER/CELL.csv`.
pub fn load_tables(folder: &Path, corner: &str, cells: &BTreeSet<String>, bound: Bound) -> Result<BTreeMap<String, CellTables>> {
    let mut result = BTreeMap::new();
    for cell in cells {
        let path = folder.join(corner).join(format!("{cell}.csv"));
        let read = tables::read(&path, bound).with_context(|| format!("tables of {cell} at {corner}"))?;
        result.insert(cell.clone(), read);
    }
    Ok(result)
}

/// Draw every case of the kit's [paths] settings, in their order, each taking the timing groups that
/// the cases before it left uncovered first. `tables` are the tt tables of every cell of a case that
/// holds a group of several side states, whose states are chosen from them.
pub fn generate_all(kit: &Kit, tables: &BTreeMap<String, CellTables>) -> Result<Vec<Case>> {
    kit.paths.check(&kit.cells)?;
    let mut covered = BTreeSet::new();
    kit.paths.cases.iter().map(|spec| generate::generate(kit, &kit.paths, spec, tables, &mut covered)).collect()
}

/// HELVA's library of a corner: the signed one, or at a corner left out for its kit median the one
/// that `make lib` writes from the same tables for this stage.
pub fn helva_library(build: &Path, kit: &Kit, corner: &str) -> PathBuf {
    let folder = if kit.liberty.corners.iter().any(|c| c == corner) { build.join("lib") } else { build.join("paths").join("lib") };
    folder.join(corner).join(format!("helva_{corner}.lib"))
}

/// Check that a library holds exactly the tables of `build/nldm/CORNER` for the cells that it holds,
/// and give those cells.
pub fn check_library(kit: &Kit, library: &Path, tables_folder: &Path, corner: &str, listed: &[String]) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(library).with_context(|| format!("HELVA's library {} of {corner} can't be read (run make lib)", library.display()))?;
    let prefix = format!("{}__", kit.library.name);
    let parsed = crate::liberty::read::parse(&text).with_context(|| format!("library {}", library.display()))?;
    let cells: Vec<String> = parsed.groups("cell").filter_map(|cell| cell.args.first()).map(|name| name.trim_start_matches(&prefix).to_string()).collect();
    crate::liberty::read::check_tables(library, tables_folder, corner, &prefix, crate::nldm::bound(&kit.nldm), listed, &cells).with_context(|| format!("{} does not hold the tables of {} as they stand; run make lib", library.display(), tables_folder.display()))?;
    Ok(cells)
}

/// The pending row that leaves out an arc that a case's path takes at a corner, if any: a group listed
/// as a miss between grid points or at the lattice.
pub fn held_back_by(kit: &Kit, stages: &[Stage], corner: &str, listed: &[String]) -> Result<Option<String>> {
    for stage in stages {
        let cell = kit.cell(&stage.cell)?;
        let label = format!("{}/{}", stage.pin, cell.arcs[stage.arc].sense.liberty());
        for kind in ["helva-nldm", "helva-unseen"] {
            let key = format!("{kind}:{}/{label}/{corner}", stage.cell);
            if listed.contains(&key) {
                return Ok(Some(key));
            }
        }
    }
    Ok(None)
}

/// One corner's run: the verdict, each stage edge's side-state check, and the differences between
/// those checks and the listed state misses.
pub struct CornerRun {
    pub verdict: gate::CornerVerdict,
    pub states: Vec<state::StateCheck>,
    pub state_faults: Vec<String>,
}

/// Time every case at one corner four ways. A case whose path takes an arc that the pending list
/// leaves out at this corner is held back with that row. Every library must hold the tables of
/// `build/nldm/CORNER` as they stand, every ngspice run and OpenSTA report must be complete, and
/// OpenSTA must switch every stage the way ngspice does.
pub fn time_corner(root: &Path, kit: &Kit, engine: &crate::engine::Engine, corner_name: &str, cases: &[Case], pending: &str) -> Result<CornerRun> {
    let corner = kit.corner(corner_name)?;
    let build = &engine.build;
    let tables_folder = build.join("nldm").join(corner_name);
    let listed_groups = crate::liberty::flow::listed_groups(pending)?;
    let listed_effort = crate::effort::listed_misses(pending)?;
    crate::effort::check_listed(kit, &listed_effort)?;
    let listed_states = state::listed_misses(pending)?;

    // Libraries: HELVA's, checked against the tables, and the kit's of the same corner
    let helva_lib = helva_library(build, kit, corner_name);
    let lib_cells = check_library(kit, &helva_lib, &tables_folder, corner_name, &listed_groups)?;
    let kit_lib = kit.nldm.liberty_of(corner_name)?;

    // Cases to time, and those held back by a listed arc
    let mut timed_cases = Vec::new();
    let mut held_back = Vec::new();
    for case in cases {
        let stages = case.stages(kit)?;
        if let Some(row) = held_back_by(kit, &stages, corner_name, &listed_groups)? {
            eprintln!("{} held back at {corner_name} by {row}", case.name);
            held_back.push((case.name.clone(), row));
            continue;
        }
        if let Some(cell) = case.cells().into_iter().find(|c| !lib_cells.contains(c)) {
            bail!("case {} uses {cell}, which {} lacks and no pending row leaves out", case.name, helva_lib.display());
        }
        timed_cases.push((case, stages));
    }
    let cells: BTreeSet<String> = timed_cases.iter().flat_map(|(case, _)| case.cells()).collect();
    let tables = load_tables(&build.join("nldm"), corner_name, &cells, crate::nldm::bound(&kit.nldm))?;
    let effort_table = effort::read_table(&build.join("effort").join(format!("{corner_name}.csv")), corner_name)?;

    // ngspice: one deck per case, both input edges, every deck in one batch
    let thresholds = crate::kit::read_thresholds(&crate::kit::pdk_root()?.join(&kit.effort.thresholds))?;
    let models = kit.corner_models(corner)?;
    let mut decks = Vec::new();
    for (case, stages) in &timed_cases {
        let expected = [generate::expect(kit, case, stages, &tables, true)?, generate::expect(kit, case, stages, &tables, false)?];
        let netlists = deck::netlists(&build.join("extracted"), kit, case)?;
        let plan = deck::Plan { kit, case, stages, corner, models: &models, thresholds: &thresholds, expected: [&expected[0], &expected[1]], netlists: &netlists };
        decks.push(plan.deck(root)?);
    }
    let runs = engine.run(&decks);

    // SPEF and OpenSTA with both libraries, then the four ways side by side
    let spef_folder = build.join("paths");
    std::fs::create_dir_all(&spef_folder).with_context(|| format!("can't create {}", spef_folder.display()))?;
    let sta = sta::Sta::new(root);
    let mut timed = Vec::new();
    let mut states = Vec::new();
    for ((case, stages), run) in timed_cases.iter().zip(runs) {
        let measures = run.with_context(|| format!("ngspice run of case {} at {corner_name}", case.name))?;
        let spice = deck::read(&measures, stages).with_context(|| format!("ngspice run of case {} at {corner_name}", case.name))?;
        let spef_path = spef_folder.join(format!("{}.spef", case.name));
        crate::engine::write_whole(&spef_path, &spef::spef(kit, case)?, &std::process::id().to_string())?;
        let helva = sta.run(&helva_lib, &root.join(CASES), case, stages, &spef_path).with_context(|| format!("OpenSTA with HELVA's library on case {} at {corner_name}", case.name))?.paths;
        let kit_run = sta.run(&kit_lib, &root.join(CASES), case, stages, &spef_path).with_context(|| format!("OpenSTA with the kit's library on case {} at {corner_name}", case.name))?.paths;
        for (edge, input_rising) in deck::EDGES.into_iter().enumerate() {
            let predicted = effort::predict(kit, case, stages, &tables, &effort_table, &listed_effort, corner_name, input_rising)?;
            let names: Vec<String> = stages.iter().map(|s| s.instance.clone()).collect();
            let edges: Vec<[bool; 3]> = (0..stages.len()).map(|k| [helva[edge].stages[k].rising, kit_run[edge].stages[k].rising, spice[edge][k].rising]).collect();
            gate::same_edges(&case.name, input_rising, &names, &edges).with_context(|| format!("at {corner_name}"))?;
            let mut rows = Vec::new();
            for (k, stage) in stages.iter().enumerate() {
                let (ours, theirs, simulated) = (&helva[edge].stages[k], &kit_run[edge].stages[k], &spice[edge][k]);
                let cell = kit.cell(&stage.cell)?;
                let group = generate::group_of(&tables[&stage.cell], &stage.pin, cell.arcs[stage.arc].sense)?;
                states.extend(state::check(&case.name, &stage.instance, cell, stage.arc, group, ours.rising, ours.input_slew * 1e9, ours.load * 1e12)?);
                let effort_delay = match &predicted[k] {
                    effort::Predicted::Delay { delay, .. } => Ok(*delay),
                    effort::Predicted::HeldBack(row) => Err(row.clone()),
                };
                rows.push(gate::StageRow {
                    instance: stage.instance.clone(),
                    cell: stage.cell.clone(),
                    arc: stage.label.clone(),
                    rising: simulated.rising,
                    load: ours.load,
                    ngspice_delay: simulated.delay,
                    ngspice_slew: simulated.slew,
                    helva_delay: ours.delay,
                    helva_slew: ours.slew,
                    kit_delay: theirs.delay,
                    kit_slew: theirs.slew,
                    effort: effort_delay,
                });
            }
            timed.push(gate::Timed {
                case: case.name.clone(),
                input_rising,
                ngspice: spice[edge].iter().map(|s| s.delay).sum(),
                helva: helva[edge].arrival,
                kit: kit_run[edge].arrival,
                effort: effort::arrival(&predicted),
                stages: rows,
            });
        }
    }
    let state_faults = state::compare(&states, &listed_states, corner_name);
    let verdict = gate::CornerVerdict::new(corner_name, kit.paths.error_pct, timed, held_back)?;
    Ok(CornerRun { verdict, states, state_faults })
}
