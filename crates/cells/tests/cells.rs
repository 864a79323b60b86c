use std::path::Path;

use cells::library::Half;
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
    let band = diff.iter().find(|r| r.y0.0 < 2720 && r.y1.0 > 2720).unwrap();
    // two fingers in the lower half row, and 4 x 3.72 um pooled into seven band gates
    assert_eq!(gates_over(&layout, lower_pulldown), 4);
    assert_eq!(gates_over(&layout, band), 7);
}

// Figures from the kit's rules for nfet_01v8_lvt gates of 0.50 um (0.385 to 0.885 um) under a band
// of pfet_01v8_hvt gates: lvtn ends lvtn.4b (0.18) above the pull-down, hvtp keeps lvtn.9 (0.38)
// from it, and the band starts hvtp.3 (0.18) inside the hvtp, at 0.885 + 0.74 = 1.625 um. Its
// mirror about y = 2.72 um ends it at 3.815 um, so four fingers of 2.19 um fill four band gates.
#[test]
fn svtup_implants_lie_on_the_kit_rules() {
    let layout = build("svtup.toml");
    let rects = |layer| {
        let mut all: Vec<(i64, i64)> = layout.shapes_on(layer).map(|s| (s.rect.y0.0, s.rect.y1.0)).collect();
        all.sort();
        all
    };
    assert_eq!(rects(Layer::Lvtn), [(190, 1065), (4375, 5250)]);
    assert_eq!(rects(Layer::Hvtp), [(1445, 3995)]);
    let pullups: Vec<(i64, i64)> = rects(Layer::Diff).into_iter().filter(|r| r.0 > 1000 && r.1 < 4440).collect();
    assert_eq!(pullups, [(1625, 3815)]);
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

fn plans(file: &str) -> (String, Vec<CellPlan>) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(file);
    let library = Library::load(&path).unwrap();
    let plans = library.cells.iter().map(|c| c.clone().unwrap()).collect();
    (library.file, plans)
}

/// The template's width rule, apart from the generator's placement: 0.46 um, the gates of the
/// widest strip at their pitches, one site where two flavours meet in the band or a half site where
/// they meet in a pull-down strip, and 0.46 um, rounded up to sites.
fn sites_by_rule(plan: &CellPlan) -> i64 {
    let CellPlan::Repeater { fingers, band, .. } = plan else { panic!() };
    let bands = cells::repeater::band(fingers, band).unwrap();
    let band_nm: i64 = 920
        + bands.iter().map(|b| b.gates as i64 * b.pullup.contacted_pitch().0).sum::<i64>()
        + 460 * (bands.len() as i64 - 1);
    let mut widest = band_nm;
    for half in [Half::Lower, Half::Upper] {
        let members: Vec<_> = fingers.iter().filter(|f| f.half == half).collect();
        let gates: i64 = members.iter().map(|f| f.pulldown_widths.len() as i64).sum();
        let junctions = members.windows(2).filter(|w| w[0].flavour != w[1].flavour).count() as i64;
        widest = widest.max(920 + gates * 460 + junctions * 230);
    }
    (widest + 459) / 460
}

// every repeater of the library and of the plans still to come, drawn at the rule's width and no
// wider in the band than in two strips
#[test]
fn band_is_never_wider_than_two_strips() {
    let mut repeaters = 0;
    for file in ["library/cells.toml", "tests/cases/planned_cells.toml"] {
        let (name_of_file, plans) = plans(file);
        for plan in &plans {
            if let CellPlan::Repeater { name, fingers, band, band_gap } = plan {
                let widths = cells::repeater::widths(fingers, band, *band_gap).unwrap();
                assert!(widths.band <= widths.strips, "{name}: {widths:?}");
                let built = cells::build(&name_of_file, plan).unwrap().0;
                assert_eq!(built.width.0, sites_by_rule(plan) * 460, "{name}");
                assert_eq!(widths.band * 460, built.width.0, "{name}");
                repeaters += 1;
            }
        }
    }
    assert_eq!(repeaters, 10);
}

// ten pfet_01v8_hvt gates of 2.37 um at 0.46 um against fifteen of 0.79 um in each half row, and
// six pfet_01v8_lvt gates of 2.40 um at 0.69 um against ten of 0.72 um
#[test]
fn widths_of_the_first_repeaters() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../library/cells.toml");
    let library = Library::load(&path).unwrap();
    let widths = |name: &str| {
        let plan = library.cells.iter().flatten().find(|p| p.name() == name).unwrap();
        let CellPlan::Repeater { fingers, band, .. } = plan else { panic!("{name}") };
        let bands = cells::repeater::band(fingers, band).unwrap();
        let gates: Vec<(usize, i64)> = bands.iter().map(|b| (b.gates, b.width.0)).collect();
        let sites = cells::repeater::widths(fingers, band, None).unwrap();
        (gates, sites.band, sites.strips)
    };
    assert_eq!(widths("rep_hvt_x8"), (vec![(10, 2370)], 12, 17));
    assert_eq!(widths("rep_lvt_x8"), (vec![(6, 2400)], 11, 17));
}

// the stacked DRC case keeps its one-site overlap whatever width rep_lvt_x8 has
#[test]
fn stacked_case_overlaps_by_one_site() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let plan = cells::array::ArrayPlan::load(&root.join("tests/cases/stack_lvt_x8.toml")).unwrap();
    let width = |name: &str| library_cell(name).width;
    let spans: Vec<(i64, i64)> = plan
        .rows
        .iter()
        .map(|(x, cells)| {
            let before: i64 = cells.iter().take_while(|c| *c != "rep_lvt_x8").map(|c| width(c).0).sum();
            let start = x.0 + before;
            (start, start + width("rep_lvt_x8").0)
        })
        .collect();
    assert_eq!(spans.len(), 2);
    assert_eq!(spans[0].1 - spans[1].0, 460, "{spans:?}");
}

// met2 belongs to the block: a cell's met2 over its VPWR rail would meet the via stack of a power
// strap above that rail
#[test]
fn row_cells_are_wired_on_li1_and_met1() {
    let (file, plans) = plans("library/cells.toml");
    for plan in &plans {
        let layout = cells::build(&file, plan).unwrap().0;
        for layer in [Layer::Via, Layer::Met2] {
            assert_eq!(layout.shapes_on(layer).count(), 0, "{} {layer:?}", plan.name());
        }
    }
}

// licons of the lower pull-down strips, by net: rep_hvt_x8 and rep_lvt_x8 have room in their width
// for three columns in each source contact between two gates, five gates giving 1 + 3 + 3 on VGND
// and one column in each drain, 1 + 1 + 1 on Y; rep_svtdn_x8, eight sites wide, keeps one column in
// each of its six contacts
#[test]
fn shared_pulldown_sources_take_three_columns_where_the_width_allows() {
    let count = |name: &str, net: &str| {
        library_cell(name)
            .shapes_on(Layer::Licon)
            .filter(|s| s.rect.y1.0 <= 885 && s.net.as_deref() == Some(net))
            .count()
    };
    for name in ["rep_hvt_x8", "rep_lvt_x8"] {
        assert_eq!((count(name, "VGND"), count(name, "Y")), (7, 3), "{name}");
    }
    assert_eq!((count("rep_svtdn_x8", "VGND"), count("rep_svtdn_x8", "Y")), (3, 3));
}

// Y is tied in each half row on its own, so that each band drain column is joined to Y in both
// halves by a shape of its own half row, and not only through its own li1 from the other end
#[test]
fn band_drain_columns_are_joined_in_both_halves() {
    for name in ["rep_hvt_x8", "rep_lvt_x8"] {
        let layout = library_cell(name);
        let y: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|s| matches!(s.layer, Layer::Li1 | Layer::Mcon) && s.net.as_deref() == Some("Y"))
            .map(|s| s.rect)
            .collect();
        let columns: Vec<Rect> = y.iter().copied().filter(|r| r.y0.0 < 2720 && r.y1.0 > 2720).collect();
        assert!(!columns.is_empty(), "{name}");
        for column in &columns {
            for lower in [true, false] {
                let joined = y.iter().any(|r| {
                    r != column && r.overlaps(column) && (r.y1.0 <= 2720 || r.y0.0 >= 2720) && (r.y1.0 <= 2720) == lower
                });
                assert!(joined, "{name}: column {column} is not joined in its {} half", if lower { "lower" } else { "upper" });
            }
        }
    }
}
