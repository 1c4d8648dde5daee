//! dubiq command line

use std::path::{Path, PathBuf};

use anyhow::Context;
use clap::{Parser, Subcommand};

use dubiq::currents::Currents;
use dubiq::design::Design;
use dubiq::finger::{Samples, Study};

/// Rules file searched for above the design file
const RULES_FILE: &str = "rules/sg13g2.toml";

#[derive(Parser)]
#[command(name = "dubiq", about = "Sizes and compiles the programmable current-mirror amplifier of an IDDQ sensor")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// List every state with its gain
    States {
        design: PathBuf,
    },
    /// Write the SPICE views and the generated benches
    Netlist {
        design: PathBuf,
        /// Output folder, relative to the current folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write the GDS and LEF views
    Tile {
        design: PathBuf,
        /// Layout rules [default: the nearest rules/sg13g2.toml at or above the folder of the design file]
        #[arg(long)]
        rules: Option<PathBuf>,
        /// Output folder, relative to the current folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Print the box, gate share and branch centroids of the drawn pcma, writing no file
    Floorplan {
        design: PathBuf,
        /// Layout rules [default: the nearest rules/sg13g2.toml at or above the folder of the design file]
        #[arg(long)]
        rules: Option<PathBuf>,
    },
    /// Write every view of a design in order
    Compile {
        design: PathBuf,
        /// Layout rules [default: the nearest rules/sg13g2.toml at or above the folder of the design file]
        #[arg(long)]
        rules: Option<PathBuf>,
        /// Output folder, relative to the current folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Find the current range of every candidate of the finger study
    Finger {
        points: PathBuf,
        #[arg(long, default_value = "build/finger")]
        out: PathBuf,
        /// Also write the per-finger table of this candidate
        #[arg(long)]
        chosen: Option<String>,
        /// Also write the mismatch spread of this samples file
        #[arg(long)]
        samples: Option<PathBuf>,
    },
    /// Size the mirror for the windows of every vector and tested half
    Size {
        currents: PathBuf,
        /// Design whose finger, VREF, supply, corners and other cells the sized design keeps
        design: PathBuf,
        /// Per-finger table of the finger study, with ranges.csv and mismatch.csv beside it
        #[arg(long)]
        finger: PathBuf,
        /// Ratio tolerance t of the windows
        #[arg(long)]
        tolerance: f64,
        /// Sized design file to write
        #[arg(long, default_value = "build/sized.toml")]
        out: PathBuf,
        /// Most Q1 and Q2 fingers of the whole design that the search tries [default: what the area budget holds]
        #[arg(long)]
        most_fingers: Option<u32>,
        /// Most Q1 or Q2 fingers of one branch that the search tries
        #[arg(long, default_value_t = dubiq::size::BRANCH_FINGERS_MAX)]
        most_branch_fingers: u32,
    },
    /// Summarize the background currents of the circuit under test at VREF
    Currents {
        currents: PathBuf,
        design: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = run(cli) {
        eprintln!("dubiq: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> anyhow::Result<()> {
    match cli.command {
        Command::States { design } => {
            let design = Design::load(&design)?;
            print!("{}", dubiq::states::report(&design));
        }
        Command::Netlist { design, out } => {
            let design = Design::load(&design)?;
            dubiq::netlist::write(&design, &out)?;
        }
        Command::Tile { design, rules, out } => {
            let (design, rules) = load_with_rules(&design, rules)?;
            dubiq::tile::write(&design, &rules, &out)?;
        }
        Command::Floorplan { design, rules } => {
            let (design, rules) = load_with_rules(&design, rules)?;
            let start = std::time::Instant::now();
            let floorplan = dubiq::tile::plan::floorplan(&design, &rules)?;
            print!("{}", dubiq::tile::plan::report(&design, &floorplan));
            println!("floorplan: took {} ms", start.elapsed().as_millis());
        }
        Command::Compile { design, rules, out } => {
            let (design, rules) = load_with_rules(&design, rules)?;
            dubiq::netlist::write(&design, &out)?;
            dubiq::tile::write(&design, &rules, &out)?;
        }
        Command::Finger {
            points,
            out,
            chosen,
            samples,
        } => {
            let study = Study::load(&points)?;
            if let Some(name) = &chosen {
                study.candidate(name)?;
            }
            let samples = samples
                .map(|path| Samples::load(&path, &study))
                .transpose()?;
            println!(
                "finger: read {}, rows {}, candidates {}, corners {}",
                study.file,
                study.rows,
                study.candidates.len(),
                study.corners.len()
            );
            if let Some(samples) = &samples {
                println!(
                    "finger: read {}, rows {}, candidates {}",
                    samples.file,
                    samples.rows,
                    samples.candidates.len()
                );
            }
            print!("{}", dubiq::finger::report(&study));
            if let Some(samples) = &samples {
                println!();
                print!("{}", dubiq::finger::mismatch_report(samples));
            }
            for path in dubiq::finger::write(&study, &out, chosen.as_deref(), samples.as_ref())? {
                println!("finger: wrote {}", path.display());
            }
        }
        Command::Size {
            currents,
            design,
            finger,
            tolerance,
            out,
            most_fingers,
            most_branch_fingers,
        } => {
            size(&currents, &design, &finger, tolerance, most_fingers, most_branch_fingers, &out)?
        }
        Command::Currents { currents, design } => {
            let design = Design::load(&design)?;
            let currents = Currents::load(&currents, &design)?;
            println!(
                "currents: read {}, rows {}, corners {}",
                currents.file,
                currents.rows,
                currents.corners.len()
            );
            print!("{}", dubiq::currents::summary(&currents, &design));
        }
    }
    Ok(())
}

/// Size the mirror and write its design file
fn size(
    currents_file: &Path,
    design_file: &Path,
    finger_file: &Path,
    tolerance: f64,
    most_fingers: Option<u32>,
    most_branch_fingers: u32,
    out: &Path,
) -> anyhow::Result<()> {
    use dubiq::size;
    if !(0.0..1.0).contains(&tolerance) {
        anyhow::bail!("tolerance {tolerance} must lie from 0 up to 1");
    }

    // Read the inputs
    let template = Design::load(design_file)?;
    let currents = Currents::load(currents_file, &template)?;
    let finger = size::Finger::load(finger_file, &template)?;
    let cases = size::cases(&currents, &template)?;
    println!("size: read {}, {} cases, finger {}", currents.file, cases.len(), finger.name);
    for (inputs, outputs) in size::usable_inputs(&finger) {
        match outputs {
            Some(outputs) => println!("size:   {inputs} selected inputs need {outputs} or more outputs for the sigma bound"),
            None => println!("size:   {inputs} selected inputs have no usable state"),
        }
    }
    let limits = size::Limits {
        branch_fingers_max: most_branch_fingers,
        total_fingers_max: most_fingers.unwrap_or_else(|| size::budget_fingers(&finger)),
    };
    println!(
        "size: at most {} Q1 and Q2 fingers, {} in a branch, {} um2 of gate with Q3 and Q4",
        limits.total_fingers_max,
        limits.branch_fingers_max,
        f64::from(limits.total_fingers_max) * (1.0 + finger.ratio) * finger.area_um2()
    );

    // Decide testability before any count is chosen
    let mut verdicts = size::Verdicts::new(&cases, &finger, tolerance);
    let targets = size::targets(&mut verdicts)?;
    println!("size: of {} cases at each corner, detected by a state safe everywhere, kept safe at that corner by some state, and with injection below the finger table, for states of up to {} outputs", cases.len(), size::IDEAL_OUTPUTS_MAX);
    for (index, corner) in template.corners.iter().enumerate() {
        let detectable = targets.iter().filter(|target| target.detectable[index]).count();
        let safe = targets.iter().filter(|target| target.safe_at[index]).count();
        let below = cases.iter().filter(|case| size::below_table(case, &finger, index)).count();
        println!("size:   {:8} detected {detectable:3}  safe {safe:3}  below the table {below:3}", corner.name);
    }
    let unsafe_cases: Vec<&size::Case> = cases
        .iter()
        .zip(&targets)
        .filter(|(_, target)| !target.safe)
        .map(|(case, _)| case)
        .collect();
    let untestable = targets.iter().filter(|target| target.corners == 0).count();
    println!(
        "size: {} of {} cases untestable at every corner, {} with no state free of false flags",
        untestable,
        cases.len(),
        unsafe_cases.len()
    );
    for case in &unsafe_cases {
        println!("size:   no fallback for {}", case.name);
    }

    // Search the fewest fingers
    let sizing = size::search(
        &mut verdicts,
        &targets,
        template.inputs.len(),
        template.outputs.len(),
        limits,
        &mut |total, tried| {
            if total % 10 == 0 {
                println!("size: {total} fingers, {tried} designs tried");
            }
        },
    )?;
    let design = size::sized_design(&template, &finger, &sizing)?;
    let area = size::gate_area_um2(&design);
    println!(
        "size: inputs {:?}, outputs {:?}, {} used states, after {} designs",
        sizing.inputs,
        sizing.outputs,
        sizing.used.len(),
        sizing.tried
    );
    println!(
        "size: gate area {area:.0} um2, box about {:.0} um2 against the budget of {:.0} um2",
        area / size::GATE_SHARE,
        size::AREA_BUDGET_UM2
    );

    // Write the design
    let header = format!(
        "dubiq size wrote this design from {} and {} with finger {}, tolerance {tolerance}",
        currents_file.display(),
        design_file.display(),
        finger_file.display()
    );
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    std::fs::write(out, design.to_toml(&header)).with_context(|| format!("cannot write {}", out.display()))?;
    println!("size: wrote {}", out.display());
    Ok(())
}

/// Read a design and its layout rules
fn load_with_rules(design_file: &Path, rules: Option<PathBuf>) -> anyhow::Result<(Design, dubiq::rules::Rules)> {
    let design = Design::load(design_file)?;
    let rules = dubiq::rules::Rules::load(&rules_path(rules, design_file)?)?;
    Ok((design, rules))
}

/// Find the layout rules of a design
fn rules_path(rules: Option<PathBuf>, design: &Path) -> anyhow::Result<PathBuf> {
    if let Some(rules) = rules {
        return Ok(rules);
    }

    // Search the design's folder and every folder above it
    let design_file = std::fs::canonicalize(design)
        .with_context(|| format!("cannot read {}", design.display()))?;
    for folder in design_file.ancestors().skip(1) {
        let rules = folder.join(RULES_FILE);
        if rules.is_file() {
            println!("dubiq: rules {}", rules.display());
            return Ok(rules);
        }
    }
    anyhow::bail!(
        "no {RULES_FILE} in the folder of {} or any folder above it, pass --rules",
        design.display()
    )
}
