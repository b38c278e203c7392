// Reader of the tables that `helva nldm` writes to build/nldm/CORNER/CELL.csv

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

use super::grid::{Axis, Bound, Grid, TABLES, Table, check_index};
use crate::kit::Sense;
use crate::table::Table as Csv;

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
    table: usize,
    slew: f64,
    load: f64,
    line: usize,
    value: f64,
    interpolated: f64,
    ratio: f64,
}

#[derive(Default)]
struct Building {
    slews: Vec<(f64, usize)>,
    loads: Vec<(f64, usize)>,
    values: [BTreeMap<(u64, u64), f64>; 4],
    /// Every side state's simulated values, by table, side and place
    points: [BTreeMap<(String, u64, u64), f64>; 4],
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
            greatest = greatest.max(*point.with_context(|| format!("{label} with {side} has no {} point at {slew} ns and {load} pF", TABLES[table]))?);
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

fn round(row: &crate::table::Row, at: &str) -> Result<usize> {
    let text = row.text("round")?;
    text.trim().parse().with_context(|| format!("{at}: round {text:?} is not a whole number"))
}

/// Parse a cell's CSV. Every group needs its two indices, all four tables with one value at each
/// grid point and nothing else, at least one check between grid points and all four tables at each
/// point of its grid's lattice and nowhere else. The value of each check must be the greatest of its
/// side states' points there, and its ratio its error over `bound`. Every pin named needs all three
/// capacitances. An unknown record, table or sense fails.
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
            "slew_index" => group.slews.push((row.number("value")?, round(&row, &at)?)),
            "load_index" => group.loads.push((row.number("value")?, round(&row, &at)?)),
            "point" => {
                let side = row.text("side")?.to_string();
                let name = row.text("table")?;
                let slot = TABLES.iter().position(|t| *t == name).with_context(|| format!("{at}: unknown table {name:?}"))?;
                let place = (side.clone(), row.number("slew_ns")?.to_bits(), row.number("load_pf")?.to_bits());
                if group.points[slot].insert(place, row.number("value")?).is_some() {
                    bail!("{at}: side {side} gives its {name} at {} ns and {} pF twice", row.text("slew_ns")?, row.text("load_pf")?);
                }
                if !group.sides.contains(&side) {
                    group.sides.push(side);
                }
            }
            "table" => {
                let name = row.text("table")?;
                let slot = TABLES.iter().position(|t| *t == name).with_context(|| format!("{at}: unknown table {name:?}"))?;
                let place = (row.number("slew_ns")?.to_bits(), row.number("load_pf")?.to_bits());
                if group.values[slot].insert(place, row.number("value")?).is_some() {
                    bail!("{at}: {name} gives the point at {} ns and {} pF twice", row.text("slew_ns")?, row.text("load_pf")?);
                }
            }
            "centre" | "midpoint" | "quarter" | "lattice" => {
                let ratio = row.number("ratio")?;
                if ratio < 0.0 {
                    bail!("{at}: ratio {ratio} is negative");
                }
                let name = row.text("table")?;
                let slot = TABLES.iter().position(|t| *t == name).with_context(|| format!("{at}: unknown table {name:?}"))?;
                let list = if record == "lattice" { &mut group.lattice } else { &mut group.between };
                list.push(Between {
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
        let worst = building.worst.with_context(|| format!("{origin}: group {label} has no check between grid points"))?;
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
        let first = |axis: &[(f64, usize)]| axis.iter().filter(|v| v.1 == 0).map(|v| v.0).collect();
        let lattice = building.lattice.iter().map(|c| LatticePoint { table: c.table, slew: c.slew, load: c.load, value: c.value, interpolated: c.interpolated, ratio: c.ratio }).collect();
        result.push(GroupTables { pin, sense, tables, worst, lattice, sides: building.sides, first_slews: first(&building.slews), first_loads: first(&building.loads) });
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

    const BOUND: Bound = Bound { pct: 5.0, seconds: 2e-12 };

    // A ratio as the flow writes it, from values in ns
    fn ratio(value: f64, interpolated: f64) -> f64 {
        (interpolated - value).abs() * 1e-9 / BOUND.at(value * 1e-9)
    }

    // Two side states on a 2x2 grid: B=0 gives the table, B=1 a little less. cell_fall is simulated at
    // `centre` ns in the middle of the grid, where the table interpolates to 0.17 ns, and cell_rise at
    // `midpoint` ns in the middle of the first slew line, where it interpolates to 0.11 ns.
    fn text_with(centre: f64, midpoint: f64) -> String {
        let mut text = String::from(HEADER);
        for s in ["0.01", "0.1"] {
            text += &format!("slew_index,A,negative_unate,,,,,{s},,,0\n");
        }
        text += "load_index,A,negative_unate,,,,,0.001,,,0\n";
        text += "load_index,A,negative_unate,,,,,0.01,,,1\n";
        let value = |k: usize, i: usize, j: usize| 0.01 * (k + 1) as f64 + 0.1 * i as f64 + 0.2 * j as f64;
        for (side, less) in [("B=0", 0.0), ("B=1", 0.001)] {
            for (k, table) in TABLES.iter().enumerate() {
                for (i, s) in ["0.01", "0.1"].iter().enumerate() {
                    for (j, c) in ["0.001", "0.01"].iter().enumerate() {
                        text += &format!("point,A,negative_unate,{side},{table},{s},{c},{:.4},,,0\n", value(k, i, j) - less);
                    }
                }
            }
            text += &format!("point,A,negative_unate,{side},cell_fall,0.055,0.0055,{:.4},,,0\n", centre - less);
            text += &format!("point,A,negative_unate,{side},cell_rise,0.01,0.0055,{:.4},,,0\n", midpoint - less);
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
            let (u, v) = ((place.slew - 0.01) / 0.09, (place.load - 0.001) / 0.009);
            for (k, table) in TABLES.iter().enumerate() {
                let exact = 0.01 * (k + 1) as f64 + 0.1 * u + 0.2 * v;
                for (side, less) in [("B=0", 0.0), ("B=1", 0.001)] {
                    text += &format!("point,A,negative_unate,{side},{table},{:.10},{:.10},{:.7},,,4\n", place.slew, place.load, exact - less);
                }
                text += &format!("lattice,A,negative_unate,,{table},{:.10},{:.10},{exact:.7},{exact:.7},0.0000,\n", place.slew, place.load);
            }
        }
        text += &format!("centre,A,negative_unate,,cell_fall,0.055,0.0055,{centre:.4},0.1700000,{:.4},\n", ratio(centre, 0.17));
        text += &format!("midpoint,A,negative_unate,,cell_rise,0.01,0.0055,{midpoint:.4},0.1100000,{:.4},\n", ratio(midpoint, 0.11));
        for (name, value) in [("rise_capacitance", "0.002"), ("fall_capacitance", "0.0022"), ("capacitance", "0.0021")] {
            text += &format!("capacitance,A,,,{name},,,{value},,,\n");
        }
        text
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
            whole.replace("midpoint,A,negative_unate,,cell_rise,0.01,0.0055,0.1150,0.1100000,0.8696,\n", "").replace("centre,A,negative_unate,,cell_fall,0.055,0.0055,0.1750,0.1700000,0.5714,\n", ""),
            whole.replace("table,A,negative_unate,,cell_fall,0.01,0.001,0.0200,,,", "table,A,negative_unate,,cell_fall,0.01,0.001,0.0200,,"),
            // A table value that is not the greatest of its side states, either way
            whole.replace("table,A,negative_unate,,cell_fall,0.1,0.01,0.3200", "table,A,negative_unate,,cell_fall,0.1,0.01,0.3520"),
            whole.replace("table,A,negative_unate,,cell_fall,0.1,0.01,0.3200", "table,A,negative_unate,,cell_fall,0.1,0.01,0.3190"),
            // A side state without one point
            whole.replacen("point,A,negative_unate,B=1,rise_transition,0.1,0.001,", "point,A,negative_unate,B=1,rise_transition,0.1,0.0011,", 1),
            // An interpolated value that the table does not give
            whole.replace("0.1750,0.1700000,0.5714", "0.1750,0.1710000,0.5714"),
            // A point between judged with the faster side state, with its ratio worked out from it
            whole.replace("0.1750,0.1700000,0.5714", &format!("0.1740,0.1700000,{:.4}", ratio(0.174, 0.17))),
            // A ratio understated, or a side state without its point between
            whole.replace("0.1750,0.1700000,0.5714", "0.1750,0.1700000,0.4000"),
            whole.replace("point,A,negative_unate,B=1,cell_rise,0.01,0.0055,", "point,A,negative_unate,B=1,cell_rise,0.01,0.0056,"),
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
}
