// Cell netlists as decks inline them

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

use crate::kit::Kit;

/// Supply ports of the kit's cells and the nets that they are tied to.
const SUPPLIES: [(&str, &str); 4] = [("VPWR", "vdd"), ("VPB", "vdd"), ("VGND", "0"), ("VNB", "0")];

/// A cell netlist as the deck inlines it, with its subcircuit name and ports.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

impl Netlist {
    /// Read the `.subckt` line of `name` from a netlist's text.
    pub fn new(name: &str, text: &str, source: &Path) -> Result<Netlist> {
        let line = text
            .lines()
            .find(|line| {
                let mut words = line.split_whitespace();
                words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(name)
            })
            .with_context(|| format!("{} defines no subcircuit {name}", source.display()))?;
        let ports: Vec<String> = line.split_whitespace().skip(2).map(String::from).collect();
        if ports.is_empty() || ports.iter().any(|p| p.contains('=')) {
            bail!("{}: the .subckt line of {name} has no plain port list: {line:?}", source.display());
        }
        Ok(Netlist { name: name.to_string(), ports, text: text.trim_end().to_string() })
    }

    /// The signal ports other than the output.
    pub fn inputs(&self, output: &str) -> Vec<String> {
        self.ports.iter().filter(|port| *port != output && !SUPPLIES.iter().any(|(name, _)| name == port)).cloned().collect()
    }

    /// An instance line: `pins` names the net of each signal port; supplies are tied to their rails.
    pub fn instance(&self, instance: &str, pins: &BTreeMap<&str, String>) -> Result<String> {
        let mut line = format!("x{instance}");
        for port in &self.ports {
            let net = match (pins.get(port.as_str()), SUPPLIES.iter().find(|(name, _)| name == port)) {
                (Some(net), None) => net.clone(),
                (None, Some((_, rail))) => rail.to_string(),
                (Some(_), Some(_)) => bail!("{} port {port} is a supply and can't be driven", self.name),
                (None, None) => bail!("{} port {port} is neither a supply nor given a net", self.name),
            };
            line.push(' ');
            line.push_str(&net);
        }
        if let Some(extra) = pins.keys().find(|pin| !self.ports.iter().any(|port| port == *pin)) {
            bail!("{} has no port {extra}", self.name);
        }
        line.push(' ');
        line.push_str(&self.name);
        Ok(line)
    }
}

/// Read a cell's checked capacitance-only netlist.
pub fn read_netlist(folder: &Path, kit: &Kit, cell: &str) -> Result<Netlist> {
    let path = super::checked_netlist(folder, cell, super::Kind::C)?;
    let text = std::fs::read_to_string(&path).with_context(|| format!("{} can't be read", path.display()))?;
    Netlist::new(&format!("{}__{cell}", kit.library.name), &text, &path)
}
