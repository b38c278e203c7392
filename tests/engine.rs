// Engine runs on small decks

use helva::engine::{Deck, Engine};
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
    assert!(err.contains("nothing_here"), "{err}");
    assert!(!engine.cache_path(&deck.key()).exists());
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
