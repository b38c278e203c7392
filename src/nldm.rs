// NLDM tables: grids, refinement and pin capacitance

pub mod capacitance;
pub mod deck;
pub mod grid;
pub mod tables;
pub mod unseen;

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::engine::{Cost, Deck, Engine, Models, template, write_whole};
use crate::extract::{Netlist, hold_shared, read_netlist};
use crate::kit::{Cell, Corner, GroupIndex, Kit, NldmSettings, Sense, Thresholds, read_index};
use capacitance::PinCapacitance;
use deck::{Request, Windows};
use grid::{Axis, Bound, Check, Grid, Place, TABLES, Table};

/// Voltage source that drives input `pin` of the cell under test.
pub fn source_name(pin: &str) -> String {
    format!("vpin_{pin}")
}

/// Net of input `pin` of the cell under test.
pub fn input_net(pin: &str) -> String {
    format!("in_{pin}")
}

/// Output net of the cell under test, and the capacitor that loads it.
pub const OUTPUT_NET: &str = "out";
pub const LOAD: &str = "cload";

/// A timing group: one related pin and sense, and the arcs (side states) that it covers.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub pin: String,
    pub sense: Sense,
    /// Indices into the cell's arcs
    pub arcs: Vec<usize>,
}

impl Group {
    pub fn label(&self) -> String {
        format!("{}/{}", self.pin, self.sense.liberty())
    }
}

/// The timing groups of a cell, in the order of their first arc.
pub fn groups(cell: &Cell) -> Vec<Group> {
    let mut groups: Vec<Group> = Vec::new();
    for (index, arc) in cell.arcs.iter().enumerate() {
        match groups.iter_mut().find(|g| g.pin == arc.pin && g.sense == arc.sense) {
            Some(group) => group.arcs.push(index),
            None => groups.push(Group { pin: arc.pin.clone(), sense: arc.sense, arcs: vec![index] }),
        }
    }
    groups
}

// Exact key of a point
fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// Simulated values of one arc, point by point, with the round that simulated each.
pub type Points = BTreeMap<(u64, u64), ([f64; 4], usize)>;

/// The greatest value over the group's side states at a point, table by table. A side state can be
/// the slowest in one part of a table and not in another, so each point and table is taken alone.
pub fn greatest(arcs: &[&Points], slew: f64, load: f64) -> Result<[f64; 4]> {
    let mut result = [f64::NEG_INFINITY; 4];
    for points in arcs {
        let (values, _) = points.get(&key(slew, load)).ok_or_else(|| anyhow!("no simulated value at {slew:e} s and {load:e} F"))?;
        for (slot, value) in result.iter_mut().zip(values) {
            *slot = slot.max(*value);
        }
    }
    if arcs.is_empty() {
        bail!("a group without arcs has no value");
    }
    Ok(result)
}

/// One timing group's grid, tables and checks between grid points at one corner.
#[derive(Clone, Debug)]
pub struct GroupResult {
    pub group: Group,
    pub grid: Grid,
    /// Refinement rounds that added values to this grid
    pub rounds: usize,
    pub tables: Option<[Table; 4]>,
    pub checks: Vec<Check>,
    /// The written tables against direct runs at the unseen-point lattice of the final grid
    pub lattice: Vec<Check>,
}

impl GroupResult {
    pub fn worst(&self) -> Option<&Check> {
        grid::worst(&self.checks)
    }

    pub fn passes(&self) -> bool {
        self.tables.is_some() && self.worst().is_some_and(|w| w.ratio <= 1.0)
    }

    /// The lattice check with the greatest ratio.
    pub fn lattice_worst(&self) -> Option<&Check> {
        grid::worst(&self.lattice)
    }

    /// The pending key of a miss, such as `helva-nldm:xnor2_1/A/negative_unate/ss`.
    pub fn key(&self, cell: &str, corner: &str) -> String {
        format!("helva-nldm:{cell}/{}/{}/{corner}", self.group.pin, self.group.sense.liberty())
    }

    /// The pending key of a group that passes between its grid points and misses at the lattice, such
    /// as `helva-unseen:inv_2/A/negative_unate/ff`.
    pub fn lattice_key(&self, cell: &str, corner: &str) -> String {
        format!("helva-unseen:{cell}/{}/{}/{corner}", self.group.pin, self.group.sense.liberty())
    }
}

/// A deck that a cell's run used, and what it cost where ngspice ran it.
#[derive(Clone, Debug)]
pub struct DeckCost {
    pub name: String,
    pub round: usize,
    /// Table points and learning runs, each a transient per input edge
    pub points: usize,
    pub cost: Option<Cost>,
}

/// One cell at one corner.
pub struct CellResult {
    pub cell: Cell,
    pub corner: Corner,
    pub groups: Vec<GroupResult>,
    pub points: Vec<Points>,
    pub capacitance: Vec<PinCapacitance>,
    pub decks: Vec<DeckCost>,
    pub error: Option<anyhow::Error>,
}

/// What a run needs besides its cells and corners.
pub struct Setup<'a> {
    pub kit: &'a Kit,
    pub thresholds: &'a Thresholds,
    pub folder: PathBuf,
}

// The state of one cell at one corner between rounds
struct Work {
    result: CellResult,
    netlist: Netlist,
    models: Models,
    windows: Vec<Windows>,
    requests: Vec<Request>,
}

/// The grid of every group of a cell from the kit's index values at that corner.
pub fn start_grids(cell: &Cell, index: &[GroupIndex], source: &str) -> Result<Vec<(Group, Grid)>> {
    let mut grids = Vec::new();
    for group in groups(cell) {
        let found = index
            .iter()
            .find(|g| g.related_pin == group.pin && g.sense == group.sense)
            .with_context(|| format!("{source} has no {} timing group of pin {} in cell {}", group.sense.liberty(), group.pin, cell.name))?;
        let grid = Grid { slews: Axis::new(found.slews.clone())?, loads: Axis::new(found.loads.clone())? };
        grids.push((group, grid));
    }
    Ok(grids)
}

/// Points of a group's grid, and points between them, that an arc has not simulated yet.
fn missing(grid: &Grid, points: &Points, arc: usize) -> Vec<Request> {
    let between = grid.between().into_iter().map(|place: Place| (place.slew, place.load));
    grid.points().into_iter().chain(between).filter(|&(s, c)| !points.contains_key(&key(s, c))).map(|(slew, load)| Request { arc, slew, load }).collect()
}

/// The four tables of a group as written: the greatest over its side states at every grid point.
pub fn group_tables(group: &Group, grid: &Grid, points: &[Points]) -> Result<[Table; 4]> {
    let arcs: Vec<&Points> = group.arcs.iter().map(|&a| &points[a]).collect();
    let mut values = [vec![], vec![], vec![], vec![]];
    for &slew in &grid.slews.values {
        let mut rows = [vec![], vec![], vec![], vec![]];
        for &load in &grid.loads.values {
            let point = greatest(&arcs, slew, load)?;
            for (row, value) in rows.iter_mut().zip(point) {
                row.push(value);
            }
        }
        for (table, row) in values.iter_mut().zip(rows) {
            table.push(row);
        }
    }
    let make = |v: Vec<Vec<f64>>| Table::new(grid.slews.values.clone(), grid.loads.values.clone(), v);
    let [a, b, c, d] = values;
    Ok([make(a)?, make(b)?, make(c)?, make(d)?])
}

/// The between-point bound of the kit's settings, a share of the simulated value or a fixed time, and
/// the share of it above which a pass is followed up.
pub fn bound(settings: &NldmSettings) -> Bound {
    Bound { pct: settings.error_pct, seconds: settings.error_ps * 1e-12, follow_up: settings.follow_up, rounds: settings.rounds }
}

/// Each corner's cells: every one of `cells`, and every one of `signed_cells` at a corner named in
/// `signed`. A cell given twice, or a plan with nothing to run, fails.
pub fn corner_plan<'a>(corners: &[Corner], cells: &[&'a Cell], signed_cells: &[&'a Cell], signed: &[String]) -> Result<Vec<(Corner, Vec<&'a Cell>)>> {
    let mut names: Vec<&str> = cells.iter().chain(signed_cells).map(|c| c.name.as_str()).collect();
    names.sort();
    if let Some(pair) = names.windows(2).find(|pair| pair[0] == pair[1]) {
        bail!("{} is given twice among the cells to run", pair[0]);
    }
    let plan: Vec<(Corner, Vec<&Cell>)> = corners
        .iter()
        .map(|corner| {
            let at_signed = signed.contains(&corner.name);
            let chosen = cells.iter().chain(signed_cells.iter().filter(|_| at_signed)).copied().collect();
            (corner.clone(), chosen)
        })
        .filter(|(_, chosen): &(Corner, Vec<&Cell>)| !chosen.is_empty())
        .collect();
    if plan.is_empty() {
        bail!("no cell is to run at the corners chosen");
    }
    Ok(plan)
}

/// Measure, refine and check the tables of each corner's cells. A cell whose deck fails keeps its
/// error and leaves the others.
pub fn run(root: &Path, setup: &Setup, plan: &[(Corner, Vec<&Cell>)], engine: &Engine) -> Result<Vec<CellResult>> {
    let kit = setup.kit;
    let settings = &kit.nldm;
    settings.check()?;
    let bound = bound(settings);

    // Read the netlists while no extraction rewrites them
    let mut names: Vec<&str> = plan.iter().flat_map(|(_, cells)| cells.iter().map(|c| c.name.as_str())).collect();
    names.sort();
    names.dedup();
    let hold = hold_shared(&setup.folder)?;
    let netlists: BTreeMap<&str, Netlist> = names.iter().map(|&name| Ok((name, read_netlist(&setup.folder, kit, name)?))).collect::<Result<_>>()?;
    drop(hold);

    // Start every cell and corner from the kit's index values
    let mut work: Vec<Work> = Vec::new();
    for (corner, cells) in plan {
        let liberty = settings.liberty_of(&corner.name)?;
        let models = kit.corner_models(corner)?;
        for cell in cells {
            let netlist = &netlists[cell.name.as_str()];
            cell.check_arcs(&netlist.inputs(&cell.output))?;
            let full_name = format!("{}__{}", kit.library.name, cell.name);
            let index = read_index(&liberty, &full_name)?;
            let grids = start_grids(cell, &index, &liberty.display().to_string())?;
            let points: Vec<Points> = cell.arcs.iter().map(|_| Points::new()).collect();
            let mut windows = vec![Windows::Learn { slews: [0.0; 2], loads: [0.0; 2] }; cell.arcs.len()];
            let mut requests = Vec::new();
            let mut group_results = Vec::new();
            for (group, grid) in grids {
                for &arc in &group.arcs {
                    windows[arc] = Windows::Learn {
                        slews: [grid.slews.values[0], *grid.slews.values.last().unwrap()],
                        loads: [grid.loads.values[0], *grid.loads.values.last().unwrap()],
                    };
                    requests.extend(missing(&grid, &points[arc], arc));
                }
                group_results.push(GroupResult { group, grid, rounds: 0, tables: None, checks: Vec::new(), lattice: Vec::new() });
            }
            let result = CellResult { cell: (*cell).clone(), corner: corner.clone(), groups: group_results, points, capacitance: Vec::new(), decks: Vec::new(), error: None };
            work.push(Work { result, netlist: netlist.clone(), models: models.clone(), windows, requests });
        }
    }

    // Refinement's rounds and one more for the lattice of the grids that the last round finished
    for round in 0..=settings.rounds + 1 {
        // Decks of every cell with new points
        let active: Vec<usize> = (0..work.len()).filter(|&k| work[k].result.error.is_none() && !work[k].requests.is_empty()).collect();
        if active.is_empty() {
            break;
        }
        eprintln!("nldm round {round}: {} decks", active.len());
        let mut decks = Vec::new();
        for &k in &active {
            let item = &work[k];
            let extra = if round == 0 {
                let smallest = item.result.groups.iter().map(|g| g.grid.loads.values[0]).fold(f64::INFINITY, f64::min);
                Some(capacitance::runs(&item.result.cell, &item.result.corner, &settings.capacitance, smallest)?)
            } else {
                None
            };
            let plan = deck::Plan {
                cell: &item.result.cell,
                corner: &item.result.corner,
                netlist: &item.netlist,
                models: &item.models,
                thresholds: setup.thresholds,
                settings,
                round,
                windows: item.windows.clone(),
                requests: item.requests.clone(),
                extra,
            };
            decks.push(plan.deck(root)?);
        }
        let outcomes = engine.run_costed(&decks);

        // Take each deck's points and check each group
        for ((&k, deck), outcome) in active.iter().zip(&decks).zip(outcomes) {
            let item = &mut work[k];
            let points = item.requests.len() + item.windows.iter().filter(|w| matches!(w, Windows::Learn { .. })).count() * 4;
            item.result.decks.push(DeckCost { name: deck.name.clone(), round, points, cost: outcome.as_ref().ok().and_then(|(_, cost)| *cost) });
            let taken = outcome.and_then(|(measures, _)| take(item, deck, &measures, round));
            if let Err(err) = taken {
                item.result.error = Some(err);
                continue;
            }
            if let Err(err) = advance(item, round, settings, bound) {
                item.result.error = Some(err.context(format!("deck {}", deck.name)));
            }
        }
    }

    // Every group ends with its tables judged at the lattice
    for item in &mut work {
        let result = &mut item.result;
        if result.error.is_none() {
            if let Some(group) = result.groups.iter().find(|g| g.tables.is_none() || g.lattice.is_empty()) {
                result.error = Some(anyhow!("{} at {}: group {} has no tables judged at the lattice after the last round", result.cell.name, result.corner.name, group.group.label()));
            }
        }
    }
    Ok(work.into_iter().map(|w| w.result).collect())
}

// Store a deck's points, learned windows and capacitances
fn take(item: &mut Work, deck: &Deck, measures: &crate::engine::Measures, round: usize) -> Result<()> {
    let context = || format!("deck {} of {} at {}", deck.name, item.result.cell.name, item.result.corner.name);
    for (index, request) in item.requests.iter().enumerate() {
        let (values, settled) = deck::point_values(measures, index).with_context(context)?;
        if !settled {
            bail!("{}: point {index} ({} at {:e} s and {:e} F) did not settle within its window", context(), item.result.cell.arc_label(&item.result.cell.arcs[request.arc]), request.slew, request.load);
        }
        if let Some(bad) = values.iter().position(|v| !v.is_finite()) {
            bail!("{}: point {index} gave a {} that is not finite", context(), TABLES[bad]);
        }
        item.result.points[request.arc].insert(key(request.slew, request.load), (values, round));
    }
    for arc in 0..item.windows.len() {
        if let Windows::Learn { slews, loads } = item.windows[arc] {
            if item.requests.iter().any(|r| r.arc == arc) {
                item.windows[arc] = Windows::Known(deck::learned(measures, arc, slews, loads).with_context(context)?);
            }
        }
    }
    if round == 0 {
        item.result.capacitance = capacitance::read(&item.result.cell, measures).with_context(context)?;
    }
    item.requests.clear();
    Ok(())
}

// Check every group between its grid points and ask for the next round's points where a group misses,
// for the quarter points around a close pass, or for the lattice where its grid is final. A round
// before the last splits the intervals of a miss and asks for the follow-ups with the new points; a
// group with follow-ups alone still to simulate waits a round; the last round's misses stand, follow-ups
// included, and the group is judged at the lattice.
fn advance(item: &mut Work, round: usize, settings: &NldmSettings, bound: Bound) -> Result<()> {
    let points = &item.result.points;
    let mut requests = Vec::new();
    for group in &mut item.result.groups {
        // A split whose points the follow-ups already simulated is judged at once, as a round of its
        // own with no deck, so the group's round can run ahead of the cell's
        let mut round = round.max(group.rounds);
        loop {
            let tables = group_tables(&group.group, &group.grid, points)?;
            let arcs: Vec<&Points> = group.group.arcs.iter().map(|&a| &points[a]).collect();
            let simulated = |place: &Place| group.group.arcs.iter().all(|&arc| points[arc].contains_key(&key(place.slew, place.load)));
            let mut checks = grid::check_between(&tables, bound, |s, c| greatest(&arcs, s, c))?;
            let follow_ups = group.grid.follow_ups(&checks, settings.follow_up);
            let (done, waiting): (Vec<Place>, Vec<Place>) = follow_ups.into_iter().partition(|p| simulated(p));
            checks.extend(grid::check_places(&tables, bound, &done, |s, c| greatest(&arcs, s, c))?);
            group.checks = checks;
            let waiting_requests = |requests: &mut Vec<Request>| {
                for &arc in &group.group.arcs {
                    for place in &waiting {
                        let asked = requests.iter().any(|r| r.arc == arc && key(r.slew, r.load) == key(place.slew, place.load));
                        if !asked && !points[arc].contains_key(&key(place.slew, place.load)) {
                            requests.push(Request { arc, slew: place.slew, load: place.load });
                        }
                    }
                }
            };
            let misses = group.checks.iter().any(|c| c.ratio > 1.0);
            if round < settings.rounds {
                let refined = if misses { grid::refine(&group.grid, &tables, &group.checks, round + 1, settings.max_values) } else { None };
                if let Some(refined) = refined {
                    // The follow-ups go in the same deck, because a cell that is not split keeps them
                    group.grid = refined;
                    group.rounds = round + 1;
                    group.tables = None;
                    let before = requests.len();
                    for &arc in &group.group.arcs {
                        requests.extend(missing(&group.grid, &points[arc], arc));
                    }
                    waiting_requests(&mut requests);
                    if requests.len() == before {
                        round += 1;
                        continue;
                    }
                    break;
                }
                if !waiting.is_empty() {
                    waiting_requests(&mut requests);
                    group.tables = None;
                    break;
                }
            }

            // Ask for the lattice of a finished grid, and for follow-ups still waiting, and judge the
            // tables at the lattice once both are simulated
            let lattice = group.grid.lattice()?;
            let before = requests.len();
            for &arc in &group.group.arcs {
                let new = lattice.iter().filter(|p| !points[arc].contains_key(&key(p.slew, p.load)));
                requests.extend(new.map(|p| Request { arc, slew: p.slew, load: p.load }));
            }
            waiting_requests(&mut requests);
            if requests.len() == before {
                group.lattice = grid::check_places(&tables, bound, &lattice, |s, c| greatest(&arcs, s, c))?;
            }
            group.tables = Some(tables);
            break;
        }
    }
    item.requests = requests;
    Ok(())
}

fn ns(seconds: f64) -> f64 {
    seconds * 1e9
}

fn pf(farads: f64) -> f64 {
    farads * 1e12
}

/// The side states of an arc as written in the tables, such as `B=0`.
fn side(cell: &Cell, arc: usize) -> String {
    cell.arcs[arc].side.iter().map(|(pin, level)| format!("{pin}={level}")).collect::<Vec<_>>().join(" ")
}

/// A cell's tables at one corner as CSV: index values with their rounds, every side state's points at
/// the places that the tables, checks and lattice use, the tables as written, the points between grid
/// points, the lattice and the pin capacitances (times in ns, loads in pF).
pub fn csv(result: &CellResult) -> Result<String> {
    if let Some(err) = &result.error {
        bail!("{} at {} has no tables: {err:#}", result.cell.name, result.corner.name);
    }
    let mut text = String::from("record,pin,sense,side,table,slew_ns,load_pf,value,interpolated,ratio,round\n");
    let cell = &result.cell;
    for group in &result.groups {
        let (pin, sense) = (&group.group.pin, group.group.sense.liberty());
        for (record, axis, scale) in [("slew_index", &group.grid.slews, 1e9), ("load_index", &group.grid.loads, 1e12)] {
            for (value, round) in axis.values.iter().zip(&axis.rounds) {
                let _ = writeln!(text, "{record},{pin},{sense},,,,,{:.10},,,{round}", value * scale);
            }
        }

        // Leave out the places of earlier grids that nothing of the final one uses
        let mut used: BTreeSet<(u64, u64)> = group.grid.points().into_iter().map(|(slew, load)| key(slew, load)).collect();
        used.extend(group.checks.iter().chain(&group.lattice).map(|check| key(check.place.slew, check.place.load)));
        for &arc in &group.group.arcs {
            for (&(slew, load), (values, round)) in result.points[arc].iter().filter(|(place, _)| used.contains(place)) {
                let (slew, load) = (f64::from_bits(slew), f64::from_bits(load));
                for (table, value) in TABLES.iter().zip(values) {
                    let _ = writeln!(text, "point,{pin},{sense},{},{table},{:.10},{:.10},{:.7},,,{round}", side(cell, arc), ns(slew), pf(load), ns(*value));
                }
            }
        }
        if let Some(tables) = &group.tables {
            for (name, table) in TABLES.iter().zip(tables) {
                for (i, slew) in table.slews.iter().enumerate() {
                    for (j, load) in table.loads.iter().enumerate() {
                        let _ = writeln!(text, "table,{pin},{sense},,{name},{:.10},{:.10},{:.7},,,", ns(*slew), pf(*load), ns(table.values[i][j]));
                    }
                }
            }
        }
        for check in &group.checks {
            let place = &check.place;
            let _ = writeln!(text, "{},{pin},{sense},,{},{:.10},{:.10},{:.7},{:.7},{:.4},", place.kind(), TABLES[check.table], ns(place.slew), pf(place.load), ns(check.simulated), ns(check.interpolated), check.ratio);
        }
        for check in &group.lattice {
            let place = &check.place;
            let _ = writeln!(text, "lattice,{pin},{sense},,{},{:.10},{:.10},{:.7},{:.7},{:.4},", TABLES[check.table], ns(place.slew), pf(place.load), ns(check.simulated), ns(check.interpolated), check.ratio);
        }
    }
    for pin in &result.capacitance {
        for (name, value) in [("rise_capacitance", pin.rise), ("fall_capacitance", pin.fall), ("capacitance", pin.mean())] {
            let _ = writeln!(text, "capacitance,{},,,{name},,,{:.8},,,", pin.pin, pf(value));
        }
    }
    Ok(text)
}

/// Write `build/nldm/CORNER/CELL.csv` for every cell that gave tables, and remove an earlier run's
/// file of a cell that failed, so that no stale table stands in for it.
pub fn write(build: &Path, results: &[CellResult]) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    for result in results {
        let folder = build.join("nldm").join(&result.corner.name);
        let path = folder.join(format!("{}.csv", result.cell.name));
        if result.error.is_some() {
            if path.exists() {
                std::fs::remove_file(&path).with_context(|| format!("can't remove the stale {}", path.display()))?;
                eprintln!("removed {}, because its tables failed", path.display());
            }
            continue;
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("can't create {}", folder.display()))?;
        write_whole(&path, &csv(result)?, &std::process::id().to_string())?;
        written.push(path);
    }
    Ok(written)
}

/// A group's listed miss at the lattice, where it passes between its grid points: its key and its
/// measured figure.
pub fn lattice_miss_row(result: &CellResult, group: &GroupResult) -> Option<String> {
    let worst = group.lattice_worst()?;
    if worst.ratio <= 1.0 || group.worst().is_some_and(|w| w.ratio > 1.0) {
        return None;
    }
    Some(row_text(&group.lattice_key(&result.cell.name, &result.corner.name), worst, "lattice", &group.grid, ""))
}

/// A table's listed miss: its key and its measured figure.
pub fn miss_row(result: &CellResult, group: &GroupResult) -> Option<String> {
    let worst = group.worst()?;
    if worst.ratio <= 1.0 {
        return None;
    }
    let rounds = format!(" after {} rounds", group.rounds);
    Some(row_text(&group.key(&result.cell.name, &result.corner.name), worst, worst.place.kind(), &group.grid, &rounds))
}

// A pending row: the key, the ratio, and where the worst check lies on which grid
fn row_text(key: &str, worst: &Check, place: &str, grid: &Grid, tail: &str) -> String {
    format!(
        "{key}  ratio {:.3}; {} {place} error {:.2} ps against a bound of {:.2} ps at {:.4} ns and {:.5} pF, grid {}x{}{tail}",
        worst.ratio,
        TABLES[worst.table],
        worst.error().abs() * 1e12,
        worst.bound * 1e12,
        ns(worst.place.slew),
        pf(worst.place.load),
        grid.slews.len(),
        grid.loads.len()
    )
}

/// One line per group: grid size, rounds, worst point between grid points and at the lattice, and
/// verdict.
pub fn summary(results: &[CellResult]) -> String {
    let mut text = format!("{:<6} {:<9} {:<20} {:>6} {:>6} {:>8}  {:<16} {:>8}  {:<16} verdict\n", "corner", "cell", "group", "grid", "rounds", "worst", "table", "lattice", "table");
    for result in results {
        if let Some(err) = &result.error {
            let _ = writeln!(text, "{:<6} {:<9} did not run: {}", result.corner.name, result.cell.name, format!("{err:#}").lines().next().unwrap_or(""));
            continue;
        }
        for group in &result.groups {
            let Some(worst) = group.worst() else { continue };
            let lattice = group.lattice_worst();
            let verdict = if !group.passes() {
                format!("miss, list {}", group.key(&result.cell.name, &result.corner.name))
            } else if lattice.is_some_and(|l| l.ratio > 1.0) {
                format!("lattice miss, list {}", group.lattice_key(&result.cell.name, &result.corner.name))
            } else {
                "pass".to_string()
            };
            let _ = writeln!(
                text,
                "{:<6} {:<9} {:<20} {:>6} {:>6} {:>8.3}  {:<16} {:>8}  {:<16} {verdict}",
                result.corner.name,
                result.cell.name,
                group.group.label(),
                format!("{}x{}", group.grid.slews.len(), group.grid.loads.len()),
                group.rounds,
                worst.ratio,
                TABLES[worst.table],
                lattice.map_or("-".to_string(), |l| format!("{:.3}", l.ratio)),
                lattice.map_or("-", |l| TABLES[l.table])
            );
        }
    }
    text
}

/// A row of the pending list under `helva-nldm:`.
#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub key: String,
    pub ratio: f64,
}

/// The `helva-nldm:` and `helva-unseen:` rows of a pending list, each of which must give its ratio
/// first.
pub fn listed_misses(pending: &str) -> Result<Vec<Listed>> {
    let mut rows = Vec::new();
    for prefix in ["helva-nldm:", "helva-unseen:"] {
        for (key, rest, ratio) in crate::pending::ratio_rows(pending, prefix)? {
            let parts: Vec<&str> = rest.split('/').collect();
            if parts.len() != 4 || parts.iter().any(|p| p.is_empty()) || !["negative_unate", "positive_unate"].contains(&parts[2]) {
                bail!("pending row {key} is not {prefix}CELL/PIN/SENSE/CORNER");
            }
            rows.push(Listed { key: key.to_string(), ratio });
        }
    }
    Ok(rows)
}

/// Differences between a run and the listed misses of the cells and corners that it ran: a miss that
/// is not listed, a listed row that now passes, and a listed ratio more than 1% off the measured one.
pub fn compare_listed(results: &[CellResult], listed: &[Listed]) -> Vec<String> {
    let mut lines = Vec::new();
    for result in results.iter().filter(|r| r.error.is_none()) {
        for group in &result.groups {
            let (cell, corner) = (&result.cell.name, &result.corner.name);
            let Some(worst) = group.worst() else { continue };

            // A group that misses between its grid points is listed for that, and its lattice is not judged
            let between_miss = worst.ratio > 1.0;
            let lattice = group.lattice_worst().map(|w| w.ratio).filter(|_| !between_miss);
            for (key, ratio) in [(group.key(cell, corner), Some(worst.ratio)), (group.lattice_key(cell, corner), lattice)] {
                let row = listed.iter().find(|row| row.key == key);
                match (row, ratio) {
                    (Some(_), None) => lines.push(format!("{key} is listed in signoff/pending, but the group misses between its grid points and is listed as {}", group.key(cell, corner))),
                    (None, Some(ratio)) if ratio > 1.0 => lines.push(format!("{key} misses (ratio {ratio:.3}) and is not listed in signoff/pending")),
                    (Some(_), Some(ratio)) if ratio <= 1.0 => lines.push(format!("{key} is listed in signoff/pending but passes (ratio {ratio:.3})")),
                    (Some(row), Some(ratio)) if (row.ratio / ratio - 1.0).abs() > 0.01 => lines.push(format!("{key} is listed with ratio {} but measures {ratio:.3}", row.ratio)),
                    _ => {}
                }
            }
        }
    }
    lines
}

/// Time a deck that only loads one corner's models and the cell, for the cost table.
pub fn load_deck(root: &Path, cell: &Cell, netlist: &Netlist, corner: &Corner, models: &Models) -> Result<Deck> {
    let template_path = root.join("decks/nldm_load.sp");
    let template_text = std::fs::read_to_string(&template_path).with_context(|| format!("deck template {} is missing", template_path.display()))?;
    let values: BTreeMap<String, String> = [
        ("corner", corner.name.clone()),
        ("fingerprint", models.fingerprint()?),
        ("models", models.deck_lines()),
        ("temp", format!("{}", corner.temp)),
        ("netlist", netlist.text.clone()),
        ("vdd", format!("{}", corner.vdd)),
    ]
    .into_iter()
    .map(|(k, v)| (k.to_string(), v))
    .collect();
    let text = template::render("decks/nldm_load.sp", &template_text, &values)?;
    Deck::new(&format!("nldm-load-{}-{}", corner.name, cell.name), &text, vec!["done".into()])
}

/// The model load of each corner, timed past the cache, where some deck of that corner ran.
pub fn time_loads(root: &Path, results: &[CellResult], setup: &Setup, engine: &Engine) -> Vec<(String, Result<Cost>)> {
    let mut wanted: Vec<&CellResult> = Vec::new();
    for result in results {
        if result.decks.iter().any(|d| d.cost.is_some()) && !wanted.iter().any(|w| w.corner.name == result.corner.name) {
            wanted.push(result);
        }
    }
    wanted
        .par_iter()
        .map(|result| {
            let cost = (|| {
                let netlist = read_netlist(&setup.folder, setup.kit, &result.cell.name)?;
                let models = setup.kit.corner_models(&result.corner)?;
                engine.time(&load_deck(root, &result.cell, &netlist, &result.corner, &models)?)
            })();
            (result.corner.name.clone(), cost)
        })
        .collect()
}

/// The cost table: each deck that ngspice ran, with its seconds per point once the model load is taken
/// off, a 7x7 table's CPU seconds in a deck of its own over its transient time (the goal is at most
/// 1.2), and the same ratio for the deck as run.
pub fn cost_summary(results: &[CellResult], loads: &[(String, Result<Cost>)]) -> String {
    let mut text = String::new();
    for (corner, load) in loads {
        match load {
            Ok(cost) => {
                let _ = writeln!(text, "model load at {corner}: {:.2} s wall, {:.2} s CPU", cost.wall, cost.cpu);
            }
            Err(err) => {
                let _ = writeln!(text, "model load at {corner}: not timed ({err:#})");
            }
        }
    }
    let _ = writeln!(text, "{:<26} {:>10} {:>8} {:>8} {:>10} {:>10} {:>11} {:>9} {:>10}", "deck", "points", "wall s", "CPU s", "wall/pt s", "CPU/pt s", "7x7 table s", "7x7 ratio", "deck ratio");
    let mut cached = 0;
    for result in results {
        let load = loads.iter().find(|(c, _)| *c == result.corner.name).and_then(|(_, l)| l.as_ref().ok());
        for deck in &result.decks {
            let (Some(cost), Some(load)) = (deck.cost, load) else {
                cached += 1;
                continue;
            };
            let points = deck.points.max(1) as f64;
            let wall_point = (cost.wall - load.wall).max(0.0) / points;
            let cpu_point = (cost.cpu - load.cpu).max(0.0) / points;
            let table = load.cpu + 49.0 * cpu_point;

            // A deck that took no more CPU than the timed model load has no point cost to divide by
            let ratio = |value: f64, over: f64| if over > 0.0 { format!("{:.2}", value / over) } else { "n/a".to_string() };
            let _ = writeln!(
                text,
                "{:<26} {:>10} {:>8.2} {:>8.2} {:>10.4} {:>10.4} {:>11.2} {:>9} {:>10}",
                deck.name,
                deck.points,
                cost.wall,
                cost.cpu,
                wall_point,
                cpu_point,
                table,
                ratio(table, 49.0 * cpu_point),
                ratio(cost.cpu, cost.cpu - load.cpu)
            );
        }
    }
    if cached > 0 {
        let _ = writeln!(text, "{cached} decks came from the cache and have no cost");
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Arc;

    const PS: f64 = 1e-12;

    fn arc(pin: &str, sense: Sense, side: &[(&str, u8)]) -> Arc {
        Arc { pin: pin.into(), sense, side: side.iter().map(|(p, l)| (p.to_string(), *l)).collect() }
    }

    fn points(entries: &[((f64, f64), [f64; 4])]) -> Points {
        entries.iter().map(|&((s, c), v)| (key(s, c), (v, 0))).collect()
    }

    #[test]
    fn groups_gather_side_states_by_pin_and_sense() {
        let cell = Cell {
            name: "a21oi_2".into(),
            output: "Y".into(),
            arcs: vec![
                arc("A1", Sense::Negative, &[("A2", 1), ("B1", 0)]),
                arc("B1", Sense::Negative, &[("A1", 0), ("A2", 0)]),
                arc("B1", Sense::Negative, &[("A1", 0), ("A2", 1)]),
                arc("S", Sense::Positive, &[("A1", 1)]),
                arc("S", Sense::Negative, &[("A1", 0)]),
            ],
        };
        let groups = groups(&cell);
        let found: Vec<(String, Vec<usize>)> = groups.iter().map(|g| (g.label(), g.arcs.clone())).collect();
        assert_eq!(
            found,
            vec![
                ("A1/negative_unate".to_string(), vec![0]),
                ("B1/negative_unate".to_string(), vec![1, 2]),
                ("S/positive_unate".to_string(), vec![3]),
                ("S/negative_unate".to_string(), vec![4]),
            ]
        );
    }

    #[test]
    fn greatest_is_taken_point_by_point_and_table_by_table() {
        println!("two side states that cross inside the table");
        let first = points(&[((1.0, 1.0), [10.0, 5.0, 1.0, 7.0]), ((2.0, 1.0), [20.0, 5.0, 1.0, 7.0])]);
        let second = points(&[((1.0, 1.0), [12.0, 4.0, 2.0, 7.0]), ((2.0, 1.0), [18.0, 6.0, 0.5, 7.5])]);

        // Either order gives the same greatest values
        for arcs in [[&first, &second], [&second, &first]] {
            assert_eq!(greatest(&arcs, 1.0, 1.0).unwrap(), [12.0, 5.0, 2.0, 7.0]);
            assert_eq!(greatest(&arcs, 2.0, 1.0).unwrap(), [20.0, 6.0, 1.0, 7.5]);
        }

        // Negative delays compare as numbers
        let negative = points(&[((1.0, 1.0), [-3.0, -1.0, 1.0, 1.0])]);
        let less = points(&[((1.0, 1.0), [-5.0, -0.5, 1.0, 1.0])]);
        assert_eq!(greatest(&[&negative, &less], 1.0, 1.0).unwrap()[..2], [-3.0, -0.5]);

        // A point that one side state lacks fails
        assert!(greatest(&[&first, &negative], 2.0, 1.0).is_err());
        assert!(greatest(&[], 1.0, 1.0).is_err());
    }

    #[test]
    fn group_tables_hold_the_greatest() {
        let group = Group { pin: "A0".into(), sense: Sense::Negative, arcs: vec![0, 1] };
        let grid = Grid { slews: Axis::new(vec![1.0, 2.0]).unwrap(), loads: Axis::new(vec![1.0, 2.0]).unwrap() };
        let value = |s: f64, c: f64, shift: f64| [s + c + shift, s * c, 1.0 + shift, 2.0];
        let make = |shift: f64| points(&[1.0, 2.0].iter().flat_map(|&s| [1.0, 2.0].map(|c| ((s, c), value(s, c, if s > 1.5 { shift } else { -shift })))).collect::<Vec<_>>());

        // The two states cross between the slew rows, and either order of the arcs gives the same tables
        for points in [[make(1.0), make(-1.0)], [make(-1.0), make(1.0)]] {
            let tables = group_tables(&group, &grid, &points).unwrap();
            assert_eq!(tables[0].values, vec![vec![3.0, 4.0], vec![4.0, 5.0]]);
            assert_eq!(tables[2].values, vec![vec![2.0, 2.0], vec![2.0, 2.0]]);
        }
    }

    #[test]
    fn signed_cells_run_at_the_signed_corners_alone() {
        let corner = |name: &str| Corner { name: name.into(), section: name.into(), vdd: 1.8, temp: 25.0 };
        let corners = [corner("tt"), corner("ss"), corner("ff")];
        let cell = |name: &str| Cell { name: name.into(), output: "Y".into(), arcs: vec![arc("A", Sense::Negative, &[])] };
        let (inv, mux) = (cell("inv_2"), cell("mux2i_1"));
        let signed = vec!["tt".to_string()];
        let names = |plan: &[(Corner, Vec<&Cell>)]| plan.iter().map(|(c, cells)| format!("{}:{}", c.name, cells.iter().map(|x| x.name.as_str()).collect::<Vec<_>>().join("+"))).collect::<Vec<_>>();

        let plan = corner_plan(&corners, &[&inv], &[&mux], &signed).unwrap();
        assert_eq!(names(&plan), ["tt:inv_2+mux2i_1", "ss:inv_2", "ff:inv_2"]);

        // A signed cell alone drops the corners where it does not run
        let plan = corner_plan(&corners, &[], &[&mux], &signed).unwrap();
        assert_eq!(names(&plan), ["tt:mux2i_1"]);
        assert!(corner_plan(&corners[1..], &[], &[&mux], &signed).is_err());

        // A cell given twice, or nothing to run, fails
        assert!(corner_plan(&corners, &[&mux], &[&mux], &signed).is_err());
        assert!(corner_plan(&corners, &[], &[], &signed).is_err());
    }

    #[test]
    fn start_grid_needs_every_group_in_the_kit() {
        let cell = Cell { name: "xnor2_1".into(), output: "Y".into(), arcs: vec![arc("A", Sense::Negative, &[("B", 0)]), arc("A", Sense::Positive, &[("B", 1)])] };
        let index = |sense| GroupIndex { related_pin: "A".into(), sense, slews: vec![1e-11, 1.5e-9], loads: vec![5e-16, 1e-13] };
        let grids = start_grids(&cell, &[index(Sense::Negative), index(Sense::Positive)], "tt.lib").unwrap();
        assert_eq!(grids.len(), 2);
        let err = start_grids(&cell, &[index(Sense::Negative)], "tt.lib").unwrap_err().to_string();
        assert!(err.contains("tt.lib has no positive_unate timing group of pin A in cell xnor2_1"), "{err}");
    }

    #[test]
    fn listed_rows_are_read_and_checked() {
        let rows = listed_misses("# x\nhelva-nldm:inv_2/A/negative_unate/tt  ratio 1.25; cell_fall\nhelva:spec:x  y\n").unwrap();
        assert_eq!(rows, vec![Listed { key: "helva-nldm:inv_2/A/negative_unate/tt".into(), ratio: 1.25 }]);
        for bad in ["helva-nldm:inv_2/A/tt  ratio 1.2;", "helva-nldm:inv_2/A/rising/tt  ratio 1.2;", "helva-nldm:inv_2/A/negative_unate/tt  worst 1.2", "helva-nldm:inv_2/A/negative_unate/tt  ratio x;"] {
            assert!(listed_misses(bad).is_err(), "{bad}");
        }
    }

    // A cell result whose one group has its worst check, at a centre, at `ratio`
    fn result_with(ratio: f64) -> CellResult {
        let cell = Cell { name: "inv_2".into(), output: "Y".into(), arcs: vec![arc("A", Sense::Negative, &[])] };
        let grid = Grid { slews: Axis::new(vec![1.0, 2.0]).unwrap(), loads: Axis::new(vec![1.0, 2.0]).unwrap() };
        let place = Place { slew_interval: Some(0), load_interval: Some(0), slew: 1.5, load: 1.5, quarter: false };
        let check = Check { table: 1, place, simulated: 100.0 * PS, interpolated: 100.0 * PS + ratio * 5.0 * PS, bound: 5.0 * PS, ratio };
        let group = GroupResult { group: groups(&cell).remove(0), grid, rounds: 3, tables: None, checks: vec![check], lattice: Vec::new() };
        let corner = Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 };
        CellResult { cell, corner, groups: vec![group], points: vec![Points::new()], capacitance: Vec::new(), decks: Vec::new(), error: None }
    }

    #[test]
    fn cost_table_gives_no_ratio_for_a_deck_no_dearer_than_the_model_load() {
        let mut result = result_with(0.5);
        let deck = |name: &str, cpu: f64| DeckCost { name: name.into(), round: 0, points: 49, cost: Some(Cost { wall: cpu, cpu }) };
        // 5 s of load and 49 points of 0.1 s: a 7x7 table of 9.9 s against 4.9 s of points
        result.decks = vec![deck("nldm-tt-inv_2-r0", 9.9), deck("nldm-tt-inv_2-r1", 4.9)];
        let loads = vec![("tt".to_string(), Ok(Cost { wall: 5.0, cpu: 5.0 }))];
        let text = cost_summary(&[result], &loads);
        let first = text.lines().find(|l| l.starts_with("nldm-tt-inv_2-r0")).unwrap();
        assert_eq!(first.matches("2.02").count(), 2, "{first}");
        let second = text.lines().find(|l| l.starts_with("nldm-tt-inv_2-r1")).unwrap();
        assert_eq!(second.matches("n/a").count(), 2, "{second}");
        assert!(!second.contains("inf"), "{second}");
    }

    #[test]
    fn misses_must_be_listed_with_their_figure() {
        let key = "helva-nldm:inv_2/A/negative_unate/tt";
        let listed = |ratio: f64| vec![Listed { key: key.into(), ratio }];

        // A miss just past the bound must be listed, with its ratio within 1%
        assert_eq!(compare_listed(&[result_with(1.001)], &[]).len(), 1);
        assert!(compare_listed(&[result_with(1.25)], &listed(1.25)).is_empty());
        assert!(compare_listed(&[result_with(1.25)], &listed(1.26)).is_empty());
        assert_eq!(compare_listed(&[result_with(1.25)], &listed(1.3)).len(), 1);

        // A listed row that passes is stale
        let lines = compare_listed(&[result_with(0.999)], &listed(1.2));
        assert!(lines[0].contains("passes"), "{lines:?}");

        // The row names the worst table and its figures
        let result = result_with(1.25);
        let row = miss_row(&result, &result.groups[0]).unwrap();
        assert!(row.starts_with(&format!("{key}  ratio 1.250; cell_fall centre error 6.25 ps against a bound of 5.00 ps")), "{row}");
        assert!(miss_row(&result_with(1.0), &result_with(1.0).groups[0]).is_none());
    }

    // One inv_2 group on a 3x3 grid whose delays bend along the slews, every point simulated
    fn bent_work(cell: &Cell) -> Work {
        let grid = Grid { slews: Axis::new(vec![1.0, 2.0, 4.0]).unwrap(), loads: Axis::new(vec![1.0, 2.0, 3.0]).unwrap() };
        let mut simulated = Points::new();
        for (s, c) in grid.points().into_iter().chain(grid.between().into_iter().map(|p| (p.slew, p.load))) {
            simulated.insert(key(s, c), ([s * s * 10.0 * PS + c * PS, 50.0 * PS, 20.0 * PS, 20.0 * PS], 0));
        }
        let group = GroupResult { group: groups(cell).remove(0), grid, rounds: 0, tables: None, checks: Vec::new(), lattice: Vec::new() };
        let corner = Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 };
        let result = CellResult { cell: cell.clone(), corner, groups: vec![group], points: vec![simulated], capacitance: Vec::new(), decks: Vec::new(), error: None };
        let netlist = Netlist::new("sky130_fd_sc_hd__inv_2", ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends", Path::new("inv_2.spice")).unwrap();
        let models = Models::Include { file: PathBuf::from("models.spice") };
        Work { result, netlist, models, windows: Vec::new(), requests: Vec::new() }
    }

    // The kit's table settings with the given rounds and value limit
    fn settings(rounds: usize, max_values: usize) -> NldmSettings {
        let kit = Kit::load(Path::new(env!("CARGO_MANIFEST_DIR")), "sky130hd").unwrap();
        NldmSettings { rounds, max_values, ..kit.nldm }
    }

    #[test]
    fn rounds_and_values_stop_refinement_and_the_miss_is_listed() {
        let cell = Cell { name: "inv_2".into(), output: "Y".into(), arcs: vec![arc("A", Sense::Negative, &[])] };
        let bound = bound(&settings(3, 12));

        // Before the last round both slew intervals miss and are split. The old midpoints become the new
        // rows and the old centres the new rows' midpoints, so only 8 centres and 12 midpoints are new.
        let mut work = bent_work(&cell);
        advance(&mut work, 2, &settings(3, 12), bound).unwrap();
        let group = &work.result.groups[0];
        assert_eq!((group.grid.slews.len(), group.grid.loads.len(), group.rounds), (5, 3, 3));
        assert!(group.tables.is_none());
        assert_eq!(work.requests.len(), 4 * 2 + 4 * 3);

        // After the third round only the lattice is asked, the tables stand and the miss is listed
        let mut work = bent_work(&cell);
        advance(&mut work, 3, &settings(3, 12), bound).unwrap();
        assert_eq!(work.requests.len(), 16);
        assert!(work.requests.iter().all(|r| !work.result.groups[0].grid.slews.values.contains(&r.slew) && !work.result.groups[0].grid.loads.values.contains(&r.load)));
        let group = &work.result.groups[0];
        assert!(group.tables.is_some() && !group.passes() && group.lattice.is_empty());
        let row = miss_row(&work.result, group).unwrap();
        println!("{row}");
        assert!(row.starts_with("helva-nldm:inv_2/A/negative_unate/tt  ratio "), "{row}");

        // Once the lattice is simulated nothing more is asked, and the tables are judged there
        let requests = std::mem::take(&mut work.requests);
        for request in &requests {
            let (s, c) = (request.slew, request.load);
            work.result.points[0].insert(key(s, c), ([s * s * 10.0 * PS + c * PS, 50.0 * PS, 20.0 * PS, 20.0 * PS], 4));
        }
        advance(&mut work, 4, &settings(3, 12), bound).unwrap();
        assert!(work.requests.is_empty());
        assert_eq!(work.result.groups[0].lattice.len(), 16 * 4);

        // So it is with both axes at the value limit
        let mut work = bent_work(&cell);
        advance(&mut work, 0, &settings(3, 3), bound).unwrap();
        assert_eq!(work.requests.len(), 16);
        assert!(work.result.groups[0].tables.is_some());
        assert!(miss_row(&work.result, &work.result.groups[0]).is_some());
    }

    // A table that bends along the load at a quarter of its one load interval: 100 ps plus 10 ps per
    // pF up to 2 pF, flat beyond, over slews 1 and 2 and loads 1 and 5. Between 1 and 5 pF the middle
    // (3 pF) passes at 0.909 of the bound and the quarter point (2 pF) misses at 1.36.
    fn kinked_work(cell: &Cell) -> Work {
        let mut work = bent_work(cell);
        let grid = Grid { slews: Axis::new(vec![1.0, 2.0]).unwrap(), loads: Axis::new(vec![1.0, 5.0]).unwrap() };
        work.result.points[0] = Points::new();
        for (s, c) in grid.points().into_iter().chain(grid.between().into_iter().map(|p| (p.slew, p.load))) {
            work.result.points[0].insert(key(s, c), (kinked(c), 0));
        }
        work.result.groups[0].grid = grid;
        work
    }

    fn kinked(load: f64) -> [f64; 4] {
        [20.0 * PS, (100.0 + 10.0 * (load - 1.0).min(1.0)) * PS, 20.0 * PS, 20.0 * PS]
    }

    // Run the kinked table's rounds as the flow does, a deck for each round that asks for points, and
    // give the last round
    fn kinked_rounds(work: &mut Work, settings: &NldmSettings, bound: Bound) -> usize {
        advance(work, 0, settings, bound).unwrap();
        let mut round = 0;
        while !work.requests.is_empty() {
            round += 1;
            let asked = work.requests.len();
            for request in std::mem::take(&mut work.requests) {
                work.result.points[0].insert(key(request.slew, request.load), (kinked(request.load), round));
            }
            advance(work, round, settings, bound).unwrap();
            let group = &work.result.groups[0];
            println!("round {round}: {asked} points, grid {:?} by {:?}, split in round {}, {} asked next", group.grid.slews.values, group.grid.loads.values, group.rounds, work.requests.len());
        }
        round
    }

    #[test]
    fn close_pass_is_followed_up_and_a_miss_there_splits_its_interval() {
        let cell = Cell { name: "inv_2".into(), output: "Y".into(), arcs: vec![arc("A", Sense::Negative, &[])] };
        let settings = settings(3, 12);
        let bound = bound(&settings);

        // Round 0 passes everywhere, the middles of the load interval at 0.909, so the group waits a
        // round for the quarter points: eight around the centre and two on each slew line
        let mut work = kinked_work(&cell);
        advance(&mut work, 0, &settings, bound).unwrap();
        let group = &work.result.groups[0];
        assert!(group.worst().unwrap().ratio <= 1.0 && group.tables.is_none(), "{:?}", group.worst());
        assert!((group.worst().unwrap().ratio - 10.0 / 11.0).abs() < 1e-9);
        assert_eq!(work.requests.len(), 12);
        assert_eq!(group.grid.loads.values, vec![1.0, 5.0]);

        // Round 1 finds the miss at 2 pF and splits the load interval
        let requests = std::mem::take(&mut work.requests);
        for request in &requests {
            work.result.points[0].insert(key(request.slew, request.load), (kinked(request.load), 1));
        }
        advance(&mut work, 1, &settings, bound).unwrap();
        let group = &work.result.groups[0];
        let worst = group.worst().unwrap();
        assert_eq!((worst.place.kind(), worst.place.load), ("quarter", 2.0));
        assert!((worst.ratio - 7.5 / 5.5).abs() < 1e-9, "{}", worst.ratio);
        assert!(group.grid.loads.values.contains(&3.0) && group.rounds == 2, "{:?}", group.grid);
        assert!(row_text("k", worst, worst.place.kind(), &group.grid, "").contains("cell_fall quarter error 7.50 ps against a bound of 5.50 ps"));

        // A group that is split asks for its follow-ups with its new points, each point once: with
        // cell_rise bent along the slew, the slew interval misses and is split in round 0
        let mut work = kinked_work(&cell);
        for (&(s, c), (values, _)) in work.result.points[0].iter_mut() {
            let slew = f64::from_bits(s);
            values[0] = 10.0 * slew * slew * PS + 0.0 * f64::from_bits(c);
        }
        advance(&mut work, 0, &settings, bound).unwrap();
        let group = &work.result.groups[0];
        assert_eq!(group.grid.slews.values, vec![1.0, 1.5, 2.0]);
        let asked: Vec<(f64, f64)> = work.requests.iter().map(|r| (r.slew, r.load)).collect();
        for place in [(1.25, 2.0), (1.75, 4.0), (1.0, 2.0), (2.0, 4.0), (1.25, 3.0), (1.25, 1.0)] {
            assert_eq!(asked.iter().filter(|a| **a == place).count(), 1, "{place:?} in {asked:?}");
        }

        // In the last round the follow-ups are asked with the lattice, and their miss stands
        let mut work = kinked_work(&cell);
        advance(&mut work, 3, &settings, bound).unwrap();
        assert_eq!(work.requests.len(), 16 + 12);
        let requests = std::mem::take(&mut work.requests);
        for request in &requests {
            work.result.points[0].insert(key(request.slew, request.load), (kinked(request.load), 4));
        }
        advance(&mut work, 4, &settings, bound).unwrap();
        let group = &work.result.groups[0];
        assert!(work.requests.is_empty() && !group.passes() && group.lattice.len() == 16 * 4);
        assert!(miss_row(&work.result, group).unwrap().contains("quarter error"));
    }

    #[test]
    fn a_split_whose_points_are_all_simulated_is_judged_at_once() {
        let cell = Cell { name: "inv_2".into(), output: "Y".into(), arcs: vec![arc("A", Sense::Negative, &[])] };

        // With the slew axis full at 3 values, every miss splits the load interval, and the follow-ups
        // of round 0 hold every point of the grid that round 1 gives, so the split asks for nothing;
        // the group must still go on to its lattice as the flow's rounds run
        let settings = settings(3, 3);
        let bound = bound(&settings);
        let mut work = kinked_work(&cell);
        let grid = Grid { slews: Axis::new(vec![1.0, 2.0, 4.0]).unwrap(), loads: Axis::new(vec![1.0, 5.0]).unwrap() };
        work.result.points[0] = Points::new();
        for (s, c) in grid.points().into_iter().chain(grid.between().into_iter().map(|p| (p.slew, p.load))) {
            work.result.points[0].insert(key(s, c), (kinked(c), 0));
        }
        work.result.groups[0].grid = grid;
        let round = kinked_rounds(&mut work, &settings, bound);
        let group = &work.result.groups[0];
        assert_eq!((group.grid.slews.values.clone(), group.grid.loads.values.clone()), (vec![1.0, 2.0, 4.0], vec![1.0, 3.0, 5.0]));
        assert!(group.tables.is_some() && group.lattice.len() == 16 * 4, "round {round}: the group stopped with {} lattice checks", group.lattice.len());
        assert!(group.rounds <= settings.rounds, "{}", group.rounds);
    }

    #[test]
    fn written_tables_read_back_with_only_the_points_that_they_use() {
        let cell = Cell { name: "inv_2".into(), output: "Y".into(), arcs: vec![arc("A", Sense::Negative, &[])] };

        // The kinked table through every round: follow-ups, a split, and the lattice of the last grid
        let settings = settings(3, 12);
        let bound = bound(&settings);
        let mut work = kinked_work(&cell);
        let round = kinked_rounds(&mut work, &settings, bound);
        let group = &work.result.groups[0];
        println!("{round} rounds, grid {}x{}, {} checks, {} of them at quarter places", group.grid.slews.len(), group.grid.loads.len(), group.checks.len(), group.checks.iter().filter(|c| c.place.quarter).count());
        assert!(!group.lattice.is_empty() && group.checks.iter().any(|c| c.place.quarter), "{:?}", group.grid);

        // A point of an earlier grid that the last one leaves unused stays out
        let mut used: BTreeSet<(u64, u64)> = group.grid.points().into_iter().map(|(s, c)| key(s, c)).collect();
        used.extend(group.checks.iter().chain(&group.lattice).map(|c| key(c.place.slew, c.place.load)));
        assert!(!used.contains(&key(1.125, 3.0)));
        work.result.points[0].insert(key(1.125, 3.0), (kinked(3.0), 0));
        let text = csv(&work.result).unwrap();
        assert_eq!(text.lines().filter(|l| l.starts_with("point,")).count(), 4 * used.len());

        // The reader takes the file whole, and refuses it with one unused point put back
        let read = tables::parse(&crate::table::Table::parse(&text, "inv_2.csv").unwrap(), bound).unwrap();
        assert_eq!(read.groups[0].tables[1].loads, vec![1e12, 3e12, 5e12]);
        let stale = text.replacen("\ntable,", &format!("\npoint,A,negative_unate,,cell_rise,{:.10},{:.10},0.0200000,,,0\ntable,", ns(1.125), pf(3.0)), 1);
        let err = format!("{:#}", tables::parse(&crate::table::Table::parse(&stale, "inv_2.csv").unwrap(), bound).unwrap_err());
        assert!(err.contains("where no table value, check or lattice record lies"), "{err}");
    }

    #[test]
    fn lattice_misses_are_listed_apart_from_misses_between_grid_points() {
        let mut result = result_with(0.9);
        let lattice = |ratio: f64| Check { ratio, ..result_with(ratio).groups[0].checks[0].clone() };
        let key = "helva-unseen:inv_2/A/negative_unate/tt";
        let listed = |ratio: f64| vec![Listed { key: key.into(), ratio }];

        // Just past the bound at the lattice, the group must be listed under helva-unseen with its ratio
        result.groups[0].lattice = vec![lattice(0.3), lattice(1.004)];
        let row = lattice_miss_row(&result, &result.groups[0]).unwrap();
        assert!(row.starts_with(&format!("{key}  ratio 1.004; cell_fall lattice error")), "{row}");
        assert_eq!(compare_listed(std::slice::from_ref(&result), &[]).len(), 1);
        assert!(compare_listed(std::slice::from_ref(&result), &listed(1.004)).is_empty());
        assert_eq!(compare_listed(std::slice::from_ref(&result), &listed(1.05)).len(), 1);

        // At the bound it passes, and a row for it is stale
        result.groups[0].lattice = vec![lattice(1.0), lattice(0.3)];
        assert!(lattice_miss_row(&result, &result.groups[0]).is_none());
        assert!(compare_listed(std::slice::from_ref(&result), &listed(1.004))[0].contains("passes"));

        // A group that misses between grid points is listed for that alone
        let mut both = result_with(1.2);
        both.groups[0].lattice = vec![lattice(1.5)];
        assert!(lattice_miss_row(&both, &both.groups[0]).is_none());
        let nldm = Listed { key: "helva-nldm:inv_2/A/negative_unate/tt".into(), ratio: 1.2 };
        assert!(compare_listed(std::slice::from_ref(&both), std::slice::from_ref(&nldm)).is_empty());
        let lines = compare_listed(std::slice::from_ref(&both), &[nldm, listed(1.5)[0].clone()]);
        assert!(lines.len() == 1 && lines[0].contains("misses between its grid points"), "{lines:?}");
    }

    #[test]
    fn failed_cell_leaves_no_stale_table() {
        let build = std::env::temp_dir().join(format!("helva-nldm-write-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let stale = build.join("nldm/tt/inv_2.csv");
        std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
        std::fs::write(&stale, "record\n").unwrap();

        // The failed cell's earlier file goes, and nothing is written for it
        let mut failed = result_with(0.5);
        failed.error = Some(anyhow!("deck nldm-tt-inv_2-r0 failed"));
        assert!(write(&build, &[failed]).unwrap().is_empty());
        assert!(!stale.exists());
        let _ = std::fs::remove_dir_all(&build);
    }
}
