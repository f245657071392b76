use geometry::mag::MagLabel;
use geometry::{Cell, Direction, PinUse, Rect, Region};

/// Layers that Magic derives itself or keeps only as the cell's box.
const DERIVED: [&str; 3] = ["npc", "areaid.standardc", "prBoundary"];

/// Layers that only decide a Magic type, and are not painted themselves.
const DECIDING: [&str; 3] = ["nsdm", "psdm", "lvtn"];

const PAINTED: [&str; 8] = ["nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1"];

#[derive(Debug, thiserror::Error, PartialEq, Eq)]
pub enum MagicError {
    #[error("cell {cell}: layer {layer} has no Magic type")]
    NoType { cell: String, layer: String },
    #[error("cell {cell}: {layer} at {at} has no Magic type ({why})")]
    Unclassified {
        cell: String,
        layer: String,
        at: String,
        why: &'static str,
    },
    #[error("cell {cell}: pin {pin} is not a port of the schematic")]
    NoPort { cell: String, pin: String },
}

fn magic_layer(layer: &str) -> Option<&'static str> {
    Some(match layer {
        "met1" => "metal1",
        "li1" => "locali",
        "nwell" => "nwell",
        "pwell" => "pwell",
        _ => return None,
    })
}

/// Magic's sky130A types of a cell, in the order they are written, computed
/// from its rectangles: gates where poly crosses diffusion, diffusions and
/// taps typed by implant and well, and each licon by what lies under it.
pub fn types(cell: &Cell) -> Result<Vec<(String, Vec<Rect>)>, MagicError> {
    for s in &cell.shapes {
        let name = s.layer.name;
        if !DERIVED.contains(&name) && !DECIDING.contains(&name) && !PAINTED.contains(&name) {
            return Err(MagicError::NoType {
                cell: cell.name.clone(),
                layer: name.into(),
            });
        }
    }
    let region = |name: &str| Region::new(&cell.on(name));
    let (nwell, diff, tap, poly) = (region("nwell"), region("diff"), region("tap"), region("poly"));
    let (licon, li, mcon, met1) = (region("licon1"), region("li1"), region("mcon"), region("met1"));
    let (nsdm, psdm, lvtn) = (region("nsdm"), region("psdm"), region("lvtn"));
    let leftover = |r: &Region, layer: &str, why: &'static str| -> Result<(), MagicError> {
        match r.rects().first() {
            None => Ok(()),
            Some(at) => Err(MagicError::Unclassified {
                cell: cell.name.clone(),
                layer: layer.into(),
                at: at.to_string(),
                why,
            }),
        }
    };

    // transistors
    let gate = diff.intersect(&poly);
    let ngate = gate.subtract(&nwell);
    let pgate = gate.intersect(&nwell);
    let nmoslvt = ngate.intersect(&lvtn);
    let nmos = ngate.subtract(&lvtn);
    let pmoslvt = pgate.intersect(&lvtn);
    let pmos = pgate.subtract(&lvtn);

    // source and drain, taps
    let sd = diff.subtract(&poly);
    let ndiff = sd.intersect(&nsdm).subtract(&nwell);
    let pdiff = sd.intersect(&psdm).intersect(&nwell);
    leftover(&sd.subtract(&ndiff).subtract(&pdiff), "diff", "no implant of its well")?;
    let psub = tap.intersect(&psdm).subtract(&nwell);
    let nsub = tap.intersect(&nsdm).intersect(&nwell);
    leftover(&tap.subtract(&psub).subtract(&nsub), "tap", "no implant of its well")?;

    // contacts
    let plain_poly = poly.subtract(&diff);
    let ndiffc = licon.intersect(&ndiff);
    let pdiffc = licon.intersect(&pdiff);
    let psc = licon.intersect(&psub);
    let nsc = licon.intersect(&nsub);
    let polycont = licon.intersect(&plain_poly);
    let contacts = ndiffc.union(&pdiffc).union(&psc).union(&nsc).union(&polycont);
    leftover(&licon.subtract(&contacts), "licon1", "not on diffusion, tap or poly")?;
    leftover(&contacts.subtract(&li), "licon1", "not under li1")?;
    leftover(&mcon.subtract(&li.intersect(&met1)), "mcon", "not between li1 and met1")?;

    let pwell = Region::new(
        &cell
            .pins
            .iter()
            .filter(|p| p.layer.name == "pwell")
            .flat_map(|p| p.rects.clone())
            .collect::<Vec<_>>(),
    );

    let list = [
        ("nwell", nwell),
        ("pwell", pwell),
        ("nmoslvt", nmoslvt),
        ("nmos", nmos),
        ("pmoslvt", pmoslvt),
        ("pmos", pmos),
        ("ndiff", ndiff.subtract(&ndiffc)),
        ("pdiff", pdiff.subtract(&pdiffc)),
        ("psubdiff", psub.subtract(&psc)),
        ("nsubdiff", nsub.subtract(&nsc)),
        ("poly", plain_poly.subtract(&polycont)),
        ("ndiffc", ndiffc),
        ("pdiffc", pdiffc),
        ("psubdiffcont", psc),
        ("nsubdiffcont", nsc),
        ("polycont", polycont),
        ("locali", li.subtract(&contacts).subtract(&mcon)),
        ("viali", mcon.clone()),
        ("metal1", met1.subtract(&mcon)),
    ];
    Ok(list
        .into_iter()
        .map(|(name, r)| (name.to_string(), r.rects().to_vec()))
        .collect())
}

/// Port labels, numbered in the schematic's port order.
pub fn labels(cell: &Cell, ports: &[String]) -> Result<Vec<MagLabel>, MagicError> {
    let mut found = Vec::new();
    for pin in &cell.pins {
        let port = ports.iter().position(|p| *p == pin.name).ok_or_else(|| MagicError::NoPort {
            cell: cell.name.clone(),
            pin: pin.name.clone(),
        })?;
        let layer = magic_layer(pin.layer.name).ok_or_else(|| MagicError::NoType {
            cell: cell.name.clone(),
            layer: pin.layer.name.into(),
        })?;
        found.push(MagLabel {
            layer: layer.into(),
            rect: pin.rects[0],
            text: pin.name.clone(),
            port: port + 1,
            class: match pin.usage {
                PinUse::Signal => "signal",
                PinUse::Power => "power",
                PinUse::Ground => "ground",
            },
            direction: match pin.direction {
                Direction::Input => "input",
                Direction::Output => "output",
                Direction::Inout => "bidirectional",
            },
            abutment: pin.abutment,
        });
    }
    found.sort_by_key(|l| l.port);
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layers::*;
    use geometry::{CellClass, Layer};

    fn cell() -> Cell {
        Cell::new("magic_case", CellClass::Core, "alrow12", 920, 4080)
    }

    fn area(types: &[(String, Vec<Rect>)], name: &str) -> i64 {
        types.iter().find(|(n, _)| n == name).map(|(_, r)| r.iter().map(|x| x.area()).sum()).unwrap()
    }

    #[test]
    fn gates_and_diffusions_get_their_types() {
        let mut c = cell();
        c.add(DIFF, Rect::new(100, 200, 800, 620));
        c.add(NSDM, Rect::new(0, -190, 920, 1950));
        c.add(LVTN, Rect::new(0, -190, 920, 1950));
        c.add(POLY, Rect::new(400, 100, 900, 700));
        c.add(DIFF, Rect::new(100, 2200, 800, 3200));
        c.add(PSDM, Rect::new(0, 1950, 920, 4270));
        c.add(NWELL, Rect::new(-190, 1950, 1110, 4270));
        c.add(POLY, Rect::new(500, 2100, 650, 3300));
        let t = types(&c).unwrap();
        assert_eq!(area(&t, "nmoslvt"), 400 * 420);
        assert_eq!(area(&t, "ndiff"), 300 * 420);
        assert_eq!(area(&t, "pmos"), 150 * 1000);
        assert_eq!(area(&t, "pdiff"), 550 * 1000);
        assert_eq!(area(&t, "nmos"), 0);
    }

    #[test]
    fn unknown_layer_names_cell_and_layer() {
        let nokit = Layer {
            name: "nokit_marker",
            drawing: Some((1, 1)),
            pin: None,
            label: None,
            lef: None,
            routing: false,
        };
        let mut c = cell();
        c.add(nokit, Rect::new(0, 0, 100, 100));
        let text = types(&c).unwrap_err().to_string();
        assert!(text.contains("magic_case") && text.contains("nokit_marker"), "{text}");
    }

    #[test]
    fn diffusion_without_implant_fails() {
        let mut c = cell();
        c.add(DIFF, Rect::new(100, 200, 800, 620));
        let text = types(&c).unwrap_err().to_string();
        assert!(text.contains("diff") && text.contains("no implant"), "{text}");
    }

    #[test]
    fn licon_on_bare_substrate_fails() {
        let mut c = cell();
        c.add(LICON, Rect::new(100, 200, 270, 370));
        c.add(LI1, Rect::new(100, 120, 270, 450));
        assert!(types(&c).is_err());
    }

    #[test]
    fn labels_follow_the_schematic_order() {
        let mut cell = cell();
        cell.pins.push(geometry::Pin {
            name: "Y".into(),
            direction: Direction::Output,
            usage: PinUse::Signal,
            abutment: false,
            layer: LI1,
            rects: vec![Rect::new(0, 0, 170, 340)],
            label_at: geometry::Point::new(85, 170),
        });
        let ports: Vec<String> = ["A", "VGND", "Y"].iter().map(|s| s.to_string()).collect();
        assert_eq!(labels(&cell, &ports).unwrap()[0].port, 3);
        assert!(labels(&cell, &ports[..2]).is_err());
    }
}
