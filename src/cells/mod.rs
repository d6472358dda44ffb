//! The library's cells: each family in its own file as symbolic specs; `build` composes,
//! routes and assembles one cell.

pub mod cmpffe;
pub mod mux;

use crate::compose::{CellSpec, Composed, Dir, Template, compose};
use crate::error::{Error, Result};
use crate::geom::Layout;
use crate::pcell::Cell;
use crate::route::{self, Problem};
use crate::tech::Layer;
use std::time::{Duration, Instant};

/// A built cell with what it took.
pub struct Built {
    pub cell: Cell,
    pub spec: CellSpec,
    pub width: crate::geom::Nm,
    pub route_time: Duration,
    pub route_attempts: usize,
}

/// One diffusion strip in each row, as composer row text.
#[derive(Clone, Debug)]
pub struct Block {
    pub n: String,
    pub p: String,
}

impl Block {
    /// The block drawn right to left.
    pub fn reversed(&self) -> Block {
        let rev = |s: &str| s.split_whitespace().rev().collect::<Vec<_>>().join(" ");
        Block {
            n: rev(&self.n),
            p: rev(&self.p),
        }
    }
}

/// A cell as blocks and the plan that places them: block numbers from 1, in order, negative
/// for a block drawn right to left.
#[derive(Clone, Debug)]
pub struct Family {
    pub name: String,
    pub blocks: Vec<Block>,
    pub plan: Vec<i32>,
    pub wn: crate::geom::Nm,
    pub wp: crate::geom::Nm,
    pub l: crate::geom::Nm,
    /// Extra space between strips (routing room), part of the plan.
    pub gap: crate::geom::Nm,
    pub pins: Vec<(String, Dir)>,
    /// Each output's Liberty function (and three-state condition).
    pub logic: Vec<crate::charz::Logic>,
}

impl Family {
    /// What characterisation needs: pins, logic, drive (the name's suffix), area, footprint.
    pub fn info(&self, width: crate::geom::Nm, height: crate::geom::Nm) -> crate::charz::CellInfo {
        let (base, drive) = self.name.rsplit_once('_').unwrap_or((&self.name, "1"));
        crate::charz::CellInfo {
            name: self.name.clone(),
            inputs: self
                .pins
                .iter()
                .filter(|p| p.1 == Dir::Input)
                .map(|p| p.0.clone())
                .collect(),
            logic: self.logic.clone(),
            drive: drive.parse().unwrap_or(1),
            area_um2: width.um() * height.um(),
            footprint: base.to_string(),
        }
    }
}

impl Family {
    /// The composer spec for a plan.
    pub fn spec(&self, plan: &[i32]) -> CellSpec {
        let pick = |k: &i32| {
            let b = &self.blocks[(k.unsigned_abs() - 1) as usize];
            if *k < 0 { b.reversed() } else { b.clone() }
        };
        let bl: Vec<Block> = plan.iter().map(pick).collect();
        CellSpec {
            name: self.name.clone(),
            n_row: bl
                .iter()
                .map(|b| b.n.clone())
                .collect::<Vec<_>>()
                .join(" | "),
            p_row: bl
                .iter()
                .map(|b| b.p.clone())
                .collect::<Vec<_>>()
                .join(" | "),
            wn: self.wn,
            wp: self.wp,
            l: self.l,
            gap: self.gap,
            pins: self.pins.clone(),
        }
    }
    /// Every plan: each order of the blocks, each block either way round.
    pub fn all_plans(&self) -> Vec<Vec<i32>> {
        let n = self.blocks.len() as i32;
        let mut perms: Vec<Vec<i32>> = vec![vec![]];
        for _ in 0..n {
            let mut next = Vec::new();
            for p in &perms {
                for k in 1..=n {
                    if !p.iter().any(|x| x.abs() == k) {
                        for s in [k, -k] {
                            let mut q = p.clone();
                            q.push(s);
                            next.push(q);
                        }
                    }
                }
            }
            perms = next;
        }
        // A plan and its mirror image are the same cell.
        let mut out: Vec<Vec<i32>> = Vec::new();
        for p in perms {
            let mirror: Vec<i32> = p.iter().rev().map(|k| -k).collect();
            if !out.contains(&mirror) {
                out.push(p);
            }
        }
        out
    }
}

/// Every cell described, in build order (including those still pending).
pub fn all_families() -> Vec<Family> {
    mux::cells()
}

/// The library: every described cell but the pending ones, under its chosen plan.
pub fn all_specs() -> Vec<CellSpec> {
    all_families()
        .iter()
        .filter(|f| !mux::PENDING.contains(&f.name.as_str()))
        .map(|f| f.spec(&f.plan))
        .collect()
}

pub fn build(spec: &CellSpec) -> Result<Built> {
    let t = Template::unithd();
    let c = compose(spec, &t)?;
    let start = Instant::now();
    // CF_NOROUTE=1 writes the composed cell unrouted, for looking at placement problems.
    let skip = std::env::var("CF_NOROUTE").is_ok_and(|v| v == "1");
    let routed = if skip {
        Ok(route::Routed::default())
    } else {
        route::route(&Problem {
            width: c.width,
            height: t.height,
            shapes: c.shapes.clone(),
            nets: c.nets.clone(),
        })
    }
    .map_err(|e| Error::Cannot(format!("{}: {e}", spec.name)))?;
    let route_time = start.elapsed();
    let mut layout = c.layout.clone();
    for s in &routed.shapes {
        layout.rect(s.layer, s.rect);
    }
    if !skip {
        let mut all = c.shapes.clone();
        all.extend(routed.shapes.iter().cloned());
        label_pins(&c, &all, &mut layout)?;
    }
    Ok(Built {
        cell: Cell {
            name: spec.name.clone(),
            layout,
            netlist: c.netlist.clone(),
        },
        spec: spec.clone(),
        width: c.width,
        route_time,
        route_attempts: routed.attempts,
    })
}

/// Where a block router can land an mcon on li1 shape `pin`: a met1 pad (m1.4 / m1.5 around
/// the mcon) keeping m1.2 from every met1 shape of the cell and half of it from the cell's
/// left and right edges.
fn access_pad(
    width: crate::geom::Nm,
    met1: &[crate::geom::Rect],
    pin: &crate::geom::Rect,
) -> Option<crate::geom::Rect> {
    use crate::geom::{Nm, Point, Rect};
    use crate::tech::rules::*;
    let (pw, ph) = (
        MCON_SIZE.v() + M1_ENC_MCON.v() * 2,
        MCON_SIZE.v() + M1_ENC_MCON_DIR.v() * 2,
    );
    let half = MCON_SIZE.v().half();
    let s2 = M1_SPACE.v().0 * M1_SPACE.v().0;
    let mut y = pin.y0 + half;
    while y <= pin.y1 - half {
        let mut x = pin.x0 + half;
        while x <= pin.x1 - half {
            let pad = Rect::centered(Point::new(x, y), pw, ph);
            let clear = met1.iter().all(|r| {
                let dx = (r.x0 - pad.x1).max(pad.x0 - r.x1).max(Nm(0)).0;
                let dy = (r.y0 - pad.y1).max(pad.y0 - r.y1).max(Nm(0)).0;
                dx * dx + dy * dy >= s2
            });
            if clear && pad.x0 >= M1_SPACE.v().half() && pad.x1 <= width - M1_SPACE.v().half() {
                return Some(pad);
            }
            x += Nm(5);
        }
        y += Nm(5);
    }
    None
}

/// Each signal pin is labelled on an li1 shape of its net where a block router can land an
/// mcon (see `access_pad`): the composer's shape first (an output's source/drain strip, an
/// input's gate pad), then any other li1 of the net.
fn label_pins(c: &Composed, all: &[crate::compose::NetShape], layout: &mut Layout) -> Result<()> {
    let met1: Vec<crate::geom::Rect> = all
        .iter()
        .filter(|s| s.layer == Layer::Met1)
        .map(|s| s.rect)
        .collect();
    for (pin, dir) in &c.spec.pins {
        let mut cands: Vec<&crate::compose::NetShape> = all
            .iter()
            .filter(|s| s.layer == Layer::Li1 && s.net.as_str() == pin)
            .collect();
        // composer shapes come first in `all`; among them prefer the tallest strip for an
        // output and the widest pad for an input
        let key = |s: &crate::compose::NetShape| match dir {
            Dir::Output | Dir::Tristate => (s.rect.height(), s.rect.x0),
            Dir::Input => (s.rect.width(), s.rect.x0),
        };
        let n_comp = c.shapes.len();
        let pos = |s: &crate::compose::NetShape| {
            all.iter()
                .position(|a| std::ptr::eq(a, s))
                .unwrap_or(usize::MAX)
        };
        cands.sort_by(|a, b| {
            ((pos(a) >= n_comp), std::cmp::Reverse(key(a)))
                .cmp(&((pos(b) >= n_comp), std::cmp::Reverse(key(b))))
        });
        // Until the router keeps pin access free (open in issue 4), a pin without a clear
        // place falls back to its composer shape.
        let open = cands
            .iter()
            .find(|s| access_pad(c.width, &met1, &s.rect).is_some());
        let has_met1 = all
            .iter()
            .any(|x| x.layer == Layer::Met1 && x.net.as_str() == pin);
        if open.is_none() && !has_met1 {
            eprintln!(
                "{}: pin {pin}: no met1, and no li1 shape with room for an mcon and its met1 pad",
                c.name
            );
        }
        let s = open
            .or_else(|| cands.first())
            .ok_or_else(|| Error::Cannot(format!("{}: pin {pin} has no li1 shape", c.name)))?;
        layout.label(Layer::Li1, pin, s.rect);
        // The net's met1 is part of the pin too (a block router reaches the pin there when the
        // li1 is covered by other nets' met1).
        for m in all
            .iter()
            .filter(|x| x.layer == Layer::Met1 && x.net.as_str() == pin)
        {
            layout.label(Layer::Met1, pin, m.rect);
        }
    }
    Ok(())
}
