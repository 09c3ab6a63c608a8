"""The bench script fails loudly: a failing deck, a failed measure, an unknown corner and a missing
kit each give a clear message and a non-zero exit, and overwrite nothing."""
import os
import subprocess
import sys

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


def test_unknown_corner_is_refused(tmp_path):
    d = sentinel_dir(tmp_path)
    p = bench(["deck", os.path.join(CASES, "good_deck.sp"), "--corner", "nocorner", "--dir", str(d)],
              tmp_path)
    assert p.returncode != 0
    assert "unknown corner 'nocorner'" in p.stderr
    assert untouched(d)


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
