use rayon::prelude::*;

use crate::common::cases::{CaseTable, Role};
use crate::formats::calibration::{self, Calibration, Entry};
use crate::network::fit::{self, ClassFit, FitNet, Objective, Point};
use crate::verify::reduction::{DelayComparison, Prepared, Reference};

pub struct ClassResult {
    pub class: String,
    pub cases: Vec<String>,
    pub fit: ClassFit,
}

fn fit_nets<'a>(class: &str, cases: &'a [String], references: &'a [Reference]) -> Result<Vec<FitNet<'a>>, String> {
    cases
        .iter()
        .map(|name| {
            let reference = references.iter().find(|r| r.case.name == *name).ok_or_else(|| format!("fit case {name} of class {class} has no reference network"))?;
            Ok(FitNet { name, network: &reference.refined.network, load: reference.case.load_ff * 1e-15 })
        })
        .collect()
}

// every class of the table over all of its fit cases
pub fn fit_classes(table: &CaseTable, references: &[Reference], pool: &rayon::ThreadPool) -> Result<Vec<ClassResult>, String> {
    let classes: Vec<(String, Vec<String>)> = calibration::fit_cases(table).into_iter().collect();
    if let Some((class, _)) = classes.iter().find(|(_, cases)| cases.is_empty()) {
        return Err(format!("class {class} has no fit case in the case table"));
    }
    pool.install(|| {
        classes
            .par_iter()
            .map(|(class, cases)| {
                let nets = fit_nets(class, cases, references)?;
                let fit = fit::fit(&nets).map_err(|e| format!("class {class}: {e}"))?;
                Ok(ClassResult { class: class.clone(), cases: cases.clone(), fit })
            })
            .collect()
    })
}

// the fitted entries of one corner, and each class and objective with no grid
// value in the band
pub fn entries(corner: &str, results: &[ClassResult]) -> (Vec<Entry>, Vec<String>) {
    let mut entries = Vec::new();
    let mut misses = Vec::new();
    for result in results {
        for objective in Objective::BOTH {
            match result.fit.fitted(objective) {
                Some(index) => entries.push(Entry {
                    class: result.class.clone(),
                    objective,
                    corner: corner.to_string(),
                    index,
                    value: result.fit.points[index].score.of(objective),
                    next: result.fit.points.get(index + 1).map(|p| p.score.of(objective)),
                    cases: result.cases.clone(),
                }),
                None => misses.push(format!(
                    "{corner} {} {}: no grid value is within the band of {}% (least {:.4}% RMS)",
                    result.class,
                    objective.name(),
                    fit::BAND * 100.0,
                    result.fit.least(objective) * 100.0
                )),
            }
        }
    }
    (entries, misses)
}

pub fn lines(corner: &str, results: &[ClassResult]) -> Vec<String> {
    let mut lines = Vec::new();
    for result in results {
        for objective in Objective::BOTH {
            let Some(index) = result.fit.fitted(objective) else {
                lines.push(format!("calibration {corner} {} {}: no grid value within the band, least {:.4}% RMS", result.class, objective.name(), result.fit.least(objective) * 100.0));
                continue;
            };
            if let Some(failure) = result.fit.points.iter().find_map(|p| p.failure.as_ref()) {
                lines.push(format!("calibration {corner} {}: first reduced network without moments: {failure}", result.class));
            }
            let point = &result.fit.points[index];
            let next = result.fit.points.get(index + 1).map(|p| format!("{:.4}%", p.score.of(objective) * 100.0)).unwrap_or_else(|| "none".into());
            lines.push(format!(
                "calibration {corner} {} {}: {:.4} ps over {} fit cases, objective {:.4}% RMS (next grid value {next}), nodes {} to {}, elements {} to {} ({:.1}% kept), worst coupling moment error {:.4}%",
                result.class,
                objective.name(),
                fit::grid_value(index) * 1e12,
                result.cases.len(),
                point.score.of(objective) * 100.0,
                point.nodes[0],
                point.nodes[1],
                point.elements[0],
                point.elements[1],
                100.0 * point.elements[1] as f64 / point.elements[0] as f64,
                point.score.worst_coupling * 100.0
            ));
        }
    }
    lines
}

// Each refitted value that differs from the committed one of this corner,
// each class and objective with no value in the band, and each fit made over
// other cases count once.
pub fn mismatches(corner: &str, results: &[ClassResult], committed: &Calibration) -> Vec<String> {
    let mut found = Vec::new();
    for result in results {
        for objective in Objective::BOTH {
            let label = format!("{corner} {} {}", result.class, objective.name());
            let entry = match committed.entry(&result.class, objective, corner) {
                Ok(entry) => entry,
                Err(error) => {
                    found.push(format!("{label}: {error}"));
                    continue;
                }
            };
            match result.fit.fitted(objective) {
                None => found.push(format!("{label}: no grid value within the band (least {:.4}% RMS); committed {:.4} ps", result.fit.least(objective) * 100.0, entry.threshold() * 1e12)),
                Some(_) if entry.cases != result.cases => found.push(format!("{label}: committed over {}, refitted over {}", entry.cases.join(", "), result.cases.join(", "))),
                Some(index) if index != entry.index => found.push(format!("{label}: refitted {:.4} ps against committed {:.4} ps", fit::grid_value(index) * 1e12, entry.threshold() * 1e12)),
                Some(_) => {}
            }
        }
    }
    found
}

pub struct ObjectiveRow {
    pub class: String,
    pub objective: Objective,
    // the class threshold, least of the committed corners
    pub threshold: f64,
    // over the fit cases at this corner
    pub fit: Point,
    pub heldout_nodes: [usize; 2],
    pub heldout_elements: [usize; 2],
    // worst over the held-out nets, none without one
    pub delay_ratio: Option<f64>,
    pub slew_ratio: Option<f64>,
}

impl ObjectiveRow {
    // The weighted objective at the unweighted threshold shows coupling error
    // that the unweighted fit lets through.
    pub fn hides_coupling(rows: &[ObjectiveRow], class: &str) -> Option<bool> {
        let unweighted = rows.iter().find(|r| r.class == class && r.objective == Objective::Unweighted)?;
        Some(unweighted.fit.score.coupling_weighted > fit::BAND)
    }
}

pub struct Simulated<'a> {
    pub objective: Objective,
    pub prepared: Vec<&'a Prepared>,
    pub comparisons: Vec<DelayComparison>,
}

pub fn objective_rows(table: &CaseTable, calibration: &Calibration, references: &[Reference], simulated: &[Simulated]) -> Result<Vec<ObjectiveRow>, String> {
    let mut rows = Vec::new();
    for (class, cases) in calibration::fit_cases(table) {
        let nets = fit_nets(&class, &cases, references)?;
        for objective in Objective::BOTH {
            let threshold = calibration.class_threshold(&class, objective)?;
            let fit = fit::evaluate(&nets, threshold).map_err(|e| format!("class {class}: {e}"))?;
            let run = simulated.iter().find(|s| s.objective == objective).ok_or_else(|| format!("no ngspice run at the {} thresholds", objective.name()))?;
            let held: Vec<&Prepared> = run.prepared.iter().copied().filter(|p| p.case.class == class && p.case.role == Role::HeldOut).collect();
            let mut row = ObjectiveRow { class: class.clone(), objective, threshold, fit, heldout_nodes: [0; 2], heldout_elements: [0; 2], delay_ratio: None, slew_ratio: None };
            for item in &held {
                if item.threshold != threshold {
                    return Err(format!("{}: reduced at {:e} s, not at the {} threshold of class {class}", item.case.name, item.threshold, objective.name()));
                }
                row.heldout_nodes[0] += item.refined.network.nodes.len();
                row.heldout_nodes[1] += item.reduction.network.nodes.len();
                row.heldout_elements[0] += item.refined.network.element_count();
                row.heldout_elements[1] += item.reduction.network.element_count();
            }
            for comparison in run.comparisons.iter().filter(|c| held.iter().any(|p| p.case.name == c.case)) {
                row.delay_ratio = Some(row.delay_ratio.map_or(comparison.delay_ratio, |w: f64| w.max(comparison.delay_ratio)));
                row.slew_ratio = Some(row.slew_ratio.map_or(comparison.slew_ratio, |w: f64| w.max(comparison.slew_ratio)));
            }
            rows.push(row);
        }
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::network::fit::Score;

    fn result(class: &str, values: &[f64]) -> ClassResult {
        let points = values.iter().map(|&v| Point { score: Score { unweighted: v, coupling_weighted: v * 2.0, worst_coupling: v }, nodes: [10, 5], elements: [20, 9], failure: None }).collect();
        ClassResult { class: class.into(), cases: vec!["a".into(), "b".into()], fit: ClassFit { points } }
    }

    fn committed(unweighted: usize, weighted: usize) -> Calibration {
        let (entries, misses) = entries("tt", &[result("bus", &[0.001, 0.002, 0.004, 0.008, 0.02])]);
        assert!(misses.is_empty());
        let mut calibration = Calibration { entries, origin: "calibration.toml".into() };
        for entry in &mut calibration.entries {
            entry.index = if entry.objective == Objective::Unweighted { unweighted } else { weighted };
        }
        calibration
    }

    #[test]
    fn entries_take_the_fitted_point_and_name_each_miss() {
        let (entries, misses) = entries("ss", &[result("bus", &[0.001, 0.002, 0.004, 0.008, 0.02]), result("fill", &[0.02, 0.03])]);
        assert_eq!(entries.len(), 2);
        let unweighted = entries.iter().find(|e| e.objective == Objective::Unweighted).unwrap();
        assert_eq!((unweighted.index, unweighted.value, unweighted.next), (3, 0.008, Some(0.02)));
        // doubled values leave the weighted objective one point lower
        assert_eq!(entries.iter().find(|e| e.objective == Objective::CouplingWeighted).unwrap().index, 2);
        assert_eq!(misses.len(), 2);
        assert!(misses[0].starts_with("ss fill unweighted") && misses[0].contains("least 2.0000%"), "{misses:?}");
    }

    #[test]
    fn refit_that_matches_counts_nothing() {
        let results = [result("bus", &[0.001, 0.002, 0.004, 0.008, 0.02])];
        assert!(mismatches("tt", &results, &committed(3, 2)).is_empty());
    }

    #[test]
    fn each_differing_value_missed_band_and_missing_entry_counts() {
        let results = [result("bus", &[0.001, 0.002, 0.004, 0.008, 0.02])];
        for (unweighted, weighted) in [(4, 2), (3, 1)] {
            let found = mismatches("tt", &results, &committed(unweighted, weighted));
            assert_eq!(found.len(), 1, "{found:?}");
            assert!(found[0].contains("refitted"), "{found:?}");
        }
        assert_eq!(mismatches("tt", &results, &committed(4, 1)).len(), 2);
        assert_eq!(mismatches("ss", &results, &committed(3, 2)).len(), 2);

        let over = [result("bus", &[0.02, 0.03, 0.04])];
        let found = mismatches("tt", &over, &committed(3, 2));
        assert_eq!(found.len(), 2);
        assert!(found.iter().all(|f| f.contains("no grid value within the band")), "{found:?}");

        let mut other = committed(3, 2);
        for entry in &mut other.entries {
            entry.cases = vec!["a".into()];
        }
        assert!(mismatches("tt", &results, &other)[0].contains("committed over a, refitted over a, b"));
    }

    fn row(class: &str, objective: Objective, weighted: f64) -> ObjectiveRow {
        let fit = Point { score: Score { unweighted: 0.005, coupling_weighted: weighted, worst_coupling: 0.1 }, nodes: [10, 5], elements: [20, 9], failure: None };
        ObjectiveRow { class: class.into(), objective, threshold: 1e-12, fit, heldout_nodes: [0; 2], heldout_elements: [0; 2], delay_ratio: None, slew_ratio: None }
    }

    #[test]
    fn unweighted_fit_hides_coupling_only_past_the_band() {
        let above = fit::BAND * (1.0 + 1e-9);
        let below = fit::BAND * (1.0 - 1e-9);
        let rows = [row("bus", Objective::CouplingWeighted, 0.001), row("bus", Objective::Unweighted, above), row("fill", Objective::Unweighted, below), row("fill", Objective::CouplingWeighted, 0.02)];
        assert_eq!(ObjectiveRow::hides_coupling(&rows, "bus"), Some(true));
        assert_eq!(ObjectiveRow::hides_coupling(&rows, "fill"), Some(false));
        assert_eq!(ObjectiveRow::hides_coupling(&rows, "ladder"), None);
    }

    #[test]
    fn class_without_a_fit_case_or_its_network_fails() {
        let pool = crate::common::jobs::pool(1).unwrap();
        let mut table = crate::common::cases::load(std::path::Path::new(crate::CASE_TABLE)).unwrap();
        let error = fit_classes(&table, &[], &pool).err().unwrap();
        assert!(error.contains("has no reference network"), "{error}");
        for case in table.cases.iter_mut().filter(|c| c.class == "ladder") {
            case.role = Role::HeldOut;
        }
        let error = fit_classes(&table, &[], &pool).err().unwrap();
        assert_eq!(error, "class ladder has no fit case in the case table");
    }
}
