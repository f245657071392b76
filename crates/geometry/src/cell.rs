use crate::shape::{Point, Rect, Transform};
use crate::GeometryError;

/// A GDS layer and datatype pair.
pub type GdsPair = (i16, i16);

/// A kit layer with its GDS purposes and, for layers that LEF knows, its LEF name.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Layer {
    pub name: &'static str,
    pub drawing: Option<GdsPair>,
    pub pin: Option<GdsPair>,
    pub label: Option<GdsPair>,
    pub lef: Option<&'static str>,
    /// A routing layer: every shape on it must stand in a LEF PIN or OBS.
    pub routing: bool,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    pub fn lef(self) -> &'static str {
        match self {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

impl PinUse {
    pub fn lef(self) -> &'static str {
        match self {
            PinUse::Signal => "SIGNAL",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        }
    }
}

/// A port: its shapes are drawn on the layer's pin purpose and written as the
/// LEF PORT, and its name is placed as a text label.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    /// Rails that abut from cell to cell.
    pub abutment: bool,
    pub layer: Layer,
    pub rects: Vec<Rect>,
    pub label_at: Point,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
}

impl CellClass {
    pub fn lef(self) -> &'static str {
        match self {
            CellClass::Core => "CORE",
            CellClass::WellTap => "CORE WELLTAP",
            CellClass::Spacer => "CORE SPACER",
        }
    }
}

/// A flat cell: rectangles on kit layers, pins and a placement boundary.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub class: CellClass,
    pub site: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn new(name: &str, class: CellClass, site: &str, width: i64, height: i64) -> Self {
        Cell {
            name: name.to_string(),
            class,
            site: site.to_string(),
            width,
            height,
            shapes: Vec::new(),
            pins: Vec::new(),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Adds shapes through a transform, for arrays and mirrored copies.
    pub fn add_all(&mut self, shapes: &[Shape], t: &Transform) {
        for s in shapes {
            self.add(s.layer, t.rect(&s.rect));
        }
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }

    /// The shapes on one layer, in drawing order.
    pub fn on(&self, layer_name: &str) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|s| s.layer.name == layer_name)
            .map(|s| s.rect)
            .collect()
    }

    /// Every coordinate must be a multiple of `grid`; a shape off it is an
    /// error naming the cell and the layer, never snapped.
    pub fn check_grid(&self, grid: i64) -> Result<(), GeometryError> {
        let off = |v: i64| v.rem_euclid(grid) != 0;
        if off(self.width) || off(self.height) {
            return Err(GeometryError::OffGrid {
                cell: self.name.clone(),
                layer: "boundary".into(),
                rect: Rect::new(0, 0, self.width, self.height).to_string(),
                grid,
            });
        }
        let pin_rects = self
            .pins
            .iter()
            .flat_map(|p| p.rects.iter().map(move |r| (p.layer, *r)));
        let shapes = self.shapes.iter().map(|s| (s.layer, s.rect));
        for (layer, r) in shapes.chain(pin_rects) {
            if off(r.x0) || off(r.y0) || off(r.x1) || off(r.y1) {
                return Err(GeometryError::OffGrid {
                    cell: self.name.clone(),
                    layer: layer.name.into(),
                    rect: r.to_string(),
                    grid,
                });
            }
        }
        for p in &self.pins {
            if off(p.label_at.x) || off(p.label_at.y) {
                return Err(GeometryError::OffGrid {
                    cell: self.name.clone(),
                    layer: p.layer.name.into(),
                    rect: format!("label {}", p.name),
                    grid,
                });
            }
        }
        Ok(())
    }

    /// Shapes of zero size are never written.
    pub fn check_shapes(&self) -> Result<(), GeometryError> {
        for s in &self.shapes {
            if s.rect.is_empty() {
                return Err(GeometryError::Empty {
                    cell: self.name.clone(),
                    layer: s.layer.name.into(),
                });
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const M1: Layer = Layer {
        name: "met1",
        drawing: Some((68, 20)),
        pin: Some((68, 16)),
        label: Some((68, 5)),
        lef: Some("met1"),
        routing: true,
    };

    fn cell_with(rect: Rect) -> Cell {
        let mut c = Cell::new("gridcase", CellClass::Core, "alrow12", 460, 4080);
        c.add(M1, rect);
        c
    }

    #[test]
    fn on_grid_passes() {
        assert_eq!(cell_with(Rect::new(0, -240, 460, 240)).check_grid(5), Ok(()));
    }

    #[test]
    fn one_nanometre_off_names_cell_and_layer() {
        for r in [
            Rect::new(1, -240, 460, 240),
            Rect::new(0, -239, 460, 240),
            Rect::new(0, -240, 461, 240),
            Rect::new(0, -240, 460, 244),
        ] {
            let e = cell_with(r).check_grid(5).unwrap_err();
            let text = e.to_string();
            assert!(text.contains("gridcase") && text.contains("met1"), "{text}");
        }
    }

    #[test]
    fn off_grid_size_fails() {
        let c = Cell::new("gridcase", CellClass::Core, "alrow12", 462, 4080);
        assert!(c.check_grid(5).is_err());
    }

    #[test]
    fn off_grid_label_fails() {
        let mut c = cell_with(Rect::new(0, -240, 460, 240));
        c.pins.push(Pin {
            name: "VGND".into(),
            direction: Direction::Inout,
            usage: PinUse::Ground,
            abutment: true,
            layer: M1,
            rects: vec![Rect::new(0, -240, 460, 240)],
            label_at: Point::new(232, 0),
        });
        let text = c.check_grid(5).unwrap_err().to_string();
        assert!(text.contains("label VGND"), "{text}");
    }

    #[test]
    fn empty_shape_fails() {
        assert!(cell_with(Rect::new(0, 0, 0, 240)).check_shapes().is_err());
    }

    #[test]
    fn transformed_shapes_land_where_expected() {
        let mut c = Cell::new("array", CellClass::Core, "alrow12", 920, 4080);
        let unit = [Shape {
            layer: M1,
            rect: Rect::new(10, 20, 40, 60),
        }];
        c.add_all(&unit, &crate::Transform::shift(460, 0));
        c.add_all(&unit, &crate::Transform::new(crate::Orient::MY, Point::new(920, 0)));
        assert_eq!(c.on("met1"), vec![Rect::new(470, 20, 500, 60), Rect::new(880, 20, 910, 60)]);
    }
}
