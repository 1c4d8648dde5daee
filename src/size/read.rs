//! Sizer input files

use std::path::Path;

use anyhow::Context;

/// Text of one CSV file whose first line is a comment and second a header
pub struct Table {
    /// File as named to the sizer
    pub path: String,
    pub text: String,
}

impl Table {
    /// Read a file, refusing a last line without its newline and a header other than the one expected
    pub fn read(path: &Path, header: Option<&str>) -> anyhow::Result<Table> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Table::parse(&path.display().to_string(), text, header)
    }

    /// Check the text of a file
    pub fn parse(path: &str, text: String, header: Option<&str>) -> anyhow::Result<Table> {
        if let Some(line) = crate::report::cut_short(&text) {
            anyhow::bail!("{path} line {line}: {}", crate::report::CUT_SHORT);
        }
        let mut lines = text.lines();
        match lines.next() {
            Some(line) if line.starts_with('#') => {}
            _ => anyhow::bail!("{path} line 1: first line must be the generator comment"),
        }
        match (lines.next().map(str::trim), header) {
            (None, _) => anyhow::bail!("{path} line 2: header is missing"),
            (Some(found), Some(expected)) if found != expected => {
                anyhow::bail!("{path} line 2: header must be `{expected}`")
            }
            _ => {}
        }
        Ok(Table { path: path.to_string(), text })
    }
}

/// Data rows of a table with their line numbers, each with a given number of fields
pub fn rows(table: &Table, fields: usize) -> anyhow::Result<Vec<(usize, Vec<&str>)>> {
    let mut found = Vec::new();
    for (index, line) in table.text.lines().enumerate().skip(2) {
        let split: Vec<&str> = line.split(',').map(str::trim).collect();
        if split.len() != fields {
            anyhow::bail!("{} line {}: {} fields, expected {fields}", table.path, index + 1, split.len());
        }
        found.push((index + 1, split));
    }
    Ok(found)
}

/// A finite number of a field
pub fn number(table: &Table, line: usize, text: &str) -> anyhow::Result<f64> {
    let value: f64 = text
        .parse()
        .map_err(|_| anyhow::anyhow!("{} line {line}: `{text}` is not a number", table.path))?;
    if !value.is_finite() {
        anyhow::bail!("{} line {line}: `{text}` is not a finite number", table.path);
    }
    Ok(value)
}
