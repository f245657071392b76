use crate::builders::{bounds, clear_of_rails, licon_column, require, require_models, signal_pin, Sizing};
use crate::template::{body_pins, frame, implants, Template};
use crate::CellError;
use geometry::{Cell, CellClass, Direction, Point, Rect};
use sky130::layers::*;
use sky130::KitRules;

/// Which rail the output is tied to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Tie {
    High,
    Low,
}

/// alrow__tiehi_1 and alrow__tielo_1: from the tie cells study (doc/studies).
pub const TIE_1: Sizing = Sizing {
    n_width: 420,
    n_length: 500,
    p_width: 420,
    p_length: 150,
};

/// Two cross-coupled devices: the pfet's drain holds the nfet's gate and the
/// nfet's drain holds the pfet's gate, so neither gate meets a rail. Both
/// devices sit at the outer edges of their bands, which leaves room for the
/// two gate contacts on separate tracks between them. The left li1 strip
/// joins the pfet drain to the nfet gate and the right one the nfet drain to
/// the pfet gate, so the same drawing is tiehi (output on the left strip)
/// and tielo (output on the right strip).
pub fn tie(name: &str, kind: Tie, size: Sizing, kit: &KitRules, t: &Template) -> Result<Cell, CellError> {
    let fits = |ok: bool, what: &str| require(name, ok, what);
    require_models(name, &size)?;
    let half = kit.licon_size / 2;

    // bands at the cell's outer edges
    let n_bottom = t.diff_bottom(kit);
    let n_top = n_bottom + size.n_width;
    let p_top = t.diff_top(kit);
    let p_bottom = p_top - size.p_width;
    fits(n_top <= t.ndiff_top(kit), "nfet too wide for its band")?;
    fits(p_bottom >= t.pdiff_bottom(kit), "pfet too wide for its band")?;

    // gate contacts: the nfet's on the first track clear of its diffusion,
    // the pfet's two tracks higher so that the two poly pads keep poly.2
    let track_of = |y: i64| (y - t.track_offset + t.track_pitch - 1) / t.track_pitch;
    let n_track = track_of(n_top + kit.polylicon_space_diff + half);
    let y_n = t.track_y(n_track);
    let y_p = t.track_y(n_track + 2);
    fits(y_p + half + kit.polylicon_space_pdiff <= p_bottom, "no room for the pfet gate contact")?;
    fits(
        (y_p - half - kit.poly_encl_licon_one) - (y_n + half + kit.poly_encl_licon_one) >= kit.poly_space,
        "gate contacts break poly.2",
    )?;

    // columns, as in the inverter: gates right-aligned, drains on the right
    let n_source_x0 = t.diff_keepout + kit.diff_encl_licon_one;
    let n_gate_x0 = n_source_x0 + kit.licon_size + kit.licon_space_gate;
    let gate_x1 = n_gate_x0 + size.n_length;
    let p_gate_x0 = gate_x1 - size.p_length;
    let p_left_x0 = p_gate_x0 - kit.licon_space_gate - kit.licon_size;
    let right_x0 = gate_x1 + kit.licon_space_gate;
    let right_x1 = right_x0 + kit.licon_size;
    let diff_x1 = right_x1 + kit.diff_encl_licon_one;
    fits(p_left_x0 >= t.diff_keepout + kit.diff_encl_licon_one, "pfet longer than the nfet")?;

    let right_column = (0..)
        .map(|j| t.column_x(j))
        .find(|x| x - half >= right_x0)
        .expect("columns grow");
    let right_li_x1 = right_column + half;

    // The pfet gate contact sits over the drain column, off the li1 grid,
    // to keep its poly pad and npc inside the cell.
    let p_contact = Rect::new(right_x0, y_p - half, right_x1, y_p + half);
    let p_pad = p_contact.grow(kit.poly_encl_licon, kit.poly_encl_licon_one);
    let p_npc = p_contact.grow(kit.npc_encl_polylicon, kit.npc_encl_polylicon);
    let reach = (diff_x1 + t.diff_keepout)
        .max(right_li_x1 + t.li_keepout)
        .max(p_pad.x1 + t.poly_keepout)
        .max(p_npc.x1 + t.npc_keepout);
    let sites = (reach + t.site_width - 1) / t.site_width;
    let mut cell = frame(name, CellClass::Core, sites, kit, t);
    implants(&mut cell, t);

    // the nfet gate contact sits on the left strip's column
    let left_column = (0..sites)
        .map(|j| t.column_x(j))
        .filter(|x| x - half >= p_left_x0 && x + half <= p_left_x0 + kit.licon_size + 2 * kit.li_encl_licon_one)
        .last()
        .unwrap_or(p_left_x0 + half);

    // diffusion
    cell.add(DIFF, Rect::new(t.diff_keepout, n_bottom, diff_x1, n_top));
    cell.add(DIFF, Rect::new(p_left_x0 - kit.diff_encl_licon_one, p_bottom, diff_x1, p_top));

    // nfet gate up to its contact under the left strip
    let n_contact = Rect::centred(Point::new(left_column, y_n), kit.licon_size, kit.licon_size);
    let n_pad = n_contact.grow(kit.poly_encl_licon, kit.poly_encl_licon_one);
    fits(n_pad.x1 > n_gate_x0 && n_pad.x0 < gate_x1, "nfet gate contact misses the gate")?;
    cell.add(POLY, Rect::new(n_gate_x0, n_bottom - kit.poly_endcap, gate_x1, n_pad.y1));
    cell.add(POLY, n_pad);

    // pfet gate down to its contact under the right strip
    cell.add(POLY, Rect::new(p_gate_x0, p_pad.y0, gate_x1, p_top + kit.poly_endcap));
    cell.add(POLY, Rect::new(p_gate_x0, p_pad.y0, p_pad.x1, p_pad.y1));
    for contact in [n_contact, p_contact] {
        cell.add(LICON, contact);
        cell.add(NPC, contact.grow(kit.npc_encl_polylicon, kit.npc_encl_polylicon));
    }

    // diffusion contacts
    let n_sources = licon_column(kit, n_source_x0, n_bottom, n_top, kit.diff_encl_licon);
    let n_drains = clear_of_rails(kit, t, licon_column(kit, right_x0, n_bottom, n_top, kit.diff_encl_licon));
    let p_drains = clear_of_rails(kit, t, licon_column(kit, p_left_x0, p_bottom, p_top, kit.diff_encl_licon));
    let p_sources = licon_column(kit, right_x0, p_bottom, p_top, kit.diff_encl_licon);
    for contacts in [&n_sources, &n_drains, &p_drains, &p_sources] {
        fits(!contacts.is_empty(), "no room for a diffusion contact")?;
        for c in contacts.iter() {
            cell.add(LICON, *c);
        }
    }

    // rails
    let n_strip = bounds(&n_sources).grow(kit.li_encl_licon_one, 0);
    cell.add(LI1, Rect::new(n_strip.x0, -t.rail_li_half, n_strip.x1, n_strip.y1));
    let p_strip = bounds(&p_sources).grow(0, kit.li_encl_licon_one);
    cell.add(LI1, Rect::new(p_strip.x0, p_strip.y0, right_li_x1, t.height + t.rail_li_half));

    // left strip: pfet drain down to the nfet gate; right strip: nfet drain
    // up to the pfet gate
    let drains = bounds(&p_drains).grow(kit.li_encl_licon_one, 0);
    let left = Rect::new(drains.x0, n_contact.y0 - kit.li_encl_licon_one, drains.x1, drains.y1);
    let right = Rect::new(
        right_x0,
        bounds(&n_drains).y0 - kit.li_encl_licon_one,
        right_li_x1,
        p_contact.y1 + kit.li_encl_licon_one,
    );
    fits(p_strip.y0 - right.y1 >= kit.li_space, "right strip too near the VPWR strip")?;
    fits(left.y0 - n_strip.y1 >= kit.li_space || left.x0 - n_strip.x1 >= kit.li_space, "left strip too near the VGND strip")?;

    let label_y = t.track_y(n_track + 1);
    match kind {
        Tie::High => {
            signal_pin(&mut cell, "HI", Direction::Output, left, Point::new(left_column, label_y));
            cell.add(LI1, right);
        }
        Tie::Low => {
            cell.add(LI1, left);
            signal_pin(&mut cell, "LO", Direction::Output, right, Point::new(right_column, label_y));
        }
    }
    body_pins(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::ALROW12;
    use sky130::SKY130;

    #[test]
    fn each_tie_has_its_one_output() {
        let hi = tie("hi", Tie::High, TIE_1, &SKY130, &ALROW12).unwrap();
        let lo = tie("lo", Tie::Low, TIE_1, &SKY130, &ALROW12).unwrap();
        assert!(hi.pin("HI").is_some() && hi.pin("LO").is_none());
        assert!(lo.pin("LO").is_some() && lo.pin("HI").is_none());
        assert_eq!(hi.shapes.len(), lo.shapes.len());
    }

    #[test]
    fn devices_too_wide_for_the_gate_contacts_fail() {
        let mut size = TIE_1;
        size.n_width = 1340;
        assert!(tie("wide", Tie::High, size, &SKY130, &ALROW12).is_ok());
        size.p_width = 1400;
        let err = tie("wide", Tie::High, size, &SKY130, &ALROW12).unwrap_err().to_string();
        assert!(err.contains("no room for the pfet gate contact"), "{err}");
        size.n_width = 415;
        assert!(tie("narrow", Tie::High, size, &SKY130, &ALROW12).is_err());
    }
}
