// Side states of multi-state groups against the written table, at the slew and load that OpenSTA gives

use anyhow::{Context, Result, bail};

use super::generate::side_name;
use crate::kit::Cell;
use crate::nldm::Listed;
use crate::nldm::tables::GroupTables;

/// Largest relative difference between the chosen state's own delay table and the written one.
pub const STATE_LIMIT: f64 = 0.01;

/// One stage edge whose group covers several side states: the chosen state's own delay against the
/// written delay at OpenSTA's input slew and load.
#[derive(Clone, Debug, PartialEq)]
pub struct StateCheck {
    pub case: String,
    pub instance: String,
    pub cell: String,
    pub label: String,
    pub rising: bool,
    pub own: f64,
    pub written: f64,
}

impl StateCheck {
    pub fn distance(&self) -> f64 {
        (self.own / self.written - 1.0).abs()
    }

    pub fn ratio(&self) -> f64 {
        self.distance() / STATE_LIMIT
    }

    /// `helva-paths:mux2i_1/A1.A0=0.S=1/tt`
    pub fn key(&self, corner: &str) -> String {
        format!("helva-paths:{}/{}/{corner}", self.cell, self.label)
    }
}

/// Check one stage edge: `slew` (ns) and `load` (pF) as OpenSTA gives them. A group of one side
/// state needs no check and gives None; a point outside the table's index fails.
pub fn check(case: &str, instance: &str, cell: &Cell, arc: usize, group: &GroupTables, rising: bool, slew: f64, load: f64) -> Result<Option<StateCheck>> {
    if group.sides.len() < 2 {
        return Ok(None);
    }
    let arc = &cell.arcs[arc];
    let side = side_name(arc);
    let index = group.sides.iter().position(|s| *s == side).with_context(|| format!("{} {} has no side state {side} in its tables", cell.name, group.label()))?;
    let table = if rising { 0 } else { 1 };
    let at = || format!("{case} {instance} ({} {}) at {slew} ns and {load} pF", cell.name, cell.arc_label(arc));
    let own = group.side_tables[index][table].interpolate(slew, load).with_context(at)?;
    let written = group.tables[table].interpolate(slew, load).with_context(at)?;
    if !(written > 0.0 && own.is_finite()) {
        bail!("{}: the written delay {written} ns and the state's own {own} ns can't be compared", at());
    }
    Ok(Some(StateCheck { case: case.to_string(), instance: instance.to_string(), cell: cell.name.clone(), label: cell.arc_label(arc), rising, own, written }))
}

/// The listed state misses, `helva-paths:CELL/LABEL/CORNER  ratio R; ...`, in the form of the table
/// stage's listed misses.
pub fn listed_misses(pending: &str) -> Result<Vec<Listed>> {
    let mut rows = Vec::new();
    for (key, rest, ratio) in crate::pending::ratio_rows(pending, "helva-paths:")? {
        if rest.split('/').count() != 3 || rest.split('/').any(str::is_empty) {
            bail!("pending row {key} is not helva-paths:CELL/ARC/CORNER");
        }
        rows.push(Listed { key: key.to_string(), ratio });
    }
    Ok(rows)
}

/// Differences between one corner's state checks and the listed misses of the arcs that they cover: a
/// check past the limit whose arc is not listed, a listed arc whose checks all pass, and a listed ratio
/// more than 1% (or 0.005) off the worst measured one. Rows of arcs that no check covers are not judged.
pub fn compare(checks: &[StateCheck], listed: &[Listed], corner: &str) -> Vec<String> {
    let mut lines = Vec::new();
    let mut keys: Vec<String> = checks.iter().map(|c| c.key(corner)).collect();
    keys.sort();
    keys.dedup();
    for key in keys {
        let worst = checks.iter().filter(|c| c.key(corner) == key).max_by(|a, b| a.ratio().total_cmp(&b.ratio())).expect("a key of a check");
        let row = listed.iter().find(|r| r.key == key);
        let edge = if worst.rising { "rise" } else { "fall" };
        match row {
            None if worst.ratio() > 1.0 => lines.push(format!("{key}: {} {} cell_{edge} of its own state is {:.1} ps against the written {:.1} ps ({:.3} of the 1% limit), and signoff/pending does not list it", worst.case, worst.instance, worst.own * 1e3, worst.written * 1e3, worst.ratio())),
            Some(_) if worst.ratio() <= 1.0 => lines.push(format!("{key} is listed in signoff/pending, but every stage of it meets the 1% limit (worst {:.3})", worst.ratio())),
            Some(row) if (worst.ratio() - row.ratio).abs() > 0.01 * row.ratio + 0.005 => lines.push(format!("{key} is listed with ratio {} but measures {:.3} ({} {})", row.ratio, worst.ratio(), worst.case, worst.instance)),
            _ => {}
        }
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::nldm::grid::Table;

    fn mux() -> Cell {
        Kit::load(std::path::Path::new(env!("CARGO_MANIFEST_DIR")), "sky130hd").unwrap().cell("mux2i_1").unwrap().clone()
    }

    // A0 of mux2i_1 on tables whose corners differ: A1=0 gives the written tables, and A1=1 lies the
    // share `short` below them on rising outputs
    fn group(short: f64) -> GroupTables {
        let table = |value: f64, scale: f64| Table::new(vec![0.01, 0.1], vec![0.001, 0.01], vec![vec![value * scale, (value + 0.01) * scale], vec![(value + 0.02) * scale, (value + 0.04) * scale]]).unwrap();
        let slow = [table(0.1, 1.0), table(0.1, 1.0), table(0.05, 1.0), table(0.05, 1.0)];
        let fast = [table(0.1, 1.0 - short), table(0.1, 1.0), table(0.05, 1.0), table(0.05, 1.0)];
        GroupTables { pin: "A0".into(), sense: crate::kit::Sense::Negative, tables: slow.clone(), worst: 0.5, lattice: vec![], sides: vec!["A1=0 S=0".into(), "A1=1 S=0".into()], side_tables: vec![slow, fast], first_slews: vec![0.01, 0.1], first_loads: vec![0.001, 0.01] }
    }

    #[test]
    fn chosen_state_just_inside_and_just_past_one_percent() {
        let cell = mux();
        for (short, passes) in [(0.0099, true), (0.0101, false)] {
            // Off the grid in both axes and in the last interval
            let checked = check("t", "p1", &cell, 1, &group(short), true, 0.07, 0.004).unwrap().unwrap();
            let (u, v) = (2.0 / 3.0, 1.0 / 3.0);
            let written = (1.0 - u) * (1.0 - v) * 0.1 + (1.0 - u) * v * 0.11 + u * (1.0 - v) * 0.12 + u * v * 0.14;
            assert!((checked.written - written).abs() < 1e-12, "{} against the hand value {written}", checked.written);
            println!("A1=1 {short}: own {:.6} ns against {:.6} ns, ratio {:.3}", checked.own, checked.written, checked.ratio());
            assert_eq!(checked.ratio() <= 1.0, passes);
        }

        // The falling output of the same state is exact, and the other state is the written one
        assert!(check("t", "p1", &cell, 1, &group(0.5), false, 0.055, 0.0055).unwrap().unwrap().distance() < 1e-12);
        assert!(check("t", "p1", &cell, 0, &group(0.5), true, 0.055, 0.0055).unwrap().unwrap().distance() < 1e-12);

        // A point outside the index fails
        assert!(check("t", "p1", &cell, 1, &group(0.5), true, 0.2, 0.0055).is_err());
    }

    #[test]
    fn listed_rows_against_the_checks() {
        let cell = mux();
        let small = check("t", "p1", &cell, 1, &group(0.02), true, 0.01, 0.001).unwrap().unwrap();
        let large = check("u", "p4", &cell, 1, &group(0.05), true, 0.01, 0.001).unwrap().unwrap();
        let key = "helva-paths:mux2i_1/A0.A1=1.S=0/tt";
        assert_eq!(small.key("tt"), key);

        // The worst of two checks, in either order, against the listed ratio
        let listed = listed_misses(&format!("{key}  ratio 5.0; the written table holds the other state\n")).unwrap();
        for checks in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            assert!(compare(&checks, &listed, "tt").is_empty(), "{:?}", compare(&checks, &listed, "tt"));
        }
        let wrong = listed_misses(&format!("{key}  ratio 2.0;\n")).unwrap();
        assert!(compare(&[small.clone(), large.clone()], &wrong, "tt")[0].contains("listed with ratio 2 but measures 5.000"));

        // A miss that is not listed, and a listed arc that passes
        assert!(compare(&[large.clone()], &[], "tt")[0].contains("does not list it"));
        let passing = check("t", "p1", &cell, 1, &group(0.001), true, 0.01, 0.001).unwrap().unwrap();
        assert!(compare(&[passing], &listed, "tt")[0].contains("every stage of it meets"));

        // A row of another corner or arc is not judged here, and a garbled row fails
        assert!(compare(&[small], &listed_misses("helva-paths:mux2i_1/A1.A0=0.S=1/tt  ratio 3;\n").unwrap(), "tt")[0].contains("does not list it"));
        assert!(listed_misses("helva-paths:mux2i_1/tt  ratio 3;\n").is_err());
        assert!(listed_misses("helva-paths:mux2i_1/A0/tt  worst 3\n").is_err());
        println!("listed state misses are compared with the worst check of their arc");
    }
}
