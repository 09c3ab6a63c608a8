#!/usr/bin/env python3
"""The VCE deck of the divider chain's HBTs, written from the cells into a run folder and run
there (never kept in the repository, since it follows every HBT of div1, polsw, div2 and c2c).

    python3 benches/cml_vce.py [--corner typ|slow|fast] [--dir DIR]
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# block instances of the deck: name, cell, ports in the deck, parameters
CHAIN = [
    ("x1", "div1", "tp tn rst d2p d2n vbt vbr vcc 0", ""),
    ("x2", "polsw", "d2p d2n pol rst d2sp d2sn vbt vbr vdd vcc 0", ""),
    ("x3", "div2", "d2sp d2sn rst d4p d4n vbt vbr vcc 0", "k=15"),
    ("x4", "div2", "d4p d4n rst d8p d8n vbt vbr vcc 0", "k=10"),
    ("x5", "div2", "d8p d8n rst d16p d16n vbt vbr vcc 0", "k=7"),
    ("x6", "c2c", "d16p d16n d16 vbt vdd vcc 0", ""),
]
BLOCKS = ["div1", "polsw", "div2", "c2c"]

HEAD = """cml_vce: VCE and forward VBC of every HBT of div1, polsw, div2 x3 and c2c
* Written by benches/cml_vce.py from the cells at run time.
.include header.spice
.include cells.spice
.options method=trap

* SUPPLIES AND BIAS
Vcc vcc 0 dc {vcc} pwl(0 0 10n {vcc})
Vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Iref 0 vbtr dc 100u pwl(0 0 10n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Ebr vbr 0 vbtr 0 1                               ; the preset level shifts' line

* TANK
* 0.7 V a side, the largest swing, through 50 ohm a side
Vtcm tcm 0 dc 1.9 pwl(0 0 10n 1.9)
Vtp tps tcm dc 0 sin(0 0.7 19.2g)
Vtn tns tcm dc 0 sin(0 -0.7 19.2g)
Rtp tps tp 50
Rtn tns tn 50

* RST AND POL DRIVERS
* Released at 11 ns, pol toggled at 13 and 15 ns, preset again from 17 ns
Vrr rstr 0 dc 0 pwl(0 1 11n 1 11.03n 0 17n 0 17.03n 1)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vpr polr 0 dc 0 pwl(0 0 13n 0 13.03n 1 15n 1 15.03n 0)
Bpi poli 0 V=(1-v(polr))*v(vdd)
XMp1 pol poli vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMp2 pol poli 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* CHAIN
"""

TAIL = """
* LOAD
X7 d16 rst d32 vdd 0 tspc2

* HINTS
* The latches are bistable at DC, so the operating point (preset off, pol = 0) is steered.
.nodeset v(vbtr)=0.99 v(vbt)=0.99
.nodeset v(x2.q0p)=2.2 v(x2.q0n)=2.5 v(x2.q1p)=2.2 v(x2.q1n)=2.5 v(x2.qrp)=2.2 v(x2.qrn)=2.5 v(x2.qlp)=2.2 v(x2.qln)=2.5
.nodeset v(x1.mp)=2.5 v(x1.mn)=2.2 v(x1.sp)=2.5 v(x1.sn)=2.2
.nodeset v(x3.mp)=2.5 v(x3.mn)=2.2 v(d4p)=2.5 v(d4n)=2.2
.nodeset v(x4.mp)=2.5 v(x4.mn)=2.2 v(d8p)=2.5 v(d8n)=2.2
.nodeset v(x5.mp)=2.5 v(x5.mn)=2.2 v(d16p)=2.5 v(d16n)=2.2
"""


def hbts(cell):
    """The npn13G2 instances of a cell: (name, collector, base, emitter) with cell-local nodes."""
    text = open(os.path.join(ROOT, "cells", cell + ".sp")).read()
    body = text[text.index(".subckt " + cell):]
    body = body[:body.index(".ends")]
    ports = body.splitlines()[0].split()[2:]
    ports = [p for p in ports if "=" not in p]
    out = []
    for ln in body.splitlines():
        f = ln.split(";")[0].split()
        if len(f) >= 6 and f[0].upper().startswith("X") and f[5] == "npn13G2":
            out.append((f[0].lower(), f[1], f[2], f[3]))
    return ports, out


def node(inst, ports, nets, n):
    if n in ports:
        net = nets[ports.index(n)]
        return "0" if net == "0" else net
    return f"{inst}.{n}"


def vexpr(a, b):
    va = "0" if a == "0" else f"v({a})"
    vb = "0" if b == "0" else f"v({b})"
    return f"{va}-{vb}"


def deck():
    lines = [HEAD]
    for inst, cell, nets, par in CHAIN:
        lines.append(f"{inst.upper()} {nets} {cell} {par}".rstrip())
    lines.append(TAIL)
    lines.append(".control\nset num_threads=1\n")
    devs = []
    for inst, cell, nets, _ in CHAIN:
        ports, ds = hbts(cell)
        n = nets.split()
        for name, c, b, e in ds:
            devs.append((cell, f"{inst}.{name}", node(inst, ports, n, c), node(inst, ports, n, b),
                         node(inst, ports, n, e)))

    # TRANSIENT
    lines.append("* TRANSIENT: from zero (every source starts at 0 V), supplies ramped over 10 ns in preset, then running")
    lines.append("tran 1.042p 18.5n 0 1.042p")
    lines.append("let tend = time[length(time)-1]*1e9")
    lines.append("echo \"t_end_ns = $&tend\"")
    # Power-up (0-10 ns) apart from the rest (preset, release, pol's swaps, preset again)
    for w in ("", "pu_"):
        for blk in BLOCKS + ["all"]:
            lines.append(f"let {w}tr_{blk} = -9\nlet {w}trb_{blk} = -9")
    lines.append("set trdev = none\nset trbdev = none")
    for cell, dev, c, b, e in devs:
        for w, win in (("", "from=10.5n to=18.5n"), ("pu_", "from=0 to=10n")):
            lines.append(f"let d = {vexpr(c, e)}")
            lines.append(f"meas tran m max d {win}")
            lines.append(f"if m > {w}tr_{cell}\n  let {w}tr_{cell} = m\nend")
            if w:
                lines.append(f"if m > pu_tr_all\n  let pu_tr_all = m\nend")
            else:
                lines.append(f"if m > tr_all\n  let tr_all = m\n  set trdev = {dev}\nend")
            lines.append(f"let d = {vexpr(b, c)}")
            lines.append(f"meas tran m max d {win}")
            lines.append(f"if m > {w}trb_{cell}\n  let {w}trb_{cell} = m\nend")
            if w:
                lines.append(f"if m > pu_trb_all\n  let pu_trb_all = m\nend")
            else:
                lines.append(f"if m > trb_all\n  let trb_all = m\n  set trbdev = {dev}\nend")

    for blk in BLOCKS + ["all"]:
        for w in ("", "pu_"):
            lines.append(f"set s_{w}tr_{blk} = \"$&{w}tr_{blk}\"")
            lines.append(f"set s_{w}trb_{blk} = \"$&{w}trb_{blk}\"")

    # DC
    lines.append("\n* DC: the operating point, preset off")
    lines.append("op")
    for blk in BLOCKS + ["all"]:
        lines.append(f"let dc_{blk} = -9")
    lines.append("let dcb_all = -9")
    lines.append("set dcdev = none\nset dcbdev = none")
    for cell, dev, c, b, e in devs:
        lines.append(f"let t = {vexpr(c, e)}")
        lines.append(f"if t > dc_{cell}\n  let dc_{cell} = t\nend")
        lines.append(f"if t > dc_all\n  let dc_all = t\n  set dcdev = {dev}\nend")
        lines.append(f"let t = {vexpr(b, c)}")
        lines.append(f"if t > dcb_all\n  let dcb_all = t\n  set dcbdev = {dev}\nend")
    for blk in BLOCKS + ["all"]:
        lines.append(f"set s_dc_{blk} = \"$&dc_{blk}\"")
    lines.append("set s_dcb_all = \"$&dcb_all\"")

    # FIGURES
    lines.append("\n* FIGURES")
    for blk in BLOCKS:
        lines.append(f"echo \"vce_dc_max_{blk}_v = $s_dc_{blk}\"")
        lines.append(f"echo \"vce_max_{blk}_v = $s_tr_{blk}\"")
        lines.append(f"echo \"vbc_max_{blk}_v = $s_trb_{blk}\"")
    lines.append("echo \"vce_dc_max_v = $s_dc_all\"")
    lines.append("echo \"vbc_dc_max_v = $s_dcb_all\"")
    lines.append("echo \"vce_max_v = $s_tr_all\"")
    lines.append("echo \"vbc_max_v = $s_trb_all\"")
    lines.append("echo \"vce_max_powerup_v = $s_pu_tr_all\"")
    lines.append("echo \"vbc_max_powerup_v = $s_pu_trb_all\"")
    lines.append("echo \"largest DC VCE: $dcdev; largest DC VBC: $dcbdev; "
                 "largest VCE: $trdev; largest VBC: $trbdev\"")
    lines.append("quit\n.endc\n.end")
    return "\n".join(lines) + "\n"


def main(argv):
    corner, rundir = "fast", None
    it = iter(argv)
    for a in it:
        if a == "--corner":
            corner = next(it, None)
        elif a == "--dir":
            rundir = next(it, None)
        else:
            print(__doc__, file=sys.stderr)
            return 2
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import spice
    try:
        r = spice.Run(corner, rundir or os.path.join(ROOT, "runs", f"cml_vce_{corner}"))
        figs = r.ngspice("cml_vce", deck())
    except spice.BenchError as e:
        print(f"bench error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
