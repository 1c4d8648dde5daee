//! Currents reader tests

use std::path::{Path, PathBuf};

use dubiq::currents::{
    corner_summary, interpolate, summary, Currents, CurrentsError, Curve, Extent, Half, Role,
    COMBINATIONS,
};
use dubiq::design::Design;

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Path of a currents case
fn case_path(case: &str) -> PathBuf {
    crate_path(&format!("tests/cases/currents/{case}.csv"))
}

/// Design of one corner tt at 50 mV that every case is written for
fn design() -> Design {
    Design::load(&crate_path("tests/cases/currents/one_corner.toml")).expect("test design loads")
}

/// Load a case and return its refusal
fn refusal(case: &str) -> CurrentsError {
    let error =
        Currents::load(&case_path(case), &design()).expect_err(&format!("{case} must be refused"));
    error
        .downcast::<CurrentsError>()
        .unwrap_or_else(|error| panic!("{case} refused without a line: {error:#}"))
}

/// Check a number against its hand value
fn assert_close(value: f64, expected: f64, what: &str) {
    assert!(
        (value - expected).abs() <= 1e-9 * expected.abs(),
        "{what}: {value} against {expected}"
    );
}

/// Text of a currents file whose every curve has a value at 0 V, 25 mV and 50 mV
fn text_from(value: impl Fn(Half, Role, &str) -> [f64; 3]) -> String {
    let mut text =
        String::from("# tests/currents.rs\nhalf,role,combination,corner,vgnd_v,current_a\n");
    for half in Half::ALL {
        for role in Role::ALL {
            for combination in COMBINATIONS {
                for (volts, current) in
                    [0.0, 0.025, 0.05]
                        .iter()
                        .zip(value(half, role, combination))
                {
                    text.push_str(&format!(
                        "{half},{role},{combination},tt,{volts},{current:e}\n"
                    ));
                }
            }
        }
    }
    text
}

#[test]
fn valid_file_keeps_negative_currents() {
    println!(
        "check: valid.csv loads with 288 rows and reads back -3 nA at left injecting 0101, 0 V"
    );
    let currents = Currents::load(&case_path("valid"), &design()).expect("valid.csv loads");
    assert_eq!(currents.rows, 288);
    assert_eq!(currents.corners, ["tt"]);
    let curve = currents
        .curve(Half::Left, Role::Injecting, "0101", "tt")
        .expect("a curve");
    assert_eq!(curve.voltages(), [0.0, 0.025, 0.05]);
    assert_eq!(curve.currents()[0], -3e-9);
    assert_eq!(
        currents
            .current(Half::Left, Role::Injecting, "0101", "tt", 0.0)
            .unwrap(),
        -3e-9
    );

    println!(
        "check: left tested 0000 reads 1.2 nA at 10 mV, between 1 nA at 0 V and 1.5 nA at 25 mV"
    );
    let current = currents
        .current(Half::Left, Role::Tested, "0000", "tt", 0.01)
        .unwrap();
    assert_close(current, 1.2e-9, "left tested 0000 at 10 mV");
}

#[test]
fn columns_in_any_order_are_accepted() {
    println!("check: valid.csv with its first and last columns swapped reads the same currents");
    let text = std::fs::read_to_string(case_path("valid")).expect("valid.csv reads");
    let swapped: Vec<String> = text
        .lines()
        .map(|line| {
            if line.starts_with('#') {
                return line.to_string();
            }
            let mut fields: Vec<&str> = line.split(',').collect();
            fields.swap(0, 5);
            fields.join(",")
        })
        .collect();
    let currents =
        Currents::parse("swapped.csv", &(swapped.join("\n") + "\n"), &design()).expect("swapped loads");
    let current = currents
        .current(Half::Right, Role::Tested, "1111", "tt", 0.05)
        .unwrap();
    assert_close(current, 64e-9, "right tested 1111 at 50 mV");
}

#[test]
fn refusals_name_the_line() {
    // Case, line and a piece of the reason
    let cases = [
        ("column_missing", 2, "column `current_a` is missing"),
        ("column_unknown", 2, "unknown column `current_ua`"),
        ("column_duplicate", 2, "column `half` appears twice"),
        ("number_unparsable", 20, "current_a `1.0e-9.5` is not a number"),
        ("number_nan", 30, "vgnd_v `nan` is not a finite number"),
        ("number_inf", 40, "current_a `inf` is not a finite number"),
        ("corner_unknown", 50, "corner `ff_hot` is not in design one_corner"),
        ("half_unknown", 60, "unknown half `middle`"),
        ("role_unknown", 70, "unknown role `probing`"),
        ("combination_bad", 40, "combination `0120` must be four characters of 0 and 1"),
        ("field_count", 80, "7 fields, expected 6"),
        ("blank_line", 31, "blank line"),
        ("row_duplicate", 13, "duplicate of line 10"),
        ("sweep_gap", 115, "gap in its sweep from 0 V to 0.05 V"),
        ("sweep_start", 117, "starts at 0.025 V, not at 0 V"),
        ("sweep_end", 124, "ends at 0.025 V, not at its vdd 0.05 V"),
        (
            "half_missing",
            18,
            "right half has no tested rows for combination 0101 at corner tt, so no vector with it can be formed",
        ),
        ("combination_missing", 284, "neither half has injecting rows for combination 1111"),
        ("last_line_cut", 290, "the last line has no newline"),
    ];
    for (case, line, reason) in cases {
        println!("check: {case} is refused at line {line}");
        let error = refusal(case);
        println!("  dubiq: {error}");
        assert_eq!(error.line, line, "{case}: line");
        assert!(
            error.message.contains(reason),
            "{case}: message `{}` lacks `{reason}`",
            error.message
        );
        assert!(
            error
                .to_string()
                .contains(&format!("{case}.csv line {line}: ")),
            "{case}: `{error}`"
        );
    }
}

#[test]
fn last_line_needs_its_newline() {
    // The cut current 1.6000e-0 still reads as a number, so only the missing newline tells
    println!("check: last_line_cut.csv is refused at its line 290, and read once its newline is back");
    let path = case_path("last_line_cut");
    let text = std::fs::read_to_string(&path).expect("last_line_cut.csv reads");
    let file = path.display().to_string();
    let error = Currents::parse(&file, &text, &design()).expect_err("refused");
    println!("  dubiq: {error}");
    assert_eq!(error.line, 290);
    assert!(error.to_string().contains(&format!("{file} line 290: the last line has no newline")));
    let currents = Currents::parse(&file, &(text + "\n"), &design()).expect("read with its newline");
    assert_eq!(currents.rows, 288);
}

#[test]
fn sweep_start_at_the_slack_is_accepted() {
    // Move the 0 V rows of right tested 0110 and 0111, lines 117 and 120 of valid.csv
    let text = std::fs::read_to_string(case_path("valid")).expect("valid.csv reads");
    let moved = |first: &str, second: &str| -> String {
        let lines: Vec<String> = text
            .lines()
            .enumerate()
            .map(|(index, line)| match index + 1 {
                117 => line.replace(",tt,0,", &format!(",tt,{first},")),
                120 => line.replace(",tt,0,", &format!(",tt,{second},")),
                _ => line.to_string(),
            })
            .collect();
        lines.join("\n") + "\n"
    };

    println!("check: sweeps starting at 1e-9 V and -1e-9 V, exactly at the slack, are read");
    let currents = Currents::parse("slack.csv", &moved("1e-9", "-1e-9"), &design())
        .expect("starts at the slack load");
    for (combination, volts) in [("0110", 1e-9), ("0111", -1e-9)] {
        let curve = currents
            .curve(Half::Right, Role::Tested, combination, "tt")
            .expect("a curve");
        println!("  right tested {combination} sweeps {:?}", curve.voltages());
        assert_eq!(curve.voltages(), [volts, 0.025, 0.05]);
    }

    println!("check: a sweep starting at 2e-9 V, past the slack, is refused at line 117");
    let error = Currents::parse("slack.csv", &moved("2e-9", "0"), &design()).expect_err("refused");
    println!("  dubiq: {error}");
    assert_eq!(error.line, 117);
    assert!(error.message.contains("right tested 0110 at corner tt starts at"), "{error}");
}

#[test]
fn missing_band_edge_is_refused_with_the_band_line() {
    println!("check: valid.csv holds tt alone, so the design with a band of 5 C at 27 C refuses it at tt_lower");
    let design = Design::load(&crate_path("tests/cases/currents/one_corner_band.toml")).expect("band design loads");
    let names: Vec<&str> = design.characterised().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, ["tt", "tt_lower", "tt_upper"]);
    let error = Currents::load(&case_path("valid"), &design).expect_err("a missing band edge must be refused");
    let error = error.downcast::<CurrentsError>().expect("refused with a line");
    println!("  dubiq: {error}");
    assert_eq!(error.line, 290);
    assert!(
        error.message.contains("band edge tt_lower at 22 C, of the band of 27 C on line 110 of the design file"),
        "{}",
        error.message
    );

    println!("check: a row at the band edge tt_lower is no longer an unknown corner");
    let text = std::fs::read_to_string(case_path("valid")).expect("valid.csv reads").replace(",tt,", ",tt_lower,");
    let error = Currents::parse("edge.csv", &text, &design).expect_err("tt and tt_upper are missing");
    println!("  dubiq: {error}");
    assert!(error.message.contains("corner tt of design one_corner_band has no rows"), "{}", error.message);
}

#[test]
fn refusals_of_short_texts() {
    // Text, line and a piece of the reason
    let header = "half,role,combination,corner,vgnd_v,current_a";
    let cases = [
        (format!("{header}\n"), 1, "first line must be a comment"),
        ("# bench\n# no header\n".to_string(), 2, "header"),
        (
            format!("# bench\n{header}\n"),
            2,
            "corner tt of design one_corner has no rows",
        ),
    ];
    for (text, line, reason) in cases {
        println!(
            "check: `{}` is refused at line {line}",
            text.escape_default()
        );
        let error = Currents::parse("short.csv", &text, &design()).expect_err("refused");
        println!("  dubiq: {error}");
        assert_eq!(error.line, line);
        assert!(
            error.message.contains(reason),
            "message `{}` lacks `{reason}`",
            error.message
        );
    }
}

#[test]
fn curve_interpolates_between_neighbours() {
    println!("check: 1 nA at 0 V and 3 nA at 25 mV give 1.8 nA at 10 mV");
    let rising = Curve::new(vec![(0.025, 3e-9), (0.0, 1e-9)]);
    assert_close(rising.at(0.01).unwrap(), 1.8e-9, "rising at 10 mV");

    println!("check: 5 nA at 0 V and 1 nA at 25 mV give 3.4 nA at 10 mV");
    let falling = Curve::new(vec![(0.0, 5e-9), (0.025, 1e-9)]);
    assert_close(falling.at(0.01).unwrap(), 3.4e-9, "falling at 10 mV");

    println!("check: a stored point reads back as it is");
    assert_eq!(rising.at(0.025).unwrap(), 3e-9);
    assert_eq!(falling.at(0.0).unwrap(), 5e-9);
}

#[test]
fn curve_does_not_extrapolate() {
    let curve = Curve::new(vec![(0.0, 1e-9), (0.025, 3e-9), (0.05, 2e-9)]);
    for volts in [-0.01, 0.06] {
        println!("check: {volts} V outside 0 V to 0.05 V stops with an error");
        let error = curve.at(volts).expect_err("outside the sweep");
        println!("  dubiq: {error}");
        assert!(error.to_string().contains(&format!(
            "{volts} V lies outside the sweep from 0 V to 0.05 V"
        )));
    }

    println!("check: Currents::current names the curve of a voltage above vdd");
    let currents = Currents::load(&case_path("valid"), &design()).expect("valid.csv loads");
    let error = currents
        .current(Half::Right, Role::Injecting, "0011", "tt", 0.06)
        .expect_err("outside");
    println!("  dubiq: {error:#}");
    assert!(error
        .to_string()
        .contains("right injecting 0011 at corner tt: 0.06 V lies outside"));
}

#[test]
fn interpolate_gives_nothing_outside_the_table() {
    let xs = [0.0, 0.025, 0.05];
    let ys = [1e-9, 3e-9, 2e-9];
    for x in [-1e-12, 0.05 + 1e-12, -1.0, 1.0, f64::NAN] {
        println!("check: interpolate at {x} outside 0 to 0.05 gives nothing");
        assert_eq!(interpolate(&xs, &ys, x), None);
    }

    println!("check: interpolate at both ends gives the stored points");
    assert_eq!(interpolate(&xs, &ys, 0.0), Some(1e-9));
    assert_eq!(interpolate(&xs, &ys, 0.05), Some(2e-9));

    println!("check: interpolate on an empty table gives nothing");
    assert_eq!(interpolate(&[], &[], 0.0), None);
}

#[test]
fn refused_file_writes_nothing() {
    println!("check: dubiq currents on row_duplicate.csv exits non-zero, names line 13 and writes nothing");
    let folder =
        Path::new(env!("CARGO_TARGET_TMPDIR")).join("currents_refused_file_writes_nothing");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("folder is made");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_dubiq"))
        .current_dir(&folder)
        .arg("currents")
        .arg(case_path("row_duplicate"))
        .arg(crate_path("tests/cases/currents/one_corner.toml"))
        .output()
        .expect("dubiq runs");
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains("row_duplicate.csv line 13: duplicate of line 10"));
    assert!(
        output.stdout.is_empty(),
        "stdout: {}",
        String::from_utf8_lossy(&output.stdout)
    );
    assert_eq!(
        std::fs::read_dir(&folder).unwrap().count(),
        0,
        "a file was written"
    );
}

#[test]
fn command_prints_the_summary() {
    println!("check: dubiq currents on valid.csv prints the rows, the corners and one line for tt");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_dubiq"))
        .arg("currents")
        .arg(case_path("valid"))
        .arg(crate_path("tests/cases/currents/one_corner.toml"))
        .output()
        .expect("dubiq runs");
    let text = String::from_utf8_lossy(&output.stdout);
    print!("{text}");
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let lines: Vec<&str> = text.lines().collect();
    assert!(
        lines[0].starts_with("currents: read ")
            && lines[0].ends_with("valid.csv, rows 288, corners 1")
    );
    assert!(lines[1].starts_with("corner") && lines[1].ends_with("no_background"));
    assert!(lines[2].starts_with("tt "));
    assert_eq!(lines.len(), 3);
}

#[test]
fn summary_ratio_by_hand() {
    // Currents at VREF, 25 mV, in nA
    // Left tested is 2, but 3 for 0101. Right tested is 1, but -1 for 1111.
    // Left injecting is 4, but -1 for 0000. Right injecting is 4, but 1 for 1111.
    // Left tested over right injecting gives 2/4, 3/4, 2/1 and 3/1 over 256 vectors.
    // Right tested over left injecting gives 1/4 over 225 vectors, no injection for the 16 with
    // left 0000, and no background for the 15 others with right 1111.
    println!(
        "check: the ratio runs from 0.25 (right tested) to 3 (left tested), 16 without injection, 15 without background"
    );
    let at_vref = |half: Half, role: Role, combination: &str| match (half, role, combination) {
        (Half::Left, Role::Tested, "0101") => 3e-9,
        (Half::Left, Role::Tested, _) => 2e-9,
        (Half::Right, Role::Tested, "1111") => -1e-9,
        (Half::Right, Role::Tested, _) => 1e-9,
        (Half::Left, Role::Injecting, "0000") => -1e-9,
        (Half::Right, Role::Injecting, "1111") => 1e-9,
        (_, Role::Injecting, _) => 4e-9,
        (_, Role::Alone, _) => 7e-9,
    };

    // Put other values at 0 V and 50 mV, so that a summary away from VREF fails
    let text = text_from(|half, role, combination| match role {
        Role::Alone => [if half == Half::Right { 6e-9 } else { 5e-9 }, 7e-9, 1e-9],
        _ => [0.0, at_vref(half, role, combination), 1e-9],
    });
    let design = design();
    let currents = Currents::parse("hand.csv", &text, &design).expect("hand text loads");
    let corner = corner_summary(&currents, &design, "tt").expect("a summary");
    let ratio = corner.ratio.expect("a ratio");
    assert_close(ratio.least, 0.25, "least ratio");
    assert_close(ratio.greatest, 3.0, "greatest ratio");
    assert_eq!(corner.no_injection, 16);
    assert_eq!(corner.no_background, 15);
    assert_eq!(corner.least_positive, [Some(2e-9), Some(1e-9)]);
    let left = Extent { least: 5e-9, greatest: 5e-9 };
    let right = Extent { least: 6e-9, greatest: 6e-9 };
    assert_eq!(corner.background, [left, right], "background is read at 0 V");
    assert_eq!(
        corner.tested[0],
        Extent {
            least: 2e-9,
            greatest: 3e-9
        }
    );
    assert_eq!(
        corner.injecting[0],
        Extent {
            least: -1e-9,
            greatest: 4e-9
        }
    );

    println!("check: the table shows the ratio column as 2.500e-1 to 3.000e0");
    let table = summary(&currents, &design);
    print!("{table}");
    let row = table.lines().nth(1).expect("a tt row");
    assert!(row.starts_with("tt "));
    assert!(row.contains("2.500e-1 to 3.000e0"), "{row}");
    assert!(row.contains("-1.000e-9 to 4.000e-9"), "{row}");
    let cells: Vec<&str> = row.split_whitespace().collect();
    assert_eq!(cells[14..16], ["2.000e-9", "1.000e-9"], "{row}");
    assert_eq!(cells[cells.len() - 2..], ["16", "15"], "{row}");
}


#[test]
fn tested_half_at_zero_gives_no_ratio() {
    // Currents at VREF in nA: left tested 2 but 0 for 0011, right tested 1, injecting 4
    println!("check: left tested 0011 at exactly 0 A counts 16 without background and adds no ratio of 0");
    let text = text_from(|half, role, combination| {
        let at_vref = match (half, role, combination) {
            (Half::Left, Role::Tested, "0011") => 0.0,
            (Half::Left, Role::Tested, _) => 2e-9,
            (Half::Right, Role::Tested, _) => 1e-9,
            _ => 4e-9,
        };
        [1e-9, at_vref, 1e-9]
    });
    let design = design();
    let currents = Currents::parse("zero.csv", &text, &design).expect("hand text loads");
    let corner = corner_summary(&currents, &design, "tt").expect("a summary");
    println!("  ratio {:?}, no_injection {}, no_background {}", corner.ratio, corner.no_injection, corner.no_background);
    assert_eq!(corner.no_injection, 0);
    assert_eq!(corner.no_background, 16);
    let ratio = corner.ratio.expect("a ratio");
    assert_close(ratio.least, 0.25, "least ratio");
    assert_close(ratio.greatest, 0.5, "greatest ratio");
}

#[test]
fn least_positive_passes_over_zero() {
    // Currents at VREF in nA: left tested c + 1 for combination c but 0 for 0000, right tested 3 but 0 for 1111
    println!("check: one tested combination at exactly 0 A a half leaves the least positive at 2 nA and 3 nA");
    let text = text_from(|half, role, combination| {
        let index = COMBINATIONS
            .iter()
            .position(|held| *held == combination)
            .expect("a combination");
        let at_vref = match (half, role, combination) {
            (Half::Left, Role::Tested, "0000") | (Half::Right, Role::Tested, "1111") => 0.0,
            (Half::Left, Role::Tested, _) => (index + 1) as f64 * 1e-9,
            (Half::Right, Role::Tested, _) => 3e-9,
            _ => 4e-9,
        };
        [1e-9, at_vref, 1e-9]
    });
    let design = design();
    let currents = Currents::parse("zero.csv", &text, &design).expect("hand text loads");
    let corner = corner_summary(&currents, &design, "tt").expect("a summary");
    println!("  least positive {:?}", corner.least_positive);
    assert_eq!(corner.least_positive, [Some(2e-9), Some(3e-9)]);
}
