use geometry::{Point, Rect};
use cells::ALROW12;
use sky130::SKY130;

/// Every signal pin covers at least one track crossing with room for an mcon there.
#[test]
fn signal_pins_hold_an_mcon_on_a_track_crossing() {
    let t = &ALROW12;
    for name in cells::names() {
        let cell = cells::draw(name, &SKY130, t).unwrap();
        for pin in cell.pins.iter().filter(|p| p.layer.name == "li1") {
            let sites = cell.width / t.site_width;
            let reachable = (0..sites).any(|j| {
                (0..12).any(|k| {
                    let at = Point::new(t.column_x(j), t.track_y(k));
                    let mcon = Rect::centred(at, SKY130.mcon_size, SKY130.mcon_size);
                    pin.rects.iter().any(|r| r.encloses(&mcon))
                })
            });
            assert!(reachable, "{name}/{}", pin.name);
            assert!(pin.rects.iter().any(|r| r.contains(pin.label_at)), "{name}/{} label", pin.name);
        }
    }
}

#[test]
fn cells_are_whole_sites_and_one_row_high() {
    for name in cells::names() {
        let cell = cells::draw(name, &SKY130, &ALROW12).unwrap();
        assert_eq!(cell.width % ALROW12.site_width, 0, "{name}");
        assert_eq!(cell.height, ALROW12.height, "{name}");
    }
}
