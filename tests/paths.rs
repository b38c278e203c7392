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

// A short case at tt through the binate and multi-state arcs that CI's library holds: inv_2, xnor2_1 A
// with B high, a21oi_2 B1 with A1 high and A2 low, inv_2
fn binate_case(folder: &std::path::Path) -> Case {
    use helva::paths::case::{Instance, Pin};
    let net = |name: &str| Pin::Net(name.to_string());
    let instance = |name: &str, cell: &str, pins: Vec<(&str, Pin)>| Instance { name: name.into(), cell: cell.into(), pins: pins.into_iter().map(|(p, j)| (p.to_string(), j)).collect() };
    let instances = vec![
        instance("p1", "inv_2", vec![("A", net("in")), ("Y", net("n1"))]),
        instance("p2", "xnor2_1", vec![("A", net("n1")), ("B", Pin::Tied(1)), ("Y", net("n2"))]),
        instance("p3", "a21oi_2", vec![("A1", Pin::Tied(1)), ("A2", Pin::Tied(0)), ("B1", net("n2")), ("Y", net("n3"))]),
        instance("p4", "inv_2", vec![("A", net("n3")), ("Y", net("out"))]),
    ];
    let wires = [("in", 1.0), ("n1", 2.0), ("n2", 3.0), ("n3", 1.5), ("out", 2.5)].map(|(n, c)| (n.to_string(), c * 1e-15)).into();
    let case = Case { name: "binate".into(), seed: 0, instances, wires, input_transition: 80e-12, output_load: 10e-15 };
    case.write(&kit(), folder).unwrap();
    case
}

#[test]
fn opensta_takes_each_binate_stage_slew_from_its_own_group() {
    let kit = kit();
    let folder = std::env::temp_dir().join(format!("helva-paths-binate-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let case = binate_case(&folder);
    let stages = case.stages(&kit).unwrap();
    let spef = folder.join("binate.spef");
    std::fs::write(&spef, paths::spef::spef(&kit, &case).unwrap()).unwrap();
    let tables = paths::load_tables(&root().join("build/nldm"), "tt", &case.cells(), helva::nldm::bound(&kit.nldm)).unwrap_or_else(|e| panic!("{e:#} (run make lib)"));
    let library = root().join("build/lib/tt/helva_tt.lib");

    // Check every stage of both edges, and the a21oi_2 stage's side state against the written table
    let check = |sta: &paths::sta::Sta| -> anyhow::Result<()> {
        let run = sta.run(&library, &folder, &case, &stages, &spef)?;
        for path in &run.paths {
            for (stage, timed) in stages.iter().zip(&path.stages) {
                let cell = kit.cell(&stage.cell)?;
                let group = paths::generate::group_of(&tables[&stage.cell], &stage.pin, cell.arcs[stage.arc].sense)?;
                let load = paths::generate::net_load(&kit, &case, &stage.output, timed.rising, &tables)?;
                paths::check_stage(timed, group, load).map_err(|e| e.context(format!("{} {}", stage.instance, if timed.rising { "rise" } else { "fall" })))?;
                if let Some(state) = paths::state::check(&case.name, &stage.instance, cell, stage.arc, group, timed.rising, timed.input_slew * 1e9, timed.load * 1e12)? {
                    println!("  {} side state {}: own {:.2} ps against the written {:.2} ps", stage.instance, stage.label, state.own * 1e3, state.written * 1e3);
                    assert!(state.ratio() <= 1.0);
                }
                println!("  {} {} output slew {:.2} ps from its own group", stage.instance, if timed.rising { "rise" } else { "fall" }, timed.slew * 1e12);
            }
        }
        Ok(())
    };
    check(&paths::sta::Sta::new(&root())).unwrap_or_else(|e| panic!("{e:#}"));

    // Without the disabled edges OpenSTA passes on the slew of xnor2_1's other group
    let script = std::fs::read_to_string(root().join("tcl/sta_paths.tcl")).unwrap();
    let start = script.find("foreach {pin sense} $arcs").expect("the script disables edges of the other sense");
    let end = start + script[start..].find("\n}\n").unwrap() + 3;
    let plain = folder.join("sta_paths_plain.tcl");
    std::fs::write(&plain, format!("{}{}", &script[..start], &script[end..])).unwrap();
    let mut sta = paths::sta::Sta::new(&root());
    sta.script = plain;
    let err = format!("{:#}", check(&sta).unwrap_err());
    println!("without the disabled edges: {err}");
    assert!(err.contains("p2") && err.contains("output slew"), "{err}");
}
