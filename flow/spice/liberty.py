"""A small reader for the NLDM parts of a Liberty file: enough to look up a kit cell's
delay and internal-power tables and interpolate them (no dependency beyond Python)."""
import re


def block_span(text, start):
    """(i, j): the opening brace at or after `start` and its closing brace."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return i, j
    raise ValueError("unbalanced braces")


def _block(text, start):
    """Text of the {...} block whose opening brace is at or after `start`."""
    i, j = block_span(text, start)
    return text[i + 1:j]


def groups(text, kind):
    """(argument, body) of every top-level group `kind (arg) { ... }` in text."""
    out = []
    pos = 0
    pat = re.compile(r"\b" + kind + r"\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{")
    depth_at = _depths(text)
    while True:
        m = pat.search(text, pos)
        if not m:
            return out
        if depth_at[m.start()] == 0:
            body = _block(text, m.start())
            out.append((m.group(1), body))
            pos = m.start() + len(body) + 2
        else:
            pos = m.end()


def _depths(text):
    d, out = 0, []
    for ch in text:
        out.append(d)
        if ch == "{":
            d += 1
        elif ch == "}":
            d -= 1
    return out


def attr(body, name):
    m = re.search(r"\b" + name + r"\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return m.group(1).strip() if m else None


def table(body):
    nums = lambda s: [float(x) for x in s.replace("\\", "").replace('"', "").split(",") if x.strip()]
    i1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    i2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    vals = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    rows = [nums(r) for r in re.findall(r"\"([^\"]*)\"", vals.group(1))]
    return nums(i1.group(1)), (nums(i2.group(1)) if i2 else None), rows


def interp(tab, x, y=None):
    """Bilinear interpolation (linear extrapolation at the edges)."""
    i1, i2, rows = tab

    def seg(ax, v):
        k = 0
        while k < len(ax) - 2 and v > ax[k + 1]:
            k += 1
        return k, (v - ax[k]) / (ax[k + 1] - ax[k])

    a, fa = seg(i1, x)
    if i2 is None:
        r = rows[0]
        return r[a] + fa * (r[a + 1] - r[a])
    b, fb = seg(i2, y)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v10 * fa * (1 - fb) + v01 * (1 - fa) * fb + v11 * fa * fb)


def load_cell(path, cell):
    text = open(path).read()
    m = re.search(r"cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)", text)
    if not m:
        return None
    return _block(text, m.start())
