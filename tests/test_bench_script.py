"""The bench script fails loudly: a failing deck, a failed measure, an unknown corner and a missing
kit each give a clear message and a non-zero exit, and overwrite nothing."""
import os
import subprocess
import sys
import time
import types

import numpy as np
import pytest

import loop as loop_bench
import measure
import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = [sys.executable, os.path.join(ROOT, "benches", "run.py")]
CASES = os.path.join(ROOT, "tests", "cases")


def bench(args, tmp_path, env=None):
    e = dict(os.environ)
    for k in list(e):
        if k.startswith("SIGNOFF_"):
            del e[k]
    e.update(env or {})
    return subprocess.run(RUN + args, cwd=ROOT, env=e, capture_output=True, text=True, timeout=300)


def test_good_deck_prints_its_figure(tmp_path):
    p = bench(["deck", os.path.join(CASES, "good_deck.sp"), "--corner", "typ", "--dir",
               str(tmp_path / "good")], tmp_path)
    assert p.returncode == 0, p.stderr
    val = float(p.stdout.split("td_ps =")[1].split()[0])
    assert 0 < val < 1000


def test_failing_deck_exits_nonzero(tmp_path):
    p = bench(["deck", os.path.join(CASES, "broken_deck.sp"), "--corner", "typ", "--dir",
               str(tmp_path / "broken")], tmp_path)
    assert p.returncode != 0
    assert "ngspice failed" in p.stderr
    assert "=" not in p.stdout


def test_failed_measure_exits_nonzero(tmp_path):
    p = bench(["deck", os.path.join(CASES, "failed_measure.sp"), "--corner", "typ", "--dir",
               str(tmp_path / "meas")], tmp_path)
    assert p.returncode != 0
    assert "failed" in p.stderr and "t_cross" in p.stderr
    assert "t_cross_ns" not in p.stdout


def sentinel_dir(tmp_path):
    d = tmp_path / "keep"
    d.mkdir()
    (d / "header.spice").write_text("kept\n")
    (d / "cells.spice").write_text("kept\n")
    return d


def untouched(d):
    return (d / "header.spice").read_text() == "kept\n" and (d / "cells.spice").read_text() == "kept\n" \
        and sorted(os.listdir(d)) == ["cells.spice", "header.spice"]


@pytest.mark.parametrize("name", ["nocorner", "slow_hot"])
def test_unknown_corner_is_refused(tmp_path, name):
    d = sentinel_dir(tmp_path)
    p = bench(["deck", os.path.join(CASES, "good_deck.sp"), "--corner", name, "--dir", str(d)],
              tmp_path)
    assert p.returncode != 0
    assert f"unknown corner '{name}'" in p.stderr
    assert untouched(d)


def test_crossing_header_takes_its_own_devices_and_supplies():
    text = spice.header_text("fast_hot")
    assert "cornerMOSlv.lib mos_ff" in text and "cornerRES.lib res_bcs" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and ".param vcc=2.375" in text
    text = spice.header_text("slow_bcs")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerHBT.lib hbt_bcs" in text
    assert "cornerCAP.lib cap_bcs" in text and ".temp 125" in text
    assert ".temp -40" in spice.header_text("slow_cold")


def test_crossings_stay_out_of_the_signoff_corners():
    assert list(spice.CORNERS) == ["typ", "slow", "fast"]
    assert not set(spice.CROSSINGS) & set(spice.CORNERS)


def test_unknown_corner_is_refused_by_the_loop_bench(tmp_path):
    d = sentinel_dir(tmp_path)
    p = bench(["loop", "--corner", "nocorner", "--dir", str(d)], tmp_path)
    assert p.returncode != 0 and "unknown corner" in p.stderr
    assert untouched(d)


def test_missing_pdk_root_is_refused(tmp_path):
    d = sentinel_dir(tmp_path)
    e = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run(RUN + ["deck", os.path.join(CASES, "good_deck.sp"), "--dir", str(d)],
                       cwd=ROOT, env=e, capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert "PDK_ROOT is not set" in p.stderr
    assert untouched(d)


def test_kit_missing_under_pdk_root_is_refused(tmp_path):
    d = sentinel_dir(tmp_path)
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    p = bench(["vco", "--dir", str(d)], tmp_path, env={"PDK_ROOT": str(nokit)})
    assert p.returncode != 0
    assert "no ihp-sg13g2 ngspice models" in p.stderr
    assert untouched(d)


# LOOP DECK FROM THE NETLISTS


TOP = """
.subckt leaf a b c vss
R1 a b 1k
.ends leaf
.subckt lpf vctrl preset vmid vdd vss
XR vctrl rc vss rppd w=2u l=15.2u
XC rc vss cap_cmim w=75u l=66.6u m=6
.ends lpf
.subckt rbuf ref_in pd vr vdd vss
XCc ref_in x cap_cmim w=14u l=14u
XCd vdd d vdd vdd sg13_lv_pmos w=20u l=10u
XN1 vr x vss vss sg13_lv_nmos w=1u l=0.13u
.ends rbuf
.subckt vco vctrl b0 b1 pd vbt tp tn ct vdd vcc vss
XQ1 tp bp e vss npn13G2
XCX tn bp cap_cmim w=10u l=10u
XCG gb vss cap_cmim w=20u l=20u
Cw_vbt vbt vss 42f
.ends vco
.subckt coil tp tn ct vss
L1 tp a 100p
R1 a ct 1
L2 ct tn 100p
.ends coil
.subckt gm va vb c0 c1 c2 hold vctrl vbm vdd vcc vss
R1 va vctrl 1k
.ends gm
.subckt dspd vr p1 p1b p2a p2b va vb vdd vss
XC3 va vss cap_cmim w=2u l=2u
XS1 vr p1 c1 vss sg13_lv_nmos w=1u l=0.13u
XIa nota p2a vdd vdd sg13_lv_pmos w=1u l=0.13u
XIb notb p2b vdd vdd sg13_lv_pmos w=1u l=0.13u
XS3 c1 nota va vdd sg13_lv_pmos w=2u l=0.13u
XS4 c2 notb vb vdd sg13_lv_pmos w=2u l=0.13u
.ends dspd
.subckt thelva vss g2 ref_in tp tn vctrl b1 b0 g0 g1 newpin rst rel hold pdc pdr vdd vcc
Xr ref_in pdr vr vdd vss rbuf
Xl vctrl preset vmid vdd vss lpf
Xv vctrl b0 b1 pdc vbt tp tn ctap vdd vcc vss vco
Xc tp tn ctap vss coil
Xg va vb g0 g1 g2 hold vctrl vbm vdd vcc vss gm
Xd vr p1 p1b p2a p2b va vb vdd vss dspd
.ends thelva
"""


def test_loop_instance_line_follows_the_port_list():
    loop = loop_bench.Loop(None, spice.subckts(TOP))
    assert loop.xdut() == ("Xdut 0 g2 ref_in tp tn vctrl b1 b0 g0 g1 newpin rst rel hold pdc pdr "
                           "vdd vcc thelva")
    rows, open_ports = loop.sources(band=2, gcode=5, t_rel=13e-9, t_hold=20e-9)
    lines = {r.split()[0]: r for r in rows}
    assert lines["Vb0"].endswith(" 0") and "{vdd}" in lines["Vb1"]
    assert "{vdd}" in lines["Vg0"] and lines["Vg1"].endswith(" 0") and "{vdd}" in lines["Vg2"]
    assert "1.3e-08 {vdd} 1.301e-08 0" in lines["Vrst"]
    assert lines["Vhold"].endswith("pwl(0 {vdd} 2e-08 {vdd} 2.001e-08 0)")
    assert open_ports == ["tp", "tn", "vctrl", "newpin"]


def rbuf_cycle():
    f = loop_bench.F_REF
    t = np.linspace(40 / f, 41 / f, 2001)
    ref = 0.4 * np.sin(2 * np.pi * f * t)
    return {"t": t, "waves": {"ref_in": ref, "x": 0.55 + ref,
                              "d": 0.5 + 0.01 * np.cos(2 * np.pi * f * t),
                              "vr": np.where(ref > 0, 0.0, 1.14)}}


def test_loop_start_state_names_follow_the_cells():
    loop = loop_bench.Loop(types.SimpleNamespace(vdd=1.14), spice.subckts(TOP))
    ic = loop.start_ic(0.61, rbuf_cycle(), 90.0)
    assert ic["vctrl"] == 0.61 and ic["xdut.xl.rc"] == 0.61 and ic["xdut.xl.xc.1"] == 0.61
    # a reference at +0.4 V at t = 0 finds rbuf where its settling run's reference peaked
    assert ic["ref_in"] == pytest.approx(0.4, abs=1e-3) and ic["xdut.xr.xcc.1"] == ic["ref_in"]
    assert ic["xdut.xr.x"] == pytest.approx(0.95, abs=1e-3)
    assert ic["xdut.xr.d"] == pytest.approx(0.5, abs=1e-3) and ic["xdut.vr"] == pytest.approx(0.0)
    ic = loop.start_ic(0.61, rbuf_cycle(), -90.0)
    assert ic["ref_in"] == pytest.approx(-0.4, abs=1e-3) and ic["xdut.vr"] == pytest.approx(1.14)
    assert ic["xdut.xr.d"] == pytest.approx(0.5, abs=1e-3)
    ic = loop.start_ic(0.61, rbuf_cycle(), 0.0)
    # rising through zero: d sits at its cycle's top (a cosine)
    assert ic["ref_in"] == pytest.approx(0.0, abs=1e-3)
    assert ic["xdut.xr.d"] == pytest.approx(0.51, abs=1e-4)
    ic = loop.start_ic(0.61, {}, 0.0, loop_bench.slaves_at({"va": (0.6, 5e9), "vb": (0.62, -5e9)},
                                                           25e-12))
    assert ic["xdut.va"] == pytest.approx(0.725) and ic["xdut.vb"] == pytest.approx(0.495)
    assert ic["xdut.xd.xc3.1"] == pytest.approx(0.725)
    # each master starts at its own slave's level, so a slave switch that is on for the first
    # few ps moves nothing
    assert ic["xdut.xd.c1"] == pytest.approx(0.725) and ic["xdut.xd.c2"] == pytest.approx(0.495)
    assert "xdut.xd.nota" not in ic
    ic = loop.start_ic(0.61, {}, 0.0, None, vcap=0.58)
    assert ic["vctrl"] == 0.61 and ic["xdut.xl.rc"] == 0.58 and ic["xdut.xl.xc.1"] == 0.58


def test_loop_refuses_a_netlist_out_of_step_with_its_cells():
    text = TOP.replace("Xg va vb g0 g1 g2 hold", "Xg va vb g0 g1 hold")
    with pytest.raises(spice.BenchError, match="xg has 10 nodes, gm has 11 ports"):
        loop_bench.Loop(None, spice.subckts(text))


def test_behavioural_blocks_keep_the_cells_ports():
    cells = spice.subckts(spice.cells_text())
    for name in spice.CELLS:
        path = os.path.join(ROOT, "behav", name + ".sp")
        behav = spice.subckts(open(path).read())
        assert behav[name][0] == cells[name][0], f"behav/{name}.sp ports differ from cells/{name}.sp"


def test_bring_up_options_are_refused_under_signoff(tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* typ\n")
    net = tmp_path / "net.spice"
    net.write_text("\n")
    p = bench(["loop", "--behav", "all"], tmp_path,
                  env={"SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(net),
                       "SIGNOFF_DIR": str(tmp_path / "so")})
    assert p.returncode != 0 and "never under signoff" in p.stderr



CML_LOADS = """
.subckt obuf tp tn outp outn vbt vcc vss
R1 outp vcc 1k
.ends obuf
.subckt div1 tp tn rst d2p d2n vbt vcc vss
R1 d2p vcc 1k
.ends div1
"""

FITTED_CELLS = """
.subckt vco vctrl b0 pd vbt tp tn ct vdd vcc vss
XQ1 tp tn e vss npn13G2
.ends vco
.subckt coil tp tn ct vss
L1 tp ct 100p
.ends coil
""" + CML_LOADS + """
.subckt polsw d2p d2n pol rst d2sp d2sn vbt vdd vcc vss
R1 d2sp vcc 1k
.ends polsw
.subckt div2 inp inn rst outp outn vbt vcc vss k=15
R1 outp vcc 1k
.ends div2
.subckt c2c inp inn d16 vbt vdd vcc vss
R1 d16 vdd 1k
.ends c2c
.subckt tspc2 d16 rst d32 vdd vss
R1 d32 vdd 1k
.ends tspc2
.subckt nov d32 rel p1 p1b vdd vss
R1 p1 vdd 1k
.ends nov
"""


def test_fitted_cells_replace_the_oscillator_and_dividers_only():
    subs = spice.subckts(FITTED_CELLS)
    text = loop_bench.fitted_cells(FITTED_CELLS, subs, 19.2e9, 7e8, -1e8, 0.55, 20e-12)
    fit = spice.subckts(text)
    assert sorted(fit) == sorted(subs)
    for cell in loop_bench.FITTED:
        assert fit[cell][0] == subs[cell][0]
        assert not any("npn13g2" in ln for ln in fit[cell][1])
    assert fit["nov"] == subs["nov"] and fit["tspc2"] == subs["tspc2"]
    assert ".subckt div2 inp inn rst outp outn vbt vcc vss k=15" in text
    assert "I = (1.92e+10 + 700000000*(v(vctrl,vss)-0.55) + -100000000*(v(vctrl,vss)-0.55)^2) / 32" \
        in text


def test_fitted_cells_refuse_a_cell_without_its_ports():
    text = FITTED_CELLS.replace(".subckt c2c inp inn d16 vbt vdd vcc vss",
                                ".subckt c2c inp inn d16 vbt vcc vss")
    with pytest.raises(spice.BenchError, match="c2c needs port"):
        loop_bench.fitted_cells(text, spice.subckts(text), 19.2e9, 7e8, 0, 0.55, 20e-12)


# LOCK POINT AND REFERENCE PLACEMENT

def tuning(offset_ghz):
    """A bank rising 100 MHz a band with a bent 400 MHz/V varactor curve about vmid."""
    def vco_freq(run, subs, band, vctrl, **kw):
        x = vctrl - 0.6
        return {"f_ghz": 17.73 + offset_ghz + 0.1 * band + 0.4 * x - 0.3 * x * x}
    return vco_freq


@pytest.fixture
def fake_vco(monkeypatch):
    monkeypatch.setattr(loop_bench, "pool", lambda jobs, fn: [fn(j) for j in jobs])
    return lambda offset: monkeypatch.setattr(loop_bench, "vco_freq", tuning(offset))


def test_lock_point_is_the_nearest_band_and_its_vctrl(fake_vco):
    fake_vco(0.0)
    band, vlock, (f0, k1, k2) = loop_bench.find_lock(None, None)
    # band 15 reads 19.23 GHz at vmid, band 14 19.13: 15 is nearer
    assert band == 15
    x = vlock - 0.6
    assert abs(0.4 * x - 0.3 * x * x + 0.03) < 0.4e-6 * 19.2
    assert abs(vlock - 0.5288) < 1e-4
    assert abs(k1 - (0.4 - 0.6 * x) * 1e9) < 1e6
    assert abs(k2 + 0.3e9) < 1e6
    assert abs(f0 - 19.2e9) < 20e-6 * 19.2e9


def test_lock_point_takes_the_band_above_when_it_is_nearer(fake_vco):
    fake_vco(-0.06)
    band, vlock, _ = loop_bench.find_lock(None, None)
    # band 15 reads 19.17 GHz at vmid, band 14 19.07: 15 sits above the band search's pick, 14
    assert band == 15 and vlock > 0.6


def test_lock_point_refuses_a_curve_that_cannot_reach(fake_vco):
    fake_vco(5.0)
    with pytest.raises(spice.BenchError, match="outside|does not reach"):
        loop_bench.find_lock(None, None)


def test_reference_is_placed_on_the_comparison_given():
    zero = {"r": 150e-12, "f": 160e-12}
    first = measure.Comparison(20e-9, "f", 100e-12, 20e-9 - 100e-12)
    phase = loop_bench.reference_phase(first, zero, 25e-12)
    # the sampling instant must sit 160 + 25 ps after the edge, so the edge moves 85 ps earlier
    assert abs(phase - 360 * 300e6 * 85e-12) < 1e-9
    other = measure.Comparison(20e-9, "r", 100e-12, 20e-9 - 100e-12)
    assert abs(loop_bench.reference_phase(other, zero, 25e-12) - 360 * 300e6 * 75e-12) < 1e-9
    # a pre-run whose V_R edge sat 40 ps early of its settled cycle: the settled edge counts
    settled = {"f": (first.edge + 40e-12) % loop_bench.T_REF, "r": 0.0}
    phase = loop_bench.reference_phase(first, zero, 25e-12, settled)
    # the edge sits 40 ps later, so the reference moves 40 ps further: 125 ps
    assert abs(phase - 360 * 300e6 * 125e-12) < 1e-9
    # the edge taken from the other parity would read half a period away
    swapped = {"r": settled["f"], "f": (settled["f"] + loop_bench.T_REF / 2) % loop_bench.T_REF}
    assert abs(loop_bench.reference_phase(first, zero, 25e-12, swapped) - phase) > 100


def train(intervals_ps, parity="r"):
    t, out = 15e-9, []
    for k, dt in enumerate([0.0] + list(intervals_ps)):
        t += dt * 1e-12
        p = parity if k % 2 == 0 else ("f" if parity == "r" else "r")
        out.append(measure.Comparison(t, p, 100e-12, t - 100e-12))
    return out


def test_steady_train_starts_after_an_early_first_comparison():
    comps = train([1727.0, 1667.0, 1665.5, 1667.5, 1665.4])
    assert loop_bench.steady_comparison(comps, "pre") == comps[loop_bench.STEADY]


def test_unsteady_train_is_refused():
    with pytest.raises(spice.BenchError, match="not steady"):
        loop_bench.steady_comparison(train([1667.0, 1700.0, 1667.0, 1640.0, 1667.0]), "pre")
    with pytest.raises(spice.BenchError, match="comparisons after the release"):
        loop_bench.steady_comparison(train([1667.0, 1667.0]), "pre")


def test_lock_after_ramp_adds_the_power_up_offset_to_the_fit():
    # fit: 19.2 GHz at 0.55 V, 400 MHz/V, no curvature; powered up the VCO runs 8 MHz high at
    # 0.55 V and 6 MHz high at 0.49 V, so the offset is 8 + (v - 0.55) * 33.3 MHz/V
    fit = (19.2e9, 400e6, 0.0)
    pts = [(0.55, 19.208e9), (0.49, 19.2e9 + 400e6 * -0.06 + 6e6)]
    v = loop_bench.lock_after_ramp(fit, 0.55, pts)
    x = -8e6 / (400e6 + 2e6 / 0.06)
    assert abs(v - (0.55 + x)) < 1e-5
    # a VCO that runs low after power-up needs vctrl above the lock point
    pts_low = [(0.55, 19.192e9), (0.49, 19.2e9 + 400e6 * -0.06 - 8e6)]
    assert loop_bench.lock_after_ramp(fit, 0.55, pts_low) > 0.55
    # the curvature of the fit is kept: with -600 MHz/V2 the root moves
    curved = loop_bench.lock_after_ramp((19.2e9, 400e6, -600e6), 0.55,
                                        [(0.55, 19.208e9), (0.49, 19.2e9 + 400e6 * -0.06
                                                            - 600e6 * 0.0036 + 8e6)])
    x = min((r.real for r in np.roots([-600e6, 400e6, 8e6])), key=abs)
    assert abs(curved - (0.55 + x)) < 1e-5
    with pytest.raises(spice.BenchError, match="no vctrl within"):
        loop_bench.lock_after_ramp(fit, 0.55, [(0.55, 19.4e9), (0.49, 19.376e9)])


def test_window_freq_counts_cycles_inside_the_window_only():
    t = np.arange(0, 30e-9, 0.5e-12)
    f = 19.2e9
    vd = np.sin(2 * np.pi * f * t) + np.where(t < 10e-9, np.sin(2 * np.pi * 3 * f * t), 0)
    got = loop_bench.window_freq(t, vd, 16e-9, 23e-9)
    assert abs(got / f - 1) < 20e-6
    assert abs(loop_bench.window_freq(t, np.sin(2 * np.pi * f / 2 * t), 16e-9, 23e-9) / f
               - 0.5) < 1e-4
    with pytest.raises(spice.BenchError, match="VCO cycles"):
        loop_bench.window_freq(t, vd, 16e-9, 16.05e-9)


LOADS = CML_LOADS + """
.subckt bias pd vbt vbm vmid vdd vcc vss
R1 vbt vss 1k
.ends bias
"""


def test_ramp_deck_powers_up_as_the_loop_deck():
    subs = spice.subckts(TOP + LOADS)
    text, t_stop = loop_bench.ramp_deck(subs, 1, 0.55, {"gb": 0.85}, "ramp_x")
    assert loop_bench.held_at({"gb": (0.85, 0.0), "sp": (0.56, 1.0), "q": (0.3, -0.5)}, 0.56,
                              0.50) == pytest.approx({"gb": 0.85, "sp": 0.50, "q": 0.33})
    assert f"pwl(0 0 {loop_bench.T_RAMP:.6g} {{vcc}})" in text
    assert f"{loop_bench.T_SEED:.10g}" in text.split("Iseed")[1].splitlines()[0]
    rst = [ln for ln in text.splitlines() if ln.startswith("Vrst")][0]
    assert f"{loop_bench.T_REL:.10g}" in rst
    assert "v(xvco.gb)=0.85" in text and " uic" in text and "wrdata ramp_x.dat" in text
    assert t_stop > loop_bench.ramp_window()[1]


def test_loop_deck_keeps_its_name_and_starts_the_vco_bias_nodes():
    loop = loop_bench.Loop(types.SimpleNamespace(vdd=1.2, vcc=2.5), spice.subckts(TOP))
    loop.vco_ic, loop.vlock = {"gb": (0.85, 0.0), "sp": (0.56, 1.0)}, 0.56
    text, _ = loop.deck("pre", band=1, gcode=0, phase_deg=0.0, t_rel=13e-9, t_hold=1.0,
                        t_stop=20e-9, ic={"vctrl": 0.52})
    assert "wrdata pre.dat " in text
    ic = [ln for ln in text.splitlines() if ln.startswith(".ic ")][0]
    assert "v(xdut.xv.gb)=0.85" in ic and "v(xdut.xv.xcg.1)=0.85" in ic
    # a node that follows vctrl starts at the deck's own vctrl, not the lock point's
    assert "v(xdut.xv.sp)=0.52 " in ic + " "
    assert ".save " in text and "v(xdut.d32)" in text.split(".save ")[1].splitlines()[0]
    # the fitted decks have no VCO of their own, so its nodes are left out there
    text, _ = loop.deck("pre_zero", band=1, gcode=0, phase_deg=0.0, t_rel=13e-9, t_hold=1.0,
                        t_stop=20e-9, ic={"vctrl": 0.55}, cells="cells_zero.spice")
    assert "wrdata pre_zero.dat " in text and "xdut.xv.gb" not in text


def test_ramp_lock_runs_a_third_point_where_the_two_point_level_lies_outside(monkeypatch):
    vlock, fit = 0.53, (19.2e9, 700e6, 0.0)
    powered = lambda v: 19.2e9 * 1.002 + 230e6 * (v - vlock) - 900e6 * (v - vlock) ** 2
    asked = []

    def freq(run, subs, band, v, vl, held):
        asked.append(v)
        return powered(v)
    monkeypatch.setattr(loop_bench, "ramp_freq", freq)
    monkeypatch.setattr(loop_bench, "pool", lambda jobs, fn: [fn(j) for j in jobs])
    vrun, f_lock = loop_bench.ramp_lock(None, None, 6, vlock, fit, {})
    assert len(asked) == 3 and f_lock == powered(vlock)
    # within 100 ppm of 19.2 GHz on the powered-up curve, and below the lock point
    assert vrun < vlock - loop_bench.RAMP_SPAN
    assert abs(powered(vrun) / 19.2e9 - 1) < 100e-6
    # a level between the two runs needs no third
    asked.clear()
    monkeypatch.setattr(loop_bench, "ramp_freq",
                        lambda run, subs, band, v, vl, held: asked.append(v) or
                        19.2e9 + 300e6 * (v - vlock + 0.03))
    loop_bench.ramp_lock(None, None, 6, vlock, fit, {})
    assert len(asked) == 2


def test_start_holds_hold_each_node_for_the_start_only():
    rows = loop_bench.start_holds({"xdut.xr.d": 0.46}, {"xdut.xr.x": [(0.0, 0.64), (250e-12, 0.6)]})
    control = [r for r in rows if r.startswith("Vstarth")][0]
    assert f"{loop_bench.T_START_HOLD:.6g} 1 " in control and control.rstrip(")").endswith(" 0")
    assert "Vsth0 sth0 0 0.46" in rows and "Ssth0 xdut.xr.d sth0 starth 0 startsw" in rows
    assert "Vstt0 stt0 0 pwl(0 0.64 2.5e-10 0.6)" in rows
    assert any("ron=1 " in r for r in rows)


def settled_cycle(delay=100e-12):
    """A settled rbuf cycle whose V_R follows the sine reference's zero crossings `delay` late."""
    t = np.linspace(0, loop_bench.T_REF, 2001)
    ref = 0.4 * np.sin(2 * np.pi * loop_bench.F_REF * (t - delay))
    vr = np.where(ref > 0, 1.2, 0.0)
    return {"t": t, "waves": {"x": 0.6 + ref, "ref_in": ref + 0.0, "vr": vr}}


def test_rbuf_tracks_follow_the_cycle_from_the_deck_phase():
    cycle = settled_cycle()
    tracks = loop_bench.rbuf_tracks(cycle, 90.0)
    assert set(tracks) == {"x"}
    # a quarter period on, the deck's t = 0 sits at the sine's peak less the V_R delay
    t0, x0 = tracks["x"][0]
    assert t0 == 0.0
    assert x0 == pytest.approx(
        0.6 + 0.4 * np.sin(np.pi / 2 - 2 * np.pi * loop_bench.F_REF * 100e-12), abs=2e-3)
    assert tracks["x"][-1][0] == pytest.approx(loop_bench.T_START_HOLD + 50e-12)
    # the track moves with the sine, not held at its start
    assert tracks["x"][-1][1] < x0


def test_settled_edges_and_their_shift():
    cycle = settled_cycle()
    edges = loop_bench.settled_edges(cycle, 0.0, 1.2)
    assert edges["r"] == pytest.approx(100e-12, abs=3e-12)
    assert edges["f"] == pytest.approx(100e-12 + loop_bench.T_REF / 2, abs=3e-12)
    # a reference 36 degrees on brings every edge a tenth of a period earlier
    late = loop_bench.settled_edges(cycle, 36.0, 1.2)
    assert late["r"] == pytest.approx((100e-12 - loop_bench.T_REF / 10) % loop_bench.T_REF,
                                      abs=3e-12)
    c = measure.Comparison(5e-9, "f", 0.0, 2 * loop_bench.T_REF + edges["f"] + 0.8e-12)
    assert loop_bench.edge_shift(c, edges) == pytest.approx(0.8e-12, abs=1e-15)
    c = measure.Comparison(5e-9, "r", 0.0, 3 * loop_bench.T_REF + edges["r"] - 1.5e-12)
    assert loop_bench.edge_shift(c, edges) == pytest.approx(-1.5e-12, abs=1e-15)
    # the parity picks its own edge: taken as the other one it reads half a period off
    c = measure.Comparison(5e-9, "r", 0.0, edges["f"])
    assert abs(loop_bench.edge_shift(c, edges)) == pytest.approx(loop_bench.T_REF / 2, abs=3e-12)


WATCHED = """watched deck
V1 a 0 sin(0 1 1e9)
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
stop when time > 5n
tran 10p 2u 0 10p
wrdata w_start.dat v(b)
shell touch w_start.ok
delete all
resume
let t_end = time[length(time)-1]
print t_end
quit
.endc
.end
"""


def test_a_watched_deck_is_stopped_when_its_start_fails(tmp_path):
    run = spice.Run("typ", str(tmp_path))
    seen = []

    def refuse():
        seen.append(spice.read_dat(str(tmp_path / "w_start.dat"))["time"][-1])
        raise spice.BenchError("start refused")
    t0 = time.monotonic()
    with pytest.raises(spice.BenchError, match="start refused"):
        run.ngspice("w", WATCHED, watch=(str(tmp_path / "w_start.ok"), refuse))
    # the 2 us run was stopped soon after its start was written at 5 ns
    assert seen and 5e-9 <= seen[0] < 5.1e-9
    assert time.monotonic() - t0 < 20


def test_a_watched_deck_runs_on_when_its_start_passes(tmp_path):
    run = spice.Run("typ", str(tmp_path))
    short = WATCHED.replace("2u", "20n")
    figs = run.ngspice("w", short, watch=(str(tmp_path / "w_start.ok"), lambda: None))
    assert figs["t_end"] == pytest.approx(20e-9)


def test_closed_loop_counts_its_comparisons_from_the_placed_one(monkeypatch, tmp_path):
    zero = {"r": 0.0, "f": 0.0}
    t1 = 16e-9
    # one early comparison before the placed one, then exactly 2 x 10 from it
    times = [t1 - loop_bench.T_CMP - 5e-12] + [t1 + k * loop_bench.T_CMP for k in range(20)]
    comps = [measure.Comparison(t, "fr"[k % 2], 10e-12, t - 10e-12)
             for k, t in enumerate(times)]
    first = comps[loop_bench.STEADY]
    loop = types.SimpleNamespace(run=types.SimpleNamespace(vdd=1.2, dir=str(tmp_path)),
                                 start_ic=lambda *a, **k: {},
                                 simulate=lambda *a, **k: ({}, {}))
    start = {"zero": zero, "levels": {"va": (0.6, 5e9), "vb": (0.6, -5e9)}, "rbuf": {},
             "band": 1, "gcode": 0}
    monkeypatch.setattr(loop_bench, "loop_comparisons", lambda d, vdd, t: comps)
    out = loop_bench.closed_loop(loop, "ten", start, first, 0.0, 10e-12, 0, 10, 0.55)
    assert len(out["comps"]) == 20 and out["comps"][0] == first
    monkeypatch.setattr(loop_bench, "loop_comparisons", lambda d, vdd, t: comps[:-1])
    with pytest.raises(spice.BenchError, match="19 comparisons from the placed one, not 20"):
        loop_bench.closed_loop(loop, "ten", start, first, 0.0, 10e-12, 0, 10, 0.55)


def test_gm_lag_of_a_single_pole():
    tau, g, f = 0.4e-9, 1e-4, 2e8
    wt = 2 * np.pi * f * tau
    y = g / (1 + 1j * wt)
    assert loop_bench.gm_lag(y.real, y.imag, f) == pytest.approx(tau, rel=1e-9)
    # twice the pole's time constant reads twice, not the same
    y2 = g / (1 + 2j * wt)
    assert loop_bench.gm_lag(y2.real, y2.imag, f) == pytest.approx(2 * tau, rel=1e-9)
    # a lead is no lag, and a turned-over Gm is refused
    assert loop_bench.gm_lag(y.real, -y.imag, f) == 0.0
    with pytest.raises(spice.BenchError, match="turned over"):
        loop_bench.gm_lag(-y.real, y.imag, f)


def test_model_code_trims_around_the_measured_loop():
    from model.loop import Loop, trim, figures
    codes = 64
    table = {"gm": {k: 40e-6 * 1.045 ** k for k in range(codes)}, "r": 2.1e3, "c": 44e-12,
             "c2": 0.03e-12, "gout": {k: 2e-6 for k in range(codes)},
             "cout": {k: 0.6e-12 for k in range(codes)}, "lag": {k: 0.5e-9 for k in range(codes)}}
    start = {"kt": -10e9, "kvco": 420e6}
    code, bw, pm = loop_bench.model_code(start, table, 0.55e-12, 0.28, 0.4e-9)
    base = Loop(kt=10e9, gm=0.0, kvco=420e6, r=2.1e3, c=44e-12, c2=1.18e-12, retention=0.28,
                delay=0.4e-9)
    expect, bw_expect = trim(base, loop_bench.GmTable(table))
    assert code == expect and bw == pytest.approx(bw_expect, rel=1e-9)
    assert 9e6 < bw < 11e6 and pm > 45
    # twice K_VCO needs a code of half the Gm: about 16 codes of 4.5 % lower
    lower, _, _ = loop_bench.model_code(dict(start, kvco=840e6), table, 0.55e-12, 0.28, 0.4e-9)
    assert 14 <= code - lower <= 18
    # the filter's R read from the run, not a constant: half the R takes a higher code
    higher, _, _ = loop_bench.model_code(start, dict(table, r=1.05e3), 0.55e-12, 0.28, 0.4e-9)
    assert higher > code


def test_rbuf_tracks_from_a_later_time_are_the_cycle_there():
    cycle = settled_cycle()
    t0 = 23.005e-9
    later = loop_bench.rbuf_tracks(cycle, 90.0, t0)["x"]
    assert later[0][0] == pytest.approx(t0) and later[-1][0] == pytest.approx(
        t0 + loop_bench.T_START_HOLD + 50e-12)
    # the sine at the deck's time t0, not at its t = 0
    want = 0.6 + 0.4 * np.sin(np.pi / 2 + 2 * np.pi * loop_bench.F_REF * (t0 - 100e-12))
    assert later[0][1] == pytest.approx(want, abs=2e-3)
    assert abs(later[0][1] - loop_bench.rbuf_tracks(cycle, 90.0)["x"][0][1]) > 0.1


def comparison(t, parity):
    return measure.Comparison(t, parity, 0.0, t)


def test_next_comparison_takes_the_steady_train_one_period_on():
    T = loop_bench.T_REF
    comps = [comparison(19.49e-9, "r"), comparison(21.16e-9, "f"), comparison(22.83e-9, "r")]
    # the next one is the falling parity's, a reference period after 21.16 ns
    t, p = loop_bench.next_comparison(comps, 23.8e-9)
    assert p == "f" and t == pytest.approx(21.16e-9 + T)
    # too close: the one after, of the other parity
    t, p = loop_bench.next_comparison(comps, 24.6e-9)
    assert p == "r" and t == pytest.approx(22.83e-9 + T)
    # the first comparison after the release is not of the steady train
    with pytest.raises(spice.BenchError):
        loop_bench.next_comparison(comps[:2], 23.8e-9)


def test_rehold_rows_and_commands_set_the_same_sources_in_order():
    rows = loop_bench.rehold_rows(23e-9, ["xdut.va", "xdut.xd.m1"], ["xdut.xr.x"])
    control = [r for r in rows if r.startswith("Vreh")][0]
    assert "2.3e-08 0 " in control and control.rstrip(")").endswith(" 0")
    assert "Srhl1 xdut.xd.m1 rhl1 reh 0 startsw" in rows
    assert "Srht0 xdut.xr.x rht0 reh 0 startsw" in rows
    cmds = loop_bench.rehold_commands(24e-9, [0.7, 0.5], [[(24e-9, 0.61), (24.1e-9, 0.62)]])
    assert cmds[0] == ("alter @vreh[pwl] = [ 0 0 2.4e-08 0 2.4001e-08 1 2.42e-08 1 "
                       "2.421e-08 0 ]")
    assert cmds[1:3] == ["alter vrhl0 dc = 0.7", "alter vrhl1 dc = 0.5"]
    assert cmds[3] == "alter @vrht0[pwl] = [ 2.4e-08 0.61 2.41e-08 0.62 ]"


def test_a_paused_loop_deck_takes_its_code_by_alter():
    loop = loop_bench.Loop(types.SimpleNamespace(vdd=1.2, vcc=2.5), spice.subckts(TOP))
    loop.vco_ic, loop.vlock = {"gb": (0.85, 0.0)}, 0.56
    text, _ = loop.deck("loop", band=1, gcode=0, phase_deg=0.0, t_rel=18e-9, t_hold=1.0,
                        t_stop=60e-9, ic={"vctrl": 0.55}, pause_at=16e-9, rehold_at=23e-9)
    control = text.split(".control")[1]
    assert "stop when time > 1.6e-08" in control and "shell touch loop_pause.ok" in control
    assert "quit" not in control and "wrdata" not in control
    # every code pin is a pwl that alter can set, off at the start
    g = [ln for ln in text.splitlines() if ln.startswith("Vg")]
    assert g and all("pwl(" in ln and ln.endswith(" 0)") for ln in g)
    assert any(ln.startswith("Vreh reh 0 pwl(0 0 2.3e-08 0") for ln in text.splitlines())


def test_a_paused_deck_takes_the_benchs_commands(tmp_path):
    run = spice.Run("typ", str(tmp_path / "talk"))
    deck = "\n".join([
        "pipe", "Vs a 0 dc 0.2", "R1 a b 1k", "C1 b 0 1f", ".control", "set wr_singlescale",
        "stop when time > 1e-9", "tran 1e-11 4e-9 0 1e-11", "shell touch t_pause.ok", ".endc",
        ".end", ""])

    def commands():
        return ["delete all", "alter vs dc = 0.9", "stop when time > 2e-9", "resume",
                "let v_end = v(b)[length(time)-1]", "print v_end", "quit"]
    figs = run.ngspice("t", deck, talk=[("t_pause.ok", commands)])
    assert figs["v_end"] == pytest.approx(0.9, abs=1e-3)

    def refuse():
        raise spice.BenchError("refused")
    with pytest.raises(spice.BenchError, match="refused"):
        run.ngspice("t", deck, talk=[("t_pause.ok", refuse)])


def test_rise_time_reads_the_rising_edges_only():
    # d32 rises in 50 ps (0 to 100 %) and falls in 150 ps, so 20-80 % of a rise is 30 ps
    t = np.arange(0, 10e-9, 0.5e-12)
    period, vdd = loop_bench.T_CMP * 2, 1.2
    x = (t % period) / period
    rise, fall = 50e-12 / period, 150e-12 / period
    v = np.where(x < rise, x / rise, np.where(x < 0.5, 1.0,
                 np.where(x < 0.5 + fall, 1 - (x - 0.5) / fall, 0.0))) * vdd
    d = {"time": t, "v(xdut.d32)": v}
    assert loop_bench.rise_time(d, vdd, 0.0) == pytest.approx(30e-12, rel=0.02)
    # from a later time only the edges after it count
    assert loop_bench.rise_time(d, vdd, 5e-9) == pytest.approx(30e-12, rel=0.02)


def test_the_phase_file_gives_a_late_sampling_edge_a_positive_error(tmp_path):
    zero = {"r": 70e-12, "f": 75e-12}
    comps = [measure.Comparison(20e-9, "r", 95e-12, 20e-9 - 95e-12),
             measure.Comparison(21.667e-9, "f", 60e-12, 21.667e-9 - 60e-12)]
    loop = types.SimpleNamespace(run=types.SimpleNamespace(dir=str(tmp_path)))
    loop_bench.write_phase(loop, "loop", comps, zero)
    import plots
    t, err = plots.phase_file(str(tmp_path))
    assert list(t) == pytest.approx([20.0, 21.667])
    assert list(err) == pytest.approx([25.0, -15.0])


# STEP MATCH
def test_step_match_releases_the_model_with_the_run(tmp_path):
    from model.loop import Loop, held_phase_step
    model = Loop(kt=1e10, gm=0.1e-3, kvco=420e6, r=2e3, c=45e-12, c2=1.1e-12, retention=0.27,
                 delay=43e-12)
    zero = {"r": 60e-12, "f": 70e-12}
    t0, t_hold = 24.5e-9, 24.5e-9 + 6 * measure.T_CMP - 0.2e-9
    ideal = held_phase_step(model, 25e-12, 40, t_hold - t0)
    errors = ideal.copy()
    errors[17] += 2e-12
    comps = [measure.Comparison(t0 + k * measure.T_CMP, "fr"[k % 2],
                                e + zero["fr"[k % 2]], 0.0) for k, e in enumerate(errors)]
    run = types.SimpleNamespace(run=types.SimpleNamespace(dir=str(tmp_path)))
    r = {"comps": comps, "t_hold": t_hold}
    pct = loop_bench.step_match(run, "loop", r, {"zero": zero, "model": model}, 25e-12)
    assert pct == pytest.approx(8.0, abs=1e-6)
    rows = np.loadtxt(tmp_path / "loop_model.txt")
    assert rows.shape == (40, 4)
    assert rows[17, 2] - rows[17, 3] == pytest.approx(2.0, abs=1e-3)

    # the model released at the run's start instead reads a large gap
    r_early = {"comps": comps, "t_hold": t0 - 0.2e-9}
    assert loop_bench.step_match(run, "ten", r_early, {"zero": zero, "model": model},
                                 25e-12) > 20
