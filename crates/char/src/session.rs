use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

use crate::cell::CellSpec;
use crate::corner::Corner;
use crate::deck::{deck, Bench};
use crate::error::{Cause, CharError};
use crate::grid::Grid;
use crate::measure::{results, stopped_at, Characterised};
use crate::plan::Plan;

pub const DECK: &str = "deck.sp";
pub const LOG: &str = "ngspice.log";

/// Runs a deck in its own folder and gives back the log.
pub trait Simulator: Sync {
    fn run(&self, folder: &Path, deck: &str) -> Result<String, Cause>;
}

/// ngspice in batch mode, one thread.
pub struct Ngspice {
    pub program: PathBuf,
}

impl Simulator for Ngspice {
    fn run(&self, folder: &Path, deck: &str) -> Result<String, Cause> {
        let write = |name: &str, text: &str| {
            let path = folder.join(name);
            std::fs::write(&path, text).map_err(|e| Cause::Write {
                path,
                detail: e.to_string(),
            })
        };
        // the kit's models want hsa compatibility before the deck is read, so it cannot go in the deck
        write(
            ".spiceinit",
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
        )?;
        write(DECK, deck)?;
        let log = folder.join(LOG);
        let file = std::fs::File::create(&log).map_err(|e| Cause::Write {
            path: log.clone(),
            detail: e.to_string(),
        })?;
        let copy = file.try_clone().map_err(|e| Cause::Write {
            path: log.clone(),
            detail: e.to_string(),
        })?;
        let status = Command::new(&self.program)
            .args(["-b", DECK])
            .current_dir(folder)
            .stdin(Stdio::null())
            .stdout(file)
            .stderr(copy)
            .status()
            .map_err(|e| Cause::Simulator {
                log: log.clone(),
                detail: format!("{} did not start: {e}", self.program.display()),
            })?;
        if !status.success() {
            return Err(Cause::Simulator {
                log,
                detail: format!("exited with {status}"),
            });
        }
        std::fs::read_to_string(&log).map_err(|e| Cause::Input {
            path: log,
            detail: e.to_string(),
        })
    }
}

/// One cell at one corner, simulated on its extracted netlist.
#[derive(Clone, Debug)]
pub struct Job {
    pub cell: CellSpec,
    pub corner: Corner,
    pub netlist: PathBuf,
}

/// The ports of the netlist's subcircuit of the cell, continuation lines joined.
pub fn ports(netlist: &str, cell: &str) -> Result<Vec<String>, String> {
    let mut lines: Vec<String> = Vec::new();
    for line in netlist.lines() {
        match line.strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.last_mut().expect("a line to continue");
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    let heads: Vec<Vec<String>> = lines
        .iter()
        .map(|l| l.split_whitespace().map(str::to_string).collect::<Vec<_>>())
        .filter(|w| w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell)
        .collect();
    match heads.as_slice() {
        [head] => Ok(head[2..].to_vec()),
        [] => Err(format!("no subcircuit {cell}")),
        _ => Err(format!("{} subcircuits {cell}", heads.len())),
    }
}

/// Runs one session in root/CELL/CORNER and reads its results.
pub fn characterise(
    job: &Job,
    grid: &Grid,
    models: &[String],
    root: &Path,
    simulator: &dyn Simulator,
) -> Result<Characterised, CharError> {
    let cell = &job.cell;
    let fail = |cause: Cause| CharError::new(&cell.name, cause).at(&job.corner.name);
    let folder = root.join(&cell.name).join(&job.corner.name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|e| {
            fail(Cause::Write {
                path: folder.clone(),
                detail: e.to_string(),
            })
        })?;
    }
    std::fs::create_dir_all(&folder).map_err(|e| {
        fail(Cause::Write {
            path: folder.clone(),
            detail: e.to_string(),
        })
    })?;

    let netlist_error = |detail: String| {
        fail(Cause::Netlist {
            path: job.netlist.clone(),
            detail,
        })
    };
    let text = std::fs::read_to_string(&job.netlist).map_err(|e| netlist_error(e.to_string()))?;
    let ports = ports(&text, &cell.name).map_err(netlist_error)?;
    let netlist = std::fs::canonicalize(&job.netlist).map_err(|e| netlist_error(e.to_string()))?;

    let plan = Plan::of(cell);
    let bench = Bench {
        cell,
        corner: &job.corner,
        grid,
        models,
        netlist: &netlist,
        ports: &ports,
    };
    let text = deck(&bench, &plan).map_err(fail)?;

    // a session that fails after it began names the first point it left without a result
    let log = simulator.run(&folder, &text).map_err(|cause| {
        let error = fail(cause);
        let written = std::fs::read_to_string(folder.join(LOG)).unwrap_or_default();
        match stopped_at(cell, &job.corner, grid, &plan, &written, &folder.join(LOG)) {
            Some(point) => error.point(point),
            None => error,
        }
    })?;
    results(cell, &job.corner, grid, &plan, &log, &folder.join(LOG))
}

pub type Outcome = (Result<Characterised, CharError>, Duration);

/// Runs every job, `sessions` at once, and gives the outcomes in the jobs' order.
pub fn characterise_all(
    jobs: &[Job],
    grid: &Grid,
    models: &BTreeMap<String, Vec<String>>,
    root: &Path,
    sessions: usize,
    simulator: &dyn Simulator,
) -> Vec<Outcome> {
    let next = AtomicUsize::new(0);
    let outcomes: Mutex<Vec<Option<Outcome>>> = Mutex::new(vec![None; jobs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..sessions.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else {
                    break;
                };
                let start = Instant::now();
                let result = match models.get(&job.corner.name) {
                    Some(models) => characterise(job, grid, models, root, simulator),
                    None => Err(CharError::new(
                        &job.cell.name,
                        Cause::Invalid("no device models for the corner".into()),
                    )
                    .at(&job.corner.name)),
                };
                outcomes.lock().expect("no session panicked")[index] = Some((result, start.elapsed()));
            });
        }
    });
    outcomes
        .into_inner()
        .expect("no session panicked")
        .into_iter()
        .map(|o| o.expect("every job ran"))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_come_from_the_cells_own_subcircuit() {
        let netlist =
            "* x\n.subckt other A B\n.ends\n.subckt rep A Y\n+ VGND VPWR\nX0 Y A VGND VGND n w=1\n.ends rep\n";
        assert_eq!(ports(netlist, "rep").unwrap(), ["A", "Y", "VGND", "VPWR"]);
        assert!(ports(netlist, "missing").unwrap_err().contains("no subcircuit missing"));
        assert!(ports(&format!("{netlist}.subckt rep A\n"), "rep").is_err());
    }
}
