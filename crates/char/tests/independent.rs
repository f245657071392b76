use char::corner::Corner;
use char::library::CellSpec;
use char::measure::{Bench, OPTIONS};
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "alrow__inv_1";
const CORNER: &str = "tt_025C_0v50";

fn netlist() -> PathBuf {
    PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../../build/extracted/alrow__inv_1.spice"))
}

fn kit() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set")).join("sky130A/libs.tech")
}

fn models() -> PathBuf {
    kit().join("combined/sky130.lib.spice")
}

fn simulator() -> PathBuf {
    PathBuf::from(std::env::var("NGSPICE").unwrap_or_else(|_| "ngspice".into()))
}

fn scratch(tag: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("char-independent-{tag}"));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn cell() -> (&'static CellSpec, &'static Corner) {
    (char::library::find(CELL).unwrap(), char::corner::find(CORNER).unwrap())
}

fn bench(dir: &Path) -> Bench<'static> {
    let (spec, corner) = cell();
    Bench::start(&simulator(), spec, corner, &netlist(), &models(), &dir.join("bench"))
        .unwrap_or_else(|e| panic!("characteriser bench: {e}"))
}

/// A batch deck of the cell at the corner. The body adds the input
/// source `va`, any load and the analyses.
fn batch_deck(title: &str, body: &str) -> String {
    let corner = cell().1;
    let netlist = netlist().canonicalize().expect("extracted netlist");
    let models = models().canonicalize().expect("kit model library");
    format!(
        "* {title}\n\
         .lib \"{}\" {}\n\
         .include \"{}\"\n\
         .option {OPTIONS}\n\
         .temp {}\n\
         vpwr vpwr 0 dc {}\n\
         vgnd vgnd 0 dc 0\n\
         xdut a vgnd vgnd vpwr vpwr y {CELL}\n\
         {body}\
         .end\n",
        models.display(),
        corner.section,
        netlist.display(),
        corner.temp,
        corner.vdd,
    )
}

/// Runs a deck with `ngspice -b` and returns what it printed.
fn run_batch(dir: &Path, name: &str, deck: &str) -> String {
    let path = dir.join(name);
    std::fs::write(&path, deck).unwrap();
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n").unwrap();
    let out = Command::new(simulator())
        .arg("-b")
        .arg(&path)
        .current_dir(dir)
        .output()
        .unwrap_or_else(|e| panic!("cannot start {}: {e}", simulator().display()));
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    let errors = String::from_utf8_lossy(&out.stderr).to_string();
    std::fs::write(path.with_extension("log"), format!("{text}\n{errors}")).unwrap();
    assert!(out.status.success(), "ngspice -b {name}: {}\n{errors}", out.status);
    if let Some(line) = text.lines().find(|l| l.to_ascii_lowercase().contains("error")) {
        panic!("ngspice -b {name} reported: {line}");
    }
    text
}

/// Every value printed as `name = value` in a batch run, in order.
fn printed(text: &str, name: &str) -> Vec<f64> {
    text.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            (words.next()? == name && words.next()? == "=").then(|| {
                let word = words.next().unwrap_or("");
                word.parse::<f64>().unwrap_or_else(|_| panic!("unparsed value in: {line}"))
            })
        })
        .collect()
}

fn printed_once(text: &str, name: &str) -> f64 {
    match printed(text, name)[..] {
        [x] => x,
        ref all => panic!("expected one value of {name}, found {}:\n{text}", all.len()),
    }
}

/// The toxe of every bin of one device's subcircuit in the kit's FET models,
/// which must agree.
fn oxide_thickness(device: &str) -> f64 {
    let path = kit().join("combined/continuous/models_fet.spice");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let mut inside = false;
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".subckt", name, ..] if *name == device => inside = true,
            [".ends", name, ..] if *name == device => break,
            _ if inside => {
                let mut rest = words.iter();
                while let Some(word) = rest.next() {
                    if word.eq_ignore_ascii_case("toxe") && rest.next() == Some(&"=") {
                        let value = rest.next().expect("toxe value");
                        found.push(value.parse::<f64>().unwrap_or_else(|_| panic!("toxe {value} of {device}")));
                    }
                }
            }
            _ => {}
        }
    }
    assert!(!found.is_empty(), "no toxe for {device} in {}", path.display());
    assert!(found.iter().all(|t| *t == found[0]), "{device} bins differ in toxe: {found:?}");
    found[0]
}

/// Gate capacitance Cox W L of the devices on net A plus the wiring
/// capacitors that touch A, in fF.
fn net_a_capacitance() -> (f64, f64) {
    let eps_ox = 3.9 * 8.854e-12;
    let text = std::fs::read_to_string(netlist()).expect("extracted netlist");
    let (mut gate, mut wiring) = (0.0, 0.0);
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        match first.chars().next().unwrap().to_ascii_uppercase() {
            '*' | '.' => {}
            'X' => {
                let model = words[5];
                assert!(model.starts_with("sky130_fd_pr__"), "unexpected device: {line}");
                let mut width = None;
                let mut length = None;
                for word in &words[6..] {
                    match word.split_once('=') {
                        Some(("w", v)) => width = v.parse::<f64>().ok(),
                        Some(("l", v)) => length = v.parse::<f64>().ok(),
                        Some(("ad" | "as" | "pd" | "ps", _)) => {}
                        _ => panic!("unexpected parameter {word} in: {line}"),
                    }
                }
                let (width, length) = (width.expect(line), length.expect(line));
                if words[2] == "A" {
                    // W and L are in um
                    gate += eps_ox / oxide_thickness(model) * width * length * 1e-12;
                }
            }
            'C' => {
                let value: f64 = words[3].parse().unwrap_or_else(|_| panic!("unparsed capacitor: {line}"));
                if words[1] == "A" || words[2] == "A" {
                    wiring += value;
                }
            }
            _ => panic!("unparsed netlist line: {line}"),
        }
    }
    (gate * 1e15, wiring * 1e15)
}

// internal energy of the rising output, at two loads, against C V2
#[test]
fn rising_energy_excludes_the_load() {
    let dir = scratch("energy");
    let (spec, corner) = cell();
    let arc = &spec.outputs[0].arcs[0];
    let v = corner.vdd;
    let slew = 5.0;
    let (small, large) = (8.0, 32.0);

    let mut bench = bench(&dir);
    let low = bench.leakage(&[("A", false)]).unwrap();
    let high = bench.leakage(&[("A", true)]).unwrap();
    let at_small = bench.edge(arc, "Y", &[], false, slew, small, (high, low)).unwrap();
    let at_large = bench.edge(arc, "Y", &[], false, slew, large, (high, low)).unwrap();
    bench.finish().unwrap();

    let load_step = (large - small) * v * v;
    let change = at_large.energy - at_small.energy;
    println!(
        "energy: {:.4} fJ at {small} fF, {:.4} fJ at {large} fF, change {:.4} fJ against dC V2 {:.3} fJ",
        at_small.energy, at_large.energy, change, load_step
    );

    // The short-circuit share moves by well under a tenth of dC V2, while a
    // load term of C V2/2, 2 C V2 or none would move it by half dC V2 or more.
    assert!(change.abs() < 0.1 * load_step, "internal energy moves with the load: {change} fJ");
    assert!(at_large.energy + large * v * v >= large * v * v, "supply gave less than C V2");
    std::fs::remove_dir_all(&dir).unwrap();
}

// pin capacitance against Cox W L and wiring on net A
#[test]
fn pin_capacitance_against_the_netlist() {
    let dir = scratch("pin");
    let (spec, corner) = cell();
    let arc = &spec.outputs[0].arcs[0];
    let (slew, load) = (15.0, 4.0);
    let (gate, wiring) = net_a_capacitance();
    let reference = gate + wiring;

    let mut bench = bench(&dir);
    let low = bench.leakage(&[("A", false)]).unwrap();
    let high = bench.leakage(&[("A", true)]).unwrap();
    let rising = bench.edge(arc, "Y", &[], true, slew, load, (low, high)).unwrap();
    let falling = bench.edge(arc, "Y", &[], false, slew, load, (high, low)).unwrap();
    bench.finish().unwrap();

    let rise = rising.input_charge / corner.vdd;
    let fall = falling.input_charge / corner.vdd;
    println!(
        "pin: rise {rise:.4} fF, fall {fall:.4} fF against Cox W L {gate:.4} fF + wiring {wiring:.4} fF, ratios {:.3} {:.3}",
        rise / reference,
        fall / reference
    );

    // The channel is depleted in subthreshold, so only part of Cox W L is
    // seen. Bounds of 0.4 and 0.9 reject half or twice the measured 0.63.
    for (name, cap) in [("rise", rise), ("fall", fall)] {
        let ratio = cap / reference;
        assert!((0.4..0.9).contains(&ratio), "{name} capacitance {cap} fF is {ratio} of {reference} fF");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

// leakage of both states against a batch .op deck
#[test]
fn leakage_against_an_operating_point() {
    let dir = scratch("leakage");
    let vdd = cell().1.vdd;

    let mut bench = bench(&dir);
    let low = bench.leakage(&[("A", false)]).unwrap();
    let high = bench.leakage(&[("A", true)]).unwrap();
    bench.finish().unwrap();

    let body = format!(
        "va a 0 dc 0\n\
         .control\n\
         op\n\
         print i(vpwr)\n\
         alter va dc={vdd}\n\
         op\n\
         print i(vpwr)\n\
         .endc\n"
    );
    let text = run_batch(&dir, "leakage.sp", &batch_deck(&format!("{CELL} leakage with A low, then high"), &body));
    let current = printed(&text, "i(vpwr)");
    assert_eq!(current.len(), 2, "expected two supply currents:\n{text}");
    let (op_low, op_high) = (-current[0] * vdd * 1e12, -current[1] * vdd * 1e12);
    println!("leakage: !A {low:.4} pW against {op_low:.4} pW, A {high:.4} pW against {op_high:.4} pW");

    for (name, bench, op) in [("!A", low, op_low), ("A", high, op_high)] {
        assert!(op > 0.0 && (bench / op - 1.0).abs() < 0.02, "leakage {name}: {bench} pW against {op} pW");
    }
    assert!(high > 10.0 * low, "A high must leak more: {high} pW against {low} pW");
    std::fs::remove_dir_all(&dir).unwrap();
}

// both delays at one point against a batch .meas deck
#[test]
fn delays_against_a_measure_deck() {
    let dir = scratch("delay");
    let (spec, corner) = cell();
    let arc = &spec.outputs[0].arcs[0];
    let v = corner.vdd;
    let (slew, load) = (5.0, 8.0);

    let mut bench = bench(&dir);
    let low = bench.leakage(&[("A", false)]).unwrap();
    let high = bench.leakage(&[("A", true)]).unwrap();
    let rise = bench.edge(arc, "Y", &[], false, slew, load, (high, low)).unwrap().delay;
    let fall = bench.edge(arc, "Y", &[], true, slew, load, (low, high)).unwrap().delay;
    bench.finish().unwrap();

    // A falls at 5 ns and rises again 1 us later, once Y has settled high.
    let ramp = slew / 0.6;
    let (down, up, stop) = (5.0, 1005.0, 2000.0);
    let body = format!(
        "va a 0 pwl(0 {v} {down}n {v} {}n 0 {up}n 0 {}n {v})\n\
         cy y 0 {load}f\n\
         .tran 0.1n {stop}n 0 0.2n\n\
         .meas tran rise_delay trig v(a) val={mid} fall=1 targ v(y) val={mid} rise=1\n\
         .meas tran fall_delay trig v(a) val={mid} rise=1 targ v(y) val={mid} fall=1\n\
         .meas tran high_level find v(y) at={up}n\n\
         .meas tran low_level find v(y) at={stop}n\n",
        down + ramp,
        up + ramp,
        mid = v / 2.0,
    );
    let title = format!("{CELL} delays at slew {slew} ns and load {load} fF");
    let text = run_batch(&dir, "delay.sp", &batch_deck(&title, &body));
    let meas_rise = printed_once(&text, "rise_delay") * 1e9;
    let meas_fall = printed_once(&text, "fall_delay") * 1e9;
    println!("delay: rise {rise:.3} ns against {meas_rise:.3} ns, fall {fall:.3} ns against {meas_fall:.3} ns");

    assert!(printed_once(&text, "high_level") > 0.98 * v, "Y not settled high before A rises");
    assert!(printed_once(&text, "low_level") < 0.02 * v, "Y not settled low at the end");
    for (name, bench, meas) in [("rise", rise, meas_rise), ("fall", fall, meas_fall)] {
        assert!((bench / meas - 1.0).abs() < 0.02, "{name} delay: {bench} ns against {meas} ns");
    }
    assert!((rise / fall - 1.0).abs() > 0.1, "rise and fall delays too close: {rise} ns, {fall} ns");
    std::fs::remove_dir_all(&dir).unwrap();
}
