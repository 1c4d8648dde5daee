//! Currents of the circuit under test

use std::collections::HashMap;
use std::path::Path;

use crate::design::Design;
use crate::report::table;

/// Columns of a currents file, in the order that the bench writes them
pub const COLUMNS: [&str; 6] = [
    "half",
    "role",
    "combination",
    "corner",
    "vgnd_v",
    "current_a",
];

/// Combinations of the inputs A B C D of one half, A first
pub const COMBINATIONS: [&str; 16] = [
    "0000", "0001", "0010", "0011", "0100", "0101", "0110", "0111", "1000", "1001", "1010", "1011",
    "1100", "1101", "1110", "1111",
];

/// Largest voltage step of a sweep, in V
pub const STEP_V: f64 = 0.025;

/// Slack on the sweep ends and steps, so that a voltage written in decimal passes
const SLACK_V: f64 = 1e-9;

/// Half of the circuit under test
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Half {
    Left,
    Right,
}

impl Half {
    /// Both halves, left first
    pub const ALL: [Half; 2] = [Half::Left, Half::Right];

    /// Name as written in a currents file
    pub fn name(self) -> &'static str {
        match self {
            Half::Left => "left",
            Half::Right => "right",
        }
    }

    /// Half of a name
    pub fn from_name(name: &str) -> Option<Half> {
        Half::ALL.into_iter().find(|half| half.name() == name)
    }

    /// The other half
    pub fn other(self) -> Half {
        match self {
            Half::Left => Half::Right,
            Half::Right => Half::Left,
        }
    }
}

impl std::fmt::Display for Half {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(self.name())
    }
}

/// Role of a half in a measurement
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Role {
    /// The half whose background current is measured
    Tested,
    /// The half that injects the reference current
    Injecting,
    /// The half without its switches, whose current at 0 V sizes the defect
    Alone,
}

impl Role {
    /// Every role, tested first
    pub const ALL: [Role; 3] = [Role::Tested, Role::Injecting, Role::Alone];

    /// Name as written in a currents file
    pub fn name(self) -> &'static str {
        match self {
            Role::Tested => "tested",
            Role::Injecting => "injecting",
            Role::Alone => "alone",
        }
    }

    /// Role of a name
    pub fn from_name(name: &str) -> Option<Role> {
        Role::ALL.into_iter().find(|role| role.name() == name)
    }
}

impl std::fmt::Display for Role {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(self.name())
    }
}

/// Current of one half against the virtual-ground voltage, in increasing voltage
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    voltages: Vec<f64>,
    currents: Vec<f64>,
}

/// Voltage outside the sweep of a curve
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
#[error("{volts} V lies outside the sweep from {low} V to {high} V")]
pub struct OutsideSweep {
    pub volts: f64,
    pub low: f64,
    pub high: f64,
}

impl Curve {
    /// Curve of points (voltage in V, current in A) in any order
    ///
    /// Panics on an empty list, since a curve without a point has no range.
    pub fn new(mut points: Vec<(f64, f64)>) -> Curve {
        assert!(!points.is_empty(), "a curve needs at least one point");
        points.sort_by(|first, second| first.0.total_cmp(&second.0));
        Curve {
            voltages: points.iter().map(|point| point.0).collect(),
            currents: points.iter().map(|point| point.1).collect(),
        }
    }

    /// Voltages of the sweep, increasing, in V
    pub fn voltages(&self) -> &[f64] {
        &self.voltages
    }

    /// Currents at the voltages of the sweep, in A
    pub fn currents(&self) -> &[f64] {
        &self.currents
    }

    /// Current at a voltage, linear between the two neighbouring points
    pub fn at(&self, volts: f64) -> Result<f64, OutsideSweep> {
        // Refuse a voltage outside the sweep, nan included
        let low = self.voltages[0];
        let high = self.voltages[self.voltages.len() - 1];
        if !(volts >= low && volts <= high) {
            return Err(OutsideSweep { volts, low, high });
        }

        interpolate(&self.voltages, &self.currents, volts).ok_or(OutsideSweep { volts, low, high })
    }
}

/// Linear interpolation in increasing xs, a stored point as it is, none outside them or at nan
pub fn interpolate(xs: &[f64], ys: &[f64], x: f64) -> Option<f64> {
    if xs.is_empty() || !(x >= xs[0] && x <= xs[xs.len() - 1]) {
        return None;
    }

    // Return a stored point as it is
    let index = xs.partition_point(|point| *point < x);
    if xs[index] == x {
        return Some(ys[index]);
    }

    // Interpolate between the neighbours
    let (left, right) = (index - 1, index);
    let fraction = (x - xs[left]) / (xs[right] - xs[left]);
    Some(ys[left] + fraction * (ys[right] - ys[left]))
}

/// Background currents as read from a currents file
#[derive(Debug, Clone, PartialEq)]
pub struct Currents {
    /// Currents file as named on the command line
    pub file: String,
    /// Number of data rows
    pub rows: usize,
    /// Corners in the order of the design file
    pub corners: Vec<String>,
    curves: HashMap<CurveKey, Curve>,
}

/// Half, role, combination and corner of a curve
type CurveKey = (Half, Role, String, String);

/// Refusal of a currents file, naming its line
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
#[error("{file} line {line}: {message}")]
pub struct CurrentsError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

impl Currents {
    /// Read and check a currents file against the corners of a design
    pub fn load(path: &Path, design: &Design) -> anyhow::Result<Currents> {
        let text = std::fs::read_to_string(path).map_err(|error| {
            anyhow::anyhow!("cannot read currents file {}: {error}", path.display())
        })?;
        Ok(Currents::parse(&path.display().to_string(), &text, design)?)
    }

    /// Check the text of a currents file, naming the file in refusals
    pub fn parse(file: &str, text: &str, design: &Design) -> Result<Currents, CurrentsError> {
        Reader { file, design }.read(text)
    }

    /// Curve of a half in a role, for one combination and corner
    pub fn curve(&self, half: Half, role: Role, combination: &str, corner: &str) -> Option<&Curve> {
        self.curves
            .get(&(half, role, combination.to_string(), corner.to_string()))
    }

    /// Current of a half in a role at a virtual-ground voltage, in A
    pub fn current(
        &self,
        half: Half,
        role: Role,
        combination: &str,
        corner: &str,
        volts: f64,
    ) -> anyhow::Result<f64> {
        let curve = self.curve(half, role, combination, corner).ok_or_else(|| {
            anyhow::anyhow!(
                "{} has no {half} {role} curve for combination {combination} at corner {corner}",
                self.file
            )
        })?;
        curve.at(volts).map_err(|error| {
            anyhow::anyhow!("{half} {role} {combination} at corner {corner}: {error}")
        })
    }
}

/// Least and greatest of a set of values
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Extent {
    pub least: f64,
    pub greatest: f64,
}

impl Extent {
    /// Extent of values, none for no value
    pub fn of(values: impl IntoIterator<Item = f64>) -> Option<Extent> {
        values.into_iter().fold(None, |extent, value| {
            Some(match extent {
                None => Extent {
                    least: value,
                    greatest: value,
                },
                Some(Extent { least, greatest }) => Extent {
                    least: least.min(value),
                    greatest: greatest.max(value),
                },
            })
        })
    }
}

/// Currents and ratios of one corner at VREF
#[derive(Debug, Clone, PartialEq)]
pub struct CornerSummary {
    pub corner: String,
    /// Tested currents over the 16 combinations, left half first, in A
    pub tested: [Extent; 2],
    /// Injecting currents over the 16 combinations, left half first, in A
    pub injecting: [Extent; 2],
    /// Least tested current above zero, left half first, in A
    pub least_positive: [Option<f64>; 2],
    /// Currents of each half alone at 0 V, its background, left half first, in A
    pub background: [Extent; 2],
    /// Tested over injecting current of every vector and tested half where both are above zero
    pub ratio: Option<Extent>,
    /// Vectors and tested halves whose injecting current is zero or negative
    pub no_injection: usize,
    /// Vectors and tested halves with injection whose tested current is zero or negative
    pub no_background: usize,
}

/// Currents and ratios of one corner at VREF
///
/// VREF (`design.vref`) stands in for the input voltage of the injecting
/// half until the sizer solves the fixed point. A vector is one left and one
/// right combination. Each of its two halves is tested in turn, against the
/// other half injecting.
pub fn corner_summary(
    currents: &Currents,
    design: &Design,
    corner: &str,
) -> anyhow::Result<CornerSummary> {
    // Read every curve at VREF
    let mut at_vref: HashMap<(Half, Role, &str), f64> = HashMap::new();
    for half in Half::ALL {
        for role in Role::ALL {
            for combination in COMBINATIONS {
                let current = currents.current(half, role, combination, corner, design.vref)?;
                at_vref.insert((half, role, combination), current);
            }
        }
    }
    let extent = |half: Half, role: Role| {
        Extent::of(COMBINATIONS.map(|combination| at_vref[&(half, role, combination)]))
            .expect("16 combinations")
    };

    // Divide tested by injecting over every vector and tested half
    let mut ratios = Vec::new();
    let mut no_injection = 0;
    let mut no_background = 0;
    for left in COMBINATIONS {
        for right in COMBINATIONS {
            for (tested, injecting) in [
                ((Half::Left, left), (Half::Right, right)),
                ((Half::Right, right), (Half::Left, left)),
            ] {
                let injected = at_vref[&(injecting.0, Role::Injecting, injecting.1)];
                let background = at_vref[&(tested.0, Role::Tested, tested.1)];
                if injected <= 0.0 {
                    no_injection += 1;
                } else if background <= 0.0 {
                    no_background += 1;
                } else {
                    ratios.push(background / injected);
                }
            }
        }
    }

    // Read each half alone at 0 V
    let background = |half: Half| -> anyhow::Result<Extent> {
        let mut at_zero = Vec::new();
        for combination in COMBINATIONS {
            at_zero.push(currents.current(half, Role::Alone, combination, corner, 0.0)?);
        }
        Ok(Extent::of(at_zero).expect("16 combinations"))
    };

    Ok(CornerSummary {
        corner: corner.to_string(),
        tested: Half::ALL.map(|half| extent(half, Role::Tested)),
        injecting: Half::ALL.map(|half| extent(half, Role::Injecting)),
        least_positive: Half::ALL.map(|half| {
            Extent::of(
                COMBINATIONS
                    .map(|combination| at_vref[&(half, Role::Tested, combination)])
                    .into_iter()
                    .filter(|current| *current > 0.0),
            )
            .map(|extent| extent.least)
        }),
        background: [background(Half::Left)?, background(Half::Right)?],
        ratio: Extent::of(ratios),
        no_injection,
        no_background,
    })
}

/// Table of the currents and ratios at VREF, one line per corner and band edge of the design
///
/// Each cell gives the least and the greatest value. VREF stands in for the
/// input voltage of the injecting half until the sizer solves the fixed
/// point. A ratio whose injecting current is zero or negative is left out of
/// the ratio column and counted under no_injection, and one whose tested
/// current is zero or negative under no_background. The background columns
/// give each half alone at 0 V.
pub fn summary(currents: &Currents, design: &Design) -> String {
    let mut rows = vec![[
        "corner",
        "vref_v",
        "left_tested_a",
        "left_injecting_a",
        "right_tested_a",
        "right_injecting_a",
        "left_least_positive_a",
        "right_least_positive_a",
        "left_background_a",
        "right_background_a",
        "ratio",
        "no_injection",
        "no_background",
    ]
    .map(String::from)
    .to_vec()];
    for corner in design.characterised() {
        let mut row = vec![corner.name.clone(), format!("{}", design.vref)];
        match corner_summary(currents, design, &corner.name) {
            Ok(summary) => {
                for half in 0..2 {
                    row.push(extent_text(Some(summary.tested[half])));
                    row.push(extent_text(Some(summary.injecting[half])));
                }
                for least in summary.least_positive {
                    row.push(least.map_or("none".to_string(), |least| format!("{least:.3e}")));
                }
                for background in summary.background {
                    row.push(extent_text(Some(background)));
                }
                row.push(extent_text(summary.ratio));
                row.push(summary.no_injection.to_string());
                row.push(summary.no_background.to_string());
            }
            Err(error) => row.push(format!("{error:#}")),
        }
        rows.push(row);
    }
    table(&rows)
}

/// Least and greatest value for the table
fn extent_text(extent: Option<Extent>) -> String {
    match extent {
        Some(extent) => format!("{:.3e} to {:.3e}", extent.least, extent.greatest),
        None => "none".to_string(),
    }
}

/// One data row as read
struct Row<'a> {
    half: Half,
    role: Role,
    combination: &'a str,
    corner: &'a str,
    volts: f64,
    current: f64,
}

/// Points of one curve with their lines, in file order
struct Gathered {
    first_line: usize,
    points: Vec<(usize, f64, f64)>,
}

/// Checks of one currents file
struct Reader<'a> {
    file: &'a str,
    design: &'a Design,
}

impl Reader<'_> {
    /// Check every row and build the currents
    fn read(&self, text: &str) -> Result<Currents, CurrentsError> {
        // Check the generator comment
        let lines: Vec<&str> = text.lines().collect();
        if !lines.first().is_some_and(|line| line.starts_with('#')) {
            return Err(self.refuse(
                1,
                "the first line must be a comment starting with `#` that names the command that wrote the file"
                    .into(),
            ));
        }
        let last_line = lines.len();

        // Refuse a file cut short
        if let Some(line) = crate::report::cut_short(text) {
            return Err(self.refuse(line, crate::report::CUT_SHORT.into()));
        }

        // Gather rows after the header
        let mut positions: Option<[usize; 6]> = None;
        let mut curves: HashMap<CurveKey, Gathered> = HashMap::new();
        let mut seen: HashMap<(CurveKey, u64), usize> = HashMap::new();
        let mut rows = 0;
        for (index, content) in lines.iter().enumerate().skip(1) {
            let line = index + 1;
            if content.trim().is_empty() {
                return Err(self.refuse(line, "blank line, the file is garbled".into()));
            }
            if content.starts_with('#') {
                continue;
            }
            let Some(columns) = positions else {
                positions = Some(self.header(line, content)?);
                continue;
            };
            let row = self.row(line, content, &columns)?;
            rows += 1;

            // Refuse a duplicate row
            // A voltage written as -0 keys as 0, since the two compare equal as numbers.
            let key: CurveKey = (
                row.half,
                row.role,
                row.combination.to_string(),
                row.corner.to_string(),
            );
            let bits = (row.volts + 0.0).to_bits();
            if let Some(first) = seen.get(&(key.clone(), bits)) {
                return Err(self.refuse(
                    line,
                    format!(
                        "duplicate of line {first}, {} {} {} at corner {} and {} V",
                        row.half, row.role, row.combination, row.corner, row.volts
                    ),
                ));
            }
            seen.insert((key.clone(), bits), line);

            // Keep the point
            curves
                .entry(key)
                .or_insert_with(|| Gathered {
                    first_line: line,
                    points: Vec::new(),
                })
                .points
                .push((line, row.volts, row.current));
        }
        if positions.is_none() {
            return Err(self.refuse(
                last_line,
                format!("the header `{}` is missing", COLUMNS.join(",")),
            ));
        }

        // Check each sweep in the order of the file
        let mut order: Vec<(&CurveKey, &Gathered)> = curves.iter().collect();
        order.sort_by_key(|(_, gathered)| gathered.first_line);
        for (key, gathered) in order {
            self.sweep(key, gathered)?;
        }

        // Check that every vector can be formed
        self.complete(&curves, last_line)?;

        Ok(Currents {
            file: self.file.to_string(),
            rows,
            corners: self
                .design
                .characterised()
                .map(|corner| corner.name.clone())
                .collect(),
            curves: curves
                .into_iter()
                .map(|(key, gathered)| {
                    let points = gathered
                        .points
                        .iter()
                        .map(|(_, volts, current)| (*volts, *current))
                        .collect();
                    (key, Curve::new(points))
                })
                .collect(),
        })
    }

    /// Check the header and return the position of each column in COLUMNS order
    fn header(&self, line: usize, content: &str) -> Result<[usize; 6], CurrentsError> {
        let names: Vec<&str> = content.split(',').map(str::trim).collect();
        for (position, name) in names.iter().enumerate() {
            if !COLUMNS.contains(name) {
                return Err(self.refuse(
                    line,
                    format!(
                        "unknown column `{name}`, the header holds {}",
                        COLUMNS.join(",")
                    ),
                ));
            }
            if names[..position].contains(name) {
                return Err(self.refuse(line, format!("column `{name}` appears twice")));
            }
        }
        let mut positions = [0; 6];
        for (column, position) in COLUMNS.iter().zip(positions.iter_mut()) {
            *position = names
                .iter()
                .position(|name| name == column)
                .ok_or_else(|| self.refuse(line, format!("column `{column}` is missing")))?;
        }
        Ok(positions)
    }

    /// Split and check one data row
    fn row<'a>(
        &self,
        line: usize,
        content: &'a str,
        positions: &[usize; 6],
    ) -> Result<Row<'a>, CurrentsError> {
        // Check the field count
        let fields: Vec<&str> = content.split(',').map(str::trim).collect();
        if fields.len() != COLUMNS.len() {
            return Err(self.refuse(
                line,
                format!("{} fields, expected {}", fields.len(), COLUMNS.len()),
            ));
        }
        let field = |column: usize| fields[positions[column]];

        // Check the names
        let half = Half::from_name(field(0)).ok_or_else(|| {
            self.refuse(
                line,
                format!("unknown half `{}`, expected left or right", field(0)),
            )
        })?;
        let role = Role::from_name(field(1)).ok_or_else(|| {
            self.refuse(
                line,
                format!("unknown role `{}`, expected tested, injecting or alone", field(1)),
            )
        })?;
        let combination = field(2);
        if !COMBINATIONS.contains(&combination) {
            return Err(self.refuse(
                line,
                format!(
                    "combination `{combination}` must be four characters of 0 and 1, the inputs A B C D"
                ),
            ));
        }
        let corner = field(3);
        if self.design.corner(corner).is_none() {
            let names: Vec<&str> = self
                .design
                .characterised()
                .map(|corner| corner.name.as_str())
                .collect();
            return Err(self.refuse(
                line,
                format!(
                    "corner `{corner}` is not in design {}, which has {}",
                    self.design.name,
                    names.join(", ")
                ),
            ));
        }

        // Check the numbers
        Ok(Row {
            half,
            role,
            combination,
            corner,
            volts: self.number(line, COLUMNS[4], field(4))?,
            current: self.number(line, COLUMNS[5], field(5))?,
        })
    }

    /// Field as a finite number
    fn number(&self, line: usize, column: &str, field: &str) -> Result<f64, CurrentsError> {
        let value: f64 = field
            .parse()
            .map_err(|_| self.refuse(line, format!("{column} `{field}` is not a number")))?;
        if !value.is_finite() {
            return Err(self.refuse(line, format!("{column} `{field}` is not a finite number")));
        }
        Ok(value)
    }

    /// Check that a sweep runs from 0 V to vdd without a gap
    fn sweep(&self, key: &CurveKey, gathered: &Gathered) -> Result<(), CurrentsError> {
        let (half, role, combination, corner) = key;
        let vdd = self
            .design
            .corner(corner)
            .expect("corner checked in its row")
            .vdd;
        let name = format!("{half} {role} {combination} at corner {corner}");
        let mut points = gathered.points.clone();
        points.sort_by(|first, second| first.1.total_cmp(&second.1));

        // Check the start
        let (first_line, first_volts, _) = points[0];
        if first_volts.abs() > SLACK_V {
            return Err(self.refuse(
                first_line,
                format!("{name} starts at {first_volts} V, not at 0 V"),
            ));
        }

        // Check each step
        for pair in points.windows(2) {
            let ((_, below, _), (line, above, _)) = (pair[0], pair[1]);
            if above - below > STEP_V + SLACK_V {
                return Err(self.refuse(
                    line,
                    format!(
                        "{name} has a gap in its sweep from {below} V to {above} V, more than {} mV",
                        STEP_V * 1000.0
                    ),
                ));
            }
        }

        // Check the end
        let (last_line, last_volts, _) = points[points.len() - 1];
        if (last_volts - vdd).abs() > SLACK_V {
            return Err(self.refuse(
                last_line,
                format!("{name} ends at {last_volts} V, not at its vdd {vdd} V"),
            ));
        }
        Ok(())
    }

    /// Check that every corner, half, role and combination has its curve
    fn complete(
        &self,
        curves: &HashMap<CurveKey, Gathered>,
        last_line: usize,
    ) -> Result<(), CurrentsError> {
        for corner in self.design.characterised() {
            // Refuse a corner or band edge without rows, naming the band of an edge
            let name = corner.name.as_str();
            if !curves.keys().any(|key| key.3 == name) {
                let what = match (&corner.centre, self.design.band_of(corner)) {
                    (Some(_), Some(band)) => format!(
                        "band edge {name} at {} C, of the band of {} C on line {} of the design file,",
                        corner.temperature, band.temperature, band.line
                    ),
                    _ => format!("corner {name}"),
                };
                return Err(self.refuse(last_line, format!("{what} of design {} has no rows", self.design.name)));
            }
            let corner = name;

            for combination in COMBINATIONS {
                for role in Role::ALL {
                    for half in Half::ALL {
                        let key =
                            |half: Half| (half, role, combination.to_string(), corner.to_string());
                        if curves.contains_key(&key(half)) {
                            continue;
                        }

                        // Point at the other half when it has the curve
                        let message = format!(
                            "{half} half has no {role} rows for combination {combination} at corner {corner}, so no vector with it can be formed"
                        );
                        return Err(match curves.get(&key(half.other())) {
                            Some(other) => self.refuse(other.first_line, message),
                            None => self.refuse(
                                last_line,
                                format!(
                                    "neither half has {role} rows for combination {combination} at corner {corner}, so no vector with it can be formed"
                                ),
                            ),
                        });
                    }
                }
            }
        }
        Ok(())
    }

    /// Build a refusal at a line
    fn refuse(&self, line: usize, message: String) -> CurrentsError {
        CurrentsError {
            file: self.file.to_string(),
            line,
            message,
        }
    }
}
