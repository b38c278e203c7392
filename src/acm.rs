// ACM solver

pub mod paper;
pub mod run;

use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

use crate::kit::thermal_voltage;
use crate::threshold::levels;
use crate::threshold::measures::Sweep;

/// Elementary charge (C).
pub const CHARGE: f64 = 1.602_176_634e-19;
/// Vacuum permittivity (F/m).
pub const EPSILON_0: f64 = 8.854_187_812_8e-12;

/// The first reference paper's process and device (section II.B), with the constants that it does not print.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Process {
    /// Acceptor doping (cm^-3)
    pub na_per_cm3: f64,
    pub tox_nm: f64,
    /// Low-field mobility (m^2/Vs)
    pub mu0: f64,
    pub vfb: f64,
    pub w_um: f64,
    pub l_um: f64,
    pub temp_c: f64,
    /// Relative permittivity of silicon
    pub eps_si: f64,
    /// Relative permittivity of the gate oxide
    pub eps_ox: f64,
    /// Intrinsic carrier density (cm^-3)
    pub ni_per_cm3: f64,
}

/// Gate sweep and drain voltages of the solver's curves.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SweepSettings {
    pub vds_mv: Vec<f64>,
    pub vg_start: f64,
    pub vg_stop: f64,
    pub vg_step_mv: f64,
    pub window_ratio: f64,
    pub plateau_shift_mv: f64,
}

/// Contents of `kit/acm.toml`.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Settings {
    pub process: Process,
    pub sweep: SweepSettings,
    /// The paper's tables, relative to the project root
    pub paper_tables: PathBuf,
}

impl Settings {
    pub fn load(root: &Path, name: &str) -> Result<Settings> {
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("ACM settings name {name:?} is not a plain name");
        }
        let path = root.join("kit").join(format!("{name}.toml"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("ACM settings {} can't be read", path.display()))?;
        let settings: Settings = toml::from_str(&text).with_context(|| format!("ACM settings {}", path.display()))?;
        settings.check().with_context(|| format!("ACM settings {}", path.display()))?;
        Ok(settings)
    }

    fn check(&self) -> Result<()> {
        let p = &self.process;
        for (name, value) in [("na_per_cm3", p.na_per_cm3), ("tox_nm", p.tox_nm), ("mu0", p.mu0), ("w_um", p.w_um), ("l_um", p.l_um), ("eps_si", p.eps_si), ("eps_ox", p.eps_ox), ("ni_per_cm3", p.ni_per_cm3)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{name} must be positive, not {value}");
            }
        }
        if p.ni_per_cm3 >= p.na_per_cm3 {
            bail!("ni_per_cm3 must be below the doping");
        }
        let s = &self.sweep;
        if s.vds_mv.is_empty() || s.vds_mv.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
            bail!("vds_mv must list positive drain voltages");
        }
        if !(s.vg_step_mv > 0.0 && s.vg_stop > s.vg_start) {
            bail!("the gate sweep must rise in positive steps");
        }
        if s.vg_start <= p.vfb {
            bail!("the gate sweep must start above the flat-band voltage {} V", p.vfb);
        }
        Ok(())
    }

    pub fn sweep(&self) -> Sweep {
        Sweep { start: self.sweep.vg_start, stop: self.sweep.vg_stop, step: self.sweep.vg_step_mv * 1e-3 }
    }

    pub fn drain_voltages(&self) -> Vec<f64> {
        self.sweep.vds_mv.iter().map(|mv| mv * 1e-3).collect()
    }
}

impl Process {
    pub fn phi_t(&self) -> f64 {
        thermal_voltage(self.temp_c)
    }

    /// Oxide capacitance per area (F/m^2).
    pub fn cox(&self) -> f64 {
        self.eps_ox * EPSILON_0 / (self.tox_nm * 1e-9)
    }

    /// Body factor (V^0.5).
    pub fn gamma(&self) -> f64 {
        (2.0 * CHARGE * self.eps_si * EPSILON_0 * self.na_per_cm3 * 1e6).sqrt() / self.cox()
    }

    /// Fermi potential of the substrate (V).
    pub fn phi_f(&self) -> f64 {
        self.phi_t() * (self.na_per_cm3 / self.ni_per_cm3).ln()
    }

    /// Equilibrium threshold voltage by equation (6): VFB + 2 phiF + gamma sqrt(2 phiF).
    pub fn vth_equation_6(&self) -> f64 {
        let two_phi_f = 2.0 * self.phi_f();
        self.vfb + two_phi_f + self.gamma() * two_phi_f.sqrt()
    }

    /// Surface potential in weak inversion, neglecting the inversion charge: VG = VFB + phi_sa + gamma sqrt(phi_sa).
    pub fn surface_potential(&self, vg: f64) -> Result<f64> {
        if !(vg > self.vfb) {
            bail!("gate voltage {vg} V is not above the flat-band voltage {} V", self.vfb);
        }
        let gamma = self.gamma();
        let root = (gamma * gamma / 4.0 + vg - self.vfb).sqrt() - gamma / 2.0;
        Ok(root * root)
    }

    /// Slope factor n = 1 + gamma / (2 sqrt(phi_sa)).
    pub fn slope_factor(&self, vg: f64) -> Result<f64> {
        Ok(1.0 + self.gamma() / (2.0 * self.surface_potential(vg)?.sqrt()))
    }

    /// phi_0 = 2 phiF + phi_t [1 + ln(n / (n - 1))], so that VP = phi_sa - phi_0 by equation (3).
    pub fn phi_0(&self, n: f64) -> f64 {
        2.0 * self.phi_f() + self.phi_t() * (1.0 + (n / (n - 1.0)).ln())
    }

    /// Pinch-off voltage by equation (3), with n taken at the gate voltage.
    pub fn pinch_off(&self, vg: f64) -> Result<f64> {
        Ok(self.surface_potential(vg)? - self.phi_0(self.slope_factor(vg)?))
    }

    /// Specific current IS = mu n C'ox phi_t^2 W / (2 L), which turns equation (1) into IS [(qS^2 + 2 qS) - (qD^2 + 2 qD)].
    pub fn specific_current(&self, n: f64) -> f64 {
        let phi_t = self.phi_t();
        self.mu0 * n * self.cox() * phi_t * phi_t * self.w_um / (2.0 * self.l_um)
    }

    /// Gate voltage at which the physical pinch-off voltage reaches `target`, by bisection.
    pub fn gate_for_pinch_off(&self, target: f64) -> Result<f64> {
        let mut low = self.vfb + 1e-9;
        let mut high = self.vfb + 10.0;
        if !(self.pinch_off(low)? < target && self.pinch_off(high)? > target) {
            bail!("no gate voltage between {low} and {high} V gives a pinch-off voltage of {target} V");
        }
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if self.pinch_off(middle)? < target {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

/// Normalised inversion charge from the unified charge control relation q + ln q = x + 1, as q = W(e^(x+1)).
pub fn charge(x: f64) -> Result<f64> {
    let exponent = x + 1.0;
    if !exponent.is_finite() || exponent > 700.0 {
        bail!("charge relation out of range at x = {x}");
    }
    levels::lambert_w0(exponent.exp())
}

/// The two model variants.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variant {
    /// n follows VG through equation (3)
    Physical,
    /// n held at its value at threshold, where the corrected criteria are exact
    ConstantN,
}

impl Variant {
    pub const ALL: [Variant; 2] = [Variant::Physical, Variant::ConstantN];

    pub fn tag(self) -> &'static str {
        match self {
            Variant::Physical => "physical",
            Variant::ConstantN => "constant_n",
        }
    }
}

/// One gate voltage of a curve.
#[derive(Clone, Copy, Debug)]
pub struct CurvePoint {
    pub vg: f64,
    pub n: f64,
    pub q_source: f64,
    pub q_drain: f64,
    pub id: f64,
    /// Equation (4), 2 / (n phi_t (2 + qS + qD))
    pub gm_over_id: f64,
    /// Equation (5), -2 / (n phi_t)^2 (qS/(1+qS) + qD/(1+qD)) / (2 + qS + qD)^2
    pub gm_over_id_slope: f64,
}

impl CurvePoint {
    pub fn gm(&self) -> f64 {
        self.id * self.gm_over_id
    }
}

/// The paper's device with its threshold found.
#[derive(Clone, Debug)]
pub struct Solver {
    pub process: Process,
    /// Gate voltage at which qIS = 1 with VS = 0 (V)
    pub threshold: f64,
    /// Slope factor at that gate voltage
    pub n_threshold: f64,
}

impl Solver {
    pub fn new(process: Process) -> Result<Solver> {
        let threshold = process.gate_for_pinch_off(0.0)?;
        let n_threshold = process.slope_factor(threshold)?;
        Ok(Solver { process, threshold, n_threshold })
    }

    pub fn slope_factor(&self, variant: Variant, vg: f64) -> Result<f64> {
        match variant {
            Variant::Physical => self.process.slope_factor(vg),
            Variant::ConstantN => Ok(self.n_threshold),
        }
    }

    /// VP by equation (3); the constant-n variant uses its linear form (VG - Vth) / n.
    pub fn pinch_off(&self, variant: Variant, vg: f64) -> Result<f64> {
        match variant {
            Variant::Physical => self.process.pinch_off(vg),
            Variant::ConstantN => Ok((vg - self.threshold) / self.n_threshold),
        }
    }

    pub fn point(&self, variant: Variant, vg: f64, vds: f64) -> Result<CurvePoint> {
        let phi_t = self.process.phi_t();
        let n = self.slope_factor(variant, vg)?;
        let pinch_off = self.pinch_off(variant, vg)?;
        let q_source = charge(pinch_off / phi_t)?;
        let q_drain = charge((pinch_off - vds) / phi_t)?;
        let current = |q: f64| q * q + 2.0 * q;
        let id = self.process.specific_current(n) * (current(q_source) - current(q_drain));
        let sum = 2.0 + q_source + q_drain;
        let gm_over_id = 2.0 / (n * phi_t * sum);
        let gm_over_id_slope = -2.0 / (n * phi_t).powi(2) * (q_source / (1.0 + q_source) + q_drain / (1.0 + q_drain)) / (sum * sum);
        Ok(CurvePoint { vg, n, q_source, q_drain, id, gm_over_id, gm_over_id_slope })
    }

    /// dgm/ID / dVG of the curve itself, by a central difference of its closed form. Where n follows VG
    /// this differs from equation (5), which holds n constant.
    pub fn gm_over_id_derivative(&self, variant: Variant, vg: f64, vds: f64) -> Result<f64> {
        let step = 1e-5;
        let above = self.point(variant, vg + step, vds)?.gm_over_id;
        let below = self.point(variant, vg - step, vds)?.gm_over_id;
        Ok((above - below) / (2.0 * step))
    }

    /// Every sweep point of one variant at one drain voltage.
    pub fn curve(&self, variant: Variant, vds: f64, sweep: Sweep) -> Result<Vec<CurvePoint>> {
        grid(sweep)?.into_iter().map(|vg| self.point(variant, vg, vds)).collect()
    }

    /// Gate voltage at which the source-end charge qIS equals `q` with VS = 0.
    pub fn exact_threshold(&self, variant: Variant, q: f64) -> Result<f64> {
        if !(q > 0.0) {
            bail!("threshold charge must be positive, not {q}");
        }
        let pinch_off = self.process.phi_t() * (q - 1.0 + q.ln());
        match variant {
            Variant::Physical => self.process.gate_for_pinch_off(pinch_off),
            Variant::ConstantN => Ok(self.threshold + self.n_threshold * pinch_off),
        }
    }
}

/// Sweep points start + k step, up to and including the stop.
pub fn grid(sweep: Sweep) -> Result<Vec<f64>> {
    let steps = ((sweep.stop - sweep.start) / sweep.step).round();
    if !(steps >= 2.0 && steps < 1e6) || ((sweep.start + steps * sweep.step) - sweep.stop).abs() > 1e-9 {
        bail!("the sweep from {} to {} V is not a whole number of {} V steps", sweep.start, sweep.stop, sweep.step);
    }
    Ok((0..=steps as usize).map(|k| sweep.start + k as f64 * sweep.step).collect())
}

/// Abscissa of the greatest value of a function with one maximum in [low, high], by golden-section search.
/// A maximum within `edge` of either end is refused, because the true one may lie outside.
pub fn golden_maximum(function: impl Fn(f64) -> Result<f64>, low: f64, high: f64, edge: f64) -> Result<f64> {
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut a, mut b) = (low, high);
    let mut left = b - ratio * (b - a);
    let mut right = a + ratio * (b - a);
    let (mut at_left, mut at_right) = (function(left)?, function(right)?);
    while b - a > 1e-12 * (1.0 + a.abs()) {
        if at_left < at_right {
            a = left;
            left = right;
            at_left = at_right;
            right = a + ratio * (b - a);
            at_right = function(right)?;
        } else {
            b = right;
            right = left;
            at_right = at_left;
            left = b - ratio * (b - a);
            at_left = function(left)?;
        }
    }
    let found = 0.5 * (a + b);
    if found - low < edge || high - found < edge {
        bail!("the maximum lies at the edge of its search from {low} to {high} ({found})");
    }
    Ok(found)
}

/// Source-end charge at the greatest -d(gm/ID)/dVG of a constant-n curve.
pub fn exact_peak_charge(vd: f64) -> Result<f64> {
    let height = |q: f64| -> Result<f64> {
        let drain = levels::drain_charge(q, vd)?;
        Ok((q / (1.0 + q) + drain / (1.0 + drain)) / (2.0 + q + drain).powi(2))
    };
    // The maximum lies between 0.5 (vanishing VDS) and 1.5 for the sweep's drain voltages
    golden_maximum(height, 0.3, 3.0, 0.01).with_context(|| format!("peak charge at vD = {vd}"))
}

/// Exact shift of the peak of -d(gm/ID)/dVG from Vth(q=0.5) on a constant-n curve: n phi_t [ln(2 q*) + q* - 0.5].
pub fn exact_peak_shift(n: f64, phi_t: f64, vd: f64) -> Result<f64> {
    let q = exact_peak_charge(vd)?;
    Ok(n * phi_t * ((2.0 * q).ln() + q - 0.5))
}

/// Threshold by the classical definition, from a charge-based one (Table 1 of the first reference paper).
/// q=1 lies phi_t [1 + n ln(n/(n-1))] above it, and q=0.5 lies phi_t (1 + n [ln(n/(2(n-1))) - 0.5]) above it.
pub fn classical_from_q1(vth_q1: f64, n: f64, phi_t: f64) -> f64 {
    vth_q1 - phi_t * (1.0 + n * (n / (n - 1.0)).ln())
}

pub fn classical_from_q05(vth_q05: f64, n: f64, phi_t: f64) -> f64 {
    vth_q05 - phi_t * (1.0 + n * ((n / (2.0 * (n - 1.0))).ln() - 0.5))
}

/// Greatest magnitude of a set of residuals.
pub fn worst(values: &[f64]) -> Result<f64> {
    crate::threshold::figures::greatest(&values.iter().map(|v| v.abs()).collect::<Vec<_>>())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn process() -> Process {
        Settings::load(Path::new(env!("CARGO_MANIFEST_DIR")), "acm").unwrap().process
    }

    #[test]
    fn equation_6_by_hand() {
        // phi_t = 8.617333e-5 * 300.15 = 25.8649 mV
        // C'ox = 3.97 * 8.8541878e-12 / 7.8e-9 = 4.50655e-3 F/m^2
        // gamma = sqrt(2 * 1.6021766e-19 * 11.7 * 8.8541878e-12 * 6e22) / C'ox = 1.411280e-3 / 4.50655e-3 = 0.313162
        // phiF = 25.8649 mV * ln(6e16 / 1.08e10) = 25.8649 mV * 15.53031 = 0.401690 V
        // Vth = -0.8 + 0.803381 + 0.313162 * sqrt(0.803381) = -0.8 + 0.803381 + 0.280691 = 0.284072 V
        let p = process();
        assert!((p.phi_t() - 0.0258649).abs() < 1e-7, "{}", p.phi_t());
        assert!((p.cox() - 4.50655e-3).abs() < 1e-8, "{}", p.cox());
        assert!((p.gamma() - 0.313162).abs() < 1e-5, "{}", p.gamma());
        assert!((p.phi_f() - 0.401690).abs() < 1e-5, "{}", p.phi_f());
        assert!((p.vth_equation_6() - 0.284072).abs() < 1e-5, "{}", p.vth_equation_6());

        // The printed VFB of +0.8 V gives 1.884 V
        let printed = Process { vfb: 0.8, ..p.clone() };
        assert!((printed.vth_equation_6() - 1.884072).abs() < 1e-5);
    }

    #[test]
    fn threshold_sits_where_the_pinch_off_voltage_vanishes() {
        // By hand, from n = 1.166960: ln(n / (n - 1)) = ln(6.989458) = 1.944403,
        // phi_0 = 0.803381 + 25.8649 mV * 2.944403 = 0.879537 V, sqrt(phi_0) = 0.937837,
        // n = 1 + 0.313162 / (2 * 0.937837) = 1.166960, and VG = -0.8 + 0.879537 + 0.293694 = 0.373232 V
        let solver = Solver::new(process()).unwrap();
        assert!((solver.n_threshold - 1.166960).abs() < 2e-6, "{}", solver.n_threshold);
        assert!((solver.threshold - 0.373232).abs() < 2e-6, "{}", solver.threshold);
        let p = &solver.process;
        assert!((p.phi_0(1.166960) - 0.879537).abs() < 2e-6, "{}", p.phi_0(1.166960));

        // At threshold phi_sa = phi_0(n), so VG = VFB + phi_0 + gamma sqrt(phi_0)
        let phi_0 = p.phi_0(solver.n_threshold);
        let by_hand = p.vfb + phi_0 + p.gamma() * phi_0.sqrt();
        assert!((solver.threshold - by_hand).abs() < 1e-9, "{} against {by_hand}", solver.threshold);
        assert!((solver.n_threshold - (1.0 + p.gamma() / (2.0 * phi_0.sqrt()))).abs() < 1e-9);
        // The constant-n variant shares the threshold, and its q=0.5 lies n phi_t (0.5 + ln 2) below it
        let q05 = solver.exact_threshold(Variant::ConstantN, 0.5).unwrap();
        let gap = solver.n_threshold * p.phi_t() * (0.5 + std::f64::consts::LN_2);
        assert!((solver.threshold - q05 - gap).abs() < 1e-12);
        assert!((solver.exact_threshold(Variant::Physical, 1.0).unwrap() - solver.threshold).abs() < 1e-9);

        // Physical q=0.5 by fixed-point iteration on phi_sa = phi_0(n) + VP, independent of the bisection
        let target = p.phi_t() * (0.5f64.ln() - 0.5);
        let mut phi_sa = 0.8;
        for _ in 0..100 {
            let n = 1.0 + p.gamma() / (2.0 * f64::sqrt(phi_sa));
            phi_sa = p.phi_0(n) + target;
        }
        let by_iteration = p.vfb + phi_sa + p.gamma() * phi_sa.sqrt();
        let physical = solver.exact_threshold(Variant::Physical, 0.5).unwrap();
        assert!((physical - by_iteration).abs() < 1e-9, "{physical} against {by_iteration}");
        assert!((physical - q05).abs() > 1e-4, "the variants should differ at q=0.5");
    }

    #[test]
    fn closed_forms_at_threshold_by_hand() {
        // At qIS = 1 and VDS = phi_t / 2 the drain charge is W(e^0.5) = 0.766249, so with n and phi_t of the solver:
        // gm/ID = 2 / (n phi_t 3.766249), ID = IS (3 - (0.766249^2 + 2 * 0.766249)) = 0.880366 IS,
        // and d(gm/ID)/dVG = -2 / (n phi_t)^2 (0.5 + 0.766249 / 1.766249) / 3.766249^2 = -0.131668 / (n phi_t)^2
        let solver = Solver::new(process()).unwrap();
        let phi_t = solver.process.phi_t();
        let n = solver.n_threshold;
        let point = solver.point(Variant::ConstantN, solver.threshold, phi_t / 2.0).unwrap();
        assert!((point.q_source - 1.0).abs() < 1e-9);
        assert!((point.q_drain - 0.766249).abs() < 1e-6, "{}", point.q_drain);
        assert!((point.gm_over_id * n * phi_t - 2.0 / 3.766249).abs() < 1e-6);
        let is = solver.process.specific_current(n);
        assert!((point.id / is - 0.880366).abs() < 1e-6, "{}", point.id / is);
        assert!((point.gm_over_id_slope * (n * phi_t).powi(2) + 0.131668).abs() < 1e-6, "{}", point.gm_over_id_slope * (n * phi_t).powi(2));
        // IS = mu n C'ox phi_t^2 W / (2 L) with W/L = 10
        let by_hand = 0.036238 * n * 4.50655e-3 * phi_t * phi_t * 10.0 / 2.0;
        assert!((is / by_hand - 1.0).abs() < 1e-5);
    }

    #[test]
    fn slope_of_gm_over_id_is_its_derivative_at_constant_n() {
        let solver = Solver::new(process()).unwrap();
        let h = 1e-6;
        for vg in [0.30, 0.36, 0.45] {
            let below = solver.point(Variant::ConstantN, vg - h, 0.02).unwrap();
            let above = solver.point(Variant::ConstantN, vg + h, 0.02).unwrap();
            let at = solver.point(Variant::ConstantN, vg, 0.02).unwrap();
            let difference = (above.gm_over_id - below.gm_over_id) / (2.0 * h);
            assert!((difference / at.gm_over_id_slope - 1.0).abs() < 1e-5, "{vg}: {difference} against {}", at.gm_over_id_slope);
            let gm = (above.id - below.id) / (2.0 * h);
            assert!((gm / at.gm() - 1.0).abs() < 1e-5);
        }
    }

    // Equation (2) in charge units, solved for Q'I by bisection on its logarithm
    fn charge_by_bisection(process: &Process, n: f64, pinch_off: f64, channel: f64) -> f64 {
        let cox = process.cox();
        let phi_t = process.phi_t();
        let pinch_charge = -n * cox * phi_t;
        let residual = |log_charge: f64| {
            let q_i = -log_charge.exp();
            phi_t * ((pinch_charge - q_i) / (n * cox * phi_t) + (q_i / pinch_charge).ln()) - (pinch_off - channel)
        };
        let (mut low, mut high) = (-80.0, 0.0);
        for _ in 0..300 {
            let middle = 0.5 * (low + high);
            if residual(middle) < 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        -(0.5 * (low + high)).exp() / pinch_charge
    }

    #[test]
    fn charge_against_equation_2_solved_directly() {
        let settings = Settings::load(Path::new(env!("CARGO_MANIFEST_DIR")), "acm").unwrap();
        let solver = Solver::new(settings.process.clone()).unwrap();
        let sweep = settings.sweep();
        // Deep in weak inversion, near threshold, and in the last interval of the sweep
        for vg in [0.05, 0.3731, sweep.stop - 0.4 * sweep.step] {
            let point = solver.point(Variant::Physical, vg, 0.05).unwrap();
            let pinch_off = solver.process.pinch_off(vg).unwrap();
            let source = charge_by_bisection(&solver.process, point.n, pinch_off, 0.0);
            let drain = charge_by_bisection(&solver.process, point.n, pinch_off, 0.05);
            println!("VG {vg:.4} V: qS {:.6e} against {source:.6e}, qD {:.6e} against {drain:.6e}", point.q_source, point.q_drain);
            assert!((point.q_source / source - 1.0).abs() < 1e-9);
            assert!((point.q_drain / drain - 1.0).abs() < 1e-9);
        }
    }

    #[test]
    fn charge_relation_at_known_points() {
        assert!((charge(0.0).unwrap() - 1.0).abs() < 1e-14);
        // q = 0.5: 0.5 + ln 0.5 - 1 = -1.193147
        assert!((charge(-1.193_147_180_559_945).unwrap() - 0.5).abs() < 1e-12);
        // q = 2: 2 + ln 2 - 1 = 1.693147
        assert!((charge(1.693_147_180_559_945).unwrap() - 2.0).abs() < 1e-12);
        assert!(charge(800.0).is_err());
        assert!(charge(f64::NAN).is_err());
    }

    #[test]
    fn golden_maximum_inside_and_at_the_edge() {
        let hump = |x: f64| -> Result<f64> { Ok(-(x - 0.37).powi(2)) };
        assert!((golden_maximum(hump, 0.0, 1.0, 1e-3).unwrap() - 0.37).abs() < 1e-6);
        assert!((golden_maximum(hump, 0.3, 2.0, 1e-3).unwrap() - 0.37).abs() < 1e-6);
        assert!(golden_maximum(hump, 0.4, 1.0, 1e-3).is_err());
        assert!(golden_maximum(hump, 0.0, 0.3699, 1e-3).is_err());
    }

    #[test]
    fn peak_charge_and_shift() {
        // At vanishing VDS the peak of q / (1 + q)^3 lies at q = 0.5 and does not move
        assert!((exact_peak_charge(0.0).unwrap() - 0.5).abs() < 1e-6);
        assert!(exact_peak_shift(1.2, 0.0259, 0.0).unwrap().abs() < 1e-7);
        // With VDS the peak moves up, and further than equation (14) says
        let phi_t = thermal_voltage(27.0);
        let vd = 0.02 / phi_t;
        let exact = exact_peak_shift(1.177, phi_t, vd).unwrap();
        let approximate = levels::peak_shift(1.177, phi_t, vd);
        assert!((approximate - 6.94e-3).abs() < 0.02e-3, "{approximate}");
        assert!((exact - 11.07e-3).abs() < 0.02e-3, "{exact}");
    }

    #[test]
    fn classical_thresholds_by_hand() {
        // n = 1.174, phi_t = 25.865 mV: 1 + 1.174 ln(1.174 / 0.174) = 1 + 1.174 * 1.909117 = 3.241303, times phi_t is 83.836 mV
        let phi_t = 0.025865;
        assert!((classical_from_q1(0.3702, 1.174, phi_t) - (0.3702 - 0.083836)).abs() < 2e-6);
        // n = 1.177: 1 + 1.177 (ln(1.177 / 0.354) - 0.5) = 1 + 1.177 * 0.701427 = 1.825580, times phi_t is 47.219 mV
        assert!((classical_from_q05(0.3334, 1.177, phi_t) - (0.3334 - 0.047219)).abs() < 2e-6);
    }

    #[test]
    fn worst_in_both_orders() {
        assert_eq!(worst(&[0.01, -0.03, 0.02]).unwrap(), 0.03);
        assert_eq!(worst(&[-0.03, 0.01, 0.02]).unwrap(), 0.03);
        assert_eq!(worst(&[0.02, 0.01, -0.03]).unwrap(), 0.03);
        assert_eq!(worst(&[0.04, -0.03]).unwrap(), 0.04);
        assert!(worst(&[]).is_err());
        assert!(worst(&[0.1, f64::NAN]).is_err());
    }

    #[test]
    fn sweep_grid_and_bad_settings() {
        let points = grid(Sweep { start: -0.3, stop: 1.0, step: 0.001 }).unwrap();
        assert_eq!(points.len(), 1301);
        assert!((points[1300] - 1.0).abs() < 1e-12);
        assert!(grid(Sweep { start: 0.0, stop: 1.0005, step: 0.001 }).is_err());
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        assert!(Settings::load(root, "nokit").is_err());
        assert!(Settings::load(root, "../kit/acm").is_err());
        let below_flat_band = Process { vfb: -0.8, ..process() };
        assert!(below_flat_band.surface_potential(-0.9).is_err());
    }
}
