//! Errors a designer can act on: a rule named by its kit ID with the offending value and place.

use crate::geom::{Nm, Point};
use crate::tech::rules::Rule;
use std::fmt;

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
    OffGrid {
        what: String,
        value: Nm,
    },
    /// Input that names nothing we know, or is malformed.
    BadInput(String),
    /// A structure that cannot be drawn as asked (a guard ring that cannot close, ...).
    Cannot(String),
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
            Error::Cannot(s) => write!(f, "cannot draw: {s}"),
            Error::Io(s) => write!(f, "io: {s}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(e: std::io::Error) -> Error {
        Error::Io(e.to_string())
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
