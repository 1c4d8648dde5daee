//! dubiq command line

use std::path::{Path, PathBuf};

use anyhow::Context;
use clap::{Parser, Subcommand};

use dubiq::currents::Currents;
use dubiq::design::Design;
use dubiq::finger::{Edges, Samples, Study};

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
        /// Design file, such as designs/demonstrator.toml
        design: PathBuf,
    },
    /// List the corners and band edges of a design, one `name process temperature vdd` a line
    Corners {
        /// Design file, such as designs/demonstrator.toml
        design: PathBuf,
        /// List the band edges alone
        #[arg(long)]
        band_edges: bool,
    },
    /// Write the SPICE views and the generated benches
    Netlist {
        /// Design file, such as designs/demonstrator.toml
        design: PathBuf,
        /// Output folder, relative to the current folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write the GDS and LEF views
    Tile {
        /// Design file, such as designs/demonstrator.toml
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
        /// Design file, such as designs/demonstrator.toml
        design: PathBuf,
        /// Layout rules [default: the nearest rules/sg13g2.toml at or above the folder of the design file]
        #[arg(long)]
        rules: Option<PathBuf>,
    },
    /// Write every view of a design in order
    Compile {
        /// Design file, such as designs/demonstrator.toml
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
        /// Points file of the finger study, build/finger/points.csv from make finger-study
        points: PathBuf,
        /// Folder for ranges.csv, floors.csv, mismatch.csv and the per-finger table, relative to the current folder
        #[arg(long, default_value = "build/finger")]
        out: PathBuf,
        /// Also write the per-finger table of this candidate
        #[arg(long)]
        chosen: Option<String>,
        /// Also write the mismatch spread of this samples file
        #[arg(long)]
        samples: Option<PathBuf>,
        /// Also put the band edges of the chosen candidate from this points file into its table
        #[arg(long, requires = "chosen")]
        edges: Option<PathBuf>,
    },
    /// Size the mirror for the greatest coverage within the pcma's area budget
    Size(dubiq::size::run::Request),
    /// Summarize the background currents of the circuit under test at VREF
    Currents {
        /// Currents file of the circuit under test, from make currents
        currents: PathBuf,
        /// Design file that names the corners of the currents file and gives VREF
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
        Command::Corners { design, band_edges } => {
            let design = Design::load(&design)?;
            let corners: Vec<_> = if band_edges { design.edges.iter().collect() } else { design.characterised().collect() };
            for corner in corners {
                println!("{} {} {} {}", corner.name, corner.process, corner.temperature, corner.vdd);
            }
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
            edges,
        } => {
            let study = Study::load(&points)?;
            if let Some(name) = &chosen {
                study.candidate(name)?;
            }
            // Take --chosen as given, since clap refuses --edges without it
            let edges = edges
                .zip(chosen.as_deref())
                .map(|(path, name)| Edges::load(&path, &study, name))
                .transpose()?;
            let samples = samples
                .map(|path| Samples::load_with_edges(&path, &study, edges.as_ref()))
                .transpose()?;
            println!(
                "finger: read {}, rows {}, candidates {}, corners {}",
                study.file,
                study.rows,
                study.candidates.len(),
                study.corners.len()
            );
            if let Some(edges) = &edges {
                println!(
                    "finger: read {}, rows {}, candidate {}, band edges {}",
                    edges.file,
                    edges.rows,
                    edges.candidate.name,
                    edges.corners.len()
                );
            }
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
            for path in dubiq::finger::write(&study, &out, chosen.as_deref(), samples.as_ref(), edges.as_ref())? {
                println!("finger: wrote {}", path.display());
            }
        }
        Command::Size(mut request) => {
            request.rules = Some(rules_path(request.rules.take(), &request.design)?);
            let command = std::env::args().skip(1).collect::<Vec<String>>().join(" ");
            request.command = format!("dubiq {command}");
            dubiq::size::run::run(&request)?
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
