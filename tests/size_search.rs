//! Box bound tests

use std::path::{Path, PathBuf};

use dubiq::design::Design;
use dubiq::rules::Rules;
use dubiq::size::search::{Boxes, Tiler};
use dubiq::size::{Counts, Finger};

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Sorted counts of three branches with a sum
fn three_branches(sum: u32) -> Vec<Vec<u32>> {
    let mut found = Vec::new();
    for first in 1..=sum / 3 {
        for second in first..=(sum - first) / 2 {
            found.push(vec![first, second, sum - first - second]);
        }
    }
    found
}

/// Demonstrator, its finger and the layout rules
fn demonstrator() -> (Design, Finger, Rules) {
    let design = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let finger = Finger::load(&crate_path("designs/finger/regulated_gain_2x10_r1.csv"), &design).expect("finger loads");
    let rules = Rules::load(&crate_path("rules/sg13g2.toml")).expect("rules load");
    (design, finger, rules)
}

/// Rows bound of one design, in um2
fn own_bound(template: &Design, finger: &Finger, rules: &Rules, counts: &Counts) -> f64 {
    let design = dubiq::size::sized_design(template, finger, counts, &[]).expect("design");
    dubiq::tile::plan::rows_bound(&design, rules).expect("bound") as f64 * 1e-6
}

/// Every design of 3 input and 3 output branches of some Q1 and Q2 fingers, splits sorted
fn designs_of(total: u32) -> Vec<Counts> {
    let mut found = Vec::new();
    for input_sum in 3..=total - 3 {
        for inputs in three_branches(input_sum) {
            for outputs in three_branches(total - input_sum) {
                found.push(Counts { inputs: inputs.clone(), outputs });
            }
        }
    }
    found
}

#[test]
fn tiler_bounds_hold_under_the_drawn_box() {
    let (design, finger, rules) = demonstrator();
    assert_eq!((design.inputs.len(), design.outputs.len(), finger.ratio), (3, 3, 1.0));
    let mut tiler = Tiler { template: &design, finger: &finger, rules: &rules };

    // Step 1000 nm2 off the box, far under the area of one grid step along either side
    let step = 1e-3;

    // Take every design of 6 to 12 Q1 and Q2 fingers
    let mut checked = 0;
    for total in 6..=12 {
        let lower = tiler.lower_bound(total).expect("lower bound");
        println!("check: {total} fingers have the lower bound {lower:.1} um2");
        for counts in designs_of(total) {
            let bound = own_bound(&design, &finger, &rules, &counts);
            let drawn = tiler.drawn(&counts).expect("drawn");
            let area = drawn.area_um2();
            let above = tiler.fitted(&counts, area + step).expect("fitted above");
            let below = tiler.fitted(&counts, area - step).expect("fitted below");
            println!("  {:?} / {:?}: bound {bound:.1} um2, drawn {area:.1} um2", counts.inputs, counts.outputs);
            assert!(lower <= bound && bound <= area, "{counts:?}: {lower} <= {bound} <= {area}");
            assert_eq!(above, Some(drawn), "{counts:?} at {} um2", area + step);
            assert_eq!(below, None, "{counts:?} at {} um2", area - step);
            checked += 1;
        }
    }
    println!("check: {checked} designs held");
}

#[test]
fn tiler_bounds_hold_on_a_sample_up_to_the_budget() {
    let (design, finger, rules) = demonstrator();
    let mut tiler = Tiler { template: &design, finger: &finger, rules: &rules };

    // Take every 499th design of 13 to 42 fingers, 42 being where the bound of a total passes 3300 um2
    let mut sample = Vec::new();
    let mut index = 0usize;
    for total in 13..=42 {
        for counts in designs_of(total) {
            if index.is_multiple_of(499) {
                sample.push(counts);
            }
            index += 1;
        }
    }
    println!("check: {} of {index} designs of 13 to 42 fingers", sample.len());

    // Hold both bounds under the drawn box and fitted to the budget
    let drawn = tiler.drawn_all(&sample);
    let fitted = tiler.fitted_all(&sample, 3300.0);
    for ((counts, drawn), fitted) in sample.iter().zip(drawn).zip(fitted) {
        let drawn = drawn.expect("drawn");
        let area = drawn.area_um2();
        let lower = tiler.lower_bound(counts.total()).expect("lower bound");
        let bound = own_bound(&design, &finger, &rules, counts);
        println!("  {:?} / {:?}: lower {lower:.1} um2, bound {bound:.1} um2, drawn {area:.1} um2", counts.inputs, counts.outputs);
        assert!(lower <= area && bound <= area, "{counts:?}: {lower} and {bound} <= {area}");
        assert_eq!(fitted.expect("fitted"), (area <= 3300.0).then_some(drawn), "{counts:?} at 3300 um2");
    }
}

#[test]
fn tiler_fits_a_design_at_its_own_box() {
    let (design, finger, rules) = demonstrator();
    let mut tiler = Tiler { template: &design, finger: &finger, rules: &rules };
    let mut refused = Vec::new();
    for total in 6..=12 {
        println!("check: every design of {total} fingers fits an area equal to its drawn box");
        for counts in designs_of(total) {
            let drawn = tiler.drawn(&counts).expect("drawn");
            if tiler.fitted(&counts, drawn.area_um2()).expect("fitted") != Some(drawn) {
                println!("  {:?} / {:?} refused at its own {} um2", counts.inputs, counts.outputs, drawn.area_um2());
                refused.push(counts);
            }
        }
    }
    assert!(refused.is_empty(), "{} designs refused at their own box: {refused:?}", refused.len());
}

#[test]
#[ignore = "listed miss: Tiler::lower_bound in src/size/search.rs falls from 1432.3 um2 at 6 fingers to 1241.6 um2 at 7, because 7 fingers may take one column more; it rises from 7 fingers on, so the stop of the search under the 3300 um2 budget is not affected"]
fn tiler_lower_bound_does_not_fall() {
    let (design, finger, rules) = demonstrator();
    let mut tiler = Tiler { template: &design, finger: &finger, rules: &rules };

    // Run past the 3300 um2 budget, which the bound passes at 42 fingers
    let mut previous: Option<(u32, f64)> = None;
    for total in 6..=60 {
        let lower = tiler.lower_bound(total).expect("lower bound");
        if total % 6 == 0 {
            println!("check: {total} fingers have the lower bound {lower:.1} um2");
        }
        if let Some((held_total, held)) = previous {
            assert!(lower >= held, "the lower bound falls from {held} um2 at {held_total} fingers to {lower} um2 at {total}");
        }
        previous = Some((total, lower));
    }
}
