use std::collections::BTreeMap;
use std::f64::consts::LN_2;

use nalgebra::DVector;

use crate::network::sparse::{self, Factorise, Singular, Symmetric};
use crate::network::{Network, NodeId};

#[derive(Clone, Debug, PartialEq)]
pub struct Transfer {
    pub node: NodeId,
    pub m1: f64,
    pub m2: f64,
}

impl Transfer {
    pub fn elmore(&self) -> f64 {
        -self.m1
    }

    // Alpert, Devgan and Kashyap, RC delay metrics for performance optimization
    pub fn d2m(&self) -> f64 {
        LN_2 * self.m1 * self.m1 / self.m2.sqrt()
    }
}

// first two moments of the current that the victim's step draws out of a
// held neighbour's driver port, so y1 is the coupling between the two nets
#[derive(Clone, Debug, PartialEq)]
pub struct Coupling {
    pub net: usize,
    pub y1: f64,
    pub y2: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Moments {
    // coefficients of s to s^3
    pub admittance: [f64; 3],
    // one a far end
    pub transfers: Vec<Transfer>,
    // one a driven neighbour of the coupled group
    pub coupling: Vec<Coupling>,
}

impl Moments {
    pub fn slowest(&self) -> &Transfer {
        self.transfers.iter().fold(&self.transfers[0], |worst, t| if t.elmore() > worst.elmore() { t } else { worst })
    }
}

#[derive(Clone, Copy, PartialEq)]
enum Terminal {
    Unknown(usize),
    Driven,
    Held,
}

// Every other net of the coupled group is held at 0 V at its driver port, as
// the decks place them.
pub fn moments(network: &Network, net: usize, load: f64) -> Result<Moments, String> {
    moments_with(network, net, load, sparse::sparse)
}

fn moments_with(network: &Network, net: usize, load: f64, factorise: Factorise) -> Result<Moments, String> {
    let item = network.nets.get(net).ok_or_else(|| format!("no net {net} in a network of {} nets", network.nets.len()))?;
    let name = &item.name;
    if item.floating {
        return Err(format!("net {name} is a floating tile and has no driver port"));
    }
    if item.driver >= network.nodes.len() {
        return Err(format!("net {name} has no driver port"));
    }
    if item.far_ends.is_empty() {
        return Err(format!("net {name} has no far end"));
    }
    if !(load >= 0.0 && load.is_finite()) {
        return Err(format!("net {name}: far-end load {load:e} F is not a capacitance"));
    }
    let driver = item.driver;

    // terminals of the coupled group
    let group = crate::network::coupled_groups(network).into_iter().find(|g| g.contains(&net)).unwrap_or_else(|| vec![net]);
    let mut terminal = vec![Terminal::Held; network.nodes.len()];
    let mut unknowns = Vec::new();
    for &member in &group {
        for node in network.net_nodes(member) {
            terminal[node] = if node == driver {
                Terminal::Driven
            } else if !network.nets[member].floating && node == network.nets[member].driver {
                Terminal::Held
            } else {
                unknowns.push(node);
                Terminal::Unknown(unknowns.len() - 1)
            };
        }
    }
    let inside = |node: NodeId| group.contains(&network.nodes[node].net);
    reached(network, &group, &terminal, name)?;

    // conductances
    let size = unknowns.len();
    let mut g = Symmetric::new(size);
    let mut driven = DVector::<f64>::zeros(size);
    let mut at_driver: Vec<(Terminal, f64)> = Vec::new();
    for r in network.resistors.iter().filter(|r| inside(r.a)) {
        let conductance = 1.0 / r.ohms;
        if !conductance.is_finite() || conductance == 0.0 {
            return Err(format!("net {name}: resistor {} to {} of {:e} ohm", network.nodes[r.a].name, network.nodes[r.b].name, r.ohms));
        }
        stamp(&mut g, &mut driven, &mut at_driver, terminal[r.a], terminal[r.b], conductance);
    }

    // capacitances, far-end loads included
    let mut c = Symmetric::new(size);
    let mut coupled = DVector::<f64>::zeros(size);
    let mut caps_at_driver: Vec<(Terminal, f64)> = Vec::new();
    let loads = item.far_ends.iter().map(|&far| (far, None, load));
    let caps = network.capacitors.iter().filter(|cap| inside(cap.a) || cap.b.is_some_and(inside)).map(|cap| (cap.a, cap.b, cap.farads));
    for (a, b, farads) in caps.chain(loads) {
        if !farads.is_finite() {
            return Err(format!("net {name}: capacitor at {} of {farads:e} F", network.nodes[a].name));
        }
        let side = |node: Option<NodeId>| node.map_or(Terminal::Held, |n| terminal[n]);
        stamp(&mut c, &mut coupled, &mut caps_at_driver, side(Some(a)), side(b), farads);
    }

    // repeated solves with one factorisation
    let singular = || format!("net {name}: the conductance matrix of its coupled group is singular");
    let solve = factorise(&g).map_err(|error| match error {
        Singular::Unreached(i) => format!("net {name}: node {} has no resistive path to a driver port", network.nodes[unknowns[i]].name),
        Singular::Pivot => singular(),
    })?;
    let mut solves = vec![solve(&driven)];
    for k in 1..=3 {
        let mut rhs = -c.multiply(&solves[k - 1]);
        if k == 1 {
            rhs += &coupled;
        }
        solves.push(solve(&rhs));
    }
    if solves.iter().any(|x| x.iter().any(|v| !v.is_finite())) {
        return Err(singular());
    }

    // driving-point admittance
    let voltage = |side: Terminal, k: usize| match side {
        Terminal::Unknown(i) => solves[k][i],
        Terminal::Driven => f64::from(k == 0),
        Terminal::Held => 0.0,
    };
    let mut admittance = [0.0; 3];
    for (index, y) in admittance.iter_mut().enumerate() {
        let k = index + 1;
        *y = at_driver.iter().map(|&(side, conductance)| -conductance * voltage(side, k)).sum::<f64>()
            + caps_at_driver.iter().map(|&(side, farads)| farads * (f64::from(k == 1) - voltage(side, k - 1))).sum::<f64>();
    }

    // far-end transfers
    let mut transfers = Vec::new();
    for &far in &item.far_ends {
        let Terminal::Unknown(i) = terminal[far] else {
            return Err(format!("net {name}: far end {} is a driver port", network.nodes[far].name));
        };
        let transfer = Transfer { node: far, m1: solves[1][i], m2: solves[2][i] };
        if !(transfer.m1 < 0.0 && transfer.m2 > 0.0) {
            return Err(format!("net {name}: far end {} has m1 {:e} s and m2 {:e} s^2, which give no delay", network.nodes[far].name, transfer.m1, transfer.m2));
        }
        transfers.push(transfer);
    }

    // transfer admittance to each held neighbour port
    let mut coupling = Vec::new();
    for &member in group.iter().filter(|&&m| m != net && !network.nets[m].floating) {
        let port = network.nets[member].driver;
        let mut moment = [0.0; 2];
        for r in network.resistors.iter().filter(|r| (r.a == port) != (r.b == port)) {
            let other = if r.a == port { r.b } else { r.a };
            for (k, value) in moment.iter_mut().enumerate() {
                *value += voltage(terminal[other], k + 1) / r.ohms;
            }
        }
        for cap in network.capacitors.iter().filter(|cap| (cap.a == port) != (cap.b == Some(port))) {
            let other = if cap.a == port { cap.b } else { Some(cap.a) };
            let side = other.map_or(Terminal::Held, |n| terminal[n]);
            for (k, value) in moment.iter_mut().enumerate() {
                *value += cap.farads * voltage(side, k);
            }
        }
        coupling.push(Coupling { net: member, y1: moment[0], y2: moment[1] });
    }
    Ok(Moments { admittance, transfers, coupling })
}

// held nodes stamp as ground
fn stamp(matrix: &mut Symmetric, driven: &mut DVector<f64>, at_driver: &mut Vec<(Terminal, f64)>, a: Terminal, b: Terminal, value: f64) {
    match (a, b) {
        (Terminal::Unknown(i), Terminal::Unknown(j)) => matrix.between(i, j, value),
        (Terminal::Unknown(i), far) | (far, Terminal::Unknown(i)) => {
            matrix.to_fixed(i, value);
            if far == Terminal::Driven {
                driven[i] += value;
            }
        }
        _ => {}
    }
    for (near, far) in [(a, b), (b, a)] {
        if near == Terminal::Driven {
            at_driver.push((far, value));
        }
    }
}

fn reached(network: &Network, group: &[usize], terminal: &[Terminal], name: &str) -> Result<(), String> {
    let adjacency = network.resistive_neighbours();
    let mut seen = vec![false; network.nodes.len()];
    let mut stack: Vec<NodeId> = (0..network.nodes.len()).filter(|&n| group.contains(&network.nodes[n].net) && !matches!(terminal[n], Terminal::Unknown(_))).collect();
    for &n in &stack {
        seen[n] = true;
    }
    while let Some(n) = stack.pop() {
        for &m in &adjacency[n] {
            if !seen[m] {
                seen[m] = true;
                stack.push(m);
            }
        }
    }
    let lost: BTreeMap<&str, &str> = (0..network.nodes.len())
        .filter(|&n| matches!(terminal[n], Terminal::Unknown(_)) && !seen[n])
        .map(|n| (network.nodes[n].name.as_str(), network.nets[network.nodes[n].net].name.as_str()))
        .collect();
    match lost.iter().next() {
        None => Ok(()),
        Some((node, owner)) => Err(format!("net {name}: node {node} of net {owner} has no resistive path to a driver port ({} such nodes)", lost.len())),
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::common::cases::Case;
    use crate::network::ladder::PerMicron;

    fn close(value: f64, expected: f64) -> bool {
        ((value - expected) / expected).abs() < 1e-9
    }

    fn chain(network: &mut Network, name: &str, sections: usize, ohms: f64, farads: f64) -> Vec<NodeId> {
        let net = network.add_net(name);
        let mut nodes = vec![network.add_node(net, &format!("{name}:0"))];
        for k in 1..=sections {
            let node = network.add_node(net, &format!("{name}:{k}"));
            network.resistor(nodes[k - 1], node, ohms);
            network.ground_cap(node, farads);
            nodes.push(node);
        }
        network.nets[net].driver = nodes[0];
        network.nets[net].far_ends.push(nodes[sections]);
        nodes
    }

    pub(crate) fn table_case(name: &str) -> Case {
        let table = crate::common::cases::load(std::path::Path::new("tests/cases/cases.toml")).unwrap();
        table.cases.into_iter().find(|c| c.name == name).unwrap()
    }

    #[test]
    fn y1_is_the_total_capacitance_with_the_load() {
        let mut network = Network::default();
        let v = chain(&mut network, "v", 4, 300.0, 10e-15);
        let n = chain(&mut network, "n", 4, 500.0, 8e-15);
        network.ground_cap(v[0], 3e-15);
        network.cap(v[1], v[3], 5e-15);
        network.cap(v[2], v[0], 4e-15);
        network.cap(v[2], n[2], 6e-15);
        network.cap(n[0], v[3], 2e-15);
        network.cap(v[4], n[4], 9e-15);
        let load = 7e-15;
        let y1 = moments(&network, 0, load).unwrap().admittance[0];
        let total = network.total_capacitance(0) + load;
        assert!((total - 67e-15).abs() < 1e-27, "{total:e}");
        assert!(close(y1, total), "y1 {y1:e} F against {total:e} F");
    }

    #[test]
    fn uniform_ladder_elmore_is_the_closed_form_sum() {
        let case = table_case("ladder_m1_l2000");
        let unit = PerMicron { ohms: 0.893, farads: 0.121e-15 };
        let load = case.load_ff * 1e-15;
        for sections in [1, 8, 32] {
            let network = crate::network::ladder::build(&case, &[unit], sections).unwrap();
            let r = unit.ohms * case.length_um / sections as f64;
            let c = unit.farads * case.length_um / sections as f64;
            // c at each inner node and c/2 at the far end give n^2 r c / 2
            let n = sections as f64;
            let hand = n * n * r * c / 2.0 + n * r * load;
            let elmore = moments(&network, 0, load).unwrap().transfers[0].elmore();
            assert!(close(elmore, hand), "{sections} sections: Elmore {elmore:e} s against {hand:e} s");
        }
    }

    #[test]
    fn one_pi_section_by_hand() {
        // Y(s) = s c1 + s c / (1 + s r c) and H(s) = 1 / (1 + s r c), c = c2 + load
        let mut network = Network::default();
        let nodes = chain(&mut network, "w", 1, 1000.0, 30e-15);
        network.ground_cap(nodes[0], 20e-15);
        let result = moments(&network, 0, 10e-15).unwrap();
        let (r, c, c1) = (1000.0, 40e-15, 20e-15);
        let [y1, y2, y3] = result.admittance;
        assert!(close(y1, c1 + c), "y1 {y1:e}");
        assert!(close(y2, -r * c * c), "y2 {y2:e}");
        assert!(close(y3, r * r * c * c * c), "y3 {y3:e}");
        let far = &result.transfers[0];
        assert!(close(far.m1, -r * c), "m1 {:e}", far.m1);
        assert!(close(far.m2, r * r * c * c), "m2 {:e}", far.m2);
        assert!(close(far.d2m(), LN_2 * r * c), "D2M {:e}", far.d2m());
    }

    #[test]
    fn capacitor_to_the_nets_own_driver_node() {
        // H(s) = (1 + s r cd) / (1 + s r (c + cd)), Y(s) = (1 + s r cd) s c / (1 + s r (c + cd))
        let (r, c, cd) = (1000.0, 10e-15, 30e-15);
        for reversed in [false, true] {
            let mut network = Network::default();
            let nodes = chain(&mut network, "w", 1, r, c);
            let (a, b) = if reversed { (nodes[0], nodes[1]) } else { (nodes[1], nodes[0]) };
            network.cap(a, b, cd);
            let result = moments(&network, 0, 0.0).unwrap();
            let [y1, y2, y3] = result.admittance;
            assert!(close(result.transfers[0].m1, -r * c), "reversed {reversed}: m1 {:e}", result.transfers[0].m1);
            assert!(close(result.transfers[0].m2, r * r * c * (c + cd)), "reversed {reversed}: m2 {:e}", result.transfers[0].m2);
            assert!(close(y1, c), "reversed {reversed}: y1 {y1:e}");
            assert!(close(y2, -r * c * c), "reversed {reversed}: y2 {y2:e}");
            assert!(close(y3, r * r * c * c * (c + cd)), "reversed {reversed}: y3 {y3:e}");
        }
    }

    #[test]
    fn coupling_moments_by_hand_at_either_end_of_the_neighbour() {
        let (r1, r2, cg, cn, cc) = (1786.0, 2500.0, 60e-15, 160e-15, 100e-15);

        // cc at the neighbour's held port: the victim sees it as ground
        let mut network = Network::default();
        let v = chain(&mut network, "v", 1, r1, cg);
        let n = chain(&mut network, "n", 1, r2, cn);
        network.cap(v[1], n[0], cc);
        let result = moments(&network, 0, 0.0).unwrap();
        assert_eq!(result.coupling.len(), 1);
        let coupling = &result.coupling[0];
        assert_eq!(coupling.net, 1);
        assert!(close(coupling.y1, cc), "y1 {:e}", coupling.y1);
        assert!(close(coupling.y2, -r1 * cc * (cg + cc)), "y2 {:e}", coupling.y2);

        // cc at the neighbour's far end: the current comes through r2
        let mut network = Network::default();
        let v = chain(&mut network, "v", 1, r1, cg);
        let n = chain(&mut network, "n", 1, r2, cn);
        network.cap(n[1], v[1], cc);
        let coupling = &moments(&network, 0, 0.0).unwrap().coupling[0];
        assert!(close(coupling.y1, cc), "y1 {:e}", coupling.y1);
        let y2 = -cc * (r1 * (cg + cc) + r2 * (cn + cc));
        assert!(close(coupling.y2, y2), "y2 {:e} against {y2:e}", coupling.y2);

        // the neighbour's own moments see the victim held
        let other = &moments(&network, 1, 0.0).unwrap().coupling[0];
        assert_eq!(other.net, 0);
        assert!(close(other.y1, cc) && close(other.y2, y2), "{other:?}");
    }

    #[test]
    fn net_without_neighbours_has_no_coupling_moments() {
        let mut network = Network::default();
        chain(&mut network, "v", 3, 100.0, 1e-15);
        chain(&mut network, "n", 3, 100.0, 1e-15);
        assert!(moments(&network, 0, 1e-15).unwrap().coupling.is_empty());
    }

    #[test]
    fn held_neighbour_by_hand_against_grounded() {
        // victim d -r1- v with cg to ground and cc to the neighbour's far end n, neighbour h -r2- n held at h
        let (r1, r2, cg, cc) = (1786.0, 1786.0, 60e-15, 100e-15);
        let mut held = Network::default();
        let v = chain(&mut held, "v", 1, r1, cg);
        let n = chain(&mut held, "n", 1, r2, 160e-15);
        held.cap(v[1], n[1], cc);
        let mut grounded = Network::default();
        let w = chain(&mut grounded, "v", 1, r1, cg);
        grounded.ground_cap(w[1], cc);

        let held = moments(&held, 0, 0.0).unwrap().transfers[0].clone();
        let grounded = moments(&grounded, 0, 0.0).unwrap().transfers[0].clone();
        let m1 = -r1 * (cg + cc);
        assert!(close(held.m1, m1) && close(grounded.m1, m1), "m1 {:e} held, {:e} grounded, {m1:e} by hand", held.m1, grounded.m1);
        let m2_grounded = m1 * m1;
        let m2_held = m2_grounded + r1 * r2 * cc * cc;
        assert!(close(grounded.m2, m2_grounded), "grounded m2 {:e} against {m2_grounded:e}", grounded.m2);
        assert!(close(held.m2, m2_held), "held m2 {:e} against {m2_held:e}", held.m2);
        assert!(held.d2m() < grounded.d2m());
    }

    #[test]
    fn slowest_far_end_in_either_order() {
        for swap in [false, true] {
            let mut network = Network::default();
            let nodes = chain(&mut network, "w", 2, 100.0, 10e-15);
            let branch = network.add_node(0, "w:branch");
            network.resistor(nodes[1], branch, 500.0);
            network.ground_cap(branch, 10e-15);
            network.nets[0].far_ends = if swap { vec![branch, nodes[2]] } else { vec![nodes[2], branch] };
            let result = moments(&network, 0, 1e-15).unwrap();
            assert_eq!(result.slowest().node, branch, "swap {swap}");
            assert_eq!(result.transfers.len(), 2);
        }
    }

    #[test]
    fn unreached_node_fails_naming_net_and_node() {
        let mut network = Network::default();
        chain(&mut network, "v", 2, 100.0, 10e-15);
        let lost = network.add_node(0, "v:lost");
        network.ground_cap(lost, 1e-15);
        let error = moments(&network, 0, 0.0).unwrap_err();
        assert!(error.contains("net v") && error.contains("v:lost"), "{error}");

        let mut network = Network::default();
        let v = chain(&mut network, "v", 2, 100.0, 10e-15);
        let n = chain(&mut network, "n", 2, 100.0, 10e-15);
        network.resistors.retain(|r| r.b != n[1]);
        network.cap(v[2], n[2], 1e-15);
        let error = moments(&network, 0, 0.0).unwrap_err();
        assert!(error.contains("net v") && error.contains("n:1 of net n"), "{error}");

        let mut network = Network::default();
        let v = chain(&mut network, "v", 2, 100.0, 10e-15);
        let tile = network.add_floating("fill_7");
        network.cap(v[1], tile, 1e-15);
        let error = moments(&network, 0, 0.0).unwrap_err();
        assert!(error.contains("net v") && error.contains("fill_7"), "{error}");
    }

    #[test]
    fn cancelling_resistors_leave_a_singular_matrix() {
        let mut network = Network::default();
        let nodes = chain(&mut network, "v", 2, 100.0, 10e-15);
        network.resistor(nodes[0], nodes[1], -100.0);
        let error = moments(&network, 0, 0.0).unwrap_err();
        assert!(error.contains("net v") && error.contains("singular"), "{error}");
    }

    #[test]
    fn garbled_networks_fail() {
        let mut base = Network::default();
        chain(&mut base, "v", 2, 100.0, 10e-15);
        assert!(moments(&base, 1, 0.0).unwrap_err().contains("no net 1"));
        for load in [f64::NAN, -1e-15, f64::INFINITY] {
            assert!(moments(&base, 0, load).unwrap_err().contains("load"), "{load}");
        }
        let mut network = base.clone();
        network.nets[0].driver = usize::MAX;
        assert!(moments(&network, 0, 0.0).unwrap_err().contains("no driver"));
        let mut network = base.clone();
        network.nets[0].far_ends.clear();
        assert!(moments(&network, 0, 0.0).unwrap_err().contains("no far end"));
        let mut network = base.clone();
        network.nets[0].far_ends = vec![network.nets[0].driver];
        assert!(moments(&network, 0, 0.0).unwrap_err().contains("far end v:0 is a driver port"));
        let mut network = base.clone();
        network.resistors[0].ohms = 0.0;
        assert!(moments(&network, 0, 0.0).unwrap_err().contains("resistor v:0 to v:1"));
        let mut network = base.clone();
        network.capacitors[0].farads = f64::NAN;
        assert!(moments(&network, 0, 0.0).unwrap_err().contains("capacitor at v:1"));
    }

    #[test]
    fn net_without_capacitance_has_no_delay() {
        let mut network = Network::default();
        chain(&mut network, "v", 2, 100.0, 0.0);
        let error = moments(&network, 0, 0.0).unwrap_err();
        assert!(error.contains("v:2") && error.contains("no delay"), "{error}");
        assert!(moments(&network, 0, 1e-21).is_ok());
    }

    fn relative(value: f64, reference: f64) -> f64 {
        ((value - reference) / reference).abs()
    }

    #[test]
    fn sparse_and_dense_agree_on_a_coupled_loop() {
        let mut network = Network::default();
        let v = chain(&mut network, "v", 6, 120.0, 9e-15);
        let n = chain(&mut network, "n", 4, 310.0, 7e-15);
        network.resistor(v[2], v[5], 45.0);
        network.resistor(v[1], v[4], 260.0);
        let branch = network.add_node(0, "v:branch");
        network.resistor(v[3], branch, 700.0);
        network.ground_cap(branch, 4e-15);
        network.nets[0].far_ends.push(branch);
        network.cap(v[2], n[3], 6e-15);
        network.cap(v[5], n[1], 3e-15);
        network.cap(v[0], n[2], 2e-15);
        network.cap(v[1], v[4], 1e-15);

        let sparse = moments_with(&network, 0, 5e-15, sparse::sparse).unwrap();
        let dense = moments_with(&network, 0, 5e-15, sparse::dense).unwrap();
        for k in 0..3 {
            let error = relative(sparse.admittance[k], dense.admittance[k]);
            assert!(error < 1e-9, "y{}: {:e} against {:e}", k + 1, sparse.admittance[k], dense.admittance[k]);
        }
        assert_eq!(sparse.transfers.len(), 2);
        for (s, d) in sparse.transfers.iter().zip(&dense.transfers) {
            assert_eq!(s.node, d.node);
            assert!(relative(s.m1, d.m1) < 1e-9 && relative(s.m2, d.m2) < 1e-9, "{}: {s:?} against {d:?}", network.nodes[s.node].name);
        }
        assert_eq!(sparse.coupling.len(), 1);
        for (s, d) in sparse.coupling.iter().zip(&dense.coupling) {
            assert!(s.net == d.net && relative(s.y1, d.y1) < 1e-9 && relative(s.y2, d.y2) < 1e-9, "{s:?} against {d:?}");
        }

        let far_ends = network.nets[0].far_ends.clone();
        for (from, to) in [(v[0], far_ends[0]), (v[0], far_ends[1]), (far_ends[1], v[0]), (v[3], v[5])] {
            let sparse = network.dc_resistance_with(from, to, sparse::sparse).unwrap();
            let dense = network.dc_resistance_with(from, to, sparse::dense).unwrap();
            assert!(relative(sparse, dense) < 1e-9, "{from} to {to}: {sparse:e} against {dense:e} ohm");
        }
    }

    #[test]
    fn node_off_every_resistor_fails_the_dc_resistance() {
        for first in [true, false] {
            let mut network = Network::default();
            let net = network.add_net("v");
            let lost = if first { Some(network.add_node(net, "v:lost")) } else { None };
            let nodes: Vec<NodeId> = (0..3).map(|k| network.add_node(net, &format!("v:{k}"))).collect();
            let lost = lost.unwrap_or_else(|| network.add_node(net, "v:lost"));
            network.resistor(nodes[0], nodes[1], 100.0);
            network.resistor(nodes[1], nodes[2], 100.0);
            network.ground_cap(lost, 1e-15);
            for factorise in [sparse::sparse, sparse::dense] {
                assert!(network.dc_resistance_with(nodes[0], nodes[2], factorise).is_err(), "lost first {first}");
            }
            let error = network.dc_resistance(nodes[0], nodes[2]).unwrap_err();
            assert!(error.contains("net v") && error.contains("node v:lost has no resistive path to v:0"), "{error}");
            let error = network.dc_resistance(nodes[0], lost).unwrap_err();
            assert_eq!(error, "net v has no resistive path from v:0 to v:lost");
        }
    }

    #[test]
    fn dc_resistance_to_another_net_fails() {
        let mut network = Network::default();
        let v = chain(&mut network, "v", 2, 100.0, 1e-15);
        let n = chain(&mut network, "n", 2, 100.0, 1e-15);
        let error = network.dc_resistance(v[0], n[2]).unwrap_err();
        assert!(error.contains("net v") && error.contains("n:2"), "{error}");
    }

    #[test]
    fn cancelling_resistors_fail_the_dc_resistance() {
        let mut network = Network::default();
        let nodes = chain(&mut network, "v", 2, 100.0, 10e-15);
        network.resistor(nodes[0], nodes[1], -100.0);
        let error = network.dc_resistance(nodes[0], nodes[2]).unwrap_err();
        assert!(error.contains("net v") && error.contains("singular"), "{error}");
        assert!(network.dc_resistance_with(nodes[0], nodes[2], sparse::dense).is_err());
    }
}
