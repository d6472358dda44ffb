//! Writers: GDS (through gds21), Magic `.mag` (our own), SPICE (reference netlists).

pub mod antenna;
pub mod gds;
pub mod lef;
pub mod liberty;
pub mod mag;

use crate::error::{Error, Result, io_at};
use crate::geom::{Nm, Transform};
use crate::pcell::Cell;
use std::fs;
use std::path::{Path, PathBuf};

/// The file we write into every output folder: a folder holding it is an output of ours,
/// which the next run with that `--out` replaces whole. A folder without it is never removed.
pub const MARKER: &str = ".crossfinger-out";
const MARKER_TEXT: &str =
    "An output folder of crossfinger: the next run with this --out replaces it and all it holds.\n";

/// Write every cell's views into `dir` (`gds/`, `mag/`, `ref/`, `cells.txt`, `library.gds`, `array.gds`
/// with all cells placed apart under one top `array`, for batch DRC), through `publish`: on
/// any error nothing is left behind.
pub fn write_set(cells: &[Cell], dir: &Path, progress: bool) -> Result<()> {
    publish(dir, |stage| write_views(cells, stage, progress))
}

/// Refuse an output folder whose replacement would remove what we did not write: the working
/// folder or any folder holding it (`.`, `..`, `/`, compared canonicalised), a file, or a
/// folder that is neither empty nor marked ours (`MARKER`). A path that does not exist is fine.
pub fn check_out(dir: &Path) -> Result<()> {
    let meta = match fs::metadata(dir) {
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(()),
        r => r.map_err(io_at(dir))?,
    };
    let canon = dir.canonicalize().map_err(io_at(dir))?;
    let cwd = std::env::current_dir()
        .and_then(|d| d.canonicalize())
        .map_err(io_at(Path::new(".")))?;
    let refuse = |why: String| Err(Error::BadInput(format!("--out {}: {why}", dir.display())));
    if cwd.starts_with(&canon) {
        return refuse(format!(
            "is the working folder {} or holds it; not replacing it: choose a folder of its own",
            cwd.display()
        ));
    }
    if !meta.is_dir() {
        return refuse("is a file, not a folder; not replacing it".into());
    }
    let mut entries = fs::read_dir(dir).map_err(io_at(dir))?;
    if dir.join(MARKER).is_file() || entries.next().is_none() {
        return Ok(());
    }
    refuse(format!(
        "holds files crossfinger did not write (no {MARKER}); not replacing it: choose a new or empty folder"
    ))
}

/// `dir` as parent/name and its staging folder `parent/name.partial`.
fn stage_of(dir: &Path) -> Result<(PathBuf, PathBuf)> {
    let name = dir.file_name().ok_or_else(|| {
        Error::BadInput(format!(
            "--out {}: names no folder of its own",
            dir.display()
        ))
    })?;
    let mut staged = name.to_owned();
    staged.push(".partial");
    Ok((dir.with_file_name(name), dir.with_file_name(staged)))
}

/// Remove `dir` if it passes `check_out` (a symbolic link: the link only).
fn remove_ours(dir: &Path) -> Result<()> {
    check_out(dir)?;
    match fs::symlink_metadata(dir) {
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(e) => Err(io_at(dir)(e)),
        Ok(m) if m.file_type().is_symlink() => fs::remove_file(dir).map_err(io_at(dir)),
        Ok(_) => fs::remove_dir_all(dir).map_err(io_at(dir)),
    }
}

/// Write an output folder whole: `fill` writes into `DIR.partial` (marked ours first), which
/// then replaces DIR. DIR and its staging folder must pass `check_out`; on any error DIR is
/// as it was and no staging folder is left.
pub fn publish(dir: &Path, fill: impl FnOnce(&Path) -> Result<()>) -> Result<()> {
    check_out(dir)?;
    let (dir, stage) = stage_of(dir)?;
    remove_ours(&stage)?;
    fs::create_dir_all(&stage).map_err(io_at(&stage))?;
    let marker = stage.join(MARKER);
    let r = fs::write(&marker, MARKER_TEXT)
        .map_err(io_at(&marker))
        .and_then(|_| fill(&stage))
        .and_then(|_| remove_ours(&dir))
        .and_then(|_| {
            fs::rename(&stage, &dir)
                .map_err(|e| Error::Io(format!("{} -> {}: {e}", stage.display(), dir.display())))
        });
    if r.is_err() {
        let _ = fs::remove_dir_all(&stage);
    }
    r
}

/// Write `text` to `path` whole (through `path.partial`), replacing only a file of ours: one
/// whose first line holds `sign` (as `text`'s must).
pub fn publish_file(path: &Path, text: &str, sign: &str) -> Result<()> {
    if !text.lines().next().is_some_and(|l| l.contains(sign)) {
        return Err(Error::Cannot(format!(
            "{}: the text's first line lacks `{sign}`",
            path.display()
        )));
    }
    check_out_file(path, sign)?;
    let tmp = partial_file(path);
    fs::write(&tmp, text).map_err(io_at(&tmp))?;
    fs::rename(&tmp, path)
        .map_err(|e| Error::Io(format!("{} -> {}: {e}", tmp.display(), path.display())))
}

fn partial_file(path: &Path) -> PathBuf {
    let mut tmp = path.as_os_str().to_owned();
    tmp.push(".partial");
    PathBuf::from(tmp)
}

/// Refuse an output file (and its `.partial`) that `publish_file` would replace but we did
/// not write: a folder, or a file whose first line lacks `sign`.
pub fn check_out_file(path: &Path, sign: &str) -> Result<()> {
    for p in [path.to_path_buf(), partial_file(path)] {
        if fs::symlink_metadata(&p).is_err() {
            continue;
        }
        let mut head = Vec::new();
        if let Ok(f) = fs::File::open(&p) {
            let _ = std::io::Read::read_to_end(&mut std::io::Read::take(f, 4096), &mut head);
        }
        let first = String::from_utf8_lossy(&head)
            .lines()
            .next()
            .unwrap_or("")
            .to_string();
        if !p.is_file() || !first.contains(sign) {
            return Err(Error::BadInput(format!(
                "--out {}: {} is not a file crossfinger wrote (its first line lacks `{sign}`); not replacing it",
                path.display(),
                p.display()
            )));
        }
    }
    Ok(())
}

/// Every cell's views into `dir` (see `write_set`), after checking every cell is on the grid.
pub fn write_views(cells: &[Cell], dir: &Path, progress: bool) -> Result<()> {
    for c in cells {
        let bad = c.layout.off_grid(crate::tech::GRID);
        if let Some((what, v)) = bad.first() {
            return Err(Error::OffGrid {
                what: format!("{}: {what}", c.name),
                value: *v,
            });
        }
    }
    for sub in ["gds", "mag", "ref"] {
        let d = dir.join(sub);
        fs::create_dir_all(&d).map_err(io_at(&d))?;
    }
    let n = cells.len();
    let mut names = String::new();
    for (i, c) in cells.iter().enumerate() {
        gds::write_cell(c, &dir.join("gds").join(format!("{}.gds", c.name)))?;
        write(
            &dir.join("mag").join(format!("{}.mag", c.name)),
            &mag::to_mag(c),
        )?;
        write(
            &dir.join("ref").join(format!("{}.spice", c.name)),
            &c.netlist.to_spice(&c.name),
        )?;
        names.push_str(&c.name);
        names.push('\n');
        if progress {
            eprintln!("[{}/{}] {}", i + 1, n, c.name);
        }
    }
    write(&dir.join("cells.txt"), &names)?;
    write_array(cells, &dir.join("array.gds"))?;
    // Every cell in one library (no top): what a block flow merges in.
    let structs = cells
        .iter()
        .map(|c| gds::structure(&c.name, &c.layout))
        .collect();
    let lib = dir.join("library.gds");
    gds::library(structs)
        .save(&lib)
        .map_err(|e| Error::Io(format!("{}: {e:?}", lib.display())))?;
    Ok(())
}

/// `fs::write`, the error naming the path.
pub fn write(path: &Path, text: &str) -> Result<()> {
    fs::write(path, text).map_err(io_at(path))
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
