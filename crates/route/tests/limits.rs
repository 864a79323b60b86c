mod common;

use common::{grid, net, pad, pin, problem};
use route::{route, RouteError, Solution};
use tech::stack::{Direction, MetalRule, METALS};
use tech::{Layer, Nm, Rect};

const COORD_LIMIT: i64 = 100_000_000;
const NODE_LIMIT: usize = 1 << 20;
const AREA_LIMIT: i64 = 1_000_000_000_000;

#[track_caller]
fn refused(result: Result<Solution, RouteError>, what: &str) {
    assert_eq!(
        result,
        Err(RouteError::Input {
            cell: "test_cell".into(),
            what: what.into()
        })
    );
}

/// Net A between the first two nodes of row 0, on a grid of `nx` by `ny`.
fn on_grid(nx: usize, ny: usize, metals: &[MetalRule]) -> Result<Solution, RouteError> {
    let g = grid(nx, ny);
    let pins = if nx > 1 {
        vec![
            pin("A.a", Layer::Li1, pad(&g, 0, 0)),
            pin("A.b", Layer::Li1, pad(&g, 1, 0)),
        ]
    } else {
        vec![pin("A.a", Layer::Li1, pad(&g, 0, 0))]
    };
    route(&problem(g, metals, &[], vec![], vec![net("A", pins)]))
}

#[test]
fn node_count_at_its_limits() {
    let li1 = &METALS[..1];
    let solution = on_grid(1024, NODE_LIMIT / 1024, li1).unwrap();
    assert_eq!(
        solution.nets[0].shapes,
        vec![(Layer::Li1, Rect::nm(-85, -85, 315, 85))]
    );
    refused(
        on_grid(17, 61_681, li1),
        "grid of 17 by 61681 nodes is too large",
    );
    assert_eq!(17 * 61_681, NODE_LIMIT + 1);

    // every metal counts
    refused(
        on_grid(1024, 513, &METALS[..2]),
        "grid of 1024 by 513 nodes is too large",
    );

    assert_eq!(on_grid(1, 1, li1).unwrap().nets[0].shapes, vec![]);
    refused(on_grid(0, 1, li1), "grid of 0 by 1 nodes is empty");
    refused(on_grid(1, 0, li1), "grid of 1 by 0 nodes is empty");
}

fn li1(width: i64, space: i64, min_area: i64) -> MetalRule {
    MetalRule {
        layer: Layer::Li1,
        width: Nm(width),
        space: Nm(space),
        min_area,
        preferred: Direction::Horizontal,
    }
}

/// Net A between two nodes 230 nm apart, in an area reaching the coordinate limit all round.
fn with_rule(rule: MetalRule) -> Result<Solution, RouteError> {
    let g = grid(2, 1);
    let pins = vec![
        pin("A.a", Layer::Li1, pad(&g, 0, 0)),
        pin("A.b", Layer::Li1, pad(&g, 1, 0)),
    ];
    let metals = [rule];
    let mut p = problem(g, &metals, &[], vec![], vec![net("A", pins)]);
    p.area = Rect::nm(-COORD_LIMIT, -COORD_LIMIT, COORD_LIMIT, COORD_LIMIT);
    route(&p)
}

#[track_caller]
fn wire(rule: MetalRule) -> Vec<(Layer, Rect)> {
    let solution = with_rule(rule).unwrap_or_else(|error| panic!("{rule:?}: {error}"));
    solution.nets[0].shapes.clone()
}

const OUT: &str = "rules of li1 are out of range";

#[test]
fn metal_width_at_its_limits() {
    let half = COORD_LIMIT / 2;
    assert_eq!(
        wire(li1(1, 170, 0)),
        vec![(Layer::Li1, Rect::nm(0, 0, 231, 1))]
    );
    refused(with_rule(li1(0, 170, 0)), OUT);
    assert_eq!(
        wire(li1(COORD_LIMIT, 170, 0)),
        vec![(Layer::Li1, Rect::nm(-half, -half, half + 230, half))]
    );
    refused(with_rule(li1(COORD_LIMIT + 1, 170, 0)), OUT);
}

#[test]
fn metal_space_at_its_limits() {
    let wire_170 = vec![(Layer::Li1, Rect::nm(-85, -85, 315, 85))];
    assert_eq!(wire(li1(170, 0, 0)), wire_170);
    refused(with_rule(li1(170, -1, 0)), OUT);
    assert_eq!(wire(li1(170, COORD_LIMIT, 0)), wire_170);
    refused(with_rule(li1(170, COORD_LIMIT + 1, 0)), OUT);
}

#[test]
fn least_area_at_its_limits() {
    // a wire 1 mm wide meets the largest least area alone
    let wide = 1_000_000;
    assert_eq!(
        wire(li1(wide, 170, AREA_LIMIT)),
        vec![(
            Layer::Li1,
            Rect::nm(-wide / 2, -wide / 2, wide / 2 + 230, wide / 2)
        )]
    );
    refused(with_rule(li1(wide, 170, AREA_LIMIT + 1)), OUT);
    assert_eq!(
        wire(li1(170, 170, 0)),
        vec![(Layer::Li1, Rect::nm(-85, -85, 315, 85))]
    );
    refused(with_rule(li1(170, 170, -1)), OUT);
}
