use std::path::Path;

use cells::{CellPlan, Library};
use layout::Layout;
use tech::{rule, Layer, Rect};

fn build(case: &str) -> Layout {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(case);
    let library = Library::load(&path).unwrap();
    let plan: &CellPlan = library.cells[0].as_ref().unwrap();
    cells::build(&library.file, plan).unwrap().0
}

fn gates_over(layout: &Layout, strip: &Rect) -> usize {
    layout
        .shapes_on(Layer::Poly)
        .filter(|p| p.rect.overlaps(strip) && p.rect.height() > strip.height())
        .count()
}

#[test]
fn finger_of_two_pulldown_gates() {
    let layout = build("two_gate_pulldown.toml");
    let diff: Vec<Rect> = layout.shapes_on(Layer::Diff).map(|s| s.rect).collect();
    let lower_pulldown = diff.iter().find(|r| r.y1.0 == 885).unwrap();
    let lower_pullup = diff.iter().find(|r| r.y0.0 == 1485).unwrap();
    // two fingers in the lower half row
    assert_eq!(gates_over(&layout, lower_pulldown), 4);
    assert_eq!(gates_over(&layout, lower_pullup), 8);
}

#[test]
fn hvtp_keeps_lvtn_9_from_lvtn_in_svtup() {
    let layout = build("svtup.toml");
    let lvtn: Vec<Rect> = layout.shapes_on(Layer::Lvtn).map(|s| s.rect).collect();
    let hvtp: Vec<Rect> = layout.shapes_on(Layer::Hvtp).map(|s| s.rect).collect();
    assert!(!lvtn.is_empty() && !hvtp.is_empty());
    for h in &hvtp {
        for l in &lvtn {
            assert!(h.distance(l) >= rule::LVTN_2, "hvtp {h} and lvtn {l}");
        }
    }
    // the pull-up starts lvtn.9 above the low-Vt pull-down
    let pullup = layout
        .shapes_on(Layer::Diff)
        .map(|s| s.rect)
        .find(|r| r.y0.0 > 1000 && r.y1.0 < 2720)
        .unwrap();
    assert_eq!(pullup.y0.0, 885 + rule::LVTN_9.0);
}

#[test]
fn lvtn_stays_inside_the_outer_edges() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../library/cells.toml");
    let library = Library::load(&path).unwrap();
    let plan = library
        .cells
        .iter()
        .flatten()
        .find(|p| p.name() == "rep_lvt_x8")
        .unwrap();
    let layout = cells::build(&library.file, plan).unwrap().0;
    let outline = layout.outline();
    for lvtn in layout.shapes_on(Layer::Lvtn) {
        assert!(lvtn.rect.y0.0 >= 190 && lvtn.rect.y1.0 <= outline.y1.0 - 190, "{}", lvtn.rect);
        assert!(lvtn.rect.x0.0 >= 380 && lvtn.rect.x1.0 <= outline.x1.0 - 380, "{}", lvtn.rect);
    }
}

fn library_cell(name: &str) -> Layout {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../library/cells.toml");
    let library = Library::load(&path).unwrap();
    let plan = library.cells.iter().flatten().find(|p| p.name() == name).unwrap();
    cells::build(&library.file, plan).unwrap().0
}

#[test]
fn tie_gates_sit_on_no_rail() {
    let layout = library_cell("envat_tie");
    let mut nets: Vec<&str> = layout
        .shapes_on(Layer::Poly)
        .map(|s| s.net.as_deref().unwrap_or("-"))
        .collect();
    nets.sort();
    nets.dedup();
    assert_eq!(nets, ["DIODE", "HI"]);
    let pins: Vec<&str> = layout.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]);
    assert_eq!(layout.width.0, 3 * 460);
}

#[test]
fn fills_hold_no_device() {
    for (name, sites) in [("envat_fill_1", 1), ("envat_fill_2", 2), ("envat_fill_4", 4)] {
        let layout = library_cell(name);
        assert_eq!(layout.width.0, sites * 460, "{name}");
        for layer in [Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon] {
            assert_eq!(layout.shapes_on(layer).count(), 0, "{name} {layer:?}");
        }
        for layer in [Layer::Nwell, Layer::Nsdm, Layer::Psdm] {
            assert!(layout.shapes_on(layer).all(|s| s.rect.x0.0 <= 0 && s.rect.x1 >= layout.width), "{name} {layer:?}");
        }
    }
}
