import json
import math
import os

F_REF = 300e6
DIVIDE = 32
F_OUT = DIVIDE * 2 * F_REF
T_REF = 1.0 / F_REF
T_CMP = T_REF / 2
T_VCO = 1.0 / F_OUT
LAG_MAX = 10e-9        # s: Gm's own pole above 16 MHz

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_DIR = os.path.join(ROOT, "tests", "cases")

PARITY_KEYS = ("kt_v_per_s", "zero_s", "linear_s", "saturation_v")
SCALARS = {
    "dspd": ("vcm_v", "retention", "slave_delay_s"),
    "gm": ("vctrl_min_v", "vctrl_max_v", "cout_f", "hold_leak_a"),
    "lpf": ("r_ohm", "c_f", "c2_f", "vmid_v"),
    "restart": ("error_min_s", "error_max_s"),
    "standby": ("vctrl_slope_v_per_s",),
    "cmp": ("alpha", "offset_v"),
}


class FitError(ValueError):
    pass


def fit_path(corner):
    return os.path.join(FIT_DIR, f"fit_{corner}.json")


def load_fit(corner_or_path):
    path = corner_or_path if corner_or_path.endswith(".json") else fit_path(corner_or_path)
    if not os.path.isfile(path):
        raise FitError(f"no fit at {path}: the blocks bench writes one per corner, "
                       "and the model never makes one up")
    with open(path) as f:
        try:
            fit = json.load(f)
        except json.JSONDecodeError as err:
            raise FitError(f"{path} is not JSON: {err}") from None
    return check_fit(fit)


def number(fit, block, key):
    if block not in fit or not isinstance(fit[block], dict):
        raise FitError(f"fit has no block '{block}'")
    if key not in fit[block]:
        raise FitError(f"fit has no '{block}.{key}'")
    value = fit[block][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"'{block}.{key}' is not a finite number: {value!r}")
    return float(value)


def row(values, name, length=None):
    if not isinstance(values, list) or len(values) < 2:
        raise FitError(f"'{name}' must be a list of at least two numbers")
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FitError(f"'{name}' holds a value that is not a finite number: {v!r}")
    if length is not None and len(values) != length:
        raise FitError(f"'{name}' has {len(values)} values, its axis {length}")
    return [float(v) for v in values]


def rising(values, name):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise FitError(f"'{name}' must rise strictly")


def table(fit, block, axis_key, rows_key):
    if block not in fit or not isinstance(fit[block], dict):
        raise FitError(f"fit has no block '{block}'")
    axis = row(fit[block].get(axis_key), f"{block}.{axis_key}")
    rising(axis, f"{block}.{axis_key}")
    rows = fit[block].get(rows_key)
    if not isinstance(rows, list) or not rows:
        raise FitError(f"'{block}.{rows_key}' must be a list of rows")
    return axis, [row(r, f"{block}.{rows_key}[{i}]", len(axis)) for i, r in enumerate(rows)]


def check_fit(fit):
    if not isinstance(fit, dict):
        raise FitError("a fit is a JSON object")
    out = {"corner": str(fit.get("corner", "?"))}
    if "generator" in fit:
        if not isinstance(fit["generator"], str) or not fit["generator"].strip():
            raise FitError("'generator' must name the command that wrote the fit")
        out["generator"] = fit["generator"]
    for block, keys in SCALARS.items():
        out[block] = {k: number(fit, block, k) for k in keys}

    # DETECTOR PARITIES
    for parity in ("rise", "fall"):
        if not isinstance(fit["dspd"].get(parity), dict):
            raise FitError(f"fit has no 'dspd.{parity}'")
        side = {k: number(fit["dspd"], parity, k) for k in PARITY_KEYS}
        if side["kt_v_per_s"] <= 0 or side["linear_s"] <= 0:
            raise FitError(f"'dspd.{parity}' slope and linear range must be positive")
        if side["saturation_v"] <= side["kt_v_per_s"] / 2 * side["linear_s"]:
            raise FitError(f"'dspd.{parity}.saturation_v' must exceed the linear range's end "
                           "(kt_v_per_s / 2 x linear_s)")
        if abs(side["zero_s"]) >= T_CMP / 2:
            raise FitError(f"'dspd.{parity}.zero_s' is more than a quarter period")
        out["dspd"][parity] = side
    if not 0 < out["dspd"]["retention"] < 1:
        raise FitError("'dspd.retention' must lie between 0 and 1")
    if not 0 <= out["dspd"]["slave_delay_s"] < T_REF:
        raise FitError("'dspd.slave_delay_s' must lie within one reference period")

    # GM, VCO TABLES
    out["gm"]["vd_v"], out["gm"]["current_a"] = table(fit, "gm", "vd_v", "current_a")
    codes = len(out["gm"]["current_a"])
    for key in ("lag_s", "gout_s"):
        out["gm"][key] = row(fit["gm"].get(key), f"gm.{key}", codes)
    if any(g < 0 for g in out["gm"]["gout_s"]):
        raise FitError("'gm.gout_s' must not be negative")
    if any(abs(t) >= LAG_MAX for t in out["gm"]["lag_s"]):
        raise FitError(f"'gm.lag_s' holds a pole at or under {1e-6 / (2 * math.pi * LAG_MAX):.0f} "
                       "MHz, near the crossover, where it is no longer a small lag")
    if not out["gm"]["vd_v"][0] < 0 < out["gm"]["vd_v"][-1]:
        raise FitError("'gm.vd_v' must span zero")
    if out["gm"]["vctrl_min_v"] >= out["gm"]["vctrl_max_v"]:
        raise FitError("'gm.vctrl_min_v' must be below 'gm.vctrl_max_v'")
    out["vco"] = {}
    out["vco"]["vctrl_v"], out["vco"]["f_hz"] = table(fit, "vco", "vctrl_v", "f_hz")
    if any(f <= 0 for band in out["vco"]["f_hz"] for f in band):
        raise FitError("'vco.f_hz' must be positive")

    # PASSIVES, RESTART, COMPARATOR
    for key in ("r_ohm", "c_f", "c2_f"):
        if out["lpf"][key] <= 0:
            raise FitError(f"'lpf.{key}' must be positive")
    if out["gm"]["cout_f"] < 0:
        raise FitError("'gm.cout_f' must not be negative")
    if out["restart"]["error_min_s"] > out["restart"]["error_max_s"]:
        raise FitError("'restart.error_min_s' exceeds 'restart.error_max_s'")
    if not 0 < out["cmp"]["alpha"] < 1:
        raise FitError("'cmp.alpha' must lie between 0 and 1")
    return out
