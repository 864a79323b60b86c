use std::path::Path;

use cells::{CellPlan, Library};
use layout::Layout;
use tech::{Layer, Rect};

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

// Figures from the kit's rules for nfet_01v8_lvt gates of 0.50 um (0.385 to 0.885 um) under
// pfet_01v8_hvt gates of 0.67 um: lvtn ends lvtn.4b (0.18) above the pull-down, hvtp keeps lvtn.9
// (0.38) from it, and the pull-up starts hvtp.3 (0.18) inside the hvtp, at 0.885 + 0.74 = 1.625 um.
// hvtp ends 0.18 above the pull-up at 2.475 um. The upper half mirrors this about y = 2.72 um, and
// the two hvtp pieces stay apart, 0.49 um being more than hvtp.2.
#[test]
fn svtup_implants_lie_on_the_kit_rules() {
    let layout = build("svtup.toml");
    let rects = |layer| {
        let mut all: Vec<(i64, i64)> = layout.shapes_on(layer).map(|s| (s.rect.y0.0, s.rect.y1.0)).collect();
        all.sort();
        all
    };
    assert_eq!(rects(Layer::Lvtn), [(190, 1065), (4375, 5250)]);
    assert_eq!(rects(Layer::Hvtp), [(1445, 2475), (2965, 3995)]);
    let pullups: Vec<(i64, i64)> = rects(Layer::Diff).into_iter().filter(|r| r.0 > 1000 && r.1 < 4440).collect();
    assert_eq!(pullups, [(1625, 2295), (3145, 3815)]);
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
