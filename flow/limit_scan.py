#!/usr/bin/env python3
"""The limits the check's Python judges by, found in its source (stage `limits`, verdict
`limits scan`): every comparison in flow/**/*.py is read, and each number it judges by is
either a named module constant (a limit: spec/limits.toml must hold it, `holds` of a gate) or
a number typed into the comparison (refused: a limit must be named and held).

What counts as judged by a comparison: a constant or a non-integer literal in the comparison
itself, or in an expression a local name of the same function was assigned from before it is
compared (`bound = REQ_FRAC * PUSH_NS; if pw <= bound`), in an argument given to a parameter
that a flow function's verdict compares (`within(got, ref, TOL)`), or the default of a float
option (`--delay`, default DELAY_PCT). Powers of ten that multiply or divide
(1e-9, 1e12: unit conversions) are no limit. Integer literals are not read: they count parsed
fields and list lengths; a count that must be 0 is held by the damaged copy of its stage.

Not read (flow/README.md, "Limits held in place", says so): numbers inside the text of a deck
or a script another tool runs (an ngspice `.meas`, a Tcl `if`); a gate whose judging lives
there is held through that tool by its judge in flow/limits.py (the CMPFFE write criterion).
"""
import ast
import math
import os

FLOW = os.path.dirname(os.path.abspath(__file__))
# flow/limits.py's own values and this scan are the holding, not a judge
SELF = {"limits.py", "limit_scan.py"}


# A module judges when it writes a verdict or stops a run; one that does neither builds (the test
# arrays' placers: flow/klayout/rows.py, double.py) and its comparisons place shapes.
JUDGES = ("PASS", "FAIL", "sys.exit", "SystemExit", "raise ")


def sources(root=FLOW):
    for dirpath, _, files in sorted(os.walk(root)):
        for f in sorted(files):
            path = os.path.join(dirpath, f)
            if f.endswith(".py") and f not in SELF and any(w in open(path).read() for w in JUDGES):
                yield path


def _numeric(node, consts):
    """A module constant's value is numbers (with arithmetic, tuples, dicts, other constants)."""
    kinds = (ast.Constant, ast.BinOp, ast.UnaryOp, ast.Tuple, ast.List, ast.Dict, ast.Name, ast.Load,
             ast.operator, ast.unaryop)
    nums = False
    for n in ast.walk(node):
        if not isinstance(n, kinds):
            return False
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)) and not isinstance(n.value, bool):
            nums = True
        if isinstance(n, ast.Name) and n.id in consts:
            nums = True
    return nums


def constants(tree):
    """Module-level numeric constants: {NAME: line}."""
    out = {}
    for n in tree.body:
        if isinstance(n, (ast.Assign, ast.AnnAssign)):
            targets = n.targets if isinstance(n, ast.Assign) else [n.target]
            for t in targets:
                if isinstance(t, ast.Name) and t.id.isupper() and n.value is not None and _numeric(n.value, out):
                    out[t.id] = n.lineno
    return out


def _unit(node, parents):
    """A power of a thousand that multiplies or divides: a unit conversion (1e-9, 1e12); 0.1 or 10
    is a limit's share."""
    v = node.value
    if not isinstance(v, float) or v <= 0:
        return False
    p = parents.get(node)
    if not (isinstance(p, ast.BinOp) and isinstance(p.op, (ast.Mult, ast.Div))):
        return False
    e = math.log10(v)
    return abs(e - round(e)) < 1e-9 and round(e) != 0 and round(e) % 3 == 0


class _Refs:
    """The limit references of one module: constants by name, and typed numbers."""

    def __init__(self, module, known):
        self.module, self.known = module, known

    def of(self, node, parents):
        """(named constants, typed literals) read anywhere under `node`."""
        named, typed = set(), set()
        for n in ast.walk(node):
            if isinstance(n, ast.Name) and n.id in self.known.get(self.module, ()):
                named.add(f"{self.module}.{n.id}")
            elif isinstance(n, ast.Attribute) and n.attr.isupper():
                owner = n.value.attr if isinstance(n.value, ast.Attribute) else getattr(n.value, "id", "")
                if n.attr in self.known.get(owner, ()):
                    named.add(f"{owner}.{n.attr}")
            elif isinstance(n, ast.Constant) and isinstance(n.value, float) and n.value != 0 and not _unit(n, parents):
                typed.add((n.lineno, n.value))
        return named, typed


def _assigned(fn):
    """{local name: [value expressions]} of one function (or the module), by plain assignment,
    tuple unpacking (each name gets the whole value) and augmented assignment."""
    out = {}
    for n in ast.walk(fn):
        if isinstance(n, ast.Assign):
            for t in n.targets:
                for name in ast.walk(t):
                    if isinstance(name, ast.Name):
                        out.setdefault(name.id, []).append(n.value)
        elif isinstance(n, ast.AugAssign) and isinstance(n.target, ast.Name):
            out.setdefault(n.target.id, []).append(n.value)
    return out


ORDER = (ast.Lt, ast.LtE, ast.Gt, ast.GtE)
PURE_CALLS = {"min", "max", "abs", "float", "int", "round"}


def _arithmetic(value):
    """A value computed from numbers alone (arithmetic, min/max/abs, indexing): a limit carries
    through it; a value a call returns (a simulation, a parse) starts afresh."""
    for n in ast.walk(value):
        if isinstance(n, ast.Call) and not (isinstance(n.func, ast.Name) and n.func.id in PURE_CALLS):
            return False
        if isinstance(n, (ast.Lambda, ast.comprehension, ast.JoinedStr)):
            return False
    return True


def _scopes(tree):
    return [tree] + [n for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.Lambda))]


def _reached(cmp, local):
    """The names an ordering comparison reads, itself and through the arithmetic locals it reads."""
    seen, todo = set(), [n.id for n in ast.walk(cmp) if isinstance(n, ast.Name)]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        for value in (v for v in local.get(name, []) if _arithmetic(v)):
            todo += [n.id for n in ast.walk(value) if isinstance(n, ast.Name)]
    return seen


class _Module:
    """One flow module parsed: its comparisons, and its functions' compared parameters."""

    def __init__(self, path, known):
        self.path = path
        self.name = os.path.splitext(os.path.basename(path))[0]
        self.tree = ast.parse(open(path).read(), path)
        self.parents = {c: p for p in ast.walk(self.tree) for c in ast.iter_child_nodes(p)}
        self.refs = _Refs(self.name, known)

    def where(self, node):
        return f"{os.path.relpath(self.path, os.path.dirname(FLOW))}:{node.lineno}"

    def comparisons(self):
        """(scope, its locals, comparison, ordering?) for every comparison of the module."""
        for scope in _scopes(self.tree):
            local = _assigned(scope)
            for cmp in (n for n in ast.walk(scope) if isinstance(n, ast.Compare)):
                if _owner(cmp, self.parents, self.tree) is scope:
                    yield scope, local, cmp, any(isinstance(op, ORDER) for op in cmp.ops)

    def compared_params(self):
        """{function name: [(position, parameter, default)]} of the parameters a function's
        ordering comparisons read: a limit passed in is read by the call."""
        out = {}
        for scope, local, cmp, order in self.comparisons():
            if not order or not isinstance(scope, ast.FunctionDef) or not self.verdict(cmp):
                continue
            names = _reached(cmp, local)
            args = scope.args.posonlyargs + scope.args.args
            defaults = [None] * (len(args) - len(scope.args.defaults)) + list(scope.args.defaults)
            for k, (a, d) in enumerate(zip(args, defaults)):
                if a.arg in names:
                    out.setdefault(scope.name, {})[a.arg] = (k, d)
            for a, d in zip(scope.args.kwonlyargs, scope.args.kw_defaults):
                if a.arg in names:
                    out.setdefault(scope.name, {})[a.arg] = (None, d)
        return out

    def verdict(self, cmp):
        """A comparison whose value the function keeps (returned or assigned): a verdict. One that
        steers a search (`if x <= xs[0]`, a loop's test) is a measurement's, not a judgement."""
        p = self.parents.get(cmp)
        while p is not None and not isinstance(p, ast.stmt):
            p = self.parents.get(p)
        return isinstance(p, (ast.Return, ast.Assign, ast.AnnAssign))

    def read(self, node):
        return self.refs.of(node, self.parents)

    def found(self, node, text, named, typed):
        return ([(ref, self.where(node), text) for ref in sorted(named)] +
                [(None, self.where(node), f"{v!r} typed into `{text}`") for _, v in sorted(typed)])

    def limits(self, params):
        """[(module.NAME or None, where, what)]: every limit this module's comparisons read, and
        every one it passes to a compared parameter of a flow function (`params`)."""
        found = []
        for scope, local, cmp, order in self.comparisons():
            named, typed = self.read(cmp)
            if not order:
                # an equality or membership test: only a number typed into it is read
                sides = cmp.comparators + [cmp.left]
                typed = {(l, v) for l, v in typed if any(isinstance(c, ast.Constant) and c.value == v for c in sides)}
                found += self.found(cmp, ast.unparse(cmp), set(), typed)
                continue
            for name in _reached(cmp, local):
                for value in (v for v in local.get(name, []) if _arithmetic(v)):
                    n, t = self.read(value)
                    named, typed = named | n, typed | t
            found += self.found(cmp, ast.unparse(cmp), named, typed)
        for call in (n for n in ast.walk(self.tree) if isinstance(n, ast.Call)):
            callee = call.func.attr if isinstance(call.func, ast.Attribute) else getattr(call.func, "id", None)
            for name, (k, _) in params.get(callee, {}).items():
                args = [a for i, a in enumerate(call.args) if i == k] + [kw.value for kw in call.keywords if kw.arg == name]
                for a in args:
                    found += self.found(a, f"{ast.unparse(call)[:80]} (passed as `{name}` of {callee})", *self.read(a))
        for call in (n for n in ast.walk(self.tree) if isinstance(n, ast.Call)):
            # an option of type float whose default is a limit (libdiff's --delay): read by the run
            kws = {kw.arg: kw.value for kw in call.keywords}
            if getattr(call.func, "attr", None) == "add_argument" and getattr(kws.get("type"), "id", None) == "float" \
                    and "default" in kws:
                found += self.found(kws["default"], f"{ast.unparse(call)[:80]} (an option's default)", *self.read(kws["default"]))
        for fn, ps in self.compared_params().items():
            for name, (_, default) in ps.items():
                if default is not None:
                    found += self.found(default, f"{fn}({name}=...) default", *self.read(default))
        return found


def _owner(node, parents, tree):
    p = parents.get(node)
    while p is not None and not isinstance(p, (ast.FunctionDef, ast.Lambda)):
        p = parents.get(p)
    return p if p is not None else tree


def known_constants(root=FLOW):
    out = {}
    for path in sources(root):
        module = os.path.splitext(os.path.basename(path))[0]
        out[module] = set(constants(ast.parse(open(path).read(), path)))
    return out


def scan(root=FLOW):
    """Every limit a comparison of the flow reads: [(module.NAME or None, file:line, what)]."""
    known = known_constants(root)
    modules = [_Module(path, known) for path in sources(root)]
    params = {}
    for m in modules:
        for fn, ps in m.compared_params().items():
            params.setdefault(fn, {}).update(ps)
    out = []
    for m in modules:
        out += m.limits(params)
    return out


if __name__ == "__main__":
    for ref, where, what in scan():
        print(f"{ref or 'TYPED'}\t{where}\t{what[:100]}")
