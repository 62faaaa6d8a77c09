use std::path::{Path, PathBuf};

use crate::common::cases::CaseTable;
use crate::formats::calibration::Thresholds;
use crate::verify::calibration::ObjectiveRow;
use crate::simulate::decks::Setup;
use crate::verify::reduction::{self, DelayComparison, Prepared};
use crate::network::NetworkKind;
use crate::network::Network;
use crate::{drivers::table_check, common::output, formats::spice, sta, sta::comparison, extract::sweep, extract::halo_study};

pub fn detail_lines(setup: &Setup, prepared: &[Prepared], comparisons: &[DelayComparison]) -> Vec<String> {
    let mut lines = Vec::new();
    for item in prepared {
        lines.push(format!(
            "{} {}: {} nodes and {} elements at {:.2} um sections, {} nodes and {} elements after reduction at {:.4} ps",
            setup.corner,
            item.case.name,
            item.refined.network.nodes.len(),
            item.refined.network.element_count(),
            item.refined.section_um(&item.case),
            item.reduction.network.nodes.len(),
            item.reduction.network.element_count(),
            item.threshold * 1e12
        ));
        if let Some(line) = extraction_line(item) {
            lines.push(format!("{} {}: {line}", setup.corner, item.case.name));
        }
    }
    for row in comparisons {
        lines.push(format!(
            "{} {} {} {}: delay {:.3} ps reference, {:.3} ps reduced, ratio {:.4}; slew ratio {:.4}",
            setup.corner,
            row.case,
            row.driver,
            row.edge.name(),
            row.reference.delay * 1e12,
            row.reduced.delay * 1e12,
            row.delay_ratio,
            row.slew_ratio
        ));
    }
    for item in prepared {
        for kind in [NetworkKind::Reference, NetworkKind::Reduced] {
            let moments = item.moments(kind);
            let [y1, y2, y3] = moments.admittance;
            let transfers: Vec<String> = moments
                .transfers
                .iter()
                .map(|t| format!("{} m1 {:e} s m2 {:e} s^2", item.network(kind).nodes[t.node].name, t.m1, t.m2))
                .collect();
            lines.push(format!("{} {} {}: y1 {y1:e} F, y2 {y2:e} F s, y3 {y3:e} F s^2; {}", setup.corner, item.case.name, kind.name(), transfers.join("; ")));
        }
        for row in comparisons.iter().filter(|row| row.case == item.case.name) {
            let (reference, reduced) = (&item.moments(NetworkKind::Reference).transfers[0], &item.moments(NetworkKind::Reduced).transfers[0]);
            lines.push(format!(
                "{} {} {} {}: wire {:.3} ps, Elmore {:.3} ps, D2M {:.3} ps reference; wire {:.3} ps, Elmore {:.3} ps, D2M {:.3} ps reduced",
                setup.corner,
                row.case,
                row.driver,
                row.edge.name(),
                row.reference.wire * 1e12,
                reference.elmore() * 1e12,
                reference.d2m() * 1e12,
                row.reduced.wire * 1e12,
                reduced.elmore() * 1e12,
                reduced.d2m() * 1e12
            ));
        }
    }
    lines
}

// worst extraction checks
pub fn extraction_line(item: &Prepared) -> Option<String> {
    let figures = item.extraction.as_ref()?;
    Some(format!(
        "extraction: total capacitance within {:.1e}% ({}), {}, DC resistance within {:.1e}% of the hand calculation ({}), {}",
        figures.cap.0 * 100.0,
        figures.cap.1,
        if figures.coupling.1.is_empty() { "no coupling".to_string() } else { format!("coupling within {:.1e}% ({})", figures.coupling.0 * 100.0, figures.coupling.1) },
        figures.dc.0 * 100.0,
        figures.dc.1,
        if figures.connected { "every port and far end connected" } else { "NOT CONNECTED" }
    ))
}

fn passes(item: &Prepared, comparisons: &[DelayComparison]) -> bool {
    item.checks.failures.is_empty() && comparisons.iter().filter(|row| row.case == item.case.name).all(|row| row.delay_ratio <= 1.0)
}

pub struct CornerRun {
    pub setup: Setup,
    pub prepared: Vec<Prepared>,
    pub comparisons: Vec<DelayComparison>,
    pub study: halo_study::Study,
    // spacing (um) and victim coupling
    pub sweep: Vec<(f64, f64)>,
    pub drivers: table_check::Check,
    pub sta: comparison::StaComparison,
    pub objectives: Vec<ObjectiveRow>,
}

// missed nets named, not written
pub fn write_outputs(table: &CaseTable, thresholds: &Thresholds, corners: &[CornerRun]) -> Result<bool, String> {
    let mut report = String::from("# oxbow-reduce run\n\n");
    report.push_str(&format!(
        "Written by `oxbow-reduce run` on the case table, {} cases, TICER {}, drivers {}.\n\n",
        table.cases.len(),
        thresholds.describe(),
        table.drivers.iter().map(|d| d.cell.as_str()).collect::<Vec<_>>().join(", ")
    ));
    let mut misses = Vec::new();
    let mut listed = Vec::new();
    let mut unlisted = Vec::new();
    let mut stale = Vec::new();
    let mut failures = Vec::new();
    for CornerRun { setup, prepared, comparisons, study, sweep, drivers, sta, objectives } in corners {
        // routes to write
        let route_written = |item: &Prepared| !sta.leaves_out(&item.case.name, NetworkKind::Reduced) && passes(item, comparisons);
        report.push_str(&format!("## Corner {}\n\n", setup.corner));
        report.push_str(&format!(
            "Windowing study at {}: the victim's total coupling in Magic's flat extraction at halos of 1 to 20 um. A case needs the smallest halo that captures {}% of its coupling at 20 um, and every stage below extracts with the largest class halo, {} um. The article's claim is that halo boundaries capture at least 99 percent of the coupling of an infinite-domain 3D solver (Calibrating Reduced Order Parasitic Models, section Foundry Techfile Qualification and Signoff Flow Execution); the reference here is Magic at 20 um, not a field solver.\n\n",
            setup.style,
            100.0 * halo_study::CAPTURE,
            study.halo_um
        ));
        for line in halo_study::lines(study)? {
            report.push_str(&line);
            report.push('\n');
        }
        let (violations, _) = sweep::violations(sweep)?;
        report.push_str(&format!("\nSpacing sweep of the bus class at the default 8 um halo, {violations} monotonicity violations.\n\n| Spacing (um) | Victim coupling (fF) | Check |\n| --- | --- | --- |\n"));
        for line in sweep::table_rows(sweep)? {
            report.push_str(&line);
            report.push('\n');
        }
        report.push('\n');
        report.push_str("| Case | Role | Nodes | Section (um) | Eliminated | Reduced nodes | Elements | Reduced elements | Checks |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n");
        let mut texts = Vec::new();
        for item in prepared {
            report.push_str(&format!(
                "| {} | {} | {} | {:.2} | {} | {} | {} | {} | {} |\n",
                item.case.name,
                item.case.role.name(),
                item.refined.network.nodes.len(),
                item.refined.section_um(&item.case),
                item.reduction.eliminated,
                item.reduction.network.nodes.len(),
                item.refined.network.element_count(),
                item.reduction.network.element_count(),
                if item.checks.failures.is_empty() { "pass".to_string() } else { item.checks.failures.join("; ") }
            ));
            if sta.leaves_out(&item.case.name, NetworkKind::Reference) {
                listed.push(format!("{} {} (left out of reference.spef)", setup.corner, item.case.name));
            }
            if route_written(item) {
                texts.push(spice::write_all(&item.reduction.network));
            } else if sta.leaves_out(&item.case.name, NetworkKind::Reduced) {
                listed.push(format!("{} {} (left out of the routes)", setup.corner, item.case.name));
            } else {
                misses.push(format!("{} {}", setup.corner, item.case.name));
            }
        }
        report.push_str(&objective_table(&setup.corner, objectives));
        let checked: Vec<String> = prepared.iter().filter_map(|item| extraction_line(item).map(|line| format!("| {} | {} |\n", item.case.name, line.trim_start_matches("extraction: ")))).collect();
        if !checked.is_empty() {
            report.push_str("\nExtraction checks against Magic's flat extraction of the same layout (worst net or pair named; limits 0.5% for capacitance and coupling, 2% for DC resistance).\n\n| Case | Worst values |\n| --- | --- |\n");
            report.push_str(&checked.concat());
        }
        report.push_str("\nRefinement: sections, nodes, D2M and ideal-step far-end delay at each level; the marked level is the one kept.\n\n| Case | Sections | Nodes | D2M (ps) | Step delay (ps) | Kept |\n| --- | --- | --- | --- | --- | --- |\n");
        for item in prepared {
            for (index, level) in item.refined.levels.iter().enumerate() {
                report.push_str(&format!(
                    "| {} | {} | {} | {:.4} | {:.4} | {} |\n",
                    item.case.name,
                    level.sections,
                    level.nodes,
                    level.d2m * 1e12,
                    level.step_delay * 1e12,
                    if index == item.refined.reached { "yes" } else { "" }
                ));
            }
        }
        report.push_str("\nDelay is driver input to far end, wire delay driver output to far end, both at half the supply. Elmore and D2M are the far end's estimates from the moments of the network driven at its driver port by an ideal step, with the load and with quiet neighbours held at their driver ports as in the decks, so they are the same for every driver and edge. None of them is gated.\n\n| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio | Reference wire (ps) | Reference Elmore (ps) | Reference D2M (ps) | Reduced wire (ps) | Reduced Elmore (ps) | Reduced D2M (ps) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n");
        for row in comparisons {
            let item = prepared.iter().find(|item| item.case.name == row.case).ok_or_else(|| format!("{} {}: no moments for case {}", setup.corner, row.driver, row.case))?;
            let (reference, reduced) = (&item.moments(NetworkKind::Reference).transfers[0], &item.moments(NetworkKind::Reduced).transfers[0]);
            report.push_str(&format!(
                "| {} | {} | {} | {:.3} | {:.3} | {:.4} | {:.3} | {:.3} | {:.4} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |\n",
                row.case,
                row.driver,
                row.edge.name(),
                row.reference.delay * 1e12,
                row.reduced.delay * 1e12,
                row.delay_ratio,
                row.reference.slew * 1e12,
                row.reduced.slew * 1e12,
                row.slew_ratio,
                row.reference.wire * 1e12,
                reference.elmore() * 1e12,
                reference.d2m() * 1e12,
                row.reduced.wire * 1e12,
                reduced.elmore() * 1e12,
                reduced.d2m() * 1e12
            ));
        }
        report.push('\n');
        let path = PathBuf::from("build/out").join(&setup.corner).join("routes.sp");
        let header = format!("* reduced routes at {}, written by oxbow-reduce run with TICER {}\n", setup.corner, thresholds.describe());
        output::write_atomic(&path, &format!("{header}{}", texts.join("\n")))?;

        report.push_str(&format!("Drivers at {}: each extracted by Magic from the kit's layout with capacitance only and with resistance and capacitance, and checked alone against the kit's tables; the decks take the extraction whose median error is smaller, and a driver and edge more than {}% from its table is left out of the STA comparison (doc/drivers.rst).\n\n```\n", setup.corner, table_check::MISS_LIMIT * 100.0));
        for line in table_check::lines(drivers, &table.drivers) {
            report.push_str(&line);
            report.push('\n');
        }
        report.push_str(&format!("{}\n```\n\n", drivers.at(&setup.corner)?.describe()));
        report.push_str(&format!("OpenSTA against ngspice at {} with every coupling to a quiet neighbour grounded (doc/sta_comparison.rst). Each error is split at the driver's output into a cell part and a wire part. Only the items listed in signoff/pending are left out: a driver's edge from the figure, and a case from the figure and from that SPEF's written outputs (the routes for the reduced SPEF, reference.spef for the reference one).\n\n```\n", setup.corner));
        for line in sta.lines()? {
            report.push_str(&line);
            report.push('\n');
        }
        report.push_str("```\n\n");
        unlisted.extend(sta.unlisted_misses()?);
        stale.extend(sta.stale().into_iter().map(|item| format!("{} ({})", item.key, item.measured)));
        let references: Vec<&Network> = prepared.iter().filter(|item| !sta.leaves_out(&item.case.name, NetworkKind::Reference)).map(|item| &item.refined.network).collect();
        let passed: Vec<&Network> = prepared.iter().filter(|item| route_written(item)).map(|item| &item.reduction.network).collect();
        let files = [
            ("reference.spef", references, format!("reference networks at {}, written by oxbow-reduce run", setup.corner)),
            ("routes.spef", passed, format!("reduced routes at {} that passed, written by oxbow-reduce run with TICER {}", setup.corner, thresholds.describe())),
        ];
        let readings = write_spef(table, &setup.corner, &PathBuf::from("build/out").join(&setup.corner), &reduction::run_root(setup).join("sta"), &files);
        report.push_str(&spef_table(table, &setup.corner, &readings));
        failures.extend(readings.into_iter().filter_map(Result::err).map(|error| format!("{}: {error}", setup.corner)));
    }
    if misses.is_empty() {
        report.push_str("Every net passed the reduction checks and its delay bound at every corner.\n");
    } else {
        report.push_str(&format!("Left out of the routes because they missed: {}.\n", misses.join(", ")));
    }
    if !listed.is_empty() {
        report.push_str(&format!("\nLeft out because signoff/pending lists them: {}.\n", listed.join(", ")));
    }
    if !unlisted.is_empty() {
        report.push_str(&format!("\nMisses of OpenSTA that signoff/pending does not list: {}.\n", unlisted.join("; ")));
    }
    if !stale.is_empty() {
        report.push_str(&format!("\nListed items that pass, whose rows of signoff/pending are stale: {}.\n", stale.join(", ")));
    }
    output::write_atomic(&PathBuf::from("build/out/report.md"), &report)?;
    for miss in &misses {
        eprintln!("miss: {miss}");
    }
    for miss in &unlisted {
        eprintln!("miss: {miss}");
    }
    for item in &listed {
        eprintln!("listed: {item}");
    }
    for item in &stale {
        eprintln!("stale pending row: {item}");
    }
    for failure in &failures {
        eprintln!("spef: {failure}");
    }
    Ok(misses.is_empty() && unlisted.is_empty() && failures.is_empty())
}

// the two fits of each class side by side
pub fn objective_table(corner: &str, rows: &[ObjectiveRow]) -> String {
    let mut text = format!(
        "\nCalibration at {corner}. Each class takes the least of its three committed corner values for each objective. The objective is evaluated here over the class's fit cases at this corner; nodes, elements and the ngspice ratios are those of its held-out cases reduced at that threshold. The written routes use the coupling-weighted threshold (Calibrating Reduced Order Parasitic Models, section Quantifying Fringing Field and Coupling Error Profiles).\n\n| Class | Objective | Threshold (ps) | Objective (% RMS) | Coupling-weighted (% RMS) | Worst coupling moment error (%) | Held-out nodes | Reduced nodes | Held-out elements | Reduced elements | Elements kept (%) | Worst delay ratio | Worst slew ratio |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
    );
    let ratio = |value: Option<f64>| value.map(|v| format!("{v:.4}")).unwrap_or_else(|| "none held out".into());
    for row in rows {
        text.push_str(&format!(
            "| {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {} | {} | {} | {} | {:.1} | {} | {} |\n",
            row.class,
            row.objective.name(),
            row.threshold * 1e12,
            row.fit.score.of(row.objective) * 100.0,
            row.fit.score.coupling_weighted * 100.0,
            row.fit.score.worst_coupling * 100.0,
            row.heldout_nodes[0],
            row.heldout_nodes[1],
            row.heldout_elements[0],
            row.heldout_elements[1],
            if row.heldout_elements[0] > 0 { 100.0 * row.heldout_elements[1] as f64 / row.heldout_elements[0] as f64 } else { f64::NAN },
            ratio(row.delay_ratio),
            ratio(row.slew_ratio)
        ));
    }
    let mut classes: Vec<&str> = rows.iter().map(|r| r.class.as_str()).collect();
    classes.dedup();
    text.push('\n');
    for class in classes {
        let uncoupled = rows.iter().filter(|r| r.class == class).all(|r| r.fit.score.worst_coupling == 0.0 && r.fit.score.unweighted == r.fit.score.coupling_weighted);
        let sentence = match ObjectiveRow::hides_coupling(rows, class) {
            Some(false) if uncoupled => format!("Class {class} has no driven neighbour in its fit cases, so both objectives are the same.\n"),
            Some(true) => format!("The unweighted fit of class {class} hides coupling error: at its threshold the coupling-weighted objective is outside the band of 1% RMS.\n"),
            Some(false) => format!("The unweighted fit of class {class} hides no coupling error beyond the band.\n"),
            None => format!("Class {class} has no unweighted fit.\n"),
        };
        text.push_str(&sentence);
    }
    text
}

pub fn write_spef(table: &CaseTable, corner: &str, folder: &Path, run: &Path, files: &[(&str, Vec<&Network>, String)]) -> Vec<Result<sta::Reading, String>> {
    files
        .iter()
        .map(|(name, networks, comment)| {
            let stem = name.trim_end_matches(".spef");
            sta::write_and_read(&folder.join(name), &run.join(stem), networks, &table.drivers, corner, comment)
        })
        .collect()
}

fn spef_table(table: &CaseTable, corner: &str, readings: &[Result<sta::Reading, String>]) -> String {
    let driver = table.drivers.first().map(|d| d.cell.as_str()).unwrap_or("none");
    let liberty = crate::formats::liberty::name(corner).unwrap_or("none");
    let mut text = format!(
        "SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with {liberty}.lib and a Verilog top made from the file, every net driven by {driver}. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit {}%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.\n\n| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |\n| --- | --- | --- | --- | --- | --- |\n",
        sta::CAP_LIMIT * 100.0
    );
    for reading in readings {
        match reading {
            Ok(reading) => {
                let name = reading.file.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
                text.push_str(&format!("| {name} | {} | {} | {} | {:.2e} | {} |\n", reading.nets, reading.elements, reading.bytes, reading.worst * 100.0, reading.worst_net));
            }
            Err(error) => text.push_str(&format!("| failed: {} | | | | | |\n", error.replace('|', "/"))),
        }
    }
    text.push('\n');
    text
}

// A case that the pending list leaves out of a SPEF is not written to it, and
// any failure fails the bench.
pub fn bench_spef(table: &CaseTable, setup: &Setup, prepared: &[Prepared], sta: &comparison::StaComparison) -> Result<Vec<String>, String> {
    let folder = PathBuf::from("build/bench").join(&setup.corner);
    let kept = |kind: NetworkKind| -> Vec<&Network> { prepared.iter().filter(|item| !sta.leaves_out(&item.case.name, kind)).map(|item| item.network(kind)).collect() };
    let files = [
        ("reference.spef", kept(NetworkKind::Reference), format!("reference networks of the CI sample at {}, written by oxbow-reduce bench", setup.corner)),
        ("reduced.spef", kept(NetworkKind::Reduced), format!("reduced networks of the CI sample at {}, written by oxbow-reduce bench", setup.corner)),
    ];
    let mut lines = Vec::new();
    for result in write_spef(table, &setup.corner, &folder, &folder.join("sta"), &files) {
        let reading = result?;
        lines.push(format!(
            "{}: {} nets, {} elements, {} bytes, read back alike and every net annotated in OpenSTA; capacitance within {:.2e}% (net {})",
            reading.file.display(),
            reading.nets,
            reading.elements,
            reading.bytes,
            reading.worst * 100.0,
            reading.worst_net
        ));
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::network::fit::{Objective, Point, Score};

    fn row(class: &str, objective: Objective, unweighted: f64, weighted: f64, worst: f64) -> ObjectiveRow {
        let fit = Point { score: Score { unweighted, coupling_weighted: weighted, worst_coupling: worst }, nodes: [10, 5], elements: [20, 9], failure: None };
        ObjectiveRow { class: class.into(), objective, threshold: 1e-12, fit, heldout_nodes: [40, 10], heldout_elements: [80, 20], delay_ratio: Some(0.25), slew_ratio: None }
    }

    #[test]
    fn objective_table_says_which_fit_hides_coupling() {
        let rows = [
            row("bus", Objective::Unweighted, 0.004, 0.02, 0.25),
            row("bus", Objective::CouplingWeighted, 0.004, 0.004, 0.015),
            row("crossing", Objective::Unweighted, 0.004, 0.009, 0.05),
            row("crossing", Objective::CouplingWeighted, 0.004, 0.009, 0.05),
            row("fill", Objective::Unweighted, 0.006, 0.006, 0.0),
            row("fill", Objective::CouplingWeighted, 0.006, 0.006, 0.0),
        ];
        let text = objective_table("tt", &rows);
        assert!(text.contains("| bus | unweighted | 1.0000 | 0.4000 | 2.0000 | 25.0000 | 40 | 10 | 80 | 20 | 25.0 | 0.2500 | none held out |"), "{text}");
        assert!(text.contains("The unweighted fit of class bus hides coupling error"), "{text}");
        assert!(text.contains("The unweighted fit of class crossing hides no coupling error"), "{text}");
        assert!(text.contains("Class fill has no driven neighbour"), "{text}");
    }
}
