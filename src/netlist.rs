//! Netlister

use std::fmt::Write as _;
use std::path::Path;

use anyhow::Context;

use crate::design::{ports, Design, Finger, CELL};
use crate::states::format_gain;

/// Cell name of the circuit under test
pub const CUT: &str = "cut";

/// Cell name of the mode and steering switches
pub const SWITCHES: &str = "switches";

/// Largest voltage step of the currents bench, in V
pub const CURRENTS_STEP_V: f64 = 0.02;

/// Injection currents of the gain bench, as SPICE numbers
pub const GAIN_CURRENTS: [&str; 3] = ["200n", "1u", "5u"];

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";

/// Write the SPICE views and generated benches of a design under out
pub fn write(design: &Design, out: &Path) -> anyhow::Result<()> {
    let mut files = vec![
        (out.join(CELL).join(format!("{CELL}.spice")), cell(design)),
        (out.join(CUT).join(format!("{CUT}.spice")), cut(design)),
        (out.join(SWITCHES).join(format!("{SWITCHES}.spice")), switches(design)),
        (out.join("benches").join("gain.sp"), gain_bench(design)),
    ];
    for deck in currents_decks(design) {
        let path = out.join("benches").join("currents").join(format!("{}.sp", deck.name));
        files.push((path, deck.text));
    }
    for (path, text) in files {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder)
                .with_context(|| format!("cannot create {}", folder.display()))?;
        }
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(())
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

/// Circuit under test: two halves of kit gates on their own virtual grounds
///
/// The kit's cells are instantiated, never copied. A deck that includes this
/// netlist loads sg13g2_stdcell.spice from the kit first.
pub fn cut(design: &Design) -> String {
    let cut = design.cut;
    let mut text = String::new();

    // Write header
    let _ = writeln!(
        text,
        "* dubiq wrote this netlist: {CUT} of design {}, {} sg13g2_nand2_1 and {} sg13g2_nor2_1 in each half",
        design.name, cut.nand_gates, cut.nor_gates
    );
    text.push_str(
        "*\n\
         * Every gate of a half has the half's virtual ground as VSS, which is also\n\
         * the body of its nMOS. All NAND gates of a half share the inputs A and B,\n\
         * all NOR gates C and D. The gate outputs are not loaded.\n",
    );

    // Write one half
    let _ = writeln!(text, ".subckt {CUT}_half VGND A B C D VDD");
    for index in 1..=cut.nand_gates {
        let _ = writeln!(text, "XNAND_{index} NAND_{index} A B VDD VGND sg13g2_nand2_1");
    }
    for index in 1..=cut.nor_gates {
        let _ = writeln!(text, "XNOR_{index} NOR_{index} C D VDD VGND sg13g2_nor2_1");
    }
    let _ = writeln!(text, ".ends {CUT}_half");

    // Write both halves
    let _ = writeln!(text, "\n.subckt {CUT} {}", CUT_PORTS.join(" "));
    let _ = writeln!(text, "XLEFT VGND_L A_L B_L C_L D_L VDD {CUT}_half");
    let _ = writeln!(text, "XRIGHT VGND_R A_R B_R C_R D_R VDD {CUT}_half");
    let _ = writeln!(text, ".ends {CUT}");
    text
}

/// Ports of the cut cell in order
pub const CUT_PORTS: [&str; 11] = [
    "VGND_L", "VGND_R", "A_L", "B_L", "C_L", "D_L", "A_R", "B_R", "C_R", "D_R", "VDD",
];

/// Ports of the switches cell in order
pub const SWITCHES_PORTS: [&str; 8] = ["VGND_L", "VGND_R", "INJCT", "BIAS", "T_ENB", "TSEL", "VDD", "VSS"];

/// Number of transistors in the switches cell
pub fn switches_device_count(design: &Design) -> u32 {
    // Count two ground switches, four transmission gates, an inverter, two NOR gates and two inverters
    2 * design.switches.ground_fingers + 8 + 2 + 8 + 4
}

/// Mode and steering switches of both virtual grounds
pub fn switches(design: &Design) -> String {
    let switches = design.switches;
    let mut text = String::new();

    // Write header and ports
    let _ = writeln!(
        text,
        "* dubiq wrote this netlist: {SWITCHES} of design {}, {} devices",
        design.name,
        switches_device_count(design)
    );
    text.push_str(
        "*\n\
         * In normal mode (T_ENB high) the ground switches tie both virtual grounds\n\
         * to VSS and every steering gate is off. In test mode (T_ENB low) both\n\
         * ground switches are off. TSEL high tests the right half: VGND_L goes to\n\
         * INJCT and VGND_R to BIAS. TSEL low swaps the roles. The steering switches\n\
         * are transmission gates, because BIAS sits at VREF, where an nMOS pass\n\
         * device alone hardly conducts at ss, -40 C.\n",
    );
    let _ = writeln!(text, ".subckt {SWITCHES} {}", SWITCHES_PORTS.join(" "));

    // Write the ground switches
    let _ = writeln!(
        text,
        "\n* Ground switches, {} fingers of {} um / {} um each",
        switches.ground_fingers, switches.ground.width, switches.ground.length
    );
    for half in ["L", "R"] {
        for index in 1..=switches.ground_fingers {
            text.push_str(&device(
                &format!("XGROUND_{half}_{index}"),
                [&format!("VGND_{half}"), "T_ENB", "VSS", "VSS"],
                NMOS,
                switches.ground.width,
                switches.ground.length,
            ));
        }
    }

    // Write the role decoder
    let (nmos, pmos, length) = (switches.logic_nmos_width, switches.logic_pmos_width, switches.logic_length);
    text.push_str("\n* Role decoder: RIGHT_TESTED = test mode and TSEL, LEFT_TESTED = test mode and not TSEL\n");
    text.push_str(&device("XTSEL_P", ["TSEL_B", "TSEL", "VDD", "VDD"], PMOS, pmos, length));
    text.push_str(&device("XTSEL_N", ["TSEL_B", "TSEL", "VSS", "VSS"], NMOS, nmos, length));
    for (role, select) in [("RIGHT", "TSEL_B"), ("LEFT", "TSEL")] {
        let tested = format!("{role}_TESTED");
        let middle = format!("{role}_SERIES");
        text.push_str(&device(&format!("X{role}_NOR_P1"), [&middle, "T_ENB", "VDD", "VDD"], PMOS, pmos, length));
        text.push_str(&device(&format!("X{role}_NOR_P2"), [&tested, select, &middle, "VDD"], PMOS, pmos, length));
        text.push_str(&device(&format!("X{role}_NOR_N1"), [&tested, "T_ENB", "VSS", "VSS"], NMOS, nmos, length));
        text.push_str(&device(&format!("X{role}_NOR_N2"), [&tested, select, "VSS", "VSS"], NMOS, nmos, length));
        let inverted = format!("{tested}_B");
        text.push_str(&device(&format!("X{role}_INV_P"), [&inverted, &tested, "VDD", "VDD"], PMOS, pmos, length));
        text.push_str(&device(&format!("X{role}_INV_N"), [&inverted, &tested, "VSS", "VSS"], NMOS, nmos, length));
    }

    // Write the steering transmission gates
    let _ = writeln!(
        text,
        "\n* Steering, nMOS {} um and pMOS {} um at {} um",
        switches.steering_nmos_width, switches.steering_pmos_width, switches.steering_length
    );
    let gates = [
        ("INJECT_L", "INJCT", "VGND_L", "RIGHT"),
        ("BIAS_R", "BIAS", "VGND_R", "RIGHT"),
        ("INJECT_R", "INJCT", "VGND_R", "LEFT"),
        ("BIAS_L", "BIAS", "VGND_L", "LEFT"),
    ];
    for (name, line, ground, role) in gates {
        let (on, on_inverted) = (format!("{role}_TESTED"), format!("{role}_TESTED_B"));
        text.push_str(&device(
            &format!("X{name}_N"),
            [line, &on, ground, "VSS"],
            NMOS,
            switches.steering_nmos_width,
            switches.steering_length,
        ));
        text.push_str(&device(
            &format!("X{name}_P"),
            [line, &on_inverted, ground, "VDD"],
            PMOS,
            switches.steering_pmos_width,
            switches.steering_length,
        ));
    }

    let _ = writeln!(text, "\n.ends {SWITCHES}");
    text
}

/// Halves of the circuit under test, as named in the currents file
pub const HALVES: [&str; 2] = ["left", "right"];

/// Roles of a half, as named in the currents file
///
/// A tested or injecting half has the switches in test mode around it. A half
/// alone has no switches, and its current at 0 V is its background in normal
/// mode, which sizes the defect.
pub const ROLES: [&str; 3] = ["tested", "injecting", "alone"];

/// Least distance of INJCT under VDD, the specification's injct_headroom, in V
pub const INJCT_HEADROOM_V: f64 = 0.1;

/// One generated deck of the currents bench
pub struct Deck {
    pub name: String,
    pub text: String,
}

/// Currents bench: one deck for each half, role and corner or band edge
///
/// Each deck sweeps the half's virtual ground from 0 V to VDD for the 16
/// combinations of the half's inputs. A tested or injecting half has the
/// switches in test mode set for its role, and the other virtual ground is
/// held where the other role puts it.
pub fn currents_decks(design: &Design) -> Vec<Deck> {
    let mut decks = Vec::new();
    for corner in design.characterised() {
        for half in HALVES {
            for role in ROLES {
                decks.push(Deck {
                    name: format!("{half}_{role}_{}", corner.name),
                    text: currents_deck(design, corner, half, role),
                });
            }
        }
    }
    decks
}

/// Voltage steps of a sweep from 0 V to vdd, none longer than CURRENTS_STEP_V
pub fn currents_steps(vdd: f64) -> u32 {
    // Round before the ceiling, so that 1.2 / 0.02 counts 60 steps and not 61
    let steps = (vdd / CURRENTS_STEP_V * 1e6).round() / 1e6;
    steps.ceil() as u32
}

/// One deck of the currents bench
fn currents_deck(design: &Design, corner: &crate::design::Corner, half: &str, role: &str) -> String {
    let (this, other) = if half == "left" { ("l", "r") } else { ("r", "l") };
    let steps = currents_steps(corner.vdd);
    let mut text = String::new();

    // Write title and description
    let title = if role == "alone" {
        format!("the {half} half alone")
    } else {
        format!("the {half} half as {role} half")
    };
    let _ = writeln!(text, "* dubiq wrote this bench: currents of {title} at corner {}", corner.name);
    let _ = writeln!(
        text,
        "*\n\
         * Design {}. The bench sweeps the half's virtual ground from 0 V to {} V\n\
         * in {steps} steps for each combination ABCD of the half's inputs and writes\n\
         * the current into the virtual ground from the half.",
        design.name, corner.vdd,
    );
    match role {
        "tested" => text.push_str(
            "* Test mode, the half's ground switch off and its steering to BIAS on. The\n\
             * current is the CUT's less what the off ground switch and the steering\n\
             * take. The other virtual ground, and with it INJCT, is held at VDD less\n\
             * the specification's INJCT headroom, the highest INJCT that a signed-off\n\
             * mirror reaches, so that the off steering adds the most it can.\n",
        ),
        "injecting" => text.push_str(
            "* Test mode, the half's ground switch off and its steering to INJCT on.\n\
             * The other virtual ground, and with it BIAS, is held at VREF, where BIAS\n\
             * sits when the comparator decides.\n",
        ),
        _ => text.push_str("* No switches. The current at 0 V is the half's background in normal mode.\n"),
    }

    // Write models, cells and parameters
    let _ = writeln!(text, ".lib cornerMOSlv.lib mos_{}", corner.process);
    let _ = writeln!(text, ".temp {}", corner.temperature);
    text.push_str(".option klu\n");
    text.push_str(".include sg13g2_stdcell.spice\n");
    let _ = writeln!(text, ".include ../../{CUT}/{CUT}.spice");
    if role != "alone" {
        let _ = writeln!(text, ".include ../../{SWITCHES}/{SWITCHES}.spice");
    }
    let _ = writeln!(text, "\n.param vdd={}", corner.vdd);
    text.push_str(".param a=0 b=0 c=0 d=0\n");

    // Write supply, inputs and the half
    text.push_str("\n* Supply, virtual grounds, mode and inputs\n");
    text.push_str("vdd vdd 0 {vdd}\n");
    let _ = writeln!(text, "vsweep vgnd_{this} 0 0");
    for input in ["a", "b", "c", "d"] {
        let _ = writeln!(text, "v{input} {input} 0 {{{input}*vdd}}");
    }
    let _ = writeln!(text, "xhalf vgnd_{this} a b c d vdd {CUT}_half");

    // Write the switches in the state of the role, the right half tested when TSEL is high
    if role != "alone" {
        let right_tested = (half == "right") == (role == "tested");
        let hold = if role == "tested" {
            format!("{{vdd-{INJCT_HEADROOM_V}}}")
        } else {
            format!("{}", design.vref)
        };
        let _ = writeln!(text, "vhold vgnd_{other} 0 {hold}");
        text.push_str("vt_enb t_enb 0 0\n");
        let _ = writeln!(text, "vtsel tsel 0 {}", if right_tested { "{vdd}" } else { "0" });
        let _ = writeln!(text, "xswitches vgnd_l vgnd_r injct bias t_enb tsel vdd 0 {SWITCHES}");
    }

    // Write one sweep for each combination
    text.push_str("\n.control\n");
    text.push_str("set num_threads=1\n");
    text.push_str("set wr_singlescale\n");
    text.push_str("set wr_vecnames\n");
    text.push_str("option numdgt=7\n");
    text.push_str("* i(vsweep) flows into the + terminal, so it is the current into VGND from the half\n");
    for combination in 0..16u32 {
        let bits: Vec<u32> = (0..4).map(|bit| (combination >> (3 - bit)) & 1).collect();
        let word: String = bits.iter().map(|bit| bit.to_string()).collect();
        let _ = writeln!(text, "\n* Combination {word}");
        let _ = writeln!(
            text,
            "alterparam a={}\nalterparam b={}\nalterparam c={}\nalterparam d={}",
            bits[0], bits[1], bits[2], bits[3]
        );
        text.push_str("reset\n");
        let _ = writeln!(text, "dc vsweep 0 {} {}", corner.vdd, format_step(corner.vdd / f64::from(steps)));
        let _ = writeln!(text, "wrdata {word}.txt i(vsweep)");
        let _ = writeln!(text, "echo \"currents: {half} {role} {} {word} done\"", corner.name);
    }
    text.push_str(".endc\n\n.end\n");
    text
}

/// Sweep step as text with enough digits to land on the end point
fn format_step(step: f64) -> String {
    let text = format!("{step:.9}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
