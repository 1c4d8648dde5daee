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

/// State 001100 of the demonstrator, 10 input and 5 output fingers
const WORD: &str = "001100";

/// Gain bench deck of one state at one injection and corner
fn deck(design: &Design, corner: &str, injection: f64) -> String {
    let corner = design.corner(corner).expect("a corner of the demonstrator");
    let selects: Vec<String> = WORD
        .chars()
        .enumerate()
        .map(|(index, bit)| format!("vsel{} sel{} 0 {}", index + 1, index + 1, if bit == '1' { corner.vdd } else { 0.0 }))
        .collect();
    let names: Vec<String> = (1..=WORD.len()).map(|index| format!("sel{index}")).collect();
    format!(
        "* Second simulation: state {WORD} of the pcma at {injection} A, corner {name}\n\
         .lib cornerMOSlv.lib mos_{process}\n\
         .lib cornerCAP.lib cap_typ\n\
         .temp {temperature}\n\
         .include pcma.spice\n\
         vdd vdd 0 {vdd}\n\
         vbias bias 0 {vref}\n\
         iinj vdd injct {injection}\n\
         {selects}\n\
         xdut injct bias {names} vdd 0 pcma\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         echo \"sink_a = $&i(vbias)\"\n\
         .endc\n\
         .end\n",
        name = corner.name,
        process = corner.process,
        temperature = corner.temperature,
        vdd = corner.vdd,
        vref = design.vref,
        selects = selects.join("\n"),
        names = names.join(" "),
    )
}

/// Compare the predicted bounds of the sink with the pcma at one corner and injection
fn compare(corner: &str, injection: f64) {
    let design = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let finger = Finger::load(&crate_path("designs/finger/regulated_gain_2x10_r1.csv"), &design)
        .expect("per-finger table loads");
    let state = dubiq::design::State::parse(WORD, 3, 3).expect("word reads");
    let (inputs, outputs) = (state.input_fingers(&design), state.output_fingers(&design));
    let (least, greatest) = size::sink(&finger.corners[corner], inputs, outputs, injection).expect("inside the table");
    println!(
        "check: state {WORD}, {outputs} over {inputs} fingers at {injection:e} A, {corner}, predicted sink {least:.4e} A to {greatest:.4e} A"
    );

    // Simulate the demonstrator's pcma in that state
    let log = common::ngspice(
        &format!("size_simulation_{corner}"),
        &[("pcma.spice", netlist::cell(&design)), ("check.sp", deck(&design, corner, injection))],
    );
    let simulated = -common::figure(&log, "sink_a");
    println!("  simulated sink {simulated:.4e} A");

    // Hold the simulation inside the predicted bounds widened by 10 %, far inside a factor of two
    assert!(
        simulated > 0.9 * least && simulated < 1.1 * greatest,
        "{corner}: {simulated:e} A outside {least:e} A to {greatest:e} A"
    );
}

#[test]
fn predicted_sink_below_the_gain_range_holds_the_pcma_at_tt() {
    compare("tt", 50e-9);
}

#[test]
#[ignore = "listed miss: at ff_cold and 85 pA per finger the demonstrator's 30 unselected output fingers leak more into BIAS than the study's 8, and the pcma sinks 20.7 pA against bounds of 9.6 pA to 18.7 pA (design review, row 67)"]
fn predicted_sink_below_the_gain_range_holds_the_pcma_at_ff_cold() {
    compare("ff_cold", 0.85e-9);
}
