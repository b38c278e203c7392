// Reader of the tables that `helva nldm` writes to build/nldm/CORNER/CELL.csv

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use super::grid::{Axis, Bound, Grid, Place, TABLES, Table, check_index};
use crate::kit::Sense;
use crate::table::{Row, Table as Csv};

/// The written tables of one timing group, in ns and pF as the CSV holds them.
#[derive(Clone, Debug)]
pub struct GroupTables {
    pub pin: String,
    pub sense: Sense,
    /// cell_rise, cell_fall, rise_transition and fall_transition, on the group's grid
    pub tables: [Table; 4],
    /// Worst ratio of error to bound between grid points, over centres and index-line midpoints
    pub worst: f64,
    /// Every table at every point of the unseen-point lattice of the grid
    pub lattice: Vec<LatticePoint>,
    /// Side states that the group covers, as the CSV names them (`B=0`)
    pub sides: Vec<String>,
    /// Each side state's own four tables on the group's grid, in the order of `sides`
    pub side_tables: Vec<[Table; 4]>,
    /// Index values that the grid started from, before refinement added any (ns and pF)
    pub first_slews: Vec<f64>,
    pub first_loads: Vec<f64>,
}

impl GroupTables {
    /// `A/negative_unate`
    pub fn label(&self) -> String {
        format!("{}/{}", self.pin, self.sense.liberty())
    }

    /// The greatest ratio that the CSV gives at the lattice.
    pub fn lattice_worst(&self) -> f64 {
        self.lattice.iter().map(|p| p.ratio).fold(0.0, f64::max)
    }

    /// The pending key under which the library leaves this group out, or None where it is written. A
    /// miss between grid points must be listed under `helva-nldm:`, a group that passes there and misses
    /// at the lattice under `helva-unseen:`, and a listed group must miss as listed.
    pub fn left_out(&self, cell: &str, corner: &str, listed: &[String]) -> Result<Option<String>> {
        let between = format!("helva-nldm:{cell}/{}/{corner}", self.label());
        let lattice = format!("helva-unseen:{cell}/{}/{corner}", self.label());
        let (between_miss, lattice_miss) = (self.worst > 1.0, self.lattice_worst() > 1.0);
        match (between_miss, listed.contains(&between), lattice_miss, listed.contains(&lattice)) {
            (false, false, false, false) => Ok(None),
            (true, true, _, false) => Ok(Some(between)),
            (false, false, true, true) => Ok(Some(lattice)),
            (true, false, _, _) => bail!("{between} misses between grid points (ratio {:.3}) and is not listed in signoff/pending", self.worst),
            (false, true, _, _) => bail!("{between} is listed in signoff/pending but passes (ratio {:.3})", self.worst),
            (true, true, _, true) => bail!("{lattice} is listed in signoff/pending, but the group misses between grid points and is listed as {between}"),
            (false, false, true, false) => bail!("{lattice} misses at the lattice (ratio {:.3}) and is not listed in signoff/pending", self.lattice_worst()),
            (false, false, false, true) => bail!("{lattice} is listed in signoff/pending but passes (ratio {:.3})", self.lattice_worst()),
        }
    }
}

/// One table at one lattice point (ns and pF): the greatest of the side states' direct values there,
/// and the interpolation and ratio that the CSV gives.
#[derive(Clone, Debug, PartialEq)]
pub struct LatticePoint {
    pub table: usize,
    pub slew: f64,
    pub load: f64,
    pub value: f64,
    pub interpolated: f64,
    pub ratio: f64,
}

/// One input pin's capacitances in pF.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    pub mean: f64,
}

/// A cell's tables at one corner.
#[derive(Clone, Debug)]
pub struct CellTables {
    pub groups: Vec<GroupTables>,
    pub capacitance: Vec<PinCapacitance>,
}

/// Read one cell's CSV, whose ratios between grid points were taken against `bound`.
pub fn read(path: &Path, bound: Bound) -> Result<CellTables> {
    parse(&Csv::read(path)?, bound)
}

fn sense(text: &str, at: &str) -> Result<Sense> {
    match text {
        "negative_unate" => Ok(Sense::Negative),
        "positive_unate" => Ok(Sense::Positive),
        _ => bail!("{at}: sense {text:?} is neither negative_unate nor positive_unate"),
    }
}

struct Between {
    /// centre, midpoint, quarter or lattice
    kind: String,
    table: usize,
    slew: f64,
    load: f64,
    line: usize,
    value: f64,
    interpolated: f64,
    ratio: f64,
}

// A side state and a place, the slew and load as bits
type SidePlace = (String, u64, u64);

#[derive(Default)]
struct Building {
    slews: Vec<(f64, usize)>,
    loads: Vec<(f64, usize)>,
    values: [BTreeMap<(u64, u64), f64>; 4],
    /// Every side state's simulated values, by table, side and place, with their lines
    points: [BTreeMap<SidePlace, (f64, usize)>; 4],
    /// The round of each side state's point at each place, with the line that first gave it
    rounds: BTreeMap<SidePlace, (usize, usize)>,
    /// Points between grid points: table, place, line, the value, the interpolated value and the ratio
    between: Vec<Between>,
    /// Points of the lattice, in the same form
    lattice: Vec<Between>,
    worst: Option<f64>,
    sides: Vec<String>,
}

impl Building {
    // The greatest of every side state's point of one table at one place (ns)
    fn greatest(&self, table: usize, slew: f64, load: f64, label: &str) -> Result<f64> {
        let mut greatest = f64::NEG_INFINITY;
        for side in &self.sides {
            let point = self.points[table].get(&(side.clone(), slew.to_bits(), load.to_bits()));
            greatest = greatest.max(point.with_context(|| format!("{label} with {side} has no {} point at {slew} ns and {load} pF", TABLES[table]))?.0);
        }
        Ok(greatest)
    }
}

/// Largest difference between an interpolated value that the CSV gives and the interpolation of its
/// table, which both carry 7 decimals of a nanosecond (ns).
const INTERPOLATION_SLACK: f64 = 2e-7;

/// Largest difference between a ratio that the CSV gives and the ratio of its value and interpolated
/// value to the bound, which the rounding of the three to 7 and 4 decimals allows.
const RATIO_SLACK: f64 = 5e-4;

fn list_or_none(items: &[String]) -> String {
    if items.is_empty() { "none".to_string() } else { items.join(", ") }
}

fn round(row: &Row, at: &str) -> Result<usize> {
    let text = row.text("round")?;
    text.trim().parse().with_context(|| format!("{at}: round {text:?} is not a whole number"))
}

// Refuse text in the columns that a record leaves empty
fn blank(row: &Row, at: &str, columns: &[&str]) -> Result<()> {
    for column in columns {
        let text = row.text(column)?;
        if !text.is_empty() {
            bail!("{at}: column {column} holds {text:?}, where a {} record leaves it empty", row.text("record")?);
        }
    }
    Ok(())
}

/// Largest relative difference between a place that the CSV gives and the one that the reader works
/// out from its index. The flow takes its middles in seconds and farads and the reader in ns and pF,
/// so a middle that falls on a tie in the eighth digit may round to either neighbour in the seventh.
const PLACE_SLACK: f64 = 1e-5;

/// Half the last decimal of a ratio as written, and a little more for its binary form. A written
/// ratio this close to a limit of the follow-ups may stand for a ratio on either side of it.
const RATIO_ROUNDING: f64 = 5.0001e-5;

fn same_place(place: &Place, check: &Between) -> bool {
    let near = |a: f64, b: f64| (a - b).abs() <= PLACE_SLACK * a.abs().max(b.abs());
    near(place.slew, check.slew) && near(place.load, check.load)
}

// The check records at each place by table. One at no place of its kind, or a second one of a table
// at a place, fails.
fn by_place<'a>(places: &[Place], checks: &[&'a Between], origin: &str, label: &str, grid: &str, why: &str) -> Result<Vec<[Option<&'a Between>; 4]>> {
    let mut found = vec![[None; 4]; places.len()];
    for &check in checks {
        let (name, line) = (TABLES[check.table], check.line);
        let index = places.iter().position(|p| p.kind() == check.kind && same_place(p, check));
        let index = index.with_context(|| format!("{origin} line {line}: {label} gives a {} check of {name} at {} ns and {} pF, which is {why} its {grid} grid", check.kind, check.slew, check.load))?;
        let slot: &mut Option<&Between> = &mut found[index][check.table];
        if let Some(first) = slot.replace(check) {
            bail!("{origin} line {line}: {label} gives its {} check of {name} at {} ns and {} pF twice, first on line {}", check.kind, check.slew, check.load, first.line);
        }
    }
    Ok(found)
}

// Refuse a place with a table left out
fn complete(places: &[Place], found: &[[Option<&Between>; 4]], origin: &str, label: &str) -> Result<()> {
    for (place, tables) in places.iter().zip(found) {
        if let Some(table) = tables.iter().position(Option::is_none) {
            bail!("{origin}: {label} has no {} check of {} at {} ns and {} pF", place.kind(), TABLES[table], place.slew, place.load);
        }
    }
    Ok(())
}

// Whether a pass with this written ratio asked for follow-ups, or None where the ratio that it rounds
// may lie on either side of a limit
fn asks(ratio: f64, follow_up: f64) -> Option<bool> {
    let (low, high) = (ratio - RATIO_ROUNDING, ratio + RATIO_ROUNDING);
    if low > follow_up && high <= 1.0 {
        Some(true)
    } else if high <= follow_up || low > 1.0 {
        Some(false)
    } else {
        None
    }
}

/// Refuse a group whose checks between grid points are not exactly those that the flow makes on its
/// final grid: every table once at every centre and index-line midpoint, and at every quarter place
/// that a pass above `follow_up` of its bound and within it asks for, and nowhere else. A pass whose
/// written ratio lies on a limit may have asked or not, so its own quarter places stand all or none.
fn check_places(grid: &Grid, checks: &[Between], follow_up: f64, origin: &str, label: &str) -> Result<()> {
    let size = format!("{}x{}", grid.slews.len(), grid.loads.len());

    // Centres and midpoints
    let between = grid.between();
    let records: Vec<&Between> = checks.iter().filter(|c| c.kind != "quarter").collect();
    let found = by_place(&between, &records, origin, label, &size, "no place of")?;
    complete(&between, &found, origin, label)?;

    // Passes that asked for follow-ups, and those that may have
    let mut asked = Vec::new();
    let mut unsure = Vec::new();
    for (place, tables) in between.iter().zip(&found) {
        let answers: Vec<(Option<bool>, usize)> = tables.iter().flatten().map(|c| (asks(c.ratio, follow_up), c.line)).collect();
        if answers.iter().any(|a| a.0 == Some(true)) {
            asked.push(*place);
        } else if let Some(&(_, line)) = answers.iter().find(|a| a.0.is_none()) {
            unsure.push((*place, line));
        }
    }

    // Every place that a pass asked for, then each unsure pass's places beyond those
    let same = |a: &Place, b: &Place| a.slew.to_bits() == b.slew.to_bits() && a.load.to_bits() == b.load.to_bits();
    let mut places = grid.quarter_places(&asked);
    let required = places.len();
    let mut optional = Vec::new();
    for (place, line) in unsure {
        let own: Vec<Place> = grid.quarter_places(&[place]).into_iter().filter(|p| !places[..required].iter().any(|q| same(p, q))).collect();
        for place in &own {
            if !places.iter().any(|q| same(place, q)) {
                places.push(*place);
            }
        }
        optional.push((own, line));
    }
    let records: Vec<&Between> = checks.iter().filter(|c| c.kind == "quarter").collect();
    let found = by_place(&places, &records, origin, label, &size, "no follow-up of a pass on")?;
    complete(&places[..required], &found[..required], origin, label)?;

    // An unsure pass's places stand all together or not at all, each with every table
    let given = |place: &Place| places.iter().zip(&found).any(|(p, tables)| same(p, place) && tables.iter().any(Option::is_some));
    for (place, tables) in places.iter().zip(&found).skip(required) {
        if tables.iter().all(Option::is_none) {
            continue;
        }
        let passes: Vec<&(Vec<Place>, usize)> = optional.iter().filter(|(own, _)| own.iter().any(|p| same(p, place))).collect();
        if !passes.iter().any(|(own, _)| own.iter().all(given)) {
            bail!("{origin}: {label} gives a quarter check at {} ns and {} pF, but not every follow-up of the pass on line {}, whose ratio lies on a limit", place.slew, place.load, passes[0].1);
        }
        complete(std::slice::from_ref(place), std::slice::from_ref(tables), origin, label)?;
    }
    Ok(())
}

/// Parse a cell's CSV. Every group needs its two indices, all four tables with one value at each
/// grid point and nothing else, all four tables once at each centre and index-line midpoint of its
/// grid, at each quarter place that a pass above `bound.follow_up` of its bound asks for and at each
/// point of its grid's lattice, and nowhere else. Each side state gives its points at exactly the
/// places that these use. The value of each check must be the greatest of its side states' points
/// there, and its ratio its error over `bound`. Every pin named needs all three capacitances. An
/// unknown record, table or sense, or text in a column that a record leaves empty, fails.
pub fn parse(csv: &Csv, bound: Bound) -> Result<CellTables> {
    let origin = &csv.origin;
    let mut groups: Vec<((String, Sense), Building)> = Vec::new();
    let mut capacitance: BTreeMap<String, [Option<f64>; 3]> = BTreeMap::new();
    for row in csv.rows() {
        let at = format!("{origin} line {}", row.line());
        let record = row.text("record")?;
        let pin = row.text("pin")?.to_string();
        if pin.is_empty() {
            bail!("{at}: {record} names no pin");
        }
        if record == "capacitance" {
            blank(&row, &at, &["sense", "side", "slew_ns", "load_pf", "interpolated", "ratio", "round"])?;
            let slot = match row.text("table")? {
                "rise_capacitance" => 0,
                "fall_capacitance" => 1,
                "capacitance" => 2,
                other => bail!("{at}: unknown capacitance {other:?}"),
            };
            let value = row.number("value")?;
            if value <= 0.0 {
                bail!("{at}: capacitance of pin {pin} is {value} pF, not positive");
            }
            let entry = capacitance.entry(pin.clone()).or_default();
            if entry[slot].replace(value).is_some() {
                bail!("{at}: pin {pin} gives its {} twice", row.text("table")?);
            }
            continue;
        }
        let key = (pin, sense(row.text("sense")?, &at)?);
        let index = match groups.iter().position(|(k, _)| *k == key) {
            Some(index) => index,
            None => {
                groups.push((key, Building::default()));
                groups.len() - 1
            }
        };
        let group = &mut groups[index].1;
        match record {
            "slew_index" | "load_index" => {
                blank(&row, &at, &["side", "table", "slew_ns", "load_pf", "interpolated", "ratio"])?;
                let axis = if record == "slew_index" { &mut group.slews } else { &mut group.loads };
                axis.push((row.number("value")?, round(&row, &at)?));
            }
            "point" => {
                blank(&row, &at, &["interpolated", "ratio"])?;
                let side = row.text("side")?.to_string();
                let name = row.text("table")?;
                let slot = TABLES.iter().position(|t| *t == name).with_context(|| format!("{at}: unknown table {name:?}"))?;
                let place = (side.clone(), row.number("slew_ns")?.to_bits(), row.number("load_pf")?.to_bits());

                // One simulation gives all four tables of a side state at a place
                let round = round(&row, &at)?;
                let (first, line) = *group.rounds.entry(place.clone()).or_insert((round, row.line()));
                if round != first {
                    bail!("{at}: side {side} gives its {name} at {} ns and {} pF from round {round}, but line {line} gives that point from round {first}", row.text("slew_ns")?, row.text("load_pf")?);
                }
                if group.points[slot].insert(place, (row.number("value")?, row.line())).is_some() {
                    bail!("{at}: side {side} gives its {name} at {} ns and {} pF twice", row.text("slew_ns")?, row.text("load_pf")?);
                }
                if !group.sides.contains(&side) {
                    group.sides.push(side);
                }
            }
            "table" => {
                blank(&row, &at, &["side", "interpolated", "ratio", "round"])?;
                let name = row.text("table")?;
                let slot = TABLES.iter().position(|t| *t == name).with_context(|| format!("{at}: unknown table {name:?}"))?;
                let place = (row.number("slew_ns")?.to_bits(), row.number("load_pf")?.to_bits());
                if group.values[slot].insert(place, row.number("value")?).is_some() {
                    bail!("{at}: {name} gives the point at {} ns and {} pF twice", row.text("slew_ns")?, row.text("load_pf")?);
                }
            }
            "centre" | "midpoint" | "quarter" | "lattice" => {
                blank(&row, &at, &["side", "round"])?;
                let ratio = row.number("ratio")?;
                if ratio.is_sign_negative() {
                    bail!("{at}: ratio {ratio} is negative");
                }
                let name = row.text("table")?;
                let slot = TABLES.iter().position(|t| *t == name).with_context(|| format!("{at}: unknown table {name:?}"))?;
                let list = if record == "lattice" { &mut group.lattice } else { &mut group.between };
                list.push(Between {
                    kind: record.to_string(),
                    table: slot,
                    slew: row.number("slew_ns")?,
                    load: row.number("load_pf")?,
                    line: row.line(),
                    value: row.number("value")?,
                    interpolated: row.number("interpolated")?,
                    ratio,
                });
                if record != "lattice" {
                    group.worst = Some(group.worst.map_or(ratio, |w: f64| w.max(ratio)));
                }
            }
            other => bail!("{at}: unknown record {other:?}"),
        }
    }

    let mut result = Vec::new();
    for ((pin, sense), building) in groups {
        let label = format!("{pin}/{}", sense.liberty());
        let slews: Vec<f64> = building.slews.iter().map(|v| v.0).collect();
        let loads: Vec<f64> = building.loads.iter().map(|v| v.0).collect();
        check_index(&slews, &format!("{origin}: slew index of {label}"))?;
        check_index(&loads, &format!("{origin}: load index of {label}"))?;

        // A value that refinement adds is the middle of an interval whose line an earlier round checked
        for (axis, name, values) in [(0, "slew", &building.slews), (1, "load", &building.loads)] {
            for &(value, round) in values.iter() {
                if round > bound.rounds {
                    bail!("{origin}: {label} gives its {name} index value {value} from round {round}, past the last round that may add one ({})", bound.rounds);
                }
                let on_line = |place: &SidePlace| (if axis == 0 { place.1 } else { place.2 }) == value.to_bits();
                if round > 0 && !building.rounds.iter().any(|(place, (point_round, _))| on_line(place) && *point_round < round) {
                    bail!("{origin}: {label} gives its {name} index value {value} from round {round}, but no point on its line comes from an earlier round");
                }
            }
        }
        let worst = building.worst.with_context(|| format!("{origin}: group {label} has no check between grid points"))?;

        // The lattice of the written grid, each place with all four tables once
        let grid = Grid { slews: Axis::new(slews.clone())?, loads: Axis::new(loads.clone())? };
        let places = grid.lattice().with_context(|| format!("{origin}: lattice of {label}"))?;
        let mut expected: Vec<(usize, u64, u64)> = places.iter().flat_map(|p| (0..4).map(move |t| (t, p.slew.to_bits(), p.load.to_bits()))).collect();
        let mut found: Vec<(usize, u64, u64)> = building.lattice.iter().map(|c| (c.table, c.slew.to_bits(), c.load.to_bits())).collect();
        expected.sort();
        found.sort();
        if found != expected {
            let place = |c: &Between| (c.table, c.slew.to_bits(), c.load.to_bits());
            let strays: Vec<String> = building.lattice.iter().filter(|c| !expected.contains(&place(c))).map(|c| format!("line {}", c.line)).collect();
            let repeated: Vec<String> = building.lattice.iter().enumerate().filter(|(k, c)| building.lattice[..*k].iter().any(|d| place(d) == place(c))).map(|(_, c)| format!("line {}", c.line)).collect();
            bail!("{origin}: {label} gives {} lattice values where its grid's lattice has {} (off the lattice: {}; repeated: {})", found.len(), expected.len(), list_or_none(&strays), list_or_none(&repeated));
        }

        // Checks between grid points, exactly where the flow makes them
        check_places(&grid, &building.between, bound.follow_up, origin, &label)?;

        // Every point lies where a table value, a check or the lattice uses it
        let mut used: BTreeSet<(u64, u64)> = building.values.iter().flat_map(|values| values.keys().copied()).collect();
        used.extend(building.between.iter().chain(&building.lattice).map(|c| (c.slew.to_bits(), c.load.to_bits())));
        for (slot, points) in building.points.iter().enumerate() {
            if let Some(((side, slew, load), (_, line))) = points.iter().find(|((_, slew, load), _)| !used.contains(&(*slew, *load))) {
                let (slew, load) = (f64::from_bits(*slew), f64::from_bits(*load));
                let with = if side.is_empty() { String::new() } else { format!(" with {side}") };
                bail!("{origin} line {line}: {label}{with} gives a {} point at {slew} ns and {load} pF, where no table value, check or lattice record lies", TABLES[slot]);
            }
        }

        // The tables, each value the greatest over the side states
        let mut tables = Vec::new();
        for (slot, (name, values)) in TABLES.iter().zip(&building.values).enumerate() {
            if values.len() != slews.len() * loads.len() {
                bail!("{origin}: {name} of {label} has {} values on a {}x{} grid", values.len(), slews.len(), loads.len());
            }
            let mut rows = Vec::new();
            for slew in &slews {
                let mut row = Vec::new();
                for load in &loads {
                    let value = *values.get(&(slew.to_bits(), load.to_bits())).with_context(|| format!("{origin}: {name} of {label} has no value at {slew} ns and {load} pF"))?;

                    // The table holds the greatest over the side states, point by point
                    let greatest = building.greatest(slot, *slew, *load, &label).with_context(|| origin.clone())?;
                    if value != greatest {
                        bail!("{origin}: {name} of {label} is {value} at {slew} ns and {load} pF, but the greatest of its side states' points there is {greatest}");
                    }
                    row.push(value);
                }
                rows.push(row);
            }
            tables.push(Table::new(slews.clone(), loads.clone(), rows).with_context(|| format!("{origin}: {name} of {label}"))?);
        }
        let tables: [Table; 4] = tables.try_into().expect("four tables");

        // Every point between grid points and of the lattice was judged against this table, with the
        // slowest side state
        for check in building.between.iter().chain(&building.lattice) {
            let (name, line, slew, load) = (TABLES[check.table], check.line, check.slew, check.load);
            let interpolated = tables[check.table].interpolate(slew, load).with_context(|| format!("{origin} line {line}"))?;
            if (interpolated - check.interpolated).abs() > INTERPOLATION_SLACK {
                bail!("{origin} line {line}: {name} of {label} interpolates to {interpolated:.7} ns at {slew} ns and {load} pF, but the line gives {}", check.interpolated);
            }
            let greatest = building.greatest(check.table, slew, load, &label).with_context(|| format!("{origin} line {line}"))?;
            if check.value != greatest {
                bail!("{origin} line {line}: {name} of {label} is judged at {} ns at {slew} ns and {load} pF, but the greatest of its side states' points there is {greatest}", check.value);
            }
            let ratio = (check.interpolated - check.value).abs() * 1e-9 / bound.at(check.value * 1e-9);
            if (ratio - check.ratio).abs() > RATIO_SLACK {
                bail!("{origin} line {line}: {name} of {label} gives a ratio of {}, but its error over the bound is {ratio:.4}", check.ratio);
            }
        }
        // Each side state's own tables at the grid points, which the checks above found complete
        let mut side_tables = Vec::new();
        for side in &building.sides {
            let mut own = Vec::new();
            for (slot, name) in TABLES.iter().enumerate() {
                let rows = slews
                    .iter()
                    .map(|slew| loads.iter().map(|load| building.points[slot].get(&(side.clone(), slew.to_bits(), load.to_bits())).map(|p| p.0).with_context(|| format!("{origin}: {label} with {side} has no {name} point at {slew} ns and {load} pF"))).collect::<Result<Vec<f64>>>())
                    .collect::<Result<Vec<Vec<f64>>>>()?;
                own.push(Table::new(slews.clone(), loads.clone(), rows).with_context(|| format!("{origin}: {name} of {label} with {side}"))?);
            }
            side_tables.push(own.try_into().expect("four tables"));
        }
        let first = |axis: &[(f64, usize)]| axis.iter().filter(|v| v.1 == 0).map(|v| v.0).collect();
        let lattice = building.lattice.iter().map(|c| LatticePoint { table: c.table, slew: c.slew, load: c.load, value: c.value, interpolated: c.interpolated, ratio: c.ratio }).collect();
        result.push(GroupTables { pin, sense, tables, worst, lattice, sides: building.sides, side_tables, first_slews: first(&building.slews), first_loads: first(&building.loads) });
    }
    if result.is_empty() {
        bail!("{origin} holds no timing group");
    }
    let mut pins = Vec::new();
    for (pin, [rise, fall, mean]) in capacitance {
        match (rise, fall, mean) {
            (Some(rise), Some(fall), Some(mean)) => pins.push(PinCapacitance { pin, rise, fall, mean }),
            _ => bail!("{origin}: pin {pin} lacks one of rise_capacitance, fall_capacitance and capacitance"),
        }
    }
    Ok(CellTables { groups: result, capacitance: pins })
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "record,pin,sense,side,table,slew_ns,load_pf,value,interpolated,ratio,round\n";

    const BOUND: Bound = Bound { pct: 5.0, seconds: 2e-12, follow_up: 0.75, rounds: 5 };

    // A ratio as the flow writes it, from values in ns
    fn ratio(value: f64, interpolated: f64) -> f64 {
        (interpolated - value).abs() * 1e-9 / BOUND.at(value * 1e-9)
    }

    // The plane of every table between grid points, which the tables give exactly (ns)
    fn plane(table: usize, slew: f64, load: f64) -> f64 {
        0.01 * (table + 1) as f64 + 0.1 * (slew - 0.01) / 0.09 + 0.2 * (load - 0.001) / 0.009
    }

    // Places between grid points as written: the centre, the midpoints on the slew lines and on the
    // load lines, the quarter places of the centre and those of the midpoint at 0.01 ns
    const BETWEEN: [(&str, &str, &str); 5] = [("centre", "0.055", "0.0055"), ("midpoint", "0.01", "0.0055"), ("midpoint", "0.1", "0.0055"), ("midpoint", "0.055", "0.001"), ("midpoint", "0.055", "0.01")];
    const CENTRE_QUARTERS: [(&str, &str); 8] = [("0.0325", "0.00325"), ("0.0325", "0.0055"), ("0.0325", "0.00775"), ("0.055", "0.00325"), ("0.055", "0.00775"), ("0.0775", "0.00325"), ("0.0775", "0.0055"), ("0.0775", "0.00775")];
    const MIDPOINT_QUARTERS: [(&str, &str); 2] = [("0.01", "0.00325"), ("0.01", "0.00775")];

    // Two side states on a 2x2 grid: B=0 gives the table, B=1 a little less. Between grid points they
    // follow the plane, but for cell_fall at `centre` ns in the middle of the grid, where the table
    // interpolates to 0.17 ns, and cell_rise at `midpoint` ns in the middle of the first slew line,
    // where it interpolates to 0.11 ns. `followed` writes the quarter places of these two.
    fn text_following(centre: f64, midpoint: f64, followed: [bool; 2]) -> String {
        let mut text = String::from(HEADER);
        for s in ["0.01", "0.1"] {
            text += &format!("slew_index,A,negative_unate,,,,,{s},,,0\n");
        }
        text += "load_index,A,negative_unate,,,,,0.001,,,0\n";
        text += "load_index,A,negative_unate,,,,,0.01,,,1\n";

        // Every check place with its kind and its four values
        let mut places: Vec<(&str, &str, &str)> = BETWEEN.to_vec();
        for (quarters, follow) in [(&CENTRE_QUARTERS[..], followed[0]), (&MIDPOINT_QUARTERS[..], followed[1])] {
            places.extend(quarters.iter().filter(|_| follow).map(|&(s, c)| ("quarter", s, c)));
        }
        let simulated = |table: usize, s: &str, c: &str| match (table, s, c) {
            (1, "0.055", "0.0055") => centre,
            (0, "0.01", "0.0055") => midpoint,
            _ => plane(table, s.parse().unwrap(), c.parse().unwrap()),
        };

        let value = |k: usize, i: usize, j: usize| 0.01 * (k + 1) as f64 + 0.1 * i as f64 + 0.2 * j as f64;
        for (side, less) in [("B=0", 0.0), ("B=1", 0.001)] {
            for (k, table) in TABLES.iter().enumerate() {
                for (i, s) in ["0.01", "0.1"].iter().enumerate() {
                    for (j, c) in ["0.001", "0.01"].iter().enumerate() {
                        text += &format!("point,A,negative_unate,{side},{table},{s},{c},{:.4},,,0\n", value(k, i, j) - less);
                    }
                }
                for &(_, s, c) in &places {
                    text += &format!("point,A,negative_unate,{side},{table},{s},{c},{:.7},,,1\n", simulated(k, s, c) - less);
                }
            }
        }
        for (k, table) in TABLES.iter().enumerate() {
            for (i, s) in ["0.01", "0.1"].iter().enumerate() {
                for (j, c) in ["0.001", "0.01"].iter().enumerate() {
                    text += &format!("table,A,negative_unate,,{table},{s},{c},{:.4},,,\n", value(k, i, j));
                }
            }
        }
        // The lattice, where the table is exact
        let grid = Grid { slews: Axis::new(vec![0.01, 0.1]).unwrap(), loads: Axis::new(vec![0.001, 0.01]).unwrap() };
        for place in grid.lattice().unwrap() {
            for (k, table) in TABLES.iter().enumerate() {
                let exact = plane(k, place.slew, place.load);
                for (side, less) in [("B=0", 0.0), ("B=1", 0.001)] {
                    text += &format!("point,A,negative_unate,{side},{table},{:.10},{:.10},{:.7},,,4\n", place.slew, place.load, exact - less);
                }
                text += &format!("lattice,A,negative_unate,,{table},{:.10},{:.10},{exact:.7},{exact:.7},0.0000,\n", place.slew, place.load);
            }
        }
        for &(kind, s, c) in &places {
            for (k, table) in TABLES.iter().enumerate() {
                let written: f64 = format!("{:.7}", simulated(k, s, c)).parse().unwrap();
                let exact = plane(k, s.parse().unwrap(), c.parse().unwrap());
                text += &format!("{kind},A,negative_unate,,{table},{s},{c},{written:.7},{exact:.7},{:.4},\n", ratio(written, exact));
            }
        }
        for (name, value) in [("rise_capacitance", "0.002"), ("fall_capacitance", "0.0022"), ("capacitance", "0.0021")] {
            text += &format!("capacitance,A,,,{name},,,{value},,,\n");
        }
        text
    }

    // The flow's own follow-ups: the quarter places of a pass above 0.75 of its bound and within it
    fn text_with(centre: f64, midpoint: f64) -> String {
        let asks = |value: f64, interpolated: f64| {
            let ratio = ratio(format!("{value:.7}").parse().unwrap(), interpolated);
            ratio > 0.75 && ratio <= 1.0
        };
        text_following(centre, midpoint, [asks(centre, 0.17), asks(midpoint, 0.11)])
    }

    // The centre at 0.5714 of the bound and the midpoint at 0.8696
    fn text() -> String {
        text_with(0.175, 0.115)
    }

    fn parsed(text: &str) -> Result<CellTables> {
        parse(&Csv::parse(text, "t.csv")?, BOUND)
    }

    #[test]
    fn reads_tables_checks_and_capacitance() {
        let cell = parsed(&text()).unwrap();
        let group = &cell.groups[0];
        assert_eq!(group.label(), "A/negative_unate");
        assert_eq!(group.worst, 0.8696);
        assert_eq!(group.sides, vec!["B=0".to_string(), "B=1".to_string()]);
        assert_eq!((group.first_slews.clone(), group.first_loads.clone()), (vec![0.01, 0.1], vec![0.001]));
        assert_eq!(group.tables[1].values, vec![vec![0.02, 0.22], vec![0.12, 0.32]]);
        assert_eq!(group.tables[3].loads, vec![0.001, 0.01]);

        // Each side state keeps its own tables: B=0 gives the written one, B=1 lies 0.001 ns below it
        assert_eq!(group.side_tables.len(), 2);
        assert_eq!(group.side_tables[0][1], group.tables[1]);
        for (own, written) in group.side_tables[1][1].values.iter().flatten().zip(group.tables[1].values.iter().flatten()) {
            assert!((written - own - 0.001).abs() < 1e-12, "{own} against {written}");
        }
        assert_eq!(cell.capacitance, vec![PinCapacitance { pin: "A".into(), rise: 0.002, fall: 0.0022, mean: 0.0021 }]);
    }

    #[test]
    fn ratio_just_inside_and_just_past_its_slack() {
        // The centre's ratio is 0.571429 by its values: 0.5718 is 0.00037 off, 0.5720 is 0.00057 off
        parsed(&text().replace(",0.5714,", ",0.5718,")).unwrap();
        assert!(parsed(&text().replace(",0.5714,", ",0.5720,")).is_err());
        assert!(parsed(&text().replace(",0.5714,", ",0.5708,")).is_err());
    }

    #[test]
    fn index_rounds_past_the_limit_or_before_their_line_fail() {
        // The load 0.01 pF comes from round 1, and its grid points from round 0
        let whole = text();
        parsed(&whole.replace("load_index,A,negative_unate,,,,,0.01,,,1", "load_index,A,negative_unate,,,,,0.01,,,5")).unwrap();
        let past = parsed(&whole.replace("load_index,A,negative_unate,,,,,0.01,,,1", "load_index,A,negative_unate,,,,,0.01,,,6")).unwrap_err();
        assert!(format!("{past:#}").contains("past the last round that may add one (5)"), "{past:#}");

        // Its grid points moved to round 1, the round that added the load
        let late: String = whole
            .lines()
            .map(|line| {
                let fields: Vec<&str> = line.split(',').collect();
                if fields[0] == "point" && fields[6] == "0.01" { format!("{},1\n", fields[..10].join(",")) } else { format!("{line}\n") }
            })
            .collect();
        let err = parsed(&late).unwrap_err();
        assert!(format!("{err:#}").contains("no point on its line comes from an earlier round"), "{err:#}");
    }

    #[test]
    fn worst_ratio_is_the_greatest_in_either_order() {
        // The centre, which comes first, now misses at 0.02 / 0.0095 of the bound
        assert_eq!(parsed(&text_with(0.19, 0.115)).unwrap().groups[0].worst, 2.1053);
    }

    // The first lattice row of a CSV, with its newline
    fn lattice_row(text: &str) -> String {
        format!("{}\n", text.lines().find(|l| l.starts_with("lattice,")).unwrap())
    }

    // The first lattice row judged with the faster side state's value, 0.001 ns less
    fn faster_lattice_row(text: &str) -> String {
        let row = lattice_row(text);
        let mut fields: Vec<String> = row.trim_end().split(',').map(str::to_string).collect();
        fields[7] = format!("{:.7}", fields[7].parse::<f64>().unwrap() - 0.001);
        format!("{}\n", fields.join(","))
    }

    // A CSV without the first line that begins with `start`
    fn without(text: &str, start: &str) -> String {
        let line = text.lines().find(|l| l.starts_with(start)).unwrap_or_else(|| panic!("no line begins with {start}"));
        text.replacen(&format!("{line}\n"), "", 1)
    }

    #[test]
    fn incomplete_or_garbled_tables_fail() {
        let whole = text();
        let cases = [
            whole.replace("table,A,negative_unate,,fall_transition,0.1,0.01,", "table,A,negative_unate,,fall_transition,0.2,0.01,"),
            whole.replacen("table,A,negative_unate,,cell_rise,0.01,0.001,0.0100,,,\n", "", 1),
            whole.replace("table,A,negative_unate,,cell_fall,0.01,0.001,0.0200", "table,A,negative_unate,,cell_fall,0.01,0.001,x"),
            whole.replace("load_index,A,negative_unate,,,,,0.01,,,1\n", "load_index,A,negative_unate,,,,,0.0001,,,1\n"),
            whole.replace("centre,", "corner,"),
            whole.replace("negative_unate,,cell_rise,0.01,0.0055", "negative,,cell_rise,0.01,0.0055"),
            whole.replace("capacitance,A,,,capacitance,,,0.0021,,,\n", ""),
            whole.lines().filter(|l| !["centre,", "midpoint,", "quarter,"].iter().any(|kind| l.starts_with(kind))).map(|l| format!("{l}\n")).collect(),
            whole.replace("table,A,negative_unate,,cell_fall,0.01,0.001,0.0200,,,", "table,A,negative_unate,,cell_fall,0.01,0.001,0.0200,,"),
            // A table value that is not the greatest of its side states, either way
            whole.replace("table,A,negative_unate,,cell_fall,0.1,0.01,0.3200", "table,A,negative_unate,,cell_fall,0.1,0.01,0.3520"),
            whole.replace("table,A,negative_unate,,cell_fall,0.1,0.01,0.3200", "table,A,negative_unate,,cell_fall,0.1,0.01,0.3190"),
            // A side state without one point
            without(&whole, "point,A,negative_unate,B=1,rise_transition,0.1,0.001,"),
            // An interpolated value that the table does not give
            whole.replace("0.1750000,0.1700000,0.5714", "0.1750000,0.1710000,0.5714"),
            // A point between judged with the faster side state, with its ratio worked out from it
            whole.replace("0.1750000,0.1700000,0.5714", &format!("0.1740000,0.1700000,{:.4}", ratio(0.174, 0.17))),
            // A ratio understated, or a side state without its point between
            whole.replace("0.1750000,0.1700000,0.5714", "0.1750000,0.1700000,0.4000"),
            without(&whole, "point,A,negative_unate,B=1,cell_rise,0.01,0.0055,"),
            whole.replace("slew_index,A,negative_unate,,,,,0.1,,,0", "slew_index,A,negative_unate,,,,,0.1,,,first"),
            // A lattice value that is not the greatest of its side states, a lattice row dropped or repeated
            whole.replacen(&lattice_row(&whole), &faster_lattice_row(&whole), 1),
            whole.replacen(&lattice_row(&whole), "", 1),
            whole.replacen(&lattice_row(&whole), &format!("{0}{0}", lattice_row(&whole)), 1),
            HEADER.to_string(),
        ];
        for (k, case) in cases.iter().enumerate() {
            let err = parsed(case).err().unwrap_or_else(|| panic!("case {k} was read"));
            println!("case {k}: {err:#}");
        }
    }

    // Each case fails, and its message names the fault
    fn fails_naming(cases: &[(String, &str)]) {
        for (k, (case, says)) in cases.iter().enumerate() {
            let err = parsed(case).err().map(|e| format!("{e:#}")).unwrap_or_else(|| panic!("case {k} was read"));
            println!("case {k}: {err}");
            assert!(err.contains(says), "case {k} does not say {says:?}: {err}");
        }
    }

    // Lines of both side states' four points at a place, and the given kind of check of each table
    fn checked_at(kind: &str, slew: f64, load: f64) -> String {
        let mut text = String::new();
        for (k, table) in TABLES.iter().enumerate() {
            let exact = plane(k, slew, load);
            for (side, less) in [("B=0", 0.0), ("B=1", 0.001)] {
                text += &format!("point,A,negative_unate,{side},{table},{slew},{load},{:.7},,,1\n", exact - less);
            }
            text += &format!("{kind},A,negative_unate,,{table},{slew},{load},{exact:.7},{exact:.7},0.0000,\n");
        }
        text
    }

    #[test]
    fn missing_doubled_or_stray_checks_fail() {
        let whole = text();
        let doubled = |start: &str| {
            let line = whole.lines().find(|l| l.starts_with(start)).unwrap();
            whole.replacen(line, &format!("{line}\n{line}"), 1)
        };
        let no_quarter_place: String = whole.lines().filter(|l| !l.starts_with("quarter,A,negative_unate,,") || !l.contains(",0.01,0.00325,")).map(|l| format!("{l}\n")).collect();
        fails_naming(&[
            // A centre, a midpoint, the midpoint of the close pass, one quarter check or a whole quarter place left out
            (without(&whole, "centre,A,negative_unate,,cell_fall,"), "has no centre check of cell_fall at 0.055 ns and 0.0055 pF"),
            (without(&whole, "midpoint,A,negative_unate,,fall_transition,0.055,0.01,"), "has no midpoint check of fall_transition at 0.055 ns and 0.01 pF"),
            (without(&whole, "midpoint,A,negative_unate,,cell_rise,0.01,0.0055,"), "has no midpoint check of cell_rise at 0.01 ns and 0.0055 pF"),
            (without(&whole, "quarter,A,negative_unate,,rise_transition,0.01,0.00775,"), "has no quarter check of rise_transition at 0.01 ns and 0.00775 pF"),
            (no_quarter_place, "has no quarter check of cell_rise at 0.01 ns and 0.00325 pF"),
            // A check where the grid has no such place, or no pass asks for a follow-up
            (whole.clone() + &checked_at("centre", 0.03, 0.0055), "gives a centre check of cell_rise at 0.03 ns and 0.0055 pF, which is no place of its 2x2 grid"),
            (whole.replace("midpoint,A,negative_unate,,cell_fall,0.055,0.001,", "centre,A,negative_unate,,cell_fall,0.055,0.001,"), "gives a centre check of cell_fall at 0.055 ns and 0.001 pF, which is no place of its 2x2 grid"),
            (whole.clone() + &checked_at("quarter", 0.0325, 0.00325), "gives a quarter check of cell_rise at 0.0325 ns and 0.00325 pF, which is no follow-up of a pass on its 2x2 grid"),
            // A check given twice
            (doubled("centre,A,negative_unate,,fall_transition,"), "gives its centre check of fall_transition at 0.055 ns and 0.0055 pF twice, first on line"),
            (doubled("quarter,A,negative_unate,,cell_fall,0.01,0.00325,"), "gives its quarter check of cell_fall at 0.01 ns and 0.00325 pF twice"),
        ]);
    }

    #[test]
    fn unused_points_and_unread_fields_fail() {
        let whole = text();

        // An earlier round's place that the final grid left behind, whatever its value
        let earlier: String = checked_at("centre", 0.0325, 0.001).lines().filter(|l| l.starts_with("point,")).map(|l| format!("{l}\n")).collect();
        let negative_zero = earlier.replacen(",0.0325,0.001,0.0350000,", ",0.0325,0.001,-0,", 1);
        assert_ne!(earlier, negative_zero);
        fails_naming(&[
            (whole.clone() + &earlier, "A/negative_unate with B=0 gives a cell_rise point at 0.0325 ns and 0.001 pF, where no table value, check or lattice record lies"),
            (whole.clone() + &negative_zero, "at 0.0325 ns and 0.001 pF, where no table value, check or lattice record lies"),
            // A point moved to another load, or its slew set to -0
            (whole.replace("point,A,negative_unate,B=0,cell_fall,0.1,0.001,", "point,A,negative_unate,B=0,cell_fall,0.1,0.0729,"), "with B=0 gives a cell_fall point at 0.1 ns and 0.0729 pF, where no"),
            (whole.replace("point,A,negative_unate,B=1,cell_fall,0.1,0.01,", "point,A,negative_unate,B=1,cell_fall,-0,0.01,"), "with B=1 gives a cell_fall point at -0 ns and 0.01 pF, where no"),
            // A point's round that is not a whole number or not that of its other tables, a ratio of -0,
            // and text where a record leaves a column empty
            (whole.replacen("point,A,negative_unate,B=0,cell_rise,0.01,0.001,0.0100,,,0", "point,A,negative_unate,B=0,cell_rise,0.01,0.001,0.0100,,,NaN", 1), "round \"NaN\" is not a whole number"),
            (whole.replacen("point,A,negative_unate,B=1,fall_transition,0.1,0.01,0.3390,,,0", "point,A,negative_unate,B=1,fall_transition,0.1,0.01,0.3390,,,2", 1), "gives its fall_transition at 0.1 ns and 0.01 pF from round 2, but line"),
            (whole.replacen(&lattice_row(&whole), &lattice_row(&whole).replace(",0.0000,", ",-0,"), 1), "ratio -0 is negative"),
            (whole.replacen("table,A,negative_unate,,cell_rise,0.01,0.001,0.0100,,,", "table,A,negative_unate,,cell_rise,0.01,0.001,0.0100,,,1", 1), "column round holds \"1\", where a table record leaves it empty"),
            (whole.replacen("centre,A,negative_unate,,", "centre,A,negative_unate,B=0,", 1), "column side holds \"B=0\", where a centre record leaves it empty"),
        ]);
    }

    // The value that lies `ratio` times the bound above the interpolation, as written (ns)
    fn above(interpolated: f64, ratio: f64) -> f64 {
        format!("{:.7}", interpolated / (1.0 - 0.05 * ratio)).parse().unwrap()
    }

    #[test]
    fn follow_ups_just_inside_and_just_past_each_limit() {
        println!("the midpoint just past and just inside 0.75 of its bound, and the centre at its bound");
        let midpoint = |ratio: f64, followed: bool| text_following(0.175, above(0.11, ratio), [false, followed]);
        let centre = |ratio: f64, followed: bool| text_following(above(0.17, ratio), 0.115, [followed, true]);
        for (text, written) in [(midpoint(0.7501, true), ",0.7501,"), (midpoint(0.7499, true), ",0.7499,"), (midpoint(0.75, true), ",0.7500,"), (centre(0.9999, true), ",0.9999,"), (centre(1.0001, true), ",1.0001,"), (centre(1.0, true), ",1.0000,")] {
            assert!(text.contains(written), "{written}");
        }

        // Just past the share a pass is followed up, just inside it not; within the bound it is, just
        // past it not
        parsed(&midpoint(0.7501, true)).unwrap();
        parsed(&midpoint(0.7499, false)).unwrap();
        parsed(&centre(0.9999, true)).unwrap();
        parsed(&centre(1.0001, false)).unwrap();
        fails_naming(&[
            (midpoint(0.7501, false), "has no quarter check of cell_rise at 0.01 ns and 0.00325 pF"),
            (midpoint(0.7499, true), "gives a quarter check of cell_rise at 0.01 ns and 0.00325 pF, which is no follow-up of a pass"),
            (centre(0.9999, false), "has no quarter check of cell_rise at 0.0325 ns and 0.00325 pF"),
            (centre(1.0001, true), "gives a quarter check of cell_rise at 0.0325 ns and 0.00325 pF, which is no follow-up of a pass"),
        ]);

        // A ratio written on a limit may stand for either side of it, so its quarter places stand all
        // or none
        for text in [midpoint(0.75, true), midpoint(0.75, false), centre(1.0, true), centre(1.0, false)] {
            parsed(&text).unwrap();
        }
        let part: String = midpoint(0.75, true).lines().filter(|l| !(l.starts_with("quarter,") && l.contains(",0.01,0.00775,"))).map(|l| format!("{l}\n")).collect();
        fails_naming(&[(part, "gives a quarter check at 0.01 ns and 0.00325 pF, but not every follow-up of the pass on line")]);
    }
}
