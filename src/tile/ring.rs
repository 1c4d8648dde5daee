//! Guard ring and substrate ties

use crate::rules::Rules;

use super::geometry::{Layer, Rect, Structure};

/// Spaces from the guard ring Activ to what it surrounds
pub struct Clearances {
    pub activ: i64,
    pub gatpoly: i64,
    pub nwell: i64,
    pub metal1: i64,
}

/// Spaces that keep nMOS, gates, wells and Metal1 clear of a p+ tie
pub fn clearances(rules: &Rules) -> Clearances {
    let psd = rules.psd.pwell_activ_enclosure;
    Clearances {
        activ: rules.activ.space.max(rules.psd.nactiv_space + psd).max(rules.psd.nfet_gate_space + psd),
        gatpoly: rules.gatpoly.activ_space,
        nwell: rules.nwell.substrate_tie_space,
        metal1: rules.metal1.wide_space,
    }
}

/// Width of the guard ring and of a tie row
pub fn width(rules: &Rules) -> i64 {
    (rules.cont.size + 2 * rules.cont.activ_enclosure)
        .max(rules.via1.size + 2 * rules.metal.via_endcap)
        .max(rules.via1.size + 2 * rules.via1.metal1_enclosure)
}

/// Contact a strip of p+ along its length, the first contact one inset from the start
fn contact_along(rules: &Rules, cell: &mut Structure, x0: i64, y0: i64, length: i64, along_x: bool) {
    let cont = &rules.cont;
    let pitch = cont.size + cont.space;
    let count = (length - cont.size) / pitch + 1;
    for k in 0..count.max(0) {
        let (x, y) = if along_x { (x0 + k * pitch, y0) } else { (x0, y0 + k * pitch) };
        cell.rect(Layer::Cont, Rect::new(x, y, x + cont.size, y + cont.size));
    }
}

/// Draw the contacted p+ guard ring inside an outline
pub fn guard_ring(rules: &Rules, name: &str, outer: &Rect, ring_width: i64) -> Structure {
    let mut ring = Structure::new(name);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + ring_width),
        Rect::new(outer.x0, outer.y1 - ring_width, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, outer.x0 + ring_width, outer.y1),
        Rect::new(outer.x1 - ring_width, outer.y0, outer.x1, outer.y1),
    ];
    for side in sides {
        ring.rect(Layer::Activ, side);
        ring.rect(Layer::Psd, side.grown(rules.psd.pwell_activ_enclosure));
        ring.rect(Layer::Metal1, side);
    }

    // Contact the ring along each side
    let cont = &rules.cont;
    let pitch = cont.size + cont.space;
    let inset = cont.activ_enclosure;
    let along = outer.width() - 2 * inset;
    contact_along(rules, &mut ring, outer.x0 + inset, outer.y0 + inset, along, true);
    contact_along(rules, &mut ring, outer.x0 + inset, outer.y1 - inset - cont.size, along, true);
    let low = outer.y0 + inset + pitch;
    let high = outer.y1 - inset - pitch;
    contact_along(rules, &mut ring, outer.x0 + inset, low, high - low, false);
    contact_along(rules, &mut ring, outer.x1 - inset - cont.size, low, high - low, false);
    ring
}

/// Draw a contacted p+ tie row across the ring, its Activ bottom at a height
///
/// The row joins both sides of the ring in Activ, pSD and Metal1, so that it
/// takes VSS from the ring and ties the substrate between finger rows.
pub fn tie_row(rules: &Rules, top: &mut Structure, ring: &Rect, bottom: i64, ring_width: i64) {
    let bar = Rect::new(ring.x0, bottom, ring.x1, bottom + ring_width);
    top.rect(Layer::Activ, bar);
    top.rect(Layer::Psd, bar.grown(rules.psd.pwell_activ_enclosure));
    top.rect(Layer::Metal1, bar);

    // Contact between the ring sides, one contact space from their contacts
    let cont = &rules.cont;
    let start = ring.x0 + ring_width + cont.space - cont.activ_enclosure;
    let end = ring.x1 - ring_width - cont.space + cont.activ_enclosure;
    contact_along(rules, top, start, bottom + cont.activ_enclosure, end - start, true);
}
