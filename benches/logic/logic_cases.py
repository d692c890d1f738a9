import csv
import json
import math
import os
import re

import numpy as np

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import (ClockCycles, FallingEdge, ReadOnly, RisingEdge, SimTimeoutError, Timer,
                             with_timeout)
from cocotb.utils import get_sim_time

from model.lane_model import ByteLane
from model.params import load_params

ROOT = os.environ["LOGIC_ROOT"]
PARAMS_DIR = os.environ["LOGIC_PARAMS_DIR"]
OUT = os.environ["LOGIC_OUT"]

NDQ = 8
BATCH = 8                    # tb_top's BATCH
HISTORY = 16                 # bits before a batch handed to the model (the edge tables' span)
SEED = 1

# REGISTERS
CTRL, STATUS, ZQ, ZQ_TRIP_PU, ZQ_TRIP_PD, PVT = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
CODES_FULL, CODES_HALF, PRBS_ERR, PRBS_WORDS, LATENCY = 0x06, 0x07, 0x08, 0x09, 0x0A
TIMEOUT, ZQ_BOUND, SCAN, WAIT, COUNT = 0x0B, 0x0C, 0x0D, 0x0E, 0x0F
MODE_FULL, MODE_HALF, MODE_IDLE = 0, 1, 2
PRBS_ON, START, INJECT, CLEAR = 1 << 2, 1 << 8, 1 << 9, 1 << 10
(ST_DONE, ST_BUSY, ST_PU_RAIL, ST_PD_RAIL, ST_SPREAD, ST_NO_EYE, ST_TIME_OUT, ST_LOCKED, ST_VALID,
 ST_IDLE, ST_WAKING, ST_SLIP, ST_OVERFLOW, ST_HALF, ST_REFUSED) = (1 << k for k in range(15))
ERRORS = ST_PU_RAIL | ST_PD_RAIL | ST_SPREAD | ST_NO_EYE | ST_TIME_OUT
ZPU_TYP, ZPD_TYP, VREF_SAFE, DLY_SAFE = 41, 38, 30, 60
ZQ_CODES = 128               # a trip of ZQ_CODES: the end code itself read too weak
CODE_VALID = 1 << 15         # CODES_FULL and CODES_HALF
RX_TIMEOUT_CYCLES = 40       # the register's reset value
SCAN_RESET = 0x4482          # count_words 4, VREF step 4, strobe step 8, min_pass 2

# The bench's play-back lags the logic's code changes by up to AHEAD words, so every scan point
# settles that long before it counts (the product needs only VREF's 20 ns).
SETTLE_CYCLES = 2 * (BATCH + 2) + 4
DQSRX_WAIT = 10
DQSRX_VALID_PS = 20000       # the resume case's dqsrx valid time: the block's bound, not its run
IDLE_DWELL_NS = 200

# Training sequencer states (rtl/dq_train.sv)
TRAIN_IDLE, TRAIN_ZQ, TRAIN_PVT, TRAIN_CENTRE = 0, 1, 2, 3
ZQ_SEQUENCE_CYCLES = 2000    # clk_out cycles from a start to the end of the ZQ sequence

# CYCLE BOUNDS (clk_out cycles)
TRAIN_BOUND = 20000
STALL_BOUND = 1000           # a scan point takes under 100
WAKE_BOUND = 400
PRBS_WORDS_CHECKED = 32      # 512 bits a DQ


def slew_table():
    """The PVT map as the logic holds it (rtl/dq_pkg.sv, VG_TABLE), code 0 first."""
    with open(os.path.join(ROOT, "rtl", "dq_pkg.sv")) as f:
        text = f.read()
    m = re.search(r"VG_TABLE\s*=\s*\{([^}]*)\}", text)
    if not m:
        raise RuntimeError("rtl/dq_pkg.sv: VG_TABLE not found")
    fields = re.findall(r"3'b([01]{3})", m.group(1))
    if len(fields) != 4:
        raise RuntimeError(f"rtl/dq_pkg.sv: VG_TABLE has {len(fields)} entries, not 4")
    return [int(f, 2) for f in reversed(fields)]


def corner_params(corner):
    return load_params(os.path.join(PARAMS_DIR, f"{corner}.json"))


class Bench:
    """Drives tb_top: the register port, the ZQ comparator, the PVT codes and the slicers."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.dead = False
        self.lanes = {}
        self.zq_resistor = 240.0     # ohm; math.inf for an open pin, 0 for a shorted one
        self.pad_modelled = True     # False in cases that read no receive data
        self.trace = []
        self.trace_times = []        # ns, one a scan point
        self.at_done = {}
        self.tasks = []

    def lane(self, half):
        """The model at 8.0 or 4.0 Gb/s, built when first needed."""
        if half not in self.lanes:
            self.lanes[half] = ByteLane(self.params, seed=SEED, rate_gbps=4.0 if half else 8.0,
                                        zq_resistor=self.zq_resistor)
            self.lanes[half].dead = self.dead
        return self.lanes[half]

    def set_zq_resistor(self, ohm):
        self.zq_resistor = ohm
        for lane in self.lanes.values():
            lane.zq_resistor = ohm

    def set_dead(self, dead):
        self.dead = dead
        for lane in self.lanes.values():
            lane.dead = dead

    # ---- RESET AND CLOCKS

    async def reset(self, release_ck2g_periods=0.3):
        dut = self.dut
        dut.rst_n.value = 0
        dut.slow_clock.value = 0
        dut.reg_we.value = 0
        dut.zq_cmp.value = 0
        pcode, ncode = self.lane(False).pvt_codes()
        dut.pcode_set.value = pcode
        dut.ncode_set.value = ncode
        for _ in range(8):
            await RisingEdge(dut.ck2g)
        await Timer(round(500 * release_ck2g_periods), "ps")
        dut.rst_n.value = 1
        self.tasks = [cocotb.start_soon(self.lane_loop()), cocotb.start_soon(self.zq_loop()),
                      cocotb.start_soon(self.trace_loop())]
        await self.wait_running()
        await self.write(WAIT, (SETTLE_CYCLES << 8) | DQSRX_WAIT)

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def wait_until(self, condition, what, bound=WAKE_BOUND):
        """clk cycles until condition() holds at a rising edge of clk_out."""
        for cycle in range(bound):
            await RisingEdge(self.dut.clk_out)
            if condition():
                return cycle
        raise AssertionError(f"{what} within {bound} cycles")

    async def wait_running(self, bound=WAKE_BOUND):
        return await self.wait_until(lambda: self.dut.dut.u_mode.running.value == 1,
                                     "the slice did not come out of its resume", bound)

    async def wait_idle(self):
        await self.wait_until(lambda: self.dut.dut.u_mode.idle.value == 1,
                              "the slice did not reach idle")

    # ---- REGISTER PORT

    async def write(self, addr, data):
        dut = self.dut
        await RisingEdge(dut.clk_out)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.clk_out)
        dut.reg_we.value = 0

    async def read(self, addr):
        dut = self.dut
        await RisingEdge(dut.clk_out)
        dut.reg_addr.value = addr
        await RisingEdge(dut.clk_out)
        await RisingEdge(dut.clk_out)
        await ReadOnly()
        return int(dut.reg_rdata.value)

    # ---- MODEL LOOPS

    async def zq_loop(self):
        dut = self.dut
        lane = self.lane(False)
        while True:
            await RisingEdge(dut.zq_clk)
            dut.zq_cmp.value = lane.zq_cmp(int(dut.zq_sel.value), int(dut.zq_swap.value),
                                           int(dut.zpu.value), int(dut.zpd.value))

    async def lane_loop(self):
        """TX words to the model, BATCH words at a time with one word of look-ahead."""
        dut = self.dut
        history = np.ones((NDQ, HISTORY), dtype=int)
        words, numbers = [], []
        while True:
            await FallingEdge(dut.tx_tick)
            raw = int(dut.tx_word.value).to_bytes(2 * NDQ, "little")
            bits = np.unpackbits(np.frombuffer(raw, np.uint8), bitorder="little")
            words.append(bits.reshape(NDQ, 16).astype(int))
            numbers.append(int(dut.tx_number.value))
            if len(words) < BATCH + 1:
                continue
            stream = np.concatenate([history] + words, axis=1)
            strobe_on = dut.dly_en.value == 1 and dut.dqsrx_en.value == 1
            if strobe_on and self.pad_modelled and self.reads_data():
                lane = self.lane(dut.dly_half.value == 1)
                codes = tuple(int(getattr(dut, name).value) for name in ("zpu", "zpd", "vgn", "vgp"))
                decisions = lane.decide(stream, int(dut.vref_code.value), int(dut.dly_code.value),
                                        tx_codes=codes)
            else:
                decisions = np.ones_like(stream)
            batch = decisions[:, HISTORY:HISTORY + 16 * BATCH].reshape(NDQ, BATCH, 16)
            flat = np.packbits(batch.transpose(1, 0, 2).astype(np.uint8).ravel(), bitorder="little")
            packed = int.from_bytes(flat.tobytes(), "little")
            dut.rx_in.value = ((numbers[0] & 0xFF) << (16 * NDQ * BATCH)) | packed
            history = np.concatenate([history] + words[:BATCH], axis=1)[:, -HISTORY:]
            words, numbers = words[BATCH:], numbers[BATCH:]

    def reads_data(self):
        """Whether the logic uses receive data now: in any step of the training sequencer but ZQ
        and PVT (centring, lock checks, resumes, code loads), and when it rests on a valid code set.
        Only then is the pad modelled, on the codes the logic drives, and a code set with no
        measured edge is an error; otherwise the slicers read ones, as with the strobe off."""
        train = self.dut.dut.u_train
        state = int(train.state.value)
        if state in (TRAIN_ZQ, TRAIN_PVT):
            return False
        if state != TRAIN_IDLE:
            return True
        codes = train.codes_half if int(self.dut.dut.u_mode.half.value) else train.codes_full
        return bool(int(codes.value) & CODE_VALID)

    async def trace_loop(self):
        centre = self.dut.dut.u_centre
        while True:
            await RisingEdge(centre.point_done)
            await ReadOnly()
            self.trace.append((int(centre.point_scan.value), int(centre.vref_code.value),
                               int(centre.dly_code.value), int(centre.point_errors.value),
                               int(centre.point_pass.value)))
            self.trace_times.append(get_sim_time("ns"))

    # ---- SEQUENCES

    async def train(self, mode=MODE_FULL, flags=PRBS_ON):
        """Start a training and wait for its end; a sequence that stops making progress fails."""
        dut = self.dut
        self.trace = []
        self.trace_times = []
        await self.write(CTRL, mode | flags | START)
        points = -1
        for _ in range(TRAIN_BOUND // STALL_BOUND):
            if points == len(self.trace):
                raise AssertionError(f"training stalled: no scan point in {STALL_BOUND} cycles "
                                     f"after point {points}")
            points = len(self.trace)
            try:
                await with_timeout(RisingEdge(dut.train_done), 2 * STALL_BOUND, "ns")
            except SimTimeoutError:
                continue
            self.at_done = {"running": int(dut.dut.u_mode.running.value),
                            "half": int(dut.dut.u_mode.half.value)}
            await ClockCycles(dut.clk_out, 4)
            return await self.read(STATUS)
        raise AssertionError(f"training did not end within {TRAIN_BOUND} cycles")

    async def prbs_errors(self, mode, words=PRBS_WORDS_CHECKED):
        """Errors over at least the given number of checked words, after a clear."""
        await self.write(CTRL, mode | PRBS_ON | CLEAR)
        for _ in range(8 * words):
            await ClockCycles(self.dut.clk_out, 8)
            if await self.read(PRBS_WORDS) >= words:
                return await self.read(PRBS_ERR)
        raise AssertionError(f"the checker did not count {words} words (not locked?)")

    async def enter_idle(self, mode_flags=PRBS_ON):
        await self.write(CTRL, MODE_IDLE | mode_flags)
        await self.wait_idle()

    async def resume(self, mode):
        """Leave idle; returns the clk cycles to the end of the resume sequence."""
        await self.write(CTRL, mode | PRBS_ON)
        await ClockCycles(self.dut.clk_out, 2)
        cycles = await self.wait_running()
        await self.wait_checked()
        return cycles

    async def wait_checked(self):
        """Wait for the checker's lock and latency compare after a resume or an override."""
        for _ in range(WAKE_BOUND // 8):
            await ClockCycles(self.dut.clk_out, 4)
            if not await self.read(STATUS) & ST_WAKING:
                return
        raise AssertionError(f"the check after a resume or override ran past {WAKE_BOUND} cycles")

    def codes(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value)
                for name in ("zpu", "zpd", "vgp", "vgn", "vref_code", "dly_code")}


def check(condition, message, failures):
    if not condition:
        failures.append(message)


def finish(failures):
    assert not failures, "; ".join(failures)


def check_safe_ending(bench, status, failures):
    """A centring with no eye ends on the safe codes, stored as not valid."""
    got = bench.codes()
    check(got["vref_code"] == VREF_SAFE and got["dly_code"] == DLY_SAFE,
          f"codes {got['vref_code']}/{got['dly_code']}, expected the safe {VREF_SAFE}/{DLY_SAFE}",
          failures)
    check(not status & ST_VALID, "the safe codes are marked valid", failures)


def write_trace(trace, name):
    with open(os.path.join(OUT, name), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["step", "scan", "vref_code", "dly_code", "errors", "pass"])
        names = {0: "strobe_coarse", 1: "vref", 2: "strobe_low_edge", 3: "strobe_high_edge"}
        for step, (scan, vref, dly, errors, passed) in enumerate(trace):
            out.writerow([step, names.get(scan, str(scan)), vref, dly, errors, passed])


TRAINED = {}                 # codes of the corner trainings, reused by later cases


def write_codes(codes, name):
    """The trained codes as the lane takes them (slew bits listed segment 1 first)."""
    out = {"zpu": codes["zpu"], "zpd": codes["zpd"],
           "vgp": [(codes["vgp"] >> k) & 1 for k in range(3)],
           "vgn": [(codes["vgn"] >> k) & 1 for k in range(3)],
           "vref": codes["vref_code"], "dqsdly": codes["dly_code"]}
    with open(os.path.join(OUT, name), "w") as f:
        json.dump(out, f)


async def training_case(dut, corner):
    params = corner_params(corner)
    bench = Bench(dut, params)
    failures = []
    try:
        await bench.reset()
        status = await bench.train()
        check(status & ST_DONE, "training did not end done", failures)
        check(not status & ERRORS, f"error bits set (status 0x{status:04x})", failures)

        # ZQ codes as the model's comparator gives them at 240 ohm
        expected = bench.lane(False).zq.calibrate()
        for which in ("pu", "pd"):
            got, trips = bench.codes()[f"z{which}"], expected[f"{which}_trip"]
            check(got == expected[f"z{which}"],
                  f"z{which} = {got}, expected {expected[f'z{which}']} from trips {trips}", failures)

        # slew codes from the detector codes
        table = slew_table()
        pcode, ncode = params["pvt"]["pcode"], params["pvt"]["ncode"]
        got = bench.codes()
        check(got["vgp"] == table[pcode], f"vgp = {got['vgp']:03b}, expected {table[pcode]:03b}",
              failures)
        check(got["vgn"] == table[ncode], f"vgn = {got['vgn']:03b}, expected {table[ncode]:03b}",
              failures)

        # centred codes carry the PRBS
        errors = await bench.prbs_errors(MODE_FULL)
        check(errors == 0, f"{errors} PRBS errors after training", failures)
        dut._log.info("%s: codes %s, %d PRBS errors in %d bits a DQ", corner, got, errors,
                      16 * PRBS_WORDS_CHECKED)
        TRAINED[corner] = {"codes_full": await bench.read(CODES_FULL), **got}
        write_trace(bench.trace, f"training_trace_{corner}.csv")
        write_codes(got, f"codes_{corner}.json")
    finally:
        bench.stop()
    finish(failures)


async def calibrate_case(dut, corner):
    """The ZQ and PVT steps of a training, for the model bench: their codes, before any data."""
    bench = Bench(dut, corner_params(corner))
    bench.pad_modelled = False
    try:
        await bench.reset()
        await bench.write(CTRL, MODE_FULL | PRBS_ON | START)
        await bench.wait_until(lambda: int(dut.dut.u_train.state.value) == TRAIN_CENTRE,
                               "the ZQ and PVT steps did not end", ZQ_SEQUENCE_CYCLES)
        got = bench.codes()
    finally:
        bench.stop()
    got.update(vref_code=0, dly_code=0)
    write_codes(got, f"codes_{corner}.json")


@cocotb.test()
async def calibrate_tt(dut):
    await calibrate_case(dut, "tt")


@cocotb.test()
async def calibrate_ss(dut):
    await calibrate_case(dut, "ss")


@cocotb.test()
async def calibrate_ff(dut):
    await calibrate_case(dut, "ff")


@cocotb.test()
async def train_tt(dut):
    await training_case(dut, "tt")


@cocotb.test()
async def train_ss(dut):
    await training_case(dut, "ss")


@cocotb.test()
async def train_ff(dut):
    await training_case(dut, "ff")


async def half_training_case(dut, corner):
    """Trains at 8.0 Gb/s, changes to 4.0 Gb/s and trains there: the model bench's half-rate step."""
    bench = Bench(dut, corner_params(corner))
    failures = []
    try:
        await bench.reset()
        status = await bench.train(MODE_FULL)
        check(status & ST_DONE and not status & ERRORS,
              f"8.0 Gb/s training status 0x{status:04x}", failures)

        # RATE CHANGE, THEN THE HALF-RATE TRAINING
        await bench.enter_idle()
        dut.slow_clock.value = 1
        await bench.resume(MODE_HALF)
        status = await bench.train(MODE_HALF)
        check(status & ST_DONE and not status & ERRORS,
              f"4.0 Gb/s training status 0x{status:04x}", failures)
        check(dut.dly_half.value == 1, "dly_half low at half rate", failures)
        errors = await bench.prbs_errors(MODE_HALF)
        check(errors == 0, f"{errors} PRBS errors at 4.0 Gb/s after training", failures)
        got = bench.codes()
        dut._log.info("%s at 4.0 Gb/s: codes %s, %d PRBS errors in %d bits a DQ", corner, got,
                      errors, 16 * PRBS_WORDS_CHECKED)
        write_trace(bench.trace, f"training_trace_half_{corner}.csv")
        write_codes(got, f"codes_{corner}.json")
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def train_half_tt(dut):
    await half_training_case(dut, "tt")


@cocotb.test()
async def train_half_ss(dut):
    await half_training_case(dut, "ss")


@cocotb.test()
async def train_half_ff(dut):
    await half_training_case(dut, "ff")


async def resume_case(dut, corner):
    """The model bench's resume figures: training, idle, then the time from the register write
    that leaves idle to error-free PRBS (the checker locked and its latency compare passed), the
    codes that moved and the trainings that started."""
    bench = Bench(dut, corner_params(corner))
    failures = []
    try:
        await bench.reset()
        status = await bench.train()
        check(status & ST_DONE and not status & ERRORS, f"training status 0x{status:04x}", failures)
        errors = await bench.prbs_errors(MODE_FULL)
        check(errors == 0, f"{errors} PRBS errors after training", failures)
        trained = bench.codes()
        trainings = (await bench.read(COUNT)) & 0xFF

        await bench.enter_idle()
        held = bench.codes()
        dut.dqsrx_valid_ps.value = DQSRX_VALID_PS
        await Timer(IDLE_DWELL_NS, "ns")

        # RESUME
        wake = cocotb.start_soon(bench.write(CTRL, MODE_FULL | PRBS_ON))
        await RisingEdge(dut.reg_we)
        t_write = get_sim_time("ps")
        await wake
        inner = dut.dut
        for _ in range(4 * WAKE_BOUND):
            await RisingEdge(dut.ck2g)
            await ReadOnly()
            if inner.u_mode.running.value == 1 and not int(inner.status.value) & ST_WAKING:
                break
        else:
            raise AssertionError(f"no error-free PRBS within {WAKE_BOUND} clk cycles of the resume")
        resume_ns = (get_sim_time("ps") - t_write) / 1000

        errors = await bench.prbs_errors(MODE_FULL)
        status = await bench.read(STATUS)
        check(errors == 0, f"{errors} PRBS errors after the resume", failures)
        check(not status & (ST_SLIP | ST_TIME_OUT | ST_OVERFLOW | ERRORS),
              f"status 0x{status:04x} after the resume", failures)
        resumed = bench.codes()
        changes = sum(held[k] != trained[k] or resumed[k] != trained[k] for k in trained)
        figures = {"resume_ns": resume_ns, "resume_code_changes": changes,
                   "resume_trainings": ((await bench.read(COUNT)) & 0xFF) - trainings,
                   "resume_prbs_errors": errors, "resume_prbs_bits": 16 * PRBS_WORDS_CHECKED}
        dut._log.info("%s resume: %s", corner, figures)
        with open(os.path.join(OUT, f"resume_{corner}.json"), "w") as f:
            json.dump(figures, f)
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def resume_tt(dut):
    await resume_case(dut, "tt")


@cocotb.test()
async def resume_ss(dut):
    await resume_case(dut, "ss")


@cocotb.test()
async def resume_ff(dut):
    await resume_case(dut, "ff")


async def zq_pin_case(dut, resistor):
    """An open pin reads pull-up too strong at every code and a shorted one too weak."""
    bench = Bench(dut, corner_params("tt"))
    bench.set_zq_resistor(resistor)
    failures = []
    try:
        await bench.reset()
        status = await bench.train()
        got = bench.codes()
        check(status & ST_DONE, "training did not end", failures)
        check(status & ST_PU_RAIL, f"no pull-up rail error (status 0x{status:04x})", failures)
        check(got["zpu"] == ZPU_TYP and got["zpd"] == ZPD_TYP,
              f"codes {got['zpu']}/{got['zpd']}, expected the typical {ZPU_TYP}/{ZPD_TYP}",
              failures)
        trips = await bench.read(ZQ_TRIP_PU)
        rail = 0 if resistor == math.inf else ZQ_CODES
        check((trips & 0xFF) == rail and (trips >> 8) == rail,
              f"pull-up trips 0x{trips:04x}, expected both {rail}", failures)
        check(dut.train_error.value == 1, "train_error low", failures)
        check(not status & ST_NO_EYE, "the centring after the ZQ error found no eye", failures)
        errors = await bench.prbs_errors(MODE_FULL)
        check(errors == 0, f"{errors} PRBS errors on the typical ZQ codes", failures)
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def zq_open(dut):
    await zq_pin_case(dut, math.inf)


@cocotb.test()
async def zq_short(dut):
    await zq_pin_case(dut, 0.0)


async def zq_sequence(bench):
    """A training's ZQ step alone: its codes, trips and error bits as it ends."""
    dut = bench.dut
    zq = dut.dut.u_zq
    await bench.write(CTRL, MODE_FULL | PRBS_ON | START)
    for _ in range(ZQ_SEQUENCE_CYCLES):
        await RisingEdge(dut.clk_out)
        if int(zq.done.value):
            break
    else:
        raise AssertionError(f"the ZQ sequence did not end within {ZQ_SEQUENCE_CYCLES} cycles")
    await ReadOnly()
    trip_pu, trip_pd = int(zq.trip_pu.value), int(zq.trip_pd.value)
    return {"zpu": int(zq.zpu.value), "zpd": int(zq.zpd.value),
            "pu_trip": [trip_pu & 0xFF, trip_pu >> 8], "pd_trip": [trip_pd & 0xFF, trip_pd >> 8],
            "errors": [name for name in ("err_pu_rail", "err_pd_rail", "err_spread")
                       if int(getattr(zq, name).value)]}


async def zq_resistor_case(dut, corner, resistors, failures, impedance=False):
    """The logic's ZQ sequence at each resistor against the model's own search; no error expected.
    With impedance, ron and rtt at the codes reached, from the model's tables, must also lie within
    ZQ_IMPEDANCE_TOLERANCE of 40 R / 240 and 60 R / 240 (resistor.csv in the run folder). These
    cases read no receive data, so the pad is not modelled."""
    results = {}
    for ohm in resistors:
        bench = Bench(dut, corner_params(corner))
        bench.set_zq_resistor(ohm)
        bench.pad_modelled = False
        try:
            await bench.reset()
            got = await zq_sequence(bench)
        finally:
            bench.stop()
        expected = bench.lane(False).zq.calibrate()
        dut._log.info("%s, %.1f ohm: trips %s / %s, codes %d / %d, errors %s", corner, ohm,
                      got["pu_trip"], got["pd_trip"], got["zpu"], got["zpd"], got["errors"])
        check(not got["errors"], f"{corner} at {ohm} ohm: {', '.join(got['errors'])}", failures)
        for key in ("pu_trip", "pd_trip", "zpu", "zpd"):
            check(got[key] == expected[key],
                  f"{corner} at {ohm} ohm: {key} {got[key]}, the model's search gives "
                  f"{expected[key]}", failures)
        if impedance:
            got |= zq_impedance(bench.params["zq"], got, ohm)
            for name, target in (("ron_pu", 40.0), ("ron_pd", 40.0), ("rtt", 60.0)):
                want = target * ohm / 240.0
                check(got[name] is not None and abs(got[name] / want - 1) <= ZQ_IMPEDANCE_TOLERANCE,
                      f"{corner} at {ohm} ohm: {name} {got[name]} ohm at codes "
                      f"{got['zpu']} / {got['zpd']}, {want:.2f} +-{100 * ZQ_IMPEDANCE_TOLERANCE:.0f} "
                      f"% wanted", failures)
        results[ohm] = got
        await RisingEdge(dut.clk_out)
    return results


ZQ_IMPEDANCE_TOLERANCE = 0.10


def zq_impedance(zq, got, ohm):
    """ron_pu, rtt at zpu and ron_pd at zpd from the model's tables (None where a code is not in
    them)."""
    return {"ron_pu": zq["ron_pu"].get(str(got["zpu"])), "rtt": zq["rtt"].get(str(got["zpu"])),
            "ron_pd": zq["ron_pd"].get(str(got["zpd"]))}


@cocotb.test()
async def zq_resistor_tracking(dut):
    """At 5 % under and over 240 ohm the codes follow the resistor: a smaller one wants a
    stronger pull-up (a higher code)."""
    failures = []
    got = await zq_resistor_case(dut, "tt", (228.0, 240.0, 252.0), failures)
    for low, high in ((228.0, 240.0), (240.0, 252.0)):
        check(got[low]["zpu"] > got[high]["zpu"],
              f"zpu {got[low]['zpu']} at {low} ohm is not above {got[high]['zpu']} at {high} ohm",
              failures)
        check(got[low]["zpd"] > got[high]["zpd"],
              f"zpd {got[low]['zpd']} at {low} ohm is not above {got[high]['zpd']} at {high} ohm",
              failures)
    finish(failures)


# A good pin steps 238 to 242 ohm by 0.5 ohm at the corners with the smallest and largest LSB.
ZQ_STEP_RESISTORS = tuple(238.0 + 0.5 * k for k in range(9))


# The resistor's tolerance band and beyond it at every corner: no error bit, and the impedances of
# the codes reached follow the resistor (design review X1).
ZQ_BAND_RESISTORS = (228.0, 232.0, 236.0, 237.0, 240.0, 244.0, 248.0, 252.0)


@cocotb.test()
async def zq_resistors(dut):
    failures = []
    rows = []
    for corner in ("tt", "ss", "ff"):
        got = await zq_resistor_case(dut, corner, ZQ_BAND_RESISTORS, failures, impedance=True)
        for ohm, r in got.items():
            rows.append([corner, ohm, *r["pu_trip"], *r["pd_trip"], r["zpu"], r["zpd"],
                         r["ron_pu"], r["ron_pd"], r["rtt"], " ".join(r["errors"])])
    with open(os.path.join(OUT, "resistor.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["corner", "resistor_ohm", "pu_trip_straight", "pu_trip_swapped",
                      "pd_trip_straight", "pd_trip_swapped", "zpu", "zpd", "ron_pu_ohm",
                      "ron_pd_ohm", "rtt_ohm", "errors"])
        out.writerows(rows)
    finish(failures)


@cocotb.test()
async def zq_resistor_steps(dut):
    failures = []
    for corner in ("ss", "ff"):
        await zq_resistor_case(dut, corner, ZQ_STEP_RESISTORS, failures)
    finish(failures)


@cocotb.test()
async def no_eye(dut):
    bench = Bench(dut, corner_params("tt"))
    bench.set_dead(True)
    failures = []
    try:
        await bench.reset()
        status = await bench.train()
        check(status & ST_DONE, "training did not end", failures)
        check(status & ST_NO_EYE, f"no-eye bit clear (status 0x{status:04x})", failures)
        check(status & ST_TIME_OUT, "the final lock wait did not time out", failures)
        check_safe_ending(bench, status, failures)
        write_trace(bench.trace, "training_trace_no_eye.csv")
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def prbs_injection(dut):
    bench = Bench(dut, corner_params("tt"))
    failures = []
    injected = 5
    try:
        await bench.reset()
        if "tt" in TRAINED:
            await bench.write(CTRL, MODE_FULL | PRBS_ON)
            await bench.write(CODES_FULL, TRAINED["tt"]["codes_full"])
            await bench.wait_checked()
        else:
            await bench.train()
        baseline = await bench.prbs_errors(MODE_FULL)
        check(baseline == 0, f"{baseline} errors before injection", failures)
        await bench.write(CTRL, MODE_FULL | PRBS_ON | CLEAR)
        for _ in range(injected):
            await bench.write(CTRL, MODE_FULL | PRBS_ON | INJECT)
            await ClockCycles(dut.clk_out, 20)
        await ClockCycles(dut.clk_out, 40)
        counted = await bench.read(PRBS_ERR)
        words = await bench.read(PRBS_WORDS)
        check(words > 100, f"only {words} words checked", failures)
        check(counted == injected, f"checker counted {counted} errors for {injected} injected",
              failures)
    finally:
        bench.stop()
    finish(failures)


async def rate_and_idle_case(dut, release):
    bench = Bench(dut, corner_params("tt"))
    failures = []
    try:
        await bench.reset(release)

        # TRAINED OR LOADED CODE SETS
        sets = TRAINED.get("rate")
        if sets is None:
            status = await bench.train(MODE_FULL)
            check(not status & ERRORS, f"full-rate training status 0x{status:04x}", failures)
        else:
            await bench.write(CTRL, MODE_FULL | PRBS_ON)
            await bench.write(CODES_FULL, sets["full"])
            await bench.wait_checked()
        full = bench.codes()
        errors = await bench.prbs_errors(MODE_FULL)
        check(errors == 0, f"{errors} errors at 8.0 Gb/s before idle", failures)

        await bench.enter_idle()
        idle_codes = bench.codes()
        dut_now = bench.dut
        outputs = {name: int(getattr(dut_now, name).value)
                   for name in ("ser_en", "oe", "dly_en", "odt_en", "pvt_en", "dqsrx_en", "zq_en")}
        check(not any(outputs.values()), f"enables in idle: {outputs}", failures)
        check(idle_codes == full, f"codes moved on entering idle: {idle_codes} against {full}",
              failures)
        d_before = int(dut_now.d.value)
        toggles = 0
        for _ in range(20):
            await Timer(250, "ps")
            toggles += int(dut_now.dut.gclk.value)
        check(toggles == 0 and int(dut_now.d.value) == d_before, "gated clock or d moving in idle",
              failures)

        dut.slow_clock.value = 1
        cycles = await bench.resume(MODE_HALF)
        dut._log.info("resume into half rate: %d clk cycles", cycles)
        if sets is None:
            status = await bench.train(MODE_HALF)
            check(not status & ERRORS, f"half-rate training status 0x{status:04x}", failures)
            sets = {"full": await bench.read(CODES_FULL), "half": await bench.read(CODES_HALF)}
            TRAINED["rate"] = sets
        else:
            await bench.write(CODES_HALF, sets["half"])
            await bench.wait_checked()
        half = bench.codes()
        check(dut.dly_half.value == 1, "dly_half low at half rate", failures)
        errors = await bench.prbs_errors(MODE_HALF)
        check(errors == 0, f"{errors} errors at 4.0 Gb/s", failures)
        trainings = (await bench.read(COUNT)) & 0xFF

        # BACK AND FORTH WITHOUT TRAINING
        for mode, slow, expect, label in ((MODE_FULL, 0, full, "8.0 Gb/s"),
                                          (MODE_HALF, 1, half, "4.0 Gb/s"),
                                          (MODE_FULL, 0, full, "8.0 Gb/s")):
            await bench.enter_idle()
            dut.slow_clock.value = slow
            cycles = await bench.resume(mode)
            check(cycles * 2 <= 100, f"resume to {label} took {cycles} clk cycles", failures)
            check(bench.codes() == expect, f"codes after resume to {label}: {bench.codes()}",
                  failures)
            errors = await bench.prbs_errors(mode)
            status = await bench.read(STATUS)
            check(errors == 0, f"{errors} errors after resume to {label}", failures)
            check(not status & (ST_SLIP | ST_TIME_OUT | ST_OVERFLOW),
                  f"status 0x{status:04x} after resume to {label}", failures)
        check((await bench.read(COUNT)) & 0xFF == trainings, "a resume retrained", failures)
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def rate_and_idle_phase0(dut):
    await rate_and_idle_case(dut, 0.3)


@cocotb.test()
async def rate_and_idle_phase1(dut):
    await rate_and_idle_case(dut, 1.55)


@cocotb.test()
async def rate_and_idle_phase2(dut):
    await rate_and_idle_case(dut, 2.8)


async def start_with_mode_case(dut, mode, flags):
    """A start and a mode change in one CTRL word from 8.0 Gb/s: the training comes first."""
    bench = Bench(dut, corner_params("tt"))
    failures = []
    try:
        await bench.reset()
        status = await bench.train(mode, flags)
        check(status & ST_DONE and not status & ERRORS, f"training status 0x{status:04x}", failures)
        check(bench.at_done == {"running": 1, "half": 0},
              f"the training ended with the slice at {bench.at_done}, not running at 8.0 Gb/s",
              failures)

        # THEN THE MODE CHANGE
        await bench.wait_idle()
        if mode == MODE_HALF:
            dut.slow_clock.value = 1
            await bench.wait_running()
        status = await bench.read(STATUS)
        expected = ST_IDLE if mode == MODE_IDLE else ST_HALF
        check(status & expected, f"status 0x{status:04x} after the mode change", failures)
        check(dut.zq_en.value == 0, "zq_en high after the training", failures)
        full, half = await bench.read(CODES_FULL), await bench.read(CODES_HALF)
        check(full & CODE_VALID and not half & CODE_VALID,
              f"code sets 0x{full:04x} (8.0 Gb/s) and 0x{half:04x} (4.0 Gb/s): only the 8.0 Gb/s "
              "set should be trained", failures)
        trainings = (await bench.read(COUNT)) & 0xFF
        check(trainings == 1, f"{trainings} trainings counted", failures)
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def start_with_idle(dut):
    await start_with_mode_case(dut, MODE_IDLE, PRBS_ON)


@cocotb.test()
async def start_with_half(dut):
    await start_with_mode_case(dut, MODE_HALF, 0)


@cocotb.test()
async def start_refused(dut):
    bench = Bench(dut, corner_params("tt"))
    failures = []
    try:
        # IN IDLE
        await bench.reset()
        await bench.enter_idle(0)
        await bench.write(CTRL, MODE_IDLE | START)
        status = await bench.read(STATUS)
        check(status & ST_REFUSED and not status & ST_BUSY,
              f"status 0x{status:04x} after a start written in idle", failures)
        bench.stop()
        await RisingEdge(dut.clk_out)

        # WHILE WAKING
        await bench.reset()
        status = await bench.read(STATUS)
        check(not status & ST_REFUSED, f"status 0x{status:04x} after reset", failures)
        await bench.enter_idle(0)
        await bench.write(CTRL, MODE_FULL)
        await bench.write(CTRL, MODE_FULL | START)
        check(dut.dut.u_mode.running.value == 0, "the resume ended before the start", failures)
        await bench.wait_running()
        status = await bench.read(STATUS)
        check(status & ST_REFUSED and not status & ST_BUSY,
              f"status 0x{status:04x} after a start written while waking", failures)
        trainings = (await bench.read(COUNT)) & 0xFF
        check(trainings == 0, f"{trainings} trainings counted", failures)

        # TAKEN
        await bench.write(CTRL, MODE_FULL | START)
        status = await bench.read(STATUS)
        check(status & ST_BUSY and not status & ST_REFUSED,
              f"status 0x{status:04x} after a start written while running", failures)
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def closed_eye_eight_words(dut):
    """Every checked word wrong in all 128 bits: eight words make 1,024 errors at a point."""
    bench = Bench(dut, corner_params("tt"))
    errors = dut.dut.word_errors
    failures = []
    try:
        await bench.reset()
        await bench.write(SCAN, (SCAN_RESET & 0x0FFF) | (8 << 12))
        errors.value = Force(128)
        status = await bench.train()
        passed = [point for point in bench.trace if point[4]]
        check(status & ST_DONE and status & ST_NO_EYE, f"status 0x{status:04x}", failures)
        check(not passed, f"{len(passed)} scan points passed, the first {passed[:1]}", failures)
        check_safe_ending(bench, status, failures)
    finally:
        await RisingEdge(dut.clk_out)
        errors.value = Release()
        bench.stop()
    finish(failures)


@cocotb.test()
async def lost_strobe(dut):
    """No strobe at the slicers: every scan point ends on the RX time-out, none runs long."""
    bench = Bench(dut, corner_params("tt"))
    failures = []
    bound = SETTLE_CYCLES + RX_TIMEOUT_CYCLES + 16
    try:
        await bench.reset()
        dut.dly_en.value = Force(0)
        status = await bench.train()
        check(status & ST_DONE and status & ST_NO_EYE and status & ST_TIME_OUT,
              f"status 0x{status:04x}", failures)
        check_safe_ending(bench, status, failures)
        spans = np.diff(bench.trace_times) / 2.0
        dut._log.info("lost strobe: %d scan points, the longest %.0f clk cycles", len(spans) + 1,
                      spans.max() if len(spans) else 0)
        check(len(spans) > 0 and spans.max() <= bound,
              f"scan points of up to {spans.max() if len(spans) else 0:.0f} clk cycles "
              f"(bound {bound})", failures)
    finally:
        await RisingEdge(dut.clk_out)
        dut.dly_en.value = Release()
        bench.stop()
    finish(failures)


@cocotb.test()
async def min_pass_zero(dut):
    bench = Bench(dut, corner_params("tt"))
    try:
        await bench.reset()
        await bench.write(SCAN, SCAN_RESET & ~0xF)
        scan = await bench.read(SCAN)
    finally:
        bench.stop()
    assert scan == (SCAN_RESET & ~0xF) | 1, f"SCAN reads 0x{scan:04x} after min_pass 0 was written"


# STROBE PHASE AGAINST THE STROBE DOMAIN'S RESTART
# The strobe and its data move together against ck2g over one strobe period. At each step the
# training must put the latency on a word boundary, and a resume must bring it back exactly.
STROBE_STEPS_PS = (0, 50, 100, 150, 200, 240, 250)


@cocotb.test()
async def strobe_phase_step(dut):
    bench = None
    failures = []
    try:
        for offset in STROBE_STEPS_PS:
            await Timer(1, "ns")
            dut.strobe_offset_ps.value = offset
            bench = Bench(dut, corner_params("tt"))
            await bench.reset()
            status = await bench.train(MODE_FULL)
            check(not status & ERRORS, f"{offset} ps: training status 0x{status:04x}", failures)
            reference = (await bench.read(LATENCY)) >> 8 & 0x7F
            check(reference % 16 == 0, f"{offset} ps: latency {reference} off a word boundary",
                  failures)

            await bench.enter_idle()
            await bench.resume(MODE_FULL)
            errors = await bench.prbs_errors(MODE_FULL)
            status = await bench.read(STATUS)
            latency = (await bench.read(LATENCY)) & 0x7F
            dut._log.info("strobe %d ps later: slip %d, latency %d, reference %d, %d errors",
                          offset, int(dut.dut.word_slip.value), latency, reference, errors)
            check(errors == 0, f"{offset} ps: {errors} errors after the resume", failures)
            check(not status & (ST_SLIP | ST_TIME_OUT | ST_OVERFLOW),
                  f"{offset} ps: status 0x{status:04x} after the resume", failures)
            check(latency == reference, f"{offset} ps: latency {latency} against {reference}",
                  failures)
            bench.stop()
            bench = None
    finally:
        await Timer(1, "ns")
        dut.strobe_offset_ps.value = 0
        if bench is not None:
            bench.stop()
    finish(failures)
