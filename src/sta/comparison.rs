use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use rayon::prelude::*;

use crate::common::cases::{Case, Driver};
use crate::simulate::decks::{self, Edge, Setup};
use crate::drivers::table_check::{self, Chosen};
use crate::verify::reduction::{self, Prepared, Timing, Timings, Wire};
use crate::network::NetworkKind;
use crate::network::moments;
use crate::network::Network;
use crate::common::progress::Stage;
use crate::formats::spef::{self, Drive};
use crate::sta::pending::{Item, List};
use crate::{formats::liberty, common::output, sta, common::template};

// limit of the sta_delay row
pub const LIMIT_PCT: f64 = 10.0;
// One scene without derates gives OpenSTA equal min and max arrivals, so a
// spread past this many ps is an error.
const ARRIVAL_SPREAD_PS: f64 = 1e-6;

// The case slew is a 20% to 80% time, so it is rescaled to the library's
// slew thresholds and derate.
pub fn transition(thresholds: &liberty::Thresholds, slew: f64, edge: Edge) -> f64 {
    decks::ramp_time(slew) * (thresholds.slew_upper(edge) - thresholds.slew_lower(edge)) / thresholds.slew_derate
}

fn describe(thresholds: &liberty::Thresholds) -> String {
    format!(
        "slew thresholds {}% to {}% rising, {}% to {}% falling, slew_derate_from_library {}",
        100.0 * thresholds.slew_lower(Edge::Rise),
        100.0 * thresholds.slew_upper(Edge::Rise),
        100.0 * thresholds.slew_lower(Edge::Fall),
        100.0 * thresholds.slew_upper(Edge::Fall),
        thresholds.slew_derate
    )
}

fn delay_at_half(thresholds: &liberty::Thresholds) -> Result<(), String> {
    for edge in Edge::BOTH {
        for (name, value) in [("input_threshold_pct", thresholds.input(edge)), ("output_threshold_pct", thresholds.output(edge))] {
            if value != 0.5 {
                return Err(format!("{name}_{} is {}; the decks measure delay at 50% of the supply", edge.name(), 100.0 * value));
            }
        }
    }
    Ok(())
}

pub fn renamed(network: &Network, prefix: &str) -> Network {
    let mut copy = network.clone();
    for node in &mut copy.nodes {
        if let Some(index) = node.name.strip_prefix(&format!("{}:", network.nets[node.net].name)) {
            node.name = format!("{prefix}{}:{index}", network.nets[node.net].name);
        }
    }
    for net in &mut copy.nets {
        net.name = format!("{prefix}{}", net.name);
    }
    copy
}

// victim alone, coupling grounded
pub fn grounded(network: &Network) -> Result<Network, String> {
    let victim = network.nets.first().ok_or("a network without nets has no victim")?;
    if let Some(net) = network.nets.iter().find(|net| net.floating) {
        return Err(format!("net {}: a floating tile is no quiet neighbour; tiles are removed before timing", net.name));
    }
    let on = |node: usize| network.nodes[node].net == 0;
    let mut result = Network::default();
    let net = result.add_net(&victim.name);
    let mut index = vec![usize::MAX; network.nodes.len()];
    for node in network.net_nodes(0) {
        index[node] = result.add_node(net, &network.nodes[node].name);
    }
    result.nets[net].driver = index[victim.driver];
    result.nets[net].far_ends = victim.far_ends.iter().map(|&node| index[node]).collect();
    for r in &network.resistors {
        match (on(r.a), on(r.b)) {
            (true, true) => result.resistor(index[r.a], index[r.b], r.ohms),
            (false, false) => {}
            _ => return Err(format!("net {}: resistor {} to {} leaves the net", victim.name, network.nodes[r.a].name, network.nodes[r.b].name)),
        }
    }
    for c in &network.capacitors {
        match c.b {
            Some(b) if on(c.a) && on(b) => result.cap(index[c.a], index[b], c.farads),
            _ if on(c.a) => result.ground_cap(index[c.a], c.farads),
            Some(b) if on(b) => result.ground_cap(index[b], c.farads),
            _ => {}
        }
    }
    Ok(result)
}

pub fn liberty_thresholds(corner: &str) -> Result<liberty::Thresholds, String> {
    let path = liberty::path(corner)?;
    let (library, _) = liberty::read(&path, &[])?;
    delay_at_half(&library.thresholds).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(library.thresholds)
}

pub fn coupled(network: &Network) -> bool {
    let on = |node: usize| network.nodes[node].net == 0;
    network.capacitors.iter().any(|c| c.b.is_some_and(|b| on(c.a) != on(b)))
}

pub fn short_name(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

// one path and edge, seconds
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct StaDelay {
    pub cell: f64,
    pub wire: f64,
    pub total: f64,
}

// by case, driver and edge
pub type StaDelays = BTreeMap<(String, String, Edge), StaDelay>;

// one victim through one driver
struct TimedPath<'a> {
    case: &'a Case,
    driver: &'a Driver,
    net: String,
}

impl TimedPath<'_> {
    fn input(&self) -> String {
        spef::input_port(&self.net)
    }

    fn pin(&self) -> String {
        format!("{}/{}", spef::instance(&self.net), self.driver.output)
    }

    fn far(&self) -> String {
        spef::far_port(&self.net, 0)
    }
}

fn arrival(arrivals: &BTreeMap<&str, &sta::Arrival>, name: &str, edge: Edge, origin: &str) -> Result<f64, String> {
    let found = arrivals.get(name).ok_or_else(|| format!("{origin}: OpenSTA reported no arrival at {name}"))?;
    let (min, max) = match edge {
        Edge::Rise => found.rise,
        Edge::Fall => found.fall,
    };
    if !((max - min).abs() <= ARRIVAL_SPREAD_PS) {
        return Err(format!("{origin}: {name} {}: OpenSTA's min arrival {min} ps and max arrival {max} ps differ", edge.name()));
    }
    Ok(max * 1e-12)
}

pub fn time_paths(folder: &Path, liberty: &Path, verilog: &Path, spef_path: &Path, spef: &crate::formats::spef::Spef, paths: &[String]) -> Result<(sta::Report, String), String> {
    let origin = spef_path.display().to_string();
    let nets: Vec<&str> = spef.nets.iter().map(|net| net.name.as_str()).collect();
    let script = template::render(
        template::load("sta_delay.tcl")?,
        "sta_delay.tcl",
        &[
            ("liberty", sta::tcl_path(liberty)?),
            ("verilog", sta::tcl_path(verilog)?),
            ("design", spef.design.clone()),
            ("spef", sta::tcl_path(spef_path)?),
            ("paths", paths.join("\n")),
            ("nets", nets.join(" ")),
        ],
    )?;
    let (stdout, stderr) = sta::run(folder, &script)?;
    let log = folder.join("sta.log").display().to_string();
    let report = sta::parse(&stdout, &stderr, &log)?;
    sta::check_annotation(&report, spef, &origin)?;
    Ok((report, log))
}

// One SPEF holds a copy of every case for each driver, and each quiet
// neighbour is driven from an input port of its own.
pub fn opensta_delays(corner: &str, thresholds: &liberty::Thresholds, cases: &[(&Case, &Network)], drivers: &[Driver], folder: &Path, comment: &str) -> Result<StaDelays, String> {
    let copies: Vec<Vec<Network>> = drivers.iter().map(|driver| cases.iter().map(|(_, network)| renamed(network, &format!("{}_", short_name(&driver.cell)))).collect()).collect();
    let mut driven = Vec::new();
    let mut paths = Vec::new();
    for (driver, networks) in drivers.iter().zip(&copies) {
        for ((case, _), network) in cases.iter().zip(networks) {
            if network.nets[0].far_ends.len() != 1 {
                return Err(format!("case {}: the victim has {} far ends; the comparison times one", case.name, network.nets[0].far_ends.len()));
            }
            driven.push((network, Drive { driver, quiet_ports: true }));
            paths.push(TimedPath { case, driver, net: network.nets[0].name.clone() });
        }
    }

    // spef, read back
    let spef_path = folder.join("routes.spef");
    output::write_atomic(&spef_path, &spef::write_driven(&driven, comment)?)?;
    let origin = spef_path.display().to_string();
    let text = std::fs::read_to_string(&spef_path).map_err(|e| format!("{origin}: {e}"))?;
    let spef = spef::read(&text, &origin)?;
    spef::compare_driven(&spef, &driven, &origin)?;

    // verilog and script
    let verilog_path = folder.join("top.v");
    output::write_atomic(&verilog_path, &sta::verilog(&spef, drivers).map_err(|e| format!("{origin}: {e}"))?)?;
    let mut rows = Vec::new();
    for path in &paths {
        let load = spef::number(path.case.load_ff);
        let rise = spef::number(transition(thresholds, path.case.slew_ps, Edge::Rise));
        let fall = spef::number(transition(thresholds, path.case.slew_ps, Edge::Fall));
        rows.push(format!("{} {} {} {rise} {fall} {load}", path.input(), path.pin(), path.far()));
    }
    let (report, log) = time_paths(folder, &liberty::path(corner)?, &verilog_path, &spef_path, &spef, &rows)?;

    // capacitance and load
    let mut capacitances = Vec::new();
    for (network, _) in &driven {
        for (index, net) in network.nets.iter().enumerate() {
            let reported = report.nets.iter().find(|reported| reported.name == net.name).ok_or_else(|| format!("{log}: OpenSTA reported no net {}", net.name))?;
            capacitances.push((net.name.clone(), sta::opensta_capacitance_ff(network, index), reported.wire_ff));
        }
    }
    sta::check_capacitance(&capacitances).map_err(|e| format!("{origin}: {e}"))?;
    for path in &paths {
        let reported = report.nets.iter().find(|reported| reported.name == path.net).ok_or_else(|| format!("{log}: OpenSTA reported no net {}", path.net))?;
        sta::check_load(&path.net, reported.pin_ff, path.case.load_ff, &log)?;
    }

    // delays
    let mut arrivals = BTreeMap::new();
    for found in &report.arrivals {
        if arrivals.insert(found.name.as_str(), found).is_some() {
            return Err(format!("{log}: two arrivals at {}", found.name));
        }
    }
    let mut delays = StaDelays::new();
    for path in &paths {
        for edge in Edge::BOTH {
            let start = arrival(&arrivals, &path.input(), decks::input_edge(path.driver, edge), &log)?;
            let pin = arrival(&arrivals, &path.pin(), edge, &log)?;
            let far = arrival(&arrivals, &path.far(), edge, &log)?;
            delays.insert((path.case.name.clone(), path.driver.cell.clone(), edge), StaDelay { cell: pin - start, wire: far - pin, total: far - start });
        }
    }
    if arrivals.len() != 3 * paths.len() {
        return Err(format!("{log}: {} arrivals reported for {} paths", arrivals.len(), paths.len()));
    }
    Ok(delays)
}

// one case, driver and edge
#[derive(Clone, Debug)]
pub struct Row {
    pub case: String,
    pub driver: String,
    pub edge: Edge,
    pub opensta: StaDelay,
    pub grounded: Timing,
    pub held: f64,
    pub coupled: bool,
    // pending row's key
    pub left_out: Option<String>,
}

impl Row {
    pub fn error_pct(&self) -> f64 {
        (self.opensta.total - self.grounded.delay) / self.grounded.delay * 100.0
    }

    // Both parts are in percent of the whole ngspice delay, so that they add
    // up to the error.
    pub fn parts_pct(&self) -> (f64, f64) {
        let cell = (self.opensta.cell - (self.grounded.delay - self.grounded.wire)) / self.grounded.delay * 100.0;
        let wire = (self.opensta.wire - self.grounded.wire) / self.grounded.delay * 100.0;
        (cell, wire)
    }

    pub fn held_difference_pct(&self) -> f64 {
        (self.grounded.delay - self.held) / self.held * 100.0
    }

    pub fn label(&self) -> String {
        format!("{} {} {}", self.case, self.driver, self.edge.name())
    }

    // in a pending row's words
    pub fn measured(&self) -> String {
        let (cell, wire) = self.parts_pct();
        format!("{:+.2}% on {} {} (cell {cell:+.2}%, wire {wire:+.2}%)", self.error_pct(), short_name(&self.driver), self.edge.name())
    }
}

// A left-out row must still hold two usable delays.
pub fn worst(rows: &[Row]) -> Result<(f64, &Row), String> {
    let mut worst: Option<(f64, &Row)> = None;
    for row in rows {
        if !(row.grounded.delay > 0.0 && row.grounded.delay.is_finite()) {
            return Err(format!("{}: ngspice delay {:e} s is not above zero", row.label(), row.grounded.delay));
        }
        if !row.opensta.total.is_finite() {
            return Err(format!("{}: OpenSTA delay is {}", row.label(), row.opensta.total));
        }
        if row.left_out.is_some() {
            continue;
        }
        let error = row.error_pct().abs();
        if worst.is_none_or(|(largest, _)| error > largest) {
            worst = Some((error, row));
        }
    }
    worst.ok_or_else(|| "no case, driver and edge to compare".to_string())
}

// stale: listed, yet passes
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub key: String,
    pub measured: String,
    pub stale: bool,
}

// Only what the pending list names at this corner is left out: a driver's
// edge in both SPEFs, or a case in one SPEF. A listed case that this run does
// not time, such as one outside the CI sample, is not judged.
pub fn leave_out(kinds: &mut [(NetworkKind, Vec<Row>)], chosen: &Chosen, list: &List) -> Result<Vec<Judged>, String> {
    let corner = chosen.corner.clone();
    // driver rows
    for (_, rows) in kinds.iter_mut() {
        for row in rows.iter_mut() {
            chosen.choice(&row.driver)?;
            if let Some(listed) = list.driver(&row.driver, &corner, row.edge) {
                row.left_out = Some(listed.item.key());
            }
        }
    }

    // listed items
    let mut judged = Vec::new();
    for listed in list.at(&corner) {
        let key = listed.item.key();
        match &listed.item {
            Item::Driver { cell, edge, .. } => {
                let Some((_, choice)) = chosen.by_cell.iter().find(|(name, _)| table_check::short(name) == cell) else {
                    continue;
                };
                let misses: Vec<String> = choice.misses.iter().filter(|m| m.edge == *edge).map(|m| format!("{} {:+.1}%", m.quantity.name(), m.error * 100.0)).collect();
                let measured = if misses.is_empty() {
                    format!("{} extraction within {}% of the kit's {corner} table on this edge", choice.form.label(), table_check::MISS_LIMIT * 100.0)
                } else {
                    format!("{} extraction {}", choice.form.label(), misses.join(", "))
                };
                judged.push(Judged { key, measured, stale: misses.is_empty() });
            }
            Item::Sta { kind, case, .. } => {
                let Some((_, rows)) = kinds.iter_mut().find(|(k, _)| k == kind) else {
                    continue;
                };
                if !rows.iter().any(|row| &row.case == case) {
                    continue;
                }
                let counted: Vec<&Row> = rows.iter().filter(|row| &row.case == case && row.left_out.is_none()).collect();
                let largest = counted.iter().copied().reduce(|a, b| if b.error_pct().abs() > a.error_pct().abs() { b } else { a });
                let (measured, stale) = match largest {
                    Some(row) => (row.measured(), row.error_pct().abs() <= LIMIT_PCT),
                    None => ("every row is left out by its driver's row".to_string(), true),
                };
                for row in rows.iter_mut().filter(|row| &row.case == case && row.left_out.is_none()) {
                    row.left_out = Some(key.clone());
                }
                judged.push(Judged { key, measured, stale });
            }
        }
    }
    Ok(judged)
}

pub fn rows(delays: &StaDelays, grounded: &Timings, held: &Timings, kind: NetworkKind, coupled: &BTreeMap<String, bool>) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for ((case, driver, edge), opensta) in delays {
        let key = (case.clone(), driver.clone(), *edge, kind);
        let missing = |what: &str| format!("{case} {driver} {} {}: no {what} delay", edge.name(), kind.name());
        rows.push(Row {
            case: case.clone(),
            driver: driver.clone(),
            edge: *edge,
            opensta: *opensta,
            grounded: *grounded.get(&key).ok_or_else(|| missing("grounded ngspice"))?,
            held: held.get(&key).ok_or_else(|| missing("held-neighbour ngspice"))?.delay,
            coupled: *coupled.get(case).ok_or_else(|| missing("coupling"))?,
            left_out: None,
        });
    }
    Ok(rows)
}

pub fn row_line(corner: &str, kind: NetworkKind, row: &Row) -> String {
    let error = row.error_pct();
    let (cell, wire) = row.parts_pct();
    let past = match &row.left_out {
        Some(key) => format!(", left out by {key}"),
        None if error.abs() > LIMIT_PCT => format!(", past {LIMIT_PCT}%"),
        None => String::new(),
    };
    let held = if row.coupled {
        format!("held neighbours {:.3} ps, grounded - held {:+.3}%", row.held * 1e12, row.held_difference_pct())
    } else {
        "no coupling to a neighbour".to_string()
    };
    format!(
        "{corner} {} {}: OpenSTA {:.3} ps (cell {:.3} ps, wire {:.3} ps), ngspice grounded {:.3} ps (cell {:.3} ps, wire {:.3} ps), error {error:+.3}% (cell {cell:+.3}%, wire {wire:+.3}%){past}; {held}",
        kind.name(),
        row.label(),
        row.opensta.total * 1e12,
        row.opensta.cell * 1e12,
        row.opensta.wire * 1e12,
        row.grounded.delay * 1e12,
        (row.grounded.delay - row.grounded.wire) * 1e12,
        row.grounded.wire * 1e12
    )
}

pub fn figure_line(kind: NetworkKind, worst: f64, row: &Row) -> String {
    let (cell, wire) = row.parts_pct();
    let past = if worst > LIMIT_PCT { format!(", past {LIMIT_PCT}%") } else { String::new() };
    format!("sta_delay_err_pct {} = {worst:.6} ({}, error {:+.3}% of which cell {cell:+.3}% and wire {wire:+.3}%){past}", kind.name(), row.label(), row.error_pct())
}

// An uncoupled victim is already its own grounded network, so its delay is
// taken from the held-neighbour decks and only coupled victims get decks here.
pub fn simulate_grounded(setup: &Setup, drivers: &[Driver], chosen: &Chosen, prepared: &[Prepared], held: &Timings, pool: &rayon::ThreadPool) -> Result<Timings, String> {
    let mut timings = Timings::new();
    let mut networks = Vec::new();
    for kind in [NetworkKind::Reference, NetworkKind::Reduced] {
        let mut coupled_items = Vec::new();
        for item in prepared {
            if coupled(item.network(kind)) {
                coupled_items.push(item);
                continue;
            }
            for driver in drivers {
                for edge in Edge::BOTH {
                    let key = (item.case.name.clone(), driver.cell.clone(), edge, kind);
                    let timing = *held.get(&key).ok_or_else(|| format!("{} {} {} {}: no held-neighbour delay", item.case.name, driver.cell, edge.name(), kind.name()))?;
                    timings.insert(key, timing);
                }
            }
        }
        let list = coupled_items
            .iter()
            .map(|item| {
                let network = grounded(item.network(kind)).map_err(|e| format!("{}: {e}", item.case.name))?;
                let moments = moments::moments(&network, 0, item.case.load_ff * 1e-15)?;
                Ok((*item, network, moments))
            })
            .collect::<Result<Vec<_>, String>>()?;
        networks.push((kind, list));
    }
    if networks.iter().all(|(_, list)| list.is_empty()) {
        return Ok(timings);
    }
    let jobs: Vec<(usize, usize)> = (0..drivers.len()).flat_map(|d| (0..networks.len()).filter(|&k| !networks[k].1.is_empty()).map(move |k| (d, k))).collect();
    let stage = Stage::start(&format!("grounded {}", setup.corner), drivers.len() + jobs.len(), "ngspice deck");
    let (netlists, resistances) = reduction::deck_drivers(setup, drivers, chosen, pool, &stage)?;
    let results: Vec<Vec<(String, Edge, Timing)>> = pool.install(|| {
        jobs.par_iter()
            .map(|&(d, k)| {
                let (kind, list) = &networks[k];
                let wires: Vec<Wire> = list.iter().map(|(item, network, moments)| Wire { case: &item.case, network, moments }).collect();
                reduction::simulate_wires(setup, &drivers[d], netlists[d], &resistances[d], &wires, &format!("{}_grounded", kind.name())).inspect(|_| stage.item())
            })
            .collect::<Result<_, _>>()
    })?;
    stage.finish();
    for (&(d, k), list) in jobs.iter().zip(results) {
        for (case, edge, timing) in list {
            timings.insert((case, drivers[d].cell.clone(), edge, networks[k].0), timing);
        }
    }
    Ok(timings)
}

// cases kept from the outputs
pub fn omitted(list: &List, cases: &[&str], corner: &str) -> Vec<(String, NetworkKind)> {
    cases
        .iter()
        .flat_map(|case| [NetworkKind::Reference, NetworkKind::Reduced].map(|kind| (case.to_string(), kind)))
        .filter(|(case, kind)| list.case(case, *kind, corner).is_some())
        .collect()
}

// comparison at one corner
pub struct StaComparison {
    pub corner: String,
    pub kinds: Vec<(NetworkKind, Vec<Row>)>,
    pub judged: Vec<Judged>,
    pub omitted: Vec<(String, NetworkKind)>,
    // loops by case and kind
    pub loops: BTreeMap<(String, NetworkKind), usize>,
}

impl StaComparison {
    pub fn lines(&self) -> Result<Vec<String>, String> {
        let mut lines = Vec::new();
        for (kind, rows) in &self.kinds {
            lines.extend(rows.iter().map(|row| row_line(&self.corner, *kind, row)));
        }
        for (kind, rows) in &self.kinds {
            let (value, row) = worst(rows)?;
            lines.push(figure_line(*kind, value, row));
        }
        for item in &self.judged {
            if item.stale {
                lines.push(format!("stale pending row {}: {}, so the listed item passes at {}", item.key, item.measured, self.corner));
            } else {
                lines.push(format!("listed {}: {}", item.key, item.measured));
            }
        }
        for row in self.pending_rows() {
            lines.push(format!("not listed: {row}"));
        }
        Ok(lines)
    }

    pub fn figure(&self, kind: NetworkKind) -> Result<f64, String> {
        let (_, rows) = self.kinds.iter().find(|(k, _)| *k == kind).ok_or_else(|| format!("the {} SPEF was not compared", kind.name()))?;
        Ok(worst(rows)?.0)
    }

    // worse of the written SPEFs
    pub fn worst_figure(&self) -> Result<f64, String> {
        Ok(self.figure(NetworkKind::Reference)?.max(self.figure(NetworkKind::Reduced)?))
    }

    // Reduced leaves the case out of the reduced routes, Reference out of
    // reference.spef.
    pub fn leaves_out(&self, case: &str, kind: NetworkKind) -> bool {
        self.omitted.iter().any(|(name, k)| name == case && *k == kind)
    }

    pub fn unlisted_misses(&self) -> Result<Vec<String>, String> {
        let mut found = Vec::new();
        for (kind, rows) in &self.kinds {
            let (figure, row) = worst(rows)?;
            if !(figure <= LIMIT_PCT) {
                found.push(format!("{}: sta_delay_err_pct of the {} SPEF is {figure:.3} ({}), past {LIMIT_PCT}%", self.corner, kind.name(), row.label()));
            }
        }
        Ok(found)
    }

    pub fn stale(&self) -> Vec<&Judged> {
        self.judged.iter().filter(|item| item.stale).collect()
    }

    // pending rows for unlisted misses
    pub fn pending_rows(&self) -> Vec<String> {
        let mut rows = Vec::new();
        for (kind, list) in &self.kinds {
            let mut by_case: BTreeMap<&str, &Row> = BTreeMap::new();
            for row in list.iter().filter(|row| row.left_out.is_none() && !(row.error_pct().abs() <= LIMIT_PCT)) {
                let entry = by_case.entry(row.case.as_str()).or_insert(row);
                if row.error_pct().abs() > entry.error_pct().abs() {
                    *entry = row;
                }
            }
            for (case, row) in by_case {
                let key = Item::Sta { kind: *kind, case: case.to_string(), corner: self.corner.clone() }.key();
                let loops = match self.loops.get(&(case.to_string(), *kind)) {
                    Some(count) => format!(" on a net with {count} resistor loops"),
                    None => String::new(),
                };
                rows.push(format!("{key:<36} OpenSTA against ngspice {}{loops}", row.measured()));
            }
        }
        rows
    }
}

#[allow(clippy::too_many_arguments)]
pub fn compare(setup: &Setup, drivers: &[Driver], chosen: &Chosen, prepared: &[Prepared], held: &Timings, list: &List, folder: &Path, pool: &rayon::ThreadPool, times: &mut Vec<String>) -> Result<StaComparison, String> {
    let thresholds = liberty_thresholds(&setup.corner)?;

    // grounded ngspice
    let start = Instant::now();
    let grounded = simulate_grounded(setup, drivers, chosen, prepared, held, pool)?;
    times.push(format!("grounded ngspice decks {:.1} s", start.elapsed().as_secs_f64()));

    // opensta on each spef
    let mut kinds = Vec::new();
    let stage = Stage::start(&format!("sta {}", setup.corner), 2, "OpenSTA run");
    for kind in [NetworkKind::Reference, NetworkKind::Reduced] {
        let start = Instant::now();
        let coupled: BTreeMap<String, bool> = prepared.iter().map(|item| (item.case.name.clone(), coupled(item.network(kind)))).collect();
        let cases: Vec<(&Case, &Network)> = prepared.iter().map(|item| (&item.case, item.network(kind))).collect();
        let comment = format!("{} networks at {}, each victim once for each driver, written by oxbow-reduce", kind.name(), setup.corner);
        let delays = opensta_delays(&setup.corner, &thresholds, &cases, drivers, &folder.join(kind.name()), &comment)?;
        times.push(format!("OpenSTA on the {} SPEF {:.1} s", kind.name(), start.elapsed().as_secs_f64()));
        stage.item();
        kinds.push((kind, rows(&delays, &grounded, held, kind, &coupled)?));
    }
    stage.finish();
    let loops: BTreeMap<(String, NetworkKind), usize> = prepared
        .iter()
        .flat_map(|item| [NetworkKind::Reference, NetworkKind::Reduced].map(|kind| ((item.case.name.clone(), kind), item.network(kind).resistor_loops(0))))
        .filter(|(_, count)| *count > 0)
        .collect();
    let judged = leave_out(&mut kinds, chosen, list)?;
    let names: Vec<&str> = prepared.iter().map(|item| item.case.name.as_str()).collect();
    let omitted = omitted(list, &names, &setup.corner);
    Ok(StaComparison { corner: setup.corner.clone(), kinds, judged, omitted, loops })
}

// head of the output
pub fn preamble(setup: &Setup, chosen: &Chosen) -> Result<Vec<String>, String> {
    let thresholds = liberty_thresholds(&setup.corner)?;
    Ok(vec![
        format!(
            "OpenSTA {} with {}.lib and its default delay calculator, which grounds coupling to a quiet neighbour; {}; each case's 20% to 80% input slew set as the Liberty transition of that ramp",
            sta::version()?,
            liberty::name(&setup.corner)?,
            describe(&thresholds)
        ),
        "ngspice: the same network with every coupling capacitor to a quiet neighbour tied to ground on the victim's side, delay from the input at 50% to the far end at 50%; the held-neighbour deck's delay is printed beside for every coupled net and is not gated".to_string(),
        chosen.describe(),
    ])
}

pub fn run_folder(corner: &str) -> PathBuf {
    PathBuf::from("build/sta").join(corner)
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::formats::spef::tests::{buffer, bus};

    fn shares(lower: [f64; 2], upper: [f64; 2], derate: f64) -> liberty::Thresholds {
        liberty::Thresholds { input: [0.5; 2], output: [0.5; 2], slew_lower: lower, slew_upper: upper, slew_derate: derate }
    }

    #[test]
    fn transition_spans_the_slew_thresholds() {
        assert!((transition(&shares([0.2; 2], [0.8; 2], 1.0), 50e-12, Edge::Rise) - 50e-12).abs() < 1e-24);

        // falling 10% to 90%, derate 0.5
        let other = shares([0.2, 0.1], [0.8, 0.9], 0.5);
        assert!((transition(&other, 60e-12, Edge::Fall) - 60e-12 / 0.6 * 0.8 / 0.5).abs() < 1e-24);
        assert!((transition(&other, 60e-12, Edge::Rise) - 120e-12).abs() < 1e-24);
    }

    #[test]
    fn delay_thresholds_must_be_half_the_supply() {
        assert!(delay_at_half(&shares([0.2; 2], [0.8; 2], 1.0)).is_ok());
        let mut off = shares([0.2; 2], [0.8; 2], 1.0);
        off.output[0] = 0.4;
        assert!(delay_at_half(&off).unwrap_err().contains("output_threshold_pct_rise is 40"));
        let mut off = shares([0.2; 2], [0.8; 2], 1.0);
        off.input[1] = 0.6;
        assert!(delay_at_half(&off).unwrap_err().contains("input_threshold_pct_fall is 60"));
    }

    #[test]
    fn loops_count_the_victims_closed_resistor_paths() {
        let mut network = bus();
        assert_eq!(network.resistor_loops(0), 0);
        // neighbour's loop, not the victim's
        let n1: Vec<usize> = network.net_nodes(1);
        network.resistor(n1[0], n1[1], 10.0);
        assert_eq!(network.resistor_loops(0), 0);
        // loops on the victim
        let (driver, far) = (network.nets[0].driver, network.nets[0].far_ends[0]);
        network.resistor(driver, far, 100.0);
        assert_eq!(network.resistor_loops(0), 1);
        network.resistor(far, driver, 200.0);
        assert_eq!(network.resistor_loops(0), 2);
    }

    fn chosen(missing: &[(&str, Edge)]) -> Chosen {
        let by_cell = ["d", "e"]
            .iter()
            .map(|cell| {
                let misses = missing
                    .iter()
                    .filter(|(c, _)| c == cell)
                    .map(|(c, edge)| table_check::Miss { cell: c.to_string(), corner: "tt".into(), edge: *edge, quantity: table_check::Quantity::Delay, error: 0.2 })
                    .collect();
                let choice = table_check::Choice { form: crate::drivers::Form::C, netlist: PathBuf::from("d.spice"), figures: BTreeMap::new(), misses };
                (cell.to_string(), choice)
            })
            .collect();
        Chosen { corner: "tt".into(), by_cell }
    }

    fn kinds(rows: &[(&str, &str, Edge, f64)]) -> Vec<(NetworkKind, Vec<Row>)> {
        let make = |shift: f64| -> Vec<Row> {
            rows.iter()
                .map(|&(case, driver, edge, error_pct)| {
                    let mut r = row(case, 100e-12 * (1.0 + (error_pct + shift) / 100.0), 100e-12);
                    r.driver = driver.into();
                    r.edge = edge;
                    r
                })
                .collect()
        };
        vec![(NetworkKind::Reference, make(0.0)), (NetworkKind::Reduced, make(-0.5))]
    }

    fn listed(items: &[Item]) -> List {
        let rows = items.iter().enumerate().map(|(k, item)| crate::sta::pending::Listed { item: item.clone(), line: k + 1, reason: "+1.0%".into() }).collect();
        List { origin: "pending".into(), rows }
    }

    fn sta_item(kind: NetworkKind, case: &str, corner: &str) -> Item {
        Item::Sta { kind, case: case.into(), corner: corner.into() }
    }

    fn driver_item(cell: &str, corner: &str, edge: Edge) -> Item {
        Item::Driver { cell: cell.into(), corner: corner.into(), edge }
    }

    fn judge(found: Vec<(NetworkKind, Vec<Row>)>, missing: &[(&str, Edge)], list: &List) -> StaComparison {
        let mut kinds = found;
        let judged = leave_out(&mut kinds, &chosen(missing), list).unwrap();
        let mut cases: Vec<&str> = kinds.iter().flat_map(|(_, rows)| rows.iter().map(|row| row.case.as_str())).collect();
        cases.dedup();
        let omitted = omitted(list, &cases, "tt");
        StaComparison { corner: "tt".into(), kinds, judged, omitted, loops: BTreeMap::new() }
    }

    #[test]
    fn an_unlisted_miss_counts_in_the_figure() {
        // d rise misses, unlisted
        let comparison = judge(kinds(&[("a", "d", Edge::Rise, 30.0), ("a", "d", Edge::Fall, 4.0), ("b", "e", Edge::Rise, 10.01)]), &[("d", Edge::Rise)], &List::default());
        assert!((comparison.figure(NetworkKind::Reference).unwrap() - 30.0).abs() < 1e-9);
        assert!((comparison.worst_figure().unwrap() - 30.0).abs() < 1e-9);
        assert!(comparison.kinds.iter().all(|(_, rows)| rows.iter().all(|row| row.left_out.is_none())));
        assert!(comparison.judged.is_empty() && comparison.omitted.is_empty());
        let rows = comparison.pending_rows();
        assert_eq!(rows.len(), 3, "{rows:?}");
        assert!(rows[0].starts_with("scope:sta:miss:reference:a:tt ") && rows[0].contains("+30.00% on d rise"), "{}", rows[0]);
        assert!(rows[1].starts_with("scope:sta:miss:reference:b:tt ") && rows[1].contains("+10.01%"), "{}", rows[1]);
        // b is 9.51% on the reduced SPEF, within the limit
        assert!(rows[2].starts_with("scope:sta:miss:reduced:a:tt "), "{}", rows[2]);
        let lines = comparison.lines().unwrap();
        assert!(lines.iter().any(|line| line.starts_with("not listed: scope:sta:miss:reference:a:tt")), "{lines:?}");
        let misses = comparison.unlisted_misses().unwrap();
        assert_eq!(misses.len(), 2);
        assert!(misses[0].starts_with("tt: sta_delay_err_pct of the reference SPEF is 30.000 (a d rise)"), "{}", misses[0]);

        // driver outside the check
        let mut found = kinds(&[("a", "x", Edge::Rise, 1.0)]);
        assert!(leave_out(&mut found, &chosen(&[]), &List::default()).unwrap_err().contains("x: not in the driver check"));
    }

    #[test]
    fn a_listed_miss_is_left_out() {
        let list = listed(&[sta_item(NetworkKind::Reference, "a", "tt"), driver_item("d", "tt", Edge::Rise), sta_item(NetworkKind::Reduced, "b", "ss")]);
        let comparison = judge(kinds(&[("a", "d", Edge::Rise, 30.0), ("a", "e", Edge::Fall, 10.01), ("b", "d", Edge::Rise, 40.0), ("b", "e", Edge::Rise, 6.0)]), &[("d", Edge::Rise)], &list);
        // the driver row leaves out d rise in both SPEFs, the case row a in the reference
        assert!((comparison.figure(NetworkKind::Reference).unwrap() - 6.0).abs() < 1e-9);
        assert!((comparison.figure(NetworkKind::Reduced).unwrap() - 9.51).abs() < 1e-9);
        let left: Vec<Option<&str>> = comparison.kinds[0].1.iter().map(|row| row.left_out.as_deref()).collect();
        assert_eq!(left, [Some("scope:driver:miss:d:tt:rise"), Some("scope:sta:miss:reference:a:tt"), Some("scope:driver:miss:d:tt:rise"), None]);
        assert!(comparison.leaves_out("a", NetworkKind::Reference) && !comparison.leaves_out("a", NetworkKind::Reduced));
        assert!(!comparison.leaves_out("b", NetworkKind::Reduced), "a row of another corner leaves nothing out here");
        assert!(comparison.stale().is_empty(), "{:?}", comparison.judged);
        let keys: Vec<&str> = comparison.judged.iter().map(|item| item.key.as_str()).collect();
        assert_eq!(keys, ["scope:sta:miss:reference:a:tt", "scope:driver:miss:d:tt:rise"]);
        // case judged without d rise
        assert!(comparison.judged[0].measured.starts_with("+10.01% on e fall"), "{}", comparison.judged[0].measured);
        assert_eq!(comparison.judged[1].measured, "C-only extraction delay +20.0%");
        assert!(comparison.pending_rows().is_empty());
        assert!(comparison.unlisted_misses().unwrap().is_empty());
        assert!(row_line("tt", NetworkKind::Reference, &comparison.kinds[0].1[1]).contains("left out by scope:sta:miss:reference:a:tt"));
    }

    #[test]
    fn a_listed_item_that_passes_is_counted() {
        let list = listed(&[sta_item(NetworkKind::Reduced, "a", "tt"), driver_item("e", "tt", Edge::Fall), sta_item(NetworkKind::Reference, "b", "tt"), sta_item(NetworkKind::Reference, "absent", "tt")]);
        // a is 9.5% on the reduced SPEF, and b's only row is left out by a missing driver row
        let list = List { rows: [list.rows, listed(&[driver_item("d", "tt", Edge::Rise)]).rows].concat(), ..list };
        let comparison = judge(kinds(&[("a", "e", Edge::Rise, 10.0), ("b", "d", Edge::Rise, 50.0), ("c", "e", Edge::Rise, 1.0)]), &[("d", Edge::Rise)], &list);
        let stale: Vec<&str> = comparison.stale().iter().map(|item| item.key.as_str()).collect();
        assert_eq!(stale, ["scope:sta:miss:reduced:a:tt", "scope:driver:miss:e:tt:fall", "scope:sta:miss:reference:b:tt"]);
        assert!(comparison.judged[0].measured.starts_with("+9.50% on e rise"), "{}", comparison.judged[0].measured);
        assert!(comparison.judged[1].measured.contains("within 10% of the kit's tt table"));
        assert!(comparison.judged[2].measured.contains("every row is left out"));
        let lines = comparison.lines().unwrap();
        assert!(lines.iter().any(|line| line.starts_with("stale pending row scope:driver:miss:e:tt:fall: ")), "{lines:?}");

        // just past the limit
        let list = listed(&[sta_item(NetworkKind::Reduced, "a", "tt")]);
        let comparison = judge(kinds(&[("a", "e", Edge::Rise, 10.51)]), &[], &list);
        assert!(comparison.stale().is_empty());
        let comparison = judge(kinds(&[("a", "e", Edge::Rise, -10.49)]), &[], &list);
        assert!(comparison.stale().is_empty(), "-10.99% on the reduced SPEF");
        let comparison = judge(kinds(&[("a", "e", Edge::Rise, -9.49)]), &[], &list);
        assert_eq!(comparison.stale().len(), 1, "-9.99% on the reduced SPEF");
    }

    #[test]
    fn two_misses_of_unequal_size_give_the_worst_in_both_orders() {
        let list = listed(&[sta_item(NetworkKind::Reference, "strap", "tt")]);
        let rows = [("strap", "d", Edge::Rise, 11.0), ("strap", "d", Edge::Fall, -15.0), ("line", "e", Edge::Rise, 12.0), ("line", "e", Edge::Fall, -16.0)];
        let reversed: Vec<_> = rows.iter().rev().copied().collect();
        for order in [&rows[..], &reversed[..]] {
            let comparison = judge(kinds(order), &[], &list);
            assert!(comparison.judged[0].measured.starts_with("-15.00% on d fall"), "{}", comparison.judged[0].measured);
            assert!((comparison.figure(NetworkKind::Reference).unwrap() - 16.0).abs() < 1e-9);
            let rows = comparison.pending_rows();
            let line = rows.iter().find(|row| row.starts_with("scope:sta:miss:reference:line:tt ")).unwrap();
            assert!(line.contains("-16.00% on e fall"), "{line}");
            let reduced = rows.iter().find(|row| row.starts_with("scope:sta:miss:reduced:strap:tt ")).unwrap();
            assert!(reduced.contains("-15.50% on d fall"), "{reduced}");
        }
    }

    #[test]
    fn a_comparison_of_only_left_out_rows_has_no_figure() {
        let list = listed(&[sta_item(NetworkKind::Reduced, "strap", "tt")]);
        let comparison = judge(kinds(&[("strap", "d", Edge::Rise, 50.0)]), &[], &list);
        assert!(comparison.figure(NetworkKind::Reduced).unwrap_err().contains("no case"));
        assert!(comparison.worst_figure().is_err());
    }

    #[test]
    fn cell_and_wire_parts_add_up_to_the_error() {
        // ngspice 100 ps with 40 ps wire, OpenSTA 70 ps cell and 45 ps wire
        let mut past = row("a", 115e-12, 100e-12);
        past.grounded.wire = 40e-12;
        past.opensta = StaDelay { cell: 70e-12, wire: 45e-12, total: 115e-12 };
        let (cell, wire) = past.parts_pct();
        assert!((cell - 10.0).abs() < 1e-9 && (wire - 5.0).abs() < 1e-9, "{cell} {wire}");
        assert!(row_line("tt", NetworkKind::Reduced, &past).contains("error +15.000% (cell +10.000%, wire +5.000%), past 10%"));
        assert!(figure_line(NetworkKind::Reduced, 15.0, &past).contains("of which cell +10.000% and wire +5.000%"));
    }

    #[test]
    fn kit_thresholds_are_read() {
        let thresholds = liberty_thresholds("tt").unwrap();
        assert_eq!((thresholds.slew_lower(Edge::Rise), thresholds.slew_upper(Edge::Fall), thresholds.slew_derate), (0.2, 0.8, 1.0));
    }

    #[test]
    fn grounding_moves_coupling_to_the_victim_side() {
        let network = bus();
        let result = grounded(&network).unwrap();
        assert_eq!(result.nets.len(), 1);
        assert_eq!(result.nodes.len(), 4);
        assert_eq!(result.resistors.len(), 3);
        assert!((result.total_capacitance(0) - network.total_capacitance(0)).abs() < 1e-30);
        assert!(result.capacitors.iter().all(|c| c.b.is_none() || result.nodes[c.b.unwrap()].net == 0));
        // same-net capacitor kept
        assert_eq!(result.capacitors.iter().filter(|c| c.b.is_some()).count(), 1);
        assert!(coupled(&network) && !coupled(&result));
        assert!((result.dc_resistance(result.nets[0].driver, result.nets[0].far_ends[0]).unwrap() - 96.75).abs() < 1e-9);

        let mut tiled = bus();
        tiled.add_floating("tile_1");
        assert!(grounded(&tiled).unwrap_err().contains("tile_1"));
    }

    #[test]
    fn renamed_copy_keeps_node_indices() {
        let copy = renamed(&bus(), "inv_2_");
        assert_eq!(copy.nets[1].name, "inv_2_v_n1");
        assert_eq!(copy.nodes[5].name, "inv_2_v_n1:1");
        let names = spef::node_names(&copy, Drive::cells(&buffer())).unwrap();
        assert_eq!(&names[..4], ["d_inv_2_v:X", "inv_2_v", "inv_2_v:2", "inv_2_v:3"]);
    }

    fn row(case: &str, opensta: f64, grounded: f64) -> Row {
        let grounded = Timing { delay: grounded, slew: 0.0, wire: 0.0 };
        Row { case: case.into(), driver: "d".into(), edge: Edge::Rise, opensta: StaDelay { cell: opensta, wire: 0.0, total: opensta }, grounded, held: grounded.delay, coupled: false, left_out: None }
    }

    #[test]
    fn worst_of_two_in_either_order() {
        let (low, high) = (row("a", 103e-12, 100e-12), row("b", 92e-12, 100e-12));
        for rows in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let (value, row) = worst(&rows).unwrap();
            assert_eq!(row.case, "b");
            assert!((value - 8.0).abs() < 1e-9, "{value}");
        }
    }

    #[test]
    fn error_just_past_ten_percent_is_reported_as_such() {
        let past = row("a", 110.001e-12, 100e-12);
        let (value, worst_row) = worst(std::slice::from_ref(&past)).unwrap();
        assert!(value > LIMIT_PCT);
        assert_eq!(figure_line(NetworkKind::Reduced, value, worst_row), "sta_delay_err_pct reduced = 10.001000 (a d rise, error +10.001% of which cell +10.001% and wire +0.000%), past 10%");
        assert!(row_line("tt", NetworkKind::Reduced, &past).contains("error +10.001% (cell +10.001%, wire +0.000%), past 10%"));
        let below = row("a", 89.999e-12, 100e-12);
        let (value, worst_row) = worst(std::slice::from_ref(&below)).unwrap();
        assert!(figure_line(NetworkKind::Reference, value, worst_row).starts_with("sta_delay_err_pct reference = 10.001000 (a d rise, error -10.001%"));
        assert!(figure_line(NetworkKind::Reference, value, worst_row).ends_with(", past 10%"));
        let inside = row("a", 109.999e-12, 100e-12);
        let (value, worst_row) = worst(std::slice::from_ref(&inside)).unwrap();
        assert!(figure_line(NetworkKind::Reference, value, worst_row).starts_with("sta_delay_err_pct reference = 9.999000 (a d rise, "));
        assert!(!figure_line(NetworkKind::Reference, value, worst_row).contains("past"));
    }

    #[test]
    fn arrival_with_unequal_min_and_max_fails() {
        let found = sta::Arrival { name: "d_a/X".into(), rise: (100.0, 100.000001), fall: (90.0, 90.00001) };
        let arrivals = BTreeMap::from([("d_a/X", &found)]);
        assert!((arrival(&arrivals, "d_a/X", Edge::Rise, "s").unwrap() - 100.000001e-12).abs() < 1e-24);
        assert!(arrival(&arrivals, "d_a/X", Edge::Fall, "s").unwrap_err().contains("differ"));
        assert!(arrival(&arrivals, "far", Edge::Rise, "s").unwrap_err().contains("no arrival at far"));
    }

    fn table_case(name: &str) -> Case {
        crate::common::cases::load(Path::new(crate::CASE_TABLE)).unwrap().cases.into_iter().find(|c| c.name == name).unwrap()
    }

    fn folder(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("oxbow-sta-delay-{name}-{}", std::process::id()))
    }

    fn prepared(case: Case, network: Network) -> Prepared {
        let reduction = crate::network::ticer::reduce(&network, 4e-12);
        let checks = crate::network::invariants::check(&network, &reduction).unwrap();
        let load = case.load_ff * 1e-15;
        let moments = [moments::moments(&network, 0, load).unwrap(), moments::moments(&reduction.network, 0, load).unwrap()];
        Prepared { case, refined: crate::extract::refine::Refined { network, levels: Vec::new(), reached: 0 }, extraction: None, reduction, threshold: 4e-12, checks, moments }
    }

    #[test]
    fn uncoupled_victims_take_the_held_decks_delays() {
        let case = table_case("ladder_m1_l200");
        let unit = crate::network::ladder::PerMicron { ohms: 0.893, farads: 0.125e-15 };
        let item = prepared(case.clone(), crate::network::ladder::build(&case, &[unit], 8).unwrap());
        let drivers = [Driver { cell: "d".into(), ..buffer() }];
        let setup = Setup { corner: "tt".into(), vdd: 1.8, style: "ngspice()".into(), models: decks::Models::Header(PathBuf::from("nokit/absent.spice")) };
        let mut held = Timings::new();
        for (k, kind) in [NetworkKind::Reference, NetworkKind::Reduced].into_iter().enumerate() {
            for edge in Edge::BOTH {
                let delay = 100e-12 + k as f64 * 1e-12 + if edge == Edge::Fall { 5e-12 } else { 0.0 };
                held.insert((case.name.clone(), "d".into(), edge, kind), Timing { delay, slew: 30e-12, wire: 3e-12 });
            }
        }
        let pool = crate::common::jobs::pool(1).unwrap();
        let found = simulate_grounded(&setup, &drivers, &chosen(&[]), std::slice::from_ref(&item), &held, &pool).unwrap();
        assert_eq!(found.len(), held.len());
        for (key, timing) in &held {
            assert_eq!(found[key].delay, timing.delay, "{key:?}");
        }
        held.remove(&(case.name.clone(), "d".into(), Edge::Fall, NetworkKind::Reduced));
        let error = simulate_grounded(&setup, &drivers, &chosen(&[]), std::slice::from_ref(&item), &held, &pool).unwrap_err();
        assert!(error.contains("fall reduced: no held-neighbour delay"), "{error}");
    }

    // OpenSTA's default calculator passes the driver's ramp through one pole
    // at the Elmore delay. That comes to the Elmore delay only where the ramp
    // is long next to the pole, as on this 0.2 mm line.
    #[test]
    fn opensta_wire_delay_on_a_ladder_is_its_elmore_delay() {
        let case = table_case("ladder_m1_l200");
        let unit = crate::network::ladder::PerMicron { ohms: 0.893, farads: 0.125e-15 };
        let network = crate::network::ladder::build(&case, &[unit], 32).unwrap();
        let place = folder("elmore");
        let delays = opensta_delays("tt", &liberty_thresholds("tt").unwrap(), &[(&case, &network)], &[buffer()], &place, "hand check").unwrap();
        let elmore = moments::moments(&network, 0, case.load_ff * 1e-15).unwrap().transfers[0].elmore();
        for edge in Edge::BOTH {
            let wire = delays[&(case.name.clone(), buffer().cell, edge)].wire;
            eprintln!("{} {}: OpenSTA wire delay {:.4} ps, Elmore {:.4} ps", case.name, edge.name(), wire * 1e12, elmore * 1e12);
            assert!((wire / elmore - 1.0).abs() < 0.05, "{} {}: wire {wire:e} s against Elmore {elmore:e} s", case.name, edge.name());
        }
        std::fs::remove_dir_all(&place).ok();
    }

    // kit table in library units
    fn kit_table(lib: &str, cell: &str, pin: &str, table: &str) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let start = lib.find(&format!("cell (\"{cell}\")")).unwrap();
        let at = start + lib[start..].find(&format!("pin (\"{pin}\")")).unwrap();
        let group = at + lib[at..].find(&format!("{table} (")).unwrap();
        let body = &lib[group..group + lib[group..].find('}').unwrap()];
        let rows = |key: &str| -> Vec<Vec<f64>> {
            let from = body.find(&format!("{key}(")).unwrap() + key.len() + 1;
            let text = &body[from..from + body[from..].find(");").unwrap()];
            text.split('"').skip(1).step_by(2).map(|row| row.split(',').map(|v| v.trim().parse().unwrap()).collect()).collect()
        };
        (rows("index_1").remove(0), rows("index_2").remove(0), rows("values"))
    }

    #[test]
    fn opensta_cell_delay_at_a_grid_point_is_the_kit_table() {
        let lib = std::fs::read_to_string(liberty::path("tt").unwrap()).unwrap();
        let thresholds = liberty_thresholds("tt").unwrap();
        let inverter = Driver { cell: "sky130_fd_sc_hd__inv_2".into(), input: "A".into(), output: "Y".into(), inverting: true, high: Vec::new(), low: Vec::new() };
        // grid point [2][3], buf_8 at 79.3701 ps and 50 fF, inv_2 at 53.1329 ps and 12.873 fF
        let quoted = [(buffer(), [0.1463633, 0.1607603]), (inverter, [0.0760130, 0.0487044])];
        for (driver, values) in quoted {
            let (rise_transitions, loads, rise) = kit_table(&lib, &driver.cell, &driver.output, "cell_rise");
            let (fall_transitions, fall_loads, fall) = kit_table(&lib, &driver.cell, &driver.output, "cell_fall");
            assert_eq!((&rise_transitions, &loads), (&fall_transitions, &fall_loads));
            let (transition, load) = (rise_transitions[2] * 1e-9, loads[3] * 1e-12);
            assert_eq!([rise[2][3], fall[2][3]], values);

            // far-end load and as much again on a 1 mohm wire
            let mut case = table_case("ladder_m1_l200");
            case.name = "lumped".into();
            case.load_ff = load / 2.0 * 1e15;
            case.slew_ps = transition * 1e12 * thresholds.slew_derate / (thresholds.slew_upper(Edge::Rise) - thresholds.slew_lower(Edge::Rise)) * 0.6;
            assert!((super::transition(&thresholds, case.slew_ps, Edge::Rise) - transition * 1e12).abs() < 1e-9);
            assert!((super::transition(&thresholds, case.slew_ps, Edge::Fall) - transition * 1e12).abs() < 1e-9);
            let mut network = Network::default();
            let net = network.add_net("lumped");
            let (near, far) = (network.add_node(net, "lumped:0"), network.add_node(net, "lumped:1"));
            network.nets[net].driver = near;
            network.nets[net].far_ends.push(far);
            network.resistor(near, far, 1e-3);
            network.ground_cap(far, load / 2.0);

            let place = folder(short_name(&driver.cell));
            let delays = opensta_delays("tt", &thresholds, &[(&case, &network)], std::slice::from_ref(&driver), &place, "hand check").unwrap();
            for (edge, table) in [(Edge::Rise, rise[2][3]), (Edge::Fall, fall[2][3])] {
                let cell = delays[&(case.name.clone(), driver.cell.clone(), edge)].cell;
                eprintln!("{} {}: OpenSTA cell delay {:.4} ps, kit table {:.4} ps", driver.cell, edge.name(), cell * 1e12, table * 1e3);
                assert!((cell / (table * 1e-9) - 1.0).abs() < 0.01, "{} {}: {cell:e} s against {table} ns", driver.cell, edge.name());
            }
            std::fs::remove_dir_all(&place).ok();
        }
    }

    #[test]
    fn missing_or_void_delay_fails() {
        assert!(worst(&[]).unwrap_err().contains("no case"));
        assert!(worst(&[row("a", 100e-12, 0.0)]).unwrap_err().contains("not above zero"));
        assert!(worst(&[row("a", 100e-12, f64::NAN)]).is_err());
        assert!(worst(&[row("a", f64::NAN, 100e-12)]).unwrap_err().contains("OpenSTA delay is NaN"));
        assert!(worst(&[row("b", 100e-12, 100e-12), row("a", 100e-12, -1e-12)]).is_err());
    }
}
