//! Geometry in integer nanometres: `Nm`, `Point`, `Rect`, and a flat `Layout`.

mod region;
pub use region::Region;

use crate::tech::Layer;
use std::fmt;
use std::ops::{Add, AddAssign, Mul, Neg, Sub, SubAssign};

/// A length or coordinate in nanometres. The whole crate works in `Nm`; micrometres appear
/// only at the edges (parsing user input, printing messages, writing SPICE).
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(pub i64);

impl Nm {
    pub const ZERO: Nm = Nm(0);
    /// Parse micrometres given as text ("0.42") exactly, without floating point.
    pub fn parse_um(s: &str) -> Option<Nm> {
        let s = s.trim();
        let (neg, s) = match s.strip_prefix('-') {
            Some(r) => (true, r),
            None => (false, s),
        };
        let (int, frac) = s.split_once('.').unwrap_or((s, ""));
        if int.is_empty() && frac.is_empty() {
            return None;
        }
        if !int.chars().all(|c| c.is_ascii_digit()) || !frac.chars().all(|c| c.is_ascii_digit()) {
            return None;
        }
        if frac.len() > 3 && frac[3..].chars().any(|c| c != '0') {
            return None; // finer than 1 nm
        }
        let mut f = frac.chars().take(3).collect::<String>();
        while f.len() < 3 {
            f.push('0');
        }
        let v = int.parse::<i64>().unwrap_or(0) * 1000 + f.parse::<i64>().ok()?;
        Some(Nm(if neg { -v } else { v }))
    }
    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }
    pub fn max(self, o: Nm) -> Nm {
        Nm(self.0.max(o.0))
    }
    pub fn min(self, o: Nm) -> Nm {
        Nm(self.0.min(o.0))
    }
    pub fn is_on_grid(self, grid: Nm) -> bool {
        self.0.rem_euclid(grid.0) == 0
    }
    /// Round up to a multiple of `grid`.
    pub fn ceil_to(self, grid: Nm) -> Nm {
        Nm(self.0.div_euclid(grid.0) * grid.0
            + if self.0.rem_euclid(grid.0) == 0 {
                0
            } else {
                grid.0
            })
    }
    pub fn half(self) -> Nm {
        Nm(self.0 / 2)
    }
}

impl fmt::Display for Nm {
    /// Micrometres with the fewest digits that are exact ("0.42", "1.005").
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let sign = if self.0 < 0 { "-" } else { "" };
        let a = self.0.abs();
        let s = format!("{}.{:03}", a / 1000, a % 1000);
        let s = s.trim_end_matches('0');
        let s = if s.ends_with('.') {
            format!("{s}0")
        } else {
            s.to_string()
        };
        write!(f, "{sign}{s}")
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, o: Nm) -> Nm {
        Nm(self.0 + o.0)
    }
}
impl Sub for Nm {
    type Output = Nm;
    fn sub(self, o: Nm) -> Nm {
        Nm(self.0 - o.0)
    }
}
impl AddAssign for Nm {
    fn add_assign(&mut self, o: Nm) {
        self.0 += o.0
    }
}
impl SubAssign for Nm {
    fn sub_assign(&mut self, o: Nm) {
        self.0 -= o.0
    }
}
impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}
impl Mul<i64> for Nm {
    type Output = Nm;
    fn mul(self, k: i64) -> Nm {
        Nm(self.0 * k)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Point {
        Point { x, y }
    }
}

impl fmt::Display for Point {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "({}, {}) um", self.x, self.y)
    }
}

/// An axis-aligned rectangle, `x0 < x1`, `y0 < y1`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }
    /// A rectangle of size `w` x `h` centred on `c`.
    pub fn centered(c: Point, w: Nm, h: Nm) -> Rect {
        Rect::new(
            c.x - w.half(),
            c.y - h.half(),
            c.x - w.half() + w,
            c.y - h.half() + h,
        )
    }
    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn center(&self) -> Point {
        Point::new(
            Nm((self.x0.0 + self.x1.0) / 2),
            Nm((self.y0.0 + self.y1.0) / 2),
        )
    }
    pub fn grow(&self, d: Nm) -> Rect {
        self.grow_xy(d, d)
    }
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(
            self.x0.min(o.x0),
            self.y0.min(o.y0),
            self.x1.max(o.x1),
            self.y1.max(o.y1),
        )
    }
    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    pub fn contains(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }
    pub fn contains_rect(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && o.x1 <= self.x1 && self.y0 <= o.y0 && o.y1 <= self.y1
    }
    pub fn coords(&self) -> [Nm; 4] {
        [self.x0, self.y0, self.x1, self.y1]
    }
}

/// A text label, optionally marking a pin shape on the same layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
    /// The pin rectangle (drawn on the layer's pin purpose) when this label names a port.
    pub pin: Option<Rect>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Mirror and move: x' = (mirror_x ? -x : x) + dx; y' = (mirror_y ? -y : y) + dy.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Transform {
    pub dx: Nm,
    pub dy: Nm,
    pub mirror_x: bool,
    pub mirror_y: bool,
}

impl Transform {
    pub fn translate(dx: Nm, dy: Nm) -> Transform {
        Transform {
            dx,
            dy,
            ..Default::default()
        }
    }
    pub fn apply(&self, p: Point) -> Point {
        let x = if self.mirror_x { -p.x } else { p.x };
        let y = if self.mirror_y { -p.y } else { p.y };
        Point::new(x + self.dx, y + self.dy)
    }
    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// A flat layout: rectangles on layers and labels. Cells are flat; composition copies.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }
    pub fn label(&mut self, layer: Layer, text: &str, pin: Rect) {
        self.labels.push(Label {
            layer,
            text: text.to_string(),
            at: {
                let c = pin.center();
                let g = crate::tech::GRID.0;
                Point::new(Nm(c.x.0.div_euclid(g) * g), Nm(c.y.0.div_euclid(g) * g))
            },
            pin: Some(pin),
        });
    }
    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer)
            .map(|s| &s.rect)
    }
    pub fn bbox_of(&self, layer: Layer) -> Option<Rect> {
        self.on(layer).copied().reduce(|a, b| a.union(&b))
    }
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }
    pub fn layers(&self) -> Vec<Layer> {
        let mut v: Vec<Layer> = self.shapes.iter().map(|s| s.layer).collect();
        v.sort();
        v.dedup();
        v
    }
    pub fn append(&mut self, other: &Layout, t: Transform) {
        for s in &other.shapes {
            self.rect(s.layer, t.apply_rect(&s.rect));
        }
        for l in &other.labels {
            self.labels.push(Label {
                layer: l.layer,
                text: l.text.clone(),
                at: t.apply(l.at),
                pin: l.pin.map(|r| t.apply_rect(&r)),
            });
        }
    }
    /// Replace all shapes on `layer` by their bounding box (one well, one implant).
    pub fn merge_to_bbox(&mut self, layer: Layer) {
        if let Some(b) = self.bbox_of(layer) {
            self.shapes.retain(|s| s.layer != layer);
            self.rect(layer, b);
        }
    }
    /// Every coordinate that is not a multiple of `grid`, with its layer.
    pub fn off_grid(&self, grid: Nm) -> Vec<(String, Nm)> {
        let mut bad = Vec::new();
        for s in &self.shapes {
            for c in s.rect.coords() {
                if !c.is_on_grid(grid) {
                    bad.push((s.layer.name().to_string(), c));
                }
            }
        }
        for l in &self.labels {
            for c in [l.at.x, l.at.y] {
                if !c.is_on_grid(grid) {
                    bad.push((format!("label {}", l.text), c));
                }
            }
        }
        bad
    }
    /// Shapes sorted for deterministic output.
    pub fn sorted(&self) -> Layout {
        let mut l = self.clone();
        l.shapes.sort();
        l.shapes.dedup();
        l.labels
            .sort_by(|a, b| (a.layer, &a.text, a.at).cmp(&(b.layer, &b.text, b.at)));
        l
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn parse_um_exact() {
        assert_eq!(Nm::parse_um("0.42"), Some(Nm(420)));
        assert_eq!(Nm::parse_um("2"), Some(Nm(2000)));
        assert_eq!(Nm::parse_um("0.0005"), None);
        assert_eq!(Nm::parse_um("abc"), None);
        assert_eq!(format!("{}", Nm(420)), "0.42");
        assert_eq!(format!("{}", Nm(2000)), "2.0");
    }
    #[test]
    fn mirror_keeps_rect_normalised() {
        let t = Transform {
            mirror_x: true,
            ..Default::default()
        };
        let r = t.apply_rect(&Rect::new(Nm(10), Nm(0), Nm(30), Nm(5)));
        assert_eq!(r, Rect::new(Nm(-30), Nm(0), Nm(-10), Nm(5)));
    }
}
