//! Device and primitive PCells: parameterised, deterministic, rule-checked on input.
//!
//! Every PCell returns a [`Cell`]: its flat layout and the netlist its parameters imply.

pub mod mos;
pub mod ring;
pub mod tap;
pub mod via;

pub use mos::{DiffStrip, Finger, GateSide, Mos};
pub use ring::GuardRing;
pub use tap::{Tap, TapKind};
pub use via::ViaStack;

// re-exported for composition code

use crate::geom::{Layout, Nm, Rect, Transform};
use crate::netlist::Netlist;
use crate::tech::Layer;
use crate::tech::rules::{self, Rule};

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub layout: Layout,
    pub netlist: Netlist,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }
    /// Add another cell's layout (moved by `t`) and its devices and ports.
    pub fn place(&mut self, other: &Cell, t: Transform) {
        self.layout.append(&other.layout, t);
        self.netlist.extend(&other.netlist);
    }
    pub fn bbox(&self) -> Rect {
        self.layout
            .bbox()
            .unwrap_or(Rect::new(Nm(0), Nm(0), Nm(0), Nm(0)))
    }
}

/// Snap down to the manufacturing grid.
pub(crate) fn snap(v: Nm) -> Nm {
    Nm(v.0.div_euclid(crate::tech::GRID.0) * crate::tech::GRID.0)
}

/// How many cuts of `size` at spacing `space` fit in `span`, at least one.
pub(crate) fn cut_count(span: Nm, size: Rule, space: Rule) -> i64 {
    ((span.0 + space.v().0) / (size.v().0 + space.v().0)).max(1)
}

/// The minimum distance between the edge of a tap (ptap or ntap) and content on `layer` of
/// a neighbouring device group, from the rules that bind them. `tap_implant` is the tap's
/// implant: content on the other implant must not overlap it.
pub(crate) fn tap_clearance(layer: Layer, tap_implant: Layer) -> Option<Nm> {
    // The tap's li1 sits `TAP_LI_INSET` inside the tap edge; its implant reaches
    // IMPLANT_ENC_DIFF beyond it.
    let li_inset = (tap::TapKind::height() - rules::LICON_SIZE.v()).half();
    match layer {
        Layer::Diff => Some(rules::DIFF_SPACE.v()),
        Layer::Tap => Some(rules::DIFF_SPACE.v()),
        Layer::Poly => Some(rules::POLY_SPACE_TAP.v()),
        Layer::Li1 => Some(rules::LI_SPACE.v() - li_inset),
        Layer::Licon => Some(rules::LICON_SPACE.v() - li_inset),
        // npc stands for the poly licons it encloses: they keep licon.14 from any tap and
        // licon.9 + psd.5a from a P+ tap.
        Layer::Npc => Some(
            (rules::LICON_SPACE_NPC.v() - li_inset)
                .max(rules::PLICON_SPACE_DIFF.v() - rules::NPC_ENC_LICON.v())
                .max(plicon_space_pdiff() - rules::NPC_ENC_LICON.v()),
        ),
        Layer::Nsdm | Layer::Psdm if layer != tap_implant => Some(rules::IMPLANT_ENC_DIFF.v()),
        _ => None,
    }
}

/// Poly licon to P+ diffusion: licon.9 to the psdm, which encloses the diffusion by psd.5a.
pub fn plicon_space_pdiff() -> Nm {
    rules::PLICON_SPACE_PSDM.v() + rules::IMPLANT_ENC_DIFF.v()
}

/// The rectangle a tap must stay outside of next to `content`: every layer's bounding box
/// grown by that layer's clearance to a tap of implant `tap_implant`.
pub fn tap_keepout(content: &Layout, tap_implant: Layer) -> Rect {
    let mut keep: Option<Rect> = None;
    for l in content.layers() {
        if let (Some(c), Some(b)) = (tap_clearance(l, tap_implant), content.bbox_of(l)) {
            let g = b.grow(c);
            keep = Some(keep.map_or(g, |k| k.union(&g)));
        }
    }
    keep.unwrap_or_else(|| {
        content
            .bbox()
            .unwrap_or(Rect::new(Nm(0), Nm(0), Nm(0), Nm(0)))
    })
}
