//! Design search

use std::collections::HashMap;

use crate::design::{Design, State};
use crate::rules::Rules;
use crate::size::cover::{scores, tally, Policy, Tally};
use crate::size::{sized_design, usable, Counts, Finger, Verdicts};

/// Box of a drawn design
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drawn {
    pub width_um: f64,
    pub height_um: f64,
    /// Share of the box that the Q1 to Q4 gates cover
    pub gate_share: f64,
}

impl Drawn {
    /// Box area in um2
    pub fn area_um2(&self) -> f64 {
        self.width_um * self.height_um
    }
}

/// Boxes of designs
pub trait Boxes {
    /// Lower bound of the box of every design of a number of Q1 and Q2 fingers, in um2
    ///
    /// The search stops at the first number whose bound exceeds the budget,
    /// so the bound must not fall again below the budget after that number.
    ///
    /// The tiler's bound is the lesser rows bound of the two designs of that
    /// total with every finger but one a branch in the first input or the
    /// first output branch. tests/size_search.rs holds it under the drawn box
    /// of every design of 6 to 12 fingers and of a sample up to the budget.
    fn lower_bound(&mut self, total: u32) -> anyhow::Result<f64>;

    /// Drawn box of a design when it is within an area, none when it is not
    fn fitted(&mut self, counts: &Counts, area_um2: f64) -> anyhow::Result<Option<Drawn>>;

    /// Drawn box of a design
    fn drawn(&mut self, counts: &Counts) -> anyhow::Result<Drawn>;

    /// Drawn boxes of several designs within an area, in their order
    fn fitted_all(&mut self, designs: &[Counts], area_um2: f64) -> Vec<anyhow::Result<Option<Drawn>>> {
        designs.iter().map(|counts| self.fitted(counts, area_um2)).collect()
    }

    /// Drawn boxes of several designs, in their order
    fn drawn_all(&mut self, designs: &[Counts]) -> Vec<anyhow::Result<Drawn>> {
        designs.iter().map(|counts| self.drawn(counts)).collect()
    }
}

/// Boxes from the tiler's floorplan, without writing any file
pub struct Tiler<'a> {
    pub template: &'a Design,
    pub finger: &'a Finger,
    pub rules: &'a Rules,
}

impl Tiler<'_> {
    /// Design of some finger counts
    fn design(&self, counts: &Counts) -> anyhow::Result<Design> {
        sized_design(self.template, self.finger, counts, &[])
    }
}

impl Boxes for Tiler<'_> {
    fn lower_bound(&mut self, total: u32) -> anyhow::Result<f64> {
        // Put every finger but one a branch into the first branch, since the bound counts fingers only
        let inputs = self.template.inputs.len() as u32;
        let outputs = self.template.outputs.len() as u32;
        let mut first = vec![1; inputs as usize];
        first[0] = total.saturating_sub(inputs + outputs - 1).max(1);
        let heavy_inputs = Counts { inputs: first.clone(), outputs: vec![1; outputs as usize] };
        let mut spread = vec![1; outputs as usize];
        spread[0] = first[0];
        let heavy_outputs = Counts { inputs: vec![1; inputs as usize], outputs: spread };
        let mut least = i64::MAX;
        for counts in [heavy_inputs, heavy_outputs] {
            least = least.min(crate::tile::plan::rows_bound(&self.design(&counts)?, self.rules)?);
        }
        Ok(least as f64 * 1e-6)
    }

    fn fitted(&mut self, counts: &Counts, area_um2: f64) -> anyhow::Result<Option<Drawn>> {
        let design = self.design(counts)?;
        let fitted = crate::tile::plan::fitted(&design, self.rules, (area_um2 * 1e6).round() as i64)?;
        Ok(fitted.map(|floorplan| drawn_of(&floorplan)))
    }

    fn drawn(&mut self, counts: &Counts) -> anyhow::Result<Drawn> {
        Ok(drawn_of(&crate::tile::plan::floorplan(&self.design(counts)?, self.rules)?))
    }

    fn fitted_all(&mut self, designs: &[Counts], area_um2: f64) -> Vec<anyhow::Result<Option<Drawn>>> {
        let area = (area_um2 * 1e6).round() as i64;
        parallel(designs, |counts| {
            Ok(crate::tile::plan::fitted(&self.design(counts)?, self.rules, area)?.map(|floorplan| drawn_of(&floorplan)))
        })
    }

    fn drawn_all(&mut self, designs: &[Counts]) -> Vec<anyhow::Result<Drawn>> {
        parallel(designs, |counts| Ok(drawn_of(&crate::tile::plan::floorplan(&self.design(counts)?, self.rules)?)))
    }
}

/// Results of a job for every design, shared over the cores in order
fn parallel<T: Send>(designs: &[Counts], job: impl Fn(&Counts) -> anyhow::Result<T> + Sync) -> Vec<anyhow::Result<T>> {
    let threads = std::thread::available_parallelism().map_or(1, usize::from).max(1);
    let chunk = designs.len().div_ceil(threads).max(1);
    let job = &job;
    std::thread::scope(|scope| {
        let handles: Vec<_> = designs
            .chunks(chunk)
            .map(|slice| scope.spawn(move || slice.iter().map(job).collect::<Vec<anyhow::Result<T>>>()))
            .collect();
        handles
            .into_iter()
            .flat_map(|handle| handle.join().unwrap_or_else(|_| vec![Err(anyhow::anyhow!("a drawing thread panicked"))]))
            .collect()
    })
}

/// Box of a floorplan
fn drawn_of(floorplan: &crate::tile::plan::Floorplan) -> Drawn {
    Drawn {
        width_um: floorplan.width as f64 / 1000.0,
        height_um: floorplan.height as f64 / 1000.0,
        gate_share: floorplan.gate_share(),
    }
}

/// Designs drawn at once, shared over the cores
const BATCH: usize = 256;

/// Limits of the search
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    /// Area budget of the box, in um2
    pub area_um2: f64,
    /// Most Q1 and Q2 fingers of a design, none for what the area's bound allows
    pub most_fingers: Option<u32>,
    /// Most Q1 or Q2 fingers of one branch
    pub branch_fingers_max: u32,
}

/// Result of the search
#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub counts: Counts,
    pub drawn: Drawn,
    /// Usable states of the design in word order, with their selected input and output fingers
    pub states: Vec<(u32, u32, State)>,
    /// Predicted false flags and coverage of the design
    pub tally: Tally,
    /// Most Q1 and Q2 fingers that the search tried
    pub most_fingers: u32,
    /// Designs scored, and those that the tiler drew or refused
    pub scored: u64,
    pub drawn_count: u64,
    pub refused: Vec<String>,
}

/// What the search found
#[derive(Debug, Clone, PartialEq)]
pub enum Found {
    /// The design of the objective within the budget
    Fits(Sizing),
    /// No usable design fits the budget; the usable design of the least drawn box among those of the fewest fingers
    NoneFits { counts: Counts, drawn: Drawn, most_fingers: u32, scored: u64 },
}

/// Design scored by the search
struct Scored {
    order: usize,
    counts: Counts,
    tally: Tally,
}

/// Progress of the search
pub enum Progress {
    /// Designs of one total scored
    Scored { total: u32, designs: u64 },
    /// Designs drawn so far while the best fitting design is sought
    Drawn { drawn: u64, tally: Tally },
}

/// Usable states of a design in word order
pub fn usable_states(finger: &Finger, counts: &Counts) -> Vec<(u32, u32, State)> {
    counts
        .states()
        .into_iter()
        .filter(|(inputs, outputs, _)| usable(finger, *inputs, *outputs))
        .collect()
}

/// Most Q1 and Q2 fingers of a design within the limits, 0 when even the least design is over the area
pub fn most_fingers(boxes: &mut dyn Boxes, branches: u32, limits: &Limits) -> anyhow::Result<u32> {
    let cap = limits.most_fingers.unwrap_or(u32::MAX).min(branches.saturating_mul(limits.branch_fingers_max));
    if boxes.lower_bound(branches)? > limits.area_um2 {
        return Ok(0);
    }
    let mut most = branches;
    while most < cap && boxes.lower_bound(most + 1)? <= limits.area_um2 {
        most += 1;
    }
    Ok(most)
}

/// Design of the fewest predicted false flags, then the greatest coverage, then the least box
///
/// Every design of at most the limits' Q1 and Q2 fingers is scored in a
/// fixed order: totals from the least up, then the input fingers, then the
/// sorted splits of each side. Designs are then drawn in order of their score,
/// and the first score with a design inside the budget wins. Among its
/// designs the least box wins, then the fewest Q1 to Q4 fingers, then the
/// first in the fixed order. A lower bound of the box only prunes.
pub fn search(
    verdicts: &mut Verdicts,
    policy: &Policy,
    branches: (usize, usize),
    limits: &Limits,
    boxes: &mut dyn Boxes,
    progress: &mut dyn FnMut(Progress),
) -> anyhow::Result<Found> {
    let (input_branches, output_branches) = branches;
    if input_branches == 0 || output_branches == 0 {
        anyhow::bail!("the design needs at least one input and one output branch");
    }
    let most = most_fingers(boxes, (input_branches + output_branches) as u32, limits)?;

    // Score every design within the limits
    let mut cache: HashMap<(u32, u32), Vec<u8>> = HashMap::new();
    let mut scored = Vec::new();
    let mut count = 0u64;
    for total in (input_branches + output_branches) as u32..=most {
        for input_sum in input_branches as u32..=total - output_branches as u32 {
            for inputs in splits(input_branches, input_sum, limits.branch_fingers_max) {
                for outputs in splits(output_branches, total - input_sum, limits.branch_fingers_max) {
                    count += 1;
                    let counts = Counts { inputs: inputs.clone(), outputs };
                    let mut pairs: Vec<(u32, u32)> = usable_states(verdicts.finger, &counts)
                        .into_iter()
                        .map(|(inputs, outputs, _)| (inputs, outputs))
                        .collect();
                    pairs.sort_unstable();
                    pairs.dedup();
                    if pairs.is_empty() {
                        continue;
                    }
                    for pair in &pairs {
                        if !cache.contains_key(pair) {
                            let found = scores(verdicts.of(pair.0, pair.1)?, policy);
                            cache.insert(*pair, found);
                        }
                    }
                    let held: Vec<&[u8]> = pairs.iter().map(|pair| cache[pair].as_slice()).collect();
                    scored.push(Scored { order: scored.len(), counts, tally: tally(&held) });
                }
            }
        }
        progress(Progress::Scored { total, designs: count });
    }

    // Draw designs in order of their score
    scored.sort_by_key(|design| (design.tally.false_flags, std::cmp::Reverse(design.tally.coverage), design.order));
    let mut bounds: HashMap<u32, f64> = HashMap::new();
    let mut drawn_count = 0u64;
    let mut refused = Vec::new();
    let mut best: Option<(Drawn, &Scored)> = None;
    let mut start = 0;
    while start < scored.len() && best.is_none() {
        let tally = scored[start].tally;
        let end = start + scored[start..].iter().take_while(|design| design.tally == tally).count();

        // Draw the designs of one score in batches, in their order
        let mut next = start;
        while next < end {
            let area = best.map_or(limits.area_um2, |(drawn, _)| drawn.area_um2().min(limits.area_um2));
            let mut batch: Vec<&Scored> = Vec::new();
            while next < end && batch.len() < BATCH {
                let design = &scored[next];
                next += 1;
                let total = design.counts.total();
                if let std::collections::hash_map::Entry::Vacant(entry) = bounds.entry(total) {
                    entry.insert(boxes.lower_bound(total)?);
                }
                if bounds[&total] <= area {
                    batch.push(design);
                }
            }
            let counts: Vec<Counts> = batch.iter().map(|design| design.counts.clone()).collect();
            for (design, fitted) in batch.iter().zip(boxes.fitted_all(&counts, area)) {
                drawn_count += 1;
                let drawn = match fitted {
                    Ok(Some(drawn)) => drawn,
                    Ok(None) => continue,
                    Err(error) => {
                        refused.push(format!("inputs {:?} and outputs {:?}: {error:#}", design.counts.inputs, design.counts.outputs));
                        continue;
                    }
                };
                let better = best.is_none_or(|(held_drawn, held)| {
                    (drawn.area_um2(), design.counts.total(), design.order)
                        < (held_drawn.area_um2(), held.counts.total(), held.order)
                });
                if better && drawn.area_um2() <= limits.area_um2 {
                    best = Some((drawn, design));
                }
            }
            if !batch.is_empty() {
                progress(Progress::Drawn { drawn: drawn_count, tally });
            }
        }
        start = end;
    }

    // Find the least box of a usable design when nothing fits
    let Some((drawn, design)) = best else {
        let (drawn, counts) = least_box(verdicts.finger, branches, limits, boxes)?;
        return Ok(Found::NoneFits { counts, drawn, most_fingers: most, scored: count });
    };
    Ok(Found::Fits(Sizing {
        counts: design.counts.clone(),
        drawn,
        states: usable_states(verdicts.finger, &design.counts),
        tally: design.tally,
        most_fingers: most,
        scored: count,
        drawn_count,
        refused,
    }))
}

/// Least drawn box of the usable designs of the fewest Q1 and Q2 fingers that have any
///
/// The box grows with the fingers far more than it varies between designs of
/// one total, so the sizer draws only the designs of that total and names the
/// least of them.
fn least_box(finger: &Finger, branches: (usize, usize), limits: &Limits, boxes: &mut dyn Boxes) -> anyhow::Result<(Drawn, Counts)> {
    let (input_branches, output_branches) = branches;
    let most = (input_branches + output_branches) as u32 * limits.branch_fingers_max;
    for total in (input_branches + output_branches) as u32..=most {
        let mut designs = Vec::new();
        for input_sum in input_branches as u32..=total - output_branches as u32 {
            for inputs in splits(input_branches, input_sum, limits.branch_fingers_max) {
                for outputs in splits(output_branches, total - input_sum, limits.branch_fingers_max) {
                    let counts = Counts { inputs: inputs.clone(), outputs };
                    if !usable_states(finger, &counts).is_empty() {
                        designs.push(counts);
                    }
                }
            }
        }
        if designs.is_empty() {
            continue;
        }
        let mut least: Option<(Drawn, Counts)> = None;
        for (counts, drawn) in designs.iter().zip(boxes.drawn_all(&designs)) {
            let Ok(drawn) = drawn else { continue };
            if least.as_ref().is_none_or(|(held, _)| drawn.area_um2() < held.area_um2()) {
                least = Some((drawn, counts.clone()));
            }
        }
        if let Some(found) = least {
            return Ok(found);
        }
    }
    anyhow::bail!("no design of up to {most} Q1 and Q2 fingers has a usable state that the tiler draws")
}

/// Sorted finger counts of a number of branches with a given sum, each at most a limit
pub fn splits(branches: usize, sum: u32, most: u32) -> Vec<Vec<u32>> {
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
