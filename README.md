# coolant-dq

coolant-dq is a DDR5-style DQ/DQS data slice for the DRAM interface of a memory controller: 8.0 Gb/s
per pin with a 4.0 Gb/s half-speed mode and an idle state that keeps its codes, pre-layout on the
predictive ASAP7 low-threshold FinFET kit at VDD = VDDQ = 0.7 V, 0 to 105 C. Its technique is
PVT-compensated slew control: PVT detector codes set the turn-on sequence of three compensating
segments of a 40 ohm pseudo-open-drain driver, ZQ alone sets impedance, and a transistor
non-overlap pre-driver stops shoot-through. The circuits are hand-written SPICE for ngspice; the
logic (SystemVerilog) and the bit-by-bit model (Python) come in later issues.

This first lane carries PRBS7 at 8.0 Gb/s at the typical corner through one DQ and the DQS path,
every block of the data path in transistors, with hand-chosen codes.

## Block diagram

```
 bench: d[3:0] (PRBS7, standing in for the logic's gearbox), 2 GHz quadrature clocks ck0..ck270
 d[3:0] --> ser4 --> predrv --> drv (6 x drvleg, 40 ohm) --> pad ==channel==> pad --+--> slicer_r --> rx_r
              ^ vgp/vgn[3:1] (slew code)   ^ zpu/zpd (ZQ code)        odt (60 ohm) -+ +--> slicer_f --> rx_f
                                                                        vrefdac --> VREF (+-15 mV stated
                                                                                     offsets as sources)
 bench DQS source (40 ohm) ==two channel copies==> pads + odt --> dqsrx --> dqsdly --> clk_r / clk_f
 14 dummy slicers (the rest of the byte) load VREF and the strobe, inputs from a copy of the RX pad
```

Blocks, one subcircuit a file in `blocks/`: ser4 (quarter-rate 4:1 serialiser), predrv (non-overlap
pre-driver with the slew-code sequencing), drvleg (one 240 ohm leg with 6-bit ZQ trim), drv (six
legs in four segments, 2/1/1/2), pad (200 fF), odt (four pull-up legs, 60 ohm), dqsrx (differential
strobe receiver), dqsdly (8-bit switched-load strobe delay with glitch-free enable), slicer
(StrongARM with an SR latch), vrefdac (64-step VREF). The channel (`channel/channel.sp`) is the
project's own RLGC ladder with skin and dielectric loss, 5.13 dB at 4 GHz pad to pad.

## Results

RESULTS_TABLE

Block figures by corner are in the datasheet (docs/datasheet.md); the review of the plan's faults
is the review table (docs/review.md); design failures met are in docs/failures.md. Plots: RX-pad eye
of the lane at tt (docs/img/eye_tt.png, from `make lane`) and channel loss
(docs/img/channel_loss.png, from `make channel-plot`).

![RX pad eye at tt](docs/img/eye_tt.png)

## Two commands

- `make lane`: the transistor lane at the typical corner (one ngspice run, one thread, about
  LANE_MINUTES minutes): prints its figures and writes the eye plot to docs/img/eye_tt.png.
- `make test`: the project's tests (`pytest tests`), then the whole sign-off,
  `signoff run signoff/coolant_dq.toml`.

CI runs `.ci/run`, which installs the pinned Python packages, runs `make test` and prints
`signoff/pending`.

## The sign-off command

The project needs `signoff`, the machine's tested sign-off command (`signoff help`); it is not part
of this repository and nothing here wraps or re-implements its checks. Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on the pending
list, `signoff/pending`, which holds every row not met yet and every row, block, bench and fault of
the specification not built yet, each with its reason. The configuration is
`signoff/coolant_dq.toml` (kind models), which includes the locked limits,
`signoff/coolant_dq.limits.toml`.

Tools the project needs on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model ($PDK_ROOT),
signoff, Python 3.11 (the pinned packages are installed by `.ci/run`), GNU make.
