//! The alrow12 row template and the cells drawn on it.

pub mod builders;
pub mod dfxtp;
pub mod fill;
pub mod inv;
pub mod nand2;
pub mod tap;
pub mod template;
pub mod tie;

use geometry::Cell;
use sky130::{KitRules, Template};

/// Library prefix of every cell name.
pub const LIBRARY: &str = "alrow";

#[derive(Debug, thiserror::Error, PartialEq, Eq)]
pub enum CellError {
    #[error("unknown cell {0}; alrow draws {list}", list = NAMES.join(", "))]
    Unknown(String),
    #[error("cell {cell}: {what}")]
    DoesNotFit { cell: String, what: String },
    #[error(transparent)]
    Geometry(#[from] geometry::GeometryError),
}

/// Every cell that `alrow draw` knows, in library order.
pub const NAMES: [&str; 8] = [
    "alrow__inv_1",
    "alrow__nand2_1",
    "alrow__tiehi_1",
    "alrow__tielo_1",
    "alrow__dfxtp_1",
    "alrow__tap_1",
    "alrow__fill_1",
    "alrow__fill_2",
];

/// Draws one cell by name and checks it against the grid.
pub fn draw(name: &str, kit: &KitRules, t: &Template) -> Result<Cell, CellError> {
    let cell = match name {
        "alrow__inv_1" => inv::inverter(name, inv::INV_1, kit, t)?,
        "alrow__nand2_1" => nand2::nand2(name, nand2::NAND2_1, kit, t)?,
        "alrow__tiehi_1" => tie::tie(name, tie::Tie::High, tie::TIE_1, kit, t)?,
        "alrow__tielo_1" => tie::tie(name, tie::Tie::Low, tie::TIE_1, kit, t)?,
        "alrow__dfxtp_1" => dfxtp::dfxtp(name, &dfxtp::DFXTP_1, kit, t)?,
        "alrow__tap_1" => tap::tap(name, kit, t)?,
        "alrow__fill_1" => fill::fill(name, 1, kit, t),
        "alrow__fill_2" => fill::fill(name, 2, kit, t),
        _ => return Err(CellError::Unknown(name.into())),
    };
    cell.check_shapes()?;
    cell.check_grid(kit.grid)?;
    Ok(cell)
}
