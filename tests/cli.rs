//! The binary on bad input: a clear error naming the rule and value, non-zero exit, and
//! nothing left in the output folder.

use std::path::{Path, PathBuf};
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

/// Small gates at 0.42/0.42 um whose output or series node is a contact strip boxed in on li1
/// (tests/cases/*_042.cell, inv_*.cell): each leaves it through an mcon pad that fits, and routes.
#[test]
fn boxed_in_strips_at_042_route() {
    for name in [
        "nor2_042",
        "nand2_042",
        "nor3_042",
        "o21ai_042",
        "o22ai_042",
        "a22oi_break_042",
        "nand2x2_042",
        "nor2x2_042",
        "inv_gnd_outside",
        "inv_y_outside",
    ] {
        let (ok, err, d) = cell(name, &format!("{name}.cell"));
        assert!(ok, "{name}: {err}");
        assert!(d.join("cells.txt").exists(), "{name}: nothing written");
    }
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
        "must read [@W] net [gate] net",
    );
}

#[test]
fn a_gate_net_no_pin_and_nothing_drives_is_refused() {
    assert_fails(
        "float",
        cell("float", "float_gate.cell"),
        "net B gates 2 device(s) but is neither a pin nor driven in the cell",
    );
}

#[test]
fn a_cell_with_no_output_pin_is_refused() {
    assert_fails("noout", cell("noout", "no_output.cell"), "no output pin");
}

#[test]
fn a_pin_listed_twice_is_refused() {
    assert_fails("dup", cell("dup", "dup_pin.cell"), "pin A is listed twice");
}

// ---------------------------------------------------------------- --out never loses a file

/// The binary run in `cwd`: (success, stdout, stderr).
fn run_in(cwd: &Path, args: &[&str]) -> (bool, String, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_crossfinger"))
        .args(args)
        .current_dir(cwd)
        .output()
        .unwrap();
    (
        o.status.success(),
        String::from_utf8_lossy(&o.stdout).to_string(),
        String::from_utf8_lossy(&o.stderr).to_string(),
    )
}

const GOOD_MOS: [&str; 9] = [
    "mos",
    "--device",
    "nfet_01v8",
    "--w",
    "0.42",
    "--l",
    "0.15",
    "--nf",
    "1",
];

/// A good `mos` into `out`, run in `cwd`.
fn mos_into(cwd: &Path, out: &str) -> (bool, String) {
    let mut args = GOOD_MOS.to_vec();
    args.extend(["--out", out]);
    let (ok, _, err) = run_in(cwd, &args);
    (ok, err)
}

/// The names in a folder, sorted.
fn listing(d: &Path) -> Vec<String> {
    let mut v: Vec<String> = std::fs::read_dir(d)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
        .collect();
    v.sort();
    v
}

fn tmp() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
}

#[test]
fn out_holding_a_users_file_is_refused_and_the_file_survives() {
    let d = out_dir("userfile");
    std::fs::create_dir_all(&d).unwrap();
    std::fs::write(d.join("notes.txt"), "mine\n").unwrap();
    let (ok, err) = mos_into(&tmp(), d.to_str().unwrap());
    assert!(!ok, "a folder holding a user's file was replaced");
    assert!(
        err.contains("holds files crossfinger did not write") && err.contains(".crossfinger-out"),
        "{err}"
    );
    assert_eq!(listing(&d), ["notes.txt"]);
    assert_eq!(
        std::fs::read_to_string(d.join("notes.txt")).unwrap(),
        "mine\n"
    );
    assert!(!PathBuf::from(format!("{}.partial", d.display())).exists());
}

/// `--out .`, `..`, `/` and the working folder by its full path: each refused, every file of
/// the working folder and of its parent intact.
#[test]
fn out_dot_parents_and_the_working_folder_are_refused() {
    let top = out_dir("dot");
    let cwd = top.join("work");
    std::fs::create_dir_all(&cwd).unwrap();
    std::fs::write(top.join("keep.txt"), "parent's\n").unwrap();
    std::fs::write(cwd.join("mine.txt"), "working folder's\n").unwrap();
    let full = cwd.to_str().unwrap().to_string();
    for out in [".", "./", "..", "/", full.as_str()] {
        let (ok, err) = mos_into(&cwd, out);
        assert!(!ok, "--out {out} was accepted");
        assert!(err.contains("is the working folder"), "--out {out}: {err}");
    }
    assert_eq!(listing(&cwd), ["mine.txt"]);
    assert_eq!(listing(&top), ["keep.txt", "work"]);
    assert_eq!(
        std::fs::read_to_string(cwd.join("mine.txt")).unwrap(),
        "working folder's\n"
    );
    assert_eq!(
        std::fs::read_to_string(top.join("keep.txt")).unwrap(),
        "parent's\n"
    );
}

#[test]
fn a_previous_output_is_replaced_whole() {
    let d = out_dir("rerun");
    let (ok, err) = mos_into(&tmp(), d.to_str().unwrap());
    assert!(ok, "{err}");
    assert!(d.join(".crossfinger-out").is_file(), "no marker written");
    let mut args = GOOD_MOS.to_vec();
    args[8] = "2";
    args.extend(["--out", d.to_str().unwrap()]);
    let (ok, _, err) = run_in(&tmp(), &args);
    assert!(ok, "a previous output of ours was not replaced: {err}");
    assert!(d.join("gds/nfet_01v8_w0p42_l0p15_nf2_alone.gds").exists());
    assert!(!d.join("gds/nfet_01v8_w0p42_l0p15_nf1_alone.gds").exists());
    assert!(!PathBuf::from(format!("{}.partial", d.display())).exists());
}

#[test]
fn an_empty_folder_is_written() {
    let d = out_dir("empty");
    std::fs::create_dir_all(&d).unwrap();
    let (ok, err) = mos_into(&tmp(), d.to_str().unwrap());
    assert!(ok, "{err}");
    assert!(d.join("cells.txt").exists());
}

#[test]
fn a_users_partial_folder_is_not_removed() {
    let d = out_dir("upartial");
    let partial = PathBuf::from(format!("{}.partial", d.display()));
    let _ = std::fs::remove_dir_all(&partial);
    std::fs::create_dir_all(&partial).unwrap();
    std::fs::write(partial.join("draft.txt"), "mine\n").unwrap();
    let (ok, err) = mos_into(&tmp(), d.to_str().unwrap());
    assert!(!ok, "a user's DIR.partial was removed");
    assert!(
        err.contains("holds files crossfinger did not write"),
        "{err}"
    );
    assert_eq!(listing(&partial), ["draft.txt"]);
    assert!(!d.exists());
}

#[test]
fn out_that_is_a_file_is_refused() {
    let f = tmp().join("cli-file.txt");
    std::fs::write(&f, "mine\n").unwrap();
    let (ok, err) = mos_into(&tmp(), f.to_str().unwrap());
    assert!(!ok);
    assert!(err.contains("is a file, not a folder"), "{err}");
    assert_eq!(std::fs::read_to_string(&f).unwrap(), "mine\n");
}

/// A folder standing in for the kit (liberty checks only that it is there before its
/// arguments), and the environment that points at it.
fn fake_kit() -> PathBuf {
    let root = tmp().join("cli-kit");
    std::fs::create_dir_all(root.join("sky130A")).unwrap();
    root
}

/// `crossfinger liberty` at tt with `widths` into `out`, under a made-up kit root holding `pdk`.
fn liberty(widths: &str, out: &std::path::Path, pdk: &str) -> (bool, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_crossfinger"))
        .args(["liberty", "--netlists", "x", "--widths", widths])
        .args(["--corner", "tt_025C_1v80", "--out", out.to_str().unwrap()])
        .env("PDK_ROOT", fake_kit())
        .env("PDK", pdk)
        .output()
        .unwrap();
    (
        o.status.success(),
        String::from_utf8_lossy(&o.stderr).to_string(),
    )
}

#[test]
fn liberty_never_replaces_a_users_file() {
    let f = tmp().join("cli-user.lib");
    std::fs::write(&f, "library (theirs) {\n}\n").unwrap();
    let (ok, err) = liberty("x", &f, "sky130A");
    assert!(!ok);
    assert!(err.contains("is not a file crossfinger wrote"), "{err}");
    assert_eq!(
        std::fs::read_to_string(&f).unwrap(),
        "library (theirs) {\n}\n"
    );
}

#[test]
fn liberty_without_the_kit_is_one_line_naming_it() {
    let out = tmp().join("cli-nokit.lib");
    let (ok, err) = liberty("x", &out, "nokit");
    assert!(!ok);
    assert_eq!(err.lines().count(), 1, "{err}");
    let missing = fake_kit().join("nokit");
    assert!(err.contains(missing.to_str().unwrap()), "{err}");
    assert!(!out.exists());
}

// ---------------------------------------------------------------- the cut model library

/// `crossfinger models` on the real kit (PDK_ROOT, PDK as the check sets them).
fn models(args: &[&str], pdk: Option<&str>) -> (bool, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_crossfinger"));
    c.arg("models").args(args);
    if let Some(p) = pdk {
        c.env("PDK_ROOT", fake_kit()).env("PDK", p);
    }
    let o = c.output().unwrap();
    (
        o.status.success(),
        String::from_utf8_lossy(&o.stderr).to_string(),
    )
}

#[test]
fn models_cuts_every_corner_to_our_two_devices() {
    let out = tmp().join("cli-models.lib.spice");
    let _ = std::fs::remove_file(&out);
    let (ok, err) = models(&["--out", out.to_str().unwrap()], None);
    assert!(ok, "{err}");
    let text = std::fs::read_to_string(&out).unwrap();
    assert!(
        text.lines()
            .next()
            .unwrap()
            .contains("generated by crossfinger models")
    );
    for c in ["tt", "ss", "ff"] {
        assert!(text.contains(&format!("\n.lib {c}\n")), "no section {c}");
        assert!(
            text.contains(&format!("* .lib {c}: 2 of ")),
            "section {c} keeps other blocks"
        );
    }
    let subckts: Vec<&str> = text
        .lines()
        .filter_map(|l| l.strip_prefix(".subckt"))
        .filter_map(|l| l.split_whitespace().next())
        .collect();
    assert_eq!(subckts.len(), 6, "{subckts:?}");
    for s in subckts {
        assert!(
            ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"].contains(&s),
            "{s} kept"
        );
    }
}

#[test]
fn models_refuses_a_device_we_do_not_draw_and_a_users_file() {
    let out = tmp().join("cli-models-bad.lib.spice");
    let _ = std::fs::remove_file(&out);
    let (ok, err) = models(
        &["--devices", "nfet_03v3_nvt", "--out", out.to_str().unwrap()],
        None,
    );
    assert!(!ok);
    assert!(
        err.contains("`nfet_03v3_nvt` is not a device we draw"),
        "{err}"
    );
    assert!(!out.exists());
    std::fs::write(&out, "* my models\n").unwrap();
    let (ok, err) = models(&["--out", out.to_str().unwrap()], None);
    assert!(!ok);
    assert!(err.contains("is not a file crossfinger wrote"), "{err}");
    assert_eq!(std::fs::read_to_string(&out).unwrap(), "* my models\n");
    let (ok, err) = models(&["--corners", "zz", "--out", out.to_str().unwrap()], None);
    assert!(!ok);
    assert!(err.contains("no section `.lib zz`"), "{err}");
}

#[test]
fn models_without_the_kit_is_one_line_naming_it() {
    let out = tmp().join("cli-models-nokit.lib.spice");
    let (ok, err) = models(&["--out", out.to_str().unwrap()], Some("nokit"));
    assert!(!ok);
    assert_eq!(err.lines().count(), 1, "{err}");
    assert!(
        err.contains(fake_kit().join("nokit").to_str().unwrap()),
        "{err}"
    );
    assert!(!out.exists());
}

#[test]
fn liberty_refuses_an_unknown_accuracy_and_a_missing_model_library() {
    let widths = tmp().join("cli-acc-widths.txt");
    std::fs::write(&widths, "cf__mux2_1 4.14\n").unwrap();
    let out = tmp().join("cli-acc.lib");
    for (opt, val, want) in [
        (
            "--accuracy",
            "fine",
            "unknown accuracy fine (tables, reference)",
        ),
        ("--models", "/no/such/models.spice", "/no/such/models.spice"),
    ] {
        let o = Command::new(env!("CARGO_BIN_EXE_crossfinger"))
            .args(["liberty", "--netlists", "x", "--widths"])
            .arg(&widths)
            .args([
                "--corner",
                "tt_025C_1v80",
                "--out",
                out.to_str().unwrap(),
                opt,
                val,
            ])
            .output()
            .unwrap();
        let err = String::from_utf8_lossy(&o.stderr);
        assert!(!o.status.success());
        assert!(err.contains(want), "{opt} {val}: {err}");
        assert!(!out.exists());
    }
}

// ---------------------------------------------------------------- every I/O error names its path

#[test]
fn a_missing_input_names_its_path() {
    let w = tmp().join("cli-no-such-widths.txt");
    let out = tmp().join("cli-io.lib");
    let (ok, err) = liberty(w.to_str().unwrap(), &out, "sky130A");
    assert!(!ok);
    assert!(err.contains(w.to_str().unwrap()), "{err}");
    let cases = tmp().join("cli-no-such-cases.txt");
    let d = out_dir("io-cases");
    let (ok, err) = run(&[
        "gallery",
        cases.to_str().unwrap(),
        "--out",
        d.to_str().unwrap(),
    ]);
    assert!(!ok);
    assert!(err.contains(cases.to_str().unwrap()), "{err}");
}

#[test]
fn an_unwritable_output_names_its_path() {
    let f = tmp().join("cli-blocker.txt");
    std::fs::write(&f, "mine\n").unwrap();
    let out = f.join("set");
    let (ok, err) = mos_into(&tmp(), out.to_str().unwrap());
    assert!(!ok);
    assert!(err.contains(out.to_str().unwrap()), "{err}");
    assert_eq!(std::fs::read_to_string(&f).unwrap(), "mine\n");
}

// ---------------------------------------------------------------- bad --plan, --only

fn cells(tag: &str, extra: &[&str]) -> (bool, String, PathBuf) {
    let d = out_dir(tag);
    let mut args = vec!["cells"];
    args.extend(extra);
    args.extend(["--out", d.to_str().unwrap()]);
    let (ok, err) = run(&args);
    (ok, err, d)
}

fn plan(tag: &str, p: &str) -> (bool, String, PathBuf) {
    cells(tag, &["--only", "cf__ebufn_1", "--plan", p])
}

#[test]
fn plan_zero_is_refused() {
    assert_fails(
        "plan0",
        plan("plan0", "0"),
        "cf__ebufn_1: plan 0: block 0 is out of range (the cell has blocks 1..=2",
    );
}

#[test]
fn plan_out_of_range_is_refused() {
    assert_fails(
        "plan3",
        plan("plan3", "1,-3"),
        "plan 1,-3: block -3 is out of range",
    );
}

#[test]
fn plan_placing_a_block_twice_is_refused() {
    assert_fails(
        "plandup",
        plan("plandup", "2,-2"),
        "plan 2,-2: block 2 is placed twice",
    );
}

#[test]
fn plan_not_a_number_is_refused() {
    assert_fails(
        "plannan",
        plan("plannan", "1,two"),
        "plan 1,two: `two` is not a block number",
    );
}

#[test]
fn plan_of_the_wrong_count_is_refused() {
    assert_fails(
        "plan1",
        plan("plan1", "1"),
        "plan 1: places 1 blocks, not 2",
    );
}

#[test]
fn plan_without_only_is_refused() {
    assert_fails(
        "planall",
        cells("planall", &["--plan", "1,2"]),
        "--plan needs --only NAME",
    );
}

#[test]
fn an_unknown_only_name_is_named_with_the_known_names() {
    let (ok, err, d) = cells("only", &["--only", "cf__mux2_1,cf__mux2_l"]);
    assert!(err.contains("known: cf__mux2i_1, cf__mux2_1,"), "{err}");
    assert_fails("only", (ok, err, d), "no cell named `cf__mux2_l`");
}

#[test]
fn an_unknown_double_name_is_named() {
    let d = out_dir("donly");
    let (ok, err) = run(&[
        "double",
        "--only",
        "cf__cmpffe_9",
        "--out",
        d.to_str().unwrap(),
    ]);
    assert_fails(
        "donly",
        (ok, err, d),
        "no cell named `cf__cmpffe_9` (known: cf__cmpffe_1, cf__cmbias_1)",
    );
}

// ---------------------------------------------------------------- sizes and counts past their limits

#[test]
fn w_past_its_limit_is_refused() {
    assert_fails(
        "wmax",
        mos("wmax", "nfet_01v8", "1000000", "0.15", "1"),
        "max.w: W 1000000.0 um > 100.0 um",
    );
}

#[test]
fn l_past_its_limit_is_refused() {
    assert_fails(
        "lmax",
        mos("lmax", "pfet_01v8_hvt", "0.42", "150", "1"),
        "max.l: L 150.0 um > 100.0 um",
    );
}

#[test]
fn nf_past_its_limit_is_refused() {
    assert_fails(
        "nfmax",
        mos("nfmax", "nfet_01v8", "0.42", "0.15", "33"),
        "max.nf: nf 33 > 32",
    );
}

#[test]
fn a_length_too_long_to_hold_is_refused() {
    assert_fails(
        "lenmax",
        mos("lenmax", "nfet_01v8", "99999999999999999999", "0.15", "1"),
        "max.len: W 99999999999999999999 um > 9999999.999 um",
    );
}

/// A gallery file of `text` into a fresh folder.
fn gallery(tag: &str, text: &str) -> (bool, String, PathBuf) {
    let d = out_dir(tag);
    let cases = tmp().join(format!("cli-{tag}.txt"));
    std::fs::write(&cases, text).unwrap();
    let (ok, err) = run(&[
        "gallery",
        cases.to_str().unwrap(),
        "--out",
        d.to_str().unwrap(),
    ]);
    (ok, err, d)
}

#[test]
fn gallery_cells_past_their_limit_are_refused() {
    // 2 x 25 x 25 = 1250 cells, refused before any is drawn
    let w: Vec<String> = (0..25)
        .map(|i| format!("{}", 0.42 + 0.01 * i as f64))
        .collect();
    let l: Vec<String> = (0..25)
        .map(|i| format!("{}", 0.15 + 0.01 * i as f64))
        .collect();
    let text = format!(
        "mos device=nfet_01v8,pfet_01v8_hvt w={} l={} nf=1 variant=alone\n",
        w.join(","),
        l.join(",")
    );
    assert_fails(
        "cellsmax",
        gallery("cellsmax", &text),
        "max.cells: cells described 1250 > 1000",
    );
}

#[test]
fn via_cuts_past_their_limit_are_refused() {
    assert_fails(
        "viamax",
        gallery("viamax", "via cols=1 rows=17\n"),
        "rows 17 > 16",
    );
}

#[test]
fn a_tap_past_its_limit_is_refused() {
    assert_fails(
        "tapmax",
        gallery("tapmax", "tap kind=ptap len=5000\n"),
        "max.tap: `tap kind=ptap len=5000`: len 5000.0 um > 1000.0 um",
    );
}

/// A cell spec of `text` built into a fresh folder.
fn spec(tag: &str, text: &str) -> (bool, String, PathBuf) {
    let d = out_dir(tag);
    let path = tmp().join(format!("cli-{tag}.cell"));
    std::fs::write(&path, text).unwrap();
    let (ok, err) = run(&["cell", path.to_str().unwrap(), "--out", d.to_str().unwrap()]);
    (ok, err, d)
}

#[test]
fn a_spec_gap_past_its_limit_is_refused() {
    assert_fails(
        "gapmax",
        spec(
            "gapmax",
            "name cf__t\nn VGND [A] Y | VGND [B] Z\np VPWR [A] Y | VPWR [B] Z\ngap 1000000\npins A:in B:in Y:out Z:out\n",
        ),
        "max.gap: gap 1000000.0 um > 10.0 um",
    );
}

#[test]
fn a_cell_past_the_width_limit_is_refused() {
    let strips: Vec<String> = (0..12).map(|i| format!("VGND [A{i}] Y{i}")).collect();
    let pstrips: Vec<String> = (0..12).map(|i| format!("VPWR [A{i}] Y{i}")).collect();
    let pins: Vec<String> = (0..12).map(|i| format!("A{i}:in Y{i}:out")).collect();
    let text = format!(
        "name cf__wide\nn {}\np {}\ngap 10\npins {}\n",
        strips.join(" | "),
        pstrips.join(" | "),
        pins.join(" ")
    );
    assert_fails(
        "sitesmax",
        spec("sitesmax", &text),
        "max.sites: cf__wide: width in sites",
    );
}

#[test]
fn a_search_gap_past_its_limit_is_refused() {
    let (ok, _, err) = run_in(&tmp(), &["search", "--only", "cf__ebufn_1", "--gap", "50"]);
    assert!(!ok);
    assert!(err.contains("max.gap: --gap 50.0 um > 10.0 um"), "{err}");
}

// ---------------------------------------------------------------- --help, unknown words

const SUBCOMMANDS: [&str; 11] = [
    "gallery", "mos", "cells", "cell", "double", "search", "damage", "liberty", "models", "rules",
    "help",
];

#[test]
fn help_lists_every_subcommand() {
    for h in [&["--help"][..], &["-h"], &["help"], &["cells", "--help"]] {
        let (ok, out, err) = run_in(&tmp(), h);
        assert!(ok, "{h:?}: {err}");
        for c in SUBCOMMANDS {
            assert!(
                out.lines()
                    .any(|l| l.trim_start().starts_with(&format!("{c} ")) || l.trim() == c),
                "{h:?}: `{c}` not listed:\n{out}"
            );
        }
        assert!(
            out.contains(".crossfinger-out"),
            "{h:?}: marker not explained"
        );
    }
}

#[test]
fn an_unknown_subcommand_prints_the_usage() {
    let (ok, out, err) = run_in(&tmp(), &["frobnicate"]);
    assert!(!ok);
    assert!(out.is_empty());
    assert!(err.contains("unknown subcommand `frobnicate`"), "{err}");
    for c in SUBCOMMANDS {
        assert!(
            err.contains(&format!("  {c}")),
            "`{c}` not in the usage:\n{err}"
        );
    }
    let (ok, _, err) = run_in(&tmp(), &[]);
    assert!(!ok);
    assert!(
        err.contains("no subcommand") && err.contains("usage:"),
        "{err}"
    );
}

#[test]
fn an_unknown_option_is_named() {
    let d = out_dir("opt");
    let mut args = GOOD_MOS.to_vec();
    args.extend(["--out", d.to_str().unwrap(), "--colour", "red"]);
    let (ok, err) = run(&args);
    assert_fails(
        "opt",
        (ok, err, d),
        "mos: unknown option --colour (known: --device",
    );
}

#[test]
fn an_option_given_twice_is_refused() {
    let d = out_dir("twice");
    let mut args = GOOD_MOS.to_vec();
    args.extend(["--out", d.to_str().unwrap(), "--nf", "2"]);
    let (ok, err) = run(&args);
    assert_fails("twice", (ok, err, d), "mos: --nf given twice");
}

#[test]
fn a_stray_word_is_refused() {
    let d = out_dir("stray");
    let (ok, err) = run(&["cells", "extra", "--out", d.to_str().unwrap()]);
    assert_fails("stray", (ok, err, d), "cells: unexpected word `extra`");
}

#[test]
fn a_space_cut_past_the_rule_is_refused() {
    let from = out_dir("dmgfrom");
    let (ok, err) = mos_into(&tmp(), from.to_str().unwrap());
    assert!(ok, "{err}");
    let d = out_dir("dmgspace");
    let (ok, err) = run(&[
        "damage",
        "space:li1:500",
        "--from",
        from.to_str().unwrap(),
        "--cell",
        "nfet_01v8_w0p42_l0p15_nf1_alone",
        "--out",
        d.to_str().unwrap(),
    ]);
    assert_fails(
        "dmgspace",
        (ok, err, d),
        "space:500: NM must be 0..169 nm: the cut leaves a gap of li.3 0.17 um - NM",
    );
}
