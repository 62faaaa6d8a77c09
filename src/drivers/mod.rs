pub mod table_check;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use crate::formats::ext::ExtFile;
use crate::formats::netlist::{self, Element};
use crate::formats::res_ext::ResExt;
use crate::{simulate::cache, simulate::corner, simulate::decks, formats::ext, extract::magic, common::output, formats::res_ext, extract::techfile, common::template};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Form {
    C,
    Rc,
}

impl Form {
    pub const BOTH: [Form; 2] = [Form::C, Form::Rc];

    pub fn name(self) -> &'static str {
        match self {
            Form::C => "c",
            Form::Rc => "rc",
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Form::C => "C-only",
            Form::Rc => "RC",
        }
    }
}

// netlist against .ext, per net
pub const TOTAL_LIMIT: f64 = 0.005;

// capacitors counted at both nets
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct NetTotal {
    pub ext: f64,
    pub c: f64,
    pub rc: f64,
    // ext2spice's own extresist netlist, unused
    pub extresist: f64,
}

#[derive(Clone, Debug)]
pub struct Extraction {
    pub cell: String,
    pub style: String,
    pub folder: PathBuf,
    // none when cached
    pub magic_seconds: Option<f64>,
    pub totals: BTreeMap<String, NetTotal>,
}

impl Extraction {
    pub fn path(&self, form: Form) -> PathBuf {
        netlist_file(&self.folder, &self.cell, form)
    }
}

fn netlist_file(folder: &Path, cell: &str, form: Form) -> PathBuf {
    folder.join(format!("{cell}.{}.spice", form.name()))
}

pub fn layout_path(cell: &str) -> Result<PathBuf, String> {
    let path = decks::pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/mag").join(format!("{cell}.mag"));
    if !path.exists() {
        return Err(format!("{}: not found", path.display()));
    }
    Ok(path)
}

// no parentheses, for SPICE includes
pub fn folder(style: &str) -> Result<PathBuf, String> {
    let variant = style.strip_prefix("ngspice").filter(|v| v.starts_with('(') && v.ends_with(')')).ok_or_else(|| format!("extract style {style} is not an ngspice style"))?;
    let inner = &variant[1..variant.len() - 1];
    let name = if inner.is_empty() { "ngspice".to_string() } else { format!("ngspice_{inner}") };
    let root = std::env::current_dir().map_err(|e| format!("current folder: {e}"))?;
    Ok(root.join("build/drivers").join(name))
}

pub fn include_line(cell: &str, corner_name: &str, form: Form) -> Result<String, String> {
    let style = corner::corner(corner_name)?.style;
    Ok(format!(".include {}", extract(cell, &style)?.path(form).display()))
}

fn script(cell: &str, style: &str, run: &str) -> Result<String, String> {
    template::render(
        template::load("driver_extract.tcl")?,
        "driver_extract.tcl",
        &[("cell", cell.to_string()), ("run", run.to_string()), ("style", style.to_string())],
    )
}

const OUTPUTS: [&str; 4] = ["c.spice", "extresist.spice", "ext", "res.ext"];

fn magic_files(cell: &str, style: &str) -> Result<(Vec<String>, Option<f64>), String> {
    let layout_path = layout_path(cell)?;
    let layout = std::fs::read(&layout_path).map_err(|e| format!("{}: {e}", layout_path.display()))?;

    // Layouts that place subcells are refused, because Magic would read the
    // subcell from the kit's folder and write its .ext there.
    if String::from_utf8_lossy(&layout).lines().any(|l| l.starts_with("use ")) {
        return Err(format!("{}: the layout places subcells, which are not copied into the run folder", layout_path.display()));
    }
    let tech = techfile::read()?;
    let version = magic::version()?;
    // key without the run folder
    let key = cache::digest(&[script(cell, style, "RUN")?.as_bytes(), &layout, tech.as_bytes(), version.as_bytes()]);
    let cached: Option<Vec<String>> = OUTPUTS.iter().map(|suffix| cache::get("drivers", &format!("{key}.{suffix}"))).collect();
    if let Some(texts) = cached {
        return Ok((texts, None));
    }

    let run = magic::run_folder("drivers")?;
    std::fs::write(run.join(format!("{cell}.mag")), &layout).map_err(|e| format!("{}: {e}", run.display()))?;
    let start = Instant::now();
    let log = magic::run(&script(cell, style, &run.display().to_string())?, &run)?;
    let seconds = start.elapsed().as_secs_f64();
    let mut texts = Vec::new();
    for suffix in OUTPUTS {
        texts.push(magic::output(&run, &format!("{cell}.{suffix}"), &log)?);
    }
    {
        let _turn = WRITING.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        for (suffix, text) in OUTPUTS.iter().zip(&texts) {
            cache::put("drivers", &format!("{key}.{suffix}"), text)?;
        }
    }
    std::fs::remove_dir_all(&run).ok();
    Ok((texts, Some(seconds)))
}

pub fn extract(cell: &str, style: &str) -> Result<Extraction, String> {
    let (texts, magic_seconds) = magic_files(cell, style)?;
    let [c_text, extresist_text, ext_text, res_text] = texts.as_slice() else {
        unreachable!("magic_files returns one text for each output");
    };
    let ext = ext::parse(ext_text, &format!("{cell}.ext"))?;
    if ext.style != style {
        return Err(format!("{cell}.ext was extracted with style {}, not {style}", ext.style));
    }
    let res = res_ext::parse(res_text, &format!("{cell}.res.ext"))?;
    res_ext::check_pair(&res, &ext, &format!("{cell}.res.ext"), &format!("{cell}.ext"))?;
    let pins = decks::cell_pins(&decks::cells_path()?, cell)?;
    check_ports(c_text, cell, &pins, &format!("{cell}.c.spice"))?;
    check_ports(extresist_text, cell, &pins, &format!("{cell}.extresist.spice"))?;
    let rc_text = compose(cell, style, extresist_text, &ext, &res, &format!("{cell}.extresist.spice"))?;

    // totals against the .ext
    let by_ext = ext_totals(&ext, &format!("{cell}.ext"))?;
    let by_c = netlist_totals(c_text, cell, &format!("{cell}.c.spice"))?;
    let by_rc = netlist_totals(&rc_text, cell, &format!("{cell}.rc.spice"))?;
    let by_extresist = netlist_totals(extresist_text, cell, &format!("{cell}.extresist.spice"))?;
    let names: BTreeSet<&String> = by_ext.keys().chain(by_c.keys()).chain(by_rc.keys()).collect();
    let mut totals = BTreeMap::new();
    let mut off = Vec::new();
    for name in names {
        let get = |map: &BTreeMap<String, f64>| map.get(name).copied().unwrap_or(0.0);
        let total = NetTotal { ext: get(&by_ext), c: get(&by_c), rc: get(&by_rc), extresist: get(&by_extresist) };
        for (form, value) in [("C-only", total.c), ("RC", total.rc)] {
            if !((value - total.ext).abs() <= TOTAL_LIMIT * total.ext.abs()) {
                off.push(format!("{name} {form} {:.4} fF against {:.4} fF", value * 1e15, total.ext * 1e15));
            }
        }
        totals.insert(name.clone(), total);
    }
    if !off.is_empty() {
        return Err(format!("{cell} at {style}: netlist capacitance differs from the .ext by more than {}%: {}", TOTAL_LIMIT * 100.0, off.join(", ")));
    }

    // netlists under build/drivers
    let folder = folder(style)?;
    write_if_changed(&netlist_file(&folder, cell, Form::C), c_text)?;
    write_if_changed(&netlist_file(&folder, cell, Form::Rc), &rc_text)?;
    Ok(Extraction { cell: cell.to_string(), style: style.to_string(), folder, magic_seconds, totals })
}

// Writes are taken one at a time, because two threads writing one file would
// share its temporary name.
static WRITING: Mutex<()> = Mutex::new(());

fn write_if_changed(path: &Path, text: &str) -> Result<(), String> {
    let _turn = WRITING.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    if std::fs::read_to_string(path).is_ok_and(|old| old == text) {
        return Ok(());
    }
    output::write_atomic(path, text)
}

fn check_ports(text: &str, cell: &str, pins: &[String], origin: &str) -> Result<(), String> {
    let parsed = netlist::parse(text, origin)?;
    let subckt = parsed.subckt(cell).ok_or_else(|| format!("{origin}: no .subckt {cell}"))?;
    if subckt.ports != pins {
        return Err(format!("{origin}: ports {} differ from the kit's {}", subckt.ports.join(" "), pins.join(" ")));
    }
    Ok(())
}

// drop extresist and Magic suffixes
pub fn net_of(node: &str) -> &str {
    let stem = match node.rsplit_once('.') {
        Some((stem, tail)) if !stem.is_empty() && tail.len() > 1 && (tail.starts_with('t') || tail.starts_with('n')) && tail[1..].chars().all(|c| c.is_ascii_digit()) => stem,
        _ => node,
    };
    stem.strip_suffix('#').unwrap_or(stem)
}

fn add_at_both(totals: &mut BTreeMap<String, f64>, a: &str, b: &str, farads: f64) {
    *totals.entry(net_of(a).to_string()).or_default() += farads;
    *totals.entry(net_of(b).to_string()).or_default() += farads;
}

// substrate, then coupling
fn ext_capacitors(ext: &ExtFile, origin: &str) -> Result<Vec<(String, String, f64)>, String> {
    let substrate = ext.substrate.as_deref().ok_or_else(|| format!("{origin}: no substrate line"))?;
    let mut list = Vec::new();
    for node in ext.nodes.iter().filter(|n| n.farads != 0.0) {
        list.push((node.name.clone(), substrate.to_string(), node.farads));
    }
    for cap in ext.caps.iter().filter(|c| c.farads != 0.0) {
        list.push((cap.a.clone(), cap.b.clone(), cap.farads));
    }
    Ok(list)
}

fn ext_totals(ext: &ExtFile, origin: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut totals = BTreeMap::new();
    for (a, b, farads) in ext_capacitors(ext, origin)? {
        add_at_both(&mut totals, &a, &b, farads);
    }
    Ok(totals)
}

fn netlist_totals(text: &str, cell: &str, origin: &str) -> Result<BTreeMap<String, f64>, String> {
    let parsed = netlist::parse(text, origin)?;
    let top = parsed.top(Some(cell))?;
    let mut totals = BTreeMap::new();
    for placed in &top.elements {
        if let Element::Capacitor { a, b, farads, .. } = placed.element {
            add_at_both(&mut totals, a, b, farads);
        }
    }
    Ok(totals)
}

#[derive(Clone, Debug, PartialEq)]
struct Place {
    name: String,
    // share of the net's capacitance
    weight: f64,
    positions: Vec<(f64, f64)>,
}

fn manhattan(a: (f64, f64), b: (f64, f64)) -> f64 {
    (a.0 - b.0).abs() + (a.1 - b.1).abs()
}

fn closest(a: &[(f64, f64)], b: &[(f64, f64)]) -> f64 {
    a.iter().flat_map(|&p| b.iter().map(move |&q| manhattan(p, q))).fold(f64::INFINITY, f64::min)
}

// rnodes weighed by resistor length
fn places(res: &ResExt) -> BTreeMap<String, Vec<Place>> {
    let mut by_net: BTreeMap<String, Vec<Place>> = BTreeMap::new();
    for rnode in &res.rnodes {
        let list = by_net.entry(net_of(&rnode.name).to_string()).or_default();
        match list.iter_mut().find(|p| p.name == rnode.name) {
            Some(place) => place.positions.push((rnode.x_um, rnode.y_um)),
            None => list.push(Place { name: rnode.name.clone(), weight: 0.0, positions: vec![(rnode.x_um, rnode.y_um)] }),
        }
    }
    for resist in &res.resistors {
        let net = net_of(&resist.a);
        if net != net_of(&resist.b) {
            continue;
        }
        let Some(list) = by_net.get_mut(net) else { continue };
        let position = |name: &str| list.iter().position(|p| p.name == name);
        if let (Some(a), Some(b)) = (position(&resist.a), position(&resist.b)) {
            let span = closest(&list[a].positions, &list[b].positions);
            list[a].weight += span / 2.0;
            list[b].weight += span / 2.0;
        }
    }
    for list in by_net.values_mut() {
        let total: f64 = list.iter().map(|p| p.weight).sum();
        let count = list.len() as f64;
        for place in list.iter_mut() {
            place.weight = if total > 0.0 { place.weight / total } else { 1.0 / count };
        }
    }
    by_net
}

fn nearest<'p>(place: &Place, others: &'p [Place]) -> &'p Place {
    others.iter().min_by(|a, b| closest(&place.positions, &a.positions).total_cmp(&closest(&place.positions, &b.positions))).expect("a net has at least one place")
}

// half each way, by weight
fn spread(capacitors: &[(String, String, f64)], by_net: &BTreeMap<String, Vec<Place>>) -> BTreeMap<(String, String), f64> {
    let whole = |name: &str| vec![Place { name: name.to_string(), weight: 1.0, positions: Vec::new() }];
    let mut pieces: BTreeMap<(String, String), f64> = BTreeMap::new();
    let mut add = |a: &str, b: &str, farads: f64| {
        let key = if a <= b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
        *pieces.entry(key).or_default() += farads;
    };
    for (a, b, farads) in capacitors {
        let first = by_net.get(net_of(a)).cloned().unwrap_or_else(|| whole(a));
        let second = by_net.get(net_of(b)).cloned().unwrap_or_else(|| whole(b));
        match (first.len(), second.len()) {
            (_, 1) => first.iter().for_each(|p| add(&p.name, &second[0].name, farads * p.weight)),
            (1, _) => second.iter().for_each(|p| add(&p.name, &first[0].name, farads * p.weight)),
            _ => {
                for (from, to) in [(&first, &second), (&second, &first)] {
                    for place in from.iter() {
                        add(&place.name, &nearest(place, to).name, farads / 2.0 * place.weight);
                    }
                }
            }
        }
    }
    pieces
}

// The capacitors of ext2spice are replaced by those of the .ext. With
// extresist on, it also writes each rnode's share of the coupling to the
// substrate, which counts a net's capacitance twice.
fn compose(cell: &str, style: &str, extresist: &str, ext: &ExtFile, res: &ResExt, origin: &str) -> Result<String, String> {
    let parsed = netlist::parse(extresist, origin)?;
    let subckt = parsed.subckt(cell).ok_or_else(|| format!("{origin}: no .subckt {cell}"))?;
    let top = parsed.top(Some(cell))?;
    let mut nodes: BTreeSet<&str> = subckt.ports.iter().map(String::as_str).collect();
    let mut body = Vec::new();
    for placed in &top.elements {
        if matches!(placed.element, Element::Capacitor { .. }) {
            continue;
        }
        nodes.extend(placed.element.nodes());
        let card = &parsed.cards[placed.card];
        body.extend(parsed.lines[card.first - 1..card.last].iter().cloned());
    }
    let by_net = places(res);
    for place in by_net.values().flatten() {
        if !nodes.contains(place.name.as_str()) {
            return Err(format!("{origin}: extresist's rnode {} is on no device or resistor", place.name));
        }
    }
    let pieces = spread(&ext_capacitors(ext, &format!("{cell}.ext"))?, &by_net);

    let mut text = format!("* {cell} at {style}: devices and resistors from ext2spice with extresist, capacitance from the .ext\n");
    text.push_str(&parsed.lines[parsed.cards[subckt.open].first - 1]);
    text.push('\n');
    for line in body {
        text.push_str(&line);
        text.push('\n');
    }
    for (index, ((a, b), farads)) in pieces.iter().enumerate() {
        for node in [a, b] {
            if !nodes.contains(node.as_str()) {
                return Err(format!("{origin}: capacitance of the .ext lands on {node}, which is on no device or resistor"));
            }
        }
        text.push_str(&format!("C{index} {a} {b} {farads:.6e}\n"));
    }
    text.push_str(".ends\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::formats::res_ext::{Resist, Rnode};

    fn rnode(name: &str, x: f64, y: f64) -> Rnode {
        Rnode { name: name.into(), ohms: 0.0, farads: 0.0, x_um: x, y_um: y, node_type: "0".into() }
    }

    fn resist(a: &str, b: &str) -> Resist {
        Resist { a: a.into(), b: b.into(), ohms: 10.0 }
    }

    #[test]
    fn nets_drop_extresist_suffixes() {
        assert_eq!(net_of("a_27_47.t11"), "a_27_47");
        assert_eq!(net_of("a_27_47#"), "a_27_47");
        assert_eq!(net_of("Y.n3"), "Y");
        assert_eq!(net_of("Y"), "Y");
        assert_eq!(net_of("net.top"), "net.top");
        assert_eq!(net_of(".t1"), ".t1");
    }

    #[test]
    fn rnodes_weigh_by_resistor_length() {
        // Y.t0 to Y.n0 is 3 um, Y.n0 to Y 1 um
        let res = ResExt { rnodes: vec![rnode("Y.t0", 0.0, 0.0), rnode("Y.n0", 3.0, 0.0), rnode("Y", 3.0, 1.0)], resistors: vec![resist("Y.t0", "Y.n0"), resist("Y.n0", "Y")], devices: 0 };
        let by_net = places(&res);
        let weights: Vec<(String, f64)> = by_net["Y"].iter().map(|p| (p.name.clone(), p.weight)).collect();
        assert_eq!(weights, vec![("Y.t0".into(), 1.5 / 4.0), ("Y.n0".into(), 2.0 / 4.0), ("Y".into(), 0.5 / 4.0)]);
    }

    #[test]
    fn spread_keeps_every_total() {
        let res = ResExt {
            rnodes: vec![rnode("Y.t0", 0.0, 0.0), rnode("Y", 4.0, 0.0), rnode("A.t0", 0.0, 1.0), rnode("A", 4.0, 1.0)],
            resistors: vec![resist("Y.t0", "Y"), resist("A.t0", "A")],
            devices: 0,
        };
        let capacitors = vec![("Y".to_string(), "VNB".to_string(), 2e-15), ("A".to_string(), "Y".to_string(), 1e-15), ("a_9_9#".to_string(), "VNB".to_string(), 3e-15)];
        let pieces = spread(&capacitors, &places(&res));

        // halves to the nearest rnode
        assert_eq!(pieces[&("A.t0".to_string(), "Y.t0".to_string())], 0.5e-15);
        assert_eq!(pieces[&("A".to_string(), "Y".to_string())], 0.5e-15);
        assert_eq!(pieces[&("VNB".to_string(), "a_9_9#".to_string())], 3e-15);
        let mut totals = BTreeMap::new();
        for ((a, b), farads) in &pieces {
            add_at_both(&mut totals, a, b, *farads);
        }
        assert!((totals["Y"] - 3e-15).abs() < 1e-30 && (totals["A"] - 1e-15).abs() < 1e-30 && (totals["VNB"] - 5e-15).abs() < 1e-30);
    }

    #[test]
    fn nearest_place_is_taken_in_either_order() {
        let near = Place { name: "near".into(), weight: 0.5, positions: vec![(1.0, 0.0)] };
        let far = Place { name: "far".into(), weight: 0.5, positions: vec![(5.0, 0.0)] };
        let from = Place { name: "from".into(), weight: 1.0, positions: vec![(0.0, 0.0)] };
        assert_eq!(nearest(&from, &[near.clone(), far.clone()]).name, "near");
        assert_eq!(nearest(&from, &[far, near]).name, "near");
    }

    #[test]
    fn ports_out_of_the_kit_order_fail() {
        let pins: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect();
        let good = ".subckt nokit__inv_2 A VGND VNB VPB VPWR Y\n.ends\n";
        assert!(check_ports(good, "nokit__inv_2", &pins, "t.spice").is_ok());
        let swapped = ".subckt nokit__inv_2 A Y VGND VNB VPB VPWR\n.ends\n";
        assert!(check_ports(swapped, "nokit__inv_2", &pins, "t.spice").unwrap_err().contains("differ from the kit's"));
        assert!(check_ports(good, "nokit__buf_8", &pins, "t.spice").unwrap_err().contains("no .subckt nokit__buf_8"));
    }

    #[test]
    fn style_folders_have_no_parentheses() {
        assert!(folder("ngspice()").unwrap().ends_with("build/drivers/ngspice"));
        assert!(folder("ngspice(hrhc)").unwrap().ends_with("build/drivers/ngspice_hrhc"));
        assert!(folder("nokit").is_err());
    }

    #[test]
    fn kit_inverter_is_extracted_in_both_forms() {
        let cell = "sky130_fd_sc_hd__inv_2";
        let extraction = extract(cell, "ngspice()").unwrap();
        let pins = decks::cell_pins(&decks::cells_path().unwrap(), cell).unwrap();
        for form in Form::BOTH {
            let text = std::fs::read_to_string(extraction.path(form)).unwrap();
            check_ports(&text, cell, &pins, "t.spice").unwrap();
        }
        let output = extraction.totals["Y"];
        assert!(output.ext > 0.0 && (output.rc - output.ext).abs() < 1e-5 * output.ext);
        // extresist's own netlist counts more
        assert!(output.extresist > 1.1 * output.ext, "{output:?}");
        let rc = std::fs::read_to_string(extraction.path(Form::Rc)).unwrap();
        assert!(rc.lines().any(|l| l.starts_with('R')) && rc.lines().any(|l| l.starts_with('C')));
        assert!(include_line(cell, "tt", Form::C).unwrap().ends_with("build/drivers/ngspice/sky130_fd_sc_hd__inv_2.c.spice"));
    }
}
