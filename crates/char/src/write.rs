use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Duration;

use crate::cell::{CellSpec, Logic};
use crate::corner::Corner;
use crate::error::{Cause, CharError};
use crate::grid::Grid;
use crate::library::{cell_group, library};
use crate::measure::Characterised;
use crate::plan::Plan;
use crate::session::{characterise_all, Job, Simulator};
use crate::verilog::model;

pub struct Request<'a> {
    pub cells: &'a [CellSpec],
    pub corners: &'a [Corner],
    /// The corner whose Liberty gives the Verilog delays, and the point they are taken at (ns, pF).
    pub typical: &'a str,
    pub verilog_point: (f64, f64),
    pub grid: &'a Grid,
    /// Folder of the extracted netlists, CELL.spice.
    pub netlists: &'a Path,
    /// Sessions go to out/char, Liberty to out/lib and Verilog to out/verilog.
    pub out: &'a Path,
    pub sessions: usize,
    /// The device model lines of each corner.
    pub models: &'a BTreeMap<String, Vec<String>>,
    /// A cell of the library could not be set up, so no Liberty file would hold every cell.
    pub absent: bool,
}

pub struct Built {
    pub written: Vec<PathBuf>,
    pub failed: Vec<CharError>,
    /// Cell, corner and wall time of every session.
    pub sessions: Vec<(String, String, Duration)>,
}

/// Writes under a temporary name and renames, so that no reader sees half a file.
fn write_whole(path: &Path, text: &str) -> Result<(), Cause> {
    let fail = |e: std::io::Error| Cause::Write {
        path: path.to_path_buf(),
        detail: e.to_string(),
    };
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(fail)?;
    }
    let temporary = path.with_extension("partial");
    std::fs::write(&temporary, text).map_err(fail)?;
    std::fs::rename(&temporary, path).map_err(fail)
}

fn remove(path: &Path) {
    let _ = std::fs::remove_file(path);
}

/// Characterises every cell at every corner, then writes each corner's Liberty file if every cell
/// passed there, and the Verilog model of each cell whose typical characterisation passed. A
/// corner with a failed cell keeps no Liberty file, not even an earlier one.
pub fn build(request: &Request, simulator: &dyn Simulator) -> Built {
    let mut built = Built {
        written: Vec::new(),
        failed: Vec::new(),
        sessions: Vec::new(),
    };
    let mut jobs: Vec<Job> = request
        .corners
        .iter()
        .flat_map(|corner| {
            request.cells.iter().filter(|c| c.simulated()).map(move |cell| Job {
                cell: cell.clone(),
                corner: corner.clone(),
                netlist: request.netlists.join(format!("{}.spice", cell.name)),
            })
        })
        .collect();

    // the longest sessions start first, so that the last ones to finish are short
    jobs.sort_by_key(|job| std::cmp::Reverse(Plan::of(&job.cell).arcs.len()));
    let outcomes = characterise_all(
        &jobs,
        request.grid,
        request.models,
        &request.out.join("char"),
        request.sessions,
        simulator,
    );

    let mut results: BTreeMap<(String, String), Characterised> = BTreeMap::new();
    let mut failed_corners = Vec::new();
    for (job, (outcome, elapsed)) in jobs.iter().zip(outcomes) {
        built
            .sessions
            .push((job.cell.name.clone(), job.corner.name.clone(), elapsed));
        match outcome {
            Ok(result) => {
                results.insert((job.cell.name.clone(), job.corner.name.clone()), result);
            }
            Err(error) => {
                failed_corners.push(job.corner.name.clone());
                built.failed.push(error);
            }
        }
    }

    for corner in request.corners {
        let path = request.out.join("lib").join(corner.file_name());
        if request.absent || failed_corners.contains(&corner.name) {
            remove(&path);
            continue;
        }
        let cells: Vec<(&CellSpec, Option<&Characterised>)> = request
            .cells
            .iter()
            .map(|cell| (cell, results.get(&(cell.name.clone(), corner.name.clone()))))
            .collect();
        let written = library(corner, request.grid, &cells)
            .map_err(Cause::Invalid)
            .and_then(|group| write_whole(&path, &group.write()));
        match written {
            Ok(()) => built.written.push(path),
            Err(cause) => {
                remove(&path);
                built
                    .failed
                    .push(CharError::new(&corner.file_name(), cause).at(&corner.name));
            }
        }
    }

    let source = request
        .corners
        .iter()
        .find(|c| c.name == request.typical)
        .map(|c| c.file_name())
        .unwrap_or_default();
    let (slew, load) = request.verilog_point;
    for cell in request.cells {
        let path = request.out.join("verilog").join(format!("{}.v", cell.name));
        let text = match (
            &cell.logic,
            results.get(&(cell.name.clone(), request.typical.to_string())),
        ) {
            (Logic::Inverting(_), None) => {
                remove(&path);
                continue;
            }
            (Logic::Inverting(_), Some(result)) => cell_group(cell, request.grid, Some(result))
                .and_then(|group| model(cell, Some(&group), &source, slew, load)),
            _ => model(cell, None, &source, slew, load),
        };
        match text.map_err(Cause::Invalid).and_then(|text| write_whole(&path, &text)) {
            Ok(()) => built.written.push(path),
            Err(cause) => {
                remove(&path);
                built.failed.push(CharError::new(&cell.name, cause).at(request.typical));
            }
        }
    }
    built
}
