use std::path::Path;

use std::collections::{BTreeMap, BTreeSet};

use cells::library::Half;
use cells::template::{HEIGHT, LVTN_EDGE_INSET, LVTN_SIDE_INSET, MIDDLE, PULLDOWN_TOP, SITE_WIDTH};
use cells::{CellPlan, Library};
use layout::Layout;
use tech::{rule, Layer, Nm, Rect};

fn build(case: &str) -> Layout {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(case);
    let library = Library::load(&path).unwrap();
    let plan: &CellPlan = library.cells[0].as_ref().unwrap();
    cells::build(&library.file, plan).unwrap().layout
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
    let lower_pulldown = diff.iter().find(|r| r.y1 == PULLDOWN_TOP).unwrap();
    let band = diff.iter().find(|r| r.y0 < MIDDLE && r.y1 > MIDDLE).unwrap();
    // 4 x 3.72 um of pull-up in seven band gates
    assert_eq!(gates_over(&layout, lower_pulldown), 4);
    assert_eq!(gates_over(&layout, band), 7);
}

// lvtn ends lvtn.4b (0.18) over the 0.885 um pull-down top, hvtp keeps lvtn.9 (0.38) from it, and
// the band starts hvtp.3 (0.18) inside hvtp, at 1.625 um, and ends at its mirror, 3.815 um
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
    let layout = cells::build(&library.file, plan).unwrap().layout;
    let outline = layout.outline();
    for lvtn in layout.shapes_on(Layer::Lvtn) {
        assert!(lvtn.rect.y0 >= LVTN_EDGE_INSET && lvtn.rect.y1 <= outline.y1 - LVTN_EDGE_INSET, "{}", lvtn.rect);
        assert!(lvtn.rect.x0 >= LVTN_SIDE_INSET && lvtn.rect.x1 <= outline.x1 - LVTN_SIDE_INSET, "{}", lvtn.rect);
    }
}

fn library_cell(name: &str) -> Layout {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../library/cells.toml");
    let library = Library::load(&path).unwrap();
    let plan = library.cells.iter().flatten().find(|p| p.name() == name).unwrap();
    cells::build(&library.file, plan).unwrap().layout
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
    assert_eq!(layout.width, SITE_WIDTH * 3);
}

#[test]
fn fills_hold_no_device() {
    for (name, sites) in [("envat_fill_1", 1), ("envat_fill_2", 2), ("envat_fill_4", 4)] {
        let layout = library_cell(name);
        assert_eq!(layout.width, SITE_WIDTH * sites, "{name}");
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

// band gates of every repeater as (gates, width, pitch) in nm, from the pull-ups of the report
// Pull-up sizing (the library's chosen on rc extractions, the planned cells' from the first sizing)
// over the band's 2.47 um, or 2.19 um over nfet_01v8_lvt with pfet_01v8_hvt, each share taken to
// the 5 nm grid: rep_svtup_x8 pools 36.1 um into 17 gates of 2.1235 um, rep_lvt_x8 14.8 um into
// six of 2.4667 um
const BAND_GATES: [(&str, &[(usize, i64, i64)]); 10] = [
    ("rep_hvt_x8", &[(10, 2370, 460)]),
    ("rep_lvt_x8", &[(6, 2465, 690)]),
    ("rep_mix30_x8", &[(2, 2220, 690), (7, 2370, 460)]),
    ("rep_svtup_x8", &[(17, 2125, 460)]),
    ("rep_svtdn_x8", &[(4, 2375, 690)]),
    ("rep_spn_x8", &[(4, 2400, 690)]),
    ("rep_mix50_x8", &[(3, 2400, 690), (5, 2370, 460)]),
    ("rep_lvt_x16", &[(12, 2400, 690)]),
    ("rep_hvt_x16", &[(20, 2370, 460)]),
    ("rep_mix30_x16", &[(4, 2160, 690), (14, 2370, 460)]),
];

fn band_gates(name: &str) -> &'static [(usize, i64, i64)] {
    BAND_GATES.iter().find(|(cell, _)| *cell == name).unwrap_or_else(|| panic!("{name} has no row in BAND_GATES")).1
}

/// Band runs as drawn, left to right: the gates over each band diffusion and its height.
fn drawn_band(layout: &Layout) -> Vec<(usize, i64)> {
    let mut runs: Vec<Rect> = layout
        .shapes_on(Layer::Diff)
        .map(|s| s.rect)
        .filter(|r| r.y0 < MIDDLE && r.y1 > MIDDLE)
        .collect();
    runs.sort_by_key(|r| r.x0);
    runs.iter()
        .map(|r| (gates_over(layout, r), r.height().0))
        .filter(|&(gates, _)| gates > 0)
        .collect()
}

/// The template's width rule, apart from the generator: 0.46 um, the band gates or the widest
/// strip's gates at their pitches, a site where two flavours meet in the band or half a site in a
/// strip, and 0.46 um, rounded up to sites.
fn sites_by_rule(plan: &CellPlan) -> i64 {
    let CellPlan::Repeater { name, fingers, .. } = plan else { panic!() };
    let band = band_gates(name);
    let band_nm: i64 = 920 + band.iter().map(|&(gates, _, pitch)| gates as i64 * pitch).sum::<i64>() + 460 * (band.len() as i64 - 1);
    let mut widest = band_nm;
    for half in [Half::Lower, Half::Upper] {
        let members: Vec<_> = fingers.iter().filter(|f| f.half == half).collect();
        let gates: i64 = members.iter().map(|f| f.pulldown_widths.len() as i64).sum();
        let junctions = members.windows(2).filter(|w| w[0].flavour != w[1].flavour).count() as i64;
        widest = widest.max(920 + gates * 460 + junctions * 230);
    }
    (widest + 459) / 460
}

// every repeater of the library and of the plans still to come: drawn with the band gates of the
// table, at the rule's width, and no wider in the band than in two strips
#[test]
fn band_is_never_wider_than_two_strips() {
    let mut repeaters = BTreeSet::new();
    for file in ["library/cells.toml", "tests/cases/planned_cells.toml"] {
        let (name_of_file, plans) = plans(file);
        for plan in &plans {
            if let CellPlan::Repeater { name, fingers, band, band_gap } = plan {
                let widths = cells::repeater::widths(fingers, band, *band_gap).unwrap();
                assert!(widths.band <= widths.strips, "{name}: {widths:?}");
                let built = cells::build(&name_of_file, plan).unwrap().layout;
                let expected: Vec<(usize, i64)> = band_gates(name).iter().map(|&(gates, width, _)| (gates, width)).collect();
                assert_eq!(drawn_band(&built), expected, "{name}");
                assert_eq!(built.width, SITE_WIDTH * sites_by_rule(plan), "{name}");
                assert_eq!(SITE_WIDTH * widths.band, built.width, "{name}");
                repeaters.insert(name.clone());
            }
        }
    }
    let table: BTreeSet<String> = BAND_GATES.iter().map(|(name, _)| name.to_string()).collect();
    assert_eq!(repeaters, table);
}

// band gates against fifteen of 0.79 um and ten of 0.72 um in each half row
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
    assert_eq!(widths("rep_lvt_x8"), (vec![(6, 2465)], 11, 17));
}

// one site of overlap whatever the width of rep_lvt_x8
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
    assert_eq!(spans[0].1 - spans[1].0, SITE_WIDTH.0, "{spans:?}");
}

fn stack(xs: [i64; 2]) -> Result<Layout, cells::CellError> {
    let leaves: BTreeMap<String, Layout> =
        ["envat_tap", "rep_lvt_x8"].into_iter().map(|name| (name.to_string(), library_cell(name))).collect();
    let plan = cells::array::ArrayPlan {
        file: "stack.toml".into(),
        name: "stack".into(),
        rows: xs
            .iter()
            .map(|&x| (Nm(x), vec!["envat_tap".to_string(), "rep_lvt_x8".to_string()]))
            .collect(),
    };
    cells::array::build(&plan, &leaves)
}

// whichever row lies to the left, each supply's strap crosses every rail of its net within the
// 4.60 to 5.52 um that both rows cover, with a via on each rail
#[test]
fn stack_straps_join_every_rail() {
    for xs in [[0, 4600], [4600, 0]] {
        let layout = stack(xs).unwrap();
        let mut straps = Vec::new();
        for (net, centres) in [("VGND", &[0, 5440, 10880][..]), ("VPWR", &[2720, 8160][..])] {
            let pin = layout.pins.iter().find(|p| p.name == net).unwrap();
            let on = |layer: Layer| pin.ports.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| *r);
            let rails: Vec<Rect> = on(Layer::Met1).collect();
            assert_eq!(rails.iter().map(|r| r.centre().y.0).collect::<Vec<_>>(), centres, "{xs:?} {net}");
            let [strap] = on(Layer::Met2).collect::<Vec<_>>()[..] else { panic!("{xs:?} {net}: one met2 port") };
            assert!(layout.shapes_on(Layer::Met2).any(|s| s.rect == strap && s.net.as_deref() == Some(net)));
            assert!(layout.labels.iter().any(|l| l.layer == Layer::Met2 && l.text == net && l.rect == strap));
            assert!(strap.x0 >= Nm(4600) && strap.x1 <= Nm(5520), "{xs:?} {net}: strap {strap}");

            let vias: Vec<Rect> = layout
                .shapes_on(Layer::Via)
                .filter(|s| s.net.as_deref() == Some(net))
                .map(|s| s.rect)
                .collect();
            assert_eq!(vias.len(), rails.len(), "{xs:?} {net}");
            for rail in &rails {
                let on_rail: Vec<&Rect> = vias.iter().filter(|v| v.overlaps(rail)).collect();
                let [via] = on_rail[..] else { panic!("{xs:?} {net}: rail {rail} has {} vias", on_rail.len()) };
                assert_eq!((via.width(), via.height()), (rule::VIA_1A, rule::VIA_1A));
                assert!(rail.encloses(&via.inflate(rule::VIA_5A)), "{xs:?} {net}: via {via} on rail {rail}");
                assert!(strap.encloses(&via.inflate(rule::MET2_5)), "{xs:?} {net}: via {via} in strap {strap}");
            }
            straps.push(strap);
        }
        let (gap, _) = straps[0].gaps(&straps[1]);
        assert!(gap >= rule::MET2_2, "{xs:?}: straps {} and {} are {gap} apart", straps[0], straps[1]);
        assert_eq!(layout.shapes_on(Layer::Met2).count(), 2);
        assert_eq!(layout.shapes_on(Layer::Via).count(), 5);
    }
}

// abutting rows share no x, and one site of overlap holds a single strap
#[test]
fn stack_without_room_for_straps_is_refused() {
    for (xs, cause) in [
        ([0, 5520], "the rows share no x where a met2 strap can cross every VGND rail"),
        ([5520, 0], "the rows share no x where a met2 strap can cross every VGND rail"),
        ([0, 5060], "the rows share too little x for a VGND and a VPWR strap 0.140 um apart on met2"),
    ] {
        let err = stack(xs).err().unwrap_or_else(|| panic!("{xs:?} built"));
        assert_eq!(err.to_string(), format!("stack.toml: stack: {cause}"), "{xs:?}");
    }
}

// a cell's met2 over VPWR would meet a power strap's via stack
#[test]
fn row_cells_are_wired_on_li1_and_met1() {
    let (file, plans) = plans("library/cells.toml");
    for plan in &plans {
        let layout = cells::build(&file, plan).unwrap().layout;
        for layer in [Layer::Via, Layer::Met2] {
            assert_eq!(layout.shapes_on(layer).count(), 0, "{} {layer:?}", plan.name());
        }
    }
}

// distinct licons by net: pull-down VGND and Y, band VPWR and Y, and poly A. A shared pull-down
// contact holds three columns on VGND and one on Y, and one at each end of a strip, where the
// cell's width allows, so five gates give 1 + 3 + 3 and 1 + 1 + 1 in each half row; rep_svtdn_x8
// keeps one column in each contact. A band column holds 7 licons at 2.37, 2.375 and 2.465 um, 6 at
// 2.22 and 2.125 um, and columns alternate VPWR and Y from VPWR at each end of a run.
const LICONS: [(&str, [usize; 5]); 5] = [
    ("rep_hvt_x8", [14, 6, 6 * 7, 5 * 7, 8]),
    ("rep_lvt_x8", [14, 6, 4 * 7, 3 * 7, 4]),
    ("rep_mix30_x8", [14, 6, 2 * 6 + 4 * 7, 6 + 4 * 7, 8]),
    ("rep_svtup_x8", [14, 6, 9 * 6, 9 * 6, 16]),
    ("rep_svtdn_x8", [6, 6, 3 * 7, 2 * 7, 2]),
];

#[test]
fn licons_by_net_of_every_repeater() {
    for (name, expected) in LICONS {
        let layout = library_cell(name);
        let mut places = BTreeSet::new();
        let mut counts = [0; 5];
        for licon in layout.shapes_on(Layer::Licon) {
            if !places.insert((licon.rect.x0, licon.rect.y0)) {
                continue;
            }
            let pulldown = licon.rect.y1 <= PULLDOWN_TOP || licon.rect.y0 >= HEIGHT - PULLDOWN_TOP;
            let slot = match (licon.net.as_deref(), pulldown) {
                (Some("VGND"), true) => 0,
                (Some("Y"), true) => 1,
                (Some("VPWR"), false) => 2,
                (Some("Y"), false) => 3,
                (Some("A"), false) => 4,
                (net, _) => panic!("{name}: licon {} of net {net:?}", licon.rect),
            };
            counts[slot] += 1;
        }
        assert_eq!(counts, expected, "{name}");
    }
}

// each band drain column meets Y in both half rows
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
        let columns: Vec<Rect> = y.iter().copied().filter(|r| r.y0 < MIDDLE && r.y1 > MIDDLE).collect();
        assert!(!columns.is_empty(), "{name}");
        for column in &columns {
            for lower in [true, false] {
                let joined = y.iter().any(|r| {
                    r != column && r.overlaps(column) && (r.y1 <= MIDDLE || r.y0 >= MIDDLE) && (r.y1 <= MIDDLE) == lower
                });
                assert!(joined, "{name}: column {column} is not joined in its {} half", if lower { "lower" } else { "upper" });
            }
        }
    }
}

