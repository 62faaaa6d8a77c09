use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::common::cases::{Case, Class, Driver, Role};
use crate::formats::calibration::Thresholds;
use crate::network::invariants::{self, CheckResult};
use crate::simulate::decks::{self, Edge, Setup, WireNet};
use crate::drivers::table_check::Chosen;
use crate::network::ladder::PerMicron;
use crate::extract::magic;
use crate::network::moments::{self, Moments};
use crate::network::{Network, NetworkKind};
use crate::common::progress::Stage;
use crate::extract::refine::{self, Refined};
use crate::network::ticer::{self, Reduction};
use crate::{simulate::cache, extract, network::floating, simulate::ngspice, formats::spice};

// window doublings
pub const MAX_DOUBLINGS: usize = 3;
// delay and slew bound
pub const BOUND_SHARE: f64 = 0.05;
pub const BOUND_FLOOR: f64 = 2e-12;

pub struct Prepared {
    pub case: Case,
    pub refined: Refined,
    // layout classes only
    pub extraction: Option<extract::ExtractionFigures>,
    pub reduction: Reduction,
    // seconds
    pub threshold: f64,
    pub checks: CheckResult,
    // reference then reduced
    pub moments: [Moments; 2],
}

impl Prepared {
    pub fn network(&self, kind: NetworkKind) -> &Network {
        match kind {
            NetworkKind::Reference => &self.refined.network,
            NetworkKind::Reduced => &self.reduction.network,
        }
    }

    pub fn moments(&self, kind: NetworkKind) -> &Moments {
        match kind {
            NetworkKind::Reference => &self.moments[0],
            NetworkKind::Reduced => &self.moments[1],
        }
    }
}

#[derive(Clone, Copy, Debug, Default)]
pub struct Timing {
    pub delay: f64,
    pub slew: f64,
    pub wire: f64,
}

pub type Timings = BTreeMap<(String, String, Edge, NetworkKind), Timing>;

pub fn run_root(setup: &Setup) -> PathBuf {
    PathBuf::from("build/run").join(&setup.corner)
}

#[derive(Clone)]
pub struct Reference {
    pub case: Case,
    pub refined: Refined,
    // layout classes with checks only
    pub extraction: Option<extract::ExtractionFigures>,
}

// The reduced network of every case takes its class threshold.
pub fn prepare(cases: &[Case], setup: &Setup, halo_um: f64, thresholds: &Thresholds, pool: &rayon::ThreadPool) -> Result<Vec<Prepared>, String> {
    let references = references(cases, setup, halo_um, true, pool)?;
    reduce_all(&references, thresholds, pool)
}

pub fn reduce_all(references: &[Reference], thresholds: &Thresholds, pool: &rayon::ThreadPool) -> Result<Vec<Prepared>, String> {
    pool.install(|| references.par_iter().map(|reference| reduce(reference, thresholds)).collect())
}

pub fn reduce(reference: &Reference, thresholds: &Thresholds) -> Result<Prepared, String> {
    let Reference { case, refined, extraction } = reference.clone();
    let threshold = thresholds.of(&case.class)?;
    let reduction = ticer::reduce(&refined.network, threshold);
    let checks = invariants::check(&refined.network, &reduction)?;
    let load = case.load_ff * 1e-15;
    let moments = [moments::moments(&refined.network, 0, load)?, moments::moments(&reduction.network, 0, load)?];
    Ok(Prepared { case, refined, extraction, reduction, threshold, checks, moments })
}

// Refinement of every case, and for the layout classes Magic's flat
// extraction checks when asked.
pub fn references(cases: &[Case], setup: &Setup, halo_um: f64, checked: bool, pool: &rayon::ThreadPool) -> Result<Vec<Reference>, String> {
    // per-micron values
    let mut widths: Vec<(String, f64)> = Vec::new();
    for case in cases.iter().filter(|c| c.class() == Class::Ladder) {
        for width in case.widths() {
            if !widths.iter().any(|(l, w)| *l == case.layer && *w == width) {
                widths.push((case.layer.clone(), width));
            }
        }
    }
    let stage = Stage::start(&format!("per-micron {}", setup.corner), widths.len(), "Magic run");
    let units: Vec<PerMicron> = pool.install(|| widths.par_iter().map(|(layer, width)| magic::per_micron(layer, *width, &setup.style).inspect(|_| stage.item())).collect::<Result<_, _>>())?;
    stage.finish();
    let unit_of = |layer: &str, width: f64| -> PerMicron { units[widths.iter().position(|(l, w)| l == layer && *w == width).unwrap()] };

    let root = run_root(setup).join("refine");
    let stage = Stage::start(&format!("references {}", setup.corner), cases.len(), "case");
    let references = pool.install(|| {
        cases
            .par_iter()
            .map(|case| {
                let folder = root.join(&case.name);
                let (refined, extraction) = match case.class() {
                    Class::Ladder => {
                        let case_units: Vec<PerMicron> = case.widths().iter().map(|&w| unit_of(&case.layer, w)).collect();
                        (refine::refine(case, &case_units, &folder)?, None)
                    }
                    Class::Bus | Class::Crossing | Class::ViaChain | Class::Fill => {
                        let refined = refine::refine_with(case, extract::MAX_NODES, &folder, |sections| {
                            if sections + 1 > extract::MAX_NODES {
                                return Ok(None);
                            }
                            floating::remove(&extract::network(case, &setup.style, halo_um, sections)?.network).map(Some)
                        })?;

                        // The extraction checks take a fresh extraction, because the
                        // reference no longer holds the tiles.
                        let figures = if checked {
                            let sections = refined.levels[refined.reached].sections;
                            let extracted = extract::network(case, &setup.style, halo_um, sections)?;
                            Some(extract::check_against_flat(case, &setup.style, halo_um, &extracted.network)?)
                        } else {
                            None
                        };
                        (refined, figures)
                    }
                };
                stage.item();
                Ok(Reference { case: case.clone(), refined, extraction })
            })
            .collect::<Result<Vec<_>, String>>()
    })?;
    stage.finish();
    Ok(references)
}

// from two lumped loads
pub fn driver_resistance(setup: &Setup, driver: &Driver, netlist: &Path) -> Result<BTreeMap<Edge, f64>, String> {
    let (deck, expected) = decks::driver_deck(setup, driver, netlist)?;
    let key = cache::deck_key(&deck, Path::new("."), &ngspice::version()?)?;
    let parse = |text: &str| -> Option<BTreeMap<Edge, f64>> {
        let values: Vec<f64> = text.split_whitespace().filter_map(|v| v.parse().ok()).collect();
        match values[..] {
            [rise, fall] => Some(BTreeMap::from([(Edge::Rise, rise), (Edge::Fall, fall)])),
            _ => None,
        }
    };
    if let Some(found) = cache::get("driver", &key).as_deref().and_then(parse) {
        return Ok(found);
    }
    let folder = run_root(setup).join("driver").join(&driver.cell);
    let values = ngspice::run(&deck, &folder, &expected)?;
    let mut result = BTreeMap::new();
    for edge in Edge::BOTH {
        let small = values[&format!("{}_small", edge.name())];
        let large = values[&format!("{}_large", edge.name())];
        let ohms = (large - small) / ((decks::LARGE_LOAD - decks::SMALL_LOAD) * std::f64::consts::LN_2);
        if !(ohms > 0.0) {
            return Err(format!("{} {}: effective resistance {ohms} ohm from delays {small} and {large}", driver.cell, edge.name()));
        }
        result.insert(edge, ohms);
    }
    cache::put("driver", &key, &format!("{:e} {:e}\n", result[&Edge::Rise], result[&Edge::Fall]))?;
    Ok(result)
}

pub fn window_base(network: &Network, moments: &Moments, load: f64, driver_ohms: f64) -> f64 {
    moments.slowest().elmore() + driver_ohms * (network.total_capacitance(0) + load)
}

pub fn deck_net(index: usize) -> String {
    format!("n{index}")
}

pub fn simulate(setup: &Setup, driver: &Driver, netlist: &Path, resistance: &BTreeMap<Edge, f64>, prepared: &[Prepared], kind: NetworkKind) -> Result<Vec<(String, Edge, Timing)>, String> {
    let wires: Vec<Wire> = prepared.iter().map(|item| Wire { case: &item.case, network: item.network(kind), moments: item.moments(kind) }).collect();
    simulate_wires(setup, driver, netlist, resistance, &wires, kind.name())
}

pub struct Wire<'a> {
    pub case: &'a Case,
    pub network: &'a Network,
    pub moments: &'a Moments,
}

pub fn simulate_wires(setup: &Setup, driver: &Driver, netlist: &Path, resistance: &BTreeMap<Edge, f64>, wires: &[Wire], label: &str) -> Result<Vec<(String, Edge, Timing)>, String> {
    // routes and window
    let mut routes = String::new();
    let mut nets = Vec::new();
    let mut window: f64 = 0.0;
    for (index, item) in wires.iter().enumerate() {
        let network = item.network;
        routes.push_str(&spice::write_all(network));
        routes.push('\n');
        let load = item.case.load_ff * 1e-15;
        for edge in Edge::BOTH {
            window = window.max(10.0 * window_base(network, item.moments, load, resistance[&edge]));
        }
        let name = deck_net(index);
        let route_nodes = spice::instance_nodes(network, &format!("drv_{name}"), &[format!("far_{name}")], &format!("quiet_{name}"), &format!("open_{name}"));
        nets.push(WireNet { tag: name, route: spice::subckt_name(&network.nets[0].name), route_nodes, load, slew: item.case.slew_ps * 1e-12 });
    }

    let name = format!("{}_{label}", driver.cell.trim_start_matches("sky130_fd_sc_hd__"));
    let folder = run_root(setup).join("wire").join(&name);
    // far-end rails
    let mut settle = Vec::new();
    for (index, item) in wires.iter().enumerate() {
        for edge in Edge::BOTH {
            let rail = match edge {
                Edge::Rise => setup.vdd,
                Edge::Fall => 0.0,
            };
            settle.push(Settle { label: format!("{} {}", item.case.name, edge.name()), measure: format!("end_{}_{}", edge.name(), deck_net(index)), rail });
        }
    }
    let render = |window: f64| {
        let title = format!("{} {} {label} window {window:e}", setup.corner, driver.cell);
        decks::wire_deck(setup, driver, netlist, &nets, &routes, window, &title)
    };
    let (values, _) = run_settled(&folder, setup.vdd, window, render, &settle)?;

    let mut results = Vec::new();
    for (index, item) in wires.iter().enumerate() {
        for edge in Edge::BOTH {
            let get = |quantity: &str| values[&format!("{quantity}_{}_{}", edge.name(), deck_net(index))];
            results.push((item.case.name.clone(), edge, Timing { delay: get("delay"), slew: get("slew"), wire: get("wire") }));
        }
    }
    Ok(results)
}

pub struct Settle {
    pub label: String,
    pub measure: String,
    pub rail: f64,
}

pub fn run_settled(
    folder: &Path,
    vdd: f64,
    mut window: f64,
    render: impl Fn(f64) -> Result<(String, Vec<String>), String>,
    settle: &[Settle],
) -> Result<(BTreeMap<String, f64>, usize), String> {
    let mut doublings = 0;
    loop {
        let (deck, expected) = render(window)?;
        let values = ngspice::run(&deck, folder, &expected)?;
        let mut unsettled = Vec::new();
        for point in settle {
            let end = *values.get(&point.measure).ok_or_else(|| format!("{}/deck.sp: no measure {}", folder.display(), point.measure))?;
            if !((end - point.rail).abs() <= crate::simulate::decks::SETTLE_SHARE * vdd) {
                unsettled.push(format!("{} at {end:.4} V", point.label));
            }
        }
        if unsettled.is_empty() {
            return Ok((values, doublings));
        }
        if doublings == MAX_DOUBLINGS {
            return Err(format!("{}/deck.sp: far end not settled after {MAX_DOUBLINGS} doublings of the window: {}", folder.display(), unsettled.join(", ")));
        }
        doublings += 1;
        window *= 2.0;
    }
}

pub fn deck_drivers<'a>(setup: &Setup, drivers: &[Driver], chosen: &'a Chosen, pool: &rayon::ThreadPool, stage: &Stage) -> Result<(Vec<&'a Path>, Vec<BTreeMap<Edge, f64>>), String> {
    let netlists: Vec<&Path> = drivers.iter().map(|d| chosen.netlist(&d.cell)).collect::<Result<_, _>>()?;
    let resistances = pool.install(|| drivers.par_iter().zip(&netlists).map(|(d, n)| driver_resistance(setup, d, n).inspect(|_| stage.item())).collect::<Result<_, _>>())?;
    Ok((netlists, resistances))
}

pub fn simulate_all(setup: &Setup, drivers: &[Driver], chosen: &Chosen, prepared: &[Prepared], pool: &rayon::ThreadPool) -> Result<Timings, String> {
    simulate_kinds(setup, drivers, chosen, prepared, &[NetworkKind::Reference, NetworkKind::Reduced], pool)
}

pub fn simulate_kinds(setup: &Setup, drivers: &[Driver], chosen: &Chosen, prepared: &[Prepared], kinds: &[NetworkKind], pool: &rayon::ThreadPool) -> Result<Timings, String> {
    let jobs: Vec<(usize, NetworkKind)> = (0..drivers.len()).flat_map(|d| kinds.iter().map(move |&kind| (d, kind))).collect();
    let stage = Stage::start(&format!("simulate {}", setup.corner), drivers.len() + jobs.len(), "ngspice deck");
    let (netlists, resistances) = deck_drivers(setup, drivers, chosen, pool, &stage)?;
    let results: Vec<Vec<(String, Edge, Timing)>> =
        pool.install(|| jobs.par_iter().map(|&(d, kind)| simulate(setup, &drivers[d], netlists[d], &resistances[d], prepared, kind).inspect(|_| stage.item())).collect::<Result<_, _>>())?;
    stage.finish();
    let mut timings = Timings::new();
    for (&(d, kind), rows) in jobs.iter().zip(results) {
        for (case, edge, timing) in rows {
            timings.insert((case, drivers[d].cell.clone(), edge, kind), timing);
        }
    }
    Ok(timings)
}

pub fn ratio(reference: f64, reduced: f64) -> f64 {
    (reduced - reference).abs() / (BOUND_SHARE * reference.abs()).max(BOUND_FLOOR)
}

#[derive(Clone, Debug)]
pub struct DelayComparison {
    pub case: String,
    pub driver: String,
    pub edge: Edge,
    pub reference: Timing,
    pub reduced: Timing,
    pub delay_ratio: f64,
    pub slew_ratio: f64,
}

pub fn compare(timings: &Timings) -> Result<Vec<DelayComparison>, String> {
    let mut rows = Vec::new();
    for ((case, driver, edge, kind), reference) in timings {
        if *kind != NetworkKind::Reference {
            continue;
        }
        let reduced = timings
            .get(&(case.clone(), driver.clone(), *edge, NetworkKind::Reduced))
            .ok_or_else(|| format!("{case} {driver} {}: no reduced result", edge.name()))?;
        rows.push(DelayComparison {
            case: case.clone(),
            driver: driver.clone(),
            edge: *edge,
            reference: *reference,
            reduced: *reduced,
            delay_ratio: ratio(reference.delay, reduced.delay),
            slew_ratio: ratio(reference.slew, reduced.slew),
        });
    }
    Ok(rows)
}

#[derive(Debug)]
pub struct ReductionFigures {
    pub heldout_delay_ratio: f64,
    pub heldout_slew_ratio: f64,
    pub heldout_nets: usize,
    pub fit_delay_ratio: f64,
    pub nonpositive_elements: usize,
    pub cap_conservation_ppm: f64,
    pub dc_resistance_ppm: f64,
    pub grown_networks: usize,
    // classes with fewer than two simulated held-out nets, not printed
    pub short_classes: Vec<String>,
}

impl ReductionFigures {
    // The ppm figures are printed in full precision, because signoff compares
    // them as printed.
    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("heldout_delay_ratio = {:.6}", self.heldout_delay_ratio),
            format!("heldout_slew_ratio = {:.6}", self.heldout_slew_ratio),
            format!("heldout_nets = {}", self.heldout_nets),
            format!("fit_delay_ratio = {:.6}", self.fit_delay_ratio),
            format!("nonpositive_elements = {}", self.nonpositive_elements),
            format!("cap_conservation_ppm = {:e}", self.cap_conservation_ppm),
            format!("dc_resistance_ppm = {:e}", self.dc_resistance_ppm),
            format!("grown_networks = {}", self.grown_networks),
        ]
    }
}

// A class with fewer than two simulated held-out nets sets heldout_nets to
// its own count, so that one figure carries both coverage rules.
pub fn figures(prepared: &[Prepared], comparisons: &[DelayComparison], cases: &[Case], classes: &[String]) -> Result<ReductionFigures, String> {
    if comparisons.is_empty() {
        return Err("no net was simulated".into());
    }
    let mut result = ReductionFigures { heldout_delay_ratio: 0.0, heldout_slew_ratio: 0.0, heldout_nets: 0, fit_delay_ratio: 0.0, nonpositive_elements: 0, cap_conservation_ppm: 0.0, dc_resistance_ppm: 0.0, grown_networks: 0, short_classes: Vec::new() };
    let mut held: BTreeMap<&str, Vec<&str>> = classes.iter().map(|c| (c.as_str(), Vec::new())).collect();
    let mut fit_rows = 0;
    for row in comparisons {
        let case = cases.iter().find(|c| c.name == row.case).ok_or_else(|| format!("simulated case {} is not in the sample", row.case))?;
        match case.role {
            Role::HeldOut => {
                result.heldout_delay_ratio = invariants::worst(result.heldout_delay_ratio, row.delay_ratio);
                result.heldout_slew_ratio = invariants::worst(result.heldout_slew_ratio, row.slew_ratio);
                let names = held.entry(case.class.as_str()).or_default();
                if !names.contains(&case.name.as_str()) {
                    names.push(case.name.as_str());
                }
            }
            Role::Fit => {
                result.fit_delay_ratio = invariants::worst(result.fit_delay_ratio, row.delay_ratio);
                fit_rows += 1;
            }
        }
    }
    if fit_rows == 0 {
        return Err("no fit net was simulated, so fit_delay_ratio has nothing to measure".into());
    }
    result.short_classes = held.iter().filter(|(_, names)| names.len() < 2).map(|(class, _)| class.to_string()).collect();
    let least = held.values().map(Vec::len).min().unwrap_or(0);
    result.heldout_nets = if least >= 2 { held.values().map(Vec::len).sum() } else { least };
    for item in prepared {
        result.nonpositive_elements += item.checks.nonpositive;
        result.cap_conservation_ppm = invariants::worst(result.cap_conservation_ppm, item.checks.cap_ppm);
        result.dc_resistance_ppm = invariants::worst(result.dc_resistance_ppm, item.checks.dc_ppm);
        result.grown_networks += item.checks.grown_nets;
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;

    // 1% settled after 4.6 ns
    fn slow_rc(window: f64) -> Result<(String, Vec<String>), String> {
        let deck = format!(
            "* slow rc window {window:e}\nvin in 0 pwl(0 0 1e-12 1.8)\nr1 in far 1k\nc1 far 0 1p\n.control\ntran {step:e} {window:e}\nmeas tran end_rise_slow find v(far) at={settle:e}\n.endc\n.end\n",
            step = window / 2000.0,
            settle = window - window / 2000.0
        );
        Ok((deck, vec!["end_rise_slow".into()]))
    }

    fn slow_settle() -> Vec<Settle> {
        vec![Settle { label: "slow_rc rise".into(), measure: "end_rise_slow".into(), rail: 1.8 }]
    }

    #[test]
    fn window_doubles_until_the_far_end_settles() {
        let folder = std::env::temp_dir().join(format!("oxbow-window-test-{}", std::process::id()));
        // settles at 6.4 ns
        let (values, doublings) = run_settled(&folder, 1.8, 0.8e-9, slow_rc, &slow_settle()).unwrap();
        assert_eq!(doublings, 3);
        assert!((values["end_rise_slow"] - 1.8 * (1.0 - (-6.4f64 * 0.9995).exp())).abs() < 1e-3);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn window_needing_a_fourth_doubling_fails_naming_the_net() {
        let folder = std::env::temp_dir().join(format!("oxbow-window-fail-test-{}", std::process::id()));
        // 4 ns still 1.8% short
        let error = run_settled(&folder, 1.8, 0.5e-9, slow_rc, &slow_settle()).unwrap_err();
        assert!(error.contains("not settled after 3 doublings") && error.contains("slow_rc rise"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }

    fn row(case: &str, delay_ratio: f64, slew_ratio: f64) -> DelayComparison {
        DelayComparison { case: case.into(), driver: "d".into(), edge: Edge::Rise, reference: Timing::default(), reduced: Timing::default(), delay_ratio, slew_ratio }
    }

    // held-out a1, a2, b1, b2 and fit f of classes a and b
    fn sample() -> (Vec<Case>, Vec<String>) {
        let template = crate::network::moments::tests::table_case("ladder_m1_l2000");
        let case = |name: &str, class: &str, role: Role| Case { name: name.into(), class: class.into(), role, ..template.clone() };
        let cases = vec![case("a1", "a", Role::HeldOut), case("a2", "a", Role::HeldOut), case("b1", "b", Role::HeldOut), case("b2", "b", Role::HeldOut), case("f", "a", Role::Fit)];
        (cases, vec!["a".into(), "b".into()])
    }

    fn rows(ratios: &[(&str, f64, f64)]) -> Vec<DelayComparison> {
        ratios.iter().map(|(case, delay, slew)| row(case, *delay, *slew)).collect()
    }

    #[test]
    fn bound_is_the_larger_of_five_percent_and_two_ps() {
        // 5 ps bound at 100 ps, 2 ps floor at 20 ps
        assert!((ratio(100e-12, 105e-12) - 1.0).abs() < 1e-9);
        assert!((ratio(20e-12, 22e-12) - 1.0).abs() < 1e-9);
        assert!(ratio(100e-12, 105.1e-12) > 1.0);
        assert!(ratio(100e-12, 94.9e-12) > 1.0);
        assert!(ratio(20e-12, 22.1e-12) > 1.0);
    }

    #[test]
    fn worst_row_sets_each_figure_in_either_order() {
        let (cases, classes) = sample();
        let mut ratios = vec![("a1", 0.3, 0.9), ("a2", 0.8, 0.1), ("b1", 0.2, 0.2), ("b2", 0.1, 0.1), ("f", 0.6, 0.95), ("f", 0.4, 0.1)];
        for reversed in [false, true] {
            if reversed {
                ratios.reverse();
            }
            let figures = figures(&[], &rows(&ratios), &cases, &classes).unwrap();
            assert_eq!(figures.heldout_delay_ratio, 0.8);
            assert_eq!(figures.heldout_slew_ratio, 0.9);
            assert_eq!(figures.fit_delay_ratio, 0.6);
            assert_eq!(figures.heldout_nets, 4);
        }
    }

    #[test]
    fn fit_nets_never_set_the_heldout_figures() {
        let (cases, classes) = sample();
        let figures = figures(&[], &rows(&[("a1", 0.1, 0.1), ("a2", 0.1, 0.1), ("b1", 0.1, 0.1), ("b2", 0.1, 0.1), ("f", 3.0, 3.0)]), &cases, &classes).unwrap();
        assert_eq!((figures.heldout_delay_ratio, figures.heldout_slew_ratio, figures.fit_delay_ratio), (0.1, 0.1, 3.0));
    }

    #[test]
    fn class_with_one_heldout_net_sets_the_count() {
        let (cases, classes) = sample();
        let one = rows(&[("a1", 0.1, 0.1), ("a1", 0.1, 0.1), ("a2", 0.1, 0.1), ("b1", 0.1, 0.1), ("f", 0.1, 0.1)]);
        let short = figures(&[], &one, &cases, &classes).unwrap();
        assert_eq!((short.heldout_nets, short.short_classes), (1, vec!["b".to_string()]));
        let mut three = classes.clone();
        three.push("c".into());
        let all = rows(&[("a1", 0.1, 0.1), ("a2", 0.1, 0.1), ("b1", 0.1, 0.1), ("b2", 0.1, 0.1), ("f", 0.1, 0.1)]);
        assert_eq!(figures(&[], &all, &cases, &three).unwrap().heldout_nets, 0);
        assert!(figures(&[], &all, &cases, &classes).unwrap().short_classes.is_empty());
    }

    #[test]
    fn sample_without_a_fit_net_or_with_an_unknown_case_fails() {
        let (cases, classes) = sample();
        assert!(figures(&[], &rows(&[("a1", 0.1, 0.1)]), &cases, &classes).unwrap_err().contains("no fit net"));
        assert!(figures(&[], &rows(&[("nokit", 0.1, 0.1)]), &cases, &classes).unwrap_err().contains("nokit"));
    }

    fn printed(figures: &ReductionFigures, name: &str) -> f64 {
        let line = figures.lines().into_iter().find(|l| l.starts_with(&format!("{name} = "))).unwrap();
        line.split(" = ").nth(1).unwrap().parse().unwrap()
    }

    #[test]
    fn ppm_figures_print_without_rounding() {
        let mut figures = ReductionFigures { heldout_delay_ratio: 0.5, heldout_slew_ratio: 0.5, heldout_nets: 8, fit_delay_ratio: 0.5, nonpositive_elements: 0, cap_conservation_ppm: 1e-6, dc_resistance_ppm: 1.000001, grown_networks: 0, short_classes: Vec::new() };
        assert_eq!(printed(&figures, "cap_conservation_ppm"), 1e-6);
        assert!(printed(&figures, "dc_resistance_ppm") > 1.0);
        figures.cap_conservation_ppm = 0.9999999;
        assert!(printed(&figures, "cap_conservation_ppm") < 1.0);
        // past 1 at six decimals
        figures.heldout_delay_ratio = 1.000001;
        assert!(printed(&figures, "heldout_delay_ratio") > 1.0);
    }

    #[test]
    fn no_simulated_net_fails() {
        let (cases, classes) = sample();
        assert!(figures(&[], &[], &cases, &classes).is_err());
    }
}
