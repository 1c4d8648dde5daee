//! Tiler

use std::path::Path;

use crate::design::Design;
use crate::rules::Rules;

/// Write the GDS and LEF views of a design under out
pub fn write(design: &Design, rules: &Rules, out: &Path) -> anyhow::Result<()> {
    let _ = (design, rules, out);
    anyhow::bail!("tiler is not written yet")
}
