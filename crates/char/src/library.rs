use std::sync::OnceLock;

pub use ::cells::{Arc, Flop, Output, Sense};

/// A cell with a timing view, as the characteriser reads it from the
/// library's table of cells.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: &'static [&'static str],
    pub outputs: &'static [Output],
    pub flop: Option<Flop>,
}

pub const POWER: [&str; 2] = ["VPWR", "VPB"];
pub const GROUND: [&str; 2] = ["VGND", "VNB"];

/// Every cell of the library's table that has a timing view, in library order.
pub fn cells() -> &'static [CellSpec] {
    static CELLS: OnceLock<Vec<CellSpec>> = OnceLock::new();
    CELLS.get_or_init(|| {
        ::cells::CELLS
            .iter()
            .filter_map(|c| {
                c.timing.as_ref().map(|t| CellSpec {
                    name: c.name,
                    inputs: t.inputs,
                    outputs: t.outputs,
                    flop: t.flop.clone(),
                })
            })
            .collect()
    })
}

/// Every described cell's name, in library order.
pub fn names() -> Vec<&'static str> {
    cells().iter().map(|c| c.name).collect()
}

pub fn find(name: &str) -> Option<&'static CellSpec> {
    cells().iter().find(|c| c.name == name)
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
            flop: None,
        };
        let states: Vec<String> = spec.states().iter().map(|s| when(s)).collect();
        assert_eq!(states, ["!A&!B", "A&!B", "!A&B", "A&B"]);
    }
}
