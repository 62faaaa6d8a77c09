mod commands;
mod common;
mod drivers;
mod extract;
mod formats;
mod network;
mod report;
mod simulate;
mod sta;
mod verify;

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use crate::commands::reduce;
use crate::common::jobs::jobs;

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
    /// TICER's threshold fitted for each class over its fit cases with both objectives, written to the calibration file beside the case table
    Calibrate {
        #[arg(long, default_value = CASE_TABLE)]
        cases: PathBuf,
        /// tt, ss or ff; every corner without it
        #[arg(long)]
        corner: Option<String>,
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
        /// time-constant threshold; without it, the fit of --class, or the least fit of every class
        #[arg(long, allow_hyphen_values = true, conflicts_with = "class")]
        threshold_ps: Option<f64>,
        /// take the class's threshold from the calibration file beside the case table
        #[arg(long)]
        class: Option<String>,
        /// case table whose calibration file gives the threshold; tests/cases/cases.toml without it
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

fn needs(command: &Command) -> (&'static str, &'static [&'static str]) {
    use crate::common::tools::{MAGIC, NGSPICE, STA};
    match command {
        Command::Run { .. } => ("run", &[MAGIC, NGSPICE, STA]),
        Command::Bench { .. } => ("bench", &[MAGIC, NGSPICE, STA]),
        Command::Calibrate { .. } => ("calibrate", &[MAGIC, NGSPICE]),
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
    if let Err(error) = common::tools::require(name, needed) {
        eprintln!("error: {error}");
        return ExitCode::FAILURE;
    }
    let outcome = match cli.command {
        Command::Run { cases, jobs } => commands::run::run(cases, jobs),
        Command::Bench { cases, jobs } => commands::bench::run(cases, jobs).map(|_| true),
        Command::Calibrate { cases, corner, jobs: requested } => commands::calibrate::run(&cases, corner, jobs(requested)),
        Command::Generate { cases, root } => commands::generate::run(&cases, &root),
        Command::Window { cases, corner, jobs } => commands::window::run(cases, &corner, jobs),
        Command::Drivers { cases, corner, jobs } => commands::drivers::run(cases, corner, jobs),
        Command::Sta { cases, corner, all, jobs: requested } => commands::sta::run(&cases, &corner, all, jobs(requested)),
        Command::Reduce { netlist, driver, driver_pin, far_ends, top, grounds, ext_dir, strict, threshold_ps, class, cases, output, spef, check, input_pin, input_slew_ps, load_ff } => {
            let refused = cases.as_deref().map_or(Ok(()), |table| reduce::refuse(&reduce::outputs(&output, spef.as_deref()), table, "the case table"));
            refused.and_then(|()| reduce::threshold(threshold_ps, class.as_deref(), cases.as_deref())).and_then(|(threshold_ps, threshold_source)| {
                let driver = match (driver, driver_pin) {
                    (_, Some(pin)) => reduce::DriverName::Pin(pin),
                    (Some(node), None) => reduce::DriverName::Node(node),
                    (None, None) => return Err("give the driver with --driver or --driver-pin".to_string()),
                };
                let check = match (check, input_pin, input_slew_ps, load_ff) {
                    (Some(corner), Some(input_pin), Some(slew_ps), Some(load_ff)) => Some(reduce::stimulus(corner, input_pin, slew_ps, load_ff)?),
                    (None, ..) => None,
                    _ => return Err("--check needs --input-pin, --input-slew-ps and --load-ff".to_string()),
                };
                reduce::reduce(&reduce::Request { netlist, driver, far_ends, top, grounds, ext_dir, strict, threshold_ps, threshold_source, output, spef, check })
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
            let error = reduce::threshold(Some(bad), None, None).unwrap_err();
            assert!(error.starts_with("--threshold-ps:"), "{error}");
        }
        let least = f64::from_bits(1);
        assert_eq!(reduce::threshold(Some(least), None, None), Ok((least, "given by --threshold-ps".to_string())));
    }

    #[test]
    fn reduce_takes_a_class_fit_or_the_least_of_every_class() {
        use crate::formats::calibration::{self, Calibration, Entry};
        use crate::network::fit::{grid_value, Objective};
        let folder = std::env::temp_dir().join(format!("oxbow-threshold-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cases = folder.join("cases.toml");
        let error = reduce::threshold(None, None, Some(&cases)).unwrap_err();
        assert!(error.contains("--threshold-ps") && error.contains("calibration.toml"), "{error}");

        let mut entries = Vec::new();
        for (class, indices) in [("bus", [25, 27, 23]), ("ladder", [22, 21, 24])] {
            for objective in Objective::BOTH {
                for (corner, index) in crate::simulate::corner::CORNERS.iter().zip(indices) {
                    // the unweighted fits lie lower, so a mix-up shows
                    let index = if objective == Objective::Unweighted { index - 3 } else { index };
                    entries.push(Entry { class: class.into(), objective, corner: corner.to_string(), index, value: 0.009, next: None, cases: vec!["a".into()] });
                }
            }
        }
        calibration::write(&folder.join("calibration.toml"), &Calibration { entries, origin: String::new() }).unwrap();
        let (value, source) = reduce::threshold(None, Some("bus"), Some(&cases)).unwrap();
        assert!((value - grid_value(23) * 1e12).abs() < 1e-9, "{value}");
        assert!(source.contains("class bus") && source.contains("coupling_weighted"), "{source}");
        let (value, source) = reduce::threshold(None, None, Some(&cases)).unwrap();
        assert!((value - grid_value(21) * 1e12).abs() < 1e-9, "{value}");
        assert!(source.contains("every class (class ladder)"), "{source}");
        assert!(reduce::threshold(None, Some("nokit"), Some(&cases)).unwrap_err().contains("nokit"));
        assert_eq!(reduce::threshold(Some(4.0), None, Some(&cases)).unwrap().0, 4.0);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn threshold_and_class_conflict() {
        assert!(Cli::try_parse_from(["oxbow-reduce", "reduce", "a.sp", "--driver", "d", "--far-end", "f", "-o", "o.sp", "--threshold-ps", "4", "--class", "bus"]).is_err());
    }

    #[test]
    fn threshold_flag_parses_negative_and_special_values() {
        for value in ["-5", "nan", "inf"] {
            let cli = Cli::try_parse_from(["oxbow-reduce", "reduce", "a.sp", "--driver", "d", "--far-end", "f", "-o", "o.sp", "--threshold-ps", value]).unwrap();
            let Command::Reduce { threshold_ps, .. } = cli.command else { panic!() };
            assert!(reduce::threshold(threshold_ps, None, None).is_err(), "{value}");
        }
    }

    #[test]
    fn check_stimulus_is_validated() {
        assert!(reduce::stimulus("tt".into(), "Xdrv0:A".into(), 50.0, 10.0).is_ok());
        assert!(reduce::stimulus("tt".into(), "Xdrv0:A".into(), 50.0, 0.0).is_ok());
        assert!(reduce::stimulus("nokit".into(), "Xdrv0:A".into(), 50.0, 10.0).unwrap_err().contains("nokit"));
        for slew in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(reduce::stimulus("tt".into(), "Xdrv0:A".into(), slew, 10.0).unwrap_err().contains("--input-slew-ps"), "{slew}");
        }
        assert!(reduce::stimulus("tt".into(), "Xdrv0:A".into(), 50.0, -0.1).unwrap_err().contains("--load-ff"));
        assert!(reduce::stimulus("tt".into(), "A".into(), 50.0, 10.0).unwrap_err().contains("INSTANCE:PIN"));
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
            let error = reduce::stimulus(check.unwrap(), input_pin.unwrap(), input_slew_ps.unwrap(), load_ff.unwrap()).unwrap_err();
            assert!(error.starts_with(flag), "{error}");
        }
    }

}
