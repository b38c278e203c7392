// Path correlation: cases of 8 to 12 stages timed by ngspice, by OpenSTA with HELVA's and the kit's
// Liberty, and by the effort model

pub mod case;
pub mod effort;
pub mod gate;
pub mod generate;

use anyhow::{Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::kit::Kit;
use crate::nldm::grid::Bound;
use crate::nldm::tables::{self, CellTables};
use case::Case;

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
