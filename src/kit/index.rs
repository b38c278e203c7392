// NLDM index values of a kit cell

use anyhow::{Context, Result, anyhow, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{is_not, tag, take_till1},
    character::complete::{char, line_ending, none_of, space0},
    combinator::{all_consuming, recognize},
    multi::many0_count,
    number::complete::double,
    sequence::{delimited, pair},
};
use std::collections::HashMap;
use std::path::Path;

use super::header::{comment, identifier, library_head, skip_blank, terminator};
use crate::kit::Sense;

/// Index values of one timing group of a cell: input_net_transition and total_output_net_capacitance, in seconds and farads.
#[derive(Clone, Debug, PartialEq)]
pub struct GroupIndex {
    pub related_pin: String,
    pub sense: Sense,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// The tables of a timing group whose index values are read. They must agree within `INDEX_TOLERANCE`.
const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Largest relative difference between the same index value of two tables of a timing group.
pub const INDEX_TOLERANCE: f64 = 1e-6;

const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

/// Liberty's time units, in seconds.
const TIME_UNITS: [(&str, f64); 4] = [("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10), ("1ns", 1e-9)];

/// Liberty's capacitance units, in farads.
const CAPACITANCE_UNITS: [(&str, f64); 2] = [("ff", 1e-15), ("pf", 1e-12)];

/// Read the index values of every timing group of a cell's output pin from a Liberty file.
pub fn read_index(path: &Path, cell: &str) -> Result<Vec<GroupIndex>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("can't read Liberty file {} for the index values of cell {cell}", path.display()))?;
    parse_index(&text, &path.display().to_string(), cell)
}

/// Parse the index values of every timing group of a cell's output pin, in file order. The cell must
/// have exactly one output pin, and each of its timing groups needs related_pin, a positive_unate or
/// negative_unate timing_sense and the four tables cell_rise, cell_fall, rise_transition and
/// fall_transition, whose index values must agree. A table's own index_1 and index_2 override those
/// of its lu_table_template. Parsing ends where the cell's group closes.
pub fn parse_index(text: &str, source: &str, cell: &str) -> Result<Vec<GroupIndex>> {
    Reader { text, source, cell }.library()
}

/// Scale factors from the library's units to seconds and farads.
struct Units {
    time: f64,
    capacitance: f64,
}

/// What follows the name of a statement: a simple attribute's value, or the argument list of a
/// complex attribute or of a group. A group also keeps the statements of its body where they were read.
enum Statement<'a> {
    Simple(&'a str),
    Complex(&'a str),
    Group(&'a str, Vec<Member<'a>>),
}

/// One statement of a group, with the text from its start for line numbers.
struct Member<'a> {
    name: &'a str,
    statement: Statement<'a>,
    at: &'a str,
}

struct Template<'a> {
    variables: [Option<&'a str>; 3],
    index: [Option<(&'a str, &'a str)>; 2],
    at: &'a str,
}

/// Groups read below a cell, level by level; all others are skipped unread.
const CELL_LEVELS: [&[&str]; 3] = [&["pin"], &["timing"], &TABLES];

/// The text being read, its name for messages and the cell sought.
struct Reader<'a> {
    text: &'a str,
    source: &'a str,
    cell: &'a str,
}

impl<'a> Reader<'a> {
    // Count the lines up to `rest`, which must run to the end of the text
    fn line(&self, rest: &str) -> usize {
        self.text[..self.text.len() - rest.len()].matches('\n').count() + 1
    }

    fn at(&self, rest: &str) -> String {
        format!("{} line {}", self.source, self.line(rest))
    }

    fn library(&self) -> Result<Vec<GroupIndex>> {
        let Ok((mut rest, _)) = library_head(self.text) else {
            bail!("{} is not a Liberty library (it has no library group), so it has no cell {}", self.source, self.cell);
        };
        let scope = format!("library header ahead of cell {}", self.cell);
        let mut time = None;
        let mut capacitance = None;
        let mut templates: HashMap<&str, Template> = HashMap::new();

        // Walk the header up to the cell
        loop {
            let (after, member) = self.next(rest, &scope)?;
            let Some(member) = member else {
                bail!("{} has no cell {} (its library group closes at line {})", self.source, self.cell, self.line(skip_blank(rest)));
            };
            rest = after;
            match (member.name, &member.statement) {
                ("time_unit", Statement::Simple(value)) => time = Some(self.time_unit(&member, value, &scope)?),
                ("capacitive_load_unit", Statement::Complex(arguments)) => {
                    capacitance = Some(self.capacitance_unit(&member, arguments, &scope)?);
                }
                ("lu_table_template", Statement::Group(arguments, _)) => {
                    let name = unquote(arguments);
                    let template_scope = format!("{scope}, template {name}");
                    let (members, after_body) = self.body(after, &template_scope, &[])?;
                    rest = after_body;
                    let template = self.template(&member, &members);
                    if let Some(first) = templates.insert(name, template) {
                        bail!("{}, {scope}: template {name} is defined twice (first at {})", self.at(member.at), self.at(first.at));
                    }
                }
                ("cell", Statement::Group(arguments, _)) if unquote(arguments) == self.cell => {
                    let time = time.with_context(|| format!("{}, {scope}: the header has no time_unit", self.at(member.at)))?;
                    let capacitance =
                        capacitance.with_context(|| format!("{}, {scope}: the header has no capacitive_load_unit", self.at(member.at)))?;
                    let cell_scope = format!("cell {}", self.cell);
                    let (members, _) = self.body(after, &cell_scope, &CELL_LEVELS)?;
                    return self.read_cell(&members, member.at, &cell_scope, &Units { time, capacitance }, &templates);
                }
                (_, Statement::Group(..)) => rest = self.skip(after, &member, &scope)?,
                _ => {}
            }
        }
    }

    // Take the next statement of a group, or None after the group's closing brace. A group comes
    // without its body, and the text returned with it starts at its opening brace.
    fn next(&self, rest: &'a str, scope: &str) -> Result<(&'a str, Option<Member<'a>>)> {
        let rest = skip_blank(rest);
        if let Some(after) = rest.strip_prefix('}') {
            return Ok((after, None));
        }
        if rest.is_empty() {
            bail!("{}, {scope}: the file ends before the group closes", self.source);
        }
        let place = || format!("{}, {scope}", self.at(rest));
        let (after_name, name) = identifier(rest).map_err(|_| anyhow!("{}: expected an attribute or a group", place()))?;
        let after_name = after_name.trim_start_matches([' ', '\t']);

        // Take a simple attribute
        if let Some(after_colon) = after_name.strip_prefix(':') {
            let (after_value, value) =
                simple_value(after_colon).map_err(|_| anyhow!("{}: {name} has no value, or its quote is not closed", place()))?;
            let (after_value, _) = terminator(after_value).map_err(|_| anyhow!("{}: {name} has no semicolon", place()))?;
            return Ok((after_value, Some(Member { name, statement: Statement::Simple(value), at: rest })));
        }

        // Take a complex attribute or the head of a group
        if !after_name.starts_with('(') {
            bail!("{}: {name} is followed by neither a colon nor an argument list", place());
        }
        let (after_arguments, arguments) =
            arguments(after_name).map_err(|_| anyhow!("{}: {name} has an unclosed quote or parenthesis", place()))?;
        let after_blank = skip_blank(after_arguments);
        if after_blank.starts_with('{') {
            return Ok((after_blank, Some(Member { name, statement: Statement::Group(arguments, Vec::new()), at: rest })));
        }
        let after = after_blank.strip_prefix(';').unwrap_or(after_blank);
        Ok((after, Some(Member { name, statement: Statement::Complex(arguments), at: rest })))
    }

    // Skip a group body that starts at `open`
    fn skip(&self, open: &'a str, member: &Member, scope: &str) -> Result<&'a str> {
        let (after, _) = block(open)
            .map_err(|_| anyhow!("{}, {scope}: group {} is not closed, or holds an unclosed quote", self.at(member.at), member.name))?;
        Ok(after)
    }

    // Collect the statements of a group body that starts at `open`, and give the text after it. Nested
    // groups named in the first of `levels` are collected with the levels that follow; others are skipped.
    fn body(&self, open: &'a str, scope: &str, levels: &[&[&str]]) -> Result<(Vec<Member<'a>>, &'a str)> {
        let mut rest = &open[1..];
        let mut members = Vec::new();
        loop {
            let (after, member) = self.next(rest, scope)?;
            let Some(mut member) = member else { return Ok((members, after)) };
            rest = after;
            if let Statement::Group(arguments, _) = member.statement {
                if levels.first().is_some_and(|names| names.contains(&member.name)) {
                    let (children, after_body) = self.body(after, &format!("{scope}, {}", label(member.name, arguments)), &levels[1..])?;
                    member.statement = Statement::Group(arguments, children);
                    rest = after_body;
                } else {
                    rest = self.skip(after, &member, scope)?;
                }
            }
            members.push(member);
        }
    }

    // Give the value of a simple attribute that a group may hold once
    fn simple(&self, members: &[Member<'a>], name: &str, scope: &str) -> Result<Option<&'a str>> {
        let mut found: Option<(&Member, &'a str)> = None;
        for member in members.iter().filter(|member| member.name == name) {
            let Statement::Simple(value) = member.statement else {
                bail!("{}, {scope}: {name} is not a simple attribute", self.at(member.at));
            };
            if let Some((first, _)) = found {
                bail!("{}, {scope}: {name} is given twice (first at {})", self.at(member.at), self.at(first.at));
            }
            found = Some((member, value));
        }
        Ok(found.map(|(_, value)| value))
    }

    fn time_unit(&self, member: &Member, value: &str, scope: &str) -> Result<f64> {
        match TIME_UNITS.iter().find(|(name, _)| *name == value) {
            Some((_, seconds)) => Ok(*seconds),
            None => bail!("{}, {scope}: time_unit {value:?} is not a known unit (1ps, 10ps, 100ps or 1ns)", self.at(member.at)),
        }
    }

    fn capacitance_unit(&self, member: &Member, arguments: &str, scope: &str) -> Result<f64> {
        let place = || format!("{}, {scope}", self.at(member.at));
        let inner = &arguments[1..arguments.len() - 1];
        let [multiplier, unit] = inner.split(',').map(str::trim).collect::<Vec<_>>()[..] else {
            bail!("{}: capacitive_load_unit{arguments} does not hold a multiplier and a unit", place());
        };
        let multiplier = match all_consuming(double::<_, nom::error::Error<&str>>).parse(multiplier) {
            Ok((_, value)) if value.is_finite() && value > 0.0 => value,
            _ => bail!("{}: capacitive_load_unit multiplier {multiplier:?} is not a positive number", place()),
        };
        let unit = unit.strip_prefix('"').and_then(|unit| unit.strip_suffix('"')).unwrap_or(unit);
        match CAPACITANCE_UNITS.iter().find(|(name, _)| *name == unit) {
            Some((_, farads)) => Ok(multiplier * farads),
            None => bail!("{}: capacitive_load_unit {unit:?} is not a known unit (ff or pf)", place()),
        }
    }

    fn template(&self, member: &Member<'a>, members: &[Member<'a>]) -> Template<'a> {
        let mut template = Template { variables: [None; 3], index: [None; 2], at: member.at };
        for item in members {
            match (item.name, &item.statement) {
                ("variable_1", Statement::Simple(value)) => template.variables[0] = Some(value),
                ("variable_2", Statement::Simple(value)) => template.variables[1] = Some(value),
                ("variable_3", Statement::Simple(value)) => template.variables[2] = Some(value),
                ("index_1", Statement::Complex(arguments)) => template.index[0] = Some((arguments, item.at)),
                ("index_2", Statement::Complex(arguments)) => template.index[1] = Some((arguments, item.at)),
                _ => {}
            }
        }
        template
    }

    fn read_cell(&self, members: &[Member<'a>], at: &str, scope: &str, units: &Units, templates: &HashMap<&str, Template<'a>>) -> Result<Vec<GroupIndex>> {
        // Find the output pin
        let mut outputs = Vec::new();
        for member in members {
            let ("pin", Statement::Group(arguments, pin_members)) = (member.name, &member.statement) else { continue };
            let pin_scope = format!("{scope}, pin {}", unquote(arguments));
            if self.simple(pin_members, "direction", &pin_scope)? == Some("output") {
                outputs.push((unquote(arguments), pin_scope, pin_members, member.at));
            }
        }
        let (pin_scope, pin_members, pin_at) = match outputs.as_slice() {
            [(_, pin_scope, pin_members, pin_at)] => (pin_scope, *pin_members, *pin_at),
            [] => bail!("{}, {scope}: the cell has no output pin", self.at(at)),
            many => {
                let names: Vec<&str> = many.iter().map(|(pin, ..)| *pin).collect();
                bail!("{}, {scope}: the cell has {} output pins ({}), where one is expected", self.at(at), many.len(), names.join(", "));
            }
        };

        // Read every timing group of the output pin
        let mut groups = Vec::new();
        for member in pin_members {
            let ("timing", Statement::Group(_, timing_members)) = (member.name, &member.statement) else { continue };
            groups.push(self.timing(member, timing_members, pin_scope, units, templates)?);
        }
        if groups.is_empty() {
            bail!("{}, {pin_scope}: the output pin has no timing group", self.at(pin_at));
        }
        Ok(groups)
    }

    fn timing(&self, member: &Member<'a>, members: &[Member<'a>], pin_scope: &str, units: &Units, templates: &HashMap<&str, Template<'a>>) -> Result<GroupIndex> {
        let place = self.at(member.at);

        // Take the related pin and the sense
        let related_pin = match self.simple(members, "related_pin", pin_scope)? {
            Some(pin) if !pin.trim().is_empty() => pin.trim(),
            _ => bail!("{place}, {pin_scope}: the timing group has no related_pin"),
        };
        let scope = format!("{pin_scope}, timing group of {related_pin}");
        let Some(sense) = self.simple(members, "timing_sense", &scope)? else {
            bail!("{place}, {scope}: the timing group has no timing_sense");
        };
        let Some(sense) = [Sense::Positive, Sense::Negative].into_iter().find(|known| known.liberty() == sense) else {
            bail!("{place}, {scope}: timing_sense {sense:?} is neither positive_unate nor negative_unate");
        };

        // Read the index values of the four tables
        let mut tables: Vec<(&str, &Member, Vec<f64>, Vec<f64>)> = Vec::new();
        for table in members {
            let Statement::Group(arguments, table_members) = &table.statement else { continue };
            if !TABLES.contains(&table.name) {
                continue;
            }
            if let Some((_, first, ..)) = tables.iter().find(|(name, ..)| *name == table.name) {
                bail!("{}, {scope}: table {} is given twice (first at {})", self.at(table.at), table.name, self.at(first.at));
            }
            let (slews, loads) = self.table(table, arguments, table_members, &scope, units, templates)?;
            tables.push((table.name, table, slews, loads));
        }
        if let Some(missing) = TABLES.iter().find(|name| !tables.iter().any(|(found, ..)| found == *name)) {
            bail!("{place}, {scope}: the timing group has no {missing} table");
        }

        // Check that the tables share their index values
        let (first, _, slews, loads) = &tables[0];
        for (name, table, other_slews, other_loads) in &tables[1..] {
            for (axis, unit, values, others) in [("slews", "s", slews, other_slews), ("loads", "F", loads, other_loads)] {
                if let Some(difference) = difference(values, others, unit) {
                    bail!("{}, {scope}, table {name}: its {axis} differ from those of {first} ({difference})", self.at(table.at));
                }
            }
        }

        Ok(GroupIndex { related_pin: related_pin.to_string(), sense, slews: slews.clone(), loads: loads.clone() })
    }

    // Give a table's slews and loads, from its own index lines or else its template's
    fn table(
        &self,
        member: &Member<'a>,
        arguments: &str,
        members: &[Member<'a>],
        scope: &str,
        units: &Units,
        templates: &HashMap<&str, Template<'a>>,
    ) -> Result<(Vec<f64>, Vec<f64>)> {
        let scope = format!("{scope}, table {}", member.name);
        let place = self.at(member.at);
        let name = unquote(arguments);
        let Some(template) = templates.get(name) else {
            bail!("{place}, {scope}: template {name:?} is not defined in the library header");
        };

        // Find the index that holds the slews
        let slews_first = match template.variables {
            [Some(SLEW_VARIABLE), Some(LOAD_VARIABLE), None] => true,
            [Some(LOAD_VARIABLE), Some(SLEW_VARIABLE), None] => false,
            variables => {
                let given: Vec<&str> = variables.iter().flatten().copied().collect();
                bail!(
                    "{place}, {scope}: template {name} (line {}) has variables ({}), where {SLEW_VARIABLE} and {LOAD_VARIABLE} are expected",
                    self.line(template.at),
                    given.join(", ")
                );
            }
        };

        // Parse both index lines
        let mut indices = Vec::new();
        for (number, attribute) in ["index_1", "index_2"].into_iter().enumerate() {
            let own: Vec<&Member> = members.iter().filter(|item| item.name == attribute).collect();
            let (arguments, at, origin) = match own.as_slice() {
                [item] => match item.statement {
                    Statement::Complex(arguments) => (arguments, item.at, scope.clone()),
                    _ => bail!("{}, {scope}: {attribute} is not a complex attribute", self.at(item.at)),
                },
                [] => match template.index[number] {
                    Some((arguments, at)) => (arguments, at, format!("{scope}, from template {name}")),
                    None => bail!("{place}, {scope}: the table has no {attribute}, and template {name} gives none"),
                },
                [first, second, ..] => bail!("{}, {scope}: {attribute} is given twice (first at {})", self.at(second.at), self.at(first.at)),
            };
            let values = index_values(arguments).map_err(|message| anyhow!("{}, {origin}: {attribute} {message}", self.at(at)))?;
            indices.push(values);
        }

        // Convert to seconds and farads
        let [first, second] = <[Vec<f64>; 2]>::try_from(indices).expect("two index lines");
        let (slews, loads) = if slews_first { (first, second) } else { (second, first) };
        Ok((slews.iter().map(|slew| slew * units.time).collect(), loads.iter().map(|load| load * units.capacitance).collect()))
    }
}

// Name a group for messages
fn label(name: &str, arguments: &str) -> String {
    match name {
        "pin" => format!("pin {}", unquote(arguments)),
        "timing" => "timing group".to_string(),
        _ if TABLES.contains(&name) => format!("table {name}"),
        _ => format!("{name} {}", unquote(arguments)),
    }
}

// Describe where two index lists differ by more than the tolerance
fn difference(values: &[f64], others: &[f64], unit: &str) -> Option<String> {
    if values.len() != others.len() {
        return Some(format!("{} values against {}", others.len(), values.len()));
    }
    let (position, (value, other)) =
        values.iter().zip(others).enumerate().find(|(_, (value, other))| (*value - *other).abs() > INDEX_TOLERANCE * value.abs().max(other.abs()))?;
    Some(format!("value {} is {other:.9e} {unit} against {value:.9e} {unit}", position + 1))
}

// Parse an index line: one quoted list of finite, positive and strictly increasing numbers
fn index_values(arguments: &str) -> std::result::Result<Vec<f64>, String> {
    let inner = skip_blank(&arguments[1..arguments.len() - 1]);
    let Ok((after, list)) = string(inner) else {
        return Err("does not hold a quoted list of numbers".to_string());
    };
    if !skip_blank(after).is_empty() {
        return Err("holds more than one quoted list".to_string());
    }
    let list = list[1..list.len() - 1].replace("\\\r\n", " ").replace("\\\n", " ");
    if list.trim().is_empty() {
        return Err("is empty".to_string());
    }

    let mut values: Vec<f64> = Vec::new();
    for item in list.split(',').map(str::trim) {
        let Ok((_, value)) = all_consuming(double::<_, nom::error::Error<&str>>).parse(item) else {
            return Err(format!("value {item:?} is not a number"));
        };
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("value {item} is not a positive finite number"));
        }
        if let Some(last) = values.last()
            && value <= *last
        {
            return Err(format!("is not strictly increasing ({item} follows {last})"));
        }
        values.push(value);
    }
    Ok(values)
}

// Name given by a group's argument list, without parentheses or quotes
fn unquote(arguments: &str) -> &str {
    let inner = arguments[1..arguments.len() - 1].trim();
    inner.strip_prefix('"').and_then(|name| name.strip_suffix('"')).unwrap_or(inner)
}

// Take a quoted string that closes on its own line, unless a backslash continues the line
fn string(input: &str) -> IResult<&str, &str> {
    let piece = alt((is_not("\"\\\r\n"), recognize(pair(char('\\'), line_ending)), recognize(pair(char('\\'), none_of("\r\n")))));
    recognize(delimited(char('"'), many0_count(piece), char('"'))).parse(input)
}

// Take a simple attribute value up to the semicolon or the line end, without its quotes
fn simple_value(input: &str) -> IResult<&str, &str> {
    let (rest, _) = space0(input)?;
    if rest.starts_with('"') {
        let (rest, quoted) = string(rest)?;
        return Ok((rest, &quoted[1..quoted.len() - 1]));
    }
    let (rest, value) = take_till1(|c| c == ';' || c == '\n' || c == '\r')(rest)?;
    Ok((rest, value.trim_end()))
}

// Take a parenthesised argument list, which may run over several lines
fn arguments(input: &str) -> IResult<&str, &str> {
    recognize(delimited(char('('), many0_count(alt((string, comment, is_not("()\"/"), tag("/")))), char(')'))).parse(input)
}

// Skip a braced group body with its nested groups
fn block(input: &str) -> IResult<&str, &str> {
    recognize(delimited(char('{'), many0_count(alt((string, comment, block, is_not("{}\"/"), tag("/")))), char('}'))).parse(input)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::pdk_root;
    use std::path::PathBuf;

    const LIBRARY: &str = "\
/* nokit typical corner */
library (\"nokit_tt\") {
    delay_model : \"table_lookup\";
    time_unit : \"1ns\";
    capacitive_load_unit(1.0000000000, \"pf\");
    power_lut_template (\"power_outputs_1\") {
        variable_1 : \"input_transition_time\";
        variable_2 : \"total_output_net_capacitance\";
    }
    lu_table_template (\"del_1_3_3\") {
        variable_1 : \"input_net_transition\";
        variable_2 : \"total_output_net_capacitance\";
        index_1(\"1, 2, 3\");
        index_2(\"1, 2, 3\");
    }
    lu_table_template (\"load_first_3_3\") {
        variable_1 : \"total_output_net_capacitance\";
        variable_2 : \"input_net_transition\";
    }
    lu_table_template (\"vio_3_3_1\") {
        variable_1 : \"related_pin_transition\";
        variable_2 : \"constrained_pin_transition\";
        index_1(\"1, 2, 3\");
        index_2(\"1, 2, 3\");
    }
    cell (\"nokit__inv_1\") {
        leakage_power () {
            value : 0.0079423000;
            when : \"A\";
        }
        pin (\"A\") {
            capacitance : 0.0044590000;
            direction : \"input\";
        }
        pin (\"Y\") {
            direction : \"output\";
            function : \"(!A)\";
            internal_power () {
                fall_power (\"power_outputs_1\") {
                    index_1(\"nokit\");
                    values(\"never read\");
                }
                related_pin : \"A\";
                rise_power (\"power_outputs_1\") {
                    values(\"never read\");
                }
            }
            timing () {
                cell_fall (\"del_1_3_3\") {
                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");
                    index_2(\"0.0005000000, 0.0100000000, 0.2000000000\");
                    values(\"0.01, 0.02, 0.03\", \\
                        \"0.04, 0.05, 0.06\", \\
                        \"0.07, 0.08, 0.09\");
                }
                cell_rise (\"del_1_3_3\") {
                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");
                    index_2(\"0.0005000000, 0.0100000000, 0.2000000000\");
                    values(\"0.01, 0.02, 0.03\", \"0.04, 0.05, 0.06\", \"0.07, 0.08, 0.09\");
                }
                fall_transition (\"del_1_3_3\") {
                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");
                    index_2(\"0.0005000000, 0.0100000000, 0.2000000000\");
                    values(\"0.01, 0.02, 0.03\", \"0.04, 0.05, 0.06\", \"0.07, 0.08, 0.09\");
                }
                related_pin : \"A\";
                rise_transition (\"del_1_3_3\") {
                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");
                    index_2(\"0.0005000000, 0.0100000000, 0.2000000000\");
                    values(\"0.01, 0.02, 0.03\", \"0.04, 0.05, 0.06\", \"0.07, 0.08, 0.09\");
                }
                timing_sense : \"negative_unate\";
                timing_type : \"combinational\";
            }
        }
    }
    cell (\"nokit__xor2_1\") {
        pin (\"A\") {
            direction : \"input\";
        }
        pin (\"B\") {
            direction : \"input\";
        }
        pin (\"X\") {
            direction : \"output\";
            timing () {
                related_pin : \"A\";
                timing_sense : \"positive_unate\";
                cell_fall (\"load_first_3_3\") {
                    index_1(\"0.0010000000, 0.0200000000, 0.4000000000\");
                    index_2(\"0.0200000000, 0.2000000000, 2.0000000000\");
                }
                cell_rise (\"load_first_3_3\") {
                    index_1(\"0.0010000000, 0.0200000000, 0.4000000000\");
                    index_2(\"0.0200000000, 0.2000000000, 2.0000000000\");
                }
                fall_transition (\"load_first_3_3\") {
                    index_1(\"0.0010000000, 0.0200000000, 0.4000000000\");
                    index_2(\"0.0200000000, 0.2000000000, 2.0000000000\");
                }
                rise_transition (\"load_first_3_3\") {
                    index_1(\"0.0010000000, 0.0200000000, 0.4000000000\");
                    index_2(\"0.0200000000, 0.2000000000, 2.0000000000\");
                }
            }
            timing () {
                related_pin : \"B\";
                timing_sense : \"negative_unate\";
                cell_fall (\"del_1_3_3\") {
                    index_1(\"0.0200000000, 0.2000000000, 2.0000000000\");
                    index_2(\"0.0010000000, 0.0200000000, 0.4000000000\");
                }
                cell_rise (\"del_1_3_3\") {
                    index_1(\"0.0200000000, 0.2000000000, 2.0000000000\");
                    index_2(\"0.0010000000, 0.0200000000, 0.4000000000\");
                }
                fall_transition (\"del_1_3_3\") {
                    index_1(\"0.0200000000, 0.2000000000, 2.0000000000\");
                    index_2(\"0.0010000000, 0.0200000000, 0.4000000000\");
                }
                rise_transition (\"del_1_3_3\") {
                    index_1(\"0.0200000000, 0.2000000000, 2.0000000000\");
                    index_2(\"0.0010000000, 0.0200000000, 0.4000000000\");
                }
            }
        }
    }
}
";

    const INV: &str = "nokit__inv_1";
    const XOR: &str = "nokit__xor2_1";
    const INV_SLEWS: &str = "index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");";
    const INV_LOADS: &str = "index_2(\"0.0005000000, 0.0100000000, 0.2000000000\");";

    // Replace the first occurrence of a piece of the library, which must be there
    fn changed(from: &str, to: &str) -> String {
        assert!(LIBRARY.contains(from), "{from:?} is not in the library");
        LIBRARY.replacen(from, to, 1)
    }

    // Replace every occurrence of a piece of the library, which must be there
    fn changed_everywhere(from: &str, to: &str) -> String {
        assert!(LIBRARY.contains(from), "{from:?} is not in the library");
        LIBRARY.replace(from, to)
    }

    fn error(text: &str, cell: &str) -> String {
        let message = format!("{:#}", parse_index(text, "nokit.lib", cell).expect_err("the library must be refused"));
        println!("refused as expected: {message}");
        assert!(message.contains("nokit.lib"), "{message}");
        message
    }

    // Line of the first occurrence of a piece of the library
    fn line_of(text: &str, piece: &str) -> usize {
        text[..text.find(piece).expect("piece in text")].matches('\n').count() + 1
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    fn assert_values(values: &[f64], expected: &[f64]) {
        assert_eq!(values.len(), expected.len(), "{values:?} against {expected:?}");
        assert!(values.iter().zip(expected).all(|(value, expected)| close(*value, *expected)), "{values:?} against {expected:?}");
    }

    fn kit_file(corner: &str) -> PathBuf {
        let root = pdk_root().unwrap_or_else(|e| panic!("{e:#}"));
        root.join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"))
    }

    // Read a kit cell and check the ends of its slews and loads in every group
    fn check_kit(corner: &str, cell: &str, slews: (f64, f64), loads: (f64, f64)) -> Vec<GroupIndex> {
        let path = kit_file(corner);
        let groups = read_index(&path, &format!("sky130_fd_sc_hd__{cell}")).unwrap_or_else(|e| panic!("{e:#}"));
        for group in &groups {
            println!(
                "{cell} {corner}: {} {}, {} slews {:.7} to {:.7} ns, {} loads {:.7} to {:.7} pF",
                group.related_pin,
                group.sense.liberty(),
                group.slews.len(),
                group.slews[0] * 1e9,
                group.slews[group.slews.len() - 1] * 1e9,
                group.loads.len(),
                group.loads[0] * 1e12,
                group.loads[group.loads.len() - 1] * 1e12
            );
            assert_eq!((group.slews.len(), group.loads.len()), (7, 7));
            assert!(close(group.slews[0], slews.0) && close(group.slews[6], slews.1), "{:?}", group.slews);
            assert!(close(group.loads[0], loads.0) && close(group.loads[6], loads.1), "{:?}", group.loads);
        }
        groups
    }

    fn pins_and_senses(groups: &[GroupIndex]) -> Vec<(&str, Sense)> {
        groups.iter().map(|group| (group.related_pin.as_str(), group.sense)).collect()
    }

    #[test]
    fn reads_kit_inv_2() {
        let groups = check_kit("tt_025C_1v80", "inv_2", (0.01e-9, 1.5e-9), (0.0005e-12, 0.331431e-12));
        assert_eq!(pins_and_senses(&groups), [("A", Sense::Negative)]);
        let groups = check_kit("ss_100C_1v60", "inv_2", (0.01e-9, 5e-9), (0.0005e-12, 0.704966e-12));
        assert_eq!(pins_and_senses(&groups), [("A", Sense::Negative)]);
    }

    #[test]
    fn reads_kit_xnor2_1() {
        let expected = [("A", Sense::Negative), ("A", Sense::Positive), ("B", Sense::Negative), ("B", Sense::Positive)];
        let groups = check_kit("tt_025C_1v80", "xnor2_1", (0.01e-9, 1.5e-9), (0.0005e-12, 0.0695901e-12));
        assert_eq!(pins_and_senses(&groups), expected);
        let groups = check_kit("ss_100C_1v60", "xnor2_1", (0.01e-9, 5e-9), (0.0005e-12, 0.146494e-12));
        assert_eq!(pins_and_senses(&groups), expected);
    }

    #[test]
    fn kit_lacks_nokit_cell() {
        let path = kit_file("tt_025C_1v80");
        let message = format!("{:#}", read_index(&path, "nokit__inv_2").expect_err("nokit__inv_2 is not in the kit"));
        println!("refused as expected: {message}");
        assert!(message.contains(&format!("{} has no cell nokit__inv_2", path.display())), "{message}");
    }

    #[test]
    fn missing_file_is_named() {
        let message = format!("{:#}", read_index(Path::new("tests/cases/liberty/nokit_tt.lib"), INV).unwrap_err());
        assert!(message.contains("can't read Liberty file tests/cases/liberty/nokit_tt.lib for the index values of cell nokit__inv_1"), "{message}");
    }

    #[test]
    fn reads_cells_and_skips_power_groups() {
        let groups = parse_index(LIBRARY, "nokit.lib", INV).unwrap_or_else(|e| panic!("{e:#}"));
        println!("{INV}: {groups:?}");
        assert_eq!(pins_and_senses(&groups), [("A", Sense::Negative)]);
        assert_values(&groups[0].slews, &[0.01e-9, 0.1e-9, 1e-9]);
        assert_values(&groups[0].loads, &[0.0005e-12, 0.01e-12, 0.2e-12]);
    }

    #[test]
    fn template_with_loads_first_is_honoured() {
        let groups = parse_index(LIBRARY, "nokit.lib", XOR).unwrap_or_else(|e| panic!("{e:#}"));
        println!("{XOR}: {groups:?}");
        assert_eq!(pins_and_senses(&groups), [("A", Sense::Positive), ("B", Sense::Negative)]);
        for group in &groups {
            assert_values(&group.slews, &[0.02e-9, 0.2e-9, 2e-9]);
            assert_values(&group.loads, &[0.001e-12, 0.02e-12, 0.4e-12]);
        }
    }

    #[test]
    fn template_index_stands_in_for_missing_table_index() {
        let groups = parse_index(&changed_everywhere(INV_LOADS, ""), "nokit.lib", INV).unwrap_or_else(|e| panic!("{e:#}"));
        assert_values(&groups[0].loads, &[1e-12, 2e-12, 3e-12]);
        assert_values(&groups[0].slews, &[0.01e-9, 0.1e-9, 1e-9]);
    }

    #[test]
    fn other_units_are_converted() {
        let text = changed("time_unit : \"1ns\";", "time_unit : \"1ps\";").replace("(1.0000000000, \"pf\")", "(10, \"ff\")");
        let groups = parse_index(&text, "nokit.lib", INV).unwrap_or_else(|e| panic!("{e:#}"));
        assert_values(&groups[0].slews, &[0.01e-12, 0.1e-12, 1e-12]);
        assert_values(&groups[0].loads, &[0.005e-15, 0.1e-15, 2e-15]);
    }

    #[test]
    fn unknown_units_fail() {
        for (from, to, says) in [
            ("time_unit : \"1ns\";", "time_unit : \"1fs\";", "time_unit \"1fs\" is not a known unit"),
            ("time_unit : \"1ns\";", "", "the header has no time_unit"),
            ("(1.0000000000, \"pf\")", "(1.0000000000, \"nf\")", "capacitive_load_unit \"nf\" is not a known unit"),
            ("(1.0000000000, \"pf\")", "(0, \"pf\")", "multiplier \"0\" is not a positive number"),
            ("(1.0000000000, \"pf\")", "(\"pf\")", "does not hold a multiplier and a unit"),
            ("capacitive_load_unit(1.0000000000, \"pf\");", "", "the header has no capacitive_load_unit"),
        ] {
            let message = error(&changed(from, to), INV);
            assert!(message.contains(says) && message.contains("ahead of cell nokit__inv_1"), "{message}");
        }
    }

    #[test]
    fn missing_cell_fails() {
        let message = error(LIBRARY, "nokit__nand2_1");
        let closes = format!("nokit.lib has no cell nokit__nand2_1 (its library group closes at line {})", LIBRARY.lines().count());
        assert!(message.contains(&closes), "{message}");
        let message = error("cell (\"nokit__inv_1\") {\n}\n", INV);
        assert!(message.contains("nokit.lib is not a Liberty library"), "{message}");
    }

    #[test]
    fn garbled_index_line_fails() {
        let unclosed_quote = "index_1(\"0.0100000000, 0.1000000000, 1.0000000000);";
        let unclosed_parenthesis = "index_1(\"0.0100000000, 0.1000000000, 1.0000000000\";";
        for (to, says) in [
            ("index_1(\"0.0100000000, 0.10x0000000, 1.0000000000\");", "index_1 value \"0.10x0000000\" is not a number"),
            ("index_1(\"0.0100000000, , 1.0000000000\");", "index_1 value \"\" is not a number"),
            ("index_1(0.0100000000, 0.1000000000, 1.0000000000);", "index_1 does not hold a quoted list of numbers"),
            ("index_1(\"0.0100000000\", \"0.1000000000\");", "index_1 holds more than one quoted list"),
            ("index_1(\"\");", "index_1 is empty"),
            (unclosed_quote, "index_1 has an unclosed quote or parenthesis"),
            (unclosed_parenthesis, "index_1 has an unclosed quote or parenthesis"),
        ] {
            let text = changed(INV_SLEWS, to);
            let message = error(&text, INV);
            let at = format!("nokit.lib line {}, cell nokit__inv_1, pin Y", line_of(&text, to));
            assert!(message.contains(says) && message.contains(&at), "{message}");
        }
    }

    #[test]
    fn missing_index_line_fails() {
        let from = "cell_fall (\"load_first_3_3\") {\n                    index_1(\"0.0010000000, 0.0200000000, 0.4000000000\");\n";
        let message = error(&changed(from, "cell_fall (\"load_first_3_3\") {\n"), XOR);
        let says = "cell nokit__xor2_1, pin X, timing group of A, table cell_fall: the table has no index_1, and template load_first_3_3 gives none";
        assert!(message.contains(says), "{message}");
    }

    #[test]
    fn index_must_be_positive_finite_and_increasing() {
        for (to, says) in [
            ("\"0.0100000000, 0.1000000000, 0.1000000000\"", Some("index_1 is not strictly increasing (0.1000000000 follows 0.1)")),
            ("\"0.0100000000, 1.0000000000, 0.1000000000\"", Some("index_1 is not strictly increasing (0.1000000000 follows 1)")),
            ("\"0.0100000000, 0.1000000000, 0.1000000001\"", None),
            ("\"0, 0.1000000000, 1.0000000000\"", Some("index_1 value 0 is not a positive finite number")),
            ("\"-0.0100000000, 0.1000000000, 1.0000000000\"", Some("index_1 value -0.0100000000 is not a positive finite number")),
            ("\"1e-300, 0.1000000000, 1.0000000000\"", None),
            ("\"0.0100000000, 0.1000000000, inf\"", Some("index_1 value inf is not a positive finite number")),
            ("\"nan, 0.1000000000, 1.0000000000\"", Some("index_1 value nan is not a positive finite number")),
        ] {
            let text = changed_everywhere(INV_SLEWS, &format!("index_1({to});"));
            match says {
                Some(says) => {
                    let message = error(&text, INV);
                    assert!(message.contains(says) && message.contains("cell nokit__inv_1, pin Y, timing group of A, table cell_fall"), "{message}");
                }
                None => {
                    parse_index(&text, "nokit.lib", INV).unwrap_or_else(|e| panic!("{to}: {e:#}"));
                }
            }
        }
    }

    #[test]
    fn tables_of_a_group_must_agree() {
        let cell_fall = format!("cell_fall (\"del_1_3_3\") {{\n                    {INV_SLEWS}\n                    {INV_LOADS}");
        let rise_transition = format!("rise_transition (\"del_1_3_3\") {{\n                    {INV_SLEWS}\n                    {INV_LOADS}");

        // Change the first table and then the last, just within and just past the tolerance
        for table in [&cell_fall, &rise_transition] {
            let within = changed(table, &table.replace("0.2000000000\"", "0.2000001000\""));
            parse_index(&within, "nokit.lib", INV).unwrap_or_else(|e| panic!("{e:#}"));
            let past = changed(table, &table.replace("0.2000000000\"", "0.2000003000\""));
            let message = error(&past, INV);
            let named = if table == &cell_fall { "table cell_rise" } else { "table rise_transition" };
            assert!(message.contains("cell nokit__inv_1, pin Y, timing group of A") && message.contains(named), "{message}");
            assert!(message.contains("its loads differ from those of cell_fall (value 3 is"), "{message}");
        }

        // Drop a slew from one table, and the index line of another
        let message = error(&changed(&rise_transition, &rise_transition.replace(", 1.0000000000\"", "\"")), INV);
        assert!(message.contains("table rise_transition: its slews differ from those of cell_fall (2 values against 3)"), "{message}");
        let message = error(&changed(&rise_transition, &rise_transition.replace(INV_LOADS, "")), INV);
        assert!(message.contains("table rise_transition: its loads differ from those of cell_fall (value 1 is 1.000000000e-12 F against 5.000000000e-16 F)"), "{message}");
    }

    #[test]
    fn timing_group_needs_pin_sense_and_tables() {
        let related = "}\n                related_pin : \"A\";\n                rise_transition";
        for (text, says) in [
            (changed(related, "}\n                rise_transition"), "cell nokit__inv_1, pin Y: the timing group has no related_pin"),
            (changed("timing_sense : \"negative_unate\";", ""), "timing group of A: the timing group has no timing_sense"),
            (changed("timing_sense : \"negative_unate\";", "timing_sense : \"non_unate\";"), "timing_sense \"non_unate\" is neither"),
            (changed("rise_transition (\"del_1_3_3\")", "rise_constraint (\"del_1_3_3\")"), "the timing group has no rise_transition table"),
            (changed("fall_transition (\"del_1_3_3\")", "cell_fall (\"del_1_3_3\")"), "table cell_fall is given twice"),
            (changed("cell_fall (\"del_1_3_3\")", "cell_fall (\"nokit_3_3\")"), "table cell_fall: template \"nokit_3_3\" is not defined"),
            (changed("cell_fall (\"del_1_3_3\")", "cell_fall (\"vio_3_3_1\")"), "table cell_fall: template vio_3_3_1 (line 20) has variables (related_pin_transition"),
            (changed(related, &related.replace("\"A\"", "\"A\";\n related_pin : \"A\"")), "related_pin is given twice"),
        ] {
            let message = error(&text, INV);
            assert!(message.contains(says), "{message}");
        }
    }

    #[test]
    fn cell_needs_one_output_pin() {
        let message = error(&changed("direction : \"input\";", "direction : \"output\";"), INV);
        assert!(message.contains("cell nokit__inv_1: the cell has 2 output pins (A, Y), where one is expected"), "{message}");
        let message = error(&changed("direction : \"output\";", "direction : \"input\";"), INV);
        assert!(message.contains("cell nokit__inv_1: the cell has no output pin"), "{message}");
    }

    #[test]
    fn unclosed_groups_fail() {
        let text = &LIBRARY[..LIBRARY.find("pin (\"Y\")").expect("pin Y")];
        let message = error(text, INV);
        assert!(message.contains("nokit.lib, cell nokit__inv_1: the file ends before the group closes"), "{message}");
        let text = changed("function : \"(!A)\";", "function : \"(!A);");
        let message = error(&text, INV);
        let at = format!("nokit.lib line {}, cell nokit__inv_1, pin Y: function has no value, or its quote is not closed", line_of(&text, "function"));
        assert!(message.contains(&at), "{message}");
        let text = changed("values(\"never read\");", "values(\"never read);");
        let message = error(&text, INV);
        let at = format!("nokit.lib line {}, cell nokit__inv_1, pin Y: group internal_power is not closed", line_of(&text, "internal_power"));
        assert!(message.contains(&at), "{message}");
    }
}
