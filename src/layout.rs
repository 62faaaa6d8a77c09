use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::cases::{Case, CaseTable, Class};
use crate::extract::LINES;
use crate::{magic, output};

/// File units of a `magscale 1 2` sky130A layout per micron (0.005 um each).
const UNITS_PER_UM: f64 = 200.0;


/// A value in microns as a whole number of file units, or why it is not one.
fn units(case: &Case, field: &str, value_um: f64) -> Result<i64, String> {
    if !(value_um.is_finite() && value_um > 0.0) {
        return Err(format!("case {}: {field} = {value_um} must be a finite number of um above zero", case.name));
    }
    let scaled = value_um * UNITS_PER_UM;
    let whole = scaled.round();
    if (scaled - whole).abs() > 1e-6 || whole > i32::MAX as f64 {
        return Err(format!("case {}: {field} = {value_um} um is not a whole number of 0.005 um grid units", case.name));
    }
    Ok(whole as i64)
}

/// Magic layout of one bus case.
pub fn bus(case: &Case) -> Result<String, String> {
    if case.class() != Class::Bus {
        return Err(format!("case {}: class {} is not a bus", case.name, case.class));
    }
    let layer = match case.layer.as_str() {
        "met1" => "metal1",
        "met2" => "metal2",
        other => return Err(format!("case {}: layer {other} is not drawn for a bus (met1 or met2)", case.name)),
    };
    let spacing_um = case.spacing_um.ok_or_else(|| format!("case {}: spacing_um is missing; a bus needs one", case.name))?;
    let w = units(case, "width_um", case.width_um)?;
    let s = units(case, "spacing_um", spacing_um)?;
    let length = units(case, "length_um", case.length_um)?;
    if length < 2 * w {
        return Err(format!("case {}: length_um = {} is shorter than the two end labels of width_um = {}", case.name, case.length_um, case.width_um));
    }
    if 5 * w + 4 * s > i32::MAX as i64 {
        return Err(format!("case {}: width_um and spacing_um make the bus too tall", case.name));
    }

    let mut text = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    text += &format!("<< {layer} >>\n");
    let bottom = |k: i64| k * (w + s);
    for k in 0..LINES.len() as i64 {
        text += &format!("rect 0 {} {length} {}\n", bottom(k), bottom(k) + w);
    }
    text += "<< labels >>\n";
    for (k, name) in LINES.iter().enumerate() {
        let (y0, y1) = (bottom(k as i64), bottom(k as i64) + w);
        text += &format!("flabel {layer} s 0 {y0} {w} {y1} 0 FreeSans 16 0 0 0 {name}\n");
        text += &format!("port {} nsew signal input\n", k + 1);
        // the far end is a plain label: a second port on one net crashes extresist
        text += &format!("rlabel {layer} s {} {y0} {length} {y1} 0 {name}_far\n", length - w);
    }
    text += "<< properties >>\nstring generator oxbow-reduce\n<< end >>\n";
    Ok(text)
}

/// Every bus layout of the table, written under `root`/bus.
pub fn generate(table: &CaseTable, root: &Path) -> Result<Vec<PathBuf>, String> {
    let folder = root.join("bus");
    let layouts: Vec<(PathBuf, String)> = table
        .cases
        .iter()
        .filter(|case| case.class() == Class::Bus)
        .map(|case| bus(case).map(|text| (folder.join(format!("{}.mag", case.name)), text)))
        .collect::<Result<_, _>>()?;
    for (path, text) in &layouts {
        output::write_atomic(path, text)?;
    }
    Ok(layouts.into_iter().map(|(path, _)| path).collect())
}

#[cfg_attr(not(test), allow(dead_code))]
fn tail(text: &str, lines: usize) -> String {
    let all: Vec<&str> = text.lines().collect();
    all[all.len().saturating_sub(lines)..].join("\n")
}

/// Number of DRC errors Magic finds in one layout under the kit's full rule
/// style; an error when Magic is missing, fails, or prints no count. Only the
/// tests call it so far.
#[cfg_attr(not(test), allow(dead_code))]
pub fn drc_errors(mag_path: &Path) -> Result<usize, String> {
    let cell = mag_path.file_stem().ok_or_else(|| format!("{}: no cell name", mag_path.display()))?.to_string_lossy().to_string();
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let rcfile = Path::new(&root).join("sky130A/libs.tech/magic/sky130A.magicrc");
    if !rcfile.exists() {
        return Err(format!("{}: not found", rcfile.display()));
    }
    let layout = std::fs::read(mag_path).map_err(|e| format!("{}: {e}", mag_path.display()))?;
    let run = magic::run_folder("drc")?;
    std::fs::write(run.join(format!("{cell}.mag")), layout).map_err(|e| format!("{}: {e}", run.display()))?;
    let script = format!(
        "extract path {{{}}}\ndrc style drc(full)\nload {cell}\nselect top cell\ndrc check\ndrc catchup\ndrc count total\nquit -noprompt\n",
        run.display()
    );
    std::fs::write(run.join("drc.tcl"), script).map_err(|e| format!("{}: {e}", run.display()))?;
    let result = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rcfile)
        .arg("drc.tcl")
        .current_dir(&run)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| format!("magic: {e}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
    std::fs::write(run.join("magic.log"), &log).ok();
    let failure = |why: &str| format!("{}: {why} in {} ({}); log ends:\n{}", mag_path.display(), run.display(), result.status, tail(&log, 15));
    if !result.status.success() {
        return Err(failure("magic failed"));
    }
    if !log.lines().any(|line| line.trim() == "DRC style is now \"drc(full)\"") {
        return Err(failure("magic did not take DRC style drc(full)"));
    }
    let counts: Vec<&str> = log.lines().filter_map(|line| line.trim().strip_prefix("Total DRC errors found:")).collect();
    let count = match counts.as_slice() {
        [count] => count.trim().parse::<usize>().map_err(|_| failure(&format!("count {:?} is not a number", count.trim())))?,
        [] => return Err(failure("no line \"Total DRC errors found: N\"")),
        _ => return Err(failure("more than one line \"Total DRC errors found: N\"")),
    };
    std::fs::remove_dir_all(&run).ok();
    Ok(count)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cases;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
    }

    fn table() -> CaseTable {
        cases::load(&root().join("cases.toml")).unwrap()
    }

    fn bus_cases(table: &CaseTable) -> Vec<&Case> {
        let found: Vec<&Case> = table.cases.iter().filter(|case| case.class() == Class::Bus).collect();
        assert!(!found.is_empty(), "tests/cases/cases.toml lists no bus case");
        found
    }

    fn one_bus() -> Case {
        table().cases.into_iter().find(|case| case.class() == Class::Bus).unwrap()
    }

    #[test]
    fn layout_committed_equals_regenerated() {
        let table = table();
        let cases = bus_cases(&table);
        for case in &cases {
            let path = root().join("bus").join(format!("{}.mag", case.name));
            let committed = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("case {}: {}: {e}; run `oxbow-reduce generate`", case.name, path.display()));
            assert!(committed == bus(case).unwrap(), "case {}: {} differs from the generator's text; run `oxbow-reduce generate`", case.name, path.display());
        }
        for entry in std::fs::read_dir(root().join("bus")).unwrap() {
            let path = entry.unwrap().path();
            let stem = path.file_stem().unwrap().to_string_lossy().to_string();
            if path.extension().is_some_and(|e| e == "mag") {
                assert!(cases.iter().any(|case| case.name == stem), "{} belongs to no bus case", path.display());
            }
        }
    }

    #[test]
    fn layout_geometry_of_one_case() {
        let mut case = one_bus();
        case.layer = "met2".into();
        (case.width_um, case.spacing_um, case.length_um) = (0.14, Some(0.42), 1000.0);
        let text = bus(&case).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[..6], ["magic", "tech sky130A", "magscale 1 2", "timestamp 0", "<< metal2 >>", "rect 0 0 200000 28"]);
        for (k, y) in [0, 112, 224, 336, 448].into_iter().enumerate() {
            assert!(lines.contains(&format!("rect 0 {y} 200000 {}", y + 28).as_str()), "line {k}:\n{text}");
        }
        let at = lines.iter().position(|l| *l == "flabel metal2 s 0 224 28 252 0 FreeSans 16 0 0 0 victim").expect(&text);
        assert_eq!(lines[at + 1], "port 3 nsew signal input");
        assert_eq!(lines[at + 2], "rlabel metal2 s 199972 224 200000 252 0 victim_far");
        assert_eq!(text.matches("\nport ").count(), 5);
        assert_eq!(text.matches("\nrlabel ").count(), 5);
        assert!(text.ends_with("<< properties >>\nstring generator oxbow-reduce\n<< end >>\n"));
    }

    #[test]
    fn layout_generate_writes_only_bus_cases() {
        let table = table();
        let run = magic::run_folder("generate").unwrap();
        let written = generate(&table, &run).unwrap();
        let names: Vec<String> = bus_cases(&table).iter().map(|case| format!("{}.mag", case.name)).collect();
        assert_eq!(written, names.iter().map(|name| run.join("bus").join(name)).collect::<Vec<_>>());
        assert_eq!(std::fs::read_dir(run.join("bus")).unwrap().count(), names.len());
        assert_eq!(std::fs::read_dir(&run).unwrap().count(), 1);
        std::fs::remove_dir_all(&run).ok();
    }

    #[test]
    fn layout_off_grid_width_names_case_and_field() {
        let mut case = one_bus();
        case.width_um = 0.143;
        let error = bus(&case).unwrap_err();
        assert!(error.contains(&case.name) && error.contains("width_um"), "{error}");
        let mut case = one_bus();
        case.spacing_um = Some(0.1401);
        let error = bus(&case).unwrap_err();
        assert!(error.contains(&case.name) && error.contains("spacing_um"), "{error}");
        let mut case = one_bus();
        case.length_um = 1000.0025;
        let error = bus(&case).unwrap_err();
        assert!(error.contains(&case.name) && error.contains("length_um"), "{error}");
    }

    #[test]
    fn layout_non_bus_case_names_case() {
        let table = table();
        let ladder = table.cases.iter().find(|case| case.class() == Class::Ladder).unwrap();
        let error = bus(ladder).unwrap_err();
        assert!(error.contains(&ladder.name) && error.contains("not a bus"), "{error}");
        let mut case = one_bus();
        case.spacing_um = None;
        let error = bus(&case).unwrap_err();
        assert!(error.contains(&case.name) && error.contains("spacing_um"), "{error}");
        let mut case = one_bus();
        case.layer = "met3".into();
        let error = bus(&case).unwrap_err();
        assert!(error.contains(&case.name) && error.contains("met3"), "{error}");
    }

    #[test]
    fn layout_committed_layouts_pass_drc() {
        let table = table();
        for case in bus_cases(&table) {
            let path = root().join("bus").join(format!("{}.mag", case.name));
            assert!(path.exists(), "case {}: {} is missing; run `oxbow-reduce generate`", case.name, path.display());
            match drc_errors(&path) {
                Ok(count) => assert_eq!(count, 0, "case {}: {count} DRC errors in {}", case.name, path.display()),
                Err(error) => panic!("case {}: {error}", case.name),
            }
        }
    }

    #[test]
    fn layout_drc_finds_close_lines() {
        let run = magic::run_folder("drc-bad").unwrap();
        let path = run.join("close.mag");
        // two 0.14 um met1 lines 0.05 um apart, below the 0.14 um met1.2 spacing
        let text = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 2000 28\nrect 0 38 2000 66\n<< end >>\n";
        std::fs::write(&path, text).unwrap();
        let count = drc_errors(&path).unwrap_or_else(|error| panic!("{error}"));
        assert!(count > 0, "Magic found no DRC error in {}", path.display());
        std::fs::remove_dir_all(&run).ok();
    }

    #[test]
    fn layout_drc_of_a_missing_layout_fails() {
        let run = magic::run_folder("drc-missing").unwrap();
        let error = drc_errors(&run.join("absent.mag")).unwrap_err();
        assert!(error.contains("absent.mag"), "{error}");
        std::fs::remove_dir_all(&run).ok();
    }
}
