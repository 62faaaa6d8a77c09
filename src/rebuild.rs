use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::ext::{self, ExtFile};
use crate::network::{Network, NodeId};
use crate::res_ext::{self, ResExt};

/// Largest difference between a net's netlist total and its .ext total
/// that passes without a report.
pub const TOTAL_LIMIT: f64 = 0.005;

/// Ground and coupling capacitance of one net.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Totals {
    pub ground: f64,
    pub coupling: f64,
}

/// Nets of an .ext file: names joined by equiv and merge lines.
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

    /// Every name that the file joins to `class`, the class itself first.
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

/// Capacitance of one .ext net: its node lines and merge corrections go to
/// the substrate (None), each cap line to the names of the net across.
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

/// Totals of one .ext net: substrate and supply nets are ground, other
/// nets coupling.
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
    /// resistors of .res.ext between two rnodes of one name, left out
    pub self_loops: usize,
}

pub fn read(dir: &Path, cell: &str) -> Result<(ExtFile, ResExt), String> {
    let ext = ext::read(&dir.join(format!("{cell}.ext")))?;
    let res = res_ext::read(&dir.join(format!("{cell}.res.ext")))?;
    Ok((ext, res))
}

/// The route rebuilt from .res.ext and .ext: extresist's resistors, rnodes
/// of one name taken as one node, and every capacitance of the .ext net
/// spread by wire length over the nodes. `attach` names the netlist node
/// that stands for the given .ext names (None for ground).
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

    // nodes: one a name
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

    // resistors and wire lengths
    let mut length = vec![0.0; network.nodes.len()];
    let mut self_loops = 0;
    for resist in res.resistors.iter().filter(|r| ids.contains_key(&r.a)) {
        let (a, b) = (ids[&resist.a], ids[&resist.b]);
        if a == b {
            self_loops += 1;
            continue;
        }
        network.resistor(a, b, resist.ohms);
        let span = (position[a].0 - position[b].0).abs() + (position[a].1 - position[b].1).abs();
        length[a] += span / 2.0;
        length[b] += span / 2.0;
    }
    let total_length: f64 = length.iter().sum();
    if !(total_length > 0.0) {
        return Err(format!("{origin}.res.ext: the route from {driver} to {far} has no length between its rnodes"));
    }

    // capacitance of the .ext net, by the node it ends on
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

    let mut others: BTreeMap<String, NodeId> = BTreeMap::new();
    for (other, farads) in shares {
        let target = match other {
            None => None,
            Some(name) => Some(*others.entry(name.clone()).or_insert_with(|| {
                let net = network.add_net(&name);
                let node = network.add_node(net, &name);
                network.nets[net].driver = node;
                node
            })),
        };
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
    network.check_connected().map_err(|error| format!("{origin}.res.ext: {error}"))?;
    Ok(Rebuilt { network, totals, self_loops })
}

#[cfg(test)]
mod tests {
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
        // node 11805.8 aF and 0.457 aF to the cell's VPWR; 32386.4 aF to OUT, 0.315 aF to the pin and 0.147 aF to a_27_47#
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

}
