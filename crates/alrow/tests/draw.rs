use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn out_dir(tag: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("draw-{tag}"));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn draw(out: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alrow"))
        .arg("draw")
        .arg("--out")
        .arg(out)
        .arg("--schematics")
        .arg(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells"))
        .args(args)
        .output()
        .unwrap()
}

fn files_under(dir: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = std::fs::read_dir(dir) {
        for e in entries.flatten() {
            let p = e.path();
            if p.is_dir() {
                found.extend(files_under(&p));
            } else {
                found.push(p);
            }
        }
    }
    found
}

fn fails_cleanly(tag: &str, args: &[&str], words: &[&str]) {
    let out = out_dir(tag);
    let result = draw(&out, args);
    let err = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "{tag}: should fail");
    for w in words {
        assert!(err.contains(w), "{tag}: '{w}' not in: {err}");
    }
    assert!(files_under(&out).is_empty(), "{tag}: left {:?}", files_under(&out));
    std::fs::remove_dir_all(&out).ok();
}

#[test]
fn draws_every_view_of_every_cell() {
    let out = out_dir("all");
    let result = draw(&out, &[]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    for cell in ["alrow__inv_1", "alrow__tap_1", "alrow__fill_1", "alrow__fill_2"] {
        assert!(out.join("gds").join(format!("{cell}.gds")).is_file());
        assert!(out.join("lef").join(format!("{cell}.lef")).is_file());
        assert!(out.join("mag").join(format!("{cell}.mag")).is_file());
    }
    assert!(out.join("lef/alrow12.lef").is_file());
    std::fs::remove_dir_all(&out).ok();
}

#[test]
fn two_runs_are_byte_equal() {
    let (a, b) = (out_dir("a"), out_dir("b"));
    assert!(draw(&a, &[]).status.success());
    assert!(draw(&b, &[]).status.success());
    let mut fa = files_under(&a);
    fa.sort();
    assert!(!fa.is_empty());
    for f in fa {
        let rel = f.strip_prefix(&a).unwrap();
        assert_eq!(std::fs::read(&f).unwrap(), std::fs::read(b.join(rel)).unwrap(), "{rel:?}");
    }
    std::fs::remove_dir_all(&a).ok();
    std::fs::remove_dir_all(&b).ok();
}

#[test]
fn unknown_cell_names_the_cell() {
    fails_cleanly("unknown", &["alrow__nokit_1"], &["alrow__nokit_1", "possible values: alrow__inv_1, alrow__nand2_1"]);
}

#[test]
fn unknown_cell_among_good_ones_writes_nothing() {
    fails_cleanly("mixed", &["alrow__inv_1", "alrow__nokit_1"], &["alrow__nokit_1"]);
}

#[test]
fn off_grid_shape_names_cell_and_layer() {
    fails_cleanly("grid", &["--set", "well_edge=1952"], &["alrow__inv_1", "nwell", "off the 5 nm grid"]);
}

#[test]
fn rule_breaking_value_names_the_rule() {
    // li.3: 170 nm between cells, so 85 at each edge
    let ok = out_dir("li-ok");
    assert!(draw(&ok, &["--set", "li_keepout=85"]).status.success());
    std::fs::remove_dir_all(&ok).ok();
    fails_cleanly("li", &["--set", "li_keepout=80"], &["li_keepout", "li.3"]);
    // nwell.1: a one-site filler needs 840 nm of nwell
    fails_cleanly("nwell", &["--set", "well_overhang=185"], &["well_overhang", "nwell.1"]);
}

#[test]
fn garbled_and_unknown_settings_fail() {
    fails_cleanly("garbled", &["--set", "well_edge=1.95"], &["well_edge"]);
    fails_cleanly("nokit", &["--set", "nokit_edge=5"], &["unknown template value nokit_edge"]);
}

#[test]
fn missing_schematic_names_the_cell() {
    let out = out_dir("noschematic");
    let result = Command::new(env!("CARGO_BIN_EXE_alrow"))
        .args(["draw", "alrow__inv_1", "--schematics"])
        .arg(out.join("nothing-here"))
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("alrow__inv_1.cdl"));
    assert!(files_under(&out).is_empty());
    std::fs::remove_dir_all(&out).ok();
}

#[test]
fn sizing_that_does_not_fit_names_the_cell() {
    // a well edge this low leaves the inverter's nfet no room
    fails_cleanly("band", &["alrow__inv_1", "--set", "well_edge=1100"], &["alrow__inv_1"]);
}

fn alrow(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alrow")).args(args).output().unwrap()
}

#[test]
fn char_with_an_unknown_corner_names_the_corners() {
    let out = out_dir("charnokit");
    let result = alrow(&["char", "--corner", "tt_025C_1v80", "--out", out.to_str().unwrap()]);
    let err = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success());
    assert!(err.contains("tt_025C_1v80"), "{err}");
    for corner in char::corner::names() {
        assert!(err.contains(corner), "{corner} not in: {err}");
    }
    assert!(files_under(&out).is_empty());
}

#[test]
fn char_help_names_the_corners_and_cells() {
    let result = alrow(&["char", "--help"]);
    let text = String::from_utf8_lossy(&result.stdout);
    assert!(result.status.success());
    for name in char::corner::names().into_iter().chain(char::library::names()) {
        assert!(text.contains(name), "{name} not in: {text}");
    }
}

#[test]
fn char_with_an_unknown_cell_names_the_cells() {
    let result = alrow(&["char", "alrow__nokit_1"]);
    let err = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success());
    for name in char::library::names() {
        assert!(err.contains(name), "{name} not in: {err}");
    }
}

/// PDK_ROOT naming an empty folder fails before any run and keeps the
/// earlier Liberty files.
#[test]
fn char_with_an_empty_kit_folder_changes_nothing() {
    let out = out_dir("emptykit");
    let earlier = out.join("lib/alrow__tt_025C_0v50.lib");
    std::fs::create_dir_all(out.join("kit")).unwrap();
    std::fs::create_dir_all(earlier.parent().unwrap()).unwrap();
    std::fs::write(&earlier, "earlier").unwrap();
    let result = Command::new(env!("CARGO_BIN_EXE_alrow"))
        .args(["char", "--out"])
        .arg(&out)
        .env("PDK_ROOT", out.join("kit"))
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success());
    assert!(err.contains("no kit models") && err.contains("PDK_ROOT"), "{err}");
    assert_eq!(std::fs::read_to_string(&earlier).unwrap(), "earlier");
    assert_eq!(files_under(&out).len(), 1, "{:?}", files_under(&out));
    std::fs::remove_dir_all(&out).ok();
}

/// A file where the gds folder must go, as for a folder that can't be
/// written (the tests run as root, which ignores permissions).
#[test]
fn an_unwritable_gds_folder_leaves_no_new_file() {
    let out = out_dir("nogds");
    std::fs::create_dir_all(&out).unwrap();
    std::fs::write(out.join("gds"), "not a folder").unwrap();
    let result = draw(&out, &[]);
    let err = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success());
    assert!(err.contains("gds"), "{err}");
    assert_eq!(files_under(&out), [out.join("gds")]);
    assert_eq!(std::fs::read_dir(&out).unwrap().count(), 1, "a folder was left behind");
    std::fs::remove_dir_all(&out).ok();
}
