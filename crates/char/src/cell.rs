use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
}

/// An inverting stage: the output is the complement of the input.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Stage {
    pub input: String,
    pub output: String,
}

impl fmt::Display for Stage {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}-{}", self.input, self.output)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Logic {
    Inverting(Vec<Stage>),
    Constant(Vec<(String, bool)>),
    /// Rails, wells and ties only, as in a tap or a fill.
    Physical,
}

/// What the characterisation knows of a cell: its LEF abstract and its function.
#[derive(Clone, Debug, PartialEq)]
pub struct CellSpec {
    pub name: String,
    pub area_um2: f64,
    pub pins: Vec<Pin>,
    pub logic: Logic,
}

/// The supplies that a cell may have, each with its Liberty pg_type and the level it is held at.
pub const SUPPLIES: [(&str, &str, bool); 4] = [
    ("VGND", "primary_ground", false),
    ("VNB", "pwell", false),
    ("VPB", "nwell", true),
    ("VPWR", "primary_power", true),
];

fn lef_number(word: Option<&&str>, line: &str) -> Result<f64, String> {
    word.and_then(|w| w.parse::<f64>().ok())
        .ok_or_else(|| format!("unreadable LEF line: {line}"))
}

impl CellSpec {
    /// Reads SIZE and the pins of the one MACRO of a LEF abstract.
    pub fn from_lef(name: &str, lef: &str, logic: Logic) -> Result<CellSpec, String> {
        let mut size = None;
        let mut macros = Vec::new();
        let mut pins: Vec<Pin> = Vec::new();
        let mut open: Option<Pin> = None;
        for line in lef.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match (words.first().copied(), open.as_mut()) {
                (Some("MACRO"), None) => macros.push(words.get(1).copied().unwrap_or_default().to_string()),
                (Some("SIZE"), None) => {
                    if words.get(2) != Some(&"BY") {
                        return Err(format!("unreadable LEF line: {line}"));
                    }
                    size = Some((lef_number(words.get(1), line)?, lef_number(words.get(3), line)?));
                }
                (Some("PIN"), None) => {
                    let pin = words.get(1).ok_or_else(|| format!("unreadable LEF line: {line}"))?;
                    open = Some(Pin {
                        name: pin.to_string(),
                        direction: Direction::Inout,
                        use_: PinUse::Signal,
                    });
                }
                (Some("DIRECTION"), Some(pin)) => {
                    pin.direction = match words.get(1).copied() {
                        Some("INPUT") => Direction::Input,
                        Some("OUTPUT") => Direction::Output,
                        Some("INOUT") => Direction::Inout,
                        _ => return Err(format!("unreadable LEF line: {line}")),
                    }
                }
                (Some("USE"), Some(pin)) => {
                    pin.use_ = match words.get(1).copied() {
                        Some("SIGNAL") => PinUse::Signal,
                        Some("POWER") => PinUse::Power,
                        Some("GROUND") => PinUse::Ground,
                        _ => return Err(format!("unreadable LEF line: {line}")),
                    }
                }
                (Some("END"), Some(pin)) if words.get(1) == Some(&pin.name.as_str()) => {
                    pins.push(open.take().expect("a pin is open"));
                }
                _ => {}
            }
        }
        if macros != [name] {
            return Err(format!("the LEF holds macros {macros:?}, not {name} alone"));
        }
        if open.is_some() {
            return Err("the LEF ends inside a PIN".into());
        }
        let (width, height) = size.ok_or("the LEF has no SIZE")?;
        let cell = CellSpec {
            name: name.to_string(),
            area_um2: width * height,
            pins,
            logic,
        };
        cell.check()?;
        Ok(cell)
    }

    fn check(&self) -> Result<(), String> {
        for pin in &self.pins {
            let supply = SUPPLIES.iter().any(|(name, ..)| *name == pin.name);
            if supply != (pin.use_ != PinUse::Signal) {
                return Err(format!(
                    "pin {} is {:?}, but supplies are named VGND, VNB, VPB and VPWR",
                    pin.name, pin.use_
                ));
            }
        }
        let signals: Vec<(&str, Direction)> = self.signals().map(|p| (p.name.as_str(), p.direction)).collect();
        let mut wanted: Vec<(&str, Direction)> = match &self.logic {
            Logic::Inverting(stages) => stages
                .iter()
                .flat_map(|s| {
                    [
                        (s.input.as_str(), Direction::Input),
                        (s.output.as_str(), Direction::Output),
                    ]
                })
                .collect(),
            Logic::Constant(outputs) => outputs.iter().map(|(o, _)| (o.as_str(), Direction::Output)).collect(),
            Logic::Physical => Vec::new(),
        };
        let mut found = signals.clone();
        wanted.sort();
        found.sort();
        if wanted != found {
            return Err(format!(
                "the LEF's signal pins {signals:?} are not those of the cell's function {wanted:?}"
            ));
        }
        if !self.supplies().any(|p| p.name == "VPWR") || !self.supplies().any(|p| p.name == "VGND") {
            return Err("the LEF has no VPWR or no VGND".into());
        }
        Ok(())
    }

    pub fn signals(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.use_ == PinUse::Signal)
    }

    pub fn supplies(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.use_ != PinUse::Signal)
    }

    pub fn inputs(&self) -> Vec<String> {
        self.signals()
            .filter(|p| p.direction == Direction::Input)
            .map(|p| p.name.clone())
            .collect()
    }

    pub fn outputs(&self) -> Vec<String> {
        self.signals()
            .filter(|p| p.direction == Direction::Output)
            .map(|p| p.name.clone())
            .collect()
    }

    /// The level of every output for a state of the inputs.
    pub fn evaluate(&self, state: &[(String, bool)]) -> Vec<(String, bool)> {
        match &self.logic {
            Logic::Inverting(stages) => stages
                .iter()
                .map(|s| {
                    let input = state.iter().find(|(name, _)| *name == s.input).map(|(_, level)| *level);
                    (s.output.clone(), !input.expect("every input has a level"))
                })
                .collect(),
            Logic::Constant(outputs) => outputs.clone(),
            Logic::Physical => Vec::new(),
        }
    }

    pub fn simulated(&self) -> bool {
        self.logic != Logic::Physical
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "MACRO rep\n  SIZE 0.92 BY 5.44 ;\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n    END\n  END A\n  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n  END Y\n  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;\n  END VGND\n  PIN VPWR\n    USE POWER ;\n  END VPWR\nEND rep\n";

    fn inverter() -> Logic {
        Logic::Inverting(vec![Stage {
            input: "A".into(),
            output: "Y".into(),
        }])
    }

    #[test]
    fn size_and_pins_come_from_the_lef() {
        let cell = CellSpec::from_lef("rep", LEF, inverter()).unwrap();
        assert!((cell.area_um2 - 0.92 * 5.44).abs() < 1e-12);
        assert_eq!(cell.inputs(), ["A"]);
        assert_eq!(cell.outputs(), ["Y"]);
        assert_eq!(
            cell.supplies().map(|p| p.name.as_str()).collect::<Vec<_>>(),
            ["VGND", "VPWR"]
        );
        assert_eq!(cell.evaluate(&[("A".into(), true)]), [("Y".to_string(), false)]);
    }

    #[test]
    fn a_lef_that_disagrees_with_the_function_is_refused() {
        assert!(CellSpec::from_lef("rep", LEF, Logic::Physical)
            .unwrap_err()
            .contains("signal pins"));
        assert!(CellSpec::from_lef("other", LEF, inverter())
            .unwrap_err()
            .contains("not other alone"));
        assert!(CellSpec::from_lef("rep", &LEF.replace("SIZE 0.92 BY", "SIZE 0.92"), inverter()).is_err());
        assert!(CellSpec::from_lef("rep", &LEF.replace("  END Y\n", ""), inverter()).is_err());
        let renamed = LEF.replace("PIN VPWR", "PIN VDD").replace("END VPWR", "END VDD");
        assert!(CellSpec::from_lef("rep", &renamed, inverter())
            .unwrap_err()
            .contains("VDD"));
    }
}
