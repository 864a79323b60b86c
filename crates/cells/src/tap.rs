use layout::symbolic::{self, Symbolic, Tap};
use layout::{Layout, MacroClass};
use tech::{rule, Layer, Nm, Rect};

use crate::frame;
use crate::library::Cause;
use crate::template::*;
use crate::wire::{self, RouteStats};

const TAP_X: (Nm, Nm) = (Nm(TAP_CENTRE.0 - rule::LICON_1.0 / 2), Nm(TAP_CENTRE.0 + rule::LICON_1.0 / 2));
const PTAP: (Nm, Nm) = (Nm(320), Nm(845));
const NTAP: (Nm, Nm) = (Nm(1525), Nm(2440));

pub fn build(name: &str) -> Result<(Layout, RouteStats), Cause> {
    let width = SITE_WIDTH;
    let mut layout = Layout::new(name, width, HEIGHT, SITE, MacroClass::Core);
    frame::boundary(&mut layout);
    frame::rails(&mut layout, true);
    frame::nwell(&mut layout);

    let ptap = Rect::new(TAP_X.0, PTAP.0, TAP_X.1, PTAP.1);
    let ntap = Rect::new(TAP_X.0, NTAP.0, TAP_X.1, NTAP.1);
    let symbolic = Symbolic {
        taps: vec![
            Tap { rect: ptap, net: "VGND".into() },
            Tap { rect: ptap.mirror_y(MIDDLE), net: "VGND".into() },
            Tap { rect: ntap, net: "VPWR".into() },
            Tap { rect: ntap.mirror_y(MIDDLE), net: "VPWR".into() },
        ],
        ..Default::default()
    };

    // implants on the kit tap's lines: psdm over the substrate ties, nsdm over the well ties and
    // along the outer edges where the neighbours' nsdm runs
    let psdm = Rect::new(Nm::ZERO, Nm(190), width, Nm(975));
    let nsdm_edge = Rect::new(Nm::ZERO, Nm(-190), width, Nm(190));
    let nsdm_well = Rect::new(Nm::ZERO, Nm(1395), width, upper(Nm(1395)));
    layout.add(Layer::Psdm, psdm, None);
    layout.add(Layer::Psdm, psdm.mirror_y(MIDDLE), None);
    layout.add(Layer::Nsdm, nsdm_edge, None);
    layout.add(Layer::Nsdm, nsdm_edge.mirror_y(MIDDLE), None);
    layout.add(Layer::Nsdm, nsdm_well, None);

    symbolic::render(&symbolic, &mut layout).map_err(|e| e.what)?;

    let stats = wire::wire(&mut layout, &wire::supply_nets(width))?;
    layout.pins = frame::supply_pins(&mut layout, false);
    Ok((layout, stats))
}
