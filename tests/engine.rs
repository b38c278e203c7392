// Engine runs on small decks

use helva::engine::{Deck, Engine, measure};
use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("engine-{name}"));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn divider(top: f64) -> String {
    format!("divider\nv1 a 0 1\nr1 a b {top}\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\nlet ib = -i(v1)\n.endc\n.end\n")
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

#[test]
fn good_deck_is_measured_then_cached() {
    let build = scratch("good");
    let engine = Engine::new(&build, Some(2));
    let deck = Deck::new("divider", &divider(3000.0), names(&["vb", "ib"])).unwrap();
    println!("running a divider deck twice");
    let first = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap();
    assert!((first["vb"] - 0.25).abs() < 1e-9);
    assert!((first["ib"] - 0.25e-3).abs() < 1e-12);
    assert!(engine.cache_path(&deck.key()).exists());
    let second = engine.run(&[deck]).remove(0).unwrap();
    assert_eq!(first, second);
}

#[test]
fn bad_deck_fails_and_leaves_no_cache_entry() {
    let build = scratch("bad");
    let engine = Engine::new(&build, Some(1));
    let text = "broken\nv1 a 0 1\nr1 a 0 nonsense_value\n.control\nop\nlet vb = v(a)\n.endc\n.end\n";
    let deck = Deck::new("broken", text, names(&["vb"])).unwrap();
    let err = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_err().to_string();
    println!("{err}");
    assert!(err.contains("deck:") && err.contains("log:"), "{err}");
    assert!(!engine.cache_path(&deck.key()).exists());
}

#[test]
fn failed_measure_fails() {
    let build = scratch("failed");
    let engine = Engine::new(&build, Some(1));
    let text = "sweep\nv1 a 0 0\nr1 a 0 1k\n.control\ndc v1 0 1 0.1\nmeas dc cross when v(a)=5 rise=1\n.endc\n.end\n";
    let deck = Deck::new("failed", text, names(&["cross"])).unwrap();
    let err = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_err().to_string();
    assert!(err.to_lowercase().contains("error"), "{err}");
    assert!(!engine.cache_path(&deck.key()).exists());
}

#[test]
fn missing_measure_fails() {
    let build = scratch("missing");
    let engine = Engine::new(&build, Some(1));
    let deck = Deck::new("missing", &divider(1000.0), names(&["vb", "nothing_here"])).unwrap();
    let err = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_err().to_string();
    println!("{err}");
    assert!(err.contains("1 of 2 declared measures is missing: nothing_here"), "{err}");
    assert!(!err.contains("simulate the deck again"), "{err}");
    assert!(!engine.cache_path(&deck.key()).exists());
}

#[test]
fn device_size_without_a_model_bin_names_the_cause() {
    // Find the kit's model library
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the kit's models can't be loaded");
    let library = PathBuf::from(root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(library.is_file(), "model library {} is missing", library.display());

    // Run a transistor narrower than any bin
    let build = scratch("nobin");
    let engine = Engine::new(&build, Some(1));
    let text = format!(
        "nobin\n.lib {} tt\nvd d 0 1.8\nvg g 0 1.8\nxm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.05 l=0.15\n.control\nop\nlet id = -i(vd)\n.endc\n.end\n",
        library.display()
    );
    let deck = Deck::new("nobin", &text, names(&["id"])).unwrap();
    println!("running an nfet of w=0.05 l=0.15 on {}", library.display());
    let err = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_err().to_string();
    println!("{err}");
    assert!(err.contains("Error on line"), "{err}");
    assert!(err.contains("could not find a valid modelname"), "{err}");
    assert!(!engine.cache_path(&deck.key()).exists());
}

#[test]
fn truncated_cache_entry_fails_with_advice() {
    let build = scratch("truncated");
    let engine = Engine::new(&build, Some(1));
    let measures: Vec<String> = (1..=12).map(|k| format!("m{k:02}")).collect();
    let mut text = String::from("ladder\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n");
    for (k, name) in measures.iter().enumerate() {
        text.push_str(&format!("let {name} = v(b) * {} / 7\n", k + 1));
    }
    text.push_str(".endc\n.end\n");
    let deck = Deck::new("ladder", &text, measures.clone()).unwrap();

    // Fill the cache
    println!("running a deck of {} measures", measures.len());
    let first = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap();
    assert_eq!(first.len(), measures.len());
    let cached = engine.cache_path(&deck.key());
    let whole = std::fs::read_to_string(&cached).unwrap();

    // Keep the first two lines
    let head: String = whole.lines().take(2).map(|line| format!("{line}\n")).collect();
    std::fs::write(&cached, &head).unwrap();
    println!("running it again on a cache entry of two lines");
    let result = engine.run(std::slice::from_ref(&deck)).remove(0);
    let err = match result {
        Ok(values) => panic!("a truncated cache entry passed with {} measures", values.len()),
        Err(err) => err.to_string(),
    };
    println!("{err}");
    assert!(err.contains("10 of 12 declared measures are missing"), "{err}");
    assert!(err.contains("m03, m04, m05, m06, m07 and 5 more"), "{err}");
    assert!(err.contains(&cached.display().to_string()), "{err}");
    assert!(err.contains("deleting that entry makes the next run simulate the deck again"), "{err}");
    assert_eq!(std::fs::read_to_string(&cached).unwrap(), head);

    // Cut the last line mid-number
    let cut = &whole[..whole.len() - 5];
    let last = cut.lines().last().unwrap();
    assert!(measure::parse_line(last).is_ok(), "{last:?} no longer parses, so this case tests nothing");
    std::fs::write(&cached, cut).unwrap();
    println!("running it again on a cache entry ending in {last:?}");
    let err = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_err().to_string();
    println!("{err}");
    assert!(err.contains("cut short") && err.contains("simulate the deck again"), "{err}");

    // Delete the entry as the message advises
    std::fs::remove_file(&cached).unwrap();
    println!("running it again without the entry");
    let again = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap();
    assert_eq!(again, first);
    assert_eq!(std::fs::read_to_string(&cached).unwrap(), whole);
}

#[test]
fn garbled_measure_line_fails() {
    let build = scratch("garbled");
    let engine = Engine::new(&build, Some(1));
    let text = "garbled\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho helva-measures-begin\necho vb = 1.0volts\necho helva-measures-end\nlet vb = v(a)\n.endc\n.end\n";
    let deck = Deck::new("garbled", text, names(&["vb"])).unwrap();
    let err = engine.run(std::slice::from_ref(&deck)).remove(0).unwrap_err().to_string();
    assert!(err.contains("unparsed line"), "{err}");
}

#[test]
fn changed_netlist_gives_a_new_key() {
    let one = Deck::new("d", &divider(1000.0), names(&["vb"])).unwrap();
    let two = Deck::new("d", &divider(1001.0), names(&["vb"])).unwrap();
    assert_ne!(one.key(), two.key());
    assert_eq!(one.key(), Deck::new("d", &divider(1000.0), names(&["vb"])).unwrap().key());
}

#[test]
fn deck_without_control_section_is_refused() {
    assert!(Deck::new("plain", "plain\nr1 a 0 1k\n.op\n.end\n", names(&["vb"])).is_err());
    assert!(Deck::new("bad name", &divider(1.0), names(&["vb"])).is_err());
}

#[test]
fn two_processes_keep_their_own_results() {
    // Both processes name their decks alike, so shared run folders would mix them up
    let build = scratch("processes");
    let mut jobs = Vec::new();
    for (label, scale) in [("a", 1.0), ("b", 3.0)] {
        let decks: Vec<PathBuf> = (1..=6)
            .map(|k| {
                let folder = build.join(label);
                std::fs::create_dir_all(&folder).unwrap();
                let path = folder.join(format!("deck{k}.sp"));
                std::fs::write(&path, divider(1000.0 * scale * k as f64)).unwrap();
                path
            })
            .collect();
        println!("starting process {label}");
        let child = Command::new(env!("CARGO_BIN_EXE_helva"))
            .args(["--build", build.join("shared").to_str().unwrap(), "--jobs", "2", "run", "--measure", "vb"])
            .args(&decks)
            .output();
        jobs.push((scale, std::thread::spawn(move || child)));
    }
    for (scale, job) in jobs {
        let output = job.join().unwrap().unwrap();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let text = String::from_utf8(output.stdout).unwrap();
        for line in text.lines() {
            let k: f64 = line.split("deck").nth(1).unwrap()[..1].parse().unwrap();
            let value: f64 = line.rsplit(' ').next().unwrap().parse().unwrap();
            let expected = 1.0 / (1.0 + scale * k);
            assert!((value - expected).abs() < 1e-9, "{line}: expected {expected}");
        }
    }
}
