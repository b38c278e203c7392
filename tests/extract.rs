// Extraction with Magic and its netgen check

use helva::engine::{Deck, Engine, template};
use helva::extract::{CellReport, Extractor, Kind, checked_netlist, subckt_text};
use helva::kit::{Kit, pdk_root};
use anyhow::Result;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const CELLS: [&str; 6] = ["inv_2", "nand3_1", "nor2_4", "a21oi_2", "mux2i_1", "xnor2_1"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("extract-{name}"));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn names(cells: &[&str]) -> Vec<String> {
    cells.iter().map(|s| s.to_string()).collect()
}

// Extract and check cells in a build folder, as one helva process would
fn check(build: &Path, cells: &[&str]) -> Vec<Result<CellReport>> {
    let kit = kit();
    let engine = Engine::new(build, Some(2));
    Extractor::new(&engine, &root(), &kit).unwrap().run(&names(cells), true).unwrap()
}

fn all_pass(results: &[Result<CellReport>]) -> bool {
    results.iter().all(|r| r.as_ref().is_ok_and(CellReport::passed))
}

fn kit_schematic() -> String {
    let kit = kit();
    std::fs::read_to_string(pdk_root().unwrap().join(&kit.library.schematic)).unwrap()
}

#[test]
fn six_cells_pass_the_check_and_hit_the_cache() {
    let kit = kit();
    let engine = Engine::new(&scratch("six"), Some(2));
    let extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    let library = kit_schematic();

    println!("extracting six cells, C and RC, with the check");
    let first: Vec<_> = extractor.run(&names(&CELLS), true).unwrap().into_iter().map(Result::unwrap).collect();
    for report in &first {
        let full = format!("sky130_fd_sc_hd__{}", report.cell);
        let kit_line = subckt_text(&library, &full).unwrap().lines().next().unwrap().to_string();
        assert!(report.passed(), "{} failed: {:?}", report.cell, report.checked);
        for written in &report.written {
            println!("{} {}: {:?}, output {:.3} fF", report.cell, written.kind.tag(), written.counts, written.output_farads * 1e15);
            assert_eq!(written.counts.devices, report.schematic_devices);
            assert!(written.counts.capacitors > 0 && written.output_farads > 0.0);
            assert_eq!(written.counts.resistors > 0, written.kind == Kind::Rc);
            let text = std::fs::read_to_string(&written.path).unwrap();
            assert!(text.contains(&format!("\n{kit_line}\n")), "{} ports differ from the kit's: {kit_line}", written.path.display());
        }
    }

    // One summary row per cell and netlist
    let summary = std::fs::read_to_string(helva::extract::write_summary(&engine.build.join("extracted"), &first).unwrap()).unwrap();
    let rows: Vec<&str> = summary.lines().collect();
    assert!(rows[0].starts_with("cell,kind,devices,schematic_devices,"));
    assert_eq!(rows.len(), 1 + 2 * CELLS.len());
    assert!(rows[1].starts_with("inv_2,c,4,4,") && rows[2].starts_with("inv_2,rc,4,4,"), "{summary}");

    println!("running again from the cache");
    let second: Vec<_> = extractor.run(&names(&CELLS), true).unwrap().into_iter().map(Result::unwrap).collect();
    for (a, b) in first.iter().zip(&second) {
        for (x, y) in a.written.iter().zip(&b.written) {
            assert!(!x.cached && y.cached, "{} {}", a.cell, x.kind.tag());
            assert_eq!(x.counts, y.counts);
            assert!((x.seconds - y.seconds).abs() < 1e-5, "{} against {}", x.seconds, y.seconds);
        }
    }
}

#[test]
fn fresh_extractions_write_the_same_netlists() {
    let builds = [scratch("fresh-first"), scratch("fresh-second")];

    // Extract from two empty caches, because Magic lists capacitors in another order on each fresh run
    for build in &builds {
        println!("extracting six cells into {}", build.display());
        assert!(all_pass(&check(build, &CELLS)));
    }

    // Compare the written netlists byte for byte
    for cell in CELLS {
        for kind in [Kind::C, Kind::Rc] {
            let name = format!("{cell}{}", kind.suffix());
            let texts = builds.each_ref().map(|build| std::fs::read(build.join("extracted").join(&name)).unwrap());
            println!("{name}: {} and {} bytes", texts[0].len(), texts[1].len());
            assert!(texts[0] == texts[1], "{name} differs between two fresh extractions");
        }
    }
}

#[test]
fn changed_script_or_layout_extracts_again() {
    let kit = kit();
    let engine = Engine::new(&scratch("changed"), Some(2));
    let project = scratch("changed-root");
    std::fs::create_dir_all(project.join("tcl")).unwrap();
    let script = std::fs::read_to_string(root().join("tcl/extract.tcl")).unwrap();
    std::fs::write(project.join("tcl/extract.tcl"), &script).unwrap();
    let cells = names(&["inv_2"]);
    let cached = |extractor: &Extractor| -> Vec<bool> {
        extractor.run(&cells, false).unwrap().remove(0).unwrap().written.iter().map(|w| w.cached).collect()
    };

    println!("first run, then an unchanged run");
    let mut extractor = Extractor::new(&engine, &project, &kit).unwrap();
    assert_eq!(cached(&extractor), [false, false]);
    assert_eq!(cached(&extractor), [true, true]);

    println!("a comment added to the script");
    std::fs::write(project.join("tcl/extract.tcl"), format!("{script}\n# changed\n")).unwrap();
    assert_eq!(cached(&extractor), [false, false]);

    println!("a copy of the layout with another timestamp");
    let layouts = project.join("mag");
    std::fs::create_dir_all(&layouts).unwrap();
    let name = "sky130_fd_sc_hd__inv_2.mag";
    let layout = std::fs::read_to_string(extractor.setup.layout.join(name)).unwrap();
    std::fs::write(layouts.join(name), &layout).unwrap();
    extractor.setup.layout = layouts.clone();
    assert_eq!(cached(&extractor), [true, true]);
    let stamped = layout.lines().map(|l| if l.starts_with("timestamp") { "timestamp 1".to_string() } else { l.to_string() }).collect::<Vec<_>>().join("\n");
    std::fs::write(layouts.join(name), stamped + "\n").unwrap();
    assert_eq!(cached(&extractor), [false, false]);
}

#[test]
fn missing_tools_files_and_cells_are_named() {
    let kit = kit();
    let engine = Engine::new(&scratch("missing"), Some(1));
    let run = |extractor: &Extractor, cells: &[&str], check: bool| extractor.run(&names(cells), check).map(|_| ()).unwrap_err().to_string();

    println!("a cell that the kit does not have");
    let extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    let err = run(&extractor, &["nocell"], false);
    assert!(err.contains("no cell nocell"), "{err}");

    println!("a listed cell with no layout");
    let mut listed = kit.clone();
    listed.cells.push(helva::kit::Cell { name: "nocell".into(), output: "Y".into(), arcs: Vec::new() });
    let err = run(&Extractor::new(&engine, &root(), &listed).unwrap(), &["nocell"], false);
    assert!(err.contains("sky130_fd_sc_hd__nocell.mag is missing"), "{err}");

    println!("Magic and netgen missing");
    let mut extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    extractor.tools.magic = "nomagic".into();
    let err = run(&extractor, &["inv_2"], false);
    assert!(err.contains("nomagic") && err.contains("not on PATH"), "{err}");
    extractor.tools.magic = "magic".into();
    extractor.tools.netgen = "nonetgen".into();
    let err = run(&extractor, &["inv_2"], true);
    assert!(err.contains("nonetgen"), "{err}");

    println!("a cell named twice, and a layout that Magic can't read");
    let extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    assert!(run(&extractor, &["inv_2", "inv_2"], false).contains("named twice"));
    let layouts = scratch("missing-garbled");
    std::fs::write(layouts.join("sky130_fd_sc_hd__inv_2.mag"), "this is not a layout\n").unwrap();
    let mut extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    extractor.setup.layout = layouts;
    let err = format!("{:#}", extractor.run(&names(&["inv_2"]), false).unwrap().remove(0).unwrap_err());
    assert!(err.contains("Magic failed on inv_2") && err.contains("format error"), "{err}");

    println!("a cache entry cut short");
    let build = scratch("missing-cut");
    assert!(all_pass(&check(&build, &["inv_2"])));
    for bucket in std::fs::read_dir(build.join("cache")).unwrap() {
        for entry in std::fs::read_dir(bucket.unwrap().path()).unwrap() {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        }
    }
    let err = format!("{:#}", check(&build, &["inv_2"]).remove(0).unwrap_err());
    assert!(err.contains("cache entry") && err.contains("no .ends") && err.contains("deleting that entry"), "{err}");
    assert!(!build.join("extracted/inv_2.spice").exists());

    println!("tech file and layout folder missing");
    let mut extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    extractor.setup.tech = PathBuf::from("/nonexistent/sky130A.tech");
    let err = run(&extractor, &["inv_2"], false);
    assert!(err.contains("Magic tech file /nonexistent/sky130A.tech is missing"), "{err}");
    let mut extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    extractor.setup.layout = PathBuf::from("/nonexistent/mag");
    assert!(run(&extractor, &["inv_2"], false).contains("/nonexistent/mag"));
}

// Edit one device line in every cache entry of a cell, as a faulty extractor would
fn tamper(build: &Path, cell: &str, device: &str, edit: impl Fn(&mut Vec<String>)) {
    assert_eq!(tamper_entries(build, cell, false, device, edit), 2, "cache entries of {cell}");
}

// The same on the chosen entries; a line whose words are cleared is deleted
fn tamper_entries(build: &Path, cell: &str, rc_only: bool, device: &str, edit: impl Fn(&mut Vec<String>)) -> usize {
    let mut count = 0;
    for bucket in std::fs::read_dir(build.join("cache")).unwrap() {
        for entry in std::fs::read_dir(bucket.unwrap().path()).unwrap() {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            let chosen = !rc_only || text.contains("\nR0 ");
            if path.extension().is_some_and(|e| e == "spice") && text.contains(&format!(".subckt sky130_fd_sc_hd__{cell} ")) && chosen {
                let edited: Vec<String> = text
                    .lines()
                    .map(|line| {
                        let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
                        if words.first().map(String::as_str) == Some(device) {
                            edit(&mut words);
                            words.join(" ")
                        } else {
                            line.to_string()
                        }
                    })
                    .filter(|line| !line.is_empty())
                    .collect();
                assert_ne!(edited.join("\n"), text.trim_end(), "{device} is not edited in {}", path.display());
                std::fs::write(&path, edited.join("\n") + "\n").unwrap();
                count += 1;
            }
        }
    }
    count
}

#[test]
fn faults_that_netgen_passes_fail_on_helvas_own_checks() {
    let build = scratch("own-checks");
    let cells = ["inv_2", "nand3_1", "nor2_4", "a21oi_2", "mux2i_1"];
    assert!(all_pass(&check(&build, &cells)));
    let set = |key: &'static str, value: &'static str| {
        move |words: &mut Vec<String>| {
            let word = words.iter_mut().find(|w| w.starts_with(&format!("{key}="))).unwrap();
            *word = format!("{key}={value}");
        }
    };

    // Each of these passes netgen with the kit's setup
    println!("an open resistor, nf=2, a dropped parallel device, a 5 nm width and a hundredfold source area");
    assert_eq!(tamper_entries(&build, "inv_2", true, "R0", |words| words[3] = "1e9".into()), 1);
    tamper(&build, "nand3_1", "X2", |words| words.push("nf=2".into()));
    tamper(&build, "nor2_4", "X3", |words| words.clear());
    tamper(&build, "nor2_4", "X1", set("w", "1.3"));
    tamper(&build, "a21oi_2", "X0", set("w", "0.655"));
    tamper(&build, "mux2i_1", "X0", set("as", "8.775"));
    let expected = ["is an open", "nf=2", "no counterpart", "w=0.655", "as=8.775"];

    // The writer refuses what it can judge alone; the check finds the rest
    for ((cell, result), words) in cells.iter().zip(check(&build, &cells)).zip(expected) {
        let failed: Vec<String> = match result {
            Err(err) => vec![format!("{err:#}")],
            Ok(report) => {
                assert!(!report.passed(), "{cell} passed");
                report.checked.iter().filter_map(|c| c.verdict.first.clone()).collect()
            }
        };
        println!("{cell}: {failed:?}");
        assert!(!failed.is_empty() && failed.iter().all(|first| first.contains(words)), "{cell}: {failed:?}");
        assert!(!build.join("extracted").join(format!("{cell}.spice")).exists());
        assert!(!build.join("extracted").join(format!("{cell}.checked")).exists());
    }
}

#[test]
fn only_a_checked_unchanged_netlist_is_served() {
    let kit = kit();
    let build = scratch("stamp");
    let engine = Engine::new(&build, Some(2));
    let extractor = Extractor::new(&engine, &root(), &kit).unwrap();
    let folder = build.join("extracted");
    let cells = names(&["inv_2"]);

    println!("checked, then changed, then written again without the check");
    extractor.run(&cells, true).unwrap();
    assert_eq!(checked_netlist(&folder, "inv_2", Kind::C).unwrap(), folder.join("inv_2.spice"));
    assert!(checked_netlist(&folder, "inv_2", Kind::Rc).is_ok());
    let path = folder.join("inv_2.spice");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("w=0.65", "w=0.7")).unwrap();
    assert!(checked_netlist(&folder, "inv_2", Kind::C).unwrap_err().to_string().contains("has changed"));
    extractor.run(&cells, false).unwrap();
    let err = checked_netlist(&folder, "inv_2", Kind::C).unwrap_err().to_string();
    assert!(err.contains("has not passed the extraction check"), "{err}");
    assert!(!folder.join("inv_2.lvs.log").exists());
    assert!(checked_netlist(&folder, "nocell", Kind::C).is_err());
}

#[test]
fn wrong_size_or_connection_fails_and_removes_the_netlists() {
    let build = scratch("tampered");
    let cells = ["inv_2", "nand3_1"];
    assert!(all_pass(&check(&build, &cells)));

    println!("doubling one length of inv_2 and moving one gate of nand3_1");
    tamper(&build, "inv_2", "X1", |words| {
        let length = words.iter_mut().find(|w| w.starts_with("l=")).unwrap();
        *length = "l=0.3".into();
    });
    tamper(&build, "nand3_1", "X3", |words| words[2] = words[2].replacen('A', "B", 1));
    let reports: Vec<_> = check(&build, &cells).into_iter().map(Result::unwrap).collect();
    for report in &reports {
        let firsts: Vec<&str> = report.checked.iter().filter_map(|c| c.verdict.first.as_deref()).collect();
        println!("{}: {} mismatches, {firsts:?}", report.cell, report.mismatches());
        assert!(!report.passed());
        assert_eq!(firsts.len(), 2, "both netlists must fail");
        for kind in [".spice", ".rc.spice"] {
            assert!(!build.join("extracted").join(format!("{}{kind}", report.cell)).exists());
        }
    }
    // Per netlist: the long device and its schematic twin are unmatched, and netgen, which merges inv_2's
    // two parallel nfets, reports a width
    assert_eq!(reports[0].mismatches(), 6);
    assert!(reports[0].checked[0].verdict.first.as_deref().unwrap().contains("w=0.65 l=0.3 in the netlist has no counterpart"));
    assert!(reports[1].checked[0].verdict.first.as_deref().unwrap().contains("unmatched nets"));
}

#[test]
fn parallel_runs_leave_each_other_alone() {
    let build = scratch("parallel");
    let cells = ["inv_2", "nand3_1"];
    assert!(all_pass(&check(&build, &cells)));
    tamper(&build, "nand3_1", "X3", |words| words[2] = words[2].replacen('A', "B", 1));

    // A run must wait while another holds the output folder
    println!("holding the output folder's lock");
    let lock = std::fs::File::options().write(true).open(build.join("extracted/.lock")).unwrap();
    lock.lock().unwrap();
    let written = build.join("extracted/inv_2.spice");
    let before = std::fs::metadata(&written).unwrap().modified().unwrap();
    let waiting = std::thread::spawn({
        let build = build.clone();
        move || check(&build, &cells).len()
    });
    std::thread::sleep(std::time::Duration::from_secs(2));
    assert!(!waiting.is_finished());
    assert_eq!(std::fs::metadata(&written).unwrap().modified().unwrap(), before);
    drop(lock);
    assert_eq!(waiting.join().unwrap(), 2);

    // Three runs at once, as sign-off starts a command once per corner: each removes nand3_1's
    // netlists while the others may be checking inv_2
    println!("three checks at once, nand3_1 failing in each");
    let results: Vec<_> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..3)
            .map(|_| {
                scope.spawn(|| check(&build, &cells).into_iter().map(|r| r.map_err(|e| format!("{e:#}"))).collect::<Vec<_>>())
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    for reports in results {
        assert!(reports[0].as_ref().unwrap().passed() && !reports[1].as_ref().unwrap().passed());
    }
    assert!(written.exists() && !build.join("extracted/nand3_1.spice").exists());
}

#[test]
fn cut_subckt_keeps_continuation_lines() {
    let text = subckt_text(&kit_schematic(), "sky130_fd_sc_hd__sdfbbn_1").unwrap();
    assert!(text.lines().nth(1).unwrap().starts_with("+ Q Q_N"));
    assert!(text.trim_end().ends_with(".ends"));
    assert!(subckt_text(&kit_schematic(), "sky130_fd_sc_hd__nocell").is_none());
}

// Falling delay of inv_2 at 10 fF from one netlist, at tt
fn fall_delay(engine: &Engine, label: &str, netlist: &str) -> f64 {
    let kit = kit();
    let corner = kit.corner("tt").unwrap();
    let models = kit.corner_models(corner).unwrap();
    let template = std::fs::read_to_string(root().join("tests/cases/inv_2_fall.sp")).unwrap();
    let values: BTreeMap<String, String> = [
        ("fingerprint", models.fingerprint().unwrap()),
        ("models", models.deck_lines()),
        ("netlist", netlist.to_string()),
        ("vdd", corner.vdd.to_string()),
        ("half", (corner.vdd / 2.0).to_string()),
    ]
    .into_iter()
    .map(|(k, v)| (k.to_string(), v))
    .collect();
    let text = template::render("tests/cases/inv_2_fall.sp", &template, &values).unwrap();
    let deck = Deck::new(label, &text, vec!["tphl".into()]).unwrap();
    engine.run(&[deck]).remove(0).unwrap()["tphl"]
}

#[test]
fn extracted_inv_2_falls_within_20_percent_of_the_kit_netlist() {
    let build = scratch("delay");
    assert!(all_pass(&check(&build, &["inv_2"])));
    let engine = Engine::new(&build, Some(2));

    println!("simulating inv_2 from the extracted and the kit's netlist");
    let extracted = std::fs::read_to_string(checked_netlist(&build.join("extracted"), "inv_2", Kind::C).unwrap()).unwrap();
    let schematic = subckt_text(&kit_schematic(), "sky130_fd_sc_hd__inv_2").unwrap();
    let ours = fall_delay(&engine, "extracted", &extracted);
    let theirs = fall_delay(&engine, "kit", &schematic);
    println!("tphl extracted {:.2} ps, kit {:.2} ps", ours * 1e12, theirs * 1e12);
    assert!((ours / theirs - 1.0).abs() <= 0.20, "extracted {ours:e} s against kit {theirs:e} s");
    assert!(ours > 1e-12 && ours < 200e-12, "{ours:e} s is no inverter delay at 10 fF");
}

#[test]
fn output_capacitance_and_counts_agree_with_a_second_reading() {
    let build = scratch("second");
    let report = check(&build, &["inv_2"]).remove(0).unwrap();
    let engine = Engine::new(&build, Some(2));

    for written in &report.written {
        let text = std::fs::read_to_string(&written.path).unwrap();

        // Count element lines by their first letter
        let count = |letter: char| text.lines().filter(|l| l.starts_with(letter)).count();
        assert_eq!((count('X'), count('C'), count('R')), (written.counts.devices, written.counts.capacitors, written.counts.resistors));

        // Drive Y alone at 1 MHz through the parasitic network with every other port grounded; the
        // devices are dropped so that only extracted capacitance loads Y
        let network: String = text.lines().filter(|l| !l.starts_with('X')).map(|l| format!("{l}\n")).collect();
        let deck = format!(
            "inv_2 output net capacitance by AC\n{network}\nvy y 0 dc 0 ac 1\nxdut 0 0 0 0 0 y sky130_fd_sc_hd__inv_2\n.control\nac lin 1 1meg 1meg\nlet cy = -imag(i(vy))/(2*pi*1e6)\n.endc\n.end\n"
        );
        let label = format!("cap-{}", written.kind.tag());
        let measured = engine.run(&[Deck::new(&label, &deck, vec!["cy".into()]).unwrap()]).remove(0).unwrap()["cy"];
        println!("{}: reported {:.5} fF, AC {:.5} fF", written.kind.tag(), written.output_farads * 1e15, measured * 1e15);
        assert!((measured / written.output_farads - 1.0).abs() < 0.01);
    }
}
