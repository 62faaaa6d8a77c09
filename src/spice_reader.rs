use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_till1};
use nom::character::complete::{alpha0, one_of, space0, space1};
use nom::combinator::{all_consuming, map, opt, value, verify};
use nom::multi::many0;
use nom::number::complete::recognize_float;
use nom::sequence::preceded;
use nom::{IResult, Parser};

use crate::network::{Network, NodeId};

/// Ports of the route, named by the caller rather than taken from the netlist.
#[derive(Clone, Debug)]
pub struct Terminals {
    pub driver: String,
    pub far_ends: Vec<String>,
}

// magic names the substrate node VSUBS when it carries no label, so its
// capacitors are ground capacitors like those to 0
const GROUND_NAMES: [&str; 5] = ["0", "gnd", "vss", "vgnd", "vsubs"];

#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Resistor,
    Capacitor,
}

#[derive(Debug)]
struct Element {
    kind: Kind,
    name: String,
    a: String,
    b: String,
    value: f64,
    line: usize,
}

struct Subckt {
    name: String,
    ports: Vec<String>,
    line: usize,
}

struct LogicalLine {
    number: usize,
    text: String,
}

pub fn read_rc_netlist(path: &Path, terminals: &Terminals) -> Result<(Network, Vec<String>), String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_rc_netlist(&text, &path.display().to_string(), terminals)
}

/// Reads one route as a single net; the second value holds the warnings.
pub fn parse_rc_netlist(text: &str, origin: &str, terminals: &Terminals) -> Result<(Network, Vec<String>), String> {
    let (elements, subckt) = parse_elements(text, origin)?;
    let mut warnings = Vec::new();

    // terminals
    let driver = terminals.driver.to_lowercase();
    let far_ends: Vec<String> = terminals.far_ends.iter().map(|name| name.to_lowercase()).collect();
    if far_ends.is_empty() {
        return Err(format!("{origin}: no far end given for driver {driver}"));
    }
    let reached: BTreeSet<&str> = elements.iter().flat_map(|element| [element.a.as_str(), element.b.as_str()]).collect();
    for (role, name) in std::iter::once(("driver", &driver)).chain(far_ends.iter().map(|name| ("far end", name))) {
        if is_ground(name) {
            return Err(format!("{origin}: {role} {name} is a ground node"));
        }
        if reached.contains(name.as_str()) {
            continue;
        }
        return Err(match &subckt {
            Some(subckt) if subckt.ports.contains(name) => {
                format!("{origin}: {role} {name} is a port of {} but no element reaches it", subckt.name)
            }
            _ => format!("{origin}: {role} {name} does not occur in the netlist"),
        });
    }
    for (index, name) in far_ends.iter().enumerate() {
        if *name == driver {
            return Err(format!("{origin}: {name} is both the driver and a far end"));
        }
        if far_ends[..index].contains(name) {
            return Err(format!("{origin}: far end {name} is given twice"));
        }
    }

    // nodes
    let mut network = Network::default();
    let net_name = subckt.as_ref().map(|subckt| subckt.name.clone()).unwrap_or_else(|| driver.clone());
    let net = network.add_net(&net_name);
    let mut ids: BTreeMap<String, NodeId> = BTreeMap::new();
    for element in &elements {
        for name in [&element.a, &element.b] {
            if !is_ground(name) && !ids.contains_key(name) {
                ids.insert(name.clone(), network.add_node(net, name));
            }
        }
    }
    network.nets[net].driver = ids[&driver];
    network.nets[net].far_ends = far_ends.iter().map(|name| ids[name]).collect();

    // elements
    let mut pairs: BTreeMap<(NodeId, NodeId), (&str, usize)> = BTreeMap::new();
    for element in &elements {
        let at = format!("{origin}:{}", element.line);
        let a = ids.get(&element.a).copied();
        let b = ids.get(&element.b).copied();
        match element.kind {
            Kind::Resistor => {
                let (Some(a), Some(b)) = (a, b) else {
                    return Err(format!("{at}: resistor {} connects the route to ground", element.name));
                };
                if a == b {
                    warnings.push(format!("{at}: resistor {} joins node {} to itself; left out", element.name, element.a));
                    continue;
                }
                let key = (a.min(b), a.max(b));
                if let Some((first, line)) = pairs.get(&key) {
                    warnings.push(format!(
                        "{at}: resistor {} joins {} and {} like {first} on line {line}; kept in parallel",
                        element.name, element.a, element.b
                    ));
                } else {
                    pairs.insert(key, (&element.name, element.line));
                }
                network.resistor(a, b, element.value);
            }
            Kind::Capacitor => {
                if element.value < 0.0 {
                    warnings.push(format!("{at}: capacitor {} is negative ({:e} F); kept", element.name, element.value));
                }
                match (a, b) {
                    (None, None) => {
                        warnings.push(format!("{at}: capacitor {} has both ends on ground; left out", element.name));
                    }
                    (Some(a), Some(b)) if a == b => {
                        warnings.push(format!("{at}: capacitor {} joins node {} to itself; left out", element.name, element.a));
                    }
                    (Some(a), Some(b)) => network.cap(a, b, element.value),
                    (Some(node), None) | (None, Some(node)) => network.ground_cap(node, element.value),
                }
            }
        }
    }

    network.check_connected().map_err(|error| format!("{origin}: {error}"))?;
    Ok((network, warnings))
}

fn is_ground(name: &str) -> bool {
    GROUND_NAMES.iter().any(|ground| name.eq_ignore_ascii_case(ground))
}

fn parse_elements(text: &str, origin: &str) -> Result<(Vec<Element>, Option<Subckt>), String> {
    let mut elements = Vec::new();
    let mut subckt: Option<Subckt> = None;
    let mut inside = false;

    for line in logical_lines(text, origin)? {
        let at = |message: String| format!("{origin}:{}: {message}: {}", line.number, line.text);
        let text = line.text.as_str();
        let word = text.split_whitespace().next().unwrap_or("");
        let first = word.to_lowercase();

        // dot cards
        if first.starts_with('.') {
            match first.as_str() {
                ".subckt" => {
                    if subckt.is_some() {
                        return Err(at("only one .subckt is read".into()));
                    }
                    if !elements.is_empty() {
                        return Err(at(".subckt after elements outside it".into()));
                    }
                    let (_, (name, ports)) = subckt_card(text).map_err(|_| at("expected `.subckt NAME PORTS...`".into()))?;
                    let ports = ports.iter().map(|port| port.to_lowercase()).collect();
                    subckt = Some(Subckt { name: name.to_string(), ports, line: line.number });
                    inside = true;
                }
                ".ends" => {
                    if !inside {
                        return Err(at(".ends without .subckt".into()));
                    }
                    inside = false;
                }
                ".end" => break,
                ".param" => return Err(at("parameters are not supported".into())),
                _ => return Err(at(format!("unsupported card {word}"))),
            }
            continue;
        }

        // elements
        let kind = match first.chars().next() {
            Some('r') => Kind::Resistor,
            Some('c') => Kind::Capacitor,
            Some(letter) if letter.is_ascii_alphabetic() => {
                return Err(at(format!("unsupported element {word}, only R and C are read")));
            }
            _ => return Err(at("unparsed line".into())),
        };
        if subckt.is_some() && !inside {
            return Err(at("element after .ends".into()));
        }
        let (_, (name, a, b, value_text)) = element_card(text).map_err(|_| at("expected `NAME NODE NODE VALUE`".into()))?;
        let value = match quantity(value_text) {
            Ok((_, value)) if value.is_finite() => value,
            _ => return Err(at(format!("bad value {value_text}"))),
        };
        if kind == Kind::Resistor && value <= 0.0 {
            return Err(at(format!("resistor {name} is not positive")));
        }
        elements.push(Element { kind, name: name.to_string(), a: a.to_lowercase(), b: b.to_lowercase(), value, line: line.number });
    }

    if let Some(open) = subckt.as_ref().filter(|_| inside) {
        return Err(format!("{origin}:{}: .subckt {} has no .ends", open.line, open.name));
    }
    Ok((elements, subckt))
}

/// Joins continuation lines and drops comments; numbers are those of the
/// first physical line.
fn logical_lines(text: &str, origin: &str) -> Result<Vec<LogicalLine>, String> {
    let mut lines: Vec<LogicalLine> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let body = strip_inline_comment(raw).trim();
        if body.is_empty() || body.starts_with('*') {
            continue;
        }
        if let Some(rest) = body.strip_prefix('+') {
            let Some(last) = lines.last_mut() else {
                return Err(format!("{origin}:{}: continuation with no line before it: {body}", index + 1));
            };
            last.text.push(' ');
            last.text.push_str(rest.trim());
            continue;
        }
        lines.push(LogicalLine { number: index + 1, text: body.to_string() });
    }
    Ok(lines)
}

// as in ngspice, `$` and `;` open a comment only at the start of a line or
// after white space, so node names may still contain them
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

// line grammar
fn token(input: &str) -> IResult<&str, &str> {
    take_till1(|character: char| character.is_whitespace()).parse(input)
}

fn node(input: &str) -> IResult<&str, &str> {
    verify(token, |name: &str| !name.contains('=')).parse(input)
}

fn element_card(input: &str) -> IResult<&str, (&str, &str, &str, &str)> {
    map(
        all_consuming((token, preceded(space1, node), preceded(space1, node), preceded(space1, token), space0)),
        |(name, a, b, value, _)| (name, a, b, value),
    )
    .parse(input)
}

fn subckt_card(input: &str) -> IResult<&str, (&str, Vec<&str>)> {
    map(
        all_consuming((tag_no_case(".subckt"), preceded(space1, node), many0(preceded(space1, node)), space0)),
        |(_, name, ports, _)| (name, ports),
    )
    .parse(input)
}

/// A number with an optional SPICE scale suffix; letters after it, such as
/// the `F` of `fF` or `ohm`, are units and ignored.
fn quantity(input: &str) -> IResult<&str, f64> {
    let scale = alt((
        value(1e6, tag_no_case("meg")),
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
    ));
    let (rest, (mantissa, scale, _)) = all_consuming((recognize_float, opt(scale), alpha0)).parse(input)?;
    let mantissa: f64 = mantissa
        .parse()
        .map_err(|_| nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float)))?;
    Ok((rest, mantissa * scale.unwrap_or(1.0)))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn terminals(driver: &str, far_ends: &[&str]) -> Terminals {
        Terminals { driver: driver.to_string(), far_ends: far_ends.iter().map(|name| name.to_string()).collect() }
    }

    fn parse(text: &str, driver: &str, far_ends: &[&str]) -> Result<(Network, Vec<String>), String> {
        parse_rc_netlist(text, "route.spice", &terminals(driver, far_ends))
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    #[test]
    fn small_netlist_values() {
        let text = "* route\nR1 a b 1.5k\nC1 b 0 2.5f $ wire\nR2 b c\n+ 2meg\nC2 c GND 3fF\nC3 a C 40f ; coupling\n.end\n";
        let (network, warnings) = parse(text, "A", &["c"]).unwrap();
        assert!(warnings.is_empty(), "{warnings:?}");
        assert_eq!(network.nets[0].name, "a");
        let names: Vec<&str> = network.nodes.iter().map(|node| node.name.as_str()).collect();
        assert_eq!(names, ["a", "b", "c"]);
        assert!(close(network.resistors[0].ohms, 1500.0));
        assert!(close(network.resistors[1].ohms, 2e6));
        assert_eq!(network.capacitors[0].b, None);
        assert!(close(network.capacitors[0].farads, 2.5e-15));
        assert!(close(network.capacitors[1].farads, 3e-15));
        assert_eq!(network.capacitors[2].b, Some(2));
        assert!(close(network.capacitors[2].farads, 40e-15));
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
    fn garbled_line_names_file_and_line() {
        let error = parse("R0 a c 1\n\nR1 a b abc\n", "a", &["b"]).unwrap_err();
        assert!(error.starts_with("route.spice:3:"), "{error}");
        assert!(error.contains("R1 a b abc"), "{error}");
        let error = parse("R1 a b\n", "a", &["b"]).unwrap_err();
        assert!(error.starts_with("route.spice:1:"), "{error}");
    }

    #[test]
    fn unknown_element_fails() {
        let error = parse("R1 a b 1\nM1 b g 0 0 nfet\n", "a", &["b"]).unwrap_err();
        assert!(error.starts_with("route.spice:2:") && error.contains("M1"), "{error}");
        let error = parse(".param w=1\nR1 a b 1\n", "a", &["b"]).unwrap_err();
        assert!(error.starts_with("route.spice:1:"), "{error}");
    }

    #[test]
    fn nonpositive_resistor_fails() {
        let error = parse("R1 a b 0\n", "a", &["b"]).unwrap_err();
        assert!(error.starts_with("route.spice:1:") && error.contains("R1"), "{error}");
    }

    #[test]
    fn missing_file_names_path() {
        let path = Path::new("/nonexistent/route_missing.spice");
        let error = read_rc_netlist(path, &terminals("a", &["b"])).unwrap_err();
        assert!(error.contains("/nonexistent/route_missing.spice"), "{error}");
    }

    #[test]
    fn port_at_far_end_with_internal_driver() {
        // the port label sits at the far end; the driver joins an internal node
        let text = "\
.subckt route OUT
R1 a_10_20# a_30_20# 12
R2 a_30_20# OUT 8.5
C1 a_30_20# VSUBS 1f
C2 OUT 0 2f
.ends
";
        let (network, warnings) = parse(text, "a_10_20#", &["OUT"]).unwrap();
        assert!(warnings.is_empty(), "{warnings:?}");
        let net = &network.nets[0];
        assert_eq!(net.name, "route");
        assert_eq!(network.nodes[net.driver].name, "a_10_20#");
        assert_eq!(network.nodes[net.far_ends[0]].name, "out");
        assert!(close(network.dc_resistance(net.driver, net.far_ends[0]).unwrap(), 20.5));
        assert_eq!(network.nodes.len(), 3);
    }

    #[test]
    fn unknown_terminal_is_named() {
        let error = parse("R1 a b 1\n", "a", &["far_pin"]).unwrap_err();
        assert!(error.contains("far_pin"), "{error}");
        let error = parse(".subckt w a lonely\nR1 a b 1\n.ends\n", "a", &["lonely"]).unwrap_err();
        assert!(error.contains("lonely") && error.contains("no element"), "{error}");
    }

    #[test]
    fn empty_far_ends_fail() {
        assert!(parse("R1 a b 1\n", "a", &[]).is_err());
    }

    #[test]
    fn unreached_node_fails() {
        let error = parse("R1 a b 1\nC1 b d 1f\n", "a", &["b"]).unwrap_err();
        assert!(error.starts_with("route.spice: ") && error.contains(" d "), "{error}");
    }

    #[test]
    fn negative_capacitor_kept_and_reported() {
        let (network, warnings) = parse("R1 a b 1\nC1 b 0 -0.2f\n", "a", &["b"]).unwrap();
        assert!(close(network.capacitors[0].farads, -0.2e-15));
        assert_eq!(warnings.len(), 1);
        assert!(warnings[0].contains("C1") && warnings[0].contains(":2:"), "{}", warnings[0]);
    }

    #[test]
    fn duplicate_and_self_resistors_reported() {
        let (network, warnings) = parse("R1 a b 10\nR2 B A 10\nR3 b b 5\n", "a", &["b"]).unwrap();
        assert_eq!(network.resistors.len(), 2);
        assert_eq!(warnings.len(), 2, "{warnings:?}");
        assert!(warnings[0].contains("R2") && warnings[0].contains("R1"), "{}", warnings[0]);
        assert!(warnings[1].contains("R3") && warnings[1].contains(":3:"), "{}", warnings[1]);
    }
}
