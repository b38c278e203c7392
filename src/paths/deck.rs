// Path decks

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use super::case::{Case, INPUT, OUTPUT, Pin, Stage};
use super::generate::Expected;
use crate::engine::{Deck, Measures, Models, template};
use crate::extract::{Netlist, hold_shared, read_netlist};
use crate::kit::{Corner, Kit, Thresholds};

/// Source of the input ramp, and the capacitor of the output load.
pub const INPUT_SOURCE: &str = "vin";
pub const LOAD: &str = "cload";

/// Input edge of each run, in the order of the runs: the kit's edges, rising first.
pub use crate::kit::EDGES;

/// One stage's time for one input edge of the path (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timed {
    /// Delay-level crossing of the stage's input to that of its output
    pub delay: f64,
    /// Lower-to-upper slew time of the output
    pub slew: f64,
    /// Whether the output rises
    pub rising: bool,
}

/// Everything one deck needs: a case and its stages at one corner.
pub struct Plan<'a> {
    pub kit: &'a Kit,
    pub case: &'a Case,
    pub stages: &'a [Stage],
    pub corner: &'a Corner,
    pub models: &'a Models,
    pub thresholds: &'a Thresholds,
    /// What HELVA's tables expect at each stage, for the rising and then the falling input
    pub expected: [&'a [Expected]; 2],
    /// Checked netlist of every cell of the case, by the kit's short name
    pub netlists: &'a BTreeMap<String, Netlist>,
}

fn edge_name(input_rising: bool) -> &'static str {
    if input_rising { "up" } else { "down" }
}

/// Crossing time of the input port at its delay level.
pub fn input_measure(input_rising: bool) -> String {
    format!("{}_in", edge_name(input_rising))
}

/// Crossing time of a stage's output: `mid` at the delay level, `low` and `high` at the slew levels.
pub fn stage_measure(input_rising: bool, stage: &Stage, level: &str) -> String {
    format!("{}_{}_{level}", edge_name(input_rising), stage.instance)
}

/// Settle flag of a run: 1 where every stage output ends near its rail.
pub fn settle_measure(input_rising: bool) -> String {
    format!("{}_ok", edge_name(input_rising))
}

const LEVELS: [&str; 3] = ["mid", "low", "high"];

/// Every measure of a path deck, run by run.
pub fn measures(stages: &[Stage]) -> Vec<String> {
    let mut names = Vec::new();
    for input_rising in EDGES {
        names.push(input_measure(input_rising));
        for stage in stages {
            names.extend(LEVELS.iter().map(|level| stage_measure(input_rising, stage, level)));
        }
        names.push(settle_measure(input_rising));
    }
    names
}

/// Read the checked capacitance-only netlist of every cell of a case, under the shared lock.
pub fn netlists(folder: &Path, kit: &Kit, case: &Case) -> Result<BTreeMap<String, Netlist>> {
    let _hold = hold_shared(folder)?;
    case.cells().into_iter().map(|cell| Ok((cell.clone(), read_netlist(folder, kit, &cell)?))).collect()
}

// Net of a tied input, and its source
fn tie_net(instance: &str, pin: &str) -> String {
    format!("tie_{instance}_{}", pin.to_ascii_lowercase())
}

impl Plan<'_> {
    pub fn deck_name(&self) -> String {
        format!("path-{}-{}", self.case.name, self.corner.name)
    }

    /// Render the deck.
    pub fn deck(&self, root: &Path) -> Result<Deck> {
        let case = self.case;
        let vdd = self.corner.vdd;
        self.check()?;
        let template_path = root.join("decks/path.sp");
        let template_text = std::fs::read_to_string(&template_path).with_context(|| format!("deck template {} is missing", template_path.display()))?;

        // Cells
        let mut cells = Vec::new();
        for cell in case.cells() {
            let netlist = self.netlists.get(&cell).with_context(|| format!("case {} uses {cell}, whose netlist is not given", case.name))?;
            cells.push(netlist.text.clone());
        }

        // Input ramp and one source on every tied input
        let mut sources = vec![format!("{INPUT_SOURCE} {INPUT} 0 pulse(0 0 0 1p 1p 1 1)")];
        let mut instances = Vec::new();
        for instance in &case.instances {
            let netlist = &self.netlists[&instance.cell];
            let mut pins: BTreeMap<&str, String> = BTreeMap::new();
            for (pin, joined) in &instance.pins {
                let net = match joined {
                    Pin::Net(net) => net.clone(),
                    Pin::Tied(level) => {
                        let net = tie_net(&instance.name, pin);
                        sources.push(format!("v{net} {net} 0 {}", f64::from(*level) * vdd));
                        net
                    }
                };
                pins.insert(pin, net);
            }
            instances.push(netlist.instance(&instance.name, &pins).with_context(|| format!("case {} instance {}", case.name, instance.name))?);
        }

        // Wires and the output load
        let mut capacitors = Vec::new();
        for net in case.nets(self.kit)? {
            capacitors.push(format!("cwire_{net} {net} 0 {:e}", case.wires[&net]));
        }
        capacitors.push(format!("{LOAD} {OUTPUT} 0 {:e}", case.output_load));

        let mut runs = Vec::new();
        for (input_rising, expected) in EDGES.into_iter().zip(self.expected) {
            runs.push(self.run(input_rising, expected)?);
        }

        let values: BTreeMap<String, String> = [
            ("case", case.name.clone()),
            ("corner", self.corner.name.clone()),
            ("fingerprint", self.models.fingerprint()?),
            ("models", self.models.deck_lines()),
            ("temp", format!("{}", self.corner.temp)),
            ("netlists", cells.join("\n\n")),
            ("vdd", format!("{vdd}")),
            ("sources", sources.join("\n")),
            ("instances", instances.join("\n")),
            ("capacitors", capacitors.join("\n")),
            ("runs", runs.join("\n").trim_end().to_string()),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect();
        let text = template::render("decks/path.sp", &template_text, &values)?;
        Deck::new(&self.deck_name(), &text, measures(self.stages))
    }

    // Refuse a plan whose parts disagree
    fn check(&self) -> Result<()> {
        let name = &self.case.name;

        // Each net is measured once, as one stage's output and the next one's input
        let t = self.thresholds;
        if t.input_rise != t.output_rise || t.input_fall != t.output_fall {
            bail!("the path deck measures each net at one delay level, but the input thresholds ({}%, {}%) differ from the output ones ({}%, {}%)", t.input_rise, t.input_fall, t.output_rise, t.output_fall);
        }

        // The expected stages follow the path's edges
        for (input_rising, expected) in EDGES.into_iter().zip(self.expected) {
            if expected.len() != self.stages.len() {
                bail!("case {name} has {} stages, but {} are expected for the {} input", self.stages.len(), expected.len(), edge_name(input_rising));
            }
            let mut rising = input_rising;
            for (stage, expect) in self.stages.iter().zip(expected) {
                rising = rising != stage.inverting;
                if expect.rising != rising {
                    bail!("case {name}: stage {} is expected to {} for the {} input, where its arc makes it {}", stage.instance, if expect.rising { "rise" } else { "fall" }, edge_name(input_rising), if rising { "rise" } else { "fall" });
                }
            }
        }

        // No net of the case takes a name that the deck gives
        for net in self.case.nets(self.kit)? {
            let lower = net.to_ascii_lowercase();
            if lower == "vdd" || lower == "0" || lower.starts_with("tie_") || lower != net {
                bail!("case {name}: net {net} clashes with the deck's own nets (vdd, 0 and tie_*) or is not lower case");
            }
        }
        Ok(())
    }

    // One transient from the operating point with the input at its starting level. Its window is the
    // full ramp and the arrival that the tables expect, stretched by window_share, and its largest step
    // is the fastest expected slew over steps_per_slew.
    fn run(&self, input_rising: bool, expected: &[Expected]) -> Result<String> {
        let vdd = self.corner.vdd;
        let paths = &self.kit.paths;
        let edge = edge_name(input_rising);
        let (lower, upper) = self.thresholds.slew_levels(input_rising);
        let ramp = self.case.input_transition / (upper - lower);
        let start = self.kit.nldm.start;
        let arrival: f64 = expected.iter().map(|e| e.delay).sum();
        let fastest = expected.iter().map(|e| e.slew).fold(self.case.input_transition, f64::min);
        if !(arrival > 0.0 && fastest > 0.0) {
            bail!("case {}: the tables expect an arrival of {arrival:e} s and a fastest slew of {fastest:e} s for the {edge} input", self.case.name);
        }
        let stop = start + ramp + (1.0 + paths.window_share) * arrival;
        let step = fastest / paths.steps_per_slew;
        let last = stop - step;
        let near = self.kit.nldm.settled_share * vdd;
        let word = |rising: bool| if rising { "rise" } else { "fall" };

        let mut text = String::new();
        let _ = writeln!(text, "* Input {}, the tables expecting an arrival of {arrival:e} s", word(input_rising));
        let (from, to) = if input_rising { (0.0, vdd) } else { (vdd, 0.0) };
        let _ = writeln!(text, "alter @{INPUT_SOURCE}[pulse] = [ {from} {to} {start:e} {ramp:e} {ramp:e} 1 2 ]");
        let saved: Vec<String> = std::iter::once(INPUT).chain(self.stages.iter().map(|s| s.output.as_str())).map(|net| format!("v({net})")).collect();
        let _ = writeln!(text, "save {}", saved.join(" "));
        let _ = writeln!(text, "tran {step:e} {stop:e} 0 {step:e}");

        // Input crossing, then every stage output's crossings on the edge that it must take
        let (input_share, _) = self.thresholds.delay_levels(input_rising, input_rising);
        let _ = writeln!(text, "meas tran {} when v({INPUT})={:.6} {}=1", input_measure(input_rising), input_share * vdd, word(input_rising));
        let mut rising = input_rising;
        let mut kept = vec![input_measure(input_rising)];
        for stage in self.stages {
            rising = rising != stage.inverting;
            let (_, mid) = self.thresholds.delay_levels(rising, rising);
            let (low, high) = self.thresholds.slew_levels(rising);
            for (level, share) in LEVELS.into_iter().zip([mid, low, high]) {
                let name = stage_measure(input_rising, stage, level);
                let _ = writeln!(text, "meas tran {name} when v({})={:.6} {}=1", stage.output, share * vdd, word(rising));
                kept.push(name);
            }
        }

        // Every stage output near its rail at the end
        let flag = settle_measure(input_rising);
        let _ = writeln!(text, "let {flag} = 1");
        let mut rising = input_rising;
        for stage in self.stages {
            rising = rising != stage.inverting;
            let level = stage_measure(input_rising, stage, "end");
            let _ = writeln!(text, "meas tran {level} find v({}) at={last:e}", stage.output);
            let _ = writeln!(text, "let {flag} = {flag}*(abs({level}-{}) lt {near:.6})", if rising { vdd } else { 0.0 });
        }
        kept.push(flag);

        // Keep the run's measures in the const plot and drop the run
        text.push_str("set run = $curplot\nsetplot const\n");
        for name in kept {
            let _ = writeln!(text, "let {name} = {{$run}}.{name}");
        }
        text.push_str("destroy all\n");
        Ok(text)
    }
}

/// Each stage's delay, slew and output edge from a path deck's measures, for the rising and then the
/// falling input. Missing, stray and non-finite measures, an unsettled run, and an output whose
/// crossings lie in the order of the other edge are refused.
pub fn read(measures: &Measures, stages: &[Stage]) -> Result<[Vec<Timed>; 2]> {
    let declared = self::measures(stages);
    let known: BTreeSet<&str> = declared.iter().map(String::as_str).collect();
    if let Some(stray) = measures.keys().find(|name| !known.contains(name.as_str())) {
        bail!("measure {stray} belongs to none of the {} stages given, so the deck was made for another path", stages.len());
    }
    let value = |name: &str| -> Result<f64> {
        let value = *measures.get(name).with_context(|| format!("measure {name} is missing"))?;
        if !value.is_finite() {
            bail!("measure {name} is {value}");
        }
        Ok(value)
    };

    let mut result = [Vec::new(), Vec::new()];
    for (slot, input_rising) in result.iter_mut().zip(EDGES) {
        let flag = settle_measure(input_rising);
        if value(&flag)? != 1.0 {
            bail!("{flag}: a stage output had not settled on its rail at the end of the {} run", edge_name(input_rising));
        }
        let mut previous = value(&input_measure(input_rising))?;
        let mut rising = input_rising;
        for stage in stages {
            rising = rising != stage.inverting;
            let [mid, low, high] = LEVELS.map(|level| value(&stage_measure(input_rising, stage, level)));
            let (mid, low, high) = (mid?, low?, high?);
            let slew = if rising { high - low } else { low - high };
            if slew <= 0.0 || mid < low.min(high) || mid > low.max(high) {
                bail!(
                    "stage {} ({}) in the {} run: crossings low {low:e}, delay level {mid:e} and high {high:e} s are not those of a {} output",
                    stage.instance,
                    stage.label,
                    edge_name(input_rising),
                    if rising { "rising" } else { "falling" }
                );
            }
            slot.push(Timed { delay: mid - previous, slew, rising });
            previous = mid;
        }
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const PS: f64 = 1e-12;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn thresholds() -> Thresholds {
        Thresholds { input_rise: 50.0, input_fall: 50.0, output_rise: 50.0, output_fall: 50.0, slew_lower_rise: 20.0, slew_lower_fall: 20.0, slew_upper_rise: 80.0, slew_upper_fall: 80.0 }
    }

    // Subcircuit lines of the two cells of ci_b, in the extracted port order
    fn netlists() -> BTreeMap<String, Netlist> {
        [("inv_2", "A VGND VNB VPB VPWR Y"), ("nand3_1", "A B C VGND VNB VPB VPWR Y")]
            .into_iter()
            .map(|(cell, ports)| {
                let name = format!("sky130_fd_sc_hd__{cell}");
                (cell.to_string(), Netlist::new(&name, &format!(".subckt {name} {ports}\n.ends"), Path::new("test.spice")).unwrap())
            })
            .collect()
    }

    // Stage edges for one input edge, 50 ps and 40 ps a stage
    fn expected(stages: &[Stage], input_rising: bool) -> Vec<Expected> {
        let mut rising = input_rising;
        stages
            .iter()
            .map(|stage| {
                rising = rising != stage.inverting;
                Expected { load: 5e-15, input_slew: 40.0 * PS, delay: 50.0 * PS, slew: 40.0 * PS, rising }
            })
            .collect()
    }

    struct Bench {
        kit: Kit,
        case: Case,
        stages: Vec<Stage>,
    }

    fn bench() -> Bench {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let case = Case::read(&kit, &root().join(super::super::CASES), "ci_b").unwrap();
        let stages = case.stages(&kit).unwrap();
        Bench { kit, case, stages }
    }

    fn render(bench: &Bench) -> Deck {
        let models = Models::Inline { text: "* no models\n".into(), base: PathBuf::from("/") };
        let thresholds = thresholds();
        let netlists = netlists();
        let (up, down) = (expected(&bench.stages, true), expected(&bench.stages, false));
        let plan = Plan {
            kit: &bench.kit,
            case: &bench.case,
            stages: &bench.stages,
            corner: bench.kit.corner("tt").unwrap(),
            models: &models,
            thresholds: &thresholds,
            expected: [&up, &down],
            netlists: &netlists,
        };
        plan.deck(&root()).unwrap()
    }

    // Element lines of the deck above the control section, by their first word
    fn elements(text: &str) -> BTreeMap<String, Vec<String>> {
        let mut found: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for line in text.lines().skip(1).take_while(|l| !l.starts_with(".control")) {
            let words: Vec<String> = line.split_whitespace().map(str::to_ascii_lowercase).collect();
            if words.is_empty() || words[0].starts_with('*') || words[0].starts_with('.') {
                continue;
            }
            found.entry(words[0].clone()).or_default().extend(words[1..].iter().cloned());
        }
        found
    }

    #[test]
    fn deck_names_every_part_once_and_declares_every_measure() {
        let bench = bench();
        let deck = render(&bench);
        let case = &bench.case;
        assert_eq!(deck.name, "path-ci_b-tt");
        let count = |first: char| deck.text.lines().filter(|l| l.to_ascii_lowercase().starts_with(first)).count();

        // Every instance once, with its pins in port order
        let elements = elements(&deck.text);
        for instance in &case.instances {
            let words = &elements[&format!("x{}", instance.name)];
            let ports: Vec<&str> = if instance.cell == "inv_2" { vec!["A", "VGND", "VNB", "VPB", "VPWR", "Y"] } else { vec!["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"] };
            assert_eq!(words.len(), ports.len() + 1, "x{}", instance.name);
            for (port, net) in ports.iter().zip(words) {
                let wanted = match (instance.pins.get(*port), *port) {
                    (Some(Pin::Net(net)), _) => net.clone(),
                    (Some(Pin::Tied(_)), _) => tie_net(&instance.name, port),
                    (None, "VPWR" | "VPB") => "vdd".into(),
                    (None, _) => "0".into(),
                };
                assert_eq!(*net, wanted, "x{} port {port}", instance.name);
            }
        }
        assert_eq!(count('x'), case.instances.len());
        println!("{} instances, each once with its pins in port order", case.instances.len());

        // A source of its level on every tied input, the supply and the input ramp
        let sides = case.sides();
        for (at, level) in &sides {
            let (instance, pin) = at.split_once('/').unwrap();
            let net = tie_net(instance, pin);
            assert_eq!(elements[&format!("v{net}")], [net.clone(), "0".into(), format!("{}", f64::from(*level) * 1.8)], "{at}");
        }
        assert_eq!(elements["vdd"], ["vdd", "0", "1.8"]);
        assert!(elements.contains_key(INPUT_SOURCE));
        assert_eq!(count('v'), sides.len() + 2);
        println!("{} tied inputs, each on a source of its level, with the supply and the input ramp", sides.len());

        // A wire on every net and the load on the output
        let nets = case.nets(&bench.kit).unwrap();
        for net in &nets {
            let words = &elements[&format!("cwire_{net}")];
            assert_eq!(words[..2], [net.clone(), "0".into()]);
            assert!((words[2].parse::<f64>().unwrap() / case.wires[net] - 1.0).abs() < 1e-12, "{net}");
        }
        assert_eq!(elements[LOAD][..2], [OUTPUT, "0"]);
        assert!((elements[LOAD][2].parse::<f64>().unwrap() / case.output_load - 1.0).abs() < 1e-12);
        assert_eq!(count('c'), nets.len() + 1);
        println!("{} wires and the output load, each once", nets.len());

        // Two transients, each from its operating point on a ramp of transition/0.6
        let ramp = case.input_transition / 0.6;
        let alters: Vec<Vec<f64>> = deck.text.lines().filter_map(|l| l.strip_prefix("alter @vin[pulse] = [ ")).map(|l| l.trim_end_matches(" ]").split(' ').map(|w| w.parse().unwrap()).collect()).collect();
        assert_eq!(alters.len(), 2);
        assert_eq!(alters[0][..2], [0.0, 1.8]);
        assert_eq!(alters[1][..2], [1.8, 0.0]);
        for alter in &alters {
            assert!((alter[3] / ramp - 1.0).abs() < 1e-12 && alter[3] == alter[4]);
        }
        assert_eq!(deck.text.lines().filter(|l| l.starts_with("tran ")).count(), 2);
        assert!(!deck.text.contains("uic"));
        println!("two transients, input rising then falling, ramps of {:.3} ps", ramp / PS);

        // Every measure declared, taken in the run and kept
        assert_eq!(deck.measures, measures(&bench.stages));
        assert_eq!(deck.measures.len(), 2 * (3 * bench.stages.len() + 2));
        for name in &deck.measures {
            let taken = deck.text.lines().any(|l| l.starts_with(&format!("meas tran {name} ")) || l.starts_with(&format!("let {name} = 1")));
            assert!(taken, "{name} is never measured");
            assert_eq!(deck.text.matches(&format!("let {name} = {{$run}}.{name}\n")).count(), 1, "{name} is not kept once");
            assert!(deck.text.contains(&format!("print {name}\n")), "{name} is not printed");
        }
        println!("{} measures declared, measured and kept", deck.measures.len());
    }

    #[test]
    fn measures_follow_each_stage_edge() {
        let bench = bench();
        let deck = render(&bench);

        // Stage p1 (nand3_1) falls on the rising input; p10 ends rising
        for (line, why) in [
            ("meas tran up_in when v(in)=0.900000 rise=1", "input rising"),
            ("meas tran up_p1_mid when v(n1)=0.900000 fall=1", "p1 falling"),
            ("meas tran up_p1_low when v(n1)=0.360000 fall=1", "p1 low level"),
            ("meas tran up_p1_high when v(n1)=1.440000 fall=1", "p1 high level"),
            ("meas tran up_p10_mid when v(out)=0.900000 rise=1", "p10 rising"),
            ("meas tran down_in when v(in)=0.900000 fall=1", "input falling"),
            ("meas tran down_p1_mid when v(n1)=0.900000 rise=1", "p1 rising"),
            ("meas tran down_p10_mid when v(out)=0.900000 fall=1", "p10 falling"),
        ] {
            assert!(deck.text.contains(&format!("{line}\n")), "{why}: no line {line:?}");
            println!("{why}: {line}");
        }
        assert!(deck.text.contains("let up_ok = up_ok*(abs(up_p10_end-1.8) lt 0.036000)"));
        assert!(deck.text.contains("let down_ok = down_ok*(abs(down_p10_end-0) lt 0.036000)"));
        println!("settle flags check every stage output against its rail");
    }

    #[test]
    fn plan_with_wrong_expected_edges_is_refused() {
        let bench = bench();
        let models = Models::Inline { text: "* no models\n".into(), base: PathBuf::from("/") };
        let thresholds = thresholds();
        let netlists = netlists();
        let up = expected(&bench.stages, true);
        let corner = bench.kit.corner("tt").unwrap();
        let plan = |expected: [&[Expected]; 2], netlists: &BTreeMap<String, Netlist>| {
            Plan { kit: &bench.kit, case: &bench.case, stages: &bench.stages, corner, models: &models, thresholds: &thresholds, expected, netlists }.deck(&root()).map(|_| ())
        };
        let err = plan([&up, &up], &netlists).unwrap_err().to_string();
        println!("edges of the rising input given for the falling one: {err}");
        assert!(err.contains("is expected to"), "{err}");
        let err = plan([&up, &up[1..]], &netlists).unwrap_err().to_string();
        println!("one stage short: {err}");
        let mut short = netlists.clone();
        short.remove("inv_2");
        let down = expected(&bench.stages, false);
        let err = plan([&up, &down], &short).unwrap_err().to_string();
        println!("a netlist missing: {err}");
        assert!(err.contains("inv_2"), "{err}");
    }

    // Measures of a run where every stage takes 50 ps and 40 ps, 20% to 80%
    fn good(stages: &[Stage]) -> Measures {
        let mut measures = Measures::new();
        for input_rising in EDGES {
            let mut time = 100.0 * PS;
            measures.insert(input_measure(input_rising), time);
            let mut rising = input_rising;
            for stage in stages {
                rising = rising != stage.inverting;
                time += 50.0 * PS;
                let (low, high) = if rising { (time - 20.0 * PS, time + 20.0 * PS) } else { (time + 20.0 * PS, time - 20.0 * PS) };
                for (level, value) in LEVELS.into_iter().zip([time, low, high]) {
                    measures.insert(stage_measure(input_rising, stage, level), value);
                }
            }
            measures.insert(settle_measure(input_rising), 1.0);
        }
        measures
    }

    #[test]
    fn reader_takes_good_measures_and_refuses_bad_ones() {
        let bench = bench();
        let stages = &bench.stages;
        let measures = good(stages);

        // A good set gives every stage its delay, slew and edge
        let timed = read(&measures, stages).unwrap();
        for (input_rising, run) in EDGES.into_iter().zip(&timed) {
            assert_eq!(run.len(), stages.len());
            let edges: Vec<bool> = expected(stages, input_rising).iter().map(|e| e.rising).collect();
            assert_eq!(run.iter().map(|t| t.rising).collect::<Vec<_>>(), edges);
            for t in run {
                assert!((t.delay - 50.0 * PS).abs() < 1e-18 && (t.slew - 40.0 * PS).abs() < 1e-18, "{t:?}");
            }
        }
        println!("good set: {} stages a run, 50 ps and 40 ps each, edges as the arcs make them", stages.len());

        // Each of these must be refused
        let refuse = |what: &str, measures: &Measures, stages: &[Stage], wanted: &str| {
            let err = read(measures, stages).unwrap_err().to_string();
            println!("{what}: {err}");
            assert!(err.contains(wanted), "{what}: {err}");
        };
        let mut missing = measures.clone();
        missing.remove("down_p4_low");
        refuse("missing measure", &missing, stages, "down_p4_low is missing");
        for garbled in [f64::NAN, f64::INFINITY] {
            let mut bad = measures.clone();
            bad.insert("up_p7_mid".into(), garbled);
            refuse("garbled measure", &bad, stages, "up_p7_mid is");
        }
        let mut unsettled = measures.clone();
        unsettled.insert("down_ok".into(), 0.0);
        refuse("failed settle flag", &unsettled, stages, "had not settled");

        // p3 falls on the rising input; crossings in the order of a rising output
        let mut wrong = measures.clone();
        let (low, high) = (wrong["up_p3_low"], wrong["up_p3_high"]);
        wrong.insert("up_p3_low".into(), high);
        wrong.insert("up_p3_high".into(), low);
        refuse("stage switched the wrong way", &wrong, stages, "not those of a falling output");
        let mut outside = measures.clone();
        outside.insert("up_p5_mid".into(), outside["up_p5_high"].max(outside["up_p5_low"]) + PS);
        refuse("delay crossing outside the slew", &outside, stages, "not those of a");

        // Measures of another stage count
        refuse("one stage fewer", &measures, &stages[..stages.len() - 1], "belongs to none of the 9 stages");
        let mut more = stages.clone();
        more.push(Stage { instance: "p11".into(), ..stages[0].clone() });
        refuse("one stage more", &measures, &more, "up_p11_mid is missing");
    }
}
