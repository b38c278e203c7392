// The first reference paper's tables and HELVA's differences from them

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// Drain voltages of the paper's tables (mV), then their summary rows.
pub const ROWS: [&str; 8] = ["0.1", "10", "20", "30", "40", "50", "mean", "max"];

/// Every source of the fixture with its rows and quantities, in the paper's order.
pub const LAYOUT: [(&str, &[&str], &[&str]); 7] = [
    ("table2", &ROWS, &["vth_q1_mv", "vth_q05_mv", "error_q1_mv", "error_q05_mv"]),
    ("table3", &ROWS, &["level_change_milli", "vth_q1_mv", "vth_q05_mv", "error_q1_mv", "error_q05_mv"]),
    ("table4", &ROWS, &["vth_peak_mv", "error_mv", "shift_mv", "vth_peak_corrected_mv", "error_corrected_mv"]),
    ("eq6", &[""], &["vth_mv"]),
    ("eq18", &[""], &["vth_q05_mv", "vth_q1_mv"]),
    ("eq19", &[""], &["n_q05", "n_q1"]),
    ("eq20", &[""], &["vth1_mv", "vth2_mv"]),
];

const HEADER: &str = "source,row,quantity,value";

/// One figure of the paper, named by its source, row and quantity.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Key {
    pub source: String,
    pub row: String,
    pub quantity: String,
}

impl Key {
    pub fn new(source: &str, row: &str, quantity: &str) -> Key {
        Key { source: source.into(), row: row.into(), quantity: quantity.into() }
    }
}

/// Figures by key, from the paper or from HELVA.
pub type Figures = BTreeMap<Key, f64>;

/// Every key that the fixture must hold, in the layout's order.
pub fn expected() -> Vec<Key> {
    let mut keys = Vec::new();
    for (source, rows, quantities) in LAYOUT {
        for row in rows {
            for quantity in quantities {
                keys.push(Key::new(source, row, quantity));
            }
        }
    }
    keys
}

/// Read the fixture: comment lines, the header, then exactly one line per expected key.
pub fn parse(text: &str, origin: &str) -> Result<Figures> {
    let wanted = expected();
    let mut figures = Figures::new();
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.starts_with('#') && !line.trim().is_empty());
    match lines.next() {
        Some((_, line)) if line.trim() == HEADER => {}
        Some((number, line)) => bail!("{origin}:{}: expected the header {HEADER:?}, found {line:?}", number + 1),
        None => bail!("{origin} holds no table"),
    }
    for (number, line) in lines {
        let at = format!("{origin}:{}", number + 1);
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != 4 {
            bail!("{at}: expected 4 fields, found {}: {line:?}", fields.len());
        }
        let key = Key::new(fields[0], fields[1], fields[2]);
        if !wanted.contains(&key) {
            bail!("{at}: unknown figure {} {} {}", fields[0], fields[1], fields[2]);
        }
        let value: f64 = fields[3].parse().with_context(|| format!("{at}: value {:?} is not a number", fields[3]))?;
        if !value.is_finite() {
            bail!("{at}: value {value} is not finite");
        }
        if figures.insert(key, value).is_some() {
            bail!("{at}: {} {} {} is given twice", fields[0], fields[1], fields[2]);
        }
    }
    if let Some(missing) = wanted.iter().find(|key| !figures.contains_key(key)) {
        bail!("{origin} has no figure for {} {} {}", missing.source, missing.row, missing.quantity);
    }
    Ok(figures)
}

pub fn read(path: &Path) -> Result<Figures> {
    let text = std::fs::read_to_string(path).with_context(|| format!("the paper's tables {} can't be read", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// One figure of the paper beside HELVA's.
#[derive(Clone, Debug, PartialEq)]
pub struct Difference {
    pub key: Key,
    pub paper: f64,
    pub helva: f64,
}

impl Difference {
    pub fn difference(&self) -> f64 {
        self.helva - self.paper
    }
}

/// Pair every figure of the paper with HELVA's; a figure that HELVA lacks is an error.
pub fn compare(paper: &Figures, helva: &Figures) -> Result<Vec<Difference>> {
    let mut differences = Vec::new();
    for key in expected() {
        let paper_value = *paper.get(&key).with_context(|| format!("the paper's tables lack {} {} {}", key.source, key.row, key.quantity))?;
        let helva_value = *helva.get(&key).with_context(|| format!("HELVA has no figure for {} {} {}", key.source, key.row, key.quantity))?;
        differences.push(Difference { key, paper: paper_value, helva: helva_value });
    }
    Ok(differences)
}

/// The largest difference of each source, by magnitude, in the layout's order.
pub fn worst_by_source(differences: &[Difference]) -> Vec<&Difference> {
    let mut worst: Vec<&Difference> = Vec::new();
    for (source, _, _) in LAYOUT {
        let largest = differences
            .iter()
            .filter(|d| d.key.source == source)
            .fold(None::<&Difference>, |best, d| match best {
                Some(b) if b.difference().abs() >= d.difference().abs() => Some(b),
                _ => Some(d),
            });
        worst.extend(largest);
    }
    worst
}

/// Mean and greatest of the six per-drain-voltage values, as the paper's summary rows give them.
pub fn summary(values: &[f64]) -> Result<(f64, f64)> {
    if values.len() != 6 || values.iter().any(|v| !v.is_finite()) {
        bail!("a summary needs six finite values, not {values:?}");
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    Ok((mean, crate::threshold::figures::greatest(values)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixture() -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/paper_tables.csv")).unwrap()
    }

    #[test]
    fn fixture_holds_every_figure() {
        let figures = parse(&fixture(), "fixture").unwrap();
        assert_eq!(figures.len(), expected().len());
        assert_eq!(figures[&Key::new("eq6", "", "vth_mv")], 283.6);
        assert_eq!(figures[&Key::new("table2", "50", "vth_q1_mv")], 396.3);
        assert_eq!(figures[&Key::new("table4", "20", "shift_mv")], 6.93);
        assert_eq!(figures[&Key::new("eq19", "", "n_q1")], 1.174);
    }

    #[test]
    fn missing_garbled_or_doubled_rows_fail() {
        let text = fixture();
        let row = "table3,20,vth_q05_mv,333.5";
        assert!(text.contains(row));

        let missing = text.replace(&format!("{row}\n"), "");
        let err = parse(&missing, "fixture").unwrap_err().to_string();
        assert!(err.contains("no figure for table3 20 vth_q05_mv"), "{err}");

        let garbled = text.replace(row, "table3,20,vth_q05_mv,333.S");
        assert!(parse(&garbled, "fixture").unwrap_err().to_string().contains("not a number"));

        let short = text.replace(row, "table3,20,333.5");
        assert!(parse(&short, "fixture").unwrap_err().to_string().contains("expected 4 fields"));

        let unknown = text.replace(row, "table9,20,vth_q05_mv,333.5");
        assert!(parse(&unknown, "fixture").unwrap_err().to_string().contains("unknown figure"));

        let doubled = format!("{text}{row}\n");
        assert!(parse(&doubled, "fixture").unwrap_err().to_string().contains("given twice"));

        let headless = text.replace(HEADER, "source,row,value");
        assert!(parse(&headless, "fixture").is_err());
        assert!(parse("", "fixture").is_err());
        assert!(read(Path::new("tests/fixtures/no_such_file.csv")).is_err());
    }

    fn pair(source: &str, paper: f64, helva: f64) -> Difference {
        Difference { key: Key::new(source, "10", "vth_q1_mv"), paper, helva }
    }

    #[test]
    fn worst_difference_in_both_orders() {
        let small = pair("table2", 370.0, 370.5);
        let large = pair("table2", 370.0, 367.0);
        let other = pair("eq6", 283.6, 284.1);
        for list in [vec![small.clone(), large.clone(), other.clone()], vec![large.clone(), small.clone(), other.clone()]] {
            let worst = worst_by_source(&list);
            assert_eq!(worst.len(), 2);
            assert_eq!(worst[0], &large);
            assert_eq!(worst[1], &other);
        }
    }

    #[test]
    fn comparison_needs_every_figure_of_helva() {
        let paper = parse(&fixture(), "fixture").unwrap();
        let mut helva = paper.clone();
        for value in helva.values_mut() {
            *value += 1.0;
        }
        let differences = compare(&paper, &helva).unwrap();
        assert!(differences.iter().all(|d| (d.difference() - 1.0).abs() < 1e-9));
        helva.remove(&Key::new("eq20", "", "vth2_mv"));
        assert!(compare(&paper, &helva).unwrap_err().to_string().contains("eq20"));
    }

    #[test]
    fn summary_rows_in_both_orders() {
        // Table 2's q=1 column gives a mean of 383.8 mV and a greatest value of 396.3 mV
        let column = [370.7, 375.9, 381.5, 386.7, 391.6, 396.3];
        let (mean, greatest) = summary(&column).unwrap();
        assert!((mean - 383.783).abs() < 1e-3);
        assert_eq!(greatest, 396.3);
        let mut reversed = column;
        reversed.reverse();
        assert_eq!(summary(&reversed).unwrap().1, 396.3);
        assert!(summary(&column[..5]).is_err());
    }
}
