//! Netlists written from generator parameters (never from layout): the LVS reference.

use crate::geom::Nm;
use crate::tech::MosKind;
use std::fmt::Write;

/// A net name.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Net(pub String);

impl Net {
    pub fn new(s: &str) -> Net {
        Net(s.to_string())
    }
    pub fn as_str(&self) -> &str {
        &self.0
    }
}

/// One transistor (one finger): drain, gate, source, bulk.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub kind: MosKind,
    pub d: Net,
    pub g: Net,
    pub s: Net,
    pub b: Net,
    pub w: Nm,
    pub l: Nm,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Netlist {
    pub ports: Vec<Net>,
    pub devices: Vec<Device>,
}

impl Netlist {
    pub fn add_port(&mut self, n: &Net) {
        if !self.ports.contains(n) {
            self.ports.push(n.clone());
        }
    }
    pub fn extend(&mut self, o: &Netlist) {
        for p in &o.ports {
            self.add_port(p);
        }
        self.devices.extend(o.devices.iter().cloned());
    }
    /// `.subckt NAME ports` with one `X` line per finger in the kit's `sky130_fd_pr__` form.
    pub fn to_spice(&self, name: &str) -> String {
        let mut s = String::new();
        let ports: Vec<&str> = self.ports.iter().map(|p| p.as_str()).collect();
        writeln!(s, "* reference netlist written from generator parameters").unwrap();
        writeln!(s, ".subckt {} {}", name, ports.join(" ")).unwrap();
        for (i, d) in self.devices.iter().enumerate() {
            writeln!(
                s,
                "X{} {} {} {} {} {} w={} l={}",
                i,
                d.d.as_str(),
                d.g.as_str(),
                d.s.as_str(),
                d.b.as_str(),
                d.kind.model(),
                d.w,
                d.l
            )
            .unwrap();
        }
        writeln!(s, ".ends {name}").unwrap();
        s
    }
}
