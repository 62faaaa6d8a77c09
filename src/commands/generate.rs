use std::path::Path;

pub fn run(cases: &Path, root: &Path) -> Result<bool, String> {
    let table = crate::common::cases::load(cases)?;
    let written = [crate::extract::layout::generate(&table, root)?, crate::extract::sweep::generate(&table, root)?].concat();
    for path in &written {
        eprintln!("wrote {}", path.display());
    }
    Ok(true)
}
