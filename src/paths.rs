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

use crate::kit::{self, Kit};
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

/// The first pending row of a cell that every one of its groups is listed under at a corner, which
/// leaves the cell out of that corner's library; None where a group of it is not listed.
pub fn left_out_whole(kit: &Kit, cell: &str, corner: &str, listed: &[String]) -> Result<Option<String>> {
    let mut first = None;
    for group in crate::nldm::groups(kit.cell(cell)?) {
        let keys = ["helva-nldm", "helva-unseen"].map(|kind| format!("{kind}:{cell}/{}/{corner}", group.label()));
        match keys.into_iter().find(|key| listed.contains(key)) {
            Some(key) => {
                first.get_or_insert(key);
            }
            None => return Ok(None),
        }
    }
    Ok(first)
}

/// Largest relative difference between the output slew that OpenSTA reports and the stage's own
/// transition table at OpenSTA's input slew and load, which its rounding to 1e-6 ns allows.
pub const SLEW_SLACK: f64 = 1e-3;

/// Largest difference between the load that OpenSTA drives and the wire, pins and port load of the
/// net (F).
pub const LOAD_SLACK: f64 = 0.1e-15;

/// Check one stage as OpenSTA times it with HELVA's library: its load must be the net's wire, load
/// pins and port load (`load`), and its output slew the stage's own transition table at its input
/// slew and load, not another group's.
pub fn check_stage(stage: &sta::StaStage, group: &crate::nldm::tables::GroupTables, load: f64) -> Result<()> {
    if (stage.load - load).abs() > LOAD_SLACK {
        bail!("OpenSTA drives {:.4} fF where the net holds {:.4} fF of wire and pins", stage.load * 1e15, load * 1e15);
    }
    let table = &group.tables[if stage.rising { 2 } else { 3 }];
    let expected = table.interpolate(stage.input_slew * 1e9, stage.load * 1e12).with_context(|| format!("{} at the slew and load that OpenSTA gives", group.label()))? * 1e-9;
    if (stage.slew / expected - 1.0).abs() > SLEW_SLACK {
        bail!("OpenSTA gives an output slew of {:.2} ps where {} {} gives {:.2} ps at {:.2} ps and {:.3} fF", stage.slew * 1e12, group.label(), if stage.rising { "rise_transition" } else { "fall_transition" }, expected * 1e12, stage.input_slew * 1e12, stage.load * 1e15);
    }
    Ok(())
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
            match left_out_whole(kit, &cell, corner_name, &listed_groups)? {
                Some(row) => {
                    eprintln!("{} held back at {corner_name} by {row}, which leaves {cell} out of the library", case.name);
                    held_back.push((case.name.clone(), row));
                    continue;
                }
                None => bail!("case {} uses {cell}, which {} lacks and no pending row leaves out", case.name, helva_lib.display()),
            }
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
            let mut rows = Vec::new();
            for (k, stage) in stages.iter().enumerate() {
                let (ours, theirs, simulated) = (&helva[edge].stages[k], &kit_run[edge].stages[k], &spice[edge][k]);
                let cell = kit.cell(&stage.cell)?;
                let group = generate::group_of(&tables[&stage.cell], &stage.pin, cell.arcs[stage.arc].sense)?;
                let at = || format!("case {} {} input at {corner_name}, stage {}", case.name, kit::edge_name(input_rising), stage.instance);
                check_stage(ours, group, generate::net_load(kit, case, &stage.output, ours.rising, &tables)?).with_context(at)?;
                states.extend(state::check(&case.name, &stage.instance, cell, stage.arc, group, ours.rising, ours.input_slew * 1e9, ours.load * 1e12)?);
                let effort_delay = match &predicted[k] {
                    effort::Predicted::Delay { delay, .. } => Ok(*delay),
                    effort::Predicted::HeldBack(row) => Err(row.clone()),
                };
                rows.push(gate::StageRow {
                    instance: stage.instance.clone(),
                    cell: stage.cell.clone(),
                    arc: stage.label.clone(),
                    side: generate::side_name(&cell.arcs[stage.arc]),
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::nldm::grid::Table;
    use crate::nldm::tables::GroupTables;

    fn kit() -> Kit {
        Kit::load(Path::new(env!("CARGO_MANIFEST_DIR")), "sky130hd").unwrap()
    }

    // A group whose four tables differ at every corner, rise_transition four times fall_transition
    fn group() -> GroupTables {
        let table = |scale: f64| Table::new(vec![0.01, 0.1], vec![0.001, 0.01], vec![vec![0.02 * scale, 0.05 * scale], vec![0.03 * scale, 0.08 * scale]]).unwrap();
        GroupTables { pin: "A".into(), sense: crate::kit::Sense::Positive, tables: [table(1.0), table(1.1), table(4.0), table(1.0)], worst: 0.5, lattice: vec![], sides: vec!["B=1".into()], side_tables: vec![], first_slews: vec![0.01, 0.1], first_loads: vec![0.001, 0.01] }
    }

    fn stage(rising: bool, slew: f64, load: f64) -> sta::StaStage {
        sta::StaStage { instance: "p1".into(), rising, delay: 50e-12, slew, load, input_slew: 70e-12 }
    }

    #[test]
    fn opensta_slew_and_load_against_the_stage_tables() {
        // Off the grid in both axes and in the last interval: 70 ps and 4 fF
        let (u, v) = (2.0 / 3.0, 1.0 / 3.0);
        let rise = 4.0 * ((1.0 - u) * (1.0 - v) * 0.02 + (1.0 - u) * v * 0.05 + u * (1.0 - v) * 0.03 + u * v * 0.08) * 1e-9;
        let fall = rise / 4.0;
        check_stage(&stage(true, rise, 4e-15), &group(), 4e-15).unwrap();
        check_stage(&stage(false, fall, 4e-15), &group(), 4e-15).unwrap();

        // Just past the slack, the other edge's table, and a load off by more than 0.1 fF
        for (checked, load, what) in [(stage(true, rise * 1.0011, 4e-15), 4e-15, "output slew"), (stage(true, rise * 0.9989, 4e-15), 4e-15, "output slew"), (stage(false, rise, 4e-15), 4e-15, "output slew"), (stage(true, rise, 4e-15), 4.11e-15, "drives")] {
            let err = check_stage(&checked, &group(), load).unwrap_err().to_string();
            println!("{err}");
            assert!(err.contains(what), "{err}");
        }
        assert!(check_stage(&stage(true, rise * 1.0009, 4e-15), &group(), 4.09e-15).is_ok());
    }

    #[test]
    fn a_cell_is_left_out_whole_only_when_every_group_is_listed() {
        let kit = kit();
        let nand = ["A", "B", "C"].map(|pin| format!("helva-nldm:nand3_1/{pin}/negative_unate/ss"));
        assert_eq!(left_out_whole(&kit, "nand3_1", "ss", &nand).unwrap(), Some(nand[0].clone()));
        let mixed = vec![nand[0].clone(), "helva-unseen:nand3_1/B/negative_unate/ss".into(), nand[2].clone()];
        assert_eq!(left_out_whole(&kit, "nand3_1", "ss", &mixed).unwrap(), Some(nand[0].clone()));
        assert_eq!(left_out_whole(&kit, "nand3_1", "ss", &nand[..2]).unwrap(), None);
        assert_eq!(left_out_whole(&kit, "nand3_1", "ff", &nand).unwrap(), None);
        assert!(left_out_whole(&kit, "nocell", "ss", &nand).is_err());
        println!("a cell counts as left out only with all three groups of nand3_1 listed at its corner");
    }

    #[test]
    fn the_path_bound_is_the_specifications_ten_percent_at_each_corner() {
        let kit = kit();
        assert_eq!(kit.paths.error_pct, 10.0);
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/helva.toml")).unwrap();
        let config: toml::Value = toml::from_str(&text).unwrap();
        for corner in ["tt", "ss", "ff"] {
            let name = format!("paths_{corner}");
            let row = config["spec"].as_array().unwrap().iter().find(|r| r["name"].as_str() == Some(name.as_str())).unwrap_or_else(|| panic!("no row {name}"));
            assert_eq!(row["figure"].as_str(), Some("paths.worst"));
            assert_eq!(row["max"].as_integer(), Some(1), "{name}");
            assert!(row.get("min").is_none() && row.get("stretch").is_none());
            assert_eq!(row["corners"].as_array().unwrap().iter().map(|c| c.as_str().unwrap()).collect::<Vec<_>>(), [corner]);
            println!("{name}: paths.worst at most 1 at {corner}, with the bound at {}%", kit.paths.error_pct);
        }
    }
}
