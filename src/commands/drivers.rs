use std::path::PathBuf;

use crate::common::jobs::jobs;

pub fn run(cases: PathBuf, corner: Option<String>, requested: Option<usize>) -> Result<bool, String> {
    let table = crate::common::cases::load(&cases)?;
    let corners: Vec<String> = match corner {
        Some(name) => {
            crate::simulate::corner::corner(&name).map_err(|e| format!("--corner: {e}"))?;
            vec![name]
        }
        None => crate::simulate::corner::CORNERS.iter().map(|c| c.to_string()).collect(),
    };
    let pool = crate::common::jobs::pool(jobs(requested))?;
    let check = crate::drivers::table_check::check(&corners, &table.drivers, &pool)?;
    let setups = corners.iter().map(|name| crate::simulate::decks::Setup::kit(name)).collect::<Result<Vec<_>, _>>()?;
    let check = crate::drivers::table_check::with_grid(check, &setups, &table.drivers, &pool)?;
    for line in crate::drivers::table_check::lines(&check, &table.drivers) {
        println!("{line}");
    }
    Ok(true)
}
