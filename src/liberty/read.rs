// Reader of the Liberty files that HELVA writes, and the check that a library holds the current tables

use anyhow::{Context, Result, bail};
use std::path::Path;

use crate::nldm::grid::{Bound, TABLES};
use crate::nldm::tables;

/// One group of a Liberty file: its name and arguments, its simple attributes (`name : value;`), its
/// complex attributes (`name ("a", "b");`) and its groups, each with the line that it starts on.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    pub line: usize,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_slice())
    }

    pub fn groups<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.name == name)
    }
}

// Words of a Liberty file: names and numbers, quoted strings and punctuation, each with its line
#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let (mut at, mut line) = (0, 1);
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '\\' {
            // A line continuation, with a Windows line end or without
            match (chars.get(at + 1), chars.get(at + 2)) {
                (Some('\n'), _) => at += 1,
                (Some('\r'), Some('\n')) => at += 2,
                _ => bail!("line {line}: a backslash that does not end its line"),
            }
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let start = line;
            at += 2;
            loop {
                match (chars.get(at), chars.get(at + 1)) {
                    (Some('*'), Some('/')) => break,
                    (Some(c), _) => {
                        line += usize::from(*c == '\n');
                        at += 1;
                    }
                    (None, _) => bail!("line {start}: a comment is not closed"),
                }
            }
            at += 2;
        } else if c == '"' {
            let start = line;
            let close = chars[at + 1..].iter().position(|&c| c == '"' || c == '\n').map(|p| at + 1 + p);
            match close {
                Some(end) if chars[end] == '"' => {
                    out.push((Token::Quoted(chars[at + 1..end].iter().collect()), start));
                    at = end + 1;
                }
                _ => bail!("line {start}: a quoted string is not closed on its line"),
            }
        } else if "(){}:;,".contains(c) {
            out.push((Token::Mark(c), line));
            at += 1;
        } else {
            let end = chars[at..].iter().position(|&c| c.is_whitespace() || "(){}:;,\"\\".contains(c)).map_or(chars.len(), |p| at + p);
            out.push((Token::Word(chars[at..end].iter().collect()), line));
            at = end;
        }
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(1, |t| t.1)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).map(|t| t.0.clone()).with_context(|| format!("line {}: the file ends inside a group", self.line()))?;
        self.at += 1;
        Ok(token)
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(c) if c == mark => Ok(()),
            other => bail!("line {line}: expected '{mark}', found {other:?}"),
        }
    }

    fn value(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(w) | Token::Quoted(w) => Ok(w),
            other => bail!("line {line}: expected a value, found {other:?}"),
        }
    }

    // The statements of a group after its '{', up to and with its '}'
    fn body(&mut self, group: &mut Group) -> Result<()> {
        loop {
            let line = self.line();
            let name = match self.next()? {
                Token::Mark('}') => return Ok(()),
                Token::Word(w) => w,
                other => bail!("line {line}: expected an attribute or a group, found {other:?}"),
            };
            match self.next()? {
                Token::Mark(':') => {
                    let value = self.value()?;
                    self.expect(';')?;
                    group.simple.push((name, value));
                }
                Token::Mark('(') => {
                    let args = self.args()?;
                    match self.next()? {
                        Token::Mark(';') => group.complex.push((name, args)),
                        Token::Mark('{') => {
                            let mut inner = Group { name, args, line, simple: Vec::new(), complex: Vec::new(), groups: Vec::new() };
                            self.body(&mut inner)?;
                            group.groups.push(inner);
                        }
                        other => bail!("line {line}: {name} (...) is followed by {other:?}, not ';' or '{{'"),
                    }
                }
                other => bail!("line {line}: {name} is followed by {other:?}, not ':' or '('"),
            }
        }
    }

    // Arguments after '(', up to and with ')'
    fn args(&mut self) -> Result<Vec<String>> {
        let mut args = Vec::new();
        loop {
            let line = self.line();
            match self.next()? {
                Token::Mark(')') if args.is_empty() => return Ok(args),
                Token::Word(w) | Token::Quoted(w) => args.push(w),
                other => bail!("line {line}: expected an argument, found {other:?}"),
            }
            match self.next()? {
                Token::Mark(')') => return Ok(args),
                Token::Mark(',') => {}
                other => bail!("line {line}: expected ',' or ')', found {other:?}"),
            }
        }
    }
}

/// Parse a whole Liberty file: one `library` group and nothing after it.
pub fn parse(text: &str) -> Result<Group> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let line = parser.line();
    match parser.next()? {
        Token::Word(w) if w == "library" => {}
        other => bail!("line {line}: the file starts with {other:?}, not a library group"),
    }
    parser.expect('(')?;
    let args = parser.args()?;
    parser.expect('{')?;
    let mut library = Group { name: "library".into(), args, line, simple: Vec::new(), complex: Vec::new(), groups: Vec::new() };
    parser.body(&mut library)?;
    if parser.at != parser.tokens.len() {
        bail!("line {}: text follows the library group", parser.line());
    }
    Ok(library)
}

// The numbers of a complex attribute's quoted lists, one row per argument
fn numbers(group: &Group, name: &str) -> Result<Vec<Vec<f64>>> {
    let args = group.complex(name).with_context(|| format!("line {}: {} has no {name}", group.line, group.name))?;
    args.iter()
        .map(|arg| arg.split(',').map(str::trim).map(|v| v.parse::<f64>().with_context(|| format!("line {}: {name} of {} holds {v:?}, not a number", group.line, group.name))).collect())
        .collect()
}

/// Check that a library that `helva lib` wrote holds exactly the tables of `folder`
/// (build/nldm/CORNER): exactly the given cells, every timing group of every cell equal, index and
/// values, to its CSV, every group of the CSV in the library unless the pending list's rows leave it
/// out and none that they leave out, each input's three capacitances and the output's max_capacitance
/// as the writer gives them from the CSV. A library from an earlier run, whose tables differ, fails
/// with the first difference named. Returns the number of tables compared.
pub fn check_tables(library: &Path, folder: &Path, corner: &str, prefix: &str, bound: Bound, listed: &[String], cells: &[String]) -> Result<usize> {
    let text = std::fs::read_to_string(library).with_context(|| format!("library {} can't be read", library.display()))?;
    let at = |line: usize| format!("{} line {line}", library.display());
    let parsed = parse(&text).with_context(|| format!("library {} can't be read", library.display()))?;
    let mut compared = 0;
    let mut seen: Vec<String> = Vec::new();
    for cell in parsed.groups("cell") {
        let full = cell.args.first().with_context(|| format!("{}: a cell has no name", at(cell.line)))?;
        let name = full.strip_prefix(prefix).with_context(|| format!("{}: cell {full} is not of the library {prefix}", at(cell.line)))?;
        if !cells.iter().any(|c| c == name) {
            bail!("{}: cell {name} is not one of the cells asked for ({})", at(cell.line), cells.join(", "));
        }
        if seen.iter().any(|c| c == name) {
            bail!("{}: cell {name} stands twice", at(cell.line));
        }
        seen.push(name.to_string());
        let csv = folder.join(format!("{name}.csv"));
        let tables = tables::read(&csv, bound).with_context(|| format!("{}: cell {name} has no tables to compare with", at(cell.line)))?;
        let mut found = vec![false; tables.groups.len()];
        for pin in cell.groups("pin") {
            let pin_name = pin.args.first().with_context(|| format!("{}: a pin of {name} has no name", at(pin.line)))?;

            // Input capacitances as the writer prints them
            if pin.simple("direction") == Some("input") {
                let measured = tables.capacitance.iter().find(|c| &c.pin == pin_name).with_context(|| format!("{}: {name} input {pin_name} has no capacitance in {}", at(pin.line), csv.display()))?;
                for (attribute, value) in [("capacitance", measured.mean), ("rise_capacitance", measured.rise), ("fall_capacitance", measured.fall)] {
                    let expected = super::write::capacitance_text(value);
                    if pin.simple(attribute) != Some(expected.as_str()) {
                        bail!("{}: {name} input {pin_name} has {attribute} {} and {} gives {expected}", at(pin.line), pin.simple(attribute).unwrap_or("missing"), csv.display());
                    }
                }
            }

            let mut written = Vec::new();
            for timing in pin.groups("timing") {
                let (Some(related), Some(sense)) = (timing.simple("related_pin"), timing.simple("timing_sense")) else {
                    bail!("{}: a timing group of {name} has no related_pin or timing_sense", at(timing.line));
                };
                let label = format!("{related}/{sense}");
                let index = tables.groups.iter().position(|g| g.label() == label).with_context(|| format!("{}: {name} {label} is not a group of {}", at(timing.line), csv.display()))?;
                if std::mem::replace(&mut found[index], true) {
                    bail!("{}: {name} {label} stands twice", at(timing.line));
                }
                let group = &tables.groups[index];
                if let Some(key) = group.left_out(name, corner, listed)? {
                    bail!("{}: {name} {label} is in the library, but signoff/pending leaves it out as {key}", at(timing.line));
                }
                written.push(group);
                for (name_table, table) in TABLES.iter().zip(&group.tables) {
                    let mut copies = timing.groups(name_table);
                    let written = copies.next().with_context(|| format!("{}: {name} {label} has no {name_table}", at(timing.line)))?;
                    if let Some(again) = copies.next() {
                        bail!("{}: {name} {label} has a second {name_table}", at(again.line));
                    }
                    let where_ = || format!("{}: {name} {label} {name_table}", at(written.line));
                    let slews = numbers(written, "index_1").with_context(where_)?;
                    let loads = numbers(written, "index_2").with_context(where_)?;
                    if slews != [table.slews.clone()] || loads != [table.loads.clone()] {
                        bail!("{}: the index differs from {}, which the tables were measured on since", where_(), csv.display());
                    }
                    let values = numbers(written, "values").with_context(where_)?;
                    if values.len() != table.values.len() {
                        bail!("{}: {} rows of values against {} in {}", where_(), values.len(), table.values.len(), csv.display());
                    }
                    for (i, (row, expected)) in values.iter().zip(&table.values).enumerate() {
                        if row.len() != expected.len() {
                            bail!("{}: row {} holds {} values against {} in {}", where_(), i + 1, row.len(), expected.len(), csv.display());
                        }
                        if let Some(j) = (0..row.len()).find(|&j| row[j] != expected[j]) {
                            bail!("{}: at {} ns and {} pF the library holds {} and {} holds {}", where_(), table.slews[i], table.loads[j], row[j], csv.display(), expected[j]);
                        }
                    }
                    compared += 1;
                }
            }

            // The output's max_capacitance, worked out again from its written groups
            if !written.is_empty() {
                let limit: f64 = pin.simple("max_transition").with_context(|| format!("{}: {name} output {pin_name} has no max_transition", at(pin.line)))?.parse().with_context(|| format!("{}: {name} output {pin_name} has a garbled max_transition", at(pin.line)))?;
                let expected = super::write::limit_text(super::write::max_capacitance(&written, limit)?);
                if pin.simple("max_capacitance") != Some(expected.as_str()) {
                    bail!("{}: {name} output {pin_name} has max_capacitance {} and its tables give {expected}", at(pin.line), pin.simple("max_capacitance").unwrap_or("missing"));
                }
            }
        }
        for (group, present) in tables.groups.iter().zip(found) {
            if !present && group.left_out(name, corner, listed)?.is_none() {
                bail!("{}: cell {name} lacks {} of {}, which signoff/pending does not leave out", at(cell.line), group.label(), csv.display());
            }
        }
    }
    if let Some(missing) = cells.iter().find(|c| !seen.contains(c)) {
        bail!("library {} lacks cell {missing}", library.display());
    }
    Ok(compared)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "/* a comment\n over two lines */\nlibrary (\"lib\") {\n    time_unit : \"1ns\";\n    capacitive_load_unit (1, \"pf\");\n    cell (\"c\") {\n        area : 3.75;\n        pin (\"Y\") {\n            timing () {\n                related_pin : \"A\";\n                values (\"1, 2\", \\\n                    \"3, 4\");\n            }\n        }\n    }\n}\n";

    #[test]
    fn groups_attributes_and_lines_are_read() {
        let library = parse(TEXT).unwrap();
        assert_eq!((library.args.clone(), library.line), (vec!["lib".to_string()], 3));
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), ["1", "pf"]);
        let cell = library.groups("cell").next().unwrap();
        assert_eq!((cell.simple("area"), cell.line), (Some("3.75"), 6));
        let timing = cell.groups("pin").next().unwrap().groups("timing").next().unwrap();
        assert!(timing.args.is_empty());
        assert_eq!(numbers(timing, "values").unwrap(), vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
    }

    #[test]
    fn a_continuation_may_end_a_windows_line() {
        let library = parse(&TEXT.replace("\\\n", "\\\r\n")).unwrap();
        let timing = library.groups("cell").next().unwrap().groups("pin").next().unwrap().groups("timing").next().unwrap();
        assert_eq!(numbers(timing, "values").unwrap(), vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
    }

    #[test]
    fn garbled_or_cut_short_files_fail_with_their_line() {
        for (text, message) in [
            (TEXT.replace("area : 3.75;", "area 3.75;"), "line 7"),
            (TEXT.replace("time_unit : \"1ns\";", "time_unit : \"1ns\""), "line 5"),
            (TEXT[..TEXT.len() - 3].to_string(), "ends inside a group"),
            (format!("{TEXT}cell (\"d\") {{ }}\n"), "follows the library group"),
            (format!("{TEXT}/* trailing"), "line 17: a comment is not closed"),
            (TEXT.replace("\"1ns\"", "\"1ns"), "line 4: a quoted string is not closed"),
            (TEXT.replace("library", "libary"), "not a library group"),
            (TEXT.replace("\"1, 2\", \\\n", "\"1, 2\", \\ \n"), "line 11: a backslash that does not end its line"),
        ] {
            let err = format!("{:#}", parse(&text).unwrap_err());
            assert!(err.contains(message), "{message}: {err}");
        }
        let library = parse(&TEXT.replace("\"3, 4\"", "\"3, x\"")).unwrap();
        let timing = library.groups("cell").next().unwrap().groups("pin").next().unwrap().groups("timing").next().unwrap();
        assert!(format!("{:#}", numbers(timing, "values").unwrap_err()).contains("\"x\", not a number"));
        assert!(format!("{:#}", numbers(timing, "index_1").unwrap_err()).contains("has no index_1"));
    }
}
