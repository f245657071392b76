use geometry::Layer;

const fn layer(
    name: &'static str,
    drawing: Option<(i16, i16)>,
    pin: Option<(i16, i16)>,
    label: Option<(i16, i16)>,
    lef: Option<&'static str>,
    routing: bool,
) -> Layer {
    Layer {
        name,
        drawing,
        pin,
        label,
        lef,
        routing,
    }
}

// wells and implants
pub const NWELL: Layer = layer("nwell", Some((64, 20)), Some((64, 16)), Some((64, 5)), Some("nwell"), false);
/// Substrate: never drawn, but carries the VNB pin (122/16) and label (64/59).
pub const PWELL: Layer = layer("pwell", None, Some((122, 16)), Some((64, 59)), Some("pwell"), false);
pub const NSDM: Layer = layer("nsdm", Some((93, 44)), None, None, None, false);
pub const PSDM: Layer = layer("psdm", Some((94, 20)), None, None, None, false);
pub const LVTN: Layer = layer("lvtn", Some((125, 44)), None, None, None, false);
pub const NPC: Layer = layer("npc", Some((95, 20)), None, None, None, false);

// front end
pub const DIFF: Layer = layer("diff", Some((65, 20)), None, None, None, false);
pub const TAP: Layer = layer("tap", Some((65, 44)), None, None, None, false);
pub const POLY: Layer = layer("poly", Some((66, 20)), None, None, None, false);
pub const LICON: Layer = layer("licon1", Some((66, 44)), None, None, None, false);

// interconnect
pub const LI1: Layer = layer("li1", Some((67, 20)), Some((67, 16)), Some((67, 5)), Some("li1"), true);
pub const MCON: Layer = layer("mcon", Some((67, 44)), None, None, None, false);
pub const MET1: Layer = layer("met1", Some((68, 20)), Some((68, 16)), Some((68, 5)), Some("met1"), true);

// markers
pub const AREAID_SC: Layer = layer("areaid.standardc", Some((81, 4)), None, None, None, false);
pub const PR_BOUNDARY: Layer = layer("prBoundary", Some((235, 4)), None, None, None, false);

pub const ALL: [Layer; 15] = [
    NWELL, PWELL, NSDM, PSDM, LVTN, NPC, DIFF, TAP, POLY, LICON, LI1, MCON, MET1, AREAID_SC, PR_BOUNDARY,
];
