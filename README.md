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
                                                   (a receiver branch and a delay line for each slicer's clock)
                                                            vref_dac -> rx_amp ref
 zq pin: zq_leg, zq_swap and strongarm against the bench's 240 ohm and a divider
 odt_cal: one odt leg against two zq_legs at the ZQ code, for the odt trim
 pu_cal: four zq_pu_legs against one zq_leg at the ZQ code near 0.8 VDDQ, for the pull-up code
```

The predriver switches the pull-up and the pull-down from the same data edge,
sized so that both are on for 0 to 20 ps at either edge and the line is never
left undriven. The pull-up has its own 5-bit code, calibrated where it
launches an isolated one, so isolated ones and zeros at the far-end pad come
out alike and the histogram's midpoint sits on the data eye's centre.

## 2. Results

Every figure below is from one `.ci/run` on a clean clone of commit b59466d
(`signoff run` of `signoff/dataslice.toml`, the bench named in the last
column), except the model bench's figures at the fast corner, which that run
did not give (its idle deck stopped on a warning, design note 5.15) and which
come from `signoff sim` of the model bench at fast on commit 5071a76, the same
design, at typical (tt, 1.80 V, 25 C), slow (ss, 1.71 V, 105 C, resistors and
capacitors high) and fast (ff, 1.89 V, -40 C, low). The last column also says
where a figure comes from: the schematic netlists with the kit's models, or
the model fed by schematic decks of the same run. Nothing is drawn or extracted
yet. A lane run compares 127 PRBS7 bits, which proves no low error rate. The
model's idle and half-speed counts are estimates of the logic on the model with
2 mV rms of Gaussian noise at att and 1 ps rms of random jitter, and its timing
margin also holds the slicers' offset spread (4.27 mV sigma at the slicer,
from 20 mismatch samples at slow) at 3 sigma.

| row | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| prbs_errors, PRBS7 with aggressors switching | 0 in 127 bits | 0 | 0 | 0 | lane, schematic |
| prbs_bits | at least 127 | 127 | 127 | 127 | lane, schematic |
| eye_width at the pad, trained threshold | at least 0.55 UI at slow | 0.809 | 0.859 | 0.858 | lane, schematic |
| energy, termination included | at most 40 pJ/bit at typical | 34.40 | 31.26 | 37.38 | lane, schematic |
| eye_height at the pad (stretch) | at least 300 mV | 895.2 | 849.2 | 944.1 | lane, schematic |
| model_agreement, pad eye height of the model against the lane | within 20 % | -0.09 % | -0.37 % | +0.01 % | lane, model against schematic |
| the model's pad eye height, same bits | | 894.4 mV | 846.1 mV | 944.2 mV | lane, model |
| the model's pad eye width, same bits | | 0.815 UI | 0.858 UI | 0.855 UI | lane, model |
| vref_training, trained Vref against the full sweep's centre | at most 15 mV | 3.69 | 0 | 3.87 | vref, model |
| vref_training_mismatch, five samples at typical | at most 15 mV | 0 to 7.37 | | | vref, model |
| idle_errors in idle_bits after idle | 0 in at least 10^6 | 0 in 1,000,192 | 0 in 1,000,192 | 0 in 1,000,192 | model, logic on the model |
| half_speed_errors in half_speed_bits at 0.8 Gb/s | 0 in at least 10^6 | 0 in 1,000,064 | 0 in 1,000,064 | 0 in 1,000,064 | model, logic on the model |
| timing_margin at 1e-12 (stretch) | at least 0.25 UI | 0.622 | 0.621 | 0.633 | model |
| logic_failures, logic_cases, logic_unknown | 0, at least 6, 0 | 0, 21, 0 | | | logic (cocotb and Icarus) |
| logic_reset_states (project row): mission, idle and mission again reached in the reset test | at least 3 | 3 | | | logic (Icarus) |
| zq_pulldown at the worst output low level | 36 to 44 ohm | 39.07 | 39.29 | 40.92 | zq, schematic |
| zq_pulldown_mismatch, five samples at typical | 36 to 44 ohm | 38.97 to 41.22 | | | zq, schematic |
| dqs_monotonic | 1 | 1 | 1 | 1 | dqs, schematic |
| dqs_step | at most 25 ps | 18.9 | 22.8 | 19.8 | dqs, schematic |
| dqs_range | at least 700 ps | 3,362 | 4,380 | 2,730 | dqs, schematic |
| vref_low, Vref at code 0 | at most 0.8 V | 0.756 | 0.718 | 0.794 | dac, schematic |
| vref_high, Vref at code 127 | at least 1.6 V | 1.693 | 1.608 | 1.778 | dac, schematic |
| vref_monotonic | 1 | 1 | 1 | 1 | dac, schematic |
| channel_loss at 0.8 GHz, pads included | 4.75 to 5.25 dB | 5.04 | | | channel |
| zq_pullup at its launch point, pad at 0.8 VDDQ (project row) | 38 to 42 ohm | 40.15 | 39.87 | 40.29 | zq, schematic |
| zq_pullup_mismatch, five samples at typical (project row) | 38 to 42 ohm | 39.44 to 41.10 | | | zq, schematic |
| edge_skew, far-end rise against fall at 120 ohm (project row) | at most 10 ps | 3.4 | 2.2 | 7.8 | edge, schematic |
| edge_overlap, both gates on at either edge (project row) | 0 to 20 ps | 6.2 | 4.4 | 15.8 | edge, schematic |
| edge_isolated_amplitude, isolated one against zero (project row) | at most 0.8 % of the swing | 1.57 | 1.59 | 1.37 | edge, schematic (not met) |
| edge_isolated_width, isolated one against zero (project row) | at most 10 ps | 29.3 | 26.1 | 26.1 | edge, schematic (not met) |
| pin_capacitance at 0.5 VDDQ (project row) | at most 600 fF | 554.4 | 595.2 | 512.3 | pin, schematic |
| odt_error after trim (project row) | -10 to 10 % | -5.3 | -1.9 | -3.1 | odt, schematic |
| ring_frequency, dither off (project row) | 150 to 400 MHz | 255 | 170 | 392 | ring, schematic |
| zq_pulldown_slow_cold, slow at -40 C (project row) | 36 to 44 ohm | | 40.66 | | zq, schematic |
| ring_frequency_slow_cold, dither on, slow at -40 C (project row) | 150 to 400 MHz | | 153.9 | | ring, schematic |
| dqs_duty, odd slicer's clock edge against half a period, worst code (project row) | at most 15 ps | 2.98 | 4.12 | 7.00 | dqs, schematic |
| dqs_duty_slow_cold, slow at -40 C (project row) | at most 15 ps | | 5.58 | | dqs, schematic |

The vref bench prints the Vref budget beside its error, in mV of Vref: the two
roundings (2.9 to 3.2 mV sigma), the histogram estimate (3.7 mV sigma at
typical, 0 at slow and fast), the slicers' offsets over the amplifier's DC gain
(0.9 to 1.0 mV sigma), their 3-sigma root-sum-square (9.1 to 14.5 mV), and the
isolated-bit asymmetry as a bias (-0.9, -1.0 and 0.8 mV at typical, slow and
fast), for totals of 15.4, 10.1 and 10.6 mV against 15. The typical total is
over by its histogram term (1.3 mV sigma in the run of commit a549b0c), and
stands in `signoff/pending` as `budget-vref-typical`; the error measured there
is 3.69 mV. One of the five mismatch samples totals 15.1 mV and measured
7.37 mV.

Two project rows are not met: the isolated one at the far-end pad is still
taller and wider than the isolated zero, most at 60 and 40 ohm (design note
1.12, three recorded attempts). At 120 ohm, the termination that training
picks at every corner, the difference is 0.9 to 1.2 % and -7.5 to 12.2 ps. The
flow rows and the layout are not built yet, and each stands in
`signoff/pending` with the block budgets still missed. The pad eyes of the
typical and slow lanes are drawn in `doc/lane_eye_typical.png` and
`doc/lane_eye_slow.png` by `benches/plot_eye.py`, from the lane runs of the
clean-clone run of commit b59466d (schematic), the runs of the table.

## 3. Codes

Every code of the lane comes from the logic: the SystemVerilog of eight slices
runs under Verilator on the model built from the corner's own decks, and the
lane then runs on transistors with the codes of slice 0. The model's own
training (Python, the same integer arithmetic) stands beside it.

| code | typical | slow | fast | found by |
|---|---|---|---|---|
| ZQ | 14 | 26 | 4 | zq_cal on the replica leg's decisions, straight and swapped, codes averaged |
| odt trim | 8 | 13 | 3 | zq_cal on one odt leg against two zq_legs at the ZQ code |
| pull-up | 17 | 28 | 9 | zq_cal on four replica pull-up legs against a zq_leg at the ZQ code, straight and swapped, codes averaged |
| termination, logic (model) | 120 ohm (120) | 120 ohm (60) | 120 ohm (120) | hist_train, coarse step: largest FoM of 120, 60 and 40 ohm at 4,096 samples a code |
| Vref, logic (model) | 63 (63) | 66 (77) | 66 (66) | hist_train, fine step at 65,535 samples a code |
| DQS delay, logic (model) | 32 (32) | 14 (14) | 53 (54) | dqs_train on the model's error probability per code; the model's own code is the centre of its eye |

Both histogram levels of every termination sit at least 12.8 codes inside the
DAC at every corner, from the driver and odt as measured there. At the slow
corner the model's own training chose 60 ohm and Vref code 77 where the logic
chose 120 ohm and 66; the lane ran with the logic's codes, and the difference
stands in `signoff/pending` as `model-training-slow`, not yet investigated.
The DQS codes are about eight codes higher than before, because code 0 is 50
to 100 ps faster with the split stage gone (design note 7.7).

## 4. CPU

Each bench prints its own CPU time (`cpu_seconds`, its process and every
ngspice, Verilator or Icarus run it waited for; the logic bench adds its reset
test's) and its time on the clock (`wall_seconds`), and `.ci/run` sums the CPU
by bench and gives the longest run of each on the clock. The figures below are
from the clean-clone `.ci/run` of commit b59466d on an 8-core machine, where
`make test` took 67.3 minutes on the clock and 358 CPU-minutes (user and
system) and stopped at the model bench's idle deck at fast (design note 5.15).
That run's model line holds the 17.9 CPU-minutes the fast run used before it
stopped; the whole fast run, in `signoff sim` of commit 5071a76, took 21.5. The
strobe path's second line took the dqs bench from 44.7 to 80.0 CPU-minutes,
and its run at slow with -40 C is the fourth.

| bench | runs in `make test` | CPU-minutes | longest run, minutes on the clock | architecture's line |
|---|---|---|---|---|
| lane | 3 | 112.6 | 43.0 | 45 |
| model | 3 | 52.8 (56.4 with the whole fast run) | 12.3 | 30 |
| vref | 3 + 5 samples | 51.1 | 3.8 | 32 |
| dqs | 4 | 80.0 | 32.5 | 22 |
| logic (cocotb cases and the Icarus reset test) | 1 | 7.3 | 6.6 | 5 |
| zq, dac, channel, edge, pin, odt, ring | 26 | 21.0 | 4.3 | 11 |
| faults: zq row, vref row (three corners each) and logic row | 7 | 29.2 | 5.3 | 25 |
| total | | 354.1 (357.7) | | 225 with the flow and layout |

A run's time-out is on the clock, so every bench that runs more than a few
minutes sets `minutes` in `signoff/dataslice.toml` from its longest run, with
a 2-core machine in mind: lane 150, dqs 90, model 60, vref 40 and logic 20.
The lane, model, vref, dqs and logic benches are over their lines, and
`budget-cpu` in `signoff/pending` holds them. On a 2-core machine this `make
test` would take about 180 minutes, past the 120 that CI allows. `make sta`
(130 CPU-seconds) is not part of `make test`.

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
last `make lane CORNER=slow` (it needs matplotlib). `make sta` times the logic
before placement: a Yosys synthesis onto sky130_fd_sc_hd, the resizer's
buffering for the kit's slew, load and fanout limits, and OpenSTA at
ss_100C_1v60 for setup and ff_n40C_1v95 for hold with a 5 % derate, on the
constraints that the flow will use (`flow/dataslice_logic.sdc`); it prints the
worst slack of each clock, the cell and flop counts and its CPU, and is
recorded in the design notes (section 10), not judged as a row.

## 6. Sign-off

`signoff` is a tool this project needs. It judges the benches of
`signoff/dataslice.toml` against the specification's limits, which the project
keeps as an exact copy in `signoff/dataslice.limits.toml`, and against the
project's own rows (edge skew, the isolated one against the isolated zero in
height and width, the predriver's overlap, the calibrated pull-up, pin
capacitance, odt error, ring frequency, the strobe's duty at the slicers, and
the ZQ pull-down, ring frequency and strobe duty at the slow corner at -40 C,
the crossing where those blocks once failed). Only a last line `SIGNOFF PASS` is signed off. Today `signoff run`
ends `SIGNOFF OPEN`, because every row and part in `signoff/pending` is still
unmet or not built.

Three planted faults stand, each a patch that the run applies to a copy:

| fault | slip | row it must fail |
|---|---|---|
| `zq_crossed_trim` | two driver trim gates crossed | zq_pulldown |
| `predriver_pullup_gate` | the NMOS that pulls the base pull-up leg's gate low entered at 2.067 um for 20.67 um | vref_training |
| `logic_order_probe` | the half-speed order probe records the halves the wrong way round | logic_failures |

The model, vref and lane benches check three things that the configuration's
kind does not: that the header of the run holds the corner's process,
temperature and supply, that every leaf block in the netlist is kit devices
with no ideal element, and that every figure comes from a simulation run in
the same bench (a missing vector, an unparsed line or a failed run stops it).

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
| `flow/` | synthesis, constraints and the pre-placement timing run of the logic (`make sta`) |
| `doc/` | design review, design notes and plots |
