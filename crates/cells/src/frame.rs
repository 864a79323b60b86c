use layout::{Direction, Label, Layout, Pin, PinUse};
use tech::{rule, Layer, Nm, Point, Rect};

use crate::template::*;

/// VGND on both outer edges and VPWR in the middle, met1 over li1 with an mcon on every site. A
/// cell whose li1 crosses the middle, as a pull-up band's contact columns do, has no li1 under VPWR.
pub fn rails(layout: &mut Layout, vpwr_li1: bool) {
    let width = layout.width;
    for (y, net) in [(Nm::ZERO, "VGND"), (MIDDLE, "VPWR"), (HEIGHT, "VGND")] {
        layout.add(
            Layer::Met1,
            Rect::new(Nm::ZERO, y - RAIL_MET1_HALF, width, y + RAIL_MET1_HALF),
            Some(net),
        );
        if net == "VPWR" && !vpwr_li1 {
            continue;
        }
        layout.add(
            Layer::Li1,
            Rect::new(Nm::ZERO, y - RAIL_LI1_HALF, width, y + RAIL_LI1_HALF),
            Some(net),
        );
        let sites = width.0 / SITE_WIDTH.0;
        for site in 0..sites {
            let x = SITE_WIDTH * site + SITE_WIDTH / 2;
            layout.add(
                Layer::Mcon,
                Rect::centred(Point::new(x, y), rule::CT_1, rule::CT_1),
                Some(net),
            );
        }
    }
}

/// The n-well band across the middle, reaching past both sides as a kit row's does.
pub fn nwell(layout: &mut Layout) {
    layout.add(
        Layer::Nwell,
        Rect::new(
            -NWELL_PAST_SIDE,
            NWELL_BOTTOM,
            layout.width + NWELL_PAST_SIDE,
            upper(NWELL_BOTTOM),
        ),
        Some("VPB"),
    );
}

/// nsdm under both pull-down strips and psdm over the n-well band, on the kit's lines.
pub fn select_bands(layout: &mut Layout) {
    let width = layout.width;
    layout.add(Layer::Nsdm, Rect::new(Nm::ZERO, NSDM_BOTTOM, width, NSDM_TOP), None);
    layout.add(
        Layer::Nsdm,
        Rect::new(Nm::ZERO, upper(NSDM_TOP), width, upper(NSDM_BOTTOM)),
        None,
    );
    layout.add(
        Layer::Psdm,
        Rect::new(Nm::ZERO, PSDM_BOTTOM, width, upper(PSDM_BOTTOM)),
        None,
    );
}

pub fn boundary(layout: &mut Layout) {
    let outline = layout.outline();
    layout.add(Layer::PrBoundary, outline, None);
    layout.add(Layer::AreaidSc, outline, None);
}

fn label(layout: &mut Layout, layer: Layer, text: &str, rect: Rect) {
    layout.labels.push(Label {
        layer,
        text: text.to_string(),
        rect,
    });
}

/// Labels and LEF pins of the supplies: both VGND rails, the VPWR rail, and the well ties.
pub fn supply_pins(layout: &mut Layout, wells: bool) -> Vec<Pin> {
    let width = layout.width;
    let lower = Rect::new(Nm::ZERO, -RAIL_MET1_HALF, width, RAIL_MET1_HALF);
    let top = Rect::new(Nm::ZERO, HEIGHT - RAIL_MET1_HALF, width, HEIGHT + RAIL_MET1_HALF);
    let middle = Rect::new(Nm::ZERO, MIDDLE - RAIL_MET1_HALF, width, MIDDLE + RAIL_MET1_HALF);
    label(layout, Layer::Met1, "VGND", lower);
    label(layout, Layer::Met1, "VGND", top);
    label(layout, Layer::Met1, "VPWR", middle);

    let mut pins = vec![Pin {
        name: "VGND".into(),
        direction: Direction::Inout,
        use_: PinUse::Ground,
        abutment: true,
        ports: vec![(Layer::Met1, lower), (Layer::Met1, top)],
    }];
    if wells {
        // the substrate label sits in the lower pull-down area, the n-well label on the band
        let inset = FIRST_CONTACT_X.min(width / 4);
        let substrate = Rect::new(inset, RAIL_MET1_HALF + Nm(100), width - inset, NSDM_TOP - Nm(100));
        let substrate_top = substrate.mirror_y(MIDDLE);
        let well = Rect::new(
            -NWELL_PAST_SIDE,
            NWELL_BOTTOM,
            width + NWELL_PAST_SIDE,
            upper(NWELL_BOTTOM),
        );
        label(layout, Layer::Pwell, "VNB", substrate);
        label(layout, Layer::Nwell, "VPB", well);
        pins.push(Pin {
            name: "VNB".into(),
            direction: Direction::Inout,
            use_: PinUse::Ground,
            abutment: false,
            ports: vec![(Layer::Pwell, substrate), (Layer::Pwell, substrate_top)],
        });
        pins.push(Pin {
            name: "VPB".into(),
            direction: Direction::Inout,
            use_: PinUse::Power,
            abutment: false,
            ports: vec![(Layer::Nwell, well)],
        });
    }
    pins.push(Pin {
        name: "VPWR".into(),
        direction: Direction::Inout,
        use_: PinUse::Power,
        abutment: true,
        ports: vec![(Layer::Met1, middle)],
    });
    pins
}

/// A signal pin on li1: labelled at `rect`, and offering every metal shape of its net in LEF, or
/// those inside `region` where the net's metal is in pieces that only poly joins.
pub fn signal_pin(layout: &mut Layout, name: &str, direction: Direction, rect: Rect, region: Option<Rect>) -> Pin {
    label(layout, Layer::Li1, name, rect);
    let ports = layout
        .shapes
        .iter()
        .filter(|s| s.net.as_deref() == Some(name) && s.layer.is_metal())
        .filter(|s| region.is_none_or(|r| r.encloses(&s.rect)))
        .map(|s| (s.layer, s.rect))
        .collect();
    Pin {
        name: name.to_string(),
        direction,
        use_: PinUse::Signal,
        abutment: false,
        ports,
    }
}
