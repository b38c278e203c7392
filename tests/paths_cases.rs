// Committed path cases

use helva::kit::{Cell, Kit};
use helva::nldm::grid::Table;
use helva::nldm::tables::{CellTables, GroupTables};
use helva::nldm::{self, Group};
use helva::paths::case::{Case, Stage, generator_line};
use helva::paths::generate::{self, choose_state, expect, group_key, group_of, side_name, state_distance};
use helva::paths::{self, CASES};
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

/// Groups whose side state the generator chooses from the tables.
const MULTI_STATE: [(&str, &str); 3] = [("a21oi_2", "B1"), ("mux2i_1", "A0"), ("mux2i_1", "A1")];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

fn read_all(kit: &Kit) -> Vec<Case> {
    kit.paths.cases.iter().map(|spec| Case::read(kit, &root().join(CASES), &spec.name).unwrap_or_else(|e| panic!("case {}: {e:#}", spec.name))).collect()
}

// Load every cell's tables at a corner, and fail when one is missing
fn corner_tables(kit: &Kit, corner: &str) -> BTreeMap<String, CellTables> {
    let cells = kit.cells.iter().map(|c| c.name.clone()).collect();
    paths::load_tables(&root().join("build/nldm"), corner, &cells, nldm::bound(&kit.nldm))
        .unwrap_or_else(|e| panic!("build/nldm/{corner} must hold the tables of every cell ({e:#}); run helva nldm --corner {corner} first"))
}

fn group_of_stage<'a>(kit: &'a Kit, stage: &Stage) -> (&'a Cell, Group) {
    let cell = kit.cell(&stage.cell).unwrap();
    let group = nldm::groups(cell).into_iter().find(|g| g.arcs.contains(&stage.arc)).unwrap();
    (cell, group)
}

fn stage_groups(kit: &Kit, case: &Case) -> BTreeSet<String> {
    case.stages(kit).unwrap().iter().map(|stage| {
        let (cell, group) = group_of_stage(kit, stage);
        group_key(cell, &group)
    }).collect()
}

#[test]
fn committed_cases_read_back() {
    let kit = kit();
    let folder = root().join(CASES);
    for case in read_all(&kit) {
        let stages = case.stages(&kit).unwrap();
        assert!((8..=12).contains(&stages.len()), "{} has {} stages", case.name, stages.len());

        // Count side loads on every net that a stage drives
        let mut counts = Vec::new();
        for stage in &stages {
            let sides = case.loads(&kit, &stage.output).unwrap().iter().filter(|(instance, _)| !instance.is_stage()).count();
            assert!(sides <= 3, "{} net {} carries {sides} side loads", case.name, stage.output);
            counts.push(sides);
        }
        assert_eq!(counts.iter().sum::<usize>(), case.side_loads().count(), "{}: a side load hangs off the path", case.name);

        // Check a wire on every net and on nothing else
        let nets = case.nets(&kit).unwrap();
        assert!(nets.iter().all(|net| case.wires.get(net).is_some_and(|c| *c > 0.0)), "{}", case.name);
        assert_eq!(nets.len(), case.wires.len(), "{}", case.name);

        // Check that each first line names the generator and seed
        for (extension, comment) in [("v", "//"), ("sdc", "#"), ("toml", "#")] {
            let text = std::fs::read_to_string(folder.join(format!("{}.{extension}", case.name))).unwrap();
            let first = text.lines().next().unwrap();
            assert_eq!(first, generator_line(comment, case.seed));
            assert!(first.contains("helva paths --generate"), "{first}");
        }
        println!("{}: {} stages, side loads per net {counts:?}, {} wires", case.name, stages.len(), case.wires.len());
    }
}

#[test]
fn no_cases_cover_every_group() {
    let kit = kit();
    let cases: Vec<Case> = read_all(&kit).into_iter().filter(|c| c.name.starts_with("no_")).collect();
    assert_eq!(cases.len(), 6);

    // Find every timing group of the six cells at a stage of some case
    let all: BTreeSet<String> = kit.cells.iter().flat_map(|cell| nldm::groups(cell).into_iter().map(move |g| group_key(cell, &g))).collect();
    let used: BTreeSet<String> = cases.iter().flat_map(|c| stage_groups(&kit, c)).collect();
    let missing: Vec<&String> = all.difference(&used).collect();
    assert!(missing.is_empty(), "no case takes {missing:?}");
    for key in ["xnor2_1/A/negative_unate", "xnor2_1/A/positive_unate", "xnor2_1/B/negative_unate", "xnor2_1/B/positive_unate", "mux2i_1/S/negative_unate", "mux2i_1/S/positive_unate"] {
        assert!(used.contains(key), "{key}");
    }
    println!("the no_ cases take all {} groups of {} cells", all.len(), kit.cells.len());

    // Find each cell absent from some case, side loads counted as use
    for cell in &kit.cells {
        let without: Vec<&str> = cases.iter().filter(|c| !c.cells().contains(&cell.name)).map(|c| c.name.as_str()).collect();
        assert!(!without.is_empty(), "every no_ case uses {}", cell.name);
        println!("{} is absent from {without:?}", cell.name);
    }
}

#[test]
fn ci_cases_use_two_cells() {
    let kit = kit();
    let allowed: BTreeSet<String> = ["inv_2", "nand3_1"].map(String::from).into();
    for case in read_all(&kit).iter().filter(|c| c.name.starts_with("ci_")) {
        assert!(case.cells().is_subset(&allowed), "{} uses {:?}", case.name, case.cells());
        println!("{} uses {:?}", case.name, case.cells());
    }
}

fn assert_same_files(kit: &Kit, case: &Case) {
    let folder = root().join(CASES);
    for (extension, text) in [("v", case.verilog(kit).unwrap()), ("sdc", case.sdc()), ("toml", case.case_file().unwrap())] {
        let path = folder.join(format!("{}.{extension}", case.name));
        let committed = std::fs::read_to_string(&path).unwrap();
        assert!(committed == text, "{} differs from its regenerated text:\n{text}", path.display());
    }
}

#[test]
#[ignore = "needs the tt tables of the six cells, which CI's sample does not measure; make signoff runs it"]
fn every_case_regenerates_from_the_tt_tables() {
    let kit = kit();
    let tables = corner_tables(&kit, "tt");
    let cases = paths::generate_all(&kit, &tables).unwrap();
    assert_eq!(cases.len(), kit.paths.cases.len());
    for case in &cases {
        assert_same_files(&kit, case);
        println!("{} regenerates exactly", case.name);
    }
}

#[test]
fn ci_cases_regenerate_without_tables() {
    let kit = kit();
    let no_cases: Vec<Case> = read_all(&kit).into_iter().filter(|c| c.name.starts_with("no_")).collect();

    // Start from the groups that the committed no_ cases took, as generate_all does, because a fresh
    // set would send the first stages to other groups
    let mut covered: BTreeSet<String> = no_cases.iter().flat_map(|c| stage_groups(&kit, c)).collect();
    let fresh = generate::generate(&kit, &kit.paths, kit.paths.case("ci_a").unwrap(), &BTreeMap::new(), &mut BTreeSet::new()).unwrap();
    for name in ["ci_a", "ci_b"] {
        let case = generate::generate(&kit, &kit.paths, kit.paths.case(name).unwrap(), &BTreeMap::new(), &mut covered).unwrap();
        assert_same_files(&kit, &case);
        println!("{name} regenerates exactly without tables");
    }
    let committed = Case::read(&kit, &root().join(CASES), "ci_a").unwrap();
    let labels = |case: &Case| case.stages(&kit).unwrap().iter().map(|s| format!("{} {}", s.cell, s.label)).collect::<Vec<_>>().join(", ");
    println!("ci_a from an empty covered set {}: {}", if fresh == committed { "equals the committed case" } else { "differs" }, labels(&fresh));
    println!("ci_a as committed: {}", labels(&committed));
}

#[test]
fn side_states_of_the_committed_cases() {
    let kit = kit();
    for case in read_all(&kit) {
        for stage in case.stages(&kit).unwrap() {
            if MULTI_STATE.contains(&(stage.cell.as_str(), stage.pin.as_str())) {
                let arc = &kit.cell(&stage.cell).unwrap().arcs[stage.arc];
                println!("{} {} {} {}: {}", case.name, stage.instance, stage.cell, stage.pin, side_name(arc));
            }
        }
    }
}

// Input slew (ns) and load (pF) of each output edge at every stage, rising first
fn stage_edges(kit: &Kit, case: &Case, stages: &[Stage], tables: &BTreeMap<String, CellTables>) -> Vec<[(f64, f64); 2]> {
    let mut edges = vec![[(0.0, 0.0); 2]; stages.len()];
    for input_rising in [true, false] {
        for (k, at) in expect(kit, case, stages, tables, input_rising).unwrap().iter().enumerate() {
            edges[k][usize::from(!at.rising)] = (at.input_slew * 1e9, at.load * 1e12);
        }
    }
    edges
}

// Relative difference of a state's own delay from the written one on each output edge, the point
// held inside the index as the generator holds it
fn edge_differences(written: &GroupTables, side: usize, edges: [(f64, f64); 2]) -> [f64; 2] {
    let read = |table: &Table, (slew, load): (f64, f64)| {
        let slew = slew.clamp(table.slews[0], *table.slews.last().unwrap());
        let load = load.clamp(table.loads[0], *table.loads.last().unwrap());
        table.interpolate(slew, load).unwrap()
    };
    [0, 1].map(|t| read(&written.side_tables[side][t], edges[t]) / read(&written.tables[t], edges[t]) - 1.0)
}

#[test]
#[ignore = "needs the tables of the six cells at every corner, which CI's sample does not measure; make signoff runs it"]
fn chosen_states_against_the_written_tables() {
    let kit = kit();
    let cases = read_all(&kit);
    let mut over = Vec::new();
    for corner in ["tt", "ss", "ff"] {
        let tables = corner_tables(&kit, corner);
        for case in &cases {
            let stages = case.stages(&kit).unwrap();
            let edges = stage_edges(&kit, case, &stages, &tables);
            for (stage, edges) in stages.iter().zip(edges) {
                if !MULTI_STATE.contains(&(stage.cell.as_str(), stage.pin.as_str())) {
                    continue;
                }
                let (cell, group) = group_of_stage(&kit, stage);
                let written = group_of(&tables[&cell.name], &group.pin, group.sense).unwrap();
                let state = side_name(&cell.arcs[stage.arc]);
                let side = written.sides.iter().position(|s| *s == state).unwrap();
                let distance = state_distance(written, side, edges).unwrap();
                let [rise, fall] = edge_differences(written, side, edges);
                assert!((rise.abs().max(fall.abs()) - distance).abs() < 1e-12);
                let (best, nearest) = choose_state(written, edges).unwrap();

                // Confirm that tt chooses the committed state
                if corner == "tt" {
                    assert_eq!(best, side, "{} {}", case.name, stage.instance);
                }

                // Hold a21oi_2 B1 to 1%, which the mux2i_1 states miss
                if stage.cell == "a21oi_2" {
                    assert!(distance < 0.01, "{corner} {} {} {}", case.name, stage.instance, distance);
                }
                let others: Vec<String> = (0..written.sides.len()).filter(|&k| k != side).map(|k| {
                    let [rise, fall] = edge_differences(written, k, edges);
                    format!("{} {:+.3}%/{:+.3}%", written.sides[k], rise * 100.0, fall * 100.0)
                }).collect();
                println!(
                    "{corner} {} {} {}: rise at {:.4} ns {:.5} pF {:+.3}%, fall at {:.4} ns {:.5} pF {:+.3}%, distance {:.3}%; nearest {} {:.3}%; other states {}",
                    case.name, stage.instance, stage.label, edges[0].0, edges[0].1, rise * 100.0, edges[1].0, edges[1].1, fall * 100.0, distance * 100.0, written.sides[best], nearest * 100.0, others.join(", ")
                );
                if distance > 0.01 {
                    over.push(format!("{corner} {} {} {} {:.3}%", case.name, stage.instance, stage.label, distance * 100.0));
                }
            }
        }
    }
    println!("stages whose state lies over 1% from the written tables: {}", if over.is_empty() { "none".to_string() } else { over.join(", ") });
}
