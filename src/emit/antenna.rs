//! A pin's antenna data for LEF (ANTENNAGATEAREA, ANTENNADIFFAREA), as a router's antenna
//! check reads them: the gate area its net drives, and the source/drain diffusion its net
//! reaches inside the cell.
//!
//! Gate area: W x L of every finger whose gate is the pin's net, from the cell's netlist (the
//! generator's devices; LVS holds the drawn gates to them). Diffusion area: from the layout,
//! traced through its conductors: diffusion less poly (source/drain), li1, met1 and met2, joined
//! where shapes of a layer overlap or share an edge and through licon, mcon and via; the area of
//! every source/drain shape joined to a shape labelled with the pin.

use crate::geom::{Layout, Nm, Rect, Region};
use crate::netlist::{Net, Netlist};
use crate::tech::Layer;

/// The layers a net runs on, bottom up: source/drain (diff less poly), li1, met1, met2; each
/// cut joins the conductor below it to the one above.
const CONDUCTORS: [Layer; 4] = [Layer::Diff, Layer::Li1, Layer::Met1, Layer::Met2];
const CUTS: [(Layer, Layer, Layer); 3] = [
    (Layer::Licon, Layer::Diff, Layer::Li1),
    (Layer::Mcon, Layer::Li1, Layer::Met1),
    (Layer::Via, Layer::Met1, Layer::Met2),
];

/// Gate and diffusion area of one pin, nm^2.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct PinAntenna {
    pub gate_nm2: i64,
    pub diff_nm2: i64,
}

fn area(r: &Rect) -> i64 {
    (r.x1 - r.x0).0 * (r.y1 - r.y0).0
}

/// Two shapes of one layer are one conductor when they overlap or share an edge of some length.
fn joined(a: &Rect, b: &Rect) -> bool {
    let x = a.x0 <= b.x1 && b.x0 <= a.x1;
    let y = a.y0 <= b.y1 && b.y0 <= a.y1;
    let x_len = a.x1.min(b.x1) - a.x0.max(b.x0);
    let y_len = a.y1.min(b.y1) - a.y0.max(b.y0);
    x && y && (x_len > Nm(0) || y_len > Nm(0))
}

fn find(parent: &mut [usize], i: usize) -> usize {
    let mut r = i;
    while parent[r] != r {
        r = parent[r];
    }
    let mut j = i;
    while parent[j] != r {
        let next = parent[j];
        parent[j] = r;
        j = next;
    }
    r
}

fn unite(parent: &mut [usize], a: usize, b: usize) {
    let (ra, rb) = (find(parent, a), find(parent, b));
    if ra != rb {
        parent[ra.max(rb)] = ra.min(rb);
    }
}

/// The conductors of a layout: (layer, shape) with a union-find over them.
struct Conductors {
    shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
}

impl Conductors {
    fn of(lay: &Layout) -> Conductors {
        let poly = Region::from_rects(lay.on(Layer::Poly));
        let mut shapes = Vec::new();
        for layer in CONDUCTORS {
            let region = Region::from_rects(lay.on(layer));
            let rects = if layer == Layer::Diff {
                region.not(&poly).rects()
            } else {
                region.rects()
            };
            shapes.extend(rects.into_iter().map(|r| (layer, r)));
        }
        let parent = (0..shapes.len()).collect();
        let mut c = Conductors { shapes, parent };
        c.join_layers();
        c.join_cuts(lay);
        c
    }

    fn join_layers(&mut self) {
        let n = self.shapes.len();
        for i in 0..n {
            for j in i + 1..n {
                let ((la, a), (lb, b)) = (self.shapes[i], self.shapes[j]);
                if la == lb && joined(&a, &b) {
                    unite(&mut self.parent, i, j);
                }
            }
        }
    }

    fn join_cuts(&mut self, lay: &Layout) {
        for (cut, below, above) in CUTS {
            for c in lay.on(cut) {
                let through: Vec<usize> = (0..self.shapes.len())
                    .filter(|&i| {
                        let (layer, r) = self.shapes[i];
                        (layer == below || layer == above) && r.overlaps(c)
                    })
                    .collect();
                for w in through.windows(2) {
                    unite(&mut self.parent, w[0], w[1]);
                }
            }
        }
    }

    /// The source/drain area joined to any shape that holds a label `net` on its layer.
    fn diff_area(&mut self, lay: &Layout, net: &str) -> i64 {
        let mut roots = Vec::new();
        for l in lay.labels.iter().filter(|l| l.text == net) {
            for i in 0..self.shapes.len() {
                let (layer, r) = self.shapes[i];
                let on = r.contains(l.at) || l.pin.is_some_and(|p| r.overlaps(&p));
                if layer == l.layer && on {
                    roots.push(find(&mut self.parent, i));
                }
            }
        }
        (0..self.shapes.len())
            .filter(|&i| self.shapes[i].0 == Layer::Diff)
            .filter(|&i| roots.contains(&find(&mut self.parent, i)))
            .map(|i| area(&self.shapes[i].1))
            .sum()
    }
}

/// W x L of every finger whose gate is `net`, nm^2.
fn gate_area(netlist: &Netlist, net: &str) -> i64 {
    let net = Net::new(net);
    netlist
        .devices
        .iter()
        .filter(|d| d.g == net)
        .map(|d| d.w.0 * d.l.0)
        .sum()
}

/// The antenna data of each of `pins`, in their order.
pub fn pins(lay: &Layout, netlist: &Netlist, pins: &[&str]) -> Vec<PinAntenna> {
    let mut c = Conductors::of(lay);
    pins.iter()
        .map(|p| PinAntenna {
            gate_nm2: gate_area(netlist, p),
            diff_nm2: c.diff_area(lay, p),
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(a: i64, b: i64, c: i64, d: i64) -> Rect {
        Rect::new(Nm(a), Nm(b), Nm(c), Nm(d))
    }

    /// Two source/drain regions beside a gate: one reached from the pin's li1 through a licon,
    /// the other not; the gate's own area is no source/drain.
    #[test]
    fn diffusion_reached_through_licon() {
        let mut lay = Layout::default();
        lay.rect(Layer::Diff, r(0, 0, 1000, 500));
        lay.rect(Layer::Poly, r(400, -130, 550, 630));
        lay.rect(Layer::Licon, r(100, 150, 270, 320));
        lay.rect(Layer::Li1, r(100, 100, 270, 900));
        lay.label(Layer::Li1, "A", r(100, 700, 270, 900));
        lay.rect(Layer::Li1, r(700, 100, 870, 900));
        lay.label(Layer::Li1, "B", r(700, 700, 870, 900));
        let got = pins(&lay, &Netlist::default(), &["A", "B"]);
        assert_eq!(got[0].diff_nm2, 400 * 500);
        assert_eq!(
            got[1].diff_nm2, 0,
            "B's li1 has no licon onto the diffusion"
        );
    }

    /// Shapes that meet only at a corner are not one conductor.
    #[test]
    fn corners_do_not_join() {
        assert!(!joined(&r(0, 0, 10, 10), &r(10, 10, 20, 20)));
        assert!(joined(&r(0, 0, 10, 10), &r(10, 5, 20, 20)));
    }
}
