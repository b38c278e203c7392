// Measure lines of the threshold probe

use std::fmt::Write;

/// The sweep that every curve of a deck shares.
#[derive(Clone, Copy, Debug)]
pub struct Sweep {
    /// Gate voltage at the off end (V)
    pub start: f64,
    /// Gate voltage at the on end (V)
    pub stop: f64,
    /// Gate step (V)
    pub step: f64,
}

/// Corrected levels of one drain voltage.
#[derive(Clone, Copy, Debug)]
pub struct Levels {
    pub q1: f64,
    pub q05: f64,
}

/// Build the curves of one device after a sweep: ID, gm and gm/ID with its first and second differences.
pub fn curves(tag: &str, drain_current: &str, transconductance: &str) -> String {
    format!(
        "let id_{tag} = {drain_current}\n\
         let gm_{tag} = {transconductance}\n\
         let gi_{tag} = gm_{tag}/id_{tag}\n\
         let dg_{tag} = deriv(gi_{tag})\n\
         let d2_{tag} = deriv(dg_{tag})\n\
         let ge_{tag} = abs(deriv(id_{tag})-gm_{tag})/gm_{tag}\n"
    )
}

/// Window and maximum of gm/ID: the window starts where ID reaches `ratio` times its off-end value.
pub fn window(tag: &str, suffix: &str, sweep: Sweep, ratio: f64) -> String {
    let (start, stop) = (sweep.start, sweep.stop);
    format!(
        "meas dc ioff_{suffix} find id_{tag} at={start}\n\
         meas dc goff_{suffix} find gi_{tag} at={start}\n\
         let limit_{tag} = {ratio}*ioff_{suffix}\n\
         meas dc wlo_{suffix} when id_{tag}=$&limit_{tag} cross=1\n\
         meas dc gmax_{suffix} max gi_{tag} from=$&wlo_{suffix} to={stop}\n\
         meas dc vmax_{suffix} max_at gi_{tag} from=$&wlo_{suffix} to={stop}\n\
         let gn_{tag} = gi_{tag}/gmax_{suffix}\n"
    )
}

/// Gate voltage where the normalised gm/ID first falls through a level after its maximum.
pub fn crossing(tag: &str, name: &str, level: f64, suffix: &str) -> String {
    format!("meas dc {name} when gn_{tag}={level:.12} fall=1 from=$&vmax_{suffix}\n")
}

/// Peak of -d(gm/ID)/dVG: the grid minimum of the first difference, refined to the rising zero of the second.
pub fn peak(tag: &str, suffix: &str, sweep: Sweep) -> String {
    let stop = sweep.stop;
    let back = 5.0 * sweep.step;
    format!(
        "meas dc vpkg_{suffix} min_at dg_{tag} from=$&vmax_{suffix} to={stop}\n\
         let limit_{tag} = vpkg_{suffix}-{back}\n\
         meas dc vpk_{suffix} when d2_{tag}=0 rise=1 from=$&limit_{tag}\n"
    )
}

/// Worst relative difference between operating-point gm and the difference of ID, from Vth(q=0.5) - 100 mV to Vth(q=1) + 100 mV.
pub fn gm_check(tag: &str, suffix: &str) -> String {
    format!(
        "let limit_{tag} = vq05_{suffix}-0.1\n\
         let upper_{tag} = vq1_{suffix}+0.1\n\
         meas dc gmerr_{suffix} max ge_{tag} from=$&limit_{tag} to=$&upper_{tag}\n"
    )
}

/// Every measure of one device at one drain voltage, and their names.
pub fn device_block(tag: &str, index: usize, sweep: Sweep, ratio: f64, levels: Levels) -> (String, Vec<String>) {
    let suffix = format!("{tag}_{index}");
    let mut text = window(tag, &suffix, sweep, ratio);
    text.push_str(&crossing(tag, &format!("vq1_{suffix}"), 0.5, &suffix));
    text.push_str(&crossing(tag, &format!("vq05_{suffix}"), 2.0 / 3.0, &suffix));
    text.push_str(&crossing(tag, &format!("vq1c_{suffix}"), levels.q1, &suffix));
    text.push_str(&crossing(tag, &format!("vq05c_{suffix}"), levels.q05, &suffix));
    text.push_str(&peak(tag, &suffix, sweep));
    text.push_str(&gm_check(tag, &suffix));
    let _ = writeln!(text, "meas dc idq1c_{suffix} find id_{tag} at=$&vq1c_{suffix}");
    let names = MEASURES.iter().map(|m| format!("{m}_{suffix}")).collect();
    (text, names)
}

/// Measure names per device and drain voltage, without their suffix.
pub const MEASURES: [&str; 13] =
    ["ioff", "goff", "wlo", "gmax", "vmax", "vq1", "vq05", "vq1c", "vq05c", "vpkg", "vpk", "gmerr", "idq1c"];
