// Tau explanation from the threshold probe

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::{Plan, chain};
use crate::acm;
use crate::engine::{Deck, Engine, Measures, template, write_whole};
use crate::kit::{Corner, EDGES, Kit, Polarity, Thresholds, edge_name, thermal_voltage};
use crate::table::Table;
use crate::threshold::{levels, probe};

/// A relative error is given only where tau changes by more than this share between corners.
pub const MIN_CHANGE: f64 = 1e-3;

/// Vth(q=1), n and IS of one device at one corner, as the probe's table gives them at its first drain voltage.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ProbeFigures {
    /// Corrected Vth(q=1), as a magnitude (V)
    pub vth: f64,
    pub n: f64,
    /// Specific current IS (A)
    pub specific_current: f64,
}

/// Read one device's figures from a probe table of one corner. A missing device, a device without
/// figures, a garbled row and a Vth magnitude outside 0 to VDD are errors.
pub fn probe_figures(table: &Table, corner: &Corner, device: &str, geometry: &str) -> Result<ProbeFigures> {
    let (vdd, corner) = (corner.vdd, corner.name.as_str());
    let mut first: Option<(f64, ProbeFigures)> = None;
    for row in table.rows() {
        if row.text("device")? != device || row.text("geometry")? != geometry {
            continue;
        }
        let at = format!("{} line {}", table.origin, row.line());
        if row.text("corner")? != corner {
            bail!("{at} is of corner {}, where the table should hold corner {corner}", row.text("corner")?);
        }
        let status = row.text("status")?;
        if status != "reported" {
            bail!("{at}: the probe gives {device} {geometry} no Vth figures at {corner} ({status}: {})", row.text("note")?);
        }
        let vds = row.number("vds_mv")?;
        let figures = ProbeFigures { vth: row.number("vth_q1_corrected_mv")? * 1e-3, n: row.number("n")?, specific_current: row.number("is_a")? };
        if figures.n < 1.0 || figures.specific_current <= 0.0 {
            bail!("{at}: n {} and IS {} A are not those of a device (n must be at least 1 and IS positive)", figures.n, figures.specific_current);
        }
        if figures.vth <= 0.0 || figures.vth >= vdd {
            bail!("{at}: Vth(q=1) of {} mV is no magnitude between 0 and the corner's {vdd} V", figures.vth * 1e3);
        }
        if first.is_none_or(|(least, _)| vds < least) {
            first = Some((vds, figures));
        }
    }
    first.map(|(_, figures)| figures).with_context(|| format!("{} has no row of {device} {geometry}", table.origin))
}

/// Read tau of one output edge from an effort table of one corner: inv_2's slope, given only where its fit meets the hold-out bound.
pub fn effort_tau(table: &Table, corner: &str, rising: bool) -> Result<f64> {
    let edge = edge_name(rising);
    let mut found = Vec::new();
    for row in table.rows() {
        if row.text("cell")? == chain::SHAPER && row.text("edge")? == edge {
            if row.text("corner")? != corner {
                bail!("{} line {} is of corner {}, where the table should hold corner {corner}", table.origin, row.line(), row.text("corner")?);
            }
            found.push(row.number("tau_ps")?);
        }
    }
    match found.as_slice() {
        [] => bail!("{} has no {} {edge} row, so no tau of that edge: its fit misses the hold-out bound or did not run (the misses table and log beside it say which)", table.origin, chain::SHAPER),
        [tau] if *tau > 0.0 => Ok(tau * 1e-12),
        [tau] => bail!("{} gives {} {edge} a tau of {tau} ps", table.origin, chain::SHAPER),
        _ => bail!("{} has {} {} {edge} rows", table.origin, found.len(), chain::SHAPER),
    }
}

/// Drain current at |VGS| = |VDS| = VDD by the ACM charge relation, with the pinch-off voltage
/// (VG - Vth) / n so that qIS = 1 at Vth(q=1): ID = IS [(qS^2 + 2 qS) - (qD^2 + 2 qD)], the relation
/// from which the probe takes IS.
pub fn on_current(vdd: f64, phi_t: f64, device: &ProbeFigures) -> Result<f64> {
    let q_source = acm::charge((vdd - device.vth) / (device.n * phi_t))?;
    Ok(device.specific_current * levels::current_factor(q_source, vdd / phi_t)?)
}

/// What one corner gives the explanation.
#[derive(Clone, Debug)]
pub struct CornerInputs {
    pub corner: Corner,
    pub fall: ProbeFigures,
    pub rise: ProbeFigures,
    pub tau_fall: f64,
    pub tau_rise: f64,
    /// Each device's drain current at |VGS| = |VDS| = VDD from one operating point (A)
    pub current_fall: f64,
    pub current_rise: f64,
}

impl CornerInputs {
    /// Collect one corner's inputs from its probe and effort tables and its on-current run.
    pub fn read(kit: &Kit, corner: &Corner, probe: &Table, effort: &Table, currents: &Measures) -> Result<CornerInputs> {
        let current = |name: &str| match currents.get(name) {
            Some(value) if value.is_finite() && *value > 0.0 => Ok(*value),
            Some(value) => bail!("on-current run at {} gives {name} = {value}", corner.name),
            None => bail!("on-current run at {} gives no {name}", corner.name),
        };
        let settings = &kit.tau;
        Ok(CornerInputs {
            corner: corner.clone(),
            fall: probe_figures(probe, corner, &settings.fall_device, &settings.geometry)?,
            rise: probe_figures(probe, corner, &settings.rise_device, &settings.geometry)?,
            tau_fall: effort_tau(effort, &corner.name, false)?,
            tau_rise: effort_tau(effort, &corner.name, true)?,
            current_fall: current("ion_fall")?,
            current_rise: current("ion_rise")?,
        })
    }

    pub fn device(&self, rising: bool) -> &ProbeFigures {
        if rising { &self.rise } else { &self.fall }
    }

    pub fn tau(&self, rising: bool) -> f64 {
        if rising { self.tau_rise } else { self.tau_fall }
    }

    pub fn current(&self, rising: bool) -> f64 {
        if rising { self.current_rise } else { self.current_fall }
    }

    /// The ACM on-current of the device that drives one output edge.
    pub fn acm_current(&self, rising: bool) -> Result<f64> {
        let own = self.device(rising);
        on_current(self.corner.vdd, thermal_voltage(self.corner.temp), own)
    }
}

/// The two predictions of a tau ratio.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Prediction {
    /// The ACM on-current from Vth, n and IS
    VthIs,
    /// The on-current of one operating point
    Current,
}

impl Prediction {
    pub const BOTH: [Prediction; 2] = [Prediction::VthIs, Prediction::Current];

    pub fn tag(self) -> &'static str {
        match self {
            Prediction::VthIs => "vth_is",
            Prediction::Current => "current",
        }
    }
}

/// One output edge at one corner, against the reference corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Explained {
    pub rising: bool,
    pub corner: String,
    pub measured: f64,
    pub vth_is: f64,
    pub current: f64,
}

impl Explained {
    pub fn ratio(&self, prediction: Prediction) -> f64 {
        match prediction {
            Prediction::VthIs => self.vth_is,
            Prediction::Current => self.current,
        }
    }

    pub fn error(&self, prediction: Prediction) -> Option<f64> {
        relative_error(self.ratio(prediction), self.measured)
    }

    /// The prediction nearer the measured ratio, or none where both are equally near.
    pub fn closer(&self) -> Option<Prediction> {
        let [first, second] = Prediction::BOTH.map(|p| (self.ratio(p) - self.measured).abs());
        if first < second {
            Some(Prediction::VthIs)
        } else if second < first {
            Some(Prediction::Current)
        } else {
            None
        }
    }

    pub fn name(&self) -> String {
        format!("{}_{}", edge_name(self.rising), self.corner)
    }
}

/// Error of a predicted tau ratio relative to the measured change, (predicted - measured) / (measured - 1),
/// or none where the measured change is below MIN_CHANGE and the error has no meaning.
pub fn relative_error(predicted: f64, measured: f64) -> Option<f64> {
    let change = measured - 1.0;
    (change.abs() >= MIN_CHANGE).then(|| (predicted - measured) / change)
}

/// The row on which a prediction's error is greatest in magnitude, with that error. Rows without an error are passed over.
pub fn worst(rows: &[Explained], prediction: Prediction) -> Option<(&Explained, f64)> {
    rows.iter().filter_map(|row| row.error(prediction).map(|e| (row, e))).fold(None, |worst, (row, error)| match worst {
        Some((_, greatest)) if f64::abs(greatest) >= error.abs() => worst,
        _ => Some((row, error)),
    })
}

/// Every edge at every corner but the reference, with the measured and both predicted tau ratios.
pub fn explain(inputs: &[CornerInputs], reference: &str) -> Result<Vec<Explained>> {
    let base = inputs.iter().find(|c| c.corner.name == reference).with_context(|| format!("the inputs hold no reference corner {reference}"))?;
    let mut rows = Vec::new();
    for rising in EDGES {
        let base_acm = base.corner.vdd / base.acm_current(rising)?;
        let base_current = base.corner.vdd / base.current(rising);
        for corner in inputs.iter().filter(|c| c.corner.name != reference) {
            rows.push(Explained {
                rising,
                corner: corner.corner.name.clone(),
                measured: corner.tau(rising) / base.tau(rising),
                vth_is: corner.corner.vdd / corner.acm_current(rising)? / base_acm,
                current: corner.corner.vdd / corner.current(rising) / base_current,
            });
        }
    }
    Ok(rows)
}

/// The explanation of one run: every corner's inputs and every explained edge.
pub struct Report {
    pub reference: String,
    pub inputs: Vec<CornerInputs>,
    pub rows: Vec<Explained>,
}

impl Report {
    /// Figures as `name = value` pairs: the three ratios and both errors of every edge and corner,
    /// and each prediction's worst error.
    pub fn figures(&self) -> Vec<(String, f64)> {
        let mut figures = Vec::new();
        for row in &self.rows {
            let name = row.name();
            figures.push((format!("ratio_measured_{name}"), row.measured));
            for prediction in Prediction::BOTH {
                figures.push((format!("ratio_{}_{name}", prediction.tag()), row.ratio(prediction)));
            }
            for prediction in Prediction::BOTH {
                if let Some(error) = row.error(prediction) {
                    figures.push((format!("error_{}_{name}_pct", prediction.tag()), 100.0 * error));
                }
            }
        }
        for prediction in Prediction::BOTH {
            if let Some((_, error)) = worst(&self.rows, prediction) {
                figures.push((format!("worst_error_{}_pct", prediction.tag()), 100.0 * error));
            }
        }
        figures
    }

    /// A row per edge and corner with the inputs, the ratios and the errors.
    pub fn csv(&self, kit: &Kit) -> Result<String> {
        let mut text = String::from("edge,corner,device,vdd_v,temp_c,vth_q1_mv,n,is_a,ion_acm_a,ion_op_a,tau_ps,ratio_measured,ratio_vth_is,ratio_current,error_vth_is_pct,error_current_pct,closer\n");
        for rising in EDGES {
            let device = if rising { &kit.tau.rise_device } else { &kit.tau.fall_device };
            for inputs in &self.inputs {
                let figures = inputs.device(rising);
                let row = self.rows.iter().find(|r| r.rising == rising && r.corner == inputs.corner.name);
                let percent = |p: Prediction| row.and_then(|r| r.error(p)).map(|e| format!("{:.2}", 100.0 * e)).unwrap_or_default();
                let ratios = match row {
                    Some(r) => format!("{:.4},{:.4},{:.4}", r.measured, r.vth_is, r.current),
                    None => "1,1,1".to_string(),
                };
                let closer = row.and_then(|r| r.closer()).map(|p| p.tag()).unwrap_or_default();
                let _ = writeln!(
                    text,
                    "{},{},{device},{},{},{:.4},{:.4},{:.4e},{:.4e},{:.4e},{:.4},{ratios},{},{},{closer}",
                    edge_name(rising),
                    inputs.corner.name,
                    inputs.corner.vdd,
                    inputs.corner.temp,
                    figures.vth * 1e3,
                    figures.n,
                    figures.specific_current,
                    inputs.acm_current(rising)?,
                    inputs.current(rising),
                    inputs.tau(rising) * 1e12,
                    percent(Prediction::VthIs),
                    percent(Prediction::Current),
                );
            }
        }
        Ok(text)
    }

    /// A short table for the end of a run.
    pub fn summary(&self) -> String {
        let mut text = format!("tau ratios against {}, measured and predicted (error relative to the measured change)\n", self.reference);
        let _ = writeln!(text, "  {:<5} {:<6} {:>8} {:>17} {:>17}  closer", "edge", "corner", "measured", "Vth and IS", "on-current");
        for row in &self.rows {
            let cell = |p: Prediction| match row.error(p) {
                Some(error) => format!("{:.3} ({:+.0}%)", row.ratio(p), 100.0 * error),
                None => format!("{:.3} (-)", row.ratio(p)),
            };
            let closer = row.closer().map(|p| p.tag()).unwrap_or("equal");
            let _ = writeln!(text, "  {:<5} {:<6} {:>8.3} {:>17} {:>17}  {closer}", edge_name(row.rising), row.corner, row.measured, cell(Prediction::VthIs), cell(Prediction::Current));
        }
        for prediction in Prediction::BOTH {
            match worst(&self.rows, prediction) {
                Some((row, error)) => {
                    let _ = writeln!(text, "  worst {}: {:+.1}% ({})", prediction.tag(), 100.0 * error, row.name());
                }
                None => {
                    let _ = writeln!(text, "  worst {}: none, tau changes by less than {}% everywhere", prediction.tag(), 100.0 * MIN_CHANGE);
                }
            }
        }
        text
    }
}

/// Render the on-current deck of one corner: both tau devices at |VGS| = |VDS| = VDD.
pub fn on_current_deck(root: &Path, kit: &Kit, corner: &Corner) -> Result<Deck> {
    let template_path = root.join("decks/tau.sp");
    let template_text = std::fs::read_to_string(&template_path).with_context(|| format!("deck template {} is missing", template_path.display()))?;
    let models = kit.corner_models(corner)?;
    let geometry = kit.geometries.iter().find(|g| g.name == kit.tau.geometry).with_context(|| format!("kit {} has no geometry {}", kit.name, kit.tau.geometry))?;
    let values: BTreeMap<String, String> = [
        ("corner", corner.name.clone()),
        ("fingerprint", models.fingerprint()?),
        ("models", models.deck_lines()),
        ("temp", format!("{}", corner.temp)),
        ("vdd", format!("{}", corner.vdd)),
        ("fall_device", kit.tau.fall_device.clone()),
        ("fall_width", format!("{}", geometry.width(Polarity::N))),
        ("fall_length", format!("{}", geometry.l)),
        ("rise_device", kit.tau.rise_device.clone()),
        ("rise_width", format!("{}", geometry.width(Polarity::P))),
        ("rise_length", format!("{}", geometry.l)),
    ]
    .into_iter()
    .map(|(k, v)| (k.to_string(), v))
    .collect();
    let text = template::render("decks/tau.sp", &template_text, &values)?;
    Deck::new(&format!("tau-{}", corner.name), &text, vec!["ion_fall".into(), "ion_rise".into()])
}

/// Run the probe and inv_2's effort sweep at every corner into `build/tau/`, run the on-current decks,
/// and explain tau from the tables written. After `make probe effort` every deck is in the cache.
pub fn run(root: &Path, kit: &Kit, thresholds: &Thresholds, engine: &Engine) -> Result<Report> {
    kit.check_tau()?;
    let folder = engine.build.join("tau");
    let probe_folder = folder.join("probe");
    let effort_folder = folder.join("effort");
    let names: Vec<&str> = kit.corners.iter().map(|c| c.name.as_str()).collect();

    // Probe tables
    eprintln!("tau: threshold probe at {}", names.join(", "));
    for (corner, result) in kit.corners.iter().zip(probe::run(root, kit, engine, &kit.corners, None, &probe_folder)?) {
        result.with_context(|| format!("probe at {}", corner.name))?;
    }

    // Effort tables of inv_2
    let shaper = kit.cell(chain::SHAPER)?;
    for corner in &kit.corners {
        eprintln!("tau: {} effort sweep at {}", chain::SHAPER, corner.name);
        let models = kit.corner_models(corner)?;
        let plan = Plan { kit, corner, thresholds, models: &models, folder: engine.build.join("extracted"), cells: vec![shaper] };
        let result = super::run(root, &plan, engine)?;
        super::write(&effort_folder, &result, kit, engine)?;
        if let Some(error) = result.runs.into_iter().find_map(|run| run.error) {
            return Err(error.context(format!("effort run of {} at {}", chain::SHAPER, corner.name)));
        }
    }

    // On-current runs
    eprintln!("tau: on-current at {}", names.join(", "));
    let decks = kit.corners.iter().map(|corner| on_current_deck(root, kit, corner)).collect::<Result<Vec<_>>>()?;
    let currents = engine.run(&decks);

    // Inputs, read back from the tables
    let mut inputs = Vec::new();
    for (corner, measured) in kit.corners.iter().zip(currents) {
        let measured = measured.with_context(|| format!("on-current run at {}", corner.name))?;
        let table = |folder: &Path| Table::read(&folder.join(format!("{}.csv", corner.name)));
        inputs.push(CornerInputs::read(kit, corner, &table(&probe_folder)?, &table(&effort_folder)?, &measured)?);
    }
    let rows = explain(&inputs, &kit.tau.reference)?;
    Ok(Report { reference: kit.tau.reference.clone(), inputs, rows })
}

/// Write `tau.csv` into the run's folder, and return its path.
pub fn write(build: &Path, report: &Report, kit: &Kit) -> Result<PathBuf> {
    let path = build.join("tau").join("tau.csv");
    write_whole(&path, &report.csv(kit)?, &std::process::id().to_string())?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PROBE_HEADER: &str = "corner,device,geometry,vds_mv,status,vth_q1_mv,vth_q1_corrected_mv,vth_q05_mv,vth_q05_corrected_mv,vth_peak_mv,vth_peak_corrected_mv,level_q1,level_q05,peak_shift_mv,gmid_max_per_v,window_start_v,normaliser_shift_mv,gm_error,id_at_vth_q1_a,n,is_a,note";

    // Two drain voltages of nfet_01v8 min, the first given second, and one pfet without a plateau
    fn probe_table() -> String {
        format!(
            "{PROBE_HEADER}\n\
             tt,nfet_01v8,min,10,reported,750.0,749.0,0,0,0,0,0,0,0,0,0,0,0,0,1.4294,4.5592e-7,\n\
             tt,nfet_01v8,min,0.1,reported,752.1023,751.9942,0,0,0,0,0,0,0,0,0,0,0,0,1.4294,4.5592e-7,\n\
             tt,pfet_01v8,min,,no_plateau,,,,,,,,,,,,,,,,,\"gm/ID below the window exceeds its maximum, by 0.65%\"\n"
        )
    }

    fn table(text: &str) -> Table {
        Table::parse(text, "tt.csv").unwrap()
    }

    fn tt() -> Corner {
        Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    #[test]
    fn probe_figures_come_from_the_first_drain_voltage() {
        let figures = probe_figures(&table(&probe_table()), &tt(), "nfet_01v8", "min").unwrap();
        assert_eq!(figures, ProbeFigures { vth: 0.7519942, n: 1.4294, specific_current: 4.5592e-7 });
    }

    #[test]
    fn missing_or_unreported_or_garbled_device_fails() {
        let text = probe_table();
        let missing = probe_figures(&table(&text), &tt(), "pfet_01v8_hvt", "min").unwrap_err().to_string();
        assert!(missing.contains("tt.csv has no row of pfet_01v8_hvt min"), "{missing}");
        let unreported = probe_figures(&table(&text), &tt(), "pfet_01v8", "min").unwrap_err().to_string();
        assert!(unreported.contains("line 4: the probe gives pfet_01v8 min no Vth figures at tt (no_plateau: gm/ID below"), "{unreported}");
        let ss = Corner { name: "ss".into(), section: "ss".into(), vdd: 1.6, temp: 100.0 };
        let other_corner = probe_figures(&table(&text), &ss, "nfet_01v8", "min").unwrap_err().to_string();
        assert!(other_corner.contains("line 2 is of corner tt"), "{other_corner}");

        // A garbled number, a row cut short and an unphysical n
        let garbled = probe_figures(&table(&text.replace("1.4294,4.5592e-7,\n", "1.4294,4.5592e-7x,\n")), &tt(), "nfet_01v8", "min").unwrap_err().to_string();
        assert!(garbled.contains("column is_a holds \"4.5592e-7x\""), "{garbled}");
        let cut = format!("{:#}", Table::parse(&text.replace(",1.4294,4.5592e-7,\n", ",1.4294\n"), "tt.csv").unwrap_err());
        assert!(cut.contains("line 2 has 20 fields where the header has 22"), "{cut}");
        let low_n = probe_figures(&table(&text.replace("1.4294", "0.9")), &tt(), "nfet_01v8", "min").unwrap_err().to_string();
        assert!(low_n.contains("n must be at least 1"), "{low_n}");
    }

    #[test]
    fn vth_must_lie_between_zero_and_the_supply() {
        let with_vth = |millivolts: &str| {
            let text = probe_table().replace("reported,752.1023,751.9942,", &format!("reported,752.1023,{millivolts},"));
            probe_figures(&table(&text), &tt(), "nfet_01v8", "min")
        };
        assert!((with_vth("1799.9").unwrap().vth - 1.7999).abs() < 1e-12);
        assert!((with_vth("0.1").unwrap().vth - 1e-4).abs() < 1e-12);
        for bad in ["1800.1", "-751.9942", "0", "7519.942"] {
            let err = with_vth(bad).unwrap_err().to_string();
            assert!(err.contains("line 3: Vth(q=1) of") && err.contains("is no magnitude between 0 and the corner's 1.8 V"), "{bad}: {err}");
        }
    }

    const EFFORT_HEADER: &str = "corner,cell,arc,pin,when,sense,edge,g,p,slope_ps,intercept_ps,tau_ps,p_inv";

    #[test]
    fn effort_tau_of_each_edge() {
        let text = format!("{EFFORT_HEADER}\ntt,inv_2,A,A,,negative_unate,rise,1,0.48,25.8119,12.47,25.8119,0.48\ntt,inv_2,A,A,,negative_unate,fall,1,0.55,17.4915,9.65,17.4915,0.55\n");
        assert!((effort_tau(&table(&text), "tt", true).unwrap() - 25.8119e-12).abs() < 1e-18);
        assert!((effort_tau(&table(&text), "tt", false).unwrap() - 17.4915e-12).abs() < 1e-18);

        // An edge whose fit missed has no row, or an empty tau
        let missed = text.lines().take(2).collect::<Vec<_>>().join("\n");
        assert!(effort_tau(&table(&missed), "tt", false).unwrap_err().to_string().contains("no inv_2 fall row"));
        let empty = text.replace(",17.4915,0.55", ",,");
        assert!(effort_tau(&table(&empty), "tt", false).unwrap_err().to_string().contains("column tau_ps holds \"\""));
        assert!(effort_tau(&table(&text), "ss", true).unwrap_err().to_string().contains("is of corner tt"));
    }

    // The ACM on-current by hand, nfet_01v8 min at tt: x = (1.8 - 0.7519942) / (1.4294 x 0.0256926) = 28.5366.
    // qS solves q + ln q = 29.5366 (Newton's method): qS = 26.2682. qD solves q + ln q = 29.5366 - 70.0591,
    // so qD = e^-40.52 = 2.5e-18. ID = 4.5592e-7 (26.2682^2 + 2 x 26.2682) = 3.3855e-4 A.
    #[test]
    fn on_current_by_hand() {
        let device = ProbeFigures { vth: 0.7519942, n: 1.4294, specific_current: 4.5592e-7 };
        let phi_t = thermal_voltage(25.0);
        let hand = 3.3855e-4;
        let close = |value: f64| (value / hand - 1.0).abs() < 2e-4;
        assert!(close(on_current(1.8, phi_t, &device).unwrap()));

        // A factor of 2, a swapped sign of Vth and a lost n each fall far outside the test's tolerance
        assert!(!close(2.0 * on_current(1.8, phi_t, &device).unwrap()));
        assert!(!close(on_current(1.8, phi_t, &ProbeFigures { vth: -device.vth, ..device }).unwrap()));
        assert!(!close(on_current(1.8, phi_t, &ProbeFigures { n: 1.0, ..device }).unwrap()));
    }

    #[test]
    fn on_current_is_nil_without_supply_and_grows_with_it() {
        let device = ProbeFigures { vth: 0.5, n: 1.3, specific_current: 1e-7 };
        assert!(on_current(0.0, 0.0257, &device).unwrap().abs() < 1e-30);
        assert!(on_current(1.8, 0.0257, &device).unwrap() > on_current(1.6, 0.0257, &device).unwrap());
    }

    fn row(rising: bool, corner: &str, measured: f64, vth_is: f64, current: f64) -> Explained {
        Explained { rising, corner: corner.into(), measured, vth_is, current }
    }

    #[test]
    fn error_is_relative_to_the_measured_change() {
        assert!((relative_error(1.2, 1.5).unwrap() + 0.6).abs() < 1e-12);
        assert!((relative_error(0.8, 0.9).unwrap() - 1.0).abs() < 1e-12);

        // Just past and just inside the least change
        assert!(relative_error(1.1, 1.0 + MIN_CHANGE * 1.01).is_some());
        assert!(relative_error(1.1, 1.0 + MIN_CHANGE * 0.99).is_none());
        assert!(relative_error(1.1, 1.0 - MIN_CHANGE * 0.99).is_none());
    }

    #[test]
    fn worst_error_in_either_order() {
        let small = row(false, "ss", 1.5, 1.6, 1.45);
        let large = row(true, "ff", 0.9, 0.7, 0.95);
        let flat = row(true, "ss", 1.0005, 3.0, 3.0);
        for rows in [vec![small.clone(), large.clone(), flat.clone()], vec![flat.clone(), large.clone(), small.clone()]] {
            let (at, error) = worst(&rows, Prediction::VthIs).unwrap();
            assert_eq!(at.name(), "rise_ff");
            assert!((error - 2.0).abs() < 1e-9);
            let (at, error) = worst(&rows, Prediction::Current).unwrap();
            assert_eq!(at.name(), "rise_ff");
            assert!((error + 0.5).abs() < 1e-9);
        }

        // A negative error of greater size is the worse one
        let negative = row(false, "ff", 0.5, 1.0, 0.5);
        let positive = row(false, "ss", 1.5, 1.6, 1.5);
        for rows in [vec![negative.clone(), positive.clone()], vec![positive.clone(), negative.clone()]] {
            assert_eq!(worst(&rows, Prediction::VthIs).unwrap().0.name(), "fall_ff");
        }
        assert!(worst(&[flat], Prediction::VthIs).is_none());
    }

    #[test]
    fn closer_prediction_in_either_order() {
        assert_eq!(row(false, "ss", 1.5, 1.6, 1.45).closer(), Some(Prediction::Current));
        assert_eq!(row(false, "ss", 1.5, 1.45, 1.6).closer(), Some(Prediction::VthIs));
        assert_eq!(row(false, "ss", 1.5, 1.4, 1.6).closer(), None);
    }

    fn inputs(name: &str, vdd: f64, temp: f64, tau: (f64, f64), current: (f64, f64)) -> CornerInputs {
        let device = ProbeFigures { vth: 0.75, n: 1.43, specific_current: 4.6e-7 };
        CornerInputs {
            corner: Corner { name: name.into(), section: name.into(), vdd, temp },
            fall: device,
            rise: ProbeFigures { vth: 0.7, n: 1.3, specific_current: 3e-8 },
            tau_fall: tau.0,
            tau_rise: tau.1,
            current_fall: current.0,
            current_rise: current.1,
        }
    }

    #[test]
    fn ratios_against_the_reference_corner() {
        let corners = [inputs("tt", 1.8, 25.0, (17e-12, 26e-12), (3e-4, 1.3e-4)), inputs("ss", 1.6, 100.0, (27.2e-12, 36.4e-12), (1.6e-4, 0.8e-4))];
        let rows = explain(&corners, "tt").unwrap();
        assert_eq!(rows.iter().map(Explained::name).collect::<Vec<_>>(), ["rise_ss", "fall_ss"]);
        let fall = &rows[1];
        assert!((fall.measured - 1.6).abs() < 1e-12);
        assert!((fall.current - (1.6 / 1.6e-4) / (1.8 / 3e-4)).abs() < 1e-12);
        let acm = (1.6 / corners[1].acm_current(false).unwrap()) / (1.8 / corners[0].acm_current(false).unwrap());
        assert!((fall.vth_is - acm).abs() < 1e-12);

        // The rising edge takes the pfet's figures and its own tau
        assert!((rows[0].measured - 1.4).abs() < 1e-12);
        assert!((rows[0].current - (1.6 / 0.8e-4) / (1.8 / 1.3e-4)).abs() < 1e-12);
        assert!(explain(&corners, "ff").unwrap_err().to_string().contains("no reference corner ff"));
    }

    fn kit() -> Kit {
        Kit::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), "sky130hd").unwrap()
    }

    // A probe table of both tau devices, a decoy of the other pfet, and inv_2's two edges, every figure distinct
    fn corner_tables() -> (Table, Table, Measures) {
        let probe = format!(
            "{PROBE_HEADER}\n\
             tt,nfet_01v8,min,0.1,reported,752.1,751.9942,0,0,0,0,0,0,0,0,0,0,0,0,1.4294,4.5592e-7,\n\
             tt,pfet_01v8,min,0.1,reported,650.0,649.0,0,0,0,0,0,0,0,0,0,0,0,0,1.2000,1.0000e-7,\n\
             tt,pfet_01v8_hvt,min,0.1,reported,736.3,735.9249,0,0,0,0,0,0,0,0,0,0,0,0,1.3098,2.9313e-8,\n"
        );
        let effort = format!("{EFFORT_HEADER}\ntt,inv_2,A,A,,negative_unate,rise,1,0.48,25.8119,12.47,25.8119,0.48\ntt,inv_2,A,A,,negative_unate,fall,1,0.55,17.4915,9.65,17.4915,0.55\n");
        let currents: Measures = [("ion_fall".to_string(), 2.961e-4), ("ion_rise".to_string(), 1.337e-4)].into_iter().collect();
        (Table::parse(&probe, "probe/tt.csv").unwrap(), Table::parse(&effort, "effort/tt.csv").unwrap(), currents)
    }

    #[test]
    fn each_edge_reads_its_own_device_tau_and_current() {
        let kit = kit();
        let (probe, effort, currents) = corner_tables();
        let inputs = CornerInputs::read(&kit, &tt(), &probe, &effort, &currents).unwrap();
        assert_eq!(inputs.fall, ProbeFigures { vth: 0.7519942, n: 1.4294, specific_current: 4.5592e-7 });
        assert_eq!(inputs.rise, ProbeFigures { vth: 0.7359249, n: 1.3098, specific_current: 2.9313e-8 });
        assert!((inputs.tau(false) - 17.4915e-12).abs() < 1e-18 && (inputs.tau(true) - 25.8119e-12).abs() < 1e-18);
        assert_eq!((inputs.current(false), inputs.current(true)), (2.961e-4, 1.337e-4));
        assert_eq!(inputs.device(true), &inputs.rise);

        // A missing or non-positive current fails
        for (name, value) in [("ion_rise", None), ("ion_fall", Some(0.0)), ("ion_rise", Some(-1e-4))] {
            let mut broken = currents.clone();
            match value {
                Some(value) => broken.insert(name.to_string(), value),
                None => broken.remove(name),
            };
            let err = CornerInputs::read(&kit, &tt(), &probe, &effort, &broken).unwrap_err().to_string();
            assert!(err.contains(name), "{err}");
        }
    }

    #[test]
    fn table_rows_carry_each_edges_own_figures() {
        let kit = kit();
        let (probe, effort, currents) = corner_tables();
        let base = CornerInputs::read(&kit, &tt(), &probe, &effort, &currents).unwrap();
        let mut slow = inputs("ss", 1.6, 100.0, (27.68e-12, 35.59e-12), (1.729e-4, 0.852e-4));
        slow.rise = ProbeFigures { vth: 0.6833, n: 1.3010, specific_current: 6.3271e-8 };
        let rows = explain(&[base.clone(), slow.clone()], "tt").unwrap();
        let report = Report { reference: "tt".into(), inputs: vec![base, slow], rows };
        let text = report.csv(&kit).unwrap();
        println!("{text}");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 5);
        assert!(lines[1].starts_with("rise,tt,pfet_01v8_hvt,1.8,25,735.9249,1.3098,2.9313e-8,"), "{}", lines[1]);
        assert!(lines[1].contains(",1.3370e-4,25.8119,1,1,1,,,"), "{}", lines[1]);
        assert!(lines[2].starts_with("rise,ss,pfet_01v8_hvt,1.6,100,683.3000,1.3010,6.3271e-8,"), "{}", lines[2]);
        assert!(lines[2].contains(",8.5200e-5,35.5900,1.3788,"), "{}", lines[2]);
        assert!(lines[3].starts_with("fall,tt,nfet_01v8,1.8,25,751.9942,1.4294,4.5592e-7,"), "{}", lines[3]);
        assert!(lines[4].contains(",1.7290e-4,27.6800,1.5825,"), "{}", lines[4]);
        let summary = report.summary();
        assert!(summary.contains("rise  ss") && summary.contains("fall  ss"), "{summary}");
    }
}
