//! crossfinger: build cells and their views into `build/`. `crossfinger --help` lists the
//! subcommands (`COMMANDS`).
//!
//! Every `--out DIR` is written whole through `DIR.partial` and marked ours (`emit::MARKER`):
//! the next run replaces it. A folder that is neither ours nor empty, the working folder and
//! every folder holding it are refused, never removed (`emit::check_out`).

use crossfinger::cells::{self, Family};
use crossfinger::charz;
use crossfinger::compose::{CellSpec, Dir};
use crossfinger::damage;
use crossfinger::emit::{self, gds, write_array, write_set};
use crossfinger::error::{Error, Result, io_at};
use crossfinger::gallery::{self, Variant};
use crossfinger::geom::Nm;
use crossfinger::pcell::Cell;
use crossfinger::tech::{Layer, MosKind, rules};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

/// A subcommand: its arguments and what it does (one line each in `--help`), the options it
/// knows and how many words it takes after its name.
struct Command {
    name: &'static str,
    args: &'static str,
    what: &'static str,
    opts: &'static [&'static str],
    words: usize,
    run: fn(&Args) -> Result<()>,
}

const COMMANDS: &[Command] = &[
    Command {
        name: "gallery",
        args: "CASES --out DIR",
        what: "the PCell gallery a cases file describes (tests/cases/gallery.txt)",
        opts: &["out"],
        words: 1,
        run: cmd_gallery,
    },
    Command {
        name: "mos",
        args: "--device nfet_01v8|pfet_01v8_hvt --w UM --l UM --nf N [--variant alone|ring|pair] --out DIR",
        what: "one transistor with its body tap, in a guard ring, or a pair sharing diffusion",
        opts: &["device", "w", "l", "nf", "variant", "out"],
        words: 0,
        run: cmd_mos,
    },
    Command {
        name: "cells",
        args: "--out DIR [--only NAME,... [--plan P]]",
        what: "the single-height library cells and their LEF (--plan 1,-2: build under another plan)",
        opts: &["out", "only", "plan"],
        words: 0,
        run: cmd_cells,
    },
    Command {
        name: "cell",
        args: "SPEC --out DIR",
        what: "compose and route one cell from a spec file",
        opts: &["out"],
        words: 1,
        run: cmd_cell,
    },
    Command {
        name: "cellset",
        args: "DIR --out DIR",
        what: "every spec DIR/*.cell as one set, past the cells that fail: the views of those that route, routes.txt, failed.txt",
        opts: &["out"],
        words: 1,
        run: cmd_cellset,
    },
    Command {
        name: "double",
        args: "--out DIR [--only NAME,...]",
        what: "the double-height cells (cf__cmpffe_1, cf__cmbias_1) and their LEF",
        opts: &["out", "only"],
        words: 0,
        run: cmd_double,
    },
    Command {
        name: "search",
        args: "--only NAME [--plans P;P] [--limit N] [--gap UM] [--room K:UM,...]",
        what: "try the plans of a cell, print which route (narrowest first); writes nothing",
        opts: &["only", "plans", "limit", "gap", "room"],
        words: 0,
        run: cmd_search,
    },
    Command {
        name: "damage",
        args: "KIND --from DIR --cell NAME --out DIR | --spec FILE --from DIR --out DIR",
        what: "damaged copies for the checks to catch (KIND: shift nocontact refw magrect novia swap:A,B space:LAYER:NM contact:N polycut:X,Y;..; spec lines `cell KIND`)",
        opts: &["from", "cell", "out", "spec"],
        words: 1,
        run: cmd_damage,
    },
    Command {
        name: "liberty",
        args: "--netlists DIR --widths FILE --corner C --out FILE [--models FILE] [--accuracy tables|reference] [--work DIR] [--only NAME,...]",
        what: "characterise the extracted library cells in ngspice into one Liberty file (--models: from `models`)",
        opts: &[
            "netlists", "widths", "corner", "out", "models", "accuracy", "work", "only",
        ],
        words: 0,
        run: cmd_liberty,
    },
    Command {
        name: "models",
        args: "--out FILE [--corners tt,ss,ff] [--devices nfet_01v8,pfet_01v8_hvt]",
        what: "the kit's model library cut to what the devices reach (ngspice loads it in 0.1 s, not 4 s)",
        opts: &["out", "corners", "devices"],
        words: 0,
        run: cmd_models,
    },
    Command {
        name: "rules",
        args: "",
        what: "the design rules the generators use, with kit IDs",
        opts: &[],
        words: 0,
        run: cmd_rules,
    },
    Command {
        name: "help",
        args: "",
        what: "this list (also -h, --help)",
        opts: &[],
        words: 0,
        run: cmd_help,
    },
];

/// Every subcommand with its arguments and one line on what it does.
fn usage() -> String {
    let mut s = String::from("usage: crossfinger SUBCOMMAND [ARGS]\n\nsubcommands:\n");
    for c in COMMANDS {
        s += &format!(
            "  {}\n      {}\n",
            format!("{} {}", c.name, c.args).trim_end(),
            c.what
        );
    }
    s += &format!(
        "\n--out DIR is written whole through DIR.partial and marked with the file {}: the next\n\
         run replaces it. A folder holding files we did not write, the working folder and the\n\
         folders holding it are refused, never removed. Sizes and counts have stated limits.\n",
        emit::MARKER
    );
    s
}

fn cmd_help(_: &Args) -> Result<()> {
    print!("{}", usage());
    Ok(())
}

fn cmd_rules(_: &Args) -> Result<()> {
    for r in rules::ALL {
        println!("{:<12} {:>8} {}", r.id, r.value.to_string(), r.what);
    }
    Ok(())
}

/// `--key value` options after the positional words (a value never starts with `--`).
struct Args {
    pos: Vec<String>,
    opts: Vec<(String, Option<String>)>,
}

impl Args {
    fn parse(v: &[String]) -> Args {
        let mut pos = Vec::new();
        let mut opts = Vec::new();
        let mut i = 0;
        while i < v.len() {
            if let Some(k) = v[i].strip_prefix("--") {
                let val = v.get(i + 1).filter(|s| !s.starts_with("--")).cloned();
                i += if val.is_some() { 2 } else { 1 };
                opts.push((k.to_string(), val));
            } else {
                pos.push(v[i].clone());
                i += 1;
            }
        }
        Args { pos, opts }
    }
    /// Every option known to `c`, none given twice, at most `c.words` words after its name.
    fn check(&self, c: &Command) -> Result<()> {
        for (i, (k, _)) in self.opts.iter().enumerate() {
            if !c.opts.contains(&k.as_str()) {
                let known: Vec<String> = c.opts.iter().map(|o| format!("--{o}")).collect();
                return Err(Error::BadInput(format!(
                    "{}: unknown option --{k} (known: {})",
                    c.name,
                    if known.is_empty() {
                        "none".to_string()
                    } else {
                        known.join(", ")
                    }
                )));
            }
            if self.opts[..i].iter().any(|(j, _)| j == k) {
                return Err(Error::BadInput(format!("{}: --{k} given twice", c.name)));
            }
        }
        match self.pos.get(c.words + 1) {
            Some(w) => Err(Error::BadInput(format!(
                "{}: unexpected word `{w}`",
                c.name
            ))),
            None => Ok(()),
        }
    }
    fn opt(&self, k: &str) -> Result<&str> {
        match self.opts.iter().find(|(a, _)| a == k) {
            Some((_, Some(v))) => Ok(v),
            Some((_, None)) => Err(Error::BadInput(format!("--{k} needs a value"))),
            None => Err(Error::BadInput(format!("missing --{k}"))),
        }
    }
    /// `--k` when given (its value checked), else None.
    fn maybe(&self, k: &str) -> Result<Option<&str>> {
        if self.opts.iter().any(|(a, _)| a == k) {
            self.opt(k).map(Some)
        } else {
            Ok(None)
        }
    }
    /// The word after the subcommand.
    fn word(&self, what: &str) -> Result<&str> {
        self.pos.get(1).map(|s| s.as_str()).ok_or_else(|| {
            Error::BadInput(format!(
                "{}: missing {what} (see crossfinger --help)",
                self.pos[0]
            ))
        })
    }
}

fn um(s: &str, what: &str) -> Result<Nm> {
    gallery::short_enough(what, s)?;
    Nm::parse_um(s).ok_or_else(|| Error::BadInput(format!("{what} {s} is not a length in um")))
}

/// `--out`, refused before any work when replacing it would remove what we did not write.
fn out_dir(a: &Args) -> Result<PathBuf> {
    let out = PathBuf::from(a.opt("out")?);
    emit::check_out(&out)?;
    Ok(out)
}

/// A text file, the error naming its path.
fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(io_at(path))
}

/// The names of `--only` (none when not given), each one of `known`, else an error naming it
/// and listing the known names.
fn only<'a>(a: &'a Args, known: &[&str]) -> Result<Vec<&'a str>> {
    let Some(list) = a.maybe("only")? else {
        return Ok(Vec::new());
    };
    let names: Vec<&str> = list.split(',').collect();
    if let Some(bad) = names.iter().find(|n| !known.contains(n)) {
        return Err(Error::BadInput(format!(
            "--only: no cell named `{bad}` (known: {})",
            known.join(", ")
        )));
    }
    Ok(names)
}

fn cmd_gallery(a: &Args) -> Result<()> {
    let cases = a.word("CASES file")?;
    let out = out_dir(a)?;
    let cells = gallery::parse(&read(Path::new(cases))?)?;
    eprintln!("gallery: {} cells from {cases}", cells.len());
    write_set(&cells, &out, true)
}

fn cmd_mos(a: &Args) -> Result<()> {
    let out = out_dir(a)?;
    let dev = a.opt("device")?;
    let kind = MosKind::parse(dev).ok_or_else(|| {
        Error::BadInput(format!(
            "unknown device `{dev}` (known: nfet_01v8, pfet_01v8_hvt)"
        ))
    })?;
    let nf = a.opt("nf")?;
    let nf: usize = nf
        .parse()
        .map_err(|_| Error::BadInput(format!("--nf {nf} is not a whole number")))?;
    let variant = match a.maybe("variant")?.unwrap_or("alone") {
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
    write_set(&[cell], &out, true)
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
    // a library cell's reference is its schematic written from the circuit, outside the set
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
            // The cut leaves a gap of rule - NM: from the rule itself (NM 0) to just open.
            if !(0..rule.v().0).contains(&by) {
                return Err(Error::BadInput(format!(
                    "space:{by}: NM must be 0..{} nm: the cut leaves a gap of {} {} um - NM",
                    rule.v().0 - 1,
                    rule.id,
                    rule.v()
                )));
            }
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
    let out = out_dir(a)?;
    let jobs = damage_jobs(a)?;
    let mut done = Vec::new();
    for (name, kind) in &jobs {
        done.push(damage_cell(&from, name, kind)?);
    }
    emit::publish(&out, |stage| write_damaged(&done, stage))
}

/// The (cell, kind) pairs of `--spec FILE`, or of `KIND --cell NAME`.
fn damage_jobs(a: &Args) -> Result<Vec<(String, String)>> {
    let Some(spec) = a.maybe("spec")? else {
        return Ok(vec![(
            a.opt("cell")?.to_string(),
            a.word("KIND")?.to_string(),
        )]);
    };
    if let Some(w) = a.pos.get(1) {
        return Err(Error::BadInput(format!(
            "damage: `{w}` and --spec: give the kinds in the spec file"
        )));
    }
    read(Path::new(spec))?
        .lines()
        .filter(|l| !l.trim().is_empty())
        .map(|l| {
            l.split_once(' ')
                .map(|(c, k)| (c.to_string(), k.trim().to_string()))
                .ok_or_else(|| Error::BadInput(format!("{spec}: line `{l}`: cell kind")))
        })
        .collect()
}

/// Damaged cells as a set (`gds/`, `mag/`, `ref/`, `cells.txt`, `array.gds`) into `dir`.
fn write_damaged(done: &[(Cell, String, String)], dir: &Path) -> Result<()> {
    for sub in ["gds", "mag", "ref"] {
        let d = dir.join(sub);
        fs::create_dir_all(&d).map_err(io_at(&d))?;
    }
    let mut names = String::new();
    for (cell, mag, refn) in done {
        let name = &cell.name;
        gds::write_cell(cell, &dir.join("gds").join(format!("{name}.gds")))?;
        emit::write(&dir.join("mag").join(format!("{name}.mag")), mag)?;
        if !refn.is_empty() {
            emit::write(&dir.join("ref").join(format!("{name}.spice")), refn)?;
        }
        names.push_str(&format!("{name}\n"));
    }
    emit::write(&dir.join("cells.txt"), &names)?;
    let cells: Vec<Cell> = done.iter().map(|d| d.0.clone()).collect();
    write_array(&cells, &dir.join("array.gds"))
}

/// The cells to build: the library (no --only), else the named cells under their own plans
/// or under --plan (checked against each).
fn cell_specs(a: &Args, fams: &[Family], only: &[&str]) -> Result<Vec<CellSpec>> {
    let plan = a.maybe("plan")?.map(cells::parse_plan).transpose()?;
    if only.is_empty() {
        if plan.is_some() {
            return Err(Error::BadInput("--plan needs --only NAME".into()));
        }
        return Ok(cells::all_specs());
    }
    fams.iter()
        .filter(|f| only.contains(&f.name.as_str()))
        .map(|f| {
            let p = plan.as_ref().unwrap_or(&f.plan);
            f.check_plan(p)?;
            Ok(f.spec(p))
        })
        .collect()
}

/// Build the library's cells (all, or those named with --only a,b) into --out.
fn cmd_cells(a: &Args) -> Result<()> {
    let out = out_dir(a)?;
    let fams = cells::all_families();
    let names: Vec<&str> = fams.iter().map(|f| f.name.as_str()).collect();
    let specs = cell_specs(a, &fams, &only(a, &names)?)?;
    // Cells are independent: build them in parallel, report in order.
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
    let (lef, built) = lef_and_cells(&done)?;
    emit::publish(&out, |stage| {
        emit::write_views(&built, stage, false)?;
        emit::write(&stage.join("widths.txt"), &widths)?;
        emit::write(&stage.join("crossfinger_sky130.lef"), &lef)
    })
}

/// The single-height LEF of built cells, and the cells.
fn lef_and_cells(done: &[cells::Built]) -> Result<(String, Vec<Cell>)> {
    let lef_cells: Vec<_> = done.iter().map(|b| (&b.cell, &b.spec, b.width)).collect();
    let lef = crossfinger::emit::lef::library(
        &lef_cells,
        crossfinger::compose::Template::unithd().height,
    )?;
    Ok((lef, done.iter().map(|b| b.cell.clone()).collect()))
}

/// The double-height cells (CMPFFE and its bias cell) into --out.
fn cmd_double(a: &Args) -> Result<()> {
    let out = out_dir(a)?;
    let all = cells::cmpffe::all();
    let names: Vec<&str> = all.iter().map(|d| d.name.as_str()).collect();
    let only = only(a, &names)?;
    let specs: Vec<_> = all
        .iter()
        .filter(|d| {
            if only.is_empty() {
                !cells::cmpffe::PENDING.contains(&d.name.as_str())
            } else {
                only.contains(&d.name.as_str())
            }
        })
        .cloned()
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
    emit::publish(&out, |stage| {
        emit::write_views(&built, stage, false)?;
        emit::write(&stage.join("widths.txt"), &widths)?;
        emit::write(&stage.join("crossfinger_sky130_double.lef"), &lef)
    })
}

/// `--room "K:UM,..."`: more room before strip K (from 0, plan order), each within MAX_GAP.
fn room(text: &str) -> Result<Vec<(usize, Nm)>> {
    text.split(',')
        .map(|kv| {
            let (k, v) = kv
                .split_once(':')
                .ok_or_else(|| Error::BadInput(format!("--room {kv}: want K:UM")))?;
            let k = k
                .parse()
                .map_err(|_| Error::BadInput(format!("--room {kv}: K is a strip number")))?;
            let v = um(v, "--room")?;
            cells::MAX_GAP.check("--room", v)?;
            Ok((k, v))
        })
        .collect()
}

/// The one family `--only NAME` names, with `--gap` and `--room` applied.
fn search_family(a: &Args) -> Result<Family> {
    let fams = cells::all_families();
    let names: Vec<&str> = fams.iter().map(|f| f.name.as_str()).collect();
    let only = only(a, &names)?;
    let [name] = only.as_slice() else {
        return Err(Error::BadInput("search: --only names one cell".into()));
    };
    let mut fam = fams.iter().find(|f| f.name == *name).cloned().unwrap();
    // --gap UM tries the plans with that much extra room between strips.
    if let Some(g) = a.maybe("gap")? {
        fam.gap = um(g, "--gap")?;
        cells::MAX_GAP.check("--gap", fam.gap)?;
    }
    if let Some(r) = a.maybe("room")? {
        fam.room = room(r)?;
    }
    Ok(fam)
}

/// Try every plan of a cell (--only NAME) and print which route, narrowest first: the tool
/// that chose the plans written in src/cells.
fn cmd_search(a: &Args) -> Result<()> {
    let fam = search_family(a)?;
    let t = crossfinger::compose::Template::unithd();
    // --plans "1,2,-3;2,1,3" tries just those.
    let given: Option<Vec<Vec<i32>>> = a
        .maybe("plans")?
        .map(|s| {
            s.split(';')
                .map(|p| {
                    let p = cells::parse_plan(p)?;
                    fam.check_plan(&p)?;
                    Ok(p)
                })
                .collect::<Result<_>>()
        })
        .transpose()?;
    let limit = match a.maybe("limit")? {
        Some(s) => s
            .parse()
            .map_err(|_| Error::BadInput(format!("--limit {s} is not a whole number")))?,
        None => usize::MAX,
    };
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
    plans.truncate(limit);
    // Plans are tried in parallel; each line is printed when its plan is done.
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
    let path = a.word("SPEC file")?;
    let out = out_dir(a)?;
    let spec = CellSpec::parse(&read(Path::new(path))?)?;
    cells::MAX_GAP.check("gap", spec.gap)?;
    let b = cells::build(&spec)?;
    eprintln!(
        "{}: {} sites, routed in {:.0} ms",
        spec.name,
        b.width.0 / 460,
        b.route_time.as_secs_f64() * 1e3
    );
    write_set(&[b.cell], &out, false)
}

/// The spec files `DIR/*.cell` in name order, each with the cell name its file gives
/// (`NAME.cell`), at most `max.cells` of them.
fn spec_files(dir: &Path) -> Result<Vec<(String, PathBuf)>> {
    let mut out = Vec::new();
    for e in fs::read_dir(dir).map_err(io_at(dir))? {
        let p = e.map_err(io_at(dir))?.path();
        if p.extension().is_some_and(|x| x == "cell") && p.is_file() {
            let stem = p.file_stem().unwrap_or_default().to_string_lossy();
            out.push((stem.into_owned(), p));
        }
    }
    out.sort();
    gallery::MAX_CELLS.check(
        &format!("cellset: spec files in {}", dir.display()),
        out.len(),
    )?;
    if out.is_empty() {
        return Err(Error::BadInput(format!(
            "cellset: {} holds no .cell file",
            dir.display()
        )));
    }
    Ok(out)
}

/// The text of a panic caught while building a cell.
fn panic_text(p: Box<dyn std::any::Any + Send>) -> String {
    let msg = p
        .downcast_ref::<&str>()
        .map(|s| s.to_string())
        .or_else(|| p.downcast_ref::<String>().cloned())
        .unwrap_or_else(|| "no message".into());
    format!("panicked: {msg}")
}

/// One spec file of a set composed and routed, its views checked (on the grid, a LEF macro):
/// the built cell, or why not on one line (the reader's, composer's, router's or writer's error).
fn set_cell(name: &str, path: &Path) -> std::result::Result<cells::Built, String> {
    let build = || -> Result<cells::Built> {
        let spec = CellSpec::parse(&read(path)?)?;
        if spec.name != name {
            return Err(Error::BadInput(format!(
                "the spec names the cell `{}`, its file {name}.cell",
                spec.name
            )));
        }
        cells::MAX_GAP.check("gap", spec.gap)?;
        let b = cells::build(&spec)?;
        if let Some((what, v)) = b.cell.layout.off_grid(crossfinger::tech::GRID).first() {
            return Err(Error::OffGrid {
                what: what.clone(),
                value: *v,
            });
        }
        let h = crossfinger::compose::Template::unithd().height;
        crossfinger::emit::lef::library(&[(&b.cell, &b.spec, b.width)], h)?;
        Ok(b)
    };
    match std::panic::catch_unwind(std::panic::AssertUnwindSafe(build)) {
        Ok(r) => r.map_err(|e| e.to_string().replace('\n', " ")),
        Err(p) => Err(panic_text(p)),
    }
}

/// Every spec of a folder composed and routed as one set (in parallel, reported in name order),
/// continuing past the cells that fail: the views of those that route as `cells` writes them
/// (LEF `cells.lef`), `routes.txt` (cell, sites, route time in ms, negotiation rounds) and
/// `failed.txt` (cell and its error, one line each).
fn cmd_cellset(a: &Args) -> Result<()> {
    let dir = PathBuf::from(a.word("spec folder DIR")?);
    let out = out_dir(a)?;
    let files = spec_files(&dir)?;
    let n = files.len();
    eprintln!("cellset: {n} specs in {}", dir.display());
    let results = par_map(&files, |_, (name, path)| set_cell(name, path));
    let (mut done, mut routes, mut widths, mut failed) =
        (Vec::new(), String::new(), String::new(), String::new());
    for (i, ((name, _), r)) in files.iter().zip(results).enumerate() {
        match r {
            Ok(b) => {
                let (sites, ms) = (b.width.0 / 460, b.route_time.as_secs_f64() * 1e3);
                eprintln!(
                    "[{}/{n}] {name}: {sites} sites, routed in {ms:.0} ms ({} rounds)",
                    i + 1,
                    b.route_attempts
                );
                routes.push_str(&format!("{name} {sites} {ms:.0} {}\n", b.route_attempts));
                widths.push_str(&format!("{name} {}\n", b.width));
                done.push(b);
            }
            Err(e) => {
                eprintln!("[{}/{n}] {name}: fails: {e}", i + 1);
                failed.push_str(&format!("{name} {e}\n"));
            }
        }
    }
    eprintln!("cellset: {} of {n} cells route", done.len());
    let (lef, built) = lef_and_cells(&done)?;
    emit::publish(&out, |stage| {
        emit::write_views(&built, stage, false)?;
        emit::write(&stage.join("widths.txt"), &widths)?;
        emit::write(&stage.join("routes.txt"), &routes)?;
        emit::write(&stage.join("failed.txt"), &failed)?;
        emit::write(&stage.join("cells.lef"), &lef)
    })
}

/// The process kit `$PDK_ROOT/$PDK` (default /opt/pdk/sky130A), refused in one line naming
/// the path when it is not there.
fn kit() -> Result<PathBuf> {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or("/opt/pdk".into()))
        .join(std::env::var("PDK").unwrap_or("sky130A".into()));
    if !pdk.is_dir() {
        return Err(Error::Io(format!(
            "no process kit at {} (set PDK_ROOT and PDK)",
            pdk.display()
        )));
    }
    Ok(pdk)
}

/// The kit's combined model library cut to the devices our cells use, at the library's corners
/// (or --corners), into --out (`charz::models`).
fn cmd_models(a: &Args) -> Result<()> {
    let lib = charz::models::kit_library(&kit()?);
    let corners: Vec<String> = match a.maybe("corners")? {
        Some(c) => c.split(',').map(str::to_string).collect(),
        None => crossfinger::charz::CORNERS
            .iter()
            .map(|c| c.models.to_string())
            .collect(),
    };
    let devices: Vec<String> = match a.maybe("devices")? {
        Some(d) => d
            .split(',')
            .map(|d| {
                MosKind::parse(d).map(|m| m.model().to_string()).ok_or_else(|| {
                    Error::BadInput(format!(
                        "models: --devices: `{d}` is not a device we draw (nfet_01v8, pfet_01v8_hvt)"
                    ))
                })
            })
            .collect::<Result<_>>()?,
        None => MosKind::ALL.iter().map(|m| m.model().to_string()).collect(),
    };
    let out = PathBuf::from(a.opt("out")?);
    let c: Vec<&str> = corners.iter().map(String::as_str).collect();
    let d: Vec<&str> = devices.iter().map(String::as_str).collect();
    let text = crossfinger::charz::models::used_library(&lib, &c, &d)?;
    emit::publish_file(&out, &text, crossfinger::charz::models::SIGN)
}

/// The first line of every Liberty file we write holds this (`emit::liberty::library`).
const LIBERTY_SIGN: &str = "generated by crossfinger";

/// Characterise the library's cells from their extracted netlists (--netlists DIR holding
/// <cell>.cap.spice, widths from --widths) at --corner, into --out (Liberty).
fn cmd_liberty(a: &Args) -> Result<()> {
    let pdk = kit()?;
    let corner = crossfinger::charz::corner(a.opt("corner")?)?;
    let dir = PathBuf::from(a.opt("netlists")?);
    let out = PathBuf::from(a.opt("out")?);
    emit::check_out_file(&out, LIBERTY_SIGN)?;
    let widths_text = read(Path::new(a.opt("widths")?))?;
    let widths: std::collections::BTreeMap<String, Nm> = widths_text
        .lines()
        .filter_map(|l| l.split_once(' '))
        .filter_map(|(n, w)| Nm::parse_um(w).map(|w| (n.to_string(), w)))
        .collect();
    let all = cells::all_families();
    let names: Vec<&str> = all.iter().map(|f| f.name.as_str()).collect();
    let only = only(a, &names)?;
    let fams: Vec<_> = all
        .iter()
        .filter(|f| {
            widths.contains_key(&f.name) && (only.is_empty() || only.contains(&f.name.as_str()))
        })
        .collect();
    if fams.is_empty() {
        return Err(Error::BadInput("no cell to characterise".into()));
    }
    let h = crossfinger::compose::Template::unithd().height;
    let work = PathBuf::from(a.maybe("work")?.unwrap_or("build/charz"));
    // The model library: --models (made by `crossfinger models`), else the kit's own.
    let models = match a.maybe("models")? {
        Some(m) => {
            let m = PathBuf::from(m);
            // ngspice runs in a folder of its own: the path must not be relative
            m.canonicalize()
                .map_err(|e| Error::Io(format!("--models {}: {e}", m.display())))?
        }
        None => charz::models::kit_library(&pdk),
    };
    let accuracy = charz::accuracy(a.maybe("accuracy")?.unwrap_or("tables"))?;
    let n = fams.len();
    let t0 = std::time::Instant::now();
    // Workers: up to JOBS threads (the Makefile exports it), each ngspice run in a job slot of
    // make's jobserver when it gives one, and in a folder of its own.
    let js = job_slots();
    eprintln!(
        "liberty {}: {} cells, up to {} workers ({})",
        corner.name,
        n,
        js.jobs(),
        if js.has_server() {
            "slots from make's jobserver"
        } else {
            "no jobserver: JOBS"
        }
    );
    let cells: Vec<_> = fams
        .iter()
        .map(|f| {
            let net = dir.join(format!("{}.cap.spice", f.name));
            (f.info(widths[&f.name], h), net)
        })
        .collect();
    let chars = charz::library(&cells, &corner, &models, accuracy, &work, js)?;
    let text = crossfinger::emit::liberty::library("crossfinger_sky130", &corner, &chars)?;
    emit::publish_file(&out, &text, LIBERTY_SIGN)?;
    eprintln!(
        "liberty {}: {} cells in {:.1} s",
        corner.name,
        n,
        t0.elapsed().as_secs_f64()
    );
    Ok(())
}

/// The process's job slots: make's jobserver when it gives one, else `JOBS` (crossfinger::jobs).
fn job_slots() -> &'static crossfinger::jobs::Slots {
    static SLOTS: std::sync::OnceLock<crossfinger::jobs::Slots> = std::sync::OnceLock::new();
    SLOTS.get_or_init(crossfinger::jobs::Slots::from_env)
}

/// `f` over `items` in up to `JOBS` threads, each item in a job slot shared with make (so
/// `make -jN` bounds every worker of every recipe together); results in the items' order.
fn par_map<T: Sync, R: Send>(items: &[T], f: impl Fn(usize, &T) -> R + Sync) -> Vec<R> {
    job_slots().par_map(items, f)
}

fn run(argv: &[String]) -> Result<()> {
    let a = Args::parse(argv);
    let name = a.pos.first().map(|s| s.as_str()).unwrap_or("");
    let Some(c) = COMMANDS.iter().find(|c| c.name == name) else {
        let what = match name {
            "" => "no subcommand".to_string(),
            _ => format!("unknown subcommand `{name}`"),
        };
        return Err(Error::BadInput(format!("{what}\n{}", usage())));
    };
    a.check(c)?;
    (c.run)(&a)
}

fn main() -> ExitCode {
    let argv: Vec<String> = std::env::args().skip(1).collect();
    if argv.iter().any(|w| w == "-h" || w == "--help") {
        print!("{}", usage());
        return ExitCode::SUCCESS;
    }
    match run(&argv) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("crossfinger: error: {e}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The error of a spec that must fail (`Built` has no Debug for `unwrap_err`).
    fn fails(name: &str, path: &Path) -> String {
        match set_cell(name, path) {
            Ok(_) => panic!("{name} built"),
            Err(e) => e,
        }
    }

    fn case(f: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases")
            .join(f)
    }

    #[test]
    fn a_set_cell_routes_or_says_why_on_one_line() {
        assert!(set_cell("cf__test_inv", &case("inv.cell")).is_ok());
        let e = fails("cf__test_bad", &case("bad_row.cell"));
        assert!(
            e.contains("must read [@W] net [gate] net") && !e.contains('\n'),
            "{e}"
        );
        let e = fails("cf__test_mux2i_narrow", &case("unroutable_mux2i.cell"));
        assert!(e.contains("unroutable: net ") && !e.contains('\n'), "{e}");
        // Every order tried is named: as written, then each strip mirrored.
        for order in [
            "tried as written",
            "strip 1 mirrored",
            "strip 2 mirrored",
            "strip 1,2 mirrored",
        ] {
            assert!(e.contains(order), "{order}: {e}");
        }
        let e = fails("inv", &case("inv.cell"));
        assert!(
            e.contains("the spec names the cell `cf__test_inv`, its file inv.cell"),
            "{e}"
        );
    }

    #[test]
    fn a_set_is_its_folders_cell_files_in_name_order() {
        let names: Vec<String> = spec_files(&case(""))
            .unwrap()
            .into_iter()
            .map(|f| f.0)
            .collect();
        let mut sorted = names.clone();
        sorted.sort();
        assert_eq!(names, sorted);
        for n in ["bad_row", "inv", "unroutable_mux2i"] {
            assert!(names.iter().any(|x| x == n), "{n}: {names:?}");
        }
        assert!(!names.iter().any(|x| x == "gallery"), "{names:?}");
        let empty = std::env::temp_dir().join(format!("cf-cellset-empty-{}", std::process::id()));
        fs::create_dir_all(&empty).unwrap();
        let e = spec_files(&empty).unwrap_err().to_string();
        assert!(e.contains("holds no .cell file"), "{e}");
        fs::remove_dir_all(&empty).unwrap();
    }
}
