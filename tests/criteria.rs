// Probe measures on curves whose answers are known

use helva::engine::{Deck, Engine, Measures};
use helva::kit::thermal_voltage;
use helva::threshold::levels;
use helva::threshold::measures::{self, Levels, Sweep};
use std::path::PathBuf;

const VT0: f64 = 0.45678;
const N: f64 = 1.3;

fn engine(name: &str) -> Engine {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("criteria-{name}"));
    let _ = std::fs::remove_dir_all(&dir);
    Engine::new(&dir, Some(2))
}

// ACM at constant n, solved by ngspice itself: u = ln q at each channel end, e^u + u = (VG - VT0)/(n phi_t) + 1 - V/phi_t
fn acm_circuit(phi_t: f64, vds: f64) -> String {
    let nphi = N * phi_t;
    format!(
        "vg g 0 0\n\
         bus 0 us i = exp(v(us)) + v(us) - (v(g) - {VT0})/{nphi} - 1\n\
         bud 0 ud i = exp(v(ud)) + v(ud) - (v(g) - {VT0})/{nphi} - 1 + {vd}\n\
         bid idn 0 v = 1e-6*((exp(2*v(us)) + 2*exp(v(us))) - (exp(2*v(ud)) + 2*exp(v(ud))))\n\
         bgm gmn 0 v = 2e-6*(exp(v(us)) - exp(v(ud)))/{nphi}\n\
         .nodeset v(us)=-20 v(ud)=-20\n\
         .option reltol=1e-9 vntol=1e-12 abstol=1e-18\n",
        vd = vds / phi_t
    )
}

fn acm_deck(name: &str, sweep: Sweep, vds: f64, full: bool) -> (Deck, Levels) {
    let phi_t = thermal_voltage(25.0);
    let vd = vds / phi_t;
    let corrected = Levels { q1: levels::level_q1(vd).unwrap(), q05: levels::level_q05(vd).unwrap() };
    let mut control = format!("dc vg {} {} {}\n", sweep.start, sweep.stop, sweep.step);
    control.push_str(&measures::curves("t", "v(idn)", "v(gmn)"));
    let (block, required, optional) = if full {
        let (required, optional) = measures::names("t", 0);
        (measures::device_block("t", 0, sweep, 100.0, corrected), required, optional)
    } else {
        let mut text = measures::window("t", "t_0", sweep, 100.0);
        text.push_str(&measures::crossing("gn_t", "vq1c_t_0", corrected.q1, "t_0"));
        let required = ["ioff_t_0", "goff_t_0", "idtop_t_0", "turnon_t_0", "inside_t_0", "wlo_t_0", "gmax_t_0", "vmax_t_0", "gbelow_t_0", "gnlow_t_0", "vq1c_t_0"];
        (text, required.iter().map(|s| s.to_string()).collect(), Vec::new())
    };
    control.push_str(&block);
    let text = format!("{name}\n{}.control\n{control}.endc\n.end\n", acm_circuit(phi_t, vds));
    (Deck::with_optional(name, &text, required, optional).unwrap(), corrected)
}

fn run(engine: &Engine, deck: Deck) -> Measures {
    engine.run(&[deck]).remove(0).unwrap()
}

#[test]
fn corrected_crossings_return_the_acm_threshold_off_the_grid() {
    let engine = engine("crossings");
    let phi_t = thermal_voltage(25.0);
    let sweep = Sweep { start: -0.3, stop: 1.2, step: 0.001 };
    let vth_q05 = VT0 - levels::acm_gap_factor() * N * phi_t;
    for vds in [1e-4, 0.01, 0.02, 0.03, 0.04, 0.05] {
        let (deck, _) = acm_deck(&format!("acm-{}", (vds * 1e4) as u32), sweep, vds, true);
        let m = run(&engine, deck);
        let q1 = m["vq1c_t_0"];
        let q05 = m["vq05c_t_0"];
        println!("VDS {:.1} mV: Vth(q=1) {:.4} mV, Vth(q=0.5) {:.4} mV, uncorrected {:.4} and {:.4} mV",
            vds * 1e3, q1 * 1e3, q05 * 1e3, m["vq1_t_0"] * 1e3, m["vq05_t_0"] * 1e3);
        assert!((q1 - VT0).abs() < 1e-4, "q=1 at {vds}: {q1}");
        assert!((q05 - vth_q05).abs() < 1e-4, "q=0.5 at {vds}: {q05}");
        assert!(m["gmerr_t_0"] < 1e-3, "gm check {}", m["gmerr_t_0"]);
        if vds > 0.02 {
            assert!((m["vq1_t_0"] - VT0).abs() > 1e-3, "the uncorrected q=1 crossing should move with VDS");
        }
    }
}

#[test]
fn crossing_in_the_last_interval() {
    let engine = engine("last");
    // The sweep ends at 0.457 V, one step past the threshold at 0.45678 V
    let sweep = Sweep { start: -0.3, stop: 0.457, step: 0.001 };
    let (deck, _) = acm_deck("acm-last", sweep, 0.02, false);
    let m = run(&engine, deck);
    assert!((m["vq1c_t_0"] - VT0).abs() < 1e-4, "{}", m["vq1c_t_0"]);
}

#[test]
fn peak_is_found_off_the_grid_and_corrected_by_its_shift() {
    let engine = engine("peak");
    let phi_t = thermal_voltage(25.0);
    let sweep = Sweep { start: -0.3, stop: 1.2, step: 0.001 };
    let exact = VT0 - levels::acm_gap_factor() * N * phi_t;
    let mut residuals = Vec::new();
    for vds in [1e-4, 0.02, 0.05] {
        let (deck, _) = acm_deck(&format!("peak-{}", (vds * 1e4) as u32), sweep, vds, true);
        let m = run(&engine, deck);
        let found = m["vpk_t_0"];
        let corrected = found - levels::peak_shift(N, phi_t, vds / phi_t);
        println!("VDS {:.1} mV: peak {:.4} mV, corrected {:.4} mV, exact threshold {:.4} mV", vds * 1e3, found * 1e3, corrected * 1e3, exact * 1e3);
        assert!((m["vpkg_t_0"] - found).abs() < 1.5e-3);
        residuals.push(((found - exact).abs(), (corrected - exact).abs()));
    }
    // At vanishing VDS the peak is the threshold itself; with VDS the correction must bring it closer
    assert!(residuals[0].0 < 1e-4, "{:?}", residuals[0]);
    for (uncorrected, corrected) in &residuals[1..] {
        assert!(corrected < uncorrected, "{corrected} against {uncorrected}");
    }
}

// Two falls of gm/ID at 0.3 V and 0.6 V whose heights swap as the drain voltage rises
fn swapping_peaks() -> Deck {
    let sweep = Sweep { start: -0.3, stop: 1.0, step: 0.001 };
    let circuit = "vg g 0 0\nvd d 0 0\nbid idn 0 v = 1e-12*exp(v(g)/0.03)\n\
         bgi gin 0 v = 1 + (2 - 10*v(d))/(1 + exp((v(g)-0.3)/0.03)) + (1.9 + 10*v(d))/(1 + exp((v(g)-0.6)/0.03))\n\
         bgm gmn 0 v = v(gin)*v(idn)\n\
         .option reltol=1e-9 vntol=1e-30 abstol=1e-30\n";
    let levels = Levels { q1: 0.5, q05: 2.0 / 3.0 };
    let curves = [("h".to_string(), "v(idn)".to_string(), "v(gmn)".to_string())];
    let mut control = String::new();
    let (mut required, mut optional) = (Vec::new(), Vec::new());
    for (index, vds) in [0.0, 0.02].iter().enumerate() {
        control.push_str(&format!("alter vd dc={vds}\ndc vg {} {} {}\n", sweep.start, sweep.stop, sweep.step));
        let (text, must, may) = measures::after_sweep(&curves, index, sweep, 100.0, levels);
        control.push_str(&text);
        required.extend(must);
        optional.extend(may);
    }
    let text = format!("swapping peaks\n{circuit}.control\n{control}.endc\n.end\n");
    Deck::with_optional("swapping", &text, required, optional).unwrap()
}

#[test]
fn peak_is_tracked_where_a_second_one_grows_higher() {
    let engine = engine("swapping");
    let m = run(&engine, swapping_peaks());
    println!("peak {:.4} V at VDS 0 and {:.4} V at 20 mV", m["vpk_h_0"], m["vpk_h_1"]);
    assert!((m["vpk_h_0"] - 0.3).abs() < 1e-3);
    assert!((m["vpk_h_1"] - 0.3).abs() < 1e-3, "the tracked peak jumped to {}", m["vpk_h_1"]);
}

fn humps(name: &str, first: f64, second: f64) -> Deck {
    let sweep = Sweep { start: -0.3, stop: 1.0, step: 0.001 };
    let circuit = format!(
        "vg g 0 0\nbid idn 0 v = 1e-12*exp(v(g)/0.03)\n\
         bgi gin 0 v = 1 + {first}*exp(-((v(g)-0.1)/0.05)^2) + {second}*exp(-((v(g)-0.5)/0.05)^2)\n\
         bgm gmn 0 v = v(gin)*v(idn)\n"
    );
    let mut control = format!("dc vg {} {} {}\n", sweep.start, sweep.stop, sweep.step);
    control.push_str(&measures::curves("h", "v(idn)", "v(gmn)"));
    control.push_str(&measures::window("h", "h_0", sweep, 100.0));
    let text = format!("{name}\n{circuit}.control\n{control}.endc\n.end\n");
    let names = ["ioff_h_0", "goff_h_0", "idtop_h_0", "turnon_h_0", "inside_h_0", "gmax_h_0", "vmax_h_0", "wlo_h_0", "gbelow_h_0", "gnlow_h_0"];
    Deck::new(name, &text, names.iter().map(|s| s.to_string()).collect()).unwrap()
}

#[test]
fn normalising_maximum_in_both_orders() {
    let engine = engine("humps");
    let earlier = run(&engine, humps("humps-earlier", 2.0, 1.0));
    let later = run(&engine, humps("humps-later", 1.0, 2.0));
    assert!((earlier["vmax_h_0"] - 0.1).abs() < 1e-3 && (earlier["gmax_h_0"] - 3.0).abs() < 1e-3);
    assert!((later["vmax_h_0"] - 0.5).abs() < 1e-3 && (later["gmax_h_0"] - 3.0).abs() < 1e-3);
    // The window starts two decades above the off-end current: 0.03 ln 100 above -0.3 V
    assert!((earlier["wlo_h_0"] - (-0.3 + 0.03 * 100f64.ln())).abs() < 1e-4);
}

#[test]
fn device_without_plateau_leaves_the_deck_and_its_neighbour() {
    // An ACM device beside one whose gm/ID rises all the way to the on end
    use helva::threshold::figures::{self, Outcome};
    let engine = engine("neighbour");
    let phi_t = thermal_voltage(25.0);
    let sweep = Sweep { start: -0.3, stop: 1.2, step: 0.001 };
    let vd = 1e-4 / phi_t;
    let levels = Levels { q1: levels::level_q1(vd).unwrap(), q05: levels::level_q05(vd).unwrap() };
    let circuit = format!("{}bie ien 0 v = 1e-12*exp(v(g)/0.03)\nbge gen 0 v = v(ien)*(30 + 10*v(g))\n", acm_circuit(phi_t, 1e-4));
    let curves: Vec<(String, String, String)> = [("t", "v(idn)", "v(gmn)"), ("e", "v(ien)", "v(gen)")]
        .iter()
        .map(|(tag, id, gm)| (tag.to_string(), id.to_string(), gm.to_string()))
        .collect();
    let (block, required, optional) = measures::after_sweep(&curves, 0, sweep, 100.0, levels);
    let control = format!("dc vg {} {} {}\n{block}", sweep.start, sweep.stop, sweep.step);
    let text = format!("neighbour\n{circuit}.control\n{control}.endc\n.end\n");
    let m = run(&engine, Deck::with_optional("neighbour", &text, required, optional).unwrap());

    let good = figures::device(&m, "t", &[1e-4], phi_t, sweep, 1e-3).unwrap();
    let edge = figures::device(&m, "e", &[1e-4], phi_t, sweep, 1e-3).unwrap();
    assert!(matches!(good, Outcome::Reported(_)));
    let Outcome::NoPlateau(reason) = edge else { panic!("the rising device reported") };
    println!("{reason}");
    assert!(reason.contains("on end"), "{reason}");
}
