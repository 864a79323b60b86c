use tech::stack::{CutRule, MetalRule};
use tech::{Layer, Nm, Rect};

use crate::geometry::{half_up, too_close};
use crate::lattice::{allows, meet, Item, Lattice, FREE, NOBODY};
use crate::{Costs, Problem, RouteError, Search};

/// Coordinates and sizes beyond 10 cm are refused, which keeps every area and every sum of
/// squares in range.
const COORD_LIMIT: i64 = 100_000_000;
const NODE_LIMIT: usize = 1 << 20;
/// Least areas beyond 1 mm2 are refused.
const AREA_LIMIT: i64 = 1_000_000_000_000;

/// A layer of the routing stack: metal `k`, or the cut between metals `k` and `k + 1`.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub(crate) enum On {
    Metal(usize),
    Cut(usize),
}

/// A fixed shape. `owner` is the index of the routed net it belongs to, if any.
#[derive(Clone, Debug)]
pub(crate) struct Fixed {
    pub on: On,
    pub rect: Rect,
    pub owner: Option<usize>,
}

#[derive(Clone, Debug)]
pub(crate) struct PinModel {
    pub name: String,
    /// Nodes inside the pin's shapes that the net may use, sorted.
    pub access: Vec<usize>,
}

#[derive(Clone, Debug)]
pub(crate) struct NetModel {
    pub name: String,
    pub pins: Vec<PinModel>,
}

pub(crate) struct Model<'p> {
    pub cell: &'p str,
    pub lattice: Lattice,
    pub metals: Vec<MetalRule>,
    /// The cut above each metal but the top one, where the stack has one.
    pub cuts: Vec<Option<CutRule>>,
    pub area: Rect,
    pub fixed: Vec<Fixed>,
    pub nets: Vec<NetModel>,
    pub costs: Costs,
    pub search: Search,
    /// Use of each item as the fixed shapes and the cell edge allow it.
    pub access: Vec<u32>,
}

fn in_reach(v: Nm) -> bool {
    v.0.unsigned_abs() <= COORD_LIMIT as u64
}

fn in_range(rect: &Rect) -> bool {
    [rect.x0, rect.y0, rect.x1, rect.y1]
        .into_iter()
        .all(in_reach)
}

fn in_limit(v: Nm) -> bool {
    (0..=COORD_LIMIT).contains(&v.0)
}

pub(crate) fn build<'p>(problem: &'p Problem) -> Result<Model<'p>, RouteError> {
    let input = |what: String| RouteError::Input {
        cell: problem.cell.clone(),
        what,
    };

    // grid and stack
    let grid = &problem.grid;
    if grid.nx == 0 || grid.ny == 0 {
        return Err(input(format!(
            "grid of {} by {} nodes is empty",
            grid.nx, grid.ny
        )));
    }
    if grid.step_x.0 <= 0 || grid.step_y.0 <= 0 || !in_limit(grid.step_x) || !in_limit(grid.step_y)
    {
        return Err(input(format!(
            "grid steps {} and {} must be positive and at most 10 cm",
            grid.step_x, grid.step_y
        )));
    }
    if problem.metals.is_empty() {
        return Err(input("the routing stack has no metal".into()));
    }
    grid.nx
        .checked_mul(grid.ny)
        .and_then(|n| n.checked_mul(problem.metals.len()))
        .filter(|&n| n <= NODE_LIMIT)
        .ok_or_else(|| {
            input(format!(
                "grid of {} by {} nodes is too large",
                grid.nx, grid.ny
            ))
        })?;
    let far = |count: usize, step: Nm, origin: Nm| origin.0 + (count as i64 - 1) * step.0;
    if !in_reach(grid.origin.x)
        || !in_reach(grid.origin.y)
        || !in_reach(Nm(far(grid.nx, grid.step_x, grid.origin.x)))
        || !in_reach(Nm(far(grid.ny, grid.step_y, grid.origin.y)))
    {
        return Err(input("grid reaches beyond 10 cm".into()));
    }

    for (k, metal) in problem.metals.iter().enumerate() {
        if problem.metals[..k].iter().any(|m| m.layer == metal.layer) {
            return Err(input(format!(
                "metal {} appears twice in the stack",
                metal.layer
            )));
        }
        if metal.width.0 <= 0
            || !in_limit(metal.width)
            || !in_limit(metal.space)
            || !(0..=AREA_LIMIT).contains(&metal.min_area)
        {
            return Err(input(format!("rules of {} are out of range", metal.layer)));
        }
    }
    let mut cuts: Vec<Option<CutRule>> = vec![None; problem.metals.len() - 1];
    for cut in problem.cuts {
        let k = problem
            .metals
            .windows(2)
            .position(|pair| pair[0].layer == cut.below && pair[1].layer == cut.above)
            .ok_or_else(|| {
                input(format!(
                    "cut {} joins {} and {}, which are not adjacent metals of the stack",
                    cut.cut, cut.below, cut.above
                ))
            })?;
        if cuts[k].is_some() || problem.metals.iter().any(|m| m.layer == cut.cut) {
            return Err(input(format!(
                "cut {} is given twice or is also a metal",
                cut.cut
            )));
        }
        if cut.size.0 <= 0
            || [cut.size, cut.space, cut.pad_below, cut.pad_above]
                .iter()
                .any(|&v| !in_limit(v))
            || cut.pad_below.0 <= 0
            || cut.pad_above.0 <= 0
        {
            return Err(input(format!("rules of {} are out of range", cut.cut)));
        }
        cuts[k] = Some(*cut);
    }
    let on = |layer: Layer| -> Option<On> {
        if let Some(k) = problem.metals.iter().position(|m| m.layer == layer) {
            return Some(On::Metal(k));
        }
        cuts.iter()
            .position(|c| c.is_some_and(|c| c.cut == layer))
            .map(On::Cut)
    };

    // costs and area
    if problem.costs.wrong_way == 0 {
        return Err(input("the wrong-way multiplier must be at least 1".into()));
    }
    if problem.passes == 0 {
        return Err(input("at least one pass is needed".into()));
    }
    if problem.area.is_empty() || !in_range(&problem.area) {
        return Err(input(format!(
            "routing area {} is empty or out of range",
            problem.area
        )));
    }

    // nets
    for (n, net) in problem.nets.iter().enumerate() {
        if net.name.is_empty() {
            return Err(input(format!("net {n} has no name")));
        }
        if problem.nets[..n].iter().any(|other| other.name == net.name) {
            return Err(input(format!("net {} is given twice", net.name)));
        }
        if net.pins.is_empty() {
            return Err(input(format!("net {} has no pins", net.name)));
        }
        for (p, pin) in net.pins.iter().enumerate() {
            if net.pins[..p].iter().any(|other| other.name == pin.name) {
                return Err(input(format!(
                    "net {} has two pins named {}",
                    net.name, pin.name
                )));
            }
            if pin.shapes.is_empty() {
                return Err(input(format!(
                    "pin {} of net {} has no shapes",
                    pin.name, net.name
                )));
            }
            for (layer, rect) in &pin.shapes {
                if !matches!(on(*layer), Some(On::Metal(_))) {
                    return Err(input(format!(
                        "pin {} of net {} is drawn on {}, which is not a metal of the stack",
                        pin.name, net.name, layer
                    )));
                }
                if !in_range(rect) {
                    return Err(input(format!(
                        "pin {} of net {} is out of range",
                        pin.name, net.name
                    )));
                }
            }
        }
    }

    // fixed shapes, with every pin shape standing as an obstacle of its own net
    let mut fixed = Vec::new();
    for obstacle in &problem.obstacles {
        let place = on(obstacle.layer).ok_or_else(|| {
            input(format!(
                "obstacle {} is on {}, which is not in the routing stack",
                obstacle.rect, obstacle.layer
            ))
        })?;
        if !in_range(&obstacle.rect) {
            return Err(input(format!("obstacle {} is out of range", obstacle.rect)));
        }
        let owner = obstacle
            .net
            .as_deref()
            .and_then(|name| problem.nets.iter().position(|net| net.name == name));
        fixed.push(Fixed {
            on: place,
            rect: obstacle.rect,
            owner,
        });
    }
    for (n, net) in problem.nets.iter().enumerate() {
        for pin in &net.pins {
            for (layer, rect) in &pin.shapes {
                if let Some(place) = on(*layer) {
                    fixed.push(Fixed {
                        on: place,
                        rect: *rect,
                        owner: Some(n),
                    });
                }
            }
        }
    }

    let lattice = Lattice {
        origin: grid.origin,
        step_x: grid.step_x,
        step_y: grid.step_y,
        nx: grid.nx,
        ny: grid.ny,
        layers: problem.metals.len(),
    };
    let mut model = Model {
        cell: &problem.cell,
        lattice,
        metals: problem.metals.to_vec(),
        cuts: cuts.clone(),
        area: problem.area,
        fixed,
        nets: Vec::new(),
        costs: problem.costs,
        search: problem.search,
        access: Vec::new(),
    };
    model.access = model.static_access();

    // pin access
    for (n, net) in problem.nets.iter().enumerate() {
        let mut pins = Vec::new();
        for pin in &net.pins {
            let mut access = Vec::new();
            for (layer, rect) in &pin.shapes {
                if let Some(On::Metal(k)) = on(*layer) {
                    model.nodes_inside(k, rect, |node| {
                        if allows(model.access[node], n as u32) {
                            access.push(node);
                        }
                    });
                }
            }
            access.sort_unstable();
            access.dedup();
            if access.is_empty() {
                return Err(RouteError::NoAccess {
                    cell: problem.cell.clone(),
                    net: net.name.clone(),
                    pin: pin.name.clone(),
                });
            }
            pins.push(PinModel {
                name: pin.name.clone(),
                access,
            });
        }
        model.nets.push(NetModel {
            name: net.name.clone(),
            pins,
        });
    }
    Ok(model)
}

impl Model<'_> {
    pub fn layer(&self, on: On) -> Layer {
        match on {
            On::Metal(k) => self.metals[k].layer,
            On::Cut(c) => self.cuts[c].map_or(Layer::Mcon, |cut| cut.cut),
        }
    }

    pub fn space(&self, on: On) -> Nm {
        match on {
            On::Metal(k) => self.metals[k].space,
            On::Cut(c) => self.cuts[c].map_or(Nm::ZERO, |cut| cut.space),
        }
    }

    /// The area a shape on `on` must stay inside, unless its own net covers the spot.
    pub fn inset(&self, on: On) -> Rect {
        let d = half_up(self.space(on));
        self.area.inflate(-d)
    }

    pub fn square(&self, node: usize) -> Rect {
        let (k, _, _) = self.lattice.coords(node);
        let width = self.metals[k].width;
        Rect::centred(self.lattice.point(node), width, width)
    }

    fn pad(&self, node: usize, size: Nm) -> Rect {
        Rect::centred(self.lattice.point(node), size, size)
    }

    /// The cut square at a lower node, with the cut space.
    pub fn cut_square(&self, lower: usize) -> Option<(Rect, Nm)> {
        let (k, _, _) = self.lattice.coords(lower);
        let cut = self.cuts.get(k).copied().flatten()?;
        Some((self.pad(lower, cut.size), cut.space))
    }

    /// The shapes an item draws, with the layer of each.
    pub fn rects(&self, item: Item) -> Vec<(On, Rect)> {
        let [a, b] = self.lattice.ends(item);
        let (k, _, _) = self.lattice.coords(a);
        match item {
            Item::Square(_) => vec![(On::Metal(k), self.square(a))],
            Item::East(_) | Item::North(_) => {
                vec![(On::Metal(k), self.square(a).union(&self.square(b)))]
            }
            Item::Cut(_) => match self.cuts.get(k).copied().flatten() {
                Some(cut) => vec![
                    (On::Metal(k), self.pad(a, cut.pad_below)),
                    (On::Cut(k), self.pad(a, cut.size)),
                    (On::Metal(k + 1), self.pad(b, cut.pad_above)),
                ],
                None => Vec::new(),
            },
        }
    }

    /// Calls `visit` with every node on metal `k` whose centre lies inside `rect`.
    pub fn nodes_inside(&self, k: usize, rect: &Rect, mut visit: impl FnMut(usize)) {
        let lattice = &self.lattice;
        if let (Some((i0, i1)), Some((j0, j1))) = (
            lattice.columns(rect.x0, rect.x1),
            lattice.rows(rect.y0, rect.y1),
        ) {
            for j in j0..=j1 {
                for i in i0..=i1 {
                    visit(lattice.node(k, i, j));
                }
            }
        }
    }

    /// Calls `visit` with every existing item that draws on `on` near `rect`, and the shape it
    /// draws there. Items farther than `space` are left out, though not every one passed in is
    /// within it.
    pub fn near(&self, on: On, rect: &Rect, space: Nm, mut visit: impl FnMut(usize, &Rect)) {
        let lattice = &self.lattice;
        let (k, reach) = match on {
            On::Metal(k) => {
                let mut size = self.metals[k].width;
                if let Some(Some(cut)) = self.cuts.get(k) {
                    size = size.max(cut.pad_below);
                }
                if k > 0 {
                    if let Some(cut) = self.cuts[k - 1] {
                        size = size.max(cut.pad_above);
                    }
                }
                (k, space + size / 2 + Nm(1))
            }
            On::Cut(c) => (
                c,
                space + self.cuts[c].map_or(Nm::ZERO, |cut| cut.size) / 2 + Nm(1),
            ),
        };
        let columns = lattice.columns(rect.x0 - reach - lattice.step_x, rect.x1 + reach);
        let rows = lattice.rows(rect.y0 - reach - lattice.step_y, rect.y1 + reach);
        let (Some((i0, i1)), Some((j0, j1))) = (columns, rows) else {
            return;
        };
        for j in j0..=j1 {
            for i in i0..=i1 {
                let node = lattice.node(k, i, j);
                let items: &[Item] = match on {
                    On::Metal(_) => &[
                        Item::Square(node),
                        Item::East(node),
                        Item::North(node),
                        Item::Cut(node),
                    ],
                    On::Cut(_) => &[Item::Cut(node)],
                };
                for &item in items {
                    if lattice.exists(item) {
                        for (layer, shape) in self.rects(item) {
                            if layer == on {
                                visit(lattice.id(item), &shape);
                            }
                        }
                    }
                }
                if let (On::Metal(_), true) = (on, k > 0) {
                    let below = Item::Cut(lattice.node(k - 1, i, j));
                    for (layer, shape) in self.rects(below) {
                        if layer == on {
                            visit(lattice.id(below), &shape);
                        }
                    }
                }
            }
        }
    }

    fn static_access(&self) -> Vec<u32> {
        let lattice = &self.lattice;
        let mut access: Vec<u32> = (0..lattice.items())
            .map(|id| {
                let item = lattice.item(id);
                if lattice.exists(item) && !self.rects(item).is_empty() {
                    FREE
                } else {
                    NOBODY
                }
            })
            .collect();

        // spacing to fixed shapes
        for shape in &self.fixed {
            let space = self.space(shape.on);
            let owner = shape.owner.map_or(NOBODY, |n| n as u32);
            self.near(shape.on, &shape.rect, space, |id, drawn| {
                let allowed = match shape.on {
                    On::Cut(_) if *drawn == shape.rect => owner,
                    On::Cut(_) if too_close(drawn, &shape.rect, space) => NOBODY,
                    On::Metal(_) if too_close(drawn, &shape.rect, space) => owner,
                    _ => FREE,
                };
                access[id] = meet(access[id], allowed);
            });
        }

        // Past the inset edge of the area, a node may carry only the net whose own shape holds its
        // centre, such as a rail that runs to the cell edge.
        let mut exempt = vec![FREE; lattice.nodes()];
        for shape in &self.fixed {
            if let On::Metal(k) = shape.on {
                let owner = shape.owner.map_or(NOBODY, |n| n as u32);
                self.nodes_inside(k, &shape.rect, |node| {
                    exempt[node] = meet(exempt[node], owner)
                });
            }
        }
        for value in exempt.iter_mut().filter(|value| **value == FREE) {
            *value = NOBODY;
        }
        for (id, access) in access.iter_mut().enumerate() {
            if *access == NOBODY {
                continue;
            }
            let item = lattice.item(id);
            let [a, b] = lattice.ends(item);
            for (on, shape) in self.rects(item) {
                let inset = self.inset(on);
                if inset.encloses(&shape) {
                    continue;
                }
                let allowed = match (on, item) {
                    (On::Cut(_), _) => meet(exempt[a], exempt[b]),
                    (On::Metal(k), Item::Cut(_)) if lattice.coords(a).0 == k => exempt[a],
                    (On::Metal(_), Item::Cut(_)) => exempt[b],
                    _ => [a, b]
                        .into_iter()
                        .filter(|&node| !inset.encloses(&self.square(node)))
                        .fold(FREE, |allowed, node| meet(allowed, exempt[node])),
                };
                *access = meet(*access, allowed);
            }
        }
        access
    }
}
