//! Floorplan and routing of the pcma cell

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context};

use crate::design::{ports, Design, CELL};
use crate::rules::Rules;

use super::capacitor;
use super::centroid;
use super::device::{
    self, finger_ports, gate_column_width, strip_width, tap_width, track_pitch, track_width, FingerSpec,
    Frame, Join, Polarity,
};
use super::geometry::{ceil_div, snap_down, snap_up, Instance, Layer, Library, Pin, Rect, Shape, Structure};
use super::ring;

const VSS: &str = "VSS";
const VDD: &str = "VDD";
const BIAS: &str = "BIAS";
const INJCT: &str = "INJCT";
const GATE: &str = "GATE";
const COMMON: &str = "COMMON";
const REGULATE: &str = "REGULATE";
const MIRROR: &str = "MIRROR";
const TAIL: &str = "TAIL";
const LOAD: &str = "LOAD";

/// One transistor finger and its nets
#[derive(Debug, Clone)]
struct Device {
    structure: String,
    spec: FingerSpec,
    source: String,
    drain: String,
    gate: String,
}

/// Part of the cell that a row belongs to
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Part {
    /// Q3 and Q4 array, holds BIAS
    OutputArray,
    /// Switches and gate steering with NWell islands
    Switches,
    /// Q1 and Q2 array
    InputArray,
}

/// Placed finger or tap
#[derive(Debug, Clone)]
struct Item {
    structure: String,
    x: i64,
    device: Option<Device>,
    tap_net: Option<String>,
    tap_height: i64,
}

impl Item {
    fn is_nwell(&self) -> bool {
        self.tap_net.is_some() || self.is_pmos()
    }

    fn is_pmos(&self) -> bool {
        self.device.as_ref().is_some_and(|d| d.spec.polarity == Polarity::P)
    }

    fn width(&self, rules: &Rules) -> i64 {
        match &self.device {
            Some(d) => finger_ports(rules, &d.spec).width,
            None => tap_width(rules),
        }
    }
}

/// Row of fingers on one baseline, with the frame of its own tracks
#[derive(Debug, Clone)]
struct Row {
    part: Part,
    items: Vec<Item>,
    base: i64,
    /// Widest channel of the row
    activ_top: i64,
    frame: Option<Frame>,
}

impl Row {
    fn new(part: Part, items: Vec<Item>) -> Row {
        let activ_top = items.iter().map(|i| i.device.as_ref().map_or(i.tap_height, |d| d.spec.width)).max().unwrap_or(0);
        Row { part, items, base: 0, activ_top, frame: None }
    }
}

/// Band of tracks over a row
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Band {
    SourceDrain,
    Gate,
}

/// Where a terminal may meet its track
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Reach {
    SourceDrain,
    Gate,
    Either,
}

#[derive(Debug, Clone)]
struct Terminal {
    net: String,
    reach: Reach,
    /// Strip centre for source and drain, gate centre for the gate
    strip: i64,
    gate: i64,
}

/// Piece of a net on one track of one row
#[derive(Debug, Clone)]
struct Segment {
    row: usize,
    band: Band,
    net: String,
    vias: Vec<i64>,
    low: i64,
    high: i64,
    track: usize,
    bus: Option<i64>,
}

/// Vertical Metal3 line of a net
#[derive(Debug, Clone)]
struct Bus {
    net: String,
    x: i64,
    first_row: usize,
    last_row: usize,
    to_top: bool,
    to_bottom: bool,
}

/// Box and placement figures of one drawn pcma
#[derive(Debug, Clone, PartialEq)]
pub struct Floorplan {
    /// Finger columns of both arrays, the row end dummies not counted
    pub columns: usize,
    /// Finger rows of the Q3 and Q4 array and of the Q1 and Q2 array
    pub array_rows: (usize, usize),
    /// Substrate tie rows inside the ring
    pub ties: usize,
    /// Bounding box of every shape, in nm
    pub width: i64,
    pub height: i64,
    /// Gate area of the Q1 to Q4 unit fingers, in nm2
    pub gate_area: i64,
    /// Centroid of every branch against the centre of its array
    pub centroids: Vec<Centroid>,
}

impl Floorplan {
    /// Box area in um2
    pub fn area_um2(&self) -> f64 {
        self.width as f64 * self.height as f64 * 1e-6
    }

    /// Share of the box that the Q1 to Q4 gates cover
    pub fn gate_share(&self) -> f64 {
        self.gate_area as f64 / (self.width as f64 * self.height as f64)
    }

    /// Tell whether every branch centroid lies within one finger pitch of its array's centre
    ///
    /// The amplifier's replica is no branch of the mirror and is left out.
    pub fn centred(&self) -> bool {
        self.centroids
            .iter()
            .filter(|c| c.branch != "pcma_replica")
            .all(|c| c.dx.abs() <= c.pitch_x && c.dy.abs() <= c.pitch_y)
    }
}

/// Centroid of one branch's fingers against the centre of its array, in nm
#[derive(Debug, Clone, PartialEq)]
pub struct Centroid {
    /// Structure name of the branch's fingers, such as pcma_q1_b2
    pub branch: String,
    pub fingers: usize,
    pub dx: i64,
    pub dy: i64,
    /// Finger pitch of the array in x and y
    pub pitch_x: i64,
    pub pitch_y: i64,
}

/// Drawn cell with its figures
pub struct Placed {
    pub library: Library,
    pub floorplan: Floorplan,
}

/// Draw the pcma cell, trying array widths and keeping the least box
///
/// Widths go in order of a lower bound of their box, the unit fingers and row
/// end dummies of both arrays at the least row pitch, and the search stops at
/// the first width whose bound exceeds the least centred box drawn so far. The
/// bound only prunes. Every box that is kept is a drawn one.
pub fn draw(design: &Design, rules: &Rules) -> anyhow::Result<Placed> {
    if design.inputs.is_empty() || design.outputs.is_empty() {
        bail!("pcma needs at least one input and one output branch");
    }
    let sizes = Sizes::read(design, rules)?;
    miller_capacitor(rules, design)?;

    // Try widths in order of their bound
    let (q34, q12) = array_counts(design);
    let widths: Vec<(i64, usize)> = (1..=q34.max(q12)).map(|columns| (array_bound(rules, &sizes, q34, q12, columns), columns)).collect();
    let (best, refusals) = draw_widths(design, rules, widths);
    best.with_context(|| format!("no array width gives a placement: {}", refusals.join("; ")))
}

/// Draw widths in order of their bound until the bound passes the least centred box, keeping the least box
fn draw_widths(design: &Design, rules: &Rules, mut widths: Vec<(i64, usize)>) -> (Option<Placed>, Vec<String>) {
    widths.sort();
    let mut refusals = Vec::new();
    let mut best: Option<Placed> = None;
    for (bound, columns) in widths {
        if best.as_ref().is_some_and(|held| held.floorplan.centred() && bound > held.floorplan.width * held.floorplan.height) {
            break;
        }
        match place(design, rules, columns) {
            Ok(placed) => best = least_box(best.into_iter().chain(std::iter::once(placed)).collect()),
            Err(error) => refusals.push(format!("{columns} columns: {error:#}")),
        }
    }
    (best, refusals)
}

/// Lower bound of the box of a design at a width, in nm2
pub fn lower_bound(design: &Design, rules: &Rules, columns: usize) -> anyhow::Result<i64> {
    let sizes = Sizes::read(design, rules)?;
    let (q34, q12) = array_counts(design);
    Ok(array_bound(rules, &sizes, q34, q12, columns.max(1)))
}

/// Lower bound of the box of a width: both arrays' fingers and row end dummies at the least row pitch, in nm2
fn array_bound(rules: &Rules, sizes: &Sizes, q34: usize, q12: usize, columns: usize) -> i64 {
    let finger = finger_ports(rules, &nmos(sizes.finger, Join::None)).width;
    let width = (columns as i64 + 2) * finger + (columns as i64 + 1) * rules.activ.space;
    let pitch = sizes.finger.0 + rules.cont.gatpoly_activ_space + rules.cont.size + rules.cont.gatpoly_enclosure + rules.gatpoly.space + rules.gatpoly.endcap;
    let rows = (q34.div_ceil(columns) + q12.div_ceil(columns)) as i64;
    width * rows * pitch
}

/// Box and figures of the least box of a design, without writing any file
pub fn floorplan(design: &Design, rules: &Rules) -> anyhow::Result<Floorplan> {
    Ok(draw(design, rules)?.floorplan)
}

/// Floorplan of a design when its box is at most an area in nm2, none when it is larger
///
/// It gives the box that floorplan() gives whenever that box is within the
/// area, but it draws only the widths whose bound is within the area. When
/// none of them is centred it draws every width as floorplan() does, because
/// a centred box beyond the area would then be the one that floorplan() keeps.
pub fn fitted(design: &Design, rules: &Rules, area: i64) -> anyhow::Result<Option<Floorplan>> {
    if design.inputs.is_empty() || design.outputs.is_empty() {
        bail!("pcma needs at least one input and one output branch");
    }
    let sizes = Sizes::read(design, rules)?;
    miller_capacitor(rules, design)?;

    // Draw the widths whose bound is within the area
    let (q34, q12) = array_counts(design);
    let mut widths: Vec<(i64, usize)> = Vec::new();
    for columns in 1..=q34.max(q12) {
        if array_bound(rules, &sizes, q34, q12, columns) > area {
            continue;
        }
        let bound = floor_bound(design, rules, &sizes, columns).unwrap_or(0);
        if bound <= area {
            widths.push((bound, columns));
        }
    }
    if widths.is_empty() {
        return Ok(None);
    }
    let (best, _) = draw_widths(design, rules, widths);

    // Fall back to every width when no centred box is within the area
    let floorplan = match best {
        Some(placed) if placed.floorplan.centred() => placed.floorplan,
        _ => floorplan(design, rules)?,
    };
    Ok((floorplan.width * floorplan.height <= area).then_some(floorplan))
}

/// Report the box, gate share and centroids of a floorplan
pub fn report(design: &Design, floorplan: &Floorplan) -> String {
    let um = |nm: i64| nm as f64 / 1000.0;
    let mut text = format!(
        "floorplan: {} of design {}: {} columns, {} Q3 and Q4 rows, {} Q1 and Q2 rows, {} tie rows\n",
        CELL, design.name, floorplan.columns, floorplan.array_rows.0, floorplan.array_rows.1, floorplan.ties
    );
    text += &format!(
        "floorplan: box {:.3} um by {:.3} um, {:.1} um2, Q1 to Q4 gate {:.1} um2, gate share {:.1} %\n",
        um(floorplan.width),
        um(floorplan.height),
        floorplan.area_um2(),
        floorplan.gate_area as f64 * 1e-6,
        100.0 * floorplan.gate_share()
    );
    let head = ["fingers of", "count", "dx um", "dy um", "dx pitches", "dy pitches"];
    let rows: Vec<Vec<String>> = std::iter::once(head.iter().map(|h| h.to_string()).collect())
        .chain(floorplan.centroids.iter().map(|c| {
            vec![
                c.branch.clone(),
                c.fingers.to_string(),
                format!("{:.3}", um(c.dx)),
                format!("{:.3}", um(c.dy)),
                format!("{:.2}", c.dx as f64 / c.pitch_x.max(1) as f64),
                format!("{:.2}", c.dy as f64 / c.pitch_y.max(1) as f64),
            ]
        }))
        .collect();
    text += "floorplan: centroid of each branch from the centre of its array\n";
    for line in crate::report::table(&rows).lines() {
        text += &format!("floorplan:   {line}\n");
    }
    text
}

/// Take the candidate of least box area among those whose branches are centred
///
/// A candidate is centred when the centroid of every branch lies within one
/// finger pitch of its array's centre in both axes. Only when no candidate is
/// centred does the least box of all win. On an equal box the fewer columns win.
pub fn least_box(candidates: Vec<Placed>) -> Option<Placed> {
    let key = |placed: &Placed| {
        let f = &placed.floorplan;
        (!f.centred(), f.width * f.height, f.columns)
    };
    let mut best: Option<Placed> = None;
    for candidate in candidates {
        if best.as_ref().is_none_or(|held| key(&candidate) < key(held)) {
            best = Some(candidate);
        }
    }
    best
}

/// Fingers of the Q3 and Q4 array and of the Q1, Q2 and replica array
fn array_counts(design: &Design) -> (usize, usize) {
    let q34 = design.inputs.iter().map(|b| b.q4 as usize).sum::<usize>()
        + design.outputs.iter().map(|b| b.q3 as usize).sum::<usize>();
    let q12 = design.inputs.iter().map(|b| b.q1 as usize).sum::<usize>()
        + design.outputs.iter().map(|b| b.q2 as usize).sum::<usize>()
        + 1;
    (q34, q12)
}

/// Drawn sizes of every device kind, in nm
struct Sizes {
    finger: (i64, i64),
    switch: (i64, i64),
    input_switch: (i64, i64),
    steering_length: i64,
    gate_nmos: i64,
    gate_pmos: i64,
    pulldown: i64,
    inverter_nmos: i64,
    inverter_pmos: i64,
    cascode_length: i64,
    cascode_nmos: i64,
    cascode_pmos: i64,
    cascode_pulldown: i64,
    pullup: (i64, i64),
    pair: (i64, i64),
    load: (i64, i64),
}

impl Sizes {
    /// Read every size of the design onto the grid and check it against the drawable least
    fn read(design: &Design, rules: &Rules) -> anyhow::Result<Sizes> {
        let nm = |name: &str, um: f64| rules.nanometres(name, um);
        let s = &design.steering;
        let c = &design.cascode_steering;
        let a = &design.amplifier;
        let sizes = Sizes {
            finger: (nm("finger.width", design.finger.width)?, nm("finger.length", design.finger.length)?),
            switch: (nm("switch.width", design.switch.width)?, nm("switch.length", design.switch.length)?),
            input_switch: (
                nm("input_switch.width", design.input_switch.width)?,
                nm("input_switch.length", design.input_switch.length)?,
            ),
            steering_length: nm("steering.length", s.length)?,
            gate_nmos: nm("steering.gate_nmos_width", s.gate_nmos_width)?,
            gate_pmos: nm("steering.gate_pmos_width", s.gate_pmos_width)?,
            pulldown: nm("steering.pulldown_width", s.pulldown_width)?,
            inverter_nmos: nm("steering.inverter_nmos_width", s.inverter_nmos_width)?,
            inverter_pmos: nm("steering.inverter_pmos_width", s.inverter_pmos_width)?,
            cascode_length: nm("cascode_steering.length", c.length)?,
            cascode_nmos: nm("cascode_steering.gate_nmos_width", c.gate_nmos_width)?,
            cascode_pmos: nm("cascode_steering.gate_pmos_width", c.gate_pmos_width)?,
            cascode_pulldown: nm("cascode_steering.pulldown_width", c.pulldown_width)?,
            pullup: (nm("cascode_steering.pullup_width", c.pullup_width)?, nm("cascode_steering.pullup_length", c.pullup_length)?),
            pair: (nm("amplifier.pair_width", a.pair.width)?, nm("amplifier.pair_length", a.pair.length)?),
            load: (nm("amplifier.load_width", a.load.width)?, nm("amplifier.load_length", a.load.length)?),
        };

        // Refuse a channel narrower than one contact or a gate shorter than the rules allow
        let one_contact = 2 * rules.cont.activ_enclosure + rules.cont.size;
        for (what, w) in [
            ("finger.width", sizes.finger.0),
            ("switch.width", sizes.switch.0),
            ("steering.gate_nmos_width", sizes.gate_nmos),
            ("steering.gate_pmos_width", sizes.gate_pmos),
            ("steering.pulldown_width", sizes.pulldown),
            ("steering.inverter_nmos_width", sizes.inverter_nmos),
            ("steering.inverter_pmos_width", sizes.inverter_pmos),
            ("input_switch.width", sizes.input_switch.0),
            ("cascode_steering.gate_nmos_width", sizes.cascode_nmos),
            ("cascode_steering.gate_pmos_width", sizes.cascode_pmos),
            ("cascode_steering.pulldown_width", sizes.cascode_pulldown),
            ("cascode_steering.pullup_width", sizes.pullup.0),
            ("amplifier.pair_width", sizes.pair.0),
            ("amplifier.load_width", sizes.load.0),
        ] {
            if w < one_contact {
                bail!("{what} is narrower than one contacted strip ({one_contact} nm)");
            }
        }
        for (what, l) in [
            ("finger.length", sizes.finger.1),
            ("switch.length", sizes.switch.1),
            ("steering.length", sizes.steering_length),
            ("input_switch.length", sizes.input_switch.1),
            ("cascode_steering.length", sizes.cascode_length),
            ("cascode_steering.pullup_length", sizes.pullup.1),
            ("amplifier.pair_length", sizes.pair.1),
            ("amplifier.load_length", sizes.load.1),
        ] {
            if l < rules.gatpoly.width {
                bail!("{what} is shorter than the narrowest gate ({} nm)", rules.gatpoly.width);
            }
        }
        Ok(sizes)
    }
}

fn nmos(size: (i64, i64), join: Join) -> FingerSpec {
    FingerSpec { width: size.0, length: size.1, polarity: Polarity::N, join }
}

fn pmos(size: (i64, i64), join: Join) -> FingerSpec {
    FingerSpec { width: size.0, length: size.1, polarity: Polarity::P, join }
}

fn device(structure: &str, spec: FingerSpec, drain: &str, gate: &str, source: &str) -> Device {
    Device {
        structure: structure.to_string(),
        spec,
        source: source.to_string(),
        drain: drain.to_string(),
        gate: gate.to_string(),
    }
}

fn item(d: Device) -> Item {
    Item { structure: d.structure.clone(), x: 0, device: Some(d), tap_net: None, tap_height: 0 }
}

fn ntap(height: i64) -> Item {
    Item { structure: "pcma_ntap".into(), x: 0, device: None, tap_net: Some(VDD.into()), tap_height: height }
}

/// Build the devices of one mirror array on a grid, a dummy at each row end
fn array_rows(
    counts: &[usize],
    spare: &[usize],
    dummy: &Device,
    make: &dyn Fn(usize) -> Device,
    columns: usize,
) -> anyhow::Result<Vec<Vec<Item>>> {
    let total: usize = counts.iter().sum();
    let rows = total.div_ceil(columns).max(1);
    let grid = centroid::place(counts, spare, rows, columns)
        .or_else(|| centroid::place(counts, spare, rows + 1, columns))
        .context("common-centroid placement failed")?;
    Ok(grid
        .iter()
        .map(|slots| {
            let mut row = vec![item(dummy.clone())];
            row.extend(slots.iter().map(|slot| match slot {
                Some(branch) => item(make(*branch)),
                None => item(dummy.clone()),
            }));
            row.push(item(dummy.clone()));
            row
        })
        .collect())
}

/// Rows of the Q3 and common Q4 fingers
fn output_array(design: &Design, sizes: &Sizes, columns: usize) -> anyhow::Result<Vec<Vec<Item>>> {
    let n = design.inputs.len();
    let q4: usize = design.inputs.iter().map(|b| b.q4 as usize).sum();
    let counts: Vec<usize> = std::iter::once(q4).chain(design.outputs.iter().map(|b| b.q3 as usize)).collect();
    let unit = nmos(sizes.finger, Join::None);
    let dummy = device("pcma_dummy_q34", nmos(sizes.finger, Join::All), VSS, VSS, VSS);
    let make = |b: usize| {
        if b == 0 {
            device("pcma_q4", unit, INJCT, REGULATE, COMMON)
        } else {
            let k = n + b;
            device(&format!("pcma_q3_b{k}"), unit, BIAS, &format!("H{k}"), &format!("B{k}"))
        }
    };
    array_rows(&counts, &[], &dummy, &make, columns)
}

/// Rows of the Q1 and Q2 fingers and the amplifier's replica
fn input_array(design: &Design, sizes: &Sizes, columns: usize) -> anyhow::Result<Vec<Vec<Item>>> {
    let n = design.inputs.len();
    let counts: Vec<usize> = design
        .inputs
        .iter()
        .map(|b| b.q1 as usize)
        .chain(design.outputs.iter().map(|b| b.q2 as usize))
        .chain(std::iter::once(1))
        .collect();
    let replica = design.inputs.len() + design.outputs.len();
    let unit = nmos(sizes.finger, Join::None);
    let dummy = device("pcma_dummy_q12", nmos(sizes.finger, Join::All), VSS, VSS, VSS);
    let make = |b: usize| {
        let k = b + 1;
        if b == replica {
            device("pcma_replica", unit, MIRROR, GATE, VSS)
        } else if b < n {
            device(&format!("pcma_q1_b{k}"), unit, &format!("D{k}"), &format!("G{k}"), VSS)
        } else {
            let x = format!("X{k}");
            device(&format!("pcma_q2_b{k}"), nmos(sizes.finger, Join::Drain), &x, &x, VSS)
        }
    };
    array_rows(&counts, &[replica], &dummy, &make, columns)
}

/// Units of the gate steering, Q3 steering and series switches of every branch
///
/// A unit is a run of items that stays in one row. Each pMOS run sits in an
/// NWell island with its own tap.
fn switch_units(design: &Design, sizes: &Sizes) -> Vec<Vec<Item>> {
    let n = design.inputs.len();
    let tap_height = sizes.inverter_pmos.max(sizes.gate_pmos);
    let steer = |width| (width, sizes.steering_length);
    let cascode = |width| (width, sizes.cascode_length);
    let mut units: Vec<Vec<Item>> = Vec::new();
    for k in 1..=design.inputs.len() + design.outputs.len() {
        let sel = format!("SEL{k}");
        let selb = format!("SELB{k}");
        let target = if k <= n { format!("G{k}") } else { format!("X{k}") };
        units.push(vec![
            item(device(&format!("pcma_inv_n_b{k}"), nmos(steer(sizes.inverter_nmos), Join::None), &selb, &sel, VSS)),
            item(device(&format!("pcma_pd_b{k}"), nmos(steer(sizes.pulldown), Join::None), &target, &selb, VSS)),
            item(device(&format!("pcma_tg_n_b{k}"), nmos(steer(sizes.gate_nmos), Join::None), &target, &sel, GATE)),
            item(device(&format!("pcma_tg_p_b{k}"), pmos(steer(sizes.gate_pmos), Join::None), &target, &selb, GATE)),
            item(device(&format!("pcma_inv_p_b{k}"), pmos(steer(sizes.inverter_pmos), Join::None), &selb, &sel, VDD)),
            ntap(tap_height),
        ]);
        if k > n {
            let hold = format!("H{k}");
            let source = format!("B{k}");
            units.push(vec![
                item(device(&format!("pcma_cg_n_b{k}"), nmos(cascode(sizes.cascode_nmos), Join::None), &hold, &sel, INJCT)),
                item(device(&format!("pcma_cpd_b{k}"), nmos(cascode(sizes.cascode_pulldown), Join::None), &hold, &selb, VSS)),
                item(device(&format!("pcma_cg_p_b{k}"), pmos(cascode(sizes.cascode_pmos), Join::None), &hold, &selb, INJCT)),
                item(device(&format!("pcma_pu_b{k}"), pmos(sizes.pullup, Join::None), &source, &sel, VDD)),
                ntap(tap_height),
            ]);
            let fingers = design.outputs[k - n - 1].q3;
            for _ in 0..fingers {
                let switch = device(&format!("pcma_sw_b{k}"), nmos(sizes.switch, Join::None), &format!("X{k}"), &sel, &source);
                units.push(vec![item(switch)]);
            }
        } else {
            let switch = device(&format!("pcma_sw_b{k}"), nmos(sizes.input_switch, Join::None), COMMON, &sel, &format!("D{k}"));
            units.push(vec![item(switch)]);
        }
    }
    units
}

/// Units of the drain amplifier, a tap amid every four pMOS fingers
fn amplifier_units(design: &Design, sizes: &Sizes) -> Vec<Vec<Item>> {
    let tap_height = sizes.inverter_pmos.max(sizes.gate_pmos);
    let pair = pmos(sizes.pair, Join::None);
    let mut units = vec![vec![
        item(device("pcma_load", nmos(sizes.load, Join::Drain), LOAD, LOAD, VSS)),
        item(device("pcma_load_out", nmos(sizes.load, Join::None), REGULATE, LOAD, VSS)),
    ]];
    let fingers = design.amplifier.pair_fingers as usize;
    let mut pmos_fingers: Vec<Device> = Vec::new();
    pmos_fingers.extend((0..fingers).map(|_| device("pcma_mirror", pmos(sizes.pair, Join::Drain), MIRROR, MIRROR, VDD)));
    pmos_fingers.extend((0..2 * fingers).map(|_| device("pcma_tail", pair, TAIL, MIRROR, VDD)));

    // Interleave the pair as gate, common, common, gate for a common centroid
    for index in 0..fingers {
        let gate = device("pcma_pair_gate", pair, LOAD, GATE, TAIL);
        let common = device("pcma_pair_common", pair, REGULATE, COMMON, TAIL);
        let (first, second) = if index % 2 == 0 { (gate, common) } else { (common, gate) };
        pmos_fingers.push(first);
        pmos_fingers.push(second);
    }
    for chunk in pmos_fingers.chunks(4) {
        let half = chunk.len().div_ceil(2);
        let mut unit: Vec<Item> = chunk[..half].iter().cloned().map(item).collect();
        unit.push(ntap(tap_height));
        unit.extend(chunk[half..].iter().cloned().map(item));
        units.push(unit);
    }
    units
}

/// Vertical lines on the left: BIAS between two VSS shields
struct Spine {
    left_shield: i64,
    bias: i64,
    right_shield: i64,
    /// Left edge of every row
    rows_left: i64,
}

impl Spine {
    fn new(rules: &Rules) -> Spine {
        let pitch = track_pitch(rules);
        let width = track_width(rules);
        let left_shield = width / 2;
        let bias = left_shield + pitch;
        let right_shield = bias + pitch;
        let rows_left = right_shield + width / 2 + rules.metal.space + rules.via1.size / 2 + rules.metal.via_endcap;
        Spine { left_shield, bias, right_shield, rows_left: rows_left - rows_left.rem_euclid(rules.grid) }
    }
}

/// Rows of the cell from the bottom up
#[derive(Default)]
struct Floor {
    rows: Vec<Row>,
}

impl Floor {
    /// Add rows of one part of the cell
    fn add(&mut self, part: Part, items: Vec<Vec<Item>>) {
        self.rows.extend(items.into_iter().map(|row| Row::new(part, row)));
    }

    fn frame(&self, r: usize) -> &Frame {
        self.rows[r].frame.as_ref().expect("frame")
    }

    fn part(&self, r: usize) -> Part {
        self.rows[r].part
    }

    /// Place every row's items along x from a left edge, returning the right edge
    fn lay(&mut self, rules: &Rules, left: i64) -> i64 {
        for row in self.rows.iter_mut() {
            lay_row(rules, row, left);
        }
        self.rows.iter().map(|r| row_right(rules, r)).max().unwrap_or(left)
    }
}

/// Place the items of one row along x from a left edge
fn lay_row(rules: &Rules, row: &mut Row, left: i64) {
    let mut x = left;
    let mut previous: Option<&Item> = None;
    for item in row.items.iter_mut() {
        if let Some(p) = previous {
            x += item_gap(rules, p, item);
        }
        item.x = x;
        x += item.width(rules);
        previous = Some(item);
    }
}

/// Wrap units into rows no wider than the array
fn wrap_units(rules: &Rules, units: Vec<Vec<Item>>, left: i64, right: i64) -> Vec<Vec<Item>> {
    let mut rows: Vec<Vec<Item>> = vec![Vec::new()];
    for unit in units {
        let mut trial = Row::new(Part::Switches, rows.last().cloned().unwrap_or_default());
        trial.items.extend(unit.iter().cloned());
        lay_row(rules, &mut trial, left);
        let current = rows.last_mut().expect("row");
        if row_right(rules, &trial) > right && !current.is_empty() {
            rows.push(unit);
        } else {
            current.extend(unit);
        }
    }
    rows
}

/// Rows of the output array, the switches and amplifier, and the input array, laid out in x
fn stack_parts(design: &Design, rules: &Rules, sizes: &Sizes, spine: &Spine, columns: usize) -> anyhow::Result<(Floor, i64)> {
    let mut floor = Floor::default();
    floor.add(Part::OutputArray, output_array(design, sizes, columns)?);
    let array_right = floor.lay(rules, spine.rows_left);
    let mut units = switch_units(design, sizes);
    units.extend(amplifier_units(design, sizes));
    floor.add(Part::Switches, wrap_units(rules, units, spine.rows_left, array_right));
    floor.add(Part::InputArray, input_array(design, sizes, columns)?);
    floor.lay(rules, spine.rows_left);
    Ok((floor, array_right))
}

/// Lower bound of the box of a width from its rows before routing, in nm2
///
/// The width is the rows' extent and the spine inside the ring. The height
/// stacks the rows at the spaces that hold whatever their tracks, so tracks,
/// buses and tie rows only add to it.
fn floor_bound(design: &Design, rules: &Rules, sizes: &Sizes, columns: usize) -> anyhow::Result<i64> {
    let spine = Spine::new(rules);
    let (floor, _) = stack_parts(design, rules, sizes, &spine, columns)?;
    let clearances = ring::clearances(rules);
    let outside = 2 * (ring::width(rules) + rules.psd.pwell_activ_enclosure);

    // Take the rows' extent in x
    let mut left = spine.left_shield - track_width(rules) / 2;
    let mut right = left;
    for row in &floor.rows {
        let (low, high) = row_extent_x(rules, row, &clearances);
        left = left.min(low);
        right = right.max(high);
    }

    // Stack the rows in y
    let well_margin = (rules.nwell.nactiv_space + rules.nwell.pactiv_enclosure).max(rules.psd.nfet_gate_space + rules.psd.pfet_gate_enclosure);
    let pmos_height = |row: &Row| row.items.iter().filter(|i| i.is_pmos()).filter_map(|i| i.device.as_ref().map(|d| d.spec.width)).max();
    let mut height = 0;
    for pair in floor.rows.windows(2) {
        let (below, above) = (&pair[0], &pair[1]);
        let above_wells = above.items.iter().any(|i| i.is_nwell());
        let below_wells = below.items.iter().any(|i| i.is_nwell());
        let mut step = below.activ_top + rules.activ.space;
        if above_wells {
            step = step.max(below.activ_top + well_margin);
        }
        if below_wells {
            step = step.max(nwell_top(rules, below) + rules.nwell.nactiv_space);
        }
        if above_wells && below_wells {
            step = step.max(nwell_top(rules, below) + rules.nwell.space + rules.nwell.pactiv_enclosure);
        }
        if let (Some(tall), Some(_)) = (pmos_height(below), pmos_height(above)) {
            step = step.max(tall + 2 * rules.psd.pfet_gate_enclosure + rules.psd.space);
        }
        height += step;
    }
    height += floor.rows.last().map_or(0, |row| row.activ_top) + 2 * clearances.activ;
    Ok((right - left + outside) * (height + outside))
}

/// Lower bound of the box of a design from its rows before routing, the least over every width, in nm2
pub fn rows_bound(design: &Design, rules: &Rules) -> anyhow::Result<i64> {
    let sizes = Sizes::read(design, rules)?;
    let (q34, q12) = array_counts(design);
    let mut least = i64::MAX;
    for columns in 1..=q34.max(q12) {
        if let Ok(bound) = floor_bound(design, rules, &sizes, columns) {
            least = least.min(bound);
        }
    }
    Ok(least)
}

/// Place and route the cell with a given number of array columns
pub fn place(design: &Design, rules: &Rules, columns: usize) -> anyhow::Result<Placed> {
    if columns == 0 {
        bail!("an array needs at least one column");
    }
    let sizes = Sizes::read(design, rules)?;
    let spine = Spine::new(rules);

    // Stack the output array, the switches and amplifier, and the input array
    let (mut floor, array_right) = stack_parts(design, rules, &sizes, &spine, columns)?;

    // Route every net on row tracks and vertical buses
    let port_list = ports(design);
    let bias_rows = bias_rows(rules, &floor);
    let mut segments = gather_segments(rules, &floor, &bias_rows);
    let mut buses = plan_buses(&floor, &segments, &port_list)?;
    let ends = bias_ends(rules, &segments, &bias_rows);
    let pads = plate_ends(rules, &spine, &ends);
    let slot_right = assign_bus_slots(rules, &floor, &segments, &mut buses, &spine, &pads, array_right)?;
    let bus_x: BTreeMap<String, i64> = buses.iter().map(|b| (b.net.clone(), b.x)).collect();
    let edges = ring_edges_x(rules, &floor, &bus_x, &spine, slot_right);
    let shields = stretch_segments(rules, &floor, &mut segments, &bus_x, &bias_rows, &spine, &edges);
    let counts = pack_tracks(rules, &mut segments, &bias_rows);
    segments.extend(shields);
    give_frames(rules, &mut floor, &counts);

    // Stack the rows, with substrate ties where the latch-up reach needs them
    let ties = stack_rows(rules, &mut floor, &segments)?;
    let ring_width = ring::width(rules);
    let (inner_bottom, inner_top) = ring_edges_y(rules, &floor, &segments);
    let ring_rect = Rect::new(edges.inner_left - ring_width, inner_bottom - ring_width, edges.inner_right + ring_width, inner_top + ring_width);
    let outer = ring_rect.grown(rules.psd.pwell_activ_enclosure);

    // Draw devices, wells, ring and ties
    name_frame_variants(&mut floor);
    let mut library = Library { structures: finger_structures(rules, &floor) };
    library.structures.push(ring::guard_ring(rules, "pcma_guard", &ring_rect, ring_width));
    let mut top = Structure::new(CELL);
    top.instances.push(Instance { structure: "pcma_guard".into(), x: 0, y: 0 });
    for row in &floor.rows {
        for item in &row.items {
            top.instances.push(Instance { structure: item.structure.clone(), x: item.x, y: row.base });
        }
    }
    draw_wells(rules, &floor, &mut top);
    for &bottom in &ties {
        ring::tie_row(rules, &mut top, &ring_rect, bottom, ring_width);
    }

    // Draw tracks, buses and the Miller capacitor
    let plates: Vec<Plate> = pads
        .iter()
        .map(|(&r, &(left, centres))| Plate { left, right: ends[&r], bias_y: floor.rows[r].base + floor.frame(r).sd_tracks[1], pads: centres })
        .collect();
    draw_tracks(rules, &floor, &segments, &edges, &mut top);
    let mut pins: Vec<Pin> = Vec::new();
    let bus_lines = draw_buses(rules, &floor, &segments, &buses, &plates, &outer, (inner_bottom, inner_top), &mut top, &mut pins);
    let miller = place_miller(rules, design, &bus_lines, &outer)?;
    library.structures.push(miller.structure);
    top.instances.push(Instance { structure: "pcma_miller".into(), x: miller.x, y: miller.y });
    for shape in miller.shapes {
        top.rect(shape.layer, shape.rect);
    }

    // Draw the BIAS spine and the pins
    draw_bias_spine(rules, &floor, &bias_rows, &plates, &spine, &ring_rect, &outer, inner_bottom, &mut top, &mut pins);
    let vss_pin = Rect::new(ring_rect.x0, ring_rect.y0, ring_rect.x0 + 4 * ring_width, ring_rect.y0 + ring_width);
    pins.push(Pin { net: VSS.into(), layer: Layer::Metal1, rect: vss_pin });
    for port in &port_list {
        if !pins.iter().any(|p| &p.net == port) {
            bail!("port {port} has no pin");
        }
    }
    top.pins = pins;

    // Move the lower left corner to the origin
    move_to_origin(&mut top, outer.x0, outer.y0);
    library.structures.push(top);
    let floorplan = measure(design, rules, &floor, &library, columns, ties.len())?;
    Ok(Placed { library, floorplan })
}

/// Rows whose terminals hold BIAS
fn bias_rows(rules: &Rules, floor: &Floor) -> BTreeSet<usize> {
    (0..floor.rows.len())
        .filter(|&r| row_terminals(rules, &floor.rows[r]).iter().any(|t| t.net == BIAS))
        .collect()
}

/// Gather the segments of every row, one for each band and net
fn gather_segments(rules: &Rules, floor: &Floor, bias_rows: &BTreeSet<usize>) -> Vec<Segment> {
    let mut segments = Vec::new();
    for (r, row) in floor.rows.iter().enumerate() {
        let ts = row_terminals(rules, row);
        let mut map: BTreeMap<(Band, String), Vec<i64>> = BTreeMap::new();
        let gate_nets: BTreeSet<&str> = ts.iter().filter(|t| t.reach == Reach::Gate).map(|t| t.net.as_str()).collect();
        for t in &ts {
            let (band, x) = match t.reach {
                Reach::SourceDrain => (Band::SourceDrain, t.strip),
                Reach::Gate => (Band::Gate, t.gate),
                Reach::Either if gate_nets.contains(t.net.as_str()) => (Band::Gate, t.gate),
                Reach::Either => (Band::SourceDrain, t.strip),
            };
            map.entry((band, t.net.clone())).or_default().push(x);
        }
        if bias_rows.contains(&r) {
            map.entry((Band::SourceDrain, VSS.to_string())).or_default();
        }
        for ((band, net), mut vias) in map {
            vias.sort();
            vias.dedup();
            segments.push(Segment { row: r, band, net, vias, low: 0, high: 0, track: 0, bus: None });
        }
    }
    segments
}

/// Decide which nets need a bus, and whether a port's bus reaches the top or bottom edge
fn plan_buses(floor: &Floor, segments: &[Segment], port_list: &[String]) -> anyhow::Result<Vec<Bus>> {
    let mut nets: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for seg in segments {
        nets.entry(seg.net.as_str()).or_default().push(seg.row);
    }
    let last_row = floor.rows.len() - 1;
    let last_output_row = (0..floor.rows.len())
        .filter(|&r| floor.part(r) == Part::OutputArray)
        .max()
        .context("no output array row")?;
    let mut buses = Vec::new();
    for (net, rows) in nets {
        let is_port = port_list.iter().any(|p| p == net);
        if net == VSS || net == BIAS || (rows.len() < 2 && !is_port) {
            continue;
        }
        let first_row = rows.iter().copied().min().unwrap_or(0);
        let last = rows.iter().copied().max().unwrap_or(0);

        // Take a port clear of the output array up through the input array, on a short track
        let to_bottom = is_port && first_row <= last_output_row && first_row <= last_row - last;
        buses.push(Bus { net: net.to_string(), x: 0, first_row, last_row: last, to_top: is_port && !to_bottom, to_bottom });
    }
    Ok(buses)
}

/// Right end of the BIAS track of every row that holds BIAS
fn bias_ends(rules: &Rules, segments: &[Segment], bias_rows: &BTreeSet<usize>) -> BTreeMap<usize, i64> {
    let via_reach = rules.via1.size / 2 + rules.metal.via_endcap;
    bias_rows
        .iter()
        .filter_map(|&r| {
            let last = segments.iter().filter(|s| s.row == r && s.net == BIAS).filter_map(|s| s.vias.last()).max()?;
            Some((r, last + via_reach))
        })
        .collect()
}

/// Heights and ends of the VSS plate over the BIAS track of one row
///
/// The plate is a strip over BIAS, one metal space wider than the track on
/// each side, and a pad at each end lands it on both VSS shields by Via2. A
/// bus of the output array crosses the strip on a Metal4 bridge, and keeps
/// clear of the pads.
#[derive(Debug, Clone, Copy)]
struct Plate {
    left: i64,
    right: i64,
    bias_y: i64,
    pads: [i64; 2],
}

impl Plate {
    /// Half the height of the strip
    fn half(rules: &Rules) -> i64 {
        track_width(rules) / 2 + rules.metal.space
    }

    /// Half the width of a pad that holds a Via2 with its end caps
    fn pad_half(rules: &Rules) -> i64 {
        rules.via2.size / 2 + rules.via2.metal_endcap
    }
}

/// Left end and pad centres of the plate of each BIAS row, before the rows have heights
fn plate_ends(rules: &Rules, spine: &Spine, ends: &BTreeMap<usize, i64>) -> BTreeMap<usize, (i64, [i64; 2])> {
    let width = track_width(rules);
    let pad_half = Plate::pad_half(rules);
    ends.iter()
        .map(|(&r, &end)| (r, (spine.left_shield - width / 2, [spine.right_shield + track_pitch(rules), end - pad_half])))
        .collect()
}

/// Give every bus a slot, at the x that keeps its row tracks shortest, returning the x of the rightmost slot
///
/// A bus of a net of the output array stays right of the BIAS spine and clear
/// of the pads of the VSS plates over BIAS in the rows that it spans.
fn assign_bus_slots(
    rules: &Rules,
    floor: &Floor,
    segments: &[Segment],
    buses: &mut [Bus],
    spine: &Spine,
    pads: &BTreeMap<usize, (i64, [i64; 2])>,
    array_right: i64,
) -> anyhow::Result<i64> {
    let pitch = track_pitch(rules);
    let width = track_width(rules);
    let last_output_row = (0..floor.rows.len()).filter(|&r| floor.part(r) == Part::OutputArray).max().unwrap_or(0);
    let channel = array_right + rules.metal.wide_space + width / 2;
    let channel = channel + (rules.grid - channel.rem_euclid(rules.grid)) % rules.grid;
    let touches_output = |b: &Bus| b.first_row <= last_output_row || b.to_bottom;
    let device_right = floor.rows.iter().map(|r| row_right(rules, r)).max().unwrap_or(spine.rows_left);
    let slot_right = (channel - pitch).max(device_right - width);
    let slot_left = spine.left_shield;
    let clear_of_pad = Plate::pad_half(rules) + rules.metal.space + width / 2;

    // Prefer the x that adds the least track length over all segments of a net
    let median = |net: &str| -> i64 {
        let spans: Vec<(i64, i64)> = segments
            .iter()
            .filter(|s| s.net == net)
            .filter_map(|s| Some((*s.vias.first()?, *s.vias.last()?)))
            .collect();
        let cost = |x: i64| -> i64 { spans.iter().map(|&(a, b)| (a - x).max(0) + (x - b).max(0)).sum() };
        spans.iter().flat_map(|&(a, b)| [a, b]).min_by_key(|&x| (cost(x), x)).unwrap_or(channel)
    };
    let mut order: Vec<usize> = (0..buses.len()).collect();
    order.sort_by_key(|&b| (!touches_output(&buses[b]), buses[b].first_row, buses[b].net.clone()));
    let mut taken: BTreeMap<i64, Vec<(i64, i64)>> = BTreeMap::new();
    let mut bridged: BTreeMap<i64, Vec<(i64, i64)>> = BTreeMap::new();
    let max_slot = (slot_right - channel).div_euclid(pitch) + buses.len() as i64;
    for &b in &order {
        let bus = &buses[b];
        let low = if bus.to_bottom { i64::MIN / 4 } else { bus.first_row as i64 };
        let high = if bus.to_top { i64::MAX / 4 } else { bus.last_row as i64 };
        let output = touches_output(bus);
        let min_slot = if output {
            ceil_div(spine.right_shield + pitch - channel, pitch)
        } else {
            -((channel - slot_left) / pitch)
        };
        let crossed: Vec<i64> = pads
            .iter()
            .filter(|(&r, _)| output && (r as i64) >= low && (r as i64) <= high)
            .flat_map(|(_, (_, centres))| *centres)
            .collect();
        let want = (median(&bus.net) - channel).div_euclid(pitch);
        let mut chosen = None;
        'search: for distance in 0..=(max_slot - min_slot + 1) {
            for slot in [want + distance, want - distance] {
                if slot < min_slot || slot > max_slot {
                    continue;
                }
                let x = channel + slot * pitch;
                let apart = |map: &BTreeMap<i64, Vec<(i64, i64)>>, at: i64, gap: i64| {
                    map.get(&at).is_none_or(|spans| spans.iter().all(|&(l, h)| high + gap <= l || h + gap <= low))
                };
                let free = apart(&taken, slot, 2);
                // Keep a slot between two bridged buses, whose Via3 Magic merges at the least space
                let spaced = !output || (apart(&bridged, slot - 1, 1) && apart(&bridged, slot + 1, 1));
                if free && spaced && crossed.iter().all(|&pad| (pad - x).abs() >= clear_of_pad) {
                    chosen = Some(slot);
                    break 'search;
                }
            }
        }
        let slot = chosen.with_context(|| format!("no room for the bus of {}", bus.net))?;
        taken.entry(slot).or_default().push((low, high));
        if output {
            bridged.entry(slot).or_default().push((low, high));
        }
        buses[b].x = channel + slot * pitch;
    }
    Ok(slot_right)
}

/// Inner edges of the ring in x and the x of the vias that land VSS on it
struct Edges {
    inner_left: i64,
    inner_right: i64,
    ring_left_via: i64,
    ring_right_via: i64,
}

/// Find the inner edge of the guard ring in x
fn ring_edges_x(rules: &Rules, floor: &Floor, bus_x: &BTreeMap<String, i64>, spine: &Spine, slot_right: i64) -> Edges {
    let width = track_width(rules);
    let clearances = ring::clearances(rules);
    let mut inner_left = spine.left_shield - width / 2;
    let mut inner_right = bus_x.values().map(|x| x + width / 2).max().unwrap_or(0).max(slot_right + width / 2);
    for row in &floor.rows {
        let (left, right) = row_extent_x(rules, row, &clearances);
        inner_left = inner_left.min(left);
        inner_right = inner_right.max(right);
    }
    inner_left -= inner_left.rem_euclid(rules.grid);
    inner_right += (rules.grid - inner_right.rem_euclid(rules.grid)) % rules.grid;
    let ring_width = ring::width(rules);
    Edges {
        inner_left,
        inner_right,
        ring_left_via: inner_left - ring_width / 2,
        ring_right_via: inner_right + ring_width / 2,
    }
}

/// Stretch every segment over its vias, bus and ends, returning the VSS shields of BIAS
#[allow(clippy::too_many_arguments)]
fn stretch_segments(
    rules: &Rules,
    floor: &Floor,
    segments: &mut [Segment],
    bus_x: &BTreeMap<String, i64>,
    bias_rows: &BTreeSet<usize>,
    spine: &Spine,
    edges: &Edges,
) -> Vec<Segment> {
    let width = track_width(rules);
    let via_reach = rules.via1.size / 2 + rules.metal.via_endcap;
    let min_length = ceil_div(rules.metal.area, width);
    for seg in segments.iter_mut() {
        let mut xs = seg.vias.clone();
        if let Some(&x) = bus_x.get(&seg.net) {
            xs.push(x);
            seg.bus = Some(x);
        }
        let in_output = floor.part(seg.row) == Part::OutputArray;
        if seg.net == VSS {
            xs.extend(vss_landings(in_output, edges));
            if bias_rows.contains(&seg.row) {
                xs.push(spine.right_shield);
            }
        }
        if seg.net == BIAS {
            xs.push(spine.bias);
        }
        let low = xs.iter().min().copied().unwrap_or(0) - via_reach;
        let high = xs.iter().max().copied().unwrap_or(0) + via_reach;
        let grow = ((min_length - (high - low)).max(0) + 2 * rules.grid - 1) / (2 * rules.grid) * rules.grid;
        seg.low = low - grow;
        seg.high = high + grow;

        // End BIAS on the spine and its shields on the right shield
        if seg.net == BIAS {
            seg.low = spine.bias - width / 2;
        }
        if seg.net == VSS && bias_rows.contains(&seg.row) {
            seg.low = spine.right_shield - width / 2;
        }
    }

    // Copy the VSS track of each BIAS row to the track above BIAS
    let top_bias = bias_rows.iter().max().copied();
    let mut shields = Vec::new();
    for &r in bias_rows {
        let base = segments.iter().find(|s| s.row == r && s.net == VSS && s.band == Band::SourceDrain).cloned();
        if let Some(mut shield) = base {
            shield.vias.clear();
            shield.track = 2;
            if Some(r) == top_bias {
                shield.low = spine.left_shield - width / 2;
            }
            shields.push(shield);
        }
    }
    shields
}

/// Pack segments onto tracks, BIAS and its shields first, returning the tracks of each row and band
fn pack_tracks(rules: &Rules, segments: &mut [Segment], bias_rows: &BTreeSet<usize>) -> BTreeMap<(usize, Band), usize> {
    let mut counts = BTreeMap::new();
    let mut by_row: BTreeMap<(usize, Band), Vec<usize>> = BTreeMap::new();
    for (k, seg) in segments.iter().enumerate() {
        by_row.entry((seg.row, seg.band)).or_default().push(k);
    }
    for ((r, band), mut ks) in by_row {
        let reserved = band == Band::SourceDrain && bias_rows.contains(&r);
        let mut ends: Vec<i64> = if reserved { vec![i64::MAX; 3] } else { Vec::new() };
        ks.sort_by_key(|&k| (segments[k].low, segments[k].net.clone()));
        for k in ks {
            let seg = &mut segments[k];
            if reserved && seg.net == VSS {
                seg.track = 0;
                continue;
            }
            if reserved && seg.net == BIAS {
                seg.track = 1;
                continue;
            }
            let free = ends.iter().position(|&end| end != i64::MAX && end + rules.metal.space <= seg.low);
            let track = match free {
                Some(t) => t,
                None => {
                    ends.push(i64::MIN);
                    ends.len() - 1
                }
            };
            ends[track] = seg.high;
            seg.track = track;
        }
        counts.insert((r, band), ends.len());
    }
    counts
}

/// Give each row the frame of its own tracks
fn give_frames(rules: &Rules, floor: &mut Floor, counts: &BTreeMap<(usize, Band), usize>) {
    for (r, row) in floor.rows.iter_mut().enumerate() {
        let tracks = |band| counts.get(&(r, band)).copied().unwrap_or(0);
        row.frame = Some(Frame::new(rules, row.activ_top, tracks(Band::SourceDrain), tracks(Band::Gate)));
    }
}

/// Height of a segment's track above its row's baseline
fn track_offset(floor: &Floor, seg: &Segment) -> i64 {
    let frame = floor.frame(seg.row);
    match seg.band {
        Band::SourceDrain => frame.sd_tracks[seg.track],
        Band::Gate => frame.gate_tracks[seg.track],
    }
}

/// Height of a segment's track
fn track_y(floor: &Floor, seg: &Segment) -> i64 {
    floor.rows[seg.row].base + track_offset(floor, seg)
}

/// Lowest and highest reach of a row above its baseline that a substrate tie must keep clear of
fn row_clearance(rules: &Rules, floor: &Floor, segments: &[Segment], r: usize) -> (i64, i64) {
    let row = &floor.rows[r];
    let frame = floor.frame(r);
    let clearances = ring::clearances(rules);
    let mut bottom = (-rules.gatpoly.endcap - clearances.gatpoly).min(-clearances.activ);
    let mut top = (frame.poly_top(rules) + clearances.gatpoly)
        .max(frame.metal1_top(rules) + clearances.metal1)
        .max(frame.activ_top + clearances.activ);
    if row.items.iter().any(|i| i.is_nwell()) {
        bottom = bottom.min(-rules.nwell.pactiv_enclosure - clearances.nwell);
        top = top.max(nwell_top(rules, row) + clearances.nwell);
    }

    // Keep the pSD of the pMOS one pSD space from the ring's pSD
    let psd_reach = rules.psd.pfet_gate_enclosure + rules.psd.space + rules.psd.pwell_activ_enclosure;
    let pmos_top = row.items.iter().filter(|i| i.is_pmos()).filter_map(|i| i.device.as_ref().map(|d| d.spec.width)).max();
    if let Some(height) = pmos_top {
        bottom = bottom.min(-psd_reach);
        top = top.max(height + psd_reach);
    }

    // Keep the tracks one metal space inside
    let width = track_width(rules);
    for seg in segments.iter().filter(|s| s.row == r) {
        let y = track_offset(floor, seg);
        bottom = bottom.min(y - width / 2 - rules.metal.space);
        top = top.max(y + width / 2 + rules.metal.space);
    }
    (bottom, top)
}

/// Stack the rows from the bottom up, returning the bottom of each substrate tie between rows
///
/// Every n+ point must lie within the latch-up reach of a p+ tie, the ring or
/// a tie row (SG13G2 Layout Rules, section 7.2.2). A first pass puts a tie
/// under each row whose top would lie further than twice the reach above the
/// last tie, so that no two ties lie further apart. Ties are then dropped from
/// the top down wherever every row with nMOS stays within reach without them,
/// because the first pass cannot know where the ring's top side will fall.
/// Rows of pMOS and n+ taps alone sit in NWell and need no tie of their own.
fn stack_rows(rules: &Rules, floor: &mut Floor, segments: &[Segment]) -> anyhow::Result<Vec<i64>> {
    let reaches: Vec<(i64, i64)> = (0..floor.rows.len()).map(|r| row_clearance(rules, floor, segments, r)).collect();
    let span = 2 * rules.latchup.substrate_tie_reach;
    let ring_width = ring::width(rules);

    // Put a tie under every row that would leave twice the reach, so that no two ties lie further apart
    let mut under: Vec<usize> = Vec::new();
    let (mut base, mut tie_top) = (0, reaches.first().map_or(0, |reach| reach.0));
    for r in 1..floor.rows.len() {
        let next = base + row_step(rules, floor, r - 1, r);
        base = next;
        if next + reaches[r].1 - tie_top > span {
            let bottom = snap_up(bases(rules, floor, &reaches, &under).0[r - 1] + reaches[r - 1].1, rules.grid);
            under.push(r);
            tie_top = bottom + ring_width;
            base = bases(rules, floor, &reaches, &under).0[r];
        }
    }

    // Drop every tie that the rows can do without
    for k in (0..under.len()).rev() {
        let mut trial = under.clone();
        trial.remove(k);
        if within_reach(rules, floor, &reaches, &trial) {
            under = trial;
        }
    }
    if !within_reach(rules, floor, &reaches, &under) {
        bail!("the tie rows leave an n+ row beyond the latch-up reach");
    }
    let (row_bases, ties) = bases(rules, floor, &reaches, &under);
    for (row, base) in floor.rows.iter_mut().zip(row_bases) {
        row.base = base;
    }
    Ok(ties)
}

fn has_nmos(row: &Row) -> bool {
    row.items.iter().any(|i| !i.is_nwell())
}

/// Baselines of the rows and bottoms of the ties with a tie under each listed row
fn bases(rules: &Rules, floor: &Floor, reaches: &[(i64, i64)], under: &[usize]) -> (Vec<i64>, Vec<i64>) {
    let ring_width = ring::width(rules);
    let mut row_bases = vec![0];
    let mut ties = Vec::new();
    for r in 1..floor.rows.len() {
        let below = row_bases[r - 1];
        let mut base = below + row_step(rules, floor, r - 1, r);
        if under.contains(&r) {
            let bottom = snap_up(below + reaches[r - 1].1, rules.grid);
            ties.push(bottom);
            base = base.max(snap_up(bottom + ring_width - reaches[r].0, rules.grid));
        }
        row_bases.push(base);
    }
    (row_bases, ties)
}

/// Tell whether every n+ row lies within the latch-up reach of the ring or a tie
fn within_reach(rules: &Rules, floor: &Floor, reaches: &[(i64, i64)], under: &[usize]) -> bool {
    let reach = rules.latchup.substrate_tie_reach;
    let ring_width = ring::width(rules);
    let (row_bases, ties) = bases(rules, floor, reaches, under);
    let ring_bottom = snap_down(row_bases.iter().zip(reaches).map(|(b, r)| b + r.0).min().unwrap_or(0), rules.grid);
    let ring_top = snap_up(row_bases.iter().zip(reaches).map(|(b, r)| b + r.1).max().unwrap_or(0), rules.grid);
    (0..floor.rows.len()).filter(|&r| has_nmos(&floor.rows[r])).all(|r| {
        let low = row_bases[r];
        let high = low + floor.rows[r].activ_top;
        let below = ties.iter().map(|t| t + ring_width).filter(|&t| t <= low).fold(ring_bottom, i64::max);
        let above = ties.iter().copied().filter(|&t| t >= high).fold(ring_top, i64::min);
        low >= above - reach || high <= below + reach
    })
}

/// Find the inner edge of the guard ring in y
fn ring_edges_y(rules: &Rules, floor: &Floor, segments: &[Segment]) -> (i64, i64) {
    let mut inner_bottom = i64::MAX;
    let mut inner_top = i64::MIN;
    for r in 0..floor.rows.len() {
        let (bottom, top) = row_clearance(rules, floor, segments, r);
        inner_bottom = inner_bottom.min(floor.rows[r].base + bottom);
        inner_top = inner_top.max(floor.rows[r].base + top);
    }
    inner_bottom -= inner_bottom.rem_euclid(rules.grid);
    inner_top += (rules.grid - inner_top.rem_euclid(rules.grid)) % rules.grid;
    (inner_bottom, inner_top)
}

/// Give a finger or tap kind that rows of several frames hold its own structure in each frame
///
/// A structure is drawn in the frame of its row, so the rows of another frame
/// take a copy named with the first row of that frame, such as pcma_sw_b6_f3.
fn name_frame_variants(floor: &mut Floor) {
    let mut frames: BTreeMap<String, Vec<(Frame, usize)>> = BTreeMap::new();
    for r in 0..floor.rows.len() {
        let frame = floor.frame(r).clone();
        for item in floor.rows[r].items.iter_mut() {
            let known = frames.entry(item.structure.clone()).or_default();
            let first = match known.iter().find(|(f, _)| *f == frame) {
                Some(&(_, first)) => first,
                None => {
                    known.push((frame.clone(), r));
                    r
                }
            };
            if known[0].1 != first {
                item.structure = format!("{}_f{first}", item.structure);
            }
        }
    }
}

/// Finger or tap kind of a structure name, without the frame suffix of a copy
///
/// pcma_sw_b6_f3 is a copy of pcma_sw_b6 in another frame.
pub fn structure_kind(name: &str) -> &str {
    match name.rsplit_once("_f") {
        Some((head, tail)) if !tail.is_empty() && tail.chars().all(|c| c.is_ascii_digit()) => head,
        _ => name,
    }
}

/// Draw the structure of every finger and tap kind once
fn finger_structures(rules: &Rules, floor: &Floor) -> Vec<Structure> {
    let mut structures = Vec::new();
    let mut drawn: BTreeSet<String> = BTreeSet::new();
    for (r, row) in floor.rows.iter().enumerate() {
        let frame = floor.frame(r);
        for item in &row.items {
            if !drawn.insert(item.structure.clone()) {
                continue;
            }
            structures.push(match &item.device {
                Some(d) => device::finger(rules, &item.structure, &d.spec, frame),
                None => device::tap(rules, &item.structure, item.tap_height, frame),
            });
        }
    }
    structures
}

/// Draw NWell and pSD over each island of pMOS and taps
fn draw_wells(rules: &Rules, floor: &Floor, top: &mut Structure) {
    for row in &floor.rows {
        for island in islands(row) {
            let members = &row.items[island.0..island.1];
            let first = &members[0];
            let last = &members[members.len() - 1];
            let enclosure = |i: &Item| if i.is_pmos() { rules.nwell.pactiv_enclosure } else { rules.nwell.tie_enclosure };
            let well = Rect::new(
                first.x - enclosure(first),
                row.base - rules.nwell.pactiv_enclosure,
                last.x + last.width(rules) + enclosure(last),
                row.base + nwell_top(rules, row),
            );
            top.rect(Layer::Nwell, well);

            // Draw pSD over each run of pMOS, so that a tap between runs stays n+
            for run in members.split(|i| !i.is_pmos()).filter(|run| !run.is_empty()) {
                let (a, b) = (&run[0], &run[run.len() - 1]);
                let side = rules.psd.nwell_activ_enclosure;
                let end = rules.psd.pfet_gate_enclosure;
                let height = run.iter().filter_map(|i| i.device.as_ref().map(|d| d.spec.width)).max().unwrap_or(0);
                top.rect(Layer::Psd, Rect::new(a.x - side, row.base - end, b.x + b.width(rules) + side, row.base + height + end));
            }
        }
    }
}

/// Draw the row tracks with their vias, gate columns and VSS landings on the ring
fn draw_tracks(rules: &Rules, floor: &Floor, segments: &[Segment], edges: &Edges, top: &mut Structure) {
    let width = track_width(rules);
    let via1 = rules.via1.size;
    let via2 = rules.via2.size;
    for seg in segments {
        let y = track_y(floor, seg);
        top.rect(Layer::Metal2, Rect::new(seg.low, y - width / 2, seg.high, y - width / 2 + width));
        for &x in &seg.vias {
            top.rect(Layer::Via1, Rect::centred(x, y, via1, via1));
            if seg.band == Band::Gate {
                let column = gate_column_width(rules);
                let bottom = floor.rows[seg.row].base + floor.frame(seg.row).pad_bottom(rules);
                let top_y = y + via1 / 2 + rules.via1.metal1_endcap;
                top.rect(Layer::Metal1, Rect::new(x - column / 2, bottom, x - column / 2 + column, top_y));
            }
        }
        if let Some(x) = seg.bus {
            top.rect(Layer::Via2, Rect::centred(x, y, via2, via2));
        }
        if seg.net == VSS {
            for x in vss_landings(floor.part(seg.row) == Part::OutputArray, edges) {
                top.rect(Layer::Via1, Rect::centred(x, y, via1, via1));
            }
        }
    }
}

/// Where a row's VSS track lands on the ring
///
/// A row above the output array lands on both sides of the ring, so that its
/// sources' current has half the way to go. A row of the output array lands on
/// the right side only, because the BIAS spine runs up the left.
fn vss_landings(in_output: bool, edges: &Edges) -> Vec<i64> {
    if in_output {
        vec![edges.ring_right_via]
    } else {
        vec![edges.ring_left_via, edges.ring_right_via]
    }
}

/// Drawn Metal3 line of a bus, the heights of its Via2 and the Metal4 bridges of every bus
struct BusLine {
    x: i64,
    low: i64,
    high: i64,
    vias: Vec<i64>,
    bridges: Vec<Rect>,
}

/// Draw the buses, with the pins of those that reach an edge
///
/// A bus that crosses the VSS plate over BIAS leaves Metal3 one metal space
/// before the plate and passes over it on Metal4, so that the plate stays whole.
#[allow(clippy::too_many_arguments)]
fn draw_buses(
    rules: &Rules,
    floor: &Floor,
    segments: &[Segment],
    buses: &[Bus],
    plates: &[Plate],
    outer: &Rect,
    inner: (i64, i64),
    top: &mut Structure,
    pins: &mut Vec<Pin>,
) -> BTreeMap<String, BusLine> {
    let width = track_width(rules);
    let space = rules.metal.space;
    let bus_reach = rules.via2.size / 2 + rules.via2.metal_endcap;
    let via3 = rules.upper_via.size;
    let via3_reach = via3 / 2 + rules.upper_via.metal_endcap;
    let bridge_reach = via3 / 2 + rules.upper_metal.via_endcap;
    let least_length = snap_up(ceil_div(rules.metal.area, width), rules.grid);
    let half = Plate::half(rules);
    let mut lines = BTreeMap::new();
    let mut bridges: Vec<Rect> = Vec::new();
    for bus in buses {
        let ys: Vec<i64> = segments.iter().filter(|s| s.net == bus.net).map(|s| track_y(floor, s)).collect();
        let mut low = ys.iter().min().copied().unwrap_or(0) - bus_reach;
        let mut high = ys.iter().max().copied().unwrap_or(0) + bus_reach;
        let line = |y0: i64, y1: i64| Rect::new(bus.x - width / 2, y0, bus.x - width / 2 + width, y1);
        if bus.to_top {
            high = outer.y1;
            pins.push(Pin { net: bus.net.clone(), layer: Layer::Metal3, rect: line(inner.1, outer.y1) });
        }
        if bus.to_bottom {
            low = outer.y0;
        }

        // Cut the line where it crosses a plate
        let mut cuts: Vec<(i64, i64)> = plates
            .iter()
            .filter(|p| bus.x - width / 2 < p.right + space && bus.x + width / 2 > p.left - space)
            .map(|p| (p.bias_y - half - space, p.bias_y + half + space))
            .filter(|&(a, b)| low < a && high > b)
            .collect();
        cuts.sort();

        // Start a bus at the bottom edge on Metal4 where too little Metal3 fits under the first plate
        let from_edge = bus.to_bottom && cuts.first().is_some_and(|&(a, _)| a - low < least_length);
        let pin_layer = if from_edge { Layer::Metal4 } else { Layer::Metal3 };
        if bus.to_bottom {
            pins.push(Pin { net: bus.net.clone(), layer: pin_layer, rect: line(outer.y0, inner.0) });
        }
        let mut pieces: Vec<(i64, i64)> = Vec::new();
        let mut start = low;
        for (k, &(a, b)) in cuts.iter().enumerate() {
            if !(k == 0 && from_edge) {
                pieces.push((start, a));
            }
            start = b;
        }
        pieces.push((start, high));

        // Lengthen a short end piece away from its plate to the least Metal3 area
        let last = pieces.len() - 1;
        let below_plate = !cuts.is_empty() && !from_edge;
        for (k, piece) in pieces.iter_mut().enumerate() {
            if piece.1 - piece.0 >= least_length || (k > 0 && k < last) {
                continue;
            }
            if k == 0 && below_plate {
                piece.0 = piece.1 - least_length;
            } else if k == last && !cuts.is_empty() {
                piece.1 = piece.0 + least_length;
            }
        }
        for &(a, b) in &pieces {
            top.rect(Layer::Metal3, line(a, b).with_area(rules.metal.area, rules.grid));
        }

        // Bridge each cut on Metal4
        for (k, &(a, b)) in cuts.iter().enumerate() {
            let (below, above) = (a - via3_reach, b + via3_reach);
            let bottom = if k == 0 && from_edge {
                outer.y0
            } else {
                top.rect(Layer::Via3, Rect::centred(bus.x, below, via3, via3));
                below - bridge_reach
            };
            top.rect(Layer::Via3, Rect::centred(bus.x, above, via3, via3));
            let bridge = line(bottom, above + bridge_reach);
            top.rect(Layer::Metal4, bridge);
            bridges.push(bridge);
        }
        let (y0, y1) = (pieces.first().map_or(low, |p| p.0), pieces.last().map_or(high, |p| p.1));
        lines.insert(bus.net.clone(), BusLine { x: bus.x, low: y0, high: y1, vias: ys, bridges: Vec::new() });
    }
    for line in lines.values_mut() {
        line.bridges = bridges.clone();
    }
    lines
}

/// Draw the BIAS spine between its shields under a VSS plate
#[allow(clippy::too_many_arguments)]
fn draw_bias_spine(
    rules: &Rules,
    floor: &Floor,
    bias_rows: &BTreeSet<usize>,
    plates: &[Plate],
    spine: &Spine,
    ring_rect: &Rect,
    outer: &Rect,
    inner_bottom: i64,
    top: &mut Structure,
    pins: &mut Vec<Pin>,
) {
    let Some(&top_row) = bias_rows.iter().max() else { return };
    let width = track_width(rules);
    let ring_width = ring::width(rules);
    let via1 = rules.via1.size;
    let via2 = rules.via2.size;
    let y_of = |r: usize, track: usize| floor.rows[r].base + floor.frame(r).sd_tracks[track];
    let spine_top = y_of(top_row, 1) + width / 2;
    let cap_top = y_of(top_row, 2) + width / 2;
    let line = |x: i64, y0: i64, y1: i64| Rect::new(x - width / 2, y0, x - width / 2 + width, y1);
    top.rect(Layer::Metal2, line(spine.bias, outer.y0, spine_top));
    top.rect(Layer::Metal2, line(spine.left_shield, outer.y0, cap_top));
    pins.push(Pin { net: BIAS.into(), layer: Layer::Metal2, rect: line(spine.bias, outer.y0, inner_bottom) });
    let mut below = outer.y0;
    for &r in bias_rows {
        top.rect(Layer::Metal2, line(spine.right_shield, below, y_of(r, 0) + width / 2));
        below = y_of(r, 2) - width / 2;
    }
    for x in [spine.left_shield, spine.right_shield] {
        top.rect(Layer::Via1, Rect::centred(x, ring_rect.y0 + ring_width / 2, via1, via1));
    }
    let plate_right = spine.right_shield + width / 2;
    top.rect(Layer::Metal3, Rect::new(spine.left_shield - width / 2, outer.y0, plate_right, cap_top));

    // Draw each row's plate and land its pads on both shields
    let half = Plate::half(rules);
    let pad_half = Plate::pad_half(rules);
    for (&r, plate) in bias_rows.iter().zip(plates) {
        top.rect(Layer::Metal3, Rect::new(plate.left, plate.bias_y - half, plate.right, plate.bias_y + half));
        top.rect(Layer::Via2, Rect::centred(spine.left_shield, y_of(r, 1), via2, via2));
        for (k, x) in plate.pads.into_iter().enumerate() {
            // Run the first pad from the spine's plate, so that no notch is left between them
            let from = if k == 0 { plate.left } else { x - pad_half };
            top.rect(Layer::Metal3, Rect::new(from, y_of(r, 0) - pad_half, x + pad_half, y_of(r, 2) + pad_half));
            for track in [0, 2] {
                top.rect(Layer::Via2, Rect::centred(x, y_of(r, track), via2, via2));
            }
        }
    }
}

/// Shift every shape, instance and pin so that a corner lands on the origin
fn move_to_origin(top: &mut Structure, x0: i64, y0: i64) {
    let (dx, dy) = (-x0, -y0);
    for shape in top.shapes.iter_mut() {
        shape.rect = shape.rect.shifted(dx, dy);
    }
    for instance in top.instances.iter_mut() {
        instance.x += dx;
        instance.y += dy;
    }
    for pin in top.pins.iter_mut() {
        pin.rect = pin.rect.shifted(dx, dy);
    }
}

/// Measure the box, the gate area and the centroid of every branch
fn measure(design: &Design, rules: &Rules, floor: &Floor, library: &Library, columns: usize, ties: usize) -> anyhow::Result<Floorplan> {
    let bbox = library.bounding_box().context("the cell has no shapes")?;
    let fingers: u64 = design.inputs.iter().map(|b| (b.q1 + b.q4) as u64).chain(design.outputs.iter().map(|b| (b.q2 + b.q3) as u64)).sum();
    let (width, length) = (rules.nanometres("finger.width", design.finger.width)?, rules.nanometres("finger.length", design.finger.length)?);
    let mut centroids = Vec::new();
    let mut array_rows = (0, 0);
    for kind in [Part::OutputArray, Part::InputArray] {
        let rows: Vec<&Row> = floor.rows.iter().filter(|r| r.part == kind).collect();
        if kind == Part::OutputArray {
            array_rows.0 = rows.len();
        } else {
            array_rows.1 = rows.len();
        }
        let centre = |row: &Row, item: &Item| (item.x + item.width(rules) / 2, row.base + row.activ_top / 2);
        let kind = |item: &Item| item.device.as_ref().map_or(item.structure.clone(), |d| d.structure.clone());
        let points: Vec<(String, i64, i64)> = rows
            .iter()
            .flat_map(|row| row.items.iter().map(move |item| (kind(item), centre(row, item))))
            .map(|(name, (x, y))| (name, x, y))
            .collect();
        let (x0, x1) = (points.iter().map(|p| p.1).min().unwrap_or(0), points.iter().map(|p| p.1).max().unwrap_or(0));
        let (y0, y1) = (points.iter().map(|p| p.2).min().unwrap_or(0), points.iter().map(|p| p.2).max().unwrap_or(0));
        let pitch_x = rows.first().and_then(|row| row.items.get(1).map(|b| b.x - row.items[0].x)).unwrap_or(0);
        let pitch_y = if rows.len() > 1 { (y1 - y0) / (rows.len() as i64 - 1) } else { 0 };
        let names: BTreeSet<&str> = points.iter().map(|p| p.0.as_str()).filter(|name| !name.contains("dummy")).collect();
        for name in names {
            let own: Vec<&(String, i64, i64)> = points.iter().filter(|p| p.0 == name).collect();
            let count = own.len() as i64;
            let sum_x: i64 = own.iter().map(|p| p.1).sum();
            let sum_y: i64 = own.iter().map(|p| p.2).sum();
            centroids.push(Centroid {
                branch: name.to_string(),
                fingers: own.len(),
                dx: (2 * sum_x - count * (x0 + x1)) / (2 * count),
                dy: (2 * sum_y - count * (y0 + y1)) / (2 * count),
                pitch_x,
                pitch_y,
            });
        }
    }
    Ok(Floorplan {
        columns,
        array_rows,
        ties,
        width: bbox.width(),
        height: bbox.height(),
        gate_area: fingers as i64 * width * length,
        centroids,
    })
}

/// Place the Miller capacitor left of the INJCT and REGULATE buses, its straps on free heights
///
/// The capacitor sits as near the middle of the box as its straps allow: it
/// moves up or down until both plates overlap their buses at a height clear of
/// the buses' Via2, so that it fits an array of any size.
fn place_miller(rules: &Rules, design: &Design, buses: &BTreeMap<String, BusLine>, outer: &Rect) -> anyhow::Result<Miller> {
    let drawn = miller_capacitor(rules, design)?;
    let straps = capacitor::strap_rules(rules);
    let injct = buses.get(INJCT).context("INJCT has no bus for the Miller capacitor")?;
    let regulate = buses.get(REGULATE).context("REGULATE has no bus for the Miller capacitor")?;

    // Put the bottom plate one pad and one space left of the nearer bus
    let pad = capacitor::metal5_pad_size(rules, true);
    let right = injct.x.min(regulate.x) - pad / 2 - straps.pad_plate_space - rules.grid;
    let dx = snap_down(right - drawn.bottom_plate.x1, rules.grid);

    // Find a height on a bus away from its Via2 and inside a plate
    let via = rules.upper_via.size;
    let clear = via / 2 + rules.via2.size / 2 + rules.upper_via.space;
    let endcap = via / 2 + rules.upper_via.metal_endcap;
    let pad4 = capacitor::metal4_pad_size(rules);
    let off_bridges = |line: &BusLine, y: i64| {
        let pad = Rect::centred(line.x, y, pad4, pad4).grown(rules.upper_metal.space);
        line.bridges.iter().all(|b| b.x1 <= pad.x0 || b.x0 >= pad.x1 || b.y1 <= pad.y0 || b.y0 >= pad.y1)
    };
    let fits = |line: &BusLine, y: i64| {
        y - endcap >= line.low && y + endcap <= line.high && line.vias.iter().all(|&v| (v - y).abs() >= clear) && off_bridges(line, y)
    };
    let heights = |low: i64, high: i64| (0..).map(move |k| low + k * rules.grid).take_while(move |&y| y <= high);
    let strap_half = straps.topmetal1_width / 2;
    let metal5_half = straps.metal5_width / 2;
    let apart = straps.metal5_width / 2 + straps.metal5_space + pad / 2;
    let straps_at = |dy: i64| -> Option<(i64, i64)> {
        let top_plate = drawn.top_plate.shifted(dx, dy);
        let bottom_plate = drawn.bottom_plate.shifted(dx, dy);
        let regulate_y = heights(top_plate.y0 + strap_half, top_plate.y1 - strap_half).find(|&y| fits(regulate, y))?;
        // Keep the INJCT strap clear of the Metal5 pad of the REGULATE stack
        let injct_y = heights(bottom_plate.y0 + metal5_half, bottom_plate.y1 - metal5_half)
            .find(|&y| (y - regulate_y).abs() >= apart && fits(injct, y))?;
        Some((regulate_y, injct_y))
    };

    // Try the middle of the box first, then heights ever further from it
    let plate = drawn.bottom_plate;
    let middle = snap_down((outer.y0 + outer.y1) / 2 - (plate.y0 + plate.y1) / 2, rules.grid);
    let low = injct.low.max(regulate.low) - plate.y1;
    let high = injct.high.min(regulate.high) - plate.y0;
    let step = track_pitch(rules);
    let candidates = (0..).map(|k: i64| [middle + k * step, middle - k * step]).take_while(|pair| pair[0] <= high || pair[1] >= low);
    let (dy, (regulate_y, injct_y)) = candidates
        .flatten()
        .filter(|&dy| dy >= low && dy <= high)
        .find_map(|dy| straps_at(dy).map(|found| (dy, found)))
        .context("no height on the INJCT and REGULATE buses where the Miller capacitor's plates reach them")?;
    let top_plate = drawn.top_plate.shifted(dx, dy);
    let bottom_plate = drawn.bottom_plate.shifted(dx, dy);

    // Draw the stacks on the buses, which are wide enough for a Via3
    let mut shapes: Vec<Shape> = Vec::new();
    shapes.extend(capacitor::stack_to_topmetal1(rules, regulate.x, regulate_y)?.shapes);
    shapes.extend(capacitor::stack_to_metal5(rules, injct.x, injct_y)?.shapes);

    // Draw the straps from the plates to the stacks
    shapes.push(Shape {
        layer: Layer::TopMetal1,
        rect: Rect::new(top_plate.x1 - straps.topmetal1_width, regulate_y - strap_half, regulate.x, regulate_y + strap_half),
    });
    shapes.push(Shape {
        layer: Layer::Metal5,
        rect: Rect::new(bottom_plate.x1 - straps.metal5_width, injct_y - metal5_half, injct.x, injct_y + metal5_half),
    });
    Ok(Miller { structure: drawn.structure, x: dx, y: dy, shapes })
}

/// Draw the Miller capacitor of a design, refusing one that the MIM rules do not allow
fn miller_capacitor(rules: &Rules, design: &Design) -> anyhow::Result<capacitor::Capacitor> {
    let width = rules.nanometres("miller.width", design.miller.width)?;
    let length = rules.nanometres("miller.length", design.miller.length)?;
    capacitor::capacitor(rules, "pcma_miller", width, length).context("the Miller capacitor cannot be drawn")
}

/// Placed Miller capacitor and the straps and stacks that join it to its buses
struct Miller {
    structure: Structure,
    x: i64,
    y: i64,
    shapes: Vec<Shape>,
}

/// Right edge of the Activ of a row
fn row_right(rules: &Rules, row: &Row) -> i64 {
    row.items.iter().map(|item| item.x + item.width(rules)).max().unwrap_or(0)
}

/// Space between the Activ of two neighbouring items
fn item_gap(rules: &Rules, left: &Item, right: &Item) -> i64 {
    let activ = rules.activ.space;
    let tap_gap = activ
        .max(rules.psd.nwell_activ_enclosure + rules.psd.nwell_nactiv_space)
        .max(rules.psd.nwell_activ_enclosure + rules.cont.psd_space - rules.cont.activ_enclosure);
    let well = |i: &Item| if i.is_pmos() { rules.nwell.pactiv_enclosure } else { rules.nwell.tie_enclosure };
    match (left.is_nwell(), right.is_nwell()) {
        (false, false) => activ,
        (true, true) if left.is_pmos() != right.is_pmos() => tap_gap,
        (true, true) => activ,
        (false, true) => activ.max(rules.nwell.nactiv_space + well(right)),
        (true, false) => activ.max(rules.nwell.nactiv_space + well(left)),
    }
}

/// Runs of neighbouring pMOS and taps in a row, as index ranges
fn islands(row: &Row) -> Vec<(usize, usize)> {
    let mut runs = Vec::new();
    let mut start = None;
    for (k, item) in row.items.iter().enumerate() {
        match (item.is_nwell(), start) {
            (true, None) => start = Some(k),
            (false, Some(s)) => {
                runs.push((s, k));
                start = None;
            }
            _ => {}
        }
    }
    if let Some(s) = start {
        runs.push((s, row.items.len()));
    }
    runs
}

/// Top of the NWell islands of a row above its baseline
fn nwell_top(rules: &Rules, row: &Row) -> i64 {
    let highest = row
        .items
        .iter()
        .filter(|i| i.is_nwell())
        .map(|i| if i.is_pmos() { i.device.as_ref().map_or(0, |d| d.spec.width) + rules.nwell.pactiv_enclosure } else { i.tap_height + rules.nwell.tie_enclosure })
        .max()
        .unwrap_or(0);
    highest.max(rules.nwell.width - rules.nwell.pactiv_enclosure)
}

/// Terminals of the fingers and taps of a row
fn row_terminals(rules: &Rules, row: &Row) -> Vec<Terminal> {
    let mut terminals = Vec::new();
    for item in &row.items {
        if let Some(net) = &item.tap_net {
            let centre = item.x + tap_width(rules) / 2;
            terminals.push(Terminal { net: net.clone(), reach: Reach::SourceDrain, strip: centre, gate: centre });
            continue;
        }
        let Some(d) = &item.device else { continue };
        let ports = finger_ports(rules, &d.spec);
        let (source, drain, gate) = (item.x + ports.source, item.x + ports.drain, item.x + ports.gate);
        match d.spec.join {
            Join::None => {
                terminals.push(Terminal { net: d.source.clone(), reach: Reach::SourceDrain, strip: source, gate });
                terminals.push(Terminal { net: d.drain.clone(), reach: Reach::SourceDrain, strip: drain, gate });
                terminals.push(Terminal { net: d.gate.clone(), reach: Reach::Gate, strip: drain, gate });
            }
            Join::Drain => {
                terminals.push(Terminal { net: d.source.clone(), reach: Reach::SourceDrain, strip: source, gate });
                terminals.push(Terminal { net: d.drain.clone(), reach: Reach::Either, strip: drain, gate });
            }
            Join::All => {
                terminals.push(Terminal { net: d.source.clone(), reach: Reach::SourceDrain, strip: source, gate });
            }
        }
    }
    terminals
}

/// Inner ring edges in x that a row asks for
fn row_extent_x(rules: &Rules, row: &Row, c: &ring::Clearances) -> (i64, i64) {
    let left = row.items.iter().map(|i| i.x).min().unwrap_or(0);
    let right = row_right(rules, row);
    let strip_overhang = (strip_width(rules) / 2 - rules.cont.size / 2 - rules.cont.activ_enclosure).max(0);
    let mut low = (left - c.activ).min(left - strip_overhang - c.metal1);
    let mut high = (right + c.activ).max(right + strip_overhang + c.metal1);
    let well = rules.nwell.tie_enclosure.max(rules.nwell.pactiv_enclosure) + c.nwell;
    if row.items.first().is_some_and(|i| i.is_nwell()) {
        low = low.min(left - well);
    }
    if row.items.last().is_some_and(|i| i.is_nwell()) {
        high = high.max(right + well);
    }
    (low, high)
}

/// Distance between the baselines of two stacked rows
fn row_step(rules: &Rules, floor: &Floor, below: usize, above: usize) -> i64 {
    let (below_row, above_row) = (&floor.rows[below], &floor.rows[above]);
    let above_wells = above_row.items.iter().any(|i| i.is_nwell());
    let below_wells = below_row.items.iter().any(|i| i.is_nwell());
    let below_well_top = nwell_top(rules, below_row);
    let a = floor.frame(below);
    let b = floor.frame(above);
    let width = track_width(rules);
    let mut step = a.poly_top(rules) + rules.gatpoly.space + rules.gatpoly.endcap;
    step = step.max(a.poly_top(rules) + rules.gatpoly.activ_space);
    step = step.max(a.metal1_top(rules) + rules.metal1.space - b.strip_bottom);
    step = step.max(a.top_track() + width / 2 + rules.metal.space + width / 2 - b.sd_tracks[0]);
    step = step.max(a.activ_top + rules.activ.space);

    // Keep NWell islands and their pSD clear of the nMOS of the other row
    let well_margin = (rules.nwell.nactiv_space + rules.nwell.pactiv_enclosure).max(rules.psd.nfet_gate_space + rules.psd.pfet_gate_enclosure);
    if above_wells {
        step = step.max(a.activ_top + well_margin);
    }
    if below_wells {
        step = step.max(below_well_top + rules.nwell.nactiv_space);
    }

    // Keep the NWell islands and the pSD of two rows of switches apart
    if above_wells && below_wells {
        step = step.max(below_well_top + rules.nwell.space + rules.nwell.pactiv_enclosure);
    }
    let pmos_height = |row: &Row| row.items.iter().filter(|i| i.is_pmos()).filter_map(|i| i.device.as_ref().map(|d| d.spec.width)).max();
    if let (Some(height), Some(_)) = (pmos_height(below_row), pmos_height(above_row)) {
        step = step.max(height + 2 * rules.psd.pfet_gate_enclosure + rules.psd.space);
    }
    step + (rules.grid - step.rem_euclid(rules.grid)) % rules.grid
}
