use crate::network::moments::{self, Moments};
use crate::network::{ticer, Network};

pub const GRID_POINTS: usize = 61;
pub const GRID_LEAST: f64 = 0.01e-12;
pub const STEPS_A_DECADE: f64 = 10.0;
// RMS of the residuals, as a fraction
pub const BAND: f64 = 0.01;

pub fn grid_value(index: usize) -> f64 {
    GRID_LEAST * 10f64.powf(index as f64 / STEPS_A_DECADE)
}

// a threshold read back from a file names its grid point
pub fn grid_index(seconds: f64) -> Option<usize> {
    (0..GRID_POINTS).find(|&index| ((seconds - grid_value(index)) / grid_value(index)).abs() < 1e-6)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Objective {
    Unweighted,
    CouplingWeighted,
}

impl Objective {
    pub const BOTH: [Objective; 2] = [Objective::Unweighted, Objective::CouplingWeighted];

    pub fn name(self) -> &'static str {
        match self {
            Objective::Unweighted => "unweighted",
            Objective::CouplingWeighted => "coupling_weighted",
        }
    }

    pub fn parse(text: &str) -> Option<Objective> {
        Objective::BOTH.into_iter().find(|o| o.name() == text)
    }
}

// one fit net's moments, keyed by kind and by far end or neighbour
#[derive(Clone, Debug, PartialEq)]
pub struct NetMoments {
    pub plain: Vec<(&'static str, String, f64)>,
    pub coupling: Vec<(&'static str, String, f64)>,
}

impl NetMoments {
    pub fn new(network: &Network, moments: &Moments) -> NetMoments {
        let [_, y2, y3] = moments.admittance;
        let mut plain = vec![("y2", String::new(), y2), ("y3", String::new(), y3)];
        for transfer in &moments.transfers {
            let far = &network.nodes[transfer.node].name;
            plain.push(("m1", far.clone(), transfer.m1));
            plain.push(("m2", far.clone(), transfer.m2));
        }
        let mut coupling = Vec::new();
        for item in &moments.coupling {
            let neighbour = &network.nets[item.net].name;
            coupling.push(("c1", neighbour.clone(), item.y1));
            coupling.push(("c2", neighbour.clone(), item.y2));
        }
        NetMoments { plain, coupling }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Score {
    pub unweighted: f64,
    pub coupling_weighted: f64,
    // largest relative error of a coupling moment
    pub worst_coupling: f64,
}

impl Score {
    pub fn of(&self, objective: Objective) -> f64 {
        match objective {
            Objective::Unweighted => self.unweighted,
            Objective::CouplingWeighted => self.coupling_weighted,
        }
    }
}

fn mean_square(values: &[f64]) -> f64 {
    values.iter().map(|v| v * v).sum::<f64>() / values.len() as f64
}

// Each pair is a net's reference and reduced moments. The unweighted
// residuals divide by the largest reference value of their kind over the
// class; the weighted ones divide each coupling moment by its own reference
// and give the coupling group the weight of every other moment together.
pub fn score(pairs: &[(String, NetMoments, NetMoments)]) -> Result<Score, String> {
    if pairs.is_empty() {
        return Err("no fit net to score".into());
    }
    for (name, reference, reduced) in pairs {
        let keys = |set: &[(&str, String, f64)]| set.iter().map(|(kind, label, _)| format!("{kind} {label}")).collect::<Vec<_>>();
        if keys(&reference.plain) != keys(&reduced.plain) || keys(&reference.coupling) != keys(&reduced.coupling) {
            return Err(format!("net {name}: the reduced network's far ends or neighbours are not those of its reference"));
        }
        for (kind, label, value) in reference.plain.iter().chain(&reference.coupling).chain(reduced.plain.iter().chain(&reduced.coupling)) {
            if !value.is_finite() {
                return Err(format!("net {name}: moment {kind} {label} is {value}"));
            }
        }
    }

    let scale = |kind: &str, coupling: bool| -> f64 {
        pairs
            .iter()
            .flat_map(|(_, reference, _)| if coupling { &reference.coupling } else { &reference.plain })
            .filter(|(k, _, _)| *k == kind)
            .fold(0.0, |largest: f64, (_, _, value)| largest.max(value.abs()))
    };
    let mut plain = Vec::new();
    let mut shared = Vec::new();
    let mut own = Vec::new();
    let mut worst_coupling: f64 = 0.0;
    for (name, reference, reduced) in pairs {
        for ((kind, _, before), (_, _, after)) in reference.plain.iter().zip(&reduced.plain) {
            let scale = scale(kind, false);
            if scale == 0.0 {
                return Err(format!("net {name}: every reference {kind} of the class is zero"));
            }
            plain.push((after - before) / scale);
        }
        for ((kind, label, before), (_, _, after)) in reference.coupling.iter().zip(&reduced.coupling) {
            // A neighbour coupled only through another net has no first
            // moment, and TICER can give it one, so it is measured against
            // the net's largest reference value of that kind.
            let reference_scale = if *before != 0.0 {
                before.abs()
            } else {
                reference.coupling.iter().filter(|(k, _, _)| k == kind).fold(0.0, |largest: f64, (_, _, value)| largest.max(value.abs()))
            };
            if reference_scale == 0.0 {
                return Err(format!("net {name}: every reference coupling moment {kind} is zero, {label} included"));
            }
            shared.push((after - before) / scale(kind, true));
            let relative = (after - before) / reference_scale;
            own.push(relative);
            worst_coupling = worst_coupling.max(relative.abs());
        }
    }

    let unweighted = mean_square(&[plain.clone(), shared].concat()).sqrt();
    let coupling_weighted = if own.is_empty() { mean_square(&plain).sqrt() } else { ((mean_square(&plain) + mean_square(&own)) / 2.0).sqrt() };
    Ok(Score { unweighted, coupling_weighted, worst_coupling })
}

pub struct FitNet<'a> {
    pub name: &'a str,
    pub network: &'a Network,
    pub load: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Point {
    pub score: Score,
    pub nodes: [usize; 2],
    pub elements: [usize; 2],
    // a reduced network without moments
    pub failure: Option<String>,
}

// A reduced network whose moments cannot be taken scores outside the band
// and names itself, because the fit is a judgment and must not stop a bench.
// The net of each fit network is its first.
pub fn evaluate(nets: &[FitNet], threshold: f64) -> Result<Point, String> {
    let mut pairs = Vec::new();
    let mut point = Point::default();
    for net in nets {
        let reduced = ticer::reduce(net.network, threshold).network;
        let before = NetMoments::new(net.network, &moments::moments(net.network, 0, net.load).map_err(|e| format!("{}: {e}", net.name))?);
        point.nodes[0] += net.network.nodes.len();
        point.nodes[1] += reduced.nodes.len();
        point.elements[0] += net.network.element_count();
        point.elements[1] += reduced.element_count();
        match moments::moments(&reduced, 0, net.load) {
            Ok(after) => pairs.push((net.name.to_string(), before, NetMoments::new(&reduced, &after))),
            Err(error) if point.failure.is_none() => point.failure = Some(format!("{} reduced at {:e} s: {error}", net.name, threshold)),
            Err(_) => {}
        }
    }
    point.score = match &point.failure {
        None => score(&pairs)?,
        Some(_) => Score { unweighted: f64::INFINITY, coupling_weighted: f64::INFINITY, worst_coupling: f64::INFINITY },
    };
    Ok(point)
}

// the largest grid point up to which every objective value is within the band
pub fn pick(values: &[f64], band: f64) -> Option<usize> {
    values.iter().position(|value| !(*value <= band)).unwrap_or(values.len()).checked_sub(1)
}

#[derive(Clone, Debug)]
pub struct ClassFit {
    pub points: Vec<Point>,
}

impl ClassFit {
    pub fn fitted(&self, objective: Objective) -> Option<usize> {
        let values: Vec<f64> = self.points.iter().map(|p| p.score.of(objective)).collect();
        pick(&values, BAND)
    }

    // least objective value over the grid, for a class with none in the band
    pub fn least(&self, objective: Objective) -> f64 {
        self.points.iter().map(|p| p.score.of(objective)).fold(f64::INFINITY, f64::min)
    }
}

pub fn fit(nets: &[FitNet]) -> Result<ClassFit, String> {
    if nets.is_empty() {
        return Err("no fit case".into());
    }
    let points = (0..GRID_POINTS).map(|index| evaluate(nets, grid_value(index))).collect::<Result<Vec<_>, _>>()?;
    Ok(ClassFit { points })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64) -> bool {
        ((value - expected) / expected).abs() < 1e-9
    }

    #[test]
    fn grid_runs_ten_a_decade_from_a_hundredth_of_a_ps_to_ten_ns() {
        let grid: Vec<f64> = (0..GRID_POINTS).map(grid_value).collect();
        assert_eq!(grid.len(), 61);
        assert!(close(grid[0], 1e-14) && close(grid[10], 1e-13) && close(grid[60], 1e-8));
        assert!(close(grid[35], 31.6227766017e-12), "{:e}", grid[35]);
        for (index, value) in grid.iter().enumerate() {
            assert_eq!(grid_index(*value), Some(index));
            assert_eq!(grid_index(value * 1.01), None);
        }
        assert_eq!(grid_index(3.16228e-12), Some(25));
        assert_eq!(grid_index(0.0), None);
    }

    #[test]
    fn pick_takes_the_largest_value_within_the_band() {
        let band = 0.01;
        let below = band * (1.0 - 1e-9);
        let above = band * (1.0 + 1e-9);
        assert_eq!(pick(&[0.001, 0.005, below, above, 0.2], band), Some(2));
        assert_eq!(pick(&[0.001, 0.005, band, above], band), Some(2));
        assert_eq!(pick(&[0.001, below, below], band), Some(2));
        assert_eq!(pick(&[above, 0.001, 0.002], band), None);
        // a value back inside the band after one outside does not count
        assert_eq!(pick(&[0.001, above, 0.002, 0.003], band), Some(0));
        assert_eq!(pick(&[0.001, f64::NAN, 0.002], band), Some(0));
        assert_eq!(pick(&[0.001, f64::INFINITY], band), Some(0));
        assert_eq!(pick(&[], band), None);
    }

    fn chain(network: &mut Network, name: &str, ohms: f64, farads: f64) -> [usize; 2] {
        let net = network.add_net(name);
        let a = network.add_node(net, &format!("{name}:0"));
        let b = network.add_node(net, &format!("{name}:1"));
        network.resistor(a, b, ohms);
        network.ground_cap(b, farads);
        network.nets[net].driver = a;
        network.nets[net].far_ends.push(b);
        [a, b]
    }

    // victim d -r1- v with cg, cc from v to the neighbour's held port
    fn two_nets(r1: f64, cg: f64, cc: f64) -> Network {
        let mut network = Network::default();
        let v = chain(&mut network, "v", r1, cg);
        let n = chain(&mut network, "n", 2000.0, 50e-15);
        network.cap(v[1], n[0], cc);
        network
    }

    fn net_moments(network: &Network) -> NetMoments {
        NetMoments::new(network, &moments::moments(network, 0, 0.0).unwrap())
    }

    #[test]
    fn objectives_by_hand_on_two_nets() {
        let (r1, cg, cc) = (1500.0, 40e-15, 20e-15);
        let reference = two_nets(r1, cg, cc);
        // the reduced network's victim resistor is 1% high and its coupling 3% low
        let reduced = two_nets(1.01 * r1, cg + 0.03 * cc, 0.97 * cc);
        let score = score(&[("v".into(), net_moments(&reference), net_moments(&reduced))]).unwrap();

        // total c = cg + cc is kept, so every plain moment moves with r1 alone
        let c = cg + cc;
        let plain = [
            (-1.01 * r1 * c * c + r1 * c * c) / (r1 * c * c),
            (1.0201 * r1 * r1 * c * c * c - r1 * r1 * c * c * c) / (r1 * r1 * c * c * c),
            (-1.01 * r1 * c + r1 * c) / (r1 * c),
            (1.0201 * r1 * r1 * c * c - r1 * r1 * c * c) / (r1 * r1 * c * c),
        ];
        // c1 = cc, c2 = -r1 cc c
        let coupling = [(0.97 * cc - cc) / cc, (-1.01 * r1 * 0.97 * cc * c + r1 * cc * c) / (r1 * cc * c)];
        let squares = |values: &[f64]| values.iter().map(|v| v * v).sum::<f64>();
        let unweighted = ((squares(&plain) + squares(&coupling)) / 6.0).sqrt();
        let weighted = ((squares(&plain) / 4.0 + squares(&coupling) / 2.0) / 2.0).sqrt();
        assert!(close(score.unweighted, unweighted), "unweighted {} against {unweighted}", score.unweighted);
        assert!(close(score.coupling_weighted, weighted), "weighted {} against {weighted}", score.coupling_weighted);
        assert!(close(score.worst_coupling, coupling[0].abs().max(coupling[1].abs())), "worst coupling {}", score.worst_coupling);
        assert!(score.coupling_weighted > score.unweighted);
    }

    #[test]
    fn unweighted_scale_is_the_class_largest_and_weighted_is_each_own() {
        // the small net's 10% coupling error shrinks by its scale only when unweighted
        let large = two_nets(1000.0, 40e-15, 100e-15);
        let small = two_nets(1000.0, 40e-15, 10e-15);
        let small_off = two_nets(1000.0, 40e-15 + 1e-15, 9e-15);
        for order in [false, true] {
            let mut pairs = vec![("large".to_string(), net_moments(&large), net_moments(&large)), ("small".to_string(), net_moments(&small), net_moments(&small_off))];
            if order {
                pairs.reverse();
            }
            let score = score(&pairs).unwrap();
            assert!(close(score.worst_coupling, 0.1), "{score:?}");
            assert!(score.coupling_weighted > 3.0 * score.unweighted, "order {order}: {score:?}");
        }
    }

    #[test]
    fn worst_coupling_error_in_either_order() {
        let reference = two_nets(1000.0, 40e-15, 20e-15);
        let off_a = two_nets(1000.0, 40e-15 + 0.4e-15, 19.6e-15);
        let off_b = two_nets(1000.0, 40e-15 + 1e-15, 19e-15);
        let one = ("a".to_string(), net_moments(&reference), net_moments(&off_a));
        let two = ("b".to_string(), net_moments(&reference), net_moments(&off_b));
        let forward = score(&[one.clone(), two.clone()]).unwrap();
        let backward = score(&[two, one]).unwrap();
        assert!(close(forward.worst_coupling, 0.05), "{forward:?}");
        assert_eq!(forward.worst_coupling, backward.worst_coupling);
    }

    #[test]
    fn net_without_neighbours_scores_alike_with_either_objective() {
        let mut reference = Network::default();
        chain(&mut reference, "v", 1000.0, 40e-15);
        let mut reduced = Network::default();
        chain(&mut reduced, "v", 1030.0, 40e-15);
        let score = score(&[("v".into(), net_moments(&reference), net_moments(&reduced))]).unwrap();
        assert_eq!(score.unweighted, score.coupling_weighted);
        assert_eq!(score.worst_coupling, 0.0);
    }

    #[test]
    fn mismatched_or_garbled_moments_fail() {
        let reference = net_moments(&two_nets(1000.0, 40e-15, 20e-15));
        let mut renamed = reference.clone();
        renamed.coupling[0].1 = "other".into();
        assert!(score(&[("v".into(), reference.clone(), renamed)]).unwrap_err().contains("neighbours"));
        let mut garbled = reference.clone();
        garbled.plain[2].2 = f64::NAN;
        assert!(score(&[("v".into(), reference.clone(), garbled)]).unwrap_err().contains("NaN"));
        let mut zero = reference.clone();
        zero.coupling[0].2 = 0.0;
        assert!(score(&[("v".into(), zero.clone(), zero)]).unwrap_err().contains("zero"));

        // an indirect neighbour without c1 takes the net's largest c1
        let mut indirect = reference.clone();
        indirect.coupling.push(("c1", "far".into(), 0.0));
        indirect.coupling.push(("c2", "far".into(), reference.coupling[1].2 * 0.1));
        let mut created = indirect.clone();
        created.coupling[2].2 = 0.02 * reference.coupling[0].2;
        let result = score(&[("v".into(), indirect, created)]).unwrap();
        assert!(close(result.worst_coupling, 0.02), "{result:?}");
        assert!(score(&[]).is_err());
        assert!(fit(&[]).unwrap_err().contains("no fit case"));
    }

    #[test]
    fn fit_of_a_ladder_keeps_every_node_at_the_least_threshold_and_none_at_the_greatest() {
        let case = crate::network::moments::tests::table_case("ladder_m1_l2000");
        let unit = crate::network::ladder::PerMicron { ohms: 0.893, farads: 0.121e-15 };
        let network = crate::network::ladder::build(&case, &[unit], 32).unwrap();
        let nets = [FitNet { name: "ladder", network: &network, load: 1e-15 }];
        let fit = fit(&nets).unwrap();
        assert_eq!(fit.points.len(), 61);
        assert_eq!(fit.points[0].nodes, [network.nodes.len(), network.nodes.len()]);
        assert_eq!(fit.points[0].score.unweighted, 0.0);
        assert!(fit.points[60].nodes[1] < network.nodes.len() && fit.points[60].score.unweighted > BAND);
        let index = fit.fitted(Objective::Unweighted).unwrap();
        assert!(fit.points[index].score.unweighted <= BAND && fit.points[index + 1].score.unweighted > BAND);
        assert_eq!(fit.fitted(Objective::CouplingWeighted), Some(index));
    }

    #[test]
    fn reference_without_moments_fails_the_fit() {
        // no capacitance: the reference has moments only through its load
        let mut network = Network::default();
        chain(&mut network, "v", 1000.0, 0.0);
        let nets = [FitNet { name: "v", network: &network, load: 0.0 }];
        assert!(evaluate(&nets, 1e-12).unwrap_err().contains("v:"));
        let mut reference = Network::default();
        chain(&mut reference, "v", 1000.0, 10e-15);
        let nets = [FitNet { name: "v", network: &reference, load: 1e-15 }];
        let point = evaluate(&nets, 1e-12).unwrap();
        assert!(point.failure.is_none() && point.score.unweighted.is_finite());
    }
}
