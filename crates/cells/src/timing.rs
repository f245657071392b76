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

/// An edge-triggered storage element, as a Liberty `ff` group: the output
/// takes `next_state` at the rising edge of `clocked_on`.
#[derive(Debug, Clone, PartialEq)]
pub struct Flop {
    pub clocked_on: &'static str,
    pub next_state: &'static str,
    /// Internal state names of the `ff` group, such as ("IQ", "IQN").
    pub state: (&'static str, &'static str),
    /// Internal nodes, as named in the extracted netlist, that must sit
    /// near a rail at the end of CK high when a capture is judged: the first
    /// at the captured value, the second at its inverse.
    pub settled_nodes: (&'static str, &'static str),
}

/// The pins and arcs of a cell with a timing view. A flop's outputs carry
/// no combinational arcs; their function names the flop's state.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub inputs: &'static [&'static str],
    pub outputs: &'static [Output],
    pub flop: Option<Flop>,
}
