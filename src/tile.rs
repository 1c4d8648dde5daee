//! Tiler

use std::path::Path;

use anyhow::Context;

use crate::design::{ports, Design, CELL};
use crate::rules::Rules;

pub mod capacitor;
pub mod centroid;
pub mod device;
pub mod gds;
pub mod geometry;
pub mod lef;
pub mod plan;
pub mod ring;

/// Write the GDS and LEF views of a design under out
pub fn write(design: &Design, rules: &Rules, out: &Path) -> anyhow::Result<()> {
    let library = plan::draw(design, rules)?.library;
    let folder = out.join(CELL);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    gds::write(&library, rules, &folder.join(format!("{CELL}.gds")))?;
    lef::write(&library, &ports(design), &folder.join(format!("{CELL}.lef")))?;
    Ok(())
}
