//! Netlister

use std::fmt::Write as _;
use std::path::Path;

use anyhow::Context;

use crate::design::{Design, Finger};
use crate::states::format_gain;

/// Cell name of the programmable mirror
pub const CELL: &str = "pcma";

/// Injection currents of the gain bench, as SPICE numbers
pub const GAIN_CURRENTS: [&str; 3] = ["200n", "1u", "5u"];

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";

/// Write the SPICE views and generated benches of a design under out
pub fn write(design: &Design, out: &Path) -> anyhow::Result<()> {
    let cell_folder = out.join(CELL);
    let bench_folder = out.join("benches");
    for folder in [&cell_folder, &bench_folder] {
        std::fs::create_dir_all(folder)
            .with_context(|| format!("cannot create {}", folder.display()))?;
    }

    let cell_path = cell_folder.join(format!("{CELL}.spice"));
    std::fs::write(&cell_path, cell(design))
        .with_context(|| format!("cannot write {}", cell_path.display()))?;
    let bench_path = bench_folder.join("gain.sp");
    std::fs::write(&bench_path, gain_bench(design))
        .with_context(|| format!("cannot write {}", bench_path.display()))?;
    Ok(())
}

/// Ports of the pcma cell in order: INJCT BIAS SEL1..SELn+m VDD VSS
pub fn ports(design: &Design) -> Vec<String> {
    let mut ports = vec!["INJCT".to_string(), "BIAS".to_string()];
    ports.extend(
        (1..=design.inputs.len() + design.outputs.len()).map(|select| format!("SEL{select}")),
    );
    ports.extend(["VDD".to_string(), "VSS".to_string()]);
    ports
}

/// Number of transistors in the pcma cell, the Miller capacitor not counted
pub fn device_count(design: &Design) -> u32 {
    let branches = (design.inputs.len() + design.outputs.len()) as u32;
    let inputs: u32 = design
        .inputs
        .iter()
        .map(|branch| branch.q1 + branch.q4 + 1)
        .sum();
    let outputs: u32 = design
        .outputs
        .iter()
        .map(|branch| branch.q2 + 2 * branch.q3 + 4)
        .sum();
    // Count the replica, two loads, and the mirror, tail and pair fingers
    let amplifier = 3 + 5 * design.amplifier.pair_fingers;
    inputs + outputs + 5 * branches + amplifier
}

/// Micrometre value as a SPICE number, such as 2u or 0.13u
pub fn micron(value: f64) -> String {
    // Display gives the shortest text that reads back as the same number,
    // so values from the design file come out as written, without float noise.
    format!("{value}u")
}

/// One kit device instance
fn device(name: &str, nodes: [&str; 4], model: &str, width: f64, length: f64) -> String {
    let [drain, gate, source, bulk] = nodes;
    format!(
        "{name} {drain} {gate} {source} {bulk} {model} w={} l={} ng=1\n",
        micron(width),
        micron(length)
    )
}

/// Select inverter, gate transmission gate and pull-down of one branch
fn steering(text: &mut String, design: &Design, select: usize, gate_node: &str) {
    let steering = &design.steering;
    let length = steering.length;
    let sel = format!("SEL{select}");
    let selb = format!("SELB{select}");
    text.push_str(&device(
        &format!("XINVP_{select}"),
        [&selb, &sel, "VDD", "VDD"],
        PMOS,
        steering.inverter_pmos_width,
        length,
    ));
    text.push_str(&device(
        &format!("XINVN_{select}"),
        [&selb, &sel, "VSS", "VSS"],
        NMOS,
        steering.inverter_nmos_width,
        length,
    ));
    text.push_str(&device(
        &format!("XTGN_{select}"),
        [gate_node, &sel, "GATE", "VSS"],
        NMOS,
        steering.gate_nmos_width,
        length,
    ));
    text.push_str(&device(
        &format!("XTGP_{select}"),
        [gate_node, &selb, "GATE", "VDD"],
        PMOS,
        steering.gate_pmos_width,
        length,
    ));
    text.push_str(&device(
        &format!("XPD_{select}"),
        [gate_node, &selb, "VSS", "VSS"],
        NMOS,
        steering.pulldown_width,
        length,
    ));
}

/// Fingers of one device group
fn fingers(
    text: &mut String,
    prefix: &str,
    select: usize,
    count: u32,
    nodes: [&str; 4],
    finger: Finger,
) {
    for index in 1..=count {
        text.push_str(&device(
            &format!("{prefix}_{select}_{index}"),
            nodes,
            NMOS,
            finger.width,
            finger.length,
        ));
    }
}

/// Q3 gate steering and source pull-up of one output branch
fn cascode_steering(text: &mut String, design: &Design, select: usize, gate_node: &str, source_node: &str) {
    let steering = &design.cascode_steering;
    let length = steering.length;
    let sel = format!("SEL{select}");
    let selb = format!("SELB{select}");
    text.push_str(&device(
        &format!("XCGN_{select}"),
        [gate_node, &sel, "INJCT", "VSS"],
        NMOS,
        steering.gate_nmos_width,
        length,
    ));
    text.push_str(&device(
        &format!("XCGP_{select}"),
        [gate_node, &selb, "INJCT", "VDD"],
        PMOS,
        steering.gate_pmos_width,
        length,
    ));
    text.push_str(&device(
        &format!("XCPD_{select}"),
        [gate_node, &selb, "VSS", "VSS"],
        NMOS,
        steering.pulldown_width,
        length,
    ));
    text.push_str(&device(
        &format!("XPU_{select}"),
        [source_node, &sel, "VDD", "VDD"],
        PMOS,
        steering.pullup_width,
        steering.pullup_length,
    ));
}

/// Drain amplifier, its replica bias and the Miller capacitor
fn amplifier(text: &mut String, design: &Design) {
    let pair = design.amplifier.pair;
    let load = design.amplifier.load;
    let finger = design.finger;
    let fingers = design.amplifier.pair_fingers;
    text.push_str(&device("XREPLICA", ["MIRROR", "GATE", "VSS", "VSS"], NMOS, finger.width, finger.length));
    let pmos = [
        ("XMIRROR", fingers, ["MIRROR", "MIRROR", "VDD", "VDD"]),
        ("XTAIL", 2 * fingers, ["TAIL", "MIRROR", "VDD", "VDD"]),
        ("XPAIR_GATE", fingers, ["LOAD", "GATE", "TAIL", "VDD"]),
        ("XPAIR_COMMON", fingers, ["REGULATE", "COMMON", "TAIL", "VDD"]),
    ];
    for (name, count, nodes) in pmos {
        for index in 1..=count {
            text.push_str(&device(&format!("{name}_{index}"), nodes, PMOS, pair.width, pair.length));
        }
    }
    text.push_str(&device("XLOAD", ["LOAD", "LOAD", "VSS", "VSS"], NMOS, load.width, load.length));
    text.push_str(&device("XLOAD_OUT", ["REGULATE", "LOAD", "VSS", "VSS"], NMOS, load.width, load.length));
    let _ = writeln!(
        text,
        "XMILLER REGULATE INJCT cap_cmim w={} l={}",
        micron(design.miller.width),
        micron(design.miller.length)
    );
}

/// Flat SPICE netlist of the pcma cell
pub fn cell(design: &Design) -> String {
    let inputs = design.inputs.len();
    let outputs = design.outputs.len();
    let mut text = String::new();

    // Write header and ports
    let _ = writeln!(
        text,
        "* dubiq wrote this netlist: {CELL} of design {}, {} devices",
        design.name,
        device_count(design)
    );
    text.push_str("*\n");
    let _ = writeln!(
        text,
        "* Wilson mirror with a regulated drain, {inputs} input and {outputs} output branches.\n\
         * GATE is the common gate line of the selected Q1 and Q2 fingers. Every Q4\n\
         * finger is part of one common Q4 from INJCT to COMMON, whose gate REGULATE\n\
         * the drain amplifier drives so that COMMON follows GATE. An unselected\n\
         * output branch has its Q3 gate at VSS and its Q3 source at VDD."
    );
    let _ = writeln!(text, ".subckt {CELL} {}", ports(design).join(" "));

    // Write the common Q4 and the drain amplifier
    let q4: u32 = design.inputs.iter().map(|branch| branch.q4).sum();
    let _ = writeln!(text, "\n* Common Q4, {q4} fingers, and drain amplifier");
    for index in 1..=q4 {
        text.push_str(&device(
            &format!("XQ4_{index}"),
            ["INJCT", "REGULATE", "COMMON", "VSS"],
            NMOS,
            design.finger.width,
            design.finger.length,
        ));
    }
    amplifier(&mut text, design);

    // Write input branches
    for (index, branch) in design.inputs.iter().enumerate() {
        let select = index + 1;
        let sel = format!("SEL{select}");
        let (gate, drain) = (format!("G{select}"), format!("D{select}"));
        let _ = writeln!(
            text,
            "\n* Input branch {select}, {sel}, Q1 {} fingers, Q4 {} fingers in the common Q4",
            branch.q1, branch.q4
        );
        steering(&mut text, design, select, &gate);
        text.push_str(&device(
            &format!("XSW_{select}"),
            ["COMMON", &sel, &drain, "VSS"],
            NMOS,
            design.input_switch.width,
            design.input_switch.length,
        ));
        fingers(
            &mut text,
            "XQ1",
            select,
            branch.q1,
            [&drain, &gate, "VSS", "VSS"],
            design.finger,
        );
    }

    // Write output branches
    for (index, branch) in design.outputs.iter().enumerate() {
        let select = inputs + index + 1;
        let sel = format!("SEL{select}");
        let (diode, source, cascode) = (
            format!("X{select}"),
            format!("B{select}"),
            format!("H{select}"),
        );
        let _ = writeln!(
            text,
            "\n* Output branch {}, {sel}, Q2 {} fingers, Q3 {} fingers",
            index + 1,
            branch.q2,
            branch.q3
        );
        steering(&mut text, design, select, &diode);
        cascode_steering(&mut text, design, select, &cascode, &source);
        fingers(
            &mut text,
            "XQ3",
            select,
            branch.q3,
            ["BIAS", &cascode, &source, "VSS"],
            design.finger,
        );
        fingers(
            &mut text,
            "XSW",
            select,
            branch.q3,
            [&source, &sel, &diode, "VSS"],
            design.switch,
        );
        fingers(
            &mut text,
            "XQ2",
            select,
            branch.q2,
            [&diode, &diode, "VSS", "VSS"],
            design.finger,
        );
    }

    let _ = writeln!(text, "\n.ends {CELL}");
    text
}

/// Gain bench: error of the sunk current against the predicted gain
pub fn gain_bench(design: &Design) -> String {
    let selects = design.inputs.len() + design.outputs.len();
    let names: Vec<String> = (1..=selects).map(|select| format!("sel{select}")).collect();
    let mut text = String::new();

    // Write title and description
    text.push_str(
        "* dubiq wrote this bench: gain error of pcma against predicted gain, BIAS at VREF\n",
    );
    let _ = writeln!(
        text,
        "*\n\
         * Design {}. For each used state the bench injects 200 nA, 1 uA and 5 uA\n\
         * at INJCT, holds BIAS at VREF and prints the error of the current sunk at\n\
         * BIAS against the predicted gain times the injection current, in percent,\n\
         * and VDD minus INJCT in mV, the supply that a real injecting half keeps.",
        design.name
    );

    // Write models, cell and parameters for a standalone run
    text.push_str(".lib cornerMOSlv.lib mos_tt\n");
    text.push_str(".lib cornerCAP.lib cap_typ\n");
    let _ = writeln!(text, ".include ../{CELL}/{CELL}.spice");
    let _ = writeln!(text, "\n.param vdd={}", design.vdd);
    let _ = writeln!(text, ".param vref={}", design.vref);
    for name in &names {
        let _ = writeln!(text, ".param {name}=0");
    }

    // Write sources and the cell
    text.push_str("\n* Supply, BIAS, injection and selects\n");
    text.push_str("vdd vdd 0 {vdd}\n");
    text.push_str("vbias bias 0 {vref}\n");
    let _ = writeln!(text, "iinj vdd injct {}", GAIN_CURRENTS[0]);
    for name in &names {
        let _ = writeln!(text, "v{name} {name} 0 {{{name}*vdd}}");
    }
    let _ = writeln!(text, "xdut injct bias {} vdd 0 {CELL}", names.join(" "));

    // Write one block of operating points for each used state
    text.push_str("\n.control\n");
    text.push_str("set num_threads=1\n");
    text.push_str("* The mirror sinks -i(vbias), because i(vbias) flows into the + terminal\n");
    for state in &design.used {
        let word = state.word();
        let output = state.output_fingers(design);
        let input = state.input_fingers(design);
        let gain = format_gain(state.gain(design));
        let _ = writeln!(text, "\n* State {word}, gain {output}/{input}");
        for (name, bit) in names.iter().zip(word.chars()) {
            let _ = writeln!(text, "alterparam {name}={bit}");
        }
        text.push_str("reset\n");
        let _ = writeln!(text, "foreach current {}", GAIN_CURRENTS.join(" "));
        text.push_str("    alter iinj dc=$current\n");
        text.push_str("    op\n");
        let _ = writeln!(text, "    echo \"state {word} gain {gain} at $current\"");
        let _ = writeln!(
            text,
            "    let error_pct = 100 * (-i(vbias) / ({output} / {input} * $current) - 1)"
        );
        text.push_str("    echo \"error_pct = $&error_pct\"\n");
        text.push_str("    let injct_headroom_mv = 1000 * (v(vdd) - v(injct))\n");
        text.push_str("    echo \"injct_headroom_mv = $&injct_headroom_mv\"\n");
        text.push_str("end\n");
    }
    text.push_str(".endc\n\n.end\n");
    text
}
