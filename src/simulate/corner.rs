#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
    pub style: String,
}

pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];

pub fn corner(name: &str) -> Result<Corner, String> {
    let (vdd, temp, style) = match name {
        "tt" => (1.8, 25.0, "ngspice()"),
        "ss" => (1.6, 100.0, "ngspice(hrhc)"),
        "ff" => (1.95, -40.0, "ngspice(lrlc)"),
        other => return Err(format!("corner {other} is not one of tt, ss, ff")),
    };
    Ok(Corner { name: name.to_string(), vdd, temp, style: style.to_string() })
}

// corner name, else the style
pub fn of_style(style: &str) -> String {
    CORNERS.iter().find(|name| corner(name).is_ok_and(|c| c.style == style)).map(|name| name.to_string()).unwrap_or_else(|| style.to_string())
}

// extraction style of signoff keys
pub fn style_for(res: &str, cap: &str) -> Result<String, String> {
    match (res, cap) {
        ("typ", "typ") => Ok("ngspice()".into()),
        ("high", "high") => Ok("ngspice(hrhc)".into()),
        ("low", "low") => Ok("ngspice(lrlc)".into()),
        (r, c) => Err(format!("no extraction style for res {r} and cap {c}")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corners_map_to_styles() {
        assert_eq!(corner("ss").unwrap().style, "ngspice(hrhc)");
        assert_eq!(style_for("low", "low").unwrap(), "ngspice(lrlc)");
        assert_eq!(style_for("typ", "typ").unwrap(), corner("tt").unwrap().style);
        assert_eq!(of_style("ngspice(hrhc)"), "ss");
        assert_eq!(of_style("ngspice(lrlc)"), "ff");
        assert_eq!(of_style("nokit"), "nokit");
    }

    #[test]
    fn unknown_corner_fails() {
        assert!(corner("nokit").is_err());
        assert!(style_for("high", "low").is_err());
    }
}
