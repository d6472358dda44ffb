//! The symbolic composer: a cell is written as its N and P rows of gates and source/drain
//! nets; the composer places the devices on the single-height template, draws gate contacts
//! and rails, and hands every net's terminals to the router. No coordinate is typed per cell.
//!
//! Row syntax (one string per row, read left to right):
//! ```text
//!   "SB [S] VGND [M] Y | A0 [SB] M [S] A1"
//!    net  [gate]  net ...  `|` breaks the diffusion  `~` an uncontacted (series) node
//!    `M+`: the region is made wide enough for li1 to pass between the gate pads; when both
//!    rows carry the same net there, one li1 strip joins them through the gate-pad band.
//! ```
//! Both rows must have the same gates and breaks at the same places: gate columns are shared
//! by an N and a P transistor. A column whose N and P gates differ is split (two contacts).
//! A gate may carry its own length, `[I_IN:0.3]` (um; the spec's `l` otherwise); a column is
//! shared only when both halves have the same net and length. A strip may open with its own
//! device width in that row, `@0.42` (um; the spec's `wn`/`wp` otherwise), so an output stage
//! can be wide beside narrow logic.
//!
//! Two templates: where two rows of gate contacts fit between the diffusions (Wn + Wp up to
//! about 1.1 um, the library's cells), N gates take their contact in the lower row and P gates
//! in the upper, alternating so that neighbours may stand at the contacted pitch. Past that
//! (up to the kit's 0.65 + 1.0 um) one row holds every contact (`template::Vertical::one_row`):
//! a split column's P gate stands poly.2 beside its N gate, gate lines of one net next to each
//! other are joined by a poly bar in the row, and `band::plan` puts each group's one contact
//! where it keeps the rules and the li1 passes the crossing nets need; a cell has one such
//! plan per choice of passes (`band_plans`), and `cells::build` tries them.

pub mod band;
pub mod template;

use crate::error::{Error, Result};
use crate::geom::{Layout, Nm, Rect};
use crate::netlist::{Device, Net, Netlist};
use crate::pcell::mos::{Dims, sd_contact_column};
use crate::pcell::snap;
use crate::tech::rules::*;
use crate::tech::{GRID, Layer, MosKind};
pub use template::Template;

/// A pin of the cell, drawn on li1.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Dir {
    Input,
    Output,
    /// An output that can be released (high impedance).
    Tristate,
}

/// What a designer writes for a cell.
#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: String,
    pub n_row: String,
    pub p_row: String,
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
    /// Extra space between diffusion strips, for the router (0 for the narrowest cell).
    pub gap: Nm,
    /// More room before a given strip (index from 0), e.g. for a tap column.
    pub room: Vec<(usize, Nm)>,
    /// Signal pins in the kit's order (inputs, then outputs).
    pub pins: Vec<(String, Dir)>,
    /// Per pin, which of its li1 shapes (in `cells::pin_candidates` order, from 0) carries
    /// the access place the router keeps free; pins not named take 0. Part of the plan.
    pub access: Vec<(String, usize)>,
}

impl CellSpec {
    /// Read a spec from text: `name`, `n`, `p`, `wn`, `wp`, `l`, `gap` and `pins` lines
    /// (`pins A:in B:in Y:out`), `#` comments.
    pub fn parse(text: &str) -> Result<CellSpec> {
        let mut get = std::collections::BTreeMap::new();
        for raw in text.lines() {
            let line = raw.split('#').next().unwrap().trim();
            if line.is_empty() {
                continue;
            }
            let (k, v) = line
                .split_once(char::is_whitespace)
                .ok_or_else(|| Error::BadInput(format!("`{line}`: expected `key value`")))?;
            get.insert(k.to_string(), v.trim().to_string());
        }
        let need = |k: &str| {
            get.get(k)
                .cloned()
                .ok_or_else(|| Error::BadInput(format!("cell spec: missing `{k}`")))
        };
        let um = |k: &str, d: Nm| -> Result<Nm> {
            match get.get(k) {
                None => Ok(d),
                Some(v) => Nm::parse_um(v).ok_or_else(|| {
                    Error::BadInput(format!("cell spec: {k} {v} is not a length in um"))
                }),
            }
        };
        let mut pins = Vec::new();
        for p in need("pins")?.split_whitespace() {
            let (n, d) = p.split_once(':').ok_or_else(|| {
                Error::BadInput(format!("cell spec: pin `{p}` needs :in or :out"))
            })?;
            let dir = match d {
                "in" => Dir::Input,
                "out" => Dir::Output,
                "tri" => Dir::Tristate,
                _ => {
                    return Err(Error::BadInput(format!(
                        "cell spec: pin `{p}`: direction must be in or out"
                    )));
                }
            };
            pins.push((n.to_string(), dir));
        }
        Ok(CellSpec {
            name: need("name")?,
            n_row: need("n")?,
            p_row: need("p")?,
            wn: um("wn", Nm(420))?,
            wp: um("wp", Nm(420))?,
            l: um("l", Nm(150))?,
            gap: um("gap", Nm(0))?,
            room: vec![],
            pins,
            access: vec![],
        })
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
enum Tok {
    /// A source/drain region: its net (None: uncontacted) and whether it is wide.
    Sd(Option<Net>, bool),
    /// A gate: its net, its own length, its device width (from the `@W` before it, if any).
    Gate(Net, Option<Nm>, Option<Nm>),
    Break,
    /// `@W`: the device width (um) of the gates that follow in this strip.
    Width(Nm),
}

fn parse_row(name: &str, row: &str) -> Result<Vec<Tok>> {
    let mut toks = Vec::new();
    for w in row.split_whitespace() {
        let t = if w == "|" {
            Tok::Break
        } else if let Some(v) = w.strip_prefix('@') {
            Tok::Width(Nm::parse_um(v).ok_or_else(|| {
                Error::BadInput(format!("{name}: `{w}`: strip width {v} is not in um"))
            })?)
        } else if w == "~" {
            Tok::Sd(None, false)
        } else if let Some(g) = w.strip_prefix('[').and_then(|g| g.strip_suffix(']')) {
            match g.split_once(':') {
                None => Tok::Gate(Net::new(g), None, None),
                Some((n, l)) => Tok::Gate(
                    Net::new(n),
                    Some(Nm::parse_um(l).ok_or_else(|| {
                        Error::BadInput(format!("{name}: gate `{w}`: length {l} is not in um"))
                    })?),
                    None,
                ),
            }
        } else {
            match w.strip_suffix('+') {
                Some(n) => Tok::Sd(Some(Net::new(n)), true),
                None => Tok::Sd(Some(Net::new(w)), false),
            }
        };
        toks.push(t);
    }
    // `@W` opens a strip or stands before a gate: it sets the width of the gates after it.
    let bad_w = || {
        Error::BadInput(format!(
            "{name}: row `{row}`: `@W` opens a strip or stands before a gate"
        ))
    };
    let mut folded = Vec::new();
    let mut cur: Option<Nm> = None;
    for (i, t) in toks.iter().enumerate() {
        match t {
            Tok::Width(w) => {
                let opens = i == 0 || toks[i - 1] == Tok::Break;
                match toks.get(i + 1) {
                    Some(Tok::Gate(..)) => {}
                    Some(Tok::Sd(..)) if opens => {}
                    _ => return Err(bad_w()),
                }
                cur = Some(*w);
            }
            Tok::Gate(n, l, _) => folded.push(Tok::Gate(n.clone(), *l, cur)),
            Tok::Break => {
                cur = None;
                folded.push(Tok::Break);
            }
            t => folded.push(t.clone()),
        }
    }
    let toks = folded;
    // Strips: Sd (Gate Sd)+, separated by Break.
    for strip in toks.split(|t| *t == Tok::Break) {
        let ok = strip.len() >= 3
            && strip.len() % 2 == 1
            && strip
                .iter()
                .enumerate()
                .all(|(i, t)| matches!((i % 2, t), (0, Tok::Sd(..)) | (1, Tok::Gate(..))));
        if !ok {
            return Err(Error::BadInput(format!(
                "{name}: row `{row}` must read [@W] net [gate] net ... per diffusion strip"
            )));
        }
    }
    Ok(toks)
}

/// One gate column: its N and P gate nets and pad rows.
#[derive(Clone, Debug)]
pub struct Column {
    pub n_gate: Net,
    pub p_gate: Net,
    /// Gate lengths of the N and P halves.
    pub ln: Nm,
    pub lp: Nm,
    /// Device widths of the N and P halves.
    pub wn: Nm,
    pub wp: Nm,
    /// x of the N gate's centre.
    pub x: Nm,
    /// How far right of the N gate the P gate stands (a split column on the one-row
    /// template; 0 otherwise).
    pub off: Nm,
    /// Pad in the lower (N side) row, upper (P side) row.
    pub low: bool,
    pub high: bool,
}

impl Column {
    fn split(&self) -> bool {
        self.n_gate != self.p_gate || self.ln != self.lp
    }
    /// The column's width: its longer gate.
    fn l(&self) -> Nm {
        self.ln.max(self.lp)
    }
    fn l_of(&self, p: bool) -> Nm {
        if p { self.lp } else { self.ln }
    }
    fn w_of(&self, p: bool) -> Nm {
        if p { self.wp } else { self.wn }
    }
    fn x_of(&self, p: bool) -> Nm {
        if p { self.x + self.off } else { self.x }
    }
    fn net_in(&self, high: bool) -> Option<&Net> {
        match (high, self.low, self.high) {
            (false, true, _) => Some(&self.n_gate),
            (true, _, true) => Some(&self.p_gate),
            _ => None,
        }
    }
}

/// A net's piece of metal that the router must reach or avoid.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetShape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Net,
}

/// The composer's output: fixed geometry, the shapes the router connects, the netlist.
#[derive(Clone, Debug)]
pub struct Composed {
    pub name: String,
    pub width: Nm,
    pub layout: Layout,
    /// li1/met1 shapes with their nets (terminals and obstacles alike).
    pub shapes: Vec<NetShape>,
    /// Nets the router must connect (those with more than one terminal shape).
    pub nets: Vec<Net>,
    pub netlist: Netlist,
    pub spec: CellSpec,
}

/// A diffusion strip of one row: its source/drain nets, gates (net, length, width), wide flags.
struct Strip {
    sd: Vec<Option<Net>>,
    gates: Vec<(Net, Option<Nm>, Option<Nm>)>,
    wide: Vec<bool>,
}

fn strips(toks: &[Tok]) -> Vec<Strip> {
    toks.split(|t| *t == Tok::Break)
        .map(|s| {
            let sd = s
                .iter()
                .step_by(2)
                .map(|t| {
                    if let Tok::Sd(n, _) = t {
                        n.clone()
                    } else {
                        None
                    }
                })
                .collect();
            let wide = s
                .iter()
                .step_by(2)
                .map(|t| matches!(t, Tok::Sd(_, true)))
                .collect();
            let gates = s
                .iter()
                .skip(1)
                .step_by(2)
                .map(|t| {
                    if let Tok::Gate(n, l, w) = t {
                        (n.clone(), *l, *w)
                    } else {
                        unreachable!()
                    }
                })
                .collect();
            Strip { sd, gates, wide }
        })
        .collect()
}

pub fn compose(spec: &CellSpec, t: &Template) -> Result<Composed> {
    compose_wide(spec, t, Nm(0))
}

/// `compose`, made at least `min_width` wide (rows of a multi-height cell share a width).
pub fn compose_wide(spec: &CellSpec, t: &Template, min_width: Nm) -> Result<Composed> {
    compose_plan(spec, t, min_width, 0)
}

/// Most gate-contact plans `compose_plan` offers for one cell (the corridor choices, narrowest
/// first, then the plan that keeps no corridor).
pub const MAX_BAND_PLANS: usize = 32;

/// The cell's rows read and checked: strips of both rows, per-strip widths, columns.
struct Rows {
    n: Vec<Strip>,
    p: Vec<Strip>,
    wns: Vec<Nm>,
    wps: Vec<Nm>,
    cols: Vec<Column>,
}

/// A whole cell's spec before it is drawn (not a row of a multi-height cell, whose pins and
/// drivers lie partly in its other rows): its pins (check_pins) and its gate nets (check_gates).
pub fn check_spec(spec: &CellSpec) -> Result<()> {
    check_pins(spec)?;
    let n = strips(&parse_row(&spec.name, &spec.n_row)?);
    let p = strips(&parse_row(&spec.name, &spec.p_row)?);
    check_gates(spec, &n, &p)
}

/// The pin list of a cell: each pin once, and an output among them (a cell with none has no
/// function).
fn check_pins(spec: &CellSpec) -> Result<()> {
    let name = spec.name.as_str();
    for (i, (p, _)) in spec.pins.iter().enumerate() {
        if spec.pins[..i].iter().any(|(q, _)| q == p) {
            return Err(Error::BadInput(format!(
                "{name}: pin {p} is listed twice in `pins`"
            )));
        }
    }
    if !spec.pins.iter().any(|(_, d)| *d != Dir::Input) {
        return Err(Error::BadInput(format!(
            "{name}: no output pin (`pins` lists no :out or :tri): a cell with no output has no function"
        )));
    }
    Ok(())
}

/// Every net that gates a device is a pin or is driven in the cell (a source or drain of some
/// device); otherwise nothing sets it: a floating gate.
fn check_gates(spec: &CellSpec, n: &[Strip], p: &[Strip]) -> Result<()> {
    let name = spec.name.as_str();
    let strips = || n.iter().chain(p);
    let driven = |net: &Net| strips().any(|s| s.sd.iter().any(|d| d.as_ref() == Some(net)));
    let pin = |net: &Net| spec.pins.iter().any(|(q, _)| q == net.as_str());
    let mut seen: Vec<&Net> = Vec::new();
    for g in strips().flat_map(|s| s.gates.iter().map(|g| &g.0)) {
        if seen.contains(&g) || pin(g) || driven(g) {
            continue;
        }
        seen.push(g);
        let k = strips()
            .flat_map(|s| &s.gates)
            .filter(|h| &h.0 == g)
            .count();
        return Err(Error::BadInput(format!(
            "{name}: net {} gates {k} device(s) but is neither a pin nor driven in the cell (no source or drain on it): a floating gate",
            g.as_str()
        )));
    }
    Ok(())
}

fn read_rows(spec: &CellSpec) -> Result<Rows> {
    let name = spec.name.as_str();
    at_least_rule(MOS_WIDTH, "Wn", spec.wn)?;
    at_least_rule(MOS_WIDTH, "Wp", spec.wp)?;
    at_least_rule(POLY_WIDTH, "L", spec.l)?;
    let n = strips(&parse_row(name, &spec.n_row)?);
    let p = strips(&parse_row(name, &spec.p_row)?);
    let shape_ok = n.len() == p.len()
        && n.iter()
            .zip(&p)
            .all(|(a, b)| a.gates.len() == b.gates.len());
    if !shape_ok {
        return Err(Error::BadInput(format!(
            "{name}: N and P rows need the same gates and breaks"
        )));
    }
    let widest = |s: &Strip, d: Nm| s.gates.iter().map(|g| g.2.unwrap_or(d)).max().unwrap_or(d);
    let wns: Vec<Nm> = n.iter().map(|s| widest(s, spec.wn)).collect();
    let wps: Vec<Nm> = p.iter().map(|s| widest(s, spec.wp)).collect();
    let mut cols: Vec<Column> = Vec::new();
    for (ns, ps) in n.iter().zip(&p) {
        for ((ng, nl, nw), (pg, pl, pw)) in ns.gates.iter().zip(&ps.gates) {
            let ln = nl.unwrap_or(spec.l);
            let lp = pl.unwrap_or(spec.l);
            at_least_rule(POLY_WIDTH, "L", ln)?;
            at_least_rule(POLY_WIDTH, "L", lp)?;
            let wn = nw.unwrap_or(spec.wn);
            let wp = pw.unwrap_or(spec.wp);
            at_least_rule(MOS_WIDTH, "gate width", wn)?;
            at_least_rule(MOS_WIDTH, "gate width", wp)?;
            cols.push(Column {
                n_gate: ng.clone(),
                p_gate: pg.clone(),
                ln,
                lp,
                wn,
                wp,
                x: Nm(0),
                off: Nm(0),
                low: false,
                high: false,
            });
        }
    }
    Ok(Rows {
        n,
        p,
        wns,
        wps,
        cols,
    })
}

/// The vertical plan: two gate-pad rows where they fit (the library's cells), else one.
fn vertical(t: &Template, r: &Rows) -> Result<template::Vertical> {
    match template::Vertical::new_multi(t, &r.wns, &r.wps) {
        Err(Error::Rule { rule, .. }) if rule == POLY_SPACE => {
            template::Vertical::one_row(t, &r.wns, &r.wps)
        }
        v => v,
    }
}

/// How many gate-contact plans a cell has (1 where two pad rows fit).
pub fn band_plans(spec: &CellSpec, t: &Template) -> Result<usize> {
    let r = read_rows(spec)?;
    let v = vertical(t, &r)?;
    if !v.one_row {
        return Ok(1);
    }
    let mut r = r;
    split_offsets(&mut r.cols);
    let placed = place_one_row(spec, t, &r, &[], Nm(0), Nm(0));
    let opts = corridor_options(t, &r, &v, &placed.xs);
    Ok(corridor_plans(&opts).len() * TRACKS.len())
}

/// Which rows keep a li1 track beside the pad row: their contacts stop one track (li.1 and
/// li.3) short of it, so a net can jog along the row's edge, as the kit's cells do.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Tracks {
    n: bool,
    p: bool,
}

/// The track choices of each corridor plan, fewest first.
const TRACKS: [Tracks; 4] = [
    Tracks { n: false, p: false },
    Tracks { n: false, p: true },
    Tracks { n: true, p: false },
    Tracks { n: true, p: true },
];

/// A split column's P gate stands beside its N gate (one pad row: the N gate ends in the row
/// from below, the P gate from above, poly.2 apart).
/// The P gate goes to the left when that puts it beside a line of its own net (or the N gate
/// beside one of its own on the right), so the two join in poly.
fn split_offsets(cols: &mut [Column]) {
    for i in 0..cols.len() {
        if !cols[i].split() {
            continue;
        }
        let d = cols[i].ln.half() + cols[i].lp.half() + POLY_SPACE.v();
        let left_net = i.checked_sub(1).map(|j| {
            let c = &cols[j];
            if c.off > Nm(0) { &c.p_gate } else { &c.n_gate }
        });
        let right_net = cols.get(i + 1).map(|c| &c.n_gate);
        let flip = left_net == Some(&cols[i].p_gate) || right_net == Some(&cols[i].n_gate);
        cols[i].off = if flip { -d } else { d };
    }
}

/// Where the one-row template puts the columns (N gate centres) and strips, and the width.
struct Placed {
    xs: Vec<Nm>,
    strip_x: Vec<(Nm, Nm)>,
    width: Nm,
}

/// Column x positions (N gates; P gates at `off` beside) and strip extents for the one-row
/// template, with `extra` room before given columns and `extra_end` after the last.
fn place_one_row(
    spec: &CellSpec,
    t: &Template,
    r: &Rows,
    extra: &[Nm],
    extra_end: Nm,
    min_width: Nm,
) -> Placed {
    let end = Dims::end_sd_sc();
    let cols = &r.cols;
    let mut xs = vec![Nm(0); cols.len()];
    let mut strip_x = Vec::new();
    let mut x = t.edge_margin();
    let mut ci = 0;
    let room = |k: usize| extra.get(k).copied().unwrap_or(Nm(0));
    for (si, (ns, ps)) in r.n.iter().zip(&r.p).enumerate() {
        if si > 0 {
            x += strip_gap(spec, si);
        }
        let x0 = x + room(ci);
        let ng = ns.gates.len();
        for g in 0..ng {
            let c = &cols[ci + g];
            let xc = if g == 0 {
                x0 + end + c.l().half() + (-c.off).max(Nm(0))
            } else {
                let a = &cols[ci + g - 1];
                let sd = |row: &Strip| {
                    if row.sd[g].is_some() {
                        Dims::inner_sd_sc()
                    } else {
                        POLY_SPACE.v()
                    }
                };
                let mut sd_n = sd(ns);
                let mut sd_p = sd(ps);
                // A width step between two gates: poly.4 from the narrow gate to the wide
                // diffusion, poly.7 of the wide diffusion beyond its gate.
                let step = POLY_SPACE_DIFF.v() + DIFF_EXT_GATE.v();
                if a.wn != c.wn {
                    sd_n = sd_n.max(step);
                }
                if a.wp != c.wp {
                    sd_p = sd_p.max(step);
                }
                if ns.wide[g] || ps.wide[g] {
                    let pad_li = LICON_SIZE.v() + LI_ENC_LICON_DIR.v() * 2;
                    let pass = pad_li + LI_SPACE.v() * 2 + LI_WIDTH.v();
                    sd_n = sd_n.max(pass);
                    sd_p = sd_p.max(pass);
                }
                let halves = a.l().half() + c.l().half();
                let by_n = xs[ci + g - 1] + halves + sd_n;
                let by_p = xs[ci + g - 1] + a.off + halves + sd_p - c.off;
                (by_n.max(by_p) + room(ci + g)).ceil_to(GRID)
            };
            xs[ci + g] = xc;
        }
        let last = &cols[ci + ng - 1];
        let x1 = xs[ci + ng - 1] + last.off.max(Nm(0)) + last.l().half() + end;
        strip_x.push((x0, x1));
        x = x1;
        ci += ng;
    }
    let width = (x + t.edge_margin() + extra_end)
        .max(min_width)
        .ceil_to(t.site);
    Placed { xs, strip_x, width }
}

/// Licon x of each region of a strip in one row, from the gates' x in that row.
fn region_licon_x(cols: &[Column], p: bool) -> Vec<Nm> {
    let ng = cols.len();
    let left = |k: usize| cols[k].x_of(p) - cols[k].l_of(p).half();
    let right = |k: usize| cols[k].x_of(p) + cols[k].l_of(p).half();
    (0..=ng)
        .map(|i| {
            if i == 0 {
                left(0) - LICON_SPACE_SC_GATE.v() - LICON_SIZE.v()
            } else if i == ng {
                right(ng - 1) + LICON_SPACE_SC_GATE.v()
            } else {
                snap(Nm((right(i - 1).0 + left(i).0) / 2) - LICON_SIZE.v().half())
            }
        })
        .collect()
}

/// Which regions of a row draw their contact's li1 across x (li.5 on the left and right, the
/// li1 no taller than the licons) rather than along y: regions of a net other than the rail's,
/// never two next to each other (their li1 would come closer than li.3 at the contacted
/// pitch). A wide li1 lets a pass through the band start beside the contact, and a short one
/// leaves the column more licons.
fn across_x(row: &Strip, rail: &Net) -> Vec<bool> {
    let mut v = vec![false; row.sd.len()];
    for i in 0..row.sd.len() {
        let own = row.sd[i].as_ref().is_some_and(|n| n != rail);
        v[i] = own && (i == 0 || !v[i - 1]);
    }
    v
}

/// Per net that has contacted regions in both rows (it must cross the gate-pad band), the
/// places a li1 pass can cross: above or below each of its contacts.
fn corridor_options(
    t: &Template,
    r: &Rows,
    _v: &template::Vertical,
    xs: &[Nm],
) -> Vec<Vec<band::Corridor>> {
    let mut cols = r.cols.clone();
    for (c, x) in cols.iter_mut().zip(xs) {
        c.x = *x;
    }
    let rails = [t.vgnd(), t.vpwr()];
    let mut regions: Vec<(Net, bool, Nm)> = Vec::new();
    let mut ci = 0;
    for (ns, ps) in r.n.iter().zip(&r.p) {
        let k = ns.gates.len();
        for (row, p) in [(ns, false), (ps, true)] {
            let lx = region_licon_x(&cols[ci..ci + k], p);
            let wide = across_x(row, &rails[usize::from(p)]);
            for (i, sd) in row.sd.iter().enumerate() {
                if let Some(net) = sd
                    && !rails.contains(net)
                {
                    regions.push((net.clone(), p, lx[i]));
                    if wide[i] {
                        regions.push((net.clone(), p, lx[i] - LI_ENC_LICON_DIR.v()));
                    }
                }
            }
        }
        ci += k;
    }
    let mut nets: Vec<Net> = Vec::new();
    for (net, _, _) in &regions {
        let both = regions.iter().any(|x| &x.0 == net && !x.1)
            && regions.iter().any(|x| &x.0 == net && x.1);
        if both && !nets.contains(net) {
            nets.push(net.clone());
        }
    }
    nets.iter()
        .map(|net| {
            let mut xs: Vec<Nm> = regions
                .iter()
                .filter(|x| &x.0 == net)
                .map(|x| x.2)
                .collect();
            xs.sort();
            xs.dedup();
            xs.into_iter()
                .map(|x| band::Corridor {
                    net: net.clone(),
                    x0: x,
                    x1: x + LICON_SIZE.v(),
                })
                .collect()
        })
        .collect()
}

/// Per net (not a rail) contacted at more than one x, the span from its first contact to its
/// last (see `band::plan`).
fn net_spans(t: &Template, r: &Rows, xs: &[Nm]) -> Vec<band::Corridor> {
    let mut cols = r.cols.clone();
    for (c, x) in cols.iter_mut().zip(xs) {
        c.x = *x;
    }
    let rails = [t.vgnd(), t.vpwr()];
    let mut at: Vec<(Net, Nm)> = Vec::new();
    let mut ci = 0;
    for (ns, ps) in r.n.iter().zip(&r.p) {
        let k = ns.gates.len();
        for (row, p) in [(ns, false), (ps, true)] {
            let lx = region_licon_x(&cols[ci..ci + k], p);
            for (i, sd) in row.sd.iter().enumerate() {
                if let Some(net) = sd
                    && !rails.contains(net)
                {
                    at.push((net.clone(), lx[i]));
                }
            }
        }
        ci += k;
    }
    let mut out: Vec<band::Corridor> = Vec::new();
    for (net, _) in &at {
        if out.iter().any(|k| &k.net == net) {
            continue;
        }
        let xs: Vec<Nm> = at.iter().filter(|a| &a.0 == net).map(|a| a.1).collect();
        let (lo, hi) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        if hi > lo {
            out.push(band::Corridor {
                net: net.clone(),
                x0: lo,
                x1: hi + LICON_SIZE.v(),
            });
        }
    }
    out
}

/// Corridor choices, one per crossing net, fewest changes from each net's first place first;
/// the last plan keeps no corridor (the router may still find a way).
fn corridor_plans(opts: &[Vec<band::Corridor>]) -> Vec<Vec<band::Corridor>> {
    let mut combos: Vec<Vec<usize>> = vec![vec![]];
    for o in opts {
        combos = combos
            .into_iter()
            .flat_map(|c| {
                (0..o.len()).map(move |k| {
                    let mut c = c.clone();
                    c.push(k);
                    c
                })
            })
            .take(4096)
            .collect();
    }
    combos.sort_by_key(|c| {
        (
            c.iter().filter(|&&k| k > 0).count(),
            c.iter().sum::<usize>(),
        )
    });
    let mut plans: Vec<Vec<band::Corridor>> = combos
        .into_iter()
        .take(MAX_BAND_PLANS - 1)
        .map(|c| c.iter().zip(opts).map(|(&k, o)| o[k].clone()).collect())
        .collect();
    if !opts.is_empty() {
        plans.push(Vec::new());
    }
    plans
}

/// Most widening steps (2 grid each) the one-row plan takes before giving up: 1.2 um.
const MAX_WIDEN: usize = 120;

/// `compose_wide` under gate-contact plan `choice` (see `band_plans`; only one-row cells have
/// more than one).
#[allow(clippy::needless_range_loop)]
pub fn compose_plan(
    spec: &CellSpec,
    t: &Template,
    min_width: Nm,
    choice: usize,
) -> Result<Composed> {
    let name = spec.name.as_str();
    let mut rows = read_rows(spec)?;
    let v = vertical(t, &rows)?;
    if !v.one_row {
        if choice > 0 {
            return Err(Error::Cannot(format!("{name}: one gate-contact plan only")));
        }
        return compose_two_rows(spec, t, min_width, rows, v);
    }
    split_offsets(&mut rows.cols);
    let mut extra = vec![Nm(0); rows.cols.len()];
    let mut extra_end = Nm(0);
    for _ in 0..=MAX_WIDEN {
        let Placed { xs, strip_x, width } =
            place_one_row(spec, t, &rows, &extra, extra_end, min_width);
        let opts = corridor_options(t, &rows, &v, &xs);
        let plans = corridor_plans(&opts);
        let corridors: Vec<band::Corridor> = plans
            .get(choice / TRACKS.len())
            .cloned()
            .ok_or_else(|| Error::Cannot(format!("{name}: no gate-contact plan {choice}")))?;
        let tracks = TRACKS[choice % TRACKS.len()];
        for (c, x) in rows.cols.iter_mut().zip(&xs) {
            c.x = *x;
        }
        let items = band_items(&rows.cols);
        let groups = band::groups(&items);
        let soft = band::Soft {
            spans: net_spans(t, &rows, &xs),
            passes: opts.iter().flatten().cloned().collect(),
        };
        match band::plan(&groups, &corridors, &soft, width) {
            Ok(at) => {
                let band = Band {
                    groups: &groups,
                    at: &at,
                    tracks,
                };
                return draw_one_row(spec, t, &rows, &v, &strip_x, width, &band);
            }
            Err(band::NeedRoom::Before(k)) => extra[k] += GRID * 2,
            Err(band::NeedRoom::End) => extra_end += GRID * 2,
        }
    }
    Err(Error::Cannot(format!(
        "{name}: the gate contacts find no place in the pad row keeping poly.2 and li.3 within {} um of widening",
        GRID * 2 * MAX_WIDEN as i64
    )))
}

/// Every poly line and stub crossing the one-row template's pad row.
fn band_items(cols: &[Column]) -> Vec<band::Item> {
    let mut items = Vec::new();
    for (i, c) in cols.iter().enumerate() {
        let mut push = |net: &Net, x: Nm, l: Nm| {
            items.push(band::Item {
                net: net.clone(),
                x0: x - l.half(),
                x1: x - l.half() + l,
                col: i,
            })
        };
        push(&c.n_gate, c.x, c.ln);
        if c.split() {
            push(&c.p_gate, c.x + c.off, c.lp);
        }
    }
    items
}

/// The pad row as planned: groups, their contacts, the tracks kept beside it.
struct Band<'a> {
    groups: &'a [band::Group],
    at: &'a [band::Pad],
    tracks: Tracks,
}

/// One row's diffusion of a strip: a rectangle per gate at its width, from strip end or width
/// step to the next; where two gates' widths differ the step stands poly.4 from the narrower
/// gate (the wide diffusion then reaches poly.7 beyond the wider gate, see `place_one_row`).
fn diff_rects(cols: &[Column], p: bool, x0: Nm, x1: Nm, v: &template::Vertical) -> Vec<Rect> {
    let ng = cols.len();
    let left = |k: usize| cols[k].x_of(p) - cols[k].l_of(p).half();
    let right = |k: usize| cols[k].x_of(p) + cols[k].l_of(p).half();
    let step = |k: usize| {
        // between gate k-1 and gate k
        let (a, b) = (cols[k - 1].w_of(p), cols[k].w_of(p));
        if a < b {
            right(k - 1) + POLY_SPACE_DIFF.v()
        } else if a > b {
            left(k) - POLY_SPACE_DIFF.v()
        } else {
            right(k - 1)
        }
    };
    (0..ng)
        .map(|g| {
            let xa = if g == 0 { x0 } else { step(g) };
            let xb = if g + 1 == ng { x1 } else { step(g + 1) };
            let w = cols[g].w_of(p);
            let (y0, y1) = if p {
                (v.p_top - w, v.p_top)
            } else {
                (v.n_bot, v.n_bot + w)
            };
            Rect::new(xa, y0, xb, y1)
        })
        .collect()
}

/// What bounds a region's contacts besides its diffusion: its net is the row's rail; an
/// upright gate contact stands over it; its li1 is drawn across x; a track is kept beside the
/// pad row.
#[derive(Clone, Copy, Debug)]
struct Contact {
    on_rail: bool,
    under_upright: bool,
    across: bool,
    track: bool,
}

/// Source/drain contacts of one region: (first licon's y, count), kept inside the strip's
/// diffusion (licon.5c along y), li.3 from the rail's li1 for a net other than the rail's, and
/// li.3 from the pad row's li1.
fn contacts_one_row(
    t: &Template,
    v: &template::Vertical,
    p: bool,
    w: Nm,
    k: Contact,
) -> Result<(Nm, i64)> {
    let Contact {
        on_rail,
        under_upright,
        across,
        track,
    } = k;
    let enc = DIFF_ENC_LICON_DIR.v();
    // Placed as if the li1 reached li.5 past the licons along y, whichever way it is drawn:
    // li1 drawn across x is then shorter, and leaves rows free above and below it; beside a
    // track, as drawn.
    let li_enc = if track && across {
        Nm(0)
    } else {
        LI_ENC_LICON_DIR.v()
    };
    let rail_clear = LI_WIDTH.v().half() + LI_SPACE.v() + li_enc;
    // li.3 from the row's li1: an upright contact's li1 reaches li.5 past its licon.
    let upright = if under_upright {
        LI_ENC_LICON_DIR.v()
    } else {
        Nm(0)
    };
    let lane = if track {
        LI_WIDTH.v() + LI_SPACE.v()
    } else {
        Nm(0)
    };
    let pad_clear = LI_SPACE.v() + li_enc + upright + lane;
    let (lo, hi) = if p {
        let top = v.p_top - enc;
        let top = if on_rail {
            top
        } else {
            top.min(t.height - rail_clear)
        };
        ((v.p_top - w + enc).max(v.lic_high + pad_clear), top)
    } else {
        let bot = v.n_bot + enc;
        let bot = if on_rail { bot } else { bot.max(rail_clear) };
        (bot, (v.n_bot + w - enc).min(v.lic_low - pad_clear))
    };
    if hi - lo < LICON_SIZE.v() {
        return Err(Error::Rule {
            rule: LICON_SIZE,
            what: format!("a {} um strip leaves its contacts", w),
            value: hi - lo,
            at: None,
        });
    }
    let n = crate::pcell::cut_count(hi - lo, LICON_SIZE, LICON_SPACE);
    let used = LICON_SIZE.v() * n + LICON_SPACE.v() * (n - 1);
    Ok((lo + snap((hi - lo - used).half()), n))
}

#[allow(clippy::too_many_arguments, clippy::needless_range_loop)]
fn draw_one_row(
    spec: &CellSpec,
    t: &Template,
    r: &Rows,
    v: &template::Vertical,
    strip_x: &[(Nm, Nm)],
    width: Nm,
    band: &Band,
) -> Result<Composed> {
    let (groups, at) = (band.groups, band.at);
    let mut lay = Layout::default();
    let mut shapes: Vec<NetShape> = Vec::new();
    let mut net = Netlist::default();
    t.draw_frame(&mut lay, &mut shapes, width, v);
    let cols = &r.cols;
    let uprights: Vec<(Nm, Nm)> = at.iter().filter(|p| p.upright).map(|p| p.li()).collect();
    let mut ci = 0;
    let mut internal = 0;
    let pitch = LICON_SIZE.v() + LICON_SPACE.v();
    for (si, (ns, ps)) in r.n.iter().zip(&r.p).enumerate() {
        let (x0, x1) = strip_x[si];
        let ng = ns.gates.len();
        let mut li_at: Vec<Vec<(Nm, Nm, Nm)>> = Vec::new(); // per row: (licon x, li y0, li y1)
        for (row, kind, w) in [
            (ns, MosKind::Nfet01v8, r.wns[si]),
            (ps, MosKind::PfetHvt01v8, r.wps[si]),
        ] {
            let p = kind.is_p();
            let _ = w;
            let mine = &cols[ci..ci + ng];
            for r in diff_rects(mine, p, x0, x1, v) {
                lay.rect(Layer::Diff, r);
            }
            let lx = region_licon_x(mine, p);
            let rail = if p { t.vpwr() } else { t.vgnd() };
            let wide = across_x(row, &rail);
            let mut names: Vec<Net> = Vec::new();
            let mut spans = Vec::new();
            for (i, sd) in row.sd.iter().enumerate() {
                let Some(n) = sd else {
                    internal += 1;
                    names.push(Net(format!("_i{internal}")));
                    spans.push((lx[i], Nm(0), Nm(0)));
                    continue;
                };
                names.push(n.clone());
                // A region's contacts keep to its narrower gate's diffusion.
                let wr = [i.checked_sub(1), (i < ng).then_some(i)]
                    .into_iter()
                    .flatten()
                    .map(|g| mine[g].w_of(p))
                    .min()
                    .unwrap();
                let ex = if wide[i] { LI_ENC_LICON_DIR.v() } else { Nm(0) };
                let (c0, c1) = (lx[i] - ex, lx[i] + LICON_SIZE.v() + ex);
                let under = uprights
                    .iter()
                    .any(|&(a, b)| a < c1 + LI_SPACE.v() && c0 < b + LI_SPACE.v());
                let track = if p { band.tracks.p } else { band.tracks.n };
                let k = Contact {
                    on_rail: *n == rail,
                    under_upright: under,
                    across: wide[i],
                    track,
                };
                let (cy0, ncut) = contacts_one_row(t, v, p, wr, k)?;
                for k in 0..ncut {
                    let y = cy0 + pitch * k;
                    lay.rect(
                        Layer::Licon,
                        Rect::new(lx[i], y, lx[i] + LICON_SIZE.v(), y + LICON_SIZE.v()),
                    );
                }
                let ey = LI_ENC_LICON_DIR.v() - ex;
                let li_y0 = cy0 - ey;
                let li_y1 = cy0 + pitch * (ncut - 1) + LICON_SIZE.v() + ey;
                let (a, b) = match (*n == rail, p) {
                    (true, true) => (li_y0, t.height + LICON_SIZE.v().half()),
                    (true, false) => (-LICON_SIZE.v().half(), li_y1),
                    _ => (li_y0, li_y1),
                };
                spans.push((lx[i], li_y0, li_y1));
                let li = Rect::new(c0, a, c1, b);
                put_li(&mut lay, &mut shapes, li, n);
            }
            li_at.push(spans);
            for (g, gate) in row.gates.iter().enumerate() {
                net.devices.push(Device {
                    kind,
                    d: names[g + 1].clone(),
                    g: gate.0.clone(),
                    s: names[g].clone(),
                    b: if p { t.vpb() } else { t.vnb() },
                    w: mine[g].w_of(p),
                    l: cols[ci + g].l_of(p),
                });
            }
        }
        // Wide regions with one net in both rows, contacts one above the other: one li1 strip
        // through the pad row.
        for i in 0..=ng {
            let (nx, _, ntop) = li_at[0][i];
            let (px, pbot, _) = li_at[1][i];
            if let (Some(a), Some(b)) = (&ns.sd[i], &ps.sd[i])
                && a == b
                && (ns.wide[i] || ps.wide[i])
                && nx == px
            {
                let li = Rect::new(nx, ntop, nx + LICON_SIZE.v(), pbot);
                put_li(&mut lay, &mut shapes, li, a);
            }
        }
        ci += ng;
    }

    // Gate lines: a shared column from endcap to endcap, a split column as two stubs that end
    // in the pad row.
    let row = v.pad_poly(false);
    let n_end = v.n_bot - POLY_ENDCAP.v();
    let p_end = v.p_top + POLY_ENDCAP.v();
    let line = |x: Nm, l: Nm, y0: Nm, y1: Nm| Rect::new(x - l.half(), y0, x - l.half() + l, y1);
    for c in cols {
        if c.split() {
            lay.rect(Layer::Poly, line(c.x, c.ln, n_end, row.y1));
            lay.rect(Layer::Poly, line(c.x + c.off, c.lp, row.y0, p_end));
        } else {
            lay.rect(Layer::Poly, line(c.x, c.ln, n_end, p_end));
        }
    }
    // Each group: its poly bar and spur in the pad row, one contact.
    for (g, pad) in groups.iter().zip(at) {
        let (p0, p1) = band::poly_span(g, pad.x);
        lay.rect(Layer::Poly, Rect::new(p0, row.y0, p1, row.y1));
        let lic = v.pad_licon(false, pad.x);
        lay.rect(Layer::Licon, lic);
        let li = if pad.upright {
            lic.grow_xy(Nm(0), LI_ENC_LICON_DIR.v())
        } else {
            lic.grow_xy(LI_ENC_LICON_DIR.v(), Nm(0))
        };
        put_li(&mut lay, &mut shapes, li, &g.net);
    }
    finish(spec, t, width, lay, shapes, net)
}

/// Ports and the router's net list.
fn finish(
    spec: &CellSpec,
    t: &Template,
    width: Nm,
    layout: Layout,
    shapes: Vec<NetShape>,
    mut net: Netlist,
) -> Result<Composed> {
    for (p, _) in &spec.pins {
        net.add_port(&Net::new(p));
    }
    for p in [t.vgnd(), t.vnb(), t.vpb(), t.vpwr()] {
        net.add_port(&p);
    }
    let mut nets: Vec<Net> = Vec::new();
    for s in &shapes {
        if !nets.contains(&s.net) && s.net != t.vgnd() && s.net != t.vpwr() {
            nets.push(s.net.clone());
        }
    }
    Ok(Composed {
        name: spec.name.clone(),
        width,
        layout,
        shapes,
        nets,
        netlist: net,
        spec: spec.clone(),
    })
}

/// The two-row template (the library's cells): N pads in the lower row, P pads in the upper,
/// columns of one net in one row joined pad to pad.
#[allow(clippy::needless_range_loop)]
fn compose_two_rows(
    spec: &CellSpec,
    t: &Template,
    min_width: Nm,
    rows: Rows,
    v: template::Vertical,
) -> Result<Composed> {
    let Rows {
        n,
        p,
        wns,
        wps,
        mut cols,
    } = rows;
    let mut ci = 0;
    for (si, s) in n.iter().enumerate() {
        let k = s.gates.len();
        if cols[ci..ci + k]
            .iter()
            .any(|c| c.wn != wns[si] || c.wp != wps[si])
        {
            return Err(Error::BadInput(format!(
                "{}: a width step inside a strip needs the one-row template (Wn + Wp past the two-row limit)",
                spec.name
            )));
        }
        ci += k;
    }
    assign_pad_rows(&mut cols);
    // x positions.
    // Centre distances between neighbouring columns a and b: a gate line beside the other's
    // pad (poly.2), two pads of different nets (poly.2, and li.3 between their li1).
    let pad_w = |c: &Column| Dims::pad_w().max(c.l());
    let pitch_line = |a: &Column, b: &Column| {
        (a.l().half() + pad_w(b).half()).max(b.l().half() + pad_w(a).half()) + POLY_SPACE.v()
    };
    let pitch_pad = |a: &Column, b: &Column| {
        ((pad_w(a) + pad_w(b)).half() + POLY_SPACE.v())
            .max(LI_ENC_LICON_DIR.v() * 2 + LICON_SIZE.v() + LI_SPACE.v())
    };
    let mut x = t.edge_margin();
    let mut ci = 0;
    let mut strip_x: Vec<(Nm, Nm)> = Vec::new();
    let mut sd_x: Vec<Vec<Nm>> = Vec::new(); // per strip, licon x of each sd region
    for (si, (ns, ps)) in n.iter().zip(&p).enumerate() {
        if si > 0 {
            x += strip_gap(spec, si);
        }
        let x0 = x;
        x += Dims::end_sd();
        let ng = ns.gates.len();
        for g in 0..ng {
            let lg = cols[ci + g].l();
            cols[ci + g].x = x + lg.half();
            x += lg;
            if g + 1 < ng {
                let contacted = ns.sd[g + 1].is_some() || ps.sd[g + 1].is_some();
                let mut sd = if contacted {
                    Dims::inner_sd()
                } else {
                    POLY_SPACE.v()
                };
                let (a, b) = (&cols[ci + g], &cols[ci + g + 1]);
                // centre distance = half a + sd + half b
                let halves = a.l().half() + b.l().half();
                sd = sd.max(pitch_line(a, b) - halves);
                let clash = [false, true]
                    .iter()
                    .any(|&hi| match (a.net_in(hi), b.net_in(hi)) {
                        (Some(x), Some(y)) => x != y,
                        _ => false,
                    });
                if clash {
                    sd = sd.max(pitch_pad(a, b) - halves);
                }
                if ns.wide[g + 1] || ps.wide[g + 1] {
                    // li1 passes between the pads of both columns: pad, li.3, strip, li.3, pad.
                    let pad_li = LICON_SIZE.v() + LI_ENC_LICON_DIR.v() * 2;
                    sd = sd.max(pad_li + LI_SPACE.v() * 2 + LI_WIDTH.v() - halves);
                }
                x += sd.ceil_to(GRID * 2);
            }
        }
        x += Dims::end_sd();
        strip_x.push((x0, x));
        ci += ng;
    }
    let width = (x + t.edge_margin()).max(min_width).ceil_to(t.site);

    let mut lay = Layout::default();
    let mut shapes: Vec<NetShape> = Vec::new();
    let mut net = Netlist::default();
    t.draw_frame(&mut lay, &mut shapes, width, &v);

    // Diffusions, contacts, devices.
    let mut ci = 0;
    let mut internal = 0;
    for (si, (ns, ps)) in n.iter().zip(&p).enumerate() {
        let (x0, x1) = strip_x[si];
        let ng = ns.gates.len();
        // Contact x of each region: at the ends licon.11 from the gate (the outer side then
        // holds licon.5c), between gates centred.
        let mut xs = Vec::new();
        for i in 0..=ng {
            let gate_right = |k: usize| cols[ci + k].x + cols[ci + k].l().half();
            let cx = if i == 0 {
                cols[ci].x - cols[ci].l().half() - LICON_SPACE_GATE.v() - LICON_SIZE.v()
            } else if i == ng {
                gate_right(i - 1) + LICON_SPACE_GATE.v()
            } else {
                let (a, b) = (gate_right(i - 1), cols[ci + i].x - cols[ci + i].l().half());
                snap(Nm((a.0 + b.0) / 2) - LICON_SIZE.v().half())
            };
            xs.push(cx);
        }
        sd_x.push(xs.clone());
        let mut li_span = Vec::new();
        for (row, kind, w) in [
            (ns, MosKind::Nfet01v8, wns[si]),
            (ps, MosKind::PfetHvt01v8, wps[si]),
        ] {
            let (y0, y1) = if kind.is_p() {
                (v.p_top - w, v.p_top)
            } else {
                (v.n_bot, v.n_bot + w)
            };
            lay.rect(Layer::Diff, Rect::new(x0, y0, x1, y1));
            let (off, ncut) = sd_contact_column(y1 - y0);
            let cy0 = y0 + off;
            let pitch = LICON_SIZE.v() + LICON_SPACE.v();
            let li_y0 = cy0 - LI_ENC_LICON_DIR.v();
            let li_y1 = cy0 + pitch * (ncut - 1) + LICON_SIZE.v() + LI_ENC_LICON_DIR.v();
            li_span.push((li_y0, li_y1));
            let mut names: Vec<Net> = Vec::new();
            for (i, sd) in row.sd.iter().enumerate() {
                let n = match sd {
                    Some(n) => n.clone(),
                    None => {
                        internal += 1;
                        names.push(Net(format!("_i{internal}")));
                        continue;
                    }
                };
                names.push(n.clone());
                let lx = xs[i];
                for k in 0..ncut {
                    let y = cy0 + pitch * k;
                    lay.rect(
                        Layer::Licon,
                        Rect::new(lx, y, lx + LICON_SIZE.v(), y + LICON_SIZE.v()),
                    );
                }
                // A strip on the rail's net runs into the rail.
                let rail = if kind.is_p() { t.vpwr() } else { t.vgnd() };
                let (a, b) = if n == rail {
                    if kind.is_p() {
                        (li_y0, t.height + LICON_SIZE.v().half())
                    } else {
                        (-LICON_SIZE.v().half(), li_y1)
                    }
                } else {
                    (li_y0, li_y1)
                };
                let li = Rect::new(lx, a, lx + LICON_SIZE.v(), b);
                put_li(&mut lay, &mut shapes, li, &n);
            }
            for (g, gate) in row.gates.iter().enumerate() {
                net.devices.push(Device {
                    kind,
                    d: names[g + 1].clone(),
                    g: gate.0.clone(),
                    s: names[g].clone(),
                    b: if kind.is_p() { t.vpb() } else { t.vnb() },
                    w: y1 - y0,
                    l: cols[ci + g].l_of(kind.is_p()),
                });
            }
        }
        // Wide regions with one net in both rows: one li1 strip through the pad band.
        for i in 0..=ng {
            if let (Some(a), Some(b)) = (&ns.sd[i], &ps.sd[i])
                && a == b
                && (ns.wide[i] || ps.wide[i])
            {
                let li = Rect::new(xs[i], li_span[0].1, xs[i] + LICON_SIZE.v(), li_span[1].0);
                put_li(&mut lay, &mut shapes, li, a);
            }
        }
        ci += ng;
    }

    // Gates and their contacts.
    for (i, c) in cols.iter().enumerate() {
        let line = |len: Nm| (c.x - len.half(), c.x - len.half() + len);
        let n_end = v.n_bot - POLY_ENDCAP.v();
        let p_end = v.p_top + POLY_ENDCAP.v();
        if c.split() {
            let (a, b) = line(c.ln);
            lay.rect(Layer::Poly, Rect::new(a, n_end, b, v.pad_poly(false).y1));
            let (a, b) = line(c.lp);
            lay.rect(Layer::Poly, Rect::new(a, v.pad_poly(true).y0, b, p_end));
        } else {
            let (a, b) = line(c.ln);
            lay.rect(Layer::Poly, Rect::new(a, n_end, b, p_end));
        }
        for hi in [false, true] {
            let Some(g) = c.net_in(hi) else { continue };
            let lic = v.pad_licon(hi, c.x);
            lay.rect(Layer::Licon, lic);
            let pad = v.pad_poly(hi);
            let pw = pad_w(c);
            let pad = Rect::new(c.x - pw.half(), pad.y0, c.x - pw.half() + pw, pad.y1);
            lay.rect(Layer::Poly, pad);
            let li = lic.grow_xy(LI_ENC_LICON_DIR.v(), Nm(0));
            put_li(&mut lay, &mut shapes, li, g);
            // Same gate net in the same row on the next column: join the pads, unless another
            // net's li1 passes between them (a wide region's strip through the pad band).
            let joint = cols
                .get(i + 1)
                .filter(|nx| nx.net_in(hi) == Some(g))
                .map(|nx| Rect::new(c.x, li.y0, nx.x, li.y1));
            let free = |j: &Rect| {
                !shapes
                    .iter()
                    .any(|s| s.layer == Layer::Li1 && s.net != *g && li_too_close(j, &s.rect))
            };
            if let Some(joint) = joint.filter(free) {
                lay.rect(Layer::Poly, Rect::new(joint.x0, pad.y0, joint.x1, pad.y1));
                lay.rect(Layer::Li1, joint);
                shapes.push(NetShape {
                    layer: Layer::Li1,
                    rect: joint,
                    net: g.clone(),
                });
            }
        }
    }

    finish(spec, t, width, lay, shapes, net)
}

/// The space before strip `si` (from 1): diff/tap.3, the spec's gap and its room there.
fn strip_gap(spec: &CellSpec, si: usize) -> Nm {
    DIFF_SPACE.v()
        + spec.gap
        + spec
            .room
            .iter()
            .filter(|(k, _)| *k == si)
            .map(|(_, r)| *r)
            .fold(Nm(0), |a, b| a + b)
}

/// Draw a li1 rect of `net` and hand it to the router.
fn put_li(lay: &mut Layout, shapes: &mut Vec<NetShape>, li: Rect, net: &Net) {
    lay.rect(Layer::Li1, li);
    shapes.push(NetShape {
        layer: Layer::Li1,
        rect: li,
        net: net.clone(),
    });
}

/// Would two li1 shapes of different nets break li.3?
fn li_too_close(a: &Rect, b: &Rect) -> bool {
    let s = LI_SPACE.v();
    a.x0 < b.x1 + s && b.x0 < a.x1 + s && a.y0 < b.y1 + s && b.y0 < a.y1 + s
}

fn at_least_rule(rule: Rule, what: &str, v: Nm) -> Result<()> {
    crate::error::on_grid(what, v)?;
    crate::error::at_least(rule, what, v)
}

/// Choose each column's pad rows: a split column has both; a shared column takes its
/// neighbour's row when it carries the same gate (the pads join), else the other row.
fn assign_pad_rows(cols: &mut [Column]) {
    for i in 0..cols.len() {
        if cols[i].split() {
            cols[i].low = true;
            cols[i].high = true;
            continue;
        }
        let hi = match i.checked_sub(1).map(|j| &cols[j]) {
            None => false,
            Some(prev) if !prev.split() && prev.n_gate == cols[i].n_gate => prev.high,
            Some(prev) if prev.split() => false,
            Some(prev) => !prev.high,
        };
        cols[i].low = !hi;
        cols[i].high = hi;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec(n: &str, p: &str, wn: i64, wp: i64) -> CellSpec {
        CellSpec {
            name: "cft__t".into(),
            n_row: n.into(),
            p_row: p.into(),
            wn: Nm(wn),
            wp: Nm(wp),
            l: Nm(150),
            gap: Nm(0),
            room: vec![],
            pins: vec![("A".into(), Dir::Input), ("Y".into(), Dir::Output)],
            access: vec![],
        }
    }

    /// The kit's inverter sizes (0.65/1.0) take the one-row template, in the kit's 3 sites;
    /// 0.42/0.42 keeps the two-row template.
    #[test]
    fn kit_sizes_take_one_row() {
        let t = Template::unithd();
        let kit = spec("VGND [A] Y", "VPWR [A] Y", 650, 1000);
        let r = read_rows(&kit).unwrap();
        assert!(vertical(&t, &r).unwrap().one_row);
        assert_eq!(compose(&kit, &t).unwrap().width, t.site * 3);
        let small = spec("VGND [A] Y", "VPWR [A] Y", 420, 420);
        assert!(!vertical(&t, &read_rows(&small).unwrap()).unwrap().one_row);
    }

    /// Past the kit's widths no pad row is left: refused naming licon.9.
    #[test]
    fn too_wide_names_the_rule() {
        let t = Template::unithd();
        let e = compose(&spec("VGND [A] Y", "VPWR [A] Y", 800, 1000), &t).unwrap_err();
        assert!(e.to_string().contains("licon.9"), "{e}");
    }

    /// `@W` sets a strip's devices; a width under diff/tap.2 or not a length is refused.
    #[test]
    fn strip_widths() {
        let t = Template::unithd();
        let c = compose(
            &spec(
                "@0.42 Y [A] VGND | VGND [A] Y",
                "@0.42 Y [A] VPWR | VPWR [A] Y",
                650,
                1000,
            ),
            &t,
        )
        .unwrap();
        let ws: Vec<i64> = c.netlist.devices.iter().map(|d| d.w.0).collect();
        assert_eq!(ws, vec![420, 420, 650, 1000]);
        for bad in [
            "@0.3 VGND [A] Y",
            "@x VGND [A] Y",
            "VGND [A] @0.42 Y",
            "VGND [A] Y @0.42",
        ] {
            assert!(
                compose(&spec(bad, "VPWR [A] Y", 650, 1000), &t).is_err(),
                "{bad}"
            );
        }
    }

    /// A width step inside a strip (the kit's EINVP: a 0.42 um TE inverter beside the 0.65/1.0
    /// stack on one diffusion): each gate at its width, the step region wide enough for poly.4
    /// and poly.7, the whole in the kit's 5 sites; refused on the two-row template.
    #[test]
    fn width_step_in_a_strip() {
        let t = Template::unithd();
        let s = spec(
            "@0.42 TEB [TE] VGND @0.65 [TE] ~ [A] Y",
            "@0.42 TEB [TE] VPWR @1.0 [TEB] ~ [A] Y",
            650,
            1000,
        );
        let c = compose(&s, &t).unwrap();
        let ws: Vec<i64> = c.netlist.devices.iter().map(|d| d.w.0).collect();
        assert_eq!(ws, vec![420, 650, 650, 420, 1000, 1000]);
        let narrowest = (0..band_plans(&s, &t).unwrap())
            .map(|k| compose_plan(&s, &t, Nm(0), k).unwrap().width)
            .min();
        assert_eq!(narrowest, Some(t.site * 5));
        let mut r = read_rows(&s).unwrap();
        split_offsets(&mut r.cols);
        let placed = place_one_row(&s, &t, &r, &[], Nm(0), Nm(0));
        let gap = placed.xs[1] - placed.xs[0] - Nm(150);
        assert!(gap >= POLY_SPACE_DIFF.v() + DIFF_EXT_GATE.v(), "{gap}");
        let small = spec("@0.42 Y [A] VGND @0.5 [A] Y", "Y [A] VPWR [A] Y", 420, 420);
        assert!(compose(&small, &t).is_err());
    }

    /// A track beside the pad row: the row's contacts stop one li1 track (li.1 and li.3) short
    /// of the pad row's li1 clearance, so a square of li1 fits between.
    #[test]
    fn a_track_keeps_a_lane() {
        let t = Template::unithd();
        let s = spec("VGND [A] Y", "VPWR [A] Y", 650, 1000);
        let v = vertical(&t, &read_rows(&s).unwrap()).unwrap();
        let lowest_p = |k: usize| {
            let c = compose_plan(&s, &t, Nm(0), k).unwrap();
            c.shapes
                .iter()
                .filter(|x| x.layer == Layer::Li1 && x.rect.y0 > v.lic_high)
                .map(|x| x.rect.y0)
                .min()
                .unwrap()
        };
        let p_track = TRACKS.iter().position(|k| k.p && !k.n).unwrap();
        assert!(lowest_p(0) >= v.lic_high + LI_SPACE.v());
        assert!(lowest_p(p_track) >= v.lic_high + LI_SPACE.v() * 2 + LI_WIDTH.v());
    }

    /// A split column on the one-row template: its P gate stands poly.2 beside the N gate, and
    /// each half has its own contact.
    #[test]
    fn split_column_stands_aside() {
        let t = Template::unithd();
        let s = spec("VGND [TE] ~ [A] Y", "VPWR [TEB] ~ [A] Y", 650, 1000);
        let mut r = read_rows(&s).unwrap();
        split_offsets(&mut r.cols);
        assert_eq!(r.cols[0].off, Nm(150) + POLY_SPACE.v());
        assert_eq!(r.cols[1].off, Nm(0));
        let c = compose(&s, &t).unwrap();
        let pads = |net: &str| {
            c.shapes
                .iter()
                .filter(|x| x.net.as_str() == net && x.layer == Layer::Li1)
                .count()
        };
        assert_eq!((pads("TE"), pads("TEB")), (1, 1));
    }
}
