//! Integer-nanometre geometry for drawn cells, with GDS and LEF writers.

pub mod cell;
pub mod gds;
pub mod lef;
pub mod mag;
pub mod region;
pub mod shape;

pub use cell::{Cell, CellClass, Direction, GdsPair, Layer, Pin, PinUse, Shape};
pub use region::Region;
pub use shape::{um, Orient, Point, Rect, Transform};

#[derive(Debug, thiserror::Error, PartialEq, Eq)]
pub enum GeometryError {
    #[error("cell {cell}: shape on layer {layer} at {rect} is off the {grid} nm grid")]
    OffGrid {
        cell: String,
        layer: String,
        rect: String,
        grid: i64,
    },
    #[error("cell {cell}: empty shape on layer {layer}")]
    Empty { cell: String, layer: String },
}
