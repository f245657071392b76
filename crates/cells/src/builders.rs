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
pub fn clear_of_rails(kit: &KitRules, t: &crate::template::Template, column: Vec<Rect>) -> Vec<Rect> {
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

/// Device sizes in nm of a cell with one nfet size and one pfet size, as
/// chosen in the sizing studies (doc/studies).
#[derive(Debug, Clone, Copy)]
pub struct Sizing {
    pub n_width: i64,
    pub n_length: i64,
    pub p_width: i64,
    pub p_length: i64,
}

/// An error naming the cell where a drawing rule of its own is not met.
pub fn does_not_fit(cell: &str, what: &str) -> crate::CellError {
    crate::CellError::DoesNotFit {
        cell: cell.into(),
        what: what.into(),
    }
}

pub fn require(cell: &str, ok: bool, what: &str) -> Result<(), crate::CellError> {
    if ok {
        Ok(())
    } else {
        Err(does_not_fit(cell, what))
    }
}

/// Both devices at least as wide as their models allow.
pub fn require_models(cell: &str, size: &Sizing) -> Result<(), crate::CellError> {
    use sky130::Device;
    require(cell, size.n_width >= Device::NfetLvt.min_width(), "nfet narrower than its model")?;
    require(cell, size.p_width >= Device::Pfet.min_width(), "pfet narrower than its model")?;
    require(cell, size.n_length >= Device::NfetLvt.min_length(), "nfet shorter than poly.1a")?;
    require(cell, size.p_length >= Device::Pfet.min_length(), "pfet shorter than poly.1a")
}

/// Diffusion bands of a cell whose input contacts sit on the last track
/// below the well edge: the contacts' li1 and licon.14 and licon.9 keep the
/// nfets below them and the pfets above.
#[derive(Debug, Clone, Copy)]
pub struct GapBands {
    /// Index of the input track and its y.
    pub track: i64,
    pub y_in: i64,
    pub in_li_y0: i64,
    pub in_li_y1: i64,
    pub n_bottom: i64,
    pub n_top: i64,
    pub p_bottom: i64,
    pub p_top: i64,
}

pub fn gap_bands(
    cell: &str,
    size: &Sizing,
    kit: &KitRules,
    t: &crate::template::Template,
) -> Result<GapBands, crate::CellError> {
    let half = kit.licon_size / 2;
    let track = (t.well_edge - t.track_offset) / t.track_pitch;
    let y_in = t.track_y(track);
    let in_li_y0 = y_in - half - kit.li_encl_licon_one;
    let in_li_y1 = y_in + half + kit.li_encl_licon_one;
    let n_top = (t.ndiff_top(kit))
        .min(y_in - half - kit.polylicon_space_diff)
        .min(in_li_y0 - kit.li_space + kit.diff_encl_licon);
    let p_bottom = (t.pdiff_bottom(kit))
        .max(y_in + half + kit.polylicon_space_pdiff)
        .max(in_li_y1 + kit.li_space - kit.diff_encl_licon);
    let bands = GapBands {
        track,
        y_in,
        in_li_y0,
        in_li_y1,
        n_bottom: n_top - size.n_width,
        n_top,
        p_bottom,
        p_top: p_bottom + size.p_width,
    };
    require(cell, bands.n_bottom >= t.diff_bottom(kit), "nfet too wide for its band")?;
    require(cell, bands.p_top <= t.diff_top(kit), "pfet too wide for its band")?;
    require(cell, t.well_edge >= n_top + kit.lvtn_encl_gate, "lvtn does not cover the nfet")?;
    require(cell, p_bottom - t.well_edge >= kit.lvtn_space_gate, "lvtn too near the pfet")?;
    Ok(bands)
}
