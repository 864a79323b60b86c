pub mod array;
pub mod fill;
pub mod frame;
pub mod library;
pub mod repeater;
pub mod tap;
pub mod template;
pub mod tie;
pub mod wire;

use layout::Layout;

pub use library::{Cause, CellError, CellPlan, Library};
pub use repeater::{Contacts, Rounding};
pub use wire::RouteStats;

/// A cell built to rectangles and routed, with a repeater's contact plan and the pooled pull-ups
/// that the grid rounded.
pub struct Cell {
    pub layout: Layout,
    pub route: RouteStats,
    pub contacts: Option<Contacts>,
    pub rounded: Vec<Rounding>,
}

impl Cell {
    fn plain((layout, route): (Layout, RouteStats)) -> Cell {
        Cell {
            layout,
            route,
            contacts: None,
            rounded: Vec::new(),
        }
    }
}

pub fn build(file: &str, plan: &CellPlan) -> Result<Cell, CellError> {
    let fail = |cause: Cause| CellError {
        file: file.to_string(),
        cell: Some(plan.name().to_string()),
        cause,
    };
    match plan {
        CellPlan::Repeater { name, fingers, band, band_gap } => repeater::build(name, fingers, band, *band_gap)
            .map(|built| Cell {
                layout: built.layout,
                route: built.route,
                contacts: Some(built.contacts),
                rounded: built.rounded,
            })
            .map_err(fail),
        CellPlan::Tap { name } => tap::build(name).map(Cell::plain).map_err(fail),
        CellPlan::Tie { name, devices } => tie::build(name, devices).map(Cell::plain).map_err(fail),
        CellPlan::Fill { name, sites } => fill::build(name, *sites).map(Cell::plain).map_err(fail),
    }
}
