use crate::builders::{bounds, clear_of_rails, gap_bands, licon_column, require, require_models, signal_pin, GapBands, Sizing};
use crate::template::{body_pins, frame, implants, Template};
use crate::CellError;
use geometry::{Cell, CellClass, Direction, Point, Rect};
use sky130::layers::*;
use sky130::KitRules;

/// alrow__nand2_1: from the alrow__nand2_1 sizing study (doc/studies).
pub const NAND2_1: Sizing = Sizing {
    n_width: 420,
    n_length: 500,
    p_width: 1650,
    p_length: 150,
};

/// Two nfets in series, Y then A then B then VGND from the left, under two
/// pfets that share Y between them. Each input has one poly line through
/// both bands, with its contact on the track below the well edge. Y leaves
/// the pfets' middle contact straight down between the input contacts and
/// turns left over the nfet gates to the stack's Y contact.
pub fn nand2(name: &str, size: Sizing, kit: &KitRules, t: &Template) -> Result<Cell, CellError> {
    let fits = |ok: bool, what: &str| require(name, ok, what);
    require_models(name, &size)?;
    let half = kit.licon_size / 2;
    let GapBands {
        track,
        y_in,
        in_li_y0,
        in_li_y1,
        n_bottom,
        n_top,
        p_bottom,
        p_top,
    } = gap_bands(name, &size, kit, t)?;

    // nfet stack columns
    let n_y_x0 = t.diff_keepout + kit.diff_encl_licon_one;
    let a_x0 = n_y_x0 + kit.licon_size + kit.licon_space_gate;
    let a_x1 = a_x0 + size.n_length;
    let b_x0 = a_x1 + kit.poly_space;
    let b_x1 = b_x0 + size.n_length;
    let n_gnd_x0 = b_x1 + kit.licon_space_gate;
    let n_diff_x1 = n_gnd_x0 + kit.licon_size + kit.diff_encl_licon_one;

    // pfets: A at the right of its line, B at the left of its line
    let pa_x0 = a_x1 - size.p_length;
    let p_y_x0 = a_x1 + kit.licon_space_gate;
    let pb_x0 = p_y_x0 + kit.licon_size + kit.licon_space_gate;
    let pb_x1 = pb_x0 + size.p_length;
    fits(pb_x1 <= b_x1, "pfet B leaves its poly line")?;
    let p_left_x0 = pa_x0 - kit.licon_space_gate - kit.licon_size;
    let p_right_x0 = pb_x1 + kit.licon_space_gate;
    let p_diff_x0 = p_left_x0 - kit.diff_encl_licon_one;
    let p_diff_x1 = p_right_x0 + kit.licon_size + kit.diff_encl_licon_one;
    fits(p_diff_x0 >= t.diff_keepout, "pfet A leaves the cell")?;

    // Input contacts sit as close to Y's strip as li.3 allows, and each
    // input's li1 reaches sideways to the nearest column for its mcon.
    let y_strip_x1 = p_y_x0 + kit.licon_size;
    let a_contact = Rect::new(p_y_x0 - kit.li_space - kit.licon_size, y_in - half, p_y_x0 - kit.li_space, y_in + half);
    let b_contact = Rect::new(y_strip_x1 + kit.li_space, y_in - half, y_strip_x1 + kit.li_space + kit.licon_size, y_in + half);
    let a_column = (0..)
        .map(|j| t.column_x(j))
        .take_while(|x| x + half <= a_contact.x1)
        .last()
        .ok_or_else(|| CellError::DoesNotFit {
            cell: name.into(),
            what: "no column for A".into(),
        })?;
    let b_column = (0..).map(|j| t.column_x(j)).find(|x| x - half >= b_contact.x0).expect("columns grow");
    let a_pad = a_contact.grow(kit.poly_encl_licon, kit.poly_encl_licon_one);
    let b_pad = b_contact.grow(kit.poly_encl_licon, kit.poly_encl_licon_one);
    fits(a_pad.x1 > a_x0 && a_pad.x0 < a_x1, "A contact misses its gate")?;
    fits(b_pad.x0 < b_x1 && b_pad.x1 > b_x0, "B contact misses its gate")?;
    fits(a_pad.x0 >= t.poly_keepout, "A contact leaves the cell")?;
    fits(b_pad.x0 - a_x1 >= kit.poly_space && b_pad.x0 - a_pad.x1 >= kit.poly_space, "input pads break poly.2")?;
    fits(b_x0 - a_pad.x1 >= kit.poly_space, "A pad too near line B")?;
    let b_npc = b_contact.grow(kit.npc_encl_polylicon, kit.npc_encl_polylicon);

    let reach = (n_diff_x1.max(p_diff_x1) + t.diff_keepout)
        .max(b_pad.x1 + t.poly_keepout)
        .max(b_npc.x1 + t.npc_keepout)
        .max(b_column + half + t.li_keepout);
    let sites = (reach + t.site_width - 1) / t.site_width;
    let mut cell = frame(name, CellClass::Core, sites, kit, t);
    implants(&mut cell, t);

    // diffusion
    cell.add(DIFF, Rect::new(t.diff_keepout, n_bottom, n_diff_x1, n_top));
    cell.add(DIFF, Rect::new(p_diff_x0, p_bottom, p_diff_x1, p_top));

    // poly lines with their input contacts
    let bottom = n_bottom - kit.poly_endcap;
    let top = p_top + kit.poly_endcap;
    cell.add(POLY, Rect::new(a_x0, bottom, a_x1, a_pad.y1));
    cell.add(POLY, a_pad);
    cell.add(POLY, Rect::new(pa_x0, a_pad.y0, a_x1, top));
    cell.add(POLY, Rect::new(b_x0, bottom, b_x1, b_pad.y1));
    cell.add(POLY, b_pad);
    cell.add(POLY, Rect::new(pb_x0, b_pad.y0, pb_x1, top));
    for contact in [a_contact, b_contact] {
        cell.add(LICON, contact);
        cell.add(NPC, contact.grow(kit.npc_encl_polylicon, kit.npc_encl_polylicon));
    }

    // diffusion contacts
    let n_y = clear_of_rails(kit, t, licon_column(kit, n_y_x0, n_bottom, n_top, kit.diff_encl_licon));
    let n_gnd = licon_column(kit, n_gnd_x0, n_bottom, n_top, kit.diff_encl_licon);
    let p_left = licon_column(kit, p_left_x0, p_bottom, p_top, kit.diff_encl_licon);
    let p_y = clear_of_rails(kit, t, licon_column(kit, p_y_x0, p_bottom, p_top, kit.diff_encl_licon));
    let p_right = licon_column(kit, p_right_x0, p_bottom, p_top, kit.diff_encl_licon);
    for contacts in [&n_y, &n_gnd, &p_left, &p_y, &p_right] {
        fits(!contacts.is_empty(), "no room for a diffusion contact")?;
        for c in contacts.iter() {
            cell.add(LICON, *c);
        }
    }

    // rails
    let gnd = bounds(&n_gnd).grow(kit.li_encl_licon_one, 0);
    cell.add(LI1, Rect::new(gnd.x0, -t.rail_li_half, gnd.x1, gnd.y1));
    for column in [&p_left, &p_right] {
        let strip = bounds(column).grow(kit.li_encl_licon_one, 0);
        cell.add(LI1, Rect::new(strip.x0, strip.y0, strip.x1, t.height + t.rail_li_half));
    }

    // Y: down from the pfets, across over the nfet gates, into the stack
    let turn_y1 = in_li_y0 - kit.li_space;
    let label_track = (0..track).rev().map(|k| t.track_y(k)).find(|y| y + half <= turn_y1).expect("a track below");
    let turn_y0 = label_track - half;
    let n_strip = bounds(&n_y).grow(kit.li_encl_licon_one, 0);
    let pfet_drains = bounds(&p_y);
    let y_rects = [
        Rect::new(p_y_x0, turn_y0, y_strip_x1, pfet_drains.y1 + kit.li_encl_licon_one),
        Rect::new(n_strip.x0, turn_y0, y_strip_x1, turn_y1),
        Rect::new(n_strip.x0, n_strip.y0.min(turn_y0), n_strip.x1, turn_y1),
    ];
    fits(gnd.x0 - y_strip_x1 >= kit.li_space || gnd.y1 + kit.li_space <= turn_y0, "Y too near the VGND strip")?;
    for r in &y_rects[1..] {
        cell.add(LI1, *r);
    }
    let y_label = Point::new(a_column, label_track);
    signal_pin(&mut cell, "Y", Direction::Output, y_rects[0], y_label);
    if let Some(pin) = cell.pins.last_mut() {
        pin.rects.extend_from_slice(&y_rects[1..]);
        pin.label_at = y_label;
    }

    // inputs
    let a_rect = Rect::new((a_column - half).min(a_contact.x0), in_li_y0, a_contact.x1, in_li_y1);
    let b_rect = Rect::new(b_contact.x0, in_li_y0, (b_column + half).max(b_contact.x1), in_li_y1);
    fits(a_rect.area() >= kit.li_area, "input pin under li.6")?;
    signal_pin(&mut cell, "A", Direction::Input, a_rect, Point::new(a_column, y_in));
    signal_pin(&mut cell, "B", Direction::Input, b_rect, Point::new(b_column, y_in));
    body_pins(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::ALROW12;
    use sky130::SKY130;

    const SHORTEST_LINE: i64 = 220;

    fn with(change: impl Fn(&mut Sizing)) -> Result<Cell, CellError> {
        let mut s = NAND2_1;
        change(&mut s);
        nand2("alrow__nand2_test", s, &SKY130, &ALROW12)
    }

    #[test]
    fn widest_devices_that_fit_their_bands() {
        assert!(with(|s| s.n_width = 1340).is_ok());
        assert!(with(|s| s.n_width = 1345).is_err());
        assert!(with(|s| s.p_width = 1655).is_ok());
        assert!(with(|s| s.p_width = 1660).is_err());
    }

    #[test]
    fn shortest_nfet_line_that_fits() {
        // pfet B sits 280 nm right of line A's end, inside line B, which
        // starts 210 nm right of it, so line B must be 220 nm long at least.
        let shortest = (150..=1000)
            .step_by(5)
            .find(|l| with(|s| s.n_length = *l).is_ok())
            .unwrap();
        assert_eq!(shortest, SHORTEST_LINE);
        let err = with(|s| s.n_length = SHORTEST_LINE - 5).unwrap_err().to_string();
        assert!(err.contains("alrow__nand2_test"), "{err}");
    }

    #[test]
    fn y_pin_covers_both_stacks() {
        let cell = with(|_| {}).unwrap();
        let y = cell.pin("Y").unwrap();
        assert_eq!(y.rects.len(), 3);
        assert!(y.rects.iter().any(|r| r.contains(y.label_at)));
    }
}
