//! Damaged copies that the checks must catch. Made by code on copies in `build/`, never on
//! committed sources.

use crate::error::{Error, Result};
use crate::geom::{Layout, Nm, Point, Rect};
use crate::tech::{Layer, rules};

/// The distance between two rectangles along x or y, with the direction that closes it.
fn separation(a: &Rect, b: &Rect) -> (Nm, Nm, Nm) {
    // (gap, dx, dy): moving `a` by (dx, dy) per nm reduces the gap
    let gaps = [
        (b.x0 - a.x1, Nm(1), Nm(0)),
        (a.x0 - b.x1, Nm(-1), Nm(0)),
        (b.y0 - a.y1, Nm(0), Nm(1)),
        (a.y0 - b.y1, Nm(0), Nm(-1)),
    ];
    gaps.into_iter().max_by_key(|g| g.0).unwrap()
}

/// Move the `mover` shape nearest to any `target` shape `by` towards it: a spacing cut.
pub fn shift_toward(lay: &Layout, mover: Layer, target: Layer, by: Nm) -> Result<Layout> {
    let mut best: Option<(Nm, usize, Nm, Nm)> = None;
    for (i, s) in lay
        .shapes
        .iter()
        .enumerate()
        .filter(|(_, s)| s.layer == mover)
    {
        for t in lay.on(target) {
            let (gap, dx, dy) = separation(&s.rect, t);
            if gap > Nm(0) && best.is_none_or(|b| gap < b.0) {
                best = Some((gap, i, dx, dy));
            }
        }
    }
    let (gap, i, dx, dy) =
        best.ok_or_else(|| Error::Cannot(format!("no {mover} shape apart from a {target} shape")))?;
    let mut out = lay.clone();
    let r = out.shapes[i].rect;
    out.shapes[i].rect = r.translate(Nm(dx.0 * by.0), Nm(dy.0 * by.0));
    eprintln!(
        "damage: moved {mover} at ({}, {}) um {} nm toward {target} (gap was {} um)",
        r.x0, r.y0, by.0, gap
    );
    Ok(out)
}

/// Remove the licon of a gate contact (on poly, off diffusion): the gate loses its terminal.
pub fn remove_gate_contact(lay: &Layout) -> Result<Layout> {
    let polys: Vec<Rect> = lay.on(Layer::Poly).copied().collect();
    let diffs: Vec<Rect> = lay.on(Layer::Diff).copied().collect();
    let i = lay
        .shapes
        .iter()
        .position(|s| {
            s.layer == Layer::Licon
                && polys.iter().any(|p| p.contains_rect(&s.rect))
                && !diffs.iter().any(|d| d.overlaps(&s.rect))
        })
        .ok_or_else(|| Error::Cannot("no gate contact to remove".into()))?;
    let mut out = lay.clone();
    let r = out.shapes.remove(i).rect;
    eprintln!("damage: removed gate licon at ({}, {}) um", r.x0, r.y0);
    Ok(out)
}

/// Scale the `w=` of the first device line of a SPICE netlist by `percent`.
pub fn scale_first_w(spice: &str, percent: i64) -> Result<String> {
    let mut done = false;
    let mut out = String::new();
    for line in spice.lines() {
        let mut l = line.to_string();
        if !done
            && line.starts_with('X')
            && let Some(p) = line.find(" w=")
        {
            let rest = &line[p + 3..];
            let end = rest.find(' ').unwrap_or(rest.len());
            let w = Nm::parse_um(&rest[..end])
                .ok_or_else(|| Error::BadInput(format!("bad w in `{line}`")))?;
            let nw = Nm(w.0 * (100 + percent) / 100);
            l = format!("{} w={}{}", &line[..p], nw, &rest[end..]);
            eprintln!("damage: w {} -> {} um in `{}`", w, nw, &line[..p]);
            done = true;
        }
        out.push_str(&l);
        out.push('\n');
    }
    if !done {
        return Err(Error::Cannot("no device line with w=".into()));
    }
    Ok(out)
}

/// Drop the first `rect` under `<< section >>` of a `.mag` file.
pub fn drop_mag_rect(mag: &str, section: &str) -> Result<String> {
    let head = format!("<< {section} >>");
    let lines: Vec<&str> = mag.lines().collect();
    let at = lines
        .iter()
        .position(|l| *l == head)
        .ok_or_else(|| Error::Cannot(format!("no {head} in the .mag")))?;
    let mut out: Vec<&str> = lines.clone();
    if !out.get(at + 1).is_some_and(|l| l.starts_with("rect ")) {
        return Err(Error::Cannot(format!("no rect under {head}")));
    }
    out.remove(at + 1);
    Ok(out.join("\n") + "\n")
}

/// Swap the names of two pins (their labels): the cell's function changes while every shape
/// stays legal, e.g. S with A0 on a mux.
pub fn swap_labels(lay: &Layout, a: &str, b: &str) -> Result<Layout> {
    let mut out = lay.clone();
    let (mut na, mut nb) = (0, 0);
    for l in out.labels.iter_mut() {
        if l.text == a {
            l.text = b.to_string();
            na += 1;
        } else if l.text == b {
            l.text = a.to_string();
            nb += 1;
        }
    }
    if na == 0 || nb == 0 {
        return Err(Error::Cannot(format!("no labels {a} and {b} to swap")));
    }
    eprintln!("damage: swapped pins {a} and {b}");
    Ok(out)
}

/// Rects of `layer` grouped into shapes: rects that touch or overlap are one shape.
fn components(rects: &[Rect]) -> Vec<Vec<usize>> {
    let n = rects.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut [usize], i: usize) -> usize {
        let mut i = i;
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for i in 0..n {
        for j in i + 1..n {
            let (a, b) = (&rects[i], &rects[j]);
            if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                let (ri, rj) = (find(&mut parent, i), find(&mut parent, j));
                parent[ri] = rj;
            }
        }
    }
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut root_at: Vec<Option<usize>> = vec![None; n];
    for i in 0..n {
        let r = find(&mut parent, i);
        match root_at[r] {
            Some(g) => groups[g].push(i),
            None => {
                root_at[r] = Some(groups.len());
                groups.push(vec![i]);
            }
        }
    }
    groups
}

/// Facing gap between two rects whose projections overlap on one axis, with the unit move
/// of `a` that closes it.
fn facing(a: &Rect, b: &Rect) -> Option<(Nm, Nm, Nm)> {
    let y_overlap = a.y0 < b.y1 && b.y0 < a.y1;
    let x_overlap = a.x0 < b.x1 && b.x0 < a.x1;
    if y_overlap {
        if b.x0 >= a.x1 {
            return Some((b.x0 - a.x1, Nm(1), Nm(0)));
        }
        if a.x0 >= b.x1 {
            return Some((a.x0 - b.x1, Nm(-1), Nm(0)));
        }
    }
    if x_overlap {
        if b.y0 >= a.y1 {
            return Some((b.y0 - a.y1, Nm(0), Nm(1)));
        }
        if a.y0 >= b.y1 {
            return Some((a.y0 - b.y1, Nm(0), Nm(-1)));
        }
    }
    None
}

/// How far apart two rects are along the axis that parts them most: max(dx, dy), the gaps
/// along x and y (negative where the projections overlap; 0 or less when the rects touch or
/// overlap). At least `s` means no point of one is within `s` of the other along x or along y,
/// so the two are at least `s` apart for a Euclidean check and for a square-corner one alike.
fn axis_gap(a: &Rect, b: &Rect) -> Nm {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    dx.max(dy)
}

/// The strip added when `r`'s edge facing the unit direction (dx, dy) is pushed out by `d`.
fn edge_strip(r: &Rect, dx: Nm, dy: Nm, d: Nm) -> Rect {
    match (dx.0, dy.0) {
        (1, _) => Rect::new(r.x1, r.y0, r.x1 + d, r.y1),
        (-1, _) => Rect::new(r.x0 - d, r.y0, r.x0, r.y1),
        (_, 1) => Rect::new(r.x0, r.y1, r.x1, r.y1 + d),
        _ => Rect::new(r.x0, r.y0 - d, r.x1, r.y0),
    }
}

/// Whether `s` lies behind `r`'s edge that grows in the unit direction (dx, dy), within
/// that edge's span: `r` then stands between `s` and anything added beyond the edge (e.g. a
/// gate flush with the end of its contact pad), so growing the edge cannot make a gap to `s`.
fn behind(r: &Rect, s: &Rect, dx: Nm, dy: Nm) -> bool {
    match (dx.0, dy.0) {
        (1, _) => s.y0 >= r.y0 && s.y1 <= r.y1 && s.x1 <= r.x1,
        (-1, _) => s.y0 >= r.y0 && s.y1 <= r.y1 && s.x0 >= r.x0,
        (_, 1) => s.x0 >= r.x0 && s.x1 <= r.x1 && s.y1 <= r.y1,
        _ => s.x0 >= r.x0 && s.x1 <= r.x1 && s.y0 >= r.y0,
    }
}

/// A spacing cut: one rect on `layer` GROWN, its edge facing a neighbour shape (another
/// connected component of the layer) pushed out until their gap is `rule - by`. Nothing
/// moves, so the rect keeps enclosing every contact and via it held (licon/mcon under li1,
/// mcon/via under met1, licon in poly): with `by` 0 the cell stays clean under every rule,
/// with `by` > 0 only the spacing rule is broken, at that gap and by exactly `by`.
///
/// The strip added must stay `rule` away (along x or y) from every other rect of the layer,
/// its own shape's included (no notch), except the neighbour's, which it may come `rule -
/// by` near, and rects behind the grown edge within its span (the grown rect stands
/// between). The grown rect must lie inside the cell boundary; a rect reaching it (a rail) is
/// not grown. On poly the strip also keeps poly.4 from diffusion and poly.5 from tap, so that
/// no gate is made and no poly-to-diffusion rule is touched; met1 and li1 have no rule
/// against another layer that growing can break. Of all such growths the shortest is taken
/// (ties: the first rect in layout order).
pub fn space_cut(lay: &Layout, layer: Layer, rule: Nm, by: Nm) -> Result<Layout> {
    let idx: Vec<usize> = (0..lay.shapes.len())
        .filter(|&i| lay.shapes[i].layer == layer)
        .collect();
    let rects: Vec<Rect> = idx.iter().map(|&i| lay.shapes[i].rect).collect();
    let mut comp_of = vec![0; rects.len()];
    for (ci, c) in components(&rects).iter().enumerate() {
        for &i in c {
            comp_of[i] = ci;
        }
    }
    let want = rule - by;
    let bound = lay.bbox_of(Layer::PrBoundary).or_else(|| lay.bbox());
    let inside =
        |r: &Rect| bound.is_none_or(|b| r.x0 > b.x0 && r.y0 > b.y0 && r.x1 < b.x1 && r.y1 < b.y1);
    // other layers the strip must keep clear of, with the rule that says how far
    let keep: Vec<(Rect, Nm)> = match layer {
        Layer::Poly => lay
            .on(Layer::Diff)
            .map(|r| (*r, rules::POLY_SPACE_DIFF.v()))
            .chain(lay.on(Layer::Tap).map(|r| (*r, rules::POLY_SPACE_TAP.v())))
            .collect(),
        _ => Vec::new(),
    };
    // (growth, grown rect, neighbour rect, strip)
    let mut best: Option<(Nm, usize, usize, Rect)> = None;
    for (i, r) in rects.iter().enumerate().filter(|(_, r)| inside(r)) {
        for (j, t) in rects.iter().enumerate() {
            if comp_of[j] == comp_of[i] {
                continue;
            }
            let Some((g, dx, dy)) = facing(r, t) else {
                continue;
            };
            let d = g - want;
            // a real growth (with `by` 0: a legal gap brought to exactly the rule)
            if d <= Nm(0) || best.is_some_and(|b| b.0 <= d) {
                continue;
            }
            let strip = edge_strip(r, dx, dy, d);
            if !inside(&r.union(&strip)) {
                continue;
            }
            let clean = rects.iter().enumerate().all(|(k, s)| {
                let need = if comp_of[k] == comp_of[j] { want } else { rule };
                k == i || behind(r, s, dx, dy) || axis_gap(&strip, s) >= need
            }) && keep.iter().all(|(s, need)| axis_gap(&strip, s) >= *need);
            if clean {
                best = Some((d, i, j, strip));
            }
        }
    }
    let (d, i, j, strip) = best.ok_or_else(|| {
        let poly = if layer == Layer::Poly {
            format!(
                ", {} from diff, {} from tap: no new gate",
                rules::POLY_SPACE_DIFF,
                rules::POLY_SPACE_TAP
            )
        } else {
            String::new()
        };
        Error::Cannot(format!(
            "no {layer} rect that can be grown to {want} um from one neighbour only (the rect inside the cell, the strip added {rule} um from every other {layer} shape{poly})"
        ))
    })?;
    let mut out = lay.clone();
    let grown = rects[i].union(&strip);
    out.shapes[idx[i]].rect = grown;
    let (a, b) = (grown, rects[j]);
    eprintln!(
        "damage: grew a {layer} rect by {} um toward its neighbour: its rect now at ({}, {})-({}, {}) um, {} um from ({}, {})-({}, {}) um (rule {} um); nothing moved, its contacts stay enclosed",
        d, a.x0, a.y0, a.x1, a.y1, want, b.x0, b.y0, b.x1, b.y1, rule
    );
    Ok(out)
}

/// Remove the only contact of a node: a licon on poly (off diffusion) that is the single
/// licon of its poly shape, so that gate loses its input. `pick` chooses among such contacts
/// (modulo their number, in layout order).
pub fn remove_only_gate_contact(lay: &Layout, pick: usize) -> Result<Layout> {
    let pidx: Vec<usize> = (0..lay.shapes.len())
        .filter(|&i| lay.shapes[i].layer == Layer::Poly)
        .collect();
    let polys: Vec<Rect> = pidx.iter().map(|&i| lay.shapes[i].rect).collect();
    let diffs: Vec<Rect> = lay.on(Layer::Diff).copied().collect();
    let comps = components(&polys);
    let mut comp_of = vec![0; polys.len()];
    for (ci, c) in comps.iter().enumerate() {
        for &i in c {
            comp_of[i] = ci;
        }
    }
    // every gate licon with the poly shape it lands on
    let gates: Vec<(usize, usize)> = lay
        .shapes
        .iter()
        .enumerate()
        .filter(|(_, s)| s.layer == Layer::Licon && !diffs.iter().any(|d| d.overlaps(&s.rect)))
        .filter_map(|(i, s)| {
            polys
                .iter()
                .position(|p| p.contains_rect(&s.rect))
                .map(|p| (i, comp_of[p]))
        })
        .collect();
    let only: Vec<usize> = gates
        .iter()
        .filter(|(_, c)| gates.iter().filter(|(_, d)| d == c).count() == 1)
        .map(|(i, _)| *i)
        .collect();
    if only.is_empty() {
        return Err(Error::Cannot("no poly node with a single contact".into()));
    }
    let i = only[pick % only.len()];
    let mut out = lay.clone();
    let r = out.shapes.remove(i).rect;
    eprintln!(
        "damage: removed the only licon of a poly node at ({}, {}) um ({} of {} such nodes)",
        r.x0,
        r.y0,
        pick % only.len() + 1,
        only.len()
    );
    Ok(out)
}

/// Every gate contact of the poly nodes under `points` removed (licons on poly, off
/// diffusion): those gates float, e.g. every finger of one device cut from its gate net.
pub fn cut_poly_nodes(lay: &Layout, points: &[Point]) -> Result<Layout> {
    let polys: Vec<Rect> = lay.on(Layer::Poly).copied().collect();
    let diffs: Vec<Rect> = lay.on(Layer::Diff).copied().collect();
    let comps = components(&polys);
    let mut hit: Vec<usize> = Vec::new();
    for p in points {
        let inside = |r: &Rect| r.x0 <= p.x && p.x <= r.x1 && r.y0 <= p.y && p.y <= r.y1;
        let c = comps
            .iter()
            .position(|c| c.iter().any(|&i| inside(&polys[i])))
            .ok_or_else(|| Error::Cannot(format!("no poly at ({}, {}) um", p.x, p.y)))?;
        if !hit.contains(&c) {
            hit.push(c);
        }
    }
    let mine: Vec<Rect> = hit
        .iter()
        .flat_map(|&c| comps[c].iter().map(|&i| polys[i]))
        .collect();
    let mut out = lay.clone();
    let before = out.shapes.len();
    out.shapes.retain(|s| {
        !(s.layer == Layer::Licon
            && mine.iter().any(|p| p.contains_rect(&s.rect))
            && !diffs.iter().any(|d| d.overlaps(&s.rect)))
    });
    let n = before - out.shapes.len();
    if n == 0 {
        return Err(Error::Cannot(
            "the poly nodes named have no gate contact".into(),
        ));
    }
    eprintln!(
        "damage: removed {n} gate licon(s) of {} poly node(s) under {} point(s)",
        hit.len(),
        points.len()
    );
    Ok(out)
}

/// Every cut on `layer` removed (e.g. the only via1 that drops a met2 track onto its node).
pub fn remove_layer(lay: &Layout, layer: Layer) -> Result<Layout> {
    let mut out = lay.clone();
    let before = out.shapes.len();
    out.shapes.retain(|s| s.layer != layer);
    if out.shapes.len() == before {
        return Err(Error::BadInput(format!("no {layer} shape to remove")));
    }
    eprintln!("removed {} {layer} shape(s)", before - out.shapes.len());
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(Nm(x0), Nm(y0), Nm(x1), Nm(y1))
    }

    /// Euclidean distance between two rects in nm (0 when they touch or overlap).
    fn distance(a: &Rect, b: &Rect) -> f64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(Nm(0)).0 as f64;
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(Nm(0)).0 as f64;
        dx.hypot(dy)
    }

    /// The smallest non-zero distance between two rects of `layer`.
    fn min_gap(lay: &Layout, layer: Layer) -> Option<i64> {
        let li: Vec<Rect> = lay.on(layer).copied().collect();
        let mut gaps = Vec::new();
        for i in 0..li.len() {
            for j in i + 1..li.len() {
                let d = distance(&li[i], &li[j]);
                if d > 0.0 {
                    gaps.push(d as i64);
                }
            }
        }
        gaps.into_iter().min()
    }

    /// li1 shapes with their contacts (licon below, mcon above): a two-rect shape, a
    /// neighbour 300 nm to its right, another 250 nm above it.
    fn li1_cell() -> Layout {
        let mut lay = Layout::default();
        lay.rect(Layer::PrBoundary, r(0, 0, 3000, 3000));
        lay.rect(Layer::Li1, r(500, 500, 700, 900));
        lay.rect(Layer::Li1, r(600, 800, 900, 1000));
        lay.rect(Layer::Licon, r(515, 600, 685, 770));
        lay.rect(Layer::Li1, r(1200, 500, 1400, 1000));
        lay.rect(Layer::Mcon, r(1215, 600, 1385, 770));
        lay.rect(Layer::Li1, r(500, 1250, 900, 1500));
        lay.rect(Layer::Licon, r(615, 1290, 785, 1460));
        lay
    }

    #[test]
    fn space_cut_grows_one_rect_to_rule_minus_by_and_keeps_its_contacts() {
        let lay = li1_cell();
        for by in [0, 5, 10] {
            let out = space_cut(&lay, Layer::Li1, Nm(170), Nm(by)).unwrap();
            // the gap is exactly the rule less `by`, and no other gap is below the rule
            assert_eq!(min_gap(&out, Layer::Li1), Some(170 - by), "by {by}");
            let li: Vec<Rect> = out.on(Layer::Li1).copied().collect();
            let below = (0..li.len())
                .flat_map(|i| (i + 1..li.len()).map(move |j| (i, j)))
                .filter(|&(i, j)| {
                    let d = distance(&li[i], &li[j]);
                    d > 0.0 && d < 170.0
                })
                .count();
            assert_eq!(below, usize::from(by > 0), "by {by}");
            // nothing moved or vanished: one li1 rect changed, and it holds the old one
            assert_eq!(out.shapes.len(), lay.shapes.len());
            let changed: Vec<(Rect, Rect)> = lay
                .shapes
                .iter()
                .zip(&out.shapes)
                .filter(|(a, b)| a.rect != b.rect)
                .map(|(a, b)| {
                    assert_eq!((a.layer, b.layer), (Layer::Li1, Layer::Li1));
                    (a.rect, b.rect)
                })
                .collect();
            assert_eq!(changed.len(), 1, "by {by}");
            assert!(changed[0].1.contains_rect(&changed[0].0));
            // every contact is still inside li1, with the same rects as before
            for c in out.on(Layer::Licon).chain(out.on(Layer::Mcon)) {
                assert!(li.iter().any(|l| l.contains_rect(c)), "contact {c:?} left");
            }
            // the shortest growth: the top rect down toward the two-rect shape (250 -> 170 - by)
            assert_eq!(changed[0].0, r(500, 1250, 900, 1500), "by {by}");
            assert_eq!(changed[0].1, r(500, 1170 - by, 900, 1500), "by {by}");
        }
    }

    #[test]
    fn space_cut_never_grows_into_a_notch_or_past_the_boundary() {
        // one shape: a bar V0 with an arm K to the right at the bottom, a top bar T and a leg
        // V2 hanging from it; a neighbour B below V2. V2 grown down to B would come 100 nm
        // from K (a notch of its own shape): refused, B grows up to V2 instead.
        let mut lay = Layout::default();
        lay.rect(Layer::PrBoundary, r(0, 0, 3000, 3000));
        lay.rect(Layer::Li1, r(300, 500, 500, 1500));
        lay.rect(Layer::Li1, r(300, 500, 800, 700));
        lay.rect(Layer::Li1, r(300, 1300, 1100, 1500));
        lay.rect(Layer::Li1, r(900, 1100, 1100, 1500));
        lay.rect(Layer::Li1, r(1000, 200, 1200, 500));
        let out = space_cut(&lay, Layer::Li1, Nm(170), Nm(0)).unwrap();
        let li: Vec<Rect> = out.on(Layer::Li1).copied().collect();
        assert_eq!(li[3], r(900, 1100, 1100, 1500), "V2 grown into a notch");
        assert_eq!(li[4], r(1000, 200, 1200, 930));
        assert_eq!(min_gap(&out, Layer::Li1), Some(170));
        // a neighbour outside the boundary (a shape of the next cell) is never grown to
        let mut lay = Layout::default();
        lay.rect(Layer::PrBoundary, r(0, 0, 3000, 3000));
        lay.rect(Layer::Li1, r(1000, 2000, 1200, 2500));
        lay.rect(Layer::Li1, r(1000, 3300, 1200, 3500));
        assert!(space_cut(&lay, Layer::Li1, Nm(170), Nm(0)).is_err());
    }

    #[test]
    fn poly_growth_keeps_off_diffusion() {
        // two poly shapes 400 nm apart with diffusion 100 nm from each between them: growing
        // either toward the other would make a gate; refused
        let mut lay = Layout::default();
        lay.rect(Layer::PrBoundary, r(0, 0, 3000, 3000));
        lay.rect(Layer::Poly, r(500, 500, 650, 1500));
        lay.rect(Layer::Poly, r(1050, 500, 1200, 1500));
        lay.rect(Layer::Diff, r(750, 800, 950, 1200));
        assert!(space_cut(&lay, Layer::Poly, Nm(210), Nm(5)).is_err());
        // without the diffusion the growth is made, to 205 nm
        lay.shapes.pop();
        let out = space_cut(&lay, Layer::Poly, Nm(210), Nm(5)).unwrap();
        assert_eq!(min_gap(&out, Layer::Poly), Some(205));
        // a gate over diffusion ending flush with its contact pad, another pad 300 nm above:
        // the pad grows up (the gate behind it), the gate never grows across the diffusion
        let mut lay = Layout::default();
        lay.rect(Layer::PrBoundary, r(0, 0, 3000, 3000));
        lay.rect(Layer::Diff, r(300, 200, 1200, 700));
        lay.rect(Layer::Poly, r(700, 100, 850, 1100));
        lay.rect(Layer::Poly, r(640, 770, 910, 1100));
        lay.rect(Layer::Licon, r(690, 850, 860, 1020));
        lay.rect(Layer::Poly, r(640, 1400, 910, 1670));
        lay.rect(Layer::Licon, r(690, 1450, 860, 1620));
        let out = space_cut(&lay, Layer::Poly, Nm(210), Nm(0)).unwrap();
        let poly: Vec<Rect> = out.on(Layer::Poly).copied().collect();
        assert_eq!(poly[0], r(700, 100, 850, 1100), "the gate changed");
        assert_eq!(min_gap(&out, Layer::Poly), Some(210));
        for c in out.on(Layer::Licon) {
            assert!(poly.iter().any(|p| p.contains_rect(c)));
        }
    }

    #[test]
    fn space_cut_refuses_when_nothing_can_grow_cleanly() {
        let mut lay = Layout::default();
        lay.rect(Layer::Li1, r(0, 0, 100, 100));
        assert!(space_cut(&lay, Layer::Li1, Nm(170), Nm(5)).is_err());
    }

    #[test]
    fn only_contact_of_a_node_is_removed() {
        let mut lay = Layout::default();
        // poly node with two contacts, poly node with one
        lay.rect(Layer::Poly, r(0, 0, 1000, 300));
        lay.rect(Layer::Licon, r(50, 50, 220, 220));
        lay.rect(Layer::Licon, r(700, 50, 870, 220));
        lay.rect(Layer::Poly, r(0, 1000, 300, 1300));
        lay.rect(Layer::Licon, r(50, 1050, 220, 1220));
        let out = remove_only_gate_contact(&lay, 7).unwrap();
        let left: Vec<Rect> = out.on(Layer::Licon).copied().collect();
        assert_eq!(left, vec![r(50, 50, 220, 220), r(700, 50, 870, 220)]);
        lay.shapes.pop();
        assert!(remove_only_gate_contact(&lay, 0).is_err());
    }
}
