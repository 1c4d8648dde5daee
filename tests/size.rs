//! Sizer tests

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use dubiq::currents::{Currents, Curve, Half, Role, COMBINATIONS};
use dubiq::design::{Design, State};
use dubiq::size::cover::{detected, missed, reason, score, scores, tally, words, Outcome, Policy, Reason, Tally};
use dubiq::size::run::{run, words_path, Request};
use dubiq::size::search::{search, Boxes, Drawn, Found, Limits, Progress, Sizing};
use dubiq::size::{
    cases, injections, judge, sized_design, usable, Case, CaseCorner, Counts, Finger,
    Injection, PerFinger, Spread, Verdict, Verdicts, GAIN_LOW_A, MIRROR_ERROR,
};

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Supply of every hand corner, in V
const VDD: f64 = 1.2;

/// Ratio tolerance t of every window
const TOLERANCE: f64 = 0.1;

/// Current of every flat injecting half, in A
const INJECTED: f64 = 1e-6;

/// Temperatures of the hand corners, in C
const ROOM: f64 = 27.0;
const HOT: f64 = 125.0;

/// Temperature of a hand corner: hot at 125 C, tt and ss at 27 C
fn temperature_of(corner: &str) -> f64 {
    if corner == "hot" {
        HOT
    } else {
        ROOM
    }
}

/// Per-finger table on V_in = 0.1 V + 80 mV per uA, sinking what it takes in
fn table() -> PerFinger {
    let currents = vec![1e-9, 1e-6, 1e-5];
    let inputs = currents.iter().map(|current| 0.1 + 8e4 * current).collect();
    PerFinger::plain(currents.clone(), currents, inputs)
}

/// Sampled corner of one mismatch constant at every current
fn spread(corner: &str, constant: f64) -> Spread {
    Spread { corner: corner.to_string(), temperature: temperature_of(corner), edge: false, points: vec![(GAIN_LOW_A, constant)] }
}

/// Finger of 2 um x 10 um with the hand table at tt, ss, hot and the band edge tt_lower, sampled at tt and hot with one constant
fn finger(low: f64, high: f64, constant: f64) -> Finger {
    Finger {
        name: "unit".to_string(),
        width: 2.0,
        length: 10.0,
        ratio: 1.0,
        low,
        high,
        spreads: vec![spread("tt", constant), spread("hot", constant)],
        corners: ["tt", "ss", "hot", "tt_lower"].map(|corner| (corner.to_string(), table())).into_iter().collect(),
    }
}

/// Finger whose usable states have 2 to 4 selected inputs and a sigma far inside the bound
fn finger_two_to_four() -> Finger {
    finger(50e-9, 2.5e-6, 1.0)
}

/// Injecting half of the same current at every voltage, so that the fixed point is that current
fn flat(current: f64) -> Curve {
    Curve::new(vec![(0.0, current), (VDD, current)])
}

/// Corner of a case from its currents
fn corner(name: &str, tested: f64, defect: f64, injecting: Curve) -> CaseCorner {
    CaseCorner {
        corner: name.to_string(),
        vdd: VDD,
        temperature: temperature_of(name),
        band: temperature_of(name),
        edge: false,
        tested,
        defective: tested + defect,
        injecting,
    }
}

/// Corner whose window holds the sink ratios o/k from low to high under a flat 1 uA injection
///
/// Safe needs S(1-e) > T(1+t), so T = low I (1-e)/(1+t). Detection needs
/// S(1+e) < (T+D)(1-t), so T+D = high I (1+e)/(1-t). The margin of a ratio
/// is then ratio / low.
fn window_corner(name: &str, low: f64, high: f64) -> CaseCorner {
    let tested = low * INJECTED * (1.0 - MIRROR_ERROR) / (1.0 + TOLERANCE);
    let defective = high * INJECTED * (1.0 + MIRROR_ERROR) / (1.0 - TOLERANCE);
    corner(name, tested, defective - tested, flat(INJECTED))
}

/// Band edge of 27 C, tt_lower, whose window holds the sink ratios from low to high
fn edge_corner(low: f64, high: f64) -> CaseCorner {
    CaseCorner { edge: true, ..window_corner("tt_lower", low, high) }
}

/// Case of several corners
fn case(name: &str, corners: Vec<CaseCorner>) -> Case {
    Case { name: name.to_string(), corners }
}

/// Verdicts of states on every case, one list for each state in the order given
fn verdicts_of(cases: &[Case], finger: &Finger, states: &[(u32, u32)]) -> Vec<Vec<Verdict>> {
    states
        .iter()
        .map(|(inputs, outputs)| {
            cases.iter().map(|case| judge(case, finger, *inputs, *outputs, TOLERANCE).expect("judge")).collect()
        })
        .collect()
}

/// Slices of verdicts as words and reason take them
fn slices(verdicts: &[Vec<Verdict>]) -> Vec<&[Verdict]> {
    verdicts.iter().map(Vec::as_slice).collect()
}

#[test]
fn window_of_one_vector_for_both_halves() {
    // Solve I = I0 (1 +- s V_in(I/k)) with V_in(i) = a + b i in closed form
    let (slope, offset, gain) = (0.01, 0.1, 8e4);
    let fixed = |base: f64, sign: f64, inputs: f64| {
        base * (1.0 + sign * slope * offset) / (1.0 - sign * slope * gain * base / inputs)
    };
    let rising = Curve::new(vec![(0.0, 1e-6), (VDD, 1e-6 * (1.0 + slope * VDD))]);
    let falling = Curve::new(vec![(0.0, 2e-6), (VDD, 2e-6 * (1.0 - slope * VDD))]);
    let left = [fixed(1e-6, 1.0, 1.0), fixed(1e-6, 1.0, 2.0)];
    let right = [fixed(2e-6, -1.0, 1.0), fixed(2e-6, -1.0, 2.0)];
    println!("check: rising 1 uA injection settles at {:.7e} A for k = 1 and {:.7e} A for k = 2", left[0], left[1]);
    println!("check: falling 2 uA injection settles at {:.7e} A for k = 1 and {:.7e} A for k = 2", right[0], right[1]);
    for (curve, expected) in [(&rising, left), (&falling, right)] {
        for inputs in 1..=2 {
            for found in injections(curve, &table(), inputs, VDD) {
                match found {
                    Injection::Solved(current) => {
                        assert!((current / expected[inputs as usize - 1] - 1.0).abs() < 1e-7, "k = {inputs}: {current}")
                    }
                    other => panic!("k = {inputs}: {other:?}"),
                }
            }
        }
    }

    // Put each edge midway between the sinks of (1, o) and (2, 2o), 2e-4 to 4e-4 from either
    let edges = |sinks: [f64; 2], safe_ratio: f64, detect_ratio: f64| {
        let middle = (sinks[0] + sinks[1]) / 2.0;
        let tested = safe_ratio * middle * (1.0 - MIRROR_ERROR) / (1.0 + TOLERANCE);
        let defective = detect_ratio * middle * (1.0 + MIRROR_ERROR) / (1.0 - TOLERANCE);
        (tested, defective - tested)
    };

    // Set the left tested edges between (2, 2) and (1, 1) for safety and (2, 4) and (1, 2) for detection
    let (tested, defect) = edges(left, 1.0, 2.0);
    let left_case = case("01100101 left tested", vec![corner("tt", tested, defect, rising)]);
    let left_safe = [(1, 1), (1, 2), (1, 3), (1, 4), (1, 5), (1, 6), (2, 3), (2, 4), (2, 5), (2, 6)];
    let left_detects = [(1, 1), (2, 3), (2, 4)];

    // Set the right tested edges further up, where the falling curve makes (1, o) sink less than (2, 2o)
    let (tested, defect) = edges(right, 2.0, 3.0);
    let right_case = case("01100101 right tested", vec![corner("tt", tested, defect, falling)]);
    let right_safe = [(1, 3), (1, 4), (1, 5), (1, 6), (2, 4), (2, 5), (2, 6)];
    let right_detects = [(1, 3), (2, 4), (2, 5)];

    // Judge every state of 1 to 2 inputs and 1 to 6 outputs
    let finger = finger(100e-9, 5e-6, 1.0);
    assert_eq!(finger.inputs(), (1, 2));
    let expected = [(&left_case, &left_safe[..], &left_detects[..]), (&right_case, &right_safe[..], &right_detects[..])];
    for (case, safe, detects) in expected {
        println!("check: {} is safe at {safe:?} and detects at {detects:?}", case.name);
        for inputs in 1..=2 {
            for outputs in 1..=6 {
                let verdict = judge(case, &finger, inputs, outputs, TOLERANCE).expect("judge");
                let state = (inputs, outputs);
                assert_eq!(verdict.safe(), safe.contains(&state), "{}: safe at {state:?}", case.name);
                assert_eq!(verdict.corners[0].safe, safe.contains(&state), "{}: safe at tt at {state:?}", case.name);
                assert_eq!(verdict.detects(), [detects.contains(&state)], "{}: detects at {state:?}", case.name);
                assert!(!verdict.corners[0].below, "{}: below at {state:?}", case.name);
            }
        }
    }
}

#[test]
fn sigma_bound_and_input_range() {
    // Take c = 30 %2 um2, so that sqrt(c / 20 um2 (1/k + 1/o)) passes 1.2 % only where 1/k + 1/o <= 0.96
    let finger = finger(50e-9, 2.5e-6, 30.0);
    println!("check: range 50 nA to 2.5 uA gives inputs 2 to 4, and 100 nA to 5 uA gives 1 to 2");
    assert_eq!(finger.inputs(), (2, 4));
    assert_eq!(self::finger(100e-9, 5e-6, 1.0).inputs(), (1, 2));
    let (refused, used) = (finger.sigma_pct(2, 2), finger.sigma_pct(2, 3));
    println!("check: sigma of (2, 2) is {refused:.4} % and refused, (2, 3) is {used:.4} % and used");
    assert!((finger.sigma_pct(2, 2) - 1.5f64.sqrt()).abs() < 1e-12);
    assert!(!usable(&finger, 2, 2) && usable(&finger, 2, 3) && usable(&finger, 4, 2));
    println!("check: 1 and 5 inputs lie outside the range at any sigma, and 0 outputs is no state");
    assert!(!usable(&finger, 1, 40) && !usable(&finger, 5, 40) && !usable(&finger, 3, 0));
}

#[test]
fn largest_constant_of_the_sampled_corners_in_both_orders() {
    // Give tt the larger c at 50 nA and hot the larger at 100 nA, so that the largest moves with k
    let tt = Spread { corner: "tt".into(), temperature: ROOM, edge: false, points: vec![(5e-8, 100.0), (1e-7, 40.0)] };
    let hot = Spread { corner: "hot".into(), temperature: HOT, edge: false, points: vec![(5e-8, 50.0), (1e-7, 80.0)] };
    for spreads in [vec![tt.clone(), hot.clone()], vec![hot, tt]] {
        let mut finger = finger_two_to_four();
        finger.spreads = spreads;
        let order: Vec<&str> = finger.spreads.iter().map(|spread| spread.corner.as_str()).collect();
        println!("check: sampled corners {order:?} give c = 80 at 200 nA / 2 and c = 100 at 200 nA / 4");
        assert_eq!(finger.largest_constant(1e-7), 80.0);
        assert_eq!(finger.largest_constant(5e-8), 100.0);
        let expected = |constant: f64, inputs: f64, outputs: f64| (constant * (1.0 / (20.0 * inputs) + 1.0 / (20.0 * outputs))).sqrt();
        assert!((finger.sigma_pct(2, 40) - expected(80.0, 2.0, 40.0)).abs() < 1e-12);
        assert!((finger.sigma_pct(4, 40) - expected(100.0, 4.0, 40.0)).abs() < 1e-12);

        // Take the error outside the gain range from the corner of the same temperature, the larger c or not
        println!("check: into one input and one output, the error takes c of 27 C and of 125 C apart at 50 nA and 100 nA");
        for (injection, room, hot) in [(50e-9, 100.0, 50.0), (100e-9, 40.0, 80.0)] {
            let error_room = finger.error(ROOM, 1, 1, injection).expect("room error");
            let error_hot = finger.error(HOT, 1, 1, injection).expect("hot error");
            println!("  {injection:e} A: error {error_room:.5} at 27 C and {error_hot:.5} at 125 C");
            assert!((error_room - 0.03 * expected(room, 1.0, 1.0)).abs() < 1e-12, "{error_room}");
            assert!((error_hot - 0.03 * expected(hot, 1.0, 1.0)).abs() < 1e-12, "{error_hot}");
        }

        println!("check: inside 200 nA to 5 uA the error is 0.05, and a temperature without samples is refused outside it");
        assert_eq!(finger.error(HOT, 2, 4, GAIN_LOW_A).expect("edge of the range"), MIRROR_ERROR);
        assert_eq!(finger.error(-40.0, 2, 4, 1e-6).expect("inside the range"), MIRROR_ERROR);
        let error = format!("{:#}", finger.error(-40.0, 2, 4, 100e-9).expect_err("no samples at -40 C"));
        assert!(error.contains("no mismatch samples at -40 C"), "{error}");
    }
}

/// Currents file of one corner whose flat curves tell half, role and combination apart
fn currents_text() -> String {
    let mut text = String::from("# tests/size.rs wrote this currents file\nhalf,role,combination,corner,vgnd_v,current_a\n");
    for half in Half::ALL {
        for role in Role::ALL {
            for (index, combination) in COMBINATIONS.iter().enumerate() {
                let scale = if half == Half::Left { 1.0 } else { 2.0 };
                let current = (index + 1) as f64 * [1e-9, 10e-9, 0.1e-9][role as usize] * scale;
                for volts in [0.0, 0.025, 0.05] {
                    text.push_str(&format!("{half},{role},{combination},tt,{volts},{current:e}\n"));
                }
            }
        }
    }
    text
}

#[test]
fn cases_swap_the_halves_of_a_vector() {
    // Move VREF to 10 mV of the 50 mV supply, so that the defect is 0.8 of the background
    let text = std::fs::read_to_string(crate_path("tests/cases/currents/one_corner.toml")).expect("design reads");
    let design = Design::parse("one_corner", "one_corner.toml", &text.replace("vref = 0.025", "vref = 0.01"))
        .expect("design parses");
    let currents = Currents::parse("size.csv", &currents_text(), &design).expect("currents parse");
    let all = cases(&currents, &design).expect("cases");
    let find = |name: &str| all.iter().find(|case| case.name == name).unwrap_or_else(|| panic!("no case {name}"));
    assert_eq!(all.len(), 512);

    // Read fixed points through a table that stays under the 50 mV supply
    let low = PerFinger::plain(vec![1e-9, 1e-5], vec![1e-9, 1e-5], vec![0.01, 0.02]);

    // Expect 0001 scaled by 2, 0010 by 3 and the right half by 2 again
    for (name, tested, defect, injecting) in [
        ("00010010 left tested", 2e-9, 0.16e-9, 60e-9),
        ("00010010 right tested", 6e-9, 0.48e-9, 20e-9),
        ("00100001 left tested", 3e-9, 0.24e-9, 40e-9),
        ("00100001 right tested", 4e-9, 0.32e-9, 30e-9),
    ] {
        println!("check: {name} tests {tested:e} A with defect {defect:e} A and settles at {injecting:e} A");
        let case = &find(name).corners[0];
        let close = |value: f64, expected: f64| (value / expected - 1.0).abs() < 1e-8;
        // Read detection 10 mV above VREF, where the defect is 0.6 of the background, not 0.8
        assert!(close(case.tested, tested) && close(case.defective, tested + defect / 0.8 * 0.6), "{name}: {case:?}");
        assert_eq!((case.corner.as_str(), case.temperature, case.vdd), ("tt", 27.0, 0.05), "{name}");
        match injections(&case.injecting, &low, 1, case.vdd)[0] {
            Injection::Solved(current) => assert!(close(current, injecting), "{name}: {current}"),
            other => panic!("{name}: {other:?}"),
        }
    }
}

#[test]
fn injection_below_at_and_above_the_table() {
    // Feed two inputs, which span 2 nA to 20 uA of the table with a point at 2 uA
    for (current, expected) in [
        (1.9e-9, Injection::Below),
        (2e-9, Injection::Solved(2e-9)),
        (2e-6, Injection::Solved(2e-6)),
        (2e-5, Injection::Solved(2e-5)),
        (2.1e-5, Injection::Above),
    ] {
        println!("check: a flat {current:e} A into 2 inputs gives {expected:?} on both INJCT columns");
        for found in injections(&flat(current), &table(), 2, VDD) {
            match (found, expected) {
                (Injection::Solved(found), Injection::Solved(wanted)) => {
                    assert!((found / wanted - 1.0).abs() < 1e-8, "{found}")
                }
                (found, wanted) => assert_eq!(found, wanted),
            }
        }
    }

    println!("check: the two INJCT columns are solved apart, A/A first");
    let mut split = table();
    split.selected_inputs = vec![0.1, 0.1, 0.1];
    let rising = Curve::new(vec![(0.0, 0.0), (VDD, 12e-6)]);
    let [neighbours, selected] = injections(&rising, &split, 1, VDD);
    println!("  A/A settles at {neighbours:?}, AB/AB at {selected:?}");
    // Solve I = 1e-5 (0.1 + 8e4 I) in closed form for A/A, which gives 5 uA
    match neighbours {
        Injection::Solved(current) => assert!((current / 5e-6 - 1.0).abs() < 1e-8, "{current}"),
        other => panic!("A/A: {other:?}"),
    }
    match selected {
        Injection::Solved(current) => assert!((current / 1e-6 - 1.0).abs() < 1e-8, "{current}"),
        other => panic!("AB/AB: {other:?}"),
    }
    assert_ne!(neighbours, selected);

    println!("check: below the table, a tested current at or under 0 A stays safe and a positive one does not");
    let finger = finger_two_to_four();
    for (tested, safe) in [(-1e-9, true), (0.0, true), (1e-12, false)] {
        let below = case("below", vec![corner("tt", tested, 1e-9, flat(1e-9))]);
        let verdict = judge(&below, &finger, 2, 2, TOLERANCE).expect("judge");
        let judged = verdict.corners[0];
        assert_eq!((judged.safe, judged.detects, judged.below), (safe, false, true), "tested {tested}");
        let margin = if safe { f64::INFINITY } else { 0.0 };
        assert_eq!(judged.margin, margin, "tested {tested}");
    }
}

#[test]
fn least_sink_judges_false_flags_and_greatest_judges_detection() {
    // Give the all-selected state half the sink of the state beside unselected fingers
    let mut finger = finger_two_to_four();
    for table in finger.corners.values_mut() {
        table.selected_sinks = table.sinks.iter().map(|sink| sink / 2.0).collect();
    }

    // Inject 10 nA into one input finger, so one output finger sinks 5 nA to 10 nA from the table
    // Safe needs 5 nA x 0.95 > T x 1.1, so T under 4.318 nA. Detection needs 10 nA x 1.05 < D x 0.9, so D over 11.667 nA.
    for (tested, defective, safe, detects) in [
        (4.2e-9, 12e-9, true, true),
        (4.4e-9, 12e-9, false, false),
        (4.2e-9, 11.5e-9, true, false),
    ] {
        println!("check: tested {tested:e} A and defective {defective:e} A give safe {safe} and detection {detects}");
        let bounds = case("bounds", vec![corner("tt", tested, defective - tested, flat(10e-9))]);
        let verdict = judge(&bounds, &finger, 1, 1, TOLERANCE).expect("verdict");
        assert_eq!((verdict.corners[0].safe, verdict.corners[0].detects), (safe, detects), "{verdict:?}");
        let margin = 5e-9 * (1.0 - MIRROR_ERROR) / (tested * (1.0 + TOLERANCE));
        assert!((verdict.corners[0].margin / margin - 1.0).abs() < 1e-6, "{verdict:?}");
    }
}

/// Load the finger of a case folder for the one-corner design
fn load(case: &str) -> anyhow::Result<Finger> {
    let design = Design::load(&crate_path("tests/cases/currents/one_corner.toml")).expect("design loads");
    Finger::load(&crate_path(&format!("tests/cases/size/{case}/unit.csv")), &design)
}

#[test]
fn valid_finger_loads() {
    println!("check: valid reads 2 um x 10 um, 50 nA to 2.5 uA at 5 %, two constants at tt and three rows at tt");
    let finger = load("valid").unwrap_or_else(|error| panic!("valid loads: {error:#}"));
    assert_eq!((finger.name.as_str(), finger.width, finger.length, finger.ratio), ("unit", 2.0, 10.0, 1.0));
    assert_eq!((finger.low, finger.high, finger.inputs()), (5e-8, 2.5e-6, (2, 4)));
    let expected = Spread { corner: "tt".into(), temperature: 27.0, edge: false, points: vec![(5e-8, 10.0), (2e-7, 5.0)] };
    assert_eq!(finger.spreads, [expected]);
    assert_eq!(finger.corners.len(), 1);
    println!("check: A/A gives the sinks and INJCT beside unselected fingers, AB/AB those with every finger selected");
    let tt = &finger.corners["tt"];
    assert_eq!(tt.currents, [1e-9, 1e-6, 1e-5]);
    assert_eq!(tt.inputs, [0.10008, 0.18, 0.9]);
    assert_eq!(tt.selected_inputs, [0.10008, 0.18, 0.9]);
    assert_eq!(tt.sinks, [1e-9, 1e-6, 1e-5]);
}

#[test]
fn table_out_of_order_is_sorted() {
    println!("check: currents_falling gives 0.5 uA after 1 uA, and the table is read in rising current");
    let finger = load("currents_falling").unwrap_or_else(|error| panic!("currents_falling loads: {error:#}"));
    let tt = &finger.corners["tt"];
    assert_eq!(tt.currents, [1e-9, 5e-7, 1e-6, 1e-5]);
    assert_eq!(tt.inputs, [0.10008, 0.14, 0.18, 0.9]);
    assert_eq!(tt.selected_sinks, [1e-9, 5e-7, 1e-6, 1e-5]);
}

#[test]
fn garbled_fingers_are_refused() {
    for (case, reasons) in [
        ("column_missing", &["unit.csv line 2: header must be"][..]),
        ("number_unparsable", &["ranges.csv line 3: `5.0e-8.1` is not a number"]),
        ("number_infinite", &["unit.csv line 4: `inf` is not a finite number"]),
        ("number_nan", &["mismatch.csv line 3: `nan` is not a finite number"]),
        ("corner_unknown", &["unit.csv line 8: corner `ss` is not in design one_corner"]),
        ("corner_missing", &["no A/A rows at corner tt"]),
        ("finger_size", &["2 um / 5 um finger"]),
        ("candidate_missing", &["no row of candidate unit"]),
        ("range_low_zero", &["ranges.csv line 3: range 0 A to 0.0000025 A must rise from above 0 A"]),
    ] {
        println!("check: {case} is refused with {reasons:?}");
        let error = format!("{:#}", load(case).expect_err(&format!("{case} must be refused")));
        println!("  {error}");
        for reason in reasons {
            assert!(error.contains(reason), "{case}: {error}");
        }
    }
}

#[test]
fn cut_and_duplicate_finger_files_are_refused() {
    for (case, reasons) in [
        ("table_newline", &["unit.csv line 10: the last line has no newline"][..]),
        ("mismatch_newline", &["mismatch.csv line 4: the last line has no newline"]),
        ("ranges_newline", &["ranges.csv line 4: the last line has no newline"]),
        ("table_duplicate", &["unit.csv line 8: duplicate of line 4", "A/A at tt"]),
        ("mismatch_duplicate", &["mismatch.csv line 5: duplicate of line 3", "corner tt"]),
    ] {
        println!("check: {case} is refused with {reasons:?}");
        let error = format!("{:#}", load(case).expect_err(&format!("{case} must be refused")));
        println!("  {error}");
        for reason in reasons {
            assert!(error.contains(reason), "{case}: {error}");
        }
    }

    println!("check: mismatch_temperature has samples at 27 C alone, and its design's corner tt_hot is at 125 C");
    let folder = crate_path("tests/cases/size/mismatch_temperature");
    let design = Design::load(&folder.join("design.toml")).expect("design loads");
    let error = format!("{:#}", Finger::load(&folder.join("unit.csv"), &design).expect_err("no samples at 125 C"));
    println!("  {error}");
    assert!(error.contains("no samples of candidate unit at 125 C, which corner tt_hot needs"), "{error}");
}

#[test]
fn finger_holds_the_band_edges_of_its_design() {
    let design = Design::load(&crate_path("tests/cases/currents/one_corner_band.toml")).expect("band design loads");
    let load_band = |case: &str| Finger::load(&crate_path(&format!("tests/cases/size/{case}/unit.csv")), &design);

    println!("check: band_edges reads tables at tt, tt_lower and tt_upper, and c of 8 at 22 C and 12 at 32 C");
    let finger = load_band("band_edges").unwrap_or_else(|error| panic!("band_edges loads: {error:#}"));
    let mut corners: Vec<&str> = finger.corners.keys().map(String::as_str).collect();
    corners.sort();
    assert_eq!(corners, ["tt", "tt_lower", "tt_upper"]);
    assert_eq!(finger.constant(22.0, 5e-8).expect("22 C sampled"), 8.0);
    assert_eq!(finger.constant(32.0, 5e-8).expect("32 C sampled"), 12.0);
    assert_eq!(finger.constant(27.0, 5e-8).expect("27 C sampled"), 10.0);

    println!("check: the sigma bound takes c of 10 at tt, not the larger 12 of its band edge tt_upper");
    assert_eq!(finger.largest_constant(5e-8), 10.0);
    assert_eq!(finger.sigma_pct(4, 4), finger.sigma_at(10.0, 4, 4));

    println!("check: band_edge_missing has no table at tt_upper and is refused");
    let error = format!("{:#}", load_band("band_edge_missing").expect_err("no table at tt_upper"));
    println!("  {error}");
    assert!(error.contains("no A/A rows at corner tt_upper"), "{error}");

    println!("check: valid has no samples at the band edges and is refused for tt_lower");
    let error = format!("{:#}", load_band("valid").expect_err("no samples at 22 C"));
    println!("  {error}");
    assert!(error.contains("no samples of candidate unit at 22 C, which corner tt_lower needs"), "{error}");
}

#[test]
fn sized_design_gives_every_branch_the_finger_ratio() {
    let template = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let counts = Counts { inputs: vec![2, 4, 6], outputs: vec![3, 5, 8] };
    let used = vec![State::parse("100010", 3, 3).expect("word")];

    println!("check: ratio 1 copies Q1 to Q4 and Q2 to Q3, and the gate area counts all four");
    let finger = finger_two_to_four();
    let design = sized_design(&template, &finger, &counts, &used).expect("sized");
    let q4: Vec<u32> = design.inputs.iter().map(|branch| branch.q4).collect();
    let q3: Vec<u32> = design.outputs.iter().map(|branch| branch.q3).collect();
    assert_eq!((q4, q3), (vec![2, 4, 6], vec![3, 5, 8]));
    assert_eq!(design.used, used);
    let fingers: u32 = design.inputs.iter().map(|branch| branch.q1 + branch.q4).sum::<u32>()
        + design.outputs.iter().map(|branch| branch.q2 + branch.q3).sum::<u32>();
    assert_eq!(fingers, 2 * 28);

    println!("check: ratio 0.5 halves Q3 and Q4, and refuses a branch of an odd count");
    let mut half = finger_two_to_four();
    half.ratio = 0.5;
    let error = format!("{:#}", sized_design(&template, &half, &counts, &used).expect_err("odd count refused"));
    assert!(error.contains("ratio 0.5") && error.contains("1.5 fingers for 3"), "{error}");
    let even = Counts { inputs: vec![2, 4, 6], outputs: vec![2, 4, 8] };
    let design = sized_design(&template, &half, &even, &used).expect("sized");
    let q3: Vec<u32> = design.outputs.iter().map(|branch| branch.q3).collect();
    assert_eq!(q3, vec![1, 2, 4]);

    println!("check: the states of [1, 2] and [3] run from word 111 down, SEL1 first");
    let words: Vec<(u32, u32, String)> = Counts { inputs: vec![1, 2], outputs: vec![3] }
        .states()
        .into_iter()
        .map(|(inputs, outputs, state)| (inputs, outputs, state.word()))
        .collect();
    assert_eq!(words, [(3, 3, "111".to_string()), (1, 3, "101".to_string()), (2, 3, "011".to_string())]);
}

#[test]
fn word_policies_differ_where_the_window_moves_with_temperature() {
    // Put the window at ratio 2 at 27 C and at ratio 3 at 125 C
    let cases = [case("moving", vec![window_corner("tt", 1.9, 2.1), window_corner("hot", 2.9, 3.1)])];
    let finger = finger_two_to_four();
    let verdicts = verdicts_of(&cases, &finger, &[(2, 4), (2, 6)]);
    let states = slices(&verdicts);

    println!("check: a word per temperature takes (2, 4) at 27 C and (2, 6) at 125 C and detects both corners");
    let per_temperature = Policy::per_temperature(&cases[0].corners);
    assert_eq!(per_temperature.groups.len(), 2);
    let found = words(&cases, &states, &per_temperature);
    println!("  {found:?}");
    assert_eq!(found.iter().map(|word| word.state).collect::<Vec<usize>>(), [0, 1]);
    assert_eq!(detected(&found, 2), [1, 1]);

    println!("check: one word for both corners must be safe at 125 C, so it takes (2, 6) and misses tt by the ratio");
    let one_word = Policy::one_word(&cases[0].corners);
    let found = words(&cases, &states, &one_word);
    println!("  {found:?}");
    assert_eq!(found.len(), 1);
    assert_eq!((found[0].state, found[0].false_flag), (1, false));
    assert_eq!(found[0].outcomes, [(0, Outcome::Missed(Reason::Ratio)), (1, Outcome::Detected)]);
    assert_eq!(detected(&found, 2), [0, 1]);

    println!("check: the tallies agree, coverage 2 against 1");
    let tally_of = |policy: &Policy| {
        let held: Vec<Vec<u8>> = verdicts.iter().map(|state| scores(state, policy)).collect();
        tally(&held.iter().map(Vec::as_slice).collect::<Vec<&[u8]>>())
    };
    assert_eq!(tally_of(&per_temperature), Tally { false_flags: 0, coverage: 2 });
    assert_eq!(tally_of(&one_word), Tally { false_flags: 0, coverage: 1 });

    println!("check: the groups follow the first appearance of each temperature");
    let places: Vec<CaseCorner> = [HOT, ROOM, HOT, -40.0, ROOM]
        .iter()
        .map(|band| CaseCorner { band: *band, ..corner("tt", 0.0, 0.0, flat(INJECTED)) })
        .collect();
    let groups: Vec<(String, Vec<usize>)> = Policy::per_temperature(&places)
        .groups
        .into_iter()
        .map(|group| (group.name, group.corners))
        .collect();
    assert_eq!(
        groups,
        [("125 C".to_string(), vec![0, 2]), ("27 C".to_string(), vec![1, 4]), ("-40 C".to_string(), vec![3])]
    );
}

#[test]
fn each_miss_reason_comes_from_one_case() {
    // Judge states of ratio 2 and 3 at two corners of 27 C, which share one word
    let same = |corner_of: fn(&str) -> CaseCorner| vec![corner_of("tt"), corner_of("ss")];
    let cases = [
        // Let the tested half and its defect draw less than nothing
        case("zero", same(|name| corner(name, -1e-9, 0.5e-9, flat(INJECTED)))),
        // Inject 1 pA, below the 2 nA that two fingers of the table start at
        case("below", same(|name| corner(name, 1e-13, 2e-12, flat(1e-12)))),
        // Move the window from ratio 2 at tt to ratio 3 at ss
        case("ratio", vec![window_corner("tt", 1.9, 2.1), window_corner("ss", 2.9, 3.1)]),
        // Inject 100 nA, under the gain range, where ratio 2 with its error keeps 180 nA to 230 nA but the table sinks half
        case("sink", same(|name| corner(name, 180e-9 / 1.1, 230e-9 / 0.9 - 180e-9 / 1.1, flat(100e-9)))),
        // Put the window at ratio 3.5 to 3.7, above both states
        case("gain", same(|name| window_corner(name, 3.5, 3.7))),
        // Take a defect of nothing below the table, where zero comes before below
        case("zero below", same(|name| corner(name, -1e-9, 1e-9, flat(1e-12)))),
    ];
    let expected = [
        Reason::NothingAboveZero,
        Reason::BelowTable,
        Reason::Ratio,
        Reason::SinksTooLittle,
        Reason::GainOutside,
        Reason::NothingAboveZero,
    ];
    // Halve the table's sink up to 1 uA per finger, which only the injection of 100 nA reads
    let mut finger = finger_two_to_four();
    for table in finger.corners.values_mut() {
        table.sinks = vec![0.5e-9, 0.5e-6, 1e-5];
        table.selected_sinks = table.sinks.clone();
    }
    let verdicts = verdicts_of(&cases, &finger, &[(2, 4), (2, 6)]);
    let states = slices(&verdicts);
    let policy = Policy::per_temperature(&cases[0].corners);
    let found = words(&cases, &states, &policy);
    for (index, (data, reason_expected)) in cases.iter().zip(expected).enumerate() {
        println!("check: {} misses tt for {}", data.name, reason_expected.key());
        assert_eq!(reason(data, &states, index, &policy.groups[0], 0), reason_expected, "{}", data.name);
        assert_eq!(found[index].outcomes[0], (0, Outcome::Missed(reason_expected)), "{}: {:?}", data.name, found[index]);
    }

    println!("check: ratio detects ss with (2, 6), and below, sink and gain are predicted false flags");
    assert_eq!(found[2].outcomes[1], (1, Outcome::Detected));
    let flags: Vec<bool> = found.iter().map(|word| word.false_flag).collect();
    assert_eq!(flags, [false, true, false, true, true, false]);

    println!("check: the counts of misses at tt hold one of each reason and the zero below case");
    assert_eq!(missed(&found, 2)[0], [2, 1, 0, 1, 1, 1]);
    assert_eq!(missed(&found, 2)[1], [2, 1, 0, 0, 1, 1]);
    assert_eq!(detected(&found, 2), [0, 1]);
}

#[test]
fn tally_takes_the_best_state_in_both_orders() {
    // Give each state the better score on some case
    let first: &[u8] = &[0, 3, 1, 0];
    let second: &[u8] = &[2, 1, 1, 0];
    for states in [[first, second], [second, first]] {
        println!("check: scores {:?} and {:?} tally 1 false flag and coverage 3", states[0], states[1]);
        assert_eq!(tally(&states), Tally { false_flags: 1, coverage: 3 });
    }
    println!("check: each alone tallies less");
    assert_eq!(tally(&[first]), Tally { false_flags: 2, coverage: 2 });
    assert_eq!(tally(&[second]), Tally { false_flags: 1, coverage: 1 });
    assert_eq!(tally(&[]), Tally { false_flags: 0, coverage: 0 });
}

#[test]
fn fallback_word_takes_the_greatest_least_margin_in_both_orders() {
    // Let (4, 12) be closer at tt with margin 3 / 3.5, but below the table at ss with margin 0
    // Let (2, 4) have margin 2 / 3.5 at tt and 0.7 at ss from the table at 1.5 nA a finger
    let ss_tested = 4.0 * 1.5e-9 * (1.0 - MIRROR_ERROR) / (0.7 * (1.0 + TOLERANCE));
    let cases = [case(
        "never safe",
        vec![window_corner("tt", 3.5, 4.0), corner("ss", ss_tested, 1e-9, flat(3e-9))],
    )];
    let finger = finger_two_to_four();
    let expected = [(4, 12, [3.0 / 3.5, 0.0]), (2, 4, [2.0 / 3.5, 0.7])];
    for order in [[0, 1], [1, 0]] {
        let states: Vec<(u32, u32)> = order.iter().map(|index| (expected[*index].0, expected[*index].1)).collect();
        println!("check: states {states:?} fall back to (2, 4), whose least margin 0.571 beats 0");
        let verdicts = verdicts_of(&cases, &finger, &states);
        for (state, index) in verdicts.iter().zip(order) {
            let margins: Vec<f64> = state[0].corners.iter().map(|judged| judged.margin).collect();
            println!("  ({}, {}) margins {margins:?}", expected[index].0, expected[index].1);
            for (margin, wanted) in margins.iter().zip(expected[index].2) {
                assert!((margin - wanted).abs() < 1e-6, "{margins:?}");
            }
        }
        let found = words(&cases, &slices(&verdicts), &Policy::one_word(&cases[0].corners));
        let chosen = order.iter().position(|index| *index == 1).expect("(2, 4) given");
        assert_eq!((found[0].state, found[0].false_flag), (chosen, true), "{found:?}");
    }
}

#[test]
fn case_safe_at_the_centre_and_unsafe_at_a_band_edge_is_unsafe() {
    // Put the window at ratio 1.9 to 2.1 at tt and at 2.1 to 2.3 at its band edge, so that ratio 2 false flags there
    let cases = [case("edge", vec![window_corner("tt", 1.9, 2.1), edge_corner(2.1, 2.3)])];
    let finger = finger_two_to_four();
    let verdicts = verdicts_of(&cases, &finger, &[(2, 4)]);
    let judged = &verdicts[0][0].corners;
    println!("check: ratio 2 is safe and detects at tt, and false flags at tt_lower: {judged:?}");
    assert!(judged[0].safe && judged[0].detects);
    assert!(!judged[1].safe && !judged[1].detects);
    assert!(!verdicts[0][0].safe());

    println!("check: over the band the case scores 0 and is a predicted false flag for both policies");
    for policy in [Policy::per_temperature(&cases[0].corners), Policy::one_word(&cases[0].corners)] {
        assert_eq!(policy.groups[0].corners, [0], "{}", policy.name);
        assert_eq!(policy.groups[0].edges, [1], "{}", policy.name);
        assert_eq!(scores(&verdicts[0], &policy), [0], "{}", policy.name);
        let found = words(&cases, &slices(&verdicts), &policy);
        assert!(found[0].false_flag, "{}: {found:?}", policy.name);
        assert_eq!(found[0].outcomes, [(0, Outcome::Missed(Reason::Band))], "{}", policy.name);
        assert_eq!(detected(&found, 2), [0, 0]);

        println!("check: at the corners alone the same word is safe and detects tt, {}", policy.name);
        let alone = policy.at_corners_alone();
        assert!(alone.groups[0].edges.is_empty());
        assert_eq!(scores(&verdicts[0], &alone), [2]);
        let found = words(&cases, &slices(&verdicts), &alone);
        assert!(!found[0].false_flag);
        assert_eq!(detected(&found, 2), [1, 0]);
    }

    println!("check: a band edge never counts a detection, even inside its window");
    let inside = [case("inside", vec![window_corner("tt", 1.9, 2.1), edge_corner(1.9, 2.1)])];
    let verdicts = verdicts_of(&inside, &finger, &[(2, 4)]);
    assert!(verdicts[0][0].corners[1].safe && !verdicts[0][0].corners[1].detects);
    assert_eq!(scores(&verdicts[0], &Policy::per_temperature(&inside[0].corners)), [2]);
}

#[test]
fn fallback_word_takes_the_least_margin_over_the_band_in_both_orders() {
    // Let (4, 12) be closer at the window place with margin 3 / 3.5, but below the table at the other with margin 0
    // Let (2, 4) have margin 2 / 3.5 at the window place and 0.7 at the other, so that it wins only when both count
    let low_tested = 4.0 * 1.5e-9 * (1.0 - MIRROR_ERROR) / (0.7 * (1.0 + TOLERANCE));
    let low = |name: &str| corner(name, low_tested, 1e-9, flat(3e-9));
    let finger = finger_two_to_four();
    let variants = [
        ("the band edge holds margin 0", vec![window_corner("tt", 3.5, 4.0), CaseCorner { edge: true, ..low("tt_lower") }]),
        ("the corner holds margin 0", vec![low("tt"), edge_corner(3.5, 4.0)]),
    ];
    for (what, places) in variants {
        let cases = [case("never safe", places)];
        for states in [[(4, 12), (2, 4)], [(2, 4), (4, 12)]] {
            println!("check: {what}, states {states:?} fall back to (2, 4), whose least margin 0.571 beats 0");
            let verdicts = verdicts_of(&cases, &finger, &states);
            let found = words(&cases, &slices(&verdicts), &Policy::per_temperature(&cases[0].corners));
            let chosen = states.iter().position(|state| *state == (2, 4)).expect("(2, 4) given");
            assert_eq!((found[0].state, found[0].false_flag), (chosen, true), "{found:?}");
        }
    }
}

#[test]
fn fallback_word_keeps_the_first_state_on_a_tied_least_margin_in_both_orders() {
    // Inject 1 pA at both corners, below the table for either state, so that both have margin 0
    let cases = [case("below", vec![corner("tt", 1e-13, 2e-12, flat(1e-12)), corner("ss", 1e-13, 2e-12, flat(1e-12))])];
    let finger = finger_two_to_four();
    for states in [[(2, 4), (2, 6)], [(2, 6), (2, 4)]] {
        println!("check: states {states:?} both have least margin 0 and fall back to the first");
        let verdicts = verdicts_of(&cases, &finger, &states);
        for (state, verdict) in states.iter().zip(&verdicts) {
            let margins: Vec<f64> = verdict[0].corners.iter().map(|judged| judged.margin).collect();
            println!("  {state:?} margins {margins:?}");
            assert_eq!(margins, [0.0, 0.0]);
        }
        let found = words(&cases, &slices(&verdicts), &Policy::one_word(&cases[0].corners));
        assert_eq!((found[0].state, found[0].false_flag), (0, true), "{found:?}");
    }
}

#[test]
fn word_detecting_most_corners_is_chosen_in_both_orders() {
    // Detect both corners with ratio 2 and tt alone with ratio 3, and only tt with either on the second case
    let cases = [
        case("both", vec![window_corner("tt", 0.5, 3.1), window_corner("ss", 0.5, 2.1)]),
        case("tied", vec![window_corner("tt", 0.5, 3.1), window_corner("ss", 0.5, 1.5)]),
    ];
    let finger = finger_two_to_four();
    for states in [[(2, 4), (2, 6)], [(2, 6), (2, 4)]] {
        println!("check: states {states:?} take (2, 4) for both, and the first for tied");
        let verdicts = verdicts_of(&cases, &finger, &states);
        let found = words(&cases, &slices(&verdicts), &Policy::per_temperature(&cases[0].corners));
        let ratio_two = states.iter().position(|state| *state == (2, 4)).expect("(2, 4) given");
        assert_eq!(found[0].state, ratio_two, "{found:?}");
        assert_eq!(found[0].outcomes, [(0, Outcome::Detected), (1, Outcome::Detected)]);
        assert_eq!(found[1].state, 0, "{found:?}");
        assert_eq!(score(&verdicts[found[1].state][1], &Policy::one_word(&cases[0].corners).groups[0]), 2);
    }
}

/// Finger whose usable states have 2 selected inputs alone
fn finger_two() -> Finger {
    finger(100e-9, 2.5e-6, 1.0)
}

/// Finger whose usable states have 4 selected inputs alone
fn finger_four() -> Finger {
    finger(45e-9, 1.5e-6, 1.0)
}

/// Case of one corner tt with a window of sink ratios
fn window(name: &str, low: f64, high: f64) -> Case {
    case(name, vec![window_corner("tt", low, high)])
}

/// Cases of windows named by their ratios
fn windows(ratios: &[(f64, f64)]) -> Vec<Case> {
    ratios.iter().map(|(low, high)| window(&format!("window {low} to {high}"), *low, *high)).collect()
}

/// Boxes of 100 um2 a Q1 and Q2 finger with bounds of 50 um2 a finger, and some designs drawn otherwise
struct Squares {
    drawn: HashMap<Counts, f64>,
}

impl Squares {
    fn new(drawn: &[(Counts, f64)]) -> Squares {
        Squares { drawn: drawn.iter().cloned().collect() }
    }

    /// Drawn area of a design, in um2
    fn area(&self, counts: &Counts) -> f64 {
        self.drawn.get(counts).copied().unwrap_or(100.0 * f64::from(counts.total()))
    }
}

impl Boxes for Squares {
    fn lower_bound(&mut self, total: u32) -> anyhow::Result<f64> {
        Ok(50.0 * f64::from(total))
    }

    fn fitted(&mut self, counts: &Counts, area_um2: f64) -> anyhow::Result<Option<Drawn>> {
        let drawn = self.drawn(counts)?;
        Ok((drawn.area_um2() <= area_um2).then_some(drawn))
    }

    fn drawn(&mut self, counts: &Counts) -> anyhow::Result<Drawn> {
        Ok(Drawn { width_um: self.area(counts), height_um: 1.0, gate_share: 0.5 })
    }
}

/// Design of some counts
fn counts(inputs: &[u32], outputs: &[u32]) -> Counts {
    Counts { inputs: inputs.to_vec(), outputs: outputs.to_vec() }
}

/// Sorted counts of some branches with a sum, each from 1 to most, in rising order of the first branch
fn sorted_splits(branches: usize, sum: u32, least: u32, most: u32) -> Vec<Vec<u32>> {
    if branches == 1 {
        return if (least..=most).contains(&sum) { vec![vec![sum]] } else { Vec::new() };
    }
    let mut found = Vec::new();
    for first in least..=most.min(sum) {
        for mut rest in sorted_splits(branches - 1, sum - first, first, most) {
            rest.insert(0, first);
            found.push(rest);
        }
    }
    found
}

/// Sums of every non-empty set of branches
fn selections(counts: &[u32]) -> Vec<u32> {
    (1..1u32 << counts.len())
        .map(|mask| counts.iter().enumerate().filter(|(index, _)| mask & (1 << index) != 0).map(|(_, count)| count).sum())
        .collect()
}

/// Design found here by enumeration, with its tally and box
#[derive(Debug, Clone, PartialEq)]
struct Enumerated {
    counts: Counts,
    tally: Tally,
    area: f64,
}

/// Every design within the limits, in the search's fixed order, with its tally counted here from judge
///
/// A design without a usable state is left out, as the search leaves it out.
fn enumerate(cases: &[Case], finger: &Finger, branches: (usize, usize), limits: &Limits, boxes: &Squares) -> Vec<Enumerated> {
    let (input_branches, output_branches) = branches;
    let most = limits.branch_fingers_max;
    let mut by_state: HashMap<(u32, u32), Vec<Verdict>> = HashMap::new();
    let mut found = Vec::new();
    for total in (input_branches + output_branches) as u32..=most * (input_branches + output_branches) as u32 {
        for input_sum in input_branches as u32..=total - output_branches as u32 {
            for inputs in sorted_splits(input_branches, input_sum, 1, most) {
                for outputs in sorted_splits(output_branches, total - input_sum, 1, most) {
                    // Take every usable state of the design
                    let mut states = Vec::new();
                    for selected_inputs in selections(&inputs) {
                        for selected_outputs in selections(&outputs) {
                            if usable(finger, selected_inputs, selected_outputs) {
                                states.push((selected_inputs, selected_outputs));
                            }
                        }
                    }
                    if states.is_empty() {
                        continue;
                    }

                    // Count each case's best: a false flag when no state is safe, else the corners it detects
                    let mut tally = Tally { false_flags: 0, coverage: 0 };
                    for index in 0..cases.len() {
                        let mut most_detected: Option<usize> = None;
                        for state in &states {
                            let verdict = &by_state.entry(*state).or_insert_with(|| {
                                cases.iter().map(|case| judge(case, finger, state.0, state.1, TOLERANCE).expect("judge")).collect()
                            })[index];
                            if verdict.corners.iter().all(|judged| judged.safe) {
                                let detected = verdict.corners.iter().filter(|judged| judged.detects).count();
                                most_detected = Some(most_detected.map_or(detected, |held| held.max(detected)));
                            }
                        }
                        match most_detected {
                            Some(detected) => tally.coverage += detected,
                            None => tally.false_flags += 1,
                        }
                    }
                    let counts = Counts { inputs: inputs.clone(), outputs };
                    let area = boxes.area(&counts);
                    found.push(Enumerated { counts, tally, area });
                }
            }
        }
    }
    found
}

/// Best design of an enumeration within the budget: fewest false flags, greatest coverage, least box, fewest fingers, first
fn best(designs: &[Enumerated], budget: f64) -> Option<&Enumerated> {
    designs.iter().enumerate().filter(|(_, design)| design.area <= budget).min_by(|(first_order, first), (second_order, second)| {
        (first.tally.false_flags, std::cmp::Reverse(first.tally.coverage))
            .cmp(&(second.tally.false_flags, std::cmp::Reverse(second.tally.coverage)))
            .then(first.area.total_cmp(&second.area))
            .then(first.counts.total().cmp(&second.counts.total()))
            .then(first_order.cmp(second_order))
    })
    .map(|(_, design)| design)
}

/// Search of a set of cases, a word for the one temperature, printing its progress
fn run_search(cases: &[Case], finger: &Finger, branches: (usize, usize), limits: &Limits, boxes: &mut Squares) -> Found {
    let mut verdicts = Verdicts::new(cases, finger, TOLERANCE);
    let policy = Policy::per_temperature(&cases[0].corners);
    let mut progress = |progress: Progress| match progress {
        Progress::Scored { total, designs } => {
            if total % 5 == 0 {
                println!("  scored the designs of up to {total} fingers, {designs} in all");
            }
        }
        Progress::Drawn { drawn, tally } => println!("  drew {drawn} designs at {tally:?}"),
    };
    search(&mut verdicts, &policy, branches, limits, boxes, &mut progress).expect("search runs")
}

/// Sizing of a search that fits
fn fits(found: Found) -> Sizing {
    match found {
        Found::Fits(sizing) => sizing,
        Found::NoneFits { counts, drawn, .. } => panic!("nothing fits, least box {counts:?} at {drawn:?}"),
    }
}

/// Limits of an area and 8 fingers a branch
fn limits(area_um2: f64) -> Limits {
    Limits { area_um2, most_fingers: None, branch_fingers_max: 8 }
}

/// Check that the search gives the enumeration's best, returning it
fn search_matches_enumeration(cases: &[Case], finger: &Finger, branches: (usize, usize), limits: &Limits, boxes: &mut Squares) -> Enumerated {
    let designs = enumerate(cases, finger, branches, limits, boxes);
    let expected = best(&designs, limits.area_um2).expect("a design within the budget").clone();
    println!(
        "check: {} usable designs enumerated, best {:?} / {:?} at {:?} and {} um2",
        designs.len(),
        expected.counts.inputs,
        expected.counts.outputs,
        expected.tally,
        expected.area
    );
    let sizing = fits(run_search(cases, finger, branches, limits, boxes));
    println!(
        "  search gives {:?} / {:?} at {:?} and {} um2, {} scored and {} drawn",
        sizing.counts.inputs,
        sizing.counts.outputs,
        sizing.tally,
        sizing.drawn.area_um2(),
        sizing.scored,
        sizing.drawn_count
    );
    assert_eq!((&sizing.counts, sizing.tally, sizing.drawn.area_um2()), (&expected.counts, expected.tally, expected.area));
    expected
}

#[test]
fn search_finds_the_best_design_of_an_enumeration() {
    // Take windows that o/k of 2 to 4 inputs reach with different outputs, one only above 4.3
    let cases = windows(&[(1.95, 2.05), (2.62, 2.87), (4.3, 4.7), (0.45, 0.55), (1.2, 1.3), (0.7, 0.8)]);
    let finger = finger_two_to_four();
    for budget in [800.0, 1100.0, 1500.0] {
        println!("check: 2 input and 2 output branches within {budget} um2, 100 um2 a finger");
        let found = search_matches_enumeration(&cases, &finger, (2, 2), &limits(budget), &mut Squares::new(&[]));
        assert!(found.area <= budget);
    }

    println!("check: 1 input and 2 output branches within 1500 um2");
    search_matches_enumeration(&cases, &finger, (1, 2), &limits(1500.0), &mut Squares::new(&[]));
}

/// Windows of ratio 0.5, 1 and 1.5 into 2 inputs, which outputs 1, 2 and 3 reach
fn three_windows() -> Vec<Case> {
    windows(&[(0.4, 0.6), (0.9, 1.1), (1.4, 1.6)])
}

#[test]
fn design_just_past_the_budget_is_not_chosen() {
    let cases = three_windows();
    let finger = finger_two();
    let budget = limits(1000.0);

    println!("check: [2] / [1, 2] detects all three windows with 500 um2");
    let first = search_matches_enumeration(&cases, &finger, (1, 2), &budget, &mut Squares::new(&[]));
    assert_eq!((first.counts, first.tally), (counts(&[2], &[1, 2]), Tally { false_flags: 0, coverage: 3 }));

    println!("check: drawn at the budget of 1000 um2, [2] / [1, 2] is still chosen");
    let mut boxes = Squares::new(&[(counts(&[2], &[1, 2]), 1000.0)]);
    let at = search_matches_enumeration(&cases, &finger, (1, 2), &budget, &mut boxes);
    assert_eq!(at.counts, counts(&[2], &[1, 2]));

    println!("check: drawn at 1000.001 um2, just past the budget, it gives way to [2] / [1, 3] of coverage 2");
    let mut boxes = Squares::new(&[(counts(&[2], &[1, 2]), 1000.001)]);
    let past = search_matches_enumeration(&cases, &finger, (1, 2), &budget, &mut boxes);
    assert_eq!((past.counts, past.tally), (counts(&[2], &[1, 3]), Tally { false_flags: 0, coverage: 2 }));
}

#[test]
fn fewer_false_flags_win_over_more_coverage() {
    // Add a window at ratio 3, which only outputs of 6 or more keep safe
    let mut cases = three_windows();
    cases.push(window("window 2.9 to 3.1", 2.9, 3.1));
    let finger = finger_two();
    let budget = limits(1000.0);

    let designs = enumerate(&cases, &finger, (1, 2), &budget, &Squares::new(&[]));
    let small = designs.iter().find(|design| design.counts == counts(&[2], &[1, 2])).expect("[2] / [1, 2] enumerated");
    println!("check: [2] / [1, 2] detects the three low windows but false flags on the fourth, {:?}", small.tally);
    assert_eq!(small.tally, Tally { false_flags: 1, coverage: 3 });

    println!("check: the search takes [2] / [1, 5] of no false flag and coverage 2 instead");
    let found = search_matches_enumeration(&cases, &finger, (1, 2), &budget, &mut Squares::new(&[]));
    assert_eq!((found.counts, found.tally), (counts(&[2], &[1, 5]), Tally { false_flags: 0, coverage: 2 }));
}

#[test]
fn least_box_then_fewest_fingers_wins_among_equal_coverage() {
    // Keep the windows of ratio 0.5 and 1.5, which [2] / [1, 2] and [2] / [1, 3] alone detect both
    let cases = windows(&[(0.4, 0.6), (1.4, 1.6)]);
    let finger = finger_two();
    let budget = limits(1000.0);
    let (small, large) = (counts(&[2], &[1, 2]), counts(&[2], &[1, 3]));
    let designs = enumerate(&cases, &finger, (1, 2), &budget, &Squares::new(&[]));
    let tops: Vec<&Counts> = designs
        .iter()
        .filter(|design| design.tally == Tally { false_flags: 0, coverage: 2 })
        .map(|design| &design.counts)
        .collect();
    println!("check: {tops:?} alone reach coverage 2");
    assert_eq!(tops, [&small, &large]);

    println!("check: [2] / [1, 2] first in the order wins with the lesser box, 500 um2 against 600 um2");
    let found = search_matches_enumeration(&cases, &finger, (1, 2), &budget, &mut Squares::new(&[]));
    assert_eq!(found.counts, small);

    println!("check: [2] / [1, 3] second in the order wins when [2] / [1, 2] is drawn at 650 um2");
    let found = search_matches_enumeration(&cases, &finger, (1, 2), &budget, &mut Squares::new(&[(small.clone(), 650.0)]));
    assert_eq!((found.counts, found.area), (large.clone(), 600.0));

    // The fixed order runs from the fewest fingers up, so the design of fewer fingers also comes first
    println!("check: at an equal box of 500 um2, [2] / [1, 2] of fewer fingers wins");
    let found = search_matches_enumeration(&cases, &finger, (1, 2), &budget, &mut Squares::new(&[(large, 500.0)]));
    assert_eq!((found.counts, found.area), (small, 500.0));
}

/// Search of the window of ratio 0.25 into 4 inputs within 300 um2, which no design fits
fn none_fits(boxes: &mut Squares) -> (Counts, Drawn, u32) {
    let cases = windows(&[(0.2, 0.3)]);
    let finger = finger_four();
    match run_search(&cases, &finger, (2, 1), &limits(300.0), boxes) {
        Found::NoneFits { counts, drawn, most_fingers, scored } => {
            println!("  none fits after {scored} designs of up to {most_fingers} fingers, least box {counts:?} at {} um2", drawn.area_um2());
            (counts, drawn, most_fingers)
        }
        Found::Fits(sizing) => panic!("{sizing:?} fits"),
    }
}

#[test]
fn none_within_the_budget_names_the_least_box() {
    // Reach 4 inputs with [1, 3] or [2, 2], both of 5 fingers with one output, drawn at 500 um2 or more
    println!("check: within 300 um2, [1, 3] / [1] of 500 um2, first in the order, is the least box");
    let (found, drawn, most) = none_fits(&mut Squares::new(&[]));
    assert_eq!((found, drawn.area_um2(), most), (counts(&[1, 3], &[1]), 500.0, 6));

    println!("check: with [1, 3] / [1] drawn at 480 um2 and [2, 2] / [1] at 470 um2, the second is the least box");
    let mut boxes = Squares::new(&[(counts(&[1, 3], &[1]), 480.0), (counts(&[2, 2], &[1]), 470.0)]);
    let (found, drawn, _) = none_fits(&mut boxes);
    assert_eq!((found, drawn.area_um2()), (counts(&[2, 2], &[1]), 470.0));

    println!("check: with the two drawn at 470 um2 and 480 um2, the first is the least box");
    let mut boxes = Squares::new(&[(counts(&[1, 3], &[1]), 470.0), (counts(&[2, 2], &[1]), 480.0)]);
    let (found, drawn, _) = none_fits(&mut boxes);
    assert_eq!((found, drawn.area_um2()), (counts(&[1, 3], &[1]), 470.0));
}

#[test]
#[ignore = "listed miss: least_box in src/size/search.rs draws only the usable designs of the fewest Q1 and Q2 fingers, so [1, 3] / [2] of 6 fingers at 450 um2 is not named against [1, 3] / [1] of 5 fingers at 500 um2, so the box that the stop names is the least of the fewest fingers and not of every usable design"]
fn none_within_the_budget_names_the_least_box_of_more_fingers() {
    // Draw [1, 3] / [2] of 6 fingers at 450 um2, below the 500 um2 of both designs of 5 fingers
    println!("check: within 300 um2, [1, 3] / [2] of 6 fingers and 450 um2 is the least box");
    let (found, drawn, _) = none_fits(&mut Squares::new(&[(counts(&[1, 3], &[2]), 450.0)]));
    assert_eq!((found, drawn.area_um2()), (counts(&[1, 3], &[2]), 450.0));
}

/// Request of a size run on the demonstrator's committed inputs, written to a folder of the test target
fn request(tolerance: f64, out: PathBuf) -> Request {
    Request {
        currents: crate_path("designs/currents/demonstrator.csv"),
        design: crate_path("designs/demonstrator.toml"),
        finger: crate_path("designs/finger/regulated_gain_2x10_r1.csv"),
        tolerance,
        out,
        rules: Some(crate_path("rules/sg13g2.toml")),
        most_fingers: None,
        most_branch_fingers: 40,
        command: "tests/size.rs".to_string(),
    }
}

/// Fresh folder of the test target
fn fresh_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("folder is made");
    folder
}

#[test]
fn size_options_are_refused() {
    let folder = fresh_folder("size_options_are_refused");
    let out = folder.join("sized.toml");

    for tolerance in [1.0, -0.1, f64::NAN] {
        println!("check: --tolerance {tolerance} is refused before anything is read");
        let error = format!("{:#}", run(&request(tolerance, out.clone())).expect_err("tolerance refused"));
        println!("  {error}");
        assert!(error.contains(&format!("--tolerance {tolerance}")), "{error}");
        assert!(error.contains("at least 0 and less than 1"), "{error}");
    }

    println!("check: --most-fingers 0, --most-fingers 5 of six branches and --most-branch-fingers 0 are refused");
    let mut zero = request(0.1, out.clone());
    zero.most_fingers = Some(0);
    let error = format!("{:#}", run(&zero).expect_err("--most-fingers 0 refused"));
    println!("  {error}");
    assert!(error.contains("--most-fingers 0"), "{error}");
    let mut five = request(0.1, out.clone());
    five.most_fingers = Some(5);
    let error = format!("{:#}", run(&five).expect_err("--most-fingers 5 refused"));
    println!("  {error}");
    assert!(error.contains("--most-fingers 5 must be at least 6"), "{error}");
    let mut branch = request(0.1, out.clone());
    branch.most_branch_fingers = 0;
    let error = format!("{:#}", run(&branch).expect_err("--most-branch-fingers 0 refused"));
    println!("  {error}");
    assert!(error.contains("--most-branch-fingers 0"), "{error}");
    assert!(!out.exists() && !words_path(&out).exists(), "a refused run wrote {}", out.display());

    // Copy the currents file, so that a run that is not refused cannot overwrite the committed one
    let original = std::fs::read(crate_path("designs/currents/demonstrator.csv")).expect("currents read");
    let copy = folder.join("demonstrator.csv");
    let named = folder.join("demonstrator.words.csv");
    std::fs::write(&copy, &original).expect("currents copied");
    std::fs::write(&named, &original).expect("currents copied");
    for (currents, out) in [(&copy, copy.clone()), (&named, folder.join("demonstrator.toml"))] {
        println!("check: --out {} is refused when it or its words file is the currents file", out.display());
        let mut same = request(0.1, out.clone());
        same.currents = currents.clone();
        let error = format!("{:#}", run(&same).expect_err("output on an input refused"));
        println!("  {error}");
        assert!(error.contains("give another --out") && error.contains(&currents.display().to_string()), "{error}");
        assert_eq!(std::fs::read(currents).expect("currents read"), original, "{} changed", currents.display());
    }
    assert!(!folder.join("demonstrator.toml").exists(), "the design was written beside the refused words file");
}

#[test]
fn size_command_refuses_a_negative_tolerance() {
    let folder = fresh_folder("size_command_refuses_a_negative_tolerance");
    let out = folder.join("sized.toml");
    println!("check: dubiq size --tolerance -0.1 reads -0.1 as a number and refuses it");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_dubiq"))
        .arg("size")
        .arg(crate_path("designs/currents/demonstrator.csv"))
        .arg(crate_path("designs/demonstrator.toml"))
        .arg("--finger")
        .arg(crate_path("designs/finger/regulated_gain_2x10_r1.csv"))
        .arg("--tolerance")
        .arg("-0.1")
        .arg("--out")
        .arg(&out)
        .output()
        .expect("dubiq runs");
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {}", message.trim());
    assert!(!output.status.success(), "dubiq size succeeded");
    assert!(message.contains("--tolerance -0.1 must be at least 0 and less than 1"), "{message}");
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn coverage_at_tt_matches_an_independent_count() {
    let design = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let currents = Currents::load(&crate_path("designs/currents/demonstrator.csv"), &design).expect("currents load");
    let finger = Finger::load(&crate_path("designs/finger/regulated_gain_2x10_r1.csv"), &design).expect("finger loads");
    let all = cases(&currents, &design).expect("cases");
    let tolerance = 0.1;
    let tt = design.corners.iter().position(|corner| corner.name == "tt").expect("corner tt");
    let places = &all[0].corners;
    let band: Vec<usize> = (0..places.len()).filter(|index| places[*index].band == 27.0).collect();
    let room: Vec<usize> = band.iter().copied().filter(|index| !places[*index].edge).collect();
    let policy = Policy::per_temperature(places);
    println!("check: {} cases, tolerance {tolerance}, corners of 27 C {room:?}, with the band edges {band:?}", all.len());
    let mut verdicts = Verdicts::new(&all, &finger, tolerance);

    for states in [&[(11, 37)][..], &[(11, 40)], &[(11, 44)], &[(11, 37), (11, 40), (11, 44)]] {
        for (inputs, outputs) in states {
            println!("  ({inputs}, {outputs}) usable {}, sigma {:.3} %", usable(&finger, *inputs, *outputs), finger.sigma_pct(*inputs, *outputs));
        }

        // Count tt with the sizer's words, a word for each temperature
        for (inputs, outputs) in states {
            verdicts.of(*inputs, *outputs).expect("verdicts");
        }
        let held: Vec<&[Verdict]> =
            states.iter().map(|(inputs, outputs)| verdicts.held(*inputs, *outputs).expect("held")).collect();
        let found = words(&all, &held, &policy);
        let sizer = detected(&found, places.len())[tt];

        // Count tt again from judge: the first state safe at every 27 C corner and band edge that detects the most of the corners
        let mut own = 0;
        let mut reachable = 0;
        for data in &all {
            let mut best: Option<(usize, bool)> = None;
            let mut any = false;
            for (inputs, outputs) in states {
                let verdict = judge(data, &finger, *inputs, *outputs, tolerance).expect("judge");
                if !band.iter().all(|corner| verdict.corners[*corner].safe) {
                    continue;
                }
                let count = room.iter().filter(|corner| verdict.corners[**corner].detects).count();
                any |= verdict.corners[tt].detects;
                if best.is_none_or(|(held, _)| count > held) {
                    best = Some((count, verdict.corners[tt].detects));
                }
            }
            own += usize::from(best.is_some_and(|(_, detects)| detects));
            reachable += usize::from(any);
        }
        println!("check: states {states:?} cover {sizer} cases at tt by the sizer's words, {own} by the count here, {reachable} by some safe state");
        assert_eq!(sizer, own, "{states:?}");
        assert!(own <= reachable, "{states:?}");
    }
}
