use std::path::{Path, PathBuf};

use crate::common::cases::Role;
use crate::common::jobs::jobs;
use crate::network::fit::Objective;
use crate::simulate::decks::{Models, Setup};

pub fn run(cases: PathBuf, requested: Option<usize>) -> Result<(), String> {
    let table = crate::common::cases::load(&cases)?;
    let list = crate::sta::pending::List::load(Path::new(crate::sta::pending::PATH), &table)?;
    let sample: Vec<_> = table.cases.iter().filter(|c| c.ci).cloned().collect();
    if sample.is_empty() {
        return Err(format!("{}: no case has ci = true", cases.display()));
    }
    let corner = env("SIGNOFF_CORNER")?;
    let vdd: f64 = env("SIGNOFF_VDD")?.parse().map_err(|_| "SIGNOFF_VDD is not a number".to_string())?;
    let style = crate::simulate::corner::style_for(&env("SIGNOFF_RES")?, &env("SIGNOFF_CAP")?)?;
    let setup = Setup { corner, vdd, style, models: Models::Header(PathBuf::from(env("SIGNOFF_HEADER")?)) };
    let pool = crate::common::jobs::pool(jobs(requested))?;

    let halos = crate::extract::halo_study::check_file(&table, &cases, &setup.corner, &setup.style, &pool)?;
    for line in halos.lines()? {
        eprintln!("{line}");
    }
    let (check, models) = crate::drivers::table_check::check_run(&setup, &table.drivers, &pool)?;
    for line in crate::drivers::table_check::lines(&check, &table.drivers) {
        eprintln!("{line}");
    }
    eprintln!("{}", models.describe());
    // the committed class thresholds, and the fit again at this corner
    let calibration = crate::formats::calibration::load(&crate::formats::calibration::path_beside(&cases))?;
    let thresholds = calibration.committed_thresholds(&table, Objective::CouplingWeighted)?;
    let references = crate::verify::reduction::references(&sample, &setup, halos.halo_um, true, &pool)?;
    let fit_only: Vec<_> = table.cases.iter().filter(|c| c.role == Role::Fit && !c.ci).cloned().collect();
    let fit_references = crate::verify::reduction::references(&fit_only, &setup, halos.halo_um, false, &pool)?;
    let all_references: Vec<_> = references.iter().chain(&fit_references).cloned().collect();
    let results = crate::verify::calibration::fit_classes(&table, &all_references, &pool)?;
    for line in crate::verify::calibration::lines(&setup.corner, &results) {
        eprintln!("{line}");
    }
    // each corner's bench judges that corner's entries
    let mismatches = crate::verify::calibration::mismatches(&setup.corner, &results, &calibration);
    for line in &mismatches {
        eprintln!("calibration mismatch: {line}");
    }
    eprintln!("{} {}", setup.corner, thresholds.describe());

    let prepared = crate::verify::reduction::reduce_all(&references, &thresholds, &pool)?;
    let timings = crate::verify::reduction::simulate_all(&setup, &table.drivers, &models, &prepared, &pool)?;
    let comparisons = crate::verify::reduction::compare(&timings)?;
    for line in crate::report::detail_lines(&setup, &prepared, &comparisons) {
        eprintln!("{line}");
    }
    for item in &prepared {
        for failure in &item.checks.failures {
            eprintln!("check failed: {}: {failure}", item.case.name);
        }
    }
    let classes: Vec<String> = crate::formats::calibration::fit_cases(&table).into_keys().collect();
    let figures = crate::verify::reduction::figures(&prepared, &comparisons, &sample, &classes)?;
    for class in &figures.short_classes {
        eprintln!("class {class} has fewer than two held-out nets in the sample");
    }
    for line in figures.lines() {
        println!("{line}");
    }
    println!("calibration_mismatches = {}", mismatches.len());

    let mut times = Vec::new();
    let sta = crate::sta::comparison::compare(&setup, &table.drivers, &models, &prepared, &timings, &list, &crate::sta::comparison::run_folder(&setup.corner), &pool, &mut times)?;
    for line in sta.lines()? {
        eprintln!("{line}");
    }
    println!("sta_delay_err_pct = {:.6}", sta.worst_figure()?);
    println!("stale_pending_rows = {}", sta.stale().len());
    for line in crate::report::bench_spef(&table, &setup, &prepared, &sta)? {
        eprintln!("{line}");
    }
    let points = crate::extract::sweep::run(&table, &setup.style, jobs(requested))?;
    for line in crate::extract::sweep::lines(&points) {
        eprintln!("{line}");
    }
    let (violations, _) = crate::extract::sweep::violations(&points)?;
    println!("monotonic_violations = {violations}");
    let (figures, note) = halos.figures()?;
    eprintln!("{note}");
    for line in figures {
        println!("{line}");
    }
    Ok(())
}

fn env(name: &str) -> Result<String, String> {
    std::env::var(name).map_err(|_| format!("{name} is not set; the bench runs under signoff run"))
}
