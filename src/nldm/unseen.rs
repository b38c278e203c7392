// Unseen-point gate

use anyhow::{Context, Result, bail};
use std::fmt::Write;
use std::path::Path;

use super::Listed;
use super::grid::{self, Bound, Place, TABLES};
use super::tables::{self, CellTables};

/// One table at one lattice point, judged from the tables as read (ns and pF).
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub cell: String,
    pub group: String,
    pub table: usize,
    pub slew: f64,
    pub load: f64,
    /// The greatest of the side states' direct values
    pub value: f64,
    pub interpolated: f64,
    pub bound: f64,
    pub ratio: f64,
}

impl Judged {
    /// `inv_2 A/negative_unate cell_fall at 1.1887 ns and 0.27030 pF`
    pub fn place(&self) -> String {
        format!("{} {} {} at {:.4} ns and {:.5} pF", self.cell, self.group, TABLES[self.table], self.slew, self.load)
    }
}

/// One corner's verdict: the worst lattice point of every group judged.
#[derive(Clone, Debug)]
pub struct CornerVerdict {
    pub corner: String,
    pub worst: Judged,
    /// Table values judged, four at each lattice point
    pub points: usize,
    pub groups: usize,
    /// Pending keys of the groups left out of the library, which the gate does not judge
    pub left_out: Vec<String>,
}

/// Judge one group's tables at its lattice, interpolating them afresh with refinement's own check.
pub fn judge_group(cell: &str, group: &tables::GroupTables, bound: Bound) -> Result<Vec<Judged>> {
    if group.lattice.is_empty() {
        bail!("{cell} {} has no lattice points", group.label());
    }

    // The CSV holds ns, so the fixed part of the bound is taken in ns as well
    let bound = Bound { seconds: bound.seconds * 1e9, ..bound };
    let mut places: Vec<Place> = Vec::new();
    for point in &group.lattice {
        if !places.iter().any(|p| p.slew == point.slew && p.load == point.load) {
            places.push(Place { slew_interval: None, load_interval: None, slew: point.slew, load: point.load, quarter: false });
        }
    }
    let values = |slew: f64, load: f64| -> Result<[f64; 4]> {
        let mut values = [0.0; 4];
        for (table, slot) in values.iter_mut().enumerate() {
            let point = group.lattice.iter().find(|p| p.table == table && p.slew == slew && p.load == load);
            *slot = point.with_context(|| format!("{cell} {} has no {} lattice value at {slew} ns and {load} pF", group.label(), TABLES[table]))?.value;
        }
        Ok(values)
    };
    let checks = grid::check_places(&group.tables, bound, &places, values).with_context(|| format!("{cell} {}", group.label()))?;
    Ok(checks
        .into_iter()
        .map(|c| Judged { cell: cell.to_string(), group: group.label(), table: c.table, slew: c.place.slew, load: c.place.load, value: c.simulated, interpolated: c.interpolated, bound: c.bound, ratio: c.ratio })
        .collect())
}

/// The point with the greatest ratio; the first of equals.
pub fn worst(points: &[Judged]) -> Option<&Judged> {
    points.iter().fold(None, |worst: Option<&Judged>, point| match worst {
        Some(w) if w.ratio >= point.ratio => Some(w),
        _ => Some(point),
    })
}

/// Judge the tables of `cells` at one corner, each read from `folder/CELL.csv`. A group that the
/// pending list leaves out of the library (`helva-nldm:` or `helva-unseen:`) is not judged, and the
/// ratios of its CSV must miss as listed. A group that misses unlisted is judged, so that its figure
/// fails the corner's item, where the Liberty writer refuses it. A missing or unreadable file, or a
/// corner with no table left, fails.
pub fn judge_corner(corner: &str, cells: &[&str], folder: &Path, bound: Bound, listed: &[Listed]) -> Result<CornerVerdict> {
    if cells.is_empty() {
        bail!("no cell is given to judge at {corner}");
    }
    let mut points = Vec::new();
    let mut groups = 0;
    let mut left_out = Vec::new();
    for cell in cells {
        let path = folder.join(format!("{cell}.csv"));
        if !path.is_file() {
            bail!("{} is missing, so {cell} can't be judged at {corner} (run make lib)", path.display());
        }
        let tables: CellTables = tables::read(&path, bound)?;
        for group in &tables.groups {
            let between = format!("helva-nldm:{cell}/{}/{corner}", group.label());
            let lattice = format!("helva-unseen:{cell}/{}/{corner}", group.label());
            let judged = judge_group(cell, group, bound)?;

            // Groups left out of the library stand on the pending list instead, and must miss as the
            // CSV records them
            if listed.iter().any(|row| row.key == between) {
                if group.worst <= 1.0 {
                    bail!("{between} is listed in signoff/pending but passes between grid points (ratio {:.3})", group.worst);
                }
                left_out.push(between);
                continue;
            }
            if listed.iter().any(|row| row.key == lattice) {
                if group.lattice_worst() <= 1.0 {
                    bail!("{lattice} is listed in signoff/pending but passes at the lattice (ratio {:.3})", group.lattice_worst());
                }
                left_out.push(lattice);
                continue;
            }
            groups += 1;
            points.extend(judged);
        }
    }
    let worst = worst(&points).cloned().with_context(|| format!("no table is left to judge at {corner}: every group of {} is left out", cells.join(", ")))?;
    Ok(CornerVerdict { corner: corner.to_string(), worst, points: points.len(), groups, left_out })
}

/// The figures that sign-off reads, one `name = number` line each. The ratio is printed whole, so
/// that rounding never brings a miss down to the bound.
pub fn figures(verdict: &CornerVerdict) -> String {
    format!("worst = {}\nvalues = {}\ngroups = {}\n", verdict.worst.ratio, verdict.points, verdict.groups)
}

/// One line per corner: the worst point, its values and what was left out.
pub fn report(verdict: &CornerVerdict) -> String {
    let worst = &verdict.worst;
    let mut text = format!(
        "unseen {}: worst {:.3} of the bound at {}, table {:.2} ps against ngspice {:.2} ps (bound {:.2} ps), over {} table values of {} groups",
        verdict.corner,
        worst.ratio,
        worst.place(),
        worst.interpolated * 1e3,
        worst.value * 1e3,
        worst.bound * 1e3,
        verdict.points,
        verdict.groups
    );
    if !verdict.left_out.is_empty() {
        let _ = write!(text, "; left out: {}", verdict.left_out.join(", "));
    }
    text.push('\n');
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::nldm::grid::{Axis, Grid};

    const BOUND: Bound = Bound { pct: 5.0, seconds: 2e-12, follow_up: 0.75, rounds: 5 };
    const SLEWS: [&str; 3] = ["0.01", "0.1", "1"];
    const LOADS: [&str; 3] = ["0.001", "0.01", "0.1"];

    // A plane whose corners all differ, so bilinear interpolation is exact (ns)
    fn plane(table: usize, slew: f64, load: f64) -> f64 {
        0.05 + 0.01 * table as f64 + 0.4 * slew + 2.0 * load + 0.5 * slew * load
    }

    // One cell's CSV on a 3x3 grid whose ngspice values at the lattice lie `error` times the bound
    // above the table, or at `stray` off the lattice
    fn csv(error: f64, stray: Option<(f64, f64)>) -> String {
        let mut text = String::from("record,pin,sense,side,table,slew_ns,load_pf,value,interpolated,ratio,round\n");
        for s in SLEWS {
            text += &format!("slew_index,A,negative_unate,,,,,{s},,,0\n");
        }
        for c in LOADS {
            text += &format!("load_index,A,negative_unate,,,,,{c},,,0\n");
        }
        let numbers = |list: [&str; 3]| list.map(|v| v.parse::<f64>().unwrap());
        let grid = Grid { slews: Axis::new(numbers(SLEWS).to_vec()).unwrap(), loads: Axis::new(numbers(LOADS).to_vec()).unwrap() };
        let mut lattice: Vec<(f64, f64)> = grid.lattice().unwrap().iter().map(|p| (p.slew, p.load)).collect();
        if let Some(place) = stray {
            lattice[5] = place;
        }
        for (table, name) in TABLES.iter().enumerate() {
            for s in SLEWS {
                for c in LOADS {
                    let value = plane(table, s.parse().unwrap(), c.parse().unwrap());
                    text += &format!("point,A,negative_unate,,{name},{s},{c},{value:.7},,,0\n");
                    text += &format!("table,A,negative_unate,,{name},{s},{c},{value:.7},,,\n");
                }
            }
            for place in grid.between() {
                let (s, c, value) = (place.slew, place.load, plane(table, place.slew, place.load));
                text += &format!("point,A,negative_unate,,{name},{s},{c},{value:.7},,,0\n");
                text += &format!("{},A,negative_unate,,{name},{s},{c},{value:.7},{value:.7},0.0000,\n", place.kind());
            }
            for &(s, c) in &lattice {
                let interpolated = plane(table, s, c);
                let value = interpolated / (1.0 + error * 0.05);
                let ratio = (interpolated - value).abs() * 1e-9 / BOUND.at(value * 1e-9);
                text += &format!("point,A,negative_unate,,{name},{s:.10},{c:.10},{value:.7},,,4\n");
                text += &format!("lattice,A,negative_unate,,{name},{s:.10},{c:.10},{value:.7},{interpolated:.7},{ratio:.4},\n");
            }
        }
        for name in ["rise_capacitance", "fall_capacitance", "capacitance"] {
            text += &format!("capacitance,A,,,{name},,,0.002,,,\n");
        }
        text
    }

    // Folders of three corners, each with one cell whose lattice lies `errors[k]` times the bound off
    fn corners(name: &str, errors: [f64; 3]) -> std::path::PathBuf {
        let root = std::env::temp_dir().join(format!("helva-unseen-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        for (corner, error) in ["tt", "ss", "ff"].iter().zip(errors) {
            std::fs::create_dir_all(root.join(corner)).unwrap();
            std::fs::write(root.join(corner).join("inv_2.csv"), csv(error, None)).unwrap();
        }
        root
    }

    fn verdicts(root: &Path) -> Vec<f64> {
        ["tt", "ss", "ff"].iter().map(|c| judge_corner(c, &["inv_2"], &root.join(c), BOUND, &[]).unwrap().worst.ratio).collect()
    }

    #[test]
    fn twins_just_inside_pass_and_one_corner_just_past_fails_alone() {
        println!("lattice errors of 0.995 of the bound at every corner, then 1.005 at one corner in turn");
        let inside = corners("inside", [0.995; 3]);
        for ratio in verdicts(&inside) {
            assert!(ratio <= 1.0 && ratio > 0.99, "{ratio}");
        }
        for past in 0..3 {
            let mut errors = [0.995; 3];
            errors[past] = 1.005;
            let root = corners(&format!("past{past}"), errors);
            let ratios = verdicts(&root);
            for (corner, ratio) in ratios.iter().enumerate() {
                assert_eq!(*ratio > 1.0, corner == past, "corner {corner} of {ratios:?}");
            }
            let _ = std::fs::remove_dir_all(root);
        }
        let _ = std::fs::remove_dir_all(inside);
    }

    #[test]
    fn a_ratio_just_past_the_bound_is_printed_past_it() {
        let root = corners("printed", [0.5; 3]);
        let mut verdict = judge_corner("tt", &["inv_2"], &root.join("tt"), BOUND, &[]).unwrap();
        verdict.worst.ratio = 1.00004;
        let text = figures(&verdict);
        let printed: f64 = text.lines().next().unwrap().strip_prefix("worst = ").unwrap().parse().unwrap();
        assert!(printed > 1.0, "{text}");
        assert_eq!(text.lines().nth(1), Some("values = 64"));
        let _ = std::fs::remove_dir_all(root);
    }

    #[test]
    fn worst_is_picked_in_both_orders() {
        let point = |cell: &str, ratio: f64| Judged { cell: cell.into(), group: "A/negative_unate".into(), table: 1, slew: 0.1, load: 0.01, value: 0.1, interpolated: 0.1, bound: 0.005, ratio };
        assert_eq!(worst(&[point("a", 0.4), point("b", 0.9)]).unwrap().cell, "b");
        assert_eq!(worst(&[point("b", 0.9), point("a", 0.4)]).unwrap().cell, "b");
        assert!(worst(&[]).is_none());

        // Two cells at one corner: the greater error wins, whichever cell comes first
        let root = std::env::temp_dir().join(format!("helva-unseen-order-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        std::fs::write(root.join("inv_2.csv"), csv(0.3, None)).unwrap();
        std::fs::write(root.join("nand3_1.csv"), csv(0.7, None)).unwrap();
        for cells in [["inv_2", "nand3_1"], ["nand3_1", "inv_2"]] {
            let verdict = judge_corner("tt", &cells, &root, BOUND, &[]).unwrap();
            assert_eq!(verdict.worst.cell, "nand3_1");
            assert!((verdict.worst.ratio - 0.7).abs() < 1e-3, "{}", verdict.worst.ratio);
            assert_eq!((verdict.points, verdict.groups), (2 * 16 * 4, 2));
        }
        let _ = std::fs::remove_dir_all(root);
    }

    #[test]
    fn listed_groups_are_left_out_and_must_miss() {
        let root = corners("listed", [0.5, 1.2, 0.5]);
        let row = |key: &str| Listed { key: key.into(), ratio: 1.2 };

        // ss's one group misses, so listing it leaves no table to judge there
        let unseen = [row("helva-unseen:inv_2/A/negative_unate/ss")];
        let err = judge_corner("ss", &["inv_2"], &root.join("ss"), BOUND, &unseen).unwrap_err().to_string();
        assert!(err.contains("no table is left"), "{err}");

        // A listed group that passes is a stale row
        let stale = [row("helva-unseen:inv_2/A/negative_unate/tt")];
        assert!(judge_corner("tt", &["inv_2"], &root.join("tt"), BOUND, &stale).unwrap_err().to_string().contains("but passes at the lattice"));
        let between = [row("helva-nldm:inv_2/A/negative_unate/tt")];
        assert!(judge_corner("tt", &["inv_2"], &root.join("tt"), BOUND, &between).unwrap_err().to_string().contains("but passes between"));

        // With a second cell, the listed group is named and the other judged
        std::fs::write(root.join("ss").join("nand3_1.csv"), csv(0.5, None)).unwrap();
        let verdict = judge_corner("ss", &["inv_2", "nand3_1"], &root.join("ss"), BOUND, &unseen).unwrap();
        assert_eq!((verdict.worst.cell.as_str(), verdict.left_out.clone()), ("nand3_1", vec![unseen[0].key.clone()]));
        print!("{}", report(&verdict));
        let _ = std::fs::remove_dir_all(root);
    }

    #[test]
    fn missing_garbled_or_stray_inputs_fail() {
        let root = corners("broken", [0.5; 3]);
        let folder = root.join("tt");

        // A cell without its file, or no cell at all
        let err = judge_corner("tt", &["inv_2", "nor2_4"], &folder, BOUND, &[]).unwrap_err().to_string();
        assert!(err.contains("nor2_4.csv is missing"), "{err}");
        assert!(judge_corner("tt", &[], &folder, BOUND, &[]).is_err());

        // A garbled lattice row, a row dropped, and a lattice point off the lattice or outside the table
        let whole = csv(0.5, None);
        let first = whole.lines().find(|l| l.starts_with("lattice,")).unwrap().to_string();
        let garbled = format!("{},x,", first.rsplitn(3, ',').nth(2).unwrap());
        for (name, text) in [
            ("garbled", whole.replace(&first, &garbled)),
            ("dropped", whole.replacen(&format!("{first}\n"), "", 1)),
            ("stray", csv(0.5, Some((0.5, 0.02)))),
            ("outside", csv(0.5, Some((2.0, 0.02)))),
        ] {
            std::fs::write(folder.join("inv_2.csv"), &text).unwrap();
            let err = judge_corner("tt", &["inv_2"], &folder, BOUND, &[]).unwrap_err();
            println!("{name}: {err:#}");
        }

        // A lattice point outside the table, as read, can't be interpolated
        let read = tables::parse(&crate::table::Table::parse(&whole, "inv_2.csv").unwrap(), BOUND).unwrap();
        let mut group = read.groups[0].clone();
        let moved = (group.lattice[3].slew, group.lattice[3].load);
        group.lattice.iter_mut().filter(|p| (p.slew, p.load) == moved).for_each(|p| p.slew = 1.01);
        let err = judge_group("inv_2", &group, BOUND).unwrap_err();
        assert!(format!("{err:#}").contains("outside"), "{err:#}");
        let _ = std::fs::remove_dir_all(root);
    }
}
