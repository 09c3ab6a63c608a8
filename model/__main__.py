import sys

from .fit import FitError, load_fit
from .loop import corner_figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model CORNER (reads tests/cases/fit_CORNER.json)", file=sys.stderr)
        return 2
    try:
        fit = load_fit(argv[0])
        result = corner_figures(fit)
    except (FitError, ValueError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1

    print(f"band = {result['band']}")
    print(f"vctrl_v = {result['vctrl_v']:.4f}")
    print(f"kvco_mhz_per_v = {result['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"gm_code = {result['gm_code']}")
    print(f"gm_ms = {result['gm_s'] * 1e3:.4f}")
    print(f"bw_mhz = {result['bw_hz'] / 1e6:.3f}")
    print(f"pm_deg = {result['pm_deg']:.2f}")
    print(f"crossover_mhz = {result['crossover_hz'] / 1e6:.3f}")
    print(f"margin_codes = {result['margin_codes']}")
    print(f"margin_band = {result['margin_band']}")
    print(f"margin_vctrl_v = {result['margin_vctrl_v']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
