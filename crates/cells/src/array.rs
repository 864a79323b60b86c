use std::collections::BTreeMap;
use std::path::Path;

use layout::{Direction, Label, Layout, MacroClass, Pin, PinUse};
use serde::Deserialize;
use tech::stack::{self, CutRule};
use tech::{rule, Layer, Nm, Point, Rect};

use crate::frame;
use crate::library::CellError;
use crate::template::{HEIGHT, RAIL_MET1_HALF, SITE_WIDTH};

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayForm {
    name: String,
    row: Vec<RowForm>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RowForm {
    x: f64,
    cells: Vec<String>,
}

pub struct ArrayPlan {
    pub file: String,
    pub name: String,
    pub rows: Vec<(Nm, Vec<String>)>,
}

impl ArrayPlan {
    pub fn load(path: &Path) -> Result<ArrayPlan, CellError> {
        let file = path.display().to_string();
        let fail = |cause: String| CellError {
            file: file.clone(),
            cell: None,
            cause: cause.into(),
        };
        let text = std::fs::read_to_string(path).map_err(|e| fail(format!("cannot read: {e}")))?;
        let form: ArrayForm =
            toml::from_str(&text).map_err(|e| fail(format!("malformed: {}", e.message().trim())))?;
        crate::library::plain_name(&form.name).map_err(fail)?;
        let rows = form
            .row
            .into_iter()
            .map(|row| {
                let x = Nm::from_um(row.x);
                if x.0 % SITE_WIDTH.0 != 0 || x < Nm::ZERO {
                    return Err(fail(format!("row x {} is not a whole number of sites", row.x)));
                }
                Ok((x, row.cells))
            })
            .collect::<Result<Vec<_>, _>>()?;
        Ok(ArrayPlan {
            file,
            name: form.name,
            rows,
        })
    }
}

/// Places each leaf's shapes into one flat layout. Repeater pins become A<k> and Y<k>, k counting
/// repeaters in placement order; the rails keep their names, and the wells are tied by the taps.
/// A met2 strap for each supply joins every rail of its net, as a block's power grid would.
pub fn build(plan: &ArrayPlan, leaves: &BTreeMap<String, Layout>) -> Result<Layout, CellError> {
    let fail = |cause: String| CellError {
        file: plan.file.clone(),
        cell: Some(plan.name.clone()),
        cause: cause.into(),
    };
    let mut width = Nm::ZERO;
    let height = HEIGHT * plan.rows.len() as i64;
    let mut placed = Vec::new();
    for (row, (x0, cells)) in plan.rows.iter().enumerate() {
        let mut x = *x0;
        for name in cells {
            let leaf = leaves.get(name).ok_or_else(|| fail(format!("no leaf cell {name}")))?;
            placed.push((row, x, leaf));
            x += leaf.width;
        }
        width = width.max(x);
    }

    let mut layout = Layout::new(&plan.name, width, height, "", MacroClass::Block);
    let mut signals = Vec::new();
    let mut repeater = 0;
    for (row, x, leaf) in placed {
        let flipped = row % 2 == 1;
        let base = HEIGHT * row as i64;
        let place = |r: &Rect| {
            let r = if flipped { r.mirror_y(HEIGHT / 2) } else { *r };
            r.translate(x, base)
        };
        let has_signal = leaf.pins.iter().any(|p| p.use_ == PinUse::Signal);
        let rename = |net: &str| match net {
            "A" | "Y" => format!("{net}{repeater}"),
            other => other.to_string(),
        };
        for shape in &leaf.shapes {
            if matches!(shape.layer, Layer::PrBoundary | Layer::AreaidSc) {
                continue;
            }
            layout.add(shape.layer, place(&shape.rect), shape.net.as_deref().map(rename).as_deref());
        }
        for label in leaf.labels.iter().filter(|l| l.text == "A" || l.text == "Y") {
            signals.push((rename(&label.text), place(&label.rect)));
        }
        if has_signal {
            repeater += 1;
        }
    }

    let vgnd = rails(&layout, "VGND");
    let vpwr = rails(&layout, "VPWR");
    let [ground, power] = straps(&vgnd, &vpwr, layout.width).map_err(fail)?;
    for strap in [&ground, &power] {
        layout.add(Layer::Met2, strap.met2, Some(strap.net));
        for via in &strap.vias {
            layout.add(Layer::Via, *via, Some(strap.net));
        }
    }

    signals.sort_by(|a, b| a.0.cmp(&b.0));
    let mut pins = Vec::new();
    for (text, rect) in &signals {
        let direction = if text.starts_with('A') { Direction::Input } else { Direction::Output };
        pins.push(frame::signal_pin(&mut layout, text, direction, *rect, None));
    }
    let supplies = [("VGND", &vgnd, &ground, PinUse::Ground), ("VPWR", &vpwr, &power, PinUse::Power)];
    for (name, rails, strap, use_) in supplies {
        let ports: Vec<(Layer, Rect)> = rails
            .iter()
            .map(|r| (Layer::Met1, *r))
            .chain([(Layer::Met2, strap.met2)])
            .collect();
        for (layer, rect) in &ports {
            layout.labels.push(Label {
                layer: *layer,
                text: name.into(),
                rect: *rect,
            });
        }
        pins.push(Pin {
            name: name.into(),
            direction: Direction::Inout,
            use_,
            abutment: false,
            ports,
        });
    }
    layout.pins = pins;
    Ok(layout)
}

/// A vertical met2 strap of a supply and its vias, one on each rail of the net.
pub struct Strap {
    pub net: &'static str,
    pub met2: Rect,
    pub vias: Vec<Rect>,
}

fn via_rule() -> &'static CutRule {
    stack::CUTS.iter().find(|c| c.cut == Layer::Via).expect("the kit's stack has a via")
}

/// A VGND and a VPWR strap, each crossing every rail of its net where the rows overlap in x.
pub fn straps(vgnd: &[Rect], vpwr: &[Rect], width: Nm) -> Result<[Strap; 2], String> {
    let via = via_rule();
    let strap_width = via.pad_above.max(rule::MET2_1);
    let pitch = strap_width + rule::MET2_2;

    let mut ranges = Vec::new();
    for (net, rails) in [("VGND", vgnd), ("VPWR", vpwr)] {
        let range = centres(rails, width, via, strap_width)
            .ok_or_else(|| format!("the rows share no x where a met2 strap can cross every {net} rail"))?;
        ranges.push(range);
    }
    let (ground, power) = pair(ranges[0], ranges[1], pitch).ok_or_else(|| {
        format!("the rows share too little x for a VGND and a VPWR strap {} um apart on met2", rule::MET2_2)
    })?;

    let strap = |net: &'static str, rails: &[Rect], x: Nm| {
        let ys: Vec<Nm> = rails.iter().map(|r| r.centre().y).collect();
        let low = *ys.iter().min().expect("a rail");
        let high = *ys.iter().max().expect("a rail");
        Strap {
            net,
            met2: Rect::new(
                x - strap_width / 2,
                low - via.pad_above / 2,
                x + strap_width / 2,
                high + via.pad_above / 2,
            ),
            vias: ys.iter().map(|&y| Rect::centred(Point::new(x, y), via.size, via.size)).collect(),
        }
    };
    Ok([strap("VGND", vgnd, ground), strap("VPWR", vpwr, power)])
}

/// The x range of a strap's centre in which its via's met1 pad lies on every rail and the strap
/// inside the outline, or None where the rails share no such x.
fn centres(rails: &[Rect], width: Nm, via: &CutRule, strap_width: Nm) -> Option<(Nm, Nm)> {
    if rails.is_empty() {
        return None;
    }
    let mut low = strap_width / 2;
    let mut high = width - strap_width / 2;
    for rail in rails {
        low = low.max(rail.x0 + via.pad_below / 2);
        high = high.min(rail.x1 - via.pad_below / 2);
    }
    (low <= high).then_some((low, high))
}

/// Centres of the VGND and VPWR straps, at the far ends of their ranges in whichever order leaves
/// more room between them, or None where neither keeps `pitch`.
fn pair(ground: (Nm, Nm), power: (Nm, Nm), pitch: Nm) -> Option<(Nm, Nm)> {
    let ground_left = power.1 - ground.0;
    let power_left = ground.1 - power.0;
    if ground_left >= power_left && ground_left >= pitch {
        Some((ground.0, power.1))
    } else if power_left >= pitch {
        Some((ground.1, power.0))
    } else {
        None
    }
}

/// The rails of a supply: its met1 rail shapes, joined where they abut along a row.
fn rails(layout: &Layout, net: &str) -> Vec<Rect> {
    let mut shapes: Vec<Rect> = layout
        .shapes_on(Layer::Met1)
        .filter(|s| s.net.as_deref() == Some(net) && s.rect.height() == RAIL_MET1_HALF * 2)
        .map(|s| s.rect)
        .collect();
    shapes.sort_by_key(|r| (r.y0, r.x0));
    let mut joined: Vec<Rect> = Vec::new();
    for rect in shapes {
        match joined.last_mut() {
            Some(last) if last.y0 == rect.y0 && rect.x0 <= last.x1 => *last = last.union(&rect),
            _ => joined.push(rect),
        }
    }
    joined
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn array_named_with_a_path_is_refused() {
        let dir = std::env::temp_dir().join(format!("envat-array-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("array.toml");
        std::fs::write(&path, "name = \"../stack\"\n[[row]]\nx = 0.0\ncells = [\"envat_tap\"]\n").unwrap();
        let err = ArrayPlan::load(&path).err().unwrap();
        assert!(err.to_string().contains("the name \"../stack\" is not a plain identifier"), "{err}");
        std::fs::write(&path, "name = \"stack\"\n[[row]]\nx = 0.0\ncells = [\"envat_tap\"]\n").unwrap();
        assert!(ArrayPlan::load(&path).is_ok());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    fn rail(x0: i64, x1: i64, y: i64) -> Rect {
        Rect::nm(x0, y - RAIL_MET1_HALF.0, x1, y + RAIL_MET1_HALF.0)
    }

    #[test]
    fn rails_hold_the_via_pad() {
        assert!(RAIL_MET1_HALF * 2 >= via_rule().pad_below);
        assert!(via_rule().pad_above >= rule::MET2_1);
    }

    // a 0.32 um pad on every rail: 0.32 um of shared x is one centre, 0.315 um none, in either order
    #[test]
    fn centres_lie_where_every_rail_holds_the_pad() {
        let via = via_rule();
        let strap = via.pad_above;
        let stack = [rail(0, 5520, 0), rail(0, 10120, 5440), rail(4600, 10120, 10880)];
        assert_eq!(centres(&stack, Nm(10120), via, strap), Some((Nm(4760), Nm(5360))));
        for (lower, shared) in [(4920, Some((Nm(4760), Nm(4760)))), (4915, None)] {
            for rails in [[rail(0, lower, 0), rail(4600, 9000, 5440)], [rail(4600, 9000, 0), rail(0, lower, 5440)]] {
                assert_eq!(centres(&rails, Nm(9000), via, strap), shared, "{lower}");
            }
        }
        assert_eq!(centres(&[rail(0, 5520, 0)], Nm(5520), via, strap), Some((Nm(160), Nm(5360))));
        assert_eq!(centres(&[], Nm(5520), via, strap), None);
    }

    // pitch 0.46 um: met2 pads of 0.32 um with m2.2 between them
    #[test]
    fn pair_keeps_the_pitch_in_either_order() {
        let pitch = Nm(460);
        let range = |a: i64, b: i64| (Nm(a), Nm(b));
        assert_eq!(pair(range(4760, 5360), range(4760, 5360), pitch), Some((Nm(4760), Nm(5360))));
        assert_eq!(pair(range(4000, 4200), range(5000, 5400), pitch), Some((Nm(4000), Nm(5400))));
        assert_eq!(pair(range(5000, 5400), range(4000, 4200), pitch), Some((Nm(5400), Nm(4000))));
        assert_eq!(pair(range(0, 0), range(460, 460), pitch), Some((Nm(0), Nm(460))));
        assert_eq!(pair(range(460, 460), range(0, 0), pitch), Some((Nm(460), Nm(0))));
        assert_eq!(pair(range(0, 0), range(455, 455), pitch), None);
        assert_eq!(pair(range(455, 455), range(0, 0), pitch), None);
    }

    #[test]
    fn straps_cross_every_rail_of_their_net() {
        let vgnd = [rail(0, 5520, 0), rail(0, 10120, 5440), rail(4600, 10120, 10880)];
        let vpwr = [rail(0, 5520, 2720), rail(4600, 10120, 8160)];
        let [ground, power] = straps(&vgnd, &vpwr, Nm(10120)).unwrap();
        assert_eq!((ground.net, power.net), ("VGND", "VPWR"));
        assert_eq!(ground.met2, Rect::nm(4600, -160, 4920, 11040));
        assert_eq!(power.met2, Rect::nm(5200, 2560, 5520, 8320));
        let centres = |strap: &Strap| strap.vias.iter().map(|v| (v.centre().x.0, v.centre().y.0)).collect::<Vec<_>>();
        assert_eq!(centres(&ground), [(4760, 0), (4760, 5440), (4760, 10880)]);
        assert_eq!(centres(&power), [(5360, 2720), (5360, 8160)]);
        assert!(ground.vias.iter().chain(&power.vias).all(|v| v.width() == rule::VIA_1A && v.height() == rule::VIA_1A));
    }

    #[test]
    fn rows_sharing_too_little_x_are_refused() {
        // rows that abut share no x
        let vgnd = [rail(0, 5520, 0), rail(0, 11040, 5440), rail(5520, 11040, 10880)];
        let vpwr = [rail(0, 5520, 2720), rail(5520, 11040, 8160)];
        let err = straps(&vgnd, &vpwr, Nm(11040)).err().unwrap();
        assert_eq!(err, "the rows share no x where a met2 strap can cross every VGND rail");

        // one site of overlap holds one strap but not two
        let vgnd = [rail(0, 5520, 0), rail(0, 10580, 5440), rail(5060, 10580, 10880)];
        let vpwr = [rail(0, 5520, 2720), rail(5060, 10580, 8160)];
        let err = straps(&vgnd, &vpwr, Nm(10580)).err().unwrap();
        assert_eq!(err, "the rows share too little x for a VGND and a VPWR strap 0.140 um apart on met2");
    }
}
