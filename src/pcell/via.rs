//! `ViaStack`: li1 -> mcon -> met1 -> via -> met2, an array of `cols` x `rows` cuts on each
//! level, with the kit's enclosures (the one-direction enclosures taken along y).
//!
//! ```text
//!   met2  +-----------+   m2.4 / m2.5 around the via array
//!   met1  | +-------+ |   via.4a / via.5a around the via array, m1.4 / m1.5 around mcon
//!   li1   | | [x][x]| |   mcon array on li1 (ct.4), li.6 area kept
//! ```

use super::Cell;
use crate::error::{Error, Result};
use crate::geom::{Layout, Nm, Rect};
use crate::netlist::{Net, Netlist};
use crate::tech::Layer;
use crate::tech::rules::{self, *};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ViaStack {
    pub cols: i64,
    pub rows: i64,
    pub net: Net,
}

/// An array of square cuts centred on the origin.
fn cut_array(lay: &mut Layout, layer: Layer, size: Rule, cols: i64, rows: i64, pitch: Nm) -> Rect {
    let w = size.v() + pitch * (cols - 1);
    let h = size.v() + pitch * (rows - 1);
    let x0 = -w.half();
    let y0 = -h.half();
    let x0 = super::snap(x0);
    let y0 = super::snap(y0);
    for c in 0..cols {
        for r in 0..rows {
            let x = x0 + pitch * c;
            let y = y0 + pitch * r;
            lay.rect(layer, Rect::new(x, y, x + size.v(), y + size.v()));
        }
    }
    Rect::new(x0, y0, x0 + w, y0 + h)
}

/// Grow `r` to at least `min_area` by lengthening it along y.
fn with_area(r: Rect, area: Rule) -> Rect {
    let need = rules::area_nm2(area);
    let a = r.width().0 * r.height().0;
    if a >= need {
        return r;
    }
    let h = Nm((need + r.width().0 - 1) / r.width().0).ceil_to(crate::tech::GRID * 2);
    Rect::centered(r.center(), r.width(), h)
}

impl ViaStack {
    pub fn draw(&self, name: &str) -> Result<Cell> {
        if self.cols < 1 || self.rows < 1 {
            return Err(Error::BadInput(format!(
                "{name}: a via stack needs at least 1 x 1 cuts"
            )));
        }
        let mut lay = Layout::default();
        // The two cut arrays share a pitch that suits both.
        let pitch = (MCON_SIZE.v() + MCON_SPACE.v()).max(VIA_SIZE.v() + VIA_SPACE.v());
        let mc = cut_array(
            &mut lay,
            Layer::Mcon,
            MCON_SIZE,
            self.cols,
            self.rows,
            pitch,
        );
        let vi = cut_array(&mut lay, Layer::Via, VIA_SIZE, self.cols, self.rows, pitch);
        let li = with_area(mc.grow_xy(Nm(0), LI_ENC_LICON_DIR.v()), LI_AREA);
        let m1 = mc
            .grow_xy(M1_ENC_MCON.v(), M1_ENC_MCON_DIR.v())
            .union(&vi.grow_xy(M1_ENC_VIA.v(), M1_ENC_VIA_DIR.v()));
        let m1 = with_area(m1, M1_AREA);
        let m2 = with_area(vi.grow_xy(M2_ENC_VIA.v(), M2_ENC_VIA_DIR.v()), M2_AREA);
        lay.rect(Layer::Li1, li);
        lay.rect(Layer::Met1, m1);
        lay.rect(Layer::Met2, m2);
        lay.label(Layer::Met2, self.net.as_str(), m2);
        let mut net = Netlist::default();
        net.add_port(&self.net);
        Ok(Cell {
            name: name.to_string(),
            layout: lay,
            netlist: net,
        })
    }
}
