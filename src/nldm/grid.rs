// Table grids, interpolation and refinement

use anyhow::{Result, bail};

/// Liberty names of the four tables of a timing group, in the order of every `[f64; 4]`.
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Index values of one axis, increasing, each with the round that added it (0 for the kit's own).
#[derive(Clone, Debug, PartialEq)]
pub struct Axis {
    pub values: Vec<f64>,
    pub rounds: Vec<usize>,
}

impl Axis {
    pub fn new(values: Vec<f64>) -> Result<Axis> {
        check_index(&values, "index")?;
        let rounds = vec![0; values.len()];
        Ok(Axis { values, rounds })
    }

    pub fn len(&self) -> usize {
        self.values.len()
    }

    pub fn is_empty(&self) -> bool {
        self.values.is_empty()
    }

    /// Centres of the intervals.
    pub fn centres(&self) -> Vec<f64> {
        self.values.windows(2).map(|w| midpoint(w[0], w[1])).collect()
    }

    // Add the midpoints of the given intervals
    fn split(&self, intervals: &[usize], round: usize) -> Axis {
        let mut pairs: Vec<(f64, usize)> = self.values.iter().copied().zip(self.rounds.iter().copied()).collect();
        pairs.extend(intervals.iter().map(|&i| (midpoint(self.values[i], self.values[i + 1]), round)));
        pairs.sort_by(|a, b| a.0.total_cmp(&b.0));
        Axis { values: pairs.iter().map(|p| p.0).collect(), rounds: pairs.iter().map(|p| p.1).collect() }
    }
}

/// The middle of an interval, kept to 7 significant digits so that the value written is the value
/// simulated.
pub fn midpoint(low: f64, high: f64) -> f64 {
    let middle = 0.5 * (low + high);
    let rounded: f64 = format!("{middle:.6e}").parse().unwrap();
    if rounded > low && rounded < high { rounded } else { middle }
}

/// Values per axis of the unseen-point lattice.
pub const LATTICE_STEPS: usize = 4;

/// The unseen-point lattice along one index: `LATTICE_STEPS` values evenly spaced in the logarithm,
/// from the logarithmic centre of the first interval to that of the last, so that the first and the
/// last interval each hold one. An index of two values spreads them over its one interval. Each value
/// is kept to 7 significant digits, so that the value written is the value simulated, and one that
/// falls on an index value or outside its interval fails.
pub fn lattice_axis(values: &[f64]) -> Result<Vec<f64>> {
    check_index(values, "index")?;
    let logs: Vec<f64> = values.iter().map(|v| v.ln()).collect();
    let last = logs.len() - 1;
    let (from, to) = if last == 1 {
        let span = logs[1] - logs[0];
        (logs[0] + span / 8.0, logs[1] - span / 8.0)
    } else {
        (0.5 * (logs[0] + logs[1]), 0.5 * (logs[last - 1] + logs[last]))
    };
    let mut lattice = Vec::new();
    for step in 0..LATTICE_STEPS {
        let exact = (from + (to - from) * step as f64 / (LATTICE_STEPS - 1) as f64).exp();
        let value: f64 = format!("{exact:.6e}").parse()?;
        if values.iter().any(|v| *v == value) || !(value > values[0] && value < values[last]) {
            bail!("lattice value {value:e} of index {values:?} lies on an index value or outside the index");
        }
        lattice.push(value);
    }
    if !(lattice[0] < values[1] && lattice[LATTICE_STEPS - 1] > values[last - 1]) {
        bail!("the lattice {lattice:?} of index {values:?} misses its first or last interval");
    }
    Ok(lattice)
}

/// Refuse an index that is empty, not finite, not positive or not strictly increasing.
pub fn check_index(values: &[f64], name: &str) -> Result<()> {
    if values.len() < 2 {
        bail!("{name} has {} values; a table needs at least 2", values.len());
    }
    if values.iter().any(|v| !v.is_finite() || *v <= 0.0) {
        bail!("{name} {values:?} holds a value that is not a positive number");
    }
    if values.windows(2).any(|w| w[1] <= w[0]) {
        bail!("{name} {values:?} is not strictly increasing");
    }
    Ok(())
}

/// The grid of a timing group, shared by its four tables.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Axis,
    pub loads: Axis,
}

impl Grid {
    pub fn points(&self) -> Vec<(f64, f64)> {
        self.slews.values.iter().flat_map(|&s| self.loads.values.iter().map(move |&c| (s, c))).collect()
    }

    /// The unseen-point lattice: every pair of the two axes' lattice values, slews first.
    pub fn lattice(&self) -> Result<Vec<Place>> {
        let loads = lattice_axis(&self.loads.values)?;
        let mut places = Vec::new();
        for slew in lattice_axis(&self.slews.values)? {
            for &load in &loads {
                let inside = |index: &[f64], x: f64| index.windows(2).position(|w| x > w[0] && x < w[1]);
                places.push(Place { slew_interval: inside(&self.slews.values, slew), load_interval: inside(&self.loads.values, load), slew, load, quarter: false });
            }
        }
        Ok(places)
    }

    pub fn centres(&self) -> Vec<(f64, f64)> {
        let loads = self.loads.centres();
        self.slews.centres().into_iter().flat_map(|s| loads.iter().map(move |&c| (s, c))).collect()
    }

    /// Every point between the grid's points that refinement checks: the centre of each grid cell and
    /// the middle of each interval on each index line.
    pub fn between(&self) -> Vec<Place> {
        let (slews, loads) = (&self.slews.values, &self.loads.values);
        let mut places = Vec::new();
        for i in 0..slews.len() {
            for j in 0..loads.len() {
                let (slew_middle, load_middle) = (i + 1 < slews.len(), j + 1 < loads.len());
                if slew_middle && load_middle {
                    places.push(Place { slew_interval: Some(i), load_interval: Some(j), slew: midpoint(slews[i], slews[i + 1]), load: midpoint(loads[j], loads[j + 1]), quarter: false });
                }
                if load_middle {
                    places.push(Place { slew_interval: None, load_interval: Some(j), slew: slews[i], load: midpoint(loads[j], loads[j + 1]), quarter: false });
                }
                if slew_middle {
                    places.push(Place { slew_interval: Some(i), load_interval: None, slew: midpoint(slews[i], slews[i + 1]), load: loads[j], quarter: false });
                }
            }
        }
        places
    }
}

/// A point between grid points: the intervals that it lies inside (none on an index line), its place,
/// and whether it follows up a close pass at a quarter point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Place {
    pub slew_interval: Option<usize>,
    pub load_interval: Option<usize>,
    pub slew: f64,
    pub load: f64,
    pub quarter: bool,
}

impl Place {
    /// `centre` for the centre of a grid cell, `midpoint` for the middle of an interval on an index
    /// line, `quarter` for a follow-up at quarter points.
    pub fn kind(&self) -> &'static str {
        match (self.quarter, self.slew_interval.is_some() && self.load_interval.is_some()) {
            (true, _) => "quarter",
            (false, true) => "centre",
            (false, false) => "midpoint",
        }
    }
}

/// The middles of an interval's two halves, each kept to 7 significant digits.
pub fn quarters(low: f64, high: f64) -> [f64; 2] {
    let middle = midpoint(low, high);
    [midpoint(low, middle), midpoint(middle, high)]
}

impl Grid {
    /// Where refinement looks again around a check that passes within `near` of its bound: the
    /// relative error of a table that spans a wide ratio peaks off the middle of its interval (inv_2
    /// cell_fall at ff passed at 0.985 at the centre of 0.1405 to 0.434 pF and missed at 1.075 three
    /// eighths of the way in), so a close pass is followed up at the quarter points of the intervals
    /// that it lies in. For a midpoint on an index line, the two quarter points of its interval on that
    /// line; for a cell's centre, every pair of the quarter points and middles of its two intervals but
    /// the centre itself. Each place keeps the intervals of the check that it follows, so that a miss
    /// there splits them.
    pub fn follow_ups(&self, checks: &[Check], near: f64) -> Vec<Place> {
        let close: Vec<Place> = checks.iter().filter(|c| !c.place.quarter && c.ratio > near && c.ratio <= 1.0).map(|c| c.place).collect();
        self.quarter_places(&close)
    }

    /// The follow-up places around each of the given places between grid points, each place once.
    pub fn quarter_places(&self, close: &[Place]) -> Vec<Place> {
        let mut places: Vec<Place> = Vec::new();
        for &place in close {
            // The place's own value where it lies on an index line, else its interval's quarter
            // points and middle
            let values = |interval: Option<usize>, at: f64, index: &[f64]| -> Vec<f64> {
                match interval {
                    None => vec![at],
                    Some(i) => {
                        let [first, third] = quarters(index[i], index[i + 1]);
                        vec![first, at, third]
                    }
                }
            };
            for slew in values(place.slew_interval, place.slew, &self.slews.values) {
                for load in values(place.load_interval, place.load, &self.loads.values) {
                    let same = |a: f64, b: f64| a.to_bits() == b.to_bits();
                    let seen = places.iter().any(|p| same(p.slew, slew) && same(p.load, load));
                    if !seen && !(same(slew, place.slew) && same(load, place.load)) {
                        places.push(Place { quarter: true, slew, load, ..place });
                    }
                }
            }
        }
        places
    }
}

/// One table over input slew (first index) and load (second index).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// values[i][j] at slews[i] and loads[j]
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(slews: Vec<f64>, loads: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        check_index(&slews, "slew index")?;
        check_index(&loads, "load index")?;
        if values.len() != slews.len() || values.iter().any(|row| row.len() != loads.len()) {
            bail!("table values are not {} rows of {}", slews.len(), loads.len());
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            bail!("table holds a value that is not finite");
        }
        Ok(Table { slews, loads, values })
    }

    /// Bilinear interpolation, as a timing tool reads the table; a point outside the index fails.
    pub fn interpolate(&self, slew: f64, load: f64) -> Result<f64> {
        let (i, u) = locate(&self.slews, slew, "input slew")?;
        let (j, v) = locate(&self.loads, load, "load")?;
        let at = |a: usize, b: usize| self.values[i + a][j + b];
        Ok((1.0 - u) * (1.0 - v) * at(0, 0) + u * (1.0 - v) * at(1, 0) + (1.0 - u) * v * at(0, 1) + u * v * at(1, 1))
    }
}

// The interval that holds x and the share of the way through it
fn locate(index: &[f64], x: f64, name: &str) -> Result<(usize, f64)> {
    let first = index[0];
    let last = *index.last().unwrap();
    if !(x >= first && x <= last) {
        bail!("{name} {x:e} lies outside the table's index ({first:e} to {last:e})");
    }
    let i = index.windows(2).position(|w| x <= w[1]).unwrap();
    Ok((i, (x - index[i]) / (index[i + 1] - index[i])))
}

/// Between-point bound: the larger of a share of the simulated value and a fixed time.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub pct: f64,
    pub seconds: f64,
    /// A check that passes above this share of its bound is followed up at quarter points
    pub follow_up: f64,
    /// The last round that may add an index value
    pub rounds: usize,
}

impl Bound {
    pub fn at(&self, value: f64) -> f64 {
        (self.pct / 100.0 * value.abs()).max(self.seconds)
    }
}

/// One table at one point between grid points.
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub table: usize,
    pub place: Place,
    pub simulated: f64,
    pub interpolated: f64,
    pub bound: f64,
    pub ratio: f64,
}

impl Check {
    pub fn error(&self) -> f64 {
        self.interpolated - self.simulated
    }
}

/// Compare the four tables' interpolation with the simulated values at every point between grid
/// points. `simulated` gives the values at a point.
pub fn check_between(tables: &[Table; 4], bound: Bound, simulated: impl Fn(f64, f64) -> Result<[f64; 4]>) -> Result<Vec<Check>> {
    let grid = Grid { slews: Axis::new(tables[0].slews.clone())?, loads: Axis::new(tables[0].loads.clone())? };
    check_places(tables, bound, &grid.between(), simulated)
}

/// Compare the four tables' interpolation with the simulated values at the given places.
pub fn check_places(tables: &[Table; 4], bound: Bound, places: &[Place], simulated: impl Fn(f64, f64) -> Result<[f64; 4]>) -> Result<Vec<Check>> {
    let mut checks = Vec::new();
    for &place in places {
        let values = simulated(place.slew, place.load)?;
        for (table, values_table) in tables.iter().enumerate() {
            let interpolated = values_table.interpolate(place.slew, place.load)?;
            let limit = bound.at(values[table]);
            let ratio = (interpolated - values[table]).abs() / limit;
            checks.push(Check { table, place, simulated: values[table], interpolated, bound: limit, ratio });
        }
    }
    Ok(checks)
}

/// The check with the greatest ratio.
pub fn worst(checks: &[Check]) -> Option<&Check> {
    checks.iter().fold(None, |worst: Option<&Check>, check| match worst {
        Some(w) if w.ratio >= check.ratio => Some(w),
        _ => Some(check),
    })
}

/// Which axis an interval is split on.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Split {
    Slew,
    Load,
}

/// The interpolation error that the curvature along each axis predicts over one grid cell of one
/// table: h^2/8 times the second derivative, from the second divided differences of the rows and
/// columns that bound the cell. An axis with two values has no second difference.
pub fn curvature(table: &Table, i: usize, j: usize) -> (f64, f64) {
    let along = |index: &[f64], value: &dyn Fn(usize) -> f64, k: usize| -> f64 {
        let h = index[k + 1] - index[k];
        let mut second: f64 = 0.0;
        for start in [k.checked_sub(1), Some(k)].into_iter().flatten() {
            if start + 2 < index.len() {
                let (x0, x1, x2) = (index[start], index[start + 1], index[start + 2]);
                let divided = ((value(start + 2) - value(start + 1)) / (x2 - x1) - (value(start + 1) - value(start)) / (x1 - x0)) / (x2 - x0);
                second = second.max((2.0 * divided).abs());
            }
        }
        h * h / 8.0 * second
    };
    let along_slews = [j, j + 1].iter().map(|&column| along(&table.slews, &|row| table.values[row][column], i)).fold(0.0, f64::max);
    let along_loads = [i, i + 1].iter().map(|&row| along(&table.loads, &|column| table.values[row][column], j)).fold(0.0, f64::max);
    (along_slews, along_loads)
}

/// The axis on which a missed cell is split: the one with the larger curvature error, or the other
/// one where that axis is full.
pub fn split_axis(table: &Table, i: usize, j: usize, slews_full: bool, loads_full: bool) -> Option<Split> {
    let (along_slews, along_loads) = curvature(table, i, j);
    let preferred = if along_slews >= along_loads { Split::Slew } else { Split::Load };
    match (preferred, slews_full, loads_full) {
        (_, true, true) => None,
        (Split::Slew, false, _) | (Split::Load, _, true) => Some(Split::Slew),
        _ => Some(Split::Load),
    }
}

/// The grid of the next round: a midpoint for every miss. A miss at a cell's centre is split on the
/// axis that `split_axis` picks, and a miss on an index line on the axis along that line. No axis
/// takes more than `max_values`, and the misses with the greatest ratios are served first. None where
/// nothing can be added.
pub fn refine(grid: &Grid, tables: &[Table; 4], checks: &[Check], round: usize, max_values: usize) -> Option<Grid> {
    let mut misses: Vec<&Check> = checks.iter().filter(|c| c.ratio > 1.0).collect();
    misses.sort_by(|a, b| b.ratio.total_cmp(&a.ratio));
    let mut slew_splits: Vec<usize> = Vec::new();
    let mut load_splits: Vec<usize> = Vec::new();
    for miss in misses {
        let (slew_interval, load_interval) = (miss.place.slew_interval, miss.place.load_interval);
        if slew_interval.is_some_and(|i| slew_splits.contains(&i)) || load_interval.is_some_and(|j| load_splits.contains(&j)) {
            continue;
        }
        let slews_full = grid.slews.len() + slew_splits.len() >= max_values;
        let loads_full = grid.loads.len() + load_splits.len() >= max_values;
        let split = match (slew_interval, load_interval) {
            (Some(i), Some(j)) => split_axis(&tables[miss.table], i, j, slews_full, loads_full),
            (Some(_), None) => (!slews_full).then_some(Split::Slew),
            (None, Some(_)) => (!loads_full).then_some(Split::Load),
            (None, None) => None,
        };
        match split {
            Some(Split::Slew) => slew_splits.push(slew_interval.unwrap()),
            Some(Split::Load) => load_splits.push(load_interval.unwrap()),
            None => {}
        }
    }
    if slew_splits.is_empty() && load_splits.is_empty() {
        return None;
    }
    Some(Grid { slews: grid.slews.split(&slew_splits, round), loads: grid.loads.split(&load_splits, round) })
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    // A 3x3 table whose corners all differ: f = 10 + 2 s + 3 c + s c, exact under bilinear interpolation
    fn plane() -> Table {
        let slews = vec![1.0, 2.0, 4.0];
        let loads = vec![1.0, 3.0, 7.0];
        let values = slews.iter().map(|&s| loads.iter().map(|&c| 10.0 + 2.0 * s + 3.0 * c + s * c).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    #[test]
    fn interpolation_off_the_grid() {
        let table = plane();
        println!("interpolating a bilinear table off its index values");

        // Off the grid on both axes, in the first cell and in the last interval of each axis
        for (s, c) in [(1.5, 2.0), (3.0, 5.5), (3.9, 1.2), (1.1, 6.9), (2.0, 5.0)] {
            let got = table.interpolate(s, c).unwrap();
            assert!((got - (10.0 + 2.0 * s + 3.0 * c + s * c)).abs() < 1e-12, "({s}, {c}) gave {got}");
        }

        // Corners and edges give the table's own values
        assert_eq!(table.interpolate(4.0, 7.0).unwrap(), table.values[2][2]);
        assert_eq!(table.interpolate(1.0, 1.0).unwrap(), table.values[0][0]);

        // A bend between the points is not reproduced: the midpoint of the last cell is the mean of its corners
        let mut bent = table.clone();
        bent.values[2][2] += 8.0;
        let mean = (bent.values[1][1] + bent.values[1][2] + bent.values[2][1] + bent.values[2][2]) / 4.0;
        assert!((bent.interpolate(3.0, 5.0).unwrap() - mean).abs() < 1e-12);
    }

    #[test]
    fn interpolation_outside_fails() {
        let table = plane();
        for (s, c) in [(0.99, 2.0), (4.01, 2.0), (2.0, 0.5), (2.0, 7.5), (f64::NAN, 2.0)] {
            let err = table.interpolate(s, c).unwrap_err().to_string();
            assert!(err.contains("outside"), "({s}, {c}): {err}");
        }
    }

    #[test]
    fn bad_tables_fail() {
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0]]).is_err());
        assert!(Table::new(vec![1.0, 1.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![1.0, 2.0]]).is_err());
        assert!(Table::new(vec![2.0, 1.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![1.0, 2.0]]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, f64::NAN], vec![1.0, 2.0]]).is_err());
        assert!(Axis::new(vec![0.0, 1.0]).is_err());
        assert!(Axis::new(vec![1.0]).is_err());
    }

    #[test]
    fn bound_is_the_larger_of_share_and_time() {
        let bound = Bound { pct: 5.0, seconds: 2.0 * PS, follow_up: 0.75, rounds: 5 };
        assert_eq!(bound.at(10.0 * PS), 2.0 * PS);
        assert!((bound.at(100.0 * PS) - 5.0 * PS).abs() < 1e-18);
        assert!((bound.at(-100.0 * PS) - 5.0 * PS).abs() < 1e-18);
    }

    // Four tables equal to `table`, with the points between simulated as `simulated`
    fn checks_of(table: &Table, simulated: impl Fn(f64, f64) -> f64) -> Vec<Check> {
        let tables = [table.clone(), table.clone(), table.clone(), table.clone()];
        check_between(&tables, Bound { pct: 5.0, seconds: 2.0 * PS, follow_up: 0.75, rounds: 5 }, |s, c| Ok([simulated(s, c); 4])).unwrap()
    }

    // A 3x3 table of 100 ps at every point, simulated at 100 ps plus `extra` at the centre of cell (1, 1)
    fn flat_with_bump(extra: f64) -> (Table, Vec<Check>) {
        let table = Table::new(vec![1.0, 2.0, 3.0], vec![1.0, 2.0, 3.0], vec![vec![100.0 * PS; 3]; 3]).unwrap();
        let checks = checks_of(&table, |s, c| if s == 2.5 && c == 2.5 { (100.0 + extra) * PS } else { 100.0 * PS });
        (table, checks)
    }

    #[test]
    fn points_between_are_centres_and_index_line_midpoints() {
        let grid = Grid { slews: Axis::new(vec![1.0, 2.0, 4.0]).unwrap(), loads: Axis::new(vec![1.0, 3.0]).unwrap() };
        let places = grid.between();

        // Two centres, three midpoints on the slew lines and two on each of the two load lines
        assert_eq!(places.iter().filter(|p| p.kind() == "centre").count(), 2);
        assert_eq!(places.iter().filter(|p| p.slew_interval.is_none()).count(), 3);
        assert_eq!(places.iter().filter(|p| p.load_interval.is_none()).count(), 4);
        assert!(places.contains(&Place { slew_interval: Some(1), load_interval: Some(0), slew: 3.0, load: 2.0, quarter: false }));
        assert!(places.contains(&Place { slew_interval: None, load_interval: Some(0), slew: 4.0, load: 2.0, quarter: false }));
        assert!(places.contains(&Place { slew_interval: Some(0), load_interval: None, slew: 1.5, load: 3.0, quarter: false }));
    }

    #[test]
    fn midpoint_miss_splits_along_its_line() {
        // Simulated 10% high at the middle of the lightest load's first slew interval only
        let table = Table::new(vec![1.0, 2.0, 3.0], vec![1.0, 2.0, 3.0], vec![vec![100.0 * PS; 3]; 3]).unwrap();
        let checks = checks_of(&table, |s, c| if s == 1.5 && c == 1.0 { 110.0 * PS } else { 100.0 * PS });
        let worst = worst(&checks).unwrap();
        assert_eq!(worst.place.kind(), "midpoint");
        let grid = Grid { slews: Axis::new(table.slews.clone()).unwrap(), loads: Axis::new(table.loads.clone()).unwrap() };
        let tables = [table.clone(), table.clone(), table.clone(), table.clone()];
        let refined = refine(&grid, &tables, &checks, 1, 12).unwrap();
        assert_eq!(refined.slews.values, vec![1.0, 1.5, 2.0, 3.0]);
        assert_eq!(refined.loads.values, vec![1.0, 2.0, 3.0]);

        // Its axis full, nothing is added
        assert_eq!(refine(&grid, &tables, &checks, 1, 3), None);
    }

    #[test]
    fn greater_miss_takes_the_last_free_value_in_both_orders() {
        let table = Table::new(vec![1.0, 2.0, 3.0], vec![1.0, 2.0], vec![vec![100.0 * PS; 2]; 3]).unwrap();
        let grid = Grid { slews: Axis::new(table.slews.clone()).unwrap(), loads: Axis::new(table.loads.clone()).unwrap() };
        let tables = [table.clone(), table.clone(), table.clone(), table.clone()];
        let miss = |i: usize, ratio: f64| Check {
            table: 0,
            place: Place { slew_interval: Some(i), load_interval: None, slew: 1.5 + i as f64, load: 1.0, quarter: false },
            simulated: 100.0 * PS,
            interpolated: 100.0 * PS + ratio * 5.0 * PS,
            bound: 5.0 * PS,
            ratio,
        };

        // One free slew value: the interval of the greater miss is split, whichever comes first
        for checks in [vec![miss(0, 1.5), miss(1, 2.0)], vec![miss(1, 2.0), miss(0, 1.5)]] {
            let refined = refine(&grid, &tables, &checks, 1, 4).unwrap();
            assert_eq!(refined.slews.values, vec![1.0, 2.0, 2.5, 3.0]);
        }
        for checks in [vec![miss(0, 2.5), miss(1, 2.0)], vec![miss(1, 2.0), miss(0, 2.5)]] {
            let refined = refine(&grid, &tables, &checks, 1, 4).unwrap();
            assert_eq!(refined.slews.values, vec![1.0, 1.5, 2.0, 3.0]);
        }
    }

    #[test]
    fn centre_just_past_the_bound_gains_a_value() {
        println!("a centre 5.3 ps off a 100 ps table misses; 5.25 ps off does not");

        // The bound at 105.3 ps is 5.265 ps, at 105.25 ps it is 5.2625 ps
        let (table, checks) = flat_with_bump(5.3);
        let past = worst(&checks).unwrap();
        assert!(past.ratio > 1.0 && past.ratio < 1.01, "{past:?}");
        let grid = Grid { slews: Axis::new(table.slews.clone()).unwrap(), loads: Axis::new(table.loads.clone()).unwrap() };
        let tables = [table.clone(), table.clone(), table.clone(), table.clone()];
        let refined = refine(&grid, &tables, &checks, 1, 12).unwrap();
        assert_eq!(refined.slews.len() + refined.loads.len(), 7);

        let (_, checks) = flat_with_bump(5.25);
        let inside = worst(&checks).unwrap();
        assert!(inside.ratio < 1.0 && inside.ratio > 0.99, "{inside:?}");
        assert_eq!(refine(&grid, &tables, &checks, 1, 12), None);
    }

    #[test]
    fn worst_centre_in_both_orders() {
        let place = Place { slew_interval: Some(0), load_interval: Some(0), slew: 1.0, load: 1.0, quarter: false };
        let check = |ratio: f64| Check { table: 0, place, simulated: 0.0, interpolated: 0.0, bound: 1.0, ratio };
        assert_eq!(worst(&[check(0.5), check(1.5)]).unwrap().ratio, 1.5);
        assert_eq!(worst(&[check(1.5), check(0.5)]).unwrap().ratio, 1.5);
        assert!(worst(&[]).is_none());
    }

    // A 4x4 table bent along one axis: f = s^2 or f = c^2
    fn bent(along_slews: bool) -> Table {
        let index = vec![1.0, 2.0, 3.0, 4.0];
        let values = index.iter().map(|&s| index.iter().map(|&c| if along_slews { s * s } else { c * c } * PS).collect()).collect();
        Table::new(index.clone(), index, values).unwrap()
    }

    #[test]
    fn split_follows_the_larger_curvature() {
        println!("the axis with the larger second difference is split, in both orders");
        let (slews, loads) = curvature(&bent(true), 1, 1);
        assert!(slews > 0.0 && loads == 0.0);
        assert_eq!(split_axis(&bent(true), 1, 1, false, false), Some(Split::Slew));
        let (slews, loads) = curvature(&bent(false), 1, 1);
        assert!(loads > 0.0 && slews == 0.0);
        assert_eq!(split_axis(&bent(false), 1, 1, false, false), Some(Split::Load));

        // h^2/8 times f'' = 2: 0.25 on unit intervals
        assert!((curvature(&bent(true), 2, 0).0 / PS - 0.25).abs() < 1e-9);

        // A full axis hands the split to the other one; two full axes give none
        assert_eq!(split_axis(&bent(true), 1, 1, true, false), Some(Split::Load));
        assert_eq!(split_axis(&bent(false), 1, 1, false, true), Some(Split::Slew));
        assert_eq!(split_axis(&bent(true), 1, 1, true, true), None);
    }

    #[test]
    fn refinement_stops_at_the_value_limit() {
        // Every centre misses on a table bent along the slews
        let table = bent(true);
        let grid = Grid { slews: Axis::new(table.slews.clone()).unwrap(), loads: Axis::new(table.loads.clone()).unwrap() };
        let tables = [table.clone(), table.clone(), table.clone(), table.clone()];
        let checks = checks_of(&table, |_, _| 1000.0 * PS);

        // Five values allowed: one slew interval fills the slews, then one load interval fills the loads
        let refined = refine(&grid, &tables, &checks, 2, 5).unwrap();
        assert_eq!(refined.slews.len(), 5);
        assert_eq!(refined.loads.len(), 5);
        assert_eq!(refined.slews.rounds.iter().filter(|r| **r == 2).count(), 1);

        // A grid at the limit on both axes takes nothing more
        assert_eq!(refine(&grid, &tables, &checks, 2, 4), None);
    }

    #[test]
    fn close_passes_alone_are_followed_up_at_quarter_points() {
        let grid = Grid { slews: Axis::new(vec![1.0, 2.0, 4.0]).unwrap(), loads: Axis::new(vec![1.0, 5.0]).unwrap() };
        let check = |place: Place, ratio: f64| Check { table: 1, place, simulated: 1.0, interpolated: 1.0, bound: 1.0, ratio };
        let centre = Place { slew_interval: Some(1), load_interval: Some(0), slew: 3.0, load: 3.0, quarter: false };
        let on_line = Place { slew_interval: None, load_interval: Some(0), slew: 2.0, load: 3.0, quarter: false };
        assert_eq!(quarters(1.0, 5.0), [2.0, 4.0]);

        // At the share it is not followed up, just past it it is, at the bound too, and past the bound
        // it is a miss, which splits instead
        for (ratio, followed) in [(0.75, false), (0.7501, true), (1.0, true), (1.0001, false)] {
            let places = grid.follow_ups(&[check(centre, ratio)], 0.75);
            assert_eq!(places.len(), if followed { 8 } else { 0 }, "ratio {ratio}");
        }

        // Around a centre: the quarter points and middles of both intervals but the centre, inside the
        // same intervals; on an index line: the two quarter points along it
        let places = grid.follow_ups(&[check(centre, 0.9), check(on_line, 0.9)], 0.75);
        assert_eq!(places.len(), 10);
        assert!(places.iter().all(|p| p.quarter && p.kind() == "quarter"));
        for slew in [2.5, 3.0, 3.5] {
            for load in [2.0, 3.0, 4.0] {
                let found = places.iter().any(|p| p.slew == slew && p.load == load && p.slew_interval == Some(1) && p.load_interval == Some(0));
                assert_eq!(found, (slew, load) != (3.0, 3.0), "{slew} {load}");
            }
        }
        assert!(places.iter().any(|p| (p.slew, p.load, p.slew_interval) == (2.0, 2.0, None)));
        assert!(places.iter().any(|p| (p.slew, p.load, p.slew_interval) == (2.0, 4.0, None)));

        // A follow-up is never followed up again, and a place is asked once
        let again = grid.follow_ups(&[check(places[0], 0.9), check(centre, 0.9), check(centre, 0.8)], 0.75);
        assert_eq!(again.len(), 8);
    }

    #[test]
    fn lattice_lies_off_the_index_in_the_first_and_last_interval() {
        println!("the lattice of the kit's 7-value slew index and of a refined 9-value load index");
        let slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5];
        let loads = [0.0005, 0.00125, 0.00195, 0.0034, 0.0088, 0.023, 0.061, 0.11, 0.16];
        for index in [&slews[..], &loads[..]] {
            let lattice = lattice_axis(index).unwrap();
            assert_eq!(lattice.len(), LATTICE_STEPS);
            assert!(lattice[0] > index[0] && lattice[0] < index[1], "{lattice:?}");
            assert!(lattice[3] > index[index.len() - 2] && lattice[3] < index[index.len() - 1], "{lattice:?}");
            assert!(lattice.iter().all(|x| !index.contains(x)));

            // Regular steps in the logarithm, to the 7 digits kept
            let steps: Vec<f64> = lattice.windows(2).map(|w| (w[1] / w[0]).ln()).collect();
            assert!(steps.iter().all(|s| (s / steps[0] - 1.0).abs() < 1e-5), "{steps:?}");
            assert!(lattice.iter().all(|x| format!("{x:.6e}").parse::<f64>().unwrap() == *x));
        }

        // The log-centres of the first and last intervals end the lattice
        let lattice = lattice_axis(&slews).unwrap();
        assert!((lattice[0] / (0.01f64 * 0.0230506).sqrt() - 1.0).abs() < 1e-6);
        assert!((lattice[3] / (0.650743f64 * 1.5).sqrt() - 1.0).abs() < 1e-6);

        // Two values spread the lattice over their one interval
        let two = lattice_axis(&[1.0, 256.0]).unwrap();
        assert_eq!(two, vec![2.0, 8.0, 32.0, 128.0]);

        // A grid's lattice is every pair, each place inside a grid cell
        let grid = Grid { slews: Axis::new(slews.to_vec()).unwrap(), loads: Axis::new(loads.to_vec()).unwrap() };
        let places = grid.lattice().unwrap();
        assert_eq!(places.len(), 16);
        assert!(places.iter().all(|p| p.slew_interval.is_some() && p.load_interval.is_some()));
        assert_eq!((places[0].slew_interval, places[15].slew_interval, places[15].load_interval), (Some(0), Some(5), Some(7)));
    }

    #[test]
    fn lattice_on_an_index_value_fails() {
        // In decades 0, 1, 1.5 and 2.5 the second lattice value falls on the second index value, 10
        let index = [1.0, 10.0, 10f64.powf(1.5), 10f64.powf(2.5)];
        let err = lattice_axis(&index).unwrap_err().to_string();
        assert!(err.contains("lies on an index value"), "{err}");
        assert!(lattice_axis(&[1.0]).is_err());
        assert!(lattice_axis(&[2.0, 1.0]).is_err());
    }

    #[test]
    fn midpoints_are_kept_short() {
        assert_eq!(midpoint(0.01e-9, 0.0230506e-9), 1.65253e-11);
        assert_eq!(midpoint(1.0, 2.0), 1.5);
        let axis = Axis::new(vec![1.0, 2.0, 4.0]).unwrap().split(&[1], 3);
        assert_eq!(axis.values, vec![1.0, 2.0, 3.0, 4.0]);
        assert_eq!(axis.rounds, vec![0, 0, 3, 0]);
    }
}
