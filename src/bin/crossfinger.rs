//! crossfinger: build cells and their views into `build/`.
//!
//! ```text
//! crossfinger gallery CASES --out DIR
//! crossfinger mos --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 [--variant alone] --out DIR
//! crossfinger cells [--only a,b [--plan P]] --out DIR   the library's cells
//! crossfinger cell SPEC --out DIR                     one cell from a spec file
//! crossfinger search --only NAME [--plans P;P] [--limit N] [--gap UM] [--room K:UM,..]
//! crossfinger damage shift|nocontact|refw|magrect|swap:A,B|space:LAYER:NM|contact:N|polycut:X,Y;.. --from DIR --cell NAME --out DIR
//! crossfinger damage --spec FILE --from DIR --out DIR   (lines `cell kind`, one set)
//! crossfinger rules
//! ```

use crossfinger::cells;
use crossfinger::compose::Dir;
use crossfinger::damage;
use crossfinger::emit::{gds, write_array, write_set};
use crossfinger::error::{Error, Result};
use crossfinger::gallery::{self, Variant};
use crossfinger::geom::Nm;
use crossfinger::pcell::Cell;
use crossfinger::tech::{Layer, MosKind, rules};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

fn usage() -> Error {
    Error::BadInput(
        "usage: crossfinger gallery CASES --out DIR | mos --device D --w UM --l UM --nf N [--variant alone|ring|pair] --out DIR | damage KIND --from DIR --cell NAME --out DIR | damage --spec FILE --from DIR --out DIR | rules".into(),
    )
}

/// `--key value` options after the positional words.
struct Args {
    pos: Vec<String>,
    opts: Vec<(String, String)>,
}

impl Args {
    fn parse(v: &[String]) -> Result<Args> {
        let mut pos = Vec::new();
        let mut opts = Vec::new();
        let mut i = 0;
        while i < v.len() {
            if let Some(k) = v[i].strip_prefix("--") {
                let val = v
                    .get(i + 1)
                    .ok_or_else(|| Error::BadInput(format!("--{k} needs a value")))?;
                opts.push((k.to_string(), val.clone()));
                i += 2;
            } else {
                pos.push(v[i].clone());
                i += 1;
            }
        }
        Ok(Args { pos, opts })
    }
    fn opt(&self, k: &str) -> Result<&str> {
        self.opts
            .iter()
            .find(|(a, _)| a == k)
            .map(|(_, v)| v.as_str())
            .ok_or_else(|| Error::BadInput(format!("missing --{k}")))
    }
}

fn um(s: &str, what: &str) -> Result<Nm> {
    Nm::parse_um(s).ok_or_else(|| Error::BadInput(format!("{what} {s} is not a length in um")))
}

fn cmd_gallery(a: &Args) -> Result<()> {
    let cases = a.pos.get(1).ok_or_else(usage)?;
    let text = fs::read_to_string(cases).map_err(|e| Error::Io(format!("{cases}: {e}")))?;
    let cells = gallery::parse(&text)?;
    eprintln!("gallery: {} cells from {cases}", cells.len());
    write_set(&cells, Path::new(a.opt("out")?), true)
}

fn cmd_mos(a: &Args) -> Result<()> {
    let dev = a.opt("device")?;
    let kind = MosKind::parse(dev).ok_or_else(|| {
        Error::BadInput(format!(
            "unknown device `{dev}` (known: nfet_01v8, pfet_01v8_hvt)"
        ))
    })?;
    let nf: usize = a
        .opt("nf")?
        .parse()
        .map_err(|_| Error::BadInput("--nf needs a whole number".into()))?;
    let variant = match a.opt("variant").unwrap_or("alone") {
        "alone" => Variant::Alone,
        "ring" => Variant::Ring,
        "pair" => Variant::Pair,
        v => return Err(Error::BadInput(format!("unknown variant `{v}`"))),
    };
    let cell = gallery::mos_cell(
        kind,
        um(a.opt("w")?, "W")?,
        um(a.opt("l")?, "L")?,
        nf,
        variant,
    )?;
    write_set(&[cell], Path::new(a.opt("out")?), true)
}

/// One damaged cell: its layout, .mag and reference netlist from `from`, `kind` applied.
fn damage_cell(from: &Path, name: &str, kind: &str) -> Result<(Cell, String, String)> {
    let read = |sub: &str, ext: &str| {
        let p = from.join(sub).join(format!("{name}.{ext}"));
        fs::read_to_string(&p).map_err(|e| Error::Io(format!("{}: {e}", p.display())))
    };
    let layout = gds::read_layout(&from.join("gds").join(format!("{name}.gds")), name)?;
    let mut cell = Cell::new(name);
    cell.layout = layout;
    let mut mag = read("mag", "mag")?;
    // a library cell's reference is its hand-written schematic, outside the set
    let mut refn = read("ref", "spice").unwrap_or_default();
    eprint!("{name}: ");
    match kind {
        "shift" => {
            cell.layout = damage::shift_toward(&cell.layout, Layer::Tap, Layer::Diff, Nm(5))?
        }
        "nocontact" => cell.layout = damage::remove_gate_contact(&cell.layout)?,
        "refw" => refn = damage::scale_first_w(&refn, 10)?,
        "novia" => cell.layout = damage::remove_layer(&cell.layout, Layer::Via)?,
        "magrect" => mag = damage::drop_mag_rect(&mag, "locali")?,
        k if k.starts_with("swap:") => {
            let (x, y) = k[5..]
                .split_once(',')
                .ok_or_else(|| Error::BadInput("swap:A,B".into()))?;
            cell.layout = damage::swap_labels(&cell.layout, x, y)?;
        }
        k if k.starts_with("space:") => {
            let (layer, by) = k[6..]
                .split_once(':')
                .ok_or_else(|| Error::BadInput("space:LAYER:NM".into()))?;
            let (layer, rule) = match layer {
                "li1" => (Layer::Li1, rules::LI_SPACE),
                "met1" => (Layer::Met1, rules::M1_SPACE),
                "poly" => (Layer::Poly, rules::POLY_SPACE),
                l => {
                    return Err(Error::BadInput(format!(
                        "space: no layer {l} (li1, met1, poly)"
                    )));
                }
            };
            let by: i64 = by
                .parse()
                .map_err(|_| Error::BadInput(format!("space: {by} is not nm")))?;
            cell.layout = damage::space_cut(&cell.layout, layer, rule.v(), Nm(by))?;
        }
        k if k.starts_with("polycut:") => {
            let mut pts = Vec::new();
            for xy in k[8..].split(';') {
                let v: Vec<Option<Nm>> = xy.split(',').map(Nm::parse_um).collect();
                match v.as_slice() {
                    [Some(x), Some(y)] => pts.push(crossfinger::geom::Point::new(*x, *y)),
                    _ => return Err(Error::BadInput(format!("polycut:X,Y[;X,Y] (um): `{xy}`"))),
                }
            }
            cell.layout = damage::cut_poly_nodes(&cell.layout, &pts)?;
        }
        k if k.starts_with("contact:") => {
            let pick: usize = k[8..]
                .parse()
                .map_err(|_| Error::BadInput("contact:N".into()))?;
            cell.layout = damage::remove_only_gate_contact(&cell.layout, pick)?;
        }
        k => {
            return Err(Error::BadInput(format!(
                "unknown damage `{k}` (shift, nocontact, refw, magrect, swap:A,B, space:LAYER:NM, contact:N, polycut:X,Y;...)"
            )));
        }
    }
    Ok((cell, mag, refn))
}

/// `damage KIND --cell NAME` or `damage --spec FILE` (lines `cell kind`): the damaged cells
/// as one set in --out.
fn cmd_damage(a: &Args) -> Result<()> {
    let from = PathBuf::from(a.opt("from")?);
    let out = PathBuf::from(a.opt("out")?);
    let jobs: Vec<(String, String)> = match a.opt("spec") {
        Ok(spec) => fs::read_to_string(spec)
            .map_err(|e| Error::Io(format!("{spec}: {e}")))?
            .lines()
            .filter(|l| !l.trim().is_empty())
            .map(|l| {
                l.split_once(' ')
                    .map(|(c, k)| (c.to_string(), k.trim().to_string()))
                    .ok_or_else(|| Error::BadInput(format!("spec line `{l}`: cell kind")))
            })
            .collect::<Result<_>>()?,
        Err(_) => vec![(
            a.opt("cell")?.to_string(),
            a.pos.get(1).ok_or_else(usage)?.clone(),
        )],
    };
    let mut done = Vec::new();
    for (name, kind) in &jobs {
        done.push(damage_cell(&from, name, kind)?);
    }
    let stage = out.with_extension("partial");
    let _ = fs::remove_dir_all(&stage);
    for sub in ["gds", "mag", "ref"] {
        fs::create_dir_all(stage.join(sub))?;
    }
    let mut names = String::new();
    for (cell, mag, refn) in &done {
        let name = &cell.name;
        gds::write_cell(cell, &stage.join("gds").join(format!("{name}.gds")))?;
        fs::write(stage.join("mag").join(format!("{name}.mag")), mag)?;
        if !refn.is_empty() {
            fs::write(stage.join("ref").join(format!("{name}.spice")), refn)?;
        }
        names.push_str(&format!("{name}\n"));
    }
    fs::write(stage.join("cells.txt"), names)?;
    let cells: Vec<Cell> = done.into_iter().map(|d| d.0).collect();
    write_array(&cells, &stage.join("array.gds"))?;
    let _ = fs::remove_dir_all(&out);
    fs::rename(&stage, &out)?;
    Ok(())
}

/// Build the library's cells (all, or those named with --only a,b) into --out.
fn cmd_cells(a: &Args) -> Result<()> {
    let only: Vec<&str> = a
        .opt("only")
        .map(|s| s.split(',').collect())
        .unwrap_or_default();
    // --plan "1,-2" builds the named cells under another plan (for trying plans).
    let plan: Option<Vec<i32>> = a
        .opt("plan")
        .ok()
        .map(|p| p.split(',').filter_map(|k| k.trim().parse().ok()).collect());
    // A pending cell is built only when named (for looking at its plan).
    let specs: Vec<_> = if only.is_empty() {
        cells::all_specs()
    } else {
        cells::all_families()
            .iter()
            .filter(|f| only.contains(&f.name.as_str()))
            .map(|f| f.spec(plan.as_ref().unwrap_or(&f.plan)))
            .collect()
    };
    if specs.is_empty() {
        return Err(Error::BadInput(format!("no cell named {}", only.join(","))));
    }
    // Cells are independent: build them on every core, report in order.
    let n = specs.len();
    let results = par_map(&specs, |i, spec| {
        let r = cells::build(spec);
        if let Ok(b) = &r {
            eprintln!(
                "[{}/{}] {}: {} sites, routed in {:.0} ms ({} rounds)",
                i + 1,
                n,
                spec.name,
                b.width.0 / 460,
                b.route_time.as_secs_f64() * 1e3,
                b.route_attempts
            );
        }
        r
    });
    let mut done = Vec::new();
    let mut widths = String::new();
    for r in results {
        let b = r?;
        widths.push_str(&format!("{} {}\n", b.cell.name, b.width));
        done.push(b);
    }
    let lef_cells: Vec<_> = done.iter().map(|b| (&b.cell, &b.spec, b.width)).collect();
    let lef = crossfinger::emit::lef::library(
        &lef_cells,
        crossfinger::compose::Template::unithd().height,
    )?;
    let built: Vec<_> = done.iter().map(|b| b.cell.clone()).collect();
    let out = Path::new(a.opt("out")?);
    write_set(&built, out, false)?;
    fs::write(out.join("widths.txt"), widths)?;
    fs::write(out.join("crossfinger_sky130.lef"), lef)?;
    Ok(())
}

/// The double-height cells (CMPFFE and its bias cell) into --out.
fn cmd_double(a: &Args) -> Result<()> {
    let only: Vec<&str> = a
        .opt("only")
        .map(|s| s.split(',').collect())
        .unwrap_or_default();
    let specs: Vec<_> = cells::cmpffe::all()
        .into_iter()
        .filter(|d| {
            if only.is_empty() {
                !cells::cmpffe::PENDING.contains(&d.name.as_str())
            } else {
                only.contains(&d.name.as_str())
            }
        })
        .collect();
    let n = specs.len();
    let results = par_map(&specs, |i, d| {
        let r = cells::cmpffe::build(d);
        if let Ok(b) = &r {
            eprintln!(
                "[{}/{}] {}: {} sites, double height, routed in {:.0} ms ({} rounds)",
                i + 1,
                n,
                d.name,
                b.width.0 / 460,
                b.route_time.as_secs_f64() * 1e3,
                b.route_attempts
            );
        }
        r
    });
    let mut done = Vec::new();
    let mut widths = String::new();
    for r in results {
        let b = r?;
        widths.push_str(&format!("{} {}\n", b.cell.name, b.width));
        done.push(b);
    }
    // LEF pins: the signal pins, then VBIAS on its met2 track (the bias cell's output).
    let specs: Vec<_> = done
        .iter()
        .map(|b| {
            let mut s = b.spec.clone();
            let dir = if s.pins.is_empty() {
                Dir::Output
            } else {
                Dir::Input
            };
            s.pins.push(("VBIAS".to_string(), dir));
            s
        })
        .collect();
    let t = crossfinger::compose::Template::unithd();
    let lef_cells: Vec<_> = done
        .iter()
        .zip(&specs)
        .map(|(b, s)| (&b.cell, s, b.width))
        .collect();
    let lef = crossfinger::emit::lef::double_library(&lef_cells, t.site, t.height * 2)?;
    let built: Vec<_> = done.iter().map(|b| b.cell.clone()).collect();
    let out = Path::new(a.opt("out")?);
    write_set(&built, out, false)?;
    fs::write(out.join("widths.txt"), widths)?;
    fs::write(out.join("crossfinger_sky130_double.lef"), lef)?;
    Ok(())
}

/// Try every plan of a cell (--only NAME) and print which route, narrowest first: the tool
/// that chose the plans written in src/cells.
fn cmd_search(a: &Args) -> Result<()> {
    let name = a.opt("only")?;
    let mut fam = cells::all_families()
        .into_iter()
        .find(|f| f.name == name)
        .ok_or_else(|| Error::BadInput(format!("no cell {name}")))?;
    // --gap UM tries the plans with that much extra room between strips.
    if let Ok(g) = a.opt("gap") {
        fam.gap = um(g, "--gap")?;
    }
    // --room "K:UM,..." adds room before strip K (from 0, plan order).
    if let Ok(r) = a.opt("room") {
        fam.room = r
            .split(',')
            .map(|kv| {
                let (k, v) = kv
                    .split_once(':')
                    .ok_or_else(|| Error::BadInput(format!("--room {kv}: want K:UM")))?;
                let k = k
                    .parse()
                    .map_err(|_| Error::BadInput(format!("--room {kv}: K is a strip number")))?;
                Ok((k, um(v, "--room")?))
            })
            .collect::<Result<_>>()?;
    }
    let t = crossfinger::compose::Template::unithd();
    // --plans "1,2,-3;2,1,3" tries just those.
    let given: Option<Vec<Vec<i32>>> = a.opt("plans").ok().map(|s| {
        s.split(';')
            .map(|p| p.split(',').filter_map(|k| k.trim().parse().ok()).collect())
            .collect()
    });
    let mut plans: Vec<(crossfinger::geom::Nm, Vec<i32>)> = given
        .unwrap_or_else(|| fam.all_plans())
        .into_iter()
        .filter_map(|p| {
            crossfinger::compose::compose(&fam.spec(&p), &t)
                .ok()
                .map(|c| (c.width, p))
        })
        .collect();
    plans.sort();
    let limit: usize = a
        .opt("limit")
        .ok()
        .and_then(|s| s.parse().ok())
        .unwrap_or(usize::MAX);
    plans.truncate(limit);
    // Plans are tried on every core; each line is printed when its plan is done.
    par_map(&plans, |_, (w, p)| {
        let r = cells::build(&fam.spec(p));
        println!(
            "{:?} {} sites: {}",
            p,
            w.0 / 460,
            match r {
                Ok(_) => "routes".to_string(),
                Err(e) => e.to_string(),
            }
        );
    });
    Ok(())
}

/// Compose and route one cell from a spec file into --out.
fn cmd_cell(a: &Args) -> Result<()> {
    let path = a.pos.get(1).ok_or_else(usage)?;
    let text = fs::read_to_string(path).map_err(|e| Error::Io(format!("{path}: {e}")))?;
    let spec = crossfinger::compose::CellSpec::parse(&text)?;
    let b = cells::build(&spec)?;
    eprintln!(
        "{}: {} sites, routed in {:.0} ms",
        spec.name,
        b.width.0 / 460,
        b.route_time.as_secs_f64() * 1e3
    );
    write_set(&[b.cell], Path::new(a.opt("out")?), false)
}

/// Characterise the library's cells from their extracted netlists (--netlists DIR holding
/// <cell>.cap.spice, widths from --widths) at --corner, into --out (Liberty).
fn cmd_liberty(a: &Args) -> Result<()> {
    let corner = crossfinger::charz::corner(a.opt("corner")?)?;
    let dir = PathBuf::from(a.opt("netlists")?);
    let widths_text = fs::read_to_string(a.opt("widths")?)?;
    let widths: std::collections::BTreeMap<String, Nm> = widths_text
        .lines()
        .filter_map(|l| l.split_once(' '))
        .filter_map(|(n, w)| Nm::parse_um(w).map(|w| (n.to_string(), w)))
        .collect();
    let only: Vec<&str> = a
        .opt("only")
        .map(|s| s.split(',').collect())
        .unwrap_or_default();
    let fams: Vec<_> = cells::all_families()
        .into_iter()
        .filter(|f| {
            widths.contains_key(&f.name) && (only.is_empty() || only.contains(&f.name.as_str()))
        })
        .collect();
    if fams.is_empty() {
        return Err(Error::BadInput("no cell to characterise".into()));
    }
    let h = crossfinger::compose::Template::unithd().height;
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or("/opt/pdk".into()))
        .join(std::env::var("PDK").unwrap_or("sky130A".into()));
    let work = PathBuf::from(a.opt("work").unwrap_or("build/charz"));
    let n = fams.len();
    let t0 = std::time::Instant::now();
    let results = par_map(&fams, |i, f| {
        let s = std::time::Instant::now();
        let info = f.info(widths[&f.name], h);
        let r = crossfinger::charz::characterise(
            &info,
            &dir.join(format!("{}.cap.spice", f.name)),
            &corner,
            &pdk,
            &work,
        );
        eprintln!(
            "[{}/{}] {} at {}: {:.1} s{}",
            i + 1,
            n,
            f.name,
            corner.name,
            s.elapsed().as_secs_f64(),
            if r.is_err() { " FAILED" } else { "" }
        );
        r
    });
    let mut chars = Vec::new();
    for r in results {
        chars.push(r?);
    }
    let text = crossfinger::emit::liberty::library("crossfinger_sky130", &corner, &chars)?;
    let out = PathBuf::from(a.opt("out")?);
    let tmp = out.with_extension("partial");
    fs::write(&tmp, text)?;
    fs::rename(&tmp, &out)?;
    eprintln!(
        "liberty {}: {} cells in {:.1} s",
        corner.name,
        n,
        t0.elapsed().as_secs_f64()
    );
    Ok(())
}

/// `f` over `items` on every core; results in the items' order.
fn par_map<T: Sync, R: Send>(items: &[T], f: impl Fn(usize, &T) -> R + Sync) -> Vec<R> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let slots: Vec<std::sync::Mutex<Option<R>>> =
        items.iter().map(|_| std::sync::Mutex::new(None)).collect();
    let threads = std::thread::available_parallelism()
        .map(|n| n.get())
        .unwrap_or(2)
        .min(items.len().max(1));
    std::thread::scope(|sc| {
        for _ in 0..threads {
            sc.spawn(|| {
                loop {
                    let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                    if i >= items.len() {
                        break;
                    }
                    let r = f(i, &items[i]);
                    *slots[i].lock().unwrap() = Some(r);
                }
            });
        }
    });
    slots
        .into_iter()
        .map(|m| m.into_inner().unwrap().unwrap())
        .collect()
}

fn run() -> Result<()> {
    let argv: Vec<String> = std::env::args().skip(1).collect();
    let a = Args::parse(&argv)?;
    match a.pos.first().map(|s| s.as_str()) {
        Some("gallery") => cmd_gallery(&a),
        Some("mos") => cmd_mos(&a),
        Some("cells") => cmd_cells(&a),
        Some("cell") => cmd_cell(&a),
        Some("double") => cmd_double(&a),
        Some("liberty") => cmd_liberty(&a),
        Some("search") => cmd_search(&a),
        Some("damage") => cmd_damage(&a),
        Some("rules") => {
            for r in rules::ALL {
                println!("{:<12} {:>8} {}", r.id, r.value.to_string(), r.what);
            }
            Ok(())
        }
        _ => Err(usage()),
    }
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("crossfinger: error: {e}");
            ExitCode::FAILURE
        }
    }
}
