use std::path::{Path, PathBuf};

use crate::common::cases::Role;
use crate::common::jobs::jobs;
use crate::network::fit::Objective;
use crate::network::NetworkKind;
use crate::simulate::decks::Setup;
use crate::verify::calibration::{objective_rows, Simulated};
use crate::verify::reduction::{self, Timings};

pub fn run(cases: PathBuf, requested: Option<usize>) -> Result<bool, String> {
    let table = crate::common::cases::load(&cases)?;
    let list = crate::sta::pending::List::load(Path::new(crate::sta::pending::PATH), &table)?;
    let pool = crate::common::jobs::pool(jobs(requested))?;
    let calibration = crate::formats::calibration::load(&crate::formats::calibration::path_beside(&cases))?;
    let thresholds = calibration.thresholds(&table, Objective::CouplingWeighted)?;
    let unweighted = calibration.thresholds(&table, Objective::Unweighted)?;
    eprintln!("{}", thresholds.describe());
    eprintln!("{}", unweighted.describe());
    let halo_path = crate::extract::halo_study::halo_path(&cases);
    let mut halos = crate::extract::halo_study::halos_to_update(&halo_path)?;
    let (cases_sha256, tech_sha256) = crate::extract::halo_study::digests(&cases)?;
    let mut corners = Vec::new();
    for name in crate::simulate::corner::CORNERS {
        let setup = Setup::kit(name)?;
        let study = crate::extract::halo_study::study(&table, &setup.style, &pool)?;
        halos.insert(name.to_string(), crate::extract::halo_study::CornerHalos::from_study(&study, &cases_sha256, &tech_sha256));
        crate::extract::halo_study::write_halos(&halo_path, &halos)?;
        let (drivers, models) = crate::drivers::table_check::check_run(&setup, &table.drivers, &pool)?;
        let drivers = crate::drivers::table_check::with_grid(drivers, std::slice::from_ref(&setup), &table.drivers, &pool)?;
        let references = reduction::references(&table.cases, &setup, study.halo_um, true, &pool)?;
        let prepared = reduction::reduce_all(&references, &thresholds, &pool)?;
        let timings = reduction::simulate_all(&setup, &table.drivers, &models, &prepared, &pool)?;
        let comparisons = reduction::compare(&timings)?;

        // held-out nets of the classes whose unweighted threshold differs
        let mut moved = Vec::new();
        for reference in references.iter().filter(|r| r.case.role == Role::HeldOut) {
            if unweighted.of(&reference.case.class)? != thresholds.of(&reference.case.class)? {
                moved.push(reference.clone());
            }
        }
        let moved = reduction::reduce_all(&moved, &unweighted, &pool)?;
        let is_moved = |name: &str| moved.iter().any(|p| p.case.name == name);
        let mut moved_timings = Timings::new();
        if !moved.is_empty() {
            moved_timings.extend(timings.iter().filter(|(key, _)| key.3 == NetworkKind::Reference && is_moved(&key.0)).map(|(key, t)| (key.clone(), *t)));
            moved_timings.extend(reduction::simulate_kinds(&setup, &table.drivers, &models, &moved, &[NetworkKind::Reduced], &pool)?);
        }
        let simulated = [
            Simulated { objective: Objective::CouplingWeighted, prepared: prepared.iter().collect(), comparisons: comparisons.clone() },
            Simulated {
                objective: Objective::Unweighted,
                prepared: prepared.iter().filter(|p| !is_moved(&p.case.name)).chain(&moved).collect(),
                comparisons: comparisons.iter().filter(|c| !is_moved(&c.case)).cloned().chain(reduction::compare(&moved_timings)?).collect(),
            },
        ];
        let objectives = objective_rows(&table, &calibration, &references, &simulated)?;
        for line in crate::report::detail_lines(&setup, &prepared, &comparisons) {
            eprintln!("{line}");
        }
        let mut times = Vec::new();
        let sta = crate::sta::comparison::compare(&setup, &table.drivers, &models, &prepared, &timings, &list, &crate::sta::comparison::run_folder(name), &pool, &mut times)?;
        for line in sta.lines()? {
            eprintln!("{line}");
        }
        let sweep = crate::extract::sweep::run(&table, &setup.style, jobs(requested))?;
        corners.push(crate::report::CornerRun { setup, prepared, comparisons, study, sweep, drivers, sta, objectives });
    }
    crate::report::write_outputs(&table, &thresholds, &corners)
}
