import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

import measure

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

# Crossings of the corners' ranges, for hand runs of the block benches only (never under signoff).
# slow_bcs and fast_wcs take temperature and both supplies from the MOS corner, so only the
# resistors, capacitors and HBTs move against slow and fast.
CROSSINGS = {
    "slow_cold": dict(CORNERS["slow"], temp=-40),
    "fast_hot": dict(CORNERS["fast"], temp=125, vdd=1.14, vcc=2.375),
    "slow_bcs": dict(CORNERS["slow"], res="res_bcs", cap="cap_bcs", hbt="hbt_bcs"),
    "fast_wcs": dict(CORNERS["fast"], res="res_wcs", cap="cap_wcs", hbt="hbt_wcs"),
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


def corner_values(corner):
    """A corner's or a crossing's devices, temperature and supplies."""
    if corner in CORNERS:
        return CORNERS[corner]
    if corner in CROSSINGS:
        return CROSSINGS[corner]
    raise BenchError(f"unknown corner '{corner}': the corners are {', '.join(CORNERS)} and the "
                     f"crossings {', '.join(CROSSINGS)}")


def header_text(corner):
    c = corner_values(corner)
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
            c = corner_values(self.corner)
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
        self.nice = 0

    def ngspice(self, name, text, watch=None, talk=None):
        """Runs one deck in the run folder; returns {figure: value} of its 'name = number' lines.
        watch = (file, fn): once the deck has made the file, fn runs, and the deck is stopped if
        fn raises. talk = [(file, fn), ...]: the deck runs in pipe mode, and each time it has
        made the next file, fn's commands go to it (the deck is stopped if fn raises)."""
        deck = os.path.join(self.dir, name + ".sp")
        with open(deck, "w") as f:
            f.write(text)
        logf = os.path.join(self.dir, name + ".log")
        command = ["ngspice", "-p" if talk else "-b", name + ".sp"]
        if self.nice:
            command = ["nice", "-n", str(self.nice)] + command
        if talk:
            return self.converse(name, command, talk, logf)
        p = self.launch(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        if watch:
            outs = []
            drain = threading.Thread(target=lambda: outs.append(p.communicate()))
            drain.start()
            while p.poll() is None and not os.path.exists(watch[0]):
                time.sleep(1.0)
            if os.path.exists(watch[0]):
                try:
                    watch[1]()
                except Exception:
                    p.kill()
                    drain.join()
                    with open(logf, "w") as f:
                        f.write("".join(outs[0]) if outs else "")
                    raise
            drain.join()
            stdout, stderr = outs[0]
            # the deck's own stop at the check reads as an interruption once: only that one is
            # let through
            stdout = PAUSE.sub("", stdout, count=1)
            stderr = PAUSE.sub("", stderr, count=1)
        else:
            stdout, stderr = p.communicate()
        out = stdout + stderr
        with open(logf, "w") as f:
            f.write(out)
        return parse(name, out, p.returncode, logf)

    def launch(self, command, **streams):
        """Starts ngspice; a pooled run first waits for a free core (see pool_size)."""
        start = lambda: subprocess.Popen(command, cwd=self.dir, env=self.env, text=True,
                                         **streams)
        if not getattr(POOLED, "wait", False):
            return start()
        with POOL_START:
            while busy_cores() >= cores():
                time.sleep(0.5)
            return start()

    def converse(self, name, command, talk, logf):
        for f, _ in talk:
            if os.path.exists(os.path.join(self.dir, f)):
                os.remove(os.path.join(self.dir, f))
        p = self.launch(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                        stderr=subprocess.STDOUT)
        outs = []
        drain = threading.Thread(target=lambda: outs.append(p.stdout.read()))
        drain.start()

        def log_and_close():
            drain.join()
            with open(logf, "w") as f:
                f.write(outs[0] if outs else "")
        pauses = 1     # the deck's own first stop
        for f, fn in talk:
            path = os.path.join(self.dir, f)
            while p.poll() is None and not os.path.exists(path):
                time.sleep(1.0)
            if not os.path.exists(path):
                break
            try:
                commands = fn()
            except BaseException:
                p.kill()
                log_and_close()
                raise
            pauses += sum(c.startswith("stop when") for c in commands)
            p.stdin.write("\n".join(commands) + "\n")
            p.stdin.flush()
        if p.poll() is None:
            try:
                p.stdin.close()
            except OSError:
                pass
        p.wait()
        log_and_close()
        # each of the deck's own stops reads as an interruption once
        out = PAUSE.sub("", outs[0] if outs else "", count=pauses)
        return parse(name, out, p.returncode, logf)


FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
BAD = [re.compile(r, re.I) for r in (
    r"^\s*error", r"measure.*failed", r"meas\w*\s+.*\bfailed", r"no such vector",
    r"timestep too small", r"singular matrix", r"could not find", r"unknown (sub)?circuit",
    r"simulation interrupted", r"aborted", r"fatal")]


PAUSE = re.compile(r"doAnalyses: pause requested\s*\n(.*\n)??\s*\w* ?simulation interrupted\s*\n",
                   re.I)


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


F_OUT = measure.F_OUT
T_VCO = 1 / F_OUT
TMAX = T_VCO / 50         # trap, 50 steps a VCO cycle (frequency runs)

# VCO BENCH
SEEDED_SETTLE = 1.0e-9     # a seeded tank is within 30 ppm of its 3 ns frequency by 1 ns
VCO_CYCLES = 30
BANK_SETTLE = 0.6e-9      # the bank's figures: a seeded tank is within 1 MHz of its frequency here
BANK_CYCLES = 20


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


def opts(tmax, klu=False, abstol=1e-12):
    # reltol stays at ngspice's 1e-3: at 1e-4 the VCO-with-loads deck stopped at its first time
    # step at slow (a NaN in an npn13G2 of div1)
    solver = " klu" if klu else ""
    return (f".options method=trap reltol=1e-3 abstol={abstol:.3g} vntol=1e-6 chgtol=1e-16{solver}\n"
            f".param tmax={tmax:.6g}\n")


def bits(code, n):
    return [(code >> i) & 1 for i in range(n)]


def need(figs, names, what):
    miss = [n for n in names if n not in figs]
    if miss:
        raise BenchError(f"{what}: no value for {', '.join(miss)}")


# NETLIST READING

def subckts(text):
    """{name: (ports, [element lines])} of every subcircuit in a netlist text."""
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
            t = [x for x in low.split()[1:] if "=" not in x]
            cur = t[0]
            subs[cur] = (t[1:], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur and ln and not ln.startswith("*") and not ln.startswith("."):
            subs[cur][1].append(low)
    return subs


def element_nodes(line):
    """Instance name, nodes and model (None for a primitive) of one element line."""
    t = [x for x in line.split() if "=" not in x]
    kind = t[0][0]
    if kind == "x":
        return t[0], t[1:-1], t[-1]
    if kind in "rclvibegfhsd":
        return t[0], t[1:3], None
    if kind == "m":
        return t[0], t[1:5], t[5] if len(t) > 5 else None
    if kind == "q":
        return t[0], t[1:4], None
    if kind == "a":
        return t[0], [], None
    return t[0], t[1:3], None


def ports_of(subs, cell):
    if cell not in subs:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return subs[cell][0]


def instances(subs, parent, cell):
    """(instance, {port: net}) of every instance of `cell` directly inside `parent`."""
    out = []
    for ln in subs[parent][1]:
        name, nodes, model = element_nodes(ln)
        if model == cell:
            ports = ports_of(subs, cell)
            if len(nodes) != len(ports):
                raise BenchError(f"{parent}: {name} has {len(nodes)} nodes, {cell} has "
                                 f"{len(ports)} ports ({' '.join(ports)})")
            out.append((name, dict(zip(ports, nodes))))
    return out


SUPPLIES = {"vdd", "vcc", "vss", "0"}


def capacitor_nodes(subs, cell):
    """Internal nodes of `cell` held by a capacitor: cap_cmim, a C, or a MOS with d = s = b."""
    ports = set(ports_of(subs, cell))
    out = []
    for ln in subs[cell][1]:
        name, nodes, model = element_nodes(ln)
        held = []
        if model == "cap_cmim" or name.startswith("c"):
            held = nodes[:2]
        elif model and model.startswith("sg13_") and len(nodes) == 4 and \
                nodes[0] == nodes[2] == nodes[3]:
            held = [nodes[1]]
        for n in held:
            if n not in ports and n not in SUPPLIES and n not in out:
                out.append(n)
    return out


def xline(inst, cell, ports, nets):
    """An instance line from the cell's own port list; `nets` maps a port to its net."""
    return f"{inst} {' '.join(nets(p) for p in ports)} {cell}"


def bench_net(p):
    return "0" if p == "vss" else p


# VCO WITH ITS LOADS

def vco_loads(subs, rst="0"):
    """The VCO with all its loads: coil, output buffer into 100 fF per side, the first divider
    (running, or on the line rst) and the bias cell for its tail line."""
    tie = {"pd": "0", "rst": rst, "vss": "0"}
    net = lambda p: tie.get(p, p)
    rows = [xline("Xvco", "vco", ports_of(subs, "vco"), net),
            xline("Xcoil", "coil", ports_of(subs, "coil"), net),
            xline("Xobuf", "obuf", ports_of(subs, "obuf"), net),
            "Cop outp 0 100f", "Con outn 0 100f",
            xline("Xdiv1", "div1", ports_of(subs, "div1"), net),
            xline("Xbias", "bias", ports_of(subs, "bias"), net)]
    return "\n".join(rows)


def seed(node_p, node_n, at=10e-12, charge=0.17e-12):
    """One differential charge impulse into the tank (17 mA for 10 ps), near the tank charge at
    its settled amplitude, so the oscillation starts there instead of growing from noise."""
    i = charge / 10e-12
    return (f"Iseed {node_n} {node_p} pwl(0 0 {at:.10g} 0 {at + 2e-12:.10g} {i:.4g} "
            f"{at + 10e-12:.10g} {i:.4g} {at + 12e-12:.10g} 0)")


def vco_deck(subs, band, vctrl, settle=SEEDED_SETTLE, cycles=VCO_CYCLES):
    """One band at one vctrl: frequency over `cycles` VCO cycles, obuf swing."""
    nb = len([p for p in ports_of(subs, "vco") if re.fullmatch(r"b\d+", p)])
    b = bits(band, nb)
    t_stop = settle + (cycles + 2) * T_VCO * 1.15
    src = "\n".join(f"Vb{i} b{i} 0 {{{v}*vdd}}" for i, v in enumerate(b))
    rows = [f"Thelva VCO with loads, band {band}, vctrl {vctrl}",
            ".include header.spice", ".include cells.spice", opts(TMAX),
            "Vdd vdd 0 {vdd}", "Vcc vcc 0 {vcc}", f"Vctl vctrl 0 {vctrl}", src, vco_loads(subs),
            seed("tp", "tn"),
            ".control", "set num_threads=1", "set numdgt=12",
            f"tran {TMAX:.4g} {t_stop:.10g} 0 {TMAX:.4g}",
            "let vd = v(tp) - v(tn)", "let vo = v(outp) - v(outn)",
            f"meas tran t1 when vd=0 rise=1 from={settle:.6g}",
            f"meas tran t2 when vd=0 rise={cycles + 1} from={settle:.6g}",
            f"let f_ghz = {cycles} / (t2 - t1) / 1e9",
            "meas tran omax max vo from=t1 to=t2", "meas tran omin min vo from=t1 to=t2",
            "let swing_mvpp = (omax - omin) * 1000",
            "print f_ghz", "print swing_mvpp",
            "let t_end = time[length(time)-1]", "print t_end", "quit", ".endc", ".end", ""]
    return "\n".join(rows), t_stop


def vco_freq(run, subs, band, vctrl, settle=SEEDED_SETTLE, cycles=VCO_CYCLES, tag=""):
    name = f"vco{tag}_b{band}_v{vctrl:.5f}".replace(".", "p")
    text, t_stop = vco_deck(subs, band, vctrl, settle, cycles)
    f = run.ngspice(name, text)
    need(f, ["f_ghz", "swing_mvpp", "t_end"], f"vco band {band} vctrl {vctrl}")
    reached(name, f["t_end"], t_stop)
    return f


def reached(name, t_end, t_stop):
    if t_end < t_stop * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {t_end:.4g} s, short of {t_stop:.4g} s")


def pool_size():
    """ngspice runs at once by hand (THELVA_JOBS); under signoff a run of the pool starts only
    while the machine has a core free (see busy_cores), so the corners and benches that signoff
    starts together share the cores, and a bench left alone takes them all."""
    if os.environ.get("SIGNOFF_HEADER"):
        return cores()
    return max(1, min(cores(), int(os.environ.get("THELVA_JOBS", "1"))))


def cores():
    return int(os.environ.get("THELVA_CORES") or os.cpu_count() or 1)


SIMULATORS = ("ngspice", "vvp")


def busy_cores():
    """Simulator processes running on this machine."""
    n = 0
    for pid in os.listdir("/proc"):
        if pid.isdigit():
            try:
                with open(f"/proc/{pid}/comm") as f:
                    n += f.read().strip() in SIMULATORS
            except OSError:
                pass
    return n


POOLED = threading.local()
POOL_START = threading.Lock()
# The typ loop bench is the longest path of a signoff run, so its pooled runs start at once
# (at full priority) instead of waiting for a core that the side benches hold.
LEAD = False


def pool(jobs, fn):
    from concurrent.futures import ThreadPoolExecutor

    def one(job):
        POOLED.wait = bool(os.environ.get("SIGNOFF_HEADER")) and not LEAD
        try:
            return fn(job)
        finally:
            POOLED.wait = False
    with ThreadPoolExecutor(pool_size()) as ex:
        return list(ex.map(one, jobs))


# Under signoff every bench and corner starts at once, and the typ loop's main run is the longest
# path of the whole check, so every other bench's runs yield the cores to it.
NICE_SIDE = 10


def bench_run(args):
    """The corner's run folder. Bring-up only: --behav A,B takes those blocks from behav/,
    --top FILE another loop netlist, --cycles N a shorter closed loop."""
    corner, rundir, behav, top, cycles = None, None, [], None, None
    it = iter(args)
    for a in it:
        if a == "--corner":
            corner = next(it, None)
        elif a == "--dir":
            rundir = next(it, None)
        elif a == "--behav":
            v = next(it, "")
            behav = CELLS[:] if v == "all" else [x for x in v.split(",") if x]
        elif a == "--top":
            top = next(it, None)
        elif a == "--cycles":
            cycles = int(next(it, "0"))
        else:
            raise BenchError(f"unknown argument '{a}'")
    if (behav or top or cycles) and os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("--behav, --top and --cycles are for bring-up by hand, never under signoff")
    run = Run(corner, rundir)
    run.cycles = cycles
    if behav:
        bad = [b for b in behav if b not in CELLS]
        if bad:
            raise BenchError(f"unknown block(s) {', '.join(bad)}")
        with open(os.path.join(run.dir, "cells.spice"), "w") as f:
            f.write(behav_cells(behav))
    shutil.copy(top or os.path.join(ROOT, "cells", "thelva.sp"),
                os.path.join(run.dir, "thelva.spice"))
    run.behav = behav
    return run


def read_dat(path):
    with open(path) as f:
        head = f.readline().split()
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[0] < 2 or d.shape[1] != len(head):
        raise BenchError(f"{os.path.basename(path)}: no waveform data")
    return {h: d[:, i] for i, h in enumerate(head)}
