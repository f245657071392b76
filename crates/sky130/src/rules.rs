//! Kit rule values under their names in the kit's periphery rules, and the
//! fixed values of the alrow12 row template that are derived from them.
//! Every length is in nanometres, every area in square nanometres.

/// Kit rules used by the generators.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct KitRules {
    pub grid: i64,
    pub nwell_width: i64,
    pub nwell_space: i64,
    pub diff_width: i64,
    pub mos_width: i64,
    pub difftap_space: i64,
    pub nwell_encl_pdiff: i64,
    pub ndiff_space_nwell: i64,
    pub nwell_encl_ntap: i64,
    pub ptap_space_nwell: i64,
    pub tap_area: i64,
    pub poly_width: i64,
    pub poly_space: i64,
    pub poly_space_diff: i64,
    pub diff_ext_gate: i64,
    pub poly_endcap: i64,
    pub licon_size: i64,
    pub licon_space: i64,
    pub licon_space_npc: i64,
    pub diff_encl_licon: i64,
    pub diff_encl_licon_one: i64,
    pub tap_encl_licon_one: i64,
    pub poly_encl_licon: i64,
    pub poly_encl_licon_one: i64,
    pub polylicon_space_pdiff: i64,
    pub licon_space_gate: i64,
    pub polylicon_space_diff: i64,
    pub npc_encl_polylicon: i64,
    pub npc_width: i64,
    pub npc_space: i64,
    pub li_width: i64,
    pub li_space: i64,
    pub li_encl_licon_one: i64,
    pub li_area: i64,
    pub mcon_size: i64,
    pub mcon_space: i64,
    pub met1_width: i64,
    pub met1_space: i64,
    pub met1_encl_mcon: i64,
    pub met1_encl_mcon_one: i64,
    pub implant_width: i64,
    pub implant_space: i64,
    pub implant_encl_diff: i64,
    pub lvtn_width: i64,
    pub lvtn_space: i64,
    pub lvtn_encl_gate: i64,
    pub lvtn_space_gate: i64,
    pub latchup_tap_distance: i64,
}

/// The kit's values.
pub const SKY130: KitRules = KitRules {
    grid: 5,
    nwell_width: 840,
    nwell_space: 1270,
    diff_width: 150,
    mos_width: 420,
    difftap_space: 270,
    nwell_encl_pdiff: 180,
    ndiff_space_nwell: 340,
    nwell_encl_ntap: 180,
    ptap_space_nwell: 130,
    tap_area: 70_110,
    poly_width: 150,
    poly_space: 210,
    poly_space_diff: 75,
    diff_ext_gate: 250,
    poly_endcap: 130,
    licon_size: 170,
    licon_space: 170,
    licon_space_npc: 90,
    diff_encl_licon: 40,
    diff_encl_licon_one: 60,
    tap_encl_licon_one: 120,
    poly_encl_licon: 50,
    poly_encl_licon_one: 80,
    polylicon_space_pdiff: 235,
    licon_space_gate: 55,
    polylicon_space_diff: 190,
    npc_encl_polylicon: 100,
    npc_width: 270,
    npc_space: 270,
    li_width: 170,
    li_space: 170,
    li_encl_licon_one: 80,
    li_area: 56_100,
    mcon_size: 170,
    mcon_space: 190,
    met1_width: 140,
    met1_space: 140,
    met1_encl_mcon: 30,
    met1_encl_mcon_one: 60,
    implant_width: 380,
    implant_space: 380,
    implant_encl_diff: 125,
    lvtn_width: 380,
    lvtn_space: 380,
    lvtn_encl_gate: 180,
    lvtn_space_gate: 180,
    latchup_tap_distance: 15_000,
};

impl KitRules {
    /// Each value with the name of the kit rule that sets it.
    pub fn named(&self) -> Vec<(&'static str, i64)> {
        vec![
            ("manufacturing grid", self.grid),
            ("nwell.1", self.nwell_width),
            ("nwell.2a", self.nwell_space),
            ("difftap.1", self.diff_width),
            ("difftap.2", self.mos_width),
            ("difftap.3", self.difftap_space),
            ("difftap.8", self.nwell_encl_pdiff),
            ("difftap.9", self.ndiff_space_nwell),
            ("difftap.10", self.nwell_encl_ntap),
            ("difftap.11", self.ptap_space_nwell),
            ("psd.10b", self.tap_area),
            ("poly.1a", self.poly_width),
            ("poly.2", self.poly_space),
            ("poly.4", self.poly_space_diff),
            ("poly.7", self.diff_ext_gate),
            ("poly.8", self.poly_endcap),
            ("licon.1", self.licon_size),
            ("licon.2", self.licon_space),
            ("licon.4", self.licon_space_npc),
            ("licon.5a", self.diff_encl_licon),
            ("licon.5c", self.diff_encl_licon_one),
            ("licon.7", self.tap_encl_licon_one),
            ("licon.8", self.poly_encl_licon),
            ("licon.8a", self.poly_encl_licon_one),
            ("licon.9", self.polylicon_space_pdiff),
            ("licon.11", self.licon_space_gate),
            ("licon.14", self.polylicon_space_diff),
            ("licon.15", self.npc_encl_polylicon),
            ("npc.1", self.npc_width),
            ("npc.2", self.npc_space),
            ("li.1", self.li_width),
            ("li.3", self.li_space),
            ("li.5", self.li_encl_licon_one),
            ("li.6", self.li_area),
            ("ct.1", self.mcon_size),
            ("ct.2", self.mcon_space),
            ("m1.1", self.met1_width),
            ("m1.2", self.met1_space),
            ("m1.4", self.met1_encl_mcon),
            ("m1.5", self.met1_encl_mcon_one),
            ("nsd.1", self.implant_width),
            ("nsd.2", self.implant_space),
            ("nsd.5a", self.implant_encl_diff),
            ("lvtn.1a", self.lvtn_width),
            ("lvtn.2", self.lvtn_space),
            ("lvtn.4b", self.lvtn_encl_gate),
            ("lvtn.3a", self.lvtn_space_gate),
            ("LU.2", self.latchup_tap_distance),
        ]
    }
}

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

#[cfg(test)]
mod tests {
    use super::*;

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

    #[test]
    fn every_rule_is_named_once() {
        let named = SKY130.named();
        let mut names: Vec<_> = named.iter().map(|(n, _)| *n).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), named.len());
    }
}
