//! Design file

use std::ops::Range;
use std::path::Path;

use serde::Deserialize;
use toml::Spanned;

/// Kit whose devices and rules dubiq knows
pub const KIT: &str = "ihp-sg13g2";

/// Shortest drawn gate of sg13_lv_nmos and sg13_lv_pmos, in um
pub const MIN_LENGTH_UM: f64 = 0.13;

/// Narrowest drawn channel of sg13_lv_nmos and sg13_lv_pmos, in um
pub const MIN_WIDTH_UM: f64 = 0.15;

/// Slack on the kit minimums, so that a minimum written in decimal passes
const SLACK_UM: f64 = 1e-9;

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

/// Gate steering of Q3 and source pull-up of each output branch, in um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CascodeSteering {
    pub length: f64,
    pub gate_nmos_width: f64,
    pub gate_pmos_width: f64,
    pub pulldown_width: f64,
    pub pullup_width: f64,
    pub pullup_length: f64,
}

/// Drain amplifier that regulates the common Q1 drain, sizes in um
///
/// The mirror, each tail half and each pair device are pair_fingers fingers of
/// the pair size.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Amplifier {
    pub pair: Finger,
    pub pair_fingers: u32,
    pub load: Finger,
}

/// Gates of each half of the circuit under test
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cut {
    pub nand_gates: u32,
    pub nor_gates: u32,
}

/// Mode and steering switches around the circuit under test, in um
///
/// The ground switch of a half is ground_fingers fingers of the ground size.
/// Each steering switch is a transmission gate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Switches {
    pub ground: Finger,
    pub ground_fingers: u32,
    pub steering_length: f64,
    pub steering_nmos_width: f64,
    pub steering_pmos_width: f64,
    pub logic_length: f64,
    pub logic_nmos_width: f64,
    pub logic_pmos_width: f64,
}

/// Process, supply and temperature of one corner
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    /// Corner at the centre of the band, for a band edge; none for a corner of the design file
    pub centre: Option<String>,
}

/// Band of one test temperature, over which every word must hold
#[derive(Debug, Clone)]
pub struct Band {
    pub temperature: f64,
    /// Distance of each edge from the test temperature, in C
    pub half_width: f64,
    /// Line of the band in the design file, or of the first corner at its temperature when the file names no band
    pub line: usize,
}

// Compare bands without their line, so that a design written back by to_toml equals the one read
impl PartialEq for Band {
    fn eq(&self, other: &Band) -> bool {
        self.temperature == other.temperature && self.half_width == other.half_width
    }
}

impl Band {
    /// Lowest and highest temperature of the band, in C
    pub fn edges(&self) -> (f64, f64) {
        (self.temperature - self.half_width, self.temperature + self.half_width)
    }
}

/// Half-width of a band that the design file does not name, in C
pub const BAND_HALF_WIDTH_C: f64 = 5.0;

/// Name endings of the lower and upper band edge of a corner
pub const BAND_EDGES: [&str; 2] = ["lower", "upper"];

/// Input branch: Q1 fingers and the Q4 fingers that they add to the common Q4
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
    pub input_switch: Finger,
    pub steering: Steering,
    pub cascode_steering: CascodeSteering,
    pub amplifier: Amplifier,
    pub miller: Finger,
    pub inputs: Vec<InputBranch>,
    pub outputs: Vec<OutputBranch>,
    pub used: Vec<State>,
    pub cut: Cut,
    pub switches: Switches,
    pub corners: Vec<Corner>,
    /// Band of every test temperature, in the order of its first corner
    pub bands: Vec<Band>,
    /// Band edges of every corner, lower then upper, characterised but not signed off
    pub edges: Vec<Corner>,
}

/// Cell name of the programmable mirror
pub const CELL: &str = "pcma";

/// Ports of the pcma cell in order: INJCT BIAS SEL1..SELn+m VDD VSS
///
/// The netlister writes the subcircuit in this order and the tiler labels and
/// lists the same pins, so that the LVS pin order cannot drift.
pub fn ports(design: &Design) -> Vec<String> {
    let mut ports = vec!["INJCT".to_string(), "BIAS".to_string()];
    ports.extend(
        (1..=design.inputs.len() + design.outputs.len()).map(|select| format!("SEL{select}")),
    );
    ports.extend(["VDD".to_string(), "VSS".to_string()]);
    ports
}

/// Processes of cornerMOSlv.lib that a corner may name
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Refusal of a design file, naming the field and its line
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
#[error("{file} line {line}: {field}: {message}")]
pub struct DesignError {
    pub file: String,
    pub line: usize,
    pub field: String,
    pub message: String,
}

impl Design {
    /// Read and check a design file
    pub fn load(path: &Path) -> anyhow::Result<Design> {
        let text = std::fs::read_to_string(path).map_err(|error| {
            anyhow::anyhow!("cannot read design file {}: {error}", path.display())
        })?;
        let name = path
            .file_stem()
            .map(|stem| stem.to_string_lossy().into_owned())
            .unwrap_or_default();
        Ok(Design::parse(&name, &path.display().to_string(), &text)?)
    }

    /// Corner or band edge of a name
    pub fn corner(&self, name: &str) -> Option<&Corner> {
        self.characterised().find(|corner| corner.name == name)
    }

    /// Corners of the design file, then their band edges
    pub fn characterised(&self) -> impl Iterator<Item = &Corner> {
        self.corners.iter().chain(&self.edges)
    }

    /// Band of a test temperature
    pub fn band(&self, temperature: f64) -> Option<&Band> {
        self.bands.iter().find(|band| band.temperature == temperature)
    }

    /// Band that holds a corner or band edge, found by the temperature of the corner at its centre
    pub fn band_of(&self, corner: &Corner) -> Option<&Band> {
        let centre = match &corner.centre {
            Some(name) => self.corners.iter().find(|other| other.name == *name)?,
            None => corner,
        };
        self.band(centre.temperature)
    }

    /// Check the text of a design file, naming the design and the file in refusals
    pub fn parse(name: &str, file: &str, text: &str) -> Result<Design, DesignError> {
        let reader = Reader { file, text };
        let raw: DesignFile = toml::from_str(text).map_err(|error| reader.toml_refusal(&error))?;
        reader.check(name, raw)
    }
}

/// Design file as written, with the place of every value
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    kit: Spanned<String>,
    vdd: Spanned<f64>,
    vref: Spanned<f64>,
    finger: FingerFile,
    switch: FingerFile,
    steering: SteeringFile,
    input: Spanned<Vec<InputFile>>,
    output: Spanned<Vec<OutputFile>>,
    states: StatesFile,
    input_switch: FingerFile,
    cascode_steering: CascodeSteeringFile,
    amplifier: AmplifierFile,
    miller: FingerFile,
    cut: CutFile,
    switches: SwitchesFile,
    corner: Spanned<Vec<CornerFile>>,
    #[serde(default)]
    band: Vec<BandFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BandFile {
    temperature: Spanned<f64>,
    half_width: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CutFile {
    nand_gates: Spanned<i64>,
    nor_gates: Spanned<i64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SwitchesFile {
    ground_width: Spanned<f64>,
    ground_length: Spanned<f64>,
    ground_fingers: Spanned<i64>,
    steering_length: Spanned<f64>,
    steering_nmos_width: Spanned<f64>,
    steering_pmos_width: Spanned<f64>,
    logic_length: Spanned<f64>,
    logic_nmos_width: Spanned<f64>,
    logic_pmos_width: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    name: Spanned<String>,
    process: Spanned<String>,
    vdd: Spanned<f64>,
    temperature: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FingerFile {
    width: Spanned<f64>,
    length: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SteeringFile {
    length: Spanned<f64>,
    gate_nmos_width: Spanned<f64>,
    gate_pmos_width: Spanned<f64>,
    pulldown_width: Spanned<f64>,
    inverter_nmos_width: Spanned<f64>,
    inverter_pmos_width: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CascodeSteeringFile {
    length: Spanned<f64>,
    gate_nmos_width: Spanned<f64>,
    gate_pmos_width: Spanned<f64>,
    pulldown_width: Spanned<f64>,
    pullup_width: Spanned<f64>,
    pullup_length: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct AmplifierFile {
    pair_width: Spanned<f64>,
    pair_length: Spanned<f64>,
    pair_fingers: Spanned<i64>,
    load_width: Spanned<f64>,
    load_length: Spanned<f64>,
}

// Finger counts are read as signed integers so that a negative count is
// refused by the range check below with its line, not by serde.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct InputFile {
    q1: Spanned<i64>,
    q4: Spanned<i64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct OutputFile {
    q2: Spanned<i64>,
    q3: Spanned<i64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StatesFile {
    used: Spanned<Vec<Spanned<String>>>,
}

/// Checks of one design file against its text
struct Reader<'a> {
    file: &'a str,
    text: &'a str,
}

impl Reader<'_> {
    /// Check every value and build the design
    fn check(&self, name: &str, raw: DesignFile) -> Result<Design, DesignError> {
        // Check kit and supplies
        if raw.kit.get_ref() != KIT {
            return Err(self.refuse(
                raw.kit.span(),
                "kit",
                format!(
                    "unknown kit `{}`, dubiq knows only {KIT}",
                    raw.kit.get_ref()
                ),
            ));
        }
        let vdd = self.finite(&raw.vdd, "vdd")?;
        if vdd <= 0.0 {
            return Err(self.refuse(
                raw.vdd.span(),
                "vdd",
                format!("supply {vdd} V must be above 0 V"),
            ));
        }
        let vref = self.finite(&raw.vref, "vref")?;
        if vref <= 0.0 || vref >= vdd {
            return Err(self.refuse(
                raw.vref.span(),
                "vref",
                format!("reference {vref} V must lie between 0 V and vdd ({vdd} V)"),
            ));
        }

        // Check device sizes
        let finger = self.finger(&raw.finger, "finger")?;
        let switch = self.finger(&raw.switch, "switch")?;
        let steering = Steering {
            length: self.length(&raw.steering.length, "steering.length")?,
            gate_nmos_width: self
                .width(&raw.steering.gate_nmos_width, "steering.gate_nmos_width")?,
            gate_pmos_width: self
                .width(&raw.steering.gate_pmos_width, "steering.gate_pmos_width")?,
            pulldown_width: self.width(&raw.steering.pulldown_width, "steering.pulldown_width")?,
            inverter_nmos_width: self.width(
                &raw.steering.inverter_nmos_width,
                "steering.inverter_nmos_width",
            )?,
            inverter_pmos_width: self.width(
                &raw.steering.inverter_pmos_width,
                "steering.inverter_pmos_width",
            )?,
        };

        let input_switch = self.finger(&raw.input_switch, "input_switch")?;
        let cascode = &raw.cascode_steering;
        let cascode_steering = CascodeSteering {
            length: self.length(&cascode.length, "cascode_steering.length")?,
            gate_nmos_width: self.width(&cascode.gate_nmos_width, "cascode_steering.gate_nmos_width")?,
            gate_pmos_width: self.width(&cascode.gate_pmos_width, "cascode_steering.gate_pmos_width")?,
            pulldown_width: self.width(&cascode.pulldown_width, "cascode_steering.pulldown_width")?,
            pullup_width: self.width(&cascode.pullup_width, "cascode_steering.pullup_width")?,
            pullup_length: self.length(&cascode.pullup_length, "cascode_steering.pullup_length")?,
        };
        let amplifier = Amplifier {
            pair: Finger {
                width: self.width(&raw.amplifier.pair_width, "amplifier.pair_width")?,
                length: self.length(&raw.amplifier.pair_length, "amplifier.pair_length")?,
            },
            pair_fingers: self.count(&raw.amplifier.pair_fingers, "amplifier.pair_fingers")?,
            load: Finger {
                width: self.width(&raw.amplifier.load_width, "amplifier.load_width")?,
                length: self.length(&raw.amplifier.load_length, "amplifier.load_length")?,
            },
        };
        let miller = Finger {
            width: self.side(&raw.miller.width, "miller.width")?,
            length: self.side(&raw.miller.length, "miller.length")?,
        };

        // Check branches
        if raw.input.get_ref().is_empty() {
            return Err(self.refuse(
                raw.input.span(),
                "input",
                "the design has no input branch".into(),
            ));
        }
        if raw.output.get_ref().is_empty() {
            return Err(self.refuse(
                raw.output.span(),
                "output",
                "the design has no output branch".into(),
            ));
        }
        let mut inputs = Vec::new();
        for (index, branch) in raw.input.get_ref().iter().enumerate() {
            let field = format!("input[{}]", index + 1);
            inputs.push(InputBranch {
                q1: self.count(&branch.q1, &format!("{field}.q1"))?,
                q4: self.count(&branch.q4, &format!("{field}.q4"))?,
            });
        }
        let mut outputs = Vec::new();
        for (index, branch) in raw.output.get_ref().iter().enumerate() {
            let field = format!("output[{}]", index + 1);
            outputs.push(OutputBranch {
                q2: self.count(&branch.q2, &format!("{field}.q2"))?,
                q3: self.count(&branch.q3, &format!("{field}.q3"))?,
            });
        }

        self.ratio(&raw, &inputs, &outputs)?;

        // Check circuit under test, switches and corners
        let cut = Cut {
            nand_gates: self.gates(&raw.cut.nand_gates, "cut.nand_gates")?,
            nor_gates: self.gates(&raw.cut.nor_gates, "cut.nor_gates")?,
        };
        let table = &raw.switches;
        let switches = Switches {
            ground: Finger {
                width: self.width(&table.ground_width, "switches.ground_width")?,
                length: self.length(&table.ground_length, "switches.ground_length")?,
            },
            ground_fingers: self.count(&table.ground_fingers, "switches.ground_fingers")?,
            steering_length: self.length(&table.steering_length, "switches.steering_length")?,
            steering_nmos_width: self.width(&table.steering_nmos_width, "switches.steering_nmos_width")?,
            steering_pmos_width: self.width(&table.steering_pmos_width, "switches.steering_pmos_width")?,
            logic_length: self.length(&table.logic_length, "switches.logic_length")?,
            logic_nmos_width: self.width(&table.logic_nmos_width, "switches.logic_nmos_width")?,
            logic_pmos_width: self.width(&table.logic_pmos_width, "switches.logic_pmos_width")?,
        };
        let corners = self.corners(&raw.corner)?;
        let bands = self.bands(&raw.band, &raw.corner, &corners)?;
        let edges = self.edges(&raw.band, &corners, &bands)?;

        // Check used states
        let words = raw.states.used.get_ref();
        if words.is_empty() {
            return Err(self.refuse(
                raw.states.used.span(),
                "states.used",
                "the design has no used state".into(),
            ));
        }
        let mut used: Vec<State> = Vec::new();
        let mut lines: Vec<usize> = Vec::new();
        for word in words {
            let line = self.line(word.span().start);
            let state = State::parse(word.get_ref(), inputs.len(), outputs.len())
                .map_err(|message| self.refuse(word.span(), "states.used", message))?;
            if let Some(first) = used.iter().position(|other| *other == state) {
                return Err(self.refuse(
                    word.span(),
                    "states.used",
                    format!(
                        "word `{}` is already used on line {}",
                        word.get_ref(),
                        lines[first]
                    ),
                ));
            }
            used.push(state);
            lines.push(line);
        }

        Ok(Design {
            name: name.to_string(),
            kit: raw.kit.into_inner(),
            vdd,
            vref,
            finger,
            switch,
            input_switch,
            steering,
            cascode_steering,
            amplifier,
            miller,
            inputs,
            outputs,
            used,
            cut,
            switches,
            corners,
            bands,
            edges,
        })
    }

    /// Check the bands and give every test temperature its band
    fn bands(&self, raw: &[BandFile], corner_files: &Spanned<Vec<CornerFile>>, corners: &[Corner]) -> Result<Vec<Band>, DesignError> {
        // Check each band the file names
        let mut named: Vec<Band> = Vec::new();
        for (index, file) in raw.iter().enumerate() {
            let field = format!("band[{}]", index + 1);
            let temperature = self.finite(&file.temperature, &format!("{field}.temperature"))?;
            if !corners.iter().any(|corner| corner.temperature == temperature) {
                return Err(self.refuse(
                    file.temperature.span(),
                    &format!("{field}.temperature"),
                    format!("no corner is at {temperature} C, so it is no test temperature"),
                ));
            }
            if let Some(first) = named.iter().find(|band| band.temperature == temperature) {
                return Err(self.refuse(
                    file.temperature.span(),
                    &format!("{field}.temperature"),
                    format!("the band of {temperature} C is already named on line {}", first.line),
                ));
            }
            let half_width = self.finite(&file.half_width, &format!("{field}.half_width"))?;
            if half_width < 0.0 {
                return Err(self.refuse(
                    file.half_width.span(),
                    &format!("{field}.half_width"),
                    format!("half-width {half_width} C must not be negative"),
                ));
            }
            named.push(Band { temperature, half_width, line: self.line(file.temperature.span().start) });
        }

        // Give the other test temperatures the default band
        let mut bands: Vec<Band> = Vec::new();
        for (corner, file) in corners.iter().zip(corner_files.get_ref()) {
            if bands.iter().any(|band| band.temperature == corner.temperature) {
                continue;
            }
            bands.push(match named.iter().find(|band| band.temperature == corner.temperature) {
                Some(band) => band.clone(),
                None => Band {
                    temperature: corner.temperature,
                    half_width: BAND_HALF_WIDTH_C,
                    line: self.line(file.temperature.span().start),
                },
            });
        }

        // Refuse bands that overlap or touch, since a test there would have two words
        let mut sorted: Vec<&Band> = bands.iter().collect();
        sorted.sort_by(|first, second| first.temperature.total_cmp(&second.temperature));
        for pair in sorted.windows(2) {
            let (lower, upper) = (pair[0], pair[1]);
            if lower.edges().1 >= upper.edges().0 {
                let (later, earlier) = if lower.line > upper.line { (lower, upper) } else { (upper, lower) };
                let (low, high) = later.edges();
                let (other_low, other_high) = earlier.edges();
                return Err(DesignError {
                    file: self.file.to_string(),
                    line: later.line,
                    field: "band".to_string(),
                    message: format!(
                        "the band of {} C, {low} C to {high} C, meets the band of {} C on line {}, {other_low} C to {other_high} C",
                        later.temperature, earlier.temperature, earlier.line
                    ),
                });
            }
        }
        Ok(bands)
    }

    /// Derive the band edges of every corner, none for a band of no width
    fn edges(&self, raw: &[BandFile], corners: &[Corner], bands: &[Band]) -> Result<Vec<Corner>, DesignError> {
        let mut edges: Vec<Corner> = Vec::new();
        for corner in corners {
            let band = bands
                .iter()
                .find(|band| band.temperature == corner.temperature)
                .expect("every corner temperature has a band");
            if band.half_width == 0.0 {
                continue;
            }
            let field = raw
                .iter()
                .position(|file| *file.temperature.get_ref() == band.temperature)
                .map_or("band".to_string(), |index| format!("band[{}]", index + 1));
            let (low, high) = band.edges();
            for (ending, temperature) in BAND_EDGES.iter().zip([low, high]) {
                let name = format!("{}_{ending}", corner.name);
                let refusal = |message: String| DesignError {
                    file: self.file.to_string(),
                    line: band.line,
                    field: field.clone(),
                    message,
                };
                if corners.iter().any(|other| other.name == name) {
                    return Err(refusal(format!(
                        "band edge `{name}` of corner {} has the name of a corner of the file",
                        corner.name
                    )));
                }
                if !(-273.15..=300.0).contains(&temperature) {
                    return Err(refusal(format!(
                        "band edge `{name}` at {temperature} C lies outside -273.15 C to 300 C"
                    )));
                }
                edges.push(Corner {
                    name,
                    process: corner.process.clone(),
                    vdd: corner.vdd,
                    temperature,
                    centre: Some(corner.name.clone()),
                });
            }
        }
        Ok(edges)
    }

    /// Check the corner list
    fn corners(&self, raw: &Spanned<Vec<CornerFile>>) -> Result<Vec<Corner>, DesignError> {
        if raw.get_ref().is_empty() {
            return Err(self.refuse(raw.span(), "corner", "the design has no corner".into()));
        }
        let mut corners: Vec<Corner> = Vec::new();
        let mut lines: Vec<usize> = Vec::new();
        for (index, file) in raw.get_ref().iter().enumerate() {
            let field = format!("corner[{}]", index + 1);

            // Check the name
            let name = file.name.get_ref();
            let valid = !name.is_empty()
                && name
                    .chars()
                    .all(|letter| letter.is_ascii_lowercase() || letter.is_ascii_digit() || letter == '_');
            if !valid {
                return Err(self.refuse(
                    file.name.span(),
                    &format!("{field}.name"),
                    format!("name `{name}` must be lower-case letters, digits and underscores"),
                ));
            }
            if let Some(first) = corners.iter().position(|corner| corner.name == *name) {
                return Err(self.refuse(
                    file.name.span(),
                    &format!("{field}.name"),
                    format!("corner `{name}` is already named on line {}", lines[first]),
                ));
            }

            // Check process, supply and temperature
            let process = file.process.get_ref();
            if !PROCESSES.contains(&process.as_str()) {
                return Err(self.refuse(
                    file.process.span(),
                    &format!("{field}.process"),
                    format!(
                        "unknown process `{process}`, cornerMOSlv.lib has {}",
                        PROCESSES.join(", ")
                    ),
                ));
            }
            let vdd = self.finite(&file.vdd, &format!("{field}.vdd"))?;
            if vdd <= 0.0 {
                return Err(self.refuse(
                    file.vdd.span(),
                    &format!("{field}.vdd"),
                    format!("supply {vdd} V must be above 0 V"),
                ));
            }
            let temperature = self.finite(&file.temperature, &format!("{field}.temperature"))?;
            if !(-273.15..=300.0).contains(&temperature) {
                return Err(self.refuse(
                    file.temperature.span(),
                    &format!("{field}.temperature"),
                    format!("temperature {temperature} C lies outside -273.15 C to 300 C"),
                ));
            }
            lines.push(self.line(file.name.span().start));
            corners.push(Corner {
                name: name.clone(),
                process: process.clone(),
                vdd,
                temperature,
                centre: None,
            });
        }
        Ok(corners)
    }

    /// Check a gate count of the circuit under test
    fn gates(&self, value: &Spanned<i64>, field: &str) -> Result<u32, DesignError> {
        let count = *value.get_ref();
        if count < 1 {
            return Err(self.refuse(
                value.span(),
                field,
                format!("gate count {count} must be at least 1"),
            ));
        }
        u32::try_from(count).map_err(|_| {
            self.refuse(value.span(), field, format!("gate count {count} is too large"))
        })
    }

    /// Check the width and length of a finger table
    fn finger(&self, raw: &FingerFile, table: &str) -> Result<Finger, DesignError> {
        Ok(Finger {
            width: self.width(&raw.width, &format!("{table}.width"))?,
            length: self.length(&raw.length, &format!("{table}.length"))?,
        })
    }

    /// Refuse a branch whose Q4 to Q1 or Q3 to Q2 ratio differs from the first input branch
    fn ratio(
        &self,
        raw: &DesignFile,
        inputs: &[InputBranch],
        outputs: &[OutputBranch],
    ) -> Result<(), DesignError> {
        // Compare cross products, so that 2:2 and 3:3 agree without division
        let (base_q1, base_q4) = (u64::from(inputs[0].q1), u64::from(inputs[0].q4));
        let differs = |numerator: u32, denominator: u32| {
            u64::from(numerator) * base_q1 != u64::from(denominator) * base_q4
        };
        let reason = |upper: &str, lower: &str, numerator: u32, denominator: u32| {
            format!(
                "{upper}:{lower} of {numerator}:{denominator} differs from Q4:Q1 of \
                 {base_q4}:{base_q1} in input[1], and every branch must share one ratio \
                 of Q3 to Q2 and of Q4 to Q1"
            )
        };
        for (index, (branch, file)) in inputs.iter().zip(raw.input.get_ref()).enumerate().skip(1) {
            if differs(branch.q4, branch.q1) {
                return Err(self.refuse(
                    file.q4.span(),
                    &format!("input[{}].q4", index + 1),
                    reason("Q4", "Q1", branch.q4, branch.q1),
                ));
            }
        }
        for (index, (branch, file)) in outputs.iter().zip(raw.output.get_ref()).enumerate() {
            if differs(branch.q3, branch.q2) {
                return Err(self.refuse(
                    file.q3.span(),
                    &format!("output[{}].q3", index + 1),
                    reason("Q3", "Q2", branch.q3, branch.q2),
                ));
            }
        }
        Ok(())
    }

    /// Check a side of the Miller capacitor
    fn side(&self, value: &Spanned<f64>, field: &str) -> Result<f64, DesignError> {
        let side = self.finite(value, field)?;
        if side <= 0.0 {
            return Err(self.refuse(
                value.span(),
                field,
                format!("side {side} um must be above 0 um"),
            ));
        }
        Ok(side)
    }

    /// Refuse a nan or infinite number
    fn finite(&self, value: &Spanned<f64>, field: &str) -> Result<f64, DesignError> {
        let number = *value.get_ref();
        if number.is_finite() {
            Ok(number)
        } else {
            Err(self.refuse(
                value.span(),
                field,
                format!("{number} is not a finite number"),
            ))
        }
    }

    /// Check a channel width against the kit minimum
    fn width(&self, value: &Spanned<f64>, field: &str) -> Result<f64, DesignError> {
        let width = self.finite(value, field)?;
        if width < MIN_WIDTH_UM - SLACK_UM {
            return Err(self.refuse(
                value.span(),
                field,
                format!("width {width} um is under the kit minimum of {MIN_WIDTH_UM} um"),
            ));
        }
        Ok(width)
    }

    /// Check a gate length against the kit minimum
    fn length(&self, value: &Spanned<f64>, field: &str) -> Result<f64, DesignError> {
        let length = self.finite(value, field)?;
        if length < MIN_LENGTH_UM - SLACK_UM {
            return Err(self.refuse(
                value.span(),
                field,
                format!("length {length} um is under the kit minimum of {MIN_LENGTH_UM} um"),
            ));
        }
        Ok(length)
    }

    /// Check a finger count
    fn count(&self, value: &Spanned<i64>, field: &str) -> Result<u32, DesignError> {
        let count = *value.get_ref();
        if count < 1 {
            return Err(self.refuse(
                value.span(),
                field,
                format!("finger count {count} must be at least 1"),
            ));
        }
        u32::try_from(count).map_err(|_| {
            self.refuse(
                value.span(),
                field,
                format!("finger count {count} is too large"),
            )
        })
    }

    /// Build a refusal at a place in the text
    fn refuse(&self, span: Range<usize>, field: &str, message: String) -> DesignError {
        DesignError {
            file: self.file.to_string(),
            line: self.line(span.start),
            field: field.to_string(),
            message,
        }
    }

    /// Line number of a byte offset, counted from 1
    fn line(&self, offset: usize) -> usize {
        let end = offset.min(self.text.len());
        self.text.as_bytes()[..end]
            .iter()
            .filter(|byte| **byte == b'\n')
            .count()
            + 1
    }

    /// Turn a syntax, type or field error of toml into a refusal
    fn toml_refusal(&self, error: &toml::de::Error) -> DesignError {
        let line = error.span().map(|span| self.line(span.start)).unwrap_or(1);
        let message = error
            .message()
            .trim()
            .replace("expected i64", "expected a whole number")
            .replace("expected f64", "expected a number");
        let lines: Vec<&str> = self.text.lines().collect();
        let index = line - 1;

        // Name the field from the message, else from the key on the line
        let named = message
            .split_once("field `")
            .and_then(|(_, rest)| rest.split_once('`'))
            .map(|(name, _)| name.to_string());
        let field = match named {
            // A missing field is reported at the header of its table
            Some(name) if message.starts_with("missing") => join(&table_at(&lines, index), &name),
            // An unknown table is reported at its own header, which names it
            Some(_) if is_header(&lines, index) => table_at(&lines, index),
            Some(name) => join(&table_at(&lines, index), &name),
            None => join(&table_at(&lines, index), &key_at(&lines, index)),
        };
        DesignError {
            file: self.file.to_string(),
            line,
            field: if field.is_empty() {
                "file".to_string()
            } else {
                field
            },
            message,
        }
    }
}

/// Join a table path and a key with a dot
fn join(table: &str, key: &str) -> String {
    match (table.is_empty(), key.is_empty()) {
        (true, _) => key.to_string(),
        (_, true) => table.to_string(),
        _ => format!("{table}.{key}"),
    }
}

/// Strip a comment from a line of TOML
fn code(line: &str) -> &str {
    line.split('#').next().unwrap_or("").trim()
}

/// Whether a line is a table header
fn is_header(lines: &[&str], index: usize) -> bool {
    lines
        .get(index)
        .is_some_and(|line| code(line).starts_with('['))
}

/// Table that holds a line, such as `finger` or `input[2]`, empty at the top
fn table_at(lines: &[&str], index: usize) -> String {
    let mut table = String::new();
    let mut counts: Vec<(String, usize)> = Vec::new();
    for line in lines.iter().take(index + 1) {
        let line = code(line);
        if let Some(inner) = line
            .strip_prefix("[[")
            .and_then(|rest| rest.split("]]").next())
        {
            let name = inner.trim().to_string();
            let count = match counts.iter_mut().find(|(other, _)| *other == name) {
                Some((_, count)) => {
                    *count += 1;
                    *count
                }
                None => {
                    counts.push((name.clone(), 1));
                    1
                }
            };
            table = format!("{name}[{count}]");
        } else if let Some(inner) = line
            .strip_prefix('[')
            .and_then(|rest| rest.split(']').next())
        {
            table = inner.trim().to_string();
        }
    }
    table
}

/// Key that a line belongs to, also inside an array that spans lines
fn key_at(lines: &[&str], index: usize) -> String {
    let mut open: Option<String> = None;
    for (number, line) in lines.iter().enumerate().take(index + 1) {
        let line = code(line);
        if let Some(key) = &open {
            if number == index {
                return key.clone();
            }
            if line.contains(']') {
                open = None;
            }
            continue;
        }
        if line.starts_with('[') {
            continue;
        }
        let (key, value) = match line.split_once('=') {
            Some((key, value)) => (key.trim(), value),
            None => (line.split_whitespace().next().unwrap_or(""), ""),
        };
        if number == index {
            return key.to_string();
        }
        if value.matches('[').count() > value.matches(']').count() {
            open = Some(key.to_string());
        }
    }
    String::new()
}

impl Design {
    /// Text of a design file that reads back as this design, after a header comment
    pub fn to_toml(&self, header: &str) -> String {
        let mut text = String::new();
        for line in header.lines() {
            text.push_str(&format!("# {line}\n"));
        }

        // Write kit, supply and reference
        text.push_str(&format!("\nkit = \"{}\"\nvdd = {}\nvref = {}\n", self.kit, self.vdd, self.vref));

        // Write device sizes
        let finger = |name: &str, finger: &Finger| {
            format!("\n[{name}]\nwidth = {}\nlength = {}\n", finger.width, finger.length)
        };
        text.push_str(&finger("finger", &self.finger));
        text.push_str(&finger("switch", &self.switch));
        let steering = &self.steering;
        text.push_str(&format!(
            "\n[steering]\nlength = {}\ngate_nmos_width = {}\ngate_pmos_width = {}\npulldown_width = {}\ninverter_nmos_width = {}\ninverter_pmos_width = {}\n",
            steering.length,
            steering.gate_nmos_width,
            steering.gate_pmos_width,
            steering.pulldown_width,
            steering.inverter_nmos_width,
            steering.inverter_pmos_width
        ));

        // Write branches
        for branch in &self.inputs {
            text.push_str(&format!("\n[[input]]\nq1 = {}\nq4 = {}\n", branch.q1, branch.q4));
        }
        for branch in &self.outputs {
            text.push_str(&format!("\n[[output]]\nq2 = {}\nq3 = {}\n", branch.q2, branch.q3));
        }

        // Write the rest of the devices
        text.push_str(&finger("input_switch", &self.input_switch));
        let cascode = &self.cascode_steering;
        text.push_str(&format!(
            "\n[cascode_steering]\nlength = {}\ngate_nmos_width = {}\ngate_pmos_width = {}\npulldown_width = {}\npullup_width = {}\npullup_length = {}\n",
            cascode.length,
            cascode.gate_nmos_width,
            cascode.gate_pmos_width,
            cascode.pulldown_width,
            cascode.pullup_width,
            cascode.pullup_length
        ));
        let amplifier = &self.amplifier;
        text.push_str(&format!(
            "\n[amplifier]\npair_width = {}\npair_length = {}\npair_fingers = {}\nload_width = {}\nload_length = {}\n",
            amplifier.pair.width,
            amplifier.pair.length,
            amplifier.pair_fingers,
            amplifier.load.width,
            amplifier.load.length
        ));
        text.push_str(&finger("miller", &self.miller));

        // Write used states
        text.push_str("\n[states]\nused = [\n");
        for state in &self.used {
            text.push_str(&format!("    \"{}\",\n", state.word()));
        }
        text.push_str("]\n");

        // Write circuit under test, switches and corners
        text.push_str(&format!(
            "\n[cut]\nnand_gates = {}\nnor_gates = {}\n",
            self.cut.nand_gates, self.cut.nor_gates
        ));
        let switches = &self.switches;
        text.push_str(&format!(
            "\n[switches]\nground_width = {}\nground_length = {}\nground_fingers = {}\nsteering_length = {}\nsteering_nmos_width = {}\nsteering_pmos_width = {}\nlogic_length = {}\nlogic_nmos_width = {}\nlogic_pmos_width = {}\n",
            switches.ground.width,
            switches.ground.length,
            switches.ground_fingers,
            switches.steering_length,
            switches.steering_nmos_width,
            switches.steering_pmos_width,
            switches.logic_length,
            switches.logic_nmos_width,
            switches.logic_pmos_width
        ));
        for corner in &self.corners {
            text.push_str(&format!(
                "\n[[corner]]\nname = \"{}\"\nprocess = \"{}\"\nvdd = {}\ntemperature = {}\n",
                corner.name, corner.process, corner.vdd, corner.temperature
            ));
        }
        for band in &self.bands {
            text.push_str(&format!(
                "\n[[band]]\ntemperature = {}\nhalf_width = {}\n",
                band.temperature, band.half_width
            ));
        }
        text
    }
}
