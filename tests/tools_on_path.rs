use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::{Duration, Instant};

const TOOLS: [&str; 3] = ["magic", "ngspice", "sta"];

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("oxbow-tools-{name}-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(folder.join("bin")).unwrap();
    std::fs::create_dir_all(folder.join("tmp")).unwrap();
    folder
}

fn found(tool: &str) -> PathBuf {
    let path = std::env::var_os("PATH").unwrap();
    std::env::split_paths(&path).map(|dir| dir.join(tool)).find(|file| file.is_file()).unwrap_or_else(|| panic!("{tool} is not on the test's PATH"))
}

/// The command run with TMPDIR a folder of its own, so that any run folder
/// it makes is seen, and a PATH of the test's own folders that hold none of
/// the three tools and a folder that holds links to `tools`.
fn run(folder: &Path, tools: &[&str], args: &[&str]) -> (Output, Duration) {
    for tool in tools {
        std::os::unix::fs::symlink(found(tool), folder.join("bin").join(tool)).unwrap();
    }
    let inherited = std::env::var_os("PATH").unwrap();
    let others = std::env::split_paths(&inherited).filter(|dir| !TOOLS.iter().any(|tool| dir.join(tool).exists()));
    let path = std::env::join_paths(std::iter::once(folder.join("bin")).chain(others)).unwrap();
    let start = Instant::now();
    let output = Command::new(env!("CARGO_BIN_EXE_oxbow-reduce"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PATH", path)
        .env("TMPDIR", folder.join("tmp"))
        .args(args)
        .output()
        .unwrap();
    (output, start.elapsed())
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn run_folders(folder: &Path) -> Vec<String> {
    std::fs::read_dir(folder.join("tmp")).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect()
}

/// Each command stops on a missing tool with one error that names every
/// missing one, before it makes a run folder or runs anything.
#[test]
fn missing_tools_stop_a_command_before_any_work() {
    let cases: [(&str, &[&str], &[&str], &str); 7] = [
        ("drivers", &["magic"], &["drivers", "--corner", "tt"], "error: drivers needs magic and ngspice on PATH, and ngspice is not there"),
        ("sta", &["magic", "ngspice"], &["sta", "--corner", "tt"], "error: sta needs magic, ngspice and sta on PATH, and sta is not there"),
        ("sta-none", &[], &["sta", "--corner", "tt"], "error: sta needs magic, ngspice and sta on PATH, and magic, ngspice and sta are not there"),
        ("run", &["ngspice"], &["run"], "error: run needs magic, ngspice and sta on PATH, and magic and sta are not there"),
        ("bench", &["magic", "sta"], &["bench"], "error: bench needs magic, ngspice and sta on PATH, and ngspice is not there"),
        ("window", &[], &["window", "--corner", "tt"], "error: window needs magic on PATH, and magic is not there"),
        (
            "reduce-check",
            &["magic", "sta"],
            &["reduce", "tests/cases/ext2spice/plain/route_top_plain_hier.spice", "--driver-pin", "Xxdrv0:X", "--far-end", "OUT", "--ext-dir", "tests/cases/ext2spice/extresist", "--threshold-ps", "4", "-o", "OUTPUT", "--check", "tt", "--input-pin", "Xxdrv0:A", "--input-slew-ps", "50", "--load-ff", "10"],
            "error: reduce --check needs ngspice on PATH, and ngspice is not there",
        ),
    ];
    for (name, tools, args, expected) in cases {
        let folder = scratch(name);
        let output_file = folder.join("out.spice");
        let args: Vec<&str> = args.iter().map(|a| if *a == "OUTPUT" { output_file.to_str().unwrap() } else { a }).collect();
        let (output, elapsed) = run(&folder, tools, &args);
        let text = stderr(&output);
        eprintln!("{name}: {elapsed:?}: {}", text.trim());
        assert!(!output.status.success(), "{name}: {text}");
        assert_eq!(text.trim(), expected, "{name}");
        assert!(run_folders(&folder).is_empty(), "{name}: {:?}", run_folders(&folder));
        assert!(!output_file.exists(), "{name}");
        assert!(elapsed < Duration::from_secs(10), "{name}: {elapsed:?}");
        std::fs::remove_dir_all(&folder).ok();
    }
}

/// Commands that run no tool need none on PATH.
#[test]
fn commands_without_tools_run_with_an_empty_path() {
    let folder = scratch("none");
    let output_file = folder.join("out.spice");
    let (output, _) = run(
        &folder,
        &[],
        &["reduce", "tests/cases/ext2spice/plain/route_top_plain_hier.spice", "--driver-pin", "Xxdrv0:X", "--far-end", "OUT", "--ext-dir", "tests/cases/ext2spice/extresist", "--threshold-ps", "4", "-o", output_file.to_str().unwrap()],
    );
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(output_file.exists());
    let (output, _) = run(&folder, &[], &["generate", "--root", folder.join("layouts").to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(run_folders(&folder).is_empty());
    std::fs::remove_dir_all(&folder).ok();
}
