use std::fmt;

/// A point in integer nanometres.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle in integer nanometres, always normalised so that
/// `x0 <= x1` and `y0 <= y1`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(at: Point, width: i64, height: i64) -> Self {
        Rect::new(
            at.x - width / 2,
            at.y - height / 2,
            at.x - width / 2 + width,
            at.y - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn is_empty(&self) -> bool {
        self.width() == 0 || self.height() == 0
    }

    pub fn contains(&self, p: Point) -> bool {
        p.x >= self.x0 && p.x <= self.x1 && p.y >= self.y0 && p.y <= self.y1
    }

    pub fn encloses(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.x1 <= self.x1 && other.y0 >= self.y0 && other.y1 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Grown by `dx` on the left and right and by `dy` on the bottom and top.
    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// Euclidean gap to another rectangle, squared, or 0 where they touch.
    pub fn gap_squared(&self, other: &Rect) -> i64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        dx * dx + dy * dy
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({} {}) ({} {})",
            um(self.x0),
            um(self.y0),
            um(self.x1),
            um(self.y1)
        )
    }
}

/// Formats nanometres as micrometres with three decimals, exactly.
pub fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let a = nm.unsigned_abs();
    format!("{}{}.{:03}", sign, a / 1000, a % 1000)
}

/// The eight orientations of the LEF/DEF and GDS worlds.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Orient {
    R0,
    R90,
    R180,
    R270,
    /// Mirrored about the x axis (y negated), the flipped row of DEF's FS.
    MX,
    /// Mirrored about the y axis (x negated), DEF's FN.
    MY,
    MXR90,
    MYR90,
}

impl Orient {
    fn apply(self, p: Point) -> Point {
        let (x, y) = (p.x, p.y);
        match self {
            Orient::R0 => Point::new(x, y),
            Orient::R90 => Point::new(-y, x),
            Orient::R180 => Point::new(-x, -y),
            Orient::R270 => Point::new(y, -x),
            Orient::MX => Point::new(x, -y),
            Orient::MY => Point::new(-x, y),
            Orient::MXR90 => Point::new(y, x),
            Orient::MYR90 => Point::new(-y, -x),
        }
    }
}

/// An orientation about the origin followed by a shift.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub const IDENTITY: Transform = Transform {
        orient: Orient::R0,
        offset: Point::new(0, 0),
    };

    pub fn new(orient: Orient, offset: Point) -> Self {
        Transform { orient, offset }
    }

    pub fn shift(dx: i64, dy: i64) -> Self {
        Transform::new(Orient::R0, Point::new(dx, dy))
    }

    pub fn point(&self, p: Point) -> Point {
        let q = self.orient.apply(p);
        Point::new(q.x + self.offset.x, q.y + self.offset.y)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// `self` first, then `outer`.
    pub fn then(&self, outer: &Transform) -> Transform {
        let origin = outer.point(self.point(Point::new(0, 0)));
        let ex = outer.point(self.point(Point::new(1, 0)));
        let ey = outer.point(self.point(Point::new(0, 1)));
        let vx = Point::new(ex.x - origin.x, ex.y - origin.y);
        let vy = Point::new(ey.x - origin.x, ey.y - origin.y);
        let orient = [
            Orient::R0,
            Orient::R90,
            Orient::R180,
            Orient::R270,
            Orient::MX,
            Orient::MY,
            Orient::MXR90,
            Orient::MYR90,
        ]
        .into_iter()
        .find(|o| o.apply(Point::new(1, 0)) == vx && o.apply(Point::new(0, 1)) == vy)
        .expect("composition of two orientations is an orientation");
        Transform::new(orient, origin)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_is_normalised() {
        assert_eq!(Rect::new(10, 20, 0, 5), Rect::new(0, 5, 10, 20));
        assert_eq!(Rect::centred(Point::new(230, 0), 170, 170), Rect::new(145, -85, 315, 85));
    }

    #[test]
    fn orientations_move_a_rect() {
        let r = Rect::new(10, 20, 30, 60);
        let at = |o| Transform::new(o, Point::new(0, 0)).rect(&r);
        assert_eq!(at(Orient::R0), r);
        assert_eq!(at(Orient::R90), Rect::new(-60, 10, -20, 30));
        assert_eq!(at(Orient::R180), Rect::new(-30, -60, -10, -20));
        assert_eq!(at(Orient::R270), Rect::new(20, -30, 60, -10));
        assert_eq!(at(Orient::MX), Rect::new(10, -60, 30, -20));
        assert_eq!(at(Orient::MY), Rect::new(-30, 20, -10, 60));
        assert_eq!(at(Orient::MXR90), Rect::new(20, 10, 60, 30));
        assert_eq!(at(Orient::MYR90), Rect::new(-60, -30, -20, -10));
    }

    #[test]
    fn flipped_row_places_cell_below_its_top() {
        // DEF FS at the origin of a row of height 4080: mirror, then shift up
        let t = Transform::new(Orient::MX, Point::new(0, 4080));
        assert_eq!(t.rect(&Rect::new(0, -240, 460, 240)), Rect::new(0, 3840, 460, 4320));
    }

    #[test]
    fn composition_matches_applying_in_turn() {
        let all = [
            Orient::R0,
            Orient::R90,
            Orient::R180,
            Orient::R270,
            Orient::MX,
            Orient::MY,
            Orient::MXR90,
            Orient::MYR90,
        ];
        let r = Rect::new(5, 15, 45, 25);
        for a in all {
            for b in all {
                let first = Transform::new(a, Point::new(100, -20));
                let second = Transform::new(b, Point::new(-35, 70));
                assert_eq!(first.then(&second).rect(&r), second.rect(&first.rect(&r)), "{a:?} then {b:?}");
            }
        }
    }

    #[test]
    fn micrometre_text_is_exact() {
        assert_eq!(um(4080), "4.080");
        assert_eq!(um(-85), "-0.085");
        assert_eq!(um(0), "0.000");
        assert_eq!(um(-1_005), "-1.005");
    }

    #[test]
    fn gap_between_rects() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.gap_squared(&Rect::new(130, 0, 200, 100)), 900);
        assert_eq!(a.gap_squared(&Rect::new(130, 140, 200, 200)), 900 + 1600);
        assert_eq!(a.gap_squared(&Rect::new(100, 0, 200, 100)), 0);
    }
}
