mod common;

use common::{blockage, grid, net, pad, pin, problem};
use route::{route, Grid, Obstacle, RouteError, Solution};
use tech::stack::{CutRule, Direction, MetalRule, CUTS, METALS};
use tech::{Layer, Nm, Point, Rect};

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

const FAR: i64 = COORD_LIMIT;

/// Net A on li1 between nodes (0, 0) and (1, 0), or (0, 1) where `across` is false, with the
/// routing area at the coordinate limit all round and the pin pads cut back to it.
fn between_two(
    g: Grid,
    across: bool,
    cuts: &[CutRule],
    obstacles: Vec<Obstacle>,
) -> Result<Solution, RouteError> {
    let far = if across { (1, 0) } else { (0, 1) };
    let inside = |r: Rect| {
        Rect::new(
            r.x0.max(Nm(-FAR)),
            r.y0.max(Nm(-FAR)),
            r.x1.min(Nm(FAR)),
            r.y1.min(Nm(FAR)),
        )
    };
    let pins = vec![
        pin("A.a", Layer::Li1, inside(pad(&g, 0, 0))),
        pin("A.b", Layer::Li1, inside(pad(&g, far.0, far.1))),
    ];
    let metals = if cuts.is_empty() {
        &METALS[..1]
    } else {
        &METALS[..2]
    };
    let mut p = problem(g, metals, cuts, obstacles, vec![net("A", pins)]);
    p.area = Rect::nm(-FAR, -FAR, FAR, FAR);
    route(&p)
}

fn stepped(step_x: i64, step_y: i64, nx: usize, ny: usize) -> Grid {
    Grid {
        origin: Point::new(Nm(0), Nm(0)),
        step_x: Nm(step_x),
        step_y: Nm(step_y),
        nx,
        ny,
    }
}

#[test]
fn grid_step_at_its_limits() {
    for (step, ok) in [(1, true), (0, false), (FAR, true), (FAR + 1, false)] {
        let x = between_two(stepped(step, 170, 2, 1), true, &[], vec![]);
        let y = between_two(stepped(230, step, 1, 2), false, &[], vec![]);
        if ok {
            assert!(x.is_ok() && y.is_ok(), "step {step}: {x:?} {y:?}");
        } else {
            refused(
                x,
                &format!(
                    "grid steps {} and 0.170 must be positive and at most 10 cm",
                    Nm(step)
                ),
            );
            refused(
                y,
                &format!(
                    "grid steps 0.230 and {} must be positive and at most 10 cm",
                    Nm(step)
                ),
            );
        }
    }
}

#[test]
fn grid_reach_at_its_limits() {
    const BEYOND: &str = "grid reaches beyond 10 cm";
    let at = |x: i64, y: i64, nx: usize, ny: usize| {
        let mut g = stepped(230, 170, nx, ny);
        g.origin = Point::new(Nm(x), Nm(y));
        between_two(g, nx > 1, &[], vec![])
    };

    // the origin, and the far node, at the limit and one past
    assert!(at(-FAR, 0, 2, 1).is_ok());
    refused(at(-FAR - 1, 0, 2, 1), BEYOND);
    assert!(at(0, -FAR, 1, 2).is_ok());
    refused(at(0, -FAR - 1, 1, 2), BEYOND);
    assert!(at(FAR - 230, 0, 2, 1).is_ok());
    refused(at(FAR - 229, 0, 2, 1), BEYOND);
    assert!(at(0, FAR - 170, 1, 2).is_ok());
    refused(at(0, FAR - 169, 1, 2), BEYOND);
}

#[test]
fn routing_area_one_past_its_limit() {
    let with_area = |area: Rect| {
        let g = grid(2, 1);
        let pins = vec![
            pin("A.a", Layer::Li1, pad(&g, 0, 0)),
            pin("A.b", Layer::Li1, pad(&g, 1, 0)),
        ];
        let mut p = problem(g, &METALS[..1], &[], vec![], vec![net("A", pins)]);
        p.area = area;
        route(&p)
    };
    assert!(with_area(Rect::nm(-FAR, -FAR, FAR, FAR)).is_ok());
    for area in [
        Rect::nm(-FAR - 1, -FAR, FAR, FAR),
        Rect::nm(-FAR, -FAR - 1, FAR, FAR),
        Rect::nm(-FAR, -FAR, FAR + 1, FAR),
        Rect::nm(-FAR, -FAR, FAR, FAR + 1),
    ] {
        refused(
            with_area(area),
            &format!("routing area {area} is empty or out of range"),
        );
    }
}

/// Rectangles from the li1 pad at node (0, 0) stretched to the limit, or one past it, on each side.
fn stretched(past: i64) -> [Rect; 4] {
    let g = grid(2, 1);
    let p = pad(&g, 0, 0);
    [
        Rect::new(Nm(-FAR - past), p.y0, p.x1, p.y1),
        Rect::new(p.x0, Nm(-FAR - past), p.x1, p.y1),
        Rect::new(p.x0, p.y0, Nm(FAR + past), p.y1),
        Rect::new(p.x0, p.y0, p.x1, Nm(FAR + past)),
    ]
}

#[test]
fn pin_range_at_its_limits() {
    let with_pin = |rect: Rect| {
        let g = grid(2, 1);
        let pins = vec![
            pin("A.a", Layer::Li1, rect),
            pin("A.b", Layer::Li1, pad(&g, 1, 0)),
        ];
        let mut p = problem(g, &METALS[..1], &[], vec![], vec![net("A", pins)]);
        p.area = Rect::nm(-FAR, -FAR, FAR, FAR);
        route(&p)
    };
    for rect in stretched(0) {
        assert!(with_pin(rect).is_ok(), "{rect}");
    }
    for rect in stretched(1) {
        refused(with_pin(rect), "pin A.a of net A is out of range");
    }
}

#[test]
fn obstacle_range_at_its_limits() {
    // on met1, so the li1 route between the pins goes on under it
    let with_obstacle = |rect: Rect| {
        between_two(
            grid(2, 1),
            true,
            &CUTS[..1],
            vec![blockage(Layer::Met1, rect)],
        )
    };
    for rect in stretched(0) {
        assert!(with_obstacle(rect).is_ok(), "{rect}");
    }
    for rect in stretched(1) {
        refused(
            with_obstacle(rect),
            &format!("obstacle {rect} is out of range"),
        );
    }
}

#[test]
fn cut_rules_at_their_limits() {
    const OUT_MCON: &str = "rules of mcon are out of range";
    let with_cut = |change: &dyn Fn(&mut CutRule)| {
        let mut cut = CUTS[0];
        change(&mut cut);
        between_two(grid(2, 1), true, &[cut], vec![])
    };
    let cases: [(&str, fn(&mut CutRule, i64), i64, i64); 4] = [
        ("size", |c, v| c.size = Nm(v), 1, 0),
        ("space", |c, v| c.space = Nm(v), 0, -1),
        ("pad below", |c, v| c.pad_below = Nm(v), 1, 0),
        ("pad above", |c, v| c.pad_above = Nm(v), 1, 0),
    ];
    for (name, set, least, under) in cases {
        for (value, ok) in [(least, true), (under, false), (FAR, true), (FAR + 1, false)] {
            let result = with_cut(&|cut: &mut CutRule| set(cut, value));
            if ok {
                assert!(result.is_ok(), "{name} {value}: {result:?}");
            } else {
                refused(result, OUT_MCON);
            }
        }
    }
}
