// `helva lib`: each cell's Liberty file at a corner from its tables, and the corner's joined library

use anyhow::{Context, Result, bail};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use super::write::{self, CellView, Header};
use crate::engine::write_whole;
use crate::kit::{Cell, Corner, Kit, pdk_root};
use crate::lef;
use crate::nldm::tables::{self, CellTables};
use crate::verilog::Verilog;

/// What the kit gives every corner's files.
pub struct Sources {
    pub verilog: Verilog,
    pub lef_text: String,
    pub lef_name: String,
    pub thresholds: super::Thresholds,
    pub max_transition: f64,
}

impl Sources {
    /// Read the kit's Verilog, LEF and tt header once.
    pub fn load(kit: &Kit) -> Result<Sources> {
        let root = pdk_root()?;
        let lef_path = root.join(&kit.library.lef);
        let lef_text = std::fs::read_to_string(&lef_path).with_context(|| format!("kit LEF {} can't be read", lef_path.display()))?;
        let header = root.join(&kit.liberty.header);
        Ok(Sources {
            verilog: Verilog::load(kit)?,
            lef_text,
            lef_name: lef_path.display().to_string(),
            thresholds: super::read_thresholds(&header)?,
            max_transition: super::read_library_number(&header, "default_max_transition")?,
        })
    }
}

/// One cell ready to write: its view's parts and its tables.
struct Prepared {
    cell: Cell,
    full_name: String,
    area: f64,
    inputs: Vec<String>,
    function: String,
    tables: CellTables,
    written: Vec<usize>,
}

/// What one corner's writing gave.
#[derive(Debug)]
pub struct CornerOutput {
    pub corner: String,
    pub cells: Vec<PathBuf>,
    pub joined: PathBuf,
    /// Pending keys of the groups left out
    pub left_out: Vec<String>,
}

/// The name of a corner's library, such as `helva_sky130_fd_sc_hd__tt_025C_1v80`.
pub fn library_name(kit: &Kit, corner: &Corner) -> String {
    format!("helva_{}__{}", kit.library.name, write::condition_name(corner))
}

// Read, check and choose the groups of one cell. Nothing is written here.
fn prepare(kit: &Kit, sources: &Sources, cell: &Cell, corner: &Corner, tables_folder: &Path, listed: &[String]) -> Result<Prepared> {
    let full_name = format!("{}__{}", kit.library.name, cell.name);
    let path = tables_folder.join(format!("{}.csv", cell.name));
    if !path.is_file() {
        bail!("{} has no tables at {}: {} is missing (run helva nldm first)", cell.name, corner.name, path.display());
    }
    let tables = tables::read(&path)?;
    let module = sources.verilog.module(&cell.name)?;
    module.check_arcs(cell)?;
    let function = module.function(&cell.output).with_context(|| format!("function of {} output {}", cell.name, cell.output))?;
    let area = lef::size(&sources.lef_text, &sources.lef_name, &full_name)?.area();

    // The CSV holds exactly the cell's groups, each measured in side states of its sense
    let expected: BTreeSet<String> = crate::nldm::groups(cell).iter().map(|g| g.label()).collect();
    let found: BTreeSet<String> = tables.groups.iter().map(|g| g.label()).collect();
    if expected != found {
        bail!("{} holds the groups {found:?}, where {} has {expected:?}", path.display(), cell.name);
    }
    for group in &tables.groups {
        write::check_sense(group, |levels| module.level(levels, &cell.output)).with_context(|| format!("{} at {}", path.display(), corner.name))?;
    }
    let (written, _) = write::written_groups(&cell.name, &corner.name, &tables, listed)?;
    let written = written.iter().map(|w| tables.groups.iter().position(|g| std::ptr::eq(g, *w)).unwrap()).collect();
    Ok(Prepared { cell: cell.clone(), full_name, area, inputs: module.inputs.clone(), function, tables, written })
}

/// Write every cell's file of one corner under `out/CORNER/cells/` and join them into
/// `out/CORNER/helva_CORNER.lib`. Every cell is read and checked first, and nothing is written when
/// one fails. The corner's folder is emptied before writing, so no stale file stays. A cell all of
/// whose groups are left out is left out whole.
pub fn write_corner(kit: &Kit, sources: &Sources, corner: &Corner, cells: &[&Cell], tables_folder: &Path, out: &Path, listed: &[String]) -> Result<CornerOutput> {
    let mut prepared = Vec::new();
    for cell in cells {
        prepared.push(prepare(kit, sources, cell, corner, tables_folder, listed).with_context(|| format!("Liberty of {} at {}", cell.name, corner.name))?);
    }
    let mut left_out = Vec::new();
    for item in &prepared {
        let (_, keys) = write::written_groups(&item.cell.name, &corner.name, &item.tables, listed)?;
        left_out.extend(keys);
    }
    prepared.retain(|item| !item.written.is_empty());
    if prepared.is_empty() {
        bail!("no cell has a timing group to write at {}", corner.name);
    }

    let mut sizes = Vec::new();
    for item in &prepared {
        for &g in &item.written {
            let table = &item.tables.groups[g].tables[0];
            sizes.push((table.slews.len(), table.loads.len()));
        }
    }
    sizes.sort();
    sizes.dedup();
    let header = Header {
        name: library_name(kit, corner),
        corner: corner.clone(),
        thresholds: sources.thresholds,
        max_transition: sources.max_transition,
        pg_pins: kit.liberty.pg_pins.clone(),
        sizes,
        source: format!("the tables in {}", tables_folder.display()),
    };
    let header_text = write::header(&header);
    let mut files = Vec::new();
    for item in &prepared {
        let view = CellView {
            name: item.full_name.clone(),
            area: item.area,
            inputs: item.inputs.clone(),
            output: item.cell.output.clone(),
            function: item.function.clone(),
            groups: item.written.iter().map(|&g| &item.tables.groups[g]).collect(),
            capacitance: &item.tables.capacitance,
        };
        let group = write::cell_group(&header, &view)?;
        files.push((item.cell.name.clone(), write::library(&header_text, &[group])));
    }
    let joined = write::join(&files.iter().map(|(name, text)| (format!("{name}.lib"), text.clone())).collect::<Vec<_>>())?;

    // Write the corner afresh
    let folder = out.join(&corner.name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("can't empty {}", folder.display()))?;
    }
    let cell_folder = folder.join("cells");
    std::fs::create_dir_all(&cell_folder).with_context(|| format!("can't create {}", cell_folder.display()))?;
    let tag = std::process::id().to_string();
    let mut written = Vec::new();
    for (name, text) in &files {
        let path = cell_folder.join(format!("{name}.lib"));
        write_whole(&path, text, &tag)?;
        written.push(path);
    }
    let joined_path = folder.join(format!("helva_{}.lib", corner.name));
    write_whole(&joined_path, &joined, &tag)?;
    Ok(CornerOutput { corner: corner.name.clone(), cells: written, joined: joined_path, left_out })
}

/// The `helva-nldm:` keys of a pending list.
pub fn listed_groups(pending: &str) -> Result<Vec<String>> {
    Ok(crate::nldm::listed_misses(pending)?.into_iter().map(|row| row.key).collect())
}
