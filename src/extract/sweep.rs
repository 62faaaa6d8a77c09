use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::common::cases::{Case, CaseTable, Form, Role, Sweep};
use crate::common::progress::Stage;
use crate::{extract, extract::layout, common::output, extract::halo_study};

const FOLDER: &str = "sweep";

fn field(name: &str, value: f64, step_um: f64, step_name: &str) -> Result<i64, String> {
    if !(value.is_finite() && value > 0.0) {
        return Err(format!("sweep.{name}: {value} must be a finite number of um above zero"));
    }
    let steps = value / step_um;
    if (steps - steps.round()).abs() > 1e-6 {
        return Err(format!("sweep.{name}: {value} um is not a whole number of {step_name}, which the case names need"));
    }
    Ok(steps.round() as i64)
}

// one bus case a spacing
pub fn cases(sweep: &Sweep) -> Result<Vec<Case>, String> {
    let layer = match sweep.layer.as_str() {
        "met1" => "m1",
        "met2" => "m2",
        other => return Err(format!("sweep.layer: {other} is not drawn for a bus (met1 or met2)")),
    };
    let width = field("width_um", sweep.width_um, 0.01, "0.01 um")?;
    let length = field("length_um", sweep.length_um, 1.0, "um")?;
    if sweep.spacings_um.is_empty() {
        return Err("sweep.spacings_um: the list is empty".into());
    }

    // sorted spacings in nm
    let mut spacings: Vec<(i64, f64)> = Vec::new();
    for &spacing in &sweep.spacings_um {
        let nm = field("spacings_um", spacing, 0.001, "nm")?;
        if spacings.iter().any(|&(other, _)| other == nm) {
            return Err(format!("sweep.spacings_um: {spacing} um is listed twice"));
        }
        spacings.push((nm, spacing));
    }
    spacings.sort_by_key(|&(nm, _)| nm);
    let digits = spacings.last().map(|&(nm, _)| nm.to_string().len()).unwrap_or(0).max(4);

    // The load and slew are placeholders because sweep cases are never simulated.
    Ok(spacings
        .into_iter()
        .map(|(nm, spacing)| Case {
            name: format!("sweep_{layer}_w{width:03}_l{length}_s{nm:0digits$}"),
            class: "bus".into(),
            form: Form::Uniform,
            layer: sweep.layer.clone(),
            width_um: sweep.width_um,
            length_um: sweep.length_um,
            spacing_um: Some(spacing),
            pitch_um: None,
            vias: None,
            tile_um: None,
            gap_um: None,
            density: None,
            sides: None,
            strap_pitch_um: None,
            strap_length_um: None,
            partner_width_um: None,
            load_ff: 5.0,
            slew_ps: 50.0,
            role: Role::Fit,
            ci: false,
        })
        .collect())
}

fn sweep_of(table: &CaseTable) -> Result<&Sweep, String> {
    table.sweep.as_ref().ok_or_else(|| "the case table has no [sweep] table".to_string())
}

fn layout_path(root: &Path, case: &Case) -> PathBuf {
    root.join(FOLDER).join(format!("{}.mag", case.name))
}

pub fn generate(table: &CaseTable, root: &Path) -> Result<Vec<PathBuf>, String> {
    let layouts: Vec<(PathBuf, String)> = cases(sweep_of(table)?)?.iter().map(|case| layout::bus(case).map(|text| (layout_path(root, case), text))).collect::<Result<_, _>>()?;
    for (path, text) in &layouts {
        output::write_atomic(path, text)?;
    }
    Ok(layouts.into_iter().map(|(path, _)| path).collect())
}


// at Magic's default halo
pub fn run(table: &CaseTable, style: &str, jobs: usize) -> Result<Vec<(f64, f64)>, String> {
    let cases = cases(sweep_of(table)?)?;
    let root = Path::new("tests/cases");
    let pool = crate::common::jobs::pool(jobs)?;
    let stage = Stage::start(&format!("sweep {}", crate::simulate::corner::of_style(style)), cases.len(), "Magic run");
    let points = pool.install(|| {
        cases
            .par_iter()
            .map(|case| {
                let path = layout_path(root, case);
                let ext = extract::flat_layout(&path, &case.name, style, extract::DEFAULT_HALO_UM).map_err(|e| format!("sweep point {}: {e}", case.name))?;
                let farads = halo_study::victim_coupling(&ext, &case.name).map_err(|e| format!("sweep point {} at {style}: {e}", case.name))?;
                let spacing = case.spacing_um.ok_or_else(|| format!("sweep point {} has no spacing", case.name))?;
                stage.item();
                Ok((spacing, farads))
            })
            .collect::<Result<Vec<_>, String>>()
    })?;
    stage.finish();
    Ok(points)
}

struct Point {
    spacing: f64,
    coupling: f64,
    violation: Option<String>,
}

fn judge(points: &[(f64, f64)]) -> Result<Vec<Point>, String> {
    if points.is_empty() {
        return Err("the sweep has no point".into());
    }
    for &(spacing, coupling) in points {
        if !(spacing.is_finite() && spacing > 0.0) {
            return Err(format!("spacing {spacing} um is not a finite number above zero"));
        }
        if !(coupling.is_finite() && coupling >= 0.0) {
            return Err(format!("coupling {coupling} F at {spacing} um is not a finite number of zero or more"));
        }
    }
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(pair) = sorted.windows(2).find(|pair| pair[0].0 == pair[1].0) {
        return Err(format!("spacing {} um is listed twice", pair[0].0));
    }

    let mut judged = Vec::new();
    for (index, &(spacing, coupling)) in sorted.iter().enumerate() {
        let violation = match index.checked_sub(1).map(|before| sorted[before]) {
            _ if coupling == 0.0 => Some(format!("coupling reads zero at {spacing} um")),
            Some((closer, before)) if coupling > before => Some(format!(
                "coupling grows from {:.4} fF at {closer} um to {:.4} fF at {spacing} um ({:.3e} F)",
                before * 1e15,
                coupling * 1e15,
                coupling - before
            )),
            _ => None,
        };
        judged.push(Point { spacing, coupling, violation });
    }
    Ok(judged)
}

pub fn violations(points: &[(f64, f64)]) -> Result<(usize, Vec<String>), String> {
    let messages: Vec<String> = judge(points)?.into_iter().filter_map(|point| point.violation).collect();
    Ok((messages.len(), messages))
}

pub fn table_rows(points: &[(f64, f64)]) -> Result<Vec<String>, String> {
    Ok(judge(points)?.iter().map(|point| format!("| {} | {:.4} | {} |", point.spacing, point.coupling * 1e15, point.violation.as_deref().unwrap_or("ok"))).collect())
}

pub fn lines(points: &[(f64, f64)]) -> Vec<String> {
    match judge(points) {
        Ok(judged) => judged
            .iter()
            .map(|point| format!("sweep {:>6} um  {:>9.4} fF  {}", point.spacing, point.coupling * 1e15, point.violation.as_deref().unwrap_or("ok")))
            .collect(),
        Err(error) => vec![format!("sweep: {error}")],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{common::cases, formats::ext, extract::magic};

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
    }

    fn table() -> CaseTable {
        cases::load(&root().join("cases.toml")).unwrap()
    }

    fn sweep(spacings_um: &[f64]) -> Sweep {
        Sweep { layer: "met1".into(), width_um: 0.14, length_um: 100.0, spacings_um: spacings_um.to_vec() }
    }

    #[test]
    fn sweep_real_points_fall_at_ngspice() {
        let (points, stages) = crate::common::progress::capture(|| run(&table(), "ngspice()", 4));
        let points = points.unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(stages.first().map(String::as_str), Some("sweep tt: 7 Magic runs"), "{stages:?}");
        assert!(stages.last().is_some_and(|l| l.starts_with("sweep tt: 7 of 7 Magic runs in ")), "{stages:?}");
        for line in lines(&points) {
            eprintln!("{line}");
        }
        assert_eq!(points.len(), table().sweep.unwrap().spacings_um.len());
        assert_eq!(violations(&points), Ok((0, vec![])));
        for pair in points.windows(2) {
            assert!(pair[0].0 < pair[1].0 && pair[0].1 > pair[1].1, "{pair:?}");
        }
    }

    #[test]
    fn sweep_growing_coupling_fails() {
        let (count, messages) = violations(&[(0.14, 7.0e-15), (1.0, 9.0e-15), (5.0, 12.0e-15)]).unwrap();
        assert_eq!(count, 2);
        assert!(messages[0].contains("at 0.14 um") && messages[0].contains("at 1 um"), "{messages:?}");
    }

    #[test]
    fn sweep_zero_fails() {
        let (count, messages) = violations(&[(0.14, 22.6e-15), (5.0, 1.68e-15), (8.0, 0.0)]).unwrap();
        assert_eq!(count, 1);
        assert!(messages[0].contains("zero at 8 um"), "{messages:?}");
        assert!(lines(&[(8.0, 0.0)])[0].contains("zero"));
    }

    #[test]
    fn sweep_limits_in_both_orders() {
        let grown = [(0.14, 22.6e-15), (0.28, 22.6e-15 + 1e-21)];
        let reversed = [grown[1], grown[0]];
        let (count, messages) = violations(&grown).unwrap();
        assert_eq!(count, 1);
        assert_eq!(violations(&reversed), Ok((count, messages)));
        assert_eq!(violations(&[(0.14, 22.6e-15), (0.28, 22.6e-15)]), Ok((0, vec![])));
        assert_eq!(violations(&[(0.28, 22.6e-15), (0.14, 22.6e-15)]), Ok((0, vec![])));
        let falling = [(0.14, 22.6e-15), (0.28, 22.6e-15 - 1e-21)];
        assert_eq!(violations(&falling), Ok((0, vec![])));
        assert_eq!(violations(&[falling[1], falling[0]]), Ok((0, vec![])));
    }

    #[test]
    fn sweep_bad_points_are_errors() {
        assert!(violations(&[]).unwrap_err().contains("no point"));
        for bad in [
            vec![(0.14, f64::NAN)],
            vec![(f64::NAN, 1e-15)],
            vec![(0.14, f64::INFINITY)],
            vec![(0.14, -1e-15)],
            vec![(-0.14, 1e-15)],
            vec![(0.0, 1e-15)],
        ] {
            assert!(violations(&bad).is_err(), "{bad:?}");
        }
        assert!(violations(&[(1.0, 7e-15), (0.14, 22e-15), (1.0, 6e-15)]).unwrap_err().contains("1 um is listed twice"));
        assert!(lines(&[(1.0, f64::NAN)])[0].starts_with("sweep: "));
    }

    #[test]
    fn sweep_coupling_counts_either_side() {
        let text = "tech sky130A\nstyle ngspice()\nscale 1000 1 500000\nnode \"victim\" 0 4000 0 0 m1 0 0\nnode \"quiet2\" 0 4000 0 0 m1 0 0\nnode \"quiet3\" 0 4000 0 0 m1 0 0\nnode \"quiet4\" 0 4000 0 0 m1 0 0\nequiv \"victim\" \"victim_far\"\ncap \"victim\" \"quiet3\" 3000\ncap \"quiet2\" \"victim_far\" 2000\ncap \"quiet3\" \"quiet4\" 5000\n";
        let file = ext::parse(text, "t.ext").unwrap();
        assert!((crate::extract::halo_study::victim_coupling(&file, "t.ext").unwrap() - 5e-15).abs() < 1e-24);
        let file = ext::parse(&text.replace("\"victim\"", "\"stray\""), "t.ext").unwrap();
        assert!(crate::extract::halo_study::victim_coupling(&file, "t.ext").unwrap_err().contains("victim"));
    }

    #[test]
    fn sweep_cases_sort_and_name() {
        let cases = cases(&sweep(&[7.0, 0.14, 1.0])).unwrap();
        let names: Vec<&str> = cases.iter().map(|case| case.name.as_str()).collect();
        assert_eq!(names, ["sweep_m1_w014_l100_s0140", "sweep_m1_w014_l100_s1000", "sweep_m1_w014_l100_s7000"]);
        assert_eq!(cases[2].spacing_um, Some(7.0));
        let wide = super::cases(&sweep(&[0.14, 12.0])).unwrap();
        assert_eq!(wide[0].name, "sweep_m1_w014_l100_s00140");
    }

    #[test]
    fn sweep_cases_reject_bad_spacings() {
        for bad in [vec![], vec![0.14, 1.0, 0.14], vec![f64::NAN], vec![f64::INFINITY], vec![0.0], vec![-0.14], vec![0.1405]] {
            let error = cases(&sweep(&bad)).unwrap_err();
            assert!(error.starts_with("sweep.spacings_um:"), "{bad:?}: {error}");
        }
        let mut other = sweep(&[0.14]);
        other.layer = "nokit".into();
        assert!(cases(&other).unwrap_err().starts_with("sweep.layer:"));
        other = sweep(&[0.14]);
        other.width_um = f64::NAN;
        assert!(cases(&other).unwrap_err().starts_with("sweep.width_um:"));
    }

    #[test]
    fn sweep_committed_equals_regenerated() {
        let run = magic::run_folder("sweep-generate").unwrap();
        let written = generate(&table(), &run).unwrap();
        assert_eq!(written.len(), table().sweep.unwrap().spacings_um.len());
        for path in &written {
            let committed = root().join(FOLDER).join(path.file_name().unwrap());
            let text = std::fs::read_to_string(&committed).unwrap_or_else(|e| panic!("{}: {e}; run `oxbow-reduce generate`", committed.display()));
            assert!(text == std::fs::read_to_string(path).unwrap(), "{} differs from the generator's text; run `oxbow-reduce generate`", committed.display());
        }
        for entry in std::fs::read_dir(root().join(FOLDER)).unwrap() {
            let path = entry.unwrap().path();
            assert!(written.iter().any(|other| other.file_name() == path.file_name()), "{} belongs to no sweep point", path.display());
        }
        std::fs::remove_dir_all(&run).ok();
    }

    #[test]
    fn sweep_committed_layouts_pass_drc() {
        for case in cases(table().sweep.as_ref().unwrap()).unwrap() {
            let path = layout_path(&root(), &case);
            let count = layout::drc_errors(&path).unwrap_or_else(|error| panic!("{error}"));
            assert_eq!(count, 0, "{count} DRC errors in {}", path.display());
        }
    }

    #[test]
    fn sweep_without_table_fails() {
        let mut table = table();
        table.sweep = None;
        assert!(run(&table, "ngspice()", 1).unwrap_err().contains("[sweep]"));
        assert!(generate(&table, Path::new("build/absent")).unwrap_err().contains("[sweep]"));
    }

    #[test]
    fn sweep_missing_layout_fails_the_run() {
        let mut table = table();
        table.sweep = Some(sweep(&[0.14, 0.42]));
        let error = run(&table, "ngspice()", 2).unwrap_err();
        assert!(error.contains("sweep_m1_w014_l100_s0420.mag"), "{error}");
    }
}
