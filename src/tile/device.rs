//! Transistor fingers and taps

use crate::rules::Rules;

use super::geometry::{ceil_div, snap_up, Layer, Rect, Structure};

/// Channel type of a finger
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// Metal1 joins drawn inside a finger
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Join {
    /// Gate, source and drain apart
    None,
    /// Gate tied to drain, a diode
    Drain,
    /// Gate, source and drain tied, a dummy
    All,
}

/// Drawn size and joins of one finger, in nm
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct FingerSpec {
    pub width: i64,
    pub length: i64,
    pub polarity: Polarity,
    pub join: Join,
}

/// Vertical frame shared by the fingers of a row group, in nm above the Activ bottom
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Frame {
    /// Widest channel in the group
    pub activ_top: i64,
    /// Bottom of the source and drain strips
    pub strip_bottom: i64,
    /// Top of the source and drain strips
    pub strip_top: i64,
    /// Bottom of the gate contacts
    pub gate_contact: i64,
    /// Centres of the source and drain tracks
    pub sd_tracks: Vec<i64>,
    /// Centres of the gate tracks
    pub gate_tracks: Vec<i64>,
}

impl Frame {
    /// Lay out a frame for a widest channel and numbers of tracks
    pub fn new(rules: &Rules, activ_top: i64, sd_count: usize, gate_count: usize) -> Frame {
        let pitch = track_pitch(rules);
        let via_half = rules.via1.size / 2;
        let strip_bottom = rules.cont.activ_enclosure - rules.metal1.cont_endcap;

        // Place source and drain tracks from the strip bottom up
        let first = strip_bottom + rules.via1.metal1_endcap + via_half;
        let sd_tracks: Vec<i64> = (0..sd_count.max(1)).map(|k| first + k as i64 * pitch).collect();
        let last_sd = *sd_tracks.last().unwrap_or(&first);

        // Raise the strip top to the last track and to one contact
        let one_contact = rules.cont.activ_enclosure + rules.cont.size + rules.metal1.cont_endcap;
        let strip_width = strip_width(rules);
        let area_height = snap_up(ceil_div(rules.metal1.area, strip_width), rules.grid) + strip_bottom;
        let beside_gate = activ_top + rules.cont.gatpoly_activ_space
            - rules.metal1.cont_endcap
            - rules.metal1.space;
        let strip_top = (last_sd + via_half + rules.via1.metal1_endcap)
            .max(one_contact)
            .max(area_height)
            .max(beside_gate);

        // Put the gate contacts above the strips and clear of the Activ
        let gate_contact = (activ_top + rules.cont.gatpoly_activ_space)
            .max(activ_top + rules.gatpoly.activ_space + rules.cont.gatpoly_enclosure)
            .max(strip_top + rules.metal1.space + rules.metal1.cont_endcap);

        // Place gate tracks over the gate pads
        let pad_bottom = gate_contact - rules.metal1.cont_endcap;
        let first_gate = (pad_bottom + rules.via1.metal1_endcap + via_half).max(last_sd + pitch);
        let gate_tracks = (0..gate_count).map(|k| first_gate + k as i64 * pitch).collect();

        Frame { activ_top, strip_bottom, strip_top, gate_contact, sd_tracks, gate_tracks }
    }

    /// Top of the gate contact pad
    pub fn pad_top(&self, rules: &Rules) -> i64 {
        self.gate_contact + rules.cont.size + rules.metal1.cont_endcap
    }

    /// Bottom of the gate contact pad
    pub fn pad_bottom(&self, rules: &Rules) -> i64 {
        self.gate_contact - rules.metal1.cont_endcap
    }

    /// Top of the gate poly
    pub fn poly_top(&self, rules: &Rules) -> i64 {
        self.gate_contact + rules.cont.size + rules.cont.gatpoly_enclosure
    }

    /// Highest track centre
    pub fn top_track(&self) -> i64 {
        *self.gate_tracks.last().or(self.sd_tracks.last()).unwrap_or(&0)
    }

    /// Top of the Metal1 in the frame
    pub fn metal1_top(&self, rules: &Rules) -> i64 {
        let pad = self.pad_top(rules);
        match self.gate_tracks.last() {
            Some(track) => pad.max(track + rules.via1.size / 2 + rules.via1.metal1_endcap),
            None => pad,
        }
    }
}

/// Pitch of Metal2 tracks and Metal3 buses
pub fn track_pitch(rules: &Rules) -> i64 {
    track_width(rules) + rules.metal.space
}

/// Width of a Metal2 track or Metal3 bus
pub fn track_width(rules: &Rules) -> i64 {
    rules
        .metal
        .width
        .max(rules.via1.size + 2 * rules.metal.via_enclosure)
        .max(rules.via2.size + 2 * rules.via2.metal_enclosure)
        .max(rules.upper_via.size + 2 * rules.upper_via.metal_enclosure)
}

/// Width of a source or drain strip
pub fn strip_width(rules: &Rules) -> i64 {
    rules
        .metal1
        .width
        .max(rules.cont.size)
        .max(rules.via1.size + 2 * rules.via1.metal1_enclosure)
}

/// Width of the Metal1 column that lifts a gate to its track
pub fn gate_column_width(rules: &Rules) -> i64 {
    (rules.cont.size + 2 * rules.metal1.cont_endcap)
        .max(rules.via1.size + 2 * rules.via1.metal1_enclosure)
}

/// Width of Activ from a gate edge to the end of a contacted source or drain
pub fn diffusion_length(rules: &Rules) -> i64 {
    rules.cont.activ_gatpoly_space + rules.cont.size + rules.cont.activ_enclosure
}

/// Places where a finger meets its nets, x in nm from the finger origin
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct FingerPorts {
    pub source: i64,
    pub drain: i64,
    pub gate: i64,
    pub width: i64,
}

/// Outline of a finger: Activ width, and where its terminals sit
pub fn finger_ports(rules: &Rules, spec: &FingerSpec) -> FingerPorts {
    let diffusion = diffusion_length(rules);
    let width = 2 * diffusion + spec.length;
    let contact_centre = rules.cont.activ_enclosure + rules.cont.size / 2;
    FingerPorts {
        source: contact_centre,
        drain: width - contact_centre,
        gate: diffusion + spec.length / 2,
        width,
    }
}

/// Draw one finger with its Activ bottom left at the origin
pub fn finger(rules: &Rules, name: &str, spec: &FingerSpec, frame: &Frame) -> Structure {
    let mut cell = Structure::new(name);
    let ports = finger_ports(rules, spec);
    let diffusion = diffusion_length(rules);
    let cont = &rules.cont;

    // Draw the Activ
    cell.rect(Layer::Activ, Rect::new(0, 0, ports.width, spec.width));

    // Draw the gate with its end cap and its contact head
    let gate_left = diffusion;
    let gate_right = diffusion + spec.length;
    let poly_top = frame.poly_top(rules);
    cell.rect(Layer::GatPoly, Rect::new(gate_left, -rules.gatpoly.endcap, gate_right, poly_top));
    let head_width = cont.size + 2 * cont.gatpoly_enclosure;
    if spec.length < head_width {
        let head_bottom = frame.gate_contact - cont.gatpoly_enclosure;
        let head = Rect::new(ports.gate - head_width / 2, head_bottom, ports.gate - head_width / 2 + head_width, poly_top);
        cell.rect(Layer::GatPoly, head);
    }

    // Contact the gate head
    let pitch = cont.size + cont.space;
    let room = spec.length.max(head_width) - 2 * cont.gatpoly_enclosure;
    let count = ((room - cont.size) / pitch + 1).max(1);
    let row_length = count * cont.size + (count - 1) * cont.space;
    let first = ports.gate - row_length / 2;
    let first = first - first.rem_euclid(rules.grid);
    for k in 0..count {
        let x = first + k * pitch;
        cell.rect(Layer::Cont, Rect::new(x, frame.gate_contact, x + cont.size, frame.gate_contact + cont.size));
    }
    let pad_half = (row_length / 2 + rules.metal1.cont_endcap).max(gate_column_width(rules) / 2);
    let mut pad = Rect::new(ports.gate - pad_half, frame.pad_bottom(rules), ports.gate + pad_half, frame.pad_top(rules));

    // Contact the source and drain
    let strip_half = strip_width(rules) / 2;
    let contact_limit = (spec.width - cont.activ_enclosure).min(frame.strip_top - rules.metal1.cont_endcap);
    let contact_count = ((contact_limit - cont.activ_enclosure - cont.size) / pitch + 1).max(1);
    for centre in [ports.source, ports.drain] {
        for k in 0..contact_count {
            let y = cont.activ_enclosure + k * pitch;
            cell.rect(Layer::Cont, Rect::centred(centre, y + cont.size / 2, cont.size, cont.size));
        }
    }

    // Draw the strips, lifted to the pad where joined
    let pad_top = frame.pad_top(rules);
    let source_top = if spec.join == Join::All { pad_top } else { frame.strip_top };
    let drain_top = if spec.join == Join::None { frame.strip_top } else { pad_top };
    cell.rect(Layer::Metal1, Rect::new(ports.source - strip_half, frame.strip_bottom, ports.source + strip_half, source_top));
    cell.rect(Layer::Metal1, Rect::new(ports.drain - strip_half, frame.strip_bottom, ports.drain + strip_half, drain_top));
    if spec.join != Join::None {
        pad = pad.union(&Rect::new(ports.drain - strip_half, pad.y0, ports.drain + strip_half, pad.y1));
    }
    if spec.join == Join::All {
        pad = pad.union(&Rect::new(ports.source - strip_half, pad.y0, ports.source + strip_half, pad.y1));
    }
    cell.rect(Layer::Metal1, pad.with_area(rules.metal1.area, rules.grid));
    cell
}

/// Width of a contacted tap
pub fn tap_width(rules: &Rules) -> i64 {
    rules.cont.size + 2 * rules.cont.activ_enclosure
}

/// Draw a contacted tap of a given height with its Activ bottom left at the origin
pub fn tap(rules: &Rules, name: &str, height: i64, frame: &Frame) -> Structure {
    let mut cell = Structure::new(name);
    let cont = &rules.cont;
    let width = tap_width(rules);
    cell.rect(Layer::Activ, Rect::new(0, 0, width, height));
    let pitch = cont.size + cont.space;
    let limit = (height - cont.activ_enclosure).min(frame.strip_top - rules.metal1.cont_endcap);
    let count = ((limit - cont.activ_enclosure - cont.size) / pitch + 1).max(1);
    let centre = width / 2;
    for k in 0..count {
        let y = cont.activ_enclosure + k * pitch;
        cell.rect(Layer::Cont, Rect::centred(centre, y + cont.size / 2, cont.size, cont.size));
    }
    let half = strip_width(rules) / 2;
    cell.rect(Layer::Metal1, Rect::new(centre - half, frame.strip_bottom, centre + half, frame.strip_top));
    cell
}
