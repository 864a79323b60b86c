use std::collections::BTreeMap;
use std::path::Path;

use layout::{Direction, Label, Layout, MacroClass, Pin, PinUse};
use serde::Deserialize;
use tech::{Layer, Nm, Rect};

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

    signals.sort_by(|a, b| a.0.cmp(&b.0));
    let mut pins = Vec::new();
    for (text, rect) in &signals {
        let direction = if text.starts_with('A') { Direction::Input } else { Direction::Output };
        pins.push(frame::signal_pin(&mut layout, text, direction, *rect, None));
    }
    for (name, rails, use_) in [("VGND", &vgnd, PinUse::Ground), ("VPWR", &vpwr, PinUse::Power)] {
        for rail in rails.iter() {
            layout.labels.push(Label {
                layer: Layer::Met1,
                text: name.into(),
                rect: *rail,
            });
        }
        pins.push(Pin {
            name: name.into(),
            direction: Direction::Inout,
            use_,
            abutment: false,
            ports: rails.iter().map(|r| (Layer::Met1, *r)).collect(),
        });
    }
    layout.pins = pins;
    Ok(layout)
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
}
