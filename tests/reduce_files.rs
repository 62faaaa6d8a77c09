use std::path::{Path, PathBuf};
use std::process::Command;

const CELLS: &str = "tests/cases/ext2spice/plain/route_top_plain_hier.spice";

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("oxbow-reduce-files-{name}-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    for sub in ["tmp", "out"] {
        std::fs::create_dir_all(folder.join(sub)).unwrap();
    }
    folder
}

#[test]
fn output_that_is_the_case_table_is_refused() {
    let folder = scratch("table");
    let table = folder.join("cases.toml");
    std::fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cases.toml"), &table).unwrap();
    let before = std::fs::read_to_string(&table).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_oxbow-reduce"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["reduce", CELLS, "--driver-pin", "Xxdrv0:X", "--far-end", "OUT", "--ext-dir", "tests/cases/ext2spice/extresist", "--cases"])
        .arg(&table)
        .arg("-o")
        .arg(folder.join("./cases.toml"))
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("the output is the case table"), "{stderr}");
    assert_eq!(std::fs::read_to_string(&table).unwrap(), before);
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn ext_cut_after_a_cap_line_is_refused() {
    let folder = scratch("cut");
    let extracted = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ext2spice/extresist");
    for file in ["route_top.res.ext", "sky130_fd_sc_hd__buf_8.ext", "sky130_fd_sc_hd__buf_8.res.ext"] {
        std::fs::copy(extracted.join(file), folder.join(file)).unwrap();
    }

    // the route's .ext up to and including its cap line between IN and OUT
    let whole = std::fs::read_to_string(extracted.join("route_top.ext")).unwrap();
    let kept: String = whole.lines().take_while(|line| !line.starts_with("cap \"VPWR\" \"IN\"")).map(|line| format!("{line}\n")).collect();
    assert!(kept.ends_with("cap \"IN\" \"OUT\" 1.6551\n"), "{kept}");
    std::fs::write(folder.join("route_top.ext"), kept).unwrap();

    let written = folder.join("out/cut.spice");
    let output = Command::new(env!("CARGO_BIN_EXE_oxbow-reduce"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["reduce", CELLS, "--driver-pin", "Xxdrv0:X", "--far-end", "OUT", "--threshold-ps", "4", "--ext-dir"])
        .arg(&folder)
        .arg("-o")
        .arg(&written)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    let text = std::fs::read_to_string(&written).unwrap_or_default();
    assert!(!output.status.success() && stderr.contains("route_top.res.ext") && stderr.contains("route_top.ext") && stderr.contains("cut"), "{stderr}\n{text}");
    assert!(!written.exists());
    std::fs::remove_dir_all(&folder).ok();
}
