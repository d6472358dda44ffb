#!/usr/bin/env python3
"""The numbers block.sh reads from a routed block's logs, judged against their limits
(spec/limits.toml: block_route, block_antenna, block_wns, block_paths); block.sh prints why.

Each function returns the reasons a limit is missed (empty: met). A count that could not be
read is given as the text `?` and is a reason of its own.

Usage: block_judge.py route OVERFLOW DRT_VIOLATIONS REPORT_VIOLATIONS
       block_judge.py antenna NET_VIOLATIONS PIN_VIOLATIONS
       block_judge.py sta SETUP_WNS HOLD_WNS TIMED_PATHS PARTIAL_DRIVERS OUR_VIOLATED_PATHS
       block_judge.py antenna_pins ANTPIN_FILE   (every signal pin of ours carries antenna data)
       block_judge.py antenna_seen ANTPIN_FILE   (what was judged: prints a count, no reason)
(prints the reasons, `;`-separated; nothing when every limit is met)
"""
import sys

MAX_COUNT = 0        # route overflow, DRT violations, antenna violations, violated paths: none
MIN_SLACK_NS = 0.0   # setup and hold WNS: met
MIN_PATHS = 2        # the setup and hold reports each hold a path


def _num(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def counts(named):
    """Reasons for the counts [(what, text)] over MAX_COUNT or unread."""
    out = []
    for what, text in named:
        v = _num(text)
        if v is None:
            out.append(f"no {what} read")
        elif v > MAX_COUNT:
            out.append(f"{what} {text}")
    return out


def route(overflow, drt, report):
    return counts([("global route overflow", overflow), ("DRT violations in the last iteration", drt),
                   ("violations in 5_route_drc.rpt", report)])


def antenna(net, pin):
    return counts([("antenna net violations", net), ("antenna pin violations", pin)])


def antenna_pins(path):
    """Reasons from the ANTPIN lines of flow/openroad/antenna_pins.py (`master pin gate diff`, `-`
    for none): every signal pin of ours in the block must carry a gate or a diffusion area, or
    check_antennas judges its nets without our cells. The last reason-free line says what it saw."""
    try:
        rows = [l.split()[1:] for l in open(path) if l.startswith("ANTPIN ")]
    except OSError:
        return [f"no antenna data read ({path})"]
    if ["ANTPIN_DONE"] != [l.strip() for l in open(path) if l.startswith("ANTPIN_DONE")][-1:]:
        return [f"the antenna data query did not finish ({path})"]
    if not rows:
        return ["no pin of our cells in the block"]
    bare = [f"{m}/{p}" for m, p, g, d in rows if g == "-" and d == "-"]
    return [f"no antenna data on {', '.join(bare)}"] if bare else []


def antenna_seen(path):
    """What the antenna gate judged of ours: each cell of ours with its pins (g: a gate area,
    d: a diffusion area)."""
    rows = [l.split()[1:] for l in open(path) if l.startswith("ANTPIN ")]
    cells = {}
    for m, p, g, d in rows:
        cells.setdefault(m, []).append(p + ":" + ("g" if g != "-" else "") + ("d" if d != "-" else ""))
    return f"{len(rows)} signal pins of ours judged (g gate area, d diffusion): " + "; ".join(
        f"{m} {' '.join(ps)}" for m, ps in sorted(cells.items()))


def sta(setup, hold, paths, partial, ours_violated):
    out = []
    for what, text in (("setup WNS", setup), ("hold WNS", hold)):
        v = _num(text)
        if v is None or v < MIN_SLACK_NS:
            out.append(f"{what} {text or '?'} ns")
    n = _num(paths)
    if n is None or n < MIN_PATHS:
        out.append("no timed paths")
    out += counts([("partially annotated drivers", partial), ("violated paths through our cells", ours_violated)])
    return out


def main(argv):
    fns = {"route": (route, 3), "antenna": (antenna, 2), "sta": (sta, 5), "antenna_pins": (antenna_pins, 1),
           "antenna_seen": (lambda p: [antenna_seen(p)], 1)}
    if len(argv) < 1 or argv[0] not in fns or len(argv) - 1 != fns[argv[0]][1]:
        sys.exit(__doc__)
    fn, _ = fns[argv[0]]
    print("; ".join(fn(*argv[1:])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
