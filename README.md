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

In the ZQ step (zq_clk_en high) zq_g[5:1] carry pd_code and zq_g[0] turns on
the base leg. Outside it zq_g is held low, so the replica leg draws no
current, and the energy figures assume this.

The predriver switches the pull-up and the pull-down from the same data edge,
sized so that both are on for 0 to 20 ps at either edge and the line is never
left undriven. The pull-up has its own 5-bit code, calibrated where it
launches an isolated one, so isolated ones and zeros at the far-end pad come
out alike and the histogram's midpoint sits on the data eye's centre.

## 2. Results

Every figure below is from one `.ci/run` on a clean clone of commit da623ef
(`signoff run` of the configuration and the bench named in the last column;
every analog figure came out as in the clean-clone runs of commits 8a26e2d,
dc4c8db and 722c621),
at typical (tt, 1.80 V, 25 C), slow (ss, 1.71 V, 105 C, resistors and
capacitors high) and fast (ff, 1.89 V, -40 C, low). The amplifier and the
StrongARM are drawn, and every bench simulates their extraction (capacitance
only) with every other block from its schematic; the last column calls that
the extracted front end. The model is fed by decks of the same run. A lane
run compares 127 PRBS7 bits, which proves no low error rate. The model's idle
and half-speed counts are estimates of the logic on the model with 2 mV rms of
Gaussian noise at att and 1 ps rms of random jitter, and its timing margin
also holds the slicers' offset spread (4.27 mV sigma at the slicer, from 20
mismatch samples of the schematic at slow) at 3 sigma.

The rows of `signoff/dataslice.toml` are given in the next table.

| row | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| prbs_errors, PRBS7 with aggressors switching | 0 in 127 bits | 0 | 0 | 0 | lane, extracted front end |
| prbs_bits | at least 127 | 127 | 127 | 127 | lane, extracted front end |
| eye_width at the pad, trained threshold | at least 0.55 UI at slow | 0.809 | 0.859 | 0.858 | lane, extracted front end |
| energy, termination included | at most 40 pJ/bit at typical | 34.51 | 31.35 | 37.51 | lane, extracted front end |
| eye_height at the pad (stretch) | at least 300 mV | 895.3 | 848.9 | 943.9 | lane, extracted front end |
| model_agreement, pad eye height of the model against the lane | within 20 % | -0.10 % | -0.34 % | +0.02 % | lane, model against the extracted front end |
| the model's pad eye height, same bits | | 894.4 mV | 846.1 mV | 944.1 mV | lane, model |
| the model's pad eye width, same bits | | 0.815 UI | 0.858 UI | 0.855 UI | lane, model |
| vref_training, trained Vref against the full sweep's centre | at most 15 mV | 0.00 | 3.50 | 3.87 | vref, model |
| vref_training_mismatch, five samples at typical | at most 15 mV | 0 to 7.37 | | | vref, model |
| idle_errors in idle_bits after idle | 0 in at least 10^6 | 0 in 1,000,192 | 0 in 1,000,192 | 0 in 1,000,192 | model, logic on the model |
| half_speed_errors in half_speed_bits at 0.8 Gb/s | 0 in at least 10^6 | 0 in 1,000,064 | 0 in 1,000,064 | 0 in 1,000,064 | model, logic on the model |
| timing_margin at 1e-12 (stretch) | at least 0.25 UI | 0.609 | 0.618 | 0.625 | model |
| logic_failures, logic_cases, logic_unknown | 0, at least 6, 0 | 0, 21, 0 | | | logic (cocotb and Icarus) |
| logic_reset_states (project row): mission, idle and mission again reached in the reset test | at least 3 | 3 | | | logic (Icarus) |
| flow_violations: routing DRC, nets left over the antenna ratio, and every name that check_setup lists at either corner | 0 | 0 | | | flow (stock OpenROAD flow, routed logic) |
| setup_slack_slow and hold_slack_slow, ss_100C_1v60, 5 % derate | at least 0 ns | | +0.069, +0.042 | | flow, routed logic, flow's extraction |
| setup_slack_fast and hold_slack_fast, ff_n40C_1v95, 5 % derate | at least 0 ns | | | +0.288, +0.041 | flow, routed logic, flow's extraction |
| zq_pulldown at the worst output low level | 36 to 44 ohm | 39.07 | 39.29 | 40.92 | zq, extracted comparator |
| zq_pulldown_mismatch, five samples at typical | 36 to 44 ohm | 39.01 to 41.57 | | | zq, extracted comparator |
| dqs_monotonic | 1 | 1 | 1 | 1 | dqs, schematic with the extracted slicer loads |
| dqs_step | at most 25 ps | 18.97 | 22.90 | 17.01 | dqs, schematic with the extracted slicer loads |
| dqs_range | at least 700 ps | 3,361 | 4,381 | 2,734 | dqs, schematic with the extracted slicer loads |
| vref_low, Vref at code 0 | at most 0.8 V | 0.756 | 0.718 | 0.794 | dac, extracted amplifier load |
| vref_high, Vref at code 127 | at least 1.6 V | 1.693 | 1.608 | 1.778 | dac, extracted amplifier load |
| vref_monotonic | 1 | 1 | 1 | 1 | dac, extracted amplifier load |
| channel_loss at 0.8 GHz, pads included | 4.75 to 5.25 dB | 5.04 | | | channel |
| zq_pullup at its launch point, pad at 0.8 VDDQ (project row) | 38 to 42 ohm | 40.15 | 39.87 | 40.29 | zq, extracted comparator |
| zq_pullup_mismatch, five samples at typical (project row) | 38 to 42 ohm | 39.44 to 41.10 | | | zq, extracted comparator |
| edge_skew, far-end rise against fall at 120 ohm (project row) | at most 10 ps | 3.5 | 2.1 | 7.8 | edge, extracted front end |
| edge_overlap, both gates on at either edge (project row) | 0 to 20 ps | 6.2 | 4.4 | 15.8 | edge, extracted front end |
| edge_isolated_amplitude, isolated one against zero (project row) | at most 0.8 % of the swing | 1.50 | 1.58 | 1.36 | edge, extracted front end (not met) |
| edge_isolated_width, isolated one against zero (project row) | at most 10 ps | 29.4 | 27.5 | 26.1 | edge, extracted front end (not met) |
| pin_capacitance at 0.5 VDDQ (project row) | at most 600 fF | 556.2 | 597.1 | 514.2 | pin, extracted amplifier |
| odt_error after trim (project row) | -10 to 10 % | -5.3 | -1.9 | -3.1 | odt, extracted comparator |
| ring_frequency, dither off (project row) | 150 to 400 MHz | 255 | 170 | 392 | ring, extracted monitor slicer |
| zq_pulldown_slow_cold, slow at -40 C (project row) | 36 to 44 ohm | | 40.66 | | zq, extracted comparator |
| ring_frequency_slow_cold, dither on, slow at -40 C (project row) | 150 to 400 MHz | | 153.9 | | ring, extracted monitor slicer |
| dqs_duty, odd slicer's clock edge against half a period, worst code (project row) | at most 15 ps | 3.22 | 3.69 | 7.12 | dqs, schematic with the extracted slicer loads |
| dqs_duty_slow_cold, slow at -40 C (project row) | at most 15 ps | | 5.46 | | dqs, schematic with the extracted slicer loads |

The drawn blocks are signed off alone by `signoff/rx_amp.toml` and
`signoff/strongarm.toml`, which both end `SIGNOFF PASS` in the same run: zero
DRC errors in the kit's KLayout deck and Magic's full rules, LVS matched, and
the rows below on the extraction. The amplifier's bench loads it with three
drawn slicers and the 3.9 fF trunk between the cells on each output.

| row | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| gain_at_nyquist, worst input common mode of 0.45 to 0.90 VDD | at least 3.3 | 4.55 | 3.71 | 5.21 | amp, extracted |
| dc_gain, worst of 0.42 to 0.94 VDD (project row, stretch) | at least 5 | 5.12 | 4.32 | 5.66 | amp, extracted (not met at slow) |
| resolve_time, 5 mV at 1.26 V | at most 300 ps | 226 | 282 | 184 | slicer, extracted |
| resolve_time_zq, 5 mV at 0.86 V (project row) | at most 650 ps | 441 | 491 | 398 | slicer, extracted |
| offset_sigma, twenty fixed-seed samples (project row) | at most 6 mV | 3.21 | 3.47 | | offset, extracted |
| offset_systematic, nominal cell (project row) | -1 to 1 mV | 0.004 | 0.004 | 0.006 | offset, extracted |

The amplifier is 26.67 x 27.13 um (723.4 um²) and the StrongARM
12.25 x 25.49 um (312.3 um²); `doc/layout_rx_amp.png` and
`doc/layout_strongarm.png` are drawn from the built GDS by
`benches/plot_layout.py`. Design notes section 11 gives the extracted
capacitance of each net and every figure beside the schematic's.

The vref bench prints the Vref budget beside its error, in mV of Vref: the two
roundings (2.9 to 3.2 mV sigma), the histogram estimate (0 at all three
corners), the slicers' offsets over the amplifier's DC gain (0.9 to 1.0 mV
sigma), their 3-sigma root-sum-square (9.1 to 9.8 mV), and the isolated-bit
asymmetry as a bias (-2.3, -2.7 and -0.3 mV at typical, slow and fast), for
totals of 11.7, 11.9 and 10.1 mV against 15. One of the five mismatch samples
at typical totals 15.2 mV by a histogram term of 3.2 mV sigma and measured
0.00 mV, and stands in `signoff/pending` as `budget-vref-typical`.

Two project rows are not met: the isolated one at the far-end pad is still
taller and wider than the isolated zero, most at 60 and 40 ohm (design note
1.12, three recorded attempts). At 120 ohm, which the logic picked at each
corner in the run of section 3, the difference is 0.9 to 1.2 % and -7.3 to
12.1 ps. The
logic of eight slices is routed by the stock OpenROAD flow with no violation
(design notes, section 12): 43,992 logic cells, clock trees, repair
buffers and antenna diodes included, on 494,367 um² of a 1,014,773 um² core (48.7 %); the
worst slack of each clock family at each corner and each tree's latency and
skew are given in design note 12.10. ser2 takes its clock from the logic's
own transmit tree (the new output `tx_clk_out`), and the odd half-rate
output leaves half a period after the even one through a latch, as ser2's
odd latch needs. The pad eyes of the typical and slow lanes are
drawn in `doc/lane_eye_typical.png` and `doc/lane_eye_slow.png` by
`benches/plot_eye.py`, from the lane runs of the clean-clone run of commit
dc4c8db (extracted front end), the runs of the table; the slow eye of the
schematic, from the clean-clone run of commit b59466d, stands beside it in
`doc/lane_eye_slow_schematic.png`.

## 3. Codes

Every code of the lane comes from the logic: the SystemVerilog of eight slices
runs under Verilator on the model built from the corner's own decks, and the
lane then runs on transistors with the codes of slice 0. The model's own
training (Python, the same integer arithmetic) stands beside it. The codes
below are from the same run.

| code | typical | slow | fast | found by |
|---|---|---|---|---|
| ZQ | 14 | 26 | 4 | zq_cal on the replica leg's decisions, straight and swapped, codes averaged |
| odt trim | 8 | 13 | 3 | zq_cal on one odt leg against two zq_legs at the ZQ code |
| pull-up | 17 | 28 | 9 | zq_cal on four replica pull-up legs against a zq_leg at the ZQ code, straight and swapped, codes averaged |
| termination, logic (model) | 120 ohm (120) | 120 ohm (60) | 120 ohm (60) | hist_train, coarse step: largest FoM of 120, 60 and 40 ohm at 4,096 samples a code |
| Vref, logic (model) | 63 (63) | 66 (77) | 66 (76) | hist_train, fine step at 65,535 samples a code |
| DQS delay, logic (model) | 32 (33) | 15 (15) | 54 (54) | dqs_train on the model's error probability per code; the model's own code is the centre of its eye |

The coarse step can pick any of 120, 60 and 40 ohm, because their figures of
merit lie within the sampling noise of 4,096 samples a code, and the rows are
given at the termination that the logic picked in the run named.

Both histogram levels of every termination sit at least 12.8 codes inside the
DAC at every corner, from the driver and odt as measured there. At the slow
and fast corners the model's own training chose 60 ohm where the logic chose
120 ohm; the lane ran with the logic's codes, and the difference stands in
`signoff/pending` as `model-training`, not yet investigated.

## 4. CPU

Each bench prints its own CPU time (`cpu_seconds`, its process and every
ngspice, Verilator or Icarus run it waited for; the logic bench adds its reset
test's) and its time on the clock (`wall_seconds`), and `.ci/run` sums the CPU
by bench, gives the longest run of each on the clock, and gives each
configuration's whole `signoff run` (DRC, LVS and extraction included). The
figures below are from the clean-clone `.ci/run` of commit da623ef on an
8-core machine, where `make test` took 55.5 minutes on the clock and 325.5
CPU-minutes (user and system). The flow began 16 minutes into `signoff run`,
when the benches before it in the run's order had freed a core, and ended
at 49 minutes.

| bench | runs in `make test` | CPU-minutes | longest run, minutes on the clock | architecture's line |
|---|---|---|---|---|
| flow (stock OpenROAD flow, as many threads as the machine has, 8 here, and the two timing runs) | 1 | 145.9 | 33.5 | 100, inside the benches' 50 minutes on the clock |
| lane | 3 | 55.9 | 23.0 | 60 |
| model | 3 | 28.8 | 7.0 | 30 |
| vref | 3 + 5 samples | 29.3 | 2.2 | 32 |
| dqs | 4 | 33.6 | 14.5 | 40 |
| logic (cocotb cases and the Icarus reset test) | 1 | 3.2 | 2.6 | 6 |
| zq, dac, channel, edge, pin, odt, ring | 26 | 10.3 | 1.8 | 11 |
| faults: zq row, vref row (three corners each) and logic row | 7 | 12.8 | 2.2 | 20 |
| drawn blocks: benches of `signoff/rx_amp.toml` and `signoff/strongarm.toml` | 49 | 3.0 | 0.4 | 10 |
| total of the benches | | 322.7 | | 309 |

The flow's CPU is over the architecture's line of 100 CPU-minutes, and
`budget-cpu` in `signoff/pending` holds it; its time on the clock is inside
the benches' 50 minutes. Its detailed routing is most of it (design notes
12.5 and 12.12): the first route took 49.2 CPU-minutes, and each of the two
antenna repair passes after it 20 to 23, 13.3 of them the router's pin
access, which new diodes need. The flow takes its threads from `nproc`
asked without `OMP_NUM_THREADS`, which `signoff` sets to 1 for every bench
(with it, the flow of commit 3d226fc ran on one thread and CI stopped at its
120 minutes). A run's time-out is on the clock, so every bench that runs
more than a few minutes sets `minutes` in `signoff/dataslice.toml`: flow 240,
lane 150, dqs 90, model 60, vref 40 and logic 20. On a 2-core machine this
`make test` would need about 165 minutes, more than the 120 that CI allows.
`make sta` (about 100 CPU-seconds) is not part of `make test`; `make flow`
is, through the flow bench.

## 5. Use

On a fresh machine of this project's kind (ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Verilator, Yosys and `signoff` installed, the SKY130
kit under `$PDK_ROOT`, Python 3 with pip), two commands serve:

| command | what it does |
|---|---|
| `make lane` | installs the pinned Python packages, netlists the cells, draws the amplifier and the StrongARM, builds the logic's Verilator harness and runs the lane at the typical corner (`CORNER=slow` or `fast` for the others); prints the codes that the logic found on the model, the errors, bits, eye, energy and the model's eye beside the lane's |
| `make test` | installs the pinned Python packages, netlists the cells, checks them against the committed netlists, draws the two blocks, builds the Verilator harness, runs pytest, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what the tests need (make, git and time from Debian, the
pinned packages of `requirements.txt` from PyPI, cocotb among them), runs
`make test`, and prints the CPU-minutes of every bench, the minutes of each
configuration's whole `signoff run` on the clock and in CPU, and the pending
list. Other targets: `make layout` runs `layout/rx_amp.tcl` and
`layout/strongarm.tcl` in Magic and leaves the GDS in `build/layout/`, `make block
NAME=strongarm CORNER=slow` runs one block testbench (also at the crossed
corners slow_cold, fast_hot_low, slow_rc_low and fast_rc_high; a block bench
outside signoff always takes the schematics), and `make plots CORNER=slow`
redraws the channel plot, the two layouts and that corner's pad eye in `doc/`
from the last `make lane CORNER=slow` (it needs matplotlib). `make sta` times the logic
before placement: a Yosys synthesis onto sky130_fd_sc_hd, the resizer's
buffering for the kit's slew, load and fanout limits, and OpenSTA at
ss_100C_1v60 for setup and ff_n40C_1v95 for hold with a 5 % derate, on the
constraints that the flow will use (`flow/dataslice_logic.sdc`); it prints the
worst slack of each clock, the cell and flop counts and its CPU, and is
recorded in the design notes (section 10), not judged as a row. `make flow`
takes that netlist through the stock OpenROAD flow under `$FLOW_HOME` on
sky130hd (`flow/config.mk` and its hooks), times the routed logic at
ss_100C_1v60 and ff_n40C_1v95, each with only its own Liberty loaded, and
prints the flow bench's figures; everything it builds stays in `build/flow`.
The flow's own `make lvs` fails as installed and is not used.

## 6. Sign-off

`signoff` is a tool this project needs. It judges the benches of
`signoff/dataslice.toml` against the specification's limits, which the project
keeps as an exact copy in `signoff/dataslice.limits.toml`, and against the
project's own rows (edge skew, the isolated one against the isolated zero in
height and width, the predriver's overlap, the calibrated pull-up, pin
capacitance, odt error, ring frequency, the strobe's duty at the slicers, and
the ZQ pull-down, ring frequency and strobe duty at the slow corner at -40 C,
the crossing where those blocks once failed). The flow bench (`make flow`)
reads the routed logic's own reports: the detailed router's DRC count, and
check_setup, setup and hold at each corner from OpenSTA with only that
corner's Liberty loaded; every name that check_setup lists counts as a
violation but the reset input and ser2's forwarded clock port, and a missing
report, an unparsed line or a flow that stops fails the bench
(`tests/test_flow_report.py` plants an unclocked pin and a missing section).
The two drawn blocks are signed
off alone as well: `signoff/rx_amp.toml` and `signoff/strongarm.toml` (kind
analog) include the locked `rx_amp.limits.toml` and `strongarm.limits.toml`
and judge DRC in the kit's KLayout deck and Magic's full rules, LVS, and their
rows on the extraction. Only a last line `SIGNOFF PASS` is signed off. Today
`signoff run signoff/dataslice.toml` ends `SIGNOFF OPEN`, because every row
and part in `signoff/pending` is still unmet or not built, and both analog
configurations end `SIGNOFF PASS`.

Four planted faults stand, each a patch that the run applies to a copy:

| fault | slip | check it must fail |
|---|---|---|
| `zq_crossed_trim` | two driver trim gates crossed | zq_pulldown |
| `predriver_pullup_gate` | the NMOS that pulls the base pull-up leg's gate low entered at 2.067 um for 20.67 um | vref_training |
| `logic_order_probe` | the half-speed order probe records the halves the wrong way round | logic_failures |
| `rx_amp_tail_via` | the amplifier's tail strap stops one via short, so a tail drain contact is left off the net | LVS of rx_amp |

The model, vref and lane benches check three things that the configuration's
kind does not: that the header of the run holds the corner's process,
temperature and supply, that every leaf block in the netlist is kit devices
with no ideal element and every drawn block its extraction, and that every
figure comes from a simulation run in the same bench (a missing vector, an
unparsed line or a failed run stops it).

## 7. Repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic and symbol a leaf block, and its netlist made by `make netlist` |
| `layout/` | the Magic scripts of the two drawn blocks, rx_amp and strongarm |
| `spice/` | hand-written levels above the cells: the controller end, the slicer level with its wire estimates, the odt calibration and the bench's DRAM end |
| `benches/` | the sign-off benches (`dataslice.py` as model, vref and lane; logic, zq, odt, pin, edge, dqs, dac, channel, ring), block testbenches, the channel model and the plot scripts |
| `logic/` | the synthesizable SystemVerilog of eight slices, and in `logic/bench/` the sampler that stands in for the analog slices and the DRAM side, with its Verilator and cocotb tops |
| `model/` | PRBS, histogram training, the edge model with peak distortion, the sampler's tables, the full Vref sweep and the lane measurements in Python |
| `tests/` | pytest; inputs the project writes go in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `flow/` | synthesis, constraints and the pre-placement timing run of the logic (`make sta`); the stock flow's configuration, its hooks, the per-corner timing of the routed logic and the flow bench's report reader (`make flow`) |
| `doc/` | design review, design notes and plots |
