//! Floorplan tests

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use dubiq::design::Design;
use dubiq::rules::Rules;
use dubiq::tile::plan::{self, Floorplan, Placed};
use gds21::{GdsElement, GdsLibrary};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn rules() -> Rules {
    Rules::load(&root().join("rules/sg13g2.toml")).expect("rules load")
}

/// Demonstrator text with its branches replaced, each branch as (Q1 or Q2, Q4 or Q3)
fn design_text(inputs: &[(u32, u32)], outputs: &[(u32, u32)]) -> String {
    let text = std::fs::read_to_string(root().join("designs/demonstrator.toml")).expect("demonstrator");
    let mut kept = Vec::new();
    let mut in_branch = false;
    for line in text.lines() {
        if line == "[[input]]" || line == "[[output]]" {
            in_branch = true;
            continue;
        }
        if in_branch && (line.starts_with("q") || line.is_empty()) {
            continue;
        }
        in_branch = false;
        kept.push(line.to_string());
    }
    let mut text = kept.join("\n");
    for (q1, q4) in inputs {
        text += &format!("\n\n[[input]]\nq1 = {q1}\nq4 = {q4}");
    }
    for (q2, q3) in outputs {
        text += &format!("\n\n[[output]]\nq2 = {q2}\nq3 = {q3}");
    }
    text + "\n"
}

fn design(name: &str, inputs: &[(u32, u32)], outputs: &[(u32, u32)]) -> Design {
    Design::parse(name, name, &design_text(inputs, outputs)).expect("design reads")
}

fn ratio_one(counts: &[u32]) -> Vec<(u32, u32)> {
    counts.iter().map(|&n| (n, n)).collect()
}

/// Designs of three and three branches that the sizer may write
fn sweep() -> Vec<Design> {
    vec![
        design("demonstrator", &ratio_one(&[2, 3, 10]), &ratio_one(&[5, 10, 20])),
        design("least_usable", &ratio_one(&[1, 4, 5]), &ratio_one(&[2, 4, 5])),
        design("ones", &ratio_one(&[1, 1, 1]), &ratio_one(&[1, 1, 1])),
        design("one_of_one", &ratio_one(&[1, 4, 4]), &ratio_one(&[4, 4, 4])),
        design("fours", &ratio_one(&[4, 4, 4]), &ratio_one(&[4, 4, 4])),
        design("fives", &ratio_one(&[5, 5, 5]), &ratio_one(&[5, 5, 5])),
        design("sixes", &ratio_one(&[6, 6, 6]), &ratio_one(&[6, 6, 6])),
        design("odd", &ratio_one(&[3, 3, 4]), &ratio_one(&[3, 4, 4])),
        design("odd_all", &ratio_one(&[3, 5, 7]), &ratio_one(&[9, 11, 13])),
        design("unequal", &ratio_one(&[1, 7, 40]), &ratio_one(&[2, 13, 40])),
        design("ratio_two", &[(2, 4), (3, 6), (5, 10)], &[(2, 4), (4, 8), (5, 10)]),
        design("ratio_half", &[(2, 1), (4, 2), (6, 3)], &[(2, 1), (4, 2), (6, 3)]),
        design("largest", &ratio_one(&[40, 40, 40]), &ratio_one(&[40, 40, 40])),
    ]
}

/// Figures read back from a written GDS
struct Written {
    width: i64,
    height: i64,
    /// Activ box of every instance of the top cell, by kind
    activ: BTreeMap<String, Vec<(i64, i64, i64, i64)>>,
}

fn read_back(path: &Path) -> Written {
    let gds = GdsLibrary::load(path).expect("GDS reads back");
    let structures: BTreeMap<&str, &gds21::GdsStruct> = gds.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let boxes = |name: &str, layer: Option<i16>| -> Option<(i64, i64, i64, i64)> {
        let mut found: Option<(i64, i64, i64, i64)> = None;
        for elem in &structures[name].elems {
            if let GdsElement::GdsBoundary(b) = elem {
                if layer.is_some_and(|l| b.layer != l) {
                    continue;
                }
                for p in &b.xy {
                    let (x, y) = (p.x as i64, p.y as i64);
                    found = Some(match found {
                        None => (x, y, x, y),
                        Some((x0, y0, x1, y1)) => (x0.min(x), y0.min(y), x1.max(x), y1.max(y)),
                    });
                }
            }
        }
        found
    };
    let top = structures["pcma"];
    let mut bbox = boxes("pcma", None).expect("top shapes");
    let mut activ: BTreeMap<String, Vec<(i64, i64, i64, i64)>> = BTreeMap::new();
    for elem in &top.elems {
        if let GdsElement::GdsStructRef(r) = elem {
            let (dx, dy) = (r.xy.x as i64, r.xy.y as i64);
            if let Some((x0, y0, x1, y1)) = boxes(&r.name, None) {
                bbox = (bbox.0.min(x0 + dx), bbox.1.min(y0 + dy), bbox.2.max(x1 + dx), bbox.3.max(y1 + dy));
            }
            if let Some((x0, y0, x1, y1)) = boxes(&r.name, Some(1)) {
                activ.entry(plan::structure_kind(&r.name).to_string()).or_default().push((x0 + dx, y0 + dy, x1 + dx, y1 + dy));
            }
        }
    }
    Written { width: bbox.2 - bbox.0, height: bbox.3 - bbox.1, activ }
}

/// Write the GDS of a design into a fresh folder of the test and read it back
///
/// Each test writes under its own folder, because the tests of this file run
/// at once and would otherwise remove each other's files.
fn write(test: &str, design: &Design, rules: &Rules) -> (Written, PathBuf) {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("floorplan-{test}-{}", design.name));
    let _ = std::fs::remove_dir_all(&out);
    dubiq::tile::write(design, rules, &out).expect("tiler writes");
    (read_back(&out.join("pcma/pcma.gds")), out)
}

/// Centroid of each finger kind against the centre of its array, from the Activ of the written fingers
fn centroids(written: &Written) -> BTreeMap<String, (i64, i64)> {
    let mut offsets = BTreeMap::new();
    for (array, members) in [("q34", ["pcma_q3", "pcma_q4", "pcma_dummy_q34"]), ("q12", ["pcma_q1", "pcma_q2", "pcma_replica"])] {
        let dummy = format!("pcma_dummy_{array}");
        let centre = |b: &(i64, i64, i64, i64)| ((b.0 + b.2) as f64 / 2.0, (b.1 + b.3) as f64 / 2.0);
        let points: Vec<(String, (f64, f64))> = written
            .activ
            .iter()
            .filter(|(name, _)| members.iter().any(|m| name.starts_with(m)) || **name == dummy)
            .flat_map(|(name, boxes)| boxes.iter().map(move |b| (name.clone(), centre(b))))
            .collect();
        let low_x = points.iter().map(|p| p.1 .0).fold(f64::MAX, f64::min);
        let high_x = points.iter().map(|p| p.1 .0).fold(f64::MIN, f64::max);
        let low_y = points.iter().map(|p| p.1 .1).fold(f64::MAX, f64::min);
        let high_y = points.iter().map(|p| p.1 .1).fold(f64::MIN, f64::max);
        for name in written.activ.keys().filter(|n| members.iter().any(|m| n.starts_with(m))) {
            let own: Vec<(f64, f64)> = points.iter().filter(|p| &p.0 == name).map(|p| p.1).collect();
            let n = own.len() as f64;
            let x = own.iter().map(|p| p.0).sum::<f64>() / n - (low_x + high_x) / 2.0;
            let y = own.iter().map(|p| p.1).sum::<f64>() / n - (low_y + high_y) / 2.0;
            offsets.insert(name.clone(), (x.round() as i64, y.round() as i64));
        }
    }
    offsets
}

#[test]
fn every_design_of_the_sweep_is_drawn_and_matches_its_floorplan() {
    println!("checking box, finger counts, gate share and centroids of the written GDS against the floorplan");
    let rules = rules();
    for design in sweep() {
        let start = std::time::Instant::now();
        let floorplan = plan::floorplan(&design, &rules).unwrap_or_else(|e| panic!("{}: {e:#}", design.name));
        let took = start.elapsed();
        let (written, out) = write("sweep", &design, &rules);
        println!(
            "  {}: {} columns, rows {:?}, {} ties, box {:.3} by {:.3} um, share {:.1} %, floorplan in {} ms",
            design.name,
            floorplan.columns,
            floorplan.array_rows,
            floorplan.ties,
            floorplan.width as f64 / 1e3,
            floorplan.height as f64 / 1e3,
            100.0 * floorplan.gate_share(),
            took.as_millis()
        );

        // Compare the box
        assert_eq!((written.width, written.height), (floorplan.width, floorplan.height), "{} box", design.name);

        // Count the fingers of every branch
        let n = design.inputs.len();
        let count = |name: &str| written.activ.get(name).map_or(0, Vec::len);
        for (i, b) in design.inputs.iter().enumerate() {
            assert_eq!(count(&format!("pcma_q1_b{}", i + 1)), b.q1 as usize, "{} Q1 of branch {}", design.name, i + 1);
        }
        for (j, b) in design.outputs.iter().enumerate() {
            let k = n + j + 1;
            assert_eq!(count(&format!("pcma_q2_b{k}")), b.q2 as usize, "{} Q2 of branch {k}", design.name);
            assert_eq!(count(&format!("pcma_q3_b{k}")), b.q3 as usize, "{} Q3 of branch {k}", design.name);
            assert_eq!(count(&format!("pcma_sw_b{k}")), b.q3 as usize, "{} switches of branch {k}", design.name);
        }
        let q4: u32 = design.inputs.iter().map(|b| b.q4).sum();
        assert_eq!(count("pcma_q4"), q4 as usize, "{} common Q4", design.name);

        // Recompute the gate share from the written fingers
        let unit = (design.finger.width * 1000.0).round() as i64 * (design.finger.length * 1000.0).round() as i64;
        let fingers: usize = written.activ.iter().filter(|(name, _)| ["pcma_q1", "pcma_q2", "pcma_q3", "pcma_q4"].iter().any(|p| name.starts_with(p))).map(|(_, v)| v.len()).sum();
        assert_eq!(fingers as i64 * unit, floorplan.gate_area, "{} gate area", design.name);

        // Recompute every centroid from the written Activ
        let read = centroids(&written);
        for c in &floorplan.centroids {
            let (dx, dy) = read[&c.branch];
            assert!((dx - c.dx).abs() <= 1 && (dy - c.dy).abs() <= 1, "{} {}: floorplan ({}, {}), GDS ({dx}, {dy})", design.name, c.branch, c.dx, c.dy);
        }
        let _ = std::fs::remove_dir_all(&out);
    }
}

#[test]
fn every_branch_centroid_lies_within_one_finger_pitch() {
    println!("checking each branch centroid within one finger pitch of its array's centre in both axes");
    let rules = rules();
    for design in sweep() {
        let floorplan = plan::floorplan(&design, &rules).expect("floorplan");
        for c in floorplan.centroids.iter().filter(|c| c.branch != "pcma_replica") {
            let (x, y) = (c.dx as f64 / c.pitch_x as f64, c.dy as f64 / c.pitch_y.max(1) as f64);
            if x.abs() > 0.0 || y.abs() > 0.0 {
                println!("  {} {} of {} fingers: {x:.2}, {y:.2} pitches", design.name, c.branch, c.fingers);
            }
            assert!(x.abs() <= 1.0 && y.abs() <= 1.0, "{} {} is off by {x:.2}, {y:.2} pitches", design.name, c.branch);
        }
    }
}

#[test]
fn a_last_row_that_is_not_full_keeps_its_slots() {
    println!("checking that 13 Q3 and Q4 fingers on 5 columns keep 7 slots in each row");
    let rules = rules();
    let design = design("partial", &ratio_one(&[1, 2, 3]), &ratio_one(&[1, 2, 4]));
    let placed = plan::place(&design, &rules, 5).expect("placement");
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("floorplan-partial");
    let _ = std::fs::remove_dir_all(&out);
    std::fs::create_dir_all(&out).unwrap();
    dubiq::tile::gds::write(&placed.library, &rules, &out.join("pcma.gds")).expect("GDS");
    let written = read_back(&out.join("pcma.gds"));
    let mut rows: BTreeMap<i64, usize> = BTreeMap::new();
    for (name, boxes) in &written.activ {
        if name.starts_with("pcma_q3") || name.starts_with("pcma_q4") || name == "pcma_dummy_q34" {
            for b in boxes {
                *rows.entry(b.1).or_default() += 1;
            }
        }
    }
    println!("  slots of each Q3 and Q4 row: {:?}", rows.values().collect::<Vec<_>>());
    assert_eq!(rows.len(), 3, "13 fingers on 5 columns take 3 rows");
    assert!(rows.values().all(|&slots| slots == 7), "every row holds 5 slots and 2 end dummies");
    assert_eq!(placed.floorplan.array_rows.0, 3);
}

/// Copy a candidate with other figures
fn candidate(placed: &Placed, width: i64, height: i64, columns: usize) -> Placed {
    Placed { library: placed.library.clone(), floorplan: Floorplan { width, height, columns, ..placed.floorplan.clone() } }
}

#[test]
fn the_least_box_wins_in_either_order() {
    println!("checking the choice among candidates of unequal and equal box in both orders");
    let rules = rules();
    let design = design("least", &ratio_one(&[1, 4, 5]), &ratio_one(&[2, 4, 5]));
    let base = plan::place(&design, &rules, 8).expect("placement");
    let small = || candidate(&base, 100_000, 30_000, 9);
    let large = || candidate(&base, 100_000, 30_005, 4);
    for order in [vec![small(), large()], vec![large(), small()]] {
        let chosen = plan::least_box(order).expect("a candidate");
        assert_eq!(chosen.floorplan.columns, 9, "the box of 5 nm less height wins");
    }
    let wide = || candidate(&base, 120_000, 25_000, 7);
    let narrow = || candidate(&base, 100_000, 30_000, 6);
    for order in [vec![wide(), narrow()], vec![narrow(), wide()]] {
        let chosen = plan::least_box(order).expect("a candidate");
        assert_eq!(chosen.floorplan.columns, 6, "on an equal box the fewer columns win");
    }
    assert!(plan::least_box(Vec::new()).is_none());

    // Prefer a centred candidate to a smaller one that is not
    let mut off = candidate(&base, 100_000, 20_000, 5);
    off.floorplan.centroids[0].dx = off.floorplan.centroids[0].pitch_x + 1;
    assert!(!off.floorplan.centred());
    let centred = || candidate(&base, 100_000, 30_000, 8);
    let off_copy = || candidate(&off, off.floorplan.width, off.floorplan.height, off.floorplan.columns);
    for order in [vec![off_copy(), centred()], vec![centred(), off_copy()]] {
        let chosen = plan::least_box(order).expect("a candidate");
        assert_eq!(chosen.floorplan.columns, 8, "the centred candidate wins over a smaller one");
    }
    let only = plan::least_box(vec![off_copy()]).expect("a candidate");
    assert_eq!(only.floorplan.columns, 5, "with no centred candidate the least box wins");
}

#[test]
fn the_search_finds_the_least_drawn_box_and_its_bound_holds() {
    println!("checking the pruned search against every width, and the bound under every drawn box");
    let rules = rules();
    for design in [
        design("least", &ratio_one(&[1, 4, 5]), &ratio_one(&[2, 4, 5])),
        design("odd", &ratio_one(&[3, 3, 4]), &ratio_one(&[3, 4, 4])),
        design("demonstrator", &ratio_one(&[2, 3, 10]), &ratio_one(&[5, 10, 20])),
    ] {
        let chosen = plan::floorplan(&design, &rules).expect("floorplan");
        let mut least = i64::MAX;
        for columns in 1..=52 {
            let Ok(placed) = plan::place(&design, &rules, columns) else { continue };
            let area = placed.floorplan.width * placed.floorplan.height;
            let bound = plan::lower_bound(&design, &rules, columns).expect("bound");
            assert!(bound <= area, "{} at {columns} columns: bound {bound} over the drawn {area}", design.name);
            if placed.floorplan.centred() {
                least = least.min(area);
            }
        }
        println!("  {}: chosen {} nm2 at {} columns, least centred box of every width {least} nm2", design.name, chosen.width * chosen.height, chosen.columns);
        assert!(chosen.centred(), "{}", design.name);
        assert_eq!(chosen.width * chosen.height, least, "{}", design.name);
    }
}

#[test]
fn a_design_too_large_to_draw_is_refused_with_its_reason() {
    println!("checking that a Miller capacitor over the MIM's largest area is refused before drawing");
    let rules = rules();
    let text = design_text(&ratio_one(&[1, 4, 5]), &ratio_one(&[2, 4, 5])).replace("width = 18.3\nlength = 18.3", "width = 80.0\nlength = 80.0");
    let design = Design::parse("huge_miller", "huge_miller", &text).expect("the reader takes the size");
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("floorplan-huge-miller");
    let _ = std::fs::remove_dir_all(&out);
    let error = format!("{:#}", dubiq::tile::write(&design, &rules, &out).expect_err("refused"));
    println!("  {error}");
    assert!(error.contains("Miller capacitor") && error.contains("MIM area"), "the reason names the capacitor and the rule");
    assert!(!out.exists(), "nothing is written");
}

#[test]
fn a_design_without_rows_is_refused() {
    println!("checking that zero columns are refused");
    let rules = rules();
    let design = design("least", &ratio_one(&[1, 4, 5]), &ratio_one(&[2, 4, 5]));
    let error = plan::place(&design, &rules, 0).err().expect("refused");
    assert!(format!("{error:#}").contains("column"));
}

#[test]
fn every_nmos_finger_lies_within_the_latch_up_reach_of_a_tie() {
    println!("checking from the written GDS that every n+ point lies within 20 um of the ring or a tie row");
    let rules = rules();
    let reach = 20_000;
    let nmos = ["pcma_q1", "pcma_q2", "pcma_q3", "pcma_q4", "pcma_replica", "pcma_dummy", "pcma_sw", "pcma_inv_n", "pcma_pd", "pcma_tg_n", "pcma_cg_n", "pcma_cpd", "pcma_load"];
    for design in [
        design("demonstrator", &ratio_one(&[2, 3, 10]), &ratio_one(&[5, 10, 20])),
        design("pmos_in_the_middle", &ratio_one(&[26, 38, 36]), &ratio_one(&[7, 40, 20])),
        design("largest", &ratio_one(&[40, 40, 40]), &ratio_one(&[40, 40, 40])),
    ] {
        let (_, out) = write("reach", &design, &rules);
        let gds = GdsLibrary::load(out.join("pcma/pcma.gds")).expect("GDS reads back");

        // Collect the ring's sides and the tie rows, the p+ Activ outside the fingers
        let mut ties: Vec<(i64, i64)> = Vec::new();
        let top = gds.structs.iter().find(|s| s.name == "pcma").expect("top cell");
        let ring_y = top
            .elems
            .iter()
            .find_map(|e| match e {
                GdsElement::GdsStructRef(r) if r.name == "pcma_guard" => Some(r.xy.y as i64),
                _ => None,
            })
            .expect("the ring");
        for structure in gds.structs.iter().filter(|s| s.name == "pcma" || s.name == "pcma_guard") {
            let dy = if structure.name == "pcma_guard" { ring_y } else { 0 };
            for elem in &structure.elems {
                if let GdsElement::GdsBoundary(b) = elem {
                    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64 + dy).collect();
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                    let wide = xs.iter().max().unwrap() - xs.iter().min().unwrap() > ys.iter().max().unwrap() - ys.iter().min().unwrap();
                    if b.layer == 1 && wide {
                        ties.push((*ys.iter().min().unwrap(), *ys.iter().max().unwrap()));
                    }
                }
            }
        }
        let written = read_back(&out.join("pcma/pcma.gds"));
        let mut worst = 0;
        for (name, boxes) in written.activ.iter().filter(|(name, _)| nmos.iter().any(|n| name.starts_with(n))) {
            for &(_, y0, _, y1) in boxes {
                let below = ties.iter().map(|t| t.1).filter(|&t| t <= y0).max().expect("a tie below");
                let above = ties.iter().map(|t| t.0).filter(|&t| t >= y1).min().expect("a tie above");
                let within = y1 - below <= reach || above - y0 <= reach || above - below <= 2 * reach;
                worst = worst.max((y1 - below).min(above - y0));
                assert!(within, "{}: {name} from {y0} to {y1} nm lies between ties at {below} and {above} nm", design.name);
            }
        }
        println!("  {}: {} ties and ring sides, farthest finger edge {} nm from its nearer tie", design.name, ties.len(), worst);
        let _ = std::fs::remove_dir_all(&out);
    }
}

#[test]
#[ignore = "listed miss: inputs 3, 7, 7 and outputs 1, 3, 4 draw 3,698.6 um2, while one Q2 finger more (outputs 2, 3, 4) draws 3,190.1 um2, because the odd fingers of six branches meet in the middle Q1 and Q2 row and give it a track each (design review, row 81)"]
fn one_more_finger_never_gives_a_smaller_box() {
    println!("checking that a design with one Q2 finger more draws no smaller box");
    let rules = rules();
    let fewer = plan::floorplan(&design("fewer", &ratio_one(&[3, 7, 7]), &ratio_one(&[1, 3, 4])), &rules).expect("floorplan");
    let more = plan::floorplan(&design("more", &ratio_one(&[3, 7, 7]), &ratio_one(&[2, 3, 4])), &rules).expect("floorplan");
    println!("  {:.1} um2 with outputs 1, 3, 4 and {:.1} um2 with outputs 2, 3, 4", fewer.area_um2(), more.area_um2());
    assert!(more.width * more.height >= fewer.width * fewer.height);
}
