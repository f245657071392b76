use crate::template::{body_pins, frame, implants, Template};
use geometry::{Cell, CellClass};
use sky130::KitRules;

/// Wells, implants and rails only, to keep the nwell whole across gaps.
pub fn fill(name: &str, sites: i64, kit: &KitRules, t: &Template) -> Cell {
    let mut cell = frame(name, CellClass::Spacer, sites, kit, t);
    implants(&mut cell, t);
    body_pins(&mut cell, t);
    cell
}
