pub mod fit;
pub mod floating;
pub mod invariants;
pub mod ladder;
pub mod moments;
pub mod sparse;
pub mod ticer;

use std::collections::BTreeMap;

use nalgebra::DVector;

use crate::network::sparse::{Factorise, Singular, Symmetric};

pub type NodeId = usize;

#[derive(Clone, Debug)]
pub struct Node {
    pub name: String,
    pub net: usize,
}

#[derive(Clone, Debug)]
pub struct Net {
    pub name: String,
    pub driver: NodeId,
    pub far_ends: Vec<NodeId>,
    // one node, also the driver
    pub floating: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub a: NodeId,
    pub b: NodeId,
    pub ohms: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub a: NodeId,
    // none for ground
    pub b: Option<NodeId>,
    pub farads: f64,
}

#[derive(Clone, Debug, Default)]
pub struct Network {
    pub nodes: Vec<Node>,
    pub nets: Vec<Net>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
}

impl Network {
    pub fn add_net(&mut self, name: &str) -> usize {
        self.nets.push(Net { name: name.to_string(), driver: usize::MAX, far_ends: Vec::new(), floating: false });
        self.nets.len() - 1
    }

    pub fn add_floating(&mut self, name: &str) -> NodeId {
        let net = self.add_net(name);
        self.nets[net].floating = true;
        let node = self.add_node(net, name);
        self.nets[net].driver = node;
        node
    }

    pub fn add_node(&mut self, net: usize, name: &str) -> NodeId {
        self.nodes.push(Node { name: name.to_string(), net });
        self.nodes.len() - 1
    }

    #[cfg(test)]
    pub fn node_id(&self, name: &str) -> Option<NodeId> {
        self.nodes.iter().position(|n| n.name == name)
    }

    pub fn resistor(&mut self, a: NodeId, b: NodeId, ohms: f64) {
        self.resistors.push(Resistor { a, b, ohms });
    }

    pub fn ground_cap(&mut self, a: NodeId, farads: f64) {
        self.capacitors.push(Capacitor { a, b: None, farads });
    }

    pub fn cap(&mut self, a: NodeId, b: NodeId, farads: f64) {
        self.capacitors.push(Capacitor { a, b: Some(b), farads });
    }

    pub fn is_port(&self, node: NodeId) -> bool {
        let net = &self.nets[self.nodes[node].net];
        net.driver == node || net.far_ends.contains(&node)
    }

    pub fn net_nodes(&self, net: usize) -> Vec<NodeId> {
        (0..self.nodes.len()).filter(|&n| self.nodes[n].net == net).collect()
    }

    pub fn element_count(&self) -> usize {
        self.resistors.len() + self.capacitors.len()
    }

    // A capacitor between two nodes of the net is left out, because it is not
    // capacitance to anything else.
    pub fn total_capacitance(&self, net: usize) -> f64 {
        self.capacitors
            .iter()
            .map(|c| {
                let on_a = self.nodes[c.a].net == net;
                let on_b = c.b.map(|b| self.nodes[b].net == net);
                match (on_a, on_b) {
                    (true, None) => c.farads,
                    (true, Some(false)) | (false, Some(true)) => c.farads,
                    _ => 0.0,
                }
            })
            .sum()
    }

    pub fn dc_resistance(&self, from: NodeId, to: NodeId) -> Result<f64, String> {
        self.dc_resistance_with(from, to, sparse::sparse)
    }

    // Nodes of other nets on the net's resistors are held at 0 V with the
    // driver.
    fn dc_resistance_with(&self, from: NodeId, to: NodeId, factorise: Factorise) -> Result<f64, String> {
        if from == to {
            return Ok(0.0);
        }
        let net = self.nodes[from].net;
        let name = &self.nets[net].name;
        let (start, end) = (&self.nodes[from].name, &self.nodes[to].name);
        let members: Vec<NodeId> = self.net_nodes(net).into_iter().filter(|&n| n != from).collect();
        let index: BTreeMap<NodeId, usize> = members.iter().enumerate().map(|(i, &n)| (n, i)).collect();
        let Some(&target) = index.get(&to) else {
            return Err(format!("net {name}: DC resistance from {start} to {end}, a node of another net"));
        };

        // conductances
        let mut g = Symmetric::new(members.len());
        for r in self.resistors.iter().filter(|r| self.nodes[r.a].net == net) {
            let conductance = 1.0 / r.ohms;
            match (index.get(&r.a), index.get(&r.b)) {
                (Some(&i), Some(&j)) => g.between(i, j, conductance),
                (Some(&i), None) | (None, Some(&i)) => g.to_fixed(i, conductance),
                (None, None) => {}
            }
        }

        let solve = factorise(&g).map_err(|error| match error {
            Singular::Unreached(i) if i == target => format!("net {name} has no resistive path from {start} to {end}"),
            Singular::Unreached(i) => format!("net {name}: node {} has no resistive path to {start}, so the DC resistance to {end} cannot be solved", self.nodes[members[i]].name),
            Singular::Pivot => format!("net {name}: the conductance matrix for the DC resistance from {start} to {end} is singular"),
        })?;
        let mut rhs = DVector::<f64>::zeros(members.len());
        rhs[target] = 1.0;
        let ohms = solve(&rhs)[target];
        if !ohms.is_finite() {
            return Err(format!("net {name}: DC resistance from {start} to {end} is not finite"));
        }
        Ok(ohms)
    }

    pub fn resistive_neighbours(&self) -> Vec<Vec<NodeId>> {
        let mut adjacency = vec![Vec::new(); self.nodes.len()];
        for r in &self.resistors {
            adjacency[r.a].push(r.b);
            adjacency[r.b].push(r.a);
        }
        adjacency
    }

    // parallel pairs count as loops
    pub fn resistor_loops(&self, net: usize) -> usize {
        let adjacency = self.resistive_neighbours();
        let nodes = self.net_nodes(net);
        let mut seen = vec![false; self.nodes.len()];
        let mut parts = 0;
        for &start in &nodes {
            if seen[start] {
                continue;
            }
            parts += 1;
            seen[start] = true;
            let mut stack = vec![start];
            while let Some(n) = stack.pop() {
                for &m in &adjacency[n] {
                    if !seen[m] && self.nodes[m].net == net {
                        seen[m] = true;
                        stack.push(m);
                    }
                }
            }
        }
        let resistors = self.resistors.iter().filter(|r| self.nodes[r.a].net == net && self.nodes[r.b].net == net).count();
        resistors + parts - nodes.len()
    }

    pub fn check_connected(&self) -> Result<(), String> {
        let adjacency = self.resistive_neighbours();
        for (index, net) in self.nets.iter().enumerate() {
            let mut seen = vec![false; self.nodes.len()];
            let mut stack = vec![net.driver];
            seen[net.driver] = true;
            while let Some(n) = stack.pop() {
                for &m in &adjacency[n] {
                    if !seen[m] {
                        seen[m] = true;
                        stack.push(m);
                    }
                }
            }
            for &far in &net.far_ends {
                if !seen[far] {
                    return Err(format!("net {}: far end {} is not reached from driver {}", net.name, self.nodes[far].name, self.nodes[net.driver].name));
                }
            }
            for n in self.net_nodes(index) {
                if !seen[n] {
                    return Err(format!("net {}: node {} is not reached from driver {}", net.name, self.nodes[n].name, self.nodes[net.driver].name));
                }
            }
        }
        Ok(())
    }
}

// ordered by first net
pub fn coupled_groups(network: &Network) -> Vec<Vec<usize>> {
    let mut parent: Vec<usize> = (0..network.nets.len()).collect();
    fn root(parent: &mut Vec<usize>, mut x: usize) -> usize {
        while parent[x] != x {
            parent[x] = parent[parent[x]];
            x = parent[x];
        }
        x
    }
    for c in &network.capacitors {
        if let Some(b) = c.b {
            let (x, y) = (root(&mut parent, network.nodes[c.a].net), root(&mut parent, network.nodes[b].net));
            if x != y {
                parent[x.max(y)] = x.min(y);
            }
        }
    }
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut slot = vec![usize::MAX; network.nets.len()];
    for net in 0..network.nets.len() {
        let r = root(&mut parent, net);
        if slot[r] == usize::MAX {
            slot[r] = groups.len();
            groups.push(Vec::new());
        }
        groups[slot[r]].push(net);
    }
    groups
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum NetworkKind {
    Reference,
    Reduced,
}

impl NetworkKind {
    pub fn name(self) -> &'static str {
        match self {
            NetworkKind::Reference => "reference",
            NetworkKind::Reduced => "reduced",
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn chain(sections: usize, ohms: f64, farads: f64) -> Network {
        let mut network = Network::default();
        let net = network.add_net("w");
        let mut previous = network.add_node(net, "w:0");
        network.nets[net].driver = previous;
        for k in 1..=sections {
            let node = network.add_node(net, &format!("w:{k}"));
            network.resistor(previous, node, ohms);
            network.ground_cap(node, farads);
            previous = node;
        }
        network.nets[net].far_ends.push(previous);
        network
    }

    #[test]
    fn series_chain_resistance_adds_up() {
        let network = chain(5, 10.0, 1e-15);
        assert!((network.dc_resistance(0, 5).unwrap() - 50.0).abs() < 1e-9);
        assert!((network.dc_resistance(5, 0).unwrap() - 50.0).abs() < 1e-9);
    }

    #[test]
    fn disconnected_far_end_is_named() {
        let mut network = chain(2, 10.0, 1e-15);
        let net = 0;
        let lost = network.add_node(net, "w:lost");
        network.nets[net].far_ends.push(lost);
        let error = network.check_connected().unwrap_err();
        assert!(error.contains("w:lost"), "{error}");
    }

    #[test]
    fn coupling_counts_once_and_same_net_caps_not_at_all() {
        let mut network = Network::default();
        let v = network.add_net("v");
        let n = network.add_net("n");
        let v0 = network.add_node(v, "v:0");
        let v1 = network.add_node(v, "v:1");
        let n0 = network.add_node(n, "n:0");
        network.ground_cap(v0, 1e-15);
        network.cap(v0, n0, 2e-15);
        network.cap(v0, v1, 4e-15);
        assert!((network.total_capacitance(v) - 3e-15).abs() < 1e-30);
        assert!((network.total_capacitance(n) - 2e-15).abs() < 1e-30);
    }
}
