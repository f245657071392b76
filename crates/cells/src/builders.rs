use geometry::{Cell, Direction, Pin, PinUse, Point, Rect};
use sky130::layers::*;
use sky130::KitRules;

/// A column of licons between `y0` and `y1` at `x0`, as many as fit with
/// the enclosure `margin` at both ends, centred on the 5 nm grid.
pub fn licon_column(kit: &KitRules, x0: i64, y0: i64, y1: i64, margin: i64) -> Vec<Rect> {
    let pitch = kit.licon_size + kit.licon_space;
    let room = y1 - y0 - 2 * margin;
    if room < kit.licon_size {
        return Vec::new();
    }
    let count = (room - kit.licon_size) / pitch + 1;
    let span = count * kit.licon_size + (count - 1) * kit.licon_space;
    let start = y0 + margin + ((room - span) / 2 / kit.grid) * kit.grid;
    (0..count)
        .map(|i| Rect::new(x0, start + i * pitch, x0 + kit.licon_size, start + i * pitch + kit.licon_size))
        .collect()
}

/// Drops the licons of a contact column whose li1 enclosure would come
/// nearer than li.3 to either rail.
pub fn clear_of_rails(kit: &KitRules, t: &sky130::Template, column: Vec<Rect>) -> Vec<Rect> {
    let reach = kit.li_space + kit.li_encl_licon_one;
    column
        .into_iter()
        .filter(|c| c.y0 - reach >= t.rail_li_half && c.y1 + reach <= t.height - t.rail_li_half)
        .collect()
}

/// Bounding box of a non-empty set of rectangles.
pub fn bounds(rects: &[Rect]) -> Rect {
    rects[1..].iter().fold(rects[0], |a, b| a.union(b))
}

/// A signal pin on li1, drawn and labelled at a track crossing.
pub fn signal_pin(cell: &mut Cell, name: &str, direction: Direction, rect: Rect, label_at: Point) {
    cell.add(LI1, rect);
    cell.pins.push(Pin {
        name: name.into(),
        direction,
        usage: PinUse::Signal,
        abutment: false,
        layer: LI1,
        rects: vec![rect],
        label_at,
    });
}
