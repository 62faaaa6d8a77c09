use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::formats::ext::{self, ExtFile, ExtNets};
use crate::network::ladder::MAX_NODES;
use crate::network::moments::moments;
use crate::network::{Network, NodeId};
use crate::extract::refine::TOLERANCE;
use crate::formats::res_ext::{self, ResExt};

// relative total mismatch limit
pub const TOTAL_LIMIT: f64 = 0.005;

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Totals {
    pub ground: f64,
    pub coupling: f64,
}

// Merge corrections of the .ext count as substrate capacitance.
pub fn capacitors(ext: &ExtFile, nets: &ExtNets, class: &str) -> Vec<(Option<Vec<String>>, f64)> {
    let mut list = Vec::new();
    for node in ext.nodes.iter().filter(|n| nets.class(&n.name) == class) {
        list.push((None, node.farads));
    }
    for merge in ext.merges.iter().filter(|m| nets.class(&m.a) == class && nets.class(&m.b) == class) {
        list.push((None, merge.farads));
    }
    for cap in &ext.caps {
        let (a, b) = (nets.class(&cap.a), nets.class(&cap.b));
        let other = match (a == class, b == class) {
            (true, false) => b,
            (false, true) => a,
            _ => continue,
        };
        list.push((Some(nets.names(ext, &other)), cap.farads));
    }
    list
}

// Capacitance to a supply net counts as ground.
pub fn ext_totals(ext: &ExtFile, nets: &ExtNets, class: &str, is_supply: &dyn Fn(&str) -> bool) -> Totals {
    let mut totals = Totals::default();
    for (across, farads) in capacitors(ext, nets, class) {
        match across {
            Some(names) if !names.iter().any(|n| is_supply(n)) => totals.coupling += farads,
            _ => totals.ground += farads,
        }
    }
    totals
}

pub struct Rebuilt {
    pub network: Network,
    pub totals: Totals,
    // same-name resistors, left out
    pub self_loops: usize,
    // manhattan span in um
    pub spans: Vec<f64>,
    // capacitance by node across
    pub shares: Vec<(Option<NodeId>, f64)>,
}

pub fn read(dir: &Path, cell: &str) -> Result<(ExtFile, ResExt), String> {
    let (ext_path, res_path) = (dir.join(format!("{cell}.ext")), dir.join(format!("{cell}.res.ext")));
    let ext = ext::read(&ext_path)?;
    let res = res_ext::read(&res_path)?;
    res_ext::check_pair(&res, &ext, &res_path.display().to_string(), &ext_path.display().to_string())?;
    Ok((ext, res))
}

pub fn rebuild(
    ext: &ExtFile,
    res: &ResExt,
    origin: &str,
    driver: &str,
    far_ends: &[String],
    is_supply: &dyn Fn(&str) -> bool,
    attach: &dyn Fn(&[String]) -> Result<Option<String>, String>,
) -> Result<Rebuilt, String> {
    // rnode groups
    let mut parent: BTreeMap<&str, &str> = BTreeMap::new();
    fn root<'a>(parent: &BTreeMap<&'a str, &'a str>, mut name: &'a str) -> &'a str {
        while let Some(up) = parent.get(name).filter(|up| **up != name) {
            name = up;
        }
        name
    }
    for resist in &res.resistors {
        let (x, y) = (root(&parent, &resist.a), root(&parent, &resist.b));
        if x != y {
            parent.insert(x.max(y), x.min(y));
        }
    }
    let known: BTreeSet<&str> = res.rnodes.iter().map(|r| r.name.as_str()).collect();
    let far = far_ends.first().ok_or("no far end given")?;
    for name in std::iter::once(driver).chain(far_ends.iter().map(String::as_str)) {
        if !known.contains(name) {
            return Err(format!("{origin}.res.ext: no rnode {name}"));
        }
    }
    let group = root(&parent, far);
    for name in std::iter::once(driver).chain(far_ends.iter().map(String::as_str)) {
        if root(&parent, name) != group {
            return Err(format!("{origin}.res.ext: rnode {name} is not joined to {far} by resist lines"));
        }
    }

    // one node a name
    let nets = ExtNets::new(ext);
    let class = nets.class(far);
    let mut network = Network::default();
    let route = network.add_net(origin);
    let mut ids: BTreeMap<String, NodeId> = BTreeMap::new();
    let mut position: Vec<(f64, f64)> = Vec::new();
    for rnode in res.rnodes.iter().filter(|r| root(&parent, &r.name) == group) {
        if !ids.contains_key(&rnode.name) {
            ids.insert(rnode.name.clone(), network.add_node(route, &rnode.name));
            position.push((rnode.x_um, rnode.y_um));
        }
    }
    network.nets[route].driver = ids[driver];
    network.nets[route].far_ends = far_ends.iter().map(|f| ids[f.as_str()]).collect();

    // resistors and their spans
    let mut spans = Vec::new();
    let mut self_loops = 0;
    for resist in res.resistors.iter().filter(|r| ids.contains_key(&r.a)) {
        let (a, b) = (ids[&resist.a], ids[&resist.b]);
        if a == b {
            self_loops += 1;
            continue;
        }
        network.resistor(a, b, resist.ohms);
        spans.push((position[a].0 - position[b].0).abs() + (position[a].1 - position[b].1).abs());
    }
    let total_length: f64 = spans.iter().sum();
    if !(total_length > 0.0) {
        return Err(format!("{origin}.res.ext: the route from {driver} to {far} has no length between its rnodes"));
    }

    // capacitance by node across
    let mut shares: BTreeMap<Option<String>, f64> = BTreeMap::new();
    let substrate = ext.substrate.as_ref().map(|s| nets.names(ext, &nets.class(s))).unwrap_or_default();
    let ground_node = if substrate.is_empty() { None } else { attach(&substrate)? };
    for (across, farads) in capacitors(ext, &nets, &class) {
        let node = match across {
            None => ground_node.clone(),
            Some(names) => attach(&names)?,
        };
        *shares.entry(node).or_insert(0.0) += farads;
    }
    let totals = ext_totals(ext, &nets, &class, is_supply);

    // nodes across, then spreading
    let mut others: BTreeMap<String, NodeId> = BTreeMap::new();
    let shares: Vec<(Option<NodeId>, f64)> = shares
        .into_iter()
        .map(|(other, farads)| {
            let target = other.map(|name| {
                *others.entry(name.clone()).or_insert_with(|| {
                    let net = network.add_net(&name);
                    let node = network.add_node(net, &name);
                    network.nets[net].driver = node;
                    node
                })
            });
            (target, farads)
        })
        .collect();
    let mut length = vec![0.0; network.nodes.len()];
    for (resistor, &span) in network.resistors.iter().zip(&spans) {
        length[resistor.a] += span / 2.0;
        length[resistor.b] += span / 2.0;
    }
    spread(&mut network, &length, &shares);
    network.check_connected().map_err(|error| format!("{origin}.res.ext: {error}"))?;
    Ok(Rebuilt { network, totals, self_loops, spans, shares })
}

fn spread(network: &mut Network, length: &[f64], shares: &[(Option<NodeId>, f64)]) {
    let total_length: f64 = length.iter().sum();
    for &(target, farads) in shares {
        for (n, &wire) in length.iter().enumerate() {
            if wire > 0.0 {
                let share = farads * wire / total_length;
                match target {
                    None => network.ground_cap(n, share),
                    Some(t) => network.cap(n, t, share),
                }
            }
        }
    }
}

// An infinite segment stands for the route as extresist left it.
#[derive(Clone, Debug)]
pub struct Level {
    pub segment: f64,
    pub sections: usize,
    pub nodes: usize,
    // each far end, unloaded
    pub d2m: Vec<f64>,
}

pub struct Refinement {
    pub network: Network,
    pub unrefined: Level,
    // the last one settled
    pub levels: Vec<Level>,
}

impl Refinement {
    pub fn settled(&self) -> &Level {
        &self.levels[self.levels.len() - 1]
    }

    pub fn summary(&self) -> String {
        let settled = self.settled();
        let segments: Vec<String> = self.levels.iter().map(|l| format!("{:.4}", l.segment)).collect();
        let moves: Vec<String> = self.levels.windows(2).map(|pair| format!("{:.4}%", 100.0 * moved(&pair[0].d2m, &pair[1].d2m))).collect();
        let ends: Vec<String> = self.network.nets[0]
            .far_ends
            .iter()
            .zip(settled.d2m.iter().zip(&self.unrefined.d2m))
            .map(|(&far, (refined, unrefined))| format!("{} {:.4} ps refined and {:.4} ps unrefined", self.network.nodes[far].name, refined * 1e12, unrefined * 1e12))
            .collect();
        format!(
            "reference of route {} refined at {:.4} um segments to {} sections and {} nodes, unrefined {} sections and {} nodes; segments of {} um, each halving moving the far-end D2M {}; D2M without a far-end load at {}",
            self.network.nets[0].name,
            settled.segment,
            settled.sections,
            settled.nodes,
            self.unrefined.sections,
            self.unrefined.nodes,
            segments.join(", "),
            moves.join(", "),
            ends.join(", ")
        )
    }
}

pub fn section_counts(spans: &[f64], segment: f64) -> Vec<usize> {
    // The 1e-9 keeps a span of exactly k segments from rounding up to k + 1.
    spans.iter().map(|&span| ((span / segment) * (1.0 - 1e-9)).ceil().max(1.0) as usize).collect()
}

pub fn sectioned(rebuilt: &Rebuilt, counts: &[usize], stem: &str) -> Network {
    let mut network = rebuilt.network.clone();
    network.resistors.clear();
    network.capacitors.clear();
    let mut length = vec![0.0; network.nodes.len()];
    let mut created = 0;
    for ((resistor, &span), &count) in rebuilt.network.resistors.iter().zip(&rebuilt.spans).zip(counts) {
        let piece = span / count as f64;
        let mut from = resistor.a;
        for k in 1..=count {
            let to = if k == count {
                resistor.b
            } else {
                created += 1;
                length.push(0.0);
                network.add_node(network.nodes[resistor.a].net, &format!("{stem}{created}"))
            };
            network.resistor(from, to, resistor.ohms / count as f64);
            length[from] += piece / 2.0;
            length[to] += piece / 2.0;
            from = to;
        }
    }
    spread(&mut network, &length, &rebuilt.shares);
    network
}

// No taken name or node name may begin with the stem in any case, so that no
// new name can clash.
pub fn stem(network: &Network, taken: &[&str]) -> String {
    let name = &network.nets[0].name;
    let base = name.rsplit('/').next().unwrap_or(name);
    let names: Vec<String> = taken.iter().copied().chain(network.nodes.iter().map(|n| n.name.as_str())).map(str::to_ascii_lowercase).collect();
    let mut stem = format!("{base}.s");
    while names.iter().any(|n| n.starts_with(&stem.to_ascii_lowercase())) {
        stem.push('s');
    }
    stem
}

pub fn moved(before: &[f64], after: &[f64]) -> f64 {
    before.iter().zip(after).map(|(b, a)| ((a - b) / b).abs()).fold(0.0, |worst: f64, m| if m > worst || m.is_nan() { m } else { worst })
}

fn measure(network: &Network, segment: f64, sections: usize, nodes: usize) -> Result<Level, String> {
    let d2m = moments(network, 0, 0.0)?.transfers.iter().map(|t| t.d2m()).collect();
    Ok(Level { segment, sections, nodes, d2m })
}

// A halving that cuts no resistor further is not counted as a level.
pub fn refine(rebuilt: &Rebuilt, taken: &[&str]) -> Result<Refinement, String> {
    let name = &rebuilt.network.nets[0].name;
    let total: f64 = rebuilt.spans.iter().sum();
    if !(total > 0.0 && total.is_finite()) {
        return Err(format!("route {name}: no wire length to refine ({total} um)"));
    }
    let stem = stem(&rebuilt.network, taken);
    let route_nodes = rebuilt.network.net_nodes(0).len();
    let unrefined = measure(&rebuilt.network, f64::INFINITY, rebuilt.spans.len(), route_nodes)?;

    let mut levels: Vec<Level> = Vec::new();
    let mut segment = total / 8.0;
    loop {
        let counts = section_counts(&rebuilt.spans, segment);
        let sections: usize = counts.iter().sum();
        if levels.last().is_some_and(|l| l.sections == sections) {
            segment /= 2.0;
            continue;
        }
        let nodes = route_nodes + sections - counts.len();
        if nodes > MAX_NODES {
            let last = match levels.len() {
                0 | 1 => String::new(),
                n => format!(", and the last halving moved the far-end D2M {:.4}%", 100.0 * moved(&levels[n - 2].d2m, &levels[n - 1].d2m)),
            };
            return Err(format!("route {name}: {nodes} nodes at {segment} um segments, more than {MAX_NODES}, before the far-end D2M settled{last}"));
        }
        let network = sectioned(rebuilt, &counts, &stem);
        levels.push(measure(&network, segment, sections, nodes)?);
        let n = levels.len();
        if n >= 2 && moved(&levels[n - 2].d2m, &levels[n - 1].d2m) < TOLERANCE {
            return Ok(Refinement { network, unrefined, levels });
        }
        segment /= 2.0;
    }
}

#[cfg(test)]
mod tests {
    use crate::formats::res_ext::tests::{committed, PAIRS};
    use super::*;

    fn files() -> (ExtFile, ResExt) {
        read(Path::new("tests/cases/ext2spice/extresist"), "route_top").unwrap()
    }

    fn supply(name: &str) -> bool {
        ["VGND", "VPWR"].contains(&name.rsplit('/').next().unwrap_or(name))
    }

    fn attach(names: &[String]) -> Result<Option<String>, String> {
        Ok(Some(names[0].rsplit('/').next().unwrap_or(&names[0]).to_string()))
    }

    #[test]
    fn merge_joins_the_pin_to_the_port() {
        let (ext, _) = files();
        let nets = ExtNets::new(&ext);
        assert_eq!(nets.class("xdrv0/X"), nets.class("OUT"));
        assert_ne!(nets.class("NB"), nets.class("OUT"));
    }

    #[test]
    fn neighbour_totals_come_from_its_node_and_caps() {
        let (ext, _) = files();
        let nets = ExtNets::new(&ext);
        let totals = ext_totals(&ext, &nets, &nets.class("NB"), &supply);
        // ground: node 11805.8 aF and 0.457 aF to the cell's VPWR
        // coupling: 32386.4 aF to OUT, 0.315 aF to the pin and 0.147 aF to a_27_47#
        assert!((totals.ground - 11806.26e-18).abs() < 0.01e-18, "{totals:?}");
        assert!((totals.coupling - 32386.86e-18).abs() < 0.01e-18, "{totals:?}");
    }

    #[test]
    fn route_keeps_pin_and_port_apart() {
        let (ext, res) = files();
        let rebuilt = rebuild(&ext, &res, "route_top", "xdrv0/X", &["OUT".to_string()], &supply, &attach).unwrap();
        let network = &rebuilt.network;
        assert_eq!(network.net_nodes(0).len(), 3);
        assert_eq!(rebuilt.self_loops, 1);
        let ohms = network.dc_resistance(network.nets[0].driver, network.nets[0].far_ends[0]).unwrap();
        assert!((ohms - (1.0 / (1.0 / 4.26667 + 1.0 / 12.8) + 286.47)).abs() < 1e-3, "{ohms}");
        let total = rebuilt.totals.ground + rebuilt.totals.coupling;
        assert!((network.total_capacitance(0) - total).abs() < 1e-24);
    }

    #[test]
    fn unknown_or_unjoined_rnodes_fail() {
        let (ext, res) = files();
        let error = rebuild(&ext, &res, "route_top", "xdrv0/Y", &["OUT".to_string()], &supply, &attach).err().unwrap();
        assert!(error.contains("no rnode xdrv0/Y"), "{error}");
        let error = rebuild(&ext, &res, "route_top", "xdrv0/X", &["NB".to_string()], &supply, &attach).err().unwrap();
        assert!(error.contains("not joined to NB"), "{error}");
    }

    // a straight met2 route of 800 um (160000 units of 0.005 um) beside a
    // neighbour, with `stubs` bare resistors hung at the driver
    fn straight(stubs: usize, short_um: f64) -> Rebuilt {
        let ext = ext::parse("scale 1000 1 500000\nnode \"OUT\" 0 50000 0 0 m2\nnode \"NB\" 0 1000 0 40 m2\ncap \"NB\" \"OUT\" 30000\n", "straight.ext").unwrap();
        let mut text = String::from("scale 1000 1 500000\nrnode \"drv\" 0 0 0 0 0\nrnode \"OUT\" 0 0 160000 0 0\n");
        let short = short_um / 0.005;
        text += &format!("rnode \"mid\" 0 0 {short} 0 0\nresist \"drv\" \"mid\" 1.5\nresist \"mid\" \"OUT\" 460\n");
        for k in 0..stubs {
            text += &format!("rnode \"stub{k}\" 0 0 0 0 0\nresist \"drv\" \"stub{k}\" 1\n");
        }
        let res = res_ext::parse(&text, "straight.res.ext").unwrap();
        let mut rebuilt = rebuild(&ext, &res, "straight", "drv", &["OUT".to_string()], &supply, &attach).unwrap();
        rebuilt.network.nets[0].name = "straight".into();
        rebuilt
    }

    fn far_ohms(network: &Network) -> f64 {
        network.dc_resistance(network.nets[0].driver, network.nets[0].far_ends[0]).unwrap()
    }

    #[test]
    fn short_resistor_stays_whole() {
        assert_eq!(section_counts(&[0.0, 50.0, 100.0, 100.5, 250.0], 100.0), vec![1, 1, 1, 2, 3]);
        assert_eq!(section_counts(&[0.0, 250.0], f64::INFINITY), vec![1, 1]);
        // 800 / 8 is 100 um, and a span of exactly eight segments is not cut nine ways
        assert_eq!(section_counts(&[0.7, 799.3], 800.0 / 8.0), vec![1, 8]);

        let rebuilt = straight(0, 2.0);
        let refinement = refine(&rebuilt, &[]).unwrap();
        let network = &refinement.network;
        let (drv, mid) = (network.node_id("drv").unwrap(), network.node_id("mid").unwrap());
        let touching: Vec<_> = network.resistors.iter().filter(|r| [r.a, r.b].contains(&drv) || [r.a, r.b].contains(&mid)).collect();
        assert_eq!(touching.len(), 2, "{touching:?}");
        assert!(touching.iter().any(|r| [r.a, r.b] == [drv, mid] && r.ohms == 1.5), "{touching:?}");
        assert!(refinement.levels.len() >= 2);
        assert_eq!(refinement.levels.last().unwrap().sections, network.resistors.len());
    }

    #[test]
    fn halving_stops_at_the_first_move_below_a_tenth_of_a_percent() {
        assert!(!(moved(&[100.0], &[100.101]) < crate::extract::refine::TOLERANCE));
        assert!(moved(&[100.0], &[100.099]) < crate::extract::refine::TOLERANCE);
        assert!(!(moved(&[100.0], &[99.899]) < crate::extract::refine::TOLERANCE));
        // worst far end, both orders
        assert!((moved(&[1.0, 2.0], &[1.01, 2.0]) - 0.01).abs() < 1e-12);
        assert!((moved(&[2.0, 1.0], &[2.0, 1.01]) - 0.01).abs() < 1e-12);
        assert!(moved(&[0.0], &[1.0]).is_nan() || moved(&[0.0], &[1.0]) > 1.0);

        // a bare straight line: 8 to 16 sections moves D2M 0.115%, just past
        // the tolerance, and 16 to 32 sections 0.029%
        let rebuilt = straight(0, 0.0);
        let refinement = refine(&rebuilt, &[]).unwrap();
        let sections: Vec<usize> = refinement.levels.iter().map(|l| l.sections).collect();
        assert_eq!(sections, [9, 17, 33], "{:?}", refinement.levels);
        let levels = &refinement.levels;
        let first = moved(&levels[0].d2m, &levels[1].d2m);
        let second = moved(&levels[1].d2m, &levels[2].d2m);
        assert!(first > 1.1e-3 && first < 1.2e-3, "{first}");
        assert!(second < 0.3e-3, "{second}");
        assert!((levels[2].segment - 25.0).abs() < 1e-9, "{}", levels[2].segment);
        let unrefined = moved(&refinement.unrefined.d2m, &levels[2].d2m);
        assert!(unrefined > 0.05, "{unrefined}");
    }

    #[test]
    fn node_limit_just_past_fails() {
        // 33 route nodes at 32 sections and the stubs
        let refinement = refine(&straight(367 - 1, 0.0), &[]).unwrap();
        assert_eq!(refinement.levels.last().unwrap().nodes, 400);
        assert_eq!(refinement.network.net_nodes(0).len(), 400);
        let error = refine(&straight(368 - 1, 0.0), &[]).err().unwrap();
        assert!(error.contains("route straight") && error.contains("401 nodes") && error.contains("25 um"), "{error}");
    }

    #[test]
    fn thirteen_resistor_route_stays_far_below_the_node_limit() {
        // pin side, via stack, two bends, then the straight run, in units of 0.005 um
        let ext = ext::parse("scale 1000 1 500000\nnode \"OUT\" 0 50000 0 0 m2\nnode \"NB\" 0 1000 0 40 m2\ncap \"NB\" \"OUT\" 30000\n", "thirteen.ext").unwrap();
        let mut points = vec![(0, 0), (60, 0), (120, 0), (180, 0)];
        points.extend([(180, 0); 7]);
        points.extend([(180, 1000), (1180, 1000), (161180, 1000)]);
        let ohms = [2.0, 2.0, 2.0, 4.5, 4.5, 4.5, 4.5, 4.5, 4.5, 4.5, 1.0, 1.0, 460.0];
        let name = |k: usize| if k == 13 { "OUT".to_string() } else { format!("p{k}") };
        let mut text = String::from("scale 1000 1 500000\n");
        for (k, (x, y)) in points.iter().enumerate() {
            text += &format!("rnode \"{}\" 0 0 {x} {y} 0\n", name(k));
        }
        for (k, r) in ohms.iter().enumerate() {
            text += &format!("resist \"{}\" \"{}\" {r}\n", name(k), name(k + 1));
        }
        let res = res_ext::parse(&text, "thirteen.res.ext").unwrap();
        let rebuilt = rebuild(&ext, &res, "thirteen", "p0", &["OUT".to_string()], &supply, &attach).unwrap();
        assert_eq!(rebuilt.network.resistors.len(), 13);

        // every resistor cut 32 ways is past the limit
        let even = vec![32; 13];
        let nodes = rebuilt.network.net_nodes(0).len() + 13 * 31;
        assert!(nodes > MAX_NODES, "{nodes}");

        let refinement = refine(&rebuilt, &[]).unwrap();
        let settled = refinement.settled();
        assert!(settled.nodes < 50, "{:?}", refinement.levels);
        assert_eq!(settled.nodes, refinement.network.net_nodes(0).len());
        let split = measure(&sectioned(&rebuilt, &even, "even"), 0.0, 13 * 32, nodes).unwrap();
        assert!(moved(&split.d2m, &settled.d2m) < crate::extract::refine::TOLERANCE, "{:?} against {:?}", settled.d2m, split.d2m);
    }

    #[test]
    fn refined_route_keeps_capacitance_and_resistance() {
        let (ext, res) = files();
        let rebuilt = rebuild(&ext, &res, "route_top", "xdrv0/X", &["OUT".to_string()], &supply, &attach).unwrap();
        for rebuilt in [rebuilt, straight(0, 2.0)] {
            let refinement = refine(&rebuilt, &[]).unwrap();
            let (before, after) = (&rebuilt.network, &refinement.network);
            assert!(after.nodes.len() > before.nodes.len() + 8);
            let within = |a: f64, b: f64| ((a - b) / b).abs() < 1e-6;
            assert!(within(after.total_capacitance(0), before.total_capacitance(0)));
            assert!(within(far_ohms(after), far_ohms(before)), "{} {}", far_ohms(after), far_ohms(before));
            // sums by node across
            let across = |n: &Network| {
                let mut sums: BTreeMap<Option<NodeId>, f64> = BTreeMap::new();
                for c in &n.capacitors {
                    *sums.entry(c.b).or_insert(0.0) += c.farads;
                }
                sums
            };
            let (sums_before, sums_after) = (across(before), across(after));
            assert_eq!(sums_before.keys().collect::<Vec<_>>(), sums_after.keys().collect::<Vec<_>>());
            assert!(sums_before.len() >= 2);
            for (target, farads) in &sums_before {
                assert!(within(sums_after[target], *farads), "{target:?}");
            }
        }
    }

    #[test]
    fn new_nodes_clash_with_no_name() {
        let rebuilt = straight(0, 2.0);
        assert_eq!(stem(&rebuilt.network, &[]), "straight.s");
        assert_eq!(stem(&rebuilt.network, &["Straight.S12"]), "straight.ss");
        assert_eq!(stem(&rebuilt.network, &["straight.s", "STRAIGHT.SS"]), "straight.sss");
        let refinement = refine(&rebuilt, &["straight.s3", "x"]).unwrap();
        let mut keys: Vec<String> = refinement.network.nodes.iter().map(|n| n.name.to_ascii_lowercase()).collect();
        assert!(keys.contains(&"straight.ss1".to_string()), "{keys:?}");
        let count = keys.len();
        keys.sort();
        keys.dedup();
        assert_eq!(keys.len(), count);
    }

    #[test]
    fn route_without_length_fails() {
        let mut rebuilt = straight(0, 2.0);
        rebuilt.spans.iter_mut().for_each(|s| *s = 0.0);
        assert!(refine(&rebuilt, &[]).err().unwrap().contains("no wire length"));
        rebuilt.spans[0] = f64::NAN;
        assert!(refine(&rebuilt, &[]).is_err());
    }

    fn accepted_cuts(folder: &str, cell: &str) -> Vec<String> {
        let (ext_text, res_text) = committed(folder, cell);
        let run = std::env::temp_dir().join(format!("oxbow-cuts-{cell}-{}", std::process::id()));
        std::fs::create_dir_all(&run).unwrap();
        let mut accepted = Vec::new();
        for (cut, whole, text, other) in [("ext", "res.ext", &ext_text, &res_text), ("res.ext", "ext", &res_text, &ext_text)] {
            let lines: Vec<&str> = text.lines().collect();
            std::fs::write(run.join(format!("{cell}.{whole}")), other).unwrap();
            for kept in 0..lines.len() {
                let head: String = lines[..kept].iter().map(|line| format!("{line}\n")).collect();
                std::fs::write(run.join(format!("{cell}.{cut}")), head).unwrap();
                if crate::extract::rebuild::read(&run, cell).is_ok() {
                    accepted.push(format!("{cell}.{cut} cut after line {kept} of {}, before: {}", lines.len(), lines[kept]));
                }
            }
        }
        std::fs::remove_dir_all(&run).ok();
        accepted
    }

    #[test]
    fn every_cut_of_a_magic_pair_fails() {
        for (folder, cell) in PAIRS {
            let accepted = accepted_cuts(folder, cell);
            assert!(accepted.is_empty(), "{} cuts read as whole files: {accepted:#?}", accepted.len());
        }
    }
}
