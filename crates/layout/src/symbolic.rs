use std::fmt;

use tech::{rule, Device, Layer, Nm, Point, Rect, MFG_GRID};

use crate::Layout;

/// A contact to a strip's diffusion, centred on `x`: `across` columns of licons side by side, each
/// column as tall as the strip allows.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DiffContact {
    pub x: Nm,
    pub net: String,
    pub across: i64,
}

impl DiffContact {
    pub fn new(x: Nm, net: &str) -> DiffContact {
        DiffContact {
            x,
            net: net.into(),
            across: 1,
        }
    }

    /// Half the width of the contact's licons in x.
    pub fn half_span(&self) -> Nm {
        half_span(self.across)
    }
}

/// Half the width in x of `across` licon columns side by side at licon.2.
pub fn half_span(across: i64) -> Nm {
    (LICON_PITCH * across - rule::LICON_2) / 2
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    pub x: Nm,
    pub length: Nm,
    pub net: String,
}

/// One continuous diffusion of a single device kind, from `y0` to `y1` (the gate width), with
/// contacts and gates alternating along x and contacts at both ends. Every gate's poly spans `poly`
/// in y, which reaches the poly bars that feed it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Strip {
    pub device: Device,
    pub y0: Nm,
    pub y1: Nm,
    pub contacts: Vec<DiffContact>,
    pub gates: Vec<Gate>,
    pub poly: (Nm, Nm),
}

/// The poly span of gates that run from their strip to the edge `bar_edge` of one bar, with an end
/// cap on the other side.
pub fn to_bar(y0: Nm, y1: Nm, bar_edge: Nm) -> (Nm, Nm) {
    if bar_edge >= y1 {
        (y0 - rule::POLY_8, bar_edge)
    } else {
        (bar_edge, y1 + rule::POLY_8)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PolyBar {
    pub rect: Rect,
    pub net: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PolyContact {
    pub at: Point,
    pub net: String,
}

/// A well or substrate tie: tap diffusion with a column of contacts at its centre.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Tap {
    pub rect: Rect,
    pub net: String,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Symbolic {
    pub strips: Vec<Strip>,
    pub bars: Vec<PolyBar>,
    pub poly_contacts: Vec<PolyContact>,
    pub taps: Vec<Tap>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RenderError {
    pub cell: String,
    pub what: String,
}

impl fmt::Display for RenderError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.what)
    }
}

impl std::error::Error for RenderError {}

/// Diffusion past the outer contact of a strip: half a contact and licon.5c.
pub const DIFF_END: Nm = Nm(rule::LICON_1.0 / 2 + rule::LICON_5C.0);
const LICON_PITCH: Nm = Nm(rule::LICON_1.0 + rule::LICON_2.0);

/// Number of contacts that fit a diffusion or tap of height `h` with enclosure `enclosure`.
pub fn contact_count(h: Nm, enclosure: Nm) -> i64 {
    ((h.0 - 2 * enclosure.0 + rule::LICON_2.0) / LICON_PITCH.0).max(0)
}

/// The licons of a contact column centred on `x`, spread over `[y0, y1]`.
fn licon_column(x: Nm, y0: Nm, y1: Nm, count: i64) -> Vec<Rect> {
    let span = LICON_PITCH * count - rule::LICON_2;
    let start = (y0 + y1 - span) / 2;
    let start = Nm(start.0 - start.0.rem_euclid(MFG_GRID.0));
    (0..count)
        .map(|k| {
            let lo = start + LICON_PITCH * k;
            Rect::new(x - rule::LICON_1 / 2, lo, x + rule::LICON_1 / 2, lo + rule::LICON_1)
        })
        .collect()
}

/// li1 over licon columns: as wide as the columns, reaching li.5 past the end licons and at
/// least over `[y0, y1]`.
fn li_over(columns: &[Rect], y0: Nm, y1: Nm) -> Rect {
    let lo = columns.iter().map(|r| r.y0 - rule::LI_5).min().unwrap_or(y0).min(y0);
    let hi = columns.iter().map(|r| r.y1 + rule::LI_5).max().unwrap_or(y1).max(y1);
    let x0 = columns.iter().map(|r| r.x0).min().unwrap_or(Nm::ZERO);
    let x1 = columns.iter().map(|r| r.x1).max().unwrap_or(Nm::ZERO).max(x0 + rule::LI_1);
    Rect::new(x0, lo, x1, hi)
}

/// Renders the symbolic devices into `layout`, adding diffusion, poly, licon, npc and the li1
/// over every contact. Implants, wells and rails are the template's and are drawn by the caller.
pub fn render(symbolic: &Symbolic, layout: &mut Layout) -> Result<(), RenderError> {
    let cell = layout.name.clone();
    let fail = |what: String| RenderError {
        cell: cell.clone(),
        what,
    };

    for strip in &symbolic.strips {
        render_strip(strip, layout).map_err(fail)?;
    }

    for bar in &symbolic.bars {
        layout.add(Layer::Poly, bar.rect, Some(&bar.net));
    }

    let mut npc: Vec<Rect> = Vec::new();
    for contact in &symbolic.poly_contacts {
        let licon = Rect::centred(contact.at, rule::LICON_1, rule::LICON_1);
        let inside = symbolic.bars.iter().any(|bar| {
            bar.net == contact.net
                && bar.rect.inflate_xy(-rule::LICON_8, -rule::LICON_8A).encloses(&licon)
        });
        if !inside {
            return Err(fail(format!(
                "poly contact of {} at {} is not enclosed by a poly bar of its net",
                contact.net, contact.at
            )));
        }
        layout.add(Layer::Licon, licon, Some(&contact.net));
        layout.add(
            Layer::Li1,
            licon.inflate_xy(rule::LI_5, Nm::ZERO),
            Some(&contact.net),
        );
        npc.push(licon.inflate(rule::LICON_15));
    }
    for rect in merge_close(npc, rule::NPC_2) {
        layout.add(Layer::Npc, rect, None);
    }

    for tap in &symbolic.taps {
        let count = contact_count(tap.rect.height(), rule::LICON_7);
        if count == 0 || tap.rect.width() < rule::LICON_1 {
            return Err(fail(format!("tap of {} at {} holds no contact", tap.net, tap.rect)));
        }
        let x = tap.rect.centre().x;
        let column = licon_column(x, tap.rect.y0, tap.rect.y1, count);
        layout.add(Layer::Tap, tap.rect, Some(&tap.net));
        for licon in &column {
            layout.add(Layer::Licon, *licon, Some(&tap.net));
        }
        let li = li_over(&column, column[0].y0, column[count as usize - 1].y1);
        layout.add(Layer::Li1, li, Some(&tap.net));
    }
    Ok(())
}

fn render_strip(strip: &Strip, layout: &mut Layout) -> Result<(), String> {
    let device = strip.device;
    let height = strip.y1 - strip.y0;
    if strip.contacts.len() != strip.gates.len() + 1 {
        return Err(format!(
            "{} strip at y {} has {} contacts for {} gates",
            device,
            strip.y0,
            strip.contacts.len(),
            strip.gates.len()
        ));
    }
    if height < rule::MODEL_MIN_W {
        return Err(format!(
            "{device} gate width {height} is under the models' least {}",
            rule::MODEL_MIN_W
        ));
    }
    let count = contact_count(height, rule::LICON_5A);
    if count == 0 {
        return Err(format!("{device} strip of {height} holds no contact"));
    }
    if strip.poly.0 >= strip.y0 || strip.poly.1 <= strip.y1 {
        return Err(format!(
            "{device} gates at y {} to {} do not cross the strip at y {} to {}",
            strip.poly.0, strip.poly.1, strip.y0, strip.y1
        ));
    }

    if let Some(contact) = strip.contacts.iter().find(|c| c.across < 1) {
        return Err(format!("{device} contact at x {} has no licon column", contact.x));
    }

    // contacts and gates alternate, and every contact clears its gates by licon.11
    for (k, gate) in strip.gates.iter().enumerate() {
        let left = &strip.contacts[k];
        let right = &strip.contacts[k + 1];
        let half = gate.length / 2;
        if gate.length < device.min_length() {
            return Err(format!("{device} gate at x {} is shorter than {}", gate.x, device.min_length()));
        }
        let clear_left = gate.x - half - (left.x + left.half_span());
        let clear_right = right.x - right.half_span() - (gate.x + half);
        if clear_left < rule::LICON_11 || clear_right < rule::LICON_11 {
            return Err(format!(
                "{device} gate at x {} is closer than licon.11 to a contact",
                gate.x
            ));
        }
    }

    let first = strip.contacts.first().unwrap();
    let last = strip.contacts.last().unwrap();
    let end = DIFF_END - rule::LICON_1 / 2;
    let diff = Rect::new(first.x - first.half_span() - end, strip.y0, last.x + last.half_span() + end, strip.y1);
    layout.add(Layer::Diff, diff, None);

    for contact in &strip.contacts {
        let mut licons = Vec::new();
        for k in 0..contact.across {
            let x = contact.x - contact.half_span() + rule::LICON_1 / 2 + LICON_PITCH * k;
            licons.extend(licon_column(x, strip.y0, strip.y1, count));
        }
        for licon in &licons {
            layout.add(Layer::Licon, *licon, Some(&contact.net));
        }
        layout.add(Layer::Li1, li_over(&licons, strip.y0, strip.y1), Some(&contact.net));
    }

    for gate in &strip.gates {
        let half = gate.length / 2;
        let (lo, hi) = strip.poly;
        layout.add(
            Layer::Poly,
            Rect::new(gate.x - half, lo, gate.x - half + gate.length, hi),
            Some(&gate.net),
        );
    }
    Ok(())
}

/// Joins rectangles closer than `space` into their bounding boxes, so that implants and npc
/// never leave a notch narrower than their spacing rule.
pub fn merge_close(mut rects: Vec<Rect>, space: Nm) -> Vec<Rect> {
    loop {
        let mut merged = false;
        'outer: for i in 0..rects.len() {
            for j in i + 1..rects.len() {
                if rects[i].distance(&rects[j]) < space {
                    let joined = rects[i].union(&rects[j]);
                    rects.swap_remove(j);
                    rects[i] = joined;
                    merged = true;
                    break 'outer;
                }
            }
        }
        if !merged {
            return rects;
        }
    }
}

/// Joins rectangles closer than `space` by a bridge over the stretch that both face, as wide as the
/// rectangles allow, so an implant keeps the shapes of its runs and leaves no gap under its
/// spacing. Rectangles that face each other over less than `space` merge into their bounding box.
pub fn join_close(rects: Vec<Rect>, space: Nm) -> Vec<Rect> {
    let mut out = rects.clone();
    let mut bridged = vec![false; rects.len()];
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            let (a, b) = (rects[i], rects[j]);
            if a.overlaps(&b) || a.distance(&b) >= space {
                continue;
            }
            let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
            let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
            if x1 - x0 >= space {
                out.push(Rect::new(x0, a.y1.min(b.y1), x1, a.y0.max(b.y0)));
            } else if y1 - y0 >= space {
                out.push(Rect::new(a.x1.min(b.x1), y0, a.x0.max(b.x0), y1));
            } else {
                bridged[i] = true;
                bridged[j] = true;
                out.push(a.union(&b));
            }
        }
    }
    if bridged.iter().any(|&b| b) {
        return merge_close(out, space);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::MacroClass;

    fn empty() -> Layout {
        Layout::new("t", Nm(2760), Nm(5440), "envat_dbl", MacroClass::Core)
    }

    fn strip(device: Device, width: i64, gate_x: &[i64]) -> Strip {
        let pitch = device.contacted_pitch().0;
        let first = gate_x[0] - pitch / 2;
        Strip {
            device,
            y0: Nm(885 - width),
            y1: Nm(885),
            contacts: (0..=gate_x.len())
                .map(|k| DiffContact::new(Nm(first + pitch * k as i64), if k % 2 == 0 { "VGND" } else { "Y" }))
                .collect(),
            gates: gate_x
                .iter()
                .map(|&x| Gate {
                    x: Nm(x),
                    length: device.min_length(),
                    net: "A".into(),
                })
                .collect(),
            poly: to_bar(Nm(885 - width), Nm(885), Nm(995)),
        }
    }

    #[test]
    fn contacts_fit_the_strip() {
        assert_eq!(contact_count(Nm(500), rule::LICON_5A), 1);
        assert_eq!(contact_count(Nm(929), rule::LICON_5A), 2);
        assert_eq!(contact_count(Nm(930), rule::LICON_5A), 3);
        assert_eq!(contact_count(Nm(1000), rule::LICON_5A), 3);
        assert_eq!(contact_count(Nm(240), rule::LICON_5A), 0);
    }

    #[test]
    fn strip_renders_gates_to_the_bar() {
        let mut layout = empty();
        let symbolic = Symbolic {
            strips: vec![strip(Device::Nfet01v8, 500, &[690, 1150])],
            ..Default::default()
        };
        render(&symbolic, &mut layout).unwrap();
        let poly: Vec<_> = layout.shapes_on(Layer::Poly).collect();
        assert_eq!(poly.len(), 2);
        assert_eq!(poly[0].rect, Rect::nm(615, 255, 765, 995));
        let diff = layout.shapes_on(Layer::Diff).next().unwrap();
        assert_eq!(diff.rect, Rect::nm(315, 385, 1525, 885));
        assert_eq!(layout.shapes_on(Layer::Licon).count(), 3);
    }

    #[test]
    fn narrow_gate_is_refused() {
        let mut layout = empty();
        let symbolic = Symbolic {
            strips: vec![strip(Device::Nfet01v8Lvt, 415, &[690])],
            ..Default::default()
        };
        let err = render(&symbolic, &mut layout).unwrap_err();
        assert!(err.what.contains("under the models' least"), "{err}");
    }

    #[test]
    fn gate_too_close_to_a_contact_is_refused() {
        let mut layout = empty();
        let mut s = strip(Device::Pfet01v8Lvt, 900, &[805]);
        s.contacts[1].x = Nm(1035);
        let err = render(&Symbolic { strips: vec![s], ..Default::default() }, &mut layout)
            .unwrap_err();
        assert!(err.what.contains("licon.11"), "{err}");
    }

    // two licon columns 0.51 um wide: a gate 0.055 um from their edge is drawn, 0.050 um refused
    #[test]
    fn contact_two_columns_across() {
        let mut s = strip(Device::Nfet01v8, 500, &[690]);
        s.contacts[1] = DiffContact { x: Nm(1075), net: "Y".into(), across: 2 };
        let mut layout = empty();
        render(&Symbolic { strips: vec![s.clone()], ..Default::default() }, &mut layout).unwrap();
        let licons: Vec<Rect> = layout.shapes_on(Layer::Licon).map(|l| l.rect).filter(|r| r.x0 > Nm(700)).collect();
        assert_eq!(licons, vec![Rect::nm(820, 550, 990, 720), Rect::nm(1160, 550, 1330, 720)]);
        let li = layout.shapes_on(Layer::Li1).map(|l| l.rect).find(|r| r.x0 > Nm(700)).unwrap();
        assert_eq!((li.x0, li.x1), (Nm(820), Nm(1330)));
        let diff = layout.shapes_on(Layer::Diff).next().unwrap().rect;
        assert_eq!(diff.x1, Nm(1390));

        s.contacts[1].x = Nm(1070);
        let err = render(&Symbolic { strips: vec![s.clone()], ..Default::default() }, &mut empty()).unwrap_err();
        assert!(err.what.contains("licon.11"), "{err}");
        s.contacts[1] = DiffContact { x: Nm(1075), net: "Y".into(), across: 0 };
        let err = render(&Symbolic { strips: vec![s], ..Default::default() }, &mut empty()).unwrap_err();
        assert!(err.what.contains("no licon column"), "{err}");
    }

    // the strip runs from 0.385 to 0.885 um; a gate ending on either edge is refused, a grid step
    // past it drawn
    #[test]
    fn gate_that_stops_on_its_strip_is_refused() {
        let render_with = |poly: (i64, i64)| {
            let mut s = strip(Device::Nfet01v8, 500, &[690]);
            s.poly = (Nm(poly.0), Nm(poly.1));
            render(&Symbolic { strips: vec![s], ..Default::default() }, &mut empty())
        };
        for poly in [(385, 995), (255, 885)] {
            let err = render_with(poly).unwrap_err();
            assert!(err.what.contains("do not cross the strip"), "{poly:?}: {err}");
        }
        for poly in [(380, 995), (255, 890)] {
            assert!(render_with(poly).is_ok(), "{poly:?}");
        }
    }

    #[test]
    fn poly_contact_needs_its_bar() {
        let mut layout = empty();
        let symbolic = Symbolic {
            bars: vec![PolyBar {
                rect: Rect::nm(600, 995, 2000, 1325),
                net: "A".into(),
            }],
            poly_contacts: vec![PolyContact {
                at: Point::new(Nm(600), Nm(1160)),
                net: "A".into(),
            }],
            ..Default::default()
        };
        assert!(render(&symbolic, &mut layout).is_err());
    }

    #[test]
    fn close_rectangles_are_bridged_over_what_they_face() {
        let lower = Rect::nm(435, 190, 1405, 1065);
        let band = Rect::nm(450, 1305, 1850, 4135);
        let joined = join_close(vec![lower, band], Nm(380));
        assert_eq!(joined, vec![lower, band, Rect::nm(450, 1065, 1405, 1305)]);
        let apart = Rect::nm(450, 1445, 1850, 4135);
        assert_eq!(join_close(vec![lower, apart], Nm(380)), vec![lower, apart]);
        let corner = Rect::nm(1500, 1305, 1850, 4135);
        assert_eq!(join_close(vec![lower, corner], Nm(380)), vec![lower.union(&corner)]);
    }

    #[test]
    fn close_npc_merges_in_either_order() {
        let a = Rect::nm(0, 0, 370, 370);
        let b = Rect::nm(600, 0, 970, 370);
        assert_eq!(merge_close(vec![a, b], rule::NPC_2), vec![a.union(&b)]);
        assert_eq!(merge_close(vec![b, a], rule::NPC_2), vec![a.union(&b)]);
        let c = Rect::nm(640, 0, 1010, 370);
        assert_eq!(merge_close(vec![a, c], rule::NPC_2).len(), 2);
    }
}
