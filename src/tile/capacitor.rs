//! MIM capacitor and via stacks

use crate::rules::Rules;

use super::geometry::{ceil_div, snap_down, snap_up, Layer, Rect, Shape, Structure};

/// Drawn cap_cmim, with the plates a caller may extend by straps
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub structure: Structure,
    /// MIM rectangle, whose sides are the device w and l
    pub mim: Rect,
    /// Metal5 bottom plate, the second terminal
    pub bottom_plate: Rect,
    /// TopMetal1 top plate, the first terminal
    pub top_plate: Rect,
    /// Vmim cuts along the width
    pub vmim_columns: i64,
    /// Vmim cuts along the length
    pub vmim_rows: i64,
}

/// Via stack from Metal3 up to Metal5 or TopMetal1, its Metal3 left to the caller
#[derive(Debug, Clone, PartialEq)]
pub struct ViaStack {
    /// Every shape of the stack from Via3 up
    pub shapes: Vec<Shape>,
    /// Metal3 square that a stack needs where no Metal3 line lies under it
    pub landing: Rect,
    /// Metal5 pad
    pub metal5_pad: Rect,
    /// TopMetal1 pad of a stack that reaches TopMetal1
    pub topmetal1_pad: Option<Rect>,
}

impl ViaStack {
    /// Copy the shapes into a structure
    pub fn draw(&self, structure: &mut Structure) {
        for shape in &self.shapes {
            structure.rect(shape.layer, shape.rect);
        }
    }
}

/// Widths and spaces of the straps that join the plates to their stacks, in nm
///
/// The Metal5 space holds for straps and pads narrower than 10 um. Metal5
/// wider than 10 um that runs beside the bottom plate for more than 10 um
/// needs 0.6 um by rule Mn.f, which these rules leave out.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct StrapRules {
    /// Least width of a Metal5 strap
    pub metal5_width: i64,
    /// Least space of a Metal5 strap or pad to other Metal5
    pub metal5_space: i64,
    /// Least width of a TopMetal1 strap
    pub topmetal1_width: i64,
    /// Least space of a TopMetal1 strap or pad to other TopMetal1
    pub topmetal1_space: i64,
    /// Least space of TopMetal1 to a MIM it does not cover
    pub topmetal1_mim_space: i64,
    /// Least space of the Metal5 pad of a TopMetal1 stack to the bottom plate
    pub pad_plate_space: i64,
}

/// Strap rules for the plates of a capacitor
pub fn strap_rules(rules: &Rules) -> StrapRules {
    // Use the wide-line space for Metal5, because the bottom plate is wider
    // than the 0.39 um of rule Mn.e.
    let metal5_space = rules.upper_metal.space.max(rules.upper_metal.wide_space);
    StrapRules {
        metal5_width: rules.upper_metal.width,
        metal5_space,
        topmetal1_width: rules.topmetal1.width,
        topmetal1_space: rules.topmetal1.space,
        topmetal1_mim_space: rules.mim.topmetal1_space,
        pad_plate_space: metal5_space,
    }
}

/// Draw one cap_cmim of a MIM width and length in nm, MIM bottom left at the origin
pub fn capacitor(rules: &Rules, name: &str, width: i64, length: i64) -> anyhow::Result<Capacitor> {
    let mim_rules = &rules.mim;
    let vmim = &rules.vmim;

    // Check the size against the MIM rules
    for (side, value) in [("width", width), ("length", length)] {
        if value % rules.grid != 0 {
            anyhow::bail!("MIM {side} {value} nm is off the {} nm grid", rules.grid);
        }
        let least = mim_rules.width.max(vmim.size + 2 * vmim.mim_enclosure);
        if value < least {
            anyhow::bail!("MIM {side} {value} nm is below {least} nm");
        }
    }
    let area = width * length;
    if area < mim_rules.min_area || area > mim_rules.max_area {
        anyhow::bail!(
            "MIM area {area} nm2 lies outside {} to {} nm2",
            mim_rules.min_area,
            mim_rules.max_area
        );
    }

    let mut cell = Structure::new(name);

    // Draw the MIM and the bottom plate
    let mim = Rect::new(0, 0, width, length);
    let bottom_plate = mim.grown(mim_rules.metal5_enclosure);
    cell.rect(Layer::Mim, mim);
    cell.rect(Layer::Metal5, bottom_plate);

    // Space the Vmim by rule TV1.b. The kit's own cap_cmim cell spaces them
    // 0.84 um, which no rule asks for.
    let pitch = vmim.size + vmim.space;
    let columns = (width - 2 * vmim.mim_enclosure + vmim.space) / pitch;
    let rows = (length - 2 * vmim.mim_enclosure + vmim.space) / pitch;
    let array_width = columns * pitch - vmim.space;
    let array_length = rows * pitch - vmim.space;
    let x0 = snap_down((width - array_width) / 2, rules.grid);
    let y0 = snap_down((length - array_length) / 2, rules.grid);
    for row in 0..rows {
        for column in 0..columns {
            let x = x0 + column * pitch;
            let y = y0 + row * pitch;
            cell.rect(Layer::Vmim, Rect::new(x, y, x + vmim.size, y + vmim.size));
        }
    }

    // Cover the Vmim with the top plate, widened to the TopMetal1 width
    let array = Rect::new(x0, y0, x0 + array_width, y0 + array_length);
    let mut top_plate = array.grown(vmim.topmetal1_enclosure);
    let widen = |short: i64| snap_up(ceil_div((rules.topmetal1.width - short).max(0), 2), rules.grid);
    let (grow_x, grow_y) = (widen(top_plate.width()), widen(top_plate.height()));
    top_plate = Rect::new(top_plate.x0 - grow_x, top_plate.y0 - grow_y, top_plate.x1 + grow_x, top_plate.y1 + grow_y);
    cell.rect(Layer::TopMetal1, top_plate);

    Ok(Capacitor { structure: cell, mim, bottom_plate, top_plate, vmim_columns: columns, vmim_rows: rows })
}

/// Side of a square pad around a via that meets an endcap and an area
fn square_pad(rules: &Rules, via: i64, endcap: i64, area: i64) -> i64 {
    let mut side = via + 2 * endcap;
    while side * side < area {
        side += 2 * rules.grid;
    }
    snap_up(side, 2 * rules.grid)
}

/// Side of the Metal3 landing square under a stack
pub fn landing_size(rules: &Rules) -> i64 {
    square_pad(rules, rules.upper_via.size, rules.upper_via.metal_endcap, rules.metal.area)
}

/// Side of the Metal4 pad of a stack
pub fn metal4_pad_size(rules: &Rules) -> i64 {
    let endcap = rules.upper_metal.via_endcap.max(rules.upper_via.metal_endcap);
    square_pad(rules, rules.upper_via.size, endcap, rules.upper_metal.area)
}

/// Side of the Metal5 pad of a stack, by whether the stack goes on to TopMetal1
pub fn metal5_pad_size(rules: &Rules, to_topmetal1: bool) -> i64 {
    let side = square_pad(rules, rules.upper_via.size, rules.upper_metal.via_endcap, rules.upper_metal.area);
    if to_topmetal1 {
        let around_topvia1 = rules.topvia1.size + 2 * rules.topvia1.metal5_enclosure;
        snap_up(side.max(around_topvia1), 2 * rules.grid)
    } else {
        side
    }
}

/// Side of the TopMetal1 pad of a stack
pub fn topmetal1_pad_size(rules: &Rules) -> i64 {
    let around_topvia1 = rules.topvia1.size + 2 * rules.topvia1.topmetal1_enclosure;
    snap_up(around_topvia1.max(rules.topmetal1.width), 2 * rules.grid)
}

/// Draw the stack from Metal3 to Metal5 centred on a point
fn metal5_stack(rules: &Rules, x: i64, y: i64, to_topmetal1: bool) -> anyhow::Result<ViaStack> {
    if x % rules.grid != 0 || y % rules.grid != 0 {
        anyhow::bail!("via stack at ({x}, {y}) nm is off the {} nm grid", rules.grid);
    }
    let square = |side: i64| Rect::centred(x, y, side, side);
    let via = rules.upper_via.size;
    let landing = square(landing_size(rules));
    let metal5_pad = square(metal5_pad_size(rules, to_topmetal1));
    let shapes = vec![
        Shape { layer: Layer::Via3, rect: square(via) },
        Shape { layer: Layer::Metal4, rect: square(metal4_pad_size(rules)) },
        Shape { layer: Layer::Via4, rect: square(via) },
        Shape { layer: Layer::Metal5, rect: metal5_pad },
    ];
    Ok(ViaStack { shapes, landing, metal5_pad, topmetal1_pad: None })
}

/// Draw a via stack from Metal3 up to a Metal5 pad
pub fn stack_to_metal5(rules: &Rules, x: i64, y: i64) -> anyhow::Result<ViaStack> {
    metal5_stack(rules, x, y, false)
}

/// Draw a via stack from Metal3 up to a TopMetal1 pad
pub fn stack_to_topmetal1(rules: &Rules, x: i64, y: i64) -> anyhow::Result<ViaStack> {
    let mut stack = metal5_stack(rules, x, y, true)?;

    // Add the TopVia1 and the TopMetal1 pad
    let topvia1 = rules.topvia1.size;
    let pad_side = topmetal1_pad_size(rules);
    let pad = Rect::centred(x, y, pad_side, pad_side);
    stack.shapes.push(Shape { layer: Layer::TopVia1, rect: Rect::centred(x, y, topvia1, topvia1) });
    stack.shapes.push(Shape { layer: Layer::TopMetal1, rect: pad });
    stack.topmetal1_pad = Some(pad);
    Ok(stack)
}
