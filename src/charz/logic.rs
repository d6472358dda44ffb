//! Boolean functions in Liberty syntax (`!`, `&`, `|`, parentheses), evaluated over pin values.

use crate::error::{Error, Result};
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(s: &str) -> Result<Expr> {
        let toks: Vec<String> = tokens(s);
        let mut p = 0;
        let e = or(&toks, &mut p)?;
        if p != toks.len() {
            return Err(Error::BadInput(format!(
                "function `{s}`: unexpected `{}`",
                toks[p]
            )));
        }
        Ok(e)
    }
    pub fn eval(&self, v: &BTreeMap<String, bool>) -> bool {
        match self {
            Expr::Pin(n) => v[n],
            Expr::Not(a) => !a.eval(v),
            Expr::And(a, b) => a.eval(v) && b.eval(v),
            Expr::Or(a, b) => a.eval(v) || b.eval(v),
        }
    }
    pub fn pins(&self, out: &mut Vec<String>) {
        match self {
            Expr::Pin(n) => {
                if !out.contains(n) {
                    out.push(n.clone())
                }
            }
            Expr::Not(a) => a.pins(out),
            Expr::And(a, b) | Expr::Or(a, b) => {
                a.pins(out);
                b.pins(out)
            }
        }
    }
}

fn tokens(s: &str) -> Vec<String> {
    let mut v = Vec::new();
    let mut cur = String::new();
    for c in s.chars() {
        if c.is_alphanumeric() || c == '_' {
            cur.push(c);
        } else {
            if !cur.is_empty() {
                v.push(std::mem::take(&mut cur));
            }
            if !c.is_whitespace() {
                v.push(c.to_string());
            }
        }
    }
    if !cur.is_empty() {
        v.push(cur);
    }
    v
}

fn or(t: &[String], p: &mut usize) -> Result<Expr> {
    let mut e = and(t, p)?;
    while t.get(*p).is_some_and(|s| s == "|" || s == "+") {
        *p += 1;
        e = Expr::Or(Box::new(e), Box::new(and(t, p)?));
    }
    Ok(e)
}

fn and(t: &[String], p: &mut usize) -> Result<Expr> {
    let mut e = unary(t, p)?;
    while t.get(*p).is_some_and(|s| s == "&" || s == "*") {
        *p += 1;
        e = Expr::And(Box::new(e), Box::new(unary(t, p)?));
    }
    Ok(e)
}

fn unary(t: &[String], p: &mut usize) -> Result<Expr> {
    match t.get(*p).map(|s| s.as_str()) {
        Some("!") => {
            *p += 1;
            Ok(Expr::Not(Box::new(unary(t, p)?)))
        }
        Some("(") => {
            *p += 1;
            let e = or(t, p)?;
            if t.get(*p).map(|s| s.as_str()) != Some(")") {
                return Err(Error::BadInput("function: missing `)`".into()));
            }
            *p += 1;
            Ok(e)
        }
        Some(n) if n.chars().all(|c| c.is_alphanumeric() || c == '_') => {
            *p += 1;
            Ok(Expr::Pin(n.to_string()))
        }
        other => Err(Error::BadInput(format!("function: unexpected {other:?}"))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn mux_function() {
        let e = Expr::parse("(A0&!S) | (A1&S)").unwrap();
        let v = |a0, a1, s| {
            BTreeMap::from([
                ("A0".to_string(), a0),
                ("A1".to_string(), a1),
                ("S".to_string(), s),
            ])
        };
        assert!(e.eval(&v(true, false, false)));
        assert!(!e.eval(&v(true, false, true)));
        assert!(Expr::parse("(A0&").is_err());
    }
}
