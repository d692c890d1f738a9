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
TIMEOUT, ZQ_BOUND, SCAN, WAIT, COUNT, READ = 0x0B, 0x0C, 0x0D, 0x0E, 0x0F, 0x10
MODE_FULL, MODE_HALF, MODE_IDLE = 0, 1, 2
PRBS_ON, HOST_READS, CLOCK_READY = 1 << 2, 1 << 3, 1 << 4
START, INJECT, CLEAR = 1 << 8, 1 << 9, 1 << 10
(ST_DONE, ST_BUSY, ST_PU_RAIL, ST_PD_RAIL, ST_SPREAD, ST_NO_EYE, ST_TIME_OUT, ST_LOCKED, ST_VALID,
 ST_IDLE, ST_WAKING, ST_RETRAIN, ST_OVERFLOW, ST_HALF, ST_REFUSED, ST_PARKED) = (1 << k for k in range(16))
ST_SLIP = ST_RETRAIN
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
        self.tx_words = {}           # TX word number: bits (NDQ x 16), the tags of the reads
        self.drift_ps = 0.0

    def lane(self, half):
        """The model at 8.0 or 4.0 Gb/s, built when first needed."""
        if half not in self.lanes:
            self.lanes[half] = ByteLane(self.params, seed=SEED, rate_gbps=4.0 if half else 8.0,
                                        zq_resistor=self.zq_resistor)
            self.lanes[half].dead = self.dead
            self.lanes[half].strobe_drift_s = self.drift_ps * 1e-12
        return self.lanes[half]

    def set_zq_resistor(self, ohm):
        self.zq_resistor = ohm
        for lane in self.lanes.values():
            lane.zq_resistor = ohm

    def set_drift(self, ps):
        """The strobe path moved by ps since training: in the model's sampling and in the
        play-back's timing alike."""
        self.drift_ps = ps
        self.dut.drift_ps.value = int(round(ps))
        for lane in self.lanes.values():
            lane.strobe_drift_s = ps * 1e-12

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
        self.set_path(False)
        for _ in range(8):
            await RisingEdge(dut.ck2g)
        await Timer(round(500 * release_ck2g_periods), "ps")
        dut.rst_n.value = 1
        self.tasks = [cocotb.start_soon(self.lane_loop()), cocotb.start_soon(self.zq_loop()),
                      cocotb.start_soon(self.trace_loop())]
        await self.wait_running()
        await self.write(WAIT, (SETTLE_CYCLES << 8) | DQSRX_WAIT)

    def set_path(self, half):
        """The strobe path of the corner: its delay at code 0 beyond the play-back's 100 ps."""
        lane = self.lane(half)
        base_ps = lane.t_pad_to_clk[0] * 1e12
        self.dut.path_ps.value = max(0, int(round(base_ps - 100)))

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
            self.tx_words[numbers[-1]] = words[-1]
            self.tx_words.pop(numbers[-1] - 256, None)
            if len(words) < BATCH + 1:
                continue
            stream = np.concatenate([history] + words, axis=1)
            strobe_on = dut.dqsrx_en.value == 1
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
        if mode == MODE_HALF and not int(dut.dut.u_mode.half.value):
            await self.change_clock(1, flags)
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

    async def change_clock(self, slow, flags=PRBS_ON, mode=None):
        """A rate change parks the slice: switch ck2g, then write clock-ready."""
        dut = self.dut
        await self.wait_until(lambda: dut.dut.u_mode.parked.value == 1,
                              "the slice did not park for its rate change")
        dut.slow_clock.value = slow
        self.set_path(bool(slow))
        await ClockCycles(dut.clk_out, 2)
        await self.write(CTRL, (MODE_HALF if slow else MODE_FULL) | flags | CLOCK_READY)

    async def resume(self, mode):
        """Leave idle; returns the clk cycles to the end of the resume sequence. A new rate
        parks first, and ck2g is switched before clock-ready is written."""
        dut = self.dut
        await self.write(CTRL, mode | PRBS_ON)
        await ClockCycles(dut.clk_out, 2)
        if (mode == MODE_HALF) != bool(int(dut.dut.u_mode.half.value)) or \
                int(dut.dut.u_mode.parked.value):
            await self.change_clock(int(mode == MODE_HALF))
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

    # ---- HOST READS

    async def collect_words(self, received):
        rx = self.dut.dut.u_rxpath
        while True:
            await RisingEdge(self.dut.dut.gclk)
            await ReadOnly()
            if int(rx.valid.value):
                received.append(int(rx.word.value))

    async def wait_gate_closed(self, extra=8):
        await self.wait_until(lambda: self.dut.dut.gate_closed.value == 1,
                              "the read gate did not close")
        await ClockCycles(self.dut.clk_out, extra)

    async def host_reads(self, mode, gaps, postambles=None, label=""):
        """Host reads on the command port, each gap ck2g cycles after the request before it.
        Every word received is compared bit for bit with the TX word its read returned. Returns
        the failures and the ck2g cycles between the reads as issued."""
        dut = self.dut
        failures = []
        if not int(dut.dut.u_regs.host_reads.value):
            await self.write(CTRL, mode | PRBS_ON | HOST_READS)
        await self.wait_until(lambda: not int(dut.dut.train_active.value),
                              "the sequencer stayed busy")
        await self.wait_gate_closed()
        first = int(dut.read_count.value)
        received = []
        monitor = cocotb.start_soon(self.collect_words(received))
        for i, gap in enumerate(gaps):
            for _ in range(gap - 1):
                await RisingEdge(dut.ck2g)
            if postambles:
                dut.postamble.value = postambles[i]
            dut.read_req.value = 1
            await RisingEdge(dut.ck2g)
            dut.read_req.value = 0
        await ClockCycles(dut.ck2g, 8)
        await self.wait_gate_closed(16)
        monitor.cancel()
        dut.postamble.value = 2
        count = int(dut.read_count.value) - first
        tags = [int(dut.read_tag[(first + i) % 256].value) for i in range(count)]
        cycles = [int(dut.read_cycle[(first + i) % 256].value) for i in range(count)]
        spacing = list(np.diff(cycles))
        check(count == len(gaps), f"{label}{count} reads issued for {len(gaps)} requested", failures)
        check(len(received) == count, f"{label}{len(received)} words received for {count} reads",
              failures)
        for n, (tag, word) in enumerate(zip(tags, received)):
            sent = self.tx_words.get(tag)
            if sent is None:
                failures.append(f"{label}read {n}: TX word {tag} not recorded")
                continue
            got = np.array([[(word >> (16 * k + j)) & 1 for j in range(16)] for k in range(NDQ)])
            wrong = int((got != sent).sum())
            check(wrong == 0, f"{label}read {n} (TX word {tag}): {wrong} bits differ", failures)
        self.dut._log.info("%sreads at spacings %s: %d words, %d compared", label, spacing,
                           len(received), min(count, len(received)))
        return failures, spacing

    async def load_trained(self, corner, mode=MODE_FULL):
        """A corner's trained codes and read gate, from its training case if it ran, or trained."""
        if corner in TRAINED and "read" in TRAINED[corner]:
            codes = TRAINED[corner]
            await self.write(ZQ, codes["zpd"] << 8 | codes["zpu"])
            await self.write(PVT, codes["vgn"] << 4 | codes["vgp"])
            await self.write(CTRL, mode | PRBS_ON)
            await self.write(READ, TRAINED[corner]["read"])
            await self.write(CODES_FULL, TRAINED[corner]["codes_full"])
            await self.wait_checked()
            return 0
        status = await self.train(mode)
        TRAINED[corner] = {"codes_full": await self.read(CODES_FULL), "read": await self.read(READ),
                           **self.codes()}
        return status & ERRORS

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
        TRAINED[corner] = {"codes_full": await bench.read(CODES_FULL),
                           "read": await bench.read(READ), **got}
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
            await bench.write(READ, sets["read_full"])
            await bench.write(CODES_FULL, sets["full"])
            await bench.wait_checked()
        full = bench.codes()
        read_full = await bench.read(READ)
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
            sets = {"full": await bench.read(CODES_FULL), "half": await bench.read(CODES_HALF),
                    "read_full": read_full, "read_half": await bench.read(READ)}
            TRAINED["rate"] = sets
        else:
            await bench.write(READ, sets["read_half"])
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
    """A start and a mode change in one CTRL word from 8.0 Gb/s: with idle the training comes
    first; with half rate the slice parks, and trains at 4.0 Gb/s after clock-ready."""
    bench = Bench(dut, corner_params("tt"))
    failures = []
    try:
        await bench.reset()
        status = await bench.train(mode, flags)
        check(status & ST_DONE and not status & ERRORS, f"training status 0x{status:04x}", failures)
        expected_at_done = {"running": 1, "half": int(mode == MODE_HALF)}
        check(bench.at_done == expected_at_done,
              f"the training ended with the slice at {bench.at_done}, not {expected_at_done}",
              failures)

        # THEN THE MODE
        if mode == MODE_IDLE:
            await bench.wait_idle()
        status = await bench.read(STATUS)
        expected = ST_IDLE if mode == MODE_IDLE else ST_HALF
        check(status & expected and not status & ST_PARKED,
              f"status 0x{status:04x} after the mode change", failures)
        check(dut.zq_en.value == 0, "zq_en high after the training", failures)
        full, half = await bench.read(CODES_FULL), await bench.read(CODES_HALF)
        trained, other = (full, half) if mode == MODE_IDLE else (half, full)
        check(trained & CODE_VALID and not other & CODE_VALID,
              f"code sets 0x{full:04x} (8.0 Gb/s) and 0x{half:04x} (4.0 Gb/s): only the "
              f"{'8.0' if mode == MODE_IDLE else '4.0'} Gb/s set should be trained", failures)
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


# STROBE PHASE AGAINST THE RUN FRAMING
# The strobe and its data move together against ck2g over one strobe period. At each step the
# training must find the word boundary, host reads must return their tagged TX words bit for bit
# at two play-back depths, and a resume must bring the latency back exactly.
STROBE_STEPS_PS = (0, 50, 100, 150, 200, 240, 250)
PLAYBACK_DEPTHS = (10, 13)


@cocotb.test()
async def strobe_phase_step(dut):
    bench = None
    failures = []
    try:
        for offset in STROBE_STEPS_PS:
            await Timer(1, "ns")
            dut.strobe_offset_ps.value = offset
            dut.ahead.value = PLAYBACK_DEPTHS[0]
            bench = Bench(dut, corner_params("tt"))
            await bench.reset()
            status = await bench.train(MODE_FULL)
            check(not status & ERRORS, f"{offset} ps: training status 0x{status:04x}", failures)
            codes_full = await bench.read(CODES_FULL)
            gate = await bench.read(READ)

            for depth in PLAYBACK_DEPTHS:
                if depth != int(dut.ahead.value):
                    await bench.write(CTRL, MODE_FULL | PRBS_ON | HOST_READS)
                    await bench.wait_gate_closed()
                    # A new depth is a new read latency: the code write takes a new reference,
                    # with the logic reading for its check alone.
                    dut.ahead.value = depth
                    await bench.write(CODES_FULL, codes_full)
                    await bench.wait_checked()
                found, _ = await bench.host_reads(MODE_FULL, [1, 4, 20],
                                                  label=f"{offset} ps, depth {depth}: ")
                failures += found
            await bench.write(CTRL, MODE_FULL | PRBS_ON)
            await ClockCycles(dut.clk_out, 2)
            await bench.wait_checked()
            reference = (await bench.read(LATENCY)) >> 8 & 0x7F

            await bench.enter_idle()
            await bench.resume(MODE_FULL)
            errors = await bench.prbs_errors(MODE_FULL)
            status = await bench.read(STATUS)
            latency = (await bench.read(LATENCY)) & 0x7F
            dut._log.info("strobe %d ps later: gate 0x%04x, latency %d, reference %d, %d errors",
                          offset, gate, latency, reference, errors)
            check(errors == 0, f"{offset} ps: {errors} errors after the resume", failures)
            check(not status & (ST_RETRAIN | ST_TIME_OUT | ST_OVERFLOW),
                  f"{offset} ps: status 0x{status:04x} after the resume", failures)
            check(latency == reference, f"{offset} ps: latency {latency} against {reference}",
                  failures)
            bench.stop()
            bench = None
    finally:
        await Timer(1, "ns")
        dut.strobe_offset_ps.value = 0
        dut.ahead.value = PLAYBACK_DEPTHS[0]
        if bench is not None:
            bench.stop()
    finish(failures)


# READ BURSTS
# Host reads on the command port after a training, each word compared bit for bit with the TX
# word that its read returned. Reads that are neither seamless (4 ck2g cycles apart) nor at least
# MIN_GAP_CYCLES apart are held to that gap.
SEAMLESS_CYCLES = 4
MIN_GAP_CYCLES = 14


def expected_spacing(gaps):
    """The ck2g cycles between reads as issued: a request waits until it is seamless (4 after
    the last) or at least the minimum gap after it, and requests wait in order."""
    requests = list(np.cumsum(gaps))
    issued = []
    t = requests[0]
    for request in requests:
        t = max(t, request)
        if issued:
            while not (t - issued[-1] == SEAMLESS_CYCLES or t - issued[-1] >= MIN_GAP_CYCLES):
                t += 1
        issued.append(t)
        t += 1
    return [int(b - a) for a, b in zip(issued, issued[1:])]


async def read_case(dut, gaps, postambles=None, corner="tt"):
    bench = Bench(dut, corner_params(corner))
    failures = []
    try:
        await bench.reset()
        errors = await bench.load_trained(corner)
        check(not errors, f"training errors 0x{errors:04x}", failures)
        found, spacing = await bench.host_reads(MODE_FULL, gaps, postambles)
        failures += found
        spacing = [int(x) for x in spacing]
        check(spacing == expected_spacing(gaps),
              f"reads issued {spacing} ck2g cycles apart, expected {expected_spacing(gaps)}",
              failures)
    finally:
        bench.stop()
    finish(failures)


@cocotb.test()
async def read_bursts_quiet(dut):
    """Four bursts with quiet gaps between them and postambles of 1 and 3 edges."""
    await read_case(dut, [1, 20, 17, 31], postambles=[1, 3, 1, 3])


@cocotb.test()
async def read_bursts_seamless(dut):
    """A run of four seamless bursts, a quiet gap, then a run of three."""
    await read_case(dut, [1, 4, 4, 4, 20, 4, 4], postambles=[3, 3, 3, 3, 1, 1, 1])


@cocotb.test()
async def read_gap_one_cycle(dut):
    """Reads one port cycle (two tCK) later than seamless: each is held to the minimum gap, and a
    read that waits behind it keeps its own spacing."""
    await read_case(dut, [1, 5, 30, 4, 5])


@cocotb.test()
async def read_gap_minimum(dut):
    """Reads exactly the minimum gap apart, then one a cycle short of it."""
    await read_case(dut, [1, MIN_GAP_CYCLES, MIN_GAP_CYCLES, MIN_GAP_CYCLES - 1])


# FIRST READ AFTER A WAKE
# The strobe domain's framing is set with the gate closed, so the first burst after a resume is
# received as every later one: at the slow and fast strobe paths, and after a 45 C step in idle
# (the strobe path's worst slope at tt, 0.30 ps/C, so 13.5 ps later).
DRIFT_45C_PS = 0.30 * 45


async def first_read_case(dut, corner, drift_ps=0.0):
    bench = Bench(dut, corner_params(corner))
    failures = []
    try:
        await bench.reset()
        errors = await bench.load_trained(corner)
        check(not errors, f"training errors 0x{errors:04x}", failures)
        before = await bench.read(LATENCY)

        await bench.enter_idle(PRBS_ON | HOST_READS)
        bench.set_drift(drift_ps)
        await Timer(IDLE_DWELL_NS, "ns")
        await bench.write(CTRL, MODE_FULL | PRBS_ON | HOST_READS)
        await ClockCycles(dut.clk_out, 2)
        await bench.wait_running()
        await bench.wait_checked()
        found, _ = await bench.host_reads(MODE_FULL, [1, 4, 20], label="after the wake: ")
        failures += found

        # the logic's own reads after the host's: the checker restarts and compares its latency
        await bench.write(CTRL, MODE_FULL | PRBS_ON)
        await ClockCycles(dut.clk_out, 2)
        await bench.wait_checked()
        errors = await bench.prbs_errors(MODE_FULL)
        status = await bench.read(STATUS)
        check(errors == 0, f"{errors} PRBS errors after the wake", failures)
        check(not status & (ST_RETRAIN | ST_TIME_OUT | ST_OVERFLOW),
              f"status 0x{status:04x} after the wake", failures)
        check((await bench.read(LATENCY)) >> 8 == before >> 8, "the latency reference moved",
              failures)
    finally:
        await Timer(1, "ns")
        bench.set_drift(0.0)
        bench.stop()
    finish(failures)


@cocotb.test()
async def first_read_after_wake_ss(dut):
    await first_read_case(dut, "ss")


@cocotb.test()
async def first_read_after_wake_ff(dut):
    await first_read_case(dut, "ff")


@cocotb.test()
async def first_read_after_drift(dut):
    await first_read_case(dut, "tt", DRIFT_45C_PS)


# RATE CHANGE WAITING FOR ITS CLOCK
CLOCK_SWITCH_NS = 1000


@cocotb.test()
async def half_rate_clock_ready(dut):
    """Half rate written while running at 8.0 Gb/s, ck2g switched 1 us later: the slice parks
    with the old clock, then resumes at 4.0 Gb/s with no unknown output, no slip and no errors."""
    bench = Bench(dut, corner_params("tt"))
    failures = []
    outputs = ("d", "ser_en", "oe", "odt_en", "dqsrx_en", "dly_en", "dly_half", "dly_code",
               "vref_code", "zpu", "zpd", "vgp", "vgn", "read_cmd", "clk_out")
    try:
        await bench.reset()
        sets = TRAINED.get("rate")
        if sets is None:
            status = await bench.train(MODE_FULL)
            check(not status & ERRORS, f"8.0 Gb/s training status 0x{status:04x}", failures)
            status = await bench.train(MODE_HALF)
            check(not status & ERRORS, f"4.0 Gb/s training status 0x{status:04x}", failures)
            sets = {"full": await bench.read(CODES_FULL), "half": await bench.read(CODES_HALF),
                    "read_half": await bench.read(READ)}
            await bench.write(CTRL, MODE_FULL | PRBS_ON)
            await bench.change_clock(0)
            await bench.wait_running()
            await bench.wait_checked()
        else:
            await bench.write(CTRL, MODE_FULL | PRBS_ON)
            await bench.write(CODES_FULL, sets["full"])
            await bench.wait_checked()
            await bench.write(CODES_HALF, sets["half"])
            await bench.write(READ, sets["read_half"])
        errors = await bench.prbs_errors(MODE_FULL)
        check(errors == 0, f"{errors} errors at 8.0 Gb/s before the change", failures)

        # WRITTEN, THEN 1 US ON THE OLD CLOCK
        await bench.write(CTRL, MODE_HALF | PRBS_ON)
        await Timer(CLOCK_SWITCH_NS, "ns")
        status = await bench.read(STATUS)
        check(status & ST_PARKED and status & ST_IDLE,
              f"status 0x{status:04x} 1 us after the rate change (parked and idle expected)",
              failures)
        check(dut.dut.u_mode.gate_en.value == 0 and dut.dqsrx_en.value == 0,
              "the slice woke before clock-ready", failures)

        # CLOCK-READY
        await Timer(1, "ns")
        dut.slow_clock.value = 1
        bench.set_path(True)
        await ClockCycles(dut.clk_out, 4)
        await bench.write(CTRL, MODE_HALF | PRBS_ON | CLOCK_READY)
        await ClockCycles(dut.clk_out, 2)
        await bench.wait_running()
        await bench.wait_checked()
        unknown = [name for name in outputs if not getattr(dut, name).value.is_resolvable]
        check(not unknown, f"unknown bits on {unknown} after the wake", failures)
        errors = await bench.prbs_errors(MODE_HALF)
        status = await bench.read(STATUS)
        check(errors == 0, f"{errors} errors at 4.0 Gb/s after clock-ready", failures)
        check(not status & (ST_RETRAIN | ST_TIME_OUT | ST_OVERFLOW | ST_PARKED),
              f"status 0x{status:04x} at 4.0 Gb/s", failures)
        check(dut.dly_half.value == 1, "dly_half low at half rate", failures)
    finally:
        bench.stop()
    finish(failures)


# DRIFT IN IDLE AT SS
# The datasheet's resume row holds at ss for supply steps of -12.7 to +13.7 mV, or cooling by up
# to 43 C, from the drift tables at ss's trained code (-0.90 ps/mV, +0.25 ps/C). A rise of 13 mV
# in idle moves the strobe 11.7 ps earlier and the resume must pass. A rise of 35 mV with the die
# cooling from 105 to 0 C, both inside the operating range, moves it 57.8 ps earlier, and the
# resume must set the retrain bit.
SS_PS_PER_MV, SS_PS_PER_C = -0.90, 0.25
DRIFT_STEPS = ((13.0, 0.0, False), (35.0, -105.0, True))


@cocotb.test()
async def resume_drift_ss(dut):
    bench = Bench(dut, corner_params("ss"))
    failures = []
    try:
        await bench.reset()
        errors = await bench.load_trained("ss")
        check(not errors, f"training errors 0x{errors:04x}", failures)
        for step_mv, step_c, retrain in DRIFT_STEPS:
            drift = SS_PS_PER_MV * step_mv + SS_PS_PER_C * step_c
            await bench.enter_idle()
            bench.set_drift(drift)
            await Timer(IDLE_DWELL_NS, "ns")
            await bench.write(CTRL, MODE_FULL | PRBS_ON)
            await ClockCycles(dut.clk_out, 2)
            await bench.wait_running()
            await bench.wait_checked()
            status = await bench.read(STATUS)
            dut._log.info("resume after +%.0f mV and %+.0f C in idle (strobe %+.1f ps): "
                          "status 0x%04x", step_mv, step_c, drift, status)
            check(bool(status & ST_RETRAIN) == retrain,
                  f"+{step_mv:.0f} mV: retrain bit {'clear' if retrain else 'set'} "
                  f"(status 0x{status:04x})", failures)
            if not retrain:
                errors = await bench.prbs_errors(MODE_FULL)
                check(errors == 0, f"+{step_mv:.0f} mV: {errors} PRBS errors", failures)
    finally:
        await Timer(1, "ns")
        bench.set_drift(0.0)
        bench.stop()
    finish(failures)
