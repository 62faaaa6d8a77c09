use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use crate::network::ladder::PerMicron;
use crate::{simulate::cache, formats::ext, common::template};

// internal units under snap internal
const UNITS_PER_UM: f64 = 200.0;

// The two lengths are differenced to remove the end fringe from the capacitance.
const SHORT_UM: f64 = 2000.0;
const LONG_UM: f64 = 4000.0;

static RUNS: AtomicUsize = AtomicUsize::new(0);

fn pdk_file(relative: &str) -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = Path::new(&root).join("sky130A").join(relative);
    if !path.exists() {
        return Err(format!("{}: not found", path.display()));
    }
    Ok(path)
}

pub fn run_folder(stage: &str) -> Result<PathBuf, String> {
    let folder = std::env::temp_dir().join(format!("oxbow-reduce-{stage}-{}-{}", std::process::id(), RUNS.fetch_add(1, Ordering::SeqCst)));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    Ok(folder)
}

pub fn version() -> Result<String, String> {
    let output = Command::new("magic").arg("--version").output().map_err(|e| format!("magic: {e}"))?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() {
        return Err("magic --version printed nothing".into());
    }
    Ok(text)
}

fn tail(text: &str, lines: usize) -> String {
    let all: Vec<&str> = text.lines().collect();
    all[all.len().saturating_sub(lines)..].join("\n")
}

fn line_script(cell: &str, layer: &str, width_um: f64, length_um: f64, style: &str, run: &str) -> Result<String, String> {
    template::render(
        template::load("line.tcl")?,
        "line.tcl",
        &[
            ("cell", cell.to_string()),
            ("length", format!("{}", (length_um * UNITS_PER_UM).round() as i64)),
            ("width", format!("{}", (width_um * UNITS_PER_UM).round() as i64)),
            ("layer", layer.to_string()),
            ("run", run.to_string()),
            ("style", style.to_string()),
        ],
    )
}

pub fn run(script: &str, run: &Path) -> Result<String, String> {
    let rcfile = pdk_file("libs.tech/magic/sky130A.magicrc")?;
    std::fs::write(run.join("extract.tcl"), script).map_err(|e| format!("{}: {e}", run.display()))?;
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rcfile)
        .arg("extract.tcl")
        .current_dir(run)
        .stdin(std::process::Stdio::null())
        .output()
        .map_err(|e| format!("magic: {e}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(run.join("magic.log"), &log).ok();
    if !output.status.success() {
        return Err(format!("magic failed in {} ({}); log ends:\n{}", run.display(), output.status, tail(&log, 15)));
    }
    Ok(log)
}

pub fn output(run: &Path, name: &str, log: &str) -> Result<String, String> {
    let path = run.join(name);
    std::fs::read_to_string(&path).map_err(|e| format!("magic wrote no {name} in {} ({e}); log ends:\n{}", run.display(), tail(log, 15)))
}

pub fn extract(script: &str, cell: &str, run_folder: &Path) -> Result<ext::ExtFile, String> {
    let log = run(script, run_folder)?;
    let name = format!("{cell}.ext");
    let text = output(run_folder, &name, &log)?;
    ext::parse(&text, &run_folder.join(&name).display().to_string())
}

fn line_node(file: &ext::ExtFile, origin: &str) -> Result<ext::ExtNode, String> {
    match file.nodes.as_slice() {
        [node] if node.name == "drv" => Ok(node.clone()),
        _ => Err(format!("{origin}: expected the one node drv, found {:?}", file.nodes.iter().map(|n| &n.name).collect::<Vec<_>>())),
    }
}

pub fn per_micron(layer: &str, width_um: f64, style: &str) -> Result<PerMicron, String> {
    let tech = std::fs::read(pdk_file("libs.tech/magic/sky130A.tech")?).map_err(|e| format!("sky130A.tech: {e}"))?;
    let magic_version = version()?;
    let scripts: Vec<String> = [SHORT_UM, LONG_UM]
        .iter()
        .map(|&length| line_script(&format!("line{}", length as i64), layer, width_um, length, style, "RUN"))
        .collect::<Result<_, _>>()?;
    let key = cache::digest(&[scripts[0].as_bytes(), scripts[1].as_bytes(), &tech, magic_version.as_bytes()]);
    if let Some(text) = cache::get("magic", &key) {
        let values: Vec<f64> = text.split_whitespace().filter_map(|v| v.parse().ok()).collect();
        if let [ohms, farads] = values[..] {
            return Ok(PerMicron { ohms, farads });
        }
    }

    let run = run_folder("magic")?;
    let mut nodes = Vec::new();
    for &length in &[SHORT_UM, LONG_UM] {
        let cell = format!("line{}", length as i64);
        let script = line_script(&cell, layer, width_um, length, style, &run.display().to_string())?;
        let file = extract(&script, &cell, &run)?;
        if file.style != style {
            return Err(format!("{cell}.ext was extracted with style {}, not {style}", file.style));
        }
        nodes.push(line_node(&file, &format!("{cell}.ext"))?);
    }
    let value = PerMicron { ohms: nodes[1].ohms / LONG_UM, farads: (nodes[1].farads - nodes[0].farads) / (LONG_UM - SHORT_UM) };
    if !(value.ohms > 0.0 && value.farads > 0.0) {
        return Err(format!("{layer} {width_um} um at {style}: extracted {} ohm/um and {} F/um", value.ohms, value.farads));
    }
    std::fs::remove_dir_all(&run).ok();
    cache::put("magic", &key, &format!("{:e} {:e}\n", value.ohms, value.farads))?;
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sheet_resistance(tech: &str, layer: &str, variant: &str) -> Option<f64> {
        let mut active = false;
        let mut in_style = false;
        for line in tech.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["style", "ngspice", ..] => in_style = true,
                ["style", ..] => in_style = false,
                ["variants", list] if in_style => active = *list == "*" || list.split(',').any(|v| v == variant),
                ["resist", types, value] if in_style && active && types.ends_with(&format!("/{layer}")) => return value.parse::<f64>().ok().map(|m| m / 1000.0),
                _ => {}
            }
        }
        None
    }

    #[test]
    fn sheet_resistance_is_read_per_variant() {
        let tech = "extract\n style ngspice variants (),(hrhc)\n variants ()\n resist (allm1)/metal1 125\n variants (hrhc)\n resist (allm1)/metal1 145\nend\n";
        assert_eq!(sheet_resistance(tech, "metal1", "()"), Some(0.125));
        assert_eq!(sheet_resistance(tech, "metal1", "(hrhc)"), Some(0.145));
        assert_eq!(sheet_resistance(tech, "metal2", "()"), None);
    }

    #[test]
    fn met1_resistance_is_sheet_resistance_times_squares() {
        let tech = std::fs::read_to_string(pdk_file("libs.tech/magic/sky130A.tech").unwrap()).unwrap();
        for (style, variant) in [("ngspice()", "()"), ("ngspice(hrhc)", "(hrhc)"), ("ngspice(lrlc)", "(lrlc)")] {
            let sheet = sheet_resistance(&tech, "metal1", variant).unwrap();
            let width = 0.14;
            let hand = sheet / width;
            let extracted = per_micron("met1", width, style).unwrap().ohms;
            assert!(((extracted - hand) / hand).abs() < 0.01, "{style}: Magic {extracted} ohm/um, sheet {sheet} ohm/sq over {width} um gives {hand}");
        }
    }
}
