//! Report tables and input text

use std::fmt::Write as _;

/// Align rows of cells in columns
pub fn table(rows: &[Vec<String>]) -> String {
    let columns = rows.iter().map(Vec::len).max().unwrap_or(0);
    let widths: Vec<usize> = (0..columns)
        .map(|column| {
            rows.iter()
                .filter_map(|row| row.get(column))
                .map(|cell| cell.chars().count())
                .max()
                .unwrap_or(0)
        })
        .collect();
    let mut text = String::new();
    for row in rows {
        let mut line = String::new();
        for (cell, width) in row.iter().zip(&widths) {
            let _ = write!(line, "{cell:width$}  ");
        }
        text.push_str(line.trim_end());
        text.push('\n');
    }
    text
}

/// Refusal of a file whose last line has no newline
pub const CUT_SHORT: &str = "the last line has no newline, so the file may be cut short";

/// Line of a text whose last line has no newline, none for a whole text
///
/// A file cut inside its last number would still parse, so the readers refuse it.
pub fn cut_short(text: &str) -> Option<usize> {
    (!text.is_empty() && !text.ends_with('\n')).then(|| text.lines().count())
}
