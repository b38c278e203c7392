// Probe figures from measured crossings

use anyhow::{Result, bail};

use super::levels;
use super::measures::Sweep;
use crate::engine::Measures;

/// Greatest minus least of a set of values.
pub fn spread(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("spread of no values");
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("spread over a value that is not finite ({bad})");
    }
    let greatest = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let least = values.iter().cloned().fold(f64::INFINITY, f64::min);
    Ok(greatest - least)
}

/// Whether the gm/ID maximum of one curve is a weak-inversion plateau above the leakage floor.
/// At the on end of the window it is not. At the low end it is only where gm/ID rises by no more
/// than `rise` from there to the off end of the sweep, because the curve then has flattened.
pub fn plateau(window_start: f64, at: f64, maximum: f64, off_end: f64, sweep: Sweep, rise: f64) -> Result<(), String> {
    let edge = 1.5 * sweep.step;
    if sweep.stop - at < edge {
        return Err(format!("gm/ID is greatest at the on end of the sweep ({at:.3} V)"));
    }
    if at - window_start < edge && off_end > maximum * (1.0 + rise) {
        return Err(format!(
            "gm/ID is greatest at the low end of its window ({at:.3} V) and still rises {:.1}% towards the off end",
            100.0 * (off_end / maximum - 1.0)
        ));
    }
    Ok(())
}

/// One drain voltage of one device.
#[derive(Clone, Debug)]
pub struct Point {
    pub vds: f64,
    pub level_q1: f64,
    pub level_q05: f64,
    pub vth_q1: f64,
    pub vth_q1_corrected: f64,
    pub vth_q05: f64,
    pub vth_q05_corrected: f64,
    pub vth_peak: f64,
    pub peak_shift: f64,
    pub gmid_max: f64,
    pub window_start: f64,
    pub gm_error: f64,
    pub id_at_vth_q1: f64,
}

impl Point {
    pub fn vth_peak_corrected(&self) -> f64 {
        self.vth_peak - self.peak_shift
    }
}

/// Spread of one method over the drain sweep.
#[derive(Clone, Debug)]
pub struct Spread {
    pub method: &'static str,
    pub uncorrected: f64,
    pub corrected: f64,
}

impl Spread {
    pub fn ratio(&self) -> f64 {
        self.corrected / self.uncorrected
    }
}

/// Figures of one device and geometry at one corner.
#[derive(Clone, Debug)]
pub struct DeviceFigures {
    pub points: Vec<Point>,
    pub n: f64,
    pub specific_current: f64,
    pub q_drain: f64,
    pub gap: f64,
    pub gap_acm: f64,
    pub gm_error: f64,
    pub spreads: Vec<Spread>,
}

/// The outcome for one device: figures, or the reason there are none.
#[derive(Clone, Debug)]
pub enum Outcome {
    Reported(DeviceFigures),
    NoPlateau(String),
}

pub const METHODS: [&str; 3] = ["q1", "q05", "peak"];

fn get(measures: &Measures, name: &str) -> Result<f64> {
    match measures.get(name) {
        Some(v) if v.is_finite() => Ok(*v),
        Some(v) => bail!("measure {name} is not finite ({v})"),
        None => bail!("measure {name} is missing"),
    }
}

/// Assemble one device's figures from its measures at every drain voltage.
pub fn device(measures: &Measures, tag: &str, vds: &[f64], phi_t: f64, sweep: Sweep, rise: f64) -> Result<Outcome> {
    if vds.is_empty() {
        bail!("no drain voltage is given");
    }

    // Check each curve's window before any figure
    let mut raw = Vec::new();
    for (index, _) in vds.iter().enumerate() {
        let m = |name: &str| get(measures, &format!("{name}_{tag}_{index}"));
        let (start, at, maximum, off_end) = (m("wlo")?, m("vmax")?, m("gmax")?, m("goff")?);
        if let Err(reason) = plateau(start, at, maximum, off_end, sweep, rise) {
            return Ok(Outcome::NoPlateau(format!("VDS {} mV: {reason}", vds[index] * 1e3)));
        }
        raw.push((start, maximum));
    }

    // Slope factor and specific current from the lowest drain voltage
    let n = 1.0 / (phi_t * raw[0].1);
    let mut points = Vec::new();
    for (index, &drain) in vds.iter().enumerate() {
        let m = |name: &str| get(measures, &format!("{name}_{tag}_{index}"));
        let vd = drain / phi_t;
        points.push(Point {
            vds: drain,
            level_q1: levels::level_q1(vd)?,
            level_q05: levels::level_q05(vd)?,
            vth_q1: m("vq1")?,
            vth_q1_corrected: m("vq1c")?,
            vth_q05: m("vq05")?,
            vth_q05_corrected: m("vq05c")?,
            vth_peak: m("vpk")?,
            peak_shift: levels::peak_shift(n, phi_t, vd),
            gmid_max: raw[index].1,
            window_start: raw[index].0,
            gm_error: m("gmerr")?,
            id_at_vth_q1: m("idq1c")?,
        });
    }

    let first = &points[0];
    let vd0 = first.vds / phi_t;
    let specific_current = levels::specific_current(first.id_at_vth_q1, vd0)?;
    let q_drain = levels::drain_charge(1.0, vd0)?;
    let gap = first.vth_q1_corrected - first.vth_q05_corrected;
    let gap_acm = levels::acm_gap_factor() * n * phi_t;
    let gm_error = points.iter().map(|p| p.gm_error).fold(f64::NEG_INFINITY, f64::max);

    // Spreads over the drain sweep, uncorrected and corrected
    let column = |f: &dyn Fn(&Point) -> f64| points.iter().map(f).collect::<Vec<f64>>();
    let spreads = vec![
        Spread { method: "q1", uncorrected: spread(&column(&|p| p.vth_q1))?, corrected: spread(&column(&|p| p.vth_q1_corrected))? },
        Spread { method: "q05", uncorrected: spread(&column(&|p| p.vth_q05))?, corrected: spread(&column(&|p| p.vth_q05_corrected))? },
        Spread { method: "peak", uncorrected: spread(&column(&|p| p.vth_peak))?, corrected: spread(&column(&|p| p.vth_peak_corrected()))? },
    ];
    if let Some(flat) = spreads.iter().find(|s| s.uncorrected <= 0.0) {
        bail!("device {tag}: the uncorrected {} spread is zero, so no ratio exists", flat.method);
    }

    Ok(Outcome::Reported(DeviceFigures { points, n, specific_current, q_drain, gap, gap_acm, gm_error, spreads }))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SWEEP: Sweep = Sweep { start: -0.3, stop: 1.8, step: 0.001 };

    #[test]
    fn spread_in_both_orders() {
        assert_eq!(spread(&[0.30, 0.32, 0.31]).unwrap(), 0.32 - 0.30);
        assert_eq!(spread(&[0.32, 0.30, 0.31]).unwrap(), 0.32 - 0.30);
        assert_eq!(spread(&[0.31, 0.30, 0.32]).unwrap(), 0.32 - 0.30);
        assert_eq!(spread(&[0.5]).unwrap(), 0.0);
        assert!(spread(&[]).is_err());
        assert!(spread(&[0.3, f64::NAN]).is_err());
    }

    #[test]
    fn interior_maximum_is_a_plateau() {
        assert!(plateau(0.10, 0.20, 27.0, 20.0, SWEEP, 0.01).is_ok());
    }

    #[test]
    fn low_end_maximum_just_inside_and_past_the_rise() {
        // 0.9% rise to the off end passes, 1.1% fails
        assert!(plateau(0.1000, 0.1005, 27.0, 27.0 * 1.009, SWEEP, 0.01).is_ok());
        let reason = plateau(0.1000, 0.1005, 27.0, 27.0 * 1.011, SWEEP, 0.01).unwrap_err();
        assert!(reason.contains("still rises 1.1%"), "{reason}");
        // A lower off end means the curve turned over below the window
        assert!(plateau(0.1000, 0.1005, 27.0, 25.0, SWEEP, 0.01).is_ok());
    }

    #[test]
    fn on_end_maximum_is_no_plateau() {
        assert!(plateau(0.10, 1.7995, 27.0, 1.0, SWEEP, 0.01).is_err());
        assert!(plateau(0.10, 1.7980, 27.0, 1.0, SWEEP, 0.01).is_ok());
    }

    fn synthetic(tag: &str, vds: &[f64], off_end: f64) -> Measures {
        let mut measures = Measures::new();
        for (index, drain) in vds.iter().enumerate() {
            let mut put = |name: &str, value: f64| {
                measures.insert(format!("{name}_{tag}_{index}"), value);
            };
            put("wlo", -0.10);
            put("vmax", -0.0995);
            put("gmax", 27.0);
            put("goff", off_end);
            put("vq1", 0.60 + drain);
            put("vq1c", 0.60 + 0.1 * drain);
            put("vq05", 0.55 + drain);
            put("vq05c", 0.55 + 0.1 * drain);
            put("vpk", 0.55 + drain);
            put("gmerr", 1e-3 * (index as f64 + 1.0));
            put("idq1c", 1e-7);
        }
        measures
    }

    #[test]
    fn device_without_plateau_prints_nothing_while_another_reports() {
        let vds = [1e-4, 0.01, 0.02];
        let mut measures = synthetic("good", &vds, 27.0);
        measures.extend(synthetic("flat", &vds, 28.0));
        let phi_t = crate::kit::thermal_voltage(25.0);
        let good = device(&measures, "good", &vds, phi_t, SWEEP, 0.01).unwrap();
        let flat = device(&measures, "flat", &vds, phi_t, SWEEP, 0.01).unwrap();
        let Outcome::Reported(figures) = good else { panic!("good device gave no figures") };
        assert!((figures.spreads[0].ratio() - 0.1).abs() < 1e-9);
        assert!((figures.gm_error - 3e-3).abs() < 1e-15);
        let Outcome::NoPlateau(reason) = flat else { panic!("flat device reported") };
        assert!(reason.contains("still rises"), "{reason}");
    }

    #[test]
    fn missing_measure_fails() {
        let vds = [1e-4, 0.01];
        let mut measures = synthetic("good", &vds, 27.0);
        measures.remove("vq05c_good_1");
        assert!(device(&measures, "good", &vds, 0.0257, SWEEP, 0.01).is_err());
    }
}
