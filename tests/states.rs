//! State and gain tests

use std::path::Path;

use dubiq::design::{Design, State};
use dubiq::states;

/// The demonstrator design
fn demonstrator() -> Design {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/demonstrator.toml");
    Design::load(&path).expect("demonstrator loads")
}

/// Read a word of the demonstrator
fn state(word: &str) -> State {
    State::parse(word, 3, 3).expect("word reads")
}

#[test]
fn gain_against_hand_calculation() {
    let design = demonstrator();

    // Q1 fingers 2, 3, 10 and Q2 fingers 5, 10, 20, from the design file
    println!("check: 100011 selects Q1 2 and Q2 10 + 20, gain 30/2 = 15");
    let gain = state("100011").gain(&design);
    assert!((gain - 15.0).abs() < 1e-12, "gain {gain}");

    println!("check: with inputs and outputs swapped the same selection gives 2/30 = 1/15");
    let mut swapped = design.clone();
    swapped.inputs = design
        .outputs
        .iter()
        .map(|branch| dubiq::design::InputBranch {
            q1: branch.q2,
            q4: branch.q3,
        })
        .collect();
    swapped.outputs = design
        .inputs
        .iter()
        .map(|branch| dubiq::design::OutputBranch {
            q2: branch.q1,
            q3: branch.q4,
        })
        .collect();
    let inverse = state("011100").gain(&swapped);
    assert!((inverse - 1.0 / 15.0).abs() < 1e-12, "gain {inverse}");
}

#[test]
fn used_gains_against_hand_calculation() {
    let design = demonstrator();

    // Active Q2 over active Q1 fingers of every used state, worked out here
    let expected = [
        ("100001", 20.0 / 2.0),
        ("100011", 30.0 / 2.0),
        ("010010", 10.0 / 3.0),
        ("010001", 20.0 / 3.0),
        ("010011", 30.0 / 3.0),
        ("001100", 5.0 / 10.0),
        ("001010", 10.0 / 10.0),
        ("001110", 15.0 / 10.0),
        ("001001", 20.0 / 10.0),
        ("001011", 30.0 / 10.0),
    ];
    assert_eq!(design.used.len(), expected.len());
    for (used, (word, gain)) in design.used.iter().zip(expected) {
        println!("check: used state {word} has gain {gain:.4}");
        assert_eq!(used.word(), word);
        assert!(
            (used.gain(&design) - gain).abs() < 1e-12,
            "{word}: gain {}",
            used.gain(&design)
        );
    }
}

#[test]
fn state_count() {
    println!("check: three inputs and three outputs give (2^3 - 1)(2^3 - 1) = 49 states");
    let design = demonstrator();
    let all = states::all(&design);
    assert_eq!(all.len(), 49);

    println!("check: every state is distinct and selects an input and an output");
    for (index, state) in all.iter().enumerate() {
        assert!(
            state.inputs.contains(&true) && state.outputs.contains(&true),
            "{state}"
        );
        assert!(!all[..index].contains(state), "{state} twice");
    }

    println!("check: every used state is among them");
    for used in &design.used {
        assert!(all.contains(used), "{used}");
    }
}

#[test]
fn word_reads_and_writes() {
    println!("check: 100011 reads as input 1 and outputs 2 and 3, SEL1 first, and writes back");
    let state = state("100011");
    assert_eq!(state.inputs, [true, false, false]);
    assert_eq!(state.outputs, [false, true, true]);
    assert_eq!(state.word(), "100011");
    assert_eq!(state.to_string(), "100011");

    println!("check: bad words are refused");
    for word in ["10001", "1000011", "10a011", "000011", "100000", ""] {
        let error = State::parse(word, 3, 3).expect_err(word);
        println!("  {word}: {error}");
    }
}

#[test]
fn report_lists_every_state() {
    println!("check: dubiq states prints 49 states with gains and marks the 10 used ones");
    let design = demonstrator();
    let report = states::report(&design);
    print!("{report}");
    let lines: Vec<&str> = report
        .lines()
        .filter(|line| line.starts_with(['0', '1']))
        .collect();
    assert_eq!(lines.len(), 49);
    assert_eq!(
        lines.iter().filter(|line| line.ends_with("used")).count(),
        10
    );
    let line = lines
        .iter()
        .find(|line| line.starts_with("100011"))
        .expect("100011 listed");
    let fields: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(fields, ["100011", "30/2", "15", "used"]);
}
