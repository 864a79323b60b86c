use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSite,
    LefSiteClass, LefSymmetry,
};
use tech::{Layer, Nm, Rect};

use crate::write::{cell_names, write_atomic, Cause, WriteError};
use crate::{Direction, Layout, MacroClass, Pin, PinUse};

/// The abstract of one cell: outline, pins in port order and metal obstructions.
pub fn macro_lef(layout: &Layout) -> LefMacro {
    let (class, site) = match layout.class {
        MacroClass::Core => (LefMacroClass::Core { tp: None }, Some(layout.site.clone())),
        MacroClass::Block => (LefMacroClass::Block { tp: None }, None),
    };

    LefMacro {
        class: Some(class),
        foreign: Some(LefForeign {
            cell_name: layout.name.clone(),
            pt: None,
            orient: None,
        }),
        origin: Some(LefPoint::new(0, 0)),
        size: Some((um(layout.width), um(layout.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site,
        pins: layout.pins.iter().map(pin).collect(),
        obs: obstructions(layout),
        ..LefMacro::new(layout.name.clone())
    }
}

/// The library that [`write_lef`] writes, before it is printed and mended.
pub fn lef_library(layouts: &[&Layout]) -> LefLibrary {
    LefLibrary {
        macros: layouts.iter().map(|layout| macro_lef(layout)).collect(),
        ..header()
    }
}

/// The placement site of the cells, as the text of a LEF file.
pub fn site_lef(name: &str, width: Nm, height: Nm) -> String {
    let library = LefLibrary {
        sites: vec![LefSite {
            name: name.to_string(),
            class: LefSiteClass::Core,
            size: (um(width), um(height)),
            symmetry: Some(vec![LefSymmetry::Y]),
            row_pattern: None,
        }],
        ..header()
    };
    // lef21 fails only on paths, old-version keywords and I/O, none of which a site has.
    mend(&library.to_string().expect("lef21 prints a site"))
}

pub fn write_site_lef(
    path: impl AsRef<Path>,
    name: &str,
    width: Nm,
    height: Nm,
) -> Result<(), WriteError> {
    let path = path.as_ref();
    write_atomic(path, site_lef(name, width, height).as_bytes())
        .map_err(|error| WriteError::new(path, name, Cause::Io(error)))
}

pub fn write_lef(path: impl AsRef<Path>, layouts: &[&Layout]) -> Result<(), WriteError> {
    let path = path.as_ref();
    for layout in layouts {
        check(layout)
            .map_err(|problem| WriteError::new(path, &layout.name, Cause::Layout(problem)))?;
    }

    let fail = |cause| WriteError::new(path, &cell_names(layouts), cause);

    let text = lef_library(layouts)
        .to_string()
        .map_err(|error| fail(Cause::Format(error.to_string())))?;
    write_atomic(path, mend(&text).as_bytes()).map_err(|error| fail(Cause::Io(error)))
}

/// The first problem that keeps a layout out of a LEF library.
fn check(layout: &Layout) -> Result<(), String> {
    let names = std::iter::once(&layout.name).chain(layout.pins.iter().map(|pin| &pin.name));
    for name in names {
        if name.is_empty() || name.contains(|c: char| c.is_whitespace() || c == ';') {
            return Err(format!("{name:?} is not a LEF name"));
        }
    }

    if layout.class == MacroClass::Core && layout.site.is_empty() {
        return Err("a core cell needs a site".into());
    }

    for pin in &layout.pins {
        if pin.ports.is_empty() {
            return Err(format!("pin {} has no port", pin.name));
        }
        for (layer, _) in &pin.ports {
            if !layer.is_metal() && !matches!(layer, Layer::Nwell | Layer::Pwell) {
                return Err(format!("pin {} has a port on {layer}", pin.name));
            }
        }
    }

    Ok(())
}

fn header() -> LefLibrary {
    LefLibrary {
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..LefLibrary::new()
    }
}

fn um(value: Nm) -> LefDecimal {
    LefDecimal::new(value.0, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0), um(r.y0)),
        LefPoint::new(um(r.x1), um(r.y1)),
    ))
}

fn pin(pin: &Pin) -> LefPin {
    let direction = match pin.direction {
        Direction::Input => LefPinDirection::Input,
        Direction::Output => LefPinDirection::Output { tristate: false },
        Direction::Inout => LefPinDirection::Inout,
    };
    let use_ = match pin.use_ {
        PinUse::Signal => LefPinUse::Signal,
        PinUse::Power => LefPinUse::Power,
        PinUse::Ground => LefPinUse::Ground,
    };

    LefPin {
        name: pin.name.clone(),
        ports: vec![LefPort {
            class: None,
            layers: by_layer(pin.ports.iter().copied()),
        }],
        direction: Some(direction),
        use_: Some(use_),
        shape: pin.abutment.then_some(LefPinShape::Abutment),
        ..Default::default()
    }
}

fn obstructions(layout: &Layout) -> Vec<LefLayerGeometries> {
    let ports: Vec<(Layer, Rect)> = layout
        .pins
        .iter()
        .flat_map(|pin| pin.ports.iter().copied())
        .collect();
    let covered = |layer: Layer, r: &Rect| {
        ports
            .iter()
            .any(|(port_layer, port)| *port_layer == layer && port.encloses(r))
    };

    // cuts go in too, or a block's router puts its own vias too close to the cell's
    let mut blocked: Vec<(Layer, Rect)> = Vec::new();
    for shape in &layout.shapes {
        let entry = (shape.layer, shape.rect);
        let wanted = shape.layer.is_cut() || shape.layer.is_metal() && !covered(shape.layer, &shape.rect);
        if wanted && !blocked.contains(&entry) {
            blocked.push(entry);
        }
    }
    blocked.sort_by_key(|(layer, _)| *layer);
    by_layer(blocked.into_iter())
}

/// One LAYER statement for each layer, in the order the layers first appear.
fn by_layer(rects: impl Iterator<Item = (Layer, Rect)>) -> Vec<LefLayerGeometries> {
    let mut groups: Vec<LefLayerGeometries> = Vec::new();
    for (layer, r) in rects {
        let index = match groups.iter().position(|g| g.layer_name == layer.name()) {
            Some(index) => index,
            None => {
                groups.push(LefLayerGeometries {
                    layer_name: layer.name().to_string(),
                    ..Default::default()
                });
                groups.len() - 1
            }
        };
        groups[index].geometries.push(rect(&r));
    }
    groups
}

/// Blocks whose END line `mend` has to find.
enum Block {
    Site,
    Macro,
    Pin,
    /// PORT, OBS and DENSITY, which close with a bare END.
    Group,
}

/// Reads a LEF file with lef21 and returns the names of its macros and sites, for tests that read
/// every written view back.
pub fn read_back(path: impl AsRef<Path>) -> Result<(Vec<String>, Vec<String>), String> {
    let path = path.as_ref();
    let library = lef21::LefLibrary::open(path).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok((
        library.macros.iter().map(|m| m.name.clone()).collect(),
        library.sites.iter().map(|s| s.name.clone()).collect(),
    ))
}

/// Repairs the lines of lef21's output that are not LEF, leaving every other line as it was.
///
/// lef21 ends the opening line of a SITE or MACRO definition and the closing line of a SITE with
/// ` ;`, and glues the semicolon to the value in a site's CLASS (`CLASS CORE;`). OpenROAD refuses
/// all of these, and lef21 cannot read them back. The same repairs are made to PIN and END lines
/// and to any other line that ends in a glued semicolon. `SITE name ;` inside a MACRO is the
/// legal site reference and is kept.
pub fn mend(text: &str) -> String {
    let mut blocks: Vec<Block> = Vec::new();
    let mut mended = String::with_capacity(text.len());

    for line in text.split_inclusive('\n') {
        let body = line.trim_end_matches(['\n', '\r']);
        let ending = &line[body.len()..];
        let indent = &body[..body.len() - body.trim_start().len()];

        let words: Vec<&str> = body.split_whitespace().collect();
        let Some(first) = words.first() else {
            mended.push_str(line);
            continue;
        };
        let key = first.to_ascii_uppercase();

        // named headers and ends
        let opens = match (blocks.last(), key.as_str()) {
            (None, "SITE") => Some(Block::Site),
            (None, "MACRO") => Some(Block::Macro),
            (Some(Block::Macro), "PIN") => Some(Block::Pin),
            _ => None,
        };
        let named = opens.is_some() || (key == "END" && words.len() > 1);
        match opens {
            Some(block) => blocks.push(block),
            None if key == "END" => {
                blocks.pop();
            }
            None if matches!(key.as_str(), "PORT" | "OBS" | "DENSITY")
                && matches!(blocks.last(), Some(Block::Macro | Block::Pin)) =>
            {
                blocks.push(Block::Group)
            }
            None => {}
        }

        let mut fixed: Vec<&str> = words.clone();
        if !body.contains('"') {
            if let Some(last) = fixed.pop() {
                match last.strip_suffix(';') {
                    Some(value) if !value.is_empty() => fixed.extend([value, ";"]),
                    _ => fixed.push(last),
                }
            }
        }
        if named && fixed.last() == Some(&";") {
            fixed.pop();
        }

        if fixed == words {
            mended.push_str(line);
        } else {
            mended.push_str(indent);
            mended.push_str(&fixed.join(" "));
            mended.push_str(ending);
        }
    }

    mended
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{Label, Shape};

    fn cell(class: MacroClass) -> Layout {
        let mut layout = Layout::new("envat_cell", Nm(920), Nm(5440), "envat_dbl", class);
        layout.add(Layer::Met1, Rect::nm(0, -240, 920, 240), Some("VGND"));
        layout.add(Layer::Li1, Rect::nm(0, -85, 920, 85), Some("VGND"));
        layout.add(Layer::Li1, Rect::nm(85, 985, 355, 1655), Some("A"));
        layout.add(Layer::Li1, Rect::nm(85, 985, 355, 1655), Some("A"));
        layout.add(Layer::Met1, Rect::nm(85, 3785, 835, 4115), Some("n1"));
        layout.add(Layer::Met1, Rect::nm(85, 3785, 835, 4115), Some("n1"));
        layout.add(Layer::Poly, Rect::nm(400, 300, 550, 5140), Some("A"));
        layout.add(Layer::Mcon, Rect::nm(135, 1235, 305, 1405), Some("A"));
        layout.labels.push(Label {
            layer: Layer::Li1,
            text: "A".into(),
            rect: Rect::nm(85, 985, 355, 1655),
        });
        layout.pins = vec![
            Pin {
                name: "A".into(),
                direction: Direction::Input,
                use_: PinUse::Signal,
                abutment: false,
                ports: vec![(Layer::Li1, Rect::nm(85, 985, 355, 1655))],
            },
            Pin {
                name: "VGND".into(),
                direction: Direction::Inout,
                use_: PinUse::Ground,
                abutment: true,
                ports: vec![
                    (Layer::Met1, Rect::nm(0, -240, 920, 240)),
                    (Layer::Met1, Rect::nm(0, 5200, 920, 5680)),
                ],
            },
        ];
        layout
    }

    #[test]
    fn microns_are_exact() {
        assert_eq!(um(Nm(460)).to_string(), "0.46");
        assert_eq!(um(Nm(-240)).to_string(), "-0.24");
        assert_eq!(um(Nm(5440)).to_string(), "5.44");
        assert_eq!(um(Nm(0)).to_string(), "0");
        assert_eq!(um(Nm(1305)).to_string(), "1.305");
    }

    #[test]
    fn core_macro_header() {
        let lef = macro_lef(&cell(MacroClass::Core));
        assert_eq!(lef.name, "envat_cell");
        assert_eq!(lef.class, Some(LefMacroClass::Core { tp: None }));
        assert_eq!(lef.foreign.unwrap().cell_name, "envat_cell");
        assert_eq!(lef.origin, Some(LefPoint::new(0, 0)));
        assert_eq!(lef.size, Some((um(Nm(920)), um(Nm(5440)))));
        assert_eq!(lef.symmetry, Some(vec![LefSymmetry::X, LefSymmetry::Y]));
        assert_eq!(lef.site.as_deref(), Some("envat_dbl"));
    }

    #[test]
    fn block_has_no_site() {
        let lef = macro_lef(&cell(MacroClass::Block));
        assert_eq!(lef.class, Some(LefMacroClass::Block { tp: None }));
        assert_eq!(lef.site, None);
    }

    #[test]
    fn pins_keep_port_order_and_attributes() {
        let lef = macro_lef(&cell(MacroClass::Core));
        let names: Vec<&str> = lef.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["A", "VGND"]);

        let a = &lef.pins[0];
        assert_eq!(a.direction, Some(LefPinDirection::Input));
        assert_eq!(a.use_, Some(LefPinUse::Signal));
        assert_eq!(a.shape, None);

        let ground = &lef.pins[1];
        assert_eq!(ground.direction, Some(LefPinDirection::Inout));
        assert_eq!(ground.use_, Some(LefPinUse::Ground));
        assert_eq!(ground.shape, Some(LefPinShape::Abutment));
        assert_eq!(ground.ports.len(), 1);
        let layers = &ground.ports[0].layers;
        assert_eq!(layers.len(), 1);
        assert_eq!(layers[0].layer_name, "met1");
        assert_eq!(
            layers[0].geometries,
            [
                rect(&Rect::nm(0, -240, 920, 240)),
                rect(&Rect::nm(0, 5200, 920, 5680))
            ]
        );
    }

    #[test]
    fn obstructions_skip_ports_and_keep_cuts() {
        let lef = macro_lef(&cell(MacroClass::Core));
        let layers: Vec<(&str, Vec<LefGeometry>)> = lef
            .obs
            .iter()
            .map(|group| (group.layer_name.as_str(), group.geometries.clone()))
            .collect();
        assert_eq!(
            layers,
            [
                ("li1", vec![rect(&Rect::nm(0, -85, 920, 85))]),
                ("mcon", vec![rect(&Rect::nm(135, 1235, 305, 1405))]),
                ("met1", vec![rect(&Rect::nm(85, 3785, 835, 4115))]),
            ]
        );
    }

    #[test]
    fn shape_on_another_layer_is_not_covered() {
        let mut layout = cell(MacroClass::Core);
        layout.shapes = vec![Shape::new(
            Layer::Met1,
            Rect::nm(85, 985, 355, 1655),
            Some("A"),
        )];
        let lef = macro_lef(&layout);
        assert_eq!(lef.obs.len(), 1);
        assert_eq!(lef.obs[0].layer_name, "met1");
    }

    #[test]
    fn site_text() {
        let text = site_lef("envat_dbl", Nm(460), Nm(5440));
        let lines: Vec<&str> = text.lines().map(str::trim_end).collect();
        assert!(lines.contains(&"SITE envat_dbl"), "{text}");
        assert!(lines.contains(&"    CLASS CORE ;"), "{text}");
        assert!(lines.contains(&"    SYMMETRY Y ;"), "{text}");
        assert!(lines.contains(&"    SIZE 0.46 BY 5.44 ;"), "{text}");
        assert!(lines.contains(&"END envat_dbl"), "{text}");
    }

    #[test]
    fn mend_site_header() {
        assert_eq!(mend("SITE envat_dbl ; \n"), "SITE envat_dbl\n");
        assert_eq!(mend("site envat_dbl;\n"), "site envat_dbl\n");
    }

    #[test]
    fn mend_site_class() {
        let text = "SITE s\n    CLASS CORE;\nEND s\n";
        assert_eq!(mend(text), "SITE s\n    CLASS CORE ;\nEND s\n");
        let text = "SITE s\n    CLASS PAD;\nEND s\n";
        assert_eq!(mend(text), "SITE s\n    CLASS PAD ;\nEND s\n");
    }

    #[test]
    fn mend_site_end() {
        let text = "SITE s ; \n    SIZE 0.46 BY 5.44 ;\nEND s ; \nEND LIBRARY \n";
        assert_eq!(
            mend(text),
            "SITE s\n    SIZE 0.46 BY 5.44 ;\nEND s\nEND LIBRARY \n"
        );
    }

    #[test]
    fn mend_macro_header_and_class() {
        let text = "MACRO m ; \n    CLASS CORE;\n    CLASS BLOCK;\nEND m \n";
        assert_eq!(
            mend(text),
            "MACRO m\n    CLASS CORE ;\n    CLASS BLOCK ;\nEND m \n"
        );
    }

    #[test]
    fn mend_pin_lines() {
        let text = "MACRO m\n    PIN A ;\n        PORT \n        END \n    END A ;\nEND m ;\n";
        let want = "MACRO m\n    PIN A\n        PORT \n        END \n    END A\nEND m\n";
        assert_eq!(mend(text), want);
    }

    #[test]
    fn site_reference_in_a_macro_is_kept() {
        let text = "MACRO m ; \n    CLASS CORE  ;\n    SITE envat_dbl ;\n    PIN SITE\n    END SITE\n    SITE envat_dbl ;\nEND m \nSITE envat_dbl ; \n    CLASS CORE;\nEND envat_dbl ; \n";
        let want = "MACRO m\n    CLASS CORE  ;\n    SITE envat_dbl ;\n    PIN SITE\n    END SITE\n    SITE envat_dbl ;\nEND m \nSITE envat_dbl\n    CLASS CORE ;\nEND envat_dbl\n";
        assert_eq!(mend(text), want);
    }

    #[test]
    fn legal_lines_are_kept() {
        let text = "VERSION 5.8 ; \nBUSBITCHARS \"[]\" ; \nDIVIDERCHAR \"/\" ; \nMACRO m\n    FOREIGN m  ;\n    OBS \n        LAYER li1 ;\n            RECT 0 -0.085 0.92 0.085 ; \n    END \nEND m \n\nEND LIBRARY \n";
        assert_eq!(mend(text), text);
    }

    #[test]
    fn mend_is_idempotent() {
        let library = lef_library(&[&cell(MacroClass::Core), &{
            let mut block = cell(MacroClass::Block);
            block.name = "envat_block".into();
            block
        }]);
        let once = mend(&library.to_string().unwrap());
        assert_eq!(mend(&once), once);

        let site = site_lef("envat_dbl", Nm(460), Nm(5440));
        assert_eq!(mend(&site), site);
    }

    #[test]
    fn check_refuses_what_lef_cannot_carry() {
        assert_eq!(check(&cell(MacroClass::Core)), Ok(()));

        let mut layout = cell(MacroClass::Core);
        layout.site.clear();
        assert!(check(&layout).unwrap_err().contains("site"));
        layout.class = MacroClass::Block;
        assert_eq!(check(&layout), Ok(()));

        let mut layout = cell(MacroClass::Core);
        layout.pins[0].ports[0].0 = Layer::Poly;
        assert!(check(&layout).unwrap_err().contains("poly"));

        let mut layout = cell(MacroClass::Core);
        layout.pins[0].ports.clear();
        assert!(check(&layout).unwrap_err().contains("pin A"));

        let mut layout = cell(MacroClass::Core);
        layout.pins[1].name = "V GND".into();
        assert!(check(&layout).unwrap_err().contains("V GND"));
    }
}
