pub mod comparison;
pub mod pending;
pub mod route_spef;

use std::collections::BTreeSet;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{space1, u64 as unsigned};
use nom::character::complete::satisfy;
use nom::combinator::{all_consuming, opt, peek, verify};
use nom::number::complete::double;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

use crate::common::cases::Driver;
use crate::network::Network;
use crate::formats::spef::{self, Connection, Spef};
use crate::{common::output, common::template};

// OpenSTA against network capacitance
pub const CAP_LIMIT: f64 = 0.001;
// OpenSTA reads a few hundred nets in seconds, so a run this long has hung.
pub const TIME_LIMIT: Duration = Duration::from_secs(300);

const MARKER: &str = "oxbow-reduce ";

pub fn version() -> Result<String, String> {
    let output = Command::new("sta").arg("-version").stdin(Stdio::null()).output().map_err(|e| format!("sta: {e}; OpenSTA must be on PATH as sta"))?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() || text.contains(char::is_whitespace) {
        return Err(format!("sta -version printed '{text}'"));
    }
    Ok(text)
}

pub fn port_declarations(ports: &[(String, char)]) -> Vec<String> {
    ports
        .iter()
        .map(|(name, direction)| {
            let word = match direction {
                'I' => "input",
                'O' => "output",
                _ => "inout",
            };
            format!("  {word} {name};")
        })
        .collect()
}

// A net driven from an input port of its own name is that port and gets no
// driver instance.
pub fn verilog(spef: &Spef, drivers: &[Driver]) -> Result<String, String> {
    let declarations = port_declarations(&spef.ports);

    let mut body = Vec::new();
    for net in &spef.nets {
        let from_port = net.connections.iter().any(|c| matches!(c, Connection::Port { name, direction: 'I' } if name == &net.name));
        if from_port {
            if net.connections.len() != 1 {
                return Err(format!("line {}: *D_NET {}: a net driven from its input port connects nothing else", net.line, net.name));
            }
            continue;
        }
        let (instance, pin, cell) = net
            .connections
            .iter()
            .find_map(|c| match c {
                Connection::Pin { instance, pin, direction: 'O', cell: Some(cell) } => Some((instance, pin, cell)),
                _ => None,
            })
            .ok_or_else(|| format!("line {}: *D_NET {} has no driving pin with its cell", net.line, net.name))?;
        let driver = drivers
            .iter()
            .find(|d| &d.cell == cell && &d.output == pin)
            .ok_or_else(|| format!("line {}: *D_NET {}: {cell} with output {pin} is no driver of the case table", net.line, net.name))?;
        let input = spef::input_port(&net.name);
        if !spef.ports.contains(&(input.clone(), 'I')) {
            return Err(format!("*D_NET {}: no input port {input} in *PORTS", net.name));
        }
        let far: Vec<&String> = net
            .connections
            .iter()
            .filter_map(|c| match c {
                Connection::Port { name, direction: 'O' } => Some(name),
                _ => None,
            })
            .collect();
        if far.first() != Some(&&net.name) {
            return Err(format!("line {}: *D_NET {}: the first output port must carry the net's name", net.line, net.name));
        }
        let mut pins = vec![format!(".{}({input})", driver.input)];
        pins.extend(driver.high.iter().map(|p| format!(".{p}(1'b1)")));
        pins.extend(driver.low.iter().map(|p| format!(".{p}(1'b0)")));
        pins.push(format!(".{pin}({})", net.name));
        body.push(format!("  {cell} {instance} ({});", pins.join(", ")));
        for port in &far[1..] {
            body.push(format!("  assign {port} = {};", net.name));
        }
    }
    let names: Vec<String> = spef.ports.iter().map(|(name, _)| format!("  {name}")).collect();
    Ok(format!("module {} (\n{}\n);\n{}\n{}\nendmodule\n", spef.design, names.join(",\n"), declarations.join("\n"), body.join("\n")))
}

pub fn tcl_path(path: &Path) -> Result<String, String> {
    let text = std::path::absolute(path).map_err(|e| format!("{}: {e}", path.display()))?.display().to_string();
    if text.contains(['{', '}', '\\']) {
        return Err(format!("{text}: a path with braces or backslashes cannot be given to OpenSTA"));
    }
    Ok(text)
}

pub fn script(liberty: &Path, verilog: &Path, spef_path: &Path, spef: &Spef) -> Result<String, String> {
    let nets: Vec<String> = spef.nets.iter().map(|net| format!("puts \"{MARKER}net {0}\"\nreport_net -digits 8 {0}", net.name)).collect();
    template::render(
        template::load("sta_read.tcl")?,
        "sta_read.tcl",
        &[("liberty", tcl_path(liberty)?), ("verilog", tcl_path(verilog)?), ("design", spef.design.clone()), ("spef", tcl_path(spef_path)?), ("nets", nets.join("\n"))],
    )
}

pub fn run(folder: &Path, script: &str) -> Result<(String, String), String> {
    run_with(Path::new("sta"), folder, script, TIME_LIMIT)
}

fn run_with(program: &Path, folder: &Path, script: &str, limit: Duration) -> Result<(String, String), String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    std::fs::write(folder.join("read.tcl"), script).map_err(|e| format!("{}/read.tcl: {e}", folder.display()))?;
    let (out_path, err_path) = (folder.join("sta.log"), folder.join("sta.err"));
    let stdout = File::create(&out_path).map_err(|e| format!("{}: {e}", out_path.display()))?;
    let stderr = File::create(&err_path).map_err(|e| format!("{}: {e}", err_path.display()))?;
    let mut child = Command::new(program)
        .args(["-no_init", "-no_splash", "-exit", "read.tcl"])
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(stdout)
        .stderr(stderr)
        .spawn()
        .map_err(|e| format!("{}: {e}; OpenSTA must be on PATH as sta", program.display()))?;
    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().map_err(|e| format!("sta: {e}"))? {
            break status;
        }
        if start.elapsed() > limit {
            child.kill().ok();
            child.wait().ok();
            return Err(format!("{}/read.tcl: OpenSTA did not finish in {} s", folder.display(), limit.as_secs_f64()));
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let out = std::fs::read_to_string(&out_path).map_err(|e| format!("{}: {e}", out_path.display()))?;
    let err = std::fs::read_to_string(&err_path).map_err(|e| format!("{}: {e}", err_path.display()))?;
    if !status.success() {
        let last = err.lines().chain(out.lines()).filter(|l| !l.trim().is_empty()).last().unwrap_or("");
        return Err(format!("{}/read.tcl: OpenSTA exited with {status}: {last}", folder.display()));
    }
    Ok((out, err))
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct NetReport {
    pub name: String,
    // OpenSTA prints a range where a pin's rise and fall capacitances differ,
    // so both ends are kept.
    pub pin_ff: [f64; 2],
    pub wire_ff: f64,
    pub total_ff: [f64; 2],
    pub drivers: Vec<String>,
    pub loads: Vec<String>,
}

// report_arrival min and max
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Arrival {
    pub name: String,
    pub rise: (f64, f64),
    pub fall: (f64, f64),
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Report {
    pub unannotated: Vec<String>,
    pub partial: Vec<String>,
    pub nets: Vec<NetReport>,
    pub arrivals: Vec<Arrival>,
}

fn found(kind: &'static str) -> impl Fn(&str) -> IResult<&str, u64> {
    move |input| delimited(tag("Found "), unsigned, (tag(" "), tag(kind), tag(" drivers."))).parse(input)
}

fn labelled<'a>(label: &'static str) -> impl Parser<&'a str, Output = f64, Error = nom::error::Error<&'a str>> {
    preceded((tag(label), tag(":"), space1), double)
}

// value or range (6.676-7.337)
fn labelled_range<'a>(label: &'static str) -> impl Parser<&'a str, Output = [f64; 2], Error = nom::error::Error<&'a str>> {
    let upper = preceded((tag("-"), peek(satisfy(|c: char| c.is_ascii_digit()))), double);
    let range = preceded((tag(label), tag(":"), space1), (double, opt(upper))).map(|(least, greatest)| [least, greatest.unwrap_or(least)]);
    verify(range, |[least, greatest]: &[f64; 2]| least <= greatest)
}

fn pin_line(input: &str) -> IResult<&str, &str> {
    let (rest, name) = take_while1(|c: char| !c.is_whitespace()).parse(input)?;
    let (rest, _) = (space1, take_while1(|c: char| c.is_ascii_alphabetic()), space1).parse(rest)?;
    // a port with a load set on it also prints that load
    let loaded = whole((tag("port pin"), space1, double), rest).is_some();
    if rest == "port" || loaded || (rest.starts_with('(') && rest.ends_with(')')) { Ok(("", name)) } else { Err(nom::Err::Error(nom::error::Error::new(rest, nom::error::ErrorKind::Tag))) }
}

fn arrival_line(input: &str) -> IResult<&str, ((f64, f64), (f64, f64))> {
    let pair = |input| (double, tag(":"), double).map(|(min, _, max)| (min, max)).parse(input);
    (tag("r"), space1, pair, space1, tag("f"), space1, pair).map(|(_, _, rise, _, _, _, fall)| (rise, fall)).parse(input)
}

fn whole<'a, O>(parser: impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>, line: &'a str) -> Option<O> {
    all_consuming(parser).parse(line.trim()).ok().map(|(_, output)| output)
}

// OpenSTA keeps capacitance in single precision.
const LOAD_PRECISION: f64 = 1e-6;

pub fn check_load(net: &str, pin_ff: [f64; 2], loaded: f64, log: &str) -> Result<(), String> {
    for found in pin_ff {
        if !((found - loaded).abs() <= LOAD_PRECISION * loaded) {
            return Err(format!("{log}: net {net}: OpenSTA's pin capacitance {found} fF is not the far-end load {loaded} fF"));
        }
    }
    Ok(())
}

// anything unexpected fails
pub fn parse(stdout: &str, stderr: &str, origin: &str) -> Result<Report, String> {
    for line in stdout.lines().chain(stderr.lines()) {
        if line.contains("Warning") || line.contains("Error") {
            return Err(format!("{origin}: OpenSTA: {}", line.trim()));
        }
    }
    if let Some(line) = stderr.lines().find(|l| !l.trim().is_empty()) {
        return Err(format!("{origin}: OpenSTA wrote to its error output: '{}'", line.trim()));
    }
    let unparsed = |line: &str| format!("{origin}: unparsed line of OpenSTA's output: '{line}'");
    let missing = |what: &str| format!("{origin}: OpenSTA's output has no {what}");
    let mut lines = stdout.lines().filter(|l| !l.trim().is_empty()).peekable();
    let mut report = Report::default();

    // annotation
    match lines.next() {
        Some(line) if line == format!("{MARKER}annotation") => {}
        Some(line) => return Err(unparsed(line)),
        None => return Err(missing("annotation report")),
    }
    for (kind, list) in [("unannotated", &mut report.unannotated), ("partially unannotated", &mut report.partial)] {
        let line = lines.next().ok_or_else(|| missing(&format!("count of {kind} drivers")))?;
        let count = whole(found(kind), line).ok_or_else(|| unparsed(line))?;
        for _ in 0..count {
            let line = lines.next().ok_or_else(|| missing(&format!("list of {count} {kind} drivers")))?;
            if !line.starts_with(' ') || line.split_whitespace().count() != 1 {
                return Err(unparsed(line));
            }
            list.push(line.trim().to_string());
        }
    }

    // nets and arrivals
    loop {
        let line = lines.next().ok_or_else(|| missing("end marker; the script stopped early"))?;
        if line == format!("{MARKER}end") {
            break;
        }
        if let Some(name) = line.strip_prefix(MARKER).and_then(|rest| rest.strip_prefix("arrival ")) {
            let line = lines.next().ok_or_else(|| missing(&format!("arrival at {name}")))?;
            let (rise, fall) = whole(arrival_line, line).ok_or_else(|| unparsed(line))?;
            report.arrivals.push(Arrival { name: name.to_string(), rise, fall });
            continue;
        }
        let name = line.strip_prefix(MARKER).and_then(|rest| rest.strip_prefix("net ")).ok_or_else(|| unparsed(line))?;
        let mut net = NetReport { name: name.to_string(), ..NetReport::default() };
        match lines.next() {
            Some(line) if line == format!("Net {name}") => {}
            Some(line) => return Err(unparsed(line)),
            None => return Err(missing(&format!("report_net of {name}"))),
        }
        let (mut pin_capacitance, mut wire, mut total, mut group) = (None, None, None, None);
        while let Some(line) = lines.next_if(|line| !line.starts_with(MARKER)) {
            let counted = whole(preceded(tag("Number of "), (take_while1(|c: char| c.is_ascii_alphabetic()), tag(":"), space1, unsigned)), line).is_some();
            if let Some(value) = whole(labelled_range("Pin capacitance"), line) {
                pin_capacitance = Some(value);
            } else if let Some(value) = whole(labelled("Wire capacitance"), line) {
                wire = Some(value);
            } else if let Some(value) = whole(labelled_range("Total capacitance"), line) {
                total = Some(value);
            } else if line == "Driver pins" || line == "Load pins" {
                group = Some(line);
            } else if let (true, Some(pin), Some(group)) = (line.starts_with(' '), whole(pin_line, line), group) {
                if group == "Driver pins" { net.drivers.push(pin.to_string()) } else { net.loads.push(pin.to_string()) }
            } else if !counted {
                return Err(unparsed(line));
            }
        }
        net.pin_ff = pin_capacitance.ok_or_else(|| missing(&format!("Pin capacitance of {name}")))?;
        net.wire_ff = wire.ok_or_else(|| missing(&format!("Wire capacitance of {name}")))?;
        net.total_ff = total.ok_or_else(|| missing(&format!("Total capacitance of {name}")))?;
        report.nets.push(net);
    }
    if let Some(line) = lines.next() {
        return Err(unparsed(line));
    }
    Ok(report)
}

// Only a port without a net in the SPEF (a driver's input port, a cell's
// supply port) may be left unannotated.
pub fn check_annotation(report: &Report, spef: &Spef, origin: &str) -> Result<(), String> {
    let nets: BTreeSet<&str> = spef.nets.iter().map(|net| net.name.as_str()).collect();
    let inputs: BTreeSet<&str> = spef.ports.iter().filter(|(name, direction)| *direction != 'O' && !nets.contains(name.as_str())).map(|(name, _)| name.as_str()).collect();
    if let Some(name) = report.unannotated.iter().find(|name| !inputs.contains(name.as_str())) {
        return Err(format!("{origin}: OpenSTA finds the driver {name} unannotated"));
    }
    if let Some(name) = report.partial.first() {
        return Err(format!("{origin}: OpenSTA finds the driver {name} partially unannotated"));
    }
    for net in &spef.nets {
        let reported = report.nets.iter().find(|reported| reported.name == net.name).ok_or_else(|| format!("{origin}: OpenSTA reported no net {}", net.name))?;
        let mut drivers = Vec::new();
        let mut loads = Vec::new();
        for connection in &net.connections {
            match connection {
                Connection::Pin { instance, pin, direction: 'O', .. } => drivers.push(format!("{instance}/{pin}")),
                Connection::Port { name, direction: 'I' } => drivers.push(name.clone()),
                Connection::Port { name, .. } => loads.push(name.clone()),
                Connection::Pin { instance, pin, .. } => loads.push(format!("{instance}/{pin}")),
            }
        }
        let sorted = |list: &[String]| list.iter().cloned().collect::<BTreeSet<_>>();
        if sorted(&reported.drivers) != sorted(&drivers) || sorted(&reported.loads) != sorted(&loads) {
            return Err(format!(
                "{origin}: net {}: OpenSTA reports drivers {} and loads {}, the SPEF connects {} and {}",
                net.name,
                reported.drivers.join(" "),
                reported.loads.join(" "),
                drivers.join(" "),
                loads.join(" ")
            ));
        }
    }
    Ok(())
}

// OpenSTA adds a capacitor between two nodes of one net at both nodes, the
// way it grounds coupling, so such a capacitor counts twice.
pub fn opensta_capacitance_ff(network: &Network, net: usize) -> f64 {
    let on = |node: usize| network.nodes[node].net == net;
    let same_net: f64 = network.capacitors.iter().filter(|c| on(c.a) && c.b.is_some_and(on)).map(|c| c.farads).sum();
    (network.total_capacitance(net) + 2.0 * same_net) * 1e15
}

// rows of (net, expected, found)
pub fn worst_capacitance(rows: &[(String, f64, f64)]) -> Result<(f64, String), String> {
    if rows.is_empty() {
        return Err("no net to compare".into());
    }
    let mut worst = (f64::NEG_INFINITY, String::new());
    for (net, expected, found) in rows {
        if !(*expected > 0.0 && expected.is_finite()) {
            return Err(format!("net {net}: the network's capacitance {expected} fF is not above zero"));
        }
        if !found.is_finite() {
            return Err(format!("net {net}: OpenSTA's capacitance is {found}"));
        }
        let difference = (found - expected).abs() / expected;
        if difference > worst.0 {
            worst = (difference, net.clone());
        }
    }
    Ok(worst)
}

pub fn check_capacitance(rows: &[(String, f64, f64)]) -> Result<(f64, String), String> {
    let (worst, net) = worst_capacitance(rows)?;
    if !(worst <= CAP_LIMIT) {
        let row = rows.iter().find(|row| row.0 == net).unwrap();
        return Err(format!("net {net}: OpenSTA reads {:.6} fF, the network holds {:.6} fF, {:.4}% apart, more than {}%", row.2, row.1, worst * 100.0, CAP_LIMIT * 100.0));
    }
    Ok((worst, net))
}

// one written SPEF
#[derive(Clone, Debug)]
pub struct Reading {
    pub file: PathBuf,
    pub nets: usize,
    pub elements: usize,
    pub bytes: usize,
    pub worst: f64,
    pub worst_net: String,
}

pub fn read_with_opensta(spef: &Spef, spef_path: &Path, folder: &Path, drivers: &[Driver], corner: &str) -> Result<Report, String> {
    let liberty = crate::formats::liberty::path(corner)?;
    let verilog_path = folder.join("top.v");
    output::write_atomic(&verilog_path, &verilog(spef, drivers).map_err(|e| format!("{}: {e}", spef_path.display()))?)?;
    let script = script(&liberty, &verilog_path, spef_path, spef)?;
    let (stdout, stderr) = run(folder, &script)?;
    parse(&stdout, &stderr, &folder.join("sta.log").display().to_string())
}

// first driver drives every net
pub fn write_and_read(path: &Path, folder: &Path, networks: &[&Network], drivers: &[Driver], corner: &str, comment: &str) -> Result<Reading, String> {
    let driver = drivers.first().ok_or("the case table has no driver")?;
    output::write_atomic(path, &spef::write(networks, driver, comment)?)?;

    // read back from disk
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{origin}: {e}"))?;
    let spef = spef::read(&text, &origin)?;
    let elements = spef::compare(&spef, networks, driver, &origin)?;
    if spef.nets.is_empty() {
        return Err(format!("{origin}: no net for OpenSTA to read"));
    }

    let report = read_with_opensta(&spef, path, folder, drivers, corner)?;
    check_annotation(&report, &spef, &origin)?;
    let mut rows = Vec::new();
    for network in networks {
        for (index, net) in network.nets.iter().enumerate() {
            let reported = report.nets.iter().find(|reported| reported.name == net.name).ok_or_else(|| format!("{origin}: OpenSTA reported no net {}", net.name))?;
            rows.push((net.name.clone(), opensta_capacitance_ff(network, index), reported.wire_ff));
        }
    }
    let (worst, worst_net) = check_capacitance(&rows).map_err(|e| format!("{origin}: {e}"))?;
    Ok(Reading { file: path.to_path_buf(), nets: spef.nets.len(), elements, bytes: text.len(), worst, worst_net })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::formats::spef::tests::{buffer, bus};

    const OUTPUT: &str = "oxbow-reduce annotation
Found 2 unannotated drivers.
 in_a
 in_b
Found 0 partially unannotated drivers.
oxbow-reduce net a
Net a
 Pin capacitance: 0.00000000
 Wire capacitance: 30.00000000
 Total capacitance: 30.00000000
 Number of drivers: 1
 Number of loads: 2
 Number of pins: 3

Driver pins
 d_a/X output (sky130_fd_sc_hd__buf_8)

Load pins
 a output port
 a_far2 output port

oxbow-reduce end
";

    const ARRIVALS: &str = "oxbow-reduce annotation
Found 1 unannotated drivers.
 in_a
Found 0 partially unannotated drivers.
oxbow-reduce net a
Net a
 Pin capacitance: 5.00000000
 Wire capacitance: 30.00000000
 Total capacitance: 35.00000000
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 d_a/Y output (sky130_fd_sc_hd__inv_2)

Load pins
 a output port pin 5.00000000

oxbow-reduce net a_n1
Net a_n1
 Pin capacitance: 0.00000000
 Wire capacitance: 12.50000000
 Total capacitance: 12.50000000
 Number of drivers: 1
 Number of loads: 0
 Number of pins: 1

Driver pins
 a_n1 input port

oxbow-reduce arrival in_a
 r 0.000000:0.000000 f 0.000000:0.000000
oxbow-reduce arrival d_a/Y
 r 76.013000:76.013000 f 48.704400:48.704400
oxbow-reduce arrival a
 r 1234.567890:1234.567891 f 301.250000:301.250000
oxbow-reduce end
";

    #[test]
    fn pin_capacitance_range_is_read() {
        let text = ARRIVALS.replacen(" Pin capacitance: 5.00000000", " Pin capacitance: 6.67599964-7.33700037", 1).replacen(" Total capacitance: 35.00000000", " Total capacitance: 36.67599964-37.33700037", 1);
        let report = parse(&text, "", "sta.log").unwrap();
        assert_eq!(report.nets[0].pin_ff, [6.67599964, 7.33700037]);
        assert_eq!(report.nets[0].total_ff, [36.67599964, 37.33700037]);
        assert_eq!(report.nets[1].pin_ff, [0.0; 2]);
        for garbled in ["6.67599964-", "6.67599964-7.3x", "6.67599964--7.33700037", "6.67599964 7.33700037", "-", "7.33700037-6.67599964"] {
            let text = ARRIVALS.replacen("Pin capacitance: 5.00000000", &format!("Pin capacitance: {garbled}"), 1);
            assert!(parse(&text, "", "sta.log").unwrap_err().contains("unparsed line"), "{garbled}");
        }
    }

    #[test]
    fn load_just_past_single_precision_fails_at_either_end_of_a_range() {
        check_load("OUT", [10.0 * (1.0 + 0.9e-6); 2], 10.0, "s").unwrap();
        check_load("OUT", [10.0 * (1.0 - 0.9e-6), 10.0 * (1.0 + 0.9e-6)], 10.0, "s").unwrap();
        for found in [10.0 * (1.0 + 1.1e-6), 10.0 * (1.0 - 1.1e-6), 5.0, f64::NAN] {
            for range in [[found, 10.0], [10.0, found]] {
                let error = check_load("OUT", range, 10.0, "s").unwrap_err();
                assert!(error.contains("is not the far-end load 10 fF"), "{range:?}");
            }
        }
    }

    #[test]
    fn arrival_report_is_read() {
        let report = parse(ARRIVALS, "", "sta.log").unwrap();
        assert_eq!(report.nets.len(), 2);
        assert_eq!(report.nets[0].pin_ff, [5.0; 2]);
        assert_eq!(report.nets[0].total_ff, [35.0; 2]);
        assert_eq!(report.nets[0].loads, ["a"]);
        assert_eq!(report.nets[1].drivers, ["a_n1"]);
        assert!(report.nets[1].loads.is_empty());
        let names: Vec<&str> = report.arrivals.iter().map(|a| a.name.as_str()).collect();
        assert_eq!(names, ["in_a", "d_a/Y", "a"]);
        assert_eq!(report.arrivals[1].rise, (76.013, 76.013));
        assert_eq!(report.arrivals[1].fall, (48.7044, 48.7044));
        assert_eq!(report.arrivals[2].rise, (1234.56789, 1234.567891));
    }

    #[test]
    fn unparsed_or_missing_arrival_line_fails() {
        let garbled = ARRIVALS.replace(" r 76.013000:76.013000 f", " r 76.013000 f");
        assert_eq!(parse(&garbled, "", "s").unwrap_err(), "s: unparsed line of OpenSTA's output: ' r 76.013000 f 48.704400:48.704400'");
        let swapped = ARRIVALS.replace(" r 76.013000:76.013000 f 48.704400:48.704400", " f 48.704400:48.704400 r 76.013000:76.013000");
        assert!(parse(&swapped, "", "s").unwrap_err().contains("unparsed"));
        let extra = ARRIVALS.replace(" r 0.000000:0.000000 f 0.000000:0.000000\n", " r 0.000000:0.000000 f 0.000000:0.000000\n r 0.000000:0.000000 f 0.000000:0.000000\n");
        assert!(parse(&extra, "", "s").unwrap_err().contains("unparsed"));
        let lost = ARRIVALS.replace("oxbow-reduce arrival a\n r 1234.567890:1234.567891 f 301.250000:301.250000\n", "oxbow-reduce arrival a\n");
        assert!(parse(&lost, "", "s").unwrap_err().contains("'oxbow-reduce end'"));
        let cut = ARRIVALS.replace(" r 1234.567890:1234.567891 f 301.250000:301.250000\noxbow-reduce end\n", "");
        assert!(parse(&cut, "", "s").unwrap_err().contains("no arrival at a"));
        let scaled = ARRIVALS.replace(" a output port pin 5.00000000", " a output port pin 5 pF");
        assert!(parse(&scaled, "", "s").unwrap_err().contains("' a output port pin 5 pF'"));
    }

    #[test]
    fn warning_among_the_arrivals_fails() {
        let warned = ARRIVALS.replace("oxbow-reduce arrival a\n", "Warning 1551: sta.tcl line 30, a is not a pin.\noxbow-reduce arrival a\n");
        assert_eq!(parse(&warned, "", "s").unwrap_err(), "s: OpenSTA: Warning 1551: sta.tcl line 30, a is not a pin.");
    }

    fn rows(pairs: &[(&str, f64, f64)]) -> Vec<(String, f64, f64)> {
        pairs.iter().map(|(net, expected, found)| (net.to_string(), *expected, *found)).collect()
    }

    #[test]
    fn capacitance_a_fifth_percent_off_fails_in_either_order() {
        let off = ("a", 100.0, 100.2);
        let near = ("b", 100.0, 99.95);
        for order in [rows(&[off, near]), rows(&[near, off])] {
            let error = check_capacitance(&order).unwrap_err();
            assert!(error.starts_with("net a: OpenSTA reads 100.200000 fF") && error.contains("0.2000% apart"), "{error}");
        }
        for order in [rows(&[("a", 100.0, 100.05), ("b", 100.0, 99.92)]), rows(&[("b", 100.0, 99.92), ("a", 100.0, 100.05)])] {
            let (worst, net) = check_capacitance(&order).unwrap();
            assert_eq!(net, "b");
            assert!((worst - 0.0008).abs() < 1e-12, "{worst}");
        }
    }

    #[test]
    fn capacitance_just_past_the_limit_fails() {
        assert!(check_capacitance(&rows(&[("a", 100.0, 100.1001)])).is_err());
        assert!(check_capacitance(&rows(&[("a", 100.0, 99.8999)])).is_err());
        assert!(check_capacitance(&rows(&[("a", 100.0, 100.0999)])).is_ok());
        assert!(check_capacitance(&rows(&[("a", 100.0, 99.9001)])).is_ok());
    }

    #[test]
    fn capacitance_without_a_value_fails() {
        assert!(check_capacitance(&[]).unwrap_err().contains("no net"));
        assert!(check_capacitance(&rows(&[("a", 0.0, 0.0)])).unwrap_err().contains("not above zero"));
        assert!(check_capacitance(&rows(&[("a", 10.0, f64::NAN)])).unwrap_err().contains("NaN"));
        assert!(check_capacitance(&rows(&[("a", 10.0, 10.0), ("b", f64::NAN, 10.0)])).is_err());
    }

    #[test]
    fn report_is_read() {
        let report = parse(OUTPUT, "", "sta.log").unwrap();
        assert_eq!(report.unannotated, ["in_a", "in_b"]);
        assert_eq!(report.nets.len(), 1);
        assert_eq!(report.nets[0].wire_ff, 30.0);
        assert_eq!(report.nets[0].drivers, ["d_a/X"]);
        assert_eq!(report.nets[0].loads, ["a", "a_far2"]);
    }

    #[test]
    fn warning_or_error_line_fails() {
        let warned = OUTPUT.replace("Found 0 partially", "Warning 1650: a.spef line 35, net zz not found.\nFound 0 partially");
        assert_eq!(parse(&warned, "", "sta.log").unwrap_err(), "sta.log: OpenSTA: Warning 1650: a.spef line 35, net zz not found.");
        let error = parse(OUTPUT, "Error: 1670 a.spef line 31, syntax error\n", "sta.log").unwrap_err();
        assert!(error.contains("syntax error"), "{error}");
        assert!(parse(OUTPUT, "something else\n", "sta.log").unwrap_err().contains("error output"));
    }

    #[test]
    fn missing_section_fails() {
        let cut = |from: &str, to: &str| {
            let start = OUTPUT.find(from).unwrap();
            let end = OUTPUT[start..].find(to).map(|e| start + e).unwrap_or(OUTPUT.len());
            format!("{}{}", &OUTPUT[..start], &OUTPUT[end..])
        };
        assert!(parse(&cut("oxbow-reduce end", "\u{0}"), "", "s").unwrap_err().contains("no end marker"));
        assert!(parse(&cut(" Wire capacitance", " Total"), "", "s").unwrap_err().contains("no Wire capacitance of a"));
        assert!(parse(&cut("Found 0 partially", "oxbow-reduce net"), "", "s").unwrap_err().contains("unparsed line of OpenSTA's output: 'oxbow-reduce net a'"));
        assert!(parse(&cut("oxbow-reduce annotation", "oxbow-reduce net"), "", "s").unwrap_err().contains("unparsed"));
        assert!(parse(&cut(" in_b\n", "Found 0"), "", "s").unwrap_err().contains("unparsed line of OpenSTA's output: 'Found 0 partially"));
        assert!(parse("", "", "s").unwrap_err().contains("no annotation report"));
        assert!(parse(&OUTPUT.replace("Net a\n", ""), "", "s").unwrap_err().contains("unparsed"));
    }

    #[test]
    fn unknown_line_fails() {
        let odd = OUTPUT.replace(" Number of pins: 3", " Number of pins: 3\n Coupling: 4");
        assert!(parse(&odd, "", "s").unwrap_err().contains("' Coupling: 4'"));
        assert!(parse(&format!("{OUTPUT}trailing\n"), "", "s").unwrap_err().contains("'trailing'"));
    }

    fn two_nets() -> Spef {
        let text = spef::write(&[&bus()], &buffer(), "").unwrap();
        spef::read(&text, "bus.spef").unwrap()
    }

    #[test]
    fn unannotated_net_of_the_spef_fails() {
        let spef = two_nets();
        let mut report = Report { unannotated: vec!["in_v".into(), "in_v_n1".into(), "in_v_n2".into()], ..Report::default() };
        for net in &spef.nets {
            report.nets.push(NetReport { name: net.name.clone(), drivers: vec![format!("d_{}/X", net.name)], loads: vec![net.name.clone()], ..NetReport::default() });
        }
        check_annotation(&report, &spef, "s").unwrap();

        let mut left = report.clone();
        left.unannotated.push("d_v_n1/X".into());
        assert!(check_annotation(&left, &spef, "s").unwrap_err().contains("d_v_n1/X unannotated"));
        let mut partial = report.clone();
        partial.partial.push("d_v/X".into());
        assert!(check_annotation(&partial, &spef, "s").unwrap_err().contains("partially"));
        let mut lost = report.clone();
        lost.nets.pop();
        assert!(check_annotation(&lost, &spef, "s").unwrap_err().contains("no net v_n2"));
        let mut moved = report;
        moved.nets[0].loads = vec!["v_n1".into()];
        assert!(check_annotation(&moved, &spef, "s").unwrap_err().contains("loads v_n1"));
    }

    #[test]
    fn verilog_drives_every_net_from_its_own_port() {
        let text = verilog(&two_nets(), &[buffer()]).unwrap();
        assert!(text.starts_with("module oxbow_routes (\n  in_v,\n  v,\n  in_v_n1,\n  v_n1,\n  in_v_n2,\n  v_n2\n);\n  input in_v;\n  output v;\n"), "{text}");
        assert!(text.contains("  sky130_fd_sc_hd__buf_8 d_v_n1 (.A(in_v_n1), .X(v_n1));\n"), "{text}");
        let inverter = Driver { cell: "sky130_fd_sc_hd__inv_2".into(), input: "A".into(), output: "Y".into(), inverting: true, high: Vec::new(), low: Vec::new() };
        assert!(verilog(&two_nets(), &[inverter]).unwrap_err().contains("no driver of the case table"));
    }

    fn quiet_on_ports() -> Spef {
        let network = bus();
        let text = spef::write_driven(&[(&network, spef::Drive { driver: &buffer(), quiet_ports: true })], "").unwrap();
        spef::read(&text, "quiet.spef").unwrap()
    }

    #[test]
    fn verilog_leaves_quiet_neighbours_on_their_input_ports() {
        let text = verilog(&quiet_on_ports(), &[buffer()]).unwrap();
        assert!(text.contains("  input v_n1;\n") && text.contains("  input v_n2;\n"), "{text}");
        assert_eq!(text.matches("sky130_fd_sc_hd__buf_8 ").count(), 1, "{text}");
        assert!(!text.contains("assign"), "{text}");
    }

    #[test]
    fn quiet_neighbour_on_its_input_port_must_be_annotated() {
        let spef = quiet_on_ports();
        let mut report = Report { unannotated: vec!["in_v".into()], ..Report::default() };
        report.nets.push(NetReport { name: "v".into(), drivers: vec!["d_v/X".into()], loads: vec!["v".into()], ..NetReport::default() });
        for name in ["v_n1", "v_n2"] {
            report.nets.push(NetReport { name: name.into(), drivers: vec![name.into()], ..NetReport::default() });
        }
        check_annotation(&report, &spef, "s").unwrap();
        let mut left = report.clone();
        left.unannotated.push("v_n1".into());
        assert!(check_annotation(&left, &spef, "s").unwrap_err().contains("v_n1 unannotated"));
        let mut driven = report;
        driven.nets[1].drivers = vec!["d_v_n1/X".into()];
        assert!(check_annotation(&driven, &spef, "s").unwrap_err().contains("drivers d_v_n1/X"));
    }

    #[test]
    fn same_net_capacitor_counts_twice_for_opensta() {
        let network = bus();
        assert!((opensta_capacitance_ff(&network, 0) - (network.total_capacitance(0) * 1e15 + 2.0 * 1.5e-6)).abs() < 1e-12);
        assert!((opensta_capacitance_ff(&network, 1) - network.total_capacitance(1) * 1e15).abs() < 1e-12);
    }

    #[test]
    fn missing_tool_crash_or_time_out_fails() {
        let folder = std::env::temp_dir().join(format!("oxbow-sta-run-test-{}", std::process::id()));
        let error = run_with(Path::new("nokit-sta"), &folder, "", TIME_LIMIT).unwrap_err();
        assert!(error.contains("nokit-sta") && error.contains("must be on PATH"), "{error}");

        let tool = |name: &str, body: &str| {
            let path = folder.join(name);
            std::fs::write(&path, format!("#!/bin/sh\n{body}\n")).unwrap();
            std::process::Command::new("chmod").arg("+x").arg(&path).status().unwrap();
            path
        };
        let crash = tool("crash.sh", "echo partial\nexit 3");
        let error = run_with(&crash, &folder, "", TIME_LIMIT).unwrap_err();
        assert!(error.contains("exited with exit status: 3") && error.contains("partial"), "{error}");
        let slow = tool("slow.sh", "sleep 5");
        let error = run_with(&slow, &folder, "", Duration::from_millis(200)).unwrap_err();
        assert!(error.contains("did not finish in 0.2 s"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn opensta_reads_a_written_spef() {
        let mut network = bus();
        let far = network.add_node(1, "v_n1:9");
        network.resistor(network.nets[1].far_ends[0], far, 12.5);
        network.ground_cap(far, 0.25e-15);
        network.nets[1].far_ends.push(far);
        // large enough that a single count would miss by 13%
        network.cap(2, 3, 0.5e-15);
        let folder = std::env::temp_dir().join(format!("oxbow-sta-test-{}", std::process::id()));
        let reading = write_and_read(&folder.join("bus.spef"), &folder.join("sta"), &[&network], &[buffer()], "tt", "test").unwrap();
        assert_eq!(reading.nets, 3);
        assert_eq!(reading.elements, network.element_count());
        assert!(reading.worst < 1e-6, "{reading:?}");
        assert!(std::fs::read_to_string(folder.join("sta/sta.log")).unwrap().contains("\nNet v_n2\n"));
        let verilog = std::fs::read_to_string(folder.join("sta/top.v")).unwrap();
        assert!(verilog.contains("assign v_n1_far2 = v_n1;"), "{verilog}");

        // net unknown to the Verilog
        let spef = spef::read(&std::fs::read_to_string(folder.join("bus.spef")).unwrap(), "bus.spef").unwrap();
        std::fs::write(folder.join("stray.spef"), std::fs::read_to_string(folder.join("bus.spef")).unwrap().replace("*D_NET v_n2 ", "*D_NET stray ")).unwrap();
        let error = read_with_opensta(&spef, &folder.join("stray.spef"), &folder.join("stray"), &[buffer()], "tt").unwrap_err();
        assert!(error.contains("Warning") && error.contains("stray"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }
}
