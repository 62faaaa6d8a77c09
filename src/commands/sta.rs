use std::path::Path;
use std::time::Instant;

use crate::drivers::table_check;
use crate::common::cases::Case;
use crate::simulate::decks::Setup;
use crate::sta::comparison::{compare, preamble, run_folder};
use crate::sta::pending::{self, List};
use crate::verify::reduction;

// printed, not gated
pub fn run(cases: &Path, corner: &str, all: bool, jobs: usize) -> Result<bool, String> {
    let start = Instant::now();
    let table = crate::common::cases::load(cases)?;
    let list = List::load(Path::new(pending::PATH), &table)?;
    let chosen: Vec<Case> = table.cases.iter().filter(|c| all || c.ci).cloned().collect();
    if chosen.is_empty() {
        return Err(format!("{}: no case has ci = true", cases.display()));
    }
    let setup = Setup::kit(corner)?;
    let pool = crate::common::jobs::pool(jobs)?;
    let sample = if all { "every case" } else { "the CI sample" };
    println!("{corner}: {sample} of {}, {} cases, drivers {}", cases.display(), chosen.len(), table.drivers.iter().map(|d| d.cell.as_str()).collect::<Vec<_>>().join(", "));
    let mut times = Vec::new();
    let stage = Instant::now();
    let (_, models) = table_check::check_run(&setup, &table.drivers, &pool)?;
    times.push(format!("driver extraction and check {:.1} s", stage.elapsed().as_secs_f64()));
    for line in preamble(&setup, &models)? {
        println!("{line}");
    }

    let stage = Instant::now();
    let halo_um = crate::extract::halo_study::halo_from_file(cases, corner)?;
    println!("{corner}: every case is extracted with the {halo_um} um halo of {}", crate::extract::halo_study::halo_path(cases).display());
    let thresholds = crate::formats::calibration::load(&crate::formats::calibration::path_beside(cases))?.thresholds(&table, crate::network::fit::Objective::CouplingWeighted)?;
    println!("{corner}: {}", thresholds.describe());
    let prepared = reduction::prepare(&chosen, &setup, halo_um, &thresholds, &pool)?;
    times.push(format!("references and reduction {:.1} s", stage.elapsed().as_secs_f64()));
    let stage = Instant::now();
    let held = reduction::simulate_all(&setup, &table.drivers, &models, &prepared, &pool)?;
    times.push(format!("held-neighbour ngspice decks {:.1} s", stage.elapsed().as_secs_f64()));
    let comparison = compare(&setup, &table.drivers, &models, &prepared, &held, &list, &run_folder(corner), &pool, &mut times)?;
    for line in comparison.lines()? {
        println!("{line}");
    }
    println!("sta_delay_err_pct = {:.6}", comparison.worst_figure()?);
    println!("stale_pending_rows = {}", comparison.stale().len());
    times.push(format!("whole {:.1} s with {jobs} jobs", start.elapsed().as_secs_f64()));
    for line in times {
        println!("run time: {line}");
    }
    Ok(true)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_corner_or_missing_table_fails_before_any_run() {
        assert!(run(Path::new(crate::CASE_TABLE), "nokit", false, 1).unwrap_err().contains("nokit"));
        assert!(run(Path::new("tests/cases/absent.toml"), "tt", false, 1).unwrap_err().contains("absent.toml"));
    }
}
