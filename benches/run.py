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



F_OUT = 19.2e9            # output frequency
F_REF = 300e6             # reference
N_DIV = 32
T_VCO = 1 / F_OUT
TMAX = T_VCO / 50         # trap, 50 steps a VCO cycle (frequency runs)
T_CMP = 1 / (2 * F_REF)   # a comparison every 1.667 ns
START_ERR = 25e-12        # the loop bench's starting phase error (DR-8)
LOOP_CYCLES = 40          # reference cycles of the closed loop
T_KICK = 1e-9             # the start-up seed ends here
T_REL = 4e-9              # dividers and NOV released from preset, the VCO running


def behav_cells(names):
    """Cells text with the named blocks taken from behav/ (bring-up only, never under signoff)."""
    out = [open(os.path.join(ROOT, "behav", "xdig.inc")).read()]
    for n in CELLS:
        src = "behav" if n in names else "cells"
        p = os.path.join(ROOT, src, n + ".sp")
        if not os.path.exists(p):
            raise BenchError(f"{src}/{n}.sp is missing")
        out.append(open(p).read())
    return "\n".join(out) + "\n"


def opts(tmax, rshunt=1e9):
    # reltol stays at ngspice's 1e-3: at 1e-4 the VCO-with-loads deck stopped at its first time
    # step at slow (a NaN in an npn13G2 of div1)
    return (f".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt={rshunt:.3g}\n"
            f".param tmax={tmax:.6g}\n")


def bits(code, n=5):
    return [(code >> i) & 1 for i in range(n)]


VCO_LOADS = """
* the VCO with all its loads: coil, output buffer into 100 fF per side, the first divider
* (running), and the bias cell for its tail line
Xvco vctrl b0 b1 b2 b3 b4 0 vbt tp tn ct vdd vcc 0 vco
Xcoil tp tn ct 0 coil
Xobuf tp tn outp outn vbt vcc 0 obuf
Cop outp 0 100f
Con outn 0 100f
Xdiv1 tp tn 0 d2p d2n vbt vcc 0 div1
Xbias 0 vbt vbm vmid vdd vcc 0 bias
"""


def kick(node_p, node_n, until=1.0e-9):
    """Start-up seed: a train of 10 uA, 10 ps differential current pulses every 100 ps, standing
    in for the noise that starts a real oscillator; it ends at `until`."""
    pts = ["0 0"]
    t = 10e-12
    while t < until:
        pts += [f"{t:.4g} 0", f"{t + 2e-12:.4g} 10u", f"{t + 12e-12:.4g} 10u", f"{t + 14e-12:.4g} 0"]
        t += 100e-12
    return f"Ikick {node_n} {node_p} pwl({' '.join(pts)})"


def vco_deck(band, vctrl, cycles=30, settle_ns=3.0):
    """One band at one vctrl: frequency over `cycles` VCO cycles after settle_ns, obuf swing."""
    b = bits(band)
    t_meas = settle_ns * 1e-9
    t_stop = t_meas + (cycles + 2) * T_VCO * 1.15
    src = "\n".join(f"Vb{i} b{i} 0 {{{v}*vdd}}" for i, v in enumerate(b))
    return f"""Thelva VCO with loads, band {band}, vctrl {vctrl}
.include header.spice
.include cells.spice
{opts(TMAX)}
Vdd vdd 0 {{vdd}}
Vcc vcc 0 {{vcc}}
Vctl vctrl 0 {vctrl}
{src}
{VCO_LOADS}
{kick("tp", "tn")}
.control
set num_threads=1
tran {TMAX:.4g} {t_stop:.6g} 0 {TMAX:.4g}
let vd = v(tp) - v(tn)
let vo = v(outp) - v(outn)
meas tran t1 when vd=0 rise=1 from={t_meas:.6g}
meas tran t2 when vd=0 rise={cycles + 1} from={t_meas:.6g}
let f_ghz = {cycles} / (t2 - t1) / 1e9
meas tran omax max vo from=t1 to=t2
meas tran omin min vo from=t1 to=t2
let swing_mvpp = (omax - omin) * 1000
echo "f_ghz = $&f_ghz"
echo "swing_mvpp = $&swing_mvpp"
quit
.endc
.end
"""


def pool(jobs, fn):
    """Runs fn over jobs, a few ngspice processes at a time, each single-threaded."""
    from concurrent.futures import ThreadPoolExecutor
    n = max(1, min(3, (os.cpu_count() or 2) // 3))  # three corners run side by side
    with ThreadPoolExecutor(n) as ex:
        return list(ex.map(fn, jobs))


def vco_freq(run, band, vctrl, tag=""):
    f = run.ngspice(f"vco_b{band}_v{vctrl:.3f}{tag}".replace(".", "p"), vco_deck(band, vctrl))
    need(f, ["f_ghz", "swing_mvpp"], f"vco band {band} vctrl {vctrl}")
    return f


def need(figs, names, what):
    miss = [n for n in names if n not in figs]
    if miss:
        raise BenchError(f"{what}: no value for {', '.join(miss)}")


def cmd_vco(run):
    jobs = [(b, v) for b in range(32) for v in (0.2, 0.6, 1.0)]
    res = pool(jobs, lambda j: vco_freq(run, *j))
    f = {j: r["f_ghz"] for j, r in zip(jobs, res)}
    for b in range(32):
        log(f"band {b:2d}: {f[(b, 0.2)]:.4f} {f[(b, 0.6)]:.4f} {f[(b, 1.0)]:.4f} GHz; "
            f"reach -{(f[(b, 0.6)] - f[(b, 0.2)]) * 1e3:.0f} +{(f[(b, 1.0)] - f[(b, 0.6)]) * 1e3:.0f} MHz")
    with open(os.path.join(run.dir, "bands.txt"), "w") as fh:
        fh.write(f"# corner {run.corner}: band, frequency (GHz) at vctrl 0.2, 0.6 and 1.0 V\n")
        for b in range(32):
            fh.write(f"{b} {f[(b, 0.2)]:.5f} {f[(b, 0.6)]:.5f} {f[(b, 1.0)]:.5f}\n")
    lo = [min(f[(b, 0.2)], f[(b, 1.0)]) for b in range(32)]
    hi = [max(f[(b, 0.2)], f[(b, 1.0)]) for b in range(32)]
    ov = []
    for b in range(31):
        o = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        ov.append(100 * o / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1]))
    reach = [min(f[(b, 0.6)] - f[(b, 0.2)], f[(b, 1.0)] - f[(b, 0.6)]) * 1e3 for b in range(32)]
    swing = min(r["swing_mvpp"] for j, r in zip(jobs, res) if abs(r["f_ghz"] - 19.2) < 0.4) \
        if any(abs(r["f_ghz"] - 19.2) < 0.4 for r in res) else min(r["swing_mvpp"] for r in res)
    print(f"fmin_ghz = {min(lo):.4f}")
    print(f"fmax_ghz = {max(hi):.4f}")
    print(f"overlap_pct = {min(ov):.2f}")
    print(f"swing_mvpp = {swing:.1f}")
    print(f"reach_min_mhz = {min(reach):.1f}")
    kv = [(f[(b, 1.0)] - f[(b, 0.2)]) / 0.8 * 1e3 for b in range(32)]
    print(f"kvco_min_mhz_per_v = {min(kv):.1f}")
    print(f"kvco_max_mhz_per_v = {max(kv):.1f}")



def bench_run(args):
    """The corner's run folder; --behav A,B (bring-up only) takes those blocks from behav/."""
    corner, rundir, behav = None, None, []
    it = iter(args)
    for a in it:
        if a == "--corner":
            corner = next(it, None)
        elif a == "--dir":
            rundir = next(it, None)
        elif a == "--behav":
            v = next(it, "")
            behav = CELLS[:] if v == "all" else [x for x in v.split(",") if x]
        else:
            raise BenchError(f"unknown argument '{a}'")
    if behav and os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("--behav is for bring-up by hand, never under signoff")
    run = Run(corner, rundir)
    if behav:
        bad = [b for b in behav if b not in CELLS]
        if bad:
            raise BenchError(f"unknown block(s) {', '.join(bad)}")
        with open(os.path.join(run.dir, "cells.spice"), "w") as f:
            f.write(behav_cells(behav))
    shutil.copy(os.path.join(ROOT, "cells", "thelva.sp"), os.path.join(run.dir, "thelva.spice"))
    return run


def find_lock(run):
    """Band (nearest at vmid, as band search with its neighbour check) and the locked vctrl."""
    fm = {}

    def f_at(b, v=0.6):
        if (b, v) not in fm:
            fm[(b, v)] = vco_freq(run, b, v)["f_ghz"]
        return fm[(b, v)]
    f_ghz = F_OUT / 1e9
    b = 0
    for bit in (16, 8, 4, 2, 1):
        if f_at(b + bit) <= f_ghz:
            b += bit
    if b < 31 and abs(f_at(b + 1) - f_ghz) < abs(f_at(b) - f_ghz):
        b += 1
    # vctrl by secant from vmid; the VCO runs at the loop's own time step
    v0, v1 = 0.6, 0.8
    f0, f1 = f_at(b, v0), f_at(b, v1)
    for _ in range(4):
        if f1 == f0:
            raise BenchError(f"band {b}: no tuning between vctrl {v0} and {v1}")
        v2 = v1 + (f_ghz - f1) * (v1 - v0) / (f1 - f0)
        if not 0.15 <= v2 <= 1.05:
            raise BenchError(f"band {b}: 19.2 GHz needs vctrl {v2:.3f} V, outside 0.2..1.0 V")
        v0, f0 = v1, f1
        v1, f1 = round(v2, 5), f_at(b, round(v2, 5))
        if abs(f1 / f_ghz - 1) < 20e-6:
            break
    log(f"lock point: band {b}, vctrl {v1:.4f} V, {f1:.6f} GHz at the loop's time step")
    return b, v1, f1


def subckts(text):
    """{name: [element lines]} of every subcircuit in a netlist text (continuations joined)."""
    subs, cur = {}, None
    lines = []
    for raw in text.splitlines():
        ln = raw.split("$")[0].split(";")[0].rstrip()
        if ln.lstrip().startswith("+") and lines:
            lines[-1] += " " + ln.lstrip()[1:]
        else:
            lines.append(ln.strip())
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            cur = low.split()[1]
            subs[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur and ln and not ln.startswith("*"):
            subs[cur].append(ln)
    return subs


def hbt_paths(subs, cell, prefix):
    """Hierarchical names of every npn13G2 instance under `cell`."""
    out = []
    for ln in subs.get(cell, []):
        t = [x for x in ln.split() if "=" not in x]
        if len(t) < 2 or t[0][0] not in "xX":
            continue
        name, model = t[0].lower(), t[-1].lower()
        if model == "npn13g2":
            out.append(f"{prefix}.{name}")
        elif model in subs and model != cell:
            out += hbt_paths(subs, model, f"{prefix}.{name}")
    return out


def loop_nodesets(run):
    """Start the operating point near its solution: without it the npn13G2 thermal limiter meets
    a NaN on the first Newton pass and the op fails. Self-heating nodes t in kelvin above
    ambient; the tank and the output near their DC levels."""
    text = open(os.path.join(run.dir, "cells.spice")).read() + "\n" + \
        open(os.path.join(run.dir, "thelva.spice")).read()
    subs = subckts(text)
    vcc = run.vcc
    ns = [f"v(tp)={vcc - 0.5:.4g}", f"v(tn)={vcc - 0.5:.4g}", f"v(xdut.ct)={vcc - 0.5:.4g}",
          f"v(outp)={vcc - 0.2:.4g}", f"v(outn)={vcc - 0.2:.4g}"]
    ns += [f"v({p}.t)=1" for p in hbt_paths(subs, "thelva", "xdut")]
    return ".nodeset " + " ".join(ns)


def loop_deck(name, band, gcode, vlock, phase_deg, t_rel, t_hold, t_stop, vdd, vcc, power_from=None):
    bb = bits(band)
    gb = bits(gcode)
    lv = lambda on: "{vdd}" if on else "0"
    rows = [f"Thelva whole loop on transistors: {name}",
            ".include header.spice", ".include cells.spice", ".include thelva.spice",
            "* rshunt 10 Mohm: with 1 Gohm the operating point of the divider chain's latches in",
            "* preset fails (NaN); 10 Mohm moves vctrl by under 0.2 mV over the run",
            opts(TMAX, rshunt=1e7),
            "Vdd vdd 0 {vdd}", "Vcc vcc 0 {vcc}",
            f"Vref ref_in 0 sin(0 0.4 {F_REF:.6g} 0 0 {phase_deg:.6f})",
            *[f"Vb{i} b{i} 0 {lv(x)}" for i, x in enumerate(bb)],
            *[f"Vg{i} g{i} 0 {lv(x)}" for i, x in enumerate(gb)],
            # preset held while the VCO starts, released at t_rel; Gm held until t_hold
            f"Vrst rst 0 pwl(0 {{vdd}} {t_rel:.6g} {{vdd}} {t_rel + 10e-12:.6g} 0)",
            f"Vrel rel 0 pwl(0 0 {t_rel:.6g} 0 {t_rel + 10e-12:.6g} {{vdd}})",
            f"Vhold hold 0 pwl(0 {{vdd}} {t_hold:.6g} {{vdd}} {t_hold + 10e-12:.6g} 0)",
            "Vpdc pdc 0 0", "Vpdr pdr 0 0", "Vpre preset 0 0", "Vpol pol 0 0", "Vgate gate 0 0",
            "Vcrst crst 0 {vdd}", "Vreq requal 0 0", "Vhr hold_ref 0 0",
            "Xdut ref_in outp outn tp tn vctrl b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 pdc pdr rst rel hold",
            "+ preset pol gate crst requal hold_ref clk_log cclk q0 q1 q2 wclk cmpo ref_sign vdd vcc 0 thelva",
            "* the converter's clock load",
            "Cop outp 0 100f", "Con outn 0 100f",
            kick("tp", "tn", until=T_KICK),
            f".ic v(vctrl)={vlock:.6g}",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran {TMAX:.4g} {t_stop:.6g} 0 {TMAX:.4g}"]
    if power_from is not None:
        rows += [f"meas tran idd avg i(Vdd) from={power_from:.6g} to={t_stop:.6g}",
                 f"meas tran icc avg i(Vcc) from={power_from:.6g} to={t_stop:.6g}",
                 f"let power_mw = -(idd*{vdd} + icc*{vcc})*1000",
                 'echo "power_mw = $&power_mw"']
    rows += [f"wrdata {name}.dat v(xdut.d32) v(xdut.p1) v(xdut.p1b) v(xdut.vr) v(xdut.va) "
             "v(xdut.vb) v(vctrl)",
             "let tlast = time[length(time)-1]", 'echo "t_end = $&tlast"', "quit", ".endc", ".end", ""]
    return "\n".join(rows)


def read_dat(path):
    import numpy as np
    with open(path) as f:
        head = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    return {h: d[:, i] for i, h in enumerate(head)}


def crossings(t, v, level, rising):
    """Interpolated times where v crosses level, rising or falling."""
    import numpy as np
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def slope_at(t, v, tc):
    import numpy as np
    i = np.searchsorted(t, tc)
    j0, j1 = max(i - 3, 0), min(i + 3, len(t) - 1)
    return (v[j1] - v[j0]) / (t[j1] - t[j0])


def run_loop_deck(run, name, stop, **kw):
    figs = run.ngspice(name, loop_deck(name, vdd=run.vdd, vcc=run.vcc, **kw))
    need(figs, ["t_end"], name)
    if figs["t_end"] < kw["t_stop"] * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {figs['t_end']:.4g} s, "
                         f"short of {kw['t_stop']:.4g} s")
    d = read_dat(os.path.join(run.dir, name + ".dat"))
    return figs, d


def comparisons(d, vdd):
    """Sampling instants (p1 and p1b falls, at vdd/2) and V_R's mid crossings."""
    import numpy as np
    t = d["time"]
    mid = vdd / 2
    s1 = crossings(t, d["v(xdut.p1)"], mid, False)
    s2 = crossings(t, d["v(xdut.p1b)"], mid, False)
    vr_r = crossings(t, d["v(xdut.vr)"], mid, True)
    vr_f = crossings(t, d["v(xdut.vr)"], mid, False)
    ev = sorted([(x, "r") for x in s1] + [(x, "f") for x in s2])
    out = []
    for ts, kind in ev:
        ref = vr_r if kind == "r" else vr_f
        j = np.argmin(np.abs(ref - ts))
        out.append((ts, kind, ts - ref[j], ref[j]))
    return out


def cmd_loop(run, args):
    import numpy as np
    vdd = run.vdd
    band, vlock, f_lock = find_lock(run)
    gcode = LOOP_GM_CODE
    t_rel = T_REL
    # pre-run 1: Gm held, reference at phase 0: where the first comparisons fall
    _, d1 = run_loop_deck(run, "pre1", None, band=band, gcode=gcode, vlock=vlock, phase_deg=0.0,
                          t_rel=t_rel, t_hold=1.0, t_stop=t_rel + 6 * T_CMP + 2e-9)
    c1 = comparisons(d1, vdd)
    if len(c1) < 4:
        raise BenchError("pre1: fewer than 4 comparisons: the dividers or NOV did not run")
    t_first = c1[0][0]
    rise = crossings(d1["time"], d1["v(xdut.vr)"], vdd / 2, True)
    t_r = rise[rise < t_first][-1] if np.any(rise < t_first) else rise[0] - 1 / F_REF
    # the reference is delayed by delay so that a rising V_R edge sits at the first sampling instant
    delay = (t_first - t_r) % (1 / F_REF)
    # The detector's zero (the sampling-to-V_R offset where va = vb) is found with Gm held, by
    # Newton steps on the reference's delay: the master's tracking lag depends on the level it
    # samples at, so the zero is measured at its own operating point.
    for it in range(1, 5):
        name = f"zero{it}"
        _, d2 = run_loop_deck(run, name, None, band=band, gcode=gcode, vlock=vlock,
                              phase_deg=-360 * F_REF * delay, t_rel=t_rel, t_hold=1.0,
                              t_stop=t_rel + 10 * T_CMP + 2e-9)
        c2 = comparisons(d2, vdd)
        t = d2["time"]
        tau_r = np.mean([c[2] for c in c2[4:] if c[1] == "r"])
        tau_f = np.mean([c[2] for c in c2[4:] if c[1] == "f"])
        sr_r = abs(slope_at(t, d2["v(xdut.vr)"], [c[3] for c in c2 if c[1] == "r"][-1]))
        sr_f = abs(slope_at(t, d2["v(xdut.vr)"], [c[3] for c in c2 if c[1] == "f"][-1]))
        dv = d2["v(xdut.va)"][-1] - d2["v(xdut.vb)"][-1]
        delta0 = (sr_r * tau_r + sr_f * tau_f - dv) / (sr_r + sr_f)
        log(f"{name}: tau_r {tau_r*1e12:.2f} ps, tau_f {tau_f*1e12:.2f} ps, SR_R {sr_r/1e9:.2f}/"
            f"{sr_f/1e9:.2f} V/ns, va-vb {dv*1e3:.2f} mV, detector zero {delta0*1e12:.2f} ps")
        if it == 1:
            periods = np.diff([c[0] for c in c2])
            start_ppm = (np.mean(periods) / T_CMP - 1) * 1e6
        if abs(dv) < 0.004:
            break
        delay = (delay + (tau_r - delta0)) % (1 / F_REF)
    else:
        raise BenchError(f"the detector's zero did not settle: va-vb {dv*1e3:.1f} mV after 4 steps")
    # main run: the divider's edge START_ERR late of the detector's zero at the first comparison
    delay2 = (delay + (tau_r - delta0) - START_ERR) % (1 / F_REF)
    t_hold = t_first - 0.5e-9
    t_stop = t_first + LOOP_CYCLES / F_REF + 0.2e-9
    power_from = t_stop - 16 * T_CMP
    figs, d = run_loop_deck(run, "loop", None, band=band, gcode=gcode, vlock=vlock,
                            phase_deg=-360 * F_REF * delay2, t_rel=t_rel, t_hold=t_hold,
                            t_stop=t_stop, power_from=power_from)
    need(figs, ["power_mw"], "loop")
    c = comparisons(d, vdd)
    c = [x for x in c if x[0] >= t_first - 0.1e-9]
    if len(c) < 2 * LOOP_CYCLES - 1:
        raise BenchError(f"loop: {len(c)} comparisons, fewer than {2 * LOOP_CYCLES - 1}")
    err = np.array([x[2] - delta0 for x in c])
    ts = np.array([x[0] for x in c])
    n = len(c)
    freq_ppm = abs((ts[n - 1] - ts[n - 17]) / 16 / T_CMP - 1) * 1e6
    settle = np.max(np.abs(err[n - 8:])) / abs(err[0]) * 100
    with open(os.path.join(run.dir, "loop_phase.txt"), "w") as f:
        f.write("# comparison time_ns edge phase_error_ps (of the detector's zero)\n")
        for k, x in enumerate(c):
            f.write(f"{k} {x[0]*1e9:.6f} {x[1]} {(x[2]-delta0)*1e12:.4f}\n")
    print(f"band = {band}")
    print(f"gm_code = {gcode}")
    print(f"vctrl_lock_v = {vlock:.5f}")
    print(f"start_ppm = {start_ppm:.1f}")
    print(f"start_err_ps = {err[0]*1e12:.3f}")
    print(f"sr_r_v_per_ns = {sr_r/1e9:.3f}")
    print(f"freq_ppm = {freq_ppm:.2f}")
    print(f"settle_pct = {settle:.2f}")
    print(f"power_mw = {figs['power_mw']:.3f}")
    st = run.ngspice("standby", standby_deck(band, gcode, vlock))
    need(st, ["standby_ua"], "standby")
    print(f"standby_ua = {st['standby_ua']:.3f}")


LOOP_GM_CODE = 8


def standby_deck(band, gcode, vlock):
    bb, gb = bits(band), bits(gcode)
    lv = lambda on: "{vdd}" if on else "0"
    return "\n".join([
        "Thelva standby: operating point with every standby line set",
        ".include header.spice", ".include cells.spice", ".include thelva.spice",
        ".options rshunt=1e7",
        "Vdd vdd 0 {vdd}", "Vcc vcc 0 {vcc}", "Vref ref_in 0 0",
        *[f"Vb{i} b{i} 0 {lv(x)}" for i, x in enumerate(bb)],
        *[f"Vg{i} g{i} 0 {lv(x)}" for i, x in enumerate(gb)],
        "Vrst rst 0 {vdd}", "Vrel rel 0 0", "Vhold hold 0 {vdd}", "Vpdc pdc 0 {vdd}",
        "Vpdr pdr 0 {vdd}", "Vpre preset 0 0", "Vpol pol 0 0", "Vgate gate 0 0",
        "Vcrst crst 0 {vdd}", "Vreq requal 0 0", "Vhr hold_ref 0 0",
        "Xdut ref_in outp outn tp tn vctrl b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 pdc pdr rst rel hold",
        "+ preset pol gate crst requal hold_ref clk_log cclk q0 q1 q2 wclk cmpo ref_sign vdd vcc 0 thelva",
        "Cop outp 0 100f", "Con outn 0 100f",
        f".nodeset v(vctrl)={vlock:.6g}",
        ".control", "set num_threads=1", "op",
        "let standby_ua = (abs(i(Vdd)) + abs(i(Vcc)))*1e6",
        'echo "standby_ua = $&standby_ua"', "quit", ".endc", ".end", ""])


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
        elif argv[1] == "vco":
            cmd_vco(bench_run(argv[2:]))
        elif argv[1] == "loop":
            cmd_loop(bench_run(argv[2:]), argv[2:])
        else:
            raise BenchError(f"unknown bench '{argv[1]}'")
    except BenchError as e:
        log(f"bench error: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
