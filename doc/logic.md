# Logic of the byte slice (dq_ctrl)

The logic trains and runs one byte slice: 8 DQ sharing one strobe, one VREF and one set of ZQ and
slew codes. It is synthesisable SystemVerilog in `rtl/`, one part a file, with `dq_ctrl` on top
and `NDQ = 8` as its only parameter. Everything per DQ (PRBS generator and checker, gearbox,
capture and deserialiser) is replicated, while the VREF code, the strobe code and the analog
controls are shared.

## Clocks and resets

There is one clock root, `ck2g` (ck0 of the quadrature clock), and one tree. No register output
clocks a register. A free-running two-bit phase counter on `ck2g` marks the `ck2g` cycle within a
word, and a registered word tick from it opens the clock gates that sit at the root, so every word
clock is `ck2g` itself with edges taken away.

| clock | made of | edges | contents |
|---|---|---|---|
| `ck2g` | the port | every edge | reset synchronisers, phase counter, gate enables, `d` register, the analog clocks that leave the block |
| `clk` | `ck2g` gated by the word tick | one in four (one in two at half rate) | register port and read-back, control and wait fields, mode control, resume sequence, `word_valid` |
| `gclk` | `ck2g` gated by the word tick and `gate_en` | as `clk`, stopped in idle | configuration, training, ZQ, PVT, centring, PRBS, FIFO read side, latency compare |
| `gck2g` | `ck2g` gated by `gate_en` | every edge, stopped in idle | TX gearbox (16:8 on the 1 GHz phase, 8:4 on every edge), read commands and the strobe gate |
| `clk_r`, `clk_f` | the strobe | the edges of a run of bursts, with the gate open | capture, 17-bit shift, run framing, FIFO write pointer |
| FIFO entries | `clk_r` gated, one gate an entry | one edge in 32 | the four FIFO entries |

| rate | ck2g | word clocks | words | dly_half |
|---|---|---|---|---|
| 8.0 Gb/s | 2 GHz | 500 MHz | every edge | 0 |
| 4.0 Gb/s | 1 GHz | 500 MHz | alternate edges | 1 |

- Each clock gate is a falling-edge enable flop and a gate on `ck2g`, which keeps the netlist
  free of latches. Its enable is a register on `ck2g` (`word_tick`, and `gate_on`, the `ck2g` copy
  of `gate_en`), so the enable has half a `ck2g` period and no path from a word clock.
- `word_valid` is a register on `clk`, set from the phase once a word, so its large fanout has a
  whole word period.
- `clk_out`, `zq_clk` and `pvt_clk` are registers on `ck2g` of half duty that rise with the word
  clocks. `zq_clk` and `pvt_clk` take their enables only at a word clock edge, so every pulse is
  whole.
- The divide ratio changes only in idle, with every clock but `clk` gated; the resume sequence
  follows.
- `rst_n` is asserted asynchronously and released through two flops on `ck2g`, then two on `clk`.
  Control state keeps an asynchronous reset with this synchronous release. Data registers (the
  gearbox's bytes, the PRBS word, the shift, the FIFO entries and the read side's words) carry no
  reset. The `d` register keeps its reset, because the pin must idle high before the first clock.
  In the strobe domain only the run reset flop (set) and the write pointer (cleared by a flush)
  are asynchronous, and both move only while the strobe gate is closed. The framing state loads
  synchronously on a run's first edge, because a resettable flop's clock-to-q takes half of a
  250 ps strobe period at the slow corner.

The flow's SDC creates `clk`, `gclk` and `gck2g` as generated clocks (`-edges`) on their gates'
outputs, and the tree is built without latency balancing. The gated trees are deeper than the
root's own branch, so two paths were placed with care. The `d` register takes its nibble select
from the root's phase directly, while the gearbox decodes its own copy of the phase on `gck2g`, so
the hold buffers of the root-to-gearbox crossing sit on two nets and not in the path to `d`.

## Data path

The TX side sends 16-bit words, DQ k on `d[4k+3:4k]`, bit 0 first. Each DQ has its own PRBS7
generator (x^7 + x^6 + 1), DQ k starting 16k bits along the sequence. With PRBS off, the words
are all ones, the POD idle level. `d` carries the gearbox's nibbles only while `tx_on` is set, and
all ones otherwise.

On the RX side `rx_r` is captured on the next rising edge of `clk_r`, one strobe period after its
decision, straight into a 17-bit shift per DQ, and `rx_f` on the next rising edge of `clk_f`,
which then enters the shift beside it. The strobe runs only during read bursts, so the deserialiser is framed
by runs (see Read bursts): a one-hot ring of eight flops, loaded on a run's first rising edge,
marks the edge on which a word is complete, and the word is taken from the shift at an even or
odd bit offset. It is written into one of four FIFO entries, each clocked by its own gate on
`clk_r` for that one edge. The write pointer and its gray copy move on the rising edge of the
write, so a run needs no strobe edge after its postamble. The flop count of each clock domain
is in the datasheet, from the flow's synthesis.

The read side on `gclk` follows the gray pointer through two flops and reads one word whenever
the FIFO is not empty. An entry is rewritten only four words after its write, and a reader three
words behind sets `overflow`. A resume flushes the words queued and clears both pointers, with
the gate closed.

The checker of each DQ seeds from one received word and locks after two further error-free
words. Once locked it runs on its own state, so each wrong bit is counted once. A seed of all
zeros is refused, otherwise a dead input would lock on it.

The fixed-latency compare measures the bits in flight on DQ 0, modulo 127, from the word being
serialised to the next bit the checker expects. Each generated word carries its sequence index
through the gearbox, so a word sent twice or dropped around idle does not count as an RX slip. A
search steps a copy of the generator from its seed until it meets the checker's state, 32 states
a clock cycle, so it ends within 4 cycles. The first lock after a training, or after a code set
written by the host, stores the reference of that rate. After every resume the count is taken
again, and a difference, or no lock within the lock time-out, sets the retrain bit. The word
boundary itself does not come from this count: it is fixed by the read gate training below,
because PRBS7's period of 127 is -1 modulo 16 and a latency modulo 127 fixes no boundary.

## Read bursts

The strobe toggles only while read data come back, so the logic owns one strobe gate (`dly_en`)
on the `gck2g` side and frames each run of bursts in the strobe domain.

- A read command comes from the host on `read_req` (one `ck2g` cycle a command) or, while the
  logic trains, checks a resume or counts PRBS without host reads, from the logic itself, back
  to back. Each command leaves on `read_cmd` to the memory.
- Commands four `ck2g` cycles apart (BL/2, 16 UI) are seamless and extend the run. A command
  that is neither seamless nor at least 14 `ck2g` cycles (7 ns at 8.0 Gb/s, 14 ns at 4.0 Gb/s)
  after the last is held until that gap has passed. The host can keep one command waiting.
- Each command reaches the gate `gate_latency` + 2 cycles after its issue. The first of a run
  opens the gate, every one moves its close 11 cycles on, and the count of the run's bursts goes to
  the strobe domain in gray code. After the close the strobe domain's run reset is pulsed for two
  cycles, still with the gate closed, and the burst count returns to zero.
- The strobe side loads its framing on the run's first rising edge, skips `skip` bits of
  preamble, then writes one word each 16 bits while the words written are fewer than the bursts
  counted. The postamble's edges write nothing.
- A word is written one rising strobe edge after its last bit when that bit falls on a rising
  edge (odd skip), and a rising edge and a half after it otherwise, so a run needs three strobe
  edges after the edge that samples its last bit. The strobe
  path (edge k samples bit k + n, n from 1 at 4.0 Gb/s to about 4 at ss) and the postamble give
  them.

Every run, the first after a wake included, starts from the same state, so training and later
reads see the same boundary. The run reset frames the strobe domain, and dqsdly's gate closes
when `dly_en` falls with the strobe quiet, so each run opens it on its own first falling edge and
loses the same two preamble edges. The 14-cycle gap holds the run's tail (a preamble of up to 8
edges, the last burst and a postamble of up to 4 edges, 11 cycles from the opening), the reset
and one cycle of lead. With host reads the PRBS checker sees unrelated words and is not used.
Leaving host reads restarts the checker and its latency compare, as a resume does, and a
different latency sets the retrain bit.

The host reads as follows:

1. Train (or load CODES_FULL, CODES_HALF and READ) with the slice running.
2. Write `CTRL` with the rate, PRBS on and host reads (bit 3), and wait until STATUS bit 1 and
   bit 10 are clear.
3. Drive `read_req` for one `ck2g` cycle a command, seamless or at least 14 cycles apart.
4. Read data come out of the FIFO in command order.

## Training sequence

A training is started by the start bit of `CTRL` in full or half rate. It trains the code set of
the rate in use and runs these steps in turn. Every step ends, with or without an error, and the
sequence goes on to `train_done`.

1. ZQ: four searches over the seven-bit code, pull-up straight (`zq_sel` 0, `zq_swap` 0),
   pull-up swapped, then pull-down straight and swapped against the averaged pull-up code. Each
   search probes the end code 127 first. If it reads 1 the trip is 128 and the search ends there;
   otherwise seven successive-approximation probes follow. The trip code is the lowest code where
   `zq_cmp` reads 0, so a trip of 0 means that code 0 is already strong enough and a trip of 128
   that code 127 is too weak. `zq_en` rises 260 cycles (0.52 us) before the first probe, with
   `zq_clk` still off, because zqcal's reference needs 0.35 us at ss to settle within 0.1 mV from
   its idle level. Each probe waits 4 `zq_clk` cycles before the comparator is read. The code
   loaded is (straight + swapped + 1) / 2. Twice the stated 8 mV offset is 17.7 codes at the
   smallest LSB near a trip (ss, 0.90 mV at the pin), and the straight and swapped trips of a good
   pin lay up to 15 codes apart at ss over 228 to 252 ohm. The spread bound's reset value of 10
   (20 codes) leaves two codes of quantisation on top.
2. PVT: `pvt_en` for 2 cycles, then 8 launches on `pvt_clk`. The codes pass a two-flop
   synchroniser and each launch is sampled 3 cycles later. A code read by at least 5 of the 8
   samples as slow (0) or fast (3) wins, otherwise the result is typical (1). Code 2 counts as
   typical. `vgp` follows `pcode` and `vgn` follows `ncode` through one map, `VG_TABLE` in
   `dq_pkg.sv`.
3. Centring on the byte's PRBS7 error counts, with PRBS forced on:
   - a coarse strobe scan over codes 0 to 255 at VREF code 30;
   - a VREF scan over codes 0 to 63 at the coarse strobe centre;
   - two strobe scans in steps of one code over the coarse step that holds each end of the
     opening, at the new VREF.
   Each coarse or VREF scan takes the centre of its widest run of passing points. The final
   strobe code is the middle of the two edges found. At 4.0 Gb/s the coarse step is a quarter of
   the register's (2 codes for the reset value of 8). Each code is twice the delay there, and the
   eye's closures are about 17 ps wide (about 3 codes at ss), so the full step could pass over a
   closure and join two openings, whose centre then sat on the closure (no eye at ss).
4. Read gate, at the centred codes: the TX sends a marker word (eight zeros, then eight ones) on
   every DQ and the logic issues single reads, one a gate latency from 0 to 15 `ck2g` cycles,
   with a skip of 0. A read returns the marker rotated by the place of its bit 0 in the framed
   word. Every latency that opens the gate in the quiet stretch gives the same rotation, and a
   later one loses preamble edges and moves it. The latest latency whose rotation equals the one
   before it, less one cycle of lead, and its rotation as the skip, go into the rate's code set.
   A last read must then return the marker unrotated. The marker's period of 16 bits fixes the
   boundary absolutely, which the PRBS latency cannot. The logic's reads then restart, and the
   lock wait of the next step begins `settle` cycles later.
5. The trained set is loaded, the checker is restarted and must lock within the lock time-out,
   and the latency reference is measured.

Each scan point runs as follows. A point passes when every DQ locks and the byte counts no error.

1. If the strobe code changes, `dly_en` falls for 3 cycles, the code changes, and `dly_en` rises
   2 cycles later. The strobe code never changes while `dly_en` is high, because dqsdly gives a
   whole first pulse after a quiet spell only if its code settled first.
2. Wait `settle` cycles (VREF settling and the RX pipeline).
3. Wait for an RX word (RX time-out), restart the checker, and wait for all 8 DQ to lock (lock
   time-out).
4. Count the byte's errors over `count_words` words (RX time-out between words).

A point's count saturates at 1023, and a point that times out or does not lock counts 1023. The
sum is held in 11 bits, one more than its limit, because 8 words of 128 errors make 1,024, which
10 bits would wrap to a pass. Every wait restarts from zero at each step of a point, including
after an RX time-out.

### Errors

| error | condition | codes loaded | status bit |
|---|---|---|---|
| ZQ pull-up rail | a pull-up trip of 0 or 128 | `ZPU_TYP` 41 and `ZPD_TYP` 38, pull-down search skipped | 2 |
| ZQ pull-down rail | a pull-down trip of 0 or 128 | `ZPD_TYP` 38 | 3 |
| ZQ spread | straight and swapped trips more than 2 x `zq_bound` (20 at reset) apart | as the rail error of that leg | 4 |
| no eye | a coarse or VREF scan whose widest opening has fewer than `min_pass` points | VREF 30, strobe 60, stored as not valid | 5 |
| time-out | no RX word within the RX time-out at a point, or no lock after the training or a resume | unchanged | 6 |
| read gate | no two neighbouring latencies return the marker alike, or the last read is rotated | gate latency 4, skip 0 | 6 |
| retrain | a resume whose checker does not lock, or locks at another latency | unchanged | 11 |

A lock time-out during a scan only fails that point. A rail or spread error never leaves a rail
code in place, so `train_done` with an error always carries the typical ZQ codes. The ZQ and PVT
waits are fixed counts on the logic's own clock with no handshake, so they end by construction
and carry no time-out.

## Idle, resume and rate change

`CTRL.mode` 2 or 3 enters idle. The logic's reads stop and the strobe gate closes first, then `ser_en`, `oe`, `odt_en`,
`dqsrx_en` (and `pvt_en`, already low) fall, then every clock but the always-on one stops. VREF
stays on, and every code is held in the gated flops. Writes to gated registers are lost in idle,
while reads return the held values.

Writing mode 0 or 1 resumes in this order, with the cycle counts at 2 ns:

| step | action | wait (clk) |
|---|---|---|
| 1 | divide ratio set from the mode, clocks ungated | 4 |
| 2 | `odt_en`, `ser_en`, `oe` and `dqsrx_en` on | the longer of `dqsrx_wait` (10, 20 ns) and 3 |
| 3 | reads allowed | 2 |
| 4 | RX FIFO pointers cleared in both domains, reads held | 4 + 2 |
| 5 | checker restarted and the logic's reads run; lock and latency compare follow | - |

The first read opens the gate at the trained latency, and its run is framed as every run of the
training was.

The termination settles well inside dqsrx's valid time, so both turn on together. STATUS bit 10
(waking) stays set from the idle exit until the checker has locked and compared its latency,
including the clock cycle in which mode control hands the check to the sequencer.

A resume never retrains, and a resume whose compare fails sets STATUS bit 11 (retrain), so that
the host retrains. The datasheet gives the supply and temperature steps in idle that a resume
holds for. A change of rate selects the other code set, which must have been trained (or
written) once at that rate.

A rate change parks the slice. The slice enters idle as for mode 2, takes the new divide ratio,
sets STATUS bit 15 (parked) and stays idle until the host writes clock-ready (`CTRL` bit 4),
because the quadrature clock's source needs microseconds to relock and the logic must not wake on
the old clock. The host's sequence is:

1. Write `CTRL` with the new rate (and PRBS and start as wanted).
2. Wait for STATUS bit 15, then switch `ck2g` to the new rate (2 GHz or 1 GHz) and let it
   settle.
3. Write `CTRL` with the same rate and bit 4 set. The resume sequence follows, and STATUS bit
   10 clears when the checker has locked at the reference of that rate. A mode change requested during a training or a check
waits for its end, and a start, a resume check or a code set written while the sequencer is busy
is held until it is free.

A start written with idle trains first, at the rate in use, and the slice then enters idle, so
`CTRL` = idle | PRBS | start leaves the slice idle with a trained code set and `zq_en` low. A
start written with a rate change is held: the slice parks, and the training runs after
clock-ready at the new rate, in place of the resume's check. Mode control reads the start itself as
well as the sequencer's active flag, because that flag rises one clock edge after the start.

A start is taken only while the slice runs. One written while the slice is idle, entering idle
or leaving it is dropped, because the sequencer's clock is gated then, and it sets STATUS bit 14.
The next start that is taken, or a reset, clears the bit.

A code set written for the rate in use is applied with the strobe gated. With PRBS on, the
checker then waits `settle` cycles, locks again and takes the latency reference.

## Registers

The port is synchronous to `clk_out`. A write takes effect on the clock edge that samples
`reg_we`, and `reg_rdata` follows `reg_addr` one cycle later.

| addr | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 1:0 | rw, always-on | 0 | mode: 0 full rate, 1 half rate, 2 or 3 idle |
| | | 2 | rw, always-on | 0 | PRBS on (generator, checker counting, resume check) |
| | | 3 | rw, always-on | 0 | host reads: the logic reads only on `read_req` once it is not training or checking |
| | | 4 | write 1 | - | clock-ready: `ck2g` runs at the rate written |
| | | 8 | write 1 | - | start training |
| | | 9 | write 1 | - | inject one error (bit 0 of DQ 0 in the next word) |
| | | 10 | write 1 | - | clear PRBS_ERR and PRBS_WORDS |
| 0x01 | STATUS | 0 / 1 | ro | 0 | training done / busy |
| | | 2 to 6 | ro | 0 | errors, see above |
| | | 7 | ro | 0 | checker locked on every DQ |
| | | 8 | ro | 0 | code set of the rate in use is valid |
| | | 9 / 10 | ro | 0 | idle / entering or leaving idle, or a check after a resume or code write |
| | | 11 | ro | 0 | retrain: a resume's checker did not lock, or locked at another latency |
| | | 12 | ro | 0 | RX FIFO overflow (sticky) |
| | | 13 | ro | 0 | half rate |
| | | 14 | ro | 0 | the last start was refused (written while not running) |
| | | 15 | ro | 0 | parked: a rate change waits for clock-ready |
| 0x02 | ZQ | 6:0, 14:8 | rw | 41, 38 | `zpu`, `zpd`; a write overrides |
| 0x03 | ZQ_TRIP_PU | 7:0, 15:8 | ro | 0 | pull-up trip codes (0 to 128), straight and swapped |
| 0x04 | ZQ_TRIP_PD | 7:0, 15:8 | ro | 0 | pull-down trip codes (0 to 128), straight and swapped |
| 0x05 | PVT | 2:0, 6:4 | rw | 001, 001 | `vgp`, `vgn`; a write overrides |
| | | 9:8, 13:12 | ro | 1, 1 | majority `pcode`, `ncode` |
| 0x06 | CODES_FULL | 7:0, 13:8, 15 | rw | 60, 30, 0 | strobe code, VREF code and valid bit at 8.0 Gb/s; a write overrides, with the strobe gated |
| 0x07 | CODES_HALF | 7:0, 13:8, 15 | rw | 60, 30, 0 | the same at 4.0 Gb/s |
| 0x08 | PRBS_ERR | 15:0 | ro | 0 | bit errors of the byte, saturating |
| 0x09 | PRBS_WORDS | 15:0 | ro | 0 | words checked, saturating |
| 0x0A | LATENCY | 6:0, 14:8 | ro | 127, 127 | last measured bits in flight, and the reference of the rate in use (127: none) |
| 0x0B | TIMEOUT | 7:0, 15:8 | rw | 32, 40 | lock time-out, RX time-out (clk cycles) |
| 0x0C | ZQ_BOUND | 3:0 | rw | 10 | comparator offset bound in LSB |
| 0x0D | SCAN | 3:0 | rw | 2 | `min_pass`: passing points needed in an opening; 0 is taken as 1 |
| | | 7:4 | rw | 8 | coarse strobe step (codes; a quarter of it at 4.0 Gb/s) |
| | | 11:8 | rw | 4 | VREF step (codes) |
| | | 15:12 | rw | 4 | `count_words` at each point |
| 0x0E | WAIT | 7:0 | rw, always-on | 10 | `dqsrx_wait` (clk cycles) |
| | | 15:8 | rw, always-on | 12 | `settle` after a code change (clk cycles) |
| 0x0F | COUNT | 7:0, 15:8 | ro | 0 | trainings started, resumes done |
| 0x10 | READ | 3:0, 11:8 | rw | 4, 0 | read gate latency (`ck2g` cycles) and skip (bits) of the rate in use; a write sets the rate's of bit 15 |
| | | 15 | rw | 0 | half rate (reads back the rate in use, selects the set on a write) |

## Timing constraints

The flow times the logic with `flow/dq_ctrl.sdc`, in ps and fF as the ASAP7 Liberty is. `ck2g` is
ck0 of the quadrature clock, 500 ps. `clk` and `gclk` are generated clocks on their gates' outputs
with the root's edges 1, 2 and 9 (2 ns, 250 ps high), and `gck2g` one with edges 1, 2 and 3. Each
gate's output pin is found as the driver of its net. The strobe clocks are defined at 8.0 Gb/s,
where they are fastest: `clk_r` 250 ps, and `clk_f` the same shifted by 125 ps.

| ports | against | window | from |
|---|---|---|---|
| `d[31:0]` | `ck2g` rising (ck0) | changes no earlier than 30 ps and settles by 300 ps after the edge | ser4 retimes on ck270 with 75 ps setup and 155 ps hold |
| `rx_r[7:0]` | `clk_r` rising, the edge that fires the slicer | 17.5 to 33.9 ps after it, taken on the next rising edge | slicer clock-to-q at ff (50 mV) and ss (10 mV) |
| `rx_f[7:0]` | `clk_f` rising (the strobe's fall) | as `rx_r` | as `rx_r` |
| register port, analog controls | `clk` | 1000 ps in and out, inputs held 100 ps | half a word period |
| `clk_out`, `zq_clk`, `pvt_clk` | `ck2g` | 100 ps | budget |
| `read_cmd`, `dly_en` | `ck2g` | 100 ps | budget; the gate opens a cycle ahead of the preamble |
| `read_req` | `ck2g` | 50 to 200 ps in, taken on the fall of `ck2g` | budget |

The `d` window becomes an output delay of 200 ps (max) and -30 ps (min) against the next and the
same ck0 edge. The flow derates every corner by 5 % early and late, so the window holds with
on-chip variation at the slow and the fast Liberty corner.

Exceptions, each with its reason in the SDC:
- The gearbox takes each word two `ck2g` cycles after the `gclk` edge that launches it, so
  `gclk` to the gearbox registers is a two-cycle path.
- `rst_n`, `zq_cmp`, `pcode` and `ncode` are synchronised and have no path to time. The strobe
  domain's run reset and the FIFO's pointer clear are pulsed while the gate is closed, so their
  pins have no recovery check.
- The FIFO's crossing into `gclk` is held to one `ck2g` period, with no hold check. Into the
  strobe domain go the run's gray-coded burst count, through two flops and read at least eight
  edges after it moves, and the framing set-up, which changes only with the gate closed: neither
  is timed.

Two benches run the stock flow (`flow/run.py`) and time the result at the slow and the fast
Liberty corner, each corner in an OpenROAD session of its own. `flow` routes the logic and times
the extracted layout. `flow_place` stops after the clock tree and its hold repair at both corners
and times the placed logic on the platform's wire estimates. It prints the slacks, the derate and
the `d` output delays as the timer holds them, read back from the SDC that it writes, so a slip in
the SDC shows there without a route. Both print the CPU time of each flow stage.

## Verification

The `logic` bench (`benches/logic.py`) runs two parts under Icarus.

The reset test (`benches/logic/tb_reset.sv`) holds every input at 0, then at 1, asserts reset
before any clock edge, runs `ck2g` for 40 cycles in reset and 400 after release, and counts the
output bits that are X or Z at each of the three points.

The cocotb cases (`benches/logic/logic_cases.py` around `tb_top.sv`) close the loops around the
byte-lane model at the parameters of each corner. The testbench collects the nibbles on `d` into
words. The model's `ByteLane.decide` turns them into slicer decisions 8 words at a time, with
16 bits of history and one word of look-ahead. The testbench answers each `read_cmd` as a
memory would: 6 `ck2g` cycles later a run's strobe toggles a preamble of 8 edges, 16 edges a
burst and a postamble of 2 edges (or what the case sets), with no preamble or postamble between
seamless reads. A read returns one TX word, `ahead` words (10 unless the case sets another)
older than its command, and edge k of its burst plays the model's decision of edge k less the preamble of
that word in the TX stream, so the UI by which a strobe edge trails the bit it samples is the
model's own at the code. The strobe is locked to `ck2g`. Its phase is 100 ps plus the corner's
strobe path at code 0 (from the model's table), `dly_code`, a bench offset (`strobe_offset_ps`)
and a drift (`drift_ps`). No edge passes while `dqsrx_en` is low. The gate is a model of dqsdly's
(`benches/logic/strobe_gate.sv`): it takes `dly_en` on each falling strobe edge that reaches it
and closes when `dly_en` falls with the strobe low, so a rising edge passes only when the gate
was opened by an earlier falling edge. Each read's
tag (its TX word number) is kept, so a case compares every received word bit for bit with the
word its read returned. A drift moves the model's sampling (`ByteLane.strobe_drift_s`) with the
play-back. The model takes the
driver codes the logic drives (`zpu`, `zpd`, `vgn`, `vgp`) with every batch and uses the edges
measured at those codes; a code set with no measured edge stops the case with an error. The pad
is modelled only while the logic reads receive data, that is in every step of the training
sequencer but ZQ and PVT (centring, lock checks, resumes, code loads) and while it rests on a
valid code set. At other times the slicers read ones, as with the strobe off, because the ZQ
search drives probe codes that no run measures. `zq_cmp` comes from
`ByteLane.zq_cmp`, which computes the comparator from the replica leg's currents at the
corner, the ZQ resistor of the case (240 ohm unless the case sets another, an open pin as
infinity and a shorted one as zero) and the live pull-up code. `pcode` and `ncode` come from
`ByteLane.pvt_codes`. The play-back runs 10 words behind the TX words, so the bench sets `settle`
to 24 cycles. The product needs only the 20 ns of VREF settling.

| case | what must hold |
|---|---|
| train_tt, train_ss, train_ff | done with no error; `zpu`, `zpd` as the model's own search finds them at 240 ohm and `vgp`, `vgn` from the detector codes; 512 error-free bits a DQ |
| zq_open, zq_short | an open pin reads the pull-up too strong at every code and a shorted one too weak: both pull-up trips on 0 (128), rail error, typical ZQ codes, and the centring and 512 error-free bits a DQ on the typical ZQ codes' own edges |
| zq_resistor_tracking | tt at 228, 240 and 252 ohm (ZQ step alone): trips and codes equal to the model's search, no error bit, and `zpu` and `zpd` higher at the smaller resistor |
| zq_resistor_steps | ss and ff at 238 to 242 ohm in steps of 0.5 ohm (ZQ step alone): trips and codes equal to the model's search and no error bit |
| zq_resistors | tt, ss and ff at 228, 232, 236, 237, 240, 244, 248 and 252 ohm (ZQ step alone): trips and codes equal to the model's search, no error bit, and Ron and Rtt from the model's tables at the codes reached within 10 % of 40 R / 240 and 60 R / 240; the table is written to resistor.csv |
| no_eye | model dead: no-eye and time-out bits, VREF 30 and strobe 60 stored as not valid, done within the bound |
| prbs_injection | 5 injected errors counted as exactly 5 |
| rate_and_idle_phase0..2 | three reset phases of `ck2g`: idle outputs low and clocks stopped, 8.0 to 4.0 Gb/s and back twice, resume within 50 cycles, codes unchanged, no training, no slip, error-free after each resume |
| start_with_idle, start_with_half | `CTRL` = idle \| PRBS \| start from 8.0 Gb/s: the training ends with no error while the slice still runs at 8.0 Gb/s, then the slice goes idle, only the 8.0 Gb/s code set valid. half \| start: the slice parks, `ck2g` is switched and clock-ready written, and the training runs at 4.0 Gb/s, only the 4.0 Gb/s set valid. Both: `zq_en` low, one training counted |
| start_refused | a start written in idle, and one written while waking, set STATUS bit 14 and start nothing; a start written while running clears it and starts a training |
| closed_eye_eight_words | `count_words` 8 and the byte's count of every checked word forced to 128: no scan point passes, no eye, safe codes stored as not valid |
| lost_strobe | the strobe held off at the slicers: every scan point ends on the RX time-out within `settle` + RX time-out + 16 cycles, no eye and time-out bits, safe codes stored as not valid |
| min_pass_zero | `min_pass` 0 written to SCAN reads back as 1 |
| strobe_phase_step | the strobe and its data 0, 50, 100, 150, 200, 240 and 250 ps later against `ck2g`, at play-back depths of 10 and 13 words: at each, the training ends with no error, three host reads return their tagged TX words bit for bit, and after idle and a resume the latency equals the reference, with no retrain bit and no errors |
| read_bursts_quiet | four host reads with quiet gaps of 20, 17 and 31 cycles and postambles of 1 and 3 edges: each word equal to its tagged TX word, issued as requested |
| read_bursts_seamless | a run of four seamless reads, a gap, a run of three: every word equal to its tag, spacings 4, 4, 4, 20, 4, 4 |
| read_gap_one_cycle | reads 5 cycles apart (one port cycle, two tCK, late for seamless), with a seamless one between: the late ones held to 14 cycles, every word equal to its tag |
| read_gap_minimum | reads 14, 14 and 13 cycles apart: the first two issued as requested, the last held to 14, every word equal to its tag |
| first_read_after_wake_ss, first_read_after_wake_ff | trained at the corner, 200 ns idle, resume with host reads set: the resume's check passes (its run is the first after the wake), three host reads return their tags, and when host reads end the checker's latency equals the reference, with no retrain bit and no errors |
| first_read_after_drift | as above at tt, with the strobe 13.5 ps later in idle (45 C at the worst 0.30 ps/C of the drift tables at tt) |
| half_rate_clock_ready | half rate written while running at 8.0 Gb/s, `ck2g` switched 1 us later: parked and idle until clock-ready, then running at 4.0 Gb/s with no unknown output bit, no retrain bit and no errors |
| resume_drift_ss | trained at ss, a supply rise in idle of 13 mV (strobe 11.7 ps earlier, inside the datasheet's range): the resume passes with no errors; a rise of 35 mV with the die cooling from 105 to 0 C (57.8 ps earlier, outside it): the retrain bit sets |

Two cases force a signal from cocotb. closed_eye_eight_words forces the byte's error count of
each checked word (`word_errors`), because no state of the model lets the checker lock and then
miss every bit. lost_strobe forces `dly_en` low at the testbench, so the gate passes no strobe
edge.

The model bench runs more cases, outside the logic bench's list. calibrate_tt, calibrate_ss and
calibrate_ff run a training's ZQ and PVT steps alone and write their codes, so that the model
bench can measure the driver's edges at them before the whole training runs. train_half_tt,
train_half_ss and train_half_ff train at 8.0 Gb/s, go idle, resume at 4.0 Gb/s (`slow_clock` set)
and train there. Each must end done with no error bit and `dly_half` high, and must then carry
512 error-free bits a DQ at 4.0 Gb/s. It writes the half-rate codes for the half-rate lane.
resume_tt, resume_ss and resume_ff train, check 512 bits a DQ, enter idle for 200 ns and resume at
8.0 Gb/s. They give the time from the `CTRL` write that leaves idle to the first clock edge at
which the slice runs with STATUS bit 10 clear (the checker locked and its latency equal to the
reference), the count of code fields (`zpu`, `zpd`, `vgp`, `vgn`, VREF, strobe) that moved in
idle or after it, and the trainings started. 512 bits a DQ must then be error-free with no slip,
time-out or overflow. In these cases the play-back strobe passes no edge until 20 ns after
`dqsrx_en` rises, dqsrx's bound on its valid time (`dqsrx_valid_ps` in `tb_top.sv`).

A case also fails when its training makes no scan point for 1000 cycles or runs past 20000. The
bench prints `reset_unknown_bits`, `failures` and `cases`, lists each case by name, and writes
the training trace of each corner (`training_trace_<corner>.csv`: step, scan, VREF code, strobe
code, errors, pass) in its run folder.
