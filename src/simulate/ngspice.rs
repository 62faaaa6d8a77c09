use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::space0;
use nom::number::complete::double;
use nom::{IResult, Parser};

pub const INIT_DIR: &str = "SPICE_USERINIT_DIR";

// The kit's spinit sets the compatibility mode that its device models are written for
// (ngbehavior=hsa).
pub fn kit_init() -> Result<PathBuf, String> {
    let path = crate::simulate::decks::pdk_root()?.join("sky130A/libs.tech/ngspice/spinit");
    if !path.exists() {
        return Err(format!("{}: not found", path.display()));
    }
    Ok(path)
}

// Hold ngspice to one thread in its start-up file, because ngspice 45 ignores OMP_NUM_THREADS and
// otherwise runs two.
pub const ONE_THREAD: &str = "set num_threads=1";

// A caller's SPICE_USERINIT_DIR is used as it is, because signoff sets it for its benches.
pub fn init_dir() -> Result<PathBuf, String> {
    static DIR: std::sync::OnceLock<Result<PathBuf, String>> = std::sync::OnceLock::new();
    DIR.get_or_init(find_init_dir).clone()
}

fn find_init_dir() -> Result<PathBuf, String> {
    if let Some(dir) = std::env::var_os(INIT_DIR) {
        let dir = PathBuf::from(dir);
        let file = dir.join(".spiceinit");
        if !file.exists() {
            return Err(format!("{INIT_DIR} is {}, which holds no .spiceinit", dir.display()));
        }
        return Ok(dir);
    }
    let kit = kit_init()?;
    let text = std::fs::read_to_string(&kit).map_err(|e| format!("{}: {e}", kit.display()))?;
    let text = format!("{}\n{ONE_THREAD}\n", text.trim_end());
    let dir = std::env::current_dir().map_err(|e| format!("current folder: {e}"))?.join("build/ngspice");
    let file = dir.join(".spiceinit");
    if std::fs::read_to_string(&file).ok().as_deref() != Some(text.as_str()) {
        crate::common::output::write_atomic(&file, &text)?;
    }
    Ok(dir)
}

// key of every cached result
pub fn version() -> Result<String, String> {
    let output = Command::new("ngspice").arg("-v").output().map_err(|e| format!("ngspice: {e}"))?;
    let line = String::from_utf8_lossy(&output.stdout)
        .lines()
        .find(|l| l.contains("ngspice-"))
        .map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
        .ok_or_else(|| "ngspice -v printed no version line".to_string())?;
    let init = init_dir()?.join(".spiceinit");
    let text = std::fs::read_to_string(&init).map_err(|e| format!("{}: {e}", init.display()))?;
    Ok(format!("{line}\n{text}"))
}

fn measure(input: &str) -> IResult<&str, (&str, f64)> {
    let (input, name) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)?;
    let (input, _) = (space0, tag("="), space0).parse(input)?;
    let (input, value) = double.parse(input)?;
    Ok((input, (name, value)))
}

// measures by lower-case name
pub fn parse_output(stdout: &str, stderr: &str, origin: &str) -> Result<BTreeMap<String, f64>, String> {
    for line in stdout.lines().chain(stderr.lines()) {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") || lower.contains("failed") || lower.contains("timestep too small") {
            return Err(format!("{origin}: ngspice: {}", line.trim()));
        }
    }
    let mut values = BTreeMap::new();
    for line in stdout.lines() {
        if let Ok((rest, (name, value))) = measure(line.trim_start()) {
            // The echo of `print` repeats a measure without its trig and targ tail.
            if rest.is_empty() || rest.trim_start().starts_with("targ=") || rest.trim_start().starts_with("trig=") {
                values.insert(name.to_ascii_lowercase(), value);
            }
        }
    }
    Ok(values)
}

// Report the first error line with the deck line it names, because the kit's start-up notes follow
// it on stdout.
fn failure(stdout: &str, stderr: &str) -> String {
    let lines: Vec<&str> = stderr.lines().chain(stdout.lines()).map(str::trim).filter(|l| !l.is_empty()).collect();
    match lines.iter().position(|l| l.to_ascii_lowercase().contains("error")) {
        Some(first) => match lines.get(first + 1).filter(|next| next.starts_with("in line no.")) {
            Some(next) => format!("{} ({next})", lines[first]),
            None => lines[first].to_string(),
        },
        None => lines.last().copied().unwrap_or("no output").to_string(),
    }
}

// one deck, one thread
pub fn run(deck: &str, folder: &Path, expected: &[String]) -> Result<BTreeMap<String, f64>, String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let deck_path = folder.join("deck.sp");
    std::fs::write(&deck_path, deck).map_err(|e| format!("{}: {e}", deck_path.display()))?;
    let init = init_dir()?;
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env(INIT_DIR, &init)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| format!("ngspice: {e}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join("ngspice.log"), format!("{stdout}\n{stderr}")).ok();
    let origin = deck_path.display().to_string();
    if !output.status.success() {
        return Err(format!("{origin}: ngspice exited with {}: {}", output.status, failure(&stdout, &stderr)));
    }
    let values = parse_output(&stdout, &stderr, &origin)?;
    for name in expected {
        match values.get(name) {
            Some(v) if v.is_finite() => {}
            _ => return Err(format!("{origin}: measure {name} gave no value")),
        }
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn runs_read_the_kits_start_up_file() {
        let folder = std::env::temp_dir().join(format!("oxbow-ngspice-init-{}", std::process::id()));
        let deck = "* init\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n";
        run(deck, &folder, &[]).unwrap();
        let log = std::fs::read_to_string(folder.join("ngspice.log")).unwrap();
        if std::env::var_os(INIT_DIR).is_none() {
            assert!(log.contains("Compatibility modes selected: hs a"), "{log}");
            let kit = std::fs::read_to_string(kit_init().unwrap()).unwrap();
            assert!(version().unwrap().contains(kit.trim_end()));
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn failed_run_names_its_first_error() {
        let folder = std::env::temp_dir().join(format!("oxbow-ngspice-failure-{}", std::process::id()));
        let deck = "* failure\nx1 a 0 nokit_cell\nv1 a 0 1\n.control\nop\n.endc\n.end\n";
        let error = run(deck, &folder, &[]).unwrap_err();
        assert!(error.contains("ngspice exited with") && error.contains("unknown subckt: x1 a 0 nokit_cell (in line no. 2"), "{error}");
        std::fs::remove_dir_all(&folder).ok();

        assert_eq!(failure("Note: one\nNote: two\n", ""), "Note: two");
        assert_eq!(failure("Error: first\nError: second\n", ""), "Error: first");
        assert_eq!(failure("", ""), "no output");
    }

    #[test]
    fn runs_use_one_thread() {
        let folder = std::env::temp_dir().join(format!("oxbow-ngspice-threads-{}", std::process::id()));
        let deck = "* threads\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho threads = $num_threads\n.endc\n.end\n";
        let values = run(deck, &folder, &["threads".to_string()]).unwrap();
        assert_eq!(values["threads"], 1.0);
        if std::env::var_os(INIT_DIR).is_none() {
            assert!(version().unwrap().ends_with(&format!("\n{ONE_THREAD}\n")));
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn measures_are_read() {
        let out = "d                   =  1.128545e-10 targ=  2.628545e-10 trig=  1.500000e-10\ne = 9.471010e-02\nNo. of Data Rows : 112\n";
        let values = parse_output(out, "", "t.sp").unwrap();
        assert!((values["d"] - 1.128545e-10).abs() < 1e-20);
        assert!((values["e"] - 9.47101e-2).abs() < 1e-12);
        assert_eq!(values.len(), 2);
    }

    #[test]
    fn failed_measure_fails_the_deck() {
        let out = " meas tran d trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1 failed!\ne = 1\n";
        let error = parse_output(out, "Error: measure  d  trig(TARG) : out of interval\n", "t.sp").unwrap_err();
        assert!(error.starts_with("t.sp: ngspice:"), "{error}");
    }

    #[test]
    fn timestep_too_small_fails() {
        assert!(parse_output("doAnalyses: TRAN:  Timestep too small\n", "", "t.sp").is_err());
    }

    #[test]
    fn missing_measure_fails() {
        let folder = std::env::temp_dir().join(format!("oxbow-ngspice-test-{}", std::process::id()));
        let deck = "* missing measure\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n";
        let error = run(deck, &folder, &["delay".to_string()]).unwrap_err();
        assert!(error.contains("measure delay gave no value"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }
}
