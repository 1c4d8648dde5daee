//! Floorplan and routing of the pcma cell

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context};

use crate::design::Design;
use crate::netlist::{ports, CELL};
use crate::rules::Rules;

use super::capacitor;
use super::centroid;
use super::device::{
    self, finger_ports, gate_column_width, strip_width, tap_width, track_pitch, track_width, FingerSpec,
    Frame, Join, Polarity,
};
use super::geometry::{ceil_div, snap_down, Instance, Layer, Library, Pin, Rect, Shape, Structure};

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

/// Kind of a row group
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum GroupKind {
    /// Q3 and Q4 array, holds BIAS
    OutputArray,
    /// Switches and gate steering with NWell islands
    Switches,
    /// Q1 and Q2 array
    InputArray,
}

/// Rows that share one frame
#[derive(Debug, Clone)]
struct Group {
    kind: GroupKind,
    activ_top: i64,
    frame: Option<Frame>,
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
        self.tap_net.is_some() || self.device.as_ref().is_some_and(|d| d.spec.polarity == Polarity::P)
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

/// Row of fingers on one baseline
#[derive(Debug, Clone)]
struct Row {
    group: usize,
    items: Vec<Item>,
    base: i64,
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

/// Draw the pcma cell, trying array widths and keeping the smallest box
pub fn draw(design: &Design, rules: &Rules) -> anyhow::Result<Library> {
    if design.inputs.is_empty() || design.outputs.is_empty() {
        bail!("pcma needs at least one input and one output branch");
    }
    let most = design
        .inputs
        .iter()
        .map(|b| (b.q1 as usize).max(b.q4 as usize))
        .chain(design.outputs.iter().map(|b| (b.q2 as usize).max(b.q3 as usize)))
        .sum::<usize>()
        .max(1);
    // Keep every device within reach of the ring, the only substrate tie
    let reach = 2 * (rules.latchup.substrate_tie_reach + ring_width(rules) + rules.psd.pwell_activ_enclosure);
    let mut best: Option<(i64, Library)> = None;
    for columns in 2..=most.max(2) {
        let library = place(design, rules, columns)?;
        let Some(bbox) = library.bounding_box() else { continue };
        if bbox.width().min(bbox.height()) > reach {
            continue;
        }
        if best.as_ref().is_none_or(|(a, _)| bbox.area() < *a) {
            best = Some((bbox.area(), library));
        }
    }
    Ok(best.context("no array width keeps the block within reach of its guard ring")?.1)
}

/// Build the devices of one mirror array on a grid
fn array_rows(
    branches: &[(String, usize)],
    dummy: &Device,
    make: &dyn Fn(usize) -> Device,
    columns: usize,
) -> anyhow::Result<Vec<Vec<Device>>> {
    let counts: Vec<usize> = branches.iter().map(|(_, n)| *n).collect();
    let total: usize = counts.iter().sum();
    let rows = total.div_ceil(columns).max(1);
    let grid = centroid::place(&counts, rows, columns)
        .or_else(|| centroid::place(&counts, rows + 1, columns))
        .context("common-centroid placement failed")?;
    Ok(grid
        .iter()
        .map(|slots| {
            let mut row = vec![dummy.clone()];
            row.extend(slots.iter().map(|slot| match slot {
                Some(branch) => make(*branch),
                None => dummy.clone(),
            }));
            row.push(dummy.clone());
            row
        })
        .collect())
}

/// Place and route the cell with a given number of array columns
pub fn place(design: &Design, rules: &Rules, columns: usize) -> anyhow::Result<Library> {
    let n = design.inputs.len();
    let finger_width = rules.nanometres("finger.width", design.finger.width)?;
    let finger_length = rules.nanometres("finger.length", design.finger.length)?;
    let switch_width = rules.nanometres("switch.width", design.switch.width)?;
    let switch_length = rules.nanometres("switch.length", design.switch.length)?;
    let s = &design.steering;
    let steer_length = rules.nanometres("steering.length", s.length)?;
    let gate_nmos = rules.nanometres("steering.gate_nmos_width", s.gate_nmos_width)?;
    let gate_pmos = rules.nanometres("steering.gate_pmos_width", s.gate_pmos_width)?;
    let pulldown = rules.nanometres("steering.pulldown_width", s.pulldown_width)?;
    let inverter_nmos = rules.nanometres("steering.inverter_nmos_width", s.inverter_nmos_width)?;
    let inverter_pmos = rules.nanometres("steering.inverter_pmos_width", s.inverter_pmos_width)?;
    let input_switch_width = rules.nanometres("input_switch.width", design.input_switch.width)?;
    let input_switch_length = rules.nanometres("input_switch.length", design.input_switch.length)?;
    let c = &design.cascode_steering;
    let cascode_length = rules.nanometres("cascode_steering.length", c.length)?;
    let cascode_nmos = rules.nanometres("cascode_steering.gate_nmos_width", c.gate_nmos_width)?;
    let cascode_pmos = rules.nanometres("cascode_steering.gate_pmos_width", c.gate_pmos_width)?;
    let cascode_pulldown = rules.nanometres("cascode_steering.pulldown_width", c.pulldown_width)?;
    let pullup_width = rules.nanometres("cascode_steering.pullup_width", c.pullup_width)?;
    let pullup_length = rules.nanometres("cascode_steering.pullup_length", c.pullup_length)?;
    let a = &design.amplifier;
    let pair_width = rules.nanometres("amplifier.pair_width", a.pair.width)?;
    let pair_length = rules.nanometres("amplifier.pair_length", a.pair.length)?;
    let load_width = rules.nanometres("amplifier.load_width", a.load.width)?;
    let load_length = rules.nanometres("amplifier.load_length", a.load.length)?;
    let one_contact = 2 * rules.cont.activ_enclosure + rules.cont.size;
    for (what, w) in [
        ("finger.width", finger_width),
        ("switch.width", switch_width),
        ("steering.gate_nmos_width", gate_nmos),
        ("steering.gate_pmos_width", gate_pmos),
        ("steering.pulldown_width", pulldown),
        ("steering.inverter_nmos_width", inverter_nmos),
        ("steering.inverter_pmos_width", inverter_pmos),
        ("input_switch.width", input_switch_width),
        ("cascode_steering.gate_nmos_width", cascode_nmos),
        ("cascode_steering.gate_pmos_width", cascode_pmos),
        ("cascode_steering.pulldown_width", cascode_pulldown),
        ("cascode_steering.pullup_width", pullup_width),
        ("amplifier.pair_width", pair_width),
        ("amplifier.load_width", load_width),
    ] {
        if w < one_contact {
            bail!("{what} is narrower than one contacted strip ({one_contact} nm)");
        }
    }
    for (what, l) in [
        ("finger.length", finger_length),
        ("switch.length", switch_length),
        ("steering.length", steer_length),
        ("input_switch.length", input_switch_length),
        ("cascode_steering.length", cascode_length),
        ("cascode_steering.pullup_length", pullup_length),
        ("amplifier.pair_length", pair_length),
        ("amplifier.load_length", load_length),
    ] {
        if l < rules.gatpoly.width {
            bail!("{what} is shorter than the narrowest gate ({} nm)", rules.gatpoly.width);
        }
    }

    let nmos = |width, length, join| FingerSpec { width, length, polarity: Polarity::N, join };
    let pmos = |width, length| FingerSpec { width, length, polarity: Polarity::P, join: Join::None };
    let pmos_diode = |width, length| FingerSpec { width, length, polarity: Polarity::P, join: Join::Drain };
    let dev = |structure: String, spec, drain: &str, gate: &str, source: &str| Device {
        structure,
        spec,
        source: source.to_string(),
        drain: drain.to_string(),
        gate: gate.to_string(),
    };

    // Build the output array of Q3 and Q4 fingers
    let mut groups = Vec::new();
    let mut rows: Vec<Row> = Vec::new();
    let item = |d: Device| Item { structure: d.structure.clone(), x: 0, device: Some(d), tap_net: None, tap_height: 0 };
    let add_rows = |groups: &mut Vec<Group>, rows: &mut Vec<Row>, kind, items: Vec<Vec<Item>>| {
        let activ_top = items
            .iter()
            .flatten()
            .map(|i| i.device.as_ref().map_or(i.tap_height, |d| d.spec.width))
            .max()
            .unwrap_or(0);
        groups.push(Group { kind, activ_top, frame: None });
        let group = groups.len() - 1;
        for row in items {
            rows.push(Row { group, items: row, base: 0 });
        }
    };
    let items = |devices: Vec<Vec<Device>>| -> Vec<Vec<Item>> {
        devices.into_iter().map(|row| row.into_iter().map(item).collect()).collect()
    };
    let q4: usize = design.inputs.iter().map(|b| b.q4 as usize).sum();
    let q34: Vec<(String, usize)> = std::iter::once(("q4".to_string(), q4))
        .chain(design.outputs.iter().enumerate().map(|(j, b)| (format!("q3_{}", n + j + 1), b.q3 as usize)))
        .collect();
    let unit = nmos(finger_width, finger_length, Join::None);
    let dummy_q34 = dev("pcma_dummy_q34".into(), nmos(finger_width, finger_length, Join::All), VSS, VSS, VSS);
    let make_q34 = |b: usize| {
        if b == 0 {
            dev("pcma_q4".into(), unit, INJCT, REGULATE, COMMON)
        } else {
            let k = n + b;
            dev(format!("pcma_q3_b{k}"), unit, BIAS, &format!("H{k}"), &format!("B{k}"))
        }
    };
    let devices = array_rows(&q34, &dummy_q34, &make_q34, columns)?;
    add_rows(&mut groups, &mut rows, GroupKind::OutputArray, items(devices));

    // Build the switches of each branch
    let mut switches: Vec<Vec<Device>> = vec![Vec::new(); design.inputs.len() + design.outputs.len()];
    for (i, _) in design.inputs.iter().enumerate() {
        let k = i + 1;
        switches[i].push(dev(
            format!("pcma_sw_b{k}"),
            nmos(input_switch_width, input_switch_length, Join::None),
            COMMON,
            &format!("SEL{k}"),
            &format!("D{k}"),
        ));
    }
    for (j, b) in design.outputs.iter().enumerate() {
        let k = n + j + 1;
        for _ in 0..b.q3 {
            switches[n + j].push(dev(
                format!("pcma_sw_b{k}"),
                nmos(switch_width, switch_length, Join::None),
                &format!("X{k}"),
                &format!("SEL{k}"),
                &format!("B{k}"),
            ));
        }
    }

    // Build the input array of Q1 and Q2 fingers
    let q12: Vec<(String, usize)> = design
        .inputs
        .iter()
        .enumerate()
        .map(|(i, b)| (format!("q1_{}", i + 1), b.q1 as usize))
        .chain(design.outputs.iter().enumerate().map(|(j, b)| (format!("q2_{}", n + j + 1), b.q2 as usize)))
        .chain(std::iter::once(("replica".to_string(), 1)))
        .collect();
    let replica = design.inputs.len() + design.outputs.len();
    let dummy_q12 = dev("pcma_dummy_q12".into(), nmos(finger_width, finger_length, Join::All), VSS, VSS, VSS);
    let make_q12 = |b: usize| {
        let k = b + 1;
        if b == replica {
            dev("pcma_replica".into(), unit, MIRROR, GATE, VSS)
        } else if b < n {
            dev(format!("pcma_q1_b{k}"), unit, &format!("D{k}"), &format!("G{k}"), VSS)
        } else {
            let x = format!("X{k}");
            dev(format!("pcma_q2_b{k}"), nmos(finger_width, finger_length, Join::Drain), &x, &x, VSS)
        }
    };
    let q12_rows = array_rows(&q12, &dummy_q12, &make_q12, columns)?;

    // Build the gate steering of each branch, its pMOS in an NWell island with a tap
    let tap_height = inverter_pmos.max(gate_pmos);
    let ntap = || Item { structure: "pcma_ntap".into(), x: 0, device: None, tap_net: Some(VDD.into()), tap_height };
    let mut units: Vec<Vec<Item>> = Vec::new();
    for k in 1..=design.inputs.len() + design.outputs.len() {
        let sel = format!("SEL{k}");
        let selb = format!("SELB{k}");
        let target = if k <= n { format!("G{k}") } else { format!("X{k}") };
        let steering = vec![
            item(dev(format!("pcma_inv_n_b{k}"), nmos(inverter_nmos, steer_length, Join::None), &selb, &sel, VSS)),
            item(dev(format!("pcma_pd_b{k}"), nmos(pulldown, steer_length, Join::None), &target, &selb, VSS)),
            item(dev(format!("pcma_tg_n_b{k}"), nmos(gate_nmos, steer_length, Join::None), &target, &sel, GATE)),
            item(dev(format!("pcma_tg_p_b{k}"), pmos(gate_pmos, steer_length), &target, &selb, GATE)),
            item(dev(format!("pcma_inv_p_b{k}"), pmos(inverter_pmos, steer_length), &selb, &sel, VDD)),
            ntap(),
        ];
        units.push(steering);
        if k > n {
            let cascode = format!("H{k}");
            let source = format!("B{k}");
            units.push(vec![
                item(dev(format!("pcma_cg_n_b{k}"), nmos(cascode_nmos, cascode_length, Join::None), &cascode, &sel, INJCT)),
                item(dev(format!("pcma_cpd_b{k}"), nmos(cascode_pulldown, cascode_length, Join::None), &cascode, &selb, VSS)),
                item(dev(format!("pcma_cg_p_b{k}"), pmos(cascode_pmos, cascode_length), &cascode, &selb, INJCT)),
                item(dev(format!("pcma_pu_b{k}"), pmos(pullup_width, pullup_length), &source, &sel, VDD)),
                ntap(),
            ]);
        }
        for d in switches[k - 1].drain(..) {
            units.push(vec![item(d)]);
        }
    }

    // Build the drain amplifier in the same rows, a tap amid every four pMOS fingers
    let pair = pmos(pair_width, pair_length);
    units.push(vec![
        item(dev("pcma_load".into(), nmos(load_width, load_length, Join::Drain), LOAD, LOAD, VSS)),
        item(dev("pcma_load_out".into(), nmos(load_width, load_length, Join::None), REGULATE, LOAD, VSS)),
    ]);
    let fingers = design.amplifier.pair_fingers as usize;
    let mut pmos_fingers: Vec<Device> = Vec::new();
    pmos_fingers.extend((0..fingers).map(|_| dev("pcma_mirror".into(), pmos_diode(pair_width, pair_length), MIRROR, MIRROR, VDD)));
    pmos_fingers.extend((0..2 * fingers).map(|_| dev("pcma_tail".into(), pair, TAIL, MIRROR, VDD)));
    // Interleave the pair as gate, common, common, gate for a common centroid
    for index in 0..fingers {
        let gate = dev("pcma_pair_gate".into(), pair, LOAD, GATE, TAIL);
        let common = dev("pcma_pair_common".into(), pair, REGULATE, COMMON, TAIL);
        let (first, second) = if index % 2 == 0 { (gate, common) } else { (common, gate) };
        pmos_fingers.push(first);
        pmos_fingers.push(second);
    }
    for chunk in pmos_fingers.chunks(4) {
        let half = chunk.len().div_ceil(2);
        let mut unit: Vec<Item> = chunk[..half].iter().cloned().map(item).collect();
        unit.push(ntap());
        unit.extend(chunk[half..].iter().cloned().map(item));
        units.push(unit);
    }

    // Place devices along x
    let pitch = track_pitch(rules);
    let width = track_width(rules);
    let left_shield = width / 2;
    let spine = left_shield + pitch;
    let right_shield = spine + pitch;
    let x0 = right_shield + width / 2 + rules.metal.space + rules.via1.size / 2 + rules.metal.via_endcap;
    let x0 = x0 - x0.rem_euclid(rules.grid);
    let lay_row = |row: &mut Row| {
        let mut x = x0;
        let mut previous: Option<&Item> = None;
        for item in row.items.iter_mut() {
            if let Some(p) = previous {
                x += item_gap(rules, p, item);
            }
            item.x = x;
            x += item.width(rules);
            previous = Some(item);
        }
    };
    for row in rows.iter_mut() {
        lay_row(row);
    }
    let array_right = rows.iter().map(|r| row_right(rules, r)).max().unwrap_or(x0);

    // Wrap switches, steering and amplifier into rows no wider than the array
    let mut mixed: Vec<Vec<Item>> = vec![Vec::new()];
    for unit in units {
        let mut trial = Row { group: 0, items: mixed.last().cloned().unwrap_or_default(), base: 0 };
        trial.items.extend(unit.iter().cloned());
        lay_row(&mut trial);
        let current = mixed.last_mut().expect("row");
        if row_right(rules, &trial) > array_right && !current.is_empty() {
            mixed.push(unit);
        } else {
            current.extend(unit);
        }
    }
    add_rows(&mut groups, &mut rows, GroupKind::Switches, mixed);
    add_rows(&mut groups, &mut rows, GroupKind::InputArray, items(q12_rows));
    for row in rows.iter_mut() {
        lay_row(row);
    }

    // Collect terminals of every row
    let terminals: Vec<Vec<Terminal>> = rows.iter().map(|row| row_terminals(rules, row)).collect();
    let bias_rows: BTreeSet<usize> = terminals
        .iter()
        .enumerate()
        .filter(|(_, ts)| ts.iter().any(|t| t.net == BIAS))
        .map(|(r, _)| r)
        .collect();
    let output_rows: Vec<usize> =
        (0..rows.len()).filter(|&r| groups[rows[r].group].kind == GroupKind::OutputArray).collect();
    let last_output_row = *output_rows.last().context("no output array row")?;

    // Gather segments per row, band and net
    let mut segments: Vec<Segment> = Vec::new();
    for (r, ts) in terminals.iter().enumerate() {
        let mut map: BTreeMap<(Band, String), Vec<i64>> = BTreeMap::new();
        let gate_nets: BTreeSet<&str> =
            ts.iter().filter(|t| t.reach == Reach::Gate).map(|t| t.net.as_str()).collect();
        for t in ts {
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

    // Decide which nets need a bus and where it reaches
    let port_list = ports(design);
    let mut nets: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (k, seg) in segments.iter().enumerate() {
        nets.entry(seg.net.clone()).or_default().push(k);
    }
    let last_row = rows.len() - 1;
    let mut buses: Vec<Bus> = Vec::new();
    for (net, ks) in &nets {
        if net == VSS || net == BIAS {
            continue;
        }
        let is_port = port_list.contains(net);
        if ks.len() < 2 {
            continue;
        }
        let first_row = ks.iter().map(|&k| segments[k].row).min().unwrap_or(0);
        let last = ks.iter().map(|&k| segments[k].row).max().unwrap_or(0);
        let to_bottom = is_port && first_row <= last_row - last;
        buses.push(Bus { net: net.clone(), x: 0, first_row, last_row: last, to_top: is_port && !to_bottom, to_bottom });
    }

    // Assign bus slots, output array nets in the channel first
    let channel = array_right + rules.metal.wide_space + width / 2;
    let channel = channel + (rules.grid - channel.rem_euclid(rules.grid)) % rules.grid;
    let touches_output = |b: &Bus| b.first_row <= last_output_row || b.to_bottom;
    let channel_count = buses.iter().filter(|b| touches_output(b)).count() as i64;
    let device_right = rows.iter().map(|r| row_right(rules, r)).max().unwrap_or(x0);
    let slot_right = (channel + (channel_count - 1).max(0) * pitch).max(device_right - width);
    let slot_left = left_shield;
    // Prefer the x that adds the least track length over all segments of a net
    let median = |net: &str| -> i64 {
        let spans: Vec<(i64, i64)> = nets[net]
            .iter()
            .filter_map(|&k| Some((*segments[k].vias.first()?, *segments[k].vias.last()?)))
            .collect();
        let cost = |x: i64| -> i64 { spans.iter().map(|&(a, b)| (a - x).max(0) + (x - b).max(0)).sum() };
        spans
            .iter()
            .flat_map(|&(a, b)| [a, b])
            .min_by_key(|&x| (cost(x), x))
            .unwrap_or(channel)
    };
    let mut order: Vec<usize> = (0..buses.len()).collect();
    order.sort_by_key(|&b| (!touches_output(&buses[b]), buses[b].first_row, buses[b].net.clone()));
    let mut taken: BTreeMap<i64, Vec<(i64, i64)>> = BTreeMap::new();
    let span_of = |b: &Bus| -> (i64, i64) {
        let low = if b.to_bottom { i64::MIN / 4 } else { b.first_row as i64 };
        let high = if b.to_top { i64::MAX / 4 } else { b.last_row as i64 };
        (low, high)
    };
    for &b in &order {
        let (low, high) = span_of(&buses[b]);
        let (min_slot, want) = if touches_output(&buses[b]) {
            (0, 0)
        } else {
            let lowest = -((channel - slot_left) / pitch);
            let want = (median(&buses[b].net) - channel).div_euclid(pitch);
            (lowest, want)
        };
        let max_slot = (slot_right - channel).div_euclid(pitch);
        let mut chosen = None;
        for distance in 0..=(max_slot - min_slot + 1) {
            for slot in [want + distance, want - distance] {
                if slot < min_slot || slot > max_slot || chosen.is_some() {
                    continue;
                }
                let free = taken
                    .get(&slot)
                    .is_none_or(|spans| spans.iter().all(|&(l, h)| high + 2 <= l || h + 2 <= low));
                if free {
                    chosen = Some(slot);
                }
            }
            if chosen.is_some() {
                break;
            }
        }
        let slot = chosen.with_context(|| format!("no room for the bus of {}", buses[b].net))?;
        taken.entry(slot).or_default().push((low, high));
        buses[b].x = channel + slot * pitch;
    }
    let bus_x: BTreeMap<String, i64> = buses.iter().map(|b| (b.net.clone(), b.x)).collect();

    // Find the inner edge of the guard ring in x
    let clearances = ring_clearances(rules);
    let mut inner_left = slot_left - width / 2;
    let mut inner_right = bus_x.values().map(|x| x + width / 2).max().unwrap_or(0).max(slot_right + width / 2);
    for row in rows.iter() {
        let (left, right) = row_extent_x(rules, row, &clearances);
        inner_left = inner_left.min(left);
        inner_right = inner_right.max(right);
    }
    inner_left -= inner_left.rem_euclid(rules.grid);
    inner_right += (rules.grid - inner_right.rem_euclid(rules.grid)) % rules.grid;
    let ring_width = ring_width(rules);
    let ring_left_via = inner_left - ring_width / 2;
    let ring_right_via = inner_right + ring_width / 2;
    let outer_right = inner_right + ring_width + rules.psd.pwell_activ_enclosure;

    // Stretch every segment over its vias, bus and ends
    let via_reach = rules.via1.size / 2 + rules.metal.via_endcap;
    let min_length = ceil_div(rules.metal.area, width);
    let top_bias = bias_rows.iter().max().copied();
    let mut shields: Vec<Segment> = Vec::new();
    for seg in segments.iter_mut() {
        let mut xs = seg.vias.clone();
        if let Some(&x) = bus_x.get(&seg.net) {
            xs.push(x);
            seg.bus = Some(x);
        }
        let in_output = groups[rows[seg.row].group].kind == GroupKind::OutputArray;
        if seg.net == VSS {
            xs.push(if in_output { ring_right_via } else { ring_left_via });
            if bias_rows.contains(&seg.row) {
                xs.push(right_shield);
            }
        }
        if seg.net == BIAS {
            xs.push(spine);
        }
        if port_list.contains(&seg.net) && seg.net != VSS && seg.net != BIAS && !bus_x.contains_key(&seg.net) {
            xs.push(outer_right - via_reach);
        }
        let low = xs.iter().min().copied().unwrap_or(0) - via_reach;
        let high = xs.iter().max().copied().unwrap_or(0) + via_reach;
        let grow = ((min_length - (high - low)).max(0) + 2 * rules.grid - 1) / (2 * rules.grid) * rules.grid;
        seg.low = low - grow;
        seg.high = high + grow;

        // End BIAS on the spine and its shields on the right shield
        if seg.net == BIAS {
            seg.low = spine - width / 2;
        }
        if seg.net == VSS && bias_rows.contains(&seg.row) {
            seg.low = right_shield - width / 2;
        }
    }
    for &r in &bias_rows {
        let base = segments.iter().find(|s| s.row == r && s.net == VSS && s.band == Band::SourceDrain).cloned();
        if let Some(mut shield) = base {
            shield.vias.clear();
            shield.track = 2;
            if Some(r) == top_bias {
                shield.low = left_shield - width / 2;
            }
            shields.push(shield);
        }
    }

    // Pack segments onto tracks, BIAS and its shields first
    let mut counts: BTreeMap<(usize, Band), usize> = BTreeMap::new();
    let mut by_row: BTreeMap<(usize, Band), Vec<usize>> = BTreeMap::new();
    for (k, seg) in segments.iter().enumerate() {
        by_row.entry((seg.row, seg.band)).or_default().push(k);
    }
    for ((r, band), ks) in by_row {
        let mut ends: Vec<i64> = Vec::new();
        let reserved = band == Band::SourceDrain && bias_rows.contains(&r);
        if reserved {
            ends = vec![i64::MAX; 3];
        }
        let mut ks = ks;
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
    segments.extend(shields);

    // Give each group its frame
    for (g, group) in groups.iter_mut().enumerate() {
        let members: Vec<usize> = (0..rows.len()).filter(|&r| rows[r].group == g).collect();
        let sd = members.iter().map(|&r| counts.get(&(r, Band::SourceDrain)).copied().unwrap_or(0)).max().unwrap_or(0);
        let gate = members.iter().map(|&r| counts.get(&(r, Band::Gate)).copied().unwrap_or(0)).max().unwrap_or(0);
        group.frame = Some(Frame::new(rules, group.activ_top, sd, gate));
    }

    // Stack the rows
    let mut base = 0;
    for r in 0..rows.len() {
        if r > 0 {
            base += row_step(rules, &groups[rows[r - 1].group], &groups[rows[r].group], &rows[r - 1], &rows[r]);
        }
        rows[r].base = base;
    }
    let track_y = |seg: &Segment| -> i64 {
        let frame = groups[rows[seg.row].group].frame.as_ref().expect("frame");
        let tracks = match seg.band {
            Band::SourceDrain => &frame.sd_tracks,
            Band::Gate => &frame.gate_tracks,
        };
        rows[seg.row].base + tracks[seg.track]
    };

    // Find the inner edge of the guard ring in y
    let mut inner_bottom = i64::MAX;
    let mut inner_top = i64::MIN;
    for row in rows.iter() {
        let group = &groups[row.group];
        let frame = group.frame.as_ref().expect("frame");
        let mut bottom = row.base - rules.gatpoly.endcap - clearances.gatpoly;
        bottom = bottom.min(row.base - clearances.activ);
        let mut top = row.base + frame.poly_top(rules) + clearances.gatpoly;
        top = top.max(row.base + frame.metal1_top(rules) + clearances.metal1);
        top = top.max(row.base + frame.activ_top + clearances.activ);
        if row.items.iter().any(|i| i.is_nwell()) {
            bottom = bottom.min(row.base - rules.nwell.pactiv_enclosure - clearances.nwell);
            top = top.max(row.base + nwell_top(rules, row) + clearances.nwell);
        }

        // Keep the pSD of the pMOS one pSD space from the ring's pSD
        let psd_reach = rules.psd.pfet_gate_enclosure + rules.psd.space + rules.psd.pwell_activ_enclosure;
        let pmos_top = row.items.iter().filter(|i| i.is_pmos()).filter_map(|i| i.device.as_ref().map(|d| d.spec.width)).max();
        if let Some(height) = pmos_top {
            bottom = bottom.min(row.base - psd_reach);
            top = top.max(row.base + height + psd_reach);
        }
        inner_bottom = inner_bottom.min(bottom);
        inner_top = inner_top.max(top);
    }
    for seg in &segments {
        let y = track_y(seg);
        inner_bottom = inner_bottom.min(y - width / 2 - rules.metal.space);
        inner_top = inner_top.max(y + width / 2 + rules.metal.space);
    }
    inner_bottom -= inner_bottom.rem_euclid(rules.grid);
    inner_top += (rules.grid - inner_top.rem_euclid(rules.grid)) % rules.grid;
    let ring = Rect::new(inner_left - ring_width, inner_bottom - ring_width, inner_right + ring_width, inner_top + ring_width);
    let outer = ring.grown(rules.psd.pwell_activ_enclosure);

    // Draw the structures of every finger kind
    let mut library = Library { structures: Vec::new() };
    let mut drawn: BTreeSet<String> = BTreeSet::new();
    for row in &rows {
        let frame = groups[row.group].frame.as_ref().expect("frame");
        for item in &row.items {
            if !drawn.insert(item.structure.clone()) {
                continue;
            }
            let structure = match &item.device {
                Some(d) => device::finger(rules, &d.structure, &d.spec, frame),
                None => device::tap(rules, &item.structure, item.tap_height, frame),
            };
            library.structures.push(structure);
        }
    }
    library.structures.push(guard_ring(rules, &ring, ring_width));
    let mut top = Structure::new(CELL);
    top.instances.push(Instance { structure: "pcma_guard".into(), x: 0, y: 0 });
    for row in &rows {
        for item in &row.items {
            top.instances.push(Instance { structure: item.structure.clone(), x: item.x, y: row.base });
        }
    }

    // Draw NWell and pSD over each island of pMOS and taps
    for row in &rows {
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

    // Draw tracks, vias and gate columns
    let via1 = rules.via1.size;
    let via2 = rules.via2.size;
    for seg in &segments {
        let y = track_y(seg);
        top.rect(Layer::Metal2, Rect::new(seg.low, y - width / 2, seg.high, y - width / 2 + width));
        for &x in &seg.vias {
            top.rect(Layer::Via1, Rect::centred(x, y, via1, via1));
            if seg.band == Band::Gate {
                let frame = groups[rows[seg.row].group].frame.as_ref().expect("frame");
                let column = gate_column_width(rules);
                let bottom = rows[seg.row].base + frame.pad_bottom(rules);
                let top_y = y + via1 / 2 + rules.via1.metal1_endcap;
                top.rect(Layer::Metal1, Rect::new(x - column / 2, bottom, x - column / 2 + column, top_y));
            }
        }
        if let Some(x) = seg.bus {
            top.rect(Layer::Via2, Rect::centred(x, y, via2, via2));
        }
        let in_output = groups[rows[seg.row].group].kind == GroupKind::OutputArray;
        if seg.net == VSS {
            let x = if in_output { ring_right_via } else { ring_left_via };
            top.rect(Layer::Via1, Rect::centred(x, y, via1, via1));
        }
    }

    // Draw buses
    let bus_reach = via2 / 2 + rules.via2.metal_endcap;
    let mut pins: Vec<Pin> = Vec::new();
    let mut bus_lines: BTreeMap<String, BusLine> = BTreeMap::new();
    for bus in &buses {
        let ys: Vec<i64> = segments.iter().filter(|s| s.net == bus.net).map(&track_y).collect();
        let mut low = ys.iter().min().copied().unwrap_or(0) - bus_reach;
        let mut high = ys.iter().max().copied().unwrap_or(0) + bus_reach;
        if bus.to_top {
            high = outer.y1;
            pins.push(Pin { net: bus.net.clone(), layer: Layer::Metal3, rect: Rect::new(bus.x - width / 2, inner_top, bus.x - width / 2 + width, outer.y1) });
        }
        if bus.to_bottom {
            low = outer.y0;
            pins.push(Pin { net: bus.net.clone(), layer: Layer::Metal3, rect: Rect::new(bus.x - width / 2, outer.y0, bus.x - width / 2 + width, inner_bottom) });
        }
        let rect = Rect::new(bus.x - width / 2, low, bus.x - width / 2 + width, high).with_area(rules.metal.area, rules.grid);
        top.rect(Layer::Metal3, rect);
        bus_lines.insert(bus.net.clone(), BusLine { x: bus.x, low: rect.y0, high: rect.y1, vias: ys });
    }

    // Draw the Miller capacitor over the array
    let miller = miller(rules, design, &bus_lines, &outer)?;
    library.structures.push(miller.structure);
    top.instances.push(Instance { structure: "pcma_miller".into(), x: miller.x, y: miller.y });
    for shape in miller.shapes {
        top.rect(shape.layer, shape.rect);
    }

    // Bring single-track ports to the right edge
    for seg in &segments {
        if port_list.contains(&seg.net) && seg.net != VSS && seg.net != BIAS && seg.bus.is_none() {
            let y = track_y(seg);
            pins.push(Pin { net: seg.net.clone(), layer: Layer::Metal2, rect: Rect::new(inner_right, y - width / 2, outer.x1, y - width / 2 + width) });
        }
    }

    // Draw the BIAS spine between its shields under a VSS plate
    if let Some(top_row) = top_bias {
        let y_of = |r: usize, track: usize| {
            let frame = groups[rows[r].group].frame.as_ref().expect("frame");
            rows[r].base + frame.sd_tracks[track]
        };
        let spine_top = y_of(top_row, 1) + width / 2;
        let cap_top = y_of(top_row, 2) + width / 2;
        let line = |x: i64, y0: i64, y1: i64| Rect::new(x - width / 2, y0, x - width / 2 + width, y1);
        top.rect(Layer::Metal2, line(spine, outer.y0, spine_top));
        top.rect(Layer::Metal2, line(left_shield, outer.y0, cap_top));
        pins.push(Pin { net: BIAS.into(), layer: Layer::Metal2, rect: line(spine, outer.y0, inner_bottom) });
        let mut below = outer.y0;
        for &r in &bias_rows {
            top.rect(Layer::Metal2, line(right_shield, below, y_of(r, 0) + width / 2));
            below = y_of(r, 2) - width / 2;
        }
        for x in [left_shield, right_shield] {
            top.rect(Layer::Via1, Rect::centred(x, ring.y0 + ring_width / 2, via1, via1));
        }
        let plate_left = left_shield - width / 2;
        let plate_right = right_shield + width / 2;
        top.rect(Layer::Metal3, Rect::new(plate_left, outer.y0, plate_right, cap_top));
        for &r in &bias_rows {
            let bias_end = segments
                .iter()
                .filter(|s| s.row == r && s.net == BIAS)
                .map(|s| s.high)
                .max()
                .unwrap_or(plate_right);
            let plate = Rect::new(plate_left, y_of(r, 0) - width / 2, bias_end, y_of(r, 2) + width / 2);
            top.rect(Layer::Metal3, plate);
            top.rect(Layer::Via2, Rect::centred(left_shield, y_of(r, 1), via2, via2));
            for track in [0, 2] {
                for x in [right_shield + pitch, bias_end - bus_reach] {
                    top.rect(Layer::Via2, Rect::centred(x, y_of(r, track), via2, via2));
                }
            }
        }
    }

    // Label VSS on the guard ring
    let vss_pin = Rect::new(ring.x0, ring.y0, ring.x0 + 4 * ring_width, ring.y0 + ring_width);
    pins.push(Pin { net: VSS.into(), layer: Layer::Metal1, rect: vss_pin });
    for port in &port_list {
        if !pins.iter().any(|p| &p.net == port) {
            bail!("port {port} has no pin");
        }
    }
    top.pins = pins;

    // Move the lower left corner to the origin
    let (dx, dy) = (-outer.x0, -outer.y0);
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
    library.structures.push(top);
    Ok(library)
}

/// Drawn Metal3 line of a bus and the heights of its Via2
struct BusLine {
    x: i64,
    low: i64,
    high: i64,
    vias: Vec<i64>,
}

/// Placed Miller capacitor and the straps and stacks that join it to its buses
struct Miller {
    structure: Structure,
    x: i64,
    y: i64,
    shapes: Vec<Shape>,
}

/// Place the Miller capacitor left of the INJCT and REGULATE buses, its straps on free heights
fn miller(rules: &Rules, design: &Design, buses: &BTreeMap<String, BusLine>, outer: &Rect) -> anyhow::Result<Miller> {
    let width = rules.nanometres("miller.width", design.miller.width)?;
    let length = rules.nanometres("miller.length", design.miller.length)?;
    let drawn = capacitor::capacitor(rules, "pcma_miller", width, length)?;
    let straps = capacitor::strap_rules(rules);
    let injct = buses.get(INJCT).context("INJCT has no bus for the Miller capacitor")?;
    let regulate = buses.get(REGULATE).context("REGULATE has no bus for the Miller capacitor")?;

    // Put the bottom plate one pad and one space left of the nearer bus, centred in y
    let pad = capacitor::metal5_pad_size(rules, true);
    let right = injct.x.min(regulate.x) - pad / 2 - straps.pad_plate_space - rules.grid;
    let dx = snap_down(right - drawn.bottom_plate.x1, rules.grid);
    let dy = snap_down((outer.y0 + outer.y1) / 2 - (drawn.bottom_plate.y0 + drawn.bottom_plate.y1) / 2, rules.grid);
    let bottom_plate = drawn.bottom_plate.shifted(dx, dy);
    let top_plate = drawn.top_plate.shifted(dx, dy);

    // Find a height on a bus away from its Via2 and inside a plate
    let via = rules.upper_via.size;
    let clear = via / 2 + rules.via2.size / 2 + rules.upper_via.space;
    let endcap = via / 2 + rules.upper_via.metal_endcap;
    let fits = |line: &BusLine, y: i64| {
        y - endcap >= line.low && y + endcap <= line.high && line.vias.iter().all(|&v| (v - y).abs() >= clear)
    };
    let heights = |low: i64, high: i64| (0..).map(move |k| low + k * rules.grid).take_while(move |&y| y <= high);
    let strap_half = straps.topmetal1_width / 2;
    let regulate_y = heights(top_plate.y0 + strap_half, top_plate.y1 - strap_half)
        .find(|&y| fits(regulate, y))
        .context("no height on the REGULATE bus beside the Miller capacitor's top plate")?;
    // Keep the INJCT strap clear of the Metal5 pad of the REGULATE stack
    let apart = straps.metal5_width / 2 + straps.metal5_space + pad / 2;
    let metal5_half = straps.metal5_width / 2;
    let injct_y = heights(bottom_plate.y0 + metal5_half, bottom_plate.y1 - metal5_half)
        .find(|&y| (y - regulate_y).abs() >= apart && fits(injct, y))
        .context("no height on the INJCT bus beside the Miller capacitor's bottom plate")?;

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

/// Spaces from the guard ring Activ to what it surrounds
struct Clearances {
    activ: i64,
    gatpoly: i64,
    nwell: i64,
    metal1: i64,
}

fn ring_clearances(rules: &Rules) -> Clearances {
    let psd = rules.psd.pwell_activ_enclosure;
    Clearances {
        activ: rules.activ.space.max(rules.psd.nactiv_space + psd).max(rules.psd.nfet_gate_space + psd),
        gatpoly: rules.gatpoly.activ_space,
        nwell: rules.nwell.substrate_tie_space,
        metal1: rules.metal1.wide_space,
    }
}

/// Width of the guard ring
fn ring_width(rules: &Rules) -> i64 {
    (rules.cont.size + 2 * rules.cont.activ_enclosure)
        .max(rules.via1.size + 2 * rules.metal.via_endcap)
        .max(rules.via1.size + 2 * rules.via1.metal1_enclosure)
}

/// Inner ring edges in x that a row asks for
fn row_extent_x(rules: &Rules, row: &Row, c: &Clearances) -> (i64, i64) {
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
fn row_step(rules: &Rules, below: &Group, above: &Group, below_row: &Row, above_row: &Row) -> i64 {
    let above_wells = above_row.items.iter().any(|i| i.is_nwell());
    let below_wells = below_row.items.iter().any(|i| i.is_nwell());
    let below_well_top = nwell_top(rules, below_row);
    let a = below.frame.as_ref().expect("frame");
    let b = above.frame.as_ref().expect("frame");
    let width = track_width(rules);
    let mut step = a.poly_top(rules) + rules.gatpoly.space + rules.gatpoly.endcap;
    step = step.max(a.poly_top(rules) + rules.gatpoly.activ_space);
    step = step.max(a.metal1_top(rules) + rules.metal1.space - b.strip_bottom);
    step = step.max(a.top_track() + width / 2 + rules.metal.space + width / 2 - b.sd_tracks[0]);
    step = step.max(a.activ_top + rules.activ.space);
    // Keep NWell islands and their pSD clear of the nMOS of the other row
    let well_margin = (rules.nwell.nactiv_space + rules.nwell.pactiv_enclosure)
        .max(rules.psd.nfet_gate_space + rules.psd.pfet_gate_enclosure);
    if above_wells {
        step = step.max(a.activ_top + well_margin);
    }
    if below_wells {
        step = step.max(below_well_top + rules.nwell.nactiv_space);
    }
    step + (rules.grid - step.rem_euclid(rules.grid)) % rules.grid
}

/// Draw the contacted p+ guard ring inside an outline
fn guard_ring(rules: &Rules, outer: &Rect, ring_width: i64) -> Structure {
    let mut ring = Structure::new("pcma_guard");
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
    let inset = rules.cont.activ_enclosure;
    let mut place = |x0: i64, y0: i64, x1: i64, y1: i64, along_x: bool| {
        let length = if along_x { x1 - x0 } else { y1 - y0 };
        let count = (length - cont.size) / pitch + 1;
        for k in 0..count {
            let (x, y) = if along_x { (x0 + k * pitch, y0) } else { (x0, y0 + k * pitch) };
            ring.rect(Layer::Cont, Rect::new(x, y, x + cont.size, y + cont.size));
        }
    };
    place(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, outer.y0 + inset, true);
    place(outer.x0 + inset, outer.y1 - inset - cont.size, outer.x1 - inset, outer.y1 - inset, true);
    let low = outer.y0 + inset + pitch;
    let high = outer.y1 - inset - pitch;
    place(outer.x0 + inset, low, outer.x0 + inset, high, false);
    place(outer.x1 - inset - cont.size, low, outer.x1 - inset, high, false);
    ring
}
