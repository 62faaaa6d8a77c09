use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::formats::calibration;
use crate::network::fit::Objective;
use crate::network::moments::moments;
use crate::formats::netlist::{self, Element, Top, Terminals};
use crate::network::Network;
use crate::{network::invariants, simulate::decks, common::output, extract::rebuild, verify::user_route, network::ticer, sta::route_spef};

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
    // where the threshold came from, for the output's first comment line
    pub threshold_source: String,
    pub output: PathBuf,
    pub spef: Option<PathBuf>,
    pub check: Option<user_route::Stimulus>,
}

// Only the tests read these fields, so dead_code is allowed outside them.
#[cfg_attr(not(test), allow(dead_code))]
pub struct Checked {
    pub unreduced: PathBuf,
    pub reference: user_route::Results,
    pub reduced: user_route::Results,
    pub written: Option<user_route::Results>,
    pub unrefined: Option<user_route::Results>,
    pub opensta: Option<route_spef::Delays>,
    pub pass: bool,
    pub folder: output::RunFolder,
}

// false on a failed check
pub fn reduce(request: &Request) -> Result<bool, String> {
    let (written, checked) = reduce_and_check(request)?;
    Ok(written && checked.is_none_or(|c| c.pass))
}

pub fn reduce_and_check(request: &Request) -> Result<(bool, Option<Checked>), String> {
    let outputs = outputs(&request.output, request.spef.as_deref());
    refuse(&outputs, &request.netlist, "the input netlist")?;
    if let Some(spef) = &request.spef {
        refuse(&[("--spef", spef)], &request.output, "the netlist of -o")?;
        if spef.is_dir() {
            return Err(format!("--spef {}: a folder; give the SPEF a file name", spef.display()));
        }
    }
    let netlist = netlist::read(&request.netlist)?;
    let top = netlist.top(request.top.as_deref())?;
    let driver = match &request.driver {
        DriverName::Node(node) => node.clone(),
        DriverName::Pin(pin) => netlist.pin_node(&top, pin)?,
    };
    let terminals = Terminals { driver: driver.clone(), far_ends: request.far_ends.clone(), grounds: request.grounds.clone() };
    let collapsed = request.far_ends.iter().any(|f| netlist::key(f) == netlist::key(&driver));
    // Refuse extresist nodes without --ext-dir, because ext2spice may have shorted the pin and doubled the coupling.
    if request.ext_dir.is_none() {
        if let Some((line, node)) = extresist_node(&netlist, &top) {
            return Err(format!(
                "{}:{line}: node {node} was named by extresist, so ext2spice wrote this netlist with extresist on, which can give the driver pin and the port one name and count coupling a second time as substrate capacitance; give the folder of the run's .ext and .res.ext files with --ext-dir",
                netlist.origin
            ));
        }
        if collapsed {
            return Err(format!(
                "{}: driver {driver} is also a far end, so the route has no resistance in this netlist; ext2spice may have given the driver pin and the port one name: give the run's .ext and .res.ext files with --ext-dir",
                netlist.origin
            ));
        }
    }
    let route = netlist::route(&netlist, &top, &terminals, request.ext_dir.is_some())?;
    let ties = match &request.check {
        Some(stimulus) => {
            let driver_pin = match &request.driver {
                DriverName::Pin(pin) => Some(pin.as_str()),
                DriverName::Node(_) => None,
            };
            let (ties, notes) = user_route::preflight(&netlist, &top, stimulus, &driver, driver_pin, &route.network, &request.grounds)?;
            notes.iter().for_each(|note| eprintln!("check: {note}"));
            ties
        }
        None => Vec::new(),
    };
    let mut hazards = route.hazards.clone();
    let mut renamed: BTreeMap<usize, String> = BTreeMap::new();
    let mut unrefined = None;

    let network = match &request.ext_dir {
        None => route.network.clone(),
        Some(dir) => {
            let cell = top.name.clone().ok_or_else(|| format!("{}: --ext-dir needs the route's cell as a .subckt", netlist.origin))?;
            for suffix in ["ext", "res.ext"] {
                let file = dir.join(format!("{cell}.{suffix}"));
                refuse(&outputs, &file, "the --ext-dir file")?;
            }
            let (ext, res) = rebuild::read(dir, &cell)?;
            let origin = dir.join(&cell).display().to_string();
            let mut spelling = netlist::spellings(&top);
            spelling.insert("0".to_string(), "0".to_string());
            let rnode = |name: &str| res.rnodes.iter().find(|r| netlist::key(&r.name) == netlist::key(name)).map(|r| r.name.clone());
            let driver_rnode = match &request.driver {
                DriverName::Pin(pin) => {
                    let (instance, pin_name) = pin.split_once(':').unwrap_or((pin, ""));
                    let stripped = instance.get(1..).unwrap_or("");
                    [format!("{stripped}/{pin_name}"), format!("{instance}/{pin_name}")].iter().find_map(|c| rnode(c)).ok_or_else(|| format!("{origin}.res.ext: no rnode for pin {pin}"))?
                }
                DriverName::Node(node) => rnode(node).ok_or_else(|| format!("{origin}.res.ext: no rnode {node}"))?,
            };
            let far_rnodes: Vec<String> = request.far_ends.iter().map(|f| rnode(f).ok_or_else(|| format!("{origin}.res.ext: no rnode {f}"))).collect::<Result<_, _>>()?;
            let is_supply = |name: &str| {
                let last = name.rsplit('/').next().unwrap_or(name);
                netlist::is_supply(last, &terminals) || ext.substrate.as_deref() == Some(name)
            };
            let attach = |names: &[String]| -> Result<Option<String>, String> {
                if let Some(found) = names.iter().find_map(|n| spelling.get(&netlist::key(n))) {
                    return Ok(if found == "0" { None } else { Some(found.clone()) });
                }
                // a cell's own supply pin stands for the supply net of that name
                if let Some(supply) = names.iter().find_map(|n| spelling.get(&netlist::key(n.rsplit('/').next().unwrap_or(n))).filter(|_| is_supply(n))) {
                    return Ok(Some(supply.clone()));
                }
                Err(format!("{origin}.ext: net {} couples to the route but has no node in {}", names.join(" = "), netlist.origin))
            };
            let mut rebuilt = rebuild::rebuild(&ext, &res, &origin, &driver_rnode, &far_rnodes, &is_supply, &attach)?;

            // netlist's names on rebuilt nodes
            let driver_node = rebuilt.network.nets[0].driver;
            for (index, far) in request.far_ends.iter().enumerate() {
                let node = rebuilt.network.nets[0].far_ends[index];
                rebuilt.network.nodes[node].name = spelling.get(&netlist::key(far)).cloned().unwrap_or_else(|| far.clone());
            }
            if collapsed {
                let DriverName::Pin(pin) = &request.driver else {
                    return Err(format!("{}: driver {driver} is also a far end; name the driver by its pin with --driver-pin", netlist.origin));
                };
                let card = instance_card(&top, pin)?;
                let text = replace_pin(&netlist, &top, card, pin, &rebuilt.network.nodes[driver_node].name)?;
                hazards.push(format!(
                    "{}:{}: instance pin {pin} is on node {driver}, which is also the far end: ext2spice gave the pin and the port one name; the pin is written on its own node {}",
                    netlist.origin,
                    netlist.cards[card].first,
                    rebuilt.network.nodes[driver_node].name
                ));
                renamed.insert(card, text);
            } else {
                rebuilt.network.nodes[driver_node].name = spelling.get(&netlist::key(&driver)).cloned().unwrap_or(driver.clone());
            }
            rebuilt.network.nets[0].name = rebuilt.network.nodes[rebuilt.network.nets[0].far_ends[0]].name.clone();

            // totals against .ext
            let nets = crate::formats::ext::ExtNets::new(&ext);
            let (ground, coupling) = netlist::totals(&top, &request.far_ends[0], &terminals);
            compare_totals(&mut hazards, &netlist.origin, &rebuilt.network.nets[0].name, (ground, coupling), rebuilt.totals);
            for other in neighbours(&route.network).into_iter().filter(|n| !is_supply(n)) {
                let Some(class) = ext.nodes.iter().find(|n| netlist::key(&n.name) == netlist::key(&other)).map(|n| nets.class(&n.name)) else {
                    continue;
                };
                let (ground, coupling) = netlist::totals(&top, &other, &terminals);
                compare_totals(&mut hazards, &netlist.origin, &other, (ground, coupling), rebuild::ext_totals(&ext, &nets, &class, &is_supply));
            }
            let netlist_ohms = if collapsed { 0.0 } else { route.network.dc_resistance(route.network.nets[0].driver, route.network.nets[0].far_ends[0])? };
            let rebuilt_ohms = rebuilt.network.dc_resistance(driver_node, rebuilt.network.nets[0].far_ends[0])?;
            eprintln!(
                "{}: route {driver_rnode} to {}: {rebuilt_ohms:.4} ohm rebuilt from .res.ext, {netlist_ohms:.4} ohm in the netlist; ground {:.4} fF and coupling {:.4} fF from .ext, {:.4} fF and {:.4} fF in the netlist; {} between rnodes of one name left out",
                netlist.origin,
                far_rnodes[0],
                rebuilt.totals.ground * 1e15,
                rebuilt.totals.coupling * 1e15,
                ground * 1e15,
                coupling * 1e15,
                match rebuilt.self_loops {
                    1 => "1 resistor".to_string(),
                    count => format!("{count} resistors"),
                }
            );
            let taken: Vec<&str> = spelling.keys().map(String::as_str).collect();
            let refinement = rebuild::refine(&rebuilt, &taken)?;
            let later = if request.check.is_some() { "" } else { "; ngspice times the refined and unrefined references only under --check" };
            eprintln!("{}: {}{later}", netlist.origin, refinement.summary());
            unrefined = Some(rebuilt.network);
            refinement.network
        }
    };
    let network = &network;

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
    let result = invariants::check(network, &reduction)?;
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
        return Ok((false, None));
    }

    let mut header = vec![format!("TICER threshold {} ps, {}", request.threshold_ps, request.threshold_source), format!("{summary}, written by oxbow-reduce reduce from {}", request.netlist.display())];
    if route.zero_caps > 0 {
        header.push(format!("{} zero-valued capacitors on the route dropped", route.zero_caps));
    }
    hazards.iter_mut().for_each(|h| *h = format!("hazard: {h}"));
    header.extend(hazards);

    // spef, checked before any write
    let route_spef = match &request.spef {
        Some(path) => {
            let driver_pin = match &request.driver {
                DriverName::Pin(pin) => Some(pin.as_str()),
                DriverName::Node(_) => None,
            };
            let driver = route_spef::driver_pin(&netlist, &top, driver_pin, &driver)?;
            let built = route_spef::build(&netlist, &top, &reduction.network, driver, &terminals)?;
            for note in &built.grounded {
                eprintln!("{}: {note}", path.display());
            }
            let comment: Vec<String> = header.iter().cloned().chain(built.grounded.iter().cloned()).collect();
            let text = built.text(&comment.join("\n"))?;
            let spef = route_spef::read_back(&built, &text, &path.display().to_string())?;
            Some((path, built, text, spef))
        }
        None => None,
    };

    let write_reduced = |out: &mut dyn std::io::Write| netlist::write(&netlist, &top, &route, &reduction.network, &renamed, &header, out);
    let Some(stimulus) = &request.check else {
        let staged = output::Staged::write(&request.output, write_reduced)?;
        let staged_spef = route_spef.as_ref().map(|(path, _, text, _)| output::Staged::write(path, |out| out.write_all(text.as_bytes()))).transpose()?;
        staged.place()?;
        if let Some(staged_spef) = staged_spef {
            staged_spef.place()?;
        }
        return Ok((true, None));
    };

    // The outputs are simulated where staged and placed only after every delay passes.
    let staged = output::Staged::write(&request.output, write_reduced)?;
    let staged_spef = route_spef.as_ref().map(|(path, _, text, _)| output::Staged::write(path, |out| out.write_all(text.as_bytes()))).transpose()?;
    let mut root = output::RunFolder::new(user_route::root("check")?);

    // opensta on the staged spef
    let opensta = match (&route_spef, &staged_spef) {
        (Some((path, built, _, spef)), Some(staged_spef)) => {
            let staged_name = staged_spef.path().display().to_string();
            let delays = route_spef::opensta(built, spef, staged_spef.path(), &root.join("sta"), &netlist, &top, &stimulus.input_pin, stimulus.slew_ps, stimulus.load_ff, &stimulus.corner)
                .map_err(|e| e.replace(&staged_name, &path.display().to_string()))?;
            Some(delays)
        }
        _ => None,
    };

    // The unreduced deck takes the route as the reduction saw it.
    let unreduced = root.join("unreduced.spice");
    let header = [format!("unreduced route of {}, written by oxbow-reduce reduce --check", request.netlist.display())];
    output::write_streamed(&unreduced, |out| netlist::write(&netlist, &top, &route, network, &renamed, &header, out))?;

    let load = stimulus.load_ff * 1e-15;
    let elmore = moments(network, 0, load)?.slowest().elmore();
    let bench = user_route::Bench {
        top: request.top.as_deref(),
        far_ends: &request.far_ends,
        grounds: &request.grounds,
        stimulus,
        window: 10.0 * (elmore + decks::ramp_time(stimulus.slew_ps * 1e-12)),
        ties: &ties,
    };
    let mut files = vec![(unreduced.clone(), "unreduced"), (staged.path().to_path_buf(), "reduced")];
    if request.ext_dir.is_some() {
        files.push((request.netlist.clone(), "as_written"));
    }
    if let Some(unrefined) = &unrefined {
        let path = root.join("unrefined.spice");
        let header = [format!("route of {} as rebuilt before refinement, written by oxbow-reduce reduce --check", request.netlist.display())];
        output::write_streamed(&path, |out| netlist::write(&netlist, &top, &route, unrefined, &renamed, &header, out))?;
        files.push((path, "unrefined"));
    }
    let mut runs: Vec<(user_route::Results, Vec<String>)> = files.par_iter().map(|(path, name)| user_route::simulate(path, &bench, &root.join(name))).collect::<Result<_, _>>()?;
    let unrefined = if unrefined.is_some() { runs.pop().map(|run| run.0) } else { None };
    let written = if runs.len() == 3 { runs.pop().map(|run| run.0) } else { None };
    let (reduced, more) = runs.pop().ok_or("no reduced run")?;
    let (reference, mut notes) = runs.pop().ok_or("no unreduced run")?;
    // staged name as the output
    let staged_name = staged.path().display().to_string();
    notes.extend(more.iter().map(|note| note.replace(&staged_name, &request.output.display().to_string())));
    for note in &notes {
        eprintln!("check: {note}");
    }
    let (lines, pass) = user_route::compare(&reference, &reduced, written.as_ref())?;
    for line in &lines {
        println!("check {}: {line}", stimulus.corner);
    }
    if let Some(unrefined) = &unrefined {
        for line in refinement_lines(&reference, unrefined)? {
            println!("check {}: {line}", stimulus.corner);
        }
    }
    if let Some(delays) = &opensta {
        for line in opensta_lines(delays, &reduced)? {
            println!("check {}: {line}", stimulus.corner);
        }
    }
    println!("check {}: {}", stimulus.corner, if pass { "every delay within its bound" } else { "a delay is past its bound" });
    if pass {
        staged.place()?;
        if let Some(staged_spef) = staged_spef {
            staged_spef.place()?;
        }
        root.pass();
    }
    Ok((true, Some(Checked { unreduced, reference, reduced, written, unrefined, opensta, pass, folder: root })))
}

// These lines are not gated, because a user's route has no table.
fn opensta_lines(delays: &route_spef::Delays, reduced: &user_route::Results) -> Result<Vec<String>, String> {
    let mut lines = Vec::new();
    for ((far, edge), delay) in delays {
        let simulated = reduced
            .iter()
            .find(|((form, name, at), _)| *form == user_route::Form::Flat && netlist::key(name) == netlist::key(far) && at == edge)
            .map(|(_, measured)| measured.delay)
            .ok_or_else(|| format!("ngspice measured no flat delay at {far} {}", edge.name()))?;
        lines.push(format!(
            "OpenSTA {far} {}: delay {:.3} ps on the SPEF (driver {:.3} ps, wire {:.3} ps), ngspice {:.3} ps on the reduced netlist, {:+.2}% (not gated)",
            edge.name(),
            delay.total * 1e12,
            delay.cell * 1e12,
            delay.wire * 1e12,
            simulated * 1e12,
            100.0 * (delay.total - simulated) / simulated
        ));
    }
    Ok(lines)
}

// refined against rebuilt, not gated
fn refinement_lines(refined: &user_route::Results, unrefined: &user_route::Results) -> Result<Vec<String>, String> {
    let mut lines = Vec::new();
    for (key, after) in refined {
        let (form, far, edge) = key;
        let before = unrefined.get(key).ok_or_else(|| format!("the unrefined reference has no {} {far} {} delay", form.name(), edge.name()))?;
        lines.push(format!(
            "{} {far} {}: delay {:.3} ps refined reference, {:.3} ps unrefined, {:+.3} ps ({:+.2}%) from refinement (not gated)",
            form.name(),
            edge.name(),
            after.delay * 1e12,
            before.delay * 1e12,
            (after.delay - before.delay) * 1e12,
            100.0 * (after.delay - before.delay) / before.delay
        ));
    }
    if refined.is_empty() {
        return Err("no delay was measured on the refined reference".into());
    }
    Ok(lines)
}

// outputs by option
pub fn outputs<'a>(netlist: &'a Path, spef: Option<&'a Path>) -> Vec<(&'static str, &'a Path)> {
    std::iter::once(("-o", netlist)).chain(spef.map(|spef| ("--spef", spef))).collect()
}

pub fn refuse(outputs: &[(&str, &Path)], input: &Path, what: &str) -> Result<(), String> {
    for (option, output) in outputs {
        if output::same_file(output, input) {
            return Err(format!("{option} {}: the output is {what} {}; give it another name", output.display(), input.display()));
        }
    }
    Ok(())
}

// elements touching the route
pub fn route_elements(network: &Network) -> usize {
    let on_route = |n: usize| network.nodes[n].net == 0;
    network.resistors.iter().filter(|r| on_route(r.a)).count() + network.capacitors.iter().filter(|c| on_route(c.a) || c.b.is_some_and(on_route)).count()
}

// nodes the route couples to
fn neighbours(network: &Network) -> Vec<String> {
    (1..network.nets.len()).map(|net| network.nodes[network.nets[net].driver].name.clone()).collect()
}

fn instance_card(top: &Top, pin: &str) -> Result<usize, String> {
    let (instance, _) = pin.split_once(':').unwrap_or((pin, ""));
    top.elements
        .iter()
        .find(|p| matches!(&p.element, Element::Instance { name, .. } if netlist::key(name) == netlist::key(instance)))
        .map(|p| p.card)
        .ok_or_else(|| format!("no instance {instance}"))
}

fn replace_pin(netlist: &netlist::Netlist, top: &Top, card: usize, pin: &str, node: &str) -> Result<String, String> {
    let (_, pin_name) = pin.split_once(':').unwrap_or((pin, ""));
    let Some(Element::Instance { name, pins, cell }) = top.elements.iter().find(|p| p.card == card).map(|p| &p.element) else {
        return Err(format!("no instance on card {card}"));
    };
    let subckt = netlist.subckt(cell).ok_or_else(|| format!("cell {cell} is not defined"))?;
    let index = subckt.ports.iter().position(|p| netlist::key(p) == netlist::key(pin_name)).ok_or_else(|| format!("cell {cell} has no pin {pin_name}"))?;
    let mut words: Vec<String> = netlist.text(card).split_whitespace().map(str::to_string).collect();
    debug_assert_eq!(&words[0], name);
    if words.len() < pins.len() + 2 {
        return Err(format!("instance {name} is shorter than its pins"));
    }
    words[1 + index] = node.to_string();
    Ok(words.join(" "))
}

// netlist totals against .ext
pub fn compare_totals(hazards: &mut Vec<String>, origin: &str, net: &str, netlist: (f64, f64), ext: rebuild::Totals) {
    for (what, written, extracted) in [("ground", netlist.0, ext.ground), ("coupling", netlist.1, ext.coupling)] {
        let difference = crate::extract::relative(written, extracted);
        if !(difference <= rebuild::TOTAL_LIMIT) {
            hazards.push(format!(
                "{origin}: net {net}: {what} capacitance {:.4} fF in the netlist against {:.4} fF in .ext ({:.2}%, limit {}%)",
                written * 1e15,
                extracted * 1e15,
                difference * 100.0,
                rebuild::TOTAL_LIMIT * 100.0
            ));
        }
    }
}

fn extresist_node(netlist: &netlist::Netlist, top: &Top) -> Option<(usize, String)> {
    top.elements.iter().find_map(|placed| {
        placed.element.nodes().into_iter().find(|n| netlist::extresist_node(n)).map(|n| (netlist.cards[placed.card].first, n.to_string()))
    })
}

pub fn stimulus(corner: String, input_pin: String, slew_ps: f64, load_ff: f64) -> Result<crate::verify::user_route::Stimulus, String> {
    crate::simulate::corner::corner(&corner).map_err(|e| format!("--check: {e}"))?;
    if !(slew_ps > 0.0 && slew_ps.is_finite()) {
        return Err(format!("--input-slew-ps {slew_ps}: must be a finite number of ps above zero"));
    }
    if !(load_ff >= 0.0 && load_ff.is_finite()) {
        return Err(format!("--load-ff {load_ff}: must be a finite number of fF, zero or more"));
    }
    if !input_pin.contains(':') {
        return Err(format!("--input-pin {input_pin}: expected INSTANCE:PIN"));
    }
    Ok(crate::verify::user_route::Stimulus { corner, input_pin, slew_ps, load_ff })
}

// --threshold-ps, else the class's fit, else the least fit of every class
pub fn threshold(threshold_ps: Option<f64>, class: Option<&str>, cases: Option<&Path>) -> Result<(f64, String), String> {
    if let Some(value) = threshold_ps {
        let value = crate::common::cases::threshold(value).map_err(|e| format!("--threshold-ps: {e}"))?;
        return Ok((value, "given by --threshold-ps".into()));
    }
    let path = calibration::path_beside(cases.unwrap_or(Path::new(crate::CASE_TABLE)));
    let file = calibration::load(&path).map_err(|e| format!("no threshold: give one with --threshold-ps, or the calibration file beside the case table of --cases: {e}"))?;
    let objective = Objective::CouplingWeighted;
    // a grid value in ps to ten digits, such as 0.1 and not 0.09999999999999999
    let ps = |seconds: f64| -> f64 { format!("{:.9e}", seconds * 1e12).parse().unwrap_or(seconds * 1e12) };
    match class {
        Some(class) => {
            let seconds = file.class_threshold(class, objective)?;
            Ok((ps(seconds), format!("the least corner value of the {} fit of class {class} in {}", objective.name(), path.display())))
        }
        None => {
            let (seconds, class) = file.least_threshold(objective)?;
            Ok((ps(seconds), format!("the least {} fit of every class (class {class}) in {}", objective.name(), path.display())))
        }
    }
}

#[cfg(test)]
mod tests {
    use crate::verify::user_route::*;
    use crate::verify::user_route::tests::ROUTES;
    use super::*;

    const FOLDER: &str = "tests/cases/ext2spice";

    fn request(netlist: &str, ext_dir: Option<&str>, strict: bool, output: &str) -> Request {
        Request {
            netlist: PathBuf::from(FOLDER).join(netlist),
            driver: DriverName::Pin("Xxdrv0:X".into()),
            far_ends: vec!["OUT".into()],
            top: None,
            grounds: Vec::new(),
            ext_dir: ext_dir.map(|d| PathBuf::from(FOLDER).join(d)),
            strict,
            threshold_ps: 4.0,
            threshold_source: "given by the test".into(),
            output: std::env::temp_dir().join(format!("oxbow-user-{}-{output}", std::process::id())),
            spef: None,
            check: None,
        }
    }

    fn written(request: &Request) -> String {
        assert_eq!(reduce(request), Ok(true));
        let text = std::fs::read_to_string(&request.output).unwrap();
        std::fs::remove_file(&request.output).ok();
        text
    }

    fn hazard_lines(text: &str) -> Vec<&str> {
        text.lines().filter(|l| l.starts_with("* hazard: ")).collect()
    }

    #[test]
    fn extresist_netlist_is_rebuilt_from_ext() {
        let text = written(&request("extresist/route_top_extresist_hier.spice", Some("extresist"), false, "rebuilt.spice"));
        let hazards = hazard_lines(&text);

        // pin on its own node
        assert!(text.contains("\nXxdrv0 IN VGND VGND VPWR VPWR xdrv0/X xdrv0/a_27_47# sky130_fd_sc_hd__buf_8\n"), "{text}");
        assert!(hazards.iter().any(|h| h.contains("instance pin Xxdrv0:X is on node OUT")), "{hazards:?}");
        assert!(hazards.iter().any(|h| h.contains("3 resistors in parallel join instance pin node OUT and OUT.n0")), "{hazards:?}");
        assert!(hazards.iter().any(|h| h.contains("R12 joins node IN to itself")), "{hazards:?}");
        assert!(hazards.iter().any(|h| h.contains("net OUT: ground capacitance 45.6266 fF in the netlist against 13.2384 fF in .ext")), "{hazards:?}");
        assert!(hazards.iter().any(|h| h.contains("net NB: ground capacitance 44.1931 fF")), "{hazards:?}");

        // read back
        let netlist = netlist::parse(&text, "written.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let terminals = Terminals { driver: "xdrv0/X".into(), far_ends: vec!["OUT".into()], grounds: Vec::new() };
        let route = netlist::route(&netlist, &top, &terminals, false).unwrap();
        let network = &route.network;
        let ohms = network.dc_resistance(network.nets[0].driver, network.nets[0].far_ends[0]).unwrap();
        // 4.26667 and 12.8 ohm in parallel to OUT.n0, then 286.47 ohm
        let hand = 1.0 / (1.0 / 4.26667 + 1.0 / 12.8) + 286.47;
        assert!((ohms - hand).abs() < 1e-3, "{ohms} against {hand}");
        let (ground, coupling) = netlist::totals(&top, "OUT", &terminals);
        assert!((ground - 13.2384e-15).abs() < 1e-19 && (coupling - 32.4207e-15).abs() < 1e-19, "{ground} {coupling}");
        assert!(!text.contains("OUT.n0 VGND") && !text.lines().any(|l| l.starts_with("Cred") && l.ends_with(" 0")));
    }

    #[test]
    fn plain_netlist_agrees_with_ext() {
        let text = written(&request("plain/route_top_plain_hier.spice", Some("extresist"), false, "plain.spice"));
        let hazards = hazard_lines(&text);
        assert_eq!(hazards.len(), 1, "{hazards:?}");
        assert!(hazards[0].contains("instance pin Xxdrv0:X is on node OUT"));
    }

    #[test]
    fn extresist_netlist_without_ext_files_is_refused() {
        let error = reduce(&request("extresist/route_top_extresist_hier.spice", None, false, "refused.spice")).unwrap_err();
        assert!(error.contains("extresist on") && error.contains("--ext-dir") && error.contains(":438:"), "{error}");
        let error = reduce(&request("plain/route_top_plain_hier.spice", None, false, "collapsed.spice")).unwrap_err();
        assert!(error.contains("also a far end") && error.contains("--ext-dir"), "{error}");
    }

    #[test]
    fn strict_makes_a_hazard_an_error() {
        let error = reduce(&request("extresist/route_top_extresist_hier.spice", Some("extresist"), true, "strict.spice")).unwrap_err();
        assert!(error.contains("--strict"), "{error}");
    }

    #[test]
    fn negative_capacitor_is_reported() {
        let text = written(&request("hazards/negative_capacitor.spice", Some("extresist"), false, "negative.spice"));
        assert!(hazard_lines(&text).iter().any(|h| h.contains(":472: capacitor C2 is negative")), "{text}");
    }

    #[test]
    fn substrate_node_that_is_not_a_port_is_reported() {
        let text = written(&request("hazards/substrate_not_a_port.spice", Some("extresist"), false, "substrate.spice"));
        assert!(hazard_lines(&text).iter().any(|h| h.contains(":492: substrate node VSUBS is not a port of route_top")), "{text}");
    }

    #[test]
    fn unreached_port_fails() {
        let error = reduce(&request("hazards/unreached_port.spice", Some("extresist"), false, "unreached.spice")).unwrap_err();
        assert!(error.contains("port SPARE"), "{error}");
    }

    #[test]
    fn flat_netlist_fails_at_its_first_foreign_line() {
        let mut flat = request("plain/route_top_plain.spice", None, false, "flat.spice");
        flat.driver = DriverName::Node("OUT".into());
        let error = reduce(&flat).unwrap_err();
        assert!(error.starts_with("tests/cases/ext2spice/plain/route_top_plain.spice:"), "{error}");
    }

    #[test]
    fn missing_ext_files_fail() {
        let error = reduce(&request("extresist/route_top_extresist_hier.spice", Some("plain"), false, "missing.spice")).unwrap_err();
        assert!(error.contains("route_top.res.ext"), "{error}");
    }

    #[test]
    fn totals_just_past_half_a_percent_are_reported() {
        let ext = rebuild::Totals { ground: 10e-15, coupling: 20e-15 };
        for (factor, reported) in [(1.0051, true), (0.9949, true), (1.0049, false), (0.9951, false)] {
            for (ground, coupling) in [(10e-15 * factor, 20e-15), (10e-15, 20e-15 * factor)] {
                let mut hazards = Vec::new();
                compare_totals(&mut hazards, "n.spice", "net", (ground, coupling), ext);
                assert_eq!(hazards.len(), usize::from(reported), "{factor}: {hazards:?}");
            }
        }
        let mut hazards = Vec::new();
        compare_totals(&mut hazards, "n.spice", "net", (1e-18, 0.0), rebuild::Totals::default());
        assert_eq!(hazards.len(), 1);
    }

    // copies and links
    fn copies(name: &str) -> (PathBuf, PathBuf) {
        let folder = std::env::temp_dir().join(format!("oxbow-user-{name}-{}", std::process::id()));
        let link = folder.with_extension("link");
        std::fs::remove_dir_all(&folder).ok();
        std::fs::remove_file(&link).ok();
        std::fs::create_dir_all(folder.join("ext")).unwrap();
        for file in ["route_top.ext", "route_top.res.ext", "sky130_fd_sc_hd__buf_8.ext", "sky130_fd_sc_hd__buf_8.res.ext"] {
            std::fs::copy(PathBuf::from(FOLDER).join("extresist").join(file), folder.join("ext").join(file)).unwrap();
        }
        std::fs::copy(PathBuf::from(FOLDER).join("extresist/route_top_extresist_hier.spice"), folder.join("route.spice")).unwrap();
        std::fs::hard_link(folder.join("route.spice"), folder.join("hard.spice")).unwrap();
        std::os::unix::fs::symlink(folder.join("route.spice"), folder.join("soft.spice")).unwrap();
        std::os::unix::fs::symlink(&folder, &link).unwrap();
        (folder, link)
    }

    #[test]
    fn output_that_is_an_input_is_refused() {
        let (folder, link) = copies("same");
        let input = folder.join("route.spice");
        let before = std::fs::read_to_string(&input).unwrap();
        let at = |netlist: &PathBuf, output: PathBuf| Request { netlist: netlist.clone(), ext_dir: Some(folder.join("ext")), output, ..request("", None, false, "") };

        // the input by every spelling
        let up = "../".repeat(std::env::current_dir().unwrap().components().count() - 1);
        let relative = PathBuf::from(format!("{up}{}", input.display().to_string().trim_start_matches('/')));
        let spellings = [input.clone(), folder.join(".").join("route.spice"), folder.join("ext/../route.spice"), link.join("route.spice"), folder.join("hard.spice"), folder.join("soft.spice"), relative];
        for output in spellings {
            let error = reduce(&at(&input, output.clone())).unwrap_err();
            assert!(error.contains("is the input netlist"), "{}: {error}", output.display());
            assert_eq!(std::fs::read_to_string(&input).unwrap(), before, "{}", output.display());
        }
        let error = reduce(&at(&link.join("route.spice"), input.clone())).unwrap_err();
        assert!(error.contains("is the input netlist"), "{error}");

        // refused before reading
        std::fs::write(folder.join("garbled.spice"), "R1 a b abc\n").unwrap();
        let error = reduce(&at(&folder.join("garbled.spice"), folder.join("garbled.spice"))).unwrap_err();
        assert!(error.contains("is the input netlist"), "{error}");

        // the Magic files of --ext-dir
        for output in [folder.join("ext/route_top.ext"), link.join("ext/route_top.res.ext")] {
            let file = folder.join("ext").join(output.file_name().unwrap());
            let extracted = std::fs::read_to_string(&file).unwrap();
            let error = reduce(&at(&input, output.clone())).unwrap_err();
            assert!(error.contains("--ext-dir") && error.contains(&*output.file_name().unwrap().to_string_lossy()), "{error}");
            assert_eq!(std::fs::read_to_string(&file).unwrap(), extracted);
        }

        // new files are written
        for output in [link.join("new.spice"), folder.join("other.spice")] {
            assert_eq!(reduce(&at(&input, output.clone())), Ok(true), "{}", output.display());
            assert!(std::fs::read_to_string(&output).unwrap().contains("Rred1 "));
        }
        assert_eq!(std::fs::read_to_string(&input).unwrap(), before);
        std::fs::remove_file(&link).ok();
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn route_net_takes_the_far_end_name_of_the_netlist() {
        // far end in lower case
        let netlist = netlist::parse(".subckt cell A VGND VNB VPB VPWR X\n.ends\n.subckt top IN OUT VPWR VGND\nXdrv0 IN VGND VGND VPWR VPWR n1 cell\nR1 n1 n2 10\nR2 n2 OUT 10\nC1 n2 VGND 1f\nC2 OUT VGND 1f\n.ends\n", "t.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let terminals = Terminals { driver: "n1".into(), far_ends: vec!["out".into()], grounds: Vec::new() };
        let route = netlist::route(&netlist, &top, &terminals, false).unwrap();
        assert_eq!(route.network.nets[0].name, "OUT");

        // doubled capacitor fails, naming OUT
        let mut reduction = ticer::reduce(&route.network, 4e-12);
        reduction.network.capacitors[0].farads *= 2.0;
        let failures = invariants::check(&route.network, &reduction).unwrap().failures;
        assert!(failures.iter().any(|f| f.starts_with("net OUT: ")), "{failures:?}");

        // rebuilt from .ext
        let mut rebuilt = request("extresist/route_top_extresist_hier.spice", Some("extresist"), false, "named.spice");
        rebuilt.far_ends = vec!["out".into()];
        let text = written(&rebuilt);
        let mut lines = text.lines();
        assert_eq!(lines.next(), Some("* TICER threshold 4 ps, given by the test"));
        let second = lines.next().unwrap_or("");
        assert!(second.starts_with("* route OUT: "), "{second}");
        let hazards = hazard_lines(&text);
        assert!(hazards.iter().any(|h| h.contains(": net OUT: ground capacitance ")), "{hazards:?}");
        assert!(!hazards.iter().any(|h| h.contains("net route_top")), "{hazards:?}");
    }

    // independent deck
    fn second_simulation(unreduced: &std::path::Path, edge: decks::Edge) -> f64 {
        let text = std::fs::read_to_string(unreduced).unwrap();
        let ports: Vec<&str> = text.lines().rev().find(|l| l.to_ascii_lowercase().starts_with(".subckt route_top ")).unwrap().split_whitespace().skip(2).collect();
        let pins: Vec<&str> = ports
            .iter()
            .map(|p| match *p {
                "IN" => "a",
                "OUT" => "out",
                "VPWR" => "vdd",
                _ => "0",
            })
            .collect();
        let (from, to) = if edge == decks::Edge::Rise { (0.0, 1.8) } else { (1.8, 0.0) };
        let models = decks::models_text(&decks::Setup::kit("tt").unwrap()).unwrap();
        let mut deck = format!(
            "* second simulation\n{models}\n.options reltol=1e-4 method=trap rshunt=1e12 klu\nvdd vdd 0 1.8\nvin a 0 pwl(0 {from} 20p {from} {}p {to})\nxtop {} route_top\ncload out 0 10f\n",
            20.0 + 50.0 / 0.6,
            pins.join(" ")
        );
        deck += &text.lines().filter(|l| l.trim().to_ascii_lowercase() != ".end").collect::<Vec<_>>().join("\n");
        let sense = edge.name();
        deck += &format!("\n.control\ntran 0.1p 3n\nmeas tran delay trig v(a) val=0.9 {sense}=1 targ v(out) val=0.9 {sense}=1\n.endc\n.end\n");
        let folder = crate::extract::magic::run_folder("second").unwrap();
        let values = crate::simulate::ngspice::run(&deck, &folder, &["delay".to_string()]).unwrap();
        std::fs::remove_dir_all(&folder).ok();
        values["delay"]
    }

    #[test]
    fn check_simulates_each_netlist_and_a_second_deck_agrees() {
        use user_route::Form;
        for (netlist, name) in [("extresist/route_top_extresist_hier.spice", "extresist"), ("plain/route_top_plain_hier.spice", "plain")] {
            let mut checked_request = request(netlist, Some("extresist"), false, &format!("checked-{name}.spice"));
            checked_request.check = Some(user_route::Stimulus { corner: "tt".into(), input_pin: "Xxdrv0:A".into(), slew_ps: 50.0, load_ff: 10.0 });
            let (written, checked) = reduce_and_check(&checked_request).unwrap();
            let checked = checked.unwrap();
            assert!(written && checked.pass, "{name}");
            assert!(checked.written.is_some(), "{name}: the netlist as written was not simulated");
            for edge in decks::Edge::BOTH {
                let flat = checked.reference[&(Form::Flat, "OUT".to_string(), edge)].delay;
                let instance = checked.reference[&(Form::Instance, "OUT".to_string(), edge)].delay;
                let reduced = checked.reduced[&(Form::Flat, "OUT".to_string(), edge)].delay;
                let second = second_simulation(&checked.unreduced, edge);
                eprintln!("{name} {}: unreduced {flat:e} s flat, {instance:e} s as an instance, reduced {reduced:e} s, second deck {second:e} s", edge.name());
                assert!((second - flat).abs() <= 0.005 * flat, "{name} {}: {second:e} against {flat:e}", edge.name());
            }
            let folder = checked.folder.to_path_buf();
            drop(checked);
            assert!(!folder.exists(), "{name}: {} left after a passing check", folder.display());
            std::fs::remove_file(&checked_request.output).ok();
        }
    }

    #[test]
    fn check_needs_a_port_for_the_instance_form() {
        let netlist = netlist::parse(".subckt top OUT VPWR VGND\nXdrv0 IN VGND VGND VPWR VPWR OUT cell\nR1 OUT OUT2 10\n.ends\n.subckt cell A VGND VNB VPB VPWR X\n.ends\n", "t.spice").unwrap();
        let stimulus = user_route::Stimulus { corner: "tt".into(), input_pin: "Xdrv0:A".into(), slew_ps: 50.0, load_ff: 10.0 };
        let far_ends = vec!["OUT".to_string()];
        let bench = user_route::Bench { top: Some("top"), far_ends: &far_ends, grounds: &[], stimulus: &stimulus, window: 1e-9, ties: &[] };
        let (forms, notes) = user_route::forms(&netlist, &bench, "IN").unwrap();
        assert_eq!(forms, vec![user_route::Form::Flat]);
        assert!(notes[0].contains("input IN is no port of top"), "{notes:?}");
        let (forms, notes) = user_route::forms(&netlist, &bench, "OUT").unwrap();
        assert_eq!(forms.len(), 2);
        assert!(notes.is_empty());
    }

    // elmore delay, coupling grounded
    fn spef_elmore(spef: &crate::formats::spef::Spef, load: f64) -> f64 {
        use crate::formats::spef::Connection;
        let route = &spef.nets[0];
        let mut network = Network::default();
        network.add_net(&route.name);
        let mut ids: BTreeMap<String, usize> = BTreeMap::new();
        let mut id = |network: &mut Network, name: &str| *ids.entry(name.to_string()).or_insert_with(|| network.add_node(0, name));
        for connection in &route.connections {
            match connection {
                Connection::Pin { instance, pin, direction: 'O', .. } => network.nets[0].driver = id(&mut network, &format!("{instance}:{pin}")),
                Connection::Port { name, direction: 'O' } => {
                    let far = id(&mut network, name);
                    network.nets[0].far_ends.push(far);
                }
                _ => {}
            }
        }
        for r in &route.resistors {
            let (a, b) = (id(&mut network, &r.a), id(&mut network, r.b.as_deref().unwrap()));
            network.resistor(a, b, r.value);
        }
        for c in &route.capacitors {
            let a = id(&mut network, &c.a);
            network.ground_cap(a, c.value);
        }
        moments(&network, 0, load).unwrap().slowest().elmore()
    }

    #[test]
    fn check_times_the_spef_in_opensta_on_both_routes() {
        use user_route::Form;
        for (netlist, ext_dir, name) in [("plain/route_top_plain_hier.spice", "extresist", "route_top"), ("long/plain/route_long_plain_hier.spice", "long/extresist", "route_long")] {
            let mut timed = request(netlist, Some(ext_dir), false, &format!("sta-{name}.spice"));
            let spef_path = timed.output.with_extension("spef");
            timed.spef = Some(spef_path.clone());
            timed.check = Some(user_route::Stimulus { corner: "tt".into(), input_pin: "Xxdrv0:A".into(), slew_ps: 50.0, load_ff: 10.0 });
            let (written, checked) = reduce_and_check(&timed).unwrap();
            let checked = checked.unwrap();
            assert!(written && checked.pass, "{name}");
            let text = std::fs::read_to_string(&spef_path).unwrap();
            let spef = crate::formats::spef::read(&text, &spef_path.display().to_string()).unwrap();
            assert_eq!(spef.design, name);
            let elmore = spef_elmore(&spef, 10e-15);
            let delays = checked.opensta.as_ref().unwrap();
            for edge in decks::Edge::BOTH {
                let opensta = delays[&("OUT".to_string(), edge)];
                let ngspice = checked.reduced[&(Form::Flat, "OUT".to_string(), edge)].delay;
                eprintln!(
                    "{name} {}: OpenSTA {:.3} ps (driver {:.3} ps, wire {:.3} ps), ngspice {:.3} ps, {:+.2}%; Elmore of the wire {:.3} ps",
                    edge.name(),
                    opensta.total * 1e12,
                    opensta.cell * 1e12,
                    opensta.wire * 1e12,
                    ngspice * 1e12,
                    100.0 * (opensta.total - ngspice) / ngspice,
                    elmore * 1e12
                );
                // Elmore bounds an RC tree's 50% delay from above, and the driver's own ramp at its pin brings the wire part further below it
                assert!(opensta.wire <= elmore && opensta.wire >= 0.75 * elmore, "{name} {}: wire {:e} s against Elmore {elmore:e} s", edge.name(), opensta.wire);
            }
            let folder = spef_path.parent().unwrap();
            let stem = format!("oxbow-user-{}-sta-{name}", std::process::id());
            let left: Vec<_> = std::fs::read_dir(folder).unwrap().filter_map(|e| e.ok()).map(|e| e.file_name().to_string_lossy().to_string()).filter(|f| f.contains(&stem) && f.ends_with(".tmp")).collect();
            assert!(left.is_empty(), "{left:?}");
            std::fs::remove_file(&timed.output).ok();
            std::fs::remove_file(&spef_path).ok();
        }
    }

    #[test]
    fn failed_spef_leaves_both_outputs_as_they_were() {
        let folder = std::env::temp_dir().join(format!("oxbow-user-atomic-{}", std::process::id()));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string(PathBuf::from(FOLDER).join("plain/route_top_plain_hier.spice")).unwrap();
        let noin = text.replace(".subckt route_top OUT NB IN VPWR VGND", ".subckt route_top OUT NB VPWR VGND");
        assert_ne!(noin, text);
        std::fs::write(folder.join("noin.spice"), noin).unwrap();
        let small = ".subckt cell A VGND VNB VPB VPWR X\n.ends\n.subckt top IN OUT VPWR VGND\nXdrv IN VGND VGND VPWR VPWR n1 cell\nR1 n1 n2 10\nR2 n2 OUT 10\nC1 n2 VGND 1f\nC2 OUT VGND 1f\n.ends\n";
        std::fs::write(folder.join("small.spice"), small).unwrap();

        // failing after and before staging
        let mut staged = Request { netlist: folder.join("noin.spice"), output: folder.join("out.spice"), spef: Some(folder.join("out.spef")), ..request("", Some("extresist"), false, "") };
        staged.check = Some(user_route::Stimulus { corner: "tt".into(), input_pin: "Xxdrv0:A".into(), slew_ps: 50.0, load_ff: 10.0 });
        let unstaged = Request {
            netlist: folder.join("small.spice"),
            driver: DriverName::Pin("Xdrv:X".into()),
            far_ends: vec!["n2".into()],
            output: folder.join("out.spice"),
            spef: Some(folder.join("out.spef")),
            ..request("", None, false, "")
        };
        for (failing, expected) in [(staged, "which is no port of route_top"), (unstaged, "far end n2 is no port of top")] {
            std::fs::write(folder.join("out.spice"), "old netlist\n").unwrap();
            std::fs::write(folder.join("out.spef"), "old spef\n").unwrap();
            let error = reduce(&failing).unwrap_err();
            assert!(error.contains(expected), "{error}");
            assert_eq!(std::fs::read_to_string(folder.join("out.spice")).unwrap(), "old netlist\n");
            assert_eq!(std::fs::read_to_string(folder.join("out.spef")).unwrap(), "old spef\n");
            let names: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
            assert_eq!(names.len(), 4, "{names:?}");
        }

        // a folder as the spef
        let error = reduce(&Request { spef: Some(folder.clone()), ..request("plain/route_top_plain_hier.spice", Some("extresist"), false, "folder.spice") }).unwrap_err();
        assert!(error.contains("a folder"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn opensta_line_needs_the_flat_ngspice_delay() {
        use crate::sta::comparison::StaDelay;
        let mut delays = route_spef::Delays::new();
        delays.insert(("OUT".into(), decks::Edge::Rise), StaDelay { cell: 90e-12, wire: 10e-12, total: 100e-12 });
        let mut reduced = user_route::Results::new();
        reduced.insert((user_route::Form::Flat, "out".into(), decks::Edge::Rise), user_route::Measured { delay: 80e-12, slew: 50e-12 });
        reduced.insert((user_route::Form::Instance, "OUT".into(), decks::Edge::Fall), user_route::Measured { delay: 70e-12, slew: 50e-12 });
        let lines = opensta_lines(&delays, &reduced).unwrap();
        assert_eq!(lines, ["OpenSTA OUT rise: delay 100.000 ps on the SPEF (driver 90.000 ps, wire 10.000 ps), ngspice 80.000 ps on the reduced netlist, +25.00% (not gated)"]);
        delays.insert(("OUT".into(), decks::Edge::Fall), StaDelay { cell: 90e-12, wire: 10e-12, total: 100e-12 });
        assert!(opensta_lines(&delays, &reduced).unwrap_err().contains("no flat delay at OUT fall"));
    }

    fn checked(netlist: &str, ext_dir: &str, input_pin: &str, slew_ps: f64, output: &str) -> crate::commands::reduce::Request {
        crate::commands::reduce::Request {
            netlist: PathBuf::from(ROUTES).join(netlist),
            driver: crate::commands::reduce::DriverName::Pin("Xxdrv0:X".into()),
            far_ends: vec!["OUT".into()],
            top: None,
            grounds: Vec::new(),
            ext_dir: Some(PathBuf::from(ROUTES).join(ext_dir)),
            strict: false,
            threshold_ps: 4.0,
            threshold_source: "given by the test".into(),
            output: std::env::temp_dir().join(format!("oxbow-simcheck-{}-{output}", std::process::id())),
            spef: None,
            check: Some(Stimulus { corner: "tt".into(), input_pin: input_pin.into(), slew_ps, load_ff: 10.0 }),
        }
    }

    // failed checks keep their folder
    fn remove_named_folder(error: &str) {
        if let Some(start) = error.find("/oxbow-reduce-check-") {
            let end = error[start + 1..].find('/').map_or(error.len(), |at| start + 1 + at);
            let folder = std::env::temp_dir().join(&error[start + 1..end]);
            std::fs::remove_dir_all(folder).ok();
        }
    }

    #[test]
    fn slow_input_ramp_fails_the_check() {
        let request = checked("plain/route_top_plain_hier.spice", "extresist", "Xxdrv0:A", 1e9, "slow.spice");
        let error = crate::commands::reduce::reduce(&request).unwrap_err();
        remove_named_folder(&error);
        std::fs::remove_file(&request.output).ok();
        assert!(error.contains("far end OUT rise after an input rise: delay -9") && error.contains("ps is not above zero (--input-slew-ps 1000000000)"), "{error}");
    }

    #[test]
    fn unlabelled_supply_pins_are_a_hazard_and_tied_by_check() {
        let mut request = checked("long/plain/route_long_bare_plain_hier.spice", "long/extresist", "Xxdrv0:A", 50.0, "bare.spice");
        request.check = None;
        assert_eq!(crate::commands::reduce::reduce(&request), Ok(true));
        let text = std::fs::read_to_string(&request.output).unwrap();
        std::fs::remove_file(&request.output).ok();
        for (node, pins) in [("xdrv0/VNB", "Xxdrv0:VGND Xxdrv0:VNB"), ("xdrv0/VPB", "Xxdrv0:VPB Xxdrv0:VPWR")] {
            let hazard = format!("* hazard: {ROUTES}/long/plain/route_long_bare_plain_hier.spice:50: node {node} holds supply pins {pins} and is no port");
            assert!(text.lines().any(|line| line.starts_with(&hazard)), "{hazard}");
        }

        // tied under --check
        let request = checked("long/plain/route_long_bare_plain_hier.spice", "long/extresist", "Xxdrv0:A", 50.0, "bare-checked.spice");
        let (written, checked) = crate::commands::reduce::reduce_and_check(&request).unwrap_or_else(|error| {
            remove_named_folder(&error);
            std::fs::remove_file(&request.output).ok();
            panic!("{error}")
        });
        let checked = checked.unwrap();
        std::fs::remove_dir_all(checked.unreduced.parent().unwrap()).ok();
        std::fs::remove_file(&request.output).ok();
        assert!(written && checked.pass);
        assert_eq!(checked.reference.len(), 4);
        for (key, measured) in &checked.reference {
            eprintln!("{} {} {}: {:.3} ps", key.0.name(), key.1, key.2.name(), measured.delay * 1e12);
            assert!(measured.delay > 20e-12 && measured.delay < 1e-9, "{key:?}: {measured:?}");
        }
    }

    #[test]
    fn driver_output_as_input_is_refused_before_ngspice() {
        let request = checked("plain/route_top_plain_hier.spice", "extresist", "Xxdrv0:X", 50.0, "output-pin.spice");
        let error = crate::commands::reduce::reduce(&request).unwrap_err();
        assert!(error.contains("--input-pin Xxdrv0:X") && error.contains("route_top_plain_hier.spice"), "{error}");
        assert!(!request.output.exists(), "{error}");
    }

    #[test]
    fn unknown_input_pin_names_the_users_netlist() {
        for (pin, says) in [("Xxdrv0:Q", "no pin Q"), ("Xnope:A", "no instance Xnope")] {
            let request = checked("plain/route_top_plain_hier.spice", "extresist", pin, 50.0, "unknown-pin.spice");
            let error = crate::commands::reduce::reduce(&request).unwrap_err();
            assert!(error.contains(&format!("--input-pin {pin}")) && error.contains(says), "{error}");
            assert!(error.contains("plain/route_top_plain_hier.spice") && !error.contains("unreduced.spice"), "{error}");
            assert!(!request.output.exists(), "{error}");
        }
    }

    // The driver pin gets a node of its own, the two via resistors of
    // route_long.res.ext lead to OUT.n0, and the 732.898 ohm wire is cut into
    // equal sections with every capacitor on OUT spread along them, half a
    // share at each end.
    fn hand_split_delay(sections: usize, edge: crate::simulate::decks::Edge) -> f64 {
        let text = std::fs::read_to_string("tests/cases/ext2spice/long/plain/route_long_plain_hier.spice").unwrap();
        let node = |k: usize| if k == sections { "OUT".to_string() } else { format!("hand{k}") };
        let mut top = false;
        let mut cell = Vec::new();
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if line.starts_with(".subckt route_long ") {
                top = true;
            } else if top && words.first() == Some(&".ends") {
                top = false;
                cell.push("rpin1 pin hand0 4.26667\nrpin2 pin hand0 12.8".to_string());
                for k in 0..sections {
                    cell.push(format!("rhand{k} {} {} {:e}", node(k), node(k + 1), 732.898 / sections as f64));
                }
            } else if top && words.first() == Some(&"Xxdrv0") {
                assert_eq!(words[6], "OUT");
                let mut moved = words.clone();
                moved[6] = "pin";
                cell.push(moved.join(" "));
                continue;
            } else if top && line.starts_with('C') && words[1..3].contains(&"OUT") {
                let other = if words[1] == "OUT" { words[2] } else { words[1] };
                let farads: f64 = words[3].trim_end_matches('f').parse::<f64>().unwrap() * 1e-15;
                for k in 0..=sections {
                    let share = if k == 0 || k == sections { 0.5 } else { 1.0 };
                    cell.push(format!("{}_{k} {} {other} {:e}", words[0], node(k), share * farads / sections as f64));
                }
                continue;
            }
            cell.push(line.to_string());
        }

        let (from, to) = if edge == crate::simulate::decks::Edge::Rise { (0.0, 1.8) } else { (1.8, 0.0) };
        let models = crate::simulate::decks::models_text(&crate::simulate::decks::Setup::kit("tt").unwrap()).unwrap();
        let sense = edge.name();
        let deck = format!(
            "* route_long split by hand into {sections} sections\n{models}\n.options reltol=1e-4 method=trap rshunt=1e12 klu\nvdd vdd 0 1.8\nvin a 0 pwl(0 {from} 20p {from} {}p {to})\nxtop out 0 a vdd 0 route_long\ncload out 0 10f\n{}\n.control\ntran 0.1p 4n\nmeas tran delay trig v(a) val=0.9 {sense}=1 targ v(out) val=0.9 {sense}=1\n.endc\n.end\n",
            20.0 + 50.0 / 0.6,
            cell.join("\n")
        );
        let folder = crate::extract::magic::run_folder("handsplit").unwrap();
        let values = crate::simulate::ngspice::run(&deck, &folder, &["delay".to_string()]).unwrap();
        std::fs::remove_dir_all(&folder).ok();
        values["delay"]
    }

    #[test]
    fn refined_reference_times_like_a_route_split_by_hand() {
        use crate::verify::user_route::{Form, Stimulus};
        use crate::commands::reduce::{reduce_and_check, DriverName, Request};
        let folder = Path::new("tests/cases/ext2spice/long");
        let request = Request {
            netlist: folder.join("plain/route_long_plain_hier.spice"),
            driver: DriverName::Pin("Xxdrv0:X".into()),
            far_ends: vec!["OUT".into()],
            top: None,
            grounds: Vec::new(),
            ext_dir: Some(folder.join("extresist")),
            strict: false,
            threshold_ps: 4.0,
            threshold_source: "given by the test".into(),
            output: std::env::temp_dir().join(format!("oxbow-rebuild-{}-hand.spice", std::process::id())),
            spef: None,
            check: Some(Stimulus { corner: "tt".into(), input_pin: "Xxdrv0:A".into(), slew_ps: 50.0, load_ff: 10.0 }),
        };
        let (_, checked) = reduce_and_check(&request).unwrap();
        std::fs::remove_file(&request.output).ok();
        let checked = checked.unwrap();
        let unrefined = checked.unrefined.expect("the unrefined reference was not simulated");
        for edge in crate::simulate::decks::Edge::BOTH {
            let key = (Form::Instance, "OUT".to_string(), edge);
            let (refined, coarse) = (checked.reference[&key].delay, unrefined[&key].delay);
            let hand = hand_split_delay(256, edge);
            eprintln!("{}: refined {refined:e} s, unrefined {coarse:e} s, split by hand into 256 sections {hand:e} s", edge.name());
            // the route as rebuilt times 2.0% to 2.4% slow here
            assert!(((refined - hand) / hand).abs() < 0.001, "{}: refined {refined:e} against {hand:e}", edge.name());
            assert!(((coarse - hand) / hand).abs() > 0.01, "{}: unrefined {coarse:e} against {hand:e}", edge.name());
        }
    }
}
