//! Sizer

use std::collections::HashMap;
use std::path::Path;

use anyhow::Context;

use crate::currents::{interpolate, Curve, Currents, Half, Role, COMBINATIONS};
use crate::design::{Design, InputBranch, OutputBranch, State};

/// Injection range of the gain rows, in A
pub const GAIN_LOW_A: f64 = 200e-9;
pub const GAIN_HIGH_A: f64 = 5e-6;

/// Gain error of the mirror that a window keeps on both sides
pub const MIRROR_ERROR: f64 = 0.05;

/// Gain sigma that each used state may have, in percent
pub const SIGMA_LIMIT_PCT: f64 = 1.2;

/// Area budget of the pcma, in um2
pub const AREA_BUDGET_UM2: f64 = 3300.0;

/// Share of a mirror array that gate covers once contacts, dummies, switches and ring are placed
pub const GATE_SHARE: f64 = 0.6;

/// Most fingers of Q1 or Q2 in one branch that the search tries
pub const BRANCH_FINGERS_MAX: u32 = 40;

/// Most Q1 and Q2 fingers of a whole design that the search tries
pub const TOTAL_FINGERS_MAX: u32 = 120;

/// Comparator offset that the windows keep on both sides, the specification's offset limit, in V
pub const COMPARATOR_OFFSET_V: f64 = 0.010;

/// Most output fingers of an ideal state when testability is decided
///
/// Testability does not depend on the branch limits of the search, so that a
/// case that only a larger mirror covers stops the search instead of being
/// listed as untestable.
pub const IDEAL_OUTPUTS_MAX: u32 = 1000;

/// Header of a per-finger table of the finger study
const TABLE_HEADER: &str = "corner,state,vdd_v,current_a,sink_a,injct_v";

/// States of the per-finger table, with 8 unselected fingers on either side and with none
const TABLE_STATE: &str = "A/A";
const TABLE_STATE_ALL: &str = "AB/AB";

/// Limit of the finger range that the sizer takes from ranges.csv, in percent
const RANGE_LIMIT_PCT: f64 = 5.0;

/// Mirror of one corner per unit finger, in increasing current per input finger
#[derive(Debug, Clone, PartialEq)]
pub struct PerFinger {
    pub currents: Vec<f64>,
    /// Sink per output finger with 8 unselected output fingers beside 4 selected ones
    pub sinks: Vec<f64>,
    /// Sink per output finger with every finger selected
    pub selected_sinks: Vec<f64>,
    pub inputs: Vec<f64>,
}

impl PerFinger {
    /// Input voltage at a current per input finger, none outside the table
    pub fn input_voltage(&self, per_finger: f64) -> Option<f64> {
        interpolate(&self.currents, &self.inputs, per_finger)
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
    /// Mismatch constant c against current per finger, in %2 um2
    pub spread: Vec<(f64, f64)>,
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
        let ranges_path = folder.join("ranges.csv");
        let ranges = read(&ranges_path)?;
        let mut range = None;
        for (line, fields) in rows(&ranges_path, &ranges, 22)? {
            if fields[0] == name && number(&ranges_path, line, fields[5])? == RANGE_LIMIT_PCT {
                if range.is_some() {
                    anyhow::bail!("{} line {line}: a second row of candidate {name} at {RANGE_LIMIT_PCT} %", ranges_path.display());
                }
                if fields[6].is_empty() || fields[7].is_empty() {
                    anyhow::bail!("{} line {line}: candidate {name} has no range within {RANGE_LIMIT_PCT} %", ranges_path.display());
                }
                let (low, high) = (number(&ranges_path, line, fields[6])?, number(&ranges_path, line, fields[7])?);
                if low <= 0.0 || high <= low {
                    anyhow::bail!("{} line {line}: range {low} A to {high} A must rise from above 0 A", ranges_path.display());
                }
                range = Some((
                    number(&ranges_path, line, fields[2])?,
                    number(&ranges_path, line, fields[3])?,
                    number(&ranges_path, line, fields[4])?,
                    low,
                    high,
                ));
            }
        }
        let (width, length, ratio, low, high) = range.with_context(|| {
            format!("{} has no row of candidate {name} at {RANGE_LIMIT_PCT} %", ranges_path.display())
        })?;
        if (width - design.finger.width).abs() > 1e-9 || (length - design.finger.length).abs() > 1e-9 {
            anyhow::bail!(
                "candidate {name} is a {width} um / {length} um finger, but the design's finger is {} um / {} um",
                design.finger.width,
                design.finger.length
            );
        }

        // Read the mismatch constant
        let spread_path = folder.join("mismatch.csv");
        let spread_text = read(&spread_path)?;
        let mut spread = Vec::new();
        for (line, fields) in rows(&spread_path, &spread_text, 8)? {
            if fields[0] == name {
                spread.push((number(&spread_path, line, fields[1])?, number(&spread_path, line, fields[7])?));
            }
        }
        increasing(&spread_path, spread.iter().map(|point| point.0), &format!("candidate {name}"))?;
        if spread.is_empty() {
            anyhow::bail!("{} has no row of candidate {name}", spread_path.display());
        }

        // Read the per-finger table of every corner
        let text = read(table)?;
        let mut lines = text.lines();
        if lines.nth(1).map(str::trim) != Some(TABLE_HEADER) {
            anyhow::bail!("{} line 2: header must be `{TABLE_HEADER}`", table.display());
        }
        let mut corners: HashMap<String, PerFinger> = HashMap::new();
        let mut selected: HashMap<String, Vec<(f64, f64)>> = HashMap::new();
        for (line, fields) in rows(table, &text, 6)? {
            if fields[1] == TABLE_STATE_ALL {
                if design.corner(fields[0]).is_some() {
                    selected
                        .entry(fields[0].to_string())
                        .or_default()
                        .push((number(table, line, fields[3])?, number(table, line, fields[4])?));
                }
                continue;
            }
            if fields[1] != TABLE_STATE {
                continue;
            }
            let corner = fields[0];
            if design.corner(corner).is_none() {
                anyhow::bail!("{} line {line}: corner `{corner}` is not in design {}", table.display(), design.name);
            }
            let entry = corners.entry(corner.to_string()).or_insert(PerFinger {
                currents: Vec::new(),
                sinks: Vec::new(),
                selected_sinks: Vec::new(),
                inputs: Vec::new(),
            });
            entry.currents.push(number(table, line, fields[3])?);
            entry.sinks.push(number(table, line, fields[4])?);
            entry.inputs.push(number(table, line, fields[5])?);
        }
        for corner in &design.corners {
            let per_finger = corners.get_mut(&corner.name).with_context(|| {
                format!("{} has no {TABLE_STATE} rows at corner {}", table.display(), corner.name)
            })?;
            increasing(table, per_finger.currents.iter().copied(), &format!("corner {}", corner.name))?;

            // Take the all-selected sinks on the same currents
            let all = selected.remove(&corner.name).unwrap_or_default();
            let currents: Vec<f64> = all.iter().map(|point| point.0).collect();
            if currents != per_finger.currents {
                anyhow::bail!(
                    "{}: the {TABLE_STATE_ALL} rows of corner {} do not have the currents of its {TABLE_STATE} rows",
                    table.display(),
                    corner.name
                );
            }
            per_finger.selected_sinks = all.iter().map(|point| point.1).collect();
        }
        Ok(Finger {
            name,
            width,
            length,
            ratio,
            low,
            high,
            spread,
            corners,
        })
    }

    /// Gate area of one finger, in um2
    pub fn area_um2(&self) -> f64 {
        self.width * self.length
    }

    /// Mismatch constant at a current per finger, the nearest end outside the table, in %2 um2
    pub fn constant(&self, per_finger: f64) -> f64 {
        let (currents, constants): (Vec<f64>, Vec<f64>) = self.spread.iter().copied().unzip();
        let clamped = per_finger.clamp(currents[0], currents[currents.len() - 1]);
        interpolate(&currents, &constants, clamped).unwrap_or(constants[0])
    }

    /// Input finger counts whose states keep 200 nA to 5 uA inside the range
    pub fn inputs(&self) -> (u32, u32) {
        let fewest = (GAIN_HIGH_A / self.high - 1e-9).ceil().max(1.0) as u32;
        let most = (GAIN_LOW_A / self.low + 1e-9).floor() as u32;
        (fewest, most)
    }

    /// Gain sigma of a state, in percent, at its lowest current per finger
    pub fn sigma_pct(&self, inputs: u32, outputs: u32) -> f64 {
        let constant = self.constant(GAIN_LOW_A / f64::from(inputs));
        let area = self.area_um2();
        (constant * (1.0 / (f64::from(inputs) * area) + 1.0 / (f64::from(outputs) * area))).sqrt()
    }
}

/// One vector and tested half, with what the windows need at each corner
#[derive(Debug, Clone)]
pub struct Case {
    /// Vector as left and right combination, and the tested half
    pub name: String,
    pub corners: Vec<CaseCorner>,
}

/// Currents of one case at one corner, in A
#[derive(Debug, Clone)]
pub struct CaseCorner {
    pub corner: String,
    pub vdd: f64,
    /// Tested half at VREF less the comparator offset, where a false flag is judged
    pub tested: f64,
    /// Tested half with its defect at VREF plus the comparator offset, where detection is judged
    ///
    /// The defect draws the half's background at 0 V and falls linearly to zero at VDD.
    pub defective: f64,
    /// Injecting half against its virtual-ground voltage
    pub injecting: Curve,
}

/// Every vector and tested half of a currents file, 512 cases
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
                for corner in &design.corners {
                    let background = currents.current(tested, Role::Alone, tested_combination, &corner.name, 0.0)?;
                    let injecting = currents
                        .curve(tested.other(), Role::Injecting, injecting_combination, &corner.name)
                        .with_context(|| format!("no injecting curve for {injecting_combination} at {}", corner.name))?;
                    let (low, high) = (design.vref - COMPARATOR_OFFSET_V, design.vref + COMPARATOR_OFFSET_V);
                    corners.push(CaseCorner {
                        corner: corner.name.clone(),
                        vdd: corner.vdd,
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

/// Solve I = I_L(V_in(I / k)) for a state of k selected input fingers
pub fn injection(injecting: &Curve, per_finger: &PerFinger, inputs: u32, vdd: f64) -> Injection {
    let count = f64::from(inputs);

    // Take the injecting half as drawing nothing above VDD, where INJCT cannot go
    let excess = |total: f64| -> f64 {
        let volts = per_finger.input_voltage(total / count).unwrap_or(f64::INFINITY);
        let supplied = if volts > vdd { 0.0 } else { injecting.at(volts).unwrap_or(0.0) };
        supplied - total
    };
    let mut lower = count * per_finger.currents[0];
    let mut upper = count * per_finger.currents[per_finger.currents.len() - 1];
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

/// Verdict of one state on one case
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Verdict {
    /// No false flag at every corner
    pub safe: bool,
    /// Detection at each corner, with no false flag there
    pub detects: Vec<bool>,
    /// No false flag at each corner
    pub safe_at: Vec<bool>,
}

impl Verdict {
    /// Corners at which the state detects while safe everywhere
    pub fn count(&self) -> usize {
        if self.safe {
            self.detects.iter().filter(|detects| **detects).count()
        } else {
            0
        }
    }
}

/// Judge a state of k input and o output fingers on one case, with tolerance t
pub fn judge(case: &Case, finger: &Finger, inputs: u32, outputs: u32, tolerance: f64) -> anyhow::Result<Verdict> {
    let injections = inject(case, finger, inputs)?;
    judge_injected(case, &injections, finger, inputs, outputs, tolerance)
}

/// Injection of a case at every corner into k selected input fingers
fn inject(case: &Case, finger: &Finger, inputs: u32) -> anyhow::Result<Vec<Injection>> {
    let mut injections = Vec::with_capacity(case.corners.len());
    for corner in &case.corners {
        let per_finger = finger
            .corners
            .get(&corner.corner)
            .with_context(|| format!("finger {} has no table at {}", finger.name, corner.corner))?;
        injections.push(injection(&corner.injecting, per_finger, inputs, corner.vdd));
    }
    Ok(injections)
}

/// Judge a state on one case whose injections are known
fn judge_injected(
    case: &Case,
    injections: &[Injection],
    finger: &Finger,
    inputs: u32,
    outputs: u32,
    tolerance: f64,
) -> anyhow::Result<Verdict> {
    let mut safe = true;
    let mut detects = Vec::new();
    let mut safe_at = Vec::new();
    for (corner, injected) in case.corners.iter().zip(injections) {
        let per_finger = finger
            .corners
            .get(&corner.corner)
            .with_context(|| format!("finger {} has no table at {}", finger.name, corner.corner))?;
        let sunk = match injected {
            Injection::Solved(current) => sink(per_finger, inputs, outputs, *current),
            Injection::Below | Injection::Above => None,
        };

        // Hold no false flag with the least sink, which a tested half at or below zero keeps with any sink
        let no_false_flag = corner.tested <= 0.0
            || sunk.is_some_and(|(least, _)| least * (1.0 - MIRROR_ERROR) > corner.tested * (1.0 + tolerance));
        safe &= no_false_flag;
        safe_at.push(no_false_flag);

        // Detect the defect at this corner with the greatest sink
        let detected = no_false_flag
            && corner.defective > 0.0
            && sunk.is_some_and(|(least, greatest)| {
                least > 0.0 && greatest * (1.0 + MIRROR_ERROR) < corner.defective * (1.0 - tolerance)
            });
        detects.push(detected);
    }
    Ok(Verdict { safe, detects, safe_at })
}

/// What the best ideal state reaches on each case, before any finger count is chosen
#[derive(Debug, Clone, PartialEq)]
pub struct Target {
    /// Most corners that one state detects with no false flag anywhere
    pub corners: usize,
    /// Whether some state keeps no false flag at every corner
    pub safe: bool,
    /// Corners at which some state detects with no false flag anywhere
    pub detectable: Vec<bool>,
    /// Corners at which some state alone keeps no false flag
    pub safe_at: Vec<bool>,
}

/// Why a case has no injection at a corner for any usable input count
pub fn below_table(case: &Case, finger: &Finger, corner: usize) -> bool {
    let (fewest, most) = finger.inputs();
    let case_corner = &case.corners[corner];
    finger.corners.get(&case_corner.corner).is_some_and(|per_finger| {
        (fewest..=most).all(|inputs| {
            injection(&case_corner.injecting, per_finger, inputs, case_corner.vdd) == Injection::Below
        })
    })
}

/// Sizes that the search may give a state
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub branch_fingers_max: u32,
    pub total_fingers_max: u32,
}

impl Default for Limits {
    fn default() -> Limits {
        Limits {
            branch_fingers_max: BRANCH_FINGERS_MAX,
            total_fingers_max: TOTAL_FINGERS_MAX,
        }
    }
}

/// Fewest output fingers of a usable state for each input count of the range, none when no count is usable
pub fn usable_inputs(finger: &Finger) -> Vec<(u32, Option<u32>)> {
    let (fewest, most) = finger.inputs();
    (fewest..=most)
        .map(|inputs| (inputs, (1..=IDEAL_OUTPUTS_MAX).find(|outputs| usable(finger, inputs, *outputs))))
        .collect()
}

/// Most Q1 and Q2 fingers whose gate, with Q3 and Q4, fits the area budget at the gate share
pub fn budget_fingers(finger: &Finger) -> u32 {
    (AREA_BUDGET_UM2 * GATE_SHARE / ((1.0 + finger.ratio) * finger.area_um2())).floor() as u32
}

/// Whether a state may be used: its inputs inside the range and its sigma inside the bound
pub fn usable(finger: &Finger, inputs: u32, outputs: u32) -> bool {
    let (fewest, most) = finger.inputs();
    (fewest..=most).contains(&inputs) && finger.sigma_pct(inputs, outputs) <= SIGMA_LIMIT_PCT
}

/// Verdicts of every usable state on every case, cached by input and output finger count
pub struct Verdicts<'a> {
    cases: &'a [Case],
    finger: &'a Finger,
    tolerance: f64,
    injections: HashMap<u32, Vec<Vec<Injection>>>,
    cache: HashMap<(u32, u32), Vec<Verdict>>,
    covers: HashMap<(u32, u32), Vec<u64>>,
}

impl<'a> Verdicts<'a> {
    pub fn new(cases: &'a [Case], finger: &'a Finger, tolerance: f64) -> Verdicts<'a> {
        Verdicts {
            cases,
            finger,
            tolerance,
            injections: HashMap::new(),
            cache: HashMap::new(),
            covers: HashMap::new(),
        }
    }

    /// Cases that one state reaches the target of, one bit each
    fn covers(&mut self, inputs: u32, outputs: u32, targets: &[Target]) -> anyhow::Result<&Vec<u64>> {
        if !self.covers.contains_key(&(inputs, outputs)) {
            let mut bits = vec![0u64; targets.len().div_ceil(64)];
            for (index, (verdict, target)) in self.of(inputs, outputs)?.iter().zip(targets).enumerate() {
                if verdict.safe && verdict.count() >= target.corners {
                    bits[index / 64] |= 1 << (index % 64);
                }
            }
            self.covers.insert((inputs, outputs), bits);
        }
        Ok(&self.covers[&(inputs, outputs)])
    }

    /// Verdicts of one state on every case, kept for the search
    pub fn of(&mut self, inputs: u32, outputs: u32) -> anyhow::Result<&Vec<Verdict>> {
        if !self.cache.contains_key(&(inputs, outputs)) {
            let verdicts = self.judge_all(inputs, outputs)?;
            self.cache.insert((inputs, outputs), verdicts);
        }
        Ok(&self.cache[&(inputs, outputs)])
    }

    /// Verdicts of one state on every case, not kept
    fn judge_all(&mut self, inputs: u32, outputs: u32) -> anyhow::Result<Vec<Verdict>> {
        if !self.injections.contains_key(&inputs) {
            let mut injections = Vec::with_capacity(self.cases.len());
            for case in self.cases {
                injections.push(inject(case, self.finger, inputs)?);
            }
            self.injections.insert(inputs, injections);
        }
        let injections = &self.injections[&inputs];
        let mut verdicts = Vec::with_capacity(self.cases.len());
        for (case, injected) in self.cases.iter().zip(injections) {
            verdicts.push(judge_injected(case, injected, self.finger, inputs, outputs, self.tolerance)?);
        }
        Ok(verdicts)
    }
}

/// Best ideal state of each case over every usable ratio of finger counts
///
/// The ideal states take every usable input count and up to IDEAL_OUTPUTS_MAX
/// output fingers, whatever the branch limits of the search.
pub fn targets(verdicts: &mut Verdicts) -> anyhow::Result<Vec<Target>> {
    targets_within(verdicts, u32::MAX, IDEAL_OUTPUTS_MAX)
}

/// Best state of each case with at most some selected input and output fingers
fn targets_within(verdicts: &mut Verdicts, most_inputs: u32, most_outputs: u32) -> anyhow::Result<Vec<Target>> {
    let (fewest, most) = verdicts.finger.inputs();
    let most = most.min(most_inputs);
    let corners = verdicts.cases.first().map_or(0, |case| case.corners.len());
    let mut targets = vec![
        Target {
            corners: 0,
            safe: false,
            detectable: vec![false; corners],
            safe_at: vec![false; corners],
        };
        verdicts.cases.len()
    ];
    for inputs in fewest..=most {
        for outputs in 1..=most_outputs {
            if !usable(verdicts.finger, inputs, outputs) {
                continue;
            }
            for (target, verdict) in targets.iter_mut().zip(&verdicts.judge_all(inputs, outputs)?) {
                target.safe |= verdict.safe;
                for (safe_at, safe) in target.safe_at.iter_mut().zip(&verdict.safe_at) {
                    *safe_at |= *safe;
                }
                target.corners = target.corners.max(verdict.count());
                if verdict.safe {
                    for (detectable, detects) in target.detectable.iter_mut().zip(&verdict.detects) {
                        *detectable |= *detects;
                    }
                }
            }
        }
    }
    Ok(targets)
}

/// Result of the search
#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub inputs: Vec<u32>,
    pub outputs: Vec<u32>,
    /// Used states in word order, SEL1 first
    pub used: Vec<State>,
    /// Designs tried before this one
    pub tried: u64,
}

/// Sorted finger counts of a number of branches with a given sum, each at most a limit
fn splits(branches: usize, sum: u32, most: u32) -> Vec<Vec<u32>> {
    let mut found = Vec::new();
    let mut counts = Vec::with_capacity(branches);
    fn walk(branches: usize, left: u32, least: u32, most: u32, counts: &mut Vec<u32>, found: &mut Vec<Vec<u32>>) {
        if counts.len() + 1 == branches {
            if left >= least && left <= most {
                counts.push(left);
                found.push(counts.clone());
                counts.pop();
            }
            return;
        }
        let remaining = (branches - counts.len()) as u32;
        let mut count = least;
        while count * remaining <= left && count <= most {
            counts.push(count);
            walk(branches, left - count, count, most, counts, found);
            counts.pop();
            count += 1;
        }
    }
    if branches > 0 {
        walk(branches, sum, 1, most, &mut counts, &mut found);
    }
    found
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

/// Fewest Q1 and Q2 fingers whose usable states reach every case's target
///
/// The search tries totals from the least up, and in each total every sorted
/// split of inputs and outputs in a fixed order, so the same inputs give the
/// same design. A case that no usable state keeps free of false flags is left
/// out of the cover, and the search then stops with an error that names it.
pub fn search(
    verdicts: &mut Verdicts,
    targets: &[Target],
    input_branches: usize,
    output_branches: usize,
    limits: Limits,
    progress: &mut dyn FnMut(u32, u64),
) -> anyhow::Result<Sizing> {
    // Name a case that no state keeps free of false flags, after the search has run for the others
    let unsafe_case = targets.iter().position(|target| !target.safe).map(|index| {
        let count = targets.iter().filter(|target| !target.safe).count();
        format!(
            "case {} and {} more have no state that keeps them free of false flags at every corner, so no fallback word exists",
            verdicts.cases[index].name,
            count - 1
        )
    });
    // Stop before the search when the limits cannot reach a case's target
    let most_inputs = (input_branches as u32 * limits.branch_fingers_max)
        .min(limits.total_fingers_max.saturating_sub(output_branches as u32));
    let most_outputs = (output_branches as u32 * limits.branch_fingers_max)
        .min(limits.total_fingers_max.saturating_sub(input_branches as u32));
    let within = targets_within(verdicts, most_inputs, most_outputs)?;
    let short: Vec<usize> = (0..targets.len())
        .filter(|index| within[*index].corners < targets[*index].corners || (targets[*index].safe && !within[*index].safe))
        .collect();
    if let Some(first) = short.first() {
        let needed = fewest_outputs(verdicts, &targets[*first], *first)?;
        anyhow::bail!(
            "{} cases need more than the {most_outputs} selected output fingers that the limits allow. The first, case {}, needs {needed} to reach its target of {} corners",
            short.len(),
            verdicts.cases[*first].name,
            targets[*first].corners
        );
    }

    let branches = (input_branches + output_branches) as u32;
    let mut tried = 0u64;
    let mut best: Option<(usize, Vec<u32>, Vec<u32>, usize)> = None;
    for total in branches..=limits.total_fingers_max {
        for input_sum in input_branches as u32..=total - output_branches as u32 {
            for inputs in splits(input_branches, input_sum, limits.branch_fingers_max) {
                let input_sets = subsets(&inputs);
                for outputs in splits(output_branches, total - input_sum, limits.branch_fingers_max) {
                    tried += 1;
                    match cover(verdicts, targets, &input_sets, &subsets(&outputs))? {
                        Covered::All(used) => {
                            if let Some(message) = unsafe_case {
                                anyhow::bail!(
                                    "inputs {inputs:?} and outputs {outputs:?} cover every other case, but {message}"
                                );
                            }
                            return Ok(Sizing {
                                inputs,
                                outputs,
                                used,
                                tried,
                            })
                        }
                        Covered::Short { count, first } => {
                            if best.as_ref().is_none_or(|best| count > best.0) {
                                best = Some((count, inputs.clone(), outputs.clone(), first));
                            }
                        }
                    }
                }
            }
        }
        progress(total, tried);
    }
    let Some((count, inputs, outputs, first)) = best else {
        anyhow::bail!("no design fits {input_branches} input and {output_branches} output branches in the limits");
    };
    let mut message = format!(
        "no design of at most {} Q1 and Q2 fingers, {} in a branch, covers every case. The best, inputs {inputs:?} and outputs {outputs:?}, reaches {count} of {} cases and first leaves case {} short",
        limits.total_fingers_max,
        limits.branch_fingers_max,
        targets.iter().filter(|target| target.safe).count(),
        verdicts.cases[first].name
    );
    if let Some(unsafe_case) = unsafe_case {
        message.push_str(&format!(". Besides, {unsafe_case}"));
    }
    anyhow::bail!(message)
}

/// Fewest selected output fingers of a usable state that reaches one case's target
fn fewest_outputs(verdicts: &mut Verdicts, target: &Target, index: usize) -> anyhow::Result<String> {
    let (fewest, most) = verdicts.finger.inputs();
    for outputs in 1..=IDEAL_OUTPUTS_MAX {
        for inputs in fewest..=most {
            if !usable(verdicts.finger, inputs, outputs) {
                continue;
            }
            let verdict = &verdicts.judge_all(inputs, outputs)?[index];
            if target.safe && verdict.safe && verdict.count() >= target.corners {
                return Ok(format!("{outputs} output fingers over {inputs} inputs"));
            }
        }
    }
    Ok(format!("more than {IDEAL_OUTPUTS_MAX} output fingers"))
}

/// How far one design reaches the targets
enum Covered {
    /// Every case, with the used states
    All(Vec<State>),
    /// Some cases, with their count and the first case left short
    Short { count: usize, first: usize },
}

/// Used states of one design that reach every target, or how many it reaches
fn cover(
    verdicts: &mut Verdicts,
    targets: &[Target],
    input_sets: &[(u32, Vec<bool>)],
    output_sets: &[(u32, Vec<bool>)],
) -> anyhow::Result<Covered> {
    // Gather the usable states of the design
    let mut states = Vec::new();
    for (inputs, input_bits) in input_sets {
        for (outputs, output_bits) in output_sets {
            if usable(verdicts.finger, *inputs, *outputs) {
                states.push((*inputs, *outputs, State { inputs: input_bits.clone(), outputs: output_bits.clone() }));
            }
        }
    }

    // Reject a design that leaves some case short
    let mut union = vec![0u64; targets.len().div_ceil(64)];
    for (inputs, outputs, _) in &states {
        for (word, bits) in union.iter_mut().zip(verdicts.covers(*inputs, *outputs, targets)?) {
            *word |= bits;
        }
    }
    let reached = |index: usize| !targets[index].safe || union[index / 64] & (1 << (index % 64)) != 0;
    if let Some(first) = (0..targets.len()).find(|index| !reached(*index)) {
        let count = (0..targets.len()).filter(|index| targets[*index].safe && reached(*index)).count();
        return Ok(Covered::Short { count, first });
    }

    // Pick for each case the first state in word order that reaches its target
    let mut used: Vec<State> = Vec::new();
    states.sort_by_key(|(_, _, state)| std::cmp::Reverse(state.word()));
    for (index, target) in targets.iter().enumerate().filter(|(_, target)| target.safe) {
        let mut picked = None;
        for (inputs, outputs, state) in &states {
            let verdict = &verdicts.of(*inputs, *outputs)?[index];
            if verdict.safe && verdict.count() >= target.corners {
                picked = Some(state.clone());
                break;
            }
        }
        match picked {
            Some(state) => {
                if !used.contains(&state) {
                    used.push(state);
                }
            }
            None => anyhow::bail!("case {} lost its state between the union and the pick", verdicts.cases[index].name),
        }
    }
    used.sort_by_key(|state| std::cmp::Reverse(state.word()));
    Ok(Covered::All(used))
}

/// Design of a sizing, from the template design and the finger's ratio
pub fn sized_design(template: &Design, finger: &Finger, sizing: &Sizing) -> anyhow::Result<Design> {
    let scaled = |count: u32| -> anyhow::Result<u32> {
        let scaled = f64::from(count) * finger.ratio;
        if (scaled - scaled.round()).abs() > 1e-9 || scaled < 1.0 {
            anyhow::bail!("ratio {} of finger {} gives {scaled} fingers for {count}", finger.ratio, finger.name);
        }
        Ok(scaled.round() as u32)
    };
    let mut design = template.clone();
    design.inputs = sizing
        .inputs
        .iter()
        .map(|q1| Ok(InputBranch { q1: *q1, q4: scaled(*q1)? }))
        .collect::<anyhow::Result<_>>()?;
    design.outputs = sizing
        .outputs
        .iter()
        .map(|q2| Ok(OutputBranch { q2: *q2, q3: scaled(*q2)? }))
        .collect::<anyhow::Result<_>>()?;
    design.used = sizing.used.clone();
    Ok(design)
}

/// Gate area of Q1 to Q4 of a design, in um2
pub fn gate_area_um2(design: &Design) -> f64 {
    let fingers: u32 = design.inputs.iter().map(|branch| branch.q1 + branch.q4).sum::<u32>()
        + design.outputs.iter().map(|branch| branch.q2 + branch.q3).sum::<u32>();
    f64::from(fingers) * design.finger.width * design.finger.length
}

/// Text of a file
fn read(path: &Path) -> anyhow::Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

/// Data rows of a CSV whose first line is a comment and second a header, with their line numbers
fn rows<'a>(path: &Path, text: &'a str, fields: usize) -> anyhow::Result<Vec<(usize, Vec<&'a str>)>> {
    let mut found = Vec::new();
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, line)) if line.starts_with('#') => {}
        _ => anyhow::bail!("{} line 1: first line must be the generator comment", path.display()),
    }
    if lines.next().is_none() {
        anyhow::bail!("{} line 2: header is missing", path.display());
    }
    for (index, line) in lines {
        let split: Vec<&str> = line.split(',').map(str::trim).collect();
        if split.len() != fields {
            anyhow::bail!("{} line {}: {} fields, expected {fields}", path.display(), index + 1, split.len());
        }
        found.push((index + 1, split));
    }
    Ok(found)
}

/// A finite number of a field
fn number(path: &Path, line: usize, text: &str) -> anyhow::Result<f64> {
    let value: f64 = text
        .parse()
        .map_err(|_| anyhow::anyhow!("{} line {line}: `{text}` is not a number", path.display()))?;
    if !value.is_finite() {
        anyhow::bail!("{} line {line}: `{text}` is not a finite number", path.display());
    }
    Ok(value)
}

/// Refuse values that do not rise
fn increasing(path: &Path, values: impl Iterator<Item = f64>, what: &str) -> anyhow::Result<()> {
    let mut last = f64::NEG_INFINITY;
    for value in values {
        if value <= last {
            anyhow::bail!("{}: currents of {what} do not rise at {value}", path.display());
        }
        last = value;
    }
    Ok(())
}
