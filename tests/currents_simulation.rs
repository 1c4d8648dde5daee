//! Currents against a second simulation

mod common;

use std::path::{Path, PathBuf};

use common::figure;

use dubiq::currents::{Currents, Half, Role};
use dubiq::design::Design;
use dubiq::netlist;

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Point of the comparison: NAND inputs high, NOR inputs low, at VREF of tt
const COMBINATION: &str = "1100";
const CORNER: &str = "tt";

/// Band edges of tt compared, the lower one simulated a second time
const LOWER_EDGE: &str = "tt_lower";
const UPPER_EDGE: &str = "tt_upper";

/// Deck with one NAND, one NOR and the switches, each on its own virtual ground
///
/// For a half alone the switches are simulated too, and their current is left out.
fn deck(design: &Design, corner: &str, half: Half, role: Role) -> String {
    let corner = design.corner(corner).expect("corner of the demonstrator");
    let vdd = corner.vdd;
    let vref = design.vref;

    // Set the switches as the bench does for this half and role
    let right_tested = (half == Half::Right) == (role == Role::Tested);
    let tsel = if right_tested { vdd } else { 0.0 };
    let other = if role == Role::Injecting {
        vref
    } else {
        vdd - netlist::INJCT_HEADROOM_V
    };
    let (this_ground, other_ground) = match half {
        Half::Left => ("switch_ground", "other_ground"),
        Half::Right => ("other_ground", "switch_ground"),
    };
    format!(
        "* Second simulation: one NAND, one NOR and the switches of the {half} half as {role} half\n\
         .lib cornerMOSlv.lib mos_{process}\n\
         .temp {temperature}\n\
         .include sg13g2_stdcell.spice\n\
         .include switches.spice\n\
         vdd vdd 0 {vdd}\n\
         vhigh high 0 {vdd}\n\
         vlow low 0 0\n\
         vnand nand_ground 0 {vref}\n\
         xnand nand_out high high vdd nand_ground sg13g2_nand2_1\n\
         vnor nor_ground 0 {vref}\n\
         xnor nor_out low low vdd nor_ground sg13g2_nor2_1\n\
         vswitch switch_ground 0 {vref}\n\
         vother other_ground 0 {other}\n\
         vt_enb t_enb 0 0\n\
         vtsel tsel 0 {tsel}\n\
         xswitches {this_ground} {other_ground} injct bias t_enb tsel vdd 0 switches\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         echo \"nand_a = $&i(vnand)\"\n\
         echo \"nor_a = $&i(vnor)\"\n\
         echo \"switch_a = $&i(vswitch)\"\n\
         .endc\n\
         .end\n",
        process = corner.process,
        temperature = corner.temperature,
    )
}

#[test]
fn bench_current_matches_gates_simulated_alone() {
    let design = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let currents = Currents::load(&crate_path("designs/currents/demonstrator.csv"), &design)
        .expect("committed currents load");

    for (half, role) in [(Half::Left, Role::Tested), (Half::Right, Role::Injecting), (Half::Left, Role::Alone)] {
        println!("check: {half} half as {role} half, combination {COMBINATION} at {CORNER}, VGND at VREF");

        // Run the gates and the switches alone
        let log = common::ngspice(
            &format!("currents_simulation_{half}_{role}"),
            &[("switches.spice", netlist::switches(&design)), ("check.sp", deck(&design, CORNER, half, role))],
        );

        // Add the gates times their counts and the switches
        let (nand, nor, switch, expected) = summed(&design, &log, role);
        let bench = currents
            .current(half, role, COMBINATION, CORNER, design.vref)
            .expect("point in the currents file");
        println!(
            "  nand {nand:.4e} A x {}, nor {nor:.4e} A x {}, switches {switch:.4e} A, sum {expected:.4e} A, bench {bench:.4e} A",
            design.cut.nand_gates, design.cut.nor_gates
        );

        // Hold the sum to 1 %, far inside a factor of two or a swapped half
        assert!(expected > 0.0, "the gates must leak into the virtual ground");
        let error = (bench / expected - 1.0).abs();
        assert!(error < 0.01, "bench {bench:e} A against {expected:e} A, {:.2} % apart", 100.0 * error);
    }
}

/// Currents of one NAND, one NOR and the switches, and their sum for the half, in A
fn summed(design: &Design, log: &str, role: Role) -> (f64, f64, f64, f64) {
    let nand = figure(log, "nand_a");
    let nor = figure(log, "nor_a");
    // A half alone has no switches
    let switch = if role == Role::Alone { 0.0 } else { figure(log, "switch_a") };
    let cut = design.cut;
    (nand, nor, switch, f64::from(cut.nand_gates) * nand + f64::from(cut.nor_gates) * nor + switch)
}

#[test]
fn band_edge_current_matches_a_second_simulation() {
    let design = Design::load(&crate_path("designs/demonstrator.toml")).expect("demonstrator loads");
    let currents = Currents::load(&crate_path("designs/currents/demonstrator.csv"), &design)
        .expect("committed currents load");
    let (half, role) = (Half::Left, Role::Tested);
    println!("check: {half} half as {role} half, combination {COMBINATION} at {LOWER_EDGE}, VGND at VREF");

    // Run the gates and the switches alone at the lower edge
    let log = common::ngspice(
        "currents_simulation_band_edge",
        &[("switches.spice", netlist::switches(&design)), ("check.sp", deck(&design, LOWER_EDGE, half, role))],
    );
    let (nand, nor, switch, expected) = summed(&design, &log, role);
    let lower = currents.current(half, role, COMBINATION, LOWER_EDGE, design.vref).expect("point at the lower edge");
    let upper = currents.current(half, role, COMBINATION, UPPER_EDGE, design.vref).expect("point at the upper edge");
    println!(
        "  nand {nand:.4e} A, nor {nor:.4e} A, switches {switch:.4e} A, sum {expected:.4e} A, bench {lower:.4e} A at {LOWER_EDGE} and {upper:.4e} A at {UPPER_EDGE}"
    );

    // Hold the lower edge to 1 % and the upper edge far outside it, so that swapped temperatures fail
    let error = (lower / expected - 1.0).abs();
    assert!(error < 0.01, "bench {lower:e} A against {expected:e} A, {:.2} % apart", 100.0 * error);
    let apart = (upper / expected - 1.0).abs();
    println!("  the upper edge lies {:.1} % from the second simulation at the lower edge", 100.0 * apart);
    assert!(apart > 0.05, "the edges differ by {:.2} %, too little to tell them apart", 100.0 * apart);
}
