// Effort fit and hold-out check

use anyhow::{Result, bail};
use nalgebra::{DMatrix, DVector};

/// Delay against fanout, d = slope h + intercept (s). For inv_2 the slope is tau and the intercept
/// tau p_inv; for any arc it is tau g and tau p.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub intercept: f64,
}

impl Line {
    pub fn at(&self, fanout: f64) -> f64 {
        self.slope * fanout + self.intercept
    }

    /// Logical effort and parasitic delay against a process time constant.
    pub fn effort(&self, tau: f64) -> (f64, f64) {
        (self.slope / tau, self.intercept / tau)
    }
}

/// Least-squares line through (fanout, delay) points.
pub fn fit_line(points: &[(f64, f64)]) -> Result<Line> {
    let distinct = points.iter().filter(|(h, _)| (h - points[0].0).abs() > 0.0).count();
    if points.len() < 2 || distinct == 0 {
        bail!("a line needs points at two fanouts at least, not {points:?}");
    }
    if points.iter().any(|(h, d)| !h.is_finite() || !d.is_finite()) {
        bail!("a fit point is not finite: {points:?}");
    }
    let design = DMatrix::from_fn(points.len(), 2, |row, column| if column == 0 { points[row].0 } else { 1.0 });
    let delays = DVector::from_iterator(points.len(), points.iter().map(|(_, d)| *d));
    let solution = design.svd(true, true).solve(&delays, 1e-12).map_err(|err| anyhow::anyhow!("least squares failed: {err}"))?;
    Ok(Line { slope: solution[0], intercept: solution[1] })
}

/// The hold-out bound: the larger of a share of the measured delay and an absolute time.
#[derive(Clone, Copy, Debug)]
pub struct Bound {
    pub pct: f64,
    pub ps: f64,
}

impl Bound {
    /// The bound at one measured delay (s).
    pub fn at(&self, measured: f64) -> f64 {
        (self.pct / 100.0 * measured.abs()).max(self.ps * 1e-12)
    }
}

/// The model against a direct run at a fanout left out of the fit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Playback {
    pub fanout: u32,
    pub measured: f64,
    pub predicted: f64,
    /// The bound at this point (s)
    pub bound: f64,
    /// Error over the bound; at most 1 passes
    pub ratio: f64,
}

impl Playback {
    pub fn error(&self) -> f64 {
        self.predicted - self.measured
    }
}

/// Play a line back at the held-out points.
pub fn play_back(line: &Line, held_out: &[(u32, f64)], bound: Bound) -> Vec<Playback> {
    held_out
        .iter()
        .map(|&(fanout, measured)| {
            let predicted = line.at(fanout as f64);
            let bound = bound.at(measured);
            Playback { fanout, measured, predicted, bound, ratio: (predicted - measured).abs() / bound }
        })
        .collect()
}

/// The playback with the greatest ratio; the earlier one where two are equal.
pub fn worst(playbacks: &[Playback]) -> Option<&Playback> {
    let mut worst: Option<&Playback> = None;
    for playback in playbacks {
        if worst.is_none_or(|w| playback.ratio > w.ratio) {
            worst = Some(playback);
        }
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    #[test]
    fn recovers_known_effort_off_the_grid() {
        // Synthetic delays of g = 1.62, p = 2.4 at tau = 11 ps, at fanouts off the integer grid
        let (tau, g, p) = (11.0 * PS, 1.62, 2.4);
        let points: Vec<(f64, f64)> = [1.3, 2.7, 4.1, 6.9].iter().map(|&h| (h, tau * (g * h + p))).collect();
        let line = fit_line(&points).unwrap();
        let (fitted_g, fitted_p) = line.effort(tau);
        println!("g {fitted_g} p {fitted_p}");
        assert!((fitted_g - g).abs() < 1e-9 && (fitted_p - p).abs() < 1e-9);
        assert!((line.at(5.5) - tau * (g * 5.5 + p)).abs() < 1e-20);
    }

    #[test]
    fn least_squares_against_the_normal_equations() {
        // Scatter of +e, -e, -e, +e about d = 10 h + 20 ps at fanouts 1, 2, 4 and 6: the sums give a
        // slope of 10 ps + e/14.75 (x - 3.25 dotted with the scatter is e, over Sxx = 14.75) and an
        // intercept of 52.5 ps - 3.25 slope
        let e = 0.5 * PS;
        let points = [(1.0, 30.0 * PS + e), (2.0, 40.0 * PS - e), (4.0, 60.0 * PS - e), (6.0, 80.0 * PS + e)];
        let line = fit_line(&points).unwrap();
        let slope = 10.0 * PS + e / 14.75;
        println!("{line:?} against slope {slope:e}");
        assert!((line.slope - slope).abs() < 1e-6 * PS);
        assert!((line.intercept - (52.5 * PS - 3.25 * slope)).abs() < 1e-6 * PS);
    }

    #[test]
    fn too_few_or_bad_points_fail() {
        assert!(fit_line(&[(1.0, PS)]).is_err());
        assert!(fit_line(&[(2.0, PS), (2.0, 2.0 * PS)]).is_err());
        assert!(fit_line(&[(1.0, PS), (2.0, f64::NAN)]).is_err());
    }

    #[test]
    fn bound_is_the_larger_of_share_and_time() {
        let bound = Bound { pct: 5.0, ps: 2.0 };
        assert!((bound.at(100.0 * PS) - 5.0 * PS).abs() < 1e-18);
        assert!((bound.at(20.0 * PS) - 2.0 * PS).abs() < 1e-18);
        assert!((bound.at(40.0 * PS) - 2.0 * PS).abs() < 1e-18);
    }

    #[test]
    fn hold_out_just_inside_and_just_past_each_limit() {
        let bound = Bound { pct: 5.0, ps: 2.0 };
        let line = Line { slope: 10.0 * PS, intercept: 0.0 };

        // 5% at 200 ps: the bound is 10 ps
        let at = |measured: f64| play_back(&line, &[(20, measured)], bound)[0].ratio;
        let inside = at(200.0 * PS / 1.0499);
        let past = at(200.0 * PS / 1.0501);
        println!("5%: {inside} {past}");
        assert!(inside <= 1.0 && past > 1.0);

        // 2 ps at 20 ps, where 5% would be only 1 ps
        let line = Line { slope: 20.0 * PS, intercept: 0.0 };
        let inside = at_line(&line, 1, 21.99 * PS, bound);
        let past = at_line(&line, 1, 22.01 * PS, bound);
        println!("2 ps: {inside} {past}");
        assert!(inside <= 1.0 && past > 1.0);
        assert!(at_line(&line, 1, 18.01 * PS, bound) <= 1.0 && at_line(&line, 1, 17.99 * PS, bound) > 1.0);
    }

    fn at_line(line: &Line, fanout: u32, measured: f64, bound: Bound) -> f64 {
        play_back(line, &[(fanout, measured)], bound)[0].ratio
    }

    #[test]
    fn worst_is_the_greatest_ratio_in_either_order() {
        let bound = Bound { pct: 5.0, ps: 2.0 };
        let line = Line { slope: 10.0 * PS, intercept: 5.0 * PS };
        let small = (3, 35.5 * PS);
        let large = (8, 80.0 * PS);
        for held_out in [[small, large], [large, small]] {
            let playbacks = play_back(&line, &held_out, bound);
            let worst = worst(&playbacks).unwrap();
            assert_eq!(worst.fanout, 8, "{playbacks:?}");
            assert!((worst.error() - 5.0 * PS).abs() < 1e-18);
        }
        assert!(worst(&[]).is_none());
    }
}
