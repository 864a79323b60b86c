use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use char::liberty::{numbers, read};
use char::session::{characterise, Job};
use char::verilog::{delays, entry};
use char::{
    build, Cause, CellSpec, CharError, Corner, Direction, Grid, Logic, Ngspice, Pin, PinUse, Request, Simulator, Stage,
};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases")
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("char-sessions-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The case grid: two slews and the load of the case logs.
fn grid() -> Grid {
    Grid::new(&[0.05, 0.5], &[0.13]).unwrap()
}

fn tt() -> Corner {
    Corner {
        name: "tt".into(),
        process: "tt".into(),
        vdd: 1.8,
        temp: 25.0,
        lib: "lib/envat__tt_025C_1v80.lib".into(),
    }
}

fn repeater(name: &str) -> CellSpec {
    let lef = std::fs::read_to_string(cases().join("char_repeater.lef"))
        .unwrap()
        .replace("rep_case", name);
    CellSpec::from_lef(
        name,
        &lef,
        Logic::Inverting(vec![Stage {
            input: "A".into(),
            output: "Y".into(),
        }]),
    )
    .unwrap()
}

fn fill() -> CellSpec {
    let pin = |name: &str, use_| Pin {
        name: name.into(),
        direction: Direction::Inout,
        use_,
    };
    CellSpec {
        name: "fill_case".into(),
        area_um2: 2.5024,
        pins: vec![pin("VGND", PinUse::Ground), pin("VPWR", PinUse::Power)],
        logic: Logic::Physical,
    }
}

/// Gives each session the case log of its cell and keeps the decks it was handed.
struct Canned {
    logs: BTreeMap<String, &'static str>,
    decks: Mutex<Vec<String>>,
}

impl Canned {
    fn new(logs: &[(&str, &'static str)]) -> Canned {
        Canned {
            logs: logs.iter().map(|(cell, log)| (cell.to_string(), *log)).collect(),
            decks: Mutex::new(Vec::new()),
        }
    }
}

impl Simulator for Canned {
    fn run(&self, folder: &Path, deck: &str) -> Result<String, Cause> {
        self.decks.lock().unwrap().push(deck.to_string());
        let cell = folder
            .parent()
            .unwrap()
            .file_name()
            .unwrap()
            .to_string_lossy()
            .into_owned();
        let text = std::fs::read_to_string(cases().join(self.logs[&cell])).unwrap();
        Ok(text.replace("rep_case", &cell))
    }
}

fn session(log: &'static str, netlist: &str) -> (Result<char::measure::Characterised, CharError>, String) {
    let simulator = Canned::new(&[("rep_case", log)]);
    let job = Job {
        cell: repeater("rep_case"),
        corner: tt(),
        netlist: cases().join(netlist),
    };
    let result = characterise(
        &job,
        &grid(),
        &[".param mc_mm_switch=0".into()],
        &scratch(log),
        &simulator,
    );
    let deck = simulator.decks.lock().unwrap().first().cloned().unwrap_or_default();
    (result, deck)
}

fn error(log: &'static str) -> CharError {
    session(log, "char_repeater.spice").0.unwrap_err()
}

#[test]
fn a_complete_log_gives_every_table() {
    let (result, deck) = session("char_repeater.out", "char_repeater.spice");
    let result = result.unwrap();
    let arc = &result.arcs[0];

    // a rising input gives the falling output
    assert_eq!(arc.cell_fall.values, vec![vec![1.01645e-10], vec![2.28063e-10]]);
    assert_eq!(arc.cell_rise.values, vec![vec![8.47284e-11], vec![2.54099e-10]]);
    assert_eq!(arc.fall_transition.values[1][0], 1.78602e-10);
    assert_eq!(arc.rise_transition.values[0][0], 7.66442e-11);

    // supply energy less the leakage of the state after the edge and half the load's C vdd^2
    let half = 0.5 * 0.13e-12 * 1.8 * 1.8;
    let rise = 5.31214e-13 - 1.10028e-12 * (2.43333e-9 - 50e-12) - half;
    assert!(
        (arc.rise_energy.values[0][0] - rise).abs() < 1e-20,
        "{:?}",
        arc.rise_energy
    );
    let fall = -2.61992e-14 - 2.08198e-11 * (2.43333e-9 - 50e-12) - half;
    assert!(
        (arc.fall_energy.values[0][0] - fall).abs() < 1e-20,
        "{:?}",
        arc.fall_energy
    );

    let pin = &result.capacitance[0];
    assert!((pin.rise - 6.70665e-14 / 1.8).abs() < 1e-22);
    assert!((pin.fall - 6.69689e-14 / 1.8).abs() < 1e-22);
    assert_eq!(
        result.leakage.iter().map(|(_, p)| *p).collect::<Vec<_>>(),
        [1.10028e-12, 2.08198e-11]
    );

    // one session: models once, then alterparam and reset for every run, one thread
    assert_eq!(deck.matches(".param mc_mm_switch=0").count(), 1);
    assert!(deck.contains("set num_threads=1"));
    assert_eq!(deck.matches("foreach slew 5e-11 5e-10").count(), 2, "{deck}");
    assert!(deck.contains("reset\noption gmin=1e-15\nop"), "{deck}");
    assert!(deck.contains("echo \"char: end rep_case tt\"\n"));
}

#[test]
fn a_missing_measure_names_cell_corner_and_point() {
    let error = error("char_missing_measure.out");
    assert!(matches!(error.cause, Cause::Missing { .. }), "{error}");
    assert_eq!(error.corner.as_deref(), Some("tt"));
    assert_eq!(
        error.point.as_deref(),
        Some("arc A-Y, A rise, side none, slew 0.5 ns, load 0.13 pF")
    );
    assert!(
        error
            .to_string()
            .starts_with("rep_case at tt, arc A-Y, A rise, side none, slew 0.5 ns, load 0.13 pF: no arc in "),
        "{error}"
    );
}

#[test]
fn a_failed_measure_names_cell_corner_and_point() {
    let error = error("char_failed_measure.out");
    assert!(
        matches!(&error.cause, Cause::Failed { measure, .. } if measure == "delay"),
        "{error}"
    );
    assert_eq!(
        error.point.as_deref(),
        Some("arc A-Y, A fall, side none, slew 0.5 ns, load 0.13 pF")
    );
}

#[test]
fn a_garbled_log_fails() {
    let error = error("char_garbled.out");
    assert!(
        matches!(&error.cause, Cause::Garbled { line, .. } if line.ends_with("charge")),
        "{error}"
    );
    assert!(error.to_string().starts_with("rep_case at tt: "), "{error}");
}

// each names the first point of the session's order that has no result line
#[test]
fn a_session_that_stops_early_fails() {
    let stopped = error("char_stopped.out");
    assert!(matches!(stopped.cause, Cause::Stopped { .. }), "{stopped}");
    assert!(stopped.to_string().contains("stopped before its closing line"), "{stopped}");
    assert_eq!(stopped.point.as_deref(), Some("capacitance of A, fall, side none"));
    let stopped = error("char_stopped_mid_arc.out");
    assert!(matches!(stopped.cause, Cause::Stopped { .. }), "{stopped}");
    assert_eq!(stopped.point.as_deref(), Some("arc A-Y, A rise, side none, slew 0.5 ns, load 0.13 pF"));
}

/// Leaves the case log in the session's folder, as ngspice killed partway would, and fails.
struct Killed;

impl Simulator for Killed {
    fn run(&self, folder: &Path, _deck: &str) -> Result<String, Cause> {
        let log = folder.join("ngspice.log");
        std::fs::copy(cases().join("char_stopped_mid_arc.out"), &log).unwrap();
        Err(Cause::Simulator {
            log,
            detail: "exited with signal: 9 (SIGKILL)".into(),
        })
    }
}

#[test]
fn a_killed_session_names_the_point_it_reached() {
    let job = Job {
        cell: repeater("rep_case"),
        corner: tt(),
        netlist: cases().join("char_repeater.spice"),
    };
    let error = characterise(&job, &grid(), &[".param mc_mm_switch=0".into()], &scratch("killed"), &Killed).unwrap_err();
    assert!(matches!(error.cause, Cause::Simulator { .. }), "{error}");
    assert_eq!(error.point.as_deref(), Some("arc A-Y, A rise, side none, slew 0.5 ns, load 0.13 pF"));
    assert!(error.to_string().starts_with("rep_case at tt, arc A-Y, A rise, side none, slew 0.5 ns, load 0.13 pF: ngspice exited with signal"), "{error}");
}

#[test]
fn a_point_just_past_the_grid_is_refused() {
    let error = error("char_off_grid.out");
    assert!(
        matches!(error.cause, Cause::OffGrid { slew_ns, .. } if (slew_ns - 0.5000001).abs() < 1e-12),
        "{error}"
    );
    assert_eq!(error.point.as_deref(), Some("arc A-Y, side none, fall"));
}

#[test]
fn a_missing_netlist_fails_before_ngspice() {
    let (result, deck) = session("char_repeater.out", "no_such_netlist.spice");
    let error = result.unwrap_err();
    assert!(matches!(error.cause, Cause::Netlist { .. }), "{error}");
    assert_eq!((error.cell.as_str(), error.corner.as_deref()), ("rep_case", Some("tt")));
    assert!(deck.is_empty());
    let (result, _) = session("char_repeater.out", "char_repeater.lef");
    assert!(result.unwrap_err().to_string().contains("no subcircuit rep_case"));
}

#[test]
fn ngspice_that_fails_or_prints_nothing_fails_the_cell() {
    let job = Job {
        cell: repeater("rep_case"),
        corner: tt(),
        netlist: cases().join("char_repeater.spice"),
    };
    for (program, expected) in [
        ("false", "exited with"),
        ("true", "stopped before its closing line"),
        ("/nonexistent/ngspice", "did not start"),
    ] {
        let simulator = Ngspice {
            program: program.into(),
        };
        let error = characterise(
            &job,
            &grid(),
            &[],
            &scratch(&format!("ngspice-{}", program.len())),
            &simulator,
        )
        .unwrap_err();
        assert!(error.to_string().contains(expected), "{program}: {error}");
        assert!(error.to_string().starts_with("rep_case at tt: "), "{error}");
    }
}

fn request<'a>(
    cells: &'a [CellSpec],
    corners: &'a [Corner],
    grid: &'a Grid,
    out: &'a Path,
    models: &'a BTreeMap<String, Vec<String>>,
) -> Request<'a> {
    Request {
        cells,
        corners,
        typical: "tt",
        verilog_point: (grid.max_slew_ns(), grid.max_load_pf()),
        grid,
        netlists: out,
        out,
        sessions: 2,
        models,
        absent: false,
    }
}

fn models() -> BTreeMap<String, Vec<String>> {
    BTreeMap::from([("tt".to_string(), Vec::new())])
}

fn netlists(out: &Path, cells: &[&str]) {
    let text = std::fs::read_to_string(cases().join("char_repeater.spice")).unwrap();
    for cell in cells {
        std::fs::write(out.join(format!("{cell}.spice")), text.replace("rep_case", cell)).unwrap();
    }
}

#[test]
fn a_failed_cell_leaves_no_liberty_and_the_others_are_written() {
    let out = scratch("one-fails");
    netlists(&out, &["rep_good", "rep_bad"]);
    let stale = out.join("lib/envat__tt_025C_1v80.lib");
    std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
    std::fs::write(&stale, "library (old) { }\n").unwrap();
    let cells = [repeater("rep_good"), repeater("rep_bad"), fill()];
    let (corners, grid, models) = ([tt()], grid(), models());
    let simulator = Canned::new(&[("rep_good", "char_repeater.out"), ("rep_bad", "char_stopped.out")]);
    let built = build(&request(&cells, &corners, &grid, &out, &models), &simulator);

    let failed: Vec<String> = built.failed.iter().map(|e| e.to_string()).collect();
    assert_eq!(failed.len(), 1, "{failed:?}");
    assert!(
        failed[0].starts_with("rep_bad at tt, capacitance of A, fall, side none: the session stopped"),
        "{failed:?}"
    );
    assert!(!stale.exists());
    assert!(out.join("verilog/rep_good.v").exists());
    assert!(out.join("verilog/fill_case.v").exists());
    assert!(!out.join("verilog/rep_bad.v").exists());
    assert_eq!(built.sessions.len(), 2);
}

#[test]
fn an_absent_cell_leaves_no_liberty() {
    let out = scratch("absent");
    netlists(&out, &["rep_good"]);
    let cells = [repeater("rep_good")];
    let (corners, grid, models) = ([tt()], grid(), models());
    let simulator = Canned::new(&[("rep_good", "char_repeater.out")]);
    let mut request = request(&cells, &corners, &grid, &out, &models);
    request.absent = true;
    let built = build(&request, &simulator);
    assert!(built.failed.is_empty());
    assert!(!out.join("lib/envat__tt_025C_1v80.lib").exists());
    assert!(out.join("verilog/rep_good.v").exists());
}

#[test]
fn the_liberty_reads_back_and_each_verilog_delay_is_its_table_entry() {
    let out = scratch("whole");
    netlists(&out, &["rep_good"]);
    let cells = [repeater("rep_good"), fill()];
    let grid = Grid::new(&[0.05, 0.12], &[0.13]).unwrap();
    let (corners, models) = ([tt()], models());
    let simulator = Canned::new(&[("rep_good", "char_grid_verilog.out")]);
    let built = build(&request(&cells, &corners, &grid, &out, &models), &simulator);
    assert!(
        built.failed.is_empty(),
        "{:?}",
        built.failed.iter().map(|e| e.to_string()).collect::<Vec<_>>()
    );

    let library = read(&std::fs::read_to_string(out.join("lib/envat__tt_025C_1v80.lib")).unwrap()).unwrap();
    let cell = library.find("cell", "rep_good").unwrap();
    let (rise, fall) = delays(cell, "A", "Y", 0.12, 0.13).unwrap();
    let verilog = std::fs::read_to_string(out.join("verilog/rep_good.v")).unwrap();
    assert!(
        verilog.starts_with("// generated by envat lib from envat__tt_025C_1v80.lib"),
        "{verilog}"
    );
    assert!(verilog.contains(&format!("(A -=> Y) = ({rise}, {fall});")), "{verilog}");

    // the case log has a slower fall than rise at 0.12 ns and the reverse at 0.05 ns
    let timing = cell.find("pin", "Y").unwrap().groups("timing").next().unwrap();
    let rows = |kind: &str| {
        timing
            .groups(kind)
            .next()
            .unwrap()
            .complex_values("values")
            .unwrap()
            .to_vec()
    };
    assert_eq!(numbers(&rows("cell_rise")[1]).unwrap(), [rise.parse::<f64>().unwrap()]);
    assert_eq!(numbers(&rows("cell_fall")[1]).unwrap(), [fall.parse::<f64>().unwrap()]);
    assert!(rise.parse::<f64>().unwrap() < fall.parse::<f64>().unwrap());
    assert!(numbers(&rows("cell_rise")[0]).unwrap()[0] > numbers(&rows("cell_fall")[0]).unwrap()[0]);
    assert!(entry(timing.groups("cell_rise").next().unwrap(), 0.12 * (1.0 + 1e-6), 0.13).is_err());
}

#[test]
fn the_slowest_side_state_and_the_largest_capacitance_are_kept_either_way_round() {
    let pin = |name: &str, direction, use_| Pin {
        name: name.into(),
        direction,
        use_,
    };
    let stack = CellSpec {
        name: "stack_case".into(),
        area_um2: 110.1056,
        pins: vec![
            pin("A0", Direction::Input, PinUse::Signal),
            pin("A1", Direction::Input, PinUse::Signal),
            pin("Y0", Direction::Output, PinUse::Signal),
            pin("Y1", Direction::Output, PinUse::Signal),
            pin("VGND", Direction::Inout, PinUse::Ground),
            pin("VPWR", Direction::Inout, PinUse::Power),
        ],
        logic: Logic::Inverting(vec![
            Stage {
                input: "A0".into(),
                output: "Y0".into(),
            },
            Stage {
                input: "A1".into(),
                output: "Y1".into(),
            },
        ]),
    };
    let out = scratch("stack");
    std::fs::write(
        out.join("stack_case.spice"),
        ".subckt stack_case A0 A1 Y0 Y1 VGND VPWR\n.ends\n",
    )
    .unwrap();
    let simulator = Canned::new(&[("stack_case", "char_stack.out")]);
    let job = Job {
        cell: stack,
        corner: tt(),
        netlist: out.join("stack_case.spice"),
    };
    let result = characterise(&job, &grid(), &[], &out, &simulator).unwrap();
    for arc in &result.arcs {
        // side state 0 is the slower at the first slew and side state 1 at the second, on both edges
        assert_eq!(
            arc.cell_fall.values,
            vec![vec![120e-12], vec![240e-12]],
            "{}",
            arc.stage
        );
        assert_eq!(
            arc.cell_rise.values,
            vec![vec![108e-12], vec![216e-12]],
            "{}",
            arc.stage
        );
        assert_eq!(
            arc.fall_transition.values,
            vec![vec![96e-12], vec![192e-12]],
            "{}",
            arc.stage
        );
    }
    for pin in &result.capacitance {
        assert!((pin.rise - 8.1e-14 / 1.8).abs() < 1e-22, "{pin:?}");
        assert!((pin.fall - 8.1e-14 / 1.8).abs() < 1e-22, "{pin:?}");
    }
    assert_eq!(result.leakage.len(), 4);
    let deck = simulator.decks.lock().unwrap()[0].clone();
    assert_eq!(deck.matches("\nforeach slew").count(), 8);
}
