// Extracted netlists: reader, writer and resistor shorting

use anyhow::{Context, Result, anyhow, bail};
use std::cmp::Ordering;
use std::collections::{BTreeMap, BTreeSet};

/// Lowest and highest device width or length taken as microns.
pub const MICRONS: (f64, f64) = (0.01, 100.0);

/// The device parameters that Magic writes and the models read; nf or m would change the device.
pub const PARAMETERS: [&str; 6] = ["w", "l", "as", "ad", "ps", "pd"];

/// Longest diffusion beside a gate, in microns, that source and drain areas and perimeters may imply.
/// The six cells reach 0.4 um.
pub const DIFFUSION_UM: f64 = 1.0;

/// Largest parasitic resistor; a larger one is an open, not a wire. The six cells reach 2.7 kohm.
pub const MAX_OHMS: f64 = 1e5;

/// One element line of a flat subcircuit.
#[derive(Clone, Debug, PartialEq)]
pub enum Element {
    /// A device subcircuit of the kit (`X...`), with its terminals, model and parameters as written
    Device { name: String, nodes: Vec<String>, model: String, params: Vec<(String, String)> },
    /// A resistor, with its value as written and in ohms
    Resistor { name: String, nodes: [String; 2], value: String, ohms: f64 },
    /// A capacitor, with its value as written and in farads
    Capacitor { name: String, nodes: [String; 2], value: String, farads: f64 },
}

impl Element {
    pub fn nodes(&self) -> &[String] {
        match self {
            Element::Device { nodes, .. } => nodes,
            Element::Resistor { nodes, .. } | Element::Capacitor { nodes, .. } => nodes,
        }
    }

    /// The element as one netlist line, values as they were written.
    pub fn line(&self) -> String {
        match self {
            Element::Device { name, nodes, model, params } => {
                let params: Vec<String> = params.iter().map(|(k, v)| format!("{k}={v}")).collect();
                format!("{name} {} {model} {}", nodes.join(" "), params.join(" "))
            }
            Element::Resistor { name, nodes, value, .. } | Element::Capacitor { name, nodes, value, .. } => format!("{name} {} {} {value}", nodes[0], nodes[1]),
        }
    }

    // Place of the element's kind in a written netlist, devices first
    fn rank(&self) -> usize {
        match self {
            Element::Device { .. } => 0,
            Element::Resistor { .. } => 1,
            Element::Capacitor { .. } => 2,
        }
    }

    // Order of two elements in a written netlist, from everything but their names
    fn order(&self, other: &Element) -> Ordering {
        match (self, other) {
            (Element::Device { nodes, model, params, .. }, Element::Device { nodes: other_nodes, model: other_model, params: other_params, .. }) => {
                nodes.cmp(other_nodes).then_with(|| model.cmp(other_model)).then_with(|| params.cmp(other_params))
            }
            (Element::Resistor { nodes, value, ohms: number, .. }, Element::Resistor { nodes: other_nodes, value: other_value, ohms: other_number, .. })
            | (Element::Capacitor { nodes, value, farads: number, .. }, Element::Capacitor { nodes: other_nodes, value: other_value, farads: other_number, .. }) => {
                nodes.cmp(other_nodes).then_with(|| number.total_cmp(other_number)).then_with(|| value.cmp(other_value))
            }
            _ => self.rank().cmp(&other.rank()),
        }
    }

    fn renamed(&self, name: String) -> Element {
        let mut element = self.clone();
        let (Element::Device { name: old, .. } | Element::Resistor { name: old, .. } | Element::Capacitor { name: old, .. }) = &mut element;
        *old = name;
        element
    }
}

/// Name prefixes of devices, resistors and capacitors, in their written order.
const PREFIXES: [char; 3] = ['X', 'R', 'C'];

/// Elements as `write` gives them: devices, resistors and then capacitors, each sorted by nodes, then
/// by model and parameters or by value, and numbered from 0 within its kind. Magic numbers elements in
/// the order it lists them and lists capacitors in another order on each fresh extraction, so neither
/// its order nor its names are kept.
pub fn ordered(elements: &[Element]) -> Vec<Element> {
    let mut sorted: Vec<&Element> = elements.iter().collect();
    sorted.sort_by(|a, b| a.order(b));

    // Number each kind afresh
    let mut counts = [0; PREFIXES.len()];
    sorted
        .into_iter()
        .map(|element| {
            let rank = element.rank();
            let name = format!("{}{}", PREFIXES[rank], counts[rank]);
            counts[rank] += 1;
            element.renamed(name)
        })
        .collect()
}

/// A flat `.subckt` as read from a file.
#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

impl Subckt {
    pub fn devices(&self) -> impl Iterator<Item = &Element> {
        self.elements.iter().filter(|e| matches!(e, Element::Device { .. }))
    }

    pub fn count(&self) -> Counts {
        let mut counts = Counts::default();
        for element in &self.elements {
            match element {
                Element::Device { .. } => counts.devices += 1,
                Element::Resistor { .. } => counts.resistors += 1,
                Element::Capacitor { .. } => counts.capacitors += 1,
            }
        }
        counts
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Counts {
    pub devices: usize,
    pub resistors: usize,
    pub capacitors: usize,
}

/// A number as SPICE writes it, with an optional scale suffix (0.18068f, 1e+06u, 2.5meg).
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().map_err(|_| anyhow!("{text:?} is not a number"))?;
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "a" => 1e-18,
        _ => bail!("{text:?} has an unknown scale suffix"),
    };
    Ok(value * scale)
}

// Join continuation lines and drop comments and blank lines, keeping each line's number
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, line.to_string()));
    }
    lines
}

fn element(line: &str) -> Result<Element> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let name = words[0].to_string();
    match name.chars().next().unwrap().to_ascii_uppercase() {
        'X' => {
            let first_param = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
            if first_param < 3 {
                bail!("device {name} has no terminals or no model");
            }
            let model = words[first_param - 1].to_string();
            let nodes = words[1..first_param - 1].iter().map(|s| s.to_string()).collect();
            let mut params = Vec::new();
            for word in &words[first_param..] {
                let (key, value) = word.split_once('=').ok_or_else(|| anyhow!("device {name}: {word:?} is not a parameter"))?;
                if key.is_empty() || value.is_empty() {
                    bail!("device {name}: {word:?} is not a parameter");
                }
                params.push((key.to_ascii_lowercase(), value.to_string()));
            }
            Ok(Element::Device { name, nodes, model, params })
        }
        kind @ ('R' | 'C') => {
            if words.len() != 4 {
                bail!("{name} must have two nodes and a value");
            }
            let nodes = [words[1].to_string(), words[2].to_string()];
            let text = words[3].to_string();
            let number = spice_number(&text).with_context(|| format!("value of {name}"))?;
            if !number.is_finite() || number < 0.0 {
                bail!("{name} has the value {text}");
            }
            Ok(if kind == 'R' {
                Element::Resistor { name, nodes, value: text, ohms: number }
            } else {
                Element::Capacitor { name, nodes, value: text, farads: number }
            })
        }
        _ => bail!("element {name} is of a kind that an extracted cell does not hold"),
    }
}

/// Read the one `.subckt` named `cell` from a netlist file's text. Every line inside it must be a device,
/// a resistor or a capacitor.
pub fn read_subckt(text: &str, cell: &str) -> Result<Subckt> {
    let lines = logical_lines(text);
    let start = lines
        .iter()
        .position(|(_, line)| {
            let mut words = line.split_whitespace();
            words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
        })
        .ok_or_else(|| anyhow!("no .subckt {cell}"))?;
    let ports: Vec<String> = lines[start].1.split_whitespace().skip(2).map(str::to_string).collect();
    if ports.iter().any(|p| p.contains('=')) {
        bail!(".subckt {cell} has parameters, which an extracted cell never has");
    }

    let mut elements = Vec::new();
    for (number, line) in &lines[start + 1..] {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".ends") {
            return Ok(Subckt { name: cell.to_string(), ports, elements });
        }
        if lower.starts_with('.') {
            bail!("line {number} of .subckt {cell}: {line:?} is a control line inside the cell");
        }
        elements.push(element(line).with_context(|| format!("line {number} of .subckt {cell}"))?);
    }
    bail!(".subckt {cell} has no .ends")
}

/// Order a netlist's ports as the kit's schematic orders them. A missing or extra port fails.
pub fn order_ports(ports: &[String], kit_ports: &[String]) -> Result<Vec<String>> {
    let ours: BTreeSet<&String> = ports.iter().collect();
    let theirs: BTreeSet<&String> = kit_ports.iter().collect();
    if ours.len() != ports.len() {
        bail!("the extracted cell names a port twice ({})", ports.join(" "));
    }
    let missing: Vec<&str> = theirs.difference(&ours).map(|s| s.as_str()).collect();
    let extra: Vec<&str> = ours.difference(&theirs).map(|s| s.as_str()).collect();
    if !missing.is_empty() || !extra.is_empty() {
        bail!(
            "ports differ from the kit's schematic: missing [{}], extra [{}]",
            missing.join(" "),
            extra.join(" ")
        );
    }
    Ok(kit_ports.to_vec())
}

// One parameter of a device as written and as a number, where the device has it
fn parameter<'a>(name: &str, params: &'a [(String, String)], key: &str) -> Result<Option<(&'a str, f64)>> {
    match params.iter().find(|(k, _)| k == key) {
        Some((_, text)) => Ok(Some((text, spice_number(text).with_context(|| format!("{key} of device {name}"))?))),
        None => Ok(None),
    }
}

// Width or length of a device, which it must have
fn required(name: &str, params: &[(String, String)], key: &str) -> Result<(String, f64)> {
    let (text, value) = parameter(name, params, key)?.ok_or_else(|| anyhow!("device {name} has no {key}"))?;
    Ok((text.to_string(), value))
}

// Width or length of a device in microns, which the combined models' scale=1.0u expects
fn size(name: &str, params: &[(String, String)], key: &str) -> Result<f64> {
    let (text, value) = required(name, params, key)?;
    if !(MICRONS.0..=MICRONS.1).contains(&value) {
        bail!("device {name} has {key}={text}, which is not a size in microns");
    }
    Ok(value)
}

/// Every device must be one of the kit's primitives with only the parameters that Magic writes, sized
/// in microns, with diffusion no longer than DIFFUSION_UM; every resistor must be at most MAX_OHMS.
pub fn validate(cell: &Subckt) -> Result<()> {
    for element in &cell.elements {
        match element {
            Element::Device { name, model, params, .. } => {
                if !model.starts_with("sky130_fd_pr__") {
                    bail!("{name} calls {model}, which is not a device of the kit's primitive library, so the cell is not flat");
                }
                if let Some((key, value)) = params.iter().find(|(k, _)| !PARAMETERS.contains(&k.as_str())) {
                    bail!("device {name} has {key}={value}, a parameter that an extracted device never carries");
                }
                let width = size(name, params, "w")?;
                size(name, params, "l")?;
                for (key, limit) in [("as", width * DIFFUSION_UM), ("ad", width * DIFFUSION_UM), ("ps", 2.0 * (width + DIFFUSION_UM)), ("pd", 2.0 * (width + DIFFUSION_UM))] {
                    if let Some((text, value)) = parameter(name, params, key)? {
                        if !(0.0..=limit).contains(&value) {
                            bail!("device {name} has {key}={text}, more than {limit:.4} for w={width}");
                        }
                    }
                }
            }
            Element::Resistor { name, value, ohms, .. } if *ohms > MAX_OHMS => {
                bail!("resistor {name} of {value} ohm is an open, not a wire (at most {MAX_OHMS:e})");
            }
            _ => {}
        }
    }
    Ok(())
}

/// Devices of one netlist that the other lacks, compared by model, width and length. Each unmatched
/// device on either side is one entry.
pub fn unmatched_devices(netlist: &Subckt, schematic: &Subckt) -> Result<Vec<String>> {
    let sizes = |cell: &Subckt| -> Result<Vec<(String, f64, f64)>> {
        let mut list = Vec::new();
        for element in cell.devices() {
            if let Element::Device { name, model, params, .. } = element {
                list.push((model.clone(), required(name, params, "w")?.1, required(name, params, "l")?.1));
            }
        }
        Ok(list)
    };
    let ours = sizes(netlist)?;
    let mut theirs = sizes(schematic)?;
    let mut missing = Vec::new();
    for (model, w, l) in ours {
        match theirs.iter().position(|(m, tw, tl)| *m == model && (tw - w).abs() < 1e-6 && (tl - l).abs() < 1e-6) {
            Some(index) => {
                theirs.remove(index);
            }
            None => missing.push(format!("{model} w={w} l={l} in the netlist has no counterpart in the schematic")),
        }
    }
    for (model, w, l) in theirs {
        missing.push(format!("{model} w={w} l={l} in the schematic has no counterpart in the netlist"));
    }
    Ok(missing)
}

/// Write a cell as the flow simulates it: one flat `.subckt` with the kit's port order, every device
/// of the kit's primitive library sized in microns, and its elements in the order of `ordered`.
pub fn write(raw: &Subckt, kit_ports: &[String], header: &[String]) -> Result<String> {
    let ports = order_ports(&raw.ports, kit_ports)?;
    validate(raw)?;
    let mut text = String::new();
    for line in header {
        text.push_str(&format!("* {line}\n"));
    }
    text.push_str(&format!("\n.subckt {} {}\n", raw.name, ports.join(" ")));
    for element in ordered(&raw.elements) {
        text.push_str(&element.line());
        text.push('\n');
    }
    text.push_str(".ends\n");
    Ok(text)
}

/// A netlist with its resistors shorted and its capacitors dropped, as netgen compares it.
#[derive(Clone, Debug, PartialEq)]
pub struct Shorted {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Element>,
    /// The merged node that each node of the written netlist became
    pub node_of: BTreeMap<String, String>,
}

struct Merge {
    parent: BTreeMap<String, String>,
}

impl Merge {
    fn root(&mut self, node: &str) -> String {
        let mut current = node.to_string();
        loop {
            let parent = self.parent.entry(current.clone()).or_insert_with(|| current.clone()).clone();
            if parent == current {
                return current;
            }
            current = parent;
        }
    }

    fn join(&mut self, a: &str, b: &str) {
        let (ra, rb) = (self.root(a), self.root(b));
        if ra != rb {
            let (low, high) = if ra < rb { (ra, rb) } else { (rb, ra) };
            self.parent.insert(high, low);
        }
    }
}

/// Short every resistor, merging the nodes that it joins, and drop every capacitor. A merged node takes
/// the name of the port on it, else its lowest node name. Resistors that join two ports, a device
/// terminal that reaches nothing else, and a resistor or capacitor on a node that reaches no device or
/// port all fail.
pub fn short(netlist: &Subckt) -> Result<Shorted> {
    let mut merge = Merge { parent: BTreeMap::new() };
    for port in &netlist.ports {
        merge.root(port);
    }
    for element in &netlist.elements {
        match element {
            Element::Resistor { nodes, .. } => merge.join(&nodes[0], &nodes[1]),
            _ => element.nodes().iter().for_each(|n| {
                merge.root(n);
            }),
        }
    }

    // Name each merged node by its port
    let all: Vec<String> = merge.parent.keys().cloned().collect();
    let mut port_of_root: BTreeMap<String, String> = BTreeMap::new();
    for port in &netlist.ports {
        let root = merge.root(port);
        if let Some(other) = port_of_root.insert(root, port.clone()) {
            bail!("resistors join the ports {other} and {port}");
        }
    }
    let mut node_of = BTreeMap::new();
    for node in &all {
        let root = merge.root(node);
        node_of.insert(node.clone(), port_of_root.get(&root).cloned().unwrap_or(root));
    }

    // Count what reaches each merged node
    let mut terminals: BTreeMap<&str, usize> = BTreeMap::new();
    for element in &netlist.elements {
        if let Element::Device { nodes, .. } = element {
            for node in nodes {
                *terminals.entry(node_of[node].as_str()).or_default() += 1;
            }
        }
    }
    let ports: BTreeSet<&str> = netlist.ports.iter().map(String::as_str).collect();
    for element in &netlist.elements {
        match element {
            Element::Device { name, nodes, .. } => {
                for (index, node) in nodes.iter().enumerate() {
                    let merged = node_of[node].as_str();
                    if terminals[merged] == 1 && !ports.contains(merged) {
                        bail!("terminal {} of device {name} is on {node}, which reaches no other device or port", index + 1);
                    }
                }
            }
            Element::Resistor { name, nodes, .. } | Element::Capacitor { name, nodes, .. } => {
                for node in nodes {
                    let merged = node_of[node].as_str();
                    if !terminals.contains_key(merged) && !ports.contains(merged) {
                        bail!("{name} is on {node}, which reaches no device or port");
                    }
                }
            }
        }
    }

    let devices = netlist
        .elements
        .iter()
        .filter_map(|element| match element {
            Element::Device { name, nodes, model, params } => Some(Element::Device {
                name: name.clone(),
                nodes: nodes.iter().map(|n| node_of[n].clone()).collect(),
                model: model.clone(),
                params: params.clone(),
            }),
            _ => None,
        })
        .collect();
    Ok(Shorted { name: netlist.name.clone(), ports: netlist.ports.clone(), devices, node_of })
}

impl Shorted {
    pub fn to_spice(&self) -> String {
        let mut text = format!("* {} with resistors shorted and capacitors dropped\n.subckt {} {}\n", self.name, self.name, self.ports.join(" "));
        for device in &self.devices {
            text.push_str(&device.line());
            text.push('\n');
        }
        text.push_str(".ends\n");
        text
    }
}

/// Total capacitance from a net to every other net, in farads, after shorting the resistors. A capacitor
/// whose two ends merge into the net itself adds nothing.
pub fn net_capacitance(netlist: &Subckt, net: &str) -> Result<f64> {
    if !netlist.ports.iter().any(|p| p == net) {
        bail!("{} has no port {net}", netlist.name);
    }
    let shorted = short(netlist)?;
    let mut total = 0.0;
    for element in &netlist.elements {
        if let Element::Capacitor { nodes, farads, .. } = element {
            let ends = [shorted.node_of[&nodes[0]].as_str(), shorted.node_of[&nodes[1]].as_str()];
            if (ends[0] == net) != (ends[1] == net) {
                total += farads;
            }
        }
    }
    Ok(total)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_suffixes() {
        assert_eq!(spice_number("0.18068f").unwrap(), 0.18068e-15);
        assert!((spice_number("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert_eq!(spice_number("2.5meg").unwrap(), 2.5e6);
        assert_eq!(spice_number("0").unwrap(), 0.0);
        assert!(spice_number("3x").is_err());
        assert!(spice_number("f").is_err());
    }

    #[test]
    fn continuation_lines_are_joined() {
        let text = ".subckt cell A\n+ Y\nX0 Y A\n+ 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n";
        let cell = read_subckt(text, "cell").unwrap();
        assert_eq!(cell.ports, ["A", "Y"]);
        assert_eq!(cell.count().devices, 1);
    }

    #[test]
    fn garbled_netlists_fail() {
        let good = ".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 Y 0 1f\n.ends\n";
        assert!(read_subckt(good, "cell").is_ok());
        println!("no .ends, another element kind, a bad value, a control line, another cell");
        assert!(read_subckt(&good.replace(".ends\n", ""), "cell").unwrap_err().to_string().contains("no .ends"));
        assert!(read_subckt(&good.replace("C0 Y 0 1f", "L0 Y 0 1n"), "cell").is_err());
        assert!(read_subckt(&good.replace("C0 Y 0 1f", "C0 Y 0 1x"), "cell").is_err());
        assert!(read_subckt(&good.replace("C0 Y 0 1f", "C0 Y 0"), "cell").is_err());
        assert!(read_subckt(&good.replace("C0 Y 0 1f", ".param x=1"), "cell").is_err());
        assert!(read_subckt(&good.replace("w=0.65", "w="), "cell").is_err());
        assert!(read_subckt(good, "nocell").unwrap_err().to_string().contains("no .subckt nocell"));
    }

    fn names(list: &str) -> Vec<String> {
        list.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn ports_take_the_kits_order() {
        let kit = names("A VGND VNB VPB VPWR Y");
        assert_eq!(order_ports(&names("Y A VPWR VGND VNB VPB"), &kit).unwrap(), kit);
        let missing = order_ports(&names("A VGND VNB VPB VPWR"), &kit).unwrap_err().to_string();
        assert!(missing.contains("missing [Y]"), "{missing}");
        let extra = order_ports(&names("A VGND VNB VPB VPWR Y Z"), &kit).unwrap_err().to_string();
        assert!(extra.contains("extra [Z]"), "{extra}");
        assert!(order_ports(&names("A A VGND VNB VPB VPWR Y"), &kit).is_err());
    }

    fn inverter(ports: &str, size: &str) -> Subckt {
        let text = format!(".subckt inv {ports}\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 {size}\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nC0 Y VGND 0.5f\n.ends\n");
        read_subckt(&text, "inv").unwrap()
    }

    #[test]
    fn writer_orders_ports_and_keeps_values() {
        let kit = names("A VGND VNB VPB VPWR Y");
        let text = write(&inverter("Y A VPWR VGND VNB VPB", "w=0.65 l=0.15"), &kit, &["title".into()]).unwrap();
        assert!(text.starts_with("* title\n"));
        assert!(text.contains(".subckt inv A VGND VNB VPB VPWR Y\n"), "{text}");
        assert!(text.contains("C0 Y VGND 0.5f\n"), "{text}");
        assert_eq!(read_subckt(&text, "inv").unwrap().elements, inverter("Y", "w=0.65 l=0.15").elements);
    }

    #[test]
    fn sizes_must_be_microns() {
        let kit = names("A VGND VNB VPB VPWR Y");
        let ports = "A VGND VNB VPB VPWR Y";
        println!("sizes at and just past each end of the micron range");
        assert!(write(&inverter(ports, "w=0.01 l=0.15"), &kit, &[]).is_ok());
        assert!(write(&inverter(ports, "w=100 l=0.15"), &kit, &[]).is_ok());
        assert!(write(&inverter(ports, "w=0.0099 l=0.15"), &kit, &[]).is_err());
        assert!(write(&inverter(ports, "w=0.65 l=100.1"), &kit, &[]).is_err());
        let metres = write(&inverter(ports, "w=0.65 l=1.5e-07"), &kit, &[]).unwrap_err().to_string();
        assert!(metres.contains("l=1.5e-07") && metres.contains("not a size in microns"), "{metres}");

        // The kit's own SPICE writes 0.15 um as 150000u
        assert!(write(&inverter(ports, "w=650000u l=150000u"), &kit, &[]).is_ok());
        assert!(write(&inverter(ports, "w=0.65"), &kit, &[]).unwrap_err().to_string().contains("has no l"));
    }

    #[test]
    fn writer_refuses_a_hierarchical_cell() {
        let text = ".subckt top A Y\nX0 A Y sub w=1 l=1\n.ends\n";
        let err = write(&read_subckt(text, "top").unwrap(), &names("A Y"), &[]).unwrap_err().to_string();
        assert!(err.contains("not flat"), "{err}");
    }

    // A cell whose elements Magic would have numbered in the order listed
    fn listed(lines: &[&str]) -> Subckt {
        let mut numbers: BTreeMap<&str, usize> = BTreeMap::new();
        let mut text = String::from(".subckt cell A VGND VNB VPB VPWR Y\n");
        for line in lines {
            let (prefix, rest) = line.split_once(' ').unwrap();
            let number = numbers.entry(prefix).or_default();
            text.push_str(&format!("{prefix}{number} {rest}\n"));
            *number += 1;
        }
        text.push_str(".ends\n");
        read_subckt(&text, "cell").unwrap()
    }

    // The element lines of a written netlist
    fn body(text: &str) -> Vec<&str> {
        text.lines().filter(|l| !l.starts_with(['*', '.']) && !l.is_empty()).collect()
    }

    #[test]
    fn writer_order_and_names_ignore_magics_listing() {
        let kit = names("A VGND VNB VPB VPWR Y");
        let lines = [
            "C Y VGND 0.5f",
            "X Y A.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            "R Y.t0 Y 4.5",
            "C A VNB 1f",
            "X Y.t0 A.t1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 as=0.08775 w=0.65 l=0.15",
            "R Y Y.t0 11.2645",
            "C Y VNB 0.14542f",
            "X Y.t0 A.t1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 as=0.169 w=0.65 l=0.15",
            "R A A.t0 212.081",
            "R Y Y.t0 6.1445",
            "C A VGND 0.0686f",
        ];
        let forward = write(&listed(&lines), &kit, &["title".into()]).unwrap();
        println!("{forward}");

        println!("the same elements reversed, rotated and interleaved by kind");
        let mut reversed = lines;
        reversed.reverse();
        let mut rotated = lines;
        rotated.rotate_left(4);
        let mut interleaved = lines;
        interleaved.sort_by_key(|line| line.starts_with('C'));
        for order in [reversed, rotated, interleaved] {
            assert_eq!(write(&listed(&order), &kit, &["title".into()]).unwrap(), forward);
        }

        // Devices by nodes then parameters, resistors and capacitors by nodes then value
        assert_eq!(
            body(&forward),
            [
                "X0 Y A.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                "X1 Y.t0 A.t1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 as=0.169 w=0.65 l=0.15",
                "X2 Y.t0 A.t1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 as=0.08775 w=0.65 l=0.15",
                "R0 A A.t0 212.081",
                "R1 Y Y.t0 6.1445",
                "R2 Y Y.t0 11.2645",
                "R3 Y.t0 Y 4.5",
                "C0 A VGND 0.0686f",
                "C1 A VNB 1f",
                "C2 Y VGND 0.5f",
                "C3 Y VNB 0.14542f",
            ]
        );
    }

    #[test]
    fn capacitors_apart_in_one_value_or_node_keep_one_order() {
        let kit = names("A VGND VNB VPB VPWR Y");
        let device = "X Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15";
        let pairs = [
            (["C Y VGND 0.5f", "C Y VGND 0.25f"], ["C0 Y VGND 0.25f", "C1 Y VGND 0.5f"]),
            (["C Y VPWR 0.5f", "C Y VGND 0.5f"], ["C0 Y VGND 0.5f", "C1 Y VPWR 0.5f"]),
            (["C VPWR Y 0.5f", "C Y VGND 0.5f"], ["C0 VPWR Y 0.5f", "C1 Y VGND 0.5f"]),
            (["C Y VGND 500a", "C Y VGND 0.5f"], ["C0 Y VGND 0.5f", "C1 Y VGND 500a"]),
        ];
        for ([first, second], expected) in pairs {
            println!("{first} and {second}, both ways");
            let one = write(&listed(&[device, first, second]), &kit, &[]).unwrap();
            let other = write(&listed(&[second, first, device]), &kit, &[]).unwrap();
            assert_eq!(one, other);
            assert_eq!(body(&one)[1..], expected);
        }
    }

    fn shorted(body: &str) -> Result<Shorted> {
        short(&read_subckt(&format!(".subckt cell A Y VGND VNB\n{body}.ends\n"), "cell").unwrap())
    }

    fn terminals(result: &Shorted) -> Vec<Vec<String>> {
        result
            .devices
            .iter()
            .map(|d| match d {
                Element::Device { nodes, .. } => nodes.clone(),
                _ => unreachable!(),
            })
            .collect()
    }

    const NFET: &str = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15";

    #[test]
    fn chain_of_three_resistors_is_one_node() {
        let body = format!("X0 n1 A VGND VNB {NFET}\nX1 Y n4 n4.b VNB {NFET}\nX2 Y A n4.b VNB {NFET}\nR0 n1 n2 10\nR1 n2 n3 10\nR2 n3 n4 10\nC0 n2 VGND 1f\n");
        let result = shorted(&body).unwrap();
        assert_eq!(terminals(&result)[0][0], "n1");
        assert_eq!(terminals(&result)[1][1], "n1");
        assert_eq!(result.node_of["n3"], "n1");
        assert!(!result.to_spice().contains("R0") && !result.to_spice().contains("C0"));
    }

    #[test]
    fn resistor_loop_is_one_node() {
        let body = format!("X0 c A VGND VNB {NFET}\nX1 Y b VGND VNB {NFET}\nX2 Y A a VNB {NFET}\nR0 a b 1\nR1 b c 2\nR2 c a 3\n");
        let result = shorted(&body).unwrap();
        assert_eq!(terminals(&result), [names("a A VGND VNB"), names("Y a VGND VNB"), names("Y A a VNB")]);
    }

    #[test]
    fn resistor_to_a_port_takes_the_ports_name() {
        let body = format!("X0 Y.t0 A VGND.t0 VNB {NFET}\nR0 Y Y.t0 50\nR1 VGND.t0 VGND 20\nR2 a.t0 Y.t0 5\n");
        let result = shorted(&body).unwrap();
        assert_eq!(terminals(&result), [names("Y A VGND VNB")]);
        assert_eq!(result.node_of["a.t0"], "Y");
    }

    #[test]
    fn terminal_on_a_resistor_only_node_fails() {
        // X1's gate reaches only a resistor whose far end touches nothing
        let body = format!("X0 Y A VGND VNB {NFET}\nX1 Y g.t0 VGND VNB {NFET}\nR0 g.t0 g.t1 30\n");
        let err = shorted(&body).unwrap_err().to_string();
        assert!(err.contains("terminal 2 of device X1") && err.contains("reaches no other device or port"), "{err}");
    }

    #[test]
    fn resistors_joining_two_ports_fail() {
        let body = format!("X0 Y A VGND VNB {NFET}\nR0 A Y 1\n");
        assert!(shorted(&body).unwrap_err().to_string().contains("join the ports"));
    }

    #[test]
    fn resistor_island_fails() {
        let body = format!("X0 Y A VGND VNB {NFET}\nR0 p q 1\nR1 q r 1\n");
        assert!(shorted(&body).unwrap_err().to_string().contains("reaches no device or port"));
    }

    #[test]
    fn output_capacitance_by_hand() {
        // 1 fF to VGND and 2 fF from a piece of Y to VNB count; a capacitor across two pieces of Y
        // and one that misses Y do not: 3 fF
        let body = format!("X0 Y.t0 A VGND VNB {NFET}\nR0 Y Y.t0 10\nC0 Y VGND 1f\nC1 Y.t0 VNB 2f\nC2 Y Y.t0 5f\nC3 A VGND 7f\n");
        let cell = read_subckt(&format!(".subckt cell A Y VGND VNB\n{body}.ends\n"), "cell").unwrap();
        let total = net_capacitance(&cell, "Y").unwrap();
        assert!((total - 3e-15).abs() < 1e-21, "{total}");
        assert!((net_capacitance(&cell, "A").unwrap() - 7e-15).abs() < 1e-21);
        assert!(net_capacitance(&cell, "Z").is_err());
    }

    #[test]
    fn parameters_and_diffusion_within_limits() {
        let cell = |params: &str| read_subckt(&format!(".subckt c A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 {params}\n.ends\n"), "c").unwrap();
        println!("parameters, areas and perimeters at and just past their limits");
        assert!(validate(&cell("w=0.5 l=0.15 as=0.5 ad=0.1 ps=3 pd=1")).is_ok());
        assert!(validate(&cell("w=0.5 l=0.15 as=0.5001 ad=0.1")).unwrap_err().to_string().contains("as=0.5001"));
        assert!(validate(&cell("w=0.5 l=0.15 ad=0.5001")).is_err());
        assert!(validate(&cell("w=0.5 l=0.15 pd=3.001")).unwrap_err().to_string().contains("pd=3.001"));
        assert!(validate(&cell("w=0.5 l=0.15 ps=3.001")).is_err());
        assert!(validate(&cell("w=0.5 l=0.15 nf=1")).unwrap_err().to_string().contains("nf=1"));
        assert!(validate(&cell("w=0.5 l=0.15 m=2")).is_err());
    }

    #[test]
    fn resistor_just_past_the_open_limit_fails() {
        let cell = |ohms: &str| read_subckt(&format!(".subckt c A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 Y Y.t0 {ohms}\n.ends\n"), "c").unwrap();
        assert!(validate(&cell("1e5")).is_ok());
        assert!(validate(&cell("100.001k")).unwrap_err().to_string().contains("is an open"));
    }

    #[test]
    fn devices_are_matched_by_model_and_size_both_ways() {
        let cell = |body: &str| read_subckt(&format!(".subckt c A Y\n{body}.ends\n"), "c").unwrap();
        let schematic = cell(&format!("X0 Y A 0 0 {NFET}\nX1 Y A 0 0 {NFET}\nX2 Y A 1 1 sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"));
        let same = cell(&format!("X5 Y A 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX6 Y A 0 0 {NFET}\nX7 Y A 0 0 {NFET}\n"));
        assert!(unmatched_devices(&same, &schematic).unwrap().is_empty());

        // One nfet dropped and the other widened: one extra in the netlist, two missing from it
        let merged = cell("X6 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15\nX5 Y A 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n");
        let found = unmatched_devices(&merged, &schematic).unwrap();
        assert_eq!(found.len(), 3, "{found:?}");
        assert!(found[0].contains("w=1.3 l=0.15 in the netlist"));
        assert!(found[1].contains("w=0.65 l=0.15 in the schematic"));
        let reversed = unmatched_devices(&schematic, &merged).unwrap();
        assert_eq!(reversed.len(), 3);
        assert!(reversed[0].contains("w=0.65 l=0.15 in the netlist") && reversed[2].contains("w=1.3 l=0.15 in the schematic"));

        // Another model of the same size
        let lvt = cell(&format!("X6 Y A 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15\nX7 Y A 0 0 {NFET}\nX5 Y A 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"));
        assert_eq!(unmatched_devices(&lvt, &schematic).unwrap().len(), 2);
    }

    #[test]
    fn capacitor_on_a_piece_that_reaches_nothing_fails() {
        let body = format!("X0 Y A VGND VNB {NFET}\nC0 Y.n3 VNB 1f\n");
        let err = shorted(&body).unwrap_err().to_string();
        assert!(err.contains("C0 is on Y.n3"), "{err}");
    }
}
