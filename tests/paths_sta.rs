// OpenSTA on the path cases

use anyhow::{Result, bail};
use helva::kit::Kit;
use helva::liberty::sta::read_quietly;
use helva::nldm;
use helva::paths::case::{Case, OUTPUT, Stage};
use helva::paths::spef::spef;
use helva::paths::sta::{NetCapacitance, Sta, StaPath};
use helva::paths::{CASES, load_tables};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const CORNERS: [&str; 3] = ["tt", "ss", "ff"];

// Largest difference between OpenSTA's net capacitance and the case's (F)
const CAPACITANCE_TOLERANCE: f64 = 0.1e-15;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

fn cases() -> PathBuf {
    root().join(CASES)
}

fn read_case(kit: &Kit, name: &str) -> (Case, Vec<Stage>) {
    let case = Case::read(kit, &cases(), name).unwrap_or_else(|e| panic!("{e:#}"));
    let stages = case.stages(kit).unwrap();
    (case, stages)
}

// A fresh folder for one test's files
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("helva-sta-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// HELVA's library of a corner: tt as make lib writes it, ss and ff as written for the path stage
fn helva_library(corner: &str) -> PathBuf {
    let path = match corner {
        "tt" => root().join("build/lib/tt/helva_tt.lib"),
        _ => root().join(format!("build/paths/lib/{corner}/helva_{corner}.lib")),
    };
    assert!(path.is_file(), "{} is missing (run make lib)", path.display());
    path
}

fn kit_library(kit: &Kit, corner: &str) -> PathBuf {
    kit.nldm.liberty_of(corner).unwrap_or_else(|e| panic!("{e:#}"))
}

fn write_spef(kit: &Kit, case: &Case, folder: &Path) -> PathBuf {
    let path = folder.join(format!("{}.spef", case.name));
    std::fs::write(&path, spef(kit, case).unwrap()).unwrap();
    path
}

// Each load pin's capacitance on a net from the tt tables' CSV records (F), and the output port's load
fn pin_capacitance(kit: &Kit, case: &Case) -> BTreeMap<String, (f64, Vec<String>)> {
    let tables = load_tables(&root().join("build/nldm"), "tt", &case.cells(), nldm::bound(&kit.nldm)).unwrap_or_else(|e| panic!("{e:#} (run make nldm)"));
    let mut result = BTreeMap::new();
    for net in case.nets(kit).unwrap() {
        let mut total = if net == OUTPUT { case.output_load } else { 0.0 };
        let mut pins = Vec::new();
        for (instance, pin) in case.loads(kit, &net).unwrap() {
            let capacitance = tables[&instance.cell].capacitance.iter().find(|c| c.pin == pin).unwrap();
            total += capacitance.mean * 1e-12;
            pins.push(format!("{}/{pin}", instance.name));
        }
        if net == OUTPUT {
            pins.push(OUTPUT.to_string());
        }
        result.insert(net, (total, pins));
    }
    result
}

// OpenSTA's pins and wire against the case's wire and the library's pin capacitances
fn check_net(report: &NetCapacitance, wire: f64, pins: f64, loads: &[String]) -> Result<()> {
    let expected = wire + pins;
    for (k, edge) in ["smaller", "larger"].iter().enumerate() {
        let found = report.pins[k] + report.wire[k];
        if (found - expected).abs() > CAPACITANCE_TOLERANCE {
            bail!("net {}: pins and wire ({edge}) come to {:.3} fF, where the case's wire and the pin capacitances come to {:.3} fF", report.net, found * 1e15, expected * 1e15);
        }
    }
    if report.loads != loads {
        bail!("net {} holds the load pins {:?}, where the case has {:?}", report.net, report.loads, loads);
    }
    Ok(())
}

fn print_net(report: &NetCapacitance, wire: f64, pins: f64) {
    println!(
        "  {:6} case wire {:7.3} fF, pins {:7.3} fF | OpenSTA wire {:7.3} fF, pins {:7.3}-{:7.3} fF, loads {}",
        report.net,
        wire * 1e15,
        pins * 1e15,
        report.wire[0] * 1e15,
        report.pins[0] * 1e15,
        report.pins[1] * 1e15,
        report.loads.join(" ")
    );
}

#[test]
fn every_library_reads_with_no_message() {
    let kit = kit();
    for corner in CORNERS {
        for library in [helva_library(corner), kit_library(&kit, corner)] {
            println!("reading {}", library.display());
            read_quietly(&library).unwrap_or_else(|e| panic!("{e:#}"));
        }
    }
}

#[test]
fn opensta_reads_each_wire_and_pin_from_the_spef() {
    let kit = kit();
    let (case, _) = read_case(&kit, "ci_a");
    let folder = scratch("spef");
    let library = helva_library("tt");
    let pins = pin_capacitance(&kit, &case);

    // Pick a path net whose wire is below its pins and one whose wire is above
    let path_nets: Vec<&String> = pins.keys().filter(|net| !net.starts_with("y_")).collect();
    let small = path_nets.iter().find(|net| case.wires[**net] < pins[**net].0).expect("no path net of ci_a has a wire below its pins");
    let large = path_nets.iter().find(|net| case.wires[**net] > pins[**net].0).expect("no path net of ci_a has a wire above its pins");
    let side = pins.keys().find(|net| net.starts_with("y_")).expect("ci_a has no side load");
    let nets = [small.as_str(), large.as_str(), side.as_str()];
    println!("ci_a with {}: nets {}", library.display(), nets.join(", "));

    // Check the SPEF as written
    let sta = Sta::new(&root());
    let written = write_spef(&kit, &case, &folder);
    let reports = sta.report_nets(&library, &cases(), &case, &written, &nets).unwrap_or_else(|e| panic!("{e:#}"));
    for report in &reports {
        let (capacitance, loads) = &pins[&report.net];
        print_net(report, case.wires[&report.net], *capacitance);
        check_net(report, case.wires[&report.net], *capacitance, loads).unwrap_or_else(|e| panic!("{e:#}"));
    }

    // Drop every resistor, which must lose the pins or the wire of both path nets
    let text = std::fs::read_to_string(&written).unwrap();
    let mut stripped = String::new();
    let mut resistors = false;
    for line in text.lines() {
        resistors = match line {
            "*RES" => true,
            "*END" => false,
            _ => resistors,
        };
        if !resistors {
            stripped.push_str(line);
            stripped.push('\n');
        }
    }
    assert!(!stripped.contains("*RES"));
    let unresisted = folder.join("ci_a_no_res.spef");
    std::fs::write(&unresisted, stripped).unwrap();
    println!("ci_a with no *RES sections:");
    let reports = sta.report_nets(&library, &cases(), &case, &unresisted, &nets[..2]).unwrap_or_else(|e| panic!("{e:#}"));
    for report in &reports {
        let (capacitance, loads) = &pins[&report.net];
        print_net(report, case.wires[&report.net], *capacitance);
        let err = check_net(report, case.wires[&report.net], *capacitance, loads).expect_err("a SPEF with no resistors passes the check");
        println!("  refused as expected: {err:#}");
    }
    let _ = std::fs::remove_dir_all(&folder);
}

fn print_path(label: &str, path: &StaPath) {
    println!("  {label}, {} input: arrival {:.2} ps", if path.rising { "rising" } else { "falling" }, path.arrival * 1e12);
    for stage in &path.stages {
        println!(
            "    {:4} {} delay {:7.2} ps  slew {:7.2} ps  load {:6.2} fF  input slew {:7.2} ps",
            stage.instance,
            if stage.rising { "^" } else { "v" },
            stage.delay * 1e12,
            stage.slew * 1e12,
            stage.load * 1e15,
            stage.input_slew * 1e12
        );
    }
}

// A path's own sums: the stage delays add up to the arrival, and each input slew is the slew before it
fn check_path(case: &Case, stages: &[Stage], path: &StaPath) {
    assert_eq!(path.stages.iter().map(|s| s.instance.as_str()).collect::<Vec<_>>(), stages.iter().map(|s| s.instance.as_str()).collect::<Vec<_>>());
    let sum: f64 = path.stages.iter().map(|s| s.delay).sum();
    assert!((sum - path.arrival).abs() < 2e-15 * stages.len() as f64, "stage delays add to {sum:e} s, the arrival is {:e} s", path.arrival);
    let mut slew = case.input_transition;
    for stage in &path.stages {
        assert!((stage.input_slew - slew).abs() < 2e-15, "{}: input slew {:e} s after a slew of {slew:e} s", stage.instance, stage.input_slew);
        slew = stage.slew;
    }
}

#[test]
fn ci_a_at_tt_with_helva_and_kit_libraries() {
    let kit = kit();
    let (case, stages) = read_case(&kit, "ci_a");
    let folder = scratch("ci_a");
    let spef = write_spef(&kit, &case, &folder);
    let pins = pin_capacitance(&kit, &case);
    let sta = Sta::new(&root());
    for (label, library) in [("HELVA tt", helva_library("tt")), ("kit tt", kit_library(&kit, "tt"))] {
        println!("ci_a with {}", library.display());
        let run = sta.run(&library, &cases(), &case, &stages, &spef).unwrap_or_else(|e| panic!("{e:#}"));
        for path in &run.paths {
            print_path(label, path);
            check_path(&case, &stages, path);
        }
        println!("  OpenSTA ran for {:.2} s", run.seconds);

        // Check that each load is the wire and the pins, with no wire-load model on top
        if label.starts_with("HELVA") {
            for path in &run.paths {
                for (stage, timed) in stages.iter().zip(&path.stages) {
                    let expected = case.wires[&stage.output] + pins[&stage.output].0;
                    assert!((timed.load - expected).abs() < CAPACITANCE_TOLERANCE, "{}: load {:.3} fF, where the wire and pins come to {:.3} fF", stage.instance, timed.load * 1e15, expected * 1e15);
                }
            }
            println!("  every load is the case's wire and the pins within {:.1} fF", CAPACITANCE_TOLERANCE * 1e15);
        }
    }
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn ci_cases_at_every_corner() {
    let kit = kit();
    let folder = scratch("corners");
    let sta = Sta::new(&root());
    println!("{:6} {:6} {:4} {:>12} {:>12} {:>8}", "case", "lib", "corner", "rise (ps)", "fall (ps)", "run (s)");
    for name in ["ci_a", "ci_b"] {
        let (case, stages) = read_case(&kit, name);
        let spef = write_spef(&kit, &case, &folder);
        for corner in CORNERS {
            for (label, library) in [("helva", helva_library(corner)), ("kit", kit_library(&kit, corner))] {
                let run = sta.run(&library, &cases(), &case, &stages, &spef).unwrap_or_else(|e| panic!("{e:#}"));
                let [rise, fall] = &run.paths;
                check_path(&case, &stages, rise);
                check_path(&case, &stages, fall);
                println!("{name:6} {label:6} {corner:6} {:12.2} {:12.2} {:8.2}", rise.arrival * 1e12, fall.arrival * 1e12, run.seconds);
            }
        }
    }
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn faults_of_the_run_fail() {
    let kit = kit();
    let (case, stages) = read_case(&kit, "ci_a");
    let folder = scratch("faults");
    let spef = write_spef(&kit, &case, &folder);
    let library = helva_library("tt");
    let failure = |sta: &Sta, library: &Path, case_folder: &Path, stages: &[Stage], spef: &Path| {
        let err = sta.run(library, case_folder, &case, stages, spef).expect_err("the run must fail");
        let text = format!("{err:#}");
        println!("  refused as expected: {text}");
        text
    };

    println!("no OpenSTA");
    let missing = Sta { sta: PathBuf::from("/nonexistent/bin/sta"), ..Sta::new(&root()) };
    assert!(failure(&missing, &library, &cases(), &stages, &spef).contains("running /nonexistent/bin/sta"));

    println!("no netlist in the case folder");
    assert!(failure(&Sta::new(&root()), &library, &folder, &stages, &spef).contains("ci_a.v is missing"));

    println!("no library");
    assert!(failure(&Sta::new(&root()), &folder.join("helva_tt.lib"), &cases(), &stages, &spef).contains("is missing"));

    println!("a SPEF net that the design lacks, which OpenSTA warns of");
    let stray = folder.join("stray.spef");
    let text = std::fs::read_to_string(&spef).unwrap();
    std::fs::write(&stray, format!("{text}\n*D_NET stray 1\n*CONN\n*I p1:Y O\n*CAP\n1 p1:Y 1\n*END\n")).unwrap();
    assert!(failure(&Sta::new(&root()), &library, &cases(), &stages, &stray).contains("net stray not found"));

    println!("the stages of another case");
    let (_, other) = read_case(&kit, "ci_b");
    assert!(failure(&Sta::new(&root()), &library, &cases(), &other, &spef).contains("missing or out of order"));
    let _ = std::fs::remove_dir_all(&folder);
}
