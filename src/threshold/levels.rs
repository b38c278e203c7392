// ACM closed forms for the gm/ID criteria

use anyhow::{Result, bail};

/// Principal branch of the Lambert W function.
pub fn lambert_w0(x: f64) -> Result<f64> {
    let branch_point = -1.0 / std::f64::consts::E;
    if !x.is_finite() || x < branch_point {
        bail!("Lambert W0 is undefined at {x}");
    }
    // The f64 nearest -1/e lies a hair below the true branch point, where the crate gives NaN
    if x - branch_point < 1e-15 {
        return Ok(-1.0);
    }
    let w = lambert_w::lambert_w0(x);
    if !w.is_finite() {
        bail!("Lambert W0 did not converge at {x}");
    }
    Ok(w)
}

/// Drain-end charge qID for a source-end charge qIS at vD = VDS/phi_t.
/// From q + ln q = (VP - V)/phi_t + 1 at both channel ends: qD e^qD = qS e^qS e^-vD.
pub fn drain_charge(q_source: f64, vd: f64) -> Result<f64> {
    if q_source <= 0.0 || vd < 0.0 {
        bail!("drain charge needs qIS > 0 and vD >= 0 (qIS {q_source}, vD {vd})");
    }
    lambert_w0(q_source * (q_source - vd).exp())
}

/// Normalised gm/ID at the gate voltage where the source-end charge is qIS: 2 / (2 + qIS + qID).
pub fn level(q_source: f64, vd: f64) -> Result<f64> {
    Ok(2.0 / (2.0 + q_source + drain_charge(q_source, vd)?))
}

/// The q=1 criterion, 2 / (3 + W(e^(1 - vD))); 0.5 as VDS vanishes.
pub fn level_q1(vd: f64) -> Result<f64> {
    level(1.0, vd)
}

/// The q=0.5 criterion, 2 / (2.5 + W(0.5 e^(0.5 - vD))); 2/3 as VDS vanishes.
pub fn level_q05(vd: f64) -> Result<f64> {
    level(0.5, vd)
}

/// Source-end charge at the peak of -d(gm/ID)/dVG, as the first reference paper approximates it.
pub fn peak_charge(vd: f64) -> f64 {
    let root = (1.0 + 16.0 / (1.0 + (-2.0 * vd / 3.0).exp())).sqrt();
    0.25 * (root - 1.0)
}

/// Shift dVG of the peak from Vth(q=0.5), equation (14) of the first reference paper with its sign restored.
/// dVG = n phi_t [ln(2 qS*) + qS* - 0.5], from VG - Vth = n phi_t [(qS - 0.5) + ln(qS / 0.5)].
pub fn peak_shift(n: f64, phi_t: f64, vd: f64) -> f64 {
    let q = peak_charge(vd);
    n * phi_t * ((2.0 * q).ln() + q - 0.5)
}

/// Normalised forward minus reverse current, i_f - i_r with i = q^2 + 2q.
pub fn current_factor(q_source: f64, vd: f64) -> Result<f64> {
    let q_drain = drain_charge(q_source, vd)?;
    Ok((q_source * q_source + 2.0 * q_source) - (q_drain * q_drain + 2.0 * q_drain))
}

/// Specific current IS from the drain current at Vth(q=1): ID = IS (i_f - i_r).
pub fn specific_current(id_at_vth: f64, vd: f64) -> Result<f64> {
    let factor = current_factor(1.0, vd)?;
    if factor <= 0.0 {
        bail!("no drain current is expected at vD = {vd}");
    }
    Ok(id_at_vth / factor)
}

/// The ACM gap Vth(q=1) - Vth(q=0.5) in units of n phi_t: (1 - 0.5) + ln(1 / 0.5).
pub fn acm_gap_factor() -> f64 {
    0.5 + std::f64::consts::LN_2
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lambert_w_at_known_points() {
        let branch = -1.0 / std::f64::consts::E;
        assert!((lambert_w0(branch).unwrap() + 1.0).abs() < 1e-6);
        assert!((lambert_w0(branch + 1e-9).unwrap() + 1.0).abs() < 1e-3);
        assert!((lambert_w0(1.0).unwrap() - 0.567_143_290_409_783_8).abs() < 1e-14);
        assert!((lambert_w0(1e10).unwrap() - 20.028_685_413_304_07).abs() < 1e-9);
        assert!(lambert_w0(branch - 1e-6).is_err());
        assert!(lambert_w0(f64::NAN).is_err());
    }

    #[test]
    fn check_point_of_the_second_paper() {
        // VDS = phi_t / 2 and qIS = 1 give qID = 0.766 and a level of 0.5310
        let q_drain = drain_charge(1.0, 0.5).unwrap();
        assert!((q_drain - 0.766).abs() < 5e-4, "{q_drain}");
        let level = level_q1(0.5).unwrap();
        assert!((level - 0.5310).abs() < 1e-4, "{level}");
        // Twice the drain voltage, or the other criterion, misses it
        assert!((level_q1(1.0).unwrap() - 0.5310).abs() > 0.01);
        assert!((level_q05(0.5).unwrap() - 0.5310).abs() > 0.05);
    }

    #[test]
    fn levels_tend_to_the_plain_criteria() {
        assert!((level_q1(1e-9).unwrap() - 0.5).abs() < 1e-9);
        assert!((level_q05(1e-9).unwrap() - 2.0 / 3.0).abs() < 1e-9);
        assert!(level_q1(2.0).unwrap() > level_q1(1.0).unwrap());
        assert!(level_q05(2.0).unwrap() > level_q05(1.0).unwrap());
    }

    #[test]
    fn peak_shift_vanishes_at_zero_and_grows_with_drain_voltage() {
        assert!(peak_shift(1.2, 0.0259, 0.0).abs() < 1e-15);
        assert!((peak_charge(0.0) - 0.5).abs() < 1e-15);
        assert!(peak_shift(1.2, 0.0259, 0.5) > 0.0);
        assert!(peak_shift(1.2, 0.0259, 1.5) > peak_shift(1.2, 0.0259, 0.5));
    }

    #[test]
    fn peak_shift_reproduces_table_4() {
        // n = 1.177 from (19), 27 C; Table 4 gives 3.69, 6.93 and 14.07 mV at 10, 20 and 50 mV
        let phi_t = crate::kit::thermal_voltage(27.0);
        for (vds, shift_mv) in [(0.010, 3.69), (0.020, 6.93), (0.050, 14.07)] {
            let got = peak_shift(1.177, phi_t, vds / phi_t) * 1e3;
            assert!((got - shift_mv).abs() < 0.03, "{vds}: {got} mV against {shift_mv} mV");
        }
    }

    #[test]
    fn specific_current_by_hand() {
        // At vD = 0.5: qID = 0.7662, i_f - i_r = 3 - (0.7662^2 + 2 * 0.7662) = 0.8806
        let is = specific_current(1e-6, 0.5).unwrap();
        assert!((is - 1e-6 / 0.8806).abs() < 1e-9, "{is}");
        assert!(specific_current(1e-6, 0.0).is_err());
        assert!((acm_gap_factor() - 1.1931).abs() < 1e-4);
    }
}
