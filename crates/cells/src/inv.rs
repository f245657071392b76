use crate::builders::{bounds, clear_of_rails, gap_bands, licon_column, require, require_models, signal_pin, GapBands, Sizing};
use crate::template::{body_pins, frame, implants, Template};
use crate::CellError;
use geometry::{Cell, CellClass, Direction, Point, Rect};
use sky130::layers::*;
use sky130::KitRules;

/// alrow__inv_1: from the alrow__inv_1 sizing study (doc/studies).
pub const INV_1: Sizing = Sizing {
    n_width: 420,
    n_length: 500,
    p_width: 1650,
    p_length: 150,
};

/// One nfet under one pfet with their gates joined by a poly contact that
/// sits on the track just below the well edge. The gates are right-aligned,
/// so the two drains share one li1 column for Y, and the sources run to the
/// rails on li1 with their licon enclosure taken sideways.
pub fn inverter(name: &str, size: Sizing, kit: &KitRules, t: &Template) -> Result<Cell, CellError> {
    let fits = |ok: bool, what: &str| require(name, ok, what);
    require_models(name, &size)?;
    let half = kit.licon_size / 2;
    let GapBands {
        y_in,
        in_li_y0: a_li_y0,
        in_li_y1: a_li_y1,
        n_bottom,
        n_top,
        p_bottom,
        p_top,
        ..
    } = gap_bands(name, &size, kit, t)?;

    // columns from the left edge
    let n_source_x0 = t.diff_keepout + kit.diff_encl_licon_one;
    let n_gate_x0 = n_source_x0 + kit.licon_size + kit.licon_space_gate;
    let gate_x1 = n_gate_x0 + size.n_length;
    let p_gate_x0 = gate_x1 - size.p_length;
    let p_source_x0 = p_gate_x0 - kit.licon_space_gate - kit.licon_size;
    let drain_x0 = gate_x1 + kit.licon_space_gate;
    let drain_x1 = drain_x0 + kit.licon_size;
    let diff_x1 = drain_x1 + kit.diff_encl_licon_one;
    fits(p_source_x0 >= t.diff_keepout + kit.diff_encl_licon_one, "pfet longer than the nfet")?;

    // output column: the first li1 column whose mcon sits on the drain strip
    let y_column = (0..)
        .map(|j| t.column_x(j))
        .find(|x| x - half >= drain_x0)
        .expect("columns grow");
    let y_li_x1 = y_column + half;
    let sites = ((diff_x1 + t.diff_keepout).max(y_li_x1 + t.li_keepout) + t.site_width - 1) / t.site_width;
    let mut cell = frame(name, CellClass::Core, sites, kit, t);
    implants(&mut cell, t);

    // input column: the last one that keeps li.3 from the output strip
    let a_column = (0..sites)
        .map(|j| t.column_x(j))
        .filter(|x| x + half + kit.li_space <= drain_x0)
        .last()
        .ok_or_else(|| CellError::DoesNotFit {
            cell: name.into(),
            what: "no column for the input".into(),
        })?;

    // diffusion
    cell.add(DIFF, Rect::new(t.diff_keepout, n_bottom, diff_x1, n_top));
    cell.add(DIFF, Rect::new(p_source_x0 - kit.diff_encl_licon_one, p_bottom, diff_x1, p_top));

    // gates and the input contact
    let pad_x0 = a_column - half - kit.poly_encl_licon;
    let pad_x1 = a_column + half + kit.poly_encl_licon;
    let pad_y0 = y_in - half - kit.poly_encl_licon_one;
    let pad_y1 = y_in + half + kit.poly_encl_licon_one;
    fits(pad_x1 > n_gate_x0 && pad_x0 < gate_x1, "input contact misses the gate")?;
    cell.add(POLY, Rect::new(n_gate_x0, n_bottom - kit.poly_endcap, gate_x1, pad_y1));
    cell.add(POLY, Rect::new(pad_x0, pad_y0, pad_x1, pad_y1));
    cell.add(POLY, Rect::new(p_gate_x0, pad_y0, gate_x1, p_top + kit.poly_endcap));
    let in_contact = Rect::centred(Point::new(a_column, y_in), kit.licon_size, kit.licon_size);
    cell.add(LICON, in_contact);
    let npc = in_contact.grow(kit.npc_encl_polylicon, kit.npc_encl_polylicon);
    fits(npc.width() >= kit.npc_width, "npc narrower than npc.1")?;
    cell.add(NPC, npc);

    // sources to the rails
    let n_sources = licon_column(kit, n_source_x0, n_bottom, n_top, kit.diff_encl_licon);
    let p_sources = licon_column(kit, p_source_x0, p_bottom, p_top, kit.diff_encl_licon);
    let n_drains = clear_of_rails(kit, t, licon_column(kit, drain_x0, n_bottom, n_top, kit.diff_encl_licon));
    let p_drains = clear_of_rails(kit, t, licon_column(kit, drain_x0, p_bottom, p_top, kit.diff_encl_licon));
    for contacts in [&n_sources, &p_sources, &n_drains, &p_drains] {
        fits(!contacts.is_empty(), "no room for a diffusion contact")?;
        for c in contacts.iter() {
            cell.add(LICON, *c);
        }
    }
    let n_strip = bounds(&n_sources).grow(kit.li_encl_licon_one, 0);
    cell.add(LI1, Rect::new(n_strip.x0, -t.rail_li_half, n_strip.x1, n_strip.y1));
    let p_strip = bounds(&p_sources).grow(kit.li_encl_licon_one, 0);
    cell.add(LI1, Rect::new(p_strip.x0, p_strip.y0, p_strip.x1, t.height + t.rail_li_half));

    // pins
    let a_rect = Rect::new(a_column - half, a_li_y0, a_column + half, a_li_y1);
    fits(a_rect.area() >= kit.li_area, "input pin under li.6")?;
    signal_pin(&mut cell, "A", Direction::Input, a_rect, Point::new(a_column, y_in));
    let drains = bounds(&n_drains).union(&bounds(&p_drains));
    let y_rect = Rect::new(
        drain_x0,
        drains.y0 - kit.li_encl_licon_one,
        y_li_x1,
        drains.y1 + kit.li_encl_licon_one,
    );
    signal_pin(&mut cell, "Y", Direction::Output, y_rect, Point::new(y_column, y_in));
    body_pins(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::ALROW12;
    use sky130::SKY130;

    fn with(change: impl Fn(&mut Sizing)) -> Result<Cell, CellError> {
        let mut s = INV_1;
        change(&mut s);
        inverter("alrow__inv_test", s, &SKY130, &ALROW12)
    }

    #[test]
    fn widest_devices_that_fit_their_bands() {
        // nfet band: 235 to 1575 nm, pfet band: 2190 to 3845 nm
        assert!(with(|s| s.n_width = 1340).is_ok());
        assert!(with(|s| s.n_width = 1345).is_err());
        assert!(with(|s| s.p_width = 1655).is_ok());
        assert!(with(|s| s.p_width = 1660).is_err());
    }

    #[test]
    fn devices_below_their_models_fail() {
        assert!(with(|s| s.n_width = 415).is_err());
        assert!(with(|s| s.p_width = 415).is_err());
        assert!(with(|s| s.n_length = 145).is_err());
    }

    #[test]
    fn longer_nfet_grows_the_cell_by_whole_sites() {
        let base = with(|_| {}).unwrap();
        assert_eq!(base.width, 3 * ALROW12.site_width);
        let long = with(|s| s.n_length = 1000).unwrap();
        assert_eq!(long.width % ALROW12.site_width, 0);
        assert!(long.width > base.width);
    }
}
