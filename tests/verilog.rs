// Arc senses against the kit's Verilog

use helva::kit::{Cell, Kit, Sense};
use helva::kit::verilog::{Module, Verilog};
use std::path::PathBuf;

fn kit() -> Kit {
    Kit::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), "sky130hd").unwrap()
}

fn cell_and_module(name: &str) -> (Cell, Module) {
    let kit = kit();
    let verilog = Verilog::load(&kit).unwrap();
    (kit.cell(name).unwrap().clone(), verilog.module(name).unwrap())
}

#[test]
fn six_cells_arcs_match_the_verilog() {
    let kit = kit();
    println!("reading {}", kit.library.verilog.display());
    let verilog = Verilog::load(&kit).expect("the kit's Verilog must be readable below PDK_ROOT");
    assert_eq!(kit.cells.len(), 6);
    for cell in &kit.cells {
        let module = verilog.module(&cell.name).unwrap();
        println!("{}: inputs {}, {} arcs", cell.name, module.inputs.join(" "), cell.arcs.len());
        module.check_arcs(cell).unwrap_or_else(|err| panic!("{err:#}"));
    }
}

#[test]
fn mux2i_inputs_follow_the_port_list() {
    let (_, module) = cell_and_module("mux2i_1");
    assert_eq!(module.inputs, ["A0", "A1", "S"]);
    assert_eq!(module.outputs, ["Y"]);
}

#[test]
fn wrong_arcs_are_caught() {
    println!("flipping the sense of mux2i_1 S");
    let (good, module) = cell_and_module("mux2i_1");
    let mut cell = good.clone();
    let arc = cell.arcs.iter_mut().find(|arc| arc.pin == "S" && arc.side["A0"] == 1).unwrap();
    assert_eq!(arc.sense, Sense::Positive);
    arc.sense = Sense::Negative;
    let err = module.check_arcs(&cell).unwrap_err().to_string();
    assert!(err.contains("listed as negative_unate") && err.contains("positive_unate"), "{err}");

    println!("giving mux2i_1 A0 a side state that selects A1");
    let mut cell = good.clone();
    cell.arcs[0].side.insert("S".into(), 1);
    let err = module.check_arcs(&cell).unwrap_err().to_string();
    assert!(err.contains("does not sensitise"), "{err}");

    println!("dropping one B1 arc of a21oi_2");
    let (good, module) = cell_and_module("a21oi_2");
    let mut cell = good.clone();
    cell.arcs.retain(|arc| !(arc.pin == "B1" && arc.side["A1"] == 1));
    let err = module.check_arcs(&cell).unwrap_err().to_string();
    assert!(err.contains("no arc for B1 with A1=1 A2=0"), "{err}");

    println!("listing a pin that the module does not have");
    let mut cell = good;
    cell.arcs[0].pin = "C1".into();
    assert!(module.check_arcs(&cell).unwrap_err().to_string().contains("C1 is not an input pin"));
}

#[test]
fn unknown_cell_and_missing_file_fail() {
    let kit = kit();
    let verilog = Verilog::load(&kit).unwrap();
    let err = verilog.module("nocell_1").unwrap_err().to_string();
    assert!(err.contains("unknown cell nocell_1"), "{err}");

    let missing = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("nokit.v");
    let err = Verilog::read("nokit", &missing, &missing).err().unwrap().to_string();
    assert!(err.contains("is missing"), "{err}");
}
