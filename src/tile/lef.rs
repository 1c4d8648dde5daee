//! LEF writer

use std::collections::BTreeSet;
use std::path::Path;

use anyhow::Context;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use super::geometry::{Layer, Library, Rect, METALS};

/// LEF name of a routing layer
fn layer_name(layer: Layer) -> &'static str {
    match layer {
        Layer::Metal1 => "Metal1",
        Layer::Metal2 => "Metal2",
        Layer::Metal3 => "Metal3",
        Layer::Metal4 => "Metal4",
        Layer::Metal5 => "Metal5",
        Layer::TopMetal1 => "TopMetal1",
        _ => "",
    }
}

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

/// Build the LEF macro of a cell whose box starts at the origin
pub fn to_lef(library: &Library, ports: &[String]) -> anyhow::Result<LefLibrary> {
    let top = library.top();
    let bbox = library.bounding_box().ok_or_else(|| anyhow::anyhow!("cell {} is empty", top.name))?;
    let mut cell = LefMacro::new(top.name.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.origin = Some(LefPoint::new(microns(0), microns(0)));
    cell.size = Some((microns(bbox.x1 - bbox.x0), microns(bbox.y1 - bbox.y0)));

    // Write one pin per port, in port order
    for port in ports {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in top.pins.iter().filter(|p| &p.net == port) {
            let name = layer_name(pin.layer);
            match layers.iter_mut().find(|l| l.layer_name == name) {
                Some(l) => l.geometries.push(shape(&pin.rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name: name.to_string(),
                    geometries: vec![shape(&pin.rect)],
                    ..Default::default()
                }),
            }
        }
        let (direction, use_) = match port.as_str() {
            "VDD" => (LefPinDirection::Inout, LefPinUse::Power),
            "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
            "INJCT" | "BIAS" => (LefPinDirection::Inout, LefPinUse::Analog),
            _ => (LefPinDirection::Input, LefPinUse::Signal),
        };
        cell.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // Cover every other metal shape with obstructions
    let pin_rects: BTreeSet<(Layer, i64, i64, i64, i64)> =
        top.pins.iter().map(|p| (p.layer, p.rect.x0, p.rect.y0, p.rect.x1, p.rect.y1)).collect();
    let mut obstructions: BTreeSet<(Layer, i64, i64, i64, i64)> = BTreeSet::new();
    for s in library.flat_shapes() {
        if s.layer.is_metal() {
            let key = (s.layer, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1);
            if !pin_rects.contains(&key) {
                obstructions.insert(key);
            }
        }
    }
    for layer in METALS {
        let geometries: Vec<LefGeometry> = obstructions
            .iter()
            .filter(|k| k.0 == layer)
            .map(|k| shape(&Rect::new(k.1, k.2, k.3, k.4)))
            .collect();
        if !geometries.is_empty() {
            cell.obs.push(LefLayerGeometries {
                layer_name: layer_name(layer).to_string(),
                geometries,
                ..Default::default()
            });
        }
    }

    let mut lef = LefLibrary::new();
    lef.version = Some(LefDecimal::new(58, 1));
    lef.macros.push(cell);
    Ok(lef)
}

/// Write the LEF view of a cell
pub fn write(library: &Library, ports: &[String], path: &Path) -> anyhow::Result<()> {
    let lef = to_lef(library, ports)?;
    let text = lef.to_string().map_err(|e| anyhow::anyhow!("cannot write LEF: {e:?}"))?;

    // Drop the semicolon that lef21 0.2 puts after a MACRO name, which LEF readers refuse
    let text: Vec<String> = text
        .lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ") {
            Some(rest) => format!("MACRO {}", rest.trim_end_matches(';').trim_end()),
            None => line.trim_end().to_string(),
        })
        .collect();
    std::fs::write(path, text.join("\n") + "\n").with_context(|| format!("cannot write {}", path.display()))
}
