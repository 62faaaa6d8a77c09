use crate::network::Network;
use crate::network::ticer::Reduction;

pub const CAP_LIMIT_PPM: f64 = 1.0;
pub const DC_LIMIT_PPM: f64 = 1.0;

#[derive(Clone, Debug, Default)]
pub struct CheckResult {
    pub nonpositive: usize,
    pub cap_ppm: f64,
    pub dc_ppm: f64,
    pub grown_nets: usize,
    pub failures: Vec<String>,
}

fn ppm(reference: f64, reduced: f64) -> f64 {
    if reference == 0.0 {
        if reduced == 0.0 { 0.0 } else { f64::INFINITY }
    } else {
        ((reduced - reference) / reference).abs() * 1e6
    }
}

pub fn check(reference: &Network, reduction: &Reduction) -> Result<CheckResult, String> {
    let reduced = &reduction.network;
    let mut result = CheckResult::default();

    // created elements
    for element in reduction.nonpositive() {
        result.nonpositive += 1;
        result.failures.push(format!("created {} between {} and {} is {:e}, not above zero", element.kind, element.a, element.b, element.value));
    }

    // totals and port resistances
    for (index, net) in reference.nets.iter().enumerate() {
        let error = ppm(reference.total_capacitance(index), reduced.total_capacitance(index));
        if !(error <= CAP_LIMIT_PPM) {
            result.failures.push(format!("net {}: total capacitance moved {error:.3e} ppm", net.name));
        }
        result.cap_ppm = worst(result.cap_ppm, error);

        let ports: Vec<usize> = std::iter::once(net.driver).chain(net.far_ends.iter().copied()).collect();
        let reduced_net = &reduced.nets[index];
        let reduced_ports: Vec<usize> = std::iter::once(reduced_net.driver).chain(reduced_net.far_ends.iter().copied()).collect();
        for x in 0..ports.len() {
            for y in x + 1..ports.len() {
                let before = reference.dc_resistance(ports[x], ports[y])?;
                let after = reduced.dc_resistance(reduced_ports[x], reduced_ports[y])?;
                let error = ppm(before, after);
                if !(error <= DC_LIMIT_PPM) {
                    result.failures.push(format!(
                        "net {}: DC resistance {} to {} moved {error:.3e} ppm",
                        net.name, reference.nodes[ports[x]].name, reference.nodes[ports[y]].name
                    ));
                }
                result.dc_ppm = worst(result.dc_ppm, error);
            }
        }
    }

    // Coupled routes are sized as one group, because they are written as one
    // subcircuit.
    for group in crate::network::coupled_groups(reference) {
        let before = group_elements(reference, &group);
        let after = group_elements(reduced, &group);
        if after > before {
            result.grown_nets += 1;
            result.failures.push(format!("routes of net {}: {after} elements after reduction, {before} before", reference.nets[group[0]].name));
        }
    }
    Ok(result)
}

// A NaN is the worst of all, because f64::max would drop it.
pub fn worst(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() { f64::NAN } else { a.max(b) }
}

// each coupling capacitor once
pub fn group_elements(network: &Network, group: &[usize]) -> usize {
    let inside = |node: usize| group.contains(&network.nodes[node].net);
    let resistors = network.resistors.iter().filter(|r| inside(r.a)).count();
    let capacitors = network.capacitors.iter().filter(|c| inside(c.a) || c.b.is_some_and(inside)).count();
    resistors + capacitors
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::network::ticer::{reduce, Created};

    fn chain() -> Network {
        let mut network = Network::default();
        let net = network.add_net("n");
        let ids: Vec<_> = (0..4).map(|k| network.add_node(net, &format!("n:{k}"))).collect();
        network.nets[net].driver = ids[0];
        network.nets[net].far_ends = vec![ids[3]];
        for k in 0..3 {
            network.resistor(ids[k], ids[k + 1], 10.0);
            network.ground_cap(ids[k + 1], 1e-15);
        }
        network
    }

    #[test]
    fn clean_reduction_passes() {
        let reference = chain();
        let reduction = reduce(&reference, 1.0);
        let result = check(&reference, &reduction).unwrap();
        assert!(result.failures.is_empty(), "{:?}", result.failures);
        assert!(result.cap_ppm < 1e-6 && result.dc_ppm < 1e-6);
    }

    #[test]
    fn capacitance_just_past_limit_fails() {
        let reference = chain();
        for (scale, fails) in [(1.0 + 0.9e-6, false), (1.0 + 1.1e-6, true)] {
            let mut reduction = reduce(&reference, 1.0);
            for c in &mut reduction.network.capacitors {
                c.farads *= scale;
            }
            let result = check(&reference, &reduction).unwrap();
            assert_eq!(result.failures.iter().any(|f| f.contains("total capacitance")), fails, "scale {scale}");
        }
    }

    #[test]
    fn resistance_just_past_limit_fails() {
        let reference = chain();
        for (scale, fails) in [(1.0 - 0.9e-6, false), (1.0 - 1.1e-6, true)] {
            let mut reduction = reduce(&reference, 1.0);
            for r in &mut reduction.network.resistors {
                r.ohms *= scale;
            }
            let result = check(&reference, &reduction).unwrap();
            assert_eq!(result.failures.iter().any(|f| f.contains("DC resistance")), fails, "scale {scale}");
        }
    }

    #[test]
    fn zero_and_negative_created_elements_are_named() {
        let reference = chain();
        let mut reduction = reduce(&reference, 1.0);
        reduction.created.push(Created { kind: 'R', a: "n:0".into(), b: "n:3".into(), value: -5.0 });
        reduction.created.push(Created { kind: 'C', a: "n:3".into(), b: "0".into(), value: 0.0 });
        let result = check(&reference, &reduction).unwrap();
        assert_eq!(result.nonpositive, 2);
        assert!(result.failures.iter().any(|f| f.contains("created R between n:0 and n:3")));
    }

    #[test]
    fn worst_error_is_kept_in_either_order() {
        assert_eq!(worst(0.2, 0.7), 0.7);
        assert_eq!(worst(0.7, 0.2), 0.7);
        assert!(worst(f64::NAN, 0.1).is_nan());
        assert!(worst(0.1, f64::NAN).is_nan());
    }

    #[test]
    fn worst_net_sets_the_figure_in_either_order() {
        for first_worse in [true, false] {
            let mut reference = Network::default();
            for name in ["a", "b"] {
                let net = reference.add_net(name);
                let p = reference.add_node(net, &format!("{name}:0"));
                let m = reference.add_node(net, &format!("{name}:1"));
                let f = reference.add_node(net, &format!("{name}:2"));
                reference.nets[net].driver = p;
                reference.nets[net].far_ends = vec![f];
                reference.resistor(p, m, 10.0);
                reference.resistor(m, f, 10.0);
                reference.ground_cap(m, 1e-15);
            }
            let mut reduction = reduce(&reference, 1.0);
            let (bad, mild) = if first_worse { (0, 1) } else { (1, 0) };
            for c in &mut reduction.network.capacitors {
                let net = reduction.network.nodes[c.a].net;
                c.farads *= if net == bad { 1.0 + 5e-6 } else if net == mild { 1.0 + 2e-6 } else { 1.0 };
            }
            let result = check(&reference, &reduction).unwrap();
            assert!((result.cap_ppm - 5.0).abs() < 1e-3, "{}", result.cap_ppm);
        }
    }

    #[test]
    fn coupled_routes_are_sized_together() {
        let mut reference = Network::default();
        let v = reference.add_net("v");
        let a = reference.add_node(v, "v:a");
        let b = reference.add_node(v, "v:b");
        reference.nets[v].driver = a;
        reference.nets[v].far_ends = vec![b];
        let q = reference.add_net("q");
        let c = reference.add_node(q, "q:c");
        reference.nets[q].driver = c;
        reference.resistor(a, b, 2.0);
        reference.resistor(a, b, 2.0);
        reference.cap(b, c, 1e-15);

        // v loses a resistor and q gains a capacitor, 3 elements either way
        let mut network = reference.clone();
        network.resistors = vec![crate::network::Resistor { a, b, ohms: 1.0 }];
        network.capacitors = vec![crate::network::Capacitor { a: b, b: Some(c), farads: 0.5e-15 }, crate::network::Capacitor { a, b: Some(c), farads: 0.5e-15 }];
        let reduction = crate::network::ticer::Reduction { network: network.clone(), created: Vec::new(), eliminated: 0 };
        assert_eq!(check(&reference, &reduction).unwrap().grown_nets, 0);
        network.ground_cap(c, 1e-18);
        let reduction = crate::network::ticer::Reduction { network, created: Vec::new(), eliminated: 0 };
        let result = check(&reference, &reduction).unwrap();
        assert_eq!(result.grown_nets, 1);
        assert!(result.failures.iter().any(|f| f.contains("routes of net v: 4 elements after reduction, 3 before")), "{:?}", result.failures);
    }

    #[test]
    fn net_that_grew_is_named() {
        let reference = chain();
        let mut reduction = reduce(&reference, 0.0);
        let result = check(&reference, &reduction).unwrap();
        assert_eq!(result.grown_nets, 0, "a net left as it was has not grown");
        let far = reduction.network.nets[0].far_ends[0];
        reduction.network.ground_cap(far, 0.0);
        let result = check(&reference, &reduction).unwrap();
        assert_eq!(result.grown_nets, 1);
        assert!(result.failures.iter().any(|f| f.contains("elements after reduction")));
    }
}
