//! envat_tie: the pull-down in the lower half row holds LO and takes its gate from HI, the pull-up
//! in the upper half row holds HI and takes its gate from LO, so no gate sits on a rail.

use layout::symbolic::{self, DiffContact, Gate, PolyBar, PolyContact, Strip, Symbolic};
use layout::{Direction, Layout, MacroClass};
use tech::{rule, Layer, Nm, Point, Rect};

use crate::frame;
use crate::library::TiePlan;
use crate::template::*;
use crate::wire::{self, RouteNet, RouteStats};

/// Source, gate and drain sit on three half-site tracks, with both gates on the middle one.
const SOURCE_X: Nm = FIRST_CONTACT_X;
const GATE_X: Nm = Nm(FIRST_CONTACT_X.0 + SITE_WIDTH.0 / 2);
const DRAIN_X: Nm = Nm(FIRST_CONTACT_X.0 + SITE_WIDTH.0);

fn device_strip(plan: &TiePlan, pullup: bool) -> Result<Strip, String> {
    let (device, width, supply, output, input) = if pullup {
        (plan.pullup, plan.pullup_width, "VPWR", "HI", "LO")
    } else {
        (plan.pulldown, plan.pulldown_width, "VGND", "LO", "HI")
    };
    if device.contacted_pitch() > SITE_WIDTH {
        return Err(format!("{device} does not fit a tie's contacted pitch of one site"));
    }
    if width < rule::MODEL_MIN_W {
        return Err(format!("{device} gate of {width} um is under the models' least of {} um", rule::MODEL_MIN_W));
    }
    let (y0, y1, bar_edge) = if pullup {
        (PULLUP_BOTTOM, PULLUP_BOTTOM + width, POLY_BAR_TOP)
    } else {
        (PULLDOWN_TOP - width, PULLDOWN_TOP, POLY_BAR_BOTTOM)
    };
    let room = if pullup {
        PULLUP_TOP_SAME - PULLUP_BOTTOM
    } else {
        PULLDOWN_TOP - pulldown_floor(device)
    };
    if width > room {
        return Err(format!("a {device} gate of {width} um exceeds its {room} um strip"));
    }
    Ok(Strip {
        device,
        y0,
        y1,
        contacts: vec![
            DiffContact { x: SOURCE_X, net: supply.into() },
            DiffContact { x: DRAIN_X, net: output.into() },
        ],
        gates: vec![Gate {
            x: GATE_X,
            length: device.min_length(),
            net: input.into(),
        }],
        bar_edge,
    })
}

pub fn build(name: &str, plan: &TiePlan) -> Result<(Layout, RouteStats), String> {
    let width = {
        let extent = DRAIN_X + symbolic::DIFF_END + SIDE_MARGIN;
        SITE_WIDTH * ((extent.0 + SITE_WIDTH.0 - 1) / SITE_WIDTH.0)
    };
    let mut layout = Layout::new(name, width, HEIGHT, SITE, MacroClass::Core);
    frame::boundary(&mut layout);
    frame::rails(&mut layout);
    frame::nwell(&mut layout);
    frame::select_bands(&mut layout);

    // each gate's bar only just holds its poly contact
    let bar_half = rule::LICON_1 / 2 + rule::LICON_8;
    let bar = Rect::new(GATE_X - bar_half, POLY_BAR_BOTTOM, GATE_X + bar_half, POLY_BAR_TOP);
    if plan.pulldown.is_low_vt() || plan.pullup.is_low_vt() {
        return Err("a tie is drawn with standard and high-Vt devices only".into());
    }
    let down = device_strip(plan, false)?;
    let mut up = device_strip(plan, true)?;
    up.y0 = upper(PULLUP_BOTTOM + plan.pullup_width);
    up.y1 = upper(PULLUP_BOTTOM);
    up.bar_edge = upper(POLY_BAR_TOP);
    let diffusion = [
        Rect::new(SOURCE_X, down.y0, DRAIN_X, down.y1),
        Rect::new(SOURCE_X, up.y0, DRAIN_X, up.y1),
    ];
    let symbolic = Symbolic {
        strips: vec![down, up],
        bars: vec![
            PolyBar { rect: bar, net: "HI".into() },
            PolyBar { rect: bar.mirror_y(MIDDLE), net: "LO".into() },
        ],
        poly_contacts: vec![
            PolyContact { at: Point::new(GATE_X, POLY_CONTACT_Y), net: "HI".into() },
            PolyContact { at: Point::new(GATE_X, upper(POLY_CONTACT_Y)), net: "LO".into() },
        ],
        taps: Vec::new(),
    };

    if plan.pullup.implant() == Some(Layer::Hvtp) {
        layout.add(Layer::Hvtp, Rect::new(Nm::ZERO, HVTP_BOTTOM, width, upper(HVTP_BOTTOM)), None);
    }

    symbolic::render(&symbolic, &mut layout).map_err(|e| e.what)?;

    let mut nets = wire::supply_nets(width);
    nets.push(RouteNet::new("HI", "HI", None));
    nets.push(RouteNet::new("LO", "LO", None));
    let route = wire::wire(&mut layout, &nets)?;

    // pins on the drains
    let drain = |layout: &Layout, net: &str, strip: &Rect| {
        layout
            .shapes_on(Layer::Li1)
            .filter(|s| s.net.as_deref() == Some(net) && s.rect.overlaps(strip))
            .map(|s| s.rect)
            .next()
            .ok_or_else(|| format!("no li1 over the {net} drain"))
    };
    let lo = drain(&layout, "LO", &diffusion[0])?;
    let hi = drain(&layout, "HI", &diffusion[1])?;
    let mut pins = vec![
        frame::signal_pin(&mut layout, "HI", Direction::Output, hi),
        frame::signal_pin(&mut layout, "LO", Direction::Output, lo),
    ];
    pins.extend(frame::supply_pins(&mut layout, true));
    layout.pins = pins;
    Ok((layout, route))
}
