use std::path::PathBuf;

pub fn path() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = PathBuf::from(root).join("sky130A/libs.tech/magic/sky130A.tech");
    if !path.exists() {
        return Err(format!("{}: not found", path.display()));
    }
    Ok(path)
}

pub fn read() -> Result<String, String> {
    let path = path()?;
    std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))
}

fn variant(style: &str) -> Result<&str, String> {
    style.strip_prefix("ngspice").filter(|v| v.starts_with('(') && v.ends_with(')')).ok_or_else(|| format!("extract style {style} is not an ngspice style"))
}

// file values in milliohms
fn lookup(tech: &str, style: &str, keyword: &str, matches: impl Fn(&str) -> bool) -> Result<Option<f64>, String> {
    let wanted = variant(style)?;
    let mut in_style = false;
    let mut active = false;
    for (index, line) in tech.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["style", "ngspice", ..] => {
                in_style = true;
                active = true;
            }
            ["style", ..] | ["end"] => in_style = false,
            ["variants", list] if in_style => active = *list == "*" || list.split(',').any(|v| v == wanted),
            [word, types, value, ..] if in_style && active && *word == keyword && matches(types) => {
                let milliohms: f64 = value.parse().map_err(|_| format!("sky130A.tech:{}: cannot read {keyword} value {value}", index + 1))?;
                return Ok(Some(milliohms / 1000.0));
            }
            _ => {}
        }
    }
    Ok(None)
}

pub fn sheet_resistance(tech: &str, layer: &str, style: &str) -> Result<f64, String> {
    let suffix = format!("/{layer}");
    lookup(tech, style, "resist", |types| types.ends_with(&suffix))?.ok_or_else(|| format!("sky130A.tech: no resist line for {layer} under {style}"))
}

pub fn via_resistance(tech: &str, contact: &str, style: &str) -> Result<f64, String> {
    lookup(tech, style, "contact", |types| types.split(',').any(|t| t == contact))?.ok_or_else(|| format!("sky130A.tech: no contact line for {contact} under {style}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const TECH: &str = "extract\n style ngspice variants (),(hrhc)\n variants ()\n resist (allm1)/metal1 125\n contact m2c 4500\n variants (hrhc)\n resist (allm1)/metal1 145\n contact m2c 15000\n variants *\n sidehalo 8\nend\n";

    #[test]
    fn values_are_read_per_variant() {
        assert_eq!(sheet_resistance(TECH, "metal1", "ngspice()"), Ok(0.125));
        assert_eq!(sheet_resistance(TECH, "metal1", "ngspice(hrhc)"), Ok(0.145));
    }

    #[test]
    fn missing_or_garbled_values_fail() {
        assert!(sheet_resistance(TECH, "metal2", "ngspice()").unwrap_err().contains("metal2"));
        assert!(sheet_resistance(TECH, "metal1", "nokit").is_err());
        let garbled = TECH.replace("metal1 125", "metal1 low");
        assert!(sheet_resistance(&garbled, "metal1", "ngspice()").unwrap_err().contains(":4:"));
    }

    #[test]
    fn contact_values_are_read_per_variant() {
        assert_eq!(via_resistance(TECH, "m2c", "ngspice()"), Ok(4.5));
        assert_eq!(via_resistance(TECH, "m2c", "ngspice(hrhc)"), Ok(15.0));
        let listed = TECH.replace("contact m2c 4500", "contact via1,m2c 4500");
        assert_eq!(via_resistance(&listed, "m2c", "ngspice()"), Ok(4.5));
    }

    #[test]
    fn missing_or_garbled_contacts_fail() {
        assert!(via_resistance(TECH, "m3c", "ngspice()").unwrap_err().contains("m3c"));
        assert!(via_resistance(TECH, "m2", "ngspice()").is_err());
        assert!(via_resistance(TECH, "m2c", "nokit").is_err());
        let garbled = TECH.replace("m2c 4500", "m2c low");
        assert!(via_resistance(&garbled, "m2c", "ngspice()").unwrap_err().contains(":5:"));
    }

    #[test]
    fn kit_tech_file_holds_the_metal_values() {
        let tech = read().unwrap();
        for (style, sheet) in [("ngspice()", 0.125), ("ngspice(hrhc)", 0.145)] {
            assert_eq!(sheet_resistance(&tech, "metal1", style), Ok(sheet));
            assert_eq!(sheet_resistance(&tech, "metal2", style), Ok(sheet));
        }
        assert_eq!(via_resistance(&tech, "m2c", "ngspice()"), Ok(4.5));
        assert_eq!(via_resistance(&tech, "m2c", "ngspice(hrhc)"), Ok(15.0));
    }
}
