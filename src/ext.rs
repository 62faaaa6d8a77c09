use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{escaped, is_not, tag};
use nom::character::complete::{char, none_of, space0, space1};
use nom::combinator::{all_consuming, eof, map, opt, rest};
use nom::multi::separated_list0;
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

#[derive(Clone, Debug, Default, PartialEq)]
pub struct ExtFile {
    pub style: String,
    pub nodes: Vec<ExtNode>,
    pub caps: Vec<ExtCap>,
    pub ports: Vec<String>,
}

enum Line {
    Scale(f64, f64),
    Style(String),
    Node { name: String, resistance: f64, capacitance: f64, layer: String },
    Cap(String, String, f64),
    Port(String),
    Other,
}

fn quoted(input: &str) -> IResult<&str, String> {
    map(delimited(char('"'), opt(escaped(none_of("\"\\"), '\\', char('"'))), char('"')), |s: Option<&str>| {
        s.unwrap_or("").to_string()
    })
    .parse(input)
}

fn word(input: &str) -> IResult<&str, &str> {
    is_not(" \t").parse(input)
}

fn number(input: &str) -> IResult<&str, f64> {
    preceded(space1, double).parse(input)
}

fn numbers(input: &str) -> IResult<&str, Vec<f64>> {
    preceded(space0, separated_list0(space1, double)).parse(input)
}

fn line(input: &str) -> IResult<&str, Line> {
    alt((
        map((tag("scale"), number, number, number), |(_, r, c, _)| Line::Scale(r, c)),
        map((tag("style"), space1, rest), |(_, _, s): (_, _, &str)| Line::Style(s.trim().to_string())),
        map(
            (tag("node"), space1, quoted, number, number, number, number, space1, word, numbers),
            |(_, _, name, resistance, capacitance, _, _, _, layer, _)| Line::Node { name, resistance, capacitance, layer: layer.to_string() },
        ),
        map((tag("cap"), space1, quoted, space1, quoted, number), |(_, _, a, _, b, c)| Line::Cap(a, b, c)),
        map((tag("port"), space1, quoted, rest), |(_, _, name, _)| Line::Port(name)),
        map(
            (
                alt((
                    tag("timestamp"),
                    tag("version"),
                    tag("tech"),
                    tag("resistclasses"),
                    tag("substrate"),
                    tag("parameters"),
                    tag("attr"),
                    tag("equiv"),
                    tag("use"),
                    tag("merge"),
                    tag("killnode"),
                    tag("device"),
                    tag("fet"),
                    tag("subcap"),
                )),
                alt((space1, eof)),
                rest,
            ),
            |_| Line::Other,
        ),
    ))
    .parse(input)
}

/// Magic's .ext: scale, node, cap and port lines; other known keywords are
/// passed over and anything else fails with its line.
pub fn parse(text: &str, origin: &str) -> Result<ExtFile, String> {
    let mut file = ExtFile::default();
    let (mut rscale, mut cscale) = (1.0, 1.0);
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim_end();
        if trimmed.is_empty() {
            continue;
        }
        let parsed = all_consuming(line).parse(trimmed).map_err(|_| format!("{origin}:{}: cannot read: {trimmed}", index + 1))?.1;
        match parsed {
            Line::Scale(r, c) => {
                rscale = r;
                cscale = c;
            }
            Line::Style(style) => file.style = style,
            Line::Node { name, resistance, capacitance, layer } => file.nodes.push(ExtNode {
                name,
                // resistance in milliohms times rscale, capacitance in attofarads times cscale
                ohms: resistance * rscale / 1000.0,
                farads: capacitance * cscale * 1e-18,
                layer,
            }),
            Line::Cap(a, b, c) => file.caps.push(ExtCap { a, b, farads: c * cscale * 1e-18 }),
            Line::Port(name) => file.ports.push(name),
            Line::Other => {}
        }
    }
    Ok(file)
}

pub fn read(path: &Path) -> Result<ExtFile, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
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
        assert!(error.starts_with("line.ext:7:"), "{error}");
    }

    #[test]
    fn unknown_keyword_fails() {
        let error = parse("scale 1 1 1\nwire 3 4\n", "line.ext").unwrap_err();
        assert!(error.contains("line.ext:2"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        assert!(read(Path::new("build/absent.ext")).unwrap_err().contains("absent.ext"));
    }
}
