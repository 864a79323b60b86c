use std::fmt;
use std::path::PathBuf;

/// A failure of one cell at one corner, with the point of the grid or the run it happened at.
#[derive(Clone, Debug, PartialEq)]
pub struct CharError {
    pub cell: String,
    pub corner: Option<String>,
    pub point: Option<String>,
    pub cause: Cause,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Cause {
    /// The extracted netlist of the cell is missing or holds no subcircuit of its name.
    Netlist {
        path: PathBuf,
        detail: String,
    },
    /// A file the characterisation needs (LEF, limits, the kit's models) is missing or unreadable.
    Input {
        path: PathBuf,
        detail: String,
    },
    Write {
        path: PathBuf,
        detail: String,
    },
    /// ngspice did not start or exited with an error.
    Simulator {
        log: PathBuf,
        detail: String,
    },
    /// The session ended before its closing line.
    Stopped {
        log: PathBuf,
    },
    /// A result line that cannot be read.
    Garbled {
        log: PathBuf,
        line: String,
    },
    /// A measure that ngspice did not print.
    Missing {
        log: PathBuf,
        measure: String,
    },
    /// A measure that ngspice printed without a value, or with one that cannot hold.
    Failed {
        log: PathBuf,
        measure: String,
        detail: String,
    },
    /// A slew or load that is not an index of the grid.
    OffGrid {
        slew_ns: f64,
        load_pf: f64,
    },
    Invalid(String),
}

impl CharError {
    pub fn new(cell: &str, cause: Cause) -> CharError {
        CharError {
            cell: cell.to_string(),
            corner: None,
            point: None,
            cause,
        }
    }

    pub fn at(mut self, corner: &str) -> CharError {
        self.corner = Some(corner.to_string());
        self
    }

    pub fn point(mut self, point: impl Into<String>) -> CharError {
        self.point = Some(point.into());
        self
    }
}

impl fmt::Display for Cause {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Cause::Netlist { path, detail } => write!(f, "netlist {}: {detail}", path.display()),
            Cause::Input { path, detail } => write!(f, "{}: {detail}", path.display()),
            Cause::Write { path, detail } => write!(f, "cannot write {}: {detail}", path.display()),
            Cause::Simulator { log, detail } => write!(f, "ngspice {detail}, see {}", log.display()),
            Cause::Stopped { log } => write!(f, "the session stopped before its closing line, see {}", log.display()),
            Cause::Garbled { log, line } => write!(f, "unreadable result line \"{line}\" in {}", log.display()),
            Cause::Missing { log, measure } => write!(f, "no {measure} in {}", log.display()),
            Cause::Failed { log, measure, detail } => write!(f, "{measure} failed ({detail}), see {}", log.display()),
            Cause::OffGrid { slew_ns, load_pf } => {
                write!(f, "slew {slew_ns} ns and load {load_pf} pF is no point of the grid")
            }
            Cause::Invalid(text) => f.write_str(text),
        }
    }
}

impl fmt::Display for CharError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.cell)?;
        if let Some(corner) = &self.corner {
            write!(f, " at {corner}")?;
        }
        if let Some(point) = &self.point {
            write!(f, ", {point}")?;
        }
        write!(f, ": {}", self.cause)
    }
}

impl std::error::Error for CharError {}
