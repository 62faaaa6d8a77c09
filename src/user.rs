use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::netlist::{self, Terminals};
use crate::{checks, output, ticer};

pub enum DriverName {
    Node(String),
    Pin(String),
}

pub struct Request {
    pub netlist: PathBuf,
    pub driver: DriverName,
    pub far_ends: Vec<String>,
    pub top: Option<String>,
    pub grounds: Vec<String>,
    pub ext_dir: Option<PathBuf>,
    pub strict: bool,
    pub threshold_ps: f64,
    pub output: PathBuf,
}

/// One user netlist in, the same netlist with its route reduced out; false
/// when a check of the reduction failed.
pub fn reduce(request: &Request) -> Result<bool, String> {
    let netlist = netlist::read(&request.netlist)?;
    let top = netlist.top(request.top.as_deref())?;
    let driver = match &request.driver {
        DriverName::Node(node) => node.clone(),
        DriverName::Pin(pin) => netlist.pin_node(&top, pin)?,
    };
    let terminals = Terminals { driver, far_ends: request.far_ends.clone(), grounds: request.grounds.clone() };
    let route = netlist::route(&netlist, &top, &terminals)?;

    // extresist nodes mean ext2spice may have shorted the pin and doubled the coupling
    if request.ext_dir.is_none() {
        if let Some(node) = route.members.iter().find(|n| netlist::extresist_node(n)) {
            return Err(format!(
                "{}: the route holds node {node}, so the netlist was written with extresist on, which can give the driver pin and the port one name and count coupling twice; give the folder of the run's .ext and .res.ext files with --ext-dir",
                netlist.origin
            ));
        }
    }
    let renamed: BTreeMap<usize, String> = BTreeMap::new();
    let network = &route.network;

    let mut hazards = route.hazards.clone();
    if route.zero_caps > 0 {
        eprintln!("{}: {} zero-valued capacitors on the route dropped", netlist.origin, route.zero_caps);
    }
    for hazard in &hazards {
        eprintln!("hazard: {hazard}");
    }
    if request.strict && !hazards.is_empty() {
        return Err(format!("{} hazards, and --strict makes each an error", hazards.len()));
    }

    let reduction = ticer::reduce(network, request.threshold_ps * 1e-12);
    let result = checks::check(network, &reduction)?;
    let summary = format!(
        "route {}: {} nodes and {} elements reduced to {} nodes and {} elements at {} ps",
        network.nets[0].name,
        network.net_nodes(0).len(),
        route_elements(network),
        reduction.network.net_nodes(0).len(),
        route_elements(&reduction.network),
        request.threshold_ps
    );
    eprintln!("{}: {summary}", netlist.origin);
    for failure in &result.failures {
        eprintln!("check failed: {failure}");
    }
    if !result.failures.is_empty() {
        return Ok(false);
    }

    let mut header = vec![format!("{summary}, written by oxbow-reduce reduce from {}", request.netlist.display())];
    if route.zero_caps > 0 {
        header.push(format!("{} zero-valued capacitors on the route dropped", route.zero_caps));
    }
    hazards.iter_mut().for_each(|h| *h = format!("hazard: {h}"));
    header.extend(hazards);
    let text = netlist::write(&netlist, &top, &route, &reduction.network, &renamed, &header)?;
    output::write_atomic(&request.output, &text)?;
    Ok(true)
}

/// Resistors and capacitors that touch the route.
pub fn route_elements(network: &crate::network::Network) -> usize {
    let on_route = |n: usize| network.nodes[n].net == 0;
    network.resistors.iter().filter(|r| on_route(r.a)).count() + network.capacitors.iter().filter(|c| on_route(c.a) || c.b.is_some_and(on_route)).count()
}
