use std::collections::{BTreeMap, HashMap};
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{escaped, is_not, tag};
use nom::character::complete::{char, none_of, space0, space1, u32 as unsigned};
use nom::combinator::{all_consuming, eof, map, opt, rest};
use nom::multi::{many0, separated_list0};
use nom::number::complete::double;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

#[derive(Clone, Debug, PartialEq)]
pub struct ExtNode {
    pub name: String,
    pub ohms: f64,
    pub farads: f64,
    pub layer: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ExtCap {
    pub a: String,
    pub b: String,
    pub farads: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ExtPort {
    pub name: String,
    pub number: u32,
    // lower left, upper right, um
    pub rect_um: [f64; 4],
    pub layer: String,
}

// join across the hierarchy
#[derive(Clone, Debug, PartialEq)]
pub struct ExtMerge {
    pub a: String,
    pub b: String,
    pub farads: f64,
    // area and perimeter per class
    pub area_perimeter: Vec<(f64, f64)>,
}

// label to node, for files with many lookups
pub struct Labels<'a> {
    nodes: &'a [ExtNode],
    node: HashMap<&'a str, usize>,
}

impl<'a> Labels<'a> {
    pub fn node(&self, label: &str) -> Option<&'a ExtNode> {
        self.node.get(label).map(|&position| &self.nodes[position])
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct ExtFile {
    pub style: String,
    pub nodes: Vec<ExtNode>,
    pub caps: Vec<ExtCap>,
    pub ports: Vec<ExtPort>,
    // node and another label
    pub equivs: Vec<(String, String)>,
    pub merges: Vec<ExtMerge>,
    // substrate node
    pub substrate: Option<String>,
    // device and fet lines
    pub devices: usize,
}

impl ExtFile {
    // every node name and label, through chained equiv lines
    pub fn labels(&self) -> Labels<'_> {
        let mut index: HashMap<&str, usize> = HashMap::new();
        for name in self.nodes.iter().map(|n| n.name.as_str()).chain(self.equivs.iter().flat_map(|(a, b)| [a.as_str(), b.as_str()])) {
            let next = index.len();
            index.entry(name).or_insert(next);
        }
        let mut parent: Vec<usize> = (0..index.len()).collect();
        fn root(parent: &mut [usize], mut k: usize) -> usize {
            while parent[k] != k {
                parent[k] = parent[parent[k]];
                k = parent[k];
            }
            k
        }
        for (a, b) in &self.equivs {
            let (a, b) = (root(&mut parent, index[a.as_str()]), root(&mut parent, index[b.as_str()]));
            parent[a.max(b)] = a.min(b);
        }

        // an exact node name first, else the first node of the label's class
        let mut first_of_class: HashMap<usize, usize> = HashMap::new();
        let mut node: HashMap<&str, usize> = HashMap::new();
        for (position, item) in self.nodes.iter().enumerate() {
            first_of_class.entry(root(&mut parent, index[item.name.as_str()])).or_insert(position);
            node.entry(item.name.as_str()).or_insert(position);
        }
        for (name, k) in &index {
            if !node.contains_key(name) {
                if let Some(&position) = first_of_class.get(&root(&mut parent, *k)) {
                    node.insert(name, position);
                }
            }
        }
        Labels { nodes: &self.nodes, node }
    }
}

// scale line factors
#[derive(Clone, Copy, Debug, PartialEq)]
pub(crate) struct Scale {
    pub rscale: f64,
    pub cscale: f64,
    pub unit_um: f64,
}

// sky130A's ngspice styles declare `lambda 1E6` so that ext2spice writes
// lengths in um, which makes lscale the layout unit in 1e-8 um (500000 under
// the 0.005 um grid). The (si) variant writes lscale in centimicrons (0.5)
// and is refused here rather than read a million times too small.
const LSCALE_PER_UM: f64 = 1e8;
const UNIT_UM_RANGE: (f64, f64) = (1e-3, 1.0);

impl Scale {
    pub(crate) fn new(rscale: f64, cscale: f64, lscale: f64) -> Result<Scale, String> {
        let unit_um = lscale / LSCALE_PER_UM;
        if !(unit_um >= UNIT_UM_RANGE.0 && unit_um <= UNIT_UM_RANGE.1) {
            return Err(format!("length scale {lscale} gives a layout unit of {unit_um} um, outside {} to {} um", UNIT_UM_RANGE.0, UNIT_UM_RANGE.1));
        }
        if !(rscale > 0.0 && cscale > 0.0) {
            return Err(format!("resistance scale {rscale} and capacitance scale {cscale} must be above zero"));
        }
        Ok(Scale { rscale, cscale, unit_um })
    }

    // milliohms divided by rscale
    pub(crate) fn ohms(&self, value: f64) -> f64 {
        value * self.rscale / 1000.0
    }

    // attofarads divided by cscale
    pub(crate) fn farads(&self, value: f64) -> f64 {
        value * self.cscale * 1e-18
    }
}

enum Line {
    Scale(f64, f64, f64),
    Style(String),
    Node { name: String, resistance: f64, capacitance: f64, layer: String },
    Cap(String, String, f64),
    Port { name: String, number: u32, rect: [f64; 4], layer: String },
    Equiv(String, String),
    Substrate(String),
    Merge { a: String, b: String, capacitance: f64, area_perimeter: Vec<(f64, f64)> },
    Device,
    Other,
}

pub(crate) fn quoted(input: &str) -> IResult<&str, String> {
    map(delimited(char('"'), opt(escaped(none_of("\"\\"), '\\', char('"'))), char('"')), |s: Option<&str>| {
        s.unwrap_or("").to_string()
    })
    .parse(input)
}

pub(crate) fn word(input: &str) -> IResult<&str, &str> {
    is_not(" \t").parse(input)
}

pub(crate) fn number(input: &str) -> IResult<&str, f64> {
    preceded(space1, double).parse(input)
}

pub(crate) fn spaced_quoted(input: &str) -> IResult<&str, String> {
    preceded(space1, quoted).parse(input)
}

fn numbers(input: &str) -> IResult<&str, Vec<f64>> {
    preceded(space0, separated_list0(space1, double)).parse(input)
}

fn pairs(input: &str) -> IResult<&str, Vec<(f64, f64)>> {
    many0((number, number)).parse(input)
}

fn line(input: &str) -> IResult<&str, Line> {
    alt((
        map((tag("scale"), number, number, number), |(_, r, c, l)| Line::Scale(r, c, l)),
        map((tag("style"), space1, rest), |(_, _, s): (_, _, &str)| Line::Style(s.trim().to_string())),
        map(
            (tag("node"), spaced_quoted, number, number, number, number, space1, word, numbers),
            |(_, name, resistance, capacitance, _, _, _, layer, _)| Line::Node { name, resistance, capacitance, layer: layer.to_string() },
        ),
        map((tag("cap"), spaced_quoted, spaced_quoted, number), |(_, a, b, c)| Line::Cap(a, b, c)),
        map(
            (tag("port"), spaced_quoted, preceded(space1, unsigned), number, number, number, number, space1, word),
            |(_, name, number, x1, y1, x2, y2, _, layer)| Line::Port { name, number, rect: [x1, y1, x2, y2], layer: layer.to_string() },
        ),
        map((tag("equiv"), spaced_quoted, spaced_quoted), |(_, a, b)| Line::Equiv(a, b)),
        map((tag("substrate"), spaced_quoted, rest), |(_, name, _)| Line::Substrate(name)),
        map((tag("merge"), spaced_quoted, spaced_quoted, opt((number, pairs))), |(_, a, b, tail)| {
            let (capacitance, area_perimeter) = tail.unwrap_or_default();
            Line::Merge { a, b, capacitance, area_perimeter }
        }),
        map((alt((tag("device"), tag("fet"))), alt((space1, eof)), rest), |_| Line::Device),
        map(
            (
                alt((tag("timestamp"), tag("version"), tag("tech"), tag("resistclasses"), tag("parameters"), tag("attr"), tag("use"), tag("killnode"), tag("subcap"))),
                alt((space1, eof)),
                rest,
            ),
            |_| Line::Other,
        ),
    ))
    .parse(input)
}

// first unreadable line fails
pub(crate) fn read_lines<T>(text: &str, origin: &str, line: fn(&str) -> IResult<&str, T>, mut take: impl FnMut(T) -> Result<(), String>) -> Result<(), String> {
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim_end();
        if trimmed.is_empty() {
            continue;
        }
        let at = |reason: &str| format!("{origin}:{}: cannot read: {trimmed}{reason}", index + 1);
        let parsed = all_consuming(line).parse(trimmed).map_err(|_| at(""))?.1;
        take(parsed).map_err(|reason| at(&format!(" ({reason})")))?;
    }
    Ok(())
}

pub(crate) const NO_SCALE: &str = "no scale line above it";

// unknown keywords fail
pub fn parse(text: &str, origin: &str) -> Result<ExtFile, String> {
    let mut file = ExtFile::default();
    let mut scale: Option<Scale> = None;
    read_lines(text, origin, line, |parsed| {
        match parsed {
            Line::Scale(r, c, l) => scale = Some(Scale::new(r, c, l)?),
            Line::Style(style) => file.style = style,
            Line::Node { name, resistance, capacitance, layer } => {
                let scale = scale.ok_or(NO_SCALE)?;
                file.nodes.push(ExtNode { name, ohms: scale.ohms(resistance), farads: scale.farads(capacitance), layer });
            }
            Line::Cap(a, b, c) => file.caps.push(ExtCap { a, b, farads: scale.ok_or(NO_SCALE)?.farads(c) }),
            Line::Port { name, number, rect, layer } => {
                let unit_um = scale.ok_or(NO_SCALE)?.unit_um;
                file.ports.push(ExtPort { name, number, rect_um: rect.map(|v| v * unit_um), layer });
            }
            Line::Equiv(a, b) => file.equivs.push((a, b)),
            Line::Substrate(name) => file.substrate = Some(name),
            Line::Merge { a, b, capacitance, area_perimeter } => {
                let scale = scale.ok_or(NO_SCALE)?;
                let unit_um = scale.unit_um;
                let area_perimeter = area_perimeter.into_iter().map(|(area, perimeter)| (area * unit_um * unit_um, perimeter * unit_um)).collect();
                file.merges.push(ExtMerge { a, b, farads: scale.farads(capacitance), area_perimeter });
            }
            Line::Device => file.devices += 1,
            Line::Other => {}
        }
        Ok(())
    })?;
    Ok(file)
}

#[cfg_attr(not(test), allow(dead_code))]
pub fn read(path: &Path) -> Result<ExtFile, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

// equiv and merge joins
pub struct ExtNets {
    parent: BTreeMap<String, String>,
}

impl ExtNets {
    pub fn new(ext: &ExtFile) -> ExtNets {
        let mut nets = ExtNets { parent: BTreeMap::new() };
        for (a, b) in &ext.equivs {
            nets.join(a, b);
        }
        for merge in &ext.merges {
            nets.join(&merge.a, &merge.b);
        }
        nets
    }

    pub fn class(&self, name: &str) -> String {
        let mut current = name.to_string();
        while let Some(up) = self.parent.get(&current).filter(|up| **up != current) {
            current = up.clone();
        }
        current
    }

    fn join(&mut self, a: &str, b: &str) {
        let (x, y) = (self.class(a), self.class(b));
        if x != y {
            let (low, high) = if x < y { (x, y) } else { (y, x) };
            self.parent.insert(high, low);
        }
    }

    // class name first
    pub fn names(&self, ext: &ExtFile, class: &str) -> Vec<String> {
        let mut names = vec![class.to_string()];
        let all = ext.nodes.iter().map(|n| n.name.clone()).chain(ext.caps.iter().flat_map(|c| [c.a.clone(), c.b.clone()])).chain(self.parent.keys().cloned());
        for name in all {
            if self.class(&name) == class && !names.contains(&name) {
                names.push(name);
            }
        }
        names
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LINE: &str = "timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 4400000 2200000 125 125 47 47 29 5
node \"drv\" 893 84760.6 0 0 m1 0 0 0 0 560000 40056 0 0
substrate \"w_0_0#\" 0 0 0 0 pw 560000 40056 0 0
cap \"drv\" \"other\" 12.5
";

    fn sample(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ext").join(name)
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    #[test]
    fn node_and_cap_lines_read_with_scale() {
        let file = parse(LINE, "line.ext").unwrap();
        assert_eq!(file.style, "ngspice()");
        assert_eq!(file.nodes.len(), 1);
        assert!((file.nodes[0].ohms - 893.0).abs() < 1e-9);
        assert!((file.nodes[0].farads - 84760.6e-18).abs() < 1e-24);
        assert_eq!(file.nodes[0].layer, "m1");
        assert!((file.caps[0].farads - 12.5e-18).abs() < 1e-27);
    }

    #[test]
    fn garbled_node_line_names_file_and_line() {
        let text = LINE.replace("893 84760.6", "893 lots");
        let error = parse(&text, "line.ext").unwrap_err();
        assert!(error.starts_with("line.ext:7: cannot read:"), "{error}");
    }

    #[test]
    fn unknown_keyword_fails() {
        let error = parse("scale 1000 1 500000\nwire 3 4\n", "line.ext").unwrap_err();
        assert!(error.starts_with("line.ext:2: cannot read: wire"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        assert!(read(Path::new("build/absent.ext")).unwrap_err().contains("absent.ext"));
    }

    #[test]
    fn magic_pair_reads() {
        let file = read(&sample("pair.ext")).unwrap();
        assert_eq!((file.nodes.len(), file.caps.len(), file.ports.len(), file.equivs.len(), file.merges.len()), (2, 1, 2, 8, 0));
        let node = file.labels().node("a_drv").unwrap();
        assert!(close(node.farads, 4615.39e-18), "{}", node.farads);
        assert!(close(node.ohms, 89.0), "{}", node.ohms);

        // sidewall rule of met1, 44 aF/um over (0.14 + 0.25) um, along 100 um
        let hand = 44.0 * 100.0 / (0.14 + 0.25) * 1e-18;
        assert!((file.caps[0].farads - hand).abs() < 0.1e-18, "{} against {hand}", file.caps[0].farads);
    }

    #[test]
    fn ports_keep_number_and_rectangle() {
        let file = read(&sample("pair.ext")).unwrap();
        let port = &file.ports[1];
        assert_eq!((port.name.as_str(), port.number, port.layer.as_str()), ("v_drv", 2, "m1"));
        let expected = [0.0, 0.28, 0.14, 0.42];
        for (value, hand) in port.rect_um.iter().zip(expected) {
            assert!((value - hand).abs() < 1e-12, "{:?}", port.rect_um);
        }
    }

    #[test]
    fn far_label_resolves_through_equiv() {
        let file = read(&sample("pair.ext")).unwrap();
        assert_eq!(file.labels().node("v_far").unwrap().name, "v_drv");
        assert_eq!(file.labels().node("a_2").unwrap().name, "a_drv");
        assert_eq!(file.labels().node("v_drv").unwrap().name, "v_drv");
        assert!(file.labels().node("b_far").is_none());
    }

    #[test]
    fn chained_equiv_resolves_in_either_order() {
        let text = "scale 1000 1 500000\nnode \"n\" 0 1 0 0 m1\nequiv \"x\" \"y\"\nequiv \"n\" \"x\"\n";
        let file = parse(text, "chain.ext").unwrap();
        assert_eq!(file.labels().node("y").unwrap().name, "n");
        let swapped = text.replace("equiv \"x\" \"y\"\nequiv \"n\" \"x\"", "equiv \"n\" \"x\"\nequiv \"x\" \"y\"");
        assert_eq!(parse(&swapped, "chain.ext").unwrap().labels().node("y").unwrap().name, "n");
    }

    #[test]
    fn class_with_two_nodes_gives_an_exact_name_first_and_else_the_first_node() {
        let text = "scale 1000 1 500000\nnode \"p\" 0 1 0 0 m1\nnode \"q\" 0 2 0 0 m1\nequiv \"q\" \"z\"\nequiv \"z\" \"p\"\n";
        let file = parse(text, "two.ext").unwrap();
        assert_eq!(file.labels().node("q").unwrap().name, "q");
        assert_eq!(file.labels().node("p").unwrap().name, "p");
        assert_eq!(file.labels().node("z").unwrap().name, "p");
        let swapped = parse(&text.replace("node \"p\" 0 1 0 0 m1\nnode \"q\" 0 2 0 0 m1", "node \"q\" 0 2 0 0 m1\nnode \"p\" 0 1 0 0 m1"), "two.ext").unwrap();
        assert_eq!(swapped.labels().node("z").unwrap().name, "q");
        assert!(file.labels().node("w").is_none());
    }

    // The index must give what a search of the equiv lines for each label gives.
    #[test]
    fn labels_resolve_as_a_search_of_the_equiv_lines() {
        for name in ["pair.ext", "chain.ext"] {
            let file = read(&sample(name)).unwrap();
            let labels = file.labels();
            for (a, b) in &file.equivs {
                for label in [a, b] {
                    let mut names: Vec<&str> = vec![label];
                    loop {
                        let before = names.len();
                        for (x, y) in &file.equivs {
                            if names.contains(&x.as_str()) || names.contains(&y.as_str()) {
                                for z in [x.as_str(), y.as_str()] {
                                    if !names.contains(&z) {
                                        names.push(z);
                                    }
                                }
                            }
                        }
                        if names.len() == before {
                            break;
                        }
                    }
                    let searched = file.nodes.iter().find(|n| n.name == *label).or_else(|| file.nodes.iter().find(|n| names.contains(&n.name.as_str())));
                    assert_eq!(labels.node(label).map(|n| &n.name), searched.map(|n| &n.name), "{name}: {label}");
                }
            }
        }
    }

    #[test]
    fn magic_merges_read_with_and_without_correction() {
        let file = read(&sample("chain.ext")).unwrap();
        assert_eq!(file.merges.len(), 4);
        assert!(file.nodes.is_empty());
        let bare = &file.merges[1];
        assert_eq!((bare.a.as_str(), bare.b.as_str(), bare.farads, bare.area_perimeter.len()), ("pair_0/VSUBS", "VSUBS", 0.0, 0));

        // The overlap of the two 28 x 28 line ends is taken back out.
        let join = &file.merges[2];
        assert_eq!((join.a.as_str(), join.b.as_str()), ("pair_1/v_drv", "pair_0/v_far"));
        assert!(close(join.farads, -17.8052e-18), "{}", join.farads);
        assert_eq!(join.area_perimeter.len(), 24);
        let (area, perimeter) = join.area_perimeter[18];
        assert!((area + 0.14 * 0.14).abs() < 1e-12 && (perimeter + 0.56).abs() < 1e-12, "{area} {perimeter}");
    }

    #[test]
    fn merge_with_odd_area_perimeter_count_fails() {
        let error = parse("scale 1000 1 500000\nmerge \"a\" \"b\" -1 2 3 4\n", "odd.ext").unwrap_err();
        assert!(error.starts_with("odd.ext:2: cannot read:"), "{error}");
    }

    #[test]
    fn truncated_port_line_fails() {
        let error = parse("scale 1000 1 500000\nport \"a\" 1 0 0 28 28\n", "port.ext").unwrap_err();
        assert!(error.starts_with("port.ext:2: cannot read:"), "{error}");
    }

    #[test]
    fn node_above_the_scale_line_fails() {
        let error = parse("node \"n\" 0 1 0 0 m1\nscale 1000 1 500000\n", "order.ext").unwrap_err();
        assert!(error.starts_with("order.ext:1:") && error.contains("no scale line"), "{error}");
    }

    #[test]
    fn length_scale_just_outside_the_micron_range_fails() {
        for lscale in ["99999", "100000001", "0.5"] {
            let error = parse(&format!("scale 1000 1 {lscale}\n"), "scale.ext").unwrap_err();
            assert!(error.starts_with("scale.ext:1:") && error.contains("length scale"), "{error}");
        }
        for lscale in ["100000", "100000000"] {
            parse(&format!("scale 1000 1 {lscale}\n"), "scale.ext").unwrap();
        }
    }

    #[test]
    fn zero_resistance_or_capacitance_scale_fails() {
        for line in ["scale 0 1 500000", "scale 1000 0 500000"] {
            let error = parse(line, "scale.ext").unwrap_err();
            assert!(error.starts_with("scale.ext:1:") && error.contains("above zero"), "{error}");
        }
    }
}
