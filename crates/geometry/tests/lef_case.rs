use geometry::{lef, Cell, CellClass, Direction, Layer, Pin, PinUse, Point, Rect};

mod common;

use common::{drawn, LI, MET1 as M1};

const POLY: Layer = drawn("poly", (66, 20));

fn case() -> Cell {
    let mut c = Cell::new("lef_case", CellClass::WellTap, "alrow12", 920, 4080);
    let rail = Rect::new(0, -240, 920, 240);
    let pin = Rect::new(605, 1705, 775, 2035);
    c.add(M1, rail);
    c.add(LI, pin);
    c.add(LI, Rect::new(115, -85, 445, 1450));
    c.add(POLY, Rect::new(420, 105, 920, 2035));
    c.pins.push(Pin {
        name: "Z".into(),
        direction: Direction::Output,
        usage: PinUse::Signal,
        abutment: false,
        layer: LI,
        rects: vec![pin],
        label_at: Point::new(690, 1870),
    });
    c.pins.push(Pin {
        name: "VGND".into(),
        direction: Direction::Inout,
        usage: PinUse::Ground,
        abutment: true,
        layer: M1,
        rects: vec![rail],
        label_at: Point::new(230, 0),
    });
    c
}

#[test]
fn lef_matches_committed_case() {
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/lef_case.lef");
    let expected = std::fs::read_to_string(path).expect("committed case");
    assert_eq!(lef::cell_file(&case(), "X Y"), expected);
}

#[test]
fn site_lef_matches_committed_case() {
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/site_case.lef");
    let expected = std::fs::read_to_string(path).expect("committed case");
    assert_eq!(lef::site("alrow12", 460, 4080, "Y"), expected);
}
