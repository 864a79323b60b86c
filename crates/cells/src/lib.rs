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
pub use wire::RouteStats;

/// Builds one planned cell to rectangles, routed.
pub fn build(file: &str, plan: &CellPlan) -> Result<(Layout, RouteStats), CellError> {
    let fail = |cause: Cause| CellError {
        file: file.to_string(),
        cell: Some(plan.name().to_string()),
        cause,
    };
    match plan {
        CellPlan::Repeater { name, fingers, band, band_gap } => repeater::build(name, fingers, band, *band_gap)
            .map(|built| (built.layout, built.route))
            .map_err(fail),
        CellPlan::Tap { name } => tap::build(name).map_err(fail),
        CellPlan::Tie { name, devices } => tie::build(name, devices).map_err(fail),
        CellPlan::Fill { name, sites } => fill::build(name, *sites).map_err(fail),
    }
}
