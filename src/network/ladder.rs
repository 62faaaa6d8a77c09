use crate::common::cases::{Case, Form};
use crate::network::{Network, NodeId};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PerMicron {
    pub ohms: f64,
    pub farads: f64,
}

// largest reference of a net
pub const MAX_NODES: usize = 400;

pub fn node_count(case: &Case, sections: usize) -> usize {
    let lines = match case.form {
        Form::Uniform => 1,
        Form::Strapped => 2,
    };
    2 + lines * (sections - 1)
}

pub fn build(case: &Case, units: &[PerMicron], sections: usize) -> Result<Network, String> {
    let mut network = Network::default();
    let net = network.add_net(&case.name);
    let section_um = case.length_um / sections as f64;
    let driver = network.add_node(net, &format!("{}:0", case.name));
    network.nets[net].driver = driver;
    let far = network.add_node(net, &format!("{}:1", case.name));
    network.nets[net].far_ends.push(far);

    let lines = match case.form {
        Form::Uniform => 1,
        Form::Strapped => 2,
    };
    if units.len() != lines {
        return Err(format!("case {}: {} per-micron values for {lines} lines", case.name, units.len()));
    }
    // pi sections of each line
    let mut rails: Vec<Vec<NodeId>> = Vec::new();
    for &unit in units {
        let mut rail = vec![driver];
        for _ in 1..sections {
            let index = network.nodes.len();
            rail.push(network.add_node(net, &format!("{}:{index}", case.name)));
        }
        rail.push(far);
        for k in 0..sections {
            network.resistor(rail[k], rail[k + 1], unit.ohms * section_um);
        }
        for (k, &node) in rail.iter().enumerate() {
            let share = if k == 0 || k == sections { 0.5 } else { 1.0 };
            network.ground_cap(node, share * unit.farads * section_um);
        }
        rails.push(rail);
    }

    // straps at every strap pitch
    if case.form == Form::Strapped {
        let pitch = case.strap_pitch_um.ok_or("a strapped line needs strap_pitch_um")?;
        let strap = case.strap_length_um.ok_or("a strapped line needs strap_length_um")?;
        let step = (pitch / section_um).round() as usize;
        if step == 0 || ((pitch / section_um) - step as f64).abs() > 1e-6 {
            return Err(format!("case {}: strap pitch {pitch} um is not a whole number of {section_um} um sections", case.name));
        }
        let mut k = step;
        while k < sections {
            // Straps take the first line's per-micron values, since they are
            // drawn at its width.
            let (a, b) = (rails[0][k], rails[1][k]);
            network.resistor(a, b, units[0].ohms * strap);
            network.ground_cap(a, 0.5 * units[0].farads * strap);
            network.ground_cap(b, 0.5 * units[0].farads * strap);
            k += step;
        }
    }

    if network.nodes.len() > MAX_NODES {
        return Err(format!("case {}: {} nodes at {section_um} um sections, more than {MAX_NODES}", case.name, network.nodes.len()));
    }
    Ok(network)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::cases::Role;

    fn case(form: Form) -> Case {
        Case {
            name: "w".into(),
            class: "ladder".into(),
            form,
            layer: "met1".into(),
            width_um: 0.14,
            length_um: 1000.0,
            spacing_um: None,
            pitch_um: None,
            vias: None,
            tile_um: None,
            gap_um: None,
            density: None,
            sides: None,
            strap_pitch_um: if form == Form::Strapped { Some(250.0) } else { None },
            strap_length_um: if form == Form::Strapped { Some(1.0) } else { None },
            partner_width_um: if form == Form::Strapped { Some(0.14) } else { None },
            load_ff: 5.0,
            slew_ps: 50.0,
            role: Role::HeldOut,
            ci: false,
        }
    }

    const UNIT: PerMicron = PerMicron { ohms: 0.9, farads: 0.08e-15 };

    #[test]
    fn uniform_line_totals() {
        let network = build(&case(Form::Uniform), &[UNIT], 8).unwrap();
        assert_eq!(network.nodes.len(), 9);
        assert!((network.dc_resistance(0, 1).unwrap() - 900.0).abs() < 1e-9);
        assert!((network.total_capacitance(0) - 80e-15).abs() < 1e-24);
    }

    #[test]
    fn strapped_line_halves_resistance() {
        let network = build(&case(Form::Strapped), &[UNIT, UNIT], 8).unwrap();
        assert!((network.dc_resistance(0, 1).unwrap() - 450.0).abs() < 1e-9);
        assert!((network.total_capacitance(0) - (160e-15 + 3.0 * 0.08e-15)).abs() < 1e-24);
    }

    #[test]
    fn node_limit_just_past_fails() {
        // 400 nodes, then 401
        assert!(build(&case(Form::Uniform), &[UNIT], 399).is_ok());
        assert!(build(&case(Form::Uniform), &[UNIT], 400).unwrap_err().contains("more than 400"));
    }

    #[test]
    fn node_count_matches_the_built_ladder() {
        for (form, units, sections) in [(Form::Uniform, 1, 8), (Form::Uniform, 1, 399), (Form::Strapped, 2, 8), (Form::Strapped, 2, 16)] {
            let network = build(&case(form), &[UNIT; 2][..units], sections).unwrap();
            assert_eq!(network.nodes.len(), node_count(&case(form), sections), "{form:?} {sections}");
        }
    }
}
