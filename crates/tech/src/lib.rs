//! SKY130 technology data for Envat: geometry in nanometres, the kit's layers and their GDS pairs,
//! the design-rule values the generator relies on, and the routing track grid.

pub mod device;
pub mod geom;
pub mod grid;
pub mod layer;
pub mod rule;
pub mod stack;

pub use device::Device;
pub use geom::{Nm, Point, Rect, MFG_GRID};
pub use grid::{Track, TrackGrid, GRID};
pub use layer::Layer;
