// ACM solver through the probe's criteria

use helva::acm::run::{self, AcmResult};
use helva::acm::{self, Settings, Solver, Variant};
use helva::engine::Engine;
use helva::threshold::levels;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn settings() -> Settings {
    Settings::load(&root(), "acm").unwrap()
}

fn result() -> &'static AcmResult {
    static RESULT: OnceLock<AcmResult> = OnceLock::new();
    RESULT.get_or_init(|| {
        println!("running the ACM deck");
        let engine = Engine::new(&PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("acm-tests"), Some(2));
        run::run(&root(), &settings(), &engine).unwrap()
    })
}

#[test]
fn corrected_criteria_return_the_constant_n_threshold() {
    let result = result();
    for (point, (q1, q05)) in result.constant.figures.points.iter().zip(result.constant.errors_q1().into_iter().zip(result.constant.errors_q05())) {
        println!("VDS {:.1} mV: q=1 off by {:.4} mV, q=0.5 off by {:.4} mV", point.vds * 1e3, q1 * 1e3, q05 * 1e3);
        assert!(q1.abs() < 1e-4 && q05.abs() < 1e-4);
    }
    // The uncorrected crossings move with VDS, so the corrected ones have something to remove
    let last = result.constant.figures.points.last().unwrap();
    assert!(last.vth_q1 - result.constant.exact_q1 > 0.02);
}

#[test]
fn found_peak_against_the_exact_one() {
    // Two calculations of the same peak: ngspice's difference of the tabulated gm/ID, and the maximum of the closed-form slope
    let result = result();
    for part in [&result.constant, &result.physical] {
        for (point, exact) in part.figures.points.iter().zip(&part.exact_peak) {
            let found = point.vth_peak.unwrap();
            println!("{} VDS {:.1} mV: peak found at {:.4} mV, exact {:.4} mV", part.variant.tag(), point.vds * 1e3, found * 1e3, exact * 1e3);
            assert!((found - exact).abs() < 5e-5);
        }
    }
}

#[test]
fn physical_peak_is_that_of_the_curve_not_of_equation_5() {
    // Where n follows VG, equation (5) leaves out dn/dVG, and its maximum lies about 0.3 mV below the curve's
    let settings = settings();
    let solver = Solver::new(settings.process.clone()).unwrap();
    let q05 = solver.exact_threshold(Variant::Physical, 0.5).unwrap();
    let curve = run::curve_peak(&solver, Variant::Physical, 0.02, q05).unwrap();
    let mut equation_5 = (f64::NEG_INFINITY, 0.0);
    for step in 0..20_000 {
        let vg = q05 - 0.05 + step as f64 * 1e-5;
        let height = -solver.point(Variant::Physical, vg, 0.02).unwrap().gm_over_id_slope;
        if height > equation_5.0 {
            equation_5 = (height, vg);
        }
    }
    println!("physical peak at 20 mV: curve {:.4} mV, equation (5) {:.4} mV", curve * 1e3, equation_5.1 * 1e3);
    assert!(curve - equation_5.1 > 2e-4);
}

#[test]
fn equation_5_peak_against_the_closed_shift() {
    // On the constant-n curves the peak lies n phi_t [ln(2 q*) + q* - 0.5] above Vth(q=0.5)
    let settings = settings();
    let solver = Solver::new(settings.process.clone()).unwrap();
    let phi_t = solver.process.phi_t();
    let q05 = solver.exact_threshold(Variant::ConstantN, 0.5).unwrap();
    for vds in settings.drain_voltages() {
        let peak = run::curve_peak(&solver, Variant::ConstantN, vds, q05).unwrap();
        let shift = acm::exact_peak_shift(solver.n_threshold, phi_t, vds / phi_t).unwrap();
        assert!((peak - q05 - shift).abs() < 1e-7, "{vds}: {} against {shift}", peak - q05);
    }
}

#[test]
fn probe_shift_has_the_sign_of_the_exact_one_and_falls_short() {
    // At the probe's corner temperatures equation (14) moves the peak the right way, by 55% to 70% of the exact shift
    for temp in [25.0, 100.0, -40.0] {
        let phi_t = helva::kit::thermal_voltage(temp);
        for vds in [0.01, 0.02, 0.05] {
            let vd = vds / phi_t;
            let probe = levels::peak_shift(1.3, phi_t, vd);
            let exact = acm::exact_peak_shift(1.3, phi_t, vd).unwrap();
            println!("{temp} C, VDS {} mV: equation (14) {:.3} mV, exact {:.3} mV, ratio {:.3}", vds * 1e3, probe * 1e3, exact * 1e3, probe / exact);
            assert!(probe > 0.0 && exact > probe);
            assert!(probe / exact > 0.55 && probe / exact < 0.7);
        }
    }
}

#[test]
fn tables_follow_the_physical_variant() {
    let result = result();
    let table = run::tables_csv(result);
    assert_eq!(table.lines().count(), 1 + 2 * result.vds.len());
    let md = run::differences_md(result).unwrap();
    assert!(md.contains("| eq6 |  | vth_mv | 283.6 |"));
    assert!(md.contains("with +0.8 V equation (6) gives 1884.1 mV"));
    assert_eq!(result.differences.len(), 119);

    // The slope factor of (19) is the physical variant's, which differs from the constant one at q=0.5
    let n_q05 = result.differences.iter().find(|d| d.key.source == "eq19" && d.key.quantity == "n_q05").unwrap().helva;
    assert_eq!(n_q05, result.physical.n_q05);
    assert!((result.physical.n_q05 - result.constant.n_q05).abs() > 1e-3);
}

#[test]
fn drain_voltages_must_be_the_papers() {
    let solver = Solver::new(settings().process).unwrap();
    let vds: Vec<f64> = [0.1, 10.0, 20.0, 30.0, 40.0, 60.0].iter().map(|mv| mv * 1e-3).collect();
    let err = run::helva_figures(&solver, &result().physical, &vds).unwrap_err();
    assert!(err.to_string().contains("60 mV stands where the paper's tables have 50 mV"), "{err}");
    assert!(run::helva_figures(&solver, &result().physical, &vds[..5]).is_err());
}

#[test]
fn window_must_start_deep_in_weak_inversion() {
    // The sweep start at which the window's charge reaches its limit, then a millivolt either side
    let mut settings = settings();
    let solver = Solver::new(settings.process.clone()).unwrap();
    let charge = run::WINDOW_CHARGE / settings.sweep.window_ratio;
    let edge = Variant::ALL.iter().map(|v| solver.exact_threshold(*v, charge).unwrap()).fold(f64::INFINITY, f64::min);
    println!("the sweep may start up to {:.1} mV", edge * 1e3);
    settings.sweep.vg_start = edge - 1e-3;
    assert!(run::check_window(&settings, &solver).is_ok());
    settings.sweep.vg_start = edge + 1e-3;
    let err = run::check_window(&settings, &solver).unwrap_err();
    assert!(err.to_string().contains("start the sweep lower"), "{err}");
    settings.sweep.vg_start = 0.0;
    assert!(run::check_window(&settings, &solver).is_err());
}

fn helva(dir: &Path, args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_helva")).args(args).arg("--build").arg(dir).current_dir(root()).output().unwrap()
}

#[test]
fn command_prints_the_figures_and_writes_its_files() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("acm-command");
    let _ = std::fs::remove_dir_all(&dir);
    println!("running helva acm");
    let output = helva(&dir, &["acm"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for name in ["vth_eq6_mv", "ground_truth_error_mv", "check_point_qid", "check_point_level", "physical_error_q1_mv", "peak_shift_residual_mv"] {
        assert!(stdout.lines().any(|line| line.starts_with(&format!("{name} = "))), "no {name} in {stdout}");
    }
    assert!(stdout.lines().all(|line| line.contains(" = ")), "{stdout}");
    for file in ["tables.csv", "curves.csv", "differences.md"] {
        assert!(dir.join("acm").join(file).is_file(), "{file}");
    }
}

#[test]
fn unknown_settings_or_missing_fixture_is_a_clear_error() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("acm-errors");
    let output = helva(&dir, &["acm", "--settings", "nokit"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("kit/nokit.toml"));

    // Settings that name a fixture which is not there
    let mut settings = settings();
    settings.paper_tables = PathBuf::from("tests/fixtures/no_such_tables.csv");
    let engine = Engine::new(&dir, Some(1));
    let err = run::run(&root(), &settings, &engine).err().unwrap();
    assert!(format!("{err:#}").contains("no_such_tables.csv"), "{err:#}");
}
