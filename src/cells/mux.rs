//! The transmission-gate mux family and the tri-state cells: MUX2, MUX2I (drives 1, 2, 4),
//! MUX4 (1, 2), EINVP, EINVN, EBUFN. Pins follow `sky130_fd_sc_hd`.

use crate::compose::{CellSpec, Dir};
use crate::geom::Nm;

fn spec(name: &str, n: &str, p: &str, ins: &[&str], outs: &[&str]) -> CellSpec {
    let mut pins: Vec<(String, Dir)> = ins.iter().map(|s| (s.to_string(), Dir::Input)).collect();
    pins.extend(outs.iter().map(|s| (s.to_string(), Dir::Output)));
    CellSpec { name: name.into(), n_row: n.into(), p_row: p.into(), wn: Nm(420), wp: Nm(420), l: Nm(150), pins }
}

/// `k` fingers of an inverter from `g` to `out` sharing `rail`: "rail [g] out [g] rail ...".
fn fingers(rail: &str, g: &str, out: &str, k: usize) -> String {
    let mut s = String::from(rail);
    for i in 0..k {
        s.push_str(&format!(" [{g}] {}", if i % 2 == 0 { out } else { rail }));
    }
    s
}

/// The select inverter S -> SB, then transmission gates A0/A1 -> M.
fn tg2(sel: &str, selb: &str, a0: &str, a1: &str, m: &str) -> (String, String) {
    (format!("{a0} [{selb}] {m} [{sel}] {a1}"), format!("{a1} [{selb}] {m} [{sel}] {a0}"))
}

pub fn specs() -> Vec<CellSpec> {
    let mut v = Vec::new();
    let (tn, tp) = tg2("S", "SB", "A0", "A1", "M");
    for k in [1, 2, 4] {
        // MUX2I: Y = !(S ? A1 : A0): S inverter and the output inverter share the rail.
        v.push(spec(
            &format!("cf__mux2i_{k}"),
            &format!("SB [S] {} | {tn}", fingers("VGND", "M", "Y", k)),
            &format!("SB [S] {} | {tp}", fingers("VPWR", "M", "Y", k)),
            &["A0", "A1", "S"],
            &["Y"],
        ));
        // MUX2: X = S ? A1 : A0, buffered by two inverters.
        v.push(spec(
            &format!("cf__mux2_{k}"),
            &format!("SB [S] VGND [M] MB | {tn} | {}", fingers("X", "MB", "VGND", k)),
            &format!("SB [S] VPWR [M] MB | {tp} | {}", fingers("X", "MB", "VPWR", k)),
            &["A0", "A1", "S"],
            &["X"],
        ));
    }
    for k in [1, 2] {
        let (an, ap) = tg2("S0", "S0B", "A0", "A1", "M0");
        let (bn, bp) = tg2("S0", "S0B", "A2", "A3", "M1");
        let (cn, cp) = tg2("S1", "S1B", "M0", "M1", "M");
        v.push(spec(
            &format!("cf__mux4_{k}"),
            &format!("S0B [S0] VGND [S1] S1B | {an} | {bn} | {cn} | MB [M] {}", fingers("VGND", "MB", "X", k)),
            &format!("S0B [S0] VPWR [S1] S1B | {ap} | {bp} | {cp} | MB [M] {}", fingers("VPWR", "MB", "X", k)),
            &["A0", "A1", "A2", "A3", "S0", "S1"],
            &["X"],
        ));
    }
    // EINVP: Z = TE ? !A : Z. TE inverter shares the rail with the A device of the stack.
    v.push(spec("cf__einvp_1", "TEB [TE] VGND [A] ~ [TE] Z", "TEB [TE] VPWR [A] ~ [TEB] Z", &["A", "TE"], &["Z"]));
    // EINVN: Z = TE_B ? Z : !A.
    v.push(spec("cf__einvn_1", "TE [TE_B] VGND [A] ~ [TE] Z", "TE [TE_B] VPWR [A] ~ [TE_B] Z", &["A", "TE_B"], &["Z"]));
    // EBUFN: Z = TE_B ? Z : A: A inverted to AB, then a tri-state inverter.
    v.push(spec(
        "cf__ebufn_1",
        "TE [TE_B] VGND [A] AB | VGND [AB] ~ [TE] Z",
        "TE [TE_B] VPWR [A] AB | VPWR [AB] ~ [TE_B] Z",
        &["A", "TE_B"],
        &["Z"],
    ));
    v
}
