//! The PCell gallery: test cases read from a text file (`tests/cases/gallery.txt`), each
//! expanded over its parameter lists into cells that the sign-off checks run on.
//!
//! ```text
//! mos  device=nfet_01v8,pfet_01v8_hvt w=0.42,1.0 l=0.15 nf=1,2 variant=alone,ring,pair
//! tap  kind=ptap,ntap len=0.41,2.0
//! via  cols=1,2 rows=1,2
//! ```

use crate::error::{Error, MaxCount, MaxLen, Result};
use crate::geom::{Nm, Rect, Transform};
use crate::netlist::Net;
use crate::pcell::{
    Cell, DiffStrip, Finger, GateSide, GuardRing, Mos, Tap, TapKind, ViaStack,
    tap_keepout as keepout,
};
use crate::tech::{GRID, MosKind};
use std::collections::BTreeMap;

/// Largest W (per finger) of a gallery device: the kit's nfet_01v8 and pfet_01v8_hvt models
/// are binned up to W 100 um (`wmax` 1e-4); past it no model applies.
pub const MAX_W: MaxLen = MaxLen {
    id: "max.w",
    max: Nm(100_000),
    why: "the kit's nfet_01v8/pfet_01v8_hvt models are binned up to W 100 um",
};
/// Largest L of a gallery device: the same models' `lmax`, 100 um.
pub const MAX_L: MaxLen = MaxLen {
    id: "max.l",
    max: Nm(100_000),
    why: "the kit's nfet_01v8/pfet_01v8_hvt models are binned up to L 100 um",
};
/// Most fingers of a gallery device (a pair has twice as many): four times the gallery's
/// largest (8), so that a typo cannot draw without bound.
pub const MAX_NF: MaxCount = MaxCount {
    id: "max.nf",
    max: 32,
    why: "four times the gallery's largest device (nf 8)",
};
/// Longest tap of a `tap` line: 1 mm is past any tap of a cell, and bounds the drawing.
pub const MAX_TAP_LEN: MaxLen = MaxLen {
    id: "max.tap",
    max: Nm(1_000_000),
    why: "past any tap of a cell",
};
/// Most via cuts a side of a via stack: a 16x16 stack is past any via a cell of ours uses.
pub const MAX_VIA_CUTS: MaxCount = MaxCount {
    id: "max.via",
    max: 16,
    why: "past any via stack a cell of ours uses",
};
/// Largest coordinate of an explicit ring's inside (`inner=`), either sign: 1 mm is past any
/// ring around a gallery device, and bounds the drawing.
pub const MAX_RING: MaxLen = MaxLen {
    id: "max.ring",
    max: Nm(1_000_000),
    why: "past any ring around a gallery device",
};
/// Most cells a gallery file may describe: four times the committed gallery (250); the set is
/// one GDS array that both DRC decks run on.
pub const MAX_CELLS: MaxCount = MaxCount {
    id: "max.cells",
    max: 1000,
    why: "four times the committed gallery; the set is one array for DRC",
};

/// Any length read from the user: at most 7 digits before the point, refused before
/// `Nm::parse_um` (which reads an over-long whole part as 0).
pub const MAX_ANY_LEN: MaxLen = MaxLen {
    id: "max.len",
    max: Nm(9_999_999_999),
    why: "no length of a cell comes near it",
};

/// `s` has at most 7 digits before the point, else `MAX_ANY_LEN`'s error naming `what`.
pub fn short_enough(what: &str, s: &str) -> Result<()> {
    let whole = s
        .trim()
        .trim_start_matches('-')
        .split('.')
        .next()
        .unwrap_or("");
    if whole.len() > 7 {
        return Err(MAX_ANY_LEN.refuse(what, s));
    }
    Ok(())
}

/// W, L and nf of one device within the limits above.
fn check_mos(w: Nm, l: Nm, nf: usize) -> Result<()> {
    MAX_W.check("W", w)?;
    MAX_L.check("L", l)?;
    MAX_NF.check("nf", nf)
}

/// How a device is shown in the gallery.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variant {
    /// The device with its body tap beside it.
    Alone,
    /// The device inside a guard ring.
    Ring,
    /// Two devices sharing one diffusion region, with a body tap.
    Pair,
}

impl Variant {
    fn parse(s: &str) -> Option<Variant> {
        match s {
            "alone" => Some(Variant::Alone),
            "ring" => Some(Variant::Ring),
            "pair" => Some(Variant::Pair),
            _ => None,
        }
    }
    fn name(self) -> &'static str {
        match self {
            Variant::Alone => "alone",
            Variant::Ring => "ring",
            Variant::Pair => "pair",
        }
    }
}

/// `0.42` -> `0p42` for cell names.
fn um_tag(v: Nm) -> String {
    v.to_string().replace('.', "p").replace('-', "m")
}

fn tap_kind(k: MosKind) -> TapKind {
    if k.is_p() { TapKind::N } else { TapKind::P }
}

fn net(s: &str) -> Net {
    Net::new(s)
}

/// Put a body tap under `content`, as long as its diffusion and at the clearance its rules
/// need.
fn with_body_tap(name: &str, content: Cell, kind: TapKind, body: &Net) -> Result<Cell> {
    let diff = content
        .layout
        .bbox_of(crate::tech::Layer::Diff)
        .unwrap_or(content.bbox());
    let len = diff.width().max(TapKind::min_len()).ceil_to(GRID);
    let tap = Tap {
        kind,
        len,
        net: body.clone(),
    }
    .draw("tap")?;
    let top = Nm(keepout(&content.layout, kind.implant())
        .y0
        .0
        .div_euclid(GRID.0)
        * GRID.0);
    let mut cell = Cell::new(name);
    cell.place(&content, Transform::default());
    cell.place(&tap, Transform::translate(diff.x0, top - TapKind::height()));
    if kind == TapKind::N {
        cell.layout.merge_to_bbox(crate::tech::Layer::Nwell);
    }
    Ok(cell)
}

/// One gallery device cell.
pub fn mos_cell(kind: MosKind, w: Nm, l: Nm, nf: usize, variant: Variant) -> Result<Cell> {
    let name = format!(
        "{}_w{}_l{}_nf{}_{}",
        kind.short(),
        um_tag(w),
        um_tag(l),
        nf,
        variant.name()
    );
    check_mos(w, l, nf)?;
    let b = net("B");
    let mos = Mos {
        kind,
        w,
        l,
        nf,
        d: net("D"),
        g: net("G"),
        s: net("S"),
        b: b.clone(),
    };
    if nf == 0 {
        return Err(Error::BadInput(format!("{name}: nf must be at least 1")));
    }
    match variant {
        Variant::Alone => with_body_tap(&name, mos.draw("dev")?, tap_kind(kind), &b),
        Variant::Ring => {
            let dev = mos.draw("dev")?;
            GuardRing::around(&dev.layout, tap_kind(kind), &b).enclose(&name, &dev)
        }
        Variant::Pair => {
            // Device A ends on the shared net S, device B starts on it.
            let a: Vec<Net> = (0..=nf)
                .map(|i| {
                    if (nf - i).is_multiple_of(2) {
                        net("S")
                    } else {
                        net("DA")
                    }
                })
                .collect();
            let bsd: Vec<Net> = (0..=nf)
                .map(|i| if i % 2 == 0 { net("S") } else { net("DB") })
                .collect();
            let mut sd = a;
            sd.extend(bsd.into_iter().skip(1));
            let mut fingers = vec![Finger { gate: net("GA"), l }; nf];
            fingers.extend(vec![Finger { gate: net("GB"), l }; nf]);
            let strip = DiffStrip {
                kind,
                w,
                fingers,
                sd,
                bulk: b.clone(),
                gate_side: GateSide::Top,
            };
            with_body_tap(&name, strip.draw("dev")?, tap_kind(kind), &b)
        }
    }
}

/// Parse `key=a,b,c` words after the item keyword.
fn parse_params(line: &str, words: &[&str]) -> Result<BTreeMap<String, Vec<String>>> {
    let mut m = BTreeMap::new();
    for w in words {
        let (k, v) = w
            .split_once('=')
            .ok_or_else(|| Error::BadInput(format!("`{line}`: expected key=value, got `{w}`")))?;
        m.insert(k.to_string(), v.split(',').map(|s| s.to_string()).collect());
    }
    Ok(m)
}

fn get<'a>(line: &str, m: &'a BTreeMap<String, Vec<String>>, k: &str) -> Result<&'a Vec<String>> {
    m.get(k)
        .ok_or_else(|| Error::BadInput(format!("`{line}`: missing {k}=")))
}

fn um(line: &str, k: &str, s: &str) -> Result<Nm> {
    short_enough(&format!("`{line}`: {k}"), s)?;
    Nm::parse_um(s)
        .ok_or_else(|| Error::BadInput(format!("`{line}`: {k}={s} is not a length in um")))
}

/// One more cell of a gallery file, within `MAX_CELLS`.
fn push(cells: &mut Vec<Cell>, c: Cell) -> Result<()> {
    MAX_CELLS.check("cells described", cells.len() + 1)?;
    cells.push(c);
    Ok(())
}

fn int(line: &str, k: &str, s: &str) -> Result<i64> {
    s.parse()
        .map_err(|_| Error::BadInput(format!("`{line}`: {k}={s} is not a whole number")))
}

/// Every cell a gallery file describes. Fails on the first bad line, naming it.
pub fn parse(text: &str) -> Result<Vec<Cell>> {
    let mut cells = Vec::new();
    for raw in text.lines() {
        let line = raw.split('#').next().unwrap().trim();
        if line.is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let m = parse_params(line, &words[1..])?;
        // Every list multiplies the cells a line describes (a ring's inner= is one corner pair).
        let n = m
            .iter()
            .filter(|(k, _)| k.as_str() != "inner")
            .fold(1usize, |n, (_, v)| n.saturating_mul(v.len()));
        MAX_CELLS.check("cells described", cells.len().saturating_add(n))?;
        match words[0] {
            "mos" => {
                for d in get(line, &m, "device")? {
                    let kind = MosKind::parse(d).ok_or_else(|| {
                        Error::BadInput(format!(
                            "`{line}`: unknown device `{d}` (known: nfet_01v8, pfet_01v8_hvt)"
                        ))
                    })?;
                    for w in get(line, &m, "w")? {
                        for l in get(line, &m, "l")? {
                            for nf in get(line, &m, "nf")? {
                                for v in get(line, &m, "variant")? {
                                    let var = Variant::parse(v).ok_or_else(|| {
                                        Error::BadInput(format!("`{line}`: unknown variant `{v}`"))
                                    })?;
                                    let nf = int(line, "nf", nf)?;
                                    if nf < 1 {
                                        return Err(Error::BadInput(format!(
                                            "`{line}`: nf={nf} must be at least 1"
                                        )));
                                    }
                                    let c = mos_cell(
                                        kind,
                                        um(line, "w", w)?,
                                        um(line, "l", l)?,
                                        nf as usize,
                                        var,
                                    )?;
                                    push(&mut cells, c)?;
                                }
                            }
                        }
                    }
                }
            }
            "tap" => {
                for k in get(line, &m, "kind")? {
                    let kind = match k.as_str() {
                        "ptap" => TapKind::P,
                        "ntap" => TapKind::N,
                        _ => {
                            return Err(Error::BadInput(format!(
                                "`{line}`: unknown tap kind `{k}`"
                            )));
                        }
                    };
                    for len in get(line, &m, "len")? {
                        let len = um(line, "len", len)?;
                        MAX_TAP_LEN.check(&format!("`{line}`: len"), len)?;
                        let name = format!("{}_len{}", kind.name(), um_tag(len));
                        let tap = Tap {
                            kind,
                            len,
                            net: net("B"),
                        };
                        push(&mut cells, tap.draw(&name)?)?;
                    }
                }
            }
            "via" => {
                for c in get(line, &m, "cols")? {
                    for r in get(line, &m, "rows")? {
                        let (cols, rows) = (int(line, "cols", c)?, int(line, "rows", r)?);
                        for (k, v) in [("cols", cols), ("rows", rows)] {
                            MAX_VIA_CUTS.check(&format!("`{line}`: {k}"), v.max(0) as usize)?;
                        }
                        let name = format!("via_li1_met2_{cols}x{rows}");
                        let via = ViaStack {
                            cols,
                            rows,
                            net: net("A"),
                        };
                        push(&mut cells, via.draw(&name)?)?;
                    }
                }
            }
            "ring" => {
                // An explicit ring around one device: `ring device=... w= l= nf= inner=x0,y0,x1,y1`.
                let d = &get(line, &m, "device")?[0];
                let kind = MosKind::parse(d)
                    .ok_or_else(|| Error::BadInput(format!("`{line}`: unknown device `{d}`")))?;
                let (w, l) = (
                    um(line, "w", &get(line, &m, "w")?[0])?,
                    um(line, "l", &get(line, &m, "l")?[0])?,
                );
                let nf = int(line, "nf", &get(line, &m, "nf")?[0])?;
                if nf < 1 {
                    return Err(Error::BadInput(format!(
                        "`{line}`: nf={nf} must be at least 1"
                    )));
                }
                let nf = nf as usize;
                check_mos(w, l, nf)?;
                let inner: Vec<Nm> = get(line, &m, "inner")?
                    .iter()
                    .map(|s| um(line, "inner", s))
                    .collect::<Result<_>>()?;
                for v in &inner {
                    MAX_RING.check(&format!("`{line}`: inner"), Nm(v.0.abs()))?;
                }
                if inner.len() != 4 {
                    return Err(Error::BadInput(format!(
                        "`{line}`: inner= needs x0,y0,x1,y1"
                    )));
                }
                let b = net("B");
                let dev = Mos {
                    kind,
                    w,
                    l,
                    nf,
                    d: net("D"),
                    g: net("G"),
                    s: net("S"),
                    b: b.clone(),
                }
                .draw("dev")?;
                let ring = GuardRing {
                    kind: tap_kind(kind),
                    inner: Rect::new(inner[0], inner[1], inner[2], inner[3]),
                    net: b,
                };
                let name = format!(
                    "{}_w{}_l{}_nf{}_ringfixed",
                    kind.short(),
                    um_tag(w),
                    um_tag(l),
                    nf
                );
                push(&mut cells, ring.enclose(&name, &dev)?)?;
            }
            other => {
                return Err(Error::BadInput(format!(
                    "`{line}`: unknown item `{other}` (mos, tap, via, ring)"
                )));
            }
        }
    }
    let mut names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
    names.sort();
    if let Some(w) = names.windows(2).find(|w| w[0] == w[1]) {
        return Err(Error::BadInput(format!("cell {} is described twice", w[0])));
    }
    Ok(cells)
}
