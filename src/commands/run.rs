use std::path::{Path, PathBuf};

use crate::common::jobs::jobs;
use crate::simulate::decks::Setup;

pub fn run(cases: PathBuf, requested: Option<usize>) -> Result<bool, String> {
    let table = crate::common::cases::load(&cases)?;
    let list = crate::sta::pending::List::load(Path::new(crate::sta::pending::PATH), &table)?;
    let pool = crate::common::jobs::pool(jobs(requested))?;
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
        let prepared = crate::verify::reduction::prepare(&table, &table.cases, &setup, study.halo_um, &pool)?;
        let timings = crate::verify::reduction::simulate_all(&setup, &table.drivers, &models, &prepared, &pool)?;
        let comparisons = crate::verify::reduction::compare(&timings)?;
        for line in crate::report::detail_lines(&setup, &prepared, &comparisons) {
            eprintln!("{line}");
        }
        let mut times = Vec::new();
        let sta = crate::sta::comparison::compare(&setup, &table.drivers, &models, &prepared, &timings, &list, &crate::sta::comparison::run_folder(name), &pool, &mut times)?;
        for line in sta.lines()? {
            eprintln!("{line}");
        }
        let sweep = crate::extract::sweep::run(&table, &setup.style, jobs(requested))?;
        corners.push(crate::report::CornerRun { setup, prepared, comparisons, study, sweep, drivers, sta });
    }
    crate::report::write_outputs(&table, &corners)
}
