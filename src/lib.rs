//! crossfinger: SKY130 standard cells drawn from code.
//!
//! Layers of the flow, one module each: `tech` (layers, rules) -> `pcell` (devices and
//! primitives) -> `emit` (GDS, Magic, SPICE) -> `gallery` (test cells) -> `bin/crossfinger`.

pub mod cells;
pub mod charz;
pub mod compose;
pub mod damage;
pub mod emit;
pub mod error;
pub mod gallery;
pub mod geom;
pub mod jobs;
pub mod netlist;
pub mod pcell;
pub mod route;
pub mod tech;
