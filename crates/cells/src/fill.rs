//! Fillers: the rails, the n-well band and the select bands of the template, and nothing else.

use layout::{Layout, MacroClass};

use crate::frame;
use crate::template::*;
use crate::wire::RouteStats;

pub fn build(name: &str, sites: i64) -> Result<(Layout, RouteStats), String> {
    let mut layout = Layout::new(name, SITE_WIDTH * sites, HEIGHT, SITE, MacroClass::Core);
    frame::boundary(&mut layout);
    frame::rails(&mut layout);
    frame::nwell(&mut layout);
    frame::select_bands(&mut layout);
    layout.pins = frame::supply_pins(&mut layout, true);
    Ok((layout, RouteStats::default()))
}
