use std::path::Path;

use serde::Deserialize;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CaseTable {
    #[serde(rename = "driver")]
    pub drivers: Vec<Driver>,
    #[serde(rename = "case")]
    pub cases: Vec<Case>,
    // extraction-only spacing sweep
    #[serde(default)]
    pub sweep: Option<Sweep>,
}

// bus spacings, extracted only
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub layer: String,
    pub width_um: f64,
    pub length_um: f64,
    pub spacings_um: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub inverting: bool,
    #[serde(default)]
    pub high: Vec<String>,
    #[serde(default)]
    pub low: Vec<String>,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(rename_all = "snake_case")]
pub enum Role {
    Fit,
    HeldOut,
}

impl Role {
    pub fn name(self) -> &'static str {
        match self {
            Role::Fit => "fit",
            Role::HeldOut => "held_out",
        }
    }
}

#[derive(Clone, Copy, Debug, Default, Deserialize, PartialEq)]
#[serde(rename_all = "snake_case")]
pub enum Form {
    #[default]
    Uniform,
    Strapped,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Class {
    Ladder,
    Bus,
    Crossing,
    ViaChain,
    Fill,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub name: String,
    pub class: String,
    #[serde(default)]
    pub form: Form,
    pub layer: String,
    pub width_um: f64,
    pub length_um: f64,
    #[serde(default)]
    pub spacing_um: Option<f64>,
    // crossing or stagger pitch
    #[serde(default)]
    pub pitch_um: Option<f64>,
    // vias a step
    #[serde(default)]
    pub vias: Option<u32>,
    // square tile side
    #[serde(default)]
    pub tile_um: Option<f64>,
    // victim edge to the tiles
    #[serde(default)]
    pub gap_um: Option<f64>,
    // tile share of the fill band
    #[serde(default)]
    pub density: Option<f64>,
    // one side or both
    #[serde(default)]
    pub sides: Option<u32>,
    #[serde(default)]
    pub strap_pitch_um: Option<f64>,
    #[serde(default)]
    pub strap_length_um: Option<f64>,
    #[serde(default)]
    pub partner_width_um: Option<f64>,
    pub load_ff: f64,
    pub slew_ps: f64,
    pub role: Role,
    pub ci: bool,
}

impl Case {
    pub fn class(&self) -> Class {
        match self.class.as_str() {
            "bus" => Class::Bus,
            "crossing" => Class::Crossing,
            "via_chain" => Class::ViaChain,
            "fill" => Class::Fill,
            _ => Class::Ladder,
        }
    }

    // two for a strapped line
    pub fn widths(&self) -> Vec<f64> {
        match (self.form, self.partner_width_um) {
            (Form::Strapped, Some(partner)) => vec![self.width_um, partner],
            _ => vec![self.width_um],
        }
    }
}

pub fn load(path: &Path) -> Result<CaseTable, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, origin: &str) -> Result<CaseTable, String> {
    let table: CaseTable = toml::from_str(text).map_err(|e| {
        let line = e.span().map(|span| text[..span.start].lines().count().max(1)).unwrap_or(0);
        format!("{origin}:{line}: {}", e.message())
    })?;
    for case in &table.cases {
        validate(case).map_err(|e| format!("{origin}: case {}: {e}", case.name))?;
    }
    for (index, case) in table.cases.iter().enumerate() {
        if table.cases[..index].iter().any(|other| other.name == case.name) {
            return Err(format!("{origin}: case {} is listed twice", case.name));
        }
    }
    if table.drivers.is_empty() {
        return Err(format!("{origin}: no [[driver]] is listed"));
    }
    Ok(table)
}

pub fn threshold(value: f64) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!("{value} is not a threshold; it must be a finite number of ps above zero"))
    }
}

fn validate(case: &Case) -> Result<(), String> {
    match case.class.as_str() {
        "ladder" => {
            if case.layer != "met1" {
                return Err(format!("layer {} is not built for the ladder class", case.layer));
            }
            if case.spacing_um.is_some() || case.pitch_um.is_some() || case.vias.is_some() {
                return Err("a ladder has no spacing_um, pitch_um or vias".into());
            }
        }
        "bus" => {
            if case.layer != "met1" && case.layer != "met2" {
                return Err(format!("layer {} is not built for the bus class", case.layer));
            }
            if case.form != Form::Uniform {
                return Err("a bus is drawn as uniform lines".into());
            }
            match case.spacing_um {
                Some(spacing) if spacing > 0.0 && spacing.is_finite() => {}
                _ => return Err("a bus needs spacing_um above zero".into()),
            }
        }
        "crossing" => {
            if case.layer != "met2" {
                return Err("a crossing victim is drawn on met2".into());
            }
            match case.pitch_um {
                Some(pitch) if pitch > 0.0 && pitch.is_finite() && pitch < case.length_um => {}
                _ => return Err("a crossing needs pitch_um above zero and shorter than the line".into()),
            }
        }
        "via_chain" => {
            if case.layer != "met1" {
                return Err("a via chain starts on met1".into());
            }
            match case.pitch_um {
                Some(pitch) if pitch > 0.0 && pitch.is_finite() && pitch < case.length_um => {}
                _ => return Err("a via chain needs pitch_um above zero and shorter than the line".into()),
            }
            if !matches!(case.vias, Some(1) | Some(2)) {
                return Err("a via chain needs vias = 1 or 2".into());
            }
        }
        "fill" => {
            if case.layer != "met1" {
                return Err("a fill victim and its tiles are drawn on met1".into());
            }
            for (name, value) in [("tile_um", case.tile_um), ("gap_um", case.gap_um)] {
                match value {
                    Some(v) if v > 0.0 && v.is_finite() => {}
                    _ => return Err(format!("a fill case needs {name} above zero")),
                }
            }
            match case.density {
                Some(d) if d > 0.0 && d < 1.0 => {}
                _ => return Err("a fill case needs a density above 0 and below 1".into()),
            }
            if !matches!(case.sides, Some(1) | Some(2)) {
                return Err("a fill case needs sides = 1 or 2".into());
            }
        }
        other => return Err(format!("class {other} is not built yet")),
    }
    let fill_fields = case.tile_um.is_some() || case.gap_um.is_some() || case.density.is_some() || case.sides.is_some();
    if fill_fields && case.class != "fill" {
        return Err("only a fill case has tile_um, gap_um, density or sides".into());
    }
    for (name, value) in [("width_um", case.width_um), ("length_um", case.length_um), ("load_ff", case.load_ff), ("slew_ps", case.slew_ps)] {
        if !(value > 0.0 && value.is_finite()) {
            return Err(format!("{name} must be above zero"));
        }
    }
    match case.form {
        Form::Uniform => {
            if case.strap_pitch_um.is_some() || case.strap_length_um.is_some() || case.partner_width_um.is_some() {
                return Err("a uniform line has no straps".into());
            }
        }
        Form::Strapped => {
            let pitch = case.strap_pitch_um.ok_or("a strapped line needs strap_pitch_um")?;
            let strap = case.strap_length_um.ok_or("a strapped line needs strap_length_um")?;
            let partner = case.partner_width_um.ok_or("a strapped line needs partner_width_um")?;
            if !(strap > 0.0 && partner > 0.0) {
                return Err("strap_length_um and partner_width_um must be above zero".into());
            }
            // Keep the strap pitch on eighths of the line so that straps land on section nodes
            // from the first refinement on.
            let eighths = pitch / (case.length_um / 8.0);
            if !(pitch > 0.0 && pitch < case.length_um) || (eighths - eighths.round()).abs() > 1e-9 {
                return Err("strap_pitch_um must be a multiple of one eighth of the length, and shorter than the line".into());
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[[driver]]
cell = "sky130_fd_sc_hd__buf_8"
input = "A"
output = "X"
inverting = false

[[case]]
name = "line"
class = "ladder"
form = "strapped"
layer = "met1"
width_um = 0.14
length_um = 2000
strap_pitch_um = 500
strap_length_um = 1.0
partner_width_um = 0.28
load_ff = 5
slew_ps = 50
role = "held_out"
ci = true
"#;

    #[test]
    fn table_reads() {
        let table = parse(GOOD, "cases.toml").unwrap();
        assert_eq!(table.cases[0].role, Role::HeldOut);
        assert_eq!(table.cases[0].form, Form::Strapped);
    }

    #[test]
    fn garbled_value_names_file_and_line() {
        let text = GOOD.replace("width_um = 0.14", "width_um = wide");
        let error = parse(&text, "cases.toml").unwrap_err();
        assert!(error.starts_with("cases.toml:13:"), "{error}");
        let text = GOOD.replace("partner_width_um = 0.28\n", "");
        assert!(parse(&text, "cases.toml").unwrap_err().contains("partner_width_um"));
    }

    #[test]
    fn strap_pitch_off_the_eighths_fails() {
        let text = GOOD.replace("strap_pitch_um = 500", "strap_pitch_um = 300");
        assert!(parse(&text, "cases.toml").unwrap_err().contains("one eighth"));
    }

    #[test]
    fn unknown_class_fails() {
        let text = GOOD.replace("class = \"ladder\"", "class = \"nokit\"");
        assert!(parse(&text, "cases.toml").unwrap_err().contains("nokit"));
    }

    #[test]
    fn threshold_must_be_finite_and_positive() {
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY, 0.0, -0.0, -5.0] {
            assert!(threshold(bad).is_err(), "{bad}");
        }
        let least = f64::from_bits(1);
        assert_eq!(threshold(least), Ok(least));
        assert_eq!(threshold(4.0), Ok(4.0));
    }

    #[test]
    fn table_threshold_is_refused() {
        // thresholds come from the calibration file
        let text = format!("[reduction]\nthreshold_ps = 4.0\n{GOOD}");
        let error = parse(&text, "cases.toml").unwrap_err();
        assert!(error.starts_with("cases.toml:1:") && error.contains("reduction"), "{error}");
    }

    #[test]
    fn missing_table_fails() {
        assert!(load(Path::new("tests/cases/absent.toml")).unwrap_err().contains("absent.toml"));
    }
}
