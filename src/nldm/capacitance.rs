// Pin capacitance

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::{LOAD, OUTPUT_NET, input_net, source_name};
use crate::engine::{Deck, Measures, Models, template};
use crate::extract::Netlist;
use crate::kit::{CapacitanceSettings, Cell, Corner, EDGES, Kit, edge_name};

/// Bounds of a plausible input capacitance (F). The cross-check's window and time step follow them.
pub const SMALLEST: f64 = 0.5e-15;
pub const LARGEST: f64 = 20e-15;

/// A node has settled where it lies within this share of the supply from its level. A swing's charge
/// has settled where its last stretch adds less than this share of it.
pub const SETTLED_SHARE: f64 = 1e-3;

/// Share of a linear ramp between its 20% and 80% points.
const SLEW_SHARE: f64 = 0.6;

/// Each level of a charge run holds for the ramp and this many slews. Its largest step is the slew
/// over `STEPS_PER_SLEW`.
const SETTLE_SLEWS: f64 = 10.0;
const STEPS_PER_SLEW: f64 = 20.0;

/// Each level of the cross-check lasts this many time constants of the resistor with LARGEST. Its
/// largest step is the time constant with SMALLEST over `STEPS_PER_TIME_CONSTANT`.
const WINDOW_TIME_CONSTANTS: f64 = 10.0;
const STEPS_PER_TIME_CONSTANT: f64 = 5.0;

/// Loads beyond this are taken for a value in the wrong unit (F).
const LARGEST_LOAD: f64 = 1e-10;

/// A source as the deck declares it. Every run alters its levels and timing before it simulates.
const IDLE: &str = "pulse(0 0 0 1e-12 1e-12 1e-9 1)";

/// Rise and fall capacitance of one input pin (F).
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

impl PinCapacitance {
    pub fn mean(&self) -> f64 {
        (self.rise + self.fall) / 2.0
    }

    fn edge(&self, rising: bool) -> f64 {
        if rising { self.rise } else { self.fall }
    }
}

/// Input pins of a cell, in the order of their first arc.
pub fn inputs(cell: &Cell) -> Vec<&str> {
    let mut pins: Vec<&str> = Vec::new();
    for arc in &cell.arcs {
        if !pins.contains(&arc.pin.as_str()) {
            pins.push(&arc.pin);
        }
    }
    pins
}

// Levels of the other inputs while `pin` swings, from the side states of the pin's first arc
fn side_levels<'a>(cell: &'a Cell, pin: &str, inputs: &[&'a str]) -> Result<BTreeMap<&'a str, u8>> {
    let arc = cell.arcs.iter().find(|arc| arc.pin == pin).with_context(|| format!("cell {} has no arc of pin {pin}", cell.name))?;
    let label = cell.arc_label(arc);
    let mut levels = BTreeMap::new();
    for input in inputs.iter().filter(|input| **input != pin) {
        match arc.side.get(*input) {
            Some(level @ (0 | 1)) => levels.insert(*input, *level),
            Some(level) => bail!("cell {} arc {label}: side input {input} is set to {level}, which is not 0 or 1", cell.name),
            None => bail!("cell {} arc {label}: side input {input} has no state", cell.name),
        };
    }
    if let Some(extra) = arc.side.keys().find(|side| !inputs.contains(&side.as_str()) || *side == pin) {
        bail!("cell {} arc {label}: {extra} is given a side state but is no other input with an arc of its own", cell.name);
    }
    Ok(levels)
}

// Times of one run. The pin rises at `start`, holds until `half + start` and then falls. Each half is
// integrated whole, and its last `tail` shows whether the charge has stopped.
#[derive(Clone, Copy, Debug)]
struct Timing {
    start: f64,
    edge: f64,
    half: f64,
    tail: f64,
    step: f64,
}

impl Timing {
    fn charge(settings: &CapacitanceSettings) -> Timing {
        let slew = settings.slew;
        let edge = slew / SLEW_SHARE;
        Timing { start: slew, edge, half: slew + edge + SETTLE_SLEWS * slew, tail: slew, step: slew / STEPS_PER_SLEW }
    }

    fn cross(settings: &CapacitanceSettings) -> Timing {
        let slowest = settings.resistor * LARGEST;
        let step = settings.resistor * SMALLEST / STEPS_PER_TIME_CONSTANT;
        let start = STEPS_PER_TIME_CONSTANT * step;
        Timing { start, edge: step, half: start + step + WINDOW_TIME_CONSTANTS * slowest, tail: slowest, step }
    }

    fn stop(&self) -> f64 {
        2.0 * self.half
    }

    fn pulse(&self, low: f64, high: f64) -> String {
        format!("[ {low} {high} {} {} {} {} 1 ]", number(self.start), number(self.edge), number(self.edge), number(self.half - self.edge))
    }
}

// Print a value with at most nine significant digits, to keep rounding noise out of the deck. Every
// use of one time prints the same text, so a window and the analysis end at exactly the same point.
fn number(value: f64) -> String {
    let text = format!("{value:.8e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    format!("{}e{exponent}", mantissa.trim_end_matches('0').trim_end_matches('.'))
}

// How one run drives its pin and which current it integrates
struct Swing<'a> {
    pin: &'a str,
    prefix: &'static str,
    current: String,
    /// The integrated current is positive while it flows into the pin
    flows_in: bool,
    timing: Timing,
}

fn check_inputs(settings: &CapacitanceSettings, load: f64) -> Result<()> {
    for (name, value) in [("capacitance.slew", settings.slew), ("capacitance.resistor", settings.resistor)] {
        if !(value > 0.0 && value.is_finite()) {
            bail!("[nldm] {name} must be positive, not {value}");
        }
    }
    if !(load > 0.0 && load < LARGEST_LOAD) {
        bail!("output load {load} F is no plausible load; it must be positive and in farads (such as 5e-16)");
    }
    Ok(())
}

// Name of one measure, such as cap_A_rise
fn measure_name(prefix: &str, pin: &str, rising: bool) -> String {
    format!("{prefix}_{pin}_{}", edge_name(rising))
}

// Control lines of one run: hold the side inputs, swing the pin up and back, integrate each half,
// and copy the capacitances and their settle flags into the const plot
fn run(text: &mut String, swing: &Swing, levels: &BTreeMap<&str, u8>, vdd: f64, load: f64) -> Vec<String> {
    let Swing { pin, prefix, ref current, flows_in, timing } = *swing;
    let (half, stop) = (timing.half, timing.stop());
    let (near, share) = (number(SETTLED_SHARE * vdd), number(SETTLED_SHARE));

    // Sources, load and saved vectors
    let _ = writeln!(text, "* Pin {pin}\nalter {LOAD} = {}", number(load));
    let _ = writeln!(text, "alter @{}[pulse] = {}", source_name(pin), timing.pulse(0.0, vdd));
    for (input, level) in levels {
        let held = if *level == 0 { 0.0 } else { vdd };
        let _ = writeln!(text, "alter @{}[pulse] = {}", source_name(input), timing.pulse(held, held));
    }
    let _ = writeln!(text, "save v({}) v({OUTPUT_NET}) {current}", input_net(pin));
    let _ = writeln!(text, "tran {step} {} 0 {step}", number(stop), step = number(timing.step));

    // Charge, tail and end levels of each half
    for (edge, from, to) in [("rise", 0.0, half), ("fall", half, stop)] {
        let (from, tail, to) = (number(from), number(to - timing.tail), number(to));
        let _ = writeln!(text, "meas tran q_{edge} integ {current} from={from} to={to}");
        let _ = writeln!(text, "meas tran tail_{edge} integ {current} from={tail} to={to}");
        let _ = writeln!(text, "meas tran input_{edge} find v({}) at={to}", input_net(pin));
        let _ = writeln!(text, "meas tran output_{edge} find v({OUTPUT_NET}) at={to}");
    }

    // Capacitances and settle flags
    text.push_str("set run = $curplot\nsetplot const\n");
    let mut names = Vec::new();
    for rising in EDGES {
        let edge = edge_name(rising);
        let name = measure_name(prefix, pin, rising);
        let sign = if flows_in == rising { "" } else { "-" };
        let offset = if rising { format!("-{vdd}") } else { String::new() };
        let _ = writeln!(text, "let {name} = {sign}{{$run}}.q_{edge}/{vdd}");
        let _ = writeln!(
            text,
            "let ok_{name} = (abs({{$run}}.input_{edge}{offset}) lt {near})*((abs({{$run}}.output_{edge}) lt {near})+(abs({{$run}}.output_{edge}-{vdd}) lt {near}))*(abs({{$run}}.tail_{edge}) lt {share}*abs({{$run}}.q_{edge}))"
        );
        names.push(name.clone());
        names.push(format!("ok_{name}"));
    }
    text.push_str("destroy all\n");
    names
}

/// Control lines for every input of the cell, and the measures they declare.
pub fn runs(cell: &Cell, corner: &Corner, settings: &CapacitanceSettings, load: f64) -> Result<(String, Vec<String>)> {
    check_inputs(settings, load)?;
    let pins = inputs(cell);
    if pins.is_empty() {
        bail!("cell {} has no arc, so no input to measure", cell.name);
    }
    let timing = Timing::charge(settings);
    let mut text = String::new();
    let mut measures = Vec::new();
    for pin in &pins {
        let levels = side_levels(cell, pin, &pins)?;
        let swing = Swing { pin, prefix: "cap", current: format!("i({})", source_name(pin)), flows_in: false, timing };
        measures.extend(run(&mut text, &swing, &levels, corner.vdd, load));
    }
    Ok((text.trim_end().to_string(), measures))
}

// The netlist must be the cell's own, and every input of it must have an arc
fn check_netlist(kit: &Kit, cell: &Cell, netlist: &Netlist) -> Result<()> {
    let wanted = format!("{}__{}", kit.library.name, cell.name);
    if netlist.name != wanted {
        bail!("the netlist given for cell {} defines {}, not {wanted}", cell.name, netlist.name);
    }
    if !netlist.ports.contains(&cell.output) {
        bail!("{wanted} has no output port {}", cell.output);
    }
    let netlist_inputs = netlist.inputs(&cell.output);
    cell.check_arcs(&netlist_inputs)?;
    if let Some(input) = netlist_inputs.iter().find(|input| !cell.arcs.iter().any(|arc| arc.pin == **input)) {
        bail!("input {input} of {wanted} has no arc, so the side states to measure it in are unknown");
    }
    Ok(())
}

// Placeholder values that both templates share
fn common_values(cell: &Cell, netlist: &Netlist, corner: &Corner, models: &Models, load: f64, sources: Vec<String>) -> Result<BTreeMap<String, String>> {
    let mut pins: BTreeMap<&str, String> = inputs(cell).into_iter().map(|pin| (pin, input_net(pin))).collect();
    pins.insert(&cell.output, OUTPUT_NET.to_string());
    Ok([
        ("cell", cell.name.clone()),
        ("corner", corner.name.clone()),
        ("fingerprint", models.fingerprint()?),
        ("models", models.deck_lines()),
        ("temp", format!("{}", corner.temp)),
        ("cells", netlist.text.clone()),
        ("vdd", format!("{}", corner.vdd)),
        ("sources", sources.join("\n")),
        ("instance", netlist.instance("cell", &pins)?),
        ("load", format!("{LOAD} {OUTPUT_NET} 0 {}", number(load))),
    ]
    .into_iter()
    .map(|(k, v)| (k.to_string(), v))
    .collect())
}

fn read_template(root: &Path, name: &str) -> Result<String> {
    let path = root.join(name);
    std::fs::read_to_string(&path).with_context(|| format!("deck template {} is missing", path.display()))
}

/// A standalone deck (template decks/pincap.sp) with the cell, its sources and load, and `runs()` as
/// its control block.
pub fn deck(root: &Path, kit: &Kit, cell: &Cell, netlist: &Netlist, corner: &Corner, models: &Models, load: f64) -> Result<Deck> {
    check_netlist(kit, cell, netlist)?;
    let (runs, measures) = runs(cell, corner, &kit.nldm.capacitance, load)?;
    let sources = inputs(cell).into_iter().map(|pin| format!("{} {} 0 {IDLE}", source_name(pin), input_net(pin))).collect();
    let mut values = common_values(cell, netlist, corner, models, load, sources)?;
    values.insert("runs".into(), runs);
    let text = template::render("decks/pincap.sp", &read_template(root, "decks/pincap.sp")?, &values)?;
    Deck::new(&format!("pincap-{}-{}", corner.name, cell.name), &text, measures)
}

/// The second simulation of one pin (template decks/pincap_rc.sp): a step from 0 to VDD and back
/// through `resistor` into the pin, the resistor's current integrated until the pin has settled, with
/// the same load and side states as `runs()`.
pub fn cross_deck(root: &Path, kit: &Kit, cell: &Cell, netlist: &Netlist, corner: &Corner, models: &Models, load: f64, pin: &str) -> Result<Deck> {
    check_netlist(kit, cell, netlist)?;
    let settings = &kit.nldm.capacitance;
    check_inputs(settings, load)?;
    let pins = inputs(cell);
    let levels = side_levels(cell, pin, &pins)?;

    // The step reaches the pin through the resistor
    let resistor = format!("rpin_{pin}");
    let drive = format!("drive_{pin}");
    let mut sources = Vec::new();
    for input in &pins {
        let net = if input == &pin { drive.clone() } else { input_net(input) };
        sources.push(format!("{} {net} 0 {IDLE}", source_name(input)));
    }
    sources.push(format!("{resistor} {drive} {} {}", input_net(pin), number(settings.resistor)));

    let swing = Swing { pin, prefix: "rc", current: format!("@{resistor}[i]"), flows_in: true, timing: Timing::cross(settings) };
    let mut runs = String::new();
    let measures = run(&mut runs, &swing, &levels, corner.vdd, load);
    let mut values = common_values(cell, netlist, corner, models, load, sources)?;
    values.insert("pin".into(), pin.to_string());
    values.insert("runs".into(), runs.trim_end().to_string());
    let text = template::render("decks/pincap_rc.sp", &read_template(root, "decks/pincap_rc.sp")?, &values)?;
    Deck::new(&format!("pincap_rc-{}-{}-{pin}", corner.name, cell.name), &text, measures)
}

// Both edges of one pin, each present, finite, positive and settled
fn read_pin(prefix: &str, pin: &str, measures: &Measures) -> Result<PinCapacitance> {
    let get = |key: &str| -> Result<f64> { measures.get(&key.to_ascii_lowercase()).copied().with_context(|| format!("measure {key} is missing")) };
    let mut values = [0.0; 2];
    for (value, rising) in values.iter_mut().zip(EDGES) {
        let name = measure_name(prefix, pin, rising);
        let capacitance = get(&name)?;
        let settled = get(&format!("ok_{name}"))?;
        if !capacitance.is_finite() {
            bail!("measure {name} is not finite ({capacitance})");
        }
        if !(capacitance > 0.0) {
            bail!("measure {name} is {capacitance:e} F, where a capacitance must be positive");
        }
        if settled != 1.0 {
            bail!("pin {pin} {}: the input, the output or the pin's charge had not settled at the end of the window (ok_{name} = {settled}), so the window was too short", edge_name(rising));
        }
        *value = capacitance;
    }
    Ok(PinCapacitance { pin: pin.to_string(), rise: values[0], fall: values[1] })
}

/// Every input of the cell, in the order of its first arc. A missing, negative or non-finite value,
/// or an edge that had not settled, fails.
pub fn read(cell: &Cell, measures: &Measures) -> Result<Vec<PinCapacitance>> {
    inputs(cell).into_iter().map(|pin| read_pin("cap", pin, measures).with_context(|| format!("pin capacitance of {} pin {pin}", cell.name))).collect()
}

/// The cross-check of one pin, with the same checks as `read`.
pub fn read_cross(pin: &str, measures: &Measures) -> Result<PinCapacitance> {
    read_pin("rc", pin, measures).with_context(|| format!("cross-check of pin {pin}"))
}

/// Both edges must lie within `pct` percent of the cross-check.
pub fn agree(charge: &PinCapacitance, cross: &PinCapacitance, pct: f64) -> Result<()> {
    if charge.pin != cross.pin {
        bail!("pin {} is compared with the cross-check of pin {}", charge.pin, cross.pin);
    }
    for rising in EDGES {
        let (measured, reference) = (charge.edge(rising), cross.edge(rising));
        let edge = edge_name(rising);
        if !(reference > 0.0 && reference.is_finite()) {
            bail!("pin {} {edge}: the cross-check gives {reference:e} F, which is no capacitance", charge.pin);
        }
        let difference = (measured / reference - 1.0) * 100.0;
        if !(difference.abs() <= pct) {
            bail!(
                "pin {} {edge}: the charge gives {:.4} fF and the step through the resistor {:.4} fF, {difference:+.2}% apart, beyond {pct}%",
                charge.pin,
                measured * 1e15,
                reference * 1e15
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Arc, Sense};
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn arc(pin: &str, side: &[(&str, u8)]) -> Arc {
        Arc { pin: pin.into(), sense: Sense::Negative, side: side.iter().map(|(p, l)| (p.to_string(), *l)).collect() }
    }

    fn tt() -> Corner {
        Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    fn settings() -> CapacitanceSettings {
        CapacitanceSettings { slew: 100e-12, resistor: 10e3 }
    }

    // The lines of one pin's run
    fn section<'a>(text: &'a str, pin: &str) -> &'a str {
        let start = text.find(&format!("* Pin {pin}\n")).unwrap();
        let rest = &text[start + 1..];
        &text[start..start + 1 + rest.find("* Pin ").unwrap_or(rest.len())]
    }

    #[test]
    fn runs_hold_the_side_states_of_the_first_arc() {
        // Pin A's first arc holds B high; the later arc holds it low
        let cell = Cell { name: "made_up2_1".into(), output: "Y".into(), arcs: vec![arc("A", &[("B", 1)]), arc("B", &[("A", 0)]), arc("A", &[("B", 0)])] };
        let (text, measures) = runs(&cell, &tt(), &settings(), 5e-16).unwrap();
        println!("{text}");
        assert_eq!(measures, ["cap_A_rise", "ok_cap_A_rise", "cap_A_fall", "ok_cap_A_fall", "cap_B_rise", "ok_cap_B_rise", "cap_B_fall", "ok_cap_B_fall"]);
        let pin_a = section(&text, "A");
        let pin_b = section(&text, "B");
        assert!(pin_a.contains("alter @vpin_A[pulse] = [ 0 1.8 1e-10 "), "{pin_a}");
        assert!(pin_a.contains("alter @vpin_B[pulse] = [ 1.8 1.8 1e-10 "), "{pin_a}");
        assert!(pin_b.contains("alter @vpin_B[pulse] = [ 0 1.8 1e-10 "), "{pin_b}");
        assert!(pin_b.contains("alter @vpin_A[pulse] = [ 0 0 1e-10 "), "{pin_b}");
        assert!(pin_a.contains("alter cload = 5e-16\n") && pin_b.contains("alter cload = 5e-16\n"));
        assert!(pin_a.contains("save v(in_A) v(out) i(vpin_A)\n"));

        // The source's current flows out of the pin while it rises
        assert!(pin_a.contains("let cap_A_rise = -{$run}.q_rise/1.8\nlet ok_cap_A_rise = (abs({$run}.input_rise-1.8) lt 1.8e-3)"), "{pin_a}");
        assert!(pin_a.contains("let cap_A_fall = {$run}.q_fall/1.8\n"));
        assert!(pin_a.ends_with("destroy all\n"), "{pin_a}");

        // The other order of A's arcs holds B low
        let swapped = Cell { arcs: vec![cell.arcs[2].clone(), cell.arcs[1].clone(), cell.arcs[0].clone()], ..cell.clone() };
        let (text, _) = runs(&swapped, &tt(), &settings(), 5e-16).unwrap();
        assert!(section(&text, "A").contains("alter @vpin_B[pulse] = [ 0 0 1e-10 "));
    }

    #[test]
    fn runs_refuse_missing_side_states_and_bad_loads() {
        let cell = Cell { name: "made_up2_1".into(), output: "Y".into(), arcs: vec![arc("A", &[]), arc("B", &[("A", 0)])] };
        assert!(runs(&cell, &tt(), &settings(), 5e-16).unwrap_err().to_string().contains("side input B has no state"));
        let cell = Cell { arcs: vec![arc("A", &[("C", 1)])], ..cell };
        assert!(runs(&cell, &tt(), &settings(), 5e-16).unwrap_err().to_string().contains("C is given a side state"));
        let cell = Cell { arcs: vec![arc("A", &[])], ..cell };
        runs(&cell, &tt(), &settings(), 5e-16).unwrap();

        // A load in pF, a negative one, and no arc at all
        assert!(runs(&cell, &tt(), &settings(), 0.0005).unwrap_err().to_string().contains("in farads"));
        assert!(runs(&cell, &tt(), &settings(), -5e-16).is_err());
        assert!(runs(&cell, &tt(), &CapacitanceSettings { slew: 0.0, resistor: 10e3 }, 5e-16).is_err());
        assert!(runs(&Cell { arcs: vec![], ..cell }, &tt(), &settings(), 5e-16).unwrap_err().to_string().contains("no arc"));
    }

    const NOR: &str = "* nor\n.subckt sky130_fd_sc_hd__nor2_4 A B VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n";

    #[test]
    fn decks_drive_every_input_and_the_cross_check_steps_through_the_resistor() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let cell = kit.cell("nor2_4").unwrap();
        let corner = kit.corner("tt").unwrap();
        let models = Models::Inline { text: "* no models\n".into(), base: PathBuf::from("/") };
        let netlist = Netlist::new("sky130_fd_sc_hd__nor2_4", NOR, Path::new("nor.spice")).unwrap();

        // Charge deck
        let charge = deck(&root(), &kit, cell, &netlist, corner, &models, 5e-16).unwrap();
        println!("{}", charge.text);
        assert_eq!(charge.name, "pincap-tt-nor2_4");
        assert!(charge.text.contains("vpin_A in_A 0 pulse(0 0 0 1e-12 1e-12 1e-9 1)\nvpin_B in_B 0 pulse("));
        assert!(charge.text.contains("xcell in_A in_B 0 0 vdd vdd out sky130_fd_sc_hd__nor2_4\ncload out 0 5e-16\n"));
        assert!(charge.text.contains("print cap_B_fall\nprint ok_cap_B_fall\n"));
        assert_eq!(charge.measures.len(), 8);

        // Cross-check of B: A held low, the step through 10 kohm, the resistor's current into the pin
        let cross = cross_deck(&root(), &kit, cell, &netlist, corner, &models, 5e-16, "B").unwrap();
        println!("{}", cross.text);
        assert_eq!(cross.name, "pincap_rc-tt-nor2_4-B");
        assert!(cross.text.contains("vpin_A in_A 0 pulse(0 0 0 1e-12 1e-12 1e-9 1)\nvpin_B drive_B 0 pulse(0 0 0 1e-12 1e-12 1e-9 1)\nrpin_B drive_B in_B 1e4\n"));
        assert!(cross.text.contains("alter @vpin_A[pulse] = [ 0 0 "));
        assert!(cross.text.contains("save v(in_B) v(out) @rpin_B[i]\n"));
        assert!(cross.text.contains("let rc_B_rise = {$run}.q_rise/1.8\n"));
        assert!(cross.text.contains("let rc_B_fall = -{$run}.q_fall/1.8\n"));
        assert_eq!(cross.measures, ["rc_B_rise", "ok_rc_B_rise", "rc_B_fall", "ok_rc_B_fall"]);

        // Times print without rounding noise
        assert!(charge.text.contains("alter @vpin_A[pulse] = [ 0 1.8 1e-10 1.66666667e-10 1.66666667e-10 1.1e-9 1 ]\n"), "{}", charge.text);
        assert!(charge.text.contains("tran 5e-12 2.53333333e-9 0 5e-12\n"));
        assert_eq!(number(0.0), "0e0");

        // The window lasts ten time constants of 10 kohm with 20 fF after the step
        let timing = Timing::cross(&kit.nldm.capacitance);
        assert!((timing.half - timing.start - timing.edge - 2e-9).abs() < 1e-15);

        // Another cell's netlist, and a pin with no arc
        let other = Netlist::new("sky130_fd_sc_hd__nor2_4", &NOR.replace("A B VGND", "A B C VGND"), Path::new("nor.spice")).unwrap();
        assert!(deck(&root(), &kit, kit.cell("inv_2").unwrap(), &netlist, corner, &models, 5e-16).unwrap_err().to_string().contains("not sky130_fd_sc_hd__inv_2"));
        assert!(deck(&root(), &kit, cell, &other, corner, &models, 5e-16).is_err());
        assert!(cross_deck(&root(), &kit, cell, &netlist, corner, &models, 5e-16, "C").unwrap_err().to_string().contains("no arc of pin C"));
    }

    fn measures(values: &[(&str, f64)]) -> Measures {
        let mut measures = Measures::new();
        for (pin, value) in values {
            for (edge, scale) in [("rise", 1.0), ("fall", 1.01)] {
                measures.insert(format!("cap_{pin}_{edge}").to_ascii_lowercase(), value * scale);
                measures.insert(format!("ok_cap_{pin}_{edge}").to_ascii_lowercase(), 1.0);
            }
        }
        measures
    }

    #[test]
    fn read_keeps_pin_order_and_refuses_bad_values() {
        let cell = Cell { name: "made_up2_1".into(), output: "Y".into(), arcs: vec![arc("B", &[("A1", 0)]), arc("A1", &[("B", 1)]), arc("B", &[("A1", 1)])] };
        let good = measures(&[("A1", 2e-15), ("B", 3e-15)]);
        let pins = read(&cell, &good).unwrap();
        assert_eq!(pins.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>(), ["B", "A1"]);
        assert_eq!(pins[0].rise, 3e-15);
        assert_eq!(pins[0].fall, 3.03e-15);
        assert!((pins[1].mean() - 2.01e-15).abs() < 1e-24);

        // A missing value, a negative, a NaN and an unsettled edge each fail
        let broken = |key: &str, value: Option<f64>| {
            let mut measures = good.clone();
            match value {
                Some(value) => measures.insert(key.into(), value),
                None => measures.remove(key),
            };
            format!("{:#}", read(&cell, &measures).unwrap_err())
        };
        let err = broken("cap_a1_fall", None);
        println!("{err}");
        assert!(err.contains("cap_A1_fall is missing") && err.contains("made_up2_1 pin A1"), "{err}");
        assert!(broken("ok_cap_b_rise", None).contains("ok_cap_B_rise is missing"));
        assert!(broken("cap_b_rise", Some(-2e-15)).contains("must be positive"));
        assert!(broken("cap_b_fall", Some(0.0)).contains("must be positive"));
        assert!(broken("cap_a1_rise", Some(f64::NAN)).contains("not finite"));
        assert!(broken("cap_a1_rise", Some(f64::INFINITY)).contains("not finite"));
        let err = broken("ok_cap_a1_fall", Some(0.0));
        println!("{err}");
        assert!(err.contains("pin A1 fall: the input, the output or the pin's charge had not settled"), "{err}");

        // The cross-check reads its own names
        let cross: Measures = [("rc_b_rise", 3e-15), ("ok_rc_b_rise", 1.0), ("rc_b_fall", 3.1e-15), ("ok_rc_b_fall", 1.0)].into_iter().map(|(k, v)| (k.to_string(), v)).collect();
        assert_eq!(read_cross("B", &cross).unwrap(), PinCapacitance { pin: "B".into(), rise: 3e-15, fall: 3.1e-15 });
        assert!(read_cross("A1", &cross).is_err());
        assert!(read_cross("B", &good).unwrap_err().to_string().contains("cross-check of pin B"));
    }

    fn pin(rise: f64, fall: f64) -> PinCapacitance {
        PinCapacitance { pin: "B".into(), rise: rise * 1e-15, fall: fall * 1e-15 }
    }

    #[test]
    fn agreement_within_the_percentage() {
        let cross = pin(10.0, 10.5);
        agree(&pin(10.0, 10.5), &cross, 2.0).unwrap();
        agree(&pin(10.19, 10.3), &cross, 2.0).unwrap();
        agree(&pin(9.81, 10.7), &cross, 2.0).unwrap();

        // Just past 2% on each edge, either way
        for (rise, fall) in [(10.21, 10.5), (9.79, 10.5), (10.0, 10.72), (10.0, 10.28)] {
            let err = agree(&pin(rise, fall), &cross, 2.0).unwrap_err().to_string();
            println!("{err}");
            let edge = if rise == 10.0 { "fall" } else { "rise" };
            assert!(err.contains(&format!("pin B {edge}")), "{err}");
        }

        // A factor of 2, and rise and fall exchanged where they differ by 5%
        assert!(agree(&pin(20.0, 21.0), &cross, 2.0).is_err());
        assert!(agree(&pin(5.0, 5.25), &cross, 2.0).is_err());
        let err = agree(&pin(10.5, 10.0), &cross, 2.0).unwrap_err().to_string();
        assert!(err.contains("10.5000 fF") && err.contains("10.0000 fF"), "{err}");
        assert!(agree(&cross, &pin(10.5, 10.0), 2.0).is_err());
        assert!(agree(&pin(10.41, 10.0), &pin(10.0, 10.41), 2.0).is_err());
        assert!(agree(&pin(10.0, 10.41), &pin(10.41, 10.0), 2.0).is_err());

        // Another pin, and a cross-check that is no capacitance
        let other = PinCapacitance { pin: "A".into(), ..cross.clone() };
        assert!(agree(&other, &cross, 2.0).unwrap_err().to_string().contains("pin A is compared"));
        assert!(agree(&cross, &pin(f64::NAN, 10.5), 2.0).is_err());
        assert!(agree(&pin(f64::NAN, 10.5), &cross, 2.0).is_err());
        assert!(agree(&cross, &pin(0.0, 10.5), 2.0).is_err());
    }
}
