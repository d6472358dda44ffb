#!/usr/bin/env python3
"""Every worst-of-several a gate judges by, held in both orders (stage `limits`, verdict
`limits mutants`): each selection of the worse, larger or smaller input in the code that the
gates' judges run (a `max(...)` or `min(...)`, and `a if a >= b else b` written out) is replaced
in turn by a fixed pick (the first input, the last, or the other extreme), and some value of
spec/limits.toml must then change its verdict. A judge that reads one edge or one state alone is
such a fixed pick: it survives only when every value the spec feeds it has the worse input in the
same place, so a survivor names a selection no value holds in both orders.

Only code the gates' judges run is mutated (the functions entered while stage `limits` judges its
values), so that a selection in a deck builder or a report is not asked to turn a verdict.
"""
import ast
import os
import sys

ORDER = (ast.Lt, ast.LtE, ast.Gt, ast.GtE)


def _key(node):
    return ast.unparse(node)


def _branch(node):
    return node.elts[0] if isinstance(node, ast.Tuple) and node.elts else node


def _selects(node):
    """`a if a >= b else b` (either way round): the conditional picks one of the two it compares."""
    t = node.test
    if not (isinstance(t, ast.Compare) and len(t.ops) == 1 and isinstance(t.ops[0], ORDER)):
        return False
    sides = {_key(t.left), _key(t.comparators[0])}
    return {_key(_branch(node.body)), _key(_branch(node.orelse))} == sides


def sites(path):
    """[(line, col, kind, what)] of every selection in a module: kind call2 (min/max of several
    arguments), call1 (of one iterable) or select (a conditional that picks the larger/smaller)."""
    tree = ast.parse(open(path).read(), path)
    out = []
    for n in ast.walk(tree):
        if isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id in ("min", "max"):
            kind = "call2" if len(n.args) >= 2 else "call1" if len(n.args) == 1 else None
            if kind:
                out.append((n.lineno, n.col_offset, kind, ast.unparse(n)[:70]))
        elif isinstance(n, ast.IfExp) and _selects(n):
            out.append((n.lineno, n.col_offset, "select", ast.unparse(n)[:70]))
    return out


MUTANTS = {"call2": ("first", "last"), "call1": ("other",), "select": ("body", "orelse")}


class _Mutate(ast.NodeTransformer):
    def __init__(self, line, col, how):
        self.line, self.col, self.how = line, col, how

    def _here(self, n):
        return getattr(n, "lineno", None) == self.line and getattr(n, "col_offset", None) == self.col

    def visit_Call(self, n):
        self.generic_visit(n)
        if not self._here(n):
            return n
        if self.how == "first":
            return n.args[0]
        if self.how == "last":
            return n.args[-1]
        n.func = ast.Name(id="min" if n.func.id == "max" else "max", ctx=ast.Load())
        return n

    def visit_IfExp(self, n):
        self.generic_visit(n)
        if not self._here(n):
            return n
        return n.body if self.how == "body" else n.orelse


def entered(run):
    """{(file, first line of the function)} of every function entered while `run()` runs."""
    seen = set()

    def prof(frame, event, arg):
        if event == "call":
            seen.add((os.path.abspath(frame.f_code.co_filename), frame.f_code.co_firstlineno))
    sys.setprofile(prof)
    try:
        run()
    finally:
        sys.setprofile(None)
    return seen


def _enclosing(tree, line):
    """The first line (decorators aside) of the innermost function holding `line`, or None."""
    best = None
    for n in ast.walk(tree):
        if isinstance(n, (ast.FunctionDef, ast.Lambda)) and n.lineno <= line <= getattr(n, "end_lineno", n.lineno):
            if best is None or n.lineno >= best.lineno:
                best = n
    return best.lineno if best is not None else None


def mutate(module, line, col, how):
    """Re-run `module`'s source with one selection replaced (in place, in its own namespace);
    returns the namespace as it was, for restore()."""
    path = module.__file__
    tree = _Mutate(line, col, how).visit(ast.parse(open(path).read(), path))
    ast.fix_missing_locations(tree)
    saved = dict(module.__dict__)
    exec(compile(tree, path, "exec"), module.__dict__)
    return saved


def restore(module, saved):
    module.__dict__.clear()
    module.__dict__.update(saved)


def survivors(modules, gates, verdicts):
    """Every mutant of the selections the gates' judges reach in `modules` ({name: module}):
    [(where, what, how, the gate and value it turned, or None)]. `verdicts(gate)`: {value: verdict}
    of one gate; only the gates whose judging entered the mutated function are judged again."""
    base, reach = {}, {}
    for g in gates:
        reach[g] = entered(lambda: base.__setitem__(g, verdicts(g)))
    out = []
    for name, mod in sorted(modules.items()):
        path = os.path.abspath(mod.__file__)
        tree = ast.parse(open(path).read(), path)
        for line, col, kind, what in sites(path):
            fn = _enclosing(tree, line)
            users = [g for g in gates if fn is not None and (path, fn) in reach[g]]
            if not users:
                continue
            for how in MUTANTS[kind]:
                saved = mutate(mod, line, col, how)
                turned = None
                try:
                    for g in users:
                        try:
                            now = verdicts(g)
                        except Exception as e:  # a mutant that breaks the judge turns its verdicts
                            now = {"error": repr(e)}
                        v = next((v for v in base[g] if now.get(v) != base[g][v]), None)
                        if v is not None:
                            turned = f"{g} {v}"
                            break
                finally:
                    restore(mod, saved)
                out.append((f"{name}.py:{line}", what, how, turned))
    return out
