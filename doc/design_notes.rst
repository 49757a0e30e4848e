..
   ---------------------------------------------------------------------------
   design_notes.rst: design failures met, with cause and fix
   ---------------------------------------------------------------------------

=========================
maldataslice design notes
=========================

Each note gives a failure met while designing, its cause and its fix, and the
run that showed it.  Every figure here is from schematic netlists with the kit's
models unless a note says otherwise.  Block benches are run with
``python3 benches/run_block.py BENCH CORNER``.

1. Write path
=============

1.1 ZQ code range missed the corners
------------------------------------
A first driver leg (base NMOS 6 um, trim unit 0.55 um, 119 ohm poly) crossed
240 ohm at code 26 to 27 at the slow corner and at code 2 at the fast one.
res_generic_po moves +27 % and -19 % across the corners in the same direction as
the NMOS (+47 % and -28 %), so the code must span a conductance range of about
3.3 to 1.  A linear 5-bit code cannot do that with the typical corner at mid-code.
Fix: base 5.4 um, unit 0.6 um, poly L = 5 um (124 ohm).  The crossings now sit
at codes 4, 11 and 27 (fast, typical, slow) with four codes spare at each end.
Runs: ``zq_leg`` and ``driver`` at the three corners.

1.2 Pad duty skew from break-before-make
----------------------------------------
With plain feedback break-before-make the pad fall waited for the pull-up to
turn off (three stages, 280 ps) while the rise did not, a 160 ps skew.  Fix: a
five-inverter delay in the pull-down data path.  The skew is 45 ps typical,
9 ps fast and 78 ps slow at code 11.  Run: ``predriver`` at the three corners.

1.3 Predriver operating point
-----------------------------
The two enable NAND3 gates feed back through ``pd_g[0]`` and ``pu_g[0]``, so
ngspice's dynamic gmin stepping failed before it recovered.  Fix in the block
benches: ``.options gminsteps=0``, so source stepping finds the operating point.

1.4 Dead time closed the read eye
--------------------------------
The first typical lane (run 1 of ``make lane``) trained 120 ohm and Vref code 71
and made 9 errors in 127 bits.  Its pad eye was 392 mV high, but it was open
only below 1.05 V, while the trained threshold sat at 1.22 V at the pad.  Rising
edges were much slower than falling ones, because the pull-up waited for
``pd_g[0]`` to fall and then for an inverter on it, so the line was undriven for
about 150 ps of every rising edge.  Fix: the pull-up enable NAND takes ``pdz0``,
the command that turns ``pd_g[0]`` off, and the inverter is gone.  A victim-only
PRBS7 run into 120 ohm (40 bits, typical) moved the far-end eye from 451 to
555 mV high and its width at 1.125 V from 0 to 0.62 UI.  The far-end eye is
still centred below the midpoint of the two levels (0.94 V against 1.125 V),
because the pad's ESD diode clamps the overshoot of the mismatched 120 ohm end.

1.5 Serializer duty and data-dependent delay
--------------------------------------------
A C2MOS mux with 2:1 output devices made even bits 32 ps wider than odd bits,
and its stack node kept charge from an earlier bit, which moved the clock to
output delay by up to 12.7 ps with the pattern.  Fix: rebalanced inverters and
a transmission-gate mux with no stack node.  The duty error is 0.5 ps typical
and the pattern spread 0.3 ps.  Run: ``ser2`` at the three corners.

2. Pad, termination and channel
===============================

2.1 Pad diodes stalled every transient
--------------------------------------
The plain kit diodes ``diode_pd2nw_05v5`` and ``diode_pw2nd_05v5`` carry an
internal series resistance of 600 and 981 pico-ohm.  Once the pad sat at
VDDQ, the time step collapsed to femtoseconds ("timestep too small" in the
amplifier, predriver and lane benches, and a 6 ns channel pulse took 133 s).
The same near-short gave a false 3.8 uA through the pad source in AC and DC.
Fix: the kit's ESD variants ``diode_pd2nw_05v5_esd`` and ``diode_pw2nd_05v5_esd``,
which lump a 1.1 ohm resistor outside the junction.  The pad metal estimate was
cut from 122 fF to 81 fF to keep 200 fF at 0.9 V.  Run: ``pad`` at the three
corners (199.6, 218.3 and 180.1 fF at 0.9 V for typical, slow and fast).

2.2 Off termination legs load the pad
-------------------------------------
Each off ODT leg adds 55 to 65 fF at the pad through the PMOS drain junction.
At 120 ohm two legs are off, which adds about 120 fF to the 200 fF pad.  No fix
yet.  The lane carries the real odt cell, so its eye and training include it.
Run: ``odt`` at the three corners.

2.3 Coupling across subcircuits
-------------------------------
The first channel coupled inductors that sat in child subcircuits, which ngspice
cannot do.  Fix: the coupled inductors and their K elements sit together in the
segment subcircuit.

3. Receive path
===============

3.1 Attenuator left the 120 ohm low level outside the DAC margin
------------------------------------------------------------------
With out = 0.6 pad + 0.3 VDD, the 120 ohm low level (0.25 VDD) maps to
0.45 VDD, only 7.3 codes above the bottom tap, against the eight codes that the
histogram needs.  The model test of both peaks inside the DAC showed it at 1.71,
1.80 and 1.89 V.  Fix: the offset is 0.305 VDD (vdd leg 10.45 um, vss leg
38.1 um), which leaves 8.5 codes at both ends.  Run: ``rx_atten`` at the three
corners (offset 0.305, 0.305 and 0.306 of VDD, gain 0.600, 0.602 and 0.598).

3.2 Amplifier tail headroom at 0.42 VDD
---------------------------------------
With a W = 16 to 80 um tail the tail node fell to 0.08 V at the slow corner with
both inputs at 0.42 VDD, and the gain fell to 2.7.  Fix: a W = 56 um input pair
and a W = 160 um, L = 0.3 um tail.  Run: ``rx_amp`` at the three corners.

3.3 Amplifier bandwidth with the real slicers
---------------------------------------------
Evaluating StrongARMs present 27 fF each, not 10 fF, and the bandwidth at the
slow corner fell to 1.03 GHz.  Fix: 1.3 kohm loads with more current and a wider
pair; 1.29 GHz at the slow corner.  Run: ``rx_amp``.

3.4 Attenuator bandwidth
------------------------
The plain divider (about 860 ohm into 45 fF) gave 4.3 GHz at the slow corner and
2.7 kohm input resistance at the fast one.  Fix: larger resistors and a 7 x 7 um
MIM across the pad leg, flat within 1.3 dB to 8 GHz.  Run: ``rx_atten``.

3.5 StrongARM output latch, reset and hysteresis
------------------------------------------------
The first NAND SR latch took 460 ps at the slow corner.  Weak reset devices left
20 mV of memory between decisions.  NAND inputs on the latch nodes gave 4 to
10 mV of hysteresis because their load depended on the held state.  Fix: W = 2 um
reset devices on all four nodes, and buffer inverters into the NAND with direct
pull-downs on the losing output.  5 mV resolves in 271 ps at the slow corner and
the hysteresis is below 1 mV.  Run: ``strongarm`` at the three corners.

3.6 Ring oscillator frequency and start-up
------------------------------------------
The first ring, with no node capacitance, ran at 794 MHz at the typical corner,
and a 10 fF dither capacitor would have moved it far more than a few percent.
Its nodes also floated in idle, so the first edge after enable was undefined.
Fix: a 2 x 2 um MIM on every node, a 3 fF switched MIM for dither (3.6 %), and
small devices that hold the nodes at 1 0 1 0 1 in idle.  The ring runs at 246,
165 and 376 MHz at typical, slow and fast.  Run: ``ring_osc`` at the three corners.

3.7 Vref DAC settling and kickback
----------------------------------
At code 0 of the slow corner the switches' PMOS are off and a standard NMOS has
0.25 V of overdrive, so a full-scale step took 539 ns.  The amplifier's tail
also kicked vref by 10 mV on every input edge.  Fix: nfet_01v8_lvt switches at
twice the width and 3.9 pF of MIM.  Full scale settles in 360 ns at the slow
corner and the kick is 4.5 to 6.1 mV.  The first DC sweep also showed single
taps 0.7 mV off, which ngspice's default tolerance allowed, so the sweep tightens
it.  Run: ``vref_dac`` at the three corners.

4. ZQ comparator
================

4.1 Kickback moved VDD/2
------------------------
The first ZQ divider (two 12 kohm high-poly resistors) had no decoupling.  The
StrongARM's kickback pulled VDD/2 down by 120 mV at every evaluation, so the
comparator flipped at code 26 instead of code 10 at the typical corner.  Fix:
two 6 kohm halves and a 30 x 30 um MIM on VDD/2.  The comparator now flips at
the code whose leg is 242 ohm.  Run: the ZQ step of the lane bench at the typical
corner.

5. Simulation
=============

5.1 Lane set-up time
--------------------
A lane deck took about four minutes to set up before its first time step, and a
scratch deck of 800 identical kit transistors (not committed) took 21 s, growing
faster than the device count.  The kit wraps each binned model in a subcircuit, which ngspice copied
for every instance.  Fix: each lane run folder holds a ``.spiceinit`` with
``set ngbehavior=hs``, which keeps one copy (4.6 s for the 800 transistors).
Node voltages of the ZQ deck agreed within 1.3 mV with and without it.

5.2 Lane time step
------------------
An output step of 2 ps also capped ngspice's time step at 2 ps, so 5 ns of the
lane's 40 ohm pulse deck took 380 s at the typical corner.  Fix: a 10 ps output
grid and KLU, which took 4 ns of the same deck in 37 s of transient analysis.

5.5 Strobe table read edges still in flight
-------------------------------------------
The first strobe table held each code for two clock periods and took the edge
after the first.  Taps past about tap 9 delay the strobe by more than that, so
their edges came from the previous code, and the first lane's code 143 was
chosen from such a reading.  Fix: each code is held for three periods and the
edge is read in the last one, and only taps 0 to 11 are measured, which span
more than two UI at every corner and cover every delay modulo one UI.

5.6 Amplifier delay read against a Vref it never crossed
--------------------------------------------------------
The first amplifier delay was the time between the attenuator crossing Vref
and the amplifier output crossing zero, with the DAC at code 64.  At 40 ohm the
victim pulse bottomed out at 1.225 V, just above that Vref, and the bench
stopped.  Fix: both signals are timed at half their own excursion on the victim's
falling edge.

5.3 Lane model missed the transistor eye
----------------------------------------
The second typical lane (after note 1.4) trained 120 ohm and Vref code 71 and
made 5 errors in 127 bits, with a pad eye 509 mV high and 0.37 UI wide at the
trained threshold.  At the attenuator the eye was open at code 71 only from 1410
to 1580 ps after launch, and its best threshold was 1.126 V, 153 mV below the
trained Vref.  The model had built the training levels from one low-bit pulse,
superposed linearly.  The driver and the pad clamp make rising and falling edges
differ, so the model put the eye 126 ps later and 150 mV higher than the
transistors did, and the strobe code, taken at the model's tallest opening,
sampled past the real window.  Fix: the pulse run keeps a ten-bit low run on the
victim, and the model adds a measured falling or rising edge response at every
transition, with both edges settling on the same two levels.  The strobe code now
aims at the centre of the model's window at the trained Vref, which is what a
strobe sweep at that Vref centres on.  On the same pulse data the model's
training moved from code 71 to code 65.  The third typical lane then trained
120 ohm, Vref code 66 and DQS code 90 and made 0 errors in 127 bits, with a pad
eye 509 mV high and 0.54 UI wide at the trained threshold.  The remaining gap
between model and transistors is the model_agreement row, which is not built yet.

5.4 Termination choice at the slow corner
-----------------------------------------
Before note 5.3 the slow-corner lane trained 60 ohm and made 0 errors in 127
bits, with an eye 0.58 UI wide.  With the edge-response model its FoM favours
120 ohm (28,527 against 22,102 for 60 ohm), and the lane made 9 errors with the
eye closed at the trained threshold.  The FoM rewards the larger swing of 120 ohm
while the lane loses more to the reflections of the mismatched end.  No fix yet:
the rows prbs_errors and eye_width stay on the pending list.

6. Histogram training
=====================

6.1 Eight-code peak count saturates
-----------------------------------
With N_MAX taken from the eight-code difference the FoM never ordered the nine
Gaussian cases by SNR (0 of 200 draws).  Fix: N_MAX is the largest two-code
difference ``count[c-1] - count[c+1]`` at the peak code and its two neighbours,
while the eight-code difference still locates and validates the peak.  The mean
FoM of 16 draws orders all nine; a single draw at 4,096 samples a code swaps the
SNR 5 and 6 cases and stays a listed miss in ``tests/test_histogram.py``.

6.2 Levels beyond the DAC read as peaks
---------------------------------------
The eight-code difference exists for codes 4 to 123 only, so a level beyond
either end of the DAC put a monotone slope's maximum at code 4 or 123, which the
plan's rule accepted.  Fix: a peak at an end of the searched codes is invalid.
The logic must share this rule.

6.3 Stuck and random monitors
-----------------------------
A stuck monitor gave a zero difference that passed "0 >= 1.6 x 0".  Fix: the
peak difference must also be positive.  A monitor that answers at random (for
example with the amplifier off) still passes the 1.6 rule in both halves and
locks a random Vref.  No fix yet: the listed miss in ``tests/test_histogram.py``
stands, and the pending list holds the rule for the logic.
