use layout::symbolic::{self, DiffContact, Gate, PolyBar, PolyContact, Strip, Symbolic};
use layout::{Direction, Layout, MacroClass};
use tech::{rule, Device, Layer, Nm, Point, Rect};

use crate::frame;
use crate::library::{least_width, Cause, TiePlan};
use crate::repeater::mirror_strip;
use crate::template::*;
use crate::wire::{self, RouteNet, RouteStats};

/// Source, gate and drain sit on three half-site tracks, with every gate on the middle one.
const SOURCE_X: Nm = FIRST_CONTACT_X;
const GATE_X: Nm = Nm(FIRST_CONTACT_X.0 + SITE_WIDTH.0 / 2);
const DRAIN_X: Nm = Nm(FIRST_CONTACT_X.0 + SITE_WIDTH.0);

/// A one-gate strip in lower-half coordinates: source on its rail, drain on `output`.
fn device_strip(device: Device, width: Nm, output: &str, gate: &str) -> Result<Strip, String> {
    if device.contacted_pitch() > SITE_WIDTH {
        return Err(format!("{device} does not fit a tie's contacted pitch of one site"));
    }
    least_width(device, width, &format!("the {output} gate"))?;
    let (y0, y1, bar_edge, room, supply) = if device.is_pmos() {
        let room = PULLUP_TOP_SAME - PULLUP_BOTTOM;
        (PULLUP_BOTTOM, PULLUP_BOTTOM + width, POLY_BAR_TOP, room, "VPWR")
    } else {
        let room = PULLDOWN_TOP - pulldown_floor(device);
        (PULLDOWN_TOP - width, PULLDOWN_TOP, POLY_BAR_BOTTOM, room, "VGND")
    };
    if width > room {
        return Err(format!("a {device} gate of {width} um exceeds its {room} um strip"));
    }
    Ok(Strip {
        device,
        y0,
        y1,
        contacts: vec![
            DiffContact::new(SOURCE_X, supply),
            DiffContact::new(DRAIN_X, output),
        ],
        gates: vec![Gate {
            x: GATE_X,
            length: device.min_length(),
            net: gate.into(),
        }],
        poly: symbolic::to_bar(y0, y1, bar_edge),
    })
}

fn diffusion(strip: &Strip) -> Rect {
    Rect::new(SOURCE_X, strip.y0, DRAIN_X, strip.y1)
}

pub fn build(name: &str, plan: &TiePlan) -> Result<(Layout, RouteStats), Cause> {
    if plan.pulldown.is_low_vt() || plan.pullup.is_low_vt() {
        return Err("a tie is drawn with standard and high-Vt devices only".into());
    }
    let width = {
        let extent = DRAIN_X + symbolic::DIFF_END + SIDE_MARGIN;
        SITE_WIDTH * ((extent.0 + SITE_WIDTH.0 - 1) / SITE_WIDTH.0)
    };
    let mut layout = Layout::new(name, width, HEIGHT, SITE, MacroClass::Core);
    frame::boundary(&mut layout);
    frame::rails(&mut layout, false);
    frame::nwell(&mut layout);
    frame::select_bands(&mut layout);
    if plan.pullup.implant() == Some(Layer::Hvtp) {
        layout.add(Layer::Hvtp, Rect::new(Nm::ZERO, HVTP_BOTTOM, width, upper(HVTP_BOTTOM)), None);
    }

    // the diode holds the pull-up's gate low
    let low = device_strip(plan.pulldown, plan.pulldown_width, "LO", "HI")?;
    let diode = mirror_strip(device_strip(plan.pulldown, plan.pulldown_width, "DIODE", "DIODE")?);
    let high = mirror_strip(device_strip(plan.pullup, plan.pullup_width, "HI", "DIODE")?);
    let pins = [diffusion(&low), diffusion(&high)];

    // each bar only just holds its poly contact
    let bar_half = rule::LICON_1 / 2 + rule::LICON_8;
    let bar = Rect::new(GATE_X - bar_half, POLY_BAR_BOTTOM, GATE_X + bar_half, POLY_BAR_TOP);
    let symbolic = Symbolic {
        strips: vec![low, diode, high],
        bars: vec![
            PolyBar { rect: bar, net: "HI".into() },
            PolyBar { rect: bar.mirror_y(MIDDLE), net: "DIODE".into() },
        ],
        poly_contacts: vec![
            PolyContact { at: Point::new(GATE_X, POLY_CONTACT_Y), net: "HI".into() },
            PolyContact { at: Point::new(GATE_X, upper(POLY_CONTACT_Y)), net: "DIODE".into() },
        ],
        taps: Vec::new(),
    };
    symbolic::render(&symbolic, &mut layout).map_err(|e| e.what)?;

    let mut nets = wire::supply_nets(width);
    nets.push(RouteNet::new("HI", "HI", None));
    nets.push(RouteNet::new("DIODE", "DIODE", None));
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
    let lo = drain(&layout, "LO", &pins[0])?;
    let hi = drain(&layout, "HI", &pins[1])?;
    let mut pins = vec![
        frame::signal_pin(&mut layout, "HI", Direction::Output, hi, None),
        frame::signal_pin(&mut layout, "LO", Direction::Output, lo, None),
    ];
    pins.extend(frame::supply_pins(&mut layout, true));
    layout.pins = pins;
    Ok((layout, route))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tie_strips_at_their_room_and_a_grid_step_past() {
        assert!(device_strip(Device::Nfet01v8, Nm(650), "LO", "HI").is_ok());
        let err = device_strip(Device::Nfet01v8, Nm(655), "LO", "HI").unwrap_err();
        assert_eq!(err, "a nfet_01v8 gate of 0.655 um exceeds its 0.650 um strip");
        assert!(device_strip(Device::Pfet01v8Hvt, Nm(1000), "HI", "DIODE").is_ok());
        assert!(device_strip(Device::Pfet01v8Hvt, Nm(1005), "HI", "DIODE").is_err());
        assert!(device_strip(Device::Nfet01v8, Nm(415), "LO", "HI").is_err());
    }
}
