// Path gate: each case and input edge timed four ways, and the worst error of HELVA's library

use anyhow::{Result, bail};
use std::fmt::Write;

use crate::kit::edge_name;

/// One stage of one timed input edge: what each of the four ways gives (s and F).
#[derive(Clone, Debug, PartialEq)]
pub struct StageRow {
    pub instance: String,
    pub cell: String,
    pub arc: String,
    /// Every other input's level, such as `B=1 C=1`
    pub side: String,
    /// The output edge rises
    pub rising: bool,
    pub load: f64,
    pub ngspice_delay: f64,
    pub ngspice_slew: f64,
    pub helva_delay: f64,
    pub helva_slew: f64,
    pub kit_delay: f64,
    pub kit_slew: f64,
    /// Effort model's delay, or the listed miss that holds it back
    pub effort: std::result::Result<f64, String>,
}

/// One case and input edge, timed four ways.
#[derive(Clone, Debug, PartialEq)]
pub struct Timed {
    pub case: String,
    pub input_rising: bool,
    pub ngspice: f64,
    pub helva: f64,
    pub kit: f64,
    /// Effort model's arrival, or the listed miss that holds it back
    pub effort: std::result::Result<f64, String>,
    pub stages: Vec<StageRow>,
}

/// Relative error of a model's arrival against ngspice's.
pub fn error(model: f64, ngspice: f64) -> f64 {
    (model - ngspice) / ngspice
}

impl Timed {
    pub fn helva_error(&self) -> f64 {
        error(self.helva, self.ngspice)
    }

    pub fn kit_error(&self) -> f64 {
        error(self.kit, self.ngspice)
    }

    pub fn effort_error(&self) -> Option<f64> {
        self.effort.as_ref().ok().map(|e| error(*e, self.ngspice))
    }

    fn edge(&self) -> &'static str {
        edge_name(self.input_rising)
    }
}

/// The verdict of one corner: the timed cases, those held back with the row that holds them, and the
/// bound (percent).
#[derive(Clone, Debug)]
pub struct CornerVerdict {
    pub corner: String,
    pub bound_pct: f64,
    pub timed: Vec<Timed>,
    pub held_back: Vec<(String, String)>,
}

/// The timed edge whose error lies furthest from ngspice by `pick`, the first of equals.
pub fn worst_by(timed: &[Timed], pick: impl Fn(&Timed) -> Option<f64>) -> Option<(&Timed, f64)> {
    let mut worst: Option<(&Timed, f64)> = None;
    for t in timed {
        if let Some(e) = pick(t) {
            if !e.is_finite() {
                return Some((t, f64::INFINITY));
            }
            if worst.is_none_or(|(_, w)| e.abs() > w.abs()) {
                worst = Some((t, e));
            }
        }
    }
    worst
}

impl CornerVerdict {
    /// Judge a corner: at least one case must be timed, and every arrival must be positive and finite.
    pub fn new(corner: &str, bound_pct: f64, timed: Vec<Timed>, held_back: Vec<(String, String)>) -> Result<CornerVerdict> {
        if !(bound_pct > 0.0 && bound_pct.is_finite()) {
            bail!("path bound {bound_pct}% must be positive");
        }
        if timed.is_empty() {
            let held: Vec<String> = held_back.iter().map(|(case, row)| format!("{case} by {row}")).collect();
            bail!("no case is timed at {corner}, so its path gate has nothing to judge (held back: {})", if held.is_empty() { "none".to_string() } else { held.join(", ") });
        }
        for t in &timed {
            for (way, value) in [("ngspice", t.ngspice), ("HELVA's library", t.helva), ("the kit's library", t.kit)] {
                if !(value > 0.0 && value.is_finite()) {
                    bail!("case {} {} input at {corner}: the arrival by {way} is {value:e} s", t.case, t.edge());
                }
            }
        }
        Ok(CornerVerdict { corner: corner.to_string(), bound_pct, timed, held_back })
    }

    /// The gate's figure: the worst error of HELVA's library over the bound, and its case and edge.
    pub fn worst(&self) -> (&Timed, f64) {
        let (timed, error) = worst_by(&self.timed, |t| Some(t.helva_error())).expect("a verdict holds a timed case");
        (timed, error.abs() / (self.bound_pct / 100.0))
    }

    pub fn passes(&self) -> bool {
        self.worst().1 <= 1.0
    }
}

/// The bench's figure for sign-off.
pub fn figures(verdict: &CornerVerdict) -> String {
    format!("worst = {:.6e}\n", verdict.worst().1)
}

fn percent(error: Option<f64>) -> String {
    error.map(|e| format!("{:+.2}%", 100.0 * e)).unwrap_or_else(|| "held back".into())
}

/// The table of a corner: case, edge, ngspice's arrival and each model's error, then the held-back
/// cases and the worst figure.
pub fn summary(verdict: &CornerVerdict) -> String {
    let mut text = format!("paths at {} (gate: HELVA's library within {}% of ngspice)\n", verdict.corner, verdict.bound_pct);
    let _ = writeln!(text, "  {:<12} {:<5} {:>12} {:>10} {:>10} {:>10}", "case", "input", "ngspice ps", "HELVA", "kit", "effort");
    for t in &verdict.timed {
        let _ = writeln!(text, "  {:<12} {:<5} {:>12.2} {:>10} {:>10} {:>10}", t.case, t.edge(), t.ngspice * 1e12, percent(Some(t.helva_error())), percent(Some(t.kit_error())), percent(t.effort_error()));
    }
    for t in verdict.timed.iter().filter(|t| t.effort.is_err()) {
        let _ = writeln!(text, "  effort of {} {} input held back by {}", t.case, t.edge(), t.effort.as_ref().unwrap_err());
    }
    for (case, row) in &verdict.held_back {
        let _ = writeln!(text, "  {case} held back by {row}");
    }
    let (timed, ratio) = verdict.worst();
    let _ = writeln!(text, "  worst {ratio:.3} of the bound: {} {} input, HELVA {} against ngspice {:.2} ps", timed.case, timed.edge(), percent(Some(timed.helva_error())), timed.ngspice * 1e12);
    for (way, pick) in [("kit's library", (|t: &Timed| Some(t.kit_error())) as fn(&Timed) -> Option<f64>), ("effort model", |t: &Timed| t.effort_error())] {
        match worst_by(&verdict.timed, pick) {
            Some((t, e)) => {
                let _ = writeln!(text, "  worst of the {way}: {} {} input, {}", t.case, t.edge(), percent(Some(e)));
            }
            None => {
                let _ = writeln!(text, "  worst of the {way}: every case held back");
            }
        }
    }
    text
}

/// `build/paths/CORNER.csv`: a row per case, input edge and stage (ps and fF), then a row per case and
/// edge with the arrivals.
pub fn csv(verdict: &CornerVerdict) -> String {
    let mut text = String::from("corner,case,input,stage,instance,cell,arc,side,output,load_ff,ngspice_delay_ps,ngspice_slew_ps,helva_delay_ps,helva_slew_ps,kit_delay_ps,kit_slew_ps,effort_delay_ps,effort_held_back_by\n");
    let effort = |e: &std::result::Result<f64, String>| match e {
        Ok(delay) => (format!("{:.3}", delay * 1e12), String::new()),
        Err(row) => (String::new(), row.clone()),
    };
    for t in &verdict.timed {
        for (k, s) in t.stages.iter().enumerate() {
            let (delay, held) = effort(&s.effort);
            let _ = writeln!(
                text,
                "{},{},{},{},{},{},{},{},{},{:.4},{:.3},{:.3},{:.3},{:.3},{:.3},{:.3},{delay},{held}",
                verdict.corner,
                t.case,
                t.edge(),
                k + 1,
                s.instance,
                s.cell,
                s.arc,
                s.side,
                edge_name(s.rising),
                s.load * 1e15,
                s.ngspice_delay * 1e12,
                s.ngspice_slew * 1e12,
                s.helva_delay * 1e12,
                s.helva_slew * 1e12,
                s.kit_delay * 1e12,
                s.kit_slew * 1e12
            );
        }
        let (delay, held) = effort(&t.effort);
        let _ = writeln!(text, "{},{},{},arrival,,,,,,,{:.3},,{:.3},,{:.3},,{delay},{held}", verdict.corner, t.case, t.edge(), t.ngspice * 1e12, t.helva * 1e12, t.kit * 1e12);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn timed(case: &str, input_rising: bool, ngspice_ps: f64, helva_ps: f64) -> Timed {
        Timed { case: case.into(), input_rising, ngspice: ngspice_ps * 1e-12, helva: helva_ps * 1e-12, kit: ngspice_ps * 1.2e-12, effort: Ok(ngspice_ps * 0.9e-12), stages: vec![] }
    }

    #[test]
    fn gate_just_inside_and_just_past_ten_percent_at_each_corner() {
        for corner in ["tt", "ss", "ff"] {
            for (helva, passes) in [(1099.9, true), (1100.1, false), (900.1, true), (899.9, false)] {
                let verdict = CornerVerdict::new(corner, 10.0, vec![timed("a", true, 1000.0, helva)], vec![]).unwrap();
                let (_, ratio) = verdict.worst();
                println!("{corner}: HELVA {helva} ps against ngspice 1000 ps gives {ratio:.4} of the bound");
                assert_eq!(verdict.passes(), passes, "{corner} {helva}");
                assert!((ratio - (helva - 1000.0f64).abs() / 100.0).abs() < 1e-9);
            }
        }
    }

    #[test]
    fn worst_is_the_greatest_error_in_either_order() {
        // Over cases, then over the edges of one case, in both orders
        let small = timed("a", true, 1000.0, 1050.0);
        let large = timed("b", true, 1000.0, 920.0);
        for list in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let verdict = CornerVerdict::new("tt", 10.0, list, vec![]).unwrap();
            assert_eq!(verdict.worst().0.case, "b");
            assert!((verdict.worst().1 - 0.8).abs() < 1e-9);
        }
        let rising = timed("a", true, 1000.0, 1030.0);
        let falling = timed("a", false, 1000.0, 1060.0);
        for list in [vec![rising.clone(), falling.clone()], vec![falling.clone(), rising.clone()]] {
            let verdict = CornerVerdict::new("ss", 10.0, list, vec![]).unwrap();
            assert!(!verdict.worst().0.input_rising);
        }
        println!("the worst case and edge is found in either order");
    }

    #[test]
    fn the_stage_table_holds_every_stage_and_the_arrivals() {
        let stage = StageRow { instance: "p1".into(), cell: "a21oi_2".into(), arc: "B1.A1=1.A2=0".into(), side: "A1=1 A2=0".into(), rising: false, load: 4.5e-15, ngspice_delay: 61.9e-12, ngspice_slew: 55.2e-12, helva_delay: 67.9e-12, helva_slew: 62.6e-12, kit_delay: 63.8e-12, kit_slew: 56.5e-12, effort: Err("helva-effort:a21oi_2/B1.A1=1.A2=0/fall/ff".into()) };
        let mut one = timed("a", true, 61.9, 67.9);
        one.stages = vec![stage];
        let text = csv(&CornerVerdict::new("ff", 10.0, vec![one], vec![]).unwrap());
        println!("{text}");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 3);
        let columns = lines[0].split(',').count();
        assert!(lines.iter().all(|l| l.split(',').count() == columns), "every row has {columns} columns");
        assert_eq!(lines[1], "ff,a,rise,1,p1,a21oi_2,B1.A1=1.A2=0,A1=1 A2=0,fall,4.5000,61.900,55.200,67.900,62.600,63.800,56.500,,helva-effort:a21oi_2/B1.A1=1.A2=0/fall/ff");
        assert_eq!(lines[2], "ff,a,rise,arrival,,,,,,,61.900,,67.900,,74.280,,55.710,");
    }

    #[test]
    fn a_corner_with_every_case_held_back_fails() {
        let err = CornerVerdict::new("ss", 10.0, vec![], vec![("no_inv_2".into(), "helva-nldm:nand3_1/A/negative_unate/ss".into())]).unwrap_err().to_string();
        println!("{err}");
        assert!(err.contains("no case is timed at ss") && err.contains("helva-nldm:nand3_1"));
    }

    #[test]
    fn a_missing_or_garbled_arrival_fails() {
        for (ngspice, helva) in [(f64::NAN, 1000.0), (1000.0, f64::INFINITY), (0.0, 1000.0), (1000.0, -5.0)] {
            assert!(CornerVerdict::new("tt", 10.0, vec![timed("a", true, ngspice, helva)], vec![]).is_err(), "{ngspice} {helva}");
        }
        assert!(CornerVerdict::new("tt", 0.0, vec![timed("a", true, 1000.0, 1000.0)], vec![]).is_err());
    }

    #[test]
    fn effort_held_back_is_printed_and_kept_out_of_its_worst() {
        let mut held = timed("a", true, 1000.0, 1010.0);
        held.effort = Err("helva-effort:nor2_4/B/fall/ff".into());
        let mut other = timed("b", false, 1000.0, 1010.0);
        other.effort = Ok(1030e-12);
        let verdict = CornerVerdict::new("ff", 10.0, vec![held, other], vec![]).unwrap();
        let text = summary(&verdict);
        println!("{text}");
        assert!(text.contains("effort of a rise input held back by helva-effort:nor2_4/B/fall/ff"));
        assert!(text.contains("worst of the effort model: b fall input, +3.00%"));
        assert_eq!(figures(&verdict), "worst = 1.000000e-1\n");
    }
}
