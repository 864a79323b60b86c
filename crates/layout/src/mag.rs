use std::fmt::Write as _;
use std::path::Path;

use tech::{rule, Layer, Nm, Rect};

use crate::write::{write_atomic, Cause, WriteError};
use crate::{Direction, Layout, MacroClass, PinUse};

/// The length of one unit of a sky130A .mag under `magscale 1 2`.
const UNIT: Nm = Nm(5);

/// A fixed timestamp keeps the bytes of a .mag the same from build to build. Magic asks for a cell
/// of timestamp 0 to be saved again, so the least other value is used.
const TIMESTAMP: u32 = 1;

/// Magic's via1 contact is the cut and this border, from which its GDS output cuts one via again.
const VIA1_BORDER: Nm = Nm(55);

/// Magic's tile types for the sky130A technology, in the order they are painted when a .mag is
/// read. A contact is painted after both of its residues, so it replaces them where they overlap.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Tile {
    Nwell,
    Pwell,
    Ndiff,
    Pdiff,
    Psubdiff,
    Nsubdiff,
    Poly,
    Nmos,
    Nmoslvt,
    Pmos,
    Pmoshvt,
    Pmoslvt,
    Locali,
    Ndiffc,
    Pdiffc,
    Psubdiffcont,
    Nsubdiffcont,
    Polycont,
    Metal1,
    Viali,
    Metal2,
    Via1,
}

impl Tile {
    fn name(self) -> &'static str {
        match self {
            Tile::Nwell => "nwell",
            Tile::Pwell => "pwell",
            Tile::Ndiff => "ndiff",
            Tile::Pdiff => "pdiff",
            Tile::Psubdiff => "psubdiff",
            Tile::Nsubdiff => "nsubdiff",
            Tile::Poly => "poly",
            Tile::Nmos => "nmos",
            Tile::Nmoslvt => "nmoslvt",
            Tile::Pmos => "pmos",
            Tile::Pmoshvt => "pmoshvt",
            Tile::Pmoslvt => "pmoslvt",
            Tile::Locali => "locali",
            Tile::Ndiffc => "ndiffc",
            Tile::Pdiffc => "pdiffc",
            Tile::Psubdiffcont => "psubdiffcont",
            Tile::Nsubdiffcont => "nsubdiffcont",
            Tile::Polycont => "polycont",
            Tile::Metal1 => "metal1",
            Tile::Viali => "viali",
            Tile::Metal2 => "metal2",
            Tile::Via1 => "via1",
        }
    }
}

/// Implants and npc, which Magic grows again from the devices and contacts on GDS output, and
/// areaid.sc, which it writes only from its standard-cell device types. The drawn rectangles go in
/// as mask hints, which Magic adds to what it grows, so a .mag keeps these layers of the GDS.
const HINTS: [(Layer, &str); 6] = [
    (Layer::Nsdm, "NSDM"),
    (Layer::Psdm, "PSDM"),
    (Layer::Lvtn, "LVTN"),
    (Layer::Hvtp, "HVTP"),
    (Layer::Npc, "NPC"),
    (Layer::AreaidSc, "STDCELL"),
];

#[derive(Copy, Clone, PartialEq, Eq)]
enum Polarity {
    N,
    P,
}

/// The text of the cell's .mag, or the first reason why Magic would not read it as the same cell.
pub fn mag_text(layout: &Layout) -> Result<String, String> {
    if let Some(instance) = layout.instances.first() {
        return Err(format!(
            "instance {} of {}: a .mag is written for flat cells only",
            instance.name, instance.cell
        ));
    }
    if let Some(pin) = layout.pins.iter().find(|pin| !layout.labels.iter().any(|l| l.text == pin.name)) {
        return Err(format!("pin {} has no label to carry its port", pin.name));
    }
    let tiles = tiles(layout)?;

    let mut text = format!("magic\ntech sky130A\nmagscale 1 2\ntimestamp {TIMESTAMP}\n");
    let mut order: Vec<Tile> = tiles.iter().map(|(tile, _)| *tile).collect();
    order.sort();
    order.dedup();
    for tile in order {
        writeln!(text, "<< {} >>", tile.name()).unwrap();
        for (_, rect) in tiles.iter().filter(|(t, _)| *t == tile) {
            writeln!(text, "rect {}", units(rect)?).unwrap();
        }
    }

    if !layout.labels.is_empty() {
        text.push_str("<< labels >>\n");
    }
    for label in &layout.labels {
        let tile = match label.layer {
            Layer::Li1 => Tile::Locali,
            Layer::Met1 => Tile::Metal1,
            Layer::Met2 => Tile::Metal2,
            Layer::Nwell => Tile::Nwell,
            Layer::Pwell => Tile::Pwell,
            other => return Err(format!("label {} is on {other}, which carries no port", label.text)),
        };
        writeln!(
            text,
            "flabel {} s {} 0 FreeSans 200 0 0 0 {}",
            tile.name(),
            units(&label.rect)?,
            label.text
        )
        .unwrap();
        if let Some(index) = layout.pins.iter().position(|pin| pin.name == label.text) {
            let pin = &layout.pins[index];
            let use_ = match pin.use_ {
                PinUse::Signal => "signal",
                PinUse::Power => "power",
                PinUse::Ground => "ground",
            };
            let direction = match pin.direction {
                Direction::Input => "input",
                Direction::Output => "output",
                Direction::Inout => "bidirectional",
            };
            let shape = if pin.abutment { " abutment" } else { "" };
            writeln!(text, "port {} nsew {use_} {direction}{shape}", index + 1).unwrap();
        }
    }

    text.push_str("<< properties >>\n");
    // Magic writes prBoundary from FIXED_BBOX, so only a cell that draws one states it
    if layout.shapes_on(Layer::PrBoundary).next().is_some() {
        writeln!(text, "string FIXED_BBOX {}", units(&layout.outline())?).unwrap();
    }
    match layout.class {
        MacroClass::Core => {
            text.push_str("string LEFclass CORE\n");
            writeln!(text, "string LEFsite {}", layout.site).unwrap();
        }
        MacroClass::Block => text.push_str("string LEFclass BLOCK\n"),
    }
    text.push_str("string LEFsymmetry X Y\n");
    for (layer, name) in HINTS {
        let rects: Vec<String> = layout
            .shapes_on(layer)
            .map(|shape| units(&shape.rect))
            .collect::<Result<_, _>>()?;
        if !rects.is_empty() {
            writeln!(text, "string MASKHINTS_{name} {}", rects.join(" ")).unwrap();
        }
    }
    text.push_str("<< end >>\n");
    Ok(text)
}

pub fn write_mag(path: impl AsRef<Path>, layout: &Layout) -> Result<(), WriteError> {
    let path = path.as_ref();
    let text = mag_text(layout)
        .map_err(|problem| WriteError::new(path, &layout.name, Cause::Layout(problem)))?;
    write_atomic(path, text.as_bytes())
        .map_err(|error| WriteError::new(path, &layout.name, Cause::Io(error)))
}

/// Every drawn shape as Magic tiles: wells, diffusion by its select implant, gates by polarity
/// and threshold implant, contacts by what lies under them, and the metals.
fn tiles(layout: &Layout) -> Result<Vec<(Tile, Rect)>, String> {
    let on = |layer: Layer| -> Vec<Rect> { layout.shapes_on(layer).map(|s| s.rect).collect() };
    let nsdm = on(Layer::Nsdm);
    let psdm = on(Layer::Psdm);
    let lvtn = on(Layer::Lvtn);
    let hvtp = on(Layer::Hvtp);
    let polarity = |what: &str, rect: &Rect| match (covered(rect, &nsdm), covered(rect, &psdm)) {
        (true, false) => Ok(Polarity::N),
        (false, true) => Ok(Polarity::P),
        _ => Err(format!("{what} at {rect} is not wholly under one of nsdm and psdm")),
    };

    let mut tiles = Vec::new();
    let mut diffusion = Vec::new();
    let mut taps = Vec::new();
    for shape in &layout.shapes {
        let rect = shape.rect;
        let tile = match shape.layer {
            Layer::Nwell => Tile::Nwell,
            Layer::Pwell => Tile::Pwell,
            Layer::Diff => {
                let kind = polarity("diffusion", &rect)?;
                diffusion.push((kind, rect));
                if kind == Polarity::N { Tile::Ndiff } else { Tile::Pdiff }
            }
            Layer::Tap => {
                let kind = polarity("tap", &rect)?;
                taps.push((kind, rect));
                if kind == Polarity::N { Tile::Nsubdiff } else { Tile::Psubdiff }
            }
            Layer::Poly => Tile::Poly,
            Layer::Li1 => Tile::Locali,
            Layer::Met1 => Tile::Metal1,
            Layer::Met2 => Tile::Metal2,
            Layer::PrBoundary if rect != layout.outline() => {
                return Err(format!("the boundary {rect} is not the cell's outline"));
            }
            Layer::Licon | Layer::Mcon | Layer::Via => continue,
            Layer::Nsdm | Layer::Psdm | Layer::Lvtn | Layer::Hvtp | Layer::Npc => continue,
            Layer::PrBoundary | Layer::AreaidSc => continue,
        };
        tiles.push((tile, rect));
    }

    // gates
    let poly = on(Layer::Poly);
    for (kind, diff) in &diffusion {
        for gate in poly.iter().filter_map(|p| p.intersection(diff)).filter(|g| !g.is_empty()) {
            let implant = |layer: &str, rects: &[Rect]| {
                let touched = rects.iter().any(|r| r.overlaps(&gate));
                if touched && !covered(&gate, rects) {
                    return Err(format!("gate at {gate} is partly under {layer}"));
                }
                Ok(touched)
            };
            let tile = match (kind, implant("lvtn", &lvtn)?, implant("hvtp", &hvtp)?) {
                (Polarity::N, false, false) => Tile::Nmos,
                (Polarity::N, true, false) => Tile::Nmoslvt,
                (Polarity::P, false, false) => Tile::Pmos,
                (Polarity::P, false, true) => Tile::Pmoshvt,
                (Polarity::P, true, false) => Tile::Pmoslvt,
                _ => return Err(format!("gate at {gate} has no kit flavour under its implants")),
            };
            tiles.push((tile, gate));
        }
    }

    // contacts
    let li1 = on(Layer::Li1);
    let met1 = on(Layer::Met1);
    let met2 = on(Layer::Met2);
    let diffusion_rects: Vec<Rect> = diffusion.iter().map(|(_, r)| *r).collect();
    let tap_rects: Vec<Rect> = taps.iter().map(|(_, r)| *r).collect();
    for shape in &layout.shapes {
        let cut = shape.rect;
        let (tile, area, below, above) = match shape.layer {
            Layer::Licon => {
                let area = square(cut, rule::LICON_1, "licon")?;
                let in_diffusion = diffusion.iter().find(|(_, d)| d.overlaps(&cut));
                let in_tap = taps.iter().find(|(_, t)| t.overlaps(&cut));
                match (in_diffusion, in_tap) {
                    (Some((Polarity::N, _)), None) => (Tile::Ndiffc, area, &diffusion_rects, &li1),
                    (Some((Polarity::P, _)), None) => (Tile::Pdiffc, area, &diffusion_rects, &li1),
                    (None, Some((Polarity::N, _))) => (Tile::Nsubdiffcont, area, &tap_rects, &li1),
                    (None, Some((Polarity::P, _))) => (Tile::Psubdiffcont, area, &tap_rects, &li1),
                    (None, None) => (Tile::Polycont, area, &poly, &li1),
                    _ => return Err(format!("licon at {cut} lies on both diffusion and tap")),
                }
            }
            Layer::Mcon => (Tile::Viali, square(cut, rule::CT_1, "mcon")?, &li1, &met1),
            Layer::Via => {
                let area = square(cut, rule::VIA_1A, "via")?.inflate(VIA1_BORDER);
                (Tile::Via1, area, &met1, &met2)
            }
            _ => continue,
        };
        if !covered(&area, below) || !covered(&area, above) {
            return Err(format!(
                "{} at {area} is not wholly on the layers it joins",
                tile.name()
            ));
        }
        tiles.push((tile, area));
    }
    Ok(tiles)
}

/// Magic cuts one contact from each contact tile of exactly the kit's cut size, so every cut must
/// be that square.
fn square(cut: Rect, size: Nm, layer: &str) -> Result<Rect, String> {
    if cut.width() == size && cut.height() == size {
        Ok(cut)
    } else {
        Err(format!("{layer} at {cut} is not a {size} um square"))
    }
}

fn units(rect: &Rect) -> Result<String, String> {
    let values = [rect.x0, rect.y0, rect.x1, rect.y1];
    if values.iter().any(|v| v.0 % UNIT.0 != 0) {
        return Err(format!("{rect} is off the {UNIT} um grid of a .mag"));
    }
    Ok(values
        .iter()
        .map(|v| (v.0 / UNIT.0).to_string())
        .collect::<Vec<_>>()
        .join(" "))
}

/// True when the union of `by` holds every point of `rect`.
fn covered(rect: &Rect, by: &[Rect]) -> bool {
    let mut left = vec![*rect];
    for cover in by {
        left = left.into_iter().flat_map(|piece| subtract(piece, cover)).collect();
        if left.is_empty() {
            return true;
        }
    }
    left.is_empty()
}

/// The parts of `rect` outside `cut`, as up to four rectangles.
fn subtract(rect: Rect, cut: &Rect) -> Vec<Rect> {
    if !rect.overlaps(cut) {
        return vec![rect];
    }
    let inner = rect.intersection(cut).unwrap();
    let mut pieces = Vec::new();
    if rect.y0 < inner.y0 {
        pieces.push(Rect::new(rect.x0, rect.y0, rect.x1, inner.y0));
    }
    if inner.y1 < rect.y1 {
        pieces.push(Rect::new(rect.x0, inner.y1, rect.x1, rect.y1));
    }
    if rect.x0 < inner.x0 {
        pieces.push(Rect::new(rect.x0, inner.y0, inner.x0, inner.y1));
    }
    if inner.x1 < rect.x1 {
        pieces.push(Rect::new(inner.x1, inner.y0, rect.x1, inner.y1));
    }
    pieces
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{Instance, Label, Pin};
    use tech::Point;

    fn cell() -> Layout {
        let mut layout = Layout::new("envat_small", Nm(920), Nm(5440), "envat_dbl", MacroClass::Core);
        let input = Rect::nm(330, 1095, 670, 1265);
        let rail = Rect::nm(0, -240, 920, 240);
        layout.add(Layer::PrBoundary, layout.outline(), None);
        layout.add(Layer::Nsdm, Rect::nm(0, 190, 920, 1065), None);
        layout.add(Layer::Psdm, Rect::nm(0, 1395, 920, 4045), None);

        // pull-down, its contact and its gate's poly contact
        layout.add(Layer::Diff, Rect::nm(135, 385, 785, 885), None);
        layout.add(Layer::Poly, Rect::nm(385, 255, 535, 1015), Some("A"));
        layout.add(Layer::Poly, Rect::nm(300, 1015, 700, 1345), Some("A"));
        layout.add(Layer::Licon, Rect::nm(165, 550, 335, 720), Some("VGND"));
        layout.add(Layer::Li1, Rect::nm(165, 470, 335, 800), Some("VGND"));
        layout.add(Layer::Licon, Rect::nm(415, 1095, 585, 1265), Some("A"));
        layout.add(Layer::Npc, Rect::nm(315, 995, 685, 1365), None);
        layout.add(Layer::Li1, input, Some("A"));

        // rail and a via
        layout.add(Layer::Li1, Rect::nm(0, -85, 920, 85), Some("VGND"));
        layout.add(Layer::Mcon, Rect::nm(375, -85, 545, 85), Some("VGND"));
        layout.add(Layer::Met1, rail, Some("VGND"));
        layout.add(Layer::Met1, Rect::nm(300, 2900, 620, 3250), Some("Y"));
        layout.add(Layer::Via, Rect::nm(385, 3000, 535, 3150), Some("Y"));
        layout.add(Layer::Met2, Rect::nm(300, 2900, 620, 3250), Some("Y"));

        for (layer, text, rect) in [(Layer::Li1, "A", input), (Layer::Met1, "VGND", rail)] {
            layout.labels.push(Label {
                layer,
                text: text.into(),
                rect,
            });
        }
        layout.pins = vec![
            Pin {
                name: "A".into(),
                direction: Direction::Input,
                use_: PinUse::Signal,
                abutment: false,
                ports: vec![(Layer::Li1, input)],
            },
            Pin {
                name: "VGND".into(),
                direction: Direction::Inout,
                use_: PinUse::Ground,
                abutment: true,
                ports: vec![(Layer::Met1, rail)],
            },
        ];
        layout
    }

    fn section(text: &str, tile: &str) -> Vec<String> {
        let heading = format!("<< {tile} >>");
        text.lines()
            .skip_while(|line| *line != heading)
            .skip(1)
            .take_while(|line| line.starts_with("rect "))
            .map(str::to_string)
            .collect()
    }

    /// The tile of the one gate of a strip under `select` and, if given, `threshold`.
    fn gate_tile(select: Layer, threshold: Option<Layer>) -> Result<&'static str, String> {
        let mut layout = Layout::new("gate", Nm(920), Nm(2000), "envat_dbl", MacroClass::Core);
        layout.add(select, Rect::nm(0, 0, 920, 1200), None);
        if let Some(layer) = threshold {
            layout.add(layer, Rect::nm(205, 205, 715, 1065), None);
        }
        layout.add(Layer::Diff, Rect::nm(135, 385, 785, 885), None);
        layout.add(Layer::Poly, Rect::nm(385, 255, 535, 1015), None);
        let tiles = tiles(&layout)?;
        let gate = Rect::nm(385, 385, 535, 885);
        let found: Vec<Tile> = tiles.iter().filter(|(_, r)| *r == gate).map(|(t, _)| *t).collect();
        assert_eq!(found.len(), 1, "{tiles:?}");
        Ok(found[0].name())
    }

    #[test]
    fn text_has_the_kit_structure() {
        let text = mag_text(&cell()).unwrap();
        assert!(text.starts_with("magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< ndiff >>\n"), "{text}");
        assert!(text.ends_with("<< end >>\n"), "{text}");
        let properties: Vec<&str> = text.lines().skip_while(|l| *l != "<< properties >>").collect();
        assert_eq!(
            properties,
            [
                "<< properties >>",
                "string FIXED_BBOX 0 0 184 1088",
                "string LEFclass CORE",
                "string LEFsite envat_dbl",
                "string LEFsymmetry X Y",
                "string MASKHINTS_NSDM 0 38 184 213",
                "string MASKHINTS_PSDM 0 279 184 809",
                "string MASKHINTS_NPC 63 199 137 273",
                "<< end >>",
            ]
        );
        assert_eq!(section(&text, "ndiff"), ["rect 27 77 157 177"]);
        assert_eq!(section(&text, "nmos"), ["rect 77 77 107 177"]);
        assert_eq!(section(&text, "metal2"), ["rect 60 580 124 650"]);
    }

    #[test]
    fn gate_types_follow_the_implants() {
        assert_eq!(gate_tile(Layer::Nsdm, None), Ok("nmos"));
        assert_eq!(gate_tile(Layer::Nsdm, Some(Layer::Lvtn)), Ok("nmoslvt"));
        assert_eq!(gate_tile(Layer::Psdm, None), Ok("pmos"));
        assert_eq!(gate_tile(Layer::Psdm, Some(Layer::Hvtp)), Ok("pmoshvt"));
        assert_eq!(gate_tile(Layer::Psdm, Some(Layer::Lvtn)), Ok("pmoslvt"));
        assert!(gate_tile(Layer::Nsdm, Some(Layer::Hvtp)).unwrap_err().contains("no kit flavour"));
    }

    #[test]
    fn implant_over_part_of_a_gate_is_refused() {
        let mut layout = cell();
        layout.add(Layer::Lvtn, Rect::nm(0, 190, 460, 1065), None);
        let problem = mag_text(&layout).unwrap_err();
        assert!(problem.contains("partly under lvtn"), "{problem}");
    }

    #[test]
    fn diffusion_needs_one_select_implant() {
        let mut layout = cell();
        layout.add(Layer::Diff, Rect::nm(135, 1000, 785, 1300), None);
        let problem = mag_text(&layout).unwrap_err();
        assert!(problem.contains("not wholly under one of nsdm and psdm"), "{problem}");
    }

    #[test]
    fn contacts_take_the_type_of_what_lies_under_them() {
        let text = mag_text(&cell()).unwrap();
        assert_eq!(section(&text, "ndiffc"), ["rect 33 110 67 144"]);
        assert_eq!(section(&text, "polycont"), ["rect 83 219 117 253"]);
        assert_eq!(section(&text, "viali"), ["rect 75 -17 109 17"]);
        assert_eq!(section(&text, "via1"), ["rect 66 589 118 641"]);

        let mut layout = cell();
        layout.add(Layer::Via, Rect::nm(400, 3400, 550, 3550), None);
        let problem = mag_text(&layout).unwrap_err();
        assert!(problem.contains("via1 at"), "{problem}");

        let mut layout = cell();
        layout.add(Layer::Mcon, Rect::nm(375, 2000, 575, 2200), None);
        let problem = mag_text(&layout).unwrap_err();
        assert!(problem.contains("mcon at [0.375 2.000 0.575 2.200] is not a 0.170 um square"), "{problem}");
    }

    #[test]
    fn labels_carry_the_lef_pin_order() {
        let text = mag_text(&cell()).unwrap();
        let labels: Vec<&str> = text
            .lines()
            .skip_while(|l| *l != "<< labels >>")
            .skip(1)
            .take_while(|l| !l.starts_with("<<"))
            .collect();
        assert_eq!(
            labels,
            [
                "flabel locali s 66 219 134 253 0 FreeSans 200 0 0 0 A",
                "port 1 nsew signal input",
                "flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 VGND",
                "port 2 nsew ground bidirectional abutment",
            ]
        );
    }

    #[test]
    fn what_magic_cannot_hold_is_refused() {
        let mut layout = cell();
        layout.add(Layer::Met1, Rect::nm(0, 0, 922, 100), None);
        assert!(mag_text(&layout).unwrap_err().contains("off the 0.005 um grid"));

        let mut layout = cell();
        layout.labels.pop();
        assert!(mag_text(&layout).unwrap_err().contains("pin VGND has no label"));

        let mut layout = cell();
        layout.instances.push(Instance {
            cell: "leaf".into(),
            name: "x0".into(),
            at: Point::new(Nm(0), Nm(0)),
            mirror_x_axis: false,
        });
        assert!(mag_text(&layout).unwrap_err().contains("flat cells only"));
    }

    #[test]
    fn write_errors_name_the_file_and_the_cell() {
        let dir = std::env::temp_dir().join(format!("envat-mag-{}", std::process::id()));
        let error = write_mag(dir.join("absent").join("envat_small.mag"), &cell()).unwrap_err();
        let message = error.to_string();
        assert!(message.starts_with("cannot write "), "{message}");
        assert!(message.contains("envat_small.mag (cell envat_small): "), "{message}");
        assert!(matches!(error.cause, Cause::Io(_)));

        let mut layout = cell();
        layout.add(Layer::Poly, Rect::nm(0, 0, 3, 3), None);
        let error = write_mag(dir.join("envat_small.mag"), &layout).unwrap_err();
        assert!(matches!(error.cause, Cause::Layout(_)), "{error}");
    }
}
