// Tau explanation against a second simulation

use helva::effort::tau;
use helva::engine::{Deck, Engine, template};
use helva::kit::Kit;
use std::collections::BTreeMap;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn on_current_against_a_drain_sweep() {
    let kit = Kit::load(&root(), "sky130hd").unwrap();
    let engine = Engine::new(&PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tau-tests"), Some(2));
    let tt = kit.corner("tt").unwrap();
    let models: BTreeMap<String, String> = [("models".to_string(), kit.corner_models(tt).unwrap().deck_lines())].into_iter().collect();

    // The explanation's operating point, and a plain deck per device written by hand, which sweeps the drain
    // with the source at its own rail and reads the current at the drain
    let mut decks = vec![tau::on_current_deck(&root(), &kit, tt).unwrap()];
    for case in ["nfet_on_current_tt", "pfet_on_current_tt"] {
        let text = std::fs::read_to_string(root().join(format!("tests/cases/tau/{case}.sp"))).unwrap();
        decks.push(Deck::new(&case.replace('_', "-"), &template::render(case, &text, &models).unwrap(), vec!["ion".into()]).unwrap());
    }
    println!("running the on-current deck and both drain sweeps at tt");
    let mut results = engine.run(&decks).into_iter().map(Result::unwrap);
    let (point, nfet, pfet) = (results.next().unwrap(), results.next().unwrap()["ion"].abs(), results.next().unwrap()["ion"].abs());

    println!("nfet_01v8 min: operating point {:.4e} A, drain sweep {nfet:.4e} A", point["ion_fall"]);
    println!("pfet_01v8_hvt min: operating point {:.4e} A, drain sweep {pfet:.4e} A", point["ion_rise"]);
    assert!((point["ion_fall"] / nfet - 1.0).abs() < 0.002);
    assert!((point["ion_rise"] / pfet - 1.0).abs() < 0.002);

    // The two devices differ enough that exchanged edges, widths or a factor of 2 show
    assert!((nfet / pfet - 1.0).abs() > 0.2);
}
