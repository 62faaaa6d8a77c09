use std::cmp::Ordering;
use std::collections::{BTreeMap, BinaryHeap};

use crate::network::{Network, NodeId};

// bounds the fill-in
pub const MAX_NEIGHBOURS: usize = 8;

// Values are recorded before they merge into an element in parallel.
#[derive(Clone, Debug)]
pub struct Created {
    pub kind: char,
    pub a: String,
    pub b: String,
    pub value: f64,
}

#[derive(Clone, Debug)]
pub struct Reduction {
    pub network: Network,
    pub created: Vec<Created>,
    pub eliminated: usize,
}

impl Reduction {
    pub fn nonpositive(&self) -> Vec<&Created> {
        self.created.iter().filter(|c| !(c.value > 0.0 && c.value.is_finite())).collect()
    }
}

#[derive(PartialEq)]
struct Candidate {
    tau: f64,
    node: NodeId,
    version: u64,
}

impl Eq for Candidate {}

impl Ord for Candidate {
    fn cmp(&self, other: &Self) -> Ordering {
        // smallest tau, then lowest node
        other.tau.total_cmp(&self.tau).then_with(|| other.node.cmp(&self.node))
    }
}

impl PartialOrd for Candidate {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

struct State<'a> {
    source: &'a Network,
    conductance: Vec<BTreeMap<NodeId, f64>>,
    ground: Vec<f64>,
    coupling: Vec<BTreeMap<NodeId, f64>>,
    alive: Vec<bool>,
    keep: Vec<bool>,
    version: Vec<u64>,
    created: Vec<Created>,
}

impl<'a> State<'a> {
    fn new(source: &'a Network) -> Self {
        let count = source.nodes.len();
        let mut state = State {
            source,
            conductance: vec![BTreeMap::new(); count],
            ground: vec![0.0; count],
            coupling: vec![BTreeMap::new(); count],
            alive: vec![true; count],
            keep: vec![false; count],
            version: vec![0; count],
            created: Vec::new(),
        };
        for r in &source.resistors {
            if r.a == r.b {
                continue;
            }
            *state.conductance[r.a].entry(r.b).or_insert(0.0) += 1.0 / r.ohms;
            *state.conductance[r.b].entry(r.a).or_insert(0.0) += 1.0 / r.ohms;
        }
        for c in &source.capacitors {
            match c.b {
                None => state.ground[c.a] += c.farads,
                Some(b) if b == c.a => {}
                Some(b) => {
                    *state.coupling[c.a].entry(b).or_insert(0.0) += c.farads;
                    *state.coupling[b].entry(c.a).or_insert(0.0) += c.farads;
                }
            }
            if c.farads < 0.0 {
                state.keep[c.a] = true;
                if let Some(b) = c.b {
                    state.keep[b] = true;
                }
            }
        }
        for node in 0..count {
            if source.is_port(node) {
                state.keep[node] = true;
            }
        }
        state
    }

    fn tau(&self, node: NodeId) -> Option<f64> {
        let total_g: f64 = self.conductance[node].values().sum();
        if total_g <= 0.0 || self.conductance[node].len() > MAX_NEIGHBOURS {
            return None;
        }
        let total_c = self.ground[node] + self.coupling[node].values().sum::<f64>();
        Some(total_c / total_g)
    }

    // Ground shares are counted as merging, because every extracted node has
    // ground capacitance.
    fn growth(&self, node: NodeId) -> isize {
        let neighbours: Vec<NodeId> = self.conductance[node].keys().copied().collect();
        let partners: Vec<NodeId> = self.coupling[node].keys().copied().collect();
        let grounded = self.ground[node] != 0.0;
        let removed = neighbours.len() + partners.len() + usize::from(grounded);
        let mut added = 0;
        for (x, &i) in neighbours.iter().enumerate() {
            added += neighbours[x + 1..].iter().filter(|&&j| !self.conductance[i].contains_key(&j)).count();
            added += partners.iter().filter(|&&k| k != i && !self.coupling[i].contains_key(&k)).count();
        }
        added as isize - removed as isize
    }

    fn name(&self, node: Option<NodeId>) -> String {
        match node {
            Some(n) => self.source.nodes[n].name.clone(),
            None => "0".to_string(),
        }
    }

    fn add_conductance(&mut self, i: NodeId, j: NodeId, created: f64) {
        self.created.push(Created { kind: 'R', a: self.name(Some(i)), b: self.name(Some(j)), value: 1.0 / created });
        *self.conductance[i].entry(j).or_insert(0.0) += created;
        *self.conductance[j].entry(i).or_insert(0.0) += created;
    }

    fn add_capacitance(&mut self, i: NodeId, k: Option<NodeId>, created: f64) {
        self.created.push(Created { kind: 'C', a: self.name(Some(i)), b: self.name(k), value: created });
        match k {
            None => self.ground[i] += created,
            Some(k) => {
                *self.coupling[i].entry(k).or_insert(0.0) += created;
                *self.coupling[k].entry(i).or_insert(0.0) += created;
            }
        }
    }

    fn eliminate(&mut self, node: NodeId) {
        let neighbours: Vec<(NodeId, f64)> = self.conductance[node].iter().map(|(&k, &g)| (k, g)).collect();
        let total: f64 = neighbours.iter().map(|&(_, g)| g).sum();
        for &(k, _) in &neighbours {
            self.conductance[k].remove(&node);
        }

        // star to mesh
        for (x, &(i, gi)) in neighbours.iter().enumerate() {
            for &(j, gj) in &neighbours[x + 1..] {
                self.add_conductance(i, j, gi * gj / total);
            }
        }

        // capacitor shares g_i / G
        let ground = self.ground[node];
        let partners: Vec<(NodeId, f64)> = self.coupling[node].iter().map(|(&k, &c)| (k, c)).collect();
        for &(k, _) in &partners {
            self.coupling[k].remove(&node);
        }
        for &(i, gi) in &neighbours {
            if ground != 0.0 {
                self.add_capacitance(i, None, ground * gi / total);
            }
            for &(k, c) in &partners {
                // A share from a neighbour to itself is dropped, because both of its
                // ends move together.
                if k != i {
                    self.add_capacitance(i, Some(k), c * gi / total);
                }
            }
        }

        self.conductance[node].clear();
        self.coupling[node].clear();
        self.ground[node] = 0.0;
        self.alive[node] = false;
    }

    fn finish(self) -> Network {
        let source = self.source;
        let mut renumber = vec![usize::MAX; source.nodes.len()];
        let mut network = Network { nets: source.nets.clone(), ..Default::default() };
        for (old, node) in source.nodes.iter().enumerate() {
            if self.alive[old] {
                renumber[old] = network.add_node(node.net, &node.name);
            }
        }
        for net in &mut network.nets {
            net.driver = renumber[net.driver];
            for far in &mut net.far_ends {
                *far = renumber[*far];
            }
        }
        for (i, row) in self.conductance.iter().enumerate() {
            for (&j, &g) in row {
                if i < j {
                    network.resistor(renumber[i], renumber[j], 1.0 / g);
                }
            }
        }
        for (i, &c) in self.ground.iter().enumerate() {
            if self.alive[i] && c != 0.0 {
                network.ground_cap(renumber[i], c);
            }
        }
        for (i, row) in self.coupling.iter().enumerate() {
            for (&k, &c) in row {
                if i < k {
                    network.cap(renumber[i], renumber[k], c);
                }
            }
        }
        network
    }
}

// TICER, threshold in seconds
pub fn reduce(source: &Network, threshold: f64) -> Reduction {
    let mut state = State::new(source);
    let mut queue = BinaryHeap::new();
    for node in 0..source.nodes.len() {
        if !state.keep[node] {
            if let Some(tau) = state.tau(node) {
                queue.push(Candidate { tau, node, version: 0 });
            }
        }
    }

    let mut eliminated = 0;
    while let Some(candidate) = queue.pop() {
        let node = candidate.node;
        if !state.alive[node] || candidate.version != state.version[node] {
            continue;
        }
        if candidate.tau > threshold {
            break;
        }
        let touched: Vec<NodeId> = state.conductance[node].keys().chain(state.coupling[node].keys()).copied().collect();
        // keep nodes that add elements
        if state.growth(node) > 0 {
            continue;
        }
        state.eliminate(node);
        eliminated += 1;
        for k in touched {
            if state.alive[k] && !state.keep[k] {
                state.version[k] += 1;
                if let Some(tau) = state.tau(k) {
                    queue.push(Candidate { tau, node: k, version: state.version[k] });
                }
            }
        }
    }

    let created = std::mem::take(&mut state.created);
    Reduction { network: state.finish(), created, eliminated }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn star() -> Network {
        // ports around internal s
        let mut network = Network::default();
        let net = network.add_net("n");
        let a = network.add_node(net, "n:a");
        let b = network.add_node(net, "n:b");
        let c = network.add_node(net, "n:c");
        let s = network.add_node(net, "n:s");
        network.nets[net].driver = a;
        network.nets[net].far_ends = vec![b, c];
        network.resistor(a, s, 1.0);
        network.resistor(b, s, 2.0);
        network.resistor(c, s, 4.0);
        network.ground_cap(s, 7e-15);
        network
    }

    fn find_r(network: &Network, a: &str, b: &str) -> f64 {
        let ia = network.node_id(a).unwrap();
        let ib = network.node_id(b).unwrap();
        let matches: Vec<f64> = network
            .resistors
            .iter()
            .filter(|r| (r.a == ia && r.b == ib) || (r.a == ib && r.b == ia))
            .map(|r| r.ohms)
            .collect();
        assert_eq!(matches.len(), 1, "one resistor between {a} and {b}");
        matches[0]
    }

    fn ground_c(network: &Network, a: &str) -> f64 {
        let ia = network.node_id(a).unwrap();
        network.capacitors.iter().filter(|c| c.a == ia && c.b.is_none()).map(|c| c.farads).sum()
    }

    #[test]
    fn star_of_three_matches_hand_calculation() {
        // g = 1, 0.5, 0.25 S, G = 1.75 S
        // R_ab = G / (g_a g_b) = 3.5, R_ac = 7, R_bc = 14
        // C shares 7 fF * g_i / G = 4, 2, 1 fF
        let reduced = reduce(&star(), 1.0);
        let network = &reduced.network;
        assert_eq!(network.nodes.len(), 3);
        assert!((find_r(network, "n:a", "n:b") - 3.5).abs() < 1e-12);
        assert!((find_r(network, "n:a", "n:c") - 7.0).abs() < 1e-12);
        assert!((find_r(network, "n:b", "n:c") - 14.0).abs() < 1e-12);
        assert!((ground_c(network, "n:a") - 4e-15).abs() < 1e-27);
        assert!((ground_c(network, "n:b") - 2e-15).abs() < 1e-27);
        assert!((ground_c(network, "n:c") - 1e-15).abs() < 1e-27);
        assert!(reduced.nonpositive().is_empty());
    }

    #[test]
    fn loop_merges_into_parallel_resistor() {
        // a - s - b with 1 ohm and 3 ohm, and a direct 8 ohm a - b
        // eliminating s adds 4 ohm in parallel with 8 ohm, 8/3 ohm in all
        let mut network = Network::default();
        let net = network.add_net("n");
        let a = network.add_node(net, "n:a");
        let b = network.add_node(net, "n:b");
        let s = network.add_node(net, "n:s");
        network.nets[net].driver = a;
        network.nets[net].far_ends = vec![b];
        network.resistor(a, s, 1.0);
        network.resistor(s, b, 3.0);
        network.resistor(a, b, 8.0);
        network.ground_cap(s, 4e-15);
        let reduced = reduce(&network, 1.0);
        assert_eq!(reduced.network.resistors.len(), 1);
        assert!((find_r(&reduced.network, "n:a", "n:b") - 8.0 / 3.0).abs() < 1e-12);
        assert!((ground_c(&reduced.network, "n:a") - 3e-15).abs() < 1e-27);
        assert!((ground_c(&reduced.network, "n:b") - 1e-15).abs() < 1e-27);
    }

    #[test]
    fn chain_collapses_to_one_resistor_and_two_capacitors() {
        let mut network = Network::default();
        let net = network.add_net("n");
        let names = ["n:p", "n:1", "n:2", "n:3", "n:f"];
        let ids: Vec<_> = names.iter().map(|name| network.add_node(net, name)).collect();
        network.nets[net].driver = ids[0];
        network.nets[net].far_ends = vec![ids[4]];
        for k in 0..4 {
            network.resistor(ids[k], ids[k + 1], 10.0);
        }
        for &id in &ids {
            network.ground_cap(id, 1e-15);
        }
        let reduced = reduce(&network, 1.0);
        assert_eq!(reduced.network.resistors.len(), 1);
        assert_eq!(reduced.network.capacitors.len(), 2);
        assert!((find_r(&reduced.network, "n:p", "n:f") - 40.0).abs() < 1e-12);
        let total = ground_c(&reduced.network, "n:p") + ground_c(&reduced.network, "n:f");
        assert!((total - 5e-15).abs() < 1e-27);
        // even split by symmetry
        assert!((ground_c(&reduced.network, "n:p") - 2.5e-15).abs() < 1e-27);
    }

    #[test]
    fn threshold_is_respected() {
        // tau of s is 7 fF / 1.75 S = 4 fs
        let kept = reduce(&star(), 3.9e-15);
        assert_eq!(kept.eliminated, 0);
        let gone = reduce(&star(), 4.1e-15);
        assert_eq!(gone.eliminated, 1);
    }

    #[test]
    fn smallest_time_constant_goes_first() {
        // both node orders
        for swap in [false, true] {
            let mut network = Network::default();
            let net = network.add_net("n");
            let p = network.add_node(net, "n:p");
            let x = network.add_node(net, if swap { "n:slow" } else { "n:fast" });
            let y = network.add_node(net, if swap { "n:fast" } else { "n:slow" });
            let f = network.add_node(net, "n:f");
            network.nets[net].driver = p;
            network.nets[net].far_ends = vec![f];
            network.resistor(p, x, 1.0);
            network.resistor(x, y, 1.0);
            network.resistor(y, f, 1.0);
            let (fast, slow) = if swap { (y, x) } else { (x, y) };
            network.ground_cap(fast, 1e-15);
            network.ground_cap(slow, 100e-15);
            // threshold between the two taus
            let reduced = reduce(&network, 10e-15);
            assert_eq!(reduced.eliminated, 1);
            assert!(reduced.network.node_id("n:slow").is_some());
            assert!(reduced.network.node_id("n:fast").is_none());
        }
    }

    // s coupled to quiet nodes
    fn coupled_star(partners: usize) -> Network {
        let mut network = Network::default();
        let net = network.add_net("n");
        let a = network.add_node(net, "n:a");
        let b = network.add_node(net, "n:b");
        let s = network.add_node(net, "n:s");
        network.nets[net].driver = a;
        network.nets[net].far_ends = vec![b];
        network.resistor(a, s, 1.0);
        network.resistor(s, b, 1.0);
        for k in 0..partners {
            let quiet = network.add_net(&format!("q{k}"));
            let node = network.add_node(quiet, &format!("q{k}:0"));
            network.nets[quiet].driver = node;
            network.cap(s, node, 1e-15);
        }
        network
    }

    #[test]
    fn elimination_that_would_add_elements_is_skipped() {
        // one partner: 2 R and 1 C go, 1 R and 2 C come
        assert_eq!(reduce(&coupled_star(1), 1.0).eliminated, 1);
        // three partners: 2 R and 3 C go, 1 R and 6 C would come
        let reduction = reduce(&coupled_star(3), 1.0);
        assert_eq!(reduction.eliminated, 0);
        assert_eq!(reduction.network.element_count(), coupled_star(3).element_count());
    }

    #[test]
    fn node_with_negative_capacitor_is_kept() {
        let mut network = star();
        let s = network.node_id("n:s").unwrap();
        let other = network.add_net("m");
        let m = network.add_node(other, "m:0");
        network.nets[other].driver = m;
        network.cap(s, m, -1e-16);
        let reduced = reduce(&network, 1.0);
        assert_eq!(reduced.eliminated, 0);
    }

    #[test]
    fn coupling_moves_to_neighbours_and_is_conserved() {
        // s between ports a (1 ohm) and b (3 ohm), shares 3/4 and 1/4
        let mut network = coupled_star(1);
        let s = network.node_id("n:s").unwrap();
        network.resistors[1].ohms = 3.0;
        network.ground_cap(s, 2e-15);
        let before = network.total_capacitance(0);
        let reduced = reduce(&network, 1.0);
        assert_eq!(reduced.eliminated, 1);
        let after = reduced.network.total_capacitance(0);
        assert!((after - before).abs() < 1e-27);
        let mut coupling: Vec<f64> = reduced.network.capacitors.iter().filter(|c| c.b.is_some()).map(|c| c.farads).collect();
        coupling.sort_by(f64::total_cmp);
        assert_eq!(coupling.len(), 2);
        assert!((coupling[0] - 0.25e-15).abs() < 1e-27 && (coupling[1] - 0.75e-15).abs() < 1e-27, "{coupling:?}");
    }
}
