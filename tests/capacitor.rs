//! Miller capacitor tests

use std::path::PathBuf;

use dubiq::rules::Rules;
use dubiq::tile::capacitor::{
    capacitor, landing_size, metal4_pad_size, metal5_pad_size, stack_to_metal5, stack_to_topmetal1, strap_rules,
    topmetal1_pad_size, Capacitor, ViaStack,
};
use dubiq::tile::geometry::{Instance, Layer, Library, Pin, Rect, Shape, Structure};
use gds21::{GdsElement, GdsLibrary};

/// Drawn MIM side of the Miller capacitor, in nm
const SIDE: i64 = 18_300;

fn rules() -> Rules {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    Rules::load(&root.join("rules/sg13g2.toml")).expect("rules load")
}

/// Least margin of inner inside outer over the four sides, negative when inner sticks out
fn margin(inner: &Rect, outer: &Rect) -> i64 {
    (inner.x0 - outer.x0).min(inner.y0 - outer.y0).min(outer.x1 - inner.x1).min(outer.y1 - inner.y1)
}

/// Gap between two rectangles, 0 when they touch or overlap
fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx.max(dy)
}

fn rects(shapes: &[Shape], layer: Layer) -> Vec<Rect> {
    shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
}

/// Miller capacitor with both stacks and straps, and its stacks
struct Miller {
    library: Library,
    capacitor: Capacitor,
    top_stack: ViaStack,
    bottom_stack: ViaStack,
}

/// Draw the capacitor with the REGULATE stack on the left and the INJCT stack on the right
fn draw_miller(rules: &Rules) -> Miller {
    let capacitor = capacitor(rules, "miller_cap", SIDE, SIDE).expect("capacitor draws");
    let straps = strap_rules(rules);
    let grid = rules.grid;
    let centre_y = (capacitor.mim.y0 + capacitor.mim.y1) / 2 / grid * grid;
    let mut top = Structure::new("miller");
    top.instances.push(Instance { structure: capacitor.structure.name.clone(), x: 0, y: 0 });

    // Join the top plate to a TopMetal1 stack left of the bottom plate
    let half_pad = metal5_pad_size(rules, true) / 2;
    let top_x = (capacitor.bottom_plate.x0 - straps.pad_plate_space - half_pad).div_euclid(grid) * grid;
    let top_stack = stack_to_topmetal1(rules, top_x, centre_y).expect("TopMetal1 stack draws");
    top_stack.draw(&mut top);
    let width = straps.topmetal1_width;
    let strap = Rect::new(top_x, centre_y - width / 2, capacitor.top_plate.x0 + width, centre_y - width / 2 + width);
    top.rect(Layer::TopMetal1, strap);

    // Join the bottom plate to a Metal5 stack right of it
    let bottom_x = capacitor.bottom_plate.x1 + 2 * landing_size(rules);
    let bottom_stack = stack_to_metal5(rules, bottom_x, centre_y).expect("Metal5 stack draws");
    bottom_stack.draw(&mut top);
    let width = straps.metal5_width;
    let strap = Rect::new(capacitor.bottom_plate.x1 - width, centre_y - width / 2, bottom_x, centre_y - width / 2 + width);
    top.rect(Layer::Metal5, strap);

    // Draw and label both landing squares, which the stacks leave to the caller
    top.rect(Layer::Metal3, top_stack.landing);
    top.rect(Layer::Metal3, bottom_stack.landing);
    top.pins.push(Pin { net: "REGULATE".into(), layer: Layer::Metal3, rect: top_stack.landing });
    top.pins.push(Pin { net: "INJCT".into(), layer: Layer::Metal3, rect: bottom_stack.landing });

    let library = Library { structures: vec![capacitor.structure.clone(), top] };
    Miller { library, capacitor, top_stack, bottom_stack }
}

#[test]
fn plates_enclose_the_mim_by_rule() {
    println!("checking the plates and the Vmim array of an 18.3 um capacitor");
    let rules = rules();
    let miller = draw_miller(&rules);
    let capacitor = &miller.capacitor;
    let shapes = &capacitor.structure.shapes;
    println!("  MIM {:?}", capacitor.mim);
    println!("  bottom plate {:?}", capacitor.bottom_plate);
    println!("  top plate {:?}", capacitor.top_plate);
    assert_eq!((capacitor.mim.width(), capacitor.mim.height()), (SIDE, SIDE));

    // Check the Metal5 enclosure of the MIM
    let enclosure = margin(&capacitor.mim, &capacitor.bottom_plate);
    println!("  Metal5 encloses the MIM by {enclosure} nm");
    assert!(enclosure >= rules.mim.metal5_enclosure, "rule MIM.c");

    // Check every Vmim against the MIM and the top plate
    let cuts = rects(shapes, Layer::Vmim);
    for cut in &cuts {
        assert_eq!((cut.width(), cut.height()), (rules.vmim.size, rules.vmim.size), "rule TV1.a");
        assert!(margin(cut, &capacitor.mim) >= rules.vmim.mim_enclosure, "rule MIM.d at {cut:?}");
        assert!(margin(cut, &capacitor.top_plate) >= rules.vmim.topmetal1_enclosure, "rule TV1.d at {cut:?}");
    }
    for (i, a) in cuts.iter().enumerate() {
        for b in &cuts[i + 1..] {
            assert!(gap(a, b) >= rules.vmim.space, "rule TV1.b between {a:?} and {b:?}");
        }
    }

    // Check that the array is as full as the rules allow
    let pitch = rules.vmim.size + rules.vmim.space;
    let fits = |count: i64| count * pitch - rules.vmim.space + 2 * rules.vmim.mim_enclosure <= SIDE;
    let per_side = (1..).take_while(|&count| fits(count)).last().expect("one Vmim fits");
    println!("  {} Vmim, {per_side} by {per_side}", cuts.len());
    assert_eq!((capacitor.vmim_columns, capacitor.vmim_rows), (per_side, per_side));
    assert_eq!(cuts.len() as i64, per_side * per_side);

    // Check the top plate width and its place over the bottom plate
    let inset = margin(&capacitor.top_plate, &capacitor.mim);
    println!("  top plate edge lies {inset} nm inside the MIM edge");
    assert!(capacitor.top_plate.width().min(capacitor.top_plate.height()) >= rules.topmetal1.width, "rule TM1.a");
    assert!(margin(&capacitor.top_plate, &capacitor.bottom_plate) >= 0, "top plate stays over the bottom plate");
}

#[test]
fn capacitor_stays_above_metal3() {
    println!("checking that only the Metal3 landing squares lie below Metal4");
    let rules = rules();
    let miller = draw_miller(&rules);
    let below = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::Psd,
        Layer::Nwell,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
    ];
    let landings = [miller.top_stack.landing, miller.bottom_stack.landing];
    for shape in miller.library.flat_shapes() {
        assert!(!below.contains(&shape.layer), "{shape:?} lies below Metal3");
        if shape.layer == Layer::Metal3 {
            assert!(landings.contains(&shape.rect), "{shape:?} is not a landing square");
        }
    }
    let layers: Vec<Layer> = miller.capacitor.structure.shapes.iter().map(|shape| shape.layer).collect();
    for layer in layers {
        assert!(matches!(layer, Layer::Mim | Layer::Vmim | Layer::Metal5 | Layer::TopMetal1), "{layer:?} in the capacitor");
    }
    println!("  {} shapes, Metal3 only in {} landing squares", miller.library.flat_shapes().len(), landings.len());
}

#[test]
fn every_shape_is_on_the_grid() {
    println!("checking every shape and pin against the {} nm grid", rules().grid);
    let rules = rules();
    let miller = draw_miller(&rules);
    let on_grid = |rect: &Rect| [rect.x0, rect.y0, rect.x1, rect.y1].iter().all(|v| v % rules.grid == 0);
    let shapes = miller.library.flat_shapes();
    for shape in &shapes {
        assert!(on_grid(&shape.rect), "{shape:?} is off the grid");
    }
    for pin in &miller.library.top().pins {
        assert!(on_grid(&pin.rect), "{pin:?} is off the grid");
    }
    println!("  {} shapes on the grid", shapes.len());
}

/// Check the enclosures and areas of one stack
fn check_stack(rules: &Rules, stack: &ViaStack) {
    let shapes = &stack.shapes;
    let one = |layer: Layer| -> Rect {
        let found = rects(shapes, layer);
        assert_eq!(found.len(), 1, "one {layer:?} in the stack");
        found[0]
    };
    let via3 = one(Layer::Via3);
    let metal4 = one(Layer::Metal4);
    let via4 = one(Layer::Via4);
    let metal5 = one(Layer::Metal5);
    assert!(rects(shapes, Layer::Metal3).is_empty(), "the stack leaves Metal3 to its caller");
    assert_eq!(metal5, stack.metal5_pad);

    // Check the via sizes and the endcap on every side
    for via in [via3, via4] {
        assert_eq!((via.width(), via.height()), (rules.upper_via.size, rules.upper_via.size), "rule Vn.a");
    }
    assert!(margin(&via3, &stack.landing) >= rules.upper_via.metal_endcap, "rule Vn.c1 on Metal3");
    assert!(margin(&via3, &metal4) >= rules.upper_metal.via_endcap, "rule Mn.c1 on Metal4");
    assert!(margin(&via4, &metal4) >= rules.upper_via.metal_endcap, "rule Vn.c1 on Metal4");
    assert!(margin(&via4, &metal5) >= rules.upper_metal.via_endcap, "rule Mn.c1 on Metal5");

    // Check the minimum areas
    assert!(stack.landing.area() >= rules.metal.area, "rule Mn.d on Metal3");
    assert!(metal4.area() >= rules.upper_metal.area, "rule Mn.d on Metal4");
    assert!(metal5.area() >= rules.upper_metal.area, "rule Mn.d on Metal5");
    assert_eq!(stack.landing.width(), landing_size(rules));
    assert_eq!(metal4.width(), metal4_pad_size(rules));

    // Check the TopVia1 and the TopMetal1 pad of a TopMetal1 stack
    if let Some(pad) = stack.topmetal1_pad {
        let topvia1 = one(Layer::TopVia1);
        assert_eq!(one(Layer::TopMetal1), pad);
        assert_eq!((topvia1.width(), topvia1.height()), (rules.topvia1.size, rules.topvia1.size), "rule TV1.a");
        assert!(margin(&topvia1, &metal5) >= rules.topvia1.metal5_enclosure, "rule TV1.c");
        assert!(margin(&topvia1, &pad) >= rules.topvia1.topmetal1_enclosure, "rule TV1.d");
        assert!(pad.width().min(pad.height()) >= rules.topmetal1.width, "rule TM1.a");
        assert_eq!(pad.width(), topmetal1_pad_size(rules));
    }
}

#[test]
fn stacks_meet_enclosure_and_area_rules() {
    println!("checking the Metal5 and TopMetal1 stacks");
    let rules = rules();
    let miller = draw_miller(&rules);
    println!("  landing square {} nm, Metal4 pad {} nm", landing_size(&rules), metal4_pad_size(&rules));
    println!(
        "  Metal5 pad {} nm, or {} nm under TopVia1, TopMetal1 pad {} nm",
        metal5_pad_size(&rules, false),
        metal5_pad_size(&rules, true),
        topmetal1_pad_size(&rules)
    );
    check_stack(&rules, &miller.bottom_stack);
    check_stack(&rules, &miller.top_stack);
    assert!(miller.bottom_stack.topmetal1_pad.is_none());

    // Check that the REGULATE Metal5 pad keeps clear of the INJCT bottom plate
    let straps = strap_rules(&rules);
    let space = gap(&miller.top_stack.metal5_pad, &miller.capacitor.bottom_plate);
    println!("  Metal5 pad of the TopMetal1 stack lies {space} nm from the bottom plate");
    assert!(space >= straps.pad_plate_space);
    assert!(straps.pad_plate_space >= rules.upper_metal.wide_space, "rule Mn.e");
    assert!(stack_to_metal5(&rules, 3, 0).is_err(), "a stack off the grid is refused");
}

#[test]
fn capacitor_sizes_outside_the_rules_are_refused() {
    println!("checking that MIM sizes outside the rules are refused");
    let rules = rules();
    let cases = [
        ("below MIM.a", rules.mim.width - rules.grid, SIDE),
        ("off the grid", SIDE + 1, SIDE),
        ("above MIM.g", 80_000, 80_000),
    ];
    for (case, width, length) in cases {
        let error = capacitor(&rules, "bad", width, length).expect_err("size is refused");
        println!("  {case}: {error}");
    }

    // Draw the smallest square capacitor, whose top plate is widened to TopMetal1 width
    let side = (rules.mim.width..).step_by(rules.grid as usize).find(|side| side * side >= rules.mim.min_area).unwrap();
    let smallest = capacitor(&rules, "smallest", side, side).expect("smallest draws");
    println!("  smallest square MIM {side} nm");
    println!("  smallest top plate {:?}", smallest.top_plate);
    assert_eq!(smallest.vmim_columns * smallest.vmim_rows, 1);
    assert!(smallest.top_plate.width() >= rules.topmetal1.width, "rule TM1.a");
    assert!(smallest.top_plate.x0 % rules.grid == 0 && smallest.top_plate.y1 % rules.grid == 0);
}

#[test]
fn gds_and_lef_carry_the_new_layers() {
    println!("writing the Miller capacitor as GDS and LEF");
    let rules = rules();
    let miller = draw_miller(&rules);

    // Keep the GDS where DUBIQ_CAPACITOR_GDS names it, for a KLayout DRC run and a Magic extraction
    let kept = std::env::var_os("DUBIQ_CAPACITOR_GDS").map(PathBuf::from);
    let folder = std::env::temp_dir().join(format!("dubiq-capacitor-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = kept.clone().unwrap_or_else(|| folder.join("miller.gds"));
    dubiq::tile::gds::write(&miller.library, &rules, &path).expect("GDS writes");
    println!("  wrote {}", path.display());

    // Count the shapes of each new layer in the GDS
    let gds = GdsLibrary::load(&path).expect("GDS reads back");
    let count = |layer: i16, datatype: i16| -> usize {
        gds.structs
            .iter()
            .flat_map(|cell| cell.elems.iter())
            .filter(|elem| matches!(elem, GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == datatype))
            .count()
    };
    let cuts = (miller.capacitor.vmim_columns * miller.capacitor.vmim_rows) as usize;
    let expected = [
        ("MIM", rules.layers.mim, 1),
        ("Vmim", rules.layers.vmim, cuts),
        ("Via3", rules.layers.via3, 2),
        ("Via4", rules.layers.via4, 2),
        ("TopVia1", rules.layers.topvia1, 1),
        ("Metal3 pin", rules.layers.metal3_pin, 2),
    ];
    for (name, number, want) in expected {
        let found = count(number.0, number.1);
        println!("  {name} on {}/{}: {found}", number.0, number.1);
        assert_eq!(found, want, "{name} shapes");
    }

    // Check that the LEF covers the upper metals with obstructions
    let lef = dubiq::tile::lef::to_lef(&miller.library, &["REGULATE".into(), "INJCT".into()]).expect("LEF builds");
    let obstructions: Vec<&str> = lef.macros[0].obs.iter().map(|layer| layer.layer_name.as_str()).collect();
    println!("  LEF obstructions on {obstructions:?}");
    for name in ["Metal4", "Metal5", "TopMetal1"] {
        assert!(obstructions.contains(&name), "OBS on {name}");
    }
    let _ = std::fs::remove_dir_all(&folder);
}
