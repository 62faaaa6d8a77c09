use std::path::{Path, PathBuf};

use crate::common::cases::Driver;
use crate::common::template::{load, render};

// settling band, share of supply
pub const SETTLE_SHARE: f64 = 0.01;

#[derive(Clone, Debug)]
pub enum Models {
    // combined kit library (run)
    Lib { corner: String, temp: f64 },
    // signoff corner header (bench)
    Header(PathBuf),
}

#[derive(Clone, Debug)]
pub struct Setup {
    pub corner: String,
    pub vdd: f64,
    pub style: String,
    pub models: Models,
}

impl Setup {
    // the kit's combined library at a named corner
    pub fn kit(name: &str) -> Result<Setup, String> {
        let corner = crate::simulate::corner::corner(name)?;
        Ok(Setup { corner: name.to_string(), vdd: corner.vdd, style: corner.style.clone(), models: Models::Lib { corner: name.to_string(), temp: corner.temp } })
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

// The ramp is given many inner points so that ngspice keeps a fine step while the input moves and
// a coarse one after.
pub const RAMP_POINTS: usize = 50;

pub fn pdk_root() -> Result<PathBuf, String> {
    std::env::var("PDK_ROOT").map(PathBuf::from).map_err(|_| "PDK_ROOT is not set".to_string())
}

pub fn cells_path() -> Result<PathBuf, String> {
    let path = pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    if !path.exists() {
        return Err(format!("{}: not found", path.display()));
    }
    Ok(path)
}

pub fn models_text(setup: &Setup) -> Result<String, String> {
    match &setup.models {
        Models::Lib { corner, temp } => {
            let lib = pdk_root()?.join(COMBINED_LIBRARY);
            Ok(format!("{}\n.temp {temp}", library_section(&lib, COMBINED_LIBRARY, corner)?))
        }
        Models::Header(path) => {
            if !path.exists() {
                return Err(format!("{}: not found", path.display()));
            }
            Ok(format!(".include {}", path.display()))
        }
    }
}

pub const COMBINED_LIBRARY: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

// ngspice's `.lib FILE SECTION` reads the files of every section of the kit's library (4.2 s of
// CPU a deck against 0.3 s for one section), so the named section is written into the deck in its
// place, each include made absolute against the library's folder.
pub fn library_section(library: &Path, name: &str, section: &str) -> Result<String, String> {
    let origin = library.display().to_string();
    let text = std::fs::read_to_string(library).map_err(|e| format!("{origin}: {e}"))?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let card = |line: &str| line.split_whitespace().next().map(str::to_ascii_lowercase);
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(section)
        })
        .ok_or_else(|| format!("{origin}: no section {section}"))?;
    let label = lines[start].split_whitespace().nth(1).unwrap_or(section);
    let mut body = vec![format!("* models: section {label} of {name}, written in place of its .lib card")];
    for (offset, line) in lines[start + 1..].iter().enumerate() {
        let number = start + offset + 2;
        match card(line).as_deref() {
            Some(".endl") => return Ok(body.join("\n")),
            Some(".lib") => return Err(format!("{origin}:{number}: .lib card inside section {label}, which is not closed or holds another library")),
            Some(".include") | Some(".inc") => {
                let path = crate::simulate::cache::included_path(line).filter(|p| !p.is_empty()).ok_or_else(|| format!("{origin}:{number}: include without a file"))?;
                let full = folder.join(path);
                if !full.is_file() {
                    return Err(format!("{origin}:{number}: {} not found", full.display()));
                }
                body.push(format!(".include \"{}\"", full.display()));
            }
            _ => body.push(line.to_string()),
        }
    }
    Err(format!("{origin}: section {label} has no .endl"))
}

pub fn cell_pins(cells: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(cells).map_err(|e| format!("{}: {e}", cells.display()))?;
    let prefix = format!(".subckt {cell} ");
    text.lines()
        .find(|l| l.to_ascii_lowercase().starts_with(&prefix.to_ascii_lowercase()))
        .map(|l| l.split_whitespace().skip(2).map(str::to_string).collect())
        .ok_or_else(|| format!("{}: no subcircuit {cell}", cells.display()))
}

pub fn instance_pins(pins: &[String], driver: &Driver, input: &str, output: &str) -> Result<String, String> {
    pins.iter()
        .map(|pin| {
            let name = pin.as_str();
            if name == driver.input {
                Ok(input.to_string())
            } else if name == driver.output {
                Ok(output.to_string())
            } else if matches!(name, "VPWR" | "VPB") || driver.high.iter().any(|p| p == name) {
                Ok("vpwr".to_string())
            } else if matches!(name, "VGND" | "VNB") || driver.low.iter().any(|p| p == name) {
                Ok("0".to_string())
            } else {
                Err(format!("{}: pin {name} has no level", driver.cell))
            }
        })
        .collect::<Result<Vec<_>, _>>()
        .map(|v| v.join(" "))
}

pub fn input_edge(driver: &Driver, edge: Edge) -> Edge {
    match (driver.inverting, edge) {
        (false, e) => e,
        (true, Edge::Rise) => Edge::Fall,
        (true, Edge::Fall) => Edge::Rise,
    }
}

// full swing from 20-80% slew
pub fn ramp_time(slew: f64) -> f64 {
    slew / 0.6
}

pub fn ramp(vdd: f64, edge: Edge, start: f64, slew: f64) -> String {
    let (from, to) = match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let span = ramp_time(slew);
    let mut points = vec![format!("0 {from}"), format!("{start:e} {from}")];
    for k in 1..=RAMP_POINTS {
        let share = k as f64 / RAMP_POINTS as f64;
        points.push(format!("{:e} {}", start + share * span, from + share * (to - from)));
    }
    points.join(" ")
}

pub fn sense(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

pub struct WireNet {
    pub tag: String,
    pub route: String,
    // drv_TAG, far_TAG, quiet_TAG, open ends
    pub route_nodes: Vec<String>,
    pub load: f64,
    pub slew: f64,
}

// quiet neighbours at 0 V
fn quiet_source(tag: &str, route_nodes: &[String]) -> String {
    let quiet = format!("quiet_{tag}");
    if route_nodes.contains(&quiet) { format!("v{tag}_quiet {quiet} 0 0") } else { "* no quiet neighbours".to_string() }
}

pub const EDGE_START: f64 = 20e-12;

// Each far-end edge is its own transient. The pins follow the kit's port order even where
// `netlist` holds the driver's extraction from layout.
pub fn wire_deck(setup: &Setup, driver: &Driver, netlist: &Path, nets: &[WireNet], routes: &str, window: f64, title: &str) -> Result<(String, Vec<String>), String> {
    let pins = cell_pins(&cells_path()?, &driver.cell)?;
    let vdd = setup.vdd;
    let longest_ramp = nets.iter().map(|n| ramp_time(n.slew)).fold(0.0, f64::max);
    let stop = EDGE_START + longest_ramp + window;
    let step = window / 2000.0;

    // nets
    let mut net_text = String::new();
    let mut saves = Vec::new();
    for net in nets {
        let tag = &net.tag;
        let pins = instance_pins(&pins, driver, &format!("in_{tag}"), &format!("drv_{tag}"))?;
        net_text.push_str(&render(
            load("net.sp")?,
            "net.sp",
            &[
                ("net", tag.clone()),
                ("ramp", ramp(vdd, input_edge(driver, Edge::Rise), EDGE_START, net.slew)),
                ("pins", pins),
                ("cell", driver.cell.clone()),
                ("route", net.route.clone()),
                ("route_nodes", net.route_nodes.join(" ")),
                ("quiet", quiet_source(tag, &net.route_nodes)),
                ("load", format!("{:e}", net.load)),
            ],
        )?);
        saves.push(format!("v(in_{tag}) v(drv_{tag}) v(far_{tag})"));
    }

    // one transient an edge
    let mut expected = Vec::new();
    let mut edges = String::new();
    for edge in Edge::BOTH {
        let mut alters = Vec::new();
        let mut measures = String::new();
        let (first, second) = match edge {
            Edge::Rise => (0.2 * vdd, 0.8 * vdd),
            Edge::Fall => (0.8 * vdd, 0.2 * vdd),
        };
        for net in nets {
            let tag = &net.tag;
            let input = input_edge(driver, edge);
            alters.push(format!("alter @v{tag}[pwl] = [ {} ]", ramp(vdd, input, EDGE_START, net.slew)));
            measures.push_str(&render(
                load("measure.sp")?,
                "measure.sp",
                &[
                    ("edge", edge.name().to_string()),
                    ("net", tag.clone()),
                    ("half", format!("{}", 0.5 * vdd)),
                    ("input_sense", sense(input).to_string()),
                    ("sense", sense(edge).to_string()),
                    ("first", format!("{first}")),
                    ("second", format!("{second}")),
                    // Settle one step early because ngspice cannot find a value at the very last
                    // time point.
                    ("settle", format!("{:e}", stop - step)),
                ],
            )?);
            for quantity in ["delay", "slew", "wire", "end"] {
                expected.push(format!("{quantity}_{}_{tag}", edge.name()));
            }
        }
        edges.push_str(&render(
            load("edge.sp")?,
            "edge.sp",
            &[
                ("edge", edge.name().to_string()),
                ("alters", alters.join("\n")),
                ("step", format!("{step:e}")),
                ("stop", format!("{stop:e}")),
                ("measures", measures.trim_end().to_string()),
            ],
        )?);
    }

    let deck = render(
        load("wire.sp")?,
        "wire.sp",
        &[
            ("title", title.to_string()),
            ("models", models_text(setup)?),
            ("cells", netlist.display().to_string()),
            ("vdd", format!("{vdd}")),
            ("routes", routes.to_string()),
            ("nets", net_text),
            ("saves", saves.join(" ")),
            ("edges", edges.trim_end().to_string()),
        ],
    )?;
    Ok((deck, expected))
}

// driver resistance loads
pub const SMALL_LOAD: f64 = 20e-15;
pub const LARGE_LOAD: f64 = 120e-15;
const DRIVER_SLEW: f64 = 50e-12;
const DRIVER_WINDOW: f64 = 3e-9;

pub fn driver_deck(setup: &Setup, driver: &Driver, netlist: &Path) -> Result<(String, Vec<String>), String> {
    let pins = cell_pins(&cells_path()?, &driver.cell)?;
    let vdd = setup.vdd;
    let stop = EDGE_START + ramp_time(DRIVER_SLEW) + DRIVER_WINDOW;
    let mut edges = String::new();
    let mut expected = Vec::new();
    for edge in Edge::BOTH {
        let input = input_edge(driver, edge);
        let mut measures = Vec::new();
        for size in ["small", "large"] {
            let name = format!("{}_{size}", edge.name());
            measures.push(format!(
                "meas tran {name} trig v(in) val={half} {} =1 targ v(out_{size}) val={half} {}=1",
                sense(input),
                sense(edge),
                half = 0.5 * vdd
            ).replace(" =1", "=1"));
            expected.push(name);
        }
        edges.push_str(&render(
            load("edge.sp")?,
            "edge.sp",
            &[
                ("edge", edge.name().to_string()),
                ("alters", format!("alter @vin[pwl] = [ {} ]", ramp(vdd, input, EDGE_START, DRIVER_SLEW))),
                ("step", format!("{:e}", DRIVER_WINDOW / 2000.0)),
                ("stop", format!("{stop:e}")),
                ("measures", measures.join("\n")),
            ],
        )?);
    }
    let deck = render(
        load("driver.sp")?,
        "driver.sp",
        &[
            ("cell", driver.cell.clone()),
            ("models", models_text(setup)?),
            ("cells", netlist.display().to_string()),
            ("vdd", format!("{vdd}")),
            ("ramp", ramp(vdd, input_edge(driver, Edge::Rise), EDGE_START, DRIVER_SLEW)),
            ("pins_small", instance_pins(&pins, driver, "in", "out_small")?),
            ("small", format!("{SMALL_LOAD:e}")),
            ("pins_large", instance_pins(&pins, driver, "in", "out_large")?),
            ("large", format!("{LARGE_LOAD:e}")),
            ("edges", edges.trim_end().to_string()),
        ],
    )?;
    Ok((deck, expected))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter() -> Driver {
        Driver { cell: "sky130_fd_sc_hd__inv_2".into(), input: "A".into(), output: "Y".into(), inverting: true, high: vec![], low: vec![] }
    }

    #[test]
    fn ramp_has_the_slew_between_20_and_80_percent() {
        let text = ramp(1.0, Edge::Rise, 0.0, 60e-12);
        let points: Vec<f64> = text.split_whitespace().map(|v| v.parse().unwrap()).collect();
        let (time, level): (Vec<f64>, Vec<f64>) = points.chunks(2).map(|p| (p[0], p[1])).unzip();
        let at = |v: f64| {
            let k = level.iter().position(|&l| l >= v - 1e-12).unwrap();
            time[k - 1] + (v - level[k - 1]) / (level[k] - level[k - 1]) * (time[k] - time[k - 1])
        };
        assert!(((at(0.8) - at(0.2)) - 60e-12).abs() < 1e-18);
        assert_eq!(level.len(), RAMP_POINTS + 2);
    }

    #[test]
    fn inverter_swaps_the_input_edge() {
        assert_eq!(input_edge(&inverter(), Edge::Rise), Edge::Fall);
        assert_eq!(input_edge(&inverter(), Edge::Fall), Edge::Rise);
    }

    #[test]
    fn pins_follow_the_kit_order() {
        let pins: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect();
        assert_eq!(instance_pins(&pins, &inverter(), "in", "out").unwrap(), "in 0 0 vpwr vpwr out");
        let mut odd = pins.clone();
        odd.push("S".into());
        assert!(instance_pins(&odd, &inverter(), "in", "out").unwrap_err().contains("pin S"));
    }

    #[test]
    fn decks_include_the_given_driver_netlist_and_not_the_kit_cells() {
        let setup = Setup { corner: "tt".into(), vdd: 1.8, style: "ngspice()".into(), models: Models::Header(cells_path().unwrap()) };
        let netlist = Path::new("build/drivers/ngspice/sky130_fd_sc_hd__inv_2.c.spice");
        let kit = format!(".include {}", cells_path().unwrap().display());
        let (driver, _) = driver_deck(&setup, &inverter(), netlist).unwrap();
        let net = WireNet { tag: "n0".into(), route: "r".into(), route_nodes: vec!["drv_n0".into(), "far_n0".into()], load: 1e-15, slew: 50e-12 };
        let (wire, _) = wire_deck(&setup, &inverter(), netlist, &[net], ".subckt r a b\nr1 a b 1\n.ends", 1e-9, "t").unwrap();
        for deck in [driver, wire] {
            let includes: Vec<&str> = deck.lines().filter(|l| l.starts_with(".include")).collect();
            // The kit's cell file stands in for the models header here, so it appears once, as the
            // models.
            assert_eq!(includes, [kit.as_str(), &format!(".include {}", netlist.display())], "{deck}");
        }
    }

    const SOLVER_DECK: &str = "tests/cases/decks/solver.sp";

    fn ladder(name: &str, sections: usize, ohms: f64, farads: f64) -> String {
        let mut text = format!(".subckt {name} drv far\n");
        for k in 0..sections {
            let from = if k == 0 { "drv".to_string() } else { format!("n{k}") };
            let to = if k + 1 == sections { "far".to_string() } else { format!("n{}", k + 1) };
            text += &format!("r{k} {from} {to} {:e}\nc{k} {to} 0 {:e}\n", ohms / sections as f64, farads / sections as f64);
        }
        text + ".ends\n"
    }

    // two ladders behind the kit's buf_8 at tt, as the bench writes them
    fn solver_deck() -> String {
        let driver = Driver { cell: "sky130_fd_sc_hd__buf_8".into(), input: "A".into(), output: "X".into(), inverting: false, high: vec![], low: vec![] };
        let nets = [
            WireNet { tag: "n0".into(), route: "solver_long".into(), route_nodes: vec!["drv_n0".into(), "far_n0".into()], load: 10e-15, slew: 80e-12 },
            WireNet { tag: "n1".into(), route: "solver_short".into(), route_nodes: vec!["drv_n1".into(), "far_n1".into()], load: 5e-15, slew: 40e-12 },
        ];
        let routes = ladder("solver_long", 16, 1786.0, 260e-15) + &ladder("solver_short", 4, 180.0, 30e-15);
        let title = format!("solver comparison, written by wire_deck in the test committed_solver_deck_is_what_wire_deck_writes ({SOLVER_DECK})");
        let (deck, _) = wire_deck(&Setup::kit("tt").unwrap(), &driver, &cells_path().unwrap(), &nets, &routes, 2e-9, &title).unwrap();
        deck.replace(&pdk_root().unwrap().display().to_string(), "$PDK_ROOT")
    }

    #[test]
    fn committed_solver_deck_is_what_wire_deck_writes() {
        assert_eq!(std::fs::read_to_string(SOLVER_DECK).unwrap(), solver_deck());
    }

    // the committed deck with this machine's kit
    fn solver_deck_here() -> String {
        std::fs::read_to_string(SOLVER_DECK).unwrap().replace("$PDK_ROOT", &pdk_root().unwrap().display().to_string())
    }

    fn solver_measures() -> Vec<String> {
        let names = ["n0", "n1"].iter().flat_map(|net| Edge::BOTH.into_iter().flat_map(move |edge| ["delay", "slew", "wire", "end"].map(|q| format!("{q}_{}_{net}", edge.name()))));
        names.collect()
    }

    // Second simulation of every measure with ngspice's default sparse solver.
    #[test]
    fn klu_and_sparse_give_the_same_measures() {
        let deck = solver_deck_here();
        let options = deck.lines().find(|l| l.starts_with(".options")).unwrap();
        assert!(options.split_whitespace().any(|w| w == "klu"), "{options}");
        let sparse = deck.replace(options, &options.replace(" klu", ""));
        let folder = std::env::temp_dir().join(format!("oxbow-solver-{}", std::process::id()));
        let expected = solver_measures();
        let with_klu = crate::simulate::ngspice::run(&deck, &folder.join("klu"), &expected).unwrap();
        let without = crate::simulate::ngspice::run(&sparse, &folder.join("sparse"), &expected).unwrap();
        assert!(std::fs::read_to_string(folder.join("klu/ngspice.log")).unwrap().contains("Using KLU as Direct Linear Solver"));
        assert!(std::fs::read_to_string(folder.join("sparse/ngspice.log")).unwrap().contains("Using SPARSE 1.3 as Direct Linear Solver"));
        assert_eq!(with_klu.len(), 16);
        for name in &expected {
            let (a, b) = (with_klu[name], without[name]);
            assert!((a - b).abs() <= 1e-6 * b.abs(), "{name}: klu {a:e}, sparse {b:e}");
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    fn scratch_library(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("oxbow-library-{name}-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("models")).unwrap();
        std::fs::write(folder.join("models/a.spice"), "* a\n").unwrap();
        std::fs::write(folder.join("lib.spice"), text).unwrap();
        folder.join("lib.spice")
    }

    #[test]
    fn section_is_written_with_absolute_includes() {
        let lib = pdk_root().unwrap().join(COMBINED_LIBRARY);
        let text = library_section(&lib, COMBINED_LIBRARY, "tt").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "* models: section tt of sky130A/libs.tech/combined/sky130.lib.spice, written in place of its .lib card");
        let includes: Vec<&str> = lines.iter().filter(|l| l.starts_with(".include")).copied().collect();
        assert_eq!(includes.len(), 13, "{text}");
        for line in &includes {
            let path = Path::new(line.trim_start_matches(".include ").trim_matches('"'));
            assert!(path.is_absolute() && path.is_file(), "{line}");
        }
        assert!(lines.contains(&".param mismatch_factor=1") && text.contains("parameters_fet_tt.spice") && !text.contains("parameters_fet_ss.spice"));
        assert!(!lines.iter().any(|l| l.starts_with(".lib") || l.starts_with(".endl")));
        // ngspice takes section names in any case
        assert_eq!(library_section(&lib, COMBINED_LIBRARY, "TT").unwrap(), text);
    }

    #[test]
    fn quoted_and_bare_includes_are_written_quoted() {
        let lib = scratch_library("quoted", ".lib tt\n.include \"models/a.spice\"\n.inc models/a.spice\n.endl tt\n");
        let text = library_section(&lib, "lib.spice", "tt").unwrap();
        let file = lib.parent().unwrap().join("models/a.spice");
        let line = format!(".include \"{}\"", file.display());
        assert_eq!(text.lines().skip(1).collect::<Vec<_>>(), [line.as_str(), line.as_str()]);
        std::fs::remove_dir_all(lib.parent().unwrap()).ok();
    }

    #[test]
    fn missing_unclosed_or_nested_section_fails() {
        let lib = pdk_root().unwrap().join(COMBINED_LIBRARY);
        assert!(library_section(&lib, COMBINED_LIBRARY, "nokit").unwrap_err().ends_with("sky130.lib.spice: no section nokit"));
        for (name, text, expected) in [
            ("unclosed", ".lib tt\n.include models/a.spice\n.lib ss\n.include models/a.spice\n.endl ss\n", "lib.spice:3: .lib card inside section tt"),
            ("end", ".lib tt\n.include models/a.spice\n", "lib.spice: section tt has no .endl"),
            ("nested", ".lib tt\n.lib other.spice tt\n.endl tt\n", "lib.spice:2: .lib card inside section tt"),
            ("absent", ".lib tt\n.include models/b.spice\n.endl tt\n", "b.spice not found"),
            ("bare", ".lib tt\n.include\n.endl tt\n", "lib.spice:2: include without a file"),
        ] {
            let scratch = scratch_library(name, text);
            let error = library_section(&scratch, "lib.spice", "tt").unwrap_err();
            assert!(error.contains(expected), "{name}: {error}");
            std::fs::remove_dir_all(scratch.parent().unwrap()).ok();
        }
        assert!(library_section(Path::new("build/nokit/lib.spice"), "lib.spice", "tt").unwrap_err().contains("nokit/lib.spice"));
    }

    // Second simulation of the written section with ngspice's own .lib card.
    #[test]
    fn section_and_lib_card_give_the_same_measures() {
        let root = pdk_root().unwrap().display().to_string();
        let deck = solver_deck_here();
        let start = deck.find("* models: section tt").unwrap();
        let end = deck.find(".temp 25").unwrap();
        let card = deck.replace(&deck[start..end], &format!(".lib {root}/{COMBINED_LIBRARY} tt\n"));
        let folder = std::env::temp_dir().join(format!("oxbow-section-{}", std::process::id()));
        let expected = solver_measures();
        let written = crate::simulate::ngspice::run(&deck, &folder.join("section"), &expected).unwrap();
        let library = crate::simulate::ngspice::run(&card, &folder.join("card"), &expected).unwrap();
        assert_eq!(written.len(), 16);
        for name in &expected {
            assert_eq!(written[name], library[name], "{name}");
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn unknown_cell_fails() {
        let cells = cells_path().unwrap();
        assert!(cell_pins(&cells, "nokit__inv_2").unwrap_err().contains("nokit__inv_2"));
    }
}
