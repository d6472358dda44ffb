#!/usr/bin/env python3
"""A quick look at a CMPFFE sizing experiment: threshold, clk_p width and CLK-to-Q per corner
(the measurements of cmpffe.py's `measure`, without setup/hold and the function sequence).

Usage: cmpffe_quick.py NETDIR BIAS.cap.spice [CORNERS] [FF.cap.spice]
  NETDIR as written by cmpffe_lumped.py; BIAS: the bias cell's extraction
  (build/check/cmpffe/ext/cf__cmbias_1.cap.spice); FF: an extracted flip-flop instead of NETDIR's.
Work files go to NETDIR/work.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cmpffe  # noqa: E402
import jobslots  # noqa: E402 (flow/, on the path through cmpffe)


def main():
    netdir, bias = os.path.abspath(sys.argv[1]), os.path.abspath(sys.argv[2])
    corners = (sys.argv[3] if len(sys.argv) > 3 else "tt,ss,ff").split(",")
    ff = sys.argv[4] if len(sys.argv) > 4 else None
    work = os.path.join(netdir, "work")
    os.makedirs(work, exist_ok=True)
    nets = cmpffe.with_bias(netdir, bias, os.path.join(work, "nets"), ff)

    def one(c):
        return c, cmpffe.measure(c, nets, work)[0]

    # a thread per corner, each in a job slot shared with make (flow/jobslots.py)
    for c, r in jobslots.map(one, corners):
        g = lambda k: r.get(k, float("nan"))
        print(f"{c}: threshold {g('threshold') * 1e6:.1f} uA, clk_p {g('pw_r') * 1e12:.0f} ps, "
              f"CLK-Q {g('cq_r') * 1e12:.0f}/{g('cq_f') * 1e12:.0f} ps, active {-g('iff_on') * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
