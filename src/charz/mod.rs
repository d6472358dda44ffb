//! Characterisation: our own code driving ngspice on Magic-extracted netlists with parasitic
//! capacitance. Per cell and corner: one screening run (every sensitising state of every arc at
//! one table point, and the leakage of every input state), then table runs of the worst states,
//! at most `JOBS_PER_RUN` states each, every one with only the edges it is the worst of; each
//! run measures in a `.control` loop on the kit's models cut to our devices (`models`, loaded in
//! ~0.1 s), with the step control of `TABLES`. The runs of all cells go into one pool, so no
//! cell is the tail.
//!
//! Conventions (written into the Liberty header): delays 50 % to 50 %, transitions 20-80 %
//! (the input ramp is slew / 0.6 from rail to rail), internal energy = supply energy less the
//! load's C V^2 / 2 on either output edge (the kit's convention), less leakage over the window. Tri-state outputs carry a
//! 200 kOhm pull to the rail opposite to the driven value: enable is measured to 50 %, disable
//! to a 20 % of VDD change from the driven level (the 80 % / 20 % point); the disable
//! transition is written as a scalar 0, as the kit does (see `emit::liberty`). Each edge of a
//! tri-state job is its own transient from the operating point, so an enable edge starts from
//! the released output settled at its pull rail. A three-state arc's sense is the pin edge that
//! enables (disables) the output: positive on its rising edge, negative on its falling edge.

pub mod logic;
pub mod models;

use crate::error::{Error, Result, io_at};
use logic::Expr;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

#[derive(Clone, Copy, Debug)]
pub struct Corner {
    /// Liberty name suffix, e.g. `tt_025C_1v80`.
    pub name: &'static str,
    /// Section of the kit's combined model library.
    pub models: &'static str,
    pub temp: i32,
    pub vdd: f64,
}

pub const CORNERS: [Corner; 3] = [
    Corner {
        name: "tt_025C_1v80",
        models: "tt",
        temp: 25,
        vdd: 1.8,
    },
    Corner {
        name: "ss_100C_1v60",
        models: "ss",
        temp: 100,
        vdd: 1.6,
    },
    Corner {
        name: "ff_n40C_1v95",
        models: "ff",
        temp: -40,
        vdd: 1.95,
    },
];

pub fn corner(name: &str) -> Result<Corner> {
    CORNERS
        .iter()
        .copied()
        .find(|c| c.name == name || c.models == name)
        .ok_or_else(|| {
            Error::BadInput(format!(
                "unknown corner {name} (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)"
            ))
        })
}

/// Input slews (ns, 20-80 %) of every table.
pub const SLEWS: [f64; 7] = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5];
/// Loads (pF) for drive 1; drive k scales them by k.
pub const LOADS_X1: [f64; 7] = [0.0005, 0.0012, 0.003, 0.0065, 0.014, 0.03, 0.065];
/// The pull on a released tri-state output.
pub const TRI_PULL_OHM: f64 = 200e3;
/// An output's pull resistor in the leakage operating points: open. At the 1 TOhm the tables use
/// for an output with no pull, a driven-high output would pass VDD^2 / 1 TOhm (3.24 pW at tt)
/// through it, up to twice a tri-state buffer's own leakage; 1e30 Ohm passes nothing ngspice
/// can see, and a released output settles where the cell alone sets it.
pub const OPEN_OHM: f64 = 1e30;

/// An output's logic: its function and, for a tri-state output, when it is released.
#[derive(Clone, Debug)]
pub struct Logic {
    pub out: String,
    pub function: String,
    pub three_state: Option<String>,
}

/// What the characteriser needs to know about a cell.
#[derive(Clone, Debug)]
pub struct CellInfo {
    pub name: String,
    pub inputs: Vec<String>,
    pub logic: Vec<Logic>,
    pub drive: u32,
    pub area_um2: f64,
    pub footprint: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

/// A 7x7 table: rows are input slews, columns loads.
pub type Table = Vec<Vec<f64>>;

#[derive(Clone, Debug)]
pub struct Arc {
    pub related: String,
    pub out: String,
    pub kind: ArcKind,
    pub sense: Sense,
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_power: Option<Table>,
    pub fall_power: Option<Table>,
}

#[derive(Clone, Debug)]
pub struct CellChar {
    pub info: CellInfo,
    pub loads: Vec<f64>,
    /// Input pin capacitance, pF.
    pub pin_cap: BTreeMap<String, f64>,
    pub arcs: Vec<Arc>,
    /// (when, nW) per input state.
    pub leakage: Vec<(String, f64)>,
}

/// Which edges of a job's pin a run simulates: both (the pin rises at t1 and falls at t2), or
/// one of them from the settled level before it (a state that is the worst of one edge only
/// needs no tables of the other).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Edges {
    pub rise: bool,
    pub fall: bool,
}

impl Edges {
    pub const BOTH: Edges = Edges {
        rise: true,
        fall: true,
    };
    fn mask(self) -> u8 {
        u8::from(self.rise) | u8::from(self.fall) << 1
    }
    fn from_mask(m: u8) -> Option<Edges> {
        let e = Edges {
            rise: m & 1 == 1,
            fall: m & 2 == 2,
        };
        (1..=3).contains(&m).then_some(e)
    }
}

/// One simulated situation: a pin switches twice (rise at t1, fall at t2) with the others held.
#[derive(Clone, Debug)]
struct Job {
    pin: String,
    state: BTreeMap<String, bool>,
    out: String,
    /// Output value after the pin's rising edge and after its falling edge (None: released).
    after_rise: Option<bool>,
    after_fall: Option<bool>,
    /// Pull rail for a tri-state output (true: to VDD).
    pull_high: Option<bool>,
}

fn all_states(pins: &[String]) -> Vec<BTreeMap<String, bool>> {
    (0..1u32 << pins.len())
        .map(|m| {
            pins.iter()
                .enumerate()
                .map(|(i, p)| (p.clone(), m >> i & 1 == 1))
                .collect()
        })
        .collect()
}

/// Output value for a state: Some(level) or None when released.
fn output(l: &Logic, f: &Expr, z: &Option<Expr>, st: &BTreeMap<String, bool>) -> Option<bool> {
    if z.as_ref().is_some_and(|z| z.eval(st)) {
        None
    } else {
        Some(f.eval(st))
    }
    .filter(|_| !l.out.is_empty())
}

fn plan(info: &CellInfo) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    for l in &info.logic {
        let f = Expr::parse(&l.function)?;
        let z = l.three_state.as_deref().map(Expr::parse).transpose()?;
        for pin in &info.inputs {
            let others: Vec<String> = info.inputs.iter().filter(|p| *p != pin).cloned().collect();
            for st in all_states(&others) {
                let mut lo = st.clone();
                lo.insert(pin.clone(), false);
                let mut hi = st.clone();
                hi.insert(pin.clone(), true);
                let (a, b) = (output(l, &f, &z, &lo), output(l, &f, &z, &hi));
                let job = match (a, b) {
                    (Some(x), Some(y)) if x != y => Job {
                        pin: pin.clone(),
                        state: st.clone(),
                        out: l.out.clone(),
                        after_rise: Some(y),
                        after_fall: Some(x),
                        pull_high: None,
                    },
                    (None, Some(y)) => Job {
                        pin: pin.clone(),
                        state: st.clone(),
                        out: l.out.clone(),
                        after_rise: Some(y),
                        after_fall: None,
                        pull_high: Some(!y),
                    },
                    (Some(x), None) => Job {
                        pin: pin.clone(),
                        state: st.clone(),
                        out: l.out.clone(),
                        after_rise: None,
                        after_fall: Some(x),
                        pull_high: Some(!x),
                    },
                    _ => continue,
                };
                jobs.push(job);
            }
        }
    }
    Ok(jobs)
}

/// The ports of `.subckt name` in an extracted netlist.
pub fn subckt_ports(netlist: &str, name: &str) -> Result<Vec<String>> {
    netlist
        .lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .find(|w| w.len() > 1 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == name)
        .map(|w| w[2..].iter().map(|s| s.to_string()).collect())
        .ok_or_else(|| Error::BadInput(format!("no .subckt {name} in the netlist")))
}

fn f(v: f64) -> String {
    format!("{v:e}")
}

/// The ngspice deck: every job over every slew and load, each printing one `R` line.
/// The screening point (slew index, load index): every sensitising state of an arc runs here
/// (pin capacitance is measured here too); the full tables run only for the states that are
/// the worst here, per pin, output, arc kind and edge. A 6-input MUX4 has ~100 states.
const SCREEN: (usize, usize) = (2, 0);

/// Time-step control of a characterisation run. ngspice bounds a step by the truncation
/// error of every charge it integrates, within trtol times max(reltol * |q|, chgtol). Its
/// defaults (trtol 7, chgtol 10 fC) let a node of 0.5 fF (0.9 fC at 1.8 V) through unchecked:
/// an output edge of 25 ps could fall between two steps, and only a small fixed step bound (a
/// 400th of the window, ~850 points a run) held the tables to some percent. With no slack
/// (trtol 1), a floor of 1 aC and half the default relative tolerance (reltol 5e-4: at 1e-3
/// slow-input transitions at ss were off by up to 2 %) the error test itself follows every
/// edge, and the step bound (a 40th of the window) only spans the quiet stretches.
/// cells/mux/DESIGN.md (characterisation) has the measured error of each against `REFERENCE`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Accuracy {
    pub name: &'static str,
    trtol: f64,
    chgtol: f64,
    reltol: f64,
    /// The step bound: the window (one edge's stretch) over this.
    steps_per_window: f64,
}

/// The conductance ngspice puts across every junction. Its default, 1e-12 S, leaks more than
/// the devices themselves: it made up 50-75 % of each cell's leakage (cf__einvp_1 at tt: 7.8 pW
/// with it, 2.0 pW at 1e-15 S, 2.0 pW at 1e-18 S). At 1e-15 S the leakage is within 0.5 % of
/// 1e-18 S's and every run converges. cells/mux/DESIGN.md (characterisation) has the numbers.
pub const GMIN: f64 = 1e-15;

/// gmin of the leakage operating points: 1e-18 S. At `GMIN` a released tri-state output's
/// leakage is mostly gmin's own current (cf__einvp_2 at ff, TE low: 17 fW at 1e-15 S, 4 fW at
/// 1e-18 S, its devices'); a cell's other states move by less than 0.5 %.
pub const LEAK_GMIN: f64 = 1e-18;

/// The tables' setting.
pub const TABLES: Accuracy = Accuracy {
    name: "tables",
    trtol: 1.0,
    chgtol: 1e-18,
    reltol: 5e-4,
    steps_per_window: 40.0,
};

/// A reference to judge the tables by: a step bound 100 times finer than `TABLES`, a tenth of
/// its charge floor, a fifth of its relative tolerance. About 20 times the CPU time; never used
/// for the committed views.
pub const REFERENCE: Accuracy = Accuracy {
    name: "reference",
    trtol: 1.0,
    chgtol: 1e-19,
    reltol: 1e-4,
    steps_per_window: 4000.0,
};

pub fn accuracy(name: &str) -> Result<Accuracy> {
    [TABLES, REFERENCE]
        .into_iter()
        .find(|a| a.name == name)
        .ok_or_else(|| Error::BadInput(format!("unknown accuracy {name} (tables, reference)")))
}

/// The simulation deck: job `k` at the (slew, load) index pairs `points[k]` (none: skipped),
/// then the leakage of every input state when `leakage`.
#[allow(clippy::too_many_arguments)]
fn deck(
    info: &CellInfo,
    netlist: &Path,
    ports: &[String],
    jobs: &[Job],
    points: &[(Edges, Vec<(usize, usize)>)],
    leakage: bool,
    loads: &[f64],
    c: &Corner,
    models: &Path,
    acc: &Accuracy,
) -> String {
    let vdd = c.vdd;
    let mut d = String::new();
    writeln!(d, "* characterisation of {} at {}", info.name, c.name).unwrap();
    writeln!(
        d,
        ".lib {} {}\n.include {}\n.temp {}",
        models.display(),
        c.models,
        netlist.display(),
        c.temp
    )
    .unwrap();
    writeln!(d, "Vdd vdd 0 {vdd}\nVpull pull 0 0").unwrap();
    for p in &info.inputs {
        writeln!(d, "V_{p} n_{p} 0 PWL(0 0 1 0)").unwrap();
    }
    let conn: Vec<String> = ports
        .iter()
        .map(|p| match p.as_str() {
            "VPWR" | "VPB" => "vdd".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            other => format!("n_{other}"),
        })
        .collect();
    writeln!(d, "Xdut {} {}", conn.join(" "), info.name).unwrap();
    for l in &info.logic {
        writeln!(d, "C_{o} n_{o} 0 1f\nR_{o} n_{o} pull 1e12", o = l.out).unwrap();
    }
    // One thread per ngspice: cells run side by side, and OpenMP threads of many processes
    // spin against each other.
    d.push_str(".control\nset noaskquit\nset num_threads=1\noption noinit\n");
    writeln!(d, "option gmin={}", f(GMIN)).unwrap();
    writeln!(
        d,
        "option trtol={} chgtol={} reltol={}",
        acc.trtol,
        f(acc.chgtol),
        acc.reltol
    )
    .unwrap();
    let t1 = 1e-9;
    for (k, j) in jobs.iter().enumerate() {
        let (edges, pts) = &points[k];
        if pts.is_empty() {
            continue;
        }
        for (p, v) in &j.state {
            writeln!(
                d,
                "alter @V_{p}[pwl] = [ 0 {v} 1 {v} ]",
                v = if *v { vdd } else { 0.0 }
            )
            .unwrap();
        }
        let (r, pull_v) = match j.pull_high {
            Some(h) => (TRI_PULL_OHM, if h { vdd } else { 0.0 }),
            None => (1e12, 0.0),
        };
        writeln!(
            d,
            "alter R_{} = {}\nalter Vpull dc = {}",
            j.out,
            f(r),
            pull_v
        )
        .unwrap();
        // A tri-state job runs each edge on its own, from the operating point: the released
        // output then starts at its pull rail exactly. After a disable edge the pull takes the
        // output over with the time constant of 200 kOhm and the output's whole capacitance, so
        // an enable edge fired a window later would start short of the rail (ebufn_4 at tt,
        // 2 fF: 0.192 V) and read fast; as the second edge of one run it was.
        let runs: Vec<Edges> = if j.pull_high.is_some() && edges.rise && edges.fall {
            vec![
                Edges {
                    rise: true,
                    fall: false,
                },
                Edges {
                    rise: false,
                    fall: true,
                },
            ]
        } else {
            vec![*edges]
        };
        for (edges, &(si, li)) in runs.iter().flat_map(|e| pts.iter().map(move |p| (e, p))) {
            let full = SLEWS[si] * 1e-9 / 0.6;
            let load = loads[li] * 1e-12;
            let win = window(full, load, j.pull_high.is_some());
            // Both edges (rise at t1, fall at t2), or one at t1 from the level before it.
            let (wave, t2, tend) = match (edges.rise, edges.fall) {
                (true, false) => (
                    format!("0 0 {} 0 {} {vdd}", f(t1), f(t1 + full)),
                    t1 + win,
                    t1 + win,
                ),
                (false, true) => (
                    format!("0 {vdd} {} {vdd} {} 0", f(t1), f(t1 + full)),
                    t1,
                    t1 + win,
                ),
                _ => (
                    format!(
                        "0 0 {} 0 {} {vdd} {} {vdd} {} 0",
                        f(t1),
                        f(t1 + full),
                        f(t1 + win),
                        f(t1 + win + full)
                    ),
                    t1 + win,
                    t1 + 2.0 * win,
                ),
            };
            writeln!(
                d,
                "alter @V_{p}[pwl] = [ {wave} ]\nalter C_{o} = {c}\ntran {step} {tend}",
                p = j.pin,
                o = j.out,
                c = f(load),
                step = f(win / acc.steps_per_window),
                tend = f(tend),
            )
            .unwrap();
            measures(&mut d, j, *edges, vdd, t1, t2, tend);
            writeln!(
                d,
                "echo \"R {k} {si} {li} {} $&m_d1 $&m_t1 $&m_d2 $&m_t2 $&m_q1 $&m_q2 $&m_ql $&m_qin\"\ndestroy all",
                edges.mask()
            )
            .unwrap();
        }
    }
    // Leakage: every input state, each output open (its pull resistor set to OPEN_OHM and the
    // pull source to 0 V, its load a capacitor that carries no DC current): the supply's current
    // is the cell's own.
    if !leakage {
        d.push_str("quit\n.endc\n.end\n");
        return d;
    }
    // reltol back to ngspice's 1e-3 (the tables' 5e-4 let the 1e-18 S operating point of a
    // released cf__ebufn_4 at ff find no solution), abstol 1 fA (the currents are fA to pA)
    writeln!(d, "alter Vpull dc = 0\noption reltol=1e-3 abstol=1e-15").unwrap();
    for l in &info.logic {
        writeln!(d, "alter R_{} = {}", l.out, f(OPEN_OHM)).unwrap();
    }
    for (k, st) in all_states(&info.inputs).iter().enumerate() {
        for (p, v) in st {
            writeln!(
                d,
                "alter @V_{p}[pwl] = [ 0 {v} 1 {v} ]",
                v = if *v { vdd } else { 0.0 }
            )
            .unwrap();
        }
        // at the tables' gmin first, then at LEAK_GMIN from that solution (an operating point
        // started from nothing at 1e-18 S may find no solution)
        writeln!(
            d,
            "option gmin={}\nop\noption gmin={}\nop\nlet m_leak = -i(Vdd) * {vdd} * 1e9\necho \"L {k} $&m_leak\"\ndestroy all",
            f(GMIN),
            f(LEAK_GMIN)
        )
        .unwrap();
    }
    d.push_str("quit\n.endc\n.end\n");
    d
}

/// Window per edge: the slew, and a generous multiple of the load's RC (and of the pull's on a
/// released output).
fn window(full: f64, load: f64, pulled: bool) -> f64 {
    2e-9 + 2.0 * full
        + load * 80e3 * 3.0
        + if pulled {
            load * TRI_PULL_OHM * 2.0
        } else {
            0.0
        }
}

/// Measurements of one run: delays and transitions of the simulated edges (rising input at
/// t1, falling at t2), supply charge per edge, leakage charge before the first edge, input
/// charge on the rising edge; an edge not simulated reads 0.
fn measures(d: &mut String, j: &Job, edges: Edges, vdd: f64, t1: f64, t2: f64, tend: f64) {
    let half = vdd / 2.0;
    let (lo, hi) = (0.2 * vdd, 0.8 * vdd);
    let o = format!("v(n_{})", j.out);
    let i = format!("v(n_{})", j.pin);
    let edge = |rise: bool| if rise { "rise" } else { "fall" };
    let one =
        |d: &mut String, tag: &str, input_rise: bool, after: Option<bool>, before: Option<bool>| {
            let td = if input_rise { t1 } else { t2 };
            match (before, after) {
                // driven after the edge (combinational, or enable: also the second edge of a
                // disable job, which re-enables the output)
                (_, Some(up)) => {
                    writeln!(
                    d,
                    "meas tran m_d{tag} trig {i} val={half} {}=1 targ {o} val={half} {}=1 td={}",
                    edge(input_rise),
                    edge(up),
                    f(td)
                )
                .unwrap();
                    let (a, b) = if up { (lo, hi) } else { (hi, lo) };
                    writeln!(
                        d,
                        "meas tran m_t{tag} trig {o} val={a} {e}=1 targ {o} val={b} {e}=1 td={}",
                        f(td),
                        e = edge(up)
                    )
                    .unwrap();
                }
                (Some(level), None) => {
                    // released: the output leaves its driven level toward the pull (80 % / 20 %)
                    let thr = if level { vdd * 0.8 } else { vdd * 0.2 };
                    writeln!(
                        d,
                        "meas tran m_d{tag} trig {i} val={half} {}=1 targ {o} val={thr} {}=1 td={}",
                        edge(input_rise),
                        edge(!level),
                        f(td)
                    )
                    .unwrap();
                    // the released output's own 20-80 % transition as the pull takes it over
                    let (a, b) = if level { (hi, lo) } else { (lo, hi) };
                    writeln!(
                        d,
                        "meas tran m_t{tag} trig {o} val={a} {e}=1 targ {o} val={b} {e}=1 td={}",
                        f(td),
                        e = edge(!level)
                    )
                    .unwrap();
                }
                _ => {
                    writeln!(d, "let m_d{tag} = 0\nlet m_t{tag} = 0").unwrap();
                }
            }
        };
    if edges.rise {
        one(d, "1", true, j.after_rise, j.after_fall);
        writeln!(d, "meas tran m_q1 integ i(Vdd) from={} to={}", f(t1), f(t2)).unwrap();
        writeln!(
            d,
            "meas tran m_qin integ i(V_{}) from={} to={}",
            j.pin,
            f(t1),
            f(t2)
        )
        .unwrap();
    } else {
        writeln!(d, "let m_d1 = 0\nlet m_t1 = 0\nlet m_q1 = 0\nlet m_qin = 0").unwrap();
    }
    if edges.fall {
        one(d, "2", false, j.after_fall, j.after_rise);
        writeln!(
            d,
            "meas tran m_q2 integ i(Vdd) from={} to={}",
            f(t2),
            f(tend)
        )
        .unwrap();
    } else {
        writeln!(d, "let m_d2 = 0\nlet m_t2 = 0\nlet m_q2 = 0").unwrap();
    }
    writeln!(
        d,
        "meas tran m_ql integ i(Vdd) from={} to={}",
        f(t1 * 0.2),
        f(t1)
    )
    .unwrap();
}

fn parse_num(s: &str) -> Option<f64> {
    s.parse::<f64>().ok()
}

/// Worst states per table run: a cell's full tables are split into runs of at most this many
/// jobs (a MUX4 has 15), so that runs side by side share the work evenly and no cell is the
/// tail. A run loads the cut model library in ~0.1 s (`models`).
pub const JOBS_PER_RUN: usize = 3;

/// One cell at one corner, ready to simulate: its jobs, loads, ports and netlist.
pub struct Prepared {
    pub info: CellInfo,
    corner: Corner,
    jobs: Vec<Job>,
    loads: Vec<f64>,
    ports: Vec<String>,
    netlist: std::path::PathBuf,
    work: std::path::PathBuf,
    accuracy: Accuracy,
}

/// What the screening run found: its output, and the worst jobs in table runs.
pub struct Screened {
    stdout: String,
    /// Per table run: the jobs (indices into the plan) and the edges each needs.
    pub runs: Vec<Vec<(usize, Edges)>>,
}

/// Read the extracted netlist, plan the jobs and copy the netlist into `work`.
pub fn prepare(
    info: &CellInfo,
    netlist: &Path,
    c: &Corner,
    accuracy: Accuracy,
    work: &Path,
) -> Result<Prepared> {
    let text = std::fs::read_to_string(netlist)
        .map_err(|e| Error::Io(format!("{}: {e}", netlist.display())))?;
    let ports = subckt_ports(&text, &info.name)?;
    let jobs = plan(info)?;
    let loads: Vec<f64> = LOADS_X1.iter().map(|l| l * info.drive as f64).collect();
    let work = &work.join(format!("{}_{}", info.name, c.name));
    std::fs::create_dir_all(work).map_err(|e| Error::Io(format!("{}: {e}", work.display())))?;
    let work = work
        .canonicalize()
        .map_err(|e| Error::Io(format!("{}: {e}", work.display())))?;
    // A copy beside the decks, so the folder can be run again as it is. The extraction wrote
    // its capacitors in a fixed order (flow/magic/canon.py): Magic's own order changes from run
    // to run, and the simulator's round-off, so its steps, would follow it.
    let copy = work.join(format!("{}_{}.spice", info.name, c.name));
    std::fs::write(&copy, &text).map_err(io_at(&copy))?;
    Ok(Prepared {
        info: info.clone(),
        corner: *c,
        jobs,
        loads,
        ports,
        netlist: copy,
        work,
        accuracy,
    })
}

impl Prepared {
    /// One ngspice run in a folder of its own (`work/<tag>`: ngspice writes fixed-name files
    /// such as bsim4v5.out into its working folder), on one thread; its output.
    fn run(
        &self,
        points: &[(Edges, Vec<(usize, usize)>)],
        leakage: bool,
        models: &Path,
        tag: &str,
    ) -> Result<String> {
        let (info, c) = (&self.info, &self.corner);
        let text = deck(
            info,
            &self.netlist,
            &self.ports,
            &self.jobs,
            points,
            leakage,
            &self.loads,
            c,
            models,
            &self.accuracy,
        );
        let dir = self.work.join(tag);
        std::fs::create_dir_all(&dir).map_err(io_at(&dir))?;
        let stem = format!("{}_{}_{tag}", info.name, c.name);
        let cir = dir.join(format!("{stem}.cir"));
        std::fs::write(&cir, text).map_err(io_at(&cir))?;
        // One thread per ngspice: runs go side by side, and OpenMP threads of many processes
        // spin against each other.
        let out = Command::new("ngspice")
            .arg("-b")
            .arg(&cir)
            .env("OMP_NUM_THREADS", "1")
            .env("OMP_WAIT_POLICY", "PASSIVE")
            .current_dir(&dir)
            .output()
            .map_err(|e| Error::Io(format!("ngspice: {e}")))?;
        let text = String::from_utf8_lossy(&out.stdout).to_string()
            + &String::from_utf8_lossy(&out.stderr);
        let log = dir.join(format!("{stem}.log"));
        std::fs::write(&log, &text).map_err(io_at(&log))?;
        if !out.status.success() {
            let why = text
                .lines()
                .find(|l| l.to_lowercase().contains("error"))
                .unwrap_or("no error line");
            return Err(Error::Cannot(format!(
                "{} at {}: ngspice failed ({}): {why} (see {})",
                info.name,
                c.name,
                out.status,
                log.display()
            )));
        }
        Ok(text)
    }

    /// Every sensitising state at the screening point, and the leakage of every input state:
    /// one run. The worst states (per pin, output, edge) get the full tables, in runs of at
    /// most `JOBS_PER_RUN` jobs.
    pub fn screen(&self, models: &Path) -> Result<Screened> {
        let points = vec![(Edges::BOTH, vec![SCREEN]); self.jobs.len()];
        let stdout = self.run(&points, false, models, "screen")?;
        let worst = worst_states(&self.jobs, &stdout);
        // the leakage: a run of its own (an operating point per input state), so that a state
        // ngspice could not converge on is known from its run's output
        let none = vec![(Edges::BOTH, Vec::new()); self.jobs.len()];
        let leak = self.run(&none, true, models, "leak")?;
        // ngspice's last resort when gmin and source stepping both fail, a transient from
        // nothing, settles on no operating point of the cell's (a 0.1 uA crowbar in an inverter)
        if let Some(l) = leak.lines().find(|l| l.contains("Transient op started")) {
            return Err(Error::Cannot(format!(
                "{} at {}: a leakage operating point did not converge ({})",
                self.info.name,
                self.corner.name,
                l.trim()
            )));
        }
        let stdout = stdout + &leak;
        let keep: Vec<(usize, Edges)> = worst
            .iter()
            .enumerate()
            .filter_map(|(k, e)| e.map(|e| (k, e)))
            .collect();
        let runs = keep.chunks(JOBS_PER_RUN).map(<[_]>::to_vec).collect();
        Ok(Screened { stdout, runs })
    }

    /// The full tables of `jobs` (indices into the plan, with the edges each needs): one run,
    /// tagged `tables_<k>`.
    pub fn tables(&self, jobs: &[(usize, Edges)], k: usize, models: &Path) -> Result<String> {
        let points: Vec<(Edges, Vec<(usize, usize)>)> = (0..self.jobs.len())
            .map(|j| match jobs.iter().find(|(i, _)| *i == j) {
                Some((_, e)) => (*e, self.table()),
                None => (Edges::BOTH, Vec::new()),
            })
            .collect();
        self.run(&points, false, models, &format!("tables_{k}"))
    }

    fn table(&self) -> Vec<(usize, usize)> {
        (0..SLEWS.len())
            .flat_map(|si| (0..self.loads.len()).map(move |li| (si, li)))
            .collect()
    }

    /// The cell's tables from the screening run and every table run's output.
    pub fn finish(&self, s: &Screened, tables: &[String]) -> Result<CellChar> {
        let full: Vec<usize> = s.runs.iter().flatten().map(|(j, _)| *j).collect();
        let want: Vec<Vec<(usize, usize)>> = (0..self.jobs.len())
            .map(|j| {
                if full.contains(&j) {
                    self.table()
                } else {
                    vec![SCREEN]
                }
            })
            .collect();
        let stdout = s.stdout.clone() + &tables.concat();
        collect(
            &self.info,
            &self.jobs,
            &want,
            &self.loads,
            &self.corner,
            &stdout,
        )
    }
}

/// Characterise `cells` (each with its extracted netlist) at corner `c` with the model library
/// `models` (the kit's, or `models::used_library`), in three steps, each spread over `slots`
/// (make's job slots): per cell a screening run; then every table run of every cell in one
/// pool, so that no cell is the tail; then each cell's tables. Progress on stderr.
pub fn library(
    cells: &[(CellInfo, std::path::PathBuf)],
    c: &Corner,
    models: &Path,
    accuracy: Accuracy,
    work: &Path,
    slots: &crate::jobs::Slots,
) -> Result<Vec<CellChar>> {
    let t0 = std::time::Instant::now();
    let prepared = slots
        .par_map(cells, |_, (info, net)| -> Result<_> {
            let p = prepare(info, net, c, accuracy, work)?;
            let s = p.screen(models)?;
            Ok((p, s))
        })
        .into_iter()
        .collect::<Result<Vec<_>>>()?;
    let runs: Vec<(usize, usize)> = prepared
        .iter()
        .enumerate()
        .flat_map(|(i, (_, s))| (0..s.runs.len()).map(move |k| (i, k)))
        .collect();
    eprintln!(
        "liberty {}: {} cells screened in {:.1} s; {} table runs",
        c.name,
        cells.len(),
        t0.elapsed().as_secs_f64(),
        runs.len()
    );
    let outs = slots.par_map(&runs, |r, &(i, k)| {
        let t = std::time::Instant::now();
        let (p, sc) = &prepared[i];
        let out = p.tables(&sc.runs[k], k, models);
        eprintln!(
            "[{}/{}] {} at {}: tables {}/{} ({} states) {:.1} s{}",
            r + 1,
            runs.len(),
            p.info.name,
            c.name,
            k + 1,
            sc.runs.len(),
            sc.runs[k].len(),
            t.elapsed().as_secs_f64(),
            if out.is_err() { " FAILED" } else { "" }
        );
        out
    });
    let mut outs = outs.into_iter();
    prepared
        .iter()
        .map(|(p, s)| {
            let tables = outs
                .by_ref()
                .take(s.runs.len())
                .collect::<Result<Vec<_>>>()?;
            p.finish(s, &tables)
        })
        .collect()
}

/// Per job: the edges of its pin for which it is the worst state (largest delay at the
/// screening point) of some arc edge, keyed by pin, output, edge of the pin and what the output
/// does; None when it is the worst of none. A job that did not switch keeps both edges: its
/// table run reports it.
fn worst_states(jobs: &[Job], stdout: &str) -> Vec<Option<Edges>> {
    type Key = (String, String, bool, Option<bool>, Option<bool>);
    let mut best: BTreeMap<Key, (f64, usize)> = BTreeMap::new();
    let mut keep: Vec<Option<Edges>> = vec![None; jobs.len()];
    for line in stdout.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        if w.first() != Some(&"R") || w.len() != 13 {
            continue;
        }
        let Ok(k) = w[1].parse::<usize>() else {
            continue;
        };
        let Some(j) = jobs.get(k) else { continue };
        let (d1, d2) = (parse_num(w[5]), parse_num(w[7]));
        let Some(edges) = w[4].parse::<u8>().ok().and_then(Edges::from_mask) else {
            keep[k] = Some(Edges::BOTH);
            continue;
        };
        for (d, rise, before, after) in [
            (d1, true, j.after_fall, j.after_rise),
            (d2, false, j.after_rise, j.after_fall),
        ] {
            // an edge the line did not simulate reads 0
            if !(if rise { edges.rise } else { edges.fall }) {
                continue;
            }
            match d {
                Some(d) if !d.is_nan() => {
                    let e = best
                        .entry((j.pin.clone(), j.out.clone(), rise, before, after))
                        .or_insert((d, k));
                    if d > e.0 {
                        *e = (d, k);
                    }
                }
                _ => keep[k] = Some(Edges::BOTH),
            }
        }
    }
    for ((_, _, rise, _, _), (_, k)) in &best {
        let e = keep[*k].get_or_insert(Edges {
            rise: false,
            fall: false,
        });
        if *rise {
            e.rise = true;
        } else {
            e.fall = true;
        }
    }
    keep
}

fn collect(
    info: &CellInfo,
    jobs: &[Job],
    want: &[Vec<(usize, usize)>],
    loads: &[f64],
    c: &Corner,
    stdout: &str,
) -> Result<CellChar> {
    let vdd = c.vdd;
    let n = SLEWS.len();
    let empty = || vec![vec![f64::NAN; loads.len()]; n];
    // per (pin, out, kind): tables; take the worst (max) over sensitising states
    let mut arcs: BTreeMap<(String, String, u8), Arc> = BTreeMap::new();
    let mut cap: BTreeMap<String, f64> = BTreeMap::new();
    let mut seen = vec![vec![vec![false; loads.len()]; n]; jobs.len()];
    let mut leakage = Vec::new();
    let mut senses: BTreeMap<(String, String, u8), (bool, bool)> = BTreeMap::new();
    // per (pin, out, arc kind, output rising): the delay of the state whose energy the power
    // table holds
    let mut power_at: BTreeMap<(String, String, u8, bool), Table> = BTreeMap::new();
    let states = all_states(&info.inputs);
    for line in stdout.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        if w.first() == Some(&"L") && w.len() == 3 {
            let k: usize = w[1].parse().unwrap_or(usize::MAX);
            let v = parse_num(w[2]).ok_or_else(|| {
                Error::Cannot(format!("{}: leakage of state {k} not measured", info.name))
            })?;
            let when: Vec<String> = states[k]
                .iter()
                .map(|(p, b)| if *b { p.clone() } else { format!("!{p}") })
                .collect();
            leakage.push((when.join("&"), v));
            continue;
        }
        if w.first() != Some(&"R") {
            continue;
        }
        if w.len() != 13 {
            let (k, si, li): (usize, usize, usize) = (
                w[1].parse().unwrap_or(0),
                w[2].parse().unwrap_or(0),
                w[3].parse().unwrap_or(0),
            );
            let j = &jobs[k.min(jobs.len() - 1)];
            return Err(Error::Cannot(format!(
                "{} at {}: {} -> {} with {:?} at slew {} ns, load {} pF did not switch as its function says",
                info.name,
                c.name,
                j.pin,
                j.out,
                j.state,
                SLEWS[si.min(n - 1)],
                loads[li.min(loads.len() - 1)]
            )));
        }
        let edges = w[4]
            .parse::<u8>()
            .ok()
            .and_then(Edges::from_mask)
            .ok_or_else(|| Error::Cannot(format!("{}: bad edge mask in `{line}`", info.name)))?;
        let v: Vec<f64> = w[5..]
            .iter()
            .map(|s| parse_num(s).unwrap_or(f64::NAN))
            .collect();
        let (k, si, li): (usize, usize, usize) = (
            w[1].parse().unwrap(),
            w[2].parse().unwrap(),
            w[3].parse().unwrap(),
        );
        let j = &jobs[k];
        seen[k][si][li] = true;
        let load_f = loads[li] * 1e-12;
        let (d1, t1, d2, t2, q1, q2, ql, qin) = (v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7]);
        // leakage charge per second, from the quiet window before the first edge (0.8 ns)
        let leak_per_s = ql / 0.8e-9;
        // The kit's convention (and the double-height flip-flop's): the supply's energy over the
        // edge, less the leakage over the window, less C V^2 / 2 of the load on either output
        // edge (the share a tool adds back as switching power at each edge).
        let energy = |q: f64, dur: f64| {
            let e = -(q - leak_per_s * dur) * vdd - load_f * vdd * vdd / 2.0;
            e * 1e12 // pJ
        };
        let win = window(SLEWS[si] * 1e-9 / 0.6, load_f, j.pull_high.is_some());
        for (d, t, q, after, before, input_rise) in [
            (d1, t1, q1, j.after_rise, j.after_fall, true),
            (d2, t2, q2, j.after_fall, j.after_rise, false),
        ] {
            if !(if input_rise { edges.rise } else { edges.fall }) {
                continue;
            }
            // Each edge is its own arc: driven to driven, released to driven, driven to released.
            let (kind, kindkey) = match (before, after) {
                (Some(_), Some(_)) => (ArcKind::Combinational, 0u8),
                (None, Some(_)) => (ArcKind::Enable, 1),
                (Some(_), None) => (ArcKind::Disable, 2),
                (None, None) => continue,
            };
            let arc = arcs
                .entry((j.pin.clone(), j.out.clone(), kindkey))
                .or_insert_with(|| Arc {
                    related: j.pin.clone(),
                    out: j.out.clone(),
                    kind,
                    sense: Sense::Non,
                    cell_rise: None,
                    rise_transition: None,
                    cell_fall: None,
                    fall_transition: None,
                    rise_power: None,
                    fall_power: None,
                });
            let put = |t: &mut Option<Table>, val: f64| {
                let tab = t.get_or_insert_with(empty);
                let cur = tab[si][li];
                // ns for times
                tab[si][li] = worst_of(cur, val);
            };
            if d.is_nan() || t.is_nan() {
                return Err(Error::Cannot(format!(
                    "{}: {} {} -> {} with {:?} did not switch as its function says at {} (slew {} ns, load {} pF)",
                    info.name,
                    if input_rise { "rising" } else { "falling" },
                    j.pin,
                    j.out,
                    j.state,
                    c.name,
                    SLEWS[si],
                    loads[li]
                )));
            }
            if kind != ArcKind::Combinational {
                // the sense of a three-state arc, as the kit writes its einvp/einvn/ebufn:
                // positive when the pin's rising edge enables (disables) the output, negative
                // when its falling edge does
                let e = senses
                    .entry((j.pin.clone(), j.out.clone(), kindkey))
                    .or_insert((false, false));
                if input_rise { e.0 = true } else { e.1 = true }
            }
            match (kind, after, before) {
                (ArcKind::Disable, None, Some(level)) => {
                    // released from high: the output falls toward the pull
                    if level {
                        put(&mut arc.cell_fall, d * 1e9);
                        put(&mut arc.fall_transition, t * 1e9);
                    } else {
                        put(&mut arc.cell_rise, d * 1e9);
                        put(&mut arc.rise_transition, t * 1e9);
                    }
                }
                (_, Some(up), _) => {
                    // internal energy: the state whose delay the table holds (the worst at
                    // this entry), as the delay's own edge
                    let at = power_at
                        .entry((j.pin.clone(), j.out.clone(), kindkey, up))
                        .or_insert_with(empty);
                    let worst_yet = at[si][li].is_nan() || d * 1e9 > at[si][li];
                    if worst_yet {
                        at[si][li] = d * 1e9;
                    }
                    let power = if up {
                        put(&mut arc.cell_rise, d * 1e9);
                        put(&mut arc.rise_transition, t * 1e9);
                        &mut arc.rise_power
                    } else {
                        put(&mut arc.cell_fall, d * 1e9);
                        put(&mut arc.fall_transition, t * 1e9);
                        &mut arc.fall_power
                    };
                    if kind == ArcKind::Combinational && worst_yet {
                        power.get_or_insert_with(empty)[si][li] = energy(q, win);
                    }
                    if kind == ArcKind::Combinational {
                        let e = senses
                            .entry((j.pin.clone(), j.out.clone(), kindkey))
                            .or_insert((false, false));
                        if up == input_rise {
                            e.0 = true
                        } else {
                            e.1 = true
                        }
                    }
                }
                _ => {}
            }
        }
        if (si, li) == SCREEN && edges.rise {
            let cval = (qin.abs() / vdd) * 1e12;
            let e = cap.entry(j.pin.clone()).or_insert(0.0);
            *e = worst_of(*e, cval);
        }
    }
    for (k, j) in jobs.iter().enumerate() {
        for &(si, li) in &want[k] {
            if !seen[k][si][li] {
                return Err(Error::Cannot(format!(
                    "{} at {}: {} -> {} at slew {} ns, load {} pF was not measured (see the ngspice log)",
                    info.name, c.name, j.pin, j.out, SLEWS[si], loads[li]
                )));
            }
        }
    }
    for p in &info.inputs {
        if !cap.contains_key(p) {
            return Err(Error::Cannot(format!(
                "{}: input {p} never switches the output, no capacitance measured",
                info.name
            )));
        }
    }
    for (key, arc) in arcs.iter_mut() {
        arc.sense = match senses.get(key) {
            Some((true, false)) => Sense::Positive,
            Some((false, true)) => Sense::Negative,
            _ => Sense::Non,
        };
    }
    Ok(CellChar {
        info: info.clone(),
        loads: loads.to_vec(),
        pin_cap: cap,
        arcs: arcs.into_values().collect(),
        leakage,
    })
}

/// The worse (larger) of the value kept so far (NaN: none yet) and a new state's: the Liberty
/// entry of an arc is its worst sensitising state, whichever state comes first.
fn worst_of(cur: f64, val: f64) -> f64 {
    if cur.is_nan() { val } else { cur.max(val) }
}

#[cfg(test)]
mod worst_tests {
    /// The worst state is kept in either order of the states (a delay, a capacitance).
    #[test]
    fn worst_state_kept_in_both_orders() {
        assert_eq!(super::worst_of(f64::NAN, 0.3), 0.3);
        assert_eq!(super::worst_of(0.3, 0.5), 0.5);
        assert_eq!(super::worst_of(0.5, 0.3), 0.5);
    }
}
