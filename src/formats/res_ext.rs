use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::tag;
use nom::character::complete::space1;
use nom::combinator::{eof, map, rest};
use nom::{IResult, Parser};

use crate::formats::ext::{ExtFile, ExtNets, NO_SCALE, Scale, number, read_lines, spaced_quoted, word};

#[derive(Clone, Debug, PartialEq)]
pub struct Rnode {
    pub name: String,
    pub ohms: f64,
    // Magic's share of capacitance at this node is not used as capacitance. In the committed
    // samples the rnodes of a net add up to its coupling capacitance alone, without the ground
    // capacitance of its .ext node.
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
    // devices rewritten on rnodes
    pub devices: usize,
}

enum Line {
    Scale(f64, f64, f64),
    Rnode { name: String, resistance: f64, capacitance: f64, x: f64, y: f64, node_type: String },
    Resist(String, String, f64),
    Device,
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
        map((alt((tag("device"), tag("fet"))), alt((space1, eof)), rest), |_| Line::Device),
        map((alt((tag("killnode"), tag("attr"), tag("equiv"))), alt((space1, eof)), rest), |_| Line::Other),
    ))
    .parse(input)
}

// unknown keywords fail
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
            Line::Device => file.devices += 1,
            Line::Other => {}
        }
        Ok(())
    })?;
    Ok(file)
}

// A node that extresist added (`OUT.n0`, `a_27_47.t2`) stands for the name before its
// suffix, which extresist's own naming may have stripped of a trailing `#`.
fn ext_name<'a>(rnode: &'a str, known: &BTreeSet<&'a str>) -> Option<String> {
    if known.contains(rnode) {
        return Some(rnode.to_string());
    }
    let (stem, suffix) = rnode.rsplit_once('.')?;
    let digits = suffix.strip_prefix('n').or_else(|| suffix.strip_prefix('t'))?;
    if stem.is_empty() || digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit()) {
        return None;
    }
    [stem.to_string(), format!("{stem}#")].into_iter().find(|name| known.contains(name.as_str()))
}

// Magic adds a net's cap lines in single precision and prints every value to six digits.
// The two sums can therefore differ by half a unit in the sixth digit of each term and one
// single-precision rounding a term.
const PRINTED: f64 = 5e-6;
const ADDED: f64 = f32::EPSILON as f64 / 2.0;

// Neither file has an end line, so a .res.ext or .ext cut at a line boundary reads cleanly.
// A cut is found only by what the two files of Magic 8.3.629 hold in common.
pub fn check_pair(res: &ResExt, ext: &ExtFile, res_origin: &str, ext_origin: &str) -> Result<(), String> {
    let cut = "so one of the files was cut or comes from another run";
    if ext.substrate.is_none() {
        return Err(format!("{ext_origin}: no substrate line, which Magic writes after the last node line, {cut}"));
    }
    if res.devices != ext.devices {
        return Err(format!("{res_origin}: {} device lines against {} in {ext_origin}, where extresist writes every device again on its rnodes, {cut}", res.devices, ext.devices));
    }
    let nets = ExtNets::new(ext);
    let node_lines: Vec<&str> = ext.nodes.iter().map(|n| n.name.as_str()).chain(ext.substrate.as_deref()).collect();
    let mut known: BTreeSet<&str> = node_lines.iter().copied().collect();
    known.extend(ext.ports.iter().map(|p| p.name.as_str()));
    known.extend(ext.caps.iter().flat_map(|c| [c.a.as_str(), c.b.as_str()]));
    known.extend(ext.equivs.iter().flat_map(|(a, b)| [a.as_str(), b.as_str()]));
    known.extend(ext.merges.iter().flat_map(|m| [m.a.as_str(), m.b.as_str()]));
    let with_node: BTreeMap<String, &str> = node_lines.iter().rev().map(|&n| (nets.class(n), n)).collect();
    let named = |class: &str| with_node.get(class).map_or(class.to_string(), |n| n.to_string());

    // net of every rnode
    let mut net_of: BTreeMap<&str, String> = BTreeMap::new();
    for rnode in &res.rnodes {
        let name = ext_name(&rnode.name, &known).ok_or_else(|| format!("{res_origin}: rnode {} names no node of {ext_origin}, {cut}", rnode.name))?;
        let class = nets.class(&name);
        if !with_node.contains_key(&class) {
            return Err(format!("{res_origin}: rnode {} is on net {class}, which has no node line in {ext_origin}, {cut}", rnode.name));
        }
        net_of.insert(&rnode.name, class);
    }

    // resist lines within one net
    let mut parent: BTreeMap<&str, &str> = net_of.keys().map(|&name| (name, name)).collect();
    fn root<'a>(parent: &BTreeMap<&'a str, &'a str>, mut name: &'a str) -> &'a str {
        while let Some(&up) = parent.get(name).filter(|&&up| up != name) {
            name = up;
        }
        name
    }
    for resist in &res.resistors {
        let (Some(a), Some(b)) = (net_of.get(resist.a.as_str()), net_of.get(resist.b.as_str())) else {
            return Err(format!("{res_origin}: resist between {} and {} names a node with no rnode line, {cut}", resist.a, resist.b));
        };
        if a != b {
            return Err(format!("{res_origin}: resist joins {} of net {} and {} of net {}, which {ext_origin} keeps apart, {cut}", resist.a, named(a), resist.b, named(b)));
        }
        let (x, y) = (root(&parent, &resist.a), root(&parent, &resist.b));
        if x != y {
            parent.insert(x.max(y), x.min(y));
        }
    }
    let mut groups: BTreeMap<&str, BTreeMap<&str, &str>> = BTreeMap::new();
    for (&name, class) in &net_of {
        groups.entry(class.as_str()).or_default().entry(root(&parent, name)).or_insert(name);
    }
    for (class, parts) in &groups {
        if parts.len() > 1 {
            let names: Vec<&str> = parts.values().copied().collect();
            return Err(format!("{res_origin}: the rnodes of net {} fall into {} parts that no resist line joins ({}), {cut}", named(class), parts.len(), names.join(", ")));
        }
    }
    for port in &ext.ports {
        if !groups.contains_key(nets.class(&port.name).as_str()) {
            return Err(format!("{ext_origin}: port {} has no rnode in {res_origin}, {cut}", port.name));
        }
    }

    // coupling carried by the rnodes
    for class in groups.keys() {
        let names: BTreeSet<&str> = node_lines.iter().copied().filter(|n| nets.class(n) == *class).collect();
        let rnodes: Vec<f64> = res.rnodes.iter().filter(|r| net_of[r.name.as_str()] == *class).map(|r| r.farads).collect();
        let caps: Vec<f64> = ext.caps.iter().flat_map(|c| [(&c.a, c.farads), (&c.b, c.farads)]).filter(|(n, _)| names.contains(n.as_str())).map(|(_, f)| f).collect();
        let (held, written): (f64, f64) = (rnodes.iter().sum(), caps.iter().sum());
        let size: f64 = rnodes.iter().chain(&caps).map(|f| f.abs()).sum();
        let allowed = (PRINTED + ADDED * caps.len() as f64) * size;
        if !((held - written).abs() <= allowed) {
            return Err(format!(
                "{res_origin}: the rnodes of net {} hold {:.3} aF, and the cap lines of {ext_origin} that name it {:.3} aF (at most {:.3} aF apart), {cut}",
                named(class),
                held * 1e18 + 0.0,
                written * 1e18 + 0.0,
                allowed * 1e18
            ));
        }
    }
    Ok(())
}

#[cfg_attr(not(test), allow(dead_code))]
pub fn read(path: &Path) -> Result<ResExt, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
pub(crate) mod tests {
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
        let ext = crate::formats::ext::read(&sample("pair.ext")).unwrap();
        let net: f64 = file.rnodes.iter().filter(|node| node.name.starts_with("v_")).map(|node| node.farads).sum();
        assert!((net - ext.caps[0].farads).abs() < 0.1e-18, "{net} against {}", ext.caps[0].farads);
        assert!((net - ext.labels().node("v_drv").unwrap().farads).abs() > 1e-15);
    }

    #[test]
    fn resistors_add_up_to_the_ext_node_resistance() {
        let file = pair();
        let ext = crate::formats::ext::read(&sample("pair.ext")).unwrap();
        let net: f64 = file.resistors.iter().filter(|r| r.a.starts_with("v_")).map(|r| r.ohms).sum();
        assert!((net - ext.labels().node("v_far").unwrap().ohms).abs() < 0.5, "{net}");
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

    pub(crate) fn committed(folder: &str, cell: &str) -> (String, String) {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join(folder);
        let text = |suffix: &str| std::fs::read_to_string(folder.join(format!("{cell}.{suffix}"))).unwrap();
        (text("ext"), text("res.ext"))
    }

    pub(crate) const PAIRS: [(&str, &str); 6] = [
        ("tests/cases/ext2spice/extresist", "route_top"),
        ("tests/cases/ext2spice/extresist", "sky130_fd_sc_hd__buf_8"),
        ("tests/cases/ext2spice/long/extresist", "route_long"),
        ("tests/cases/ext2spice/long/extresist", "route_long_bare"),
        ("tests/cases/ext2spice/long/extresist", "sky130_fd_sc_hd__buf_8"),
        ("tests/cases/ext", "pair"),
    ];

    #[test]
    fn magic_pairs_are_whole() {
        for (folder, cell) in PAIRS {
            let (ext_text, res_text) = committed(folder, cell);
            let ext = crate::formats::ext::parse(&ext_text, "t.ext").unwrap();
            check_pair(&parse(&res_text, "t.res.ext").unwrap(), &ext, "t.res.ext", "t.ext").unwrap();
        }
    }

    fn edited_pair(ext_edit: impl Fn(String) -> String, res_edit: impl Fn(String) -> String) -> Result<(), String> {
        let (ext_text, res_text) = committed("tests/cases/ext", "pair");
        let ext = crate::formats::ext::parse(&ext_edit(ext_text), "pair.ext")?;
        check_pair(&parse(&res_edit(res_text), "pair.res.ext")?, &ext, "pair.res.ext", "pair.ext")
    }

    fn same(text: String) -> String {
        text
    }

    fn without(text: String, start: &str) -> String {
        text.lines().filter(|line| !line.starts_with(start)).map(|line| format!("{line}\n")).collect()
    }

    #[test]
    fn each_part_of_a_whole_pair_is_checked() {
        let cases: [(&dyn Fn(String) -> String, &dyn Fn(String) -> String, &str); 8] = [
            (&|t| without(t, "substrate"), &same, "pair.ext: no substrate line"),
            (&same, &|t| t + "device msubckt nfet 0 0 1 1 \"VSUBS\" \"a_1\" 30 0\n", "pair.res.ext: 1 device lines against 0 in pair.ext"),
            (&same, &|t| t.replace("\"v_far\"", "\"w_far\""), "rnode w_far names no node of pair.ext"),
            (&|t| without(t, "node \"v_drv\""), &same, "rnode v_drv is on net v_1, which has no node line"),
            (&same, &|t| t + "resist \"v_far\" \"a_far\" 1\n", "resist joins v_far of net v_drv and a_far of net a_drv"),
            (&same, &|t| without(t, "resist \"v_1\" \"v_drv\""), "the rnodes of net v_drv fall into 2 parts"),
            (&same, &|t| without(without(t, "rnode \"a_"), "resist \"a_"), "pair.ext: port a_drv has no rnode"),
            (&|t| without(t, "cap "), &same, "the rnodes of net a_drv hold 11282.090 aF, and the cap lines of pair.ext that name it 0.000 aF"),
        ];
        for (ext_edit, res_edit, expected) in cases {
            let error = edited_pair(ext_edit, res_edit).unwrap_err();
            assert!(error.contains(expected) && error.contains("was cut"), "{expected}: {error}");
        }
    }

    #[test]
    fn coupling_just_past_the_rounding_of_magic_fails() {
        // five rnodes and one cap line on each net, both sides of 11282.1 aF
        let allowed = (PRINTED + ADDED) * 2.0 * 11282.1;
        for (factor, whole) in [(0.9, true), (-0.9, true), (1.1, false), (-1.1, false)] {
            let cap = format!("cap \"a_drv\" \"v_drv\" {}", 11282.1 + factor * allowed);
            let result = edited_pair(|t| t.replace("cap \"a_drv\" \"v_drv\" 11282.1", &cap), same);
            assert_eq!(result.is_ok(), whole, "{cap}: {result:?}");
        }
    }

}
