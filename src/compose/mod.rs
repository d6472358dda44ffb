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
//! shared only when both halves have the same net and length.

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
    Gate(Net, Option<Nm>),
    Break,
}

fn parse_row(name: &str, row: &str) -> Result<Vec<Tok>> {
    let mut toks = Vec::new();
    for w in row.split_whitespace() {
        let t = if w == "|" {
            Tok::Break
        } else if w == "~" {
            Tok::Sd(None, false)
        } else if let Some(g) = w.strip_prefix('[').and_then(|g| g.strip_suffix(']')) {
            match g.split_once(':') {
                None => Tok::Gate(Net::new(g), None),
                Some((n, l)) => Tok::Gate(
                    Net::new(n),
                    Some(Nm::parse_um(l).ok_or_else(|| {
                        Error::BadInput(format!("{name}: gate `{w}`: length {l} is not in um"))
                    })?),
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
                "{name}: row `{row}` must read net [gate] net ... per diffusion strip"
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
    pub x: Nm,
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

/// A diffusion strip of one row: its source/drain nets, gate nets and wide flags.
struct Strip(Vec<Option<Net>>, Vec<(Net, Option<Nm>)>, Vec<bool>);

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
            let g = s
                .iter()
                .skip(1)
                .step_by(2)
                .map(|t| {
                    if let Tok::Gate(n, l) = t {
                        (n.clone(), *l)
                    } else {
                        unreachable!()
                    }
                })
                .collect();
            Strip(sd, g, wide)
        })
        .collect()
}

// Columns, regions and rows are parallel arrays indexed together.
#[allow(clippy::needless_range_loop)]
pub fn compose(spec: &CellSpec, t: &Template) -> Result<Composed> {
    compose_wide(spec, t, Nm(0))
}

/// `compose`, made at least `min_width` wide (rows of a multi-height cell share a width).
#[allow(clippy::needless_range_loop)]
pub fn compose_wide(spec: &CellSpec, t: &Template, min_width: Nm) -> Result<Composed> {
    let name = spec.name.as_str();
    at_least_rule(MOS_WIDTH, "Wn", spec.wn)?;
    at_least_rule(MOS_WIDTH, "Wp", spec.wp)?;
    at_least_rule(POLY_WIDTH, "L", spec.l)?;
    let n = strips(&parse_row(name, &spec.n_row)?);
    let p = strips(&parse_row(name, &spec.p_row)?);
    let shape_ok = n.len() == p.len() && n.iter().zip(&p).all(|(a, b)| a.1.len() == b.1.len());
    if !shape_ok {
        return Err(Error::BadInput(format!(
            "{name}: N and P rows need the same gates and breaks"
        )));
    }
    let v = template::Vertical::new(t, spec.wn, spec.wp)?;
    let l = spec.l;

    // Columns and their pad rows.
    let mut cols: Vec<Column> = Vec::new();
    let mut col_strip: Vec<usize> = Vec::new();
    for (si, (ns, ps)) in n.iter().zip(&p).enumerate() {
        for ((ng, nl), (pg, pl)) in ns.1.iter().zip(&ps.1) {
            let ln = nl.unwrap_or(l);
            let lp = pl.unwrap_or(l);
            at_least_rule(POLY_WIDTH, "L", ln)?;
            at_least_rule(POLY_WIDTH, "L", lp)?;
            cols.push(Column {
                n_gate: ng.clone(),
                p_gate: pg.clone(),
                ln,
                lp,
                x: Nm(0),
                low: false,
                high: false,
            });
            col_strip.push(si);
        }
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
            x += DIFF_SPACE.v() + spec.gap;
            x += spec
                .room
                .iter()
                .filter(|(k, _)| *k == si)
                .map(|(_, r)| *r)
                .fold(Nm(0), |a, b| a + b);
        }
        let x0 = x;
        x += Dims::end_sd();
        let ng = ns.1.len();
        for g in 0..ng {
            let lg = cols[ci + g].l();
            cols[ci + g].x = x + lg.half();
            x += lg;
            if g + 1 < ng {
                let contacted = ns.0[g + 1].is_some() || ps.0[g + 1].is_some();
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
                if ns.2[g + 1] || ps.2[g + 1] {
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
    let _ = col_strip;

    let mut lay = Layout::default();
    let mut shapes: Vec<NetShape> = Vec::new();
    let mut net = Netlist::default();
    t.draw_frame(&mut lay, &mut shapes, width, &v);

    // Diffusions, contacts, devices.
    let mut ci = 0;
    let mut internal = 0;
    for (si, (ns, ps)) in n.iter().zip(&p).enumerate() {
        let (x0, x1) = strip_x[si];
        let ng = ns.1.len();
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
        for (row, kind) in [(ns, MosKind::Nfet01v8), (ps, MosKind::PfetHvt01v8)] {
            let (y0, y1) = if kind.is_p() {
                (v.p_bot, v.p_top)
            } else {
                (v.n_bot, v.n_top)
            };
            lay.rect(Layer::Diff, Rect::new(x0, y0, x1, y1));
            let (off, ncut) = sd_contact_column(y1 - y0);
            let cy0 = y0 + off;
            let pitch = LICON_SIZE.v() + LICON_SPACE.v();
            let li_y0 = cy0 - LI_ENC_LICON_DIR.v();
            let li_y1 = cy0 + pitch * (ncut - 1) + LICON_SIZE.v() + LI_ENC_LICON_DIR.v();
            li_span.push((li_y0, li_y1));
            let mut names: Vec<Net> = Vec::new();
            for (i, sd) in row.0.iter().enumerate() {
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
                lay.rect(Layer::Li1, li);
                shapes.push(NetShape {
                    layer: Layer::Li1,
                    rect: li,
                    net: n.clone(),
                });
            }
            for (g, gate) in row.1.iter().enumerate() {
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
            if let (Some(a), Some(b)) = (&ns.0[i], &ps.0[i])
                && a == b
                && (ns.2[i] || ps.2[i])
            {
                let li = Rect::new(xs[i], li_span[0].1, xs[i] + LICON_SIZE.v(), li_span[1].0);
                lay.rect(Layer::Li1, li);
                shapes.push(NetShape {
                    layer: Layer::Li1,
                    rect: li,
                    net: a.clone(),
                });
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
            lay.rect(Layer::Li1, li);
            shapes.push(NetShape {
                layer: Layer::Li1,
                rect: li,
                net: g.clone(),
            });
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

    // Ports: signal pins in the given order, then the kit's power pins.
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
        name: name.to_string(),
        width,
        layout: lay,
        shapes,
        nets,
        netlist: net,
        spec: spec.clone(),
    })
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
