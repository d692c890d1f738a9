#!/usr/bin/env python3
"""The transistor lane at one corner: PRBS7 at 8.0 Gb/s from ser4 to the slicers, one DQ and the DQS path."""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure as ms  # noqa: E402
from model.bench_timing import DATA_LAUNCH, DQS_LAUNCH, UI  # noqa: E402
from benches.spice_run import BenchError, run_deck, write_spiceinit  # noqa: E402

TCK = 4 * UI                 # ck0 period, 2 GHz quadrature clocks
T0 = 100e-12                 # first ck0 rising edge starts here (mid-swing at T0 + 10 ps)
TEDGE = 20e-12               # bench clock and data edges
PREAMBLE = 16                # 1010... bits before the PRBS: settling, and the duty-cycle section
DUTY_SKIP = 8                # preamble bits left out of the duty measurement (channel settling)
STATED_OFFSET = 15e-3        # slicer_r +15 mV, slicer_f -15 mV, as bench sources in series with inn
BLOCKS = ("ser4", "predrv", "drvleg", "dqsrx", "dqsdly", "slicer", "vrefdac")
CODE_KEYS = ("zpu", "zpd", "vgp", "vgn", "vref", "dqsdly")
# The stand-ins' own timing (bench test only): the strobe delay that centres their eye (from the
# behavioural run of tests/test_lane_behav.py).
BEHAV_DQSDLY = 72e-12


def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), n bits, from a non-zero 7-bit seed."""
    state, out = seed & 0x7F, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return out


def bits_pattern(n_prbs):
    """Preamble 1010..., then PRBS7, padded with PRBS7 to whole nibbles plus two spare nibbles."""
    pre = [1 - (k % 2) for k in range(PREAMBLE)]
    total = PREAMBLE + n_prbs
    total += (-total) % 4 + 8
    return pre + prbs7(total - PREAMBLE)


def pwl(values, times, lo, hi):
    """PWL text for a digital level sequence changing at the given times with TEDGE edges."""
    pts = [(0.0, hi if values[0] else lo)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = times[k]
            pts.append((t, hi if values[k - 1] else lo))
            pts.append((t + TEDGE, hi if values[k] else lo))
    return " ".join(f"{t:.6e} {v}" for t, v in pts)


def code_nets(value, width):
    return ["hi" if (value >> k) & 1 else "lo" for k in range(width)]


def deck(args, bits, tstop, behav, c):
    """The corner's whole lane deck as text, on the codes c."""
    name = {b: (b + "_behav" if b in behav else b) for b in BLOCKS}
    drv = "drv_behav" if "drvleg" in behav else "drv"
    odt = "odt_behav" if "drvleg" in behav else "odt"
    vdd = "{vdd}"
    zpu = " ".join(code_nets(c["zpu"], 6))
    zpd = " ".join(code_nets(c["zpd"], 6))
    vgp = " ".join("hi" if b else "lo" for b in c["vgp"])
    vgn = " ".join("hi" if b else "lo" for b in c["vgn"])
    vref = " ".join(code_nets(c["vref"], 6))
    dly = " ".join(code_nets(c["dqsdly"], 8))
    L = []
    a = L.append
    a(f"* coolant-dq lane at corner {os.environ.get('SIGNOFF_CORNER', '?')}: PRBS7 at 8.0 Gb/s, one DQ and DQS")
    a(f".include {args.header}")
    a(f".include {args.netlist}")
    if drv == "drv":
        a(f".include {ROOT}/blocks/drv.sp")
        a(f".include {ROOT}/blocks/odt.sp")
    a(f".include {ROOT}/channel/channel.sp")
    if behav:
        a(f".include {ROOT}/benches/behav/behav.sp")
    if "ser4" not in behav:
        a(f".include {ROOT}/benches/drivers.sp")
    a("* Supplies, one source for each energy share (architecture, Measurements: energy)")
    a(f"Vtx vtx 0 {vdd}       $ ser4, predrv, drv: the DQ transmitter")
    a(f"Vodt vodt 0 {vdd}     $ DQ receive termination")
    a(f"Vrx vrx 0 {vdd}       $ the lane's two slicers")
    a(f"Vvref vvref 0 {vdd}   $ vrefdac, shared by the byte (counted /8)")
    a(f"Vdqs vdqs 0 {vdd}     $ DQS path: termination, dqsrx, dqsdly (counted /8)")
    a(f"Vdum vdum 0 {vdd}     $ the 14 dummy slicers (not counted; their strobe load is)")
    a(f"Vctl hi 0 {vdd}       $ static code and enable levels from the logic")
    a("Vlo lo 0 0")
    # Clocks and data reach ser4 through drivers with the kit's cell sizes (the clock tree's and the
    # logic's port buffers), so its pins see real edges and a real source impedance.
    buf = (lambda src, pin, size: a(f"xb{pin} {src} {pin} vtx 0 bufx{size}")) if "ser4" not in behav \
        else (lambda src, pin, size: a(f"Rb{pin} {src} {pin} 1"))
    a("* 2 GHz quadrature clocks")
    for k, nm in enumerate(("ck0", "ck90", "ck180", "ck270")):
        td = T0 + k * UI
        a(f"V{nm} {nm}_src 0 pulse(0 {vdd} {td:.4e} {TEDGE:.1e} {TEDGE:.1e} {TCK/2 - TEDGE:.4e} {TCK:.4e})")
        buf(f"{nm}_src", nm, 4)
    nib = len(bits) // 4
    launch = [T0 + 10e-12 + k * TCK + DATA_LAUNCH for k in range(nib)]
    for i in range(4):
        vals = [bits[4 * k + i] for k in range(nib)]
        a(f"Vd{i} d{i}_src 0 pwl({pwl(vals, launch, 0, args.vdd)})")
        buf(f"d{i}_src", f"d{i}", 2)
    a("* DQ transmitter")
    a(f"xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 hi dout vtx 0 {name['ser4']}")
    a(f"xpre dout hi {vgp} {vgn} gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vtx 0 {name['predrv']}")
    a(f"xdrv gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 {zpu} {zpd} pad_tx vtx 0 {drv}")
    a("xpadt pad_tx vtx 0 pad")
    a("xchq pad_tx pad_rx channel")
    a("xpadr pad_rx vodt 0 pad")
    a(f"xodt pad_rx hi {zpu} vodt 0 {odt}")
    a("* DQS: bench source behind 40 ohm, edge-aligned with DQ at the TX pad, through two channel copies")
    # The DQS source leaves at a fixed time after ck0 at every corner (written once, read by the model)
    tdqs = T0 + 10e-12 + TCK + DQS_LAUNCH - TEDGE / 2
    a(f"Vdqst st 0 pulse(0 {vdd} {tdqs:.4e} {TEDGE:.1e} {TEDGE:.1e} {UI - TEDGE:.4e} {2*UI:.4e})")
    a(f"Vdqsc sc 0 pulse({vdd} 0 {tdqs:.4e} {TEDGE:.1e} {TEDGE:.1e} {UI - TEDGE:.4e} {2*UI:.4e})")
    a("Rst st dqst_tx 40")
    a("Rsc sc dqsc_tx 40")
    a("xpst dqst_tx vdqs 0 pad")
    a("xpsc dqsc_tx vdqs 0 pad")
    a("xcht dqst_tx dqst_rx channel")
    a("xchc dqsc_tx dqsc_rx channel")
    a("xprt dqst_rx vdqs 0 pad")
    a("xprc dqsc_rx vdqs 0 pad")
    a(f"xodtt dqst_rx hi {zpu} vdqs 0 {odt}")
    a(f"xodtc dqsc_rx hi {zpu} vdqs 0 {odt}")
    a(f"xdqsrx dqst_rx dqsc_rx hi dqs_cmos vdqs 0 {name['dqsrx']}")
    inst = f" dly={BEHAV_DQSDLY:.4e}" if "dqsdly" in behav else ""
    a(f"xdly dqs_cmos hi lo {dly} clk_r clk_f vdqs 0 {name['dqsdly']}{inst}")
    a("Ccapr clk_r 0 2f   $ the logic's capture clock on each strobe phase (stand-in)")
    a("Ccapf clk_f 0 2f")
    a("* VREF and the slicers; the stated 15 mV offsets as bench sources in series with inn")
    a(f"xvref {vref} hi vref vvref 0 {name['vrefdac']}")
    a("Voffr vref_r vref 15m")
    a("Vofff vref_f vref -15m")
    a(f"xslr pad_rx vref_r clk_r rx_r rx_rb vrx 0 {name['slicer']}")
    a(f"xslf pad_rx vref_f clk_f rx_f rx_fb vrx 0 {name['slicer']}")
    a("Cqr rx_r 0 1f   $ capture flop input (stand-in)")
    a("Cqf rx_f 0 1f")
    a("* The byte's 14 other slicers: two copies of 7 times the size on VREF and the strobe, inputs from a copy of the pad")
    a("Edum pad_dum 0 pad_rx 0 1")
    for k, ck in enumerate(("clk_r", "clk_f")):
        a(f"xdum{k} pad_dum vref {ck} dq{k} dqb{k} vdum 0 {name['slicer']} m=7")
        a(f"Cdq{k} dq{k} 0 7f")
    vecs = ("v(pad_tx) v(pad_rx) v(clk_r) v(clk_f) v(rx_r) v(rx_f) v(vref) v(dqst_tx) v(dqsc_tx) "
            "i(vtx) i(vodt) i(vrx) i(vvref) i(vdqs)")
    a(".option klu   $ KLU: about 17 % faster than Sparse 1.3 on this deck (151 to 125 s, tt, 3 ns)")
    a(".control")
    a("set wr_singlescale")
    a("set wr_vecnames")
    a("set numdgt=12")
    a(f"save {vecs}")   # only what is measured: the channel copies alone hold ~1 GB a copy otherwise
    a(f"tran {args.tstep:.3e} {tstop:.6e} 0 {args.tmax:.3e}")
    a(f"linearize {vecs}")   # a uniform grid at tstep: strictly increasing time for the measurements
    a(f"wrdata lane.dat {vecs}")
    a("echo LANE_TRAN_DONE")
    a(".endc")
    a(".end")
    return "\n".join(L) + "\n", vecs.split()


def fail(msg):
    print(f"lane: error: {msg}", file=sys.stderr)
    sys.exit(1)


def read_codes(path):
    """Codes from a JSON file, every key present and in range."""
    import json
    try:
        with open(path) as f:
            c = json.load(f)
    except (OSError, ValueError) as exc:
        fail(f"cannot read codes from {path}: {exc}")
    widths = {"zpu": 6, "zpd": 6, "vref": 6, "dqsdly": 8}
    for key in CODE_KEYS:
        if key not in c:
            fail(f"codes file {path} has no '{key}'")
    for key, width in widths.items():
        if not isinstance(c[key], int) or not 0 <= c[key] < (1 << width):
            fail(f"code {key} = {c[key]!r} is not an integer of {width} bits")
    for key in ("vgp", "vgn"):
        if not (isinstance(c[key], list) and len(c[key]) == 3 and all(b in (0, 1) for b in c[key])):
            fail(f"code {key} = {c[key]!r} is not three bits [segment 1, 2, 3]")
    return c


def model_steps():
    """The model bench's steps at this corner (block runs, model, the logic trained on it)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    result = bench.main([])
    if not result:
        fail("the model steps returned nothing")
    if result["trained"]["logic_train_failures"]:
        print("lane: the logic's training case failed at this corner; the lane runs on its codes",
              file=sys.stderr)
    return result


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--bits", type=int, default=127,
                   help="PRBS7 bits after the preamble (>= 127; one CPU-bound lane costs ~4 s a bit)")
    p.add_argument("--behav", default="", help="comma list of blocks to replace by stand-ins, or 'all'")
    p.add_argument("--tstep", type=float, default=0.5e-12, help="output grid of the measured waveforms")
    p.add_argument("--tmax", type=float, default=2e-12,
                   help="largest time step: 2 ps moved the pads by <= 8 mV on edges (<= 1 ps) against 1 ps, "
                        "and cut the run by a quarter (tt, 3 ns; Design failures, Lane bench)")
    p.add_argument("--plot", default="eye.png", help="eye plot, written in the run folder")
    p.add_argument("--codes", help="JSON file of codes (zpu, zpd, vgp, vgn, vref, dqsdly) in place of "
                                   "the logic's, for the bench's own test and for development runs")
    args = p.parse_args()
    if args.bits < 127:
        fail("--bits must be at least 127 (one whole PRBS7 period)")
    behav = set(BLOCKS) if args.behav == "all" else {b for b in args.behav.split(",") if b}
    unknown = behav - set(BLOCKS)
    if unknown:
        fail(f"unknown block(s) for --behav: {', '.join(sorted(unknown))}")
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(var):
            fail(f"${var} is not set: run this through `signoff sim signoff/coolant_dq.toml lane` or `make lane`")
    args.header, args.netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for f in (args.header, args.netlist):
        if not os.path.isfile(f):
            fail(f"missing file {f}")
    try:
        args.vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    work = os.environ["SIGNOFF_DIR"]

    bits = bits_pattern(args.bits)
    # Ends 1 ns after the last judged bit leaves ser4's slot: covers the TX latency (~110..150 ps), the
    # channel (137 ps), the strobe path and the read of the last decision, at every corner.
    tstop = T0 + 10e-12 + TCK + (PREAMBLE + args.bits) * UI + 1.0e-9
    steps = None if args.codes else model_steps()
    codes = read_codes(args.codes) if args.codes else steps["codes"]
    text, vecs = deck(args, bits, tstop, behav, codes)
    write_spiceinit(work)
    try:
        _, cpu = run_deck(work, "lane", text, "LANE_TRAN_DONE")   # time bound: the bench's minutes
    except BenchError as e:
        fail(str(e))

    try:
        d = ms.load_wrdata(os.path.join(work, "lane.dat"), 1 + len(vecs))
    except ms.MeasureError as e:
        fail(str(e))
    t = d[:, 0]
    if t[-1] < tstop * (1 - 1e-6):
        fail(f"transient ended at {t[-1]:.4e} s, before {tstop:.4e} s")
    col = {v: d[:, k + 1] for k, v in enumerate(vecs)}
    vtx, vrx = col["v(pad_tx)"], col["v(pad_rx)"]
    n_all = len(bits) - 8            # the two spare nibbles at the end are not judged
    prbs = slice(PREAMBLE, PREAMBLE + args.bits)
    slot0 = T0 + 10e-12 + TCK        # ck0 edge that starts slot 0 of nibble 0
    try:
        # Where bit 0 starts at each pad: searched around the expected latency.
        t0_tx = ms.find_t0(t, vtx, UI, bits[:n_all], slot0, slot0 + 8 * UI)
        t0_rx = ms.find_t0(t, vrx, UI, bits[:n_all], t0_tx, t0_tx + 8 * UI)
        # Eye at the RX pad over the PRBS section (the preamble is settling).
        # Eye width at the trained VREF (the mean of the vref net over the PRBS section).
        judged = (t >= t0_rx + PREAMBLE * UI) & (t <= t0_rx + (PREAMBLE + args.bits) * UI)
        vref_v = float(np.mean(col["v(vref)"][judged]))
        mid = ms.eye(t, vrx, UI, t0_rx, bits[:PREAMBLE + args.bits], skip_bits=PREAMBLE)
        ey = ms.eye(t, vrx, UI, t0_rx, bits[:PREAMBLE + args.bits], skip_bits=PREAMBLE, vref=vref_v)
        # Duty cycle of the 1010 preamble at the RX pad, at the mid-level of the settled swing.
        du = ms.duty(t, vrx, t0_rx + DUTY_SKIP * UI, t0_rx + PREAMBLE * UI, mid["vref"])
        # Energy over the PRBS section, timed at the TX pad.
        ta, tb = t0_tx + PREAMBLE * UI, t0_tx + (PREAMBLE + args.bits) * UI
        e = {k: ms.energy(t, np.full_like(t, args.vdd), col[f"i({k})"], ta, tb, args.bits)
             for k in ("vtx", "vodt", "vrx", "vvref", "vdqs")}
    except ms.MeasureError as exc:
        fail(f"measurement refused: {exc}")
    e_bit = e["vtx"] + e["vodt"] + e["vrx"] + (e["vvref"] + e["vdqs"]) / 8

    # Decisions: each rising edge of clk_r (clk_f) makes slicer_r (slicer_f) decide the bit whose
    # RX-pad UI holds that instant; its q is read 0.8 UI later, before the slicer decides again.
    errors, compared, offsets, volt_margins = 0, 0, [], []
    vmid = args.vdd / 2
    for clk, q, offset in (("v(clk_r)", "v(rx_r)", STATED_OFFSET), ("v(clk_f)", "v(rx_f)", -STATED_OFFSET)):
        ck = col[clk]
        up = np.nonzero((ck[:-1] < vmid) & (ck[1:] >= vmid))[0]
        for i in up:
            tc = t[i] + (vmid - ck[i]) * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i])
            k = int(np.floor((tc - t0_rx) / UI))
            if not (prbs.start <= k < prbs.stop):
                continue
            tq = tc + 0.8 * UI
            if tq > t[-1]:
                fail("a decision falls after the end of the transient")
            got = 1 if np.interp(tq, t, col[q]) > vmid else 0
            errors += got != bits[k]
            compared += 1
            # The slicer's threshold is VREF plus its stated offset, at the decision instant.
            v_pad = np.interp(tc, t, vrx) - np.interp(tc, t, col["v(vref)"]) - offset
            volt_margins.append(v_pad if bits[k] else -v_pad)
            offsets.append(tc - (t0_rx + k * UI) - ey["t_centre"])
    if compared == 0:
        fail("no slicer decision fell inside the PRBS section (strobe missing?)")
    # DQS edges against the DQ bit boundaries at the TX pad (edge-aligned by construction at tt).
    xs, _ = ms.crossings(t, col["v(dqst_tx)"] - col["v(dqsc_tx)"], 0.0, ta, tb)
    if len(xs) < 8:
        fail("the DQS pair does not toggle at the TX pads")
    dqs_skew = float(np.median((xs - t0_tx + UI / 2) % UI - UI / 2))

    out = {
        "prbs_errors": errors,
        "prbs_bits": compared,
        "eye_height_mv": ey["height_v"] * 1e3,
        "eye_width_ui": ey["width_ui"],
        "energy_pj_bit": e_bit * 1e12,
        "duty_pct": du,
        "e_tx_pj_bit": e["vtx"] * 1e12,
        "e_odt_pj_bit": e["vodt"] * 1e12,
        "e_rx_pj_bit": e["vrx"] * 1e12,
        "e_share_pj_bit": (e["vvref"] + e["vdqs"]) / 8 * 1e12,
        "eye_vref_mv": ey["vref"] * 1e3,
        "strobe_to_centre_ps": float(np.median(offsets)) * 1e12,
        "dqs_dq_skew_ps": dqs_skew * 1e12,
        "tx_latency_ps": (t0_tx - slot0) * 1e12,
        "cpu_s": cpu,
        "cpu_s_per_bit": cpu / (PREAMBLE + args.bits),   # a bit sent through the lane, preamble included
    }
    strobe = float(np.median(offsets))
    out["eye_vref_mv"] = vref_v * 1e3
    out["sample_margin_ps"] = (ey["width_ui"] * UI / 2 - abs(strobe)) * 1e12
    out["sample_margin_mv"] = min(volt_margins) * 1e3
    if steps:
        out |= comparison(steps, out)
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    try:
        plot_eye(os.path.join(work, args.plot), t, vrx, t0_rx, args, ey)
    except Exception as exc:  # the figures stand; a missing plot is reported, not hidden
        fail(f"eye plot not written: {exc}")


def comparison(steps, lane):
    """The model's eye and strobe position against the transistor lane's, at the trained codes."""
    from model.lane_model import eye_error_pct, lane_eye
    try:
        err = eye_error_pct(steps["model"]["_eye"], lane_eye(lane, UI))
    except ValueError as exc:
        fail(f"model comparison refused: {exc}")
    model_strobe = steps["model"]["model_strobe_to_centre_ps"]
    return {"model_eye_err_pct": err["worst_pct"], "model_eye_height_err_pct": err["height_pct"],
            "model_eye_width_err_pct": err["width_pct"], "model_eye_centre_err_pct": err["centre_pct"],
            "model_strobe_to_centre_ps": model_strobe,
            "strobe_model_err_pct": err["centre_pct"]}


def plot_eye(path, t, v, t0, args, ey):
    """RX-pad eye as a density plot of the folded PRBS section (small PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    xs, ys = [], []
    grid = np.arange(-0.5, 1.5, 1 / 200) * UI
    for k in range(PREAMBLE, PREAMBLE + args.bits - 1):
        xs.append(grid)
        ys.append(np.interp(t0 + k * UI + grid, t, v))
    x, y = np.concatenate(xs) * 1e12, np.concatenate(ys) * 1e3
    fig, ax = plt.subplots(figsize=(6.0, 3.8), dpi=90)
    h, xe, ye = np.histogram2d(x, y, bins=(150, 90))
    ax.imshow(np.ceil(np.log1p(h.T) * 2) / 2, origin="lower", aspect="auto", cmap="Blues",
              interpolation="nearest",
              extent=(xe[0], xe[-1], ye[0], ye[-1]))
    ax.axhline(ey["vref"] * 1e3, color="k", lw=0.6, ls=":")
    ax.axvline(ey["t_centre"] * 1e12, color="tab:red", lw=0.6, ls=":")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ax.set_title(f"RX pad eye, lane at {corner}, {args.bits} PRBS7 bits: {ey['height_v']*1e3:.0f} mV, "
                 f"{ey['width_ui']:.2f} UI (benches/lane.py)", fontsize=8)
    ax.set_xlabel("time in the UI (ps)")
    ax.set_ylabel("RX pad (mV)")
    fig.tight_layout()
    tmp = path + ".tmp.png"
    fig.savefig(tmp)
    plt.close(fig)
    os.replace(tmp, path)


if __name__ == "__main__":
    main()
