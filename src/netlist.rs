//! Netlister

use std::path::Path;

use crate::design::Design;

/// Write the SPICE views and generated benches of a design under out
pub fn write(design: &Design, out: &Path) -> anyhow::Result<()> {
    let _ = (design, out);
    anyhow::bail!("netlister is not written yet")
}
