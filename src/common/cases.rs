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

// least fit and held-out cases a class
pub const MIN_FIT: usize = 4;
pub const MIN_HELD_OUT: usize = 2;

// The case is destructured whole, so that a field added to Case must be
// placed here or left out by name.
fn geometry(case: &Case) -> Vec<(&'static str, String)> {
    let Case {
        name: _,
        class: _,
        form,
        layer,
        width_um,
        length_um,
        spacing_um,
        pitch_um,
        vias,
        tile_um,
        gap_um,
        density,
        sides,
        strap_pitch_um,
        strap_length_um,
        partner_width_um,
        load_ff: _,
        slew_ps: _,
        role: _,
        ci: _,
    } = case;
    let number = |value: &Option<f64>| value.map_or("none".to_string(), |v| v.to_string());
    let count = |value: &Option<u32>| value.map_or("none".to_string(), |v| v.to_string());
    let form = match form {
        Form::Uniform => "uniform",
        Form::Strapped => "strapped",
    };
    vec![
        ("form", form.to_string()),
        ("layer", layer.clone()),
        ("width_um", width_um.to_string()),
        ("length_um", length_um.to_string()),
        ("spacing_um", number(spacing_um)),
        ("pitch_um", number(pitch_um)),
        ("vias", count(vias)),
        ("tile_um", number(tile_um)),
        ("gap_um", number(gap_um)),
        ("density", number(density)),
        ("sides", count(sides)),
        ("strap_pitch_um", number(strap_pitch_um)),
        ("strap_length_um", number(strap_length_um)),
        ("partner_width_um", number(partner_width_um)),
    ]
}

fn distinct(values: impl Iterator<Item = String>) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for value in values {
        if !found.contains(&value) {
            found.push(value);
        }
    }
    found
}

// A field that is absent counts as one more value, so that a strapped line
// among uniform ones must also be strapped among the fit cases.
pub fn split_problems(table: &CaseTable) -> Vec<String> {
    let mut problems = Vec::new();
    for class in distinct(table.cases.iter().map(|case| case.class.clone())) {
        let members: Vec<&Case> = table.cases.iter().filter(|case| case.class == class).collect();
        let (fit, held_out): (Vec<&Case>, Vec<&Case>) = members.iter().partition(|case| case.role == Role::Fit);
        if fit.len() < MIN_FIT {
            problems.push(format!("class {class}: {} fit cases, fewer than {MIN_FIT}", fit.len()));
        }
        if held_out.len() < MIN_HELD_OUT {
            problems.push(format!("class {class}: {} held-out cases, fewer than {MIN_HELD_OUT}", held_out.len()));
        }

        let shapes: Vec<Vec<(&str, String)>> = members.iter().map(|case| geometry(case)).collect();
        let fit_shapes: Vec<&Vec<(&str, String)>> = members.iter().zip(&shapes).filter(|(case, _)| case.role == Role::Fit).map(|(_, shape)| shape).collect();
        for (index, (field, _)) in shapes[0].iter().enumerate() {
            let every = distinct(shapes.iter().map(|shape| shape[index].1.clone()));
            let fitted = distinct(fit_shapes.iter().map(|shape| shape[index].1.clone()));
            if every.len() > 1 && fitted.len() < 2 {
                let shown = if fitted.is_empty() { "nothing".to_string() } else { fitted.join(", ") };
                problems.push(format!("class {class}: {field} takes {} over its cases but {shown} over its fit cases", every.join(", ")));
            }
        }

        for case in &held_out {
            for other in &fit {
                if geometry(case) == geometry(other) {
                    problems.push(format!("class {class}: held-out case {} has the geometry of fit case {}", case.name, other.name));
                }
            }
        }
    }
    problems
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

    fn ladder(name: &str, role: &str, length_um: u32) -> String {
        format!("\n[[case]]\nname = \"{name}\"\nclass = \"ladder\"\nlayer = \"met1\"\nwidth_um = 0.14\nlength_um = {length_um}\nload_ff = 5\nslew_ps = 50\nrole = \"{role}\"\nci = false\n")
    }

    // four fit lengths and two held-out ones
    fn split_table() -> String {
        let head = &GOOD[..GOOD.find("[[case]]").unwrap()];
        let mut text = head.to_string();
        for (k, length_um) in [100, 200, 300, 400].into_iter().enumerate() {
            text += &ladder(&format!("fit{k}"), "fit", length_um);
        }
        text += &ladder("held0", "held_out", 500);
        text += &ladder("held1", "held_out", 600);
        text
    }

    fn problems(text: &str) -> Vec<String> {
        split_problems(&parse(text, "cases.toml").unwrap())
    }

    #[test]
    fn split_of_the_committed_table_holds() {
        let table = load(Path::new(crate::CASE_TABLE)).unwrap();
        assert_eq!(split_problems(&table), Vec::<String>::new());
        for class in distinct(table.cases.iter().map(|case| case.class.clone())) {
            let sampled = table.cases.iter().any(|case| case.class == class && case.role == Role::Fit && case.ci);
            assert!(sampled, "class {class} has no fit case in the CI sample");
        }
    }

    #[test]
    fn split_counts_fit_and_held_out_cases() {
        assert_eq!(problems(&split_table()), Vec::<String>::new());
        let three = split_table().replace(&ladder("fit3", "fit", 400), "");
        assert_eq!(problems(&three), ["class ladder: 3 fit cases, fewer than 4"]);
        let one = split_table().replace(&ladder("held1", "held_out", 600), "");
        assert_eq!(problems(&one), ["class ladder: 1 held-out cases, fewer than 2"]);
    }

    #[test]
    fn split_finds_a_held_out_copy_of_a_fit_case() {
        let text = split_table().replace(&ladder("held1", "held_out", 600), &ladder("held1", "held_out", 300));
        assert_eq!(problems(&text), ["class ladder: held-out case held1 has the geometry of fit case fit2"]);
        // the load is not geometry
        let text = split_table().replace(&ladder("held1", "held_out", 600), &ladder("held1", "held_out", 300).replace("load_ff = 5", "load_ff = 2"));
        assert_eq!(problems(&text).len(), 1);
    }

    #[test]
    fn split_needs_two_fit_values_of_a_varied_field() {
        let wide = |text: String, name: &str| text.replace(&format!("name = \"{name}\"\nclass = \"ladder\"\nlayer = \"met1\"\nwidth_um = 0.14"), &format!("name = \"{name}\"\nclass = \"ladder\"\nlayer = \"met1\"\nwidth_um = 0.28"));
        let text = wide(split_table(), "held0");
        assert_eq!(problems(&text), ["class ladder: width_um takes 0.14, 0.28 over its cases but 0.14 over its fit cases"]);
        assert_eq!(problems(&wide(text.clone(), "fit0")), Vec::<String>::new());
        assert_eq!(problems(&wide(text, "fit3")), Vec::<String>::new());

        // a strapped held-out line among uniform fit lines
        let strapped = "form = \"strapped\"\nlayer = \"met1\"\nwidth_um = 0.14\npartner_width_um = 0.28\nstrap_pitch_um = 500\nstrap_length_um = 1.0\nlength_um = 2000";
        let text = split_table().replace("layer = \"met1\"\nwidth_um = 0.14\nlength_um = 600", strapped);
        let found = problems(&text);
        let fields: Vec<&str> = found.iter().map(|problem| problem.split_whitespace().nth(2).unwrap()).collect();
        assert_eq!(fields, ["form", "strap_pitch_um", "strap_length_um", "partner_width_um"], "{found:?}");
        assert!(found[0].ends_with("takes uniform, strapped over its cases but uniform over its fit cases"), "{found:?}");
    }

    #[test]
    fn split_holds_each_class_apart() {
        let bus = ladder("bus0", "held_out", 700).replace("class = \"ladder\"", "class = \"bus\"").replace("width_um = 0.14\n", "width_um = 0.14\nspacing_um = 0.14\n");
        let found = problems(&(split_table() + &bus));
        assert_eq!(found, ["class bus: 0 fit cases, fewer than 4", "class bus: 1 held-out cases, fewer than 2"]);
    }

    #[test]
    fn split_of_a_garbled_table_fails() {
        let text = split_table().replacen("role = \"fit\"", "role = \"fitted\"", 1);
        assert!(parse(&text, "cases.toml").unwrap_err().starts_with("cases.toml:"));
        let text = split_table().replacen("length_um = 100", "length_um = \"long\"", 1);
        assert!(parse(&text, "cases.toml").unwrap_err().starts_with("cases.toml:"));
    }

    #[test]
    fn missing_table_fails() {
        assert!(load(Path::new("tests/cases/absent.toml")).unwrap_err().contains("absent.toml"));
    }
}
