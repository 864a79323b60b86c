mod common;

use std::slice;

use common::{blockage, grid, net, one_piece, pad, pin, problem, three_stages};
use route::{
    check, route, Defect, Grid, NetSpec, Obstacle, PinSpec, RouteError, RoutedNet, Search,
};
use tech::stack::{CUTS, METALS};
use tech::{Layer, Nm, Rect};

fn two_pins(name: &str, a: Rect, b: Rect) -> route::NetSpec {
    net(
        name,
        vec![
            pin(&format!("{name}.a"), Layer::Li1, a),
            pin(&format!("{name}.b"), Layer::Li1, b),
        ],
    )
}

#[test]
fn straight_route() {
    let g = grid(6, 16);
    let a = two_pins("A", pad(&g, 2, 2), pad(&g, 2, 12));
    let solution = route(&problem(g, &METALS, &CUTS, vec![], vec![a])).unwrap();
    assert_eq!(solution.passes_used, 1);
    assert_eq!(
        solution.nets[0].shapes,
        vec![(Layer::Li1, Rect::nm(375, 255, 545, 2125))]
    );
    assert_eq!(solution.nets[0].cost, 10 * 170);
}

#[test]
fn route_around_blockage() {
    let g = grid(11, 14);
    let a = two_pins("A", pad(&g, 1, 6), pad(&g, 9, 6));
    let wall = Rect::nm(1065, 340, 1235, 1700);
    let p = problem(
        g,
        &METALS[..1],
        &[],
        vec![blockage(Layer::Li1, wall)],
        vec![a.clone()],
    );
    let solution = route(&p).unwrap();
    let routed = &solution.nets[0];
    assert!(one_piece(&a, routed));
    assert!(routed
        .shapes
        .iter()
        .any(|(_, r)| r.y1.0 > 1700 + 170 || r.y0.0 < 340 - 170));
    assert!(routed.cost > 8 * 230 * 3);
}

#[test]
fn layer_change_through_via() {
    let g = grid(11, 14);
    let a = two_pins("A", pad(&g, 1, 6), pad(&g, 9, 6));
    let wall = Rect::nm(1065, -1000, 1235, 3000);
    let p = problem(
        g,
        &METALS,
        &CUTS,
        vec![blockage(Layer::Li1, wall)],
        vec![a.clone()],
    );
    let solution = route(&p).unwrap();
    let routed = &solution.nets[0];
    assert!(one_piece(&a, routed));
    let on = |layer: Layer| routed.shapes.iter().filter(|(l, _)| *l == layer).count();
    assert_eq!(on(Layer::Mcon), 2);
    assert!(on(Layer::Met1) >= 1);
}

#[test]
fn four_pin_tree() {
    let g = grid(15, 15);
    let pins: Vec<PinSpec> = [(2, 2), (12, 3), (3, 12), (11, 11)]
        .iter()
        .enumerate()
        .map(|(p, &(i, j))| pin(&format!("N.{p}"), Layer::Li1, pad(&g, i, j)))
        .collect();
    let n = net("N", pins);
    let solution = route(&problem(g, &METALS, &CUTS, vec![], vec![n.clone()])).unwrap();
    assert!(one_piece(&n, &solution.nets[0]));
}

#[test]
fn boxed_in_pin_is_named() {
    let g = grid(11, 11);
    let ring = [
        Rect::nm(695, 395, 1605, 565),
        Rect::nm(695, 1135, 1605, 1305),
        Rect::nm(695, 565, 865, 1135),
        Rect::nm(1435, 565, 1605, 1135),
    ];
    let mut obstacles: Vec<Obstacle> = ring.iter().map(|&r| blockage(Layer::Li1, r)).collect();
    obstacles.push(blockage(Layer::Met1, Rect::nm(695, 395, 1605, 1305)));
    let b = net(
        "B",
        vec![
            pin("B.out", Layer::Li1, pad(&g, 1, 1)),
            pin("B.in", Layer::Li1, pad(&g, 5, 5)),
        ],
    );
    let error = route(&problem(g, &METALS, &CUTS, obstacles, vec![b])).unwrap_err();
    assert_eq!(
        error,
        RouteError::Open {
            cell: "test_cell".into(),
            net: "B".into(),
            unreached: vec!["B.in".into()],
        }
    );
    assert_eq!(
        error.to_string(),
        "test_cell: net B left open, unreached pins: B.in"
    );
}

#[test]
fn pin_without_legal_node() {
    let g = grid(11, 11);
    let b = net(
        "B",
        vec![
            pin("B.out", Layer::Li1, pad(&g, 1, 1)),
            pin("B.in", Layer::Li1, pad(&g, 5, 5)),
        ],
    );
    let crowd = blockage(Layer::Li1, Rect::nm(1335, 765, 1505, 935));
    let error = route(&problem(g, &METALS, &CUTS, vec![crowd], vec![b])).unwrap_err();
    assert!(matches!(error, RouteError::NoAccess { ref pin, .. } if pin == "B.in"));
}

/// A wall stands in li1 from below the grid up to 1.105 um. A wire over it needs row 8 (1.36 um),
/// whose lower edge keeps exactly the li1 space from the wall's top.
fn over_the_wall(rows: usize) -> Result<route::Solution, RouteError> {
    let g = grid(11, rows);
    let a = two_pins("A", pad(&g, 1, 2), pad(&g, 9, 2));
    let wall = blockage(Layer::Li1, Rect::nm(1065, -1000, 1235, 1105));
    route(&problem(g, &METALS[..1], &[], vec![wall], vec![a]))
}

#[test]
fn grid_one_track_short() {
    assert!(matches!(over_the_wall(8), Err(RouteError::Open { .. })));
}

#[test]
fn grid_just_large_enough() {
    let solution = over_the_wall(9).unwrap();
    let top = solution.nets[0].shapes.iter().map(|(_, r)| r.y1.0).max();
    assert_eq!(top, Some(1360 + 85));
}

/// A channel along row 6 (1.02 um) between two li1 blocks whose gap is `gap` nm, centred on the
/// row's lower side as far as the space allows.
fn channel(gap: i64) -> Result<route::Solution, RouteError> {
    let g = grid(11, 14);
    let a = two_pins("A", pad(&g, 1, 6), pad(&g, 9, 6));
    let low = 1020 - 85 - 170;
    let obstacles = vec![
        blockage(Layer::Li1, Rect::nm(690, -1000, 1610, low)),
        blockage(Layer::Li1, Rect::nm(690, low + gap, 1610, 4000)),
    ];
    route(&problem(g, &METALS[..1], &[], obstacles, vec![a]))
}

#[test]
fn channel_at_least_legal_gap() {
    assert!(channel(170 + 170 + 170).is_ok());
    assert!(matches!(
        channel(170 + 170 + 165),
        Err(RouteError::Open { .. })
    ));
}

/// Net A's straight route cuts net B's column, and B cannot get round A's pins on li1 alone.
fn crossing(passes: usize) -> Result<route::Solution, RouteError> {
    let g = grid(11, 14);
    let a = two_pins("A", pad(&g, 1, 5), pad(&g, 9, 5));
    let b = two_pins("B", pad(&g, 5, 1), pad(&g, 5, 9));
    let mut p = problem(g, &METALS[..1], &[], vec![], vec![a, b]);
    p.passes = passes;
    route(&p)
}

#[test]
fn rip_up_with_negotiated_costs() {
    let error = crossing(1).unwrap_err();
    assert!(matches!(error, RouteError::Open { ref net, .. } if net == "B"));
    let solution = crossing(4).unwrap();
    assert_eq!(solution.passes_used, 2);
    assert_eq!(solution.nets[0].name, "A");
    assert_eq!(
        solution.nets[1].shapes,
        vec![(Layer::Li1, Rect::nm(1065, 85, 1235, 1615))]
    );
}

/// Net B joins two met1 squares one step apart, a piece short of the met1 least area, in a pocket
/// walled above, below and to the right, and also to the left when `closed`. Net A runs from
/// column 2 at the bottom to the top, and straight up it would leave B too little room to grow.
fn walled_piece(closed: bool) -> (Grid, Vec<Obstacle>, Vec<NetSpec>) {
    let g = grid(11, 11);
    let square = |i: usize, j: usize| Rect::centred(g.point(i, j), Nm(140), Nm(140));
    let a = net(
        "A",
        vec![
            pin("A.a", Layer::Met1, square(2, 0)),
            pin("A.b", Layer::Met1, square(2, 10)),
        ],
    );
    let b = net(
        "B",
        vec![
            pin("B.a", Layer::Met1, square(4, 5)),
            pin("B.b", Layer::Met1, square(5, 5)),
        ],
    );
    let mut walls = vec![
        blockage(Layer::Met1, Rect::nm(850, 1060, 1600, 1400)),
        blockage(Layer::Met1, Rect::nm(850, 300, 1600, 640)),
        blockage(Layer::Met1, Rect::nm(1360, 640, 1600, 1060)),
    ];
    if closed {
        walls.push(blockage(Layer::Met1, Rect::nm(600, 640, 710, 1060)));
    }
    (g, walls, vec![a, b])
}

#[test]
fn crowded_piece_grows_once_routed_first() {
    let (g, walls, nets) = walled_piece(false);
    let mut p = problem(g, &METALS[1..2], &[], walls, nets.clone());
    p.passes = 1;
    let error = route(&p).unwrap_err();
    assert!(
        matches!(error, RouteError::Cleanup { ref net, .. } if net == "B"),
        "{error}"
    );

    p.passes = 4;
    let solution = route(&p).unwrap();
    assert_eq!(solution.passes_used, 2);
    assert_eq!(
        solution.nets[1].shapes,
        vec![(Layer::Met1, Rect::nm(625, 780, 1220, 920))]
    );
    let a = &solution.nets[0];
    assert!(one_piece(&nets[0], a));
    assert!(
        a.shapes.iter().all(|(_, r)| !r.contains(g.point(2, 5))),
        "{a:?}"
    );
}

#[test]
fn boxed_in_piece_fails_with_its_place() {
    let (g, walls, nets) = walled_piece(true);
    let error = route(&problem(g, &METALS[1..2], &[], walls, nets)).unwrap_err();
    assert_eq!(
        error,
        RouteError::Cleanup {
            cell: "test_cell".into(),
            net: "B".into(),
            layer: Layer::Met1,
            at: Rect::nm(850, 780, 1220, 920),
            defect: Defect::Short {
                area: 51_800,
                need: 83_000
            },
        }
    );
    assert_eq!(
        error.to_string(),
        "test_cell: net B on met1: the piece at [0.850 0.780 1.220 0.920] has 51800 nm2, \
         short of 83000 nm2, and cannot grow"
    );
}

/// Net B sits in a pocket open above and to the left, with the same short piece as above. Net A's
/// only way up is column 2, past B's left side, and its cheapest route then turns right along row
/// 7, just above B. Routed first, B grows left and closes column 2; routed second, it finds both
/// ways out taken. Only the history charged where B failed moves A out to row 8.
#[test]
fn crowding_net_moves_out_a_row() {
    let g = grid(11, 11);
    let square = |i: usize, j: usize| Rect::centred(g.point(i, j), Nm(140), Nm(140));
    let a = net(
        "A",
        vec![
            pin("A.a", Layer::Met1, square(2, 0)),
            pin("A.b", Layer::Met1, square(8, 7)),
        ],
    );
    let b = net(
        "B",
        vec![
            pin("B.a", Layer::Met1, square(4, 5)),
            pin("B.b", Layer::Met1, square(5, 5)),
        ],
    );
    let walls = vec![
        blockage(Layer::Met1, Rect::nm(-500, 300, 250, 1060)),
        blockage(Layer::Met1, Rect::nm(850, 300, 2600, 640)),
        blockage(Layer::Met1, Rect::nm(1360, 640, 2600, 980)),
    ];
    let mut p = problem(g, &METALS[1..2], &[], walls, vec![a.clone(), b]);
    p.passes = 8;
    let solution = route(&p).unwrap();
    assert_eq!(solution.passes_used, 3);
    assert_eq!(
        solution.nets[1].shapes,
        vec![(Layer::Met1, Rect::nm(850, 780, 1220, 1005))]
    );
    let routed = &solution.nets[0];
    assert!(one_piece(&a, routed));
    assert!(routed
        .shapes
        .contains(&(Layer::Met1, Rect::nm(390, 1290, 1910, 1430))));
}

#[test]
fn same_problem_same_shapes() {
    let (g, area, nets) = three_stages();
    let mut p = problem(g, &METALS, &CUTS, vec![], nets);
    p.area = area;
    let first = route(&p).unwrap();
    let second = route(&p).unwrap();
    assert_eq!(first, second);
}

#[test]
fn lee_and_astar_costs_agree() {
    let g = grid(16, 16);
    let obstacles = vec![
        blockage(Layer::Li1, Rect::nm(900, 0, 1100, 2200)),
        blockage(Layer::Li1, Rect::nm(1900, 600, 2100, 2800)),
        blockage(Layer::Met1, Rect::nm(1300, 1000, 3400, 1300)),
        blockage(Layer::Met2, Rect::nm(2500, 0, 2700, 1900)),
    ];
    for (from, to) in [((1, 2), (14, 13)), ((2, 14), (13, 1)), ((6, 6), (12, 9))] {
        let a = two_pins("A", pad(&g, from.0, from.1), pad(&g, to.0, to.1));
        let mut p = problem(g, &METALS, &CUTS, obstacles.clone(), vec![a]);
        p.search = Search::Lee;
        let lee = route(&p).unwrap();
        p.search = Search::AStar;
        let astar = route(&p).unwrap();
        assert_eq!(lee.nets[0].cost, astar.nets[0].cost, "{from:?} to {to:?}");
    }
}

fn routed(name: &str, shapes: Vec<(Layer, Rect)>) -> RoutedNet {
    RoutedNet {
        name: name.into(),
        shapes,
        cost: 0,
    }
}

#[test]
fn check_catches_spacing() {
    let run = |fixed: &[Obstacle], specs: &[NetSpec], nets: &[RoutedNet]| {
        check("test_cell", &METALS, &CUTS, fixed, specs, nets)
    };
    let shape = |name: &str, rect: Rect| routed(name, vec![(Layer::Met1, rect)]);
    let spec =
        |name: &str, rect: Rect| net(name, vec![pin(&format!("{name}.a"), Layer::Met1, rect)]);
    let a = shape("A", Rect::nm(0, 0, 140, 1000));
    let near = shape("B", Rect::nm(240, 0, 380, 1000));
    let far = shape("B", Rect::nm(280, 0, 420, 1000));
    let spec_a = spec("A", Rect::nm(0, 0, 140, 140));
    let specs = [spec_a.clone(), spec("B", Rect::nm(240, 0, 380, 140))];
    for nets in [[a.clone(), near.clone()], [near.clone(), a.clone()]] {
        let error = run(&[], &specs, &nets).unwrap_err();
        assert!(matches!(error, RouteError::Input { .. }), "{error}");
    }
    let specs = [spec_a.clone(), spec("B", Rect::nm(280, 0, 420, 140))];
    assert!(run(&[], &specs, &[a.clone(), far]).is_ok());

    // a fixed shape, given as an obstacle or as a pin of a net
    let b = Rect::nm(240, 0, 380, 1000);
    let fixed = [Obstacle {
        layer: Layer::Met1,
        rect: b,
        net: Some("B".into()),
    }];
    let error = run(&fixed, slice::from_ref(&spec_a), slice::from_ref(&a)).unwrap_err();
    let with = "the fixed shape of net B";
    assert!(error.to_string().contains(with), "{error}");
    let pinned = [spec_a, net("B", vec![pin("B.a", Layer::Met1, b)])];
    let error = run(&[], &pinned, &[a, routed("B", vec![])]).unwrap_err();
    assert!(error.to_string().contains(with), "{error}");
    let own = [spec("B", Rect::nm(0, 0, 140, 140))];
    assert!(run(&fixed, &own, &[shape("B", Rect::nm(0, 0, 140, 1000))]).is_ok());
}

/// Net A with li1 pins at x = 0 and x = 1000 and a met1 pin at x = 2000, each 170 nm square.
fn three_pins(order: [usize; 3]) -> NetSpec {
    let pins = [
        pin("A.a", Layer::Li1, Rect::nm(0, 0, 170, 170)),
        pin("A.b", Layer::Li1, Rect::nm(1000, 0, 1170, 170)),
        pin("A.c", Layer::Met1, Rect::nm(2000, 0, 2170, 170)),
    ];
    net("A", order.iter().map(|&p| pins[p].clone()).collect())
}

fn check_one(spec: NetSpec, shapes: Vec<(Layer, Rect)>) -> Result<(), RouteError> {
    check(
        "test_cell",
        &METALS,
        &CUTS,
        &[],
        &[spec],
        &[routed("A", shapes)],
    )
}

#[test]
fn check_passes_a_net_in_one_piece() {
    // li1 across the first two pins, then up an mcon to met1
    let shapes = vec![
        (Layer::Li1, Rect::nm(0, 0, 1700, 170)),
        (Layer::Mcon, Rect::nm(1530, 0, 1700, 170)),
        (Layer::Met1, Rect::nm(1500, -30, 2170, 200)),
    ];
    assert_eq!(check_one(three_pins([0, 1, 2]), shapes), Ok(()));
}

#[test]
fn check_finds_a_net_in_two_pieces() {
    // the mcon is missing, so the met1 pin is left apart
    let shapes = vec![
        (Layer::Li1, Rect::nm(0, 0, 1700, 170)),
        (Layer::Met1, Rect::nm(1500, -30, 2170, 200)),
    ];
    let cases = [
        (
            [0, 1, 2],
            "net A is in 2 pieces, pins not joined to A.a: A.c",
        ),
        (
            [2, 0, 1],
            "net A is in 2 pieces, pins not joined to A.c: A.a, A.b",
        ),
    ];
    for (order, what) in cases {
        assert_eq!(
            check_one(three_pins(order), shapes.clone()),
            Err(RouteError::Input {
                cell: "test_cell".into(),
                what: what.into()
            })
        );
    }

    // no routed shapes at all
    let error = check_one(three_pins([1, 0, 2]), vec![]).unwrap_err();
    assert_eq!(
        error.to_string(),
        "test_cell: net A is in 3 pieces, pins not joined to A.b: A.a, A.c"
    );
}

// a wire of no width over both li1 pins joins neither
#[test]
fn check_refuses_a_wire_of_no_width() {
    let spec = net(
        "A",
        vec![
            pin("A.a", Layer::Li1, Rect::nm(0, 0, 170, 170)),
            pin("A.b", Layer::Li1, Rect::nm(1000, 0, 1170, 170)),
        ],
    );
    let line = (Layer::Li1, Rect::nm(0, 85, 1170, 85));
    let error = check_one(spec.clone(), vec![line]).unwrap_err();
    assert_eq!(
        error.detail().to_string(),
        "net A is in 3 pieces, pins not joined to A.a: A.b"
    );
    let wire = (Layer::Li1, Rect::nm(0, 0, 1170, 170));
    assert_eq!(check_one(spec, vec![wire]), Ok(()));
}

#[test]
fn check_finds_a_stray_piece() {
    let mut shapes = vec![
        (Layer::Li1, Rect::nm(0, 0, 1700, 170)),
        (Layer::Mcon, Rect::nm(1530, 0, 1700, 170)),
        (Layer::Met1, Rect::nm(1500, -30, 2170, 200)),
    ];
    shapes.push((Layer::Met1, Rect::nm(0, 600, 500, 770)));
    let error = check_one(three_pins([0, 1, 2]), shapes).unwrap_err();
    assert_eq!(
        error.detail().to_string(),
        "net A is in 2 pieces, its met1 shape at [0.000 0.600 0.500 0.770] joins none of its pins"
    );
}

#[test]
fn check_takes_a_pin_as_joined() {
    // pin A.a is two squares apart, and the wire to A.b leaves from the far one
    let spec = net(
        "A",
        vec![
            PinSpec {
                name: "A.a".into(),
                shapes: vec![
                    (Layer::Li1, Rect::nm(0, 0, 170, 170)),
                    (Layer::Li1, Rect::nm(0, 1000, 170, 1170)),
                ],
            },
            pin("A.b", Layer::Li1, Rect::nm(1000, 1000, 1170, 1170)),
        ],
    );
    let wire = (Layer::Li1, Rect::nm(0, 1000, 1170, 1170));
    assert_eq!(check_one(spec.clone(), vec![wire]), Ok(()));
    let low = (Layer::Li1, Rect::nm(0, 0, 1170, 170));
    let error = check_one(spec, vec![low]).unwrap_err();
    assert!(
        error.to_string().contains("not joined to A.a: A.b"),
        "{error}"
    );
}

#[test]
fn check_pairs_every_net_with_its_result() {
    let spec = |name: &str| {
        net(
            name,
            vec![pin(
                &format!("{name}.a"),
                Layer::Li1,
                Rect::nm(0, 0, 170, 170),
            )],
        )
    };
    let specs = [spec("A")];
    let none = check("test_cell", &METALS, &CUTS, &[], &specs, &[]).unwrap_err();
    assert_eq!(none.to_string(), "test_cell: net A has no routed result");
    let twice = [routed("A", vec![]), routed("A", vec![])];
    let error = check("test_cell", &METALS, &CUTS, &[], &specs, &twice).unwrap_err();
    assert_eq!(
        error.to_string(),
        "test_cell: net A is routed more than once"
    );
    let other = [routed("A", vec![]), routed("B", vec![])];
    let error = check("test_cell", &METALS, &CUTS, &[], &specs, &other).unwrap_err();
    assert_eq!(
        error.to_string(),
        "test_cell: routed net B is not in the problem"
    );

    let bare = [net("A", vec![])];
    let error = check(
        "test_cell",
        &METALS,
        &CUTS,
        &[],
        &bare,
        &[routed("A", vec![])],
    );
    assert!(error.is_err());
    let empty = [net(
        "A",
        vec![PinSpec {
            name: "A.a".into(),
            shapes: vec![],
        }],
    )];
    let error = check(
        "test_cell",
        &METALS,
        &CUTS,
        &[],
        &empty,
        &[routed("A", vec![])],
    );
    assert_eq!(
        error.unwrap_err().to_string(),
        "test_cell: pin A.a of net A has no shapes"
    );
}

#[test]
fn bad_input_is_refused() {
    let g = grid(6, 6);
    let cases = [
        (
            vec![],
            vec![net(
                "A",
                vec![PinSpec {
                    name: "A.a".into(),
                    shapes: vec![],
                }],
            )],
        ),
        (
            vec![],
            vec![net("A", vec![pin("A.a", Layer::Poly, pad(&g, 1, 1))])],
        ),
        (
            vec![blockage(Layer::Poly, pad(&g, 3, 3))],
            vec![net("A", vec![pin("A.a", Layer::Li1, pad(&g, 1, 1))])],
        ),
    ];
    for (obstacles, nets) in cases {
        let error = route(&problem(g, &METALS, &CUTS, obstacles, nets)).unwrap_err();
        assert!(matches!(error, RouteError::Input { .. }), "{error}");
    }
    let a = || vec![net("A", vec![pin("A.a", Layer::Li1, pad(&g, 1, 1))])];
    let mut cases = Vec::new();
    let mut p = problem(g, &METALS, &CUTS, vec![], a());
    p.grid.nx = 0;
    cases.push(p);
    let mut p = problem(g, &METALS, &CUTS, vec![], a());
    p.grid.origin.x = tech::Nm(i64::MIN);
    cases.push(p);
    let mut p = problem(g, &METALS, &CUTS, vec![], a());
    p.grid.ny = usize::MAX;
    cases.push(p);
    let mut p = problem(g, &METALS, &CUTS, vec![], a());
    p.grid.step_y = tech::Nm(0);
    cases.push(p);
    let mut p = problem(
        g,
        &METALS,
        &CUTS,
        vec![blockage(Layer::Li1, Rect::nm(0, 0, i64::MAX, 1))],
        a(),
    );
    p.costs.wrong_way = 1;
    cases.push(p);
    let mut p = problem(g, &METALS, &CUTS, vec![], a());
    p.passes = 0;
    cases.push(p);
    let mut p = problem(g, &METALS, &CUTS[1..], vec![], a());
    p.costs.wrong_way = 0;
    cases.push(p);
    for p in cases {
        assert!(
            matches!(route(&p), Err(RouteError::Input { .. })),
            "{:?}",
            p.grid
        );
    }
}
