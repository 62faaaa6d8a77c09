use std::collections::BTreeMap;

use rayon::prelude::*;

use crate::cases::{Case, CaseTable, Class};
use crate::ext::ExtFile;
use crate::extract;
use crate::progress::Stage;

/// Halos of the study in um; the last is the reference.
pub const HALOS_UM: [f64; 20] = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0, 19.0, 20.0];

/// Share of the coupling at the widest halo that a halo must capture.
pub const CAPTURE: f64 = 0.99;

#[derive(Clone, Debug)]
pub struct CaseWindow {
    pub case: String,
    pub class: String,
    /// victim's total coupling at each halo of HALOS_UM
    pub coupling: Vec<(f64, f64)>,
    pub needed_um: f64,
}

impl CaseWindow {
    /// Share of the reference coupling captured at a halo of the study.
    pub fn share_at(&self, halo_um: f64) -> Result<f64, String> {
        let reference = self.coupling.last().map(|p| p.1).ok_or("an empty study")?;
        let at = self.coupling.iter().find(|p| p.0 == halo_um).ok_or_else(|| format!("case {}: no extraction at a {halo_um} um halo", self.case))?;
        Ok(at.1 / reference)
    }
}

#[derive(Clone, Debug)]
pub struct Study {
    pub cases: Vec<CaseWindow>,
    /// largest halo that a case of each class needs
    pub classes: BTreeMap<String, f64>,
    /// the halo that every other stage extracts with
    pub halo_um: f64,
}

/// Classes with more than one net; a via chain is a victim alone and has no
/// coupling to study.
pub fn studied(case: &Case) -> bool {
    matches!(case.class(), Class::Bus | Class::Crossing | Class::Fill)
}

/// The smallest halo whose coupling reaches CAPTURE of the coupling at the
/// widest halo. Points must come in rising halo order.
pub fn needed_halo(points: &[(f64, f64)]) -> Result<f64, String> {
    let Some(&(widest, reference)) = points.last() else {
        return Err("no halo was extracted".into());
    };
    for window in points.windows(2) {
        if !(window[1].0 > window[0].0) {
            return Err(format!("halos {} and {} um are out of order", window[0].0, window[1].0));
        }
    }
    for &(halo, coupling) in points {
        if !(coupling >= 0.0 && coupling.is_finite()) {
            return Err(format!("coupling {coupling:e} F at a {halo} um halo"));
        }
    }
    if reference == 0.0 {
        return Err(format!("the victim reads zero coupling at a {widest} um halo"));
    }
    Ok(points.iter().find(|p| p.1 >= CAPTURE * reference).map(|p| p.0).unwrap_or(widest))
}

/// Largest needed halo of each class.
pub fn class_halos(cases: &[CaseWindow]) -> BTreeMap<String, f64> {
    let mut classes: BTreeMap<String, f64> = BTreeMap::new();
    for case in cases {
        let slot = classes.entry(case.class.clone()).or_insert(case.needed_um);
        *slot = slot.max(case.needed_um);
    }
    classes
}

/// Worst share of a victim's coupling at the widest halo that `halo_um`
/// misses, in percent, and its case.
pub fn missed_pct(cases: &[CaseWindow], halo_um: f64) -> Result<(f64, String), String> {
    let mut worst: Option<(f64, String)> = None;
    for case in cases {
        let missed = 100.0 * (1.0 - case.share_at(halo_um)?);
        if worst.as_ref().is_none_or(|w| missed > w.0) {
            worst = Some((missed, case.case.clone()));
        }
    }
    worst.ok_or_else(|| "no case was studied".to_string())
}

/// Total coupling of the victim in one .ext, to every other node.
pub fn victim_coupling(ext: &ExtFile, origin: &str) -> Result<f64, String> {
    let victim = ext.node_of("victim").ok_or_else(|| format!("{origin}: no node victim"))?.name.clone();
    let on_victim = |label: &str| ext.node_of(label).map(|n| n.name == victim).unwrap_or(false);
    Ok(ext.caps.iter().filter(|c| on_victim(&c.a) != on_victim(&c.b)).map(|c| c.farads).fold(0.0, |sum, farads| sum + farads))
}

fn study_case(case: &Case, style: &str, stage: &Stage) -> Result<CaseWindow, String> {
    let mut coupling = Vec::new();
    for halo in HALOS_UM {
        let ext = extract::flat(case, style, halo)?;
        stage.item();
        coupling.push((halo, victim_coupling(&ext, &format!("{}.ext at a {halo} um halo", case.name))?));
    }
    let needed_um = needed_halo(&coupling).map_err(|e| format!("windowing study of case {} at {style}: {e}", case.name))?;
    Ok(CaseWindow { case: case.name.clone(), class: case.class.clone(), coupling, needed_um })
}

/// The study over every coupled layout case of the table, so that the run
/// and the bench extract with one halo whichever cases they simulate.
pub fn study(table: &CaseTable, style: &str, pool: &rayon::ThreadPool) -> Result<Study, String> {
    let chosen: Vec<&Case> = table.cases.iter().filter(|c| studied(c)).collect();
    if chosen.is_empty() {
        return Err("the windowing study has no case of a coupled layout class".into());
    }
    let stage = Stage::start(&format!("window {}", crate::corner::of_style(style)), chosen.len() * HALOS_UM.len(), "Magic run");
    let cases: Vec<CaseWindow> = pool.install(|| chosen.par_iter().map(|case| study_case(case, style, &stage)).collect::<Result<_, _>>())?;
    stage.finish();
    let classes = class_halos(&cases);
    let halo_um = classes.values().copied().fold(0.0, f64::max);
    Ok(Study { cases, classes, halo_um })
}

/// Report lines: each case's coupling at 1, 8 and 20 um and the halo it
/// needs, then each class's halo and the least share that 8 um captures.
pub fn lines(study: &Study) -> Result<Vec<String>, String> {
    let mut lines = vec!["| Case | Class | Coupling at 1 um (fF) | at 8 um (fF) | at 20 um (fF) | Share at 8 um (%) | Halo needed (um) |".to_string(), "| --- | --- | --- | --- | --- | --- | --- |".to_string()];
    let at = |case: &CaseWindow, halo: f64| case.coupling.iter().find(|p| p.0 == halo).map(|p| p.1 * 1e15).unwrap_or(f64::NAN);
    for case in &study.cases {
        lines.push(format!(
            "| {} | {} | {:.4} | {:.4} | {:.4} | {:.3} | {} |",
            case.case,
            case.class,
            at(case, 1.0),
            at(case, extract::DEFAULT_HALO_UM),
            at(case, 20.0),
            100.0 * case.share_at(extract::DEFAULT_HALO_UM)?,
            case.needed_um
        ));
    }
    lines.push(String::new());
    lines.push("| Class | Halo (um) | Least share at 8 um (%) |".to_string());
    lines.push("| --- | --- | --- |".to_string());
    for (class, halo) in &study.classes {
        let least = study.cases.iter().filter(|c| &c.class == class).map(|c| c.share_at(extract::DEFAULT_HALO_UM)).collect::<Result<Vec<_>, _>>()?.into_iter().fold(f64::INFINITY, f64::min);
        lines.push(format!("| {class} | {halo} | {:.3} |", 100.0 * least));
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn points(values: &[f64]) -> Vec<(f64, f64)> {
        HALOS_UM.iter().copied().zip(values.iter().copied()).collect()
    }

    fn window(case: &str, class: &str, values: &[f64]) -> CaseWindow {
        let coupling = points(values);
        let needed_um = needed_halo(&coupling).unwrap();
        CaseWindow { case: case.into(), class: class.into(), coupling, needed_um }
    }

    fn flat_after(start: usize, value: f64) -> Vec<f64> {
        (0..20).map(|k| if k + 1 < start { 0.0 } else { value }).collect()
    }

    #[test]
    fn gap_wider_than_two_steps_needs_the_step_past_it() {
        // tiles 3 um away read zero at 1 and 2 um
        assert_eq!(needed_halo(&points(&flat_after(3, 5e-15))).unwrap(), 3.0);
    }

    #[test]
    fn zero_coupling_at_the_widest_halo_fails() {
        let error = needed_halo(&points(&[0.0; 20])).unwrap_err();
        assert!(error.contains("zero coupling at a 20 um halo"), "{error}");
    }

    #[test]
    fn slow_tail_is_not_taken_for_convergence() {
        // steps of 0.9% each from 5 um: no step changes by 1%, yet 5 um misses 2.7%
        let mut values = vec![0.973; 20];
        values[5] = 0.982;
        values[6] = 0.991;
        for v in values.iter_mut().skip(7) {
            *v = 1.0;
        }
        assert_eq!(needed_halo(&points(&values)).unwrap(), 7.0);
    }

    #[test]
    fn capture_just_past_the_limit() {
        let mut values = vec![1.0; 20];
        values[0] = 0.99 - 1e-9;
        assert_eq!(needed_halo(&points(&values)).unwrap(), 2.0);
        values[0] = 0.99;
        assert_eq!(needed_halo(&points(&values)).unwrap(), 1.0);
    }

    #[test]
    fn garbled_points_fail() {
        let mut values = vec![1e-15; 20];
        values[3] = f64::NAN;
        assert!(needed_halo(&points(&values)).unwrap_err().contains("4 um"));
        values[3] = -1e-15;
        assert!(needed_halo(&points(&values)).is_err());
        let mut swapped = points(&[1e-15; 20]);
        swapped.swap(2, 3);
        assert!(needed_halo(&swapped).unwrap_err().contains("out of order"));
        assert!(needed_halo(&[]).is_err());
    }

    #[test]
    fn class_halo_is_the_largest_in_either_order() {
        let near = window("near", "fill", &flat_after(1, 1e-15));
        let far = window("far", "fill", &flat_after(4, 1e-15));
        let bus = window("bus", "bus", &flat_after(2, 1e-15));
        for cases in [vec![near.clone(), far.clone(), bus.clone()], vec![far.clone(), near.clone(), bus.clone()]] {
            let classes = class_halos(&cases);
            assert_eq!(classes["fill"], 4.0);
            assert_eq!(classes["bus"], 2.0);
        }
    }

    #[test]
    fn worst_miss_is_kept_in_either_order() {
        let mut values = vec![1.0; 20];
        values[1] = 0.95;
        let short = window("short", "bus", &values);
        let full = window("full", "bus", &[1.0; 20]);
        for cases in [vec![short.clone(), full.clone()], vec![full.clone(), short.clone()]] {
            let (missed, case) = missed_pct(&cases, 2.0).unwrap();
            assert!((missed - 5.0).abs() < 1e-9 && case == "short", "{missed} {case}");
        }
        assert!(missed_pct(&[short], 2.5).unwrap_err().contains("2.5 um"));
        assert!(missed_pct(&[], 2.0).is_err());
    }

    #[test]
    fn committed_crossing_coupling_grows_with_the_halo() {
        let table = crate::cases::load(std::path::Path::new("tests/cases/cases.toml")).unwrap();
        let case = table.cases.iter().find(|c| c.name == "crossing_m2_w014_p10_l500").unwrap();
        let buffer = crate::progress::Buffer::default();
        let stage = crate::progress::Stage::to_writer("window tt", 20, "Magic run", Box::new(buffer.clone()));
        let window = study_case(case, "ngspice()", &stage).unwrap();
        stage.finish();
        let end = buffer.lines().pop().unwrap();
        assert!(end.starts_with("window tt: 20 of 20 Magic runs in "), "{end}");
        let (first, last) = (window.coupling[0].1, window.coupling[19].1);
        assert!(first > 0.0 && first < 0.95 * last, "{first:e} {last:e}");
        assert!(window.needed_um > 1.0 && window.needed_um <= 8.0, "{}", window.needed_um);
    }

    #[test]
    fn victim_coupling_counts_each_cap_once_and_no_other_pair() {
        let text = "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\nresistclasses 1 2\nnode \"victim\" 0 1000 0 0 m1 0 0 0 0\nnode \"fill_1\" 0 500 0 0 m1 0 0 0 0\nnode \"fill_2\" 0 500 0 0 m1 0 0 0 0\ncap \"victim\" \"fill_1\" 200\ncap \"fill_2\" \"victim\" 100\ncap \"fill_1\" \"fill_2\" 50\n";
        let ext = crate::ext::parse(text, "t.ext").unwrap();
        assert!((victim_coupling(&ext, "t.ext").unwrap() - 300e-18).abs() < 1e-24);
        let text = text.replace("node \"victim\"", "node \"other\"").replace("\"victim\"", "\"other\"");
        assert!(victim_coupling(&crate::ext::parse(&text, "t.ext").unwrap(), "t.ext").unwrap_err().contains("no node victim"));
    }
}
