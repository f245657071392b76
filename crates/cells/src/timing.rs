//! What the characteriser must know of a cell beyond its netlist.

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

/// The pins and arcs of a cell with a timing view.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub inputs: &'static [&'static str],
    pub outputs: &'static [Output],
}
