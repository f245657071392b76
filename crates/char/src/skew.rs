use crate::measure::Characterised;
use crate::table::Table;

/// The largest delay ratio of one table against the same table at a
/// reference corner, over the index points that both grids hold.
#[derive(Debug, Clone, PartialEq)]
pub struct Ratio {
    pub cell: &'static str,
    pub arc: String,
    pub table: &'static str,
    pub ratio: f64,
    pub slew: f64,
    pub load: f64,
}

fn common(a: &[f64], b: &[f64]) -> Vec<(usize, usize)> {
    a.iter()
        .enumerate()
        .filter_map(|(i, x)| b.iter().position(|y| y == x).map(|j| (i, j)))
        .collect()
}

/// Worst `other / reference` over the index points that both grids hold.
pub fn worst_ratio(reference: &Table, other: &Table) -> Option<(f64, f64, f64)> {
    let loads = common(&reference.loads, &other.loads);
    let slews = common(&reference.slews, &other.slews);
    let mut worst: Option<(f64, f64, f64)> = None;
    for &(i, k) in &slews {
        for &(j, l) in &loads {
            let r = other.values[k][l] / reference.values[i][j];
            if worst.map(|w| r > w.0).unwrap_or(true) {
                worst = Some((r, reference.slews[i], reference.loads[j]));
            }
        }
    }
    worst
}

/// Delay ratios of every arc at `other` against `reference`.
pub fn ratios(reference: &Characterised, other: &Characterised) -> Vec<Ratio> {
    let mut found = Vec::new();
    for (a, b) in reference.arcs.iter().zip(&other.arcs) {
        let name = format!("{}->{}", a.arc.from, a.output);
        for (table, ta, tb) in [("cell_rise", &a.cell_rise, &b.cell_rise), ("cell_fall", &a.cell_fall, &b.cell_fall)] {
            if let Some((ratio, slew, load)) = worst_ratio(ta, tb) {
                found.push(Ratio {
                    cell: reference.cell,
                    arc: name.clone(),
                    table,
                    ratio,
                    slew,
                    load,
                });
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn t(slews: &[f64], values: Vec<Vec<f64>>) -> Table {
        Table::new(slews.to_vec(), vec![1.0, 2.0], values)
    }

    #[test]
    fn worst_point_in_either_order() {
        let reference = t(&[10.0, 20.0], vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        let a = t(&[10.0, 20.0], vec![vec![3.0, 2.0], vec![3.0, 4.4]]);
        let b = t(&[10.0, 20.0], vec![vec![1.1, 2.0], vec![3.0, 12.0]]);
        assert_eq!(worst_ratio(&reference, &a), Some((3.0, 10.0, 1.0)));
        assert_eq!(worst_ratio(&reference, &b), Some((3.0, 20.0, 2.0)));
    }

    #[test]
    fn only_shared_points_count() {
        let reference = t(&[10.0, 20.0], vec![vec![1.0, 1.0], vec![1.0, 1.0]]);
        let other = t(&[10.0, 15.0], vec![vec![2.0, 2.0], vec![9.0, 9.0]]);
        assert_eq!(worst_ratio(&reference, &other), Some((2.0, 10.0, 1.0)));
        let disjoint = t(&[11.0, 12.0], vec![vec![2.0, 2.0], vec![9.0, 9.0]]);
        assert_eq!(worst_ratio(&reference, &disjoint), None);
    }
}
