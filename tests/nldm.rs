// NLDM table points against a second simulation

use anyhow::{Result, bail};
use helva::engine::{Deck, Engine, Measures, template};
use helva::extract::{Netlist, hold_shared, read_netlist};
use helva::kit::{Cell, Kit, NldmSettings, Sense, Thresholds, pdk_root, read_index, read_thresholds};
use helva::nldm::deck::{self, Plan, Request, Windows};
use helva::nldm::grid::{Grid, TABLES};
use helva::nldm::tables;
use helva::nldm::{Group, Points, greatest, start_grids};
use std::collections::BTreeMap;
use std::path::PathBuf;

const PS: f64 = 1e-12;
const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

/// Slew thresholds of the hand decks' ramps, as fractions of the supply.
const SLEW_LOWER: f64 = 0.2;
const SLEW_UPPER: f64 = 0.8;

/// A hand deck's input switches at `HAND_START`, and its level lasts `HAND_LEVEL` after the ramp (s).
const HAND_START: f64 = 100e-12;
const HAND_LEVEL: f64 = 3e-9;

/// Largest difference between HELVA's deck and a hand deck (percent).
const AGREE_PCT: f64 = 1.0;

/// Largest change of a table value when the step shrinks fourfold (percent of the finer value), and
/// the floor under it (s).
const STEP_PCT: f64 = 0.5;
const STEP_FLOOR: f64 = 0.05e-12;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

// The project's own build folder, so that the cache is shared with the flow
fn engine() -> Engine {
    Engine::new(&root().join("build"), Some(2))
}

// A checked extraction, read under the shared lock
fn netlist(kit: &Kit, cell: &str) -> Netlist {
    let folder = root().join("build/extracted");
    let _hold = hold_shared(&folder).unwrap();
    read_netlist(&folder, kit, cell).unwrap()
}

fn thresholds(kit: &Kit) -> Thresholds {
    read_thresholds(&pdk_root().unwrap().join(&kit.effort.thresholds)).unwrap()
}

// The grid of every group of a cell from the kit's tt index values
fn grids(kit: &Kit, cell: &Cell) -> Vec<(Group, Grid)> {
    let path = kit.nldm.liberty_of("tt").unwrap();
    let index = read_index(&path, &format!("{}__{}", kit.library.name, cell.name)).unwrap();
    start_grids(cell, &index, &path.display().to_string()).unwrap()
}

// Every arc learns its window from the corners of its group's grid, as the flow's first round does
fn windows(cell: &Cell, grids: &[(Group, Grid)]) -> Vec<Windows> {
    let mut windows = vec![None; cell.arcs.len()];
    for (group, grid) in grids {
        for &arc in &group.arcs {
            windows[arc] = Some(Windows::Learn {
                slews: [grid.slews.values[0], *grid.slews.values.last().unwrap()],
                loads: [grid.loads.values[0], *grid.loads.values.last().unwrap()],
            });
        }
    }
    windows.into_iter().enumerate().map(|(arc, w)| w.unwrap_or_else(|| panic!("{} arc {arc} is in no group", cell.name))).collect()
}

// HELVA's deck of one arc's points at tt
fn helva_deck(kit: &Kit, cell: &Cell, arc: usize, points: &[(f64, f64)], settings: &NldmSettings) -> Deck {
    helva_deck_of(kit, cell, points.iter().map(|&(slew, load)| Request { arc, slew, load }).collect(), settings)
}

// HELVA's deck of any arcs' points at tt, in the order given
fn helva_deck_of(kit: &Kit, cell: &Cell, requests: Vec<Request>, settings: &NldmSettings) -> Deck {
    let corner = kit.corner("tt").unwrap();
    let plan = Plan {
        cell,
        corner,
        netlist: &netlist(kit, &cell.name),
        models: &kit.corner_models(corner).unwrap(),
        thresholds: &thresholds(kit),
        settings,
        round: 0,
        windows: windows(cell, &grids(kit, cell)),
        requests,
        extra: None,
    };
    plan.deck(&root()).unwrap()
}

// Table values of every point of a HELVA deck, each of which must have settled
fn helva_values(deck: &Deck, measures: &Measures, points: &[(f64, f64)]) -> Vec<[f64; 4]> {
    let mut values = Vec::new();
    for (index, (slew, load)) in points.iter().enumerate() {
        let (point, settled) = deck::point_values(measures, index).unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name));
        assert!(settled, "deck {} point {index} at {} ns and {} pF did not settle", deck.name, slew / NS, load / PF);
        values.push(point);
    }
    values
}

// A hand deck from tests/cases/nldm with its ramp computed from the slew and the 20% and 80% levels,
// and any further placeholders of its own
fn hand_deck(kit: &Kit, file: &str, cell: &str, slew: f64, load: f64, extra: &[(&str, String)]) -> Deck {
    hand_deck_at(kit, "tt", file, cell, slew, load, extra)
}

fn hand_deck_at(kit: &Kit, corner: &str, file: &str, cell: &str, slew: f64, load: f64, extra: &[(&str, String)]) -> Deck {
    let path = root().join(format!("tests/cases/nldm/{file}.sp"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {err}", path.display()));
    let ramp = slew / (SLEW_UPPER - SLEW_LOWER);
    let stop = HAND_START + ramp + HAND_LEVEL;
    let values: BTreeMap<String, String> = [
        ("models", kit.corner_models(kit.corner(corner).unwrap()).unwrap().deck_lines()),
        ("netlist", netlist(kit, cell).text),
        ("start", format!("{HAND_START:e}")),
        ("ramp", format!("{ramp:e}")),
        ("load", format!("{load:e}")),
        ("stop", format!("{stop:e}")),
    ]
    .into_iter()
    .chain(extra.iter().cloned())
    .map(|(k, v)| (k.to_string(), v))
    .collect();
    let suffix: String = extra.iter().map(|(k, v)| format!("-{k}-{}", v.replace('.', "v"))).collect();
    let measures = TABLES.iter().map(|t| t.to_string()).collect();
    Deck::new(&format!("nldm-hand-{}{suffix}", file.replace('_', "-")), &template::render(file, &text, &values).unwrap(), measures).unwrap()
}

/// Percent by which HELVA's value lies off the hand deck's. More than 1% fails.
fn agree(what: &str, helva: f64, hand: f64) -> Result<f64> {
    let off = (helva / hand - 1.0) * 100.0;
    if off.is_nan() || off.abs() > AGREE_PCT {
        bail!("{what}: HELVA {:.4} ps against {:.4} ps by hand, {off:+.3}% off (limit {AGREE_PCT}%)", helva / PS, hand / PS);
    }
    Ok(off)
}

/// One point of one arc, simulated by HELVA's deck and by a hand deck under tests/cases/nldm.
struct Case {
    cell: &'static str,
    pin: &'static str,
    side: Option<(&'static str, u8)>,
    sense: Sense,
    /// Ports in the order of the hand deck's instance line
    ports: &'static [&'static str],
    file: &'static str,
    slew: f64,
    load: f64,
}

// Run the point through both decks, compare every table, and show that wrong edges and a factor of 2 fail
fn second_simulation(case: &Case) {
    let kit = kit();
    let engine = engine();
    let cell = kit.cell(case.cell).unwrap();
    let arc = cell.arcs.iter().position(|a| a.pin == case.pin && case.side.is_none_or(|(pin, level)| a.side.get(pin) == Some(&level))).unwrap();
    let label = format!("{} {}", case.cell, cell.arc_label(&cell.arcs[arc]));
    assert_eq!(cell.arcs[arc].sense, case.sense, "{label}");

    // Hold the hand deck's levels and instance line to the kit
    let thresholds = thresholds(&kit);
    for rising in [true, false] {
        assert_eq!(thresholds.slew_levels(rising), (SLEW_LOWER, SLEW_UPPER));
        assert_eq!(thresholds.delay_levels(rising, rising), (0.5, 0.5));
        assert_eq!(thresholds.delay_levels(rising, !rising), (0.5, 0.5));
    }
    assert_eq!(netlist(&kit, case.cell).ports, case.ports, "the instance line of tests/cases/nldm/{}.sp follows this port order", case.file);

    // Both decks at once
    println!("{label} at tt, {} ns and {} pF: HELVA's deck and {}.sp", case.slew / NS, case.load / PF, case.file);
    let points = [(case.slew, case.load)];
    let decks = [helva_deck(&kit, cell, arc, &points, &kit.nldm), hand_deck(&kit, case.file, case.cell, case.slew, case.load, &[])];
    let mut outcomes = engine.run(&decks).into_iter().zip(&decks).map(|(outcome, deck)| outcome.unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name)));
    let helva = helva_values(&decks[0], &outcomes.next().unwrap(), &points)[0];
    let hand_measures = outcomes.next().unwrap();
    let hand: Vec<f64> = TABLES.iter().map(|t| hand_measures[*t]).collect();

    // Every table within 1%
    for (table, (value, by_hand)) in TABLES.iter().zip(helva.iter().zip(&hand)) {
        match agree(table, *value, *by_hand) {
            Ok(off) => println!("{label} {table:<16} HELVA {:>9.4} ps, hand {:>9.4} ps, {off:+.3}% ({:+.4} ps)", value / PS, by_hand / PS, (value - by_hand) / PS),
            Err(err) => panic!("{label}: {err}"),
        }
    }

    // Exchanged edges and a factor of 2 fail, which needs rise and fall more than 2% apart
    let (rise, fall) = (helva[0], helva[1]);
    let spread = (rise / fall - 1.0).abs() * 100.0;
    println!("{label} cell_rise and cell_fall differ by {spread:.2}%");
    assert!(spread > 2.0, "{label}: rise and fall are too close to tell exchanged edges apart");
    for (what, value, by_hand) in [
        ("cell_rise against the hand cell_fall", rise, hand[1]),
        ("cell_fall against the hand cell_rise", fall, hand[0]),
        ("twice cell_rise", 2.0 * rise, hand[0]),
        ("half cell_fall", 0.5 * fall, hand[1]),
    ] {
        let err = agree(what, value, by_hand).unwrap_err();
        println!("{label} fails as it should: {err}");
    }
}

#[test]
fn inv_2_off_the_index_against_a_hand_deck() {
    second_simulation(&Case {
        cell: "inv_2",
        pin: "A",
        side: None,
        sense: Sense::Negative,
        ports: &["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        file: "inv_2_tt",
        slew: 0.2 * NS,
        load: 0.02 * PF,
    });
}

/// The point where the deck that timed both edges in one transient gave 70.92 ps and sign-off's
/// rerun from the operating point 74.57 ps (-4.9%): the rising output of nor2_4 A with B low, whose
/// pull-up keeps charge on the node between its pfets from an earlier edge.
#[test]
fn nor2_4_a_from_its_operating_point_against_a_hand_deck() {
    second_simulation(&Case {
        cell: "nor2_4",
        pin: "A",
        side: Some(("B", 0)),
        sense: Sense::Negative,
        ports: &["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
        file: "nor2_4_b0_tt",
        slew: 0.0531329 * NS,
        load: 0.0005 * PF,
    });
}

#[test]
fn xnor2_1_a_with_b_high_against_a_hand_deck() {
    second_simulation(&Case {
        cell: "xnor2_1",
        pin: "A",
        side: Some(("B", 1)),
        sense: Sense::Positive,
        ports: &["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
        file: "xnor2_1_b1_tt",
        slew: 0.05 * NS,
        load: 0.005 * PF,
    });
}

/// a21oi_2 B1 covers three side states (A1 A2 at 00, 01 and 10), and its written tables hold the
/// slowest of them at every point. The rising output sets them furthest apart, because with A1 and A2
/// low both of their pfets conduct in series with B1's, and with one of them high only the other does.
#[test]
fn a21oi_2_b1_slowest_side_state_against_hand_decks() {
    let kit = kit();
    let engine = engine();
    let cell = kit.cell("a21oi_2").unwrap();
    let arcs: Vec<usize> = (0..cell.arcs.len()).filter(|&a| cell.arcs[a].pin == "B1").collect();
    assert_eq!(arcs.len(), 3, "a21oi_2 B1 has three side states in kit/sky130hd.toml");
    assert_eq!(netlist(&kit, "a21oi_2").ports, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"], "the instance line of tests/cases/nldm/a21oi_2_b1_tt.sp follows this port order");
    let (slew, load) = (0.05 * NS, 0.01 * PF);
    let volts = |level: u8| format!("{}", if level == 1 { 1.8 } else { 0.0 });

    // HELVA's deck with the three side states, and a hand deck for each
    println!("a21oi_2 B1 at tt, {} ns and {} pF: HELVA's deck of three side states and three hand decks", slew / NS, load / PF);
    let requests = arcs.iter().map(|&arc| Request { arc, slew, load }).collect();
    let mut decks = vec![helva_deck_of(&kit, cell, requests, &kit.nldm)];
    for &arc in &arcs {
        let side = &cell.arcs[arc].side;
        decks.push(hand_deck(&kit, "a21oi_2_b1_tt", "a21oi_2", slew, load, &[("a1", volts(side["A1"])), ("a2", volts(side["A2"]))]));
    }
    let measures: Vec<Measures> = engine.run(&decks).into_iter().zip(&decks).map(|(outcome, deck)| outcome.unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name))).collect();
    let points = vec![(slew, load); arcs.len()];
    let helva = helva_values(&decks[0], &measures[0], &points);
    let hand: Vec<[f64; 4]> = measures[1..].iter().map(|m| TABLES.map(|t| m[t])).collect();

    // The table as written: the greatest over the side states, by the flow's own rule
    let simulated: Vec<Points> = helva.iter().map(|values| Points::from([((slew.to_bits(), load.to_bits()), (*values, 0))])).collect();
    let written = greatest(&simulated.iter().collect::<Vec<_>>(), slew, load).unwrap();

    for (table, name) in TABLES.iter().enumerate() {
        let label = |k: usize| cell.arc_label(&cell.arcs[arcs[k]]);
        let slowest = |values: &[[f64; 4]]| (0..arcs.len()).max_by(|&a, &b| values[a][table].total_cmp(&values[b][table])).unwrap();
        let fastest = (0..arcs.len()).min_by(|&a, &b| helva[a][table].total_cmp(&helva[b][table])).unwrap();
        let (by_hand, by_helva) = (slowest(&hand), slowest(&helva));
        for k in 0..arcs.len() {
            println!("a21oi_2 {:<14} {name:<16} HELVA {:>9.4} ps, hand {:>9.4} ps", label(k), helva[k][table] / PS, hand[k][table] / PS);
        }

        // The slowest state by hand is the one that the written value comes from, within 1%
        assert_eq!(by_helva, by_hand, "{name}: HELVA's slowest side state is {}, the hand decks' {}", label(by_helva), label(by_hand));
        match agree(name, written[table], hand[by_hand][table]) {
            Ok(off) => println!("a21oi_2 B1 {name:<16} written {:>9.4} ps against {} by hand, {off:+.3}%", written[table] / PS, label(by_hand)),
            Err(err) => panic!("a21oi_2 B1: {err}"),
        }

        // The fastest state in its place fails wherever the states lie more than 2% apart
        let spread = (helva[by_helva][table] / helva[fastest][table] - 1.0).abs() * 100.0;
        println!("a21oi_2 B1 {name:<16} side states {spread:.2}% apart");
        if spread > 2.0 {
            let err = agree(&format!("{name} of {} in place of the slowest", label(fastest)), helva[fastest][table], hand[by_hand][table]).unwrap_err();
            println!("a21oi_2 B1 fails as it should: {err}");
        } else {
            assert_ne!(*name, "cell_rise", "the point must set the side states of cell_rise apart");
        }
    }
}

/// Bound on a table value's change under a finer step, which is 0.5% of the finer value but never less
/// than 0.05 ps. The floor keeps values near zero, such as the delay of a slow input into a light load,
/// from being held to a few femtoseconds.
fn step_bound(fine: f64) -> f64 {
    (STEP_PCT / 100.0 * fine.abs()).max(STEP_FLOOR)
}

/// The largest change of one table over the points, against its bound.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Change {
    point: usize,
    coarse: f64,
    fine: f64,
    ratio: f64,
}

// Worst change of each table against its bound
fn worst_changes(coarse: &[[f64; 4]], fine: &[[f64; 4]]) -> Result<[Change; 4]> {
    if coarse.len() != fine.len() {
        bail!("the two runs hold {} and {} points", coarse.len(), fine.len());
    }
    if coarse.is_empty() {
        bail!("the runs hold no points to compare");
    }
    let mut worst = [Change { point: 0, coarse: 0.0, fine: 0.0, ratio: -1.0 }; 4];
    for (point, (c, f)) in coarse.iter().zip(fine).enumerate() {
        for (table, slot) in worst.iter_mut().enumerate() {
            let ratio = (c[table] - f[table]).abs() / step_bound(f[table]);
            if !ratio.is_finite() {
                bail!("{} of point {point} is not a finite number ({:e} s, finer {:e} s)", TABLES[table], c[table], f[table]);
            }
            if ratio > slot.ratio {
                *slot = Change { point, coarse: c[table], fine: f[table], ratio };
            }
        }
    }
    Ok(worst)
}

#[test]
fn limits_just_past_each_bound() {
    println!("1% agreement and the step bound, each just inside and just past its limit");

    // Agreement within 1% on either side
    let hand = 100.0 * PS;
    for factor in [1.0099, 0.9901] {
        agree("inside", factor * hand, hand).unwrap();
    }
    for factor in [1.0101, 0.9899] {
        assert!(agree("past", factor * hand, hand).is_err(), "{factor}");
    }
    assert!(agree("not a number", f64::NAN, hand).is_err());

    // 0.5% of 100 ps either side of zero, and the 0.05 ps floor at 2 ps
    let point = |value: f64| [value; 4];
    for (fine, inside, past) in [(100.0 * PS, 0.499 * PS, 0.501 * PS), (-100.0 * PS, 0.499 * PS, 0.501 * PS), (2.0 * PS, 0.049 * PS, 0.051 * PS)] {
        assert!(worst_changes(&[point(fine + inside)], &[point(fine)]).unwrap()[0].ratio < 1.0);
        assert!(worst_changes(&[point(fine - past)], &[point(fine)]).unwrap()[0].ratio > 1.0);
    }

    // The worst of unequal changes in both orders
    let small = (point(100.1 * PS), point(100.0 * PS));
    let large = (point(40.16 * PS), point(40.0 * PS));
    for (coarse, fine, at) in [([small.0, large.0], [small.1, large.1], 1), ([large.0, small.0], [large.1, small.1], 0)] {
        let worst = worst_changes(&coarse, &fine).unwrap()[2];
        assert_eq!(worst.point, at);
        assert!((worst.ratio - 0.8).abs() < 1e-9, "{worst:?}");
    }

    // Runs that can't be compared
    for (coarse, fine) in [(vec![], vec![]), (vec![point(1.0 * PS)], vec![]), (vec![point(f64::NAN)], vec![point(1.0 * PS)])] {
        let err = worst_changes(&coarse, &fine).unwrap_err();
        println!("refused: {err}");
    }
}

#[test]
fn inv_2_tables_under_a_finer_step() {
    let kit = kit();
    let engine = engine();
    let cell = kit.cell("inv_2").unwrap();
    let grids = grids(&kit, cell);
    assert_eq!(grids.len(), 1);
    let grid = &grids[0].1;
    let points: Vec<(f64, f64)> = grid.points().into_iter().chain(grid.centres()).collect();
    let mut fine = kit.nldm.clone();
    fine.steps_per_slew *= 4.0;

    // The kit's step, then four times as many steps per slew
    let mut runs = Vec::new();
    for settings in [&kit.nldm, &fine] {
        println!("inv_2 at tt: {} points and {} centres with {} steps per slew", grid.points().len(), grid.centres().len(), settings.steps_per_slew);
        let deck = helva_deck(&kit, cell, 0, &points, settings);
        let measures = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name));
        runs.push(helva_values(&deck, &measures, &points));
    }

    // Worst change of each table
    let mut failed = Vec::new();
    for (table, worst) in TABLES.iter().zip(worst_changes(&runs[0], &runs[1]).unwrap()) {
        let (slew, load) = points[worst.point];
        let line = format!(
            "{table:<16} worst change {:.4} ps ({:+.4}%) at {:.4} ns and {:.5} pF: {:.4} ps, finer {:.4} ps, bound {:.4} ps, ratio {:.3}",
            (worst.coarse - worst.fine).abs() / PS,
            (worst.coarse / worst.fine - 1.0) * 100.0,
            slew / NS,
            load / PF,
            worst.coarse / PS,
            worst.fine / PS,
            step_bound(worst.fine) / PS,
            worst.ratio
        );
        println!("inv_2 {line}");
        if worst.ratio > 1.0 {
            failed.push(line);
        }
    }
    assert!(failed.is_empty(), "the step moves a table value past its bound:\n{}", failed.join("\n"));
}

/// The unseen-point lattice's direct values are a figure that sign-off never simulates, so one lattice
/// point is simulated again by hand: the worst cell_rise one of xnor2_1 A with B high at tt, a corner
/// where both samples measure xnor2_1. Every table's value there must agree within 1%, exchanged edges
/// and a factor of 2 must not, and the written table must miss the bound there exactly where
/// signoff/pending lists the group.
#[test]
fn xnor2_1_lattice_point_at_tt_against_a_hand_deck() {
    let kit = kit();
    let engine = engine();
    let csv = root().join("build/nldm/tt/xnor2_1.csv");
    let tables = tables::read(&csv, helva::nldm::bound(&kit.nldm)).unwrap_or_else(|e| panic!("{e:#} (run make lib)"));
    let group = tables.groups.iter().find(|g| g.pin == "A" && g.sense == Sense::Positive).unwrap();
    assert_eq!(group.sides, ["B=1"]);
    assert_eq!(netlist(&kit, "xnor2_1").ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "the instance line of tests/cases/nldm/xnor2_1_b1_tt.sp follows this port order");

    // The worst cell_rise lattice point, and the four tables' direct values there
    let worst = group.lattice.iter().filter(|p| p.table == 0).max_by(|a, b| a.ratio.total_cmp(&b.ratio)).unwrap();
    let at = |table: usize| group.lattice.iter().find(|p| p.table == table && p.slew == worst.slew && p.load == worst.load).unwrap().value * NS;
    let lattice: Vec<f64> = (0..4).map(at).collect();
    println!("xnor2_1 A with B=1 at tt, lattice point {} ns and {} pF: the CSV's values and xnor2_1_b1_tt.sp", worst.slew, worst.load);
    let deck = hand_deck_at(&kit, "tt", "xnor2_1_b1_tt", "xnor2_1", worst.slew * NS, worst.load * PF, &[]);
    let measures = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name));
    let hand: Vec<f64> = TABLES.iter().map(|t| measures[*t]).collect();
    for (table, (value, by_hand)) in TABLES.iter().zip(lattice.iter().zip(&hand)) {
        match agree(table, *value, *by_hand) {
            Ok(off) => println!("xnor2_1 A B=1 {table:<16} lattice {:>9.4} ps, hand {:>9.4} ps, {off:+.3}%", value / PS, by_hand / PS),
            Err(err) => panic!("xnor2_1 A B=1 at tt: {err}"),
        }
    }
    for (what, value, by_hand) in [("cell_rise against the hand cell_fall", lattice[0], hand[1]), ("twice cell_rise", 2.0 * lattice[0], hand[0])] {
        let err = agree(what, value, by_hand).unwrap_err();
        println!("xnor2_1 A B=1 fails as it should: {err}");
    }

    // The hand deck gives the table's error there within 2% of the CSV's ratio, on the same side of the
    // bound, a miss where the group is listed
    let table = group.tables[0].interpolate(worst.slew, worst.load).unwrap() * NS;
    let ratio = (table - hand[0]).abs() / helva::nldm::bound(&kit.nldm).at(hand[0]);
    let listed = std::fs::read_to_string(root().join("signoff/pending")).unwrap().contains("helva-unseen:xnor2_1/A/positive_unate/tt ");
    println!("xnor2_1 A B=1 cell_rise table {:.4} ps against {:.4} ps by hand: {ratio:.3} of the bound (listed: {listed})", table / PS, hand[0] / PS);
    assert!((ratio > 1.0) == listed && (ratio / worst.ratio - 1.0).abs() < 0.02, "the hand deck gives {ratio:.3} of the bound, the CSV {}", worst.ratio);
}

// The point that a review's draw of off-grid points found past the bound, in the last interval of
// both axes of inv_2's ff tables: cell_fall at 1.1887 ns and 0.2703 pF (ngspice 667.26 ps against the
// table's 633.50 ps then). It stays in: where the group is written it must pass there against a hand
// deck, and where signoff/pending lists the group it must miss as listed.
#[test]
fn review_point_of_inv_2_cell_fall_in_the_last_ff_interval() {
    let kit = kit();
    let engine = engine();
    let csv = root().join("build/nldm/ff/inv_2.csv");
    let tables = tables::read(&csv, helva::nldm::bound(&kit.nldm)).unwrap_or_else(|e| panic!("{e:#} (run make lib)"));
    let group = &tables.groups[0];
    let (slew, load) = (1.1887, 0.2703);
    let (slews, loads) = (&group.tables[1].slews, &group.tables[1].loads);
    println!("inv_2 A cell_fall at ff: grid {}x{}, last intervals {} to {} ns and {} to {} pF", slews.len(), loads.len(), slews[slews.len() - 2], slews[slews.len() - 1], loads[loads.len() - 2], loads[loads.len() - 1]);
    let deck = hand_deck_at(&kit, "ff", "inv_2_ff", "inv_2", slew * NS, load * PF, &[]);
    let measures = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name));
    let table = group.tables[1].interpolate(slew, load).unwrap() * NS;
    let ratio = (table - measures["cell_fall"]).abs() / helva::nldm::bound(&kit.nldm).at(measures["cell_fall"]);
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let listed = ["helva-nldm", "helva-unseen"].iter().any(|kind| pending.contains(&format!("{kind}:inv_2/A/negative_unate/ff ")));
    println!("table {:.3} ps, hand deck {:.3} ps, {:+.2}%: {ratio:.3} of the bound (listed: {listed})", table / PS, measures["cell_fall"] / PS, 100.0 * (table / measures["cell_fall"] - 1.0));
    assert!(measures["cell_fall"] > 600.0 * PS && measures["cell_fall"] < 700.0 * PS, "the hand deck is off the review's 667 ps");
    assert!((ratio > 1.0) == listed, "the review's point lies at {ratio:.3} of the bound, and inv_2 at ff is listed: {listed}");
}
