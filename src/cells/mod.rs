//! The library's cells: each family in its own file as symbolic specs; `build` composes,
//! routes and assembles one cell.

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
        label_pins(&c, &mut layout)?;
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

/// Each signal pin is labelled on one li1 shape of its net drawn by the composer: an output
/// on a source/drain strip, an input on its gate pad.
fn label_pins(c: &Composed, layout: &mut Layout) -> Result<()> {
    for (pin, dir) in &c.spec.pins {
        let cands: Vec<&crate::compose::NetShape> = c
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Li1 && s.net.as_str() == pin)
            .collect();
        let best = match dir {
            Dir::Output | Dir::Tristate => {
                cands.iter().max_by_key(|s| (s.rect.height(), s.rect.x0))
            }
            Dir::Input => cands.iter().max_by_key(|s| (s.rect.width(), s.rect.x0)),
        };
        let s =
            best.ok_or_else(|| Error::Cannot(format!("{}: pin {pin} has no li1 shape", c.name)))?;
        layout.label(Layer::Li1, pin, s.rect);
    }
    Ok(())
}
