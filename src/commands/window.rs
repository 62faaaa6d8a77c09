use std::path::PathBuf;

use crate::common::jobs::jobs;

pub fn run(cases: PathBuf, corner: &str, requested: Option<usize>) -> Result<bool, String> {
    let table = crate::common::cases::load(&cases)?;
    let style = crate::simulate::corner::corner(corner)?.style;
    let path = crate::extract::halo_study::halo_path(&cases);
    let mut halos = crate::extract::halo_study::halos_to_update(&path)?;
    let (cases_sha256, tech_sha256) = crate::extract::halo_study::digests(&cases)?;
    let study = crate::extract::halo_study::study(&table, &style, &crate::common::jobs::pool(jobs(requested))?)?;
    for line in crate::extract::halo_study::lines(&study)? {
        println!("{line}");
    }
    println!("\nEvery other stage extracts with a {} um halo at {corner}.", study.halo_um);
    halos.insert(corner.to_string(), crate::extract::halo_study::CornerHalos::from_study(&study, &cases_sha256, &tech_sha256));
    crate::extract::halo_study::write_halos(&path, &halos)?;
    eprintln!("wrote [{corner}] of {}", path.display());
    Ok(true)
}
