//! Layout rules

use std::path::Path;

/// Layout rules of the kit, read from rules/sg13g2.toml
#[derive(Debug, Clone)]
pub struct Rules {}

impl Rules {
    pub fn load(path: &Path) -> anyhow::Result<Rules> {
        let _ = path;
        anyhow::bail!("rules reader is not written yet")
    }
}
