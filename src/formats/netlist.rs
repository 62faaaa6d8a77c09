use std::borrow::Cow;
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::io::{BufRead, BufReader, Write};
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_till1};
use nom::character::complete::{alpha0, one_of};
use nom::combinator::{all_consuming, map, opt, value};
use nom::number::complete::recognize_float;
use nom::{IResult, Parser};

use crate::network::{Network, NodeId};

// Supply and substrate nodes are AC ground for the reduction, but every capacitor keeps its
// own node.
pub const SUPPLY_NAMES: [&str; 5] = ["vpwr", "vpb", "vgnd", "vnb", "vsubs"];
pub const SUBSTRATE_NAMES: [&str; 1] = ["vsubs"];

// route element limits
// The range is kept at least three decades inside 1e-12 and 1e13 ohm, because one resistor of either
// value among 100 ohm ones already moves the DC check past 1 ppm in double precision.
// ngspice also raises anything below 1e-12 ohm to that value.
const OHMS_MIN: f64 = 1e-6;
const OHMS_MAX: f64 = 1e9;
// Capacitors are held to one microfarad, far above any on-chip net, because the moments
// grow as the cube of R times C and overflowed with a 1e101 F capacitor on a 400 ohm route.
const FARADS_MAX: f64 = 1e-6;

// physical lines from 1, inclusive
#[derive(Clone, Debug)]
pub struct Card {
    pub first: usize,
    pub last: usize,
}

// names borrowed from the lines
#[derive(Clone, Debug, PartialEq)]
pub enum Element<'a> {
    Resistor { name: &'a str, a: &'a str, b: &'a str, ohms: f64 },
    Capacitor { name: &'a str, a: &'a str, b: &'a str, farads: f64 },
    Instance { name: &'a str, pins: Vec<&'a str>, cell: &'a str },
}

impl<'a> Element<'a> {
    pub fn nodes(&self) -> Vec<&'a str> {
        match self {
            Element::Resistor { a, b, .. } | Element::Capacitor { a, b, .. } => vec![a, b],
            Element::Instance { pins, .. } => pins.clone(),
        }
    }
}

// first spelling of each node
pub fn spellings(top: &Top) -> BTreeMap<String, String> {
    let mut spelling = BTreeMap::new();
    for placed in &top.elements {
        for node in placed.element.nodes() {
            spelling.entry(key(node)).or_insert_with(|| node.to_string());
        }
    }
    spelling
}

#[derive(Clone, Debug)]
pub struct Placed<'a> {
    pub card: usize,
    pub element: Element<'a>,
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub open: usize,
    pub close: usize,
}

pub struct Netlist {
    pub origin: String,
    pub lines: Vec<String>,
    pub cards: Vec<Card>,
    pub subckts: Vec<Subckt>,
}

// subcircuit, or the whole file
pub struct Top<'a> {
    pub name: Option<String>,
    pub ports: Vec<String>,
    pub elements: Vec<Placed<'a>>,
    // reduced route goes before .ends
    pub close: Option<usize>,
}

pub fn key(name: &str) -> String {
    name.to_ascii_lowercase()
}

pub fn read(path: &Path) -> Result<Netlist, String> {
    let origin = path.display().to_string();
    let file = std::fs::File::open(path).map_err(|error| format!("{origin}: {error}"))?;
    let mut lines = Vec::new();
    for (index, line) in BufReader::new(file).lines().enumerate() {
        lines.push(line.map_err(|error| format!("{origin}:{}: {error}", index + 1))?);
    }
    from_lines(lines, &origin)
}

pub fn parse(text: &str, origin: &str) -> Result<Netlist, String> {
    from_lines(text.lines().map(str::to_string).collect(), origin)
}

fn from_lines(lines: Vec<String>, origin: &str) -> Result<Netlist, String> {
    let mut netlist = Netlist { origin: origin.to_string(), cards: logical_lines(&lines, origin)?, lines, subckts: Vec::new() };
    let mut subckts = Vec::new();
    let mut open: Option<(usize, String, Vec<String>)> = None;
    for index in 0..netlist.cards.len() {
        let mut words = netlist.words(index);
        let at = |message: &str| format!("{origin}:{}: {message}: {}", netlist.cards[index].first, netlist.text(index));
        let word = words.next().unwrap_or("");
        if word.eq_ignore_ascii_case(".subckt") {
            if open.is_some() {
                return Err(at("nested .subckt"));
            }
            let name = words.next().ok_or_else(|| at("expected `.subckt NAME PORTS...`"))?;
            let ports: Vec<String> = words.take_while(|w| !w.contains('=')).map(str::to_string).collect();
            open = Some((index, name.to_string(), ports));
        } else if word.eq_ignore_ascii_case(".ends") {
            let (start, name, ports) = open.take().ok_or_else(|| at(".ends without .subckt"))?;
            subckts.push(Subckt { name, ports, open: start, close: index });
        } else if word.eq_ignore_ascii_case(".end") {
            break;
        }
    }
    if let Some((start, name, _)) = open {
        return Err(format!("{origin}:{}: .subckt {name} has no .ends", netlist.cards[start].first));
    }
    netlist.subckts = subckts;
    Ok(netlist)
}

impl Netlist {
    // continuations joined, comments dropped
    pub fn text(&self, card: usize) -> Cow<'_, str> {
        let Card { first, last } = self.cards[card];
        let head = body(&self.lines[first - 1]);
        if first == last {
            return Cow::Borrowed(head);
        }
        let mut text = head.to_string();
        for line in &self.lines[first..last] {
            if let Some(rest) = body(line).strip_prefix('+') {
                text.push(' ');
                text.push_str(rest.trim());
            }
        }
        Cow::Owned(text)
    }

    // physical lines, not joined
    pub fn words(&self, card: usize) -> impl Iterator<Item = &str> {
        let Card { first, last } = self.cards[card];
        self.lines[first - 1..last].iter().flat_map(|line| {
            let body = body(line);
            body.strip_prefix('+').unwrap_or(body).split_whitespace()
        })
    }

    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| key(&s.name) == key(name))
    }

    // named or last subcircuit, else file
    pub fn top(&self, name: Option<&str>) -> Result<Top<'_>, String> {
        let (range, top_name, ports, close) = match name {
            Some(name) => {
                let subckt = self.subckt(name).ok_or_else(|| format!("{}: no .subckt {name}{}", self.origin, if self.subckts.is_empty() { "; the file holds no subcircuit" } else { "" }))?;
                (subckt.open + 1..subckt.close, Some(subckt.name.clone()), subckt.ports.clone(), Some(subckt.close))
            }
            None => match self.subckts.last() {
                Some(subckt) => (subckt.open + 1..subckt.close, Some(subckt.name.clone()), subckt.ports.clone(), Some(subckt.close)),
                None => (0..self.cards.len(), None, Vec::new(), None),
            },
        };
        let mut elements = Vec::with_capacity(range.len());
        for index in range {
            let words: Vec<&str> = self.words(index).collect();
            let at = |message: String| format!("{}:{}: {message}: {}", self.origin, self.cards[index].first, self.text(index));
            let word = words.first().copied().unwrap_or("");
            let first = word.chars().next().unwrap_or(' ').to_ascii_lowercase();
            let element = match first {
                '.' => match key(word).as_str() {
                    ".end" => break,
                    _ => return Err(at(format!("unsupported card {word} in the cell that is reduced"))),
                },
                'r' | 'c' => two_terminal(&words, first).map_err(at)?,
                'x' => instance(&words).map_err(at)?,
                _ => return Err(at(format!("unsupported element {word}; the cell that is reduced may hold R, C and X lines"))),
            };
            elements.push(Placed { card: index, element });
        }
        if top_name.is_none() && elements.is_empty() {
            return Err(format!("{}: the file holds no subcircuit and no element", self.origin));
        }
        Ok(Top { name: top_name, ports, elements, close })
    }

    // through the cell's port names
    pub fn pin_node(&self, top: &Top, pin: &str) -> Result<String, String> {
        let (instance_name, pin_name) = pin.split_once(':').ok_or_else(|| format!("--driver-pin {pin}: expected INSTANCE:PIN"))?;
        let (card, pins, cell) = top
            .elements
            .iter()
            .find_map(|placed| match &placed.element {
                Element::Instance { name, pins, cell } if key(name) == key(instance_name) => Some((placed.card, pins, cell)),
                _ => None,
            })
            .ok_or_else(|| {
                if self.subckts.is_empty() {
                    format!("{}: no instance {instance_name}, because the file holds no subcircuit to define its cell", self.origin)
                } else {
                    format!("{}: no instance {instance_name} in the cell that is reduced", self.origin)
                }
            })?;
        let line = self.cards[card].first;
        let subckt = self.subckt(cell).ok_or_else(|| format!("{}:{line}: cell {cell} of {instance_name} is not defined in the file", self.origin))?;
        if subckt.ports.len() != pins.len() {
            return Err(format!("{}:{line}: {instance_name} has {} pins, {cell} has {} ports", self.origin, pins.len(), subckt.ports.len()));
        }
        let index = subckt.ports.iter().position(|p| key(p) == key(pin_name)).ok_or_else(|| format!("{}: cell {cell} has no pin {pin_name}", self.origin))?;
        Ok(pins[index].to_string())
    }
}

fn two_terminal<'a>(words: &[&'a str], letter: char) -> Result<Element<'a>, String> {
    let &[name, a, b, value, ref rest @ ..] = words else {
        return Err("expected `NAME NODE NODE VALUE`".into());
    };
    if rest.iter().any(|w| !w.contains('=')) || [a, b].iter().any(|n| n.contains('=')) {
        return Err("expected `NAME NODE NODE VALUE`".into());
    }
    let value = match quantity(value) {
        Ok((_, v)) if v.is_finite() => v,
        _ => return Err(format!("bad value {value}")),
    };
    if letter == 'r' {
        if value <= 0.0 {
            return Err(format!("resistor {name} is not positive"));
        }
        Ok(Element::Resistor { name, a, b, ohms: value })
    } else {
        Ok(Element::Capacitor { name, a, b, farads: value })
    }
}

fn instance<'a>(words: &[&'a str]) -> Result<Element<'a>, String> {
    let plain = words.iter().take_while(|w| !w.contains('=')).count();
    if plain < 3 || words[plain..].iter().any(|w| !w.contains('=')) {
        return Err("expected `XNAME PINS... CELL [PARAMETERS]`".into());
    }
    Ok(Element::Instance { name: words[0], pins: words[1..plain - 1].to_vec(), cell: words[plain - 1] })
}

// continuations extend the card before
fn logical_lines(lines: &[String], origin: &str) -> Result<Vec<Card>, String> {
    let mut cards: Vec<Card> = Vec::new();
    for (index, raw) in lines.iter().enumerate() {
        let body = body(raw);
        if body.is_empty() {
            continue;
        }
        if body.starts_with('+') {
            let Some(last) = cards.last_mut() else {
                return Err(format!("{origin}:{}: continuation with no line before it: {body}", index + 1));
            };
            last.last = index + 1;
            continue;
        }
        cards.push(Card { first: index + 1, last: index + 1 });
    }
    Ok(cards)
}

// empty for a comment line
fn body(line: &str) -> &str {
    let body = strip_inline_comment(line).trim();
    if body.starts_with('*') { "" } else { body }
}

// As in ngspice, `$` and `;` open a comment only at the start of a line or after white
// space, so node names can still contain them.
fn strip_inline_comment(line: &str) -> &str {
    let mut previous = ' ';
    for (index, character) in line.char_indices() {
        if (character == '$' || character == ';') && previous.is_whitespace() {
            return &line[..index];
        }
        previous = character;
    }
    line
}

fn token(input: &str) -> IResult<&str, &str> {
    take_till1(|character: char| character.is_whitespace()).parse(input)
}

// trailing unit letters ignored
pub fn quantity(input: &str) -> IResult<&str, f64> {
    let (_, input) = all_consuming(token).parse(input)?;
    let (rest, (mantissa, factor, _)) = all_consuming((recognize_float, opt(scale), alpha0)).parse(input)?;
    let mantissa: f64 = mantissa.parse().map_err(|_| nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float)))?;
    Ok((rest, mantissa * factor.unwrap_or(1.0)))
}

fn scale(input: &str) -> IResult<&str, f64> {
    alt((
        value(1e6, tag_no_case("meg")),
        value(25.4e-6, tag_no_case("mil")),
        map(one_of("afpnumkgtAFPNUMKGT"), |letter: char| match letter.to_ascii_lowercase() {
            'a' => 1e-18,
            'f' => 1e-15,
            'p' => 1e-12,
            'n' => 1e-9,
            'u' => 1e-6,
            'm' => 1e-3,
            'k' => 1e3,
            'g' => 1e9,
            _ => 1e12,
        }),
    ))
    .parse(input)
}

// ngspice passes over letters that start with no scale factor (the `O` of `5O`) as it does
// a unit. An element's own unit (`ohm` on a resistor) is not reported.
fn stray_letters(text: &str, letter: char) -> Option<&str> {
    let (letters, _) = recognize_float::<&str, nom::error::Error<&str>>(text).ok()?;
    if letters.is_empty() || scale(letters).is_ok() || (letter == 'r' && letters.eq_ignore_ascii_case("ohm")) {
        return None;
    }
    Some(letters)
}

// driver, far ends, extra grounds
#[derive(Clone, Debug, Default)]
pub struct Terminals {
    pub driver: String,
    pub far_ends: Vec<String>,
    pub grounds: Vec<String>,
}

// net 0, then one-node neighbours
pub struct Route {
    pub network: Network,
    // cards the reduced route replaces
    pub cards: BTreeSet<usize>,
    pub hazards: Vec<String>,
    pub zero_caps: usize,
}

pub fn is_supply(name: &str, terminals: &Terminals) -> bool {
    SUPPLY_NAMES.contains(&key(name).as_str()) || terminals.grounds.iter().any(|g| key(g) == key(name))
}

fn is_substrate(name: &str, terminals: &Terminals) -> bool {
    SUBSTRATE_NAMES.contains(&key(name).as_str()) || terminals.grounds.iter().any(|g| key(g) == key(name))
}

// power pins, true on supply
pub const POWER_PINS: [(&str, bool); 4] = [("vpwr", true), ("vpb", true), ("vgnd", false), ("vnb", false)];

// pin on an unnamed supply
#[derive(Clone, Debug, PartialEq)]
pub struct PowerPin {
    pub card: usize,
    // such as Xxdrv0:VPWR
    pub pin: String,
    pub node: String,
    pub high: bool,
    pub port: bool,
}

// unpowered pins and undefined cells
pub fn unnamed_power_pins(netlist: &Netlist, top: &Top, terminals: &Terminals) -> (Vec<PowerPin>, Vec<(usize, String, String)>) {
    let mut found = Vec::new();
    let mut undefined = Vec::new();
    for placed in &top.elements {
        let Element::Instance { name, pins, cell } = &placed.element else {
            continue;
        };
        let Some(subckt) = netlist.subckt(cell) else {
            undefined.push((placed.card, name.to_string(), cell.to_string()));
            continue;
        };
        for (port, node) in subckt.ports.iter().zip(pins) {
            let Some(&(_, high)) = POWER_PINS.iter().find(|(name, _)| *name == key(port)) else {
                continue;
            };
            if *node == "0" || is_supply(node, terminals) {
                continue;
            }
            let is_port = top.ports.iter().any(|p| key(p) == key(node));
            found.push(PowerPin { card: placed.card, pin: format!("{name}:{port}"), node: node.to_string(), high, port: is_port });
        }
    }
    (found, undefined)
}

// such as OUT.n0
pub fn extresist_node(name: &str) -> bool {
    name.rsplit_once(".n").is_some_and(|(stem, digits)| !stem.is_empty() && !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit()))
}

// node keys and resistor groups
struct Nodes<'a> {
    index: HashMap<String, usize>,
    spelling: Vec<&'a str>,
    parent: Vec<usize>,
}

impl<'a> Nodes<'a> {
    fn new(top: &Top<'a>) -> Self {
        let mut index = HashMap::new();
        let mut spelling = Vec::new();
        for placed in &top.elements {
            for node in placed.element.nodes() {
                index.entry(key(node)).or_insert_with(|| {
                    spelling.push(node);
                    spelling.len() - 1
                });
            }
        }
        let parent = (0..spelling.len()).collect();
        Nodes { index, spelling, parent }
    }

    fn id(&self, name: &str) -> Option<usize> {
        self.index.get(&key(name)).copied()
    }

    fn spelled(&self, name: &str) -> &'a str {
        self.spelling[self.index[&key(name)]]
    }

    fn root(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    fn join(&mut self, a: &str, b: &str) {
        let (Some(a), Some(b)) = (self.id(a), self.id(b)) else {
            return;
        };
        let (x, y) = (self.root(a), self.root(b));
        self.parent[x.max(y)] = x.min(y);
    }

    fn group(&mut self, name: &str) -> BTreeSet<String> {
        let Some(id) = self.id(name) else {
            return BTreeSet::from([key(name)]);
        };
        let root = self.root(id);
        let mut members = BTreeSet::new();
        for node in 0..self.parent.len() {
            if self.root(node) == root {
                members.insert(key(self.spelling[node]));
            }
        }
        members
    }
}

pub fn route(netlist: &Netlist, top: &Top, terminals: &Terminals, collapsed: bool) -> Result<Route, String> {
    let origin = &netlist.origin;
    let line = |card: usize| netlist.cards[card].first;
    let mut hazards = Vec::new();

    let mut nodes = Nodes::new(top);

    // ports
    for port in &top.ports {
        if nodes.id(port).is_none() {
            return Err(format!("{origin}: port {port} of {} is reached by no element; ngspice would read it without a word", top.name.as_deref().unwrap_or("the file")));
        }
    }
    let mut floating: BTreeSet<String> = BTreeSet::new();
    for placed in &top.elements {
        if let Element::Resistor { a, b, .. } | Element::Capacitor { a, b, .. } = &placed.element {
            for node in [a, b] {
                let loose = is_substrate(node, terminals) && !top.ports.iter().any(|p| key(p) == key(node));
                if loose && top.name.is_some() && floating.insert(key(node)) {
                    hazards.push(format!(
                        "{origin}:{}: substrate node {node} is not a port of {}; its capacitors go to a floating node when the cell is placed",
                        line(placed.card),
                        top.name.as_deref().unwrap_or("")
                    ));
                }
            }
        }
    }

    // power pins off every supply
    let (power_pins, undefined) = unnamed_power_pins(netlist, top, terminals);
    let mut unpowered: Vec<(&str, Vec<&PowerPin>)> = Vec::new();
    for pin in power_pins.iter().filter(|p| !p.port) {
        match unpowered.iter_mut().find(|(node, _)| key(node) == key(&pin.node)) {
            Some((_, pins)) => pins.push(pin),
            None => unpowered.push((&pin.node, vec![pin])),
        }
    }
    for (node, pins) in &unpowered {
        let names: Vec<&str> = pins.iter().map(|p| p.pin.as_str()).collect();
        hazards.push(format!(
            "{origin}:{}: node {node} holds supply pins {} and is no port, supply name or --ground node, so nothing powers them when the cell is placed",
            line(pins[0].card),
            names.join(" ")
        ));
    }
    for (card, instance, cell) in &undefined {
        hazards.push(format!("{origin}:{}: cell {cell} of {instance} is not defined in the file, so its supply pins are not checked", line(*card)));
    }

    // values read past their letters
    for placed in &top.elements {
        let (name, letter, kind, read, unit) = match &placed.element {
            Element::Resistor { name, ohms, .. } => (name, 'r', "resistor", ohms, "ohm"),
            Element::Capacitor { name, farads, .. } => (name, 'c', "capacitor", farads, "F"),
            Element::Instance { .. } => continue,
        };
        let Some(text) = netlist.words(placed.card).nth(3) else { continue };
        if let Some(letters) = stray_letters(text, letter) {
            hazards.push(format!("{origin}:{}: {kind} {name} has the value {text}, whose letters {letters} are no scale factor; read as {read} {unit}, as ngspice reads it", line(placed.card)));
        }
    }

    // terminals
    let driver = key(&terminals.driver);
    let far_ends: Vec<String> = terminals.far_ends.iter().map(|f| key(f)).collect();
    if far_ends.is_empty() {
        return Err(format!("{origin}: no far end given for driver {}", terminals.driver));
    }
    for (role, name) in std::iter::once(("driver", &driver)).chain(far_ends.iter().map(|n| ("far end", n))) {
        if name == "0" || is_supply(name, terminals) {
            return Err(format!("{origin}: {role} {name} is a ground or supply node"));
        }
        if nodes.id(name).is_none() {
            return Err(format!("{origin}: {role} {name} does not occur in the cell that is reduced"));
        }
    }
    for (index, name) in far_ends.iter().enumerate() {
        if *name == driver && !collapsed {
            return Err(format!("{origin}: {name} is both the driver and a far end"));
        }
        if far_ends[..index].contains(name) {
            return Err(format!("{origin}: far end {name} is given twice"));
        }
    }

    // nets as resistor groups
    for placed in &top.elements {
        if let Element::Resistor { name, a, b, .. } = &placed.element {
            if key(a) == key(b) {
                hazards.push(format!("{origin}:{}: resistor {name} joins node {a} to itself; left out", line(placed.card)));
                continue;
            }
            // Supply rails split by extresist are nets of their own and never the route.
            if [a, b].iter().any(|node| key(node) == "0" || is_supply(node, terminals)) {
                continue;
            }
            nodes.join(a, b);
        }
    }
    let members = nodes.group(&driver);
    for far in &far_ends {
        if !members.contains(far) {
            return Err(format!("{origin}: far end {far} is not joined to driver {driver} by resistors"));
        }
    }

    // network
    let mut network = Network::default();
    let route_net = network.add_net(nodes.spelled(&far_ends[0]));
    let mut ids: BTreeMap<String, NodeId> = BTreeMap::new();
    for member in &members {
        ids.insert(member.clone(), network.add_node(route_net, nodes.spelled(member)));
    }
    network.nets[route_net].driver = ids[&driver];
    network.nets[route_net].far_ends = far_ends.iter().map(|f| ids[f]).collect();

    let mut cards = BTreeSet::new();
    let mut zero_caps = 0;
    let mut parallel: BTreeMap<(String, String), Vec<(String, f64, usize)>> = BTreeMap::new();
    for placed in &top.elements {
        match &placed.element {
            Element::Resistor { name, a, b, ohms } => {
                let (ka, kb) = (key(a), key(b));
                if members.contains(&ka) != members.contains(&kb) {
                    let (inside, outside) = if members.contains(&ka) { (a, b) } else { (b, a) };
                    return Err(format!(
                        "{origin}:{}: resistor {name} joins route node {inside} to {outside}, a ground or supply node; the route may reach those only through capacitors",
                        line(placed.card)
                    ));
                }
                if !members.contains(&ka) {
                    continue;
                }
                cards.insert(placed.card);
                if ka == kb {
                    continue;
                }
                if !(OHMS_MIN..=OHMS_MAX).contains(ohms) {
                    return Err(format!("{origin}:{}: resistor {name} of {ohms:e} ohm is outside {OHMS_MIN:e} to {OHMS_MAX:e} ohm, the range in which the route can be solved and checked", line(placed.card)));
                }
                network.resistor(ids[&ka], ids[&kb], *ohms);
                parallel.entry((ka.clone().min(kb.clone()), ka.max(kb))).or_default().push((name.to_string(), *ohms, line(placed.card)));
            }
            Element::Capacitor { name, a, b, farads } => {
                let (ka, kb) = (key(a), key(b));
                if !members.contains(&ka) && !members.contains(&kb) {
                    continue;
                }
                cards.insert(placed.card);
                if *farads == 0.0 {
                    zero_caps += 1;
                    continue;
                }
                if !(farads.abs() <= FARADS_MAX) {
                    return Err(format!("{origin}:{}: capacitor {name} of {farads:e} F is larger than {FARADS_MAX:e} F in size, past which the route's delay moments can overflow", line(placed.card)));
                }
                if *farads < 0.0 {
                    hazards.push(format!("{origin}:{}: capacitor {name} is negative ({:e} F); kept, and its nodes are never eliminated", line(placed.card), farads));
                }
                let (inside, other) = if members.contains(&ka) { (ka, kb) } else { (kb, ka) };
                if other == "0" {
                    network.ground_cap(ids[&inside], *farads);
                    continue;
                }
                if !ids.contains_key(&other) {
                    let net = network.add_net(nodes.spelled(&other));
                    let node = network.add_node(net, nodes.spelled(&other));
                    network.nets[net].driver = node;
                    ids.insert(other.clone(), node);
                }
                network.cap(ids[&inside], ids[&other], *farads);
            }
            Element::Instance { .. } => {}
        }
    }

    // parallel groups at an instance pin
    let mut instance_pins: BTreeSet<String> = BTreeSet::new();
    for placed in &top.elements {
        if let Element::Instance { pins, .. } = &placed.element {
            instance_pins.extend(pins.iter().map(|p| key(p)).filter(|p| members.contains(p)));
        }
    }
    for ((a, b), group) in &parallel {
        if group.len() > 1 && (instance_pins.contains(a) || instance_pins.contains(b)) {
            let list: Vec<String> = group.iter().map(|(name, ohms, at)| format!("{name} {ohms} ohm (line {at})")).collect();
            let conductance: f64 = group.iter().map(|(_, ohms, _)| 1.0 / ohms).sum();
            hazards.push(format!(
                "{origin}:{}: {} resistors in parallel join instance pin node {} and {}: {}, {:.4} ohm together; ext2spice may have given the pin and the port one name",
                group[0].2,
                group.len(),
                nodes.spelled(if instance_pins.contains(a) { a } else { b }),
                nodes.spelled(if instance_pins.contains(a) { b } else { a }),
                list.join(", "),
                1.0 / conductance
            ));
        }
    }

    network.check_connected().map_err(|error| format!("{origin}: {error}"))?;
    Ok(Route { network, cards, hazards, zero_caps })
}

// supply capacitors count as ground
pub fn totals(top: &Top, node: &str, terminals: &Terminals) -> (f64, f64) {
    let mut nodes = Nodes::new(top);
    for placed in &top.elements {
        if let Element::Resistor { a, b, .. } = &placed.element {
            nodes.join(a, b);
        }
    }
    let members = nodes.group(node);
    let (mut ground, mut coupling) = (0.0, 0.0);
    for placed in &top.elements {
        if let Element::Capacitor { a, b, farads, .. } = &placed.element {
            let other = match (members.contains(&key(a)), members.contains(&key(b))) {
                (true, false) => b,
                (false, true) => a,
                _ => continue,
            };
            // An unlabelled supply keeps its instance's pin name (xdrv0/VNB), as in the rebuild
            // from .ext.
            let pin = other.rsplit('/').next().unwrap_or(other);
            if *other == "0" || is_supply(other, terminals) || is_supply(pin, terminals) {
                ground += farads;
            } else {
                coupling += farads;
            }
        }
    }
    (ground, coupling)
}

// reduced route in place
pub fn write(netlist: &Netlist, top: &Top, route: &Route, reduced: &Network, renamed: &BTreeMap<usize, String>, header: &[String], out: &mut dyn Write) -> std::io::Result<()> {
    // Only names of the form Rred1 and Cred1 can clash with the new ones.
    let mut used: BTreeSet<String> = top
        .elements
        .iter()
        .map(|p| match &p.element {
            Element::Resistor { name, .. } | Element::Capacitor { name, .. } | Element::Instance { name, .. } => name,
        })
        .filter(|name| name.get(..4).is_some_and(|prefix| prefix.eq_ignore_ascii_case("rred") || prefix.eq_ignore_ascii_case("cred")))
        .map(|name| key(name))
        .collect();
    let mut fresh = |prefix: &str, count: &mut usize| loop {
        *count += 1;
        let name = format!("{prefix}{count}");
        if used.insert(key(&name)) {
            return name;
        }
    };
    // reduced elements
    let node = |n: Option<NodeId>| n.map(|n| reduced.nodes[n].name.clone()).unwrap_or_else(|| "0".to_string());
    let mut body = String::new();
    let (mut resistors, mut capacitors) = (0, 0);
    for r in reduced.resistors.iter().filter(|r| reduced.nodes[r.a].net == 0) {
        body.push_str(&format!("{} {} {} {:.9e}\n", fresh("Rred", &mut resistors), node(Some(r.a)), node(Some(r.b)), r.ohms));
    }
    for c in reduced.capacitors.iter().filter(|c| reduced.nodes[c.a].net == 0 || c.b.is_some_and(|b| reduced.nodes[b].net == 0)) {
        body.push_str(&format!("{} {} {} {:.9e}\n", fresh("Cred", &mut capacitors), node(Some(c.a)), node(c.b), c.farads));
    }

    // cards dropped or renamed
    let mut skip: BTreeSet<usize> = BTreeSet::new();
    let mut replace: BTreeMap<usize, String> = BTreeMap::new();
    for &card in &route.cards {
        skip.extend(netlist.cards[card].first..=netlist.cards[card].last);
    }
    for (&card, text) in renamed {
        let c = &netlist.cards[card];
        replace.insert(c.first, text.clone());
        skip.extend(c.first + 1..=c.last);
    }
    let insert_at = match top.close {
        Some(card) => netlist.cards[card].first,
        None => (0..netlist.cards.len()).find(|&c| netlist.text(c).eq_ignore_ascii_case(".end")).map(|c| netlist.cards[c].first).unwrap_or(netlist.lines.len() + 1),
    };

    // output
    for line in header {
        writeln!(out, "* {line}")?;
    }
    for (index, line) in netlist.lines.iter().enumerate() {
        let number = index + 1;
        if number == insert_at {
            out.write_all(body.as_bytes())?;
        }
        if let Some(new) = replace.get(&number) {
            writeln!(out, "{new}")?;
        } else if !skip.contains(&number) {
            writeln!(out, "{line}")?;
        }
    }
    if insert_at > netlist.lines.len() {
        out.write_all(body.as_bytes())?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn terminals(driver: &str, far_ends: &[&str]) -> Terminals {
        Terminals { driver: driver.into(), far_ends: far_ends.iter().map(|f| f.to_string()).collect(), grounds: Vec::new() }
    }

    fn read_route(text: &str, driver: &str, far_ends: &[&str]) -> Result<Route, String> {
        let netlist = parse(text, "route.spice")?;
        let top = netlist.top(None)?;
        route(&netlist, &top, &terminals(driver, far_ends), false)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    const CELL: &str = ".subckt buf A VGND VNB VPB VPWR X\nM0 X A VGND VNB nfet\n.ends\n";

    #[test]
    fn small_netlist_values() {
        let text = "* route\nR1 a b 1.5k\nC1 b 0 2.5f $ wire\nR2 b c\n+ 2meg\nC2 c GND 3fF\nC3 a C 40f ; same net\n.end\n";
        let route = read_route(text, "A", &["c"]).unwrap();
        let network = &route.network;
        let names: Vec<&str> = network.nodes.iter().map(|node| node.name.as_str()).collect();
        assert_eq!(names, ["a", "b", "c", "GND"]);
        assert!(close(network.resistors[0].ohms, 1500.0) && close(network.resistors[1].ohms, 2e6));
        assert_eq!(network.capacitors[0].b, None);
        assert!(close(network.capacitors[0].farads, 2.5e-15));
        assert_eq!(network.capacitors[1].b, Some(3));
        assert_eq!(network.capacitors[2].b, Some(2));
        assert_eq!(route.cards.len(), 5);
        assert!(route.hazards.is_empty());
    }

    #[test]
    fn suffixes_and_units() {
        let cases = [("1", 1.0), ("2.2p", 2.2e-12), ("3N", 3e-9), ("4uF", 4e-6), ("5ms", 5e-3), ("6Meg", 6e6), ("7g", 7e9), ("8t", 8e12), ("9ohm", 9.0), ("1e3", 1e3), (".5k", 500.0), ("40aF", 40e-18)];
        for (text, expected) in cases {
            let (_, value) = quantity(text).unwrap();
            assert!(close(value, expected), "{text}: {value}");
        }
        assert!(quantity("abc").is_err());
        assert!(quantity("1k2").is_err());
    }

    #[test]
    fn letters_that_are_no_scale_factor_are_a_hazard() {
        // ngspice 45 reads 5O and 5ohm as 5 ohm and 3mil as 7.62e-5 ohm.
        let cases = [
            ("R3 n2 n3 5O", 5.0, Some("O")),
            ("R3 n2 n3 5ohm", 5.0, None),
            ("R3 n2 n3 5Ohms", 5.0, Some("Ohms")),
            ("C3 n3 0 2e-15ohm", 2e-15, Some("ohm")),
            ("C3 n3 0 1pF", 1e-12, None),
            ("R3 n2 n3 1.5k", 1500.0, None),
            ("R3 n2 n3 2meg", 2e6, None),
            ("R3 n2 n3 3mil", 76.2e-6, None),
            ("R3 n2 n3 7", 7.0, None),
        ];
        for (card, expected, letters) in cases {
            let route = read_route(&format!("R1 n1 n2 10\n{card}\nR9 n2 n3 10\n"), "n1", &["n3"]).unwrap();
            let read = route.network.resistors.iter().map(|r| r.ohms).chain(route.network.capacitors.iter().map(|c| c.farads)).find(|&v| v != 10.0).unwrap();
            assert!(close(read, expected), "{card}: {read}");
            let hazard = route.hazards.iter().find(|h| h.contains("no scale factor"));
            match letters {
                Some(letters) => {
                    let hazard = hazard.unwrap_or_else(|| panic!("{card}: {:?}", route.hazards));
                    assert!(hazard.starts_with("route.spice:2: ") && hazard.contains(&format!("{} has the value", &card[..2])) && hazard.contains(&format!("letters {letters} ")), "{hazard}");
                }
                None => assert!(hazard.is_none(), "{card}: {hazard:?}"),
            }
        }
    }

    #[test]
    fn values_just_past_each_limit_fail() {
        let resistor = |ohms: &str| read_route(&format!("R1 a b 10\nR2 b c {ohms}\nC1 c 0 1f\n"), "a", &["c"]);
        let capacitor = |farads: &str| read_route(&format!("R1 a b 10\nR2 b c 10\nC1 c 0 {farads}\n"), "a", &["c"]);
        for inside in ["1e-6", "1e9", "1u", "1meg"] {
            assert!(resistor(inside).is_ok(), "{inside}: {:?}", resistor(inside).err());
        }
        for inside in ["1e-6", "-1e-6", "1e-300", "1f"] {
            assert!(capacitor(inside).is_ok(), "{inside}: {:?}", capacitor(inside).err());
        }
        for (outside, shown) in [("0.999999e-6", "9.99999e-7"), ("1.000001e9", "1.000001e9"), ("1e20", "1e20"), ("1e300", "1e300"), ("1e-30", "1e-30"), ("1e-300", "1e-300")] {
            let error = resistor(outside).err().unwrap();
            assert!(error.starts_with("route.spice:2: resistor R2 of ") && error.contains(&format!(" {shown} ohm ")), "{outside}: {error}");
        }
        for (outside, shown) in [("1.000001e-6", "1.000001e-6"), ("-1.000001e-6", "-1.000001e-6"), ("1e300", "1e300")] {
            let error = capacitor(outside).err().unwrap();
            assert!(error.starts_with("route.spice:3: capacitor C1 of ") && error.contains(&format!(" {shown} F ")), "{outside}: {error}");
        }
    }

    #[test]
    fn empty_netlist_holds_no_subcircuit() {
        for text in ["", "* only a comment\n\n", ".end\n"] {
            let netlist = parse(text, "empty.spice").unwrap();
            let error = netlist.top(None).err().unwrap();
            assert!(error.starts_with("empty.spice: ") && error.contains("holds no subcircuit"), "{error}");
            let error = netlist.top(Some("route_top")).err().unwrap();
            assert!(error.contains("no .subckt route_top") && error.contains("holds no subcircuit"), "{error}");
        }
        let netlist = parse("R1 a b 1\n", "flat.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let error = netlist.pin_node(&top, "Xxdrv0:X").unwrap_err();
        assert!(error.contains("no instance Xxdrv0") && error.contains("holds no subcircuit"), "{error}");
    }

    #[test]
    fn garbled_line_names_file_and_line() {
        let error = read_route("R0 a c 1\n\nR1 a b abc\n", "a", &["b"]).err().unwrap();
        assert!(error.starts_with("route.spice:3:") && error.contains("R1 a b abc"), "{error}");
        let error = read_route("R1 a b\n", "a", &["b"]).err().unwrap();
        assert!(error.starts_with("route.spice:1:"), "{error}");
        let error = read_route(".subckt top a b\nR1 a b 1\n", "a", &["b"]).err().unwrap();
        assert!(error.contains("no .ends"), "{error}");
    }

    #[test]
    fn transistor_in_the_reduced_cell_fails() {
        let error = read_route("R1 a b 1\nM1 b g 0 0 nfet\n", "a", &["b"]).err().unwrap();
        assert!(error.starts_with("route.spice:2:") && error.contains("M1"), "{error}");
        let error = read_route(".subckt top a b\n.param w=1\nR1 a b 1\n.ends\n", "a", &["b"]).err().unwrap();
        assert!(error.starts_with("route.spice:2:"), "{error}");
    }

    #[test]
    fn transistors_of_an_instantiated_cell_are_carried() {
        let text = format!("{CELL}.subckt top IN OUT VPWR VGND\nXdrv0 IN VGND VGND VPWR VPWR n1 buf\nR1 n1 OUT 10\nC1 OUT VGND 1f\n.ends\n");
        let route = read_route(&text, "n1", &["OUT"]).unwrap();
        assert_eq!(route.network.net_nodes(0).len(), 2);
        assert_eq!(route.network.nets[0].name, "OUT");
    }

    #[test]
    fn nonpositive_resistor_fails() {
        let error = read_route("R1 a b 0\n", "a", &["b"]).err().unwrap();
        assert!(error.starts_with("route.spice:1:") && error.contains("R1"), "{error}");
    }

    #[test]
    fn card_text_is_joined_on_demand() {
        let netlist = parse("R1 a b\n* note\n\n+ 1k $ wire\nC1 b 0 1f ; load\n", "route.spice").unwrap();
        assert_eq!((netlist.cards[0].first, netlist.cards[0].last), (1, 4));
        assert_eq!(netlist.text(0), "R1 a b 1k");
        assert!(matches!(netlist.text(1), Cow::Borrowed("C1 b 0 1f")));
    }

    #[test]
    fn unreadable_line_names_file_and_line() {
        let path = std::env::temp_dir().join(format!("oxbow-netlist-{}.spice", std::process::id()));
        std::fs::write(&path, b"R1 a b 1\nC1 b 0 \xff\n").unwrap();
        let error = read(&path).err().unwrap();
        std::fs::remove_file(&path).ok();
        assert!(error.starts_with(&format!("{}:2:", path.display())), "{error}");
    }

    #[test]
    fn totals_follow_resistors_in_any_order() {
        let text = "C1 a 0 1f\nC2 d VGND 2f\nC3 c x 4f\nR3 c d 1\nR2 b c 1\nR1 a b 1\nC4 x 0 8f\n";
        let netlist = parse(text, "route.spice").unwrap();
        let top = netlist.top(None).unwrap();
        for node in ["a", "D"] {
            let (ground, coupling) = totals(&top, node, &terminals("a", &["d"]));
            assert!(close(ground, 3e-15) && close(coupling, 4e-15), "{node}: {ground} {coupling}");
        }
    }

    #[test]
    fn capacitance_to_an_unlabelled_supply_is_ground() {
        let text = "R1 a b 1\nC1 b xdrv0/VNB 1f\nC2 b xdrv0/VNBX 2f\nC3 a drv/x/VPWR 4f\n";
        let netlist = parse(text, "route.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let (ground, coupling) = totals(&top, "a", &terminals("a", &["b"]));
        assert!(close(ground, 5e-15) && close(coupling, 2e-15), "{ground} {coupling}");
    }

    #[test]
    fn new_names_skip_those_in_use() {
        let text = "R1 a b 1\nRred1 b c 1\nC1 c 0 1f\nCRED1 x 0 1f\n";
        let netlist = parse(text, "route.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let route = route(&netlist, &top, &terminals("a", &["c"]), false).unwrap();
        let reduced = crate::network::ticer::reduce(&route.network, 1.0).network;
        let mut written = Vec::new();
        write(&netlist, &top, &route, &reduced, &BTreeMap::new(), &[], &mut written).unwrap();
        let written = String::from_utf8(written).unwrap();
        assert!(written.starts_with("CRED1 x 0 1f\nRred2 a c ") && written.contains("\nCred2 c 0 "), "{written}");
    }

    #[test]
    fn missing_file_names_path() {
        let error = read(Path::new("/nonexistent/route_missing.spice")).err().unwrap();
        assert!(error.contains("/nonexistent/route_missing.spice"), "{error}");
    }

    #[test]
    fn port_at_far_end_with_internal_driver() {
        // port label at far end
        let text = ".subckt route OUT VSUBS\nR1 a_10_20# a_30_20# 12\nR2 a_30_20# OUT 8.5\nC1 a_30_20# VSUBS 1f\nC2 OUT 0 2f\n.ends\n";
        let route = read_route(text, "a_10_20#", &["OUT"]).unwrap();
        assert!(route.hazards.is_empty(), "{:?}", route.hazards);
        let network = &route.network;
        let net = &network.nets[0];
        assert_eq!(network.nodes[net.driver].name, "a_10_20#");
        assert_eq!(network.nodes[net.far_ends[0]].name, "OUT");
        assert!(close(network.dc_resistance(net.driver, net.far_ends[0]).unwrap(), 20.5));
        assert_eq!(network.net_nodes(0).len(), 3);
    }

    #[test]
    fn unknown_terminal_is_named() {
        let error = read_route("R1 a b 1\n", "a", &["far_pin"]).err().unwrap();
        assert!(error.contains("far_pin"), "{error}");
        let error = read_route("R1 a b 1\nR2 c d 1\nC1 b c 1f\n", "a", &["d"]).err().unwrap();
        assert!(error.contains("far end d is not joined"), "{error}");
    }

    #[test]
    fn port_reached_by_no_element_fails() {
        let error = read_route(".subckt w a b lonely\nR1 a b 1\n.ends\n", "a", &["b"]).err().unwrap();
        assert!(error.contains("port lonely") && error.contains("no element"), "{error}");
    }

    #[test]
    fn empty_far_ends_fail() {
        assert!(read_route("R1 a b 1\n", "a", &[]).is_err());
    }

    #[test]
    fn negative_capacitor_kept_and_reported() {
        let route = read_route("R1 a b 1\nC1 b 0 -0.2f\n", "a", &["b"]).unwrap();
        assert!(close(route.network.capacitors[0].farads, -0.2e-15));
        assert_eq!(route.hazards.len(), 1);
        assert!(route.hazards[0].contains("C1") && route.hazards[0].contains(":2:"), "{}", route.hazards[0]);
    }

    #[test]
    fn zero_capacitors_are_dropped_and_counted() {
        let route = read_route("R1 a b 1\nC1 b 0 0\nC2 a 0 -0\nC3 b 0 1f\n", "a", &["b"]).unwrap();
        assert_eq!(route.zero_caps, 2);
        assert_eq!(route.network.capacitors.len(), 1);
    }

    #[test]
    fn self_resistor_is_a_hazard() {
        let route = read_route("R1 a b 10\nR3 b b 5\n", "a", &["b"]).unwrap();
        assert_eq!(route.network.resistors.len(), 1);
        assert!(route.hazards[0].contains("R3") && route.hazards[0].contains(":2:"), "{:?}", route.hazards);
    }

    #[test]
    fn parallel_resistors_at_an_instance_pin_are_a_hazard() {
        let text = format!("{CELL}.subckt top IN OUT VPWR VGND\nXdrv0 IN VGND VGND VPWR VPWR OUT buf\nR2 OUT.n0 OUT 285.885\nR3 OUT.n0 OUT 12.8005\nR4 OUT OUT.n0 4.26717\n.ends\n");
        let route = read_route(&text, "OUT", &["OUT.n0"]).unwrap();
        assert_eq!(route.hazards.len(), 1, "{:?}", route.hazards);
        assert!(route.hazards[0].contains("3 resistors in parallel") && route.hazards[0].contains("OUT") && route.hazards[0].contains("285.885"), "{}", route.hazards[0]);
        // same pair away from pins
        let text = "R2 a b 10\nR3 a b 10\n";
        assert!(read_route(text, "a", &["b"]).unwrap().hazards.is_empty());
    }

    #[test]
    fn substrate_node_that_is_not_a_port_is_a_hazard() {
        let text = ".subckt top IN OUT\nR1 IN OUT 10\nC1 OUT VSUBS 1f\nC2 IN VSUBS 1f\n.ends\n";
        let route = read_route(text, "IN", &["OUT"]).unwrap();
        assert_eq!(route.hazards.len(), 1, "{:?}", route.hazards);
        assert!(route.hazards[0].starts_with("route.spice:3: substrate node VSUBS"), "{}", route.hazards[0]);
        let text = ".subckt top IN OUT VSUBS\nR1 IN OUT 10\nC1 OUT VSUBS 1f\n.ends\n";
        assert!(read_route(text, "IN", &["OUT"]).unwrap().hazards.is_empty());
    }

    #[test]
    fn supply_pins_off_every_supply_are_a_hazard() {
        // pins that count as powered
        let powered = format!("{CELL}.subckt top IN OUT VDD AGND VGND\nXdrv0 IN AGND 0 VDD VDD n1 buf\nXdrv1 IN VGND VGND VDD VDD n2 buf\nR1 n1 OUT 10\n.ends\n");
        let netlist = parse(&powered, "route.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let mut named = terminals("n1", &["OUT"]);
        named.grounds = vec!["agnd".into()];
        let route = route(&netlist, &top, &named, false).unwrap();
        assert!(route.hazards.is_empty(), "{:?}", route.hazards);
        let (pins, _) = unnamed_power_pins(&netlist, &top, &named);
        let ports: Vec<(&str, bool, bool)> = pins.iter().map(|p| (p.pin.as_str(), p.high, p.port)).collect();
        assert_eq!(ports, [("Xdrv0:VPB", true, true), ("Xdrv0:VPWR", true, true), ("Xdrv1:VPB", true, true), ("Xdrv1:VPWR", true, true)]);

        // one hazard a node
        let loose = format!("{CELL}.subckt top IN OUT\nXdrv0 IN xdrv0/VNB xdrv0/VNB xdrv0/VPB xdrv0/VPB n1 buf\nR1 n1 OUT 10\nXdrv1 IN VGND xdrv0/VNB VPWR VPWR n2 buf\n.ends\n");
        let route = read_route(&loose, "n1", &["OUT"]).unwrap();
        assert_eq!(route.hazards.len(), 2, "{:?}", route.hazards);
        assert!(route.hazards[0].starts_with("route.spice:5: node xdrv0/VNB holds supply pins Xdrv0:VGND Xdrv0:VNB Xdrv1:VNB and is no port"), "{}", route.hazards[0]);
        assert!(route.hazards[1].starts_with("route.spice:5: node xdrv0/VPB holds supply pins Xdrv0:VPB Xdrv0:VPWR and is no port"), "{}", route.hazards[1]);

        // cell not in the file
        let route = read_route(".subckt top IN OUT\nXdrv0 IN OUT nokit\nR1 IN OUT 10\n.ends\n", "IN", &["OUT"]).unwrap();
        assert_eq!(route.hazards.len(), 1, "{:?}", route.hazards);
        assert!(route.hazards[0].starts_with("route.spice:2: cell nokit of Xdrv0 is not defined"), "{}", route.hazards[0]);
    }

    #[test]
    fn driver_pin_resolves_through_the_cell_ports() {
        let text = format!("{CELL}.subckt top IN OUT VPWR VGND\nXdrv0 IN VGND VGND VPWR VPWR n1 buf\nR1 n1 OUT 10\n.ends\n");
        let netlist = parse(&text, "route.spice").unwrap();
        let top = netlist.top(None).unwrap();
        assert_eq!(netlist.pin_node(&top, "xdrv0:x").unwrap(), "n1");
        assert!(netlist.pin_node(&top, "Xdrv0:Y").unwrap_err().contains("no pin Y"));
        assert!(netlist.pin_node(&top, "Xdrv9:X").unwrap_err().contains("Xdrv9"));
        let orphan = parse(".subckt top IN OUT\nXdrv0 IN OUT nokit\n.ends\n", "route.spice").unwrap();
        assert!(orphan.pin_node(&orphan.top(None).unwrap(), "Xdrv0:X").unwrap_err().contains("nokit"));
    }

    #[test]
    fn extresist_nodes_are_recognised() {
        assert!(extresist_node("OUT.n0") && extresist_node("xdrv0/X.n12"));
        assert!(!extresist_node("OUT") && !extresist_node("a.n") && !extresist_node(".n1") && !extresist_node("n.nx"));
    }

    #[test]
    fn written_netlist_replaces_only_the_route() {
        let text = format!("* kept comment\n{CELL}.subckt top IN OUT VPWR VGND VSUBS\nXdrv0 IN VGND VGND VPWR VPWR n1 buf\nR1 n1 m 10\nR2 m\n+ OUT 10\nC1 m VSUBS 2f\nC9 VPWR VGND 1f\n.ends\n.end\n");
        let netlist = parse(&text, "route.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let route = route(&netlist, &top, &terminals("n1", &["OUT"]), false).unwrap();
        let reduced = crate::network::ticer::reduce(&route.network, 1.0).network;
        let mut written = Vec::new();
        write(&netlist, &top, &route, &reduced, &BTreeMap::new(), &["note".to_string()], &mut written).unwrap();
        let written = String::from_utf8(written).unwrap();
        let lines: Vec<&str> = written.lines().collect();
        assert_eq!(lines[0], "* note");
        assert_eq!(lines[1], "* kept comment");
        assert!(written.contains("Xdrv0 IN VGND VGND VPWR VPWR n1 buf\n") && written.contains("C9 VPWR VGND 1f\n"));
        assert!(!written.contains("R1 n1 m") && !written.contains("+ OUT 10"));
        // C1's share on VSUBS, not 0
        let caps: Vec<&str> = lines.iter().copied().filter(|l| l.starts_with("Cred")).collect();
        assert_eq!(caps.len(), 2, "{written}");
        assert!(caps.iter().all(|l| l.contains(" VSUBS ")), "{caps:?}");
        assert!(lines.iter().position(|l| l.starts_with("Rred1 ")).unwrap() < lines.iter().rposition(|l| *l == ".ends").unwrap());
        let again = parse(&written, "written.spice").unwrap();
        let reread = super::route(&again, &again.top(None).unwrap(), &terminals("n1", &["OUT"]), false).unwrap();
        assert!(close(reread.network.dc_resistance(reread.network.nets[0].driver, reread.network.nets[0].far_ends[0]).unwrap(), 20.0));
        assert!(close(reread.network.total_capacitance(0), 2e-15));
    }

    const ROUTE_NODES: usize = 2000;
    const NET_NODES: usize = 20;

    // flat benchmark cell
    fn flat_netlist(out: &mut dyn Write, elements: usize, instances: usize) -> std::io::Result<()> {
        let ohms = |k: usize| 0.2 + 0.01 * (k % 37) as f64;
        let femto = |k: usize| 0.05 + 0.003 * (k % 53) as f64;
        let route_elements = 2 * ROUTE_NODES - 1 + ROUTE_NODES.div_ceil(8);
        let per_net = 2 * NET_NODES - 1 + 4;
        let nets = (elements - route_elements) / per_net;
        let spare = (elements - route_elements) % per_net;
        let last = NET_NODES - 1;
        writeln!(out, "* flat benchmark cell, {elements} resistors and capacitors, {instances} transistors")?;

        // transistors
        for i in 0..instances {
            let drain = if i < 2 { "route_0".to_string() } else { format!("net{}_0", i % nets) };
            let gate = if i == 2 { format!("route_{}", ROUTE_NODES - 1) } else { format!("net{}_{last}", (7 * i + 3) % nets) };
            if i % 2 == 0 {
                writeln!(out, "XM{i} {drain} {gate} VGND VGND sky130_fd_pr__nfet_01v8\n+ w=0.65 l=0.15")?;
            } else {
                writeln!(out, "XM{i} {drain} {gate} VPWR VPWR sky130_fd_pr__pfet_01v8_hvt\n+ w=1 l=0.15")?;
            }
        }

        // other nets around the route
        let net = |out: &mut dyn Write, n: usize| -> std::io::Result<()> {
            for k in 0..last {
                writeln!(out, "Rnet{n}_{k} net{n}_{k} net{n}_{} {:.3}", k + 1, ohms(n + k))?;
            }
            for k in 0..NET_NODES {
                writeln!(out, "Cnet{n}_{k} net{n}_{k} 0 {:.3}f", femto(n + k))?;
            }
            let previous = (n + nets - 1) % nets;
            for k in (0..NET_NODES).step_by(NET_NODES / 4) {
                writeln!(out, "Cnet{n}_x{k} net{n}_{k} net{previous}_{k} {:.3}f", femto(n + k) / 4.0)?;
            }
            Ok(())
        };
        for n in 0..nets / 2 {
            net(out, n)?;
        }
        for k in 0..ROUTE_NODES - 1 {
            writeln!(out, "Rroute{k} route_{k} route_{} {:.3}", k + 1, ohms(k))?;
        }
        for k in 0..ROUTE_NODES {
            writeln!(out, "Croute{k} route_{k} 0 {:.3}f", femto(k))?;
        }
        for k in (0..ROUTE_NODES).step_by(8) {
            writeln!(out, "Croute_x{k} route_{k} net{}_{} {:.3}f", k / 8 % nets, k % NET_NODES, femto(k) / 4.0)?;
        }
        for n in nets / 2..nets {
            net(out, n)?;
        }
        for k in 0..spare {
            writeln!(out, "Cspare{k} net{k}_10 net{}_10 0.010f", (k + 1) % nets)?;
        }
        writeln!(out, ".end")
    }

    // Run with cargo test --release --locked write_large_netlist -- --ignored.
    #[test]
    #[ignore]
    fn write_large_netlist() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/bench");
        std::fs::create_dir_all(&folder).unwrap();
        for elements in [25_000, 50_000, 100_000, 200_000, 400_000] {
            let path = folder.join(format!("flat_{elements}.spice"));
            crate::common::output::write_streamed(&path, |out| flat_netlist(out, elements, elements / 20)).unwrap();
            let netlist = read(&path).unwrap();
            let top = netlist.top(None).unwrap();
            let count = |keep: fn(&Element) -> bool| top.elements.iter().filter(|p| keep(&p.element)).count();
            assert_eq!(count(|e| !matches!(e, Element::Instance { .. })), elements);
            assert_eq!(count(|e| matches!(e, Element::Instance { .. })), elements / 20);
        }
    }

    #[test]
    fn resistor_from_the_route_to_a_supply_fails_in_either_order() {
        for card in ["R2 b VGND 5", "R2 VGND b 5", "R2 b 0 5"] {
            let text = format!("* t\nR1 a b 1\n{card}\nC1 b 0 1f\n.end\n");
            let error = read_route(&text, "a", &["b"]).err().unwrap();
            assert!(error.starts_with("route.spice:3: resistor R2 joins route node b to"), "{card}: {error}");
        }
    }

}
