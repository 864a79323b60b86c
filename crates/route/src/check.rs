use tech::stack::{CutRule, MetalRule};
use tech::{Layer, Nm, Rect};

use crate::geometry::too_close;
use crate::{joined, pieces, NetSpec, Obstacle, RouteError, RoutedNet};

/// Checks routed nets against each other, against the fixed shapes and against their own pins.
/// Every routed shape must keep its layer's space from the shapes of every other net and from
/// every obstacle or pin shape that is not its own net's. A cut must also keep the cut space from
/// the net's own cuts, unless the two coincide exactly. Every net of `specs` must have exactly one
/// routed net, whose shapes join all of its pins in one piece. The first violation found is
/// returned as `RouteError::Input`.
pub fn check(
    cell: &str,
    metals: &[MetalRule],
    cuts: &[CutRule],
    obstacles: &[Obstacle],
    specs: &[NetSpec],
    nets: &[RoutedNet],
) -> Result<(), RouteError> {
    let fail = |what: String| {
        Err(RouteError::Input {
            cell: cell.to_string(),
            what,
        })
    };
    let rule = |layer: Layer| -> Option<(Nm, bool)> {
        metals
            .iter()
            .find(|m| m.layer == layer)
            .map(|m| (m.space, false))
            .or_else(|| {
                cuts.iter()
                    .find(|c| c.cut == layer)
                    .map(|c| (c.space, true))
            })
    };

    // one routed net for each net
    for net in nets {
        if !specs.iter().any(|spec| spec.name == net.name) {
            return fail(format!("routed net {} is not in the problem", net.name));
        }
    }
    for spec in specs {
        match nets.iter().filter(|net| net.name == spec.name).count() {
            0 => return fail(format!("net {} has no routed result", spec.name)),
            1 => {}
            _ => return fail(format!("net {} is routed more than once", spec.name)),
        }
    }

    let mut fixed = obstacles.to_vec();
    for spec in specs {
        for pin in &spec.pins {
            fixed.extend(pin.shapes.iter().map(|&(layer, rect)| Obstacle {
                layer,
                rect,
                net: Some(spec.name.clone()),
            }));
        }
    }

    for (a, net) in nets.iter().enumerate() {
        for (s, &(layer, rect)) in net.shapes.iter().enumerate() {
            let Some((space, is_cut)) = rule(layer) else {
                return fail(format!(
                    "net {} has a shape on {}, which is not in the routing stack",
                    net.name, layer
                ));
            };

            // other nets
            for other in &nets[a + 1..] {
                for &(other_layer, other_rect) in &other.shapes {
                    if other_layer == layer && too_close(&rect, &other_rect, space) {
                        let with = format!("net {}", other.name);
                        return fail(spacing(&net.name, layer, &rect, &with, &other_rect, space));
                    }
                }
            }

            // fixed shapes
            for obstacle in fixed.iter().filter(|o| o.layer == layer) {
                let own = obstacle.net.as_deref() == Some(net.name.as_str());
                let clash = if own {
                    is_cut && obstacle.rect != rect && too_close(&rect, &obstacle.rect, space)
                } else {
                    too_close(&rect, &obstacle.rect, space)
                };
                if clash {
                    let with = match &obstacle.net {
                        Some(name) => format!("the fixed shape of net {name}"),
                        None => "a blockage".to_string(),
                    };
                    return fail(spacing(
                        &net.name,
                        layer,
                        &rect,
                        &with,
                        &obstacle.rect,
                        space,
                    ));
                }
            }

            // own cuts
            if is_cut {
                for &(other_layer, other_rect) in &net.shapes[s + 1..] {
                    if other_layer == layer
                        && other_rect != rect
                        && too_close(&rect, &other_rect, space)
                    {
                        let with = "its own cut".to_string();
                        return fail(spacing(&net.name, layer, &rect, &with, &other_rect, space));
                    }
                }
            }
        }
    }

    // connectivity
    for spec in specs {
        let net = nets.iter().find(|net| net.name == spec.name);
        if let Some(what) = net.and_then(|net| split(spec, net)) {
            return fail(what);
        }
    }
    Ok(())
}

/// Why a net's routed shapes and pins are not one piece, if they are not. The shapes of one pin
/// are taken as joined, as the router takes them.
fn split(spec: &NetSpec, net: &RoutedNet) -> Option<String> {
    if let Some(pin) = spec.pins.iter().find(|pin| pin.shapes.is_empty()) {
        return Some(format!(
            "pin {} of net {} has no shapes",
            pin.name, spec.name
        ));
    }
    let Some(first) = spec.pins.first() else {
        return Some(format!("net {} has no pins", spec.name));
    };

    // routed shapes, then each pin's shapes with its index
    let mut items: Vec<(Option<usize>, (Layer, Rect))> =
        net.shapes.iter().map(|&shape| (None, shape)).collect();
    let mut starts = Vec::new();
    for (p, pin) in spec.pins.iter().enumerate() {
        starts.push(items.len());
        items.extend(pin.shapes.iter().map(|&shape| (Some(p), shape)));
    }
    let groups = pieces(&items, |a, b| {
        (a.0.is_some() && a.0 == b.0) || joined(&a.1, &b.1)
    });
    if groups.len() == 1 {
        return None;
    }

    let home: &[usize] = groups
        .iter()
        .find(|group| group.contains(&starts[0]))
        .map_or(&[], |group| group);
    let apart: Vec<&str> = spec
        .pins
        .iter()
        .zip(&starts)
        .filter(|(_, start)| !home.contains(start))
        .map(|(pin, _)| pin.name.as_str())
        .collect();
    if !apart.is_empty() {
        return Some(format!(
            "net {} is in {} pieces, pins not joined to {}: {}",
            spec.name,
            groups.len(),
            first.name,
            apart.join(", ")
        ));
    }
    let pieces = groups.len();
    Some(match (0..net.shapes.len()).find(|s| !home.contains(s)) {
        Some(stray) => {
            let (layer, rect) = net.shapes[stray];
            format!(
                "net {} is in {pieces} pieces, its {layer} shape at {rect} joins none of its pins",
                spec.name
            )
        }
        None => format!("net {} is in {pieces} pieces", spec.name),
    })
}

fn spacing(net: &str, layer: Layer, rect: &Rect, with: &str, other: &Rect, space: Nm) -> String {
    format!(
        "net {net} {layer} {rect} is {} from {with} {other}, closer than the {} space",
        rect.distance(other),
        space
    )
}
