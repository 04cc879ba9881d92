#!/usr/bin/env python3
"""Plot vr_ring's tuning curves (f against V_diff, one line a band) from a ring bench run.

Reads the f_bK_{lo,mid,hi}_mhz figures that bench/ring.sp prints, from the run log that
`signoff sim signoff/vanramp.toml ring --corner tt` leaves, and writes doc/plots/ring_tuning.png.

    python3 bench/plot_ring.py [run.log] [out.png]
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOG = "build/signoff/vanramp.sim.ring/spec/ring/tt/run.log"
OUT = "doc/plots/ring_tuning.png"
VDIFF = {"lo": -0.4, "mid": 0.0, "hi": 0.4}


def read_figures(path):
    figs = {}
    pat = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as fh:
        for line in fh:
            m = pat.match(line)
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


def main():
    log = sys.argv[1] if len(sys.argv) > 1 else LOG
    out = sys.argv[2] if len(sys.argv) > 2 else OUT
    figs = read_figures(log)
    corner = "tt"
    m = re.search(r"/ring/([A-Za-z_]+)/run\.log$", log)
    if m:
        corner = m.group(1)
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=90)
    for band in range(8):
        pts = []
        for key, vd in VDIFF.items():
            name = f"f_b{band}_{key}_mhz"
            if name in figs:
                pts.append((vd, figs[name]))
        if len(pts) < 2:
            continue
        pts.sort()
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3,
                label=f"band {band}")
    ax.axhline(800, color="grey", lw=0.8, ls="--")
    ax.axhline(400, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("V_diff = v(vcp) - v(vcn) (V), common mode 0.9 V")
    ax.set_ylabel("f (MHz)")
    ax.set_yscale("log")
    ax.set_yticks([300, 400, 500, 600, 800, 1000, 1500])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower right")
    ax.set_title("vr_ring tuning, schematic with wire loads, " + corner + " (generated)\n"
                 "from: signoff sim signoff/vanramp.toml ring --corner " + corner,
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
