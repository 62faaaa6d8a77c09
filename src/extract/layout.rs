use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::common::cases::{Case, CaseTable, Class};
use crate::{extract::magic, common::output, extract::techfile};

// bus lines, bottom to top
pub const LINES: [&str; 5] = ["quiet1", "quiet2", "victim", "quiet3", "quiet4"];

// file units, 0.005 um each
const UNITS_PER_UM: f64 = 200.0;

// crossed met1 lines
const CROSS_WIDTH: i64 = 28;
const CROSS_OVERHANG: i64 = 200;

// An m2c box in Magic holds one 0.15 um via1 cut with its enclosure. These are
// the least box, gap between boxes and metal past a box on both sides in one
// direction that the kit's drc(full) passes.
const VIA: i64 = 52;
const VIA_GAP: i64 = 12;
const VIA_SURROUND: i64 = 6;
const VIA_CONTACT: &str = "m2c";

// half via column in x
const HALF_COLUMN: i64 = VIA / 2 + VIA_SURROUND;

// met1.2 and met2.2 spacing
const SPACING: i64 = 28;

// met1.1 width and met1.6 area
const WIDTH: i64 = 28;
const AREA: i64 = 3320;

// tile rows a side
const FILL_ROWS: usize = 2;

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

fn required(case: &Case, field: &str, value: Option<f64>) -> Result<f64, String> {
    value.ok_or_else(|| format!("case {}: {field} is missing; a {} needs one", case.name, case.class))
}

fn header() -> String {
    String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
}

fn footer() -> &'static str {
    "<< properties >>\nstring generator oxbow-reduce\n<< end >>\n"
}

fn port(layer: &str, [x0, y0, x1, y1]: [i64; 4], name: &str, number: usize) -> String {
    format!("flabel {layer} s {x0} {y0} {x1} {y1} 0 FreeSans 16 0 0 0 {name}\nport {number} nsew signal input\n")
}

fn plain(layer: &str, [x0, y0, x1, y1]: [i64; 4], name: &str) -> String {
    format!("rlabel {layer} s {x0} {y0} {x1} {y1} 0 {name}\n")
}

// The far end gets a plain label because a second port on one net crashes
// extresist.
fn far(layer: &str, rect: [i64; 4], name: &str) -> String {
    plain(layer, rect, &format!("{name}_far"))
}

fn rects(layer: &str, boxes: &[[i64; 4]]) -> String {
    let mut text = format!("<< {layer} >>\n");
    for [x0, y0, x1, y1] in boxes {
        text += &format!("rect {x0} {y0} {x1} {y1}\n");
    }
    text
}

pub fn layout(case: &Case) -> Result<String, String> {
    match case.class() {
        Class::Bus => bus(case),
        Class::Crossing => crossing(case),
        Class::ViaChain => via_chain(case),
        Class::Fill => fill(case),
        Class::Ladder => Err(format!("case {}: class {} has no generated layout", case.name, case.class)),
    }
}

struct Bus {
    layer: &'static str,
    width: i64,
    spacing: i64,
    length: i64,
}

fn bus_geometry(case: &Case) -> Result<Bus, String> {
    if case.class() != Class::Bus {
        return Err(format!("case {}: class {} is not a bus", case.name, case.class));
    }
    let layer = match case.layer.as_str() {
        "met1" => "metal1",
        "met2" => "metal2",
        other => return Err(format!("case {}: layer {other} is not drawn for a bus (met1 or met2)", case.name)),
    };
    let spacing_um = required(case, "spacing_um", case.spacing_um)?;
    let width = units(case, "width_um", case.width_um)?;
    let spacing = units(case, "spacing_um", spacing_um)?;
    let length = units(case, "length_um", case.length_um)?;
    if length < 2 * width {
        return Err(format!("case {}: length_um = {} is shorter than the two end labels of width_um = {}", case.name, case.length_um, case.width_um));
    }
    if 5 * width + 4 * spacing > i32::MAX as i64 {
        return Err(format!("case {}: width_um and spacing_um make the bus too tall", case.name));
    }
    Ok(Bus { layer, width, spacing, length })
}

impl Bus {
    fn bottom(&self, row: usize) -> i64 {
        row as i64 * (self.width + self.spacing)
    }
}

pub fn bus(case: &Case) -> Result<String, String> {
    let bus = bus_geometry(case)?;
    let (w, length) = (bus.width, bus.length);
    let lines: Vec<[i64; 4]> = (0..LINES.len()).map(|row| [0, bus.bottom(row), length, bus.bottom(row) + w]).collect();
    let mut text = header() + &rects(bus.layer, &lines);
    text += "<< labels >>\n";
    for (row, name) in LINES.iter().enumerate() {
        let (y0, y1) = (bus.bottom(row), bus.bottom(row) + w);
        text += &port(bus.layer, [0, y0, w, y1], name, row + 1);
        text += &far(bus.layer, [length - w, y0, length, y1], name);
    }
    Ok(text + footer())
}

struct Crossing {
    width: i64,
    length: i64,
    // left edges of crossed lines
    lines: Vec<i64>,
}

// one line a whole pitch
fn crossing_geometry(case: &Case) -> Result<Crossing, String> {
    if case.class() != Class::Crossing {
        return Err(format!("case {}: class {} is not a crossing", case.name, case.class));
    }
    if case.layer != "met2" {
        return Err(format!("case {}: layer {} is not drawn for a crossing victim (met2)", case.name, case.layer));
    }
    let width = units(case, "width_um", case.width_um)?;
    let length = units(case, "length_um", case.length_um)?;
    let pitch_um = required(case, "pitch_um", case.pitch_um)?;
    let pitch = units(case, "pitch_um", pitch_um)?;
    if length < 2 * width {
        return Err(format!("case {}: length_um = {} is shorter than the two end labels of width_um = {}", case.name, case.length_um, case.width_um));
    }
    if pitch % 2 != 0 {
        return Err(format!("case {}: pitch_um = {pitch_um} puts the crossed lines' centres off the 0.005 um grid; it must be a whole number of 0.01 um", case.name));
    }
    if pitch < CROSS_WIDTH + SPACING {
        return Err(format!("case {}: pitch_um = {pitch_um} is below 0.28 um, the 0.14 um crossed lines at 0.14 um spacing", case.name));
    }
    if pitch > length {
        return Err(format!("case {}: pitch_um = {pitch_um} is longer than length_um = {}, so no line crosses", case.name, case.length_um));
    }
    if width + 2 * CROSS_OVERHANG > i32::MAX as i64 {
        return Err(format!("case {}: width_um = {} makes the crossed lines too long", case.name, case.width_um));
    }
    let lines = (0..length / pitch).map(|k| k * pitch + pitch / 2 - CROSS_WIDTH / 2).collect();
    Ok(Crossing { width, length, lines })
}

pub fn crossing(case: &Case) -> Result<String, String> {
    let crossing = crossing_geometry(case)?;
    let (w, length) = (crossing.width, crossing.length);
    let (bottom, top) = (-CROSS_OVERHANG, w + CROSS_OVERHANG);
    let crossed: Vec<[i64; 4]> = crossing.lines.iter().map(|&x| [x, bottom, x + CROSS_WIDTH, top]).collect();
    let mut text = header() + &rects("metal1", &crossed) + &rects("metal2", &[[0, 0, length, w]]);
    text += "<< labels >>\n";
    text += &port("metal2", [0, 0, w, w], "victim", 1);
    text += &far("metal2", [length - w, 0, length, w], "victim");
    for (k, &x) in crossing.lines.iter().enumerate() {
        let name = format!("cross{}", k + 1);
        text += &port("metal1", [x, bottom, x + CROSS_WIDTH, bottom + CROSS_WIDTH], &name, k + 2);
        text += &far("metal1", [x, top - CROSS_WIDTH, x + CROSS_WIDTH, top], &name);
    }
    Ok(text + footer())
}

struct Chain {
    width: i64,
    length: i64,
    // contact centre of each change
    changes: Vec<i64>,
    // contact y spans, bottom up
    contacts: Vec<(i64, i64)>,
    // metal y span around contacts
    column: (i64, i64),
}

fn chain_geometry(case: &Case) -> Result<Chain, String> {
    if case.class() != Class::ViaChain {
        return Err(format!("case {}: class {} is not a via chain", case.name, case.class));
    }
    if case.layer != "met1" {
        return Err(format!("case {}: layer {} is not where a via chain starts (met1)", case.name, case.layer));
    }
    let width = units(case, "width_um", case.width_um)?;
    let length = units(case, "length_um", case.length_um)?;
    let pitch_um = required(case, "pitch_um", case.pitch_um)?;
    let pitch = units(case, "pitch_um", pitch_um)?;
    let vias = match case.vias {
        Some(vias @ (1 | 2)) => vias as i64,
        Some(other) => return Err(format!("case {}: vias = {other}; a via chain has 1 or 2 vias a change", case.name)),
        None => return Err(format!("case {}: vias is missing; a via_chain needs one", case.name)),
    };
    if width > i32::MAX as i64 / 2 {
        return Err(format!("case {}: width_um = {} is too wide to draw", case.name, case.width_um));
    }
    if pitch < 2 * HALF_COLUMN + SPACING {
        return Err(format!("case {}: pitch_um = {pitch_um} puts the 0.32 um via columns less than 0.14 um apart", case.name));
    }
    if pitch < HALF_COLUMN + width {
        return Err(format!("case {}: pitch_um = {pitch_um} puts the first via column over the port label of width_um = {}", case.name, case.width_um));
    }
    let changes: Vec<i64> = (1..).map(|k| k * pitch).take_while(|&x| x < length).collect();
    match changes.last() {
        None => return Err(format!("case {}: pitch_um = {pitch_um} is not shorter than length_um = {}, so the chain has no via", case.name, case.length_um)),
        Some(&last) if last + HALF_COLUMN > length - width => {
            return Err(format!("case {}: the via column at {} um reaches the far label; pitch_um = {pitch_um} does not fit length_um = {}", case.name, last as f64 / UNITS_PER_UM, case.length_um));
        }
        Some(_) => {}
    }
    let stack = vias * VIA + (vias - 1) * VIA_GAP;
    let low = (width - stack).div_euclid(2);
    let contacts = (0..vias).map(|k| (low + k * (VIA + VIA_GAP), low + k * (VIA + VIA_GAP) + VIA)).collect();
    Ok(Chain { width, length, changes, contacts, column: (low.min(0), (low + stack).max(width)) })
}

impl Chain {
    fn layer_at(&self, x: i64) -> &'static str {
        if self.changes.iter().any(|&c| (c - HALF_COLUMN..c + HALF_COLUMN).contains(&x)) {
            return "metal1";
        }
        if self.changes.iter().filter(|&&c| c <= x).count() % 2 == 0 { "metal1" } else { "metal2" }
    }

    fn last_layer(&self) -> &'static str {
        if self.changes.len() % 2 == 0 { "metal1" } else { "metal2" }
    }

    // metal1 wire, then metal2 wire
    fn segments(&self) -> [Vec<[i64; 4]>; 2] {
        let starts = std::iter::once(0).chain(self.changes.iter().map(|c| c + HALF_COLUMN));
        let ends = self.changes.iter().map(|c| c - HALF_COLUMN).chain(std::iter::once(self.length));
        let mut segments = [Vec::new(), Vec::new()];
        for (k, (x0, x1)) in starts.zip(ends).enumerate() {
            segments[k % 2].push([x0, 0, x1, self.width]);
        }
        segments
    }

    fn column(&self, c: i64) -> Vec<[i64; 4]> {
        let (bottom, top) = self.column;
        let (left, right) = (c - VIA / 2, c + VIA / 2);
        let mut boxes = vec![[c - HALF_COLUMN, bottom, left, top]];
        let mut y = bottom;
        for &(y0, y1) in &self.contacts {
            if y0 > y {
                boxes.push([left, y, right, y0]);
            }
            y = y1;
        }
        if top > y {
            boxes.push([left, y, right, top]);
        }
        boxes.push([right, bottom, c + HALF_COLUMN, top]);
        boxes
    }
}

pub fn via_chain(case: &Case) -> Result<String, String> {
    let chain = chain_geometry(case)?;
    let (w, length) = (chain.width, chain.length);
    let [met1, met2] = chain.segments();
    let columns: Vec<[i64; 4]> = chain.changes.iter().flat_map(|&c| chain.column(c)).collect();
    let contacts: Vec<[i64; 4]> = chain.changes.iter().flat_map(|&c| chain.contacts.iter().map(move |&(y0, y1)| [c - VIA / 2, y0, c + VIA / 2, y1])).collect();
    let mut text = header();
    text += &rects("metal1", &[met1, columns.clone()].concat());
    text += &rects("via1", &contacts);
    text += &rects("metal2", &[met2, columns].concat());
    text += "<< labels >>\n";
    text += &port("metal1", [0, 0, w, w], "victim", 1);
    text += &far(chain.last_layer(), [length - w, 0, length, w], "victim");
    Ok(text + footer())
}

struct Fill {
    width: i64,
    length: i64,
    tile: i64,
    pitch: i64,
    gap: i64,
    sides: usize,
    columns: i64,
}

fn fill_geometry(case: &Case) -> Result<Fill, String> {
    if case.class() != Class::Fill {
        return Err(format!("case {}: class {} is not a fill case", case.name, case.class));
    }
    if case.layer != "met1" {
        return Err(format!("case {}: layer {} is not drawn for a fill victim (met1)", case.name, case.layer));
    }
    let width = units(case, "width_um", case.width_um)?;
    let length = units(case, "length_um", case.length_um)?;
    let tile_um = required(case, "tile_um", case.tile_um)?;
    let tile = units(case, "tile_um", tile_um)?;
    let gap_um = required(case, "gap_um", case.gap_um)?;
    let gap = units(case, "gap_um", gap_um)?;
    let density = required(case, "density", case.density)?;
    if !(density > 0.0 && density < 1.0) {
        return Err(format!("case {}: density = {density} must lie above 0 and below 1", case.name));
    }
    let sides = match case.sides {
        Some(sides @ (1 | 2)) => sides as usize,
        Some(other) => return Err(format!("case {}: sides = {other}; a fill case has tiles on 1 or 2 sides", case.name)),
        None => return Err(format!("case {}: sides is missing; a fill needs one", case.name)),
    };

    if length < 2 * width {
        return Err(format!("case {}: length_um = {} is shorter than the two end labels of width_um = {}", case.name, case.length_um, case.width_um));
    }
    if tile < WIDTH {
        return Err(format!("case {}: tile_um = {tile_um} is below the 0.14 um least width of met1", case.name));
    }
    if tile * tile < AREA {
        return Err(format!("case {}: tile_um = {tile_um} makes a tile of {:.4} um^2, below the 0.083 um^2 least area of met1", case.name, tile_um * tile_um));
    }
    if gap < SPACING {
        return Err(format!("case {}: gap_um = {gap_um} is below the 0.14 um spacing of met1", case.name));
    }
    if tile > length {
        return Err(format!("case {}: tile_um = {tile_um} is longer than length_um = {}, so no tile fits", case.name, case.length_um));
    }
    let pitch = (tile as f64 / density.sqrt()).round();
    if (width + gap + tile) as f64 + (FILL_ROWS - 1) as f64 * pitch > i32::MAX as f64 {
        return Err(format!("case {}: tile_um, gap_um and density make the fill too tall", case.name));
    }
    let pitch = pitch as i64;
    if pitch - tile < SPACING {
        let apart = (pitch - tile) as f64 / UNITS_PER_UM;
        return Err(format!(
            "case {}: density = {density} puts tiles of tile_um = {tile_um} at a pitch of {} um, {apart} um apart, below the 0.14 um spacing of met1",
            case.name,
            pitch as f64 / UNITS_PER_UM
        ));
    }
    let columns = (length - tile) / pitch + 1;
    Ok(Fill { width, length, tile, pitch, gap, sides, columns })
}

impl Fill {
    fn tiles(&self) -> Vec<[i64; 4]> {
        let mut tiles = Vec::new();
        for side in 0..self.sides {
            for row in 0..FILL_ROWS as i64 {
                let offset = self.gap + row * self.pitch;
                let (y0, y1) = if side == 0 { (self.width + offset, self.width + offset + self.tile) } else { (-offset - self.tile, -offset) };
                for column in 0..self.columns {
                    let x = column * self.pitch;
                    tiles.push([x, y0, x + self.tile, y1]);
                }
            }
        }
        tiles
    }
}

fn tile_label(index: usize) -> String {
    format!("fill_{}", index + 1)
}

// Each tile's plain label sits on its lower-left corner, so that Magic names the
// tile's node after it.
pub fn fill(case: &Case) -> Result<String, String> {
    let fill = fill_geometry(case)?;
    let (w, length) = (fill.width, fill.length);
    let tiles = fill.tiles();
    let mut text = header() + &rects("metal1", &[vec![[0, 0, length, w]], tiles.clone()].concat());
    text += "<< labels >>\n";
    text += &port("metal1", [0, 0, w, w], "victim", 1);
    text += &far("metal1", [length - w, 0, length, w], "victim");
    for (k, &[x0, y0, _, _]) in tiles.iter().enumerate() {
        text += &plain("metal1", [x0, y0, x0, y0], &tile_label(k));
    }
    Ok(text + footer())
}

#[cfg_attr(not(test), allow(dead_code))]
pub fn tiles(case: &Case) -> Result<Vec<(String, [f64; 4])>, String> {
    let um = |value: i64| value as f64 / UNITS_PER_UM;
    let tiles = fill_geometry(case)?.tiles();
    Ok(tiles.into_iter().enumerate().map(|(k, [x0, y0, x1, y1])| (tile_label(k), [um(x0), um(y0), um(x1), um(y1)])).collect())
}

pub fn generate(table: &CaseTable, root: &Path) -> Result<Vec<PathBuf>, String> {
    let layouts: Vec<(PathBuf, String)> = table
        .cases
        .iter()
        .filter(|case| case.class() != Class::Ladder)
        .map(|case| layout(case).map(|text| (root.join(&case.class).join(format!("{}.mag", case.name)), text)))
        .collect::<Result<_, _>>()?;
    for (path, text) in &layouts {
        output::write_atomic(path, text)?;
    }
    Ok(layouts.into_iter().map(|(path, _)| path).collect())
}

// port labels, victim first
pub fn nets(case: &Case) -> Result<Vec<String>, String> {
    match case.class() {
        Class::Bus => {
            bus_geometry(case)?;
            let others = LINES.iter().filter(|&&line| line != "victim");
            Ok(std::iter::once(&"victim").chain(others).map(|line| line.to_string()).collect())
        }
        Class::Crossing => {
            let crossing = crossing_geometry(case)?;
            Ok(std::iter::once("victim".to_string()).chain((1..=crossing.lines.len()).map(|k| format!("cross{k}"))).collect())
        }
        Class::ViaChain => chain_geometry(case).map(|_| vec!["victim".to_string()]),
        Class::Fill => fill_geometry(case).map(|_| vec!["victim".to_string()]),
        Class::Ladder => Err(format!("case {}: class {} has no generated layout", case.name, case.class)),
    }
}

// Box values are in internal units because the extraction script runs under
// `snap internal`.
pub fn breakpoints(case: &Case, sections: usize) -> Result<String, String> {
    let place = |length: i64| (1..sections).map(move |k| (k, (k as f64 * length as f64 / sections as f64).round() as i64));
    let label = |name: &str, k: usize, [x0, y0, x1, y1]: [i64; 4], layer: &str| format!("box values {x0} {y0} {x1} {y1}\nlabel {name}_{k} c {layer}\n");
    let mut text = String::new();
    match case.class() {
        Class::Bus => {
            let bus = bus_geometry(case)?;
            for (row, line) in LINES.iter().enumerate() {
                let y = bus.bottom(row);
                for (k, x) in place(bus.length) {
                    text += &label(line, k, [x, y, x + bus.width, y + bus.width], bus.layer);
                }
            }
        }
        Class::Crossing => {
            let crossing = crossing_geometry(case)?;
            for (k, x) in place(crossing.length) {
                text += &label("victim", k, [x, 0, x + crossing.width, crossing.width], "metal2");
            }
        }
        Class::ViaChain => {
            let chain = chain_geometry(case)?;
            for (k, x) in place(chain.length) {
                text += &label("victim", k, [x, 0, x + chain.width, chain.width], chain.layer_at(x));
            }
        }
        Class::Fill => {
            let fill = fill_geometry(case)?;
            for (k, x) in place(fill.length) {
                text += &label("victim", k, [x, 0, x + fill.width, fill.width], "metal1");
            }
        }
        Class::Ladder => return Err(format!("case {}: class {} has no generated layout", case.name, case.class)),
    }
    Ok(text)
}

// Magic puts a net's two rnodes at the lower-left corners of its port and far
// labels, so the length is taken between those corners. A via column counts as
// both metals over its full height, with current in one metal up to the
// contacts' centre line and in the other after it.
pub fn hand_resistance(case: &Case, net: &str, tech: &str, style: &str) -> Result<f64, String> {
    let names = nets(case)?;
    if !names.iter().any(|name| name == net) {
        return Err(format!("case {}: no net {net} in the layout; its nets are {}", case.name, names.join(", ")));
    }
    let sheet = |layer: &str| techfile::sheet_resistance(tech, layer, style);
    let squares = |length: i64, width: i64| length as f64 / width as f64;
    match case.class() {
        Class::Bus => {
            let bus = bus_geometry(case)?;
            Ok(sheet(bus.layer)? * squares(bus.length - bus.width, bus.width))
        }
        Class::Crossing => {
            let crossing = crossing_geometry(case)?;
            if net == "victim" {
                Ok(sheet("metal2")? * squares(crossing.length - crossing.width, crossing.width))
            } else {
                Ok(sheet("metal1")? * squares(crossing.width + 2 * CROSS_OVERHANG - CROSS_WIDTH, CROSS_WIDTH))
            }
        }
        Class::ViaChain => {
            let chain = chain_geometry(case)?;
            let end = chain.length - chain.width;
            let height = chain.column.1 - chain.column.0;
            let mut total = 0.0;
            for (layer, segments) in ["metal1", "metal2"].into_iter().zip(chain.segments()) {
                let wire: i64 = segments.iter().map(|&[x0, _, x1, _]| (x1.min(end) - x0).max(0)).sum();
                let columns = chain.changes.len() as f64 * squares(HALF_COLUMN, height);
                total += sheet(layer)? * (squares(wire, chain.width) + columns);
            }
            let contact = techfile::via_resistance(tech, VIA_CONTACT, style)?;
            Ok(total + chain.changes.len() as f64 * contact / chain.contacts.len() as f64)
        }
        Class::Fill => {
            let fill = fill_geometry(case)?;
            Ok(sheet("metal1")? * squares(fill.length - fill.width, fill.width))
        }
        Class::Ladder => Err(format!("case {}: class {} has no generated layout", case.name, case.class)),
    }
}

#[cfg_attr(not(test), allow(dead_code))]
fn tail(text: &str, lines: usize) -> String {
    let all: Vec<&str> = text.lines().collect();
    all[all.len().saturating_sub(lines)..].join("\n")
}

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
    use crate::common::cases;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
    }

    fn table() -> CaseTable {
        cases::load(&root().join("cases.toml")).unwrap()
    }

    const CLASSES: [Class; 4] = [Class::Bus, Class::Crossing, Class::ViaChain, Class::Fill];

    fn cases_of(table: &CaseTable, class: Class) -> Vec<&Case> {
        let found: Vec<&Case> = table.cases.iter().filter(|case| case.class() == class).collect();
        assert!(!found.is_empty(), "tests/cases/cases.toml lists no {class:?} case");
        found
    }

    fn bus_cases(table: &CaseTable) -> Vec<&Case> {
        cases_of(table, Class::Bus)
    }

    fn one_of(class: Class) -> Case {
        table().cases.into_iter().find(|case| case.class() == class).unwrap()
    }

    fn one_bus() -> Case {
        one_of(Class::Bus)
    }

    fn committed(case: &Case) -> PathBuf {
        root().join(&case.class).join(format!("{}.mag", case.name))
    }

    fn chain_case(pitch_um: f64, length_um: f64, vias: u32) -> Case {
        let mut case = one_of(Class::ViaChain);
        (case.width_um, case.pitch_um, case.length_um, case.vias) = (0.14, Some(pitch_um), length_um, Some(vias));
        case
    }

    fn crossing_case(pitch_um: f64, length_um: f64) -> Case {
        let mut case = one_of(Class::Crossing);
        (case.width_um, case.pitch_um, case.length_um) = (0.14, Some(pitch_um), length_um);
        case
    }

    fn fill_case(tile_um: f64, density: f64, sides: u32) -> Case {
        let mut case = one_of(Class::Fill);
        (case.width_um, case.length_um, case.gap_um) = (0.14, 20.0, Some(0.5));
        (case.tile_um, case.density, case.sides) = (Some(tile_um), Some(density), Some(sides));
        case
    }

    // Metal2 is set apart from metal1, unlike the kit, so that a mixed-up layer
    // shows.
    const TECH: &str = "extract\n style ngspice variants (),(hrhc)\n variants ()\n resist (allm1)/metal1 125\n resist (allm2)/metal2 100\n contact m2c 4500\nend\n";

    fn near(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-3
    }

    #[test]
    fn layout_committed_equals_regenerated() {
        let table = table();
        for class in CLASSES {
            let cases = cases_of(&table, class);
            for case in &cases {
                let path = committed(case);
                let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("case {}: {}: {e}; run `oxbow-reduce generate`", case.name, path.display()));
                assert!(text == layout(case).unwrap(), "case {}: {} differs from the generator's text; run `oxbow-reduce generate`", case.name, path.display());
            }
            for entry in std::fs::read_dir(root().join(&cases[0].class)).unwrap() {
                let path = entry.unwrap().path();
                let stem = path.file_stem().unwrap().to_string_lossy().to_string();
                if path.extension().is_some_and(|e| e == "mag") {
                    assert!(cases.iter().any(|case| case.name == stem), "{} belongs to no {} case", path.display(), cases[0].class);
                }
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
    fn layout_generate_writes_each_class_to_its_folder() {
        let table = table();
        let run = magic::run_folder("generate").unwrap();
        let written = generate(&table, &run).unwrap();
        let expected: Vec<PathBuf> = table.cases.iter().filter(|case| CLASSES.contains(&case.class())).map(|case| run.join(&case.class).join(format!("{}.mag", case.name))).collect();
        assert_eq!(written, expected);
        for folder in ["bus", "crossing", "via_chain", "fill"] {
            let count = written.iter().filter(|path| path.parent() == Some(&run.join(folder))).count();
            assert!(count > 0, "nothing written to {folder}");
            assert_eq!(std::fs::read_dir(run.join(folder)).unwrap().count(), count);
        }
        assert_eq!(std::fs::read_dir(&run).unwrap().count(), 4);
        std::fs::remove_dir_all(&run).ok();
    }

    #[test]
    fn layout_generate_of_a_bus_table_writes_only_bus_cases() {
        let mut table = table();
        table.cases.retain(|case| matches!(case.class(), Class::Bus | Class::Ladder));
        let run = magic::run_folder("generate-bus").unwrap();
        let written = generate(&table, &run).unwrap();
        let names: Vec<String> = bus_cases(&table).iter().map(|case| format!("{}.mag", case.name)).collect();
        assert_eq!(written, names.iter().map(|name| run.join("bus").join(name)).collect::<Vec<_>>());
        assert_eq!(std::fs::read_dir(run.join("bus")).unwrap().count(), names.len());
        assert_eq!(std::fs::read_dir(&run).unwrap().count(), 1);
        std::fs::remove_dir_all(&run).ok();
    }

    #[test]
    fn layout_geometry_of_one_crossing() {
        let mut case = crossing_case(20.0, 200.0);
        case.width_um = 0.28;
        let text = crossing(&case).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        // ten lines centred at 10, 30 .. 190 um, from 1 um below the victim to 1 um above
        assert_eq!(lines[..6], ["magic", "tech sky130A", "magscale 1 2", "timestamp 0", "<< metal1 >>", "rect 1986 -200 2014 256"]);
        assert_eq!(lines[14], "rect 37986 -200 38014 256");
        assert_eq!(lines[15..17], ["<< metal2 >>", "rect 0 0 40000 56"]);
        let at = lines.iter().position(|l| *l == "flabel metal2 s 0 0 56 56 0 FreeSans 16 0 0 0 victim").expect(&text);
        assert_eq!(lines[at + 1..at + 3], ["port 1 nsew signal input", "rlabel metal2 s 39944 0 40000 56 0 victim_far"]);
        let at = lines.iter().position(|l| *l == "flabel metal1 s 37986 -200 38014 -172 0 FreeSans 16 0 0 0 cross10").expect(&text);
        assert_eq!(lines[at + 1..at + 3], ["port 11 nsew signal input", "rlabel metal1 s 37986 228 38014 256 0 cross10_far"]);
        assert_eq!(text.matches("\nport ").count(), 11);
        assert!(text.ends_with("<< properties >>\nstring generator oxbow-reduce\n<< end >>\n"));
    }

    #[test]
    fn layout_crossing_count_is_whole_pitches() {
        for (length_um, count) in [(200.0, 10), (200.005, 10), (199.995, 9), (20.0, 1)] {
            let case = crossing_case(20.0, length_um);
            assert_eq!(nets(&case).unwrap().len(), count + 1, "{length_um} um");
            assert_eq!(crossing(&case).unwrap().matches("\nrect ").count(), count + 1, "{length_um} um");
        }
    }

    #[test]
    fn layout_crossing_pitch_limits_name_case_and_field() {
        assert!(crossing(&crossing_case(0.28, 10.0)).is_ok());
        for bad in [0.27, 0.285, 0.2825, 10.01] {
            let case = crossing_case(bad, 10.0);
            let error = crossing(&case).unwrap_err();
            assert!(error.contains(&case.name) && error.contains("pitch_um"), "{bad}: {error}");
        }
        let mut case = crossing_case(20.0, 200.0);
        case.pitch_um = None;
        assert!(crossing(&case).unwrap_err().contains("pitch_um"));
        case.layer = "met1".into();
        assert!(crossing(&case).unwrap_err().contains("met1"));
    }

    #[test]
    fn layout_geometry_of_one_via_chain() {
        let text = via_chain(&chain_case(10.0, 30.0, 1)).unwrap();
        // met1 to 10 um, met2 to 20 um, met1 to the end
        // a 0.26 um contact centred on each change and the wire, 0.03 um of both metals either side
        let expected = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n\
            << metal1 >>\nrect 0 0 1968 28\nrect 4032 0 6000 28\n\
            rect 1968 -12 1974 40\nrect 2026 -12 2032 40\nrect 3968 -12 3974 40\nrect 4026 -12 4032 40\n\
            << via1 >>\nrect 1974 -12 2026 40\nrect 3974 -12 4026 40\n\
            << metal2 >>\nrect 2032 0 3968 28\n\
            rect 1968 -12 1974 40\nrect 2026 -12 2032 40\nrect 3968 -12 3974 40\nrect 4026 -12 4032 40\n\
            << labels >>\nflabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim\nport 1 nsew signal input\n\
            rlabel metal1 s 5972 0 6000 28 0 victim_far\n\
            << properties >>\nstring generator oxbow-reduce\n<< end >>\n";
        assert_eq!(text, expected);
        let text = via_chain(&chain_case(10.0, 20.0, 2)).unwrap();
        // two contacts 0.06 um apart about the wire's centre line, the gap filled
        for line in ["rect 1974 -44 2026 8", "rect 1974 20 2026 72", "rect 1968 -44 1974 72", "rect 1974 8 2026 20", "rect 2026 -44 2032 72"] {
            assert!(text.contains(&format!("\n{line}\n")), "{line}:\n{text}");
        }
        assert!(text.contains("rlabel metal2 s 3972 0 4000 28 0 victim_far"), "{text}");
    }

    #[test]
    fn layout_via_chain_limits_name_case_and_field() {
        // columns 0.32 um wide and 0.14 um apart, the last clear of the far label
        assert!(via_chain(&chain_case(0.46, 10.0, 1)).is_ok());
        assert!(via_chain(&chain_case(10.0, 10.3, 1)).is_ok());
        for (pitch_um, length_um) in [(0.455, 10.0), (0.4625, 10.0), (10.0, 10.295), (10.0, 10.0)] {
            let case = chain_case(pitch_um, length_um, 1);
            let error = via_chain(&case).unwrap_err();
            assert!(error.contains(&case.name) && error.contains("pitch_um"), "{pitch_um} {length_um}: {error}");
        }
        let mut case = chain_case(0.46, 10.12, 1);
        case.width_um = 0.3;
        assert!(via_chain(&case).is_ok());
        case.width_um = 0.305;
        let error = via_chain(&case).unwrap_err();
        assert!(error.contains(&case.name) && error.contains("port label"), "{error}");
        for vias in [Some(0), Some(3), None] {
            let mut case = chain_case(10.0, 30.0, 1);
            case.vias = vias;
            let error = via_chain(&case).unwrap_err();
            assert!(error.contains(&case.name) && error.contains("vias"), "{vias:?}: {error}");
        }
    }

    #[test]
    fn layout_geometry_of_one_fill() {
        // pitch 2 / sqrt(0.25) = 4 um: five columns at 0 .. 16 um, the next would end at 22 um
        let case = fill_case(2.0, 0.25, 2);
        let found = tiles(&case).unwrap();
        assert_eq!(found.len(), 20);
        assert_eq!(found[0], ("fill_1".to_string(), [0.0, 0.64, 2.0, 2.64]));
        assert_eq!(found[1].1, [4.0, 0.64, 6.0, 2.64]);
        assert_eq!(found[4].1, [16.0, 0.64, 18.0, 2.64]);
        assert_eq!(found[5], ("fill_6".to_string(), [0.0, 4.64, 2.0, 6.64]));
        assert_eq!(found[10], ("fill_11".to_string(), [0.0, -2.5, 2.0, -0.5]));
        assert_eq!(found[19], ("fill_20".to_string(), [16.0, -6.5, 18.0, -4.5]));

        let text = fill(&case).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[..7], ["magic", "tech sky130A", "magscale 1 2", "timestamp 0", "<< metal1 >>", "rect 0 0 4000 28", "rect 0 128 400 528"]);
        let at = lines.iter().position(|l| *l == "flabel metal1 s 0 0 28 28 0 FreeSans 16 0 0 0 victim").expect(&text);
        assert_eq!(lines[at + 1..at + 4], ["port 1 nsew signal input", "rlabel metal1 s 3972 0 4000 28 0 victim_far", "rlabel metal1 s 0 128 0 128 0 fill_1"]);
        assert!(text.contains("\nrlabel metal1 s 3200 -1300 3200 -1300 0 fill_20\n"), "{text}");
        assert_eq!(text.matches("\nport ").count(), 1);
        assert_eq!(text.matches("\nrlabel ").count(), 21);

        // one side only
        let above = tiles(&fill_case(2.0, 0.25, 1)).unwrap();
        assert_eq!(above.len(), 10);
        assert!(above.iter().all(|(_, [_, y0, _, _])| *y0 >= 0.64), "{above:?}");
        assert_eq!(above[..], found[..10]);
    }

    #[test]
    fn layout_fill_pitch_is_rounded_to_the_grid() {
        // 1 / sqrt(0.4) = 1.5811 um, drawn at 1.58 um: 13 columns to 18.96 um
        let found = tiles(&fill_case(1.0, 0.4, 1)).unwrap();
        assert_eq!(found.len(), 26);
        assert_eq!(found[1].1[0], 1.58);
        assert_eq!(found[12].1[0], 18.96);
        assert_eq!(found[13], ("fill_14".to_string(), [0.0, 2.22, 1.0, 3.22]));
    }

    #[test]
    fn layout_fill_limits_name_case_and_field() {
        let fails = |case: &Case, field: &str, why: &str| {
            let error = fill(case).unwrap_err();
            assert!(error.starts_with(&format!("case {}: {field} = ", case.name)) && error.contains(why), "{error}");
            assert_eq!(tiles(case).unwrap_err(), error);
        };

        // a 0.14 um tile clears met1.1 but not met1.6, which needs 0.29 um
        fails(&fill_case(0.135, 0.01, 1), "tile_um", "least width");
        fails(&fill_case(0.14, 0.01, 1), "tile_um", "least area");
        fails(&fill_case(0.285, 0.1, 1), "tile_um", "least area");
        assert!(fill(&fill_case(0.29, 0.1, 1)).is_ok());

        // tiles 0.5 um at 0.635 um pitch, then at 0.64 um
        fails(&fill_case(0.5, 0.62, 2), "density", "0.135 um apart");
        assert!(fill(&fill_case(0.5, 0.61, 2)).is_ok());

        let mut case = fill_case(2.0, 0.25, 2);
        case.gap_um = Some(0.135);
        fails(&case, "gap_um", "spacing");
        case.gap_um = Some(0.14);
        assert!(fill(&case).is_ok());

        case.gap_um = Some(0.5001);
        fails(&case, "gap_um", "grid");
        case.gap_um = Some(0.5);
        case.tile_um = Some(2.0025);
        fails(&case, "tile_um", "grid");
        case.tile_um = Some(20.005);
        fails(&case, "tile_um", "no tile fits");
        case.tile_um = Some(2.0);
        case.sides = Some(3);
        fails(&case, "sides", "1 or 2");
        case.sides = Some(2);
        case.density = None;
        assert!(fill(&case).unwrap_err().contains("density is missing"));
        case.density = Some(0.25);
        case.layer = "met2".into();
        assert!(fill(&case).unwrap_err().contains("met2"));
    }

    #[test]
    fn layout_fill_nets_breakpoints_and_resistance() {
        let case = fill_case(2.0, 0.25, 2);
        assert_eq!(nets(&case).unwrap(), ["victim"]);
        assert_eq!(breakpoints(&case, 2).unwrap(), "box values 2000 0 2028 28\nlabel victim_1 c metal1\n");
        // 0.125 x 19.86 / 0.14 = 17.732 ohm
        let ohms = hand_resistance(&case, "victim", TECH, "ngspice()").unwrap();
        assert!(near(ohms, 17.732), "{ohms}");
        let error = hand_resistance(&case, "fill_1", TECH, "ngspice()").unwrap_err();
        assert!(error.contains(&case.name) && error.contains("fill_1"), "{error}");
    }

    #[test]
    fn layout_nets_of_each_class() {
        assert_eq!(nets(&one_bus()).unwrap(), ["victim", "quiet1", "quiet2", "quiet3", "quiet4"]);
        assert_eq!(nets(&crossing_case(40.0, 100.0)).unwrap(), ["victim", "cross1", "cross2"]);
        assert_eq!(nets(&chain_case(10.0, 30.0, 2)).unwrap(), ["victim"]);
        let ladder = table().cases.into_iter().find(|case| case.class() == Class::Ladder).unwrap();
        assert!(nets(&ladder).unwrap_err().contains(&ladder.name));
    }

    #[test]
    fn layout_bus_breakpoints_are_unchanged() {
        let mut case = one_bus();
        (case.layer, case.width_um, case.spacing_um, case.length_um) = ("met1".into(), 0.14, Some(0.14), 1.0);
        let expected = [
            ("quiet1", 0),
            ("quiet2", 56),
            ("victim", 112),
            ("quiet3", 168),
            ("quiet4", 224),
        ]
        .iter()
        .map(|(line, y)| format!("box values 67 {y} 95 {}\nlabel {line}_1 c metal1\nbox values 133 {y} 161 {}\nlabel {line}_2 c metal1\n", y + 28, y + 28))
        .collect::<String>();
        assert_eq!(breakpoints(&case, 3).unwrap(), expected);
        assert_eq!(breakpoints(&case, 1).unwrap(), "");
    }

    #[test]
    fn layout_crossing_breakpoints_are_on_the_victim() {
        let case = crossing_case(40.0, 100.0);
        assert_eq!(breakpoints(&case, 2).unwrap(), "box values 10000 0 10028 28\nlabel victim_1 c metal2\n");
    }

    #[test]
    fn layout_via_chain_breakpoint_layers() {
        // changes at 100 .. 900 um, the fourth breakpoint on the fifth change
        let text = breakpoints(&chain_case(100.0, 1000.0, 1), 8).unwrap();
        let labels: Vec<&str> = text.lines().filter(|line| line.starts_with("label")).collect();
        let layers = ["metal2", "metal1", "metal2", "metal1", "metal1", "metal2", "metal1"];
        for (k, (label, layer)) in labels.iter().zip(layers).enumerate() {
            assert_eq!(*label, format!("label victim_{} c {layer}", k + 1));
        }
        assert_eq!(labels.len(), 7);
        assert!(text.contains("box values 100000 0 100028 28\nlabel victim_4 c metal1"), "{text}");

        // met1 until the column at 100 um, met2 after it, met1 again from the column at 200 um
        let chain = chain_geometry(&chain_case(100.0, 1000.0, 2)).unwrap();
        for (x, layer) in [(19967, "metal1"), (19968, "metal1"), (20031, "metal1"), (20032, "metal2"), (39967, "metal2"), (39968, "metal1"), (40032, "metal1")] {
            assert_eq!(chain.layer_at(x), layer, "x = {x}");
        }
    }

    #[test]
    fn layout_hand_resistance_of_a_bus_line() {
        // 1 mm of 0.14 um met1, labels 0.14 um: 0.125 x 999.86 / 0.14 = 892.732 ohm
        let case = table().cases.into_iter().find(|case| case.name == "bus_m1_s014_l1000").unwrap();
        for net in ["victim", "quiet1", "quiet4"] {
            let ohms = hand_resistance(&case, net, TECH, "ngspice()").unwrap();
            assert!(near(ohms, 892.732), "{net}: {ohms}");
        }
        // the same line on met2 at 0.100 ohm/sq: 714.186 ohm
        let mut case = case;
        case.layer = "met2".into();
        assert!(near(hand_resistance(&case, "victim", TECH, "ngspice()").unwrap(), 714.186));
    }

    #[test]
    fn layout_hand_resistance_of_a_crossing() {
        // victim 100 um of met2: 0.100 x 99.86 / 0.14 = 71.329 ohm
        // crossed line of met1 from y = -1 um to 1.14 um, labels 0.14 um: 0.125 x 2.0 / 0.14 = 1.786 ohm
        let case = crossing_case(40.0, 100.0);
        assert!(near(hand_resistance(&case, "victim", TECH, "ngspice()").unwrap(), 71.329));
        assert!(near(hand_resistance(&case, "cross2", TECH, "ngspice()").unwrap(), 1.786));
    }

    #[test]
    fn layout_hand_resistance_of_a_via_chain() {
        // changes at 10 and 20 um of a 30 um chain, far label's corner at 29.86 um
        // met1 wire 9.84 + 9.70 um over 0.14 um = 139.571 sq, met2 wire 9.68 um = 69.143 sq
        // each column 0.16 um of each metal over its height, 0.26 um for one contact (0.615 sq), 0.58 um for two (0.276 sq)
        // one contact: 0.125 x 140.802 + 0.100 x 70.374 + 2 x 4.5 = 33.638 ohm
        // two contacts: 0.125 x 140.123 + 0.100 x 69.695 + 2 x 2.25 = 28.985 ohm
        let ohms = hand_resistance(&chain_case(10.0, 30.0, 1), "victim", TECH, "ngspice()").unwrap();
        assert!(near(ohms, 33.638), "{ohms}");
        let ohms = hand_resistance(&chain_case(10.0, 30.0, 2), "victim", TECH, "ngspice()").unwrap();
        assert!(near(ohms, 28.985), "{ohms}");
    }

    #[test]
    fn layout_hand_resistance_of_an_unknown_net_fails() {
        let chain = chain_case(10.0, 30.0, 1);
        let crossing = crossing_case(40.0, 100.0);
        for (case, net) in [(&one_bus(), "victim_far"), (&one_bus(), "quiet5"), (&crossing, "cross0"), (&crossing, "cross3"), (&crossing, "cross01"), (&chain, "quiet1")] {
            let error = hand_resistance(case, net, TECH, "ngspice()").unwrap_err();
            assert!(error.contains(&case.name) && error.contains(net), "{net}: {error}");
        }
        let without = TECH.replace(" contact m2c 4500\n", "");
        assert!(hand_resistance(&chain, "victim", &without, "ngspice()").unwrap_err().contains("m2c"));
        assert!(hand_resistance(&chain, "victim", TECH, "nokit").is_err());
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
        for class in CLASSES {
            for case in cases_of(&table, class) {
                let path = committed(case);
                assert!(path.exists(), "case {}: {} is missing; run `oxbow-reduce generate`", case.name, path.display());
                match drc_errors(&path) {
                    Ok(count) => assert_eq!(count, 0, "case {}: {count} DRC errors in {}", case.name, path.display()),
                    Err(error) => panic!("case {}: {error}", case.name),
                }
            }
        }
    }

    #[test]
    fn layout_drc_finds_small_contact_and_thin_pad() {
        let run = magic::run_folder("drc-via").unwrap();
        // a 0.25 um contact with 0.03 um of metal, and a 0.26 um one with 0.025 um
        for (name, half, surround) in [("small", 25, 6), ("thin", 26, 5)] {
            let (left, right) = (2000 - half, 2000 + half);
            let pad = format!("rect {} -12 {left} 40\nrect {right} -12 {} 40\n", left - surround, right + surround);
            let text = format!(
                "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 {} 28\n{pad}<< via1 >>\nrect {left} -12 {right} 40\n<< metal2 >>\n{pad}rect {} 0 4000 28\n<< end >>\n",
                left - surround,
                right + surround
            );
            let path = run.join(format!("{name}.mag"));
            std::fs::write(&path, text).unwrap();
            let count = drc_errors(&path).unwrap_or_else(|error| panic!("{error}"));
            assert!(count > 0, "Magic found no DRC error in {}", path.display());
        }
        std::fs::remove_dir_all(&run).ok();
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
