use crate::builders::licon_column;
use crate::template::{frame, Template};
use crate::CellError;
use geometry::{Cell, CellClass, Rect};
use sky130::layers::*;
use sky130::KitRules;

/// alrow__tap_1: a ptap tied to VGND near the bottom rail and an ntap tied to
/// VPWR near the top one, each in its own implant island. The islands keep
/// the implant strips at the cell edges, so the tap abuts like any cell.
pub fn tap(name: &str, kit: &KitRules, t: &Template) -> Result<Cell, CellError> {
    let fits = |ok: bool, what: &str| {
        if ok {
            Ok(())
        } else {
            Err(CellError::DoesNotFit {
                cell: name.into(),
                what: what.into(),
            })
        }
    };
    let mut cell = frame(name, CellClass::WellTap, 1, kit, t);
    let w = cell.width;
    let o = t.well_overhang;
    let x0 = t.column_x(0) - kit.licon_size / 2;
    let x1 = x0 + kit.licon_size;

    // Shortest tap that holds its licon and meets the tap area rule.
    let by_contact = kit.licon_size + 2 * kit.tap_encl_licon_one;
    let by_area = (kit.tap_area + kit.licon_size - 1) / kit.licon_size;
    let length = by_contact.max((by_area + kit.grid - 1) / kit.grid * kit.grid);

    // ptap just inside a psdm island above the bottom nsdm strip
    let strip = kit.implant_width - o;
    let p0 = strip + kit.implant_encl_diff;
    let ptap = Rect::new(x0, p0, x1, p0 + length);
    fits(ptap.y1 + kit.ptap_space_nwell <= t.well_edge, "ptap too near the nwell")?;

    // ntap mirrored below the top psdm strip
    let n1 = t.height + o - kit.implant_width - kit.implant_encl_diff;
    let ntap = Rect::new(x0, n1 - length, x1, n1);
    fits(ntap.y0 - kit.nwell_encl_ntap >= t.well_edge, "ntap not enclosed by the nwell")?;

    cell.add(NSDM, Rect::new(0, -o, w, strip));
    cell.add(PSDM, Rect::new(0, strip, w, ntap.y0 - kit.implant_encl_diff));
    cell.add(NSDM, Rect::new(0, ntap.y0 - kit.implant_encl_diff, w, n1 + kit.implant_encl_diff));
    cell.add(PSDM, Rect::new(0, n1 + kit.implant_encl_diff, w, t.height + o));

    for (tap_rect, rail) in [(ptap, 0), (ntap, t.height)] {
        cell.add(TAP, tap_rect);
        let contacts = licon_column(kit, x0, tap_rect.y0, tap_rect.y1, kit.tap_encl_licon_one);
        fits(!contacts.is_empty(), "tap holds no licon")?;
        let reach = contacts.iter().fold(contacts[0], |a, b| a.union(b)).grow(0, kit.li_encl_licon_one);
        for c in contacts {
            cell.add(LICON, c);
        }
        let li = if rail == 0 {
            Rect::new(x0, -t.rail_li_half, x1, reach.y1)
        } else {
            Rect::new(x0, reach.y0, x1, t.height + t.rail_li_half)
        };
        cell.add(LI1, li);
    }
    Ok(cell)
}
