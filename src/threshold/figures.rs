// Probe figures from measured crossings

use anyhow::{Result, bail};

use super::levels;
use super::measures::{PEAK_TRACK, Sweep};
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

/// Greatest of a set of values.
pub fn greatest(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        bail!("greatest of {values:?}");
    }
    Ok(values.iter().cloned().fold(f64::NEG_INFINITY, f64::max))
}

/// Whether a gm/ID maximum sits at the on end of the sweep, where no weak-inversion plateau can be.
pub fn at_on_end(at: f64, sweep: Sweep) -> bool {
    sweep.stop - at < 1.5 * sweep.step
}

/// How far the corrected Vth(q=1) and Vth(q=0.5) move when the greatest gm/ID below the window
/// replaces the window maximum as the normaliser; the plateau holds where neither moves by more than `limit`.
pub fn normaliser_shift(q1: (f64, f64), q05: (f64, f64), limit: f64) -> Result<f64, String> {
    let shift = greatest(&[(q1.0 - q1.1).abs(), (q05.0 - q05.1).abs()]).map_err(|err| err.to_string())?;
    if shift > limit {
        return Err(format!("normalising to that moves Vth by {:.2} mV", shift * 1e3));
    }
    Ok(shift)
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
    pub vth_peak: Option<f64>,
    pub peak_shift: f64,
    pub gmid_max: f64,
    pub window_start: f64,
    pub normaliser_shift: f64,
    pub gm_error: f64,
    pub id_at_vth_q1: f64,
}

impl Point {
    pub fn vth_peak_corrected(&self) -> Option<f64> {
        self.vth_peak.map(|peak| peak - self.peak_shift)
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
    /// Methods that gave no spread figures, each with the reason
    pub missing: Vec<(&'static str, String)>,
}

/// The outcome for one device: figures, or the reason there are none.
#[derive(Clone, Debug)]
pub enum Outcome {
    Reported(DeviceFigures),
    NoPlateau(String),
}

pub const METHODS: [&str; 3] = ["q1", "q05", "peak"];

struct Reader<'a> {
    measures: &'a Measures,
    suffix: String,
}

impl Reader<'_> {
    fn required(&self, name: &str) -> Result<f64> {
        let key = format!("{name}_{}", self.suffix);
        match self.measures.get(&key) {
            Some(v) if v.is_finite() => Ok(*v),
            Some(v) => bail!("measure {key} is not finite ({v})"),
            None => bail!("measure {key} is missing"),
        }
    }

    fn optional(&self, name: &str) -> Option<f64> {
        self.measures.get(&format!("{name}_{}", self.suffix)).copied()
    }

    fn flag(&self, name: &str) -> Result<bool> {
        match self.required(name)? {
            v if v == 0.0 => Ok(false),
            v if v == 1.0 => Ok(true),
            v => bail!("flag {name}_{} is {v}, not 0 or 1", self.suffix),
        }
    }
}

/// Assemble one device's figures from its measures at every drain voltage.
pub fn device(measures: &Measures, tag: &str, vds: &[f64], phi_t: f64, sweep: Sweep, shift_limit: f64) -> Result<Outcome> {
    if vds.is_empty() {
        bail!("no drain voltage is given");
    }
    let read = |index: usize| Reader { measures, suffix: format!("{tag}_{index}") };

    // Check each curve's window and normaliser before any figure
    let mut windows = Vec::new();
    for (index, drain) in vds.iter().enumerate() {
        let r = read(index);
        let at = format!("VDS {} mV", drain * 1e3);
        if !r.flag("turnon")? {
            return Ok(Outcome::NoPlateau(format!("{at}: ID never rises to the start of the normalising window")));
        }
        let (start, maximum, position) = (r.required("wlo")?, r.required("gmax")?, r.required("vmax")?);
        if at_on_end(position, sweep) || !r.flag("inside")? {
            return Ok(Outcome::NoPlateau(format!("{at}: gm/ID is greatest at the on end of the sweep ({position:.3} V)")));
        }
        if !r.flag("falls")? {
            return Ok(Outcome::NoPlateau(format!("{at}: normalised gm/ID never falls below 0.5 after its maximum")));
        }
        let mut shift = 0.0;
        if r.flag("rises")? {
            let rise = 100.0 * (r.required("gbelow")? / maximum - 1.0);
            if !r.flag("offok")? {
                return Ok(Outcome::NoPlateau(format!("{at}: gm/ID is {rise:.1}% higher below its window than in it, too high to normalise to")));
            }
            let q1 = (r.required("vq1c")?, r.required("vq1o")?);
            let q05 = (r.required("vq05c")?, r.required("vq05o")?);
            match normaliser_shift(q1, q05, shift_limit) {
                Ok(moved) => shift = moved,
                Err(reason) => return Ok(Outcome::NoPlateau(format!("{at}: gm/ID is {rise:.2}% higher below its window than in it, and {reason}"))),
            }
        }
        windows.push((start, maximum, shift));
    }

    // Slope factor from the lowest drain voltage
    let n = 1.0 / (phi_t * windows[0].1);
    let mut points = Vec::new();
    for (index, &drain) in vds.iter().enumerate() {
        let r = read(index);
        let vd = drain / phi_t;
        points.push(Point {
            vds: drain,
            level_q1: levels::level_q1(vd)?,
            level_q05: levels::level_q05(vd)?,
            vth_q1: r.required("vq1")?,
            vth_q1_corrected: r.required("vq1c")?,
            vth_q05: r.required("vq05")?,
            vth_q05_corrected: r.required("vq05c")?,
            vth_peak: r.optional("vpk"),
            peak_shift: levels::peak_shift(n, phi_t, vd),
            gmid_max: windows[index].1,
            window_start: windows[index].0,
            normaliser_shift: windows[index].2,
            gm_error: r.required("gmerr")?,
            id_at_vth_q1: r.required("idq1c")?,
        });
    }
    let mut missing = Vec::new();
    let peak_missing = peak_problem(measures, tag, vds, sweep)?;
    if let Some(reason) = &peak_missing {
        missing.push(("peak", reason.clone()));
        for point in &mut points {
            point.vth_peak = None;
        }
    }

    let first = &points[0];
    let vd0 = first.vds / phi_t;
    let specific_current = levels::specific_current(first.id_at_vth_q1, vd0)?;
    let q_drain = levels::drain_charge(1.0, vd0)?;
    let gap = first.vth_q1_corrected - first.vth_q05_corrected;
    let gap_acm = levels::acm_gap_factor() * n * phi_t;
    let gm_error = greatest(&points.iter().map(|p| p.gm_error).collect::<Vec<_>>())?;

    // Spreads over the drain sweep, uncorrected and corrected
    let column = |f: &dyn Fn(&Point) -> f64| points.iter().map(f).collect::<Vec<f64>>();
    let mut spreads = vec![
        Spread { method: "q1", uncorrected: spread(&column(&|p| p.vth_q1))?, corrected: spread(&column(&|p| p.vth_q1_corrected))? },
        Spread { method: "q05", uncorrected: spread(&column(&|p| p.vth_q05))?, corrected: spread(&column(&|p| p.vth_q05_corrected))? },
    ];
    if peak_missing.is_none() {
        let found: Vec<f64> = points.iter().filter_map(|p| p.vth_peak).collect();
        let corrected: Vec<f64> = points.iter().filter_map(|p| p.vth_peak_corrected()).collect();
        spreads.push(Spread { method: "peak", uncorrected: spread(&found)?, corrected: spread(&corrected)? });
    }
    for flat in spreads.iter().filter(|s| s.uncorrected <= 0.0) {
        missing.push((flat.method, "the uncorrected spread is zero, so no ratio exists".to_string()));
    }
    spreads.retain(|s| s.uncorrected > 0.0);

    Ok(Outcome::Reported(DeviceFigures { points, n, specific_current, q_drain, gap, gap_acm, gm_error, spreads, missing }))
}

/// Why the peak of -d(gm/ID)/dVG could not be followed over the drain sweep, if it could not.
fn peak_problem(measures: &Measures, tag: &str, vds: &[f64], sweep: Sweep) -> Result<Option<String>> {
    let mut previous: Option<f64> = None;
    for (index, drain) in vds.iter().enumerate() {
        let r = Reader { measures, suffix: format!("{tag}_{index}") };
        let at = format!("VDS {} mV", drain * 1e3);
        if !r.flag("searched")? {
            return Ok(Some(format!("{at}: the peak was not searched, because the previous one was lost or its band reaches past the window")));
        }
        let grid = r.required("vpkg")?;
        if let Some(prior) = previous {
            let edge = 1.5 * sweep.step;
            if (grid - (prior - PEAK_TRACK)).abs() < edge || (grid - (prior + PEAK_TRACK)).abs() < edge {
                return Ok(Some(format!("{at}: the peak left the {:.0} mV band around its position at the previous drain voltage", PEAK_TRACK * 1e3)));
            }
        }
        if !r.flag("peaked")? {
            return Ok(Some(format!("{at}: the second difference of gm/ID has no rising zero next to the peak")));
        }
        previous = Some(r.required("vpk")?);
    }
    Ok(None)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SWEEP: Sweep = Sweep { start: -0.3, stop: 1.8, step: 0.001 };

    #[test]
    fn spread_and_greatest_in_both_orders() {
        assert_eq!(spread(&[0.30, 0.32, 0.31]).unwrap(), 0.32 - 0.30);
        assert_eq!(spread(&[0.32, 0.30, 0.31]).unwrap(), 0.32 - 0.30);
        assert_eq!(spread(&[0.31, 0.30, 0.32]).unwrap(), 0.32 - 0.30);
        assert_eq!(spread(&[0.5]).unwrap(), 0.0);
        assert!(spread(&[]).is_err());
        assert!(spread(&[0.3, f64::NAN]).is_err());
        assert_eq!(greatest(&[1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(greatest(&[2.0, 1.0]).unwrap(), 2.0);
        assert!(greatest(&[]).is_err());
    }

    #[test]
    fn on_end_maximum() {
        assert!(at_on_end(1.7995, SWEEP));
        assert!(!at_on_end(1.7980, SWEEP));
        assert!(!at_on_end(0.1, SWEEP));
    }

    #[test]
    fn normaliser_shift_just_inside_and_past_the_limit() {
        let limit = 1e-3;
        assert!(normaliser_shift((0.5000, 0.50099), (0.4, 0.4), limit).is_ok());
        assert!(normaliser_shift((0.5000, 0.50101), (0.4, 0.4), limit).is_err());
        // The greater of the two shifts counts, in either order
        assert!(normaliser_shift((0.5, 0.5005), (0.4, 0.4012), limit).is_err());
        assert!(normaliser_shift((0.5, 0.5012), (0.4, 0.4005), limit).is_err());
        assert!(normaliser_shift((0.5, 0.5005), (0.4, 0.4009), limit).is_ok());
        assert!(normaliser_shift((0.5, 0.5009), (0.4, 0.4005), limit).is_ok());
    }

    fn synthetic(tag: &str, vds: &[f64], moved: f64, errors_rise: bool) -> Measures {
        let mut measures = Measures::new();
        for (index, drain) in vds.iter().enumerate() {
            let mut put = |name: &str, value: f64| {
                measures.insert(format!("{name}_{tag}_{index}"), value);
            };
            for flag in ["turnon", "inside", "falls", "rises", "offok", "searched", "peaked"] {
                put(flag, 1.0);
            }
            put("ioff", 1e-18);
            put("idtop", 1e-3);
            put("wlo", -0.10);
            put("vmax", -0.0995);
            put("gmax", 27.0);
            put("goff", 27.1);
            put("gbelow", 27.1);
            put("gnlow", 0.05);
            put("vq1", 0.60 + drain);
            put("vq1c", 0.60 + 0.1 * drain);
            put("vq1o", 0.60 + 0.1 * drain - moved);
            put("vq05", 0.55 + drain);
            put("vq05c", 0.55 + 0.1 * drain);
            put("vq05o", 0.55 + 0.1 * drain);
            put("vpkg", 0.57 + drain);
            put("vpk", 0.57 + drain);
            let error = if errors_rise { 3.0 + index as f64 } else { 5.0 - index as f64 };
            put("gmerr", 1e-3 * error);
            put("idq1c", 1e-7);
        }
        measures
    }

    #[test]
    fn device_without_plateau_prints_nothing_while_another_reports() {
        let vds = [1e-4, 0.01, 0.02];
        let mut measures = synthetic("good", &vds, 0.0002, true);
        measures.extend(synthetic("flat", &vds, 0.003, true));
        let phi_t = crate::kit::thermal_voltage(25.0);
        let good = device(&measures, "good", &vds, phi_t, SWEEP, 1e-3).unwrap();
        let flat = device(&measures, "flat", &vds, phi_t, SWEEP, 1e-3).unwrap();
        let Outcome::Reported(figures) = good else { panic!("good device gave no figures") };
        assert!((figures.spreads[0].ratio() - 0.1).abs() < 1e-9);
        assert_eq!(figures.spreads.len(), 3);
        let Outcome::NoPlateau(reason) = flat else { panic!("flat device reported") };
        assert!(reason.contains("moves Vth by 3.00 mV"), "{reason}");
    }

    #[test]
    fn worst_gm_error_in_both_orders() {
        let vds = [1e-4, 0.01, 0.02];
        let phi_t = crate::kit::thermal_voltage(25.0);
        for rising in [true, false] {
            let measures = synthetic("d", &vds, 0.0, rising);
            let Outcome::Reported(f) = device(&measures, "d", &vds, phi_t, SWEEP, 1e-3).unwrap() else { panic!() };
            assert!((f.gm_error - 5e-3).abs() < 1e-12, "{}", f.gm_error);
        }
    }

    #[test]
    fn lost_peak_drops_only_the_peak_figures() {
        let vds = [1e-4, 0.01, 0.02];
        let phi_t = crate::kit::thermal_voltage(25.0);
        let mut measures = synthetic("d", &vds, 0.0, true);
        // The grid peak at 10 mV sits on the upper edge of its tracking band
        measures.insert("vpkg_d_1".into(), 0.5701 + PEAK_TRACK);
        let Outcome::Reported(f) = device(&measures, "d", &vds, phi_t, SWEEP, 1e-3).unwrap() else { panic!() };
        assert_eq!(f.spreads.len(), 2);
        assert_eq!(f.missing[0].0, "peak");
        assert!(f.missing[0].1.contains("left the 25 mV band"));

        // A peak that moves within its band is kept
        let mut measures = synthetic("d", &vds, 0.0, true);
        measures.insert("vpkg_d_1".into(), 0.5701 + 0.02);
        let Outcome::Reported(f) = device(&measures, "d", &vds, phi_t, SWEEP, 1e-3).unwrap() else { panic!() };
        assert_eq!(f.spreads.len(), 3);
    }

    #[test]
    fn device_that_never_falls_or_turns_on_reports_why() {
        let vds = [1e-4];
        let phi_t = crate::kit::thermal_voltage(25.0);
        let mut measures = synthetic("d", &vds, 0.0, true);
        measures.insert("falls_d_0".into(), 0.0);
        let Outcome::NoPlateau(reason) = device(&measures, "d", &vds, phi_t, SWEEP, 1e-3).unwrap() else { panic!() };
        assert!(reason.contains("never falls below 0.5"));
        measures.insert("vmax_d_0".into(), 1.8);
        let Outcome::NoPlateau(reason) = device(&measures, "d", &vds, phi_t, SWEEP, 1e-3).unwrap() else { panic!() };
        assert!(reason.contains("on end"));
        measures.insert("vmax_d_0".into(), -0.0995);
        measures.insert("falls_d_0".into(), 1.0);
        measures.insert("offok_d_0".into(), 0.0);
        let Outcome::NoPlateau(reason) = device(&measures, "d", &vds, phi_t, SWEEP, 1e-3).unwrap() else { panic!() };
        assert!(reason.contains("too high to normalise to"), "{reason}");
        measures.insert("turnon_d_0".into(), 0.0);
        let Outcome::NoPlateau(reason) = device(&measures, "d", &vds, phi_t, SWEEP, 1e-3).unwrap() else { panic!() };
        assert!(reason.contains("never rises"));
    }

    #[test]
    fn missing_measure_or_garbled_flag_fails() {
        let vds = [1e-4, 0.01];
        let mut measures = synthetic("good", &vds, 0.0, true);
        measures.remove("vq05c_good_1");
        assert!(device(&measures, "good", &vds, 0.0257, SWEEP, 1e-3).is_err());
        let mut measures = synthetic("good", &vds, 0.0, true);
        measures.insert("falls_good_0".into(), 0.5);
        assert!(device(&measures, "good", &vds, 0.0257, SWEEP, 1e-3).is_err());
    }
}
