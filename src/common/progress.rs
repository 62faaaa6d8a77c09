use std::io::Write;
use std::sync::mpsc::{self, RecvTimeoutError, Sender};
use std::sync::{Arc, Mutex, MutexGuard};
use std::thread::JoinHandle;
use std::time::{Duration, Instant};

use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};

// silence before a still-running line
const QUIET: Duration = Duration::from_secs(60);

// heartbeat period
const WAKE: Duration = Duration::from_secs(5);

// Progress goes to stderr because the bench prints its figures on stdout.
pub struct Stage {
    shared: Arc<Shared>,
    heartbeat: Option<Heartbeat>,
}

struct Shared {
    name: String,
    unit: String,
    total: usize,
    start: Instant,
    state: Mutex<State>,
}

struct State {
    done: usize,
    finished: bool,
    last_line: Instant,
    output: Output,
}

enum Output {
    Bar(ProgressBar),
    Lines(Box<dyn Write + Send>),
}

struct Heartbeat {
    stop: Sender<()>,
    thread: JoinHandle<()>,
}

impl Stage {
    // bar or lines on stderr
    pub fn start(name: &str, total: usize, unit: &str) -> Stage {
        #[cfg(test)]
        if let Some(buffer) = CAPTURED.with(|held| held.borrow().clone()) {
            return Stage::to_writer(name, total, unit, Box::new(buffer));
        }
        Stage::on(name, total, unit, ProgressDrawTarget::stderr(), Box::new(std::io::stderr()))
    }

    // bar, or lines where hidden
    pub fn on(name: &str, total: usize, unit: &str, target: ProgressDrawTarget, writer: Box<dyn Write + Send>) -> Stage {
        // Fall back to lines because indicatif also hides a bar on a terminal whose TERM is dumb
        // or unset, and a hidden bar prints nothing.
        if target.is_hidden() {
            // Plain lines get a heartbeat because one ngspice deck of every case can run for
            // minutes.
            return Stage::to_writer(name, total, unit, writer).with_heartbeat(QUIET, WAKE);
        }
        let style = ProgressStyle::with_template("{prefix} [{bar:32}] {pos}/{len} {msg} ({elapsed})").unwrap_or_else(|_| ProgressStyle::default_bar());
        let bar = ProgressBar::with_draw_target(Some(total as u64), target)
            .with_style(style.progress_chars("=> "))
            .with_prefix(name.to_string())
            .with_message(plural(unit, total));
        bar.enable_steady_tick(Duration::from_secs(1));
        Stage::with(name, total, unit, Output::Bar(bar))
    }

    pub fn to_writer(name: &str, total: usize, unit: &str, writer: Box<dyn Write + Send>) -> Stage {
        let stage = Stage::with(name, total, unit, Output::Lines(writer));
        stage.shared.line(&mut stage.shared.lock(), &format!("{total} {}", plural(unit, total)));
        stage
    }

    fn with(name: &str, total: usize, unit: &str, output: Output) -> Stage {
        let state = Mutex::new(State { done: 0, finished: false, last_line: Instant::now(), output });
        let shared = Shared { name: name.to_string(), unit: unit.to_string(), total, start: Instant::now(), state };
        Stage { shared: Arc::new(shared), heartbeat: None }
    }

    fn with_heartbeat(mut self, quiet: Duration, wake: Duration) -> Stage {
        let shared = Arc::clone(&self.shared);
        let (stop, stopped) = mpsc::channel::<()>();
        let thread = std::thread::spawn(move || {
            while let Err(RecvTimeoutError::Timeout) = stopped.recv_timeout(wake) {
                shared.beat(Instant::now(), quiet);
            }
        });
        self.heartbeat = Some(Heartbeat { stop, thread });
        self
    }

    fn stop_heartbeat(&mut self) {
        if let Some(Heartbeat { stop, thread }) = self.heartbeat.take() {
            drop(stop);
            let _ = thread.join();
        }
    }

    pub fn item(&self) {
        let shared = &self.shared;
        let mut state = shared.lock();
        state.done += 1;
        let done = state.done;
        if let Output::Bar(bar) = &state.output {
            bar.set_position(done as u64);
        } else if tenth_crossed(done, shared.total) {
            shared.line(&mut state, &format!("{done} of {} ({:.1} s)", shared.units(), shared.seconds()));
        }
    }

    pub fn finish(mut self) {
        self.stop_heartbeat();
        let shared = &self.shared;
        let mut state = shared.lock();
        state.finished = true;
        if let Output::Bar(bar) = &state.output {
            bar.finish_and_clear();
        }
        let text = format!("{} of {} in {:.1} s", state.done, shared.units(), shared.seconds());
        shared.line(&mut state, &text);
    }
}

impl Drop for Stage {
    // stopped early by an error
    fn drop(&mut self) {
        self.stop_heartbeat();
        let shared = &self.shared;
        let mut state = shared.lock();
        if state.finished {
            return;
        }
        if let Output::Bar(bar) = &state.output {
            bar.abandon();
        }
        let text = format!("stopped after {} of {} ({:.1} s)", state.done, shared.units(), shared.seconds());
        shared.line(&mut state, &text);
    }
}

impl Shared {
    fn lock(&self) -> MutexGuard<'_, State> {
        self.state.lock().unwrap_or_else(|e| e.into_inner())
    }

    fn line(&self, state: &mut State, text: &str) {
        let line = format!("{}: {text}", self.name);
        state.last_line = Instant::now();
        match &mut state.output {
            Output::Bar(bar) => bar.println(line),
            Output::Lines(writer) => {
                let _ = writeln!(writer, "{line}");
                let _ = writer.flush();
            }
        }
    }

    fn beat(&self, now: Instant, quiet: Duration) {
        let mut state = self.lock();
        if state.finished || now.saturating_duration_since(state.last_line) < quiet {
            return;
        }
        let text = format!("still running, {} of {} done ({:.1} s)", state.done, self.units(), now.saturating_duration_since(self.start).as_secs_f64());
        self.line(&mut state, &text);
        state.last_line = now;
    }

    fn units(&self) -> String {
        format!("{} {}", self.total, plural(&self.unit, self.total))
    }

    fn seconds(&self) -> f64 {
        self.start.elapsed().as_secs_f64()
    }
}

// last item left out
fn tenth_crossed(done: usize, total: usize) -> bool {
    done >= 1 && done < total && 10 * done / total > 10 * (done - 1) / total
}

fn plural(unit: &str, count: usize) -> String {
    if count == 1 { unit.to_string() } else { format!("{unit}s") }
}

// captured stage output
#[cfg(test)]
#[derive(Clone, Default)]
pub struct Buffer(std::sync::Arc<Mutex<Vec<u8>>>);

#[cfg(test)]
impl Write for Buffer {
    fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
        self.0.lock().unwrap().extend_from_slice(bytes);
        Ok(bytes.len())
    }

    fn flush(&mut self) -> std::io::Result<()> {
        Ok(())
    }
}

#[cfg(test)]
impl Buffer {
    pub fn lines(&self) -> Vec<String> {
        String::from_utf8(self.0.lock().unwrap().clone()).unwrap().lines().map(|l| l.to_string()).collect()
    }
}

#[cfg(test)]
thread_local! {
    static CAPTURED: std::cell::RefCell<Option<Buffer>> = const { std::cell::RefCell::new(None) };
}

// lines of this thread's stages
#[cfg(test)]
pub fn capture<R>(work: impl FnOnce() -> R) -> (R, Vec<String>) {
    let buffer = Buffer::default();
    CAPTURED.with(|held| *held.borrow_mut() = Some(buffer.clone()));
    let result = work();
    CAPTURED.with(|held| *held.borrow_mut() = None);
    (result, buffer.lines())
}

#[cfg(test)]
mod tests {
    use super::*;

    // lines without elapsed time
    fn counts(buffer: &Buffer) -> Vec<String> {
        buffer.lines().iter().map(|l| l.split(" (").next().unwrap().split(" in ").next().unwrap().to_string()).collect()
    }

    fn run(total: usize) -> Vec<String> {
        let buffer = Buffer::default();
        let stage = Stage::to_writer("window tt", total, "Magic run", Box::new(buffer.clone()));
        for _ in 0..total {
            stage.item();
        }
        stage.finish();
        counts(&buffer)
    }

    fn expected(total: usize, at: &[usize]) -> Vec<String> {
        let plural = if total == 1 { "Magic run" } else { "Magic runs" };
        let mut lines = vec![format!("window tt: {total} {plural}")];
        lines.extend(at.iter().map(|k| format!("window tt: {k} of {total} {plural}")));
        lines.push(format!("window tt: {total} of {total} {plural}"));
        lines
    }

    #[test]
    fn one_item_prints_start_and_end() {
        assert_eq!(run(1), expected(1, &[]));
    }

    #[test]
    fn nine_items_print_a_line_for_each_tenth_crossed() {
        // The end line stands for the ninth tenth because only the last item reaches it.
        assert_eq!(run(9), expected(9, &[1, 2, 3, 4, 5, 6, 7, 8]));
    }

    #[test]
    fn ten_items_print_every_item() {
        assert_eq!(run(10), expected(10, &[1, 2, 3, 4, 5, 6, 7, 8, 9]));
    }

    #[test]
    fn twenty_five_items_print_at_each_tenth() {
        assert_eq!(run(25), expected(25, &[3, 5, 8, 10, 13, 15, 18, 20, 23]));
    }

    #[test]
    fn end_line_carries_the_elapsed_time() {
        let buffer = Buffer::default();
        let stage = Stage::to_writer("ngspice ss", 2, "deck", Box::new(buffer.clone()));
        stage.item();
        stage.item();
        stage.finish();
        let last = buffer.lines().pop().unwrap();
        assert!(last.starts_with("ngspice ss: 2 of 2 decks in ") && last.ends_with(" s"), "{last}");
    }

    #[test]
    fn a_stage_dropped_early_says_where_it_stopped() {
        let buffer = Buffer::default();
        let stage = Stage::to_writer("prepare ff", 30, "case", Box::new(buffer.clone()));
        for _ in 0..4 {
            stage.item();
        }
        drop(stage);
        let last = buffer.lines().pop().unwrap();
        assert!(last.starts_with("prepare ff: stopped after 4 of 30 cases ("), "{last}");
    }

    #[test]
    fn workers_counting_at_once_lose_no_item_and_keep_the_order() {
        let buffer = Buffer::default();
        let stage = Stage::to_writer("window tt", 1000, "Magic run", Box::new(buffer.clone()));
        std::thread::scope(|scope| {
            for _ in 0..8 {
                scope.spawn(|| {
                    for _ in 0..125 {
                        stage.item();
                    }
                });
            }
        });
        stage.finish();
        assert_eq!(counts(&buffer), expected(1000, &[100, 200, 300, 400, 500, 600, 700, 800, 900]));
    }

    #[test]
    fn rayon_workers_count_every_item() {
        use rayon::prelude::*;
        let buffer = Buffer::default();
        let stage = Stage::to_writer("ngspice tt", 25, "deck", Box::new(buffer.clone()));
        let pool = crate::common::jobs::pool(4).unwrap();
        pool.install(|| (0..25).into_par_iter().for_each(|_| stage.item()));
        stage.finish();
        assert_eq!(counts(&buffer).len(), 11);
        assert_eq!(counts(&buffer).last().unwrap(), "ngspice tt: 25 of 25 decks");
    }

    // terminal without escapes
    #[derive(Clone, Debug, Default)]
    struct Screen(std::sync::Arc<Mutex<Vec<String>>>);

    impl Screen {
        fn texts(&self) -> Vec<String> {
            self.0.lock().unwrap().clone()
        }

        fn keep(&self, text: &str) {
            let text = text.trim();
            if !text.is_empty() {
                self.0.lock().unwrap().push(text.to_string());
            }
        }
    }

    impl indicatif::TermLike for Screen {
        fn width(&self) -> u16 {
            100
        }

        fn move_cursor_up(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }

        fn move_cursor_down(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }

        fn move_cursor_right(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }

        fn move_cursor_left(&self, _: usize) -> std::io::Result<()> {
            Ok(())
        }

        fn write_line(&self, text: &str) -> std::io::Result<()> {
            self.keep(text);
            Ok(())
        }

        fn write_str(&self, text: &str) -> std::io::Result<()> {
            self.keep(text);
            Ok(())
        }

        fn clear_line(&self) -> std::io::Result<()> {
            Ok(())
        }

        fn flush(&self) -> std::io::Result<()> {
            Ok(())
        }
    }

    fn bar_stage(name: &str, total: usize, unit: &str) -> (Stage, Screen, Buffer) {
        let screen = Screen::default();
        let buffer = Buffer::default();
        let stage = Stage::on(name, total, unit, ProgressDrawTarget::term_like(Box::new(screen.clone())), Box::new(buffer.clone()));
        (stage, screen, buffer)
    }

    // Poll for up to ten seconds because the bar is drawn by its own ticking thread.
    fn wait_for(screen: &Screen, drawn: impl Fn(&str) -> bool) {
        for _ in 0..100 {
            if screen.texts().iter().any(|text| drawn(text)) {
                return;
            }
            std::thread::sleep(std::time::Duration::from_millis(100));
        }
        panic!("not drawn: {:?}", screen.texts());
    }

    #[test]
    fn a_hidden_bar_falls_back_to_lines() {
        let buffer = Buffer::default();
        let stage = Stage::on("window ss", 3, "Magic run", ProgressDrawTarget::hidden(), Box::new(buffer.clone()));
        for _ in 0..3 {
            stage.item();
        }
        stage.finish();
        assert_eq!(counts(&buffer), vec!["window ss: 3 Magic runs", "window ss: 1 of 3 Magic runs", "window ss: 2 of 3 Magic runs", "window ss: 3 of 3 Magic runs"]);
    }

    #[test]
    fn a_bar_draws_its_counts_and_leaves_the_end_line() {
        let (stage, screen, buffer) = bar_stage("prepare tt", 10, "case");
        for _ in 0..3 {
            stage.item();
        }
        wait_for(&screen, |text| text.starts_with("prepare tt [") && text.contains("] 3/10 cases ("));
        stage.finish();
        let texts = screen.texts();
        let last = texts.last().unwrap();
        assert!(last.starts_with("prepare tt: 3 of 10 cases in ") && last.ends_with(" s"), "{texts:?}");
        assert!(buffer.lines().is_empty(), "{:?}", buffer.lines());
    }

    #[test]
    fn a_bar_moves_its_elapsed_time_between_items() {
        let (stage, screen, _) = bar_stage("window ff", 280, "Magic run");
        stage.item();
        wait_for(&screen, |text| text.ends_with("] 1/280 Magic runs (2s)"));
        stage.finish();
    }

    #[test]
    fn a_bar_dropped_early_says_where_it_stopped() {
        let (stage, screen, _) = bar_stage("simulate ss", 30, "ngspice deck");
        for _ in 0..4 {
            stage.item();
        }
        drop(stage);
        let texts = screen.texts();
        assert!(texts.iter().any(|t| t.starts_with("simulate ss: stopped after 4 of 30 ngspice decks (")), "{texts:?}");
    }

    #[test]
    fn a_quiet_stage_says_it_is_still_running_once_a_minute() {
        let buffer = Buffer::default();
        let stage = Stage::to_writer("simulate tt", 6, "ngspice deck", Box::new(buffer.clone()));
        let base = stage.shared.lock().last_line;
        let just_short = QUIET - Duration::from_millis(1);
        stage.shared.beat(base + just_short, QUIET);
        assert_eq!(buffer.lines().len(), 1, "{:?}", buffer.lines());
        stage.shared.beat(base + QUIET, QUIET);
        stage.shared.beat(base + QUIET + just_short, QUIET);
        stage.shared.beat(base + QUIET + QUIET, QUIET);
        stage.finish();
        let lines = counts(&buffer);
        assert_eq!(&lines[1..3], ["simulate tt: still running, 0 of 6 ngspice decks done", "simulate tt: still running, 0 of 6 ngspice decks done"], "{lines:?}");
        assert_eq!(lines.len(), 4, "{lines:?}");
    }

    #[test]
    fn a_finished_stage_beats_no_more() {
        let buffer = Buffer::default();
        let stage = Stage::to_writer("sta ff", 2, "OpenSTA run", Box::new(buffer.clone()));
        let shared = Arc::clone(&stage.shared);
        stage.finish();
        let after = Instant::now() + QUIET + QUIET;
        shared.beat(after, QUIET);
        assert_eq!(counts(&buffer), vec!["sta ff: 2 OpenSTA runs", "sta ff: 0 of 2 OpenSTA runs"]);
    }

    #[test]
    fn the_heartbeat_thread_prints_and_stops_with_its_stage() {
        let buffer = Buffer::default();
        let stage = Stage::to_writer("simulate ss", 4, "ngspice deck", Box::new(buffer.clone())).with_heartbeat(Duration::from_millis(20), Duration::from_millis(5));
        let still = |buffer: &Buffer| buffer.lines().iter().filter(|l| l.starts_with("simulate ss: still running, 0 of 4 ngspice decks done (")).count();
        for _ in 0..200 {
            if still(&buffer) >= 2 {
                break;
            }
            std::thread::sleep(Duration::from_millis(10));
        }
        assert!(still(&buffer) >= 2, "{:?}", buffer.lines());
        stage.finish();
        let count = buffer.lines().len();
        std::thread::sleep(Duration::from_millis(100));
        assert_eq!(buffer.lines().len(), count, "{:?}", buffer.lines());
        assert!(buffer.lines().last().unwrap().starts_with("simulate ss: 0 of 4 ngspice decks in "), "{:?}", buffer.lines());
    }

    #[test]
    fn lines_on_stderr_have_a_heartbeat_and_a_bar_has_none() {
        let lines = Stage::on("prepare tt", 3, "case", ProgressDrawTarget::hidden(), Box::new(Buffer::default()));
        assert!(lines.heartbeat.is_some());
        let (bar, _, _) = bar_stage("prepare tt", 3, "case");
        assert!(bar.heartbeat.is_none());
    }

    // Run only as the child of the test below, which keeps stdout and stderr apart.
    #[test]
    #[ignore]
    fn child_stage_on_stderr() {
        let stage = Stage::start("child tt", 10, "Magic run");
        for _ in 0..10 {
            stage.item();
        }
        stage.finish();
    }

    #[test]
    fn lines_reach_stderr_and_never_stdout() {
        let output = std::process::Command::new(std::env::current_exe().unwrap())
            .args(["common::progress::tests::child_stage_on_stderr", "--exact", "--ignored", "--nocapture", "--test-threads", "1"])
            .output()
            .unwrap();
        assert!(output.status.success());
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stdout.contains("1 passed") && !stdout.contains("child tt"), "{stdout}");
        let lines: Vec<&str> = stderr.lines().filter(|l| l.starts_with("child tt: ")).collect();
        assert_eq!(lines.len(), 11, "{stderr}");
        assert!(lines[10].starts_with("child tt: 10 of 10 Magic runs in "), "{stderr}");
    }
}
