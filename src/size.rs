//! Sizer

use std::collections::HashMap;
use std::path::Path;

use anyhow::Context;

use crate::currents::{interpolate, Curve, Currents, Half, Role, COMBINATIONS};
use crate::design::{Design, InputBranch, OutputBranch, State};

pub mod cover;
pub mod read;
pub mod run;
pub mod search;

use read::{number, rows, Table};

/// Injection range of the gain rows, in A
pub const GAIN_LOW_A: f64 = 200e-9;
pub const GAIN_HIGH_A: f64 = 5e-6;

/// Gain error of the mirror that a window keeps on both sides inside the gain range
pub const MIRROR_ERROR: f64 = 0.05;

/// Gain sigma that each used state may have, in percent
pub const SIGMA_LIMIT_PCT: f64 = 1.2;

/// Area budget of the pcma, in um2
pub const AREA_BUDGET_UM2: f64 = 3300.0;

/// Most fingers of Q1 or Q2 in one branch that the search tries
pub const BRANCH_FINGERS_MAX: u32 = 40;

/// Comparator offset that the windows keep on both sides, the specification's offset limit, in V
pub const COMPARATOR_OFFSET_V: f64 = 0.010;

/// Header of a per-finger table of the finger study
const TABLE_HEADER: &str = "corner,state,vdd_v,current_a,sink_a,injct_v";

/// States of the per-finger table, with 8 unselected fingers on either side and with none
const TABLE_STATE: &str = "A/A";
const TABLE_STATE_ALL: &str = "AB/AB";

/// Limit of the finger range that the sizer takes from ranges.csv, in percent
const RANGE_LIMIT_PCT: f64 = 5.0;

/// Current per input finger, sink per output finger and INJCT of one table row
type Point = (f64, f64, f64);

/// Mirror of one corner per unit finger, in increasing current per input finger
#[derive(Debug, Clone, PartialEq)]
pub struct PerFinger {
    pub currents: Vec<f64>,
    /// Sink per output finger with 8 unselected output fingers beside 4 selected ones
    pub sinks: Vec<f64>,
    /// Sink per output finger with every finger selected
    pub selected_sinks: Vec<f64>,
    /// INJCT with 8 unselected input fingers beside 4 selected ones
    pub inputs: Vec<f64>,
    /// INJCT with every finger selected
    pub selected_inputs: Vec<f64>,
}

impl PerFinger {
    /// Table of one kind of finger whose sink and INJCT do not depend on the unselected fingers
    pub fn plain(currents: Vec<f64>, sinks: Vec<f64>, inputs: Vec<f64>) -> PerFinger {
        PerFinger {
            selected_sinks: sinks.clone(),
            selected_inputs: inputs.clone(),
            currents,
            sinks,
            inputs,
        }
    }

    /// Least and greatest sink per output finger at a current per input finger, none outside the table
    ///
    /// The state with every finger selected has no unselected neighbour to leak
    /// into BIAS, so the two states bound a real state's sink.
    pub fn sink(&self, per_finger: f64) -> Option<(f64, f64)> {
        let with_neighbours = interpolate(&self.currents, &self.sinks, per_finger)?;
        let selected = interpolate(&self.currents, &self.selected_sinks, per_finger)?;
        Some((selected.min(with_neighbours), selected.max(with_neighbours)))
    }
}

/// Mismatch constant of one sampled corner against current per finger
#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub corner: String,
    pub temperature: f64,
    /// A band edge, whose constant serves the error there and not the sigma bound
    pub edge: bool,
    /// Current per finger in A and c in %2 um2, in increasing current
    pub points: Vec<(f64, f64)>,
}

impl Spread {
    /// Mismatch constant at a current per finger, the nearest end outside the samples, in %2 um2
    pub fn constant(&self, per_finger: f64) -> f64 {
        let (currents, constants): (Vec<f64>, Vec<f64>) = self.points.iter().copied().unzip();
        let clamped = per_finger.clamp(currents[0], currents[currents.len() - 1]);
        interpolate(&currents, &constants, clamped).unwrap_or(constants[0])
    }
}

/// Unit finger as the finger study measured it
#[derive(Debug, Clone, PartialEq)]
pub struct Finger {
    pub name: String,
    pub width: f64,
    pub length: f64,
    /// Fingers of Q3 for each of Q2, and of Q4 for each of Q1
    pub ratio: f64,
    /// Range of current per finger within the specification's gain error, in A
    pub low: f64,
    pub high: f64,
    /// Mismatch constant of each sampled corner
    pub spreads: Vec<Spread>,
    /// Per-finger table of each corner
    pub corners: HashMap<String, PerFinger>,
}

impl Finger {
    /// Read a per-finger table and the ranges.csv and mismatch.csv beside it
    pub fn load(table: &Path, design: &Design) -> anyhow::Result<Finger> {
        let name = table
            .file_stem()
            .map(|stem| stem.to_string_lossy().into_owned())
            .unwrap_or_default();
        let folder = table.parent().unwrap_or(Path::new("."));

        // Read the range and the finger size
        let ranges = Table::read(&folder.join("ranges.csv"), None)?;
        let mut range = None;
        for (line, fields) in rows(&ranges, 22)? {
            if fields[0] == name && number(&ranges, line, fields[5])? == RANGE_LIMIT_PCT {
                if range.is_some() {
                    anyhow::bail!("{} line {line}: a second row of candidate {name} at {RANGE_LIMIT_PCT} %", ranges.path);
                }
                if fields[6].is_empty() || fields[7].is_empty() {
                    anyhow::bail!("{} line {line}: candidate {name} has no range within {RANGE_LIMIT_PCT} %", ranges.path);
                }
                let (low, high) = (number(&ranges, line, fields[6])?, number(&ranges, line, fields[7])?);
                if low <= 0.0 || high <= low {
                    anyhow::bail!("{} line {line}: range {low} A to {high} A must rise from above 0 A", ranges.path);
                }
                range = Some((
                    number(&ranges, line, fields[2])?,
                    number(&ranges, line, fields[3])?,
                    number(&ranges, line, fields[4])?,
                    low,
                    high,
                ));
            }
        }
        let (width, length, ratio, low, high) =
            range.with_context(|| format!("{} has no row of candidate {name} at {RANGE_LIMIT_PCT} %", ranges.path))?;
        if (width - design.finger.width).abs() > 1e-9 || (length - design.finger.length).abs() > 1e-9 {
            anyhow::bail!(
                "candidate {name} is a {width} um / {length} um finger, but the design's finger is {} um / {} um",
                design.finger.width,
                design.finger.length
            );
        }

        // Read the mismatch constant of every sampled corner
        let mismatch = Table::read(&folder.join("mismatch.csv"), Some(crate::finger::MISMATCH_HEADER))?;
        let mut spreads: Vec<Spread> = Vec::new();
        let mut seen: HashMap<(String, u64), usize> = HashMap::new();
        for (line, fields) in rows(&mismatch, 9)? {
            if fields[0] != name {
                continue;
            }
            let corner = fields[1];
            let place = design
                .corner(corner)
                .with_context(|| format!("{} line {line}: corner `{corner}` is not in design {}", mismatch.path, design.name))?;
            let (temperature, edge) = (place.temperature, place.centre.is_some());
            let current = number(&mismatch, line, fields[2])?;
            if let Some(first) = seen.insert((corner.to_string(), current.to_bits()), line) {
                anyhow::bail!("{} line {line}: duplicate of line {first}, corner {corner} at {current:e} A", mismatch.path);
            }
            let constant = number(&mismatch, line, fields[8])?;
            if constant < 0.0 {
                anyhow::bail!("{} line {line}: mismatch constant {constant} is negative", mismatch.path);
            }
            if let Some(other) = spreads.iter().find(|spread| spread.corner != corner && spread.temperature == temperature) {
                anyhow::bail!(
                    "{} line {line}: corner {corner} is a second sampled corner at {temperature} C beside {}, so the sizer could not tell which to take",
                    mismatch.path,
                    other.corner
                );
            }
            match spreads.iter_mut().find(|spread| spread.corner == corner) {
                Some(spread) => spread.points.push((current, constant)),
                None => spreads.push(Spread { corner: corner.to_string(), temperature, edge, points: vec![(current, constant)] }),
            }
        }
        if spreads.is_empty() {
            anyhow::bail!("{} has no row of candidate {name}", mismatch.path);
        }
        for spread in &mut spreads {
            spread.points.sort_by(|first, second| first.0.total_cmp(&second.0));
        }
        for corner in design.characterised() {
            if !spreads.iter().any(|spread| spread.temperature == corner.temperature) {
                anyhow::bail!(
                    "{} has no samples of candidate {name} at {} C, which corner {} needs",
                    mismatch.path,
                    corner.temperature,
                    corner.name
                );
            }
        }

        // Read the per-finger table of every corner
        let text = Table::read(table, Some(TABLE_HEADER))?;
        let mut columns: HashMap<(String, &'static str), Vec<Point>> = HashMap::new();
        let mut seen: HashMap<(String, String, u64), usize> = HashMap::new();
        for (line, fields) in rows(&text, 6)? {
            let (corner, state) = (fields[0], fields[1]);
            if design.corner(corner).is_none() {
                anyhow::bail!("{} line {line}: corner `{corner}` is not in design {}", text.path, design.name);
            }
            let kind = match state {
                TABLE_STATE => TABLE_STATE,
                TABLE_STATE_ALL => TABLE_STATE_ALL,
                _ => continue,
            };
            let current = number(&text, line, fields[3])?;
            if let Some(first) = seen.insert((corner.to_string(), state.to_string(), current.to_bits()), line) {
                anyhow::bail!("{} line {line}: duplicate of line {first}, {state} at {corner} and {current:e} A", text.path);
            }
            columns.entry((corner.to_string(), kind)).or_default().push((
                current,
                number(&text, line, fields[4])?,
                number(&text, line, fields[5])?,
            ));
        }
        let mut corners = HashMap::new();
        for corner in design.characterised() {
            let mut take = |state: &'static str| -> anyhow::Result<Vec<Point>> {
                let mut points = columns.remove(&(corner.name.clone(), state)).with_context(|| {
                    format!("{} has no {state} rows at corner {}", text.path, corner.name)
                })?;
                points.sort_by(|first, second| first.0.total_cmp(&second.0));
                Ok(points)
            };
            let neighbours = take(TABLE_STATE)?;
            let selected = take(TABLE_STATE_ALL)?;
            let currents: Vec<f64> = neighbours.iter().map(|point| point.0).collect();
            if selected.iter().map(|point| point.0).collect::<Vec<f64>>() != currents {
                anyhow::bail!(
                    "{}: the {TABLE_STATE_ALL} rows of corner {} do not have the currents of its {TABLE_STATE} rows",
                    text.path,
                    corner.name
                );
            }
            corners.insert(
                corner.name.clone(),
                PerFinger {
                    currents,
                    sinks: neighbours.iter().map(|point| point.1).collect(),
                    selected_sinks: selected.iter().map(|point| point.1).collect(),
                    inputs: neighbours.iter().map(|point| point.2).collect(),
                    selected_inputs: selected.iter().map(|point| point.2).collect(),
                },
            );
        }
        Ok(Finger {
            name,
            width,
            length,
            ratio,
            low,
            high,
            spreads,
            corners,
        })
    }

    /// Gate area of one finger, in um2
    pub fn area_um2(&self) -> f64 {
        self.width * self.length
    }

    /// Mismatch constant of the sampled corner of a temperature at a current per finger, in %2 um2
    pub fn constant(&self, temperature: f64, per_finger: f64) -> anyhow::Result<f64> {
        self.spreads
            .iter()
            .find(|spread| spread.temperature == temperature)
            .map(|spread| spread.constant(per_finger))
            .with_context(|| format!("finger {} has no mismatch samples at {temperature} C", self.name))
    }

    /// Largest mismatch constant of the sampled corners at a current per finger, in %2 um2
    ///
    /// The band edges are left out, because the bound keeps the Monte Carlo
    /// gain row at the sign-off corners.
    pub fn largest_constant(&self, per_finger: f64) -> f64 {
        self.spreads
            .iter()
            .filter(|spread| !spread.edge)
            .map(|spread| spread.constant(per_finger))
            .fold(0.0, f64::max)
    }

    /// Input finger counts whose states keep 200 nA to 5 uA inside the range
    pub fn inputs(&self) -> (u32, u32) {
        let fewest = (GAIN_HIGH_A / self.high - 1e-9).ceil().max(1.0) as u32;
        let most = (GAIN_LOW_A / self.low + 1e-9).floor() as u32;
        (fewest, most)
    }

    /// Gain sigma of a state at a mismatch constant, in percent
    pub fn sigma_at(&self, constant: f64, inputs: u32, outputs: u32) -> f64 {
        let area = self.area_um2();
        (constant * (1.0 / (f64::from(inputs) * area) + 1.0 / (f64::from(outputs) * area))).sqrt()
    }

    /// Gain sigma bound of a state, in percent, with the largest constant of the sampled corners at 200 nA / k
    pub fn sigma_pct(&self, inputs: u32, outputs: u32) -> f64 {
        self.sigma_at(self.largest_constant(GAIN_LOW_A / f64::from(inputs)), inputs, outputs)
    }

    /// Gain error of a state at an injection and temperature
    ///
    /// Inside the gain range it is the specification's 0.05. Outside it is the
    /// larger of 0.05 and three sigma at the current per finger, with c from the
    /// samples of the corner of the same temperature.
    pub fn error(&self, temperature: f64, inputs: u32, outputs: u32, injection: f64) -> anyhow::Result<f64> {
        if (GAIN_LOW_A..=GAIN_HIGH_A).contains(&injection) {
            return Ok(MIRROR_ERROR);
        }
        let constant = self.constant(temperature, injection / f64::from(inputs))?;
        Ok(MIRROR_ERROR.max(3.0 * self.sigma_at(constant, inputs, outputs) / 100.0))
    }
}

/// One vector and tested half, with what the windows need at each corner
#[derive(Debug, Clone)]
pub struct Case {
    /// Vector as left and right combination, and the tested half
    pub name: String,
    pub corners: Vec<CaseCorner>,
}

/// Currents of one case at one corner or band edge, in A
#[derive(Debug, Clone)]
pub struct CaseCorner {
    pub corner: String,
    pub vdd: f64,
    pub temperature: f64,
    /// Test temperature of the band that holds this corner
    pub band: f64,
    /// A band edge, where no false flag is judged and detection is not
    pub edge: bool,
    /// Tested half at VREF less the comparator offset, where a false flag is judged
    pub tested: f64,
    /// Tested half with its defect at VREF plus the comparator offset, where detection is judged
    ///
    /// The defect draws the half's background at 0 V and falls linearly to zero at VDD.
    pub defective: f64,
    /// Injecting half against its virtual-ground voltage
    pub injecting: Curve,
}

/// Every vector and tested half of a currents file, 512 cases, at the corners and then at the band edges
pub fn cases(currents: &Currents, design: &Design) -> anyhow::Result<Vec<Case>> {
    let mut cases = Vec::new();
    for left in COMBINATIONS {
        for right in COMBINATIONS {
            for tested in Half::ALL {
                let (tested_combination, injecting_combination) = match tested {
                    Half::Left => (left, right),
                    Half::Right => (right, left),
                };
                let mut corners = Vec::new();
                for corner in design.characterised() {
                    let band = design
                        .band_of(corner)
                        .with_context(|| format!("corner {} lies in no band of design {}", corner.name, design.name))?
                        .temperature;
                    let background = currents.current(tested, Role::Alone, tested_combination, &corner.name, 0.0)?;
                    let injecting = currents
                        .curve(tested.other(), Role::Injecting, injecting_combination, &corner.name)
                        .with_context(|| format!("no injecting curve for {injecting_combination} at {}", corner.name))?;
                    let (low, high) = (design.vref - COMPARATOR_OFFSET_V, design.vref + COMPARATOR_OFFSET_V);
                    corners.push(CaseCorner {
                        corner: corner.name.clone(),
                        vdd: corner.vdd,
                        temperature: corner.temperature,
                        band,
                        edge: corner.centre.is_some(),
                        tested: currents.current(tested, Role::Tested, tested_combination, &corner.name, low)?,
                        defective: currents.current(tested, Role::Tested, tested_combination, &corner.name, high)?
                            + background * (1.0 - high / corner.vdd),
                        injecting: injecting.clone(),
                    });
                }
                cases.push(Case {
                    name: format!("{left}{right} {tested} tested"),
                    corners,
                });
            }
        }
    }
    Ok(cases)
}

/// Injection into a state as the fixed point of the injecting half and the mirror's input
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Injection {
    Solved(f64),
    /// The fixed point lies below the per-finger table
    Below,
    /// The fixed point lies above the per-finger table
    Above,
}

/// Solve I = I_L(V_in(I / k)) for a state of k selected input fingers on the INJCT of both table states, A/A first
pub fn injections(injecting: &Curve, per_finger: &PerFinger, inputs: u32, vdd: f64) -> [Injection; 2] {
    [
        solve(injecting, &per_finger.currents, &per_finger.inputs, inputs, vdd),
        solve(injecting, &per_finger.currents, &per_finger.selected_inputs, inputs, vdd),
    ]
}

/// Solve the fixed point on one INJCT column
fn solve(injecting: &Curve, currents: &[f64], volts: &[f64], inputs: u32, vdd: f64) -> Injection {
    let count = f64::from(inputs);

    // Take the injecting half as drawing nothing above VDD, where INJCT cannot go
    let excess = |total: f64| -> f64 {
        let at = interpolate(currents, volts, total / count).unwrap_or(f64::INFINITY);
        let supplied = if at > vdd { 0.0 } else { injecting.at(at).unwrap_or(0.0) };
        supplied - total
    };
    let mut lower = count * currents[0];
    let mut upper = count * currents[currents.len() - 1];
    if excess(lower) < 0.0 {
        return Injection::Below;
    }
    if excess(upper) > 0.0 {
        return Injection::Above;
    }

    // Bisect on a log scale, because the currents span decades
    for _ in 0..200 {
        let middle = (lower * upper).sqrt();
        if excess(middle) >= 0.0 {
            lower = middle;
        } else {
            upper = middle;
        }
        if upper / lower - 1.0 < 1e-9 {
            break;
        }
    }
    Injection::Solved((lower * upper).sqrt())
}

/// Least and greatest current sunk by a state of k input and o output fingers at an injection
pub fn sink(per_finger: &PerFinger, inputs: u32, outputs: u32, injection: f64) -> Option<(f64, f64)> {
    if (GAIN_LOW_A..=GAIN_HIGH_A).contains(&injection) {
        let sunk = f64::from(outputs) / f64::from(inputs) * injection;
        return Some((sunk, sunk));
    }
    per_finger
        .sink(injection / f64::from(inputs))
        .map(|(least, greatest)| (least * f64::from(outputs), greatest * f64::from(outputs)))
}

/// Verdict of one state on one case at one corner or band edge
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    /// No false flag at this corner
    pub safe: bool,
    /// Detection at this corner, with no false flag here, never at a band edge
    pub detects: bool,
    /// The injection lies below the per-finger table
    pub below: bool,
    /// The gain o / k times the injection, with the state's error, would keep the window at this corner
    pub gain_fits: bool,
    /// Least sink with its error over what no false flag needs, infinite when the tested half draws nothing
    pub margin: f64,
}

/// Verdict of one state on one case at every corner
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub corners: Vec<Judged>,
}

impl Verdict {
    /// No false flag at every corner and band edge
    pub fn safe(&self) -> bool {
        self.corners.iter().all(|judged| judged.safe)
    }

    /// Detection at each corner
    pub fn detects(&self) -> Vec<bool> {
        self.corners.iter().map(|judged| judged.detects).collect()
    }
}

/// Judge a state of k input and o output fingers on one case, with tolerance t
pub fn judge(case: &Case, finger: &Finger, inputs: u32, outputs: u32, tolerance: f64) -> anyhow::Result<Verdict> {
    let injected = inject(case, finger, inputs)?;
    judge_injected(case, &injected, finger, inputs, outputs, tolerance)
}

/// Injections of a case at every corner into k selected input fingers
fn inject(case: &Case, finger: &Finger, inputs: u32) -> anyhow::Result<Vec<[Injection; 2]>> {
    let mut found = Vec::with_capacity(case.corners.len());
    for corner in &case.corners {
        let per_finger = table_of(finger, &corner.corner)?;
        found.push(injections(&corner.injecting, per_finger, inputs, corner.vdd));
    }
    Ok(found)
}

/// Per-finger table of a corner
fn table_of<'a>(finger: &'a Finger, corner: &str) -> anyhow::Result<&'a PerFinger> {
    finger
        .corners
        .get(corner)
        .with_context(|| format!("finger {} has no table at {corner}", finger.name))
}

/// Judge a state on one case whose injections are known
fn judge_injected(
    case: &Case,
    injected: &[[Injection; 2]],
    finger: &Finger,
    inputs: u32,
    outputs: u32,
    tolerance: f64,
) -> anyhow::Result<Verdict> {
    let gain = f64::from(outputs) / f64::from(inputs);
    let mut corners = Vec::with_capacity(case.corners.len());
    for (corner, pair) in case.corners.iter().zip(injected) {
        let per_finger = table_of(finger, &corner.corner)?;
        let below = pair.contains(&Injection::Below);
        let needed = corner.tested * (1.0 + tolerance);
        let allowed = corner.defective * (1.0 - tolerance);

        // Bound the sink over both injections, each with its own error
        let mut bounds: Option<(f64, f64, f64)> = Some((f64::INFINITY, f64::INFINITY, f64::NEG_INFINITY));
        let mut gain_fits = false;
        for injection in pair {
            let Injection::Solved(current) = *injection else {
                bounds = None;
                continue;
            };
            let error = finger.error(corner.temperature, inputs, outputs, current)?;
            gain_fits |= gain * current * (1.0 - error) > needed && gain * current * (1.0 + error) < allowed;
            let (Some((least, greatest)), Some(held)) = (sink(per_finger, inputs, outputs, current), bounds) else {
                bounds = None;
                continue;
            };
            bounds = Some((held.0.min(least), held.1.min(least * (1.0 - error)), held.2.max(greatest * (1.0 + error))));
        }

        // Hold no false flag with the least sink, which a tested half at or below zero keeps with any sink
        let margin = match (corner.tested <= 0.0, bounds) {
            (true, _) => f64::INFINITY,
            (false, Some((_, least, _))) => least / needed,
            (false, None) => 0.0,
        };
        let safe = corner.tested <= 0.0 || bounds.is_some_and(|(_, least, _)| least > needed);

        // Detect the defect at this corner with the greatest sink, judged at the corners alone
        let detects = safe
            && !corner.edge
            && corner.defective > 0.0
            && bounds.is_some_and(|(least, _, greatest)| least > 0.0 && greatest < allowed);
        corners.push(Judged { safe, detects, below, gain_fits, margin });
    }
    Ok(Verdict { corners })
}

/// Whether a state may be used: its inputs inside the range and its sigma inside the bound
pub fn usable(finger: &Finger, inputs: u32, outputs: u32) -> bool {
    let (fewest, most) = finger.inputs();
    outputs > 0 && (fewest..=most).contains(&inputs) && finger.sigma_pct(inputs, outputs) <= SIGMA_LIMIT_PCT
}

/// Fewest output fingers of a usable state for each input count of the range, none when no count up to a limit is usable
pub fn usable_inputs(finger: &Finger, most_outputs: u32) -> Vec<(u32, Option<u32>)> {
    let (fewest, most) = finger.inputs();
    (fewest..=most)
        .map(|inputs| (inputs, (1..=most_outputs).find(|outputs| usable(finger, inputs, *outputs))))
        .collect()
}

/// Verdicts of states on every case, kept by input and output finger count
pub struct Verdicts<'a> {
    pub cases: &'a [Case],
    pub finger: &'a Finger,
    pub tolerance: f64,
    injections: HashMap<u32, Vec<Vec<[Injection; 2]>>>,
    cache: HashMap<(u32, u32), Vec<Verdict>>,
}

impl<'a> Verdicts<'a> {
    pub fn new(cases: &'a [Case], finger: &'a Finger, tolerance: f64) -> Verdicts<'a> {
        Verdicts {
            cases,
            finger,
            tolerance,
            injections: HashMap::new(),
            cache: HashMap::new(),
        }
    }

    /// Verdicts of one state on every case
    pub fn of(&mut self, inputs: u32, outputs: u32) -> anyhow::Result<&Vec<Verdict>> {
        if !self.injections.contains_key(&inputs) {
            let mut found = Vec::with_capacity(self.cases.len());
            for case in self.cases {
                found.push(inject(case, self.finger, inputs)?);
            }
            self.injections.insert(inputs, found);
        }
        if !self.cache.contains_key(&(inputs, outputs)) {
            let mut verdicts = Vec::with_capacity(self.cases.len());
            for (case, injected) in self.cases.iter().zip(&self.injections[&inputs]) {
                verdicts.push(judge_injected(case, injected, self.finger, inputs, outputs, self.tolerance)?);
            }
            self.cache.insert((inputs, outputs), verdicts);
        }
        Ok(&self.cache[&(inputs, outputs)])
    }

    /// Verdicts of one state already judged
    pub fn held(&self, inputs: u32, outputs: u32) -> anyhow::Result<&[Verdict]> {
        self.cache
            .get(&(inputs, outputs))
            .map(Vec::as_slice)
            .with_context(|| format!("state of {inputs} inputs and {outputs} outputs is not judged yet"))
    }
}

/// Finger counts of one design, Q1 of each input branch and Q2 of each output branch
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Counts {
    pub inputs: Vec<u32>,
    pub outputs: Vec<u32>,
}

impl Counts {
    /// Q1 and Q2 fingers in all
    pub fn total(&self) -> u32 {
        self.inputs.iter().sum::<u32>() + self.outputs.iter().sum::<u32>()
    }

    /// Every state with its selected input and output fingers, in decreasing word, SEL1 first
    pub fn states(&self) -> Vec<(u32, u32, State)> {
        let mut states = Vec::new();
        for (inputs, input_bits) in subsets(&self.inputs) {
            for (outputs, output_bits) in subsets(&self.outputs) {
                states.push((inputs, outputs, State { inputs: input_bits.clone(), outputs: output_bits }));
            }
        }
        states.sort_by_key(|(_, _, state)| std::cmp::Reverse(state.word()));
        states
    }
}

/// Sums of every non-empty set of branches, with the set as select bits
fn subsets(counts: &[u32]) -> Vec<(u32, Vec<bool>)> {
    let mut sums = Vec::new();
    for mask in 1..(1u32 << counts.len()) {
        let bits: Vec<bool> = (0..counts.len()).map(|index| mask & (1 << index) != 0).collect();
        let sum = counts.iter().zip(&bits).filter(|(_, bit)| **bit).map(|(count, _)| count).sum();
        sums.push((sum, bits));
    }
    sums
}

/// Design of some finger counts and used states, from the template design and the finger's ratio
pub fn sized_design(template: &Design, finger: &Finger, counts: &Counts, used: &[State]) -> anyhow::Result<Design> {
    let scaled = |count: u32| -> anyhow::Result<u32> {
        let scaled = f64::from(count) * finger.ratio;
        if (scaled - scaled.round()).abs() > 1e-9 || scaled < 1.0 {
            anyhow::bail!("ratio {} of finger {} gives {scaled} fingers for {count}", finger.ratio, finger.name);
        }
        Ok(scaled.round() as u32)
    };
    let mut design = template.clone();
    design.inputs = counts
        .inputs
        .iter()
        .map(|q1| Ok(InputBranch { q1: *q1, q4: scaled(*q1)? }))
        .collect::<anyhow::Result<_>>()?;
    design.outputs = counts
        .outputs
        .iter()
        .map(|q2| Ok(OutputBranch { q2: *q2, q3: scaled(*q2)? }))
        .collect::<anyhow::Result<_>>()?;
    design.used = used.to_vec();
    Ok(design)
}
