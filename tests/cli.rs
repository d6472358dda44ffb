//! The binary on bad input: a clear error naming the rule and value, non-zero exit, and
//! nothing left in the output folder.

use std::path::PathBuf;
use std::process::Command;

fn out_dir(tag: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("cli-{tag}"));
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn run(args: &[&str]) -> (bool, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_crossfinger"))
        .args(args)
        .output()
        .unwrap();
    (
        o.status.success(),
        String::from_utf8_lossy(&o.stderr).to_string(),
    )
}

fn mos(tag: &str, device: &str, w: &str, l: &str, nf: &str) -> (bool, String, PathBuf) {
    let d = out_dir(tag);
    let (ok, err) = run(&[
        "mos",
        "--device",
        device,
        "--w",
        w,
        "--l",
        l,
        "--nf",
        nf,
        "--out",
        d.to_str().unwrap(),
    ]);
    (ok, err, d)
}

fn assert_fails(tag: &str, r: (bool, String, PathBuf), expect: &str) {
    let (ok, err, d) = r;
    assert!(!ok, "{tag}: expected failure");
    assert!(
        err.contains(expect),
        "{tag}: message `{err}` lacks `{expect}`"
    );
    assert!(!d.exists(), "{tag}: {} was written", d.display());
    let partial = PathBuf::from(format!("{}.partial", d.display()));
    assert!(!partial.exists(), "{tag}: staging folder left behind");
}

#[test]
fn narrow_w_names_diff_tap_2() {
    assert_fails(
        "w",
        mos("w", "nfet_01v8", "0.30", "0.15", "1"),
        "diff/tap.2: W 0.3 um < 0.42 um",
    );
}

#[test]
fn short_l_names_poly_1a() {
    assert_fails(
        "l",
        mos("l", "pfet_01v8_hvt", "0.42", "0.10", "1"),
        "poly.1a: L 0.1 um < 0.15 um",
    );
}

#[test]
fn off_grid_w_is_refused() {
    assert_fails(
        "grid",
        mos("grid", "nfet_01v8", "0.423", "0.15", "1"),
        "grid: W 0.423 um is not on the 0.005 um grid",
    );
}

#[test]
fn zero_fingers_is_refused() {
    assert_fails(
        "nf",
        mos("nf", "nfet_01v8", "0.42", "0.15", "0"),
        "nf must be at least 1",
    );
}

#[test]
fn unknown_device_is_named() {
    assert_fails(
        "dev",
        mos("dev", "nfet_05v0", "0.42", "0.15", "1"),
        "unknown device `nfet_05v0`",
    );
}

#[test]
fn ring_that_cannot_close_is_refused() {
    let d = out_dir("ring");
    let cases = d.with_extension("txt");
    std::fs::write(
        &cases,
        "ring device=nfet_01v8 w=1.0 l=0.15 nf=2 inner=-0.1,-0.1,0.5,0.5\n",
    )
    .unwrap();
    let (ok, err) = run(&[
        "gallery",
        cases.to_str().unwrap(),
        "--out",
        d.to_str().unwrap(),
    ]);
    assert_fails("ring", (ok, err, d), "guard ring cannot close");
}

#[test]
fn a_good_cell_is_written_whole() {
    let (ok, err, d) = mos("good", "nfet_01v8", "0.42", "0.15", "2");
    assert!(ok, "{err}");
    for f in [
        "gds/nfet_01v8_w0p42_l0p15_nf2_alone.gds",
        "mag/nfet_01v8_w0p42_l0p15_nf2_alone.mag",
        "ref/nfet_01v8_w0p42_l0p15_nf2_alone.spice",
        "cells.txt",
    ] {
        assert!(d.join(f).exists(), "{f} missing");
    }
}

fn cell(tag: &str, file: &str) -> (bool, String, PathBuf) {
    let d = out_dir(tag);
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/").to_string() + file;
    let (ok, err) = run(&["cell", &path, "--out", d.to_str().unwrap()]);
    (ok, err, d)
}

#[test]
fn a_cell_spec_composes_and_routes() {
    let (ok, err, d) = cell("inv", "inv.cell");
    assert!(ok, "{err}");
    assert!(d.join("gds/cf__test_inv.gds").exists());
}

#[test]
fn an_unroutable_cell_names_the_net_and_writes_nothing() {
    assert_fails(
        "unroutable",
        cell("unroutable", "unroutable_mux2i.cell"),
        "unroutable: net ",
    );
}

#[test]
fn a_malformed_row_is_refused() {
    assert_fails(
        "badrow",
        cell("badrow", "bad_row.cell"),
        "must read net [gate] net",
    );
}
