// Liberty writer: one complete one-cell library per cell, and the corner's library joined from them

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;

use crate::kit::{Corner, PgPin, PgType, Sense, Thresholds};
use crate::nldm::grid::{TABLES, Table};
use crate::nldm::tables::{CellTables, GroupTables, PinCapacitance};

/// A pin capacitance as the writer prints it (pF).
pub fn capacitance_text(value: f64) -> String {
    format!("{value:.8}")
}

/// A max_transition or max_capacitance as the writer prints it (ns or pF).
pub fn limit_text(value: f64) -> String {
    format!("{value:.10}")
}

/// Units that the writer's numbers are in: the tables' ns and pF.
pub const TIME_UNIT: &str = "1ns";
pub const CAPACITIVE_LOAD_UNIT: &str = "pf";

/// What every file of one corner shares.
#[derive(Clone, Debug)]
pub struct Header {
    /// Library name, such as `helva_sky130_fd_sc_hd__tt_025C_1v80`
    pub name: String,
    pub corner: Corner,
    pub thresholds: Thresholds,
    /// default_max_transition of the kit's header, written on every pin (ns)
    pub max_transition: f64,
    pub pg_pins: Vec<PgPin>,
    /// Grid sizes (slews, loads) of the tables that the file's cells use
    pub sizes: Vec<(usize, usize)>,
    /// Where the tables came from, for the first line
    pub source: String,
}

/// The name of an operating condition in the kit's style: `tt_025C_1v80`, `ff_n40C_1v95`.
pub fn condition_name(corner: &Corner) -> String {
    let temp = corner.temp.round() as i64;
    let temp = if temp < 0 { format!("n{:02}", -temp) } else { format!("{temp:03}") };
    let centivolts = (corner.vdd * 100.0).round() as i64;
    format!("{}_{temp}C_{}v{:02}", corner.section, centivolts / 100, centivolts % 100)
}

/// The template name of a grid size, in the kit's style.
pub fn template_name(size: (usize, usize)) -> String {
    format!("del_1_{}_{}", size.0, size.1)
}

fn numbers(values: &[f64], decimals: usize) -> String {
    values.iter().map(|v| format!("{v:.decimals$}")).collect::<Vec<_>>().join(", ")
}

/// The library header up to the first cell: units, thresholds, the corner's operating conditions,
/// the supplies' voltages and the templates.
pub fn header(header: &Header) -> String {
    let t = &header.thresholds;
    let corner = &header.corner;
    let condition = condition_name(corner);
    let mut text = String::new();
    let _ = writeln!(text, "/* {}: written by helva lib from {}; HELVA's own ngspice tables. Do not edit. */", header.name, header.source);
    let _ = writeln!(text, "library (\"{}\") {{", header.name);
    let _ = writeln!(text, "    technology (\"cmos\");");
    let _ = writeln!(text, "    delay_model : \"table_lookup\";");
    let _ = writeln!(text, "    time_unit : \"{TIME_UNIT}\";");
    let _ = writeln!(text, "    voltage_unit : \"1V\";");
    let _ = writeln!(text, "    current_unit : \"1mA\";");
    let _ = writeln!(text, "    pulling_resistance_unit : \"1kohm\";");
    let _ = writeln!(text, "    leakage_power_unit : \"1nW\";");
    let _ = writeln!(text, "    capacitive_load_unit (1, \"{CAPACITIVE_LOAD_UNIT}\");");
    for (name, value) in [
        ("input_threshold_pct_rise", t.input_rise),
        ("input_threshold_pct_fall", t.input_fall),
        ("output_threshold_pct_rise", t.output_rise),
        ("output_threshold_pct_fall", t.output_fall),
        ("slew_lower_threshold_pct_rise", t.slew_lower_rise),
        ("slew_lower_threshold_pct_fall", t.slew_lower_fall),
        ("slew_upper_threshold_pct_rise", t.slew_upper_rise),
        ("slew_upper_threshold_pct_fall", t.slew_upper_fall),
    ] {
        let _ = writeln!(text, "    {name} : {value:.1};");
    }
    let _ = writeln!(text, "    slew_derate_from_library : 1.0;");
    let _ = writeln!(text, "    default_max_transition : {};", limit_text(header.max_transition));
    let _ = writeln!(text, "    nom_process : 1.0;");
    let _ = writeln!(text, "    nom_voltage : {:.4};", corner.vdd);
    let _ = writeln!(text, "    nom_temperature : {:.2};", corner.temp);
    let _ = writeln!(text, "    default_operating_conditions : \"{condition}\";");
    let _ = writeln!(text, "    operating_conditions (\"{condition}\") {{");
    let _ = writeln!(text, "        process : 1.0;");
    let _ = writeln!(text, "        voltage : {:.4};", corner.vdd);
    let _ = writeln!(text, "        temperature : {:.2};", corner.temp);
    let _ = writeln!(text, "        tree_type : \"balanced_tree\";");
    let _ = writeln!(text, "    }}");
    for pin in &header.pg_pins {
        let _ = writeln!(text, "    voltage_map (\"{}\", {:.4});", pin.name, pin.pg_type.voltage(corner.vdd));
    }
    let mut sizes = header.sizes.clone();
    sizes.sort();
    sizes.dedup();
    for size in sizes {
        let _ = writeln!(text, "    lu_table_template (\"{}\") {{", template_name(size));
        let _ = writeln!(text, "        variable_1 : \"input_net_transition\";");
        let _ = writeln!(text, "        variable_2 : \"total_output_net_capacitance\";");
        let _ = writeln!(text, "        index_1 (\"{}\");", (1..=size.0).map(|k| k.to_string()).collect::<Vec<_>>().join(", "));
        let _ = writeln!(text, "        index_2 (\"{}\");", (1..=size.1).map(|k| k.to_string()).collect::<Vec<_>>().join(", "));
        let _ = writeln!(text, "    }}");
    }
    text
}

/// What one cell's group needs besides its tables.
#[derive(Clone, Debug)]
pub struct CellView<'a> {
    /// Full name, such as `sky130_fd_sc_hd__inv_2`
    pub name: String,
    /// um², from the LEF's SIZE
    pub area: f64,
    /// Input pins in port order
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    /// Groups to write; a group left out of the library is not among them
    pub groups: Vec<&'a GroupTables>,
    pub capacitance: &'a [PinCapacitance],
}

/// The load at which the slowest output transition reaches `max_transition`, over inputs no slower
/// than `max_transition`, and never past the smallest last load index of the groups (pF). The
/// transition tables are linear in load between their index values, so the crossing is found on the
/// union of the load indices.
pub fn max_capacitance(groups: &[&GroupTables], max_transition: f64) -> Result<f64> {
    if groups.is_empty() {
        bail!("an output with no timing group has no max_capacitance");
    }
    let last = groups.iter().map(|g| *g.tables[2].loads.last().unwrap()).fold(f64::INFINITY, f64::min);
    let first = groups.iter().map(|g| g.tables[2].loads[0]).fold(f64::NEG_INFINITY, f64::max);
    let mut breaks: Vec<f64> = groups.iter().flat_map(|g| g.tables[2].loads.iter().copied()).filter(|&c| c >= first && c <= last).collect();
    breaks.sort_by(f64::total_cmp);
    breaks.dedup();

    // Every line of a transition table at an allowed input slew, as a function of load
    let mut lines: Vec<(&Table, f64)> = Vec::new();
    for group in groups {
        for table in &group.tables[2..] {
            if table.slews[0] > max_transition {
                bail!("group {} has no input slew up to max_transition {max_transition} ns", group.label());
            }
            for &slew in table.slews.iter().filter(|&&s| s <= max_transition) {
                lines.push((table, slew));
            }
            if max_transition < *table.slews.last().unwrap() {
                lines.push((table, max_transition));
            }
        }
    }
    let value = |line: &(&Table, f64), load: f64| line.0.interpolate(line.1, load);
    for pair in breaks.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        let mut crossing: Option<f64> = None;
        for line in &lines {
            let (low, high) = (value(line, a)?, value(line, b)?);
            if low >= max_transition {
                crossing = Some(a);
                break;
            }
            if high >= max_transition {
                let at = a + (max_transition - low) / (high - low) * (b - a);
                crossing = Some(crossing.map_or(at, |c: f64| c.min(at)));
            }
        }
        if let Some(at) = crossing {
            return Ok(at);
        }
    }
    Ok(last)
}

/// The cell group of one cell.
pub fn cell_group(header: &Header, view: &CellView) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "    cell (\"{}\") {{", view.name);
    let _ = writeln!(text, "        area : {:.6};", view.area);
    for pin in &header.pg_pins {
        let _ = writeln!(text, "        pg_pin (\"{}\") {{", pin.name);
        let _ = writeln!(text, "            pg_type : \"{}\";", pin.pg_type.liberty());
        let _ = writeln!(text, "            voltage_name : \"{}\";", pin.name);
        if let Some(bias) = &pin.bias {
            let _ = writeln!(text, "            related_bias_pin : \"{bias}\";");
        }
        if matches!(pin.pg_type, PgType::Nwell | PgType::Pwell) {
            let _ = writeln!(text, "            physical_connection : \"device_layer\";");
        }
        let _ = writeln!(text, "        }}");
    }
    let power = header.pg_pins.iter().find(|p| p.pg_type == PgType::PrimaryPower).context("the supplies have no primary_power pin")?;
    let ground = header.pg_pins.iter().find(|p| p.pg_type == PgType::PrimaryGround).context("the supplies have no primary_ground pin")?;
    for input in &view.inputs {
        let capacitance = view.capacitance.iter().find(|c| &c.pin == input).with_context(|| format!("{}: input {input} has no measured capacitance", view.name))?;
        let _ = writeln!(text, "        pin (\"{input}\") {{");
        let _ = writeln!(text, "            direction : \"input\";");
        let _ = writeln!(text, "            capacitance : {};", capacitance_text(capacitance.mean));
        let _ = writeln!(text, "            rise_capacitance : {};", capacitance_text(capacitance.rise));
        let _ = writeln!(text, "            fall_capacitance : {};", capacitance_text(capacitance.fall));
        let _ = writeln!(text, "            max_transition : {};", limit_text(header.max_transition));
        let _ = writeln!(text, "            related_power_pin : \"{}\";", power.name);
        let _ = writeln!(text, "            related_ground_pin : \"{}\";", ground.name);
        let _ = writeln!(text, "        }}");
    }
    if let Some(extra) = view.capacitance.iter().find(|c| !view.inputs.contains(&c.pin)) {
        bail!("{}: the tables give a capacitance for {}, which is not an input", view.name, extra.pin);
    }
    let max_capacitance = max_capacitance(&view.groups, header.max_transition).with_context(|| format!("{} output {}", view.name, view.output))?;
    let _ = writeln!(text, "        pin (\"{}\") {{", view.output);
    let _ = writeln!(text, "            direction : \"output\";");
    let _ = writeln!(text, "            function : \"{}\";", view.function);
    let _ = writeln!(text, "            max_transition : {};", limit_text(header.max_transition));
    let _ = writeln!(text, "            max_capacitance : {};", limit_text(max_capacitance));
    let _ = writeln!(text, "            related_power_pin : \"{}\";", power.name);
    let _ = writeln!(text, "            related_ground_pin : \"{}\";", ground.name);
    for group in &view.groups {
        let _ = writeln!(text, "            timing () {{");
        let _ = writeln!(text, "                related_pin : \"{}\";", group.pin);
        let _ = writeln!(text, "                timing_sense : \"{}\";", group.sense.liberty());
        let _ = writeln!(text, "                timing_type : \"combinational\";");
        for (name, table) in TABLES.iter().zip(&group.tables) {
            let size = (table.slews.len(), table.loads.len());
            if !header.sizes.contains(&size) {
                bail!("{}: {name} of {} is {}x{}, which the header has no template for", view.name, group.label(), size.0, size.1);
            }
            let _ = writeln!(text, "                {name} (\"{}\") {{", template_name(size));
            let _ = writeln!(text, "                    index_1 (\"{}\");", numbers(&table.slews, 10));
            let _ = writeln!(text, "                    index_2 (\"{}\");", numbers(&table.loads, 10));
            let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", numbers(row, 7))).collect();
            let _ = writeln!(text, "                    values ({});", rows.join(", \\\n                        "));
            let _ = writeln!(text, "                }}");
        }
        let _ = writeln!(text, "            }}");
    }
    let _ = writeln!(text, "        }}");
    let _ = writeln!(text, "    }}");
    Ok(text)
}

/// A complete library: the header, the cell groups and the closing brace.
pub fn library(header_text: &str, cells: &[String]) -> String {
    let mut text = header_text.to_string();
    for cell in cells {
        text.push_str(cell);
    }
    text.push_str("}\n");
    text
}

/// Split a one-cell library that this writer wrote into its header and its cell group.
pub fn split(text: &str, source: &str) -> Result<(String, String)> {
    let starts: Vec<usize> = text.match_indices("\n    cell (\"").map(|(at, _)| at + 1).collect();
    let [start] = starts[..] else {
        bail!("{source} holds {} cell groups; a per-cell file holds one", starts.len());
    };
    let Some(body) = text.strip_suffix("    }\n}\n") else {
        bail!("{source} does not end with its cell group and the library's closing brace");
    };
    Ok((text[..start].to_string(), format!("{}    }}\n", &body[start..])))
}

const TEMPLATE_START: &str = "    lu_table_template (\"";

// Split a header into what every file of a corner shares and its templates, each with its grid size
fn header_parts(head: &str, source: &str) -> Result<(String, Vec<((usize, usize), String)>)> {
    let Some(first) = head.find(TEMPLATE_START) else {
        return Ok((head.to_string(), Vec::new()));
    };
    let starts: Vec<usize> = head[first..].match_indices(TEMPLATE_START).map(|(at, _)| first + at).collect();
    let mut templates = Vec::new();
    for (k, &start) in starts.iter().enumerate() {
        let block = &head[start..starts.get(k + 1).copied().unwrap_or(head.len())];
        let name = block[TEMPLATE_START.len()..].split('"').next().unwrap_or("");
        let size = name
            .strip_prefix("del_1_")
            .and_then(|rest| rest.split_once('_'))
            .and_then(|(slews, loads)| Some((slews.parse().ok()?, loads.parse().ok()?)))
            .with_context(|| format!("{source}: template {name:?} is not named del_1_SLEWS_LOADS"))?;
        templates.push((size, block.to_string()));
    }
    Ok((head[..first].to_string(), templates))
}

/// Join per-cell files of one corner: the header that they share once, with every template that one
/// of them uses, and every cell group in the order given. A template of one name must be the same in
/// every file.
pub fn join(files: &[(String, String)]) -> Result<String> {
    let Some((first_source, _)) = files.first() else { bail!("there is no per-cell file to join") };
    let mut base: Option<String> = None;
    let mut templates: BTreeMap<(usize, usize), (String, String)> = BTreeMap::new();
    let mut cells = Vec::new();
    let mut names = BTreeMap::new();
    for (source, text) in files {
        let (head, cell) = split(text, source)?;
        let (shared, own) = header_parts(&head, source)?;
        match &base {
            None => base = Some(shared),
            Some(known) if *known != shared => bail!("{source} has another header than {first_source}, so they can't be joined"),
            _ => {}
        }
        for (size, block) in own {
            match templates.get(&size) {
                Some((earlier, known)) if *known != block => bail!("{source} and {earlier} give template {} differently", template_name(size)),
                Some(_) => {}
                None => {
                    templates.insert(size, (source.clone(), block));
                }
            }
        }
        let name = cell.lines().next().unwrap_or("").to_string();
        if let Some(earlier) = names.insert(name.clone(), source.clone()) {
            bail!("{source} and {earlier} hold the same cell ({})", name.trim());
        }
        cells.push(cell);
    }
    let mut header = base.unwrap();
    for (_, block) in templates.values() {
        header.push_str(block);
    }
    Ok(library(&header, &cells))
}

/// Which timing groups of a cell go into the library: every group that passes between its grid
/// points and at its lattice, and none that misses. A miss between grid points must be listed in the
/// pending list under `helva-nldm:`, a group that passes there and misses at the lattice under
/// `helva-unseen:`, and a listed group must miss as listed.
pub fn written_groups(cell: &str, corner: &str, tables: &CellTables, listed: &[String]) -> Result<(Vec<usize>, Vec<String>)> {
    let mut written = Vec::new();
    let mut left_out = Vec::new();
    for (index, group) in tables.groups.iter().enumerate() {
        match group.left_out(cell, corner, listed)? {
            None => written.push(index),
            Some(key) => left_out.push(key),
        }
    }
    Ok((written, left_out))
}

/// Check that a group's sense holds in each of its side states: the function, evaluated with the pin
/// low and high and the other inputs at the side state, must fall for negative_unate and rise for
/// positive_unate. `level` gives the output for a full set of input levels.
pub fn check_sense(group: &GroupTables, level: impl Fn(&BTreeMap<String, u8>) -> Result<u8>) -> Result<()> {
    if group.sides.is_empty() {
        bail!("group {} names no side state", group.label());
    }
    for side in &group.sides {
        let mut levels = BTreeMap::new();
        for part in side.split_whitespace() {
            let (pin, value) = part.split_once('=').with_context(|| format!("group {}: side state {side:?} is garbled", group.label()))?;
            let value: u8 = match value {
                "0" => 0,
                "1" => 1,
                _ => bail!("group {}: side state {side:?} sets {pin} to {value}", group.label()),
            };
            levels.insert(pin.to_string(), value);
        }
        levels.insert(group.pin.clone(), 0);
        let low = level(&levels)?;
        levels.insert(group.pin.clone(), 1);
        let high = level(&levels)?;
        let sense = match (low, high) {
            (1, 0) => Sense::Negative,
            (0, 1) => Sense::Positive,
            _ => bail!("group {}: with {side} the output does not follow {}", group.label(), group.pin),
        };
        if sense != group.sense {
            bail!("group {} was measured with {side}, where the function makes {} {}", group.label(), group.pin, sense.liberty());
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::nldm::tables::LatticePoint;

    const SLEWS: [f64; 3] = [0.1, 1.0, 2.0];
    const LOADS: [f64; 3] = [0.01, 0.05, 0.1];

    fn table(values: [[f64; 3]; 3]) -> Table {
        Table::new(SLEWS.to_vec(), LOADS.to_vec(), values.iter().map(|r| r.to_vec()).collect()).unwrap()
    }

    // A group whose rise_transition is `rise` and whose fall_transition is `fall`
    fn group(rise: [[f64; 3]; 3], fall: [[f64; 3]; 3]) -> GroupTables {
        let delay = table([[0.01, 0.02, 0.03], [0.04, 0.05, 0.06], [0.07, 0.08, 0.09]]);
        GroupTables { pin: "A".into(), sense: Sense::Negative, tables: [delay.clone(), delay, table(rise), table(fall)], worst: 0.5, lattice: vec![], sides: vec!["B=0".into()], side_tables: vec![], first_slews: SLEWS.to_vec(), first_loads: LOADS.to_vec() }
    }

    const RISE: [[f64; 3]; 3] = [[0.2, 0.6, 1.0], [0.4, 0.9, 1.3], [0.8, 1.4, 2.2]];
    const SMALL: [[f64; 3]; 3] = [[0.1, 0.11, 0.12], [0.13, 0.14, 0.15], [0.16, 0.17, 0.18]];

    #[test]
    fn max_capacitance_crosses_in_the_last_interval_off_the_slew_grid() {
        // At 1.5 ns, halfway between 1.0 and 2.0 ns, the rise transition is 0.6, 1.15 and 1.75 ns, and
        // reaches 1.5 ns at 0.05 + 0.35 / 0.6 * 0.05 pF
        let g = group(RISE, SMALL);
        let found = max_capacitance(&[&g], 1.5).unwrap();
        assert!((found - (0.05 + 0.35 / 0.6 * 0.05)).abs() < 1e-12, "{found}");
        // The 2.0 ns row, past max_transition, is not taken: it would reach 1.5 ns earlier
        assert!(found > 0.05 + 0.1 / 0.8 * 0.05);
    }

    #[test]
    fn max_capacitance_takes_the_first_crossing_in_either_order() {
        let a = group(RISE, SMALL);
        // fall_transition at 1.5 ns, halfway between its 1.0 and 2.0 ns rows, is 0.315, 1.615 and 2.015 ns,
        // and reaches 1.5 ns at 0.01 + 1.185 / 1.3 * 0.04 pF, before any line of the other group
        let b = group(SMALL, [[0.3, 1.6, 2.0], [0.31, 1.61, 2.01], [0.32, 1.62, 2.02]]);
        let expected = 0.01 + 1.185 / 1.3 * 0.04;
        for pair in [[&a, &b], [&b, &a]] {
            assert!((max_capacitance(&pair, 1.5).unwrap() - expected).abs() < 1e-12);
        }
    }

    #[test]
    fn max_capacitance_stops_at_the_last_load() {
        // With the 2.0 ns row's last value at x, the 1.5 ns line ends at (1.3 + x) / 2: just past 1.5 ns it
        // crosses just before the last load, and just short of it the last load is taken
        let ending = |x: f64| group([RISE[0], RISE[1], [0.8, 1.4, x]], SMALL);
        let inside = max_capacitance(&[&ending(1.702)], 1.5).unwrap();
        assert!((inside - (0.05 + 0.35 / 0.351 * 0.05)).abs() < 1e-12, "{inside}");
        assert_eq!(max_capacitance(&[&ending(1.698)], 1.5).unwrap(), 0.1);
        // Already reached at the first load
        assert_eq!(max_capacitance(&[&group([[1.6; 3]; 3], SMALL)], 1.5).unwrap(), 0.01);
    }

    #[test]
    fn max_capacitance_needs_groups_and_allowed_slews() {
        assert!(max_capacitance(&[], 1.5).is_err());
        assert!(max_capacitance(&[&group(RISE, SMALL)], 0.05).is_err());
    }

    #[test]
    fn condition_names_follow_the_kit() {
        let corner = |section: &str, vdd: f64, temp: f64| Corner { name: section.into(), section: section.into(), vdd, temp };
        assert_eq!(condition_name(&corner("tt", 1.8, 25.0)), "tt_025C_1v80");
        assert_eq!(condition_name(&corner("ss", 1.6, 100.0)), "ss_100C_1v60");
        assert_eq!(condition_name(&corner("ff", 1.95, -40.0)), "ff_n40C_1v95");
    }

    #[test]
    fn split_needs_one_cell_and_the_closing_braces() {
        let text = "library (\"x\") {\n    a : 1;\n    cell (\"c\") {\n        area : 1;\n    }\n}\n";
        let (head, cell) = split(text, "x.lib").unwrap();
        assert_eq!(head, "library (\"x\") {\n    a : 1;\n");
        assert_eq!(cell, "    cell (\"c\") {\n        area : 1;\n    }\n");
        assert!(split(&text.replace("    }\n}\n", "    }\n"), "x.lib").is_err());
        let two = text.replace("    cell (\"c\") {\n        area : 1;\n    }\n", "    cell (\"c\") {\n    }\n    cell (\"d\") {\n    }\n");
        assert!(split(&two, "x.lib").is_err());
    }

    #[test]
    fn groups_at_and_just_past_the_bound_are_written_or_must_be_listed() {
        let with_worst = |worst: f64| CellTables { groups: vec![GroupTables { worst, ..group(RISE, SMALL) }], capacitance: vec![] };
        let key = "helva-nldm:inv_2/A/negative_unate/tt".to_string();
        let at = with_worst(1.0);
        let (written, left) = written_groups("inv_2", "tt", &at, &[]).unwrap();
        assert_eq!((written, left.len()), (vec![0], 0));
        assert!(written_groups("inv_2", "tt", &at, std::slice::from_ref(&key)).unwrap_err().to_string().contains("but passes"));
        let past = with_worst(1.0001);
        assert!(written_groups("inv_2", "tt", &past, &[]).unwrap_err().to_string().contains("not listed"));
        let (written, left) = written_groups("inv_2", "tt", &past, std::slice::from_ref(&key)).unwrap();
        assert_eq!((written, left), (vec![], vec![key]));
        // A row of another corner does not list this one
        assert!(written_groups("inv_2", "tt", &past, &["helva-nldm:inv_2/A/negative_unate/ss".into()]).is_err());
    }

    #[test]
    fn lattice_misses_just_past_the_bound_must_be_listed_apart() {
        let point = |ratio: f64| LatticePoint { table: 1, slew: 0.05, load: 0.02, value: 0.1, interpolated: 0.1, ratio };
        let with = |worst: f64, lattice: f64| CellTables { groups: vec![GroupTables { worst, lattice: vec![point(0.2), point(lattice)], ..group(RISE, SMALL) }], capacitance: vec![] };
        let (between, unseen) = ("helva-nldm:inv_2/A/negative_unate/ff".to_string(), "helva-unseen:inv_2/A/negative_unate/ff".to_string());

        // At the bound the group is written, and a row that lists it is stale
        assert_eq!(written_groups("inv_2", "ff", &with(0.9, 1.0), &[]).unwrap().0, vec![0]);
        assert!(written_groups("inv_2", "ff", &with(0.9, 1.0), std::slice::from_ref(&unseen)).unwrap_err().to_string().contains("but passes"));

        // Just past it the group must be listed under helva-unseen, and then it is left out
        assert!(written_groups("inv_2", "ff", &with(0.9, 1.0001), &[]).unwrap_err().to_string().contains("misses at the lattice"));
        assert!(written_groups("inv_2", "ff", &with(0.9, 1.0001), std::slice::from_ref(&between)).is_err());
        assert_eq!(written_groups("inv_2", "ff", &with(0.9, 1.0001), std::slice::from_ref(&unseen)).unwrap(), (vec![], vec![unseen.clone()]));

        // A group that misses between grid points is listed for that alone, whatever its lattice gives
        assert_eq!(written_groups("inv_2", "ff", &with(1.2, 1.5), std::slice::from_ref(&between)).unwrap(), (vec![], vec![between.clone()]));
        assert!(written_groups("inv_2", "ff", &with(1.2, 1.5), &[between, unseen]).unwrap_err().to_string().contains("listed as helva-nldm"));
    }
}
