// Table point decks

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::engine::{Deck, Measures, Models, template};
use crate::extract::Netlist;
use crate::kit::{Arc, Cell, Corner, NldmSettings, Thresholds};
use super::{LOAD, OUTPUT_NET, input_net, source_name};

/// One table point of one arc: input slew (20% to 80%, s) and load (F).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Request {
    pub arc: usize,
    pub slew: f64,
    pub load: f64,
}

/// Output slews learned at the four corners of an arc's grid, which set every point's window and step.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Learned {
    pub slews: [f64; 2],
    pub loads: [f64; 2],
    /// rise[a][b] and fall[a][b] at slews[a] and loads[b] (s)
    pub rise: [[f64; 2]; 2],
    pub fall: [[f64; 2]; 2],
}

impl Learned {
    /// Expected output rise and fall slews at a point, by bilinear interpolation of the learned corners.
    pub fn expect(&self, slew: f64, load: f64) -> (f64, f64) {
        let u = ((slew - self.slews[0]) / (self.slews[1] - self.slews[0])).clamp(0.0, 1.0);
        let v = ((load - self.loads[0]) / (self.loads[1] - self.loads[0])).clamp(0.0, 1.0);
        let blend = |t: &[[f64; 2]; 2]| (1.0 - u) * (1.0 - v) * t[0][0] + u * (1.0 - v) * t[1][0] + (1.0 - u) * v * t[0][1] + u * v * t[1][1];
        (blend(&self.rise), blend(&self.fall))
    }
}

/// Where each arc's window comes from: learning runs in this deck, or slews learned by an earlier one.
#[derive(Clone, Debug, PartialEq)]
pub enum Windows {
    Learn { slews: [f64; 2], loads: [f64; 2] },
    Known(Learned),
}

/// Everything one deck needs: a cell at a corner, the points of its arcs, and extra control lines.
pub struct Plan<'a> {
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub netlist: &'a Netlist,
    pub models: &'a Models,
    pub thresholds: &'a Thresholds,
    pub settings: &'a NldmSettings,
    pub round: usize,
    /// Window source of each arc of the cell, in the order of `cell.arcs`
    pub windows: Vec<Windows>,
    pub requests: Vec<Request>,
    /// Control lines and their measures, run after the table points (pin capacitance)
    pub extra: Option<(String, Vec<String>)>,
}

/// Measures of one point, in the order of the four tables, and its settle flag.
const POINT_MEASURES: [&str; 5] = ["cr", "cf", "rt", "ft", "ok"];

pub fn point_measure(index: usize, name: &str) -> String {
    format!("n{index}_{name}")
}

fn learn_measure(arc: usize, corner: usize, rising: bool) -> String {
    format!("a{arc}_l{corner}_{}", if rising { "sr" } else { "sf" })
}

impl Plan<'_> {
    pub fn deck_name(&self) -> String {
        format!("nldm-{}-{}-r{}", self.corner.name, self.cell.name, self.round)
    }

    /// Every measure that the deck declares.
    pub fn measures(&self) -> Vec<String> {
        let mut names = Vec::new();
        for (arc, windows) in self.windows.iter().enumerate() {
            if matches!(windows, Windows::Learn { .. }) && self.requests.iter().any(|r| r.arc == arc) {
                for corner in 0..4 {
                    names.push(learn_measure(arc, corner, true));
                    names.push(learn_measure(arc, corner, false));
                }
            }
        }
        for index in 0..self.requests.len() {
            names.extend(POINT_MEASURES.iter().map(|m| point_measure(index, m)));
        }
        if let Some((_, extra)) = &self.extra {
            names.extend(extra.iter().cloned());
        }
        names
    }

    /// Render the deck.
    pub fn deck(&self, root: &Path) -> Result<Deck> {
        if self.windows.len() != self.cell.arcs.len() {
            bail!("{} has {} arcs but the deck plan gives windows for {}", self.cell.name, self.cell.arcs.len(), self.windows.len());
        }
        let template_path = root.join("decks/nldm.sp");
        let template_text = std::fs::read_to_string(&template_path).with_context(|| format!("deck template {} is missing", template_path.display()))?;

        // Sources, instance and load
        let inputs = self.netlist.inputs(&self.cell.output);
        let mut bench = Vec::new();
        let mut pins: BTreeMap<&str, String> = BTreeMap::new();
        for pin in &inputs {
            bench.push(format!("{} {} 0 pulse(0 0 0 1p 1p 1 1)", source_name(pin), input_net(pin)));
            pins.insert(pin, input_net(pin));
        }
        pins.insert(&self.cell.output, OUTPUT_NET.to_string());
        bench.push(self.netlist.instance("cell", &pins)?);
        bench.push(format!("{LOAD} {OUTPUT_NET} 0 1f"));

        let values: BTreeMap<String, String> = [
            ("cell", self.cell.name.clone()),
            ("round", self.round.to_string()),
            ("corner", self.corner.name.clone()),
            ("fingerprint", self.models.fingerprint()?),
            ("models", self.models.deck_lines()),
            ("temp", format!("{}", self.corner.temp)),
            ("netlist", self.netlist.text.clone()),
            ("vdd", format!("{}", self.corner.vdd)),
            ("bench", bench.join("\n")),
            ("runs", self.runs(&inputs)?),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect();
        let text = template::render("decks/nldm.sp", &template_text, &values)?;
        Deck::new(&self.deck_name(), &text, self.measures())
    }

    // Ramp times of a straight input edge whose lower-to-upper time is `slew`
    fn ramps(&self, slew: f64) -> (f64, f64) {
        let (low_rise, high_rise) = self.thresholds.slew_levels(true);
        let (low_fall, high_fall) = self.thresholds.slew_levels(false);
        (slew / (high_rise - low_rise), slew / (high_fall - low_fall))
    }

    // Hold every input of an arc at its side level and the switching pin low
    fn set_inputs(&self, arc: &Arc, inputs: &[String]) -> Result<String> {
        let mut text = String::new();
        for pin in inputs {
            if *pin == arc.pin {
                continue;
            }
            let level = match arc.side.get(pin) {
                Some(0) => 0.0,
                Some(_) => self.corner.vdd,
                None => bail!("{} arc {} sets no level for input {pin}", self.cell.name, self.cell.arc_label(arc)),
            };
            let _ = writeln!(text, "alter @{}[pulse] = [ {level} {level} 0 1p 1p 1 1 ]", source_name(pin));
        }
        Ok(text)
    }

    // Copy a run's measures into the const plot and drop the run
    fn keep(names: &[(String, String)]) -> String {
        let mut text = String::from("set run = $curplot\nsetplot const\n");
        for (kept, measured) in names {
            let _ = writeln!(text, "let {kept} = {{$run}}.{measured}");
        }
        text.push_str("destroy all\n");
        text
    }

    // One transient from the operating point with the input at its starting level and one input edge
    // at `start`, `half` long. Each edge starts from a settled state, so no internal node keeps the
    // charge of an earlier edge.
    fn edge(&self, arc: &Arc, slew: f64, input_rising: bool) -> String {
        let vdd = self.corner.vdd;
        let (rise, fall) = self.ramps(slew);
        let start = self.settings.start;
        let (from, to, ramp) = if input_rising { (0.0, vdd, rise) } else { (vdd, 0.0, fall) };
        let mut text = String::new();
        let _ = writeln!(text, "let stop = {start:e}+half");
        let _ = writeln!(text, "alter @{}[pulse] = [ {from} {to} {start:e} {ramp:e} {ramp:e} 1 2 ]", source_name(&arc.pin));
        let _ = writeln!(text, "save v({}) v({OUTPUT_NET})", input_net(&arc.pin));
        text.push_str("tran $&tmax $&stop 0 $&tmax\n");
        text
    }

    // Slew measure of one output edge
    fn slew_measure(&self, name: &str, rising: bool) -> String {
        let vdd = self.corner.vdd;
        let (lower, upper) = self.thresholds.slew_levels(rising);
        let (first, second) = if rising { (lower, upper) } else { (upper, lower) };
        let edge = if rising { "rise" } else { "fall" };
        format!("meas tran {name} trig v({OUTPUT_NET}) val={:.6} {edge}=1 targ v({OUTPUT_NET}) val={:.6} {edge}=1\n", first * vdd, second * vdd)
    }

    fn runs(&self, inputs: &[String]) -> Result<String> {
        let settings = self.settings;
        let vdd = self.corner.vdd;
        let near = settings.settled_share * vdd;
        let mut text = String::new();

        for (arc_index, arc) in self.cell.arcs.iter().enumerate() {
            let requests: Vec<(usize, &Request)> = self.requests.iter().enumerate().filter(|(_, r)| r.arc == arc_index).collect();
            if requests.is_empty() {
                continue;
            }
            let inverting = arc.sense.inverting();
            let _ = writeln!(text, "* {} {}", self.cell.arc_label(arc), arc.sense.liberty());
            text.push_str(&self.set_inputs(arc, inputs)?);

            // Learn the output slews at the grid's corners with long levels, one transient per edge
            if let Windows::Learn { slews, loads } = &self.windows[arc_index] {
                for (corner, (a, b)) in [(0, 0), (0, 1), (1, 0), (1, 1)].into_iter().enumerate() {
                    let (rise, fall) = self.ramps(slews[a]);
                    let _ = writeln!(text, "let half = {:e}\nlet tmax = {:e}\nalter {LOAD} = {:e}", rise.max(fall) + settings.learn_level, settings.learn_step, loads[b]);
                    for input_rising in [true, false] {
                        let output_rising = input_rising != inverting;
                        text.push_str(&self.edge(arc, slews[a], input_rising));
                        text.push_str(&self.slew_measure("s", output_rising));
                        text.push_str(&Self::keep(&[(learn_measure(arc_index, corner, output_rising), "s".into())]));
                    }
                }
            }

            for (index, request) in requests {
                let (rise, fall) = self.ramps(request.slew);
                let _ = writeln!(text, "* point {index}: slew {:e} load {:e}", request.slew, request.load);

                // Window and step from the expected output slews
                match &self.windows[arc_index] {
                    Windows::Known(known) => {
                        let (expect_rise, expect_fall) = known.expect(request.slew, request.load);
                        let _ = writeln!(text, "let expect_rise = {expect_rise:e}\nlet expect_fall = {expect_fall:e}");
                    }
                    Windows::Learn { slews, loads } => {
                        let share = |x: f64, range: [f64; 2]| ((x - range[0]) / (range[1] - range[0])).clamp(0.0, 1.0);
                        let (u, v) = (share(request.slew, *slews), share(request.load, *loads));
                        let weights = [(1.0 - u) * (1.0 - v), (1.0 - u) * v, u * (1.0 - v), u * v];
                        for rising in [true, false] {
                            let terms: Vec<String> = weights.iter().enumerate().map(|(corner, w)| format!("{w:.6}*{}", learn_measure(arc_index, corner, rising))).collect();
                            let _ = writeln!(text, "let expect_{} = {}", if rising { "rise" } else { "fall" }, terms.join("+"));
                        }
                    }
                }
                let _ = writeln!(
                    text,
                    "let slow = (expect_rise gt expect_fall)*expect_rise+(expect_rise le expect_fall)*expect_fall\n\
                     let fast = (expect_rise lt expect_fall)*expect_rise+(expect_rise ge expect_fall)*expect_fall\n\
                     let half = {:e}+{}*slow+{:e}\n\
                     let tmax = fast/{}",
                    rise.max(fall),
                    settings.settle_slews,
                    settings.settle_extra,
                    settings.steps_per_slew
                );
                let _ = writeln!(text, "alter {LOAD} = {:e}", request.load);

                // Each input edge from its own operating point: delay 50% to 50%, slew 20% to 80%, and the
                // output settled on the right rail at the end
                for input_rising in [true, false] {
                    let output_rising = input_rising != inverting;
                    let (input_share, output_share) = self.thresholds.delay_levels(input_rising, output_rising);
                    text.push_str(&self.edge(arc, request.slew, input_rising));
                    let _ = writeln!(
                        text,
                        "meas tran d trig v({}) val={:.6} {}=1 targ v({OUTPUT_NET}) val={:.6} {}=1",
                        input_net(&arc.pin),
                        input_share * vdd,
                        if input_rising { "rise" } else { "fall" },
                        output_share * vdd,
                        if output_rising { "rise" } else { "fall" }
                    );
                    text.push_str(&self.slew_measure("s", output_rising));
                    let after = if output_rising { vdd } else { 0.0 };
                    let _ = writeln!(text, "let last = stop-tmax\nmeas tran level find v({OUTPUT_NET}) at=$&last\nlet okflag = abs(level-{after}) lt {near:.6}");
                    let (delay, slew, flag) = if output_rising { ("cr", "rt", "okr") } else { ("cf", "ft", "okf") };
                    text.push_str(&Self::keep(&[
                        (point_measure(index, delay), "d".into()),
                        (point_measure(index, slew), "s".into()),
                        (point_measure(index, flag), "okflag".into()),
                    ]));
                }
                let _ = writeln!(text, "let {} = {}*{}", point_measure(index, "ok"), point_measure(index, "okr"), point_measure(index, "okf"));
            }
        }

        // Extra runs
        if let Some((lines, _)) = &self.extra {
            text.push_str(lines.trim_end());
        }
        Ok(text.trim_end().to_string())
    }
}

/// Table values of one point, in the order of `grid::TABLES`, from a deck's measures.
pub fn point_values(measures: &Measures, index: usize) -> Result<([f64; 4], bool)> {
    let mut values = [0.0; 4];
    for (slot, name) in values.iter_mut().zip(&POINT_MEASURES[..4]) {
        let key = point_measure(index, name);
        *slot = *measures.get(&key).with_context(|| format!("measure {key} is missing"))?;
    }
    let flag = point_measure(index, "ok");
    let settled = *measures.get(&flag).with_context(|| format!("measure {flag} is missing"))?;
    Ok((values, settled == 1.0))
}

/// The slews that an arc's learning runs measured.
pub fn learned(measures: &Measures, arc: usize, slews: [f64; 2], loads: [f64; 2]) -> Result<Learned> {
    let mut rise = [[0.0; 2]; 2];
    let mut fall = [[0.0; 2]; 2];
    for (corner, (a, b)) in [(0, 0), (0, 1), (1, 0), (1, 1)].into_iter().enumerate() {
        for (table, rising) in [(&mut rise, true), (&mut fall, false)] {
            let key = learn_measure(arc, corner, rising);
            let value = *measures.get(&key).with_context(|| format!("measure {key} is missing"))?;
            if !(value > 0.0) {
                bail!("learning run {key} gave an output slew of {value:e} s");
            }
            table[a][b] = value;
        }
    }
    Ok(Learned { slews, loads, rise, fall })
}
