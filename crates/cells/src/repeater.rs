use layout::symbolic::{self, DiffContact, Gate, PolyBar, PolyContact, Strip, Symbolic};
use layout::{Direction, Layout, MacroClass};
use tech::{rule, Device, Layer, Nm, Point, Rect, GRID};

use crate::frame;
use crate::library::{Cause, Finger, Half};
use crate::template::*;
use crate::wire::{self, RouteNet, RouteStats};

/// Gates of one half row, in finger order.
struct HalfPlan {
    half: Half,
    pulldown: Device,
    pullup: Device,
    pulldown_width: Nm,
    pullup_width: Nm,
    pulldowns: usize,
    pullups: usize,
}

fn same_width(widths: &[Nm], what: &str) -> Result<Nm, String> {
    let first = widths[0];
    if widths.iter().any(|&w| w != first) {
        return Err(format!("{what} gates of one half row differ in width, which one strip cannot draw"));
    }
    Ok(first)
}

fn half_plan(fingers: &[&Finger], half: Half) -> Result<Option<HalfPlan>, String> {
    if fingers.is_empty() {
        return Ok(None);
    }
    let down: Vec<Nm> = fingers.iter().flat_map(|f| f.pulldown_widths.clone()).collect();
    let up: Vec<Nm> = fingers.iter().flat_map(|f| f.pullup_widths.clone()).collect();
    let plan = HalfPlan {
        half,
        pulldown: fingers[0].pulldown,
        pullup: fingers[0].pullup,
        pulldown_width: same_width(&down, "pull-down")?,
        pullup_width: same_width(&up, "pull-up")?,
        pulldowns: down.len(),
        pullups: up.len(),
    };

    for (device, width) in [(plan.pulldown, plan.pulldown_width), (plan.pullup, plan.pullup_width)] {
        if width < rule::MODEL_MIN_W {
            return Err(format!(
                "{device} gate of {width} um is under the models' least of {} um",
                rule::MODEL_MIN_W
            ));
        }
    }
    let room = PULLDOWN_TOP - pulldown_floor(plan.pulldown);
    if plan.pulldown_width > room {
        return Err(format!(
            "finger plan does not fit the template: a {} pull-down gate of {} um exceeds its {} um strip; split the finger's pull-down into more gates",
            plan.pulldown, plan.pulldown_width, room
        ));
    }
    let room = pullup_room(plan.pulldown, plan.pullup, false);
    if plan.pullup_width > room {
        return Err(format!(
            "finger plan does not fit the template: a {} pull-up gate of {} um exceeds its {} um strip; split the finger's pull-up into more gates",
            plan.pullup, plan.pullup_width, room
        ));
    }
    Ok(Some(plan))
}

/// Contacts alternate between the supply and Y, with the gates centred between them.
fn strip(device: Device, y0: Nm, y1: Nm, gates: usize, supply: &str, bar_edge: Nm) -> Strip {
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
        bar_edge,
    }
}

pub(crate) fn mirror_strip(mut strip: Strip) -> Strip {
    let (y0, y1) = (upper(strip.y1), upper(strip.y0));
    strip.y0 = y0;
    strip.y1 = y1;
    strip.bar_edge = upper(strip.bar_edge);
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

pub fn build(name: &str, fingers: &[Finger]) -> Result<Built, Cause> {
    let flavour = &fingers[0].flavour;
    if let Some(other) = fingers.iter().find(|f| &f.flavour != flavour) {
        return Err(format!(
            "fingers of flavours {flavour} and {} in one cell: mixed cells are not drawn yet",
            other.flavour
        )
        .into());
    }

    let mut plans = Vec::new();
    for half in [Half::Lower, Half::Upper] {
        let members: Vec<&Finger> = fingers.iter().filter(|f| f.half == half).collect();
        if let Some(plan) = half_plan(&members, half)? {
            plans.push(plan);
        }
    }

    // strips and bars, lower half first
    let mut symbolic = Symbolic::default();
    let mut extent = Nm::ZERO;
    let mut lowest_vt_edge = Nm::ZERO;
    let mut low_vt_regions = Vec::new();
    let mut hvt_gates = Vec::new();
    for plan in &plans {
        let down = strip(
            plan.pulldown,
            PULLDOWN_TOP - plan.pulldown_width,
            PULLDOWN_TOP,
            plan.pulldowns,
            "VGND",
            POLY_BAR_BOTTOM,
        );
        let up_floor = pullup_floor(plan.pulldown, plan.pullup);
        let up = strip(
            plan.pullup,
            up_floor,
            up_floor + plan.pullup_width,
            plan.pullups,
            "VPWR",
            POLY_BAR_TOP,
        );

        let (d0, d1) = gate_extent(&down);
        let (u0, u1) = gate_extent(&up);
        let bar = Rect::new(d0.min(u0), POLY_BAR_BOTTOM, d1.max(u1), POLY_BAR_TOP);

        // poly contacts on the pull-up's supply columns, where the bar holds them
        let margin = rule::LICON_1 / 2 + rule::LICON_8;
        let mut contacts: Vec<Nm> = up
            .contacts
            .iter()
            .filter(|c| c.net == "VPWR" && c.x - margin >= bar.x0 && c.x + margin <= bar.x1)
            .map(|c| c.x)
            .collect();
        if contacts.is_empty() {
            let centre = bar.centre().x;
            contacts.push(centre - Nm(centre.0.rem_euclid(GRID.step_x.0)));
        }

        for s in [&down, &up] {
            let last = s.contacts.last().unwrap().x;
            extent = extent.max(last + symbolic::DIFF_END + SIDE_MARGIN);
            if s.device.is_low_vt() {
                let (g0, g1) = gate_extent(s);
                extent = extent.max(g1 + LVT_GATE_TO_SIDE);
                lowest_vt_edge = lowest_vt_edge.min(g0 - LVT_GATE_TO_SIDE);
                let y = if s.device.is_pmos() {
                    (s.y0 - rule::LVTN_4B, MIDDLE)
                } else {
                    (LVTN_EDGE_INSET, s.y1 + rule::LVTN_4B)
                };
                low_vt_regions.push(y);
            }
            if s.device == Device::Pfet01v8Hvt {
                let (g0, g1) = gate_extent(s);
                hvt_gates.push(Rect::new(g0, s.y0, g1, s.y1));
            }
        }

        let (down, up, bar, contacts) = match plan.half {
            Half::Lower => (down, up, bar, contacts),
            Half::Upper => (
                mirror_strip(down),
                mirror_strip(up),
                bar.mirror_y(MIDDLE),
                contacts,
            ),
        };
        let contact_y = match plan.half {
            Half::Lower => POLY_CONTACT_Y,
            Half::Upper => upper(POLY_CONTACT_Y),
        };
        symbolic.strips.push(down);
        symbolic.strips.push(up);
        symbolic.bars.push(PolyBar {
            rect: bar,
            net: "A".into(),
        });
        for x in contacts {
            symbolic.poly_contacts.push(PolyContact {
                at: Point::new(x, contact_y),
                net: "A".into(),
            });
        }
    }
    if lowest_vt_edge < Nm::ZERO {
        return Err(format!(
            "a low-Vt gate lies closer than {} um to the left side",
            LVT_GATE_TO_SIDE
        )
        .into());
    }

    let sites = (extent.0 + SITE_WIDTH.0 - 1) / SITE_WIDTH.0;
    let width = SITE_WIDTH * sites;
    let mut layout = Layout::new(name, width, HEIGHT, SITE, MacroClass::Core);

    frame::boundary(&mut layout);
    frame::rails(&mut layout);
    frame::nwell(&mut layout);
    frame::select_bands(&mut layout);
    let mut lvtn = Vec::new();
    for (y0, y1) in low_vt_regions {
        let lower = Rect::new(LVTN_SIDE_INSET, y0, width - LVTN_SIDE_INSET, y1);
        lvtn.push(lower);
        lvtn.push(lower.mirror_y(MIDDLE));
    }
    let lvtn = symbolic::merge_close(lvtn, rule::LVTN_2);

    // hvtp follows the kit's band where the cell has no low-Vt device; otherwise it hugs the
    // pfet_01v8_hvt gates, because the band would come within lvtn.9 of the lvtn
    let mut hvtp = Vec::new();
    if lvtn.is_empty() && !hvt_gates.is_empty() {
        hvtp.push(Rect::new(Nm::ZERO, HVTP_BOTTOM, width, upper(HVTP_BOTTOM)));
    } else {
        for gates in hvt_gates {
            let lower = gates.inflate(rule::HVTP_3);
            hvtp.push(lower);
            hvtp.push(lower.mirror_y(MIDDLE));
        }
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

    let mut nets = wire::supply_nets(width);
    nets.push(RouteNet::new("A", "A", None));
    nets.push(RouteNet::new("Y", "Y", None));
    let route = wire::wire(&mut layout, &nets)?;

    // pins: A on the first poly contact, Y on the first pull-up drain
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
        .find(|s| s.rect.y0 >= PULLUP_BOTTOM && s.rect.y1 <= MIDDLE)
        .map(|s| s.rect)
        .ok_or("no pull-up drain for Y")?;
    let mut pins = vec![
        frame::signal_pin(&mut layout, "A", Direction::Input, a_rect),
        frame::signal_pin(&mut layout, "Y", Direction::Output, y_rect),
    ];
    pins.extend(frame::supply_pins(&mut layout, true));
    layout.pins = pins;
    Ok(Built { layout, route })
}
