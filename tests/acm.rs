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
    // Two calculations of the same peak: ngspice's difference of the tabulated gm/ID and the maximum of equation (5)
    let result = result();
    for (point, exact) in result.constant.figures.points.iter().zip(&result.constant.exact_peak) {
        let found = point.vth_peak.unwrap();
        println!("VDS {:.1} mV: peak found at {:.4} mV, exact {:.4} mV", point.vds * 1e3, found * 1e3, exact * 1e3);
        assert!((found - exact).abs() < 5e-5);
    }
}

#[test]
fn equation_5_peak_against_the_closed_shift() {
    // On the constant-n curves the peak lies n phi_t [ln(2 q*) + q* - 0.5] above Vth(q=0.5)
    let settings = settings();
    let solver = Solver::new(settings.process.clone()).unwrap();
    let phi_t = solver.process.phi_t();
    let q05 = solver.exact_threshold(Variant::ConstantN, 0.5).unwrap();
    for vds in settings.drain_voltages() {
        let peak = run::equation_5_peak(&solver, Variant::ConstantN, vds, q05).unwrap();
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
