//! Design reader tests

use std::path::{Path, PathBuf};

use dubiq::design::{Design, DesignError, MIN_LENGTH_UM};

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Load a case and return its refusal
fn refusal(case: &str) -> DesignError {
    let path = crate_path(&format!("tests/cases/design/{case}.toml"));
    let error = Design::load(&path).expect_err(&format!("{case} must be refused"));
    error
        .downcast::<DesignError>()
        .unwrap_or_else(|error| panic!("{case} refused without a line: {error:#}"))
}

#[test]
fn demonstrator_loads() {
    println!("check: designs/demonstrator.toml loads with 3 inputs, 3 outputs and 10 used states");
    let design =
        Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    assert_eq!(design.name, "demonstrator");
    assert_eq!(design.kit, "ihp-sg13g2");
    assert_eq!(design.vdd, 1.2);
    assert_eq!(design.vref, 0.6);
    assert_eq!(design.finger.width, 2.0);
    assert_eq!(design.finger.length, 10.0);
    assert_eq!(design.input_switch.width, 1.0);
    assert_eq!(design.amplifier.pair.length, 4.0);
    assert_eq!(design.miller.width, 18.3);
    let q1: Vec<u32> = design.inputs.iter().map(|branch| branch.q1).collect();
    let q2: Vec<u32> = design.outputs.iter().map(|branch| branch.q2).collect();
    assert_eq!(q1, [2, 3, 10]);
    assert_eq!(q2, [5, 10, 20]);
    assert_eq!(design.used.len(), 10);
    assert_eq!(design.used[0].word(), "100001");
    assert_eq!(design.used[9].word(), "001011");
    assert_eq!((design.cut.nand_gates, design.cut.nor_gates), (256, 256));
    assert_eq!(design.switches.ground_fingers, 12);
    let corners: Vec<&str> = design.corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(
        corners,
        ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_room", "ss_hot", "ff_cold", "ff_room", "ff_hot"]
    );
    let ss_cold = design.corner("ss_cold").expect("ss_cold");
    assert_eq!((ss_cold.process.as_str(), ss_cold.vdd, ss_cold.temperature), ("ss", 1.08, -40.0));

    println!("check: the demonstrator has bands of 5 C at 27, -40 and 125 C and 18 band edges after its corners");
    let bands: Vec<(f64, f64)> = design.bands.iter().map(|band| (band.temperature, band.half_width)).collect();
    assert_eq!(bands, [(27.0, 5.0), (-40.0, 5.0), (125.0, 5.0)]);
    assert_eq!(design.edges.len(), 18);
    assert_eq!(design.characterised().count(), 27);
    let edge = design.corner("ss_cold_upper").expect("ss_cold_upper");
    assert_eq!((edge.process.as_str(), edge.vdd, edge.temperature), ("ss", 1.08, -35.0));
    assert_eq!(edge.centre.as_deref(), Some("ss_cold"));
    let edge = design.corner("ff_hot_lower").expect("ff_hot_lower");
    assert_eq!((edge.process.as_str(), edge.vdd, edge.temperature), ("ff", 1.32, 120.0));
}

#[test]
fn bands_just_apart_and_by_default_are_accepted() {
    println!("check: bands of 33.49 C at 27 C and -40 C leave 0.02 C between them and are accepted");
    let design = Design::load(&crate_path("tests/cases/design/band_apart.toml")).expect("case loads");
    let edges: Vec<(&str, f64)> = design.edges.iter().map(|edge| (edge.name.as_str(), edge.temperature)).collect();
    println!("  {edges:?}");
    assert_eq!(edges.len(), 4);
    assert_eq!(edges[0].0, "tt_lower");
    assert!((edges[0].1 + 6.49).abs() < 1e-9 && (edges[3].1 + 6.51).abs() < 1e-9, "{edges:?}");

    println!("check: a design without bands gives each test temperature a band of 5 C");
    let design = Design::load(&crate_path("tests/cases/design/band_default.toml")).expect("case loads");
    let edges: Vec<(&str, f64)> = design.edges.iter().map(|edge| (edge.name.as_str(), edge.temperature)).collect();
    assert_eq!(edges, [("tt_lower", 22.0), ("tt_upper", 32.0), ("ss_cold_lower", -45.0), ("ss_cold_upper", -35.0)]);
    assert_eq!(design.band(27.0).map(|band| band.line), Some(88));

    println!("check: a band of no width has no edges");
    let design = Design::load(&crate_path("tests/cases/currents/one_corner.toml")).expect("case loads");
    assert!(design.edges.is_empty());
}

#[test]
fn length_at_minimum_is_accepted() {
    println!("check: lengths of exactly {MIN_LENGTH_UM} um are accepted");
    let design =
        Design::load(&crate_path("tests/cases/design/length_at_minimum.toml")).expect("case loads");
    assert_eq!(design.finger.length, 0.13);
    assert_eq!(design.switch.length, 0.13);
    assert_eq!(design.steering.length, 0.13);
}

#[test]
fn equal_ratio_below_one_is_accepted() {
    println!("check: a design whose every branch has Q4:Q1 or Q3:Q2 of one half is accepted");
    let design =
        Design::load(&crate_path("tests/cases/design/ratio_half.toml")).expect("case loads");
    let q4: Vec<u32> = design.inputs.iter().map(|branch| branch.q4).collect();
    let q3: Vec<u32> = design.outputs.iter().map(|branch| branch.q3).collect();
    assert_eq!(q4, [1, 2, 5]);
    assert_eq!(q3, [3, 5, 10]);
}

#[test]
fn refusals_name_field_and_line() {
    // Case, field, line and a piece of the reason
    let cases = [
        ("count_zero", "input[2].q1", 27, "at least 1"),
        ("count_negative", "output[1].q3", 32, "-1"),
        ("count_fraction", "input[1].q4", 24, "2.5"),
        (
            "length_under_minimum",
            "switch.length",
            12,
            "0.12 um is under the kit minimum",
        ),
        (
            "width_under_minimum",
            "steering.inverter_nmos_width",
            19,
            "0.14 um is under the kit minimum",
        ),
        ("width_nan", "switch.width", 11, "not a finite number"),
        ("width_infinite", "finger.width", 7, "not a finite number"),
        ("missing_field", "finger.length", 6, "missing field"),
        ("unknown_field", "steering.gate_width", 21, "unknown field"),
        ("garbled_line", "finger.width", 7, "expected"),
        ("kit_nokit", "kit", 2, "unknown kit `nokit`"),
        ("vref_above_vdd", "vref", 4, "between 0 V and vdd"),
        ("vdd_zero", "vdd", 3, "above 0 V"),
        ("word_bad", "states.used", 40, "holds `a`"),
        ("word_length", "states.used", 41, "5 bits"),
        (
            "word_duplicate",
            "states.used",
            42,
            "already used on line 40",
        ),
        ("word_no_output", "states.used", 41, "no output branch"),
        ("no_output_branch", "output", 5, "no output branch"),
        ("ratio_input_past", "input[3].q4", 26, "Q4:Q1 of 11:10 differs from Q4:Q1 of 2:2"),
        ("ratio_input_greater", "input[2].q4", 23, "Q4:Q1 of 7:3 differs"),
        ("ratio_input_smaller", "input[2].q4", 23, "Q4:Q1 of 2:3 differs"),
        ("ratio_first_odd", "input[2].q4", 23, "of 3:3 differs from Q4:Q1 of 3:2 in input[1]"),
        ("ratio_output_past", "output[3].q3", 35, "Q3:Q2 of 21:20 differs"),
        ("ratio_output_smaller", "output[1].q3", 29, "Q3:Q2 of 4:5 differs"),
        ("cut_missing", "cut.nor_gates", 69, "missing field"),
        ("cut_zero", "cut.nand_gates", 70, "gate count 0 must be at least 1"),
        ("cut_negative", "cut.nand_gates", 70, "gate count -1"),
        ("cut_garbled", "cut.nor_gates", 71, "expected a whole number"),
        ("switches_width", "switches.steering_pmos_width", 79, "0.1 um is under the kit minimum"),
        ("corner_process", "corner[2].process", 92, "unknown process `nokit`"),
        ("corner_duplicate", "corner[2].name", 91, "already named on line 85"),
        ("corner_temperature", "corner[2].temperature", 94, "not a finite number"),
        ("band_touching", "band", 101, "-73.5 C to -6.5 C, meets the band of 27 C on line 97, -6.5 C to 60.5 C"),
        ("band_negative", "band[1].half_width", 98, "half-width -1 C must not be negative"),
        ("band_infinite", "band[1].half_width", 98, "not a finite number"),
        ("band_no_corner", "band[1].temperature", 97, "no corner is at 125 C"),
        ("band_duplicate", "band[2].temperature", 101, "already named on line 97"),
        ("band_edge_name", "band", 88, "band edge `tt_upper` of corner tt has the name of a corner"),
    ];
    for (case, field, line, reason) in cases {
        println!("check: {case} is refused at {field}, line {line}");
        let error = refusal(case);
        println!("  dubiq: {error}");
        assert_eq!(error.field, field, "{case}: field");
        assert_eq!(error.line, line, "{case}: line");
        assert!(
            error.message.contains(reason),
            "{case}: message `{}` lacks `{reason}`",
            error.message
        );
        let text = error.to_string();
        assert!(
            text.contains(&format!("line {line}")) && text.contains(field),
            "{case}: `{text}`"
        );
    }
}

#[test]
fn refused_design_writes_nothing() {
    println!("check: dubiq netlist on a refused design exits non-zero and writes no folder");
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("refused_design_writes_nothing");
    let _ = std::fs::remove_dir_all(&out);
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_dubiq"))
        .arg("netlist")
        .arg(crate_path("tests/cases/design/count_negative.toml"))
        .arg("--out")
        .arg(&out)
        .output()
        .expect("dubiq runs");
    let message = String::from_utf8_lossy(&status.stderr);
    println!("  {}", message.trim());
    assert!(!status.status.success());
    assert!(message.contains("output[1].q3") && message.contains("line 32"));
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn written_design_reads_back() {
    println!("check: the demonstrator written by to_toml reads back as the same design");
    let design =
        Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let text = design.to_toml("test header\nsecond line");
    assert!(text.starts_with("# test header\n# second line\n"));
    let again = Design::parse("demonstrator", "written.toml", &text).expect("written design reads");
    assert_eq!(again, design);
}
