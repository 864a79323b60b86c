use layout::{Layout, MacroClass};

use crate::frame;
use crate::library::Cause;
use crate::template::*;
use crate::wire::RouteStats;

pub fn build(name: &str, sites: i64) -> Result<(Layout, RouteStats), Cause> {
    let mut layout = Layout::new(name, SITE_WIDTH * sites, HEIGHT, SITE, MacroClass::Core);
    frame::boundary(&mut layout);
    frame::rails(&mut layout, true);
    frame::nwell(&mut layout);
    frame::select_bands(&mut layout);
    layout.pins = frame::supply_pins(&mut layout, true);
    Ok((layout, RouteStats::default()))
}
