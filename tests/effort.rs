// Effort model on extracted cells

use helva::effort::chain::{self, Chain, Point};
use helva::effort::{self, CornerResult, Plan};
use helva::engine::{Deck, Engine, template};
use helva::extract::{self, Extractor};
use helva::kit::{self, Kit, pdk_root};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::OnceLock;

const PS: f64 = 1e-12;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

// A build folder of the tests' own with inv_2, nand3_1 and nor2_4 extracted and checked
fn engine() -> &'static Engine {
    static ENGINE: OnceLock<Engine> = OnceLock::new();
    ENGINE.get_or_init(|| {
        let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("effort-tests");
        let engine = Engine::new(&build, Some(2));
        println!("extracting inv_2, nand3_1 and nor2_4 into {}", build.display());
        let kit = kit();
        let reports = Extractor::new(&engine, &root(), &kit).unwrap().run(&["inv_2".into(), "nand3_1".into(), "nor2_4".into()], true).unwrap();
        for report in reports {
            assert!(report.unwrap().passed());
        }
        engine
    })
}

fn tt() -> &'static CornerResult {
    static TT: OnceLock<CornerResult> = OnceLock::new();
    TT.get_or_init(|| {
        let kit = kit();
        let engine = engine();
        let corner = kit.corner("tt").unwrap();
        let thresholds = kit::read_thresholds(&pdk_root().unwrap().join(&kit.effort.thresholds)).unwrap();
        let models = kit.corner_models(corner).unwrap();
        let plan = Plan { kit: &kit, corner, thresholds: &thresholds, models: &models, folder: engine.build.join("extracted"), cells: vec![kit.cell("nand3_1").unwrap()] };
        println!("sweeping inv_2 and nand3_1 at tt");
        let result = effort::run(&root(), &plan, engine).unwrap();
        assert_eq!(result.failures().count(), 0, "a deck failed");
        result
    })
}

fn points<'a>(result: &'a CornerResult, cell: &str, label: &str) -> &'a [Point] {
    &result.arcs.iter().find(|a| a.cell == cell && a.label == label).unwrap().points
}

fn delay(points: &[Point], fanout: u32, rising: bool) -> f64 {
    points.iter().find(|p| p.fanout == fanout).unwrap().delay(rising)
}

// Slope and intercept through fanouts 1, 2, 4 and 6 from the sums
fn normal_equations(points: &[Point], rising: bool) -> (f64, f64) {
    let fit = [1.0, 2.0, 4.0, 6.0];
    let mean_h = fit.iter().sum::<f64>() / 4.0;
    let mean_d = fit.iter().map(|h| delay(points, *h as u32, rising)).sum::<f64>() / 4.0;
    let sxx: f64 = fit.iter().map(|h| (h - mean_h).powi(2)).sum();
    let sxy: f64 = fit.iter().map(|h| (h - mean_h) * (delay(points, *h as u32, rising) - mean_d)).sum();
    let slope = sxy / sxx;
    (slope, mean_d - slope * mean_h)
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

#[test]
fn hand_calculation_of_nand3_1_a_at_tt() {
    let result = tt();
    let inverter = points(result, "inv_2", "A");
    let nand = points(result, "nand3_1", "A");
    let arc = result.arcs.iter().find(|a| a.cell == "nand3_1" && a.label == "A").unwrap();

    // tau and p_inv of each edge from inv_2's delays by the normal equations over fanouts 1, 2, 4 and 6
    for rising in [true, false] {
        let fitted = result.tau.iter().find(|t| t.rising == rising).unwrap();
        let (slope, intercept) = normal_equations(inverter, rising);
        println!("tau {}: hand {:.3} ps, fit {:.3} ps; p_inv hand {:.4}, fit {:.4}", kit::edge_name(rising), slope / PS, fitted.tau / PS, intercept / slope, fitted.p_inv);
        assert!(relative(slope, fitted.tau) < 0.001);
        assert!(relative(intercept / slope, fitted.p_inv) < 0.001);
    }

    // g of nand3_1 A rising from two of its delays over inv_2's tau of the same edge, and p by the
    // normal equations
    let tau = |rising: bool| normal_equations(inverter, rising).0;
    let g_hand = |delays: bool, tau_edge: bool| (delay(nand, 6, delays) - delay(nand, 1, delays)) / (5.0 * tau(tau_edge));
    let edge = &arc.edges[0];
    assert!(edge.rising);
    let (g, p) = result.effort(edge).unwrap();
    let hand = g_hand(true, true);
    let p_hand = normal_equations(nand, true).1 / tau(true);
    println!("nand3_1 A rise: g hand {hand:.4}, fit {g:.4}; p hand {p_hand:.4}, fit {p:.4}");
    assert!(relative(hand, g) < 0.01);
    assert!(relative(p_hand, p) < 0.001);

    // The comparison is tight enough to see a swapped edge or a factor of 2
    for (what, wrong) in [("tau of the falling edge", g_hand(true, false)), ("delays of the falling edge", g_hand(false, true)), ("twice the delay", 2.0 * hand)] {
        println!("with {what}: g {wrong:.4}, {:.1}% off", 100.0 * relative(wrong, g));
        assert!(relative(wrong, g) > 0.01, "{what}");
    }
    let p_swapped = normal_equations(nand, false).1 / tau(false);
    println!("p with the falling edge: {p_swapped:.4}, {:.1}% off", 100.0 * relative(p_swapped, p));
    assert!(relative(p_swapped, p) > 0.01);

    // Hold-out ratio of inv_2 falling at fanout 8
    let (slope, intercept) = normal_equations(inverter, false);
    let predicted = slope * 8.0 + intercept;
    let measured = delay(inverter, 8, false);
    let ratio = (predicted - measured).abs() / (0.05 * measured).max(2.0 * PS);
    let inverter_fall = &result.arcs.iter().find(|a| a.cell == "inv_2").unwrap().edges[1];
    let fitted = inverter_fall.playbacks.iter().find(|p| p.fanout == 8).unwrap();
    println!("inv_2 fall at h=8: measured {:.3} ps, predicted {:.3} ps, ratio hand {ratio:.4}, fit {:.4}", measured / PS, predicted / PS, fitted.ratio);
    assert!(relative(ratio, fitted.ratio) < 0.01);
}

#[test]
fn four_real_copies_against_one_copy_with_m4() {
    let kit = kit();
    let engine = engine();
    let corner = kit.corner("tt").unwrap();
    let cell = kit.cell("inv_2").unwrap();
    let thresholds = kit::read_thresholds(&pdk_root().unwrap().join(&kit.effort.thresholds)).unwrap();
    let models = kit.corner_models(corner).unwrap();
    let netlist = extract::read_netlist(&engine.build.join("extracted"), &kit, "inv_2").unwrap();
    let mut settings = kit.effort.clone();
    settings.fanouts = vec![1, 4];
    let chain = Chain { cell, arc: &cell.arcs[0], corner, settings: &settings, thresholds: &thresholds, models: &models, stage: &netlist, shaper: &netlist };

    // Four real copies on the measured stage with every other stage at fanout 1, against the same
    // deck with one copy given m=4, so that only the load differs
    let deck = chain.deck(&root()).unwrap();
    let mut text = deck.text.clone();
    for copy in 2..=4 {
        for other in ["rdload", "rlload1_"] {
            let on = format!("alter {other}{copy} = 1e0\n");
            assert_eq!(text.matches(&on).count(), 1, "{on}");
            text = text.replace(&on, &format!("alter {other}{copy} = 1e9\n"));
        }
    }
    let copies = Deck { name: format!("{}-copies", deck.name), text: text.clone(), measures: deck.measures.clone(), optional: Vec::new() };
    let line = text.lines().find(|l| l.starts_with("xload1 ")).unwrap().to_string();
    assert_eq!(text.matches(&line).count(), 1);
    let multiplied = Deck { name: format!("{}-m4", deck.name), text: text.replace(&line, &format!("{line} m=4")), measures: deck.measures.clone(), optional: Vec::new() };
    println!("running inv_2 at tt with four real copies and with one copy of m=4");
    let results = engine.run(&[copies, multiplied]);
    let four = &chain::points(results[0].as_ref().unwrap(), &settings.fanouts).unwrap()[1];
    let one = &chain::points(results[1].as_ref().unwrap(), &settings.fanouts).unwrap()[0];
    for rising in [true, false] {
        println!("{}: four copies {:.2} ps, one copy with m=4 {:.2} ps", kit::edge_name(rising), four.delay(rising) / PS, one.delay(rising) / PS);
        assert!(one.delay(rising) < 0.9 * four.delay(rising));
    }
}

#[test]
fn second_simulation_of_one_point() {
    let kit = kit();
    let engine = engine();
    let result = tt();
    let netlist = extract::read_netlist(&engine.build.join("extracted"), &kit, "inv_2").unwrap();
    let models = kit.corner_models(kit.corner("tt").unwrap()).unwrap();

    // A plain deck at fanout 2, written by hand, against the chain's point
    let path = root().join("tests/cases/effort/inv_2_fanout_2.sp");
    let text = std::fs::read_to_string(&path).unwrap();
    let values: BTreeMap<String, String> = [("models".to_string(), models.deck_lines()), ("inverter".to_string(), netlist.text.clone())].into_iter().collect();
    let deck = Deck::new("inv_2-fanout-2-plain", &template::render("inv_2_fanout_2.sp", &text, &values).unwrap(), vec!["rise".into(), "fall".into()]).unwrap();
    println!("running the plain inv_2 deck at fanout 2");
    let plain = engine.run(&[deck]).remove(0).unwrap();
    let chain = points(result, "inv_2", "A").iter().find(|p| p.fanout == 2).unwrap();
    for (name, rising) in [("rise", true), ("fall", false)] {
        println!("{name}: plain deck {:.3} ps, chain {:.3} ps", plain[name] / PS, chain.delay(rising) / PS);
        assert!((plain[name] - chain.delay(rising)).abs() < 0.3 * PS);
    }
    assert!((plain["rise"] - chain.delay(false)).abs() > 5.0 * PS, "the edges must differ enough to show a swap");
}

// A plain chain at fanout 4 under tests/cases/effort, with the models, the shaping inverter and the cell
fn plain_chain(kit: &Kit, file: &str, cell: &str) -> Deck {
    let folder = engine().build.join("extracted");
    let path = root().join(format!("tests/cases/effort/{file}.sp"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {err}", path.display()));
    let values: BTreeMap<String, String> = [
        ("models", kit.corner_models(kit.corner("tt").unwrap()).unwrap().deck_lines()),
        ("inverter", extract::read_netlist(&folder, kit, "inv_2").unwrap().text),
        ("cell", extract::read_netlist(&folder, kit, cell).unwrap().text),
    ]
    .into_iter()
    .map(|(k, v)| (k.to_string(), v))
    .collect();
    Deck::new(&format!("plain-{}", file.replace('_', "-")), &template::render(file, &text, &values).unwrap(), vec!["rest".into(), "preceded".into()]).unwrap()
}

#[test]
fn each_edge_is_timed_from_rest_against_plain_chains() {
    let kit = kit();
    let engine = engine();
    let corner = kit.corner("tt").unwrap();
    let thresholds = kit::read_thresholds(&pdk_root().unwrap().join(&kit.effort.thresholds)).unwrap();
    let models = kit.corner_models(corner).unwrap();
    let folder = engine.build.join("extracted");

    // nor2_4 A to Y with B = 0 at fanout 4 alone, by the chain's own deck
    let nor = kit.cell("nor2_4").unwrap();
    let arc = nor.arcs.iter().find(|a| a.pin == "A").unwrap();
    let stage = extract::read_netlist(&folder, &kit, "nor2_4").unwrap();
    let shaper = extract::read_netlist(&folder, &kit, "inv_2").unwrap();
    let mut settings = kit.effort.clone();
    settings.fanouts = vec![4];
    let chain = Chain { cell: nor, arc, corner, settings: &settings, thresholds: &thresholds, models: &models, stage: &stage, shaper: &shaper };
    println!("running nor2_4 A at fanout 4 and two plain chains at tt");
    let mut results = engine.run(&[chain.deck(&root()).unwrap(), plain_chain(&kit, "nor2_4_a_fanout_4", "nor2_4"), plain_chain(&kit, "nand3_1_c_fanout_4", "nand3_1")]).into_iter();
    let nor_point = chain::points(&results.next().unwrap().unwrap(), &settings.fanouts).unwrap()[0];
    let nor_plain = results.next().unwrap().unwrap();
    let nand_plain = results.next().unwrap().unwrap();

    // The chain's edge agrees within 1% with the plain chain's edge from rest: nor2_4 A rising and
    // nand3_1 C falling (from the tt sweep), both on stacked devices
    let nand_point = *points(tt(), "nand3_1", "C").iter().find(|p| p.fanout == 4).unwrap();
    for (what, chain_value, plain) in [("nor2_4 A rise", nor_point.delay(true), &nor_plain), ("nand3_1 C fall", nand_point.delay(false), &nand_plain)] {
        let (rest, preceded) = (plain["rest"], plain["preceded"]);
        println!(
            "{what} at h=4: chain {:.3} ps, plain chain from rest {:.3} ps ({:+.3}%), after the opposite edge {:.3} ps ({:+.3}%)",
            chain_value / PS,
            rest / PS,
            100.0 * (chain_value / rest - 1.0),
            preceded / PS,
            100.0 * (preceded / rest - 1.0)
        );
        assert!(relative(chain_value, rest) < 0.01, "{what}");

        // Timed after the opposite edge, each is more than 1% early, so the comparison tells the two
        // timings apart. The chain that timed both edges in one transient switched nand3_1 C's falling
        // output second, and nor2_4 A's rising output first, from rest already.
        assert!(relative(preceded, rest) > 0.01, "{what}");
    }
}

#[test]
fn bench_refuses_a_header_of_another_process() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("effort-process");
    std::fs::create_dir_all(&dir).unwrap();
    let header = dir.join("header.spice");
    std::fs::write(&header, "* ss\n.temp 100\n.param vdd=1.6\n").unwrap();
    println!("running helva effort under a sign-off header of process tt at corner ss");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_helva"))
        .args(["--build", dir.join("build").to_str().unwrap(), "effort", "--cell", "inv_2", "--header"])
        .arg(&header)
        .env("SIGNOFF_CORNER", "ss")
        .env("SIGNOFF_PROCESS", "tt")
        .current_dir(root())
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(err.contains("sign-off runs process tt, but corner ss is process ss"), "{err}");
}
