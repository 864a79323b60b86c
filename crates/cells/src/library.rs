use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use route::RouteError;
use serde::Deserialize;
use tech::{rule, Device, Nm};

use crate::template::{band_room, most_gates, pulldown_floor, MOST_SITES, PULLDOWN_TOP, SITE_WIDTH};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellError {
    pub file: String,
    pub cell: Option<String>,
    pub cause: Cause,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Cause {
    Text(String),
    /// The router's own error, whose cell is the one the cell error names.
    Route(Box<RouteError>),
}

impl From<String> for Cause {
    fn from(text: String) -> Cause {
        Cause::Text(text)
    }
}

impl From<&str> for Cause {
    fn from(text: &str) -> Cause {
        Cause::Text(text.to_string())
    }
}

impl From<RouteError> for Cause {
    fn from(error: RouteError) -> Cause {
        Cause::Route(Box::new(error))
    }
}

impl fmt::Display for Cause {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Cause::Text(text) => f.write_str(text),
            Cause::Route(error) => write!(f, "{}", error.detail()),
        }
    }
}

impl fmt::Display for CellError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.cell {
            Some(cell) => write!(f, "{}: {}: {}", self.file, cell, self.cause),
            None => write!(f, "{}: {}", self.file, self.cause),
        }
    }
}

impl std::error::Error for CellError {}

#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Half {
    Lower,
    Upper,
}

impl fmt::Display for Half {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Half::Lower => "lower",
            Half::Upper => "upper",
        })
    }
}

/// One unit of threshold assignment: one or more pull-down gates in its half row's strip and a
/// pull-up width, which the band pools with the other fingers of its flavour, all switched
/// together and all of the finger's flavour.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub flavour: String,
    pub pulldown: Device,
    pub pullup: Device,
    pub half: Half,
    pub pulldown_widths: Vec<Nm>,
    pub pullup_width: Nm,
}

/// The two devices of a tie cell: the pull-down holds LO and the pull-up holds HI.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TiePlan {
    pub pulldown: Device,
    pub pullup: Device,
    pub pulldown_width: Nm,
    pub pullup_width: Nm,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum CellPlan {
    /// `band` states the band gates of a flavour, and `band_gap` the gap between the gates of two
    /// flavours in the band, where the plan gives them.
    Repeater {
        name: String,
        fingers: Vec<Finger>,
        band: BTreeMap<String, usize>,
        band_gap: Option<Nm>,
    },
    Tap { name: String },
    Tie { name: String, devices: TiePlan },
    Fill { name: String, sites: i64 },
}

impl CellPlan {
    pub fn name(&self) -> &str {
        match self {
            CellPlan::Repeater { name, .. }
            | CellPlan::Tap { name }
            | CellPlan::Tie { name, .. }
            | CellPlan::Fill { name, .. } => name,
        }
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FileForm {
    flavour: BTreeMap<String, FlavourForm>,
    cell: Vec<CellForm>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FlavourForm {
    pulldown: String,
    pullup: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellForm {
    name: String,
    kind: String,
    #[serde(default)]
    fingers: Vec<FingerForm>,
    flavour: Option<String>,
    pulldown: Option<f64>,
    pullup: Option<f64>,
    sites: Option<i64>,
    band: Option<BTreeMap<String, usize>>,
    band_gap: Option<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FingerForm {
    flavour: String,
    half: String,
    pulldown: Vec<f64>,
    pullup: f64,
}

/// A library file read and checked cell by cell: a file that cannot be read fails as a whole, a
/// cell that cannot be planned fails alone.
pub struct Library {
    pub file: String,
    pub cells: Vec<Result<CellPlan, CellError>>,
}

impl Library {
    pub fn load(path: &Path) -> Result<Library, CellError> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| CellError {
            file: file.clone(),
            cell: None,
            cause: format!("cannot read: {e}").into(),
        })?;
        Library::parse(&file, &text)
    }

    pub fn parse(file: &str, text: &str) -> Result<Library, CellError> {
        let form: FileForm = toml::from_str(text).map_err(|e| CellError {
            file: file.to_string(),
            cell: None,
            cause: format!("malformed: {}", e.message().trim()).into(),
        })?;

        let mut flavours = BTreeMap::new();
        for (name, flavour) in &form.flavour {
            let pair = parse_device(&flavour.pulldown)
                .and_then(|down| Ok((down, parse_device(&flavour.pullup)?)))
                .map_err(|cause| CellError {
                    file: file.to_string(),
                    cell: None,
                    cause: format!("flavour {name}: {cause}").into(),
                })?;
            if pair.0.is_pmos() || !pair.1.is_pmos() {
                return Err(CellError {
                    file: file.to_string(),
                    cell: None,
                    cause: format!("flavour {name}: the pull-down must be an nfet and the pull-up a pfet").into(),
                });
            }
            flavours.insert(name.clone(), pair);
        }

        let mut seen = BTreeMap::new();
        let mut cells = Vec::new();
        for cell in &form.cell {
            if seen.insert(cell.name.clone(), ()).is_some() {
                return Err(CellError {
                    file: file.to_string(),
                    cell: Some(cell.name.clone()),
                    cause: "listed twice".into(),
                });
            }
            cells.push(plain_name(&cell.name).and_then(|_| plan(cell, &flavours)).map_err(|cause| CellError {
                file: file.to_string(),
                cell: Some(cell.name.clone()),
                cause: cause.into(),
            }));
        }
        Ok(Library {
            file: file.to_string(),
            cells,
        })
    }
}

/// A cell's name, which names its views' files and its GDS and LEF cells, must be an identifier.
pub fn plain_name(name: &str) -> Result<(), String> {
    let mut chars = name.chars();
    let first = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!(
            "the name {name:?} is not a plain identifier (letters, digits and underscores, not starting with a digit)"
        ));
    }
    Ok(())
}

pub(crate) fn least_width(device: Device, width: Nm, what: &str) -> Result<(), String> {
    if width < rule::MODEL_MIN_W {
        return Err(format!("{what} of {width} um is under the {device} model's least of {} um", rule::MODEL_MIN_W));
    }
    Ok(())
}

/// Least widths of the models, and the most that the widest cell holds, for every finger and
/// band of a repeater's plan. These bound every loop and allocation of the generator.
fn within_template(fingers: &[Finger], band: &BTreeMap<String, usize>, band_gap: Option<Nm>) -> Result<(), String> {
    for (index, finger) in fingers.iter().enumerate() {
        let strip = PULLDOWN_TOP - pulldown_floor(finger.pulldown);
        for &width in &finger.pulldown_widths {
            least_width(finger.pulldown, width, &format!("finger {index}: a pull-down gate"))?;
            if width > strip {
                return Err(format!(
                    "finger {index}: a {} pull-down gate of {width} um exceeds its {strip} um strip; split the finger's pull-down into more gates",
                    finger.pulldown
                ));
            }
        }
        least_width(finger.pullup, finger.pullup_width, &format!("finger {index}: a pull-up"))?;
        let (gates, room) = widest_band(finger);
        if finger.pullup_width > room * gates as i64 {
            return Err(format!(
                "finger {index}: a pull-up of {} um is more than {gates} band gates of {room} um, the most a cell of {MOST_SITES} sites holds",
                finger.pullup_width
            ));
        }
    }

    for half in [Half::Lower, Half::Upper] {
        let mut gates = 0;
        for finger in fingers.iter().filter(|f| f.half == half) {
            gates += finger.pulldown_widths.len();
            let most = most_gates(finger.pulldown.contacted_pitch());
            if gates > most {
                return Err(format!(
                    "{gates} pull-down gates in the {half} half row, more than a strip of {MOST_SITES} sites holds ({most})"
                ));
            }
        }
    }

    let mut totals: Vec<(&str, &Finger, Nm)> = Vec::new();
    for finger in fingers {
        match totals.iter_mut().find(|t| t.0 == finger.flavour) {
            Some(total) => total.2 = total.2.checked_add(finger.pullup_width).ok_or_else(|| format!("the {} pull-up overflows", finger.flavour))?,
            None => totals.push((&finger.flavour, finger, finger.pullup_width)),
        }
    }
    for (flavour, finger, total) in totals {
        let (gates, room) = widest_band(finger);
        if total > room * gates as i64 {
            return Err(format!(
                "the {flavour} pull-up of {total} um is more than {gates} band gates of {room} um, the most a cell of {MOST_SITES} sites holds"
            ));
        }
        if let Some(&given) = band.get(flavour) {
            if given > gates {
                return Err(format!("band: {given} {flavour} gates, more than a cell of {MOST_SITES} sites holds ({gates})"));
            }
        }
    }
    if let Some(gap) = band_gap {
        let most = SITE_WIDTH * MOST_SITES;
        if gap > most {
            return Err(format!("band_gap: {gap} um is wider than a cell of {MOST_SITES} sites, {most} um"));
        }
    }
    Ok(())
}

/// Band gates of a finger's pull-up that the widest cell holds, and their height.
fn widest_band(finger: &Finger) -> (usize, Nm) {
    (most_gates(finger.pullup.contacted_pitch()), band_room(finger.pulldown, finger.pullup))
}

fn parse_device(name: &str) -> Result<Device, String> {
    name.parse::<Device>()
}

fn width(um: f64) -> Result<Nm, String> {
    let nm = Nm::from_um(um);
    if (nm.um() - um).abs() > 1e-9 || !nm.on_mfg_grid() || nm <= Nm::ZERO {
        return Err(format!("width {um} is not a positive multiple of {} um", tech::MFG_GRID));
    }
    Ok(nm)
}

/// Refuses the keys that belong to other kinds of cell.
fn only_keys(cell: &CellForm, allowed: &[&str]) -> Result<(), String> {
    let given = [
        ("fingers", !cell.fingers.is_empty()),
        ("flavour", cell.flavour.is_some()),
        ("pulldown", cell.pulldown.is_some()),
        ("pullup", cell.pullup.is_some()),
        ("sites", cell.sites.is_some()),
        ("band", cell.band.is_some()),
        ("band_gap", cell.band_gap.is_some()),
    ];
    match given.iter().find(|(key, set)| *set && !allowed.contains(key)) {
        Some((key, _)) => Err(format!("a {} has no {key}", cell.kind)),
        None => Ok(()),
    }
}

fn plan(cell: &CellForm, flavours: &BTreeMap<String, (Device, Device)>) -> Result<CellPlan, String> {
    match cell.kind.as_str() {
        "tap" => {
            only_keys(cell, &[])?;
            Ok(CellPlan::Tap {
                name: cell.name.clone(),
            })
        }
        "fill" => {
            only_keys(cell, &["sites"])?;
            let sites = cell.sites.ok_or("a fill needs sites")?;
            if !(1..=MOST_SITES).contains(&sites) {
                return Err(format!("a fill of {sites} sites, where a cell holds 1 to {MOST_SITES}"));
            }
            Ok(CellPlan::Fill {
                name: cell.name.clone(),
                sites,
            })
        }
        "tie" => {
            only_keys(cell, &["flavour", "pulldown", "pullup"])?;
            let flavour = cell.flavour.as_ref().ok_or("a tie needs a flavour")?;
            let &(pulldown, pullup) = flavours
                .get(flavour)
                .ok_or_else(|| format!("unknown flavour {flavour}"))?;
            let (Some(down), Some(up)) = (cell.pulldown, cell.pullup) else {
                return Err("a tie needs a pulldown and a pullup width".into());
            };
            Ok(CellPlan::Tie {
                name: cell.name.clone(),
                devices: TiePlan {
                    pulldown,
                    pullup,
                    pulldown_width: width(down)?,
                    pullup_width: width(up)?,
                },
            })
        }
        "repeater" => {
            only_keys(cell, &["fingers", "band", "band_gap"])?;
            if cell.fingers.is_empty() {
                return Err("a repeater needs fingers".into());
            }
            let mut fingers = Vec::new();
            for (index, finger) in cell.fingers.iter().enumerate() {
                let &(pulldown, pullup) = flavours
                    .get(&finger.flavour)
                    .ok_or_else(|| format!("finger {index}: unknown flavour {}", finger.flavour))?;
                let half = match finger.half.as_str() {
                    "lower" => Half::Lower,
                    "upper" => Half::Upper,
                    other => return Err(format!("finger {index}: half {other} is neither lower nor upper")),
                };
                if finger.pulldown.is_empty() {
                    return Err(format!("finger {index}: needs at least one pull-down gate"));
                }
                let in_finger = |e: String| format!("finger {index}: {e}");
                fingers.push(Finger {
                    flavour: finger.flavour.clone(),
                    pulldown,
                    pullup,
                    half,
                    pulldown_widths: finger.pulldown.iter().map(|&w| width(w)).collect::<Result<_, _>>().map_err(in_finger)?,
                    pullup_width: width(finger.pullup).map_err(in_finger)?,
                });
            }
            let band = cell.band.clone().unwrap_or_default();
            for (flavour, &gates) in &band {
                if !cell.fingers.iter().any(|f| &f.flavour == flavour) {
                    return Err(format!("band: no finger of flavour {flavour}"));
                }
                if gates == 0 {
                    return Err(format!("band: no gate of flavour {flavour}"));
                }
            }
            let band_gap = cell.band_gap.map(|gap| width(gap).map_err(|e| format!("band_gap: {e}"))).transpose()?;
            within_template(&fingers, &band, band_gap)?;
            Ok(CellPlan::Repeater {
                name: cell.name.clone(),
                fingers,
                band,
                band_gap,
            })
        }
        other => Err(format!("unknown kind {other}")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLAVOURS: &str = r#"
[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"
"#;

    fn with_cells(cells: &str) -> String {
        format!("{FLAVOURS}\n{cells}")
    }

    #[test]
    fn reads_a_repeater() {
        let text = with_cells(
            r#"
[[cell]]
name = "rep_a"
kind = "repeater"
fingers = [{ flavour = "hvt", half = "lower", pulldown = [0.5], pullup = 1.8 }]
"#,
        );
        let lib = Library::parse("cells.toml", &text).unwrap();
        match &lib.cells[0] {
            Ok(CellPlan::Repeater { fingers, .. }) => {
                assert_eq!(fingers[0].pullup_width, Nm(1800));
                assert_eq!(fingers[0].pulldown, Device::Nfet01v8);
            }
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn garbled_file_fails_as_a_whole() {
        let err = Library::parse("cells.toml", "[[cell]\nname = ").err().unwrap();
        assert!(err.cell.is_none());
        assert!(err.to_string().starts_with("cells.toml: malformed"), "{err}");
    }

    #[test]
    fn unknown_flavour_fails_its_cell_only() {
        let text = with_cells(
            r#"
[[cell]]
name = "rep_bad"
kind = "repeater"
fingers = [{ flavour = "svt", half = "lower", pulldown = [0.5], pullup = 0.9 }]

[[cell]]
name = "envat_tap"
kind = "tap"
"#,
        );
        let lib = Library::parse("cells.toml", &text).unwrap();
        let err = lib.cells[0].clone().unwrap_err();
        assert_eq!(err.to_string(), "cells.toml: rep_bad: finger 0: unknown flavour svt");
        assert!(lib.cells[1].is_ok());
    }

    #[test]
    fn off_grid_width_is_refused() {
        let text = with_cells(
            r#"
[[cell]]
name = "rep_a"
kind = "repeater"
fingers = [{ flavour = "hvt", half = "upper", pulldown = [0.502], pullup = 0.9 }]
"#,
        );
        let lib = Library::parse("cells.toml", &text).unwrap();
        assert!(lib.cells[0].clone().unwrap_err().cause.to_string().contains("0.005"));
    }

    #[test]
    fn reads_a_tie_and_fills() {
        let text = with_cells(
            r#"
[[cell]]
name = "tie"
kind = "tie"
flavour = "hvt"
pulldown = 0.42
pullup = 0.5

[[cell]]
name = "fill_2"
kind = "fill"
sites = 2
"#,
        );
        let lib = Library::parse("cells.toml", &text).unwrap();
        match &lib.cells[0] {
            Ok(CellPlan::Tie { devices, .. }) => {
                assert_eq!(devices.pulldown, Device::Nfet01v8);
                assert_eq!(devices.pullup, Device::Pfet01v8Hvt);
                assert_eq!((devices.pulldown_width, devices.pullup_width), (Nm(420), Nm(500)));
            }
            other => panic!("{other:?}"),
        }
        assert_eq!(
            lib.cells[1],
            Ok(CellPlan::Fill {
                name: "fill_2".into(),
                sites: 2
            })
        );
    }

    #[test]
    fn keys_of_another_kind_are_refused() {
        let text = with_cells(
            r#"
[[cell]]
name = "fill_1"
kind = "fill"
sites = 1
pullup = 0.5

[[cell]]
name = "fill_0"
kind = "fill"
sites = 0

[[cell]]
name = "tie"
kind = "tie"
flavour = "hvt"
pulldown = 0.42
"#,
        );
        let lib = Library::parse("cells.toml", &text).unwrap();
        let causes: Vec<String> = lib.cells.iter().map(|c| c.clone().unwrap_err().cause.to_string()).collect();
        assert_eq!(causes[0], "a fill has no pullup");
        assert_eq!(causes[1], "a fill of 0 sites, where a cell holds 1 to 64");
        assert_eq!(causes[2], "a tie needs a pulldown and a pullup width");
    }

    #[test]
    fn band_names_flavours_of_the_cell() {
        let cell = |band: &str| {
            with_cells(&format!(
                r#"
[[cell]]
name = "rep_a"
kind = "repeater"
band = {band}
fingers = [{{ flavour = "hvt", half = "lower", pulldown = [0.5], pullup = 2.4 }}]
"#
            ))
        };
        let lib = Library::parse("cells.toml", &cell("{ hvt = 1 }")).unwrap();
        match &lib.cells[0] {
            Ok(CellPlan::Repeater { band, .. }) => assert_eq!(band.get("hvt"), Some(&1)),
            other => panic!("{other:?}"),
        }
        for (band, cause) in [("{ lvt = 1 }", "band: no finger of flavour lvt"), ("{ hvt = 0 }", "band: no gate of flavour hvt")] {
            let lib = Library::parse("cells.toml", &cell(band)).unwrap();
            assert_eq!(lib.cells[0].clone().unwrap_err().cause.to_string(), cause);
        }
    }

    fn repeater(fingers: &str, extra: &str) -> Result<CellPlan, String> {
        let text = with_cells(&format!("[[cell]]\nname = \"rep_a\"\nkind = \"repeater\"\n{extra}\nfingers = [{fingers}]\n"));
        let lib = Library::parse("cells.toml", &text).unwrap();
        lib.cells[0].clone().map_err(|e| e.cause.to_string())
    }

    fn fingers(count: usize, half: &str, pulldown: &str, pullup: &str) -> String {
        vec![format!("{{ flavour = \"hvt\", half = \"{half}\", pulldown = [{pulldown}], pullup = {pullup} }}"); count].join(", ")
    }

    #[test]
    fn plain_names_only() {
        for name in ["rep_a", "_x", "A1"] {
            assert_eq!(plain_name(name), Ok(()), "{name}");
        }
        for name in ["../x", "x/y", "1x", "a-b", "a b", "", "x.gds"] {
            assert!(plain_name(name).is_err(), "{name}");
        }
        let text = with_cells("[[cell]]\nname = \"../x\"\nkind = \"tap\"\n");
        let err = Library::parse("cells.toml", &text).unwrap().cells[0].clone().unwrap_err();
        assert!(err.to_string().starts_with("cells.toml: ../x: the name \"../x\" is not a plain identifier"), "{err}");
    }

    #[test]
    fn finger_widths_under_the_model_least_are_refused() {
        assert!(repeater(&fingers(1, "lower", "0.42", "0.42"), "").is_ok());
        let err = repeater(&fingers(1, "lower", "0.42", "0.415"), "").unwrap_err();
        assert_eq!(err, "finger 0: a pull-up of 0.415 um is under the pfet_01v8_hvt model's least of 0.420 um");
        let err = repeater(&fingers(1, "lower", "0.415", "0.42"), "").unwrap_err();
        assert_eq!(err, "finger 0: a pull-down gate of 0.415 um is under the nfet_01v8 model's least of 0.420 um");
    }

    // 64 sites hold 62 gates at 0.46 um, and 62 band gates of 2.47 um hold 153.14 um
    #[test]
    fn plans_just_past_the_widest_cell_are_refused() {
        let gates = |count: usize| vec!["0.5"; count].join(", ");
        assert!(repeater(&fingers(1, "upper", &gates(62), "0.5"), "").is_ok());
        let err = repeater(&fingers(1, "upper", &gates(63), "0.5"), "").unwrap_err();
        assert_eq!(err, "63 pull-down gates in the upper half row, more than a strip of 64 sites holds (62)");
        assert!(repeater(&format!("{}, {}", fingers(31, "lower", "0.5", "0.5"), fingers(31, "lower", "0.5", "0.5")), "").is_ok());
        assert!(repeater(&fingers(63, "lower", "0.5", "0.5"), "").is_err());

        assert!(repeater(&fingers(1, "lower", "0.5", "153.14"), "").is_ok());
        let err = repeater(&fingers(1, "lower", "0.5", "153.145"), "").unwrap_err();
        assert_eq!(err, "finger 0: a pull-up of 153.145 um is more than 62 band gates of 2.470 um, the most a cell of 64 sites holds");
        let split = format!("{}, {}", fingers(1, "lower", "0.5", "100.0"), fingers(1, "upper", "0.5", "53.14"));
        assert!(repeater(&split, "").is_ok());
        let split = format!("{}, {}", fingers(1, "lower", "0.5", "100.0"), fingers(1, "upper", "0.5", "53.145"));
        let err = repeater(&split, "").unwrap_err();
        assert_eq!(err, "the hvt pull-up of 153.145 um is more than 62 band gates of 2.470 um, the most a cell of 64 sites holds");
        assert!(repeater(&fingers(1, "lower", "0.5", "1e9"), "").is_err());

        assert!(repeater(&fingers(1, "lower", "0.5", "150.0"), "band = { hvt = 62 }").is_ok());
        let err = repeater(&fingers(1, "lower", "0.5", "150.0"), "band = { hvt = 63 }").unwrap_err();
        assert_eq!(err, "band: 63 hvt gates, more than a cell of 64 sites holds (62)");

        assert!(repeater(&fingers(1, "lower", "0.5", "0.5"), "band_gap = 29.44").is_ok());
        let err = repeater(&fingers(1, "lower", "0.5", "0.5"), "band_gap = 29.445").unwrap_err();
        assert_eq!(err, "band_gap: 29.445 um is wider than a cell of 64 sites, 29.440 um");
    }

    // three of these sum to 2^64 nm and 26.384 um more, which an unchecked sum wraps to
    #[test]
    fn widths_that_would_wrap_a_sum_are_refused_by_name() {
        let err = repeater(&fingers(3, "lower", "0.5", "6148914691236526.0"), "").unwrap_err();
        assert_eq!(
            err,
            "finger 0: a pull-up of 6148914691236526.000 um is more than 62 band gates of 2.470 um, the most a cell of 64 sites holds"
        );
        let err = repeater(&fingers(1, "lower", "6148914691236526.0", "1.0"), "").unwrap_err();
        assert_eq!(
            err,
            "finger 0: a nfet_01v8 pull-down gate of 6148914691236526.000 um exceeds its 0.650 um strip; split the finger's pull-down into more gates"
        );
        assert!(repeater(&fingers(1, "lower", "0.65", "1.0"), "").is_ok());
        assert!(repeater(&fingers(1, "lower", "0.655", "1.0"), "").is_err());
    }

    #[test]
    fn fills_of_the_widest_cell_and_one_site_more() {
        let fill = |sites: i64| {
            let text = with_cells(&format!("[[cell]]\nname = \"fill\"\nkind = \"fill\"\nsites = {sites}\n"));
            Library::parse("cells.toml", &text).unwrap().cells[0].clone().map_err(|e| e.cause.to_string())
        };
        assert!(fill(64).is_ok());
        assert_eq!(fill(65).unwrap_err(), "a fill of 65 sites, where a cell holds 1 to 64");
        assert!(fill(1).is_ok());
        assert!(fill(0).is_err());
    }

    #[test]
    fn flavour_with_swapped_devices_is_refused() {
        let text = r#"
[flavour.odd]
pulldown = "pfet_01v8_hvt"
pullup = "nfet_01v8"
"#;
        let err = Library::parse("cells.toml", &format!("cell = []\n{text}")).err().unwrap();
        assert!(err.cause.to_string().contains("flavour odd"), "{err}");
    }
}
