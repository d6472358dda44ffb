//! The transmission-gate mux family and the tri-state cells: MUX2, MUX2I (drives 1, 2, 4),
//! MUX4 (1, 2), EINVP, EINVN, EBUFN. Pins follow `sky130_fd_sc_hd`.
//!
//! Each cell is a set of blocks (one diffusion strip in each row); its plan is the order and
//! orientation of the blocks, found with `crossfinger search` and written down here so that
//! builds do not search. See `cells/mux/DESIGN.md` for the plans tried and why.

use super::{Block, Family};
use crate::charz::Logic;

fn logic(out: &str, function: &str, three_state: Option<&str>) -> Vec<Logic> {
    vec![Logic {
        out: out.into(),
        function: function.into(),
        three_state: three_state.map(|s| s.into()),
    }]
}
use crate::compose::Dir;
use crate::geom::Nm;

fn b(n: &str, p: &str) -> Block {
    Block {
        n: n.to_string(),
        p: p.to_string(),
    }
}

/// `k` fingers of an inverter from `g` to `out` on `rail`: "rail [g] out [g] rail ...".
fn fingers(rail: &str, g: &str, out: &str, k: usize) -> String {
    let mut s = String::from(rail);
    for i in 0..k {
        s.push_str(&format!(" [{g}] {}", if i % 2 == 0 { out } else { rail }));
    }
    s
}

/// An inverter block `g -> out` with `k` fingers.
fn inv(g: &str, out: &str, k: usize) -> Block {
    b(&fingers("VGND", g, out, k), &fingers("VPWR", g, out, k))
}

/// A select inverter `s` -> `sb` and the buffer `m` -> `mb` -> X (`k` output fingers) in one
/// strip, every rail shared by two devices: "SB [S] VGND [MB] X [MB] VGND [M] MB" for even
/// `k`; drive 1 gives M -> MB the two fingers: "SB [S] VGND [M] MB [M] VGND [MB] X".
fn sel_buf(s: &str, sb: &str, m: &str, mb: &str, k: usize) -> Block {
    let row = |rail: &str| {
        if k == 1 {
            format!("{sb} [{s}] {} [{mb}] X", fingers(rail, m, mb, 2))
        } else {
            format!("{sb} [{s}] {} [{m}] {mb}", fingers(rail, mb, "X", k))
        }
    };
    b(&row("VGND"), &row("VPWR"))
}

/// Two transmission gates A0/A1 -> M selected by `sel`. The P row is mirrored so that every
/// gate column is shared (one contact each); the data inputs then cross, and the output M sits
/// in a wide region whose li1 joins both rows between the gate pads.
fn tg2(sel: &str, selb: &str, a0: &str, a1: &str, m: &str) -> Block {
    b(
        &format!("{a0} [{selb}] {m}+ [{sel}] {a1}"),
        &format!("{a1} [{selb}] {m}+ [{sel}] {a0}"),
    )
}

fn fam(name: &str, blocks: Vec<Block>, plan: &[i32], ins: &[&str], outs: &[&str]) -> Family {
    let mut pins: Vec<(String, Dir)> = ins.iter().map(|s| (s.to_string(), Dir::Input)).collect();
    // The tri-state cells' output is Z.
    pins.extend(outs.iter().map(|s| {
        (
            s.to_string(),
            if *s == "Z" {
                Dir::Tristate
            } else {
                Dir::Output
            },
        )
    }));
    Family {
        name: name.into(),
        blocks,
        plan: plan.to_vec(),
        wn: Nm(420),
        wp: Nm(420),
        l: Nm(150),
        gap: Nm(0),
        room: vec![],
        pins,
        access: vec![],
        logic: vec![],
    }
}

/// Cells whose plan does not route yet: kept out of the library until one does (the
/// `search` command tries them). See cells/mux/DESIGN.md.
pub const PENDING: &[&str] = &[];

pub fn cells() -> Vec<Family> {
    let mut v = Vec::new();
    for k in [1, 2, 4] {
        // MUX2I: Y = !(S ? A1 : A0). The select inverter and the output fingers share the
        // rail in one strip.
        let inv_out = b(
            &format!("SB [S] {}", fingers("VGND", "M", "Y", k)),
            &format!("SB [S] {}", fingers("VPWR", "M", "Y", k)),
        );
        // Plans and pin access choices found with `crossfinger search` and CF_ACCESS (see
        // cells/mux/DESIGN.md, "Pin access").
        let plan: &[i32] = if k == 1 { &[1, 2] } else { &[-1, -2] };
        let access = if k == 1 {
            vec![("A1".to_string(), 1), ("Y".to_string(), 1)]
        } else {
            vec![]
        };
        v.push(Family {
            logic: logic("Y", "!((A0&!S) | (A1&S))", None),
            access,
            ..fam(
                &format!("cf__mux2i_{k}"),
                vec![inv_out, tg2("S", "SB", "A0", "A1", "M")],
                plan,
                &["A0", "A1", "S"],
                &["Y"],
            )
        });
        // MUX2: X = S ? A1 : A0, buffered by two inverters. The select inverter and the
        // buffer share the rails in one strip (see `sel_buf`). Plans and access choices from
        // `crossfinger search` and CF_ACCESS (cells/mux/DESIGN.md, "MUX2 in one strip").
        let access: &[(&str, usize)] = match k {
            1 => &[("A0", 1), ("S", 1)],
            2 => &[("S", 1), ("X", 1)],
            _ => &[("A0", 1)],
        };
        let access = access.iter().map(|(p, i)| (p.to_string(), *i)).collect();
        v.push(Family {
            logic: logic("X", "(A0&!S) | (A1&S)", None),
            access,
            ..fam(
                &format!("cf__mux2_{k}"),
                vec![
                    sel_buf("S", "SB", "M", "MB", k),
                    tg2("S", "SB", "A0", "A1", "M"),
                ],
                &[-1, 2],
                &["A0", "A1", "S"],
                &["X"],
            )
        });
    }
    for k in [1, 2] {
        // The S0 inverter between the two first-level pairs; the S1 inverter shares the
        // buffer's strip (`sel_buf`) beside the second-level pair; an li1 channel before
        // strip 2 (plan order). Found with `crossfinger search --room` (see
        // cells/mux/DESIGN.md, "MUX4").
        v.push(Family {
            room: vec![(2, Nm(400))],
            logic: logic(
                "X",
                "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)",
                None,
            ),
            ..fam(
                &format!("cf__mux4_{k}"),
                vec![
                    inv("S0", "S0B", 1),
                    tg2("S0", "S0B", "A0", "A1", "M0"),
                    tg2("S0", "S0B", "A2", "A3", "M1"),
                    tg2("S1", "S1B", "M0", "M1", "M"),
                    sel_buf("S1", "S1B", "M", "MB", k),
                ],
                &[-5, 4, -2, -1, -3],
                &["A0", "A1", "A2", "A3", "S0", "S1"],
                &["X"],
            )
        });
    }
    // The tri-states: P devices 0.65 um where the cell still routes at its width (0.42 um
    // series hvt P stacks gave a rise 3x the kit's), and the data device next to Z in every
    // stack, the enable device on the rail side. Measured in cells/mux/DESIGN.md,
    // "Tri-state cells".
    const TRI_WP: Nm = Nm(650);
    // EINVP: Z = TE ? !A : Z. The TE inverter shares the rail with the stack's enable device.
    v.push(Family {
        wp: TRI_WP,
        logic: logic("Z", "!A", Some("!TE")),
        ..fam(
            "cf__einvp_1",
            vec![b(
                "TEB [TE] VGND [TE] ~ [A] Z",
                "TEB [TE] VPWR [TEB] ~ [A] Z",
            )],
            &[1],
            &["A", "TE"],
            &["Z"],
        )
    });
    // EINVN: Z = TE_B ? Z : !A.
    v.push(Family {
        wp: TRI_WP,
        logic: logic("Z", "!A", Some("TE_B")),
        ..fam(
            "cf__einvn_1",
            vec![b(
                "TE [TE_B] VGND [TE] ~ [A] Z",
                "TE [TE_B] VPWR [TE_B] ~ [A] Z",
            )],
            &[1],
            &["A", "TE_B"],
            &["Z"],
        )
    });
    // EBUFN: Z = TE_B ? Z : A: A inverted to AB, then a tri-state inverter. Drawn mirrored
    // (`[-2, -1]`): as `[1, 2]` the router's TE_B met1 left a block router no access point on
    // A (DRT-0073; cells/mux/DESIGN.md, "Pin access").
    v.push(Family {
        wp: TRI_WP,
        logic: logic("Z", "A", Some("TE_B")),
        ..fam(
            "cf__ebufn_1",
            vec![
                b("TE [TE_B] VGND [A] AB", "TE [TE_B] VPWR [A] AB"),
                b("VGND [TE] ~ [AB] Z", "VPWR [TE_B] ~ [AB] Z"),
            ],
            &[-2, -1],
            &["A", "TE_B"],
            &["Z"],
        )
    });
    // Drives 2 and 4 of the tri-states: k stacks on the rail, the rail shared between pairs.
    for k in [2, 4] {
        // Drive 4 at 0.65 um does not route at its width: a Wp that does (0.58 and 0.55 um).
        let (wp_p, wp_n) = if k == 2 {
            (TRI_WP, TRI_WP)
        } else {
            (Nm(580), Nm(550))
        };
        let stacks = |rail: &str, en: &str, input: &str| {
            vec![format!("[{en}] ~ [{input}] Z [{input}] ~ [{en}] {rail}"); k / 2].join(" ")
        };
        v.push(Family {
            wp: wp_p,
            logic: logic("Z", "!A", Some("!TE")),
            ..fam(
                &format!("cf__einvp_{k}"),
                vec![b(
                    &format!("TEB [TE] VGND {}", stacks("VGND", "TE", "A")),
                    &format!("TEB [TE] VPWR {}", stacks("VPWR", "TEB", "A")),
                )],
                &[1],
                &["A", "TE"],
                &["Z"],
            )
        });
        v.push(Family {
            wp: wp_n,
            logic: logic("Z", "!A", Some("TE_B")),
            ..fam(
                &format!("cf__einvn_{k}"),
                vec![b(
                    &format!("VGND {} [TE_B] TE", stacks("VGND", "TE", "A")),
                    &format!("VPWR {} [TE_B] TE", stacks("VPWR", "TE_B", "A")),
                )],
                &[1],
                &["A", "TE_B"],
                &["Z"],
            )
        });
        // EBUFN: drive 2 mirrored as drive 1; drive 4 with Wp 0.55 um: at 0.58-0.65 no plan
        // that routes leaves A an access point (DRT-0073), at 0.56-0.57 none routes.
        v.push(Family {
            wp: if k == 2 { TRI_WP } else { Nm(550) },
            // Found with CF_ACCESS: drive 4 routes with TE_B on its second shape.
            access: if k == 4 {
                vec![("TE_B".to_string(), 1)]
            } else {
                vec![]
            },
            logic: logic("Z", "A", Some("TE_B")),
            ..fam(
                &format!("cf__ebufn_{k}"),
                vec![
                    b("TE [TE_B] VGND [A] AB", "TE [TE_B] VPWR [A] AB"),
                    b(
                        &format!("VGND {}", stacks("VGND", "TE", "AB")),
                        &format!("VPWR {}", stacks("VPWR", "TE_B", "AB")),
                    ),
                ],
                if k == 2 { &[-2, -1] } else { &[1, 2] },
                &["A", "TE_B"],
                &["Z"],
            )
        });
    }
    v
}
