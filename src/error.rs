//! Errors a designer can act on: a rule named by its kit ID with the offending value and place.

use crate::geom::{Nm, Point};
use crate::tech::rules::Rule;
use std::fmt;
use std::path::Path;

#[derive(Debug)]
pub enum Error {
    /// A parameter breaks a design rule: `diff/tap.2: W 0.3 um < 0.42 um`.
    Rule {
        rule: Rule,
        what: String,
        value: Nm,
        at: Option<Point>,
    },
    /// A coordinate or size not on the manufacturing grid.
    OffGrid { what: String, value: Nm },
    /// Input that names nothing we know, or is malformed.
    BadInput(String),
    /// A structure that cannot be drawn as asked (a guard ring that cannot close, ...).
    Cannot(String),
    /// A size or count past the bound we state for it, so that a typo cannot run without
    /// bound: `max.w: W 1000000 um > 100 um (...)`.
    Limit {
        id: &'static str,
        what: String,
        value: String,
        max: String,
        why: &'static str,
    },
    /// A failed read or write, naming its path (see `io_at`).
    Io(String),
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn below(rule: Rule, what: &str, value: Nm) -> Error {
        Error::Rule {
            rule,
            what: what.to_string(),
            value,
            at: None,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Rule {
                rule,
                what,
                value,
                at,
            } => {
                write!(
                    f,
                    "{}: {} {} um < {} um ({})",
                    rule.id, what, value, rule.value, rule.what
                )?;
                if let Some(p) = at {
                    write!(f, " at {p}")?;
                }
                Ok(())
            }
            Error::OffGrid { what, value } => {
                write!(
                    f,
                    "grid: {what} {value} um is not on the {} um grid",
                    crate::tech::GRID
                )
            }
            Error::BadInput(s) => write!(f, "bad input: {s}"),
            Error::Limit {
                id,
                what,
                value,
                max,
                why,
            } => write!(f, "{id}: {what} {value} > {max} ({why})"),
            Error::Cannot(s) => write!(f, "cannot draw: {s}"),
            Error::Io(s) => write!(f, "io: {s}"),
        }
    }
}

impl std::error::Error for Error {}

/// An I/O error naming its path: `fs::write(&p, t).map_err(io_at(&p))?`.
pub fn io_at(path: &Path) -> impl Fn(std::io::Error) -> Error + '_ {
    move |e| Error::Io(format!("{}: {e}", path.display()))
}

/// A quantity a user-given limit bounds, printed with its unit.
pub trait Limited: PartialOrd + std::fmt::Display + Copy {
    const UNIT: &'static str;
}
impl Limited for Nm {
    const UNIT: &'static str = " um";
}
impl Limited for usize {
    const UNIT: &'static str = "";
}

/// An upper bound on a length or count the user gives (W, a gap; fingers, cells, ...), with
/// its id and the reason for it.
pub struct Max<T> {
    pub id: &'static str,
    pub max: T,
    pub why: &'static str,
}
/// A bound on a length (W, L, a gap, ...).
pub type MaxLen = Max<Nm>;
/// A bound on a count (fingers, cells, via cuts, ...).
pub type MaxCount = Max<usize>;

impl<T: Limited> Max<T> {
    /// `value <= max`, else an error naming both.
    pub fn check(&self, what: &str, value: T) -> Result<()> {
        if value > self.max {
            return Err(self.refuse(what, &value.to_string()));
        }
        Ok(())
    }
    /// The error for `value` (as the user wrote it, in the limit's unit).
    pub fn refuse(&self, what: &str, value: &str) -> Error {
        Error::Limit {
            id: self.id,
            what: what.to_string(),
            value: format!("{value}{}", T::UNIT),
            max: format!("{}{}", self.max, T::UNIT),
            why: self.why,
        }
    }
}

/// `value >= rule`, else the rule's error.
pub fn at_least(rule: Rule, what: &str, value: Nm) -> Result<()> {
    if value < rule.value {
        return Err(Error::below(rule, what, value));
    }
    Ok(())
}

/// `value` on the manufacturing grid, else an error.
pub fn on_grid(what: &str, value: Nm) -> Result<()> {
    if !value.is_on_grid(crate::tech::GRID) {
        return Err(Error::OffGrid {
            what: what.to_string(),
            value,
        });
    }
    Ok(())
}
