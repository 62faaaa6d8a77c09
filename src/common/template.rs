pub fn load(name: &str) -> Result<&'static str, String> {
    match name {
        "wire.sp" => Ok(include_str!("../../templates/wire.sp")),
        "net.sp" => Ok(include_str!("../../templates/net.sp")),
        "edge.sp" => Ok(include_str!("../../templates/edge.sp")),
        "measure.sp" => Ok(include_str!("../../templates/measure.sp")),
        "driver.sp" => Ok(include_str!("../../templates/driver.sp")),
        "step.sp" => Ok(include_str!("../../templates/step.sp")),
        "check.sp" => Ok(include_str!("../../templates/check.sp")),
        "check_measure.sp" => Ok(include_str!("../../templates/check_measure.sp")),
        "line.tcl" => Ok(include_str!("../../templates/line.tcl")),
        "extract.tcl" => Ok(include_str!("../../templates/extract.tcl")),
        "driver_extract.tcl" => Ok(include_str!("../../templates/driver_extract.tcl")),
        "driver_check.sp" => Ok(include_str!("../../templates/driver_check.sp")),
        "sta_read.tcl" => Ok(include_str!("../../templates/sta_read.tcl")),
        "sta_delay.tcl" => Ok(include_str!("../../templates/sta_delay.tcl")),
        other => Err(format!("no template {other}")),
    }
}

// strict field filling
pub fn render(template: &str, origin: &str, values: &[(&str, String)]) -> Result<String, String> {
    let mut text = template.to_string();
    for (key, value) in values {
        let field = format!("{{{{{key}}}}}");
        if !text.contains(&field) {
            return Err(format!("{origin}: template has no field {key}"));
        }
        text = text.replace(&field, value);
    }
    if let Some(start) = text.find("{{") {
        let end = text[start..].find("}}").map(|e| start + e + 2).unwrap_or(text.len());
        return Err(format!("{origin}: field {} was not filled", &text[start..end]));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fields_are_filled() {
        assert_eq!(render("a {{x}} b {{y}}", "t", &[("x", "1".into()), ("y", "2".into())]).unwrap(), "a 1 b 2");
    }

    #[test]
    fn unfilled_or_unknown_field_fails() {
        assert!(render("a {{x}} {{z}}", "t", &[("x", "1".into())]).unwrap_err().contains("{{z}}"));
        assert!(render("a {{x}}", "t", &[("x", "1".into()), ("w", "2".into())]).unwrap_err().contains("w"));
    }
}
