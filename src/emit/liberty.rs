//! Liberty views: a library per corner built as a tree of Liberty groups from the
//! characterisation data, then read back and written out by the `liberty-db` crate, which
//! checks the syntax and gives the file its layout.

use crate::charz::{ArcKind, CellChar, Corner, LOADS_X1, SLEWS, Sense, Table};
use crate::error::{Error, Result};
use std::fmt::Write as _;

/// A Liberty group: `kind (name) { items }`.
#[derive(Clone, Debug)]
pub struct Group {
    kind: String,
    name: String,
    items: Vec<Item>,
}

#[derive(Clone, Debug)]
enum Item {
    /// `key : value ;` (value written as given: quote strings yourself)
    Simple(String, String),
    /// `key (args) ;`
    Complex(String, String),
    Group(Group),
}

impl Group {
    pub fn new(kind: &str, name: &str) -> Group {
        Group {
            kind: kind.into(),
            name: name.into(),
            items: vec![],
        }
    }
    fn attr(&mut self, k: &str, v: impl std::fmt::Display) -> &mut Self {
        self.items.push(Item::Simple(k.into(), v.to_string()));
        self
    }
    fn qattr(&mut self, k: &str, v: &str) -> &mut Self {
        self.attr(k, format!("\"{v}\""))
    }
    fn complex(&mut self, k: &str, v: &str) -> &mut Self {
        self.items.push(Item::Complex(k.into(), v.into()));
        self
    }
    fn group(&mut self, g: Group) -> &mut Self {
        self.items.push(Item::Group(g));
        self
    }
    fn write(&self, out: &mut String, depth: usize) {
        let pad = "  ".repeat(depth);
        let name = if self.name.is_empty() {
            String::new()
        } else {
            format!("\"{}\"", self.name)
        };
        writeln!(out, "{pad}{} ({name}) {{", self.kind).unwrap();
        for it in &self.items {
            match it {
                Item::Simple(k, v) => writeln!(out, "{pad}  {k} : {v};").unwrap(),
                Item::Complex(k, v) => writeln!(out, "{pad}  {k} ({v});").unwrap(),
                Item::Group(g) => g.write(out, depth + 1),
            }
        }
        writeln!(out, "{pad}}}").unwrap();
    }
    pub fn text(&self) -> String {
        let mut s = String::new();
        self.write(&mut s, 0);
        s
    }
}

fn list(v: &[f64]) -> String {
    format!(
        "\"{}\"",
        v.iter().map(|x| num(*x)).collect::<Vec<_>>().join(", ")
    )
}

/// Numbers with 6 significant digits, so characterisation noise below that cannot make two
/// builds differ.
fn num(x: f64) -> String {
    if x == 0.0 {
        return "0".into();
    }
    let s = format!("{:.*e}", 5, x);
    let v: f64 = s.parse().unwrap();
    let mut t = format!("{v}");
    if t == "-0" {
        t = "0".into();
    }
    t
}

fn table(kind: &str, template: &str, loads: &[f64], t: &Table) -> Group {
    let mut g = Group::new(kind, template);
    g.complex("index_1", &list(&SLEWS));
    g.complex("index_2", &list(loads));
    let rows: Vec<String> = t.iter().map(|r| list(r)).collect();
    g.complex("values", &rows.join(", \\\n      "));
    g
}

fn drives(cells: &[CellChar]) -> Vec<u32> {
    let mut d: Vec<u32> = cells.iter().map(|c| c.info.drive).collect();
    d.sort();
    d.dedup();
    d
}

fn header(lib: &mut Group, c: &Corner, cells: &[CellChar]) {
    lib.attr("delay_model", "table_lookup")
        .qattr("time_unit", "1ns")
        .qattr("voltage_unit", "1V")
        .qattr("current_unit", "1mA")
        .qattr("leakage_power_unit", "1nW")
        .qattr("pulling_resistance_unit", "1kohm")
        .complex("capacitive_load_unit", "1, pf")
        .attr("nom_process", 1)
        .attr("nom_temperature", c.temp)
        .attr("nom_voltage", c.vdd)
        .attr("input_threshold_pct_rise", 50)
        .attr("input_threshold_pct_fall", 50)
        .attr("output_threshold_pct_rise", 50)
        .attr("output_threshold_pct_fall", 50)
        .attr("slew_lower_threshold_pct_rise", 20)
        .attr("slew_upper_threshold_pct_rise", 80)
        .attr("slew_lower_threshold_pct_fall", 20)
        .attr("slew_upper_threshold_pct_fall", 80)
        .attr("slew_derate_from_library", 1)
        .attr("default_max_transition", MAX_TRANSITION_NS)
        .attr("default_cell_leakage_power", 0)
        .attr("default_fanout_load", 1)
        .attr("default_inout_pin_cap", 0)
        .attr("default_input_pin_cap", 0)
        .attr("default_output_pin_cap", 0)
        .attr("default_leakage_power_density", 0)
        .qattr("default_operating_conditions", c.name)
        .complex("voltage_map", &format!("VPWR, {}", c.vdd))
        .complex("voltage_map", &format!("VPB, {}", c.vdd))
        .complex("voltage_map", "VGND, 0")
        .complex("voltage_map", "VNB, 0");
    let mut oc = Group::new("operating_conditions", c.name);
    oc.attr("process", 1)
        .attr("temperature", c.temp)
        .attr("voltage", c.vdd)
        .attr("tree_type", "balanced_tree");
    lib.group(oc);
    for d in drives(cells) {
        let loads: Vec<f64> = LOADS_X1.iter().map(|l| l * d as f64).collect();
        let mut t = Group::new("lu_table_template", &format!("del_x{d}"));
        t.attr("variable_1", "input_net_transition")
            .attr("variable_2", "total_output_net_capacitance");
        t.complex("index_1", &list(&SLEWS))
            .complex("index_2", &list(&loads));
        lib.group(t);
        let mut p = Group::new("power_lut_template", &format!("pwr_x{d}"));
        p.attr("variable_1", "input_transition_time")
            .attr("variable_2", "total_output_net_capacitance");
        p.complex("index_1", &list(&SLEWS))
            .complex("index_2", &list(&loads));
        lib.group(p);
    }
}

fn pg_pins(cell: &mut Group) {
    for (n, t) in [
        ("VGND", "primary_ground"),
        ("VNB", "pwell"),
        ("VPB", "nwell"),
        ("VPWR", "primary_power"),
    ] {
        let mut g = Group::new("pg_pin", n);
        g.qattr("voltage_name", n).qattr("pg_type", t);
        if t.ends_with("well") {
            g.qattr("physical_connection", "device_layer");
        }
        cell.group(g);
    }
}

/// The transition limit of every output (`default_max_transition`): the tables' slowest input.
pub const MAX_TRANSITION_NS: f64 = SLEWS[SLEWS.len() - 1];

/// An output's max_capacitance: the load at which its worst output transition (over every
/// driven arc and every input slew of the tables) reaches `MAX_TRANSITION_NS`, linear in load
/// between the two table loads around it; the largest table load when it is never reached.
/// A released output's transition (disable arcs, a scalar 0) is not the cell's.
pub fn max_capacitance(c: &CellChar, out: &str) -> f64 {
    let worst: Vec<f64> = (0..c.loads.len())
        .map(|li| {
            c.arcs
                .iter()
                .filter(|a| a.out == out && a.kind != ArcKind::Disable)
                .flat_map(|a| [&a.rise_transition, &a.fall_transition])
                .flatten()
                .flat_map(|t| t.iter().map(move |row| row[li]))
                .fold(0.0, f64::max)
        })
        .collect();
    let last = *c.loads.last().unwrap();
    match worst.iter().position(|&w| w > MAX_TRANSITION_NS) {
        None => last,
        Some(0) => c.loads[0],
        Some(i) => {
            let (l0, l1, w0, w1) = (c.loads[i - 1], c.loads[i], worst[i - 1], worst[i]);
            l0 + (MAX_TRANSITION_NS - w0) * (l1 - l0) / (w1 - w0)
        }
    }
}

fn cell_group(c: &CellChar) -> Group {
    let i = &c.info;
    let del = format!("del_x{}", i.drive);
    let pwr = format!("pwr_x{}", i.drive);
    let mut g = Group::new("cell", &i.name);
    g.attr("area", num(i.area_um2))
        .qattr("cell_footprint", &i.footprint);
    let leak_avg = c.leakage.iter().map(|l| l.1).sum::<f64>() / c.leakage.len().max(1) as f64;
    g.attr("cell_leakage_power", num(leak_avg));
    for (when, v) in &c.leakage {
        let mut l = Group::new("leakage_power", "");
        l.qattr("when", when).attr("value", num(*v));
        g.group(l);
    }
    pg_pins(&mut g);
    for p in &i.inputs {
        let mut pin = Group::new("pin", p);
        let cap = c.pin_cap[p];
        pin.attr("direction", "input")
            .attr("capacitance", num(cap))
            .attr("rise_capacitance", num(cap))
            .attr("fall_capacitance", num(cap))
            .qattr("related_power_pin", "VPWR")
            .qattr("related_ground_pin", "VGND");
        g.group(pin);
    }
    for l in &i.logic {
        let mut pin = Group::new("pin", &l.out);
        pin.attr("direction", "output")
            .qattr("function", &l.function)
            .attr("max_capacitance", num(max_capacitance(c, &l.out)))
            .qattr("related_power_pin", "VPWR")
            .qattr("related_ground_pin", "VGND");
        if let Some(z) = &l.three_state {
            pin.qattr("three_state", z);
        }
        for a in c.arcs.iter().filter(|a| a.out == l.out) {
            let mut t = Group::new("timing", "");
            t.qattr("related_pin", &a.related);
            t.attr(
                "timing_type",
                match a.kind {
                    ArcKind::Combinational => "combinational",
                    ArcKind::Enable => "three_state_enable",
                    ArcKind::Disable => "three_state_disable",
                },
            );
            t.attr(
                "timing_sense",
                match a.sense {
                    Sense::Positive => "positive_unate",
                    Sense::Negative => "negative_unate",
                    Sense::Non => "non_unate",
                },
            );
            for (k, tab) in [
                ("cell_rise", &a.cell_rise),
                ("rise_transition", &a.rise_transition),
                ("cell_fall", &a.cell_fall),
                ("fall_transition", &a.fall_transition),
            ] {
                let Some(tab) = tab else { continue };
                if a.kind == ArcKind::Disable && k.ends_with("_transition") {
                    // A released output is not driven: its later slope is set by whatever
                    // takes the net over (another driver's enable arc, a keeper), not by this
                    // cell, and the 200 kOhm pull of the measurement is not part of any design
                    // (it gave 20-80 % times of 1.39 R C, up to 18 ns). The kit's
                    // sky130_fd_sc_hd ebufn/einvp/einvn write the same: a scalar 0. The disable
                    // delay (to a 20 % change) stays a measured table. cells/mux/DESIGN.md.
                    let mut g = Group::new(k, "scalar");
                    g.complex("values", "\"0\"");
                    t.group(g);
                } else {
                    t.group(table(k, &del, &c.loads, tab));
                }
            }
            pin.group(t);
            if a.rise_power.is_some() || a.fall_power.is_some() {
                let mut p = Group::new("internal_power", "");
                p.qattr("related_pin", &a.related);
                for (k, tab) in [("rise_power", &a.rise_power), ("fall_power", &a.fall_power)] {
                    if let Some(tab) = tab {
                        p.group(table(k, &pwr, &c.loads, tab));
                    }
                }
                pin.group(p);
            }
        }
        g.group(pin);
    }
    g
}

/// The Liberty text of a library at corner `c`, checked and formatted by liberty-db.
pub fn library(name: &str, c: &Corner, cells: &[CellChar]) -> Result<String> {
    let mut lib = Group::new("library", &format!("{name}__{}", c.name));
    header(&mut lib, c, cells);
    for cell in cells {
        lib.group(cell_group(cell));
    }
    let text = lib.text();
    let parsed = liberty_db::Library::<liberty_db::DefaultCtx>::parse_lib(&text, None)
        .map_err(|e| Error::Cannot(format!("liberty-db refused the library: {e}")))?;
    // liberty-db heads its output with a `**` line, which Liberty readers do not take as a
    // comment: write it as one.
    let out = format!("{parsed}");
    let body = out
        .strip_prefix("**")
        .map(|r| r.split_once('\n').map_or("", |x| x.1))
        .unwrap_or(&out);
    Ok(format!("{}{body}", conventions(name, c)))
}

/// The comment heading every file: what made it and the conventions its numbers follow.
fn conventions(name: &str, c: &Corner) -> String {
    format!(
        "/* {name} at {}: generated by crossfinger (characterised in ngspice), written by liberty-db.\n\
         \x20  Delays 50 % to 50 %, transitions 20 % to 80 % of VDD.\n\
         \x20  Internal energy (rise_power, fall_power, pJ): the supply's energy over the output edge,\n\
         \x20  less the leakage over the same time, less C V^2 / 2 of the load on either edge (the\n\
         \x20  convention of the kit's sky130_fd_sc_hd; a tool adds C V^2 / 2 per edge as switching power),\n\
         \x20  of the input state whose delay the arc's table holds (the worst at each entry).\n\
         \x20  max_capacitance of an output: the load at which its worst output transition (any driven\n\
         \x20  arc, any input slew of the tables) reaches default_max_transition, linear in load between\n\
         \x20  the tables' loads; the largest table load when it is never reached.\n\
         \x20  Leakage: the operating point of every input state, every output open, ngspice's gmin at\n\
         \x20  {:e} S (the tables: {:e} S). */\n",
        c.name,
        crate::charz::LEAK_GMIN,
        crate::charz::GMIN
    )
}
