// Pin capacitance on extracted cells

use helva::engine::{Cost, Deck, Engine, Measures};
use helva::extract::{Netlist, hold_shared, read_netlist};
use helva::kit::Kit;
use helva::nldm::capacitance::{self, LARGEST, PinCapacitance, SMALLEST};
use std::path::PathBuf;

/// First index load of the kit's tt tables (F).
const LOAD: f64 = 0.0005e-12;

const FF: f64 = 1e-15;

/// The listed miss of the exchanged-edge case on nor2_4 B.
const EXCHANGE_ROW: &str = "helva-capacitance:nor2_4/B/exchanged_edges";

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

// Checked extractions of the cells, read under the shared lock
fn netlists(kit: &Kit, cells: &[&str]) -> Vec<Netlist> {
    let folder = root().join("build/extracted");
    let _hold = hold_shared(&folder).unwrap();
    cells.iter().map(|cell| read_netlist(&folder, kit, cell).unwrap()).collect()
}

// Run the decks and report each one's cost
fn run(engine: &Engine, decks: &[Deck]) -> Vec<Measures> {
    let outcomes = engine.run_costed(decks);
    decks
        .iter()
        .zip(outcomes)
        .map(|(deck, outcome)| {
            let (measures, cost) = outcome.unwrap_or_else(|err| panic!("deck {}: {err:#}", deck.name));
            match cost {
                Some(Cost { wall, cpu }) => println!("deck {}: {wall:.2} s wall, {cpu:.2} s CPU", deck.name),
                None => println!("deck {}: served by the cache", deck.name),
            }
            measures
        })
        .collect()
}

fn show(cell: &str, pin: &PinCapacitance) {
    println!("{cell} {}: rise {:.4} fF, fall {:.4} fF, mean {:.4} fF", pin.pin, pin.rise / FF, pin.fall / FF, pin.mean() / FF);
}

#[test]
fn nor2_4_b_against_a_step_through_the_resistor() {
    let kit = kit();
    let engine = engine();
    let cell = kit.cell("nor2_4").unwrap();
    let corner = kit.corner("tt").unwrap();
    let models = kit.corner_models(corner).unwrap();
    let netlist = &netlists(&kit, &["nor2_4"])[0];

    // Charge of every pin, and the step into B
    println!("running nor2_4 at tt with a {} fF load: every pin by its charge, and B through {} ohm", LOAD / FF, kit.nldm.capacitance.resistor);
    let decks = [
        capacitance::deck(&root(), &kit, cell, netlist, corner, &models, LOAD).unwrap(),
        capacitance::cross_deck(&root(), &kit, cell, netlist, corner, &models, LOAD, "B").unwrap(),
    ];
    let results = run(&engine, &decks);
    let pins = capacitance::read(cell, &results[0]).unwrap();
    let cross = capacitance::read_cross("B", &results[1]).unwrap();
    for pin in &pins {
        show("nor2_4", pin);
    }
    assert_eq!(pins.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>(), ["A", "B"]);
    let measured = pins.iter().find(|p| p.pin == "B").unwrap();
    println!("nor2_4 B cross-check: rise {:.4} fF ({:+.3}%), fall {:.4} fF ({:+.3}%)", cross.rise / FF, (measured.rise / cross.rise - 1.0) * 100.0, cross.fall / FF, (measured.fall / cross.fall - 1.0) * 100.0);
    capacitance::agree(measured, &cross, 2.0).unwrap();

    // A factor of 2 either way fails
    for factor in [2.0, 0.5] {
        let scaled = PinCapacitance { pin: "B".into(), rise: measured.rise * factor, fall: measured.fall * factor };
        let err = capacitance::agree(&scaled, &cross, 2.0).unwrap_err();
        println!("times {factor}: {err}");
    }

    // Exchanged edges must fail the check. A settled full swing moves the same charge up as down, so
    // rise and fall nearly agree and the exchange passes; that miss stays listed in signoff/pending
    // until the check tells the edges apart.
    let exchanged = PinCapacitance { pin: "B".into(), rise: measured.fall, fall: measured.rise };
    let spread = (measured.rise / measured.fall - 1.0).abs() * 100.0;
    let caught = capacitance::agree(&exchanged, &cross, 2.0).is_err();
    println!("rise and fall of B differ by {spread:.3}%; exchanged edges are caught: {caught}");
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let listed = pending.lines().any(|line| line.split_whitespace().next() == Some(EXCHANGE_ROW));
    assert_eq!(listed, !caught, "{EXCHANGE_ROW} must be listed in signoff/pending exactly while the exchange passes");

    // The wrong pin's cross-check fails
    let a = pins.iter().find(|p| p.pin == "A").unwrap();
    assert!(capacitance::agree(a, &cross, 2.0).is_err());
}

#[test]
fn pin_capacitance_of_four_cells_at_tt() {
    let kit = kit();
    let engine = engine();
    let corner = kit.corner("tt").unwrap();
    let models = kit.corner_models(corner).unwrap();
    let names = ["inv_2", "nand3_1", "nor2_4", "xnor2_1"];
    let netlists = netlists(&kit, &names);

    println!("running the charge decks of {} at tt", names.join(", "));
    let decks: Vec<Deck> = names.iter().zip(&netlists).map(|(name, netlist)| capacitance::deck(&root(), &kit, kit.cell(name).unwrap(), netlist, corner, &models, LOAD).unwrap()).collect();
    let results = run(&engine, &decks);
    for (name, measures) in names.iter().zip(&results) {
        let cell = kit.cell(name).unwrap();
        let pins = capacitance::read(cell, measures).unwrap();
        assert_eq!(pins.len(), capacitance::inputs(cell).len());
        for pin in &pins {
            show(name, pin);
            for value in [pin.rise, pin.fall] {
                assert!((SMALLEST..=LARGEST).contains(&value), "{name} {} is outside {} to {} fF", pin.pin, SMALLEST / FF, LARGEST / FF);
            }
        }
    }
}
