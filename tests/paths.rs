// Path stage: CI's cases timed four ways at every corner, and the effort prediction against a hand calculation

use helva::engine::Engine;
use helva::kit::Kit;
use helva::paths::case::Case;
use helva::paths::effort::{self, Predicted};
use helva::paths::{self, CASES};
use std::collections::BTreeSet;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

/// The effort model's arrivals of ci_b at tt worked out by hand in the user guide (ps), rising input first.
const HAND_CI_B_TT: [f64; 2] = [1724.07, 1475.26];

/// Largest difference from the hand calculation, which rounds each stage to 0.01 ps (percent).
const HAND_PCT: f64 = 0.05;

#[test]
fn effort_prediction_of_ci_b_at_tt_against_the_guide() {
    let kit = kit();
    let case = Case::read(&kit, &root().join(CASES), "ci_b").unwrap();
    let stages = case.stages(&kit).unwrap();
    let tables = paths::load_tables(&root().join("build/nldm"), "tt", &case.cells(), helva::nldm::bound(&kit.nldm)).unwrap_or_else(|e| panic!("{e:#} (run make paths)"));
    let table = effort::read_table(&root().join("build/effort/tt.csv"), "tt").unwrap_or_else(|e| panic!("{e:#} (run make paths)"));
    let mut arrivals = Vec::new();
    for (input_rising, hand) in [true, false].into_iter().zip(HAND_CI_B_TT) {
        let predicted = effort::predict(&kit, &case, &stages, &tables, &table, &[], "tt", input_rising).unwrap();
        for (stage, p) in stages.iter().zip(&predicted) {
            let Predicted::Delay { h, delay } = p else { panic!("{} held back: {p:?}", stage.instance) };
            println!("  {} {} {}: h {h:.4}, {:.2} ps", stage.instance, stage.cell, stage.label, delay * 1e12);
        }
        let arrival = effort::arrival(&predicted).unwrap() * 1e12;
        println!("ci_b at tt, {} input: effort model {arrival:.2} ps against {hand:.2} ps by hand", if input_rising { "rising" } else { "falling" });
        assert!((arrival / hand - 1.0).abs() * 100.0 <= HAND_PCT, "{arrival} against {hand}");
        arrivals.push(arrival);
    }

    // Exchanged edges and twice the delay lie far outside the check
    for (wrong, hand) in [(arrivals[1], HAND_CI_B_TT[0]), (arrivals[0], HAND_CI_B_TT[1]), (2.0 * arrivals[0], HAND_CI_B_TT[0])] {
        let off = (wrong / hand - 1.0).abs() * 100.0;
        println!("a wrong prediction of {wrong:.2} ps lies {off:.1}% from {hand:.2} ps");
        assert!(off > 10.0 * HAND_PCT);
    }
}

#[test]
fn ci_cases_at_every_corner_switch_each_stage_as_ngspice_does() {
    let kit = kit();
    let engine = Engine::new(&root().join("build"), Some(2));
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let cases: Vec<Case> = ["ci_a", "ci_b"].iter().map(|name| Case::read(&kit, &root().join(CASES), name).unwrap()).collect();

    // CI's cases hold no group of several side states, so the state check has nothing of theirs to judge
    let multi: BTreeSet<String> = kit.cells.iter().filter(|c| helva::nldm::groups(c).iter().any(|g| g.arcs.len() > 1)).map(|c| c.name.clone()).collect();
    for case in &cases {
        assert!(case.cells().is_disjoint(&multi), "case {} uses a cell of {multi:?}", case.name);
    }

    // Each corner: OpenSTA's stage edges equal ngspice's, or time_corner fails
    for corner in ["tt", "ss", "ff"] {
        let run = paths::time_corner(&root(), &kit, &engine, corner, &cases, &pending).unwrap_or_else(|e| panic!("{corner}: {e:#} (run make paths)"));
        assert!(run.states.is_empty() && run.state_faults.is_empty());
        assert_eq!(run.verdict.timed.len(), 4);
        for timed in &run.verdict.timed {
            let edges: String = timed.stages.iter().map(|s| if s.rising { '^' } else { 'v' }).collect();
            println!("{corner} {} {} input: stage edges {edges}, ngspice {:.2} ps, HELVA {:+.2}%", timed.case, if timed.input_rising { "rise" } else { "fall" }, timed.ngspice * 1e12, 100.0 * timed.helva_error());
            let mut rising = timed.input_rising;
            for stage in &timed.stages {
                rising = !rising;
                assert_eq!(stage.rising, rising, "{} of inv_2 and nand3_1 alone must invert", stage.instance);
            }
        }
        println!("{}", paths::gate::summary(&run.verdict));
    }
}
