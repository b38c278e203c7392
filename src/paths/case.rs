// Path cases under tests/cases/paths: a structural Verilog netlist, its SDC and a case file with the
// wire capacitances and the side inputs, read back into the path that they describe

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::kit::{Arc, Kit};

/// The path's input and output ports.
pub const INPUT: &str = "in";
pub const OUTPUT: &str = "out";

/// Instance names: path stages are `p1` to `pN` in path order, side loads `s1` upward.
pub const STAGE_PREFIX: &str = "p";
pub const SIDE_PREFIX: &str = "s";

/// What a cell pin is joined to: a net, or a constant level.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Pin {
    Net(String),
    Tied(u8),
}

/// One cell instance: a path stage or a side load, with every pin of the cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    /// The kit's short cell name, such as `nand3_1`
    pub cell: String,
    pub pins: BTreeMap<String, Pin>,
}

impl Instance {
    pub fn is_stage(&self) -> bool {
        stage_number(&self.name).is_some()
    }

    /// Input pins joined to a net, with the net.
    pub fn net_inputs<'a>(&'a self, output: &'a str) -> impl Iterator<Item = (&'a str, &'a str)> + 'a {
        self.pins.iter().filter(move |(pin, _)| pin.as_str() != output).filter_map(|(pin, joined)| match joined {
            Pin::Net(net) => Some((pin.as_str(), net.as_str())),
            Pin::Tied(_) => None,
        })
    }

    /// Input pins tied to a level.
    pub fn tied(&self) -> BTreeMap<String, u8> {
        self.pins.iter().filter_map(|(pin, joined)| if let Pin::Tied(level) = joined { Some((pin.clone(), *level)) } else { None }).collect()
    }
}

fn stage_number(name: &str) -> Option<usize> {
    let digits = name.strip_prefix(STAGE_PREFIX)?;
    if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit()) || digits.starts_with('0') {
        return None;
    }
    digits.parse().ok()
}

fn side_number(name: &str) -> Option<usize> {
    let digits = name.strip_prefix(SIDE_PREFIX)?;
    if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit()) || digits.starts_with('0') {
        return None;
    }
    digits.parse().ok()
}

/// One case: its cells and nets, every net's wire, the input transition and the output load.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub name: String,
    /// Seed that the generator drew the case from
    pub seed: u64,
    /// Path stages in path order, then side loads
    pub instances: Vec<Instance>,
    /// Wire capacitance of every net (F)
    pub wires: BTreeMap<String, f64>,
    /// 20% to 80% time of the input ramp (s)
    pub input_transition: f64,
    /// Capacitance on the output port (F)
    pub output_load: f64,
}

/// One stage of a path: the instance, the arc that the path takes through it, and its two nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    /// Index of the arc in the kit cell's arcs
    pub arc: usize,
    pub pin: String,
    pub input: String,
    pub output: String,
    /// The arc's label, such as `B1.A1=1.A2=0`
    pub label: String,
    pub inverting: bool,
}

/// The case file: the seed, the wires and the side inputs with their levels.
#[derive(Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    seed: u64,
    /// Wire capacitance of each net (fF)
    wires: BTreeMap<String, f64>,
    /// Each input tied to a constant, as `instance/pin`, with its level
    sides: BTreeMap<String, u8>,
}

/// The first line of every case file, which names its generator.
pub fn generator_line(comment: &str, seed: u64) -> String {
    format!("{comment} Written by helva paths --generate from seed {seed} and the [paths] settings of the kit; do not edit")
}

fn pdk_cell(kit: &Kit, cell: &str) -> String {
    format!("{}__{cell}", kit.library.name)
}

impl Case {
    /// Path stages in path order.
    pub fn stage_instances(&self) -> impl Iterator<Item = &Instance> {
        self.instances.iter().filter(|i| i.is_stage())
    }

    /// Side loads.
    pub fn side_loads(&self) -> impl Iterator<Item = &Instance> {
        self.instances.iter().filter(|i| !i.is_stage())
    }

    /// Every cell that the case uses, as a stage or as a side load.
    pub fn cells(&self) -> BTreeSet<String> {
        self.instances.iter().map(|i| i.cell.clone()).collect()
    }

    /// Every input tied to a constant, as `instance/pin`, with its level.
    pub fn sides(&self) -> BTreeMap<String, u8> {
        self.instances.iter().flat_map(|i| i.tied().into_iter().map(move |(pin, level)| (format!("{}/{pin}", i.name), level))).collect()
    }

    /// The instance of a name.
    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances.iter().find(|i| i.name == name).with_context(|| format!("case {} has no instance {name}", self.name))
    }

    /// The input pins on a net, as (instance, pin), in the order of the instances.
    pub fn loads(&self, kit: &Kit, net: &str) -> Result<Vec<(&Instance, String)>> {
        let mut found = Vec::new();
        for instance in &self.instances {
            let output = &kit.cell(&instance.cell)?.output;
            for (pin, joined) in instance.net_inputs(output) {
                if joined == net {
                    found.push((instance, pin.to_string()));
                }
            }
        }
        Ok(found)
    }

    /// The driver of a net, as (instance, output pin); None for the input port.
    pub fn driver(&self, kit: &Kit, net: &str) -> Result<Option<(&Instance, String)>> {
        for instance in &self.instances {
            let output = &kit.cell(&instance.cell)?.output;
            if instance.pins.get(output) == Some(&Pin::Net(net.to_string())) {
                return Ok(Some((instance, output.clone())));
            }
        }
        Ok(None)
    }

    /// Every net: the ports, the path nets and the side loads' outputs, in the order that the
    /// instances drive them, after the input.
    pub fn nets(&self, kit: &Kit) -> Result<Vec<String>> {
        let mut nets = vec![INPUT.to_string()];
        for instance in &self.instances {
            let output = &kit.cell(&instance.cell)?.output;
            if let Some(Pin::Net(net)) = instance.pins.get(output) {
                nets.push(net.clone());
            }
        }
        Ok(nets)
    }

    /// Check the case against the kit and find its path: every instance a kit cell with each of its
    /// pins joined once; stages p1 to pN in a chain from the input port to the output port, each with
    /// one input on the path and its other inputs tied to the side state of one of the cell's arcs;
    /// side loads with one input on a net of the case, the others tied, and an output net of their
    /// own that nothing else uses; a positive wire on every net and on no other name.
    pub fn stages(&self, kit: &Kit) -> Result<Vec<Stage>> {
        let name = &self.name;
        let mut seen = BTreeSet::new();
        for instance in &self.instances {
            if !seen.insert(instance.name.as_str()) {
                bail!("case {name} names instance {} twice", instance.name);
            }
            if stage_number(&instance.name).is_none() && side_number(&instance.name).is_none() {
                bail!("case {name}: instance {} is named neither p<N> (a stage) nor s<N> (a side load)", instance.name);
            }
            let cell = kit.cell(&instance.cell).with_context(|| format!("case {name} instance {}", instance.name))?;
            let inputs = crate::nldm::capacitance::inputs(cell);
            let expected: BTreeSet<&str> = inputs.iter().copied().chain([cell.output.as_str()]).collect();
            let given: BTreeSet<&str> = instance.pins.keys().map(String::as_str).collect();
            if expected != given {
                bail!("case {name}: instance {} of {} joins pins {:?}, where the cell has {:?}", instance.name, instance.cell, given, expected);
            }
            if !matches!(instance.pins.get(&cell.output), Some(Pin::Net(_))) {
                bail!("case {name}: output {} of instance {} is tied to a level", cell.output, instance.name);
            }
            for (pin, level) in instance.tied() {
                if level > 1 {
                    bail!("case {name}: {}/{pin} is tied to {level}, which is not 0 or 1", instance.name);
                }
            }
        }
        if self.input_transition <= 0.0 || !self.input_transition.is_finite() || self.output_load < 0.0 || !self.output_load.is_finite() {
            bail!("case {name}: the input transition ({:e} s) must be positive and the output load ({:e} F) must not be negative", self.input_transition, self.output_load);
        }

        // Every net has one driver (the input port drives `in`) and a wire
        let nets = self.nets(kit)?;
        let distinct: BTreeSet<&String> = nets.iter().collect();
        if distinct.len() != nets.len() {
            bail!("case {name}: a net has two drivers ({})", nets.join(", "));
        }
        for net in &nets {
            match self.wires.get(net) {
                Some(c) if *c > 0.0 && c.is_finite() => {}
                Some(c) => bail!("case {name}: wire of net {net} is {c:e} F, not positive"),
                None => bail!("case {name}: net {net} has no wire capacitance"),
            }
        }
        if let Some(stray) = self.wires.keys().find(|w| !distinct.contains(w)) {
            bail!("case {name} gives a wire to {stray}, which no instance drives");
        }

        // The stages, p1 to pN in order, in a chain
        let stages: Vec<&Instance> = self.stage_instances().collect();
        if stages.is_empty() {
            bail!("case {name} has no path stage");
        }
        let mut result = Vec::new();
        let mut net = INPUT.to_string();
        for (k, instance) in stages.iter().enumerate() {
            if stage_number(&instance.name) != Some(k + 1) {
                bail!("case {name}: stage {} stands where p{} belongs", instance.name, k + 1);
            }
            let cell = kit.cell(&instance.cell)?;
            let on_path: Vec<(&str, &str)> = instance.net_inputs(&cell.output).collect();
            let [(pin, input)] = on_path.as_slice() else {
                bail!("case {name}: stage {} has {} inputs on nets, where a stage has one", instance.name, on_path.len());
            };
            if *input != net {
                bail!("case {name}: stage {} takes {pin} from {input}, where the path arrives on {net}", instance.name);
            }
            let tied = instance.tied();
            let arc = cell.arcs.iter().position(|a| a.pin == *pin && a.side == tied).with_context(|| {
                format!("case {name}: stage {} ({}) has {pin} on the path with {}, which is no arc of the cell", instance.name, instance.cell, Arc { pin: pin.to_string(), sense: crate::kit::Sense::Negative, side: tied.clone() }.when())
            })?;
            let Some(Pin::Net(output)) = instance.pins.get(&cell.output) else { unreachable!("checked above") };
            result.push(Stage {
                instance: instance.name.clone(),
                cell: instance.cell.clone(),
                arc,
                pin: pin.to_string(),
                input: input.to_string(),
                output: output.clone(),
                label: cell.arc_label(&cell.arcs[arc]),
                inverting: cell.arcs[arc].sense.inverting(),
            });
            net = output.clone();
        }
        if net != OUTPUT {
            bail!("case {name}: the last stage drives {net}, not the output port {OUTPUT}");
        }
        let path_nets: BTreeSet<&str> = std::iter::once(INPUT).chain(result.iter().map(|s| s.output.as_str())).collect();

        // Side loads hang on a path net and drive a net of their own
        for instance in self.side_loads() {
            let cell = kit.cell(&instance.cell)?;
            let on_nets: Vec<(&str, &str)> = instance.net_inputs(&cell.output).collect();
            let [(pin, net)] = on_nets.as_slice() else {
                bail!("case {name}: side load {} has {} inputs on nets, where a side load has one", instance.name, on_nets.len());
            };
            if !path_nets.contains(net) {
                bail!("case {name}: side load {} hangs {pin} on {net}, which is not a path net", instance.name);
            }
            let Some(Pin::Net(output)) = instance.pins.get(&cell.output) else { unreachable!("checked above") };
            if path_nets.contains(output.as_str()) || !self.loads(kit, output)?.is_empty() {
                bail!("case {name}: side load {} drives {output}, which is used elsewhere", instance.name);
            }
        }

        // No stage's output reaches anything but the next stage and side loads
        for stage in &result {
            let loads = self.loads(kit, &stage.output)?;
            let path_loads = loads.iter().filter(|(i, _)| i.is_stage()).count();
            let expected = usize::from(stage.output != OUTPUT);
            if path_loads != expected {
                bail!("case {name}: net {} feeds {path_loads} stages, where it feeds {expected}", stage.output);
            }
        }
        Ok(result)
    }

    /// The structural Verilog netlist, with the kit's cell and pin names and each tied input as a
    /// constant.
    pub fn verilog(&self, kit: &Kit) -> Result<String> {
        let mut text = generator_line("//", self.seed);
        let _ = write!(text, "\nmodule {} ({INPUT}, {OUTPUT});\n  input {INPUT};\n  output {OUTPUT};\n", self.name);
        let wires: Vec<String> = self.nets(kit)?.into_iter().filter(|n| n != INPUT && n != OUTPUT).collect();
        if !wires.is_empty() {
            let _ = writeln!(text, "  wire {};", wires.join(", "));
        }
        for instance in &self.instances {
            let pins: Vec<String> = instance
                .pins
                .iter()
                .map(|(pin, joined)| match joined {
                    Pin::Net(net) => format!(".{pin}({net})"),
                    Pin::Tied(level) => format!(".{pin}(1'b{level})"),
                })
                .collect();
            let _ = writeln!(text, "  {} {} ({});", pdk_cell(kit, &instance.cell), instance.name, pins.join(", "));
        }
        text.push_str("endmodule\n");
        Ok(text)
    }

    /// The SDC: the input transition and the output load, in the library's ns and pF.
    pub fn sdc(&self) -> String {
        format!(
            "{}\nset_input_transition {} [get_ports {INPUT}]\nset_load {} [get_ports {OUTPUT}]\n",
            generator_line("#", self.seed),
            number(self.input_transition * 1e9),
            number(self.output_load * 1e12)
        )
    }

    /// The case file: the seed, every net's wire (fF) and every tied input with its level.
    pub fn case_file(&self) -> Result<String> {
        let file = CaseFile { seed: self.seed, wires: self.wires.iter().map(|(net, c)| (net.clone(), round_to(c * 1e15, 4))).collect(), sides: self.sides() };
        let body = toml::to_string(&file).context("can't write the case file")?;
        Ok(format!("{}\n{body}", generator_line("#", self.seed)))
    }

    /// Write the three files of the case into a folder.
    pub fn write(&self, kit: &Kit, folder: &Path) -> Result<Vec<std::path::PathBuf>> {
        std::fs::create_dir_all(folder).with_context(|| format!("can't create {}", folder.display()))?;
        let mut written = Vec::new();
        for (extension, text) in [("v", self.verilog(kit)?), ("sdc", self.sdc()), ("toml", self.case_file()?)] {
            let path = folder.join(format!("{}.{extension}", self.name));
            std::fs::write(&path, text).with_context(|| format!("can't write {}", path.display()))?;
            written.push(path);
        }
        Ok(written)
    }

    /// Read a case's three files from a folder and check it against the kit.
    pub fn read(kit: &Kit, folder: &Path, name: &str) -> Result<Case> {
        let read = |extension: &str| {
            let path = folder.join(format!("{name}.{extension}"));
            std::fs::read_to_string(&path).with_context(|| format!("case file {} can't be read", path.display()))
        };
        let case = Case::parse(kit, name, &read("v")?, &read("sdc")?, &read("toml")?)?;
        case.stages(kit)?;
        Ok(case)
    }

    /// Parse a case from the text of its three files. The side inputs that the case file lists must be
    /// exactly the constants of the netlist, and each file must name the same seed in its first line.
    pub fn parse(kit: &Kit, name: &str, verilog: &str, sdc: &str, case_file: &str) -> Result<Case> {
        let file: CaseFile = toml::from_str(case_file).with_context(|| format!("case file {name}.toml"))?;
        for (text, comment, file_name) in [(verilog, "//", "v"), (sdc, "#", "sdc"), (case_file, "#", "toml")] {
            let first = text.lines().next().unwrap_or("");
            if first != generator_line(comment, file.seed) {
                bail!("{name}.{file_name}: the first line must name the generator and seed {}, not {first:?}", file.seed);
            }
        }
        let instances = parse_verilog(kit, name, verilog)?;
        let (input_transition, output_load) = parse_sdc(name, sdc)?;
        let case = Case { name: name.to_string(), seed: file.seed, instances, wires: file.wires.iter().map(|(net, c)| (net.clone(), c * 1e-15)).collect(), input_transition, output_load };
        let sides = case.sides();
        if sides != file.sides {
            let differ: BTreeSet<&String> = sides.keys().chain(file.sides.keys()).filter(|k| sides.get(*k) != file.sides.get(*k)).collect();
            bail!("case {name}: the side inputs of {name}.toml differ from the constants of {name}.v at {:?}", differ);
        }
        Ok(case)
    }
}

/// A number in the shortest form that keeps it, for the SDC.
fn number(value: f64) -> String {
    let rounded = round_to(value, 6);
    format!("{rounded}")
}

fn round_to(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

// The netlist as the generator writes it: one module with ports in and out, wires, and instances of
// the kit's cells with named pins, each joined to a net or a constant 1'b0 or 1'b1
fn parse_verilog(kit: &Kit, name: &str, text: &str) -> Result<Vec<Instance>> {
    let prefix = format!("{}__", kit.library.name);
    let mut lines = text.lines().enumerate().skip(1).map(|(k, l)| (k + 1, l.trim())).filter(|(_, l)| !l.is_empty() && !l.starts_with("//"));
    let at = |line: usize| format!("{name}.v line {line}");
    let expect = |got: Option<(usize, &str)>, wanted: &str| -> Result<()> {
        match got {
            Some((_, line)) if line == wanted => Ok(()),
            Some((k, line)) => bail!("{}: expected {wanted:?}, found {line:?}", at(k)),
            None => bail!("{name}.v ends before {wanted:?}"),
        }
    };
    expect(lines.next(), &format!("module {name} ({INPUT}, {OUTPUT});"))?;
    expect(lines.next(), &format!("input {INPUT};"))?;
    expect(lines.next(), &format!("output {OUTPUT};"))?;
    let mut declared: BTreeSet<String> = [INPUT, OUTPUT].map(String::from).into();
    let mut instances = Vec::new();
    let mut ended = false;
    for (k, line) in lines {
        if ended {
            bail!("{}: text after endmodule: {line:?}", at(k));
        }
        if line == "endmodule" {
            ended = true;
            continue;
        }
        if let Some(list) = line.strip_prefix("wire ").and_then(|l| l.strip_suffix(';')) {
            if !instances.is_empty() {
                bail!("{}: wires are declared after the first instance", at(k));
            }
            for net in list.split(',').map(str::trim) {
                if net.is_empty() || !net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || !declared.insert(net.to_string()) {
                    bail!("{}: wire {net:?} is not a plain new name", at(k));
                }
            }
            continue;
        }
        let Some(rest) = line.strip_prefix(&prefix) else {
            bail!("{}: {line:?} is neither a wire list nor an instance of a {} cell", at(k), kit.library.name);
        };
        let (cell, rest) = rest.split_once(' ').with_context(|| format!("{}: instance line without a name", at(k)))?;
        let (instance, rest) = rest.trim_start().split_once(' ').with_context(|| format!("{}: instance line without pins", at(k)))?;
        let body = rest.trim().strip_prefix('(').and_then(|r| r.strip_suffix(");")).with_context(|| format!("{}: pins of {instance} must stand in ( ... );", at(k)))?;
        let mut pins = BTreeMap::new();
        for item in body.split(',').map(str::trim) {
            let (pin, joined) = item.strip_prefix('.').and_then(|i| i.strip_suffix(')')).and_then(|i| i.split_once('(')).with_context(|| format!("{}: pin {item:?} is not .PIN(NET)", at(k)))?;
            let joined = match joined {
                "1'b0" => Pin::Tied(0),
                "1'b1" => Pin::Tied(1),
                net if declared.contains(net) => Pin::Net(net.to_string()),
                other => bail!("{}: {instance}.{pin} is joined to {other:?}, which is neither a declared net nor 1'b0 or 1'b1", at(k)),
            };
            if pins.insert(pin.to_string(), joined).is_some() {
                bail!("{}: {instance} joins pin {pin} twice", at(k));
            }
        }
        instances.push(Instance { name: instance.to_string(), cell: cell.to_string(), pins });
    }
    if !ended {
        bail!("{name}.v has no endmodule");
    }
    Ok(instances)
}

// The SDC as the generator writes it: the input transition (ns) and the output load (pF)
fn parse_sdc(name: &str, text: &str) -> Result<(f64, f64)> {
    let (mut transition, mut load) = (None, None);
    for (k, line) in text.lines().enumerate().skip(1).map(|(k, l)| (k + 1, l.trim())) {
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = |w: &str| -> Result<f64> { w.parse::<f64>().ok().filter(|v| v.is_finite() && *v >= 0.0).with_context(|| format!("{name}.sdc line {k}: {w:?} is not a number")) };
        match words.as_slice() {
            ["set_input_transition", v, "[get_ports", port] if *port == format!("{INPUT}]") => {
                if transition.replace(value(v)? * 1e-9).is_some() {
                    bail!("{name}.sdc line {k} sets the input transition again");
                }
            }
            ["set_load", v, "[get_ports", port] if *port == format!("{OUTPUT}]") => {
                if load.replace(value(v)? * 1e-12).is_some() {
                    bail!("{name}.sdc line {k} sets the output load again");
                }
            }
            _ => bail!("{name}.sdc line {k}: {line:?} is neither set_input_transition on {INPUT} nor set_load on {OUTPUT}"),
        }
    }
    Ok((transition.with_context(|| format!("{name}.sdc sets no input transition"))?, load.with_context(|| format!("{name}.sdc sets no output load"))?))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::load(Path::new(env!("CARGO_MANIFEST_DIR")), "sky130hd").unwrap()
    }

    fn pins(list: &[(&str, Pin)]) -> BTreeMap<String, Pin> {
        list.iter().map(|(pin, joined)| (pin.to_string(), joined.clone())).collect()
    }

    fn net(name: &str) -> Pin {
        Pin::Net(name.to_string())
    }

    // Build an inverter into nand3_1 pin B, with a second inverter hung on n1
    fn small() -> Case {
        Case {
            name: "small".into(),
            seed: 9,
            instances: vec![
                Instance { name: "p1".into(), cell: "inv_2".into(), pins: pins(&[("A", net(INPUT)), ("Y", net("n1"))]) },
                Instance { name: "p2".into(), cell: "nand3_1".into(), pins: pins(&[("A", Pin::Tied(1)), ("B", net("n1")), ("C", Pin::Tied(1)), ("Y", net(OUTPUT))]) },
                Instance { name: "s1".into(), cell: "inv_2".into(), pins: pins(&[("A", net("n1")), ("Y", net("y_s1"))]) },
            ],
            wires: [(INPUT, 1.5), ("n1", 2.25), (OUTPUT, 0.75), ("y_s1", 4.125)].map(|(net, c)| (net.to_string(), c * 1e-15)).into(),
            input_transition: 0.05 * 1e-9,
            output_load: 0.004 * 1e-12,
        }
    }

    // Parse and check the three texts, as Case::read does
    fn check(kit: &Kit, verilog: &str, sdc: &str, case_file: &str) -> Result<Case> {
        let case = Case::parse(kit, "small", verilog, sdc, case_file)?;
        case.stages(kit)?;
        Ok(case)
    }

    #[test]
    fn small_case_round_trips() {
        let kit = kit();
        let case = small();
        let stages = case.stages(&kit).unwrap();
        let labels: Vec<&str> = stages.iter().map(|s| s.label.as_str()).collect();
        assert_eq!(labels, ["A", "B"]);
        assert_eq!(case.cells(), ["inv_2", "nand3_1"].map(String::from).into());

        let back = check(&kit, &case.verilog(&kit).unwrap(), &case.sdc(), &case.case_file().unwrap()).unwrap();
        assert_eq!(back, case);
        println!("small case: {} stages {labels:?} and one side load read back equal", stages.len());
    }

    #[test]
    fn broken_cases_fail_with_their_reason() {
        let kit = kit();
        let case = small();
        let (verilog, sdc, case_file) = (case.verilog(&kit).unwrap(), case.sdc(), case.case_file().unwrap());

        // Edit one text at a time and expect the reason in the error
        let replace = |text: &str, from: &str, to: &str| {
            assert!(text.contains(from), "{from:?} is not in\n{text}");
            text.replacen(from, to, 1)
        };
        let fails = |what: &str, edited: (String, String, String), reason: &str| {
            let error = format!("{:#}", check(&kit, &edited.0, &edited.1, &edited.2).expect_err(what));
            assert!(error.contains(reason), "{what}: {error}");
            println!("{what}: {error}");
        };
        let v = |from: &str, to: &str| (replace(&verilog, from, to), sdc.clone(), case_file.clone());
        let s = |from: &str, to: &str| (verilog.clone(), replace(&sdc, from, to), case_file.clone());
        let t = |from: &str, to: &str| (verilog.clone(), sdc.clone(), replace(&case_file, from, to));

        // Break the path
        let no_arc = (replace(&verilog, ".A(1'b1), .B(n1)", ".A(1'b0), .B(n1)"), sdc.clone(), replace(&case_file, "\"p2/A\" = 1", "\"p2/A\" = 0"));
        fails("side state of no arc", no_arc, "p2 (nand3_1) has B on the path with !A&C, which is no arc of the cell");
        fails("missing wire", t("n1 = 2.25\n", ""), "net n1 has no wire capacitance");
        fails("wire on an undriven net", t("n1 = 2.25\n", "n1 = 2.25\nn2 = 1.0\n"), "gives a wire to n2, which no instance drives");
        let undriven = replace(&replace(&verilog, "y_s1;", "y_s1, n2;"), ".A(n1), .Y(y_s1)", ".A(n2), .Y(y_s1)");
        fails("side load on an undriven net", (undriven, sdc.clone(), case_file.clone()), "side load s1 hangs A on n2, which is not a path net");
        let reused = (
            replace(&replace(&verilog, "y_s1;", "y_s1, y_s2;"), "endmodule", "  sky130_fd_sc_hd__inv_2 s2 (.A(y_s1), .Y(y_s2));\nendmodule"),
            sdc.clone(),
            replace(&case_file, "y_s1 = 4.125\n", "y_s1 = 4.125\ny_s2 = 1.0\n"),
        );
        fails("side load output used elsewhere", reused, "side load s1 drives y_s1, which is used elsewhere");
        let swapped = verilog.replacen(" p1 ", " px ", 1).replacen(" p2 ", " p1 ", 1).replacen(" px ", " p2 ", 1);
        let sides_swapped = case_file.replace("p2/", "p1/");
        fails("p2 before p1", (swapped, sdc.clone(), sides_swapped), "stage p2 stands where p1 belongs");
        fails("gap after p1", (replace(&verilog, " p2 ", " p3 "), sdc.clone(), case_file.replace("p2/", "p3/")), "stage p3 stands where p2 belongs");
        let two_inputs = (replace(&verilog, ".C(1'b1), .Y(out)", ".C(n1), .Y(out)"), sdc.clone(), replace(&case_file, "\"p2/C\" = 1\n", ""));
        fails("two inputs on nets", two_inputs, "stage p2 has 2 inputs on nets, where a stage has one");

        // Garble the Verilog
        fails("pin joined twice", v(".A(in), .Y(n1)", ".A(in), .A(in), .Y(n1)"), "p1 joins pin A twice");
        fails("unknown cell", v("sky130_fd_sc_hd__nand3_1 p2", "sky130_fd_sc_hd__nand9_1 p2"), "has no cell nand9_1");
        fails("garbled line", v("  output out;", "  outptu out;"), "small.v line 4: expected \"output out;\", found \"outptu out;\"");
        fails("unclosed pin list", v(".Y(y_s1));", ".Y(y_s1)"), "pins of s1 must stand in ( ... );");
        let constant = (replace(&verilog, ".C(1'b1)", ".C(1'bx)"), sdc.clone(), replace(&case_file, "\"p2/C\" = 1\n", ""));
        fails("constant 1'bx", constant, "p2.C is joined to \"1'bx\", which is neither a declared net nor 1'b0 or 1'b1");

        // Make the files disagree
        fails("sides differ from the constants", t("\"p2/C\" = 1", "\"p2/C\" = 0"), "differ from the constants of small.v at {\"p2/C\"}");
        fails("first line without the generator", v("// Written by helva", "// Drawn by hand"), "small.v: the first line must name the generator and seed 9");
        fails("first line with another seed", s("from seed 9", "from seed 10"), "small.sdc: the first line must name the generator and seed 9");

        // Break the SDC
        fails("SDC without set_load", s("set_load 0.004 [get_ports out]\n", ""), "small.sdc sets no output load");
        fails("SDC with an unknown command", s("set_load", "set_max_delay 1 -to [get_ports out]\nset_load"), "small.sdc line 3: \"set_max_delay 1 -to [get_ports out]\" is neither");
        fails("input transition 0", s("set_input_transition 0.05", "set_input_transition 0"), "the input transition (0e0 s) must be positive");
    }
}
