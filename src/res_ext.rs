use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::tag;
use nom::character::complete::space1;
use nom::combinator::{eof, map, rest};
use nom::{IResult, Parser};

use crate::ext::{NO_SCALE, Scale, number, read_lines, spaced_quoted, word};

#[derive(Clone, Debug, PartialEq)]
pub struct Rnode {
    pub name: String,
    pub ohms: f64,
    /// Magic's share of capacitance at this node. In the committed samples the
    /// rnodes of a net add up to its coupling capacitance alone, without the
    /// ground capacitance of its .ext node, so this is not used as capacitance.
    pub farads: f64,
    pub x_um: f64,
    pub y_um: f64,
    pub node_type: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resist {
    pub a: String,
    pub b: String,
    pub ohms: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct ResExt {
    pub rnodes: Vec<Rnode>,
    pub resistors: Vec<Resist>,
}

enum Line {
    Scale(f64, f64, f64),
    Rnode { name: String, resistance: f64, capacitance: f64, x: f64, y: f64, node_type: String },
    Resist(String, String, f64),
    Other,
}

fn line(input: &str) -> IResult<&str, Line> {
    alt((
        map((tag("scale"), number, number, number), |(_, r, c, l)| Line::Scale(r, c, l)),
        map(
            (tag("rnode"), spaced_quoted, number, number, number, number, space1, word),
            |(_, name, resistance, capacitance, x, y, _, node_type)| Line::Rnode { name, resistance, capacitance, x, y, node_type: node_type.to_string() },
        ),
        map((tag("resist"), spaced_quoted, spaced_quoted, number), |(_, a, b, value)| Line::Resist(a, b, value)),
        map((alt((tag("killnode"), tag("device"), tag("fet"), tag("attr"), tag("equiv"))), alt((space1, eof)), rest), |_| Line::Other),
    ))
    .parse(input)
}

/// Magic's .res.ext from extresist: scale, rnode and resist lines; other
/// known keywords are passed over and anything else fails with its line.
pub fn parse(text: &str, origin: &str) -> Result<ResExt, String> {
    let mut file = ResExt::default();
    let mut scale: Option<Scale> = None;
    read_lines(text, origin, line, |parsed| {
        match parsed {
            Line::Scale(r, c, l) => scale = Some(Scale::new(r, c, l)?),
            Line::Rnode { name, resistance, capacitance, x, y, node_type } => {
                let scale = scale.ok_or(NO_SCALE)?;
                file.rnodes.push(Rnode {
                    name,
                    ohms: scale.ohms(resistance),
                    farads: scale.farads(capacitance),
                    x_um: x * scale.unit_um,
                    y_um: y * scale.unit_um,
                    node_type,
                });
            }
            Line::Resist(a, b, value) => {
                let scale = scale.ok_or(NO_SCALE)?;
                file.resistors.push(Resist { a, b, ohms: scale.ohms(value) });
            }
            Line::Other => {}
        }
        Ok(())
    })?;
    Ok(file)
}

#[cfg_attr(not(test), allow(dead_code))]
pub fn read(path: &Path) -> Result<ResExt, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ext").join(name)
    }

    fn pair() -> ResExt {
        read(&sample("pair.res.ext")).unwrap()
    }

    const LINES: &str = "scale 1000 1 500000
rnode \"v_drv\" 0 1410.26 0 56 0
rnode \"v_1\" 0 2820.52 5000 56 0
resist \"v_1\" \"v_drv\" 22.3214
";

    #[test]
    fn magic_pair_reads() {
        let file = pair();
        assert_eq!((file.rnodes.len(), file.resistors.len()), (10, 8));
        assert!(file.rnodes.iter().all(|node| node.ohms == 0.0 && node.node_type == "0"));

        // met1 at 0.125 ohm per square, 25 um between breakpoints, 0.14 um wide
        let segment = file.resistors.iter().find(|r| (r.a.as_str(), r.b.as_str()) == ("v_1", "v_drv")).unwrap();
        let hand = 0.125 * 25.0 / 0.14;
        assert!((segment.ohms - hand).abs() < 1e-4, "{} against {hand}", segment.ohms);

        let far = file.rnodes.iter().find(|node| node.name == "v_far").unwrap();
        assert!((far.x_um - 99.86).abs() < 1e-9 && (far.y_um - 0.28).abs() < 1e-12, "{} {}", far.x_um, far.y_um);
        let driver = file.rnodes.iter().find(|node| node.name == "v_drv").unwrap();
        assert!((driver.farads - 1410.26e-18).abs() < 1e-27, "{}", driver.farads);
    }

    #[test]
    fn rnodes_add_up_to_the_coupling_capacitance() {
        let file = pair();
        let ext = crate::ext::read(&sample("pair.ext")).unwrap();
        let net: f64 = file.rnodes.iter().filter(|node| node.name.starts_with("v_")).map(|node| node.farads).sum();
        assert!((net - ext.caps[0].farads).abs() < 0.1e-18, "{net} against {}", ext.caps[0].farads);
        assert!((net - ext.node_of("v_drv").unwrap().farads).abs() > 1e-15);
    }

    #[test]
    fn resistors_add_up_to_the_ext_node_resistance() {
        let file = pair();
        let ext = crate::ext::read(&sample("pair.ext")).unwrap();
        let net: f64 = file.resistors.iter().filter(|r| r.a.starts_with("v_")).map(|r| r.ohms).sum();
        assert!((net - ext.node_of("v_far").unwrap().ohms).abs() < 0.5, "{net}");
    }

    #[test]
    fn other_keywords_are_passed_over() {
        let text = format!(
            "{LINES}killnode \"v_drv\"\nequiv \"v_drv\" \"v_in\"\nattr \"v_drv\" 0 56 28 84 m1 \"note\"\ndevice rsubckt res 0 0 1 1 \"None\" \"a\" 0 0 \"b\" 0 0\nfet nfet 0 0 1 1 30 84 \"VSUBS\" \"g\" 30 0\n"
        );
        let file = parse(&text, "other.res.ext").unwrap();
        assert_eq!((file.rnodes.len(), file.resistors.len()), (2, 1));
    }

    #[test]
    fn garbled_resist_line_names_file_and_line() {
        let text = LINES.replace("22.3214", "many");
        let error = parse(&text, "line.res.ext").unwrap_err();
        assert!(error.starts_with("line.res.ext:4: cannot read: resist"), "{error}");
    }

    #[test]
    fn unknown_keyword_fails() {
        let error = parse(&format!("{LINES}node \"v_drv\" 0 1 0 56 m1\n"), "line.res.ext").unwrap_err();
        assert!(error.starts_with("line.res.ext:5: cannot read: node"), "{error}");
    }

    #[test]
    fn truncated_rnode_line_fails() {
        let text = LINES.replace("rnode \"v_1\" 0 2820.52 5000 56 0", "rnode \"v_1\" 0 2820.52 5000");
        let error = parse(&text, "line.res.ext").unwrap_err();
        assert!(error.starts_with("line.res.ext:3: cannot read: rnode"), "{error}");
    }

    #[test]
    fn rnode_above_the_scale_line_fails() {
        let error = parse("rnode \"v_drv\" 0 1410.26 0 56 0\nscale 1000 1 500000\n", "order.res.ext").unwrap_err();
        assert!(error.starts_with("order.res.ext:1:") && error.contains("no scale line"), "{error}");
    }

    #[test]
    fn si_length_scale_fails() {
        let error = parse(&LINES.replace("500000", "0.5"), "si.res.ext").unwrap_err();
        assert!(error.starts_with("si.res.ext:1:") && error.contains("length scale"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        let error = read(Path::new("build/absent.res.ext")).unwrap_err();
        assert!(error.contains("build/absent.res.ext"), "{error}");
    }
}
