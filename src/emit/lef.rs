//! LEF through lef21: CLASS CORE macros on the kit's `unithd` site, signal pins on li1 (the
//! labelled pin shape), VPWR/VGND on the met1 rails with SHAPE ABUTMENT, VPB/VNB on the wells
//! as the kit does, and OBS for every other li1 and met1 shape and every mcon. Each signal pin
//! carries its antenna data (`super::antenna`).
//!
//! lef21 3.0.0-pre.2 writes `MACRO name ;` (a stray semicolon) and cannot write PATHs: we
//! write RECTs only and strip the semicolon from the MACRO lines after writing.

use super::antenna::{self, PinAntenna};
use crate::compose::{CellSpec, Dir};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect, Region};
use crate::pcell::Cell;
use crate::tech::Layer;
use lef21::*;
use rust_decimal::Decimal;

fn d(v: Nm) -> Decimal {
    Decimal::new(v.0, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(d(r.x0), d(r.y0)),
        LefPoint::new(d(r.x1), d(r.y1)),
    ))
}

fn geoms(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

fn pin(
    name: &str,
    dir: LefPinDirection,
    use_: LefPinUse,
    shape: Option<LefPinShape>,
    layer: &str,
    rects: &[Rect],
) -> LefPin {
    LefPin {
        name: name.to_string(),
        direction: Some(dir),
        use_: Some(use_),
        shape,
        ports: vec![LefPort {
            class: None,
            layers: vec![geoms(layer, rects)],
        }],
        ..Default::default()
    }
}

/// ANTENNAGATEAREA and ANTENNADIFFAREA (um^2) of a pin, each where it is not 0, as the kit's LEF
/// writes them.
fn antenna_attrs(a: &PinAntenna) -> Vec<LefPinAntennaAttr> {
    [
        ("ANTENNAGATEAREA", a.gate_nm2),
        ("ANTENNADIFFAREA", a.diff_nm2),
    ]
    .into_iter()
    .filter(|(_, v)| *v > 0)
    .map(|(key, v)| LefPinAntennaAttr {
        key: key.to_string(),
        val: Decimal::new(v, 6).normalize(),
        layer: None,
    })
    .collect()
}

/// The LEF layer name of a label's layer.
fn lef_layer(l: Layer) -> &'static str {
    match l {
        Layer::Nwell => "nwell",
        Layer::Substrate => "pwell",
        other => other.name(),
    }
}

fn macro_of(cell: &Cell, spec: &CellSpec, width: Nm, height: Nm, site: &str) -> Result<LefMacro> {
    let lay = &cell.layout;
    let label = |name: &str| {
        lay.labels
            .iter()
            .find(|l| l.text == name && l.pin.is_some())
            .ok_or_else(|| Error::Cannot(format!("{}: no pin shape labelled {name}", cell.name)))
    };
    let mut pins = Vec::new();
    let mut port_rects: Vec<(Layer, Rect)> = Vec::new();
    let names: Vec<&str> = spec.pins.iter().map(|(n, _)| n.as_str()).collect();
    let antennas = antenna::pins(lay, &cell.netlist, &names);
    // A signal pin: every labelled shape of its name (its net's li1 and met1), one port, and its
    // antenna data (the gate area its net drives, the diffusion it reaches).
    for ((name, dir), ant) in spec.pins.iter().zip(&antennas) {
        label(name)?;
        let dir = match dir {
            Dir::Input => LefPinDirection::Input,
            Dir::Output => LefPinDirection::Output { tristate: false },
            Dir::Tristate => LefPinDirection::Output { tristate: true },
        };
        let mut layers = Vec::new();
        for layer in [Layer::Li1, Layer::Met1, Layer::Met2] {
            let rects: Vec<Rect> = lay
                .labels
                .iter()
                .filter(|l| l.text == *name && l.layer == layer)
                .filter_map(|l| l.pin)
                .collect();
            if !rects.is_empty() {
                layers.push(geoms(lef_layer(layer), &rects));
                port_rects.extend(rects.iter().map(|r| (layer, *r)));
            }
        }
        pins.push(LefPin {
            name: name.to_string(),
            direction: Some(dir),
            use_: Some(LefPinUse::Signal),
            antenna_attrs: antenna_attrs(ant),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            ..Default::default()
        });
    }
    // Power: every labelled rail of the name (a double-height cell has two VGND rails); a
    // cell that ties its own wells has no VNB/VPB.
    for (name, use_, needed) in [
        ("VGND", LefPinUse::Ground, true),
        ("VNB", LefPinUse::Ground, false),
        ("VPB", LefPinUse::Power, false),
        ("VPWR", LefPinUse::Power, true),
    ] {
        if !needed && !lay.labels.iter().any(|l| l.text == name && l.pin.is_some()) {
            continue;
        }
        let l = label(name)?;
        let rs: Vec<Rect> = lay
            .labels
            .iter()
            .filter(|m| m.text == name && m.layer == l.layer)
            .filter_map(|m| m.pin)
            .collect();
        let shape = if l.layer == Layer::Met1 {
            Some(LefPinShape::Abutment)
        } else {
            None
        };
        pins.push(pin(
            name,
            LefPinDirection::Inout,
            use_,
            shape,
            lef_layer(l.layer),
            &rs,
        ));
        port_rects.extend(rs.iter().map(|r| (l.layer, *r)));
    }
    // OBS: every li1 and met1 shape, less the pin shapes; and every mcon, so that a router's
    // li1-met1 via onto a pin keeps its spacing from the cell's own contacts (a via dropped
    // half over an mcon of ours made one 0.255 um cut: ct.1_b in the block).
    let mut obs = Vec::new();
    for layer in [Layer::Li1, Layer::Mcon, Layer::Met1] {
        let all = Region::from_rects(lay.on(layer));
        let ports: Vec<Rect> = port_rects
            .iter()
            .filter(|(l, _)| *l == layer)
            .map(|(_, r)| *r)
            .collect();
        let rest = all.not(&Region::from_rects(&ports)).rects();
        if !rest.is_empty() {
            obs.push(geoms(layer.name(), &rest));
        }
    }
    Ok(LefMacro {
        name: cell.name.clone(),
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(LefForeign {
            cell_name: cell.name.clone(),
            pt: Some(LefPoint::new(0, 0)),
            orient: None,
        }),
        origin: Some(LefPoint::new(0, 0)),
        size: Some((d(width), d(height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(site.to_string()),
        pins,
        obs,
        ..Default::default()
    })
}

fn new_library() -> LefLibrary {
    LefLibrary {
        version: Some(Decimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    }
}

/// The library's LEF text for `cells` (cell, spec, width), single height `height`, on the
/// kit's `unithd` site.
pub fn library(cells: &[(&Cell, &CellSpec, Nm)], height: Nm) -> Result<String> {
    let mut lib = new_library();
    for (c, s, w) in cells {
        lib.macros.push(macro_of(c, s, *w, height, "unithd")?);
    }
    write(&lib)
}

/// Our own site for double-height cells.
pub const DOUBLE_SITE: &str = "cf_dbl";

/// The double-height cells' LEF: their own SITE (`site` wide, `height` tall, symmetric in Y as
/// the kit's `unithd`), and the macros on it.
pub fn double_library(cells: &[(&Cell, &CellSpec, Nm)], site: Nm, height: Nm) -> Result<String> {
    let mut lib = new_library();
    lib.sites.push(LefSite {
        name: DOUBLE_SITE.to_string(),
        class: LefSiteClass::Core,
        size: (d(site), d(height)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: None,
    });
    for (c, s, w) in cells {
        lib.macros.push(macro_of(c, s, *w, height, DOUBLE_SITE)?);
    }
    write(&lib)
}

fn write(lib: &LefLibrary) -> Result<String> {
    let text = lib
        .to_string()
        .map_err(|e| Error::Io(format!("lef21: {e:?}")))?;
    // lef21 pre.2 writes `MACRO name ; `: LEF has no semicolon there.
    Ok(text
        .lines()
        .map(|l| match l.trim_start().strip_prefix("MACRO ") {
            Some(rest) => format!("MACRO {}", rest.trim_end().trim_end_matches(';').trim_end()),
            // ... and `SITE name ;` / `END name ;` around a SITE: no semicolon there either
            // (inside a MACRO, `SITE name ;` is indented and keeps it).
            None if lib.sites.iter().any(|s| {
                l.trim_end() == format!("SITE {} ;", s.name)
                    || l.trim_end() == format!("END {} ;", s.name)
            }) =>
            {
                l.trim_end().trim_end_matches(';').trim_end().to_string()
            }
            // lef21 pre.2 writes a SITE's `CLASS CORE;`: LEF wants a space before `;`.
            None if l.ends_with(';') && !l.ends_with(" ;") => {
                format!("{} ;", l.trim_end_matches(';'))
            }
            None => l.to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}
