use std::collections::BTreeMap;

use crate::network::{Capacitor, Network, NodeId};

const GROUND: NodeId = NodeId::MAX;

// Tiles are eliminated in node order. Number them along the route to keep
// the fill-in to one column of tiles at a time.
pub fn remove(network: &Network) -> Result<Network, String> {
    if !network.nets.iter().any(|net| net.floating) {
        return Ok(network.clone());
    }
    let floating = |node: NodeId| network.nets[network.nodes[node].net].floating;
    for r in &network.resistors {
        if floating(r.a) || floating(r.b) {
            return Err(format!("floating node {} has a resistor", network.nodes[if floating(r.a) { r.a } else { r.b }].name));
        }
    }

    // symmetric capacitance lists
    let mut caps: Vec<BTreeMap<NodeId, f64>> = vec![BTreeMap::new(); network.nodes.len()];
    let mut ground = vec![0.0; network.nodes.len()];
    let mut total = vec![0.0; network.nodes.len()];
    for c in &network.capacitors {
        match c.b {
            None => ground[c.a] += c.farads,
            Some(b) if b == c.a => continue,
            Some(b) => {
                *caps[c.a].entry(b).or_insert(0.0) += c.farads;
                *caps[b].entry(c.a).or_insert(0.0) += c.farads;
                total[b] += c.farads;
            }
        }
        total[c.a] += c.farads;
    }

    // star of each tile
    for tile in (0..network.nodes.len()).filter(|&n| floating(n)) {
        let mut star: Vec<(NodeId, f64)> = caps[tile].iter().map(|(&k, &c)| (k, c)).collect();
        if ground[tile] != 0.0 {
            star.push((GROUND, ground[tile]));
        }
        let tile_total: f64 = star.iter().map(|&(_, c)| c).sum();
        if !(tile_total > 0.0 && tile_total.is_finite()) {
            return Err(format!("floating node {} has total capacitance {tile_total:e} F", network.nodes[tile].name));
        }
        for &(k, c) in &star {
            if k != GROUND {
                caps[k].remove(&tile);
                total[k] -= c;
            }
        }
        caps[tile].clear();
        ground[tile] = 0.0;
        total[tile] = 0.0;

        // mesh
        for (x, &(i, ci)) in star.iter().enumerate() {
            for &(j, cj) in &star[x + 1..] {
                let share = ci * cj / tile_total;
                match (i == GROUND, j == GROUND) {
                    (true, _) => {
                        ground[j] += share;
                        total[j] += share;
                    }
                    (_, true) => {
                        ground[i] += share;
                        total[i] += share;
                    }
                    // A coupling share that changes neither total in double precision is
                    // dropped, because coupling along a row of tiles decays to subnormal
                    // numbers and zero, which the checks refuse. Ground shares are always kept.
                    _ if total[i] + share == total[i] && total[j] + share == total[j] => {}
                    _ => {
                        *caps[i].entry(j).or_insert(0.0) += share;
                        *caps[j].entry(i).or_insert(0.0) += share;
                        total[i] += share;
                        total[j] += share;
                    }
                }
            }
        }
    }

    // renumber what is left
    let mut kept = Network::default();
    let mut renumber = vec![NodeId::MAX; network.nodes.len()];
    let mut net_renumber = vec![usize::MAX; network.nets.len()];
    for (index, net) in network.nets.iter().enumerate().filter(|(_, net)| !net.floating) {
        net_renumber[index] = kept.add_net(&net.name);
    }
    for (node, item) in network.nodes.iter().enumerate() {
        if net_renumber[item.net] != usize::MAX {
            renumber[node] = kept.add_node(net_renumber[item.net], &item.name);
        }
    }
    for (index, net) in network.nets.iter().enumerate().filter(|(_, net)| !net.floating) {
        let target = &mut kept.nets[net_renumber[index]];
        target.driver = renumber[net.driver];
        target.far_ends = net.far_ends.iter().map(|&n| renumber[n]).collect();
    }
    for r in &network.resistors {
        kept.resistor(renumber[r.a], renumber[r.b], r.ohms);
    }
    for node in 0..network.nodes.len() {
        if renumber[node] == NodeId::MAX {
            continue;
        }
        if ground[node] != 0.0 {
            kept.capacitors.push(Capacitor { a: renumber[node], b: None, farads: ground[node] });
        }
        for (&other, &farads) in caps[node].range(node + 1..) {
            kept.capacitors.push(Capacitor { a: renumber[node], b: Some(renumber[other]), farads });
        }
    }
    Ok(kept)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use nalgebra::DMatrix;

    fn victim(sections: usize) -> Network {
        let mut network = Network::default();
        let net = network.add_net("v");
        let mut previous = network.add_node(net, "v:0");
        network.nets[net].driver = previous;
        for k in 1..=sections {
            let node = network.add_node(net, &format!("v:{k}"));
            network.resistor(previous, node, 50.0);
            network.ground_cap(node, 2e-15);
            previous = node;
        }
        network.nets[net].far_ends.push(previous);
        network
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs()
    }

    fn cap_between(network: &Network, a: &str, b: Option<&str>) -> f64 {
        let id = |name: &str| network.nodes.iter().position(|n| n.name == name).unwrap();
        network
            .capacitors
            .iter()
            .filter(|c| match b {
                None => c.b.is_none() && c.a == id(a),
                Some(b) => c.b.is_some() && [c.a, c.b.unwrap()] == [id(a), id(b)] || c.b == Some(id(a)) && c.a == id(b),
            })
            .map(|c| c.farads)
            .sum()
    }

    #[test]
    fn one_tile_by_hand() {
        // tile to v:1 1 fF, to v:2 2 fF and to ground 1 fF
        let mut network = victim(2);
        let tile = network.add_floating("fill_1");
        network.cap(1, tile, 1e-15);
        network.cap(tile, 2, 2e-15);
        network.ground_cap(tile, 1e-15);
        let removed = remove(&network).unwrap();
        assert_eq!(removed.nets.len(), 1);
        assert_eq!(removed.nodes.len(), 3);
        assert!(close(cap_between(&removed, "v:1", Some("v:2")), 0.5e-15));
        assert!(close(cap_between(&removed, "v:1", None), 2e-15 + 0.25e-15));
        assert!(close(cap_between(&removed, "v:2", None), 2e-15 + 0.5e-15));
        assert_eq!(removed.resistors, network.resistors);
    }

    fn schur(network: &Network) -> DMatrix<f64> {
        let count = network.nodes.len();
        let mut c = DMatrix::<f64>::zeros(count, count);
        for cap in &network.capacitors {
            c[(cap.a, cap.a)] += cap.farads;
            if let Some(b) = cap.b {
                c[(b, b)] += cap.farads;
                c[(cap.a, b)] -= cap.farads;
                c[(b, cap.a)] -= cap.farads;
            }
        }
        let kept: Vec<usize> = (0..count).filter(|&n| !network.nets[network.nodes[n].net].floating).collect();
        let gone: Vec<usize> = (0..count).filter(|&n| network.nets[network.nodes[n].net].floating).collect();
        let pick = |rows: &[usize], cols: &[usize]| DMatrix::from_fn(rows.len(), cols.len(), |i, j| c[(rows[i], cols[j])]);
        let inverse = pick(&gone, &gone).try_inverse().unwrap();
        pick(&kept, &kept) - pick(&kept, &gone) * inverse * pick(&gone, &kept)
    }

    #[test]
    fn rows_of_tiles_match_the_schur_complement() {
        // tiles out of row order
        let mut network = victim(6);
        let mut tiles = Vec::new();
        for k in 0..10 {
            tiles.push(network.add_floating(&format!("fill_{k}")));
        }
        for k in 0..5 {
            let (near, far) = (tiles[2 * k], tiles[2 * k + 1]);
            network.cap(1 + k, near, (1.0 + 0.1 * k as f64) * 1e-15);
            network.cap(near, far, 0.3e-15);
            network.ground_cap(near, 0.8e-15);
            network.ground_cap(far, 0.9e-15);
            if k + 1 < 5 {
                network.cap(near, tiles[2 * k + 2], 0.05e-15);
                network.cap(far, tiles[2 * k + 3], 0.04e-15);
            }
        }
        network.cap(6, tiles[9], 0.2e-15);
        let expected = schur(&network);
        let removed = remove(&network).unwrap();
        let got = schur(&removed);
        let worst = (&got - &expected).abs().max();
        assert!(worst < 1e-12 * expected.abs().max(), "{worst:e}");
        assert!(removed.nets.iter().all(|net| !net.floating));
    }

    #[test]
    fn long_row_of_tiles_leaves_no_vanishing_capacitor() {
        // coupling stronger than ground
        let mut network = victim(600);
        let tiles: Vec<NodeId> = (0..600).map(|k| network.add_floating(&format!("fill_{k}"))).collect();
        for k in 0..600 {
            network.cap(k + 1, tiles[k], 0.05e-15);
            network.ground_cap(tiles[k], 0.02e-15);
            if k + 1 < 600 {
                network.cap(tiles[k], tiles[k + 1], 0.09e-15);
            }
        }
        let removed = remove(&network).unwrap();
        let least = removed.capacitors.iter().map(|c| c.farads).fold(f64::INFINITY, f64::min);
        assert!(least > 1e-40, "{least:e}");
        let expected = schur(&network);
        let got = schur(&removed);
        let worst = (&got - &expected).abs().max();
        assert!(worst < 1e-12 * expected.abs().max(), "{worst:e}");
    }

    #[test]
    fn tile_with_a_resistor_or_no_capacitance_fails() {
        let mut network = victim(1);
        let tile = network.add_floating("fill_1");
        let error = remove(&network).unwrap_err();
        assert!(error.contains("fill_1") && error.contains("total capacitance"), "{error}");
        network.cap(tile, 1, 1e-15);
        network.resistor(tile, 1, 10.0);
        let error = remove(&network).unwrap_err();
        assert!(error.contains("fill_1 has a resistor"), "{error}");
    }

    // tiles grounded instead of removed
    pub(crate) fn grounded(network: &Network) -> Network {
        let mut copy = network.clone();
        let floating = |node: NodeId| network.nets[network.nodes[node].net].floating;
        copy.capacitors = Vec::new();
        for c in &network.capacitors {
            match c.b {
                Some(b) if floating(c.a) && !floating(b) => copy.ground_cap(b, c.farads),
                Some(b) if floating(b) && !floating(c.a) => copy.ground_cap(c.a, c.farads),
                _ if floating(c.a) || c.b.is_some_and(floating) => {}
                _ => copy.capacitors.push(c.clone()),
            }
        }
        let tiles: Vec<usize> = (0..network.nets.len()).filter(|&net| network.nets[net].floating).collect();
        for net in tiles {
            copy.nets[net].floating = false;
        }
        let mut flat = Network::default();
        let net = flat.add_net(&network.nets[0].name);
        let mut renumber = vec![usize::MAX; copy.nodes.len()];
        for (node, item) in copy.nodes.iter().enumerate().filter(|(_, item)| item.net == 0) {
            renumber[node] = flat.add_node(net, &item.name);
        }
        flat.nets[net].driver = renumber[copy.nets[0].driver];
        flat.nets[net].far_ends = copy.nets[0].far_ends.iter().map(|&n| renumber[n]).collect();
        for r in &copy.resistors {
            flat.resistor(renumber[r.a], renumber[r.b], r.ohms);
        }
        for c in &copy.capacitors {
            flat.capacitors.push(Capacitor { a: renumber[c.a], b: c.b.map(|b| renumber[b]), farads: c.farads });
        }
        flat
    }

    #[test]
    fn network_without_tiles_is_unchanged_in_value() {
        let network = victim(4);
        let removed = remove(&network).unwrap();
        assert_eq!(removed.resistors, network.resistors);
        assert_eq!(removed.capacitors, network.capacitors);
    }
}
