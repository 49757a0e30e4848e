# maldataslice

maldataslice is a DDR-style DQ/DQS data slice for the DRAM interface of a memory
controller, on SKY130 at 1.8 V. One slice carries one single-ended DQ bit at
1.6 Gb/s (UI 625 ps) with its forwarded DQS strobe, on a pseudo-open-drain bus
terminated to VDDQ. Data is sampled on both strobe edges, so each data slicer
runs at 800 MHz. Vref and the termination are trained by an asynchronously
under-sampled histogram: a monitor StrongARM clocked by a free-running ring
oscillator counts ones against every Vref code, and a figure of merit picks the
termination, after the technique of "25 Gb/s 850 nm Monolithic Optical Receiver
With a Si APD Bias Controller Using Histogram Monitoring" (Lee, Yang, Lee and
Choi), section III.

## 1. Block diagram

The diagram shows a read, which the lane bench simulates. The DRAM end is built
from the slice's own write path.

```
 DRAM end (bench)                                             controller end (the IP)
 tx_even,tx_odd -> ser2 -> predriver -> driver -> pad ==DQ== pad -+- odt (trim)
                                                                   +- driver (oe low) <- predriver <- ser2
 aggressor write paths (PRBS9, PRBS11) ===coupled DQ lines===      +- rx_atten -> rx_amp -> strongarm (even) -> rx_even
                                                                                     ^  |-> strongarm (odd)  -> rx_odd
 clock-pattern write paths ======DQS_t, DQS_c====== pads -> dqs_rx -> dqs_delay -----+  '-> strongarm (monitor) <- ring_osc
                                                            vref_dac -> rx_amp ref
 zq pin: zq_leg, zq_swap and strongarm against the bench's 240 ohm and a divider
 odt_cal: one odt leg against two zq_legs at the ZQ code, for the odt trim
```

## 2. Results

Every figure below is from the schematic netlists with the kit's models, from
one `.ci/run` on a clean clone of commit e68e38f (`signoff run` of
`signoff/dataslice.toml`, the bench named in the last column), at typical (tt,
1.80 V, 25 C), slow (ss, 1.71 V, 105 C, resistors and capacitors high) and fast
(ff, 1.89 V, -40 C, low). Later commits changed documents only. The run of
commit 077df9f before it gave the same figures.
Nothing is drawn or extracted yet, and no figure here comes from the model. A
lane run compares 127 PRBS7 bits, which proves no low error rate.

| row | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| prbs_errors, PRBS7 with aggressors switching | 0 in 127 bits | 0 | 0 | 0 | lane |
| prbs_bits | at least 127 | 127 | 127 | 127 | lane |
| eye_width at the pad, trained threshold | at least 0.55 UI at slow | 0.744 | 0.692 | 0.761 | lane |
| energy, termination included | at most 40 pJ/bit at typical | 31.0 | 27.6 | 33.8 | lane |
| eye_height at the pad (stretch) | at least 300 mV | 591 | 485 | 683 | lane |
| zq_pulldown at the worst output low level | 36 to 44 ohm | 39.07 | 39.29 | 40.92 | zq |
| zq_pulldown_mismatch, five samples at typical | 36 to 44 ohm | 38.93 to 41.33 | | | zq, five samples |
| dqs_monotonic | 1 | 1 | 1 | 1 | dqs |
| dqs_step | at most 25 ps | 20.8 | 23.4 | 19.1 | dqs |
| dqs_range | at least 700 ps | 3,371 | 4,387 | 2,738 | dqs |
| vref_low, Vref at code 0 | at most 0.8 V | 0.756 | 0.718 | 0.794 | dac |
| vref_high, Vref at code 127 | at least 1.6 V | 1.693 | 1.608 | 1.778 | dac |
| vref_monotonic | 1 | 1 | 1 | 1 | dac |
| channel_loss at 0.8 GHz, pads included | 4.75 to 5.25 dB | 5.04 | | | channel |
| edge_skew, far-end rise against fall at 120 ohm (project row) | at most 10 ps | 0.3 | 6.4 | 2.9 | edge |
| pin_capacitance at 0.5 VDDQ (project row) | at most 600 fF | 526 | 565 | 486 | pin |
| odt_error after trim (project row) | -10 to 10 % | -5.3 | -1.9 | -3.1 | odt |
| ring_frequency, dither off (project row) | 150 to 400 MHz | 255 | 170 | 392 | ring |
| zq_pulldown_slow_cold, slow at -40 C (project row) | 36 to 44 ohm | | 40.66 | | zq |
| ring_frequency_slow_cold, dither on, slow at -40 C (project row) | 150 to 400 MHz | | 153.9 | | ring |

The pad eyes of the typical and slow lanes of the run of commit 077df9f (the
same eye figures) are drawn in
`doc/lane_eye_typical.png` and `doc/lane_eye_slow.png`.

The rows model_agreement, vref_training, vref_training_mismatch, the idle and
half-speed rows, and the logic and flow rows are not built yet; each stands in
`signoff/pending` with its reason, as do the block budgets still missed. With
the controller's whole DQ pin at the far end instead of its pad, the channel
bench gives 5.14 dB at 0.8 GHz (figure `loss_pin_db`, typical); the lane and its
training model carry the whole pin as cells.

## 3. Codes

The lane finds every code at its own corner in the same run. The termination and
Vref come from histogram training on a model built from pulse decks of the
transistors, and the strobe code from a sweep on that model.

| code | typical | slow | fast | found by |
|---|---|---|---|---|
| ZQ | 14 | 26 | 4 | search with straight and swapped comparator inputs, codes averaged (zq_cal) |
| odt trim | 8 | 13 | 3 | one odt leg against two zq_legs at the ZQ code (odt_cal) |
| termination | 120 ohm | 120 ohm | 120 ohm | coarse step: largest FoM of 120, 60 and 40 ohm at 4,096 samples a code |
| Vref | 66 | 65 | 65 | fine step at 16,384 samples a code |
| DQS delay | 26 | 7 | 47 | shortest code whose strobe delay puts the slicer clock at the centre of the model's eye |

The model adds 2 mV rms of Gaussian noise at the monitor and no slicer offset.
Both histogram levels of every termination sit at least 12.8 codes inside
the DAC at every corner, from the driver and odt as measured there.

## 4. CPU

Each bench prints its own CPU time (`cpu_seconds`, its process and every
ngspice run it waited for), and `.ci/run` sums them by bench. The figures below
are from the clean-clone `.ci/run` of section 2 on an 8-core machine, where
`make test` took 21.2 minutes on the clock and 96.6 CPU-minutes (user and
system). The run of commit 077df9f took 19.3 minutes and 91.8 CPU-minutes
(lane 58.3, dqs 23.2), and that of commit 1755d01 57 minutes and 236
CPU-minutes; design notes 5.9 to 5.11 give what changed.

| bench | runs in `make test` | CPU-minutes | architecture's budget |
|---|---|---|---|
| lane | 3 | 63.0 | 50 |
| dqs | 3 | 23.3 | 18 |
| zq | 3 + 5 samples + slow at -40 C | 2.8 | 4 |
| dac, channel | 4 | 2.3 | 4 |
| edge, pin, odt | 9 | 3.2 | |
| ring | 3 + slow at -40 C | 0.4 | |
| fault zq_crossed_trim, the zq row at three corners | 3 | 0.7 | 20 for four faults |
| total | | 95.8 | 203 with the parts not built yet |

The lane bench still exceeds its line: each transistor lane deck took about 5
CPU-seconds a simulated bit, against the architecture's 2.5. The dqs bench
took 18.7 CPU-minutes when it ran beside the lane alone, and 23.3 in this run
beside every other bench. The same benches vary by several percent between
runs on a shared machine. `budget-cpu` in `signoff/pending` holds the lane's
line. On a 2-core machine the whole `make test` would take about 50 minutes
if its CPU time stayed as here.

## 5. Use

On a fresh machine of this project's kind (ngspice, xschem, Icarus Verilog,
Verilator, Yosys and `signoff` installed, the SKY130 kit under `$PDK_ROOT`,
Python 3 with pip), two commands serve:

| command | what it does |
|---|---|
| `make lane` | installs the pinned Python packages, netlists the cells, builds the logic's Verilator harness and runs the lane at the typical corner (`CORNER=slow` or `fast` for the others); prints the codes that the logic found on the model, the errors, bits, eye, energy and the model's eye beside the lane's |
| `make test` | installs the pinned Python packages, netlists the cells, checks them against the committed netlists, builds the Verilator harness, runs pytest, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what the tests need (make and git from Debian, the pinned
packages of `requirements.txt` from PyPI, cocotb among them), runs `make test`, and prints the
CPU-minutes of every bench and the pending list. Other targets: `make block
NAME=strongarm CORNER=slow` runs one block testbench (also at the crossed
corners slow_cold, fast_hot_low, slow_rc_low and fast_rc_high), and `make plots
CORNER=slow` redraws the channel plot and that corner's pad eye in `doc/` from the
last `make lane CORNER=slow` (it needs matplotlib).

## 6. Sign-off

`signoff` is a tool this project needs. It judges the benches of
`signoff/dataslice.toml` against the specification's limits, which the project
keeps as an exact copy in `signoff/dataslice.limits.toml`, and against the
project's own rows (edge skew, pin capacitance, odt error, ring frequency,
and the ZQ pull-down and ring frequency at the slow corner at -40 C, the
crossings where those blocks once failed). Only a last line
`SIGNOFF PASS` is signed off. Today `signoff run` ends `SIGNOFF OPEN`, because
every row and part in `signoff/pending` is still unmet or not built. One planted
fault, a crossed pair of driver trim gates, must fail the zq row.

The lane bench checks two things that the configuration's kind does not: that
the header of the run holds the corner's process, temperature and supply, and
that every leaf block in the netlist is kit devices with no ideal element.

## 7. Repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic and symbol a leaf block, and its netlist made by `make netlist` |
| `spice/` | hand-written levels above the cells: the controller end, the odt calibration and the bench's DRAM end |
| `benches/` | the sign-off benches (`dataslice.py` as model, vref and lane; logic, zq, odt, pin, edge, dqs, dac, channel, ring), block testbenches, the channel model and the plot scripts |
| `logic/` | the synthesizable SystemVerilog of eight slices, and in `logic/bench/` the sampler that stands in for the analog slices and the DRAM side, with its Verilator and cocotb tops |
| `model/` | PRBS, histogram training, the edge model with peak distortion, the sampler's tables, the full Vref sweep and the lane measurements in Python |
| `tests/` | pytest; inputs the project writes go in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
