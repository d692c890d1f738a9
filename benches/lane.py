#!/usr/bin/env python3
"""The transistor lane at one corner: PRBS7 at 8.0 Gb/s (or 4.0 Gb/s with --half) from ser4 to the slicers, one DQ and the DQS path."""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure as ms  # noqa: E402
from model.bench_timing import DATA_LAUNCH, DQS_LAUNCH, UI  # noqa: E402
from model.params import ZQ_BITS  # noqa: E402
from benches.spice_run import BenchError, run_deck, write_spiceinit  # noqa: E402
from benches.kitcell import KitCellError, multiplied  # noqa: E402

TCK = 4 * UI                 # ck0 period, 2 GHz quadrature clocks (1 GHz with --half)
T0 = 100e-12                 # first ck0 rising edge starts here (mid-swing at T0 + 10 ps)
TEDGE = 20e-12               # bench clock and data edges
QUIET = 10                   # DQ bits held high (a quiet POD line) before bit 0 of the burst
PREAMBLE = 16                # 1010... bits that open the burst: settling, and the duty-cycle section
DUTY_SKIP = 8                # of these, left out of the duty measurement (channel settling)
STROBE_PREAMBLE = 8          # strobe edges before bit 0 (4 tCK, the longest DDR5 read preamble)
STROBE_POSTAMBLE = 4         # strobe edges at least after the last bit (2 tCK)
T_DLY_CODE = 200e-12         # dqsdly's code lines rise here, 0.6 ns before the gate's enable
STATED_OFFSET = 15e-3        # slicer_r +15 mV, slicer_f -15 mV, as bench sources in series with inn
FLOP = "DFFHQNx1_ASAP7_75t_L"   # the logic's capture flop (ports VSS VDD CLK D QN)
BLOCKS = ("ser4", "predrv", "drvleg", "dqsrx", "dqsdly", "slicer", "vrefdac")
CODE_KEYS = ("zpu", "zpd", "vgp", "vgn", "vref", "dqsdly")
# The byte's other DQ pads, as the 14 dummy slicers see them: the model's predicted pad behind the
# pad's source impedance, the channel's 45 ohm in parallel with the 60 ohm termination.
PAD_SOURCE_OHM = 45.0 * 60.0 / (45.0 + 60.0)
OTHER_DQ = 7
REPLAY_STEP = 2e-12          # grid of the replayed pad waveform, before its flat parts are thinned
REPLAY_TOL = 1e-3            # largest departure of the thinned PWL from that grid, V
PAD_F = 200e-15 + 0.15e-15   # the pad cell's capacitance and wire load at cscale = 1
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
    """A read burst on a quiet line: QUIET ones, then 1010... and PRBS7, then ones to whole nibbles
    plus two spare nibbles."""
    burst = [1 - (k % 2) for k in range(PREAMBLE)] + prbs7(n_prbs)
    total = QUIET + len(burst)
    total += (-total) % 4 + 8
    return [1] * QUIET + burst + [1] * (total - QUIET - len(burst))


def strobe_slots(n_prbs):
    """Slots of the strobe's first and last edge: STROBE_PREAMBLE edges before bit 0 of the burst
    and at least STROBE_POSTAMBLE after its last bit, an even count so the pair ends where it
    started (dqs_t low)."""
    first = QUIET - STROBE_PREAMBLE
    last = QUIET + PREAMBLE + n_prbs - 1 + STROBE_POSTAMBLE
    last += (last - first + 1) % 2
    return first, last


def strobe_pwl(first, last, t_first, lo, hi):
    """dqs_t as PWL text: low, edges k = 0 .. last - first at t_first + k UI (ramp starts), rising
    first, then low."""
    pts = [(0.0, lo)]
    level = lo
    for k in range(last - first + 1):
        t = t_first + k * UI
        new = hi if level == lo else lo
        pts += [(t, level), (t + TEDGE, new)]
        level = new
    return " ".join(f"{t:.6e} {v}" for t, v in pts)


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


RUN_IN = "optran 1 0 0 100p 100n 2n"
RUN_IN_RETRY = ("50p", "20p", "10p")   # run-in steps tried in turn where the 100 ps run-in fails


def deck(args, bits, tstop, behav, c, replay):
    """The corner's whole lane deck as text, on the codes c; replay is the dummy pads' PWL text."""
    name = {b: (b + "_behav" if b in behav else b) for b in BLOCKS}
    flop = "dff_behav" if "slicer" in behav else FLOP
    drv = "drv_behav" if "drvleg" in behav else "drv"
    odt = "odt_behav" if "drvleg" in behav else "odt"
    vdd = "{vdd}"
    zpu = " ".join(code_nets(c["zpu"], ZQ_BITS))
    zpd = " ".join(code_nets(c["zpd"], ZQ_BITS))
    vgp = " ".join("hi" if b else "lo" for b in c["vgp"])
    vgn = " ".join("hi" if b else "lo" for b in c["vgn"])
    vref = " ".join(code_nets(c["vref"], 6))
    dly = " ".join(code_nets(c["dqsdly"], 8)).replace("hi", "dlyhi")
    L = []
    a = L.append
    a(f"* coolant-dq lane at corner {os.environ.get('SIGNOFF_CORNER', '?')}: PRBS7 at {rate_gbps():.1f} Gb/s, one DQ and DQS")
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
    a(f"Vdum vdum 0 {vdd}     $ the 14 dummy slicers and their flops (not counted; their strobe load is)")
    a(f"Vctl hi 0 {vdd}       $ static code and enable levels from the logic")
    a("Vlo lo 0 0")
    # Clocks and data reach ser4 through drivers with the kit's cell sizes (the clock tree's and the
    # logic's port buffers), so its pins see real edges and a real source impedance.
    buf = (lambda src, pin, size: a(f"xb{pin} {src} {pin} vtx 0 bufx{size}")) if "ser4" not in behav \
        else (lambda src, pin, size: a(f"Rb{pin} {src} {pin} 1"))
    a(f"* {1e-9 / TCK:.0f} GHz quadrature clocks")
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
    a("* DQS: a read burst from a quiet strobe; bench source behind 40 ohm, edge-aligned with DQ at")
    a("* the TX pad, through two channel copies")
    # The DQS source's edges leave at a fixed time after ck0 at every corner (written once, read by
    # the model). The pair is held quiet (dqs_t low, dqs_c high) from the operating point.
    first, last = strobe_slots(args.bits)
    t_first = T0 + 10e-12 + TCK + DQS_LAUNCH - TEDGE / 2 + first * UI
    a(f"Vdqst st 0 pwl({strobe_pwl(first, last, t_first, 0, args.vdd)})")
    a(f"Vdqsc sc 0 pwl({strobe_pwl(first, last, t_first, args.vdd, 0)})")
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
    # The logic raises the gate's enable one UI before the first preamble edge leaves the TX pad;
    # the gate takes it on the first falling edge that reaches it, inside the preamble.
    t_en = t_first - UI
    a(f"Ven en_src 0 pwl(0 0 {t_en:.6e} 0 {t_en + TEDGE:.6e} {vdd})")
    # dqsdly's code is loaded after the operating point, with the strobe quiet and the gate closed,
    # because the transient operating point fails with code bit 7 set (timestep too small at tt
    # on code 188) and finds the point with the code at 0.
    if T_DLY_CODE + TEDGE >= t_en:
        fail("dqsdly's code would load after the gate's enable")
    a(f"Vdly dlyhi 0 pwl(0 0 {T_DLY_CODE:.4e} 0 {T_DLY_CODE + TEDGE:.4e} {vdd})")
    buf("en_src", "en", 2)
    inst = f" dly={BEHAV_DQSDLY:.4e}" if "dqsdly" in behav else ""
    half = "hi" if args.half else "lo"
    a(f"xdly dqs_cmos en {half} {dly} clk_r clk_f vdqs 0 {name['dqsdly']}{inst}")
    a("* VREF and the slicers; the stated 15 mV offsets as bench sources in series with inn")
    a(f"xvref {vref} hi vref vvref 0 {name['vrefdac']}")
    a("Voffr vref_r vref 15m")
    a("Vofff vref_f vref -15m")
    a(f"xslr pad_rx vref_r clk_r rx_r rx_rb vrx 0 {name['slicer']}")
    a(f"xslf pad_rx vref_f clk_f rx_f rx_fb vrx 0 {name['slicer']}")
    a("* The logic's capture flops, each on its slicer's output and its strobe phase")
    a(f"xcapr 0 vrx clk_r rx_r cap_r {flop}")
    a(f"xcapf 0 vrx clk_f rx_f cap_f {flop}")
    a(f"* The byte's other {2 * OTHER_DQ} slicers: two copies of {OTHER_DQ} times the size on VREF and the strobe.")
    a(f"* Their pads replay the model's predicted DQ pad behind {OTHER_DQ} pad source impedances in parallel.")
    a(f"Vrep rep_src 0 pwl({replay})")
    a(f"Rrep rep_src pad_dum {PAD_SOURCE_OHM / OTHER_DQ:.4g}")
    for k in range(OTHER_DQ):
        a(f"xpadd{k} pad_dum vdum 0 pad")
    # The seven capture flops of a copy share D, the clock and the supplies, so they are one kit flop
    # times seven (the stand-in flop has no such form and stays seven).
    if flop == FLOP:
        dummy_flop, flop_text = multiplied(open(args.netlist).read(), FLOP, OTHER_DQ)
        a(flop_text.rstrip("\n"))
    for k, ck in enumerate(("clk_r", "clk_f")):
        a(f"xdum{k} pad_dum vref {ck} dq{k} dqb{k} vdum 0 {name['slicer']} m={OTHER_DQ}")
        if flop == FLOP:
            a(f"xcapd{k} 0 vdum {ck} dq{k} capd{k} {dummy_flop}")
            continue
        for j in range(OTHER_DQ):
            a(f"xcapd{k}_{j} 0 vdum {ck} dq{k} capd{k}_{j} {flop}")
    vecs = ("v(pad_tx) v(pad_rx) v(clk_r) v(clk_f) v(rx_r) v(rx_f) v(vref) v(dqst_tx) v(dqsc_tx) "
            "i(vtx) i(vodt) i(vrx) i(vvref) i(vdqs)")
    a(".option klu   $ KLU: about 17 % faster than Sparse 1.3 on this deck (151 to 125 s, tt, 3 ns)")
    a(".control")
    # Where Newton fails to find the operating point, a 100 ns transient with the supplies ramped
    # over 2 ns finds it and settles VREF's decoupling in its first 20 ns. Gmin and source stepping
    # are skipped, because they failed at tt after about 100 CPU-s and, where one converges, it can
    # leave a slicer latch in its other state. A 50 ns run-in left the pre-driver's slow nodes
    # unsettled and moved the TX energy by 0.6 %.
    a(RUN_IN)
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


def strobe_edges(t, clk_r, clk_f, vmid):
    """Every strobe edge in time order as (instant, phase): the rising vdd/2 crossings of clk_r
    (phase 0) and of clk_f (phase 1), linearly interpolated."""
    out = []
    for phase, ck in enumerate((clk_r, clk_f)):
        up = np.nonzero((ck[:-1] < vmid) & (ck[1:] >= vmid))[0]
        out += [(t[i] + (vmid - ck[i]) * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i]), phase) for i in up]
    return sorted(out)


def rate_gbps():
    return 1e-9 / UI


def replay_pwl(params_path, codes, bits, t_origin, tstop):
    """The model's predicted DQ pad on these codes as the dummy pads' source, PWL text.

    The source sits behind the pads' source resistance and in front of their capacitance, so it
    carries v + R C dv/dt: unloaded, the dummy pad node then follows the predicted pad itself.
    """
    from model.lane_model import ByteLane
    from model.params import load_params
    params = load_params(params_path)
    lane = ByteLane(params, rate_gbps=rate_gbps())
    lane.set_tx_codes(codes["zpu"], codes["zpd"], sum(b << k for k, b in enumerate(codes["vgn"])),
                      sum(b << k for k, b in enumerate(codes["vgp"])))
    t = np.arange(0.0, tstop - t_origin, REPLAY_STEP)
    v = lane.pad_voltage(bits, t)
    v = v + PAD_SOURCE_OHM * PAD_F * params["cscale"] * np.gradient(v, t)
    # Every PWL corner is a breakpoint that cuts the solver's step, so only the corners that the
    # waveform needs are kept.
    keep = thin(t, v, REPLAY_TOL)
    pts = [f"0 {v[0]:.5f}"] + [f"{t_origin + t[k]:.6e} {v[k]:.5f}" for k in keep]
    return " ".join(pts)


def thin(t, v, tol):
    """Indices of the samples that a PWL needs to stay within tol of every sample: greedy, each kept
    point as far on as the chord from the last one allows."""
    keep, last, n = [0], 0, len(t)
    while last < n - 1:
        step = 1
        # the longest chord from `last` that stays within tol, by doubling then bisection
        def fits(end):
            seg = slice(last, end + 1)
            chord = v[last] + (v[end] - v[last]) * (t[seg] - t[last]) / (t[end] - t[last])
            return np.max(np.abs(chord - v[seg])) <= tol
        while last + 2 * step < n and fits(last + 2 * step):
            step *= 2
        lo, hi = last + step, min(last + 2 * step, n - 1)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if fits(mid):
                lo = mid
            else:
                hi = mid
        last = hi if fits(hi) else lo
        keep.append(last)
    return keep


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


def model_steps(half=False):
    """The model bench's steps at this corner (block runs, model, the logic trained on it); with
    half, all of them, the half-rate training included, and its codes."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    result = bench.main([] if half else ["--lane-steps"])
    if not result:
        fail("the model steps returned nothing")
    if half:
        if "half_codes" not in result:
            fail("the model steps returned no half-rate codes")
        result["codes"] = result["half_codes"]
    elif result["trained"]["logic_train_failures"]:
        print("lane: the logic's training case failed at this corner; the lane runs on its codes",
              file=sys.stderr)
    return result


def main():
    global UI, TCK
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
    p.add_argument("--params", help="with --codes: the model's parameter file whose predicted pad the "
                                    "dummy slicers' pads replay")
    p.add_argument("--half", action="store_true",
                   help="4.0 Gb/s: 1 GHz quadrature clocks, a 2 GHz strobe and dqsdly half = 1, on the "
                        "model bench's half-rate codes (make lane-half, outside CI)")
    args = p.parse_args()
    if args.half:
        # Every time of the deck and of the measurements follows the UI and the ck0 period.
        UI, TCK = 2 * UI, 2 * TCK
    if bool(args.codes) != bool(args.params):
        fail("--codes and --params go together (the dummy pads replay the model's pad on those codes)")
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
    # Ends 1.2 ns after the strobe's last source edge (2.4 ns at half rate, where the strobe path's
    # code steps double): covers the channel (150 ps), a strobe path of up to 1 ns (ss at code 255
    # is 1.1 ns from the pad), and the read of the last decision, so the last strobe edge is in the
    # waveform and counting back from it names every edge's slot.
    slot0 = T0 + 10e-12 + TCK        # ck0 edge that starts slot 0 of nibble 0
    burst = slice(QUIET, QUIET + PREAMBLE + args.bits)
    prbs = slice(QUIET + PREAMBLE, burst.stop)
    first, last = strobe_slots(args.bits)
    tstop = slot0 + DQS_LAUNCH + last * UI + 1.2e-9 * (2 if args.half else 1)
    steps = None if args.codes else model_steps(args.half)
    codes = read_codes(args.codes) if args.codes else steps["codes"]
    try:
        replay = replay_pwl(args.params or steps["params"], codes, bits, slot0, tstop)
    except (OSError, ValueError, KeyError) as exc:
        fail(f"the dummy pads' replay of the model's pad: {exc}")
    try:
        text, vecs = deck(args, bits, tstop, behav, codes, replay)
    except (OSError, KitCellError) as exc:
        fail(f"the dummy slicers' capture flops: {exc}")
    write_spiceinit(work)
    try:
        _, cpu = run_deck(work, "lane", text, "LANE_TRAN_DONE")   # time bound: the bench's minutes
    except BenchError as e:
        # RUN-IN RETRY
        # On the seven-bit leg the run-in's transient operating point fails at some corners and
        # codes, and no single step finds every one (tt in the CI run of commit ad5980c: 100 and
        # 10 ps failed, 50 and 20 ps passed), so smaller steps are tried in turn.
        if "Transient op failed" not in str(e):
            fail(str(e))
        errors = [str(e)]
        for step in RUN_IN_RETRY:
            try:
                _, cpu = run_deck(work, f"lane_{step}", text.replace(RUN_IN, RUN_IN.replace("100p", step), 1),
                                  "LANE_TRAN_DONE")
                break
            except BenchError as e2:
                errors.append(f"at a run-in step of {step[:-1]} ps: {e2}")
                if "Transient op failed" not in str(e2):
                    fail("; ".join(errors))
        else:
            fail("; ".join(errors))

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
    try:
        # Where bit 0 starts at each pad: searched around the expected latency.
        t0_tx = ms.find_t0(t, vtx, UI, bits[:n_all], slot0, slot0 + 8 * UI)
        t0_rx = ms.find_t0(t, vrx, UI, bits[:n_all], t0_tx, t0_tx + 8 * UI)
        # Eye at the RX pad over the PRBS section (the preamble is settling).
        # Eye width at the trained VREF (the mean of the vref net over the PRBS section).
        judged = (t >= t0_rx + prbs.start * UI) & (t <= t0_rx + prbs.stop * UI)
        vref_v = float(np.mean(col["v(vref)"][judged]))
        mid = ms.eye(t, vrx, UI, t0_rx, bits[:prbs.stop], skip_bits=prbs.start)
        ey = ms.eye(t, vrx, UI, t0_rx, bits[:prbs.stop], skip_bits=prbs.start, vref=vref_v)
        # Duty cycle of the burst's 1010 section at the RX pad, at the mid-level of the settled swing.
        du = ms.duty(t, vrx, t0_rx + (burst.start + DUTY_SKIP) * UI, t0_rx + prbs.start * UI,
                     mid["vref"])
        # Energy over the PRBS section, timed at the TX pad.
        ta, tb = t0_tx + prbs.start * UI, t0_tx + prbs.stop * UI
        e = {k: ms.energy(t, np.full_like(t, args.vdd), col[f"i({k})"], ta, tb, args.bits)
             for k in ("vtx", "vodt", "vrx", "vvref", "vdqs")}
    except ms.MeasureError as exc:
        fail(f"measurement refused: {exc}")
    e_bit = e["vtx"] + e["vodt"] + e["vrx"] + (e["vvref"] + e["vdqs"]) / 8

    # Decisions: each rising edge of clk_r (clk_f) makes slicer_r (slicer_f) decide the bit whose
    # RX-pad UI holds that instant; its q is read 0.8 UI later, before the slicer decides again.
    # Every bit of the burst is compared, and a burst bit that no strobe edge samples is an error.
    errors, compared, offsets, volt_margins, decided = 0, 0, [], [], set()
    vmid = args.vdd / 2
    edges = strobe_edges(t, col["v(clk_r)"], col["v(clk_f)"], vmid)
    # The last source edge makes the last strobe edge (the gate stays open), so counting back from
    # it gives each strobe edge's source slot, and bit k - slot is the strobe path in whole UI.
    shifts = []
    phases = (("v(rx_r)", STATED_OFFSET), ("v(rx_f)", -STATED_OFFSET))
    for j, (tc, phase) in enumerate(edges):
        q, offset = phases[phase]
        k = int(np.floor((tc - t0_rx) / UI))
        if not (burst.start <= k < burst.stop):
            continue
        decided.add(k)
        shifts.append(k - (last - (len(edges) - 1 - j)))
        tq = tc + 0.8 * UI
        if tq > t[-1]:
            fail("a decision falls after the end of the transient")
        got = 1 if np.interp(tq, t, col[q]) > vmid else 0
        errors += got != bits[k]
        compared += 1
        if not (prbs.start <= k < prbs.stop):
            continue
        # The slicer's threshold is VREF plus its stated offset, at the decision instant.
        v_pad = np.interp(tc, t, vrx) - np.interp(tc, t, col["v(vref)"]) - offset
        volt_margins.append(v_pad if bits[k] else -v_pad)
        offsets.append(tc - (t0_rx + k * UI) - ey["t_centre"])
    if not volt_margins:
        fail("no slicer decision fell inside the PRBS section (strobe missing?)")
    unsampled = sorted(set(range(burst.start, burst.stop)) - decided)
    errors += len(unsampled)
    if len(edges) > last - first + 1:
        fail(f"{len(edges)} strobe edges from {last - first + 1} source edges")
    # DQS edges against the DQ bit boundaries at the TX pad (edge-aligned by construction at tt).
    xs, _ = ms.crossings(t, col["v(dqst_tx)"] - col["v(dqsc_tx)"], 0.0, ta, tb)
    if len(xs) < 8:
        fail("the DQS pair does not toggle at the TX pads")
    dqs_skew = float(np.median((xs - t0_tx + UI / 2) % UI - UI / 2))

    out = {
        "prbs_errors": errors,
        "prbs_bits": compared,
        "burst_bits": burst.stop - burst.start,
        "burst_unsampled": len(unsampled),
        "burst_first_sampled": min(decided) - burst.start if decided else -1,
        "strobe_bit_shift": int(np.median(shifts)),
        "strobe_bit_shift_spread": max(shifts) - min(shifts),
        "strobe_edges_swallowed": (last - first + 1) - len(edges),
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
        "cpu_s_per_bit": cpu / burst.stop,   # a bit sent through the lane, the quiet line included
    }
    strobe = float(np.median(offsets))
    out["eye_vref_mv"] = vref_v * 1e3
    out["sample_margin_ps"] = (ey["width_ui"] * UI / 2 - abs(strobe)) * 1e12
    out["sample_margin_mv"] = min(volt_margins) * 1e3
    if steps and not args.half:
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
    for k in range(QUIET + PREAMBLE, QUIET + PREAMBLE + args.bits - 1):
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
    ax.set_title(f"RX pad eye, lane at {corner}, {rate_gbps():.1f} Gb/s, {args.bits} PRBS7 bits: "
                 f"{ey['height_v']*1e3:.0f} mV, "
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
