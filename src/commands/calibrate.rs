use std::path::Path;

use crate::common::cases::{Case, Role};
use crate::formats::calibration;
use crate::simulate::decks::Setup;
use crate::verify::calibration::{entries, fit_classes, lines};
use crate::verify::reduction;

// Every corner is fitted before the file is written, so that a miss at one
// corner leaves the committed file as it was.
pub fn run(cases: &Path, corner: Option<String>, jobs: usize) -> Result<bool, String> {
    let table = crate::common::cases::load(cases)?;
    let path = calibration::path_beside(cases);
    let mut file = calibration::load_if_present(&path)?;
    let corners: Vec<String> = match corner {
        Some(name) => vec![name],
        None => crate::simulate::corner::CORNERS.iter().map(|c| c.to_string()).collect(),
    };
    // a small table can still be fitted, so the split is printed, not refused
    for problem in crate::common::cases::split_problems(&table) {
        eprintln!("{}: {problem}", cases.display());
    }
    let fit_cases: Vec<Case> = table.cases.iter().filter(|c| c.role == Role::Fit).cloned().collect();
    let pool = crate::common::jobs::pool(jobs)?;

    let mut misses = Vec::new();
    for name in &corners {
        let setup = Setup::kit(name)?;
        let halo_um = crate::extract::halo_study::halo_from_file(cases, name)?;
        let references = reduction::references(&fit_cases, &setup, halo_um, false, &pool)?;
        let results = fit_classes(&table, &references, &pool)?;
        for line in lines(name, &results) {
            println!("{line}");
        }
        let (fitted, missed) = entries(name, &results);
        misses.extend(missed);
        file.replace_corner(name, fitted);
    }
    if !misses.is_empty() {
        return Err(format!("{} left as it was: {}", path.display(), misses.join("; ")));
    }
    file.origin = path.display().to_string();
    calibration::write(&path, &file)?;
    println!("wrote {}", path.display());
    Ok(true)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_corner_or_missing_table_fails_before_any_run() {
        assert!(run(Path::new(crate::CASE_TABLE), Some("nokit".into()), 1).unwrap_err().contains("nokit"));
        assert!(run(Path::new("tests/cases/absent.toml"), None, 1).unwrap_err().contains("absent.toml"));
    }
}
