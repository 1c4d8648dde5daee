//! Sizer run tests

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use dubiq::design::Design;
use dubiq::rules::Rules;
use dubiq::size::{usable, Finger};

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Sampled corners of the finger study and their band edges
const SAMPLED: [&str; 9] =
    ["tt", "ss_cold", "ff_hot", "tt_lower", "tt_upper", "ss_cold_lower", "ss_cold_upper", "ff_hot_lower", "ff_hot_upper"];

/// Finger folder whose sampled corners and their band edges all carry the tt constants
///
/// With the committed ss_cold constants no usable design fits the budget, so
/// the run that writes a design needs this stand-in. The test writes it and
/// keeps it in its own output folder.
fn finger_folder(out: &Path) -> PathBuf {
    finger_folder_at(out, &SAMPLED)
}

/// Finger folder whose listed sampled corners carry the tt constants
fn finger_folder_at(out: &Path, corners: &[&str]) -> PathBuf {
    std::fs::create_dir_all(out).expect("output folder");
    for file in ["ranges.csv", "regulated_gain_2x10_r1.csv"] {
        std::fs::copy(crate_path(&format!("designs/finger/{file}")), out.join(file)).expect("copy");
    }
    let committed = std::fs::read_to_string(crate_path("designs/finger/mismatch.csv")).expect("mismatch");
    let mut lines = committed.lines().skip(1);
    let header = lines.next().expect("header");
    let tt: Vec<&str> = lines.filter(|line| line.split(',').nth(1) == Some("tt")).collect();
    let mut text = format!("# tests/size_run.rs wrote this file from designs/finger/mismatch.csv, the tt rows at every sampled corner\n{header}\n");
    for corner in corners {
        for line in &tt {
            let fields: Vec<&str> = line.split(',').collect();
            text.push_str(&format!("{},{corner},{}\n", fields[0], fields[2..].join(",")));
        }
    }
    std::fs::write(out.join("mismatch.csv"), text).expect("write mismatch");
    out.join("regulated_gain_2x10_r1.csv")
}

/// Run the sizer on the demonstrator's currents within some fingers
fn size(table: &Path, most_fingers: u32, sized: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_dubiq"))
        .current_dir(crate_path(""))
        .args(["size", "designs/currents/demonstrator.csv", "designs/demonstrator.toml", "--tolerance", "0.1"])
        .arg("--finger")
        .arg(table)
        .args(["--rules", "rules/sg13g2.toml", "--most-fingers", &most_fingers.to_string(), "--out"])
        .arg(sized)
        .output()
        .expect("run dubiq")
}

#[test]
fn sized_design_fits_its_box_and_uses_only_its_words() {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("size_run");
    let _ = std::fs::remove_dir_all(&out);
    let table = finger_folder(&out.join("finger"));
    let sized = out.join("sized.toml");

    // Run the sizer within 22 fingers
    println!("size run: sizing the demonstrator's currents within 22 Q1 and Q2 fingers");
    let output = size(&table, 22, &sized);
    let report = String::from_utf8_lossy(&output.stdout);
    println!("{report}");
    assert!(output.status.success(), "dubiq size failed: {}", String::from_utf8_lossy(&output.stderr));

    // Read the design back
    let text = std::fs::read_to_string(&sized).expect("sized design");
    assert!(text.starts_with("# dubiq size wrote this design: dubiq size designs/currents/demonstrator.csv"), "first line: {}", text.lines().next().unwrap_or(""));
    let design = Design::load(&sized).expect("sized design loads");
    let template = Design::load(&crate_path("designs/demonstrator.toml")).expect("template");
    let finger = Finger::load(&table, &template).expect("finger");
    let total: u32 = design.inputs.iter().map(|branch| branch.q1).sum::<u32>() + design.outputs.iter().map(|branch| branch.q2).sum::<u32>();
    println!("size run: {total} Q1 and Q2 fingers, {} used states", design.used.len());
    assert!(total <= 22);

    // Hold every used state usable
    let selected = |counts: Vec<u32>, bits: &[bool]| -> u32 { counts.iter().zip(bits).filter(|(_, bit)| **bit).map(|(count, _)| count).sum() };
    for state in &design.used {
        let inputs = selected(design.inputs.iter().map(|branch| branch.q1).collect(), &state.inputs);
        let outputs = selected(design.outputs.iter().map(|branch| branch.q2).collect(), &state.outputs);
        assert!(usable(&finger, inputs, outputs), "used state {} of {inputs} inputs and {outputs} outputs is not usable", state.word());
    }

    // Hold the box to the budget and to the report
    let rules = Rules::load(&crate_path("rules/sg13g2.toml")).expect("rules");
    let floorplan = dubiq::tile::plan::floorplan(&design, &rules).expect("floorplan");
    println!("size run: drawn box {:.0} um2", floorplan.area_um2());
    assert!(floorplan.area_um2() <= 3300.0);
    assert!(report.contains(&format!("{:.0} um2 against the budget", floorplan.area_um2())), "report names another box");

    // Check the words file
    let words = std::fs::read_to_string(out.join("sized.words.csv")).expect("words file");
    let rows: Vec<Vec<&str>> = words.lines().skip(2).map(|line| line.split(',').collect()).collect();
    let per_temperature = rows.iter().filter(|row| row[0] == "temperature").count();
    let one = rows.iter().filter(|row| row[0] == "one").count();
    println!("size run: {per_temperature} words per temperature, {one} single words");
    assert_eq!((per_temperature, one), (512 * 3, 512));
    let used: BTreeSet<String> = design.used.iter().map(|state| state.word()).collect();
    let worded: BTreeSet<String> = rows.iter().filter(|row| row[0] == "temperature").map(|row| row[3].to_string()).collect();
    assert_eq!(used, worded, "the used states are the words of each test temperature");

    // Stop a second run and leave no design of the first behind
    println!("size run: a run within 6 fingers stops and removes the earlier design and words");
    let output = size(&table, 6, &sized);
    let error = String::from_utf8_lossy(&output.stderr);
    println!("{error}");
    assert!(!output.status.success());
    assert!(error.contains("no usable design of up to 6 Q1 and Q2 fingers (--most-fingers)"), "{error}");
    assert!(!sized.exists() && !out.join("sized.words.csv").exists(), "the first run's files are left");
}

#[test]
fn second_sampled_corner_of_one_temperature_is_refused() {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("size_run_two_cold");
    let _ = std::fs::remove_dir_all(&out);
    let mut corners = SAMPLED.to_vec();
    corners.push("tt_cold");
    let table = finger_folder_at(&out, &corners);
    let template = Design::load(&crate_path("designs/demonstrator.toml")).expect("template");
    let error = Finger::load(&table, &template).expect_err("two corners at -40 C are refused").to_string();
    println!("check: {error}");
    assert!(error.contains("corner tt_cold is a second sampled corner at -40 C beside ss_cold"), "{error}");
}
