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

use anyhow::{Context, Result};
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
