#!/usr/bin/env python3
# Synthetic model parameters for the tests (analytic edges, not block runs), built in memory.
# python3 tests/model_cases.py FOLDER writes them as FOLDER/model_synthetic.json.
import json
import math
import os
import sys

ZQ_CODES = 128                # model.params.ZQ_CODES
GENERATOR = "tests/model_cases.py"
OUTPUT = "model_synthetic.json"

UI = 125e-12
PS = 1e-12
VOH, VOL = 0.70, 0.30
T_CK0_TO_PAD = 112 * PS
T_CHANNEL = 137 * PS           # TX pad to RX pad mid crossing, both DQ and DQS
T_RISE_2080 = 30 * PS
T_FALL_2080 = 30 * PS
RESPONSE_END = 1.6e-9
DLY_BASE = 60 * PS             # dqsrx and dqsdly at code 0
DLY_STEP = 1 * PS
ERF_2080 = 2 * 0.8416212335729143   # 20-80 % time of a Gaussian step, in sigma


def erf_edge(v_start, v_end, t_2080, t_cross=T_CHANNEL):
    """RX-pad edge: a Gaussian step crossing mid-level at t_cross (t = 0 at the TX-pad crossing)."""
    sigma = t_2080 / ERF_2080
    half = max(40, math.ceil(2.5 * sigma / PS))          # 2 ps points over +-5 sigma
    fine = [t_cross + k * 2 * PS for k in range(-half, half + 1)]
    coarse = [k * 100 * PS for k in range(1, 17) if k * 100 * PS > fine[-1]]
    t = ([0.0] if fine[0] > 0 else []) + fine + coarse
    v = [v_start + (v_end - v_start) * 0.5 * (1 + math.erf((s - t_cross) / (sigma * math.sqrt(2))))
         for s in t]
    return {"t": [round(s, 15) for s in t], "v": [round(x, 6) for x in v]}


def step_edge(v_start, v_end, t_cross=T_CHANNEL):
    """Ideal step at the RX pad, t_cross after the TX-pad crossing."""
    return {"t": [0.0, t_cross - 1e-15, t_cross, RESPONSE_END],
            "v": [v_start, v_start, v_end, v_end]}


ZQ_OFFSET = 0.008


def leg_ohm(code, centre):
    """A replica leg as a resistor: 240 ohm at its centre code, 1.2 % a code and positive at every
    code."""
    return 240.0 * math.exp(0.012 * (centre - code))


def zq_tables(vdd, pu_centre=31, pd_centre=28):
    """Comparator tables of resistor legs: pull-up current into a pad at each threshold, and the
    pull-down current out of it."""
    thresholds = [vdd / 2 + ZQ_OFFSET, vdd / 2 - ZQ_OFFSET]
    return {"cmp_v": thresholds,
            "leg_pu_i": [[(vdd - v) / leg_ohm(c, pu_centre) for c in range(ZQ_CODES)] for v in thresholds],
            "leg_pd_i": [[v / leg_ohm(c, pd_centre) for c in range(ZQ_CODES)] for v in thresholds]}


def synthetic_params(t_rise=T_RISE_2080, t_fall=T_FALL_2080, ideal=False):
    rise = step_edge(VOL, VOH) if ideal else erf_edge(VOL, VOH, t_rise)
    fall = step_edge(VOH, VOL) if ideal else erf_edge(VOH, VOL, t_fall)
    vdd = 0.70
    return {
        "schema": 1,
        "generated_by": f"{GENERATOR}: synthetic analytic edges, not from block runs",
        "corner": "tt", "vdd": vdd, "temp": 25, "rscale": 1.0, "cscale": 1.0,
        "ui": UI,
        "zq": {"offset_v": ZQ_OFFSET, **zq_tables(vdd), "pu_trip": [28, 34], "pd_trip": [31, 25],
               "pd_against_pu_code": 31,
               "ron_pu": {str(c): round(40.0 * (1 + 0.012 * (31 - c)), 3) for c in range(28, 35)},
               "ron_pd": {str(c): round(40.0 * (1 + 0.012 * (28 - c)), 3) for c in range(25, 32)},
               "rtt": {str(c): round(60.0 * (1 + 0.012 * (31 - c)), 3) for c in range(28, 35)}},
        "pvt": {"pcode": 1, "ncode": 1, "p_margin_pct": 12.0, "n_margin_pct": 14.0},
        "tx": {"zpu": 31, "zpd": 28, "vg": {"vgn": [1, 0, 0], "vgp": [1, 0, 0]},
               "t_ck0_to_pad": T_CK0_TO_PAD,
               "rise": rise, "fall": fall,
               "voh": VOH, "vol": VOL,
               "slew_rise_vns": 7.0, "slew_fall_vns": 7.0},
        "dqs": {"t_launch": T_CK0_TO_PAD,
                "t_pad_to_clk": [round(DLY_BASE + c * DLY_STEP, 15) for c in range(256)],
                "t_pad_to_clk_half": [round(DLY_BASE + c * 2 * DLY_STEP, 15) for c in range(256)],
                "t_pad_to_clk_half_method": "synthetic: twice the 8.0 Gb/s steps",
                "t_rf_err": 0.0,
                "t_rf_err_half": 3 * PS,
                "t_channel_half": T_CHANNEL + 4 * PS,
                "t_channel": T_CHANNEL},
        "slicer": {"offset_v": [0.015, -0.015], "noise_v_rms": 1.5e-3, "aperture_s": 8 * PS,
                   "clk_to_q_s": 30 * PS, "kick_v": 0.005},
        "vref": {"v": [round(vdd * (0.50 + 0.40 * c / 63), 6) for c in range(64)]},
        "byte": {"skew_s": [round(s * PS, 15) for s in (-5, -3.5, -2, -0.5, 0.5, 2, 3.5, 5)]},
        "energy": {"p_term_low_w": 4.6e-3, "e_tx_rise_j": 0.20e-12, "e_tx_fall_j": 0.35e-12,
                   "e_tx_clock_j": 0.30e-12, "e_rx_decision_j": 0.02e-12,
                   "e_dqs_cycle_j": 0.80e-12, "p_dqs_static_w": 2.0e-3, "p_vref_w": 0.05e-3},
        "energy_half": {"p_term_low_w": 4.6e-3, "e_tx_rise_j": 0.25e-12, "e_tx_fall_j": 0.40e-12,
                        "e_tx_clock_j": 0.32e-12, "e_rx_decision_j": 0.03e-12,
                        "e_dqs_cycle_j": 0.90e-12, "p_dqs_static_w": 2.1e-3, "p_vref_w": 0.05e-3,
                        "method": {"tx": "synthetic", "dqs": "synthetic", "rx": "synthetic",
                                   "dc": "synthetic"}},
    }


def write(folder):
    path = os.path.join(folder, OUTPUT)
    with open(path, "w") as f:
        f.write(json.dumps(synthetic_params(), indent=1) + "\n")
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: python3 tests/model_cases.py FOLDER (an existing folder)")
    print(write(sys.argv[1]))
