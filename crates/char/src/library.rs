use crate::cell::{CellSpec, Direction, Logic, SUPPLIES};
use crate::corner::Corner;
use crate::grid::{Grid, Table, THRESHOLDS};
use crate::liberty::{number, row, Group, Value};
use crate::measure::Characterised;
use crate::plan::when;

pub const DELAY_TEMPLATE: &str = "delay_template";
pub const ENERGY_TEMPLATE: &str = "energy_template";
pub const WAVEFORM_TEMPLATE: &str = "driver_waveform_template";
pub const WAVEFORM: &str = "ramp";

fn scaled(table: &Table, scale: f64) -> Table {
    Table {
        values: table
            .values
            .iter()
            .map(|r| r.iter().map(|v| v * scale).collect())
            .collect(),
    }
}

fn table(kind: &str, template: &str, grid: &Grid, values: &Table) -> Group {
    let mut group = Group::new(kind, Some(template));
    group.complex("index_1", vec![row(&grid.slews_ns)]);
    group.complex("index_2", vec![row(&grid.loads_pf)]);
    group.complex("values", values.values.iter().map(|r| row(r)).collect());
    group
}

fn template(kind: &str, name: &str, first: &str, grid: &Grid) -> Group {
    let mut group = Group::new(kind, Some(name));
    group.text("variable_1", first);
    group.text("variable_2", "total_output_net_capacitance");
    group.complex("index_1", vec![row(&grid.slews_ns)]);
    group.complex("index_2", vec![row(&grid.loads_pf)]);
    group
}

/// The library's header: units, conditions, thresholds, the driver waveform and the templates.
fn header(corner: &Corner, grid: &Grid) -> Result<Group, String> {
    let conditions = corner.conditions()?;
    let mut library = Group::new("library", Some(&corner.library()?));
    library.text(
        "comment",
        &format!(
            "envat lib: ngspice on the netlists of signoff extract with the kit's combined models, {} section; inputs ramp rail to rail in slew / {}",
            corner.process,
            number(THRESHOLDS.slew_upper - THRESHOLDS.slew_lower)
        ),
    );
    library.complex("technology", vec![Value::Text("cmos".into())]);
    library.text("delay_model", "table_lookup");
    library.text("time_unit", "1ns");
    library.text("voltage_unit", "1V");
    library.text("current_unit", "1mA");
    library.text("leakage_power_unit", "1nW");
    library.text("pulling_resistance_unit", "1kohm");
    library.complex(
        "capacitive_load_unit",
        vec![Value::Bare("1".into()), Value::Text("pf".into())],
    );
    library.number("nom_process", 1.0);
    library.number("nom_temperature", corner.temp);
    library.number("nom_voltage", corner.vdd);
    library.text("default_operating_conditions", &conditions);
    let mut operating = Group::new("operating_conditions", Some(&conditions));
    operating
        .number("process", 1.0)
        .number("temperature", corner.temp)
        .number("voltage", corner.vdd)
        .text("tree_type", "balanced_tree");
    library.group(operating);
    for (name, _, high) in SUPPLIES {
        let level = if high { corner.vdd } else { 0.0 };
        library.complex(
            "voltage_map",
            vec![Value::Text(name.into()), Value::Bare(number(level))],
        );
    }
    for edge in ["rise", "fall"] {
        library.number(&format!("input_threshold_pct_{edge}"), THRESHOLDS.delay * 100.0);
        library.number(&format!("output_threshold_pct_{edge}"), THRESHOLDS.delay * 100.0);
        library.number(
            &format!("slew_lower_threshold_pct_{edge}"),
            THRESHOLDS.slew_lower * 100.0,
        );
        library.number(
            &format!("slew_upper_threshold_pct_{edge}"),
            THRESHOLDS.slew_upper * 100.0,
        );
    }
    library.number("slew_derate_from_library", 1.0);

    let mut waveform_template = Group::new("lu_table_template", Some(WAVEFORM_TEMPLATE));
    waveform_template
        .text("variable_1", "input_net_transition")
        .text("variable_2", "normalized_voltage");
    waveform_template.complex("index_1", vec![row(&grid.slews_ns)]);
    waveform_template.complex("index_2", vec![row(&[0.0, 0.5, 1.0])]);
    library.group(waveform_template);
    let mut waveform = Group::new("normalized_driver_waveform", Some(WAVEFORM_TEMPLATE));
    waveform.text("driver_waveform_name", WAVEFORM);
    waveform.complex("index_1", vec![row(&grid.slews_ns)]);
    waveform.complex("index_2", vec![row(&[0.0, 0.5, 1.0])]);
    let ramps: Vec<Value> = grid
        .slews_ns
        .iter()
        .map(|s| {
            let ramp = THRESHOLDS.ramp(*s);
            row(&[0.0, ramp / 2.0, ramp])
        })
        .collect();
    waveform.complex("values", ramps);
    library.group(waveform);

    library.group(template(
        "lu_table_template",
        DELAY_TEMPLATE,
        "input_net_transition",
        grid,
    ));
    library.group(template(
        "power_lut_template",
        ENERGY_TEMPLATE,
        "input_transition_time",
        grid,
    ));
    Ok(library)
}

fn pg_pins(cell: &CellSpec, group: &mut Group) {
    let bias = cell.supplies().any(|p| p.name == "VPB") && cell.supplies().any(|p| p.name == "VNB");
    for (name, kind, _) in SUPPLIES {
        if !cell.supplies().any(|p| p.name == name) {
            continue;
        }
        let mut pin = Group::new("pg_pin", Some(name));
        pin.text("pg_type", kind);
        match name {
            "VGND" if bias => {
                pin.text("related_bias_pin", "VNB");
            }
            "VPWR" if bias => {
                pin.text("related_bias_pin", "VPB");
            }
            "VNB" | "VPB" => {
                pin.text("physical_connection", "device_layer");
            }
            _ => {}
        }
        pin.text("voltage_name", name);
        group.group(pin);
    }
}

fn leakage_nw(watts: f64) -> f64 {
    watts * 1e9
}

/// The Liberty group of one cell. A cell with transistors needs its characterisation at the corner.
pub fn cell_group(cell: &CellSpec, grid: &Grid, result: Option<&Characterised>) -> Result<Group, String> {
    let mut group = Group::new("cell", Some(&cell.name));
    let result = match (&cell.logic, result) {
        (Logic::Physical, _) => None,
        (_, Some(result)) => Some(result),
        (_, None) => return Err(format!("{}: no characterisation", cell.name)),
    };

    if let Some(result) = result {
        if !cell.inputs().is_empty() {
            for (state, watts) in &result.leakage {
                let mut leakage = Group::new("leakage_power", None);
                leakage.number("value", leakage_nw(*watts)).text("when", &when(state));
                group.group(leakage);
            }
        }
    }
    group.number("area", cell.area_um2);
    if let Some(result) = result {
        let mean = result.leakage.iter().map(|(_, w)| w).sum::<f64>() / result.leakage.len() as f64;
        group.number("cell_leakage_power", leakage_nw(mean));
    }
    if matches!(cell.logic, Logic::Inverting(_)) {
        group
            .text("driver_waveform_fall", WAVEFORM)
            .text("driver_waveform_rise", WAVEFORM);
    }
    pg_pins(cell, &mut group);

    for pin in cell.signals() {
        let mut out = Group::new("pin", Some(&pin.name));
        out.text(
            "direction",
            if pin.direction == Direction::Input {
                "input"
            } else {
                "output"
            },
        );
        match (&cell.logic, pin.direction) {
            (Logic::Inverting(_), Direction::Input) => {
                let result = result.expect("an inverting cell is characterised");
                let capacitance = result
                    .capacitance
                    .iter()
                    .find(|c| c.pin == pin.name)
                    .ok_or_else(|| format!("{}: no capacitance of {}", cell.name, pin.name))?;
                out.number("capacitance", (capacitance.rise + capacitance.fall) / 2.0 * 1e12);
                out.number("rise_capacitance", capacitance.rise * 1e12);
                out.number("fall_capacitance", capacitance.fall * 1e12);
                out.number("max_transition", grid.max_slew_ns());
            }
            (Logic::Inverting(_), _) => {
                let result = result.expect("an inverting cell is characterised");
                let arc = result
                    .arcs
                    .iter()
                    .find(|a| a.stage.output == pin.name)
                    .ok_or_else(|| format!("{}: no arc to {}", cell.name, pin.name))?;
                out.text("function", &format!("(!{})", arc.stage.input));
                out.number("max_capacitance", grid.max_load_pf());
                out.text("power_down_function", "(!VPWR + VGND)");
                let mut power = Group::new("internal_power", None);
                power.text("related_pin", &arc.stage.input);
                power.group(table(
                    "rise_power",
                    ENERGY_TEMPLATE,
                    grid,
                    &scaled(&arc.rise_energy, 1e12),
                ));
                power.group(table(
                    "fall_power",
                    ENERGY_TEMPLATE,
                    grid,
                    &scaled(&arc.fall_energy, 1e12),
                ));
                out.group(power);
                let mut timing = Group::new("timing", None);
                timing.text("related_pin", &arc.stage.input);
                timing.text("timing_sense", "negative_unate");
                timing.text("timing_type", "combinational");
                timing.group(table("cell_rise", DELAY_TEMPLATE, grid, &scaled(&arc.cell_rise, 1e9)));
                timing.group(table(
                    "rise_transition",
                    DELAY_TEMPLATE,
                    grid,
                    &scaled(&arc.rise_transition, 1e9),
                ));
                timing.group(table("cell_fall", DELAY_TEMPLATE, grid, &scaled(&arc.cell_fall, 1e9)));
                timing.group(table(
                    "fall_transition",
                    DELAY_TEMPLATE,
                    grid,
                    &scaled(&arc.fall_transition, 1e9),
                ));
                out.group(timing);
            }
            (Logic::Constant(outputs), _) => {
                let high = outputs
                    .iter()
                    .find(|(o, _)| *o == pin.name)
                    .map(|(_, h)| *h)
                    .unwrap_or_default();
                out.text("function", if high { "1" } else { "0" });
                out.text("power_down_function", if high { "!VPWR" } else { "VGND" });
            }
            (Logic::Physical, _) => {
                return Err(format!(
                    "{}: a cell with no logic has signal pin {}",
                    cell.name, pin.name
                ))
            }
        }
        out.text("related_ground_pin", "VGND").text("related_power_pin", "VPWR");
        group.group(out);
    }
    Ok(group)
}

/// The whole Liberty file of a corner; each cell with transistors must have its characterisation.
pub fn library(corner: &Corner, grid: &Grid, cells: &[(&CellSpec, Option<&Characterised>)]) -> Result<Group, String> {
    let mut library = header(corner, grid)?;
    for (cell, result) in cells {
        if let Some(result) = result {
            if result.corner != corner.name || result.cell != cell.name {
                return Err(format!(
                    "{}: the characterisation given is of {} at {}",
                    cell.name, result.cell, result.corner
                ));
            }
        }
        library.group(cell_group(cell, grid, *result)?);
    }
    Ok(library)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Pin, PinUse, Stage};
    use crate::measure::{ArcTables, PinCapacitance};

    fn corner() -> Corner {
        Corner {
            name: "ss".into(),
            process: "ss".into(),
            vdd: 1.6,
            temp: 100.0,
            lib: "lib/envat__ss_100C_1v60.lib".into(),
        }
    }

    fn repeater() -> CellSpec {
        let pin = |name: &str, direction, use_| Pin {
            name: name.into(),
            direction,
            use_,
        };
        CellSpec {
            name: "rep".into(),
            area_um2: 30.0288,
            pins: vec![
                pin("A", Direction::Input, PinUse::Signal),
                pin("Y", Direction::Output, PinUse::Signal),
                pin("VGND", Direction::Inout, PinUse::Ground),
                pin("VNB", Direction::Inout, PinUse::Ground),
                pin("VPB", Direction::Inout, PinUse::Power),
                pin("VPWR", Direction::Inout, PinUse::Power),
            ],
            logic: Logic::Inverting(vec![Stage {
                input: "A".into(),
                output: "Y".into(),
            }]),
        }
    }

    fn result(grid: &Grid) -> Characterised {
        let table = |v: f64| Table::filled(grid, v);
        Characterised {
            cell: "rep".into(),
            corner: "ss".into(),
            leakage: vec![(vec![("A".into(), false)], 2e-12), (vec![("A".into(), true)], 4e-11)],
            capacitance: vec![PinCapacitance {
                pin: "A".into(),
                rise: 38e-15,
                fall: 36e-15,
            }],
            arcs: vec![ArcTables {
                stage: Stage {
                    input: "A".into(),
                    output: "Y".into(),
                },
                cell_rise: table(80e-12),
                cell_fall: table(70e-12),
                rise_transition: table(60e-12),
                fall_transition: table(50e-12),
                rise_energy: table(0.3e-12),
                fall_energy: table(-0.2e-12),
            }],
        }
    }

    #[test]
    fn a_repeater_is_written_in_library_units() {
        let grid = Grid::repeaters();
        let library = library(&corner(), &grid, &[(&repeater(), Some(&result(&grid)))]).unwrap();
        assert_eq!(library.name.as_deref(), Some("envat__ss_100C_1v60"));
        assert_eq!(
            library.simple("default_operating_conditions").unwrap().text(),
            "ss_100C_1v60"
        );
        let cell = library.find("cell", "rep").unwrap();
        assert_eq!(cell.simple("cell_leakage_power").unwrap().text(), "0.021");
        let whens: Vec<&str> = cell
            .groups("leakage_power")
            .map(|g| g.simple("when").unwrap().text())
            .collect();
        assert_eq!(whens, ["!A", "A"]);
        let a = cell.find("pin", "A").unwrap();
        assert_eq!(a.simple("capacitance").unwrap().text(), "0.037");
        assert_eq!(a.simple("rise_capacitance").unwrap().text(), "0.038");
        assert_eq!(a.simple("max_transition").unwrap().text(), "0.5");
        let y = cell.find("pin", "Y").unwrap();
        assert_eq!(y.simple("function").unwrap().text(), "(!A)");
        assert_eq!(y.simple("max_capacitance").unwrap().text(), "0.25");
        let timing = y.groups("timing").next().unwrap();
        let first = |group: &Group, kind: &str| {
            group.groups(kind).next().unwrap().complex_values("values").unwrap()[0]
                .text()
                .to_string()
        };
        assert_eq!(first(timing, "cell_rise"), "0.08, 0.08, 0.08, 0.08, 0.08");
        assert_eq!(first(timing, "fall_transition"), "0.05, 0.05, 0.05, 0.05, 0.05");
        let power = y.groups("internal_power").next().unwrap();
        assert_eq!(first(power, "rise_power"), "0.3, 0.3, 0.3, 0.3, 0.3");
        assert_eq!(first(power, "fall_power"), "-0.2, -0.2, -0.2, -0.2, -0.2");
        let bias: Vec<&str> = cell
            .groups("pg_pin")
            .filter_map(|p| p.simple("related_bias_pin"))
            .map(|v| v.text())
            .collect();
        assert_eq!(bias, ["VNB", "VPB"]);
    }

    #[test]
    fn a_missing_or_foreign_characterisation_is_refused() {
        let grid = Grid::repeaters();
        assert!(library(&corner(), &grid, &[(&repeater(), None)])
            .unwrap_err()
            .contains("no characterisation"));
        let mut other = result(&grid);
        other.corner = "tt".into();
        assert!(library(&corner(), &grid, &[(&repeater(), Some(&other))])
            .unwrap_err()
            .contains("is of rep at tt"));
    }

    #[test]
    fn a_tie_holds_constants_and_its_leakage_only() {
        let grid = Grid::repeaters();
        let pin = |name: &str, direction, use_| Pin {
            name: name.into(),
            direction,
            use_,
        };
        let tie = CellSpec {
            name: "tie".into(),
            area_um2: 7.5072,
            pins: vec![
                pin("HI", Direction::Output, PinUse::Signal),
                pin("LO", Direction::Output, PinUse::Signal),
                pin("VGND", Direction::Inout, PinUse::Ground),
                pin("VPWR", Direction::Inout, PinUse::Power),
            ],
            logic: Logic::Constant(vec![("HI".into(), true), ("LO".into(), false)]),
        };
        let result = Characterised {
            cell: "tie".into(),
            corner: "ss".into(),
            leakage: vec![(Vec::new(), 0.0)],
            capacitance: Vec::new(),
            arcs: Vec::new(),
        };
        let group = cell_group(&tie, &grid, Some(&result)).unwrap();
        assert_eq!(group.groups("leakage_power").count(), 0);
        assert_eq!(group.simple("cell_leakage_power").unwrap().text(), "0");
        assert_eq!(group.find("pin", "HI").unwrap().simple("function").unwrap().text(), "1");
        assert_eq!(group.find("pin", "LO").unwrap().simple("function").unwrap().text(), "0");
        assert!(group.groups("pg_pin").all(|p| p.simple("related_bias_pin").is_none()));
    }
}
