//! Coverage and words

use crate::size::{Case, CaseCorner, Verdict};

/// Corners that share one word, with the band edges where the word must also keep from false flags
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub name: String,
    /// Corners where no false flag and detection are judged
    pub corners: Vec<usize>,
    /// Band edges where no false flag alone is judged
    pub edges: Vec<usize>,
}

impl Group {
    /// Corners and band edges where no false flag is judged
    pub fn safe_at(&self) -> impl Iterator<Item = &usize> {
        self.corners.iter().chain(&self.edges)
    }
}

/// How words are chosen: the corners that share a word
#[derive(Debug, Clone, PartialEq)]
pub struct Policy {
    pub name: String,
    pub groups: Vec<Group>,
}

impl Policy {
    /// One word for each test temperature, safe over its band, the temperatures in the order of their first corner
    ///
    /// The places are the corners and band edges of a case, in its order.
    pub fn per_temperature(places: &[CaseCorner]) -> Policy {
        let mut groups: Vec<(f64, Group)> = Vec::new();
        for (index, place) in places.iter().enumerate() {
            let position = match groups.iter().position(|(held, _)| *held == place.band) {
                Some(position) => position,
                None => {
                    let name = format!("{} C", place.band);
                    groups.push((place.band, Group { name, corners: Vec::new(), edges: Vec::new() }));
                    groups.len() - 1
                }
            };
            let group = &mut groups[position].1;
            if place.edge {
                group.edges.push(index);
            } else {
                group.corners.push(index);
            }
        }
        Policy {
            name: "a word for each test temperature".to_string(),
            groups: groups.into_iter().map(|(_, group)| group).collect(),
        }
    }

    /// One word for every corner and band edge, the published method
    pub fn one_word(places: &[CaseCorner]) -> Policy {
        let (edges, corners): (Vec<usize>, Vec<usize>) = (0..places.len()).partition(|index| places[*index].edge);
        Policy {
            name: "one word for every corner".to_string(),
            groups: vec![Group { name: "every corner".to_string(), corners, edges }],
        }
    }

    /// The same groups judged at their corners alone, without the band edges
    pub fn at_corners_alone(&self) -> Policy {
        Policy {
            name: format!("{} at the corners alone", self.name),
            groups: self
                .groups
                .iter()
                .map(|group| Group { name: group.name.clone(), corners: group.corners.clone(), edges: Vec::new() })
                .collect(),
        }
    }
}

/// Score of one state on one case and group: 0 when some corner or band edge of the group false flags, else 1 and the corners it detects
pub fn score(verdict: &Verdict, group: &Group) -> u8 {
    if group.safe_at().all(|corner| verdict.corners[*corner].safe) {
        1 + group.corners.iter().filter(|corner| verdict.corners[**corner].detects).count() as u8
    } else {
        0
    }
}

/// Scores of one state on every case and group, case by case
pub fn scores(verdicts: &[Verdict], policy: &Policy) -> Vec<u8> {
    let mut found = Vec::with_capacity(verdicts.len() * policy.groups.len());
    for verdict in verdicts {
        for group in &policy.groups {
            found.push(score(verdict, group));
        }
    }
    found
}

/// Predicted false flags and coverage of the best state of each case and group
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Tally {
    /// Cases and groups that no state keeps safe at every corner and band edge of the group
    pub false_flags: usize,
    /// Cases and corners detected by a state safe at every corner of its group
    pub coverage: usize,
}

/// Tally of the best of several states' scores
pub fn tally(states: &[&[u8]]) -> Tally {
    let length = states.first().map_or(0, |scores| scores.len());
    let mut best = vec![0u8; length];
    for scores in states {
        for (held, score) in best.iter_mut().zip(scores.iter()) {
            *held = (*held).max(*score);
        }
    }
    Tally {
        false_flags: best.iter().filter(|score| **score == 0).count(),
        coverage: best.iter().map(|score| usize::from(score.saturating_sub(1))).sum(),
    }
}

/// Why a case is not detected at a corner
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Reason {
    /// Some state detects at this corner alone, but no state safe at every corner of the word detects here and where the word detects
    Ratio,
    /// A state safe at every corner of the word detects here, but it false flags at a band edge of the word
    Band,
    /// No state's gain lies inside the window
    GainOutside,
    /// A state's gain times the injection keeps the window with its error, but its sink from the table does not
    SinksTooLittle,
    /// The injection lies below the least current of the per-finger table for every state
    BelowTable,
    /// The tested half with its defect draws nothing above zero
    NothingAboveZero,
}

impl Reason {
    /// Every reason, in the order that the sizer tells them apart
    pub const ALL: [Reason; 6] = [
        Reason::NothingAboveZero,
        Reason::BelowTable,
        Reason::Band,
        Reason::Ratio,
        Reason::SinksTooLittle,
        Reason::GainOutside,
    ];

    /// Short name as the words file writes it
    pub fn key(self) -> &'static str {
        match self {
            Reason::Ratio => "ratio",
            Reason::Band => "band",
            Reason::GainOutside => "gain",
            Reason::SinksTooLittle => "sink",
            Reason::BelowTable => "below",
            Reason::NothingAboveZero => "zero",
        }
    }

    /// Reason in words
    pub fn text(self) -> &'static str {
        match self {
            Reason::Ratio => "the ratio moves across the corners of the word by more than one state's window, so no state safe at all of them detects here as well as where the word detects",
            Reason::Band => "a state safe at every corner of the word detects here, but it false flags at a band edge of the word",
            Reason::GainOutside => "the gain that the window needs lies outside the usable states",
            Reason::SinksTooLittle => "a state's gain times the injection keeps the window, but the mirror's sink at that injection does not",
            Reason::BelowTable => "the injection lies below the least current of the per-finger table",
            Reason::NothingAboveZero => "the tested half and its defect draw nothing above zero",
        }
    }
}

/// Outcome of a word at one corner
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    Detected,
    Missed(Reason),
}

/// Word of one case and group
#[derive(Debug, Clone, PartialEq)]
pub struct Word {
    pub case: usize,
    pub group: usize,
    /// Index of the state among the states given
    pub state: usize,
    /// No state keeps the case safe at every corner of the group
    pub false_flag: bool,
    /// Outcome at each corner of the group
    pub outcomes: Vec<(usize, Outcome)>,
}

/// Word of every case and group from states in word order, each with its verdicts on every case
///
/// A case takes the first state safe at every corner and band edge of the
/// group that detects at the most of its corners. Where no state is safe, it
/// takes the state whose least margin over the group's corners and band edges
/// is greatest, the state with the
/// greatest least sink where the case is closest to safe, and is a predicted
/// false flag. On a tie the first state in word order is kept.
pub fn words(cases: &[Case], states: &[&[Verdict]], policy: &Policy) -> Vec<Word> {
    let mut found = Vec::new();
    for (case, data) in cases.iter().enumerate() {
        for (group_index, group) in policy.groups.iter().enumerate() {
            // Take the safe state that detects most
            let mut chosen: Option<(usize, u8)> = None;
            for (state, verdicts) in states.iter().enumerate() {
                let score = score(&verdicts[case], group);
                if score > 0 && chosen.is_none_or(|(_, held)| score > held) {
                    chosen = Some((state, score));
                }
            }

            // Take the state closest to safe otherwise
            let false_flag = chosen.is_none();
            let state = match chosen {
                Some((state, _)) => state,
                None => {
                    let mut closest: Option<(usize, f64)> = None;
                    for (state, verdicts) in states.iter().enumerate() {
                        let least = group
                            .safe_at()
                            .map(|corner| verdicts[case].corners[*corner].margin)
                            .fold(f64::INFINITY, f64::min);
                        if closest.is_none_or(|(_, held)| least > held) {
                            closest = Some((state, least));
                        }
                    }
                    match closest {
                        Some((state, _)) => state,
                        None => continue,
                    }
                }
            };

            // Give each corner its outcome
            let outcomes = group
                .corners
                .iter()
                .map(|corner| {
                    let judged = &states[state][case].corners[*corner];
                    if !false_flag && judged.detects {
                        (*corner, Outcome::Detected)
                    } else {
                        (*corner, Outcome::Missed(reason(data, states, case, group, *corner)))
                    }
                })
                .collect();
            found.push(Word { case, group: group_index, state, false_flag, outcomes });
        }
    }
    found
}

/// Reason why no word of a case and group detects at a corner
pub fn reason(data: &Case, states: &[&[Verdict]], case: usize, group: &Group, corner: usize) -> Reason {
    let at = |state: &[Verdict]| state[case].corners[corner];
    let safe_over = |state: &[Verdict], places: &[usize]| places.iter().all(|place| state[case].corners[*place].safe);
    if data.corners[corner].defective <= 0.0 {
        Reason::NothingAboveZero
    } else if states.iter().all(|state| at(state).below) {
        Reason::BelowTable
    } else if states
        .iter()
        .any(|state| at(state).detects && safe_over(state, &group.corners) && !safe_over(state, &group.edges))
    {
        Reason::Band
    } else if states.iter().any(|state| at(state).safe && at(state).detects) {
        Reason::Ratio
    } else if states.iter().any(|state| at(state).gain_fits) {
        Reason::SinksTooLittle
    } else {
        Reason::GainOutside
    }
}

/// Detected cases at each corner, from words
pub fn detected(words: &[Word], corners: usize) -> Vec<usize> {
    let mut counts = vec![0; corners];
    for word in words {
        for (corner, outcome) in &word.outcomes {
            if *outcome == Outcome::Detected {
                counts[*corner] += 1;
            }
        }
    }
    counts
}

/// Missed cases at each corner for each reason, in the order of Reason::ALL
pub fn missed(words: &[Word], corners: usize) -> Vec<[usize; 6]> {
    let mut counts = vec![[0; 6]; corners];
    for word in words {
        for (corner, outcome) in &word.outcomes {
            if let Outcome::Missed(reason) = outcome {
                let index = Reason::ALL.iter().position(|held| held == reason).unwrap_or(0);
                counts[*corner][index] += 1;
            }
        }
    }
    counts
}
