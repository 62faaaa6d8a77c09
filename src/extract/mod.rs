pub mod halo_study;
pub mod layout;
pub mod magic;
pub mod rebuild;
pub mod refine;
pub mod sweep;
pub mod techfile;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::common::cases::{Case, Class};
use crate::formats::ext::{self, ExtFile, Labels};
use crate::network::{Network, NodeId};
use crate::formats::res_ext::{self, ResExt};
use crate::{simulate::cache, common::template};

// The kit's ngspice extract styles set a sidehalo of 8 um.
pub const DEFAULT_HALO_UM: f64 = 8.0;

// `extract halo` reads back in internal units, 200 a micron under magscale 1 2
// and `snap internal`.
const INTERNAL_PER_UM: f64 = 200.0;

// node limit a net
pub const MAX_NODES: usize = 400;

pub const CAP_LIMIT: f64 = 0.005;
pub const COUPLING_LIMIT: f64 = 0.005;
pub const DC_LIMIT: f64 = 0.02;

// same-length tolerance, relative
const SAME_LENGTH: f64 = 0.01;

pub fn layout_path(case: &Case) -> PathBuf {
    PathBuf::from("tests/cases").join(&case.class).join(format!("{}.mag", case.name))
}

pub fn net_name(case: &Case, line: &str) -> String {
    if line == "victim" { case.name.clone() } else { format!("{}_{line}", case.name) }
}

// The script is keyed with the run folder left out, so that a copy of the
// project at another path hits the cache.
fn cache_key(script: &str, layout: &[u8], tech: &str, version: &str) -> String {
    cache::digest(&[script.as_bytes(), layout, tech.as_bytes(), version.as_bytes()])
}

pub struct MagicFiles {
    pub ext: ExtFile,
    pub res: Option<ResExt>,
}

fn run_layout(case: &Case, style: &str, halo_um: f64, labels: &str, resist: bool) -> Result<MagicFiles, String> {
    run_mag(&layout_path(case), &case.name, style, halo_um, labels, resist)
}

fn run_mag(layout_path: &Path, cell: &str, style: &str, halo_um: f64, labels: &str, resist: bool) -> Result<MagicFiles, String> {
    if !(halo_um > 0.0 && halo_um.is_finite()) {
        return Err(format!("case {cell}: halo {halo_um} um is not a distance above zero"));
    }
    let layout = std::fs::read(layout_path).map_err(|e| format!("{}: {e}", layout_path.display()))?;
    let tech = techfile::read()?;
    let version = magic::version()?;
    let script = |run: &str| {
        template::render(
            template::load("extract.tcl")?,
            "extract.tcl",
            &[
                ("halo", format!("{halo_um}")),
                ("cell", cell.to_string()),
                ("labels", labels.to_string()),
                ("run", run.to_string()),
                ("style", style.to_string()),
                ("resist", if resist { "select top cell\nextresist tolerance 1\nextresist all".to_string() } else { String::new() }),
            ],
        )
    };
    let key = cache_key(&script("RUN")?, &layout, &tech, &version);
    let ext_name = format!("{cell}.ext");
    let res_name = format!("{cell}.res.ext");

    let cached_ext = cache::get("extract", &format!("{key}.ext"));
    let cached_res = if resist { cache::get("extract", &format!("{key}.res.ext")).map(Some) } else { Some(None) };
    let (ext_text, res_text) = match (cached_ext, cached_res) {
        (Some(ext_text), Some(res_text)) => (ext_text, res_text),
        _ => {
            let run = magic::run_folder("extract")?;
            std::fs::write(run.join(format!("{cell}.mag")), &layout).map_err(|e| format!("{}: {e}", run.display()))?;
            let log = magic::run(&script(&run.display().to_string())?, &run)?;
            halo_taken(&log, halo_um).map_err(|e| format!("case {cell} in {}: {e}", run.display()))?;
            let ext_text = magic::output(&run, &ext_name, &log)?;
            let res_text = if resist { Some(magic::output(&run, &res_name, &log)?) } else { None };
            cache::put("extract", &format!("{key}.ext"), &ext_text)?;
            if let Some(text) = &res_text {
                cache::put("extract", &format!("{key}.res.ext"), text)?;
            }
            std::fs::remove_dir_all(&run).ok();
            (ext_text, res_text)
        }
    };
    let ext = ext::parse(&ext_text, &ext_name)?;
    if ext.style != style {
        return Err(format!("{ext_name} was extracted with style {}, not {style}", ext.style));
    }
    let res = res_text.map(|text| res_ext::parse(&text, &res_name)).transpose()?;
    if let Some(res) = &res {
        res_ext::check_pair(res, &ext, &res_name, &ext_name)?;
    }
    Ok(MagicFiles { ext, res })
}

// `extract style` resets the halo to the style's own, so the script sets the
// halo after the style and prints it back. A halo that Magic did not take fails
// the run.
pub fn halo_taken(log: &str, halo_um: f64) -> Result<(), String> {
    let printed: Vec<&str> = log.lines().filter_map(|line| line.trim().strip_prefix("oxbow-reduce halo ")).collect();
    let value = match printed.as_slice() {
        [value] => value.trim().parse::<f64>().map_err(|_| format!("Magic printed halo {:?}, which is no number", value.trim()))?,
        [] => return Err("Magic's log has no line \"oxbow-reduce halo N\"".to_string()),
        _ => return Err("Magic's log has more than one line \"oxbow-reduce halo N\"".to_string()),
    };
    let expected = (halo_um * INTERNAL_PER_UM).round();
    if value != expected {
        return Err(format!("Magic's halo is {value} internal units, not {expected} ({halo_um} um)"));
    }
    Ok(())
}

pub fn flat(case: &Case, style: &str, halo_um: f64) -> Result<ExtFile, String> {
    Ok(run_layout(case, style, halo_um, "", false)?.ext)
}

pub fn flat_layout(path: &Path, cell: &str, style: &str, halo_um: f64) -> Result<ExtFile, String> {
    Ok(run_mag(path, cell, style, halo_um, "", false)?.ext)
}

pub struct Extracted {
    pub network: Network,
}

pub fn network(case: &Case, style: &str, halo_um: f64, sections: usize) -> Result<Extracted, String> {
    if sections + 1 > MAX_NODES {
        return Err(format!("case {}: {sections} sections need more than {MAX_NODES} nodes a net", case.name));
    }
    let files = run_layout(case, style, halo_um, &layout::breakpoints(case, sections)?, true)?;
    let res = files.res.as_ref().ok_or("extresist wrote no network")?;
    build(case, &files.ext, res)
}

fn line_of(labels: &Labels, lines: &[String], label: &str, origin: &str) -> Result<usize, String> {
    // Extresist names the nodes it adds after their net, such as victim.n0.
    let stem = match label.rsplit_once(".n") {
        Some((stem, _)) if crate::formats::netlist::extresist_node(label) => stem,
        _ => label,
    };
    let node = labels.node(label).or_else(|| labels.node(stem)).ok_or_else(|| format!("{origin}: {label} is on no node of the .ext"))?;
    lines.iter().position(|line| *line == node.name).ok_or_else(|| format!("{origin}: {label} joins Magic node {}, which is no net of the layout", node.name))
}

// victim first, then tiles
pub fn lines(case: &Case) -> Result<Vec<String>, String> {
    let mut lines = layout::nets(case)?;
    if case.class() == Class::Fill {
        lines.extend(layout::tiles(case)?.into_iter().map(|(label, _)| label));
    }
    Ok(lines)
}

// Each tile is a floating net of one node at its centre. Tiles are sorted along
// the route so that their removal sweeps them column by column.
pub fn build(case: &Case, ext: &ExtFile, res: &ResExt) -> Result<Extracted, String> {
    let origin = format!("{}.res.ext", case.name);
    let lines = lines(case)?;
    let labels = ext.labels();
    let routes = layout::nets(case)?.len();
    let mut tiles: Vec<(usize, [f64; 4])> = if case.class() == Class::Fill { layout::tiles(case)?.into_iter().enumerate().map(|(k, (_, rect))| (routes + k, rect)).collect() } else { Vec::new() };
    tiles.sort_by(|a, b| (a.1[0] + a.1[2]).total_cmp(&(b.1[0] + b.1[2])).then((a.1[1] + a.1[3]).total_cmp(&(b.1[1] + b.1[3]))));
    let mut network = Network::default();
    let mut net_of_line: Vec<usize> = lines[..routes].iter().map(|line| network.add_net(&net_name(case, line))).collect();
    net_of_line.resize(lines.len(), usize::MAX);

    // nodes: driver :0, far end :1, breakpoints after
    let mut node_of_rnode: BTreeMap<String, NodeId> = BTreeMap::new();
    let mut position: Vec<(f64, f64)> = Vec::new();
    for line in 0..routes {
        let net = net_of_line[line];
        let name = &network.nets[net].name.clone();
        let mut members: Vec<(usize, &res_ext::Rnode)> = Vec::new();
        for rnode in &res.rnodes {
            if line_of(&labels, &lines, &rnode.name, &origin)? != line {
                continue;
            }
            let rank = if rnode.name == lines[line] {
                0
            } else if rnode.name == format!("{}_far", lines[line]) {
                1
            } else {
                2
            };
            members.push((rank, rnode));
        }
        members.sort_by(|a, b| a.0.cmp(&b.0).then(a.1.x_um.total_cmp(&b.1.x_um)).then(a.1.y_um.total_cmp(&b.1.y_um)));
        if members.first().map(|m| m.0) != Some(0) {
            return Err(format!("{origin}: net {name}: no rnode at the driver port {}", lines[line]));
        }
        if members.get(1).map(|m| m.0) != Some(1) {
            return Err(format!("{origin}: net {name}: no rnode at the far end {}_far", lines[line]));
        }
        for (index, (_, rnode)) in members.iter().enumerate() {
            let node = network.add_node(net, &format!("{name}:{index}"));
            node_of_rnode.insert(rnode.name.clone(), node);
            position.push((rnode.x_um, rnode.y_um));
        }
        network.nets[net].driver = node_of_rnode[&lines[line]];
        network.nets[net].far_ends.push(node_of_rnode[&format!("{}_far", lines[line])]);
    }

    // floating tiles
    let mut tile_length = Vec::new();
    for &(line, [x0, y0, x1, y1]) in &tiles {
        let node = network.add_floating(&net_name(case, &lines[line]));
        net_of_line[line] = network.nodes[node].net;
        position.push(((x0 + x1) / 2.0, (y0 + y1) / 2.0));
        tile_length.push((node, x1 - x0));
    }

    // resistors and wire lengths
    let mut length = vec![0.0; network.nodes.len()];
    for &(node, span) in &tile_length {
        length[node] = span;
    }
    for resist in &res.resistors {
        let find = |name: &str| node_of_rnode.get(name).copied().ok_or_else(|| format!("{origin}: resist names {name}, which has no rnode"));
        let (a, b) = (find(&resist.a)?, find(&resist.b)?);
        if network.nodes[a].net != network.nodes[b].net {
            return Err(format!("{origin}: resist joins {} and {} of different nets", resist.a, resist.b));
        }
        network.resistor(a, b, resist.ohms);
        let span = (position[a].0 - position[b].0).abs() + (position[a].1 - position[b].1).abs();
        length[a] += span / 2.0;
        length[b] += span / 2.0;
    }
    let mut share = vec![0.0; network.nodes.len()];
    for net in 0..network.nets.len() {
        let nodes = network.net_nodes(net);
        let total: f64 = nodes.iter().map(|&n| length[n]).sum();
        if !(total > 0.0) {
            return Err(format!("{origin}: net {} has no wire length between its rnodes", network.nets[net].name));
        }
        for n in nodes {
            share[n] = length[n] / total;
        }
    }

    // ground capacitance
    for (line, name) in lines.iter().enumerate() {
        let node = labels.node(name).ok_or_else(|| format!("{}.ext: no node {name}", case.name))?;
        for n in network.net_nodes(net_of_line[line]) {
            if share[n] > 0.0 {
                network.ground_cap(n, node.farads * share[n]);
            }
        }
    }

    // coupling
    // Lines of one length split a cap half and half. Otherwise the shorter line
    // carries it, each share going to the nearest node across.
    let net_length = |net: usize| -> f64 { network.net_nodes(net).iter().map(|&n| length[n]).sum() };
    let mut coupling: BTreeMap<(NodeId, NodeId), f64> = BTreeMap::new();
    for cap in &ext.caps {
        let (line_a, line_b) = (line_of(&labels, &lines, &cap.a, &origin)?, line_of(&labels, &lines, &cap.b, &origin)?);
        if line_a == line_b {
            return Err(format!("{}.ext: cap line from {} to itself", case.name, cap.a));
        }
        let (a, b) = (net_of_line[line_a], net_of_line[line_b]);
        let (length_a, length_b) = (net_length(a), net_length(b));
        let sides: Vec<(usize, usize, f64)> = if (length_a - length_b).abs() <= SAME_LENGTH * length_a.max(length_b) {
            vec![(a, b, 0.5), (b, a, 0.5)]
        } else if length_a < length_b {
            vec![(a, b, 1.0)]
        } else {
            vec![(b, a, 1.0)]
        };
        for (from, to, part) in sides {
            let across = network.net_nodes(to);
            for n in network.net_nodes(from) {
                if share[n] == 0.0 {
                    continue;
                }
                let distance = |m: &NodeId| (position[*m].0 - position[n].0).hypot(position[*m].1 - position[n].1);
                let nearest = *across.iter().min_by(|x, y| distance(x).total_cmp(&distance(y))).ok_or("a net without nodes")?;
                let key = (n.min(nearest), n.max(nearest));
                *coupling.entry(key).or_insert(0.0) += part * cap.farads * share[n];
            }
        }
    }
    for ((a, b), farads) in coupling {
        network.cap(a, b, farads);
    }
    Ok(Extracted { network })
}

#[derive(Clone, Debug, Default)]
pub struct ExtractionFigures {
    // worst relative error and net
    pub cap: (f64, String),
    pub coupling: (f64, String),
    pub dc: (f64, String),
    pub connected: bool,
}

pub fn relative(value: f64, reference: f64) -> f64 {
    if reference == 0.0 {
        if value == 0.0 { 0.0 } else { f64::INFINITY }
    } else {
        ((value - reference) / reference).abs()
    }
}

fn keep_worst(slot: &mut (f64, String), error: f64, name: &str) {
    if error > slot.0 || slot.1.is_empty() || error.is_nan() {
        *slot = (error, name.to_string());
    }
}

pub fn check(case: &Case, lines: &[String], extracted: &Network, flat: &ExtFile, hand_ohms: &dyn Fn(&str) -> Result<f64, String>) -> Result<(ExtractionFigures, Vec<String>), String> {
    let mut figures = ExtractionFigures { connected: true, ..ExtractionFigures::default() };
    let mut failures = Vec::new();
    let net_of = |line: &str| extracted.nets.iter().position(|n| n.name == net_name(case, line));
    let line_of_net = |net: usize| lines.iter().find(|line| net_name(case, line) == extracted.nets[net].name).cloned().unwrap_or_default();

    // every port and far end
    for port in &flat.ports {
        if net_of(&port.name).is_none() {
            figures.connected = false;
            failures.push(format!("port {} of the flat extraction has no net", port.name));
        }
    }
    if let Err(error) = extracted.check_connected() {
        figures.connected = false;
        failures.push(error);
    }

    // total capacitance
    let labels = flat.labels();
    for line in lines {
        let name = net_name(case, line);
        let net = net_of(line).ok_or_else(|| format!("net {name} is missing from the network"))?;
        let node = labels.node(line).ok_or_else(|| format!("net {name}: no node {line} in the flat extraction"))?;
        let coupled: f64 = flat.caps.iter().filter(|c| labels.node(&c.a).map(|n| &n.name) == Some(&node.name) || labels.node(&c.b).map(|n| &n.name) == Some(&node.name)).map(|c| c.farads).sum();
        let reference = node.farads + coupled;
        let total = extracted.total_capacitance(net);
        let error = relative(total, reference);
        keep_worst(&mut figures.cap, error, &name);
        if !(error <= CAP_LIMIT) {
            failures.push(format!("net {name}: total capacitance {:.4} fF against {:.4} fF flat ({:.3}%, limit {}%)", total * 1e15, reference * 1e15, error * 100.0, CAP_LIMIT * 100.0));
        }
    }

    // coupling of each pair
    let mut pairs: BTreeMap<(usize, usize), (f64, f64)> = BTreeMap::new();
    for cap in &flat.caps {
        let line = |label: &str| labels.node(label).and_then(|n| lines.iter().position(|l| *l == n.name)).ok_or_else(|| format!("flat cap names {label}, which is no net of the layout"));
        let missing = |index: usize| format!("net {} is missing from the network", net_name(case, &lines[index]));
        let (a, b) = (line(&cap.a)?, line(&cap.b)?);
        let (a, b) = (net_of(&lines[a]).ok_or_else(|| missing(a))?, net_of(&lines[b]).ok_or_else(|| missing(b))?);
        pairs.entry((a.min(b), a.max(b))).or_insert((0.0, 0.0)).1 += cap.farads;
    }
    for cap in &extracted.capacitors {
        if let Some(b) = cap.b {
            let (x, y) = (extracted.nodes[cap.a].net, extracted.nodes[b].net);
            if x != y {
                pairs.entry((x.min(y), x.max(y))).or_insert((0.0, 0.0)).0 += cap.farads;
            }
        }
    }
    for ((a, b), (ours, reference)) in pairs {
        let name = format!("{} to {}", extracted.nets[a].name, extracted.nets[b].name);
        let error = relative(ours, reference);
        keep_worst(&mut figures.coupling, error, &name);
        if !(error <= COUPLING_LIMIT) {
            failures.push(format!("nets {name}: coupling {:.4} fF against {:.4} fF flat ({:.3}%, limit {}%)", ours * 1e15, reference * 1e15, error * 100.0, COUPLING_LIMIT * 100.0));
        }
    }

    // DC resistance, port to far
    for (index, net) in extracted.nets.iter().enumerate() {
        if net.far_ends.is_empty() {
            continue;
        }
        let hand = hand_ohms(&line_of_net(index))?;
        for &far in &net.far_ends {
            let ohms = match extracted.dc_resistance(net.driver, far) {
                Ok(ohms) => ohms,
                Err(error) => {
                    figures.connected = false;
                    failures.push(error);
                    continue;
                }
            };
            let error = relative(ohms, hand);
            keep_worst(&mut figures.dc, error, &net.name);
            if !(error <= DC_LIMIT) {
                failures.push(format!(
                    "net {}: DC resistance {ohms:.3} ohm against {hand:.3} ohm by hand from sheet resistance, squares and vias ({:.3}%, limit {}%)",
                    net.name,
                    error * 100.0,
                    DC_LIMIT * 100.0
                ));
            }
        }
    }
    Ok((figures, failures))
}

pub fn check_against_flat(case: &Case, style: &str, halo_um: f64, network: &Network) -> Result<ExtractionFigures, String> {
    let flat = flat(case, style, halo_um)?;
    let tech = techfile::read()?;
    let lines = lines(case)?;
    let hand = |net: &str| layout::hand_resistance(case, net, &tech, style);
    let (figures, failures) = check(case, &lines, network, &flat, &hand)?;
    if !failures.is_empty() {
        return Err(format!("case {} at {style}: extraction check failed: {}", case.name, failures.join("; ")));
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use crate::network::floating::remove;
    use crate::network::floating::tests::grounded;
    use super::*;
    use crate::common::cases::{Form, Role};
    use crate::extract::layout::LINES;

    fn bus_case(length_um: f64) -> Case {
        Case {
            name: "bus".into(),
            class: "bus".into(),
            form: Form::Uniform,
            layer: "met1".into(),
            width_um: 0.14,
            length_um,
            spacing_um: Some(0.14),
            pitch_um: None,
            vias: None,
            tile_um: None,
            gap_um: None,
            density: None,
            sides: None,
            strap_pitch_um: None,
            strap_length_um: None,
            partner_width_um: None,
            load_ff: 5.0,
            slew_ps: 50.0,
            role: Role::HeldOut,
            ci: false,
        }
    }

    const SHEET: f64 = 0.125;
    // ground 10 fF a line, 2 fF between neighbours, in aF
    const GROUND_AF: f64 = 10000.0;
    const COUPLING_AF: f64 = 2000.0;

    fn flat_text() -> String {
        let mut text = String::from("tech sky130A\nstyle ngspice()\nscale 1000 1 500000\n");
        for (row, line) in LINES.iter().enumerate() {
            let y = row * 56;
            text.push_str(&format!("port \"{line}\" {} 0 {y} 28 {} m1\n", row + 1, y + 28));
        }
        for (row, line) in LINES.iter().enumerate() {
            text.push_str(&format!("node \"{line}\" 0 {GROUND_AF} 0 {} m1 0 0\nequiv \"{line}\" \"{line}_far\"\n", row * 56));
        }
        for pair in LINES.windows(2) {
            text.push_str(&format!("cap \"{}\" \"{}\" {COUPLING_AF}\n", pair[0], pair[1]));
        }
        text
    }

    fn matching_network(case: &Case) -> Network {
        let mut network = Network::default();
        let mut ends = [(0, 0); 5];
        for line in [2, 0, 1, 3, 4] {
            let net = network.add_net(&net_name(case, LINES[line]));
            let driver = network.add_node(net, &format!("{}:0", network.nets[net].name));
            let far = network.add_node(net, &format!("{}:1", network.nets[net].name));
            network.nets[net].driver = driver;
            network.nets[net].far_ends.push(far);
            network.resistor(driver, far, SHEET * (case.length_um - case.width_um) / case.width_um);
            network.ground_cap(driver, GROUND_AF * 0.5e-18);
            network.ground_cap(far, GROUND_AF * 0.5e-18);
            ends[line] = (driver, far);
        }
        for pair in [0, 1, 2, 3] {
            let (a, b) = (ends[pair], ends[pair + 1]);
            network.cap(a.0, b.0, COUPLING_AF * 0.5e-18);
            network.cap(a.1, b.1, COUPLING_AF * 0.5e-18);
        }
        network
    }

    fn bus_lines() -> Vec<String> {
        ["victim", "quiet1", "quiet2", "quiet3", "quiet4"].map(String::from).to_vec()
    }

    fn hand(_: &str) -> Result<f64, String> {
        Ok(SHEET * (100.0 - 0.14) / 0.14)
    }

    fn run_check(network: &Network) -> (ExtractionFigures, Vec<String>) {
        let case = bus_case(100.0);
        let flat = ext::parse(&flat_text(), "flat.ext").unwrap();
        check(&case, &bus_lines(), network, &flat, &hand).unwrap()
    }

    fn net_index(network: &Network, line: &str) -> usize {
        network.nets.iter().position(|n| n.name == net_name(&bus_case(100.0), line)).unwrap()
    }

    fn scale_ground(network: &mut Network, line: &str, factor: f64) {
        let net = net_index(network, line);
        for cap in network.capacitors.iter_mut().filter(|c| c.b.is_none()) {
            if network.nodes[cap.a].net == net {
                cap.farads *= factor;
            }
        }
    }

    #[test]
    fn relative_difference_of_zero_references() {
        assert_eq!(relative(0.0, 0.0), 0.0);
        assert!(relative(1e-18, 0.0).is_infinite());
        assert!((relative(1.006, 1.0) - 0.006).abs() < 1e-12);
        assert!((relative(0.994, 1.0) - 0.006).abs() < 1e-12);
    }

    #[test]
    fn matching_network_passes_every_check() {
        let (figures, failures) = run_check(&matching_network(&bus_case(100.0)));
        assert!(failures.is_empty(), "{failures:?}");
        assert!(figures.cap.0 < 1e-12 && figures.coupling.0 < 1e-12 && figures.dc.0 < 1e-12);
        assert!(figures.connected);
    }

    #[test]
    fn total_capacitance_just_past_half_a_percent_fails() {
        // the victim's total is 14 fF, of which 10 fF ground: 0.51% of 14 fF
        for (factor, fails) in [(1.0 + 0.0051 * 1.4, true), (1.0 - 0.0051 * 1.4, true), (1.0 + 0.0049 * 1.4, false), (1.0 - 0.0049 * 1.4, false)] {
            let mut network = matching_network(&bus_case(100.0));
            scale_ground(&mut network, "victim", factor);
            let (_, failures) = run_check(&network);
            assert_eq!(failures.iter().any(|f| f.starts_with("net bus: total capacitance")), fails, "{factor}: {failures:?}");
        }
    }

    #[test]
    fn coupling_just_past_half_a_percent_fails() {
        for (factor, fails) in [(1.0051, true), (0.9949, true), (1.0049, false), (0.9951, false)] {
            let mut network = matching_network(&bus_case(100.0));
            let (victim, quiet) = (net_index(&network, "victim"), net_index(&network, "quiet3"));
            for cap in network.capacitors.iter_mut() {
                if let Some(b) = cap.b {
                    let nets = [network.nodes[cap.a].net, network.nodes[b].net];
                    if nets.contains(&victim) && nets.contains(&quiet) {
                        cap.farads *= factor;
                    }
                }
            }
            let (figures, failures) = run_check(&network);
            assert_eq!(failures.iter().any(|f| f.starts_with("nets bus to bus_quiet3: coupling")), fails, "{factor}: {failures:?}");
            assert_eq!(figures.coupling.1, "bus to bus_quiet3");
        }
    }

    #[test]
    fn dc_resistance_just_past_two_percent_fails() {
        for (factor, fails) in [(1.0201, true), (0.9799, true), (1.0199, false), (0.9801, false)] {
            let mut network = matching_network(&bus_case(100.0));
            let quiet = net_index(&network, "quiet4");
            for resistor in network.resistors.iter_mut() {
                if network.nodes[resistor.a].net == quiet {
                    resistor.ohms *= factor;
                }
            }
            let (figures, failures) = run_check(&network);
            assert_eq!(failures.iter().any(|f| f.starts_with("net bus_quiet4: DC resistance")), fails, "{factor}: {failures:?}");
            assert_eq!(figures.dc.1, "bus_quiet4");
        }
    }

    #[test]
    fn worst_net_is_named_in_either_order() {
        for (first, second) in [("quiet1", "quiet4"), ("quiet4", "quiet1")] {
            let mut network = matching_network(&bus_case(100.0));
            scale_ground(&mut network, first, 1.001);
            scale_ground(&mut network, second, 1.003);
            let (figures, failures) = run_check(&network);
            assert!(failures.is_empty());
            assert_eq!(figures.cap.1, format!("bus_{second}"));
        }
    }

    #[test]
    fn open_far_end_fails_naming_the_net() {
        let mut network = matching_network(&bus_case(100.0));
        let quiet = net_index(&network, "quiet2");
        network.resistors.retain(|r| network.nodes[r.a].net != quiet);
        let (figures, failures) = run_check(&network);
        assert!(!figures.connected);
        assert!(failures.iter().any(|f| f.contains("net bus_quiet2")), "{failures:?}");
    }

    #[test]
    fn missing_port_fails() {
        let case = bus_case(100.0);
        let flat = ext::parse(&flat_text().replace("node \"quiet3\"", "node \"stray\""), "flat.ext").unwrap();
        assert!(check(&case, &bus_lines(), &matching_network(&case), &flat, &hand).is_err());
    }

    #[test]
    fn coupling_spreads_by_length_onto_the_node_across() {
        // two lines of three nodes, 100 um, breakpoint in the middle
        let ext_text = "tech sky130A\nstyle ngspice()\nscale 1000 1 500000\nport \"quiet1\" 1 0 0 28 28 m1\nport \"quiet2\" 2 0 56 28 84 m1\nport \"victim\" 3 0 112 28 140 m1\nport \"quiet3\" 4 0 168 28 196 m1\nport \"quiet4\" 5 0 224 28 252 m1\n";
        let mut ext_text = ext_text.to_string();
        let mut res_text = String::from("scale 1000 1 500000\n");
        for (row, line) in LINES.iter().enumerate() {
            let y = row * 56;
            ext_text.push_str(&format!("node \"{line}\" 0 4000 0 {y} m1 0 0\nequiv \"{line}\" \"{line}_far\"\nequiv \"{line}\" \"{line}_1\"\n"));
            res_text.push_str(&format!("rnode \"{line}\" 0 0 0 {y} 0\nrnode \"{line}_1\" 0 0 10000 {y} 0\nrnode \"{line}_far\" 0 0 20000 {y} 0\n"));
            res_text.push_str(&format!("resist \"{line}\" \"{line}_1\" 10\nresist \"{line}_1\" \"{line}_far\" 10\n"));
        }
        ext_text.push_str("cap \"victim\" \"quiet3\" 8000\n");
        let ext_file = ext::parse(&ext_text, "t.ext").unwrap();
        let res = res_ext::parse(&res_text, "t.res.ext").unwrap();
        let network = build(&bus_case(100.0), &ext_file, &res).unwrap().network;
        let victim = network.nets[0].driver;
        assert_eq!(network.nodes[victim].name, "bus:0");
        let coupling: Vec<f64> = network.capacitors.iter().filter(|c| c.b.is_some()).map(|c| c.farads * 1e18).collect();
        let mut sorted = coupling.clone();
        sorted.sort_by(f64::total_cmp);
        // ends stand for a quarter of the line, the middle for a half
        assert_eq!(sorted.len(), 3);
        assert!((sorted[0] - 2000.0).abs() < 1e-6 && (sorted[1] - 2000.0).abs() < 1e-6 && (sorted[2] - 4000.0).abs() < 1e-6, "{sorted:?}");
        let ground: f64 = network.capacitors.iter().filter(|c| c.b.is_none() && network.nodes[c.a].net == 0).map(|c| c.farads * 1e18).sum();
        assert!((ground - 4000.0).abs() < 1e-6);
    }

    #[test]
    fn shorter_line_carries_the_coupling() {
        // quiet3 spans only 45 to 55 um of the 100 um victim
        let mut ext_text = String::from("tech sky130A\nstyle ngspice()\nscale 1000 1 500000\n");
        let mut res_text = String::from("scale 1000 1 500000\n");
        for (row, line) in LINES.iter().enumerate() {
            let y = row * 56;
            let (start, end) = if *line == "quiet3" { (9000, 11000) } else { (0, 20000) };
            ext_text.push_str(&format!("node \"{line}\" 0 4000 {start} {y} m1 0 0\nequiv \"{line}\" \"{line}_far\"\n"));
            res_text.push_str(&format!("rnode \"{line}\" 0 0 {start} {y} 0\nrnode \"{line}_far\" 0 0 {end} {y} 0\n"));
            if *line == "victim" {
                ext_text.push_str("equiv \"victim\" \"victim_1\"\n");
                res_text.push_str("rnode \"victim_1\" 0 0 10000 112 0\nresist \"victim\" \"victim_1\" 10\nresist \"victim_1\" \"victim_far\" 10\n");
            } else {
                res_text.push_str(&format!("resist \"{line}\" \"{line}_far\" 10\n"));
            }
        }
        ext_text.push_str("cap \"victim\" \"quiet3\" 8000\n");
        let ext_file = ext::parse(&ext_text, "t.ext").unwrap();
        let res = res_ext::parse(&res_text, "t.res.ext").unwrap();
        let network = build(&bus_case(100.0), &ext_file, &res).unwrap().network;
        let mut total = 0.0;
        for cap in network.capacitors.iter().filter(|c| c.b.is_some()) {
            let victim_end = [cap.a, cap.b.unwrap()].into_iter().find(|&n| network.nodes[n].net == 0).unwrap();
            assert_eq!(network.nodes[victim_end].name, "bus:2");
            total += cap.farads;
        }
        assert!((total * 1e18 - 8000.0).abs() < 1e-6, "{total}");
    }

    #[test]
    fn rnode_off_the_bus_fails() {
        let ext_text = "tech sky130A\nstyle ngspice()\nscale 1000 1 500000\nnode \"victim\" 0 4000 0 0 m1 0 0\n";
        let res_text = "scale 1000 1 500000\nrnode \"stray\" 0 0 0 0 0\n";
        let error = build(&bus_case(100.0), &ext::parse(ext_text, "t.ext").unwrap(), &res_ext::parse(res_text, "t.res.ext").unwrap()).err().unwrap();
        assert!(error.contains("stray"), "{error}");
    }

    #[test]
    fn halo_must_read_back_as_set() {
        assert!(halo_taken("Loading...\noxbow-reduce halo 200\n", 1.0).is_ok());
        // the style's own 8 um, as when the halo is set before the style
        let error = halo_taken("oxbow-reduce halo 1600\n", 1.0).unwrap_err();
        assert!(error.contains("1600") && error.contains("not 200"), "{error}");
        assert!(halo_taken("oxbow-reduce halo 201\n", 1.0).is_err());
        assert!(halo_taken("no halo here\n", 8.0).unwrap_err().contains("no line"));
        assert!(halo_taken("oxbow-reduce halo wide\n", 8.0).unwrap_err().contains("no number"));
        assert!(halo_taken("oxbow-reduce halo 1600\noxbow-reduce halo 1600\n", 8.0).unwrap_err().contains("more than one"));
    }

    #[test]
    fn cache_key_follows_every_input() {
        let base = cache_key("extract style ngspice()", b"rect", "tech", "8.3.629");
        assert_eq!(base, cache_key("extract style ngspice()", b"rect", "tech", "8.3.629"));
        for other in [
            cache_key("extract style ngspice(hrhc)", b"rect", "tech", "8.3.629"),
            cache_key("extract style ngspice()", b"rect2", "tech", "8.3.629"),
            cache_key("extract style ngspice()", b"rect", "tech2", "8.3.629"),
            cache_key("extract style ngspice()", b"rect", "tech", "8.3.630"),
        ] {
            assert_ne!(base, other);
        }
    }

    #[test]
    fn missing_magic_output_quotes_the_log() {
        let run = magic::run_folder("test").unwrap();
        let log = magic::run("puts \"oxbow probe\"\nquit -noprompt\n", &run).unwrap();
        let error = magic::output(&run, "absent.ext", &log).unwrap_err();
        assert!(error.contains("absent.ext") && error.contains("oxbow probe"), "{error}");
        std::fs::remove_dir_all(&run).ok();
    }

    #[test]
    fn committed_bus_extracts_and_checks() {
        let table = crate::common::cases::load(std::path::Path::new("tests/cases/cases.toml")).unwrap();
        let case = table.cases.iter().find(|c| c.name == "bus_m1_s014_l1000").unwrap();
        let extracted = network(case, "ngspice()", DEFAULT_HALO_UM, 8).unwrap();
        assert_eq!(extracted.network.nodes.len(), 5 * 9);
        let figures = check_against_flat(case, "ngspice()", DEFAULT_HALO_UM, &extracted.network).unwrap();
        assert!(figures.connected && figures.cap.0 < CAP_LIMIT && figures.coupling.0 < COUPLING_LIMIT && figures.dc.0 < 1e-4, "{figures:?}");
        let victim = &extracted.network.nets[0];
        let ohms = extracted.network.dc_resistance(victim.driver, victim.far_ends[0]).unwrap();
        assert!((ohms - 0.125 * (1000.0 - 0.14) / 0.14).abs() < 0.1, "{ohms}");
    }

    // rshunt gives the kept tiles the DC path that ngspice's operating point needs.
    // At 1e12 ohm on tiles of well under 1 pF its time constant is above 1e-4 s. At
    // 1e18 ohm the matrix was so ill-conditioned that one run took over 13 minutes.
    fn delays(networks: &[Network], folder: &std::path::Path) -> Vec<f64> {
        let mut deck = String::from("* tile removal against the tiles kept\n.options rshunt=1e12 reltol=1e-6 klu\nvstep in 0 pwl(0 0 1e-12 1)\n");
        let mut measures = Vec::new();
        for (index, network) in networks.iter().enumerate() {
            let mut renamed = network.clone();
            renamed.nets[0].name = format!("form{index}");
            deck += &crate::formats::spice::write_all(&renamed);
            let nodes = crate::formats::spice::instance_nodes(&renamed, &format!("drv{index}"), &[format!("far{index}")], "0", &format!("open{index}"));
            deck += &format!("rdrv{index} in drv{index} 1k\nxform{index} {} {}\ncload{index} far{index} 0 10f\n", nodes.join(" "), crate::formats::spice::subckt_name(&renamed.nets[0].name));
            measures.push(format!("delay{index}"));
        }
        deck += ".control\ntran 0.1p 2n\n";
        for (index, name) in measures.iter().enumerate() {
            deck += &format!("meas tran {name} when v(far{index})=0.5 rise=1\n");
        }
        deck += ".endc\n.end\n";
        let values = crate::simulate::ngspice::run(&deck, folder, &measures).unwrap();
        measures.iter().map(|name| values[name]).collect()
    }

    #[test]
    fn removal_times_like_the_tiles_kept_in_ngspice() {
        let table = crate::common::cases::load(std::path::Path::new("tests/cases/cases.toml")).unwrap();
        let case = table.cases.iter().find(|c| c.name == "fill_m1_w014_t05_g02_d60_s1_l200").unwrap();
        let kept = crate::extract::network(case, "ngspice()", crate::extract::DEFAULT_HALO_UM, 8).unwrap().network;
        assert!(kept.nets.iter().filter(|net| net.floating).count() > 100);
        let removed = remove(&kept).unwrap();
        let folder = crate::extract::magic::run_folder("tiles").unwrap();
        let [with_tiles, exact, naive] = delays(&[kept.clone(), removed, grounded(&kept)], &folder)[..] else { panic!() };
        let error = (exact - with_tiles).abs() / with_tiles;
        let naive_error = (naive - with_tiles).abs() / with_tiles;
        eprintln!("far-end delay {with_tiles:e} s with the tiles kept, {exact:e} s removed ({error:e}), {naive:e} s with their coupling grounded ({naive_error:e})");
        assert!(error < 1e-4, "{error:e}");
        assert!(naive_error > 20.0 * 1e-4, "{naive_error:e}");
        std::fs::remove_dir_all(&folder).ok();
    }
}
