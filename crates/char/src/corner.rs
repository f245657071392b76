use crate::CharError;

/// What the characteriser does with a corner.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    /// Gets a Liberty file when no corner is named.
    Liberty,
    /// The models' specify lines come from its tables.
    Typical,
    /// The skew corners are compared against it.
    Slow,
    /// Compared against the slow corner.
    Skew,
}

/// A process, voltage and temperature point, named as in the specification.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub roles: &'static [Role],
    /// Section of the kit's combined model library.
    pub section: &'static str,
    pub vdd: f64,
    pub temp: f64,
    /// Process number written into the Liberty operating conditions.
    pub process: f64,
    /// Input slews in ns, before bends add points.
    pub slews: &'static [f64],
}

/// Output loads in fF, shared by every corner.
pub const LOADS: [f64; 7] = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0];

// The slew grids follow each corner's own edge speed: at ss -40 C the
// inverter's rising edge is about 50 times slower than at tt 25 C.
pub const CORNERS: [Corner; 5] = [
    Corner {
        name: "tt_025C_0v50",
        roles: &[Role::Liberty, Role::Typical],
        section: "tt",
        vdd: 0.5,
        temp: 25.0,
        process: 1.0,
        slews: &[0.5, 1.5, 5.0, 15.0, 50.0, 150.0, 500.0],
    },
    Corner {
        name: "ss_n40C_0v50",
        roles: &[Role::Liberty, Role::Slow],
        section: "ss",
        vdd: 0.5,
        temp: -40.0,
        process: 1.0,
        slews: &[25.0, 75.0, 250.0, 750.0, 2500.0, 7500.0, 25000.0],
    },
    Corner {
        name: "ff_085C_0v50",
        roles: &[Role::Liberty],
        section: "ff",
        vdd: 0.5,
        temp: 85.0,
        process: 1.0,
        slews: &[0.15, 0.5, 1.5, 5.0, 15.0, 50.0, 150.0],
    },
    Corner {
        name: "sf_n40C_0v50",
        roles: &[Role::Skew],
        section: "sf",
        vdd: 0.5,
        temp: -40.0,
        process: 1.0,
        slews: &[25.0, 75.0, 250.0, 750.0, 2500.0, 7500.0, 25000.0],
    },
    Corner {
        name: "fs_n40C_0v50",
        roles: &[Role::Skew],
        section: "fs",
        vdd: 0.5,
        temp: -40.0,
        process: 1.0,
        slews: &[25.0, 75.0, 250.0, 750.0, 2500.0, 7500.0, 25000.0],
    },
];

impl Corner {
    pub fn has(&self, role: Role) -> bool {
        self.roles.contains(&role)
    }
}

/// The corners of one role, in table order.
pub fn with(role: Role) -> Vec<&'static Corner> {
    CORNERS.iter().filter(|c| c.has(role)).collect()
}

/// The one corner of a role that only one corner may have.
pub fn only(role: Role) -> &'static Corner {
    match with(role)[..] {
        [c] => c,
        _ => panic!("the corner table must give {role:?} to exactly one corner"),
    }
}

/// The names of the corners that get a Liberty file.
pub fn liberty() -> Vec<&'static str> {
    with(Role::Liberty).iter().map(|c| c.name).collect()
}

/// Every corner's name, in table order.
pub fn names() -> Vec<&'static str> {
    CORNERS.iter().map(|c| c.name).collect()
}

pub fn find(name: &str) -> Result<&'static Corner, CharError> {
    CORNERS
        .iter()
        .find(|c| c.name == name)
        .ok_or_else(|| CharError::UnknownCorner(name.to_string()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_corner_fails() {
        let err = find("nokit").unwrap_err();
        assert!(matches!(err, CharError::UnknownCorner(ref n) if n == "nokit"));
        for c in &CORNERS {
            assert!(err.to_string().contains(c.name), "{err}");
        }
        assert_eq!(find("ss_n40C_0v50").unwrap().temp, -40.0);
    }

    #[test]
    fn roles() {
        assert_eq!(liberty(), ["tt_025C_0v50", "ss_n40C_0v50", "ff_085C_0v50"]);
        assert_eq!(only(Role::Typical).name, "tt_025C_0v50");
        assert_eq!(only(Role::Slow).name, "ss_n40C_0v50");
        let skew: Vec<_> = with(Role::Skew).iter().map(|c| c.name).collect();
        assert_eq!(skew, ["sf_n40C_0v50", "fs_n40C_0v50"]);
    }

    #[test]
    fn grids_ascend() {
        for c in &CORNERS {
            assert!(c.slews.windows(2).all(|w| w[0] < w[1]), "{}", c.name);
        }
        assert!(LOADS.windows(2).all(|w| w[0] < w[1]));
    }

    /// The corners must match the locked specification's, field by field.
    #[test]
    fn corners_match_the_specification() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../signoff/alrow.limits.toml");
        let text = std::fs::read_to_string(path).expect("locked limits file");
        let mut found = Vec::new();
        for block in text.split("[[corner]]").skip(1) {
            let block = block.split("[[").next().unwrap();
            let field = |key: &str| {
                block
                    .lines()
                    .find_map(|l| l.trim().strip_prefix(key).map(|r| r.trim().trim_start_matches('=').trim().trim_matches('"').to_string()))
                    .unwrap_or_else(|| panic!("{key} missing"))
            };
            let corner = find(&field("name")).unwrap();
            assert_eq!(corner.section, field("process"));
            assert_eq!(corner.vdd, field("vdd").parse::<f64>().unwrap());
            assert_eq!(corner.temp, field("temp").parse::<f64>().unwrap());
            found.push(corner.name);
        }
        assert_eq!(found.len(), CORNERS.len());
    }
}
