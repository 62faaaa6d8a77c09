use std::collections::BTreeMap;
use std::path::Path;

use crate::simulate::decks::Edge;
use crate::formats::netlist::{self, Element, Netlist, Terminals, Top};
use crate::network::Network;
use crate::formats::spef::{self, Connection, Spef};
use crate::sta::comparison::{self, StaDelay};
use crate::{formats::liberty, common::output, sta};

// the route's driving pin
#[derive(Clone, Debug, PartialEq)]
pub struct DriverPin {
    // card as spelled (Xxdrv0)
    pub card: String,
    // card without its X (xdrv0)
    pub instance: String,
    pub pin: String,
    pub cell: String,
}

// port names and nodes
fn instance_pins(netlist: &Netlist, top: &Top, name: &str) -> Result<Vec<(String, String)>, String> {
    let (card, pins, cell) = top
        .elements
        .iter()
        .find_map(|placed| match &placed.element {
            Element::Instance { name: card, pins, cell } if netlist::key(card) == netlist::key(name) => Some((placed.card, pins, *cell)),
            _ => None,
        })
        .ok_or_else(|| format!("{}: no instance {name} in the cell that is reduced", netlist.origin))?;
    let line = netlist.cards[card].first;
    let subckt = netlist.subckt(cell).ok_or_else(|| format!("{}:{line}: cell {cell} of {name} is not defined in the file", netlist.origin))?;
    if subckt.ports.len() != pins.len() {
        return Err(format!("{}:{line}: {name} has {} pins, {cell} has {} ports", netlist.origin, pins.len(), subckt.ports.len()));
    }
    Ok(subckt.ports.iter().cloned().zip(pins.iter().map(|p| p.to_string())).collect())
}

// from --driver-pin or --driver
pub fn driver_pin(netlist: &Netlist, top: &Top, pin: Option<&str>, node: &str) -> Result<DriverPin, String> {
    let (card, pin) = match pin {
        Some(pin) => {
            let (card, name) = pin.split_once(':').ok_or_else(|| format!("--driver-pin {pin}: expected INSTANCE:PIN"))?;
            let pins = instance_pins(netlist, top, card)?;
            let spelled = pins.iter().find(|(port, _)| netlist::key(port) == netlist::key(name)).map(|(port, _)| port.clone());
            (card.to_string(), spelled.ok_or_else(|| format!("{}: instance {card} has no pin {name}", netlist.origin))?)
        }
        None => {
            let mut found = Vec::new();
            for placed in &top.elements {
                if let Element::Instance { name, .. } = &placed.element {
                    for (port, at) in instance_pins(netlist, top, name)? {
                        if netlist::key(&at) == netlist::key(node) {
                            found.push((name.to_string(), port));
                        }
                    }
                }
            }
            match found.as_slice() {
                [one] => one.clone(),
                _ => {
                    let list: Vec<String> = found.iter().map(|(card, port)| format!("{card}:{port}")).collect();
                    return Err(format!("{}: --spef names the driver pin, and node {node} holds {} instance pins ({}); give it with --driver-pin", netlist.origin, found.len(), list.join(" ")));
                }
            }
        }
    };
    let cell = top
        .elements
        .iter()
        .find_map(|placed| match &placed.element {
            Element::Instance { name, cell, .. } if netlist::key(name) == netlist::key(&card) => Some(cell.to_string()),
            _ => None,
        })
        .unwrap_or_default();
    let instance = match card.get(..1) {
        Some("X" | "x") => card[1..].to_string(),
        _ => card.clone(),
    };
    for name in [&instance, &pin, &cell] {
        if !spef::plain_name(name) {
            return Err(format!("{}: driver {card}:{pin} of {cell}: {name} is not a plain SPEF and Verilog name (letters, digits and _)", netlist.origin));
        }
    }
    Ok(DriverPin { card, instance, pin, cell })
}

// route as a cell SPEF
#[derive(Debug)]
pub struct RouteSpef {
    pub design: String,
    pub ports: Vec<(String, char)>,
    pub network: Network,
    pub names: Vec<String>,
    pub connections: Vec<Vec<Connection>>,
    pub driver: DriverPin,
    // in --far-end order
    pub far_ports: Vec<String>,
    // grounded coupling notes
    pub grounded: Vec<String>,
}

impl RouteSpef {
    pub fn cell(&self) -> spef::Cell<'_> {
        spef::Cell { design: &self.design, ports: &self.ports, network: &self.network, names: &self.names, connections: &self.connections }
    }

    pub fn text(&self, comment: &str) -> Result<String, String> {
        spef::write_cell(&self.cell(), comment)
    }
}

// A neighbour that is a port of the cell without an instance pin keeps its
// coupling as a net of its own. Any other neighbour takes it as capacitance to
// ground, because a net of one node cannot annotate the pins on it.
pub fn build(netlist: &Netlist, top: &Top, reduced: &Network, driver: DriverPin, terminals: &Terminals) -> Result<RouteSpef, String> {
    let origin = &netlist.origin;
    let design = top.name.clone().ok_or_else(|| format!("{origin}: --spef needs the route's cell as a .subckt"))?;
    let port_of = |name: &str| top.ports.iter().find(|p| netlist::key(p) == netlist::key(name)).cloned();
    let supply = |name: &str| netlist::is_supply(name, terminals) || netlist::is_supply(name.rsplit('/').next().unwrap_or(name), terminals);
    for name in top.ports.iter().chain([&design]) {
        if !spef::plain_name(name) {
            return Err(format!("{origin}: {name} of .subckt {design} is not a plain SPEF and Verilog name (letters, digits and _)"));
        }
    }

    // far ends and ports
    let route = &reduced.nets[0];
    let far_ports: Vec<String> = route
        .far_ends
        .iter()
        .map(|&node| port_of(&reduced.nodes[node].name).ok_or_else(|| format!("{origin}: far end {} is no port of {design}, and the SPEF ends the route at ports", reduced.nodes[node].name)))
        .collect::<Result<_, _>>()?;
    let on_route: Vec<String> = reduced.net_nodes(0).into_iter().filter_map(|node| port_of(&reduced.nodes[node].name)).collect();
    let ports: Vec<(String, char)> = top
        .ports
        .iter()
        .map(|p| {
            let direction = if on_route.contains(p) {
                'O'
            } else if supply(p) {
                'B'
            } else {
                'I'
            };
            (p.clone(), direction)
        })
        .collect();

    // route and port neighbours
    let mut network = Network::default();
    let mut map = vec![None; reduced.nodes.len()];
    let mut grounded = Vec::new();
    network.add_net(&route.name);
    for node in reduced.net_nodes(0) {
        map[node] = Some(network.add_node(0, &reduced.nodes[node].name));
    }
    network.nets[0].driver = map[route.driver].unwrap();
    network.nets[0].far_ends = route.far_ends.iter().map(|&n| map[n].unwrap()).collect();
    let pinned = |name: &str| {
        top.elements.iter().any(|placed| match &placed.element {
            Element::Instance { pins, .. } => pins.iter().any(|p| netlist::key(p) == netlist::key(name)),
            _ => false,
        })
    };
    for net in 1..reduced.nets.len() {
        let node = reduced.nets[net].driver;
        let name = &reduced.nodes[node].name;
        if supply(name) {
            continue;
        }
        let reason = match port_of(name) {
            Some(port) if !pinned(name) => {
                let index = network.add_net(&port);
                let id = network.add_node(index, &port);
                network.nets[index].driver = id;
                map[node] = Some(id);
                continue;
            }
            Some(_) => "a port that also holds an instance pin",
            None => "no port of the cell",
        };
        let farads: f64 = reduced.capacitors.iter().filter(|c| c.a == node || c.b == Some(node)).map(|c| c.farads).sum();
        grounded.push(format!("coupling of {} fF to {name}, {reason}, is written as capacitance to ground", spef::number(farads * 1e15)));
    }
    for r in &reduced.resistors {
        match (map[r.a], map[r.b]) {
            (Some(a), Some(b)) if reduced.nodes[r.a].net == 0 && reduced.nodes[r.b].net == 0 => network.resistor(a, b, r.ohms),
            _ => return Err(format!("route {}: resistor {} to {} leaves the route", route.name, reduced.nodes[r.a].name, reduced.nodes[r.b].name)),
        }
    }
    for c in &reduced.capacitors {
        match (map[c.a], c.b.map(|b| map[b])) {
            (Some(a), Some(Some(b))) => network.cap(a, b, c.farads),
            (Some(a), None | Some(None)) => network.ground_cap(a, c.farads),
            (None, Some(Some(b))) => network.ground_cap(b, c.farads),
            (None, _) => {}
        }
    }

    // node names and connections
    let mut names = vec![String::new(); network.nodes.len()];
    let driver_node = network.nets[0].driver;
    names[driver_node] = format!("{}:{}", driver.instance, driver.pin);
    let mut route_connections = vec![Connection::Pin { instance: driver.instance.clone(), pin: driver.pin.clone(), direction: 'O', cell: Some(driver.cell.clone()) }];
    let mut inner = 0;
    for node in network.net_nodes(0) {
        let port = port_of(&network.nodes[node].name);
        match port {
            Some(port) if node == driver_node => return Err(format!("{origin}: driver node {port} is a port of {design}; the SPEF can name it only once")),
            Some(port) => {
                route_connections.push(Connection::Port { name: port.clone(), direction: 'O' });
                names[node] = port;
            }
            None if node == driver_node => {}
            None => {
                inner += 1;
                names[node] = format!("{}:{inner}", route.name);
            }
        }
    }
    let mut connections = vec![route_connections];
    for net in 1..network.nets.len() {
        let name = network.nets[net].name.clone();
        names[network.nets[net].driver] = name.clone();
        connections.push(vec![Connection::Port { name, direction: 'I' }]);
    }

    // other pins on the route
    for placed in &top.elements {
        let Element::Instance { name, .. } = &placed.element else { continue };
        let own = netlist::key(name) == netlist::key(&driver.card);
        for (pin, node) in instance_pins(netlist, top, name)? {
            if own && pin == driver.pin {
                continue;
            }
            if network.net_nodes(0).iter().any(|&n| netlist::key(&network.nodes[n].name) == netlist::key(&node)) {
                return Err(format!(
                    "{origin}:{}: pin {pin} of {name} is on the route {}, and the SPEF holds the driver {}:{} as the route's one instance pin",
                    netlist.cards[placed.card].first,
                    network.nets[0].name,
                    driver.card,
                    driver.pin
                ));
            }
        }
    }
    Ok(RouteSpef { design, ports, network, names, connections, driver, far_ports, grounded })
}

pub fn read_back(route: &RouteSpef, text: &str, origin: &str) -> Result<Spef, String> {
    let spef = spef::read(text, origin)?;
    spef::compare_cell(&spef, &route.cell(), origin)?;
    Ok(spef)
}

// largest arrival spread, ps
const ARRIVAL_SPREAD_PS: f64 = 1e-6;

fn arrival(arrivals: &BTreeMap<&str, &sta::Arrival>, name: &str, edge: Edge, log: &str) -> Result<f64, String> {
    let found = arrivals.get(name).ok_or_else(|| format!("{log}: OpenSTA reported no arrival at {name}"))?;
    let (min, max) = if edge == Edge::Rise { found.rise } else { found.fall };
    if !((max - min).abs() <= ARRIVAL_SPREAD_PS) {
        return Err(format!("{log}: {name} {}: OpenSTA's min arrival {min} ps and max arrival {max} ps differ", edge.name()));
    }
    Ok(max * 1e-12)
}

// driver and wire parts, seconds
fn timed(far: &str, edge: Edge, start: f64, pin: f64, end: f64, log: &str) -> Result<StaDelay, String> {
    let delay = StaDelay { cell: pin - start, wire: end - pin, total: end - start };
    if !(delay.total > 0.0 && delay.cell > 0.0 && delay.wire >= 0.0) {
        return Err(format!("{log}: {far} {}: OpenSTA's delay {} ps (driver {} ps, wire {} ps) is not above zero", edge.name(), delay.total * 1e12, delay.cell * 1e12, delay.wire * 1e12));
    }
    Ok(delay)
}

// by far-end port and edge
pub type Delays = BTreeMap<(String, Edge), StaDelay>;

// driver with its Liberty pins
pub fn verilog(route: &RouteSpef, pins: &[(String, String)]) -> String {
    let names: Vec<String> = route.ports.iter().map(|(name, _)| format!("  {name}")).collect();
    let mut lines = sta::port_declarations(&route.ports);
    let connected: Vec<String> = pins.iter().map(|(pin, net)| format!(".{pin}({net})")).collect();
    lines.push(format!("  {} {} ({});", route.driver.cell, route.driver.instance, connected.join(", ")));
    format!("module {} (\n{}\n);\n{}\nendmodule\n", route.design, names.join(",\n"), lines.join("\n"))
}

pub fn opensta(route: &RouteSpef, spef: &Spef, spef_path: &Path, folder: &Path, netlist: &Netlist, top: &Top, input_pin: &str, slew_ps: f64, load_ff: f64, corner: &str) -> Result<Delays, String> {
    let origin = spef_path.display().to_string();
    let liberty_path = liberty::path(corner)?;
    let thresholds = comparison::liberty_thresholds(corner)?;
    let (_, cells) = liberty::read(&liberty_path, &[route.driver.cell.as_str()])?;
    let cell = &cells[0];

    // input port and pins
    let (card, input) = input_pin.split_once(':').ok_or_else(|| format!("--input-pin {input_pin}: expected INSTANCE:PIN"))?;
    let instance = instance_pins(netlist, top, card)?;
    if netlist::key(card) != netlist::key(&route.driver.card) {
        return Err(format!("--input-pin {input_pin}: OpenSTA times the driver {}, and the input pin must be one of its own", route.driver.card));
    }
    let mut pins = Vec::new();
    let mut input_port = None;
    for liberty_pin in &cell.pins {
        let (pin, node) = instance
            .iter()
            .find(|(pin, _)| netlist::key(pin) == netlist::key(&liberty_pin.name))
            .ok_or_else(|| format!("{}: pin {} of {} in the kit's Liberty is no port of its subcircuit", netlist.origin, liberty_pin.name, route.driver.cell))?;
        let net = if *pin == route.driver.pin {
            route.network.nets[0].name.clone()
        } else {
            route.ports.iter().find(|(port, _)| netlist::key(port) == netlist::key(node)).map(|(port, _)| port.clone()).ok_or_else(|| {
                format!("{}: pin {pin} of {} is on node {node}, which is no port of {}, so the Verilog top cannot reach it", netlist.origin, route.driver.card, route.design)
            })?
        };
        if netlist::key(pin) == netlist::key(input) {
            input_port = Some(net.clone());
        }
        pins.push((liberty_pin.name.clone(), net));
    }
    let input_port = input_port.ok_or_else(|| format!("--input-pin {input_pin}: {} has no such pin in the kit's Liberty", route.driver.cell))?;
    let inverting = cell.arc(&route.driver.pin, input)?.timing_sense == "negative_unate";

    // verilog and script
    let verilog_path = folder.join("top.v");
    output::write_atomic(&verilog_path, &verilog(route, &pins))?;
    let driver_pin = format!("{}/{}", route.driver.instance, route.driver.pin);
    let rise = spef::number(comparison::transition(&thresholds, slew_ps, Edge::Rise));
    let fall = spef::number(comparison::transition(&thresholds, slew_ps, Edge::Fall));
    let paths: Vec<String> = route.far_ports.iter().map(|far| format!("{input_port} {driver_pin} {far} {rise} {fall} {}", spef::number(load_ff))).collect();
    let (report, log) = comparison::time_paths(folder, &liberty_path, &verilog_path, spef_path, spef, &paths)?;

    // capacitance and far-end load
    let mut capacitances = Vec::new();
    for (index, net) in route.network.nets.iter().enumerate() {
        let reported = report.nets.iter().find(|reported| reported.name == net.name).ok_or_else(|| format!("{log}: OpenSTA reported no net {}", net.name))?;
        capacitances.push((net.name.clone(), sta::opensta_capacitance_ff(&route.network, index), reported.wire_ff));
    }
    sta::check_capacitance(&capacitances).map_err(|e| format!("{origin}: {e}"))?;
    let loaded = load_ff * route.far_ports.len() as f64;
    let reported = report.nets.iter().find(|reported| reported.name == route.network.nets[0].name).ok_or_else(|| format!("{log}: OpenSTA reported no net {}", route.network.nets[0].name))?;
    sta::check_load(&reported.name, reported.pin_ff, loaded, &log)?;

    // delays
    let mut arrivals: BTreeMap<&str, &sta::Arrival> = BTreeMap::new();
    for found in &report.arrivals {
        if let Some(earlier) = arrivals.insert(found.name.as_str(), found) {
            if earlier != found {
                return Err(format!("{log}: two different arrivals at {}", found.name));
            }
        }
    }
    let arrival = |name: &str, edge: Edge| arrival(&arrivals, name, edge, &log);
    let mut delays = Delays::new();
    for far in &route.far_ports {
        for edge in Edge::BOTH {
            let input_edge = match (inverting, edge) {
                (false, edge) => edge,
                (true, Edge::Rise) => Edge::Fall,
                (true, Edge::Fall) => Edge::Rise,
            };
            let start = arrival(&input_port, input_edge)?;
            let pin = arrival(&driver_pin, edge)?;
            let end = arrival(far, edge)?;
            let delay = timed(far, edge, start, pin, end, &log)?;
            delays.insert((far.clone(), edge), delay);
        }
    }
    Ok(delays)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::formats::netlist::Terminals;

    const SMALL: &str = ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
.ends
.subckt route IN OUT NB VPWR VGND
Xdrv IN VGND VGND VPWR VPWR n1 sky130_fd_sc_hd__buf_8
R1 n1 n2 100
R2 n2 OUT 50
C1 n1 VGND 2f
C2 n2 0 3f
C3 n2 NB 4f
C4 OUT VPWR 1f
C5 OUT inner 0.5f
.ends
";

    fn small(text: &str, driver: &str, far: &str) -> Result<RouteSpef, String> {
        let netlist = netlist::parse(text, "small.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let terminals = Terminals { driver: driver.into(), far_ends: vec![far.into()], grounds: Vec::new() };
        let route = netlist::route(&netlist, &top, &terminals, false)?;
        let pin = driver_pin(&netlist, &top, Some("Xdrv:X"), driver)?;
        build(&netlist, &top, &route.network, pin, &terminals)
    }

    #[test]
    fn small_route_reads_back_as_written_by_hand() {
        let route = small(SMALL, "n1", "OUT").unwrap();
        let text = route.text("small route").unwrap();
        let spef = read_back(&route, &text, "small.spef").unwrap();

        // ports and connections
        assert_eq!(spef.design, "route");
        let ports: Vec<(&str, char)> = spef.ports.iter().map(|(name, direction)| (name.as_str(), *direction)).collect();
        assert_eq!(ports, [("IN", 'I'), ("OUT", 'O'), ("NB", 'I'), ("VPWR", 'B'), ("VGND", 'B')]);
        let names: Vec<&str> = spef.nets.iter().map(|net| net.name.as_str()).collect();
        assert_eq!(names, ["OUT", "NB"]);
        let out = &spef.nets[0];
        assert_eq!(out.connections, [
            Connection::Pin { instance: "drv".into(), pin: "X".into(), direction: 'O', cell: Some("sky130_fd_sc_hd__buf_8".into()) },
            Connection::Port { name: "OUT".into(), direction: 'O' }
        ]);
        assert!(text.contains("\n*I drv:X O *D sky130_fd_sc_hd__buf_8\n*P OUT O\n"), "{text}");
        assert_eq!(spef.nets[1].connections, [Connection::Port { name: "NB".into(), direction: 'I' }]);

        // nodes, totals and resistances: 2 + 3 + 4 + 1 + 0.5 fF on OUT, the coupling alone on NB
        let mut nodes: Vec<&str> = out.resistors.iter().flat_map(|r| [r.a.as_str(), r.b.as_deref().unwrap()]).collect();
        nodes.sort();
        nodes.dedup();
        assert_eq!(nodes, ["OUT", "OUT:1", "drv:X"]);
        assert!((out.total - 10.5e-15).abs() < 1e-24, "{}", out.total);
        assert!((spef.nets[1].total - 4e-15).abs() < 1e-24, "{}", spef.nets[1].total);
        let ohms: Vec<(&str, &str, f64)> = out.resistors.iter().map(|r| (r.a.as_str(), r.b.as_deref().unwrap(), r.value)).collect();
        assert_eq!(ohms, [("OUT:1", "OUT", 50.0), ("drv:X", "OUT:1", 100.0)]);
        let grounded: f64 = out.capacitors.iter().filter(|c| c.b.is_none()).map(|c| c.value).sum();
        assert!((grounded - 6.5e-15).abs() < 1e-24, "{grounded}");
        assert!(out.capacitors.iter().any(|c| c.a == "OUT:1" && c.b.as_deref() == Some("NB") && (c.value - 4e-15).abs() < 1e-24));
        assert_eq!(route.grounded, ["coupling of 0.5 fF to inner, no port of the cell, is written as capacitance to ground"]);
    }

    #[test]
    fn changed_or_garbled_spef_fails_its_read_back() {
        let route = small(SMALL, "n1", "OUT").unwrap();
        let text = route.text("").unwrap();
        let error = read_back(&route, &text.replace(" OUT 50\n", " OUT 50.5\n"), "changed.spef").unwrap_err();
        assert!(error.contains("changed.spef") && error.contains("50.5"), "{error}");
        let error = read_back(&route, &text.replace(" OUT 50\n", " OUT 5x0\n"), "garbled.spef").unwrap_err();
        assert!(error.starts_with("garbled.spef line ") && error.contains("garbled *RES entry"), "{error}");
        let error = read_back(&route, &text.replace("*P NB I", "*P NB O"), "conn.spef").unwrap_err();
        assert!(error.contains("*CONN of *D_NET NB"), "{error}");
        let error = read_back(&route, &text.replace("VPWR B", "VPWR I"), "ports.spef").unwrap_err();
        assert!(error.contains("ports read back"), "{error}");
    }

    #[test]
    fn route_the_spef_cannot_name_fails() {
        let error = small(SMALL, "n1", "n2").unwrap_err();
        assert!(error.contains("far end n2 is no port of route"), "{error}");
        let loaded = SMALL.replace("C5 OUT inner 0.5f\n", "C5 OUT inner 0.5f\nXload n2 VGND VGND VPWR VPWR spare sky130_fd_sc_hd__buf_8\n");
        let error = small(&loaded, "n1", "OUT").unwrap_err();
        assert!(error.contains("small.spice:12: pin A of Xload is on the route OUT"), "{error}");
        let odd = SMALL.replace(".subckt route IN OUT NB", ".subckt route IN OUT NB#");
        let odd = odd.replace("n2 NB 4f", "n2 NB# 4f");
        assert!(small(&odd, "n1", "OUT").unwrap_err().contains("NB# of .subckt route is not a plain"));

        // two pins need --driver-pin
        let netlist = netlist::parse(&SMALL.replace("C5 OUT inner 0.5f\n", "C5 OUT inner 0.5f\nXtwo IN VGND VGND VPWR VPWR n1 sky130_fd_sc_hd__buf_8\n"), "two.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let error = driver_pin(&netlist, &top, None, "n1").unwrap_err();
        assert!(error.contains("node n1 holds 2 instance pins (Xdrv:X Xtwo:X)"), "{error}");
        let netlist = netlist::parse(SMALL, "one.spice").unwrap();
        let top = netlist.top(None).unwrap();
        assert_eq!(driver_pin(&netlist, &top, None, "N1").unwrap().instance, "drv");
    }

    fn folder(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("oxbow-user-spef-{name}-{}", std::process::id()));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    // OpenSTA interpolates bilinearly inside a table's grid.
    fn table_value(table: &liberty::Table, transition: f64, load: f64) -> f64 {
        let bracket = |axis: &[f64], x: f64| {
            let k = axis.windows(2).position(|w| x <= w[1]).unwrap_or(axis.len() - 2);
            (k, (x - axis[k]) / (axis[k + 1] - axis[k]))
        };
        let (i, u) = bracket(&table.transitions, transition);
        let (j, v) = bracket(&table.loads, load);
        let at = |a: usize, b: usize| table.values[a][b];
        (1.0 - u) * (1.0 - v) * at(i, j) + u * (1.0 - v) * at(i + 1, j) + (1.0 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1)
    }

    #[test]
    fn opensta_cell_delay_is_the_table_value() {
        // with 1 ohm of wire the driver sees its whole load
        let text = SMALL.replace("R1 n1 n2 100", "R1 n1 n2 0.5").replace("R2 n2 OUT 50", "R2 n2 OUT 0.5");
        let route = small(&text, "n1", "OUT").unwrap();
        let netlist = netlist::parse(&text, "small.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let folder = folder("table");
        let path = folder.join("small.spef");
        std::fs::write(&path, route.text("").unwrap()).unwrap();
        let spef = read_back(&route, &std::fs::read_to_string(&path).unwrap(), "small.spef").unwrap();
        let delays = opensta(&route, &spef, &path, &folder.join("sta"), &netlist, &top, "Xdrv:A", 50.0, 10.0, "tt").unwrap();

        let (library, cells) = liberty::read(&liberty::path("tt").unwrap(), &["sky130_fd_sc_hd__buf_8"]).unwrap();
        let arc = cells[0].arc("X", "A").unwrap();
        let load = (10.5e-15 + 10e-15) / library.capacitance_unit;
        let mut values = Vec::new();
        for edge in Edge::BOTH {
            let transition = comparison::transition(&library.thresholds, 50e-12, edge) / library.time_unit;
            let hand = table_value(arc.table(liberty::TableKind::delay(edge)).unwrap(), transition, load) * library.time_unit;
            let found = delays[&("OUT".to_string(), edge)];
            eprintln!("{}: OpenSTA cell {:.3} ps, wire {:.4} ps, table {:.3} ps", edge.name(), found.cell * 1e12, found.wire * 1e12, hand * 1e12);
            assert!((found.cell - hand).abs() <= 0.01 * hand, "{}: {} against {hand}", edge.name(), found.cell);
            assert!(found.wire < 0.05e-12, "{}: {}", edge.name(), found.wire);
            values.push(hand);
        }
        // a swapped edge must fail
        assert!((values[0] - values[1]).abs() > 0.03 * values[0], "{values:?}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn opensta_warning_fails() {
        let route = small(SMALL, "n1", "OUT").unwrap();
        let netlist = netlist::parse(SMALL, "small.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let folder = folder("warning");
        let text = route.text("").unwrap();
        let spef = read_back(&route, &text, "small.spef").unwrap();

        // neighbour unknown to the Verilog
        let path = folder.join("stray.spef");
        std::fs::write(&path, text.replace("*D_NET NB ", "*D_NET stray ")).unwrap();
        let error = opensta(&route, &spef, &path, &folder.join("sta"), &netlist, &top, "Xdrv:A", 50.0, 10.0, "tt").unwrap_err();
        assert!(error.contains("OpenSTA: Warning") && error.contains("stray"), "{error}");

        // input pin off the ports
        let path = folder.join("small.spef");
        std::fs::write(&path, &text).unwrap();
        let inner = SMALL.replace("Xdrv IN ", "Xdrv a ").replace("C5 OUT inner 0.5f", "C5 OUT inner 0.5f\nR9 a IN 10");
        let netlist = netlist::parse(&inner, "inner.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let error = opensta(&route, &spef, &path, &folder.join("sta"), &netlist, &top, "Xdrv:A", 50.0, 10.0, "tt").unwrap_err();
        assert!(error.contains("pin A of Xdrv is on node a, which is no port of route"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn arrival_spread_or_missing_arrival_fails() {
        let near = sta::Arrival { name: "OUT".into(), rise: (100.0, 100.0 + 0.9e-6), fall: (90.0, 90.0) };
        let apart = sta::Arrival { name: "xdrv0/X".into(), rise: (80.0, 80.0), fall: (70.0, 70.0 + 1.1e-6) };
        let arrivals = BTreeMap::from([("OUT", &near), ("xdrv0/X", &apart)]);
        assert!((arrival(&arrivals, "OUT", Edge::Rise, "s").unwrap() - 100.0000009e-12).abs() < 1e-24);
        assert_eq!(arrival(&arrivals, "xdrv0/X", Edge::Rise, "s").unwrap(), 80e-12);
        assert!(arrival(&arrivals, "xdrv0/X", Edge::Fall, "s").unwrap_err().contains("differ"));
        assert!(arrival(&arrivals, "IN", Edge::Fall, "s").unwrap_err().contains("no arrival at IN"));
    }

    #[test]
    fn delay_not_above_zero_fails() {
        let delay = timed("OUT", Edge::Rise, 0.0, 90e-12, 100e-12, "s").unwrap();
        assert!((delay.cell - 90e-12).abs() < 1e-24 && (delay.wire - 10e-12).abs() < 1e-24 && (delay.total - 100e-12).abs() < 1e-24);
        for (pin, end) in [(0.0, 10e-12), (90e-12, 80e-12), (-1e-12, -0.5e-12), (f64::NAN, 1e-12)] {
            assert!(timed("OUT", Edge::Fall, 0.0, pin, end, "s").unwrap_err().contains("OUT fall"), "{pin} {end}");
        }
    }
}
