// Rows of the pending list

use anyhow::{Result, bail};

/// Every row whose key starts with `prefix`, as the key after the prefix and the measured ratio that
/// the row must give first ("ratio 1.27;").
pub fn ratio_rows<'a>(pending: &'a str, prefix: &str) -> Result<Vec<(&'a str, &'a str, f64)>> {
    let mut rows = Vec::new();
    for line in pending.lines() {
        let mut words = line.split_whitespace();
        let Some(key) = words.next() else { continue };
        let Some(rest) = key.strip_prefix(prefix) else { continue };
        let ratio = match (words.next(), words.next().map(|w| w.trim_end_matches(';').parse::<f64>())) {
            (Some("ratio"), Some(Ok(ratio))) if ratio.is_finite() => ratio,
            _ => bail!("pending row {key} must give its measured figure first, as 'ratio 1.27;'"),
        };
        rows.push((key, rest, ratio));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_give_their_ratio_first() {
        let text = "# comment\nhelva-x:a/b  ratio 1.25; why\nhelva-y:c  ratio 2\n\nhelva-x:d  ratio 0.5\n";
        assert_eq!(ratio_rows(text, "helva-x:").unwrap(), vec![("helva-x:a/b", "a/b", 1.25), ("helva-x:d", "d", 0.5)]);
        for bad in ["helva-x:a  worst 1.2", "helva-x:a  ratio x;", "helva-x:a  ratio inf;", "helva-x:a"] {
            assert!(ratio_rows(bad, "helva-x:").is_err(), "{bad}");
        }
    }
}
