//! Writers: GDS (through gds21), Magic `.mag` (our own), SPICE (reference netlists).

pub mod gds;
pub mod lef;
pub mod liberty;
pub mod mag;

use crate::error::{Error, Result};
use crate::geom::{Nm, Transform};
use crate::pcell::Cell;
use std::fs;
use std::path::{Path, PathBuf};

/// Write every cell's views into `dir` (`gds/`, `mag/`, `ref/`, `cells.txt`, `library.gds`, `array.gds`
/// with all cells placed apart under one top `array`, for batch DRC). Writes into a staging
/// folder first and renames it into place: on any error nothing is left behind.
pub fn write_set(cells: &[Cell], dir: &Path, progress: bool) -> Result<()> {
    for c in cells {
        let bad = c.layout.off_grid(crate::tech::GRID);
        if let Some((what, v)) = bad.first() {
            return Err(Error::OffGrid {
                what: format!("{}: {what}", c.name),
                value: *v,
            });
        }
    }
    let stage = staging(dir);
    let _ = fs::remove_dir_all(&stage);
    let r = write_into(cells, &stage, progress);
    if r.is_err() {
        let _ = fs::remove_dir_all(&stage);
        return r;
    }
    let _ = fs::remove_dir_all(dir);
    fs::rename(&stage, dir)?;
    Ok(())
}

fn staging(dir: &Path) -> PathBuf {
    let mut s = dir.as_os_str().to_owned();
    s.push(".partial");
    PathBuf::from(s)
}

fn write_into(cells: &[Cell], dir: &Path, progress: bool) -> Result<()> {
    for sub in ["gds", "mag", "ref"] {
        fs::create_dir_all(dir.join(sub))?;
    }
    let n = cells.len();
    let mut names = String::new();
    for (i, c) in cells.iter().enumerate() {
        gds::write_cell(c, &dir.join("gds").join(format!("{}.gds", c.name)))?;
        fs::write(
            dir.join("mag").join(format!("{}.mag", c.name)),
            mag::to_mag(c),
        )?;
        fs::write(
            dir.join("ref").join(format!("{}.spice", c.name)),
            c.netlist.to_spice(&c.name),
        )?;
        names.push_str(&c.name);
        names.push('\n');
        if progress {
            eprintln!("[{}/{}] {}", i + 1, n, c.name);
        }
    }
    fs::write(dir.join("cells.txt"), names)?;
    write_array(cells, &dir.join("array.gds"))?;
    // Every cell in one library (no top): what a block flow merges in.
    let structs = cells
        .iter()
        .map(|c| gds::structure(&c.name, &c.layout))
        .collect();
    gds::library(structs)
        .save(dir.join("library.gds"))
        .map_err(|e| Error::Io(format!("library.gds: {e:?}")))?;
    Ok(())
}

/// All cells as structures, placed on a grid under the top `array`, 10 um apart.
pub fn write_array(cells: &[Cell], path: &Path) -> Result<()> {
    let mut structs: Vec<gds21::GdsStruct> = cells
        .iter()
        .map(|c| gds::structure(&c.name, &c.layout))
        .collect();
    let mut top = gds21::GdsStruct::new("array");
    top.dates = structs.first().map(|s| s.dates.clone()).unwrap_or_default();
    let gap = Nm(10_000);
    let cols = (cells.len() as f64).sqrt().ceil().max(1.0) as usize;
    let (mut x, mut y, mut row_h) = (Nm(0), Nm(0), Nm(0));
    for (i, c) in cells.iter().enumerate() {
        if i > 0 && i % cols == 0 {
            x = Nm(0);
            y += row_h + gap;
            row_h = Nm(0);
        }
        let b = c.bbox();
        let t = Transform::translate(x - b.x0, y - b.y0);
        top.elems
            .push(gds21::GdsElement::GdsStructRef(gds21::GdsStructRef {
                name: c.name.clone(),
                xy: gds21::GdsPoint::new(t.dx.0 as i32, t.dy.0 as i32),
                ..Default::default()
            }));
        x += b.width() + gap;
        row_h = row_h.max(b.height());
    }
    structs.push(top);
    gds::library(structs)
        .save(path)
        .map_err(|e| Error::Io(format!("{}: {e:?}", path.display())))
}
