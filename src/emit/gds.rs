//! GDS through gds21: closed boundaries, labels on the label purpose with pin shapes on the
//! pin purpose, and fixed dates so that two builds are byte-identical.

use crate::error::{Error, Result};
use crate::geom::{Layout, Rect};
use crate::pcell::Cell;
use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct,
    GdsTextElem, GdsUnits,
};
use std::path::Path;

pub const LIBRARY: &str = "crossfinger_sky130";

/// The date stamped on every library and structure: builds must not depend on the clock.
fn fixed_dates() -> GdsDateTimes {
    let d = GdsDateTime {
        year: 126,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    };
    GdsDateTimes {
        modified: d.clone(),
        accessed: d,
    }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    let (x0, y0, x1, y1) = (r.x0.0, r.y0.0, r.x1.0, r.y1.0);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![p(x0, y0), p(x1, y0), p(x1, y1), p(x0, y1), p(x0, y0)],
        ..Default::default()
    })
}

/// One GDS structure for a flat layout.
pub fn structure(name: &str, layout: &Layout) -> GdsStruct {
    let layout = layout.sorted();
    let mut s = GdsStruct::new(name);
    s.dates = fixed_dates();
    for sh in &layout.shapes {
        s.elems.push(boundary(sh.layer.gds(), &sh.rect));
    }
    for l in &layout.labels {
        let Some((pin, text)) = l.layer.gds_pin_label() else {
            continue;
        };
        if let Some(r) = &l.pin {
            s.elems.push(boundary(pin, r));
        }
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: text.0,
            texttype: text.1,
            xy: GdsPoint::new(l.at.x.0 as i32, l.at.y.0 as i32),
            ..Default::default()
        }));
    }
    s
}

/// A library of structures, 1 nm database unit, 1 um user unit.
pub fn library(structs: Vec<GdsStruct>) -> GdsLibrary {
    let mut lib = GdsLibrary::new(LIBRARY);
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = structs;
    lib
}

pub fn write_cell(cell: &Cell, path: &Path) -> Result<()> {
    let lib = library(vec![structure(&cell.name, &cell.layout)]);
    lib.save(path)
        .map_err(|e| Error::Io(format!("{}: {e:?}", path.display())))
}

/// Read the structure `name` of a GDS file back into a flat layout of known layers (for
/// making damaged copies and for tests).
pub fn read_layout(path: &Path, name: &str) -> Result<Layout> {
    let lib =
        GdsLibrary::open(path).map_err(|e| Error::Io(format!("{}: {e:?}", path.display())))?;
    let s = lib
        .structs
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| Error::BadInput(format!("{}: no structure {name}", path.display())))?;
    let mut lay = Layout::default();
    let mut pins: Vec<(crate::tech::Layer, Rect)> = Vec::new();
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let xs = b.xy.iter().map(|p| p.x as i64);
                let ys = b.xy.iter().map(|p| p.y as i64);
                let r = Rect::new(
                    crate::geom::Nm(xs.clone().min().unwrap()),
                    crate::geom::Nm(ys.clone().min().unwrap()),
                    crate::geom::Nm(xs.max().unwrap()),
                    crate::geom::Nm(ys.max().unwrap()),
                );
                if b.xy.len() != 5 {
                    return Err(Error::BadInput(format!("{name}: non-rectangular boundary")));
                }
                if let Some(l) = crate::tech::Layer::ALL
                    .iter()
                    .find(|l| l.gds() == (b.layer, b.datatype))
                {
                    lay.rect(*l, r);
                } else if let Some(l) = crate::tech::Layer::ALL
                    .iter()
                    .find(|l| l.gds_pin_label().map(|p| p.0) == Some((b.layer, b.datatype)))
                {
                    pins.push((*l, r));
                }
            }
            GdsElement::GdsTextElem(t) => {
                if let Some(l) = crate::tech::Layer::ALL
                    .iter()
                    .find(|l| l.gds_pin_label().map(|p| p.1) == Some((t.layer, t.texttype)))
                {
                    let at = crate::geom::Point::new(
                        crate::geom::Nm(t.xy.x as i64),
                        crate::geom::Nm(t.xy.y as i64),
                    );
                    let pin = pins
                        .iter()
                        .find(|(pl, r)| pl == l && r.contains(at))
                        .map(|p| p.1);
                    lay.labels.push(crate::geom::Label {
                        layer: *l,
                        text: t.string.clone(),
                        at,
                        pin,
                    });
                }
            }
            _ => {}
        }
    }
    Ok(lay)
}
