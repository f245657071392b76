//! The alrow12 row template: its values, each resting on a kit rule, and the
//! frame that every cell of the row shares.

use geometry::{Cell, CellClass, Direction, Pin, PinUse, Point, Rect};
use sky130::layers::*;
use sky130::KitRules;

/// Name of the row site.
pub const SITE: &str = "alrow12";

/// The fixed values of the alrow12 row template.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Template {
    pub site_width: i64,
    pub height: i64,
    pub track_pitch: i64,
    pub track_offset: i64,
    pub column_offset: i64,
    pub rail_met1_half: i64,
    pub rail_li_half: i64,
    /// The nwell edge, the nsdm/psdm edge and the top of the lvtn strip.
    pub well_edge: i64,
    /// How far nwell reaches past the sides and top, psdm past the top and
    /// nsdm and lvtn below the bottom.
    pub well_overhang: i64,
    pub diff_keepout: i64,
    pub poly_keepout: i64,
    pub li_keepout: i64,
    pub met1_keepout: i64,
    pub npc_keepout: i64,
    /// Largest distance from any point of a row to the nearest tap in it
    /// (the `-distance` of OpenROAD's tapcell).
    pub tap_distance: i64,
}

pub const ALROW12: Template = Template {
    site_width: 460,
    height: 4080,
    track_pitch: 340,
    track_offset: 170,
    column_offset: 230,
    rail_met1_half: 240,
    rail_li_half: 85,
    well_edge: 1950,
    well_overhang: 190,
    diff_keepout: 135,
    poly_keepout: 105,
    li_keepout: 85,
    met1_keepout: 70,
    npc_keepout: 135,
    tap_distance: 14_540,
};

#[derive(Debug, thiserror::Error, PartialEq, Eq)]
pub enum RuleError {
    #[error("template value {name} = {value} nm breaks kit rule {rule}: {what}")]
    Broken {
        name: &'static str,
        value: i64,
        rule: &'static str,
        what: String,
    },
    #[error("unknown template value {0}")]
    Unknown(String),
    #[error("template value {0}: {1} is not a whole number of nanometres")]
    Garbled(String, String),
}

impl Template {
    /// Names that `set` accepts.
    pub const NAMES: [&'static str; 15] = [
        "site_width",
        "height",
        "track_pitch",
        "track_offset",
        "column_offset",
        "rail_met1_half",
        "rail_li_half",
        "well_edge",
        "well_overhang",
        "diff_keepout",
        "poly_keepout",
        "li_keepout",
        "met1_keepout",
        "npc_keepout",
        "tap_distance",
    ];

    fn slot(&mut self, name: &str) -> Option<&mut i64> {
        Some(match name {
            "site_width" => &mut self.site_width,
            "height" => &mut self.height,
            "track_pitch" => &mut self.track_pitch,
            "track_offset" => &mut self.track_offset,
            "column_offset" => &mut self.column_offset,
            "rail_met1_half" => &mut self.rail_met1_half,
            "rail_li_half" => &mut self.rail_li_half,
            "well_edge" => &mut self.well_edge,
            "well_overhang" => &mut self.well_overhang,
            "diff_keepout" => &mut self.diff_keepout,
            "poly_keepout" => &mut self.poly_keepout,
            "li_keepout" => &mut self.li_keepout,
            "met1_keepout" => &mut self.met1_keepout,
            "npc_keepout" => &mut self.npc_keepout,
            "tap_distance" => &mut self.tap_distance,
            _ => return None,
        })
    }

    pub fn get(&self, name: &str) -> Option<i64> {
        self.clone().slot(name).map(|v| *v)
    }

    /// Sets one value from text such as `well_edge=1950`; `check` then
    /// decides whether the result is legal.
    pub fn set(&mut self, assignment: &str) -> Result<(), RuleError> {
        let (name, value) = assignment
            .split_once('=')
            .ok_or_else(|| RuleError::Garbled(assignment.into(), "no '='".into()))?;
        let name = name.trim();
        let parsed: i64 = value
            .trim()
            .parse()
            .map_err(|_| RuleError::Garbled(name.into(), value.trim().into()))?;
        let slot = self
            .slot(name)
            .ok_or_else(|| RuleError::Unknown(name.into()))?;
        *slot = parsed;
        Ok(())
    }

    /// Highest top of an nfet diffusion.
    pub fn ndiff_top(&self, kit: &KitRules) -> i64 {
        self.well_edge - kit.ndiff_space_nwell
    }

    /// Lowest bottom of a pfet diffusion.
    pub fn pdiff_bottom(&self, kit: &KitRules) -> i64 {
        self.well_edge + kit.nwell_encl_pdiff
    }

    /// Lowest diffusion bottom that still leaves room for the gate end cap.
    pub fn diff_bottom(&self, kit: &KitRules) -> i64 {
        (self.diff_keepout).max(self.poly_keepout + kit.poly_endcap)
    }

    /// Highest diffusion top that still leaves room for the gate end cap.
    pub fn diff_top(&self, kit: &KitRules) -> i64 {
        self.height - self.diff_bottom(kit)
    }

    /// Horizontal routing tracks.
    pub fn track_y(&self, k: i64) -> i64 {
        self.track_offset + k * self.track_pitch
    }

    /// Vertical li1 columns.
    pub fn column_x(&self, j: i64) -> i64 {
        self.column_offset + j * self.site_width
    }

    /// Checks every value against the kit rule it rests on. The first broken
    /// rule is returned, named.
    pub fn check(&self, kit: &KitRules) -> Result<(), RuleError> {
        let broken = |name: &'static str, value: i64, rule: &'static str, what: String| {
            Err(RuleError::Broken {
                name,
                value,
                rule,
                what,
            })
        };

        // An off-grid value is left to the cells' own grid check, which names
        // the cell and layer it lands on.
        for name in Self::NAMES {
            let value = self.get(name).expect("listed name");
            if value <= 0 {
                return broken(name, value, "template", "must be positive".into());
            }
        }

        // Tracks must tile the height exactly, so that rows stack.
        if self.track_pitch * 12 != self.height || self.track_offset * 2 != self.track_pitch {
            return broken("height", self.height, "template", "must be 12 met1 tracks with a half-pitch offset".into());
        }

        // Half of every spacing at each side, so that any two cells abut.
        if 2 * self.diff_keepout < kit.difftap_space {
            return broken("diff_keepout", self.diff_keepout, "difftap.3", format!("twice it must be at least {}", kit.difftap_space));
        }
        if 2 * self.poly_keepout < kit.poly_space {
            return broken("poly_keepout", self.poly_keepout, "poly.2", format!("twice it must be at least {}", kit.poly_space));
        }
        if 2 * self.li_keepout < kit.li_space {
            return broken("li_keepout", self.li_keepout, "li.3", format!("twice it must be at least {}", kit.li_space));
        }
        if 2 * self.npc_keepout < kit.npc_space {
            return broken("npc_keepout", self.npc_keepout, "npc.2", format!("twice it must be at least {}", kit.npc_space));
        }
        if 2 * self.met1_keepout < kit.met1_space {
            return broken("met1_keepout", self.met1_keepout, "m1.2", format!("twice it must be at least {}", kit.met1_space));
        }

        // Rails
        if 2 * self.rail_met1_half < kit.met1_width {
            return broken("rail_met1_half", self.rail_met1_half, "m1.1", format!("rail must be at least {} wide", kit.met1_width));
        }
        if 2 * self.rail_li_half < kit.li_width {
            return broken("rail_li_half", self.rail_li_half, "li.1", format!("rail must be at least {} wide", kit.li_width));
        }
        if 2 * self.rail_li_half < kit.mcon_size {
            return broken("rail_li_half", self.rail_li_half, "ct.4", format!("rail must hold a {} mcon", kit.mcon_size));
        }
        if self.rail_met1_half - kit.mcon_size / 2 < kit.met1_encl_mcon_one {
            return broken("rail_met1_half", self.rail_met1_half, "m1.5", format!("must enclose the rail mcon by {}", kit.met1_encl_mcon_one));
        }
        if self.site_width - kit.mcon_size < kit.mcon_space {
            return broken("site_width", self.site_width, "ct.2", format!("rail mcons one site apart need {} between them", kit.mcon_space));
        }

        // A lone one-site filler must hold a legal nwell.
        if self.site_width + 2 * self.well_overhang < kit.nwell_width {
            return broken("well_overhang", self.well_overhang, "nwell.1", format!("a one-site nwell must be at least {} wide", kit.nwell_width));
        }
        if self.site_width < kit.implant_width {
            return broken("site_width", self.site_width, "nsd.1", format!("a one-site implant must be at least {} wide", kit.implant_width));
        }
        if self.site_width < kit.lvtn_width {
            return broken("site_width", self.site_width, "lvtn.1a", format!("a one-site lvtn strip must be at least {} wide", kit.lvtn_width));
        }
        if self.well_overhang + self.diff_keepout < kit.nwell_encl_pdiff {
            return broken("well_overhang", self.well_overhang, "difftap.8", format!("nwell must reach {} past a pfet at the top", kit.nwell_encl_pdiff));
        }

        // Bands on either side of the well edge
        if self.well_edge + self.well_overhang < kit.implant_width {
            return broken("well_edge", self.well_edge, "nsd.1", format!("nsdm strip must be at least {} tall", kit.implant_width));
        }
        if self.height + self.well_overhang - self.well_edge < kit.nwell_width {
            return broken("well_edge", self.well_edge, "nwell.1", format!("nwell strip must be at least {} tall", kit.nwell_width));
        }
        if self.ndiff_top(kit) - self.diff_bottom(kit) < kit.mos_width {
            return broken("well_edge", self.well_edge, "difftap.9", format!("leaves no room for a {} nfet", kit.mos_width));
        }
        if self.diff_top(kit) - self.pdiff_bottom(kit) < kit.mos_width {
            return broken("well_edge", self.well_edge, "difftap.8", format!("leaves no room for a {} pfet", kit.mos_width));
        }

        // Taps
        if self.tap_distance + self.site_width > kit.latchup_tap_distance {
            return broken("tap_distance", self.tap_distance, "LU.2", format!("with one site of tap it must stay within {}", kit.latchup_tap_distance));
        }

        Ok(())
    }
}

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

#[cfg(test)]
mod tests {
    use super::*;
    use sky130::SKY130;

    fn with(assignment: &str) -> Template {
        let mut t = ALROW12.clone();
        t.set(assignment).unwrap();
        t
    }

    fn rule_of(t: &Template) -> Option<&'static str> {
        match t.check(&SKY130) {
            Ok(()) => None,
            Err(RuleError::Broken { rule, .. }) => Some(rule),
            Err(e) => panic!("{e}"),
        }
    }

    #[test]
    fn shipped_template_is_legal() {
        assert_eq!(ALROW12.check(&SKY130), Ok(()));
    }

    #[test]
    fn derived_bands() {
        assert_eq!(ALROW12.ndiff_top(&SKY130), 1610);
        assert_eq!(ALROW12.pdiff_bottom(&SKY130), 2130);
        assert_eq!(ALROW12.diff_bottom(&SKY130), 235);
        assert_eq!(ALROW12.diff_top(&SKY130), 3845);
        assert_eq!(ALROW12.track_y(11), 3910);
        assert_eq!(ALROW12.column_x(2), 1150);
    }

    #[test]
    fn edge_keepouts_at_and_past_their_rules() {
        assert_eq!(rule_of(&with("diff_keepout=135")), None);
        assert_eq!(rule_of(&with("diff_keepout=130")), Some("difftap.3"));
        assert_eq!(rule_of(&with("poly_keepout=105")), None);
        assert_eq!(rule_of(&with("poly_keepout=100")), Some("poly.2"));
        assert_eq!(rule_of(&with("li_keepout=85")), None);
        assert_eq!(rule_of(&with("li_keepout=80")), Some("li.3"));
        assert_eq!(rule_of(&with("met1_keepout=70")), None);
        assert_eq!(rule_of(&with("met1_keepout=65")), Some("m1.2"));
        assert_eq!(rule_of(&with("npc_keepout=135")), None);
        assert_eq!(rule_of(&with("npc_keepout=130")), Some("npc.2"));
    }

    #[test]
    fn rails_at_and_past_their_rules() {
        assert_eq!(rule_of(&with("rail_li_half=80")), Some("li.1"));
        assert_eq!(rule_of(&with("rail_met1_half=145")), None);
        assert_eq!(rule_of(&with("rail_met1_half=140")), Some("m1.5"));
    }

    #[test]
    fn one_site_nwell_at_and_past_nwell_1() {
        assert_eq!(rule_of(&with("well_overhang=190")), None);
        assert_eq!(rule_of(&with("well_overhang=185")), Some("nwell.1"));
    }

    #[test]
    fn well_edge_band_limits() {
        // nfet band: 420 nm of diffusion above the lowest diffusion bottom
        let lowest = ALROW12.diff_bottom(&SKY130) + SKY130.mos_width + SKY130.ndiff_space_nwell;
        assert_eq!(rule_of(&with(&format!("well_edge={lowest}"))), None);
        assert_eq!(rule_of(&with(&format!("well_edge={}", lowest - 5))), Some("difftap.9"));
        let highest = ALROW12.diff_top(&SKY130) - SKY130.mos_width - SKY130.nwell_encl_pdiff;
        assert_eq!(rule_of(&with(&format!("well_edge={highest}"))), None);
        assert_eq!(rule_of(&with(&format!("well_edge={}", highest + 5))), Some("difftap.8"));
    }

    #[test]
    fn one_site_implant_and_contacts() {
        let mut t = with("well_overhang=235");
        t.set("site_width=380").unwrap();
        assert_eq!(rule_of(&t), None);
        t.set("site_width=375").unwrap();
        assert_eq!(rule_of(&t), Some("nsd.1"));
    }

    #[test]
    fn rows_must_be_twelve_tracks() {
        assert_eq!(rule_of(&with("height=4420")), Some("template"));
        assert_eq!(rule_of(&with("track_offset=165")), Some("template"));
    }

    #[test]
    fn derived_values_follow_their_rules() {
        let t = &ALROW12;
        assert_eq!(t.well_edge - t.ndiff_top(&SKY130), SKY130.ndiff_space_nwell);
        assert_eq!(t.pdiff_bottom(&SKY130) - t.well_edge, SKY130.nwell_encl_pdiff);
        assert_eq!(t.diff_bottom(&SKY130), t.poly_keepout + SKY130.poly_endcap);
        assert!(t.tap_distance + t.site_width <= SKY130.latchup_tap_distance);
    }

    #[test]
    fn tap_distance_at_and_past_lu() {
        assert_eq!(rule_of(&with("tap_distance=14540")), None);
        assert_eq!(rule_of(&with("tap_distance=14545")), Some("LU.2"));
    }

    #[test]
    fn non_positive_value_fails() {
        assert_eq!(rule_of(&with("met1_keepout=0")), Some("template"));
        assert_eq!(rule_of(&with("met1_keepout=-70")), Some("template"));
    }

    #[test]
    fn bad_assignments_fail() {
        let mut t = ALROW12.clone();
        assert!(matches!(t.set("nokit_edge=5"), Err(RuleError::Unknown(_))));
        assert!(matches!(t.set("well_edge=1.95"), Err(RuleError::Garbled(..))));
        assert!(matches!(t.set("well_edge"), Err(RuleError::Garbled(..))));
        assert_eq!(t, ALROW12);
    }
}
