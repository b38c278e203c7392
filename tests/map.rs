// Mapping check: alu4 mapped onto the written tt library and proven, and each fault of library or design refused

use helva::kit::Kit;
use helva::liberty::map::{Mapper, Mapping};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn mapper() -> Mapper {
    Mapper::new(&root(), &Kit::load(&root(), "sky130hd").unwrap()).unwrap()
}

// The joined tt library, which `make lib` writes before the tests run
fn library() -> PathBuf {
    let path = root().join("build/lib/tt/helva_tt.lib");
    assert!(path.is_file(), "{} is missing (run make lib)", path.display());
    path
}

fn design(name: &str) -> PathBuf {
    root().join("tests/cases/map").join(name)
}

// A fresh folder for one test's files
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("helva-map-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn print_counts(library: &Path, mapping: &Mapping) {
    println!("{}: {} cells in {:.2} s, {} signals proven", library.display(), mapping.total, mapping.seconds, mapping.proven);
    for (cell, count) in &mapping.cells {
        println!("  {cell:28} {count}");
    }
}

fn failure(library: &Path, design: &Path) -> String {
    let err = mapper().map(library, design).expect_err("the mapping must fail");
    let text = format!("{err:#}");
    println!("refused as expected: {text}");
    text
}

#[test]
fn alu4_maps_onto_the_tt_library_and_is_proven() {
    let library = library();
    println!("mapping alu4 onto {}", library.display());
    let mapping = mapper().map(&library, &design("alu4.v")).unwrap_or_else(|e| panic!("{e:#}"));
    print_counts(&library, &mapping);
    assert_eq!(mapping.cells.values().sum::<usize>(), mapping.total);
    assert!((30..=70).contains(&mapping.total), "alu4 maps onto {} cells", mapping.total);

    // The XOR-heavy part takes xnor2_1, and nand3_1 is used, which the wrong function below relies on
    for cell in ["sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__mux2i_1"] {
        if let Some(&count) = mapping.cells.get(cell) {
            assert!(count > 0, "alu4 uses no {cell}");
        }
    }
    assert!(mapping.cells.contains_key("sky130_fd_sc_hd__xnor2_1") && mapping.cells.contains_key("sky130_fd_sc_hd__nand3_1"), "the tt library lacks xnor2_1 or nand3_1");
}

#[test]
fn a_wrong_nand3_1_function_fails_the_proof() {
    // Drop the output's inversion, so that ABC takes nand3_1 as an AND
    let text = std::fs::read_to_string(library()).unwrap();
    let cell = text.find("cell (\"sky130_fd_sc_hd__nand3_1\")").expect("the tt library has no nand3_1");
    let start = cell + text[cell..].find("function : \"").unwrap() + "function : \"".len();
    let end = start + text[start..].find('"').unwrap();
    println!("nand3_1's function {:?} becomes \"(A&B&C)\"", &text[start..end]);
    let wrong = scratch("function").join("helva_tt.lib");
    std::fs::write(&wrong, format!("{}(A&B&C){}", &text[..start], &text[end..])).unwrap();

    let err = failure(&wrong, &design("alu4.v"));
    assert!(err.contains("kit's Verilog models") && err.contains("unproven"), "{err}");
    assert!(err.contains(&wrong.display().to_string()) && err.contains("alu4.v"), "{err}");
}

#[test]
fn a_flip_flop_is_refused_as_a_sequential_cell() {
    println!("mapping register onto the tt library");
    let err = failure(&library(), &design("register.v"));
    assert!(err.contains("sequential cells") && err.contains("$_DFF_P_") && err.contains("register.v"), "{err}");
}

#[test]
fn a_library_cut_in_half_fails() {
    let text = std::fs::read_to_string(library()).unwrap();
    let cut = scratch("cut").join("helva_tt.lib");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    println!("mapping alu4 onto the first half of the tt library");
    let err = failure(&cut, &design("alu4.v"));
    assert!(err.contains("Yosys stopped before") || err.contains("Yosys ended with"), "{err}");
}

#[test]
fn a_design_with_a_syntax_error_fails_with_yosys_own_error_line() {
    println!("running helva map --design on a design with a syntax error");
    let output = Command::new(env!("CARGO_BIN_EXE_helva")).arg("map").arg("--lib").arg(library()).arg("--design").arg(design("syntax_error.v")).current_dir(root()).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.contains("syntax_error.v:5: ERROR: syntax error"), "{stderr}");
}

#[test]
fn a_missing_library_design_or_yosys_fails() {
    let folder = scratch("missing");
    println!("mapping with a missing library, design and Yosys");
    assert!(failure(&folder.join("helva_tt.lib"), &design("alu4.v")).contains("is missing"));
    assert!(failure(&library(), &folder.join("alu4.v")).contains("is missing"));

    let mut mapper = mapper();
    mapper.yosys = folder.join("yosys");
    let err = format!("{:#}", mapper.map(&library(), &design("alu4.v")).unwrap_err());
    println!("refused as expected: {err}");
    assert!(err.contains("can't start"), "{err}");
}

#[test]
fn a_run_past_its_time_limit_is_stopped_and_fails() {
    let mut mapper = mapper();
    mapper.time_limit = Duration::ZERO;
    println!("mapping alu4 with no time allowed");
    let err = format!("{:#}", mapper.map(&library(), &design("alu4.v")).unwrap_err());
    println!("refused as expected: {err}");
    assert!(err.contains("did not finish"), "{err}");
}

#[test]
fn helva_map_prints_its_figures_and_counts_a_failed_library() {
    let gone = scratch("command").join("helva_gone.lib");
    println!("running helva map on the tt library and a missing one");
    let output = Command::new(env!("CARGO_BIN_EXE_helva")).arg("map").arg("--lib").arg(library()).arg("--lib").arg(&gone).current_dir(root()).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stdout}{stderr}");
    assert_eq!(output.status.code(), Some(1));
    assert!(stdout.lines().any(|line| line.starts_with("cells_tt = ")), "{stdout}");
    assert!(stdout.lines().any(|line| line.starts_with("xnor2_1_tt = ")), "{stdout}");
    assert_eq!(stdout.lines().last(), Some("failures = 1"), "{stdout}");
    assert!(stderr.contains("helva_gone.lib is missing"), "{stderr}");
}
