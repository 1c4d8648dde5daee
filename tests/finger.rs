//! Finger study tests

use std::path::{Path, PathBuf};
use std::process::Output;

use dubiq::finger::{
    mismatch_csv, CurrentRange, Edge, Edges, PointsError, Samples, Spread, Study, GAIN_LIMIT_PCT,
    HEADROOM_MV, MARGIN_LIMIT_PCT, MISMATCH_HEADER, SELECTED_FINGERS,
};

/// Path of a finger case
fn case_path(case: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/finger/{case}.csv"))
}

/// Fresh output folder of a test
fn out_folder(test: &str) -> PathBuf {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("finger_{test}"));
    let _ = std::fs::remove_dir_all(&out);
    out
}

/// Load a case that must be accepted
fn load(case: &str) -> Study {
    Study::load(&case_path(case)).unwrap_or_else(|error| panic!("{case} loads: {error:#}"))
}

/// Load a case and return its refusal
fn refusal(case: &str) -> PointsError {
    let error = Study::load(&case_path(case)).expect_err(&format!("{case} must be refused"));
    error
        .downcast::<PointsError>()
        .unwrap_or_else(|error| panic!("{case} refused without a line: {error:#}"))
}

/// Check that every case is refused at its line with its reason
fn assert_refusals(cases: &[(&str, usize, &str)], refuse: fn(&str) -> PointsError) {
    for &(case, line, reason) in cases {
        println!("check: {case} is refused at line {line}");
        let error = refuse(case);
        println!("  dubiq: {error}");
        assert_eq!(error.line, line, "{case}: line");
        assert!(
            error.message.contains(reason),
            "{case}: message `{}` lacks `{reason}`",
            error.message
        );
        let text = error.to_string();
        assert!(
            text.contains(&format!("{case}.csv line {line}: ")),
            "{case}: `{text}`"
        );
    }
}

/// Range of the only candidate of a case at a limit
fn range_of(case: &str, limit: f64) -> Option<CurrentRange> {
    load(case).candidates[0].range(limit)
}

/// Run dubiq finger with arguments
fn dubiq(arguments: &[&str]) -> Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_dubiq"))
        .arg("finger")
        .args(arguments)
        .output()
        .expect("dubiq runs")
}

/// Check a number against its hand value
fn assert_close(value: f64, expected: f64, what: &str) {
    assert!(
        (value - expected).abs() <= 1e-9 * expected.abs().max(1.0),
        "{what}: {value} against {expected}"
    );
}

/// Check a range against its hand values
fn assert_range(range: Option<&CurrentRange>, low: f64, high: f64, span: f64) {
    let range = range.expect("a range");
    assert_close(range.low, low, "low current");
    assert_close(range.high, high, "high current");
    assert_close(range.span(), span, "span");
}

/// Check an edge against its hand values
fn assert_edge(
    edge: Option<&Edge>,
    current: f64,
    corner: &str,
    error_pct: f64,
    headroom_mv: f64,
    drain_offset_mv: f64,
) {
    let edge = edge.expect("an edge");
    assert_close(edge.current, current, "edge current");
    assert_eq!(edge.corner, corner, "edge corner");
    assert_close(edge.error_pct, error_pct, "edge error");
    assert_close(edge.headroom_mv, headroom_mv, "edge headroom");
    assert_close(edge.drain_offset_mv, drain_offset_mv, "edge drain offset");
}

#[test]
fn limits_match_the_specification() {
    println!("check: gain limit 5 %, margin limit 3.5 %, least headroom 100 mV");
    assert_eq!(GAIN_LIMIT_PCT, 5.0);
    assert_eq!(MARGIN_LIMIT_PCT, 3.5);
    assert_eq!(HEADROOM_MV, 100.0);
}

#[test]
fn clean_case_against_hand_calculation() {
    let study = load("clean");
    println!("check: clean case reads 22 rows, candidates alpha and beta, corners tt and ss");
    assert_eq!(study.rows, 22);
    assert_eq!(study.corners, ["tt", "ss"]);
    let names: Vec<&str> = study
        .candidates
        .iter()
        .map(|candidate| candidate.name.as_str())
        .collect();
    assert_eq!(names, ["alpha", "beta"]);
    let alpha = &study.candidates[0];
    assert_eq!(alpha.currents(), [1e-8, 2e-8, 5e-8, 1e-7, 2e-7]);

    // Error in % at tt and ss, from sink over current
    //   1e-8 A   +6  +7     fails both limits
    //   2e-8 A   +4  +3     passes 5 %, fails 3.5 % at tt
    //   5e-8 A   +1  +2     passes both
    //   1e-7 A   -2  +4     passes 5 %, fails 3.5 % at ss
    //   2e-7 A   -3  +1     fails both on 1080 - 1000 = 80 mV headroom at ss
    println!("check: alpha at 5 % spans 2e-8 to 1e-7 A, 5 times");
    let range = alpha.range(GAIN_LIMIT_PCT);
    assert_range(range.as_ref(), 2e-8, 1e-7, 5.0);
    let range = range.expect("a range");

    // Both corners break 5 % at 1e-8 A, ss the more, drain 120 - 100 mV
    println!("check: alpha at 5 % fails below at ss, +7 %, 800 mV, +20 mV");
    assert_edge(range.below.as_ref(), 1e-8, "ss", 7.0, 800.0, 20.0);

    // No corner breaks 5 % at 2e-7 A, ss has the least headroom, drain 325 - 330 mV
    println!("check: alpha at 5 % fails above at ss, +1 %, 80 mV, -5 mV");
    assert_edge(range.above.as_ref(), 2e-7, "ss", 1.0, 80.0, -5.0);

    println!("check: alpha at 3.5 % holds 5e-8 A alone, span 1");
    let range = alpha.range(MARGIN_LIMIT_PCT);
    assert_range(range.as_ref(), 5e-8, 5e-8, 1.0);
    let range = range.expect("a range");

    // Only tt breaks 3.5 % at 2e-8 A with headroom 1200 - 400 mV
    println!("check: alpha at 3.5 % fails below at tt, +4 %, 800 mV, -10 mV");
    assert_edge(range.below.as_ref(), 2e-8, "tt", 4.0, 800.0, -10.0);

    // Only ss breaks 3.5 % at 1e-7 A with headroom 1080 - 780 mV
    println!("check: alpha at 3.5 % fails above at ss, +4 %, 300 mV, +10 mV");
    assert_edge(range.above.as_ref(), 1e-7, "ss", 4.0, 300.0, 10.0);

    println!("check: beta, 10 % off at every point, has no range");
    let beta = &study.candidates[1];
    assert_eq!(beta.range(GAIN_LIMIT_PCT), None);
    assert_eq!(beta.range(MARGIN_LIMIT_PCT), None);

    // Floors of alpha: A/A 1e-10 at tt and 2e-10 at ss, AB/AB 3e-10 at tt and 1e-10 at ss
    println!("check: alpha floors are A/A 2e-10 A at ss and AB/AB 3e-10 A at tt");
    let floors = alpha.floor_maxima();
    assert_eq!(floors.len(), 2);
    assert_eq!(
        (floors[0].state.as_str(), floors[0].corner.as_str()),
        ("A/A", "ss")
    );
    assert_close(floors[0].sink, 2e-10, "A/A floor");
    assert_eq!(
        (floors[1].state.as_str(), floors[1].corner.as_str()),
        ("AB/AB", "tt")
    );
    assert_close(floors[1].sink, 3e-10, "AB/AB floor");
}

#[test]
fn clean_case_files() {
    let out = out_folder("clean_case_files");
    let points = case_path("clean");
    let points_text = points.display().to_string();
    println!("check: dubiq finger on the clean case writes ranges.csv and floors.csv");
    let output = dubiq(&[&points_text, "--out", &out.display().to_string()]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    println!("{stdout}");
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(
        !out.join("alpha.csv").exists(),
        "a table was written without --chosen"
    );

    println!("check: ranges.csv holds the hand values, and none for beta");
    let ranges = std::fs::read_to_string(out.join("ranges.csv")).expect("ranges.csv");
    let expected = format!(
        "# dubiq finger wrote this file from {points_text}\n\
         candidate,variant,width_um,length_um,ratio,limit_pct,low_a,high_a,span,\
         inputs_fewest,inputs_most,input_area_um2,low_edge_corner,low_edge_state,low_edge_error_pct,\
         low_edge_headroom_mv,low_edge_drain_offset_mv,high_edge_corner,high_edge_state,high_edge_error_pct,\
         high_edge_headroom_mv,high_edge_drain_offset_mv\n\
         alpha,plain,2,5,1,5,2e-8,1e-7,5.0000,,,,ss,A/A,7.00,800.00,20.00,ss,A/A,1.00,80.00,-5.00\n\
         alpha,plain,2,5,1,3.5,5e-8,5e-8,1.0000,,,,tt,A/A,4.00,800.00,-10.00,ss,A/A,4.00,300.00,10.00\n\
         beta,switched,2,5,1,5,none,,,,,,,,,,,,,,,\n\
         beta,switched,2,5,1,3.5,none,,,,,,,,,,,,,,,\n"
    );
    assert_eq!(ranges, expected);

    println!("check: floors.csv holds the greatest floor of every state");
    let floors = std::fs::read_to_string(out.join("floors.csv")).expect("floors.csv");
    let expected = format!(
        "# dubiq finger wrote this file from {points_text}\n\
         candidate,state,sink_a,corner\n\
         alpha,A/A,2e-10,ss\n\
         alpha,AB/AB,3e-10,tt\n\
         beta,A/A,5e-10,tt\n"
    );
    assert_eq!(floors, expected);

    println!("check: the table on stdout names every candidate and limit");
    for line in [
        "alpha      5 %",
        "alpha      3.5 %",
        "beta       5 %    none",
    ] {
        assert!(stdout.contains(line), "stdout lacks `{line}`");
    }
    assert!(stdout.contains("1.0000e-8 A ss A/A error +7.00 % headroom 800.00 mV offset +20.00 mV"));
}

#[test]
fn gain_limit_cuts_past_it_not_at_it() {
    // Every point is 1 % at tt and -1 % at ss with 500 mV headroom, except at 2e-8 A
    println!("check: 5.01 % at ss and 2e-8 A cuts the range to 5e-8 to 2e-7 A, 4 times");
    let range = range_of("gain_past", GAIN_LIMIT_PCT);
    assert_range(range.as_ref(), 5e-8, 2e-7, 4.0);
    let range = range.expect("a range");
    assert_edge(range.below.as_ref(), 2e-8, "ss", 5.01, 500.0, 10.0);
    assert_eq!(range.above, None);

    // -5 % at tt and +5 % at ss, both exactly at the limit
    println!("check: exactly 5 % at both corners keeps the whole sweep, 1e-8 to 2e-7 A, 20 times");
    let range = range_of("gain_at", GAIN_LIMIT_PCT);
    assert_range(range.as_ref(), 1e-8, 2e-7, 20.0);
    let range = range.expect("a range");
    assert_eq!((range.below, range.above), (None, None));
}

#[test]
fn headroom_cuts_under_it_not_at_it() {
    // INJCT of 980.1 mV against 1080 mV at ss and 2e-8 A
    println!("check: 99.9 mV headroom at ss and 2e-8 A cuts the range to 5e-8 to 2e-7 A");
    let range = range_of("headroom_past", GAIN_LIMIT_PCT);
    assert_range(range.as_ref(), 5e-8, 2e-7, 4.0);
    let range = range.expect("a range");
    assert_edge(range.below.as_ref(), 2e-8, "ss", -1.0, 99.9, 10.0);

    // INJCT of 980 mV against 1080 mV
    println!("check: exactly 100 mV headroom keeps the whole sweep, 1e-8 to 2e-7 A");
    let range = range_of("headroom_at", GAIN_LIMIT_PCT);
    assert_range(range.as_ref(), 1e-8, 2e-7, 20.0);
}

#[test]
fn failing_corner_and_floor_in_both_orders() {
    // At 1e-8 A both corners keep 5 % but lack headroom, tt 1200 - 1110 = 90 mV,
    // ss 1080 - 985 = 95 mV. At 2e-7 A tt is +6 % with 50 mV headroom and ss is
    // -8 % with 500 mV, so the larger error wins over the worse headroom.
    for case in ["corner_order_tt_first", "corner_order_ss_first"] {
        let study = load(case);
        println!("check: {case} reads corners {:?}", study.corners);
        let alpha = &study.candidates[0];
        assert_eq!(alpha.currents(), [1e-8, 2e-8, 5e-8, 1e-7, 2e-7]);

        println!("check: {case} spans 2e-8 to 1e-7 A");
        let range = alpha.range(GAIN_LIMIT_PCT);
        assert_range(range.as_ref(), 2e-8, 1e-7, 5.0);
        let range = range.expect("a range");

        println!("check: {case} fails below at tt on 90 mV headroom");
        assert_edge(range.below.as_ref(), 1e-8, "tt", 1.0, 90.0, -10.0);

        println!("check: {case} fails above at ss on -8 %");
        assert_edge(range.above.as_ref(), 2e-7, "ss", -8.0, 500.0, 40.0);

        // A/A is 4e-10 at tt and 2e-10 at ss, AB/AB 1e-10 at tt and 5e-10 at ss
        println!("check: {case} floors are A/A 4e-10 A at tt and AB/AB 5e-10 A at ss");
        let mut floors = alpha.floor_maxima();
        floors.sort_by(|one, other| one.state.cmp(&other.state));
        assert_eq!(
            (floors[0].state.as_str(), floors[0].corner.as_str()),
            ("A/A", "tt")
        );
        assert_close(floors[0].sink, 4e-10, "A/A floor");
        assert_eq!(
            (floors[1].state.as_str(), floors[1].corner.as_str()),
            ("AB/AB", "ss")
        );
        assert_close(floors[1].sink, 5e-10, "AB/AB floor");
    }
}

#[test]
fn headroom_tie_names_the_first_corner_in_both_orders() {
    // At 1e-8 A both corners keep 5 % but lack headroom, tt 1200 - 1130 = 70 mV and
    // ss 1080 - 1010 = 70 mV, which are the same number in binary as well
    for (case, corner, error_pct, drain_offset_mv) in [
        ("headroom_tie_tt_first", "tt", 1.0, -10.0),
        ("headroom_tie_ss_first", "ss", -1.0, 10.0),
    ] {
        let study = load(case);
        let alpha = &study.candidates[0];
        println!("check: {case} has the same headroom at both corners at 1e-8 A, to the last bit");
        let headrooms: Vec<f64> = alpha
            .sweeps
            .iter()
            .map(|sweep| sweep.points[0].headroom_mv(sweep.vdd))
            .collect();
        println!("  {headrooms:?}");
        assert_eq!(headrooms[0], headrooms[1]);

        println!("check: {case} reads corners {:?} and spans 2e-8 to 2e-7 A", study.corners);
        let range = alpha.range(GAIN_LIMIT_PCT);
        assert_range(range.as_ref(), 2e-8, 2e-7, 10.0);

        println!("check: {case} fails below at {corner}, the first of two corners with 70 mV headroom");
        let below = range.and_then(|range| range.below);
        println!("  {below:?}");
        assert_edge(below.as_ref(), 1e-8, corner, error_pct, 70.0, drain_offset_mv);
    }
}

#[test]
fn tie_picks_the_lower_run() {
    // +8 % at tt and 5e-8 A leaves 1e-8 to 2e-8 A and 1e-7 to 2e-7 A
    println!("check: two runs of two points give the lower, 1e-8 to 2e-8 A");
    let range = range_of("tie", GAIN_LIMIT_PCT);
    assert_range(range.as_ref(), 1e-8, 2e-8, 2.0);
    let range = range.expect("a range");
    assert_eq!(range.below, None);
    assert_edge(range.above.as_ref(), 5e-8, "tt", 8.0, 500.0, -10.0);
}

#[test]
fn refusals_name_the_line() {
    // Case, line and a piece of the reason
    let cases = [
        ("empty", 1, "the file is empty"),
        ("header_only", 3, "no rows"),
        ("no_comment", 1, "generator comment"),
        ("wrong_header", 2, "wrong header"),
        ("field_count", 5, "13 fields, expected 14"),
        ("field_empty", 4, "corner is empty"),
        (
            "number_garbled",
            9,
            "sink_a `1.9Note: Starting dynamic gmin stepping` is not a number",
        ),
        ("number_infinite", 6, "injct_v `inf` is not a finite number"),
        ("number_nan", 8, "drain_in_v `NaN` is not a finite number"),
        ("record_unknown", 7, "record `sample`"),
        ("duplicate", 5, "duplicate of line 4"),
        (
            "candidate_variant",
            8,
            "variant switched, but plain on line 3",
        ),
        ("candidate_width", 9, "width_um 2.5, but 2 on line 3"),
        ("candidate_length", 6, "length_um 4, but 5 on line 3"),
        ("candidate_ratio", 10, "ratio 2, but 1 on line 3"),
        (
            "candidate_name",
            3,
            "`alpha/one` cannot name its table file",
        ),
        (
            "corner_vdd",
            9,
            "corner ss has vdd_v 1.2, but 1.08 on line 7",
        ),
        (
            "corner_missing",
            11,
            "candidate beta has no rows at corner ss, which candidate alpha has on line 8",
        ),
        (
            "currents_extra",
            9,
            "sweeps 3e-8 A at corner ss state A/A but not at corner tt state A/A",
        ),
        (
            "currents_missing",
            8,
            "at corner ss state A/A lacks 5e-8 A, which corner tt state A/A sweeps on line 6",
        ),
        ("no_points", 11, "candidate beta has no point rows"),
        (
            "point_current_zero",
            4,
            "point current_a `0` must be above 0",
        ),
        (
            "point_current_negative",
            8,
            "point current_a `-1e-08` must be above 0",
        ),
        (
            "state_missing",
            3,
            "candidate alpha has no points in state A/AB at corner ss, which it sweeps at corner tt on line 6",
        ),
        (
            "floor_current_nonzero",
            7,
            "floor current_a `1e-12` must be 0",
        ),
        ("last_line_cut", 24, "the last line has no newline"),
    ];
    assert_refusals(&cases, refusal);
}

#[test]
fn refused_file_writes_nothing() {
    println!("check: dubiq finger on a refused file exits non-zero and writes no folder");
    let out = out_folder("refused_file_writes_nothing");
    let points = case_path("number_garbled").display().to_string();
    let output = dubiq(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--chosen",
        "alpha",
    ]);
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains("number_garbled.csv line 9"));
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn chosen_writes_the_finger_table() {
    let out = out_folder("chosen_writes_the_finger_table");
    let points = case_path("clean").display().to_string();
    println!("check: --chosen alpha writes alpha.csv with every corner and point");
    let output = dubiq(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--chosen",
        "alpha",
    ]);
    println!("{}", String::from_utf8_lossy(&output.stdout));
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let table = std::fs::read_to_string(out.join("alpha.csv")).expect("alpha.csv");
    let expected = format!(
        "# dubiq finger wrote this table from {points}, candidate alpha\n\
         corner,state,vdd_v,current_a,sink_a,injct_v\n\
         tt,A/A,1.2,1e-8,1.06e-8,0.3\n\
         tt,A/A,1.2,2e-8,2.08e-8,0.4\n\
         tt,A/A,1.2,5e-8,5.05e-8,0.5\n\
         tt,A/A,1.2,1e-7,9.8e-8,0.6\n\
         tt,A/A,1.2,2e-7,1.94e-7,0.7\n\
         ss,A/A,1.08,1e-8,1.07e-8,0.28\n\
         ss,A/A,1.08,2e-8,2.06e-8,0.38\n\
         ss,A/A,1.08,5e-8,5.1e-8,0.48\n\
         ss,A/A,1.08,1e-7,1.04e-7,0.78\n\
         ss,A/A,1.08,2e-7,2.02e-7,1\n"
    );
    assert_eq!(table, expected);

    println!("check: the table of the decreasing case comes out in increasing current");
    let out = out_folder("chosen_sorts_the_finger_table");
    let points = case_path("corner_order_ss_first").display().to_string();
    let output = dubiq(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--chosen",
        "alpha",
    ]);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let table = std::fs::read_to_string(out.join("alpha.csv")).expect("alpha.csv");
    let currents: Vec<&str> = table
        .lines()
        .skip(2)
        .map(|line| line.split(',').nth(3).expect("current_a"))
        .collect();
    assert_eq!(currents[..5], ["1e-8", "2e-8", "5e-8", "1e-7", "2e-7"]);
    assert!(table
        .lines()
        .nth(2)
        .expect("first row")
        .starts_with("ss,A/A,1.08,"));
}

#[test]
fn unknown_chosen_is_refused() {
    println!("check: --chosen gamma on the clean case is refused and writes nothing");
    let out = out_folder("unknown_chosen_is_refused");
    let points = case_path("clean").display().to_string();
    let output = dubiq(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--chosen",
        "gamma",
    ]);
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains("unknown candidate `gamma`"));
    assert!(message.contains("alpha, beta"));
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn input_counts_against_hand_calculation() {
    // A state runs 200 nA to 5 uA, so k fingers carry 200 nA / k to 5 uA / k each
    let range = |low: f64, high: f64| CurrentRange {
        low,
        high,
        below: None,
        above: None,
    };

    println!("check: 50 nA to 2.5 uA allows 5 uA / 2.5 uA = 2 to 200 nA / 50 nA = 4 fingers");
    assert_eq!(range(50e-9, 2.5e-6).inputs(), Some((2, 4)));

    println!("check: a top of 2.49 uA needs 3 fingers, a bottom of 50.1 nA allows only 3");
    assert_eq!(range(50e-9, 2.49e-6).inputs(), Some((3, 4)));
    assert_eq!(range(50.1e-9, 2.5e-6).inputs(), Some((2, 3)));

    println!("check: 100 nA to 2.7 uA allows only 2 fingers, and a bottom of 101 nA allows none");
    assert_eq!(range(100e-9, 2.7e-6).inputs(), Some((2, 2)));
    assert_eq!(range(101e-9, 2.7e-6).inputs(), None);

    println!("check: a range above 5 uA still needs one finger at least");
    assert_eq!(range(150e-9, 20e-6).inputs(), Some((1, 1)));

    println!("check: the largest input area of 4 fingers of 2 um by 5 um is 40 um2");
    let study = load("clean");
    let area = study.candidates[0].input_area_um2(4);
    assert_close(area, 40.0, "input area");
}

/// Load a samples case against the clean points case
fn load_samples(case: &str) -> Samples {
    Samples::load(&case_path(case), &load("clean"))
        .unwrap_or_else(|error| panic!("{case} loads: {error:#}"))
}

/// Load a samples case against the clean points case and return its refusal
fn samples_refusal(case: &str) -> PointsError {
    let error = Samples::load(&case_path(case), &load("clean"))
        .expect_err(&format!("{case} must be refused"));
    error
        .downcast::<PointsError>()
        .unwrap_or_else(|error| panic!("{case} refused without a line: {error:#}"))
}

/// Check a spread against its hand values
fn assert_spread(
    spread: &Spread,
    current: f64,
    mean_pct: f64,
    sigma_pct: f64,
    worst: (f64, u64),
    coefficient: f64,
) {
    assert_close(spread.current, current, "current");
    assert_close(spread.mean_pct, mean_pct, "mean");
    assert_close(spread.sigma_pct, sigma_pct, "sigma");
    assert_close(spread.worst_pct, worst.0, "worst error");
    assert_eq!(spread.worst_seed, worst.1, "worst seed");
    assert_close(spread.coefficient, coefficient, "coefficient");
}

#[test]
fn samples_against_hand_calculation() {
    let samples = load_samples("samples_clean");
    println!(
        "check: samples_clean reads 12 rows, candidate alpha, corners tt and ss, seeds 1 to 3"
    );
    assert_eq!(samples.rows, 12);
    assert_eq!(samples.candidates.len(), 1);
    let alpha = &samples.candidates[0];
    assert_eq!(alpha.name, "alpha");
    let corners: Vec<&str> = alpha
        .corners
        .iter()
        .map(|corner| corner.corner.as_str())
        .collect();
    assert_eq!(corners, ["tt", "ss"]);
    let tt = alpha.corner("tt").expect("corner tt");
    let ss = alpha.corner("ss").expect("corner ss");
    assert_eq!(tt.seeds, [1, 2, 3]);
    assert_eq!(ss.seeds, [1, 2, 3]);

    println!("check: currents come out increasing, though seed 1 at tt is written 2e-8 A first");
    for corner in [tt, ss] {
        let currents: Vec<f64> = corner
            .currents
            .iter()
            .map(|current| current.current)
            .collect();
        assert_eq!(currents, [1e-8, 2e-8]);
    }

    // The bench selects 4 fingers of 2 um by 5 um on each side, A = 40 um2
    println!("check: {SELECTED_FINGERS} selected fingers of alpha have 40 um2");
    assert_eq!(SELECTED_FINGERS, 4);
    assert_close(alpha.area_um2, 40.0, "area");

    // Errors at tt and 1e-8 A are +1, +2, +6 %, mean 3
    // Deviations -2, -1, +3 square to 14, sigma2 = 14 / 2 = 7, sigma = 2.6458
    // c = sigma2 / (2 / 40) = 140 %2 um2, worst +6 % at seed 3
    let spreads = alpha.spreads(tt);
    assert_eq!(spreads.len(), 2);
    println!("check: tt at 1e-8 A has mean +3 %, sigma 2.646 %, worst +6 % at seed 3, c 140");
    assert_eq!(spreads[0].samples, 3);
    assert_spread(&spreads[0], 1e-8, 3.0, 7f64.sqrt(), (6.0, 3), 140.0);

    // Errors at tt and 2e-8 A are -3, -1, -2 %, mean -2
    // Deviations -1, +1, 0 square to 2, sigma2 = 2 / 2 = 1, sigma = 1
    // c = 1 / (2 / 40) = 20 %2 um2, worst -3 % at seed 1
    println!("check: tt at 2e-8 A has mean -2 %, sigma 1 %, worst -3 % at seed 1, c 20");
    assert_eq!(spreads[1].samples, 3);
    assert_spread(&spreads[1], 2e-8, -2.0, 1.0, (-3.0, 1), 20.0);

    // Errors at ss and 1e-8 A are -1, +1, +3 %, mean 1
    // Deviations -2, 0, +2 square to 8, sigma2 = 8 / 2 = 4, sigma = 2
    // c = 4 / (2 / 40) = 80 %2 um2, worst +3 % at seed 3
    let spreads = alpha.spreads(ss);
    assert_eq!(spreads.len(), 2);
    println!("check: ss at 1e-8 A has mean +1 %, sigma 2 %, worst +3 % at seed 3, c 80");
    assert_spread(&spreads[0], 1e-8, 1.0, 2.0, (3.0, 3), 80.0);

    // Errors at ss and 2e-8 A are +5, +1, +3 %, mean 3
    // Deviations +2, -2, 0 square to 8, sigma2 = 4, sigma = 2, c = 80, worst +5 % at seed 1
    println!("check: ss at 2e-8 A has mean +3 %, sigma 2 %, worst +5 % at seed 1, c 80");
    assert_spread(&spreads[1], 2e-8, 3.0, 2.0, (5.0, 1), 80.0);
}

#[test]
fn mismatch_blocks_follow_the_file() {
    // Move the ss rows of samples_clean in front of the tt rows
    println!("check: samples_clean with ss written first gives the ss block first in mismatch.csv");
    let text = std::fs::read_to_string(case_path("samples_clean")).expect("samples_clean reads");
    let lines: Vec<&str> = text.lines().collect();
    let (tt, ss): (Vec<&str>, Vec<&str>) = lines[2..]
        .iter()
        .partition(|line| line.starts_with("alpha,tt,"));
    let reordered = [&lines[..2], &ss[..], &tt[..]].concat().join("\n") + "\n";
    let samples =
        Samples::parse("reordered.csv", &reordered, &load("clean")).expect("reordered loads");
    let mismatch = mismatch_csv(&samples);
    println!("{mismatch}");
    let corners: Vec<&str> = mismatch
        .lines()
        .skip(2)
        .map(|line| line.split(',').nth(1).expect("corner"))
        .collect();
    assert_eq!(corners, ["ss", "ss", "tt", "tt"]);

    println!("check: the header of mismatch.csv is the one the sizer reads");
    assert_eq!(
        MISMATCH_HEADER,
        "candidate,corner,current_a,samples,mean_error_pct,sigma_pct,worst_error_pct,worst_seed,c_pct2_um2"
    );
    assert_eq!(mismatch.lines().nth(1), Some(MISMATCH_HEADER));
}

#[test]
fn worst_sample_in_both_orders() {
    // At 1e-8 A seed 1 is +3 % and seed 2 is -4 %, at 2e-8 A seed 1 is -5 % and seed 2 is +2 %.
    // Inject 0.5 A for the tie, so that sinks of 0.75 and 0.25 A give exactly +50 % and -50 % in binary.
    for (case, tie_seed) in [("samples_worst_order_12", 1), ("samples_worst_order_21", 2)] {
        let samples = load_samples(case);
        let alpha = &samples.candidates[0];
        let tt = alpha.corner("tt").expect("corner tt");
        let spreads = alpha.spreads(tt);
        println!("check: {case} reads seeds {:?}", tt.seeds);
        assert_eq!(spreads.len(), 3);

        println!("check: {case} picks -4 % at seed 2 for 1e-8 A");
        assert_close(spreads[0].worst_pct, -4.0, "worst error");
        assert_eq!(spreads[0].worst_seed, 2);

        println!("check: {case} picks -5 % at seed 1 for 2e-8 A");
        assert_close(spreads[1].worst_pct, -5.0, "worst error");
        assert_eq!(spreads[1].worst_seed, 1);

        println!("check: {case} picks the first seed in the file, {tie_seed}, on the tie at 0.5 A");
        assert_eq!(spreads[2].worst_pct.abs(), 50.0);
        assert_eq!(spreads[2].worst_seed, tie_seed);
    }
}

#[test]
fn samples_files() {
    let out = out_folder("samples_files");
    let points = case_path("clean").display().to_string();
    let samples = case_path("samples_clean").display().to_string();
    println!("check: dubiq finger with --samples writes mismatch.csv next to ranges.csv");
    let output = dubiq(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--samples",
        &samples,
    ]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    println!("{stdout}");
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(out.join("ranges.csv").exists(), "ranges.csv is missing");

    println!("check: mismatch.csv holds the hand values");
    let mismatch = std::fs::read_to_string(out.join("mismatch.csv")).expect("mismatch.csv");
    let expected = format!(
        "# dubiq finger wrote this file from {samples}\n\
         candidate,corner,current_a,samples,mean_error_pct,sigma_pct,worst_error_pct,worst_seed,c_pct2_um2\n\
         alpha,tt,1e-8,3,3.000,2.646,6.000,3,140.0\n\
         alpha,tt,2e-8,3,-2.000,1.000,-3.000,1,20.0\n\
         alpha,ss,1e-8,3,1.000,2.000,3.000,3,80.0\n\
         alpha,ss,2e-8,3,3.000,2.000,5.000,1,80.0\n"
    );
    assert_eq!(mismatch, expected);

    println!("check: stdout holds the mismatch table with its corners and names mismatch.csv");
    assert!(stdout.contains(&format!("finger: read {samples}, rows 12, candidates 1")));
    for line in [
        "candidate  corner  current      samples  mean      sigma    worst            c",
        "alpha      tt      1.0000e-8 A  3        +3.000 %  2.646 %  +6.000 % seed 3  140.0 %2 um2",
        "alpha      tt      2.0000e-8 A  3        -2.000 %  1.000 %  -3.000 % seed 1  20.0 %2 um2",
        "alpha      ss      1.0000e-8 A  3        +1.000 %  2.000 %  +3.000 % seed 3  80.0 %2 um2",
        "alpha      ss      2.0000e-8 A  3        +3.000 %  2.000 %  +5.000 % seed 1  80.0 %2 um2",
    ] {
        assert!(stdout.contains(line), "stdout lacks `{line}`");
    }
    assert!(stdout.contains("mismatch.csv"));
}

#[test]
fn no_samples_writes_no_mismatch() {
    println!("check: dubiq finger without --samples writes no mismatch.csv");
    let out = out_folder("no_samples_writes_no_mismatch");
    let points = case_path("clean").display().to_string();
    let output = dubiq(&[&points, "--out", &out.display().to_string()]);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(out.join("ranges.csv").exists(), "ranges.csv is missing");
    assert!(
        !out.join("mismatch.csv").exists(),
        "mismatch.csv was written"
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(!stdout.contains("sigma"), "stdout holds a mismatch table");
    assert!(
        !stdout.contains("mismatch.csv"),
        "stdout names mismatch.csv"
    );
}

#[test]
fn samples_refusals_name_the_line() {
    // Case, line and a piece of the reason
    let cases = [
        ("samples_empty", 1, "the file is empty"),
        ("samples_no_comment", 1, "generator comment"),
        ("samples_wrong_header", 2, "wrong header"),
        ("samples_header_only", 3, "no rows"),
        ("samples_no_corner", 2, "wrong header"),
        ("samples_field_count", 5, "4 fields, expected 5"),
        ("samples_field_empty", 4, "sink_a is empty"),
        (
            "samples_number_garbled",
            6,
            "sink_a `1.9Note: Starting dynamic gmin stepping` is not a number",
        ),
        (
            "samples_number_infinite",
            5,
            "sink_a `inf` is not a finite number",
        ),
        (
            "samples_number_nan",
            3,
            "current_a `NaN` is not a finite number",
        ),
        (
            "samples_seed_fraction",
            5,
            "seed `1.5` must be a whole number of at least 1",
        ),
        ("samples_seed_zero", 3, "seed `0` must be a whole number"),
        (
            "samples_seed_negative",
            5,
            "seed `-2` must be a whole number",
        ),
        ("samples_current_zero", 4, "current_a `0` must be above 0"),
        (
            "samples_current_negative",
            6,
            "current_a `-1e-08` must be above 0",
        ),
        ("samples_duplicate", 5, "duplicate of line 4"),
        ("samples_candidate_unknown", 7, "candidate gamma is not in"),
        (
            "samples_currents_extra",
            7,
            "samples 3e-8 A at seed 2 but not at seed 1",
        ),
        (
            "samples_currents_missing",
            5,
            "at corner tt and seed 2 lacks 2e-8 A, which seed 1 samples on line 4",
        ),
        (
            "samples_one_seed",
            7,
            "candidate beta has 1 seed at corner tt",
        ),
        (
            "samples_corner_unknown",
            7,
            "corner ff_cold is not a corner of",
        ),
        ("samples_corner_unknown", 7, "clean.csv, which has tt, ss"),
        (
            "samples_corner_one_seed",
            7,
            "candidate alpha has 1 seed at corner ss",
        ),
        (
            "samples_corner_currents_missing",
            9,
            "candidate alpha at corner ss and seed 2 lacks 2e-8 A, which seed 1 samples on line 8",
        ),
        ("samples_last_line_cut", 8, "the last line has no newline"),
    ];
    assert_refusals(&cases, samples_refusal);
}

#[test]
fn last_line_needs_its_newline() {
    // Both cut numbers still read as numbers, so only the missing newline tells
    let study = load("clean");
    for (case, line) in [("last_line_cut", 24), ("samples_last_line_cut", 8)] {
        println!("check: {case} is refused at its line {line}, and read once its newline is back");
        let path = case_path(case);
        let text = std::fs::read_to_string(&path).expect("case reads");
        let file = path.display().to_string();
        let (refused, read) = if case.starts_with("samples_") {
            (
                Samples::parse(&file, &text, &study).map(|_| ()),
                Samples::parse(&file, &(text.clone() + "\n"), &study).map(|samples| samples.rows),
            )
        } else {
            (
                Study::parse(&file, &text).map(|_| ()),
                Study::parse(&file, &(text.clone() + "\n")).map(|study| study.rows),
            )
        };
        let error = refused.expect_err("refused without its newline");
        println!("  dubiq: {error}");
        assert!(error
            .to_string()
            .starts_with(&format!("{file} line {line}: the last line has no newline")));
        let rows = read.unwrap_or_else(|error| panic!("{case} with its newline: {error}"));
        assert_eq!(rows, line - 2);
    }
}

#[test]
fn failed_set_keeps_the_earlier_files() {
    // Put earlier files in place and a folder where mismatch.csv goes, the last file of the set
    let out = out_folder("failed_set_keeps_the_earlier_files");
    std::fs::create_dir_all(out.join("mismatch.csv")).expect("folder in the place of mismatch.csv");
    std::fs::write(out.join("mismatch.csv").join("notes.txt"), "notes\n").expect("notes");
    std::fs::write(out.join("ranges.csv"), "# earlier ranges\n").expect("earlier ranges");
    std::fs::write(out.join("floors.csv"), "# earlier floors\n").expect("earlier floors");
    let points = case_path("clean").display().to_string();
    let samples = case_path("samples_clean").display().to_string();
    let arguments = [
        points.as_str(),
        "--out",
        &out.display().to_string(),
        "--chosen",
        "alpha",
        "--samples",
        &samples,
    ];

    println!("check: dubiq finger fails on the folder in the place of mismatch.csv and names it");
    let output = dubiq(&arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains(&format!(
        "cannot write {}",
        out.join("mismatch.csv").display()
    )));

    println!("check: ranges.csv and floors.csv hold the earlier text, alpha.csv is not written");
    let read = |name: &str| std::fs::read_to_string(out.join(name)).expect(name);
    assert_eq!(read("ranges.csv"), "# earlier ranges\n");
    assert_eq!(read("floors.csv"), "# earlier floors\n");
    assert!(!out.join("alpha.csv").exists(), "alpha.csv was written");
    assert_eq!(read("mismatch.csv/notes.txt"), "notes\n");

    println!("check: no staging folder is left beside the output folder");
    let parent = out.parent().expect("a parent folder");
    let prefix = format!(
        ".{}.writing.",
        out.file_name().expect("a name").to_string_lossy()
    );
    let left: Vec<String> = std::fs::read_dir(parent)
        .expect("parent folder reads")
        .map(|entry| {
            entry
                .expect("entry")
                .file_name()
                .to_string_lossy()
                .into_owned()
        })
        .filter(|name| name.starts_with(&prefix))
        .collect();
    assert!(left.is_empty(), "left {left:?}");

    println!("check: with the folder gone the set replaces the earlier files");
    std::fs::remove_dir_all(out.join("mismatch.csv")).expect("folder removed");
    let output = dubiq(&arguments);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(read("ranges.csv").starts_with("# dubiq finger wrote this file from "));
    assert!(read("floors.csv").starts_with("# dubiq finger wrote this file from "));
    assert!(read("alpha.csv").starts_with("# dubiq finger wrote this table from "));
    assert!(read("mismatch.csv").starts_with("# dubiq finger wrote this file from "));
}

#[test]
fn refused_samples_write_nothing() {
    println!("check: dubiq finger with a refused samples file exits non-zero and writes no folder");
    let out = out_folder("refused_samples_write_nothing");
    let points = case_path("clean").display().to_string();
    let samples = case_path("samples_candidate_unknown").display().to_string();
    let output = dubiq(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--samples",
        &samples,
    ]);
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains("samples_candidate_unknown.csv line 7"));
    assert!(!out.join("ranges.csv").exists(), "ranges.csv was written");
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn every_state_must_pass() {
    // At 5e-8 A, tt A/A errs -5.5 % and ss A/AB +6 %, every other point is within 1 %.
    // Runs of passing points: 1e-8 to 2e-8 (two points) and 1e-7 (one point).
    for case in ["states_in_order", "states_reversed"] {
        println!(
            "check: {case} has the range 1e-8 to 2e-8 A, cut by a point that fails in one state"
        );
        let study = load(case);
        let candidate = &study.candidates[0];
        assert_eq!(
            candidate.sweeps.len(),
            4,
            "{case}: two corners by two states"
        );
        let range = candidate.range(5.0);
        assert_range(range.as_ref(), 1e-8, 2e-8, 2.0);

        println!("check: {case} names ss A/AB at +6 % over tt A/A at -5.5 % above the range");
        let above = range.as_ref().and_then(|range| range.above.clone());
        assert_edge(above.as_ref(), 5e-8, "ss", 6.0, 580.0, -10.0);
        assert_eq!(above.expect("an edge").state, "A/AB");
    }
}

/// Load an edge points case of alpha against the clean points case
fn load_edges(case: &str) -> Edges {
    Edges::load(&case_path(case), &load("clean"), "alpha")
        .unwrap_or_else(|error| panic!("{case} loads: {error:#}"))
}

/// Load an edge points case of alpha against the clean points case and return its refusal
fn edges_refusal(case: &str) -> PointsError {
    let error = Edges::load(&case_path(case), &load("clean"), "alpha")
        .expect_err(&format!("{case} must be refused"));
    error
        .downcast::<PointsError>()
        .unwrap_or_else(|error| panic!("{case} refused without a line: {error:#}"))
}

/// Load a samples case against the clean points case and the clean edge points of alpha
fn samples_with_edges(case: &str) -> Result<Samples, PointsError> {
    let edges = load_edges("edges_clean");
    Samples::load_with_edges(&case_path(case), &load("clean"), Some(&edges)).map_err(|error| {
        error
            .downcast::<PointsError>()
            .unwrap_or_else(|error| panic!("{case} refused without a line: {error:#}"))
    })
}

/// Run dubiq finger and fail with its stderr unless it succeeds
fn dubiq_succeeds(arguments: &[&str]) -> String {
    let output = dubiq(arguments);
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    println!("{stdout}");
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    stdout
}

#[test]
fn clean_edges_follow_the_corners_in_the_table() {
    let edges = load_edges("edges_clean");
    println!("check: edges_clean reads 14 rows of alpha at band edges tt_lower and ss_upper");
    assert_eq!(edges.rows, 14);
    assert_eq!(edges.corners, ["tt_lower", "ss_upper"]);
    assert_eq!(edges.candidate.name, "alpha");

    println!("check: --edges puts the band-edge rows after the rows of tt and ss in alpha.csv");
    let out = out_folder("clean_edges_follow_the_corners_in_the_table");
    let points = case_path("clean").display().to_string();
    let edge_points = case_path("edges_clean").display().to_string();
    let stdout = dubiq_succeeds(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--chosen",
        "alpha",
        "--edges",
        &edge_points,
    ]);
    assert!(stdout.contains(&format!(
        "finger: read {edge_points}, rows 14, candidate alpha, band edges 2"
    )));
    let table = std::fs::read_to_string(out.join("alpha.csv")).expect("alpha.csv");
    let expected = format!(
        "# dubiq finger wrote this table from {points} and {edge_points}, candidate alpha\n\
         corner,state,vdd_v,current_a,sink_a,injct_v\n\
         tt,A/A,1.2,1e-8,1.06e-8,0.3\n\
         tt,A/A,1.2,2e-8,2.08e-8,0.4\n\
         tt,A/A,1.2,5e-8,5.05e-8,0.5\n\
         tt,A/A,1.2,1e-7,9.8e-8,0.6\n\
         tt,A/A,1.2,2e-7,1.94e-7,0.7\n\
         ss,A/A,1.08,1e-8,1.07e-8,0.28\n\
         ss,A/A,1.08,2e-8,2.06e-8,0.38\n\
         ss,A/A,1.08,5e-8,5.1e-8,0.48\n\
         ss,A/A,1.08,1e-7,1.04e-7,0.78\n\
         ss,A/A,1.08,2e-7,2.02e-7,1\n\
         tt_lower,A/A,1.2,1e-8,1.06e-8,0.3\n\
         tt_lower,A/A,1.2,2e-8,2.08e-8,0.4\n\
         tt_lower,A/A,1.2,5e-8,5.05e-8,0.5\n\
         tt_lower,A/A,1.2,1e-7,9.8e-8,0.6\n\
         tt_lower,A/A,1.2,2e-7,1.94e-7,0.7\n\
         ss_upper,A/A,1.08,1e-8,1.0807e-8,0.28\n\
         ss_upper,A/A,1.08,2e-8,2.0806e-8,0.38\n\
         ss_upper,A/A,1.08,5e-8,5.151e-8,0.48\n\
         ss_upper,A/A,1.08,1e-7,1.0504e-7,0.78\n\
         ss_upper,A/A,1.08,2e-7,2.0402e-7,1\n"
    );
    assert_eq!(table, expected);

    // ss_upper errs +5.04 % at 1e-7 A and tt_lower has the greatest A/A floor, so a leak would show
    println!("check: ranges.csv and floors.csv are the same with and without --edges");
    let plain = out_folder("clean_edges_without_edges");
    dubiq_succeeds(&[
        &points,
        "--out",
        &plain.display().to_string(),
        "--chosen",
        "alpha",
    ]);
    for name in ["ranges.csv", "floors.csv"] {
        let with = std::fs::read_to_string(out.join(name)).expect(name);
        let without = std::fs::read_to_string(plain.join(name)).expect(name);
        assert_eq!(with, without, "{name}");
    }
    let floors = std::fs::read_to_string(out.join("floors.csv")).expect("floors.csv");
    assert!(floors.contains("alpha,A/A,2e-10,ss\n"), "{floors}");
}

#[test]
fn edge_refusals_name_the_line() {
    // Case, line and a piece of the reason
    let cases = [
        (
            "edges_candidate_other",
            10,
            "candidate beta is not the chosen candidate alpha",
        ),
        (
            "edges_candidate_width",
            3,
            "candidate alpha has width_um 2.5, but 2 in",
        ),
        ("edges_corner_repeated", 10, "corner ss is a corner of"),
        (
            "edges_currents_other",
            9,
            "candidate alpha sweeps 5e-7 A, which",
        ),
    ];
    assert_refusals(&cases, edges_refusal);

    println!("check: the refusals name the clean points file");
    for case in ["edges_candidate_width", "edges_corner_repeated"] {
        let error = edges_refusal(case);
        assert!(
            error.message.contains("clean.csv"),
            "{case}: {}",
            error.message
        );
    }
}

#[test]
fn refused_edges_write_nothing() {
    println!("check: dubiq finger with an edge file of another candidate exits non-zero and writes no folder");
    let out = out_folder("refused_edges_write_nothing");
    let points = case_path("clean").display().to_string();
    let edge_points = case_path("edges_candidate_other").display().to_string();
    let output = dubiq(&[
        &points,
        "--out",
        &out.display().to_string(),
        "--chosen",
        "alpha",
        "--edges",
        &edge_points,
    ]);
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains("edges_candidate_other.csv line 10"));
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn samples_at_a_band_edge_need_the_edges() {
    println!("check: samples_edge with --edges reads alpha at tt and tt_lower");
    let samples = samples_with_edges("samples_edge").expect("samples_edge loads with the edges");
    let alpha = &samples.candidates[0];
    let corners: Vec<&str> = alpha
        .corners
        .iter()
        .map(|corner| corner.corner.as_str())
        .collect();
    assert_eq!(corners, ["tt", "tt_lower"]);

    // Errors at tt_lower and 1e-8 A are 1.01 times 1.01, 1.02, 1.06, so +2.01, +3.02, +7.06 %, mean 4.03
    let spreads = alpha.spreads(alpha.corner("tt_lower").expect("corner tt_lower"));
    println!("check: tt_lower at 1e-8 A has mean +4.03 % and worst +7.06 % at seed 3");
    assert_close(spreads[0].mean_pct, 4.03, "mean");
    assert_close(spreads[0].worst_pct, 7.06, "worst error");
    assert_eq!(spreads[0].worst_seed, 3);

    println!("check: samples_edge without --edges is refused at line 9, the first tt_lower row");
    assert_refusals(
        &[("samples_edge", 9, "corner tt_lower is not a corner of")],
        samples_refusal,
    );

    println!("check: with --edges a corner of neither file is still refused, naming both");
    let error = samples_with_edges("samples_corner_unknown").expect_err("ff_cold is refused");
    println!("  dubiq: {error}");
    assert_eq!(error.line, 7);
    assert!(error.message.contains("corner ff_cold is not a corner of"));
    assert!(error
        .message
        .contains("edges_clean.csv, which has tt_lower, ss_upper"));

    println!("check: beta sampled at tt_lower, where only alpha ran, is refused at line 9");
    let error = samples_with_edges("samples_edge_candidate").expect_err("beta is refused");
    println!("  dubiq: {error}");
    assert_eq!(error.line, 9);
    assert!(error
        .message
        .contains("candidate beta did not run at band edge tt_lower"));

    println!("check: dubiq finger writes the tt_lower block after the tt block of mismatch.csv");
    let out = out_folder("samples_at_a_band_edge_need_the_edges");
    dubiq_succeeds(&[
        &case_path("clean").display().to_string(),
        "--out",
        &out.display().to_string(),
        "--chosen",
        "alpha",
        "--edges",
        &case_path("edges_clean").display().to_string(),
        "--samples",
        &case_path("samples_edge").display().to_string(),
    ]);
    let mismatch = std::fs::read_to_string(out.join("mismatch.csv")).expect("mismatch.csv");
    let corners: Vec<&str> = mismatch
        .lines()
        .skip(2)
        .map(|line| line.split(',').nth(1).expect("corner"))
        .collect();
    assert_eq!(corners, ["tt", "tt", "tt_lower", "tt_lower"]);
}

#[test]
fn edges_need_chosen() {
    println!(
        "check: dubiq finger with --edges and no --chosen exits non-zero and writes no folder"
    );
    let out = out_folder("edges_need_chosen");
    let output = dubiq(&[
        &case_path("clean").display().to_string(),
        "--out",
        &out.display().to_string(),
        "--edges",
        &case_path("edges_clean").display().to_string(),
    ]);
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success());
    assert!(message.contains("--chosen"), "{message}");
    assert!(!out.exists(), "{} was written", out.display());
}
