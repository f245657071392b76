use geometry::{gds, Cell, CellClass, Direction, Layer, Pin, PinUse, Point, Rect};
use std::path::PathBuf;
use std::process::Command;

mod common;

use common::{drawn, LI};

const NW: Layer = drawn("nwell", (64, 20));

fn sample() -> Cell {
    let mut c = Cell::new("readback_case", CellClass::Core, "alrow12", 920, 4080);
    c.add(NW, Rect::new(-190, 1950, 1110, 4270));
    c.add(LI, Rect::new(0, -85, 920, 85));
    c.pins.push(Pin {
        name: "A".into(),
        direction: Direction::Input,
        usage: PinUse::Signal,
        abutment: false,
        layer: LI,
        rects: vec![Rect::new(145, 1705, 315, 2035)],
        label_at: Point::new(230, 1870),
    });
    c
}

fn python() -> String {
    std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into())
}

pub fn read_back(path: &PathBuf) -> Vec<String> {
    let script = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/read_gds.py");
    let out = Command::new(python())
        .arg(&script)
        .arg(path)
        .output()
        .expect("python with the klayout module must be on the machine");
    assert!(
        out.status.success(),
        "read-back failed: {}",
        String::from_utf8_lossy(&out.stderr)
    );
    String::from_utf8(out.stdout).unwrap().lines().map(String::from).collect()
}

#[test]
fn klayout_reads_back_every_shape_and_label() {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("gds");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("case.gds");
    std::fs::write(&path, gds::to_bytes(&sample())).unwrap();

    let mut lines = read_back(&path);
    lines.sort();
    let mut expected = vec![
        "dbu 0.001".to_string(),
        "cell readback_case".into(),
        "box 64 20 -190 1950 1110 4270".into(),
        "box 67 20 0 -85 920 85".into(),
        "box 67 16 145 1705 315 2035".into(),
        "text 67 5 230 1870 A".into(),
    ];
    expected.sort();
    assert_eq!(lines, expected);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn equal_sources_give_equal_bytes() {
    assert_eq!(gds::to_bytes(&sample()), gds::to_bytes(&sample()));
}

#[test]
fn garbled_file_fails_the_read_back() {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("gds-bad");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("bad.gds");
    let mut bytes = gds::to_bytes(&sample());
    bytes.truncate(bytes.len() / 2);
    std::fs::write(&path, bytes).unwrap();
    let script = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/read_gds.py");
    let status = Command::new(python()).arg(&script).arg(&path).output().unwrap().status;
    assert!(!status.success());
    std::fs::remove_dir_all(&dir).ok();
}
