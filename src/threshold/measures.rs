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

/// How far the peak may move from one drain voltage to the next (V).
pub const PEAK_TRACK: f64 = 0.025;

/// Measures that every device prints at every drain voltage: values and stage flags.
pub const REQUIRED: [&str; 10] = ["ioff", "goff", "idtop", "turnon", "inside", "falls", "rises", "offok", "searched", "peaked"];

/// Measures that exist only where their stage flag is set, by flag.
pub const STAGES: [(&str, &[&str]); 6] = [
    ("turnon", &["wlo", "gmax", "vmax", "gbelow"]),
    ("inside", &["gnlow"]),
    ("falls", &["vq1", "vq05", "vq1c", "vq05c", "gmerr", "idq1c"]),
    ("offok", &["vq1o", "vq05o"]),
    ("searched", &["vpkg"]),
    ("peaked", &["vpk"]),
];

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
/// Sets the flag turnon_SUFFIX, under which the window measures exist, and inside_SUFFIX where the
/// maximum lies short of the on end. Later stages run only inside, because ngspice's min and max
/// over an empty interval return 0 with no error.
pub fn window(tag: &str, suffix: &str, sweep: Sweep, ratio: f64) -> String {
    let (start, stop) = (sweep.start, sweep.stop);
    format!(
        "let inside_{suffix} = 0\n\
         meas dc ioff_{suffix} find id_{tag} at={start}\n\
         meas dc goff_{suffix} find gi_{tag} at={start}\n\
         meas dc idtop_{suffix} max id_{tag} from={start} to={stop}\n\
         let limit_{tag} = {ratio}*ioff_{suffix}\n\
         let turnon_{suffix} = idtop_{suffix} gt limit_{tag}\n\
         if turnon_{suffix}\n\
         meas dc wlo_{suffix} when id_{tag}=$&limit_{tag} cross=1\n\
         meas dc gmax_{suffix} max gi_{tag} from=$&wlo_{suffix} to={stop}\n\
         meas dc vmax_{suffix} max_at gi_{tag} from=$&wlo_{suffix} to={stop}\n\
         meas dc gbelow_{suffix} max gi_{tag} from={start} to=$&wlo_{suffix}\n\
         let gn_{tag} = gi_{tag}/gmax_{suffix}\n\
         let inside_{suffix} = vmax_{suffix} lt {inner}\n\
         end\n\
         if inside_{suffix}\n\
         meas dc gnlow_{suffix} min gn_{tag} from=$&vmax_{suffix} to={stop}\n\
         end\n",
        inner = stop - 1.5 * sweep.step
    )
}

/// Gate voltage where a normalised gm/ID curve first falls through a level after the maximum.
pub fn crossing(curve: &str, name: &str, level: f64, suffix: &str) -> String {
    format!("meas dc {name} when {curve}={level:.12} fall=1 from=$&vmax_{suffix}\n")
}

/// The four crossings, the gm check and ID at Vth(q=1), where the normalised gm/ID falls below 0.5.
/// Where gm/ID is higher somewhere below the window than in it, the corrected crossings are also
/// taken with that value as the normaliser, to show how much the choice moves Vth.
pub fn crossings(tag: &str, suffix: &str, levels: Levels) -> String {
    let mut text = format!("let falls_{suffix} = 0\nlet rises_{suffix} = 0\nlet offok_{suffix} = 0\nif inside_{suffix}\nlet falls_{suffix} = gnlow_{suffix} lt 0.5\nend\nif falls_{suffix}\n");
    let curve = format!("gn_{tag}");
    text.push_str(&crossing(&curve, &format!("vq1_{suffix}"), 0.5, suffix));
    text.push_str(&crossing(&curve, &format!("vq05_{suffix}"), 2.0 / 3.0, suffix));
    text.push_str(&crossing(&curve, &format!("vq1c_{suffix}"), levels.q1, suffix));
    text.push_str(&crossing(&curve, &format!("vq05c_{suffix}"), levels.q05, suffix));
    text.push_str(&gm_check(tag, suffix));
    let _ = writeln!(text, "meas dc idq1c_{suffix} find id_{tag} at=$&vq1c_{suffix}");

    // Normaliser from below the window, whose crossings exist only where the curve starts above both levels
    let top = levels.q1.max(levels.q05);
    let _ = writeln!(
        text,
        "let rises_{suffix} = gbelow_{suffix} gt gmax_{suffix}\nlet offok_{suffix} = rises_{suffix}*(gmax_{suffix} gt {top:.12}*gbelow_{suffix})\nif offok_{suffix}\nlet go_{tag} = gi_{tag}/gbelow_{suffix}"
    );
    text.push_str(&crossing(&format!("go_{tag}"), &format!("vq1o_{suffix}"), levels.q1, suffix));
    text.push_str(&crossing(&format!("go_{tag}"), &format!("vq05o_{suffix}"), levels.q05, suffix));
    text.push_str("end\nend\n");
    text
}

/// Peak of -d(gm/ID)/dVG: the grid minimum of the first difference, refined to the rising zero of the second.
/// At the first drain voltage it is searched over the whole window; later it is tracked within
/// PEAK_TRACK of the previous drain voltage's peak, so that one maximum is followed where there are two.
pub fn peak(tag: &str, suffix: &str, previous: Option<&str>, sweep: Sweep) -> String {
    let stop = sweep.stop;
    let back = 5.0 * sweep.step;
    let mut text = format!("let searched_{suffix} = 0\nlet peaked_{suffix} = 0\n");
    let (condition, low, high) = match previous {
        None => (format!("inside_{suffix}"), format!("$&vmax_{suffix}"), format!("{stop}")),
        Some(prior) => {
            // Track only where the whole band lies between the maximum and the on end
            let _ = writeln!(
                text,
                "let track_{suffix} = inside_{suffix}*peaked_{prior}\nif track_{suffix}\nlet low_{tag} = vpk_{prior}-{PEAK_TRACK}\nlet high_{tag} = vpk_{prior}+{PEAK_TRACK}\nlet track_{suffix} = (low_{tag} gt vmax_{suffix})*(high_{tag} lt {stop})\nend"
            );
            (format!("track_{suffix}"), format!("$&low_{tag}"), format!("$&high_{tag}"))
        }
    };
    let _ = write!(
        text,
        "if {condition}\n\
         let searched_{suffix} = 1\n\
         meas dc vpkg_{suffix} min_at dg_{tag} from={low} to={high}\n\
         let limit_{tag} = vpkg_{suffix}-{back}\n\
         meas dc d2lo_{suffix} find d2_{tag} at=$&limit_{tag}\n\
         meas dc d2hi_{suffix} max d2_{tag} from=$&vpkg_{suffix} to={high}\n\
         let peaked_{suffix} = (d2lo_{suffix} lt 0)*(d2hi_{suffix} gt 0)\n\
         if peaked_{suffix}\n\
         meas dc vpk_{suffix} when d2_{tag}=0 rise=1 from=$&limit_{tag}\n\
         end\n\
         end\n"
    );
    text
}

/// Worst relative difference between operating-point gm and the difference of ID, from Vth(q=0.5) - 100 mV to Vth(q=1) + 100 mV.
pub fn gm_check(tag: &str, suffix: &str) -> String {
    format!(
        "let limit_{tag} = vq05_{suffix}-0.1\n\
         let upper_{tag} = vq1_{suffix}+0.1\n\
         meas dc gmerr_{suffix} max ge_{tag} from=$&limit_{tag} to=$&upper_{tag}\n"
    )
}

/// Every measure of one device at one drain voltage.
pub fn device_block(tag: &str, index: usize, sweep: Sweep, ratio: f64, levels: Levels) -> String {
    let suffix = format!("{tag}_{index}");
    let previous = (index > 0).then(|| format!("{tag}_{}", index - 1));
    let mut text = window(tag, &suffix, sweep, ratio);
    text.push_str(&crossings(tag, &suffix, levels));
    text.push_str(&peak(tag, &suffix, previous.as_deref(), sweep));
    text
}

/// Copy one device's measures from plot `plot` into the const plot, each only where its stage ran.
/// The const plot must be current.
pub fn keep(tag: &str, index: usize, plot: &str) -> String {
    let suffix = format!("{tag}_{index}");
    let copy = |names: &[&str]| names.iter().map(|m| format!("let {m}_{suffix} = {plot}.{m}_{suffix}\n")).collect::<String>();
    let mut text = copy(&REQUIRED);
    for (flag, names) in STAGES {
        let _ = write!(text, "if {flag}_{suffix}\n{}end\n", copy(names));
    }
    text
}

/// Names of one device's measures at one drain voltage: those it must print and those it may.
pub fn names(tag: &str, index: usize) -> (Vec<String>, Vec<String>) {
    let suffix = format!("{tag}_{index}");
    let required = REQUIRED.iter().map(|m| format!("{m}_{suffix}")).collect();
    let optional = STAGES.iter().flat_map(|(_, names)| names.iter()).map(|m| format!("{m}_{suffix}")).collect();
    (required, optional)
}

/// Curves and measures of every device after one sweep, then the copy of their results into the
/// const plot, because each dc opens a plot of its own. Each device is (tag, drain current, gm).
/// Returns the text and the names that the deck must and may print.
pub fn after_sweep(devices: &[(String, String, String)], index: usize, sweep: Sweep, ratio: f64, levels: Levels) -> (String, Vec<String>, Vec<String>) {
    let mut text = String::new();
    let (mut required, mut optional) = (Vec::new(), Vec::new());
    for (tag, drain_current, transconductance) in devices {
        text.push_str(&curves(tag, drain_current, transconductance));
        text.push_str(&device_block(tag, index, sweep, ratio, levels));
        let (must, may) = names(tag, index);
        required.extend(must);
        optional.extend(may);
    }
    text.push_str("setplot const\n");
    for (tag, _, _) in devices {
        text.push_str(&keep(tag, index, &format!("dc{}", index + 1)));
    }
    (text, required, optional)
}
