//! The library's cells: each family in its own file as symbolic specs; `build` composes,
//! routes and assembles one cell.

pub mod mux;

use crate::compose::{compose, CellSpec, Composed, Dir, Template};
use crate::error::{Error, Result};
use crate::geom::Layout;
use crate::pcell::Cell;
use crate::route::{self, Problem};
use crate::tech::Layer;
use std::time::{Duration, Instant};

/// A built cell with what it took.
pub struct Built {
    pub cell: Cell,
    pub width: crate::geom::Nm,
    pub route_time: Duration,
    pub route_attempts: usize,
}

/// Every cell of the library, in build order.
pub fn all_specs() -> Vec<CellSpec> {
    mux::specs()
}

pub fn build(spec: &CellSpec) -> Result<Built> {
    let t = Template::unithd();
    let c = compose(spec, &t)?;
    let start = Instant::now();
    // CF_NOROUTE=1 writes the composed cell unrouted, for looking at placement problems.
    let skip = std::env::var("CF_NOROUTE").is_ok_and(|v| v == "1");
    let routed = if skip { Ok(route::Routed::default()) } else { route::route(&Problem { width: c.width, height: t.height, shapes: c.shapes.clone(), nets: c.nets.clone() })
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
        cell: Cell { name: spec.name.clone(), layout, netlist: c.netlist.clone() },
        width: c.width,
        route_time,
        route_attempts: routed.attempts,
    })
}

/// Each signal pin is labelled on one li1 shape of its net drawn by the composer: an output
/// on a source/drain strip, an input on its gate pad.
fn label_pins(c: &Composed, layout: &mut Layout) -> Result<()> {
    for (pin, dir) in &c.spec.pins {
        let cands: Vec<&crate::compose::NetShape> = c.shapes.iter().filter(|s| s.layer == Layer::Li1 && s.net.as_str() == pin).collect();
        let best = match dir {
            Dir::Output => cands.iter().max_by_key(|s| (s.rect.height(), s.rect.x0)),
            Dir::Input => cands.iter().max_by_key(|s| (s.rect.width(), s.rect.x0)),
        };
        let s = best.ok_or_else(|| Error::Cannot(format!("{}: pin {pin} has no li1 shape", c.name)))?;
        layout.label(Layer::Li1, pin, s.rect);
    }
    Ok(())
}
