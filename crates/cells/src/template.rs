use geometry::{Cell, CellClass, Direction, Pin, PinUse, Point, Rect};
use sky130::layers::*;
use sky130::{KitRules, Template, SITE};

/// Boundary, markers, rails with their mcon stitching, nwell and lvtn: what
/// every cell of the row shares.
pub fn frame(name: &str, class: CellClass, sites: i64, kit: &KitRules, t: &Template) -> Cell {
    let width = sites * t.site_width;
    let mut cell = Cell::new(name, class, SITE, width, t.height);
    let whole = Rect::new(0, 0, width, t.height);
    cell.add(PR_BOUNDARY, whole);
    cell.add(AREAID_SC, whole);

    // wells and the lvt strip
    let o = t.well_overhang;
    cell.add(NWELL, Rect::new(-o, t.well_edge, width + o, t.height + o));
    cell.add(LVTN, Rect::new(0, -o, width, t.well_edge));

    // rails
    for (y, name, usage) in [(0, "VGND", PinUse::Ground), (t.height, "VPWR", PinUse::Power)] {
        cell.add(LI1, Rect::new(0, y - t.rail_li_half, width, y + t.rail_li_half));
        let metal = Rect::new(0, y - t.rail_met1_half, width, y + t.rail_met1_half);
        cell.add(MET1, metal);
        for j in 0..sites {
            cell.add(MCON, Rect::centred(Point::new(t.column_x(j), y), kit.mcon_size, kit.mcon_size));
        }
        cell.pins.push(Pin {
            name: name.into(),
            direction: Direction::Inout,
            usage,
            abutment: true,
            layer: MET1,
            rects: vec![metal],
            label_at: Point::new(t.column_x(0), y),
        });
    }
    cell
}

/// The nsdm strip below the well edge and the psdm strip above it.
pub fn implants(cell: &mut Cell, t: &Template) {
    let o = t.well_overhang;
    cell.add(NSDM, Rect::new(0, -o, cell.width, t.well_edge));
    cell.add(PSDM, Rect::new(0, t.well_edge, cell.width, t.height + o));
}

/// VPB on the nwell and VNB on the substrate, as row cells keep them.
pub fn body_pins(cell: &mut Cell, t: &Template) {
    let o = t.well_overhang;
    cell.pins.push(Pin {
        name: "VPB".into(),
        direction: Direction::Inout,
        usage: PinUse::Power,
        abutment: false,
        layer: NWELL,
        rects: vec![Rect::new(-o, t.well_edge, cell.width + o, t.height + o)],
        label_at: Point::new(t.column_x(0), t.height),
    });
    cell.pins.push(Pin {
        name: "VNB".into(),
        direction: Direction::Inout,
        usage: PinUse::Ground,
        abutment: false,
        layer: PWELL,
        rects: vec![Rect::new(0, 0, cell.width, t.well_edge)],
        label_at: Point::new(t.column_x(0), 0),
    });
}
