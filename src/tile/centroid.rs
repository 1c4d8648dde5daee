//! Common-centroid placement

/// Slot of an array, None for a dummy
pub type Grid = Vec<Vec<Option<usize>>>;

/// Place fingers of several branches on a grid of rows by columns so that the
/// centroid of every branch falls on the centre of the grid.
///
/// Each branch takes pairs of slots that mirror through the centre, filled
/// row by row from the outer rows in. A branch with an odd count puts its last
/// finger on the centre slot if the grid has one, or shares a mirrored pair
/// with another odd branch. Free slots become dummies.
pub fn place(counts: &[usize], rows: usize, columns: usize) -> Option<Grid> {
    let total: usize = counts.iter().sum();
    if rows * columns < total {
        return None;
    }

    // List mirrored pairs and the centre slot
    let mut pairs = Vec::new();
    for r in 0..rows {
        for c in 0..columns {
            let mirror = (rows - 1 - r, columns - 1 - c);
            if (r, c) < mirror {
                pairs.push(((r, c), mirror));
            }
        }
    }
    pairs.sort_by_key(|((r, c), _)| (*r, *c));
    let centre = if rows % 2 == 1 && columns % 2 == 1 { Some((rows / 2, columns / 2)) } else { None };

    // Fill pairs branch by branch, largest first
    let mut grid: Grid = vec![vec![None; columns]; rows];
    let mut order: Vec<usize> = (0..counts.len()).collect();
    order.sort_by_key(|&b| (std::cmp::Reverse(counts[b]), b));
    let mut next = 0;
    let mut singles = Vec::new();
    for &branch in &order {
        for _ in 0..counts[branch] / 2 {
            let (a, b) = *pairs.get(next)?;
            next += 1;
            grid[a.0][a.1] = Some(branch);
            grid[b.0][b.1] = Some(branch);
        }
        if counts[branch] % 2 == 1 {
            singles.push(branch);
        }
    }

    // Put odd fingers on the centre, then share pairs
    let mut singles = singles.into_iter();
    if let Some((r, c)) = centre {
        if let Some(branch) = singles.next() {
            grid[r][c] = Some(branch);
        }
    }
    let rest: Vec<usize> = singles.collect();
    for chunk in rest.chunks(2) {
        let (a, b) = *pairs.get(next)?;
        next += 1;
        grid[a.0][a.1] = Some(chunk[0]);
        if let Some(&other) = chunk.get(1) {
            grid[b.0][b.1] = Some(other);
        }
    }
    Some(grid)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_finger_is_placed() {
        let counts = [2, 3, 10, 5, 10, 20];
        let grid = place(&counts, 5, 10).unwrap();
        for (branch, &count) in counts.iter().enumerate() {
            let placed = grid.iter().flatten().filter(|slot| **slot == Some(branch)).count();
            assert_eq!(placed, count);
        }
    }

    #[test]
    fn even_branches_share_the_centre() {
        let counts = [4, 6];
        let grid = place(&counts, 2, 5).unwrap();
        for branch in 0..2 {
            let mut sum = (0.0, 0.0);
            for (r, row) in grid.iter().enumerate() {
                for (c, slot) in row.iter().enumerate() {
                    if *slot == Some(branch) {
                        sum.0 += r as f64;
                        sum.1 += c as f64;
                    }
                }
            }
            let n = counts[branch] as f64;
            assert!((sum.0 / n - 0.5).abs() < 1e-9 && (sum.1 / n - 2.0).abs() < 1e-9);
        }
    }
}
