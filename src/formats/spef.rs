use std::collections::{BTreeMap, BTreeSet};

use nom::branch::alt;
use nom::bytes::complete::{tag, take_while, take_while1};
use nom::character::complete::{char, one_of, space0, space1, u64 as unsigned};
use nom::combinator::{all_consuming, opt, recognize, verify};
use nom::multi::separated_list1;
use nom::number::complete::double;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

use crate::common::cases::Driver;
use crate::network::Network;

pub const DESIGN: &str = "oxbow_routes";
// significant digits written
pub const DIGITS: i32 = 10;
// relative read-back tolerance
pub const PRINT_PRECISION: f64 = 1e-9;

const FARADS_PER_FF: f64 = 1e-15;

pub fn instance(net: &str) -> String {
    format!("d_{net}")
}

pub fn input_port(net: &str) -> String {
    format!("in_{net}")
}

// The first far end takes the net's own name, the way a net that drives a port takes the port's
// name.
pub fn far_port(net: &str, k: usize) -> String {
    if k == 0 { net.to_string() } else { format!("{net}_far{}", k + 1) }
}

pub fn plain_name(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

// cell or port drive
#[derive(Clone, Copy, Debug)]
pub struct Drive<'a> {
    pub driver: &'a Driver,
    pub quiet_ports: bool,
}

impl<'a> Drive<'a> {
    pub fn cells(driver: &'a Driver) -> Self {
        Drive { driver, quiet_ports: false }
    }

    fn port_driven(&self, net: usize) -> bool {
        self.quiet_ports && net != 0
    }
}

// pin, port or net:index
pub fn node_names(network: &Network, drive: Drive) -> Result<Vec<String>, String> {
    let mut names = vec![String::new(); network.nodes.len()];
    for (index, net) in network.nets.iter().enumerate() {
        if net.floating {
            return Err(format!("net {}: a floating fill tile cannot be written to a SPEF; tiles are removed from the reference before any output", net.name));
        }
        if !plain_name(&net.name) {
            return Err(format!("net {}: not a plain SPEF and Verilog name (letters, digits and _)", net.name));
        }
        if net.far_ends.is_empty() {
            return Err(format!("net {}: no far end to write as a port", net.name));
        }
        let from_port = drive.port_driven(index);
        if from_port {
            names[net.driver] = net.name.clone();
        } else {
            names[net.driver] = format!("{}:{}", instance(&net.name), drive.driver.output);
            for (k, &far) in net.far_ends.iter().enumerate() {
                names[far] = far_port(&net.name, k);
            }
        }

        // A reduced node keeps the index of its reference node where the network already names it
        // net:index.
        let prefix = format!("{}:", net.name);
        let inner: Vec<usize> = network.net_nodes(index).into_iter().filter(|&n| n != net.driver && (from_port || !net.far_ends.contains(&n))).collect();
        let own: Option<Vec<&str>> = inner
            .iter()
            .map(|&n| network.nodes[n].name.strip_prefix(&prefix).filter(|index| !index.is_empty() && index.bytes().all(|b| b.is_ascii_digit())))
            .collect();
        match own {
            Some(indices) => {
                for (&n, index) in inner.iter().zip(indices) {
                    names[n] = format!("{prefix}{index}");
                }
            }
            None => {
                for (k, &n) in inner.iter().enumerate() {
                    names[n] = format!("{prefix}{}", k + 1);
                }
            }
        }
    }
    Ok(names)
}

// no exponent, no trailing zeros
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (DIGITS - 1 - magnitude).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text }
}

fn finite(value: f64, what: &str) -> Result<f64, String> {
    if value.is_finite() { Ok(value) } else { Err(format!("{what} is {value}")) }
}

pub fn write(networks: &[&Network], driver: &Driver, comment: &str) -> Result<String, String> {
    let driven: Vec<(&Network, Drive)> = networks.iter().map(|&network| (network, Drive::cells(driver))).collect();
    write_driven(&driven, comment)
}

pub fn write_driven(networks: &[(&Network, Drive)], comment: &str) -> Result<String, String> {
    let names: Vec<Vec<String>> = networks.iter().map(|(network, drive)| node_names(network, *drive)).collect::<Result<_, _>>()?;

    // names given once
    let mut taken = BTreeSet::new();
    for ((network, drive), nodes) in networks.iter().zip(&names) {
        let driven = network.nets.iter().enumerate().filter(|(index, _)| !drive.port_driven(*index)).map(|(_, net)| net);
        let others: Vec<String> = driven.flat_map(|net| [input_port(&net.name), instance(&net.name)]).collect();
        for name in nodes.iter().cloned().chain(others) {
            if !taken.insert(name.clone()) {
                return Err(format!("the name {name} is given twice"));
            }
        }
    }

    // header and ports
    let mut text = header(DESIGN, comment);
    text.push_str("\n*PORTS\n");
    for (network, drive) in networks {
        for (index, net) in network.nets.iter().enumerate() {
            if drive.port_driven(index) {
                text.push_str(&format!("{} I\n", net.name));
                continue;
            }
            text.push_str(&format!("{} I\n", input_port(&net.name)));
            for k in 0..net.far_ends.len() {
                text.push_str(&format!("{} O\n", far_port(&net.name, k)));
            }
        }
    }

    // nets
    for ((network, drive), nodes) in networks.iter().zip(&names) {
        for index in 0..network.nets.len() {
            write_net(&mut text, network, nodes, index, &connections(network, nodes, index, *drive))?;
        }
    }
    Ok(text)
}

fn header(design: &str, comment: &str) -> String {
    let mut text = String::new();
    text.push_str("*SPEF \"IEEE 1481-1998\"\n");
    text.push_str(&format!("*DESIGN \"{design}\"\n"));
    // The date is fixed so that the file is the same from run to run.
    text.push_str("*DATE \"not recorded\"\n");
    text.push_str("*VENDOR \"oxbow-reduce\"\n");
    text.push_str("*PROGRAM \"oxbow-reduce\"\n");
    text.push_str(&format!("*VERSION \"{}\"\n", env!("CARGO_PKG_VERSION")));
    text.push_str("*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\" \"PIN_CAP NONE\"\n");
    text.push_str("*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n");
    text.push_str("*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n");
    for line in comment.lines() {
        text.push_str(&format!("// {line}\n"));
    }
    text
}

fn connections(network: &Network, nodes: &[String], index: usize, drive: Drive) -> Vec<Connection> {
    let net = &network.nets[index];
    if drive.port_driven(index) {
        return vec![Connection::Port { name: net.name.clone(), direction: 'I' }];
    }
    let (instance, pin) = nodes[net.driver].split_once(':').unwrap_or((&nodes[net.driver], ""));
    let mut list = vec![Connection::Pin { instance: instance.to_string(), pin: pin.to_string(), direction: 'O', cell: Some(drive.driver.cell.clone()) }];
    list.extend((0..net.far_ends.len()).map(|k| Connection::Port { name: far_port(&net.name, k), direction: 'O' }));
    list
}

// cell nets under given names
pub struct Cell<'a> {
    pub design: &'a str,
    pub ports: &'a [(String, char)],
    pub network: &'a Network,
    pub names: &'a [String],
    pub connections: &'a [Vec<Connection>],
}

pub fn write_cell(cell: &Cell, comment: &str) -> Result<String, String> {
    let mut text = header(cell.design, comment);
    text.push_str("\n*PORTS\n");
    for (name, direction) in cell.ports {
        text.push_str(&format!("{name} {direction}\n"));
    }
    for index in 0..cell.network.nets.len() {
        let connections = cell.connections.get(index).ok_or_else(|| format!("net {}: no connections given", cell.network.nets[index].name))?;
        write_net(&mut text, cell.network, cell.names, index, connections)?;
    }
    Ok(text)
}

fn write_net(text: &mut String, network: &Network, nodes: &[String], index: usize, connections: &[Connection]) -> Result<(), String> {
    let net = &network.nets[index];
    let on = |node: usize| network.nodes[node].net == index;
    let total = finite(network.total_capacitance(index) / FARADS_PER_FF, &format!("net {}: total capacitance", net.name))?;
    text.push_str(&format!("\n*D_NET {} {}\n\n*CONN\n", net.name, number(total)));
    for connection in connections {
        text.push_str(&format!("{}\n", connection.text()));
    }

    // Coupling is listed under both nets because a reader that takes one net at a time adds only
    // its own side.
    text.push_str("\n*CAP\n");
    let mut count = 0;
    for c in &network.capacitors {
        let (own, other) = match c.b {
            None if on(c.a) => (c.a, None),
            Some(b) if on(c.a) => (c.a, Some(b)),
            Some(b) if on(b) => (b, Some(c.a)),
            _ => continue,
        };
        let value = number(finite(c.farads / FARADS_PER_FF, &format!("net {}: capacitor at {}", net.name, nodes[own]))?);
        count += 1;
        match other {
            None => text.push_str(&format!("{count} {} {value}\n", nodes[own])),
            Some(other) => text.push_str(&format!("{count} {} {} {value}\n", nodes[own], nodes[other])),
        }
    }

    // Resistors go lowest first, equal values in the network's order. OpenSTA's default delay
    // calculator walks a net depth-first from the driver pin, takes each node's resistors in the
    // order read and drops every resistor that closes a loop, so the walk keeps the lowest
    // resistance it meets first. A net without a loop times the same in any order.
    text.push_str("\n*RES\n");
    count = 0;
    let mut resistors: Vec<_> = network.resistors.iter().filter(|r| on(r.a) || on(r.b)).collect();
    resistors.sort_by(|x, y| x.ohms.total_cmp(&y.ohms));
    for r in resistors {
        if !(on(r.a) && on(r.b)) {
            return Err(format!("net {}: resistor {} to {} leaves the net", net.name, nodes[r.a], nodes[r.b]));
        }
        count += 1;
        let value = number(finite(r.ohms, &format!("net {}: resistor {} to {}", net.name, nodes[r.a], nodes[r.b]))?);
        text.push_str(&format!("{count} {} {} {value}\n", nodes[r.a], nodes[r.b]));
    }
    text.push_str("\n*END\n");
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub enum Connection {
    Port { name: String, direction: char },
    Pin { instance: String, pin: String, direction: char, cell: Option<String> },
}

impl Connection {
    pub fn text(&self) -> String {
        match self {
            Connection::Port { name, direction } => format!("*P {name} {direction}"),
            Connection::Pin { instance, pin, direction, cell: Some(cell) } => format!("*I {instance}:{pin} {direction} *D {cell}"),
            Connection::Pin { instance, pin, direction, cell: None } => format!("*I {instance}:{pin} {direction}"),
        }
    }
}

// farads or ohms
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub line: usize,
    pub a: String,
    pub b: Option<String>,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct DNet {
    pub name: String,
    pub line: usize,
    // farads
    pub total: f64,
    pub connections: Vec<Connection>,
    pub capacitors: Vec<Entry>,
    pub resistors: Vec<Entry>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spef {
    pub design: String,
    pub ports: Vec<(String, char)>,
    pub nets: Vec<DNet>,
}

fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '/' || c == '[' || c == ']').parse(input)
}

fn node(input: &str) -> IResult<&str, &str> {
    recognize((name, opt((char(':'), name)))).parse(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    delimited(char('"'), take_while(|c: char| c != '"'), char('"')).parse(input)
}

fn value(input: &str) -> IResult<&str, f64> {
    verify(double, |v: &f64| v.is_finite()).parse(input)
}

fn direction(input: &str) -> IResult<&str, char> {
    one_of("IOB").parse(input)
}

fn port_line(input: &str) -> IResult<&str, (&str, char)> {
    (name, preceded(space1, direction)).parse(input)
}

fn conn_line(input: &str) -> IResult<&str, Connection> {
    let port = (tag("*P"), space1, name, space1, direction).map(|(_, _, name, _, direction)| Connection::Port { name: name.to_string(), direction });
    let pin = (tag("*I"), space1, name, char(':'), name, space1, direction, opt(preceded((space1, tag("*D"), space1), name))).map(|(_, _, instance, _, pin, _, direction, cell)| {
        Connection::Pin { instance: instance.to_string(), pin: pin.to_string(), direction, cell: cell.map(str::to_string) }
    });
    alt((port, pin)).parse(input)
}

fn cap_line(input: &str) -> IResult<&str, (u64, &str, Option<&str>, f64)> {
    let coupling = (unsigned, space1, node, space1, node, space1, value).map(|(k, _, a, _, b, _, v)| (k, a, Some(b), v));
    let ground = (unsigned, space1, node, space1, value).map(|(k, _, a, _, v)| (k, a, None, v));
    alt((coupling, ground)).parse(input)
}

fn res_line(input: &str) -> IResult<&str, (u64, &str, Option<&str>, f64)> {
    (unsigned, space1, node, space1, node, space1, value).map(|(k, _, a, _, b, _, v)| (k, a, Some(b), v)).parse(input)
}

fn d_net_line(input: &str) -> IResult<&str, (&str, f64)> {
    (tag("*D_NET"), space1, name, space1, value).map(|(_, _, name, _, total)| (name, total)).parse(input)
}

fn unit(input: &str) -> IResult<&str, (f64, &str)> {
    (value, space1, take_while1(|c: char| c.is_ascii_alphabetic())).map(|(v, _, u)| (v, u)).parse(input)
}

fn whole<'a, O>(parser: impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>, line: &'a str) -> Option<O> {
    all_consuming(delimited(space0, parser, space0)).parse(line).ok().map(|(_, output)| output)
}

fn unit_scale(key: &str, unit: &str) -> Option<f64> {
    let scale = match (key, unit) {
        ("*T_UNIT", "PS") => 1e-12,
        ("*T_UNIT", "NS") => 1e-9,
        ("*C_UNIT", "FF") => 1e-15,
        ("*C_UNIT", "PF") => 1e-12,
        ("*R_UNIT", "OHM") => 1.0,
        ("*R_UNIT", "KOHM") => 1e3,
        ("*L_UNIT", "HENRY") => 1.0,
        ("*L_UNIT", "MH") => 1e-3,
        ("*L_UNIT", "UH") => 1e-6,
        _ => return None,
    };
    Some(scale)
}

const SECTIONS: [&str; 4] = ["*CONN", "*CAP", "*RES", "*END"];

struct Reader<'a> {
    origin: &'a str,
    lines: Vec<(usize, &'a str)>,
    at: usize,
    last: usize,
}

impl<'a> Reader<'a> {
    fn peek(&self) -> Option<(usize, &'a str)> {
        self.lines.get(self.at).copied()
    }

    fn fail(&self, line: usize, message: String) -> String {
        format!("{} line {line}: {message}", self.origin)
    }

    fn end(&self, what: &str) -> String {
        self.fail(self.last, format!("the file ends where {what} was expected"))
    }

    // rest of a keyword line
    fn keyword(&mut self, key: &str) -> Result<(usize, &'a str), String> {
        let (number, line) = self.peek().ok_or_else(|| self.end(key))?;
        let rest = line.strip_prefix(key).filter(|rest| rest.is_empty() || rest.starts_with([' ', '\t']));
        match rest {
            Some(rest) => {
                self.at += 1;
                Ok((number, rest.trim()))
            }
            None => Err(self.fail(number, format!("expected {key}, found '{line}'"))),
        }
    }
}

// numbered lines, comments dropped
fn content_lines(text: &str) -> Vec<(usize, &str)> {
    text.lines()
        .enumerate()
        .map(|(i, line)| (i + 1, line.find("//").map(|at| &line[..at]).unwrap_or(line).trim()))
        .filter(|(_, line)| !line.is_empty())
        .collect()
}

pub fn read(text: &str, origin: &str) -> Result<Spef, String> {
    let mut reader = Reader { origin, lines: content_lines(text), at: 0, last: text.lines().count().max(1) };

    // header
    let (number, rest) = reader.keyword("*SPEF")?;
    if whole(quoted, rest).is_none() {
        return Err(reader.fail(number, format!("garbled *SPEF '{rest}'")));
    }
    let (number, rest) = reader.keyword("*DESIGN")?;
    let design = whole(quoted, rest).ok_or_else(|| reader.fail(number, format!("garbled *DESIGN '{rest}'")))?.to_string();
    for key in ["*DATE", "*VENDOR", "*PROGRAM", "*VERSION"] {
        let (number, rest) = reader.keyword(key)?;
        whole(quoted, rest).ok_or_else(|| reader.fail(number, format!("garbled {key} '{rest}'")))?;
    }
    let (number, rest) = reader.keyword("*DESIGN_FLOW")?;
    whole(separated_list1(space1, quoted), rest).ok_or_else(|| reader.fail(number, format!("garbled *DESIGN_FLOW '{rest}'")))?;
    for (key, expected) in [("*DIVIDER", "/"), ("*DELIMITER", ":"), ("*BUS_DELIMITER", "[ ]")] {
        let (number, rest) = reader.keyword(key)?;
        if rest.split_whitespace().collect::<Vec<_>>().join(" ") != expected {
            return Err(reader.fail(number, format!("{key} '{rest}': only {expected} is read")));
        }
    }
    let mut scales = BTreeMap::new();
    for key in ["*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"] {
        let (number, rest) = reader.keyword(key)?;
        let scale = whole(unit, rest).and_then(|(count, unit)| unit_scale(key, unit).map(|scale| count * scale));
        scales.insert(key, scale.ok_or_else(|| reader.fail(number, format!("garbled {key} '{rest}'")))?);
    }
    let (farads, ohms) = (scales["*C_UNIT"], scales["*R_UNIT"]);
    if let Some((number, line)) = reader.peek().filter(|(_, line)| line.starts_with("*NAME_MAP")) {
        return Err(reader.fail(number, format!("'{line}': a name map is not read")));
    }

    // ports
    reader.keyword("*PORTS")?;
    let mut ports = Vec::new();
    while let Some((number, line)) = reader.peek().filter(|(_, line)| !line.starts_with("*D_NET")) {
        let (name, direction) = whole(port_line, line).ok_or_else(|| reader.fail(number, format!("garbled *PORTS entry '{line}'")))?;
        ports.push((name.to_string(), direction));
        reader.at += 1;
    }

    // nets
    let mut nets = Vec::new();
    while reader.peek().is_some() {
        nets.push(read_net(&mut reader, farads, ohms)?);
    }
    Ok(Spef { design, ports, nets })
}

fn read_net(reader: &mut Reader, farads: f64, ohms: f64) -> Result<DNet, String> {
    let (start, line) = reader.peek().ok_or_else(|| reader.end("*D_NET"))?;
    let (name, total) = whole(d_net_line, line).ok_or_else(|| {
        if line.starts_with("*D_NET") { reader.fail(start, format!("garbled *D_NET '{line}'")) } else { reader.fail(start, format!("expected *D_NET, found '{line}'")) }
    })?;
    reader.at += 1;
    let mut net = DNet { name: name.to_string(), line: start, total: total * farads, connections: Vec::new(), capacitors: Vec::new(), resistors: Vec::new() };
    let entry = |section: usize, line: &str| -> bool {
        match section {
            0 => whole(conn_line, line).is_some(),
            1 => whole(cap_line, line).is_some(),
            2 => whole(res_line, line).is_some(),
            _ => false,
        }
    };

    for (section, key) in SECTIONS.iter().enumerate() {
        let (number, line) = reader.peek().ok_or_else(|| reader.fail(reader.last, format!("*D_NET {name} (line {start}) ends with the file, before {key}")))?;
        if line != *key {
            let message = match (1..3).find(|&later| later > section && entry(later, line)) {
                Some(later) => format!("*D_NET {name} has no {} section before this entry", SECTIONS[later]),
                None => format!("*D_NET {name}: expected {key}, found '{line}'"),
            };
            return Err(reader.fail(number, message));
        }
        reader.at += 1;
        if *key == "*END" {
            break;
        }

        let mut count = 0;
        while let Some((number, line)) = reader.peek().filter(|(_, line)| !SECTIONS.contains(line)) {
            if line.starts_with("*D_NET") {
                return Err(reader.fail(number, format!("*D_NET {name} (line {start}) has no {}", SECTIONS[section + 1])));
            }
            let missing = |later: usize| reader.fail(number, format!("*D_NET {name} has no {} section before this entry", SECTIONS[later]));
            let garbled = || match (section + 1..3).find(|&later| entry(later, line)) {
                Some(later) => missing(later),
                None => reader.fail(number, format!("garbled {key} entry '{line}'")),
            };
            if section == 0 {
                net.connections.push(whole(conn_line, line).ok_or_else(garbled)?);
                reader.at += 1;
                continue;
            }
            let (index, a, b, value) = if section == 1 { whole(cap_line, line) } else { whole(res_line, line) }.ok_or_else(garbled)?;
            count += 1;
            if index != count {
                // A missing *RES makes resistors read as coupling capacitors, whose numbers start
                // again at 1.
                if index == 1 && section == 1 {
                    return Err(missing(2));
                }
                return Err(reader.fail(number, format!("{key} entry numbered {index} where {count} was due")));
            }
            let (scale, list) = if section == 1 { (farads, &mut net.capacitors) } else { (ohms, &mut net.resistors) };
            list.push(Entry { line: number, a: a.to_string(), b: b.map(str::to_string), value: value * scale });
            reader.at += 1;
        }
    }
    Ok(net)
}

// node names in sorted order
#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub kind: char,
    pub a: String,
    pub b: Option<String>,
    pub value: f64,
}

impl Element {
    fn new(kind: char, a: &str, b: Option<&str>, value: f64) -> Self {
        let (a, b) = match b {
            Some(b) if b < a => (b, Some(a)),
            _ => (a, b),
        };
        Element { kind, a: a.to_string(), b: b.map(str::to_string), value }
    }

    fn text(&self) -> String {
        let (value, unit) = if self.kind == 'C' { (self.value / FARADS_PER_FF, "fF") } else { (self.value, "ohm") };
        format!("{} {} {} {} {unit}", self.kind, self.a, self.b.as_deref().unwrap_or("ground"), number(value))
    }
}

fn order(x: &Element, y: &Element) -> std::cmp::Ordering {
    (x.kind, &x.a, &x.b).cmp(&(y.kind, &y.a, &y.b)).then(x.value.total_cmp(&y.value))
}

impl Spef {
    // A coupling capacitor listed under both of its nets must be listed alike under each, and it
    // is returned once.
    pub fn elements(&self) -> Result<Vec<Element>, String> {
        let mut owner: BTreeMap<String, usize> = BTreeMap::new();
        let index: BTreeMap<&str, usize> = self.nets.iter().enumerate().map(|(i, net)| (net.name.as_str(), i)).collect();
        for (i, net) in self.nets.iter().enumerate() {
            for connection in &net.connections {
                let name = match connection {
                    Connection::Port { name, .. } => name.clone(),
                    Connection::Pin { instance, pin, .. } => format!("{instance}:{pin}"),
                };
                if owner.insert(name.clone(), i).is_some() {
                    return Err(format!("line {}: {name} is connected to two nets", net.line));
                }
            }
        }
        let net_of = |node: &str| owner.get(node).copied().or_else(|| node.rsplit_once(':').and_then(|(net, _)| index.get(net).copied()));

        let mut elements = Vec::new();
        let mut couplings: BTreeMap<(usize, usize), [Vec<(Element, usize)>; 2]> = BTreeMap::new();
        for (i, net) in self.nets.iter().enumerate() {
            for r in &net.resistors {
                let b = r.b.as_deref().unwrap_or_default();
                if net_of(&r.a) != Some(i) || net_of(b) != Some(i) {
                    return Err(format!("line {}: resistor {} to {} is not inside *D_NET {}", r.line, r.a, b, net.name));
                }
                elements.push(Element::new('R', &r.a, Some(b), r.value));
            }
            for c in &net.capacitors {
                if net_of(&c.a) != Some(i) {
                    return Err(format!("line {}: capacitor at {} does not start on *D_NET {}", c.line, c.a, net.name));
                }
                let Some(b) = c.b.as_deref() else {
                    elements.push(Element::new('C', &c.a, None, c.value));
                    continue;
                };
                let j = net_of(b).ok_or_else(|| format!("line {}: node {b} belongs to no *D_NET", c.line))?;
                let element = Element::new('C', &c.a, Some(b), c.value);
                if j == i {
                    elements.push(element);
                } else {
                    let side = usize::from(i > j);
                    couplings.entry((i.min(j), i.max(j))).or_default()[side].push((element, c.line));
                }
            }
        }

        for ((i, j), [mut first, mut second]) in couplings {
            first.sort_by(|x, y| order(&x.0, &y.0));
            second.sort_by(|x, y| order(&x.0, &y.0));
            for k in 0..first.len().max(second.len()) {
                match (first.get(k), second.get(k)) {
                    (Some((x, _)), Some((y, _))) if same(x, y) => elements.push(x.clone()),
                    (Some((x, line)), _) => return Err(format!("line {line}: coupling {} under *D_NET {} is not listed alike under *D_NET {}", x.text(), self.nets[i].name, self.nets[j].name)),
                    (None, Some((y, line))) => return Err(format!("line {line}: coupling {} under *D_NET {} is not listed alike under *D_NET {}", y.text(), self.nets[j].name, self.nets[i].name)),
                    (None, None) => {}
                }
            }
        }
        Ok(elements)
    }
}

fn same(x: &Element, y: &Element) -> bool {
    x.kind == y.kind && x.a == y.a && x.b == y.b && (x.value - y.value).abs() <= PRINT_PRECISION * x.value.abs().max(y.value.abs())
}

pub fn expected(networks: &[(&Network, Drive)]) -> Result<(Vec<Element>, Vec<(String, f64)>), String> {
    let mut elements = Vec::new();
    let mut totals = Vec::new();
    for (network, drive) in networks {
        let names = node_names(network, *drive)?;
        named(network, &names, &mut elements, &mut totals);
    }
    Ok((elements, totals))
}

fn named(network: &Network, names: &[String], elements: &mut Vec<Element>, totals: &mut Vec<(String, f64)>) {
    elements.extend(network.resistors.iter().map(|r| Element::new('R', &names[r.a], Some(&names[r.b]), r.ohms)));
    elements.extend(network.capacitors.iter().map(|c| Element::new('C', &names[c.a], c.b.map(|b| names[b].as_str()), c.farads)));
    totals.extend(network.nets.iter().enumerate().map(|(index, net)| (net.name.clone(), network.total_capacitance(index))));
}

// read back to print precision
pub fn compare(spef: &Spef, networks: &[&Network], driver: &Driver, origin: &str) -> Result<usize, String> {
    let driven: Vec<(&Network, Drive)> = networks.iter().map(|&network| (network, Drive::cells(driver))).collect();
    compare_driven(spef, &driven, origin)
}

pub fn compare_driven(spef: &Spef, networks: &[(&Network, Drive)], origin: &str) -> Result<usize, String> {
    let (written, totals) = expected(networks)?;
    compare_elements(spef, written, &totals, origin)
}

pub fn compare_cell(spef: &Spef, cell: &Cell, origin: &str) -> Result<usize, String> {
    if spef.design != cell.design || spef.ports != cell.ports {
        return Err(format!("{origin}: design {} and its ports read back are not those written", spef.design));
    }
    for (net, connections) in spef.nets.iter().zip(cell.connections) {
        if &net.connections != connections {
            return Err(format!("{origin} line {}: *CONN of *D_NET {} read back is not the one written", net.line, net.name));
        }
    }
    let (mut written, mut totals) = (Vec::new(), Vec::new());
    named(cell.network, cell.names, &mut written, &mut totals);
    compare_elements(spef, written, &totals, origin)
}

fn compare_elements(spef: &Spef, mut written: Vec<Element>, totals: &[(String, f64)], origin: &str) -> Result<usize, String> {
    let mut read = spef.elements().map_err(|e| format!("{origin} {e}"))?;

    // nets and totals
    let names: Vec<&str> = spef.nets.iter().map(|net| net.name.as_str()).collect();
    let expected_names: Vec<&str> = totals.iter().map(|(name, _)| name.as_str()).collect();
    if names != expected_names {
        return Err(format!("{origin}: nets {} read back, {} written", names.join(" "), expected_names.join(" ")));
    }
    for (net, (name, total)) in spef.nets.iter().zip(totals) {
        if !((net.total - total).abs() <= PRINT_PRECISION * total.abs()) {
            return Err(format!("{origin} line {}: *D_NET {name} total {} fF read back, {} fF written", net.line, number(net.total / FARADS_PER_FF), number(total / FARADS_PER_FF)));
        }
    }

    // elements
    written.sort_by(order);
    read.sort_by(order);
    for k in 0..written.len().max(read.len()) {
        match (written.get(k), read.get(k)) {
            (Some(x), Some(y)) if same(x, y) => {}
            (Some(x), Some(y)) => return Err(format!("{origin}: element {} written, {} read back in its place", x.text(), y.text())),
            (Some(x), None) => return Err(format!("{origin}: element {} written, not read back", x.text())),
            (None, Some(y)) => return Err(format!("{origin}: element {} read back, never written", y.text())),
            (None, None) => {}
        }
    }
    Ok(read.len())
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub fn buffer() -> Driver {
        Driver { cell: "sky130_fd_sc_hd__buf_8".into(), input: "A".into(), output: "X".into(), inverting: false, high: Vec::new(), low: Vec::new() }
    }

    // The victim has a same-net capacitor such as tile removal leaves.
    pub fn bus() -> Network {
        let mut network = Network::default();
        let mut rails = Vec::new();
        for name in ["v", "v_n1", "v_n2"] {
            let net = network.add_net(name);
            let nodes: Vec<usize> = (0..4).map(|k| network.add_node(net, &format!("{name}:{k}"))).collect();
            network.nets[net].driver = nodes[0];
            network.nets[net].far_ends.push(nodes[1]);
            let chain = [nodes[0], nodes[2], nodes[3], nodes[1]];
            for k in 0..3 {
                network.resistor(chain[k], chain[k + 1], 31.25 + k as f64);
            }
            for &node in &chain {
                network.ground_cap(node, 0.625e-15);
            }
            rails.push(chain);
        }
        for k in 1..4 {
            network.cap(rails[0][k], rails[1][k], 0.0123456789e-15);
            network.cap(rails[2][k], rails[0][k], 0.2e-15 / 3.0);
        }
        network.cap(rails[0][1], rails[0][3], 1.5e-21);
        network
    }

    fn written() -> String {
        write(&[&bus()], &buffer(), "test bus").unwrap()
    }

    #[test]
    fn values_print_to_ten_significant_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(31.25), "31.25");
        assert_eq!(number(1.0 / 3.0), "0.3333333333");
        assert_eq!(number(1234567.891234), "1234567.891");
        assert_eq!(number(1.5e-6), "0.0000015");
        assert_eq!(number(9.99999999999), "10");
        assert_eq!(number(-2.5), "-2.5");
    }

    #[test]
    fn nets_ports_and_sections_are_written() {
        let text = written();
        assert!(text.starts_with("*SPEF \"IEEE 1481-1998\"\n*DESIGN \"oxbow_routes\"\n"), "{text}");
        for line in ["*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "in_v I", "v O", "*I d_v:X O *D sky130_fd_sc_hd__buf_8", "*P v_n2 O"] {
            assert!(text.lines().any(|l| l == line), "{line} missing from\n{text}");
        }
        assert_eq!(text.matches("*D_NET").count(), 3);
        assert_eq!(text.matches("*END").count(), 3);
        // inner nodes keep their index
        assert!(text.contains("1 d_v:X v:2 31.25\n2 v:2 v:3 32.25\n3 v:3 v 33.25\n"), "{text}");
    }

    #[test]
    fn resistors_are_written_lowest_first_and_equal_ones_in_order() {
        let mut network = bus();
        let (driver, far) = (network.nets[0].driver, network.nets[0].far_ends[0]);
        // loop, strong branch last
        network.resistor(driver, far, 500.0);
        network.resistor(far, driver, 2.5);
        network.resistor(driver, far, 32.25);
        let text = write(&[&network], &buffer(), "loop").unwrap();
        let victim = &text[text.find("*D_NET v ").unwrap()..];
        let res: Vec<&str> = victim[victim.find("*RES\n").unwrap() + 5..victim.find("*END").unwrap()].lines().filter(|l| !l.is_empty()).collect();
        assert_eq!(res, ["1 v d_v:X 2.5", "2 d_v:X v:2 31.25", "3 v:2 v:3 32.25", "4 d_v:X v 32.25", "5 v:3 v 33.25", "6 d_v:X v 500"], "{victim}");
        // order changes nothing read back
        assert_eq!(compare(&read(&text, "loop.spef").unwrap(), &[&network], &buffer(), "loop.spef").unwrap(), network.element_count());
    }

    #[test]
    fn quiet_neighbours_are_driven_from_input_ports() {
        let network = bus();
        let inverter = Driver { cell: "sky130_fd_sc_hd__inv_2".into(), input: "A".into(), output: "Y".into(), inverting: true, high: Vec::new(), low: Vec::new() };
        let driven = [(&network, Drive { driver: &inverter, quiet_ports: true })];
        let text = write_driven(&driven, "").unwrap();
        for line in ["in_v I", "v O", "v_n1 I", "v_n2 I", "*I d_v:Y O *D sky130_fd_sc_hd__inv_2", "*P v_n1 I"] {
            assert!(text.lines().any(|l| l == line), "{line} missing from\n{text}");
        }
        assert!(!text.contains("d_v_n1") && !text.contains("in_v_n1") && !text.contains("v_n1 O"), "{text}");
        // neighbour's far end is inner
        assert!(text.contains("\n3 v_n1:3 v_n1:1 33.25\n"), "{text}");
        let spef = read(&text, "quiet.spef").unwrap();
        assert_eq!(compare_driven(&spef, &driven, "quiet.spef").unwrap(), network.element_count());
        assert!(compare(&spef, &[&network], &buffer(), "quiet.spef").is_err());
    }

    #[test]
    fn coupling_is_listed_once_under_each_of_its_nets() {
        let text = written();
        assert_eq!(text.lines().filter(|l| l.ends_with(" v:2 v_n1:2 0.0123456789")).count(), 1, "{text}");
        assert_eq!(text.lines().filter(|l| l.ends_with(" v_n1:2 v:2 0.0123456789")).count(), 1, "{text}");
        // same-net capacitor once
        assert_eq!(text.matches(" 0.0000015\n").count(), 1, "{text}");
        let total = text.lines().find(|l| l.starts_with("*D_NET v ")).unwrap();
        assert_eq!(total, format!("*D_NET v {}", number(bus().total_capacitance(0) * 1e15)));
    }

    #[test]
    fn written_file_reads_back_to_the_same_elements() {
        let network = bus();
        let spef = read(&written(), "bus.spef").unwrap();
        assert_eq!(spef.design, DESIGN);
        assert_eq!(spef.nets.len(), 3);
        assert_eq!(compare(&spef, &[&network], &buffer(), "bus.spef").unwrap(), network.element_count());
    }

    #[test]
    fn a_changed_value_or_a_lost_element_is_found() {
        let network = bus();
        let text = written().replace("2 v:2 v:3 32.25", "2 v:2 v:3 32.25001");
        let error = compare(&read(&text, "a.spef").unwrap(), &[&network], &buffer(), "a.spef").unwrap_err();
        assert!(error.contains("R v:2 v:3 32.25 ohm written") && error.contains("32.25001"), "{error}");

        let mut fewer = network.clone();
        fewer.resistors.push(crate::network::Resistor { a: 0, b: 1, ohms: 5.0 });
        let error = compare(&read(&written(), "b.spef").unwrap(), &[&fewer], &buffer(), "b.spef").unwrap_err();
        assert!(error.contains("R d_v:X v 5 ohm written"), "{error}");
    }

    #[test]
    fn coupling_listed_under_one_net_only_fails() {
        let text: String = written().lines().filter(|l| !l.ends_with(" v_n1:3 v:3 0.0123456789")).map(|l| format!("{l}\n")).collect();
        // renumber v_n1 after the cut
        let mut fixed = String::new();
        let mut count = 0;
        let mut in_cap = false;
        for line in text.lines() {
            if line == "*CAP" {
                in_cap = true;
                count = 0;
            } else if line == "*RES" {
                in_cap = false;
            } else if in_cap && !line.is_empty() {
                count += 1;
                fixed.push_str(&format!("{count} {}\n", line.split_once(' ').unwrap().1));
                continue;
            }
            fixed.push_str(line);
            fixed.push('\n');
        }
        let error = read(&fixed, "c.spef").unwrap().elements().unwrap_err();
        assert!(error.contains("C v:3 v_n1:3") && error.contains("not listed alike under *D_NET v_n1"), "{error}");
    }

    #[test]
    fn garbled_line_fails_naming_it() {
        let text = written();
        let line = text.lines().position(|l| l == "2 v:2 v:3 32.25").unwrap() + 1;
        let garbled = text.replace("2 v:2 v:3 32.25\n", "2 v:2 v:3 3x2.25\n");
        let error = read(&garbled, "g.spef").unwrap_err();
        assert_eq!(error, format!("g.spef line {line}: garbled *RES entry '2 v:2 v:3 3x2.25'"));

        let error = read(&text.replace("*C_UNIT 1 FF", "*C_UNIT 1 FARAD"), "u.spef").unwrap_err();
        assert!(error.starts_with("u.spef line 12: garbled *C_UNIT"), "{error}");
        let error = read(&text.replace("*P v O", "*P v X"), "p.spef").unwrap_err();
        assert!(error.contains("garbled *CONN entry '*P v X'"), "{error}");
        let error = read(&text.replace("\n2 v:2 v:3 32.25\n", "\n3 v:2 v:3 32.25\n"), "n.spef").unwrap_err();
        assert!(error.contains("*RES entry numbered 3 where 2 was due"), "{error}");
    }

    #[test]
    fn missing_section_fails_naming_the_line() {
        let text = written();
        let numbered = |pattern: &str| text.lines().position(|l| l == pattern).unwrap() + 1;

        let cap = numbered("*CAP");
        let error = read(&text.replacen("*CAP\n", "\n", 1), "m.spef").unwrap_err();
        assert_eq!(error, format!("m.spef line {}: *D_NET v has no *CAP section before this entry", cap + 1));

        let res = numbered("*RES");
        let error = read(&text.replacen("*RES\n", "\n", 1), "m.spef").unwrap_err();
        assert_eq!(error, format!("m.spef line {}: *D_NET v has no *RES section before this entry", res + 1));

        let end = numbered("*END");
        let error = read(&text.replacen("*END\n", "\n", 1), "m.spef").unwrap_err();
        assert!(error.starts_with(&format!("m.spef line {}: *D_NET v (line ", end + 2)) && error.ends_with("has no *END"), "{error}");

        let error = read(&text.replacen("*CONN\n", "\n", 1), "m.spef").unwrap_err();
        assert!(error.contains("expected *CONN, found '*I d_v:X O"), "{error}");

        let error = read(&text.replace("*PORTS\n", "\n"), "m.spef").unwrap_err();
        assert!(error.starts_with(&format!("m.spef line {}: expected *PORTS, found 'in_v I'", numbered("in_v I"))), "{error}");

        let error = read(&text.replace("*R_UNIT 1 OHM\n", ""), "m.spef").unwrap_err();
        assert_eq!(error, "m.spef line 13: expected *R_UNIT, found '*L_UNIT 1 HENRY'");

        let cut: String = text.lines().take_while(|l| *l != "*RES").map(|l| format!("{l}\n")).collect();
        let error = read(&cut, "m.spef").unwrap_err();
        assert!(error.contains("ends with the file, before *RES"), "{error}");
        assert!(read("", "e.spef").unwrap_err().starts_with("e.spef line 1: the file ends where *SPEF was expected"));
    }

    #[test]
    fn floating_tile_and_odd_names_are_refused() {
        let mut network = bus();
        network.add_floating("fill_1");
        assert!(write(&[&network], &buffer(), "").unwrap_err().contains("fill_1"));
        let mut network = bus();
        network.nets[1].name = "v.n1".into();
        assert!(write(&[&network], &buffer(), "").unwrap_err().contains("v.n1"));
        let network = bus();
        assert!(write(&[&network, &network], &buffer(), "").unwrap_err().contains("given twice"));
    }

    #[test]
    fn other_node_names_are_numbered() {
        let mut network = bus();
        network.nodes[2].name = "OUT.n0".into();
        let names = node_names(&network, Drive::cells(&buffer())).unwrap();
        assert_eq!(&names[..4], ["d_v:X", "v", "v:1", "v:2"]);
        let spef = read(&write(&[&network], &buffer(), "").unwrap(), "o.spef").unwrap();
        assert_eq!(compare(&spef, &[&network], &buffer(), "o.spef").unwrap(), network.element_count());
    }

    #[test]
    fn ladder_written_reads_back() {
        let case = crate::common::cases::load(std::path::Path::new(crate::CASE_TABLE)).unwrap().cases.into_iter().find(|c| c.name == "ladder_m1_strap_l2000").unwrap();
        let unit = crate::network::ladder::PerMicron { ohms: 0.893, farads: 0.125e-15 };
        let network = crate::network::ladder::build(&case, &[unit, unit], 64).unwrap();
        let text = write(&[&network], &buffer(), "strapped ladder").unwrap();
        let spef = read(&text, "l.spef").unwrap();
        assert_eq!(compare(&spef, &[&network], &buffer(), "l.spef").unwrap(), network.element_count());
    }
}
