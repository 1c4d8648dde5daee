//! Predicted sink against a simulation

mod common;

use std::path::{Path, PathBuf};

use dubiq::design::Design;
use dubiq::netlist;
use dubiq::size::{self, Finger};

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// State 001100 of the demonstrator, 10 input and 5 output fingers, at 50 nA
const WORD: &str = "001100";
const INJECTION_A: f64 = 50e-9;

/// Gain bench deck of one state at one injection, tt
fn deck(design: &Design) -> String {
    let selects: Vec<String> = WORD
        .chars()
        .enumerate()
        .map(|(index, bit)| format!("vsel{} sel{} 0 {}", index + 1, index + 1, if bit == '1' { design.vdd } else { 0.0 }))
        .collect();
    let names: Vec<String> = (1..=WORD.len()).map(|index| format!("sel{index}")).collect();
    format!(
        "* Second simulation: state {WORD} of the pcma at {INJECTION_A} A, tt\n\
         .lib cornerMOSlv.lib mos_tt\n\
         .lib cornerCAP.lib cap_typ\n\
         .include pcma.spice\n\
         vdd vdd 0 {vdd}\n\
         vbias bias 0 {vref}\n\
         iinj vdd injct {INJECTION_A}\n\
         {selects}\n\
         xdut injct bias {names} vdd 0 pcma\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         echo \"sink_a = $&i(vbias)\"\n\
         .endc\n\
         .end\n",
        vdd = design.vdd,
        vref = design.vref,
        selects = selects.join("\n"),
        names = names.join(" "),
    )
}

#[test]
fn predicted_sink_below_the_gain_range_matches_the_pcma() {
    let design = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let finger = Finger::load(&crate_path("designs/finger/regulated_gain_2x10_r1.csv"), &design)
        .expect("per-finger table loads");

    // Predict the sink from the per-finger table, below 200 nA
    let state = dubiq::design::State::parse(WORD, 3, 3).expect("word reads");
    let (inputs, outputs) = (state.input_fingers(&design), state.output_fingers(&design));
    let per_finger = &finger.corners["tt"];
    let predicted = size::sink(per_finger, inputs, outputs, INJECTION_A).expect("inside the table");
    println!(
        "check: state {WORD}, {outputs} over {inputs} fingers at {INJECTION_A:e} A, tt, predicted sink {predicted:.4e} A"
    );

    // Simulate the demonstrator's pcma in that state
    let log = common::ngspice(
        "size_simulation",
        &[("pcma.spice", netlist::cell(&design)), ("check.sp", deck(&design))],
    );
    let simulated = -common::figure(&log, "sink_a");
    println!("  simulated sink {simulated:.4e} A");

    // Hold them to 10 %, far inside a factor of two
    let error = (predicted / simulated - 1.0).abs();
    assert!(error < 0.1, "predicted {predicted:e} A against {simulated:e} A, {:.1} % apart", 100.0 * error);
}
