//! Sizer tests

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use dubiq::currents::{Currents, Curve, Half, Role, COMBINATIONS};
use dubiq::design::Design;
use dubiq::size::{
    cases, injection, judge, search, targets, usable, Case, CaseCorner, Finger, Injection, Limits,
    PerFinger, Sizing, Target, Verdicts, GAIN_LOW_A, MIRROR_ERROR,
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

/// Per-finger table on V_in = 0.1 V + 80 mV per uA, sinking what it takes in
fn table() -> PerFinger {
    let currents = vec![1e-9, 1e-6, 1e-5];
    PerFinger {
        sinks: currents.clone(),
        selected_sinks: currents.clone(),
        inputs: currents.iter().map(|current| 0.1 + 8e4 * current).collect(),
        currents,
    }
}

/// Finger of 2 um x 10 um with the hand table at tt and ss and one mismatch constant
fn finger(low: f64, high: f64, constant: f64) -> Finger {
    Finger {
        name: "unit".to_string(),
        width: 2.0,
        length: 10.0,
        ratio: 1.0,
        low,
        high,
        spread: vec![(GAIN_LOW_A, constant)],
        corners: ["tt", "ss"].map(|corner| (corner.to_string(), table())).into_iter().collect(),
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
    CaseCorner { corner: name.to_string(), vdd: VDD, tested, defective: tested + defect, injecting }
}

/// Corner whose window holds the sink ratios o/k from low to high under a flat 1 uA injection
///
/// Safe needs S(1-e) > T(1+t), so T = low I (1-e)/(1+t). Detection needs
/// S(1+e) < (T+D)(1-t), so T+D = high I (1+e)/(1-t).
fn window_corner(name: &str, low: f64, high: f64) -> CaseCorner {
    let tested = low * INJECTED * (1.0 - MIRROR_ERROR) / (1.0 + TOLERANCE);
    let defective = high * INJECTED * (1.0 + MIRROR_ERROR) / (1.0 - TOLERANCE);
    corner(name, tested, defective - tested, flat(INJECTED))
}

/// Case of one corner tt with a window of sink ratios
fn window(name: &str, low: f64, high: f64) -> Case {
    Case { name: name.to_string(), corners: vec![window_corner("tt", low, high)] }
}

/// Targets and search of a set of cases on the finger with 2 to 4 inputs
fn size(cases: &[Case], inputs: usize, outputs: usize, limits: Limits) -> (Vec<Target>, anyhow::Result<Sizing>) {
    let finger = finger_two_to_four();
    let mut verdicts = Verdicts::new(cases, &finger, TOLERANCE);
    let targets = targets(&mut verdicts).expect("targets");
    let mut progress = |total: u32, tried: u64| {
        if total.is_multiple_of(10) {
            println!("progress: {total} fingers, {tried} designs tried");
        }
    };
    let sizing = search(&mut verdicts, &targets, inputs, outputs, limits, &mut progress);
    (targets, sizing)
}

/// Selected input and output fingers of every used state of a sizing
fn used_states(sizing: &Sizing) -> Vec<(u32, u32)> {
    let selected = |counts: &[u32], bits: &[bool]| -> u32 {
        counts.iter().zip(bits).filter(|(_, bit)| **bit).map(|(count, _)| count).sum()
    };
    sizing
        .used
        .iter()
        .map(|state| (selected(&sizing.inputs, &state.inputs), selected(&sizing.outputs, &state.outputs)))
        .collect()
}

/// Check that some used state detects a case at its tt corner
fn assert_detected(case: &Case, sizing: &Sizing) {
    let finger = finger_two_to_four();
    let detected = used_states(sizing).into_iter().any(|(inputs, outputs)| {
        let verdict = judge(case, &finger, inputs, outputs, TOLERANCE).expect("judge");
        verdict.safe && verdict.detects[0]
    });
    assert!(detected, "no used state of {sizing:?} detects {}", case.name);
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
            match injection(curve, &table(), inputs, VDD) {
                Injection::Solved(current) => {
                    assert!((current / expected[inputs as usize - 1] - 1.0).abs() < 1e-7, "k = {inputs}: {current}")
                }
                other => panic!("k = {inputs}: {other:?}"),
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
    let left_case = Case {
        name: "01100101 left tested".into(),
        corners: vec![corner("tt", tested, defect, rising)],
    };
    let left_safe = [(1, 1), (1, 2), (1, 3), (1, 4), (1, 5), (1, 6), (2, 3), (2, 4), (2, 5), (2, 6)];
    let left_detects = [(1, 1), (2, 3), (2, 4)];

    // Set the right tested edges further up, where the falling curve makes (1, o) sink less than (2, 2o)
    let (tested, defect) = edges(right, 2.0, 3.0);
    let right_case = Case {
        name: "01100101 right tested".into(),
        corners: vec![corner("tt", tested, defect, falling)],
    };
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
                assert_eq!(verdict.safe, safe.contains(&state), "{}: safe at {state:?}", case.name);
                assert_eq!(verdict.safe_at, [safe.contains(&state)], "{}: safe_at at {state:?}", case.name);
                assert_eq!(verdict.detects, [detects.contains(&state)], "{}: detects at {state:?}", case.name);
            }
        }
    }
}

/// Sorted finger counts of one or two branches, each from 1 to most
fn branch_counts(branches: usize, most: u32) -> Vec<Vec<u32>> {
    let mut found = Vec::new();
    for first in 1..=most {
        if branches == 1 {
            found.push(vec![first]);
        }
        if branches == 2 {
            for second in first..=most {
                found.push(vec![first, second]);
            }
        }
    }
    found
}

/// Selected finger counts of every non-empty set of one or two branches
fn selections(counts: &[u32]) -> Vec<u32> {
    match counts {
        [only] => vec![*only],
        [first, second] => vec![*first, *second, first + second],
        _ => unreachable!("one or two branches"),
    }
}

/// Least design by total, then input sum, then sorted counts, whose ratios o/k with k of 2 to 4
/// fall in every window and above every floor
fn least_design(windows: &[(f64, f64)], floors: &[f64], inputs: usize, outputs: usize, limits: Limits) -> Option<(Vec<u32>, Vec<u32>)> {
    let mut best: Option<(u32, u32, Vec<u32>, Vec<u32>)> = None;
    for input_counts in branch_counts(inputs, limits.branch_fingers_max) {
        for output_counts in branch_counts(outputs, limits.branch_fingers_max) {
            let ratios: Vec<f64> = selections(&input_counts)
                .into_iter()
                .filter(|k| (2..=4).contains(k))
                .flat_map(|k| selections(&output_counts).into_iter().map(move |o| f64::from(o) / f64::from(k)))
                .collect();
            let covered = windows.iter().all(|(low, high)| ratios.iter().any(|ratio| ratio > low && ratio < high))
                && floors.iter().all(|floor| ratios.iter().any(|ratio| ratio > floor));
            let input_sum: u32 = input_counts.iter().sum();
            let total = input_sum + output_counts.iter().sum::<u32>();
            let design = (total, input_sum, input_counts.clone(), output_counts);
            if covered && total <= limits.total_fingers_max && best.as_ref().is_none_or(|best| design < *best) {
                best = Some(design);
            }
        }
    }
    best.map(|(_, _, input_counts, output_counts)| (input_counts, output_counts))
}

/// Cases of one corner named case 0 onwards, one for each window
fn window_cases(windows: &[(f64, f64)]) -> Vec<Case> {
    windows.iter().enumerate().map(|(index, (low, high))| window(&format!("case {index}"), *low, *high)).collect()
}

#[test]
fn search_finds_the_least_design_of_an_enumeration() {
    // Tie [1, 2] / [6, 8] with [1, 3] / [5, 8] at 17 fingers, so that the order of input sums shows
    let windows = [(1.95, 2.05), (2.62, 2.87), (4.3, 4.7)];
    let cases = window_cases(&windows);
    let limits = Limits { branch_fingers_max: 8, total_fingers_max: 30 };
    for inputs in 1..=2 {
        for outputs in 1..=2 {
            let expected = least_design(&windows, &[], inputs, outputs, limits);
            println!("check: {inputs} input and {outputs} output branches give {expected:?} by enumeration");
            let (targets, sizing) = size(&cases, inputs, outputs, limits);
            assert!(targets.iter().all(|target| target.corners == 1 && target.safe), "{targets:?}");
            match (expected, sizing) {
                (Some((input_counts, output_counts)), Ok(sizing)) => {
                    assert_eq!((sizing.inputs.clone(), sizing.outputs.clone()), (input_counts, output_counts));
                    cases.iter().for_each(|case| assert_detected(case, &sizing));
                }
                (None, Err(error)) => println!("check: search also finds none: {error}"),
                (expected, sizing) => panic!("enumeration {expected:?} against search {sizing:?}"),
            }
        }
    }

    // Put the last window past the first 64 cases, which fill one word of the search's case bits
    println!("check: 64 copies of the first two windows and the third as case 64 size as the three alone");
    let mut many: Vec<Case> = (0..64).map(|index| cases[index % 2].clone()).collect();
    many.push(cases[2].clone());
    let (_, sizing) = size(&many, 2, 2, limits);
    let sizing = sizing.expect("65 cases sized");
    assert_eq!(Some((sizing.inputs, sizing.outputs)), least_design(&windows, &[], 2, 2, limits));
}

#[test]
fn untestable_vector_is_listed_and_others_sized() {
    let windows = [(1.2, 1.6), (2.4, 2.8), (0.45, 0.8)];
    let limits = Limits { branch_fingers_max: 8, total_fingers_max: 30 };

    // Take windows that hold no o/k with k from 2 to 4, the second above any ratio of the others' least design
    for (name, low, high) in [("00110011 left tested", 1.05, 1.2), ("11001100 right tested", 2.85, 2.95)] {
        let mut cases = window_cases(&windows);
        cases.insert(1, window(name, low, high));
        let expected = least_design(&windows, &[low], 2, 2, limits).expect("an enumerated design");
        let (targets, sizing) = size(&cases, 2, 2, limits);
        let sizing = sizing.expect("sized with the untestable vector");

        println!("check: {name} has target 0 corners but a safe state");
        assert_eq!(targets[1], Target { corners: 0, safe: true, detectable: vec![false], safe_at: vec![true] });
        println!("check: the others are sized to {expected:?}, keeping a safe state for {name}");
        assert_eq!((sizing.inputs.clone(), sizing.outputs.clone()), expected);
        cases.iter().filter(|case| case.name != name).for_each(|case| assert_detected(case, &sizing));
        let finger = finger_two_to_four();
        let safe = used_states(&sizing).into_iter().any(|(k, o)| judge(&cases[1], &finger, k, o, TOLERANCE).unwrap().safe);
        assert!(safe, "no used state keeps {name} safe");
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
    println!("check: 1 and 5 inputs lie outside the range at any sigma");
    assert!(!usable(&finger, 1, 40) && !usable(&finger, 5, 40));
}

/// Cases of a vector that only 32 outputs over 3 inputs reach, and of one that 2 inputs reach
fn wide_and_narrow(wide_first: bool) -> Vec<Case> {
    let wide = window("10101010 right tested", 10.55, 10.7);
    let narrow = window("00000001 left tested", 0.45, 0.55);
    if wide_first { vec![wide, narrow] } else { vec![narrow, wide] }
}

/// Search of the wide and narrow vectors under outputs of at most 12 fingers a branch
fn tight_error(wide_first: bool) -> String {
    let limits = Limits { branch_fingers_max: 12, total_fingers_max: 40 };
    let (targets, sizing) = size(&wide_and_narrow(wide_first), 2, 2, limits);
    assert!(targets.iter().all(|target| target.corners == 1), "{targets:?}");
    format!("{:#}", sizing.expect_err("no design reaches 32 outputs"))
}

#[test]
fn large_vector_stops_a_tight_search_and_fits_a_loose_one() {
    println!("check: with 12 fingers a branch, the search stops naming 10101010 right tested, given last");
    let error = tight_error(false);
    println!("check: error reads `{error}`");
    assert!(error.contains("10101010 right tested"), "{error}");

    println!("check: with 40 fingers a branch, the search covers both vectors");
    let cases = wide_and_narrow(false);
    let (_, sizing) = size(&cases, 2, 2, Limits::default());
    let sizing = sizing.expect("loose limits cover the wide vector");
    println!("check: sized to {:?} / {:?}", sizing.inputs, sizing.outputs);
    cases.iter().for_each(|case| assert_detected(case, &sizing));
}

#[test]
fn large_vector_given_first_is_named() {
    println!("check: with 12 fingers a branch, the search stops naming 10101010 right tested, given first");
    let error = tight_error(true);
    println!("check: error reads `{error}`");
    assert!(error.contains("10101010 right tested"), "{error}");
}

#[test]
fn large_vector_reached_by_four_output_branches_is_kept() {
    println!("check: 4 output branches of 10 fingers reach 32 outputs, so 10101010 right tested keeps its target");
    let cases = wide_and_narrow(true);
    let (targets, sizing) = size(&cases, 2, 4, Limits { branch_fingers_max: 10, total_fingers_max: 60 });
    assert_eq!(targets[0].corners, 1, "{targets:?}");
    cases.iter().for_each(|case| assert_detected(case, sizing.as_ref().expect("sized")));
}

#[test]
fn case_with_no_safe_state_stops_the_search() {
    // Start a window at ratio 2000, above the 1000 outputs over 2 inputs that the targets try
    let cases = [window("case 0", 0.45, 0.8), window("11111111 left tested", 2000.0, 3000.0), window("case 2", 1.2, 1.6)];
    let (targets, sizing) = size(&cases, 2, 2, Limits::default());
    println!("check: 11111111 left tested has no safe state and stops the search by name");
    assert!(!targets[1].safe && targets[0].safe && targets[2].safe);
    let error = format!("{:#}", sizing.expect_err("an unsafe case stops the search"));
    println!("check: error reads `{error}`");
    assert!(error.contains("11111111 left tested") && error.contains("false flags"), "{error}");
}

#[test]
fn targets_keep_the_greatest_count_in_both_orders() {
    // Detect both corners of the first case at ratio 0.5, and only ss of the second at ratio 1.5
    let two_corners = vec![window_corner("tt", 0.4, 2.0), window_corner("ss", 0.4, 0.6)];
    let one_corner = vec![window_corner("tt", 0.9, 1.2), window_corner("ss", 1.3, 2.0)];
    let both = Case { name: "two corners".into(), corners: two_corners };
    let one = Case { name: "one corner".into(), corners: one_corner };
    let expected = HashMap::from([
        ("two corners", Target { corners: 2, safe: true, detectable: vec![true, true], safe_at: vec![true, true] }),
        ("one corner", Target { corners: 1, safe: true, detectable: vec![false, true], safe_at: vec![true, true] }),
    ]);
    let finger = finger_two_to_four();
    for cases in [vec![both.clone(), one.clone()], vec![one, both]] {
        println!("check: targets of {} then {} are 2 and 1 corners", cases[0].name, cases[1].name);
        let mut verdicts = Verdicts::new(&cases, &finger, TOLERANCE);
        let found = targets(&mut verdicts).expect("targets");
        for (case, target) in cases.iter().zip(&found) {
            assert_eq!(target, &expected[case.name.as_str()], "{}", case.name);
        }
    }
}

/// Currents file of one corner whose flat curves tell half, role and combination apart
fn currents_text() -> String {
    let mut text = String::from("# tests/size.rs\nhalf,role,combination,corner,vgnd_v,current_a\n");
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
    let low = PerFinger {
        currents: vec![1e-9, 1e-5],
        sinks: vec![1e-9, 1e-5],
        selected_sinks: vec![1e-9, 1e-5],
        inputs: vec![0.01, 0.02],
    };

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
        match injection(&case.injecting, &low, 1, case.vdd) {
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
        println!("check: a flat {current:e} A into 2 inputs gives {expected:?}");
        match (injection(&flat(current), &table(), 2, VDD), expected) {
            (Injection::Solved(found), Injection::Solved(wanted)) => {
                assert!((found / wanted - 1.0).abs() < 1e-8, "{found}")
            }
            (found, wanted) => assert_eq!(found, wanted),
        }
    }

    println!("check: below the table, a tested current at or under 0 A stays safe and a positive one does not");
    let finger = finger_two_to_four();
    for (tested, safe) in [(-1e-9, true), (0.0, true), (1e-12, false)] {
        let case = Case { name: "below".into(), corners: vec![corner("tt", tested, 1e-9, flat(1e-9))] };
        let verdict = judge(&case, &finger, 2, 2, TOLERANCE).expect("judge");
        assert_eq!((verdict.safe, verdict.detects), (safe, vec![false]), "tested {tested}");
    }
}

/// Load the finger of a case folder for the one-corner design
fn load(case: &str) -> anyhow::Result<Finger> {
    let design = Design::load(&crate_path("tests/cases/currents/one_corner.toml")).expect("design loads");
    Finger::load(&crate_path(&format!("tests/cases/size/{case}/unit.csv")), &design)
}

#[test]
fn valid_finger_loads() {
    println!("check: valid reads 2 um x 10 um, 50 nA to 2.5 uA at 5 %, two constants and three A/A rows at tt");
    let finger = load("valid").unwrap_or_else(|error| panic!("valid loads: {error:#}"));
    assert_eq!((finger.name.as_str(), finger.width, finger.length, finger.ratio), ("unit", 2.0, 10.0, 1.0));
    assert_eq!((finger.low, finger.high, finger.inputs()), (5e-8, 2.5e-6, (2, 4)));
    assert_eq!(finger.spread, [(5e-8, 10.0), (2e-7, 5.0)]);
    assert_eq!(finger.corners.len(), 1);
    assert_eq!(finger.corners["tt"].currents, [1e-9, 1e-6, 1e-5]);
    assert_eq!(finger.corners["tt"].inputs, [0.10008, 0.18, 0.9]);
}

#[test]
fn garbled_fingers_are_refused() {
    for (case, reason) in [
        ("column_missing", "header must be"),
        ("number_unparsable", "`5.0e-8.1` is not a number"),
        ("number_infinite", "`inf` is not a finite number"),
        ("number_nan", "`nan` is not a finite number"),
        ("corner_unknown", "corner `ss` is not in design one_corner"),
        ("corner_missing", "no A/A rows at corner tt"),
        ("currents_falling", "currents of corner tt do not rise"),
        ("finger_size", "2 um / 5 um finger"),
        ("candidate_missing", "no row of candidate unit"),
    ] {
        println!("check: {case} is refused with `{reason}`");
        let error = format!("{:#}", load(case).expect_err(&format!("{case} must be refused")));
        assert!(error.contains(reason), "{case}: {error}");
    }
}

#[test]
fn range_of_zero_low_is_refused() {
    println!("check: range_low_zero is refused");
    let loaded = load("range_low_zero");
    assert!(loaded.is_err(), "accepted with inputs {:?}", loaded.map(|finger| finger.inputs()).ok());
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
        let case = Case {
            name: "bounds".to_string(),
            corners: vec![CaseCorner { corner: "tt".to_string(), vdd: VDD, tested, defective, injecting: flat(10e-9) }],
        };
        let verdict = judge(&case, &finger, 1, 1, TOLERANCE).expect("verdict");
        assert_eq!((verdict.safe, verdict.detects[0]), (safe, detects), "{verdict:?}");
    }
}

#[test]
fn sized_design_gives_every_branch_the_finger_ratio() {
    let template = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let sizing = Sizing {
        inputs: vec![2, 4, 6],
        outputs: vec![3, 5, 8],
        used: vec![dubiq::design::State::parse("100010", 3, 3).expect("word")],
        tried: 1,
    };

    println!("check: ratio 1 copies Q1 to Q4 and Q2 to Q3, and the gate area counts all four");
    let finger = finger_two_to_four();
    let design = dubiq::size::sized_design(&template, &finger, &sizing).expect("sized");
    let q4: Vec<u32> = design.inputs.iter().map(|branch| branch.q4).collect();
    let q3: Vec<u32> = design.outputs.iter().map(|branch| branch.q3).collect();
    assert_eq!((q4, q3), (vec![2, 4, 6], vec![3, 5, 8]));
    assert_eq!(design.used, sizing.used);
    let area = dubiq::size::gate_area_um2(&design);
    assert!((area - 2.0 * 28.0 * 20.0).abs() < 1e-9, "{area}");

    println!("check: ratio 0.5 halves Q3 and Q4, and refuses a branch of an odd count");
    let mut half = finger_two_to_four();
    half.ratio = 0.5;
    let design = dubiq::size::sized_design(&template, &half, &sizing);
    let error = format!("{:#}", design.expect_err("odd count refused"));
    assert!(error.contains("ratio 0.5") && error.contains("1.5 fingers for 3"), "{error}");
    let even = Sizing { inputs: vec![2, 4, 6], outputs: vec![2, 4, 8], ..sizing };
    let design = dubiq::size::sized_design(&template, &half, &even).expect("sized");
    let q3: Vec<u32> = design.outputs.iter().map(|branch| branch.q3).collect();
    assert_eq!(q3, vec![1, 2, 4]);
}
