// Threshold probe decks and reports

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::figures::{self, DeviceFigures, METHODS, Outcome};
use super::levels;
use super::measures::{self, Levels, Sweep};
use crate::engine::{Deck, Engine, Models, template, write_whole};
use crate::kit::{Corner, Kit, Polarity, thermal_voltage};

/// One device at one geometry.
#[derive(Clone, Debug)]
pub struct Probed {
    pub device: String,
    pub geometry: String,
    pub polarity: Polarity,
    pub width: f64,
    pub length: f64,
}

impl Probed {
    pub fn tag(&self) -> String {
        format!("{}_{}", self.device, self.geometry)
    }
}

/// Every device at every geometry, in the kit's order.
pub fn probed(kit: &Kit) -> Vec<Probed> {
    let mut list = Vec::new();
    for device in &kit.devices {
        for geometry in &kit.geometries {
            list.push(Probed {
                device: device.name.clone(),
                geometry: geometry.name.clone(),
                polarity: device.polarity,
                width: geometry.width(device.polarity),
                length: geometry.l,
            });
        }
    }
    list
}

pub fn sweep(kit: &Kit, corner: &Corner) -> Sweep {
    Sweep { start: -kit.probe.vg_off_side, stop: corner.vdd, step: kit.probe.vg_step_mv * 1e-3 }
}

pub fn drain_voltages(kit: &Kit) -> Vec<f64> {
    kit.probe.vds_mv.iter().map(|mv| mv * 1e-3).collect()
}

/// Render the probe deck of one corner.
pub fn deck(root: &Path, kit: &Kit, corner: &Corner, models: &Models) -> Result<Deck> {
    let template_path = root.join("decks/probe.sp");
    let template_text = std::fs::read_to_string(&template_path).with_context(|| format!("deck template {} is missing", template_path.display()))?;
    let phi_t = thermal_voltage(corner.temp);
    let sweep = sweep(kit, corner);
    let devices = probed(kit);

    // Devices and saved vectors
    let mut device_lines = String::new();
    let mut saves = Vec::new();
    for dev in &devices {
        let tag = dev.tag();
        let (drain, gate) = match dev.polarity {
            Polarity::N => ("drain", "gate"),
            Polarity::P => ("pdrain", "pgate"),
        };
        let _ = writeln!(device_lines, "vs_{tag} s_{tag} 0 0");
        let _ = writeln!(device_lines, "x{tag} {drain} {gate} s_{tag} 0 sky130_fd_pr__{} w={} l={}", dev.device, dev.width, dev.length);
        saves.push(format!("i(vs_{tag})"));
        saves.push(format!("@{}[gm]", instance(dev)));
    }

    // One gate sweep per drain voltage, then every device's measures
    let mut sweeps = String::new();
    let mut required = Vec::new();
    let mut optional = Vec::new();
    for (index, vds) in drain_voltages(kit).iter().enumerate() {
        let vd = vds / phi_t;
        let corrected = Levels { q1: levels::level_q1(vd)?, q05: levels::level_q05(vd)? };
        let _ = writeln!(sweeps, "\n* VDS = {} mV\nalter vd dc={vds}\ndc vg {} {} {}", vds * 1e3, sweep.start, sweep.stop, sweep.step);
        let curves: Vec<(String, String, String)> = devices
            .iter()
            .map(|dev| {
                let tag = dev.tag();
                let current = format!("abs(i(vs_{tag}))");
                (tag, current, format!("abs(@{}[gm])", instance(dev)))
            })
            .collect();
        let (text, must, may) = measures::after_sweep(&curves, index, sweep, kit.probe.window_ratio, corrected);
        sweeps.push_str(&text);
        required.extend(must);
        optional.extend(may);
    }

    let values: BTreeMap<String, String> = [
        ("corner", corner.name.clone()),
        ("fingerprint", models.fingerprint()?),
        ("models", models.deck_lines()),
        ("temp", format!("{}", corner.temp)),
        ("devices", device_lines.trim_end().to_string()),
        ("saves", saves.join(" ")),
        ("sweeps", sweeps.trim().to_string()),
    ]
    .into_iter()
    .map(|(k, v)| (k.to_string(), v))
    .collect();
    let text = template::render("decks/probe.sp", &template_text, &values)?;
    Deck::with_optional(&format!("probe-{}", corner.name), &text, required, optional)
}

fn instance(dev: &Probed) -> String {
    format!("m.x{}.msky130_fd_pr__{}", dev.tag(), dev.device)
}

/// Results of one corner.
pub struct CornerResult {
    pub corner: Corner,
    pub outcomes: Vec<(Probed, Outcome)>,
}

/// Turn one corner's measures into per-device outcomes.
pub fn assemble(kit: &Kit, corner: &Corner, measures: &crate::engine::Measures) -> Result<CornerResult> {
    let phi_t = thermal_voltage(corner.temp);
    let sweep = sweep(kit, corner);
    let vds = drain_voltages(kit);
    let mut outcomes = Vec::new();
    for dev in probed(kit) {
        let outcome = figures::device(measures, &dev.tag(), &vds, phi_t, sweep, kit.probe.plateau_shift_mv * 1e-3)?;
        outcomes.push((dev, outcome));
    }
    Ok(CornerResult { corner: corner.clone(), outcomes })
}

/// Read the temperature and supply that a sign-off header sets, and check them against the kit's corner.
pub fn check_header(header: &Path, corner: &Corner) -> Result<()> {
    let text = std::fs::read_to_string(header).with_context(|| format!("header {} can't be read", header.display()))?;
    let mut temp = None;
    let mut vdd = None;
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if let Some(rest) = lower.strip_prefix(".temp") {
            temp = Some(rest.trim().parse::<f64>().with_context(|| format!("header {}: unparsed line {line:?}", header.display()))?);
        }
        if let Some(rest) = lower.strip_prefix(".param vdd") {
            let value = rest.trim().trim_start_matches('=').trim();
            vdd = Some(value.parse::<f64>().with_context(|| format!("header {}: unparsed line {line:?}", header.display()))?);
        }
    }
    let temp = temp.with_context(|| format!("header {} sets no .temp", header.display()))?;

    // Process: sign-off names it, and the kit's corner files carry it in their path
    if let Ok(process) = std::env::var("SIGNOFF_PROCESS") {
        if !process.is_empty() && process != corner.section {
            bail!("sign-off runs process {process}, but corner {} is process {}", corner.name, corner.section);
        }
    }
    for line in text.lines() {
        let Some(path) = line.split_whitespace().nth(1).filter(|_| line.trim_start().to_ascii_lowercase().starts_with(".inc")) else { continue };
        let path = path.trim_matches('"');
        let named = path.split('/').collect::<Vec<_>>().windows(2).find(|pair| pair[0] == "corners").map(|pair| pair[1].trim_end_matches(".spice").to_string());
        if let Some(named) = named {
            if named != corner.section {
                bail!("header {} includes the {named} corner's models ({path}), but corner {} is process {}", header.display(), corner.name, corner.section);
            }
        }
    }
    if (temp - corner.temp).abs() > 1e-9 {
        bail!("header {} sets .temp {temp}, but corner {} is at {} C", header.display(), corner.name, corner.temp);
    }
    if let Some(vdd) = vdd {
        if (vdd - corner.vdd).abs() > 1e-9 {
            bail!("header {} sets vdd {vdd}, but corner {} is at {} V", header.display(), corner.name, corner.vdd);
        }
    }
    Ok(())
}

/// Figures of one device as `name = value` pairs.
pub fn figure_lines(dev: &Probed, figures: &DeviceFigures) -> Vec<(String, f64)> {
    let tag = dev.tag();
    let first = &figures.points[0];
    let mut lines = Vec::new();
    for spread in &figures.spreads {
        let method = spread.method;
        lines.push((format!("spread_ratio_{method}_{tag}"), spread.ratio()));
        lines.push((format!("spread_uncorrected_{method}_{tag}_mv"), spread.uncorrected * 1e3));
        lines.push((format!("spread_corrected_{method}_{tag}_mv"), spread.corrected * 1e3));
    }
    lines.push((format!("vth_q1_{tag}_mv"), first.vth_q1_corrected * 1e3));
    lines.push((format!("vth_q05_{tag}_mv"), first.vth_q05_corrected * 1e3));
    if let Some(peak) = first.vth_peak_corrected() {
        lines.push((format!("vth_peak_{tag}_mv"), peak * 1e3));
    }
    lines.push((format!("n_{tag}"), figures.n));
    lines.push((format!("is_{tag}_na"), figures.specific_current * 1e9));
    lines.push((format!("qid_{tag}"), figures.q_drain));
    lines.push((format!("gap_{tag}_mv"), figures.gap * 1e3));
    lines.push((format!("gap_acm_{tag}_mv"), figures.gap_acm * 1e3));
    lines.push((format!("gm_error_{tag}"), figures.gm_error));
    lines
}

/// The CSV of one corner: a row per device, geometry and drain voltage.
pub fn csv(result: &CornerResult) -> String {
    const HEADER: &str = "corner,device,geometry,vds_mv,status,vth_q1_mv,vth_q1_corrected_mv,vth_q05_mv,vth_q05_corrected_mv,vth_peak_mv,vth_peak_corrected_mv,level_q1,level_q05,peak_shift_mv,gmid_max_per_v,window_start_v,normaliser_shift_mv,gm_error,id_at_vth_q1_a,n,is_a,note";
    let mut text = format!("{HEADER}\n");
    for (dev, outcome) in &result.outcomes {
        match outcome {
            Outcome::Reported(f) => {
                let millivolts = |v: Option<f64>| v.map(|v| format!("{:.4}", v * 1e3)).unwrap_or_default();
                let note = f.missing.iter().map(|(method, why)| format!("no {method} figures: {why}")).collect::<Vec<_>>().join("; ");
                let note = if note.is_empty() { note } else { format!("\"{}\"", note.replace('"', "'")) };
                for p in &f.points {
                    let _ = writeln!(
                        text,
                        "{},{},{},{},reported,{:.4},{:.4},{:.4},{:.4},{},{},{:.6},{:.6},{:.4},{:.4},{:.4},{:.4},{:.3e},{:.4e},{:.4},{:.4e},{}",
                        result.corner.name, dev.device, dev.geometry, p.vds * 1e3,
                        p.vth_q1 * 1e3, p.vth_q1_corrected * 1e3, p.vth_q05 * 1e3, p.vth_q05_corrected * 1e3,
                        millivolts(p.vth_peak), millivolts(p.vth_peak_corrected()), p.level_q1, p.level_q05, p.peak_shift * 1e3,
                        p.gmid_max, p.window_start, p.normaliser_shift * 1e3, p.gm_error, p.id_at_vth_q1, f.n, f.specific_current, note,
                    );
                }
            }
            Outcome::NoPlateau(reason) => {
                // Leave every figure column empty: all but the five leading ones and the note
                let empty = ",".repeat(HEADER.split(',').count() - 5);
                let _ = writeln!(text, "{},{},{},,no_plateau{empty}\"{}\"", result.corner.name, dev.device, dev.geometry, reason.replace('"', "'"));
            }
        }
    }
    text
}

/// The table of one corner: a row per device and geometry, with Vth at the first and last drain
/// voltage as uncorrected/corrected, the three spread ratios and the verdict.
pub fn summary(result: &CornerResult) -> String {
    let millivolts = |vds: f64| format!("{:.1}", vds * 1e3).trim_end_matches(".0").to_string();
    let ends = result.outcomes.iter().find_map(|(_, outcome)| match outcome {
        Outcome::Reported(f) => Some((f.points.first()?.vds, f.points.last()?.vds)),
        Outcome::NoPlateau(_) => None,
    });
    let (first, last) = match ends {
        Some((first, last)) => (format!("{} mV", millivolts(first)), format!("{} mV", millivolts(last))),
        None => ("first".to_string(), "last".to_string()),
    };

    // Title and column names
    let mut text = format!("corner {}: Vth in mV as uncorrected/corrected, ratio of corrected to uncorrected spread\n", result.corner.name);
    let _ = write!(text, "  {:<14} {:<8}", "device", "geometry");
    for method in METHODS {
        let _ = write!(text, " {:>13} {:>13}", format!("{method} {first}"), format!("{method} {last}"));
    }
    for method in METHODS {
        let _ = write!(text, " {:>10}", format!("{method} ratio"));
    }
    text.push_str("  verdict\n");

    for (dev, outcome) in &result.outcomes {
        let _ = write!(text, "  {:<14} {:<8}", dev.device, dev.geometry);
        let figures = match outcome {
            Outcome::Reported(figures) => figures,
            Outcome::NoPlateau(reason) => {
                text.push_str(&format!(" {:>13}", "-").repeat(2 * METHODS.len()));
                text.push_str(&format!(" {:>10}", "-").repeat(METHODS.len()));
                let _ = writeln!(text, "  no Vth figures, because {reason}");
                continue;
            }
        };

        // Vth at both ends of the drain sweep
        for method in METHODS {
            for point in [figures.points.first(), figures.points.last()] {
                let cell = point.and_then(|p| vth_pair(p, method)).map(|(plain, corrected)| format!("{:.1}/{:.1}", plain * 1e3, corrected * 1e3));
                let _ = write!(text, " {:>13}", cell.unwrap_or_else(|| "-".to_string()));
            }
        }

        // Ratios, then the verdict
        for method in METHODS {
            let ratio = figures.spreads.iter().find(|s| s.method == method).map(|s| format!("{:.3}", s.ratio()));
            let _ = write!(text, " {:>10}", ratio.unwrap_or_else(|| "-".to_string()));
        }
        let _ = writeln!(text, "  {}", verdict(figures));
    }
    text
}

// Uncorrected and corrected Vth of one method at one drain voltage
fn vth_pair(point: &figures::Point, method: &str) -> Option<(f64, f64)> {
    match method {
        "q1" => Some((point.vth_q1, point.vth_q1_corrected)),
        "q05" => Some((point.vth_q05, point.vth_q05_corrected)),
        "peak" => Some((point.vth_peak?, point.vth_peak_corrected()?)),
        _ => None,
    }
}

// Pass where every method's spread ratio is below 1; otherwise the methods that miss, and those that
// gave no ratio with the reason
/// Greatest spread ratio that passes, the specification's limit of the threshold probe's rows.
pub const SPREAD_LIMIT: f64 = 0.999;

fn verdict(figures: &DeviceFigures) -> String {
    let mut misses = Vec::new();
    let mut absent = Vec::new();
    for method in METHODS {
        match figures.spreads.iter().find(|s| s.method == method) {
            // A NaN ratio compares false, so it misses rather than passes
            Some(spread) if spread.ratio() <= SPREAD_LIMIT => {}
            Some(_) => misses.push(method),
            None => {
                let reason = figures.missing.iter().find(|(m, _)| *m == method).map(|(_, why)| why.as_str()).unwrap_or("it was not computed");
                absent.push(format!("no {method} ratio, because {reason}"));
            }
        }
    }
    let mut parts = Vec::new();
    if !misses.is_empty() {
        parts.push(format!("miss {}", misses.join(", ")));
    }
    parts.extend(absent);
    if parts.is_empty() { "pass".to_string() } else { parts.join("; ") }
}

/// Run the probe at some corners and write `CORNER.csv` for each into `out_dir`.
pub fn run(root: &Path, kit: &Kit, engine: &Engine, corners: &[Corner], header: Option<&Path>, out_dir: &Path) -> Result<Vec<Result<CornerResult>>> {
    let mut decks = Vec::new();
    for corner in corners {
        let models = match header {
            Some(file) => {
                check_header(file, corner)?;
                Models::Include { file: std::path::absolute(file)? }
            }
            None => kit.corner_models(corner)?,
        };
        decks.push(deck(root, kit, corner, &models)?);
    }

    std::fs::create_dir_all(out_dir).with_context(|| format!("can't create {}", out_dir.display()))?;
    let unique = std::process::id().to_string();
    let mut results = Vec::new();
    for (corner, measured) in corners.iter().zip(engine.run(&decks)) {
        let result = measured.and_then(|measures| assemble(kit, corner, &measures));
        if let Ok(result) = &result {
            let path: PathBuf = out_dir.join(format!("{}.csv", corner.name));
            write_whole(&path, &csv(result), &unique)?;
        }
        results.push(result);
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(name: &str, temp: f64, vdd: f64) -> Corner {
        Corner { name: name.into(), section: name.into(), vdd, temp }
    }

    // A device whose uncorrected Vth rises by 30 mV from 0.1 to 50 mV, with the given spread ratios
    fn reported(name: &str, ratios: [f64; 3]) -> (Probed, Outcome) {
        let point = |vds: f64, moved: f64| figures::Point {
            vds,
            level_q1: 1.0,
            level_q05: 0.5,
            vth_q1: 0.6 + moved,
            vth_q1_corrected: 0.6,
            vth_q05: 0.55 + moved,
            vth_q05_corrected: 0.55,
            vth_peak: Some(0.57 + moved),
            peak_shift: 0.5 * moved,
            gmid_max: 27.0,
            window_start: -0.1,
            normaliser_shift: 0.0,
            gm_error: 1e-3,
            id_at_vth_q1: 1e-7,
        };
        let spreads = METHODS.iter().zip(ratios).map(|(&method, ratio)| figures::Spread { method, uncorrected: 0.03, corrected: 0.03 * ratio }).collect();
        let figures = DeviceFigures { points: vec![point(1e-4, 0.0), point(0.05, 0.03)], n: 1.4, specific_current: 1e-7, q_drain: 1.0, gap: 0.05, gap_acm: 0.05, gm_error: 1e-3, spreads, missing: Vec::new() };
        let dev = Probed { device: name.into(), geometry: "long".into(), polarity: Polarity::N, width: 32.0, length: 3.2 };
        (dev, Outcome::Reported(figures))
    }

    fn row<'a>(text: &'a str, device: &str) -> &'a str {
        text.lines().find(|line| line.split_whitespace().next() == Some(device)).unwrap_or_else(|| panic!("no row of {device} in\n{text}"))
    }

    #[test]
    fn summary_gives_each_device_its_verdict() {
        let mut lost = reported("lost", [0.2, 0.3, 0.5]);
        if let Outcome::Reported(f) = &mut lost.1 {
            f.spreads.pop();
            f.missing.push(("peak", "the peak left its band".into()));
            f.points.iter_mut().for_each(|p| p.vth_peak = None);
        }
        let flat = Probed { device: "flat".into(), geometry: "min".into(), polarity: Polarity::P, width: 1.0, length: 0.15 };
        let outcomes = vec![
            reported("good", [0.101, 0.205, 0.999]),
            reported("late", [0.5, 1.2, 0.4]),
            reported("early", [1.2, 0.5, 0.4]),
            reported("edge", [0.5, 0.4, 0.9991]),
            lost,
            (flat, Outcome::NoPlateau("VDS 0.1 mV: gm/ID is greatest at the on end of the sweep (1.800 V)".into())),
        ];
        let text = summary(&CornerResult { corner: corner("tt", 25.0, 1.8), outcomes });
        eprintln!("{text}");

        // Columns name both ends of the drain sweep
        assert!(text.starts_with("corner tt:"), "{text}");
        assert!(text.contains("q1 0.1 mV") && text.contains("peak 50 mV") && text.contains("q05 ratio"), "{text}");

        // Vth as uncorrected/corrected, ratios to three decimals
        let good = row(&text, "good");
        assert!(good.contains(" 600.0/600.0 ") && good.contains(" 630.0/600.0 ") && good.contains(" 600.0/585.0 "), "{good}");
        assert!(good.contains(" 0.101 ") && good.contains(" 0.205 ") && good.ends_with("  pass"), "{good}");

        // The ratio that misses is named, in either order, and one just past the limit misses
        assert!(row(&text, "late").ends_with("  miss q05"), "{text}");
        assert!(row(&text, "early").ends_with("  miss q1"), "{text}");
        assert!(row(&text, "edge").ends_with("  miss peak"), "{text}");

        // A lost peak or a device without figures says why, and is no pass
        let lost = row(&text, "lost");
        assert!(lost.ends_with("  no peak ratio, because the peak left its band"), "{lost}");
        assert_eq!(lost.matches(" -").count(), 3, "{lost}");
        let flat = row(&text, "flat");
        assert!(flat.ends_with("  no Vth figures, because VDS 0.1 mV: gm/ID is greatest at the on end of the sweep (1.800 V)"), "{flat}");
        assert!(!flat.contains("pass"));
    }

    #[test]
    fn summary_names_every_miss_and_a_ratio_that_is_not_a_number() {
        let (_, Outcome::Reported(mut f)) = reported("d", [1.5, 1.01, 0.2]) else { panic!() };
        assert_eq!(verdict(&f), "miss q1, q05");
        f.spreads[2].corrected = f64::NAN;
        assert_eq!(verdict(&f), "miss q1, q05, peak");

        // A method in neither list is reported as not computed
        f.spreads.remove(0);
        assert_eq!(verdict(&f), "miss q05, peak; no q1 ratio, because it was not computed");
    }

    #[test]
    fn header_of_another_process_is_refused() {
        let dir = std::env::temp_dir().join(format!("helva-header-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let header = dir.join("header.spice");
        let text = "* ss\n.include /pdk/combined/continuous/models_fet.spice\n.include /pdk/combined/corners/tt.spice\n.temp 100\n.param vdd=1.6\n";
        std::fs::write(&header, text).unwrap();
        let err = check_header(&header, &corner("ss", 100.0, 1.6)).unwrap_err().to_string();
        assert!(err.contains("includes the tt corner's models"), "{err}");

        // The same header names the right corner's files
        std::fs::write(&header, text.replace("corners/tt.spice", "corners/ss.spice")).unwrap();
        check_header(&header, &corner("ss", 100.0, 1.6)).unwrap();
        assert!(check_header(&header, &corner("ss", 100.0, 1.8)).is_err());
        assert!(check_header(&dir.join("none.spice"), &corner("ss", 100.0, 1.6)).is_err());
    }

    #[test]
    fn summary_limit_is_the_specification_s() {
        #[derive(serde::Deserialize)]
        struct Limits {
            spec: Vec<toml::Value>,
        }
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("signoff/helva.limits.toml")).unwrap();
        let limits: Limits = toml::from_str(&text).unwrap();
        let spreads: Vec<&toml::Value> = limits.spec.iter().filter(|row| row["name"].as_str().is_some_and(|name| name.starts_with("vth_spread_"))).collect();
        assert_eq!(spreads.len(), 24);
        for row in spreads {
            assert_eq!(row["max"].as_float(), Some(SPREAD_LIMIT), "{row:?}");
        }
    }
}
