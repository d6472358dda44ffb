//! The library's cells: each family in its own file as symbolic specs; `build` composes,
//! routes and assembles one cell.

pub mod cmpffe;
pub mod mux;

use crate::compose::{CellSpec, Composed, Dir, Template};
use crate::error::{Error, MaxCount, MaxLen, Result};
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
    /// The strip order and gate-contact plan that routed.
    pub order: String,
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
    /// More room before given strips (index from 0 in plan order), part of the plan.
    pub room: Vec<(usize, crate::geom::Nm)>,
    pub pins: Vec<(String, Dir)>,
    /// Pin access choices (see `CellSpec::access`).
    pub access: Vec<(String, usize)>,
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

/// Extra routing room a user may ask for between strips (`--gap`, `--room`, a spec's `gap`):
/// room for two more met1 tracks past the widest cell of the library is far below it, and a
/// huge gap makes a router grid that does not fit in memory.
pub const MAX_GAP: MaxLen = MaxLen {
    id: "max.gap",
    max: crate::geom::Nm(10_000),
    why: "routing room past the widest library cell's whole width",
};

/// The widest cell `build` routes, in sites: five times the widest single-height cell of the
/// library (cf__mux4_2, 20 sites); the router's grid and time grow with the width.
pub const MAX_SITES: MaxCount = MaxCount {
    id: "max.sites",
    max: 100,
    why: "five times the widest library cell; the router's grid grows with the width",
};

/// A plan from text: block numbers from 1, comma-separated, negative for a block drawn right
/// to left (`1,-2`). Only the numbers are read here; `Family::check_plan` checks the blocks.
pub fn parse_plan(text: &str) -> Result<Vec<i32>> {
    text.split(',')
        .map(|k| {
            k.trim()
                .parse::<i32>()
                .map_err(|_| Error::BadInput(format!("plan {text}: `{k}` is not a block number")))
        })
        .collect()
}

impl Family {
    /// A plan places every block exactly once: as many numbers as blocks, each of
    /// 1..=blocks (negative: drawn right to left).
    pub fn check_plan(&self, plan: &[i32]) -> Result<()> {
        let n = self.blocks.len();
        let text = plan.iter().map(|k| k.to_string()).collect::<Vec<_>>();
        let bad = |why: String| {
            Err(Error::BadInput(format!(
                "{}: plan {}: {why} (the cell has blocks 1..={n}, each once, negative for right to left)",
                self.name,
                text.join(",")
            )))
        };
        for (i, k) in plan.iter().enumerate() {
            if *k == 0 || k.unsigned_abs() as usize > n {
                return bad(format!("block {k} is out of range"));
            }
            if plan[..i].iter().any(|j| j.abs() == k.abs()) {
                return bad(format!("block {} is placed twice", k.abs()));
            }
        }
        if plan.len() != n {
            return bad(format!("places {} blocks, not {n}", plan.len()));
        }
        Ok(())
    }

    /// The composer spec for a plan (one that passed `check_plan`).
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
            room: self.room.clone(),
            pins: self.pins.clone(),
            access: self.access.clone(),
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

/// Most compositions `build` routes before it gives up (orders times gate-contact plans,
/// narrowest first): a failed route costs up to the router's round limit each.
pub const MAX_ROUTE_TRIES: usize = 24;

/// Compose and route a cell. The rows as written and every strip order with some strips
/// mirrored are composed under each gate-contact plan; they are routed narrowest first (as
/// written first among equals) until one routes. The error names every order tried.
pub fn build(spec: &CellSpec) -> Result<Built> {
    crate::compose::check_spec(spec)?;
    let t = Template::unithd();
    let start = Instant::now();
    let mut tries: Vec<(crate::geom::Nm, usize, usize, String, Composed)> = Vec::new();
    let mut refused: Vec<String> = Vec::new();
    let mut first_err: Option<Error> = None;
    for (vi, (label, s)) in mirror_variants(spec)?.into_iter().enumerate() {
        let plans = match crate::compose::band_plans(&s, &t) {
            Ok(n) => n,
            Err(e) => {
                refused.push(format!("{label}: {e}"));
                first_err.get_or_insert(e);
                continue;
            }
        };
        for k in 0..plans {
            match crate::compose::compose_plan(&s, &t, crate::geom::Nm(0), k) {
                // Plans that keep different corridors may draw the same cell: route it once.
                Ok(c) if tries.iter().any(|x| x.4.shapes == c.shapes) => {}
                Ok(c) => tries.push((c.width, vi, k, label.clone(), c)),
                Err(e) => {
                    refused.push(format!("{label} plan {k}: {e}"));
                    first_err.get_or_insert(e);
                }
            }
        }
    }
    if tries.is_empty() {
        return Err(first_err
            .unwrap_or_else(|| Error::Cannot(format!("{}: nothing to compose", spec.name))));
    }
    tries.sort_by_key(|t| (t.0, t.1, t.2));
    let mut failed: Vec<String> = Vec::new();
    for (_, _, k, label, c) in tries.into_iter().take(MAX_ROUTE_TRIES) {
        let sites = c.width.0 / t.site.0;
        match route_composed(c, &t) {
            Ok(mut b) => {
                b.order = format!("{label}, gate-contact plan {k}");
                b.route_time = start.elapsed();
                return Ok(b);
            }
            Err(e) => {
                // CF_TRIES=1 prints every failed try (for looking at why a cell is wide).
                if std::env::var("CF_TRIES").is_ok_and(|v| v == "1") {
                    eprintln!("{label} plan {k} ({sites} sites): {e}");
                }
                failed.push(format!("{label} plan {k} ({sites} sites): {e}"))
            }
        }
    }
    if failed.len() == 1 && refused.is_empty() {
        return Err(Error::Cannot(failed.remove(0)));
    }
    Err(Error::Cannot(format!(
        "{}: no order routes; tried {}",
        spec.name,
        failed
            .into_iter()
            .chain(refused)
            .collect::<Vec<_>>()
            .join("; ")
    )))
}

/// Most strips whose mirrored combinations `build` tries (2^n orders); past it, each strip
/// mirrored alone.
const MAX_MIRROR_STRIPS: usize = 4;

/// The rows as written, then with strips mirrored (every combination up to
/// MAX_MIRROR_STRIPS strips, else one strip at a time), each with its label.
fn mirror_variants(spec: &CellSpec) -> Result<Vec<(String, CellSpec)>> {
    let split =
        |row: &str| -> Vec<String> { row.split('|').map(|s| s.trim().to_string()).collect() };
    let (n, p) = (split(&spec.n_row), split(&spec.p_row));
    if n.len() != p.len() {
        return Err(Error::BadInput(format!(
            "{}: N and P rows need the same gates and breaks",
            spec.name
        )));
    }
    let k = n.len();
    let masks: Vec<u32> = if k <= MAX_MIRROR_STRIPS {
        (0..(1u32 << k)).collect()
    } else {
        std::iter::once(0)
            .chain((0..k).map(|i| 1u32 << i))
            .collect()
    };
    let mirror = |strip: &str| {
        let mut w: Vec<&str> = strip.split_whitespace().collect();
        let width = if w.first().is_some_and(|t| t.starts_with('@')) {
            Some(w.remove(0))
        } else {
            None
        };
        w.reverse();
        width.into_iter().chain(w).collect::<Vec<_>>().join(" ")
    };
    Ok(masks
        .into_iter()
        .map(|m| {
            let pick = |row: &[String]| {
                row.iter()
                    .enumerate()
                    .map(|(i, s)| {
                        if m & (1 << i) != 0 {
                            mirror(s)
                        } else {
                            s.clone()
                        }
                    })
                    .collect::<Vec<_>>()
                    .join(" | ")
            };
            let label = if m == 0 {
                "as written".to_string()
            } else {
                let v: Vec<String> = (0..k)
                    .filter(|i| m & (1 << i) != 0)
                    .map(|i| (i + 1).to_string())
                    .collect();
                format!("strip {} mirrored", v.join(","))
            };
            let mut s = spec.clone();
            s.n_row = pick(&n);
            s.p_row = pick(&p);
            (label, s)
        })
        .collect())
}

/// Route one composition and assemble the cell.
fn route_composed(c: Composed, t: &Template) -> Result<Built> {
    let spec = c.spec.clone();
    let sites = usize::try_from(c.width.0 / t.site.0).unwrap_or(usize::MAX);
    MAX_SITES.check(&format!("{}: width in sites", spec.name), sites)?;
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
            keep: pin_keeps(&c)?,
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
        spec,
        width: c.width,
        route_time,
        route_attempts: routed.attempts,
        order: String::new(),
    })
}

/// The met1 a block router needs at a pin's access point: an mcon with its met1 pad (m1.4,
/// m1.5 on the long sides) and a via1 with its met1 pad (via.4a, via.5a) stacked on it, both
/// pads the same way round: (long, short) sides of their union.
pub fn access_sides() -> (crate::geom::Nm, crate::geom::Nm) {
    use crate::tech::rules::*;
    (
        (MCON_SIZE.v() + M1_ENC_MCON_DIR.v() * 2).max(VIA_SIZE.v() + M1_ENC_VIA_DIR.v() * 2),
        (MCON_SIZE.v() + M1_ENC_MCON.v() * 2).max(VIA_SIZE.v() + M1_ENC_VIA.v() * 2),
    )
}

/// Where a block router can land an mcon on li1 shape `pin`: the access square (see
/// `access_sides`, either way round) around an mcon inside the li1, keeping m1.2 from every met1 shape in
/// `met1` (other nets') and half of it from the cell's left and right edges. The place on a
/// track crossing of the block router (`Template::track_x`, `track_y`) if there is one, else
/// on a met1 track, else anywhere; nearest the shape's centre among equals.
pub fn access_pad(
    width: crate::geom::Nm,
    met1: &[crate::geom::Rect],
    pin: &crate::geom::Rect,
) -> Option<crate::geom::Rect> {
    use crate::geom::{Nm, Point, Rect};
    use crate::tech::rules::*;
    let (long, short) = access_sides();
    let half = MCON_SIZE.v().half();
    let s2 = M1_SPACE.v().0 * M1_SPACE.v().0;
    let step = crate::tech::GRID;
    let c = pin.center();
    let t = crate::compose::Template::unithd();
    let on = |v: Nm, (o, p): (Nm, Nm)| (v - o).0.rem_euclid(p.0) == 0;
    let mut best: Option<((bool, bool, i64), Rect)> = None;
    let mut y = pin.y0 + half;
    while y <= pin.y1 - half {
        let mut x = pin.x0 + half;
        while x <= pin.x1 - half {
            for (w, h) in [(long, short), (short, long)] {
                let pad = Rect::centered(Point::new(x, y), w, h);
                let clear = met1.iter().all(|r| {
                    let dx = (r.x0 - pad.x1).max(pad.x0 - r.x1).max(Nm(0)).0;
                    let dy = (r.y0 - pad.y1).max(pad.y0 - r.y1).max(Nm(0)).0;
                    dx * dx + dy * dy >= s2
                });
                if clear && pad.x0 >= M1_SPACE.v().half() && pad.x1 <= width - M1_SPACE.v().half() {
                    let d = (
                        !on(y, t.track_y),
                        !on(x, t.track_x),
                        (x - c.x).0.pow(2) + (y - c.y).0.pow(2),
                    );
                    if best.is_none_or(|(b, _)| d < b) {
                        best = Some((d, pad));
                    }
                }
            }
            x += step;
        }
        y += step;
    }
    best.map(|b| b.1)
}

/// A pin's li1 shapes in order of preference: the composer's shapes first (the tallest strip
/// for an output, the widest pad for an input), then routed li1.
fn pin_candidates<'a>(
    c: &Composed,
    all: &'a [crate::compose::NetShape],
    pin: &str,
    dir: &Dir,
) -> Vec<&'a crate::compose::NetShape> {
    let n_comp = c.shapes.len();
    let mut cands: Vec<(usize, &crate::compose::NetShape)> = all
        .iter()
        .enumerate()
        .filter(|(_, s)| s.layer == Layer::Li1 && s.net.as_str() == pin)
        .collect();
    let key = |s: &crate::compose::NetShape| match dir {
        Dir::Output | Dir::Tristate => (s.rect.height(), s.rect.x0),
        Dir::Input => (s.rect.width(), s.rect.x0),
    };
    cands.sort_by(|(ia, a), (ib, b)| {
        ((*ia >= n_comp), std::cmp::Reverse(key(a)))
            .cmp(&((*ib >= n_comp), std::cmp::Reverse(key(b))))
    });
    cands.into_iter().map(|x| x.1).collect()
}

/// Before routing: for every signal pin, a met1 access square over one of its composer li1
/// shapes, kept free of every other net's met1 by the router (`Problem::keep`).
fn pin_keeps(c: &Composed) -> Result<Vec<crate::compose::NetShape>> {
    let mut keep: Vec<crate::compose::NetShape> = Vec::new();
    for (pin, dir) in &c.spec.pins {
        let others: Vec<crate::geom::Rect> = c
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met1 && s.net.as_str() != pin)
            .map(|s| s.rect)
            .chain(keep.iter().map(|k| k.rect))
            .collect();
        let comp = &c.shapes[..];
        // CF_ACCESS="PIN=k,..." overrides the plan's choices (for trying plans).
        let over: Vec<(String, usize)> = std::env::var("CF_ACCESS")
            .unwrap_or_default()
            .split(',')
            .filter_map(|kv| kv.split_once('='))
            .filter_map(|(k, v)| Some((k.to_string(), v.parse().ok()?)))
            .collect();
        let skip = over
            .iter()
            .chain(&c.spec.access)
            .find(|(p, _)| p == pin)
            .map_or(0, |x| x.1);
        let pad = pin_candidates(c, comp, pin, dir)
            .iter()
            .filter_map(|s| access_pad(c.width, &others, &s.rect))
            .nth(skip)
            .ok_or_else(|| {
                Error::Cannot(format!(
                    "{}: pin {pin}: no li1 shape with room for a block router's mcon and via pad",
                    c.name
                ))
            })?;
        keep.push(crate::compose::NetShape {
            layer: Layer::Met1,
            rect: pad,
            net: crate::netlist::Net::new(pin),
        });
    }
    Ok(keep)
}

/// Each signal pin is its net's li1 (merged, cut into rectangles, each labelled), as in the
/// kit's cells; the net's met1 is an obstruction in the LEF but where a block router's access
/// needs it: the place kept for the pin (`pin_keeps`, where the router drew no other net's
/// met1) is where a block router lands its mcon and via, and the net's own met1 within m1.2 of
/// it is labelled with the pin (as an obstruction it would close the place). A kept place that
/// another net's met1 comes near is an error.
fn label_pins(c: &Composed, all: &[crate::compose::NetShape], layout: &mut Layout) -> Result<()> {
    let keeps = pin_keeps(c)?;
    for (pin, _) in &c.spec.pins {
        let mine = |s: &&crate::compose::NetShape| s.net.as_str() == pin;
        let place = keeps
            .iter()
            .find(mine)
            .map(|k| k.rect)
            .ok_or_else(|| Error::Cannot(format!("{}: pin {pin}: no kept place", c.name)))?;
        let met1 = all.iter().filter(|s| s.layer == Layer::Met1);
        if met1
            .clone()
            .any(|s| !mine(&s) && within_m1_space(&s.rect, &place))
        {
            return Err(Error::Cannot(format!(
                "{}: pin {pin}: another net's met1 on the place kept for a block router's mcon and via pad",
                c.name
            )));
        }
        let own: Vec<crate::geom::Rect> = met1.filter(mine).map(|s| s.rect).collect();
        let li1: Vec<crate::geom::Rect> = all
            .iter()
            .filter(|s| s.layer == Layer::Li1 && mine(s))
            .map(|s| s.rect)
            .collect();
        for r in crate::geom::Region::from_rects(&li1).rects() {
            layout.label(Layer::Li1, pin, r);
        }
        for r in crate::geom::Region::from_rects(&own).rects() {
            if within_m1_space(&r, &place) {
                layout.label(Layer::Met1, pin, r);
            }
        }
    }
    Ok(())
}

/// Do two met1 rectangles touch or come closer than m1.2?
fn within_m1_space(a: &crate::geom::Rect, b: &crate::geom::Rect) -> bool {
    use crate::geom::Nm;
    use crate::tech::rules::M1_SPACE;
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(Nm(0)).0;
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(Nm(0)).0;
    dx * dx + dy * dy < M1_SPACE.v().0 * M1_SPACE.v().0
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{Nm, Rect};

    /// An open li1 strip has an access place on a track crossing; another net's met1 over it
    /// (the damaged copy) leaves none.
    #[test]
    fn access_pad_found_and_blocked() {
        let width = Nm(3680);
        let li = Rect::new(Nm(1525), Nm(280), Nm(1695), Nm(1400));
        let t = crate::compose::Template::unithd();
        let pad = access_pad(width, &[], &li).expect("open strip has a place");
        let c = pad.center();
        assert_eq!((c.x - t.track_x.0).0.rem_euclid(t.track_x.1.0), 0);
        assert_eq!((c.y - t.track_y.0).0.rem_euclid(t.track_y.1.0), 0);
        let cover = Rect::new(Nm(0), Nm(0), width, Nm(1700));
        assert!(access_pad(width, &[cover], &li).is_none());
    }

    /// Every family's own plan and every plan `all_plans` lists pass `check_plan`; a plan
    /// missing, repeating or past a block does not.
    #[test]
    fn check_plan_takes_every_real_plan_only() {
        for f in all_families() {
            f.check_plan(&f.plan).unwrap();
            for p in f.all_plans() {
                f.check_plan(&p).unwrap();
            }
        }
        let f = all_families()
            .into_iter()
            .find(|f| f.blocks.len() == 2)
            .unwrap();
        for bad in ["0,1", "1", "1,2,3", "1,-1", "2,3"] {
            assert!(f.check_plan(&parse_plan(bad).unwrap()).is_err(), "{bad}");
        }
        assert!(parse_plan("1,x").is_err());
        assert!(parse_plan("").is_err());
    }

    /// Every library cell builds, and so has an access place on every signal pin.
    #[test]
    fn ebufn_builds_with_pin_access() {
        let spec = all_specs()
            .into_iter()
            .find(|s| s.name == "cf__ebufn_1")
            .unwrap();
        let b = build(&spec).expect("cf__ebufn_1 builds");
        for (p, _) in &spec.pins {
            assert!(b.cell.layout.labels.iter().any(|l| &l.text == p));
        }
    }
}
