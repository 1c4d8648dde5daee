//! Netlister tests

use std::path::{Path, PathBuf};

use dubiq::design::Design;

/// One device line of the written cell
#[derive(Debug)]
struct Instance {
    name: String,
    drain: String,
    gate: String,
    source: String,
    bulk: String,
    model: String,
    width: f64,
    line: String,
}

/// Load the demonstrator and write its views into a folder of this test
fn write_demonstrator(test: &str) -> (Design, PathBuf) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/demonstrator.toml");
    let design = Design::load(&path).expect("demonstrator loads");
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join(test);
    let _ = std::fs::remove_dir_all(&out);
    dubiq::netlist::write(&design, &out).expect("netlist writes");
    (design, out)
}

/// Read a SPICE number in um, such as 2u or 0.13u
fn micron(text: &str) -> f64 {
    text.strip_suffix('u')
        .and_then(|number| number.parse().ok())
        .unwrap_or_else(|| panic!("`{text}` is not in um"))
}

/// Lines of the pcma subcircuit
fn body(text: &str) -> &str {
    let body = text.split_once(".subckt pcma").expect(".subckt pcma").1;
    body.split_once(".ends").expect(".ends").0
}

/// Transistor lines of the pcma subcircuit, capacitors left out
fn instances(text: &str) -> Vec<Instance> {
    body(text)
        .lines()
        .filter(|line| line.starts_with('X') && !line.contains(" cap_cmim "))
        .map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let width = fields
                .iter()
                .find_map(|field| field.strip_prefix("w="))
                .expect("w=");
            Instance {
                name: fields[0].to_string(),
                drain: fields[1].to_string(),
                gate: fields[2].to_string(),
                source: fields[3].to_string(),
                bulk: fields[4].to_string(),
                model: fields[5].to_string(),
                width: micron(width),
                line: line.to_string(),
            }
        })
        .collect()
}

/// Node that the transmission gate of a select ties to GATE
fn gated_node(devices: &[Instance], select: &str) -> String {
    let gate = devices
        .iter()
        .find(|device| {
            device.model == "sg13_lv_nmos" && device.gate == select && device.source == "GATE"
        })
        .unwrap_or_else(|| panic!("no transmission gate on {select}"));
    gate.drain.clone()
}

#[test]
fn active_fingers_of_one_state() {
    let (_, out) = write_demonstrator("active_fingers_of_one_state");
    let text = std::fs::read_to_string(out.join("pcma/pcma.spice")).expect("pcma.spice");
    let devices = instances(&text);

    // State 100001 selects input 1 (2 fingers of 2 um) and output 3 (20 fingers of 2 um)
    println!("check: state 100001 has 2 active Q1 fingers of 4 um in all");
    let input_gate = gated_node(&devices, "SEL1");
    let q1: Vec<&Instance> = devices
        .iter()
        .filter(|device| {
            device.gate == input_gate && device.source == "VSS" && device.drain != input_gate
        })
        .collect();
    assert_eq!(q1.len(), 2);
    assert!((q1.iter().map(|device| device.width).sum::<f64>() - 4.0).abs() < 1e-9);

    println!("check: state 100001 has 20 active Q2 diode fingers of 40 um in all");
    let output_gate = gated_node(&devices, "SEL6");
    let q2: Vec<&Instance> = devices
        .iter()
        .filter(|device| {
            device.gate == output_gate && device.drain == output_gate && device.source == "VSS"
        })
        .collect();
    assert_eq!(q2.len(), 20);
    assert!((q2.iter().map(|device| device.width).sum::<f64>() - 40.0).abs() < 1e-9);

    println!("check: the active Q1 drain reaches COMMON through one SEL1 switch");
    let drain = &q1[0].drain;
    let switches: Vec<&Instance> = devices
        .iter()
        .filter(|device| device.gate == "SEL1" && &device.source == drain)
        .collect();
    assert_eq!(switches.len(), 1);
    assert_eq!(switches[0].drain, "COMMON");

    println!("check: COMMON reaches INJCT through the 15 Q4 fingers whose gate the amplifier drives");
    let q4: Vec<&Instance> = devices
        .iter()
        .filter(|device| device.drain == "INJCT" && device.source == "COMMON")
        .collect();
    assert_eq!(q4.len(), 15);
    assert!(q4.iter().all(|device| device.gate == "REGULATE"));
    let amplifier_output = devices
        .iter()
        .filter(|device| device.drain == "REGULATE" && device.gate == "COMMON")
        .count();
    assert_eq!(amplifier_output, 4);
}

#[test]
fn unselected_output_reverse_biased() {
    let (_, out) = write_demonstrator("unselected_output_reverse_biased");
    let text = std::fs::read_to_string(out.join("pcma/pcma.spice")).expect("pcma.spice");
    let devices = instances(&text);

    println!("check: the 5 Q3 fingers of SEL4 share a gate node other than INJCT");
    let q3: Vec<&Instance> = devices
        .iter()
        .filter(|device| device.drain == "BIAS" && device.name.starts_with("XQ3_4_"))
        .collect();
    assert_eq!(q3.len(), 5);
    let cascode = q3[0].gate.clone();
    assert!(q3.iter().all(|device| device.gate == cascode) && cascode != "INJCT");

    println!("check: SEL4 passes INJCT to that node, and SELB4 pulls it to VSS");
    let pass = |model: &str, select: &str| {
        devices.iter().any(|device| {
            device.model == model
                && device.drain == cascode
                && device.gate == select
                && device.source == "INJCT"
        })
    };
    assert!(pass("sg13_lv_nmos", "SEL4") && pass("sg13_lv_pmos", "SELB4"));
    assert!(devices.iter().any(|device| device.model == "sg13_lv_nmos"
        && device.drain == cascode
        && device.gate == "SELB4"
        && device.source == "VSS"));

    println!("check: a pMOS gated by SEL4 pulls the Q3 source to VDD");
    let source = q3[0].source.clone();
    assert!(devices.iter().any(|device| device.model == "sg13_lv_pmos"
        && device.drain == source
        && device.gate == "SEL4"
        && device.source == "VDD"));
}

#[test]
fn cell_devices() {
    let (design, out) = write_demonstrator("cell_devices");
    let text = std::fs::read_to_string(out.join("pcma/pcma.spice")).expect("pcma.spice");
    let devices = instances(&text);

    println!("check: the first line says that dubiq wrote the netlist");
    assert!(text.starts_with("* dubiq wrote this netlist: "));

    println!("check: ports are INJCT BIAS SEL1..SEL6 VDD VSS");
    assert!(text.contains("\n.subckt pcma INJCT BIAS SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 VDD VSS\n"));

    // Q1 15, Q4 15, switches 3 + 35, Q2 35, Q3 35, steering 6 x 5, Q3 steering
    // and pull-up 3 x 4, amplifier 1 replica + 2 loads + 5 x 4 pMOS fingers
    println!("check: 203 devices, the count worked out from the demonstrator's finger counts");
    assert_eq!(15 + 15 + 3 + 35 + 35 + 35 + 30 + 12 + 23, 203);
    assert_eq!(devices.len(), 203);
    assert_eq!(dubiq::netlist::device_count(&design), 203);

    println!("check: one Miller cap_cmim, top plate REGULATE first, bottom plate INJCT");
    let capacitors: Vec<&str> = body(&text)
        .lines()
        .filter(|line| line.contains(" cap_cmim "))
        .collect();
    assert_eq!(capacitors, ["XMILLER REGULATE INJCT cap_cmim w=18.3u l=18.3u"]);

    println!("check: only kit devices, one finger each, nMOS bulk VSS, pMOS bulk VDD");
    for device in &devices {
        match device.model.as_str() {
            "sg13_lv_nmos" => assert_eq!(device.bulk, "VSS", "{}", device.line),
            "sg13_lv_pmos" => assert_eq!(device.bulk, "VDD", "{}", device.line),
            other => panic!("{} uses {other}", device.name),
        }
        assert!(device.line.ends_with(" ng=1"), "{}", device.line);
    }
    assert_eq!(
        devices
            .iter()
            .filter(|device| device.model == "sg13_lv_pmos")
            .count(),
        38
    );

    println!("check: instance names are unique and the cell is flat");
    let mut names: Vec<&str> = devices.iter().map(|device| device.name.as_str()).collect();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), devices.len());
    assert_eq!(text.matches(".subckt").count(), 1);

    println!("check: sizes come out as written, such as w=2u l=10u and l=0.13u");
    assert!(text.contains(" w=2u l=10u ng=1"));
    assert!(text.contains(" w=0.5u l=0.13u ng=1"));
}

#[test]
fn no_multiplier_on_own_cells() {
    let (_, out) = write_demonstrator("no_multiplier_on_own_cells");
    for file in [
        "pcma/pcma.spice",
        "benches/gain.sp",
        "cut/cut.spice",
        "switches/switches.spice",
        "benches/currents/left_tested_tt.sp",
    ] {
        println!("check: no instance line in {file} carries m=");
        let text = std::fs::read_to_string(out.join(file)).expect(file);
        for line in text
            .lines()
            .filter(|line| line.to_lowercase().starts_with('x'))
        {
            assert!(
                !line
                    .to_lowercase()
                    .split_whitespace()
                    .any(|field| field.starts_with("m=")),
                "{line}"
            );
        }
    }
}

#[test]
fn gain_bench() {
    let (design, out) = write_demonstrator("gain_bench");
    let text = std::fs::read_to_string(out.join("benches/gain.sp")).expect("gain.sp");

    println!("check: the title line says that dubiq wrote the bench");
    assert_eq!(
        text.lines().next(),
        Some("* dubiq wrote this bench: gain error of pcma against predicted gain, BIAS at VREF")
    );

    println!("check: supply, BIAS and the cell instance");
    for line in [
        ".param vdd=1.2",
        ".param vref=0.6",
        "vdd vdd 0 {vdd}",
        "vbias bias 0 {vref}",
        "iinj vdd injct 200n",
        "vsel6 sel6 0 {sel6*vdd}",
        "xdut injct bias sel1 sel2 sel3 sel4 sel5 sel6 vdd 0 pcma",
        ".include ../pcma/pcma.spice",
        ".lib cornerCAP.lib cap_typ",
    ] {
        assert!(text.lines().any(|other| other == line), "missing `{line}`");
    }

    println!("check: one block for each used state in design-file order, at 200n, 1u and 5u");
    let words: Vec<&str> = text
        .lines()
        .filter_map(|line| line.strip_prefix("    echo \"state "))
        .map(|rest| rest.split(' ').next().unwrap_or(""))
        .collect();
    let used: Vec<String> = design.used.iter().map(|state| state.word()).collect();
    assert_eq!(words, used);
    assert_eq!(text.matches("foreach current 200n 1u 5u\n").count(), 10);
    assert_eq!(
        text.matches("    echo \"error_pct = $&error_pct\"\n")
            .count(),
        10
    );
    assert_eq!(text.matches("\nreset\n").count(), 10);

    println!("check: every block prints VDD minus INJCT in mV");
    assert_eq!(
        text.matches("    let injct_headroom_mv = 1000 * (v(vdd) - v(injct))\n")
            .count(),
        10
    );
    assert_eq!(
        text.matches("    echo \"injct_headroom_mv = $&injct_headroom_mv\"\n")
            .count(),
        10
    );

    println!("check: state 100011 sets its selects and divides by 30/2");
    let block = text
        .split("* State 100011")
        .nth(1)
        .expect("block of 100011");
    let block = block.split("\nend\n").next().unwrap_or("");
    for (select, bit) in (1..=6).zip("100011".chars()) {
        assert!(
            block.contains(&format!("alterparam sel{select}={bit}\n")),
            "sel{select}"
        );
    }
    assert!(block.contains("(-i(vbias) / (30 / 2 * $current) - 1)"));
    assert!(block.contains("echo \"state 100011 gain 15 at $current\""));

    println!("check: label lines hold no '=' so that only the figures are read");
    for line in text
        .lines()
        .filter(|line| line.trim_start().starts_with("echo \"state"))
    {
        assert!(!line.contains('='), "{line}");
    }
}

#[test]
fn cut_instantiates_kit_gates() {
    let (design, out) = write_demonstrator("cut_instantiates_kit_gates");
    let text = std::fs::read_to_string(out.join("cut/cut.spice")).expect("cut.spice");

    println!("check: the title line says that dubiq wrote the netlist");
    assert!(text.starts_with("* dubiq wrote this netlist: cut of design demonstrator, 256 sg13g2_nand2_1"));

    println!("check: the kit's cells are instantiated and never copied or included");
    assert!(!text.contains(".subckt sg13g2_"));
    assert!(!text.to_lowercase().contains(".include"));

    println!("check: each half holds the design's NAND and NOR counts on its virtual ground");
    let half = text
        .split_once(".subckt cut_half VGND A B C D VDD\n")
        .expect("cut_half")
        .1
        .split_once(".ends cut_half")
        .expect(".ends cut_half")
        .0;
    let nand: Vec<&str> = half.lines().filter(|line| line.ends_with(" sg13g2_nand2_1")).collect();
    let nor: Vec<&str> = half.lines().filter(|line| line.ends_with(" sg13g2_nor2_1")).collect();
    assert_eq!(nand.len() as u32, design.cut.nand_gates);
    assert_eq!(nor.len() as u32, design.cut.nor_gates);
    assert_eq!(nand[0], "XNAND_1 NAND_1 A B VDD VGND sg13g2_nand2_1");
    assert_eq!(nor[255], "XNOR_256 NOR_256 C D VDD VGND sg13g2_nor2_1");

    println!("check: the left half has the left inputs and ground, the right half the right ones");
    assert!(text.contains(".subckt cut VGND_L VGND_R A_L B_L C_L D_L A_R B_R C_R D_R VDD\n"));
    assert!(text.contains("XLEFT VGND_L A_L B_L C_L D_L VDD cut_half\n"));
    assert!(text.contains("XRIGHT VGND_R A_R B_R C_R D_R VDD cut_half\n"));
}

#[test]
fn switches_steer_by_role() {
    let (design, out) = write_demonstrator("switches_steer_by_role");
    let text = std::fs::read_to_string(out.join("switches/switches.spice")).expect("switches.spice");
    let lines: Vec<&str> = text.lines().collect();
    let device = |name: &str| -> Vec<&str> {
        lines
            .iter()
            .find(|line| line.starts_with(&format!("{name} ")))
            .unwrap_or_else(|| panic!("no {name}"))
            .split_whitespace()
            .collect()
    };

    println!("check: ports and device count");
    assert!(text.contains(".subckt switches VGND_L VGND_R INJCT BIAS T_ENB TSEL VDD VSS\n"));
    let devices = lines.iter().filter(|line| line.starts_with('X')).count() as u32;
    assert_eq!(devices, dubiq::netlist::switches_device_count(&design));
    assert!(text.starts_with(&format!("* dubiq wrote this netlist: switches of design demonstrator, {devices} devices")));

    println!("check: twelve 5 um ground fingers on each half, gated by T_ENB to VSS");
    for half in ["L", "R"] {
        let fingers: Vec<&&str> = lines
            .iter()
            .filter(|line| line.starts_with(&format!("XGROUND_{half}_")))
            .collect();
        assert_eq!(fingers.len(), 12);
        for finger in fingers {
            assert!(finger.contains(&format!(" VGND_{half} T_ENB VSS VSS sg13_lv_nmos w=5u l=0.13u ")), "{finger}");
        }
    }

    println!("check: right tested sends VGND_L to INJCT and VGND_R to BIAS, left tested the other way");
    for (name, line, ground, role) in [
        ("INJECT_L", "INJCT", "VGND_L", "RIGHT_TESTED"),
        ("BIAS_R", "BIAS", "VGND_R", "RIGHT_TESTED"),
        ("INJECT_R", "INJCT", "VGND_R", "LEFT_TESTED"),
        ("BIAS_L", "BIAS", "VGND_L", "LEFT_TESTED"),
    ] {
        let nmos = device(&format!("X{name}_N"));
        let pmos = device(&format!("X{name}_P"));
        assert_eq!(&nmos[1..6], [line, role, ground, "VSS", "sg13_lv_nmos"]);
        assert_eq!(&pmos[1..6], [line, &format!("{role}_B"), ground, "VDD", "sg13_lv_pmos"]);
        assert_eq!(nmos[6], "w=4u");
        assert_eq!(pmos[6], "w=8u");
    }

    println!("check: RIGHT_TESTED is NOR of T_ENB and TSEL_B, LEFT_TESTED NOR of T_ENB and TSEL");
    assert_eq!(&device("XTSEL_N")[1..4], ["TSEL_B", "TSEL", "VSS"]);
    assert_eq!(&device("XRIGHT_NOR_N1")[1..4], ["RIGHT_TESTED", "T_ENB", "VSS"]);
    assert_eq!(&device("XRIGHT_NOR_N2")[1..4], ["RIGHT_TESTED", "TSEL_B", "VSS"]);
    assert_eq!(&device("XRIGHT_NOR_P1")[1..4], ["RIGHT_SERIES", "T_ENB", "VDD"]);
    assert_eq!(&device("XRIGHT_NOR_P2")[1..4], ["RIGHT_TESTED", "TSEL_B", "RIGHT_SERIES"]);
    assert_eq!(&device("XLEFT_NOR_N2")[1..4], ["LEFT_TESTED", "TSEL", "VSS"]);
    assert_eq!(&device("XLEFT_NOR_P2")[1..4], ["LEFT_TESTED", "TSEL", "LEFT_SERIES"]);
    assert_eq!(&device("XLEFT_INV_N")[1..4], ["LEFT_TESTED_B", "LEFT_TESTED", "VSS"]);
}

#[test]
fn currents_decks() {
    let (design, out) = write_demonstrator("currents_decks");
    let folder = out.join("benches/currents");

    println!("check: one deck for each half, role and corner or band edge, 162 in all");
    let mut names: Vec<String> = std::fs::read_dir(&folder)
        .expect("currents folder")
        .map(|entry| entry.expect("entry").file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    assert_eq!(names.len(), 2 * 3 * (design.corners.len() + design.edges.len()));
    assert_eq!(names.len(), 162);
    assert!(names.contains(&"right_injecting_ss_cold.sp".to_string()));
    assert!(names.contains(&"right_injecting_ss_cold_upper.sp".to_string()));

    println!("check: steps of 20 mV from 0 V to each corner's VDD");
    assert_eq!(dubiq::netlist::currents_steps(1.2), 60);
    assert_eq!(dubiq::netlist::currents_steps(1.08), 54);
    assert_eq!(dubiq::netlist::currents_steps(1.32), 66);
    assert_eq!(dubiq::netlist::currents_steps(1.21), 61);
    for (deck, sweep) in [
        ("left_tested_tt.sp", "dc vsweep 0 1.2 0.02"),
        ("right_injecting_ss_cold.sp", "dc vsweep 0 1.08 0.02"),
        ("left_injecting_ff_hot.sp", "dc vsweep 0 1.32 0.02"),
    ] {
        let text = std::fs::read_to_string(folder.join(deck)).expect(deck);
        assert_eq!(text.matches(&format!("{sweep}\n")).count(), 16, "{deck}");
    }

    println!("check: each role sets TSEL, sweeps its own ground and holds the other");
    for (deck, lines) in [
        ("left_tested_tt.sp", ["vtsel tsel 0 0", "vsweep vgnd_l 0 0", "vhold vgnd_r 0 {vdd-0.1}", "xhalf vgnd_l a b c d vdd cut_half"]),
        ("left_injecting_tt.sp", ["vtsel tsel 0 {vdd}", "vsweep vgnd_l 0 0", "vhold vgnd_r 0 0.6", "xhalf vgnd_l a b c d vdd cut_half"]),
        ("right_tested_tt.sp", ["vtsel tsel 0 {vdd}", "vsweep vgnd_r 0 0", "vhold vgnd_l 0 {vdd-0.1}", "xhalf vgnd_r a b c d vdd cut_half"]),
        ("right_injecting_tt.sp", ["vtsel tsel 0 0", "vsweep vgnd_r 0 0", "vhold vgnd_l 0 0.6", "xhalf vgnd_r a b c d vdd cut_half"]),
    ] {
        let text = std::fs::read_to_string(folder.join(deck)).expect(deck);
        for line in lines {
            assert!(text.lines().any(|other| other == line), "{deck}: missing `{line}`");
        }
        assert!(text.lines().any(|other| other == "vt_enb t_enb 0 0"), "{deck}: test mode");
    }

    println!("check: a half alone has no switches and no second virtual ground");
    let text = std::fs::read_to_string(folder.join("right_alone_tt.sp")).expect("deck");
    assert!(text.starts_with("* dubiq wrote this bench: currents of the right half alone at corner tt\n"));
    assert!(text.lines().any(|line| line == "xhalf vgnd_r a b c d vdd cut_half"));
    let code: Vec<&str> = text.lines().filter(|line| !line.starts_with('*')).collect();
    for absent in ["switches", "vhold", "vtsel", "vt_enb"] {
        assert!(!code.iter().any(|line| line.contains(absent)), "right_alone_tt.sp holds {absent}");
    }

    println!("check: corner models, temperature and the combination 1010 sets A and C high");
    let text = std::fs::read_to_string(folder.join("left_tested_ss_cold.sp")).expect("deck");
    assert!(text.starts_with("* dubiq wrote this bench: currents of the left half as tested half at corner ss_cold\n"));
    for line in [".lib cornerMOSlv.lib mos_ss", ".temp -40", ".param vdd=1.08", ".option klu"] {
        assert!(text.lines().any(|other| other == line), "missing `{line}`");
    }
    let block = text.split("* Combination 1010\n").nth(1).expect("block 1010");
    assert!(block.starts_with("alterparam a=1\nalterparam b=0\nalterparam c=1\nalterparam d=0\nreset\n"));
    assert!(block.contains("wrdata 1010.txt i(vsweep)\n"));
}
