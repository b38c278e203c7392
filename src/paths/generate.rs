// The case generator, and the stage times that HELVA's own tables expect along a path

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};

use super::case::{Case, INPUT, Instance, OUTPUT, Pin, SIDE_PREFIX, STAGE_PREFIX, Stage};
use crate::kit::{Arc, Kit, PathCase, PathSettings, Sense};
use crate::nldm::capacitance::inputs;
use crate::nldm::tables::{CellTables, GroupTables};

/// SplitMix64: a small generator whose stream a seed fixes on every machine.
pub struct Draw {
    state: u64,
}

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw { state: seed }
    }

    pub fn next(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^ (z >> 31)
    }

    /// A whole number from `low` to `high`, both included.
    pub fn between(&mut self, low: usize, high: usize) -> usize {
        low + (self.next() % (high - low + 1) as u64) as usize
    }

    /// A number between `low` and `high`, even in its logarithm.
    pub fn log_between(&mut self, low: f64, high: f64) -> f64 {
        let share = (self.next() >> 11) as f64 / (1u64 << 53) as f64;
        (low.ln() + share * (high.ln() - low.ln())).exp()
    }
}

fn round_to(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

/// Side states as the table CSV names them: `A1=1 A2=0`.
pub fn side_name(arc: &Arc) -> String {
    arc.side.iter().map(|(pin, level)| format!("{pin}={level}")).collect::<Vec<_>>().join(" ")
}

/// The timing group of a stage's arc in a cell's tables.
pub fn group_of<'a>(tables: &'a CellTables, pin: &str, sense: Sense) -> Result<&'a GroupTables> {
    tables.groups.iter().find(|g| g.pin == pin && g.sense == sense).with_context(|| format!("the tables hold no group {pin}/{}", sense.liberty()))
}

/// What HELVA's tables expect at one stage for one input edge of the path: the load on its output (F),
/// its input slew, delay and output slew (s), and whether its output rises.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Expected {
    pub load: f64,
    pub input_slew: f64,
    pub delay: f64,
    pub slew: f64,
    pub rising: bool,
}

// A table read at a point, the point held inside the table's index, for an estimate (ns and pF)
fn read_inside(table: &crate::nldm::grid::Table, slew: f64, load: f64) -> Result<f64> {
    let slew = slew.clamp(table.slews[0], *table.slews.last().unwrap());
    let load = load.clamp(table.loads[0], *table.loads.last().unwrap());
    table.interpolate(slew, load)
}

/// The load of a net for an edge (F): its wire, each load pin's capacitance for that edge, and the
/// output port's load.
pub fn net_load(kit: &Kit, case: &Case, net: &str, rising: bool, tables: &BTreeMap<String, CellTables>) -> Result<f64> {
    let mut load = *case.wires.get(net).with_context(|| format!("case {} has no wire on {net}", case.name))?;
    for (instance, pin) in case.loads(kit, net)? {
        let cell_tables = tables.get(&instance.cell).with_context(|| format!("no tables of {} for case {}", instance.cell, case.name))?;
        let capacitance = cell_tables.capacitance.iter().find(|c| c.pin == pin).with_context(|| format!("the tables of {} hold no capacitance of pin {pin}", instance.cell))?;
        load += if rising { capacitance.rise } else { capacitance.fall } * 1e-12;
    }
    if net == OUTPUT {
        load += case.output_load;
    }
    Ok(load)
}

/// Stage by stage, what the written tables expect for one input edge of the path. Each point is held
/// inside the table's index, so this is an estimate that sets windows and chooses side states, and
/// never a timing result.
pub fn expect(kit: &Kit, case: &Case, stages: &[Stage], tables: &BTreeMap<String, CellTables>, input_rising: bool) -> Result<Vec<Expected>> {
    let mut slew = case.input_transition;
    let mut rising = input_rising;
    let mut result = Vec::new();
    for stage in stages {
        let cell = kit.cell(&stage.cell)?;
        let arc = &cell.arcs[stage.arc];
        let cell_tables = tables.get(&stage.cell).with_context(|| format!("no tables of {} for case {}", stage.cell, case.name))?;
        let group = group_of(cell_tables, &arc.pin, arc.sense)?;
        let out_rising = rising != stage.inverting;
        let load = net_load(kit, case, &stage.output, out_rising, tables)?;
        let (delay_table, slew_table) = if out_rising { (0, 2) } else { (1, 3) };
        let delay = read_inside(&group.tables[delay_table], slew * 1e9, load * 1e12)? * 1e-9;
        let out_slew = read_inside(&group.tables[slew_table], slew * 1e9, load * 1e12)? * 1e-9;
        result.push(Expected { load, input_slew: slew, delay, slew: out_slew, rising: out_rising });
        slew = out_slew;
        rising = out_rising;
    }
    Ok(result)
}

/// How far a side state's own delay table lies from the written one at a point, as the larger of the
/// two output edges' relative differences. `edges` gives, for each output edge (rising first), the
/// stage's input slew (ns) and load (pF) for that edge.
pub fn state_distance(group: &GroupTables, side: usize, edges: [(f64, f64); 2]) -> Result<f64> {
    let own = group.side_tables.get(side).with_context(|| format!("group {} has no side state {side}", group.label()))?;
    let mut distance: f64 = 0.0;
    for (table, (slew, load)) in [0usize, 1].into_iter().zip(edges) {
        let written = read_inside(&group.tables[table], slew, load)?;
        let value = read_inside(&own[table], slew, load)?;
        distance = distance.max((value / written - 1.0).abs());
    }
    Ok(distance)
}

/// The side state of a group that gives the written tables their value at a stage: the one whose
/// delay tables lie nearest them on both output edges; the first of equals.
pub fn choose_state(group: &GroupTables, edges: [(f64, f64); 2]) -> Result<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for side in 0..group.sides.len() {
        let distance = state_distance(group, side, edges)?;
        if best.is_none_or(|(_, d)| distance < d) {
            best = Some((side, distance));
        }
    }
    best.with_context(|| format!("group {} has no side state", group.label()))
}

/// A timing group as `cell/pin/sense`, such as `xnor2_1/A/positive_unate`.
pub fn group_key(cell: &crate::kit::Cell, group: &crate::nldm::Group) -> String {
    format!("{}/{}", cell.name, group.label())
}

/// Draw one case from its seed. `covered` holds the timing groups (`cell/pin/sense`) that earlier
/// cases took; the stages take groups outside it first. `tables` must hold the tt tables of every
/// cell with a group of several side states that the case uses, whose state is chosen from them.
pub fn generate(kit: &Kit, settings: &PathSettings, spec: &PathCase, tables: &BTreeMap<String, CellTables>, covered: &mut BTreeSet<String>) -> Result<Case> {
    let mut draw = Draw::new(spec.seed);
    let cells: Vec<&crate::kit::Cell> = spec.cells.iter().map(|c| kit.cell(c)).collect::<Result<_>>()?;
    let groups: Vec<(&crate::kit::Cell, crate::nldm::Group)> = cells.iter().flat_map(|cell| crate::nldm::groups(cell).into_iter().map(move |g| (*cell, g))).collect();
    let count = draw.between(settings.stages[0], settings.stages[1]);

    // Path stages: a group not yet covered where one is left, its first side state for now
    let mut instances = Vec::new();
    let mut chosen = Vec::new();
    for k in 1..=count {
        let fresh: Vec<usize> = (0..groups.len()).filter(|&g| !covered.contains(&group_key(groups[g].0, &groups[g].1))).collect();
        let pick = if fresh.is_empty() { draw.between(0, groups.len() - 1) } else { fresh[draw.between(0, fresh.len() - 1)] };
        let (cell, group) = &groups[pick];
        covered.insert(group_key(cell, group));
        let arc = &cell.arcs[group.arcs[0]];
        let input = if k == 1 { INPUT.to_string() } else { format!("n{}", k - 1) };
        let output = if k == count { OUTPUT.to_string() } else { format!("n{k}") };
        let mut pins: BTreeMap<String, Pin> = arc.side.iter().map(|(pin, level)| (pin.clone(), Pin::Tied(*level))).collect();
        pins.insert(arc.pin.clone(), Pin::Net(input));
        pins.insert(cell.output.clone(), Pin::Net(output));
        instances.push(Instance { name: format!("{STAGE_PREFIX}{k}"), cell: cell.name.clone(), pins });
        chosen.push(pick);
    }

    // Side loads on every net that a stage drives: an input of a cell of the case, its other inputs
    // tied at random and its output on a net of its own
    let mut sides = Vec::new();
    for k in 1..=count {
        let net = if k == count { OUTPUT.to_string() } else { format!("n{k}") };
        for _ in 0..draw.between(settings.side_loads[0], settings.side_loads[1]) {
            let cell = cells[draw.between(0, cells.len() - 1)];
            let pins_of = inputs(cell);
            let on_net = pins_of[draw.between(0, pins_of.len() - 1)];
            let number = sides.len() + 1;
            let mut pins = BTreeMap::new();
            for pin in &pins_of {
                let joined = if *pin == on_net { Pin::Net(net.clone()) } else { Pin::Tied(draw.between(0, 1) as u8) };
                pins.insert(pin.to_string(), joined);
            }
            pins.insert(cell.output.clone(), Pin::Net(format!("y_{SIDE_PREFIX}{number}")));
            sides.push(Instance { name: format!("{SIDE_PREFIX}{number}"), cell: cell.name.clone(), pins });
        }
    }
    instances.extend(sides);

    // Wires on every net, the input transition and the output load
    let mut case = Case { name: spec.name.clone(), seed: spec.seed, instances, wires: BTreeMap::new(), input_transition: 0.0, output_load: 0.0 };
    for net in case.nets(kit)? {
        let wire = round_to(draw.log_between(settings.wire_ff[0], settings.wire_ff[1]), 3) * 1e-15;
        case.wires.insert(net, wire);
    }
    case.input_transition = round_to(draw.log_between(settings.input_transition_ns[0], settings.input_transition_ns[1]), 4) * 1e-9;
    case.output_load = round_to(draw.log_between(settings.output_load_ff[0], settings.output_load_ff[1]), 3) * 1e-15;

    // The side state of each stage whose group covers several: the one that gives the written tables
    // their value at the stage's slew and load, stage by stage, as the slews that it sets reach the next
    if chosen.iter().any(|&g| groups[g].1.arcs.len() > 1) {
        for k in 0..count {
            let (cell, group) = &groups[chosen[k]];
            if group.arcs.len() < 2 {
                continue;
            }
            let stages = case.stages(kit)?;
            let cell_tables = tables.get(&cell.name).with_context(|| format!("case {}: choosing the side state of {} {} needs the tt tables of {}", spec.name, stages[k].instance, group.label(), cell.name))?;
            let written = group_of(cell_tables, &group.pin, group.sense)?;
            // Each output edge's input slew and load, from the path input edge that gives it
            let mut edges = [(0.0, 0.0); 2];
            for input_rising in [true, false] {
                let expected = expect(kit, &case, &stages, tables, input_rising)?;
                let at = expected[k];
                edges[usize::from(!at.rising)] = (at.input_slew * 1e9, at.load * 1e12);
            }
            let (side, _) = choose_state(written, edges)?;
            let wanted = &written.sides[side];
            let arc = group.arcs.iter().map(|&a| &cell.arcs[a]).find(|a| &side_name(a) == wanted).with_context(|| format!("the tables of {} name side state {wanted}, which no arc of {} has", cell.name, group.label()))?;
            let instance = &mut case.instances[k];
            for (pin, level) in &arc.side {
                instance.pins.insert(pin.clone(), Pin::Tied(*level));
            }
        }
    }
    let stages = case.stages(kit).with_context(|| format!("generated case {}", spec.name))?;
    if stages.len() != count {
        bail!("generated case {} has {} stages where it drew {count}", spec.name, stages.len());
    }
    Ok(case)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::nldm::grid::Table;

    #[test]
    fn draw_follows_its_seed() {
        let stream = |seed: u64| -> Vec<u64> {
            let mut draw = Draw::new(seed);
            (0..8).map(|_| draw.next()).collect()
        };
        assert_eq!(stream(1), stream(1));
        assert_ne!(stream(1), stream(2));
        assert!(stream(1).iter().zip(stream(2)).all(|(a, b)| *a != b));

        // Match the published first output of SplitMix64 from seed 0
        assert_eq!(stream(0)[0], 0xE220_A839_7B1D_CDAF);
        println!("seed 1 starts {:#018x}, seed 2 starts {:#018x}", stream(1)[0], stream(2)[0]);
    }

    #[test]
    fn between_reaches_both_ends() {
        let mut draw = Draw::new(3);
        let drawn: Vec<usize> = (0..1000).map(|_| draw.between(8, 12)).collect();
        assert!(drawn.iter().all(|n| (8..=12).contains(n)));
        assert_eq!((drawn.iter().min(), drawn.iter().max()), (Some(&8), Some(&12)));
        assert!((0..100).all(|_| draw.between(5, 5) == 5));

        let values: Vec<f64> = (0..10000).map(|_| draw.log_between(0.5, 10.0)).collect();
        let (low, high) = values.iter().fold((f64::MAX, 0.0f64), |(l, h), v| (l.min(*v), h.max(*v)));
        assert!(low >= 0.5 && high <= 10.0, "log_between gave {low} to {high}");

        // Expect half of the draws below the geometric mean
        let below = values.iter().filter(|v| **v < (0.5f64 * 10.0).sqrt()).count();
        assert!((4700..5300).contains(&below), "{below} of 10000 below the geometric mean");
        println!("between(8, 12) covers 8 to 12; log_between(0.5, 10) gave {low:.4} to {high:.4}, {below} below the geometric mean");
    }

    fn table(values: [[f64; 3]; 3]) -> Table {
        Table::new(vec![0.01, 0.1, 0.5], vec![0.001, 0.01, 0.05], values.iter().map(|row| row.to_vec()).collect()).unwrap()
    }

    fn four(rise: [[f64; 3]; 3], fall: [[f64; 3]; 3]) -> [Table; 4] {
        [table(rise), table(fall), table(rise), table(fall)]
    }

    fn group(written: [Table; 4], states: Vec<(&str, [Table; 4])>) -> GroupTables {
        GroupTables {
            pin: "B1".into(),
            sense: Sense::Negative,
            tables: written,
            worst: 0.0,
            lattice: Vec::new(),
            sides: states.iter().map(|(name, _)| name.to_string()).collect(),
            side_tables: states.into_iter().map(|(_, tables)| tables).collect(),
            first_slews: vec![0.01, 0.5],
            first_loads: vec![0.001, 0.05],
        }
    }

    const RISE: [[f64; 3]; 3] = [[0.02, 0.05, 0.15], [0.04, 0.20, 0.40], [0.10, 0.50, 1.10]];
    const FALL: [[f64; 3]; 3] = [[0.03, 0.06, 0.20], [0.05, 0.30, 0.80], [0.12, 0.60, 1.60]];

    fn scaled(values: [[f64; 3]; 3], factor: f64) -> [[f64; 3]; 3] {
        values.map(|row| row.map(|v| v * factor))
    }

    #[test]
    fn state_distance_matches_a_hand_bilinear() {
        // Change the own tables in the last interval only
        let mut rise = RISE;
        (rise[1][1], rise[1][2], rise[2][1], rise[2][2]) = (0.25, 0.50, 0.45, 1.30);
        let mut fall = FALL;
        fall[1][2] = 0.70;
        let group = group(four(RISE, FALL), vec![("A1=0 A2=0", four(rise, fall))]);

        // Rise at slew 0.3, load 0.02 (u 0.5, v 0.25): written 0.45, own 0.4875
        // Fall at slew 0.2, load 0.04 (u 0.25, v 0.75): written 0.84375, own 0.7875
        let written_rise = 0.375 * 0.20 + 0.375 * 0.50 + 0.125 * 0.40 + 0.125 * 1.10;
        let own_rise = 0.375 * 0.25 + 0.375 * 0.45 + 0.125 * 0.50 + 0.125 * 1.30;
        let written_fall = 0.1875 * 0.30 + 0.0625 * 0.60 + 0.5625 * 0.80 + 0.1875 * 1.60;
        let own_fall = 0.1875 * 0.30 + 0.0625 * 0.60 + 0.5625 * 0.70 + 0.1875 * 1.60;
        assert!((written_rise - 0.45f64).abs() < 1e-12 && (own_fall - 0.7875f64).abs() < 1e-12);
        let hand = (own_rise / written_rise - 1.0f64).abs().max((own_fall / written_fall - 1.0f64).abs());
        let distance = state_distance(&group, 0, [(0.3, 0.02), (0.2, 0.04)]).unwrap();
        assert!((distance - hand).abs() < 1e-12 && (distance - 1.0 / 12.0).abs() < 1e-12, "{distance} against {hand}");

        // Put the rise point on a grid point where both tables agree
        let fall_only = state_distance(&group, 0, [(0.1, 0.001), (0.2, 0.04)]).unwrap();
        assert!((fall_only - (1.0 - own_fall / written_fall)).abs() < 1e-12, "{fall_only}");

        // Hold a point past the index at the corner, 1.30 against 1.10
        let beyond = state_distance(&group, 0, [(1.0, 0.1), (1.0, 0.1)]).unwrap();
        assert!((beyond - 2.0 / 11.0).abs() < 1e-12, "{beyond}");
        assert!(state_distance(&group, 1, [(0.3, 0.02), (0.2, 0.04)]).is_err());
        println!("state distance {distance:.6} (hand {hand:.6}), fall edge alone {fall_only:.6}, held at the corner {beyond:.6}");
    }

    #[test]
    fn choose_state_takes_the_nearest_on_both_edges() {
        let edges = [(0.3, 0.02), (0.2, 0.04)];
        let near = || four(scaled(RISE, 0.995), scaled(FALL, 0.99));
        let far = || four(scaled(RISE, 0.9), scaled(FALL, 1.0));
        let nearer_on_fall_only = || four(scaled(RISE, 0.95), scaled(FALL, 1.0));

        // Take the nearer state in either order
        let (side, distance) = choose_state(&group(four(RISE, FALL), vec![("A1=0 A2=0", near()), ("A1=1 A2=0", far())]), edges).unwrap();
        assert_eq!(side, 0);
        assert!((distance - 0.01).abs() < 1e-12, "{distance}");
        let (side, _) = choose_state(&group(four(RISE, FALL), vec![("A1=1 A2=0", far()), ("A1=0 A2=0", near())]), edges).unwrap();
        assert_eq!(side, 1);

        // Judge by the larger edge, so a state exact on fall and 5% off on rise loses
        let (side, _) = choose_state(&group(four(RISE, FALL), vec![("A1=1 A2=0", nearer_on_fall_only()), ("A1=0 A2=0", near())]), edges).unwrap();
        assert_eq!(side, 1);

        // Take the first of two equal states
        let (side, distance) = choose_state(&group(four(RISE, FALL), vec![("A1=0 A2=1", near()), ("A1=0 A2=0", near())]), edges).unwrap();
        assert_eq!((side, distance > 0.0), (0, true));
        assert!(choose_state(&group(four(RISE, FALL), Vec::new()), edges).is_err());
        println!("choose_state: nearer state in both orders, larger edge decides, first of equals");
    }
}
