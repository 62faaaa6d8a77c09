use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::simulate::decks::{self, Edge, Models, Setup};
use crate::simulate::decks::SETTLE_SHARE;
use crate::verify::reduction::{BOUND_FLOOR, BOUND_SHARE, MAX_DOUBLINGS};
use crate::formats::netlist::{self, Element, Netlist, Top};
use crate::network::Network;
use crate::common::template::{load, render};
use crate::{simulate::corner, simulate::ngspice};

// for reduce --check
#[derive(Clone, Debug)]
pub struct Stimulus {
    pub corner: String,
    // such as Xdrv0:A
    pub input_pin: String,
    pub slew_ps: f64,
    pub load_ff: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Form {
    // body at the top level
    Flat,
    // placed, reached through ports
    Instance,
}

impl Form {
    pub fn name(self) -> &'static str {
        match self {
            Form::Flat => "flat",
            Form::Instance => "instance",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub delay: f64,
    pub slew: f64,
}

// keyed by far-end edge
pub type Results = BTreeMap<(Form, String, Edge), Measured>;

pub struct Bench<'a> {
    pub top: Option<&'a str>,
    pub far_ends: &'a [String],
    pub grounds: &'a [String],
    pub stimulus: &'a Stimulus,
    // before any doubling
    pub window: f64,
    pub ties: &'a [Tie],
}

// tied by pin name
#[derive(Clone, Debug, PartialEq)]
pub struct Tie {
    pub node: String,
    pub high: bool,
    pub port: bool,
    pub pins: Vec<String>,
}

// ramp end against stop time
pub const RAMP_END_SHARE: f64 = 0.5;

const HIGH: [&str; 2] = ["vpwr", "vpb"];

fn level(name: &str, grounds: &[String]) -> Option<bool> {
    let key = netlist::key(name);
    if HIGH.contains(&key.as_str()) {
        Some(true)
    } else if netlist::SUPPLY_NAMES.contains(&key.as_str()) || grounds.iter().any(|g| netlist::key(g) == key) {
        Some(false)
    } else {
        None
    }
}

fn is_end_card(line: &str) -> bool {
    netlist::key(line.trim()) == ".end"
}

pub fn input_node(netlist: &Netlist, top: &Top, pin: &str, driver: &str, driver_pin: Option<&str>, route: &Network, grounds: &[String]) -> Result<String, String> {
    let key = netlist::key;
    let refuse = |line: Option<usize>, why: String| match line {
        Some(line) => format!("{}:{line}: --input-pin {pin}: {why}", netlist.origin),
        None => format!("{}: --input-pin {pin}: {why}", netlist.origin),
    };
    let (instance, pin_name) = pin.split_once(':').ok_or_else(|| refuse(None, "expected INSTANCE:PIN".into()))?;
    let (card, pins, cell) = top
        .elements
        .iter()
        .find_map(|placed| match &placed.element {
            Element::Instance { name, pins, cell } if key(name) == key(instance) => Some((placed.card, pins, cell)),
            _ => None,
        })
        .ok_or_else(|| refuse(None, format!("no instance {instance} in {}", top.name.as_deref().unwrap_or("the file"))))?;
    let line = Some(netlist.cards[card].first);
    let subckt = netlist.subckt(cell).ok_or_else(|| refuse(line, format!("cell {cell} of {instance} is not defined in the file")))?;
    let index = subckt.ports.iter().position(|p| key(p) == key(pin_name)).ok_or_else(|| refuse(line, format!("cell {cell} has no pin {pin_name} (its pins are {})", subckt.ports.join(" "))))?;
    let node = *pins.get(index).ok_or_else(|| refuse(line, format!("{instance} has {} pins, {cell} has {} ports", pins.len(), subckt.ports.len())))?;

    if netlist::SUPPLY_NAMES.contains(&key(pin_name).as_str()) {
        return Err(refuse(line, format!("{pin_name} is a supply pin of {cell}")));
    }
    match driver_pin {
        Some(driver_pin) => {
            let (driver_instance, driver_name) = driver_pin.split_once(':').unwrap_or((driver_pin, ""));
            if key(driver_instance) != key(instance) {
                return Err(refuse(line, format!("{instance} is not the driver instance {driver_instance} of --driver-pin {driver_pin}")));
            }
            if key(driver_name) == key(pin_name) {
                return Err(refuse(line, format!("this is the driver's output pin (--driver-pin {driver_pin}); give an input pin of {driver_instance}")));
            }
        }
        None => {
            if !pins.iter().any(|p| key(p) == key(driver)) {
                return Err(refuse(line, format!("{instance} has no pin on the driver node {driver}, so it is not the driver instance")));
            }
        }
    }
    if route.nodes.iter().any(|n| n.net == 0 && key(&n.name) == key(node)) {
        return Err(refuse(line, format!("its node {node} is on the route from {driver}; the input pin must be an input of the driver instance, off the route")));
    }
    if node == "0" || level(node, grounds).is_some() {
        return Err(refuse(line, format!("its node {node} is a supply or ground node")));
    }
    Ok(node.to_string())
}

pub fn ties(netlist: &Netlist, top: &Top, route: &Network, input: &str, grounds: &[String]) -> Result<Vec<Tie>, String> {
    let key = netlist::key;
    let terminals = netlist::Terminals { grounds: grounds.to_vec(), ..Default::default() };
    let (pins, _) = netlist::unnamed_power_pins(netlist, top, &terminals);
    let mut ties: Vec<(Tie, usize)> = Vec::new();
    for pin in &pins {
        let at = netlist.cards[pin.card].first;
        if route.nodes.iter().any(|n| n.net == 0 && key(&n.name) == key(&pin.node)) {
            return Err(format!("{}:{at}: supply pin {} is on route node {}, which --check cannot tie to a rail", netlist.origin, pin.pin, pin.node));
        }
        if key(&pin.node) == key(input) {
            return Err(format!("{}:{at}: supply pin {} is on the input node {} of --input-pin", netlist.origin, pin.pin, pin.node));
        }
        match ties.iter_mut().find(|(tie, _)| key(&tie.node) == key(&pin.node)) {
            Some((tie, first)) if tie.high != pin.high => {
                let kind = |high: bool| if high { "supply" } else { "ground" };
                return Err(format!(
                    "{}:{at}: node {} holds {} pin {} here and {} pin {} at line {first}, so --check cannot tie it",
                    netlist.origin,
                    pin.node,
                    kind(pin.high),
                    pin.pin,
                    kind(tie.high),
                    tie.pins[0]
                ));
            }
            Some((tie, _)) => tie.pins.push(pin.pin.clone()),
            None => ties.push((Tie { node: pin.node.clone(), high: pin.high, port: pin.port, pins: vec![pin.pin.clone()] }, at)),
        }
    }
    Ok(ties.into_iter().map(|(tie, _)| tie).collect())
}

// refusals before any simulation
pub fn preflight(netlist: &Netlist, top: &Top, stimulus: &Stimulus, driver: &str, driver_pin: Option<&str>, route: &Network, grounds: &[String]) -> Result<(Vec<Tie>, Vec<String>), String> {
    let input = input_node(netlist, top, &stimulus.input_pin, driver, driver_pin, route, grounds)?;
    let vdd = corner::corner(&stimulus.corner)?.vdd;
    let ties = ties(netlist, top, route, &input, grounds)?;
    let notes = ties
        .iter()
        .map(|tie| {
            let level = if tie.high { format!("{vdd} V (the {} supply)", stimulus.corner) } else { "0 V".to_string() };
            format!("{}: node {} of supply pins {} has no supply name and is tied to {level} in every deck", netlist.origin, tie.node, tie.pins.join(" "))
        })
        .collect();
    Ok((ties, notes))
}

fn ramp_inside(slew: f64, stop: f64) -> Result<(), String> {
    let end = decks::EDGE_START + decks::ramp_time(slew);
    if end <= RAMP_END_SHARE * stop {
        return Ok(());
    }
    Err(format!(
        "--input-slew-ps {}: the input ramp ends at {:.3} ps, past {RAMP_END_SHARE} of the transient's {:.3} ps",
        slew * 1e12,
        end * 1e12,
        stop * 1e12
    ))
}

fn measured(far: &str, input_edge: Edge, far_edge: Edge, delay: f64, slew: f64, slew_ps: f64) -> Result<Measured, String> {
    for (quantity, value) in [("delay", delay), ("slew", slew)] {
        if !(value > 0.0 && value.is_finite()) {
            return Err(format!(
                "far end {far} {} after an input {}: {quantity} {:.3} ps is not above zero (--input-slew-ps {slew_ps})",
                far_edge.name(),
                input_edge.name(),
                value * 1e12
            ));
        }
    }
    Ok(Measured { delay, slew })
}

// file lines without .end
fn body(netlist: &Netlist, top: Option<&netlist::Subckt>, flat: bool, inside: &[String]) -> String {
    let mut skip = Vec::new();
    let mut close_line = None;
    if let Some(subckt) = top {
        let (open, close) = (&netlist.cards[subckt.open], &netlist.cards[subckt.close]);
        if flat {
            skip.push(open.first..=open.last);
            skip.push(close.first..=close.last);
        }
        close_line = Some(close.first);
    }
    let mut text = String::new();
    for (index, line) in netlist.lines.iter().enumerate() {
        if close_line == Some(index + 1) {
            inside.iter().for_each(|extra| {
                text.push_str(extra);
                text.push('\n');
            });
        }
        if is_end_card(line) || skip.iter().any(|range| range.contains(&(index + 1))) {
            continue;
        }
        text.push_str(line);
        text.push('\n');
    }
    text
}

struct Deck {
    text: String,
    expected: Vec<String>,
    // far end and measure stem
    probes: Vec<(String, String)>,
}

fn deck(netlist: &Netlist, form: Form, bench: &Bench, input: &str, vdd: f64, window: f64) -> Result<Deck, String> {
    let stimulus = bench.stimulus;
    let corner = corner::corner(&stimulus.corner)?;
    let setup = Setup { corner: corner.name.clone(), vdd, style: corner.style.clone(), models: Models::Lib { corner: corner.name.clone(), temp: corner.temp } };
    let top = netlist.top(bench.top)?;
    let subckt = top.name.as_deref().and_then(|name| netlist.subckt(name));
    let slew = stimulus.slew_ps * 1e-12;
    let stop = decks::EDGE_START + decks::ramp_time(slew) + window;
    ramp_inside(slew, stop)?;
    let step = window / 2000.0;
    let tie = |node: &str| bench.ties.iter().find(|t| netlist::key(&t.node) == netlist::key(node));

    // supplies, loads and probes
    let mut supplies = Vec::new();
    let mut held = Vec::new();
    let mut loads = Vec::new();
    let mut probes = Vec::new();
    let mut instance = String::new();
    let mut inside = Vec::new();
    let deck_input;
    match form {
        Form::Flat => {
            let mut nodes: Vec<&str> = top.ports.iter().map(|p| p.as_ref()).collect();
            for placed in &top.elements {
                nodes.extend(placed.element.nodes());
            }
            let mut seen = std::collections::BTreeSet::new();
            for node in nodes {
                if !seen.insert(netlist::key(node)) || node == "0" {
                    continue;
                }
                if let Some(tie) = tie(node) {
                    supplies.push(format!("vtie{} {node} 0 {}", supplies.len(), if tie.high { vdd } else { 0.0 }));
                    continue;
                }
                match level(node, bench.grounds) {
                    Some(high) => supplies.push(format!("vsupply{} {node} 0 {}", supplies.len(), if high { vdd } else { 0.0 })),
                    None if top.ports.iter().any(|p| netlist::key(p) == netlist::key(node)) && netlist::key(node) != netlist::key(input) && !bench.far_ends.iter().any(|f| netlist::key(f) == netlist::key(node)) => {
                        held.push(format!("vheld{} {node} 0 0", held.len()))
                    }
                    None => {}
                }
            }
            for (index, far) in bench.far_ends.iter().enumerate() {
                loads.push(format!("cload{index} {far} 0 {:e}", stimulus.load_ff * 1e-15));
                probes.push((far.clone(), far.clone()));
            }
            deck_input = input.to_string();
        }
        Form::Instance => {
            let name = top.name.as_deref().ok_or("the file has no subcircuit to place")?;
            supplies.push(format!("vsupply0 supply_high 0 {vdd}"));
            let mut pins = Vec::new();
            for port in &top.ports {
                let key = netlist::key(port);
                if key == netlist::key(input) {
                    pins.push("in".to_string());
                } else if let Some(index) = bench.far_ends.iter().position(|f| netlist::key(f) == key) {
                    pins.push(format!("far{index}"));
                } else {
                    pins.push(match level(port, bench.grounds).or(tie(port).map(|t| t.high)) {
                        Some(true) => "supply_high".to_string(),
                        _ => "0".to_string(),
                    });
                }
            }
            // A tie that is no port gets a source inside the cell, because the
            // instance form reaches the cell only through its ports.
            for (index, tie) in bench.ties.iter().filter(|t| !t.port).enumerate() {
                inside.push(format!("vtie{index} {} 0 {}", tie.node, if tie.high { vdd } else { 0.0 }));
            }
            instance = format!("xcheck {} {name}\n", pins.join(" "));
            for (index, far) in bench.far_ends.iter().enumerate() {
                loads.push(format!("cload{index} far{index} 0 {:e}", stimulus.load_ff * 1e-15));
                probes.push((far.clone(), format!("far{index}")));
            }
            deck_input = "in".to_string();
        }
    }

    // edges and measures
    let mut edges = String::new();
    let mut expected = Vec::new();
    for input_edge in Edge::BOTH {
        let mut measures = String::new();
        for (index, (_, probe)) in probes.iter().enumerate() {
            let tag = format!("p{index}");
            measures.push_str(&render(
                load("check_measure.sp")?,
                "check_measure.sp",
                &[
                    ("edge", input_edge.name().to_string()),
                    ("far", tag.clone()),
                    ("input", deck_input.clone()),
                    ("probe", probe.clone()),
                    ("half", format!("{}", 0.5 * vdd)),
                    ("low", format!("{}", 0.2 * vdd)),
                    ("high", format!("{}", 0.8 * vdd)),
                    ("input_sense", decks::sense(input_edge).to_string()),
                    ("start", format!("{:e}", decks::EDGE_START / 2.0)),
                    // The end is measured one step early, because ngspice cannot
                    // find a value at the very last time point.
                    ("settle", format!("{:e}", stop - step)),
                ],
            )?);
            for quantity in ["delay", "low", "high", "start", "end"] {
                expected.push(format!("{quantity}_{}_{tag}", input_edge.name()));
            }
        }
        edges.push_str(&render(
            load("edge.sp")?,
            "edge.sp",
            &[
                ("edge", format!("after an input {}", input_edge.name())),
                ("alters", format!("alter @vin[pwl] = [ {} ]", decks::ramp(vdd, input_edge, decks::EDGE_START, slew))),
                ("step", format!("{step:e}")),
                ("stop", format!("{stop:e}")),
                ("measures", measures.trim_end().to_string()),
            ],
        )?);
    }

    let mut saves = vec![format!("v({deck_input})")];
    saves.extend(probes.iter().map(|(_, probe)| format!("v({probe})")));
    let text = render(
        load("check.sp")?,
        "check.sp",
        &[
            ("title", format!("{} form of {}", form.name(), netlist.origin)),
            ("models", decks::models_text(&setup)?),
            ("supplies", supplies.join("\n")),
            ("input", deck_input.clone()),
            ("ramp", decks::ramp(vdd, Edge::Rise, decks::EDGE_START, slew)),
            ("held", held.join("\n")),
            ("loads", loads.join("\n")),
            ("netlist", body(netlist, subckt, form == Form::Flat, &inside)),
            ("instance", instance),
            ("saves", saves.join(" ")),
            ("edges", edges),
        ],
    )?;
    Ok(Deck { text, expected, probes })
}

pub fn forms(netlist: &Netlist, bench: &Bench, input: &str) -> Result<(Vec<Form>, Vec<String>), String> {
    let top = netlist.top(bench.top)?;
    let Some(name) = top.name.as_deref() else {
        return Ok((vec![Form::Flat], vec![format!("{}: no subcircuit holds the route, so only the flat form is run", netlist.origin)]));
    };
    let is_port = |node: &str| top.ports.iter().any(|p| netlist::key(p) == netlist::key(node));
    if !is_port(input) {
        return Ok((vec![Form::Flat], vec![format!("{}: the driver's input {input} is no port of {name}, so only the flat form is run", netlist.origin)]));
    }
    if let Some(far) = bench.far_ends.iter().find(|f| !is_port(f)) {
        return Ok((vec![Form::Flat], vec![format!("{}: far end {far} is no port of {name}, so only the flat form is run", netlist.origin)]));
    }
    Ok((vec![Form::Flat, Form::Instance], Vec::new()))
}

fn run_form(netlist: &Netlist, form: Form, bench: &Bench, input: &str, folder: &Path) -> Result<Vec<(String, Edge, Measured)>, String> {
    let vdd = corner::corner(&bench.stimulus.corner)?.vdd;
    let mut window = bench.window;
    for doublings in 0..=MAX_DOUBLINGS {
        let deck = deck(netlist, form, bench, input, vdd, window)?;
        let values = ngspice::run(&deck.text, folder, &deck.expected)?;
        let mut rows = Vec::new();
        let mut unsettled = Vec::new();
        for input_edge in Edge::BOTH {
            for (index, (far, _)) in deck.probes.iter().enumerate() {
                let get = |quantity: &str| values[&format!("{quantity}_{}_p{index}", input_edge.name())];
                let far_edge = if get("start") < 0.5 * vdd { Edge::Rise } else { Edge::Fall };
                let rail = if far_edge == Edge::Rise { vdd } else { 0.0 };
                if !((get("end") - rail).abs() <= SETTLE_SHARE * vdd) {
                    unsettled.push(format!("{far} at {:.4} V after an input {}", get("end"), input_edge.name()));
                }
                rows.push((far.clone(), input_edge, far_edge, get("delay"), (get("high") - get("low")).abs()));
            }
        }
        if unsettled.is_empty() {
            let rows: Vec<(String, Edge, Measured)> = rows
                .into_iter()
                .map(|(far, input_edge, far_edge, delay, slew)| {
                    let measured = measured(&far, input_edge, far_edge, delay, slew, bench.stimulus.slew_ps).map_err(|e| format!("{}/deck.sp: {e}", folder.display()))?;
                    Ok((far, far_edge, measured))
                })
                .collect::<Result<_, String>>()?;
            for (far, edge, _) in &rows {
                if rows.iter().filter(|(f, e, _)| f == far && e == edge).count() != 1 {
                    return Err(format!("{}/deck.sp: far end {far} moved {} after both input edges", folder.display(), edge.name()));
                }
            }
            return Ok(rows);
        }
        if doublings == MAX_DOUBLINGS {
            return Err(format!("{}/deck.sp: far end not settled after {MAX_DOUBLINGS} doublings of the window: {}", folder.display(), unsettled.join(", ")));
        }
        window *= 2.0;
    }
    unreachable!()
}

pub fn simulate(path: &Path, bench: &Bench, root: &Path) -> Result<(Results, Vec<String>), String> {
    let netlist = netlist::read(path)?;
    let top = netlist.top(bench.top)?;
    let input = netlist.pin_node(&top, &bench.stimulus.input_pin).map_err(|e| format!("--input-pin {}: {e}", bench.stimulus.input_pin))?;
    let (forms, notes) = forms(&netlist, bench, &input)?;
    let runs: Vec<Vec<(String, Edge, Measured)>> = forms.par_iter().map(|&form| run_form(&netlist, form, bench, &input, &root.join(form.name()))).collect::<Result<_, _>>()?;
    let mut results = Results::new();
    for (form, rows) in forms.iter().zip(runs) {
        for (far, edge, measured) in rows {
            results.insert((*form, far, edge), measured);
        }
    }
    Ok((results, notes))
}

// as written, not gated
pub fn compare(reference: &Results, reduced: &Results, written: Option<&Results>) -> Result<(Vec<String>, bool), String> {
    if reference.is_empty() {
        return Err("no delay was measured".into());
    }
    let mut lines = Vec::new();
    let mut pass = true;
    for (key, before) in reference {
        let (form, far, edge) = key;
        let after = reduced.get(key).ok_or_else(|| format!("the reduced netlist has no {} {far} {} delay", form.name(), edge.name()))?;
        let error = (after.delay - before.delay).abs();
        let bound = (BOUND_SHARE * before.delay.abs()).max(BOUND_FLOOR);
        let within = error <= bound;
        pass &= within;
        let mut line = format!(
            "{} {far} {}: delay {:.3} ps unreduced, {:.3} ps reduced, error {:.3} ps against {:.3} ps {}; slew {:.3} ps unreduced, {:.3} ps reduced",
            form.name(),
            edge.name(),
            before.delay * 1e12,
            after.delay * 1e12,
            error * 1e12,
            bound * 1e12,
            if within { "(pass)" } else { "(FAIL)" },
            before.slew * 1e12,
            after.slew * 1e12
        );
        if let Some(written) = written {
            let as_written = written.get(key).ok_or_else(|| format!("the netlist as written has no {} {far} {} delay", form.name(), edge.name()))?;
            line += &format!(
                "; as ext2spice wrote it {:.3} ps, {:+.3} ps from the reference (not gated)",
                as_written.delay * 1e12,
                (as_written.delay - before.delay) * 1e12
            );
        }
        lines.push(line);
    }
    if let Some(key) = reduced.keys().find(|key| !reference.contains_key(key)) {
        return Err(format!("the reduced netlist has a {} {} {} delay that the reference lacks", key.0.name(), key.1, key.2.name()));
    }
    Ok((lines, pass))
}

pub fn root(stage: &str) -> Result<PathBuf, String> {
    crate::extract::magic::run_folder(stage)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    fn results(delay: f64) -> Results {
        let mut results = Results::new();
        results.insert((Form::Flat, "OUT".into(), Edge::Rise), Measured { delay, slew: 50e-12 });
        results
    }

    #[test]
    fn bound_is_the_larger_of_five_percent_and_two_ps() {
        // 2 ps floor below 40 ps
        assert!(compare(&results(30e-12), &results(31.99e-12), None).unwrap().1);
        assert!(!compare(&results(30e-12), &results(32.01e-12), None).unwrap().1);
        // 5% above, either direction
        assert!(compare(&results(200e-12), &results(209.9e-12), None).unwrap().1);
        assert!(!compare(&results(200e-12), &results(210.1e-12), None).unwrap().1);
        assert!(!compare(&results(200e-12), &results(189.9e-12), None).unwrap().1);
    }

    #[test]
    fn written_netlist_is_printed_and_not_gated() {
        let (lines, pass) = compare(&results(100e-12), &results(100e-12), Some(&results(150e-12))).unwrap();
        assert!(pass);
        assert!(lines[0].contains("+50.000 ps from the reference (not gated)"), "{lines:?}");
    }

    #[test]
    fn missing_or_extra_delays_fail() {
        assert!(compare(&Results::new(), &Results::new(), None).unwrap_err().contains("no delay"));
        assert!(compare(&results(1e-10), &Results::new(), None).unwrap_err().contains("reduced netlist has no flat OUT rise"));
        let mut extra = results(1e-10);
        extra.insert((Form::Instance, "OUT".into(), Edge::Fall), Measured { delay: 1e-10, slew: 1e-11 });
        assert!(compare(&results(1e-10), &extra, None).unwrap_err().contains("reference lacks"));
        assert!(compare(&results(1e-10), &results(1e-10), Some(&Results::new())).unwrap_err().contains("as written"));
    }

    #[test]
    fn supplies_take_their_levels() {
        let grounds = vec!["AGND".to_string()];
        assert_eq!(level("VPWR", &grounds), Some(true));
        assert_eq!(level("vpb", &grounds), Some(true));
        assert_eq!(level("VGND", &grounds), Some(false));
        assert_eq!(level("agnd", &grounds), Some(false));
        assert_eq!(level("OUT", &grounds), None);
    }

    #[test]
    fn flat_body_leaves_out_the_top_cards_and_end() {
        let netlist = netlist::parse("* title\n.subckt top A B\n+ C\nR1 A B 1\n.ends\n.end\n", "t.spice").unwrap();
        let top = netlist.subckt("top").unwrap();
        assert_eq!(body(&netlist, Some(top), true, &[]), "* title\nR1 A B 1\n");
        assert_eq!(body(&netlist, Some(top), false, &[]), "* title\n.subckt top A B\n+ C\nR1 A B 1\n.ends\n");
        assert_eq!(body(&netlist, None, true, &[]), "* title\n.subckt top A B\n+ C\nR1 A B 1\n.ends\n");
        let inside = ["vtie0 n 0 0".to_string()];
        assert_eq!(body(&netlist, Some(top), false, &inside), "* title\n.subckt top A B\n+ C\nR1 A B 1\nvtie0 n 0 0\n.ends\n");
        assert_eq!(body(&netlist, Some(top), true, &inside), "* title\nR1 A B 1\nvtie0 n 0 0\n");
    }

    const CELLS: &str = ".subckt buf A VGND VNB VPB VPWR X\n.ends\n";

    fn two_drivers(extra: &str) -> Netlist {
        let text = format!("{CELLS}.subckt top IN IN2 OUT VPWR VGND\nXdrv0 IN VGND VGND VPWR VPWR n1 buf\nXdrv1 IN2 VGND VGND VPWR VPWR n2 buf\nR1 n1 OUT 10\nR2 n2 OUT2 10\nC1 OUT VGND 1f\n{extra}.ends\n");
        netlist::parse(&text, "top.spice").unwrap()
    }

    fn route_of(netlist: &Netlist, driver: &str) -> Network {
        let top = netlist.top(None).unwrap();
        let terminals = netlist::Terminals { driver: driver.into(), far_ends: vec!["OUT".into()], grounds: Vec::new() };
        netlist::route(netlist, &top, &terminals, false).unwrap().network
    }

    #[test]
    fn input_pin_is_an_input_of_the_driver_off_the_route() {
        let netlist = two_drivers("");
        let top = netlist.top(None).unwrap();
        let route = route_of(&netlist, "n1");
        let input = |pin: &str, driver_pin: Option<&str>| input_node(&netlist, &top, pin, "n1", driver_pin, &route, &[]);
        assert_eq!(input("Xdrv0:A", Some("Xdrv0:X")), Ok("IN".to_string()));
        assert_eq!(input("xdrv0:a", None), Ok("IN".to_string()));
        for (pin, driver_pin, says) in [
            ("Xdrv0:X", Some("Xdrv0:X"), "driver's output pin"),
            ("Xdrv0:X", None, "node n1 is on the route"),
            ("Xdrv1:A", Some("Xdrv0:X"), "Xdrv1 is not the driver instance Xdrv0"),
            ("Xdrv1:A", None, "Xdrv1 has no pin on the driver node n1"),
            ("Xdrv0:VPWR", Some("Xdrv0:X"), "VPWR is a supply pin of buf"),
            ("Xdrv0:Q", Some("Xdrv0:X"), "cell buf has no pin Q"),
            ("Xnope:A", Some("Xdrv0:X"), "no instance Xnope in top"),
            ("Xdrv0", Some("Xdrv0:X"), "expected INSTANCE:PIN"),
        ] {
            let error = input(pin, driver_pin).unwrap_err();
            assert!(error.starts_with("top.spice:") && error.contains(&format!("--input-pin {pin}: ")) && error.contains(says), "{pin}: {error}");
        }

        // rail inputs, route through input
        let netlist = two_drivers("Xdrv2 VGND VGND VGND VPWR VPWR n3 buf\n");
        let top = netlist.top(None).unwrap();
        assert!(input_node(&netlist, &top, "Xdrv2:A", "n3", None, &route, &[]).unwrap_err().contains("node VGND is a supply or ground node"));
        let netlist = two_drivers("R3 IN OUT 10\n");
        let top = netlist.top(None).unwrap();
        let route = route_of(&netlist, "n1");
        assert!(input_node(&netlist, &top, "Xdrv0:A", "n1", Some("Xdrv0:X"), &route, &[]).unwrap_err().contains("node IN is on the route"));
    }

    pub(crate) const ROUTES: &str = "tests/cases/ext2spice";

    #[test]
    fn ties_take_the_level_of_their_pins() {
        let text = format!("{CELLS}.subckt top IN OUT VDD\nXdrv0 IN gnd_a gnd_b VDD well n1 buf\nR1 n1 OUT 10\nXdrv1 IN2 gnd_b gnd_b well VDD n2 buf\n.ends\n");
        let netlist = netlist::parse(&text, "top.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let route = route_of(&netlist, "n1");
        let ties = ties(&netlist, &top, &route, "IN", &[]).unwrap();
        let levels: Vec<(&str, bool, bool, String)> = ties.iter().map(|t| (t.node.as_str(), t.high, t.port, t.pins.join(" "))).collect();
        assert_eq!(
            levels,
            [
                ("gnd_a", false, false, "Xdrv0:VGND".to_string()),
                ("gnd_b", false, false, "Xdrv0:VNB Xdrv1:VGND Xdrv1:VNB".to_string()),
                ("VDD", true, true, "Xdrv0:VPB Xdrv1:VPWR".to_string()),
                ("well", true, false, "Xdrv0:VPWR Xdrv1:VPB".to_string()),
            ]
        );

        // --ground nodes are no ties
        assert_eq!(self::ties(&netlist, &top, &route, "IN", &["GND_A".to_string()]).unwrap().len(), 3);

        // mixed pins, either order
        for (first, second, says) in [
            ("IN mixed VGND VPWR VPWR", "IN VGND VGND VPWR mixed", "supply pin Xdrv1:VPWR here and ground pin Xdrv0:VGND at line 4"),
            ("IN VGND VGND VPWR mixed", "IN mixed VGND VPWR VPWR", "ground pin Xdrv1:VGND here and supply pin Xdrv0:VPWR at line 4"),
        ] {
            let text = format!("{CELLS}.subckt top IN OUT\nXdrv0 {first} n1 buf\nR1 n1 OUT 10\nXdrv1 {second} n2 buf\n.ends\n");
            let netlist = netlist::parse(&text, "top.spice").unwrap();
            let top = netlist.top(None).unwrap();
            let error = self::ties(&netlist, &top, &route_of(&netlist, "n1"), "IN", &[]).unwrap_err();
            assert_eq!(error, format!("top.spice:6: node mixed holds {says}, so --check cannot tie it"));
        }

        // on the route or input
        let text = format!("{CELLS}.subckt top IN OUT\nXdrv0 IN VGND VGND VPWR VPWR n1 buf\nR1 n1 OUT 10\nXdrv1 IN2 OUT VGND VPWR IN n2 buf\n.ends\n");
        let netlist = netlist::parse(&text, "top.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let error = self::ties(&netlist, &top, &route_of(&netlist, "n1"), "IN", &[]).unwrap_err();
        assert!(error.starts_with("top.spice:6: supply pin Xdrv1:VGND is on route node OUT"), "{error}");
        let text = text.replace("Xdrv1 IN2 OUT VGND", "Xdrv1 IN2 VGND VGND");
        let netlist = netlist::parse(&text, "top.spice").unwrap();
        let top = netlist.top(None).unwrap();
        let error = self::ties(&netlist, &top, &route_of(&netlist, "n1"), "IN", &[]).unwrap_err();
        assert!(error.starts_with("top.spice:6: supply pin Xdrv1:VPWR is on the input node IN"), "{error}");
    }

    #[test]
    fn ramp_must_end_before_half_the_stop_time() {
        let slew = 60e-12;
        let end = decks::EDGE_START + decks::ramp_time(slew);
        assert_eq!(ramp_inside(slew, end / RAMP_END_SHARE * (1.0 + 1e-9)), Ok(()));
        assert_eq!(ramp_inside(slew, end / RAMP_END_SHARE), Ok(()));
        let error = ramp_inside(slew, end / RAMP_END_SHARE * (1.0 - 1e-9)).unwrap_err();
        assert!(error.starts_with("--input-slew-ps 60: the input ramp ends at 120.000 ps, past 0.5 of the transient's 240.000 ps"), "{error}");
    }

    #[test]
    fn delay_or_slew_not_above_zero_fails() {
        let tiny = 1e-18;
        assert_eq!(measured("OUT", Edge::Rise, Edge::Fall, tiny, tiny, 50.0), Ok(Measured { delay: tiny, slew: tiny }));
        for (delay, slew, says) in [
            (-94876.14e-12, 10e-12, "delay -94876.140 ps"),
            (0.0, 10e-12, "delay 0.000 ps"),
            (-tiny, 10e-12, "delay -0.000 ps"),
            (f64::NAN, 10e-12, "delay NaN ps"),
            (f64::INFINITY, 10e-12, "delay inf ps"),
            (10e-12, 0.0, "slew 0.000 ps"),
            (10e-12, f64::NAN, "slew NaN ps"),
            (-1e-12, -2e-12, "delay -1.000 ps"),
        ] {
            let error = measured("OUT", Edge::Rise, Edge::Fall, delay, slew, 50.0).unwrap_err();
            assert!(error == format!("far end OUT fall after an input rise: {says} is not above zero (--input-slew-ps 50)"), "{error}");
        }
    }

}
