// Path decks against a second simulation

use anyhow::{Result, bail};
use helva::engine::{Deck, Engine, Measures, template};
use helva::kit::{Kit, pdk_root, read_thresholds};
use helva::paths::case::{Case, OUTPUT, Stage};
use helva::paths::deck::{self, Plan, Timed};
use helva::paths::generate::{Expected, expect};
use std::collections::BTreeMap;
use std::path::PathBuf;

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// Largest difference between HELVA's deck and the hand deck (percent).
const AGREE_PCT: f64 = 1.0;

/// The hand deck's input ramp from 0 to 1.8 V, and its stop time (s).
const HAND_RAMP: f64 = 155.1667e-12;
const HAND_STOP: f64 = 4e-9;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// The project's own build folder, so that the cache is shared with the flow
fn engine() -> Engine {
    Engine::new(&root().join("build"), Some(2))
}

/// A case at a corner with everything its deck needs, read from build/.
struct Bench {
    kit: Kit,
    case: Case,
    stages: Vec<Stage>,
    expected: [Vec<Expected>; 2],
}

fn bench(name: &str, corner: &str) -> Bench {
    let kit = Kit::load(&root(), "sky130hd").unwrap();
    let case = Case::read(&kit, &root().join(helva::paths::CASES), name).unwrap();
    let stages = case.stages(&kit).unwrap();
    let tables = helva::paths::load_tables(&root().join("build/nldm"), corner, &case.cells(), helva::nldm::bound(&kit.nldm)).unwrap_or_else(|e| panic!("{e:#} (run make lib)"));
    let expected = deck::EDGES.map(|rising| expect(&kit, &case, &stages, &tables, rising).unwrap());
    Bench { kit, case, stages, expected }
}

// HELVA's deck of a case at a corner
fn helva_deck(bench: &Bench, corner: &str) -> Deck {
    let kit = &bench.kit;
    let corner = kit.corner(corner).unwrap();
    let netlists = deck::netlists(&root().join("build/extracted"), kit, &bench.case).unwrap_or_else(|e| panic!("{e:#}"));
    let plan = Plan {
        kit,
        case: &bench.case,
        stages: &bench.stages,
        corner,
        models: &kit.corner_models(corner).unwrap(),
        thresholds: &read_thresholds(&pdk_root().unwrap().join(&kit.effort.thresholds)).unwrap(),
        expected: [&bench.expected[0], &bench.expected[1]],
        netlists: &netlists,
    };
    plan.deck(&root()).unwrap()
}

// tests/cases/paths/ci_b_tt.sp with the tt models and the two cells' checked netlists
fn hand_deck(bench: &Bench) -> Deck {
    let kit = &bench.kit;
    let path = root().join("tests/cases/paths/ci_b_tt.sp");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {err}", path.display()));
    let netlists = deck::netlists(&root().join("build/extracted"), kit, &bench.case).unwrap_or_else(|e| panic!("{e:#}"));
    let values: BTreeMap<String, String> = [
        ("models".to_string(), kit.corner_models(kit.corner("tt").unwrap()).unwrap().deck_lines()),
        ("inv_2".to_string(), netlists["inv_2"].text.clone()),
        ("nand3_1".to_string(), netlists["nand3_1"].text.clone()),
    ]
    .into();
    let measures = vec!["arrival_rise".to_string(), "arrival_fall".to_string()];
    Deck::new("path-hand-ci_b-tt", &template::render("ci_b_tt.sp", &text, &values).unwrap(), measures).unwrap()
}

// Capacitance on each net of a deck's plain capacitor lines (F)
fn capacitors(text: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    let mut in_cell = false;
    for line in text.lines().take_while(|l| !l.starts_with(".control")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()).as_deref() {
            Some(".subckt") => in_cell = true,
            Some(".ends") => in_cell = false,
            _ => {}
        }
        if let [name, net, "0", value] = words.as_slice()
            && !in_cell
            && name.starts_with(['c', 'C'])
        {
            let femto: f64 = value.strip_suffix('f').unwrap_or_else(|| panic!("{line:?} is not in fF")).parse().unwrap();
            *found.entry(net.to_string()).or_insert(0.0) += femto * FF;
        }
    }
    found
}

/// Percent by which HELVA's arrival lies off the hand deck's. More than 1% fails.
fn agree(what: &str, helva: f64, hand: f64) -> Result<f64> {
    let off = (helva / hand - 1.0) * 100.0;
    if off.is_nan() || off.abs() > AGREE_PCT {
        bail!("{what}: HELVA {:.3} ps against {:.3} ps by hand, {off:+.3}% off (limit {AGREE_PCT}%)", helva / PS, hand / PS);
    }
    Ok(off)
}

fn run(engine: &Engine, deck: &Deck) -> Measures {
    engine.run(std::slice::from_ref(deck)).remove(0).unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name))
}

fn edge(input_rising: bool) -> &'static str {
    if input_rising { "rising" } else { "falling" }
}

/// ci_b at tt simulated twice: by HELVA's path deck and by a hand deck under tests/cases/paths. The
/// arrival at out must agree within 1% on both input edges, and exchanged edges and a factor of 2
/// must not.
#[test]
fn ci_b_at_tt_against_a_hand_deck() {
    let bench = bench("ci_b", "tt");
    let engine = engine();
    let kit = &bench.kit;

    // Hold the hand deck's levels, ramp, wires and instances to the kit and the case
    let thresholds = read_thresholds(&pdk_root().unwrap().join(&kit.effort.thresholds)).unwrap();
    for rising in [true, false] {
        assert_eq!(thresholds.slew_levels(rising), (0.2, 0.8));
        assert_eq!(thresholds.delay_levels(rising, rising), (0.5, 0.5));
    }
    assert_eq!(kit.corner("tt").unwrap().vdd, 1.8);
    assert!((HAND_RAMP / (bench.case.input_transition / 0.6) - 1.0).abs() < 1e-5, "the hand ramp is off the case's input transition");
    let hand = hand_deck(&bench);
    assert!(hand.text.contains(&format!("pulse(0 1.8 100p {:.4}p {:.4}p 1 2)", HAND_RAMP / PS, HAND_RAMP / PS)));
    let mut wires = bench.case.wires.clone();
    *wires.get_mut(OUTPUT).unwrap() += bench.case.output_load;
    let by_hand = capacitors(&hand.text);
    assert_eq!(by_hand.keys().collect::<Vec<_>>(), wires.keys().collect::<Vec<_>>(), "the hand deck's capacitors sit on other nets");
    for (net, c) in &wires {
        assert!((by_hand[net] / c - 1.0).abs() < 1e-9, "net {net}: {} fF by hand, {} fF in the case", by_hand[net] / FF, c / FF);
    }
    for instance in &bench.case.instances {
        let line = hand.text.lines().find(|l| l.starts_with(&format!("x{} ", instance.name))).unwrap_or_else(|| panic!("the hand deck has no x{}", instance.name));
        assert!(line.ends_with(&format!("sky130_fd_sc_hd__{}", instance.cell)), "{line}");
    }
    println!("hand deck: 50% and 20%-80% levels, a {:.4} ps ramp, {} wires and {} instances as in ci_b", HAND_RAMP / PS, wires.len(), bench.case.instances.len());

    // Both decks through the engine
    let ours = helva_deck(&bench, "tt");
    let hand_measures = run(&engine, &hand);
    let timed = deck::read(&run(&engine, &ours), &bench.stages).unwrap_or_else(|e| panic!("{e:#}"));
    let arrivals: Vec<f64> = timed.iter().map(|run| run.iter().map(|t| t.delay).sum()).collect();
    let hand_arrivals = [hand_measures["arrival_rise"], hand_measures["arrival_fall"]];
    assert!(hand_arrivals.iter().all(|a| *a > 0.0 && *a < HAND_STOP - 100e-12 - HAND_RAMP), "hand arrivals {hand_arrivals:?} lie outside the hand deck's window");

    // Per-stage times against the tables
    for ((input_rising, run), expected) in deck::EDGES.into_iter().zip(&timed).zip(&bench.expected) {
        println!("input {}: stage, output edge, ngspice delay and slew, tables' delay and slew (ps)", edge(input_rising));
        for ((stage, t), e) in bench.stages.iter().zip(run).zip(expected) {
            let Timed { delay, slew, rising } = *t;
            assert_eq!(rising, e.rising);
            println!("  {:<4} {:<8} {:<4} {:>8.3} {:>8.3} {:>8.3} {:>8.3}", stage.instance, stage.cell, if rising { "rise" } else { "fall" }, delay / PS, slew / PS, e.delay / PS, e.slew / PS);
        }
    }

    // Arrivals within 1% on both edges
    for (k, input_rising) in deck::EDGES.into_iter().enumerate() {
        let tables: f64 = bench.expected[k].iter().map(|e| e.delay).sum();
        match agree(&format!("arrival, input {}", edge(input_rising)), arrivals[k], hand_arrivals[k]) {
            Ok(off) => println!(
                "input {}: arrival {:.3} ps by HELVA's deck, {:.3} ps by hand ({off:+.3}%), {:.3} ps by the tables ({:+.2}%)",
                edge(input_rising),
                arrivals[k] / PS,
                hand_arrivals[k] / PS,
                tables / PS,
                (tables / arrivals[k] - 1.0) * 100.0
            ),
            Err(err) => panic!("ci_b at tt: {err}"),
        }
    }

    // Exchanged edges and a doubled arrival fail
    for (what, value, by_hand) in [
        ("rising arrival against the hand falling one", arrivals[0], hand_arrivals[1]),
        ("falling arrival against the hand rising one", arrivals[1], hand_arrivals[0]),
        ("twice the rising arrival", 2.0 * arrivals[0], hand_arrivals[0]),
        ("twice the falling arrival", 2.0 * arrivals[1], hand_arrivals[1]),
    ] {
        let err = agree(what, value, by_hand).expect_err(what);
        println!("fails as it should: {err}");
    }
}

/// ci_a and ci_b at every corner: each deck runs, settles and reads back, with every stage switching
/// on the edge that its arc gives.
#[test]
fn ci_cases_at_every_corner() {
    let engine = engine();
    let mut jobs = Vec::new();
    for name in ["ci_a", "ci_b"] {
        for corner in ["tt", "ss", "ff"] {
            let bench = bench(name, corner);
            let deck = helva_deck(&bench, corner);
            jobs.push((name, corner, bench, deck));
        }
    }
    let decks: Vec<Deck> = jobs.iter().map(|(.., deck)| deck.clone()).collect();
    for ((name, corner, bench, deck), outcome) in jobs.iter().zip(engine.run_costed(&decks)) {
        let (measures, cost) = outcome.unwrap_or_else(|e| panic!("deck {}: {e:#}", deck.name));
        let timed = deck::read(&measures, &bench.stages).unwrap_or_else(|e| panic!("deck {}: {e:#}", deck.name));
        let seconds = cost.map_or("cached".to_string(), |c| format!("{:.2} s", c.wall));
        for ((input_rising, run), expected) in deck::EDGES.into_iter().zip(&timed).zip(&bench.expected) {
            let arrival: f64 = run.iter().map(|t| t.delay).sum();
            let tables: f64 = expected.iter().map(|e| e.delay).sum();
            assert!(run.iter().zip(expected).all(|(t, e)| t.rising == e.rising && t.slew > 0.0));
            println!("{name} at {corner} ({seconds}): input {}, arrival {:.3} ps, tables {:.3} ps ({:+.2}%)", edge(input_rising), arrival / PS, tables / PS, (tables / arrival - 1.0) * 100.0);
        }
    }
}
