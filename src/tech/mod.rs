//! SKY130 technology data: the layers we draw and the design rules we rely on.

pub mod rules;

use std::fmt;

/// Every SKY130 layer the crate draws. GDS numbers from the kit's layer map
/// (`libs.tech/klayout/tech/sky130A.lyp`); Magic names from `libs.tech/magic/sky130A.tech`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Hvtp,
    AreaIdSc,
    PrBoundary,
    /// The substrate under a cell: only its pin (122/16) and label (64/59) are drawn, so that
    /// Magic names the nfet body VNB.
    Substrate,
}

impl Layer {
    pub const ALL: [Layer; 17] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Hvtp,
        Layer::AreaIdSc,
        Layer::PrBoundary,
        Layer::Substrate,
    ];

    /// The kit's layer name.
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon1",
            Layer::Npc => "npc",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Hvtp => "hvtp",
            Layer::AreaIdSc => "areaid.sc",
            Layer::PrBoundary => "prBoundary",
            Layer::Substrate => "pwell",
        }
    }

    /// GDS (layer, datatype) of the drawing purpose.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvtp => (78, 44),
            Layer::AreaIdSc => (81, 4),
            Layer::PrBoundary => (235, 4),
            Layer::Substrate => (122, 16),
        }
    }

    /// GDS (layer, datatype) of the pin purpose and of the label purpose, for routing layers.
    pub fn gds_pin_label(self) -> Option<((i16, i16), (i16, i16))> {
        match self {
            Layer::Nwell => Some(((64, 16), (64, 5))),
            Layer::Li1 => Some(((67, 16), (67, 5))),
            Layer::Met1 => Some(((68, 16), (68, 5))),
            Layer::Met2 => Some(((69, 16), (69, 5))),
            Layer::Substrate => Some(((122, 16), (64, 59))),
            _ => None,
        }
    }

    /// Magic's name for the conducting layer, used for labels in `.mag`.
    pub fn magic_label_layer(self) -> Option<&'static str> {
        match self {
            Layer::Nwell => Some("nwell"),
            Layer::Li1 => Some("locali"),
            Layer::Met1 => Some("metal1"),
            Layer::Met2 => Some("metal2"),
            Layer::Substrate => Some("pwell"),
            _ => None,
        }
    }

    pub fn from_name(s: &str) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|l| l.name() == s)
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// The manufacturing grid: every coordinate is a multiple of it.
pub const GRID: crate::geom::Nm = crate::geom::Nm(5);

/// The devices the crate draws, under the kit's model names.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum MosKind {
    Nfet01v8,
    PfetHvt01v8,
}

impl MosKind {
    pub const ALL: [MosKind; 2] = [MosKind::Nfet01v8, MosKind::PfetHvt01v8];
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            MosKind::PfetHvt01v8 => "sky130_fd_pr__pfet_01v8_hvt",
        }
    }
    /// Accepts the kit's full name or its short form (`nfet_01v8`).
    pub fn parse(s: &str) -> Option<MosKind> {
        let s = s.trim_start_matches("sky130_fd_pr__");
        match s {
            "nfet_01v8" => Some(MosKind::Nfet01v8),
            "pfet_01v8_hvt" => Some(MosKind::PfetHvt01v8),
            _ => None,
        }
    }
    pub fn short(self) -> &'static str {
        self.model().trim_start_matches("sky130_fd_pr__")
    }
    pub fn is_p(self) -> bool {
        matches!(self, MosKind::PfetHvt01v8)
    }
    /// The source/drain implant.
    pub fn implant(self) -> Layer {
        if self.is_p() {
            Layer::Psdm
        } else {
            Layer::Nsdm
        }
    }
}
