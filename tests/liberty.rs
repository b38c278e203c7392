// Liberty writer: files that OpenSTA reads, limits inside the tables, values equal to the CSV, senses
// that follow the function, and clear errors that write nothing

use helva::kit::{Kit, Sense, read_index};
use helva::liberty::flow::{self, Sources};
use helva::liberty::read;
use helva::liberty::sta::read_quietly;
use helva::liberty::write::{self, CellView, Header};
use helva::nldm::tables::{self, GroupTables};
use helva::paths::case::Case;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

// A fresh folder for one test's files
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("helva-liberty-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// The tables folder of a corner, which `make lib` fills before the tests run
fn tables_folder(corner: &str) -> PathBuf {
    root().join("build/nldm").join(corner)
}

#[test]
fn every_written_file_reads_in_opensta_with_no_message() {
    let kit = kit();
    let lib = root().join("build/lib");
    for corner in &kit.liberty.corners {
        let cells: Vec<PathBuf> = std::fs::read_dir(lib.join(corner).join("cells"))
            .unwrap_or_else(|e| panic!("no per-cell files at {corner} (run make lib): {e}"))
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|e| e == "lib"))
            .collect();
        assert!(!cells.is_empty(), "build/lib/{corner}/cells holds no Liberty file");
        for path in cells.iter().chain([&lib.join(corner).join(format!("helva_{corner}.lib"))]) {
            read_quietly(path).unwrap_or_else(|e| panic!("{e:#}"));
        }
    }
    // No library of a corner that sign-off is not given stays behind
    for corner in &kit.corners {
        if !kit.liberty.corners.contains(&corner.name) {
            assert!(!lib.join(&corner.name).exists(), "build/lib/{} is written, but sign-off is given no library there", corner.name);
        }
    }
}

#[test]
fn opensta_messages_cut_files_and_missing_files_fail() {
    let folder = scratch("sta");
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let cell = kit.cell("inv_2").unwrap();
    let output = flow::write_corner(&kit, &sources, kit.corner("tt").unwrap(), &[cell], &tables_folder("tt"), &folder, &[]).unwrap();
    let text = std::fs::read_to_string(&output.cells[0]).unwrap();
    read_quietly(&output.cells[0]).unwrap();

    let warned = folder.join("warned.lib");
    std::fs::write(&warned, text.replacen("related_pin : \"A\";", "related_pin : \"Z\";", 1)).unwrap();
    let err = format!("{:#}", read_quietly(&warned).unwrap_err());
    assert!(err.contains("message lines") && err.contains("Z"), "{err}");

    let cut = folder.join("cut.lib");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    assert!(read_quietly(&cut).is_err());

    assert!(format!("{:#}", read_quietly(&folder.join("gone.lib")).unwrap_err()).contains("missing"));
}

// The first number of the first row of a table in a cell group's text
fn first_value(text: &str, table: &str) -> f64 {
    let start = text.find(&format!("{table} (\"")).unwrap();
    let values = start + text[start..].find("values (\"").unwrap() + "values (\"".len();
    text[values..].split([',', '"']).next().unwrap().trim().parse().unwrap()
}

// A simple attribute's number in the output pin
fn output_number(text: &str, name: &str) -> f64 {
    let output = text.find("pin (\"Y\")").unwrap();
    let at = output + text[output..].find(&format!("{name} : ")).unwrap() + name.len() + 3;
    text[at..].split(';').next().unwrap().parse().unwrap()
}

#[test]
fn ss_inv_2_keeps_its_limits_inside_the_tables_and_its_values_equal_to_the_csv() {
    // Written whether or not ss is signed, and whether or not its group is listed
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let corner = kit.corner("ss").unwrap();
    let csv = tables_folder("ss").join("inv_2.csv");
    let tables = tables::read(&csv, helva::nldm::bound(&kit.nldm)).unwrap_or_else(|e| panic!("{e:#} (run make lib)"));
    let group = &tables.groups[0];
    let header = Header {
        name: "helva_test_ss".into(),
        corner: corner.clone(),
        thresholds: sources.thresholds,
        max_transition: sources.max_transition,
        pg_pins: kit.liberty.pg_pins.clone(),
        sizes: vec![(group.tables[0].slews.len(), group.tables[0].loads.len())],
        source: csv.display().to_string(),
    };
    let view = CellView {
        name: "sky130_fd_sc_hd__inv_2".into(),
        area: 3.7536,
        inputs: vec!["A".into()],
        output: "Y".into(),
        function: "(!A)".into(),
        groups: vec![group],
        capacitance: &tables.capacitance,
    };
    let text = write::library(&write::header(&header), &[write::cell_group(&header, &view).unwrap()]);
    let path = scratch("ss").join("inv_2.lib");
    std::fs::write(&path, &text).unwrap();
    read_quietly(&path).unwrap_or_else(|e| panic!("{e:#}"));

    // max_transition and max_capacitance lie inside the index range
    let (slews, loads) = (&group.tables[0].slews, &group.tables[0].loads);
    let max_transition = output_number(&text, "max_transition");
    let max_capacitance = output_number(&text, "max_capacitance");
    assert!(max_transition >= slews[0] && max_transition <= *slews.last().unwrap(), "max_transition {max_transition} outside {slews:?}");
    assert!(max_capacitance >= loads[0] && max_capacitance <= *loads.last().unwrap(), "max_capacitance {max_capacitance} outside {loads:?}");
    // The slowest output slew of an input no slower than max_transition reaches max_transition there,
    // unless the last load is reached first
    let allowed: Vec<f64> = slews.iter().copied().filter(|&s| s <= max_transition).chain([max_transition]).collect();
    let slowest = |load: f64| group.tables[2..].iter().flat_map(|t| allowed.iter().map(move |&s| t.interpolate(s, load).unwrap())).fold(f64::MIN, f64::max);
    let reached = slowest(max_capacitance);
    assert!(max_capacitance == *loads.last().unwrap() || (reached - max_transition).abs() < 1e-6, "slowest slew {reached} ns at max_capacitance");

    // Index values and a table value read back equal the CSV's
    let index = read_index(&path, "sky130_fd_sc_hd__inv_2").unwrap();
    for (read, csv) in index[0].slews.iter().zip(slews) {
        assert!((read / (csv * 1e-9) - 1.0).abs() < 1e-12, "slew {read} s against {csv} ns");
    }
    for (read, csv) in index[0].loads.iter().zip(loads) {
        assert!((read / (csv * 1e-12) - 1.0).abs() < 1e-12, "load {read} F against {csv} pF");
    }
    assert_eq!(index[0].slews.len(), slews.len());
    assert_eq!(index[0].loads.len(), loads.len());
    assert_eq!(first_value(&text, "cell_fall"), group.tables[1].values[0][0]);
    assert_eq!(first_value(&text, "rise_transition"), group.tables[2].values[0][0]);
}

fn group(pin: &str, sense: Sense, side: &str) -> GroupTables {
    let xnor = tables::read(&tables_folder("tt").join("xnor2_1.csv"), helva::nldm::bound(&kit().nldm)).unwrap();
    let mut group = xnor.groups[0].clone();
    group.pin = pin.into();
    group.sense = sense;
    group.sides = vec![side.into()];
    group
}

#[test]
fn xnor2_1_groups_carry_the_senses_of_their_side_states() {
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let module = sources.verilog.module("xnor2_1").unwrap();
    let level = |levels: &_| module.level(levels, "Y");
    write::check_sense(&group("A", Sense::Negative, "B=0"), level).unwrap();
    write::check_sense(&group("A", Sense::Positive, "B=1"), level).unwrap();
    // Senses exchanged, or each measured in the other side state
    assert!(write::check_sense(&group("A", Sense::Positive, "B=0"), level).is_err());
    assert!(write::check_sense(&group("A", Sense::Negative, "B=1"), level).is_err());
    assert!(write::check_sense(&group("A", Sense::Negative, "B=2"), level).is_err());
    assert!(write::check_sense(&group("A", Sense::Negative, "B"), level).is_err());

    // The flow refuses a CSV whose two groups of A have their senses exchanged
    let csv = std::fs::read_to_string(tables_folder("tt").join("xnor2_1.csv")).unwrap();
    let swapped = csv.replace(",A,negative_unate,", ",A,SWAP,").replace(",A,positive_unate,", ",A,negative_unate,").replace(",A,SWAP,", ",A,positive_unate,");
    let folder = scratch("swap");
    std::fs::write(folder.join("xnor2_1.csv"), swapped).unwrap();
    let out = folder.join("out");
    let err = flow::write_corner(&kit, &sources, kit.corner("tt").unwrap(), &[kit.cell("xnor2_1").unwrap()], &folder, &out, &[]).unwrap_err();
    assert!(format!("{err:#}").contains("where the function makes A"), "{err:#}");
    assert!(!out.exists());
}

#[test]
fn missing_size_or_verilog_fails_clearly_and_writes_nothing() {
    let kit = kit();
    let corner = kit.corner("tt").unwrap();
    let folder = scratch("missing");
    let out = folder.join("out");

    // A LEF whose inv_2 has no SIZE
    let mut sources = Sources::load(&kit).unwrap();
    let start = sources.lef_text.find("MACRO sky130_fd_sc_hd__inv_2\n").unwrap();
    let size = start + sources.lef_text[start..].find("  SIZE ").unwrap();
    let end = size + sources.lef_text[size..].find('\n').unwrap() + 1;
    sources.lef_text.replace_range(size..end, "");
    let cells = [kit.cell("nand3_1").unwrap(), kit.cell("inv_2").unwrap()];
    let err = format!("{:#}", flow::write_corner(&kit, &sources, corner, &cells, &tables_folder("tt"), &out, &[]).unwrap_err());
    assert!(err.contains("macro sky130_fd_sc_hd__inv_2 has no SIZE"), "{err}");
    assert!(!out.exists());

    // A cell that the kit's Verilog lacks
    let sources = Sources::load(&kit).unwrap();
    let tables = folder.join("tables");
    std::fs::create_dir_all(&tables).unwrap();
    std::fs::copy(tables_folder("tt").join("inv_2.csv"), tables.join("inv_2.csv")).unwrap();
    std::fs::copy(tables_folder("tt").join("inv_2.csv"), tables.join("inv_9.csv")).unwrap();
    let mut ghost = kit.cell("inv_2").unwrap().clone();
    ghost.name = "inv_9".into();
    let err = format!("{:#}", flow::write_corner(&kit, &sources, corner, &[kit.cell("inv_2").unwrap(), &ghost], &tables, &out, &[]).unwrap_err());
    assert!(err.contains("unknown cell inv_9"), "{err}");
    assert!(!out.exists());
}

#[test]
fn listed_groups_are_left_out_and_unlisted_misses_fail() {
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let corner = kit.corner("ss").unwrap();
    let folder = scratch("listed");
    let cells = [kit.cell("inv_2").unwrap(), kit.cell("nand3_1").unwrap()];
    let inv = tables::read(&tables_folder("ss").join("inv_2.csv"), helva::nldm::bound(&kit.nldm)).unwrap();
    let key = "helva-nldm:inv_2/A/negative_unate/ss".to_string();
    if inv.groups[0].worst > 1.0 {
        // Listed: inv_2 has no group left and is left out whole
        let output = flow::write_corner(&kit, &sources, corner, &cells, &tables_folder("ss"), &folder, std::slice::from_ref(&key)).unwrap();
        assert_eq!(output.left_out, vec![key]);
        assert_eq!(output.cells.len(), 1);
        assert!(!std::fs::read_to_string(&output.joined).unwrap().contains("inv_2"));
        // Not listed: refused
        let err = format!("{:#}", flow::write_corner(&kit, &sources, corner, &cells, &tables_folder("ss"), &folder.join("x"), &[]).unwrap_err());
        assert!(err.contains("is not listed"), "{err}");
    } else {
        // A passing group that is listed is a stale row
        let err = format!("{:#}", flow::write_corner(&kit, &sources, corner, &cells, &tables_folder("ss"), &folder, &[key]).unwrap_err());
        assert!(err.contains("but passes"), "{err}");
    }
}

#[test]
fn joined_library_takes_one_header_and_every_cell() {
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let cells: Vec<_> = ["inv_2", "nand3_1"].iter().map(|c| kit.cell(c).unwrap()).collect();
    let folder = scratch("join");
    let output = flow::write_corner(&kit, &sources, kit.corner("tt").unwrap(), &cells, &tables_folder("tt"), &folder, &[]).unwrap();
    let joined = std::fs::read_to_string(&output.joined).unwrap();
    assert_eq!(joined.matches("library (\"").count(), 1);
    assert_eq!(joined.matches("    cell (\"").count(), 2);
    read_quietly(&output.joined).unwrap();
    let files: Vec<(String, String)> = output.cells.iter().map(|p| (p.display().to_string(), std::fs::read_to_string(p).unwrap())).collect();
    assert_eq!(write::join(&files).unwrap(), joined);

    // Another header, the same cell twice and a file that is not a one-cell library are refused
    let mut other = files.clone();
    other[1].1 = other[1].1.replacen("nom_voltage : 1.8000", "nom_voltage : 1.6000", 1);
    assert!(write::join(&other).unwrap_err().to_string().contains("another header"));
    let twice = vec![files[0].clone(), files[0].clone()];
    assert!(write::join(&twice).unwrap_err().to_string().contains("same cell"));
    let cut = vec![(files[0].0.clone(), files[0].1[..files[0].1.len() - 4].to_string())];
    assert!(write::join(&cut).is_err());
    assert!(write::join(&[]).is_err());
}

#[test]
fn a_table_file_of_another_corner_or_with_a_changed_value_is_refused() {
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let cell = kit.cell("nand3_1").unwrap();
    let folder = scratch("foreign");
    let tables = folder.join("tables");
    std::fs::create_dir_all(&tables).unwrap();

    // ff's nand3_1 in the tt folder
    std::fs::copy(tables_folder("ff").join("nand3_1.csv"), tables.join("nand3_1.csv")).unwrap();
    let err = format!("{:#}", flow::write_corner(&kit, &sources, kit.corner("tt").unwrap(), &[cell], &tables, &folder.join("out"), &[]).unwrap_err());
    assert!(err.contains("belongs to another cell or corner"), "{err}");

    // One table value 10% off the point that it was taken from
    let text = std::fs::read_to_string(tables_folder("tt").join("nand3_1.csv")).unwrap();
    let line = text.lines().find(|l| l.starts_with("table,A,negative_unate,,cell_rise,0.2823110000,")).unwrap();
    let value: f64 = line.split(',').nth(7).unwrap().parse().unwrap();
    let changed = line.replace(&format!(",{},", line.split(',').nth(7).unwrap()), &format!(",{:.7},", value * 1.1));
    std::fs::write(tables.join("nand3_1.csv"), text.replace(line, &changed)).unwrap();
    let err = format!("{:#}", flow::write_corner(&kit, &sources, kit.corner("tt").unwrap(), &[cell], &tables, &folder.join("out"), &[]).unwrap_err());
    assert!(err.contains("but the greatest of its side states' points there is"), "{err}");
    assert!(!folder.join("out").exists());
}

#[test]
fn cells_written_apart_join_as_cells_written_together() {
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let corner = kit.corner("tt").unwrap();
    let cells: Vec<_> = ["inv_2", "nand3_1", "xnor2_1"].iter().map(|c| kit.cell(c).unwrap()).collect();
    let folder = scratch("apart");
    let together = flow::write_corner(&kit, &sources, corner, &cells, &tables_folder("tt"), &folder.join("together"), &[]).unwrap();
    let mut apart = Vec::new();
    for cell in &cells {
        let output = flow::write_corner(&kit, &sources, corner, &[cell], &tables_folder("tt"), &folder.join(&cell.name), &[]).unwrap();
        let path = &output.cells[0];
        assert_eq!(std::fs::read_to_string(path).unwrap(), std::fs::read_to_string(together.cells.iter().find(|p| p.file_name() == path.file_name()).unwrap()).unwrap());
        apart.push((path.display().to_string(), std::fs::read_to_string(path).unwrap()));
    }
    assert_eq!(write::join(&apart).unwrap(), std::fs::read_to_string(&together.joined).unwrap());

    // nand3_1 and xnor2_1 share the 7x7 template, which must then be the same in both
    let template = "    lu_table_template (\"del_1_7_7\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1 (\"1, 2, 3, 4, 5, 6, 7\");";
    assert!(apart[1].1.contains(template) && apart[2].1.contains(template), "nand3_1 and xnor2_1 no longer share del_1_7_7 at tt");
    let mut clash = apart.clone();
    clash[2].1 = clash[2].1.replacen(template, &template.replace("6, 7\")", "6, 9\")"), 1);
    assert!(write::join(&clash).unwrap_err().to_string().contains("give template del_1_7_7 differently"));
}

#[test]
fn area_and_function_come_from_the_kit() {
    let kit = kit();
    let sources = Sources::load(&kit).unwrap();
    let text = std::fs::read_to_string(Path::new(&root()).join("build/lib/tt/cells/xnor2_1.lib")).unwrap_or_else(|e| panic!("{e} (run make lib)"));
    assert!(text.contains("area : 8.758400;"), "xnor2_1 is 3.22 by 2.72 um in the kit's LEF");
    assert!(text.contains("function : \"(!A&!B) | (A&B)\";"));
    assert_eq!(sources.verilog.module("nand3_1").unwrap().function("Y").unwrap(), "(!A) | (!B) | (!C)");
    assert_eq!(sources.verilog.module("mux2i_1").unwrap().function("Y").unwrap(), "(!A0&!S) | (!A1&S)");
    assert_eq!(sources.verilog.module("a21oi_2").unwrap().function("Y").unwrap(), "(!A1&!B1) | (!A2&!B1)");
}

// The corners that sign-off is given a lib at, from a configuration's [[corner]] tables
fn signed_corners(config: &str) -> Vec<String> {
    let value: toml::Value = toml::from_str(config).unwrap();
    let corners = value.get("corner").and_then(|c| c.as_array()).cloned().unwrap_or_default();
    corners.iter().filter(|c| c.get("lib").is_some()).map(|c| c["name"].as_str().unwrap().to_string()).collect()
}

/// Sign-off has no item for a corner without a lib, so this stands in for it: the flow's corners are
/// sign-off's, and every other corner is listed with a kit median past the specification's 10%.
#[test]
fn left_out_corners_are_listed_with_their_median() {
    let kit = kit();
    let config = std::fs::read_to_string(root().join("signoff/helva.toml")).unwrap();
    let mut signed = signed_corners(&config);
    signed.sort();
    let mut flow_corners = kit.liberty.corners.clone();
    flow_corners.sort();
    assert_eq!(signed, flow_corners, "signoff/helva.toml gives a lib at other corners than kit/sky130hd.toml [liberty] corners");
    let listed = flow::left_out_rows(&std::fs::read_to_string(root().join("signoff/pending")).unwrap()).unwrap();
    for corner in &kit.corners {
        let row = listed.iter().find(|(name, _)| *name == corner.name);
        match (kit.liberty.corners.contains(&corner.name), row) {
            (true, None) | (false, Some(_)) => {}
            (true, Some(_)) => panic!("{} is signed but listed as left out", corner.name),
            (false, None) => panic!("{} is left out but has no helva:liberty:{}/present row", corner.name, corner.name),
        }
        if let Some((_, median)) = row {
            assert!(*median > 10.0, "the row of {} gives no kit median past 10% ({median})", corner.name);
        }
    }
}

#[test]
fn signed_corners_are_those_with_a_lib() {
    assert_eq!(signed_corners("[[corner]]\nname = \"tt\"\nlib = [\"a.lib\"]\n[[corner]]\nname = \"ss\"\n"), vec!["tt".to_string()]);
}

// The words after `NAME :=` on the Makefile line that sets it
fn make_list(makefile: &str, name: &str) -> Vec<String> {
    let prefix = format!("{name} :=");
    let line = makefile.lines().find(|l| l.starts_with(&prefix)).unwrap_or_else(|| panic!("the Makefile sets no {name}"));
    let mut words: Vec<String> = line[prefix.len()..].split_whitespace().map(str::to_string).collect();
    words.sort();
    words
}

// The sorted names after `flag` in a command
fn flagged(command: &str, flag: &str) -> Vec<String> {
    let words: Vec<&str> = command.split_whitespace().collect();
    let mut names: Vec<String> = words.windows(2).filter(|w| w[0] == flag).map(|w| w[1].to_string()).collect();
    names.sort();
    names
}

/// CI's sample measures some cells at the signed corners alone and leaves mux2i_1 out, so each
/// variant of signoff/helva.toml must judge exactly the library that its sample writes: its
/// `[library]` cells and `[[cell]]` netlists, the unseen-point bench's cells where the sample measures
/// them, and the cells that the rise and fall fault's command writes again.
#[test]
fn every_variant_judges_the_cells_that_its_sample_writes() {
    let kit = kit();
    let makefile = std::fs::read_to_string(root().join("Makefile")).unwrap();
    let prefix = format!("{}__", kit.library.name);
    let mut cells: Vec<String> = kit.cells.iter().map(|c| c.name.clone()).collect();
    cells.sort();
    let common: toml::Value = toml::from_str(&std::fs::read_to_string(root().join("signoff/helva.toml")).unwrap()).unwrap();
    assert!(common.get("library").is_none() && common.get("cell").is_none(), "signoff/helva.toml names library cells, which each sample file names for its own library");
    let effort_cells: Vec<String> = common["bench"].as_array().unwrap().iter().filter_map(|b| b.get("cell")).map(|c| c.as_str().unwrap().trim_start_matches(&prefix).to_string()).collect();
    assert!(!effort_cells.is_empty(), "signoff/helva.toml has no effort bench");
    for sample in ["full", "ci"] {
        let everywhere = make_list(&makefile, &format!("CELLS_{sample}"));
        let signed = make_list(&makefile, &format!("SIGNED_CELLS_{sample}"));
        println!("{sample}: {everywhere:?} at every corner, {signed:?} at the signed corners");
        assert!(everywhere.iter().all(|c| !signed.contains(c)), "SAMPLE={sample} names a cell twice");
        let mut written: Vec<String> = everywhere.iter().chain(&signed).cloned().collect();
        written.sort();
        assert!(written.iter().all(|c| cells.contains(c)), "SAMPLE={sample} names a cell that kit/sky130hd.toml lacks");

        // The library, its netlists, the unseen-point bench and the fault's command
        let variant: toml::Value = toml::from_str(&std::fs::read_to_string(root().join(format!("signoff/sample.{sample}.toml"))).unwrap()).unwrap();
        let short = |name: &toml::Value| name.as_str().unwrap().trim_start_matches(&prefix).to_string();
        let mut library: Vec<String> = variant["library"]["cells"].as_array().unwrap().iter().map(short).collect();
        library.sort();
        assert_eq!(library, written, "signoff/sample.{sample}.toml [library] cells against the Makefile's sample");
        let mut netlists: Vec<(String, String)> = variant["cell"].as_array().unwrap().iter().map(|c| (short(&c["name"]), c["netlist"].as_str().unwrap().to_string())).collect();
        netlists.sort();
        let expected: Vec<(String, String)> = written.iter().map(|c| (c.clone(), format!("build/extracted/{c}.spice"))).collect();
        assert_eq!(netlists, expected, "signoff/sample.{sample}.toml [[cell]] netlists");
        let bench = variant["bench"].as_array().unwrap().iter().find(|b| b["name"].as_str() == Some("unseen")).unwrap_or_else(|| panic!("signoff/sample.{sample}.toml has no unseen bench"));
        let command = bench["command"].as_str().unwrap();
        assert_eq!((flagged(command, "--cell"), flagged(command, "--signed-cell")), (everywhere.clone(), signed.clone()), "the unseen bench of sample {sample} against the Makefile");
        let fault = variant["fault"].as_array().unwrap().iter().find(|f| f["name"].as_str() == Some("xnor2_1_rise_fall_swapped")).unwrap_or_else(|| panic!("signoff/sample.{sample}.toml has no rise and fall fault"));
        assert_eq!(flagged(fault["command"].as_str().unwrap(), "--cell"), written, "the rise and fall fault's command of sample {sample}");
        assert!(effort_cells.iter().all(|c| written.contains(c)), "sample {sample} lacks a cell of an effort bench of signoff/helva.toml ({effort_cells:?})");

        // The path bench times the Makefile's cases, each built only from cells measured at every corner
        let paths = variant["bench"].as_array().unwrap().iter().find(|b| b["name"].as_str() == Some("paths")).unwrap_or_else(|| panic!("signoff/sample.{sample}.toml has no paths bench"));
        let cases = flagged(paths["command"].as_str().unwrap(), "--case");
        assert_eq!(cases, make_list(&makefile, &format!("CASES_{sample}")), "the paths bench of sample {sample} against the Makefile");
        for name in &cases {
            let case = Case::read(&kit, &root().join(helva::paths::CASES), name).unwrap_or_else(|e| panic!("{e:#}"));
            let outside: Vec<String> = case.cells().into_iter().filter(|c| !everywhere.contains(c)).collect();
            println!("{sample}: case {name} uses {:?}", case.cells());
            assert!(outside.is_empty(), "case {name} of sample {sample} uses {outside:?}, which the sample does not measure at every corner");
        }
    }
    assert_eq!(make_list(&makefile, "CELLS_full"), cells, "make lib must measure every cell at every corner");
}

/// The unseen-point gate reads the tables in build/nldm, so every per-cell Liberty file of a signed
/// corner must hold exactly the index and table values of its CSV, and every group of the CSV that it
/// leaves out must be listed. Each per-cell file is a whole library, which the path stage's reader
/// reads back against its CSV.
#[test]
fn written_tables_hold_exactly_the_values_of_the_csv() {
    let kit = kit();
    let listed = flow::listed_groups(&std::fs::read_to_string(root().join("signoff/pending")).unwrap()).unwrap();
    let prefix = format!("{}__", kit.library.name);
    for corner in &kit.liberty.corners {
        let folder = root().join("build/lib").join(corner).join("cells");
        let files: Vec<PathBuf> = std::fs::read_dir(&folder).unwrap_or_else(|e| panic!("{}: {e} (run make lib)", folder.display())).map(|e| e.unwrap().path()).collect();
        assert!(!files.is_empty());
        for path in files {
            let cell = path.file_stem().unwrap().to_str().unwrap().to_string();
            let compared = read::check_tables(&path, &tables_folder(corner), corner, &prefix, helva::nldm::bound(&kit.nldm), &listed, std::slice::from_ref(&cell)).unwrap_or_else(|e| panic!("{e:#}"));
            println!("{corner} {cell}: {compared} tables equal to the CSV");
            assert!(compared >= 4);
        }
    }
}

// Design review finding 22: make lib writes the library of each corner left out for its kit median
// under build/paths/lib/CORNER/, which OpenSTA reads with no message, and the reader that the path
// stage uses refuses one whose tables are not those of build/nldm/CORNER/
#[test]
fn left_out_libraries_hold_the_current_tables_and_a_stale_one_is_refused() {
    let kit = kit();
    let listed = flow::listed_groups(&std::fs::read_to_string(root().join("signoff/pending")).unwrap()).unwrap();
    let prefix = format!("{}__", kit.library.name);
    let bound = helva::nldm::bound(&kit.nldm);
    let left_out: Vec<&str> = kit.corners.iter().map(|c| c.name.as_str()).filter(|c| !kit.liberty.corners.iter().any(|s| s == c)).collect();
    assert!(!left_out.is_empty());
    for corner in left_out {
        let library = root().join(format!("build/paths/lib/{corner}/helva_{corner}.lib"));
        assert!(library.exists(), "{} is missing (run make lib)", library.display());
        read_quietly(&library).unwrap();
        let cells: Vec<String> = std::fs::read_dir(library.parent().unwrap().join("cells")).unwrap().map(|e| e.unwrap().path().file_stem().unwrap().to_str().unwrap().to_string()).collect();
        let count = read::check_tables(&library, &tables_folder(corner), corner, &prefix, bound, &listed, &cells).unwrap();
        println!("{corner}: {} holds {count} tables of {} cells as build/nldm/{corner} gives them", library.display(), cells.len());
        assert!(count >= 4);

        // A copy with one value, one index value, a timing group, a pin capacitance, a max_capacitance or
        // a cell that is not the tables' own, or a table twice
        let text = std::fs::read_to_string(&library).unwrap();
        let folder = scratch(&format!("stale-{corner}"));
        let stale = folder.join(format!("helva_{corner}.lib"));
        let refused = |text: &str| -> String {
            std::fs::write(&stale, text).unwrap();
            format!("{:#}", read::check_tables(&stale, &tables_folder(corner), corner, &prefix, bound, &listed, &cells).unwrap_err())
        };
        let values_at = text.find("values (\"").unwrap() + "values (\"".len();
        let first_value = &text[values_at..values_at + text[values_at..].find(',').unwrap()];
        let changed = format!("{:.7}", first_value.parse::<f64>().unwrap() * 1.001);
        let err = refused(&format!("{}{changed}{}", &text[..values_at], &text[values_at + first_value.len()..]));
        println!("one value changed: {err}");
        assert!(err.contains("cell_rise: at ") && err.contains("the library holds"), "{err}");
        let first_timing = text.find("timing () {").unwrap();
        let index_at = first_timing + text[first_timing..].find("index_2 (\"").unwrap() + "index_2 (\"".len();
        let first_load = &text[index_at..index_at + text[index_at..].find(',').unwrap()];
        let err = refused(&format!("{}{:.10}{}", &text[..index_at], first_load.parse::<f64>().unwrap() * 1.01, &text[index_at + first_load.len()..]));
        assert!(err.contains("the index differs"), "{err}");
        let timing = text.find("            timing () {").unwrap();
        let end = timing + text[timing..].find("\n            }\n").unwrap() + "\n            }\n".len();
        let err = refused(&format!("{}{}", &text[..timing], &text[end..]));
        assert!(err.contains("lacks") && err.contains("does not leave out"), "{err}");
        let capacitance = text.find("            capacitance : ").unwrap() + "            capacitance : ".len();
        let err = refused(&format!("{}0.1{}", &text[..capacitance], &text[capacitance + text[capacitance..].find(';').unwrap()..]));
        assert!(err.contains("has capacitance 0.1 and"), "{err}");
        let limit = text.find("max_capacitance : ").unwrap() + "max_capacitance : ".len();
        let err = refused(&format!("{}0.1{}", &text[..limit], &text[limit + text[limit..].find(';').unwrap()..]));
        assert!(err.contains("has max_capacitance 0.1 and"), "{err}");
        let cell_rise = text.find("                cell_rise (").unwrap();
        let cell_rise_end = cell_rise + text[cell_rise..].find("                }\n").unwrap() + "                }\n".len();
        let err = refused(&format!("{}{}{}", &text[..cell_rise_end], &text[cell_rise..cell_rise_end], &text[cell_rise_end..]));
        assert!(err.contains("has a second cell_rise"), "{err}");
        let first_cell = text.find("    cell (").unwrap();
        let second_cell = first_cell + 1 + text[first_cell + 1..].find("    cell (").unwrap();
        let err = refused(&format!("{}{}", &text[..first_cell], &text[second_cell..]));
        assert!(err.contains("lacks cell"), "{err}");

        // A group that the pending list leaves out, found in the library
        let first_group = std::fs::read_to_string(tables_folder(corner).join(format!("{}.csv", cells[0]))).unwrap();
        let group = tables::read(&tables_folder(corner).join(format!("{}.csv", cells[0])), bound).unwrap().groups.remove(0);
        assert!(!first_group.is_empty());
        let key = format!("helva-unseen:{}/{}/{corner}", cells[0], group.label());
        let err = format!("{:#}", read::check_tables(&library, &tables_folder(corner), corner, &prefix, bound, &[key.clone()], &cells).unwrap_err());
        assert!(err.contains("is listed in signoff/pending but passes") || err.contains("leaves it out"), "{err}");

        // Tables that are not there, and a library cut short
        let err = format!("{:#}", read::check_tables(&library, &folder, corner, &prefix, bound, &listed, &cells).unwrap_err());
        assert!(err.contains("has no tables to compare with"), "{err}");
        let err = refused(&text[..text[..text.len() / 2].rfind('\n').unwrap() + 1]);
        assert!(err.contains("ends inside a group"), "{err}");
    }
}
