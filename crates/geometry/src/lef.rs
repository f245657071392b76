use crate::cell::Cell;
use crate::shape::{um, Rect};
use std::fmt::Write;

const HEADER: &str = "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"[]\" ;\n";

fn rect_line(out: &mut String, r: &Rect) {
    writeln!(
        out,
        "        RECT {} {} {} {} ;",
        um(r.x0),
        um(r.y0),
        um(r.x1),
        um(r.y1)
    )
    .unwrap();
}

/// The SITE statement of a row template.
pub fn site(name: &str, width: i64, height: i64, symmetry: &str) -> String {
    let mut out = String::from(HEADER);
    writeln!(out, "SITE {}", name).unwrap();
    writeln!(out, "  CLASS CORE ;").unwrap();
    writeln!(out, "  SYMMETRY {} ;", symmetry).unwrap();
    writeln!(out, "  SIZE {} BY {} ;", um(width), um(height)).unwrap();
    writeln!(out, "END {}", name).unwrap();
    out.push_str("END LIBRARY\n");
    out
}

/// The MACRO of one cell. Pin shapes go into their PORT, and every other
/// shape on a routing layer into OBS.
pub fn macro_text(cell: &Cell, symmetry: &str) -> String {
    let mut out = String::new();
    writeln!(out, "MACRO {}", cell.name).unwrap();
    writeln!(out, "  CLASS {} ;", cell.class.lef()).unwrap();
    writeln!(out, "  FOREIGN {} ;", cell.name).unwrap();
    writeln!(out, "  ORIGIN 0.000 0.000 ;").unwrap();
    writeln!(out, "  SIZE {} BY {} ;", um(cell.width), um(cell.height)).unwrap();
    writeln!(out, "  SYMMETRY {} ;", symmetry).unwrap();
    writeln!(out, "  SITE {} ;", cell.site).unwrap();

    let mut pins: Vec<_> = cell.pins.iter().collect();
    pins.sort_by(|a, b| a.name.cmp(&b.name));
    for p in pins {
        let Some(layer) = p.layer.lef else { continue };
        writeln!(out, "  PIN {}", p.name).unwrap();
        writeln!(out, "    DIRECTION {} ;", p.direction.lef()).unwrap();
        writeln!(out, "    USE {} ;", p.usage.lef()).unwrap();
        if p.abutment {
            writeln!(out, "    SHAPE ABUTMENT ;").unwrap();
        }
        writeln!(out, "    PORT").unwrap();
        writeln!(out, "      LAYER {} ;", layer).unwrap();
        for r in &p.rects {
            rect_line(&mut out, r);
        }
        writeln!(out, "    END").unwrap();
        writeln!(out, "  END {}", p.name).unwrap();
    }

    let mut obs: Vec<(&str, Rect)> = Vec::new();
    for s in &cell.shapes {
        let Some(layer) = s.layer.lef else { continue };
        if !s.layer.routing {
            continue;
        }
        let in_pin = cell
            .pins
            .iter()
            .any(|p| p.layer.name == s.layer.name && p.rects.contains(&s.rect));
        if !in_pin && !obs.contains(&(layer, s.rect)) {
            obs.push((layer, s.rect));
        }
    }
    if !obs.is_empty() {
        writeln!(out, "  OBS").unwrap();
        let mut layers: Vec<&str> = Vec::new();
        for (layer, _) in &obs {
            if !layers.contains(layer) {
                layers.push(layer);
            }
        }
        for layer in layers {
            writeln!(out, "      LAYER {} ;", layer).unwrap();
            for (_, r) in obs.iter().filter(|(l, _)| *l == layer) {
                rect_line(&mut out, r);
            }
        }
        writeln!(out, "  END").unwrap();
    }
    writeln!(out, "END {}", cell.name).unwrap();
    out
}

/// A LEF file holding one macro.
pub fn cell_file(cell: &Cell, symmetry: &str) -> String {
    let mut out = String::from(HEADER);
    out.push_str(&macro_text(cell, symmetry));
    out.push_str("END LIBRARY\n");
    out
}
