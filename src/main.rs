//! dubiq command line

use std::path::PathBuf;

use clap::{Parser, Subcommand};

use dubiq::design::Design;
use dubiq::finger::{Samples, Study};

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
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write the GDS and LEF views
    Tile {
        design: PathBuf,
        #[arg(long, default_value = "rules/sg13g2.toml")]
        rules: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write every view of a design in order
    Compile {
        design: PathBuf,
        #[arg(long, default_value = "rules/sg13g2.toml")]
        rules: PathBuf,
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
            let design = Design::load(&design)?;
            let rules = dubiq::rules::Rules::load(&rules)?;
            dubiq::tile::write(&design, &rules, &out)?;
        }
        Command::Compile { design, rules, out } => {
            let design = Design::load(&design)?;
            let rules = dubiq::rules::Rules::load(&rules)?;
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
    }
    Ok(())
}
