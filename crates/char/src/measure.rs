use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::{CellSpec, Logic, Stage};
use crate::corner::Corner;
use crate::deck::{PREFIX, START};
use crate::error::{Cause, CharError};
use crate::grid::{Grid, Table};
use crate::plan::{after, label, ArcRun, Edge, Plan, State};

/// Leakage within this of zero is below what an operating point resolves at the leakage gmin (a few
/// aW either side in envat_tie, which has no device off across the rails), and is written as none.
pub const LEAKAGE_FLOOR: f64 = 1e-15;

/// A result line: its kind and its fields in order.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub kind: String,
    pub fields: Vec<(String, String)>,
    pub line: String,
}

impl Record {
    fn field(&self, key: &str) -> Option<&str> {
        self.fields.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
    }
}

/// The result lines of a log and whether it reached the closing line of this cell and corner.
pub fn records(log: &str, path: &Path, cell: &str, corner: &str) -> Result<(Vec<Record>, bool), Cause> {
    let mut found = Vec::new();
    for line in log.lines() {
        let Some(rest) = line.trim().strip_prefix(PREFIX) else {
            continue;
        };
        let garbled = || Cause::Garbled {
            log: path.to_path_buf(),
            line: line.trim().to_string(),
        };
        let mut words = rest.split_whitespace();
        let kind = words.next().ok_or_else(garbled)?;
        match kind {
            "begin" => continue,
            "end" if words.clone().eq([cell, corner]) => return Ok((found, true)),
            "end" => return Err(garbled()),
            "arc" | "capacitance" | "leakage" => {}
            _ => return Err(garbled()),
        }
        let mut fields = Vec::new();
        for word in words {
            let (key, value) = word.split_once('=').ok_or_else(garbled)?;
            if key.is_empty() {
                return Err(garbled());
            }
            fields.push((key.to_string(), value.to_string()));
        }
        found.push(Record {
            kind: kind.to_string(),
            fields,
            line: line.trim().to_string(),
        });
    }
    Ok((found, false))
}

/// The largest value at each point, over the side states.
pub fn worst(tables: &[Table]) -> Table {
    let mut result = tables[0].clone();
    for table in &tables[1..] {
        result = result.map2(table, f64::max);
    }
    result
}

pub fn mean(tables: &[Table]) -> Table {
    let mut result = tables[0].clone();
    for table in &tables[1..] {
        result = result.map2(table, |a, b| a + b);
    }
    let count = tables.len() as f64;
    Table {
        values: result
            .values
            .iter()
            .map(|row| row.iter().map(|v| v / count).collect())
            .collect(),
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// The tables of one stage, output edge by output edge: seconds, and joules of internal energy.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcTables {
    pub stage: Stage,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_energy: Table,
    pub fall_energy: Table,
}

/// The figures of one cell at one corner, in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct Characterised {
    pub cell: String,
    pub corner: String,
    pub leakage: Vec<(State, f64)>,
    pub capacitance: Vec<PinCapacitance>,
    pub arcs: Vec<ArcTables>,
}

struct Reader<'a> {
    cell: &'a CellSpec,
    corner: &'a Corner,
    log: PathBuf,
}

impl Reader<'_> {
    fn error(&self, point: &str, cause: Cause) -> CharError {
        CharError::new(&self.cell.name, cause)
            .at(&self.corner.name)
            .point(point)
    }

    fn missing(&self, point: &str, measure: &str) -> CharError {
        self.error(
            point,
            Cause::Missing {
                log: self.log.clone(),
                measure: measure.to_string(),
            },
        )
    }

    fn failed(&self, point: &str, measure: &str, detail: String) -> CharError {
        self.error(
            point,
            Cause::Failed {
                log: self.log.clone(),
                measure: measure.to_string(),
                detail,
            },
        )
    }

    /// A result line that cannot be read, or that no point of the plan takes.
    fn garbled(&self, record: &Record) -> CharError {
        CharError::new(
            &self.cell.name,
            Cause::Garbled {
                log: self.log.clone(),
                line: record.line.clone(),
            },
        )
        .at(&self.corner.name)
    }

    /// A finite number from a field that ngspice filled.
    fn value(&self, record: &Record, point: &str, key: &str) -> Result<f64, CharError> {
        let text = record.field(key).ok_or_else(|| self.missing(point, key))?;
        if text.is_empty() {
            return Err(self.failed(point, key, "no value".into()));
        }
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(self.garbled(record).point(point)),
        }
    }
}

fn arc_point(stage: &Stage, run: &ArcRun, grid: &Grid, slew: usize, load: usize) -> String {
    format!(
        "arc {stage}, {} {}, side {}, slew {} ns, load {} pF",
        stage.input,
        run.edge,
        label(&run.side),
        grid.slews_ns[slew],
        grid.loads_pf[load]
    )
}

/// Where a session that began and ended early stopped: the first point of the session's order (arcs,
/// capacitance, leakage) that has no result line in its log.
pub fn stopped_at(cell: &CellSpec, corner: &Corner, grid: &Grid, plan: &Plan, log: &str, path: &Path) -> Option<String> {
    let began = format!("{PREFIX} begin {} {}", cell.name, corner.name);
    if !log.lines().any(|line| line.trim() == began) {
        return None;
    }
    let (found, _) = records(log, path, &cell.name, &corner.name).ok()?;
    first_missing(cell, grid, plan, &found)
}

fn first_missing(cell: &CellSpec, grid: &Grid, plan: &Plan, found: &[Record]) -> Option<String> {
    let has = |kind: &str, fields: &[(&str, String)]| {
        found
            .iter()
            .any(|r| r.kind == kind && fields.iter().all(|(key, value)| r.field(key) == Some(value.as_str())))
    };
    let on_grid = |r: &Record, i: usize, j: usize| {
        let number = |key: &str| r.field(key).and_then(|v| v.parse::<f64>().ok());
        match (number("slew"), number("load")) {
            (Some(slew), Some(load)) => grid.point(slew * 1e9, load * 1e12).ok() == Some((i, j)),
            _ => false,
        }
    };
    if let Logic::Inverting(stages) = &cell.logic {
        for run in &plan.arcs {
            let stage = &stages[run.stage];
            for i in 0..grid.slews_ns.len() {
                for j in 0..grid.loads_pf.len() {
                    let found = found.iter().any(|r| {
                        r.kind == "arc"
                            && r.field("stage") == Some(stage.to_string().as_str())
                            && r.field("side") == Some(label(&run.side).as_str())
                            && r.field("edge") == Some(run.edge.to_string().as_str())
                            && on_grid(r, i, j)
                    });
                    if !found {
                        return Some(arc_point(stage, run, grid, i, j));
                    }
                }
            }
        }
    }
    for run in &plan.capacitance {
        let fields = [("pin", run.pin.clone()), ("side", label(&run.side)), ("edge", run.edge.to_string())];
        if !has("capacitance", &fields) {
            return Some(format!("capacitance of {}, {}, side {}", run.pin, run.edge, label(&run.side)));
        }
    }
    for state in &plan.states {
        if !has("leakage", &[("state", label(state))]) {
            return Some(format!("leakage, {}", label(state)));
        }
    }
    None
}

/// Reads a session's log against its plan, and fails on the first point that is missing, failed or
/// implausible.
pub fn results(
    cell: &CellSpec,
    corner: &Corner,
    grid: &Grid,
    plan: &Plan,
    log: &str,
    path: &Path,
) -> Result<Characterised, CharError> {
    let reader = Reader {
        cell,
        corner,
        log: path.to_path_buf(),
    };
    let (found, complete) = records(log, path, &cell.name, &corner.name)
        .map_err(|cause| CharError::new(&cell.name, cause).at(&corner.name))?;
    if !complete {
        let stopped = CharError::new(
            &cell.name,
            Cause::Stopped {
                log: path.to_path_buf(),
            },
        )
        .at(&corner.name);
        return Err(match stopped_at(cell, corner, grid, plan, log, path) {
            Some(point) => stopped.point(point),
            None => stopped,
        });
    }
    let vdd = corner.vdd;
    let by_kind = |kind: &'static str| found.iter().filter(move |r| r.kind == kind);

    // leakage and the levels it was measured at
    let mut leakage = Vec::new();
    for state in &plan.states {
        let point = format!("leakage, {}", label(state));
        let matching: Vec<&Record> = by_kind("leakage")
            .filter(|r| r.field("state") == Some(label(state).as_str()))
            .collect();
        let record = match matching.as_slice() {
            [] => return Err(reader.missing(&point, "leakage")),
            [one] => *one,
            [_, second, ..] => return Err(reader.garbled(second).point(point)),
        };
        let power = reader.value(record, &point, "power")?;
        if power < -LEAKAGE_FLOOR {
            return Err(reader.failed(&point, "power", format!("{power} W is negative")));
        }
        let power = if power <= LEAKAGE_FLOOR { 0.0 } else { power };
        for (output, high) in cell.evaluate(state) {
            let level = reader.value(record, &point, &output)?;
            let settled = if high { level >= 0.9 * vdd } else { level <= 0.1 * vdd };
            if !settled {
                return Err(reader.failed(
                    &point,
                    &output,
                    format!("{output} at {level} V where the function gives {}", u8::from(high)),
                ));
            }
        }
        leakage.push((state.clone(), power));
    }
    let leaking = |state: &State| {
        leakage
            .iter()
            .find(|(s, _)| s == state)
            .map(|(_, p)| *p)
            .expect("every state has a leakage")
    };

    // pin capacitance, the largest over the side states
    let mut capacitance: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    for run in &plan.capacitance {
        let point = format!("capacitance of {}, {}, side {}", run.pin, run.edge, label(&run.side));
        let side = label(&run.side);
        let edge = run.edge.to_string();
        let record = by_kind("capacitance")
            .find(|r| {
                r.field("pin") == Some(run.pin.as_str())
                    && r.field("side") == Some(side.as_str())
                    && r.field("edge") == Some(edge.as_str())
            })
            .ok_or_else(|| reader.missing(&point, "capacitance"))?;
        let charge = reader.value(record, &point, "charge")?;
        reader.value(record, &point, "stop")?;
        let farads = charge.abs() / vdd;
        if farads <= 0.0 {
            return Err(reader.failed(&point, "charge", "no charge".into()));
        }
        let entry = capacitance.entry(run.pin.clone()).or_insert((0.0, 0.0));
        match run.edge {
            Edge::Rise => entry.0 = entry.0.max(farads),
            Edge::Fall => entry.1 = entry.1.max(farads),
        }
    }
    let capacitance = cell
        .inputs()
        .into_iter()
        .map(|pin| {
            let (rise, fall) = capacitance[&pin];
            PinCapacitance { pin, rise, fall }
        })
        .collect();

    // the arcs, point by point
    let Logic::Inverting(stages) = &cell.logic else {
        if let Some(record) = by_kind("arc").next() {
            return Err(reader.garbled(record));
        }
        return Ok(Characterised {
            cell: cell.name.clone(),
            corner: corner.name.clone(),
            leakage,
            capacitance,
            arcs: Vec::new(),
        });
    };
    let mut points: BTreeMap<(String, String, String, usize, usize), &Record> = BTreeMap::new();
    for record in by_kind("arc") {
        let key = |name: &str| record.field(name).unwrap_or_default().to_string();
        let garbled = || reader.garbled(record);
        let slew: f64 = key("slew").parse().map_err(|_| garbled())?;
        let load: f64 = key("load").parse().map_err(|_| garbled())?;
        let (i, j) = grid.point(slew * 1e9, load * 1e12).map_err(|cause| {
            CharError::new(&cell.name, cause).at(&corner.name).point(format!(
                "arc {}, side {}, {}",
                key("stage"),
                key("side"),
                key("edge")
            ))
        })?;
        if points
            .insert((key("stage"), key("side"), key("edge"), i, j), record)
            .is_some()
        {
            return Err(garbled());
        }
    }

    let mut arcs = Vec::new();
    for (index, stage) in stages.iter().enumerate() {
        let mut by_edge: BTreeMap<&str, Vec<[Table; 3]>> = BTreeMap::new();
        for run in plan.arcs.iter().filter(|r| r.stage == index) {
            let final_state = after(&cell.inputs(), &stage.input, &run.side, run.edge);
            let mut delay = Table::filled(grid, 0.0);
            let mut transition = Table::filled(grid, 0.0);
            let mut energy = Table::filled(grid, 0.0);
            for i in 0..grid.slews_ns.len() {
                for j in 0..grid.loads_pf.len() {
                    let point = arc_point(stage, run, grid, i, j);
                    let key = (stage.to_string(), label(&run.side), run.edge.to_string(), i, j);
                    let record = points.remove(&key).ok_or_else(|| reader.missing(&point, "arc"))?;
                    let stop = reader.value(record, &point, "stop")?;
                    delay.values[i][j] = reader.value(record, &point, "delay")?;
                    let slew = reader.value(record, &point, "transition")?;
                    if slew <= 0.0 {
                        return Err(reader.failed(&point, "transition", format!("{slew} s is not positive")));
                    }
                    transition.values[i][j] = slew;
                    let settled = reader.value(record, &point, "settled")?;
                    if settled > stop {
                        return Err(reader.failed(
                            &point,
                            "settled",
                            format!("the output settles at {settled} s, after the run's end at {stop} s"),
                        ));
                    }
                    let supplied = reader.value(record, &point, "energy")?;
                    let load = grid.loads_pf[j] * 1e-12;
                    energy.values[i][j] = supplied - leaking(&final_state) * (stop - START) - 0.5 * load * vdd * vdd;
                }
            }
            let output_edge = match run.edge.opposite() {
                Edge::Rise => "rise",
                Edge::Fall => "fall",
            };
            by_edge
                .entry(output_edge)
                .or_default()
                .push([delay, transition, energy]);
        }
        let reduce = |edge: &str, k: usize, energy: bool| {
            let tables: Vec<Table> = by_edge[edge].iter().map(|t| t[k].clone()).collect();
            if energy {
                mean(&tables)
            } else {
                worst(&tables)
            }
        };
        arcs.push(ArcTables {
            stage: stage.clone(),
            cell_rise: reduce("rise", 0, false),
            cell_fall: reduce("fall", 0, false),
            rise_transition: reduce("rise", 1, false),
            fall_transition: reduce("fall", 1, false),
            rise_energy: reduce("rise", 2, true),
            fall_energy: reduce("fall", 2, true),
        });
    }
    if let Some(record) = points.values().next() {
        return Err(reader.garbled(record));
    }
    Ok(Characterised {
        cell: cell.name.clone(),
        corner: corner.name.clone(),
        leakage,
        capacitance,
        arcs,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: &[[f64; 2]; 2]) -> Table {
        Table {
            values: values.iter().map(|r| r.to_vec()).collect(),
        }
    }

    #[test]
    fn the_worst_side_state_is_taken_either_way_round() {
        let first = table(&[[1.0, 4.0], [2.0, 3.0]]);
        let second = table(&[[2.0, 3.0], [1.0, 4.0]]);
        let expected = table(&[[2.0, 4.0], [2.0, 4.0]]);
        assert_eq!(worst(&[first.clone(), second.clone()]), expected);
        assert_eq!(worst(&[second, first]), expected);
    }

    #[test]
    fn energy_is_the_mean_of_the_side_states() {
        let first = table(&[[1.0, -4.0], [2.0, 3.0]]);
        let second = table(&[[3.0, -2.0], [2.0, 5.0]]);
        assert_eq!(
            mean(&[first.clone(), second.clone()]),
            table(&[[2.0, -3.0], [2.0, 4.0]])
        );
        assert_eq!(mean(&[second, first]), table(&[[2.0, -3.0], [2.0, 4.0]]));
    }

    #[test]
    fn result_lines_are_split_into_fields() {
        let log = "noise\nchar: begin c tt\nchar: leakage state=A=1 power=1e-9 Y=0.0\nchar: end c tt\nchar: leakage state=late\n";
        let (found, complete) = records(log, Path::new("x.log"), "c", "tt").unwrap();
        assert!(complete);
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].field("state"), Some("A=1"));
        assert_eq!(found[0].field("Y"), Some("0.0"));
        let (_, complete) = records("char: begin c tt\n", Path::new("x.log"), "c", "tt").unwrap();
        assert!(!complete);
        for garbled in [
            "char: arc stage",
            "char: what a=1",
            "char:",
            "char: arc =1",
            "char: end c ss",
            "char: end other tt",
            "char: end c",
        ] {
            assert!(
                matches!(
                    records(garbled, Path::new("x.log"), "c", "tt"),
                    Err(Cause::Garbled { .. })
                ),
                "{garbled}"
            );
        }
    }
}
