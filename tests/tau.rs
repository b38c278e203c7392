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

    // The explanation's operating point
    println!("running the on-current deck at tt");
    let point = engine.run(&[tau::on_current_deck(&root(), &kit, tt).unwrap()]).remove(0).unwrap();

    // A plain deck written by hand, which sweeps the nfet's drain and reads the current at the drain
    let text = std::fs::read_to_string(root().join("tests/cases/tau/nfet_on_current_tt.sp")).unwrap();
    let values: BTreeMap<String, String> = [("models".to_string(), kit.corner_models(tt).unwrap().deck_lines())].into_iter().collect();
    let deck = Deck::new("nfet-on-current-sweep", &template::render("nfet_on_current_tt.sp", &text, &values).unwrap(), vec!["ion".into()]).unwrap();
    println!("running the drain sweep of nfet_01v8 min at tt");
    let sweep = engine.run(&[deck]).remove(0).unwrap();

    let second = sweep["ion"].abs();
    println!("nfet_01v8 min at tt: operating point {:.4e} A, drain sweep {second:.4e} A, pfet_01v8_hvt {:.4e} A", point["ion_fall"], point["ion_rise"]);
    assert!((point["ion_fall"] / second - 1.0).abs() < 0.002);

    // The two devices differ enough that a swapped edge or a factor of 2 shows
    assert!((point["ion_rise"] / second - 1.0).abs() > 0.2);
}
