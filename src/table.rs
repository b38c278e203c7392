// Reader of HELVA's own CSV tables

use anyhow::{Context, Result, bail};
use std::path::Path;

/// A CSV table with a header line, as HELVA's stages write them. A field may be quoted with '"',
/// and then holds commas; a quote inside a field is never written.
#[derive(Clone, Debug)]
pub struct Table {
    pub origin: String,
    header: Vec<String>,
    rows: Vec<(usize, Vec<String>)>,
}

/// One data row, with the line number that error messages give.
pub struct Row<'a> {
    table: &'a Table,
    line: usize,
    fields: &'a [String],
}

impl Table {
    /// Parse a whole table. Every row must have exactly as many fields as the header.
    pub fn parse(text: &str, origin: &str) -> Result<Table> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let Some((_, first)) = lines.next() else { bail!("{origin} is empty; it has no header line") };
        let header = split(first).with_context(|| format!("{origin} line 1"))?;
        if let Some(name) = header.iter().find(|name| name.is_empty()) {
            bail!("{origin} has an empty column name in its header ({name:?})");
        }
        let mut rows = Vec::new();
        for (index, line) in lines {
            let fields = split(line).with_context(|| format!("{origin} line {}", index + 1))?;
            if fields.len() != header.len() {
                bail!("{origin} line {} has {} fields where the header has {}: {line:?}", index + 1, fields.len(), header.len());
            }
            rows.push((index + 1, fields));
        }
        Ok(Table { origin: origin.to_string(), header, rows })
    }

    /// Read and parse a table file.
    pub fn read(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path).with_context(|| format!("table {} can't be read", path.display()))?;
        Table::parse(&text, &path.display().to_string())
    }

    fn column(&self, name: &str) -> Result<usize> {
        self.header.iter().position(|h| h == name).with_context(|| format!("{} has no column {name}", self.origin))
    }

    pub fn rows(&self) -> impl Iterator<Item = Row<'_>> {
        self.rows.iter().map(|(line, fields)| Row { table: self, line: *line, fields })
    }
}

impl Row<'_> {
    pub fn line(&self) -> usize {
        self.line
    }

    /// The text of one column.
    pub fn text(&self, column: &str) -> Result<&str> {
        Ok(&self.fields[self.table.column(column)?])
    }

    /// The finite number of one column; an empty or garbled field is an error that names the line.
    pub fn number(&self, column: &str) -> Result<f64> {
        let text = self.text(column)?;
        match text.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => bail!("{} line {}: column {column} holds {text:?}, not a finite number", self.table.origin, self.line),
        }
    }
}

// Split one line into fields, unquoting quoted ones
fn split(line: &str) -> Result<Vec<String>> {
    let mut fields = Vec::new();
    let mut rest = line.trim_end_matches('\r');
    loop {
        if let Some(quoted) = rest.strip_prefix('"') {
            let Some(end) = quoted.find('"') else { bail!("a quoted field has no closing quote: {line:?}") };
            fields.push(quoted[..end].to_string());
            rest = &quoted[end + 1..];
            match rest.strip_prefix(',') {
                Some(next) => rest = next,
                None if rest.is_empty() => return Ok(fields),
                None => bail!("text follows a quoted field: {line:?}"),
            }
        } else {
            match rest.find(',') {
                Some(comma) => {
                    fields.push(rest[..comma].to_string());
                    rest = &rest[comma + 1..];
                }
                None => {
                    if rest.contains('"') {
                        bail!("a quote stands inside a field: {line:?}");
                    }
                    fields.push(rest.to_string());
                    return Ok(fields);
                }
            }
            if fields.last().is_some_and(|f| f.contains('"')) {
                bail!("a quote stands inside a field: {line:?}");
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn quoted_fields_hold_commas() {
        let table = Table::parse("a,b,note\n1,2.5,\"x, y\"\n3,,\n", "t.csv").unwrap();
        let rows: Vec<Row> = table.rows().collect();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].text("note").unwrap(), "x, y");
        assert_eq!(rows[0].number("b").unwrap(), 2.5);
        assert_eq!(rows[1].text("note").unwrap(), "");
        assert_eq!(rows[1].line(), 3);
    }

    #[test]
    fn garbled_tables_fail_with_their_line() {
        for (text, says) in [
            ("", "is empty"),
            ("a,,c\n1,2,3\n", "empty column name"),
            ("a,b\n1,2,3\n", "line 2 has 3 fields where the header has 2"),
            ("a,b\n1\n", "line 2 has 1 fields"),
            ("a,b\n\"1,2\n", "no closing quote"),
            ("a,b\n\"1\"x,2\n", "text follows a quoted field"),
            ("a,b\n1\"2,3\n", "quote stands inside"),
            ("a,b\n1,2\"3\n", "quote stands inside"),
        ] {
            let err = format!("{:#}", Table::parse(text, "t.csv").unwrap_err());
            assert!(err.contains(says), "{text:?}: {err}");
        }
    }

    #[test]
    fn numbers_must_be_finite_and_columns_known() {
        let table = Table::parse("a,b\nx,inf\n,1e-3\n", "t.csv").unwrap();
        let rows: Vec<Row> = table.rows().collect();
        assert!(rows[0].number("a").unwrap_err().to_string().contains("line 2: column a holds \"x\""));
        assert!(rows[0].number("b").is_err());
        assert!(rows[1].number("a").unwrap_err().to_string().contains("holds \"\""));
        assert_eq!(rows[1].number("b").unwrap(), 1e-3);
        assert!(rows[1].text("c").unwrap_err().to_string().contains("t.csv has no column c"));
        assert!(Table::read(Path::new("tests/cases/no_such_table.csv")).is_err());
    }
}
