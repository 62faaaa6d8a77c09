use std::ffi::OsStr;
use std::os::unix::fs::PermissionsExt;

pub const MAGIC: &str = "magic";
pub const NGSPICE: &str = "ngspice";
pub const STA: &str = "sta";

fn on_path(tool: &str, path: &OsStr) -> bool {
    std::env::split_paths(path).any(|dir| std::fs::metadata(dir.join(tool)).is_ok_and(|m| m.is_file() && m.permissions().mode() & 0o111 != 0))
}

fn list(names: &[&str]) -> String {
    match names {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

fn check(command: &str, tools: &[&str], path: &OsStr) -> Result<(), String> {
    let missing: Vec<&str> = tools.iter().copied().filter(|tool| !on_path(tool, path)).collect();
    if missing.is_empty() {
        return Ok(());
    }
    let verb = if missing.len() == 1 { "is" } else { "are" };
    Err(format!("{command} needs {} on PATH, and {} {verb} not there", list(tools), list(&missing)))
}

// tools checked before any run
pub fn require(command: &str, tools: &[&str]) -> Result<(), String> {
    check(command, tools, &std::env::var_os("PATH").unwrap_or_default())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_missing_tool_is_named() {
        let folder = std::env::temp_dir().join(format!("oxbow-tools-{}", std::process::id()));
        let (first, second) = (folder.join("first"), folder.join("second"));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&first).unwrap();
        std::fs::create_dir_all(second.join(STA)).unwrap();
        let executable = |path: std::path::PathBuf, mode: u32| {
            std::fs::write(&path, "#!/bin/sh\n").unwrap();
            std::fs::set_permissions(&path, std::fs::Permissions::from_mode(mode)).unwrap();
        };
        executable(first.join(MAGIC), 0o755);
        executable(first.join(NGSPICE), 0o644);
        let path = std::env::join_paths([&first, &second]).unwrap();

        // non-executable file and a folder
        assert_eq!(check("sta", &[MAGIC, NGSPICE, STA], &path), Err("sta needs magic, ngspice and sta on PATH, and ngspice and sta are not there".into()));
        assert_eq!(check("drivers", &[NGSPICE, MAGIC], &path), Err("drivers needs ngspice and magic on PATH, and ngspice is not there".into()));
        assert_eq!(check("window", &[MAGIC], &path), Ok(()));

        // later PATH folder counts
        executable(second.join(NGSPICE), 0o700);
        assert_eq!(check("drivers", &[MAGIC, NGSPICE], &path), Ok(()));
        assert_eq!(check("drivers", &[MAGIC, NGSPICE], &std::env::join_paths([&first]).unwrap()), Err("drivers needs magic and ngspice on PATH, and ngspice is not there".into()));

        // no PATH at all
        assert_eq!(check("window", &[MAGIC], OsStr::new("")), Err("window needs magic on PATH, and magic is not there".into()));
        assert_eq!(check("generate", &[], OsStr::new("")), Ok(()));
        std::fs::remove_dir_all(&folder).ok();
    }
}
