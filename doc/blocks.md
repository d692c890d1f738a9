# Block design notes

These notes hold what the block files no longer carry in their headers: how each block works and
why it is built that way. Sizes and their reasons stay beside the devices in `blocks/`, and every
simulated figure is in the datasheet with the run that printed it.

## ser4

ser4 is a quarter-rate 4:1 serialiser with its own clock input buffers and output buffer. The logic
launches d0..d3 once a ck0 period, changing 30 to 300 ps after ck0 rises, and d0 is sent first.

- Each clock phase enters a NAND2 with en, then an inverter drives the mux. Every NAND2 output
  carries the same load (the mux inverter and one gate input, with a dummy inverter on ck180), so
  the four mux phases stay matched whatever the retiming logic hangs on its own branch.
- d0..d3 are stable only 300 to 530 ps after ck0 rises, so four static master-slave flip-flops take
  them on ck270 (75 ps setup, 155 ps hold). In idle the flop clock is held, so toggling data pins
  move nothing inside.
- Slot k is open while two adjacent phases are high. Each slot is a NAND3/NOR3 pair driving one
  PMOS or NMOS from the mux node to a rail, so the mux node meets only rail-connected drains (the
  first cut's clocked stacks shared charge between slots and gave 10.5 ps of pattern jitter).
- The flops change again inside slot 3, so q2 and q3 pass a latch that is open only while ck0 and
  ck90 are both high and holds them over slots 2 and 3.
- en = 0 forces dout high (a high POD pad draws no current) and clamps the mux node low, so nothing
  floats in idle.

The latency that the lane and the model use runs from the ck0 rise that opens slot 0 (one period
after the rise that launched the word) to dout crossing VDD/2 for d0.

## predrv and drv

POD draws no current while the pad is high, so the pull-down sets both pad edges: a falling pad is
the pull-down segments turning on, a rising pad is them releasing (the pad jumps by I*Z0, about 75 %
of the swing). The pull-up leaves before a falling edge and arrives after a rising one. The driver
has six drvleg legs split 2/1/1/2 among segment 0 (main) and segments 1 to 3; segment 0 switches
first and segments 1 to 3 follow early or late by their vg bit, on turn-on and on release, and all
end on. The slew code therefore sets the edge rate while ZQ alone sets impedance. The non-overlap
is in transistors: the pull-down's first segment waits for a NAND4 sense of the four real pull-up
gates, and the pull-up waits for a NOR4 sense of the four real pull-down gates.

## drvleg and odt

Each trim finger is a data transistor at the rail in series with a code switch toward the pad, so
the code never sits in the data path and the data-gate load does not change with the code. A base
finger carries the part of the conductance that the code never removes, and bit K has 2^K times the
LSB finger in every device, so the code is exactly binary. Each side meets the pad through its own
series resistor of 40 ohm (1/6 of the leg), which damps the code step and linearises the leg over the
POD swing.

The trim has seven bits (design review X11). The pull-up's conductance moves about 2.1 times from ff
(rscale 0.8) to ss (rscale 1.2) and the pull-down's about 1.9 times, so six bits could not give steps
of 1.75 % at ff together with headroom at ss. The units are sized so that the step stays under
1.75 % at every code of every corner, code 0 included:

- The pull-up bit is an equal pair of code switch and data device, about 0.58 of the base unit (one
  data fin behind six switch fins). The base keeps 34 such units.
- The pull-down bit is a stack of three equal devices (code switch, a tied-on device, data device),
  because a one-fin pair stepped 1.9 % near code 0 at ff and no device is narrower than one fin. The
  base is 44 one-fin pairs.

The data gates carry more fins than the six-bit leg did (161 on gp and 171 on gn a leg, against 97
and 108), which the pre-driver sees on every edge.

| corner | code nearest 240 ohm, pull-up / pull-down | largest step at that code | largest step over all codes |
|---|---|---|---|
| tt | 41 / 38 | 0.97 % | 1.68 % |
| ss | 93 / 81 | 0.62 % | 1.68 % |
| ff | 13 / 13 | 1.42 % | 1.67 % |

The table is from `signoff sim benches/blocks.toml drvleg --corner tt,ss,ff` (development run of
2026-12-22). The largest step over all codes is the pull-up's step from code 0 to 1 at every corner.

### Headroom and the spread bound

The ZQ FSM averages a straight and a swapped trip, which lie the stated 8 mV offset either side of the
pin's trip. The averaged 240 ohm code must therefore sit at least half the offset spread, plus 1 % of
the resistor, plus two codes inside either end of the range. In codes of the comparator tables at the
trip (model bench, development run of 2026-12-22) that is:

| corner | LSB at the pin near the trip (mV) | 16 mV in codes | 1 % of the resistor in codes | headroom needed | averaged code at 240 ohm |
|---|---|---|---|---|---|
| tt | 1.53 | 10.5 | 1.2 | 8.4 | 42 |
| ss | 0.90 | 17.7 | 1.8 | 12.7 | 94 (33 under the top code) |
| ff | 2.34 | 6.8 | 0.8 | 6.2 | 14 |

The spread bound (the zq_bound register, in codes of half the spread) resets to 10, so a straight and
a swapped trip more than 20 codes apart are an error. Twice the offset is 17.7 codes at the smallest
LSB near the ss trip, and one more code covers quantisation.

### Impedance budget

Driver and termination after ZQ must hold +-10 %. The pull-up leg lands within +-2 % after the
averaged trip codes, and the pull-down, calibrated against it, adds +-2 %. Quantisation is half a
step, at most +-0.84 % (the largest step of 1.68 %, at code 0) and +-0.71 % at ff's own code; the
pull-down carries it twice. Leg to driver adds +-1 %. The sum is 6.7 % at worst, inside the 10 %.

odt is four drvleg pull-ups in parallel (60 ohm) on the ZQ pull-up code. Each leg's pull-down is
held off, so only the pull-ups and their series resistors hang on the pad.

The pull-up code switches are PMOS, so a leg takes the pull-up code inverted (zpubK). Each parent
(drv, odt, zqcal) holds one inverter a bit for all its legs, with one fin a leg, so a code edge
reaches every gate as fast as it did from each leg's own inverter. The lane carries 12 devices a
parent in place of 12 a leg.

Legs that share every net are one instance. drvleg takes a leg count m (1 by default) that
multiplies its fins and wire loads and divides its series resistors, because m= on an X line does
not multiply in ngspice 45. drv's segments 0 and 3 are each one leg with m = 2, and odt is one leg
with m = 4.

## dqsrx

Two NMOS-input mirror-load amplifiers with swapped inputs are each followed by an inverter, and a
weak cross-coupled pair joins the two inverter outputs. Each out edge is then the average of one
amplifier rising and the other falling, so the duty cycle does not depend on the mirror's slow and
fast edges. The bias comes from a resistor into a diode NMOS, RC-filtered onto the tail gates. While
en = 0 the bias and amplifiers are off and out is held low, so no runt strobe reaches the slicers.

## dqsdly

The strobe delay is a line of 32 equal inverting stages in 16 odd/even pairs, with a receiving
inverter of the line's N/P ratio, a phase splitter and two gated output drivers.

- A load element is a capacitor from a stage output to a bottom plate switched to a rail by its code
  bit. Bottom-plate switching gives the full capacitance on both edges with no threshold drop (the
  first cut's pass switches at the top plate made the bit weights far from binary).
- Each plate is switched to the rail its node rests at while the strobe is low: NMOS to vss on the
  nodes that rest low, PMOS to vdd (driven by the code's complement) on those that rest high. An off
  plate therefore rests where its node's first edge leaves it, and the first pulse after a quiet
  line or a code change sees the same loads as the pulses after it (design review V2).
- The line has 32 stages, not 16, so each node carries half the load. A node must settle within a
  125 ps phase at ss, where the range that ff needs makes the line about three times slower; a
  first edge that starts from rest is otherwise slower than the edges after it, and the pulse
  narrows from node to node.
- code6 and code7 sit on every stage, code5 on 16 and code4 on 8 stages at 2 cu, and the low bits at
  1 cu (code0 at 0.585 cu) on the first 16 stages. Elements much under 1 cu load the two edges unequally and move
  out_f - out_r with code.
- A twin element on its own switch, gated by code AND half, doubles every weight in the 4.0 Gb/s
  mode.
- Both stages of a pair carry the same elements, so a rising and a falling strobe edge meet the same
  loads and out_f - out_r stays half a DQS period (design review R3).
- One flop takes en on the falling edge of xr, and en = 0 clears its master, which the slave
  follows while xr is low. Both gates therefore change only while the strobe is low. en falling in
  the quiet stretch after a run closes the gate at once, with no strobe edge to take it, so every
  run starts closed. out_r idles low and out_f idles high (its slicers parked decided), so the first
  strobe edge after the gate opens evaluates the rising-edge slicers while it precharges the
  falling-edge ones, and their kicks on VREF cancel. The last edge before the gate closes does the
  same.
- en must not fall within the flop's setup time ahead of a rising edge of xr, where the slave
  closes. The logic drops it in the quiet stretch, 11 `ck2g` cycles after a run's last opening.
- A read burst starts from a quiet strobe and a closed gate, and en rises before the preamble's
  first edge. The flop takes it on the first falling edge of xr, so the preamble's first two edges
  are swallowed in every run: out_r's first pulse comes from edge 2 and out_f's from edge 3. Because
  edge k samples DQ bit k + n, with n the path from the RX pad in whole UI, bit 0 is sampled by edge
  8 - n of the 8-edge preamble, and n must stay at 6 or less at the trained code. At ss the path
  reaches 7 UI near code 165 (6.15 UI at code 128 and the ss LSB).
- The quiet bench (dqsdly_quiet) measures this on the strobe chain: the bench DQS source, two
  channel copies with their pads and odt, dqsrx, and dqsdly loaded by the byte's 16 slicers and 16
  capture flops, with en on the logic's timing. Two runs 14 `ck2g` cycles apart pass the same pulses
  at the same delay. After 100 ns quiet the first data-carrying pulse comes out whole, and its delay
  from the RX pad is within 2 ps of the steady pulses at every corner. Its width is not. The channel
  copy has not settled two to six edges after 100 ns at one level, so the RX pad's own pulse is
  already several ps narrow, and dqsrx and dqsdly add less than 2 ps to that (Datasheet, dqsdly).

## slicer

The slicer is a clocked preamplifier followed by a latch that its outputs start, and a driven
set-reset latch, in nmos_lvt and pmos_lvt only (design review W11). The previous StrongARM met the
offset row only with an rvt input pair and an slvt latch pair. In lvt its NMOS latch pair, which
carries the input pair's current while it integrates, gave about as much offset as the pair itself.

- While the clock is low, fa and fb are reset to vdd, and the latch outputs oa and ob are held low by
  NMOS resets that fa and fb drive.
- When the clock rises, the 160-fin pair on an 8-fin tail discharges fa and fb. Each of them drives
  a PMOS input above its half of the cross-coupled latch, so the latch draws no current until its
  preamplifier output has fallen by a PMOS threshold. By then the difference between fa and fb is
  several times the input, and the latch devices' mismatch is divided by that gain. inp above inn
  sets oa high.
- The second stage takes no clock of its own. A double-tail latch with a second tail on the
  inverted clock was faster, but it regenerated on its own mismatch before fa and fb had moved.
- The small tail sets the pair's current density low, which raises its gain, and it makes the
  pair's channel form slowly enough at each strobe edge for the precharging group's returning charge
  to cancel it on VREF. With a 12-fin tail the byte's kick on VREF was 6.35 mV at ff.
- Two equal 4-fin inverters isolate oa and ob from the set-reset latch, so the latch's state loads
  both sides alike. q is set through ia and reset straight from ob, and one-fin keepers hold the
  decision while the clock is low.
- With the strobe stopped, a slicer held in precharge (clk low) and one parked after its decision
  (clk high) both draw leakage only.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| offset, 3 sigma + mean over 40 seeds (mV; row <= 15) | 11.27 | 11.76 | 11.02 | slicer_mc |
| offset sigma / mean (mV) | 3.63 / 0.39 | 3.78 / 0.43 | 3.55 / 0.36 | slicer_mc |
| clk to q at 10 mV (ps; budget <= 35 at ss) | 25.4 | 33.9 | 20.1 | slicer |
| clk to q at 50 / 200 mV (ps) | 22.4 / 23.6 | 30.8 / 32.7 | 17.5 / 18.0 | slicer |
| kick charge on inn, peak to peak over a period (fC) | 3.62 | 3.23 | 4.18 | slicer |
| charge into the clock pin over a rising edge, over vdd (fF) | 0.78 | 0.67 | 0.93 | slicer |
| supply at 4 GHz (uA) | 52.4 | 48.3 | 60.8 | slicer |
| leakage with the strobe stopped, clk low / clk high (nA) | 63 / 8.5 | 255 / 127 | 55 / 3.7 | scratch transient |
| aperture width / centre after the clock (ps; budget 8 with setup) | 9.17 / 7.63 | 10.83 / 9.20 | 8.33 / 6.43 | model, slicer step |
| VREF kick by 8 slicers deciding alike, data-dependent / peak from rest (mV; budget 5) | -0.64 / 3.12 | -0.53 / 3.71 | -0.77 / 4.04 | model, VREF step |

Runs of 2026-12-21: `signoff sim signoff/coolant_dq.toml slicer_mc --corner C` and `signoff sim
benches/blocks.toml slicer --corner C`. The slicer bench clocks the slicer from dqsdly's out_r at
code 32, loaded by the phase's other 7 slicers (one m=7 copy) and 8 kit flops, and loads q with a
kit flop's D pin. The leakage comes from a scratch transient of one slicer in each idle state after
two decisions, read 1.8 ns after the strobe stopped. The model rows come from `python3
benches/model.py --only slicer,vref` at each corner. The VREF step's operating points converge at
every corner with a 10 Gohm node shunt and each code started from the node sets (Design failures,
The lane from a quiet strobe); in the model bench of the CI run of commit a2c64e1 its kick peaks
were 3.05 / 4.47 / 4.04 mV.

## vrefdac

VREF comes from a resistor string of 64 taps between 0.50 and 0.90 VDDQ (4.44 mV a step at 0.70 V).
The taps form 8 rows of 8. Each tap's transmission gate joins it to its row node, driven straight by
its column line, and each row node joins vref through one larger row gate. Two 3-to-8 decoders turn a
line off faster than the next one turns on, so no two taps are joined during a code change. A
decoupling capacitor on vref holds the kick of the byte's slicers deciding together. With en = 0 the
string is open and no current flows. VREF stays on in idle.

The string's output resistance at the top codes and the decoupling set the full-scale settling, and
the same capacitor sets the kick. A passive string under the 100 uA bound cannot meet both budgets at
ss and ff at once (see Design failures).

## pvtdet_p and pvtdet_n

Each detector is a delay line of equal stages that the 500 MHz detector clock launches on its rising
edge. Two flops sample the line at a short and a long tap on the falling edge, 1 ns later. A stage is
a weak stack of three 1-fin devices (PMOS in pvtdet_p, NMOS in pvtdet_n) that moves its inner node on
the launch, one reset device of the other type that restores it, and a minimum restoring inverter.
The weak stack sets the launch's speed, so the line follows one device type at each corner. A tap
that the launch has passed by the sample reads 1, which gives a thermometer code: 00 at the slow
corner (no tap reached), 01 at the typical corner (the short tap only) and 11 at the fast corner.
The outputs are low while en = 0, and the line then rests in its reset state.

The clock's falling edge sends a reset wave down the line behind the launch. A launch's level can
still sit on a tap at the next launch's sample only if the tap's reset comes more than one period
after the sample while the launch reached the tap within one and a half periods, that is if the
reset runs slower than 1.5 times the launch. The reset device is therefore sized so that the reset
runs faster than that at every corner (about 1.6 times the launch in pvtdet_p and 2 times in
pvtdet_n). The launched pulse narrows along the line and dies where the reset catches it, so a line
slower than the slow boundary reads 00 however slow it is. The first cut reset each stage through a
stack of two 1-fin devices, which ran at 1.07 (N) and 1.26 (P) times the launch: with every wire
load doubled at ss the N long tap still held the last launch's level at the next sample, and ncode
read 10 (design review W13).

A faster reset shortens the line's reach. At ss the pulse still reaches pvtdet_n's long tap about
100 ps wide, so that its margin can be measured. A 2-fin reset in pvtdet_p ran 2.2 times as fast
as the launch and, with every wire load doubled at ss, cleared it by stage 36, so pvtdet_p keeps
1 fin. With every wire load doubled at ss both long taps are cleared before the launch reaches
them, and they read as not arrived.

| detector | stages | short tap | long tap | reset device |
|---|---|---|---|---|
| pvtdet_p | 65 | y45 | y64 | NMOS, 1 fin |
| pvtdet_n | 63 | y45 | y62 | PMOS, 2 fins |

Each tap sits midway, in margin, between the two corners that bound it: tt and ss for the short tap,
tt and ff for the long one. With 1-fin resets in pvtdet_p the line runs 7 to 10 % faster than with
the first cut's stacks (a stage's input drives one reset gate in place of two), and faster at ff
than at ss, so its taps moved out by 4 and 6 stages and gained margin.

## Idle state

In idle every block keeps its codes and the logic drives the enables low, except vrefdac's. The
model bench's idle step measures each block in this state.

| block | idle state |
|---|---|
| ser4 | en = 0 holds dout high and the mux node low while the quadrature clocks run on; only the clock NAND2 inputs toggle |
| predrv, drv | oe = 0 holds every pull-up gate high and every pull-down gate low, so both sides of every leg are off |
| odt | en = 0 turns the four legs off, on the DQ pins and on both DQS pads |
| pad | the driver and the termination are off at both ends, so the pad floats to where the off legs' leakage balances, between the rails |
| slicer | out_r holds slicer_r in precharge; slicer_f holds its last decision with its clock high |
| dqsrx | bias, amplifiers and the cross-coupled pair off, out low |
| dqsdly | en = 0 shuts both output gates at once, the strobe input being held low by dqsrx: out_r low, out_f high |
| vrefdac | on at the trained code |
| pvtdet_p, pvtdet_n | the clock is held low by the logic and en = 0 holds the codes low |
| zqcal | en = 0 turns off both replica gates, the reference divider, the preamplifier's bias and the latch clock; sel and swap stay high after a calibration |

