use tech::{Nm, Rect, MFG_GRID};

fn squared(v: i64) -> i128 {
    (v as i128) * (v as i128)
}

/// Closer than `space`, edge to edge and Euclidean. Touching shapes are always too close.
pub(crate) fn too_close(a: &Rect, b: &Rect, space: Nm) -> bool {
    let (gap_x, gap_y) = a.gaps(b);
    (gap_x.0 == 0 && gap_y.0 == 0) || squared(gap_x.0) + squared(gap_y.0) < squared(space.0)
}

pub(crate) fn round_up(v: i64) -> i64 {
    let grid = MFG_GRID.0;
    (v.max(0) + grid - 1) / grid * grid
}

/// Rounded up, so that two abutting cells keep the whole space between them.
pub(crate) fn half_up(space: Nm) -> Nm {
    Nm((space.0 + 1) / 2)
}

pub(crate) fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0.0, r.x1.0]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut total = 0i64;
    for slab in xs.windows(2) {
        let (left, right) = (slab[0], slab[1]);
        let mut spans: Vec<(i64, i64)> = rects
            .iter()
            .filter(|r| r.x0.0 <= left && right <= r.x1.0 && r.y0 < r.y1)
            .map(|r| (r.y0.0, r.y1.0))
            .collect();
        spans.sort_unstable();
        let mut height = 0i64;
        let mut reach = i64::MIN;
        for (low, high) in spans {
            let low = low.max(reach);
            if high > low {
                height += high - low;
            }
            reach = reach.max(high);
        }
        total += height * (right - left);
    }
    total
}

pub(crate) fn covered(target: &Rect, rects: &[Rect]) -> bool {
    if target.area() == 0 {
        return true;
    }
    let clipped: Vec<Rect> = rects
        .iter()
        .filter_map(|r| r.intersection(target))
        .collect();
    union_area(&clipped) == target.area()
}

fn widen(low: i64, high: i64, width: i64) -> (i64, i64) {
    let grow = round_up((width - (high - low) + 1) / 2);
    (low - grow, high + grow)
}

/// The least reach `r` with `2 r^2 >= width^2`. A box that overlaps a corner by `r` both ways
/// leaves no diagonal neck narrower than `width` where it joins.
fn diagonal_reach(width: i64) -> i64 {
    let mut reach = width * 707 / 1000;
    while 2 * squared(reach) < squared(width) {
        reach += 1;
    }
    round_up(reach)
}

/// An edge of the outline of a union of rectangles. A vertical edge lies at x = `at` and spans y
/// from `lo` to `hi`, a horizontal one the other way round. `rising` is true when the material
/// lies on the low side of `at`.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub(crate) struct Edge {
    pub vertical: bool,
    pub at: i64,
    pub lo: i64,
    pub hi: i64,
    pub rising: bool,
}

impl Edge {
    /// True when `self` lies on `other`, facing the same way.
    pub fn within(&self, other: &Edge) -> bool {
        self.vertical == other.vertical
            && self.at == other.at
            && self.rising == other.rising
            && other.lo <= self.lo
            && self.hi <= other.hi
    }
}

/// The outline of a union of rectangles, as maximal straight edges.
pub(crate) fn outline(rects: &[Rect]) -> Vec<Edge> {
    let rects: Vec<&Rect> = rects.iter().filter(|r| !r.is_empty()).collect();
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0.0, r.x1.0]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0.0, r.y1.0]).collect();
    for list in [&mut xs, &mut ys] {
        list.sort_unstable();
        list.dedup();
    }
    let columns = xs.len().saturating_sub(1);
    let rows = ys.len().saturating_sub(1);
    let index = |list: &[i64], v: i64| list.binary_search(&v).unwrap_or_else(|at| at);
    let mut filled = vec![false; columns * rows];
    for r in &rects {
        for i in index(&xs, r.x0.0)..index(&xs, r.x1.0) {
            for j in index(&ys, r.y0.0)..index(&ys, r.y1.0) {
                filled[i * rows + j] = true;
            }
        }
    }
    let cell = |i: usize, j: usize| i < columns && j < rows && filled[i * rows + j];

    let mut edges = Vec::new();
    let mut sweep = |vertical: bool, lines: &[i64], steps: &[i64]| {
        for (line, &at) in lines.iter().enumerate() {
            let mut open: Option<Edge> = None;
            for step in 0..steps.len().saturating_sub(1) {
                let (low, high) = if vertical {
                    (line > 0 && cell(line - 1, step), cell(line, step))
                } else {
                    (line > 0 && cell(step, line - 1), cell(step, line))
                };
                match (low != high, open.as_mut()) {
                    (true, Some(edge)) if edge.rising == low => edge.hi = steps[step + 1],
                    (boundary, _) => {
                        edges.extend(open.take());
                        if boundary {
                            open = Some(Edge {
                                vertical,
                                at,
                                lo: steps[step],
                                hi: steps[step + 1],
                                rising: low,
                            });
                        }
                    }
                }
            }
            edges.extend(open);
        }
    };
    sweep(true, &xs, &ys);
    sweep(false, &ys, &xs);
    edges
}

/// Nearest distance, squared, between two parallel edges.
fn apart(low: &Edge, high: &Edge) -> i128 {
    let along = (low.lo.max(high.lo) - low.hi.min(high.hi)).max(0);
    squared(high.at - low.at) + squared(along)
}

/// Pairs of edges that face each other across a gap narrower than `space`: a rising edge and a
/// falling one beyond it. Edges at right angles never pair, so a concave corner is no gap.
pub(crate) fn facing(edges: &[Edge], space: Nm) -> Vec<(usize, usize)> {
    let mut pairs = Vec::new();
    for (a, low) in edges.iter().enumerate().filter(|(_, e)| e.rising) {
        for (b, high) in edges.iter().enumerate() {
            if !high.rising
                && high.vertical == low.vertical
                && high.at >= low.at
                && apart(low, high) < squared(space.0)
            {
                pairs.push((a, b));
            }
        }
    }
    pairs
}

/// Pairs of edges with material between them narrower than `width`: a falling edge and a rising
/// one beyond it.
pub(crate) fn necks(edges: &[Edge], width: Nm) -> Vec<(usize, usize)> {
    let mut pairs = Vec::new();
    for (a, low) in edges.iter().enumerate().filter(|(_, e)| !e.rising) {
        for (b, high) in edges.iter().enumerate() {
            if high.rising
                && high.vertical == low.vertical
                && high.at > low.at
                && apart(low, high) < squared(width.0)
            {
                pairs.push((a, b));
            }
        }
    }
    pairs
}

/// The box that closes the gap between a rising edge `low` and a falling edge `high` of the union
/// of `shapes`.
///
/// Overlapping edges get the strip between them. A strip shorter than `width` and open at both
/// ends would be a neck, so it is widened, but never past the ends of both edges, which would
/// leave a spur. Edges that meet end to end on a line get a column `width` long across that line.
/// Edges apart both ways, or meeting at a point, get a box that reaches into the corner behind
/// each edge by the diagonal reach.
pub(crate) fn fill_between(low: &Edge, high: &Edge, width: Nm, shapes: &[Rect]) -> Rect {
    let oriented = |(a0, a1): (i64, i64), (b0, b1): (i64, i64)| {
        if low.vertical {
            Rect::nm(a0, b0, a1, b1)
        } else {
            Rect::nm(b0, a0, b1, a1)
        }
    };
    let first = low.lo.min(high.lo);
    let last = low.hi.max(high.hi);
    let start = low.lo.max(high.lo);
    let end = low.hi.min(high.hi);
    let between = (low.at, high.at);
    let (across, along) = if end > start {
        let open =
            |from: i64, to: i64| !covered(&oriented(between, (from.min(to), from.max(to))), shapes);
        if end - start < width.0 && open(start - 1, start) && open(end, end + 1) {
            (between, widen(start, end, width.0))
        } else {
            (between, (start, end))
        }
    } else if high.at > low.at && start == end {
        (between, widen(end, start, width.0))
    } else if high.at == low.at && start > end {
        (widen(low.at, high.at, width.0), (end, start))
    } else {
        let reach = diagonal_reach(width.0);
        (
            (low.at - reach, high.at + reach),
            (end - reach, start + reach),
        )
    };
    oriented(across, (along.0.max(first), along.1.min(last)))
}

/// A box at least `width` on a side, centred on the narrow place between two edges of a neck.
pub(crate) fn patch(low: &Edge, high: &Edge, width: Nm) -> Rect {
    let start = low.lo.max(high.lo);
    let end = low.hi.min(high.hi);
    let across = widen(low.at, high.at, width.0);
    let along = widen(start.min(end), start.max(end), width.0);
    if low.vertical {
        Rect::nm(across.0, along.0, across.1, along.1)
    } else {
        Rect::nm(along.0, across.0, along.1, across.1)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_distance_is_euclidean() {
        let a = Rect::nm(0, 0, 100, 100);
        assert!(too_close(&a, &Rect::nm(199, 100, 300, 200), Nm(140)));
        assert!(!too_close(&a, &Rect::nm(200, 100, 300, 200), Nm(100)));
        assert!(too_close(&a, &Rect::nm(160, 160, 300, 300), Nm(85)));
        assert!(!too_close(&a, &Rect::nm(160, 160, 300, 300), Nm(84)));
        assert!(too_close(&a, &Rect::nm(100, 100, 300, 300), Nm(0)));
    }

    #[test]
    fn union_counts_overlap_once() {
        let rects = [Rect::nm(0, 0, 100, 100), Rect::nm(50, 50, 150, 150)];
        assert_eq!(union_area(&rects), 17_500);
        assert!(covered(&Rect::nm(40, 60, 110, 90), &rects));
        assert!(!covered(&Rect::nm(40, 40, 110, 110), &rects));
    }

    #[test]
    fn outline_of_an_l() {
        let edges = outline(&[Rect::nm(0, 0, 300, 100), Rect::nm(0, 0, 100, 300)]);
        assert_eq!(edges.len(), 6);
        assert!(edges.contains(&Edge {
            vertical: true,
            at: 300,
            lo: 0,
            hi: 100,
            rising: true
        }));
        assert!(edges.contains(&Edge {
            vertical: false,
            at: 0,
            lo: 0,
            hi: 300,
            rising: false
        }));
        assert!(facing(&edges, Nm(170)).is_empty());
    }

    #[test]
    fn u_turn_is_a_notch_and_a_z_is_not() {
        let u = outline(&[
            Rect::nm(0, 0, 170, 1000),
            Rect::nm(230, 0, 400, 1000),
            Rect::nm(0, 830, 400, 1000),
        ]);
        assert_eq!(facing(&u, Nm(170)).len(), 1);
        let z = outline(&[
            Rect::nm(605, 1445, 1005, 1615),
            Rect::nm(605, 1445, 775, 3145),
            Rect::nm(835, 1105, 1005, 1445),
        ]);
        assert!(facing(&z, Nm(170)).is_empty());
    }

    #[test]
    fn notch_between_parallel_wires() {
        let edges = outline(&[Rect::nm(-85, 0, 85, 1000), Rect::nm(145, 500, 315, 2000)]);
        let pairs = facing(&edges, Nm(170));
        assert_eq!(pairs.len(), 1);
        let (a, b) = pairs[0];
        assert_eq!(
            fill_between(&edges[a], &edges[b], Nm(170), &[]),
            Rect::nm(85, 500, 145, 1000)
        );
    }

    #[test]
    fn short_overlap_is_widened_within_the_edges() {
        let low = Edge {
            vertical: true,
            at: 2905,
            lo: 580,
            hi: 655,
            rising: true,
        };
        let high = Edge {
            vertical: true,
            at: 2935,
            lo: 580,
            hi: 595,
            rising: false,
        };
        assert_eq!(
            fill_between(&low, &high, Nm(140), &[]),
            Rect::nm(2905, 580, 2935, 655)
        );
        let pin = [Rect::nm(2850, 560, 2950, 580)];
        assert_eq!(
            fill_between(&low, &high, Nm(140), &pin),
            Rect::nm(2905, 580, 2935, 595)
        );
    }

    #[test]
    fn corner_gap_is_joined_along_edges() {
        let a = Rect::nm(-85, -85, 85, 85);
        let b = Rect::nm(145, 85, 315, 255);
        let edges = outline(&[a, b]);
        let pairs = facing(&edges, Nm(170));
        assert!(!pairs.is_empty());
        for (low, high) in pairs {
            let fill = fill_between(&edges[low], &edges[high], Nm(170), &[a, b]);
            assert_eq!(fill, Rect::nm(85, 0, 145, 170));
        }
    }

    #[test]
    fn diagonal_neck_is_found_and_patched() {
        let shapes = [
            Rect::nm(4430, 2040, 4600, 2125),
            Rect::nm(4370, 2125, 4540, 2210),
            Rect::nm(4515, 1275, 4685, 2125),
        ];
        let edges = outline(&shapes);
        let pairs = necks(&edges, Nm(170));
        assert!(!pairs.is_empty());
        let (low, high) = pairs[0];
        let fix = patch(&edges[low], &edges[high], Nm(170));
        assert!(fix.width().0 >= 170 && fix.height().0 >= 170);
        let wire = outline(&[Rect::nm(0, 0, 170, 1000), Rect::nm(0, 830, 1000, 1000)]);
        assert!(necks(&wire, Nm(170)).is_empty());
    }

    #[test]
    fn diagonal_gap_gets_a_box_without_necks() {
        let a = Rect::nm(-70, -70, 70, 70);
        let b = Rect::nm(160, 100, 300, 240);
        let edges = outline(&[a, b]);
        for (low, high) in facing(&edges, Nm(140)) {
            let fill = fill_between(&edges[low], &edges[high], Nm(140), &[a, b]);
            let joint = fill.intersection(&a).unwrap();
            assert!(
                joint.width().0.pow(2) + joint.height().0.pow(2) >= 140 * 140,
                "{fill:?}"
            );
        }
    }
}
