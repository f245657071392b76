use char::{destination, liberty_path, write_all, CharError, Options};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(tag: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("char-{tag}"));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(dir.join("extracted")).unwrap();
    dir
}

fn done(dir: &Path) {
    std::fs::remove_dir_all(dir).unwrap();
}

fn models() -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    PathBuf::from(pdk).join("sky130A/libs.tech/combined/sky130.lib.spice")
}

/// Files of an earlier good run, for every Liberty corner and model.
fn earlier_outputs(out: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut files = Vec::new();
    for corner in char::corner::liberty() {
        files.push((liberty_path(out, corner), format!("earlier {corner}\n").into_bytes()));
    }
    for cell in char::library::names() {
        files.push((out.join("verilog").join(format!("{cell}.v")), format!("earlier {cell}\n").into_bytes()));
    }
    for (path, bytes) in &files {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, bytes).unwrap();
    }
    files
}

fn unchanged(files: &[(PathBuf, Vec<u8>)]) {
    for (path, bytes) in files {
        assert_eq!(&std::fs::read(path).unwrap(), bytes, "{} changed", path.display());
    }
}

/// The described cells' netlists as `signoff extract` wrote them.
fn extracted(out: &Path) {
    for cell in char::library::names() {
        let built = root().join("build/extracted").join(format!("{cell}.spice"));
        std::fs::copy(&built, out.join("extracted").join(format!("{cell}.spice")))
            .unwrap_or_else(|e| panic!("{}: {e}", built.display()));
    }
}

fn options(out: &Path, simulator: PathBuf, corner: &str) -> Options {
    Options {
        cells: vec!["alrow__inv_1".into()],
        corners: vec![corner.into()],
        jobs: 1,
        extracted: out.join("extracted"),
        out: out.to_path_buf(),
        models: models(),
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

/// Runs the characteriser over the files of an earlier run, which a failed
/// run must leave as they were, and removes the scratch folder.
fn fails(out: &Path, opts: &Options) -> String {
    let earlier = earlier_outputs(out);
    let err = char::run(opts).expect_err("must fail");
    unchanged(&earlier);
    assert!(!out.join("subset").exists(), "a failed run wrote its subset");
    done(out);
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
    assert!(err.to_string().contains("tt_025C_0v50, ss_n40C_0v50"), "{err}");
    done(&out);
}

#[test]
fn undescribed_cell_fails() {
    let out = scratch("nocelldesc");
    let mut opts = options(&out, "ngspice".into(), "tt_025C_0v50");
    opts.cells = vec!["alrow__nokit_1".into()];
    let err = char::run(&opts).expect_err("must fail");
    assert!(matches!(err, CharError::UnknownCell(_)), "{err}");
    assert!(err.to_string().contains("alrow__inv_1, alrow__nand2_1"), "{err}");
    done(&out);
}

#[test]
fn a_name_given_twice_fails() {
    let out = scratch("twice");
    let mut opts = options(&out, "ngspice".into(), "tt_025C_0v50");
    opts.cells = vec!["alrow__inv_1".into(), "alrow__inv_1".into()];
    assert!(matches!(char::run(&opts), Err(CharError::Twice(ref c)) if c == "alrow__inv_1"));
    opts.cells = vec!["alrow__inv_1".into()];
    opts.corners = vec!["ss_n40C_0v50".into(), "tt_025C_0v50".into(), "ss_n40C_0v50".into()];
    assert!(matches!(char::run(&opts), Err(CharError::Twice(ref c)) if c == "ss_n40C_0v50"));
    done(&out);
}

#[test]
fn an_empty_kit_folder_changes_nothing() {
    let out = scratch("emptykit");
    extracted(&out);
    let mut opts = options(&out, "ngspice".into(), "tt_025C_0v50");
    opts.cells = char::library::names().iter().map(|c| c.to_string()).collect();
    opts.models = out.join("kit/sky130A/libs.tech/combined/sky130.lib.spice");
    let text = fails(&out, &opts);
    assert!(text.contains("no kit models") && text.contains("PDK_ROOT"), "{text}");
}

/// Netlists cut off in the middle of a line, as a failed extraction can leave
/// them. ngspice itself rejects them. The flop's is cut too, because its
/// jobs start first and take minutes; the jobs after the failed one are not
/// started, so the test takes one model load.
#[test]
fn a_truncated_netlist_changes_nothing() {
    let out = scratch("truncated");
    extracted(&out);
    for cell in ["alrow__inv_1", "alrow__dfxtp_1"] {
        let netlist = out.join(format!("extracted/{cell}.spice"));
        let text = std::fs::read(&netlist).unwrap();
        std::fs::write(&netlist, &text[..text.len() / 2]).unwrap();
    }
    let mut opts = options(&out, "ngspice".into(), "tt_025C_0v50");
    opts.cells = char::library::names().iter().map(|c| c.to_string()).collect();
    opts.corners = char::corner::liberty().iter().map(|c| c.to_string()).collect();
    let text = fails(&out, &opts);
    assert!(text.contains("ngspice") && text.contains("alrow__dfxtp_1") && text.contains("tt_025C_0v50"), "{text}");
}

/// A run of one cell at one corner writes to a folder of its own and keeps
/// the library's files. The tie cell has no arc, so this is one model load.
#[test]
fn a_one_cell_run_writes_to_its_own_folder() {
    let out = scratch("onecell");
    extracted(&out);
    let earlier = earlier_outputs(&out);
    let mut opts = options(&out, "ngspice".into(), "tt_025C_0v50");
    opts.cells = vec!["alrow__tiehi_1".into()];
    opts.areas = vec![("alrow__tiehi_1".into(), 5.6304)];
    char::run(&opts).unwrap_or_else(|e| panic!("{e}"));
    unchanged(&earlier);
    let own = out.join("subset");
    let lib = std::fs::read_to_string(liberty_path(&own, "tt_025C_0v50")).unwrap();
    assert!(lib.contains("cell (alrow__tiehi_1)") && !lib.contains("alrow__inv_1"), "{lib}");
    assert!(own.join("verilog/alrow__tiehi_1.v").is_file());
    assert!(!liberty_path(&own, "ss_n40C_0v50").exists());
    done(&out);
}

#[test]
fn only_a_run_of_every_cell_writes_the_library() {
    let out = Path::new("build");
    let mut every: Vec<String> = char::library::names().iter().rev().map(|c| c.to_string()).collect();
    assert_eq!(destination(out, &every), out);
    every.pop();
    assert_eq!(destination(out, &every), out.join("subset"));
    assert_eq!(destination(out, &[]), out.join("subset"));
}

#[test]
fn a_write_that_fails_leaves_every_file_as_it_was() {
    let out = scratch("write");
    let first = out.join("lib/first.lib");
    std::fs::create_dir_all(first.parent().unwrap()).unwrap();
    std::fs::write(&first, "earlier").unwrap();
    // a file where the second output's folder must go
    std::fs::write(out.join("verilog"), "not a folder").unwrap();
    let files = [(first.clone(), "new".to_string()), (out.join("verilog/second.v"), "new".to_string())];
    assert!(matches!(write_all(&files), Err(CharError::Io(..))));
    assert_eq!(std::fs::read_to_string(&first).unwrap(), "earlier");
    let left: Vec<_> = std::fs::read_dir(out.join("lib")).unwrap().flatten().map(|e| e.file_name()).collect();
    assert_eq!(left, ["first.lib"]);

    std::fs::remove_file(out.join("verilog")).unwrap();
    write_all(&files).unwrap();
    assert_eq!(std::fs::read_to_string(&first).unwrap(), "new");
    assert_eq!(std::fs::read_to_string(out.join("verilog/second.v")).unwrap(), "new");
    done(&out);
}
