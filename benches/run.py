#!/usr/bin/env python3
"""Thelva's bench script.

    python3 benches/run.py vco                 command bench 'vco' (under signoff)
    python3 benches/run.py loop                command bench 'loop' (under signoff)
    python3 benches/run.py blocks              command bench 'blocks' (under signoff)
    python3 benches/run.py logic [--dir RUNDIR] command bench 'logic' (no corners)
    python3 benches/run.py deck DECK --corner typ [--dir RUNDIR]
                                               one plain block deck at one corner

By hand, vco and loop take --corner and --dir, and for bring-up only --behav all|A,B (those
blocks from behav/) and --top FILE (another loop netlist). THELVA_JOBS sets how many ngspice runs the vco bench starts at once by hand.

Under signoff the corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, and
every run happens in $SIGNOFF_DIR. By hand, the header is written here for the named corner
(the same lines signoff writes) and every cell under cells/ is included.

Figures are printed on stdout as 'name = number', one a line; everything else goes to stderr.
Any ngspice error, any failed measure, any run that stops short of its stop time, exits non-zero.
"""
import os
import re
import subprocess
import sys

import numpy as np

import loop
import measure
from spice import (BANK_CYCLES, BANK_SETTLE, NICE_SIDE, ROOT, BenchError, Run, bench_run, log,
                   pool, subckts, vco_freq)

VCTRL_POINTS = measure.VCTRL_POINTS


def cmd_vco(run):
    run.nice = NICE_SIDE
    subs = subckts(open(os.path.join(run.dir, "cells.spice")).read())
    jobs = [(b, v) for b in range(32) for v in VCTRL_POINTS]
    res = pool(jobs, lambda j: vco_freq(run, subs, *j, settle=BANK_SETTLE, cycles=BANK_CYCLES))
    f = {j: r["f_ghz"] for j, r in zip(jobs, res)}
    table = np.array([[f[(b, v)] for v in VCTRL_POINTS] for b in range(32)])
    for b in range(32):
        lo, mid, hi = table[b]
        log(f"band {b:2d}: {lo:.4f} {mid:.4f} {hi:.4f} GHz; "
            f"reach -{(mid - lo) * 1e3:.0f} +{(hi - mid) * 1e3:.0f} MHz")
    with open(os.path.join(run.dir, "bands.txt"), "w") as fh:
        fh.write(f"# corner {run.corner}: band, frequency (GHz) at vctrl 0.2, 0.6 and 1.0 V\n")
        for b in range(32):
            fh.write(f"{b} " + " ".join(f"{x:.5f}" for x in table[b]) + "\n")
    figs = measure.band_figures(table)
    swing = measure.swing_near([r["f_ghz"] for r in res], [r["swing_mvpp"] for r in res])
    print(f"fmin_ghz = {figs['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {figs['fmax_ghz']:.4f}")
    print(f"overlap_pct = {figs['overlap_pct']:.2f}")
    print(f"swing_mvpp = {swing:.1f}")
    print(f"reach_min_mhz = {figs['reach_min_mhz']:.1f}")
    print(f"kvco_min_mhz_per_v = {figs['kvco_min_mhz_per_v']:.1f}")
    print(f"kvco_max_mhz_per_v = {figs['kvco_max_mhz_per_v']:.1f}")


def cmd_deck(args):
    corner, rundir, deck = "typ", None, None
    it = iter(args)
    for a in it:
        if a == "--corner":
            corner = next(it)
        elif a == "--dir":
            rundir = next(it)
        else:
            deck = a
    if not deck or not os.path.exists(deck):
        raise BenchError(f"deck not found: {deck}")
    base = os.path.splitext(os.path.basename(deck))[0]
    run = Run(corner, rundir or os.path.join(ROOT, "runs", f"{base}_{corner}"))
    figs = run.ngspice(base, open(deck).read())
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


def cmd_logic(args):
    rundir = None
    it = iter(args)
    for a in it:
        if a == "--dir":
            rundir = next(it, None)
        else:
            raise BenchError(f"unknown argument '{a}'")
    rundir = os.path.abspath(rundir or os.environ.get("SIGNOFF_DIR") or
                             os.path.join(ROOT, "runs", "logic"))
    os.makedirs(rundir, exist_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "tests", "logic"), f"RUN={rundir}"],
                       env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(os.path.join(rundir, "logic.log"), "w") as f:
        f.write(out)
    cases = [ln for ln in out.splitlines() if ln.startswith(("ok  ", "MISS "))]
    found = [m.group(1) for m in (re.match(r"^failures = (\d+)$", ln) for ln in out.splitlines())
             if m]
    # a miss also fails the cocotb test, so make exits non-zero after a bench that did run
    if len(found) != 1 or not cases or (p.returncode != 0 and int(found[0]) == 0):
        raise BenchError(f"the logic's bench did not run through (exit {p.returncode}, "
                         f"{len(cases)} cases) [{rundir}/logic.log]")
    misses = [ln for ln in cases if ln.startswith("MISS ")]
    if int(found[0]) != len(misses):
        raise BenchError(f"the logic's bench counts {found[0]} failures but lists {len(misses)} misses")
    for ln in misses:
        log(ln)
    print(f"cases = {len(cases)}")
    print(f"failures = {len(misses)}")


def main(argv):
    if len(argv) < 2:
        log(__doc__)
        return 2
    try:
        if argv[1] == "deck":
            cmd_deck(argv[2:])
        elif argv[1] == "vco":
            cmd_vco(bench_run(argv[2:]))
        elif argv[1] == "loop":
            loop.cmd_loop(bench_run(argv[2:]))
        elif argv[1] == "logic":
            cmd_logic(argv[2:])
        elif argv[1] == "blocks":
            import blocks
            blocks.cmd_blocks(bench_run(argv[2:]))
        else:
            raise BenchError(f"unknown bench '{argv[1]}'")
    except (BenchError, measure.MeasureError) as e:
        log(f"bench error: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
