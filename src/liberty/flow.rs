// `helva lib`: each cell's Liberty file at a corner from its tables, and the corner's joined library

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use super::write::{self, CellView, Header};
use crate::engine::write_whole;
use crate::kit::verilog::Verilog;
use crate::kit::{Cell, Corner, Kit, lef, pdk_root};
use crate::nldm::tables::{self, CellTables};

/// What the kit gives every corner's files.
pub struct Sources {
    pub verilog: Verilog,
    pub lef_text: String,
    pub lef_name: String,
    pub thresholds: crate::kit::Thresholds,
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
            thresholds: crate::kit::read_thresholds(&header)?,
            max_transition: crate::kit::read_library_number(&header, "default_max_transition")?,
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
    /// Pending keys of the groups left out
    left_out: Vec<String>,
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
    let tables = tables::read(&path, crate::nldm::bound(&kit.nldm))?;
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

    // The grids started from the kit's index values of this cell and corner, so a file of another
    // cell or corner is refused
    let liberty = kit.nldm.liberty_of(&corner.name)?;
    let index = crate::kit::read_index(&liberty, &full_name)?;
    for group in &tables.groups {
        let kit_group = index.iter().find(|g| g.related_pin == group.pin && g.sense == group.sense).with_context(|| format!("{} has no {} group of {full_name}", liberty.display(), group.label()))?;
        let same = |ours: &[f64], theirs: &[f64], scale: f64| ours.len() == theirs.len() && ours.iter().zip(theirs).all(|(a, b)| (a * scale / b - 1.0).abs() <= crate::kit::index::INDEX_TOLERANCE);
        if !same(&group.first_slews, &kit_group.slews, 1e-9) || !same(&group.first_loads, &kit_group.loads, 1e-12) {
            bail!("{}: the first grid of {} is not the kit's index of {} at {} ({}), so the file belongs to another cell or corner", path.display(), group.label(), cell.name, corner.name, liberty.display());
        }
    }
    let (written, left_out) = write::written_groups(&cell.name, &corner.name, &tables, listed)?;
    Ok(Prepared { cell: cell.clone(), full_name, area, inputs: module.inputs.clone(), function, tables, written, left_out })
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
    let left_out: Vec<String> = prepared.iter().flat_map(|item| item.left_out.iter().cloned()).collect();
    prepared.retain(|item| !item.written.is_empty());
    if prepared.is_empty() {
        bail!("no cell has a timing group to write at {}", corner.name);
    }

    let mut files = Vec::new();
    for item in &prepared {
        // Each file carries the templates of its own tables; the join takes every one once
        let mut sizes: Vec<(usize, usize)> = item.written.iter().map(|&g| &item.tables.groups[g].tables[0]).map(|t| (t.slews.len(), t.loads.len())).collect();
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
        files.push((item.cell.name.clone(), write::library(&write::header(&header), &[group])));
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

/// The corner rows of a pending list, `helva:liberty:CORNER/present`, each with the kit median that it
/// quotes as "kit median of N%". A row without that figure fails.
pub fn left_out_rows(pending: &str) -> Result<Vec<(String, f64)>> {
    let mut rows = Vec::new();
    for line in pending.lines() {
        let Some(key) = line.split_whitespace().next() else { continue };
        let Some(corner) = key.strip_prefix("helva:liberty:").and_then(|rest| rest.strip_suffix("/present")) else { continue };
        if corner.contains('/') {
            continue;
        }
        let median = line.split("kit median of ").nth(1).and_then(|rest| rest.split('%').next()).and_then(|n| n.trim().parse::<f64>().ok());
        match median {
            Some(median) if median.is_finite() => rows.push((corner.to_string(), median)),
            _ => bail!("pending row {key} must quote the corner's median as 'kit median of N%'"),
        }
    }
    Ok(rows)
}

/// Largest relative difference between a quoted median and the study's figure.
pub const MEDIAN_SLACK: f64 = 0.01;

/// Differences between the corner rows of a pending list and the medians of a corner study's
/// report.json: a row whose corner has no median there, a median off by more than 1%, and a median of
/// the study that no row quotes. A report without figures fails.
pub fn compare_study(pending: &str, report: &str, source: &str) -> Result<Vec<String>> {
    let rows = left_out_rows(pending)?;
    let value: serde_json::Value = serde_json::from_str(report).with_context(|| format!("{source} is not JSON"))?;
    let figures = value.get("figures").and_then(|f| f.as_object()).with_context(|| format!("{source} has no figures"))?;
    let mut medians = BTreeMap::new();
    for (name, figure) in figures {
        let Some(corner) = name.strip_prefix("kit_median_error_").and_then(|rest| rest.strip_suffix("_extracted_pct")) else { continue };
        let figure = figure.as_f64().with_context(|| format!("{source}: {name} is not a number"))?;
        medians.insert(corner.to_string(), figure);
    }
    if medians.is_empty() {
        bail!("{source} gives no kit median");
    }
    let mut lines = Vec::new();
    for (corner, quoted) in &rows {
        match medians.get(corner) {
            None => lines.push(format!("helva:liberty:{corner}/present quotes {quoted}%, but {source} has no median at {corner}")),
            Some(measured) if (quoted / measured - 1.0).abs() > MEDIAN_SLACK => {
                lines.push(format!("helva:liberty:{corner}/present quotes {quoted}%, but the study measured {measured:.3}%"))
            }
            _ => {}
        }
    }
    for (corner, measured) in &medians {
        if !rows.iter().any(|(c, _)| c == corner) {
            lines.push(format!("the study measured {measured:.3}% at {corner}, which no helva:liberty:{corner}/present row quotes"));
        }
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PENDING: &str = "# rows\nhelva:liberty:ss/present  tool: x; kit median of 11.71% (at most 10)\nhelva:liberty:sky130_fd_sc_hd__a21oi_2/tt/present  not built\nhelva:liberty:ff/present  tool: y; kit median of 13.79% (at most 10)\n";

    fn report(ss: f64, ff: f64) -> String {
        format!("{{\"figures\": {{\"kit_median_error_ss_extracted_pct\": {ss}, \"kit_median_error_ff_extracted_pct\": {ff}, \"other\": 1}}}}")
    }

    #[test]
    fn corner_rows_quote_their_median() {
        assert_eq!(left_out_rows(PENDING).unwrap(), vec![("ss".to_string(), 11.71), ("ff".to_string(), 13.79)]);
        assert!(left_out_rows("helva:liberty:ff/present  no figure here\n").is_err());
        assert!(left_out_rows("helva:liberty:ff/present  kit median of x%\n").is_err());
    }

    #[test]
    fn quoted_medians_hold_within_one_percent_of_the_study() {
        assert!(compare_study(PENDING, &report(11.713, 13.788), "r.json").unwrap().is_empty());
        // Just inside and just past 1%, at either corner
        assert!(compare_study(PENDING, &report(11.71 / 1.0099, 13.79), "r.json").unwrap().is_empty());
        assert_eq!(compare_study(PENDING, &report(11.71 / 1.0101, 13.79), "r.json").unwrap().len(), 1);
        assert_eq!(compare_study(PENDING, &report(11.71, 13.79 * 1.0102), "r.json").unwrap().len(), 1);
    }

    #[test]
    fn a_median_without_a_row_or_a_row_without_a_median_is_named() {
        let only_ss = "{\"figures\": {\"kit_median_error_ss_extracted_pct\": 11.71}}";
        let lines = compare_study(PENDING, only_ss, "r.json").unwrap();
        assert!(lines.len() == 1 && lines[0].contains("no median at ff"), "{lines:?}");
        let tt_too = "{\"figures\": {\"kit_median_error_ss_extracted_pct\": 11.71, \"kit_median_error_ff_extracted_pct\": 13.79, \"kit_median_error_tt_extracted_pct\": 4.1}}";
        let lines = compare_study(PENDING, tt_too, "r.json").unwrap();
        assert!(lines.len() == 1 && lines[0].contains("at tt"), "{lines:?}");
    }

    #[test]
    fn a_garbled_report_fails() {
        for bad in ["", "{", "{\"verdict\": 1}", "{\"figures\": {}}", "{\"figures\": {\"kit_median_error_ss_extracted_pct\": \"x\"}}"] {
            assert!(compare_study(PENDING, bad, "r.json").is_err(), "{bad}");
        }
    }
}
