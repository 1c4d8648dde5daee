//! GDS writer

use std::path::Path;

use anyhow::Context;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::rules::{LayerNumber, Rules};

use super::geometry::{Layer, Library, Rect};

/// GDS numbers of a drawn layer
pub fn drawing(rules: &Rules, layer: Layer) -> LayerNumber {
    let l = &rules.layers;
    match layer {
        Layer::Activ => l.activ,
        Layer::GatPoly => l.gatpoly,
        Layer::Cont => l.cont,
        Layer::Psd => l.psd,
        Layer::Nwell => l.nwell,
        Layer::Metal1 => l.metal1,
        Layer::Via1 => l.via1,
        Layer::Metal2 => l.metal2,
        Layer::Via2 => l.via2,
        Layer::Metal3 => l.metal3,
        Layer::Via3 => l.via3,
        Layer::Metal4 => l.metal4,
        Layer::Via4 => l.via4,
        Layer::Metal5 => l.metal5,
        Layer::Mim => l.mim,
        Layer::Vmim => l.vmim,
        Layer::TopVia1 => l.topvia1,
        Layer::TopMetal1 => l.topmetal1,
    }
}

/// GDS numbers of the pin and text shapes of a metal
pub fn pin_and_text(rules: &Rules, layer: Layer) -> Option<(LayerNumber, LayerNumber)> {
    let l = &rules.layers;
    match layer {
        Layer::Metal1 => Some((l.metal1_pin, l.metal1_text)),
        Layer::Metal2 => Some((l.metal2_pin, l.metal2_text)),
        Layer::Metal3 => Some((l.metal3_pin, l.metal3_text)),
        Layer::Metal4 => Some((l.metal4_pin, l.metal4_text)),
        Layer::Metal5 => Some((l.metal5_pin, l.metal5_text)),
        Layer::TopMetal1 => Some((l.topmetal1_pin, l.topmetal1_text)),
        _ => None,
    }
}

fn boundary(number: LayerNumber, rect: &Rect) -> anyhow::Result<GdsElement> {
    let point = |x: i64, y: i64| -> anyhow::Result<GdsPoint> {
        Ok(GdsPoint::new(i32::try_from(x).context("coordinate overflow")?, i32::try_from(y).context("coordinate overflow")?))
    };
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: number.0,
        datatype: number.1,
        xy: vec![
            point(rect.x0, rect.y0)?,
            point(rect.x1, rect.y0)?,
            point(rect.x1, rect.y1)?,
            point(rect.x0, rect.y1)?,
            point(rect.x0, rect.y0)?,
        ],
        ..Default::default()
    }))
}

/// Convert a library to GDS with a database unit of 1 nm
pub fn to_gds(library: &Library, rules: &Rules) -> anyhow::Result<GdsLibrary> {
    let mut gds = GdsLibrary::new(library.top().name.clone());
    gds.units = GdsUnits::new(1e-3, 1e-9);
    gds.dates = fixed_dates()?;
    for structure in &library.structures {
        let mut cell = GdsStruct::new(structure.name.clone());
        cell.dates = fixed_dates()?;
        for shape in &structure.shapes {
            cell.elems.push(boundary(drawing(rules, shape.layer), &shape.rect)?);
        }
        for instance in &structure.instances {
            cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.structure.clone(),
                xy: GdsPoint::new(i32::try_from(instance.x)?, i32::try_from(instance.y)?),
                ..Default::default()
            }));
        }
        for pin in &structure.pins {
            let (pin_layer, text_layer) =
                pin_and_text(rules, pin.layer).with_context(|| format!("pin {} is not on a metal", pin.net))?;
            cell.elems.push(boundary(pin_layer, &pin.rect)?);
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer: text_layer.0,
                texttype: text_layer.1,
                xy: GdsPoint::new(
                    i32::try_from((pin.rect.x0 + pin.rect.x1) / 2)?,
                    i32::try_from((pin.rect.y0 + pin.rect.y1) / 2)?,
                ),
                ..Default::default()
            }));
        }
        gds.structs.push(cell);
    }
    Ok(gds)
}

/// Fixed time stamps, so that the same design gives the same file
fn fixed_dates() -> anyhow::Result<gds21::GdsDateTimes> {
    // Build the stamps through serde, because gds21 takes chrono values and
    // chrono is not a dependency of dubiq.
    let text = "modified = \"2000-01-01T00:00:00\"\naccessed = \"2000-01-01T00:00:00\"\n";
    Ok(toml::from_str(text)?)
}

/// Write a library as GDS
pub fn write(library: &Library, rules: &Rules, path: &Path) -> anyhow::Result<()> {
    let gds = to_gds(library, rules)?;
    gds.save(path).map_err(|e| anyhow::anyhow!("cannot write {}: {e:?}", path.display()))
}
