use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;
use serde::Deserialize;
use sha2::{Digest, Sha256};
use toml::Spanned;

use crate::common::cases::{Case, CaseTable, Class};
use crate::formats::ext::ExtFile;
use crate::common::progress::Stage;
use crate::{simulate::cache, simulate::corner, extract, common::output, extract::techfile};

// study halos, widest as reference
pub const HALOS_UM: [f64; 20] = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0, 19.0, 20.0];

// least share to capture
pub const CAPTURE: f64 = 0.99;

#[derive(Clone, Debug)]
pub struct CaseWindow {
    pub case: String,
    pub class: String,
    // victim coupling at each halo
    pub coupling: Vec<(f64, f64)>,
    pub needed_um: f64,
}

impl CaseWindow {
    pub fn share_at(&self, halo_um: f64) -> Result<f64, String> {
        let reference = self.coupling.last().map(|p| p.1).ok_or("an empty study")?;
        let at = self.coupling.iter().find(|p| p.0 == halo_um).ok_or_else(|| format!("case {}: no extraction at a {halo_um} um halo", self.case))?;
        Ok(at.1 / reference)
    }
}

#[derive(Clone, Debug)]
pub struct Study {
    pub cases: Vec<CaseWindow>,
    // largest needed halo by class
    pub classes: BTreeMap<String, f64>,
    // halo of every other stage
    pub halo_um: f64,
}

// classes with neighbours
pub fn studied(case: &Case) -> bool {
    matches!(case.class(), Class::Bus | Class::Crossing | Class::Fill)
}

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

pub fn class_halos(cases: &[CaseWindow]) -> BTreeMap<String, f64> {
    let mut classes: BTreeMap<String, f64> = BTreeMap::new();
    for case in cases {
        let slot = classes.entry(case.class.clone()).or_insert(case.needed_um);
        *slot = slot.max(case.needed_um);
    }
    classes
}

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

pub fn victim_coupling(ext: &ExtFile, origin: &str) -> Result<f64, String> {
    let labels = ext.labels();
    let victim = labels.node("victim").ok_or_else(|| format!("{origin}: no node victim"))?.name.clone();
    let on_victim = |label: &str| labels.node(label).map(|n| n.name == victim).unwrap_or(false);
    // Magic writes the cap lines in an order that changes from run to run, so
    // they are summed smallest first to give the same bits every time.
    let mut farads: Vec<f64> = ext.caps.iter().filter(|c| on_victim(&c.a) != on_victim(&c.b)).map(|c| c.farads).collect();
    farads.sort_by(f64::total_cmp);
    Ok(farads.iter().fold(0.0, |sum, value| sum + value))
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

// Every coupled case is studied so that the run and the bench extract with one
// halo, whichever cases they simulate.
pub fn study(table: &CaseTable, style: &str, pool: &rayon::ThreadPool) -> Result<Study, String> {
    let chosen: Vec<&Case> = table.cases.iter().filter(|c| studied(c)).collect();
    if chosen.is_empty() {
        return Err("the windowing study has no case of a coupled layout class".into());
    }
    let stage = Stage::start(&format!("window {}", crate::simulate::corner::of_style(style)), chosen.len() * HALOS_UM.len(), "Magic run");
    let cases: Vec<CaseWindow> = pool.install(|| chosen.par_iter().map(|case| study_case(case, style, &stage)).collect::<Result<_, _>>())?;
    stage.finish();
    let classes = class_halos(&cases);
    let halo_um = classes.values().copied().fold(0.0, f64::max);
    Ok(Study { cases, classes, halo_um })
}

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

pub const HALO_FILE: &str = "halos.toml";

const GENERATOR: &str = "# generated by oxbow-reduce window (one corner) and oxbow-reduce run (every corner)";

pub fn halo_path(cases: &Path) -> PathBuf {
    cases.with_file_name(HALO_FILE)
}

#[derive(Clone, Debug, PartialEq)]
pub struct CornerHalos {
    pub cases_sha256: String,
    pub tech_sha256: String,
    pub halo_um: f64,
    pub classes: BTreeMap<String, f64>,
}

pub type HaloFile = BTreeMap<String, CornerHalos>;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCorner {
    cases_sha256: Spanned<String>,
    tech_sha256: Spanned<String>,
    halo_um: Spanned<f64>,
    class_halo_um: BTreeMap<String, Spanned<f64>>,
}

pub fn sha256(bytes: &[u8]) -> String {
    cache::hex(&Sha256::digest(bytes))
}

pub fn digests(cases: &Path) -> Result<(String, String), String> {
    let table = std::fs::read(cases).map_err(|e| format!("{}: {e}", cases.display()))?;
    let tech_path = techfile::path()?;
    let tech = std::fs::read(&tech_path).map_err(|e| format!("{}: {e}", tech_path.display()))?;
    Ok((sha256(&table), sha256(&tech)))
}

impl CornerHalos {
    pub fn from_study(study: &Study, cases_sha256: &str, tech_sha256: &str) -> CornerHalos {
        CornerHalos { cases_sha256: cases_sha256.to_string(), tech_sha256: tech_sha256.to_string(), halo_um: study.halo_um, classes: study.classes.clone() }
    }
}

pub fn parse_halos(text: &str, origin: &str) -> Result<HaloFile, String> {
    let line_of = |offset: usize| text[..offset.min(text.len())].matches('\n').count() + 1;
    if text.lines().next() != Some(GENERATOR) {
        return Err(format!("{origin}:1: the first line is not \"{GENERATOR}\"; the file is written by the windowing study, not by hand"));
    }
    let raw: BTreeMap<String, RawCorner> = toml::from_str(text).map_err(|e| format!("{origin}:{}: {}", e.span().map(|s| line_of(s.start)).unwrap_or(0), e.message()))?;
    let widest = HALOS_UM[HALOS_UM.len() - 1];

    let mut file = HaloFile::new();
    for (name, entry) in raw {
        let header = text.lines().position(|l| l.trim() == format!("[{name}]")).map(|n| n + 1).unwrap_or(0);
        if corner::corner(&name).is_err() {
            return Err(format!("{origin}:{header}: [{name}] is not a corner (tt, ss or ff)"));
        }
        for digest in [&entry.cases_sha256, &entry.tech_sha256] {
            let value = digest.get_ref();
            if value.len() != 64 || !value.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b)) {
                return Err(format!("{origin}:{}: \"{value}\" is not a SHA-256 in lower-case hex", line_of(digest.span().start)));
            }
        }
        if entry.class_halo_um.is_empty() {
            return Err(format!("{origin}:{header}: [{name}.class_halo_um] lists no class"));
        }
        let mut classes = BTreeMap::new();
        for (class, halo) in &entry.class_halo_um {
            let value = *halo.get_ref();
            if !(value > 0.0 && value <= widest) {
                return Err(format!("{origin}:{}: halo {value} um of class {class} is not above 0 and at most {widest} um", line_of(halo.span().start)));
            }
            classes.insert(class.clone(), value);
        }
        let largest = classes.values().copied().fold(0.0, f64::max);
        let halo_um = *entry.halo_um.get_ref();
        if halo_um != largest {
            return Err(format!("{origin}:{}: halo_um {halo_um} is not the largest class halo, {largest} um", line_of(entry.halo_um.span().start)));
        }
        file.insert(name, CornerHalos { cases_sha256: entry.cases_sha256.into_inner(), tech_sha256: entry.tech_sha256.into_inner(), halo_um, classes });
    }
    Ok(file)
}

pub fn render_halos(file: &HaloFile) -> String {
    let mut text = format!("{GENERATOR}\n");
    for name in corner::CORNERS {
        let Some(entry) = file.get(name) else { continue };
        text.push_str(&format!("\n[{name}]\ncases_sha256 = \"{}\"\ntech_sha256 = \"{}\"\nhalo_um = {:?}\n\n[{name}.class_halo_um]\n", entry.cases_sha256, entry.tech_sha256, entry.halo_um));
        for (class, halo) in &entry.classes {
            text.push_str(&format!("{class} = {halo:?}\n"));
        }
    }
    text
}

pub fn read_halos(path: &Path) -> Result<HaloFile, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}; oxbow-reduce window --corner CORNER writes it", path.display()))?;
    parse_halos(&text, &path.display().to_string())
}

pub fn halos_to_update(path: &Path) -> Result<HaloFile, String> {
    if path.exists() { read_halos(path) } else { Ok(HaloFile::new()) }
}

pub fn write_halos(path: &Path, file: &HaloFile) -> Result<(), String> {
    output::write_atomic(path, &render_halos(file))
}

pub fn stale_digests(entry: &CornerHalos, cases_sha256: &str, tech_sha256: &str) -> Vec<String> {
    let mut stale = Vec::new();
    if entry.cases_sha256 != cases_sha256 {
        stale.push(format!("the case table's SHA-256 is {cases_sha256}, the file was studied on {}", entry.cases_sha256));
    }
    if entry.tech_sha256 != tech_sha256 {
        stale.push(format!("the tech file's SHA-256 is {tech_sha256}, the file was studied on {}", entry.tech_sha256));
    }
    stale
}

pub fn halo_from_file(cases_path: &Path, corner: &str) -> Result<f64, String> {
    let path = halo_path(cases_path);
    let file = read_halos(&path)?;
    let (cases_sha256, tech_sha256) = digests(cases_path)?;
    halo_of_corner(&file, &path, corner, &cases_sha256, &tech_sha256)
}

fn corner_entry<'a>(file: &'a HaloFile, path: &Path, corner: &str) -> Result<&'a CornerHalos, String> {
    file.get(corner).ok_or_else(|| format!("{}: no [{corner}] table; oxbow-reduce window --corner {corner} writes it", path.display()))
}

fn halo_of_corner(file: &HaloFile, path: &Path, corner: &str, cases_sha256: &str, tech_sha256: &str) -> Result<f64, String> {
    let entry = corner_entry(file, path, corner)?;
    let stale = stale_digests(entry, cases_sha256, tech_sha256);
    if !stale.is_empty() {
        return Err(format!("{}: [{corner}] is stale: {}; oxbow-reduce window --corner {corner} writes it again", path.display(), stale.join("; ")));
    }
    Ok(entry.halo_um)
}

pub fn short_cases(entry: &CornerHalos, cases: &[CaseWindow]) -> Result<Vec<String>, String> {
    let mut short = Vec::new();
    for case in cases {
        match entry.classes.get(&case.class) {
            None => short.push(format!("case {}: class {} has no halo in the file", case.case, case.class)),
            Some(&halo) => {
                let share = case.share_at(halo)?;
                if share < CAPTURE {
                    short.push(format!("case {} captures {:.3}% of its coupling at 20 um at the {halo} um that the file gives class {}", case.case, 100.0 * share, case.class));
                }
            }
        }
    }
    Ok(short)
}

#[derive(Clone, Debug)]
pub struct FileCheck {
    pub halo_um: f64,
    pub classes: BTreeMap<String, f64>,
    // coupling at three halos
    pub cases: Vec<CaseWindow>,
    pub mismatches: Vec<String>,
}

pub fn check_file(table: &CaseTable, cases_path: &Path, corner: &str, style: &str, pool: &rayon::ThreadPool) -> Result<FileCheck, String> {
    let path = halo_path(cases_path);
    let file = read_halos(&path)?;
    let entry = corner_entry(&file, &path, corner)?;
    let (cases_sha256, tech_sha256) = digests(cases_path)?;
    let mut mismatches = stale_digests(entry, &cases_sha256, &tech_sha256);

    let chosen: Vec<&Case> = table.cases.iter().filter(|c| studied(c)).collect();
    if chosen.is_empty() {
        return Err(format!("{}: no case of a coupled layout class to check the halo file on", cases_path.display()));
    }
    let widest = HALOS_UM[HALOS_UM.len() - 1];
    let halos_of = |case: &Case| {
        let mut halos = vec![entry.classes.get(&case.class).copied().unwrap_or(entry.halo_um), entry.halo_um, widest];
        halos.sort_by(f64::total_cmp);
        halos.dedup();
        halos
    };
    let runs = chosen.iter().map(|c| halos_of(c).len()).sum();
    let stage = Stage::start(&format!("halo file {corner}"), runs, "Magic run");
    let cases: Vec<CaseWindow> = pool.install(|| {
        chosen
            .par_iter()
            .map(|case| {
                let mut coupling = Vec::new();
                for halo in halos_of(case) {
                    let ext = extract::flat(case, style, halo)?;
                    stage.item();
                    coupling.push((halo, victim_coupling(&ext, &format!("{}.ext at a {halo} um halo", case.name))?));
                }
                let needed_um = needed_halo(&coupling).map_err(|e| format!("halo check of case {} at {style}: {e}", case.name))?;
                Ok(CaseWindow { case: case.name.clone(), class: case.class.clone(), coupling, needed_um })
            })
            .collect::<Result<_, String>>()
    })?;
    stage.finish();
    mismatches.extend(short_cases(entry, &cases)?);
    Ok(FileCheck { halo_um: entry.halo_um, classes: entry.classes.clone(), cases, mismatches })
}

impl FileCheck {
    pub fn lines(&self) -> Result<Vec<String>, String> {
        let mut lines = vec![
            format!("Halo file: every stage extracts with {} um.", self.halo_um),
            "| Case | Class | Class halo (um) | Share at class halo (%) | Share at halo used (%) |".to_string(),
            "| --- | --- | --- | --- | --- |".to_string(),
        ];
        for case in &self.cases {
            let (halo, share) = match self.classes.get(&case.class) {
                Some(&halo) => (halo.to_string(), format!("{:.3}", 100.0 * case.share_at(halo)?)),
                None => ("none".to_string(), "-".to_string()),
            };
            lines.push(format!("| {} | {} | {halo} | {share} | {:.3} |", case.case, case.class, 100.0 * case.share_at(self.halo_um)?));
        }
        for mismatch in &self.mismatches {
            lines.push(format!("halo file mismatch: {mismatch}"));
        }
        Ok(lines)
    }

    pub fn figures(&self) -> Result<(Vec<String>, String), String> {
        let (missed, case) = missed_pct(&self.cases, self.halo_um)?;
        let note = format!("halo {} um misses {missed:.6}% of the coupling at 20 um on {case}", self.halo_um);
        Ok((vec![format!("halo_file_mismatches = {}", self.mismatches.len()), format!("halo_missed_pct = {missed:e}")], note))
    }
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
        let table = crate::common::cases::load(std::path::Path::new("tests/cases/cases.toml")).unwrap();
        let case = table.cases.iter().find(|c| c.name == "crossing_m2_w014_p10_l500").unwrap();
        let buffer = crate::common::progress::Buffer::default();
        let stage = crate::common::progress::Stage::to_writer("window tt", 20, "Magic run", Box::new(buffer.clone()));
        let window = study_case(case, "ngspice()", &stage).unwrap();
        stage.finish();
        let end = buffer.lines().pop().unwrap();
        assert!(end.starts_with("window tt: 20 of 20 Magic runs in "), "{end}");
        let (first, last) = (window.coupling[0].1, window.coupling[19].1);
        assert!(first > 0.0 && first < 0.95 * last, "{first:e} {last:e}");
        assert!(window.needed_um > 1.0 && window.needed_um <= 8.0, "{}", window.needed_um);
    }

    #[test]
    fn victim_coupling_is_the_same_in_either_line_order() {
        let head = "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\nresistclasses 1 2\nnode \"victim\" 0 1000 0 0 m1 0 0 0 0\nnode \"fill_1\" 0 500 0 0 m1 0 0 0 0\nnode \"fill_2\" 0 500 0 0 m1 0 0 0 0\nnode \"fill_3\" 0 500 0 0 m1 0 0 0 0\n";
        let lines = ["cap \"victim\" \"fill_1\" 1\n", "cap \"victim\" \"fill_2\" 0.00000000000000005\n", "cap \"fill_3\" \"victim\" 0.00000000000000005\n"];
        let forward: String = lines.concat();
        let backward: String = lines.iter().rev().copied().collect();
        let found: Vec<f64> = [&forward, &backward].iter().map(|caps| victim_coupling(&crate::formats::ext::parse(&format!("{head}{caps}"), "t.ext").unwrap(), "t.ext").unwrap()).collect();
        assert_eq!(found[0].to_bits(), found[1].to_bits());
        // read in order, the small caps vanish against the large one
        let read = |caps: &str| crate::formats::ext::parse(&format!("{head}{caps}"), "t.ext").unwrap().caps.iter().map(|c| c.farads).fold(0.0, |sum, value| sum + value);
        assert_ne!(read(&forward).to_bits(), read(&backward).to_bits());
        assert!(found[0] > read(&forward));
    }

    #[test]
    fn victim_coupling_counts_each_cap_once_and_no_other_pair() {
        let text = "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\nresistclasses 1 2\nnode \"victim\" 0 1000 0 0 m1 0 0 0 0\nnode \"fill_1\" 0 500 0 0 m1 0 0 0 0\nnode \"fill_2\" 0 500 0 0 m1 0 0 0 0\ncap \"victim\" \"fill_1\" 200\ncap \"fill_2\" \"victim\" 100\ncap \"fill_1\" \"fill_2\" 50\n";
        let ext = crate::formats::ext::parse(text, "t.ext").unwrap();
        assert!((victim_coupling(&ext, "t.ext").unwrap() - 300e-18).abs() < 1e-24);
        let text = text.replace("node \"victim\"", "node \"other\"").replace("\"victim\"", "\"other\"");
        assert!(victim_coupling(&crate::formats::ext::parse(&text, "t.ext").unwrap(), "t.ext").unwrap_err().contains("no node victim"));
    }

    const CASES_SHA: &str = "1111111111111111111111111111111111111111111111111111111111111111";
    const TECH_SHA: &str = "2222222222222222222222222222222222222222222222222222222222222222";

    fn corner_halos(classes: &[(&str, f64)]) -> CornerHalos {
        let classes: BTreeMap<String, f64> = classes.iter().map(|(c, h)| (c.to_string(), *h)).collect();
        let halo_um = classes.values().copied().fold(0.0, f64::max);
        CornerHalos { cases_sha256: CASES_SHA.into(), tech_sha256: TECH_SHA.into(), halo_um, classes }
    }

    fn halo_text() -> String {
        let mut file = HaloFile::new();
        file.insert("tt".into(), corner_halos(&[("bus", 3.0), ("fill", 4.0)]));
        file.insert("ff".into(), corner_halos(&[("crossing", 11.0)]));
        render_halos(&file)
    }

    #[test]
    fn halo_file_reads_back_as_written() {
        let text = halo_text();
        assert!(text.starts_with("# generated by oxbow-reduce window"), "{text}");
        let file = parse_halos(&text, "halos.toml").unwrap();
        assert_eq!(file["tt"], corner_halos(&[("bus", 3.0), ("fill", 4.0)]));
        assert_eq!(file["ff"].halo_um, 11.0);
        assert_eq!(render_halos(&file), text);
    }

    #[test]
    fn stale_digest_of_each_kind_counts() {
        let entry = corner_halos(&[("bus", 3.0)]);
        assert!(stale_digests(&entry, CASES_SHA, TECH_SHA).is_empty());
        let other = "3".repeat(64);
        let stale = stale_digests(&entry, &other, TECH_SHA);
        assert!(stale.len() == 1 && stale[0].contains("case table"), "{stale:?}");
        let stale = stale_digests(&entry, CASES_SHA, &other);
        assert!(stale.len() == 1 && stale[0].contains("tech file"), "{stale:?}");
        assert_eq!(stale_digests(&entry, &other, &other).len(), 2);
    }

    #[test]
    fn halo_of_a_corner_needs_its_table_and_fresh_digests() {
        let file = parse_halos(&halo_text(), "halos.toml").unwrap();
        let path = Path::new("halos.toml");
        assert_eq!(halo_of_corner(&file, path, "tt", CASES_SHA, TECH_SHA).unwrap(), 4.0);
        assert_eq!(halo_of_corner(&file, path, "ff", CASES_SHA, TECH_SHA).unwrap(), 11.0);
        assert!(halo_of_corner(&file, path, "ss", CASES_SHA, TECH_SHA).unwrap_err().contains("halos.toml: no [ss] table"));
        let other = "3".repeat(64);
        let error = halo_of_corner(&file, path, "tt", &other, TECH_SHA).unwrap_err();
        assert!(error.contains("[tt] is stale") && error.contains("case table") && error.contains("window --corner tt"), "{error}");
        assert!(halo_of_corner(&file, path, "ff", CASES_SHA, &other).unwrap_err().contains("tech file"));
    }

    #[test]
    fn case_needing_a_halo_just_past_the_file_counts() {
        // the file gives fill 4 um, at which the case holds just under 99%
        let entry = corner_halos(&[("fill", 4.0)]);
        let mut values = vec![1.0; 20];
        values[3] = 0.99 - 1e-9;
        let short = short_cases(&entry, &[window("past", "fill", &values)]).unwrap();
        assert!(short.len() == 1 && short[0].contains("case past") && short[0].contains("4 um"), "{short:?}");
        values[3] = 0.99;
        assert!(short_cases(&entry, &[window("at", "fill", &values)]).unwrap().is_empty());
        let unlisted = short_cases(&entry, &[window("bus", "bus", &[1.0; 20])]).unwrap();
        assert!(unlisted.len() == 1 && unlisted[0].contains("class bus has no halo"), "{unlisted:?}");
    }

    #[test]
    fn garbled_or_missing_halo_file_fails() {
        let text = halo_text();
        let error = read_halos(Path::new("tests/cases/absent/halos.toml")).unwrap_err();
        assert!(error.contains("absent/halos.toml") && error.contains("window --corner"), "{error}");
        let line = |needle: &str| text.lines().position(|l| l.contains(needle)).unwrap() + 1;
        for (from, to, expected) in [
            ("# generated by", "# edited by", "halos.toml:1:".to_string()),
            ("halo_um = 4.0", "halo_um = wide", format!("halos.toml:{}:", line("halo_um = 4.0"))),
            ("halo_um = 4.0", "halo_um = 3.0", format!("halos.toml:{}: halo_um 3 is not the largest class halo, 4 um", line("halo_um = 4.0"))),
            ("bus = 3.0", "bus = 0.0", format!("halos.toml:{}: halo 0 um of class bus", line("bus = 3.0"))),
            ("crossing = 11.0", "crossing = 20.5", format!("halos.toml:{}: halo 20.5 um of class crossing", line("crossing = 11.0"))),
            ("[ff]", "[nokit]", format!("halos.toml:{}: [nokit] is not a corner", line("[ff]"))),
            ("tech_sha256 = \"2222", "tech_sha256 = \"222", "is not a SHA-256".to_string()),
            ("halo_um = 4.0", "halo_um = 4.0\nhalo = 4.0", "unknown field".to_string()),
        ] {
            let garbled = text.replacen(from, to, 1).replace("[ff.class_halo_um]", if from == "[ff]" { "[nokit.class_halo_um]" } else { "[ff.class_halo_um]" });
            let error = parse_halos(&garbled, "halos.toml").unwrap_err();
            assert!(error.contains(&expected), "{to}: {error}");
        }
    }

    #[test]
    fn study_replaces_its_corner_and_keeps_the_others() {
        let folder = std::env::temp_dir().join(format!("oxbow-halo-update-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(HALO_FILE);
        std::fs::remove_file(&path).ok();
        assert!(halos_to_update(&path).unwrap().is_empty());
        std::fs::write(&path, halo_text()).unwrap();
        let mut file = halos_to_update(&path).unwrap();
        file.insert("ss".into(), corner_halos(&[("bus", 2.0)]));
        file.insert("tt".into(), corner_halos(&[("bus", 5.0)]));
        write_halos(&path, &file).unwrap();
        let written = read_halos(&path).unwrap();
        assert_eq!((written["tt"].halo_um, written["ss"].halo_um, written["ff"].halo_um), (5.0, 2.0, 11.0));
        std::fs::write(&path, halo_text().replace("bus = 3.0", "bus = -3.0")).unwrap();
        assert!(halos_to_update(&path).unwrap_err().contains("halos.toml:"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn figures_print_the_count_and_the_missed_share() {
        let mut values = vec![1.0; 20];
        values[3] = 0.98;
        let check = FileCheck { halo_um: 4.0, classes: BTreeMap::from([("fill".to_string(), 4.0)]), cases: vec![window("tile", "fill", &values)], mismatches: vec!["a".into(), "b".into()] };
        let (figures, note) = check.figures().unwrap();
        assert_eq!(figures[0], "halo_file_mismatches = 2");
        let missed: f64 = figures[1].strip_prefix("halo_missed_pct = ").unwrap().parse().unwrap();
        assert!((missed - 2.0).abs() < 1e-9 && note.contains("tile"), "{figures:?} {note}");
        assert!(check.lines().unwrap().iter().filter(|l| l.starts_with("halo file mismatch: ")).count() == 2);
    }

    #[test]
    fn stale_file_and_short_class_halo_count_without_failing() {
        let folder = std::env::temp_dir().join(format!("oxbow-halo-file-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cases = folder.join("cases.toml");
        std::fs::copy("tests/cases/cases.toml", &cases).unwrap();
        let mut table = crate::common::cases::load(&cases).unwrap();
        table.cases.retain(|c| c.name == "crossing_m2_w014_p10_l500");
        let (cases_sha256, tech_sha256) = digests(&cases).unwrap();
        let pool = crate::common::jobs::pool(2).unwrap();

        // a 1 um crossing halo misses more than 5% of this case's coupling
        let mut entry = corner_halos(&[("crossing", 1.0)]);
        entry.tech_sha256 = tech_sha256.clone();
        write_halos(&halo_path(&cases), &HaloFile::from([("tt".to_string(), entry)])).unwrap();
        let check = check_file(&table, &cases, "tt", "ngspice()", &pool).unwrap();
        assert_eq!(check.mismatches.len(), 2, "{:?}", check.mismatches);
        assert!(check.mismatches[0].contains("case table") && check.mismatches[1].contains("crossing_m2_w014_p10_l500"), "{:?}", check.mismatches);
        assert_eq!(check.figures().unwrap().0[0], "halo_file_mismatches = 2");

        let mut entry = corner_halos(&[("crossing", 8.0)]);
        (entry.cases_sha256, entry.tech_sha256) = (cases_sha256, tech_sha256);
        write_halos(&halo_path(&cases), &HaloFile::from([("tt".to_string(), entry)])).unwrap();
        let check = check_file(&table, &cases, "tt", "ngspice()", &pool).unwrap();
        assert!(check.mismatches.is_empty(), "{:?}", check.mismatches);
        assert!(check_file(&table, &cases, "ss", "ngspice(hrhc)", &pool).unwrap_err().contains("no [ss] table"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn committed_halo_file_is_current_at_every_corner() {
        let cases = Path::new("tests/cases/cases.toml");
        let file = read_halos(&halo_path(cases)).unwrap();
        let (cases_sha256, tech_sha256) = digests(cases).unwrap();
        for name in corner::CORNERS {
            let stale = stale_digests(&file[name], &cases_sha256, &tech_sha256);
            assert!(stale.is_empty(), "[{name}]: {stale:?}; rerun oxbow-reduce window --corner {name}");
        }
    }
}
