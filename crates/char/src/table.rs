/// A two-dimensional table over input slew (rows) and output load (columns).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(slews: Vec<f64>, loads: Vec<f64>, values: Vec<Vec<f64>>) -> Self {
        Table { slews, loads, values }
    }

    pub fn at(&self, slew: usize, load: usize) -> f64 {
        self.values[slew][load]
    }

    pub fn min(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::INFINITY, f64::min)
    }

    pub fn max(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::NEG_INFINITY, f64::max)
    }

    /// The first point where a row does not grow with load, as
    /// (slew index, load index) of the lower of the two values.
    pub fn first_shrink_with_load(&self) -> Option<(usize, usize)> {
        for (i, row) in self.values.iter().enumerate() {
            for j in 0..row.len().saturating_sub(1) {
                if row[j + 1] <= row[j] {
                    return Some((i, j + 1));
                }
            }
        }
        None
    }

    /// Element by element, the greater of two tables on the same grid.
    pub fn worst(&self, other: &Table) -> Table {
        assert_eq!((&self.slews, &self.loads), (&other.slews, &other.loads));
        let values = self
            .values
            .iter()
            .zip(&other.values)
            .map(|(a, b)| a.iter().zip(b).map(|(x, y)| x.max(*y)).collect())
            .collect();
        Table::new(self.slews.clone(), self.loads.clone(), values)
    }
}

/// Linear interpolation between two points.
pub fn interpolate(x0: f64, y0: f64, x1: f64, y1: f64, x: f64) -> f64 {
    y0 + (y1 - y0) * (x - x0) / (x1 - x0)
}

/// Midpoint of an index interval, on a log scale, rounded to three
/// significant digits so that the index stays readable.
pub fn midpoint(a: f64, b: f64) -> f64 {
    round3((a * b).sqrt())
}

pub fn round3(x: f64) -> f64 {
    if x == 0.0 {
        return 0.0;
    }
    let scale = 10f64.powi(2 - x.abs().log10().floor() as i32);
    (x * scale).round() / scale
}

/// Largest relative error that linear interpolation may leave at an
/// interval's midpoint before the interval gets a point of its own.
pub const BEND_TOLERANCE: f64 = 0.02;

/// Most points an index may hold after bends are split.
pub const MAX_POINTS: usize = 10;

/// Which intervals bend: `probe[k]` is the value simulated at the midpoint
/// of interval k, and `ends[k]`, `ends[k + 1]` the values at its ends.
pub fn bends(index: &[f64], ends: &[f64], probe: &[f64]) -> Vec<usize> {
    let mut found = Vec::new();
    for k in 0..index.len().saturating_sub(1) {
        let mid = midpoint(index[k], index[k + 1]);
        let linear = interpolate(index[k], ends[k], index[k + 1], ends[k + 1], mid);
        if ((linear - probe[k]) / probe[k]).abs() > BEND_TOLERANCE {
            found.push(k);
        }
    }
    found.truncate(MAX_POINTS.saturating_sub(index.len()));
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: Vec<Vec<f64>>) -> Table {
        let slews = (0..values.len()).map(|i| i as f64 + 1.0).collect();
        let loads = (0..values[0].len()).map(|j| j as f64 + 1.0).collect();
        Table::new(slews, loads, values)
    }

    #[test]
    fn growing_table_passes() {
        assert_eq!(table(vec![vec![1.0, 2.0, 3.0], vec![2.0, 3.0, 4.0]]).first_shrink_with_load(), None);
    }

    #[test]
    fn flat_or_shrinking_step_is_found() {
        assert_eq!(table(vec![vec![1.0, 2.0, 2.0]]).first_shrink_with_load(), Some((0, 2)));
        assert_eq!(table(vec![vec![1.0, 2.0, 3.0], vec![2.0, 1.9, 4.0]]).first_shrink_with_load(), Some((1, 1)));
    }

    #[test]
    fn worst_takes_the_greater_in_either_order() {
        let a = table(vec![vec![1.0, 5.0]]);
        let b = table(vec![vec![2.0, 4.0]]);
        assert_eq!(a.worst(&b).values, vec![vec![2.0, 5.0]]);
        assert_eq!(b.worst(&a).values, vec![vec![2.0, 5.0]]);
    }

    #[test]
    fn midpoint_is_geometric_and_rounded() {
        assert_eq!(midpoint(1.0, 4.0), 2.0);
        assert_eq!(midpoint(0.5, 1.5), 0.866);
        assert_eq!(round3(12345.0), 12300.0);
    }

    #[test]
    fn bend_just_past_tolerance() {
        let index = [1.0, 4.0];
        let mid = midpoint(1.0, 4.0);
        let linear = interpolate(1.0, 10.0, 4.0, 40.0, mid);
        // probe values that leave the line 1.9% and 2.1% off
        assert!(bends(&index, &[10.0, 40.0], &[linear / 1.019]).is_empty());
        assert_eq!(bends(&index, &[10.0, 40.0], &[linear / 1.021]), vec![0]);
    }

    #[test]
    fn bends_stop_at_the_point_limit() {
        let index: Vec<f64> = (0..MAX_POINTS).map(|i| (i + 1) as f64).collect();
        let ends: Vec<f64> = index.iter().map(|x| x * x).collect();
        let probe = vec![1.0; MAX_POINTS - 1];
        assert!(bends(&index, &ends, &probe).is_empty());
        let short = &index[..MAX_POINTS - 2];
        assert_eq!(bends(short, &ends[..MAX_POINTS - 2], &probe[..MAX_POINTS - 3]).len(), 2);
    }
}
