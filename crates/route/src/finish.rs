use tech::stack::Direction;
use tech::{Nm, Rect, MFG_GRID};

use crate::geometry::{
    covered, facing, fill_between, necks, outline, patch, round_up, too_close, union_area, Edge,
};
use crate::lattice::Item;
use crate::model::{Model, On};
use crate::search::Tree;
use crate::Defect;

// mending passes before a defect left is reported
const MEND_ROUNDS: usize = 12;
// stretches tried on one axis of a piece short of area
const STRETCHES: usize = 64;

/// Shapes of one net as drawn, each on its metal or cut.
pub(crate) type Drawn = Vec<(On, Rect)>;

/// A shape of a routed net, kept so later nets and fills can be checked against it.
#[derive(Clone, Debug)]
pub(crate) struct Placed {
    pub on: On,
    pub rect: Rect,
    pub net: usize,
}

/// Wires, pads and cuts of a tree. Steps in a line on one metal are merged into one wire.
pub(crate) fn draw(model: &Model, tree: &Tree) -> Drawn {
    let lattice = &model.lattice;
    let mut rows = Vec::new();
    let mut columns = Vec::new();
    let mut shapes = Vec::new();
    for &id in &tree.items {
        match lattice.item(id) {
            Item::East(node) => {
                let (k, i, j) = lattice.coords(node);
                rows.push((k, j, i));
            }
            Item::North(node) => {
                let (k, i, j) = lattice.coords(node);
                columns.push((k, i, j));
            }
            Item::Cut(node) => shapes.extend(model.rects(Item::Cut(node))),
            Item::Square(_) => {}
        }
    }
    rows.sort_unstable();
    columns.sort_unstable();

    for (k, j, first, last) in runs(&rows) {
        let a = model.square(lattice.node(k, first, j));
        let b = model.square(lattice.node(k, last + 1, j));
        shapes.push((On::Metal(k), a.union(&b)));
    }
    for (k, i, first, last) in runs(&columns) {
        let a = model.square(lattice.node(k, i, first));
        let b = model.square(lattice.node(k, i, last + 1));
        shapes.push((On::Metal(k), a.union(&b)));
    }
    shapes
}

// runs of neighbouring steps on one line, from sorted (k, line, position)
fn runs(steps: &[(usize, usize, usize)]) -> Vec<(usize, usize, usize, usize)> {
    let mut out: Vec<(usize, usize, usize, usize)> = Vec::new();
    for &(k, line, at) in steps {
        match out.last_mut() {
            Some(run) if run.0 == k && run.1 == line && run.3 + 1 == at => run.3 = at,
            _ => out.push((k, line, at, at)),
        }
    }
    out
}

/// Where a net's clean-up failed: the box it could not draw or the piece it could not grow, on
/// metal `k`.
#[derive(Clone, Debug)]
pub(crate) struct Flaw {
    pub k: usize,
    pub at: Rect,
    pub defect: Defect,
}

struct Metal<'m, 'p> {
    model: &'m Model<'p>,
    net: usize,
    k: usize,
    own: Vec<Rect>,
    committed: &'m [Placed],
}

impl Metal<'_, '_> {
    fn flaw(&self, at: Rect, defect: Defect) -> Flaw {
        Flaw {
            k: self.k,
            at,
            defect,
        }
    }

    /// A new shape must keep its space from every other net, and may leave the inset area only
    /// over the net's own shapes.
    fn clear(&self, rect: &Rect, routed: &[Rect]) -> bool {
        let on = On::Metal(self.k);
        let space = self.model.space(on);
        let foreign = self
            .model
            .fixed
            .iter()
            .filter(|f| f.on == on && f.owner != Some(self.net))
            .map(|f| &f.rect);
        let others = self
            .committed
            .iter()
            .filter(|p| p.on == on && p.net != self.net)
            .map(|p| &p.rect);
        if foreign.chain(others).any(|r| too_close(rect, r, space)) {
            return false;
        }
        let inset = self.model.inset(on);
        let mut mine: Vec<Rect> = self.own.clone();
        mine.extend_from_slice(routed);
        outside(rect, &inset)
            .iter()
            .all(|part| covered(part, &mine))
    }

    /// Boxes that mend the net's outline: first the gaps and notches narrower than the space,
    /// then, once there are none, the necks narrower than the width. Defects between fixed shapes
    /// alone are left as they were given.
    fn defects(&self, routed: &[Rect]) -> (Defect, Vec<Rect>) {
        let metal = &self.model.metals[self.k];
        let mut all: Vec<Rect> = routed.to_vec();
        all.extend_from_slice(&self.own);
        let edges = outline(&all);
        let fixed = outline(&self.own);
        let is_fixed = |edge: &Edge| fixed.iter().any(|f| edge.within(f));
        let mut boxes: Vec<Rect> = Vec::new();
        for (a, b) in facing(&edges, metal.space) {
            if is_fixed(&edges[a]) && is_fixed(&edges[b]) {
                continue;
            }
            let fill = fill_between(&edges[a], &edges[b], metal.width, &all);
            if !covered(&fill, &all) && !boxes.contains(&fill) {
                boxes.push(fill);
            }
        }
        if !boxes.is_empty() {
            return (Defect::Gap, boxes);
        }
        for (a, b) in necks(&edges, metal.width) {
            if is_fixed(&edges[a]) && is_fixed(&edges[b]) {
                continue;
            }
            let fix = patch(&edges[a], &edges[b], metal.width);
            if !covered(&fix, &all) && !boxes.contains(&fix) {
                boxes.push(fix);
            }
        }
        (Defect::Neck, boxes)
    }

    fn mend(&self, routed: &mut Vec<Rect>) -> Result<(), Flaw> {
        for _ in 0..MEND_ROUNDS {
            let (defect, boxes) = self.defects(routed);
            if boxes.is_empty() {
                return Ok(());
            }
            for fix in boxes {
                if !self.clear(&fix, routed) {
                    return Err(self.flaw(fix, defect));
                }
                routed.push(fix);
            }
        }
        match self.defects(routed) {
            (defect, boxes) if !boxes.is_empty() => Err(self.flaw(
                boxes[0],
                Defect::Unmended {
                    neck: defect == Defect::Neck,
                },
            )),
            _ => Ok(()),
        }
    }

    /// Grows one routed shape of each piece short of the least area, along the preferred
    /// direction where it can.
    fn meet_area(&self, routed: &mut [Rect]) -> Result<(), Flaw> {
        let metal = &self.model.metals[self.k];
        let mut all: Vec<Rect> = routed.to_vec();
        all.extend_from_slice(&self.own);
        let layer = metal.layer;
        let on_metal = |a: &Rect, b: &Rect| crate::joined(&(layer, *a), &(layer, *b));
        for piece in crate::pieces(&all, on_metal) {
            let mut members: Vec<usize> = piece
                .iter()
                .copied()
                .filter(|&s| s < routed.len())
                .collect();
            if members.is_empty() {
                continue;
            }
            let rects: Vec<Rect> = piece.iter().map(|&s| all[s]).collect();
            let area = union_area(&rects);
            if area >= metal.min_area {
                continue;
            }
            members.sort_by_key(|&s| (std::cmp::Reverse(routed[s].area()), routed[s]));
            let grown = members.iter().find_map(|&s| {
                self.grow(&routed[s], &rects, metal.min_area, metal.preferred, routed)
                    .map(|rect| (s, rect))
            });
            match grown {
                Some((s, rect)) => {
                    routed[s] = rect;
                    all[s] = rect;
                }
                None => {
                    let bounds = rects[1..].iter().fold(rects[0], |all, r| all.union(r));
                    let need = metal.min_area;
                    return Err(self.flaw(bounds, Defect::Short { area, need }));
                }
            }
        }
        Ok(())
    }

    /// Stretches `shape` along one axis, the shorter end first, until its piece reaches `need` or
    /// both ends meet something. Each stretch asks for the length still missing and halves it
    /// down to the kit's grid while it is not clear.
    fn grow(
        &self,
        shape: &Rect,
        piece: &[Rect],
        need: i64,
        preferred: Direction,
        routed: &[Rect],
    ) -> Option<Rect> {
        let other = match preferred {
            Direction::Horizontal => Direction::Vertical,
            Direction::Vertical => Direction::Horizontal,
        };
        for direction in [preferred, other] {
            let thickness = match direction {
                Direction::Horizontal => shape.height().0,
                Direction::Vertical => shape.width().0,
            };
            if thickness <= 0 {
                continue;
            }
            let stretch = |low: i64, high: i64| match direction {
                Direction::Horizontal => {
                    Rect::new(shape.x0 - Nm(low), shape.y0, shape.x1 + Nm(high), shape.y1)
                }
                Direction::Vertical => {
                    Rect::new(shape.x0, shape.y0 - Nm(low), shape.x1, shape.y1 + Nm(high))
                }
            };
            let (mut low, mut high) = (0, 0);
            let (mut low_open, mut high_open) = (true, true);
            for _ in 0..STRETCHES {
                let mut trial: Vec<Rect> = piece.to_vec();
                trial.push(stretch(low, high));
                let short = need - union_area(&trial);
                if short <= 0 {
                    return Some(stretch(low, high));
                }
                if !low_open && !high_open {
                    break;
                }
                let at_low = low_open && (low <= high || !high_open);
                let missing = (short + thickness - 1) / thickness;
                let share = if low_open && high_open {
                    (missing + 1) / 2
                } else {
                    missing
                };
                let mut stride = round_up(share).max(MFG_GRID.0);
                loop {
                    let (l, h) = if at_low {
                        (low + stride, high)
                    } else {
                        (low, high + stride)
                    };
                    if self.clear(&stretch(l, h), routed) {
                        (low, high) = (l, h);
                        break;
                    }
                    if stride <= MFG_GRID.0 {
                        if at_low {
                            low_open = false;
                        } else {
                            high_open = false;
                        }
                        break;
                    }
                    stride = (stride / 2 / MFG_GRID.0).max(1) * MFG_GRID.0;
                }
            }
        }
        None
    }
}

fn outside(rect: &Rect, inset: &Rect) -> Vec<Rect> {
    let mut parts = Vec::new();
    if inset.x0 > inset.x1 || inset.y0 > inset.y1 {
        parts.push(*rect);
        return parts;
    }
    if rect.x0 < inset.x0 {
        parts.push(Rect::new(rect.x0, rect.y0, inset.x0.min(rect.x1), rect.y1));
    }
    if rect.x1 > inset.x1 {
        parts.push(Rect::new(inset.x1.max(rect.x0), rect.y0, rect.x1, rect.y1));
    }
    if rect.y0 < inset.y0 {
        parts.push(Rect::new(rect.x0, rect.y0, rect.x1, inset.y0.min(rect.y1)));
    }
    if rect.y1 > inset.y1 {
        parts.push(Rect::new(rect.x0, inset.y1.max(rect.y0), rect.x1, rect.y1));
    }
    parts
}

/// Draws a routed net and mends it on every metal. Same-net gaps are filled, necks widened and
/// every piece grown to the least area. `committed` holds the shapes of the nets routed before.
pub(crate) fn finish(
    model: &Model,
    net: usize,
    tree: &Tree,
    committed: &[Placed],
) -> Result<Drawn, Flaw> {
    let drawn = draw(model, tree);
    let mut shapes: Vec<(On, Rect)> = drawn
        .iter()
        .copied()
        .filter(|(on, _)| matches!(on, On::Cut(_)))
        .collect();
    for k in 0..model.metals.len() {
        let mut routed: Vec<Rect> = drawn
            .iter()
            .filter(|(on, _)| *on == On::Metal(k))
            .map(|(_, rect)| *rect)
            .collect();
        if routed.is_empty() {
            continue;
        }
        let metal = Metal {
            model,
            net,
            k,
            own: model
                .fixed
                .iter()
                .filter(|f| f.on == On::Metal(k) && f.owner == Some(net))
                .map(|f| f.rect)
                .collect(),
            committed,
        };
        metal.mend(&mut routed)?;
        metal.meet_area(&mut routed)?;
        metal.mend(&mut routed)?;
        shapes.extend(routed.into_iter().map(|rect| (On::Metal(k), rect)));
    }
    shapes.sort();
    shapes.dedup();
    Ok(shapes)
}
