use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("oxbow-reduce-halos-{name}-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cases.toml"), folder.join("cases.toml")).unwrap();
    folder
}

fn bench(folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_oxbow-reduce"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["bench", "--jobs", "1", "--cases"])
        .arg(folder.join("cases.toml"))
        .envs([("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_RES", "typ"), ("SIGNOFF_CAP", "typ")])
        .env("SIGNOFF_HEADER", folder.join("header.spice"))
        .output()
        .unwrap()
}

#[test]
fn bench_without_a_halo_file_cannot_run() {
    let folder = scratch("missing");
    let output = bench(&folder);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("halos.toml") && stderr.contains("window --corner"), "{stderr}");
    assert!(!String::from_utf8_lossy(&output.stdout).contains(" = "), "a figure was printed");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn bench_with_a_garbled_halo_file_cannot_run() {
    let folder = scratch("garbled");
    let committed = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/halos.toml")).unwrap();
    let line = committed.lines().position(|l| l.starts_with("halo_um = ")).unwrap() + 1;
    let garbled: String = committed.lines().enumerate().map(|(index, l)| if index + 1 == line { "halo_um = \"wide\"\n".to_string() } else { format!("{l}\n") }).collect();
    std::fs::write(folder.join("halos.toml"), garbled).unwrap();
    let output = bench(&folder);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains(&format!("halos.toml:{line}:")), "{stderr}");
    std::fs::remove_dir_all(&folder).unwrap();
}
