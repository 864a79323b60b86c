use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cells::Library;
use layout::{gds, lef, mag};

mod lib_command;

const USAGE: &str = "usage: envat cells [--library FILE] [--out DIR] [CELL ...]\n       envat array FILE [--library FILE] [--out DIR]\n       envat template [--library FILE]\n       envat lib [--library FILE] [--array FILE ...] [--limits FILE] [--out DIR] [--sessions N] [--list]";

struct Options {
    library: PathBuf,
    library_given: bool,
    out: PathBuf,
    only: Vec<String>,
}

fn parse(args: &[String]) -> Result<Options, String> {
    let mut options = Options {
        library: PathBuf::from("library/cells.toml"),
        library_given: false,
        out: PathBuf::from("build"),
        only: Vec::new(),
    };
    let mut args = args.iter();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--library" => {
                options.library = args.next().ok_or(USAGE)?.into();
                options.library_given = true;
            }
            "--out" => options.out = args.next().ok_or(USAGE)?.into(),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            cell => options.only.push(cell.to_string()),
        }
    }
    Ok(options)
}

fn view_paths(out: &Path, cell: &str) -> [PathBuf; 3] {
    [
        out.join("gds").join(format!("{cell}.gds")),
        out.join("lef").join(format!("{cell}.lef")),
        out.join("mag").join(format!("{cell}.mag")),
    ]
}

fn write_views(out: &Path, layout: &layout::Layout) -> Result<(), String> {
    let [gds_path, lef_path, mag_path] = view_paths(out, &layout.name);
    gds::write_gds(&gds_path, &[layout]).map_err(|e| e.to_string())?;
    lef::write_lef(&lef_path, &[layout]).map_err(|e| e.to_string())?;
    mag::write_mag(&mag_path, layout).map_err(|e| e.to_string())?;
    Ok(())
}

/// A cell that fails keeps no view, not even one from an earlier build. A name that is no plain
/// identifier never had a view, and could name a file outside `out`.
fn remove_views(out: &Path, cell: &str) {
    if cells::library::plain_name(cell).is_err() {
        return;
    }
    for path in view_paths(out, cell) {
        let _ = std::fs::remove_file(path);
    }
}

fn cells(options: &Options) -> ExitCode {
    let library = match Library::load(&options.library) {
        Ok(library) => library,
        Err(err) => {
            eprintln!("envat: {err}");
            return ExitCode::from(2);
        }
    };
    for dir in ["gds", "lef", "mag"] {
        if let Err(err) = std::fs::create_dir_all(options.out.join(dir)) {
            eprintln!("envat: {}: {err}", options.out.join(dir).display());
            return ExitCode::from(2);
        }
    }
    let site = options.out.join("lef").join("envat_site.lef");
    if let Err(err) = lef::write_site_lef(&site, cells::template::SITE, cells::template::SITE_WIDTH, cells::template::HEIGHT) {
        eprintln!("envat: {err}");
        return ExitCode::from(2);
    }

    let mut failed = Vec::new();
    for name in &options.only {
        let listed = library.cells.iter().any(|c| match c {
            Ok(plan) => plan.name() == name,
            Err(err) => err.cell.as_deref() == Some(name.as_str()),
        });
        if !listed {
            eprintln!("envat: {}: {name}: not in the library", library.file);
            failed.push(name.clone());
        }
    }

    for entry in &library.cells {
        let plan = match entry {
            Ok(plan) => plan,
            Err(err) => {
                let name = err.cell.clone().unwrap_or_default();
                if options.only.is_empty() || options.only.contains(&name) {
                    eprintln!("envat: {err}");
                    remove_views(&options.out, &name);
                    failed.push(name);
                }
                continue;
            }
        };
        if !options.only.is_empty() && !options.only.iter().any(|n| n == plan.name()) {
            continue;
        }
        let result = cells::build(&library.file, plan).and_then(|cell| {
            write_views(&options.out, &cell.layout).map_err(|cause| cells::CellError {
                file: library.file.clone(),
                cell: Some(plan.name().to_string()),
                cause: cause.into(),
            })?;
            Ok(cell)
        });
        match result {
            Ok(cell) => {
                let layout = &cell.layout;
                let contacts = cell.contacts.as_ref().map(|c| format!(", {c}")).unwrap_or_default();
                println!(
                    "{}: {} sites, {:.2} um2{contacts}, routed in {} ms, {} passes, {} shapes",
                    layout.name,
                    layout.width.0 / cells::template::SITE_WIDTH.0,
                    layout.width.um() * layout.height.um(),
                    cell.route.elapsed.as_millis(),
                    cell.route.passes,
                    cell.route.shapes
                );
                for rounding in &cell.rounded {
                    println!("{}: {rounding}", layout.name);
                }
            }
            Err(err) => {
                eprintln!("envat: {err}");
                remove_views(&options.out, plan.name());
                failed.push(plan.name().to_string());
            }
        }
    }

    if failed.is_empty() {
        ExitCode::SUCCESS
    } else {
        eprintln!("envat: failed cells: {}", failed.join(" "));
        ExitCode::FAILURE
    }
}

fn array(options: &Options) -> ExitCode {
    let [file] = options.only.as_slice() else {
        eprintln!("envat: {USAGE}");
        return ExitCode::from(2);
    };
    let result = (|| {
        let plan = cells::array::ArrayPlan::load(Path::new(file))?;
        let library = Library::load(&options.library)?;
        let mut leaves = std::collections::BTreeMap::new();
        for entry in &library.cells {
            let plan_entry = entry.as_ref().map_err(Clone::clone)?;
            let wanted = plan.rows.iter().any(|(_, cells)| cells.iter().any(|c| c == plan_entry.name()));
            if wanted {
                let cell = cells::build(&library.file, plan_entry)?;
                leaves.insert(cell.layout.name.clone(), cell.layout);
            }
        }
        remove_views(&options.out, &plan.name);
        let layout = cells::array::build(&plan, &leaves)?;
        write_views(&options.out, &layout).map_err(|cause| cells::CellError {
            file: plan.file.clone(),
            cell: Some(plan.name.clone()),
            cause: cause.into(),
        })?;
        Ok::<_, cells::CellError>(layout)
    })();
    match result {
        Ok(layout) => {
            println!("{}: {:.2} by {:.2} um", layout.name, layout.width.um(), layout.height.um());
            ExitCode::SUCCESS
        }
        Err(err) => {
            eprintln!("envat: {err}");
            ExitCode::FAILURE
        }
    }
}

/// The band height of every pair of devices, and each repeater's width in the band and in two
/// half-row strips, for the sizing bench and the template report.
fn template(options: &Options) -> ExitCode {
    use tech::Device;
    if !options.only.is_empty() {
        eprintln!("envat: template takes no cells\n{USAGE}");
        return ExitCode::from(2);
    }
    println!("# pulldown pullup band_um");
    for pulldown in Device::ALL.into_iter().filter(|d| !d.is_pmos()) {
        for pullup in Device::ALL.into_iter().filter(|d| d.is_pmos()) {
            let room = cells::template::band_room(pulldown, pullup);
            println!("band {pulldown} {pullup} {:.3}", room.um());
        }
    }
    if !options.library_given {
        return ExitCode::SUCCESS;
    }
    let library = match Library::load(&options.library) {
        Ok(library) => library,
        Err(err) => {
            eprintln!("envat: {err}");
            return ExitCode::from(2);
        }
    };
    println!("# cell band_sites strip_sites");
    let mut failed = false;
    for entry in &library.cells {
        let (name, fingers, band, band_gap) = match entry {
            Ok(cells::CellPlan::Repeater { name, fingers, band, band_gap }) => (name, fingers, band, band_gap),
            Ok(_) => continue,
            Err(err) => {
                eprintln!("envat: {err}");
                failed = true;
                continue;
            }
        };
        match cells::repeater::widths(fingers, band, *band_gap) {
            Ok(widths) => println!("cell {name} {} {}", widths.band, widths.strips),
            Err(cause) => {
                eprintln!("envat: {}: {name}: {cause}", library.file);
                failed = true;
            }
        }
    }
    if failed {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("template") => match parse(&args[1..]) {
            Ok(options) => template(&options),
            Err(err) => {
                eprintln!("envat: {err}");
                ExitCode::from(2)
            }
        },
        Some("lib") => lib_command::run(&args[1..]),
        Some(command @ ("cells" | "array")) => match parse(&args[1..]) {
            Ok(options) if command == "cells" => cells(&options),
            Ok(options) => array(&options),
            Err(err) => {
                eprintln!("envat: {err}");
                ExitCode::from(2)
            }
        },
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}
