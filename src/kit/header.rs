// Liberty library header

use anyhow::{Context, Result, anyhow, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{is_not, tag, take_till, take_till1, take_until},
    character::complete::{alpha1, alphanumeric1, char, line_ending, multispace1, space0, space1},
    combinator::{all_consuming, recognize},
    multi::many0_count,
    number::complete::double,
    sequence::{delimited, pair},
};
use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::Path;

/// Delay and slew thresholds of a library, in percent of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
}

/// Liberty names of the thresholds, in the order of the fields.
const NAMES: [&str; 8] = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
];

impl Thresholds {
    /// Input and output levels of a delay measure, as fractions of the supply.
    pub fn delay_levels(&self, input_rising: bool, output_rising: bool) -> (f64, f64) {
        let input = if input_rising { self.input_rise } else { self.input_fall };
        let output = if output_rising { self.output_rise } else { self.output_fall };
        (input / 100.0, output / 100.0)
    }

    /// Lower and upper levels of a slew measure, as fractions of the supply.
    pub fn slew_levels(&self, rising: bool) -> (f64, f64) {
        if rising {
            (self.slew_lower_rise / 100.0, self.slew_upper_rise / 100.0)
        } else {
            (self.slew_lower_fall / 100.0, self.slew_upper_fall / 100.0)
        }
    }
}

/// Read the thresholds of a Liberty file. Reading ends at the first cell group.
pub fn read_thresholds(path: &Path) -> Result<Thresholds> {
    let file = File::open(path).with_context(|| format!("can't open Liberty file {}", path.display()))?;
    let header = read_header(BufReader::new(file)).with_context(|| format!("can't read Liberty file {}", path.display()))?;
    parse_thresholds(&header, &path.display().to_string())
}

/// Parse the thresholds from the simple attributes of the library group. Nested groups are
/// skipped, and parsing ends at the first cell group. Every threshold must be given exactly
/// once and lie strictly between 0 and 100, and each lower slew threshold must be below its
/// upper one.
pub fn parse_thresholds(text: &str, source: &str) -> Result<Thresholds> {
    let mut found: [Option<(f64, usize)>; 8] = [None; 8];
    for (name, value, at) in simple_attributes(text, source)? {
        if let Some(index) = NAMES.iter().position(|known| *known == name) {
            if let Some((_, first)) = found[index] {
                bail!("{source} gives {name} twice in its library header (lines {first} and {at})");
            }
            found[index] = Some((percent(name, value).with_context(|| format!("{source} line {at}"))?, at));
        }
    }

    // Check that every threshold is present
    let missing: Vec<&str> = NAMES.iter().zip(&found).filter(|(_, value)| value.is_none()).map(|(name, _)| *name).collect();
    if !missing.is_empty() {
        bail!("{source} has no {} in its library header", missing.join(", "));
    }
    let [input_rise, input_fall, output_rise, output_fall, slew_lower_rise, slew_lower_fall, slew_upper_rise, slew_upper_fall] =
        found.map(|value| value.expect("checked above").0);

    // Check the slew bands
    for (lower, upper, lower_name, upper_name) in [
        (slew_lower_rise, slew_upper_rise, NAMES[4], NAMES[6]),
        (slew_lower_fall, slew_upper_fall, NAMES[5], NAMES[7]),
    ] {
        if lower >= upper {
            bail!("{source}: {lower_name} ({lower}) must be below {upper_name} ({upper})");
        }
    }

    Ok(Thresholds {
        input_rise,
        input_fall,
        output_rise,
        output_fall,
        slew_lower_rise,
        slew_lower_fall,
        slew_upper_rise,
        slew_upper_fall,
    })
}

/// The simple attributes of the library group up to its first cell, with their lines. Nested groups
/// and complex attributes are skipped.
pub fn simple_attributes<'a>(text: &'a str, source: &str) -> Result<Vec<(&'a str, &'a str, usize)>> {
    let line = |rest: &str| text[..text.len() - rest.len()].matches('\n').count() + 1;

    // Open the library group
    let Ok((mut rest, _)) = library_head(text) else {
        bail!("{source} is not a Liberty library (it has no library group)");
    };
    let mut attributes = Vec::new();
    loop {
        rest = skip_blank(rest);
        if rest.is_empty() || rest.starts_with('}') {
            break;
        }
        let at = line(rest);
        let (after_name, name) =
            identifier(rest).map_err(|_| anyhow!("{source} line {at}: expected an attribute or a group in the library header"))?;
        let after_name = after_name.trim_start_matches([' ', '\t']);

        // Take a simple attribute
        if let Some(after_colon) = after_name.strip_prefix(':') {
            let (after_value, value) = simple_value(after_colon).map_err(|_| anyhow!("{source} line {at}: {name} has no value"))?;
            let (after_value, _) = terminator(after_value).map_err(|_| anyhow!("{source} line {at}: {name} has no semicolon"))?;
            attributes.push((name, value, at));
            rest = after_value;
            continue;
        }

        // Skip other attributes and groups up to the first cell
        let (after_arguments, _) =
            arguments(after_name).map_err(|_| anyhow!("{source} line {at}: {name} is neither an attribute nor a group"))?;
        let after_arguments = skip_blank(after_arguments);
        if after_arguments.starts_with('{') {
            if name == "cell" {
                break;
            }
            let (after_body, _) = body(after_arguments).map_err(|_| anyhow!("{source} line {at}: group {name} is not closed"))?;
            rest = after_body;
        } else {
            rest = after_arguments.strip_prefix(';').unwrap_or(after_arguments);
        }
    }
    Ok(attributes)
}

/// A positive number given once as a simple attribute of a library header, such as
/// `default_max_transition`.
pub fn library_number(text: &str, source: &str, name: &str) -> Result<f64> {
    let found: Vec<(&str, &str, usize)> = simple_attributes(text, source)?.into_iter().filter(|(n, _, _)| *n == name).collect();
    match found.as_slice() {
        [] => bail!("{source} has no {name} in its library header"),
        [(_, value, at)] => match value.trim_matches('"').parse::<f64>() {
            Ok(number) if number.is_finite() && number > 0.0 => Ok(number),
            _ => bail!("{source} line {at}: {name} is {value}, not a positive number"),
        },
        [(_, _, first), (_, _, second), ..] => bail!("{source} gives {name} twice in its library header (lines {first} and {second})"),
    }
}

/// Read a library header's positive number `name` (the header ends at the first cell group).
pub fn read_library_number(path: &Path, name: &str) -> Result<f64> {
    let file = File::open(path).with_context(|| format!("can't open Liberty file {}", path.display()))?;
    let header = read_header(BufReader::new(file)).with_context(|| format!("can't read Liberty file {}", path.display()))?;
    library_number(&header, &path.display().to_string(), name)
}

// Turn a threshold value into a percentage
fn percent(name: &str, value: &str) -> Result<f64> {
    let Ok((_, number)) = all_consuming(double::<_, nom::error::Error<&str>>).parse(value) else {
        bail!("{name} is not a number ({value})");
    };
    if !(number > 0.0 && number < 100.0) {
        bail!("{name} is {value}, which is not strictly between 0 and 100 percent");
    }
    Ok(number)
}

// Read lines up to the first cell group
fn read_header(reader: impl BufRead) -> std::io::Result<String> {
    let mut header = String::new();
    for line in reader.lines() {
        let line = line?;
        let opens_cell = line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('));
        if opens_cell {
            break;
        }
        header.push_str(&line);
        header.push('\n');
    }
    Ok(header)
}

pub(crate) fn comment(input: &str) -> IResult<&str, &str> {
    recognize((tag("/*"), take_until("*/"), tag("*/"))).parse(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    recognize(delimited(char('"'), take_till(|c| c == '"'), char('"'))).parse(input)
}

pub(crate) fn identifier(input: &str) -> IResult<&str, &str> {
    recognize(pair(alt((alpha1, tag("_"))), many0_count(alt((alphanumeric1, tag("_")))))).parse(input)
}

// Skip white space, comments and line continuations
pub(crate) fn skip_blank(input: &str) -> &str {
    let mut blank = many0_count(alt((multispace1, comment, recognize(pair(char('\\'), line_ending)))));
    match blank.parse(input) {
        Ok((rest, _)) => rest,
        Err(_) => input,
    }
}

// Take a simple attribute value, quoted or bare, up to the semicolon or the line end
fn simple_value(input: &str) -> IResult<&str, &str> {
    let (rest, _) = space0(input)?;
    let (rest, value) = alt((quoted, take_till1(|c| c == ';' || c == '\n' || c == '\r'))).parse(rest)?;
    let value = value.trim_end();
    if value.is_empty() {
        return Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Verify)));
    }
    Ok((rest, value))
}

pub(crate) fn terminator(input: &str) -> IResult<&str, char> {
    let (rest, _) = many0_count(alt((space1, comment))).parse(input)?;
    char(';')(rest)
}

// Skip a parenthesised argument list
fn arguments(input: &str) -> IResult<&str, &str> {
    recognize(delimited(char('('), many0_count(alt((quoted, comment, is_not("()\"/"), tag("/")))), char(')'))).parse(input)
}

// Skip a braced group body with its nested groups
fn body(input: &str) -> IResult<&str, &str> {
    recognize(delimited(char('{'), many0_count(alt((quoted, comment, body, is_not("{}\"/"), tag("/")))), char('}'))).parse(input)
}

pub(crate) fn library_head(input: &str) -> IResult<&str, &str> {
    let rest = skip_blank(input);
    let (rest, _) = tag("library")(rest)?;
    let (rest, _) = space0(rest)?;
    let (rest, names) = arguments(rest)?;
    let rest = skip_blank(rest);
    let (rest, _) = char('{')(rest)?;
    Ok((rest, names))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const HEADER: &str = "\
/* nokit typical corner */
library (\"nokit_tt\") {
    define(def_sim_opt,library,string);
    technology(\"cmos\");
    delay_model : \"table_lookup\";
    capacitive_load_unit(1.0000000000, \"pf\");
    operating_conditions (\"nokit_tt\") {
        voltage : 1.8000000000;
        input_threshold_pct_rise : 10.0;
    }
    normalized_driver_waveform (\"ramp\") {
        values(\"0.0, 0.5\", \\
            \"0.0, 1.0\");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nokit_vendor_flag : true;
    output_threshold_pct_fall : 50.000000000; /* delay at mid rail */
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell (\"nokit_inv_1\") {
        input_threshold_pct_rise : 30.0;
    }
}
";

    // Replace one line of the header, which must be there
    fn changed(from: &str, to: &str) -> String {
        assert_eq!(HEADER.matches(from).count(), 1, "{from:?} is not once in the header");
        HEADER.replace(from, to)
    }

    fn error(text: &str) -> String {
        format!("{:#}", parse_thresholds(text, "nokit.lib").expect_err("the header must be refused"))
    }

    #[test]
    fn reads_kit_tt_header() {
        let root = std::env::var_os("PDK_ROOT").filter(|root| !root.is_empty()).map_or(PathBuf::from("/opt/pdk"), PathBuf::from);
        let path = root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let thresholds = read_thresholds(&path).unwrap_or_else(|e| panic!("{e:#}"));
        let values = [
            thresholds.input_rise,
            thresholds.input_fall,
            thresholds.output_rise,
            thresholds.output_fall,
            thresholds.slew_lower_rise,
            thresholds.slew_lower_fall,
            thresholds.slew_upper_rise,
            thresholds.slew_upper_fall,
        ];
        assert_eq!(values, [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0]);
    }

    #[test]
    fn library_numbers_are_read_once() {
        assert_eq!(library_number(HEADER, "nokit.lib", "input_threshold_pct_rise").unwrap(), 50.0);
        assert!(library_number(HEADER, "nokit.lib", "default_max_transition").unwrap_err().to_string().contains("has no default_max_transition"));
        let twice = changed("    nokit_vendor_flag : true;\n", "    nokit_vendor_flag : true;\n    input_threshold_pct_rise : 40;\n");
        assert!(library_number(&twice, "nokit.lib", "input_threshold_pct_rise").unwrap_err().to_string().contains("twice"));
        assert!(library_number(HEADER, "nokit.lib", "nokit_vendor_flag").unwrap_err().to_string().contains("not a positive number"));
        let root = std::env::var_os("PDK_ROOT").filter(|root| !root.is_empty()).map_or(PathBuf::from("/opt/pdk"), PathBuf::from);
        let path = root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        assert_eq!(read_library_number(&path, "default_max_transition").unwrap(), 1.5);
    }

    #[test]
    fn skips_groups_and_unknown_attributes() {
        let thresholds = parse_thresholds(HEADER, "nokit.lib").unwrap();
        assert_eq!(thresholds.input_rise, 50.0);
        assert_eq!(thresholds.delay_levels(true, false), (0.5, 0.5));
        assert_eq!(thresholds.slew_levels(false), (0.2, 0.8));
    }

    #[test]
    fn header_ends_at_first_cell() {
        let text = format!("{HEADER}garbage that is never read\n");
        let header = read_header(text.as_bytes()).unwrap();
        assert!(!header.contains("nokit_inv_1") && header.contains("slew_upper_threshold_pct_rise"));
        assert!(parse_thresholds(&text, "nokit.lib").is_ok());
    }

    #[test]
    fn missing_threshold_is_named() {
        let text = changed("    slew_lower_threshold_pct_rise : 20.000000000;\n", "");
        let message = error(&text);
        assert!(message.contains("has no slew_lower_threshold_pct_rise in its library header"), "{message}");
    }

    #[test]
    fn bad_number_is_named() {
        let message = error(&changed("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : fifty;"));
        assert!(message.contains("input_threshold_pct_rise is not a number (fifty)"), "{message}");
    }

    #[test]
    fn missing_semicolon_is_named() {
        let message = error(&changed("output_threshold_pct_rise : 50.000000000;", "output_threshold_pct_rise : 50.000000000"));
        assert!(message.contains("output_threshold_pct_rise has no semicolon"), "{message}");
    }

    #[test]
    fn value_past_100_is_named() {
        let message = error(&changed("slew_upper_threshold_pct_fall :  80.00000000;", "slew_upper_threshold_pct_fall : 120;"));
        assert!(message.contains("slew_upper_threshold_pct_fall is 120"), "{message}");
    }

    #[test]
    fn lower_above_upper_is_named() {
        let message = error(&changed("slew_lower_threshold_pct_fall : 20.000000000;", "slew_lower_threshold_pct_fall : 90;"));
        assert!(message.contains("slew_lower_threshold_pct_fall (90) must be below slew_upper_threshold_pct_fall (80)"), "{message}");
    }

    #[test]
    fn duplicate_is_named() {
        let message = error(&changed("nokit_vendor_flag : true;", "input_threshold_pct_fall : 50;"));
        assert!(message.contains("gives input_threshold_pct_fall twice in its library header (lines 15 and 17)"), "{message}");
    }

    #[test]
    fn text_without_library_is_refused() {
        let message = error("cell (\"nokit_inv_1\") {\n}\n");
        assert!(message.contains("nokit.lib is not a Liberty library"), "{message}");
    }
}
