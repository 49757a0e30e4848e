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
 tx_even,tx_odd -> ser2 -> predriver -> driver -> pad ==DQ== pad -+- odt
                                                                   +- driver (oe low) <- predriver <- ser2
 aggressor write paths (PRBS9, PRBS11) ===coupled DQ lines===      +- rx_atten -> rx_amp -> strongarm (even) -> rx_even
                                                                                     ^  |-> strongarm (odd)  -> rx_odd
 clock-pattern write paths ======DQS_t, DQS_c====== pads -> dqs_rx -> dqs_delay -----+  '-> strongarm (monitor) <- ring_osc
                                                            vref_dac -> rx_amp ref
 zq pin: zq_leg + strongarm against the bench's 240 ohm to VDDQ and a VDD/2 divider
```

## 2. Results

The table below gives the figures of the typical lane run of `make lane` with
the codes of section 3. Every block of
the data path is a transistor schematic with junction areas and estimated wire
loads; nothing is drawn or extracted yet. "Schematic" means ngspice on the kit's
models at the typical corner (tt, 1.80 V, 25 C), run by `make lane`; "model" means
the Python model of `model/`.

| figure | value | limit | source |
|---|---|---|---|
| bit errors, PRBS7, aggressors switching | 0 in 127 bits | 0 in 127 | schematic, lane bench |
| eye height at the receiver pad | 509 mV | 300 (stretch) | schematic, lane bench |
| eye width at the receiver pad | 0.54 UI at the trained Vref | 0.55 at the slow corner | schematic, lane bench (typical only) |
| energy per bit, termination included | 30.6 pJ/bit | 40 | schematic, lane bench |
| victim insertion loss at 0.8 GHz, pads included | 5.04 dB | 4.75 to 5.25 | schematic, channel bench |
| CPU time of one lane run | 39 CPU-minutes, 30 minutes on the clock | | lane bench, one corner |

The same bench was run at the other corners with the same code. At the slow
corner (ss, 1.71 V, 105 C) it trained 120 ohm and Vref code 63 and made 9 errors
in 127 bits, with an eye 304 mV high and closed at the trained threshold. At the
fast corner (ff, 1.89 V, -40 C) it trained 120 ohm and Vref code 63 and made 0
errors in 127 bits, with an eye 698 mV high and 0.76 UI wide and 36.9 pJ/bit. Every row of the
specification that is still open is listed, with its reason, in `signoff/pending`. Block figures and budgets are in `doc/design_notes.rst` and
the block benches under `benches/blocks/`.

## 3. Codes

The lane uses these codes at the typical corner, each found in the same run.

| code | value | where it came from |
|---|---|---|
| ZQ | 10 (leg 242 ohm) | the replica leg and a StrongARM against 240 ohm and VDD/2, stepped over all 32 codes in ngspice; the first code at which the leg beats 240 ohm |
| termination | 120 ohm | histogram training on the model: coarse step at 4,096 samples a code for 120, 60 and 40 ohm, largest FoM |
| Vref | 66 (1.242 V, 1.155 V at the pad) | the same training's fine step at 16,384 samples a code |
| DQS delay | 90 (tap 11, fine step 2) | a sweep on the model: the code whose measured strobe delay puts the slicer clock at the centre of the model's eye |

The training model is built in the same run from responses measured at the
attenuator output for each termination: the victim's falling and rising edge
responses and the two aggressors' pulse responses. It adds an edge response at
every victim transition and a pulse for every low aggressor bit over PRBS7,
PRBS9 and PRBS11, and samples the result at random times. It adds 2 mV rms of
Gaussian noise at the monitor and assumes no slicer offset. The strobe delay is
measured from the DQS pads to the slicer clock for coarse taps 0 to 11 and the
eight fine steps of tap 0, and the fine steps are assumed equal on every tap.
The DQS code aims the slicer clock at the centre of the model's eye window at
the trained Vref, plus the amplifier's delay measured on the victim's edge. The
synthesizable logic that will find these codes is not written yet.

## 4. Use

On a fresh machine of this project's kind (ngspice, xschem and `signoff` installed,
the SKY130 kit under `$PDK_ROOT`), two commands serve:

| command | what it does |
|---|---|
| `make lane` | netlists the cells and runs the lane at the typical corner; prints the codes, errors, bits, eye and energy |
| `make test` | netlists the cells, checks them against the committed netlists, runs pytest, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what the tests need (make and git from Debian, pytest and numpy
from PyPI) and runs `make test`. Other targets: `make block NAME=strongarm CORNER=slow`
runs one block testbench, and `make plots` redraws the PNG files in `doc/`
(it needs matplotlib).

## 5. Sign-off

`signoff` is a tool this project needs. It judges the benches of
`signoff/dataslice.toml` against the specification's limits, which the project
keeps as an exact copy in `signoff/dataslice.limits.toml`. Only a last line
`SIGNOFF PASS` is signed off. Today `signoff run` ends `SIGNOFF OPEN`, because
every row and part in `signoff/pending` is still unmet or not built.

The lane bench checks two things that the configuration's kind does not: that
the header of the run holds the corner's process, temperature and supply, and
that every leaf block in the netlist is kit devices with no ideal element.

## 6. Repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic and symbol a leaf block, and its netlist made by `make netlist` |
| `spice/` | hand-written levels above the cells: the controller end and the bench's DRAM end |
| `benches/` | the lane and channel benches, block testbenches, the channel model and the plot scripts |
| `model/` | PRBS, histogram training and lane measurements in Python |
| `tests/` | pytest; inputs the project writes go in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
