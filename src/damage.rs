//! Damaged copies that the checks must catch. Made by code on copies in `build/`, never on
//! committed sources.

use crate::error::{Error, Result};
use crate::geom::{Layout, Nm, Rect};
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
