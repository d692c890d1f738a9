import argparse
import math
import sys

import numpy as np

from model import measure
from model.params import NDQ, ZQ_CODES, load_params, validate_params
from model.zq import ZqPin

RATES_GBPS = (8.0, 4.0)
PREAMBLE = 16                  # 1010... before the PRBS, as in the lane
GRID_POINTS_PER_UI = 128       # eye waveform step, about 1 ps at 8.0 Gb/s
APERTURE_POINTS = 8            # midpoints over the slicer aperture
MAX_BIT_SHIFT = 8              # self-seeding checker: alignments tried per DQ
SCAN_BITS = 254


def prbs7(n, seed=0x7F):
    state, out = seed & 0x7F, []
    for _ in range(n):
        out.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return out


class EdgeShape:
    """A measured RX-pad edge as a share of the settled swing: 0 before the edge, 1 once settled.

    The table is divided by the swing between the operating-point levels, not stretched to its own
    end value: the part of the step that the channel's slow tail still owes at the table's end
    enters when the edge counts as settled.
    """

    def __init__(self, table, swing):
        t = np.asarray(table["t"], dtype=float)
        v = np.asarray(table["v"], dtype=float)
        self.t = t
        self.s = (v - v[0]) / swing
        self.t_first, self.t_last = t[0], t[-1]

    def __call__(self, tau):
        return np.interp(tau, self.t, self.s, left=0.0, right=1.0)


class TxEdges:
    """One measured code set: RX-pad edges, their latencies from ck0, and the settled levels."""

    def __init__(self, tx):
        self.voh, self.vol = tx["voh"], tx["vol"]
        self.rise = EdgeShape(tx["rise"], self.voh - self.vol)
        self.fall = EdgeShape(tx["fall"], self.vol - self.voh)
        self.t_ck0_to_rise = tx.get("t_ck0_to_pad_rise", tx["t_ck0_to_pad"])
        self.t_ck0_to_fall = tx.get("t_ck0_to_pad_fall", tx["t_ck0_to_pad"])


def tx_key(tx):
    """(zpu, zpd, vgn, vgp) of a measured set, the slew codes as numbers (bit k = segment k + 1)."""
    vg = tx["vg"]
    return (tx["zpu"], tx["zpd"], sum(b << k for k, b in enumerate(vg["vgn"])),
            sum(b << k for k, b in enumerate(vg["vgp"])))


def describe_codes(key):
    zpu, zpd, vgn, vgp = key
    return f"zpu {zpu} zpd {zpd} vgn {vgn:03b} vgp {vgp:03b}"


class ByteLane:
    def __init__(self, params, seed=1, rate_gbps=8.0, zq_resistor=240.0):
        p = validate_params(params)
        self.params = p
        self.dead = False
        self.strobe_drift_s = 0.0   # the strobe path's move since training (s), from the drift tables
        self.rng = np.random.default_rng(seed)

        # RATE
        if rate_gbps not in RATES_GBPS:
            raise ValueError(f"rate_gbps: {rate_gbps!r} is not one of {RATES_GBPS}")
        self.rate_gbps = float(rate_gbps)
        self.ui = 1e-9 / self.rate_gbps
        full_rate_ui = 1e-9 / RATES_GBPS[0]
        if abs(p["ui"] - full_rate_ui) > 1e-3 * full_rate_ui:
            raise ValueError(f"ui: {p['ui']:.6g} s is not the 8.0 Gb/s UI ({full_rate_ui:.6g} s)")
        # Strobe timing at this rate
        dqs = p["dqs"]
        if self.rate_gbps == RATES_GBPS[0]:
            channel, table, rf_err = dqs["t_channel"], dqs["t_pad_to_clk"], dqs["t_rf_err"]
        elif "t_pad_to_clk_half" in dqs:
            channel, table, rf_err = (dqs["t_channel_half"], dqs["t_pad_to_clk_half"],
                                      dqs["t_rf_err_half"])
        else:
            raise ValueError("dqs.t_pad_to_clk_half: missing, and the strobe delay table of "
                             f"the half-rate mode is needed at {self.rate_gbps} Gb/s")
        self.t_pad_to_clk = np.asarray(table, dtype=float)

        # DATA PATH
        # One edge set for each measured code set; the parameter file's own tx is the default.
        self.tx_sets = {tx_key(tx): TxEdges(tx) for tx in [p["tx"]] + list(p.get("tx_sets", []))}
        self.tx_default = tx_key(p["tx"])
        self._use_tx(self.tx_default)
        self.skew = np.asarray(p["byte"]["skew_s"], dtype=float)

        # STROBE PATH
        self.t_launch = dqs["t_launch"]
        self.t_channel = channel
        self.t_rf_err = rf_err

        # SLICERS AND VREF
        slicer = p["slicer"]
        self.offset_v = np.asarray(slicer["offset_v"], dtype=float)
        self.noise_v_rms = slicer["noise_v_rms"]
        self.aperture_s = slicer["aperture_s"]
        self.aperture_centre_s = slicer.get("aperture_centre_s", 0.0)
        self.kick_v = slicer["kick_v"]
        self.kick_common_v = slicer.get("kick_common_v", 0.0)
        self.vref_v = np.asarray(p["vref"]["v"], dtype=float)

        # ZQ PIN
        self.zq = ZqPin(p["zq"], zq_resistor)

    # ---- TX CODES

    def _use_tx(self, key):
        if key not in self.tx_sets:
            measured = "; ".join(describe_codes(k) for k in self.tx_sets)
            raise ValueError(f"no measured edge for the codes {describe_codes(key)} (measured: "
                             f"{measured})")
        tx = self.tx_sets[key]
        self.tx_codes = key
        self.voh, self.vol = tx.voh, tx.vol
        self.rise, self.fall = tx.rise, tx.fall
        self.t_ck0_to_rise, self.t_ck0_to_fall = tx.t_ck0_to_rise, tx.t_ck0_to_fall

    def set_tx_codes(self, zpu, zpd, vgn, vgp):
        """The driver codes the logic drives: zpu, zpd (0 to 127), vgn, vgp (bit k = segment k + 1)."""
        for name, x, high in (("zpu", zpu, ZQ_CODES - 1), ("zpd", zpd, ZQ_CODES - 1), ("vgn", vgn, 7), ("vgp", vgp, 7)):
            if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or not 0 <= x <= high:
                raise ValueError(f"set_tx_codes: {name} must be an integer from 0 to {high}, "
                                 f"got {x!r}")
        self._use_tx((int(zpu), int(zpd), int(vgn), int(vgp)))

    # ---- CALIBRATION ANSWERS

    @property
    def zq_resistor(self):
        return self.zq.resistor

    @zq_resistor.setter
    def zq_resistor(self, ohm):
        self.zq.resistor = ohm

    def zq_cmp(self, sel, swap, code_pu, code_pd):
        for name, x, high in (("sel", sel, 1), ("swap", swap, 1), ("code_pu", code_pu, ZQ_CODES - 1),
                              ("code_pd", code_pd, ZQ_CODES - 1)):
            if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or not 0 <= x <= high:
                raise ValueError(f"zq_cmp: {name} must be an integer from 0 to {high}, got {x!r}")
        return self.zq.cmp(int(sel), int(swap), int(code_pu), int(code_pd))

    def pvt_codes(self):
        return self.params["pvt"]["pcode"], self.params["pvt"]["ncode"]

    # ---- RX PAD

    def pad_voltage(self, bits, times, skew=0.0):
        """v(t) = VOH + sum over edges j of (VOH - VOL) r(t - t_j) or (VOL - VOH) f(t - t_j)."""
        b = np.asarray(bits, dtype=np.int8)
        t = np.asarray(times, dtype=float)
        previous = np.concatenate(([1], b[:-1]))
        rising = b > previous
        step = np.where(rising, self.voh - self.vol,
                        np.where(b < previous, self.vol - self.voh, 0.0))
        latency = np.where(rising, self.t_ck0_to_rise, self.t_ck0_to_fall) + skew
        early, late = min(self.t_ck0_to_rise, self.t_ck0_to_fall), max(self.t_ck0_to_rise,
                                                                        self.t_ck0_to_fall)

        # Edges older than the response tables have settled: they enter as the level of the last
        # such bit, and only the edges still inside their response window are summed.
        t_first = min(self.rise.t_first, self.fall.t_first)
        t_last = max(self.rise.t_last, self.fall.t_last)
        settled = np.floor((t - skew - late - t_last) / self.ui).astype(np.int64)
        settled = np.clip(settled, -1, b.size - 1)
        v = np.where(settled < 0, self.voh,
                     np.where(b[np.maximum(settled, 0)] == 1, self.voh, self.vol))
        window = int(math.ceil((t_last - t_first + late - early) / self.ui)) + 1
        for w in range(1, window + 1):
            j = settled + w
            inside = j < b.size
            jj = np.minimum(j, b.size - 1)
            tau = t - (jj * self.ui + latency[jj])
            shape = np.where(rising[jj], self.rise(tau), self.fall(tau))
            v = v + np.where(inside, step[jj] * shape, 0.0)
        return v

    def slicer_input(self, bits, times, skew=0.0):
        """Pad voltage averaged over the aperture centred on each instant."""
        t = np.asarray(times, dtype=float)
        spread = self.aperture_s * ((np.arange(APERTURE_POINTS) + 0.5) / APERTURE_POINTS - 0.5)
        return self.pad_voltage(bits, t[..., None] + spread, skew).mean(axis=-1)

    # ---- STROBE AND DECISIONS

    def strobe_times(self, n, dly_code):
        if isinstance(dly_code, bool) or not isinstance(dly_code, (int, np.integer)) \
                or not 0 <= dly_code < self.t_pad_to_clk.size:
            raise ValueError(f"dly_code must be an integer from 0 to {self.t_pad_to_clk.size - 1}, "
                             f"got {dly_code!r}")
        i = np.arange(n)
        return (self.t_launch + i * self.ui + self.t_channel + self.t_pad_to_clk[dly_code]
                + self.strobe_drift_s
                + (i % 2) * self.t_rf_err)

    def decide(self, tx_bits, vref_code, dly_code, tx_codes=None):
        """Decisions of the byte's slicers; tx_codes (zpu, zpd, vgn, vgp) picks the measured edges,
        and None keeps the set in use."""
        if tx_codes is not None:
            self.set_tx_codes(*tx_codes)
        bits = self._tx_bits(tx_bits)
        vref = self._vref(vref_code)
        n = bits.shape[1]
        if self.dead:
            return np.zeros((NDQ, n), dtype=int)

        t_sample = self.strobe_times(n, dly_code) + self.aperture_centre_s
        v_in = np.stack([self.slicer_input(bits[k], t_sample, self.skew[k]) for k in range(NDQ)])
        noise = self.rng.normal(0.0, self.noise_v_rms, size=(NDQ, n)) if self.noise_v_rms > 0 \
            else np.zeros((NDQ, n))

        # The byte's previous decision kicks VREF by kick_v times its mean sign, plus a common
        # part; the vrefdac's decoupling is taken to recover from older kicks by the next edge.
        decisions = np.zeros((NDQ, n), dtype=int)
        kick = 0.0
        for i in range(n):
            threshold = vref + self.offset_v[i % 2] + kick + noise[:, i]
            decisions[:, i] = v_in[:, i] > threshold
            kick = (self.kick_common_v
                    + self.kick_v * (2 * int(decisions[:, i].sum()) - NDQ) / NDQ)
        return decisions

    def errors(self, tx_bits, decisions):
        """Errors of a self-seeding checker on each DQ: the best of the alignments it can lock to.

        Decision i is compared with bit i + s, for every s from -MAX_BIT_SHIFT to MAX_BIT_SHIFT,
        over the decisions MAX_BIT_SHIFT to n - MAX_BIT_SHIFT - 1.
        """
        bits = self._tx_bits(tx_bits)
        n = bits.shape[1]
        decisions = np.asarray(decisions)
        if decisions.shape != bits.shape:
            raise ValueError(f"errors: decisions of shape {decisions.shape} for bits of shape "
                             f"{bits.shape}")
        if n <= 2 * MAX_BIT_SHIFT:
            raise ValueError(f"errors: {n} bits, need more than {2 * MAX_BIT_SHIFT}")
        first, last = MAX_BIT_SHIFT, n - MAX_BIT_SHIFT
        counts = np.array([[np.count_nonzero(decisions[k, first:last]
                                             != bits[k, first + s:last + s])
                            for s in range(-MAX_BIT_SHIFT, MAX_BIT_SHIFT + 1)]
                           for k in range(NDQ)])
        return counts.min(axis=1)

    # ---- EYE, MARGIN SCAN

    def eye(self, vref_code=None, dly_code=0, nbits=127, dq=None):
        """RX-pad eye of one DQ for PRBS7 (measured as the lane measures it) and the strobe on it.

        strobe_to_centre_s is the strobe instant (the clk_r and clk_f crossings) less the eye's
        horizontal centre, the median over the decisions in the PRBS section, as the lane prints it.
        sample_to_centre_s adds the slicer's aperture centre.
        """
        if nbits < 127:
            raise ValueError(f"eye: nbits must be at least 127 (one PRBS7 period), got {nbits}")
        if dq is not None and dq not in range(NDQ):
            raise ValueError(f"eye: dq must be None or an integer from 0 to {NDQ - 1}, got {dq!r}")
        skew = 0.0 if dq is None else float(self.skew[dq])
        vref = None if vref_code is None else self._vref(vref_code)
        bits = [1 - (k % 2) for k in range(PREAMBLE)] + prbs7(nbits)
        n = len(bits)

        # Waveform
        span = max(self.rise.t_last, self.fall.t_last)
        t_tx = min(self.t_ck0_to_rise, self.t_ck0_to_fall) + skew
        t = np.arange(0.0, t_tx + (n + 1) * self.ui + span, self.ui / GRID_POINTS_PER_UI)
        v = self.pad_voltage(bits, t, skew)
        t0 = measure.find_t0(t, v, self.ui, bits, t_tx, t_tx + 8 * self.ui)
        result = measure.eye(t, v, self.ui, t0, bits, skip_bits=PREAMBLE, vref=vref)

        # Strobe
        t_strobe = self.strobe_times(n + 2 * MAX_BIT_SHIFT, dly_code)
        k = np.floor((t_strobe - t0) / self.ui).astype(int)
        use = (k >= PREAMBLE) & (k < n)
        if not use.any():
            raise ValueError(f"eye: no strobe edge at dly_code {dly_code} falls in the PRBS "
                             f"section")
        offsets = t_strobe[use] - (t0 + k[use] * self.ui) - result["t_centre"]
        strobe_to_centre = float(np.median(offsets))
        result.update(t0=t0, ui=self.ui, strobe_to_centre_s=strobe_to_centre,
                      sample_to_centre_s=strobe_to_centre + self.aperture_centre_s)
        return result

    def margin_scan(self, vref_code, dly_code, nbits=SCAN_BITS, dly_codes=None, vref_codes=None):
        """Byte errors against the strobe codes at vref_code, and the VREF codes at dly_code."""
        bits = np.array([prbs7(nbits, seed=0x7F - 11 * k) for k in range(NDQ)])
        if dly_codes is None:
            dly_codes = np.arange(self.t_pad_to_clk.size)
        if vref_codes is None:
            vref_codes = np.arange(self.vref_v.size)
        by_dly = [int(self.errors(bits, self.decide(bits, vref_code, int(c))).sum())
                  for c in dly_codes]
        by_vref = [int(self.errors(bits, self.decide(bits, int(c), dly_code)).sum())
                   for c in vref_codes]
        return {"dly_codes": dly_codes, "errors_by_dly": np.array(by_dly),
                "vref_codes": vref_codes, "errors_by_vref": np.array(by_vref),
                "vref_code": vref_code, "dly_code": dly_code,
                "bits_compared": NDQ * (nbits - 2 * MAX_BIT_SHIFT)}

    # ---- ENERGY

    def energy(self, rate_gbps=None, tx_bits=None):
        """Energy per bit of the byte, in J: an estimate from block energies, never a measurement.

        Each DQ counts whole and the byte's shared parts (DQS path, VREF) are divided by 8. Each
        rate takes the block energies measured at that rate (energy, energy_half).
        """
        rate = self.rate_gbps if rate_gbps is None else rate_gbps
        if rate not in RATES_GBPS:
            raise ValueError(f"energy: rate_gbps {rate!r} is not one of {RATES_GBPS}")
        ui = 1e-9 / rate
        if tx_bits is None:
            tx_bits = [prbs7(127)] * NDQ
        b = self._tx_bits(tx_bits)
        n = b.shape[1]
        if rate == RATES_GBPS[0]:
            e = self.params["energy"]
        elif "energy_half" in self.params:
            e = self.params["energy_half"]
        else:
            raise ValueError(f"energy_half: missing, and the block energies measured at {rate} "
                             f"Gb/s are needed")
        previous = np.concatenate((np.ones((NDQ, 1), dtype=b.dtype), b[:, :-1]), axis=1)

        lows = np.count_nonzero(b == 0)
        rises = np.count_nonzero(b > previous)
        falls = np.count_nonzero(b < previous)
        termination = lows * e["p_term_low_w"] * ui
        tx = rises * e["e_tx_rise_j"] + falls * e["e_tx_fall_j"] + NDQ * n / 4 * e["e_tx_clock_j"]
        rx = NDQ * n * e["e_rx_decision_j"]
        shared = n / 2 * e["e_dqs_cycle_j"] + n * ui * (e["p_dqs_static_w"] + e["p_vref_w"])

        per_bit = NDQ * n
        parts = {"termination": float(termination / per_bit), "tx": float(tx / per_bit),
                 "rx": float(rx / per_bit), "shared": float(shared / per_bit)}
        return dict(parts, total=sum(parts.values()), rate_gbps=rate, bits=n)

    # ---- INPUT CHECKS

    def _tx_bits(self, tx_bits):
        b = np.asarray(tx_bits)
        if b.ndim != 2 or b.shape[0] != NDQ or b.shape[1] == 0:
            raise ValueError(f"tx_bits must be an [{NDQ}, n] array of 0 and 1, got shape {b.shape}")
        if not np.isin(b, (0, 1)).all():
            raise ValueError("tx_bits must hold only 0 and 1")
        return b.astype(np.int8)

    def _vref(self, vref_code):
        if isinstance(vref_code, bool) or not isinstance(vref_code, (int, np.integer)) \
                or not 0 <= vref_code < self.vref_v.size:
            raise ValueError(f"vref_code must be an integer from 0 to {self.vref_v.size - 1}, "
                             f"got {vref_code!r}")
        return float(self.vref_v[vref_code])


# ---- COMPARISON WITH THE TRANSISTOR LANE

def lane_eye(figures, ui):
    """The transistor lane's printed figures as an eye for eye_error_pct."""
    try:
        return {"height_v": float(figures["eye_height_mv"]) * 1e-3,
                "width_ui": float(figures["eye_width_ui"]),
                "strobe_to_centre_s": float(figures["strobe_to_centre_ps"]) * 1e-12, "ui": ui}
    except KeyError as e:
        raise ValueError(f"lane_eye: the lane's figure {e.args[0]} is missing") from None


def eye_error_pct(model_eye, lane_eye):
    """Height, width and centre errors of the model eye, each in % of the transistor eye."""
    ui = lane_eye["ui"]
    if abs(model_eye["ui"] - ui) > 1e-6 * ui:
        raise ValueError(f"eye_error_pct: the eyes are at different UIs ({model_eye['ui']:.6g} "
                         f"and {ui:.6g} s)")
    for key in ("height_v", "width_ui", "strobe_to_centre_s"):
        if not math.isfinite(lane_eye[key]) or not math.isfinite(model_eye[key]):
            raise ValueError(f"eye_error_pct: {key} is not a finite number")
    if lane_eye["height_v"] <= 0 or lane_eye["width_ui"] <= 0:
        raise ValueError("eye_error_pct: the transistor eye is closed, so no error can be stated")

    # A whole-UI difference lands on a neighbouring bit, which the self-seeding checker absorbs.
    shift = (model_eye["strobe_to_centre_s"] - lane_eye["strobe_to_centre_s"]) / ui
    shift -= round(shift)
    height, width = lane_eye["height_v"], lane_eye["width_ui"]
    errors = {"height_pct": 100 * abs(model_eye["height_v"] - height) / height,
              "width_pct": 100 * abs(model_eye["width_ui"] - width) / width,
              "centre_pct": 100 * abs(shift) / width}
    errors["worst_pct"] = max(errors.values())
    return errors


# ---- PLOT

def plot_margin(scan, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    floor = 0.5 / scan["bits_compared"]
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for ax, codes, errors, label, fixed in (
            (left, scan["dly_codes"], scan["errors_by_dly"], "dly_code",
             f"vref_code {scan['vref_code']}"),
            (right, scan["vref_codes"], scan["errors_by_vref"], "vref_code",
             f"dly_code {scan['dly_code']}")):
        ax.semilogy(codes, np.maximum(errors / scan["bits_compared"], floor), lw=1.2)
        ax.axhline(floor, color="0.6", lw=0.6, ls=":")
        ax.set_xlabel(label)
        ax.set_title(f"at {fixed}", fontsize=9)
        ax.set_ylim(floor / 2, 1)
        ax.grid(True, which="major", lw=0.3)
    left.set_ylabel(f"error ratio ({scan['bits_compared']} bits, model)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---- COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bit-by-bit byte-lane model at one corner.")
    parser.add_argument("params", help="model parameter file (JSON, schema 1)")
    parser.add_argument("--vref-code", type=int, required=True)
    parser.add_argument("--dly-code", type=int, required=True)
    parser.add_argument("--plot", help="write the margin scan as a PNG")
    args = parser.parse_args(argv)
    try:
        lane = ByteLane(load_params(args.params))
        eye = lane.eye(args.vref_code, args.dly_code)
        energy = lane.energy()
        energy_half = (lane.energy(rate_gbps=RATES_GBPS[1]) if "energy_half" in lane.params
                       else None)
        bits = np.array([prbs7(SCAN_BITS, seed=0x7F - 11 * k) for k in range(NDQ)])
        errors = lane.errors(bits, lane.decide(bits, args.vref_code, args.dly_code))
    except ValueError as e:
        print(f"lane_model: {e}", file=sys.stderr)
        return 1
    figures = {
        "model_eye_height_mv": eye["height_v"] * 1e3,
        "model_eye_width_ui": eye["width_ui"],
        "model_strobe_to_centre_ps": eye["strobe_to_centre_s"] * 1e12,
        "model_errors": int(errors.sum()),
        "model_bits": NDQ * (SCAN_BITS - 2 * MAX_BIT_SHIFT),
        "model_noise_mv_rms": lane.noise_v_rms * 1e3,
        "model_energy_pj_bit": energy["total"] * 1e12,
    }
    if energy_half:
        figures["model_energy4_pj_bit"] = energy_half["total"] * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        plot_margin(lane.margin_scan(args.vref_code, args.dly_code), args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
