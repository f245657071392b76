/// How an output follows one input.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

/// A combinational arc. Each side state sets the other inputs; where more
/// than one sensitises the arc, the tables keep the slowest.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub from: &'static str,
    pub sense: Sense,
    pub side_states: &'static [&'static [(&'static str, bool)]],
}

#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub name: &'static str,
    /// Liberty function, in terms of the inputs.
    pub function: &'static str,
    pub arcs: &'static [Arc],
}

/// What the characteriser must know of a cell beyond its netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: &'static [&'static str],
    pub outputs: &'static [Output],
}

pub const POWER: [&str; 2] = ["VPWR", "VPB"];
pub const GROUND: [&str; 2] = ["VGND", "VNB"];

pub const CELLS: [CellSpec; 4] = [
    CellSpec {
        name: "alrow__inv_1",
        inputs: &["A"],
        outputs: &[Output {
            name: "Y",
            function: "!A",
            arcs: &[Arc {
                from: "A",
                sense: Sense::Negative,
                side_states: &[&[]],
            }],
        }],
    },
    CellSpec {
        name: "alrow__nand2_1",
        inputs: &["A", "B"],
        outputs: &[Output {
            name: "Y",
            function: "!(A&B)",
            arcs: &[
                Arc {
                    from: "A",
                    sense: Sense::Negative,
                    side_states: &[&[("B", true)]],
                },
                Arc {
                    from: "B",
                    sense: Sense::Negative,
                    side_states: &[&[("A", true)]],
                },
            ],
        }],
    },
    CellSpec {
        name: "alrow__tiehi_1",
        inputs: &[],
        outputs: &[Output {
            name: "HI",
            function: "1",
            arcs: &[],
        }],
    },
    CellSpec {
        name: "alrow__tielo_1",
        inputs: &[],
        outputs: &[Output {
            name: "LO",
            function: "0",
            arcs: &[],
        }],
    },
];

/// Every described cell's name, in library order.
pub fn names() -> Vec<&'static str> {
    CELLS.iter().map(|c| c.name).collect()
}

pub fn find(name: &str) -> Option<&'static CellSpec> {
    CELLS.iter().find(|c| c.name == name)
}

impl CellSpec {
    /// Every assignment of the inputs, A as the lowest bit.
    pub fn states(&self) -> Vec<Vec<(&'static str, bool)>> {
        (0..1u32 << self.inputs.len())
            .map(|bits| {
                self.inputs
                    .iter()
                    .enumerate()
                    .map(|(i, pin)| (*pin, bits >> i & 1 == 1))
                    .collect()
            })
            .collect()
    }
}

/// A Liberty `when` expression for one input state, such as `!A&B`.
pub fn when(state: &[(&str, bool)]) -> String {
    state
        .iter()
        .map(|(pin, level)| if *level { pin.to_string() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn states_and_when() {
        let spec = CellSpec {
            name: "two",
            inputs: &["A", "B"],
            outputs: &[],
        };
        let states: Vec<String> = spec.states().iter().map(|s| when(s)).collect();
        assert_eq!(states, ["!A&!B", "A&!B", "!A&B", "A&B"]);
    }
}
