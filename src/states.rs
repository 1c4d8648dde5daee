//! States and gains

use std::fmt;

use crate::design::{Design, State};

impl State {
    /// Read an activation word of inputs plus outputs bits, SEL1 first
    pub fn parse(word: &str, inputs: usize, outputs: usize) -> Result<State, String> {
        let bits = word.chars().count();
        if bits != inputs + outputs {
            return Err(format!(
                "word `{word}` has {bits} bits, the design has {} branches ({inputs} inputs, {outputs} outputs)",
                inputs + outputs
            ));
        }
        let mut selects = Vec::with_capacity(bits);
        for character in word.chars() {
            match character {
                '0' => selects.push(false),
                '1' => selects.push(true),
                other => {
                    return Err(format!(
                        "word `{word}` holds `{other}`, only 0 and 1 are allowed"
                    ))
                }
            }
        }
        let state = State {
            inputs: selects[..inputs].to_vec(),
            outputs: selects[inputs..].to_vec(),
        };
        if !state.inputs.contains(&true) {
            return Err(format!("word `{word}` selects no input branch"));
        }
        if !state.outputs.contains(&true) {
            return Err(format!("word `{word}` selects no output branch"));
        }
        Ok(state)
    }

    /// Activation word, SEL1 first
    pub fn word(&self) -> String {
        self.inputs
            .iter()
            .chain(self.outputs.iter())
            .map(|selected| if *selected { '1' } else { '0' })
            .collect()
    }

    /// Active Q1 fingers of the selected inputs
    pub fn input_fingers(&self, design: &Design) -> u32 {
        design
            .inputs
            .iter()
            .zip(&self.inputs)
            .filter(|(_, selected)| **selected)
            .map(|(branch, _)| branch.q1)
            .sum()
    }

    /// Active Q2 fingers of the selected outputs
    pub fn output_fingers(&self, design: &Design) -> u32 {
        design
            .outputs
            .iter()
            .zip(&self.outputs)
            .filter(|(_, selected)| **selected)
            .map(|(branch, _)| branch.q2)
            .sum()
    }

    /// Predicted gain, active Q2 fingers over active Q1 fingers
    pub fn gain(&self, design: &Design) -> f64 {
        f64::from(self.output_fingers(design)) / f64::from(self.input_fingers(design))
    }
}

impl fmt::Display for State {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(&self.word())
    }
}

/// Every state of a design, in ascending order of its word
pub fn all(design: &Design) -> Vec<State> {
    let inputs = design.inputs.len();
    let outputs = design.outputs.len();
    let mut states = Vec::new();
    for input_mask in 1..(1u64 << inputs) {
        for output_mask in 1..(1u64 << outputs) {
            states.push(State {
                inputs: bits(input_mask, inputs),
                outputs: bits(output_mask, outputs),
            });
        }
    }
    states
}

/// Bits of a mask, most significant first
fn bits(mask: u64, count: usize) -> Vec<bool> {
    (0..count)
        .map(|bit| mask & (1 << (count - 1 - bit)) != 0)
        .collect()
}

/// Gain with at most four decimals and no trailing zeros
pub fn format_gain(gain: f64) -> String {
    let text = format!("{gain:.4}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// Every state of the design with its gain, one line each
pub fn report(design: &Design) -> String {
    let states = all(design);
    let mut text = format!(
        "# {} states of {}, {} used\n{:<width$}  {:<9}  {:<8}  used\n",
        states.len(),
        design.name,
        design.used.len(),
        "word",
        "fingers",
        "gain",
        width = design.inputs.len() + design.outputs.len(),
    );
    for state in &states {
        let fingers = format!(
            "{}/{}",
            state.output_fingers(design),
            state.input_fingers(design)
        );
        let used = if design.used.contains(state) {
            "used"
        } else {
            ""
        };
        let line = format!(
            "{}  {:<9}  {:<8}  {}",
            state.word(),
            fingers,
            format_gain(state.gain(design)),
            used
        );
        text.push_str(line.trim_end());
        text.push('\n');
    }
    text
}
