use crate::network::{coupled_groups, Network};

pub fn node_name(network: &Network, node: usize) -> String {
    network.nodes[node].name.replace(':', "_")
}

pub fn subckt_name(net: &str) -> String {
    format!("route_{}", net.replace(':', "_"))
}

// each net's driver, then far ends
pub fn ports(network: &Network, group: &[usize]) -> Vec<usize> {
    let mut list = Vec::new();
    for &net in group.iter().filter(|&&net| !network.nets[net].floating) {
        list.push(network.nets[net].driver);
        list.extend(network.nets[net].far_ends.iter().copied());
    }
    list
}

// neighbours quiet, far ends open
pub fn instance_nodes(network: &Network, driver: &str, far: &[String], quiet: &str, open: &str) -> Vec<String> {
    let group = coupled_groups(network).into_iter().find(|g| g.contains(&0)).unwrap_or_default();
    let mut nodes = Vec::new();
    for net in group {
        let item = &network.nets[net];
        if item.floating {
            continue;
        }
        if net == 0 {
            nodes.push(driver.to_string());
            nodes.extend(far.iter().cloned());
        } else {
            nodes.push(quiet.to_string());
            nodes.extend(item.far_ends.iter().map(|&n| format!("{open}_{}", node_name(network, n))));
        }
    }
    nodes
}

// Coupled routes share one subcircuit so that each coupling capacitor appears once when
// several routes are placed together.
pub fn write_group(network: &Network, group: &[usize]) -> String {
    let mut text = String::new();
    let port_names: Vec<String> = ports(network, group).iter().map(|&n| node_name(network, n)).collect();
    text.push_str(&format!(".subckt {} {}\n", subckt_name(&network.nets[group[0]].name), port_names.join(" ")));
    let inside = |node: usize| group.contains(&network.nodes[node].net);
    let mut count = 0;
    for r in network.resistors.iter().filter(|r| inside(r.a)) {
        count += 1;
        text.push_str(&format!("R{count} {} {} {:.12e}\n", node_name(network, r.a), node_name(network, r.b), r.ohms));
    }
    count = 0;
    for c in network.capacitors.iter().filter(|c| inside(c.a)) {
        count += 1;
        let other = c.b.map(|b| node_name(network, b)).unwrap_or_else(|| "0".into());
        text.push_str(&format!("C{count} {} {other} {:.12e}\n", node_name(network, c.a), c.farads));
    }
    text.push_str(".ends\n");
    text
}

pub fn write_all(network: &Network) -> String {
    coupled_groups(network).iter().map(|group| write_group(network, group)).collect::<Vec<_>>().join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair() -> Network {
        // 100 fF to ground and between
        let mut network = Network::default();
        for name in ["v", "n"] {
            let net = network.add_net(name);
            let d = network.add_node(net, &format!("{name}:0"));
            let f = network.add_node(net, &format!("{name}:1"));
            network.nets[net].driver = d;
            network.nets[net].far_ends = vec![f];
            network.resistor(d, f, 100.0);
            network.ground_cap(f, 100e-15);
        }
        network.cap(1, 3, 100e-15);
        network
    }

    #[test]
    fn coupled_routes_share_one_subckt_with_each_capacitor_once() {
        let text = write_all(&pair());
        assert_eq!(text.matches(".subckt").count(), 1);
        assert!(text.starts_with(".subckt route_v v_0 v_1 n_0 n_1\n"), "{text}");
        // 100 fF ground, 100 fF coupling
        let caps: f64 = text.lines().filter(|l| l.starts_with('C') && l.contains("v_1")).map(|l| l.split_whitespace().last().unwrap().parse::<f64>().unwrap()).sum();
        assert!((caps - 200e-15).abs() < 1e-24, "{caps}");
    }

    #[test]
    fn neighbour_is_held_at_its_driver_and_open_at_its_far_end() {
        let nodes = instance_nodes(&pair(), "drv", &["far".to_string()], "0", "open");
        assert_eq!(nodes, ["drv", "far", "0", "open_n_1"]);
        let mut single = pair();
        single.capacitors.retain(|c| c.b.is_none());
        assert_eq!(instance_nodes(&single, "drv", &["far".to_string()], "0", "open"), ["drv", "far"]);
    }

    // Placed once, v through 10 kohm sees 200 fF, not the 300 fF that a second copy of the
    // coupling would give.
    #[test]
    fn coupled_group_delay_matches_hand_calculation() {
        let deck = format!(
            "* coupled group\n{}\nvin in 0 pwl(0 0 1e-15 1)\nrsrc in v0 10k\nxgroup v0 v1 0 n1 route_v\n.control\ntran 1p 10n\nmeas tran delay when v(v1)=0.5 rise=1\n.endc\n.end\n",
            write_all(&pair())
        );
        let folder = std::env::temp_dir().join(format!("oxbow-group-test-{}", std::process::id()));
        let delay = crate::simulate::ngspice::run(&deck, &folder, &["delay".to_string()]).unwrap()["delay"];
        let hand = 10.1e3 * 200e-15 * std::f64::consts::LN_2;
        assert!(((delay - hand) / hand).abs() < 0.02, "{delay} against {hand}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn uncoupled_routes_get_a_subckt_each() {
        let mut network = pair();
        network.capacitors.pop();
        assert_eq!(write_all(&network).matches(".subckt").count(), 2);
    }

    #[test]
    fn no_multiplier_is_written() {
        assert!(!write_all(&pair()).contains("m="));
    }
}
