//! Finger study analysis

use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::Context;

use crate::report::table;

/// Gain error limit of the core specification, in percent
pub const GAIN_LIMIT_PCT: f64 = 5.0;

/// Gain error limit that keeps a margin to the specification, in percent
pub const MARGIN_LIMIT_PCT: f64 = 3.5;

/// Least INJCT headroom below VDD of the core specification, in mV
pub const HEADROOM_MV: f64 = 100.0;

/// Limits that every range is found at, the specification first
pub const LIMITS_PCT: [f64; 2] = [GAIN_LIMIT_PCT, MARGIN_LIMIT_PCT];

/// Header of a points file as benches/finger/study.sh writes it
pub const HEADER: &str = "candidate,variant,width_um,length_um,ratio,corner,vdd_v,record,state,current_a,sink_a,injct_v,drain_in_v,drain_out_v";

/// Lowest injection current of a used state in the gain row, in A
pub const STATE_LOW_A: f64 = 200e-9;

/// Highest injection current of a used state in the gain row, in A
pub const STATE_HIGH_A: f64 = 5e-6;

/// Header of a samples file as benches/finger/study.sh writes it
pub const SAMPLES_HEADER: &str = "candidate,corner,seed,current_a,sink_a";

/// Header of mismatch.csv, which the sizer reads
pub const MISMATCH_HEADER: &str = "candidate,corner,current_a,samples,mean_error_pct,sigma_pct,worst_error_pct,worst_seed,c_pct2_um2";

/// Unit fingers that the bench selects in the input branch and in the output branch
pub const SELECTED_FINGERS: u32 = 4;

/// Slack on the limits, so that a value exactly at a limit in decimal passes
const SLACK: f64 = 1e-9;

/// One sweep point of a candidate at one corner
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    /// Injection current per input finger, in A
    pub current: f64,
    /// Current sunk per output finger, in A
    pub sink: f64,
    /// Voltage of the injection node, in V
    pub injct: f64,
    /// Drain voltage of the input device, in V
    pub drain_in: f64,
    /// Drain voltage of the output device, in V
    pub drain_out: f64,
}

impl Point {
    /// Error of the sunk current against the injected one, in percent
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.sink / self.current - 1.0)
    }

    /// Supply left above the injection node, in mV
    pub fn headroom_mv(&self, vdd: f64) -> f64 {
        1000.0 * (vdd - self.injct)
    }

    /// Input drain minus output drain, in mV
    pub fn drain_offset_mv(&self) -> f64 {
        1000.0 * (self.drain_in - self.drain_out)
    }
}

/// Sweep of one candidate at one corner and state, in increasing current
#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub corner: String,
    pub state: String,
    pub vdd: f64,
    pub points: Vec<Point>,
}

/// Current sunk without injection at one corner and state
#[derive(Debug, Clone, PartialEq)]
pub struct Floor {
    pub state: String,
    pub corner: String,
    pub sink: f64,
}

/// One finger candidate with its sweeps in corner order, states within a corner
#[derive(Debug, Clone, PartialEq)]
pub struct Candidate {
    pub name: String,
    pub variant: String,
    pub width: f64,
    pub length: f64,
    pub ratio: f64,
    pub sweeps: Vec<Sweep>,
    pub floors: Vec<Floor>,
}

/// Finger study as read from a points file
#[derive(Debug, Clone, PartialEq)]
pub struct Study {
    /// Points file as named on the command line
    pub file: String,
    /// Number of measurement rows
    pub rows: usize,
    /// Corners in order of first appearance
    pub corners: Vec<String>,
    /// Candidates in order of first appearance
    pub candidates: Vec<Candidate>,
}

/// Chosen candidate at the band edges, as read from an edge points file
#[derive(Debug, Clone, PartialEq)]
pub struct Edges {
    /// Edge points file as named on the command line
    pub file: String,
    /// Number of measurement rows
    pub rows: usize,
    /// Band edges in order of first appearance
    pub corners: Vec<String>,
    /// Chosen candidate with its sweeps at the band edges
    pub candidate: Candidate,
}

/// Refusal of a points or samples file, naming its line
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
#[error("{file} line {line}: {message}")]
pub struct PointsError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

/// Mismatch samples as read from a samples file
#[derive(Debug, Clone, PartialEq)]
pub struct Samples {
    /// Samples file as named on the command line
    pub file: String,
    /// Number of sample rows
    pub rows: usize,
    /// Candidates in order of first appearance
    pub candidates: Vec<SampledCandidate>,
}

/// Mismatch samples of one candidate
#[derive(Debug, Clone, PartialEq)]
pub struct SampledCandidate {
    pub name: String,
    /// Gate area of the selected fingers of one branch, in um2
    pub area_um2: f64,
    /// Sampled corners in order of first appearance
    pub corners: Vec<SampledCorner>,
}

/// Mismatch samples of one candidate at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct SampledCorner {
    pub corner: String,
    /// Seeds in order of first appearance
    pub seeds: Vec<u64>,
    /// Samples at every current, in increasing current
    pub currents: Vec<SampledCurrent>,
}

/// Mismatch samples of one candidate at one injection current
#[derive(Debug, Clone, PartialEq)]
pub struct SampledCurrent {
    /// Injection current per input finger, in A
    pub current: f64,
    /// Samples in file order
    pub samples: Vec<Sample>,
}

/// Error of one mismatch sample
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub seed: u64,
    /// Error of the sunk current against the injected one, in percent
    pub error_pct: f64,
}

/// Spread of the samples of one candidate at one current
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    /// Injection current per input finger, in A
    pub current: f64,
    /// Number of samples
    pub samples: usize,
    /// Mean error, in percent
    pub mean_pct: f64,
    /// Sample standard deviation of the error, in percent
    pub sigma_pct: f64,
    /// Error of the largest magnitude, in percent
    pub worst_pct: f64,
    /// Seed of the worst error, the first in the file on a tie
    pub worst_seed: u64,
    /// Coefficient c of the bound sigma2 = c (1/A_in + 1/A_out), in %2 um2
    pub coefficient: f64,
}

/// Corner that fails at the point next to a range
#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub current: f64,
    pub corner: String,
    pub state: String,
    pub error_pct: f64,
    pub headroom_mv: f64,
    pub drain_offset_mv: f64,
}

/// Longest run of passing points of a candidate at one limit
#[derive(Debug, Clone, PartialEq)]
pub struct CurrentRange {
    /// Lowest passing current, in A
    pub low: f64,
    /// Highest passing current, in A
    pub high: f64,
    /// Point just below the range
    pub below: Option<Edge>,
    /// Point just above the range
    pub above: Option<Edge>,
}

impl CurrentRange {
    /// Highest over lowest current
    pub fn span(&self) -> f64 {
        self.high / self.low
    }

    /// Fewest and most selected input fingers of a state from 200 nA to 5 uA inside the range
    pub fn inputs(&self) -> Option<(u32, u32)> {
        // Round with a slack, so that a range edge exactly at 5 uA / k keeps k
        let fewest = (STATE_HIGH_A / self.high - SLACK).ceil().max(1.0);
        let most = (STATE_LOW_A / self.low + SLACK).floor();
        (fewest <= most).then_some((fewest as u32, most as u32))
    }
}

/// Greatest floor of one state over the corners
#[derive(Debug, Clone, PartialEq)]
pub struct FloorMaximum {
    pub state: String,
    pub sink: f64,
    pub corner: String,
}

impl Study {
    /// Read and check a points file
    pub fn load(path: &Path) -> anyhow::Result<Study> {
        let text = std::fs::read_to_string(path).map_err(|error| {
            anyhow::anyhow!("cannot read points file {}: {error}", path.display())
        })?;
        Ok(Study::parse(&path.display().to_string(), &text)?)
    }

    /// Check the text of a points file, naming the file in refusals
    pub fn parse(file: &str, text: &str) -> Result<Study, PointsError> {
        Reader { file }.read(text)
    }

    /// Find a candidate by name
    pub fn candidate(&self, name: &str) -> anyhow::Result<&Candidate> {
        self.candidates
            .iter()
            .find(|candidate| candidate.name == name)
            .ok_or_else(|| {
                let names: Vec<&str> = self
                    .candidates
                    .iter()
                    .map(|candidate| candidate.name.as_str())
                    .collect();
                anyhow::anyhow!(
                    "unknown candidate `{name}`, {} holds {}",
                    self.file,
                    names.join(", ")
                )
            })
    }
}

impl Candidate {
    /// Gate area of a number of input fingers, in um2
    pub fn input_area_um2(&self, fingers: u32) -> f64 {
        f64::from(fingers) * self.width * self.length
    }

    /// Gate area of the fingers that the bench selects in one branch, in um2
    pub fn selected_area_um2(&self) -> f64 {
        self.input_area_um2(SELECTED_FINGERS)
    }

    /// Injection currents of the sweep, increasing
    pub fn currents(&self) -> Vec<f64> {
        self.sweeps[0]
            .points
            .iter()
            .map(|point| point.current)
            .collect()
    }

    /// Whether a point keeps a gain limit and the headroom at every corner and state
    pub fn passes(&self, index: usize, limit_pct: f64) -> bool {
        self.sweeps.iter().all(|sweep| {
            let point = &sweep.points[index];
            !breaks_gain(point.error_pct(), limit_pct)
                && !lacks_headroom(point.headroom_mv(sweep.vdd))
        })
    }

    /// Longest run of passing points at a limit, the lower one on a tie
    pub fn range(&self, limit_pct: f64) -> Option<CurrentRange> {
        // Find the longest run
        let currents = self.currents();
        let mut best: Option<(usize, usize)> = None;
        let mut start: Option<usize> = None;
        for index in 0..=currents.len() {
            let passing = index < currents.len() && self.passes(index, limit_pct);
            match (passing, start) {
                (true, None) => start = Some(index),
                (false, Some(first)) => {
                    let last = index - 1;
                    // A later run must be strictly longer, so that a tie keeps the lower run
                    if best.is_none_or(|(low, high)| last - first > high - low) {
                        best = Some((first, last));
                    }
                    start = None;
                }
                _ => {}
            }
        }

        // Describe the points next to it
        let (first, last) = best?;
        Some(CurrentRange {
            low: currents[first],
            high: currents[last],
            below: first
                .checked_sub(1)
                .map(|index| self.edge(index, limit_pct)),
            above: (last + 1 < currents.len()).then(|| self.edge(last + 1, limit_pct)),
        })
    }

    /// Failing corner of a point, the worst gain breaker or else the least headroom
    pub fn edge(&self, index: usize, limit_pct: f64) -> Edge {
        // Pick the largest error among the corners that break the limit
        let mut pick: Option<&Sweep> = None;
        for sweep in &self.sweeps {
            let error = sweep.points[index].error_pct();
            let worse =
                pick.is_none_or(|other| error.abs() > other.points[index].error_pct().abs());
            if breaks_gain(error, limit_pct) && worse {
                pick = Some(sweep);
            }
        }

        // Pick the least headroom when no corner breaks it
        let sweep = pick.unwrap_or_else(|| {
            let mut least = &self.sweeps[0];
            for sweep in &self.sweeps[1..] {
                if sweep.points[index].headroom_mv(sweep.vdd)
                    < least.points[index].headroom_mv(least.vdd)
                {
                    least = sweep;
                }
            }
            least
        });

        let point = &sweep.points[index];
        Edge {
            current: point.current,
            corner: sweep.corner.clone(),
            state: sweep.state.clone(),
            error_pct: point.error_pct(),
            headroom_mv: point.headroom_mv(sweep.vdd),
            drain_offset_mv: point.drain_offset_mv(),
        }
    }

    /// Greatest floor of every state over the corners, the first in the file on a tie
    pub fn floor_maxima(&self) -> Vec<FloorMaximum> {
        let mut maxima: Vec<FloorMaximum> = Vec::new();
        for floor in &self.floors {
            match maxima
                .iter_mut()
                .find(|maximum| maximum.state == floor.state)
            {
                Some(maximum) => {
                    if floor.sink > maximum.sink {
                        maximum.sink = floor.sink;
                        maximum.corner = floor.corner.clone();
                    }
                }
                None => maxima.push(FloorMaximum {
                    state: floor.state.clone(),
                    sink: floor.sink,
                    corner: floor.corner.clone(),
                }),
            }
        }
        maxima
    }
}

impl Samples {
    /// Read and check a samples file against the study of its points file
    pub fn load(path: &Path, study: &Study) -> anyhow::Result<Samples> {
        Samples::load_with_edges(path, study, None)
    }

    /// Check the text of a samples file, naming the file in refusals
    pub fn parse(file: &str, text: &str, study: &Study) -> Result<Samples, PointsError> {
        Samples::parse_with_edges(file, text, study, None)
    }

    /// Read and check a samples file against a points file and the band edges of its chosen candidate
    pub fn load_with_edges(
        path: &Path,
        study: &Study,
        edges: Option<&Edges>,
    ) -> anyhow::Result<Samples> {
        let text = std::fs::read_to_string(path).map_err(|error| {
            anyhow::anyhow!("cannot read samples file {}: {error}", path.display())
        })?;
        Ok(Samples::parse_with_edges(
            &path.display().to_string(),
            &text,
            study,
            edges,
        )?)
    }

    /// Check the text of a samples file with the band edges, naming the file in refusals
    pub fn parse_with_edges(
        file: &str,
        text: &str,
        study: &Study,
        edges: Option<&Edges>,
    ) -> Result<Samples, PointsError> {
        SamplesReader { file, study, edges }.read(text)
    }
}

impl Edges {
    /// Read and check an edge points file against the chosen candidate of a study
    pub fn load(path: &Path, study: &Study, chosen: &str) -> anyhow::Result<Edges> {
        let chosen = study.candidate(chosen)?;
        let text = std::fs::read_to_string(path).map_err(|error| {
            anyhow::anyhow!("cannot read edge points file {}: {error}", path.display())
        })?;
        Ok(Edges::parse(
            &path.display().to_string(),
            &text,
            study,
            chosen,
        )?)
    }

    /// Check the text of an edge points file, naming the file in refusals
    pub fn parse(
        file: &str,
        text: &str,
        study: &Study,
        chosen: &Candidate,
    ) -> Result<Edges, PointsError> {
        // Read it with every check of a points file
        let edges = Study::parse(file, text)?;
        let first_line = |matches: &dyn Fn(&[&str]) -> bool| -> usize {
            text.lines()
                .enumerate()
                .skip(2)
                .find(|(_, content)| matches(&content.split(',').collect::<Vec<&str>>()))
                .map_or(3, |(index, _)| index + 1)
        };

        // Refuse another candidate than the chosen one
        for candidate in &edges.candidates {
            if candidate.name != chosen.name {
                return Err(refusal(
                    file,
                    first_line(&|fields| fields[0] == candidate.name),
                    format!(
                        "candidate {} is not the chosen candidate {}, which alone runs at the band edges",
                        candidate.name, chosen.name
                    ),
                ));
            }
        }
        let candidate = edges
            .candidates
            .into_iter()
            .next()
            .expect("a points file holds a candidate");
        let line = first_line(&|_| true);

        // Refuse other sizes than the chosen candidate has in the points file
        let differences = [
            ("variant", chosen.variant.clone(), candidate.variant.clone()),
            (
                "width_um",
                chosen.width.to_string(),
                candidate.width.to_string(),
            ),
            (
                "length_um",
                chosen.length.to_string(),
                candidate.length.to_string(),
            ),
            (
                "ratio",
                chosen.ratio.to_string(),
                candidate.ratio.to_string(),
            ),
        ];
        for (field, points, edge) in differences {
            if points != edge {
                return Err(refusal(
                    file,
                    line,
                    format!(
                        "candidate {} has {field} {edge}, but {points} in {}",
                        candidate.name, study.file
                    ),
                ));
            }
        }

        // Refuse a corner of the points file
        for corner in &edges.corners {
            if study.corners.contains(corner) {
                return Err(refusal(
                    file,
                    first_line(&|fields| fields[5] == corner),
                    format!(
                        "corner {corner} is a corner of {}, not a band edge",
                        study.file
                    ),
                ));
            }
        }

        // Refuse other states than the points file sweeps
        let swept = sweep_states(chosen);
        let states = sweep_states(&candidate);
        for state in &states {
            if !swept.contains(state) {
                return Err(refusal(
                    file,
                    first_line(&|fields| fields[7] == "point" && fields[8] == *state),
                    format!(
                        "candidate {} sweeps state {state}, which {} does not sweep",
                        candidate.name, study.file
                    ),
                ));
            }
        }
        if let Some(state) = swept.iter().find(|state| !states.contains(state)) {
            return Err(refusal(
                file,
                line,
                format!(
                    "candidate {} does not sweep state {state}, which {} sweeps",
                    candidate.name, study.file
                ),
            ));
        }

        // Refuse other currents than the points file sweeps
        let currents = chosen.currents();
        for current in candidate.currents() {
            if !currents.contains(&current) {
                return Err(refusal(
                    file,
                    first_line(&|fields| {
                        fields[7] == "point" && fields[9].parse::<f64>() == Ok(current)
                    }),
                    format!(
                        "candidate {} sweeps {current:e} A, which {} does not sweep",
                        candidate.name, study.file
                    ),
                ));
            }
        }
        if let Some(current) = currents
            .iter()
            .find(|current| !candidate.currents().contains(current))
        {
            return Err(refusal(
                file,
                line,
                format!(
                    "candidate {} lacks {current:e} A, which {} sweeps",
                    candidate.name, study.file
                ),
            ));
        }

        Ok(Edges {
            file: file.to_string(),
            rows: edges.rows,
            corners: edges.corners,
            candidate,
        })
    }
}

/// States of the sweeps of a candidate, in order of first appearance
fn sweep_states(candidate: &Candidate) -> Vec<&str> {
    let mut states: Vec<&str> = Vec::new();
    for sweep in &candidate.sweeps {
        if !states.contains(&sweep.state.as_str()) {
            states.push(&sweep.state);
        }
    }
    states
}

impl SampledCandidate {
    /// Sampled corner by name
    pub fn corner(&self, name: &str) -> Option<&SampledCorner> {
        self.corners.iter().find(|corner| corner.corner == name)
    }

    /// Spread of the samples of one corner at every current, in increasing current
    pub fn spreads(&self, corner: &SampledCorner) -> Vec<Spread> {
        corner
            .currents
            .iter()
            .map(|current| current.spread(self.area_um2))
            .collect()
    }
}

impl SampledCurrent {
    /// Spread of two samples or more, with the coefficient for an area per branch in um2
    pub fn spread(&self, area_um2: f64) -> Spread {
        // Find mean and sample sigma
        let count = self.samples.len();
        let mean = self
            .samples
            .iter()
            .map(|sample| sample.error_pct)
            .sum::<f64>()
            / count as f64;
        let variance = self
            .samples
            .iter()
            .map(|sample| (sample.error_pct - mean).powi(2))
            .sum::<f64>()
            / (count - 1) as f64;

        // Pick the worst sample
        let mut worst = &self.samples[0];
        for sample in &self.samples[1..] {
            if sample.error_pct.abs() > worst.error_pct.abs() {
                worst = sample;
            }
        }

        // Divide by 2/A, since the input and output branches have the same area A
        Spread {
            current: self.current,
            samples: count,
            mean_pct: mean,
            sigma_pct: variance.sqrt(),
            worst_pct: worst.error_pct,
            worst_seed: worst.seed,
            coefficient: variance / (2.0 / area_um2),
        }
    }
}

/// Whether a gain error lies outside a limit
fn breaks_gain(error_pct: f64, limit_pct: f64) -> bool {
    error_pct.abs() > limit_pct + SLACK
}

/// Whether a headroom lies under the specification
fn lacks_headroom(headroom_mv: f64) -> bool {
    headroom_mv < HEADROOM_MV - SLACK
}

/// Readable table of the ranges and floors of every candidate
pub fn report(study: &Study) -> String {
    // Tabulate ranges
    let mut rows = vec![[
        "candidate",
        "limit",
        "range",
        "span",
        "inputs",
        "below the range",
        "above the range",
    ]
    .map(String::from)
    .to_vec()];
    for candidate in &study.candidates {
        for limit in LIMITS_PCT {
            let mut row = vec![candidate.name.clone(), format!("{limit} %")];
            match candidate.range(limit) {
                Some(range) => row.extend([
                    format!("{:.4e} to {:.4e} A", range.low, range.high),
                    format!("{:.4}", range.span()),
                    inputs_text(&range, candidate),
                    edge_text(range.below.as_ref()),
                    edge_text(range.above.as_ref()),
                ]),
                None => row.push("none".to_string()),
            }
            rows.push(row);
        }
    }
    let mut text = table(&rows);

    // Tabulate floors
    let mut rows = vec![["candidate", "state", "floor", "corner"]
        .map(String::from)
        .to_vec()];
    for candidate in &study.candidates {
        for maximum in candidate.floor_maxima() {
            rows.push(vec![
                candidate.name.clone(),
                maximum.state,
                format!("{:.4e} A", maximum.sink),
                maximum.corner,
            ]);
        }
    }
    text.push('\n');
    text.push_str(&table(&rows));
    text
}

/// Selected input fingers and largest input gate area for the table
fn inputs_text(range: &CurrentRange, candidate: &Candidate) -> String {
    match range.inputs() {
        Some((fewest, most)) => format!(
            "{fewest} to {most}, {:.1} um2",
            candidate.input_area_um2(most)
        ),
        None => "none".to_string(),
    }
}

/// Failing corner of an edge for the table
fn edge_text(edge: Option<&Edge>) -> String {
    match edge {
        Some(edge) => format!(
            "{:.4e} A {} {} error {:+.2} % headroom {:.2} mV offset {:+.2} mV",
            edge.current,
            edge.corner,
            edge.state,
            edge.error_pct,
            edge.headroom_mv,
            edge.drain_offset_mv
        ),
        None => "none".to_string(),
    }
}

/// Text of ranges.csv
pub fn ranges_csv(study: &Study) -> String {
    let mut text = format!(
        "# dubiq finger wrote this file from {}\n\
         candidate,variant,width_um,length_um,ratio,limit_pct,low_a,high_a,span,\
         inputs_fewest,inputs_most,input_area_um2,low_edge_corner,low_edge_state,low_edge_error_pct,\
         low_edge_headroom_mv,low_edge_drain_offset_mv,high_edge_corner,high_edge_state,high_edge_error_pct,high_edge_headroom_mv,high_edge_drain_offset_mv\n",
        study.file
    );
    for candidate in &study.candidates {
        for limit in LIMITS_PCT {
            let _ = write!(
                text,
                "{},{},{},{},{},{limit},",
                candidate.name,
                candidate.variant,
                candidate.width,
                candidate.length,
                candidate.ratio
            );
            match candidate.range(limit) {
                Some(range) => {
                    let inputs = match range.inputs() {
                        Some((fewest, most)) => {
                            format!("{fewest},{most},{:.2}", candidate.input_area_um2(most))
                        }
                        None => ",,".to_string(),
                    };
                    let _ = writeln!(
                        text,
                        "{:e},{:e},{:.4},{inputs},{},{}",
                        range.low,
                        range.high,
                        range.span(),
                        edge_fields(range.below.as_ref()),
                        edge_fields(range.above.as_ref())
                    );
                }
                None => text.push_str("none,,,,,,,,,,,,,,,\n"),
            }
        }
    }
    text
}

/// Corner, error, headroom and drain offset fields of an edge, empty without one
fn edge_fields(edge: Option<&Edge>) -> String {
    match edge {
        Some(edge) => format!(
            "{},{},{:.2},{:.2},{:.2}",
            edge.corner, edge.state, edge.error_pct, edge.headroom_mv, edge.drain_offset_mv
        ),
        None => ",,,,".to_string(),
    }
}

/// Text of floors.csv
pub fn floors_csv(study: &Study) -> String {
    let mut text = format!(
        "# dubiq finger wrote this file from {}\ncandidate,state,sink_a,corner\n",
        study.file
    );
    for candidate in &study.candidates {
        for maximum in candidate.floor_maxima() {
            let _ = writeln!(
                text,
                "{},{},{:e},{}",
                candidate.name, maximum.state, maximum.sink, maximum.corner
            );
        }
    }
    text
}

/// Text of the per-finger table of one candidate, its corners followed by its band edges
pub fn finger_csv(study: &Study, candidate: &Candidate, edges: Option<&Edges>) -> String {
    let source = match edges {
        Some(edges) => format!("{} and {}", study.file, edges.file),
        None => study.file.clone(),
    };
    let mut text = format!(
        "# dubiq finger wrote this table from {source}, candidate {}\ncorner,state,vdd_v,current_a,sink_a,injct_v\n",
        candidate.name
    );
    let edge_sweeps = edges.map_or(&[][..], |edges| &edges.candidate.sweeps[..]);
    for sweep in candidate.sweeps.iter().chain(edge_sweeps) {
        for point in &sweep.points {
            let _ = writeln!(
                text,
                "{},{},{},{:e},{:e},{}",
                sweep.corner, sweep.state, sweep.vdd, point.current, point.sink, point.injct
            );
        }
    }
    text
}

/// Readable table of the mismatch spread of every sampled candidate
pub fn mismatch_report(samples: &Samples) -> String {
    let mut rows = vec![[
        "candidate",
        "corner",
        "current",
        "samples",
        "mean",
        "sigma",
        "worst",
        "c",
    ]
    .map(String::from)
    .to_vec()];
    for (candidate, corner, spread) in every_spread(samples) {
        rows.push(vec![
            candidate.name.clone(),
            corner.corner.clone(),
            format!("{:.4e} A", spread.current),
            spread.samples.to_string(),
            format!("{:+.3} %", spread.mean_pct),
            format!("{:.3} %", spread.sigma_pct),
            format!("{:+.3} % seed {}", spread.worst_pct, spread.worst_seed),
            format!("{:.1} %2 um2", spread.coefficient),
        ]);
    }
    table(&rows)
}

/// Spread at every current of every sampled candidate and corner, in file order
fn every_spread(samples: &Samples) -> Vec<(&SampledCandidate, &SampledCorner, Spread)> {
    let mut spreads = Vec::new();
    for candidate in &samples.candidates {
        for corner in &candidate.corners {
            for spread in candidate.spreads(corner) {
                spreads.push((candidate, corner, spread));
            }
        }
    }
    spreads
}

/// Text of mismatch.csv
pub fn mismatch_csv(samples: &Samples) -> String {
    let mut text = format!(
        "# dubiq finger wrote this file from {}\n{MISMATCH_HEADER}\n",
        samples.file
    );
    for (candidate, corner, spread) in every_spread(samples) {
        let _ = writeln!(
            text,
            "{},{},{:e},{},{:.3},{:.3},{:.3},{},{:.1}",
            candidate.name,
            corner.corner,
            spread.current,
            spread.samples,
            spread.mean_pct,
            spread.sigma_pct,
            spread.worst_pct,
            spread.worst_seed,
            spread.coefficient
        );
    }
    text
}

/// Write ranges.csv, floors.csv, the table of a chosen candidate and mismatch.csv under out
///
/// The files are written into a folder beside out and then moved into place, so
/// that out keeps its earlier files when any file of the set cannot be written.
/// The band edges go into the table of the chosen candidate alone.
pub fn write(
    study: &Study,
    out: &Path,
    chosen: Option<&str>,
    samples: Option<&Samples>,
    edges: Option<&Edges>,
) -> anyhow::Result<Vec<PathBuf>> {
    // Find the chosen candidate before writing anything
    let chosen = chosen.map(|name| study.candidate(name)).transpose()?;
    if let Some(edges) = edges {
        match chosen {
            Some(candidate) if candidate.name == edges.candidate.name => {}
            Some(candidate) => anyhow::bail!(
                "{} holds band edges of candidate {}, not of the chosen candidate {}",
                edges.file,
                edges.candidate.name,
                candidate.name
            ),
            None => anyhow::bail!(
                "{} holds band edges, which need a chosen candidate",
                edges.file
            ),
        }
    }

    // Gather the texts of the set
    let mut files = vec![
        ("ranges.csv".to_string(), ranges_csv(study)),
        ("floors.csv".to_string(), floors_csv(study)),
    ];
    if let Some(candidate) = chosen {
        files.push((
            format!("{}.csv", candidate.name),
            finger_csv(study, candidate, edges),
        ));
    }
    if let Some(samples) = samples {
        files.push(("mismatch.csv".to_string(), mismatch_csv(samples)));
    }

    // Write the set into a staging folder beside out and move it into place
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let staging = staging_folder(out)?;
    let result = write_set(&staging, out, &files);

    // Keep the staging folder only when it still holds earlier files that could not be put back
    if !staging.join(PREVIOUS).exists() {
        let _ = std::fs::remove_dir_all(&staging);
    }
    result
}

/// Folder inside the staging folder that holds the files that the set replaces
const PREVIOUS: &str = "previous";

/// Create an empty staging folder beside out, on the same file system
fn staging_folder(out: &Path) -> anyhow::Result<PathBuf> {
    let absolute =
        std::fs::canonicalize(out).with_context(|| format!("cannot find {}", out.display()))?;
    let (Some(parent), Some(name)) = (absolute.parent(), absolute.file_name()) else {
        anyhow::bail!(
            "cannot write beside {}, which has no parent folder",
            absolute.display()
        );
    };
    let staging = parent.join(format!(
        ".{}.writing.{}",
        name.to_string_lossy(),
        std::process::id()
    ));

    // Refuse a staging folder left by an earlier run, because it may hold the only copy of earlier files
    std::fs::create_dir(&staging).with_context(|| {
        format!(
            "cannot create {}, look into a folder left there by an earlier run and remove it",
            staging.display()
        )
    })?;
    Ok(staging)
}

/// Write every file into staging, then move each into out, putting the earlier files back on a failure
fn write_set(
    staging: &Path,
    out: &Path,
    files: &[(String, String)],
) -> anyhow::Result<Vec<PathBuf>> {
    // Write the set
    for (name, text) in files {
        let path = staging.join(name);
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }

    // Move the files into place, moving each earlier file aside
    // Leave a folder in the place of a file where it is, so that the move fails on it
    // instead of carrying the folder off with the earlier files.
    let previous = staging.join(PREVIOUS);
    let mut placed: Vec<&str> = Vec::new();
    let mut kept: Vec<&str> = Vec::new();
    for (name, _) in files {
        let target = out.join(name);
        let step = (|| -> anyhow::Result<()> {
            if std::fs::symlink_metadata(&target).is_ok_and(|metadata| !metadata.is_dir()) {
                std::fs::create_dir_all(&previous)
                    .with_context(|| format!("cannot create {}", previous.display()))?;
                std::fs::rename(&target, previous.join(name))
                    .with_context(|| format!("cannot move {} aside", target.display()))?;
                kept.push(name);
            }
            std::fs::rename(staging.join(name), &target)
                .with_context(|| format!("cannot write {}", target.display()))?;
            placed.push(name);
            Ok(())
        })();
        if let Err(error) = step {
            return Err(match put_back(&previous, out, &placed, &kept) {
                Ok(()) => error.context(format!("{} keeps its earlier files", out.display())),
                Err(undo) => undo.context(error),
            });
        }
    }

    // Drop the earlier files
    if previous.exists() {
        std::fs::remove_dir_all(&previous)
            .with_context(|| format!("cannot remove {}", previous.display()))?;
    }
    Ok(files.iter().map(|(name, _)| out.join(name)).collect())
}

/// Remove the placed files of a failed set and put the earlier files back
fn put_back(previous: &Path, out: &Path, placed: &[&str], kept: &[&str]) -> anyhow::Result<()> {
    for name in placed {
        let path = out.join(name);
        std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
    }
    for name in kept {
        std::fs::rename(previous.join(name), out.join(name)).with_context(|| {
            format!(
                "cannot put back {}, it is in {}",
                out.join(name).display(),
                previous.display()
            )
        })?;
    }
    std::fs::remove_dir(previous).ok();
    Ok(())
}

/// Kind of a measurement row
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
enum Record {
    Point,
    Floor,
}

/// One measurement row as written
struct Row<'a> {
    candidate: &'a str,
    variant: &'a str,
    width: f64,
    length: f64,
    ratio: f64,
    corner: &'a str,
    vdd: f64,
    record: Record,
    state: &'a str,
    current: f64,
    point: Point,
}

/// Rows of one candidate gathered so far
struct Gathered {
    name: String,
    variant: String,
    width: f64,
    length: f64,
    ratio: f64,
    line: usize,
    sweeps: Vec<GatheredSweep>,
    floors: Vec<Floor>,
}

/// Rows of one candidate at one corner and state gathered so far, with their lines
struct GatheredSweep {
    corner: String,
    state: String,
    line: usize,
    points: Vec<(usize, Point)>,
}

/// Row identity for the duplicate check, with the current as bits
type RowKey = (String, String, Record, String, u64);

/// Refusal at one line of a file
fn refusal(file: &str, line: usize, message: String) -> PointsError {
    PointsError {
        file: file.to_string(),
        line,
        message,
    }
}

/// Check the generator comment and the header, and return every line
fn table_lines<'a>(file: &str, text: &'a str, header: &str) -> Result<Vec<&'a str>, PointsError> {
    if text.trim().is_empty() {
        return Err(refusal(file, 1, "the file is empty".into()));
    }
    let lines: Vec<&str> = text.lines().collect();

    // Refuse a file cut short
    if let Some(line) = crate::report::cut_short(text) {
        return Err(refusal(file, line, crate::report::CUT_SHORT.into()));
    }

    // Check the comment and the header
    if !lines[0].starts_with("# ") {
        return Err(refusal(
            file,
            1,
            "the first line must be the generator comment, starting with `# `".into(),
        ));
    }
    match lines.get(1) {
        Some(found) if *found == header => Ok(lines),
        Some(found) => Err(refusal(
            file,
            2,
            format!("wrong header `{found}`, expected `{header}`"),
        )),
        None => Err(refusal(
            file,
            2,
            format!("the header `{header}` is missing"),
        )),
    }
}

/// Fields of one row in the columns of its header
struct Fields<'file, 'a> {
    file: &'file str,
    line: usize,
    names: Vec<&'static str>,
    fields: Vec<&'a str>,
}

impl<'file, 'a> Fields<'file, 'a> {
    /// Split a row and check its field count
    fn split(
        file: &'file str,
        line: usize,
        header: &'static str,
        content: &'a str,
    ) -> Result<Fields<'file, 'a>, PointsError> {
        let names: Vec<&str> = header.split(',').collect();
        let fields: Vec<&str> = content.split(',').collect();
        if fields.len() != names.len() {
            return Err(refusal(
                file,
                line,
                format!("{} fields, expected {}", fields.len(), names.len()),
            ));
        }
        Ok(Fields {
            file,
            line,
            names,
            fields,
        })
    }

    /// Field as written, refusing an empty one
    fn text(&self, position: usize) -> Result<&'a str, PointsError> {
        match self.fields[position] {
            "" => Err(refusal(
                self.file,
                self.line,
                format!("{} is empty", self.names[position]),
            )),
            field => Ok(field),
        }
    }

    /// Field as a finite number
    fn number(&self, position: usize) -> Result<f64, PointsError> {
        let field = self.text(position)?;
        let value: f64 = field.parse().map_err(|_| {
            refusal(
                self.file,
                self.line,
                format!("{} `{field}` is not a number", self.names[position]),
            )
        })?;
        if !value.is_finite() {
            return Err(refusal(
                self.file,
                self.line,
                format!("{} `{field}` is not a finite number", self.names[position]),
            ));
        }
        Ok(value)
    }
}

/// Checks of one points file
struct Reader<'a> {
    file: &'a str,
}

impl Reader<'_> {
    /// Check every row and build the study
    fn read(&self, text: &str) -> Result<Study, PointsError> {
        // Check the comment and the header
        let lines = table_lines(self.file, text, HEADER)?;

        // Gather rows, checking each against the rows before it
        let mut gathered: Vec<Gathered> = Vec::new();
        let mut corners: Vec<(String, f64, usize)> = Vec::new();
        let mut seen: HashMap<RowKey, usize> = HashMap::new();
        for (index, content) in lines.iter().enumerate().skip(2) {
            let line = index + 1;
            let row = self.row(line, content)?;

            // Refuse a duplicate row
            // A current written as -0 keys as 0, since the two compare equal as numbers.
            let bits = if row.current == 0.0 {
                0
            } else {
                row.current.to_bits()
            };
            let key = (
                row.candidate.to_string(),
                row.corner.to_string(),
                row.record,
                row.state.to_string(),
                bits,
            );
            if let Some(first) = seen.get(&key) {
                return Err(self.refuse(
                    line,
                    format!(
                        "duplicate of line {first}, candidate {} corner {} state {} current {:e} A",
                        row.candidate, row.corner, row.state, row.current
                    ),
                ));
            }
            seen.insert(key, line);

            // Check the corner supply
            match corners.iter().find(|(name, _, _)| name == row.corner) {
                Some((_, vdd, first)) if *vdd != row.vdd => {
                    return Err(self.refuse(
                        line,
                        format!(
                            "corner {} has vdd_v {}, but {} on line {first}",
                            row.corner, row.vdd, vdd
                        ),
                    ))
                }
                Some(_) => {}
                None => corners.push((row.corner.to_string(), row.vdd, line)),
            }

            // Check the candidate sizes
            let position = match gathered
                .iter()
                .position(|other| other.name == row.candidate)
            {
                Some(position) => {
                    self.same_candidate(&gathered[position], &row, line)?;
                    position
                }
                None => {
                    gathered.push(Gathered {
                        name: row.candidate.to_string(),
                        variant: row.variant.to_string(),
                        width: row.width,
                        length: row.length,
                        ratio: row.ratio,
                        line,
                        sweeps: Vec::new(),
                        floors: Vec::new(),
                    });
                    gathered.len() - 1
                }
            };

            // Keep the row
            let candidate = &mut gathered[position];
            match row.record {
                Record::Point => {
                    let sweep =
                        match candidate.sweeps.iter().position(|sweep| {
                            sweep.corner == row.corner && sweep.state == row.state
                        }) {
                            Some(sweep) => sweep,
                            None => {
                                candidate.sweeps.push(GatheredSweep {
                                    corner: row.corner.to_string(),
                                    state: row.state.to_string(),
                                    line,
                                    points: Vec::new(),
                                });
                                candidate.sweeps.len() - 1
                            }
                        };
                    candidate.sweeps[sweep].points.push((line, row.point));
                }
                Record::Floor => candidate.floors.push(Floor {
                    state: row.state.to_string(),
                    corner: row.corner.to_string(),
                    sink: row.point.sink,
                }),
            }
        }
        if gathered.is_empty() {
            return Err(self.refuse(3, "the file holds no rows after the header".into()));
        }

        // Check corners and currents of every candidate
        let mut candidates = Vec::new();
        for candidate in &gathered {
            candidates.push(self.candidate(candidate, &gathered, &corners)?);
        }
        Ok(Study {
            file: self.file.to_string(),
            rows: lines.len() - 2,
            corners: corners.into_iter().map(|(name, _, _)| name).collect(),
            candidates,
        })
    }

    /// Check that a row repeats the sizes of its candidate
    fn same_candidate(&self, first: &Gathered, row: &Row, line: usize) -> Result<(), PointsError> {
        let differences = [
            ("variant", first.variant.clone(), row.variant.to_string()),
            ("width_um", first.width.to_string(), row.width.to_string()),
            (
                "length_um",
                first.length.to_string(),
                row.length.to_string(),
            ),
            ("ratio", first.ratio.to_string(), row.ratio.to_string()),
        ];
        for (field, before, now) in differences {
            if before != now {
                return Err(self.refuse(
                    line,
                    format!(
                        "candidate {} has {field} {now}, but {before} on line {}",
                        first.name, first.line
                    ),
                ));
            }
        }
        Ok(())
    }

    /// Check the corners and currents of one candidate and build it
    fn candidate(
        &self,
        candidate: &Gathered,
        gathered: &[Gathered],
        corners: &[(String, f64, usize)],
    ) -> Result<Candidate, PointsError> {
        // Refuse a candidate without points
        if candidate.sweeps.is_empty() {
            return Err(self.refuse(
                candidate.line,
                format!("candidate {} has no point rows", candidate.name),
            ));
        }

        // Collect the point states in order of first appearance
        let mut states: Vec<&str> = Vec::new();
        for sweep in &candidate.sweeps {
            if !states.contains(&sweep.state.as_str()) {
                states.push(&sweep.state);
            }
        }

        // Refuse a missing corner or state, naming where it appears
        let mut sweeps: Vec<&GatheredSweep> = Vec::new();
        for (corner, _, first_line) in corners {
            for state in &states {
                match candidate
                    .sweeps
                    .iter()
                    .find(|sweep| sweep.corner == *corner && sweep.state == *state)
                {
                    Some(sweep) => sweeps.push(sweep),
                    None => {
                        let elsewhere = candidate
                            .sweeps
                            .iter()
                            .find(|sweep| sweep.state == *state)
                            .expect("every state comes from a sweep");
                        let message = if candidate
                            .sweeps
                            .iter()
                            .any(|sweep| sweep.corner == *corner)
                        {
                            format!(
                                "candidate {} has no points in state {state} at corner {corner}, which it sweeps at corner {} on line {}",
                                candidate.name, elsewhere.corner, elsewhere.line
                            )
                        } else {
                            let (other, line) = gathered
                                .iter()
                                .find_map(|other| {
                                    other
                                        .sweeps
                                        .iter()
                                        .find(|sweep| sweep.corner == *corner)
                                        .map(|sweep| (other.name.as_str(), sweep.line))
                                })
                                .unwrap_or(("a floor row", *first_line));
                            format!(
                                "candidate {} has no rows at corner {corner}, which {} has on line {line}",
                                candidate.name,
                                if other == "a floor row" {
                                    other.to_string()
                                } else {
                                    format!("candidate {other}")
                                }
                            )
                        };
                        return Err(self.refuse(candidate.line, message));
                    }
                }
            }
        }

        // Refuse a corner whose currents differ from the first corner
        let reference = sweeps[0];
        for sweep in &sweeps[1..] {
            for (line, point) in &sweep.points {
                if !reference
                    .points
                    .iter()
                    .any(|(_, other)| other.current == point.current)
                {
                    return Err(self.refuse(
                        *line,
                        format!(
                            "candidate {} sweeps {:e} A at corner {} state {} but not at corner {} state {}",
                            candidate.name,
                            point.current,
                            sweep.corner,
                            sweep.state,
                            reference.corner,
                            reference.state
                        ),
                    ));
                }
            }
            for (line, point) in &reference.points {
                if !sweep
                    .points
                    .iter()
                    .any(|(_, other)| other.current == point.current)
                {
                    return Err(self.refuse(
                        sweep.line,
                        format!(
                            "candidate {} at corner {} state {} lacks {:e} A, which corner {} state {} sweeps on line {line}",
                            candidate.name,
                            sweep.corner,
                            sweep.state,
                            point.current,
                            reference.corner,
                            reference.state
                        ),
                    ));
                }
            }
        }

        // Sort the points by current
        let sweeps = sweeps
            .iter()
            .map(|sweep| {
                let vdd = corners
                    .iter()
                    .find(|(corner, _, _)| *corner == sweep.corner)
                    .map(|(_, vdd, _)| *vdd)
                    .expect("every sweep corner is a corner");
                let mut points: Vec<Point> = sweep.points.iter().map(|(_, point)| *point).collect();
                points.sort_by(|one, other| one.current.total_cmp(&other.current));
                Sweep {
                    corner: sweep.corner.clone(),
                    state: sweep.state.clone(),
                    vdd,
                    points,
                }
            })
            .collect();
        Ok(Candidate {
            name: candidate.name.clone(),
            variant: candidate.variant.clone(),
            width: candidate.width,
            length: candidate.length,
            ratio: candidate.ratio,
            sweeps,
            floors: candidate.floors.clone(),
        })
    }

    /// Split and check one measurement row
    fn row<'a>(&self, line: usize, content: &'a str) -> Result<Row<'a>, PointsError> {
        // Check the fields in column order
        let fields = Fields::split(self.file, line, HEADER, content)?;
        let candidate = fields.text(0)?;
        if candidate.contains(['/', '\\']) || candidate == "." || candidate == ".." {
            return Err(self.refuse(
                line,
                format!("candidate `{candidate}` cannot name its table file"),
            ));
        }
        let variant = fields.text(1)?;
        let width = fields.number(2)?;
        let length = fields.number(3)?;
        let ratio = fields.number(4)?;
        let corner = fields.text(5)?;
        let vdd = fields.number(6)?;
        let record = match fields.text(7)? {
            "point" => Record::Point,
            "floor" => Record::Floor,
            other => {
                return Err(
                    self.refuse(line, format!("record `{other}` is neither point nor floor"))
                )
            }
        };
        let state = fields.text(8)?;
        let current = fields.number(9)?;
        let point = Point {
            current,
            sink: fields.number(10)?,
            injct: fields.number(11)?,
            drain_in: fields.number(12)?,
            drain_out: fields.number(13)?,
        };

        // Check the record against its current and state
        match record {
            Record::Point if current <= 0.0 => {
                return Err(self.refuse(
                    line,
                    format!("point current_a `{}` must be above 0", fields.fields[9]),
                ))
            }
            Record::Floor if current != 0.0 => {
                return Err(self.refuse(
                    line,
                    format!("floor current_a `{}` must be 0", fields.fields[9]),
                ))
            }
            _ => {}
        }

        Ok(Row {
            candidate,
            variant,
            width,
            length,
            ratio,
            corner,
            vdd,
            record,
            state,
            current,
            point,
        })
    }

    /// Build a refusal at a line
    fn refuse(&self, line: usize, message: String) -> PointsError {
        refusal(self.file, line, message)
    }
}

/// One sample row as written
struct SampleRow {
    line: usize,
    seed: u64,
    current: f64,
    sink: f64,
}

/// Sample rows of one candidate gathered so far
struct GatheredSamples {
    name: String,
    area_um2: f64,
    /// Corners in order of first appearance
    corners: Vec<GatheredCorner>,
}

/// Sample rows of one candidate at one corner gathered so far
struct GatheredCorner {
    corner: String,
    line: usize,
    /// Seeds in order of first appearance, with their first line
    seeds: Vec<(u64, usize)>,
    /// Rows in file order
    rows: Vec<SampleRow>,
}

/// Sample identity for the duplicate check, with the current as bits
type SampleKey = (String, String, u64, u64);

/// Checks of one samples file against the study of its points file
struct SamplesReader<'a> {
    file: &'a str,
    study: &'a Study,
    edges: Option<&'a Edges>,
}

impl SamplesReader<'_> {
    /// Check every row and build the samples
    fn read(&self, text: &str) -> Result<Samples, PointsError> {
        // Check the comment and the header
        let lines = table_lines(self.file, text, SAMPLES_HEADER)?;

        // Gather rows, checking each against the rows before it
        let mut gathered: Vec<GatheredSamples> = Vec::new();
        let mut seen: HashMap<SampleKey, usize> = HashMap::new();
        for (index, content) in lines.iter().enumerate().skip(2) {
            let line = index + 1;
            let (candidate, corner, row) = self.row(line, content)?;

            // Refuse a duplicate row
            let key = (
                candidate.to_string(),
                corner.to_string(),
                row.seed,
                row.current.to_bits(),
            );
            if let Some(first) = seen.get(&key) {
                return Err(self.refuse(
                    line,
                    format!(
                        "duplicate of line {first}, candidate {candidate} corner {corner} seed {} current {:e} A",
                        row.seed, row.current
                    ),
                ));
            }
            seen.insert(key, line);

            // Refuse a corner that the study did not run
            let edges = self
                .edges
                .filter(|edges| edges.corners.iter().any(|name| name == corner));
            if edges.is_none() && !self.study.corners.iter().any(|name| name == corner) {
                let mut message = format!(
                    "corner {corner} is not a corner of {}, which has {}",
                    self.study.file,
                    self.study.corners.join(", ")
                );
                if let Some(edges) = self.edges {
                    let _ = write!(
                        message,
                        ", nor a band edge of {}, which has {}",
                        edges.file,
                        edges.corners.join(", ")
                    );
                }
                return Err(self.refuse(line, message));
            }

            // Refuse a band edge of another candidate than the one that ran there
            if let Some(edges) = edges {
                if candidate != edges.candidate.name {
                    return Err(self.refuse(
                        line,
                        format!(
                            "candidate {candidate} did not run at band edge {corner}, which {} holds for candidate {} alone",
                            edges.file, edges.candidate.name
                        ),
                    ));
                }
            }

            // Find the candidate in the points file
            let position = match gathered.iter().position(|other| other.name == candidate) {
                Some(position) => position,
                None => {
                    let sized = self
                        .study
                        .candidates
                        .iter()
                        .find(|sized| sized.name == candidate)
                        .ok_or_else(|| {
                            let names: Vec<&str> = self
                                .study
                                .candidates
                                .iter()
                                .map(|sized| sized.name.as_str())
                                .collect();
                            self.refuse(
                                line,
                                format!(
                                    "candidate {candidate} is not in {}, which holds {}",
                                    self.study.file,
                                    names.join(", ")
                                ),
                            )
                        })?;
                    gathered.push(GatheredSamples {
                        name: candidate.to_string(),
                        area_um2: sized.selected_area_um2(),
                        corners: Vec::new(),
                    });
                    gathered.len() - 1
                }
            };

            // Keep the row under its corner
            let corners = &mut gathered[position].corners;
            let sampled = match corners.iter().position(|other| other.corner == corner) {
                Some(sampled) => sampled,
                None => {
                    corners.push(GatheredCorner {
                        corner: corner.to_string(),
                        line,
                        seeds: Vec::new(),
                        rows: Vec::new(),
                    });
                    corners.len() - 1
                }
            };
            let sampled = &mut corners[sampled];
            if !sampled.seeds.iter().any(|(seed, _)| *seed == row.seed) {
                sampled.seeds.push((row.seed, line));
            }
            sampled.rows.push(row);
        }
        if gathered.is_empty() {
            return Err(self.refuse(3, "the file holds no rows after the header".into()));
        }

        // Check seeds and currents of every candidate and corner
        let mut candidates = Vec::new();
        for candidate in &gathered {
            let mut corners = Vec::new();
            for corner in &candidate.corners {
                corners.push(self.corner(&candidate.name, corner)?);
            }
            candidates.push(SampledCandidate {
                name: candidate.name.clone(),
                area_um2: candidate.area_um2,
                corners,
            });
        }
        Ok(Samples {
            file: self.file.to_string(),
            rows: lines.len() - 2,
            candidates,
        })
    }

    /// Check the seeds and currents of one candidate at one corner and build it
    fn corner(&self, name: &str, corner: &GatheredCorner) -> Result<SampledCorner, PointsError> {
        // Refuse a single seed, which has no sigma
        let at = &corner.corner;
        if corner.seeds.len() < 2 {
            return Err(self.refuse(
                corner.line,
                format!("candidate {name} has 1 seed at corner {at}, a sigma needs 2 at least"),
            ));
        }

        // Refuse a seed whose currents differ from the first seed
        let rows_of = |seed: u64| -> Vec<&SampleRow> {
            corner.rows.iter().filter(|row| row.seed == seed).collect()
        };
        let (reference, _) = corner.seeds[0];
        let reference_rows = rows_of(reference);
        for (seed, first) in &corner.seeds[1..] {
            let rows = rows_of(*seed);
            for row in &rows {
                if !reference_rows
                    .iter()
                    .any(|other| other.current == row.current)
                {
                    return Err(self.refuse(
                        row.line,
                        format!(
                            "candidate {name} at corner {at} samples {:e} A at seed {seed} but not at seed {reference}",
                            row.current
                        ),
                    ));
                }
            }
            for row in &reference_rows {
                if !rows.iter().any(|other| other.current == row.current) {
                    return Err(self.refuse(
                        *first,
                        format!(
                            "candidate {name} at corner {at} and seed {seed} lacks {:e} A, which seed {reference} samples on line {}",
                            row.current, row.line
                        ),
                    ));
                }
            }
        }

        // Group the errors by current, increasing
        let mut currents: Vec<f64> = reference_rows.iter().map(|row| row.current).collect();
        currents.sort_by(f64::total_cmp);
        let currents = currents
            .into_iter()
            .map(|current| SampledCurrent {
                current,
                samples: corner
                    .rows
                    .iter()
                    .filter(|row| row.current == current)
                    .map(|row| Sample {
                        seed: row.seed,
                        error_pct: 100.0 * (row.sink / row.current - 1.0),
                    })
                    .collect(),
            })
            .collect();
        Ok(SampledCorner {
            corner: corner.corner.clone(),
            seeds: corner.seeds.iter().map(|(seed, _)| *seed).collect(),
            currents,
        })
    }

    /// Split and check one sample row
    fn row<'a>(
        &self,
        line: usize,
        content: &'a str,
    ) -> Result<(&'a str, &'a str, SampleRow), PointsError> {
        // Check the fields in column order
        let fields = Fields::split(self.file, line, SAMPLES_HEADER, content)?;
        let candidate = fields.text(0)?;
        let corner = fields.text(1)?;
        let seed = match fields.text(2)?.parse::<u64>() {
            Ok(seed) if seed >= 1 => seed,
            _ => {
                return Err(self.refuse(
                    line,
                    format!(
                        "seed `{}` must be a whole number of at least 1",
                        fields.fields[2]
                    ),
                ))
            }
        };
        let current = fields.number(3)?;
        let sink = fields.number(4)?;

        // Check the current
        if current <= 0.0 {
            return Err(self.refuse(
                line,
                format!("current_a `{}` must be above 0", fields.fields[3]),
            ));
        }

        Ok((
            candidate,
            corner,
            SampleRow {
                line,
                seed,
                current,
                sink,
            },
        ))
    }

    /// Build a refusal at a line
    fn refuse(&self, line: usize, message: String) -> PointsError {
        refusal(self.file, line, message)
    }
}
