// netgen comparison of a netlist with the kit's schematic

use anyhow::{Context, Result, anyhow, bail};
use serde_json::Value;
use std::path::Path;
use std::process::{Command, Stdio};

/// What netgen found for one cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    /// Device classes whose counts differ, unmatched nets, unmatched devices, property errors and pins
    /// that failed to match, each counted once
    pub mismatches: usize,
    /// The first difference, in netgen's words, where there is one
    pub first: Option<String>,
}

// Outcome lines that netgen writes at the end of its report
const CLEAN: [&str; 2] = ["Circuits match uniquely.", "Circuits match correctly."];
const PROPERTY_ERRORS: &str = "Property errors were found.";

/// Read the comparison of `cell` from netgen's JSON file and its text report. The two must agree.
pub fn parse(json: &str, report: &str, cell: &str) -> Result<Verdict> {
    let entries: Value = serde_json::from_str(json).context("netgen's JSON report can't be read")?;
    let entries = entries.as_array().ok_or_else(|| anyhow!("netgen's JSON report is not a list of comparisons"))?;
    let top = entries
        .iter()
        .find(|entry| entry.get("name").and_then(Value::as_array).is_some_and(|n| n.iter().all(|s| s.as_str() == Some(cell))))
        .ok_or_else(|| anyhow!("netgen's JSON report has no comparison of {cell}"))?;

    let mut mismatches = 0;
    let mut first: Option<String> = None;
    let mut note = |count: usize, what: String| {
        if count > 0 {
            mismatches += count;
            first.get_or_insert(what);
        }
    };

    // Device classes and nets
    let devices = field(top, "devices")?;
    let [layout, schematic] = pair(devices, "devices")?;
    let classes = |side: &Value| -> Result<Vec<(String, i64)>> {
        side.as_array()
            .ok_or_else(|| anyhow!("devices is not a list"))?
            .iter()
            .map(|c| match (c.get(0).and_then(Value::as_str), c.get(1).and_then(Value::as_i64)) {
                (Some(name), Some(count)) => Ok((name.to_string(), count)),
                _ => Err(anyhow!("device class {c} is not a name and a count")),
            })
            .collect()
    };
    let (layout, schematic) = (classes(layout)?, classes(schematic)?);
    let mut names: Vec<&String> = layout.iter().chain(&schematic).map(|(n, _)| n).collect();
    names.sort();
    names.dedup();
    for name in names {
        let count = |side: &[(String, i64)]| side.iter().filter(|(n, _)| n == name).map(|(_, c)| c).sum::<i64>();
        let (a, b) = (count(&layout), count(&schematic));
        note(usize::from(a != b), format!("{name}: {a} devices in the netlist against {b} in the schematic"));
    }
    let nets = field(top, "nets")?;
    let [a, b] = pair(nets, "nets")?;
    let (a, b) = (a.as_i64().ok_or_else(|| anyhow!("nets is not a count"))?, b.as_i64().ok_or_else(|| anyhow!("nets is not a count"))?);
    note(usize::from(a != b), format!("{a} nets in the netlist against {b} in the schematic"));

    // Unmatched nets and devices
    for (key, what) in [("badnets", "net"), ("badelements", "device")] {
        let groups = field(top, key)?.as_array().ok_or_else(|| anyhow!("{key} is not a list"))?;
        if let Some(group) = groups.first() {
            note(groups.len(), unmatched(what, group));
        }
    }

    // Property errors, which netgen reports while still calling the circuits equal
    if let Some(properties) = top.get("properties") {
        let list = properties.as_array().ok_or_else(|| anyhow!("properties is not a list"))?;
        if let Some(pair) = list.first() {
            note(list.len(), property_error(pair));
        }
    }

    // Pins
    let pins = field(top, "pins")?;
    let [a, b] = pair(pins, "pins")?;
    let (a, b) = (strings(a)?, strings(b)?);
    if a.len() != b.len() {
        bail!("netgen's pin lists for {cell} differ in length");
    }
    for (x, y) in a.iter().zip(&b) {
        note(usize::from(x != y || x.starts_with("(no matching")), format!("pin {x} against {y}"));
    }

    // Cross-check the text report's outcome
    let outcome = report
        .lines()
        .rev()
        .find_map(|line| line.trim().strip_prefix("Final result:").map(str::trim))
        .ok_or_else(|| anyhow!("netgen's report has no final result line"))?;
    let clean_text = CLEAN.contains(&outcome) && !report.lines().any(|line| line.trim() == PROPERTY_ERRORS);
    if clean_text != (mismatches == 0) {
        bail!(
            "netgen's report says {outcome:?}{} but its JSON holds {mismatches} mismatches",
            if report.contains(PROPERTY_ERRORS) { " with property errors" } else { "" }
        );
    }
    Ok(Verdict { mismatches, first })
}

fn field<'a>(entry: &'a Value, key: &str) -> Result<&'a Value> {
    entry.get(key).ok_or_else(|| anyhow!("netgen's JSON report has no {key}"))
}

fn pair<'a>(value: &'a Value, key: &str) -> Result<[&'a Value; 2]> {
    match value.as_array().map(Vec::as_slice) {
        Some([a, b]) => Ok([a, b]),
        _ => bail!("{key} in netgen's JSON report is not a pair"),
    }
}

fn strings(value: &Value) -> Result<Vec<String>> {
    value
        .as_array()
        .ok_or_else(|| anyhow!("pins is not a list"))?
        .iter()
        .map(|v| v.as_str().map(str::to_string).ok_or_else(|| anyhow!("pin {v} is not a name")))
        .collect()
}

// A property error as "device: key a in the netlist against b in the schematic"
fn property_error(pair: &Value) -> String {
    let sides: Vec<(&str, Vec<(&str, String)>)> = pair
        .as_array()
        .into_iter()
        .flatten()
        .filter_map(|side| {
            let device = side.get(0)?.as_str()?;
            let values = side.get(1)?.as_array()?.iter().filter_map(|kv| Some((kv.get(0)?.as_str()?, kv.get(1)?.to_string()))).collect();
            Some((device, values))
        })
        .collect();
    match sides.as_slice() {
        [(device, ours), (_, theirs)] if !ours.is_empty() => {
            let words: Vec<String> = ours
                .iter()
                .map(|(key, value)| {
                    let other = theirs.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str()).unwrap_or("none");
                    format!("{key} {} in the netlist against {} in the schematic", value.trim_matches('"'), other.trim_matches('"'))
                })
                .collect();
            format!("property error on {device}: {}", words.join(", "))
        }
        _ => format!("property error: {}", compact(pair)),
    }
}

// An unmatched group as "nets B, A in the netlist against B, A in the schematic"
fn unmatched(what: &str, group: &Value) -> String {
    let side = |value: Option<&Value>| -> Option<String> {
        let names: Vec<&str> = value?.as_array()?.iter().filter_map(|item| item.get(0)?.as_str()).collect();
        Some(names.join(", "))
    };
    match (side(group.get(0)), side(group.get(1))) {
        (Some(ours), Some(theirs)) => format!("unmatched {what}s: {ours} in the netlist against {theirs} in the schematic"),
        _ => format!("unmatched {what}s: {}", compact(group)),
    }
}

// One line of JSON, cut to a readable length
fn compact(value: &Value) -> String {
    let text = value.to_string();
    if text.chars().count() > 240 { format!("{}...", text.chars().take(240).collect::<String>()) } else { text }
}

/// Run netgen in `folder` on two netlist files and read its verdict. The report stays in the folder as
/// `report.out`.
pub fn compare(netgen: &str, setup: &Path, folder: &Path, layout: &Path, schematic: &Path, cell: &str) -> Result<Verdict> {
    let log = std::fs::File::create(folder.join("netgen.log"))?;
    let status = Command::new(netgen)
        .arg("-batch")
        .arg("lvs")
        .arg(format!("{} {cell}", layout.display()))
        .arg(format!("{} {cell}", schematic.display()))
        .arg(setup)
        .arg("report.out")
        .arg("-json")
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .with_context(|| format!("can't start {netgen}"))?;
    if !status.success() {
        bail!("netgen exited with {status}; its log is {}", folder.join("netgen.log").display());
    }
    let read = |name: &str| std::fs::read_to_string(folder.join(name)).with_context(|| format!("netgen wrote no {} in {}", name, folder.display()));
    let (json, report) = (read("report.json")?, read("report.out")?);
    parse(&json, &report, cell).with_context(|| format!("netgen's report in {}", folder.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__nand3_1";

    fn fixture(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/netgen").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("fixture {} is missing", path.display()))
    }

    fn verdict(case: &str) -> Result<Verdict> {
        parse(&fixture(&format!("nand3_1_{case}.json")), &fixture(&format!("nand3_1_{case}.out")), CELL)
    }

    #[test]
    fn matching_cell_has_no_mismatch() {
        assert_eq!(verdict("clean").unwrap(), Verdict { mismatches: 0, first: None });
    }

    #[test]
    fn doubled_length_is_a_property_error() {
        let found = verdict("length").unwrap();
        assert_eq!(found.mismatches, 1);
        let first = found.first.unwrap();
        assert!(first.contains("l 0.3 in the netlist against 0.15 in the schematic"), "{first}");
    }

    #[test]
    fn wrong_gate_is_a_net_mismatch() {
        let found = verdict("gate").unwrap();
        assert!(found.mismatches >= 1);
        assert!(found.first.unwrap().contains("unmatched nets"));
    }

    #[test]
    fn property_error_fails_even_where_the_last_line_says_match() {
        // Drop the property list from the JSON: the text report still names the property errors
        let json = fixture("nand3_1_length.json");
        let mut value: Value = serde_json::from_str(&json).unwrap();
        for entry in value.as_array_mut().unwrap() {
            if let Some(object) = entry.as_object_mut() {
                object.remove("properties");
            }
        }
        let err = parse(&value.to_string(), &fixture("nand3_1_length.out"), CELL).unwrap_err().to_string();
        assert!(err.contains("with property errors"), "{err}");
    }

    #[test]
    fn garbled_reports_fail() {
        let json = fixture("nand3_1_clean.json");
        let text = fixture("nand3_1_clean.out");
        println!("cut JSON, no final line, other cell, disagreeing outcome");
        assert!(parse(&json[..json.len() / 2], &text, CELL).is_err());
        let cut: String = text.lines().filter(|l| !l.starts_with("Final result")).map(|l| format!("{l}\n")).collect();
        assert!(parse(&json, &cut, CELL).unwrap_err().to_string().contains("no final result"));
        assert!(parse(&json, &text, "sky130_fd_sc_hd__nocell").unwrap_err().to_string().contains("no comparison"));
        let wrong = text.replace("Final result: Circuits match uniquely.", "Final result: Netlists do not match.");
        assert!(parse(&json, &wrong, CELL).is_err());
        assert!(parse("{}", &text, CELL).is_err());
    }
}
