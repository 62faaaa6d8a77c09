mod cache;
mod cases;
mod checks;
mod corner;
mod decks;
mod driver_check;
mod drivers;
mod ext;
mod extract;
mod res_ext;
mod floating;
mod jobs;
mod flow;
mod ladder;
mod layout;
mod liberty;
mod magic;
mod moments;
mod ngspice;
mod netlist;
mod network;
mod output;
mod pending;
mod progress;
mod rebuild;
mod simcheck;
mod refine;
mod report;
mod spef;
mod sta;
mod sta_delay;
mod spice;
mod sweep;
mod techfile;
mod template;
mod ticer;
mod tools;
mod user;
mod user_spef;
mod window;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use crate::decks::{Models, Setup};
use crate::jobs::jobs;

pub const CASE_TABLE: &str = "tests/cases/cases.toml";

#[derive(Parser)]
#[command(name = "oxbow-reduce", about = "TICER reduction of extracted sky130 routes, proved against the unreduced networks in ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Every committed case at tt, ss and ff: reduce, simulate, write routes and report
    Run {
        #[arg(long, default_value = CASE_TABLE)]
        cases: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// The sign-off bench: the CI sample at the corner that signoff sets
    Bench {
        #[arg(long, default_value = CASE_TABLE)]
        cases: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// The layout of every case of a layout class, under tests/cases/CLASS
    Generate {
        #[arg(long, default_value = CASE_TABLE)]
        cases: PathBuf,
        #[arg(long, default_value = "tests/cases")]
        root: PathBuf,
    },
    /// The windowing study: each coupled case's victim coupling at halos of 1 to 20 um, and the halo each class needs, written to the halo file beside the case table
    Window {
        #[arg(long, default_value = CASE_TABLE)]
        cases: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Each driver alone against the kit's tables with the plain netlist and both extractions of its layout, and its chosen extraction over each table's grid
    Drivers {
        #[arg(long, default_value = CASE_TABLE)]
        cases: PathBuf,
        /// tt, ss or ff; every corner without it
        #[arg(long)]
        corner: Option<String>,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// OpenSTA's driver-plus-wire delay on the reference and reduced SPEF against ngspice with the coupling grounded
    Sta {
        #[arg(long, default_value = CASE_TABLE)]
        cases: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// every case of the table, not only the CI sample
        #[arg(long)]
        all: bool,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// One netlist in, the same netlist with its route reduced out
    Reduce {
        netlist: PathBuf,
        /// node that the driving cell's output joins
        #[arg(long, conflicts_with = "driver_pin", required_unless_present = "driver_pin")]
        driver: Option<String>,
        /// the driving cell's output pin as INSTANCE:PIN, such as Xdrv0:X
        #[arg(long)]
        driver_pin: Option<String>,
        /// far-end points, such as the macro's output pin
        #[arg(long = "far-end", required = true)]
        far_ends: Vec<String>,
        /// subcircuit that holds the route; the last one in the file without it
        #[arg(long)]
        top: Option<String>,
        /// further supply or substrate nodes, AC ground for the reduction
        #[arg(long = "ground")]
        grounds: Vec<String>,
        /// folder of the Magic run's .ext and .res.ext files
        #[arg(long)]
        ext_dir: Option<PathBuf>,
        /// make every hazard an error
        #[arg(long)]
        strict: bool,
        /// time-constant threshold; without it, the threshold of the case table given by --cases
        #[arg(long, allow_hyphen_values = true)]
        threshold_ps: Option<f64>,
        #[arg(long)]
        cases: Option<PathBuf>,
        #[arg(short, long)]
        output: PathBuf,
        /// also write the reduced route as SPEF, and with --check time it in OpenSTA
        #[arg(long)]
        spef: Option<PathBuf>,
        /// simulate the unreduced and reduced netlists in ngspice at this corner
        #[arg(long, requires_all = ["input_pin", "input_slew_ps", "load_ff"])]
        check: Option<String>,
        /// the driver's input pin as INSTANCE:PIN, such as Xdrv0:A
        #[arg(long)]
        input_pin: Option<String>,
        /// 20% to 80% time of the input ramp
        #[arg(long, allow_hyphen_values = true)]
        input_slew_ps: Option<f64>,
        /// load on each far end
        #[arg(long, allow_hyphen_values = true)]
        load_ff: Option<f64>,
    },
}

fn env(name: &str) -> Result<String, String> {
    std::env::var(name).map_err(|_| format!("{name} is not set; the bench runs under signoff run"))
}

fn bench(cases: PathBuf, requested: Option<usize>) -> Result<(), String> {
    let table = cases::load(&cases)?;
    let list = pending::List::load(Path::new(pending::PATH), &table)?;
    let sample: Vec<_> = table.cases.iter().filter(|c| c.ci).cloned().collect();
    if sample.is_empty() {
        return Err(format!("{}: no case has ci = true", cases.display()));
    }
    let corner = env("SIGNOFF_CORNER")?;
    let vdd: f64 = env("SIGNOFF_VDD")?.parse().map_err(|_| "SIGNOFF_VDD is not a number".to_string())?;
    let style = corner::style_for(&env("SIGNOFF_RES")?, &env("SIGNOFF_CAP")?)?;
    let setup = Setup { corner, vdd, style, models: Models::Header(PathBuf::from(env("SIGNOFF_HEADER")?)) };
    let pool = crate::jobs::pool(jobs(requested))?;

    let halos = window::check_file(&table, &cases, &setup.corner, &setup.style, &pool)?;
    for line in halos.lines()? {
        eprintln!("{line}");
    }
    let (check, models) = driver_check::check_run(&setup, &table.drivers, &pool)?;
    for line in driver_check::lines(&check, &table.drivers) {
        eprintln!("{line}");
    }
    eprintln!("{}", models.describe());
    let prepared = flow::prepare(&table, &sample, &setup, halos.halo_um, &pool)?;
    let timings = flow::simulate_all(&setup, &table.drivers, &models, &prepared, &pool)?;
    let comparisons = flow::compare(&timings)?;
    for line in report::detail_lines(&setup, &prepared, &comparisons) {
        eprintln!("{line}");
    }
    for item in &prepared {
        for failure in &item.checks.failures {
            eprintln!("check failed: {}: {failure}", item.case.name);
        }
    }
    let figures = flow::figures(&prepared, &comparisons)?;
    for line in figures.lines() {
        println!("{line}");
    }

    let mut times = Vec::new();
    let sta = sta_delay::compare(&setup, &table.drivers, &models, &prepared, &timings, &list, &sta_delay::run_folder(&setup.corner), &pool, &mut times)?;
    for line in sta.lines()? {
        eprintln!("{line}");
    }
    println!("sta_delay_err_pct = {:.6}", sta.worst_figure()?);
    println!("stale_pending_rows = {}", sta.stale().len());
    for line in report::bench_spef(&table, &setup, &prepared, &sta)? {
        eprintln!("{line}");
    }
    let points = sweep::run(&table, &setup.style, jobs(requested))?;
    for line in sweep::lines(&points) {
        eprintln!("{line}");
    }
    let (violations, _) = sweep::violations(&points)?;
    println!("monotonic_violations = {violations}");
    let (figures, note) = halos.figures()?;
    eprintln!("{note}");
    for line in figures {
        println!("{line}");
    }
    Ok(())
}

fn window_study(cases: PathBuf, corner: &str, requested: Option<usize>) -> Result<bool, String> {
    let table = cases::load(&cases)?;
    let style = corner::corner(corner)?.style;
    let path = window::halo_path(&cases);
    let mut halos = window::halos_to_update(&path)?;
    let (cases_sha256, tech_sha256) = window::digests(&cases)?;
    let study = window::study(&table, &style, &crate::jobs::pool(jobs(requested))?)?;
    for line in window::lines(&study)? {
        println!("{line}");
    }
    println!("\nEvery other stage extracts with a {} um halo at {corner}.", study.halo_um);
    halos.insert(corner.to_string(), window::CornerHalos::from_study(&study, &cases_sha256, &tech_sha256));
    window::write_halos(&path, &halos)?;
    eprintln!("wrote [{corner}] of {}", path.display());
    Ok(true)
}

fn main_job(cases: PathBuf, requested: Option<usize>) -> Result<bool, String> {
    let table = cases::load(&cases)?;
    let list = pending::List::load(Path::new(pending::PATH), &table)?;
    let pool = crate::jobs::pool(jobs(requested))?;
    let halo_path = window::halo_path(&cases);
    let mut halos = window::halos_to_update(&halo_path)?;
    let (cases_sha256, tech_sha256) = window::digests(&cases)?;
    let mut corners = Vec::new();
    for name in corner::CORNERS {
        let corner = corner::corner(name)?;
        let setup = Setup { corner: name.to_string(), vdd: corner.vdd, style: corner.style.clone(), models: Models::Lib { corner: name.to_string(), temp: corner.temp } };
        let study = window::study(&table, &setup.style, &pool)?;
        halos.insert(name.to_string(), window::CornerHalos::from_study(&study, &cases_sha256, &tech_sha256));
        window::write_halos(&halo_path, &halos)?;
        let (drivers, models) = driver_check::check_run(&setup, &table.drivers, &pool)?;
        let drivers = driver_check::with_grid(drivers, std::slice::from_ref(&setup), &table.drivers, &pool)?;
        let prepared = flow::prepare(&table, &table.cases, &setup, study.halo_um, &pool)?;
        let timings = flow::simulate_all(&setup, &table.drivers, &models, &prepared, &pool)?;
        let comparisons = flow::compare(&timings)?;
        for line in report::detail_lines(&setup, &prepared, &comparisons) {
            eprintln!("{line}");
        }
        let mut times = Vec::new();
        let sta = sta_delay::compare(&setup, &table.drivers, &models, &prepared, &timings, &list, &sta_delay::run_folder(name), &pool, &mut times)?;
        for line in sta.lines()? {
            eprintln!("{line}");
        }
        let sweep = sweep::run(&table, &setup.style, jobs(requested))?;
        corners.push(report::CornerRun { setup, prepared, comparisons, study, sweep, drivers, sta });
    }
    report::write_outputs(&table, &corners)
}

fn driver_check(cases: PathBuf, corner: Option<String>, requested: Option<usize>) -> Result<bool, String> {
    let table = cases::load(&cases)?;
    let corners: Vec<String> = match corner {
        Some(name) => {
            corner::corner(&name).map_err(|e| format!("--corner: {e}"))?;
            vec![name]
        }
        None => corner::CORNERS.iter().map(|c| c.to_string()).collect(),
    };
    let pool = crate::jobs::pool(jobs(requested))?;
    let check = driver_check::check(&corners, &table.drivers, &pool)?;
    let setups = corners.iter().map(|name| driver_check::lib_setup(name)).collect::<Result<Vec<_>, _>>()?;
    let check = driver_check::with_grid(check, &setups, &table.drivers, &pool)?;
    for line in driver_check::lines(&check, &table.drivers) {
        println!("{line}");
    }
    Ok(true)
}

fn stimulus(corner: String, input_pin: String, slew_ps: f64, load_ff: f64) -> Result<simcheck::Stimulus, String> {
    corner::corner(&corner).map_err(|e| format!("--check: {e}"))?;
    if !(slew_ps > 0.0 && slew_ps.is_finite()) {
        return Err(format!("--input-slew-ps {slew_ps}: must be a finite number of ps above zero"));
    }
    if !(load_ff >= 0.0 && load_ff.is_finite()) {
        return Err(format!("--load-ff {load_ff}: must be a finite number of fF, zero or more"));
    }
    if !input_pin.contains(':') {
        return Err(format!("--input-pin {input_pin}: expected INSTANCE:PIN"));
    }
    Ok(simcheck::Stimulus { corner, input_pin, slew_ps, load_ff })
}

fn reduce_threshold(threshold_ps: Option<f64>, cases: Option<&Path>) -> Result<f64, String> {
    match (threshold_ps, cases) {
        (Some(value), _) => cases::threshold(value).map_err(|e| format!("--threshold-ps: {e}")),
        (None, Some(table)) => Ok(cases::load(table)?.reduction.threshold_ps),
        (None, None) => Err("no threshold: give one with --threshold-ps, or a case table with --cases whose reduction.threshold_ps is used".into()),
    }
}

/// The tools that a command runs, under the name it is given in messages.
fn needs(command: &Command) -> (&'static str, &'static [&'static str]) {
    use tools::{MAGIC, NGSPICE, STA};
    match command {
        Command::Run { .. } => ("run", &[MAGIC, NGSPICE, STA]),
        Command::Bench { .. } => ("bench", &[MAGIC, NGSPICE, STA]),
        Command::Generate { .. } => ("generate", &[]),
        Command::Window { .. } => ("window", &[MAGIC]),
        Command::Drivers { .. } => ("drivers", &[MAGIC, NGSPICE]),
        Command::Sta { .. } => ("sta", &[MAGIC, NGSPICE, STA]),
        Command::Reduce { check: Some(_), spef: Some(_), .. } => ("reduce --check --spef", &[NGSPICE, STA]),
        Command::Reduce { check: Some(_), .. } => ("reduce --check", &[NGSPICE]),
        Command::Reduce { .. } => ("reduce", &[]),
    }
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let (name, needed) = needs(&cli.command);
    if let Err(error) = tools::require(name, needed) {
        eprintln!("error: {error}");
        return ExitCode::FAILURE;
    }
    let outcome = match cli.command {
        Command::Run { cases, jobs } => main_job(cases, jobs),
        Command::Bench { cases, jobs } => bench(cases, jobs).map(|_| true),
        Command::Generate { cases, root } => cases::load(&cases).and_then(|table| Ok([layout::generate(&table, &root)?, sweep::generate(&table, &root)?].concat())).map(|written| {
            for path in &written {
                eprintln!("wrote {}", path.display());
            }
            true
        }),
        Command::Window { cases, corner, jobs } => window_study(cases, &corner, jobs),
        Command::Drivers { cases, corner, jobs } => driver_check(cases, corner, jobs),
        Command::Sta { cases, corner, all, jobs: requested } => sta_delay::command(&cases, &corner, all, jobs(requested)),
        Command::Reduce { netlist, driver, driver_pin, far_ends, top, grounds, ext_dir, strict, threshold_ps, cases, output, spef, check, input_pin, input_slew_ps, load_ff } => {
            let refused = cases.as_deref().map_or(Ok(()), |table| user::refuse(&user::outputs(&output, spef.as_deref()), table, "the case table"));
            refused.and_then(|()| reduce_threshold(threshold_ps, cases.as_deref())).and_then(|threshold_ps| {
                let driver = match (driver, driver_pin) {
                    (_, Some(pin)) => user::DriverName::Pin(pin),
                    (Some(node), None) => user::DriverName::Node(node),
                    (None, None) => return Err("give the driver with --driver or --driver-pin".to_string()),
                };
                let check = match (check, input_pin, input_slew_ps, load_ff) {
                    (Some(corner), Some(input_pin), Some(slew_ps), Some(load_ff)) => Some(stimulus(corner, input_pin, slew_ps, load_ff)?),
                    (None, ..) => None,
                    _ => return Err("--check needs --input-pin, --input-slew-ps and --load-ff".to_string()),
                };
                user::reduce(&user::Request { netlist, driver, far_ends, top, grounds, ext_dir, strict, threshold_ps, output, spef, check })
            })
        }
    };
    match outcome {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::FAILURE,
        Err(error) => {
            eprintln!("error: {error}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reduce_rejects_non_thresholds() {
        for bad in [f64::NAN, f64::INFINITY, 0.0, -5.0] {
            let error = reduce_threshold(Some(bad), None).unwrap_err();
            assert!(error.starts_with("--threshold-ps:"), "{error}");
        }
        let least = f64::from_bits(1);
        assert_eq!(reduce_threshold(Some(least), None), Ok(least));
    }

    #[test]
    fn reduce_without_threshold_says_where_it_comes_from() {
        let error = reduce_threshold(None, None).unwrap_err();
        assert!(error.contains("--threshold-ps") && error.contains("--cases"), "{error}");
        assert_eq!(reduce_threshold(None, Some(Path::new(CASE_TABLE))), Ok(4.0));
        assert!(reduce_threshold(None, Some(Path::new("tests/cases/absent.toml"))).unwrap_err().contains("absent.toml"));
    }

    #[test]
    fn threshold_flag_parses_negative_and_special_values() {
        for value in ["-5", "nan", "inf"] {
            let cli = Cli::try_parse_from(["oxbow-reduce", "reduce", "a.sp", "--driver", "d", "--far-end", "f", "-o", "o.sp", "--threshold-ps", value]).unwrap();
            let Command::Reduce { threshold_ps, .. } = cli.command else { panic!() };
            assert!(reduce_threshold(threshold_ps, None).is_err(), "{value}");
        }
    }

    #[test]
    fn check_stimulus_is_validated() {
        assert!(stimulus("tt".into(), "Xdrv0:A".into(), 50.0, 10.0).is_ok());
        assert!(stimulus("tt".into(), "Xdrv0:A".into(), 50.0, 0.0).is_ok());
        assert!(stimulus("nokit".into(), "Xdrv0:A".into(), 50.0, 10.0).unwrap_err().contains("nokit"));
        for slew in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(stimulus("tt".into(), "Xdrv0:A".into(), slew, 10.0).unwrap_err().contains("--input-slew-ps"), "{slew}");
        }
        assert!(stimulus("tt".into(), "Xdrv0:A".into(), 50.0, -0.1).unwrap_err().contains("--load-ff"));
        assert!(stimulus("tt".into(), "A".into(), 50.0, 10.0).unwrap_err().contains("INSTANCE:PIN"));
    }

    #[test]
    fn negative_slew_and_load_reach_their_own_check() {
        for (flag, value) in [("--input-slew-ps", "-5"), ("--load-ff", "-1"), ("--input-slew-ps", "-inf"), ("--load-ff", "-1e-3")] {
            let mut args = vec!["oxbow-reduce", "reduce", "a.sp", "--driver", "d", "--far-end", "f", "-o", "o.sp", "--threshold-ps", "4"];
            args.extend(["--check", "tt", "--input-pin", "Xdrv0:A", "--input-slew-ps", "50", "--load-ff", "10"]);
            let at = args.iter().position(|a| *a == flag).unwrap();
            args[at + 1] = value;
            let cli = Cli::try_parse_from(&args).unwrap_or_else(|e| panic!("{flag} {value}: {e}"));
            let Command::Reduce { check, input_pin, input_slew_ps, load_ff, .. } = cli.command else { panic!() };
            let error = stimulus(check.unwrap(), input_pin.unwrap(), input_slew_ps.unwrap(), load_ff.unwrap()).unwrap_err();
            assert!(error.starts_with(flag), "{error}");
        }
    }

}
