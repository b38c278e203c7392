// Measure output parser

use anyhow::{Result, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::tag,
    character::complete::{alpha1, alphanumeric1, char, space0, space1},
    combinator::{all_consuming, opt, recognize},
    multi::many0_count,
    number::complete::double,
    sequence::{pair, preceded},
};
use std::collections::BTreeMap;

pub const BLOCK_BEGIN: &str = "helva-measures-begin";
pub const BLOCK_END: &str = "helva-measures-end";

pub type Measures = BTreeMap<String, f64>;

fn name(input: &str) -> IResult<&str, &str> {
    recognize(pair(alt((alpha1, tag("_"))), many0_count(alt((alphanumeric1, tag("_")))))).parse(input)
}

// One `name = value` line, as ngspice's print and meas write it ("at=" and "with=" tails are allowed)
fn measure_line(input: &str) -> IResult<&str, (&str, f64)> {
    let tail = opt(preceded(space1, (alt((tag("at="), tag("with="))), space0, double)));
    let (rest, (_, key, _, _, _, value, _, _)) =
        all_consuming((space0, name, space0, char('='), space0, double, tail, space0)).parse(input)?;
    Ok((rest, (key, value)))
}

/// Parse one measure line into its lower-case name and value.
pub fn parse_line(line: &str) -> Result<(String, f64)> {
    match measure_line(line) {
        Ok((_, (key, value))) => Ok((key.to_ascii_lowercase(), value)),
        Err(_) => bail!("unparsed line in measure block: {line:?}"),
    }
}

/// Parse the block between the begin and end markers of an ngspice log.
pub fn parse_block(log: &str) -> Result<Measures> {
    let mut lines = log.lines();
    if !lines.by_ref().any(|line| line.trim() == BLOCK_BEGIN) {
        bail!("log has no measure block");
    }
    let mut measures = Measures::new();
    for line in lines {
        if line.trim() == BLOCK_END {
            return Ok(measures);
        }
        if line.trim().is_empty() {
            continue;
        }
        let (key, value) = parse_line(line)?;
        if measures.insert(key.clone(), value).is_some() {
            bail!("measure {key} is printed twice");
        }
    }
    bail!("measure block has no end marker")
}

/// Parse a cache file, which holds only measure lines.
pub fn parse_plain(text: &str) -> Result<Measures> {
    let mut measures = Measures::new();
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        let (key, value) = parse_line(line)?;
        measures.insert(key, value);
    }
    Ok(measures)
}

/// Every declared measure must be present and finite, an optional one finite where present,
/// and nothing else may be printed.
pub fn check_declared(measures: &Measures, declared: &[String], optional: &[String]) -> Result<()> {
    let known = |key: &String| declared.iter().chain(optional).any(|d| d.eq_ignore_ascii_case(key));
    if let Some(stray) = measures.keys().find(|k| !known(k)) {
        bail!("measure {stray} is printed but not declared");
    }
    let missing: Vec<&str> = declared.iter().filter(|k| !measures.contains_key(&k.to_ascii_lowercase())).map(String::as_str).collect();
    if !missing.is_empty() {
        bail!("{}", missing_report(&missing, declared.len()));
    }
    for (key, value) in measures {
        if !value.is_finite() {
            bail!("measure {key} is not finite ({value})");
        }
    }
    Ok(())
}

/// Most missing measures that a message names.
const NAMED_MISSING: usize = 5;

// Count the missing measures and name the first few, in the deck's order
fn missing_report(missing: &[&str], declared: usize) -> String {
    let verb = if missing.len() == 1 { "is" } else { "are" };
    let named = missing[..missing.len().min(NAMED_MISSING)].join(", ");
    let rest = missing.len().saturating_sub(NAMED_MISSING);
    let more = if rest > 0 { format!(" and {rest} more") } else { String::new() };
    format!("{} of {declared} declared measures {verb} missing: {named}{more}", missing.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_print_and_meas_forms() {
        assert_eq!(parse_line("x_a = 1.500000e+00").unwrap(), ("x_a".into(), 1.5));
        assert_eq!(parse_line("gmax_n1_2           =  2.732451e+01 at=  -1.310000e-01").unwrap().1, 27.32451);
        assert_eq!(parse_line("vmax = -1.31e-01 with=  2.73e+01").unwrap().1, -0.131);
    }

    #[test]
    fn garbled_line_fails() {
        assert!(parse_line("vq1 = 5.99e-01x").is_err());
        assert!(parse_line("vq1 5.99e-01").is_err());
        assert!(parse_line("Error: measure vq1 failed!").is_err());
        let log = format!("{BLOCK_BEGIN}\nvq1 = 0.5\nvq05 = oops\n{BLOCK_END}\n");
        assert!(parse_block(&log).is_err());
    }

    #[test]
    fn missing_and_failed_measures_fail() {
        let log = format!("noise\n{BLOCK_BEGIN}\nvq1 = 0.5\n{BLOCK_END}\n");
        let measures = parse_block(&log).unwrap();
        assert!(check_declared(&measures, &["vq1".into()], &[]).is_ok());
        assert!(check_declared(&measures, &["vq1".into(), "vq05".into()], &[]).is_err());
        assert!(check_declared(&measures, &["vq1".into()], &["vq05".into()]).is_ok());
        let mut bad = measures.clone();
        bad.insert("vq05".into(), f64::NAN);
        assert!(check_declared(&bad, &["vq1".into(), "vq05".into()], &[]).is_err());
        assert!(check_declared(&bad, &["vq1".into()], &["vq05".into()]).is_err());
        bad.insert("vq05".into(), f64::INFINITY);
        assert!(check_declared(&bad, &["vq1".into(), "vq05".into()], &[]).is_err());
        assert!(check_declared(&measures, &[], &[]).is_err());
    }

    #[test]
    fn missing_measures_are_counted_and_the_first_named() {
        let declared: Vec<String> = (1..=12).map(|k| format!("m{k:02}")).collect();
        let measures: Measures = [("m01".to_string(), 0.5), ("m02".to_string(), 1.0)].into();

        // Name five of ten
        let err = check_declared(&measures, &declared, &[]).unwrap_err().to_string();
        println!("{err}");
        assert_eq!(err, "10 of 12 declared measures are missing: m03, m04, m05, m06, m07 and 5 more");
        assert!(!err.contains("cache") && !err.contains("simulate"), "{err}");

        // Name all of a few
        let err = check_declared(&measures, &declared[..4], &[]).unwrap_err().to_string();
        println!("{err}");
        assert_eq!(err, "2 of 4 declared measures are missing: m03, m04");
        let err = check_declared(&measures, &declared[..3], &[]).unwrap_err().to_string();
        assert_eq!(err, "1 of 3 declared measures is missing: m03");
    }

    #[test]
    fn block_needs_both_markers() {
        assert!(parse_block("vq1 = 0.5\n").is_err());
        assert!(parse_block(&format!("{BLOCK_BEGIN}\nvq1 = 0.5\n")).is_err());
    }
}
