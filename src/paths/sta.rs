// Path timing in OpenSTA

use anyhow::{Context, Result, anyhow, bail};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::{Duration, Instant};

use super::case::{Case, INPUT, OUTPUT, Stage};
use crate::liberty::map::run_limited;
use crate::liberty::sta::STA;

/// Longest that one OpenSTA run may take before it is stopped and fails.
pub const TIME_LIMIT: Duration = Duration::from_secs(120);

// Start of the line that the script prints ahead of each report and at its end
const MARKER: &str = "helva-sta:";

// Report units of the script (ns and pF), in seconds and farads
const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

// Rounding of a report at six digits, in ns
const ROUNDING: f64 = 2e-6;

/// One stage of a path as OpenSTA times it.
#[derive(Clone, Debug, PartialEq)]
pub struct StaStage {
    pub instance: String,
    /// Whether the stage's output rises
    pub rising: bool,
    /// Cell delay (s)
    pub delay: f64,
    /// Output slew (s)
    pub slew: f64,
    /// Load on the output (F), the wire and every pin on the net
    pub load: f64,
    /// Slew at the stage's input pin (s)
    pub input_slew: f64,
}

/// The path from the input port to the output port for one input edge.
#[derive(Clone, Debug, PartialEq)]
pub struct StaPath {
    /// Whether the input rises
    pub rising: bool,
    pub stages: Vec<StaStage>,
    /// Arrival at the output port (s)
    pub arrival: f64,
}

/// A net's capacitance as `report_net` gives it (F). Pin and total capacitance hold the smaller and
/// the larger of the rise and fall values.
#[derive(Clone, Debug, PartialEq)]
pub struct NetCapacitance {
    pub net: String,
    pub pins: [f64; 2],
    pub wire: [f64; 2],
    pub total: [f64; 2],
    /// Driver and load pins, as `instance/pin` or the port's name
    pub drivers: Vec<String>,
    pub loads: Vec<String>,
}

/// A case's path timed by OpenSTA.
#[derive(Clone, Debug, PartialEq)]
pub struct StaRun {
    /// The rising input's path, then the falling input's
    pub paths: [StaPath; 2],
    /// Wall time of the OpenSTA run (s)
    pub seconds: f64,
}

// What one run of the script reported
struct Session {
    nets: Vec<NetCapacitance>,
    paths: Option<[StaPath; 2]>,
    seconds: f64,
}

/// Runs `tcl/sta_paths.tcl` on a case and judges what OpenSTA prints.
pub struct Sta {
    pub sta: PathBuf,
    pub script: PathBuf,
    pub time_limit: Duration,
}

impl Sta {
    pub fn new(root: &Path) -> Sta {
        Sta { sta: PathBuf::from(STA), script: root.join("tcl/sta_paths.tcl"), time_limit: TIME_LIMIT }
    }

    /// Time a case's path for a rising and a falling input with one library and the case's SPEF.
    /// `stages` are the case's stages, p1 to pN, which the report must hold in order.
    pub fn run(&self, library: &Path, case_folder: &Path, case: &Case, stages: &[Stage], spef: &Path) -> Result<StaRun> {
        let session = self.session(library, case_folder, case, spef, &[], Some(stages)).with_context(|| format!("OpenSTA on case {} with {}", case.name, library.display()))?;
        let paths = session.paths.expect("the script reports paths where stages are given");
        Ok(StaRun { paths, seconds: session.seconds })
    }

    /// The capacitance of some nets of a case, as OpenSTA reads them from the SPEF.
    pub fn report_nets(&self, library: &Path, case_folder: &Path, case: &Case, spef: &Path, nets: &[&str]) -> Result<Vec<NetCapacitance>> {
        let session = self.session(library, case_folder, case, spef, nets, None).with_context(|| format!("OpenSTA on nets {} of case {} with {}", nets.join(", "), case.name, library.display()))?;
        Ok(session.nets)
    }

    fn session(&self, library: &Path, case_folder: &Path, case: &Case, spef: &Path, nets: &[&str], stages: Option<&[Stage]>) -> Result<Session> {
        // Check every input before OpenSTA starts
        let verilog = case_folder.join(format!("{}.v", case.name));
        let sdc = case_folder.join(format!("{}.sdc", case.name));
        for (what, path) in [("library", library), ("netlist", verilog.as_path()), ("SDC", sdc.as_path()), ("SPEF", spef), ("OpenSTA script", self.script.as_path())] {
            if !path.is_file() {
                bail!("{what} {} is missing", path.display());
            }
        }
        let absolute = |path: &Path| path.canonicalize().with_context(|| format!("can't resolve {}", path.display()));
        let sides: Vec<String> = case.sides().iter().map(|(pin, level)| format!("{pin} {level}")).collect();
        let arcs: Vec<String> = stages.unwrap_or(&[]).iter().map(|s| format!("{}/{} {}", s.instance, s.pin, if s.inverting { "negative_unate" } else { "positive_unate" })).collect();

        // Run the script with its inputs in the environment
        let mut command = Command::new(&self.sta);
        command
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(absolute(&self.script)?)
            .env("HELVA_LIBERTY", absolute(library)?)
            .env("HELVA_VERILOG", absolute(&verilog)?)
            .env("HELVA_TOP", &case.name)
            .env("HELVA_SDC", absolute(&sdc)?)
            .env("HELVA_SPEF", absolute(spef)?)
            .env("HELVA_FROM", INPUT)
            .env("HELVA_TO", OUTPUT)
            .env("HELVA_SIDES", sides.join(" "))
            .env("HELVA_ARCS", arcs.join(" "))
            .env("HELVA_NETS", nets.join(" "))
            .env("HELVA_PATHS", if stages.is_some() { "1" } else { "0" });
        let started = Instant::now();
        let (status, log) = run_limited(command, self.time_limit).with_context(|| format!("running {}", self.sta.display()))?;
        let seconds = started.elapsed().as_secs_f64();

        // Judge the log first, because it names the fault better than the exit status does
        let (nets, paths) = read_log(&log, nets, stages).map_err(|err| if status.success() { err } else { anyhow!("{err:#} (OpenSTA ended with {status})") })?;
        if !status.success() {
            bail!("OpenSTA ended with {status}, though its log reads clean");
        }
        Ok(Session { nets, paths, seconds })
    }
}

/// Read the log of `tcl/sta_paths.tcl`: a report of each net asked for, in order, then the rising and
/// the falling input's paths where `stages` are given, and the closing line. Every line that OpenSTA
/// prints outside a report, and every line of a report that does not parse, fails.
pub fn read_log(log: &str, nets: &[&str], stages: Option<&[Stage]>) -> Result<(Vec<NetCapacitance>, Option<[StaPath; 2]>)> {
    let lines: Vec<&str> = log.lines().collect();

    // Split the log at the script's markers
    let mut sections: Vec<(&str, String)> = Vec::new();
    let mut stray: Vec<&str> = Vec::new();
    for line in &lines {
        if let Some(name) = line.strip_prefix(MARKER) {
            sections.push((name.trim(), String::new()));
        } else if let Some((_, body)) = sections.last_mut() {
            body.push_str(line);
            body.push('\n');
        } else if !line.trim().is_empty() {
            stray.push(line);
        }
    }
    if !stray.is_empty() {
        bail!("OpenSTA printed {} while reading the case: {}", count(stray.len()), excerpt(&stray));
    }

    // Match the sections to what the script was asked for
    let mut expected: Vec<String> = nets.iter().map(|net| format!("net {net}")).collect();
    if stages.is_some() {
        expected.extend(["path rise".to_string(), "path fall".to_string()]);
    }
    expected.push("done".to_string());
    for (k, name) in expected.iter().enumerate() {
        match sections.get(k) {
            Some((found, _)) if found == name => {}
            Some((found, _)) => bail!("OpenSTA's log holds the report {found:?} where {name:?} belongs"),
            None => {
                let last: Vec<&str> = lines.iter().rev().filter(|l| !l.trim().is_empty()).take(3).copied().collect::<Vec<_>>().into_iter().rev().collect();
                bail!("OpenSTA stopped before the report {name:?}{}", if last.is_empty() { String::new() } else { format!(": {}", excerpt(&last)) });
            }
        }
    }
    if sections.len() > expected.len() {
        bail!("OpenSTA's log holds the report {:?} past the end", sections[expected.len()].0);
    }
    let (_, after) = &sections[expected.len() - 1];
    let after: Vec<&str> = after.lines().filter(|l| !l.trim().is_empty()).collect();
    if !after.is_empty() {
        bail!("OpenSTA printed {} after the last report: {}", count(after.len()), excerpt(&after));
    }

    // Parse each report
    let read_nets = nets.iter().zip(&sections).map(|(net, (_, body))| parse_net(body, net)).collect::<Result<Vec<_>>>()?;
    let paths = match stages {
        Some(stages) => {
            let rise = parse_report(&sections[nets.len()].1, stages, true).context("the path for a rising input")?;
            let fall = parse_report(&sections[nets.len() + 1].1, stages, false).context("the path for a falling input")?;
            Some([rise, fall])
        }
        None => None,
    };
    Ok((read_nets, paths))
}

fn count(lines: usize) -> String {
    if lines == 1 { "1 line".to_string() } else { format!("{lines} lines") }
}

fn excerpt(lines: &[&str]) -> String {
    let shown: Vec<&str> = lines.iter().take(5).map(|l| l.trim()).collect();
    format!("{}{}", shown.join(" / "), if lines.len() > shown.len() { " / ..." } else { "" })
}

// One row of a path report: its numbers, its edge and the words that describe it
struct Row<'a> {
    numbers: Vec<f64>,
    rising: bool,
    words: Vec<&'a str>,
}

fn row(line: &str) -> Result<Row<'_>> {
    let tokens: Vec<&str> = line.split_whitespace().collect();
    let edge = tokens.iter().position(|t| *t == "^" || *t == "v").with_context(|| format!("unparsed line {line:?}, which has no edge mark (^ or v)"))?;
    let numbers = tokens[..edge].iter().map(|t| report_number(t, line)).collect::<Result<Vec<f64>>>()?;
    Ok(Row { numbers, rising: tokens[edge] == "^", words: tokens[edge + 1..].to_vec() })
}

fn report_number(token: &str, line: &str) -> Result<f64> {
    token.parse::<f64>().ok().filter(|v| v.is_finite()).with_context(|| format!("{token:?} is not a number in {line:?}"))
}

fn edge(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

/// Parse one `report_checks -unconstrained -fields {slew cap input_pins} -digits 6` report of the path
/// from the input port to the output port, in ns and pF. The stages must be `stages` in order, each
/// output edge must follow from the input edge through the arcs' senses, and each time must be the
/// one before it plus the delay.
pub fn parse_report(text: &str, stages: &[Stage], rising: bool) -> Result<StaPath> {
    let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(k, l)| (k + 1, l.trim())).filter(|(_, l)| !l.is_empty()).collect();
    if lines.iter().any(|(_, l)| l.starts_with("No paths found")) {
        bail!("OpenSTA found no path from {INPUT} to {OUTPUT} for a {} input", edge(rising));
    }
    let mut next = lines.iter().copied();
    let mut take = |what: &str| next.next().with_context(|| format!("the report ends before {what}"));
    let fail = |(k, line): (usize, &str), what: &str| anyhow!("report line {k}: expected {what}, found {line:?}");

    // Check the heading
    for wanted in [format!("Startpoint: {INPUT} (input port)"), format!("Endpoint: {OUTPUT} (output port)"), "Path Group: unconstrained".to_string(), "Path Type: max".to_string()] {
        let got = take(&wanted)?;
        if got.1 != wanted {
            return Err(fail(got, &wanted));
        }
    }
    let got = take("the column heading")?;
    if got.1.split_whitespace().collect::<Vec<_>>() != ["Cap", "Slew", "Delay", "Time", "Description"] {
        return Err(fail(got, "the columns Cap, Slew, Delay, Time and Description"));
    }
    let got = take("a rule")?;
    if !got.1.chars().all(|c| c == '-') {
        return Err(fail(got, "a rule"));
    }

    // Read one row with a given number of columns, edge and description. A row of another pin names
    // the stage as missing or out of order.
    let mut read = |what: &str, columns: usize, rising: bool, words: &dyn Fn(&[&str]) -> bool, stage: Option<&str>| -> Result<Vec<f64>> {
        let got = take(what)?;
        let parsed = row(got.1).with_context(|| format!("report line {}", got.0))?;
        if parsed.numbers.len() != columns || !words(&parsed.words) {
            let err = fail(got, what);
            return Err(match stage {
                Some(instance) => err.context(format!("stage {instance} is missing or out of order")),
                None => err,
            });
        }
        if parsed.rising != rising {
            bail!("report line {}: {what} {} where the path's arcs make it {}: {:?}", got.0, edge(parsed.rising), edge(rising), got.1);
        }
        Ok(parsed.numbers)
    };

    // Start at the input port
    let start = read("the input external delay", 2, rising, &|w| w == ["input", "external", "delay"], None)?;
    let port = read(&format!("the input port {INPUT}"), 4, rising, &|w| w == [INPUT, &format!("({INPUT})")], None)?;
    let mut time = start[1];
    if (port[3] - time - port[2]).abs() > ROUNDING {
        bail!("the input port's time {} ns is not the external delay's {time} ns plus {} ns", port[3], port[2]);
    }
    time = port[3];

    // Read each stage's input pin and output pin
    let mut result = Vec::new();
    let mut level = rising;
    for stage in stages {
        let input_pin = format!("{}/{}", stage.instance, stage.pin);
        let cell = format!("__{})", stage.cell);
        let of_cell = |w: &[&str]| w.len() == 2 && w[1].starts_with('(') && (w[1] == format!("({})", stage.cell) || w[1].ends_with(&cell));
        let what = format!("stage {}'s input {input_pin} ({})", stage.instance, stage.cell);
        let input = read(&what, 3, level, &|w| of_cell(w) && w[0] == input_pin, Some(&stage.instance))?;
        let (wire, arrived) = (input[1], input[2]);
        if wire.abs() > ROUNDING || (arrived - time - wire).abs() > ROUNDING {
            bail!("{input_pin} is reached at {arrived} ns after a wire delay of {wire} ns from {time} ns, where the SPEF's wires add none");
        }
        let output_rising = level ^ stage.inverting;
        let prefix = format!("{}/", stage.instance);
        let what = format!("stage {}'s output ({})", stage.instance, stage.cell);
        let output = read(&what, 4, output_rising, &|w| of_cell(w) && w[0].strip_prefix(&prefix).is_some_and(|pin| !pin.is_empty() && pin != stage.pin), Some(&stage.instance))?;
        let (load, slew, delay, arrived_out) = (output[0], output[1], output[2], output[3]);
        if (arrived_out - arrived - delay).abs() > ROUNDING {
            bail!("stage {}'s output time {arrived_out} ns is not its input's {arrived} ns plus its delay {delay} ns", stage.instance);
        }
        // A stage's delay may be negative, where a slow input meets a light load, as the tables hold it
        if load < 0.0 || slew <= 0.0 || input[0] <= 0.0 {
            bail!("stage {} has a load of {load} pF, a slew of {slew} ns and an input slew of {} ns, which must be positive", stage.instance, input[0]);
        }
        result.push(StaStage { instance: stage.instance.clone(), rising: output_rising, delay: delay * NS, slew: slew * NS, load: load * PF, input_slew: input[0] * NS });
        time = arrived_out;
        level = output_rising;
    }

    // End at the output port with the arrival
    let last = stages.last().map_or(INPUT, |s| s.instance.as_str());
    let end = read(&format!("the output port {OUTPUT} right after {last}"), 3, level, &|w| w == [OUTPUT, &format!("({OUTPUT})")], None)?;
    if (end[2] - time - end[1]).abs() > ROUNDING || end[1].abs() > ROUNDING {
        bail!("the output port is reached at {} ns after a wire delay of {} ns from {time} ns, where the SPEF's wires add none", end[2], end[1]);
    }
    let got = take("the data arrival time")?;
    let arrival = match got.1.split_whitespace().collect::<Vec<_>>().as_slice() {
        [value, "data", "arrival", "time"] => report_number(value, got.1).with_context(|| format!("report line {}", got.0))?,
        _ => return Err(fail(got, "the data arrival time")),
    };
    if (arrival - end[2]).abs() > ROUNDING {
        bail!("the data arrival time {arrival} ns differs from the output port's time {} ns", end[2]);
    }
    for wanted in ["a rule", "(Path is unconstrained)"] {
        let got = take(wanted)?;
        let matches = if wanted == "a rule" { got.1.chars().all(|c| c == '-') } else { got.1 == wanted };
        if !matches {
            return Err(fail(got, wanted));
        }
    }
    if let Some(extra) = next.next() {
        return Err(fail(extra, "the end of the report"));
    }
    Ok(StaPath { rising, stages: result, arrival: arrival * NS })
}

/// Parse one `report_net -digits 6` report, in pF.
pub fn parse_net(text: &str, net: &str) -> Result<NetCapacitance> {
    let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(k, l)| (k + 1, l.trim())).filter(|(_, l)| !l.is_empty()).collect();
    let at = |k: usize| format!("report of net {net}, line {k}");
    let mut next = lines.iter().copied();
    let mut take = |what: &str| next.next().with_context(|| format!("the report of net {net} ends before {what}"));

    // Read the heading and the three capacitances
    let got = take("the net's name")?;
    if got.1 != format!("Net {net}") {
        bail!("{}: expected \"Net {net}\", found {:?}", at(got.0), got.1);
    }
    let mut values = Vec::new();
    for label in ["Pin capacitance:", "Wire capacitance:", "Total capacitance:"] {
        let got = take(label)?;
        let text = got.1.strip_prefix(label).with_context(|| format!("{}: expected {label:?}, found {:?}", at(got.0), got.1))?.trim();
        values.push(range(text).with_context(|| at(got.0))?);
    }
    let mut counts = Vec::new();
    for label in ["Number of drivers:", "Number of loads:", "Number of pins:"] {
        let got = take(label)?;
        let count = got.1.strip_prefix(label).and_then(|t| t.trim().parse::<usize>().ok()).with_context(|| format!("{}: expected {label:?} and a count, found {:?}", at(got.0), got.1))?;
        counts.push(count);
    }

    // Read the driver and load pins
    let mut drivers = Vec::new();
    let mut loads = Vec::new();
    let mut list: Option<&mut Vec<String>> = None;
    for (k, line) in next {
        match line {
            "Driver pins" => list = Some(&mut drivers),
            "Load pins" => list = Some(&mut loads),
            _ => {
                let Some(pins) = list.as_deref_mut() else { bail!("{}: {line:?} stands before the pin lists", at(k)) };
                let words: Vec<&str> = line.split_whitespace().collect();
                match words.as_slice() {
                    [pin, "input" | "output", ..] => pins.push(pin.to_string()),
                    _ => bail!("{}: {line:?} is no pin of the net", at(k)),
                }
            }
        }
    }
    if drivers.len() != counts[0] || loads.len() != counts[1] || drivers.len() + loads.len() != counts[2] {
        bail!("report of net {net} counts {} drivers, {} loads and {} pins, but lists {} drivers and {} loads", counts[0], counts[1], counts[2], drivers.len(), loads.len());
    }
    Ok(NetCapacitance { net: net.to_string(), pins: values[0], wire: values[1], total: values[2], drivers, loads })
}

// A capacitance or a range `low-high` in pF, in farads
fn range(text: &str) -> Result<[f64; 2]> {
    let number = |t: &str| t.parse::<f64>().ok().filter(|v| v.is_finite() && *v >= 0.0).map(|v| v * PF).with_context(|| format!("{t:?} is not a capacitance"));
    match text.split_once('-') {
        Some((low, high)) => Ok([number(low)?, number(high)?]),
        None => {
            let value = number(text)?;
            Ok([value, value])
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn ci_a() -> Vec<Stage> {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        Case::read(&kit, &root().join(super::super::CASES), "ci_a").unwrap().stages(&kit).unwrap()
    }

    // The log of tcl/sta_paths.tcl on ci_a with HELVA's tt library
    fn log() -> String {
        std::fs::read_to_string(root().join("tests/fixtures/sta/ci_a_tt.txt")).unwrap()
    }

    fn changed(from: &str, to: &str) -> String {
        let text = log();
        assert!(text.contains(from), "the log holds no {from:?}");
        text.replacen(from, to, 1)
    }

    fn refused(text: &str) -> String {
        let err = read_log(text, &[], Some(&ci_a())).expect_err("the log must be refused");
        let message = format!("{err:#}");
        println!("refused as expected: {message}");
        message
    }

    // The two lines of a stage in the rising input's report
    fn stage_lines(text: &str, instance: &str) -> String {
        let lines: Vec<&str> = text.lines().collect();
        let first = lines.iter().position(|l| l.contains(&format!(" {instance}/"))).unwrap();
        format!("{}\n{}\n", lines[first], lines[first + 1])
    }

    #[test]
    fn the_log_parses() {
        let stages = ci_a();
        let (nets, paths) = read_log(&log(), &[], Some(&stages)).unwrap_or_else(|e| panic!("{e:#}"));
        assert!(nets.is_empty());
        let [rise, fall] = paths.unwrap();
        println!("rise {:.3} ps, fall {:.3} ps", rise.arrival * 1e12, fall.arrival * 1e12);
        assert!(rise.rising && !fall.rising);
        assert_eq!(rise.stages.len(), stages.len());
        assert!((rise.arrival - 1.958609e-9).abs() < 1e-18 && (fall.arrival - 1.974188e-9).abs() < 1e-18);
        let first = &rise.stages[0];
        assert_eq!(first.instance, "p1");
        assert!(!first.rising);
        for (value, expected) in [(first.load, 0.003525e-12), (first.slew, 0.027217e-9), (first.delay, 0.036720e-9), (first.input_slew, 0.1019e-9)] {
            assert!((value - expected).abs() < expected * 1e-9, "{value:e} against {expected:e}");
        }
        assert_eq!(rise.stages.iter().map(|s| s.rising).collect::<Vec<_>>(), (0..stages.len()).map(|k| k % 2 == 1).collect::<Vec<_>>());
    }

    #[test]
    fn a_report_with_no_path_fails() {
        let text = log();
        let start = text.find("Startpoint").unwrap();
        let end = text.find("helva-sta: path fall").unwrap();
        let text = format!("{}No paths found.\n\n{}", &text[..start], &text[end..]);
        assert!(refused(&text).contains("found no path from in to out for a rising input"));
    }

    #[test]
    fn a_garbled_number_fails() {
        assert!(refused(&changed("0.149969", "0.14x969")).contains("\"0.14x969\" is not a number"));
    }

    #[test]
    fn an_unknown_line_fails() {
        let line = "   0.014808    0.185185    0.197424    0.384113 v p3/Y (sky130_fd_sc_hd__nand3_1)\n";
        assert!(refused(&changed(line, &format!("{line}Warning: parasitics of p3 are incomplete\n"))).contains("unparsed line \"Warning: parasitics of p3"));
    }

    #[test]
    fn a_missing_stage_fails() {
        let text = log();
        let p3 = stage_lines(&text, "p3");
        assert!(refused(&text.replacen(&p3, "", 1)).contains("stage p3 is missing or out of order"));
    }

    #[test]
    fn stages_out_of_order_fail() {
        let text = log();
        let (p3, p4) = (stage_lines(&text, "p3"), stage_lines(&text, "p4"));
        let swapped = text.replacen(&format!("{p3}{p4}"), &format!("{p4}{p3}"), 1);
        assert_ne!(swapped, text);
        assert!(refused(&swapped).contains("stage p3 is missing or out of order"));
    }

    #[test]
    fn an_edge_against_the_arcs_fails() {
        assert!(refused(&changed("v p1/Y (sky130_fd_sc_hd__inv_2)", "^ p1/Y (sky130_fd_sc_hd__inv_2)")).contains("rising where the path's arcs make it falling"));
    }

    #[test]
    fn a_warning_outside_the_reports_fails() {
        let warning = "Warning 1650: ci_a.spef line 310, net stray not found.\n";
        assert!(refused(&format!("{warning}{}", log())).contains("OpenSTA printed 1 line while reading the case: Warning 1650"));
        assert!(refused(&format!("{}{warning}", log())).contains("printed 1 line after the last report: Warning 1650"));
    }

    #[test]
    fn a_log_that_stops_early_fails() {
        let text = log();
        let end = text.find("helva-sta: path fall").unwrap();
        assert!(refused(&format!("{}Error: sta_paths.tcl, 40 unknown option\n", &text[..end])).contains("stopped before the report \"path fall\""));
    }

    #[test]
    fn a_net_report_parses() {
        let text = "Net n1\n Pin capacitance: 0.002556-0.002581\n Wire capacitance: 0.000969\n Total capacitance: 0.003525-0.003550\n Number of drivers: 1\n Number of loads: 1\n Number of pins: 2\n\nDriver pins\n p1/Y output (sky130_fd_sc_hd__inv_2)\n\nLoad pins\n p2/B input (sky130_fd_sc_hd__nand3_1) 0.002556-0.002581\n";
        let net = parse_net(text, "n1").unwrap();
        assert_eq!((net.drivers.as_slice(), net.loads.as_slice()), (["p1/Y".to_string()].as_slice(), ["p2/B".to_string()].as_slice()));
        assert!((net.wire[0] - 0.969e-15).abs() < 1e-21 && (net.pins[1] - 2.581e-15).abs() < 1e-21);
        let err = parse_net(&text.replace("Number of loads: 1", "Number of loads: 2"), "n1").unwrap_err();
        println!("refused as expected: {err:#}");
        assert!(parse_net(&text.replace("0.000969", "0.00x969"), "n1").is_err());
    }
}
