//! Damaged copies that the checks must catch. Made by code on copies in `build/`, never on
//! committed sources.

use crate::error::{Error, Result};
use crate::geom::{Layout, Nm, Point, Rect};
use crate::tech::Layer;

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

/// Euclidean distance between two rects in nm (0 when they touch or overlap).
fn distance(a: &Rect, b: &Rect) -> f64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(Nm(0)).0 as f64;
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(Nm(0)).0 as f64;
    dx.hypot(dy)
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

/// A spacing cut: one whole shape on `layer` (its touching rects together) moved toward a
/// facing neighbour so that their gap is `rule - by`, while it keeps at least that distance
/// from every other shape (the moved shape violates the spacing rule by exactly `by`, and by
/// no more anywhere). A shape reaching the cell boundary (a rail) is not moved. Of all such
/// moves the shortest is taken.
pub fn space_cut(lay: &Layout, layer: Layer, rule: Nm, by: Nm) -> Result<Layout> {
    let idx: Vec<usize> = (0..lay.shapes.len())
        .filter(|&i| lay.shapes[i].layer == layer)
        .collect();
    let rects: Vec<Rect> = idx.iter().map(|&i| lay.shapes[i].rect).collect();
    let comps = components(&rects);
    let want = rule - by;
    let bound = lay.bbox_of(Layer::PrBoundary).or_else(|| lay.bbox());
    let inside = |c: &Vec<usize>| {
        bound.is_none_or(|b| {
            c.iter().all(|&i| {
                let r = &rects[i];
                r.x0 > b.x0 && r.y0 > b.y0 && r.x1 < b.x1 && r.y1 < b.y1
            })
        })
    };
    // (move length, mover, target, dx, dy)
    let mut best: Option<(Nm, usize, usize, Nm, Nm)> = None;
    let mut pair = (0, 0);
    for (ai, a) in comps.iter().enumerate().filter(|(_, a)| inside(a)) {
        for (bi, b) in comps.iter().enumerate() {
            if ai == bi {
                continue;
            }
            // the smallest facing gap between the two shapes, and their distance
            let mut gap: Option<(Nm, Nm, Nm)> = None;
            let mut near = (0, 0);
            let mut dist = f64::INFINITY;
            for &i in a {
                for &j in b {
                    dist = dist.min(distance(&rects[i], &rects[j]));
                    if let Some(f) = facing(&rects[i], &rects[j])
                        && gap.is_none_or(|g| f.0 < g.0)
                    {
                        gap = Some(f);
                        near = (i, j);
                    }
                }
            }
            let Some((g, dx, dy)) = gap else { continue };
            if g < rule || (dist as i64) < rule.0 {
                continue; // already closer than the rule: not a clean starting point
            }
            let d = g - want;
            // a real move (with `by` 0: a legal shape brought to exactly the rule)
            if d <= Nm(0) || best.is_some_and(|b| b.0 <= d) {
                continue;
            }
            let moved: Vec<Rect> = a
                .iter()
                .map(|&i| rects[i].translate(Nm(dx.0 * d.0), Nm(dy.0 * d.0)))
                .collect();
            let clean = comps.iter().enumerate().all(|(ci, c)| {
                ci == ai
                    || c.iter().all(|&j| {
                        moved
                            .iter()
                            .all(|m| distance(m, &rects[j]) >= want.0 as f64)
                    })
            });
            if clean {
                best = Some((d, ai, bi, dx, dy));
                pair = near;
            }
        }
    }
    let (d, ai, _, dx, dy) = best.ok_or_else(|| {
        Error::Cannot(format!(
            "no {layer} shape that can be moved to {want} um from one neighbour only"
        ))
    })?;
    let mut out = lay.clone();
    for &i in &comps[ai] {
        let s = &mut out.shapes[idx[i]];
        s.rect = s.rect.translate(Nm(dx.0 * d.0), Nm(dy.0 * d.0));
    }
    let (a, b) = (
        rects[pair.0].translate(Nm(dx.0 * d.0), Nm(dy.0 * d.0)),
        rects[pair.1],
    );
    eprintln!(
        "damage: moved a {layer} shape by {} um: its rect now at ({}, {})-({}, {}) um, {} um from ({}, {})-({}, {}) um (rule {} um)",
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

    #[test]
    fn space_cut_leaves_the_gap_rule_minus_by() {
        let mut lay = Layout::default();
        lay.rect(Layer::PrBoundary, r(0, 0, 3000, 3000));
        // two touching rects make one shape; a neighbour 300 nm away; another 250 nm away
        lay.rect(Layer::Li1, r(500, 500, 700, 900));
        lay.rect(Layer::Li1, r(600, 800, 900, 1000));
        lay.rect(Layer::Li1, r(1200, 500, 1400, 1000));
        lay.rect(Layer::Li1, r(500, 1250, 900, 1500));
        let out = space_cut(&lay, Layer::Li1, Nm(170), Nm(10)).unwrap();
        let li: Vec<Rect> = out.on(Layer::Li1).copied().collect();
        let mut gaps = Vec::new();
        for i in 0..li.len() {
            for j in i + 1..li.len() {
                let d = distance(&li[i], &li[j]);
                if d > 0.0 {
                    gaps.push(d as i64);
                }
            }
        }
        assert_eq!(gaps.iter().min(), Some(&160));
        assert_eq!(out.shapes.len(), lay.shapes.len());
    }

    #[test]
    fn space_cut_refuses_when_nothing_can_move_cleanly() {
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
