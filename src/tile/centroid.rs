//! Common-centroid placement

/// Slot of an array, None for a dummy
pub type Grid = Vec<Vec<Option<usize>>>;

/// Place fingers of several branches on a grid of rows by columns so that the
/// centroid of every branch falls on or near the centre of the grid.
///
/// Each branch takes pairs of slots that mirror through the centre. A branch
/// with an odd count puts its last finger on the centre slot if the grid has
/// one, or shares the mirrored pair nearest the centre with another odd
/// branch, because a finger off the centre moves the centroid of a small
/// branch most. Odd fingers go out smallest branch first, and the branches
/// listed as spare (the amplifier's replica) come after every matched branch.
/// The even parts then fill pairs row by row from the outer rows in, largest
/// branch first, so that a large branch fills whole rows and a row holds few
/// nets. Free slots become dummies.
pub fn place(counts: &[usize], spare: &[usize], rows: usize, columns: usize) -> Option<Grid> {
    let total: usize = counts.iter().sum();
    if rows * columns < total || rows == 0 || columns == 0 {
        return None;
    }

    // List mirrored pairs from the centre out, and the centre slot
    let distance = |r: usize, c: usize| {
        let dr = 2 * r as i64 - (rows as i64 - 1);
        let dc = 2 * c as i64 - (columns as i64 - 1);
        dr * dr + dc * dc
    };
    let mut pairs = Vec::new();
    for r in 0..rows {
        for c in 0..columns {
            let mirror = (rows - 1 - r, columns - 1 - c);
            if (r, c) < mirror {
                pairs.push(((r, c), mirror));
            }
        }
    }
    pairs.sort_by_key(|&((r, c), _)| (distance(r, c), r, c));
    let centre = if rows % 2 == 1 && columns % 2 == 1 { Some((rows / 2, columns / 2)) } else { None };
    let mut grid: Grid = vec![vec![None; columns]; rows];

    // Put odd fingers on the centre, then share the nearest pairs
    let mut singles: Vec<usize> = (0..counts.len()).filter(|&b| counts[b] % 2 == 1).collect();
    singles.sort_by_key(|&b| (spare.contains(&b), counts[b], b));
    let mut singles = singles.into_iter();
    if let Some((r, c)) = centre {
        if let Some(branch) = singles.next() {
            grid[r][c] = Some(branch);
        }
    }
    let rest: Vec<usize> = singles.collect();
    let shared = rest.len().div_ceil(2);
    if shared > pairs.len() {
        return None;
    }
    for (chunk, &(a, b)) in rest.chunks(2).zip(&pairs) {
        grid[a.0][a.1] = Some(chunk[0]);
        if let Some(&other) = chunk.get(1) {
            grid[b.0][b.1] = Some(other);
        }
    }

    // Fill the other pairs from the outer rows in, largest branch first
    let mut outer: Vec<((usize, usize), (usize, usize))> = pairs[shared..].to_vec();
    outer.sort_by_key(|&((r, c), _)| (r, c));
    let mut outer = outer.into_iter();
    let mut order: Vec<usize> = (0..counts.len()).collect();
    order.sort_by_key(|&b| (std::cmp::Reverse(counts[b]), b));
    for &branch in &order {
        for _ in 0..counts[branch] / 2 {
            let (a, b) = outer.next()?;
            grid[a.0][a.1] = Some(branch);
            grid[b.0][b.1] = Some(branch);
        }
    }
    Some(grid)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Centroid of a branch in slots, against the grid's centre
    fn offset(grid: &Grid, branch: usize) -> (f64, f64) {
        let rows = grid.len() as f64;
        let columns = grid[0].len() as f64;
        let mut sum = (0.0, 0.0, 0.0);
        for (r, row) in grid.iter().enumerate() {
            for (c, slot) in row.iter().enumerate() {
                if *slot == Some(branch) {
                    sum = (sum.0 + r as f64, sum.1 + c as f64, sum.2 + 1.0);
                }
            }
        }
        (sum.0 / sum.2 - (rows - 1.0) / 2.0, sum.1 / sum.2 - (columns - 1.0) / 2.0)
    }

    #[test]
    fn every_finger_is_placed() {
        let counts = [2, 3, 10, 5, 10, 20];
        let grid = place(&counts, &[], 5, 10).unwrap();
        for (branch, &count) in counts.iter().enumerate() {
            let placed = grid.iter().flatten().filter(|slot| **slot == Some(branch)).count();
            assert_eq!(placed, count);
        }
    }

    #[test]
    fn even_branches_share_the_centre() {
        let counts = [4, 6];
        let grid = place(&counts, &[], 2, 5).unwrap();
        for branch in 0..2 {
            let (dr, dc) = offset(&grid, branch);
            assert!(dr.abs() < 1e-9 && dc.abs() < 1e-9, "branch {branch} is off by {dr}, {dc}");
        }
    }

    #[test]
    fn a_large_branch_fills_the_outer_rows() {
        println!("checking that the largest branch fills the outer rows of a 4 by 5 grid");
        let grid = place(&[10, 4, 6], &[], 4, 5).unwrap();
        for row in &grid {
            println!("  {row:?}");
        }
        assert!(grid[0].iter().chain(&grid[3]).all(|slot| *slot == Some(0)));
    }

    #[test]
    fn the_smallest_odd_branch_takes_the_centre() {
        println!("checking the centre slot in both orders of a 1-finger and a 5-finger branch");
        for counts in [[1, 5], [5, 1]] {
            let grid = place(&counts, &[], 3, 3).unwrap();
            let small = counts.iter().position(|&n| n == 1).unwrap();
            assert_eq!(grid[1][1], Some(small), "counts {counts:?}");
        }
    }

    #[test]
    fn a_spare_branch_gives_way() {
        println!("checking that the replica takes no centre slot from a matched branch of 3");
        let grid = place(&[3, 1], &[1], 3, 3).unwrap();
        assert_eq!(grid[1][1], Some(0));
        let (dr, dc) = offset(&grid, 0);
        assert!(dr.abs() < 1e-9 && dc.abs() < 1e-9);
    }

    #[test]
    fn odd_branches_stay_within_one_slot() {
        println!("checking every branch centroid within one slot of the centre");
        for (counts, rows, columns) in [
            (vec![2, 3, 10, 5, 10, 20, 1], 5, 11),
            (vec![2, 3, 5, 2, 4, 5, 1], 4, 7),
            (vec![1, 1, 1, 1, 1, 1, 1], 3, 3),
            (vec![3, 3, 3, 3, 3, 3, 1], 2, 11),
            (vec![7, 1, 9], 3, 6),
        ] {
            let grid = place(&counts, &[counts.len() - 1], rows, columns).unwrap();
            for branch in 0..counts.len() - 1 {
                let (dr, dc) = offset(&grid, branch);
                println!("  {counts:?} on {rows} by {columns}: branch {branch} off by {dr:.2}, {dc:.2}");
                assert!(dr.abs() <= 1.0 && dc.abs() <= 1.0);
            }
        }
    }

    #[test]
    fn too_few_slots_are_refused() {
        assert!(place(&[4, 5], &[], 3, 2).is_none());
        assert!(place(&[1], &[], 0, 3).is_none());
    }
}
