use crate::shape::Rect;
use std::fmt::Write;

/// A port label of a Magic cell.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MagLabel {
    /// Magic type the label sits on, such as metal1 or locali.
    pub layer: String,
    pub rect: Rect,
    pub text: String,
    /// Position in the schematic's port list, from 1.
    pub port: usize,
    /// signal, power or ground
    pub class: &'static str,
    /// input, output or bidirectional
    pub direction: &'static str,
    pub abutment: bool,
}

/// Nanometres in one Magic internal unit of sky130A at magscale 1 2.
pub const UNIT_NM: i64 = 5;

fn scaled(cell: &str, what: &str, r: &Rect) -> Result<String, String> {
    let coords = [r.x0, r.y0, r.x1, r.y1];
    if coords.iter().any(|c| c.rem_euclid(UNIT_NM) != 0) {
        return Err(format!("cell {cell}: {what} at {r} is off the {UNIT_NM} nm Magic grid"));
    }
    Ok(coords.iter().map(|c| (c / UNIT_NM).to_string()).collect::<Vec<_>>().join(" "))
}

/// A .mag file: painted types in the given order, port labels, and the
/// placement box as FIXED_BBOX. The timestamp is fixed so that equal sources
/// give equal files.
pub fn write(
    cell: &str,
    tech: &str,
    types: &[(String, Vec<Rect>)],
    labels: &[MagLabel],
    bbox: Rect,
    properties: &[(&str, String)],
) -> Result<String, String> {
    let mut o = String::new();
    writeln!(o, "magic").unwrap();
    writeln!(o, "tech {tech}").unwrap();
    writeln!(o, "magscale 1 2").unwrap();
    writeln!(o, "timestamp 0").unwrap();
    for (name, rects) in types {
        if rects.is_empty() {
            continue;
        }
        writeln!(o, "<< {name} >>").unwrap();
        for r in rects {
            writeln!(o, "rect {}", scaled(cell, name, r)?).unwrap();
        }
    }
    if !labels.is_empty() {
        writeln!(o, "<< labels >>").unwrap();
        for l in labels {
            writeln!(o, "flabel {} s {} 0 FreeSans 100 0 0 0 {}", l.layer, scaled(cell, &l.text, &l.rect)?, l.text).unwrap();
            let abut = if l.abutment { " abutment" } else { "" };
            writeln!(o, "port {} nsew {} {}{}", l.port, l.class, l.direction, abut).unwrap();
        }
    }
    writeln!(o, "<< properties >>").unwrap();
    writeln!(o, "string FIXED_BBOX {}", scaled(cell, "bounding box", &bbox)?).unwrap();
    for (key, value) in properties {
        writeln!(o, "string {key} {value}").unwrap();
    }
    writeln!(o, "<< end >>").unwrap();
    Ok(o)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_types_labels_and_box() {
        let text = write(
            "case",
            "sky130A",
            &[("metal1".into(), vec![Rect::new(0, -240, 460, 240)]), ("locali".into(), vec![])],
            &[MagLabel {
                layer: "metal1".into(),
                rect: Rect::new(0, -240, 460, 240),
                text: "VGND".into(),
                port: 2,
                class: "ground",
                direction: "bidirectional",
                abutment: true,
            }],
            Rect::new(0, 0, 460, 4080),
            &[("LEFclass", "CORE".into())],
        )
        .unwrap();
        let expected = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 -48 92 48\n\
                        << labels >>\nflabel metal1 s 0 -48 92 48 0 FreeSans 100 0 0 0 VGND\n\
                        port 2 nsew ground bidirectional abutment\n<< properties >>\n\
                        string FIXED_BBOX 0 0 92 816\nstring LEFclass CORE\n<< end >>\n";
        assert_eq!(text, expected);
    }

    #[test]
    fn off_magic_grid_fails() {
        let err = write("case", "sky130A", &[("poly".into(), vec![Rect::new(0, 0, 3, 5)])], &[], Rect::new(0, 0, 5, 5), &[])
            .unwrap_err();
        assert!(err.contains("case") && err.contains("poly"), "{err}");
    }
}
