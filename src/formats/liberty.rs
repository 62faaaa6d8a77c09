use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while1};
use nom::character::complete::{char, space0};
use nom::combinator::all_consuming;
use nom::multi::separated_list1;
use nom::number::complete::double;
use nom::sequence::delimited;
use nom::{IResult, Parser};

use crate::simulate::decks::{self, Edge};

// kit library of a corner
pub fn name(corner: &str) -> Result<&'static str, String> {
    match corner {
        "tt" => Ok("sky130_fd_sc_hd__tt_025C_1v80"),
        "ss" => Ok("sky130_fd_sc_hd__ss_100C_1v60"),
        "ff" => Ok("sky130_fd_sc_hd__ff_n40C_1v95"),
        other => Err(format!("corner {other} has no Liberty; it is not one of tt, ss, ff")),
    }
}

pub fn path(corner: &str) -> Result<PathBuf, String> {
    let path = decks::pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/lib").join(format!("{}.lib", name(corner)?));
    if !path.exists() {
        return Err(format!("{}: not found", path.display()));
    }
    Ok(path)
}

// supply shares, by edge
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input: [f64; 2],
    pub output: [f64; 2],
    pub slew_lower: [f64; 2],
    pub slew_upper: [f64; 2],
    pub slew_derate: f64,
}

fn by_edge(pair: &[f64; 2], edge: Edge) -> f64 {
    match edge {
        Edge::Rise => pair[0],
        Edge::Fall => pair[1],
    }
}

impl Thresholds {
    pub fn input(&self, edge: Edge) -> f64 {
        by_edge(&self.input, edge)
    }

    pub fn output(&self, edge: Edge) -> f64 {
        by_edge(&self.output, edge)
    }

    pub fn slew_lower(&self, edge: Edge) -> f64 {
        by_edge(&self.slew_lower, edge)
    }

    pub fn slew_upper(&self, edge: Edge) -> f64 {
        by_edge(&self.slew_upper, edge)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub origin: String,
    // seconds a unit
    pub time_unit: f64,
    // farads a unit
    pub capacitance_unit: f64,
    pub nominal_voltage: f64,
    pub nominal_temperature: f64,
    pub thresholds: Thresholds,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl TableKind {
    pub const ALL: [TableKind; 4] = [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];

    pub fn name(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }

    pub fn delay(edge: Edge) -> TableKind {
        match edge {
            Edge::Rise => TableKind::CellRise,
            Edge::Fall => TableKind::CellFall,
        }
    }

    pub fn transition(edge: Edge) -> TableKind {
        match edge {
            Edge::Rise => TableKind::RiseTransition,
            Edge::Fall => TableKind::FallTransition,
        }
    }
}

// rows by transition, columns by load
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub template: String,
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    // line of the group
    pub line: usize,
}

impl Table {
    pub fn at(&self, transition: usize, load: usize) -> Result<f64, String> {
        self.values
            .get(transition)
            .and_then(|row| row.get(load))
            .copied()
            .ok_or_else(|| format!("table at line {} has no point ({}, {})", self.line, transition + 1, load + 1))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub timing_sense: String,
    pub timing_type: String,
    pub tables: BTreeMap<TableKind, Table>,
    pub line: usize,
}

impl Arc {
    pub fn table(&self, kind: TableKind) -> Result<&Table, String> {
        self.tables.get(&kind).ok_or_else(|| format!("timing group at line {} has no {}", self.line, kind.name()))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub arcs: Vec<Arc>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub origin: String,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn arc(&self, output: &str, related: &str) -> Result<&Arc, String> {
        let pin = self.pins.iter().find(|p| p.name == output).ok_or_else(|| format!("{}: cell {} has no pin {output}", self.origin, self.name))?;
        let arcs: Vec<&Arc> = pin.arcs.iter().filter(|a| a.related_pin == related && a.timing_type == "combinational").collect();
        match arcs.as_slice() {
            [arc] => Ok(arc),
            [] => Err(format!("{}: cell {} pin {output} has no combinational timing group from {related}", self.origin, self.name)),
            _ => Err(format!("{}: cell {} pin {output} has {} combinational timing groups from {related}", self.origin, self.name, arcs.len())),
        }
    }
}

struct Arg<'a> {
    text: &'a str,
    at: usize,
}

struct Attribute<'a> {
    name: &'a str,
    value: &'a str,
    at: usize,
}

struct Complex<'a> {
    name: &'a str,
    args: Vec<Arg<'a>>,
    at: usize,
}

#[derive(Default)]
struct Group<'a> {
    name: &'a str,
    args: Vec<Arg<'a>>,
    at: usize,
    attributes: Vec<Attribute<'a>>,
    complex: Vec<Complex<'a>>,
    groups: Vec<Group<'a>>,
}

impl<'a> Group<'a> {
    fn argument(&self) -> &'a str {
        self.args.first().map(|a| a.text).unwrap_or("")
    }

    fn attribute(&self, name: &str) -> Option<&Attribute<'a>> {
        self.attributes.iter().find(|a| a.name == name)
    }

    fn complex(&self, name: &str) -> Option<&Complex<'a>> {
        self.complex.iter().find(|c| c.name == name)
    }
}

// byte offset and reason
type Failure = (usize, String);

struct Reader<'a> {
    text: &'a str,
    cells: &'a [&'a str],
}

impl<'a> Reader<'a> {
    fn offset(&self, rest: &str) -> usize {
        self.text.len() - rest.len()
    }

    // white space, comments, continuations
    fn space(&self, mut input: &'a str) -> Result<&'a str, Failure> {
        loop {
            let trimmed = input.trim_start();
            if let Some(after) = trimmed.strip_prefix("/*") {
                let end = after.find("*/").ok_or_else(|| (self.offset(trimmed), "comment is not closed".to_string()))?;
                input = &after[end + 2..];
            } else if let Some(after) = trimmed.strip_prefix('\\') {
                input = after;
            } else {
                return Ok(trimmed);
            }
        }
    }

    fn name(&self, input: &'a str) -> Result<(&'a str, &'a str), Failure> {
        let parsed: IResult<&str, &str> = take_while1(|c: char| c.is_ascii_alphanumeric() || "_.-+[]!".contains(c)).parse(input);
        parsed.map_err(|_| (self.offset(input), format!("expected a name, found {}", first_words(input))))
    }

    fn quoted(&self, input: &'a str) -> Option<Result<(&'a str, &'a str), Failure>> {
        let parsed: IResult<&str, &str> = delimited(char('"'), take_until("\""), char('"')).parse(input);
        match parsed {
            Ok(found) => Some(Ok(found)),
            Err(_) if input.starts_with('"') => Some(Err((self.offset(input), "string is not closed".to_string()))),
            Err(_) => None,
        }
    }

    fn args(&self, mut input: &'a str) -> Result<(&'a str, Vec<Arg<'a>>), Failure> {
        let mut args = Vec::new();
        loop {
            input = self.space(input)?;
            if let Some(rest) = input.strip_prefix(')') {
                return Ok((rest, args));
            }
            let at = self.offset(input);
            let (rest, text) = match self.quoted(input) {
                Some(found) => found?,
                None => {
                    let bare: IResult<&str, &str> = take_while1(|c: char| !c.is_whitespace() && !",()\"{};".contains(c)).parse(input);
                    bare.map_err(|_| (at, format!("expected an argument or ), found {}", first_words(input))))?
                }
            };
            args.push(Arg { text: text.trim(), at });
            input = self.space(rest)?;
            if let Some(rest) = input.strip_prefix(',') {
                input = rest;
            } else if !input.starts_with(')') {
                return Err((self.offset(input), format!("expected , or ) after an argument, found {}", first_words(input))));
            }
        }
    }

    fn skip_body(&self, input: &'a str, opened: usize) -> Result<&'a str, Failure> {
        let mut depth = 1;
        let mut rest = input;
        while depth > 0 {
            let next = rest.find(['{', '}', '"', '/']).ok_or_else(|| (opened, "group is not closed".to_string()))?;
            let (found, after) = (rest.as_bytes()[next], &rest[next + 1..]);
            rest = match found {
                b'{' => {
                    depth += 1;
                    after
                }
                b'}' => {
                    depth -= 1;
                    after
                }
                b'"' => &after[after.find('"').ok_or_else(|| (self.offset(&rest[next..]), "string is not closed".to_string()))? + 1..],
                _ if after.starts_with('*') => &after[after.find("*/").ok_or_else(|| (self.offset(&rest[next..]), "comment is not closed".to_string()))? + 2..],
                _ => after,
            };
        }
        Ok(rest)
    }

    fn keep(&self, path: &[&str], name: &str, args: &[Arg]) -> bool {
        match (path, name) {
            ([], "library") => true,
            (["library"], "lu_table_template") => true,
            (["library"], "cell") => args.first().is_some_and(|a| self.cells.contains(&a.text)),
            (["library", "cell"], "pin") => true,
            (["library", "cell", "pin"], "timing") => true,
            (["library", "cell", "pin", "timing"], _) => true,
            _ => false,
        }
    }

    fn body(&self, mut input: &'a str, group: &mut Group<'a>, path: &mut Vec<&'a str>) -> Result<&'a str, Failure> {
        loop {
            input = self.space(input)?;
            if let Some(rest) = input.strip_prefix('}') {
                return Ok(rest);
            }
            if input.is_empty() {
                return Err((group.at, format!("group {} is not closed", group.name)));
            }
            input = self.statement(input, group, path)?;
        }
    }

    fn statement(&self, input: &'a str, parent: &mut Group<'a>, path: &mut Vec<&'a str>) -> Result<&'a str, Failure> {
        let at = self.offset(input);
        let (rest, name) = self.name(input)?;
        let rest = self.space(rest)?;
        if let Some(rest) = rest.strip_prefix(':') {
            let rest = self.space(rest)?;
            let (rest, value) = match self.quoted(rest) {
                Some(found) => found?,
                None => {
                    let end = rest.find([';', '\n', '}']).unwrap_or(rest.len());
                    (&rest[end..], rest[..end].trim())
                }
            };
            parent.attributes.push(Attribute { name, value, at });
            let rest = self.space(rest)?;
            return Ok(rest.strip_prefix(';').unwrap_or(rest));
        }
        let Some(rest) = rest.strip_prefix('(') else {
            return Err((self.offset(rest), format!("expected : or ( after {name}, found {}", first_words(rest))));
        };
        let (rest, args) = self.args(rest)?;
        let rest = self.space(rest)?;
        if let Some(rest) = rest.strip_prefix('{') {
            if !self.keep(path, name, &args) {
                return self.skip_body(rest, at);
            }
            let mut group = Group { name, args, at, ..Group::default() };
            path.push(name);
            let rest = self.body(rest, &mut group, path)?;
            path.pop();
            parent.groups.push(group);
            return Ok(rest);
        }
        parent.complex.push(Complex { name, args, at });
        Ok(rest.strip_prefix(';').unwrap_or(rest))
    }

    fn library(&self) -> Result<Group<'a>, Failure> {
        let mut top = Group::default();
        let mut path = Vec::new();
        let rest = self.statement(self.space(self.text)?, &mut top, &mut path)?;
        let rest = self.space(rest)?;
        if !rest.is_empty() {
            return Err((self.offset(rest), format!("text after the library group: {}", first_words(rest))));
        }
        match top.groups.pop() {
            Some(group) if group.name == "library" => Ok(group),
            _ => Err((0, "the file holds no library group".to_string())),
        }
    }
}

fn first_words(input: &str) -> String {
    let line = input.lines().next().unwrap_or("").trim();
    if line.is_empty() { "the end of the file".to_string() } else { format!("\"{}\"", line.chars().take(40).collect::<String>()) }
}

fn line_of(text: &str, offset: usize) -> usize {
    text.as_bytes()[..offset.min(text.len())].iter().filter(|&&b| b == b'\n').count() + 1
}

fn numbers(input: &str) -> IResult<&str, Vec<f64>> {
    all_consuming(delimited(space0, separated_list1((space0, char(','), space0), double), space0)).parse(input)
}

// such as 1ns, in seconds
fn time_unit(value: &str) -> Option<f64> {
    let parsed: IResult<&str, (f64, &str)> = (double, alt((tag("ps"), tag("ns"), tag("us")))).parse(value.trim());
    match parsed {
        Ok(("", (number, unit))) => Some(
            number
                * match unit {
                    "ps" => 1e-12,
                    "ns" => 1e-9,
                    _ => 1e-6,
                },
        ),
        _ => None,
    }
}

struct Interpreter<'a> {
    text: &'a str,
    origin: &'a str,
}

impl Interpreter<'_> {
    fn at(&self, offset: usize, message: impl std::fmt::Display) -> String {
        format!("{}:{}: {message}", self.origin, line_of(self.text, offset))
    }

    fn number(&self, group: &Group, name: &str) -> Result<f64, String> {
        let attribute = group.attribute(name).ok_or_else(|| self.at(group.at, format!("{} {} has no {name}", group.name, group.argument())))?;
        attribute.value.parse::<f64>().map_err(|_| self.at(attribute.at, format!("{name} {} is not a number", attribute.value)))
    }

    fn text(&self, group: &Group, name: &str) -> Result<String, String> {
        group.attribute(name).map(|a| a.value.to_string()).ok_or_else(|| self.at(group.at, format!("{} {} has no {name}", group.name, group.argument())))
    }

    fn share(&self, group: &Group, name: &str) -> Result<f64, String> {
        let percent = self.number(group, name)?;
        if !(percent > 0.0 && percent < 100.0) {
            let at = group.attribute(name).map(|a| a.at).unwrap_or(group.at);
            return Err(self.at(at, format!("{name} {percent} is not a percentage between 0 and 100")));
        }
        Ok(percent / 100.0)
    }

    fn library(&self, group: &Group) -> Result<Library, String> {
        let time = self.text(group, "time_unit")?;
        let time_unit = time_unit(&time).ok_or_else(|| self.at(group.attribute("time_unit").map(|a| a.at).unwrap_or(group.at), format!("time_unit {time} is not understood")))?;
        let load = group.complex("capacitive_load_unit").ok_or_else(|| self.at(group.at, "library has no capacitive_load_unit"))?;
        let capacitance_unit = match load.args.as_slice() {
            [value, unit] => {
                let value: f64 = value.text.parse().map_err(|_| self.at(load.at, format!("capacitive_load_unit value {} is not a number", value.text)))?;
                value
                    * match unit.text.to_ascii_lowercase().as_str() {
                        "pf" => 1e-12,
                        "ff" => 1e-15,
                        other => return Err(self.at(load.at, format!("capacitive_load_unit unit {other} is not pf or ff"))),
                    }
            }
            _ => return Err(self.at(load.at, "capacitive_load_unit needs a value and a unit")),
        };
        let pair = |stem: &str| -> Result<[f64; 2], String> { Ok([self.share(group, &format!("{stem}_rise"))?, self.share(group, &format!("{stem}_fall"))?]) };
        let thresholds = Thresholds {
            input: pair("input_threshold_pct")?,
            output: pair("output_threshold_pct")?,
            slew_lower: pair("slew_lower_threshold_pct")?,
            slew_upper: pair("slew_upper_threshold_pct")?,
            slew_derate: self.number(group, "slew_derate_from_library")?,
        };
        for edge in Edge::BOTH {
            if !(thresholds.slew_lower(edge) < thresholds.slew_upper(edge)) {
                return Err(self.at(group.at, format!("slew thresholds of the {} edge are not in order", edge.name())));
            }
        }
        if !(thresholds.slew_derate > 0.0) {
            return Err(self.at(group.at, "slew_derate_from_library is not above zero"));
        }
        Ok(Library {
            name: group.argument().to_string(),
            origin: self.origin.to_string(),
            time_unit,
            capacitance_unit,
            nominal_voltage: self.number(group, "nom_voltage")?,
            nominal_temperature: self.number(group, "nom_temperature")?,
            thresholds,
        })
    }

    fn list(&self, arg: &Arg) -> Result<Vec<f64>, String> {
        numbers(arg.text).map(|(_, values)| values).map_err(|_| self.at(arg.at, format!("cannot read the numbers \"{}\"", arg.text)))
    }

    fn index(&self, group: &Group, name: &str) -> Result<Option<Vec<f64>>, String> {
        match group.complex(name) {
            None => Ok(None),
            Some(complex) => match complex.args.as_slice() {
                [arg] => Ok(Some(self.list(arg)?)),
                _ => Err(self.at(complex.at, format!("{name} needs one quoted list"))),
            },
        }
    }

    fn table(&self, group: &Group, templates: &[Group]) -> Result<Table, String> {
        let name = group.argument();
        let template = templates.iter().find(|t| t.argument() == name).ok_or_else(|| self.at(group.at, format!("{} uses template {name}, which the library does not define", group.name)))?;
        let variable = |n: &str| template.attribute(n).map(|a| a.value);
        let transposed = match (variable("variable_1"), variable("variable_2")) {
            (Some("input_net_transition"), Some("total_output_net_capacitance")) => false,
            (Some("total_output_net_capacitance"), Some("input_net_transition")) => true,
            (first, second) => return Err(self.at(template.at, format!("template {name} has variables {first:?} and {second:?}, not input_net_transition and total_output_net_capacitance"))),
        };
        let index = |n: &str| -> Result<Vec<f64>, String> {
            match self.index(group, n)? {
                Some(values) => Ok(values),
                None => self.index(template, n)?.ok_or_else(|| self.at(group.at, format!("{} and its template {name} have no {n}", group.name))),
            }
        };
        let (first, second) = (index("index_1")?, index("index_2")?);
        let values = group.complex("values").ok_or_else(|| self.at(group.at, format!("{} has no values", group.name)))?;
        if values.args.len() != first.len() {
            return Err(self.at(values.at, format!("{} has {} rows of values for {} entries of index_1", group.name, values.args.len(), first.len())));
        }
        let mut rows = Vec::new();
        for arg in &values.args {
            let row = self.list(arg)?;
            if row.len() != second.len() {
                return Err(self.at(arg.at, format!("{} row has {} values for {} entries of index_2", group.name, row.len(), second.len())));
            }
            rows.push(row);
        }
        let (transitions, loads, values) = if transposed {
            let columns = (0..second.len()).map(|j| rows.iter().map(|row| row[j]).collect()).collect();
            (second, first, columns)
        } else {
            (first, second, rows)
        };
        Ok(Table { template: name.to_string(), transitions, loads, values, line: line_of(self.text, group.at) })
    }

    fn cell(&self, group: &Group, templates: &[Group]) -> Result<Cell, String> {
        let mut pins = Vec::new();
        for pin in group.groups.iter().filter(|g| g.name == "pin") {
            let mut arcs = Vec::new();
            for timing in pin.groups.iter().filter(|g| g.name == "timing") {
                let mut tables = BTreeMap::new();
                for kind in TableKind::ALL {
                    if let Some(table) = timing.groups.iter().find(|g| g.name == kind.name()) {
                        tables.insert(kind, self.table(table, templates)?);
                    }
                }
                arcs.push(Arc {
                    related_pin: self.text(timing, "related_pin")?,
                    timing_sense: self.text(timing, "timing_sense")?,
                    timing_type: timing.attribute("timing_type").map(|a| a.value.to_string()).unwrap_or_else(|| "combinational".to_string()),
                    tables,
                    line: line_of(self.text, timing.at),
                });
            }
            pins.push(Pin { name: pin.argument().to_string(), arcs });
        }
        Ok(Cell { name: group.argument().to_string(), origin: self.origin.to_string(), pins })
    }
}

// header and named cells only
pub fn parse(text: &str, origin: &str, cells: &[&str]) -> Result<(Library, Vec<Cell>), String> {
    let reader = Reader { text, cells };
    let group = reader.library().map_err(|(offset, message)| format!("{origin}:{}: {message}", line_of(text, offset)))?;
    let interpreter = Interpreter { text, origin };
    let library = interpreter.library(&group)?;
    let templates: Vec<Group> = group.groups.into_iter().filter(|g| g.name == "lu_table_template" || g.name == "cell").collect();
    let (cell_groups, templates): (Vec<Group>, Vec<Group>) = templates.into_iter().partition(|g| g.name == "cell");
    let mut found = Vec::new();
    for &name in cells {
        let group = cell_groups.iter().find(|g| g.argument() == name).ok_or_else(|| format!("{origin}: no cell {name}"))?;
        found.push(interpreter.cell(group, &templates)?);
    }
    Ok((library, found))
}

pub fn read(path: &Path, cells: &[&str]) -> Result<(Library, Vec<Cell>), String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string(), cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"library ("small") {
    /* units */
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("other") {
        pin ("Z") { direction : "output"; }
    }
    cell ("buffer") {
        area : 1.0;
        pin ("Y") {
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.05");
                    index_2("0.001, 0.01, 0.1");
                    values("0.11, 0.12, 0.13", \
                        "0.21, 0.22, 0.23");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
"#;

    #[test]
    fn small_library_is_read() {
        let (library, cells) = parse(SMALL, "small.lib", &["buffer"]).unwrap();
        assert_eq!(library.time_unit, 1e-9);
        assert_eq!(library.capacitance_unit, 1e-12);
        assert_eq!(library.thresholds.slew_upper(Edge::Fall), 0.8);
        let table = cells[0].arc("Y", "A").unwrap().table(TableKind::CellRise).unwrap();
        assert_eq!(table.transitions, vec![0.01, 0.05]);
        assert_eq!(table.loads, vec![0.001, 0.01, 0.1]);
        assert_eq!(table.at(1, 2).unwrap(), 0.23);
        assert_eq!(table.line, 29);
    }

    #[test]
    fn swapped_template_variables_transpose_the_table() {
        let text = SMALL.replacen("variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";", "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\";", 1);
        let text = text.replace("values(\"0.11, 0.12, 0.13\", \\\n                        \"0.21, 0.22, 0.23\")", "values(\"0.11, 0.21\", \"0.12, 0.22\", \"0.13, 0.23\")");
        let text = text.replace("index_1(\"0.01, 0.05\");\n                    index_2(\"0.001, 0.01, 0.1\");", "index_1(\"0.001, 0.01, 0.1\");\n                    index_2(\"0.01, 0.05\");");
        let (_, cells) = parse(&text, "small.lib", &["buffer"]).unwrap();
        let table = cells[0].arc("Y", "A").unwrap().table(TableKind::CellRise).unwrap();
        assert_eq!(table.transitions, vec![0.01, 0.05]);
        assert_eq!(table.at(1, 2).unwrap(), 0.23);
        assert_eq!(table.at(0, 1).unwrap(), 0.12);
    }

    #[test]
    fn garbled_table_fails_naming_its_line() {
        let garbled = SMALL.replace("\"0.21, 0.22, 0.23\"", "\"0.21, 0.2x2, 0.23\"");
        let error = parse(&garbled, "small.lib", &["buffer"]).unwrap_err();
        assert!(error.starts_with("small.lib:33:") && error.contains("0.2x2"), "{error}");
        let short = SMALL.replace("\"0.21, 0.22, 0.23\"", "\"0.21, 0.22\"");
        let error = parse(&short, "small.lib", &["buffer"]).unwrap_err();
        assert!(error.starts_with("small.lib:33:") && error.contains("2 values for 3 entries"), "{error}");
        let open = SMALL.replace("\"0.21, 0.22, 0.23\");", "\"0.21, 0.22, 0.23\";");
        assert!(parse(&open, "small.lib", &["buffer"]).unwrap_err().starts_with("small.lib:33:"));
    }

    #[test]
    fn unclosed_library_fails() {
        let cut = &SMALL[..SMALL.rfind('}').unwrap()];
        let error = parse(cut, "small.lib", &["buffer"]).unwrap_err();
        assert!(error.starts_with("small.lib:1:") && error.contains("not closed"), "{error}");
    }

    #[test]
    fn missing_cell_and_header_fail() {
        assert_eq!(parse(SMALL, "small.lib", &["nokit"]).unwrap_err(), "small.lib: no cell nokit");
        let headless = SMALL.replace("    slew_derate_from_library : 1.0000000000;\n", "");
        assert!(parse(&headless, "small.lib", &["buffer"]).unwrap_err().contains("has no slew_derate_from_library"));
        let (_, cells) = parse(SMALL, "small.lib", &["buffer"]).unwrap();
        assert!(cells[0].arc("Y", "B").unwrap_err().contains("from B"));
        assert!(cells[0].arc("Y", "A").unwrap().table(TableKind::FallTransition).unwrap_err().contains("fall_transition"));
    }

    #[test]
    fn kit_table_value_is_read_as_printed() {
        // sky130_fd_sc_hd__tt_025C_1v80.lib, cell sky130_fd_sc_hd__buf_8, pin X,
        // cell_rise, third row of values:
        // "0.0859690000, 0.0890238000, 0.1009935000, 0.1463633000, 0.3417019000, 1.2410657000, 5.4493232000"
        let (library, cells) = read(&path("tt").unwrap(), &["sky130_fd_sc_hd__buf_8"]).unwrap();
        let arc = cells[0].arc("X", "A").unwrap();
        let table = arc.table(TableKind::CellRise).unwrap();
        assert_eq!(table.at(2, 3).unwrap(), 0.1463633);
        assert_eq!(table.transitions[2], 0.0793701);
        assert_eq!(table.loads[3], 0.05);
        assert_eq!(arc.timing_sense, "positive_unate");
        assert_eq!((library.nominal_voltage, library.thresholds.slew_lower(Edge::Rise)), (1.8, 0.2));
    }

    #[test]
    fn unknown_corner_has_no_library() {
        assert!(path("nokit").unwrap_err().contains("nokit"));
    }
}
