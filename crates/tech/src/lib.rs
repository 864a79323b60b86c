pub mod device;
pub mod geom;
pub mod grid;
pub mod layer;
pub mod rule;
pub mod stack;

pub use device::Device;
pub use geom::{Nm, Point, Rect, MFG_GRID};
pub use grid::{TrackGrid, GRID};
pub use layer::Layer;
