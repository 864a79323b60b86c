use crate::geom::Nm;

/// The symbolic track grid: half a site in x and 0.17 um in y, origin at the cell's lower left.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct TrackGrid {
    pub step_x: Nm,
    pub step_y: Nm,
}

pub const GRID: TrackGrid = TrackGrid {
    step_x: Nm(230),
    step_y: Nm(170),
};

#[cfg(test)]
mod tests {
    use super::*;

    // the site (0.46 um), the VPWR centre (2.72 um) and the double row (5.44 um)
    #[test]
    fn double_row_is_whole_tracks() {
        assert_eq!(460 % GRID.step_x.0, 0);
        assert_eq!(2720 % GRID.step_y.0, 0);
        assert_eq!(5440 % GRID.step_y.0, 0);
    }
}
