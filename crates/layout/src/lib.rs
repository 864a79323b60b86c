pub mod gds;
pub mod lef;
pub mod mag;
pub mod symbolic;
pub mod write;

use tech::{Layer, Nm, Point, Rect};

/// One drawn rectangle. `net` names the electrical net of conducting shapes where it is known.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

impl Shape {
    pub fn new(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
        Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        }
    }
}

/// A port label: the text sits at the centre of `rect`, which is also drawn on the pin purpose.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// A LEF pin. `ports` are the shapes the abstract offers for the pin, on li1, met1, met2, nwell or
/// pwell. The pins are kept in the cell's port order, which the schematic shares.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
    /// Rails that abut the neighbouring cell's (LEF `SHAPE ABUTMENT`).
    pub abutment: bool,
    pub ports: Vec<(Layer, Rect)>,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum MacroClass {
    Core,
    Block,
}

/// A placed copy of another layout, optionally mirrored about its own x axis (MX) before the move.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub at: Point,
    pub mirror_x_axis: bool,
}

/// A cell as rectangles, with its outline at the origin.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Layout {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub site: String,
    pub class: MacroClass,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
}

impl Layout {
    pub fn new(name: &str, width: Nm, height: Nm, site: &str, class: MacroClass) -> Layout {
        Layout {
            name: name.to_string(),
            width,
            height,
            site: site.to_string(),
            class,
            shapes: Vec::new(),
            labels: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
        }
    }

    pub fn outline(&self) -> Rect {
        Rect::new(Nm::ZERO, Nm::ZERO, self.width, self.height)
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape::new(layer, rect, net));
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
}
