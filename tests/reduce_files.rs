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

const EXTRESIST: &str = "tests/cases/ext2spice/extresist";

// the least class threshold of the committed file, unless a class is named
#[test]
fn threshold_of_the_calibration_file_is_named_on_the_first_line() {
    let folder = scratch("threshold");
    for (class, first) in [
        (None, "* TICER threshold 0.1 ps, the least coupling_weighted fit of every class (class crossing) in tests/cases/calibration.toml"),
        (Some("ladder"), "* TICER threshold 1 ps, the least corner value of the coupling_weighted fit of class ladder in tests/cases/calibration.toml"),
    ] {
        let output = Command::new(env!("CARGO_BIN_EXE_oxbow-reduce"))
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .args(["reduce", CELLS, "--driver-pin", "Xxdrv0:X", "--far-end", "OUT", "--ext-dir", EXTRESIST])
            .args(class.map(|c| vec!["--class", c]).unwrap_or_default())
            .arg("-o")
            .arg(folder.join("out/route.spice"))
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(output.status.success(), "{stderr}");
        let text = std::fs::read_to_string(folder.join("out/route.spice")).unwrap();
        assert_eq!(text.lines().next(), Some(first));
    }
    std::fs::remove_dir_all(&folder).ok();
}
const EARLIER: &str = "* an earlier output\n";

fn entries(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// `reduce --check` in a child process of its own TMPDIR, with the output
/// in the scratch folder's out/.
fn check(folder: &Path, netlist: &Path, args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_oxbow-reduce"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("TMPDIR", folder.join("tmp"))
        .arg("reduce")
        .arg(netlist)
        .args(args)
        .args(["--far-end", "OUT", "--check", "tt", "--input-slew-ps", "50", "-o"])
        .arg(folder.join("out/route.spice"))
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

/// A buf_8 from the extracted case driving 20 sections of 1 kohm and 50 fF,
/// so that a reduction to one section is past the delay bound.
fn ladder(folder: &Path, model: &str) -> PathBuf {
    let cells = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(CELLS)).unwrap();
    let cell_end = cells.find("\n.ends\n").unwrap() + "\n.ends\n".len();
    let mut text = cells[..cell_end].replacen("sky130_fd_pr__nfet_01v8", model, 1);
    text += ".subckt route_rc OUT IN VPWR VGND\nXdrv0 IN VGND VGND VPWR VPWR n0 inner sky130_fd_sc_hd__buf_8\n";
    for section in 1..=20 {
        let far = if section == 20 { "OUT".to_string() } else { format!("n{section}") };
        text += &format!("R{section} n{} {far} 1k\nC{section} {far} VGND 50f\n", section - 1);
    }
    text += ".ends\n";
    let path = folder.join("ladder.spice");
    std::fs::write(&path, text).unwrap();
    path
}

/// The one run folder left under TMPDIR, and that stderr names it once,
/// beside any error that names a file in it.
fn kept_folder(folder: &Path, stderr: &str) -> PathBuf {
    let left = entries(&folder.join("tmp"));
    assert_eq!(left.len(), 1, "{left:?}\n{stderr}");
    let kept = folder.join("tmp").join(&left[0]);
    let named = kept.display().to_string();
    let mentions = stderr.match_indices(&named).filter(|(at, _)| !stderr[at + named.len()..].starts_with('/')).count();
    assert_eq!(mentions, 1, "{stderr}");
    assert!(kept.join("unreduced.spice").is_file() && kept.join("reduced").is_dir(), "{}", kept.display());
    kept
}

#[test]
fn passing_check_places_the_output_and_removes_its_run_folder() {
    let folder = scratch("check-pass");
    std::fs::write(folder.join("out/route.spice"), EARLIER).unwrap();
    let (success, stdout, stderr) = check(&folder, Path::new(CELLS), &["--driver-pin", "Xxdrv0:X", "--ext-dir", EXTRESIST, "--threshold-ps", "4", "--input-pin", "Xxdrv0:A", "--load-ff", "10"]);
    assert!(success && stdout.contains("every delay within its bound"), "{stdout}\n{stderr}");
    assert!(!format!("{stdout}{stderr}").contains(".tmp"), "the staged name is shown: {stdout}\n{stderr}");
    assert!(std::fs::read_to_string(folder.join("out/route.spice")).unwrap().starts_with("* TICER threshold 4 ps, given by --threshold-ps\n* route OUT: "));
    assert_eq!(entries(&folder.join("out")), ["route.spice"]);
    assert_eq!(entries(&folder.join("tmp")), Vec::<String>::new(), "{stderr}");
    assert!(!stderr.contains(&folder.join("tmp").display().to_string()), "{stderr}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn check_past_its_bound_keeps_the_earlier_output_and_the_run_folder() {
    let folder = scratch("check-miss");
    std::fs::write(folder.join("out/route.spice"), EARLIER).unwrap();
    let netlist = ladder(&folder, "sky130_fd_pr__nfet_01v8");
    let (success, stdout, stderr) = check(&folder, &netlist, &["--driver-pin", "Xdrv0:X", "--threshold-ps", "100000", "--input-pin", "Xdrv0:A", "--load-ff", "0"]);
    assert!(!success && stdout.contains("(FAIL)") && stdout.contains("a delay is past its bound"), "{stdout}\n{stderr}");
    assert!(!format!("{stdout}{stderr}").contains(".tmp"), "the staged name is shown: {stdout}\n{stderr}");
    assert_eq!(std::fs::read_to_string(folder.join("out/route.spice")).unwrap(), EARLIER);
    assert_eq!(entries(&folder.join("out")), ["route.spice"]);
    kept_folder(&folder, &stderr);
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn check_that_cannot_run_keeps_the_earlier_output_and_the_run_folder() {
    let folder = scratch("check-error");
    let netlist = ladder(&folder, "nokit_fd_pr__nfet_01v8");
    let args = ["--driver-pin", "Xdrv0:X", "--threshold-ps", "4", "--input-pin", "Xdrv0:A", "--load-ff", "0"];

    // no earlier output
    let (success, _, stderr) = check(&folder, &netlist, &args);
    assert!(!success && stderr.contains("ngspice exited"), "{stderr}");
    assert_eq!(entries(&folder.join("out")), Vec::<String>::new());
    let kept = kept_folder(&folder, &stderr);
    std::fs::remove_dir_all(&kept).unwrap();

    // an earlier output
    std::fs::write(folder.join("out/route.spice"), EARLIER).unwrap();
    let (success, _, stderr) = check(&folder, &netlist, &args);
    assert!(!success && stderr.contains("ngspice exited"), "{stderr}");
    assert_eq!(std::fs::read_to_string(folder.join("out/route.spice")).unwrap(), EARLIER);
    assert_eq!(entries(&folder.join("out")), ["route.spice"]);
    kept_folder(&folder, &stderr);
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn check_notes_name_the_output_and_not_its_staged_file() {
    let folder = scratch("check-notes");
    let netlist = ladder(&folder, "sky130_fd_pr__nfet_01v8");
    let text = std::fs::read_to_string(&netlist).unwrap().replace(".subckt route_rc OUT IN VPWR VGND", ".subckt route_rc OUT VPWR VGND");
    std::fs::write(&netlist, text).unwrap();
    let (_, stdout, stderr) = check(&folder, &netlist, &["--driver-pin", "Xdrv0:X", "--threshold-ps", "100000", "--input-pin", "Xdrv0:A", "--load-ff", "0"]);
    let output = folder.join("out/route.spice").display().to_string();
    assert!(stderr.contains(&format!("{output}: the driver's input IN is no port of route_rc")), "{stdout}\n{stderr}");
    assert!(!format!("{stdout}{stderr}").contains(".tmp"), "the staged name is shown: {stdout}\n{stderr}");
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
