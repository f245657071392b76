use char::{liberty_path, CharError, Options};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("alrow-char-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(dir.join("extracted")).unwrap();
    dir
}

fn options(out: &Path, simulator: PathBuf, corner: &str) -> Options {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    Options {
        cells: vec!["alrow__inv_1".into()],
        corners: vec![corner.into()],
        jobs: 1,
        extracted: out.join("extracted"),
        out: out.to_path_buf(),
        models: PathBuf::from(pdk).join("sky130A/libs.tech/combined/sky130.lib.spice"),
        sources: root().join("cells"),
        areas: vec![("alrow__inv_1".into(), 5.6304)],
        simulator,
    }
}

fn minimal_netlist(out: &Path) {
    std::fs::write(
        out.join("extracted/alrow__inv_1.spice"),
        ".subckt alrow__inv_1 A VGND VNB VPB VPWR Y\n.ends\n",
    )
    .unwrap();
}

/// Runs the characteriser with a stale Liberty file in place, which a
/// failed run must remove.
fn fails(out: &Path, opts: &Options) -> String {
    let stale = liberty_path(out, &opts.corners[0]);
    std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
    std::fs::write(&stale, "stale").unwrap();
    let err = char::run(opts).expect_err("must fail");
    assert!(!stale.exists(), "a Liberty file was left behind");
    err.to_string()
}

#[test]
fn missing_netlist_names_cell_and_corner() {
    let out = scratch("missing");
    let text = fails(&out, &options(&out, "ngspice".into(), "tt_025C_0v50"));
    assert!(text.contains("alrow__inv_1") && text.contains("tt_025C_0v50") && text.contains("netlist"), "{text}");
}

#[test]
fn empty_netlist_fails() {
    let out = scratch("empty");
    std::fs::write(out.join("extracted/alrow__inv_1.spice"), "  \n").unwrap();
    let text = fails(&out, &options(&out, "ngspice".into(), "ss_n40C_0v50"));
    assert!(text.contains("is empty") && text.contains("ss_n40C_0v50"), "{text}");
}

#[test]
fn netlist_without_the_cell_fails() {
    let out = scratch("nocell");
    std::fs::write(out.join("extracted/alrow__inv_1.spice"), ".subckt other A Y\n.ends\n").unwrap();
    let text = fails(&out, &options(&out, "ngspice".into(), "tt_025C_0v50"));
    assert!(text.contains("no .subckt alrow__inv_1"), "{text}");
}

#[test]
fn failing_simulator_names_the_point() {
    let out = scratch("exit");
    minimal_netlist(&out);
    let fake = root().join("tests/cases/char/fake_ngspice_exit.sh");
    let text = fails(&out, &options(&out, fake, "tt_025C_0v50"));
    assert!(text.contains("ngspice failed") && text.contains("alrow__inv_1") && text.contains("tt_025C_0v50"), "{text}");
}

#[test]
fn absent_simulator_fails() {
    let out = scratch("absent");
    minimal_netlist(&out);
    let text = fails(&out, &options(&out, out.join("no-such-ngspice"), "tt_025C_0v50"));
    assert!(text.contains("cannot start"), "{text}");
}

#[test]
fn garbled_measurement_names_the_table_point() {
    let out = scratch("garbled");
    minimal_netlist(&out);
    let fake = root().join("tests/cases/char/fake_ngspice_garbled.py");
    let text = fails(&out, &options(&out, fake, "tt_025C_0v50"));
    assert!(text.contains("garbled measurement") && text.contains("slew 0.5 ns load 0.5 fF"), "{text}");
    assert!(text.contains("alrow__inv_1") && text.contains("tt_025C_0v50"), "{text}");
}

#[test]
fn table_shrinking_with_load_names_the_point() {
    let out = scratch("shrinking");
    minimal_netlist(&out);
    let fake = root().join("tests/cases/char/fake_ngspice_shrinking.py");
    let text = fails(&out, &options(&out, fake, "tt_025C_0v50"));
    assert!(text.contains("does not grow with load") && text.contains("cell_rise"), "{text}");
    assert!(text.contains("at slew 0.5 ns load 0.707 fF"), "{text}");
}

#[test]
fn unknown_corner_fails_before_any_run() {
    let out = scratch("nokit");
    let err = char::run(&options(&out, "ngspice".into(), "nokit")).expect_err("must fail");
    assert!(matches!(err, CharError::UnknownCorner(ref c) if c == "nokit"), "{err}");
}

#[test]
fn undescribed_cell_fails() {
    let out = scratch("nocelldesc");
    let mut opts = options(&out, "ngspice".into(), "tt_025C_0v50");
    opts.cells = vec!["alrow__nokit_1".into()];
    assert!(matches!(char::run(&opts), Err(CharError::UnknownCell(_))));
}
