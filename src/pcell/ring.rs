//! `GuardRing`: a closed ring of tap (P in the substrate, N in the well) with licon and li1.
//!
//! ```text
//!   +==================================+  bottom/top sides span the full outer width
//!   ||  inner (content keeps its      ||  left/right sides sit between them; their cuts stay
//!   ||  tap clearances inside)        ||  licon.2 from the corner cuts
//!   +==================================+
//! ```

use super::tap::draw_tap_rect;
use super::{Cell, TapKind, tap_keepout};
use crate::error::{Error, Result};
use crate::geom::{Layout, Rect, Transform};
use crate::netlist::Net;
use crate::tech::Layer;
use crate::tech::rules::*;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: TapKind,
    /// The inner edge of the ring.
    pub inner: Rect,
    pub net: Net,
}

impl GuardRing {
    /// The smallest ring that keeps every rule between `content` and the tap.
    pub fn around(content: &Layout, kind: TapKind, net: &Net) -> GuardRing {
        let k = tap_keepout(content, kind.implant());
        let g = crate::tech::GRID;
        let inner = Rect::new(
            super::snap(k.x0),
            super::snap(k.y0),
            k.x1.ceil_to(g),
            k.y1.ceil_to(g),
        );
        GuardRing {
            kind,
            inner,
            net: net.clone(),
        }
    }

    /// Draw the ring around `content` into a new cell holding both. Fails, naming the place,
    /// when the content does not fit inside the ring with its clearances.
    pub fn enclose(&self, name: &str, content: &Cell) -> Result<Cell> {
        let need = tap_keepout(&content.layout, self.kind.implant());
        if !self.inner.contains_rect(&need) {
            return Err(Error::Cannot(format!(
                "{name}: guard ring cannot close: its inner edge ({}, {})-({}, {}) um cuts into content that needs ({}, {})-({}, {}) um clear",
                self.inner.x0,
                self.inner.y0,
                self.inner.x1,
                self.inner.y1,
                need.x0,
                need.y0,
                need.x1,
                need.y1
            )));
        }
        let mut cell = Cell::new(name);
        cell.place(content, Transform::default());
        let ring = self.draw()?;
        cell.layout.append(&ring, Transform::default());
        cell.netlist.add_port(&self.net);
        if self.kind == TapKind::N {
            cell.layout.merge_to_bbox(Layer::Nwell);
        }
        Ok(cell)
    }

    pub fn draw(&self) -> Result<Layout> {
        let t = TapKind::height();
        let i = self.inner;
        if i.width() <= crate::geom::Nm(0) || i.height() <= crate::geom::Nm(0) {
            return Err(Error::Cannot(format!(
                "guard ring cannot close: inner size {} x {} um is empty",
                i.width(),
                i.height()
            )));
        }
        let mut lay = Layout::default();
        let bottom = Rect::new(i.x0 - t, i.y0 - t, i.x1 + t, i.y0);
        let top = Rect::new(i.x0 - t, i.y1, i.x1 + t, i.y1 + t);
        let left = Rect::new(i.x0 - t, i.y0, i.x0, i.y1);
        let right = Rect::new(i.x1, i.y0, i.x1 + t, i.y1);
        draw_tap_rect(&mut lay, self.kind, bottom, true, TAP_ENC_LICON_DIR.v());
        draw_tap_rect(&mut lay, self.kind, top, true, TAP_ENC_LICON_DIR.v());
        // Side cuts keep licon.2 from the corner cuts of the rows (which sit licon.5a inside).
        let side_enc = LICON_SPACE.v() - DIFF_ENC_LICON.v();
        draw_tap_rect(&mut lay, self.kind, left, false, side_enc);
        draw_tap_rect(&mut lay, self.kind, right, false, side_enc);
        // Close the li1 ring through the corners.
        let inset = DIFF_ENC_LICON.v();
        for side in [left, right] {
            let x0 = side.x0 + inset;
            lay.rect(
                Layer::Li1,
                Rect::new(x0, i.y0 - t + inset, x0 + LICON_SIZE.v(), i.y1 + t - inset),
            );
        }
        let li = lay.on(Layer::Li1).next().copied().unwrap();
        lay.label(Layer::Li1, self.net.as_str(), li);
        Ok(lay)
    }
}
