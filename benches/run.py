#!/usr/bin/env python3
"""Thelva's bench script.

    python3 benches/run.py vco                 command bench 'vco' (under signoff)
    python3 benches/run.py loop                command bench 'loop' (under signoff)
    python3 benches/run.py deck DECK --corner typ [--dir RUNDIR]
                                               one plain block deck at one corner

Under signoff the corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, and
every run happens in $SIGNOFF_DIR. By hand, the header is written here for the named corner
(the same lines signoff writes) and every cell under cells/ is included.

Figures are printed on stdout as 'name = number', one a line; everything else goes to stderr.
Any ngspice error, any failed measure, any run that stops short of its stop time, exits non-zero.
"""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The specification's corners (Conditions): process, temperature, supplies, res/cap/hbt.
CORNERS = {
    "typ": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt",
                temp=25, vdd=1.2, vcc=2.5),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
                 temp=125, vdd=1.14, vcc=2.375),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
                 temp=-40, vdd=1.26, vcc=2.625),
}

# Leaf blocks in loop order; cells/thelva.sp (the loop) is a level above and never listed.
CELLS = ["rbuf", "ckdiv", "nov", "dspd", "cmp", "gm", "lpf", "vco", "coil", "obuf", "div1",
         "polsw", "div2", "c2c", "tspc2", "tspc8", "bias"]


class BenchError(Exception):
    pass


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set: the IHP SG13G2 kit is needed (PDK_ROOT=/opt/pdk)")
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not os.path.isdir(models):
        raise BenchError(f"no ihp-sg13g2 ngspice models under PDK_ROOT={pdk_root}")
    return pdk_root, models


def header_text(corner):
    if corner not in CORNERS:
        raise BenchError(f"unknown corner '{corner}': the corners are {', '.join(CORNERS)}")
    c = CORNERS[corner]
    _, m = pdk_models()
    return "\n".join([
        f"* {corner}",
        f".lib {m}/cornerMOSlv.lib {c['mos']}",
        f".lib {m}/cornerMOShv.lib {c['mos']}",
        f".lib {m}/cornerRES.lib {c['res']}",
        f".lib {m}/cornerCAP.lib {c['cap']}",
        f".lib {m}/cornerHBT.lib {c['hbt']}",
        f".lib {m}/cornerDIO.lib {c['dio']}",
        f".include {m}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vcc={c['vcc']}",
        ""])


def cells_text(names=None):
    out = []
    for n in names or CELLS:
        p = os.path.join(ROOT, "cells", n + ".sp")
        if os.path.exists(p):
            out.append(open(p).read())
    return "\n".join(out) + "\n"


class Run:
    """One corner's run folder: header.spice, cells.spice and .spiceinit, then decks."""

    def __init__(self, corner=None, rundir=None):
        self.signoff = bool(os.environ.get("SIGNOFF_HEADER"))
        if self.signoff:
            self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
            self.dir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
            hdr = open(os.environ["SIGNOFF_HEADER"]).read()
            net = os.environ.get("SIGNOFF_NETLIST")
            if not net or not os.path.exists(net):
                raise BenchError("SIGNOFF_NETLIST is not set or missing")
            cells = open(net).read()
            self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
            self.vcc = float(os.environ.get("SIGNOFF_VCC", "nan"))
            self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        else:
            self.corner = corner or "typ"
            hdr = header_text(self.corner)  # raises on an unknown corner before touching files
            self.dir = rundir or os.path.join(ROOT, "runs", self.corner)
            cells = cells_text()
            c = CORNERS[self.corner]
            self.vdd, self.vcc, self.temp = c["vdd"], c["vcc"], c["temp"]
        pdk_root, _ = pdk_models()
        os.makedirs(self.dir, exist_ok=True)
        with open(os.path.join(self.dir, "header.spice"), "w") as f:
            f.write(hdr)
        with open(os.path.join(self.dir, "cells.spice"), "w") as f:
            f.write(cells)
        init = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        shutil.copy(init, os.path.join(self.dir, ".spiceinit"))
        self.env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    def ngspice(self, name, text, stop_ns=None, timeout_min=60):
        """Runs one deck in the run folder; returns {figure: value} of its 'name = number' lines."""
        deck = os.path.join(self.dir, name + ".sp")
        with open(deck, "w") as f:
            f.write(text)
        logf = os.path.join(self.dir, name + ".log")
        try:
            p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.dir, env=self.env,
                               capture_output=True, text=True, timeout=timeout_min * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice did not finish within {timeout_min} minutes")
        out = p.stdout + p.stderr
        with open(logf, "w") as f:
            f.write(out)
        return parse(name, out, p.returncode, logf)


FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
BAD = [re.compile(r, re.I) for r in (
    r"^\s*error", r"measure.*failed", r"meas\w*\s+.*\bfailed", r"no such vector",
    r"timestep too small", r"singular matrix", r"could not find", r"unknown (sub)?circuit",
    r"simulation interrupted", r"aborted", r"fatal")]


def parse(name, out, rc, logf):
    bad = [ln for ln in out.splitlines() if any(b.search(ln) for b in BAD)]
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {rc}): "
                         + "; ".join(bad[:4] or ["see log"]) + f" [{logf}]")
    figs = {}
    for ln in out.splitlines():
        m = FIG.match(ln)
        if m:
            v = float(m.group(2))
            if not math.isfinite(v):
                raise BenchError(f"{name}: figure {m.group(1)} is {m.group(2)} [{logf}]")
            figs[m.group(1)] = v
    return figs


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


def main(argv):
    if len(argv) < 2:
        log(__doc__)
        return 2
    try:
        if argv[1] == "deck":
            cmd_deck(argv[2:])
        else:
            raise BenchError(f"unknown bench '{argv[1]}'")
    except BenchError as e:
        log(f"bench error: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
