use std::collections::BTreeMap;

use layout::symbolic::{self, DiffContact, Gate, PolyBar, PolyContact, Strip, Symbolic};
use layout::{Direction, Layout, MacroClass};
use tech::{rule, Device, Layer, Nm, Point, Rect, GRID, MFG_GRID};

use crate::frame;
use crate::library::{Cause, Finger, Half};
use crate::template::*;
use crate::wire::{self, RouteNet, RouteStats};

/// The pull-down gates of one half row, in finger order.
struct Pulldowns {
    half: Half,
    device: Device,
    width: Nm,
    gates: usize,
}

/// One flavour's pull-up, pooled into equal gates of the band.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Band {
    pub flavour: String,
    pub pulldown: Device,
    pub pullup: Device,
    pub total: Nm,
    pub gates: usize,
    pub width: Nm,
}

/// A cell's width in sites with its pull-ups in the band, and as two half-row strips would draw it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Widths {
    pub band: i64,
    pub strips: i64,
}

fn misfit(what: String) -> String {
    format!("finger plan does not fit the template: {what}")
}

fn least_width(device: Device, width: Nm) -> Result<(), String> {
    if width < rule::MODEL_MIN_W {
        return Err(format!(
            "{device} gate of {width} um is under the models' least of {} um",
            rule::MODEL_MIN_W
        ));
    }
    Ok(())
}

fn single_flavour(fingers: &[Finger]) -> Result<(), String> {
    let flavour = &fingers[0].flavour;
    match fingers.iter().find(|f| &f.flavour != flavour) {
        Some(other) => Err(format!(
            "fingers of flavours {flavour} and {} in one cell: mixed cells are not drawn yet",
            other.flavour
        )),
        None => Ok(()),
    }
}

fn pulldowns(fingers: &[Finger]) -> Result<Vec<Pulldowns>, String> {
    let mut halves = Vec::new();
    for half in [Half::Lower, Half::Upper] {
        let members: Vec<&Finger> = fingers.iter().filter(|f| f.half == half).collect();
        let Some(first) = members.first() else {
            continue;
        };
        let widths: Vec<Nm> = members.iter().flat_map(|f| f.pulldown_widths.iter().copied()).collect();
        if widths.iter().any(|&w| w != widths[0]) {
            return Err("pull-down gates of one half row differ in width, which one strip cannot draw".into());
        }
        let plan = Pulldowns {
            half,
            device: first.pulldown,
            width: widths[0],
            gates: widths.len(),
        };
        least_width(plan.device, plan.width)?;
        let room = PULLDOWN_TOP - pulldown_floor(plan.device);
        if plan.width > room {
            return Err(misfit(format!(
                "a {} pull-down gate of {} um exceeds its {} um strip; split the finger's pull-down into more gates",
                plan.device, plan.width, room
            )));
        }
        halves.push(plan);
    }
    Ok(halves)
}

/// Pools each flavour's pull-up into the fewest equal band gates that hold it, or into the gates
/// that `given` states, which must be those.
pub fn band(fingers: &[Finger], given: &BTreeMap<String, usize>) -> Result<Vec<Band>, String> {
    let mut bands: Vec<Band> = Vec::new();
    for finger in fingers {
        match bands.iter_mut().find(|b| b.flavour == finger.flavour) {
            Some(band) => band.total += finger.pullup_width,
            None => bands.push(Band {
                flavour: finger.flavour.clone(),
                pulldown: finger.pulldown,
                pullup: finger.pullup,
                total: finger.pullup_width,
                gates: 0,
                width: Nm::ZERO,
            }),
        }
    }
    for band in &mut bands {
        let room = band_room(band.pulldown, band.pullup);
        let fewest = ((band.total.0 + room.0 - 1) / room.0) as usize;
        band.gates = given.get(&band.flavour).copied().unwrap_or(fewest);
        let share = band.total.0 as f64 / band.gates as f64 / MFG_GRID.0 as f64;
        band.width = MFG_GRID * share.round() as i64;
        if band.width > room {
            return Err(misfit(format!(
                "a {} band gate of {} um exceeds the band's {} um",
                band.pullup, band.width, room
            )));
        }
        least_width(band.pullup, band.width)?;
        if band.gates != fewest {
            return Err(format!(
                "band: the {} pull-up of {} um takes {fewest} band gates, not {}",
                band.flavour, band.total, band.gates
            ));
        }
    }
    Ok(bands)
}

/// The template's rule for the width: the widest strip of gates at their pitches, in the band and
/// in two half-row strips of the same pull-downs.
pub fn widths(fingers: &[Finger], given: &BTreeMap<String, usize>) -> Result<Widths, String> {
    single_flavour(fingers)?;
    let halves = pulldowns(fingers)?;
    let bands = band(fingers, given)?;
    let pulldown_sites = halves
        .iter()
        .map(|h| sites_for(&[(h.device.contacted_pitch(), h.gates)], Nm::ZERO))
        .max()
        .unwrap_or(0);
    let band_gates: Vec<(Nm, usize)> = bands.iter().map(|b| (b.pullup.contacted_pitch(), b.gates)).collect();
    let band_sites = sites_for(&band_gates, Nm::ZERO).max(pulldown_sites);

    let mut strip_sites = pulldown_sites;
    for half in [Half::Lower, Half::Upper] {
        let mut gates = 0;
        let mut pitch = Nm::ZERO;
        for finger in fingers.iter().filter(|f| f.half == half) {
            let room = strip_room(finger.pulldown, finger.pullup, false);
            gates += ((finger.pullup_width.0 + room.0 - 1) / room.0) as usize;
            pitch = finger.pullup.contacted_pitch();
        }
        strip_sites = strip_sites.max(sites_for(&[(pitch, gates)], Nm::ZERO));
    }
    Ok(Widths {
        band: band_sites,
        strips: strip_sites,
    })
}

/// Contacts alternate between the supply and Y, with the gates centred between them.
fn strip(device: Device, y0: Nm, y1: Nm, gates: usize, supply: &str, poly: (Nm, Nm)) -> Strip {
    let pitch = device.contacted_pitch();
    let contacts = (0..=gates)
        .map(|k| DiffContact {
            x: FIRST_CONTACT_X + pitch * k as i64,
            net: if k % 2 == 0 { supply } else { "Y" }.to_string(),
        })
        .collect();
    let gates = (0..gates)
        .map(|k| Gate {
            x: FIRST_CONTACT_X + pitch * k as i64 + pitch / 2,
            length: device.min_length(),
            net: "A".to_string(),
        })
        .collect();
    Strip {
        device,
        y0,
        y1,
        contacts,
        gates,
        poly,
    }
}

pub(crate) fn mirror_strip(mut strip: Strip) -> Strip {
    let (y0, y1) = (upper(strip.y1), upper(strip.y0));
    strip.y0 = y0;
    strip.y1 = y1;
    strip.poly = (upper(strip.poly.1), upper(strip.poly.0));
    strip
}

fn gate_extent(strip: &Strip) -> (Nm, Nm) {
    let first = &strip.gates[0];
    let last = strip.gates.last().unwrap();
    (first.x - first.length / 2, last.x + last.length / 2)
}

pub struct Built {
    pub layout: Layout,
    pub route: RouteStats,
}

pub fn build(name: &str, fingers: &[Finger], given: &BTreeMap<String, usize>) -> Result<Built, Cause> {
    single_flavour(fingers)?;
    let halves = pulldowns(fingers)?;
    let bands = band(fingers, given)?;
    let band = &bands[0];

    // the band is centred on VPWR, where its source columns meet the rail
    let half_width = Nm(band.width.0 / 2 - (band.width.0 / 2).rem_euclid(MFG_GRID.0));
    let band_y0 = MIDDLE - half_width;
    let pullups = strip(
        band.pullup,
        band_y0,
        band_y0 + band.width,
        band.gates,
        "VPWR",
        (POLY_BAR_TOP, upper(POLY_BAR_TOP)),
    );

    let mut symbolic = Symbolic::default();
    let mut lower_gates = vec![gate_extent(&pullups)];
    let mut upper_gates = vec![gate_extent(&pullups)];
    let mut pulldown_strips = Vec::new();
    for half in &halves {
        let y0 = PULLDOWN_TOP - half.width;
        let lower = strip(
            half.device,
            y0,
            PULLDOWN_TOP,
            half.gates,
            "VGND",
            symbolic::to_bar(y0, PULLDOWN_TOP, POLY_BAR_BOTTOM),
        );
        let drawn = match half.half {
            Half::Lower => {
                lower_gates.push(gate_extent(&lower));
                lower
            }
            Half::Upper => {
                upper_gates.push(gate_extent(&lower));
                mirror_strip(lower)
            }
        };
        pulldown_strips.push(drawn);
    }

    // one bar under each end of the band gates, holding the pull-downs of its half too
    let span = |gates: &[(Nm, Nm)]| {
        let x0 = gates.iter().map(|g| g.0).min().unwrap();
        let x1 = gates.iter().map(|g| g.1).max().unwrap();
        (x0, x1)
    };
    let (lx0, lx1) = span(&lower_gates);
    let (ux0, ux1) = span(&upper_gates);
    let bars = [
        Rect::new(lx0, POLY_BAR_BOTTOM, lx1, POLY_BAR_TOP),
        Rect::new(ux0, upper(POLY_BAR_TOP), ux1, upper(POLY_BAR_BOTTOM)),
    ];

    // poly contacts on the band's supply columns, where the bar holds them, or else one in the
    // middle of a bar widened to hold it
    let margin = rule::LICON_1 / 2 + rule::LICON_8;
    for (bar, y) in bars.iter().zip([POLY_CONTACT_Y, upper(POLY_CONTACT_Y)]) {
        let mut bar = *bar;
        let mut xs: Vec<Nm> = pullups
            .contacts
            .iter()
            .filter(|c| c.net == "VPWR" && c.x - margin >= bar.x0 && c.x + margin <= bar.x1)
            .map(|c| c.x)
            .collect();
        if xs.is_empty() {
            let centre = bar.centre().x;
            let x = centre - Nm(centre.0.rem_euclid(GRID.step_x.0));
            bar = Rect::new(bar.x0.min(x - margin), bar.y0, bar.x1.max(x + margin), bar.y1);
            xs.push(x);
        }
        for x in xs {
            symbolic.poly_contacts.push(PolyContact {
                at: Point::new(x, y),
                net: "A".into(),
            });
        }
        symbolic.bars.push(PolyBar {
            rect: bar,
            net: "A".into(),
        });
    }

    // width, and the implants of the low-Vt devices
    let mut extent = Nm::ZERO;
    let mut low_vt = Vec::new();
    let mut hvt_gates = Vec::new();
    for s in pulldown_strips.iter().chain([&pullups]) {
        let last = s.contacts.last().unwrap().x;
        extent = extent.max(last + symbolic::DIFF_END + SIDE_MARGIN);
        let (g0, g1) = gate_extent(s);
        if s.device.is_low_vt() {
            extent = extent.max(g1 + LVT_GATE_TO_SIDE);
            if g0 < LVT_GATE_TO_SIDE {
                return Err(format!(
                    "a low-Vt gate lies closer than {} um to the left side",
                    LVT_GATE_TO_SIDE
                )
                .into());
            }
            let (y0, y1) = if s.device.is_pmos() {
                (s.y0 - rule::LVTN_4B, s.y1 + rule::LVTN_4B)
            } else if s.y1 <= MIDDLE {
                (LVTN_EDGE_INSET, s.y1 + rule::LVTN_4B)
            } else {
                (s.y0 - rule::LVTN_4B, HEIGHT - LVTN_EDGE_INSET)
            };
            low_vt.push((y0, y1));
        }
        if s.device == Device::Pfet01v8Hvt {
            hvt_gates.push(Rect::new(g0, s.y0, g1, s.y1));
        }
    }
    symbolic.strips.extend(pulldown_strips);
    symbolic.strips.push(pullups);

    let sites = (extent.0 + SITE_WIDTH.0 - 1) / SITE_WIDTH.0;
    let width = SITE_WIDTH * sites;
    let mut layout = Layout::new(name, width, HEIGHT, SITE, MacroClass::Core);

    frame::boundary(&mut layout);
    frame::rails(&mut layout, false);
    frame::nwell(&mut layout);
    frame::select_bands(&mut layout);
    let lvtn: Vec<Rect> = low_vt
        .into_iter()
        .map(|(y0, y1)| Rect::new(LVTN_SIDE_INSET, y0, width - LVTN_SIDE_INSET, y1))
        .collect();
    let lvtn = symbolic::merge_close(lvtn, rule::LVTN_2);

    // hvtp follows the kit's band where the cell has no low-Vt device; otherwise it hugs the
    // pfet_01v8_hvt gates, because the band would come within lvtn.9 of the lvtn
    let mut hvtp = Vec::new();
    if lvtn.is_empty() && !hvt_gates.is_empty() {
        hvtp.push(Rect::new(Nm::ZERO, HVTP_BOTTOM, width, upper(HVTP_BOTTOM)));
    } else {
        hvtp.extend(hvt_gates.iter().map(|gates| gates.inflate(rule::HVTP_3)));
    }
    let hvtp = symbolic::merge_close(hvtp, rule::HVTP_2);
    for h in &hvtp {
        if let Some(l) = lvtn.iter().find(|l| l.distance(h) < rule::LVTN_9) {
            return Err(format!("hvtp {h} comes within lvtn.9 ({} um) of lvtn {l}", rule::LVTN_9).into());
        }
    }
    for rect in lvtn {
        layout.add(Layer::Lvtn, rect, None);
    }
    for rect in hvtp {
        layout.add(Layer::Hvtp, rect, None);
    }

    symbolic::render(&symbolic, &mut layout).map_err(|e| e.what)?;

    // the poly joins the two bars, so each bar's contacts are tied in metal on their own
    let lower = Rect::new(Nm::ZERO, -HEIGHT, width, MIDDLE);
    let upper_half = Rect::new(Nm::ZERO, MIDDLE, width, HEIGHT * 2);
    let mut nets = wire::supply_nets(width);
    nets.push(RouteNet::new("A/lower", "A", Some(lower)));
    nets.push(RouteNet::new("A/upper", "A", Some(upper_half)));
    nets.push(RouteNet::new("Y", "Y", None));
    let route = wire::wire(&mut layout, &nets)?;

    // pins: A on the first poly contact of the lower bar, Y on the first drain column of the band
    let a_rect = layout
        .shapes
        .iter()
        .find(|s| s.layer == Layer::Li1 && s.net.as_deref() == Some("A"))
        .map(|s| s.rect)
        .ok_or("no li1 for A")?;
    let y_rect = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Li1 && s.net.as_deref() == Some("Y"))
        .find(|s| s.rect.y0 < MIDDLE && s.rect.y1 > MIDDLE)
        .map(|s| s.rect)
        .ok_or("no band drain for Y")?;
    let mut pins = vec![
        frame::signal_pin(&mut layout, "A", Direction::Input, a_rect, Some(lower)),
        frame::signal_pin(&mut layout, "Y", Direction::Output, y_rect, None),
    ];
    pins.extend(frame::supply_pins(&mut layout, true));
    layout.pins = pins;
    Ok(Built { layout, route })
}
