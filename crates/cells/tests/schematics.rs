use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use cells::library::{Finger, TiePlan};
use cells::{CellPlan, Library};
use tech::{Device, Nm};

const MODEL_PREFIX: &str = "sky130_fd_pr__";

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

#[derive(Debug)]
struct Element {
    line: usize,
    name: String,
    finger: Option<usize>,
    device: Device,
    width: Nm,
    length: Nm,
}

#[derive(Debug)]
struct Schematic {
    cell: String,
    elements: Vec<Element>,
}

/// Continuation lines joined, each statement with the number of its first line.
fn statements(text: &str) -> Result<Vec<(usize, String)>, String> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            match joined.last_mut() {
                Some((_, statement)) if !statement.starts_with('*') => {
                    statement.push(' ');
                    statement.push_str(rest.trim());
                }
                _ => return Err(format!("line {}: a continuation of no statement", index + 1)),
            }
        } else if !line.is_empty() {
            joined.push((index + 1, line.to_string()));
        }
    }
    Ok(joined)
}

fn microns(value: &str) -> Option<Nm> {
    let um: f64 = value.parse().ok()?;
    let nm = Nm::from_um(um);
    (um.is_finite() && nm > Nm::ZERO && (nm.um() - um).abs() < 1e-9).then_some(nm)
}

/// A kit MOS device: an instance of four nodes and a model, with w and l alone. Any other
/// parameter is refused, because m, mult or nf would change the count the plan is held to.
fn element(words: &[&str], line: usize, finger: Option<usize>) -> Result<Element, String> {
    let name = words[0];
    if !name.starts_with(['X', 'x']) {
        return Err(format!("{name} is not an instance of a kit device"));
    }
    let split = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    let [_, _, _, _, _, model] = &words[..split] else {
        return Err(format!("{name} needs four nodes and a model ahead of its parameters"));
    };
    let device = model
        .to_ascii_lowercase()
        .strip_prefix(MODEL_PREFIX)
        .and_then(|d| d.parse::<Device>().ok())
        .ok_or_else(|| format!("{name}: unknown model {model}"))?;

    let (mut width, mut length) = (None, None);
    for parameter in &words[split..] {
        let (key, value) = parameter
            .split_once('=')
            .ok_or_else(|| format!("{name}: parameter {parameter} not understood"))?;
        let slot = match key.to_ascii_lowercase().as_str() {
            "w" => &mut width,
            "l" => &mut length,
            _ => return Err(format!("{name}: parameter {key} not understood")),
        };
        if slot.is_some() {
            return Err(format!("{name}: {key} given twice"));
        }
        *slot = Some(microns(value).ok_or_else(|| format!("{name}: {key}={value} is not a length in um"))?);
    }
    match (width, length) {
        (Some(width), Some(length)) => Ok(Element {
            line,
            name: name.to_string(),
            finger,
            device,
            width,
            length,
        }),
        _ => Err(format!("{name} needs both w and l")),
    }
}

/// One subcircuit of kit devices, each under the latest `* finger k` comment if there is one.
fn parse(text: &str) -> Result<Schematic, String> {
    let mut cell: Option<String> = None;
    let mut ended = false;
    let mut finger = None;
    let mut fingers = BTreeSet::new();
    let mut names = BTreeSet::new();
    let mut elements = Vec::new();
    for (line, statement) in statements(text)? {
        let at = |cause: String| format!("line {line}: {cause}");
        let words: Vec<&str> = statement.split_whitespace().collect();
        let inside = cell.is_some() && !ended;

        // comments, finger labels among them
        if let Some(comment) = statement.strip_prefix('*') {
            let label: Vec<&str> = comment.split_whitespace().collect();
            if !label.first().is_some_and(|w| w.eq_ignore_ascii_case("finger")) {
                continue;
            }
            let number = match label[..] {
                [_, number] => number.parse::<usize>().ok(),
                _ => None,
            }
            .ok_or_else(|| at(format!("finger label not understood: {statement}")))?;
            if !inside {
                return Err(at(format!("finger {number} outside the subcircuit")));
            }
            if !fingers.insert(number) {
                return Err(at(format!("finger {number} labelled twice")));
            }
            finger = Some(number);
            continue;
        }

        // subcircuit bounds
        if statement.starts_with('.') {
            match words[0].to_ascii_lowercase().as_str() {
                ".subckt" if cell.is_none() && words.len() > 1 => cell = Some(words[1].to_string()),
                ".ends" if inside && (words.len() == 1 || (words.len() == 2 && Some(words[1]) == cell.as_deref())) => {
                    ended = true
                }
                _ => return Err(at(format!("statement not understood: {statement}"))),
            }
            continue;
        }

        // devices
        if !inside {
            return Err(at(format!("device outside the subcircuit: {statement}")));
        }
        let element = element(&words, line, finger).map_err(at)?;
        if !names.insert(element.name.to_ascii_lowercase()) {
            return Err(at(format!("{} named twice", element.name)));
        }
        elements.push(element);
    }
    match (cell, ended) {
        (Some(cell), true) => Ok(Schematic { cell, elements }),
        (Some(cell), false) => Err(format!("subcircuit {cell} has no .ends")),
        (None, _) => Err("no .subckt".into()),
    }
}

struct Slot {
    role: String,
    device: Device,
    width: Nm,
}

fn describe(device: Device, width: Nm, length: Nm) -> String {
    format!("{} W {width} um L {length} um", device.model())
}

/// Pairs slots with devices in line order and names each difference, missing or extra device.
fn pair(place: &str, slots: &[Slot], elements: &[&Element], problems: &mut Vec<String>) {
    for (slot, element) in slots.iter().zip(elements) {
        let length = slot.device.min_length();
        let who = format!("{place}{} {}", slot.role, element.name);
        if element.device != slot.device {
            problems.push(format!(
                "{who}: model {} where the plan has {}",
                element.device.model(),
                slot.device.model()
            ));
        }
        if element.width != slot.width {
            problems.push(format!(
                "{who}: W {} um where the plan has {} um",
                element.width, slot.width
            ));
        }
        if element.length != length {
            problems.push(format!("{who}: L {} um where the plan has {length} um", element.length));
        }
    }
    for slot in slots.iter().skip(elements.len()) {
        problems.push(format!(
            "{place}{} missing, the plan has {}",
            slot.role,
            describe(slot.device, slot.width, slot.device.min_length())
        ));
    }
    for element in elements.iter().skip(slots.len()) {
        problems.push(format!(
            "{place}extra device {} (line {}), {}",
            element.name,
            element.line,
            describe(element.device, element.width, element.length)
        ));
    }
}

// Devices are paired with fingers by their `* finger k` labels, not by position in the file, so
// a lost label or a device under the wrong one is reported rather than shifting every finger after
// it. Inside a finger the nfets are its pull-down gates in line order and the pfet its pull-up.
fn repeater(fingers: &[Finger], elements: &[Element], problems: &mut Vec<String>) {
    for (k, finger) in fingers.iter().enumerate() {
        let place = format!("finger {k}: ");
        let (pullups, pulldowns): (Vec<&Element>, Vec<&Element>) = elements
            .iter()
            .filter(|e| e.finger == Some(k))
            .partition(|e| e.device.is_pmos());
        let gates: Vec<Slot> = finger
            .pulldown_widths
            .iter()
            .enumerate()
            .map(|(i, &width)| Slot {
                role: format!("pull-down gate {i}"),
                device: finger.pulldown,
                width,
            })
            .collect();
        let pullup = Slot {
            role: "pull-up".into(),
            device: finger.pullup,
            width: finger.pullup_width,
        };
        pair(&place, &gates, &pulldowns, problems);
        pair(&place, &[pullup], &pullups, problems);
    }

    // beyond the fingers
    for element in elements {
        match element.finger {
            None => problems.push(format!("{} (line {}) is in no finger", element.name, element.line)),
            Some(k) if k >= fingers.len() => problems.push(format!(
                "finger {k}: {} (line {}) is beyond the plan's {} fingers",
                element.name,
                element.line,
                fingers.len()
            )),
            Some(_) => {}
        }
    }
}

// The tie has no finger labels, so its devices pair in line order: the pull-down, the diode that
// holds the pull-up's gate low, then the pull-up. The diode is drawn as a copy of the pull-down.
fn tie(plan: &TiePlan, elements: &[Element], problems: &mut Vec<String>) {
    for element in elements.iter().filter(|e| e.finger.is_some()) {
        problems.push(format!(
            "{} (line {}) is labelled with a finger, which a tie has not",
            element.name, element.line
        ));
    }
    let slots = [
        Slot {
            role: "pull-down".into(),
            device: plan.pulldown,
            width: plan.pulldown_width,
        },
        Slot {
            role: "diode".into(),
            device: plan.pulldown,
            width: plan.pulldown_width,
        },
        Slot {
            role: "pull-up".into(),
            device: plan.pullup,
            width: plan.pullup_width,
        },
    ];
    let all: Vec<&Element> = elements.iter().collect();
    pair("", &slots, &all, problems);
}

/// Every difference between a cell's plan and its schematic text, each naming the cell.
fn compare(plan: &CellPlan, text: &str) -> Result<(), Vec<String>> {
    let cell = plan.name();
    let schematic = parse(text).map_err(|cause| vec![format!("{cell}: {cause}")])?;
    let mut problems = Vec::new();
    if schematic.cell != cell {
        problems.push(format!("the subcircuit is {}", schematic.cell));
    }
    match plan {
        CellPlan::Repeater { fingers, .. } => repeater(fingers, &schematic.elements, &mut problems),
        CellPlan::Tie { devices, .. } => tie(devices, &schematic.elements, &mut problems),
        CellPlan::Tap { .. } | CellPlan::Fill { .. } => {
            for element in &schematic.elements {
                problems.push(format!(
                    "{} (line {}) in a cell that holds no device",
                    element.name, element.line
                ));
            }
        }
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems.into_iter().map(|p| format!("{cell}: {p}")).collect())
    }
}

/// Every cell of a library file against `CELL.spice` in a schematic folder.
fn check_library(library: &Path, schematics: &Path) -> Vec<String> {
    let library = match Library::load(library) {
        Ok(library) => library,
        Err(error) => return vec![error.to_string()],
    };
    if library.cells.is_empty() {
        return vec![format!("{}: no cells", library.file)];
    }
    let mut problems = Vec::new();
    for cell in &library.cells {
        let plan = match cell {
            Ok(plan) => plan,
            Err(error) => {
                problems.push(error.to_string());
                continue;
            }
        };
        let path = schematics.join(format!("{}.spice", plan.name()));
        match std::fs::read_to_string(&path) {
            Err(error) => problems.push(format!("{}: no schematic {}: {error}", plan.name(), path.display())),
            Ok(text) => {
                if let Err(found) = compare(plan, &text) {
                    problems.extend(found.into_iter().map(|p| format!("{}: {p}", path.display())));
                }
            }
        }
    }
    problems
}

#[test]
fn library_agrees_with_its_schematics() {
    let problems = check_library(&root().join("library/cells.toml"), &root().join("schematics"));
    assert!(problems.is_empty(), "\n{}", problems.join("\n"));
}

// cases

fn case_plan() -> CellPlan {
    let library = Library::load(&root().join("tests/cases/schematic_plan.toml")).unwrap();
    library.cells[0].clone().unwrap()
}

fn case(file: &str) -> Result<(), Vec<String>> {
    let text = std::fs::read_to_string(root().join("tests/cases").join(file)).unwrap();
    compare(&case_plan(), &text)
}

#[test]
fn case_as_planned_agrees() {
    assert_eq!(case("schematic_agrees.spice"), Ok(()));
}

#[test]
fn pullup_short_of_the_plan_fails() {
    assert_eq!(
        case("schematic_short.spice").unwrap_err(),
        ["rep_case: finger 2: pull-up XP2: W 0.910 um where the plan has 0.960 um"]
    );
}

#[test]
fn pulldown_wider_than_the_plan_fails() {
    assert_eq!(
        case("schematic_wide.spice").unwrap_err(),
        ["rep_case: finger 1: pull-down gate 1 XN1b: W 0.550 um where the plan has 0.500 um"]
    );
}

#[test]
fn missing_pulldown_gate_fails() {
    assert_eq!(
        case("schematic_missing.spice").unwrap_err(),
        ["rep_case: finger 1: pull-down gate 1 missing, the plan has sky130_fd_pr__nfet_01v8 W 0.500 um L 0.150 um"]
    );
}

#[test]
fn extra_pullup_fails() {
    assert_eq!(
        case("schematic_extra.spice").unwrap_err(),
        ["rep_case: finger 0: extra device XP0b (line 6), sky130_fd_pr__pfet_01v8_lvt W 0.960 um L 0.350 um"]
    );
}

// parser and placement

fn agrees_with(edit: impl Fn(&str) -> String) -> Result<(), Vec<String>> {
    let text = std::fs::read_to_string(root().join("tests/cases/schematic_agrees.spice")).unwrap();
    compare(&case_plan(), &edit(&text))
}

#[test]
fn garbled_device_line_fails() {
    let three_nodes = agrees_with(|t| t.replace("XN2 Y A VGND VNB", "XN2 Y A VGND"));
    assert_eq!(
        three_nodes.unwrap_err(),
        ["rep_case: line 11: XN2 needs four nodes and a model ahead of its parameters"]
    );
    let loose_value = agrees_with(|t| {
        t.replace(
            "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.37",
            "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.37u",
        )
    });
    assert_eq!(
        loose_value.unwrap_err(),
        ["rep_case: line 9: XP1: w=2.37u is not a length in um"]
    );
    let multiplier = agrees_with(|t| t.replace("w=0.96 l=0.35\n* finger 1", "w=0.96 l=0.35 m=2\n* finger 1"));
    assert_eq!(
        multiplier.unwrap_err(),
        ["rep_case: line 5: XP0: parameter m not understood"]
    );
}

#[test]
fn unknown_model_fails() {
    let other_device = agrees_with(|t| {
        t.replace(
            "XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ",
            "XN2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ",
        )
    });
    assert_eq!(
        other_device.unwrap_err(),
        ["rep_case: line 11: XN2: unknown model sky130_fd_pr__nfet_g5v0d10v5"]
    );
    let other_kit = agrees_with(|t| t.replace("XN2 Y A VGND VNB sky130_fd_pr__", "XN2 Y A VGND VNB nokit__"));
    assert_eq!(
        other_kit.unwrap_err(),
        ["rep_case: line 11: XN2: unknown model nokit__nfet_01v8"]
    );
}

#[test]
fn missing_schematic_fails() {
    let problems = check_library(
        &root().join("tests/cases/schematic_plan.toml"),
        &root().join("tests/cases"),
    );
    assert_eq!(problems.len(), 1);
    assert!(problems[0].starts_with("rep_case: no schematic "), "{}", problems[0]);
    assert!(problems[0].contains("rep_case.spice"), "{}", problems[0]);
}

#[test]
fn unclosed_or_unlabelled_subcircuits_fail() {
    assert_eq!(
        agrees_with(|t| t.replace(".ends", "")).unwrap_err(),
        ["rep_case: subcircuit rep_case has no .ends"]
    );
    assert_eq!(
        agrees_with(|t| t.replace("* finger 2", "* finger 1")).unwrap_err(),
        ["rep_case: line 10: finger 1 labelled twice"]
    );
    assert_eq!(
        agrees_with(|t| t.replace("* finger 2", "* finger two")).unwrap_err(),
        ["rep_case: line 10: finger label not understood: * finger two"]
    );
    assert_eq!(
        agrees_with(|t| t.replace("rep_case A", "rep_other A")).unwrap_err(),
        ["rep_case: the subcircuit is rep_other"]
    );
}

#[test]
fn devices_beyond_the_fingers_fail() {
    let unlabelled = agrees_with(|t| t.replace("* finger 0\n", ""));
    assert_eq!(
        unlabelled.unwrap_err(),
        [
            "rep_case: finger 0: pull-down gate 0 missing, the plan has sky130_fd_pr__nfet_01v8 W 0.500 um L 0.150 um",
            "rep_case: finger 0: pull-up missing, the plan has sky130_fd_pr__pfet_01v8_lvt W 0.960 um L 0.350 um",
            "rep_case: XN0 (line 3) is in no finger",
            "rep_case: XP0 (line 4) is in no finger",
        ]
    );
    let fourth = agrees_with(|t| {
        t.replace(
            ".ends",
            "* finger 3\nXN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends",
        )
    });
    assert_eq!(
        fourth.unwrap_err(),
        ["rep_case: finger 3: XN3 (line 14) is beyond the plan's 3 fingers"]
    );
}

#[test]
fn wrong_threshold_or_length_fails() {
    let hvt = agrees_with(|t| {
        t.replace(
            "XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35",
            "XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15",
        )
    });
    assert_eq!(
        hvt.unwrap_err(),
        [
            "rep_case: finger 2: pull-up XP2: model sky130_fd_pr__pfet_01v8_hvt where the plan has sky130_fd_pr__pfet_01v8_lvt",
            "rep_case: finger 2: pull-up XP2: L 0.150 um where the plan has 0.350 um",
        ]
    );
}

fn tie_plan() -> CellPlan {
    CellPlan::Tie {
        name: "envat_tie".into(),
        devices: TiePlan {
            pulldown: Device::Nfet01v8,
            pullup: Device::Pfet01v8Hvt,
            pulldown_width: Nm(420),
            pullup_width: Nm(420),
        },
    }
}

const TIE: &str = "\
.subckt envat_tie HI LO VGND VNB VPB VPWR
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 DIODE DIODE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HI DIODE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
";

#[test]
fn tie_pairs_in_line_order() {
    assert_eq!(compare(&tie_plan(), TIE), Ok(()));
    let short = TIE.replace(
        "VPB sky130_fd_pr__pfet_01v8_hvt w=0.42",
        "VPB sky130_fd_pr__pfet_01v8_hvt w=0.37",
    );
    assert_eq!(
        compare(&tie_plan(), &short).unwrap_err(),
        ["envat_tie: pull-up XP0: W 0.370 um where the plan has 0.420 um"]
    );
    let no_diode = TIE.replace("XN1 DIODE DIODE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "");
    assert_eq!(
        compare(&tie_plan(), &no_diode).unwrap_err(),
        [
            "envat_tie: diode XP0: model sky130_fd_pr__pfet_01v8_hvt where the plan has sky130_fd_pr__nfet_01v8",
            "envat_tie: pull-up missing, the plan has sky130_fd_pr__pfet_01v8_hvt W 0.420 um L 0.150 um",
        ]
    );
}

#[test]
fn tap_and_fill_hold_no_device() {
    let tap = CellPlan::Tap {
        name: "envat_tap".into(),
    };
    assert_eq!(compare(&tap, ".subckt envat_tap VGND VPWR\n.ends\n"), Ok(()));
    let with_device =
        ".subckt envat_tap VGND VPWR\nXN0 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n";
    assert_eq!(
        compare(&tap, with_device).unwrap_err(),
        ["envat_tap: XN0 (line 2) in a cell that holds no device"]
    );
    let fill = CellPlan::Fill {
        name: "envat_fill_1".into(),
        sites: 1,
    };
    assert_eq!(
        compare(&fill, "* no subcircuit\n").unwrap_err(),
        ["envat_fill_1: no .subckt"]
    );
}
