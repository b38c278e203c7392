// ACM solver run: the probe's criteria on the solver's curves

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::paper::{self, Difference, Figures, Key};
use super::{Settings, Solver, Variant, worst};
use crate::engine::{Deck, Engine, Measures, template};
use crate::threshold::figures::{self, DeviceFigures, Outcome};
use crate::threshold::levels;
use crate::threshold::measures::{self, Levels, Sweep};

/// What HELVA's criteria found on one variant, beside the exact answers.
#[derive(Clone, Debug)]
pub struct VariantResult {
    pub variant: Variant,
    pub figures: DeviceFigures,
    /// Gate voltages where qIS is 1 and 0.5
    pub exact_q1: f64,
    pub exact_q05: f64,
    /// Greatest -d(gm/ID)/dVG of the curve, per drain voltage
    pub exact_peak: Vec<f64>,
    /// Slope factor at the two exact thresholds
    pub n_q1: f64,
    pub n_q05: f64,
}

impl VariantResult {
    pub fn errors_q1(&self) -> Vec<f64> {
        self.figures.points.iter().map(|p| p.vth_q1_corrected - self.exact_q1).collect()
    }

    pub fn errors_q05(&self) -> Vec<f64> {
        self.figures.points.iter().map(|p| p.vth_q05_corrected - self.exact_q05).collect()
    }

    pub fn errors_peak(&self) -> Result<Vec<f64>> {
        self.figures.points.iter().map(|p| p.vth_peak_corrected().map(|v| v - self.exact_q05).context("the peak was not found")).collect()
    }

    /// Shift of the exact peak from Vth(q=0.5), per drain voltage.
    pub fn exact_shifts(&self) -> Vec<f64> {
        self.exact_peak.iter().map(|peak| peak - self.exact_q05).collect()
    }
}

pub struct AcmResult {
    pub solver: Solver,
    pub vds: Vec<f64>,
    pub physical: VariantResult,
    pub constant: VariantResult,
    pub differences: Vec<Difference>,
}

/// Gate voltage of the greatest -d(gm/ID)/dVG of a curve, by golden-section search near Vth(q=0.5).
/// The constant-n curve uses equation (5), which is its exact slope; the physical curve differentiates
/// equation (4) with n following VG.
pub fn curve_peak(solver: &Solver, variant: Variant, vds: f64, near: f64) -> Result<f64> {
    let height = |vg: f64| -> Result<f64> {
        Ok(match variant {
            Variant::ConstantN => -solver.point(variant, vg, vds)?.gm_over_id_slope,
            Variant::Physical => -solver.gm_over_id_derivative(variant, vg, vds)?,
        })
    };
    super::golden_maximum(height, near - 0.05, near + 0.1, 1e-4).with_context(|| format!("the {} peak at VDS {} mV", variant.tag(), vds * 1e3))
}

// Write a curve as the point pairs of a pwl() over the gate voltage, six pairs to a continuation line
fn table(points: &[super::CurvePoint], value: impl Fn(&super::CurvePoint) -> f64) -> String {
    let pairs: Vec<String> = points.iter().map(|p| format!("{:.6},{:.15e}", p.vg, value(p))).collect();
    pairs.chunks(6).map(|chunk| chunk.join(",")).collect::<Vec<_>>().join(",\n+ ")
}

/// Render the deck: each variant's ID and gm at each drain voltage as tables over the gate voltage,
/// then one gate sweep per drain voltage with the probe's own measures.
pub fn deck(root: &Path, settings: &Settings, solver: &Solver) -> Result<Deck> {
    let template_path = root.join("decks/acm.sp");
    let template_text = std::fs::read_to_string(&template_path).with_context(|| format!("deck template {} is missing", template_path.display()))?;
    let sweep = settings.sweep();
    let phi_t = solver.process.phi_t();

    let mut sources = String::new();
    let mut sweeps = String::new();
    let (mut required, mut optional) = (Vec::new(), Vec::new());
    for (index, vds) in settings.drain_voltages().iter().enumerate() {
        let mut curves = Vec::new();
        for variant in Variant::ALL {
            let points = solver.curve(variant, *vds, sweep)?;
            let name = format!("{}_{index}", variant.tag());
            let _ = writeln!(sources, "bid_{name} id_{name} 0 v = pwl(v(gate),\n+ {})", table(&points, |p| p.id));
            let _ = writeln!(sources, "bgm_{name} gm_{name} 0 v = pwl(v(gate),\n+ {})", table(&points, |p| p.gm()));
            curves.push((variant.tag().to_string(), format!("v(id_{name})"), format!("v(gm_{name})")));
        }
        let vd = vds / phi_t;
        let corrected = Levels { q1: levels::level_q1(vd)?, q05: levels::level_q05(vd)? };
        let _ = writeln!(sweeps, "\n* VDS = {} mV\ndc vg {} {} {}", vds * 1e3, sweep.start, sweep.stop, sweep.step);
        let (text, must, may) = measures::after_sweep(&curves, index, sweep, settings.sweep.window_ratio, corrected);
        sweeps.push_str(&text);
        required.extend(must);
        optional.extend(may);
    }

    let values: BTreeMap<String, String> = [("sources", sources.trim_end().to_string()), ("sweeps", sweeps.trim().to_string())]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect();
    let text = template::render("decks/acm.sp", &template_text, &values)?;
    Deck::with_optional("acm", &text, required, optional)
}

/// Assemble one variant's figures from the deck's measures.
pub fn variant_result(measures: &Measures, settings: &Settings, solver: &Solver, variant: Variant) -> Result<VariantResult> {
    let phi_t = solver.process.phi_t();
    let vds = settings.drain_voltages();
    let outcome = figures::device(measures, variant.tag(), &vds, phi_t, settings.sweep(), settings.sweep.plateau_shift_mv * 1e-3)?;
    let figures = match outcome {
        Outcome::Reported(figures) => figures,
        Outcome::NoPlateau(reason) => bail!("the {} curves gave no Vth figures: {reason}", variant.tag()),
    };
    if let Some((method, reason)) = figures.missing.first() {
        bail!("the {} curves gave no {method} figures: {reason}", variant.tag());
    }
    let exact_q1 = solver.exact_threshold(variant, 1.0)?;
    let exact_q05 = solver.exact_threshold(variant, 0.5)?;
    let exact_peak = vds.iter().map(|v| curve_peak(solver, variant, *v, exact_q05)).collect::<Result<Vec<f64>>>()?;
    let n_q1 = solver.slope_factor(variant, exact_q1)?;
    let n_q05 = solver.slope_factor(variant, exact_q05)?;
    Ok(VariantResult { variant, figures, exact_q1, exact_q05, exact_peak, n_q1, n_q05 })
}

/// HELVA's counterpart of every figure in the paper's tables, from the physical variant.
pub fn helva_figures(solver: &Solver, physical: &VariantResult, vds: &[f64]) -> Result<Figures> {
    if vds.len() != 6 {
        bail!("the paper's tables have six drain voltages, and the sweep has {}", vds.len());
    }
    for (row, drain) in paper::ROWS.iter().zip(vds) {
        let paper_mv: f64 = row.parse()?;
        if (paper_mv - drain * 1e3).abs() > 1e-9 {
            bail!("the sweep's drain voltage {} mV stands where the paper's tables have {row} mV", drain * 1e3);
        }
    }
    let mut figures = Figures::new();
    let points = &physical.figures.points;
    let mv = |v: f64| v * 1e3;
    let peak = |p: &figures::Point| p.vth_peak.context("the peak was not found");
    let peak_corrected = |p: &figures::Point| p.vth_peak_corrected().context("the peak was not found");

    // Columns per table, each a value per drain voltage
    let mut columns: Vec<(&str, &str, Vec<f64>)> = vec![
        ("table2", "vth_q1_mv", points.iter().map(|p| mv(p.vth_q1)).collect()),
        ("table2", "vth_q05_mv", points.iter().map(|p| mv(p.vth_q05)).collect()),
        ("table2", "error_q1_mv", points.iter().map(|p| mv((p.vth_q1 - physical.exact_q1).abs())).collect()),
        ("table2", "error_q05_mv", points.iter().map(|p| mv((p.vth_q05 - physical.exact_q05).abs())).collect()),
        ("table3", "level_change_milli", points.iter().map(|p| 1e3 * (p.level_q1 - 0.5)).collect()),
        ("table3", "vth_q1_mv", points.iter().map(|p| mv(p.vth_q1_corrected)).collect()),
        ("table3", "vth_q05_mv", points.iter().map(|p| mv(p.vth_q05_corrected)).collect()),
        ("table3", "error_q1_mv", points.iter().map(|p| mv((p.vth_q1_corrected - physical.exact_q1).abs())).collect()),
        ("table3", "error_q05_mv", points.iter().map(|p| mv((p.vth_q05_corrected - physical.exact_q05).abs())).collect()),
        ("table4", "shift_mv", points.iter().map(|p| mv(p.peak_shift)).collect()),
    ];
    columns.push(("table4", "vth_peak_mv", points.iter().map(|p| peak(p).map(mv)).collect::<Result<_>>()?));
    columns.push(("table4", "error_mv", points.iter().map(|p| peak(p).map(|v| mv((v - physical.exact_q05).abs()))).collect::<Result<_>>()?));
    columns.push(("table4", "vth_peak_corrected_mv", points.iter().map(|p| peak_corrected(p).map(mv)).collect::<Result<_>>()?));
    columns.push(("table4", "error_corrected_mv", points.iter().map(|p| peak_corrected(p).map(|v| mv((v - physical.exact_q05).abs()))).collect::<Result<_>>()?));

    for (source, quantity, values) in columns {
        for (row, value) in paper::ROWS.iter().zip(&values) {
            figures.insert(Key::new(source, row, quantity), *value);
        }
        let (mean, greatest) = paper::summary(&values)?;
        figures.insert(Key::new(source, "mean", quantity), mean);
        figures.insert(Key::new(source, "max", quantity), greatest);
    }

    // Equations (6) and (18) to (20)
    let phi_t = solver.process.phi_t();
    figures.insert(Key::new("eq6", "", "vth_mv"), mv(solver.process.vth_equation_6()));
    figures.insert(Key::new("eq18", "", "vth_q05_mv"), mv(physical.exact_q05));
    figures.insert(Key::new("eq18", "", "vth_q1_mv"), mv(physical.exact_q1));
    figures.insert(Key::new("eq19", "", "n_q05"), physical.n_q05);
    figures.insert(Key::new("eq19", "", "n_q1"), physical.n_q1);
    figures.insert(Key::new("eq20", "", "vth1_mv"), mv(super::classical_from_q1(physical.exact_q1, physical.n_q1, phi_t)));
    figures.insert(Key::new("eq20", "", "vth2_mv"), mv(super::classical_from_q05(physical.exact_q05, physical.n_q05, phi_t)));
    Ok(figures)
}

/// Greatest source-end charge at which the normalising window may start.
pub const WINDOW_CHARGE: f64 = 1e-5;

/// Refuse a sweep whose normalising window starts so near threshold that gm/ID there falls short of
/// its weak-inversion value, which would move every corrected crossing of the constant-n curves.
pub fn check_window(settings: &Settings, solver: &Solver) -> Result<()> {
    let start = settings.sweep.vg_start;
    for variant in Variant::ALL {
        let charge = settings.sweep.window_ratio * solver.point(variant, start, 0.0)?.q_source;
        if charge > WINDOW_CHARGE {
            bail!(
                "the sweep starts at {start} V, where the normalising window of the {} curves begins at qIS = {charge:.2e}, above {WINDOW_CHARGE:e}; start the sweep lower",
                variant.tag()
            );
        }
    }
    Ok(())
}

/// Solve, run the criteria deck and compare with the paper.
pub fn run(root: &Path, settings: &Settings, engine: &Engine) -> Result<AcmResult> {
    let paper_figures = paper::read(&root.join(&settings.paper_tables))?;
    let solver = Solver::new(settings.process.clone())?;
    check_window(settings, &solver)?;
    let deck = deck(root, settings, &solver)?;
    let measures = engine.run(&[deck]).remove(0)?;
    let physical = variant_result(&measures, settings, &solver, Variant::Physical)?;
    let constant = variant_result(&measures, settings, &solver, Variant::ConstantN)?;
    let vds = settings.drain_voltages();
    let differences = paper::compare(&paper_figures, &helva_figures(&solver, &physical, &vds)?)?;
    Ok(AcmResult { solver, vds, physical, constant, differences })
}

/// Figures for sign-off and the log, as `name = value` pairs.
pub fn figure_lines(result: &AcmResult) -> Result<Vec<(String, f64)>> {
    let mv = 1e3;
    let constant = &result.constant;
    let physical = &result.physical;
    let q1 = worst(&constant.errors_q1())?;
    let q05 = worst(&constant.errors_q05())?;
    let ground_truth = worst(&[constant.errors_q1(), constant.errors_q05()].concat())?;
    let phi_t = result.solver.process.phi_t();

    // Exact shift against equation (14) on the constant-n curves, and the found peak against the exact one on both
    let shift_residuals: Vec<f64> = result
        .vds
        .iter()
        .zip(constant.exact_shifts())
        .map(|(vds, exact)| exact - levels::peak_shift(result.solver.n_threshold, phi_t, vds / phi_t))
        .collect();
    let found: Vec<f64> = [constant, physical]
        .iter()
        .flat_map(|part| part.figures.points.iter().zip(&part.exact_peak))
        .map(|(p, exact)| p.vth_peak.map_or(f64::NAN, |v| v - exact))
        .collect();

    Ok(vec![
        ("vth_eq6_mv".into(), result.solver.process.vth_equation_6() * mv),
        ("check_point_qid".into(), levels::drain_charge(1.0, 0.5)?),
        ("check_point_level".into(), levels::level_q1(0.5)?),
        ("ground_truth_error_mv".into(), ground_truth * mv),
        ("ground_truth_error_q1_mv".into(), q1 * mv),
        ("ground_truth_error_q05_mv".into(), q05 * mv),
        ("physical_error_q1_mv".into(), worst(&physical.errors_q1())? * mv),
        ("physical_error_q05_mv".into(), worst(&physical.errors_q05())? * mv),
        ("peak_error_constant_n_mv".into(), worst(&constant.errors_peak()?)? * mv),
        ("peak_error_physical_mv".into(), worst(&physical.errors_peak()?)? * mv),
        ("peak_shift_residual_mv".into(), worst(&shift_residuals)? * mv),
        ("peak_location_error_mv".into(), worst(&found)? * mv),
        ("vth_q1_mv".into(), physical.exact_q1 * mv),
        ("vth_q05_mv".into(), physical.exact_q05 * mv),
        ("n_q1".into(), physical.n_q1),
        ("n_q05".into(), physical.n_q05),
        ("n_constant".into(), result.solver.n_threshold),
        ("gm_check_physical".into(), physical.figures.gm_error),
    ])
}

/// HELVA's own tables: a row per variant and drain voltage.
pub fn tables_csv(result: &AcmResult) -> String {
    let mut text = String::from("variant,vds_mv,level_q1,level_q05,vth_q1_mv,vth_q05_mv,vth_q1_corrected_mv,vth_q05_corrected_mv,exact_q1_mv,exact_q05_mv,vth_peak_mv,vth_peak_corrected_mv,exact_peak_mv,shift_eq14_mv,shift_exact_mv,n_from_gmid\n");
    for part in [&result.physical, &result.constant] {
        for ((point, exact_peak), shift) in part.figures.points.iter().zip(&part.exact_peak).zip(part.exact_shifts()) {
            let optional = |v: Option<f64>| v.map(|v| format!("{:.4}", v * 1e3)).unwrap_or_default();
            let _ = writeln!(
                text,
                "{},{},{:.6},{:.6},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{},{},{:.4},{:.4},{:.4},{:.5}",
                part.variant.tag(), point.vds * 1e3, point.level_q1, point.level_q05,
                point.vth_q1 * 1e3, point.vth_q05 * 1e3, point.vth_q1_corrected * 1e3, point.vth_q05_corrected * 1e3,
                part.exact_q1 * 1e3, part.exact_q05 * 1e3, optional(point.vth_peak), optional(point.vth_peak_corrected()),
                exact_peak * 1e3, point.peak_shift * 1e3, shift * 1e3, part.figures.n,
            );
        }
    }
    text
}

/// The solver's curves: a row per variant, drain voltage and gate voltage.
pub fn curves_csv(result: &AcmResult, sweep: Sweep) -> Result<String> {
    let mut text = String::from("variant,vds_mv,vg,n,q_source,q_drain,id_a,gm_over_id,gm_over_id_slope\n");
    for variant in Variant::ALL {
        for vds in &result.vds {
            for p in result.solver.curve(variant, *vds, sweep)? {
                let _ = writeln!(text, "{},{},{:.4},{:.6},{:.6e},{:.6e},{:.6e},{:.6},{:.6}", variant.tag(), vds * 1e3, p.vg, p.n, p.q_source, p.q_drain, p.id, p.gm_over_id, p.gm_over_id_slope);
            }
        }
    }
    Ok(text)
}

/// Every difference from the paper, in Markdown.
pub fn differences_md(result: &AcmResult) -> Result<String> {
    let process = &result.solver.process;
    let phi_t = process.phi_t();
    let printed_vfb = super::Process { vfb: -process.vfb, ..process.clone() };
    let at_300_k = super::Process { temp_c: 300.0 - 273.15, ..process.clone() };
    let mut text = String::new();
    let _ = writeln!(text, "# ACM solver against the first reference paper\n");
    let _ = writeln!(
        text,
        "Written by `helva acm`. The solver's physical variant (n following VG through equation (3)) is compared with \
         the paper's Tables 2 to 4 and its values (6) and (18) to (20). None of these differences is gated.\n"
    );

    // Process
    let _ = writeln!(text, "## Process\n\n| Item | Paper | HELVA | Effect |\n|---|---|---|---|");
    let _ = writeln!(text, "| VFB | 0.8 V | {} V | with +0.8 V equation (6) gives {:.1} mV |", process.vfb, printed_vfb.vth_equation_6() * 1e3);
    let _ = writeln!(text, "| mu0 | 0.*36238 m^2/Vs (text copy) | {} m^2/Vs | scales ID and IS only |", process.mu0);
    let common_oxide = super::Process { eps_ox: 3.9, ..process.clone() };
    let _ = writeln!(
        text,
        "| eps_si, eps_ox, ni | not printed | {}, {}, {:e} cm^-3 | chosen among textbook values because they give 283.6 mV through equation (6); with eps_ox = 3.9 it gives {:.1} mV |",
        process.eps_si, process.eps_ox, process.ni_per_cm3, common_oxide.vth_equation_6() * 1e3
    );
    let _ = writeln!(text, "| temperature | 27 C | {:.2} K | at 300.00 K equation (6) gives {:.2} mV |", process.temp_c + 273.15, at_300_k.vth_equation_6() * 1e3);
    let last = result.vds.last().context("no drain voltage")?;
    let _ = writeln!(
        text,
        "| n of dVG, equation (14) | n(Vth q=0.5) of (19), 1.177 | {:.4}, from the gm/ID maximum as the probe takes it | with n(Vth q=0.5) = {:.4} the shift at {} mV is {:.3} mV, not {:.3} mV |",
        result.physical.figures.n,
        result.physical.n_q05,
        last * 1e3,
        levels::peak_shift(result.physical.n_q05, phi_t, last / phi_t) * 1e3,
        levels::peak_shift(result.physical.figures.n, phi_t, last / phi_t) * 1e3
    );
    let _ = writeln!(text);

    // Tables and equations
    let _ = writeln!(text, "## Tables and equations\n\n| Source | VDS (mV) | Quantity | Paper | HELVA | HELVA - paper |\n|---|---|---|---|---|---|");
    for d in &result.differences {
        let _ = writeln!(text, "| {} | {} | {} | {} | {:.4} | {:+.4} |", d.key.source, d.key.row, d.key.quantity, d.paper, d.helva, d.difference());
    }
    let _ = writeln!(text, "\n## Largest difference of each source\n\n| Source | VDS (mV) | Quantity | HELVA - paper |\n|---|---|---|---|");
    for d in paper::worst_by_source(&result.differences) {
        let _ = writeln!(text, "| {} | {} | {} | {:+.4} |", d.key.source, d.key.row, d.key.quantity, d.difference());
    }

    // The paper's (20) from its own (18) and (19)
    let paper_value = |source: &str, quantity: &str| result.differences.iter().find(|d| d.key.source == source && d.key.quantity == quantity).map(|d| d.paper);
    if let (Some(q1), Some(q05), Some(n1), Some(n05)) = (paper_value("eq18", "vth_q1_mv"), paper_value("eq18", "vth_q05_mv"), paper_value("eq19", "n_q1"), paper_value("eq19", "n_q05")) {
        let _ = writeln!(
            text,
            "\nThe paper's own (18) and (19) give {:.2} and {:.2} mV through the definitions of its Table 1 at {:.3} mV of thermal voltage, where its (20) prints 286.7 and 285.8 mV.",
            super::classical_from_q1(q1 * 1e-3, n1, phi_t) * 1e3,
            super::classical_from_q05(q05 * 1e-3, n05, phi_t) * 1e3,
            phi_t * 1e3
        );
    }

    // Equation (14)
    let _ = writeln!(
        text,
        "\n## Equation (14) against the exact peak shift\n\nOn the constant-n curves (n = {:.4}) the peak of -d(gm/ID)/dVG, the maximum of equation (5), lies above Vth(q=0.5) by the exact shift.\n\n| VDS (mV) | Equation (14) (mV) | Exact (mV) | Exact - (14) (mV) | (14) / exact |\n|---|---|---|---|---|",
        result.solver.n_threshold
    );
    for (vds, exact) in result.vds.iter().zip(result.constant.exact_shifts()) {
        let approximate = levels::peak_shift(result.solver.n_threshold, phi_t, vds / phi_t);
        let ratio = if exact.abs() > 1e-9 { format!("{:.3}", approximate / exact) } else { "-".into() };
        let _ = writeln!(text, "| {} | {:.3} | {:.3} | {:+.3} | {ratio} |", vds * 1e3, approximate * 1e3, exact * 1e3, (exact - approximate) * 1e3);
    }

    // Residuals of HELVA's criteria
    let _ = writeln!(text, "\n## Residuals of the corrected criteria\n\n| Variant | VDS (mV) | q=1 (mV) | q=0.5 (mV) | peak (mV) |\n|---|---|---|---|---|");
    for part in [&result.constant, &result.physical] {
        let peaks = part.errors_peak()?;
        for (((vds, q1), q05), peak) in result.vds.iter().zip(part.errors_q1()).zip(part.errors_q05()).zip(peaks) {
            let _ = writeln!(text, "| {} | {} | {:+.4} | {:+.4} | {:+.4} |", part.variant.tag(), vds * 1e3, q1 * 1e3, q05 * 1e3, peak * 1e3);
        }
    }
    Ok(text)
}

/// Write tables.csv, curves.csv and differences.md under BUILD/acm.
pub fn write(build: &Path, result: &AcmResult, sweep: Sweep) -> Result<Vec<PathBuf>> {
    let folder = build.join("acm");
    std::fs::create_dir_all(&folder).with_context(|| format!("can't create {}", folder.display()))?;
    let files = [("tables.csv", tables_csv(result)), ("curves.csv", curves_csv(result, sweep)?), ("differences.md", differences_md(result)?)];
    let mut written = Vec::new();
    for (name, text) in files {
        let path = folder.join(name);
        std::fs::write(&path, text).with_context(|| format!("can't write {}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}
