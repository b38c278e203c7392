// Threshold probe on the kit's models

use helva::engine::{Deck, Engine, Measures};
use helva::kit::{Kit, thermal_voltage};
use helva::threshold::figures::{DeviceFigures, Outcome};
use helva::threshold::probe::{self, CornerResult};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load(&root(), "sky130hd").unwrap()
}

fn engine() -> Engine {
    Engine::new(&PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("probe-tests"), Some(2))
}

fn corner_result(name: &str) -> CornerResult {
    let kit = kit();
    let corner = kit.corner(name).unwrap().clone();
    println!("running the probe at {name}");
    probe::run(&root(), &kit, &engine(), &[corner], None, &engine().build.join("probe")).unwrap().remove(0).unwrap()
}

fn tt() -> &'static CornerResult {
    static TT: OnceLock<CornerResult> = OnceLock::new();
    TT.get_or_init(|| corner_result("tt"))
}

fn figures<'a>(result: &'a CornerResult, tag: &str) -> &'a DeviceFigures {
    let (_, outcome) = result.outcomes.iter().find(|(dev, _)| dev.tag() == tag).unwrap();
    match outcome {
        Outcome::Reported(figures) => figures,
        Outcome::NoPlateau(reason) => panic!("{tag} gave no figures: {reason}"),
    }
}

// One operating point of nfet_01v8 long at tt, VDS = 0.1 mV
fn operating_point(name: &str, vg: f64) -> Measures {
    let kit = kit();
    let library = kit.model_library().unwrap();
    let text = format!(
        "operating point check\n.lib \"{}\" tt\n.temp 25\nvg g 0 {vg}\nvd d 0 1e-4\nvs s 0 0\n\
         x1 d g s 0 sky130_fd_pr__nfet_01v8 w=32 l=3.2\n.control\nop\n\
         let id = abs(i(vs))\nlet gm = @m.x1.msky130_fd_pr__nfet_01v8[gm]\nlet gmid = gm/id\n.endc\n.end\n",
        library.display()
    );
    let deck = Deck::new(name, &text, vec!["id".into(), "gm".into(), "gmid".into()]).unwrap();
    engine().run(&[deck]).remove(0).unwrap()
}

#[test]
fn window_on_the_ss_curves_of_all_eight_devices() {
    let ss = corner_result("ss");
    assert_eq!(ss.outcomes.len(), 8);
    for (dev, outcome) in &ss.outcomes {
        match outcome {
            Outcome::Reported(f) => {
                for p in &f.points {
                    // The window starts above the off end and well below the threshold
                    assert!(p.window_start > -0.3 && p.window_start < p.vth_q05 - 0.1, "{} {}", dev.tag(), p.window_start);
                    assert!(p.vth_q05 < p.vth_q1, "{}", dev.tag());
                }
                println!("{}: window from {:.3} V, reported", dev.tag(), f.points[0].window_start);
            }
            Outcome::NoPlateau(reason) => {
                println!("{}: {reason}", dev.tag());
                assert_eq!(dev.tag(), "pfet_01v8_min", "only pfet_01v8 min had no plateau at ss when this test was written");
                assert!(reason.contains("higher below its window"), "{reason}");
            }
        }
    }
}

#[test]
fn vth_by_a_second_simulation() {
    // At the extracted Vth the operating point must give the criterion's level of normalised gm/ID
    let f = figures(tt(), "nfet_01v8_long");
    let first = &f.points[0];
    let at_q1 = operating_point("op-q1", first.vth_q1);
    let at_q05 = operating_point("op-q05", first.vth_q05);
    let level_q1 = at_q1["gmid"] / first.gmid_max;
    let level_q05 = at_q05["gmid"] / first.gmid_max;
    println!("normalised gm/ID {level_q1:.5} at Vth(q=1) and {level_q05:.5} at Vth(q=0.5)");
    assert!((level_q1 - 0.5).abs() < 0.002, "{level_q1}");
    assert!((level_q05 - 2.0 / 3.0).abs() < 0.002, "{level_q05}");
}

#[test]
fn n_and_specific_current_by_hand() {
    let f = figures(tt(), "nfet_01v8_long");
    let phi_t = thermal_voltage(25.0);
    let first = &f.points[0];

    // n from an operating point deep in weak inversion
    let weak = operating_point("op-weak", first.window_start + 0.02);
    let n_hand = 1.0 / (phi_t * weak["gmid"]);
    println!("n {:.4} from the probe, {n_hand:.4} by hand", f.n);
    assert!((f.n - n_hand).abs() / n_hand < 0.005);

    // IS from ID at Vth(q=1): qID solves q + ln q = 1 - vD by Newton steps
    let vd = first.vds / phi_t;
    let mut q = 1.0f64;
    for _ in 0..50 {
        q -= (q + q.ln() - (1.0 - vd)) / (1.0 + 1.0 / q);
    }
    let at_vth = operating_point("op-vth", first.vth_q1_corrected);
    let is_hand = at_vth["id"] / (3.0 - (q * q + 2.0 * q));
    println!("IS {:.4e} A from the probe, {is_hand:.4e} A by hand", f.specific_current);
    assert!((f.specific_current - is_hand).abs() / is_hand < 0.002);
    assert!((f.q_drain - q).abs() < 1e-9);
}

#[test]
fn gm_by_the_difference_of_two_operating_points() {
    let f = figures(tt(), "nfet_01v8_long");
    let vth = f.points[0].vth_q1;
    let below = operating_point("op-below", vth - 5e-4);
    let above = operating_point("op-above", vth + 5e-4);
    let centre = operating_point("op-centre", vth);
    let difference = (above["id"] - below["id"]) / 1e-3;
    println!("gm {:.5e} S from the operating point, {difference:.5e} S by difference", centre["gm"]);
    assert!((difference - centre["gm"]).abs() / centre["gm"] < 0.005);
    assert!(f.gm_error > 0.0 && f.gm_error < 0.01, "{}", f.gm_error);
}

fn header(dir: &Path, temp: f64) -> PathBuf {
    std::fs::create_dir_all(dir).unwrap();
    let path = dir.join(format!("header-{temp}.spice"));
    let library = kit().model_library().unwrap();
    std::fs::write(&path, format!("* tt\n.lib \"{}\" tt\n.temp {temp}\n.param vdd=1.8\n", library.display())).unwrap();
    path
}

// Run the probe at tt through a header at some temperature
fn header_run(name: &str, temp: f64) -> (PathBuf, std::process::Output) {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let output = Command::new(env!("CARGO_BIN_EXE_helva"))
        .args(["--build", dir.join("build").to_str().unwrap(), "probe", "--corner", "tt", "--header"])
        .arg(header(&dir, temp))
        .current_dir(root())
        .output()
        .unwrap();
    (dir, output)
}

#[test]
fn header_run_prints_every_figure() {
    let (dir, output) = header_run("probe-header", 25.0);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8(output.stdout).unwrap();
    let mut ratios = Vec::new();
    for line in text.lines() {
        let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("not a figure line: {line}"));
        let value: f64 = value.parse().unwrap();
        assert!(value.is_finite());
        if let Some(row) = name.strip_prefix("spread_ratio_") {
            ratios.push(row.to_string());
        }
    }

    // Every method that the CSV reports has its ratio printed, and no other
    let csv = std::fs::read_to_string(dir.join("build/probe/tt.csv")).unwrap();
    let mut expected = Vec::new();
    for row in csv.lines().skip(1).filter(|row| row.contains(",0.1,reported,")) {
        let cells: Vec<&str> = row.split(',').collect();
        let tag = format!("{}_{}", cells[1], cells[2]);
        expected.push(format!("q1_{tag}"));
        expected.push(format!("q05_{tag}"));
        if !cells[9].is_empty() {
            expected.push(format!("peak_{tag}"));
        }
    }
    ratios.sort();
    expected.sort();
    assert_eq!(ratios, expected);
    assert!(ratios.contains(&"peak_nfet_01v8_long".to_string()));
}

#[test]
fn header_at_another_temperature_is_refused() {
    let (_, output) = header_run("probe-header-wrong", 100.0);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("sets .temp 100"));
}

#[test]
fn missing_pdk_is_a_clear_error() {
    for pdk_root in [None, Some("/nonexistent/pdk")] {
        let mut command = Command::new(env!("CARGO_BIN_EXE_helva"));
        command.args(["--build", env!("CARGO_TARGET_TMPDIR"), "probe", "--corner", "tt"]).current_dir(root());
        match pdk_root {
            None => command.env_remove("PDK_ROOT"),
            Some(path) => command.env("PDK_ROOT", path),
        };
        let output = command.output().unwrap();
        let err = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success());
        assert!(err.contains("PDK_ROOT is not set") || err.contains("is missing"), "{err}");
    }
}

#[test]
fn wrong_kit_name_is_a_clear_error() {
    let output = Command::new(env!("CARGO_BIN_EXE_helva"))
        .args(["--build", env!("CARGO_TARGET_TMPDIR"), "probe", "--kit", "nokit"])
        .current_dir(root())
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("unknown kit nokit"));
}

#[test]
fn changed_model_file_gives_a_new_deck_key() {
    use helva::engine::Models;
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("probe-fingerprint");
    let kit = kit();
    let corner = kit.corner("tt").unwrap();
    let first = header(&dir, 25.0);
    let models = Models::Include { file: first.clone() };
    let before = probe::deck(&root(), &kit, corner, &models).unwrap();

    // Append a model card to the header: same deck lines, new fingerprint
    let mut text = std::fs::read_to_string(&first).unwrap();
    text.push_str(".model spare nmos\n");
    std::fs::write(&first, text).unwrap();
    let after = probe::deck(&root(), &kit, corner, &models).unwrap();
    assert_ne!(before.key(), after.key());
    assert_eq!(before.text.lines().count(), after.text.lines().count());
}

#[test]
fn sweep_start_moves_no_reported_vth_by_more_than_a_millivolt() {
    // Run ss from 0.45 V on the off side instead of 0.3 V, in a copy of the kit file
    let copy = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("probe-start");
    std::fs::create_dir_all(copy.join("kit")).unwrap();
    std::fs::create_dir_all(copy.join("decks")).unwrap();
    std::fs::copy(root().join("decks/probe.sp"), copy.join("decks/probe.sp")).unwrap();
    let text = std::fs::read_to_string(root().join("kit/sky130hd.toml")).unwrap();
    assert!(text.contains("vg_off_side = 0.3\n"));
    std::fs::write(copy.join("kit/sky130hd.toml"), text.replace("vg_off_side = 0.3\n", "vg_off_side = 0.45\n")).unwrap();
    let wide_kit = Kit::load(&copy, "sky130hd").unwrap();
    let corner = wide_kit.corner("ss").unwrap().clone();
    println!("running the probe at ss from -0.45 V");
    let wide = probe::run(&copy, &wide_kit, &engine(), &[corner], None, &engine().build.join("probe-wide")).unwrap().remove(0).unwrap();
    let normal = corner_result("ss");

    let mut compared = 0;
    for ((dev, a), (_, b)) in normal.outcomes.iter().zip(&wide.outcomes) {
        if let (Outcome::Reported(a), Outcome::Reported(b)) = (a, b) {
            let q1 = (a.points[0].vth_q1_corrected - b.points[0].vth_q1_corrected).abs();
            let q05 = (a.points[0].vth_q05_corrected - b.points[0].vth_q05_corrected).abs();
            println!("{}: Vth moved {:.3} and {:.3} mV", dev.tag(), q1 * 1e3, q05 * 1e3);
            assert!(q1 < 1e-3 && q05 < 1e-3, "{}", dev.tag());
            compared += 1;
        }
    }
    assert!(compared >= 7, "only {compared} devices reported with both starts");
}
