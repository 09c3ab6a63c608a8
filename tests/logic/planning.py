import math

# A fit from the planning figures, used only while the blocks bench has written no fit.
# K_t as measured on the detector path at typ (4.98 mV/ps), a linear range of +-40 ps;
# Gm over 0.04 to 0.30 mS on 64 geometric codes, 5 % compression at +-0.6 V; R 2 kohm,
# C 45 pF, C2 0.3 pF; the bank from 18.0 to 20.5 GHz at vmid with K_VCO 500 MHz/V; the aligned
# restart within +-150 ps; alpha as drawn in the comparator (0.252). The slave delay (0.3 ns)
# and the standby droop (1 nA on 45 pF) are estimates.
GM_CODES = 64
BANDS = 32
BAND_LOW_HZ = 18.0e9
BAND_HIGH_HZ = 20.5e9
KVCO_HZ_PER_V = 500e6
VMID_V = 0.6


def band_step_hz():
    return (BAND_HIGH_HZ - BAND_LOW_HZ) / (BANDS - 1)


def planning_fit(shift_hz=0.0):
    vd = [round(-0.8 + 0.1 * i, 2) for i in range(17)]
    gm = [0.04e-3 * (0.30 / 0.04) ** (code / (GM_CODES - 1)) for code in range(GM_CODES)]
    current = [[g * v / math.sqrt(1 + (v / 1.8) ** 2) for v in vd] for g in gm]

    vctrl = [0.2, 0.4, 0.6, 0.8, 1.0]
    f = [[BAND_LOW_HZ + shift_hz + b * band_step_hz() + KVCO_HZ_PER_V * (v - VMID_V)
          for v in vctrl] for b in range(BANDS)]

    side = {"kt_v_per_s": 0.498e10, "zero_s": 0.0, "linear_s": 40e-12, "saturation_v": 0.3}
    return {
        "corner": "planning",
        "dspd": {"vcm_v": VMID_V, "retention": 0.29, "slave_delay_s": 0.3e-9,
                 "rise": dict(side), "fall": dict(side)},
        "gm": {"vctrl_min_v": 0.2, "vctrl_max_v": 1.0, "cout_f": 0.2e-12, "hold_leak_a": 1e-9,
               "vd_v": vd, "current_a": current, "lag_s": [0.0] * GM_CODES,
               "gout_s": [0.0] * GM_CODES},
        "lpf": {"r_ohm": 2000.0, "c_f": 45e-12, "c2_f": 0.3e-12, "vmid_v": VMID_V},
        "vco": {"vctrl_v": vctrl, "f_hz": f},
        "restart": {"error_min_s": -150e-12, "error_max_s": 150e-12},
        "standby": {"vctrl_slope_v_per_s": 22.0},
        "cmp": {"alpha": 0.252, "offset_v": 0.0},
    }
