use geometry::Layer;

pub const LI: Layer = Layer {
    name: "li1",
    drawing: Some((67, 20)),
    pin: Some((67, 16)),
    label: Some((67, 5)),
    lef: Some("li1"),
    routing: true,
};

#[allow(dead_code)]
pub const MET1: Layer = Layer {
    name: "met1",
    drawing: Some((68, 20)),
    pin: Some((68, 16)),
    label: Some((68, 5)),
    lef: Some("met1"),
    routing: true,
};

/// A layer with a drawing purpose only.
#[allow(dead_code)]
pub const fn drawn(name: &'static str, pair: (i16, i16)) -> Layer {
    Layer {
        name,
        drawing: Some(pair),
        pin: None,
        label: None,
        lef: None,
        routing: false,
    }
}
