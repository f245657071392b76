use crate::shape::Rect;

/// A set of points of the plane as disjoint rectangles, for the few boolean
/// operations that deriving Magic types needs. Cells hold tens of shapes,
/// so a plain grid over every edge coordinate is fast enough.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Region {
    rects: Vec<Rect>,
}

fn edges(a: &[Rect], b: &[Rect]) -> (Vec<i64>, Vec<i64>) {
    let mut xs: Vec<i64> = a.iter().chain(b).flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = a.iter().chain(b).flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    (xs, ys)
}

fn covers(rects: &[Rect], x: i64, y: i64) -> bool {
    rects.iter().any(|r| x >= r.x0 && x < r.x1 && y >= r.y0 && y < r.y1)
}

impl Region {
    pub fn new(rects: &[Rect]) -> Region {
        Region::combine(rects, &[], |a, _| a)
    }

    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    pub fn area(&self) -> i64 {
        self.rects.iter().map(|r| r.area()).sum()
    }

    /// Applies `keep` to every grid cell and merges what is kept into
    /// horizontal strips, then joins strips of equal span vertically.
    fn combine(a: &[Rect], b: &[Rect], keep: impl Fn(bool, bool) -> bool) -> Region {
        let (xs, ys) = edges(a, b);
        let mut strips: Vec<Rect> = Vec::new();
        for w in ys.windows(2) {
            let (y0, y1) = (w[0], w[1]);
            let mut start: Option<i64> = None;
            for v in xs.windows(2) {
                let inside = keep(covers(a, v[0], y0), covers(b, v[0], y0));
                match (inside, start) {
                    (true, None) => start = Some(v[0]),
                    (false, Some(s)) => {
                        strips.push(Rect::new(s, y0, v[0], y1));
                        start = None;
                    }
                    _ => {}
                }
            }
            if let (Some(s), Some(&last)) = (start, xs.last()) {
                strips.push(Rect::new(s, y0, last, y1));
            }
        }
        let mut merged: Vec<Rect> = Vec::new();
        for s in strips {
            if let Some(m) = merged
                .iter_mut()
                .find(|m| m.x0 == s.x0 && m.x1 == s.x1 && m.y1 == s.y0)
            {
                m.y1 = s.y1;
            } else {
                merged.push(s);
            }
        }
        merged.sort();
        Region { rects: merged }
    }

    pub fn union(&self, other: &Region) -> Region {
        Region::combine(&self.rects, &other.rects, |a, b| a || b)
    }

    pub fn intersect(&self, other: &Region) -> Region {
        Region::combine(&self.rects, &other.rects, |a, b| a && b)
    }

    pub fn subtract(&self, other: &Region) -> Region {
        Region::combine(&self.rects, &other.rects, |a, b| a && !b)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Region {
        Region::new(&[Rect::new(x0, y0, x1, y1)])
    }

    #[test]
    fn union_of_overlapping_rects_has_the_right_area() {
        let u = Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(5, 5, 15, 15)]);
        assert_eq!(u.area(), 175);
    }

    #[test]
    fn subtract_cuts_a_hole() {
        let d = r(0, 0, 30, 30).subtract(&r(10, 10, 20, 20));
        assert_eq!(d.area(), 800);
        assert!(d.rects().iter().all(|x| !x.overlaps(&Rect::new(10, 10, 20, 20))));
    }

    #[test]
    fn intersect_in_either_order() {
        let a = r(0, 0, 10, 10);
        let b = r(5, -5, 20, 5);
        assert_eq!(a.intersect(&b), b.intersect(&a));
        assert_eq!(a.intersect(&b).rects(), &[Rect::new(5, 0, 10, 5)]);
    }

    #[test]
    fn disjoint_intersection_is_empty() {
        assert!(r(0, 0, 10, 10).intersect(&r(10, 0, 20, 10)).is_empty());
    }

    #[test]
    fn stacked_strips_merge() {
        let u = Region::new(&[Rect::new(0, 0, 10, 5), Rect::new(0, 5, 10, 9)]);
        assert_eq!(u.rects(), &[Rect::new(0, 0, 10, 9)]);
    }
}
