use std::time::{Duration, Instant};

use layout::Layout;
use route::{Costs, Grid, NetSpec, Obstacle, PinSpec, Problem, Search};
use tech::stack::{CUTS, METALS};
use tech::{Layer, Nm, Point, Rect, GRID};

use crate::library::Cause;
use crate::template::{HEIGHT, MIDDLE};

/// A net to route. `net` is the cell's net; `region`, where given, limits the net's pins to the
/// shapes inside it, so that the two VGND rails are tied to their own half rows only.
pub struct RouteNet {
    pub name: String,
    pub net: String,
    pub region: Option<Rect>,
}

impl RouteNet {
    pub fn new(name: &str, net: &str, region: Option<Rect>) -> RouteNet {
        RouteNet {
            name: name.into(),
            net: net.into(),
            region,
        }
    }
}

/// The supplies of a double-height cell: each VGND rail with its own half row, and VPWR.
pub fn supply_nets(width: Nm) -> Vec<RouteNet> {
    vec![
        RouteNet::new("VGND/lower", "VGND", Some(Rect::new(Nm::ZERO, -HEIGHT, width, MIDDLE))),
        RouteNet::new("VGND/upper", "VGND", Some(Rect::new(Nm::ZERO, MIDDLE, width, HEIGHT * 2))),
        RouteNet::new("VPWR", "VPWR", None),
    ]
}

#[derive(Clone, Debug, Default)]
pub struct RouteStats {
    pub elapsed: Duration,
    pub passes: usize,
    pub shapes: usize,
}

pub const PASSES: usize = 8;

fn is_routing(layer: Layer) -> bool {
    matches!(layer, Layer::Li1 | Layer::Mcon | Layer::Met1 | Layer::Via | Layer::Met2)
}

pub fn wire(layout: &mut Layout, nets: &[RouteNet]) -> Result<RouteStats, Cause> {
    // a shape belongs to the route net of its net whose region holds it; a shape that crosses the
    // regions of its net's route nets is cut at their edges, each piece a pin of the net that holds it
    let mut obstacles: Vec<Obstacle> = Vec::new();
    for shape in layout.shapes.iter().filter(|s| is_routing(s.layer)) {
        let Some(net) = shape.net.as_deref() else {
            obstacles.push(Obstacle { layer: shape.layer, rect: shape.rect, net: None });
            continue;
        };
        let candidates: Vec<&RouteNet> = nets.iter().filter(|n| n.net == net).collect();
        if let Some(owner) = candidates.iter().find(|n| n.region.is_none_or(|r| r.encloses(&shape.rect))) {
            obstacles.push(Obstacle { layer: shape.layer, rect: shape.rect, net: Some(owner.name.clone()) });
            continue;
        }
        let pieces: Vec<Obstacle> = candidates
            .iter()
            .filter_map(|n| {
                let piece = n.region?.intersection(&shape.rect)?;
                (!piece.is_empty()).then(|| Obstacle { layer: shape.layer, rect: piece, net: Some(n.name.clone()) })
            })
            .collect();
        if pieces.is_empty() {
            obstacles.push(Obstacle { layer: shape.layer, rect: shape.rect, net: None });
        } else {
            obstacles.extend(pieces);
        }
    }

    let mut specs = Vec::new();
    for net in nets {
        let shapes: Vec<(Layer, Rect)> = obstacles
            .iter()
            .filter(|o| o.net.as_deref() == Some(net.name.as_str()))
            .map(|o| (o.layer, o.rect))
            .collect();
        let mut pins = Vec::new();
        for group in route::pieces(&shapes, route::joined) {
            let metal: Vec<(Layer, Rect)> =
                group.iter().map(|&i| shapes[i]).filter(|(layer, _)| layer.is_metal()).collect();
            let Some(&(layer, rect)) = metal.first() else {
                let (layer, rect) = shapes[group[0]];
                return Err(format!("net {}: the {layer} at {rect} lands on no metal of the net", net.name).into());
            };
            pins.push(PinSpec {
                name: format!("{} {} {}", net.net, layer, rect),
                shapes: metal,
            });
        }
        if pins.len() > 1 {
            specs.push(NetSpec {
                name: net.name.clone(),
                pins,
            });
        }
    }

    let nx = (layout.width.0 / GRID.step_x.0) as usize + 1;
    let ny = (layout.height.0 / GRID.step_y.0) as usize + 1;
    let problem = Problem {
        cell: layout.name.clone(),
        grid: Grid {
            origin: Point::new(Nm::ZERO, Nm::ZERO),
            step_x: GRID.step_x,
            step_y: GRID.step_y,
            nx,
            ny,
        },
        area: layout.outline(),
        // li1 and met1 only, since met2 over a row cell's VPWR rail would meet a strap's via stack
        metals: &METALS[..2],
        cuts: &CUTS[..1],
        obstacles,
        nets: specs,
        costs: Costs::default(),
        search: Search::AStar,
        passes: PASSES,
    };

    let start = Instant::now();
    let solution = route::route(&problem)?;
    let mut stats = RouteStats {
        elapsed: start.elapsed(),
        passes: solution.passes_used,
        shapes: 0,
    };
    for routed in solution.nets {
        let net = nets
            .iter()
            .find(|n| n.name == routed.name)
            .map(|n| n.net.clone())
            .ok_or_else(|| format!("router returned an unknown net {}", routed.name))?;
        for (layer, rect) in routed.shapes {
            layout.add(layer, rect, Some(&net));
            stats.shapes += 1;
        }
    }
    Ok(stats)
}

#[cfg(test)]
mod tests {
    use layout::MacroClass;
    use route::RouteError;

    use super::*;
    use crate::library::CellError;

    // a column across the middle belongs to both halves' nets, each of which wires its pad to the
    // column's piece in its own half; one net over the whole cell joins the upper pad elsewhere
    #[test]
    fn shape_across_two_regions_is_a_pin_of_each() {
        let mut layout = Layout::new("split_cell", Nm(2300), HEIGHT, "", MacroClass::Core);
        let column = Rect::nm(605, 1530, 775, 3910);
        layout.add(Layer::Li1, column, Some("Y"));
        layout.add(Layer::Li1, Rect::nm(1525, 595, 1695, 935), Some("Y"));
        layout.add(Layer::Li1, Rect::nm(1525, 4505, 1695, 4845), Some("Y"));
        let lower = Rect::new(Nm::ZERO, -HEIGHT, Nm(2300), MIDDLE);
        let upper = Rect::new(Nm::ZERO, MIDDLE, Nm(2300), HEIGHT * 2);
        let nets = [RouteNet::new("Y/lower", "Y", Some(lower)), RouteNet::new("Y/upper", "Y", Some(upper))];
        let before = layout.shapes.len();
        wire(&mut layout, &nets).unwrap();
        let routed: Vec<Rect> = layout.shapes[before..].iter().map(|s| s.rect).collect();
        let below = routed.iter().any(|r| r.touches(&column) && r.y1 <= MIDDLE);
        let above = routed.iter().any(|r| r.touches(&column) && r.y0 >= MIDDLE);
        assert!(below && above, "{routed:?}");
    }

    #[test]
    fn pin_of_cuts_only_is_refused() {
        let mut layout = Layout::new("cut_cell", Nm(2300), Nm(1700), "", MacroClass::Core);
        layout.add(Layer::Li1, Rect::nm(145, 765, 315, 935), Some("A"));
        layout.add(Layer::Li1, Rect::nm(1985, 765, 2155, 935), Some("A"));
        layout.add(Layer::Mcon, Rect::nm(1065, 765, 1235, 935), Some("A"));

        let cause = wire(&mut layout, &[RouteNet::new("A", "A", None)]).unwrap_err();
        assert_eq!(
            cause,
            Cause::Text("net A: the mcon at [1.065 0.765 1.235 0.935] lands on no metal of the net".into())
        );
    }

    #[test]
    fn route_failure_names_the_cell_once() {
        let mut layout = Layout::new("walled_cell", Nm(2300), Nm(1700), "", MacroClass::Core);
        layout.add(Layer::Li1, Rect::nm(145, 765, 315, 935), Some("A"));
        layout.add(Layer::Li1, Rect::nm(1985, 765, 2155, 935), Some("A"));
        for layer in [Layer::Li1, Layer::Met1] {
            layout.add(layer, Rect::nm(1000, 0, 1300, 1700), None);
        }

        let cause = wire(&mut layout, &[RouteNet::new("A", "A", None)]).unwrap_err();
        let Cause::Route(ref error) = cause else {
            panic!("{cause}");
        };
        assert!(matches!(**error, RouteError::Open { ref net, .. } if net == "A"), "{error}");
        let error = CellError {
            file: "cells.toml".into(),
            cell: Some(layout.name.clone()),
            cause,
        };
        let message = error.to_string();
        assert!(
            message.starts_with("cells.toml: walled_cell: net A left open"),
            "{message}"
        );
        assert_eq!(message.matches("walled_cell").count(), 1, "{message}");
    }
}
