use std::fmt;
use std::ops::{Add, AddAssign, Div, Mul, Neg, Sub, SubAssign};

/// A length in nanometres. Layout is integer nm throughout; microns appear only in LEF and reports.
#[derive(Copy, Clone, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(pub i64);

/// The kit's manufacturing grid.
pub const MFG_GRID: Nm = Nm(5);

impl Nm {
    pub const ZERO: Nm = Nm(0);

    /// Microns, as written in LEF and reports.
    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    /// Rounds a micron value to the nearest nanometre.
    pub fn from_um(um: f64) -> Nm {
        Nm((um * 1000.0).round() as i64)
    }

    pub fn checked_add(self, other: Nm) -> Option<Nm> {
        self.0.checked_add(other.0).map(Nm)
    }

    pub fn abs(self) -> Nm {
        Nm(self.0.abs())
    }

    /// True when the value lies on the kit's manufacturing grid.
    pub fn on_mfg_grid(self) -> bool {
        self.0 % MFG_GRID.0 == 0
    }
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{:.3}", self.um())
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, other: Nm) -> Nm {
        Nm(self.0 + other.0)
    }
}

impl Sub for Nm {
    type Output = Nm;
    fn sub(self, other: Nm) -> Nm {
        Nm(self.0 - other.0)
    }
}

impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}

impl Mul<i64> for Nm {
    type Output = Nm;
    fn mul(self, k: i64) -> Nm {
        Nm(self.0 * k)
    }
}

impl Div<i64> for Nm {
    type Output = Nm;
    fn div(self, k: i64) -> Nm {
        Nm(self.0 / k)
    }
}

impl AddAssign for Nm {
    fn add_assign(&mut self, other: Nm) {
        self.0 += other.0;
    }
}

impl SubAssign for Nm {
    fn sub_assign(&mut self, other: Nm) {
        self.0 -= other.0;
    }
}

#[derive(Copy, Clone, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Point {
        Point { x, y }
    }
}

impl fmt::Display for Point {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "({}, {})", self.x, self.y)
    }
}

/// An axis-aligned rectangle, lower-left corner inclusive and upper-right exclusive in spirit;
/// `x0 <= x1` and `y0 <= y1` always hold.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Builds a rectangle from two opposite corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Shorthand for literal nm values.
    pub fn nm(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(Nm(x0), Nm(y0), Nm(x1), Nm(y1))
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(c: Point, width: Nm, height: Nm) -> Rect {
        Rect::new(
            c.x - width / 2,
            c.y - height / 2,
            c.x - width / 2 + width,
            c.y - height / 2 + height,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    /// Area in nm squared.
    pub fn area(&self) -> i64 {
        self.width().0 * self.height().0
    }

    pub fn centre(&self) -> Point {
        Point::new(Nm((self.x0.0 + self.x1.0) / 2), Nm((self.y0.0 + self.y1.0) / 2))
    }

    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }

    /// Grows every side by `d` (shrinks for a negative `d`).
    pub fn inflate(&self, d: Nm) -> Rect {
        self.inflate_xy(d, d)
    }

    pub fn inflate_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect {
            x0: self.x0 - dx,
            y0: self.y0 - dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect {
            x0: self.x0 + dx,
            y0: self.y0 + dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }

    /// Mirrors about the horizontal line `y = axis`.
    pub fn mirror_y(&self, axis: Nm) -> Rect {
        Rect::new(self.x0, axis * 2 - self.y0, self.x1, axis * 2 - self.y1)
    }

    /// Mirrors about the vertical line `x = axis`.
    pub fn mirror_x(&self, axis: Nm) -> Rect {
        Rect::new(axis * 2 - self.x0, self.y0, axis * 2 - self.x1, self.y1)
    }

    /// True when the interiors overlap (touching edges do not count).
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// True when the rectangles overlap or share part of an edge or a corner.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }

    pub fn encloses(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        if r.x0 <= r.x1 && r.y0 <= r.y1 {
            Some(r)
        } else {
            None
        }
    }

    /// Gaps between the rectangles along x and along y (zero where they overlap in that axis).
    pub fn gaps(&self, other: &Rect) -> (Nm, Nm) {
        let gx = (other.x0 - self.x1).max(self.x0 - other.x1).max(Nm::ZERO);
        let gy = (other.y0 - self.y1).max(self.y0 - other.y1).max(Nm::ZERO);
        (gx, gy)
    }

    /// Euclidean edge-to-edge distance, rounded down to whole nanometres; zero when they touch.
    pub fn distance(&self, other: &Rect) -> Nm {
        let (gx, gy) = self.gaps(other);
        let d2 = (gx.0 as f64).powi(2) + (gy.0 as f64).powi(2);
        Nm(d2.sqrt().floor() as i64)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "[{} {} {} {}]", self.x0, self.y0, self.x1, self.y1)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn microns_round_trip() {
        assert_eq!(Nm::from_um(0.46), Nm(460));
        assert_eq!(Nm(5440).um(), 5.44);
        assert_eq!(format!("{}", Nm(-85)), "-0.085");
    }

    #[test]
    fn rect_orders_its_corners() {
        let r = Rect::nm(10, 40, 0, 20);
        assert_eq!(r, Rect::nm(0, 20, 10, 40));
        assert_eq!(r.width(), Nm(10));
        assert_eq!(r.height(), Nm(20));
    }

    #[test]
    fn touching_is_not_overlapping() {
        let a = Rect::nm(0, 0, 10, 10);
        let b = Rect::nm(10, 0, 20, 10);
        assert!(!a.overlaps(&b));
        assert!(a.touches(&b));
        assert_eq!(a.distance(&b), Nm(0));
    }

    #[test]
    fn distance_is_euclidean_at_corners() {
        let a = Rect::nm(0, 0, 10, 10);
        let b = Rect::nm(40, 50, 60, 60);
        assert_eq!(a.gaps(&b), (Nm(30), Nm(40)));
        assert_eq!(a.distance(&b), Nm(50));
        assert_eq!(b.distance(&a), Nm(50));
    }

    #[test]
    fn mirror_about_the_middle_rail() {
        let r = Rect::nm(0, 385, 100, 885);
        assert_eq!(r.mirror_y(Nm(2720)), Rect::nm(0, 4555, 100, 5055));
        assert_eq!(r.mirror_x(Nm(50)), Rect::nm(0, 385, 100, 885));
    }

    #[test]
    fn centred_keeps_odd_sizes() {
        let r = Rect::centred(Point::new(Nm(0), Nm(0)), Nm(170), Nm(330));
        assert_eq!(r.width(), Nm(170));
        assert_eq!(r.height(), Nm(330));
    }
}
