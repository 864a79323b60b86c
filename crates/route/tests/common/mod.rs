#![allow(dead_code)]

use route::{joined, Costs, Grid, NetSpec, Obstacle, PinSpec, Problem, RoutedNet, Search};
use tech::stack::{CutRule, MetalRule};
use tech::{Layer, Nm, Point, Rect, GRID};

pub fn grid(nx: usize, ny: usize) -> Grid {
    Grid {
        origin: Point::new(Nm(0), Nm(0)),
        step_x: GRID.step_x,
        step_y: GRID.step_y,
        nx,
        ny,
    }
}

/// A li1 square of wire width on a node.
pub fn pad(grid: &Grid, i: usize, j: usize) -> Rect {
    Rect::centred(grid.point(i, j), Nm(170), Nm(170))
}

pub fn pin(name: &str, layer: Layer, rect: Rect) -> PinSpec {
    PinSpec {
        name: name.into(),
        shapes: vec![(layer, rect)],
    }
}

pub fn net(name: &str, pins: Vec<PinSpec>) -> NetSpec {
    NetSpec {
        name: name.into(),
        pins,
    }
}

pub fn blockage(layer: Layer, rect: Rect) -> Obstacle {
    Obstacle {
        layer,
        rect,
        net: None,
    }
}

/// A problem on the grid with one step of margin all round.
pub fn problem<'a>(
    grid: Grid,
    metals: &'a [MetalRule],
    cuts: &'a [CutRule],
    obstacles: Vec<Obstacle>,
    nets: Vec<NetSpec>,
) -> Problem<'a> {
    let far = grid.point(grid.nx, grid.ny);
    Problem {
        cell: "test_cell".into(),
        grid,
        area: Rect::new(-grid.step_x, -grid.step_y, far.x, far.y),
        metals,
        cuts,
        obstacles,
        nets,
        costs: Costs::default(),
        search: Search::AStar,
        passes: 4,
    }
}

/// True when the routed shapes and the pins of the net form one connected piece. The shapes of
/// one pin count as joined, as the router takes them.
pub fn one_piece(spec: &NetSpec, routed: &RoutedNet) -> bool {
    let mut shapes: Vec<(Layer, Rect)> = routed.shapes.clone();
    let mut owner: Vec<Option<usize>> = vec![None; shapes.len()];
    for (p, pin) in spec.pins.iter().enumerate() {
        shapes.extend(pin.shapes.iter().copied());
        owner.resize(shapes.len(), Some(p));
    }
    let first_pin = routed.shapes.len();
    let mut seen = vec![false; shapes.len()];
    let mut work = vec![first_pin];
    seen[first_pin] = true;
    while let Some(at) = work.pop() {
        for next in 0..shapes.len() {
            let same_pin = owner[at].is_some() && owner[at] == owner[next];
            if !seen[next] && (same_pin || joined(&shapes[at], &shapes[next])) {
                seen[next] = true;
                work.push(next);
            }
        }
    }
    seen.iter().all(|&s| s)
}

/// A double-height cell of three inverting stages, 10.12 um by 5.44 um, with six nets: A, X1,
/// X2, Y, VGND and VPWR. Contacts and gate pads are li1, the rails li1 and met1.
pub fn three_stages() -> (Grid, Rect, Vec<NetSpec>) {
    let width = 10_120;
    let grid = grid(45, 33);
    let x = |column: usize| column as i64 * 230;
    let bar = |column: usize, y0: i64, y1: i64| Rect::nm(x(column) - 85, y0, x(column) + 85, y1);

    // contacts and gate pads of each half, bottom then top
    let n_contact = [(510, 1020), (4420, 4930)];
    let p_contact = [(1700, 2210), (3230, 3740)];
    let gate_row = [(1275, 1445), (3995, 4165)];

    let names = ["A", "X1", "X2", "Y"];
    let mut signal: [Vec<PinSpec>; 4] = Default::default();
    let mut vgnd = vec![
        PinSpec {
            name: "VGND.bottom".into(),
            shapes: vec![
                (Layer::Li1, Rect::nm(0, -85, width, 85)),
                (Layer::Met1, Rect::nm(0, -240, width, 240)),
            ],
        },
        PinSpec {
            name: "VGND.top".into(),
            shapes: vec![
                (Layer::Li1, Rect::nm(0, 5355, width, 5525)),
                (Layer::Met1, Rect::nm(0, 5200, width, 5680)),
            ],
        },
    ];
    let mut vpwr = vec![PinSpec {
        name: "VPWR.rail".into(),
        shapes: vec![
            (Layer::Li1, Rect::nm(0, 2635, width, 2805)),
            (Layer::Met1, Rect::nm(0, 2480, width, 2960)),
        ],
    }];

    // stages as (first contact column, fingers, gate net, drain net)
    let stages: [(usize, usize, usize, usize); 3] = [(2, 2, 0, 1), (9, 4, 1, 2), (20, 10, 2, 3)];
    for (first, fingers, gate_net, drain_net) in stages {
        for half in 0..2 {
            for f in 0..=fingers {
                let column = first + 2 * f;
                let n = bar(column, n_contact[half].0, n_contact[half].1);
                let p = bar(column, p_contact[half].0, p_contact[half].1);
                if f % 2 == 0 {
                    vgnd.push(pin(&format!("VGND.n{column}.{half}"), Layer::Li1, n));
                    vpwr.push(pin(&format!("VPWR.p{column}.{half}"), Layer::Li1, p));
                } else {
                    let name = names[drain_net];
                    signal[drain_net].push(pin(&format!("{name}.n{column}.{half}"), Layer::Li1, n));
                    signal[drain_net].push(pin(&format!("{name}.p{column}.{half}"), Layer::Li1, p));
                }
                if f < fingers {
                    let column = column + 1;
                    let gate = bar(column, gate_row[half].0, gate_row[half].1);
                    let name = names[gate_net];
                    signal[gate_net].push(pin(
                        &format!("{name}.g{column}.{half}"),
                        Layer::Li1,
                        gate,
                    ));
                }
            }
        }
    }

    // well taps at the right edge
    vgnd.push(pin("VGND.tap", Layer::Li1, bar(43, 510, 1020)));
    vpwr.push(pin("VPWR.tap", Layer::Li1, bar(43, 1700, 2210)));

    let mut nets = vec![net("VGND", vgnd), net("VPWR", vpwr)];
    for (name, pins) in names.iter().zip(signal) {
        nets.push(net(name, pins));
    }
    (grid, Rect::nm(0, 0, width, 5440), nets)
}
