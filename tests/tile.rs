//! Tiler tests

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use dubiq::design::Design;
use dubiq::rules::Rules;
use gds21::{GdsElement, GdsLibrary};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Write the demonstrator views into a fresh folder
fn write_demonstrator(name: &str) -> PathBuf {
    let design = Design::load(&root().join("designs/demonstrator.toml")).expect("demonstrator loads");
    let rules = Rules::load(&root().join("rules/sg13g2.toml")).expect("rules load");
    let out = std::env::temp_dir().join(format!("dubiq-tile-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    dubiq::tile::write(&design, &rules, &out).expect("tiler writes");
    out
}

/// Count the references to each structure kind in the top cell
///
/// A kind that rows of several frames hold has a copy for each frame, named
/// with a suffix such as _f3, and counts under its bare name.
fn references(gds: &GdsLibrary, top: &str) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    let cell = gds.structs.iter().find(|s| s.name == top).expect("top cell");
    for elem in &cell.elems {
        if let GdsElement::GdsStructRef(r) = elem {
            *counts.entry(dubiq::tile::plan::structure_kind(&r.name).to_string()).or_insert(0) += 1;
        }
    }
    counts
}

/// Bounding box of a structure with its references flattened, in database units
fn bounding_box(gds: &GdsLibrary, name: &str, dx: i64, dy: i64, bbox: &mut Option<(i64, i64, i64, i64)>) {
    let cell = gds.structs.iter().find(|s| s.name == name).expect("structure");
    for elem in &cell.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                for p in &b.xy {
                    let (x, y) = (p.x as i64 + dx, p.y as i64 + dy);
                    *bbox = Some(match *bbox {
                        None => (x, y, x, y),
                        Some((x0, y0, x1, y1)) => (x0.min(x), y0.min(y), x1.max(x), y1.max(y)),
                    });
                }
            }
            GdsElement::GdsStructRef(r) => bounding_box(gds, &r.name, dx + r.xy.x as i64, dy + r.xy.y as i64, bbox),
            _ => {}
        }
    }
}

#[test]
fn finger_counts_match_the_design() {
    println!("checking the finger count of every branch in the written GDS");
    let design = Design::load(&root().join("designs/demonstrator.toml")).unwrap();
    let out = write_demonstrator("fingers");
    let gds = GdsLibrary::load(out.join("pcma/pcma.gds")).expect("GDS reads back");
    let counts = references(&gds, "pcma");
    let n = design.inputs.len();
    let count = |name: String| counts.get(&name).copied().unwrap_or(0);
    for (i, branch) in design.inputs.iter().enumerate() {
        let k = i + 1;
        println!("  input branch {k}: q1 {} q4 {}", branch.q1, branch.q4);
        assert_eq!(count(format!("pcma_q1_b{k}")), branch.q1 as usize, "Q1 fingers of branch {k}");
        assert_eq!(count(format!("pcma_sw_b{k}")), 1, "one switch finger in branch {k}");
    }
    for (j, branch) in design.outputs.iter().enumerate() {
        let k = n + j + 1;
        println!("  output branch {k}: q2 {} q3 {}", branch.q2, branch.q3);
        assert_eq!(count(format!("pcma_q2_b{k}")), branch.q2 as usize, "Q2 fingers of branch {k}");
        assert_eq!(count(format!("pcma_q3_b{k}")), branch.q3 as usize, "Q3 fingers of branch {k}");
        assert_eq!(count(format!("pcma_sw_b{k}")), branch.q3 as usize, "switch fingers of branch {k}");
    }
    let q4: usize = design.inputs.iter().map(|branch| branch.q4 as usize).sum();
    println!("  common Q4: {q4}, amplifier: 1 replica, 2 loads, 5 x {} pMOS", design.amplifier.pair_fingers);
    assert_eq!(count("pcma_q4".into()), q4, "fingers of the common Q4");
    assert_eq!(count("pcma_replica".into()), 1, "one replica finger");
    assert_eq!(count("pcma_load".into()) + count("pcma_load_out".into()), 2, "two loads");
    let fingers = design.amplifier.pair_fingers as usize;
    assert_eq!(count("pcma_mirror".into()), fingers, "mirror fingers");
    assert_eq!(count("pcma_tail".into()), 2 * fingers, "tail fingers");
    assert_eq!(count("pcma_pair_gate".into()) + count("pcma_pair_common".into()), 2 * fingers, "pair fingers");
    println!("  dummies: {} in the Q1/Q2 array, {} in the Q3/Q4 array", count("pcma_dummy_q12".into()), count("pcma_dummy_q34".into()));
    assert!(count("pcma_dummy_q12".into()) >= 2 && count("pcma_dummy_q34".into()) >= 2);
    assert_eq!(count("pcma_guard".into()), 1, "one guard ring");
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn lef_size_is_the_gds_box() {
    println!("checking that the LEF SIZE equals the GDS bounding box");
    let out = write_demonstrator("lef");
    let gds = GdsLibrary::load(out.join("pcma/pcma.gds")).expect("GDS reads back");
    let mut bbox = None;
    bounding_box(&gds, "pcma", 0, 0, &mut bbox);
    let (x0, y0, x1, y1) = bbox.expect("cell has shapes");
    println!("  GDS box from ({x0}, {y0}) to ({x1}, {y1}) nm");
    assert_eq!((x0, y0), (0, 0), "the box starts at the origin");

    let lef = lef21::LefLibrary::open(out.join("pcma/pcma.lef")).expect("LEF reads back");
    let cell = lef.macros.iter().find(|m| m.name == "pcma").expect("macro pcma");
    let (width, height) = cell.size.expect("SIZE");
    let nm = |d: lef21::LefDecimal| (d * lef21::LefDecimal::new(1000, 0)).round().to_string().parse::<i64>().unwrap();
    println!("  LEF SIZE {width} BY {height} um");
    assert_eq!((nm(width), nm(height)), (x1 - x0, y1 - y0));
    assert!(matches!(cell.class, Some(lef21::LefMacroClass::Block { .. })), "CLASS BLOCK");
    let pins: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    println!("  pins {pins:?}");
    assert_eq!(pins, ["INJCT", "BIAS", "SEL1", "SEL2", "SEL3", "SEL4", "SEL5", "SEL6", "VDD", "VSS"]);
    let _ = std::fs::remove_dir_all(&out);
}

fn refuse(case: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tile").join(case);
    let error = Rules::load(&path).expect_err("bad rules file is refused");
    format!("{error:#}")
}

#[test]
fn rules_reader_refuses_a_missing_value() {
    println!("checking that a rules file without metal1.space is refused");
    let message = refuse("missing_value.toml");
    println!("  {message}");
    assert!(message.contains("space"), "the message names the missing value");
}

#[test]
fn rules_reader_refuses_a_garbled_file() {
    println!("checking that a garbled rules file is refused");
    let message = refuse("garbled.toml");
    println!("  {message}");
}

#[test]
fn rules_reader_refuses_an_off_grid_value() {
    println!("checking that a width off the 5 nm grid is refused");
    let message = refuse("off_grid.toml");
    println!("  {message}");
    assert!(message.contains("metal1.width"));
}

#[test]
fn kit_rules_load() {
    println!("checking that rules/sg13g2.toml loads in nm");
    let rules = Rules::load(&root().join("rules/sg13g2.toml")).expect("rules load");
    assert_eq!(rules.grid, 5);
    assert_eq!(rules.metal1.space, 180);
    assert_eq!(rules.metal.area, 144_000);
}

#[test]
fn frame_copies_count_under_their_kind() {
    println!("checking that a frame copy's name gives its kind and other names stay whole");
    use dubiq::tile::plan::structure_kind;
    assert_eq!(structure_kind("pcma_sw_b6_f3"), "pcma_sw_b6");
    assert_eq!(structure_kind("pcma_dummy_q12_f10"), "pcma_dummy_q12");
    assert_eq!(structure_kind("pcma_tg_n_b4"), "pcma_tg_n_b4");
    assert_eq!(structure_kind("pcma_q4_f"), "pcma_q4_f");
    assert_eq!(structure_kind("pcma_f2x"), "pcma_f2x");
}
