//! Rectilinear regions as unions of rectangles, with the boolean operations the Magic writer
//! needs. Exact on integer coordinates: a region is kept as a set of cells of the grid made by
//! every rectangle edge (coordinate compression).

use super::{Nm, Rect};
use std::collections::BTreeSet;

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

impl Region {
    pub fn from_rects<'a>(rs: impl IntoIterator<Item = &'a Rect>) -> Region {
        Region {
            rects: rs.into_iter().copied().collect(),
        }
    }
    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }
    pub fn and(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a && b)
    }
    pub fn or(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a || b)
    }
    pub fn not(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a && !b)
    }
    /// Every rectangle grown by `d` on all sides (Minkowski sum with a square).
    pub fn grow(&self, d: Nm) -> Region {
        Region {
            rects: self.rects().iter().map(|r| r.grow(d)).collect(),
        }
    }
    /// Morphological closing with a square of half-size `d`: fills every gap and notch
    /// narrower than `2 d` (in the square metric) and nothing else.
    pub fn close(&self, d: Nm) -> Region {
        let Some(bb) = self.rects.iter().copied().reduce(|a, b| a.union(&b)) else {
            return Region::default();
        };
        let frame = Region::from_rects(&[bb.grow(d * 4)]);
        let grown = self.grow(d);
        let outside = frame.not(&grown);
        let back = outside.grow(d);
        Region::from_rects(&[bb.grow(d * 2)]).not(&back)
    }
    /// The region as non-overlapping rectangles: maximal horizontal runs per grid row, then
    /// rows of equal runs merged vertically. Sorted, so output is deterministic.
    pub fn rects(&self) -> Vec<Rect> {
        self.combine(&Region::default(), |a, _| a).rects
    }

    fn combine(&self, o: &Region, f: impl Fn(bool, bool) -> bool) -> Region {
        let mut xs = BTreeSet::new();
        let mut ys = BTreeSet::new();
        for r in self.rects.iter().chain(o.rects.iter()) {
            xs.insert(r.x0);
            xs.insert(r.x1);
            ys.insert(r.y0);
            ys.insert(r.y1);
        }
        let xs: Vec<Nm> = xs.into_iter().collect();
        let ys: Vec<Nm> = ys.into_iter().collect();
        if xs.len() < 2 || ys.len() < 2 {
            return Region::default();
        }
        let (nx, ny) = (xs.len() - 1, ys.len() - 1);
        let paint = |rs: &[Rect]| {
            let mut g = vec![false; nx * ny];
            for r in rs {
                let i0 = xs.binary_search(&r.x0).unwrap();
                let i1 = xs.binary_search(&r.x1).unwrap();
                let j0 = ys.binary_search(&r.y0).unwrap();
                let j1 = ys.binary_search(&r.y1).unwrap();
                for j in j0..j1 {
                    for i in i0..i1 {
                        g[j * nx + i] = true;
                    }
                }
            }
            g
        };
        let a = paint(&self.rects);
        let b = paint(&o.rects);
        let cell = |i: usize, j: usize| f(a[j * nx + i], b[j * nx + i]);
        // Horizontal runs per row.
        let mut rows: Vec<Vec<(usize, usize)>> = Vec::with_capacity(ny);
        for j in 0..ny {
            let mut runs = Vec::new();
            let mut i = 0;
            while i < nx {
                if cell(i, j) {
                    let s = i;
                    while i < nx && cell(i, j) {
                        i += 1;
                    }
                    runs.push((s, i));
                } else {
                    i += 1;
                }
            }
            rows.push(runs);
        }
        // Merge identical runs in consecutive rows.
        let mut out = Vec::new();
        let mut open: Vec<((usize, usize), usize)> = Vec::new(); // run, start row
        for (j, runs) in rows.iter().enumerate() {
            let mut next = Vec::new();
            for &(run, start) in &open {
                if runs.contains(&run) {
                    next.push((run, start));
                } else {
                    out.push(Rect::new(xs[run.0], ys[start], xs[run.1], ys[j]));
                }
            }
            for &run in runs {
                if !next.iter().any(|(r, _)| *r == run) {
                    next.push((run, j));
                }
            }
            open = next;
        }
        for (run, start) in open {
            out.push(Rect::new(xs[run.0], ys[start], xs[run.1], ys[ny]));
        }
        out.sort();
        Region { rects: out }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    fn r(a: i64, b: i64, c: i64, d: i64) -> Rect {
        Rect::new(Nm(a), Nm(b), Nm(c), Nm(d))
    }
    #[test]
    fn and_not_or() {
        let a = Region::from_rects(&[r(0, 0, 10, 10)]);
        let b = Region::from_rects(&[r(5, 0, 15, 10)]);
        assert_eq!(a.and(&b).rects(), vec![r(5, 0, 10, 10)]);
        assert_eq!(a.not(&b).rects(), vec![r(0, 0, 5, 10)]);
        assert_eq!(a.or(&b).rects(), vec![r(0, 0, 15, 10)]);
    }
}
