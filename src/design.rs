//! Design file

use std::path::Path;

/// Kit whose devices and rules dubiq knows
pub const KIT: &str = "ihp-sg13g2";

/// Shortest drawn gate of sg13_lv_nmos and sg13_lv_pmos, in um
pub const MIN_LENGTH_UM: f64 = 0.13;

/// Narrowest drawn channel of sg13_lv_nmos and sg13_lv_pmos, in um
pub const MIN_WIDTH_UM: f64 = 0.15;

/// Width and length of one device finger, in um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Finger {
    pub width: f64,
    pub length: f64,
}

/// Gate steering devices of one branch, in um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Steering {
    pub length: f64,
    pub gate_nmos_width: f64,
    pub gate_pmos_width: f64,
    pub pulldown_width: f64,
    pub inverter_nmos_width: f64,
    pub inverter_pmos_width: f64,
}

/// Input branch: Q1 fingers and their Q4 diode fingers
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct InputBranch {
    pub q1: u32,
    pub q4: u32,
}

/// Output branch: Q2 fingers and their Q3 fingers
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OutputBranch {
    pub q2: u32,
    pub q3: u32,
}

/// Activation word: one select bit for each branch, inputs first
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct State {
    pub inputs: Vec<bool>,
    pub outputs: Vec<bool>,
}

/// One programmable mirror design, as read from its design file
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub name: String,
    pub kit: String,
    pub vdd: f64,
    pub vref: f64,
    pub finger: Finger,
    pub switch: Finger,
    pub steering: Steering,
    pub inputs: Vec<InputBranch>,
    pub outputs: Vec<OutputBranch>,
    pub used: Vec<State>,
}

impl Design {
    /// Read and check a design file
    pub fn load(path: &Path) -> anyhow::Result<Design> {
        let _ = path;
        anyhow::bail!("design reader is not written yet")
    }
}
