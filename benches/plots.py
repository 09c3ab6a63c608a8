#!/usr/bin/env python3
"""Small PNG plots for the datasheet, from a bench's run folder.

    python3 benches/plots.py lock  RUNDIR OUT.png [TITLE]  phase error per comparison and vctrl (loop bench)
    python3 benches/plots.py bands RUNDIR OUT.png [TITLE]  tuning curves of the 32 bands (vco bench)
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def phase_file(rundir):
    """Comparison times (ns) and phase errors (ps, positive when the sampling edge comes late of
    its zero) from the loop bench's loop_phase.txt."""
    rows = [ln.split() for ln in open(os.path.join(rundir, "loop_phase.txt")) if not ln.startswith("#")]
    return np.array([float(r[1]) for r in rows]), np.array([float(r[3]) for r in rows])


def lock(rundir, out, title=None):
    t, e = phase_file(rundir)
    with open(os.path.join(rundir, "loop.dat")) as f:
        head = f.readline().split()
    d = np.loadtxt(os.path.join(rundir, "loop.dat"), skiprows=1, usecols=(0, head.index("v(vctrl)")))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    a1.plot(t, e, "o-", ms=2.5, lw=0.8, label="transistors")
    modelled = os.path.join(rundir, "loop_model.txt")
    if os.path.exists(modelled):
        m = np.loadtxt(modelled)
        a1.plot(m[:, 1], m[:, 3], "--", lw=0.9, color="C3", label="model, same start")
        a1.legend(fontsize=7)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("phase error (ps)")
    a1.set_title(title or f"Thelva whole loop: lock from a 25 ps error ({os.path.basename(rundir)})",
                  fontsize=9)
    a2.plot(d[:, 0] * 1e9, d[:, 1] * 1e3, lw=0.6)
    a2.set_ylabel("vctrl (mV)")
    a2.set_xlabel("time (ns)")
    a2.set_xlim(t[0] - 2, t[-1] + 1)
    lo, hi = np.percentile(d[d[:, 0] * 1e9 > t[0], 1] * 1e3, [0.5, 99.5])
    a2.set_ylim(lo - 2, hi + 2)
    fig.tight_layout()
    fig.savefig(out)


def bands(rundir, out, title=None):
    rows = np.loadtxt(os.path.join(rundir, "bands.txt"))
    fig, ax = plt.subplots(figsize=(6, 4.5), dpi=100)
    v = [0.2, 0.6, 1.0]
    for r in rows:
        ax.plot(v, r[1:], lw=0.8, color="C0")
    ax.axhspan(18.72, 19.68, color="C1", alpha=0.15, label="18.72 to 19.68 GHz")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(title or f"Thelva VCO with its loads: 32 bands ({os.path.basename(rundir)})",
                 fontsize=9)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5) or sys.argv[1] not in ("lock", "bands"):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    {"lock": lock, "bands": bands}[sys.argv[1]](*sys.argv[2:])
