use crate::error::Cause;

/// Input slews (ns, 20 to 80 %) of the tables. The last is the far end of 2 mm of met3 at ss, driven
/// by the slowest repeater into the heaviest receiver, with some room.
pub const SLEWS_NS: [f64; 5] = [0.01, 0.05, 0.12, 0.25, 0.5];

/// Output loads (pF). 0.13 pF is 1 mm of met3 (0.0857 pF) and a repeater's input, and 0.25 pF is
/// 2 mm and the heaviest receiver. Delay bends most under 0.05 pF, where 0.015 pF keeps the tables
/// within a few percent between points.
pub const LOADS_PF: [f64; 5] = [0.001, 0.015, 0.05, 0.13, 0.25];

/// The point whose delays the Verilog models carry: a repeater driving a 1 mm hop.
pub const VERILOG_SLEW_NS: f64 = 0.12;
pub const VERILOG_LOAD_PF: f64 = 0.13;

/// The point of the pin capacitance runs, as grid indices.
pub const CAPACITANCE_POINT: (usize, usize) = (1, 0);

/// Shares of the swing for delay and slew, on both edges.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub delay: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
}

pub const THRESHOLDS: Thresholds = Thresholds {
    delay: 0.5,
    slew_lower: 0.2,
    slew_upper: 0.8,
};

impl Thresholds {
    /// The input ramps rail to rail, so its 20 to 80 % time is the slew index.
    pub fn ramp(&self, slew: f64) -> f64 {
        slew / (self.slew_upper - self.slew_lower)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
}

const SAME: f64 = 1e-9;

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME * a.abs().max(b.abs())
}

fn increasing(name: &str, values: &[f64]) -> Result<(), Cause> {
    if values.is_empty() {
        return Err(Cause::Invalid(format!("the {name} axis is empty")));
    }
    if values.iter().any(|v| !v.is_finite() || *v <= 0.0) {
        return Err(Cause::Invalid(format!(
            "the {name} axis holds a value that is not positive: {values:?}"
        )));
    }
    if values.windows(2).any(|w| w[1] <= w[0]) {
        return Err(Cause::Invalid(format!("the {name} axis does not increase: {values:?}")));
    }
    Ok(())
}

impl Grid {
    pub fn new(slews_ns: &[f64], loads_pf: &[f64]) -> Result<Grid, Cause> {
        increasing("slew", slews_ns)?;
        increasing("load", loads_pf)?;
        Ok(Grid {
            slews_ns: slews_ns.to_vec(),
            loads_pf: loads_pf.to_vec(),
        })
    }

    pub fn repeaters() -> Grid {
        Grid {
            slews_ns: SLEWS_NS.to_vec(),
            loads_pf: LOADS_PF.to_vec(),
        }
    }

    /// The indices of a point, which must be on both axes.
    pub fn point(&self, slew_ns: f64, load_pf: f64) -> Result<(usize, usize), Cause> {
        let slew = self.slews_ns.iter().position(|s| same(*s, slew_ns));
        let load = self.loads_pf.iter().position(|l| same(*l, load_pf));
        match (slew, load) {
            (Some(slew), Some(load)) => Ok((slew, load)),
            _ => Err(Cause::OffGrid { slew_ns, load_pf }),
        }
    }

    pub fn max_slew_ns(&self) -> f64 {
        *self.slews_ns.last().expect("a grid has points")
    }

    pub fn max_load_pf(&self) -> f64 {
        *self.loads_pf.last().expect("a grid has points")
    }

    pub fn size(&self) -> (usize, usize) {
        (self.slews_ns.len(), self.loads_pf.len())
    }
}

/// Values over the grid, in SI units, indexed by slew then load.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn filled(grid: &Grid, value: f64) -> Table {
        let (slews, loads) = grid.size();
        Table {
            values: vec![vec![value; loads]; slews],
        }
    }

    pub fn map2(&self, other: &Table, f: impl Fn(f64, f64) -> f64) -> Table {
        Table {
            values: self
                .values
                .iter()
                .zip(&other.values)
                .map(|(a, b)| a.iter().zip(b).map(|(x, y)| f(*x, *y)).collect())
                .collect(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_repeater_grid_is_valid() {
        let grid = Grid::repeaters();
        assert_eq!(Grid::new(&grid.slews_ns, &grid.loads_pf), Ok(grid.clone()));
        assert_eq!(grid.size(), (5, 5));
        assert!(grid.point(VERILOG_SLEW_NS, VERILOG_LOAD_PF).is_ok());
    }

    #[test]
    fn a_point_just_past_the_grid_is_refused() {
        let grid = Grid::repeaters();
        assert_eq!(grid.point(0.5, 0.25), Ok((4, 4)));
        let past = 0.5 * (1.0 + 1e-6);
        assert_eq!(
            grid.point(past, 0.25),
            Err(Cause::OffGrid {
                slew_ns: past,
                load_pf: 0.25
            })
        );
        let past = 0.25 * (1.0 + 1e-6);
        assert_eq!(
            grid.point(0.5, past),
            Err(Cause::OffGrid {
                slew_ns: 0.5,
                load_pf: past
            })
        );
        assert!(grid.point(0.01 * (1.0 - 1e-6), 0.001).is_err());
    }

    #[test]
    fn axes_must_increase_and_be_positive() {
        assert!(Grid::new(&[0.1, 0.1], &[0.01]).is_err());
        assert!(Grid::new(&[0.2, 0.1], &[0.01]).is_err());
        assert!(Grid::new(&[0.1], &[0.0, 0.01]).is_err());
        assert!(Grid::new(&[], &[0.01]).is_err());
        assert!(Grid::new(&[0.1], &[f64::NAN]).is_err());
    }

    #[test]
    fn the_ramp_runs_rail_to_rail_in_slew_over_six_tenths() {
        let ramp = THRESHOLDS.ramp(0.1e-9);
        assert!((ramp - 0.1e-9 / 0.6).abs() < 1e-20);
    }
}
