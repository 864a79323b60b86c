use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap};

use tech::stack::Direction;

use crate::geometry::too_close;
use crate::lattice::{allows, Item};
use crate::model::{Model, PinModel};
use crate::Search;

const NONE: usize = usize::MAX;

// heading of the step into a search state
const FREE_HEADING: usize = 0;
const HORIZONTAL: usize = 1;
const VERTICAL: usize = 2;
const HEADINGS: usize = 3;

/// The routed part of one net: its nodes, the items that join them and the pins reached so far.
pub(crate) struct Tree {
    pub on_tree: Vec<bool>,
    pub items: BTreeSet<usize>,
    /// Lower nodes of the cuts, in the order they were placed.
    pub cuts: Vec<usize>,
    pub reached: Vec<bool>,
    pub cost: u64,
}

impl Tree {
    pub fn unreached(&self) -> Vec<usize> {
        (0..self.reached.len())
            .filter(|&p| !self.reached[p])
            .collect()
    }

    pub fn nodes(&self) -> Vec<usize> {
        (0..self.on_tree.len())
            .filter(|&node| self.on_tree[node])
            .collect()
    }

    /// Adds nodes to the tree, with every pin that one of them lies in. A reached pin brings all
    /// of its nodes along, since its shapes already join them.
    fn absorb(&mut self, pins: &[PinModel], nodes: &[usize]) {
        let mut work: Vec<usize> = nodes.to_vec();
        while let Some(node) = work.pop() {
            self.on_tree[node] = true;
            for (p, pin) in pins.iter().enumerate() {
                if !self.reached[p] && pin.access.binary_search(&node).is_ok() {
                    self.reached[p] = true;
                    work.extend(pin.access.iter().copied().filter(|&n| !self.on_tree[n]));
                }
            }
        }
    }
}

struct Step {
    item: Item,
    next: usize,
    heading: usize,
    cost: u64,
}

/// Grows the net's tree from its first pin until every pin is reached or no search succeeds.
/// `held` marks the items that the nets routed so far keep for themselves.
pub(crate) fn grow(model: &Model, net: usize, held: &[u32], history: &[u64]) -> Tree {
    let lattice = &model.lattice;
    let pins = &model.nets[net].pins;
    let id = net as u32;
    let usable = |item: usize| allows(model.access[item], id) && allows(held[item], id);

    let mut tree = Tree {
        on_tree: vec![false; lattice.nodes()],
        items: BTreeSet::new(),
        cuts: Vec::new(),
        reached: vec![false; pins.len()],
        cost: 0,
    };
    tree.reached[0] = true;
    tree.absorb(pins, &pins[0].access);

    // targets: every usable node of the unreached pins
    let mut target = vec![false; lattice.nodes()];
    loop {
        target.iter_mut().for_each(|t| *t = false);
        let mut any = false;
        for (p, pin) in pins.iter().enumerate() {
            if !tree.reached[p] {
                for &node in &pin.access {
                    if usable(lattice.id(Item::Square(node))) {
                        target[node] = true;
                        any = true;
                    }
                }
            }
        }
        if !any {
            break;
        }
        let Some((path, cost)) = search(model, &tree, &target, &usable, history) else {
            break;
        };
        tree.cost = tree.cost.saturating_add(cost);
        for pair in path.windows(2) {
            let item = between(model, pair[0], pair[1]);
            tree.items.insert(lattice.id(item));
            if let Item::Cut(lower) = item {
                if !tree.cuts.contains(&lower) {
                    tree.cuts.push(lower);
                }
            }
        }
        tree.absorb(pins, &path);
    }
    tree
}

fn between(model: &Model, a: usize, b: usize) -> Item {
    let (low, high) = (a.min(b), a.max(b));
    if high - low == model.lattice.plane() {
        Item::Cut(low)
    } else if high - low == model.lattice.nx {
        Item::North(low)
    } else {
        Item::East(low)
    }
}

fn steps(model: &Model, node: usize, heading: usize) -> Vec<Step> {
    let lattice = &model.lattice;
    let costs = &model.costs;
    let (k, i, j) = lattice.coords(node);
    let metal = &model.metals[k];
    let along = |preferred: bool, length: i64| {
        let multiplier = if preferred {
            1
        } else {
            u64::from(costs.wrong_way)
        };
        (length as u64).saturating_mul(multiplier)
    };
    let cost_x = along(metal.preferred == Direction::Horizontal, lattice.step_x.0);
    let cost_y = along(metal.preferred == Direction::Vertical, lattice.step_y.0);
    let turn = |to: usize| {
        if heading != FREE_HEADING && heading != to {
            u64::from(costs.bend)
        } else {
            0
        }
    };
    let (plane, nx) = (lattice.plane(), lattice.nx);

    let mut out = Vec::with_capacity(6);
    if i + 1 < lattice.nx {
        out.push(Step {
            item: Item::East(node),
            next: node + 1,
            heading: HORIZONTAL,
            cost: cost_x + turn(HORIZONTAL),
        });
    }
    if i > 0 {
        out.push(Step {
            item: Item::East(node - 1),
            next: node - 1,
            heading: HORIZONTAL,
            cost: cost_x + turn(HORIZONTAL),
        });
    }
    if j + 1 < lattice.ny {
        out.push(Step {
            item: Item::North(node),
            next: node + nx,
            heading: VERTICAL,
            cost: cost_y + turn(VERTICAL),
        });
    }
    if j > 0 {
        out.push(Step {
            item: Item::North(node - nx),
            next: node - nx,
            heading: VERTICAL,
            cost: cost_y + turn(VERTICAL),
        });
    }
    if k + 1 < lattice.layers {
        out.push(Step {
            item: Item::Cut(node),
            next: node + plane,
            heading: FREE_HEADING,
            cost: u64::from(costs.via),
        });
    }
    if k > 0 {
        out.push(Step {
            item: Item::Cut(node - plane),
            next: node - plane,
            heading: FREE_HEADING,
            cost: u64::from(costs.via),
        });
    }
    out
}

/// A lower bound on the cost from every node to the nearest target: the grid distance with
/// preferred-way steps and one via for each change of metal, found in two raster sweeps.
fn bound(model: &Model, target: &[bool]) -> Vec<u64> {
    let lattice = &model.lattice;
    let (plane, nx) = (lattice.plane(), lattice.nx);
    let step_x = lattice.step_x.0 as u64;
    let step_y = lattice.step_y.0 as u64;
    let via = u64::from(model.costs.via);
    let mut estimate: Vec<u64> = target
        .iter()
        .map(|&t| if t { 0 } else { u64::MAX })
        .collect();
    for node in 0..estimate.len() {
        let (k, i, j) = lattice.coords(node);
        let mut best = estimate[node];
        if i > 0 {
            best = best.min(estimate[node - 1].saturating_add(step_x));
        }
        if j > 0 {
            best = best.min(estimate[node - nx].saturating_add(step_y));
        }
        if k > 0 {
            best = best.min(estimate[node - plane].saturating_add(via));
        }
        estimate[node] = best;
    }
    for node in (0..estimate.len()).rev() {
        let (k, i, j) = lattice.coords(node);
        let mut best = estimate[node];
        if i + 1 < lattice.nx {
            best = best.min(estimate[node + 1].saturating_add(step_x));
        }
        if j + 1 < lattice.ny {
            best = best.min(estimate[node + nx].saturating_add(step_y));
        }
        if k + 1 < lattice.layers {
            best = best.min(estimate[node + plane].saturating_add(via));
        }
        estimate[node] = best;
    }
    estimate
}

/// True when a cut at `lower` comes too close to another cut of the net. Cuts placed earlier on
/// the same path are not in the tree yet, so the path to `state` is walked back as well.
fn cut_clashes(model: &Model, tree: &Tree, parent: &[usize], state: usize, lower: usize) -> bool {
    let Some((rect, space)) = model.cut_square(lower) else {
        return true;
    };
    let layer = model.lattice.coords(lower).0;
    let clash = |other: usize| {
        other != lower
            && model.lattice.coords(other).0 == layer
            && model
                .cut_square(other)
                .is_some_and(|(shape, _)| too_close(&rect, &shape, space))
    };
    if tree.cuts.iter().any(|&other| clash(other)) {
        return true;
    }
    let mut at = state;
    while parent[at] != NONE {
        let before = parent[at];
        let (a, b) = (before / HEADINGS, at / HEADINGS);
        if a.abs_diff(b) == model.lattice.plane() && clash(a.min(b)) {
            return true;
        }
        at = before;
    }
    false
}

/// One single-net search from the whole tree to the nearest target node. Lee and A* differ only
/// in the bound added to each state's cost.
fn search(
    model: &Model,
    tree: &Tree,
    target: &[bool],
    usable: &dyn Fn(usize) -> bool,
    history: &[u64],
) -> Option<(Vec<usize>, u64)> {
    let lattice = &model.lattice;
    let nodes = lattice.nodes();
    let estimate = match model.search {
        Search::Lee => vec![0; nodes],
        Search::AStar => bound(model, target),
    };
    let mut cost = vec![u64::MAX; nodes * HEADINGS];
    let mut parent = vec![NONE; nodes * HEADINGS];
    let mut done = vec![false; nodes * HEADINGS];
    let mut heap = BinaryHeap::new();

    // sources: the whole tree
    for (node, _) in tree.on_tree.iter().enumerate().filter(|(_, &on)| on) {
        if usable(lattice.id(Item::Square(node))) {
            let state = node * HEADINGS + FREE_HEADING;
            cost[state] = 0;
            heap.push(Reverse((estimate[node], state)));
        }
    }

    while let Some(Reverse((_, state))) = heap.pop() {
        if done[state] {
            continue;
        }
        done[state] = true;
        let node = state / HEADINGS;
        let so_far = cost[state];
        if target[node] {
            let mut path = vec![node];
            let mut at = state;
            while parent[at] != NONE {
                at = parent[at];
                path.push(at / HEADINGS);
            }
            path.reverse();
            return Some((path, so_far));
        }
        for step in steps(model, node, state % HEADINGS) {
            let next = step.next * HEADINGS + step.heading;
            if done[next] || !usable(lattice.id(step.item)) {
                continue;
            }
            if let Item::Cut(lower) = step.item {
                if cut_clashes(model, tree, &parent, state, lower) {
                    continue;
                }
            }
            let reached = so_far
                .saturating_add(step.cost)
                .saturating_add(history[step.next]);
            if reached < cost[next] {
                cost[next] = reached;
                parent[next] = state;
                heap.push(Reverse((reached.saturating_add(estimate[step.next]), next)));
            }
        }
    }
    None
}
