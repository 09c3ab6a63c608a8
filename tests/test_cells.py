"""Every listed cell is built from the kit's devices, with no ideal source or behavioural element.

The coil is the one exception (a pi model of ideal L, R and C). Estimated wire loads, capacitors
named Cw_<port>, stand until a block is drawn. Cells are read from the sign-off configuration.
"""
import glob
import os
import re
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def listed_cells():
    with open(os.path.join(ROOT, "signoff", "thelva.toml"), "rb") as f:
        return tomllib.load(f)["library"]["cells"]


def kit_devices():
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "ngspice", "models")
    names = set()
    for p in glob.glob(os.path.join(models, "*.lib")):
        for ln in open(p, errors="replace"):
            m = re.match(r"\s*\.subckt\s+(\S+)", ln, re.I)
            if m:
                names.add(m.group(1).lower())
    assert names, f"no kit subcircuits found under {models}"
    return names


def elements(path):
    """(subckt, element line) pairs, continuation lines joined, comments dropped."""
    lines, cur = [], None
    for raw in open(path):
        ln = re.split(r"\s[$;]|;", raw)[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + ln.lstrip()[1:])
            continue
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            cur = low.split()[1]
        elif low.startswith(".ends"):
            cur = None
        lines.append((cur, ln.strip()))
    return lines


CELLS = listed_cells()


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_kit_devices(cell):
    path = os.path.join(ROOT, "cells", cell + ".sp")
    assert os.path.exists(path), f"cells/{cell}.sp is missing"
    kit = kit_devices()
    own = {c.lower() for c in CELLS}
    defined = set()
    bad = []
    for sub, ln in elements(path):
        low = ln.lower()
        if low.startswith(".subckt"):
            defined.add(low.split()[1])
            continue
        if low.startswith("."):
            if low.startswith((".model", ".include", ".lib")):
                bad.append(f"{ln}  (models and includes belong to the kit and the bench)")
            continue
        kind = low[0]
        if cell == "coil" and kind in "lrck":
            continue
        if kind == "c" and re.match(r"cw_\w+", low):
            continue  # estimated wire load, until the block is drawn
        if kind != "x":
            bad.append(f"{ln}  (an ideal or behavioural element)")
            continue
        toks = [t for t in low.split() if "=" not in t]
        model = toks[-1]
        if model not in kit and model not in own and model not in defined:
            bad.append(f"{ln}  ('{model}' is neither a kit device nor a Thelva cell)")
    assert cell.lower() in defined, f"cells/{cell}.sp defines no subcircuit '{cell}'"
    assert not bad, f"cells/{cell}.sp:\n  " + "\n  ".join(bad)


def test_ports_follow_the_cell_list():
    """Each cell's port order is the one cells/README.md gives."""
    table = {}
    for ln in open(os.path.join(ROOT, "cells", "README.md")):
        m = re.match(r"\|\s*(\w+)\s*\|\s*([a-z0-9_ ]+?)\s*\|", ln)
        if m and m.group(1) in CELLS:
            table[m.group(1)] = m.group(2).split()
    assert set(table) == set(CELLS), f"cells/README.md lacks ports for {set(CELLS) - set(table)}"
    for cell in CELLS:
        path = os.path.join(ROOT, "cells", cell + ".sp")
        head = next(ln for s, ln in elements(path) if ln.lower().startswith(f".subckt {cell}"))
        ports = [t for t in head.split()[2:] if "=" not in t]
        assert ports == table[cell], f"{cell}: ports {ports}, README {table[cell]}"
