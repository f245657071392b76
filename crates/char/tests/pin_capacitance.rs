use char::corner::Corner;
use char::measure::characterise;
use std::path::PathBuf;

// element values of tests/cases/char/leaky_input.spice
const LEAK_OHMS: f64 = 10e6;
const MILLER_FARADS: f64 = 2e-15;

const SLEW_NS: f64 = 5.0;
const LOAD_FF: f64 = 1.0;

/// Real cells give rise and fall within 1% of each other, so the leaky
/// stand-in pulls them apart to show which edge each one came from.
#[test]
fn rise_and_fall_capacitance_follow_the_input_edge() {
    let corner = Corner {
        name: "tt_025C_0v50",
        roles: &[],
        section: "tt",
        vdd: 0.5,
        temp: 25.0,
        process: 1.0,
        slews: &[SLEW_NS],
    };
    let spec = char::library::find("alrow__inv_1").expect("inverter description");
    let netlist = PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/char/leaky_input.spice"));
    let models = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
        .join("sky130A/libs.tech/combined/sky130.lib.spice");
    let simulator = PathBuf::from(std::env::var("NGSPICE").unwrap_or_else(|_| "ngspice".into()));
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("pin_capacitance-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);

    let result = characterise(&simulator, spec, &corner, &netlist, &models, &dir, &[LOAD_FF], false)
        .unwrap_or_else(|e| panic!("characterising the leaky stand-in: {e}"));
    let pin = result.capacitance.iter().find(|c| c.pin == "A").expect("capacitance of pin A");

    // 2 Cm V through the Miller capacitor, plus V/R while A is high: from the ramp middle (7/6 slew) to the run end (6 slews) when rising, until the ramp middle when falling
    let (v, slew) = (corner.vdd, SLEW_NS * 1e-9);
    let (middle, end) = (7.0 / 6.0 * slew, 6.0 * slew);
    let miller = 2.0 * MILLER_FARADS * v;
    let leak = v / LEAK_OHMS;
    let rise = (miller + leak * (end - middle)) / v * 1e15;
    let fall = (miller - leak * middle) / v * 1e15;

    assert!(
        pin.rise >= 1.2 * pin.fall,
        "pin A rise capacitance {:.3} fF is not 20% above fall capacitance {:.3} fF",
        pin.rise,
        pin.fall
    );
    for (edge, measured, expected) in [("rise", pin.rise, rise), ("fall", pin.fall, fall)] {
        assert!(
            (measured - expected).abs() <= 0.05 * expected,
            "pin A {edge} capacitance {measured:.3} fF, hand calculation {expected:.3} fF"
        );
    }

    std::fs::remove_dir_all(&dir).unwrap();
}
