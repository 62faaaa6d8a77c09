use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use rayon::prelude::*;

use crate::common::cases::Driver;
use crate::simulate::decks::{self, EDGE_START, Edge, Models, RAMP_POINTS, Setup};
use crate::drivers::{self, Extraction, Form};
use crate::formats::liberty::{self, Library, TableKind};
use crate::common::progress::Stage;
use crate::{simulate::cache, simulate::corner, simulate::ngspice, common::template};

// check point, counted from zero
pub const TRANSITION_INDEX: usize = 2;
pub const LOAD_INDEX: usize = 3;

// miss against the table
pub const MISS_LIMIT: f64 = 0.10;

// window, in delay plus transition
const WINDOW_FACTOR: f64 = 10.0;

// last printed digits may differ
const SAME_INDEX: f64 = 1e-6;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Source {
    Plain,
    Extracted(Form),
    // plain netlist, ngspice library
    PlainOther,
}

impl Source {
    pub const ALL: [Source; 4] = [Source::Plain, Source::Extracted(Form::C), Source::Extracted(Form::Rc), Source::PlainOther];

    pub fn name(self) -> &'static str {
        match self {
            Source::Plain => "plain",
            Source::Extracted(form) => form.name(),
            Source::PlainOther => "plain_ngspice",
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Source::Plain => "plain",
            Source::Extracted(form) => form.label(),
            Source::PlainOther => "plain, ngspice lib",
        }
    }
}

// for the plain-other column only
const OTHER_LIBRARY: &str = "sky130A/libs.tech/ngspice/sky130.lib.spice";

pub fn other_library() -> Result<PathBuf, String> {
    let path = decks::pdk_root()?.join(OTHER_LIBRARY);
    if !path.exists() {
        return Err(format!("{}: not found", path.display()));
    }
    Ok(path)
}

fn source_models(setup: &Setup, source: Source) -> Result<String, String> {
    match (source, &setup.models) {
        (Source::PlainOther, Models::Lib { corner, temp }) => Ok(format!("{}\n.temp {temp}", decks::library_section(&other_library()?, OTHER_LIBRARY, corner)?)),
        (Source::PlainOther, Models::Header(_)) => Err("the kit's ngspice library is checked only where the run loads the combined library by corner".into()),
        _ => decks::models_text(setup),
    }
}

fn sources(setup: &Setup) -> Vec<Source> {
    match setup.models {
        Models::Lib { .. } => Source::ALL.to_vec(),
        // the bench, on signoff's header
        Models::Header(_) => Source::ALL.iter().copied().filter(|s| *s != Source::PlainOther).collect(),
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Transition,
}

impl Quantity {
    pub const BOTH: [Quantity; 2] = [Quantity::Delay, Quantity::Transition];

    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Transition => "transition",
        }
    }
}

// transitions in library terms
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub transition: f64,
}

impl Timing {
    pub fn get(&self, quantity: Quantity) -> f64 {
        match quantity {
            Quantity::Delay => self.delay,
            Quantity::Transition => self.transition,
        }
    }
}

// seconds and farads
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub transition: f64,
    pub load: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub corner: String,
    pub cell: String,
    pub edge: Edge,
    pub point: Point,
    pub table: Timing,
    pub measured: BTreeMap<Source, Timing>,
}

impl Row {
    pub fn error(&self, source: Source, quantity: Quantity) -> Option<f64> {
        let table = self.table.get(quantity);
        self.measured.get(&source).map(|m| (m.get(quantity) - table) / table)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub corner: String,
    pub edge: Edge,
    pub quantity: Quantity,
    pub error: f64,
}

pub fn misses(rows: &[Row], source: Source) -> Vec<Miss> {
    let mut found = Vec::new();
    for row in rows {
        for quantity in Quantity::BOTH {
            if let Some(error) = row.error(source, quantity) {
                if !(error.abs() <= MISS_LIMIT) {
                    found.push(Miss { cell: row.cell.clone(), corner: row.corner.clone(), edge: row.edge, quantity, error });
                }
            }
        }
    }
    found
}

fn absolute_errors(rows: &[Row], source: Source) -> Result<Vec<f64>, String> {
    let errors: Vec<f64> = rows
        .iter()
        .flat_map(|row| Quantity::BOTH.map(|q| row.error(source, q)))
        .collect::<Option<Vec<f64>>>()
        .ok_or_else(|| format!("{} was not measured on every row", source.label()))?
        .into_iter()
        .map(f64::abs)
        .collect();
    if errors.is_empty() {
        return Err("no row was measured".into());
    }
    Ok(errors)
}

// median and largest absolute error
pub fn spread(rows: &[Row], source: Source) -> Result<(f64, f64), String> {
    let mut errors = absolute_errors(rows, source)?;
    errors.sort_by(f64::total_cmp);
    let middle = errors.len() / 2;
    let median = if errors.len() % 2 == 0 { (errors[middle - 1] + errors[middle]) / 2.0 } else { errors[middle] };
    Ok((median, errors[errors.len() - 1]))
}

// A tie keeps C-only, the form of signoff's parasitics = "c".
pub fn nearer(rows: &[Row]) -> Result<(Form, BTreeMap<Form, (f64, f64)>), String> {
    let mut figures = BTreeMap::new();
    for form in Form::BOTH {
        figures.insert(form, spread(rows, Source::Extracted(form))?);
    }
    let form = if figures[&Form::Rc].0 < figures[&Form::C].0 { Form::Rc } else { Form::C };
    Ok((form, figures))
}

// one pending row an edge
pub fn pending_rows(misses: &[(Form, &Miss)]) -> Vec<String> {
    let mut grouped: BTreeMap<(String, String, Edge), (Form, Vec<&Miss>)> = BTreeMap::new();
    for (form, miss) in misses {
        grouped.entry((miss.cell.clone(), miss.corner.clone(), miss.edge)).or_insert_with(|| (*form, Vec::new())).1.push(miss);
    }
    grouped
        .into_iter()
        .map(|((cell, corner, edge), (form, list))| {
            let key = format!("scope:driver:miss:{}:{corner}:{}", short(&cell), edge.name());
            let errors: Vec<String> = list.iter().map(|m| format!("{} {:+.1}%", m.quantity.name(), m.error * 100.0)).collect();
            format!("{key:<36} {} extraction of {cell} is more than {}% from the kit's {corner} table: {}", form.label(), MISS_LIMIT * 100.0, errors.join(", "))
        })
        .collect()
}

struct Stimulus {
    driver: Driver,
    tag: String,
    load: f64,
    edges: Vec<(Edge, Point, Timing)>,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME_INDEX * a.abs().max(b.abs())
}

fn stimulus(library: &Library, cell: &liberty::Cell, driver: &Driver, tag: &str) -> Result<Stimulus, String> {
    stimulus_at(library, cell, driver, tag, TRANSITION_INDEX, LOAD_INDEX)
}

fn stimulus_at(library: &Library, cell: &liberty::Cell, driver: &Driver, tag: &str, transition_index: usize, load_index: usize) -> Result<Stimulus, String> {
    let arc = cell.arc(&driver.output, &driver.input)?;
    let sense = if driver.inverting { "negative_unate" } else { "positive_unate" };
    if arc.timing_sense != sense {
        return Err(format!("{}:{}: {} {} to {} is {}, the case table says {sense}", library.origin, arc.line, driver.cell, driver.input, driver.output, arc.timing_sense));
    }
    let mut edges = Vec::new();
    let mut load: Option<f64> = None;
    for edge in Edge::BOTH {
        let delay = arc.table(TableKind::delay(edge))?;
        let transition = arc.table(TableKind::transition(edge))?;
        let mut points = Vec::new();
        for table in [delay, transition] {
            let at = |list: &[f64], index: usize, name: &str| list.get(index).copied().ok_or_else(|| format!("{}:{}: {name} has no entry {}", library.origin, table.line, index + 1));
            points.push((at(&table.transitions, transition_index, "index_1")?, at(&table.loads, load_index, "index_2")?));
        }
        if !(same(points[0].0, points[1].0) && same(points[0].1, points[1].1)) {
            return Err(format!("{}:{}: {} and {} of {} differ at point ({}, {})", library.origin, delay.line, TableKind::delay(edge).name(), TableKind::transition(edge).name(), driver.cell, transition_index + 1, load_index + 1));
        }
        let point = Point { transition: points[0].0 * library.time_unit, load: points[0].1 * library.capacitance_unit };
        match load {
            Some(first) if !same(first, point.load) => return Err(format!("{}: {} has other loads for rise and fall at point ({}, {})", library.origin, driver.cell, transition_index + 1, load_index + 1)),
            _ => load = Some(point.load),
        }
        let table = Timing { delay: delay.at(transition_index, load_index)? * library.time_unit, transition: transition.at(transition_index, load_index)? * library.time_unit };
        edges.push((edge, point, table));
    }
    Ok(Stimulus { driver: driver.clone(), tag: tag.to_string(), load: load.unwrap_or_default(), edges })
}

// full swing from library transition
pub fn ramp_time(library: &Library, input: Edge, transition: f64) -> f64 {
    let thresholds = &library.thresholds;
    transition * thresholds.slew_derate / (thresholds.slew_upper(input) - thresholds.slew_lower(input))
}

fn ramp(vdd: f64, edge: Edge, span: f64) -> String {
    let (from, to) = match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let mut points = vec![format!("0 {from}"), format!("{EDGE_START:e} {from}")];
    for k in 1..=RAMP_POINTS {
        let share = k as f64 / RAMP_POINTS as f64;
        points.push(format!("{:e} {:.6}", EDGE_START + share * span, from + share * (to - from)));
    }
    points.join(" ")
}

fn cells_text(source: Source, corner: &str, stimuli: &[Stimulus]) -> Result<String, String> {
    match source {
        Source::Plain | Source::PlainOther => Ok(format!(".include {}", decks::cells_path()?.display())),
        Source::Extracted(form) => stimuli.iter().map(|item| drivers::include_line(&item.driver.cell, corner, form)).collect::<Result<Vec<_>, _>>().map(|lines| lines.join("\n")),
    }
}

// what sets the time step
#[derive(Clone, Copy, Debug, PartialEq)]
enum Resolution {
    Ramp,
    Output,
}

fn deck(setup: &Setup, library: &Library, source: Source, cells: &str, stimuli: &[Stimulus], resolution: Resolution) -> Result<(String, Vec<String>, Vec<(String, f64)>), String> {
    let vdd = setup.vdd;
    let thresholds = &library.thresholds;
    let pins = decks::cells_path()?;
    // window and step
    let mut longest: f64 = 0.0;
    let mut shortest = f64::INFINITY;
    let mut slowest: f64 = 0.0;
    for item in stimuli {
        for (edge, point, table) in &item.edges {
            let span = ramp_time(library, decks::input_edge(&item.driver, *edge), point.transition);
            longest = longest.max(span);
            shortest = shortest.min(table.transition);
            if resolution == Resolution::Ramp {
                shortest = shortest.min(span);
            }
            slowest = slowest.max(table.delay + table.transition);
        }
    }
    let stop = EDGE_START + longest + WINDOW_FACTOR * slowest;
    let step = shortest / RAMP_POINTS as f64;

    // drivers and loads
    let mut drivers_text = String::new();
    let mut saves = Vec::new();
    for item in stimuli {
        let tag = &item.tag;
        let order = decks::cell_pins(&pins, &item.driver.cell)?;
        let (_, first_point, _) = &item.edges[0];
        let first_input = decks::input_edge(&item.driver, Edge::Rise);
        drivers_text.push_str(&format!(
            "v{tag} in_{tag} 0 pwl({})\nx{tag} {} {}\nc{tag} out_{tag} 0 {:e}\n",
            ramp(vdd, first_input, ramp_time(library, first_input, first_point.transition)),
            decks::instance_pins(&order, &item.driver, &format!("in_{tag}"), &format!("out_{tag}"))?,
            item.driver.cell,
            item.load
        ));
        saves.push(format!("v(in_{tag}) v(out_{tag})"));
    }

    // edges and measures
    let mut expected = Vec::new();
    let mut settle = Vec::new();
    let mut edges = String::new();
    for edge in Edge::BOTH {
        let mut alters = Vec::new();
        let mut measures = Vec::new();
        for item in stimuli {
            let tag = &item.tag;
            let (_, point, _) = item.edges.iter().find(|(e, ..)| *e == edge).ok_or("stimulus without an edge")?;
            let input = decks::input_edge(&item.driver, edge);
            alters.push(format!("alter @v{tag}[pwl] = [ {} ]", ramp(vdd, input, ramp_time(library, input, point.transition))));
            let (first, second) = match edge {
                Edge::Rise => (thresholds.slew_lower(edge), thresholds.slew_upper(edge)),
                Edge::Fall => (thresholds.slew_upper(edge), thresholds.slew_lower(edge)),
            };
            let name = |quantity: &str| format!("{quantity}_{}_{tag}", edge.name());
            measures.push(format!(
                "meas tran {} trig v(in_{tag}) val={:.6} {}=1 targ v(out_{tag}) val={:.6} {}=1",
                name("delay"),
                thresholds.input(input) * vdd,
                decks::sense(input),
                thresholds.output(edge) * vdd,
                decks::sense(edge)
            ));
            measures.push(format!("meas tran {} trig v(out_{tag}) val={:.6} {sense}=1 targ v(out_{tag}) val={:.6} {sense}=1", name("transition"), first * vdd, second * vdd, sense = decks::sense(edge)));
            // The end is measured one step early, because ngspice cannot find a
            // value at the very last time point.
            measures.push(format!("meas tran {} find v(out_{tag}) at={:e}", name("end"), stop - step));
            expected.extend([name("delay"), name("transition"), name("end")]);
            settle.push((name("end"), if edge == Edge::Rise { vdd } else { 0.0 }));
        }
        edges.push_str(&template::render(
            template::load("edge.sp")?,
            "edge.sp",
            &[("edge", edge.name().to_string()), ("alters", alters.join("\n")), ("step", format!("{step:e}")), ("stop", format!("{stop:e}")), ("measures", measures.join("\n"))],
        )?);
    }

    let names: Vec<&str> = stimuli.iter().map(|item| item.driver.cell.as_str()).collect();
    let text = template::render(
        template::load("driver_check.sp")?,
        "driver_check.sp",
        &[
            ("title", format!("{} {} {}", setup.corner, source.label(), names.join(" "))),
            ("models", source_models(setup, source)?),
            ("cells", cells.to_string()),
            ("vdd", format!("{vdd}")),
            ("drivers", drivers_text.trim_end().to_string()),
            ("saves", saves.join(" ")),
            ("edges", edges.trim_end().to_string()),
        ],
    )?;
    Ok((text, expected, settle))
}

fn parse_cached(text: &str) -> Option<BTreeMap<String, f64>> {
    text.lines()
        .map(|line| {
            let (name, value) = line.split_once(' ')?;
            Some((name.to_string(), value.parse().ok()?))
        })
        .collect()
}

fn run_deck(deck: &str, folder: &Path, expected: &[String]) -> Result<(BTreeMap<String, f64>, Option<f64>), String> {
    let key = cache::deck_key(deck, Path::new("."), &ngspice::version()?)?;
    if let Some(values) = cache::get("driver_check", &key).as_deref().and_then(parse_cached) {
        if expected.iter().all(|name| values.contains_key(name)) {
            return Ok((values, None));
        }
    }
    let start = Instant::now();
    let values = ngspice::run(deck, folder, expected)?;
    let seconds = start.elapsed().as_secs_f64();
    let text: String = expected.iter().map(|name| format!("{name} {:e}\n", values[name])).collect();
    cache::put("driver_check", &key, &text)?;
    Ok((values, Some(seconds)))
}

#[derive(Clone, Debug)]
pub struct Choice {
    pub form: Form,
    pub netlist: PathBuf,
    // median and largest, by form
    pub figures: BTreeMap<Form, (f64, f64)>,
    pub misses: Vec<Miss>,
}

impl Choice {
    pub fn misses_edge(&self, edge: Edge) -> bool {
        self.misses.iter().any(|m| m.edge == edge)
    }
}

pub struct Check {
    pub rows: Vec<Row>,
    // by corner and cell
    pub choices: BTreeMap<(String, String), Choice>,
    pub extractions: Vec<Extraction>,
    // ngspice seconds, none if cached
    pub runs: Vec<(String, Source, Option<f64>)>,
    // chosen extractions on the grid
    pub grid: Option<Grid>,
}

impl Check {
    pub fn at(&self, corner: &str) -> Result<Chosen, String> {
        let by_cell: BTreeMap<String, Choice> = self.choices.iter().filter(|((c, _), _)| c == corner).map(|((_, cell), choice)| (cell.clone(), choice.clone())).collect();
        if by_cell.is_empty() {
            return Err(format!("the driver check did not run at {corner}"));
        }
        Ok(Chosen { corner: corner.to_string(), by_cell })
    }

    pub fn misses(&self) -> Vec<(Form, &Miss)> {
        self.choices.values().flat_map(|choice| choice.misses.iter().map(move |m| (choice.form, m))).collect()
    }
}

#[derive(Clone, Debug)]
pub struct Chosen {
    pub corner: String,
    pub by_cell: BTreeMap<String, Choice>,
}

impl Chosen {
    pub fn choice(&self, cell: &str) -> Result<&Choice, String> {
        self.by_cell.get(cell).ok_or_else(|| format!("{cell}: not in the driver check at {}", self.corner))
    }

    pub fn netlist(&self, cell: &str) -> Result<&Path, String> {
        Ok(self.choice(cell)?.netlist.as_path())
    }

    pub fn describe(&self) -> String {
        let parts: Vec<String> = self
            .by_cell
            .iter()
            .map(|(cell, choice)| {
                let (median, _) = choice.figures[&choice.form];
                let missed: Vec<&str> = Edge::BOTH.iter().filter(|e| choice.misses_edge(**e)).map(|e| e.name()).collect();
                let miss = if missed.is_empty() { String::new() } else { format!(", misses its table on the {} edge", missed.join(" and ")) };
                format!("{} {} (median error {:.1}%{miss})", short(cell), choice.form.label(), median * 100.0)
            })
            .collect();
        format!("drivers in ngspice at {}: extracted from the kit's layouts, {}", self.corner, parts.join("; "))
    }
}

struct CornerInput {
    setup: Setup,
    library: Library,
    stimuli: Vec<Stimulus>,
}

fn library_of(setup: &Setup, drivers: &[Driver]) -> Result<(Library, Vec<liberty::Cell>), String> {
    let name = setup.corner.as_str();
    let corner = corner::corner(name)?;
    let cells: Vec<&str> = drivers.iter().map(|d| d.cell.as_str()).collect();
    let (library, found) = liberty::read(&liberty::path(name)?, &cells)?;
    if !same(library.nominal_voltage, setup.vdd) || !same(library.nominal_temperature, corner.temp) {
        return Err(format!(
            "{}: nom_voltage {} V and nom_temperature {} C, corner {name} has {} V and {} C",
            library.origin, library.nominal_voltage, library.nominal_temperature, setup.vdd, corner.temp
        ));
    }
    Ok((library, found))
}

fn corner_input(setup: Setup, drivers: &[Driver]) -> Result<CornerInput, String> {
    let (library, found) = library_of(&setup, drivers)?;
    let stimuli = drivers.iter().zip(&found).enumerate().map(|(k, (driver, cell))| stimulus(&library, cell, driver, &format!("d{k}"))).collect::<Result<_, _>>()?;
    Ok(CornerInput { setup, library, stimuli })
}

// combined library by corner
// output ends against rails
fn check_settled(setup: &Setup, source: Source, values: &BTreeMap<String, f64>, settle: &[(String, f64)]) -> Result<(), String> {
    for (name, rail) in settle {
        let end = values[name];
        if !((end - rail).abs() <= crate::simulate::decks::SETTLE_SHARE * setup.vdd) {
            return Err(format!("{} {}: {name} is {end:.4} V at the end of the window, not within 1% of {rail} V", setup.corner, source.label()));
        }
    }
    Ok(())
}

fn measured(library: &Library, values: &BTreeMap<String, f64>, tag: &str, edge: Edge) -> Timing {
    let get = |quantity: &str| values[&format!("{quantity}_{}_{tag}", edge.name())];
    Timing { delay: get("delay"), transition: get("transition") / library.thresholds.slew_derate }
}

pub fn check(corners: &[String], drivers: &[Driver], pool: &rayon::ThreadPool) -> Result<Check, String> {
    let setups = corners.iter().map(|name| Setup::kit(name)).collect::<Result<Vec<_>, String>>()?;
    check_setups(setups, drivers, pool)
}

// the run's own models
pub fn check_run(setup: &Setup, drivers: &[Driver], pool: &rayon::ThreadPool) -> Result<(Check, Chosen), String> {
    let check = check_setups(vec![setup.clone()], drivers, pool)?;
    let chosen = check.at(&setup.corner)?;
    Ok((check, chosen))
}

pub fn check_setups(setups: Vec<Setup>, drivers: &[Driver], pool: &rayon::ThreadPool) -> Result<Check, String> {
    if drivers.is_empty() || setups.is_empty() {
        return Err("the driver check needs at least one driver and one corner".into());
    }
    let inputs: Vec<CornerInput> = setups.into_iter().map(|setup| corner_input(setup, drivers)).collect::<Result<_, _>>()?;

    // magic runs
    let mut jobs = Vec::new();
    for input in &inputs {
        for driver in drivers {
            jobs.push((driver.cell.clone(), input.setup.style.clone()));
        }
    }
    jobs.sort();
    jobs.dedup();
    let name = format!("driver check {}", inputs.iter().map(|i| i.setup.corner.as_str()).collect::<Vec<_>>().join(" "));
    let stage = Stage::start(&name, jobs.len(), "driver extraction");
    let extractions: Vec<Extraction> = pool.install(|| jobs.par_iter().map(|(cell, style)| drivers::extract(cell, style).inspect(|_| stage.item())).collect::<Result<_, _>>())?;
    stage.finish();

    // ngspice runs
    let mut decks = Vec::new();
    for (index, input) in inputs.iter().enumerate() {
        for source in sources(&input.setup) {
            let cells = cells_text(source, &input.setup.corner, &input.stimuli)?;
            let (text, expected, settle) = deck(&input.setup, &input.library, source, &cells, &input.stimuli, Resolution::Ramp)?;
            decks.push((index, source, text, expected, settle));
        }
    }
    let stage = Stage::start(&name, decks.len(), "ngspice deck");
    let results: Vec<(BTreeMap<String, f64>, Option<f64>)> = pool.install(|| {
        decks
            .par_iter()
            .map(|(index, source, text, expected, _)| {
                let folder = PathBuf::from("build/run").join(&inputs[*index].setup.corner).join("driver_check").join(source.name());
                run_deck(text, &folder, expected).inspect(|_| stage.item())
            })
            .collect::<Result<_, _>>()
    })?;
    stage.finish();

    // rows by driver and edge
    let mut rows: Vec<Row> = Vec::new();
    let mut runs = Vec::new();
    for ((index, source, _, _, settle), (values, seconds)) in decks.iter().zip(&results) {
        let input = &inputs[*index];
        check_settled(&input.setup, *source, values, settle)?;
        runs.push((input.setup.corner.clone(), *source, *seconds));
        for item in &input.stimuli {
            for (edge, point, table) in &item.edges {
                let measured = measured(&input.library, values, &item.tag, *edge);
                let position = rows.iter().position(|r| r.corner == input.setup.corner && r.cell == item.driver.cell && r.edge == *edge);
                let row = match position {
                    Some(k) => &mut rows[k],
                    None => {
                        rows.push(Row { corner: input.setup.corner.clone(), cell: item.driver.cell.clone(), edge: *edge, point: *point, table: *table, measured: BTreeMap::new() });
                        rows.last_mut().expect("a row was pushed")
                    }
                };
                row.measured.insert(*source, measured);
            }
        }
    }
    let mut choices = BTreeMap::new();
    for input in &inputs {
        for driver in drivers {
            let own: Vec<Row> = rows.iter().filter(|r| r.corner == input.setup.corner && r.cell == driver.cell).cloned().collect();
            let (form, figures) = nearer(&own).map_err(|e| format!("{} {}: {e}", input.setup.corner, driver.cell))?;
            let extraction = extractions
                .iter()
                .find(|x| x.cell == driver.cell && x.style == input.setup.style)
                .ok_or_else(|| format!("{} was not extracted with {}", driver.cell, input.setup.style))?;
            let choice = Choice { form, netlist: extraction.path(form), figures, misses: misses(&own, Source::Extracted(form)) };
            choices.insert((input.setup.corner.clone(), driver.cell.clone()), choice);
        }
    }
    Ok(Check { rows, choices, extractions, runs, grid: None })
}

#[derive(Clone, Debug)]
pub struct Grid {
    // chosen extraction only
    pub rows: Vec<Row>,
    // by corner and cell
    pub forms: BTreeMap<(String, String), Form>,
    // index_1 and index_2 entries
    pub sizes: BTreeMap<(String, String), (usize, usize)>,
    // ngspice seconds, none if cached
    pub runs: Vec<Option<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub corner: String,
    pub cell: String,
    pub edge: Edge,
    pub form: Form,
    pub quantity: Quantity,
    pub points: usize,
    // of absolute errors
    pub median: f64,
    // signed, with point and values
    pub worst: f64,
    pub at: Point,
    pub worst_timing: (f64, f64),
    // points past MISS_LIMIT
    pub over: usize,
}

fn grid_size(library: &Library, cell: &liberty::Cell, driver: &Driver) -> Result<(usize, usize), String> {
    let arc = cell.arc(&driver.output, &driver.input)?;
    let first = arc.table(TableKind::CellRise)?;
    let size = (first.transitions.len(), first.loads.len());
    for kind in TableKind::ALL {
        let table = arc.table(kind)?;
        let filled = table.values.len() == size.0 && table.values.iter().all(|row| row.len() == size.1);
        if (table.transitions.len(), table.loads.len()) != size || !filled {
            return Err(format!("{}:{}: {} of {} does not fill the {} x {} grid of its cell_rise", library.origin, table.line, kind.name(), driver.cell, size.0, size.1));
        }
    }
    if size.0 == 0 || size.1 == 0 {
        return Err(format!("{}:{}: cell_rise of {} has an empty index", library.origin, first.line, driver.cell));
    }
    Ok(size)
}

pub fn grid(setups: &[Setup], drivers: &[Driver], check: &Check, pool: &rayon::ThreadPool) -> Result<Grid, String> {
    grid_of(setups, drivers, check, pool, |_| ())
}

fn grid_of(setups: &[Setup], drivers: &[Driver], check: &Check, pool: &rayon::ThreadPool, narrow: impl Fn(&mut liberty::Cell)) -> Result<Grid, String> {
    if drivers.is_empty() || setups.is_empty() {
        return Err("the driver grid needs at least one driver and one corner".into());
    }
    let mut libraries = Vec::new();
    let mut forms = BTreeMap::new();
    let mut sizes = BTreeMap::new();
    let mut decks = Vec::new();
    for (index, setup) in setups.iter().enumerate() {
        let (library, mut found) = library_of(setup, drivers)?;
        found.iter_mut().for_each(&narrow);
        let chosen = check.at(&setup.corner)?;
        for (driver, cell) in drivers.iter().zip(&found) {
            let form = chosen.choice(&driver.cell)?.form;
            let source = Source::Extracted(form);
            let size = grid_size(&library, cell, driver)?;
            forms.insert((setup.corner.clone(), driver.cell.clone()), form);
            sizes.insert((setup.corner.clone(), driver.cell.clone()), size);

            // one deck a point
            for i in 0..size.0 {
                for j in 0..size.1 {
                    let item = stimulus_at(&library, cell, driver, "g", i, j)?;
                    let stimuli = [item];
                    let cells = cells_text(source, &setup.corner, &stimuli)?;
                    // The step follows the output alone, because a 16 ps ramp into 5 pF at ss
                    // would hold 200 ns to 0.3 ps steps. The ramp's breakpoints still place
                    // points on the input.
                    let (text, expected, settle) = deck(setup, &library, source, &cells, &stimuli, Resolution::Output)?;
                    let [item] = stimuli;
                    let folder = PathBuf::from("build/run").join(&setup.corner).join("driver_grid").join(short(&driver.cell)).join(format!("t{}_l{}", i + 1, j + 1));
                    decks.push((index, source, item, text, expected, settle, folder));
                }
            }
        }
        libraries.push(library);
    }

    // ngspice runs
    let name = format!("driver grid {}", setups.iter().map(|s| s.corner.as_str()).collect::<Vec<_>>().join(" "));
    let stage = Stage::start(&name, decks.len(), "ngspice deck");
    let results: Vec<(BTreeMap<String, f64>, Option<f64>)> =
        pool.install(|| decks.par_iter().map(|(_, _, _, text, expected, _, folder)| run_deck(text, folder, expected).inspect(|_| stage.item())).collect::<Result<_, _>>())?;
    stage.finish();

    // rows by point
    let mut rows = Vec::new();
    let mut runs = Vec::new();
    for ((index, source, item, _, _, settle, _), (values, seconds)) in decks.iter().zip(results) {
        let setup = &setups[*index];
        check_settled(setup, *source, &values, settle)?;
        runs.push(seconds);
        for (edge, point, table) in &item.edges {
            let timing = measured(&libraries[*index], &values, &item.tag, *edge);
            rows.push(Row { corner: setup.corner.clone(), cell: item.driver.cell.clone(), edge: *edge, point: *point, table: *table, measured: BTreeMap::from([(*source, timing)]) });
        }
    }
    Ok(Grid { rows, forms, sizes, runs })
}

pub fn with_grid(mut check: Check, setups: &[Setup], drivers: &[Driver], pool: &rayon::ThreadPool) -> Result<Check, String> {
    let found = grid(setups, drivers, &check, pool)?;
    figures(&found)?;
    check.grid = Some(found);
    Ok(check)
}

pub fn figures(grid: &Grid) -> Result<Vec<Figure>, String> {
    let mut groups: BTreeMap<(String, String, Edge), Vec<&Row>> = BTreeMap::new();
    for row in &grid.rows {
        groups.entry((row.corner.clone(), row.cell.clone(), row.edge)).or_default().push(row);
    }
    if groups.is_empty() {
        return Err("the driver grid has no point".into());
    }
    let mut found = Vec::new();
    for ((corner, cell, edge), rows) in groups {
        let form = *grid.forms.get(&(corner.clone(), cell.clone())).ok_or_else(|| format!("{corner} {cell}: no chosen extraction"))?;
        let source = Source::Extracted(form);
        for quantity in Quantity::BOTH {
            let mut errors = Vec::new();
            for row in &rows {
                let place = format!("{corner} {cell} {} {} at input {:.2} ps, load {:.2} fF", edge.name(), quantity.name(), row.point.transition * 1e12, row.point.load * 1e15);
                let value = row.measured.get(&source).ok_or_else(|| format!("{place}: {} was not measured", source.label()))?.get(quantity);
                let table = row.table.get(quantity);
                if !(value.is_finite() && table.is_finite() && table != 0.0) {
                    return Err(format!("{place}: measured {value:e} s against table {table:e} s"));
                }
                // The error is taken against the table value's size, because a slow ramp
                // into a light load gives table delays below zero.
                errors.push(((value - table) / table.abs(), row.point, (value, table)));
            }
            let mut sizes: Vec<f64> = errors.iter().map(|(e, ..)| e.abs()).collect();
            sizes.sort_by(f64::total_cmp);
            let middle = sizes.len() / 2;
            let median = if sizes.len() % 2 == 0 { (sizes[middle - 1] + sizes[middle]) / 2.0 } else { sizes[middle] };
            let (worst, at, worst_timing) = errors.iter().copied().fold(errors[0], |kept, next| if next.0.abs() > kept.0.abs() { next } else { kept });
            let over = sizes.iter().filter(|e| !(**e <= MISS_LIMIT)).count();
            found.push(Figure { corner: corner.clone(), cell: cell.clone(), edge, form, quantity, points: errors.len(), median, worst, at, worst_timing, over });
        }
    }
    Ok(found)
}

pub fn grid_lines(grid: &Grid) -> Result<Vec<String>, String> {
    let mut out = vec![format!("driver grid: the chosen extraction at every point of each table, against the table value; over counts points more than {}% off", MISS_LIMIT * 100.0)];
    for ((corner, cell), (transitions, loads)) in &grid.sizes {
        out.push(format!("{corner} {}: {transitions} input transitions x {loads} loads, {}", short(cell), grid.forms[&(corner.clone(), cell.clone())].label()));
    }
    out.push(String::new());
    out.push(format!("{:<7}{:<8}{:<6}{:<8}{:<12}{:>8}{:>10}{:>10}{:>12}{:>12}{:>12}{:>12}{:>6}", "corner", "cell", "edge", "form", "quantity", "points", "median %", "worst %", "at input ps", "at load fF", "measured ps", "table ps", "over"));
    for figure in figures(grid)? {
        out.push(format!(
            "{:<7}{:<8}{:<6}{:<8}{:<12}{:>8}{:>10.1}{:>10.1}{:>12.2}{:>12.2}{:>12.2}{:>12.2}{:>6}",
            figure.corner,
            short(&figure.cell),
            figure.edge.name(),
            figure.form.label(),
            figure.quantity.name(),
            figure.points,
            figure.median * 100.0,
            figure.worst * 100.0,
            figure.at.transition * 1e12,
            figure.at.load * 1e15,
            figure.worst_timing.0 * 1e12,
            figure.worst_timing.1 * 1e12,
            figure.over
        ));
    }
    let ran: Vec<f64> = grid.runs.iter().flatten().copied().collect();
    out.push(format!("ngspice grid decks: {} run in {:.1} s of wall time summed, {} cached", ran.len(), ran.iter().sum::<f64>(), grid.runs.len() - ran.len()));
    Ok(out)
}

pub fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

pub fn lines(check: &Check, drivers: &[Driver]) -> Vec<String> {
    let columns: Vec<Source> = Source::ALL.into_iter().filter(|s| *s != Source::PlainOther || check.rows.iter().any(|r| r.measured.contains_key(s))).collect();
    let mut head = format!("{:<7}{:<8}{:<6}{:>10}{:>10}  {:<12}{:>10}", "corner", "cell", "edge", "input ps", "load fF", "quantity", "table ps");
    let width = |source: &Source| (source.label().len() + 8).max(18);
    for source in &columns {
        head.push_str(&format!("{:>w$}", format!("{} ps (%)", source.label()), w = width(source)));
    }
    let mut out = vec![
        format!("check point: entry {} of index_1 (input transition) and entry {} of index_2 (load) of each table", TRANSITION_INDEX + 1, LOAD_INDEX + 1),
        String::new(),
        head,
    ];
    for row in &check.rows {
        for quantity in Quantity::BOTH {
            let mut line = format!(
                "{:<7}{:<8}{:<6}{:>10.2}{:>10.2}  {:<12}{:>10.2}",
                row.corner,
                short(&row.cell),
                row.edge.name(),
                row.point.transition * 1e12,
                row.point.load * 1e15,
                quantity.name(),
                row.table.get(quantity) * 1e12
            );
            for source in &columns {
                match (row.measured.get(source), row.error(*source, quantity)) {
                    (Some(measured), Some(error)) => line.push_str(&format!("{:>w$}", format!("{:.2} ({:+.1})", measured.get(quantity) * 1e12, error * 100.0), w = width(source))),
                    _ => line.push_str(&format!("{:>w$}", "not run", w = width(source))),
                }
            }
            out.push(line);
        }
    }
    out.push(String::new());
    for ((corner, cell), choice) in &check.choices {
        let spread: Vec<String> = Form::BOTH
            .iter()
            .map(|form| {
                let (median, largest) = choice.figures[form];
                format!("{} median {:.1}%, largest {:.1}%", form.label(), median * 100.0, largest * 100.0)
            })
            .collect();
        out.push(format!("{corner} {}: {}; decks take {}", short(cell), spread.join("; "), choice.form.label()));
    }
    let misses = check.misses();
    if misses.is_empty() {
        out.push(format!("no point of a chosen extraction is more than {}% from its table", MISS_LIMIT * 100.0));
    } else {
        out.push(String::new());
        out.push("misses of the chosen extractions in the format of signoff/pending; the STA comparison leaves out only the edges listed there:".to_string());
        out.extend(pending_rows(&misses));
    }
    out.push(String::new());
    out.push(format!("{:<28}{:<16}{:>12}{:>12}{:>12}{:>14}{:>10}", "cell", "style", ".ext fF", "C-only fF", "RC fF", "extresist fF", "magic s"));
    for extraction in &check.extractions {
        let outputs: Vec<&str> = drivers.iter().filter(|d| d.cell == extraction.cell).map(|d| d.output.as_str()).collect();
        for (net, total) in extraction.totals.iter().filter(|(net, _)| outputs.contains(&net.as_str())) {
            out.push(format!(
                "{:<28}{:<16}{:>12.4}{:>12.4}{:>12.4}{:>14.4}{:>10}",
                format!("{} {net}", short(&extraction.cell)),
                extraction.style,
                total.ext * 1e15,
                total.c * 1e15,
                total.rc * 1e15,
                total.extresist * 1e15,
                extraction.magic_seconds.map(|s| format!("{s:.2}")).unwrap_or_else(|| "cached".into())
            ));
        }
    }
    out.push(String::new());
    for (corner, source, seconds) in &check.runs {
        out.push(format!("ngspice {corner} {}: {}", source.label(), seconds.map(|s| format!("{s:.1} s")).unwrap_or_else(|| "cached".into())));
    }
    if let Some(grid) = &check.grid {
        out.push(String::new());
        match grid_lines(grid) {
            Ok(lines) => out.extend(lines),
            Err(error) => out.push(format!("driver grid failed: {error}")),
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(c_error: f64, rc_error: f64) -> Row {
        let table = Timing { delay: 100e-12, transition: 50e-12 };
        let with = |error: f64| Timing { delay: table.delay * (1.0 + error), transition: table.transition };
        Row {
            corner: "tt".into(),
            cell: "nokit__buf_8".into(),
            edge: Edge::Rise,
            point: Point { transition: 79e-12, load: 50e-15 },
            table,
            measured: BTreeMap::from([(Source::Plain, with(-0.2)), (Source::Extracted(Form::C), with(c_error)), (Source::Extracted(Form::Rc), with(rc_error))]),
        }
    }

    #[test]
    fn miss_starts_just_past_ten_percent() {
        for (error, missed) in [(0.0999, false), (0.1001, true), (-0.0999, false), (-0.1001, true)] {
            let found = misses(&[row(error, 0.0)], Source::Extracted(Form::C));
            assert_eq!(found.len(), missed as usize, "{error}");
        }
        let found = misses(&[row(0.0, 0.0)], Source::Plain);
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].corner.as_str(), found[0].edge, found[0].quantity), ("tt", Edge::Rise, Quantity::Delay));
        assert!((found[0].error + 0.2).abs() < 1e-12);
    }

    #[test]
    fn nearer_extraction_is_picked_in_either_order() {
        assert_eq!(nearer(&[row(0.08, 0.03)]).unwrap().0, Form::Rc);
        assert_eq!(nearer(&[row(0.03, 0.08)]).unwrap().0, Form::C);
        assert_eq!(nearer(&[row(-0.08, 0.03), row(0.06, -0.02)]).unwrap().0, Form::Rc);
        assert_eq!(nearer(&[row(0.06, -0.02), row(-0.08, 0.03)]).unwrap().0, Form::Rc);
        assert_eq!(nearer(&[row(0.03, 0.03)]).unwrap().0, Form::C);
    }

    #[test]
    fn median_and_not_the_largest_error_decides() {
        // C-only 0, 0, 0, 1%, 2% and 40% against RC 0, 0, 0 and three of 3%
        let rows = [row(0.01, 0.03), row(0.02, 0.03), row(-0.40, 0.03)];
        let (form, figures) = nearer(&rows).unwrap();
        assert_eq!(form, Form::C);
        assert!((figures[&Form::C].0 - 0.005).abs() < 1e-12 && (figures[&Form::C].1 - 0.40).abs() < 1e-12);
        assert!((figures[&Form::Rc].0 - 0.015).abs() < 1e-12);
    }

    #[test]
    fn misses_group_by_driver_corner_and_edge() {
        let mut second = row(0.12, 0.0);
        second.measured.get_mut(&Source::Extracted(Form::C)).unwrap().transition = 44e-12;
        let found = misses(&[second], Source::Extracted(Form::C));
        let rows = pending_rows(&found.iter().map(|m| (Form::C, m)).collect::<Vec<_>>());
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with("scope:driver:miss:nokit__buf_8:tt:rise "), "{}", rows[0]);
        assert!(rows[0].ends_with("delay +12.0%, transition -12.0%"), "{}", rows[0]);
    }

    #[test]
    fn unmeasured_extraction_cannot_be_chosen() {
        let mut lone = row(0.0, 0.0);
        lone.measured.remove(&Source::Extracted(Form::Rc));
        assert!(nearer(&[lone]).unwrap_err().contains("RC"));
        assert!(nearer(&[]).is_err());
    }

    #[test]
    fn ramp_spans_the_slew_thresholds() {
        let mut library = Library {
            name: "t".into(),
            origin: "t.lib".into(),
            time_unit: 1e-9,
            capacitance_unit: 1e-12,
            nominal_voltage: 1.8,
            nominal_temperature: 25.0,
            thresholds: liberty::Thresholds { input: [0.5; 2], output: [0.5; 2], slew_lower: [0.2, 0.3], slew_upper: [0.8, 0.7], slew_derate: 1.0 },
        };
        assert!((ramp_time(&library, Edge::Rise, 60e-12) - 100e-12).abs() < 1e-24);
        assert!((ramp_time(&library, Edge::Fall, 60e-12) - 150e-12).abs() < 1e-24);
        library.thresholds.slew_derate = 0.5;
        assert!((ramp_time(&library, Edge::Rise, 60e-12) - 50e-12).abs() < 1e-24);
    }

    fn small_library(sense: &str, transition_index: &str) -> String {
        let table = |name: &str, index_1: &str, scale: f64| {
            let rows: Vec<String> = (1..=3).map(|i| format!("\"{}\"", (1..=4).map(|j| format!("{}", scale * (10 * i + j) as f64)).collect::<Vec<_>>().join(", "))).collect();
            format!("{name} (\"del\") {{ index_1(\"{index_1}\"); index_2(\"0.001, 0.002, 0.004, 0.008\"); values({}); }}\n", rows.join(", "))
        };
        let header = "time_unit : \"1ns\"; capacitive_load_unit(1, \"pf\"); nom_voltage : 1.8; nom_temperature : 25;
            input_threshold_pct_rise : 50; input_threshold_pct_fall : 50; output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
            slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
            slew_derate_from_library : 1;
            lu_table_template (\"del\") { variable_1 : \"input_net_transition\"; variable_2 : \"total_output_net_capacitance\"; }";
        format!(
            "library (\"small\") {{ {header}\ncell (\"nokit__inv_2\") {{ pin (\"Y\") {{ timing () {{ related_pin : \"A\"; timing_sense : \"{sense}\";\n{}{}{}{} }} }} }} }}\n",
            table("cell_rise", "0.01, 0.02, 0.05", 0.001),
            table("cell_fall", "0.01, 0.02, 0.05", 0.002),
            table("rise_transition", transition_index, 0.003),
            table("fall_transition", "0.01, 0.02, 0.05", 0.004)
        )
    }

    fn inverter() -> Driver {
        Driver { cell: "nokit__inv_2".into(), input: "A".into(), output: "Y".into(), inverting: true, high: vec![], low: vec![] }
    }

    #[test]
    fn stimulus_takes_the_check_point_in_library_units() {
        let (library, cells) = liberty::parse(&small_library("negative_unate", "0.01, 0.02, 0.05"), "small.lib", &["nokit__inv_2"]).unwrap();
        let found = stimulus(&library, &cells[0], &inverter(), "d0").unwrap();
        assert!((found.load - 8e-15).abs() < 1e-27);
        let (edge, point, table) = found.edges[1];
        assert_eq!(edge, Edge::Fall);
        assert!((point.transition - 50e-12).abs() < 1e-24);
        // third row, fourth column: 34 units of 0.002 ns and of 0.004 ns
        assert!((table.delay - 68e-12).abs() < 1e-22 && (table.transition - 136e-12).abs() < 1e-22);
    }

    #[test]
    fn swapped_sense_or_split_grid_fails() {
        let (library, cells) = liberty::parse(&small_library("positive_unate", "0.01, 0.02, 0.05"), "small.lib", &["nokit__inv_2"]).unwrap();
        assert!(stimulus(&library, &cells[0], &inverter(), "d0").err().unwrap().contains("positive_unate"));
        let (library, cells) = liberty::parse(&small_library("negative_unate", "0.01, 0.02, 0.06"), "small.lib", &["nokit__inv_2"]).unwrap();
        assert!(stimulus(&library, &cells[0], &inverter(), "d0").err().unwrap().contains("differ at point (3, 4)"));
    }

    #[test]
    fn check_without_a_known_corner_or_driver_fails() {
        let pool = crate::common::jobs::pool(1).unwrap();
        assert!(check(&["nokit".to_string()], &[inverter()], &pool).err().unwrap().contains("nokit"));
        assert!(check(&["tt".to_string()], &[], &pool).is_err());
        let kit_inverter = Driver { cell: "sky130_fd_sc_hd__inv_2".into(), ..inverter() };
        let buffer_sense = Driver { inverting: false, ..kit_inverter };
        assert!(check(&["tt".to_string()], &[buffer_sense], &pool).err().unwrap().contains("negative_unate"));
    }

    // A swapped edge or a factor of two would put the plain delay far from its
    // table.
    #[test]
    fn kit_inverter_is_checked_at_tt() {
        let driver = Driver { cell: "sky130_fd_sc_hd__inv_2".into(), ..inverter() };
        let (found, stages) = crate::common::progress::capture(|| check(&["tt".to_string()], &[driver], &crate::common::jobs::pool(2).unwrap()));
        let found = found.unwrap();
        let counts: Vec<&str> = stages.iter().map(|l| l.split(" in ").next().unwrap().split(" (").next().unwrap()).collect();
        let expected = [
            "driver check tt: 1 driver extraction",
            "driver check tt: 1 of 1 driver extraction",
            "driver check tt: 4 ngspice decks",
            "driver check tt: 1 of 4 ngspice decks",
            "driver check tt: 2 of 4 ngspice decks",
            "driver check tt: 3 of 4 ngspice decks",
            "driver check tt: 4 of 4 ngspice decks",
        ];
        assert_eq!(counts, expected, "{stages:?}");
        assert_eq!(found.rows.len(), 2);
        for row in &found.rows {
            assert_eq!(row.measured.len(), 4);
            for source in [Source::Plain, Source::PlainOther] {
                let error = row.error(source, Quantity::Delay).unwrap();
                assert!(error.abs() < 0.25, "{} {} {error}", source.label(), row.edge.name());
            }
        }
        let printed = lines(&found, &[]);
        assert!(printed[2].ends_with("plain, ngspice lib ps (%)"), "{}", printed[2]);
        assert!(!printed[3].contains("not run"), "{}", printed[3]);
        // the chosen netlist
        let models = found.at("tt").unwrap();
        let choice = models.choice("sky130_fd_sc_hd__inv_2").unwrap();
        assert!(choice.netlist.ends_with(format!("sky130_fd_sc_hd__inv_2.{}.spice", choice.form.name())), "{}", choice.netlist.display());
        assert!(found.at("ss").unwrap_err().contains("did not run at ss"));
        assert!(models.netlist("nokit__inv_2").unwrap_err().contains("nokit__inv_2"));
    }

    fn choice_of(rows: &[Row]) -> Choice {
        let (form, figures) = nearer(rows).unwrap();
        Choice { form, netlist: PathBuf::from("x.spice"), figures, misses: misses(rows, Source::Extracted(form)) }
    }

    #[test]
    fn each_driver_takes_its_own_nearer_extraction() {
        // buffer C-only, inverter RC
        let buffer = [row(0.02, 0.12), Row { edge: Edge::Fall, ..row(0.03, 0.11) }];
        let inverter = [Row { cell: "nokit__inv_2".into(), ..row(0.15, 0.04) }, Row { cell: "nokit__inv_2".into(), edge: Edge::Fall, ..row(0.14, 0.12) }];
        let (first, second) = (choice_of(&buffer), choice_of(&inverter));
        assert_eq!((first.form, second.form), (Form::C, Form::Rc));
        assert!(first.misses.is_empty() && !first.misses_edge(Edge::Rise));
        // the inverter's RC misses on the fall edge only, by 12%
        assert!(second.misses_edge(Edge::Fall) && !second.misses_edge(Edge::Rise));
        let check = Check {
            rows: buffer.iter().chain(&inverter).cloned().collect(),
            choices: BTreeMap::from([(("tt".to_string(), "nokit__buf_8".to_string()), first), (("tt".to_string(), "nokit__inv_2".to_string()), second)]),
            extractions: Vec::new(),
            runs: Vec::new(),
            grid: None,
        };
        let rows = pending_rows(&check.misses());
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with("scope:driver:miss:nokit__inv_2:tt:fall ") && rows[0].contains("RC extraction") && rows[0].ends_with("delay +12.0%"), "{}", rows[0]);
        let described = check.at("tt").unwrap().describe();
        assert!(described.contains("nokit__buf_8 C-only") && described.contains("nokit__inv_2 RC") && described.contains("misses its table on the fall edge"), "{described}");
    }

    fn grid_row(edge: Edge, transition: f64, load: f64, error: f64) -> Row {
        let table = Timing { delay: 100e-12, transition: 50e-12 };
        let measured = Timing { delay: table.delay * (1.0 + error), transition: table.transition * (1.0 - error / 2.0) };
        Row { corner: "tt".into(), cell: "nokit__inv_2".into(), edge, point: Point { transition, load }, table, measured: BTreeMap::from([(Source::Extracted(Form::C), measured)]) }
    }

    fn grid_from(rows: Vec<Row>) -> Grid {
        Grid { rows, forms: BTreeMap::from([(("tt".to_string(), "nokit__inv_2".to_string()), Form::C)]), sizes: BTreeMap::new(), runs: Vec::new() }
    }

    fn figure(found: &[Figure], edge: Edge, quantity: Quantity) -> Figure {
        found.iter().find(|f| f.edge == edge && f.quantity == quantity).unwrap().clone()
    }

    #[test]
    fn grid_worst_and_median_in_either_order() {
        // delay errors +5%, -8% and +2% give median 5% and worst -8% at the second point
        let rows = vec![grid_row(Edge::Rise, 10e-12, 1e-15, 0.05), grid_row(Edge::Rise, 20e-12, 2e-15, -0.08), grid_row(Edge::Rise, 30e-12, 4e-15, 0.02)];
        let mut reversed = rows.clone();
        reversed.reverse();
        for order in [rows, reversed] {
            let found = figures(&grid_from(order)).unwrap();
            assert_eq!(found.len(), 2);
            let delay = figure(&found, Edge::Rise, Quantity::Delay);
            assert!((delay.median - 0.05).abs() < 1e-9 && (delay.worst + 0.08).abs() < 1e-9, "{delay:?}");
            assert_eq!(delay.at, Point { transition: 20e-12, load: 2e-15 });
            assert_eq!((delay.points, delay.over, delay.form), (3, 0, Form::C));
            let transition = figure(&found, Edge::Rise, Quantity::Transition);
            assert!((transition.median - 0.025).abs() < 1e-9 && (transition.worst - 0.04).abs() < 1e-9, "{transition:?}");
        }
    }

    #[test]
    fn grid_counts_points_just_past_the_limit() {
        let rows = vec![grid_row(Edge::Fall, 10e-12, 1e-15, 0.0999), grid_row(Edge::Fall, 20e-12, 1e-15, -0.1001), grid_row(Edge::Fall, 30e-12, 1e-15, 0.1001), grid_row(Edge::Fall, 40e-12, 1e-15, 0.0)];
        let delay = figure(&figures(&grid_from(rows)).unwrap(), Edge::Fall, Quantity::Delay);
        assert_eq!(delay.over, 2);
        // mean of the middle two
        assert!((delay.median - 0.1).abs() < 1e-9, "{delay:?}");
    }

    #[test]
    fn grid_with_a_bad_or_missing_value_fails() {
        let mut garbled = grid_row(Edge::Rise, 10e-12, 1e-15, 0.0);
        garbled.measured.get_mut(&Source::Extracted(Form::C)).unwrap().delay = f64::NAN;
        let error = figures(&grid_from(vec![grid_row(Edge::Rise, 20e-12, 1e-15, 0.0), garbled])).unwrap_err();
        assert!(error.contains("rise delay at input 10.00 ps, load 1.00 fF"), "{error}");

        let mut zero_table = grid_row(Edge::Rise, 10e-12, 1e-15, 0.0);
        zero_table.table.transition = 0.0;
        assert!(figures(&grid_from(vec![zero_table])).unwrap_err().contains("transition"));

        let mut other_form = grid_row(Edge::Rise, 10e-12, 1e-15, 0.0);
        other_form.measured = BTreeMap::from([(Source::Extracted(Form::Rc), other_form.table)]);
        assert!(figures(&grid_from(vec![other_form])).unwrap_err().contains("C-only was not measured"));

        // table delay below zero
        let mut negative = grid_row(Edge::Rise, 10e-12, 1e-15, 0.0);
        negative.table.delay = -10e-12;
        negative.measured.get_mut(&Source::Extracted(Form::C)).unwrap().delay = 5e-12;
        let delay = figure(&figures(&grid_from(vec![negative])).unwrap(), Edge::Rise, Quantity::Delay);
        assert!((delay.worst - 1.5).abs() < 1e-9, "{delay:?}");

        // measured delay below zero
        let early = figure(&figures(&grid_from(vec![grid_row(Edge::Rise, 10e-12, 1e-15, -1.5), grid_row(Edge::Rise, 20e-12, 1e-15, 0.0)])).unwrap(), Edge::Rise, Quantity::Delay);
        assert!((early.worst + 1.5).abs() < 1e-9 && early.over == 1);

        let mut unchosen = grid_from(vec![grid_row(Edge::Rise, 10e-12, 1e-15, 0.0)]);
        unchosen.forms.clear();
        assert!(figures(&unchosen).unwrap_err().contains("no chosen extraction"));
        assert!(figures(&grid_from(Vec::new())).is_err());
    }

    #[test]
    fn grid_points_reach_the_last_entry_of_each_index() {
        let (library, cells) = liberty::parse(&small_library("negative_unate", "0.01, 0.02, 0.05"), "small.lib", &["nokit__inv_2"]).unwrap();
        assert_eq!(grid_size(&library, &cells[0], &inverter()).unwrap(), (3, 4));
        let last = stimulus_at(&library, &cells[0], &inverter(), "g", 2, 3).unwrap();
        let (_, point, table) = last.edges[0];
        assert!((point.transition - 50e-12).abs() < 1e-24 && (last.load - 8e-15).abs() < 1e-27);
        assert!((table.delay - 34e-12).abs() < 1e-22);
        let first = stimulus_at(&library, &cells[0], &inverter(), "g", 0, 0).unwrap();
        assert!((first.edges[1].2.transition - 44e-12).abs() < 1e-22 && (first.load - 1e-15).abs() < 1e-27);
        assert!(stimulus_at(&library, &cells[0], &inverter(), "g", 3, 0).err().unwrap().contains("index_1 has no entry 4"));
        assert!(stimulus_at(&library, &cells[0], &inverter(), "g", 0, 4).err().unwrap().contains("index_2 has no entry 5"));
    }

    #[test]
    fn grid_without_a_table_or_with_a_short_one_fails() {
        let text = small_library("negative_unate", "0.01, 0.02, 0.05");
        let start = text.find("rise_transition").unwrap();
        let end = start + text[start..].find("}\n").unwrap() + 2;
        let missing = format!("{}{}", &text[..start], &text[end..]);
        let (library, cells) = liberty::parse(&missing, "small.lib", &["nokit__inv_2"]).unwrap();
        assert!(grid_size(&library, &cells[0], &inverter()).unwrap_err().contains("no rise_transition"));

        let (library, mut cells) = liberty::parse(&text, "small.lib", &["nokit__inv_2"]).unwrap();
        let fall = cells[0].pins[0].arcs[0].tables.get_mut(&TableKind::FallTransition).unwrap();
        fall.values[2].pop();
        assert!(grid_size(&library, &cells[0], &inverter()).unwrap_err().contains("fall_transition of nokit__inv_2 does not fill the 3 x 4 grid"));
    }

    #[test]
    fn bench_check_keeps_its_three_sources() {
        let header = Setup { corner: "tt".into(), vdd: 1.8, style: "ngspice()".into(), models: Models::Header(PathBuf::from("h.spice")) };
        assert_eq!(sources(&header), vec![Source::Plain, Source::Extracted(Form::C), Source::Extracted(Form::Rc)]);
        assert!(source_models(&header, Source::PlainOther).is_err());
        let run = Setup::kit("ff").unwrap();
        assert_eq!(sources(&run).last(), Some(&Source::PlainOther));
        let models = source_models(&run, Source::PlainOther).unwrap();
        assert!(models.starts_with("* models: section ff of sky130A/libs.tech/ngspice/sky130.lib.spice") && models.contains("corners/ff.spice") && models.ends_with(".temp -40"), "{models}");
        let combined = decks::models_text(&run).unwrap();
        assert!(combined.starts_with("* models: section ff of sky130A/libs.tech/combined/sky130.lib.spice") && combined.contains("parameters_fet_ff.spice"), "{combined}");
    }

    fn corners_and_check_point(cell: &mut liberty::Cell) {
        for arc in cell.pins.iter_mut().flat_map(|p| p.arcs.iter_mut()) {
            for table in arc.tables.values_mut() {
                let keep = |count: usize, middle: usize| vec![0, middle, count - 1];
                let rows = keep(table.transitions.len(), TRANSITION_INDEX);
                let columns = keep(table.loads.len(), LOAD_INDEX);
                table.transitions = rows.iter().map(|&i| table.transitions[i]).collect();
                table.loads = columns.iter().map(|&j| table.loads[j]).collect();
                table.values = rows.iter().map(|&i| columns.iter().map(|&j| table.values[i][j]).collect()).collect();
            }
        }
    }

    #[test]
    fn grid_without_a_check_at_its_corner_fails_before_any_deck() {
        let driver = Driver { cell: "sky130_fd_sc_hd__inv_2".into(), ..inverter() };
        let pool = crate::common::jobs::pool(1).unwrap();
        let drivers = [driver];
        let row = Row { cell: "sky130_fd_sc_hd__inv_2".into(), ..row(0.02, 0.12) };
        let at_tt = Check {
            rows: vec![row.clone()],
            choices: BTreeMap::from([(("tt".to_string(), "sky130_fd_sc_hd__inv_2".to_string()), choice_of(&[row]))]),
            extractions: Vec::new(),
            runs: Vec::new(),
            grid: None,
        };
        let setups = [Setup::kit("tt").unwrap(), Setup::kit("ss").unwrap()];
        let (found, stages) = crate::common::progress::capture(|| grid(&setups, &drivers, &at_tt, &pool));
        assert!(found.unwrap_err().contains("the driver check did not run at ss"));
        assert!(stages.is_empty(), "{stages:?}");
        // driver without a choice
        let other = [Driver { cell: "sky130_fd_sc_hd__buf_8".into(), ..inverter() }];
        let (found, stages) = crate::common::progress::capture(|| grid(&setups[..1], &other, &at_tt, &pool));
        assert!(found.unwrap_err().contains("sky130_fd_sc_hd__buf_8"));
        assert!(stages.is_empty(), "{stages:?}");
        // no driver or no corner
        for (setups, drivers) in [(&setups[..0], &drivers[..]), (&setups[..], &drivers[..0])] {
            let (found, stages) = crate::common::progress::capture(|| grid(setups, drivers, &at_tt, &pool));
            assert!(found.unwrap_err().contains("at least one driver and one corner"));
            assert!(stages.is_empty(), "{stages:?}");
        }
    }

    // 9 of the 49 points
    #[test]
    fn kit_inverter_grid_at_tt() {
        let driver = Driver { cell: "sky130_fd_sc_hd__inv_2".into(), ..inverter() };
        let pool = crate::common::jobs::pool(2).unwrap();
        let drivers = [driver];
        let found = check(&["tt".to_string()], &drivers, &pool).unwrap();
        let (grid, stages) = crate::common::progress::capture(|| grid_of(&[Setup::kit("tt").unwrap()], &drivers, &found, &pool, corners_and_check_point));
        let grid = grid.unwrap();
        assert!(stages[0].ends_with("driver grid tt: 9 ngspice decks"), "{stages:?}");
        assert_eq!(grid.rows.len(), 18);
        assert_eq!(grid.sizes[&("tt".to_string(), "sky130_fd_sc_hd__inv_2".to_string())], (3, 3));
        let summary = figures(&grid).unwrap();
        assert_eq!(summary.len(), 4);
        for figure in &summary {
            assert_eq!(figure.points, 9);
            assert!(figure.median < 0.5 && figure.worst.abs() >= figure.median, "{figure:?}");
        }
        // check point, same values
        let at_check = &found.rows[0];
        let same_point = grid.rows.iter().find(|r| r.edge == at_check.edge && r.point == at_check.point).unwrap();
        let form = Source::Extracted(grid.forms[&("tt".to_string(), "sky130_fd_sc_hd__inv_2".to_string())]);
        for quantity in Quantity::BOTH {
            let (grid_value, check_value) = (same_point.measured[&form].get(quantity), at_check.measured[&form].get(quantity));
            assert!((grid_value - check_value).abs() < 1e-3 * check_value, "{} {grid_value} {check_value}", quantity.name());
        }
        let found = Check { grid: Some(grid), ..found };
        assert!(lines(&found, &drivers).iter().any(|l| l.starts_with("tt     inv_2   rise  C-only  delay")));
    }
}
