import json
import math
import os

SCHEMA = 1
NDQ = 8
ZQ_BITS = 7
ZQ_CODES = 1 << ZQ_BITS
DLY_CODES = 256
VREF_CODES = 64
PVT_CODES = (0, 1, 3)
MAX_SKEW = 5e-12
MIN_RESPONSE_SPAN = 1.5e-9

# An edge table must start and end within this fraction of the swing from the operating points, so
# a table that was cut short, or one that belongs to the other edge, is refused.
LEVEL_TOLERANCE = 0.05
# Length of the tail of an edge table that must stay settled.
SETTLE_WINDOW = 100e-12

ENERGY_KEYS = ("p_term_low_w", "e_tx_rise_j", "e_tx_fall_j", "e_tx_clock_j", "e_rx_decision_j",
               "e_dqs_cycle_j", "p_dqs_static_w", "p_vref_w")
# The figure families of the 4.0 Gb/s energies, each with its method string.
ENERGY_HALF_METHODS = ("tx", "dqs", "rx", "dc")


def load_params(path):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise ValueError(f"{path}: cannot read the model parameter file: "
                         f"{e.strerror or e}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not a JSON file (line {e.lineno}, column {e.colno}: "
                         f"{e.msg})") from None
    try:
        return validate_params(params)
    except ValueError as e:
        raise ValueError(f"{os.fspath(path)}: {e}") from None


def validate_params(params):
    _require_object(params, "params")
    check = _Checker(params)

    # HEADER
    schema = check.integer("schema", 0, 1 << 30)
    if schema != SCHEMA:
        raise ValueError(f"schema: version {schema} is not the model's schema {SCHEMA}")
    check.text("generated_by")
    check.text("corner")
    vdd = check.number("vdd", 0.5, 0.9)
    check.number("temp", -55.0, 150.0)
    check.number("rscale", 0.5, 1.5)
    check.number("cscale", 0.5, 1.5)
    ui = check.number("ui", 10e-12, 1e-9)

    # ZQ
    check.number("zq.offset_v", -0.1, 0.1)
    low, high = check.number_list("zq.cmp_v", 2, 0.0, vdd)
    if not low > high:
        raise ValueError(f"zq.cmp_v: the straight threshold {low:.6g} V must lie above the "
                         f"swapped one {high:.6g} V")
    for key in ("zq.leg_pu_i", "zq.leg_pd_i"):
        rows = check._list(key, 2)
        for k, row in enumerate(rows):
            check.number_list(f"{key}[{k}]", ZQ_CODES, 0.0, 1.0, value=row, low_open=True)
    for key in ("zq.pu_trip", "zq.pd_trip"):
        check.integer_list(key, 2, 0, ZQ_CODES)
    check.integer("zq.pd_against_pu_code", 0, ZQ_CODES - 1)
    for key in ("zq.ron_pu", "zq.ron_pd", "zq.rtt"):
        check.code_table(key, 1.0, 1e5)

    # PVT DETECTORS
    for key in ("pvt.pcode", "pvt.ncode"):
        code = check.integer(key, 0, 3)
        if code not in PVT_CODES:
            raise ValueError(f"{key}: {code} is not a thermometer code (0, 1 or 3)")
    check.number("pvt.p_margin_pct", -100.0, 100.0)
    check.number("pvt.n_margin_pct", -100.0, 100.0)

    # TX EDGES AND LEVELS
    check_tx(check, vdd, slew=True)
    if check.has("tx_sets"):
        keys = {tx_codes(params["tx"])}
        for k, tx in enumerate(check._list("tx_sets", None)):
            _require_object(tx, f"tx_sets[{k}]")
            try:
                check_tx(_Checker({"tx": tx}), vdd, slew=False)
            except ValueError as e:
                raise ValueError(f"tx_sets[{k}]: {e}") from None
            if tx_codes(tx) in keys:
                raise ValueError(f"tx_sets[{k}]: the codes {tx_codes(tx)} are measured twice")
            keys.add(tx_codes(tx))

    # STROBE PATH
    check.number("dqs.t_launch", 0.0, 2e-9)
    check.number_list("dqs.t_pad_to_clk", DLY_CODES, 0.0, 2e-9)
    if check.has("dqs.t_pad_to_clk_half"):
        check.number_list("dqs.t_pad_to_clk_half", DLY_CODES, 0.0, 4e-9)
        check.text("dqs.t_pad_to_clk_half_method")
        check.number("dqs.t_rf_err_half", -ui, ui)
        check.number("dqs.t_channel_half", 0.0, 2e-9)
    check.number("dqs.t_rf_err", -ui / 2, ui / 2)
    check.number("dqs.t_channel", 0.0, 2e-9)

    # SLICER
    check.number_list("slicer.offset_v", 2, -0.1, 0.1)
    check.number("slicer.noise_v_rms", 0.0, 0.05)
    check.number("slicer.aperture_s", 0.0, ui)
    if check.has("slicer.aperture_centre_s"):
        check.number("slicer.aperture_centre_s", -ui, ui)
    check.number("slicer.clk_to_q_s", 0.0, 1e-9, low_open=True)
    check.number("slicer.kick_v", -0.1, 0.1)
    if check.has("slicer.kick_common_v"):
        check.number("slicer.kick_common_v", -0.1, 0.1)

    # VREF AND BYTE
    check.number_list("vref.v", VREF_CODES, 0.0, 1.1 * vdd)
    check.number_list("byte.skew_s", NDQ, -MAX_SKEW * (1 + 1e-9), MAX_SKEW * (1 + 1e-9))

    # ENERGY
    for key in ENERGY_KEYS:
        check.number(f"energy.{key}", 0.0, 1.0)
    if check.has("energy_half"):
        for key in ENERGY_KEYS:
            check.number(f"energy_half.{key}", 0.0, 1.0)
        for key in ENERGY_HALF_METHODS:
            check.text(f"energy_half.method.{key}")

    return params


def check_tx(check, vdd, slew):
    """One measured code set under the key tx: its codes, latencies, levels and edges; the slew
    figures are required when slew is set and checked when present."""
    check.integer("tx.zpu", 0, ZQ_CODES - 1)
    check.integer("tx.zpd", 0, ZQ_CODES - 1)
    check.integer_list("tx.vg.vgn", 3, 0, 1)
    check.integer_list("tx.vg.vgp", 3, 0, 1)
    check.number("tx.t_ck0_to_pad", 0.0, 1e-9)
    for key in ("tx.t_ck0_to_pad_rise", "tx.t_ck0_to_pad_fall"):
        if check.has(key):
            check.number(key, 0.0, 1e-9)
    voh = check.number("tx.voh", 0.0, 1.1 * vdd)
    vol = check.number("tx.vol", 0.0, 1.1 * vdd)
    if voh - vol < 0.05:
        raise ValueError(f"tx.vol: {vol:.4g} V is not at least 50 mV below tx.voh ({voh:.4g} V)")
    check.edge("tx.rise", vol, voh)
    check.edge("tx.fall", voh, vol)
    for key in ("tx.slew_rise_vns", "tx.slew_fall_vns"):
        if slew or check.has(key):
            check.number(key, 0.0, 100.0, low_open=True)


def tx_codes(tx):
    return (tx["zpu"], tx["zpd"], tuple(tx["vg"]["vgn"]), tuple(tx["vg"]["vgp"]))


def _require_object(value, key):
    if not isinstance(value, dict):
        raise ValueError(f"{key}: expected an object, got {type(value).__name__}")


class _Checker:
    def __init__(self, params):
        self.params = params

    def has(self, key):
        node = self.params
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                return False
            node = node[part]
        return True

    def get(self, key):
        node, path = self.params, []
        for part in key.split("."):
            _require_object(node, ".".join(path) or "params")
            path.append(part)
            if part not in node:
                raise ValueError(f"{key}: missing")
            node = node[part]
        return node

    def number(self, key, low, high, low_open=False, value=None):
        x = self.get(key) if value is None else value
        if isinstance(x, bool) or not isinstance(x, (int, float)):
            raise ValueError(f"{key}: expected a number, got {type(x).__name__} {x!r}")
        if not math.isfinite(x):
            raise ValueError(f"{key}: {x} is not a finite number")
        if x < low or x > high or (low_open and x == low):
            bound = "(" if low_open else "["
            raise ValueError(f"{key}: {x:.6g} is outside {bound}{low:.6g}, {high:.6g}]")
        return float(x)

    def integer(self, key, low, high):
        x = self.get(key)
        if isinstance(x, bool) or not isinstance(x, int):
            raise ValueError(f"{key}: expected an integer, got {type(x).__name__} {x!r}")
        if not low <= x <= high:
            raise ValueError(f"{key}: {x} is outside [{low}, {high}]")
        return x

    def text(self, key):
        x = self.get(key)
        if not isinstance(x, str) or not x.strip():
            raise ValueError(f"{key}: expected non-empty text, got {x!r}")
        return x

    def _list(self, key, length):
        xs = self.get(key)
        if not isinstance(xs, list):
            raise ValueError(f"{key}: expected a list, got {type(xs).__name__}")
        if length is not None and len(xs) != length:
            raise ValueError(f"{key}: {len(xs)} entries, expected {length}")
        return xs

    def number_list(self, key, length, low, high, value=None, low_open=False):
        xs = self._list(key, length) if value is None else value
        if value is not None and (not isinstance(xs, list) or len(xs) != length):
            raise ValueError(f"{key}: expected a list of {length} numbers")
        return [self.number(f"{key}[{k}]", low, high, value=x, low_open=low_open)
                for k, x in enumerate(xs)]

    def integer_list(self, key, length, low, high):
        xs = self._list(key, length)
        for k, x in enumerate(xs):
            if isinstance(x, bool) or not isinstance(x, int) or not low <= x <= high:
                raise ValueError(f"{key}[{k}]: expected an integer in [{low}, {high}], got {x!r}")
        return xs

    def code_table(self, key, low, high):
        table = self.get(key)
        _require_object(table, key)
        if not table:
            raise ValueError(f"{key}: empty table")
        for code, x in table.items():
            if not code.isdigit() or int(code) >= ZQ_CODES:
                raise ValueError(f"{key}: '{code}' is not a code from 0 to {ZQ_CODES - 1}")
            self.number(f"{key}.{code}", low, high, value=x)
        return table

    def edge(self, key, v_start, v_end):
        _require_object(self.get(key), key)
        t = self.number_list(f"{key}.t", None, -1e-8, 1e-8)
        v = self.number_list(f"{key}.v", len(t), -1.0, 2.0)
        if len(t) < 2:
            raise ValueError(f"{key}.t: {len(t)} point(s), need at least 2")
        for k in range(1, len(t)):
            if t[k] <= t[k - 1]:
                raise ValueError(f"{key}.t: time does not increase at entry {k} "
                                 f"({t[k]:.6g} s after {t[k - 1]:.6g} s)")
        if t[-1] - t[0] < MIN_RESPONSE_SPAN:
            raise ValueError(f"{key}.t: the response spans {t[-1] - t[0]:.4g} s, "
                             f"need at least {MIN_RESPONSE_SPAN:.4g} s")

        # Levels at both ends
        tolerance = LEVEL_TOLERANCE * abs(v_end - v_start)
        word = "rise" if v_end > v_start else "fall"
        if abs(v[0] - v_start) > tolerance or abs(v[-1] - v_end) > tolerance:
            raise ValueError(
                f"{key}.v: runs from {v[0]:.4g} to {v[-1]:.4g} V, but a {word} must run from "
                f"{v_start:.4g} to {v_end:.4g} V (tx.vol, tx.voh) within {tolerance * 1e3:.3g} mV "
                f"(swapped rise and fall, or not settled?)")
        tail = [x for s, x in zip(t, v) if s >= t[-1] - SETTLE_WINDOW]
        if max(abs(x - v[-1]) for x in tail) > tolerance:
            raise ValueError(f"{key}.v: not settled over its last {SETTLE_WINDOW * 1e12:.0f} ps")
