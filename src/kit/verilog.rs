// Cell functions from the PDK's Verilog

use anyhow::{Context, Result, anyhow, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_while},
    character::complete::{char, multispace0, multispace1, satisfy},
    combinator::{all_consuming, opt, recognize},
    multi::separated_list1,
    sequence::{delimited, pair, terminated},
};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::kit::{Cell, Kit, Sense, pdk_root};

// Read each cell as defined under FUNCTIONAL without USE_POWER_PINS, the one copy with neither power pins nor specify block.
const DEFINES: [&str; 1] = ["FUNCTIONAL"];

/// The cell models and UDPs of one library, with the inactive `ifdef branches blanked.
pub struct Verilog {
    library: String,
    cells: Source,
    primitives: Source,
}

struct Source {
    name: String,
    text: String,
}

/// One cell's gates, in the order the file gives them.
#[derive(Clone, Debug)]
pub struct Module {
    pub name: String,
    /// Input pins in port-list order.
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    gates: Vec<Gate>,
}

#[derive(Clone, Debug)]
struct Gate {
    kind: Kind,
    at: String,
    output: String,
    inputs: Vec<String>,
}

#[derive(Clone, Debug)]
enum Kind {
    And,
    Nand,
    Or,
    Nor,
    Xor,
    Xnor,
    Not,
    Buf,
    Udp(Udp),
}

#[derive(Clone, Debug)]
struct Udp {
    name: String,
    rows: Vec<(Vec<char>, char)>,
}

/// One `module` or `primitive` split at its semicolons, with the table taken out.
struct Definition {
    ports: Vec<String>,
    statements: Vec<(String, String)>,
    table: Option<(usize, String)>,
}

fn word(input: &str) -> IResult<&str, &str> {
    let head = satisfy(|c| c.is_ascii_alphabetic() || c == '_');
    recognize(pair(head, take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '$'))).parse(input)
}

fn words(input: &str) -> IResult<&str, Vec<&str>> {
    separated_list1((multispace0, char(','), multispace0), word).parse(input)
}

fn port_list(input: &str) -> IResult<&str, Vec<&str>> {
    delimited((char('('), multispace0), words, (multispace0, char(')'))).parse(input)
}

fn header(input: &str) -> IResult<&str, (&str, Vec<&str>)> {
    let keyword = alt((tag("module"), tag("primitive")));
    let (rest, (_, _, name, _, ports)) = all_consuming((keyword, multispace1, word, multispace0, port_list)).parse(input)?;
    Ok((rest, (name, ports)))
}

fn declaration(input: &str) -> IResult<&str, (&str, Vec<&str>)> {
    let keyword = alt((tag("input"), tag("output"), tag("wire"), tag("supply0"), tag("supply1"), tag("reg")));
    let (rest, (keyword, _, names)) = all_consuming((keyword, multispace1, words)).parse(input)?;
    Ok((rest, (keyword, names)))
}

// `type [name] (output, input, ...)`
fn instance(input: &str) -> IResult<&str, (&str, Vec<&str>)> {
    let (rest, (kind, _, _, nets)) = all_consuming((word, multispace0, opt(terminated(word, multispace0)), port_list)).parse(input)?;
    Ok((rest, (kind, nets)))
}

fn is_word_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '$'
}

fn find_word(text: &str, target: &str, from: usize) -> Option<usize> {
    text[from..].match_indices(target).map(|(at, _)| from + at).find(|&at| {
        let before = text[..at].chars().next_back().is_none_or(|c| !is_word_char(c));
        let after = text[at + target.len()..].chars().next().is_none_or(|c| !is_word_char(c));
        before && after
    })
}

fn line_of(text: &str, offset: usize) -> usize {
    1 + text[..offset].matches('\n').count()
}

// Blank comments, keeping every newline so that line numbers hold
fn strip_comments(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match (c, chars.peek()) {
            ('/', Some('/')) => {
                while chars.peek().is_some_and(|&c| c != '\n') {
                    chars.next();
                }
            }
            ('/', Some('*')) => {
                chars.next();
                let mut last = ' ';
                for c in chars.by_ref() {
                    if c == '\n' {
                        out.push('\n');
                    }
                    if last == '*' && c == '/' {
                        break;
                    }
                    last = c;
                }
            }
            _ => out.push(c),
        }
    }
    out
}

// Keep the lines of the active `ifdef branches
fn preprocess(text: &str, source: &str) -> Result<String> {
    let mut defined: BTreeSet<&str> = DEFINES.into_iter().collect();
    let mut branches: Vec<bool> = Vec::new();
    let mut out = String::with_capacity(text.len());
    for (index, line) in text.lines().enumerate() {
        let active = branches.iter().all(|&taken| taken);
        let Some(directive) = line.trim_start().strip_prefix('`') else {
            out.push_str(if active { line } else { "" });
            out.push('\n');
            continue;
        };
        let mut parts = directive.split_whitespace();
        match (parts.next(), parts.next()) {
            (Some("ifdef"), Some(name)) => branches.push(defined.contains(name)),
            (Some("ifndef"), Some(name)) => branches.push(!defined.contains(name)),
            (Some("else"), _) => match branches.last_mut() {
                Some(taken) => *taken = !*taken,
                None => bail!("{source}:{}: `else without `ifdef", index + 1),
            },
            (Some("endif"), _) => {
                branches.pop().with_context(|| format!("{source}:{}: `endif without `ifdef", index + 1))?;
            }
            (Some("define"), Some(name)) if active => {
                defined.insert(name);
            }
            (Some("elsif" | "include" | "undef"), _) => bail!("{source}:{}: `{directive} is not supported", index + 1),
            _ => {}
        }
        out.push('\n');
    }
    if !branches.is_empty() {
        bail!("{source}: {} `ifdef blocks are never closed", branches.len());
    }
    Ok(out)
}

impl Source {
    fn new(name: String, text: &str) -> Result<Source> {
        let text = preprocess(&strip_comments(text), &name)?;
        Ok(Source { name, text })
    }

    // Find the one definition of a module or primitive in the active text
    fn definition(&self, keyword: &str, name: &str) -> Result<Option<Definition>> {
        let text = &self.text;
        let mut starts = Vec::new();
        let mut from = 0;
        while let Some(at) = find_word(text, keyword, from) {
            from = at + keyword.len();
            if word(text[from..].trim_start()).is_ok_and(|(_, found)| found == name) {
                starts.push(at);
            }
        }
        let start = match starts[..] {
            [] => return Ok(None),
            [start] => start,
            _ => bail!("{}: {keyword} {name} is defined {} times in the branch that is read", self.name, starts.len()),
        };
        let first_line = line_of(text, start);
        let end = find_word(text, &format!("end{keyword}"), start)
            .with_context(|| format!("{}:{first_line}: {keyword} {name} has no end{keyword}", self.name))?;
        let mut body = text[start..end].to_string();

        // Take out the table and blank any specify block
        let mut table = None;
        for (open, close) in [("specify", "endspecify"), ("table", "endtable")] {
            while let Some(at) = find_word(&body, open, 0) {
                let stop = find_word(&body, close, at).with_context(|| format!("{}:{}: {open} has no {close}", self.name, first_line + line_of(&body, at) - 1))?;
                if open == "table" {
                    table = Some((first_line + line_of(&body, at) - 1, body[at + open.len()..stop].to_string()));
                }
                let blank: String = body[at..stop + close.len()].chars().map(|c| if c == '\n' { '\n' } else { ' ' }).collect();
                body.replace_range(at..stop + close.len(), &blank);
            }
        }

        // Split at semicolons
        let mut statements = Vec::new();
        let mut offset = 0;
        for piece in body.split_inclusive(';') {
            let at = format!("{}:{}", self.name, first_line + line_of(&body, offset + piece.len() - piece.trim_start().len()) - 1);
            offset += piece.len();
            match piece.strip_suffix(';') {
                Some(statement) => statements.push((at, statement.trim().to_string())),
                None if piece.trim().is_empty() => {}
                None => bail!("{at}: statement has no semicolon: {:?}", piece.trim()),
            }
        }
        let (at, first) = statements.first().cloned().with_context(|| format!("{}:{first_line}: {keyword} {name} is empty", self.name))?;
        let (_, (_, ports)) = header(&first).map_err(|_| anyhow!("{at}: garbled {keyword} header {first:?}"))?;
        Ok(Some(Definition { ports: ports.into_iter().map(String::from).collect(), statements: statements[1..].to_vec(), table }))
    }
}

impl Verilog {
    /// Read the kit's cell models and UDPs below PDK_ROOT.
    pub fn load(kit: &Kit) -> Result<Verilog> {
        let root = pdk_root()?;
        Verilog::read(&kit.library.name, &root.join(&kit.library.verilog), &root.join(&kit.library.primitives))
    }

    pub fn read(library: &str, cells: &Path, primitives: &Path) -> Result<Verilog> {
        let read = |path: &Path| {
            if !path.is_file() {
                bail!("Verilog file {} is missing", path.display());
            }
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))
        };
        let cells = Source::new(cells.display().to_string(), &read(cells)?)?;
        let primitives = Source::new(primitives.display().to_string(), &read(primitives)?)?;
        Ok(Verilog { library: library.to_string(), cells, primitives })
    }

    /// Read models from text, as a test does.
    pub fn parse(library: &str, cells: &str, primitives: &str) -> Result<Verilog> {
        Ok(Verilog { library: library.to_string(), cells: Source::new("cells".into(), cells)?, primitives: Source::new("primitives".into(), primitives)? })
    }

    /// The functional model of one cell, named as in the kit (`mux2i_1`).
    pub fn module(&self, cell: &str) -> Result<Module> {
        let name = format!("{}__{cell}", self.library);
        let definition = self.cells.definition("module", &name)?.with_context(|| format!("unknown cell {cell}: {} has no module {name}", self.cells.name))?;

        // Sort declarations from gates
        let mut inputs = BTreeSet::new();
        let mut outputs = BTreeSet::new();
        let mut gates = Vec::new();
        for (at, statement) in &definition.statements {
            if let Ok((_, (keyword, names))) = declaration(statement) {
                match keyword {
                    "input" => inputs.extend(names.into_iter().map(String::from)),
                    "output" => outputs.extend(names.into_iter().map(String::from)),
                    "reg" => bail!("{at}: module {name} holds a reg, which is not a gate"),
                    _ => {}
                }
                continue;
            }
            let (_, (kind, nets)) = instance(statement).map_err(|_| anyhow!("{at}: garbled statement in module {name}: {statement:?}"))?;
            let kind = self.kind(kind, at)?;
            let arity = match &kind {
                Kind::Not | Kind::Buf => Some(1),
                Kind::Udp(udp) => Some(udp.rows[0].0.len()),
                _ => None,
            };
            if nets.len() < 2 || arity.is_some_and(|count| count != nets.len() - 1) {
                bail!("{at}: gate has {} inputs, which does not fit its type", nets.len() - 1);
            }
            gates.push(Gate { kind, at: at.clone(), output: nets[0].to_string(), inputs: nets[1..].iter().map(|n| n.to_string()).collect() });
        }
        if let Some(port) = definition.ports.iter().find(|port| !inputs.contains(*port) && !outputs.contains(*port)) {
            bail!("{}: port {port} of module {name} is neither input nor output", self.cells.name);
        }
        if let Some(net) = inputs.iter().chain(&outputs).find(|net| !definition.ports.contains(net)) {
            bail!("{}: {net} of module {name} is declared as a port but is not in the port list", self.cells.name);
        }

        // Gates are evaluated in file order, which the PDK's models follow, so a gate that reads a net
        // ahead of its driver is refused rather than sorted.
        let mut driven: BTreeSet<&str> = inputs.iter().map(String::as_str).collect();
        for gate in &gates {
            if let Some(net) = gate.inputs.iter().find(|net| !driven.contains(net.as_str())) {
                bail!("{}: net {net} is read before it is driven", gate.at);
            }
            if !driven.insert(&gate.output) {
                bail!("{}: net {} already has a driver", gate.at, gate.output);
            }
        }
        if let Some(output) = outputs.iter().find(|output| !driven.contains(output.as_str())) {
            bail!("{}: output {output} of module {name} is never driven", self.cells.name);
        }

        let inputs = definition.ports.iter().filter(|port| inputs.contains(*port)).cloned().collect();
        let outputs = definition.ports.iter().filter(|port| outputs.contains(*port)).cloned().collect();
        Ok(Module { name, inputs, outputs, gates })
    }

    fn kind(&self, name: &str, at: &str) -> Result<Kind> {
        Ok(match name {
            "and" => Kind::And,
            "nand" => Kind::Nand,
            "or" => Kind::Or,
            "nor" => Kind::Nor,
            "xor" => Kind::Xor,
            "xnor" => Kind::Xnor,
            "not" => Kind::Not,
            "buf" => Kind::Buf,
            _ => match self.udp(name)? {
                Some(udp) => Kind::Udp(udp),
                None if name.contains("__udp_") => bail!("{at}: UDP {name} is missing from {}", self.primitives.name),
                None => bail!("{at}: unknown gate type {name}"),
            },
        })
    }

    // Read the table of a combinational UDP
    fn udp(&self, name: &str) -> Result<Option<Udp>> {
        let Some(definition) = self.primitives.definition("primitive", name)? else {
            return Ok(None);
        };
        let port = |statement: &String| declaration(statement).is_ok_and(|(_, (keyword, _))| keyword == "input" || keyword == "output");
        if let Some((at, _)) = definition.statements.iter().find(|(_, statement)| !port(statement)) {
            bail!("{at}: UDP {name} is sequential or garbled, and only combinational tables are read");
        }
        let (mut line, table) = definition.table.with_context(|| format!("{}: UDP {name} has no table", self.primitives.name))?;
        let mut rows = Vec::new();
        for piece in table.split_inclusive(';') {
            let at = format!("{}:{}", self.primitives.name, line + piece.trim_end().matches('\n').count());
            line += piece.matches('\n').count();
            let Some(row) = piece.strip_suffix(';') else {
                if piece.trim().is_empty() {
                    continue;
                }
                bail!("{at}: UDP {name} row has no semicolon");
            };
            let fields: Vec<&str> = row.split(':').collect();
            let [levels, output] = fields[..] else {
                bail!("{at}: UDP {name} row {:?} is not combinational", row.trim());
            };
            let levels: Vec<char> = levels.chars().filter(|c| !c.is_whitespace()).map(|c| c.to_ascii_lowercase()).collect();
            let output = output.trim().to_ascii_lowercase();
            if levels.len() != definition.ports.len() - 1 || levels.iter().any(|c| !"01x?b".contains(*c)) || !["0", "1", "x"].contains(&output.as_str()) {
                bail!("{at}: UDP {name} row {:?} is garbled", row.trim());
            }
            rows.push((levels, output.chars().next().unwrap_or('x')));
        }
        if rows.is_empty() {
            bail!("{}: UDP {name} has an empty table", self.primitives.name);
        }
        Ok(Some(Udp { name: name.to_string(), rows }))
    }
}

impl Kind {
    fn eval(&self, levels: &[bool]) -> Result<bool> {
        let ones = levels.iter().filter(|&&level| level).count();
        Ok(match self {
            Kind::And => ones == levels.len(),
            Kind::Nand => ones != levels.len(),
            Kind::Or => ones > 0,
            Kind::Nor => ones == 0,
            Kind::Xor => ones % 2 == 1,
            Kind::Xnor => ones % 2 == 0,
            Kind::Buf => levels[0],
            Kind::Not => !levels[0],
            Kind::Udp(udp) => udp.eval(levels)?,
        })
    }
}

impl Udp {
    // The first matching row wins; no match gives x, which is refused
    fn eval(&self, levels: &[bool]) -> Result<bool> {
        let pattern: String = levels.iter().map(|&level| if level { '1' } else { '0' }).collect();
        let matches = |symbols: &Vec<char>| symbols.iter().zip(levels).all(|(symbol, &level)| matches!((symbol, level), ('?' | 'b', _) | ('1', true) | ('0', false)));
        match self.rows.iter().find(|(symbols, _)| matches(symbols)) {
            Some((_, '0')) => Ok(false),
            Some((_, '1')) => Ok(true),
            Some(_) => bail!("UDP {} gives x for inputs {pattern}", self.name),
            None => bail!("UDP {} has no row for inputs {pattern}, so its output is x", self.name),
        }
    }
}

fn states(side: &BTreeMap<String, u8>) -> String {
    side.iter().map(|(pin, level)| format!("{pin}={level}")).collect::<Vec<_>>().join(" ")
}

impl Module {
    /// The level of one output with every input at 0 or 1.
    pub fn level(&self, levels: &BTreeMap<String, u8>, output: &str) -> Result<u8> {
        if !self.outputs.iter().any(|name| name == output) {
            bail!("module {} has no output {output}", self.name);
        }
        for input in &self.inputs {
            match levels.get(input) {
                Some(0 | 1) => {}
                Some(level) => bail!("input {input} of module {} is set to {level}, which is not 0 or 1", self.name),
                None => bail!("input {input} of module {} has no level", self.name),
            }
        }
        if let Some(extra) = levels.keys().find(|name| !self.inputs.contains(name)) {
            bail!("module {} has no input {extra}", self.name);
        }

        let mut nets: BTreeMap<&str, bool> = levels.iter().map(|(name, &level)| (name.as_str(), level == 1)).collect();
        for gate in &self.gates {
            let inputs: Vec<bool> = gate.inputs.iter().map(|net| nets[net.as_str()]).collect();
            let level = gate.kind.eval(&inputs).with_context(|| format!("{}: evaluating module {}", gate.at, self.name))?;
            nets.insert(&gate.output, level);
        }
        Ok(u8::from(nets[output]))
    }

    /// The level of one output for every input vector, the vector read with the first input in port
    /// order as its most significant bit.
    pub fn truth_table(&self, output: &str) -> Result<Vec<bool>> {
        let count = self.inputs.len();
        if count == 0 || count > crate::kit::function::MOST_INPUTS {
            bail!("module {} has {count} inputs; a function is written for 1 to {}", self.name, crate::kit::function::MOST_INPUTS);
        }
        let mut ones = Vec::with_capacity(1 << count);
        for vector in 0..1u32 << count {
            let levels: BTreeMap<String, u8> = self.inputs.iter().enumerate().map(|(k, name)| (name.clone(), u8::from(vector & (1 << (count - 1 - k)) != 0))).collect();
            ones.push(self.level(&levels, output)? == 1);
        }
        Ok(ones)
    }

    /// The Liberty `function` of one output, from the truth table over the inputs in port order.
    pub fn function(&self, output: &str) -> Result<String> {
        crate::kit::function::function(&self.inputs, &self.truth_table(output)?)
    }

    /// Check a cell's arcs against this function. Every arc must switch the output with the sense it
    /// names, and every side state that lets an input switch the output must have its arc.
    pub fn check_arcs(&self, cell: &Cell) -> Result<()> {
        cell.check_arcs(&self.inputs)?;
        let output = &cell.output;
        let swing = |pin: &str, side: &BTreeMap<String, u8>| -> Result<(u8, u8)> {
            let mut levels = side.clone();
            levels.insert(pin.to_string(), 0);
            let low = self.level(&levels, output)?;
            levels.insert(pin.to_string(), 1);
            Ok((low, self.level(&levels, output)?))
        };

        // Check each listed arc
        for arc in &cell.arcs {
            let label = cell.arc_label(arc);
            let (low, high) = swing(&arc.pin, &arc.side)?;
            if low == high {
                bail!("cell {} arc {label}: {output} stays at {low} while {} switches, so {} does not sensitise it", cell.name, arc.pin, states(&arc.side));
            }
            let sense = if high == 1 { Sense::Positive } else { Sense::Negative };
            if sense != arc.sense {
                bail!("cell {} arc {label} is listed as {}, but {name} makes it {}", cell.name, arc.sense.liberty(), sense.liberty(), name = self.name);
            }
        }

        // Look for sensitising side states with no arc
        for pin in &self.inputs {
            let others: Vec<&String> = self.inputs.iter().filter(|other| *other != pin).collect();
            for code in 0..1u32 << others.len() {
                let side: BTreeMap<String, u8> = others.iter().enumerate().map(|(bit, name)| (name.to_string(), ((code >> bit) & 1) as u8)).collect();
                let (low, high) = swing(pin, &side)?;
                if low != high && !cell.arcs.iter().any(|arc| arc.pin == *pin && arc.side == side) {
                    bail!("cell {} has no arc for {pin} with {}, which switches {output}", cell.name, states(&side));
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PRIMITIVES: &str = "
`ifdef NO_PRIMITIVES
`else
primitive nokit__udp_maj3 (X, A, B, C);
    output X;
    input A, B, C;
    table
     // A B C : X
        0 0 ? : 0 ;
        1 1 ? : 1 ;
        0 ? 0 : 0 ;
        1 ? 1 : 1 ;
        ? 0 0 : 0 ;
        ? 1 1 : 1 ;
    endtable
endprimitive

primitive nokit__udp_half (Y, A, B);
    output Y;
    input A, B;
    table
        1 ? : 1 ;
        0 1 : 0 ;
    endtable
endprimitive

primitive nokit__udp_latch (Q, D, G);
    output Q;
    input D, G;
    reg Q;
    table
        ? 0 : ? : - ;
        0 1 : ? : 0 ;
    endtable
endprimitive
`endif
";

    // Each branch of the usual layout holds its own copy of the cell
    const CELLS: &str = "
`ifndef NOKIT__MAJ3_1_V
`define NOKIT__MAJ3_1_V
`ifdef USE_POWER_PINS
module nokit__maj3_1 (X, A, B, C, VPWR, VGND);
    output X;
    input A, B, C, VPWR, VGND;
    buf buf0 (X, A);
endmodule
`else  // USE_POWER_PINS
`ifdef FUNCTIONAL
module nokit__maj3_1 (
    X,
    A,
    B,
    C
);
    output X;
    input  C;
    input  A;
    input  B;
    wire maj0_out, not0_out;

    /* Name Output Other arguments */
    nokit__udp_maj3 maj0 (maj0_out, A, B, C);
    not not0 (not0_out, maj0_out);
    not (X, not0_out);
endmodule
`else  // FUNCTIONAL
module nokit__maj3_1 (X, A, B, C);
    output X;
    input A, B, C;
    supply1 VPWR;
    buf buf0 (X, B);
specify
    (A => X) = (0:0:0,0:0:0);
endspecify
endmodule
`endif // FUNCTIONAL
`endif // USE_POWER_PINS
`endif
";

    fn levels(pins: &[&str], code: u32) -> BTreeMap<String, u8> {
        pins.iter().enumerate().map(|(bit, pin)| (pin.to_string(), ((code >> bit) & 1) as u8)).collect()
    }

    // A two-input cell around the given gates
    fn cell(gates: &str) -> Result<Module> {
        let text = format!("module nokit__cell_1 (Y, A, B);\n    output Y;\n    input A, B;\n    wire first, second;\n{gates}\nendmodule\n");
        Verilog::parse("nokit", &text, PRIMITIVES)?.module("cell_1")
    }

    #[test]
    fn functional_branch_drives_the_udp() {
        let module = Verilog::parse("nokit", CELLS, PRIMITIVES).unwrap().module("maj3_1").unwrap();
        assert_eq!(module.inputs, ["A", "B", "C"]);
        for code in 0..8u32 {
            let expected = u8::from(code.count_ones() >= 2);
            assert_eq!(module.level(&levels(&["A", "B", "C"], code), "X").unwrap(), expected, "inputs {code:03b}");
        }
    }

    #[test]
    fn primitive_gates_evaluate() {
        let module = cell("    and and0 (first, A, B);\n    xnor xnor0 (second, first, B);\n    nor nor0 (Y, second, A);").unwrap();
        let table: Vec<u8> = (0..4).map(|code| module.level(&levels(&["A", "B"], code), "Y").unwrap()).collect();
        assert_eq!(table, [0, 0, 1, 0]);
    }

    #[test]
    fn udp_row_with_no_match_fails() {
        let module = cell("    nokit__udp_half half0 (Y, A, B);").unwrap();
        assert_eq!(module.level(&levels(&["A", "B"], 1), "Y").unwrap(), 1);
        let err = format!("{:#}", module.level(&levels(&["A", "B"], 0), "Y").unwrap_err());
        assert!(err.contains("no row for inputs 00"), "{err}");
    }

    #[test]
    fn garbled_line_fails() {
        let err = cell("    nand nand0 (Y, A B);").unwrap_err().to_string();
        assert!(err.contains("cells:5: garbled statement"), "{err}");
        let err = cell("    nand nand0 (Y, A, B)").unwrap_err().to_string();
        assert!(err.contains("no semicolon"), "{err}");
    }

    #[test]
    fn unknown_gate_type_fails() {
        let err = cell("    nandx nand0 (Y, A, B);").unwrap_err().to_string();
        assert!(err.contains("unknown gate type nandx"), "{err}");
        let err = cell("    nokit__udp_none none0 (Y, A, B);").unwrap_err().to_string();
        assert!(err.contains("UDP nokit__udp_none is missing"), "{err}");
        let err = cell("    nokit__udp_latch latch0 (Y, A, B);").unwrap_err().to_string();
        assert!(err.contains("sequential"), "{err}");
        let err = cell("    not not0 (Y, A, B);").unwrap_err().to_string();
        assert!(err.contains("2 inputs"), "{err}");
    }

    #[test]
    fn net_read_before_driven_fails() {
        let err = cell("    buf buf0 (Y, first);\n    and and0 (first, A, B);").unwrap_err().to_string();
        assert!(err.contains("net first is read before it is driven"), "{err}");
        let err = cell("    and and0 (second, A, B);").unwrap_err().to_string();
        assert!(err.contains("output Y of module nokit__cell_1 is never driven"), "{err}");
        let err = cell("    input D;\n    and and0 (Y, A, D);").unwrap_err().to_string();
        assert!(err.contains("D of module nokit__cell_1 is declared as a port"), "{err}");
    }

    #[test]
    fn unknown_cell_and_bad_levels_fail() {
        let verilog = Verilog::parse("nokit", CELLS, PRIMITIVES).unwrap();
        assert!(verilog.module("maj5_1").unwrap_err().to_string().contains("unknown cell maj5_1"));
        let module = verilog.module("maj3_1").unwrap();
        assert!(module.level(&levels(&["A", "B"], 0), "X").unwrap_err().to_string().contains("C of module nokit__maj3_1 has no level"));
        assert!(module.level(&levels(&["A", "B", "C", "D"], 0), "X").is_err());
        assert!(module.level(&levels(&["A", "B", "C"], 0), "Y").is_err());
    }
}
