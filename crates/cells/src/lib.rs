//! The alrow12 row template and the cells drawn on it.

pub mod builders;
pub mod dfxtp;
pub mod fill;
pub mod inv;
pub mod nand2;
pub mod tap;
pub mod template;
pub mod tie;
pub mod timing;

use geometry::Cell;
use sky130::KitRules;
pub use timing::{Arc, Flop, Output, Sense, Timing};
pub use template::{RuleError, Template, ALROW12, SITE};

/// Library prefix of every cell name.
pub const LIBRARY: &str = "alrow";

#[derive(Debug, thiserror::Error, PartialEq, Eq)]
pub enum CellError {
    #[error("unknown cell {0}; alrow draws {list}", list = names().join(", "))]
    Unknown(String),
    #[error("cell {cell}: {what}")]
    DoesNotFit { cell: String, what: String },
    #[error(transparent)]
    Geometry(#[from] geometry::GeometryError),
}

/// One cell of the library: how it is drawn and, for a cell with a timing
/// view, what `alrow char` characterises.
pub struct CellDef {
    pub name: &'static str,
    pub draw: fn(&str, &KitRules, &Template) -> Result<Cell, CellError>,
    pub timing: Option<Timing>,
}

const INV: Timing = Timing {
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
    flop: None,
};

const NAND2: Timing = Timing {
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
    flop: None,
};

const TIEHI: Timing = Timing {
    inputs: &[],
    outputs: &[Output {
        name: "HI",
        function: "1",
        arcs: &[],
    }],
    flop: None,
};

const TIELO: Timing = Timing {
    inputs: &[],
    outputs: &[Output {
        name: "LO",
        function: "0",
        arcs: &[],
    }],
    flop: None,
};

const DFXTP: Timing = Timing {
    inputs: &["CK", "D"],
    outputs: &[Output {
        name: "Q",
        function: "IQ",
        arcs: &[],
    }],
    flop: Some(Flop {
        clocked_on: "CK",
        next_state: "D",
        state: ("IQ", "IQN"),
        settled_nodes: ("n2", "n3"),
    }),
};

/// Every cell of the library, in library order.
pub const CELLS: [CellDef; 8] = [
    CellDef {
        name: "alrow__inv_1",
        draw: |name, kit, t| inv::inverter(name, inv::INV_1, kit, t),
        timing: Some(INV),
    },
    CellDef {
        name: "alrow__nand2_1",
        draw: |name, kit, t| nand2::nand2(name, nand2::NAND2_1, kit, t),
        timing: Some(NAND2),
    },
    CellDef {
        name: "alrow__tiehi_1",
        draw: |name, kit, t| tie::tie(name, tie::Tie::High, tie::TIE_1, kit, t),
        timing: Some(TIEHI),
    },
    CellDef {
        name: "alrow__tielo_1",
        draw: |name, kit, t| tie::tie(name, tie::Tie::Low, tie::TIE_1, kit, t),
        timing: Some(TIELO),
    },
    CellDef {
        name: "alrow__dfxtp_1",
        draw: |name, kit, t| dfxtp::dfxtp(name, &dfxtp::DFXTP_1, kit, t),
        timing: Some(DFXTP),
    },
    CellDef {
        name: "alrow__tap_1",
        draw: tap::tap,
        timing: None,
    },
    CellDef {
        name: "alrow__fill_1",
        draw: |name, kit, t| Ok(fill::fill(name, 1, kit, t)),
        timing: None,
    },
    CellDef {
        name: "alrow__fill_2",
        draw: |name, kit, t| Ok(fill::fill(name, 2, kit, t)),
        timing: None,
    },
];

/// Every cell's name, in library order.
pub fn names() -> Vec<&'static str> {
    CELLS.iter().map(|c| c.name).collect()
}

pub fn find(name: &str) -> Option<&'static CellDef> {
    CELLS.iter().find(|c| c.name == name)
}

/// Draws one cell by name and checks it against the grid.
pub fn draw(name: &str, kit: &KitRules, t: &Template) -> Result<Cell, CellError> {
    let def = find(name).ok_or_else(|| CellError::Unknown(name.into()))?;
    let cell = (def.draw)(name, kit, t)?;
    cell.check_shapes()?;
    cell.check_grid(kit.grid)?;
    Ok(cell)
}
