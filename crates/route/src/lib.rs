use std::fmt;

use tech::stack::{CutRule, MetalRule};
use tech::{Layer, Nm, Point, Rect};

mod check;
mod finish;
mod geometry;
mod lattice;
mod model;
mod search;

pub use check::check;

use finish::{Drawn, Flaw, Placed};
use geometry::too_close;
use lattice::{allows, meet, FREE};
use model::{Model, On};

/// The routing grid. Nodes lie at `origin + (i * step_x, j * step_y)` for `i < nx` and `j < ny`,
/// on every metal of the stack.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Grid {
    pub origin: Point,
    pub step_x: Nm,
    pub step_y: Nm,
    pub nx: usize,
    pub ny: usize,
}

impl Grid {
    pub fn point(&self, i: usize, j: usize) -> Point {
        Point::new(
            self.origin.x + self.step_x * i as i64,
            self.origin.y + self.step_y * j as i64,
        )
    }
}

/// Search costs. A step costs its length in nm, times `wrong_way` against the metal's preferred
/// direction. `bend` is added where a wire turns and `via` for every cut.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Costs {
    pub wrong_way: u32,
    pub bend: u32,
    pub via: u32,
}

/// The costs the library's cells are routed with.
impl Default for Costs {
    fn default() -> Costs {
        Costs {
            wrong_way: 3,
            bend: 400,
            via: 1500,
        }
    }
}

/// The single-net search: a Lee wave, or the same wave ordered by a distance bound (A*).
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Search {
    Lee,
    AStar,
}

/// A fixed shape: one of a net's own shapes, or a blockage when `net` is `None`. A shape of a net
/// that is not routed blocks every net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Obstacle {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A pin. Its shapes are taken as joined already, so reaching one node inside them reaches all.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinSpec {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
}

/// A net to wire. It grows from its first pin.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetSpec {
    pub name: String,
    pub pins: Vec<PinSpec>,
}

#[derive(Clone, Debug)]
pub struct Problem<'a> {
    pub cell: String,
    pub grid: Grid,
    /// Routed shapes stay inside this area, inset by half their layer's space.
    pub area: Rect,
    /// Routing metals, bottom up.
    pub metals: &'a [MetalRule],
    pub cuts: &'a [CutRule],
    pub obstacles: Vec<Obstacle>,
    /// Nets in routing order.
    pub nets: Vec<NetSpec>,
    pub costs: Costs,
    pub search: Search,
    /// Most passes of rip-up and reroute, the first pass included.
    pub passes: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RoutedNet {
    pub name: String,
    /// Wires, pads, cuts and fills, sorted by layer and place.
    pub shapes: Vec<(Layer, Rect)>,
    /// Search cost of the net's tree in the pass that completed it, history included.
    pub cost: u64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Solution {
    /// Nets in the order of the problem.
    pub nets: Vec<RoutedNet>,
    pub passes_used: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum RouteError {
    /// The net could not be completed in any pass.
    Open {
        cell: String,
        net: String,
        unreached: Vec<String>,
    },
    /// No grid node inside the pin's shapes is legal for its net.
    NoAccess {
        cell: String,
        net: String,
        pin: String,
    },
    /// The net's wires could not be cleaned up in any pass: the defect on `layer` at `at` could
    /// not be repaired clear of other nets, blockages and the area's edge.
    Cleanup {
        cell: String,
        net: String,
        layer: Layer,
        at: Rect,
        defect: Defect,
    },
    /// The problem is malformed, or the routed result fails the final check: a spacing rule is
    /// broken, or a net is missing, in more than one piece or without a result.
    Input { cell: String, what: String },
}

/// What the clean-up of a net could not repair on one metal.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Defect {
    /// A gap or notch narrower than the space, at the box that would fill it.
    Gap,
    /// A neck narrower than the width, at the box that would widen it.
    Neck,
    /// A gap, or a neck, still there after the last round of mending.
    Unmended { neck: bool },
    /// A piece of `area` nm2, short of the least area `need`, at the piece's bounds.
    Short { area: i64, need: i64 },
}

const CLEAR: &str = "without crowding another shape or leaving the area";

impl RouteError {
    pub fn cell(&self) -> &str {
        match self {
            RouteError::Open { cell, .. }
            | RouteError::NoAccess { cell, .. }
            | RouteError::Cleanup { cell, .. }
            | RouteError::Input { cell, .. } => cell,
        }
    }

    /// The message without the cell's name, for a caller that names the cell itself.
    pub fn detail(&self) -> impl fmt::Display + '_ {
        Detail(self)
    }
}

struct Detail<'e>(&'e RouteError);

impl fmt::Display for Detail<'_> {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.0 {
            RouteError::Open { net, unreached, .. } => write!(
                f,
                "net {net} left open, unreached pins: {}",
                unreached.join(", ")
            ),
            RouteError::NoAccess { net, pin, .. } => {
                write!(f, "pin {pin} of net {net} has no legal grid node")
            }
            RouteError::Cleanup {
                net,
                layer,
                at,
                defect,
                ..
            } => {
                write!(f, "net {net} on {layer}: ")?;
                match defect {
                    Defect::Gap => write!(f, "the gap at {at} cannot be filled {CLEAR}"),
                    Defect::Neck => write!(f, "the neck at {at} cannot be widened {CLEAR}"),
                    Defect::Unmended { neck } => {
                        let what = if *neck { "neck" } else { "gap" };
                        write!(f, "the {what} at {at} is left after every mending round")
                    }
                    Defect::Short { area, need } => write!(
                        f,
                        "the piece at {at} has {area} nm2, short of {need} nm2, and cannot grow"
                    ),
                }
            }
            RouteError::Input { what, .. } => f.write_str(what),
        }
    }
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.cell(), self.detail())
    }
}

impl std::error::Error for RouteError {}

fn open(model: &Model, net: usize, unreached: &[usize]) -> RouteError {
    let spec = &model.nets[net];
    RouteError::Open {
        cell: model.cell.to_string(),
        net: spec.name.clone(),
        unreached: unreached
            .iter()
            .map(|&p| spec.pins[p].name.clone())
            .collect(),
    }
}

fn unclean(model: &Model, net: usize, flaw: &Flaw) -> RouteError {
    RouteError::Cleanup {
        cell: model.cell.to_string(),
        net: model.nets[net].name.clone(),
        layer: model.layer(On::Metal(flaw.k)),
        at: flaw.at,
        defect: flaw.defect,
    }
}

/// Why a net failed in a pass.
enum Failure {
    /// The search left these pins unreached.
    Open(Vec<usize>),
    /// Every pin was reached but the wires could not be cleaned up.
    Cleanup(Flaw),
}

impl Failure {
    fn error(&self, model: &Model, net: usize) -> RouteError {
        match self {
            Failure::Open(unreached) => open(model, net, unreached),
            Failure::Cleanup(flaw) => unclean(model, net, flaw),
        }
    }
}

/// The outcome of routing every net once, in order.
struct Pass {
    held: Vec<u32>,
    done: Vec<Option<(Drawn, u64)>>,
    /// Nodes of each net's tree, finished or not.
    trees: Vec<Vec<usize>>,
    failed: Vec<(usize, Failure)>,
}

fn run_pass(model: &Model, order: &[usize], history: &[u64]) -> Pass {
    let mut pass = Pass {
        held: vec![FREE; model.lattice.items()],
        done: vec![None; model.nets.len()],
        trees: vec![Vec::new(); model.nets.len()],
        failed: Vec::new(),
    };
    let mut committed: Vec<Placed> = Vec::new();
    for &net in order {
        let tree = search::grow(model, net, &pass.held, history);
        pass.trees[net] = tree.nodes();
        let unreached = tree.unreached();
        if !unreached.is_empty() {
            pass.failed.push((net, Failure::Open(unreached)));
            continue;
        }
        let shapes = match finish::finish(model, net, &tree, &committed) {
            Ok(shapes) => shapes,
            Err(flaw) => {
                pass.failed.push((net, Failure::Cleanup(flaw)));
                continue;
            }
        };
        for &(on, rect) in &shapes {
            let space = model.space(on);
            model.near(on, &rect, space, |id, drawn| {
                if too_close(drawn, &rect, space) {
                    pass.held[id] = meet(pass.held[id], net as u32);
                }
            });
            committed.push(Placed { on, rect, net });
        }
        pass.done[net] = Some((shapes, tree.cost));
    }
    pass
}

/// Charges history for every failed net of a pass, in the order they failed.
fn negotiate(model: &Model, pass: &Pass, history: &mut [u64]) -> Result<(), RouteError> {
    let lattice = &model.lattice;
    let bump = (lattice.step_x.0 + lattice.step_y.0) as u64;
    for (net, failure) in &pass.failed {
        let mut charged = vec![false; lattice.nodes()];
        let nodes = match failure {
            Failure::Open(_) => needed(model, pass, *net, history)?,
            Failure::Cleanup(flaw) => crowded(model, pass, *net, flaw),
        };
        for node in nodes {
            if !charged[node] {
                charged[node] = true;
                history[node] = history[node].saturating_add(bump);
            }
        }
    }
    Ok(())
}

/// The nodes that an open net needs and other nets hold. The need is the net's route with every
/// other net removed. A net that cannot be completed even then is reported at once, since no
/// later pass can help it.
fn needed(
    model: &Model,
    pass: &Pass,
    net: usize,
    history: &[u64],
) -> Result<Vec<usize>, RouteError> {
    let lattice = &model.lattice;
    let free = vec![FREE; lattice.items()];
    let alone = search::grow(model, net, &free, history);
    let unreached = alone.unreached();
    if !unreached.is_empty() {
        return Err(open(model, net, &unreached));
    }
    Ok(alone
        .items
        .iter()
        .filter(|&&id| !allows(pass.held[id], net as u32))
        .flat_map(|&id| lattice.ends(lattice.item(id)))
        .collect())
}

/// The nodes within the metal's space and one grid step of the place where a net's clean-up
/// failed: those of its own tree, which drew the defect, and those of the finished nets that
/// crowd it. Charging only these leaves the tracks beside them cheaper, so a later pass can move
/// either net off the place.
fn crowded(model: &Model, pass: &Pass, net: usize, flaw: &Flaw) -> Vec<usize> {
    let lattice = &model.lattice;
    let reach = model.space(On::Metal(flaw.k)) + lattice.step_x.max(lattice.step_y);
    let near = |node: usize| {
        lattice.coords(node).0 == flaw.k && too_close(&model.square(node), &flaw.at, reach)
    };
    (0..model.nets.len())
        .filter(|&other| other == net || pass.done[other].is_some())
        .flat_map(|other| pass.trees[other].iter().copied())
        .filter(|&node| near(node))
        .collect()
}

/// The nets of a pass in which no net failed, in the order of the model. A net without a result
/// is refused by name rather than passed on with no shapes.
fn routed_nets(
    model: &Model,
    done: Vec<Option<(Drawn, u64)>>,
) -> Result<Vec<RoutedNet>, RouteError> {
    done.into_iter()
        .zip(&model.nets)
        .map(|(result, spec)| {
            let (shapes, cost) = result.ok_or_else(|| RouteError::Input {
                cell: model.cell.to_string(),
                what: format!(
                    "net {} has no result from a pass in which no net failed",
                    spec.name
                ),
            })?;
            let mut shapes: Vec<(Layer, Rect)> = shapes
                .into_iter()
                .map(|(on, rect)| (model.layer(on), rect))
                .collect();
            shapes.sort();
            shapes.dedup();
            Ok(RoutedNet {
                name: spec.name.clone(),
                shapes,
                cost,
            })
        })
        .collect()
}

/// Wires every net of the problem, or names the first net that failed in the last pass.
pub fn route(problem: &Problem) -> Result<Solution, RouteError> {
    let model = model::build(problem)?;
    let mut history = vec![0u64; model.lattice.nodes()];
    let mut order: Vec<usize> = (0..model.nets.len()).collect();

    for passes_used in 1..=problem.passes {
        let pass = run_pass(&model, &order, &history);

        if pass.failed.is_empty() {
            let nets = routed_nets(&model, pass.done)?;
            check(
                &problem.cell,
                problem.metals,
                problem.cuts,
                &problem.obstacles,
                &problem.nets,
                &nets,
            )?;
            return Ok(Solution { nets, passes_used });
        }
        if passes_used == problem.passes {
            let (net, failure) = &pass.failed[0];
            return Err(failure.error(&model, *net));
        }

        // failed nets first, the rest in their order
        negotiate(&model, &pass, &mut history)?;
        let first: Vec<usize> = pass.failed.iter().map(|(net, _)| *net).collect();
        let rest = order.iter().copied().filter(|net| !first.contains(net));
        order = first.iter().copied().chain(rest).collect();
    }
    Err(RouteError::Input {
        cell: problem.cell.clone(),
        what: "no pass was run".into(),
    })
}

/// Two shapes of one net are joined when they share area or an edge of some length on one layer,
/// or when one is a cut of the kit's stack overlapping the other on the metal below or above it.
/// A common corner joins nothing, and neither does a shape of no area.
pub fn joined(a: &(Layer, Rect), b: &(Layer, Rect)) -> bool {
    let solid = |r: &Rect| r.width() > Nm::ZERO && r.height() > Nm::ZERO;
    if !solid(&a.1) || !solid(&b.1) {
        return false;
    }
    if a.0 == b.0 {
        return a
            .1
            .intersection(&b.1)
            .is_some_and(|r| r.width() > Nm::ZERO || r.height() > Nm::ZERO);
    }
    let through = |cut: &(Layer, Rect), metal: &(Layer, Rect)| {
        tech::stack::CUTS
            .iter()
            .any(|c| c.cut == cut.0 && (c.below == metal.0 || c.above == metal.0))
            && cut.1.overlaps(&metal.1)
    };
    through(a, b) || through(b, a)
}

/// Groups items into connected pieces, each as indices in order of their first item, where
/// `joined` tells whether two items touch.
pub fn pieces<T>(items: &[T], joined: impl Fn(&T, &T) -> bool) -> Vec<Vec<usize>> {
    let mut root: Vec<usize> = (0..items.len()).collect();
    fn find(root: &mut [usize], mut at: usize) -> usize {
        while root[at] != at {
            root[at] = root[root[at]];
            at = root[at];
        }
        at
    }
    for a in 0..items.len() {
        for b in a + 1..items.len() {
            if joined(&items[a], &items[b]) {
                let (ra, rb) = (find(&mut root, a), find(&mut root, b));
                if ra != rb {
                    root[ra.max(rb)] = ra.min(rb);
                }
            }
        }
    }
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut heads: Vec<usize> = Vec::new();
    for item in 0..items.len() {
        let head = find(&mut root, item);
        match heads.iter().position(|&h| h == head) {
            Some(g) => groups[g].push(item),
            None => {
                heads.push(head);
                groups.push(vec![item]);
            }
        }
    }
    groups
}

#[cfg(test)]
mod tests {
    use super::*;

    fn both_ways(a: (Layer, Rect), b: (Layer, Rect)) -> bool {
        let forward = joined(&a, &b);
        assert_eq!(forward, joined(&b, &a), "{a:?} {b:?}");
        forward
    }

    // a line inside a shape or along its edge, and a point, share no area and no edge of their own
    #[test]
    fn shape_of_no_area_joins_nothing() {
        let a = (Layer::Li1, Rect::nm(0, 0, 100, 100));
        for empty in [
            Rect::nm(50, -50, 50, 150),
            Rect::nm(100, 0, 100, 100),
            Rect::nm(-50, 50, 150, 50),
            Rect::nm(50, 50, 50, 50),
        ] {
            assert!(!both_ways(a, (Layer::Li1, empty)), "{empty}");
            assert!(
                !both_ways((Layer::Mcon, empty), (Layer::Li1, a.1)),
                "{empty}"
            );
        }
        assert!(both_ways(a, (Layer::Li1, Rect::nm(50, -50, 51, 150))));
        assert!(both_ways((Layer::Mcon, Rect::nm(50, 50, 51, 51)), a));
    }

    #[test]
    fn corner_touch_does_not_join() {
        let a = (Layer::Li1, Rect::nm(0, 0, 100, 100));
        assert!(!both_ways(a, (Layer::Li1, Rect::nm(100, 100, 200, 200))));
        assert!(!both_ways(a, (Layer::Li1, Rect::nm(100, -100, 200, 0))));
    }

    #[test]
    fn edge_touch_and_overlap_join() {
        let a = (Layer::Met1, Rect::nm(0, 0, 100, 100));
        assert!(both_ways(a, (Layer::Met1, Rect::nm(100, 50, 200, 200))));
        assert!(both_ways(a, (Layer::Met1, Rect::nm(50, 50, 150, 150))));
        assert!(!both_ways(a, (Layer::Met1, Rect::nm(101, 0, 200, 100))));
        assert!(!both_ways(a, (Layer::Met2, Rect::nm(50, 50, 150, 150))));
    }

    #[test]
    fn cut_joins_the_metals_it_lands_on() {
        let mcon = (Layer::Mcon, Rect::nm(0, 0, 170, 170));
        let via = (Layer::Via, Rect::nm(0, 0, 150, 150));
        let under = Rect::nm(-100, -100, 300, 300);
        assert!(both_ways(mcon, (Layer::Li1, under)));
        assert!(both_ways(mcon, (Layer::Met1, under)));
        assert!(!both_ways(mcon, (Layer::Met2, under)));
        assert!(both_ways(via, (Layer::Met1, under)));
        assert!(both_ways(via, (Layer::Met2, under)));
        assert!(!both_ways(via, (Layer::Li1, under)));
        assert!(!both_ways(mcon, (Layer::Li1, Rect::nm(170, 0, 300, 170))));
    }

    #[test]
    fn two_cuts_apart_do_not_join() {
        let mcon = (Layer::Mcon, Rect::nm(0, 0, 170, 170));
        assert!(!both_ways(mcon, (Layer::Via, Rect::nm(0, 0, 150, 150))));
        assert!(!both_ways(mcon, (Layer::Mcon, Rect::nm(360, 0, 530, 170))));
    }

    #[test]
    fn cleanup_messages_name_the_place() {
        let error = |defect: Defect| RouteError::Cleanup {
            cell: "cell".into(),
            net: "A".into(),
            layer: Layer::Li1,
            at: Rect::nm(0, 0, 170, 340),
            defect,
        };
        let cases = [
            (
                Defect::Gap,
                "the gap at [0.000 0.000 0.170 0.340] cannot be filled without crowding another \
                 shape or leaving the area",
            ),
            (
                Defect::Unmended { neck: true },
                "the neck at [0.000 0.000 0.170 0.340] is left after every mending round",
            ),
        ];
        for (defect, place) in cases {
            let error = error(defect);
            let detail = format!("net A on li1: {place}");
            assert_eq!(error.detail().to_string(), detail);
            assert_eq!(error.to_string(), format!("cell: {detail}"));
        }
    }

    #[test]
    fn net_without_result_is_named() {
        let grid = Grid {
            origin: Point::new(Nm(0), Nm(0)),
            step_x: Nm(230),
            step_y: Nm(340),
            nx: 4,
            ny: 3,
        };
        let net = |name: &str, i: usize| NetSpec {
            name: name.into(),
            pins: vec![PinSpec {
                name: format!("{name}.a"),
                shapes: vec![(
                    Layer::Li1,
                    Rect::centred(grid.point(i, 1), Nm(170), Nm(170)),
                )],
            }],
        };
        let problem = Problem {
            cell: "test_cell".into(),
            grid,
            area: Rect::nm(-230, -340, 920, 1020),
            metals: &tech::stack::METALS[..1],
            cuts: &[],
            obstacles: Vec::new(),
            nets: vec![net("A", 0), net("B", 3)],
            costs: Costs::default(),
            search: Search::AStar,
            passes: 1,
        };
        let model = model::build(&problem).unwrap();
        let done = || Some((Vec::new(), 0));

        let error = routed_nets(&model, vec![done(), None]).unwrap_err();
        assert_eq!(
            error.to_string(),
            "test_cell: net B has no result from a pass in which no net failed"
        );
        let error = routed_nets(&model, vec![None, done()]).unwrap_err();
        assert!(error.to_string().contains("net A has no result"), "{error}");
        let nets = routed_nets(&model, vec![done(), done()]).unwrap();
        assert_eq!(nets.len(), 2);
        assert_eq!(route(&problem).unwrap().nets, nets);
    }

    #[test]
    fn rail_stack_is_one_piece() {
        let shapes = vec![
            (Layer::Li1, Rect::nm(0, -85, 920, 85)),
            (Layer::Met1, Rect::nm(0, -240, 920, 240)),
            (Layer::Mcon, Rect::nm(145, -85, 315, 85)),
            (Layer::Li1, Rect::nm(375, 385, 545, 885)),
        ];
        assert_eq!(pieces(&shapes, joined), vec![vec![0, 1, 2], vec![3]]);
    }
}
