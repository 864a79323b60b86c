use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::ExitCode;

use cells::{CellPlan, Library};
use char::{CellSpec, Corner, Grid, Logic, Ngspice, Request, Stage};

pub const USAGE: &str =
    "envat lib [--library FILE] [--array FILE ...] [--limits FILE] [--out DIR] [--sessions N] [--list]";

struct Options {
    library: PathBuf,
    arrays: Vec<PathBuf>,
    limits: PathBuf,
    out: PathBuf,
    sessions: usize,
    list: bool,
}

fn parse(args: &[String]) -> Result<Options, String> {
    let mut options = Options {
        library: PathBuf::from("library/cells.toml"),
        arrays: Vec::new(),
        limits: PathBuf::from("signoff/envat.limits.toml"),
        out: PathBuf::from("build"),
        sessions: 2,
        list: false,
    };
    let mut args = args.iter();
    while let Some(arg) = args.next() {
        let mut value = || {
            args.next()
                .cloned()
                .ok_or_else(|| format!("{arg} needs a value\nusage: {USAGE}"))
        };
        match arg.as_str() {
            "--library" => options.library = value()?.into(),
            "--array" => options.arrays.push(value()?.into()),
            "--limits" => options.limits = value()?.into(),
            "--out" => options.out = value()?.into(),
            "--sessions" => {
                let text = value()?;
                options.sessions = match text.parse() {
                    Ok(n) if n > 0 => n,
                    _ => return Err(format!("--sessions takes a count of at least 1, not {text}")),
                };
            }
            "--list" => options.list = true,
            other => return Err(format!("unknown argument {other}\nusage: {USAGE}")),
        }
    }
    Ok(options)
}

fn inverter() -> Logic {
    Logic::Inverting(vec![Stage {
        input: "A".into(),
        output: "Y".into(),
    }])
}

/// A cell's name with its function, or the reason it has none.
type Listed = Vec<(String, Result<Logic, String>)>;

/// Every cell of the library and the arrays.
fn logic(options: &Options) -> Result<Listed, String> {
    let library = Library::load(&options.library).map_err(|e| e.to_string())?;
    let mut repeaters = BTreeMap::new();
    let mut found = Vec::new();
    for entry in &library.cells {
        match entry {
            Ok(plan) => {
                let logic = match plan {
                    CellPlan::Repeater { .. } => inverter(),
                    CellPlan::Tie { .. } => Logic::Constant(vec![("HI".into(), true), ("LO".into(), false)]),
                    CellPlan::Tap { .. } | CellPlan::Fill { .. } => Logic::Physical,
                };
                repeaters.insert(plan.name().to_string(), matches!(plan, CellPlan::Repeater { .. }));
                found.push((plan.name().to_string(), Ok(logic)));
            }
            Err(err) => found.push((err.cell.clone().unwrap_or_default(), Err(err.to_string()))),
        }
    }

    // an array's repeaters become stages A<k> to Y<k> in placement order, as its pins are named
    for file in &options.arrays {
        let plan = cells::array::ArrayPlan::load(file).map_err(|e| e.to_string())?;
        let mut stages = Vec::new();
        let mut problem = None;
        for name in plan.rows.iter().flat_map(|(_, cells)| cells) {
            match repeaters.get(name) {
                Some(true) => stages.push(Stage {
                    input: format!("A{}", stages.len()),
                    output: format!("Y{}", stages.len()),
                }),
                Some(false) => {}
                None => problem = Some(format!("{}: no leaf cell {name}", plan.file)),
            }
        }
        found.push((plan.name, problem.map_or(Ok(Logic::Inverting(stages)), Err)));
    }
    Ok(found)
}

pub fn run(args: &[String]) -> ExitCode {
    let options = match parse(args) {
        Ok(options) => options,
        Err(err) => {
            eprintln!("envat: {err}");
            return ExitCode::from(2);
        }
    };
    let cells = match logic(&options) {
        Ok(cells) => cells,
        Err(err) => {
            eprintln!("envat: {err}");
            return ExitCode::from(2);
        }
    };
    if options.list {
        for (name, logic) in &cells {
            if !matches!(logic, Ok(Logic::Physical)) {
                println!("{name}");
            }
        }
        return ExitCode::SUCCESS;
    }

    let corners = match Corner::load(&options.limits) {
        Ok(corners) => corners,
        Err(cause) => {
            eprintln!("envat: {cause}");
            return ExitCode::from(2);
        }
    };
    let Some(typical) = corners.iter().find(|c| c.process == "tt").map(|c| c.name.clone()) else {
        eprintln!(
            "envat: {}: no corner of process tt, whose Liberty gives the Verilog delays",
            options.limits.display()
        );
        return ExitCode::from(2);
    };
    let mut models = BTreeMap::new();
    for corner in &corners {
        let section =
            char::models::combined_library().and_then(|library| char::models::section(&library, &corner.process));
        match section {
            Ok(lines) => {
                models.insert(corner.name.clone(), lines);
            }
            Err(cause) => {
                eprintln!("envat: corner {}: {cause}", corner.name);
                return ExitCode::from(2);
            }
        }
    }

    let mut failed: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut specs = Vec::new();
    for (name, logic) in cells {
        let lef = options.out.join("lef").join(format!("{name}.lef"));
        let spec = logic.and_then(|logic| {
            let text = std::fs::read_to_string(&lef).map_err(|e| format!("{}: {e}", lef.display()))?;
            CellSpec::from_lef(&name, &text, logic).map_err(|e| format!("{}: {e}", lef.display()))
        });
        match spec {
            Ok(spec) => specs.push(spec),
            Err(err) => {
                eprintln!("envat: {name}: {err}");
                failed.entry(name.clone()).or_default();
                let _ = std::fs::remove_file(options.out.join("verilog").join(format!("{name}.v")));
            }
        }
    }

    let grid = Grid::repeaters();
    let request = Request {
        cells: &specs,
        corners: &corners,
        typical: &typical,
        verilog_point: (char::grid::VERILOG_SLEW_NS, char::grid::VERILOG_LOAD_PF),
        grid: &grid,
        netlists: &options.out.join("extracted"),
        out: &options.out,
        sessions: options.sessions,
        models: &models,
        absent: !failed.is_empty(),
    };
    let built = char::build(
        &request,
        &Ngspice {
            program: "ngspice".into(),
        },
    );
    for (cell, corner, elapsed) in &built.sessions {
        println!("{cell} {corner}: {:.1} s", elapsed.as_secs_f64());
    }
    for path in &built.written {
        println!("wrote {}", path.display());
    }
    for error in &built.failed {
        eprintln!("envat: {error}");
        let entry = failed.entry(error.cell.clone()).or_default();
        if let Some(corner) = &error.corner {
            if !entry.contains(corner) {
                entry.push(corner.clone());
            }
        }
    }
    if failed.is_empty() {
        return ExitCode::SUCCESS;
    }
    let names: Vec<String> = failed
        .iter()
        .map(|(cell, corners)| {
            if corners.is_empty() {
                cell.clone()
            } else {
                format!("{cell} ({})", corners.join(", "))
            }
        })
        .collect();
    eprintln!("envat: failed cells: {}", names.join(" "));
    ExitCode::FAILURE
}
