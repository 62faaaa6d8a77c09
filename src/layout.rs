use std::path::{Path, PathBuf};

use crate::cases::{Case, CaseTable};

/// Magic layout of one bus case.
pub fn bus(case: &Case) -> Result<String, String> {
    Err(format!("case {}: the bus generator is not written yet", case.name))
}

/// Every bus layout of the table, written under `root`/bus.
pub fn generate(table: &CaseTable, root: &Path) -> Result<Vec<PathBuf>, String> {
    let _ = (table, root);
    Err("the bus generator is not written yet".into())
}
