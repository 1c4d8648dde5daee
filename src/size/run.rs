//! Sizer run

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::Context;

use crate::currents::Currents;
use crate::design::{Design, State};
use crate::report::table;
use crate::rules::Rules;
use crate::size::cover::{detected, missed, words, Outcome, Policy, Reason, Word};
use crate::size::search::{search, usable_states, Found, Limits, Progress, Tiler};
use crate::size::{cases, sized_design, usable, usable_inputs, Case, Finger, Verdict, Verdicts, AREA_BUDGET_UM2};

/// What a size run reads and writes
#[derive(Debug, Clone, clap::Args)]
pub struct Request {
    /// Currents file of the circuit under test, from make currents
    pub currents: PathBuf,
    /// Design whose finger, VREF, supply, corners, branch count and other cells the sized design keeps
    pub design: PathBuf,
    /// Per-finger table of the finger study, with ranges.csv and mismatch.csv beside it
    #[arg(long)]
    pub finger: PathBuf,
    /// Ratio tolerance t of the windows, at least 0 and less than 1
    #[arg(long, allow_negative_numbers = true)]
    pub tolerance: f64,
    /// Sized design file to write, with its words file beside it
    #[arg(long, default_value = "build/size/sized.toml")]
    pub out: PathBuf,
    /// Layout rules [default: the nearest rules/sg13g2.toml at or above the folder of the design file]
    #[arg(long)]
    pub rules: Option<PathBuf>,
    /// Most Q1 and Q2 fingers of a design that the search tries [default: what the lower bound of the box allows within the area budget]
    #[arg(long)]
    pub most_fingers: Option<u32>,
    /// Most Q1 or Q2 fingers of one branch that the search tries
    #[arg(long, default_value_t = crate::size::BRANCH_FINGERS_MAX)]
    pub most_branch_fingers: u32,
    /// Command line as the user gave it, for the first line of the files written
    #[arg(skip)]
    pub command: String,
}

/// Words file beside a sized design file
pub fn words_path(out: &Path) -> PathBuf {
    out.with_extension("words.csv")
}

/// Size the mirror, print the report and write the design and its words
pub fn run(request: &Request) -> anyhow::Result<()> {
    // Refuse bad options and outputs before reading
    let tolerance = request.tolerance;
    if !(0.0..1.0).contains(&tolerance) {
        anyhow::bail!("--tolerance {tolerance} must be at least 0 and less than 1");
    }
    if request.most_fingers == Some(0) {
        anyhow::bail!("--most-fingers 0 must be at least 1 a branch");
    }
    if request.most_branch_fingers == 0 {
        anyhow::bail!("--most-branch-fingers 0 must be at least 1");
    }
    let rules_file = request.rules.clone().context("size needs the layout rules")?;
    let folder = request.finger.parent().unwrap_or(Path::new("."));
    let inputs = [
        request.currents.clone(),
        request.design.clone(),
        request.finger.clone(),
        folder.join("ranges.csv"),
        folder.join("mismatch.csv"),
        rules_file.clone(),
    ];
    let words_file = words_path(&request.out);
    for output in [&request.out, &words_file] {
        refuse_input(output, &inputs)?;
    }

    // Remove what an earlier run wrote, so that a stop leaves no design behind
    for output in [&request.out, &words_file] {
        match std::fs::remove_file(output) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("cannot remove {}", output.display()))
            }
            _ => {}
        }
    }

    // Read the inputs
    let template = Design::load(&request.design)?;
    let branches = (template.inputs.len() + template.outputs.len()) as u32;
    if request.most_fingers.is_some_and(|most| most < branches) {
        anyhow::bail!(
            "--most-fingers {} must be at least {branches}, one for each branch of design {}",
            request.most_fingers.unwrap_or(0),
            template.name
        );
    }
    let rules = Rules::load(&rules_file)?;
    let currents = Currents::load(&request.currents, &template)?;
    let finger = Finger::load(&request.finger, &template)?;
    let cases = cases(&currents, &template)?;
    let places = &cases.first().context("the currents give no case")?.corners;
    println!(
        "size: read {}, {} cases at {} corners and {} band edges, finger {}, rules {}",
        currents.file,
        cases.len(),
        template.corners.len(),
        template.edges.len(),
        finger.name,
        rules_file.display()
    );
    for band in &template.bands {
        let (low, high) = band.edges();
        println!("size:   words for {} C hold from {low} C to {high} C", band.temperature);
    }

    // Bound the search by the box
    let limits = Limits {
        area_um2: AREA_BUDGET_UM2,
        most_fingers: request.most_fingers,
        branch_fingers_max: request.most_branch_fingers,
    };
    let mut tiler = Tiler { template: &template, finger: &finger, rules: &rules };
    let most = crate::size::search::most_fingers(&mut tiler, branches, &limits)?;
    println!(
        "size: the pcma's box must fit {AREA_BUDGET_UM2:.0} um2, so a design has at most {most} Q1 and Q2 fingers{}, {} in a branch, and the finger keeps 200 nA to 5 uA with {} to {} selected inputs",
        if request.most_fingers == Some(most) { " by --most-fingers" } else { " by the tiler's lower bound of the box" },
        request.most_branch_fingers,
        finger.inputs().0,
        finger.inputs().1
    );
    let (fewest, _) = finger.inputs();
    let widest = template.outputs.len() as u32 * request.most_branch_fingers;
    let mut any = false;
    for (inputs, outputs) in usable_inputs(&finger, widest) {
        match outputs {
            Some(outputs) => {
                any = true;
                println!("size:   {inputs} selected inputs need {outputs} or more outputs for the sigma bound");
            }
            None => println!("size:   {inputs} selected inputs have no usable state of up to {widest} outputs"),
        }
    }
    if !any {
        anyhow::bail!(
            "no state of finger {} is usable with {fewest} or more inputs and up to {widest} outputs, the most that --most-branch-fingers {} allows",
            finger.name,
            request.most_branch_fingers
        );
    }

    // Judge both policies over the bands, and at the corners alone for the cost of the bands
    let over_bands = [Policy::per_temperature(places), Policy::one_word(places)];
    let policies = [
        over_bands[0].clone(),
        over_bands[1].clone(),
        over_bands[0].at_corners_alone(),
        over_bands[1].at_corners_alone(),
    ];
    let mut verdicts = Verdicts::new(&cases, &finger, tolerance);

    // Search the design
    let found = search(
        &mut verdicts,
        &policies[0],
        (template.inputs.len(), template.outputs.len()),
        &limits,
        &mut tiler,
        &mut |progress| match progress {
            Progress::Scored { total, designs } => {
                println!("size: scored the designs of up to {total} fingers, {designs} in all")
            }
            Progress::Drawn { drawn, tally } => println!(
                "size: drew {drawn} designs, now at {} predicted false flags and coverage {}",
                tally.false_flags, tally.coverage
            ),
        },
    )?;
    let sizing = match found {
        Found::Fits(sizing) => sizing,
        Found::NoneFits { counts, drawn, most_fingers, scored } => {
            // Print what the least usable design would cover, then stop
            println!("size: scored {scored} designs of up to {most_fingers} fingers, and none with a usable state fits");
            let states = usable_states(&finger, &counts);
            let pairs: Vec<(u32, u32)> = states.iter().map(|(inputs, outputs, _)| (*inputs, *outputs)).collect();
            let least = policy_words(&mut verdicts, &cases, &policies, &pairs)?;
            let ceiling = policy_words(&mut verdicts, &cases, &policies, &ideal_states(&finger, counts.total()))?;
            println!(
                "size: the least usable design, inputs {:?} and outputs {:?}, has {} usable states and a box of {:.2} um by {:.2} um, {:.0} um2, gate share {:.1} %",
                counts.inputs,
                counts.outputs,
                states.len(),
                drawn.width_um,
                drawn.height_um,
                drawn.area_um2(),
                100.0 * drawn.gate_share
            );
            print!("{}", coverage_table(&template, &cases, &policies, &least, &ceiling, counts.total()));
            print!("{}", reasons_table(&template, &cases, &least[0]));
            anyhow::bail!(
                "no usable design of up to {most_fingers} Q1 and Q2 fingers ({}) and {} in a branch (--most-branch-fingers) fits the pcma's area budget of {AREA_BUDGET_UM2:.0} um2. The least box of the usable designs of the fewest fingers is {:.1} um by {:.1} um, {:.0} um2, with inputs {:?} and outputs {:?}",
                if request.most_fingers == Some(most_fingers) { "--most-fingers" } else { "the tiler's lower bound within the budget" },
                request.most_branch_fingers,
                drawn.width_um,
                drawn.height_um,
                drawn.area_um2(),
                counts.inputs,
                counts.outputs
            );
        }
    };
    println!(
        "size: scored {} designs, drew {} in order of their score, the tiler refused {}",
        sizing.scored,
        sizing.drawn_count,
        sizing.refused.len()
    );
    if let Some(first) = sizing.refused.first() {
        println!("size:   first refused: {first}");
    }

    // Take the words of the design
    let pairs: Vec<(u32, u32)> = sizing.states.iter().map(|(inputs, outputs, _)| (*inputs, *outputs)).collect();
    let chosen = policy_words(&mut verdicts, &cases, &policies, &pairs)?;
    let mut used: Vec<State> = Vec::new();
    for word in &chosen[0] {
        let state = &sizing.states[word.state].2;
        if !used.contains(state) {
            used.push(state.clone());
        }
    }
    used.sort_by_key(|state| std::cmp::Reverse(state.word()));
    let design = sized_design(&template, &finger, &sizing.counts, &used)?;

    // Print the design and its coverage
    println!(
        "size: inputs {:?}, outputs {:?}, Q3 and Q4 at {} for each Q2 and Q1, {} of {} states usable, {} used",
        sizing.counts.inputs,
        sizing.counts.outputs,
        finger.ratio,
        sizing.states.len(),
        (2u32.pow(template.inputs.len() as u32) - 1) * (2u32.pow(template.outputs.len() as u32) - 1),
        used.len()
    );
    println!(
        "size: box {:.2} um by {:.2} um, {:.0} um2 against the budget of {AREA_BUDGET_UM2:.0} um2, gate share {:.1} %",
        sizing.drawn.width_um,
        sizing.drawn.height_um,
        sizing.drawn.area_um2(),
        100.0 * sizing.drawn.gate_share
    );
    let ceiling = policy_words(&mut verdicts, &cases, &policies, &ideal_states(&finger, most))?;
    print!("{}", coverage_table(&template, &cases, &policies, &chosen, &ceiling, most));
    print!("{}", reasons_table(&template, &cases, &chosen[0]));
    for word in chosen[0].iter().filter(|word| word.false_flag) {
        println!(
            "size:   predicted false flag: {} at {}, word {}",
            cases[word.case].name,
            policies[0].groups[word.group].name,
            sizing.states[word.state].2.word()
        );
    }

    // Write the words, then the design
    let header = format!("dubiq size wrote this design: {}", request.command);
    let mut text = format!(
        "# dubiq size wrote this file: {}\npolicy,case,words_for,word,false_flag,outcomes\n",
        request.command
    );
    // Write the words over the bands, which the sensor loads
    for (policy, held) in ["temperature", "one"].iter().zip(&chosen) {
        for word in held {
            let _ = writeln!(
                text,
                "{policy},{},{},{},{},{}",
                cases[word.case].name,
                policies[if *policy == "one" { 1 } else { 0 }].groups[word.group].name,
                sizing.states[word.state].2.word(),
                if word.false_flag { "yes" } else { "no" },
                outcomes(&template, word)
            );
        }
    }
    write_file(&words_file, &text)?;
    write_file(&request.out, &design.to_toml(&header))?;
    println!("size: wrote {} and {}", request.out.display(), words_file.display());
    Ok(())
}

/// Refuse an output that is one of the inputs
fn refuse_input(output: &Path, inputs: &[PathBuf]) -> anyhow::Result<()> {
    let Ok(written) = std::fs::canonicalize(output) else { return Ok(()) };
    for input in inputs {
        if std::fs::canonicalize(input).is_ok_and(|read| read == written) {
            anyhow::bail!("output {} is the input {}, give another --out", output.display(), input.display());
        }
    }
    Ok(())
}

/// Write a file through a temporary file beside it
fn write_file(path: &Path, text: &str) -> anyhow::Result<()> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let temporary = path.with_extension("partial");
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot write {}", path.display()))
}

/// Every usable state of at most some Q1 and Q2 fingers in all
pub fn ideal_states(finger: &Finger, most: u32) -> Vec<(u32, u32)> {
    let (fewest, highest) = finger.inputs();
    let mut states = Vec::new();
    for inputs in fewest..=highest.min(most.saturating_sub(1)) {
        for outputs in 1..=most - inputs {
            if usable(finger, inputs, outputs) {
                states.push((inputs, outputs));
            }
        }
    }
    states
}

/// Words of every policy from some states, in their order
fn policy_words(verdicts: &mut Verdicts, cases: &[Case], policies: &[Policy], pairs: &[(u32, u32)]) -> anyhow::Result<Vec<Vec<Word>>> {
    for (inputs, outputs) in pairs {
        verdicts.of(*inputs, *outputs)?;
    }
    let held = pairs.iter().map(|pair| verdicts.held(pair.0, pair.1)).collect::<anyhow::Result<Vec<&[Verdict]>>>()?;
    Ok(policies.iter().map(|policy| words(cases, &held, policy)).collect())
}

/// Coverage of each corner for both policies over the bands and at the corners alone, the design's and the model's ceiling
fn coverage_table(
    design: &Design,
    cases: &[Case],
    policies: &[Policy],
    chosen: &[Vec<Word>],
    ceiling: &[Vec<Word>],
    most: u32,
) -> String {
    let places = design.corners.len() + design.edges.len();
    let counts: Vec<Vec<usize>> = chosen.iter().chain(ceiling).map(|held| detected(held, places)).collect();
    let flags: Vec<usize> =
        chosen.iter().chain(ceiling).map(|held| held.iter().filter(|word| word.false_flag).count()).collect();
    let mut text = String::new();
    let titles = ["safe over the bands", "safe at the corners alone, band edges not judged"];
    for (half, title) in titles.iter().enumerate() {
        // Take the policies of this half in the order design, ceiling
        let columns = [2 * half, 2 * half + 1, policies.len() + 2 * half, policies.len() + 2 * half + 1];
        let mut rows = vec![vec![
            "corner".to_string(),
            "word per temperature".to_string(),
            "one word".to_string(),
            "ceiling per temperature".to_string(),
            "ceiling one word".to_string(),
        ]];
        for (index, corner) in design.corners.iter().enumerate() {
            let mut row = vec![corner.name.clone()];
            row.extend(columns.iter().map(|column| counts[*column][index].to_string()));
            rows.push(row);
        }
        let mut total = vec![format!("all {}", design.corners.len())];
        total.extend(columns.iter().map(|column| counts[*column].iter().sum::<usize>().to_string()));
        rows.push(total);
        let mut flagged = vec!["predicted false flags".to_string()];
        flagged.extend(columns.iter().map(|column| flags[*column].to_string()));
        rows.push(flagged);
        let _ = writeln!(
            text,
            "size: coverage {title}, cases detected of {} at each corner; the ceiling takes every usable state of up to {most} Q1 and Q2 fingers",
            cases.len()
        );
        for line in table(&rows).lines() {
            let _ = writeln!(text, "size:   {line}");
        }
    }
    let _ = writeln!(
        text,
        "size: predicted false flags count cases and test temperatures for {}, cases for {}",
        policies[0].name, policies[1].name
    );
    text
}

/// Missed cases at each corner by reason, for the words of each test temperature
fn reasons_table(design: &Design, cases: &[Case], words: &[Word]) -> String {
    let counts = missed(words, design.corners.len() + design.edges.len());
    let mut rows = vec![std::iter::once("corner".to_string())
        .chain(Reason::ALL.iter().map(|reason| reason.key().to_string()))
        .collect::<Vec<String>>()];
    for (corner, count) in design.corners.iter().zip(&counts) {
        rows.push(std::iter::once(corner.name.clone()).chain(count.iter().map(usize::to_string)).collect());
    }
    let mut text =
        format!("size: missed cases of {} at each corner by reason, words per test temperature over its band\n", cases.len());
    for line in table(&rows).lines() {
        let _ = writeln!(text, "size:   {line}");
    }
    for reason in Reason::ALL {
        let _ = writeln!(text, "size:   {:5} {}", reason.key(), reason.text());
    }
    text
}

/// Outcomes of a word at its corners, as the words file writes them
fn outcomes(design: &Design, word: &Word) -> String {
    word.outcomes
        .iter()
        .map(|(corner, outcome)| {
            let name = &design.corners[*corner].name;
            match outcome {
                Outcome::Detected => format!("{name}=detected"),
                Outcome::Missed(reason) => format!("{name}={}", reason.key()),
            }
        })
        .collect::<Vec<String>>()
        .join(" ")
}
