//! `Tap`: a horizontal strip of substrate (ptap) or well (ntap) contact with licon and li1.
//!
//! ```text
//!   +--tap------------------------------+   height = licon + 2 * licon.5a
//!   | licon.7 [c]  [c]  [c]  licon.7   |   li1 strip over the cuts (li.5 at the ends)
//!   +-----------------------------------+
//! ```

use super::{Cell, cut_count, snap};
use crate::error::{Error, Result, on_grid};
use crate::geom::{Layout, Nm, Rect};
use crate::netlist::{Net, Netlist};
use crate::tech::Layer;
use crate::tech::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum TapKind {
    /// P+ tap to the p substrate (`psubdiff` in Magic).
    P,
    /// N+ tap to the n-well (`nsubdiff` in Magic), drawn with its well.
    N,
}

impl TapKind {
    pub fn implant(self) -> Layer {
        match self {
            TapKind::P => Layer::Psdm,
            TapKind::N => Layer::Nsdm,
        }
    }
    /// Height of a tap strip (and width of a guard ring side).
    pub fn height() -> Nm {
        LICON_SIZE.v() + DIFF_ENC_LICON.v() * 2
    }
    /// Shortest tap strip that holds one cut.
    pub fn min_len() -> Nm {
        LICON_SIZE.v() + TAP_ENC_LICON_DIR.v() * 2
    }
    pub fn name(self) -> &'static str {
        match self {
            TapKind::P => "ptap",
            TapKind::N => "ntap",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Tap {
    pub kind: TapKind,
    /// Length of the strip along x.
    pub len: Nm,
    pub net: Net,
}

impl Tap {
    pub fn draw(&self, name: &str) -> Result<Cell> {
        on_grid("tap length", self.len)?;
        if self.len < TapKind::min_len() {
            return Err(Error::Rule {
                rule: TAP_ENC_LICON_DIR,
                what: format!(
                    "{} length {} um leaves no room for a cut; tap length",
                    self.kind.name(),
                    self.len
                ),
                value: (self.len - LICON_SIZE.v()).half(),
                at: None,
            });
        }
        let mut lay = Layout::default();
        let tap = Rect::new(Nm(0), Nm(0), self.len, TapKind::height());
        draw_tap_rect(&mut lay, self.kind, tap, true, TAP_ENC_LICON_DIR.v());
        let li = lay.on(Layer::Li1).next().copied().unwrap();
        lay.label(Layer::Li1, self.net.as_str(), li);
        let mut net = Netlist::default();
        net.add_port(&self.net);
        Ok(Cell {
            name: name.to_string(),
            layout: lay,
            netlist: net,
        })
    }
}

/// Tap diffusion `tap` with a row (horizontal) or column of cuts along its long side, the li1
/// over them, and the implant (and well for N). Used by `Tap` and `GuardRing`.
/// `end_enc` is the room left at each end of the strip before the first cut.
pub(crate) fn draw_tap_rect(
    lay: &mut Layout,
    kind: TapKind,
    tap: Rect,
    horizontal: bool,
    end_enc: Nm,
) {
    lay.rect(Layer::Tap, tap);
    lay.rect(kind.implant(), tap.grow(IMPLANT_ENC_DIFF.v()));
    if kind == TapKind::N {
        lay.rect(
            Layer::Nwell,
            at_least_wide(tap.grow(NWELL_ENC_NTAP.v()), NWELL_WIDTH.v()),
        );
    }
    let (along0, along1) = if horizontal {
        (tap.x0, tap.x1)
    } else {
        (tap.y0, tap.y1)
    };
    let (across0, across1) = if horizontal {
        (tap.y0, tap.y1)
    } else {
        (tap.x0, tap.x1)
    };
    let span = along1 - along0 - end_enc * 2;
    if span < LICON_SIZE.v() {
        return;
    }
    let n = cut_count(span, LICON_SIZE, LICON_SPACE);
    let used = LICON_SIZE.v() * n + LICON_SPACE.v() * (n - 1);
    let first = along0 + snap((along1 - along0 - used).half());
    let c0 = across0 + snap((across1 - across0 - LICON_SIZE.v()).half());
    let pitch = LICON_SIZE.v() + LICON_SPACE.v();
    for k in 0..n {
        let a = first + pitch * k;
        let r = if horizontal {
            Rect::new(a, c0, a + LICON_SIZE.v(), c0 + LICON_SIZE.v())
        } else {
            Rect::new(c0, a, c0 + LICON_SIZE.v(), a + LICON_SIZE.v())
        };
        lay.rect(Layer::Licon, r);
    }
    let l0 = first - LI_ENC_LICON_DIR.v();
    let l1 = first + used + LI_ENC_LICON_DIR.v();
    let li = if horizontal {
        Rect::new(l0, c0, l1, c0 + LICON_SIZE.v())
    } else {
        Rect::new(c0, l0, c0 + LICON_SIZE.v(), l1)
    };
    lay.rect(Layer::Li1, li);
}

/// `r` widened about its centre to at least `min` in both directions (on the grid).
pub(crate) fn at_least_wide(r: Rect, min: Nm) -> Rect {
    let grow = |have: Nm| ((min - have).max(Nm(0)).half()).ceil_to(crate::tech::GRID);
    r.grow_xy(grow(r.width()), grow(r.height()))
}
