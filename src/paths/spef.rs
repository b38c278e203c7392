// SPEF of a path case

use anyhow::{Result, bail};
use std::fmt::Write;

use super::case::{Case, INPUT, OUTPUT};
use crate::kit::Kit;

/// Resistance from a net's driver to each of its load pins (ohm). OpenSTA keeps a load pin on the
/// net only where a resistor reaches it, and this one adds no delay that the report can show.
pub const RESISTANCE: f64 = 0.001;

/// The SPEF header, with a fixed date so that the file depends on the case alone.
fn header(design: &str) -> String {
    let lines = [
        "*SPEF \"IEEE 1481-1998\"".to_string(),
        format!("*DESIGN \"{design}\""),
        "*DATE \"none\"".to_string(),
        "*VENDOR \"helva\"".to_string(),
        "*PROGRAM \"helva paths\"".to_string(),
        format!("*VERSION \"{}\"", env!("CARGO_PKG_VERSION")),
        "*DESIGN_FLOW \"PIN_CAP NONE\"".to_string(),
        "*DIVIDER /".to_string(),
        "*DELIMITER :".to_string(),
        "*BUS_DELIMITER [ ]".to_string(),
        "*T_UNIT 1 NS".to_string(),
        "*C_UNIT 1 FF".to_string(),
        "*R_UNIT 1 OHM".to_string(),
        "*L_UNIT 1 HENRY".to_string(),
    ];
    lines.join("\n") + "\n"
}

/// The SPEF of a case: every net with its wire on the driver's node (the port's node for the input)
/// and a resistor of `RESISTANCE` to every load pin, the output port included. A side load's own
/// output has no load pin and gets no `*RES` section, which OpenSTA reads with the wire kept.
pub fn spef(kit: &Kit, case: &Case) -> Result<String> {
    let mut text = header(&case.name);
    let _ = write!(text, "\n*PORTS\n{INPUT} I\n{OUTPUT} O\n");

    for net in case.nets(kit)? {
        let Some(&wire) = case.wires.get(&net) else { bail!("case {} has no wire on net {net}", case.name) };
        let femtofarads = number(wire * 1e15);

        // Find the driver's node and the load nodes
        let (driver, driver_entry) = match case.driver(kit, &net)? {
            Some((instance, pin)) => {
                let node = format!("{}:{pin}", instance.name);
                (node.clone(), format!("*I {node} O"))
            }
            None if net == INPUT => (INPUT.to_string(), format!("*P {INPUT} I")),
            None => bail!("case {}: net {net} has no driver", case.name),
        };
        let mut loads: Vec<(String, String)> = case.loads(kit, &net)?.into_iter().map(|(instance, pin)| {
            let node = format!("{}:{pin}", instance.name);
            (node.clone(), format!("*I {node} I"))
        }).collect();
        if net == OUTPUT {
            loads.push((OUTPUT.to_string(), format!("*P {OUTPUT} O")));
        }

        // Write the connections, the wire and the resistors
        let _ = write!(text, "\n*D_NET {net} {femtofarads}\n*CONN\n{driver_entry}\n");
        for (_, entry) in &loads {
            let _ = writeln!(text, "{entry}");
        }
        let _ = write!(text, "*CAP\n1 {driver} {femtofarads}\n");
        if !loads.is_empty() {
            text.push_str("*RES\n");
            for (k, (node, _)) in loads.iter().enumerate() {
                let _ = writeln!(text, "{} {driver} {node} {RESISTANCE}", k + 1);
            }
        }
        text.push_str("*END\n");
    }
    Ok(text)
}

// A capacitance in fF, to the attofarad
fn number(value: f64) -> String {
    let rounded = (value * 1e3).round() / 1e3;
    format!("{rounded}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn ci_a() -> (Kit, Case) {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let case = Case::read(&kit, &root().join(super::super::CASES), "ci_a").unwrap();
        (kit, case)
    }

    // The lines of one net's section
    fn section<'a>(text: &'a str, net: &str) -> Vec<&'a str> {
        let start = format!("*D_NET {net} ");
        let lines: Vec<&str> = text.lines().collect();
        let first = lines.iter().position(|l| l.starts_with(&start)).unwrap_or_else(|| panic!("no *D_NET {net}"));
        let end = first + lines[first..].iter().position(|l| *l == "*END").unwrap();
        lines[first..=end].to_vec()
    }

    #[test]
    fn every_net_has_its_wire_on_the_driver_and_a_resistor_to_each_load() {
        let (kit, case) = ci_a();
        let text = spef(&kit, &case).unwrap();
        assert_eq!(text.matches("*D_NET ").count(), case.nets(&kit).unwrap().len());
        println!("ci_a: {} nets written", case.nets(&kit).unwrap().len());

        // Check the input port, a path net with side loads, the output port and a side load's net
        assert_eq!(section(&text, "in"), ["*D_NET in 8.361", "*CONN", "*P in I", "*I p1:A I", "*CAP", "1 in 8.361", "*RES", "1 in p1:A 0.001", "*END"]);
        assert_eq!(
            section(&text, "n2"),
            ["*D_NET n2 1.46", "*CONN", "*I p2:Y O", "*I p3:C I", "*I s1:A I", "*I s2:A I", "*CAP", "1 p2:Y 1.46", "*RES", "1 p2:Y p3:C 0.001", "2 p2:Y s1:A 0.001", "3 p2:Y s2:A 0.001", "*END"]
        );
        assert_eq!(section(&text, "out"), ["*D_NET out 0.807", "*CONN", "*I p10:Y O", "*P out O", "*CAP", "1 p10:Y 0.807", "*RES", "1 p10:Y out 0.001", "*END"]);
        assert_eq!(section(&text, "y_s1"), ["*D_NET y_s1 3.399", "*CONN", "*I s1:Y O", "*CAP", "1 s1:Y 3.399", "*END"]);
    }

    #[test]
    fn the_file_depends_on_the_case_alone() {
        let (kit, case) = ci_a();
        let first = spef(&kit, &case).unwrap();
        assert!(first.starts_with("*SPEF \"IEEE 1481-1998\"\n*DESIGN \"ci_a\"\n*DATE \"none\"\n"));
        assert_eq!(first, spef(&kit, &case).unwrap());
    }
}
